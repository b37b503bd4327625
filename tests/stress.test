package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches stress.tcl]
set cases [file join $root tests cases]
set leaves [stress::slurp [file join $cases stress_netlist.spice]]
set levels [stress::slurp [file join $cases stress_levels.spice]]
set bench [stress::slurp [file join $cases stress_bench.spice]]

proc devices {} {
    global levels bench leaves
    return [stress::converter $levels $bench $leaves]
}

test stress-1.1 {devices of one subcircuit, continuation lines joined} -body {
    lrange [stress::devices $leaves sampler] 0 2
} -result {{XM1 nmos {b9 boost vin pwell}} {XM2 pmos {boost gate_p cbt cbt}} {XC1 capacitor {cbt cbb}}}

test stress-1.2 {leaf ports map through coiboot_analog and coiboot to testbench nets} -body {
    set found {}
    foreach device [devices] {
        lassign $device name kind nodes vectors
        if {$name eq "xsampler.XM1"} {
            set found $vectors
        }
    }
    set found
} -result {v(xdut.b9_out) v(xdut.xanalog.xsampler.boost) v(vin) v(xdut.xanalog.pwell)}

test stress-1.3 {an inner net of coiboot is named under xdut, ground is 0} -body {
    lindex [lsearch -index 0 -inline [devices] xsampler.XM3] 3
} -result {v(xdut.b9_out) v(xdut.sample_a) 0 0}

test stress-1.4 {kit devices of coiboot_analog are judged, plain wire loads are not} -body {
    lsearch -all -inline -glob [lmap device [devices] {lindex $device 0}] xanalog.*
} -result {xanalog.xcwell}

test stress-1.5 {nfet junctions run from bulk and from a p-well into its deep n-well, pfet junctions into bulk and from substrate} -body {
    lsearch -all -inline -regexp [stress::probes [devices]] {vecmax\((v|0 )}
} -result {{let probe8 = vecmax(v(xdut.xanalog.pwell) - v(xdut.b9_out))} {let probe9 = vecmax(v(xdut.xanalog.pwell) - v(vin))} {let probe10 = vecmax(v(xdut.xanalog.pwell) - v(vdda))} {let probe14 = vecmax(v(xdut.xanalog.xsampler.boost) - v(xdut.xanalog.xsampler.cbt))} {let probe15 = vecmax(0 - v(xdut.xanalog.xsampler.cbt))} {let probe20 = vecmax(0 - v(xdut.b9_out))}}

test stress-1.6 {a pair or junction already probed under another device is not probed again} -body {
    llength [lsearch -all -glob [stress::probes [devices]] {echo * xsampler.XM4 *}]
} -result 0

test stress-1.7 {pairs skip terminals tied together} -body {
    llength [lsearch -all -glob [stress::probes [devices]] {echo pair xsampler.XM2*}]
} -result 3

test stress-2.1 {worst pair and junction, larger first} -body {
    stress::worst "pair XM1 b9 boost 1.8\npair XM2 boost cbt 0.4\njunction XM1 pwell b9 0.1\njunction XM2 cbt boost -0.3\n" 1.6
} -result {{1.125 {XM1 b9-boost}} {0.1 {XM1 pwell-b9}}}

test stress-2.2 {worst pair and junction, larger last} -body {
    stress::worst "pair XM2 boost cbt 0.4\npair XM1 b9 boost 1.8\njunction XM2 cbt boost -0.3\njunction XM1 pwell b9 0.1\n" 1.6
} -result {{1.125 {XM1 b9-boost}} {0.1 {XM1 pwell-b9}}}

test stress-2.3 {the instant of the worst gap comes from the measure's line} -body {
    stress::instant "Measurements for Transient Analysis\n\ntop_vcm_worst       =  5.046000e-01 at=  4.206530e-06\n"
} -result 4.206530e-06

test stress-3.1 {a missing subcircuit fails} -body {
    stress::devices $leaves nothere
} -returnCodes error -result {stress: no subcircuit nothere in the netlist}

test stress-3.2 {an unknown device model fails} -body {
    stress::devices ".subckt sampler a b\nXM1 a b a b nokit_nmos w=1\n.ends\n" sampler
} -returnCodes error -result {stress: unknown device model nokit_nmos}

test stress-3.3 {a leaf whose ports do not match its instance fails} -body {
    stress::converter $levels $bench [string map {{hold pwell vdda} {hold pwell}} $leaves]
} -returnCodes error -match glob -result {stress: 5 ports against 6 nets under xdut.xanalog.xsampler}

test stress-3.4 {a testbench without the converter fails} -body {
    stress::converter $levels "vvdda vdda 0 1.8\n" $leaves
} -returnCodes error -result {stress: no instance xdut in the testbench}

test stress-3.5 {a garbled probe value fails} -body {
    stress::worst "pair XM1 b9 boost 1.9x\njunction XM1 pwell b9 0.1\n" 1.6
} -returnCodes error -match glob -result {stress: garbled probe line*}

test stress-3.6 {a log with no probe fails} -body {
    stress::worst "Circuit: coiboot converter stress\n" 1.6
} -returnCodes error -result {stress: the simulation printed no probe}

test stress-3.7 {a missing excursion fails} -body {
    stress::excursions "excursion top_low 0.2\n"
} -returnCodes error -result {stress: the simulation printed no top_vcm_closed}

test stress-3.8 {a missing instant fails} -body {
    stress::instant "top_vcm_worst = 0.5\n"
} -returnCodes error -result {stress: the simulation printed no instant of the top to vcm gap}

cleanupTests
