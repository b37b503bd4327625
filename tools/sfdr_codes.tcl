#!/usr/bin/env tclsh
# Types out benches/lib/sfdr_codes.spice, the code that the sfdr stand-in
# leaves on the plates before each park.

set frames 66
set frame 500e-9
set cycle 62.5e-9
set start 20.5e-9
set edge 0.1e-9
set sampled 1.5e-9
set pi [expr {acos(-1)}]

proc vin {t} {
    global pi start
    return [expr {0.75 + 0.74 * sin(2 * $pi * 468.75e3 * ($t - $start))}]
}

proc ns {t} {
    return [format %.1fn [expr {$t * 1e9}]]
}

# level of each bit in each cycle of a frame: trial in cycles 4 and 5, the
# sample's own code in 6 and 7, low while tracking
set points {}
for {set bit 0} {$bit < 10} {incr bit} {
    dict set points $bit [list 0 0]
}
for {set f 0} {$f < $frames} {incr f} {
    set base [expr {$start + $f * $frame}]
    set code [expr {int(floor([vin [expr {$base + 4 * $cycle + $sampled}]] / 1.5 * 1024))}]
    set code [expr {max(0, min(1023, $code))}]
    for {set bit 0} {$bit < 10} {incr bit} {
        set trial [expr {$bit == 9}]
        set final [expr {($code >> $bit) & 1}]
        set levels [list 0 $trial $final]
        set times [list [expr {$base}] [expr {$base + 4 * $cycle}] [expr {$base + 6 * $cycle}]]
        foreach level $levels t $times {
            set last [lindex [dict get $points $bit] end]
            if {$level != $last} {
                dict lappend points $bit [ns $t] $last [ns [expr {$t + $edge}]] $level
            }
        }
    }
}

set output [open [file join [file dirname [info script]] .. benches lib sfdr_codes.spice] w]
puts $output "* Typed out by tools/sfdr_codes.tcl: rerun it rather than edit this file."
puts $output "* Each frame's code is the ideal code of the input 1.5 ns after trk_e falls."
for {set bit 9} {$bit >= 0} {incr bit -1} {
    set words [lmap value [dict get $points $bit] {expr {$value in {0 1} ? ($value ? "{vdd}" : "0") : $value}}]
    set line "vdac$bit dac${bit}_source 0 pwl("
    set column [string length $line]
    foreach {t level} $words {
        set word "$t $level "
        if {$column + [string length $word] > 100} {
            append line "\n+ "
            set column 2
        }
        append line $word
        incr column [string length $word]
    }
    puts $output "[string trimright $line])"
    puts $output "xdac$bit dac${bit}_source 0 0 vccd vccd dac$bit sky130_fd_sc_hd__buf_2"
}
close $output
