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

cleanupTests
