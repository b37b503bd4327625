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
T {W = units x 20 nm: 4.6 kohm um at ss_cold,
MSB tau 1.3 ns on 512 units, 24 ns trial budget} 660 -420 0 0 0.2 0.2 {}
T {W = units x 4 nm: 0.7 kohm um at ss_cold} 660 -250 0 0 0.2 0.2 {}
T {L 0.5 gives a near-constant park current, W = units x 50 nm
parks the MSB plate in about 35 ns at tt, slow enough
that the top switch holds top near vcm} 660 -560 0 0 0.2 0.2 {}
T {Wells at vdda and substrate at vssa stay reverse
biased for any plate voltage 0 to 1.5 V, so the plate
can follow vin through the sampler while en is low} 520 -100 0 0 0.2 0.2 {}
T {Near-minimum logic of fixed size, since the largest
gate load is the MSB park device (about 0.1 pF)} -960 -60 0 0 0.2 0.2 {}
T {Minimum, four gate loads} -960 -300 0 0 0.2 0.2 {}
T {W 1 moves the MSB up gate
(about 20 fF) in 0.1 ns} -760 -160 0 0 0.2 0.2 {}
T {Three in series, W 1
for a 0.2 ns rise} -400 -160 0 0 0.2 0.2 {}
T {W 1 moves the MSB park
gate in about 1 ns} 40 -160 0 0 0.2 0.2 {}
C {ipin.sym} -1200 -500 0 0 {name=p1 lab=in}
C {ipin.sym} -1200 -460 0 0 {name=p2 lab=en}
C {ipin.sym} -1200 -420 0 0 {name=p3 lab=park}
C {opin.sym} -1200 -380 0 0 {name=p4 lab=out}
C {iopin.sym} -1200 -340 0 0 {name=p5 lab=vref}
C {iopin.sym} -1200 -300 0 0 {name=p6 lab=vdda}
C {iopin.sym} -1200 -260 0 0 {name=p7 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} -900 -500 0 0 {name=MP1
L=0.15
W=0.84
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
C {lab_pin.sym} -920 -360 0 0 {name=l5 lab=en}
C {lab_pin.sym} -880 -390 0 1 {name=l6 lab=en_b}
C {lab_pin.sym} -880 -360 0 1 {name=l7 lab=vssa}
C {lab_pin.sym} -880 -330 0 1 {name=l8 lab=vssa}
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
C {lab_pin.sym} -720 -500 0 0 {name=l9 lab=in}
C {lab_pin.sym} -680 -530 0 1 {name=l10 lab=vdda}
C {lab_pin.sym} -680 -500 0 1 {name=l11 lab=vdda}
C {lab_pin.sym} -680 -470 0 1 {name=l12 lab=up_b}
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
C {lab_pin.sym} -560 -500 0 0 {name=l13 lab=en}
C {lab_pin.sym} -520 -530 0 1 {name=l14 lab=vdda}
C {lab_pin.sym} -520 -500 0 1 {name=l15 lab=vdda}
C {lab_pin.sym} -520 -470 0 1 {name=l16 lab=up_b}
C {sky130_fd_pr/nfet_01v8.sym} -620 -360 0 0 {name=MN2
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
C {lab_pin.sym} -640 -360 0 0 {name=l17 lab=in}
C {lab_pin.sym} -600 -390 0 1 {name=l18 lab=up_b}
C {lab_pin.sym} -600 -360 0 1 {name=l19 lab=vssa}
C {lab_pin.sym} -600 -330 0 1 {name=l20 lab=up_stack}
C {sky130_fd_pr/nfet_01v8.sym} -620 -220 0 0 {name=MN3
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
C {lab_pin.sym} -640 -220 0 0 {name=l21 lab=en}
C {lab_pin.sym} -600 -250 0 1 {name=l22 lab=up_stack}
C {lab_pin.sym} -600 -220 0 1 {name=l23 lab=vssa}
C {lab_pin.sym} -600 -190 0 1 {name=l24 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} -300 -500 0 0 {name=MP4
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
C {lab_pin.sym} -320 -500 0 0 {name=l25 lab=en_b}
C {lab_pin.sym} -280 -530 0 1 {name=l26 lab=vdda}
C {lab_pin.sym} -280 -500 0 1 {name=l27 lab=vdda}
C {lab_pin.sym} -280 -470 0 1 {name=l28 lab=down_stack1}
C {sky130_fd_pr/pfet_01v8.sym} -300 -360 0 0 {name=MP5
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
C {lab_pin.sym} -320 -360 0 0 {name=l29 lab=park}
C {lab_pin.sym} -280 -390 0 1 {name=l30 lab=down_stack1}
C {lab_pin.sym} -280 -360 0 1 {name=l31 lab=vdda}
C {lab_pin.sym} -280 -330 0 1 {name=l32 lab=down_stack2}
C {sky130_fd_pr/pfet_01v8.sym} -300 -220 0 0 {name=MP6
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
C {lab_pin.sym} -320 -220 0 0 {name=l33 lab=in}
C {lab_pin.sym} -280 -250 0 1 {name=l34 lab=down_stack2}
C {lab_pin.sym} -280 -220 0 1 {name=l35 lab=vdda}
C {lab_pin.sym} -280 -190 0 1 {name=l36 lab=down}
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
C {lab_pin.sym} -440 -100 0 0 {name=l37 lab=in}
C {lab_pin.sym} -400 -130 0 1 {name=l38 lab=down}
C {lab_pin.sym} -400 -100 0 1 {name=l39 lab=vssa}
C {lab_pin.sym} -400 -70 0 1 {name=l40 lab=vssa}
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
C {lab_pin.sym} -280 -100 0 0 {name=l41 lab=park}
C {lab_pin.sym} -240 -130 0 1 {name=l42 lab=down}
C {lab_pin.sym} -240 -100 0 1 {name=l43 lab=vssa}
C {lab_pin.sym} -240 -70 0 1 {name=l44 lab=vssa}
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
C {lab_pin.sym} -120 -100 0 0 {name=l45 lab=en_b}
C {lab_pin.sym} -80 -130 0 1 {name=l46 lab=down}
C {lab_pin.sym} -80 -100 0 1 {name=l47 lab=vssa}
C {lab_pin.sym} -80 -70 0 1 {name=l48 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 100 -500 0 0 {name=MP7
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
C {lab_pin.sym} 80 -500 0 0 {name=l49 lab=park}
C {lab_pin.sym} 120 -530 0 1 {name=l50 lab=vdda}
C {lab_pin.sym} 120 -500 0 1 {name=l51 lab=vdda}
C {lab_pin.sym} 120 -470 0 1 {name=l52 lab=park_b}
C {sky130_fd_pr/pfet_01v8.sym} 260 -500 0 0 {name=MP8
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
C {lab_pin.sym} 240 -500 0 0 {name=l53 lab=en}
C {lab_pin.sym} 280 -530 0 1 {name=l54 lab=vdda}
C {lab_pin.sym} 280 -500 0 1 {name=l55 lab=vdda}
C {lab_pin.sym} 280 -470 0 1 {name=l56 lab=park_b}
C {sky130_fd_pr/nfet_01v8.sym} 180 -360 0 0 {name=MN7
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
C {lab_pin.sym} 160 -360 0 0 {name=l57 lab=park}
C {lab_pin.sym} 200 -390 0 1 {name=l58 lab=park_b}
C {lab_pin.sym} 200 -360 0 1 {name=l59 lab=vssa}
C {lab_pin.sym} 200 -330 0 1 {name=l60 lab=park_stack}
C {sky130_fd_pr/nfet_01v8.sym} 180 -220 0 0 {name=MN8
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
C {lab_pin.sym} 160 -220 0 0 {name=l61 lab=en}
C {lab_pin.sym} 200 -250 0 1 {name=l62 lab=park_stack}
C {lab_pin.sym} 200 -220 0 1 {name=l63 lab=vssa}
C {lab_pin.sym} 200 -190 0 1 {name=l64 lab=vssa}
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
C {lab_pin.sym} 580 -520 0 0 {name=l65 lab=park_b}
C {lab_pin.sym} 620 -550 0 1 {name=l66 lab=vref}
C {lab_pin.sym} 620 -520 0 1 {name=l67 lab=vdda}
C {lab_pin.sym} 620 -490 0 1 {name=l68 lab=out}
C {sky130_fd_pr/pfet_01v8.sym} 600 -380 0 0 {name=MUP
L=0.15
W="'max(0.42, units * 0.02)'"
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
C {lab_pin.sym} 580 -380 0 0 {name=l69 lab=up_b}
C {lab_pin.sym} 620 -410 0 1 {name=l70 lab=vref}
C {lab_pin.sym} 620 -380 0 1 {name=l71 lab=vdda}
C {lab_pin.sym} 620 -350 0 1 {name=l72 lab=out}
C {sky130_fd_pr/nfet_01v8.sym} 600 -220 0 0 {name=MDOWN
L=0.15
W="'max(0.42, units * 0.004)'"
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
C {lab_pin.sym} 580 -220 0 0 {name=l73 lab=down}
C {lab_pin.sym} 620 -250 0 1 {name=l74 lab=out}
C {lab_pin.sym} 620 -220 0 1 {name=l75 lab=vssa}
C {lab_pin.sym} 620 -190 0 1 {name=l76 lab=vssa}
