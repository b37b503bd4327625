package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches conversions.tcl]
set cases [file join $root tests cases]

# WAVEFORMS WITH A KNOWN ANSWER
# vin ramps 0.1 V/us from 0.1 V; trk_e falls at 0.3, 1.3, 2.3 us and rises
# 0.7 us later; valid pulses at 0.95, 1.95, 2.95 us. Each code is chosen to
# carry the given codes. The inputs sampled are 0.13, 0.23 and 0.33 V, which
# are 88.747, 157.013 and 225.280 LSB.
proc make_record {codes {unknown_bit {}}} {
    set vdd 1.8
    set names {time v(vin_source) v(xdut.xanalog.trk_e) v(valid)}
    for {set bit 9} {$bit >= 0} {incr bit -1} {
        lappend names v(code$bit)
    }
    set rows [list $names]
    for {set step 0} {$step <= 3100} {incr step} {
        set time [expr {$step * 1e-9}]
        set vin [expr {0.1 + 0.1e6 * $time}]
        set phase [expr {fmod($time, 1e-6)}]
        set trk_e [expr {($phase < 0.2995e-6 || $phase >= 0.999e-6) ? $vdd : 0.0}]
        if {abs($phase - 0.3e-6) < 0.5e-9} {
            set trk_e [expr {0.5 * $vdd}]
        }
        set valid [expr {($phase >= 0.95e-6 && $phase < 0.9875e-6) ? $vdd : 0.0}]
        set index [expr {min(int($time / 1e-6 - 0.95) + 0, 2)}]
        set code [lindex $codes [expr {max($index, 0)}]]
        set row [list $time $vin $trk_e $valid]
        for {set bit 9} {$bit >= 0} {incr bit -1} {
            set level [expr {(($code >> $bit) & 1) ? $vdd : 0.0}]
            if {$bit eq $unknown_bit && $index == 1} {
                set level 0.9
            }
            lappend row $level
        }
        lappend rows $row
    }
    set text {}
    foreach row $rows {
        append text " [join $row {  }]\n"
    }
    return [waveform::parse $text]
}

proc measured {codes {unknown_bit {}}} {
    set results [conversions::measure [make_record $codes $unknown_bit] 1.5 1.8]
    return [conversions::summary $results]
}

test conversions-1.1 {worst error is the second, negative one} -body {
    set summary [measured {89 155 225}]
    list [dict get $summary conversions] [format %.3f [dict get $summary max_error_lsb]]
} -result {3 1.513}

test conversions-1.2 {worst error is the second, positive one after a negative first} -body {
    set summary [measured {87 158 225}]
    list [dict get $summary conversions] [format %.3f [dict get $summary max_error_lsb]]
} -result {3 1.487}

test conversions-1.6 {the mean error keeps its sign, here negative} -body {
    format %.3f [dict get [measured {89 155 225}] mean_error_lsb]
} -result -0.180

test conversions-1.7 {the mean error keeps its sign, here positive} -body {
    format %.3f [dict get [measured {87 158 225}] mean_error_lsb]
} -result 0.153

test conversions-1.3 {vin is read at the falling trk_e edge, not the rising one} -body {
    set results [conversions::measure [make_record {88 157 225}] 1.5 1.8]
    format %.4f [dict get [lindex $results 1] vin]
} -result 0.2300

test conversions-1.4 {codes are read as bits of code9 down to code0} -body {
    set results [conversions::measure [make_record {645 157 225}] 1.5 1.8]
    dict get [lindex $results 0] code
} -result 645

test conversions-1.5 {a bit between the rails leaves that code unknown} -body {
    set summary [measured {89 155 225} 4]
    list [dict get $summary conversions] [format %.3f [dict get $summary max_error_lsb]]
} -result {2 0.753}

# INPUTS THAT MUST FAIL
test conversions-2.1 {a missing waveform fails} -body {
    waveform::read [file join $cases no_such_waveform.txt]
} -returnCodes error -match glob -result {waveform: no file *}

test conversions-2.2 {a garbled value fails} -body {
    waveform::read [file join $cases garbled_waveform.txt]
} -returnCodes error -match glob -result {*garbled value*}

test conversions-2.3 {a short row fails} -body {
    waveform::read [file join $cases short_row_waveform.txt]
} -returnCodes error -match glob -result {*has 2 fields, not 3}

test conversions-2.4 {a record without the code vectors fails} -body {
    conversions::measure [waveform::parse " time v(vin_source)\n 0 0.1\n 1e-9 0.1\n 2e-9 0.1\n"] 1.5 1.8
} -returnCodes error -result {waveform: no vector v(xdut.xanalog.trk_e)}

test conversions-2.5 {a record with no completed conversion fails} -body {
    conversions::summary {}
} -returnCodes error -match glob -result {conversions: no conversion*}

test conversions-2.6 {a record with fewer conversions than needed fails} -body {
    conversions::summary [conversions::measure [make_record {89 155 225}] 1.5 1.8] 32
} -returnCodes error -result {conversions: 3 conversions completed with a known code, 32 needed}

cleanupTests
