namespace eval spicerun {}

# Runs one deck in its own folder, one thread, and fails on any ngspice error.
proc spicerun::run {deck log} {
    return [finish [start $deck $log] $deck $log]
}

# Cores that a bench may use. nproc follows the affinity and the
# OMP_NUM_THREADS that signoff gives each of its runs, so a bench under
# signoff gets one.
proc spicerun::cores {} {
    if {[catch {exec nproc} count] || ![string is integer -strict $count] || $count < 1} {
        error "cannot tell how many cores this bench may use: $count"
    }
    return $count
}

# Runs every {deck log} of runs, at most limit at a time, oldest finished
# first, and returns {ok text} or {error message} for each in order.
proc spicerun::run_all {runs {limit {}}} {
    if {$limit eq {}} {
        set limit [cores]
    }
    set results {}
    set started {}
    set next 0
    while {[llength $results] < [llength $runs]} {
        while {$next < [llength $runs] && [llength $started] < $limit} {
            lassign [lindex $runs $next] deck log
            if {[catch {start $deck $log} channel]} {
                set channel {}
            }
            lappend started [list $channel $deck $log]
            incr next
        }
        set started [lassign $started oldest]
        lassign $oldest channel deck log
        if {$channel eq {}} {
            lappend results [list error "ngspice did not start on $deck"]
        } elseif {[catch {finish $channel $deck $log} text]} {
            lappend results [list error $text]
        } else {
            lappend results [list ok $text]
        }
    }
    return $results
}

# A run in the background: start returns a channel that finish closes, which
# waits for ngspice and reads its log.
proc spicerun::start {deck log} {
    # Runs of one folder share .spiceinit, so it is replaced whole, never
    # rewritten in place under a run that is starting.
    set folder [file dirname [file normalize $deck]]
    set staged [file join $folder .spiceinit.[pid].[clock microseconds]]
    set init [open $staged w]
    puts $init "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa"
    close $init
    file rename -force $staged [file join $folder .spiceinit]
    return [open "|sh -c {cd '$folder' && exec ngspice -b '[file normalize $deck]' > '[file normalize $log]' 2>&1 < /dev/null}" r]
}

proc spicerun::finish {channel deck log} {
    set status [catch {
        read $channel
        close $channel
    } message]
    if {![file exists $log]} {
        error "ngspice wrote no log for $deck: $message"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {$status} {
        error "ngspice failed on $deck: $message"
    }
    check $text
    return $text
}

# Fatal errors only: ngspice also prints "failed" in warnings it recovers from,
# such as a gmin stepping that the source stepping then completes. Icarus says
# "Unable to open input file" when d_cosim cannot find the logic, and ngspice
# then goes on without it.
proc spicerun::check {text} {
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error|timestep too small|singular matrix|aborted|no such vector|meas(ure)? .* failed|fatal|unable to open} $line]} {
            error "ngspice: [string trim $line]"
        }
    }
}

# The last "name = number" line printed for name.
proc spicerun::figure {text name} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp "^\\s*[string map {. \\.} $name]\\s*=\\s*(\\S+)\\s*$" $line -> value]} {
            set found $value
        }
    }
    if {$found eq {}} {
        error "ngspice printed no $name"
    }
    if {![string is double -strict $found] || [string match -nocase *nan* $found] || [string match -nocase *inf* $found]} {
        error "ngspice printed a garbled $name: $found"
    }
    return $found
}

# A plain deck of benches/ as a command bench runs it: the corner's header,
# the netlist and the kit's cells after its title line, and the project's own
# includes and $ROOT made absolute.
proc spicerun::bench_deck {path root} {
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set kit [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set includes [list \
        ".include $::env(SIGNOFF_HEADER)" \
        ".include $::env(SIGNOFF_NETLIST)" \
        ".include [file join $kit sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]"]
    set body [join [lrange $lines 1 end] \n]
    set body [regsub -all -line {^\.include (spice|benches)/} $body ".include $root/\\1/"]
    set body [string map [list {$ROOT} $root] $body]
    return [join [list [lindex $lines 0] "" {*}$includes $body] \n]
}

# ngspice lowers the case of a deck, the logic's path in sim_args included,
# so the compiled logic is linked into the run folder and named relative to it.
proc spicerun::link_logic {deck folder root} {
    set logic [file join $root build rtl coiboot_sar.vvp]
    if {[string first $logic $deck] < 0} {
        error "the deck does not name $logic"
    }
    set link [file join $folder coiboot_sar.vvp]
    file delete $link
    file link -symbolic $link $logic
    return [string map [list $logic coiboot_sar.vvp] $deck]
}

