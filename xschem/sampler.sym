v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -130 100 -130 {}
L 4 100 -130 100 130 {}
L 4 100 130 -100 130 {}
L 4 -100 130 -100 -130 {}
L 4 -120 -110 -100 -110 {}
B 5 -122.5 -112.5 -117.5 -107.5 {name=vin dir=in}
T {vin} -95 -117 0 0 0.2 0.2 {}
L 4 120 -110 100 -110 {}
B 5 117.5 -112.5 122.5 -107.5 {name=b9 dir=inout}
T {b9} 95 -117 0 1 0.2 0.2 {}
L 4 120 -90 100 -90 {}
B 5 117.5 -92.5 122.5 -87.5 {name=b8 dir=inout}
T {b8} 95 -97 0 1 0.2 0.2 {}
L 4 120 -70 100 -70 {}
B 5 117.5 -72.5 122.5 -67.5 {name=b7 dir=inout}
T {b7} 95 -77 0 1 0.2 0.2 {}
L 4 120 -50 100 -50 {}
B 5 117.5 -52.5 122.5 -47.5 {name=b6 dir=inout}
T {b6} 95 -57 0 1 0.2 0.2 {}
L 4 120 -30 100 -30 {}
B 5 117.5 -32.5 122.5 -27.5 {name=b5 dir=inout}
T {b5} 95 -37 0 1 0.2 0.2 {}
L 4 120 -10 100 -10 {}
B 5 117.5 -12.5 122.5 -7.5 {name=b4 dir=inout}
T {b4} 95 -17 0 1 0.2 0.2 {}
L 4 120 10 100 10 {}
B 5 117.5 7.5 122.5 12.5 {name=b3 dir=inout}
T {b3} 95 3 0 1 0.2 0.2 {}
L 4 120 30 100 30 {}
B 5 117.5 27.5 122.5 32.5 {name=b2 dir=inout}
T {b2} 95 23 0 1 0.2 0.2 {}
L 4 120 50 100 50 {}
B 5 117.5 47.5 122.5 52.5 {name=b1 dir=inout}
T {b1} 95 43 0 1 0.2 0.2 {}
L 4 120 70 100 70 {}
B 5 117.5 67.5 122.5 72.5 {name=b0 dir=inout}
T {b0} 95 63 0 1 0.2 0.2 {}
L 4 120 90 100 90 {}
B 5 117.5 87.5 122.5 92.5 {name=bd dir=inout}
T {bd} 95 83 0 1 0.2 0.2 {}
L 4 -120 -90 -100 -90 {}
B 5 -122.5 -92.5 -117.5 -87.5 {name=trk dir=in}
T {trk} -95 -97 0 0 0.2 0.2 {}
L 4 -120 -70 -100 -70 {}
B 5 -122.5 -72.5 -117.5 -67.5 {name=hold dir=in}
T {hold} -95 -77 0 0 0.2 0.2 {}
L 4 120 110 100 110 {}
B 5 117.5 107.5 122.5 112.5 {name=pwell dir=inout}
T {pwell} 95 103 0 1 0.2 0.2 {}
L 4 -120 -50 -100 -50 {}
B 5 -122.5 -52.5 -117.5 -47.5 {name=vdda dir=inout}
T {vdda} -95 -57 0 0 0.2 0.2 {}
L 4 -120 -30 -100 -30 {}
B 5 -122.5 -32.5 -117.5 -27.5 {name=vssa dir=inout}
T {vssa} -95 -37 0 0 0.2 0.2 {}
T {@symname} 0 -150 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 135 0 0 0.25 0.25 {hcenter=true}
