source [file join [file dirname [info script]] lib spicerun.tcl]

namespace eval stress {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable leaves {sampler cdac cdac_driver comparator phase_gen}
}

# Lines of a netlist with continuation lines joined.
proc stress::lines {text} {
    return [split [regsub -all {\n\+} $text { }] \n]
}

# Port list and element lines of one subcircuit.
proc stress::subckt {text cell} {
    set inside 0
    set found 0
    set ports {}
    set body {}
    foreach line [lines $text] {
        set line [string trim $line]
        set words [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $words 0] .subckt] && [string equal -nocase [lindex $words 1] $cell]} {
            set inside 1
            set found 1
            foreach word [lrange $words 2 end] {
                if {[string first = $word] < 0} {
                    lappend ports [string tolower $word]
                }
            }
            continue
        }
        if {!$inside || $line eq {} || [string index $line 0] in {* .}} {
            if {$inside && [regexp -nocase {^\.ends} $line]} {
                set inside 0
            }
            continue
        }
        lappend body $line
    }
    if {!$found} {
        error "stress: no subcircuit $cell in the netlist"
    }
    if {$inside} {
        error "stress: subcircuit $cell has no .ends"
    }
    return [list $ports $body]
}

# One element line as {name nodes model}, parameters dropped.
proc stress::element {line} {
    set words [regexp -all -inline {\S+} $line]
    set nodes {}
    foreach word [lrange $words 1 end] {
        if {[string first = $word] >= 0} {
            break
        }
        lappend nodes [string tolower $word]
    }
    if {[llength $nodes] < 3} {
        error "stress: cannot read the line '$line'"
    }
    return [list [lindex $words 0] [lrange $nodes 0 end-1] [lindex $nodes end]]
}

proc stress::kind {model} {
    variable leaves
    if {$model in $leaves} {
        return leaf
    }
    switch -glob -- $model {
        sky130_fd_pr__nfet_* { return nmos }
        sky130_fd_pr__pfet_* { return pmos }
        sky130_fd_pr__cap_* { return capacitor }
        sky130_fd_pr__res_* { return resistor }
        sky130_fd_pr__*diode* { return diode }
        sky130_fd_sc_* { return cell }
    }
    error "stress: unknown device model $model"
}

# Kit devices of one subcircuit, each as {name kind nodes}.
proc stress::devices {text cell} {
    lassign [subckt $text $cell] ports body
    set devices {}
    foreach line $body {
        if {[string tolower [string index $line 0]] ne "x"} {
            continue
        }
        lassign [element $line] name nodes model
        set kind [kind $model]
        if {$kind eq "leaf"} {
            continue
        }
        if {$kind in {nmos pmos} && [llength $nodes] != 4} {
            error "stress: $name has [llength $nodes] nodes, not 4"
        }
        lappend devices [list $name $kind $nodes]
    }
    if {$devices eq {}} {
        error "stress: subcircuit $cell holds no device"
    }
    return $devices
}

# Nodes of one element, in a subcircuit or, with no parent, at the top of a deck.
proc stress::instance {text parent name} {
    if {$parent eq {}} {
        set body [lines $text]
    } else {
        set body [lindex [subckt $text $parent] 1]
    }
    foreach line $body {
        if {[string equal -nocase [lindex [regexp -all -inline {\S+} $line] 0] $name]} {
            return [lindex [element $line] 1]
        }
    }
    error "stress: no instance $name in [expr {$parent eq {} ? {the testbench} : $parent}]"
}

# A scope maps the ports of a subcircuit to testbench vectors and gives the
# prefix of its inner nodes.
proc stress::scope {ports nets prefix} {
    if {[llength $ports] != [llength $nets]} {
        error "stress: [llength $ports] ports against [llength $nets] nets under $prefix"
    }
    set map {}
    foreach port $ports net $nets {
        dict set map $port $net
    }
    return [list $map $prefix]
}

proc stress::term {node scope} {
    lassign $scope map prefix
    set node [string tolower $node]
    if {$node in {0 gnd}} {
        return 0
    }
    if {[dict exists $map $node]} {
        set net [dict get $map $node]
    } else {
        set net $prefix.$node
    }
    return [expr {$net eq "0" ? "0" : "v($net)"}]
}

# Every kit device of coiboot_analog and of each leaf in it, as
# {path kind nodes vectors}, with a testbench vector for each node.
proc stress::converter {levels bench leaves_text} {
    # the testbench's xdut is coiboot, whose xanalog is coiboot_analog
    set top [scope [lindex [subckt $levels coiboot] 0] [instance $bench {} xdut] xdut]
    lassign [subckt $levels coiboot_analog] analog_ports analog_body
    set analog_nets {}
    foreach node [instance $levels coiboot xanalog] {
        set vector [term $node $top]
        lappend analog_nets [expr {$vector eq "0" ? "0" : [string range $vector 2 end-1]}]
    }
    set analog [scope $analog_ports $analog_nets xdut.xanalog]

    set result {}
    foreach device [devices $levels coiboot_analog] {
        lassign $device name kind nodes
        set vectors {}
        foreach node $nodes {
            lappend vectors [term $node $analog]
        }
        lappend result [list xanalog.$name $kind $nodes $vectors]
    }
    foreach line $analog_body {
        if {[string tolower [string index $line 0]] ne "x"} {
            continue
        }
        lassign [element $line] name nodes model
        if {[kind $model] ne "leaf"} {
            continue
        }
        set nets {}
        foreach node $nodes {
            set vector [term $node $analog]
            lappend nets [expr {$vector eq "0" ? "0" : [string range $vector 2 end-1]}]
        }
        set path xdut.xanalog.[string tolower $name]
        set inner [scope [lindex [subckt $leaves_text $model] 0] $nets $path]
        foreach device [devices $leaves_text $model] {
            lassign $device device_name kind device_nodes
            set vectors {}
            foreach node $device_nodes {
                lappend vectors [term $node $inner]
            }
            lappend result [list [string tolower $name].$device_name $kind $device_nodes $vectors]
        }
    }
    return $result
}

# Control lines that print each terminal pair and each junction as
# "pair NAME A B VALUE" or "junction NAME A B VALUE", with no equals sign.
# A pair of vectors is probed once, under the first device that has it.
proc stress::probes {devices} {
    set lines {}
    set count 0
    set seen {}
    foreach device $devices {
        lassign $device name kind nodes vectors
        set width [llength $vectors]
        for {set i 0} {$i < $width} {incr i} {
            for {set j [expr {$i + 1}]} {$j < $width} {incr j} {
                set a [lindex $vectors $i]
                set b [lindex $vectors $j]
                set key [lsort [list $a $b]]
                if {$a eq $b || [dict exists $seen $key]} {
                    continue
                }
                dict set seen $key 1
                incr count
                lappend lines "let probe$count = vecmax(abs($a - $b))"
                lappend lines "echo pair $name [lindex $nodes $i] [lindex $nodes $j] \$&probe$count"
            }
        }
        # terminal indices of each junction, anode first; -1 is the substrate
        switch -- $kind {
            nmos { set junctions {3 0 3 2} }
            pmos { set junctions {0 3 2 3 -1 3} }
            diode { set junctions {0 1} }
            default { set junctions {} }
        }
        # an nfet whose body is not the substrate sits in a p-well inside a
        # deep n-well at vdda (-2), whose junction no netlist carries
        if {$kind eq "nmos" && [lindex $vectors 3] ne "0"} {
            lappend junctions 3 -2
        }
        foreach {anode cathode} $junctions {
            set p [expr {$anode == -1 ? "0" : [lindex $vectors $anode]}]
            set n [expr {$cathode == -2 ? "v(vdda)" : [lindex $vectors $cathode]}]
            if {$p eq $n || [dict exists $seen [list junction $p $n]]} {
                continue
            }
            dict set seen [list junction $p $n] 1
            incr count
            lappend lines "let probe$count = vecmax($p - $n)"
            set anode_name [expr {$anode == -1 ? 0 : [lindex $nodes $anode]}]
            set cathode_name [expr {$cathode == -2 ? "deep_n_well" : [lindex $nodes $cathode]}]
            lappend lines "echo junction $name $anode_name $cathode_name \$&probe$count"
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
    set saves {}
    foreach device $devices {
        foreach vector [lindex $device 3] {
            if {$vector ne "0" && $vector ni $saves} {
                lappend saves $vector
            }
        }
    }
    foreach vector {v(xdut.xanalog.top) v(vcm) v(xdut.xanalog.trk_e) v(xdut.xanalog.pwell) v(vdda)} {
        if {$vector ni $saves} {
            lappend saves $vector
        }
    }
    set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]

    set lines [list "coiboot converter stress" ""]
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
    # The gap is judged once reset ends at 200 ns. Before that top starts from
    # the operating point of a floating node, and the first closing pulls it to
    # vcm whatever the design.
    lappend lines "let closed = (v(xdut.xanalog.trk_e) gt half) * (time gt 200n)"
    lappend lines "let top_gap = abs(v(xdut.xanalog.top) - v(vcm)) * closed"
    lappend lines "meas tran top_vcm_worst max top_gap"
    lappend lines "let gap = vecmax(top_gap)"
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

# The instant of the worst top to vcm gap, from the measure's own line.
proc stress::instant {text} {
    foreach line [split $text \n] {
        if {[regexp {^top_vcm_worst\s*=\s*(\S+)\s+at\s*=\s*(\S+)} $line -> value at]} {
            if {![string is double -strict $at]} {
                error "stress: garbled instant '$line'"
            }
            return $at
        }
    }
    error "stress: the simulation printed no instant of the top to vcm gap"
}

proc stress::slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

if {[info script] eq $::argv0} {
    if {[catch {
        set levels [join [list [stress::slurp [file join $stress::root spice coiboot_analog.spice]] \
            [stress::slurp [file join $stress::root spice coiboot.spice]]] \n]
        set bench [stress::slurp [file join $stress::root benches lib converter.spice]]
        set devices [stress::converter $levels $bench [stress::slurp $env(SIGNOFF_NETLIST)]]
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
        set instant [stress::instant $text]
    } message]} {
        puts stderr $message
        exit 1
    }
    puts "devices judged: [llength $devices]"
    puts "worst terminal pair: [lindex $pair 1]"
    puts "worst junction: [lindex $junction 1]"
    puts [format "worst top to vcm gap at %.2f ns" [expr {$instant * 1e9}]]
    puts [format "pair_over_vdda = %.4f" [lindex $pair 0]]
    # a junction that never leaves reverse bias has no forward bias
    puts [format "forward_bias_v = %.4f" [expr {max(0.0, [lindex $junction 0])}]]
    puts [format "top_vcm_closed_v = %.4f" [dict get $excursion top_vcm_closed]]
    set low [expr {min([dict get $excursion top_low], [dict get $excursion vcm_low])}]
    set high [expr {max([dict get $excursion top_high], [dict get $excursion vcm_high])}]
    puts [format "headroom_low_v = %.4f" [expr {$low + 0.1}]]
    puts [format "headroom_high_v = %.4f" [expr {$vdd + 0.1 - $high}]]
}
