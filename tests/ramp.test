package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set ::argv0 tests/ramp.test
source [file join $root benches ramp.tcl]

set deck "coiboot slow ramp\nvvin vin_source 0 pwl(0 0.02 32.5u 1.4777)\n.tran 1n 32.5u 0 5n\n.control\nwrdata ramp.txt v(valid)\n.endc\n"

# SEGMENT DECKS
test ramp-first-segment {segment 0 starts at the ramp's start and runs 8.5 us of it} -body {
    set text [ramp::segment_deck $deck 0]
    list [regexp {pwl\(0 0\.020000 8\.5u 0\.401245\)} $text] [regexp {\.tran 1n 8\.5u 0 5n} $text] [regexp {wrdata ramp_0\.txt v\(valid\)} $text]
} -result {1 1 1}

test ramp-last-segment {segment 3 starts 24 us into the ramp and ends at its top} -body {
    set text [ramp::segment_deck $deck 3]
    regexp {pwl\(0 (\S+) 8\.5u (\S+)\)} $text -> start stop
    list $start $stop [regexp {wrdata ramp_3\.txt} $text]
} -result {1.096455 1.477700 1}

test ramp-deck-changed {a deck without the ramp's source line fails} -body {
    ramp::segment_deck [string map {"pwl(0 0.02 32.5u 1.4777)" "pwl(0 0.02 30u 1.4)"} $deck] 1
} -returnCodes error -match glob -result {*no line "vvin vin_source*}

# MERGING
proc conversions {first count} {
    set results {}
    for {set index 0} {$index < $count} {incr index} {
        lappend results [dict create code [expr {$first + $index}] known 1 error 0.1]
    }
    return $results
}

test ramp-merge-order {the first eight of each segment, in segment order} -body {
    set merged [ramp::merge [list [conversions 0 9] [conversions 100 8] [conversions 200 8] [conversions 300 10]]]
    list [llength $merged] [dict get [lindex $merged 0] code] [dict get [lindex $merged 8] code] \
        [dict get [lindex $merged 7] code] [dict get [lindex $merged end] code]
} -result {32 0 100 7 307}

test ramp-merge-short {a segment with seven conversions fails} -body {
    ramp::merge [list [conversions 0 8] [conversions 100 7] [conversions 200 8] [conversions 300 8]]
} -returnCodes error -result {ramp: segment 1 completed 7 conversions, 8 needed}

cleanupTests
