namespace eval flow {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable corners {slow fast}
}

# REPORT READERS
proc flow::read_text {path} {
    if {![file isfile $path]} {
        error "flow report $path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc flow::number {text what} {
    if {![string is double -strict $text]} {
        error "$what is garbled: $text"
    }
    return [expr {double($text)}]
}

# ORFS writes the metrics of a stage as one flat JSON object.
proc flow::metric {path key} {
    set pattern "\"[regsub -all {\W} $key {\\&}]\"\\s*:\\s*(\[^,\}\\s\]+)"
    if {![regexp $pattern [read_text $path] -> value]} {
        error "metric $key is missing from $path"
    }
    return [number $value "metric $key in $path"]
}

# Sections are headed "==== CORNER CHECK" and hold the worst path of each
# path group.
proc flow::corner_slacks {path} {
    set slacks [dict create]
    set section {}
    foreach line [split [read_text $path] \n] {
        if {[regexp {^==== (\S+) (\S+)\s*$} $line -> corner check]} {
            set section [list $corner $check]
            if {[dict exists $slacks $section]} {
                error "section $section appears twice in $path"
            }
            dict set slacks $section {}
        } elseif {[regexp {^Corner: (\S+)} $line -> corner]} {
            if {$corner ne [lindex $section 0]} {
                error "a path of corner $corner lies in section {$section} of $path"
            }
        } elseif {[regexp {^\s*(\S+)\s+slack \((MET|VIOLATED)\)} $line -> value state]} {
            if {$section eq {}} {
                error "a slack precedes the first section of $path"
            }
            set value [number $value "slack in section {$section} of $path"]
            if {($state eq "MET" && $value < 0) || ($state eq "VIOLATED" && $value >= 0)} {
                error "slack $value is marked $state in section {$section} of $path"
            }
            dict lappend slacks $section $value
        }
    }

    set worst [dict create]
    foreach corner $flow::corners {
        foreach check {setup hold} {
            set key [list $corner $check]
            if {![dict exists $slacks $key] || [llength [dict get $slacks $key]] == 0} {
                error "no $check slack at corner $corner in $path"
            }
            dict set worst $key [tcl::mathfunc::min {*}[dict get $slacks $key]]
        }
    }
    return $worst
}

# FIGURES
proc flow::figures {route_metrics final_metrics corners_report} {
    set drc [metric $route_metrics detailedroute__route__drc_errors]
    set antennas [metric $route_metrics detailedroute__antenna__violating__nets]
    set worst [corner_slacks $corners_report]

    # A path group missing from the corners report shows against the stock
    # worst slack, which covers both corners.
    foreach {check key} {setup finish__timing__setup__ws hold finish__timing__hold__ws} {
        set least [expr {min([dict get $worst [list slow $check]], [dict get $worst [list fast $check]])}]
        set stock [metric $final_metrics $key]
        if {abs($least - $stock) > 0.001} {
            error "worst $check slack is $least ns in $corners_report but $stock ns in $final_metrics"
        }
    }

    set figures [list violations [expr {int($drc + $antennas)}]]
    foreach corner $flow::corners {
        foreach check {setup hold} {
            lappend figures ${check}_slack_${corner}_ns [format %.4f [dict get $worst [list $corner $check]]]
        }
    }
    return $figures
}

# RUN
proc flow::run {work} {
    variable root
    set work [file normalize $work]
    file mkdir $work
    foreach folder {logs objects reports results} {
        file delete -force [file join $work $folder]
    }

    set flow_home [expr {[info exists ::env(FLOW_HOME)] ? $::env(FLOW_HOME) : "/opt/orfs/flow"}]
    set log [file join $work flow.log]
    # nproc gives the cores that this run may use, one under signoff
    if {[catch {exec nproc} cores] || ![string is integer -strict $cores] || $cores < 1} {
        error "cannot tell how many cores the flow may use: $cores"
    }
    set command [list make -C $work -f [file join $flow_home Makefile] \
        FLOW_HOME=$flow_home DESIGN_CONFIG=[file join $root flow config.mk] \
        COIBOOT_ROOT=$root WORK_HOME=$work NUM_CORES=$cores finish]
    if {[catch {exec {*}$command >& $log}]} {
        set lines [split [string trimright [read_text $log]] \n]
        error "OpenROAD flow failed, log in $log:\n[join [lrange $lines end-20 end] \n]"
    }

    set design [file join sky130hd coiboot_sar base]
    return [figures [file join $work logs $design 5_2_route.json] \
        [file join $work logs $design 6_report.json] \
        [file join $work reports $design 6_corners.rpt]]
}

proc flow::main {arguments} {
    if {[llength $arguments] == 1} {
        set work [lindex $arguments 0]
    } elseif {[llength $arguments] == 0 && [info exists ::env(SIGNOFF_DIR)]} {
        set work $::env(SIGNOFF_DIR)
    } else {
        error "usage: tclsh flow/flow.tcl ?WORK_FOLDER? (default \$SIGNOFF_DIR)"
    }
    foreach {name value} [run $work] {
        puts "$name = $value"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {flow::main $argv} message]} {
        puts stderr "flow: $message"
        exit 1
    }
}
