source [file join [file dirname [info script]] lib spicerun.tcl]

namespace eval stress {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # sampler ports as nets of the converter testbench
    variable ports {
        vin vin b9 xdut.xanalog.b9 b8 xdut.xanalog.b8 b7 xdut.xanalog.b7 b6 xdut.xanalog.b6
        b5 xdut.xanalog.b5 b4 xdut.xanalog.b4 b3 xdut.xanalog.b3 b2 xdut.xanalog.b2
        b1 xdut.xanalog.b1 b0 xdut.xanalog.b0 bd xdut.xanalog.bd trk xdut.xanalog.trk
        trk_b xdut.xanalog.trk_b hold xdut.xanalog.hold pwell xdut.xanalog.pwell
        vdda vdda vssa 0
    }
    variable inner xdut.xanalog.xsampler
}

# Instances of one subcircuit, each as {name kind nodes}.
proc stress::devices {netlist cell} {
    set joined [regsub -all {\n\+} $netlist { }]
    set inside 0
    set found 0
    set devices {}
    foreach line [split $joined \n] {
        set line [string trim $line]
        if {[regexp -nocase "^\\.subckt\\s+$cell\\s" "$line "]} {
            set inside 1
            set found 1
            set ports [lrange $line 2 end]
            continue
        }
        if {!$inside || $line eq {} || [string index $line 0] eq "*"} {
            continue
        }
        if {[regexp -nocase {^\.ends} $line]} {
            set inside 0
            continue
        }
        if {[string index $line 0] eq "."} {
            continue
        }
        set words {}
        foreach word [lrange $line 1 end] {
            if {[string first = $word] >= 0} {
                break
            }
            lappend words $word
        }
        if {[llength $words] < 3} {
            error "stress: cannot read the device line '$line'"
        }
        set model [string tolower [lindex $words end]]
        set nodes [lrange $words 0 end-1]
        set kind [kind $model]
        if {$kind in {nmos pmos} && [llength $nodes] != 4} {
            error "stress: [lindex $line 0] has [llength $nodes] nodes, not 4"
        }
        lappend devices [list [lindex $line 0] $kind $nodes]
    }
    if {!$found} {
        error "stress: no subcircuit $cell in the netlist"
    }
    if {$inside} {
        error "stress: subcircuit $cell has no .ends"
    }
    if {$devices eq {}} {
        error "stress: subcircuit $cell holds no device"
    }
    return $devices
}

proc stress::kind {model} {
    switch -glob -- $model {
        sky130_fd_pr__nfet_* { return nmos }
        sky130_fd_pr__pfet_* { return pmos }
        sky130_fd_pr__cap_* { return capacitor }
        sky130_fd_pr__*diode* { return diode }
        sky130_fd_sc_* { return cell }
    }
    error "stress: unknown device model $model"
}

proc stress::term {node} {
    variable ports
    variable inner
    set node [string tolower $node]
    if {$node in {0 gnd}} {
        return 0
    }
    if {[dict exists $ports $node]} {
        set net [dict get $ports $node]
    } else {
        set net $inner.$node
    }
    return [expr {$net eq "0" ? "0" : "v($net)"}]
}

# Control lines that print each terminal pair and each junction as
# "pair NAME A B VALUE" or "junction NAME A B VALUE", with no equals sign.
proc stress::probes {devices} {
    set lines {}
    set count 0
    foreach device $devices {
        lassign $device name kind nodes
        set width [llength $nodes]
        set seen {}
        for {set i 0} {$i < $width} {incr i} {
            for {set j [expr {$i + 1}]} {$j < $width} {incr j} {
                set a [lindex $nodes $i]
                set b [lindex $nodes $j]
                if {[term $a] eq [term $b] || [list $a $b] in $seen} {
                    continue
                }
                lappend seen [list $a $b]
                incr count
                lappend lines "let probe$count = vecmax(abs([term $a] - [term $b]))"
                lappend lines "echo pair $name $a $b \$&probe$count"
            }
        }
        set junctions {}
        switch -- $kind {
            nmos {
                lassign $nodes drain gate source bulk
                set junctions [list $bulk $drain $bulk $source]
            }
            pmos {
                lassign $nodes drain gate source bulk
                set junctions [list $drain $bulk $source $bulk 0 $bulk]
            }
            diode {
                set junctions [lrange $nodes 0 1]
            }
        }
        foreach {anode cathode} $junctions {
            if {[term $anode] eq [term $cathode]} {
                continue
            }
            incr count
            lappend lines "let probe$count = vecmax([term $anode] - [term $cathode])"
            lappend lines "echo junction $name $anode $cathode \$&probe$count"
        }
    }
    return $lines
}

# Worst pair over vdda and worst forward bias, from the printed probe lines.
proc stress::worst {text vdd} {
    set pair {}
    set junction {}
    foreach line [split $text \n] {
        if {![regexp {^(pair|junction) (\S+) (\S+) (\S+) (\S+)\s*$} $line -> what name a b value]} {
            continue
        }
        if {![string is double -strict $value]} {
            error "stress: garbled probe line '$line'"
        }
        set where "$name $a-$b"
        if {$what eq "pair"} {
            set ratio [expr {$value / $vdd}]
            if {$pair eq {} || $ratio > [lindex $pair 0]} {
                set pair [list $ratio $where]
            }
        } elseif {$junction eq {} || $value > [lindex $junction 0]} {
            set junction [list $value $where]
        }
    }
    if {$pair eq {} || $junction eq {}} {
        error "stress: the simulation printed no probe"
    }
    return [list $pair $junction]
}

proc stress::deck {devices} {
    variable root
    variable ports
    variable inner
    set saves {}
    foreach device $devices {
        foreach node [lindex $device 2] {
            set probe [term $node]
            if {$probe ne "0" && $probe ni $saves} {
                lappend saves $probe
            }
        }
    }
    lappend saves v(xdut.xanalog.top) v(vcm) v(xdut.xanalog.trk_e) v(xdut.xanalog.pwell) v(vdda)
    set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]

    set lines [list "coiboot sampler stress" ""]
    lappend lines ".include $::env(SIGNOFF_HEADER)" ".include $::env(SIGNOFF_NETLIST)"
    lappend lines ".include $pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    foreach file {spice/coiboot_analog.spice spice/coiboot.spice benches/lib/converter.spice} {
        lappend lines ".include [file join $root $file]"
    }
    # ngspice lowers the case of the whole deck, paths too, so the logic is
    # linked into the run folder under a lower-case name
    lappend lines ".model coiboot_sar_logic d_cosim simulation=\"ivlng\" sim_args=\[\"coiboot_sar.vvp\"\]"
    lappend lines ".csparam half={vdd/2}" ".csparam supply={vdd}" ""
    lappend lines "* INPUT"
    lappend lines "* Each level is set as its track starts: code 0, then 1.5 V after code 0,"
    lappend lines "* code 1023, then 0 V after code 1023, then the ends of the range."
    set pwl "0 0"
    set level 0
    set start 1.2085e-6
    foreach next {1.5 1.5 0 0.05 1.45} {
        append pwl " [format %.4e $start] $level [format %.4e [expr {$start + 1e-9}]] $next"
        set level $next
        set start [expr {$start + 1e-6}]
    }
    lappend lines "vvin vin_source 0 pwl($pwl)" "rvin vin_source vin 50" ""
    lappend lines ".save [join $saves { }]" ".tran 0.5n 6.3u" ""
    lappend lines ".control" "run"
    lappend lines {*}[probes $devices]
    lappend lines "let closed = v(xdut.xanalog.trk_e) gt half"
    lappend lines "let gap = vecmax(abs(v(xdut.xanalog.top) - v(vcm)) * closed)"
    lappend lines "let low = vecmin(v(xdut.xanalog.top))" "let low_vcm = vecmin(v(vcm))"
    lappend lines "let high = vecmax(v(xdut.xanalog.top))" "let high_vcm = vecmax(v(vcm))"
    lappend lines "echo excursion top_vcm_closed \$&gap" "echo excursion top_low \$&low" "echo excursion vcm_low \$&low_vcm"
    lappend lines "echo excursion top_high \$&high" "echo excursion vcm_high \$&high_vcm"
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

proc stress::excursions {text} {
    set values {}
    foreach line [split $text \n] {
        if {[regexp {^excursion (\S+) (\S+)\s*$} $line -> name value]} {
            if {![string is double -strict $value]} {
                error "stress: garbled excursion line '$line'"
            }
            dict set values $name $value
        }
    }
    foreach name {top_vcm_closed top_low vcm_low top_high vcm_high} {
        if {![dict exists $values $name]} {
            error "stress: the simulation printed no $name"
        }
    }
    return $values
}

if {[info script] eq $::argv0} {
    if {[catch {
        set channel [open $env(SIGNOFF_NETLIST) r]
        set netlist [read $channel]
        close $channel
        set devices [stress::devices $netlist sampler]
        set logic [file join $env(SIGNOFF_DIR) coiboot_sar.vvp]
        file delete $logic
        file link -symbolic $logic [file join $stress::root build rtl coiboot_sar.vvp]
        if {![file exists $logic]} {
            error "stress: no compiled logic at [file join $stress::root build rtl coiboot_sar.vvp]"
        }
        set deck [file join $env(SIGNOFF_DIR) stress.sp]
        set channel [open $deck w]
        puts $channel [stress::deck $devices]
        close $channel
        set text [spicerun::run $deck [file join $env(SIGNOFF_DIR) stress.log]]
        set vdd $env(SIGNOFF_VDD)
        lassign [stress::worst $text $vdd] pair junction
        set excursion [stress::excursions $text]
    } message]} {
        puts stderr $message
        exit 1
    }
    puts "worst terminal pair: [lindex $pair 1]"
    puts "worst junction: [lindex $junction 1]"
    puts [format "pair_over_vdda = %.4f" [lindex $pair 0]]
    # a junction that never leaves reverse bias has no forward bias
    puts [format "forward_bias_v = %.4f" [expr {max(0.0, [lindex $junction 0])}]]
    puts [format "top_vcm_closed_v = %.4f" [dict get $excursion top_vcm_closed]]
    set low [expr {min([dict get $excursion top_low], [dict get $excursion vcm_low])}]
    set high [expr {max([dict get $excursion top_high], [dict get $excursion vcm_high])}]
    puts [format "headroom_low_v = %.4f" [expr {$low + 0.1}]]
    puts [format "headroom_high_v = %.4f" [expr {$vdd + 0.1 - $high}]]
}
