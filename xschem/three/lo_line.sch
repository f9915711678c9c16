v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -300 0 -230 0 {lab=in}
N -170 0 -40 0 {lab=line_start}
N -40 0 0 0 {lab=line_start}
N 60 0 200 0 {lab=tap1}
N 200 0 340 0 {lab=tap1}
N 200 -60 200 0 {lab=tap1}
N 400 0 540 0 {lab=tap2}
N 540 0 680 0 {lab=tap2}
N 540 -60 540 0 {lab=tap2}
N 740 0 880 0 {lab=tap3}
N 880 0 1020 0 {lab=tap3}
N 880 -60 880 0 {lab=tap3}
N 1080 0 1200 0 {lab=line_end}
N 1200 0 1240 0 {lab=line_end}
N 1300 0 1380 0 {lab=term}
C {ipin.sym} -300 0 0 0 {name=p1 lab=in}
C {opin.sym} 200 -60 3 0 {name=p2 lab=tap1}
C {opin.sym} 540 -60 3 0 {name=p3 lab=tap2}
C {opin.sym} 880 -60 3 0 {name=p4 lab=tap3}
C {iopin.sym} 1380 0 0 0 {name=p5 lab=term}
C {iopin.sym} -300 180 2 0 {name=p6 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} -200 0 3 0 {name=C1
model=cap_cmim
w=58e-6
l=58e-6
m=1
spiceprefix=X}
C {line_inductor.sym} 30 0 3 0 {name=L1
spiceprefix=X
l=0.215n}
C {line_inductor.sym} 370 0 3 0 {name=L2
spiceprefix=X
l=0.43n}
C {line_inductor.sym} 710 0 3 0 {name=L3
spiceprefix=X
l=0.43n}
C {line_inductor.sym} 1050 0 3 0 {name=L4
spiceprefix=X
l=0.215n}
C {sg13g2_pr/rppd.sym} 1270 0 3 0 {name=R1
w=10e-6
l=1.65e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} -40 0 0 0 {name=l1 lab=line_start}
C {lab_pin.sym} 1200 0 0 0 {name=l2 lab=line_end}
C {sg13g2_pr/cap_cmim.sym} 140 180 0 0 {name=C2
model=cap_cmim
w=8.2e-6
l=8.2e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 300 180 0 0 {name=C3
model=cparasitic
C=5f
spiceprefix=X}
C {lab_pin.sym} 140 150 0 0 {name=l3 lab=tap1}
C {lab_pin.sym} 140 210 0 0 {name=l4 lab=gnd}
C {lab_pin.sym} 300 150 0 0 {name=l5 lab=tap1}
C {lab_pin.sym} 300 210 0 0 {name=l6 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 480 180 0 0 {name=C4
model=cap_cmim
w=8.2e-6
l=8.2e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 640 180 0 0 {name=C5
model=cparasitic
C=5f
spiceprefix=X}
C {lab_pin.sym} 480 150 0 0 {name=l7 lab=tap2}
C {lab_pin.sym} 480 210 0 0 {name=l8 lab=gnd}
C {lab_pin.sym} 640 150 0 0 {name=l9 lab=tap2}
C {lab_pin.sym} 640 210 0 0 {name=l10 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 820 180 0 0 {name=C6
model=cap_cmim
w=8.2e-6
l=8.2e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 980 180 0 0 {name=C7
model=cparasitic
C=5f
spiceprefix=X}
C {lab_pin.sym} 820 150 0 0 {name=l11 lab=tap3}
C {lab_pin.sym} 820 210 0 0 {name=l12 lab=gnd}
C {lab_pin.sym} 980 150 0 0 {name=l13 lab=tap3}
C {lab_pin.sym} 980 210 0 0 {name=l14 lab=gnd}
T {5 pF DC block
about 10 ohm at 3.1 GHz} -290 -130 0 0 0.2 0.2 {}
T {0.215 nH end half-section} -10 -130 0 0 0.2 0.2 {}
T {0.43 nH full sections, 2/3 of the
two-tap line's, for 2/3 the tap load
Z0 near 50 ohm} 330 -130 0 0 0.2 0.2 {}
T {0.215 nH end half-section} 1010 -130 0 0 0.2 0.2 {}
T {50 ohm termination
to the LO bias rail} 1220 40 0 0 0.2 0.2 {}
T {101 fF pad
the drawn core adds about
9 fF of tap wiring to the
quad's input} 90 250 0 0 0.2 0.2 {}
T {5 fF tap wire
estimate} 260 250 0 0 0.2 0.2 {}
T {101 fF pad
the drawn core adds about
9 fF of tap wiring to the
quad's input} 430 250 0 0 0.2 0.2 {}
T {5 fF tap wire
estimate} 600 250 0 0 0.2 0.2 {}
T {101 fF pad
the drawn core adds about
9 fF of tap wiring to the
quad's input} 770 250 0 0 0.2 0.2 {}
T {5 fF tap wire
estimate} 940 250 0 0 0.2 0.2 {}
