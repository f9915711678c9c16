v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -100 {}
L 7 -100 -60 -80 -60 {}
L 7 -100 -20 -80 -20 {}
L 7 -100 20 -80 20 {}
L 7 -100 60 -80 60 {}
L 7 80 -20 100 -20 {}
L 7 80 20 100 20 {}
L 7 0 100 0 120 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=rf dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=vbias dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=lop dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=lon dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=outp dir=out}
B 5 97.5 17.5 102.5 22.5 {name=outn dir=out}
B 5 -2.5 117.5 2.5 122.5 {name=gnd dir=inout}
T {rf} -75 -66 0 0 0.2 0.2 {}
T {vbias} -75 -26 0 0 0.2 0.2 {}
T {lop} -75 14 0 0 0.2 0.2 {}
T {lon} -75 54 0 0 0.2 0.2 {}
T {outp} 75 -26 0 1 0.2 0.2 {}
T {outn} 75 14 0 1 0.2 0.2 {}
T {gnd} -10 84 0 0 0.2 0.2 {}
T {@symname} 0 -10 0 0 0.3 0.3 {hcenter=true}
T {@name} 85 -120 0 0 0.2 0.2 {}
