namespace eval histogram {
    variable codes 1024
}

# Code density of a ramp that overdrives both ends. The end codes take the
# overdrive, so only codes 1 to 1022 are judged, and dnl and inl are dicts keyed
# by code.
proc histogram::linearity {record} {
    variable codes
    set last [expr {$codes - 1}]
    set hits [lrepeat $codes 0]
    foreach code $record {
        if {![string is integer -strict $code] || $code < 0 || $code > $last} {
            error "histogram: garbled code '$code'"
        }
        lset hits $code [expr {[lindex $hits $code] + 1}]
    }

    # ENDS AND HIT COUNT
    if {[lindex $hits 0] == 0 || [lindex $hits $last] == 0} {
        error "histogram: the ramp does not reach both code 0 and code $last"
    }
    set inner [lrange $hits 1 end-1]
    set mean [expr {[tcl::mathop::+ {*}$inner] / double([llength $inner])}]
    if {$mean < 8} {
        error [format "histogram: %.2f hits a code, fewer than 8" $mean]
    }

    # DNL AND MISSING CODES
    set dnl [dict create]
    set missing {}
    set code 1
    foreach count $inner {
        dict set dnl $code [expr {$count / $mean - 1.0}]
        if {$count == 0} {
            lappend missing $code
        }
        incr code
    }

    # INL
    # Sum of DNL up to and including the code, less the line through codes 1 and 1022.
    set sums {}
    set sum 0.0
    dict for {code value} $dnl {
        set sum [expr {$sum + $value}]
        lappend sums $sum
    }
    set first [lindex $sums 0]
    set span [expr {[lindex $sums end] - $first}]
    set steps [expr {[llength $sums] - 1}]
    set inl [dict create]
    set index 0
    foreach sum $sums {
        dict set inl [expr {$index + 1}] [expr {$sum - $first - $span * $index / double($steps)}]
        incr index
    }

    set dnl_max [tcl::mathfunc::max {*}[lmap value [dict values $dnl] {expr {abs($value)}}]]
    set inl_max [tcl::mathfunc::max {*}[lmap value [dict values $inl] {expr {abs($value)}}]]
    return [dict create dnl $dnl inl $inl dnl_max $dnl_max inl_max $inl_max missing $missing]
}
