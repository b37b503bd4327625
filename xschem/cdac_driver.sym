v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @units=512 @symname units=@units"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -80 100 -80 {}
L 4 100 -80 100 80 {}
L 4 100 80 -100 80 {}
L 4 -100 80 -100 -80 {}
L 4 -120 -60 -100 -60 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 -20 -100 -20 {}
L 4 100 -60 120 -60 {}
L 4 -120 20 -100 20 {}
L 4 -120 40 -100 40 {}
L 4 -120 60 -100 60 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=in dir=in}
B 5 -122.5 -42.5 -117.5 -37.5 {name=en dir=in}
B 5 -122.5 -22.5 -117.5 -17.5 {name=park dir=in}
B 5 117.5 -62.5 122.5 -57.5 {name=out dir=out}
B 5 -122.5 17.5 -117.5 22.5 {name=vref dir=inout}
B 5 -122.5 37.5 -117.5 42.5 {name=vdda dir=inout}
B 5 -122.5 57.5 -117.5 62.5 {name=vssa dir=inout}
T {@symname} 0 -100 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 90 0 0 0.25 0.25 {hcenter=true}
T {units=@units} 0 0 0 0 0.2 0.2 {hcenter=true}
T {in} -95 -67 0 0 0.2 0.2 {}
T {en} -95 -47 0 0 0.2 0.2 {}
T {park} -95 -27 0 0 0.2 0.2 {}
T {out} 95 -67 0 1 0.2 0.2 {}
T {vref} -95 13 0 0 0.2 0.2 {}
T {vdda} -95 33 0 0 0.2 0.2 {}
T {vssa} -95 53 0 0 0.2 0.2 {}
