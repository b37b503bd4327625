v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -600 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -400 -560 0 0 {name=p2 lab=inn}
C {devices/ipin.sym} -400 -520 0 0 {name=p3 lab=clk}
C {devices/opin.sym} -400 -480 0 0 {name=p4 lab=out}
C {devices/iopin.sym} -400 -440 0 0 {name=p5 lab=vdda}
C {devices/iopin.sym} -400 -400 0 0 {name=p6 lab=vssa}
T {INPUT PAIR AND TAIL} 0 -80 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 0 {name=M1
L=0.5
W=5.0
nf=2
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
N 120 -30 120 -50 {lab=di_n}
C {devices/lab_pin.sym} 120 -50 0 1 {name=l7 sig_type=std_logic lab=di_n}
N 80 0 60 0 {lab=inp}
C {devices/lab_pin.sym} 60 0 0 0 {name=l8 sig_type=std_logic lab=inp}
N 120 30 120 50 {lab=tail}
C {devices/lab_pin.sym} 120 50 0 1 {name=l9 sig_type=std_logic lab=tail}
N 120 0 140 0 {lab=vssa}
C {devices/lab_pin.sym} 140 0 0 1 {name=l10 sig_type=std_logic lab=vssa}
T {W 5 L 0.5: about 3 mV offset sigma by Pelgrom} 150 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M2
L=0.5
W=5.0
nf=2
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
N 420 -30 420 -50 {lab=di_p}
C {devices/lab_pin.sym} 420 -50 0 1 {name=l11 sig_type=std_logic lab=di_p}
N 380 0 360 0 {lab=inn}
C {devices/lab_pin.sym} 360 0 0 0 {name=l12 sig_type=std_logic lab=inn}
N 420 30 420 50 {lab=tail}
C {devices/lab_pin.sym} 420 50 0 1 {name=l13 sig_type=std_logic lab=tail}
N 420 0 440 0 {lab=vssa}
C {devices/lab_pin.sym} 440 0 0 1 {name=l14 sig_type=std_logic lab=vssa}
T {matches M1} 450 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 160 0 0 {name=M0
L=0.15
W=4
nf=2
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
N 270 130 270 110 {lab=tail}
C {devices/lab_pin.sym} 270 110 0 1 {name=l15 sig_type=std_logic lab=tail}
N 230 160 210 160 {lab=clk}
C {devices/lab_pin.sym} 210 160 0 0 {name=l16 sig_type=std_logic lab=clk}
N 270 190 270 210 {lab=vssa}
C {devices/lab_pin.sym} 270 210 0 1 {name=l17 sig_type=std_logic lab=vssa}
N 270 160 290 160 {lab=vssa}
C {devices/lab_pin.sym} 290 160 0 1 {name=l18 sig_type=std_logic lab=vssa}
T {W 4: tail current for a 7 ns decision at ss_cold} 300 180 0 0 0.2 0.2 {}
T {KICKBACK CANCELLATION} -400 -80 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 0 0 0 {name=M27
L=0.5
W=3.5
nf=2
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
N -280 -30 -280 -50 {lab=clk}
C {devices/lab_pin.sym} -280 -50 0 1 {name=l19 sig_type=std_logic lab=clk}
N -320 0 -340 0 {lab=inp}
C {devices/lab_pin.sym} -340 0 0 0 {name=l20 sig_type=std_logic lab=inp}
N -280 30 -280 50 {lab=clk}
C {devices/lab_pin.sym} -280 50 0 1 {name=l21 sig_type=std_logic lab=clk}
N -280 0 -260 0 {lab=vssa}
C {devices/lab_pin.sym} -260 0 0 1 {name=l22 sig_type=std_logic lab=vssa}
T {W 3.5: returns the pair channel charge, offset under 0.3 mV} -250 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 160 0 0 {name=M28
L=0.5
W=3.5
nf=2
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
N -280 130 -280 110 {lab=clk}
C {devices/lab_pin.sym} -280 110 0 1 {name=l23 sig_type=std_logic lab=clk}
N -320 160 -340 160 {lab=inn}
C {devices/lab_pin.sym} -340 160 0 0 {name=l24 sig_type=std_logic lab=inn}
N -280 190 -280 210 {lab=clk}
C {devices/lab_pin.sym} -280 210 0 1 {name=l25 sig_type=std_logic lab=clk}
N -280 160 -260 160 {lab=vssa}
C {devices/lab_pin.sym} -260 160 0 1 {name=l26 sig_type=std_logic lab=vssa}
T {matches M27} -250 180 0 0 0.2 0.2 {}
T {LATCH} 0 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -180 0 0 {name=M3
L=0.15
W=2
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
N 120 -210 120 -230 {lab=outn}
C {devices/lab_pin.sym} 120 -230 0 1 {name=l27 sig_type=std_logic lab=outn}
N 80 -180 60 -180 {lab=outp}
C {devices/lab_pin.sym} 60 -180 0 0 {name=l28 sig_type=std_logic lab=outp}
N 120 -150 120 -130 {lab=di_n}
C {devices/lab_pin.sym} 120 -130 0 1 {name=l29 sig_type=std_logic lab=di_n}
N 120 -180 140 -180 {lab=vssa}
C {devices/lab_pin.sym} 140 -180 0 1 {name=l30 sig_type=std_logic lab=vssa}
T {W 2, L minimum: regeneration gain} 150 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -180 0 0 {name=M4
L=0.15
W=2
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
N 420 -210 420 -230 {lab=outp}
C {devices/lab_pin.sym} 420 -230 0 1 {name=l31 sig_type=std_logic lab=outp}
N 380 -180 360 -180 {lab=outn}
C {devices/lab_pin.sym} 360 -180 0 0 {name=l32 sig_type=std_logic lab=outn}
N 420 -150 420 -130 {lab=di_p}
C {devices/lab_pin.sym} 420 -130 0 1 {name=l33 sig_type=std_logic lab=di_p}
N 420 -180 440 -180 {lab=vssa}
C {devices/lab_pin.sym} 440 -180 0 1 {name=l34 sig_type=std_logic lab=vssa}
T {matches M3} 450 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -380 0 0 {name=M5
L=0.15
W=2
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
N 120 -350 120 -330 {lab=outn}
C {devices/lab_pin.sym} 120 -330 0 1 {name=l35 sig_type=std_logic lab=outn}
N 80 -380 60 -380 {lab=outp}
C {devices/lab_pin.sym} 60 -380 0 0 {name=l36 sig_type=std_logic lab=outp}
N 120 -410 120 -430 {lab=vdda}
C {devices/lab_pin.sym} 120 -430 0 1 {name=l37 sig_type=std_logic lab=vdda}
N 120 -380 140 -380 {lab=vdda}
C {devices/lab_pin.sym} 140 -380 0 1 {name=l38 sig_type=std_logic lab=vdda}
T {W 2: as strong as M3, so the outputs split evenly} 150 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -380 0 0 {name=M6
L=0.15
W=2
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
N 420 -350 420 -330 {lab=outp}
C {devices/lab_pin.sym} 420 -330 0 1 {name=l39 sig_type=std_logic lab=outp}
N 380 -380 360 -380 {lab=outn}
C {devices/lab_pin.sym} 360 -380 0 0 {name=l40 sig_type=std_logic lab=outn}
N 420 -410 420 -430 {lab=vdda}
C {devices/lab_pin.sym} 420 -430 0 1 {name=l41 sig_type=std_logic lab=vdda}
N 420 -380 440 -380 {lab=vdda}
C {devices/lab_pin.sym} 440 -380 0 1 {name=l42 sig_type=std_logic lab=vdda}
T {matches M5} 450 -360 0 0 0.2 0.2 {}
T {INTEGRATION CAPACITORS} -400 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 -400 0 0 {name=C1 model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
N -300 -430 -300 -450 {lab=di_n}
C {devices/lab_pin.sym} -300 -450 0 1 {name=l43 sig_type=std_logic lab=di_n}
N -300 -370 -300 -350 {lab=vssa}
C {devices/lab_pin.sym} -300 -350 0 1 {name=l44 sig_type=std_logic lab=vssa}
T {6 x 6 um: integration time for 0.3 mV noise, 8 x 8 failed the preset at ss_cold} -280 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -150 -400 0 0 {name=C2 model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
N -150 -430 -150 -450 {lab=di_p}
C {devices/lab_pin.sym} -150 -450 0 1 {name=l45 sig_type=std_logic lab=di_p}
N -150 -370 -150 -350 {lab=vssa}
C {devices/lab_pin.sym} -150 -350 0 1 {name=l46 sig_type=std_logic lab=vssa}
T {matches C1} -130 -380 0 0 0.2 0.2 {}
T {RESET} 700 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -380 0 0 {name=M7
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
N 720 -350 720 -330 {lab=outn}
C {devices/lab_pin.sym} 720 -330 0 1 {name=l47 sig_type=std_logic lab=outn}
N 680 -380 660 -380 {lab=clk}
C {devices/lab_pin.sym} 660 -380 0 0 {name=l48 sig_type=std_logic lab=clk}
N 720 -410 720 -430 {lab=vdda}
C {devices/lab_pin.sym} 720 -430 0 1 {name=l49 sig_type=std_logic lab=vdda}
N 720 -380 740 -380 {lab=vdda}
C {devices/lab_pin.sym} 740 -380 0 1 {name=l50 sig_type=std_logic lab=vdda}
T {W 1: resets in well under a half clock, light load on outn} 750 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -380 0 0 {name=M8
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
N 920 -350 920 -330 {lab=outp}
C {devices/lab_pin.sym} 920 -330 0 1 {name=l51 sig_type=std_logic lab=outp}
N 880 -380 860 -380 {lab=clk}
C {devices/lab_pin.sym} 860 -380 0 0 {name=l52 sig_type=std_logic lab=clk}
N 920 -410 920 -430 {lab=vdda}
C {devices/lab_pin.sym} 920 -430 0 1 {name=l53 sig_type=std_logic lab=vdda}
N 920 -380 940 -380 {lab=vdda}
C {devices/lab_pin.sym} 940 -380 0 1 {name=l54 sig_type=std_logic lab=vdda}
T {as M7} 950 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -180 0 0 {name=M9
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
N 720 -150 720 -130 {lab=di_n}
C {devices/lab_pin.sym} 720 -130 0 1 {name=l55 sig_type=std_logic lab=di_n}
N 680 -180 660 -180 {lab=clk}
C {devices/lab_pin.sym} 660 -180 0 0 {name=l56 sig_type=std_logic lab=clk}
N 720 -210 720 -230 {lab=vdda}
C {devices/lab_pin.sym} 720 -230 0 1 {name=l57 sig_type=std_logic lab=vdda}
N 720 -180 740 -180 {lab=vdda}
C {devices/lab_pin.sym} 740 -180 0 1 {name=l58 sig_type=std_logic lab=vdda}
T {as M7} 750 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -180 0 0 {name=M10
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
N 920 -150 920 -130 {lab=di_p}
C {devices/lab_pin.sym} 920 -130 0 1 {name=l59 sig_type=std_logic lab=di_p}
N 880 -180 860 -180 {lab=clk}
C {devices/lab_pin.sym} 860 -180 0 0 {name=l60 sig_type=std_logic lab=clk}
N 920 -210 920 -230 {lab=vdda}
C {devices/lab_pin.sym} 920 -230 0 1 {name=l61 sig_type=std_logic lab=vdda}
N 920 -180 940 -180 {lab=vdda}
C {devices/lab_pin.sym} 940 -180 0 1 {name=l62 sig_type=std_logic lab=vdda}
T {as M7} 950 -160 0 0 0.2 0.2 {}
T {ISOLATION INVERTERS} 1200 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -440 0 0 {name=M23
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
N 1220 -410 1220 -390 {lab=dec_p}
C {devices/lab_pin.sym} 1220 -390 0 1 {name=l63 sig_type=std_logic lab=dec_p}
N 1180 -440 1160 -440 {lab=outn}
C {devices/lab_pin.sym} 1160 -440 0 0 {name=l64 sig_type=std_logic lab=outn}
N 1220 -470 1220 -490 {lab=vdda}
C {devices/lab_pin.sym} 1220 -490 0 1 {name=l65 sig_type=std_logic lab=vdda}
N 1220 -440 1240 -440 {lab=vdda}
C {devices/lab_pin.sym} 1240 -440 0 1 {name=l66 sig_type=std_logic lab=vdda}
T {W 0.42: least load on outn, low threshold} 1250 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -300 0 0 {name=M24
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
N 1220 -330 1220 -350 {lab=dec_p}
C {devices/lab_pin.sym} 1220 -350 0 1 {name=l67 sig_type=std_logic lab=dec_p}
N 1180 -300 1160 -300 {lab=outn}
C {devices/lab_pin.sym} 1160 -300 0 0 {name=l68 sig_type=std_logic lab=outn}
N 1220 -270 1220 -250 {lab=vssa}
C {devices/lab_pin.sym} 1220 -250 0 1 {name=l69 sig_type=std_logic lab=vssa}
N 1220 -300 1240 -300 {lab=vssa}
C {devices/lab_pin.sym} 1240 -300 0 1 {name=l70 sig_type=std_logic lab=vssa}
T {W 1: strong n, so it trips early in the decision} 1250 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -440 0 0 {name=M25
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
N 1520 -410 1520 -390 {lab=dec_n}
C {devices/lab_pin.sym} 1520 -390 0 1 {name=l71 sig_type=std_logic lab=dec_n}
N 1480 -440 1460 -440 {lab=outp}
C {devices/lab_pin.sym} 1460 -440 0 0 {name=l72 sig_type=std_logic lab=outp}
N 1520 -470 1520 -490 {lab=vdda}
C {devices/lab_pin.sym} 1520 -490 0 1 {name=l73 sig_type=std_logic lab=vdda}
N 1520 -440 1540 -440 {lab=vdda}
C {devices/lab_pin.sym} 1540 -440 0 1 {name=l74 sig_type=std_logic lab=vdda}
T {matches M23} 1550 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -300 0 0 {name=M26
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
N 1520 -330 1520 -350 {lab=dec_n}
C {devices/lab_pin.sym} 1520 -350 0 1 {name=l75 sig_type=std_logic lab=dec_n}
N 1480 -300 1460 -300 {lab=outp}
C {devices/lab_pin.sym} 1460 -300 0 0 {name=l76 sig_type=std_logic lab=outp}
N 1520 -270 1520 -250 {lab=vssa}
C {devices/lab_pin.sym} 1520 -250 0 1 {name=l77 sig_type=std_logic lab=vssa}
N 1520 -300 1540 -300 {lab=vssa}
C {devices/lab_pin.sym} 1540 -300 0 1 {name=l78 sig_type=std_logic lab=vssa}
T {matches M24} 1550 -280 0 0 0.2 0.2 {}
T {SR LATCH} 1900 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -440 0 0 {name=M11
L=0.15
W=2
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
N 1920 -410 1920 -390 {lab=pq}
C {devices/lab_pin.sym} 1920 -390 0 1 {name=l79 sig_type=std_logic lab=pq}
N 1880 -440 1860 -440 {lab=dec_n}
C {devices/lab_pin.sym} 1860 -440 0 0 {name=l80 sig_type=std_logic lab=dec_n}
N 1920 -470 1920 -490 {lab=vdda}
C {devices/lab_pin.sym} 1920 -490 0 1 {name=l81 sig_type=std_logic lab=vdda}
N 1920 -440 1940 -440 {lab=vdda}
C {devices/lab_pin.sym} 1940 -440 0 1 {name=l82 sig_type=std_logic lab=vdda}
T {W 2: series p doubled} 1950 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -300 0 0 {name=M12
L=0.15
W=2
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
N 1920 -270 1920 -250 {lab=q}
C {devices/lab_pin.sym} 1920 -250 0 1 {name=l83 sig_type=std_logic lab=q}
N 1880 -300 1860 -300 {lab=qb}
C {devices/lab_pin.sym} 1860 -300 0 0 {name=l84 sig_type=std_logic lab=qb}
N 1920 -330 1920 -350 {lab=pq}
C {devices/lab_pin.sym} 1920 -350 0 1 {name=l85 sig_type=std_logic lab=pq}
N 1920 -300 1940 -300 {lab=vdda}
C {devices/lab_pin.sym} 1940 -300 0 1 {name=l86 sig_type=std_logic lab=vdda}
T {W 2: series p doubled} 1950 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -160 0 0 {name=M13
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
N 1920 -190 1920 -210 {lab=q}
C {devices/lab_pin.sym} 1920 -210 0 1 {name=l87 sig_type=std_logic lab=q}
N 1880 -160 1860 -160 {lab=dec_n}
C {devices/lab_pin.sym} 1860 -160 0 0 {name=l88 sig_type=std_logic lab=dec_n}
N 1920 -130 1920 -110 {lab=vssa}
C {devices/lab_pin.sym} 1920 -110 0 1 {name=l89 sig_type=std_logic lab=vssa}
N 1920 -160 1940 -160 {lab=vssa}
C {devices/lab_pin.sym} 1940 -160 0 1 {name=l90 sig_type=std_logic lab=vssa}
T {W 1: NOR pull-down, half the series p} 1950 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -160 0 0 {name=M14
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
N 2120 -190 2120 -210 {lab=q}
C {devices/lab_pin.sym} 2120 -210 0 1 {name=l91 sig_type=std_logic lab=q}
N 2080 -160 2060 -160 {lab=qb}
C {devices/lab_pin.sym} 2060 -160 0 0 {name=l92 sig_type=std_logic lab=qb}
N 2120 -130 2120 -110 {lab=vssa}
C {devices/lab_pin.sym} 2120 -110 0 1 {name=l93 sig_type=std_logic lab=vssa}
N 2120 -160 2140 -160 {lab=vssa}
C {devices/lab_pin.sym} 2140 -160 0 1 {name=l94 sig_type=std_logic lab=vssa}
T {W 1: NOR pull-down, half the series p} 2150 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -440 0 0 {name=M15
L=0.15
W=2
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
N 2420 -410 2420 -390 {lab=pqb}
C {devices/lab_pin.sym} 2420 -390 0 1 {name=l95 sig_type=std_logic lab=pqb}
N 2380 -440 2360 -440 {lab=dec_p}
C {devices/lab_pin.sym} 2360 -440 0 0 {name=l96 sig_type=std_logic lab=dec_p}
N 2420 -470 2420 -490 {lab=vdda}
C {devices/lab_pin.sym} 2420 -490 0 1 {name=l97 sig_type=std_logic lab=vdda}
N 2420 -440 2440 -440 {lab=vdda}
C {devices/lab_pin.sym} 2440 -440 0 1 {name=l98 sig_type=std_logic lab=vdda}
T {matches M11} 2450 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -300 0 0 {name=M16
L=0.15
W=2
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
N 2420 -270 2420 -250 {lab=qb}
C {devices/lab_pin.sym} 2420 -250 0 1 {name=l99 sig_type=std_logic lab=qb}
N 2380 -300 2360 -300 {lab=q}
C {devices/lab_pin.sym} 2360 -300 0 0 {name=l100 sig_type=std_logic lab=q}
N 2420 -330 2420 -350 {lab=pqb}
C {devices/lab_pin.sym} 2420 -350 0 1 {name=l101 sig_type=std_logic lab=pqb}
N 2420 -300 2440 -300 {lab=vdda}
C {devices/lab_pin.sym} 2440 -300 0 1 {name=l102 sig_type=std_logic lab=vdda}
T {matches M12} 2450 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -160 0 0 {name=M17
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
N 2420 -190 2420 -210 {lab=qb}
C {devices/lab_pin.sym} 2420 -210 0 1 {name=l103 sig_type=std_logic lab=qb}
N 2380 -160 2360 -160 {lab=dec_p}
C {devices/lab_pin.sym} 2360 -160 0 0 {name=l104 sig_type=std_logic lab=dec_p}
N 2420 -130 2420 -110 {lab=vssa}
C {devices/lab_pin.sym} 2420 -110 0 1 {name=l105 sig_type=std_logic lab=vssa}
N 2420 -160 2440 -160 {lab=vssa}
C {devices/lab_pin.sym} 2440 -160 0 1 {name=l106 sig_type=std_logic lab=vssa}
T {matches M13} 2450 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -160 0 0 {name=M18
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
N 2620 -190 2620 -210 {lab=qb}
C {devices/lab_pin.sym} 2620 -210 0 1 {name=l107 sig_type=std_logic lab=qb}
N 2580 -160 2560 -160 {lab=q}
C {devices/lab_pin.sym} 2560 -160 0 0 {name=l108 sig_type=std_logic lab=q}
N 2620 -130 2620 -110 {lab=vssa}
C {devices/lab_pin.sym} 2620 -110 0 1 {name=l109 sig_type=std_logic lab=vssa}
N 2620 -160 2640 -160 {lab=vssa}
C {devices/lab_pin.sym} 2640 -160 0 1 {name=l110 sig_type=std_logic lab=vssa}
T {matches M14} 2650 -140 0 0 0.2 0.2 {}
T {OUTPUT BUFFER} 1200 60 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 160 0 0 {name=M19
L=0.15
W=2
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
N 1320 190 1320 210 {lab=out}
C {devices/lab_pin.sym} 1320 210 0 1 {name=l111 sig_type=std_logic lab=out}
N 1280 160 1260 160 {lab=qb}
C {devices/lab_pin.sym} 1260 160 0 0 {name=l112 sig_type=std_logic lab=qb}
N 1320 130 1320 110 {lab=vdda}
C {devices/lab_pin.sym} 1320 110 0 1 {name=l113 sig_type=std_logic lab=vdda}
N 1320 160 1340 160 {lab=vdda}
C {devices/lab_pin.sym} 1340 160 0 1 {name=l114 sig_type=std_logic lab=vdda}
T {W 2: drives the kit buffer, p twice n} 1350 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 300 0 0 {name=M20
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
N 1320 270 1320 250 {lab=out}
C {devices/lab_pin.sym} 1320 250 0 1 {name=l115 sig_type=std_logic lab=out}
N 1280 300 1260 300 {lab=qb}
C {devices/lab_pin.sym} 1260 300 0 0 {name=l116 sig_type=std_logic lab=qb}
N 1320 330 1320 350 {lab=vssa}
C {devices/lab_pin.sym} 1320 350 0 1 {name=l117 sig_type=std_logic lab=vssa}
N 1320 300 1340 300 {lab=vssa}
C {devices/lab_pin.sym} 1340 300 0 1 {name=l118 sig_type=std_logic lab=vssa}
T {W 1: half of M19 for equal edges} 1350 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 160 0 0 {name=M21
L=0.15
W=2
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
N 1720 190 1720 210 {lab=dum}
C {devices/lab_pin.sym} 1720 210 0 1 {name=l119 sig_type=std_logic lab=dum}
N 1680 160 1660 160 {lab=q}
C {devices/lab_pin.sym} 1660 160 0 0 {name=l120 sig_type=std_logic lab=q}
N 1720 130 1720 110 {lab=vdda}
C {devices/lab_pin.sym} 1720 110 0 1 {name=l121 sig_type=std_logic lab=vdda}
N 1720 160 1740 160 {lab=vdda}
C {devices/lab_pin.sym} 1740 160 0 1 {name=l122 sig_type=std_logic lab=vdda}
T {matches M19, equal load on q and qb} 1750 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 300 0 0 {name=M22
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
N 1720 270 1720 250 {lab=dum}
C {devices/lab_pin.sym} 1720 250 0 1 {name=l123 sig_type=std_logic lab=dum}
N 1680 300 1660 300 {lab=q}
C {devices/lab_pin.sym} 1660 300 0 0 {name=l124 sig_type=std_logic lab=q}
N 1720 330 1720 350 {lab=vssa}
C {devices/lab_pin.sym} 1720 350 0 1 {name=l125 sig_type=std_logic lab=vssa}
N 1720 300 1740 300 {lab=vssa}
C {devices/lab_pin.sym} 1740 300 0 1 {name=l126 sig_type=std_logic lab=vssa}

T {matches M20} 1750 320 0 0 0.2 0.2 {}