set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build layout]
file mkdir $out
file delete {*}[glob -nocomplain -directory $out *.mag *.gds]
cd $out

drc off
units internal
snap internal
cellname create sampler
load sampler
cellname delete (UNNAMED)

# GRID AND PAINT
set track 0.8          ;# m2 track pitch in a channel
set spacing 0.7        ;# diffusion gap between neighbours in a row
set spinepitch 0.8     ;# m3 spine pitch

proc um {x} {format %.3fum [expr {round($x * 200) / 200.0}]}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc pad {layer x y hx hy} {
    rect $layer [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
}

proc via1 {x y} {
    pad m1 $x $y 0.13 0.18
    pad m2 $x $y 0.18 0.13
    pad via1 $x $y 0.13 0.13
}

proc via2 {x y} {
    pad m2 $x $y 0.14 0.19
    pad m3 $x $y 0.19 0.165
    pad via2 $x $y 0.14 0.14
}

proc via3 {x y} {
    pad m3 $x $y 0.21 0.16
    pad m4 $x $y 0.165 0.165
    pad via3 $x $y 0.16 0.16
}

# Tap strip on the contact box, with li, mcon and a wide m1 over it, as the kit's subconn_draw
proc tap {kind x1 y1 x2 y2} {
    set contact [expr {$kind eq "p" ? "psc" : "nsc"}]
    set diffusion [expr {$kind eq "p" ? "psd" : "nsd"}]
    rect $contact $x1 $y1 $x2 $y2
    set grow [expr {($x2 - $x1) > ($y2 - $y1) ? {e w} : {n s}}]
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    foreach side $grow {box grow $side 0.08um}
    paint li
    foreach side $grow {box grow $side 0.04um}
    paint $diffusion
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    sky130::mcon_draw
}

# DEVICES
# A device is placed by its gate centre x and the bottom of its diffusion.
# Terminal places are kept in pins(NAME,d|s|g) as {x y1 y2}.
array set pins {}
array set generated {}

proc device {name model w l x bottom} {
    global pins generated
    set key "$model $w $l"
    if {![info exists generated($key)]} {
        set generated($key) [magic::gencell_makecell sky130::sky130_fd_pr__$model \
            w $w l $l nf 1 m 1 guard 0 topc 1 botc 0]
    }
    # the generator centres its bounding box, which puts the gate below the origin
    set offset [expr {[string match nfet* $model] ? 0.155 : 0.18}]
    set above [expr {[string match nfet* $model] ? 0.275 : 0.32}]
    box values 0 0 0 0
    getcell $generated($key) child 0 0 parent [um $x] [um [expr {$bottom + $w / 2.0 + $offset}]]
    identify $name
    set reach [expr {$l / 2.0 + 0.145}]
    set top [expr {$bottom + $w}]
    set pins($name,d) [list [expr {$x - $reach}] $bottom $top]
    set pins($name,s) [list [expr {$x + $reach}] $bottom $top]
    set gate [expr {$top + $above}]
    set pins($name,g) [list $x $gate $gate]
}

proc capacitor {name w l ny x y} {
    box values 0 0 0 0
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $w l $l nx 1 ny $ny]
    getcell $cell child 0 0 parent [um $x] [um $y]
    identify $name
}

# MIM right of the spines with both plates led left to them on m4: the top
# plate from above the cap, the bottom plate from the generator's via3 strip
# on its right side, round under the cap
proc mim {name w l x y top bottom} {
    global spinex
    capacitor $name $w $l 1 $x $y
    set left [expr {$x - 0.73 - $w / 2.0 + 0.4}]
    set rise [expr {$y + $l / 2.0 + 1.0}]
    rect m4 $left [expr {$y + $l / 2.0 - 0.6}] [expr {$left + 0.4}] [expr {$rise + 0.2}]
    rect m4 [expr {$spinex($top) - 0.2}] [expr {$rise - 0.2}] [expr {$left + 0.4}] [expr {$rise + 0.2}]
    via3 $spinex($top) $rise
    reach $top $rise
    set strip [expr {$x - 0.73 + $w / 2.0 + 1.4}]
    set fall [expr {$y - $l / 2.0 - 1.0}]
    rect m4 [expr {$strip - 0.2}] [expr {$fall - 0.2}] [expr {$strip + 0.2}] $y
    rect m4 [expr {$spinex($bottom) - 0.2}] [expr {$fall - 0.2}] [expr {$strip + 0.2}] [expr {$fall + 0.2}]
    via3 $spinex($bottom) $fall
    reach $bottom $fall
}

# CHANNELS AND SPINES
# Every stub ends in a via1 on a horizontal m2 track, recorded in tracks(NET,Y).
# A net with a spine gets a via2 from each of its tracks onto one vertical m3.
array set tracks {}
array set spinex {}
array set spiney {}

proc stub {net x from y} {
    global tracks
    set end [expr {$y < $from ? $y - 0.18 : $y + 0.18}]
    rect m1 [expr {$x - 0.13}] [expr {min($from, $end)}] [expr {$x + 0.13}] [expr {max($from, $end)}]
    via1 $x $y
    lappend tracks($net,$y) $x
}

proc reach {net y} {
    global spiney
    lappend spiney($net) $y
}

proc lay_tracks {} {
    global tracks spinex
    foreach key [array names tracks] {
        set net [lindex [split $key ,] 0]
        lappend channels($net) $key
    }
    foreach net [array names channels] {
        if {[llength $channels($net)] > 1 && ![info exists spinex($net)]} {
            error "$net lies in [llength $channels($net)] channels and has no spine"
        }
    }
    foreach key [array names tracks] {
        lassign [split $key ,] net y
        set xs $tracks($key)
        if {[info exists spinex($net)]} {
            lappend xs $spinex($net)
            via2 $spinex($net) $y
            reach $net $y
        }
        rect m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$y - 0.15}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$y + 0.15}]
    }
}

proc lay_spines {} {
    global spinex spiney
    foreach net [array names spiney] {
        set x $spinex($net)
        rect m3 [expr {$x - 0.2}] [expr {[tcl::mathfunc::min {*}$spiney($net)] - 0.5}] \
            [expr {$x + 0.2}] [expr {[tcl::mathfunc::max {*}$spiney($net)] + 0.5}]
    }
}

# Rail: a tap strip under a row's channel, wired on m1 to its net's spine
proc rail {kind net x1 x2 y} {
    global spinex
    tap $kind $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    set end [expr {max($x2, $spinex($net)) + 0.2}]
    rect m1 [expr {$x1 - 0.1}] [expr {$y - 0.2}] $end [expr {$y + 0.2}]
    via1 $spinex($net) $y
    via2 $spinex($net) $y
    reach $net $y
}

# Row of devices {name model w l {drain gate source}} bottom-aligned, with its
# source and drain channel between the rail and the devices and its gate channel
# above them, one track for each net in the order first met. A tap column at
# each end keeps every diffusion within reach of a tap. A compact row has no
# rail: its tap net takes a track, and the tap columns span the devices only.
# Tracks named in order come first, in that order.
proc row {devices x0 kind railnet yrail {compact 0} {order {}}} {
    global track spacing pins
    set sdnets {}
    set gatenets {}
    foreach spec $devices {
        lassign [lindex $spec 4] drain gate source
        foreach net [list $drain $source] {
            if {($compact || $net ne $railnet) && $net ni $sdnets} {lappend sdnets $net}
        }
        if {$gate ni $gatenets} {lappend gatenets $gate}
    }
    set sdnets [concat $order [lmap net $sdnets {expr {$net in $order ? [continue] : $net}}]]

    set y [expr {$yrail + 0.75}]
    foreach net $sdnets {
        set sdy($net) $y
        set y [expr {$y + $track}]
    }
    set bottom [expr {$y - $track + 0.65}]

    set x $x0
    set padtop $bottom
    set high $bottom
    foreach spec $devices {
        lassign $spec name model w l nets
        set half [expr {$l / 2.0 + 0.29}]
        set x [expr {$x + $half}]
        device $name $model $w $l $x $bottom
        set x [expr {$x + $half + $spacing}]
        set padtop [expr {max($padtop, [lindex $pins($name,g) 1] + 0.115)}]
        set high [expr {max($high, $bottom + $w)}]
    }
    set right [expr {$x - $spacing}]

    set y [expr {$padtop + 0.6}]
    foreach net $gatenets {
        set gatey($net) $y
        set y [expr {$y + $track}]
    }

    foreach spec $devices {
        lassign $spec name model w l nets
        foreach terminal {d g s} net $nets {
            lassign $pins($name,$terminal) px py1 py2
            if {$terminal eq "g"} {
                stub $net $px $py1 $gatey($net)
            } elseif {$net eq $railnet && !$compact} {
                rect m1 [expr {$px - 0.13}] $yrail [expr {$px + 0.13}] [expr {$py1 + 0.2}]
            } else {
                stub $net $px [expr {$py1 + 0.2}] $sdy($net)
            }
        }
    }
    set ends [list [expr {$x0 - 0.6}] [expr {$right + 0.6}]]
    if {$compact} {
        foreach column $ends {
            tap $kind [expr {$column - 0.085}] $bottom [expr {$column + 0.085}] $high
            rect m1 [expr {$column - 0.115}] [expr {$sdy($railnet) + 0.2}] [expr {$column + 0.115}] $high
            stub $railnet $column [expr {$sdy($railnet) + 0.2}] $sdy($railnet)
        }
    } else {
        rail $kind $railnet [expr {$x0 - 0.1}] [expr {$right + 0.1}] $yrail
        foreach column $ends {
            tap $kind [expr {$column - 0.085}] $yrail [expr {$column + 0.085}] $high
            rect m1 [expr {$column - 0.115}] $yrail [expr {$column + 0.115}] $high
        }
        rect m1 [expr {[lindex $ends 0] - 0.115}] [expr {$yrail - 0.2}] $x0 [expr {$yrail + 0.2}]
    }
    return [dict create left $x0 right $right bottom $bottom high $high top [expr {$y - $track + 0.2}]]
}

proc width {devices} {
    global spacing
    set total [expr {-$spacing}]
    foreach spec $devices {
        set total [expr {$total + [lindex $spec 3] + 0.58 + $spacing}]
    }
    return $total
}

# N-well over a row and its rail, or over its devices only
proc nwell {placed yrail} {
    rect nwell [expr {[dict get $placed left] - 1.1}] [expr {$yrail - 0.5}] \
        [expr {[dict get $placed right] + 1.1}] [expr {[dict get $placed high] + 0.5}]
}

# SPINES, LEFT TO RIGHT
# Empty slots keep the boosted gate and the kicked latch nodes away from their neighbours.
set spines {vssa - gate - vin pwell - pgate - pgq - kick - win win_b gap on_g trk hold hold_l init_g hold_n vdda - ctop cbot}

# FINGERS IN THE SWITCHED P-WELL
# Largest finger in the middle, one shorted dummy at each end tied to the well taps.
set fingers {
    {MNdum1 0.42 pwell} {MNfd 0.42 bd} {MNf1 0.42 b1} {MNf3 0.42 b3} {MNf5 1.065 b5}
    {MNf7 4.25 b7} {MNf9a 4.25 b9} {MNf9b 4.25 b9} {MNf9c 4.25 b9} {MNf9d 4.25 b9}
    {MNf8a 4.25 b8} {MNf8b 4.25 b8} {MNf6 2.125 b6} {MNf4 0.53 b4} {MNf2 0.42 b2}
    {MNf0 0.42 b0} {MNdum2 0.42 pwell}
}
set fingerw 4.25
set fingerpitch 1.1
set dnwleft 1.0
set dnwbottom 2.6
set platey 0.6                                   ;# drain pads to the plates
set viny 1.5
set fingertop [expr {$dnwbottom + 1.03 + 0.5 + $fingerw}]
set tapleft [expr {$dnwleft + 1.03 + 0.5}]
set x [expr {$tapleft + 0.95}]
foreach spec $fingers {
    lassign $spec name w net
    device $name nfet_01v8 $w 0.15 $x [expr {$fingertop - $w}]
    set last $x
    set x [expr {$x + $fingerpitch}]
}
set tapright [expr {$last + 0.95}]
set gatey [expr {$fingertop + 1.0}]
set wellrail [expr {$gatey + 0.8}]

# Spine column beside the well
set dnwright [expr {$tapright + 0.5 + 1.03}]
set spine0 [expr {$dnwright + 0.4 + 1.6}]
set index 0
foreach net $spines {
    if {$net ne "-"} {set spinex($net) [expr {$spine0 + $index * $spinepitch}]}
    incr index
}

foreach spec $fingers {
    lassign $spec name w net
    lassign $pins($name,d) dx dy1 dy2
    lassign $pins($name,s) sx
    lassign $pins($name,g) gx gy
    if {$net eq "pwell"} {
        # shorted dummy: drain, source and gate on one m1 plate to the well tap
        set inner [expr {$gx < $tapleft + 2 ? $sx + 0.115 : $dx - 0.115}]
        set outer [expr {$gx < $tapleft + 2 ? $tapleft : $tapright}]
        rect m1 [expr {min($inner, $outer)}] $dy1 [expr {max($inner, $outer)}] [expr {$gy + 0.115}]
        continue
    }
    stub gate $gx $gy $gatey
    stub vin $sx [expr {$dy1 + 0.2}] $viny
    stub $net $dx [expr {$dy1 + 0.2}] $platey
}
foreach column [list $tapleft $tapright] {
    tap p [expr {$column - 0.085}] [expr {$fingertop - $fingerw}] [expr {$column + 0.085}] $wellrail
    rect m1 [expr {$column - 0.115}] [expr {$fingertop - $fingerw}] [expr {$column + 0.115}] $wellrail
}

# BOOST, RETURN AND DISCHARGE DEVICES IN THE SWITCHED P-WELL
set boost {
    {MNbotin nfet_01v8 4 0.15 {vin gate cbot}}
    {MNtie nfet_01v8 2 0.15 {pwell ctop cbot}}
    {MNret nfet_01v8 2 0.15 {vin gap cbot}}
    {MNdis nfet_01v8 1.5 0.15 {gate pgate cbot}}
    {MNpgdn nfet_01v8 0.42 0.5 {pgate pgq cbot}}
    {MNpgq nfet_01v8 0.42 0.15 {pgq pgate cbot}}
    {MNon nfet_01v8 2 0.15 {vdda on_g pgq}}
    {MNong nfet_01v8 1 0.15 {on_g kick cbot}}
    {MNinitg nfet_01v8 0.42 0.15 {init_g hold_l cbot}}
}
set boostleft [expr {$tapright - 0.6 - [width $boost]}]
set placed [row $boost $boostleft p pwell $wellrail]
set boosthigh [dict get $placed high]
rect m1 [expr {$tapleft - 0.115}] [expr {$wellrail - 0.2}] [expr {$tapright + 0.115}] [expr {$wellrail + 0.2}]

# DEEP N-WELL AND ITS RING
set dnwtop [expr {$boosthigh + 0.5 + 1.03}]
box values [um $dnwleft] [um $dnwbottom] [um $dnwright] [um $dnwtop]
sky130::deep_nwell_draw
set ringx [expr {$dnwleft - 0.03}]
box values [um [expr {$ringx - 0.085}]] [um [expr {$dnwbottom + 1}]] [um [expr {$ringx + 0.085}]] [um [expr {$dnwtop - 1}]]
sky130::mcon_draw
set strapy [expr {$fingertop - 2.5}]
via1 $ringx $strapy
rect m2 $ringx [expr {$strapy - 0.15}] $spinex(vdda) [expr {$strapy + 0.15}]
via2 $spinex(vdda) $strapy
reach vdda $strapy

# BOOT DOMAIN PULL-UPS IN THE CTOP N-WELL
# Next to the well, so that the latch's two halves are close. The row is compact,
# because its n-well loads the boosted node through the substrate (120 aF/um2),
# and its channel runs over the 4.5 um between that n-well and the deep n-well.
set boot {
    {MPcharge pfet_01v8 0.42 4 {vdda gate ctop}}
    {MPramp pfet_01v8 0.42 1 {gate pgate ctop}}
    {MPpgup pfet_01v8_hvt 1 0.15 {pgate pgq ctop}}
    {MPpgq pfet_01v8_hvt 1 0.15 {pgq pgate ctop}}
    {MPinit pfet_01v8 2 0.15 {pgate init_g vdda}}
}
set boottracks {vdda pgate gate ctop pgq}
set channel [expr {0.6 + [llength $boottracks] * $track}]
set bootrail [expr {max([dict get $placed top] + 1.2, $dnwtop + 4.5 + 0.5 - $channel)}]
set placed [row $boot [expr {$spine0 - 1.5 - [width $boot]}] n ctop $bootrail 1 $boottracks]
nwell $placed [dict get $placed bottom]
set boothigh [dict get $placed high]

# PHASE LOGIC PULL-DOWNS AND GROUNDS IN THE SUBSTRATE
set substrate {
    {MNhold1 nfet_01v8 1 0.15 {hold_n hold vssa}}
    {MNhold2 nfet_01v8 2 0.15 {hold_l hold_n vssa}}
    {MNkick nfet_01v8 1 0.15 {kick trk vssa}}
    {MNwin1 nfet_01v8 0.42 0.15 {win hold vssa}}
    {MNwin2 nfet_01v8 0.42 0.15 {win win_b vssa}}
    {MNwinb1 nfet_01v8 0.42 0.15 {win_b trk vssa}}
    {MNwinb2 nfet_01v8 0.42 0.15 {win_b win vssa}}
    {MNgap1 nfet_01v8 0.42 0.15 {gap trk vssa}}
    {MNgap2 nfet_01v8 0.42 0.15 {gap win_b vssa}}
    {MNbotgnd nfet_01v8 4 0.15 {cbot hold_l vssa}}
    {MNground nfet_01v8 4 0.15 {pwell hold_l cbot}}
}
set substraterail [expr {[dict get $placed top] + 0.6}]
set placed [row $substrate 1.5 p vssa $substraterail]

# PHASE LOGIC PULL-UPS, RETURN SWITCH AND CBOT HOLDER IN THE VDDA N-WELL
set supply {
    {MPhold1 pfet_01v8 2 0.15 {hold_n hold vdda}}
    {MPhold2 pfet_01v8 4 0.15 {hold_l hold_n vdda}}
    {MPkick pfet_01v8 2 0.15 {kick trk vdda}}
    {MPwin1 pfet_01v8 1 0.15 {win_s hold vdda}}
    {MPwin2 pfet_01v8 1 0.15 {win win_b win_s}}
    {MPwinb1 pfet_01v8 1 0.15 {winb_s trk vdda}}
    {MPwinb2 pfet_01v8 1 0.15 {win_b win winb_s}}
    {MPgap1 pfet_01v8 1 0.15 {gap_s trk vdda}}
    {MPgap2 pfet_01v8 1 0.15 {gap win_b gap_s}}
    {MPong pfet_01v8 2 0.15 {on_g kick vdda}}
    {MPinitg pfet_01v8 0.42 0.15 {init_g hold_l vdda}}
    {MPret1 pfet_01v8 4 0.15 {ret_p win_b vin}}
    {MPret2 pfet_01v8 4 0.15 {cbot trk ret_p}}
    {MPcbot pfet_01v8 6 6 {vdda cbot vdda}}
}
set supplyrail [expr {[dict get $placed top] + 0.6}]
set placed [row $supply 1.5 n vdda $supplyrail]
nwell $placed $supplyrail

lay_tracks

# BOOT CAPACITOR
# Two plates stacked, each centred half a plate and 0.6 um off the cell's centre.
# The upper cap sees the cbot spine as unrelated m3, so its plate keeps 1.34 um from it.
set bootside 17.3
set half [expr {$bootside / 2.0 + 0.93}]
set capx [expr {$spinex(cbot) + 0.2 + 1.4 + $half}]
set capy [expr {$bootrail + $bootside + 1.0}]
capacitor Cboot $bootside $bootside 2 $capx $capy
set plate [expr {$capy - $bootside / 2.0 - 0.6}]
rect m3 [expr {$spinex(cbot) - 0.2}] [expr {$plate - 0.5}] [expr {$capx - $half + 0.2}] [expr {$plate + 0.5}]
reach cbot $plate
# ctop enters the lower plate just above its own track, so its spine stays short
set strap [expr {$bootrail + 0.75 + [lsearch $boottracks ctop] * $track + $track}]
via3 $spinex(ctop) $strap
rect m4 $spinex(ctop) [expr {$strap - 0.5}] [expr {$capx - $half + 1.5}] [expr {$strap + 0.5}]
reach ctop $strap

# SMALL CAPACITORS
# They are stacked up from the well rail's height right of the spines, over
# bare substrate, so that their bottom plates couple to no track.
set capacitors {
    {Ckick 11 11 kick pgate}
}
set y [expr {$wellrail - 1.0}]
set below {}
foreach spec $capacitors {
    lassign $spec name w l top bottom
    set y [expr {$below eq "" ? $y + $l / 2.0 : $y + ($below + $l) / 2.0 + 3.0}]
    mim $name $w $l [expr {$spinex(cbot) + 2.2 + $w / 2.0 + 0.93}] $y $top $bottom
    set below $l
}

# LABELS
proc name {net layer x y {port 0}} {
    box values [um [expr {$x - 0.05}]] [um [expr {$y - 0.05}]] [um [expr {$x + 0.05}]] [um [expr {$y + 0.05}]]
    label $net c $layer
    if {$port} {port make $port}
}
set ports {vin b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bd trk hold pwell vdda vssa}
lay_spines
set number 1
foreach net $ports {
    if {[info exists spinex($net)]} {
        name $net metal3 $spinex($net) [expr {[tcl::mathfunc::max {*}$spiney($net)] + 0.4}] $number
    } else {
        name $net metal2 [lindex $tracks($net,$platey) 0] $platey $number
    }
    incr number
}
foreach net [array names spiney] {
    if {$net ni $ports} {
        name $net metal3 $spinex($net) [expr {[tcl::mathfunc::max {*}$spiney($net)] + 0.4}]
    }
}

# FIGURES
set inside [expr {$dnwright - $dnwleft - 2.06}]
set tall [expr {$dnwtop - $dnwbottom - 2.06}]
puts [format "pwell %.2f x %.2f um: area %.2f um2, perimeter %.2f um" \
    $inside $tall [expr {$inside * $tall}] [expr {2 * ($inside + $tall)}]]
select top cell
puts [format "cell %.2f x %.2f um" [expr {[box width] * 0.005}] [expr {[box height] * 0.005}]]

# OUTPUT
writeall force
gds write sampler.gds
quit -noprompt
