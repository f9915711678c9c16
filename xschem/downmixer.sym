v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -200 100 -200 {}
L 4 100 -200 100 200 {}
L 4 100 200 -100 200 {}
L 4 -100 200 -100 -200 {}
L 7 -120 -160 -100 -160 {}
L 7 -120 -120 -100 -120 {}
L 7 -120 -80 -100 -80 {}
L 7 100 -20 120 -20 {}
L 7 100 20 120 20 {}
L 7 -120 -40 -100 -40 {}
L 7 -120 0 -100 0 {}
L 7 -120 40 -100 40 {}
L 7 -120 80 -100 80 {}
L 7 -120 120 -100 120 {}
L 7 -120 160 -100 160 {}
L 7 0 -220 0 -200 {}
L 7 0 200 0 220 {}
B 5 -122.5 -162.5 -117.5 -157.5 {name=rf dir=in}
B 5 -122.5 -122.5 -117.5 -117.5 {name=lop dir=in}
B 5 -122.5 -82.5 -117.5 -77.5 {name=lon dir=in}
B 5 117.5 -22.5 122.5 -17.5 {name=ifp dir=out}
B 5 117.5 17.5 122.5 22.5 {name=ifn dir=out}
B 5 -122.5 -42.5 -117.5 -37.5 {name=ibias dir=in}
B 5 -122.5 -2.5 -117.5 2.5 {name=t0 dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=t1 dir=in}
B 5 -122.5 77.5 -117.5 82.5 {name=t2 dir=in}
B 5 -122.5 117.5 -117.5 122.5 {name=t3 dir=in}
B 5 -122.5 157.5 -117.5 162.5 {name=t4 dir=in}
B 5 -2.5 -222.5 2.5 -217.5 {name=vdd dir=inout}
B 5 -2.5 217.5 2.5 222.5 {name=gnd dir=inout}
T {rf} -95 -166 0 0 0.2 0.2 {}
T {lop} -95 -126 0 0 0.2 0.2 {}
T {lon} -95 -86 0 0 0.2 0.2 {}
T {ifp} 95 -26 0 1 0.2 0.2 {}
T {ifn} 95 14 0 1 0.2 0.2 {}
T {ibias} -95 -46 0 0 0.2 0.2 {}
T {t0} -95 -6 0 0 0.2 0.2 {}
T {t1} -95 34 0 0 0.2 0.2 {}
T {t2} -95 74 0 0 0.2 0.2 {}
T {t3} -95 114 0 0 0.2 0.2 {}
T {t4} -95 154 0 0 0.2 0.2 {}
T {vdd} -10 -196 0 0 0.2 0.2 {}
T {gnd} -10 184 0 0 0.2 0.2 {}
T {@symname} 0 -10 0 0 0.3 0.3 {hcenter=true}
T {@name} 105 -220 0 0 0.2 0.2 {}
