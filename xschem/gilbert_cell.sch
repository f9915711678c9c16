v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 -330 20 -350 {lab=outp}
N -20 -300 -40 -300 {lab=lop}
N 20 -270 20 -250 {lab=nc1}
N 20 -300 80 -300 {lab=gnd}
N 280 -330 280 -350 {lab=outn}
N 240 -300 220 -300 {lab=lon}
N 280 -270 280 -250 {lab=nc1}
N 280 -300 340 -300 {lab=gnd}
N 540 -330 540 -350 {lab=outp}
N 500 -300 480 -300 {lab=lon}
N 540 -270 540 -250 {lab=nc2}
N 540 -300 600 -300 {lab=gnd}
N 800 -330 800 -350 {lab=outn}
N 760 -300 740 -300 {lab=lop}
N 800 -270 800 -250 {lab=nc2}
N 800 -300 860 -300 {lab=gnd}
N 20 -30 20 -50 {lab=nc1}
N -20 0 -40 0 {lab=rf}
N 20 0 80 0 {lab=gnd}
N 20 30 20 50 {lab=e1a}
N 20 50 20 70 {lab=e1a}
N 20 130 20 150 {lab=gnd}
N 280 -30 280 -50 {lab=nc1}
N 240 0 220 0 {lab=rf}
N 280 0 340 0 {lab=gnd}
N 280 30 280 50 {lab=e1b}
N 280 50 280 70 {lab=e1b}
N 280 130 280 150 {lab=gnd}
N 540 -30 540 -50 {lab=nc2}
N 500 0 480 0 {lab=vbias}
N 540 0 600 0 {lab=gnd}
N 540 30 540 50 {lab=e2a}
N 540 50 540 70 {lab=e2a}
N 540 130 540 150 {lab=gnd}
N 800 -30 800 -50 {lab=nc2}
N 760 0 740 0 {lab=vbias}
N 800 0 860 0 {lab=gnd}
N 800 30 800 50 {lab=e2b}
N 800 50 800 70 {lab=e2b}
N 800 130 800 150 {lab=gnd}
C {ipin.sym} -500 -420 0 0 {name=p1 lab=rf}
C {ipin.sym} -500 -380 0 0 {name=p2 lab=vbias}
C {ipin.sym} -500 -340 0 0 {name=p3 lab=lop}
C {ipin.sym} -500 -300 0 0 {name=p4 lab=lon}
C {opin.sym} -500 -260 0 0 {name=p5 lab=outp}
C {opin.sym} -500 -220 0 0 {name=p6 lab=outn}
C {iopin.sym} -500 -180 0 0 {name=p7 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 0 -300 0 0 {name=Q3
model=npn13G2
spiceprefix=X
Nx=4}
C {lab_pin.sym} 20 -350 0 1 {name=l1 lab=outp}
C {lab_pin.sym} -40 -300 0 0 {name=l2 lab=lop}
C {lab_pin.sym} 20 -250 0 1 {name=l3 lab=nc1}
C {lab_pin.sym} 80 -300 0 1 {name=l4 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 260 -300 0 0 {name=Q4
model=npn13G2
spiceprefix=X
Nx=4}
C {lab_pin.sym} 280 -350 0 1 {name=l5 lab=outn}
C {lab_pin.sym} 220 -300 0 0 {name=l6 lab=lon}
C {lab_pin.sym} 280 -250 0 1 {name=l7 lab=nc1}
C {lab_pin.sym} 340 -300 0 1 {name=l8 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 520 -300 0 0 {name=Q5
model=npn13G2
spiceprefix=X
Nx=4}
C {lab_pin.sym} 540 -350 0 1 {name=l9 lab=outp}
C {lab_pin.sym} 480 -300 0 0 {name=l10 lab=lon}
C {lab_pin.sym} 540 -250 0 1 {name=l11 lab=nc2}
C {lab_pin.sym} 600 -300 0 1 {name=l12 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 780 -300 0 0 {name=Q6
model=npn13G2
spiceprefix=X
Nx=4}
C {lab_pin.sym} 800 -350 0 1 {name=l13 lab=outn}
C {lab_pin.sym} 740 -300 0 0 {name=l14 lab=lop}
C {lab_pin.sym} 800 -250 0 1 {name=l15 lab=nc2}
C {lab_pin.sym} 860 -300 0 1 {name=l16 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1A
model=npn13G2
spiceprefix=X
Nx=10}
C {lab_pin.sym} 20 -50 0 1 {name=l17 lab=nc1}
C {lab_pin.sym} -40 0 0 0 {name=l18 lab=rf}
C {lab_pin.sym} 80 0 0 1 {name=l19 lab=gnd}
C {lab_pin.sym} 20 50 0 1 {name=l20 lab=e1a}
C {sg13g2_pr/rppd.sym} 20 100 0 0 {name=R1A
w=25e-6
l=0.5e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 20 150 0 1 {name=l21 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 260 0 0 0 {name=Q1B
model=npn13G2
spiceprefix=X
Nx=10}
C {lab_pin.sym} 280 -50 0 1 {name=l22 lab=nc1}
C {lab_pin.sym} 220 0 0 0 {name=l23 lab=rf}
C {lab_pin.sym} 340 0 0 1 {name=l24 lab=gnd}
C {lab_pin.sym} 280 50 0 1 {name=l25 lab=e1b}
C {sg13g2_pr/rppd.sym} 280 100 0 0 {name=R1B
w=25e-6
l=0.5e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 280 150 0 1 {name=l26 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 520 0 0 0 {name=Q2A
model=npn13G2
spiceprefix=X
Nx=10}
C {lab_pin.sym} 540 -50 0 1 {name=l27 lab=nc2}
C {lab_pin.sym} 480 0 0 0 {name=l28 lab=vbias}
C {lab_pin.sym} 600 0 0 1 {name=l29 lab=gnd}
C {lab_pin.sym} 540 50 0 1 {name=l30 lab=e2a}
C {sg13g2_pr/rppd.sym} 540 100 0 0 {name=R2A
w=25e-6
l=0.5e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 540 150 0 1 {name=l31 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 780 0 0 0 {name=Q2B
model=npn13G2
spiceprefix=X
Nx=10}
C {lab_pin.sym} 800 -50 0 1 {name=l32 lab=nc2}
C {lab_pin.sym} 740 0 0 0 {name=l33 lab=vbias}
C {lab_pin.sym} 860 0 0 1 {name=l34 lab=gnd}
C {lab_pin.sym} 800 50 0 1 {name=l35 lab=e2b}
C {sg13g2_pr/rppd.sym} 800 100 0 0 {name=R2B
w=25e-6
l=0.5e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 800 150 0 1 {name=l36 lab=gnd}
T {Q3 to Q6 Nx=4
quad at 1.25 mA each
small for fast switching} 0 -460 0 0 0.2 0.2 {}
T {Q1A Q1B RF transistor as two Nx=10 instances
1.25 mA each, far below high injection
low base resistance} -60 190 0 0 0.2 0.2 {}
T {R1A R1B 8 ohm emitter degeneration
about 5 ohm per transistor
with the model's own 1.4 ohm} -60 270 0 0 0.2 0.2 {}
T {Q2A Q2B with R2A R2B
AC-ground half equal to the RF half
so the quad sees equal currents} 460 190 0 0 0.2 0.2 {}
T {npn13G2 scales its junctions with Nx.} -500 370 0 0 0.2 0.2 {}
