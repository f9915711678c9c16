v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 7 -100 -40 -80 -40 {}
L 7 -100 0 -80 0 {}
L 7 80 0 100 0 {}
L 7 -40 -100 -40 -80 {}
L 7 40 -100 40 -80 {}
L 7 0 80 0 100 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=inp dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=inn dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=out dir=out}
B 5 -42.5 -102.5 -37.5 -97.5 {name=rail dir=inout}
B 5 37.5 -102.5 42.5 -97.5 {name=vddd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=gnd dir=inout}
T {inp} -75 -46 0 0 0.2 0.2 {}
T {inn} -75 -6 0 0 0.2 0.2 {}
T {out} 75 -6 0 1 0.2 0.2 {}
T {rail} -50 -76 0 0 0.2 0.2 {}
T {vddd} 30 -76 0 0 0.2 0.2 {}
T {gnd} -10 64 0 0 0.2 0.2 {}
T {@symname} 0 -10 0 0 0.3 0.3 {hcenter=true}
T {@name} 85 -100 0 0 0.2 0.2 {}
