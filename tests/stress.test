package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches stress.tcl]
set channel [open [file join $root tests cases stress_netlist.spice] r]
set netlist [read $channel]
close $channel

test stress-1.1 {devices of the sampler only, continuation lines joined} -body {
    stress::devices $netlist sampler
} -result {{XM1 nmos {b9 boost vin pwell}} {XM2 pmos {boost gate_p cbt cbt}} {XC1 capacitor {cbt cbb}}}

test stress-1.2 {ports map to testbench nets, inner nodes to the instance} -body {
    list [stress::term vin] [stress::term b9] [stress::term vssa] [stress::term boost]
} -result {v(vin) v(xdut.xanalog.b9) 0 v(xdut.xanalog.xsampler.boost)}

test stress-1.3 {nfet junctions run from bulk, pfet junctions into bulk and from substrate} -body {
    lsearch -all -inline -regexp [stress::probes [stress::devices $netlist sampler]] {vecmax\((v|0 )}
} -result {{let probe7 = vecmax(v(xdut.xanalog.pwell) - v(xdut.xanalog.b9))} {let probe8 = vecmax(v(xdut.xanalog.pwell) - v(vin))} {let probe12 = vecmax(v(xdut.xanalog.xsampler.boost) - v(xdut.xanalog.xsampler.cbt))} {let probe13 = vecmax(0 - v(xdut.xanalog.xsampler.cbt))}}

test stress-1.4 {pairs skip terminals tied together} -body {
    llength [lsearch -all -glob [stress::probes [stress::devices $netlist sampler]] {echo pair XM2*}]
} -result 3

test stress-2.1 {worst pair and junction, larger first} -body {
    stress::worst "pair XM1 b9 boost 1.8\npair XM2 boost cbt 0.4\njunction XM1 pwell b9 0.1\njunction XM2 cbt boost -0.3\n" 1.6
} -result {{1.125 {XM1 b9-boost}} {0.1 {XM1 pwell-b9}}}

test stress-2.2 {worst pair and junction, larger last} -body {
    stress::worst "pair XM2 boost cbt 0.4\npair XM1 b9 boost 1.8\njunction XM2 cbt boost -0.3\njunction XM1 pwell b9 0.1\n" 1.6
} -result {{1.125 {XM1 b9-boost}} {0.1 {XM1 pwell-b9}}}

test stress-3.1 {a missing subcircuit fails} -body {
    stress::devices $netlist nothere
} -returnCodes error -result {stress: no subcircuit nothere in the netlist}

test stress-3.2 {an unknown device model fails} -body {
    stress::devices ".subckt sampler a b\nXM1 a b a b nokit_nmos w=1\n.ends\n" sampler
} -returnCodes error -result {stress: unknown device model nokit_nmos}

test stress-3.3 {a garbled probe value fails} -body {
    stress::worst "pair XM1 b9 boost 1.9x\njunction XM1 pwell b9 0.1\n" 1.6
} -returnCodes error -match glob -result {stress: garbled probe line*}

test stress-3.4 {a log with no probe fails} -body {
    stress::worst "Circuit: coiboot sampler stress\n" 1.6
} -returnCodes error -result {stress: the simulation printed no probe}

test stress-3.5 {a missing excursion fails} -body {
    stress::excursions "excursion top_low 0.2\n"
} -returnCodes error -match glob -result {stress: the simulation printed no *}

cleanupTests
