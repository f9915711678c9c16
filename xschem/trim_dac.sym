v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -120 80 -120 {}
L 4 80 -120 80 120 {}
L 4 80 120 -80 120 {}
L 4 -80 120 -80 -120 {}
L 7 80 0 100 0 {}
L 7 -100 -100 -80 -100 {}
L 7 -100 -60 -80 -60 {}
L 7 -100 -20 -80 -20 {}
L 7 -100 20 -80 20 {}
L 7 -100 60 -80 60 {}
L 7 -100 100 -80 100 {}
L 7 0 120 0 140 {}
B 5 97.5 -2.5 102.5 2.5 {name=iref dir=inout}
B 5 -102.5 -102.5 -97.5 -97.5 {name=vbm dir=in}
B 5 -102.5 -62.5 -97.5 -57.5 {name=t0 dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=t1 dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=t2 dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=t3 dir=in}
B 5 -102.5 97.5 -97.5 102.5 {name=t4 dir=in}
B 5 -2.5 137.5 2.5 142.5 {name=gnd dir=inout}
T {iref} 75 -6 0 1 0.2 0.2 {}
T {vbm} -75 -106 0 0 0.2 0.2 {}
T {t0} -75 -66 0 0 0.2 0.2 {}
T {t1} -75 -26 0 0 0.2 0.2 {}
T {t2} -75 14 0 0 0.2 0.2 {}
T {t3} -75 54 0 0 0.2 0.2 {}
T {t4} -75 94 0 0 0.2 0.2 {}
T {gnd} -10 104 0 0 0.2 0.2 {}
T {@symname} 0 -10 0 0 0.3 0.3 {hcenter=true}
T {@name} 85 -140 0 0 0.2 0.2 {}
