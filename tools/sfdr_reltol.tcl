#!/usr/bin/env tclsh
# Runs the sfdr bench at reltol 1e-4 and 1e-5 at one corner and writes
# doc/sfdr_reltol.md with both figures.

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set corner [expr {[llength $argv] ? [lindex $argv 0] : "ss_cold"}]

# FINE DECK
# The deck's own option comes after the configuration's, so it wins.
set channel [open benches/sfdr.sp r]
set deck [read $channel]
close $channel
if {![regsub {\n\.option num_threads=1\n} $deck "\n.option num_threads=1\n.option reltol=1e-5\n" deck]} {
    error "sfdr_reltol: benches/sfdr.sp has no .option line to follow"
}
file mkdir build/records
set channel [open build/records/sfdr_reltol.sp w]
puts -nonewline $channel $deck
close $channel

# RUNS
proc sfdr {bench out} {
    global corner
    file delete -force $out
    set text [exec signoff sim benches/sfdr_reltol.toml $bench --corner $corner --out $out 2>@1]
    if {![regexp {sfdr_db=([-0-9.e+]+)} $text -> figure]} {
        error "sfdr_reltol: $bench printed no sfdr_db"
    }
    return $figure
}
set coarse [sfdr sfdr build/records/sfdr]
set fine [sfdr sfdr_fine build/records/sfdr_fine]
set move [expr {abs($fine - $coarse)}]

set lines [list "# SFDR at two tolerances" "" \
    "The sfdr bench at $corner, with the sampler extracted from its layout and the other blocks on the schematic, with the configuration's reltol of 1e-4 and with reltol 1e-5. Made by `make sfdr-reltol` (`tclsh tools/sfdr_reltol.tcl $corner`), which runs `signoff sim benches/sfdr_reltol.toml sfdr` and `... sfdr_fine --corner $corner`." "" \
    "| reltol | sfdr_db |" "|---|---|" "| 1e-4 | $coarse |" "| 1e-5 | $fine |" "" \
    [format "The figure moves by %.2f dB, %s the 1 dB that the architecture allows." $move [expr {$move < 1 ? "within" : "more than"}]]]
set channel [open doc/sfdr_reltol.md w]
puts $channel [join $lines \n]
close $channel
puts "wrote doc/sfdr_reltol.md: $coarse dB at 1e-4, $fine dB at 1e-5"
