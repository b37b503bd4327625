package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set ::argv0 tests/model_fit.test
source [file join $root model fit.tcl]

proc near {value wanted tolerance} {
    expr {abs($value - $wanted) <= $tolerance}
}

# LINEAR ALGEBRA
test solve-known {three equations with a known answer, pivoting needed} -body {
    lassign [fit::solve {{0 2 1} {1 1 0} {3 0 2}} {7 3 9}] x y z
    list [near $x 1.0 1e-12] [near $y 2.0 1e-12] [near $z 3.0 1e-12]
} -result {1 1 1}

test solve-singular {singular equations fail} -body {
    fit::solve {{1 2} {2 4}} {1 2}
} -returnCodes error -match glob -result {*singular*}

test least-squares-line {an exact line is recovered, slope sign kept} -body {
    set rows {}
    set targets {}
    foreach x {-2 -1 0 1 3} {
        lappend rows [list 1.0 $x]
        lappend targets [expr {0.5 - 3.0 * $x}]
    }
    lassign [fit::least_squares $rows $targets] offset slope
    list [near $offset 0.5 1e-12] [near $slope -3.0 1e-12]
} -result {1 1}

test spread-known {mean and sample sigma of four values} -body {
    lassign [fit::spread {1.0 2.0 3.0 4.0}] mean sigma
    list [near $mean 2.5 1e-12] [near $sigma [expr {sqrt(5.0 / 3.0)}] 1e-12]
} -result {1 1}

test spread-one {one value has no spread} -body {
    fit::spread {1.0}
} -returnCodes error -match glob -result {*two values*}

# TRACKING LAG
# vin = 0.75 + 0.6 sin(w t) at 0.5 MHz; the plates lag by
# (0.4 + 0.05 v - 0.02 v^2) ns times the slope, plus 1 mV.
proc lag_wave {} {
    set rows [list {time v(vin_source) plates}]
    set omega [expr {2.0 * acos(-1) * 0.5e6}]
    for {set step 0} {$step <= 2400} {incr step} {
        set time [expr {$step * 1e-9}]
        set vin [expr {0.75 + 0.6 * sin($omega * $time)}]
        set slope [expr {0.6 * $omega * cos($omega * $time) * 1e-9}]
        set tau [expr {0.4 + 0.05 * $vin - 0.02 * $vin * $vin}]
        lappend rows [list $time $vin [expr {$vin - $tau * $slope - 0.001}]]
    }
    return [waveform::parse [join $rows \n]]
}

test lag-known {the lag polynomial and offset are recovered} -body {
    set lag [fit::lag [lag_wave] 200e-9]
    list [near [dict get $lag tau0] 0.4 2e-4] [near [dict get $lag tau1] 0.05 2e-4] \
        [near [dict get $lag tau2] -0.02 2e-4] [near [dict get $lag track_offset] 0.001 1e-6]
} -result {1 1 1 1}

test lag-short {a window with too few points fails} -body {
    fit::lag [lag_wave] 2350e-9
} -returnCodes error -match glob -result {*tracking points*}

# ARRAY FIGURES
proc array_text {{skip {}}} {
    set lines {"top_drift = 2e-4" "charge9 = -7.5e-13"}
    foreach plate {9 8 7 6 5 4 3 2 1 0 d} weight {0.48 0.24 0.12 0.06 0.03 0.015 0.0075 0.00375 0.001875 0.0009375 0.0009375} {
        if {$plate ne $skip} {
            lappend lines "weight_$plate = $weight"
        }
    }
    join $lines \n
}

test array-known {weights, drift per ns and the array capacitance} -body {
    set figures [fit::array_figures [array_text]]
    # C9 = 7.5e-13 / (0.5 * 0.52), C = C9 / 0.48
    list [dict get $figures w8] [near [dict get $figures array_cap] [expr {7.5e-13 / 0.26 / 0.48}] 1e-18] \
        [near [dict get $figures top_drift] 2e-4 1e-12]
} -result {0.24 1 1}

test array-missing {a missing weight fails} -body {
    fit::array_figures [array_text 5]
} -returnCodes error -match glob -result {*weight_5*}

test array-garbled {a weight out of range fails} -body {
    fit::array_figures [string map {"weight_7 = 0.12" "weight_7 = -0.12"} [array_text]]
} -returnCodes error -match glob -result {*plate 7*}

# PEDESTAL
# Weights of a half, a quarter and a quarter. In the first sample the first
# plate alone sits 0.4 mV under the input, which pulls top 0.2 mV down, so the
# pedestal is 0.7 mV; in the second every plate sits 0.2 mV over it, which
# lifts top 0.2 mV, so the pedestal is -0.3 mV.
proc sample_text {{second {0.2e-3 0.2e-3 0.2e-3}}} {
    set lines [list "sample = 1 0.25 458.6 461.0 0.5e-3 -0.4e-3 0.0 0.0"]
    lappend lines "sample = 2 1.25 833.6 836.0 -0.1e-3 [join $second]"
    join $lines \n
}

test pedestals-known {each sample less its plates' share, sign kept} -body {
    lassign [fit::pedestals [sample_text] {0.5 0.25 0.25} 2] first second
    list [near $first 0.7e-3 1e-12] [near $second -0.3e-3 1e-12]
} -result {1 1}

test pedestals-missing {a sample left out fails} -body {
    fit::pedestals [lindex [split [sample_text] \n] 0] {0.5 0.25 0.25} 2
} -returnCodes error -match glob -result {*1 lines of sample, 2 expected*}

test pedestals-plates {a sample short of a plate fails} -body {
    fit::pedestals [sample_text {0.2e-3 0.2e-3}] {0.5 0.25 0.25} 2
} -returnCodes error -match glob -result {*sample 2 holds 2 plates, 3 expected*}

test pedestals-garbled {a failed measure fails} -body {
    fit::pedestals [sample_text {0.2e-3 failed 0.2e-3}] {0.5 0.25 0.25} 2
} -returnCodes error -match glob -result {*garbled*}

# MISMATCH FIGURES
test unit-sigma-known {relative sigma of unit currents} -body {
    set text "unit = 0 1.0e-8\nunit = 1 1.1e-8\nunit = 2 0.9e-8\nunit = 3 1.0e-8"
    near [fit::unit_sigma $text 4] [expr {sqrt(0.02 / 3.0) / 1.0}] 1e-9
} -result 1

test unit-sigma-count {a unit left out fails} -body {
    fit::unit_sigma "unit = 0 1.0e-8\nunit = 1 1.1e-8" 3
} -returnCodes error -match glob -result {*2 lines of unit, 3 expected*}

test unit-sigma-none {units that drew no mismatch fail} -body {
    fit::unit_sigma "unit = 0 1.0e-8\nunit = 1 1.0e-8" 2
} -returnCodes error -match glob -result {*no mismatch*}

# Decisions at 10 ns + k 25 ns on -25 mV + k 1 mV: a flip 3 ns after decision
# 30 (+5 mV) puts the offset at +4.5 mV; one after decision 12, at -13.5 mV.
test offsets-known {offsets from flip times, both signs} -body {
    set text "flip = 0 [expr {10e-9 + 30 * 25e-9 + 3e-9}]\nflip = 1 [expr {10e-9 + 12 * 25e-9 + 3e-9}]"
    set values [fit::offsets $text 2 10e-9 25e-9 -0.025 0.001]
    list [near [lindex $values 0] 0.0045 1e-12] [near [lindex $values 1] -0.0135 1e-12]
} -result {1 1}

test offsets-bottom {a comparator high at the bottom of the ramp fails} -body {
    fit::offsets "flip = 0 13e-9" 1 10e-9 25e-9 -0.025 0.001
} -returnCodes error -match glob -result {*bottom of the ramp*}

test offsets-garbled {a failed measure fails} -body {
    fit::offsets "flip = 0 failed" 1 10e-9 25e-9 -0.025 0.001
} -returnCodes error -match glob -result {*garbled*}

test aperture-known {the sampling instant after the converter's rising edge} -body {
    set results [list [dict create instant [expr {20.25e-9 + 17 * 62.5e-9 + 1.7e-9}]]]
    near [fit::aperture $results] 1.7 1e-6
} -result 1

# DECKS
test bench-deck {a bench deck gets the corner's includes after its whole title} -setup {
    set saved [array get ::env SIGNOFF_*]
    set ::env(SIGNOFF_HEADER) /run/header.spice
    set ::env(SIGNOFF_NETLIST) /run/cells.spice
    set deck [file join [temporaryDirectory] bench_deck.sp]
    set channel [open $deck w]
    puts $channel "title with spaces\n.include spice/coiboot.spice\n.model logic d_cosim sim_args=\[\"\$ROOT/build/logic.vvp\"\]"
    close $channel
} -body {
    set lines [split [fit::bench_deck $deck] \n]
    list [lindex $lines 0] [lindex $lines 2] [lindex $lines 3] [lindex $lines 5] [lindex $lines 6]
} -cleanup {
    file delete $deck
    unset ::env(SIGNOFF_HEADER) ::env(SIGNOFF_NETLIST)
    array set ::env $saved
} -result [list "title with spaces" ".include /run/header.spice" ".include /run/cells.spice" \
    ".include $root/spice/coiboot.spice" ".model logic d_cosim sim_args=\[\"$root/build/logic.vvp\"\]"]

# PARAMETER FILE
test parameters-missing {a parameter left out of the fit fails} -body {
    fit::parameters [dict create w0 0.001]
} -returnCodes error -match glob -result {*w1*}

cleanupTests
