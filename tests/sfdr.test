package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches sfdr.tcl]

# 64 coherent samples, 15 cycles, with spurs at the given bins and levels in dBc.
proc tone {spurs} {
    set pi [expr {acos(-1)}]
    set levels {}
    for {set n 0} {$n < 64} {incr n} {
        set value [expr {0.75 + 0.74 * cos(2 * $pi * 15 * $n / 64.0)}]
        foreach {bin dbc} $spurs {
            set value [expr {$value + 0.74 * pow(10, $dbc / 20.0) * cos(2 * $pi * $bin * $n / 64.0 + 0.3)}]
        }
        lappend levels $value
    }
    return $levels
}

test sfdr-1.1 {one spur at -70 dBc} -body {
    format %.2f [sfdr::sfdr_db [tone {19 -70}] 15]
} -result 70.00

test sfdr-1.2 {the larger of two spurs, larger first} -body {
    format %.2f [sfdr::sfdr_db [tone {5 -64 19 -75}] 15]
} -result 64.00

test sfdr-1.3 {the larger of two spurs, larger last} -body {
    format %.2f [sfdr::sfdr_db [tone {5 -75 19 -64}] 15]
} -result 64.00

test sfdr-1.4 {a spur at half the fundamental's amplitude is 6 dB} -body {
    format %.2f [sfdr::sfdr_db [tone {30 -6.0206}] 15]
} -result 6.02

test sfdr-1.5 {samples are read after the falling trk_e edge} -body {
    set text " time v(xanalog.top) v(xanalog.trk_e)\n"
    foreach {time top trk_e} {0 0.1 1.8  1e-9 0.2 1.8  2e-9 0.3 0.0  3e-9 0.4 0.0  4e-9 0.5 1.8  5e-9 0.6 1.8} {
        append text " $time $top $trk_e\n"
    }
    sfdr::samples [waveform::parse $text] 1.8 1e-9
} -result {0.35}

test sfdr-2.1 {a record that is not a power of two fails} -body {
    sfdr::sfdr_db [lrange [tone {19 -70}] 0 59] 15
} -returnCodes error -match glob -result {sfdr: 60 samples*}

test sfdr-1.6 {a pure tone reads far above any simulated record} -body {
    expr {[sfdr::sfdr_db [tone {}] 15] > 200}
} -result 1

test sfdr-1.7 {a tone in the wrong bin reads as a spur over the fundamental} -body {
    expr {[sfdr::sfdr_db [tone {}] 14] < -200}
} -result 1

test sfdr-2.2 {a record with no signal in the fundamental bin fails} -body {
    sfdr::sfdr_db [lrepeat 64 0.75] 15
} -returnCodes error -result {sfdr: no signal in bin 15}

test sfdr-2.3 {a garbled level fails} -body {
    sfdr::sfdr_db [lreplace [tone {19 -70}] 3 3 0.7x] 15
} -returnCodes error -result {sfdr: garbled level '0.7x'}

cleanupTests
