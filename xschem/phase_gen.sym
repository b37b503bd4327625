v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -80 80 -80 80 80 -80 80 -80 -80 {}
L 7 -100 -60 -80 -60 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=clk dir=in}
T {clk} -75 -66 0 0 0.2 0.2 {}
L 7 -100 -40 -80 -40 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=sample dir=in}
T {sample} -75 -46 0 0 0.2 0.2 {}
L 7 -100 -20 -80 -20 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=park dir=in}
T {park} -75 -26 0 0 0.2 0.2 {}
L 7 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=cmp_en dir=in}
T {cmp_en} -75 -6 0 0 0.2 0.2 {}
L 7 80 -60 100 -60 {}
B 5 97.5 -62.5 102.5 -57.5 {name=trk_e dir=out}
T {trk_e} 75 -66 0 1 0.2 0.2 {}
L 7 80 -40 100 -40 {}
B 5 97.5 -42.5 102.5 -37.5 {name=trk dir=out}
T {trk} 75 -46 0 1 0.2 0.2 {}
L 7 80 -20 100 -20 {}
B 5 97.5 -22.5 102.5 -17.5 {name=hold dir=out}
T {hold} 75 -26 0 1 0.2 0.2 {}
L 7 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=drv_en dir=out}
T {drv_en} 75 -6 0 1 0.2 0.2 {}
L 7 80 20 100 20 {}
B 5 97.5 17.5 102.5 22.5 {name=park_d dir=out}
T {park_d} 75 14 0 1 0.2 0.2 {}
L 7 80 40 100 40 {}
B 5 97.5 37.5 102.5 42.5 {name=cmp_clk dir=out}
T {cmp_clk} 75 34 0 1 0.2 0.2 {}
L 7 0 -100 0 -80 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdda dir=inout}
T {vdda} 5 -78 0 0 0.2 0.2 {}
L 7 0 80 0 100 {}
B 5 -2.5 97.5 2.5 102.5 {name=vssa dir=inout}
T {vssa} 5 64 0 0 0.2 0.2 {}
T {phase_gen} -70 85 0 0 0.25 0.25 {}
T {@name} -70 -105 0 0 0.25 0.25 {}
