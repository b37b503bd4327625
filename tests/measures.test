package require tcltest 2.5
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] passive.tcl]

# PHASE SEPARATIONS
# Two conversions, edges in ns. Each separation of the first is its own value,
# so a swapped pair of measures shows; trk to hold is the least at 1.5 ns.
proc phases {{drv_hold1 2.1} {trk_hold0 1.5}} {
    set hold_fall1 [expr {1012 + $drv_hold1}]
    set trk_fall0 264.4
    set lines [list ".param vdd=1.8" "vvdda vdda 0 1.8" \
        "vtrk_e trk_e 0 [passive::toggles 1.8 {262 950 1262 1950}]" \
        "vdrv drv_en 0 [passive::toggles 1.8 {12 268.5 1012 1268.5}]" \
        "vhold hold 0 [passive::toggles 1.8 [list 14.1 [expr {$trk_fall0 + $trk_hold0}] $hold_fall1 1265.9]]" \
        "vtrk trk 0 [passive::toggles 0 [list 16.3 $trk_fall0 [expr {$hold_fall1 + 2.2}] 1264.4]]" \
        "vpark park_d 0 [passive::toggles 1.8 {14.3 952.7 1014.3 1952.7}]" \
        "vclk cmp_clk 0 [passive::toggles 0 {330 361 892 923 1330 1361}]" \
        ".tran 50p 2072.5n"]
    return [join $lines \n]
}

test phases-1.1 {each separation is read between its own edges} -body {
    set text [passive::run benches/phases.sp [phases]]
    lmap name {sep_drv_hold_ns sep_hold_trk_ns sep_drv_park_ns sep_trke_trk_ns sep_trk_hold_ns sep_hold_drv_ns sep_trke_park_ns sep_min_ns cmp_clk_high_ns} {
        format %.2f [spicerun::figure $text $name]
    }
} -result {2.10 2.20 2.30 2.40 1.50 2.60 2.70 1.50 31.00}

test phases-1.2 {the least separation is taken from the second conversion too} -body {
    format %.2f [spicerun::figure [passive::run benches/phases.sp [phases 1.2]] sep_min_ns]
} -result 1.20

test phases-1.3 {hold rising before trk falls reads as a negative separation} -body {
    format %.2f [spicerun::figure [passive::run benches/phases.sp [phases 2.1 -0.5]] sep_min_ns]
} -result -0.50

test phases-2.1 {a phase that never moves fails} -body {
    passive::run benches/phases.sp [string map {{vtrk trk 0 pwl} {vtrk trk 0 0 ;}} [phases]]
} -returnCodes error -match glob -result {ngspice:*}

# POWER AVERAGE
# vdda carries 10 uA for the first half of the window and 30 uA for the
# second, 36 uW on average at 1.8 V; vref carries 5 uA at 1.5 V, 7.5 uW.
proc power {valid_edges} {
    set times {}
    foreach k [lrange {0 1 2 3 4 5 6 7} 0 [expr {$valid_edges - 1}]] {
        lappend times [expr {2150 + 1000 * $k}] [expr {2210 + 1000 * $k}]
    }
    set lines [list ".param vdd=1.8" ".csparam half=0.9" "vvdda vdda 0 1.8" \
        "ivdda vdda 0 pwl(0 10u 5.2075u 10u 5.2076u 30u)" \
        "vvref vref 0 1.5" "ivref vref 0 5u" \
        "vvalid valid 0 [passive::toggles 0 $times]" \
        ".tran 1n 9.2075u"]
    return [join $lines \n]
}

test power-1.1 {supply and reference power averaged over the window} -body {
    set text [passive::run benches/power.sp [power 8]]
    lmap name {vdda_uw vref_uw power_uw} {format %.2f [spicerun::figure $text $name]}
} -result {36.00 7.50 43.50}

test power-2.1 {seven conversions in the window fail the run} -body {
    passive::run benches/power.sp [power 7]
} -returnCodes error -match glob -result {ngspice: Error: measure  eighth *out of interval}

# TOP SWITCH AND TRIALS
# top settles down by 0.7 V from 160 ns with tau_down, back to vcm from 300 ns
# with a 3 ns time constant, and up by 0.7 V from 510 ns with tau_up. Parking
# lifts it 0.3 V over vcm and leaves a 5 mV step at the opening.
proc cdac {tau_down tau_up} {
    set plates {}
    foreach plate {b8 b7 b6 b5 b4 b3 b2 b1 b0 bd} {
        lappend plates "v$plate $plate 0 pwl(0 0 20n 0 30n 1.49 31n 1.5)"
    }
    set lines [list ".param vdd=1.8" "vhalf half 0 0.9" "vvcm vcm 0 0.8" "vvref vref 0 1.5" \
        "vpark park_d 0 pwl(0 0 20n 0 20.1n 1.8 160n 1.8 160.1n 0)" \
        "vin9 in9 0 pwl(0 0 160n 0 160.1n 1.8 400n 1.8 400.1n 0 510n 0 510.1n 1.8)" \
        "vb9 b9 0 pwl(0 0 20n 0 45n 1.49 46n 1.5)" {*}$plates \
        "vbump bump vcm pwl(0 0 30n 0 40n 0.3 100n 0.005 159.5n 0.005 159.6n 0)" \
        "vdown down bump exp(0 -0.7 160.05n ${tau_down}n 300n 3n)" \
        "vup top down exp(0 0.7 510.05n ${tau_up}n 1u 1n)" \
        ".tran 0.02n 600n"]
    return [join $lines \n]
}

test cdac-1.1 {top switch tau, trial settling, park bump and park time, the up trial slower} -body {
    set text [passive::run benches/cdac.sp [cdac 2 2.5]]
    lmap name {top_tau_ns msb_down_settle_ns msb_up_settle_ns msb_settle_ns park_top_vcm_max_v park_done_ns top_open_step_mv top_min_v} {
        format %.2f [spicerun::figure $text $name]
    }
} -result {3.00 15.09 18.86 18.86 0.30 24.95 5.00 0.10}

test cdac-1.2 {the down trial slower} -body {
    format %.2f [spicerun::figure [passive::run benches/cdac.sp [cdac 3 2]] msb_settle_ns]
} -result 22.64

test cdac-2.1 {a top switch that never closes prints no figure} -body {
    spicerun::figure [passive::run benches/cdac.sp [string map {{300n 3n} {1u 3n}} [cdac 2 2.5]]] top_tau_ns
} -returnCodes error -match glob -result {ngspice*}

# RON RATIO
# b9 sits above vin by a drop that steps by R x 100 uA between the two
# instants of each level, 50 ohm at every level but the odd one.
proc ron {odd_level odd_ohm} {
    set points "0 0"
    for {set m 1} {$m <= 15} {incr m} {
        set ohm [expr {$m == $odd_level ? $odd_ohm : 50}]
        set t [expr {1000 * $m}]
        append points [format " %dn 0 %dn %g %dn %g %dn 0" [expr {$t + 900}] [expr {$t + 901}] [expr {$ohm * 100e-6}] \
            [expr {$t + 995}] [expr {$ohm * 100e-6}] [expr {$t + 996}]]
    }
    set lines [list ".param vdd=1.8" ".subckt gate_fixture" "vgate gate 0 pwl(0 2.0 15000n 2.0 15001n 3.2)" ".ends" \
        "xs gate_fixture" "vvin vin 0 pwl(0 0.05 15000n 0.05 15001n 1.45)" "vdrop b9 vin pwl($points)" ".tran 1n 16000n"]
    return [join $lines \n]
}

test ron-1.1 {the ratio of the largest to the smallest level, the large one early} -body {
    set text [passive::run benches/ron.sp [ron 2 60]]
    lmap name {ron_min_ohm ron_max_ohm ratio vgs_lo vgs_hi} {format %.3f [spicerun::figure $text $name]}
} -result {50.000 60.000 1.200 1.950 1.750}

test ron-1.2 {the ratio with the small level late} -body {
    format %.3f [spicerun::figure [passive::run benches/ron.sp [ron 14 25]] ratio]
} -result 2.000

test ron-2.1 {a negative level prints no ratio} -body {
    spicerun::figure [passive::run benches/ron.sp [ron 7 -20]] ratio
} -returnCodes error -result {ngspice printed no ratio}

# TOP PLATE DRIFT
# Both tops move at a constant rate from 0 to 900 ns, so a window of another
# length reads another drift. Drifts are given in mV over 110 to 860 ns, the
# low top falling and the high one rising.
proc top_leak {low_mv high_mv} {
    set low_slope [expr {-$low_mv * 1e-3 / 750}]
    set high_slope [expr {$high_mv * 1e-3 / 750}]
    set low [format "pwl(0 %.9f 900n %.9f)" [expr {0.085 - 110 * $low_slope}] [expr {0.085 + 790 * $low_slope}]]
    set high [format "pwl(0 %.9f 900n %.9f)" [expr {1.52 - 110 * $high_slope}] [expr {1.52 + 790 * $high_slope}]]
    return [join [list "vlow top_low 0 $low" "vhigh top_high 0 $high"] \n]
}

test top_leak-1.1 {both tops and their drifts, the low top drifting more} -body {
    set text [passive::run benches/top_leak.sp [top_leak 0.3 0.2]]
    list {*}[lmap name {top_low_v top_high_v} {format %.4f [spicerun::figure $text $name]}] \
        {*}[lmap name {top_leak_low_mv top_leak_high_mv top_leak_mv} {format %.3f [spicerun::figure $text $name]}]
} -result {0.0850 1.5200 0.300 0.200 0.300}

test top_leak-1.2 {the high top drifting more} -body {
    format %.3f [spicerun::figure [passive::run benches/top_leak.sp [top_leak 0.1 0.25]] top_leak_mv]
} -result 0.250

test top_leak-2.1 {a missing top prints no figure} -body {
    spicerun::figure [passive::run benches/top_leak.sp [string map {{top_high 0} {top_hi 0}} [top_leak 0.3 0.2]]] top_leak_mv
} -returnCodes error -match glob -result {ngspice: Error: *v(top_high)*}

# SAMPLER FINGER AND GATE
# The 100 uA step goes into R from b9 to vin and C from b9 to ground. vdda is
# 1.6 V, so hold and drv_en are read at 0.8 V. The gate sits 1.52 V over vin in
# the low track and 1.44 V in the high one, is 1.0 and 0.8 V over vin when hold
# rises at 2000 and 3000 ns, and falls through 0.1 V at 2010 and 3008 ns.
proc sampler {{drv_lo 2013} {hold_hi 3000} {ohm 50} {farad 100p}} {
    set hold "pwl(0 1.6 1745n 1.6 1745.1n 0 1999.9n 0 2000.1n 1.6 2745n 1.6 2745.1n 0"
    if {$hold_hi ne {}} {
        append hold [format " %.1fn 0 %.1fn 1.6" [expr {$hold_hi - 0.1}] [expr {$hold_hi + 0.1}]]
    }
    append hold ")"
    set drv [format "pwl(0 1.6 1740n 1.6 1740.1n 0 %.1fn 0 %.1fn 1.6 2740n 1.6 2740.1n 0 3011.9n 0 3012.1n 1.6)" \
        [expr {$drv_lo - 0.1}] [expr {$drv_lo + 0.1}]]
    set gate "pwl(0 0 1750n 0 1760n 1.57 1995n 1.57 2000n 1.05 2010n 0.1 2012n 0 2750n 0 2760n 2.89 2995n 2.89 3000n 2.25 3008n 0.1 3010n 0)"
    set nodes {cbot ctop gap gap_s hold_l hold_n kick pgate pgq ret_p win win_b win_s winb_s on_g init_g}
    set lines [list ".subckt gate_fixture" "vgate gate 0 $gate" {*}[lmap node $nodes {format "v$node $node 0 0"}] ".ends" \
        "xs gate_fixture" "vvdda vdda 0 1.6" "vvin vin 0 pwl(0 0.05 2300n 0.05 2305n 1.45)" \
        "vhold hold 0 $hold" "vdrv drv_en 0 $drv" "vtrk trk 0 0" "vpwell pwell 0 0" \
        "itau 0 b9 pwl(0 0 1900n 0 1900.01n 100u 1992n 100u 1992.01n 0)" "r9 b9 vin $ohm" "c9 b9 0 $farad" \
        {*}[lmap plate {b8 b7 b6 b5 b4 b3 b2 b1 b0 bd} {format "v$plate $plate 0 0"}]]
    return [join $lines \n]
}

test sampler-1.1 {finger 9 time constant, boost and gate at hold, the low conversion's margin the least} -body {
    set text [passive::run benches/sampler.sp [sampler]]
    list {*}[lmap name {tau9_ns ron9_ohm} {format %.2f [spicerun::figure $text $name]}] \
        {*}[lmap name {vgs_lo vgs_hi vgs_lo_over_vdda vgs_hi_over_vdda gate_over_vin_at_hold_lo_v gate_over_vin_at_hold_hi_v} {
            format %.3f [spicerun::figure $text $name]
        }] \
        {*}[lmap name {fingers_off_margin_lo_ns fingers_off_margin_hi_ns fingers_off_margin_ns} {format %.2f [spicerun::figure $text $name]}]
} -result {5.00 50.00 1.520 1.440 0.950 0.900 1.000 0.800 3.00 4.00 3.00}

test sampler-1.2 {the high conversion's margin the least} -body {
    format %.2f [spicerun::figure [passive::run benches/sampler.sp [sampler 2015]] fingers_off_margin_ns]
} -result 4.00

test sampler-1.3 {a shorter time constant with a higher resistance} -body {
    set text [passive::run benches/sampler.sp [sampler 2013 3000 200 20p]]
    lmap name {tau9_ns ron9_ohm} {format %.2f [spicerun::figure $text $name]}
} -result {4.00 200.00}

test sampler-2.1 {a hold edge that never comes prints no figure} -body {
    spicerun::figure [passive::run benches/sampler.sp [sampler 2013 {}]] gate_over_vin_at_hold_hi_v
} -returnCodes error -match glob -result {ngspice: Error: measure  t_hold_hi *out of interval}

cleanupTests
