set bench_dir [file dirname [file normalize [info script]]]
source [file join $bench_dir lib spicerun.tcl]

proc parse_measure {text name} {
    set pattern "(?n)^\\s*[regsub -all {\W} $name {\\&}]\\s*=\\s*(\\S.*)$"
    if {![regexp $pattern $text -> values]} {
        error "measure $name is missing"
    }
    set numbers {}
    foreach value [split [string trim $values]] {
        if {$value eq ""} continue
        if {![string is double -strict $value]} {
            error "measure $name is garbled: $values"
        }
        lappend numbers [expr {double($value)}]
    }
    return $numbers
}

proc parse_lines {text name} {
    set rows {}
    foreach line [split $text "\n"] {
        if {[regexp "^\\s*$name\\s*=" $line]} {
            lappend rows [parse_measure $line $name]
        }
    }
    return $rows
}

proc render_deck {template values} {
    set deck [string map $values $template]
    if {[regexp {@[A-Z_]+@} $deck placeholder]} {
        error "deck placeholder $placeholder has no value"
    }
    return $deck
}

proc stdcell_netlist {} {
    set root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    return [file join $root sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
}

# Steps of up to 0.1 ns between the edges: the decision itself still takes
# steps of a few ps, and a trial runs in less than half the time of a 20 ps cap
# with the same offset and decision time to 10 ps.
proc trial {dv pre vhalf {timing ""}} {
    set lines [list \
        "alterparam dv = $dv" \
        "alterparam pre = $pre" \
        "reset" \
        "tran 20p 59n 0 0.1n" \
        "meas tran vo find v(out) at=58n" \
        "meas tran vp find v(inp) at=38n" \
        "meas tran vn find v(inn) at=38n" \
        "meas tran vstart find v(out) at=37.9n" \
        "let vd = vp - vn"]
    if {$timing ne ""} {
        lappend lines \
            "meas tran tclk when v(clk)=$vhalf rise=2" \
            "meas tran tout when v(out)=$vhalf $timing=1 td=38n" \
            "let tres = tout - tclk"
    }
    return [join $lines "\n"]
}

proc bisection {tag steps pre vhalf} {
    return [join [list \
        "repeat $steps" \
        "let mid = (\$lo + \$hi) / 2" \
        "set mid = \"\$&mid\"" \
        [trial {$mid} $pre $vhalf] \
        "if vo > $vhalf" \
        "set hi = \$mid" \
        "set vdhi = \"\$&vd\"" \
        "echo \"${tag}_step = \$mid 1 \$&vd \$&vstart\"" \
        "else" \
        "set lo = \$mid" \
        "set vdlo = \"\$&vd\"" \
        "echo \"${tag}_step = \$mid 0 \$&vd \$&vstart\"" \
        "end" \
        "end" \
        "let offs = (\$vdlo + \$vdhi) / 2" \
        "set offs = \"\$&offs\"" \
        "let thr = (\$lo + \$hi) / 2" \
        "set thr = \"\$&thr\"" \
        "echo \"${tag}_offset = \$offs \$thr\""] "\n"]
}

# Both polarities get their own search, because the preset decision leaves
# a history (kickback, latch state) that shifts the threshold slightly. The
# preset is given as large as the search range, so that every offset that
# the search can find is also preset against in both signs.
proc control_script {vhalf range steps window window_steps overdrive preset} {
    set pre_low [expr {-$preset}]
    set lines [list \
        ".control" \
        "set num_threads=1" \
        "save v(inp) v(inn) v(clk) v(out)" \
        "" \
        "* SEARCH RANGE" \
        "set lo = [expr {-$range}]" \
        "set hi = $range" \
        [trial {$lo} $pre_low $vhalf] \
        "set vdbottom = \"\$&vd\"" \
        "echo \"edge_low = \$&vo \$&vd\"" \
        [trial {$hi} $pre_low $vhalf] \
        "set vdtop = \"\$&vd\"" \
        "echo \"edge_high = \$&vo \$&vd\"" \
        "let gain = (\$vdtop - \$vdbottom) / (\$hi - \$lo)" \
        "set gain = \"\$&gain\"" \
        "" \
        "* RISING DECISION" \
        [bisection rising $steps $pre_low $vhalf] \
        "let dvpos = \$thr + $overdrive / \$gain" \
        "set dvpos = \"\$&dvpos\"" \
        [trial {$dvpos} $pre_low $vhalf rise] \
        "let od = vd - \$offs" \
        "echo \"rising = \$&tres \$&od \$&vstart\"" \
        "" \
        "* FALLING DECISION" \
        "let lo = \$thr - $window" \
        "let hi = \$thr + $window" \
        "set lo = \"\$&lo\"" \
        "set hi = \"\$&hi\"" \
        [bisection falling $window_steps $preset $vhalf] \
        "let dvneg = \$thr - $overdrive / \$gain" \
        "set dvneg = \"\$&dvneg\"" \
        [trial {$dvneg} $preset $vhalf fall] \
        "let od = vd - \$offs" \
        "echo \"falling = \$&tres \$&od \$&vstart\"" \
        "quit" \
        ".endc"]
    return [join $lines "\n"]
}

proc check_preset {tag start vhalf} {
    set low [expr {$start < $vhalf}]
    if {$low != ($tag eq "rising")} {
        error "$tag trial did not start from its preset state (out = $start V)"
    }
}

proc decisions {text tag vhalf} {
    set ones 0
    set zeros 0
    foreach row [parse_lines $text ${tag}_step] {
        check_preset $tag [lindex $row 3] $vhalf
        if {[lindex $row 1] == 1} {incr ones} else {incr zeros}
    }
    return [list $zeros $ones]
}

# The applied overdrive, beyond the offset that the search found, must be the
# specification's within 2 %, with the sign of the decision under test.
proc check_overdrive {tag measured wanted} {
    if {abs($measured - $wanted) > 0.02 * abs($wanted)} {
        error [format "%s overdrive is %.4f mV, not %.4f mV within 2 %%" $tag [expr {$measured * 1e3}] [expr {$wanted * 1e3}]]
    }
}

proc resolve_figures {text steps window_steps vhalf {overdrive 0.0007}} {
    lassign [parse_measure $text edge_low] low_out
    lassign [parse_measure $text edge_high] high_out
    if {$low_out > $vhalf || $high_out < $vhalf} {
        error "offset lies outside the search range"
    }
    foreach {tag count} [list rising $steps falling $window_steps] {
        lassign [decisions $text $tag $vhalf] zeros ones
        if {$zeros + $ones != $count} {
            error "$tag search ran [expr {$zeros + $ones}] of $count steps"
        }
        if {$zeros == 0 || $ones == 0} {
            error "$tag search never crossed the threshold"
        }
    }
    lassign [parse_measure $text rising] rising_s rising_overdrive rising_start
    lassign [parse_measure $text falling] falling_s falling_overdrive falling_start
    check_preset rising $rising_start $vhalf
    check_preset falling $falling_start $vhalf
    check_overdrive rising $rising_overdrive $overdrive
    check_overdrive falling $falling_overdrive [expr {-$overdrive}]
    lassign [parse_measure $text rising_offset] rising_offset
    lassign [parse_measure $text falling_offset] falling_offset
    if {$rising_s <= 0 || $falling_s <= 0} {
        error "decision time is not positive"
    }
    set rising_ns [expr {$rising_s * 1e9}]
    set falling_ns [expr {$falling_s * 1e9}]
    return [list \
        resolve_ns [expr {max($rising_ns, $falling_ns)}] \
        offset_mv [expr {($rising_offset + $falling_offset) * 0.5e3}] \
        resolve_rise_ns $rising_ns \
        resolve_fall_ns $falling_ns \
        offset_rise_mv [expr {$rising_offset * 1e3}] \
        offset_fall_mv [expr {$falling_offset * 1e3}] \
        overdrive_rise_mv [expr {$rising_overdrive * 1e3}] \
        overdrive_fall_mv [expr {$falling_overdrive * 1e3}]]
}

if {[info script] eq $::argv0} {
    set steps 12
    set window_steps 8
    set overdrive 0.0007
    set vdd $::env(SIGNOFF_VDD)
    set vhalf [expr {$vdd / 2.0}]
    set channel [open [file join $bench_dir cmp_speed_deck.sp] r]
    set template [read $channel]
    close $channel
    set deck [render_deck $template [list \
        @HEADER@ $::env(SIGNOFF_HEADER) \
        @NETLIST@ $::env(SIGNOFF_NETLIST) \
        @CELLS@ [stdcell_netlist] \
        @CONTROL@ [control_script $vhalf 0.03 $steps 0.002 $window_steps $overdrive 0.03]]]
    set deck_file [file join $::env(SIGNOFF_DIR) cmp_speed.sp]
    set channel [open $deck_file w]
    puts -nonewline $channel $deck
    close $channel

    if {[catch {
        set text [spicerun::run $deck_file [file join $::env(SIGNOFF_DIR) cmp_speed.log]]
        set figures [resolve_figures $text $steps $window_steps $vhalf $overdrive]
    } message]} {
        puts stderr "cmp_speed: $message"
        exit 1
    }
    foreach {name value} $figures {
        puts [format "%s = %.4f" $name $value]
    }
}
