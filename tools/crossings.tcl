#!/usr/bin/env tclsh
# Runs each block's shortest bench at the crossings of benches/crossings.toml
# and writes doc/crossings.md from the tables that signoff sim leaves.

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

set corners {ss_hot ff_cold ff_hot_low ss_passives_low ff_passives_high}
set benches {sampler ron cdac top_leak cmp_noise cmp_offset phases}
# -record writes the record from the runs already in build/crossings;
# bench names run only those benches
set record_only [expr {[lindex $argv 0] eq "-record"}]
if {!$record_only && [llength $argv] > 0} {
    set benches $argv
}
set jobs 4

# RUNS
set queue {}
foreach bench [expr {$record_only ? {} : $benches}] {
    foreach corner $corners {
        lappend queue [list $bench $corner]
    }
}
set running {}
set results {}
proc finished {channel bench corner} {
    global running results
    read $channel
    set status [catch {close $channel} message]
    dict set results [list $bench $corner] [expr {$status ? $message : ""}]
    set running [lsearch -all -inline -not -exact $running $channel]
}
while {[llength $queue] > 0 || [llength $running] > 0} {
    while {[llength $running] < $jobs && [llength $queue] > 0} {
        set queue [lassign $queue next]
        lassign $next bench corner
        set out build/crossings/${bench}_$corner
        file delete -force $out
        set channel [open "|signoff sim benches/crossings.toml $bench --corner $corner --out $out 2>@1" r]
        fconfigure $channel -blocking 0
        fileevent $channel readable [list apply {{channel bench corner} {
            read $channel
            if {[eof $channel]} {
                fconfigure $channel -blocking 1
                finished $channel $bench $corner
            }
        }} $channel $bench $corner]
        lappend running $channel
    }
    vwait running
}

# RECORD
set lines [list "# Crossings" "" \
    "Each block's shortest bench at the crossings of the specification's ranges, with the sampler extracted from its layout and every other block on the schematic (the status column of each table reads \"on the schematic\" for every row). Made by `make crossings` (`tclsh tools/crossings.tcl`), which runs `signoff sim benches/crossings.toml BENCH --corner CORNER` for each pair below. The corners are defined in benches/crossings.toml." "" \
    "| corner | process | supply | temperature | resistors and capacitors |" "|---|---|---|---|---|" \
    "| ss_hot | ss | 1.6 V | 110 C | high |" "| ff_cold | ff | 1.98 V | -20 C | low |" \
    "| ff_hot_low | ff | 1.6 V | 110 C | low |" "| ss_passives_low | ss | 1.6 V | -20 C | low |" \
    "| ff_passives_high | ff | 1.98 V | 110 C | high |" ""]
foreach bench $benches {
    lappend lines "## $bench" ""
    set header 0
    foreach corner $corners {
        set error [expr {[dict exists $results [list $bench $corner]] ? [dict get $results [list $bench $corner]] : ""}]
        set table build/crossings/${bench}_$corner/spec/table.md
        # signoff sim exits non-zero on a missed row too, so only a run that
        # left no table has failed
        if {![file exists $table]} {
            lappend lines "" "The run at $corner left no table: [string trim [lindex [split [string trim $error] \n] end]]" ""
            continue
        }
        set channel [open $table r]
        set rows [split [string trim [read $channel]] \n]
        close $channel
        if {!$header} {
            lappend lines {*}[lrange $rows 0 1]
            set header 1
        }
        lappend lines {*}[lrange $rows 2 end]
    }
    lappend lines ""
}
set channel [open doc/crossings.md w]
puts $channel [string trimright [join $lines \n]]
close $channel
puts "wrote doc/crossings.md"
