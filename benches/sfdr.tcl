source [file join [file dirname [info script]] lib waveform.tcl]
package require math::fourier

namespace eval sfdr {}

# Top-plate levels read a fixed delay after each sampling instant (falling trk_e).
proc sfdr::samples {wave vdd delay} {
    set times [waveform::column $wave time]
    set top [waveform::column $wave v(xanalog.top)]
    set trk_e [waveform::column $wave v(xanalog.trk_e)]
    set levels {}
    foreach instant [waveform::crossings $times $trk_e [expr {0.5 * $vdd}] fall] {
        set at [expr {$instant + $delay}]
        if {$at <= [lindex $times end]} {
            lappend levels [waveform::value_at $times $top $at]
        }
    }
    return $levels
}

# Coherent record, no window: the fundamental sits in bin cycles, and the
# largest other bin up to Nyquist (DC excluded) is the spur.
proc sfdr::sfdr_db {levels cycles} {
    set count [llength $levels]
    if {$count < 8 || ($count & ($count - 1)) != 0} {
        error "sfdr: $count samples, not a power of two of at least 8"
    }
    if {$cycles < 1 || $cycles >= $count / 2} {
        error "sfdr: the fundamental bin $cycles is outside the record"
    }
    foreach level $levels {
        if {![string is double -strict $level]} {
            error "sfdr: garbled level '$level'"
        }
    }
    set spectrum [math::fourier::dft $levels]
    set fundamental 0.0
    set spur 0.0
    for {set bin 1} {$bin <= $count / 2} {incr bin} {
        lassign [lindex $spectrum $bin] real imaginary
        set magnitude [expr {hypot($real, $imaginary)}]
        if {$bin == $cycles} {
            set fundamental $magnitude
        } elseif {$magnitude > $spur} {
            set spur $magnitude
        }
    }
    if {$fundamental == 0.0} {
        error "sfdr: no signal in bin $cycles"
    }
    if {$spur == 0.0} {
        error "sfdr: no spur found, the record is not a simulation"
    }
    return [expr {20.0 * log10($fundamental / $spur)}]
}

if {[info script] eq $::argv0} {
    if {[llength $argv] != 4} {
        puts stderr "usage: sfdr.tcl WAVEFORM SAMPLES CYCLES DELAY_NS (in the run folder, with SIGNOFF_VDD set)"
        exit 2
    }
    lassign $argv name count cycles delay
    if {[catch {
        set wave [waveform::read [file join $env(SIGNOFF_DIR) $name]]
        set levels [sfdr::samples $wave $env(SIGNOFF_VDD) [expr {$delay * 1e-9}]]
        if {[llength $levels] < $count} {
            error "sfdr: [llength $levels] samples, $count expected"
        }
        set levels [lrange $levels end-[expr {$count - 1}] end]
        set result [sfdr::sfdr_db $levels $cycles]
    } message]} {
        puts stderr $message
        exit 1
    }
    puts [format "sfdr_db = %.2f" $result]
}
