source [file join [file dirname [info script]] lib waveform.tcl]

namespace eval conversions {}

proc conversions::measure {wave vref vdd} {
    set times [waveform::column $wave time]
    # the source itself, ahead of its 50 ohm, so the sampling edge's kick on the
    # input node is part of the error
    set vin [waveform::column $wave v(vin_source)]
    set trk_e [waveform::column $wave v(xdut.xanalog.trk_e)]
    set valid [waveform::column $wave v(valid)]
    set bits {}
    for {set bit 9} {$bit >= 0} {incr bit -1} {
        lappend bits [waveform::column $wave v(code$bit)]
    }

    set lsb [expr {$vref / 1024.0}]
    set half [expr {0.5 * $vdd}]
    set samples [waveform::crossings $times $trk_e $half fall]
    set strobes [waveform::crossings $times $valid $half rise]

    set results {}
    foreach strobe $strobes {
        set instant {}
        foreach sample $samples {
            if {$sample < $strobe} {
                set instant $sample
            }
        }
        if {$instant eq {}} {
            continue
        }
        # read the code 20 ns into the 62.5 ns valid cycle
        set at [expr {$strobe + 20e-9}]
        if {$at > [lindex $times end]} {
            continue
        }
        set code 0
        set known 1
        foreach column $bits {
            set level [waveform::value_at $times $column $at]
            if {$level > 0.8 * $vdd} {
                set code [expr {2 * $code + 1}]
            } elseif {$level < 0.2 * $vdd} {
                set code [expr {2 * $code}]
            } else {
                set known 0
            }
        }
        set input [waveform::value_at $times $vin $instant]
        set error [expr {$known ? $code + 0.5 - $input / $lsb : {}}]
        lappend results [dict create instant $instant vin $input code $code known $known error $error]
    }
    return $results
}

proc conversions::summary {results {least 1}} {
    set count 0
    set worst {}
    set sum 0.0
    foreach result $results {
        if {![dict get $result known]} {
            continue
        }
        incr count
        set sum [expr {$sum + [dict get $result error]}]
        set error [expr {abs([dict get $result error])}]
        if {$worst eq {} || $error > $worst} {
            set worst $error
        }
    }
    if {$count == 0} {
        error "conversions: no conversion completed with a known code"
    }
    if {$count < $least} {
        error "conversions: $count conversions completed with a known code, $least needed"
    }
    return [dict create conversions $count max_error_lsb $worst mean_error_lsb [expr {$sum / $count}]]
}

if {[info script] eq $::argv0} {
    if {[llength $argv] ni {1 2}} {
        puts stderr "usage: conversions.tcl WAVEFORM ?LEAST? (in the run folder, with SIGNOFF_VREF and SIGNOFF_VDD set)"
        exit 2
    }
    set least [expr {[llength $argv] == 2 ? [lindex $argv 1] : 1}]
    if {[catch {
        set path [file join $env(SIGNOFF_DIR) [lindex $argv 0]]
        set vref $env(SIGNOFF_VREF)
        set vdd $env(SIGNOFF_VDD)
        set results [conversions::measure [waveform::read $path] $vref $vdd]
        set summary [conversions::summary $results $least]
    } message]} {
        puts stderr $message
        exit 1
    }
    foreach result $results {
        dict with result {
            if {$known} {
                puts [format "sampled at %.4f us: vin %.5f V, code %d, error %+.2f LSB" [expr {$instant * 1e6}] $vin $code $error]
            } else {
                puts [format "sampled at %.4f us: vin %.5f V, code unknown" [expr {$instant * 1e6}] $vin]
            }
        }
    }
    puts "conversions = [dict get $summary conversions]"
    puts [format "max_error_lsb = %.3f" [dict get $summary max_error_lsb]]
    puts [format "mean_error_lsb = %.3f" [dict get $summary mean_error_lsb]]
}
