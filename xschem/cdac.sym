v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -20 100 -20 {}
L 4 100 -20 100 320 {}
L 4 100 320 -100 320 {}
L 4 -100 320 -100 -20 {}
L 4 -120 0 -100 0 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=b9 dir=in}
T {b9} -95 -6 0 0 0.2 0.2 {}
L 4 -120 20 -100 20 {}
B 5 -122.5 17.5 -117.5 22.5 {name=b8 dir=in}
T {b8} -95 14 0 0 0.2 0.2 {}
L 4 -120 40 -100 40 {}
B 5 -122.5 37.5 -117.5 42.5 {name=b7 dir=in}
T {b7} -95 34 0 0 0.2 0.2 {}
L 4 -120 60 -100 60 {}
B 5 -122.5 57.5 -117.5 62.5 {name=b6 dir=in}
T {b6} -95 54 0 0 0.2 0.2 {}
L 4 -120 80 -100 80 {}
B 5 -122.5 77.5 -117.5 82.5 {name=b5 dir=in}
T {b5} -95 74 0 0 0.2 0.2 {}
L 4 -120 100 -100 100 {}
B 5 -122.5 97.5 -117.5 102.5 {name=b4 dir=in}
T {b4} -95 94 0 0 0.2 0.2 {}
L 4 -120 120 -100 120 {}
B 5 -122.5 117.5 -117.5 122.5 {name=b3 dir=in}
T {b3} -95 114 0 0 0.2 0.2 {}
L 4 -120 140 -100 140 {}
B 5 -122.5 137.5 -117.5 142.5 {name=b2 dir=in}
T {b2} -95 134 0 0 0.2 0.2 {}
L 4 -120 160 -100 160 {}
B 5 -122.5 157.5 -117.5 162.5 {name=b1 dir=in}
T {b1} -95 154 0 0 0.2 0.2 {}
L 4 -120 180 -100 180 {}
B 5 -122.5 177.5 -117.5 182.5 {name=b0 dir=in}
T {b0} -95 174 0 0 0.2 0.2 {}
L 4 -120 200 -100 200 {}
B 5 -122.5 197.5 -117.5 202.5 {name=bd dir=in}
T {bd} -95 194 0 0 0.2 0.2 {}
L 4 100 220 120 220 {}
B 5 117.5 217.5 122.5 222.5 {name=top dir=inout}
T {top} 95 214 0 1 0.2 0.2 {}
L 4 -120 240 -100 240 {}
B 5 -122.5 237.5 -117.5 242.5 {name=vcm dir=in}
T {vcm} -95 234 0 0 0.2 0.2 {}
L 4 -120 260 -100 260 {}
B 5 -122.5 257.5 -117.5 262.5 {name=trk_e dir=in}
T {trk_e} -95 254 0 0 0.2 0.2 {}
L 4 -120 280 -100 280 {}
B 5 -122.5 277.5 -117.5 282.5 {name=vdda dir=inout}
T {vdda} -95 274 0 0 0.2 0.2 {}
L 4 -120 300 -100 300 {}
B 5 -122.5 297.5 -117.5 302.5 {name=vssa dir=inout}
T {vssa} -95 294 0 0 0.2 0.2 {}
T {@symname} 0 -40 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 330 0 0 0.25 0.25 {hcenter=true}
