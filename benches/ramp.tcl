set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib spicerun.tcl]
source [file join $root benches conversions.tcl]

# The 32 conversions of benches/ramp.sp run as four segments, side by side
# where the bench has the cores.
# Segment k starts from reset with the input that the whole ramp has 8k us
# later, so its conversions see the inputs of conversions 8k to 8k + 7.
namespace eval ramp {
    variable segments 4
    variable per_segment 8
    variable low 0.02
    variable high 1.4777
    variable length_us 32.5
    variable segment_us 8.5
}

proc ramp::level {time_us} {
    variable low
    variable high
    variable length_us
    return [expr {$low + ($high - $low) * $time_us / $length_us}]
}

proc ramp::segment_deck {deck segment} {
    variable length_us
    variable segment_us
    variable per_segment
    set shift [expr {$segment * $per_segment}]
    set start [format %.6f [level $shift]]
    set stop [format %.6f [level [expr {$shift + $segment_us}]]]
    set lines [list \
        "vvin vin_source 0 pwl(0 0.02 ${length_us}u 1.4777)" "vvin vin_source 0 pwl(0 $start ${segment_us}u $stop)" \
        ".tran 1n ${length_us}u 0 5n" ".tran 1n ${segment_us}u 0 5n" \
        "wrdata ramp.txt " "wrdata ramp_$segment.txt "]
    foreach {old new} $lines {
        if {[string first $old $deck] < 0} {
            error "ramp: the deck has no line \"[string trim $old]\" to set for a segment"
        }
        set deck [string map [list $old $new] $deck]
    }
    return $deck
}

# The first conversions of each segment, in ramp order.
proc ramp::merge {segment_results} {
    variable per_segment
    set merged {}
    set segment 0
    foreach results $segment_results {
        if {[llength $results] < $per_segment} {
            error "ramp: segment $segment completed [llength $results] conversions, $per_segment needed"
        }
        lappend merged {*}[lrange $results 0 [expr {$per_segment - 1}]]
        incr segment
    }
    return $merged
}

proc ramp::main {} {
    variable segments
    variable per_segment
    global root
    set dir $::env(SIGNOFF_DIR)
    set deck [spicerun::bench_deck [file join $root benches ramp.sp] $root]
    set deck [spicerun::link_logic $deck $dir $root]
    set runs {}
    for {set segment 0} {$segment < $segments} {incr segment} {
        set path [file join $dir ramp_$segment.sp]
        set channel [open $path w]
        puts -nonewline $channel [segment_deck $deck $segment]
        close $channel
        lappend runs [list $path [file join $dir ramp_$segment.log]]
    }

    set failure {}
    set segment_results {}
    set segment 0
    foreach result [spicerun::run_all $runs] {
        lassign $result status message
        if {$status ne "ok"} {
            lappend failure $message
        } else {
            set wave [waveform::read [file join $dir ramp_$segment.txt]]
            lappend segment_results [conversions::measure $wave $::env(SIGNOFF_VREF) $::env(SIGNOFF_VDD)]
        }
        incr segment
    }
    if {[llength $failure]} {
        error [join $failure \n]
    }

    set results [merge $segment_results]
    set summary [conversions::summary $results [expr {$segments * $per_segment}]]
    foreach result $results {
        dict with result {
            if {$known} {
                puts [format "vin %.5f V, code %d, error %+.2f LSB" $vin $code $error]
            } else {
                puts [format "vin %.5f V, code unknown" $vin]
            }
        }
    }
    puts "conversions = [dict get $summary conversions]"
    puts [format "max_error_lsb = %.3f" [dict get $summary max_error_lsb]]
}

if {[file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {ramp::main} message]} {
        puts stderr "ramp: $message"
        exit 1
    }
}
