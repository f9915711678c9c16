v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -160 100 -160 {}
L 4 100 -160 100 160 {}
L 4 100 160 -100 160 {}
L 4 -100 160 -100 -160 {}
L 7 0 -180 0 -160 {}
L 7 -120 -120 -100 -120 {}
L 7 -120 -80 -100 -80 {}
L 7 -120 -40 -100 -40 {}
L 7 -120 0 -100 0 {}
L 7 -120 40 -100 40 {}
L 7 -120 80 -100 80 {}
L 7 -120 120 -100 120 {}
L 7 100 -20 120 -20 {}
L 7 100 20 120 20 {}
L 7 0 160 0 180 {}
L 7 100 60 120 60 {}
L 7 100 100 120 100 {}
B 5 -2.5 -182.5 2.5 -177.5 {name=vdd dir=inout}
B 5 -122.5 -122.5 -117.5 -117.5 {name=vbias dir=inout}
B 5 -122.5 -82.5 -117.5 -77.5 {name=rf1 dir=in}
B 5 -122.5 -42.5 -117.5 -37.5 {name=rf2 dir=in}
B 5 -122.5 -2.5 -117.5 2.5 {name=lop1 dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=lon1 dir=in}
B 5 -122.5 77.5 -117.5 82.5 {name=lop2 dir=in}
B 5 -122.5 117.5 -117.5 122.5 {name=lon2 dir=in}
B 5 117.5 -22.5 122.5 -17.5 {name=outp dir=out}
B 5 117.5 17.5 122.5 22.5 {name=outn dir=out}
B 5 -2.5 177.5 2.5 182.5 {name=gnd dir=inout}
B 5 117.5 57.5 122.5 62.5 {name=ref1 dir=in}
B 5 117.5 97.5 122.5 102.5 {name=ref2 dir=in}
T {vdd} -10 -156 0 0 0.2 0.2 {}
T {vbias} -95 -126 0 0 0.2 0.2 {}
T {rf1} -95 -86 0 0 0.2 0.2 {}
T {rf2} -95 -46 0 0 0.2 0.2 {}
T {lop1} -95 -6 0 0 0.2 0.2 {}
T {lon1} -95 34 0 0 0.2 0.2 {}
T {lop2} -95 74 0 0 0.2 0.2 {}
T {lon2} -95 114 0 0 0.2 0.2 {}
T {outp} 95 -26 0 1 0.2 0.2 {}
T {outn} 95 14 0 1 0.2 0.2 {}
T {gnd} -10 144 0 0 0.2 0.2 {}
T {ref1} 95 56 0 1 0.2 0.2 {}
T {ref2} 95 96 0 1 0.2 0.2 {}
T {@symname} 0 -10 0 0 0.3 0.3 {hcenter=true}
T {@name} 105 -180 0 0 0.2 0.2 {}
