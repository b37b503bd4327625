#!/usr/bin/env tclsh

set caller [pwd]
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source benches/sfdr.tcl
source benches/lib/spectrum.tcl
source benches/lib/histogram.tcl

set corners {tt ss_cold ff_hot}
set colors {tt "#1f5fa8" ss_cold "#2a9d4a" ff_hot "#c0392b"}

# OPTIONS
set options [dict create -ron build/plots -sfdr build/plots/sfdr/spec/sfdr \
    -spectrum build/model/nominal/sine_codes.txt -ramp build/model/seed7/ramp_codes.txt]
set plots {}
set usage "usage: plots.tcl \[-ron DIR\] \[-sfdr DIR\] \[-spectrum RECORD\] \[-ramp RECORD\] \[ron\] \[sfdr\] \[spectrum\] \[linearity\]"
for {set index 0} {$index < [llength $argv]} {incr index} {
    set word [lindex $argv $index]
    if {[dict exists $options $word]} {
        incr index
        if {$index >= [llength $argv]} {
            puts stderr "plots: $word needs a value\n$usage"
            exit 2
        }
        dict set options $word [file join $caller [lindex $argv $index]]
    } elseif {$word in {ron sfdr spectrum linearity}} {
        lappend plots $word
    } else {
        puts stderr "plots: unknown argument $word\n$usage"
        exit 2
    }
}
if {![llength $plots]} {
    set plots {ron sfdr spectrum linearity}
}

# HELPERS
# A path as printed on a plot, relative to the project where it lies inside it.
proc shown {path} {
    global root
    set path [file normalize $path]
    if {[string first $root/ $path] == 0} {
        return [string range $path [string length $root/] end]
    }
    return $path
}

proc need {path what} {
    if {![file readable $path]} {
        error "plots: no $what at [shown $path]"
    }
    return $path
}

proc datablock {name rows} {
    return "\$$name << EOD\n[join $rows \n]\nEOD\n"
}

# Enhanced text is off, because run folders are full of underscores.
proc gnuplot {png script} {
    set header "set terminal pngcairo size 640,400 font 'DejaVu Sans,9' noenhanced\nset output '$png'\n"
    file delete $png
    exec gnuplot << "$header$script\nunset output\n"
    if {![file exists $png] || [file size $png] == 0} {
        error "plots: gnuplot wrote no $png"
    }
    if {[file size $png] > 100000} {
        error "plots: $png is [file size $png] bytes, over 100 kB"
    }
    puts "wrote $png ([file size $png] bytes)"
}

# RON AGAINST VIN
proc ron_levels {path} {
    set channel [open [need $path "Ron levels"] r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[lindex $lines 0 0] ne "vin_v" || [llength $lines] != 16} {
        error "plots: [shown $path] is not 15 levels under a vin_v header"
    }
    set rows {}
    set level 1
    foreach line [lrange $lines 1 end] {
        lassign $line vin ron
        if {[llength $line] != 2 || ![string is double -strict $ron] || ![string is double -strict $vin]
            || abs($vin - 0.05 - 0.1 * ($level - 1)) > 1e-6} {
            error "plots: [shown $path] level $level is garbled: $line"
        }
        lappend rows "$vin $ron"
        incr level
    }
    return $rows
}

proc plot_ron {folder} {
    global corners colors
    set script ""
    set lines {}
    foreach corner $corners {
        foreach view {extracted schematic} {
            set run [file join $folder [expr {$view eq "schematic" ? "ron_schematic" : "ron"}]]
            set rows [ron_levels [file join $run spec ron $corner ron_levels.txt]]
            set name [string map {_ ""} "$corner$view"]
            append script [datablock $name $rows]
            set dash [expr {$view eq "schematic" ? 2 : 1}]
            lappend lines "\$$name using 1:2 with linespoints dt $dash pt 7 ps 0.5 lw 1.5 lc rgb '[dict get $colors $corner]' title '$corner $view'"
        }
    }
    append script "set title 'Finger 9 on-resistance while tracking'\n"
    append script "set xlabel 'vin (V)'\nset ylabel 'Ron (ohm)'\nset xrange \[0:1.5\]\nset grid\n"
    append script "set key outside right center box\nset bmargin 5\n"
    append script "set label 1 'runs: [shown $folder]/ron and ron_schematic, spec/ron/CORNER/ron_levels.txt' at screen 0.02, screen 0.03 font ',7'\n"
    append script "plot [join $lines {, }]\n"
    gnuplot doc/ron_vs_vin.png $script
}

# SFDR BENCH SPECTRUM
# Samples, cycles and delay as the sfdr row's post command gives them to sfdr.tcl.
proc sfdr_settings {} {
    set channel [open signoff/coiboot.toml r]
    set text [read $channel]
    close $channel
    if {![regexp {post = "tclsh benches/sfdr.tcl sfdr.txt (\d+) (\d+) ([0-9.]+)"} $text -> count cycles delay]} {
        error "plots: signoff/coiboot.toml has no sfdr post command to follow"
    }
    return [list $count $cycles $delay]
}

proc corner_vdd {deck} {
    set channel [open [need $deck "sfdr deck"] r]
    set text [read $channel]
    close $channel
    if {![regexp -line {^\.param vdd=([0-9.]+)\s*$} $text -> vdd]} {
        error "plots: [shown $deck] sets no vdd"
    }
    return $vdd
}

proc plot_sfdr {folder} {
    global corners colors
    lassign [sfdr_settings] count cycles delay
    set script ""
    set lines {}
    set offset -0.25
    foreach corner $corners {
        set run [file join $folder $corner]
        set vdd [corner_vdd [file join $run run.sp]]
        set wave [waveform::read [need [file join $run sfdr.txt] "sfdr record"]]
        set levels [sfdr::samples $wave $vdd [expr {$delay * 1e-9}]]
        if {[llength $levels] < $count} {
            error "plots: [shown $run] holds [llength $levels] samples, $count expected"
        }
        set levels [lrange $levels end-[expr {$count - 1}] end]

        # frame rate from the last trk_e edges
        set edges [waveform::crossings [waveform::column $wave time] [waveform::column $wave v(xanalog.trk_e)] [expr {0.5 * $vdd}] fall]
        set rate [expr {($count - 1) / ([lindex $edges end] - [lindex $edges end-[expr {$count - 1}]])}]

        set powers [spectrum::bin_powers $levels]
        set carrier [lindex $powers $cycles]
        set rows {}
        for {set bin 1} {$bin <= $count / 2} {incr bin} {
            set dbc [expr {10 * log10(max([lindex $powers $bin] / $carrier, 1e-20))}]
            lappend rows [format "%.4f %.3f" [expr {($bin + $offset) * $rate / $count / 1e3}] $dbc]
        }
        set offset [expr {$offset + 0.25}]
        append script [datablock $corner $rows]
        set figure [format %.1f [sfdr::sfdr_db $levels $cycles]]
        lappend lines "\$$corner using 1:(-120):(0):(\$2 + 120) with vectors nohead lw 2 lc rgb '[dict get $colors $corner]' title '$corner, SFDR $figure dB'"
    }
    append script "set title 'Sampled top plate, $count frames, $cycles cycles'\n"
    append script "set xlabel 'frequency (kHz)'\nset ylabel 'dBc'\nset yrange \[-120:5\]\nset xrange \[0:*\]\nset grid\n"
    append script "set key top right box opaque\nset bmargin 5\n"
    append script "set label 1 'runs: [shown $folder]/CORNER/sfdr.txt (tt, ss_cold, ff_hot)' at screen 0.02, screen 0.03 font ',7'\n"
    append script "plot -120 notitle lc rgb 'gray', [join $lines {, }]\n"
    gnuplot doc/sfdr_spectrum.png $script
}

# MODEL SPECTRUM
proc plot_spectrum {record} {
    set codes [spectrum::read_codes [need $record "sine code record"]]
    set bins [spectrum::spectrum_dbfs $codes]
    set count [llength $codes]

    # the fundamental is the strongest bin other than DC
    set cycles 1
    for {set bin 1} {$bin < $count / 2} {incr bin} {
        if {[lindex $bins $bin] > [lindex $bins $cycles]} {
            set cycles $bin
        }
    }
    set sndr [spectrum::sndr_db $codes $cycles]
    set sfdr [spectrum::sfdr_db $codes $cycles]

    set rows {}
    set bin 0
    foreach level $bins {
        lappend rows [format "%.6f %.3f" [expr {double($bin) / $count}] $level]
        incr bin
    }
    set script [datablock spectrum $rows]
    append script "set title '[format {Model output spectrum, %d codes, SNDR %.2f dB, SFDR %.2f dB} $count $sndr $sfdr]'\n"
    append script "set xlabel 'frequency / sample rate'\nset ylabel 'dBFS'\nset xrange \[0:0.5\]\nset yrange \[-140:5\]\nset grid\n"
    append script "set bmargin 5\nset label 1 'record: [shown $record]' at screen 0.02, screen 0.03 font ',7'\n"
    append script "plot \$spectrum using 1:2 with lines lw 1 lc rgb '#1f5fa8' notitle\n"
    gnuplot doc/model_spectrum.png $script
}

# MODEL LINEARITY
proc plot_linearity {record} {
    set result [histogram::linearity [spectrum::read_codes [need $record "ramp code record"]]]
    set rows {}
    dict for {code dnl} [dict get $result dnl] {
        lappend rows [format "%d %.4f %.4f" $code $dnl [dict get $result inl $code]]
    }
    set script [datablock linearity $rows]
    set missing [llength [dict get $result missing]]
    append script "set multiplot title '[format {Model linearity from a ramp, DNL %.2f LSB, INL %.2f LSB, %d missing codes} \
        [dict get $result dnl_max] [dict get $result inl_max] $missing]'\n"
    append script "set xrange \[0:1023\]\nset grid\nset lmargin 10\n"
    append script "set origin 0, 0.5\nset size 1, 0.43\nset ylabel 'DNL (LSB)'\nset format x ''\n"
    append script "plot \$linearity using 1:2 with impulses lc rgb '#1f5fa8' notitle\n"
    append script "set origin 0, 0.06\nset size 1, 0.46\nset ylabel 'INL (LSB)'\nset xlabel 'code'\nset format x '%g'\n"
    append script "set label 1 'record: [shown $record]' at screen 0.02, screen 0.03 font ',7'\n"
    append script "plot \$linearity using 1:3 with lines lw 1.5 lc rgb '#c0392b' notitle\n"
    append script "unset multiplot\n"
    gnuplot doc/model_linearity.png $script
}

# PLOTS
if {[catch {
    foreach plot $plots {
        switch $plot {
            ron {plot_ron [dict get $options -ron]}
            sfdr {plot_sfdr [dict get $options -sfdr]}
            spectrum {plot_spectrum [dict get $options -spectrum]}
            linearity {plot_linearity [dict get $options -ramp]}
        }
    }
} message]} {
    puts stderr $message
    exit 1
}
