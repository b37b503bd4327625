namespace eval spicerun {}

# Runs one deck in its own folder, one thread, and fails on any ngspice error.
# ngspice with d_cosim has been seen to deadlock at start-up under a full
# machine (two threads waiting, no CPU time), so a run that uses no CPU for a
# minute is ended and started again, twice at most.
proc spicerun::run {deck log} {
    set folder [file dirname [file normalize $deck]]
    set init [open [file join $folder .spiceinit] w]
    puts $init "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa"
    close $init
    for {set attempt 1} {$attempt <= 3} {incr attempt} {
        if {[watch $folder [file normalize $deck] [file normalize $log]]} {
            break
        }
        if {$attempt == 3} {
            error "ngspice stalled three times on $deck"
        }
        puts stderr "spicerun: ngspice stalled on $deck, starting it again"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    check $text
    return $text
}

# 1 when ngspice ended, 0 when it stalled and was ended here.
proc spicerun::watch {folder deck log} {
    set here [pwd]
    cd $folder
    set pid [exec ngspice -b $deck >& $log < /dev/null &]
    cd $here
    set last -1
    set idle 0
    while {[file exists /proc/$pid]} {
        after 5000
        if {[catch {
            set channel [open /proc/$pid/stat r]
            set fields [split [lindex [split [read $channel] ")"] end]]
            close $channel
        }]} {
            break
        }
        if {[lindex $fields 1] eq "Z"} {
            break
        }
        set used [expr {[lindex $fields 12] + [lindex $fields 13]}]
        if {$used == $last} {
            incr idle
        } else {
            set idle 0
            set last $used
        }
        if {$idle >= 12} {
            catch {exec kill $pid}
            after 1000
            return 0
        }
    }
    return 1
}

# Fatal errors only: ngspice also prints "failed" in warnings it recovers from,
# such as a gmin stepping that the source stepping then completes.
proc spicerun::check {text} {
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error|timestep too small|singular matrix|aborted|no such vector|meas(ure)? .* failed|fatal} $line]} {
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
