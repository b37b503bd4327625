set model_dir [file dirname [file normalize [info script]]]
set root [file dirname $model_dir]
source [file join $root benches lib spicerun.tcl]
source [file join $root benches lib spectrum.tcl]
source [file join $root benches conversions.tcl]
source [file join $root benches cmp_speed.tcl]

namespace eval fit {
    variable units {512 256 128 64 32 16 8 4 2 1 1}
    variable plates {9 8 7 6 5 4 3 2 1 0 d}
    variable seeds 10
    variable samples 1024
    variable cycles 479
}

# DECKS
proc fit::write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc fit::slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# A template gets the corner's header and netlist; a bench deck of its own
# gets them after its title line.
proc fit::template {name values header} {
    set values [concat [list @HEADER@ $header @NETLIST@ $::env(SIGNOFF_NETLIST) @CELLS@ [stdcell_netlist]] $values]
    return [render_deck [slurp [file join $::model_dir $name]] $values]
}

proc fit::bench_deck {path} {
    return [spicerun::bench_deck $path $::root]
}

proc fit::simulate {name deck} {
    set path [file join $::env(SIGNOFF_DIR) $name.sp]
    write $path $deck
    return [spicerun::run $path [file join $::env(SIGNOFF_DIR) $name.log]]
}

# NUMBERS
proc fit::solve {matrix vector} {
    set size [llength $vector]
    set matrix [lmap row $matrix {lmap value $row {expr {double($value)}}}]
    set vector [lmap value $vector {expr {double($value)}}]
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row $column} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        if {abs([lindex $matrix $pivot $column]) < 1e-12 * [scale $matrix]} {
            error "fit: singular normal equations"
        }
        set swap [lindex $matrix $column]
        lset matrix $column [lindex $matrix $pivot]
        lset matrix $pivot $swap
        set swap [lindex $vector $column]
        lset vector $column [lindex $vector $pivot]
        lset vector $pivot $swap
        for {set row 0} {$row < $size} {incr row} {
            if {$row == $column} continue
            set factor [expr {[lindex $matrix $row $column] / [lindex $matrix $column $column]}]
            for {set inner $column} {$inner < $size} {incr inner} {
                lset matrix $row $inner [expr {[lindex $matrix $row $inner] - $factor * [lindex $matrix $column $inner]}]
            }
            lset vector $row [expr {[lindex $vector $row] - $factor * [lindex $vector $column]}]
        }
    }
    set result {}
    for {set row 0} {$row < $size} {incr row} {
        lappend result [expr {[lindex $vector $row] / [lindex $matrix $row $row]}]
    }
    return $result
}

proc fit::scale {matrix} {
    set largest 0.0
    foreach row $matrix {
        foreach value $row {
            set largest [expr {max($largest, abs($value))}]
        }
    }
    return $largest
}

# Least squares of targets on the columns of rows, by the normal equations.
proc fit::least_squares {rows targets} {
    set size [llength [lindex $rows 0]]
    set matrix [lrepeat $size [lrepeat $size 0.0]]
    set vector [lrepeat $size 0.0]
    foreach row $rows target $targets {
        for {set i 0} {$i < $size} {incr i} {
            lset vector $i [expr {[lindex $vector $i] + [lindex $row $i] * $target}]
            for {set j 0} {$j < $size} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] + [lindex $row $i] * [lindex $row $j]}]
            }
        }
    }
    return [solve $matrix $vector]
}

proc fit::spread {values} {
    set count [llength $values]
    if {$count < 2} {
        error "fit: a spread needs two values, not $count"
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [list $mean [expr {sqrt($sum / ($count - 1))}]]
}

# FIGURES OF THE FIT DECKS
proc fit::numbers {text name count} {
    set rows [parse_lines $text $name]
    if {[llength $rows] != $count} {
        error "fit: [llength $rows] lines of $name, $count expected"
    }
    return $rows
}

proc fit::array_figures {text} {
    variable plates
    set result [dict create]
    foreach name {top_drift charge9} {
        dict set result $name [spicerun::figure $text $name]
    }
    foreach plate $plates {
        set weight [spicerun::figure $text weight_$plate]
        if {$weight <= 0 || $weight >= 1} {
            error "fit: weight of plate $plate is $weight"
        }
        dict set result w$plate $weight
    }
    # q = C9 (1 - w9) dV and w9 = C9 / C
    set w9 [dict get $result w9]
    set c9 [expr {abs([dict get $result charge9]) / (0.5 * (1.0 - $w9))}]
    dict set result array_cap [expr {$c9 / $w9}]
    return $result
}

# Each sample line holds the input, the two phase instants, top minus the
# reference top, and each plate minus the input, read once the top switches
# have opened. The top plate's charge is fixed from then on, so the plates'
# part is taken off by their weights and what is left is the pedestal.
proc fit::pedestals {text weights count} {
    set values {}
    foreach row [numbers $text sample $count] {
        set errors [lrange $row 5 end]
        if {[llength $errors] != [llength $weights]} {
            error [format "fit: sample %.0f holds %d plates, %d expected" [lindex $row 0] [llength $errors] [llength $weights]]
        }
        set plates 0.0
        foreach weight $weights error $errors {
            set plates [expr {$plates + $weight * $error}]
        }
        lappend values [expr {[lindex $row 4] - $plates}]
    }
    return $values
}

# The plates lag vin by tau(vin) dvin/dt. The lag is fitted over one period
# of the tone, from 250 ns after tracking starts, with a constant beside it.
proc fit::lag {wave start} {
    set times [waveform::column $wave time]
    set vin [waveform::column $wave v(vin_source)]
    set plates [waveform::column $wave plates]
    set rows {}
    set targets {}
    for {set index 1} {$index < [llength $times] - 1} {incr index} {
        set time [lindex $times $index]
        if {$time < $start} continue
        set slope [expr {([lindex $vin $index+1] - [lindex $vin $index-1]) / (([lindex $times $index+1] - [lindex $times $index-1]) * 1e9)}]
        set level [lindex $vin $index]
        lappend rows [list 1.0 $slope [expr {$slope * $level}] [expr {$slope * $level * $level}]]
        lappend targets [expr {$level - [lindex $plates $index]}]
    }
    if {[llength $rows] < 100} {
        error "fit: [llength $rows] tracking points after [format %.0f [expr {$start * 1e9}]] ns"
    }
    lassign [least_squares $rows $targets] constant tau0 tau1 tau2
    return [dict create tau0 $tau0 tau1 $tau1 tau2 $tau2 track_offset $constant]
}

proc fit::unit_sigma {text count} {
    set values {}
    foreach row [numbers $text unit $count] {
        lappend values [lindex $row 1]
    }
    lassign [spread $values] mean sigma
    if {$sigma <= 0} {
        error "fit: the units drew no mismatch"
    }
    return [expr {$sigma / $mean}]
}

# A comparator's output first rises at the decision after its offset. The
# offset is taken midway between that decision's input and the one before.
proc fit::offsets {text count first period low step} {
    set values {}
    foreach row [numbers $text flip $count] {
        set flip [lindex $row 1]
        set decision [expr {int(floor(($flip - $first) / $period))}]
        if {$decision < 1} {
            error "fit: comparator [lindex $row 0] decided high at the bottom of the ramp"
        }
        lappend values [expr {$low + ($decision - 0.5) * $step}]
    }
    return $values
}

# RUNS
proc fit::comparator_speed {overdrive} {
    set vhalf [expr {$::env(SIGNOFF_VDD) / 2.0}]
    set name [format cmp_speed_%.0fuv [expr {$overdrive * 1e6}]]
    set deck [template ../benches/cmp_speed_deck.sp \
        [list @CONTROL@ [control_script $vhalf 0.03 12 0.002 8 $overdrive 0.03]] $::env(SIGNOFF_HEADER)]
    return [resolve_figures [simulate $name $deck] 12 8 $vhalf $overdrive]
}

proc fit::mismatch {} {
    set unit_count 200
    set comparator_count 40
    set units {}
    set unit_prints {}
    for {set index 0} {$index < $unit_count} {incr index} {
        lappend units "xu$index drive u$index sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5" "vu$index u$index 0 0"
        lappend unit_prints "let current = mag(i(vu$index))" "echo \"unit = $index \$&current\""
    }
    set comparators {}
    set flip_prints {}
    for {set index 0} {$index < $comparator_count} {incr index} {
        lappend comparators "xc$index inp inn clk out$index vdda vssa comparator"
        lappend flip_prints "meas tran flip$index when v(out$index)=half rise=1 from=30n" "echo \"flip = $index \$&flip$index\""
    }
    set header [file join $::env(SIGNOFF_DIR) mismatch_header.spice]
    set text [slurp $::env(SIGNOFF_HEADER)]
    if {![regsub -line {^\.param MC_MM_SWITCH=0$} $text {.param MC_MM_SWITCH=1} text]} {
        error "fit: the header has no MC_MM_SWITCH to turn on"
    }
    write $header $text
    set deck [template mismatch_fit.sp [list \
        @UNITS@ [join $units \n] @UNIT_PRINTS@ [join $unit_prints \n] \
        @COMPARATORS@ [join $comparators \n] @FLIP_PRINTS@ [join $flip_prints \n]] $header]
    set text [simulate mismatch $deck]
    # 2 mV a decision, the first at 10 ns, 25 ns apart; the 2 mV bins add
    # step^2 / 12 to the variance, which is taken off.
    set step 0.002
    lassign [spread [offsets $text $comparator_count 10e-9 25e-9 -0.025 $step]] mean sigma
    set sigma [expr {sqrt(max($sigma ** 2 - $step ** 2 / 12.0, 0.0))}]
    return [dict create unit_sigma [unit_sigma $text $unit_count] offset_sigma $sigma offset_spread_mean $mean]
}

proc fit::noise {} {
    set text [simulate cmp_noise [bench_deck [file join $::root benches cmp_noise.sp]]]
    return [expr {[spicerun::figure $text noise_mv_rms] * 1e-3}]
}

# The eight DC inputs on the transistors, with the converter's clock: rising
# edges 20.25 ns + k 62.5 ns. The run is the bench's longest, so it starts
# first and runs beside the block fits.
proc fit::start_levels {} {
    set deck [bench_deck [file join $::root benches dc8.sp]]
    set deck [spicerun::link_logic $deck $::env(SIGNOFF_DIR) $::root]
    set path [file join $::env(SIGNOFF_DIR) dc8.sp]
    write $path $deck
    return [spicerun::start $path [file join $::env(SIGNOFF_DIR) dc8.log]]
}

proc fit::finish_levels {channel} {
    spicerun::finish $channel [file join $::env(SIGNOFF_DIR) dc8.sp] [file join $::env(SIGNOFF_DIR) dc8.log]
    set wave [waveform::read [file join $::env(SIGNOFF_DIR) dc8.txt]]
    set results {}
    foreach result [conversions::measure $wave $::env(SIGNOFF_VREF) $::env(SIGNOFF_VDD)] {
        if {[dict get $result known]} {
            lappend results $result
        }
    }
    if {[llength $results] != 8} {
        error "fit: [llength $results] of the eight transistor conversions completed with a known code"
    }
    return $results
}

proc fit::aperture {results} {
    set instant [dict get [lindex $results 0] instant]
    set after [expr {fmod($instant - 20.25e-9, 62.5e-9)}]
    return [expr {$after * 1e9}]
}

# MODEL RUNS
proc fit::compile {} {
    set image [file join $::env(SIGNOFF_DIR) model.vvp]
    exec iverilog -g2012 -o $image \
        [file join $::model_dir model_bench.sv] [file join $::model_dir coiboot_model.sv] \
        [file join $::root rtl coiboot_sar.sv] 2>@1
    return $image
}

proc fit::model {image arguments record} {
    set log [file join $::env(SIGNOFF_DIR) [file rootname [file tail $record]].log]
    set failed [catch {exec vvp -n $image {*}$arguments +record=$record \
        +vref=$::env(SIGNOFF_VREF) +vcm=$::env(SIGNOFF_VCM) > $log 2>@1} message]
    if {[regexp -nocase -line {^.*(error|fatal).*$} [slurp $log] line]} {
        error "model: $line"
    }
    if {$failed} {
        error "model: $message"
    }
    return [spectrum::read_codes $record]
}

proc fit::parameters {values} {
    set lines {}
    foreach name {w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 wd unit_sigma pedestal top_drift
            tau0 tau1 tau2 array_cap temperature cmp_offset offset_sigma cmp_noise resolve_ns
            resolve_mv latch_tau_ns aperture_ns} {
        lappend lines [format "%s %.9g" $name [dict get $values $name]]
    }
    return [join $lines \n]\n
}

# The blocks and the eight inputs on the transistors at this corner, into
# params.txt; returns the transistor conversions. The transistor run goes
# beside the block fits only where a second core is ours.
proc fit::characterise {} {
    if {[spicerun::cores] > 1} {
        set levels [start_levels]
        if {[catch {blocks} values options]} {
            catch {exec kill [pid $levels]}
            catch {close $levels}
            return -options $options $values
        }
        set results [finish_levels $levels]
    } else {
        set results [finish_levels [start_levels]]
        set values [blocks]
    }
    dict set values aperture_ns [aperture $results]
    write [file join $::env(SIGNOFF_DIR) params.txt] [parameters $values]

    foreach name {w9 w8 w0 wd tau0 tau1 tau2 unit_sigma} {
        puts [format "%s = %.6g" $name [dict get $values $name]]
    }
    puts [format "array_pf = %.4f" [expr {[dict get $values array_cap] * 1e12}]]
    puts [format "pedestal_mv = %.4f" [expr {[dict get $values pedestal] * 1e3}]]
    foreach level {low high} value [dict get $values pedestals] {
        puts [format "pedestal_%s_mv = %.4f" $level [expr {$value * 1e3}]]
    }
    puts [format "cmp_offset_mv = %.4f" [expr {[dict get $values cmp_offset] * 1e3}]]
    puts [format "offset_sigma_mv = %.4f" [expr {[dict get $values offset_sigma] * 1e3}]]
    puts [format "cmp_noise_mv = %.4f" [expr {[dict get $values cmp_noise] * 1e3}]]
    puts [format "latch_tau_ns = %.4f" [dict get $values latch_tau_ns]]
    puts [format "aperture_ns = %.4f" [dict get $values aperture_ns]]
    puts "transistor_conversions = [llength $results]"
    foreach result $results {
        dict with result {
            puts [format "transistor: vin %.5f V, code %d, error %+.3f LSB" $vin $code $error]
        }
    }
    set summary [conversions::summary $results 8]
    puts [format "transistor_max_error_lsb = %.3f" [dict get $summary max_error_lsb]]
    # rounded first, so that a mean of a few 1e-16 prints as 0.000, not -0.000
    set mean [expr {round([dict get $summary mean_error_lsb] * 1000.0) / 1000.0}]
    puts [format "transistor_mean_error_lsb = %.3f" $mean]
    return $results
}

# BLOCK FITS
proc fit::blocks {} {
    variable plates
    set dir $::env(SIGNOFF_DIR)
    set values [dict create temperature [expr {$::env(SIGNOFF_TEMP) + 273.15}]]

    # ARRAY
    set text [simulate array [template array_fit.sp {} $::env(SIGNOFF_HEADER)]]
    set values [dict merge $values [array_figures $text]]

    # PEDESTAL
    # Read on the converter's own analog core, because the two arrays keep
    # different shares of their switches' charge: the main array's bottoms
    # hang on the fingers and vin as its top switch opens.
    set analog [list @ANALOG@ [file join $::root spice coiboot_analog.spice]]
    set text [simulate sampling [template sampling_fit.sp $analog $::env(SIGNOFF_HEADER)]]
    set weights {}
    foreach plate $plates {
        lappend weights [dict get $values w$plate]
    }
    set pedestals [pedestals $text $weights 2]
    dict set values pedestals $pedestals
    dict set values pedestal [expr {[tcl::mathop::+ {*}$pedestals] / [llength $pedestals]}]

    # SAMPLER
    set text [simulate tracking [template tracking_fit.sp {} $::env(SIGNOFF_HEADER)]]
    set start [expr {[spicerun::figure $text track_start] + 250e-9}]
    set lag [lag [waveform::read [file join $dir tracking.txt]] $start]
    set values [dict merge $values $lag]

    # COMPARATOR
    set slow [comparator_speed 0.0007]
    set fast [comparator_speed 0.007]
    dict set values cmp_offset [expr {[dict get $slow offset_mv] * 1e-3}]
    dict set values resolve_ns [dict get $slow resolve_ns]
    dict set values resolve_mv 0.7
    dict set values latch_tau_ns [expr {([dict get $slow resolve_ns] - [dict get $fast resolve_ns]) / log(10.0)}]
    dict set values cmp_noise [noise]
    set values [dict merge $values [mismatch]]

    return $values
}

# The model on params.txt: its codes for the transistors' inputs, and the
# spectrum of the nominal case and of each seed. The transistor run is a
# noiseless transient, so the model meets it without its noise draws, which
# would otherwise move codes near a transition either way.
proc fit::judge {results} {
    variable seeds
    variable samples
    variable cycles
    set dir $::env(SIGNOFF_DIR)
    set params [file join $dir params.txt]

    # AGREEMENT
    set image [compile]
    set levels {}
    foreach result $results {
        lappend levels [format %.6f [dict get $result vin]]
    }
    write [file join $dir levels.txt] [join $levels \n]\n
    set codes [model $image [list +mode=levels +levels=[file join $dir levels.txt] +params=$params +quiet] \
        [file join $dir levels_codes.txt]]
    if {[llength $codes] != [llength $results]} {
        error "fit: the model gave [llength $codes] codes for [llength $results] inputs"
    }
    set code_diff 0
    set code_sum 0
    foreach result $results code $codes {
        set difference [expr {$code - [dict get $result code]}]
        set code_diff [expr {max($code_diff, abs($difference))}]
        incr code_sum $difference
        puts [format "model: vin %.5f V, code %d, transistors %d" [dict get $result vin] $code [dict get $result code]]
    }

    # SPECTRUM
    set worst {}
    for {set seed 0} {$seed <= $seeds} {incr seed} {
        set codes [model $image [list +mode=sine +samples=$samples +cycles=$cycles +seed=$seed +params=$params] \
            [file join $dir sine_seed$seed.txt]]
        if {[llength $codes] != $samples} {
            error "fit: the record of seed $seed holds [llength $codes] codes, $samples asked for"
        }
        set sndr [spectrum::sndr_db $codes $cycles]
        puts [format "sndr_seed%d_db = %.2f" $seed $sndr]
        if {$worst eq {} || $sndr < $worst} {
            set worst $sndr
        }
    }
    puts [format "sndr_db = %.2f" $worst]
    puts "code_diff_lsb = $code_diff"
    puts [format "code_mean_diff_lsb = %.3f" [expr {double($code_sum) / [llength $results]}]]
}

proc fit::main {} {
    judge [characterise]
}

if {[file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {fit::main} message]} {
        puts stderr "model: $message"
        exit 1
    }
}
