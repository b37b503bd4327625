v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -40 80 -40 80 40 -80 40 -80 -40 {}
L 7 -100 -20 -80 -20 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=inp dir=in}
T {inp} -75 -26 0 0 0.2 0.2 {}
L 7 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=inn dir=in}
T {inn} -75 -6 0 0 0.2 0.2 {}
L 7 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=clk dir=in}
T {clk} -75 14 0 0 0.2 0.2 {}
L 7 80 -20 100 -20 {}
B 5 97.5 -22.5 102.5 -17.5 {name=out dir=out}
T {out} 75 -26 0 1 0.2 0.2 {}
L 7 0 -60 0 -40 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdda dir=inout}
T {vdda} 5 -38 0 0 0.2 0.2 {}
L 7 0 40 0 60 {}
B 5 -2.5 57.5 2.5 62.5 {name=vssa dir=inout}
T {vssa} 5 24 0 0 0.2 0.2 {}
T {comparator} -70 45 0 0 0.25 0.25 {}
T {@name} -70 -65 0 0 0.25 0.25 {}
