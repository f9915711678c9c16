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
L 7 -100 0 -80 0 {}
L 7 80 -40 100 -40 {}
L 7 80 0 100 0 {}
L 7 80 40 100 40 {}
L 7 0 -100 0 -80 {}
L 7 0 80 0 100 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=ibias dir=in}
B 5 97.5 -42.5 102.5 -37.5 {name=iref dir=out}
B 5 97.5 -2.5 102.5 2.5 {name=vlob dir=out}
B 5 97.5 37.5 102.5 42.5 {name=vbn dir=out}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=gnd dir=inout}
T {ibias} -75 -6 0 0 0.2 0.2 {}
T {iref} 75 -46 0 1 0.2 0.2 {}
T {vlob} 75 -6 0 1 0.2 0.2 {}
T {vbn} 75 34 0 1 0.2 0.2 {}
T {vdd} -10 -76 0 0 0.2 0.2 {}
T {gnd} -10 64 0 0 0.2 0.2 {}
T {@symname} 0 -10 0 0 0.3 0.3 {hcenter=true}
T {@name} 85 -100 0 0 0.2 0.2 {}
