namespace eval spicerun {}

# Runs one deck in its own folder, one thread, and fails on any ngspice error.
proc spicerun::run {deck log} {
    set folder [file dirname [file normalize $deck]]
    set init [open [file join $folder .spiceinit] w]
    puts $init "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa"
    close $init
    set status [catch {
        exec sh -c "cd '$folder' && exec ngspice -b '[file normalize $deck]' > '[file normalize $log]' 2>&1 < /dev/null"
    } message]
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
