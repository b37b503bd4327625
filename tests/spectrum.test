package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib spectrum.tcl]

# A coherent record of count points, cycles periods of a sine of the given
# amplitude around mid-scale, plus tones given as bin and amplitude pairs.
# Quantized to whole codes unless told not to.
proc tone {count cycles amplitude {tones {}} {quantize 1}} {
    set pi [expr {acos(-1)}]
    set codes {}
    for {set n 0} {$n < $count} {incr n} {
        set value [expr {511.5 + $amplitude * sin(2 * $pi * $cycles * $n / $count + 0.1)}]
        foreach {bin size} $tones {
            set value [expr {$value + $size * cos(2 * $pi * $bin * $n / $count + 0.7)}]
        }
        lappend codes [expr {$quantize ? max(0, min(1023, round($value))) : $value}]
    }
    return $codes
}

proc record {name text} {
    set path [makeFile $text $name]
    return $path
}

# -1 dBFS in codes
set amplitude [expr {512 * pow(10, -1 / 20.0)}]

# SNDR
# An ideal quantizer over 4096 codes reads 60.95 dB against the 60.96 dB of
# the uniform-noise formula.
test spectrum-1.1 {an ideal 10-bit sine at -1 dBFS} -body {
    set sndr [spectrum::sndr_db [tone 4096 1021 $amplitude] 1021]
    expr {abs($sndr - 60.96) < 0.1 ? "ok" : $sndr}
} -result ok

test spectrum-1.2 {a third harmonic at a known amplitude, unquantized} -body {
    format %.2f [spectrum::sndr_db [tone 1024 77 400 {231 4} 0] 77]
} -result 40.00

test spectrum-1.3 {two tones add their powers, the larger first or last} -body {
    list [format %.2f [spectrum::sndr_db [tone 1024 77 400 {5 8 300 4} 0] 77]] \
        [format %.2f [spectrum::sndr_db [tone 1024 77 400 {5 4 300 8} 0] 77]]
} -result {33.01 33.01}

test spectrum-1.4 {an offset is fitted, not counted as noise} -body {
    set codes [lmap code [tone 1024 77 400 {231 4} 0] {expr {$code - 200}}]
    format %.2f [spectrum::sndr_db $codes 77]
} -result 40.00

test spectrum-1.5 {a tone in another bin leaves no signal in the fitted one} -body {
    spectrum::sndr_db [tone 1024 77 400 {} 0] 79
} -returnCodes error -result {spectrum: no signal in bin 79}

test spectrum-2.1 {a record that is not a power of two fails} -body {
    spectrum::sndr_db [lrange [tone 1024 77 400] 0 999] 77
} -returnCodes error -result {spectrum: 1000 codes, not a power of two of at least 64}

test spectrum-2.2 {a record shorter than 64 fails} -body {
    spectrum::sndr_db [tone 32 7 400] 7
} -returnCodes error -result {spectrum: 32 codes, not a power of two of at least 64}

test spectrum-2.3 {a bin at Nyquist fails} -body {
    spectrum::sndr_db [tone 1024 77 400] 512
} -returnCodes error -match glob -result {spectrum: the fundamental bin 512 is outside*}

test spectrum-2.4 {an even bin repeats phases and fails} -body {
    spectrum::sndr_db [tone 1024 76 400] 76
} -returnCodes error -match glob -result {spectrum: 76 cycles in 1024 codes*}

test spectrum-2.5 {a constant record has no signal} -body {
    spectrum::sndr_db [lrepeat 1024 512] 77
} -returnCodes error -result {spectrum: no signal in bin 77}

test spectrum-2.6 {a garbled code fails} -body {
    spectrum::sndr_db [lreplace [tone 1024 77 400] 5 5 51x] 77
} -returnCodes error -result {spectrum: garbled code '51x'}

# SPECTRUM AND SFDR
test spectrum-3.1 {a full-scale tone reads 0 dBFS, a tone 40 dB down -40 dBFS} -body {
    set bins [spectrum::spectrum_dbfs [tone 1024 77 512 {231 5.12} 0]]
    list [llength $bins] [format %.2f [lindex $bins 77]] [format %.2f [lindex $bins 231]] [expr {[lindex $bins 100] < -250}]
} -result {513 0.00 -40.00 1}

test spectrum-3.2 {mid-scale offset in bin 0, the same power as a sine of its amplitude times root 2} -body {
    set codes [lmap code [tone 64 13 256 {} 0] {expr {$code - 511.5 + 256 / sqrt(2)}}]
    format %.2f [lindex [spectrum::spectrum_dbfs $codes] 0]
} -result -6.02

test spectrum-3.3 {a tone at Nyquist keeps its whole power} -body {
    set codes {}
    for {set n 0} {$n < 64} {incr n} {
        lappend codes [expr {$n % 2 ? -256 : 256}]
    }
    format %.2f [lindex [spectrum::spectrum_dbfs $codes] 32]
} -result -3.01

test spectrum-3.4 {sfdr is the larger spur, larger first or last} -body {
    list [format %.2f [spectrum::sfdr_db [tone 1024 77 400 {5 4 300 1} 0] 77]] \
        [format %.2f [spectrum::sfdr_db [tone 1024 77 400 {5 1 300 4} 0] 77]]
} -result {40.00 40.00}

test spectrum-3.5 {sfdr of an ideal 10-bit sine is far above its sndr} -body {
    expr {[spectrum::sfdr_db [tone 4096 1021 $amplitude] 1021] > 75}
} -result 1

test spectrum-3.6 {the fft agrees with the fit on a quantized record} -body {
    set codes [tone 1024 331 $amplitude]
    set powers [spectrum::bin_powers $codes]
    set noise [expr {[tcl::mathop::+ {*}[lrange $powers 1 end]] - [lindex $powers 331]}]
    format %.3f [expr {10 * log10([lindex $powers 331] / $noise) - [spectrum::sndr_db $codes 331]}]
} -result 0.000

test spectrum-4.1 {sfdr of a constant record fails} -body {
    spectrum::sfdr_db [lrepeat 64 0] 13
} -returnCodes error -result {spectrum: no signal in bin 13}

test spectrum-4.2 {sfdr with the fundamental at DC fails} -body {
    spectrum::sfdr_db [tone 64 13 256] 0
} -returnCodes error -match glob -result {spectrum: the fundamental bin 0 is outside*}

# RECORD FILES
test spectrum-5.1 {comments are skipped, codes read in order} -body {
    spectrum::read_codes [record spectrum_ok.txt "# tt, -1 dBFS\n0\n1023\n# middle\n  512\n7"]
} -cleanup {
    removeFile spectrum_ok.txt
} -result {0 1023 512 7}

test spectrum-5.2 {a code over 1023 is garbled} -body {
    spectrum::read_codes [record spectrum_high.txt "1\n1024\n3"]
} -cleanup {
    removeFile spectrum_high.txt
} -returnCodes error -match glob -result {spectrum: *spectrum_high.txt line 2 is not a code: '1024'}

test spectrum-5.3 {a negative, a fraction or an empty line is garbled} -body {
    lmap text {"1\n-2" "1\n2.5" "1\n\n2"} {
        catch {spectrum::read_codes [record spectrum_bad.txt $text]} message
        lindex $message end
    }
} -cleanup {
    removeFile spectrum_bad.txt
} -result {'-2' '2.5' ''}

test spectrum-5.4 {a missing record fails} -body {
    spectrum::read_codes [file join [temporaryDirectory] spectrum_none.txt]
} -returnCodes error -match glob -result {spectrum: no record *spectrum_none.txt}

test spectrum-5.5 {a record of comments only fails} -body {
    spectrum::read_codes [record spectrum_empty.txt "# nothing"]
} -cleanup {
    removeFile spectrum_empty.txt
} -returnCodes error -match glob -result {spectrum: *spectrum_empty.txt holds no codes}

cleanupTests
