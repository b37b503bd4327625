namespace eval spectrum {
    variable full_scale 512.0 ;# sine amplitude at 0 dBFS, in codes
}

# RECORD
proc spectrum::read_codes {path} {
    if {![file readable $path]} {
        error "spectrum: no record $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set codes {}
    set row 0
    foreach line [split [string trimright $text \n] \n] {
        incr row
        set line [string trim $line]
        if {[string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^[0-9]{1,4}$} $line] || [scan $line %d] > 1023} {
            error "spectrum: $path line $row is not a code: '$line'"
        }
        lappend codes [scan $line %d]
    }
    if {![llength $codes]} {
        error "spectrum: $path holds no codes"
    }
    return $codes
}

proc spectrum::check_record {codes} {
    set count [llength $codes]
    if {$count < 64 || ($count & ($count - 1)) != 0} {
        error "spectrum: $count codes, not a power of two of at least 64"
    }
    foreach code $codes {
        if {![string is double -strict $code] || [string match -nocase *nan* $code] || [string match -nocase *inf* $code]} {
            error "spectrum: garbled code '$code'"
        }
    }
    return $count
}

proc spectrum::check_cycles {count cycles} {
    if {![string is integer -strict $cycles] || $cycles < 1 || $cycles >= $count / 2} {
        error "spectrum: the fundamental bin $cycles is outside 1 to [expr {$count / 2 - 1}]"
    }
    if {$cycles % 2 == 0} {
        error "spectrum: $cycles cycles in $count codes repeat the same phases"
    }
}

# SINE FIT
# Over whole periods the offset, cosine and sine columns are orthogonal, so the
# least-squares fit reduces to three projections.
proc spectrum::sine_fit {codes cycles} {
    set count [llength $codes]
    set step [expr {2.0 * acos(-1) / $count}]
    set offset [expr {[tcl::mathop::+ {*}$codes] / double($count)}]
    set in_phase 0.0
    set quadrature 0.0
    set phase 0
    foreach code $codes {
        set angle [expr {$step * $phase}]
        set in_phase [expr {$in_phase + $code * cos($angle)}]
        set quadrature [expr {$quadrature + $code * sin($angle)}]
        set phase [expr {($phase + $cycles) % $count}]
    }
    return [list $offset [expr {2.0 * $in_phase / $count}] [expr {2.0 * $quadrature / $count}]]
}

proc spectrum::sndr_db {codes cycles} {
    set count [check_record $codes]
    check_cycles $count $cycles
    lassign [sine_fit $codes $cycles] offset in_phase quadrature

    set signal [expr {($in_phase ** 2 + $quadrature ** 2) / 2.0}]
    if {$signal < 1e-12} {
        error "spectrum: no signal in bin $cycles"
    }
    set step [expr {2.0 * acos(-1) / $count}]
    set residual 0.0
    set phase 0
    foreach code $codes {
        set angle [expr {$step * $phase}]
        set deviation [expr {$code - $offset - $in_phase * cos($angle) - $quadrature * sin($angle)}]
        set residual [expr {$residual + $deviation ** 2}]
        set phase [expr {($phase + $cycles) % $count}]
    }
    set noise [expr {$residual / $count}]
    if {$noise == 0.0} {
        error "spectrum: the fit leaves no residual, the record is not a conversion"
    }
    return [expr {10.0 * log10($signal / $noise)}]
}

# FFT
# Iterative radix-2, in place on two lists; returns the real and imaginary parts.
proc spectrum::fft {values} {
    set count [llength $values]
    set real {}
    set bits [expr {round(log($count) / log(2))}]
    for {set index 0} {$index < $count} {incr index} {
        set reversed 0
        set rest $index
        for {set bit 0} {$bit < $bits} {incr bit} {
            set reversed [expr {($reversed << 1) | ($rest & 1)}]
            set rest [expr {$rest >> 1}]
        }
        lappend real [lindex $values $reversed]
    }
    set imaginary [lrepeat $count 0.0]

    set pi [expr {acos(-1)}]
    set cosines {}
    set sines {}
    for {set k 0} {$k < $count / 2} {incr k} {
        lappend cosines [expr {cos(2.0 * $pi * $k / $count)}]
        lappend sines [expr {-sin(2.0 * $pi * $k / $count)}]
    }

    for {set size 2} {$size <= $count} {incr size $size} {
        set half [expr {$size / 2}]
        set stride [expr {$count / $size}]
        for {set start 0} {$start < $count} {incr start $size} {
            for {set k 0} {$k < $half} {incr k} {
                set top [expr {$start + $k}]
                set bottom [expr {$top + $half}]
                set c [lindex $cosines [expr {$k * $stride}]]
                set s [lindex $sines [expr {$k * $stride}]]
                set bottom_real [lindex $real $bottom]
                set bottom_imaginary [lindex $imaginary $bottom]
                set turned_real [expr {$bottom_real * $c - $bottom_imaginary * $s}]
                set turned_imaginary [expr {$bottom_real * $s + $bottom_imaginary * $c}]
                set top_real [lindex $real $top]
                set top_imaginary [lindex $imaginary $top]
                lset real $bottom [expr {$top_real - $turned_real}]
                lset imaginary $bottom [expr {$top_imaginary - $turned_imaginary}]
                lset real $top [expr {$top_real + $turned_real}]
                lset imaginary $top [expr {$top_imaginary + $turned_imaginary}]
            }
        }
    }
    return [list $real $imaginary]
}

# SPECTRUM
# Power of each bin 0 to N/2 in codes squared, as a sine's share of the mean
# square: DC and Nyquist bins have no mirror image.
proc spectrum::bin_powers {codes} {
    set count [check_record $codes]
    lassign [fft $codes] real imaginary
    set powers {}
    for {set bin 0} {$bin <= $count / 2} {incr bin} {
        set magnitude [expr {hypot([lindex $real $bin], [lindex $imaginary $bin]) / $count}]
        set mirror [expr {$bin == 0 || $bin == $count / 2 ? 1.0 : 2.0}]
        lappend powers [expr {$mirror * $magnitude ** 2}]
    }
    return $powers
}

# An empty bin is given -300 dBFS so that it can be plotted.
proc spectrum::spectrum_dbfs {codes} {
    variable full_scale
    set reference [expr {$full_scale ** 2 / 2.0}]
    lmap power [bin_powers $codes] {
        expr {10.0 * log10(max($power / $reference, 1e-30))}
    }
}

# Largest bin other than DC and the fundamental, up to Nyquist.
proc spectrum::sfdr_db {codes cycles} {
    set powers [bin_powers $codes]
    check_cycles [llength $codes] $cycles
    set fundamental [lindex $powers $cycles]
    if {$fundamental < 1e-12} {
        error "spectrum: no signal in bin $cycles"
    }
    set spur 0.0
    for {set bin 1} {$bin < [llength $powers]} {incr bin} {
        if {$bin != $cycles && [lindex $powers $bin] > $spur} {
            set spur [lindex $powers $bin]
        }
    }
    if {$spur == 0.0} {
        error "spectrum: no spur, the record is not a conversion"
    }
    return [expr {10.0 * log10($fundamental / $spur)}]
}
