v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {EN INVERTER} -960 -600 0 0 0.3 0.3 {}
T {UP GATE, NAND(in, en)} -760 -600 0 0 0.3 0.3 {}
T {DOWN GATE, NOR(in, park, not en)} -400 -600 0 0 0.3 0.3 {}
T {PARK GATE, NAND(park, en)} 40 -600 0 0 0.3 0.3 {}
T {OUTPUT STAGE} 520 -600 0 0 0.3 0.3 {}
T {units = unit capacitors on the plate (512 for b9 ... 1 for b0 and bd).
The symbol format carries @units=512 ahead of @symname only so that xschem
writes units=512 as the default on the .subckt line of this cell's own netlist.} 520 -700 0 0 0.25 0.25 {}
C {ipin.sym} -1200 -500 0 0 {name=p1 lab=in}
C {ipin.sym} -1200 -460 0 0 {name=p2 lab=en}
C {ipin.sym} -1200 -420 0 0 {name=p3 lab=park}
C {opin.sym} -1200 -380 0 0 {name=p4 lab=out}
C {iopin.sym} -1200 -340 0 0 {name=p5 lab=vref}
C {iopin.sym} -1200 -300 0 0 {name=p6 lab=vdda}
C {iopin.sym} -1200 -260 0 0 {name=p7 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} -900 -500 0 0 {name=MP1
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -920 -500 0 0 {name=l1 lab=en}
C {lab_pin.sym} -880 -530 0 1 {name=l2 lab=vdda}
C {lab_pin.sym} -880 -500 0 1 {name=l3 lab=vdda}
C {lab_pin.sym} -880 -470 0 1 {name=l4 lab=en_b}
C {sky130_fd_pr/nfet_01v8.sym} -900 -360 0 0 {name=MN1
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -920 -360 0 0 {name=l5 lab=en}
C {lab_pin.sym} -880 -390 0 1 {name=l6 lab=en_b}
C {lab_pin.sym} -880 -360 0 1 {name=l7 lab=vssa}
C {lab_pin.sym} -880 -330 0 1 {name=l8 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} -900 -220 0 0 {name=MP9
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -920 -220 0 0 {name=l9 lab=en_b}
C {lab_pin.sym} -880 -250 0 1 {name=l10 lab=vdda}
C {lab_pin.sym} -880 -220 0 1 {name=l11 lab=vdda}
C {lab_pin.sym} -880 -190 0 1 {name=l12 lab=en_local}
C {sky130_fd_pr/nfet_01v8.sym} -900 -80 0 0 {name=MN9
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -920 -80 0 0 {name=l13 lab=en_b}
C {lab_pin.sym} -880 -110 0 1 {name=l14 lab=en_local}
C {lab_pin.sym} -880 -80 0 1 {name=l15 lab=vssa}
C {lab_pin.sym} -880 -50 0 1 {name=l16 lab=vssa}
T {W 1 each, en_b also sinks
the up and park gate pull-downs} -1100 -300 0 0 0.2 0.2 {}
T {MP9 W 1 sources the down gate
charge locally, so drv_en sees
only gate loads} -1100 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -700 -500 0 0 {name=MP2
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -720 -500 0 0 {name=l17 lab=in}
C {lab_pin.sym} -680 -530 0 1 {name=l18 lab=vdda}
C {lab_pin.sym} -680 -500 0 1 {name=l19 lab=vdda}
C {lab_pin.sym} -680 -470 0 1 {name=l20 lab=up_b}
C {sky130_fd_pr/pfet_01v8.sym} -540 -500 0 0 {name=MP3
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -560 -500 0 0 {name=l21 lab=en}
C {lab_pin.sym} -520 -530 0 1 {name=l22 lab=vdda}
C {lab_pin.sym} -520 -500 0 1 {name=l23 lab=vdda}
C {lab_pin.sym} -520 -470 0 1 {name=l24 lab=up_b}
C {sky130_fd_pr/nfet_01v8.sym} -620 -360 0 0 {name=MN2
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -640 -360 0 0 {name=l25 lab=in}
C {lab_pin.sym} -600 -390 0 1 {name=l26 lab=up_b}
C {lab_pin.sym} -600 -360 0 1 {name=l27 lab=vssa}
C {lab_pin.sym} -600 -330 0 1 {name=l28 lab=en_b}
T {MP2 and MP3 W 1 turn MUP off fast} -760 -160 0 0 0.2 0.2 {}
T {MN2 returns to en_b rather than through a
series en device, so there is no stack node
to float at vssa and be kicked below it} -760 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 -500 0 0 {name=MP5
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -320 -500 0 0 {name=l29 lab=park}
C {lab_pin.sym} -280 -530 0 1 {name=l30 lab=en_local}
C {lab_pin.sym} -280 -500 0 1 {name=l31 lab=vdda}
C {lab_pin.sym} -280 -470 0 1 {name=l32 lab=down_source}
C {sky130_fd_pr/nfet_01v8.sym} -180 -500 0 0 {name=MN7
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -200 -500 0 0 {name=l33 lab=park}
C {lab_pin.sym} -160 -530 0 1 {name=l34 lab=down_source}
C {lab_pin.sym} -160 -500 0 1 {name=l35 lab=vssa}
C {lab_pin.sym} -160 -470 0 1 {name=l36 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} -60 -500 0 0 {name=MN8
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -80 -500 0 0 {name=l37 lab=en_b}
C {lab_pin.sym} -40 -530 0 1 {name=l38 lab=down_source}
C {lab_pin.sym} -40 -500 0 1 {name=l39 lab=vssa}
C {lab_pin.sym} -40 -470 0 1 {name=l40 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} -300 -360 0 0 {name=MP6
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -320 -360 0 0 {name=l41 lab=in}
C {lab_pin.sym} -280 -390 0 1 {name=l42 lab=down_source}
C {lab_pin.sym} -280 -360 0 1 {name=l43 lab=vdda}
C {lab_pin.sym} -280 -330 0 1 {name=l44 lab=down}
C {sky130_fd_pr/nfet_01v8.sym} -420 -100 0 0 {name=MN4
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -440 -100 0 0 {name=l45 lab=in}
C {lab_pin.sym} -400 -130 0 1 {name=l46 lab=down}
C {lab_pin.sym} -400 -100 0 1 {name=l47 lab=vssa}
C {lab_pin.sym} -400 -70 0 1 {name=l48 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} -260 -100 0 0 {name=MN5
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -280 -100 0 0 {name=l49 lab=park}
C {lab_pin.sym} -240 -130 0 1 {name=l50 lab=down}
C {lab_pin.sym} -240 -100 0 1 {name=l51 lab=vssa}
C {lab_pin.sym} -240 -70 0 1 {name=l52 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} -100 -100 0 0 {name=MN6
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -120 -100 0 0 {name=l53 lab=en_b}
C {lab_pin.sym} -80 -130 0 1 {name=l54 lab=down}
C {lab_pin.sym} -80 -100 0 1 {name=l55 lab=vssa}
C {lab_pin.sym} -80 -70 0 1 {name=l56 lab=vssa}
T {down_source follows en_local while park is low, so MP6
needs no series en and park devices and no stack
node floats at vdda to be kicked above it} -400 -40 0 0 0.2 0.2 {}
T {MP5 W 1 charges the MSB down gate,
the clamps MN5 to MN8 are minimum} -400 60 0 0 0.2 0.2 {}
T {Minimum W on MN2, MP6 and MN4 keeps
the kick of the input edge on up_b
and down small} -960 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -420 0 0 {name=MP7
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 80 -420 0 0 {name=l57 lab=park}
C {lab_pin.sym} 120 -450 0 1 {name=l58 lab=vdda}
C {lab_pin.sym} 120 -420 0 1 {name=l59 lab=vdda}
C {lab_pin.sym} 120 -390 0 1 {name=l60 lab=park_b}
C {sky130_fd_pr/pfet_01v8.sym} 260 -420 0 0 {name=MP8
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 240 -420 0 0 {name=l61 lab=en}
C {lab_pin.sym} 280 -450 0 1 {name=l62 lab=vdda}
C {lab_pin.sym} 280 -420 0 1 {name=l63 lab=vdda}
C {lab_pin.sym} 280 -390 0 1 {name=l64 lab=park_b}
C {sky130_fd_pr/nfet_01v8.sym} 180 -280 0 0 {name=MN3
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 160 -280 0 0 {name=l65 lab=park}
C {lab_pin.sym} 200 -310 0 1 {name=l66 lab=park_b}
C {lab_pin.sym} 200 -280 0 1 {name=l67 lab=vssa}
C {lab_pin.sym} 200 -250 0 1 {name=l68 lab=en_b}
T {W 1 moves the MSB park
gate in about 1 ns} 40 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -520 0 0 {name=MPARK
L=0.5
W="'max(0.42, units * 0.05)'"
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 580 -520 0 0 {name=l69 lab=park_b}
C {lab_pin.sym} 620 -550 0 1 {name=l70 lab=vref}
C {lab_pin.sym} 620 -520 0 1 {name=l71 lab=vdda}
C {lab_pin.sym} 620 -490 0 1 {name=l72 lab=out}
C {sky130_fd_pr/pfet_01v8.sym} 600 -380 0 0 {name=MUP
L=0.15
W="'max(1, units * 0.04)'"
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 580 -380 0 0 {name=l73 lab=up_b}
C {lab_pin.sym} 620 -410 0 1 {name=l74 lab=vref}
C {lab_pin.sym} 620 -380 0 1 {name=l75 lab=vdda}
C {lab_pin.sym} 620 -350 0 1 {name=l76 lab=out}
C {sky130_fd_pr/nfet_01v8.sym} 600 -220 0 0 {name=MDOWN
L=0.15
W="'max(1, units * 0.004)'"
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 580 -220 0 0 {name=l77 lab=down}
C {lab_pin.sym} 620 -250 0 1 {name=l78 lab=out}
C {lab_pin.sym} 620 -220 0 1 {name=l79 lab=vssa}
C {lab_pin.sym} 620 -190 0 1 {name=l80 lab=vssa}
T {L 0.5 gives a near-constant park current, W = units x 50 nm
parks the MSB plate in about 35 ns at tt, slow enough
that the top switch holds top near vcm} 660 -560 0 0 0.2 0.2 {}
T {W = units x 40 nm, so that a rising plate keeps pace with
a falling one at ss_cold and the top plate does not dip
below its final value. At least 1 um to load up_b
against the input edge} 660 -440 0 0 0.2 0.2 {}
T {W = units x 4 nm, 0.7 kohm um at ss_cold. At least
1 um to load down against the input edge} 660 -250 0 0 0.2 0.2 {}
T {Wells at vdda and substrate at vssa stay reverse
biased for any plate voltage 0 to 1.5 V, so the plate
can follow vin through the sampler while en is low} 520 -100 0 0 0.2 0.2 {}
