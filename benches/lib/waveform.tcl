namespace eval waveform {
    namespace export read column crossings value_at
}

# A wrdata file written with wr_singlescale and wr_vecnames: one header line of
# vector names, then one row of numbers per time point.
proc waveform::read {path} {
    if {![file readable $path]} {
        error "waveform: no file $path"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    return [parse $text $path]
}

proc waveform::parse {text {source text}} {
    set lines [split [string trim $text] \n]
    if {[llength $lines] < 3} {
        error "waveform: $source has fewer than two time points"
    }
    set names [lindex $lines 0]
    set width [llength $names]
    if {$width < 2 || [lindex $names 0] ne "time"} {
        error "waveform: $source has no header of vector names"
    }
    set columns [lrepeat $width {}]
    set row 1
    set last -inf
    foreach line [lrange $lines 1 end] {
        incr row
        if {[llength $line] != $width} {
            error "waveform: $source line $row has [llength $line] fields, not $width"
        }
        foreach field $line {
            if {![string is double -strict $field] || [string match -nocase *nan* $field] || [string match -nocase *inf* $field]} {
                error "waveform: $source line $row has a garbled value '$field'"
            }
        }
        if {[lindex $line 0] < $last} {
            error "waveform: $source line $row goes back in time"
        }
        set last [lindex $line 0]
        set index 0
        foreach field $line {
            lset columns $index end+1 $field
            incr index
        }
    }
    return [dict create names $names columns $columns]
}

proc waveform::column {wave name} {
    set index [lsearch -exact [dict get $wave names] $name]
    if {$index < 0} {
        error "waveform: no vector $name"
    }
    return [lindex [dict get $wave columns] $index]
}

# Times at which values cross level in the given direction, by linear interpolation.
proc waveform::crossings {times values level edge} {
    if {$edge ni {rise fall}} {
        error "waveform: edge must be rise or fall, not $edge"
    }
    set found {}
    set previous_time [lindex $times 0]
    set previous [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        if {$edge eq "rise"} {
            set crossed [expr {$previous < $level && $value >= $level}]
        } else {
            set crossed [expr {$previous > $level && $value <= $level}]
        }
        if {$crossed} {
            set share [expr {($level - $previous) / double($value - $previous)}]
            lappend found [expr {$previous_time + $share * ($time - $previous_time)}]
        }
        set previous_time $time
        set previous $value
    }
    return $found
}

proc waveform::value_at {times values at} {
    if {$at < [lindex $times 0] || $at > [lindex $times end]} {
        error "waveform: time $at lies outside the record"
    }
    set low 0
    set high [expr {[llength $times] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $at} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($at - $t0) / ($t1 - $t0) * ($v1 - $v0)}]
}
