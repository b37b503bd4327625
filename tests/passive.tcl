# Runs the .control block of a bench deck on a small passive circuit, for
# known-answer cases of the measurements that the deck makes itself.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib spicerun.tcl]

namespace eval passive {}

proc passive::control {deck} {
    global root
    set channel [open [file join $root $deck] r]
    set text [read $channel]
    close $channel
    if {![regexp {(?s)\n(\.control\n.*?\n\.endc)\n} $text -> block]} {
        error "passive: $deck has no .control block"
    }
    return [string map [list {$ROOT} $root] $block]
}

# Log of the deck's control block run on circuit, in a folder of its own.
proc passive::run {deck circuit} {
    set folder [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] coiboot_passive_[pid]_[clock clicks]]
    file mkdir $folder
    set path [file join $folder passive.sp]
    set channel [open $path w]
    puts $channel "passive circuit for [file tail $deck]\n$circuit\n[control $deck]\n.end"
    close $channel
    set status [catch {spicerun::run $path [file join $folder passive.log]} text]
    file delete -force $folder
    if {$status} {
        error $text
    }
    return $text
}

# A pwl of a logic level that starts at level and toggles at each time (ns).
proc passive::toggles {level times} {
    set points "0 $level"
    foreach t $times {
        set other [expr {$level == 0 ? 1.8 : 0}]
        append points [format " %.3fn %s %.3fn %s" $t $level [expr {$t + 0.1}] $other]
        set level $other
    }
    return "pwl($points)"
}
