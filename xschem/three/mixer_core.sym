v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -240 100 -240 {}
L 4 100 -240 100 240 {}
L 4 100 240 -100 240 {}
L 4 -100 240 -100 -240 {}
L 7 0 -260 0 -240 {}
L 7 0 240 0 260 {}
L 7 -120 -200 -100 -200 {}
L 7 -120 -160 -100 -160 {}
L 7 -120 -120 -100 -120 {}
L 7 -120 -80 -100 -80 {}
L 7 -120 -40 -100 -40 {}
L 7 -120 0 -100 0 {}
L 7 -120 40 -100 40 {}
L 7 -120 80 -100 80 {}
L 7 -120 120 -100 120 {}
L 7 -120 160 -100 160 {}
L 7 100 -20 120 -20 {}
L 7 100 20 120 20 {}
L 7 100 60 120 60 {}
L 7 100 100 120 100 {}
L 7 100 140 120 140 {}
B 5 -2.5 -262.5 2.5 -257.5 {name=vdd dir=inout}
B 5 -122.5 -202.5 -117.5 -197.5 {name=vbias dir=inout}
B 5 -122.5 -162.5 -117.5 -157.5 {name=rf1 dir=in}
B 5 -122.5 -122.5 -117.5 -117.5 {name=rf2 dir=in}
B 5 -122.5 -82.5 -117.5 -77.5 {name=rf3 dir=in}
B 5 -122.5 -42.5 -117.5 -37.5 {name=lop1 dir=in}
B 5 -122.5 -2.5 -117.5 2.5 {name=lon1 dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=lop2 dir=in}
B 5 -122.5 77.5 -117.5 82.5 {name=lon2 dir=in}
B 5 -122.5 117.5 -117.5 122.5 {name=lop3 dir=in}
B 5 -122.5 157.5 -117.5 162.5 {name=lon3 dir=in}
B 5 117.5 -22.5 122.5 -17.5 {name=outp dir=out}
B 5 117.5 17.5 122.5 22.5 {name=outn dir=out}
B 5 117.5 57.5 122.5 62.5 {name=ref1 dir=in}
B 5 117.5 97.5 122.5 102.5 {name=ref2 dir=in}
B 5 117.5 137.5 122.5 142.5 {name=ref3 dir=in}
B 5 -2.5 257.5 2.5 262.5 {name=gnd dir=inout}
T {vdd} -10 -236 0 0 0.2 0.2 {}
T {vbias} -95 -206 0 0 0.2 0.2 {}
T {rf1} -95 -166 0 0 0.2 0.2 {}
T {rf2} -95 -126 0 0 0.2 0.2 {}
T {rf3} -95 -86 0 0 0.2 0.2 {}
T {lop1} -95 -46 0 0 0.2 0.2 {}
T {lon1} -95 -6 0 0 0.2 0.2 {}
T {lop2} -95 34 0 0 0.2 0.2 {}
T {lon2} -95 74 0 0 0.2 0.2 {}
T {lop3} -95 114 0 0 0.2 0.2 {}
T {lon3} -95 154 0 0 0.2 0.2 {}
T {outp} 95 -26 0 1 0.2 0.2 {}
T {outn} 95 14 0 1 0.2 0.2 {}
T {ref1} 95 54 0 1 0.2 0.2 {}
T {ref2} 95 94 0 1 0.2 0.2 {}
T {ref3} 95 134 0 1 0.2 0.2 {}
T {gnd} -10 224 0 0 0.2 0.2 {}
T {@symname} 0 -10 0 0 0.3 0.3 {hcenter=true}
T {@name} 105 -180 0 0 0.2 0.2 {}
