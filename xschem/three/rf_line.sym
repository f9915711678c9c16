v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -40 80 -40 {}
L 4 80 -40 80 40 {}
L 4 80 40 -80 40 {}
L 4 -80 40 -80 -40 {}
L 7 -100 0 -80 0 {}
L 7 -40 -60 -40 -40 {}
L 7 0 -60 0 -40 {}
L 7 40 -60 40 -40 {}
L 7 80 0 100 0 {}
L 7 0 40 0 60 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=in dir=in}
B 5 -42.5 -62.5 -37.5 -57.5 {name=tap1 dir=out}
B 5 -2.5 -62.5 2.5 -57.5 {name=tap2 dir=out}
B 5 37.5 -62.5 42.5 -57.5 {name=tap3 dir=out}
B 5 97.5 -2.5 102.5 2.5 {name=term dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=gnd dir=inout}
T {in} -75 -6 0 0 0.2 0.2 {}
T {tap1} -40 -36 0 1 0.2 0.2 {}
T {tap2} 0 -36 0 0 0.2 0.2 {}
T {tap3} 40 -36 0 0 0.2 0.2 {}
T {term} 75 -6 0 1 0.2 0.2 {}
T {gnd} -10 22 0 0 0.2 0.2 {}
T {@symname} -30 -12 0 0 0.3 0.3 {}
T {@name} 85 -60 0 0 0.2 0.2 {}
