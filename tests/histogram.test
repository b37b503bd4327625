package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib histogram.tcl]

# An ideal converter's codes for a ramp from -20 to 1044 LSB in steps of
# 1/hits LSB; merge maps a code onto the one that takes its hits.
proc ramp {hits {merge {}}} {
    set codes {}
    set count [expr {round(1064 * $hits)}]
    for {set n 0} {$n < $count} {incr n} {
        set code [expr {max(0, min(1023, int(floor(-20 + $n / double($hits)))))}]
        if {[dict exists $merge $code]} {
            set code [dict get $merge $code]
        }
        lappend codes $code
    }
    return $codes
}

proc pick {result key codes} {
    lmap code $codes {format %.4f [dict get $result $key $code]}
}

# IDEAL RAMPS
test histogram-1.1 {16 hits a code reads no DNL, no INL and no missing code} -body {
    set result [histogram::linearity [ramp 16]]
    list [dict size [dict get $result dnl]] [dict size [dict get $result inl]] \
        [format %.4f [dict get $result dnl_max]] [format %.4f [dict get $result inl_max]] [dict get $result missing]
} -result {1022 1022 0.0000 0.0000 {}}

test histogram-1.2 {32.3 hits a code stays within 0.05 LSB} -body {
    set result [histogram::linearity [ramp 32.3]]
    list [expr {[dict get $result dnl_max] < 0.05}] [expr {[dict get $result inl_max] < 0.05}]
} -result {1 1}

# ONE WIDE CODE
test histogram-2.1 {wide code below its missing neighbour} -body {
    set result [histogram::linearity [ramp 16 {501 500}]]
    list {*}[pick $result dnl {500 501}] {*}[pick $result inl {500 501}] \
        [dict get $result missing] [format %.4f [dict get $result dnl_max]] [format %.4f [dict get $result inl_max]]
} -result {1.0000 -1.0000 1.0000 0.0000 501 1.0000 1.0000}

test histogram-2.2 {wide code above its missing neighbour} -body {
    set result [histogram::linearity [ramp 16 {500 501}]]
    list {*}[pick $result dnl {500 501}] {*}[pick $result inl {500 501}] \
        [dict get $result missing] [format %.4f [dict get $result dnl_max]] [format %.4f [dict get $result inl_max]]
} -result {-1.0000 1.0000 -1.0000 0.0000 500 1.0000 1.0000}

test histogram-2.3 {a wide first code is taken out by the end-point line} -body {
    pick [histogram::linearity [ramp 16 {2 1}]] inl {1 2 500 1022}
} -result {0.0000 -0.9990 -0.5113 0.0000}

test histogram-2.4 {the end codes take the overdrive and are not judged} -body {
    set result [histogram::linearity [concat [lrepeat 5000 0] [ramp 16] [lrepeat 5000 1023]]]
    list [dict exists $result dnl 0] [dict exists $result dnl 1023] [format %.4f [dict get $result dnl_max]]
} -result {0 0 0.0000}

# FAILURES
test histogram-3.1 {fewer than 8 hits a code fails} -body {
    histogram::linearity [ramp 7]
} -returnCodes error -result {histogram: 7.00 hits a code, fewer than 8}

test histogram-3.2 {8 hits a code is enough} -body {
    format %.4f [dict get [histogram::linearity [ramp 8]] dnl_max]
} -result 0.0000

test histogram-3.3 {a garbled code fails} -body {
    histogram::linearity [lreplace [ramp 16] 99 99 5x]
} -returnCodes error -result {histogram: garbled code '5x'}

test histogram-3.4 {a code over 1023 fails} -body {
    histogram::linearity [lreplace [ramp 16] 99 99 1024]
} -returnCodes error -result {histogram: garbled code '1024'}

test histogram-3.5 {a ramp that stops short of full scale fails} -body {
    histogram::linearity [lmap code [ramp 16] {expr {min($code, 1022)}}]
} -returnCodes error -result {histogram: the ramp does not reach both code 0 and code 1023}

cleanupTests
