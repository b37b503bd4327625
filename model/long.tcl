set model_dir [file dirname [file normalize [info script]]]
set root [file dirname $model_dir]
source [file join $root benches lib spectrum.tcl]
source [file join $root benches lib histogram.tcl]

# RECORDS
# A spectrum of 16384 codes at the 1024-code record's relative frequency, and a
# ramp of 64 codes a code on average that overdrives both ends.
set spectrum_samples 16384
set spectrum_cycles 7663
set ramp_samples 65536

# SEED 0 is the nominal converter; a seed above 0 draws mismatch and offset.
if {[llength $argv] ni {2 3} || ([llength $argv] == 3 && ![string is integer -strict [lindex $argv 2]])} {
    puts stderr "usage: tclsh model/long.tcl PARAMS OUTPUT_FOLDER \[SEED\]"
    exit 2
}
lassign $argv params output seed
if {$seed eq {}} {
    set seed 0
}

proc run {image arguments record} {
    global params seed
    set log [file rootname $record].log
    set failed [catch {exec vvp -n $image +params=$params +seed=$seed {*}$arguments +record=$record > $log 2>@1} message]
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {[regexp -nocase -line {^.*(error|fatal).*$} $text line]} {
        error "model: $line"
    }
    if {$failed} {
        error "model: $message"
    }
}

if {[catch {
    if {![file readable $params]} {
        error "no parameter file $params"
    }
    file mkdir $output
    set image [file join $output model.vvp]
    exec iverilog -g2012 -o $image [file join $model_dir model_bench.sv] \
        [file join $model_dir coiboot_model.sv] [file join $root rtl coiboot_sar.sv] 2>@1

    set sine [file join $output sine_codes.txt]
    run $image [list +mode=sine +samples=$spectrum_samples +cycles=$spectrum_cycles] $sine
    set codes [spectrum::read_codes $sine]
    set sndr [spectrum::sndr_db $codes $spectrum_cycles]
    set sfdr [spectrum::sfdr_db $codes $spectrum_cycles]

    set ramp [file join $output ramp_codes.txt]
    run $image [list +mode=ramp +samples=$ramp_samples] $ramp
    set linearity [histogram::linearity [spectrum::read_codes $ramp]]
} message]} {
    puts stderr "long records: $message"
    exit 1
}

puts [format "sndr_db = %.2f" $sndr]
puts [format "sfdr_db = %.2f" $sfdr]
puts [format "dnl_max_lsb = %.3f" [dict get $linearity dnl_max]]
puts [format "inl_max_lsb = %.3f" [dict get $linearity inl_max]]
puts "missing_codes = [llength [dict get $linearity missing]]"
