package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches cmp_speed.tcl]

# A log with three rising steps and two falling steps, as the control script
# prints them, with the decision times and offsets given.
proc search_log {rising_s falling_s {falling_start 1.7} {rising_overdrive 0.0007} {falling_overdrive -0.0007}} {
    return "edge_low = 0.1 -0.03
edge_high = 1.7 0.03
rising_step = 0.001 1 0.0011 0.1
rising_step = 0.0005 0 0.0006 0.1
rising_step = 0.0007 1 0.0008 0.1
rising_offset = 0.0002 0.0006
rising = $rising_s $rising_overdrive 0.1
falling_step = 0.0006 0 0.0007 $falling_start
falling_step = 0.0007 1 0.0008 $falling_start
falling_offset = 0.0004 0.0006
falling = $falling_s $falling_overdrive 1.7
"
}

test cmp_speed-1.1 {worst decision time is the rising one, offset is the mean} -body {
    set figures [resolve_figures [search_log 6.2e-9 5.1e-9] 3 2 0.9]
    list [format %.2f [dict get $figures resolve_ns]] [format %.2f [dict get $figures offset_mv]]
} -result {6.20 0.30}

test cmp_speed-1.2 {worst decision time is the falling one} -body {
    set figures [resolve_figures [search_log 5.1e-9 6.2e-9] 3 2 0.9]
    format %.2f [dict get $figures resolve_ns]
} -result 6.20

test cmp_speed-1.3 {a measure line is read as numbers} -body {
    parse_measure "x\nrising = 6.2e-9 0.0007 0.1\ny" rising
} -result {6.2e-9 0.0007 0.1}

test cmp_speed-2.1 {a missing measure fails} -body {
    parse_measure "edge_low = 0.1 -0.03" rising
} -returnCodes error -result {measure rising is missing}

test cmp_speed-2.2 {a garbled measure fails} -body {
    parse_measure "rising = 6.2e-9 0.00#7 0.1" rising
} -returnCodes error -match glob -result {measure rising is garbled*}

test cmp_speed-2.3 {a search that ran short fails} -body {
    resolve_figures [search_log 6.2e-9 5.1e-9] 4 2 0.9
} -returnCodes error -result {rising search ran 3 of 4 steps}

test cmp_speed-2.4 {a falling trial that did not start from its preset state fails} -body {
    resolve_figures [search_log 6.2e-9 5.1e-9 0.1] 3 2 0.9
} -returnCodes error -match glob -result {falling trial did not start from its preset state*}

test cmp_speed-1.4 {an overdrive 1.4 % low in both signs passes} -body {
    set figures [resolve_figures [search_log 6.2e-9 5.1e-9 1.7 0.00069 -0.00069] 3 2 0.9]
    list [format %.3f [dict get $figures overdrive_rise_mv]] [format %.3f [dict get $figures overdrive_fall_mv]]
} -result {0.690 -0.690}

test cmp_speed-2.5 {an overdrive 4 % high fails} -body {
    resolve_figures [search_log 6.2e-9 5.1e-9 1.7 0.000728] 3 2 0.9
} -returnCodes error -result {rising overdrive is 0.7280 mV, not 0.7000 mV within 2 %}

test cmp_speed-2.6 {an overdrive of half the value fails} -body {
    resolve_figures [search_log 6.2e-9 5.1e-9 1.7 0.0007 -0.00035] 3 2 0.9
} -returnCodes error -result {falling overdrive is -0.3500 mV, not -0.7000 mV within 2 %}

test cmp_speed-2.7 {an overdrive of the wrong sign fails} -body {
    resolve_figures [search_log 6.2e-9 5.1e-9 1.7 0.0007 0.0007] 3 2 0.9
} -returnCodes error -result {falling overdrive is 0.7000 mV, not -0.7000 mV within 2 %}

cleanupTests
