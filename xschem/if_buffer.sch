v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 -230 20 -250 {lab=vdd}
N -20 -200 -40 -200 {lab=inp}
N 20 -200 80 -200 {lab=gnd}
N 20 -170 20 -100 {lab=outp}
N 20 -100 20 -30 {lab=outp}
N -20 0 -40 0 {lab=vbn}
N 20 0 100 0 {lab=gnd}
N 20 30 20 50 {lab=sp}
N 20 50 20 70 {lab=sp}
N 20 130 20 150 {lab=gnd}
N 320 -230 320 -250 {lab=vdd}
N 280 -200 260 -200 {lab=inn}
N 320 -200 380 -200 {lab=gnd}
N 320 -170 320 -100 {lab=outn}
N 320 -100 320 -30 {lab=outn}
N 280 0 260 0 {lab=vbn}
N 320 0 400 0 {lab=gnd}
N 320 30 320 50 {lab=sn}
N 320 50 320 70 {lab=sn}
N 320 130 320 150 {lab=gnd}
N 660 -130 660 -150 {lab=outp}
N 660 -70 660 -50 {lab=gnd}
N 820 -130 820 -150 {lab=outn}
N 820 -70 820 -50 {lab=gnd}
C {ipin.sym} -500 -300 0 0 {name=p1 lab=inp}
C {ipin.sym} -500 -260 0 0 {name=p2 lab=inn}
C {opin.sym} -500 -220 0 0 {name=p3 lab=outp}
C {opin.sym} -500 -180 0 0 {name=p4 lab=outn}
C {ipin.sym} -500 -140 0 0 {name=p5 lab=vbn}
C {iopin.sym} -500 -100 0 0 {name=p6 lab=vdd}
C {iopin.sym} -500 -60 0 0 {name=p7 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 0 -200 0 0 {name=QP
model=npn13G2
spiceprefix=X
Nx=10}
C {lab_pin.sym} 20 -250 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -40 -200 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 80 -200 0 1 {name=l3 lab=gnd}
C {lab_pin.sym} 20 -100 0 1 {name=l4 lab=outp}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MP
l=1u
w=100u
ng=10
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} -40 0 0 0 {name=l5 lab=vbn}
C {lab_pin.sym} 100 0 0 1 {name=l6 lab=gnd}
C {lab_pin.sym} 20 50 0 1 {name=l7 lab=sp}
C {sg13g2_pr/rppd.sym} 20 100 0 0 {name=RSP
w=50e-6
l=7.5e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 20 150 0 1 {name=l8 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 300 -200 0 0 {name=QN
model=npn13G2
spiceprefix=X
Nx=10}
C {lab_pin.sym} 320 -250 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 260 -200 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 380 -200 0 1 {name=l11 lab=gnd}
C {lab_pin.sym} 320 -100 0 1 {name=l12 lab=outn}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=MN
l=1u
w=100u
ng=10
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 260 0 0 0 {name=l13 lab=vbn}
C {lab_pin.sym} 400 0 0 1 {name=l14 lab=gnd}
C {lab_pin.sym} 320 50 0 1 {name=l15 lab=sn}
C {sg13g2_pr/rppd.sym} 320 100 0 0 {name=RSN
w=50e-6
l=7.5e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 320 150 0 1 {name=l16 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 660 -100 0 0 {name=CW1
model=cparasitic
C=20f
spiceprefix=X}
C {lab_pin.sym} 660 -150 0 1 {name=l17 lab=outp}
C {lab_pin.sym} 660 -50 0 1 {name=l18 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 820 -100 0 0 {name=CW2
model=cparasitic
C=20f
spiceprefix=X}
C {lab_pin.sym} 820 -150 0 1 {name=l19 lab=outn}
C {lab_pin.sym} 820 -50 0 1 {name=l20 lab=gnd}
T {QP QN Nx=10
followers at 2.5 mA} -20 -330 0 0 0.2 0.2 {}
T {MP MN 10 x 10u/1u
with RSP RSN 40 ohm
2.5 mA sinks, 50 times
the NMOS reference} -20 190 0 0 0.2 0.2 {}
T {Wire estimates} 660 0 0 0 0.2 0.2 {}
T {npn13G2 scales its junctions with Nx.
The kit's MOS subcircuits compute junction areas and perimeters
from w and ng when as=0, so those stay unset.} -500 320 0 0 0.2 0.2 {}
