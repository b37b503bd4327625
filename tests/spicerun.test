package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib spicerun.tcl]

test spicerun-1.1 {a recovered warning passes} -body {
    spicerun::check "Warning: Dynamic gmin stepping failed\nNote: Starting dynamic gmin stepping\nNo. of Data Rows : 2930\n"
} -result {}

test spicerun-1.2 {a time step failure fails} -body {
    spicerun::check "doAnalyses: TRAN:  Timestep too small; time = 1.1e-08\n"
} -returnCodes error -match glob -result {ngspice: doAnalyses*}

test spicerun-1.3 {a failed measure fails} -body {
    spicerun::check " meas tran vo find v(out) at=58n failed!\n"
} -returnCodes error -match glob -result {ngspice:*failed!}

test spicerun-1.7 {logic that d_cosim cannot open fails} -body {
    spicerun::check "/tmp/run/coiboot_sar.vvp: Unable to open input file.\nNo. of Data Rows : 20595\n"
} -returnCodes error -match glob -result {ngspice:*Unable to open input file.}

test spicerun-1.4 {the last value printed under a name is taken} -body {
    spicerun::figure "gain = 1.5\nother = 2\ngain = 2.25\n" gain
} -result 2.25

test spicerun-1.5 {a missing figure fails} -body {
    spicerun::figure "other = 2\n" gain
} -returnCodes error -result {ngspice printed no gain}

test spicerun-1.6 {a garbled figure fails} -body {
    spicerun::figure "gain = 2.2x5\n" gain
} -returnCodes error -result {ngspice printed a garbled gain: 2.2x5}

# RUNS
set work [makeDirectory spicerun_work]

proc deck {name body} {
    set path [file join $::work $name.sp]
    set channel [open $path w]
    puts $channel "spicerun test deck\n$body\n.end"
    close $channel
    return $path
}

test spicerun-2.1 {a divider run in the background prints its known answer} -body {
    set path [deck divider "v1 in 0 3\nr1 in out 2k\nr2 out 0 1k\n.control\nop\necho \"out = \$&v(out)\"\n.endc"]
    set log [file join $work divider.log]
    set channel [spicerun::start $path $log]
    spicerun::figure [spicerun::finish $channel $path $log] out
} -result 1

test spicerun-2.2 {a measure of a missing node fails after a background run} -body {
    set path [deck broken "v1 in 0 1\nr1 in 0 1k\n.control\ntran 1n 10n\nmeas tran level find v(nowhere) at=5n\n.endc"]
    set log [file join $work broken.log]
    spicerun::finish [spicerun::start $path $log] $path $log
} -returnCodes error -match glob -result {ngspice: *}

test spicerun-2.3 {a missing deck fails} -body {
    spicerun::run [file join $work none.sp] [file join $work none.log]
} -returnCodes error -match glob -result {ngspice*}

test spicerun-2.4 {runs beyond the limit wait, and results keep their order} -body {
    set runs {}
    foreach value {3 1 2} {
        set path [deck level$value "v1 out 0 $value\n.control\nop\necho \"out = \$&v(out)\"\n.endc"]
        lappend runs [list $path [file join $work level$value.log]]
    }
    set figures {}
    foreach result [spicerun::run_all $runs 2] {
        lassign $result status text
        lappend figures $status [spicerun::figure $text out]
    }
    set figures
} -result {ok 3 ok 1 ok 2}

test spicerun-2.5 {a failed run is reported in its place, the others still run} -body {
    set good [deck good "v1 out 0 2\n.control\nop\necho \"out = \$&v(out)\"\n.endc"]
    set runs [list [list [file join $work none.sp] [file join $work none2.log]] [list $good [file join $work good.log]]]
    lmap result [spicerun::run_all $runs 1] {lindex $result 0}
} -result {error ok}

test spicerun-2.6 {one core where signoff gives one} -body {
    set saved [array get ::env OMP_NUM_THREADS]
    set ::env(OMP_NUM_THREADS) 1
    set count [spicerun::cores]
    unset ::env(OMP_NUM_THREADS)
    array set ::env $saved
    set count
} -result 1

test spicerun-3.1 {the logic is linked into the run folder and named relative to it} -body {
    set root [file join $work Project]
    file mkdir [file join $root build rtl]
    close [open [file join $root build rtl coiboot_sar.vvp] w]
    set deck ".model logic d_cosim simulation=\"ivlng\" sim_args=\[\"$root/build/rtl/coiboot_sar.vvp\"\]"
    set text [spicerun::link_logic $deck $work $root]
    list [string match {*sim_args=\["coiboot_sar.vvp"\]*} $text] [file readlink [file join $work coiboot_sar.vvp]]
} -result [list 1 [file join $work Project build rtl coiboot_sar.vvp]]

test spicerun-3.2 {a deck that names no logic fails} -body {
    spicerun::link_logic "v1 a 0 1" $work /nowhere
} -returnCodes error -match glob -result {the deck does not name*}

removeDirectory spicerun_work

cleanupTests
