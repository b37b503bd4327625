v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -2100 -700 0 0 {name=p1 lab=vin}
C {iopin.sym} -2100 -660 0 0 {name=p2 lab=b9}
C {iopin.sym} -2100 -620 0 0 {name=p3 lab=b8}
C {iopin.sym} -2100 -580 0 0 {name=p4 lab=b7}
C {iopin.sym} -2100 -540 0 0 {name=p5 lab=b6}
C {iopin.sym} -2100 -500 0 0 {name=p6 lab=b5}
C {iopin.sym} -2100 -460 0 0 {name=p7 lab=b4}
C {iopin.sym} -2100 -420 0 0 {name=p8 lab=b3}
C {iopin.sym} -2100 -380 0 0 {name=p9 lab=b2}
C {iopin.sym} -2100 -340 0 0 {name=p10 lab=b1}
C {iopin.sym} -2100 -300 0 0 {name=p11 lab=b0}
C {iopin.sym} -2100 -260 0 0 {name=p12 lab=bd}
C {ipin.sym} -2100 -220 0 0 {name=p13 lab=trk}
C {ipin.sym} -2100 -180 0 0 {name=p15 lab=hold}
C {iopin.sym} -2100 -140 0 0 {name=p16 lab=pwell}
C {iopin.sym} -2100 -100 0 0 {name=p17 lab=vdda}
C {iopin.sym} -2100 -60 0 0 {name=p18 lab=vssa}
T {PHASE BUFFERS} -1850 -820 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -1800 -700 0 0 {name=MPhold1 W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1780 -730 0 1 {name=l1 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -1780 -670 0 1 {name=l2 sig_type=std_logic lab=hold_n}
C {lab_pin.sym} -1820 -700 0 0 {name=l3 sig_type=std_logic lab=hold}
C {lab_pin.sym} -1780 -700 0 1 {name=l4 sig_type=std_logic lab=vdda}
T {W 2: twice n for equal edges} -1730 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1800 -550 0 0 {name=MNhold1 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1780 -580 0 1 {name=l5 sig_type=std_logic lab=hold_n}
C {lab_pin.sym} -1780 -520 0 1 {name=l6 sig_type=std_logic lab=vssa}
C {lab_pin.sym} -1820 -550 0 0 {name=l7 sig_type=std_logic lab=hold}
C {lab_pin.sym} -1780 -550 0 1 {name=l8 sig_type=std_logic lab=vssa}
T {W 1: drives the hold_l stage and MPinit} -1730 -570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1800 -400 0 0 {name=MPhold2 W=4 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1780 -430 0 1 {name=l9 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -1780 -370 0 1 {name=l10 sig_type=std_logic lab=hold_l}
C {lab_pin.sym} -1820 -400 0 0 {name=l11 sig_type=std_logic lab=hold_n}
C {lab_pin.sym} -1780 -400 0 1 {name=l12 sig_type=std_logic lab=vdda}
T {W 4: twice n} -1730 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1800 -250 0 0 {name=MNhold2 W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1780 -280 0 1 {name=l13 sig_type=std_logic lab=hold_l}
C {lab_pin.sym} -1780 -220 0 1 {name=l14 sig_type=std_logic lab=vssa}
C {lab_pin.sym} -1820 -250 0 0 {name=l15 sig_type=std_logic lab=hold_n}
C {lab_pin.sym} -1780 -250 0 1 {name=l16 sig_type=std_logic lab=vssa}
T {W 2: hold_l drives both grounds} -1730 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1800 -100 0 0 {name=MPkick W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1780 -130 0 1 {name=l17 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -1780 -70 0 1 {name=l18 sig_type=std_logic lab=kick}
C {lab_pin.sym} -1820 -100 0 0 {name=l19 sig_type=std_logic lab=trk}
C {lab_pin.sym} -1780 -100 0 1 {name=l20 sig_type=std_logic lab=vdda}
T {W 2: kick edge well inside the latch delay} -1730 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1800 50 0 0 {name=MNkick W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1780 20 0 1 {name=l21 sig_type=std_logic lab=kick}
C {lab_pin.sym} -1780 80 0 1 {name=l22 sig_type=std_logic lab=vssa}
C {lab_pin.sym} -1820 50 0 0 {name=l23 sig_type=std_logic lab=trk}
C {lab_pin.sym} -1780 50 0 1 {name=l24 sig_type=std_logic lab=vssa}
T {W 1: about 90 fF of kick and wiring} -1730 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1800 200 0 0 {name=MPong W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1780 170 0 1 {name=l193 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -1780 230 0 1 {name=l194 sig_type=std_logic lab=on_g}
C {lab_pin.sym} -1820 200 0 0 {name=l195 sig_type=std_logic lab=kick}
C {lab_pin.sym} -1780 200 0 1 {name=l196 sig_type=std_logic lab=vdda}
T {W 2: on_g must rise before the kick loses to MPpgup} -1730 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1800 350 0 0 {name=MNong W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1780 320 0 1 {name=l197 sig_type=std_logic lab=on_g}
C {lab_pin.sym} -1780 380 0 1 {name=l198 sig_type=std_logic lab=cbot}
C {lab_pin.sym} -1820 350 0 0 {name=l199 sig_type=std_logic lab=kick}
C {lab_pin.sym} -1780 350 0 1 {name=l200 sig_type=std_logic lab=pwell}
T {to cbot: on_g stays within vdda of pgq as trk falls} -1730 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1800 500 0 0 {name=MPinitg W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1780 470 0 1 {name=l201 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -1780 530 0 1 {name=l202 sig_type=std_logic lab=init_g}
C {lab_pin.sym} -1820 500 0 0 {name=l203 sig_type=std_logic lab=hold_l}
C {lab_pin.sym} -1780 500 0 1 {name=l204 sig_type=std_logic lab=vdda}
T {minimum: small overlap, so init_g stays near vdda as hold_l rises} -1730 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1800 650 0 0 {name=MNinitg W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1780 620 0 1 {name=l205 sig_type=std_logic lab=init_g}
C {lab_pin.sym} -1780 680 0 1 {name=l206 sig_type=std_logic lab=cbot}
C {lab_pin.sym} -1820 650 0 0 {name=l207 sig_type=std_logic lab=hold_l}
C {lab_pin.sym} -1780 650 0 1 {name=l208 sig_type=std_logic lab=pwell}
T {to cbot: init_g follows cbot down as hold rises} -1730 630 0 0 0.2 0.2 {}
T {TRACKING WINDOW AND GAP} -1350 -820 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -1300 -700 0 0 {name=MPwin1 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1280 -730 0 1 {name=l25 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -1280 -670 0 1 {name=l26 sig_type=std_logic lab=win_s}
C {lab_pin.sym} -1320 -700 0 0 {name=l27 sig_type=std_logic lab=hold}
C {lab_pin.sym} -1280 -700 0 1 {name=l28 sig_type=std_logic lab=vdda}
T {W 1: series p doubled} -1230 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1300 -580 0 0 {name=MPwin2 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1280 -610 0 1 {name=l29 sig_type=std_logic lab=win_s}
C {lab_pin.sym} -1280 -550 0 1 {name=l30 sig_type=std_logic lab=win}
C {lab_pin.sym} -1320 -580 0 0 {name=l31 sig_type=std_logic lab=win_b}
C {lab_pin.sym} -1280 -580 0 1 {name=l32 sig_type=std_logic lab=vdda}
T {W 1: series p doubled} -1230 -600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1300 -460 0 0 {name=MNwin1 W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1280 -490 0 1 {name=l33 sig_type=std_logic lab=win}
C {lab_pin.sym} -1280 -430 0 1 {name=l34 sig_type=std_logic lab=vssa}
C {lab_pin.sym} -1320 -460 0 0 {name=l35 sig_type=std_logic lab=hold}
C {lab_pin.sym} -1280 -460 0 1 {name=l36 sig_type=std_logic lab=vssa}
T {minimum: win falls as hold rises} -1230 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1300 -340 0 0 {name=MNwin2 W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1280 -370 0 1 {name=l37 sig_type=std_logic lab=win}
C {lab_pin.sym} -1280 -310 0 1 {name=l38 sig_type=std_logic lab=vssa}
C {lab_pin.sym} -1320 -340 0 0 {name=l39 sig_type=std_logic lab=win_b}
C {lab_pin.sym} -1280 -340 0 1 {name=l40 sig_type=std_logic lab=vssa}
T {minimum} -1230 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1300 -220 0 0 {name=MPwinb1 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1280 -250 0 1 {name=l41 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -1280 -190 0 1 {name=l42 sig_type=std_logic lab=winb_s}
C {lab_pin.sym} -1320 -220 0 0 {name=l43 sig_type=std_logic lab=trk}
C {lab_pin.sym} -1280 -220 0 1 {name=l44 sig_type=std_logic lab=vdda}
T {W 1: series p doubled} -1230 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1300 -100 0 0 {name=MPwinb2 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1280 -130 0 1 {name=l45 sig_type=std_logic lab=winb_s}
C {lab_pin.sym} -1280 -70 0 1 {name=l46 sig_type=std_logic lab=win_b}
C {lab_pin.sym} -1320 -100 0 0 {name=l47 sig_type=std_logic lab=win}
C {lab_pin.sym} -1280 -100 0 1 {name=l48 sig_type=std_logic lab=vdda}
T {W 1: series p doubled} -1230 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1300 20 0 0 {name=MNwinb1 W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1280 -10 0 1 {name=l49 sig_type=std_logic lab=win_b}
C {lab_pin.sym} -1280 50 0 1 {name=l50 sig_type=std_logic lab=vssa}
C {lab_pin.sym} -1320 20 0 0 {name=l51 sig_type=std_logic lab=trk}
C {lab_pin.sym} -1280 20 0 1 {name=l52 sig_type=std_logic lab=vssa}
T {minimum: trk sets the window} -1230 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1300 140 0 0 {name=MNwinb2 W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1280 110 0 1 {name=l53 sig_type=std_logic lab=win_b}
C {lab_pin.sym} -1280 170 0 1 {name=l54 sig_type=std_logic lab=vssa}
C {lab_pin.sym} -1320 140 0 0 {name=l55 sig_type=std_logic lab=win}
C {lab_pin.sym} -1280 140 0 1 {name=l56 sig_type=std_logic lab=vssa}
T {minimum} -1230 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1300 260 0 0 {name=MPgap1 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1280 230 0 1 {name=l57 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -1280 290 0 1 {name=l58 sig_type=std_logic lab=gap_s}
C {lab_pin.sym} -1320 260 0 0 {name=l59 sig_type=std_logic lab=trk}
C {lab_pin.sym} -1280 260 0 1 {name=l60 sig_type=std_logic lab=vdda}
T {W 1: series p doubled} -1230 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1300 380 0 0 {name=MPgap2 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1280 350 0 1 {name=l61 sig_type=std_logic lab=gap_s}
C {lab_pin.sym} -1280 410 0 1 {name=l62 sig_type=std_logic lab=gap}
C {lab_pin.sym} -1320 380 0 0 {name=l63 sig_type=std_logic lab=win_b}
C {lab_pin.sym} -1280 380 0 1 {name=l64 sig_type=std_logic lab=vdda}
T {W 1: series p doubled} -1230 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1300 500 0 0 {name=MNgap1 W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1280 470 0 1 {name=l65 sig_type=std_logic lab=gap}
C {lab_pin.sym} -1280 530 0 1 {name=l66 sig_type=std_logic lab=vssa}
C {lab_pin.sym} -1320 500 0 0 {name=l67 sig_type=std_logic lab=trk}
C {lab_pin.sym} -1280 500 0 1 {name=l68 sig_type=std_logic lab=vssa}
T {minimum} -1230 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1300 620 0 0 {name=MNgap2 W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1280 590 0 1 {name=l69 sig_type=std_logic lab=gap}
C {lab_pin.sym} -1280 650 0 1 {name=l70 sig_type=std_logic lab=vssa}
C {lab_pin.sym} -1320 620 0 0 {name=l71 sig_type=std_logic lab=win_b}
C {lab_pin.sym} -1280 620 0 1 {name=l72 sig_type=std_logic lab=vssa}
T {minimum} -1230 600 0 0 0.2 0.2 {}
T {BOOT CAPACITOR, CHARGE PATH AND GAP RETURN} -850 -820 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -800 -700 0 0 {name=Cboot1 model=cap_mim_m3_1 W=17.3 L=17.3 MF=1 spiceprefix=X}
C {lab_pin.sym} -800 -730 0 0 {name=l73 sig_type=std_logic lab=ctop}
C {lab_pin.sym} -800 -670 0 0 {name=l74 sig_type=std_logic lab=cbot}
T {Cb, 2 x 17.3 x 17.3 um, about 1.2 pF} -770 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -800 -560 0 0 {name=Cboot2 model=cap_mim_m3_1 W=17.3 L=17.3 MF=1 spiceprefix=X}
C {lab_pin.sym} -800 -590 0 0 {name=l75 sig_type=std_logic lab=ctop}
C {lab_pin.sym} -800 -530 0 0 {name=l76 sig_type=std_logic lab=cbot}
C {sky130_fd_pr/pfet_01v8.sym} -800 -420 0 0 {name=MPcharge W=0.42 L=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -780 -450 0 1 {name=l77 sig_type=std_logic lab=ctop}
C {lab_pin.sym} -780 -390 0 1 {name=l78 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -820 -420 0 0 {name=l79 sig_type=std_logic lab=gate}
C {lab_pin.sym} -780 -420 0 1 {name=l80 sig_type=std_logic lab=ctop}
T {long: recharges Cb in hold, leaks little while gate lags ctop} -730 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -800 -280 0 0 {name=MPcbot W=6 L=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -780 -310 0 1 {name=l81 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -780 -250 0 1 {name=l82 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -820 -280 0 0 {name=l83 sig_type=std_logic lab=cbot}
C {lab_pin.sym} -780 -280 0 1 {name=l84 sig_type=std_logic lab=vdda}
T {inverted near 0 V: holds cbot while the ramp starts} -730 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -800 -140 0 0 {name=MNbotgnd W=4 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -780 -170 0 1 {name=l85 sig_type=std_logic lab=cbot}
C {lab_pin.sym} -780 -110 0 1 {name=l86 sig_type=std_logic lab=vssa}
C {lab_pin.sym} -820 -140 0 0 {name=l87 sig_type=std_logic lab=hold_l}
C {lab_pin.sym} -780 -140 0 1 {name=l88 sig_type=std_logic lab=vssa}
T {W 4: cbot and pwell below 0.1 V before drv_en} -730 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -800 0 0 0 {name=MNbotin W=4 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -780 -30 0 1 {name=l89 sig_type=std_logic lab=vin}
C {lab_pin.sym} -780 30 0 1 {name=l90 sig_type=std_logic lab=cbot}
C {lab_pin.sym} -820 0 0 0 {name=l91 sig_type=std_logic lab=gate}
C {lab_pin.sym} -780 0 0 1 {name=l92 sig_type=std_logic lab=pwell}
T {follower on gate: cbot rises with the ramp} -730 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -800 140 0 0 {name=MNret W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -780 110 0 1 {name=l93 sig_type=std_logic lab=vin}
C {lab_pin.sym} -780 170 0 1 {name=l94 sig_type=std_logic lab=cbot}
C {lab_pin.sym} -820 140 0 0 {name=l95 sig_type=std_logic lab=gap}
C {lab_pin.sym} -780 140 0 1 {name=l96 sig_type=std_logic lab=pwell}
T {W 2: returns the gate charge to vin at low vin} -730 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -800 280 0 0 {name=MPret1 W=4 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -780 250 0 1 {name=l97 sig_type=std_logic lab=vin}
C {lab_pin.sym} -780 310 0 1 {name=l98 sig_type=std_logic lab=ret_p}
C {lab_pin.sym} -820 280 0 0 {name=l99 sig_type=std_logic lab=win_b}
C {lab_pin.sym} -780 280 0 1 {name=l100 sig_type=std_logic lab=vdda}
T {W 4: p half for high vin, holds ret_p at vin in track} -730 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -800 420 0 0 {name=MPret2 W=4 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -780 390 0 1 {name=l101 sig_type=std_logic lab=ret_p}
C {lab_pin.sym} -780 450 0 1 {name=l102 sig_type=std_logic lab=cbot}
C {lab_pin.sym} -820 420 0 0 {name=l103 sig_type=std_logic lab=trk}
C {lab_pin.sym} -780 420 0 1 {name=l104 sig_type=std_logic lab=vdda}
T {W 4: on only after trk falls} -730 400 0 0 0.2 0.2 {}
T {FLOATING LATCH, RAMP AND DISCHARGE} -350 -820 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 -700 0 0 {name=Ckick model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {lab_pin.sym} -300 -730 0 0 {name=l105 sig_type=std_logic lab=kick}
C {lab_pin.sym} -300 -670 0 0 {name=l106 sig_type=std_logic lab=pgate}
T {11 x 11 um, about 250 fF: a 10 x 10 um kick loses the gap flip at ss, 1.6 V, -20 C with the MIM at its low corner} -270 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} -300 -550 0 0 {name=MPpgup W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} -280 -580 0 1 {name=l107 sig_type=std_logic lab=ctop}
C {lab_pin.sym} -280 -520 0 1 {name=l108 sig_type=std_logic lab=pgate}
C {lab_pin.sym} -320 -550 0 0 {name=l109 sig_type=std_logic lab=pgq}
C {lab_pin.sym} -280 -550 0 1 {name=l110 sig_type=std_logic lab=ctop}
T {hvt W 1: weak keeper, MPinit helps pgate follow ctop down in hold} -230 -570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 -400 0 0 {name=MNpgdn W=0.42 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -430 0 1 {name=l111 sig_type=std_logic lab=pgate}
C {lab_pin.sym} -280 -370 0 1 {name=l112 sig_type=std_logic lab=cbot}
C {lab_pin.sym} -320 -400 0 0 {name=l113 sig_type=std_logic lab=pgq}
C {lab_pin.sym} -280 -400 0 1 {name=l114 sig_type=std_logic lab=pwell}
T {L 0.5: weak, so the kick lifts pgate} -230 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} -300 -250 0 0 {name=MPpgq W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} -280 -280 0 1 {name=l115 sig_type=std_logic lab=ctop}
C {lab_pin.sym} -280 -220 0 1 {name=l116 sig_type=std_logic lab=pgq}
C {lab_pin.sym} -320 -250 0 0 {name=l117 sig_type=std_logic lab=pgate}
C {lab_pin.sym} -280 -250 0 1 {name=l118 sig_type=std_logic lab=ctop}
T {hvt: carries vdda in hold, leaks little} -230 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 -100 0 0 {name=MNpgq W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -130 0 1 {name=l119 sig_type=std_logic lab=pgq}
C {lab_pin.sym} -280 -70 0 1 {name=l120 sig_type=std_logic lab=cbot}
C {lab_pin.sym} -320 -100 0 0 {name=l121 sig_type=std_logic lab=pgate}
C {lab_pin.sym} -280 -100 0 1 {name=l122 sig_type=std_logic lab=pwell}
T {minimum: pgq is small and fast} -230 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 50 0 0 {name=MNon W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 20 0 1 {name=l123 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -280 80 0 1 {name=l124 sig_type=std_logic lab=pgq}
C {lab_pin.sym} -320 50 0 0 {name=l125 sig_type=std_logic lab=on_g}
C {lab_pin.sym} -280 50 0 1 {name=l126 sig_type=std_logic lab=pwell}
T {W 2: lifts pgq as on_g rises, off while pgq is above vdda} -230 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 200 0 0 {name=MPinit W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 170 0 1 {name=l127 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -280 230 0 1 {name=l128 sig_type=std_logic lab=pgate}
C {lab_pin.sym} -320 200 0 0 {name=l129 sig_type=std_logic lab=init_g}
C {lab_pin.sym} -280 200 0 1 {name=l130 sig_type=std_logic lab=ctop}
T {W 2: beats MNpgdn, and pulls pgate toward vdda as hold grounds cbot} -230 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 350 0 0 {name=MPramp W=0.42 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 320 0 1 {name=l131 sig_type=std_logic lab=ctop}
C {lab_pin.sym} -280 380 0 1 {name=l132 sig_type=std_logic lab=gate}
C {lab_pin.sym} -320 350 0 0 {name=l133 sig_type=std_logic lab=pgate}
C {lab_pin.sym} -280 350 0 1 {name=l134 sig_type=std_logic lab=ctop}
T {L 1: slow enough for top to follow through its switch, fast enough to leave vcm time to settle} -230 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 500 0 0 {name=MNdis W=1.5 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 470 0 1 {name=l135 sig_type=std_logic lab=gate}
C {lab_pin.sym} -280 530 0 1 {name=l136 sig_type=std_logic lab=cbot}
C {lab_pin.sym} -320 500 0 0 {name=l137 sig_type=std_logic lab=pgate}
C {lab_pin.sym} -280 500 0 1 {name=l138 sig_type=std_logic lab=pwell}
T {W 1.5: gate to cbot within 1 ns, then to vssa in hold} -230 480 0 0 0.2 0.2 {}
T {P-WELL SWITCHES} 150 -820 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -700 0 0 {name=MNtie W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -730 0 1 {name=l141 sig_type=std_logic lab=pwell}
C {lab_pin.sym} 220 -670 0 1 {name=l142 sig_type=std_logic lab=cbot}
C {lab_pin.sym} 180 -700 0 0 {name=l143 sig_type=std_logic lab=ctop}
C {lab_pin.sym} 220 -700 0 1 {name=l144 sig_type=std_logic lab=pwell}
T {gate on ctop: ties pwell to cbot in every phase, with vdda of drive} 270 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -550 0 0 {name=MNground W=4 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -580 0 1 {name=l145 sig_type=std_logic lab=pwell}
C {lab_pin.sym} 220 -520 0 1 {name=l146 sig_type=std_logic lab=cbot}
C {lab_pin.sym} 180 -550 0 0 {name=l147 sig_type=std_logic lab=hold_l}
C {lab_pin.sym} 220 -550 0 1 {name=l148 sig_type=std_logic lab=vssa}
T {to cbot: pwell follows cbot down and never leads it} 270 -570 0 0 0.2 0.2 {}
T {FINGERS, ONE PER BOTTOM PLATE} 650 -820 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -700 0 0 {name=MNf9 W=17 L=0.15 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -730 0 1 {name=l149 sig_type=std_logic lab=b9}
C {lab_pin.sym} 720 -670 0 1 {name=l150 sig_type=std_logic lab=vin}
C {lab_pin.sym} 680 -700 0 0 {name=l151 sig_type=std_logic lab=gate}
C {lab_pin.sym} 720 -700 0 1 {name=l152 sig_type=std_logic lab=pwell}
T {512 units: 0.27 ns at ss_cold, no wider, because gate load costs boost} 770 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -570 0 0 {name=MNf8 W=8.5 L=0.15 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -600 0 1 {name=l153 sig_type=std_logic lab=b8}
C {lab_pin.sym} 720 -540 0 1 {name=l154 sig_type=std_logic lab=vin}
C {lab_pin.sym} 680 -570 0 0 {name=l155 sig_type=std_logic lab=gate}
C {lab_pin.sym} 720 -570 0 1 {name=l156 sig_type=std_logic lab=pwell}
T {W scales with C} 770 -590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -440 0 0 {name=MNf7 W=4.25 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -470 0 1 {name=l157 sig_type=std_logic lab=b7}
C {lab_pin.sym} 720 -410 0 1 {name=l158 sig_type=std_logic lab=vin}
C {lab_pin.sym} 680 -440 0 0 {name=l159 sig_type=std_logic lab=gate}
C {lab_pin.sym} 720 -440 0 1 {name=l160 sig_type=std_logic lab=pwell}
C {sky130_fd_pr/nfet_01v8.sym} 700 -310 0 0 {name=MNf6 W=2.125 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -340 0 1 {name=l161 sig_type=std_logic lab=b6}
C {lab_pin.sym} 720 -280 0 1 {name=l162 sig_type=std_logic lab=vin}
C {lab_pin.sym} 680 -310 0 0 {name=l163 sig_type=std_logic lab=gate}
C {lab_pin.sym} 720 -310 0 1 {name=l164 sig_type=std_logic lab=pwell}
C {sky130_fd_pr/nfet_01v8.sym} 700 -180 0 0 {name=MNf5 W=1.065 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -210 0 1 {name=l165 sig_type=std_logic lab=b5}
C {lab_pin.sym} 720 -150 0 1 {name=l166 sig_type=std_logic lab=vin}
C {lab_pin.sym} 680 -180 0 0 {name=l167 sig_type=std_logic lab=gate}
C {lab_pin.sym} 720 -180 0 1 {name=l168 sig_type=std_logic lab=pwell}
C {sky130_fd_pr/nfet_01v8.sym} 700 -50 0 0 {name=MNf4 W=0.53 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -80 0 1 {name=l169 sig_type=std_logic lab=b4}
C {lab_pin.sym} 720 -20 0 1 {name=l170 sig_type=std_logic lab=vin}
C {lab_pin.sym} 680 -50 0 0 {name=l171 sig_type=std_logic lab=gate}
C {lab_pin.sym} 720 -50 0 1 {name=l172 sig_type=std_logic lab=pwell}
C {sky130_fd_pr/nfet_01v8.sym} 700 80 0 0 {name=MNf3 W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 50 0 1 {name=l173 sig_type=std_logic lab=b3}
C {lab_pin.sym} 720 110 0 1 {name=l174 sig_type=std_logic lab=vin}
C {lab_pin.sym} 680 80 0 0 {name=l175 sig_type=std_logic lab=gate}
C {lab_pin.sym} 720 80 0 1 {name=l176 sig_type=std_logic lab=pwell}
T {minimum width from here down} 770 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 210 0 0 {name=MNf2 W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 180 0 1 {name=l177 sig_type=std_logic lab=b2}
C {lab_pin.sym} 720 240 0 1 {name=l178 sig_type=std_logic lab=vin}
C {lab_pin.sym} 680 210 0 0 {name=l179 sig_type=std_logic lab=gate}
C {lab_pin.sym} 720 210 0 1 {name=l180 sig_type=std_logic lab=pwell}
C {sky130_fd_pr/nfet_01v8.sym} 700 340 0 0 {name=MNf1 W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 310 0 1 {name=l181 sig_type=std_logic lab=b1}
C {lab_pin.sym} 720 370 0 1 {name=l182 sig_type=std_logic lab=vin}
C {lab_pin.sym} 680 340 0 0 {name=l183 sig_type=std_logic lab=gate}
C {lab_pin.sym} 720 340 0 1 {name=l184 sig_type=std_logic lab=pwell}
C {sky130_fd_pr/nfet_01v8.sym} 700 470 0 0 {name=MNf0 W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 440 0 1 {name=l185 sig_type=std_logic lab=b0}
C {lab_pin.sym} 720 500 0 1 {name=l186 sig_type=std_logic lab=vin}
C {lab_pin.sym} 680 470 0 0 {name=l187 sig_type=std_logic lab=gate}
C {lab_pin.sym} 720 470 0 1 {name=l188 sig_type=std_logic lab=pwell}
C {sky130_fd_pr/nfet_01v8.sym} 700 600 0 0 {name=MNfd W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 570 0 1 {name=l189 sig_type=std_logic lab=bd}
C {lab_pin.sym} 720 630 0 1 {name=l190 sig_type=std_logic lab=vin}
C {lab_pin.sym} 680 600 0 0 {name=l191 sig_type=std_logic lab=gate}
C {lab_pin.sym} 720 600 0 1 {name=l192 sig_type=std_logic lab=pwell}
T {dummy plate} 770 580 0 0 0.2 0.2 {}
