namespace eval logic {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# SUMMARY LINES
proc logic::count {text name} {
    set values [regexp -all -inline -line "^\\s*$name\\s*=(.*)$" $text]
    if {[llength $values] == 0} {
        error "$name line is missing"
    }
    if {[llength $values] > 2} {
        error "$name line is printed [expr {[llength $values] / 2}] times"
    }
    set value [string trim [lindex $values 1]]
    if {![string is digit -strict $value]} {
        error "$name line is garbled: [string trim [lindex $values 0]]"
    }
    return [scan $value %d]
}

proc logic::failure_lines {text} {
    return [regexp -all -inline -line {^FAIL .*$} $text]
}

# The bench prints a line for every failure it counts, so the two must agree.
proc logic::figures {bench_text reset_text} {
    set failures [logic::count $bench_text failures]
    set listed [llength [logic::failure_lines $bench_text]]
    if {$listed != $failures} {
        error "logic bench counts $failures failures but prints $listed"
    }
    set conversions [logic::count $bench_text conversions]
    if {$conversions == 0} {
        error "logic bench completed no conversion"
    }
    set unknowns [logic::count $reset_text reset_unknowns]
    set looks [logic::count $reset_text reset_samples]
    if {$looks == 0} {
        error "reset test looked at no output"
    }
    if {$unknowns > 0 && [llength [logic::failure_lines $reset_text]] == 0} {
        error "reset test counts $unknowns unknown bits but prints no failure"
    }
    return [dict create conversions $conversions failures $failures reset_unknowns $unknowns]
}

# RUNS
proc logic::read_log {path} {
    if {![file exists $path]} {
        error "log $path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc logic::run {log args} {
    if {[catch {exec {*}$args >& $log} message]} {
        set tail [lrange [split [string trim [logic::read_log $log]] "\n"] end-5 end]
        error "[file tail [lindex $args 0]] failed ($message) in [file tail $log]:\n[join $tail \n]"
    }
    return [logic::read_log $log]
}

proc logic::simulate {folder} {
    variable root
    set rtl [file join $root rtl coiboot_sar.sv]
    set model [file join $root model]
    set bench [file join $folder logic_bench.vvp]
    set reset [file join $folder reset_test.vvp]
    file delete $bench $reset

    logic::run [file join $folder logic_bench_compile.log] iverilog -g2012 -o $bench \
        [file join $model logic_bench.sv] [file join $model coiboot_model.sv] $rtl
    logic::run [file join $folder reset_test_compile.log] iverilog -g2012 -o $reset \
        [file join $model reset_test.sv] $rtl

    set bench_text [logic::run [file join $folder logic_bench.log] vvp -n $bench]
    set reset_text [logic::run [file join $folder reset_test.log] vvp -n $reset]
    return [list $bench_text $reset_text]
}

if {[info script] eq $::argv0} {
    if {[llength $argv] == 1} {
        set folder [file normalize [lindex $argv 0]]
    } elseif {[llength $argv] == 0 && [info exists env(SIGNOFF_DIR)]} {
        set folder $env(SIGNOFF_DIR)
    } else {
        puts stderr "usage: logic.tcl ?FOLDER? (or with SIGNOFF_DIR set)"
        exit 2
    }
    if {[catch {
        file mkdir $folder
        lassign [logic::simulate $folder] bench_text reset_text
        set figures [logic::figures $bench_text $reset_text]
    } message]} {
        puts stderr "logic: $message"
        exit 1
    }

    # the first failures of each, the rest stay in the logs
    foreach text [list $bench_text $reset_text] {
        foreach line [lrange [logic::failure_lines $text] 0 9] {
            puts $line
        }
    }
    foreach name {conversions failures reset_unknowns} {
        puts "$name = [dict get $figures $name]"
    }
}
