v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -480 100 -480 {}
L 4 100 -480 100 480 {}
L 4 100 480 -100 480 {}
L 4 -100 480 -100 -480 {}
L 7 -120 -440 -100 -440 {}
L 7 -120 -400 -100 -400 {}
L 7 -120 -360 -100 -360 {}
L 7 -120 -320 -100 -320 {}
L 7 -120 -280 -100 -280 {}
L 7 -120 -240 -100 -240 {}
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
L 7 -120 200 -100 200 {}
L 7 -120 240 -100 240 {}
L 7 -120 280 -100 280 {}
L 7 -120 320 -100 320 {}
L 7 -120 360 -100 360 {}
L 7 -120 400 -100 400 {}
L 7 -120 440 -100 440 {}
L 7 100 -60 120 -60 {}
L 7 100 -20 120 -20 {}
L 7 100 20 120 20 {}
L 7 100 60 120 60 {}
L 7 -20 -500 -20 -480 {}
L 7 20 -500 20 -480 {}
L 7 0 480 0 500 {}
B 5 -122.5 -442.5 -117.5 -437.5 {name=rf dir=in}
B 5 -122.5 -402.5 -117.5 -397.5 {name=lop dir=in}
B 5 -122.5 -362.5 -117.5 -357.5 {name=lon dir=in}
B 5 117.5 -62.5 122.5 -57.5 {name=ifp dir=out}
B 5 117.5 -22.5 122.5 -17.5 {name=ifn dir=out}
B 5 -122.5 -322.5 -117.5 -317.5 {name=ibias dir=in}
B 5 -122.5 -282.5 -117.5 -277.5 {name=t0 dir=in}
B 5 -122.5 -242.5 -117.5 -237.5 {name=t1 dir=in}
B 5 -122.5 -202.5 -117.5 -197.5 {name=t2 dir=in}
B 5 -122.5 -162.5 -117.5 -157.5 {name=t3 dir=in}
B 5 -122.5 -122.5 -117.5 -117.5 {name=t4 dir=in}
B 5 -122.5 -82.5 -117.5 -77.5 {name=selftest dir=in}
B 5 -122.5 -42.5 -117.5 -37.5 {name=couple dir=in}
B 5 -122.5 -2.5 -117.5 2.5 {name=zero_i5 dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=zero_i4 dir=in}
B 5 -122.5 77.5 -117.5 82.5 {name=zero_i3 dir=in}
B 5 -122.5 117.5 -117.5 122.5 {name=zero_i2 dir=in}
B 5 -122.5 157.5 -117.5 162.5 {name=zero_i1 dir=in}
B 5 -122.5 197.5 -117.5 202.5 {name=zero_i0 dir=in}
B 5 -122.5 237.5 -117.5 242.5 {name=zero_q5 dir=in}
B 5 -122.5 277.5 -117.5 282.5 {name=zero_q4 dir=in}
B 5 -122.5 317.5 -117.5 322.5 {name=zero_q3 dir=in}
B 5 -122.5 357.5 -117.5 362.5 {name=zero_q2 dir=in}
B 5 -122.5 397.5 -117.5 402.5 {name=zero_q1 dir=in}
B 5 -122.5 437.5 -117.5 442.5 {name=zero_q0 dir=in}
B 5 117.5 17.5 122.5 22.5 {name=flag_i dir=out}
B 5 117.5 57.5 122.5 62.5 {name=flag_q dir=out}
B 5 -22.5 -502.5 -17.5 -497.5 {name=vdd dir=inout}
B 5 17.5 -502.5 22.5 -497.5 {name=vddd dir=inout}
B 5 -2.5 497.5 2.5 502.5 {name=gnd dir=inout}
T {rf} -95 -446 0 0 0.2 0.2 {}
T {lop} -95 -406 0 0 0.2 0.2 {}
T {lon} -95 -366 0 0 0.2 0.2 {}
T {ifp} 95 -66 0 1 0.2 0.2 {}
T {ifn} 95 -26 0 1 0.2 0.2 {}
T {ibias} -95 -326 0 0 0.2 0.2 {}
T {t0} -95 -286 0 0 0.2 0.2 {}
T {t1} -95 -246 0 0 0.2 0.2 {}
T {t2} -95 -206 0 0 0.2 0.2 {}
T {t3} -95 -166 0 0 0.2 0.2 {}
T {t4} -95 -126 0 0 0.2 0.2 {}
T {selftest} -95 -86 0 0 0.2 0.2 {}
T {couple} -95 -46 0 0 0.2 0.2 {}
T {zero_i5} -95 -6 0 0 0.2 0.2 {}
T {zero_i4} -95 34 0 0 0.2 0.2 {}
T {zero_i3} -95 74 0 0 0.2 0.2 {}
T {zero_i2} -95 114 0 0 0.2 0.2 {}
T {zero_i1} -95 154 0 0 0.2 0.2 {}
T {zero_i0} -95 194 0 0 0.2 0.2 {}
T {zero_q5} -95 234 0 0 0.2 0.2 {}
T {zero_q4} -95 274 0 0 0.2 0.2 {}
T {zero_q3} -95 314 0 0 0.2 0.2 {}
T {zero_q2} -95 354 0 0 0.2 0.2 {}
T {zero_q1} -95 394 0 0 0.2 0.2 {}
T {zero_q0} -95 434 0 0 0.2 0.2 {}
T {flag_i} 95 14 0 1 0.2 0.2 {}
T {flag_q} 95 54 0 1 0.2 0.2 {}
T {vdd} -30 -476 0 0 0.2 0.2 {}
T {vddd} 10 -476 0 0 0.2 0.2 {}
T {gnd} -10 464 0 0 0.2 0.2 {}
T {@symname} 0 -10 0 0 0.3 0.3 {hcenter=true}
T {@name} 105 -500 0 0 0.2 0.2 {}
