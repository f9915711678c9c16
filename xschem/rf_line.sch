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
N 740 0 860 0 {lab=line_end}
N 860 0 900 0 {lab=line_end}
N 960 0 1040 0 {lab=term}
C {ipin.sym} -300 0 0 0 {name=p1 lab=in}
C {opin.sym} 200 -60 3 0 {name=p2 lab=tap1}
C {opin.sym} 540 -60 3 0 {name=p3 lab=tap2}
C {iopin.sym} 1040 0 0 0 {name=p4 lab=term}
C {iopin.sym} -300 180 2 0 {name=p5 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} -200 0 3 0 {name=C1
model=cap_cmim
w=58e-6
l=58e-6
m=1
spiceprefix=X}
C {line_inductor.sym} 30 0 3 0 {name=L1
spiceprefix=X
l=0.32n}
C {line_inductor.sym} 370 0 3 0 {name=L2
spiceprefix=X
l=0.64n}
C {line_inductor.sym} 710 0 3 0 {name=L3
spiceprefix=X
l=0.32n}
C {sg13g2_pr/rppd.sym} 930 0 3 0 {name=R1
w=10e-6
l=1.65e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/cap_cmim.sym} 140 180 0 0 {name=C2
model=cap_cmim
w=10.5e-6
l=10.5e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 300 180 0 0 {name=C3
model=cparasitic
C=5f
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 480 180 0 0 {name=C4
model=cap_cmim
w=10.5e-6
l=10.5e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 640 180 0 0 {name=C5
model=cparasitic
C=5f
spiceprefix=X}
C {lab_pin.sym} -40 0 0 0 {name=l1 lab=line_start}
C {lab_pin.sym} 860 0 0 0 {name=l2 lab=line_end}
C {lab_pin.sym} 140 150 0 0 {name=l3 lab=tap1}
C {lab_pin.sym} 140 210 0 0 {name=l4 lab=gnd}
C {lab_pin.sym} 300 150 0 0 {name=l5 lab=tap1}
C {lab_pin.sym} 300 210 0 0 {name=l6 lab=gnd}
C {lab_pin.sym} 480 150 0 0 {name=l7 lab=tap2}
C {lab_pin.sym} 480 210 0 0 {name=l8 lab=gnd}
C {lab_pin.sym} 640 150 0 0 {name=l9 lab=tap2}
C {lab_pin.sym} 640 210 0 0 {name=l10 lab=gnd}
T {5 pF DC block
about 10 ohm at 3.1 GHz} -290 -130 0 0 0.2 0.2 {}
T {0.32 nH end half-section} -10 -130 0 0 0.2 0.2 {}
T {0.64 nH full section
Z0 near 50 ohm} 330 -130 0 0 0.2 0.2 {}
T {0.32 nH end half-section} 670 -130 0 0 0.2 0.2 {}
T {50 ohm termination
to the bias rail} 880 40 0 0 0.2 0.2 {}
T {166 fF pad
and 13.5 fF of the drawn
core's tap wiring
255 fF per tap with
the cell's input
Z0 near 50 ohm} 90 250 0 0 0.2 0.2 {}
T {5 fF tap wire
estimate} 260 250 0 0 0.2 0.2 {}
T {166 fF pad
and 13.5 fF of the drawn
core's tap wiring
255 fF per tap with
the cell's input
Z0 near 50 ohm} 430 250 0 0 0.2 0.2 {}
T {5 fF tap wire
estimate} 600 250 0 0 0.2 0.2 {}
