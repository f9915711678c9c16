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
N 20 30 20 50 {lab=e1}
N 540 -30 540 -50 {lab=nc2}
N 500 0 480 0 {lab=vbias}
N 540 0 600 0 {lab=gnd}
N 540 30 540 50 {lab=e2}
N 20 170 20 150 {lab=e1}
N 20 230 20 250 {lab=gnd}
N 540 170 540 150 {lab=e2}
N 540 230 540 250 {lab=gnd}
N 280 110 280 90 {lab=e1}
N 280 170 280 190 {lab=es}
N 280 240 280 220 {lab=es}
N 280 300 280 320 {lab=e2}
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
Nx=3}
C {lab_pin.sym} 20 -350 0 1 {name=l1 lab=outp}
C {lab_pin.sym} -40 -300 0 0 {name=l2 lab=lop}
C {lab_pin.sym} 20 -250 0 1 {name=l3 lab=nc1}
C {lab_pin.sym} 80 -300 0 1 {name=l4 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 260 -300 0 0 {name=Q4
model=npn13G2
spiceprefix=X
Nx=3}
C {lab_pin.sym} 280 -350 0 1 {name=l5 lab=outn}
C {lab_pin.sym} 220 -300 0 0 {name=l6 lab=lon}
C {lab_pin.sym} 280 -250 0 1 {name=l7 lab=nc1}
C {lab_pin.sym} 340 -300 0 1 {name=l8 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 520 -300 0 0 {name=Q5
model=npn13G2
spiceprefix=X
Nx=3}
C {lab_pin.sym} 540 -350 0 1 {name=l9 lab=outp}
C {lab_pin.sym} 480 -300 0 0 {name=l10 lab=lon}
C {lab_pin.sym} 540 -250 0 1 {name=l11 lab=nc2}
C {lab_pin.sym} 600 -300 0 1 {name=l12 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 780 -300 0 0 {name=Q6
model=npn13G2
spiceprefix=X
Nx=3}
C {lab_pin.sym} 800 -350 0 1 {name=l13 lab=outn}
C {lab_pin.sym} 740 -300 0 0 {name=l14 lab=lop}
C {lab_pin.sym} 800 -250 0 1 {name=l15 lab=nc2}
C {lab_pin.sym} 860 -300 0 1 {name=l16 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1[13:0]
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 20 -50 0 1 {name=l17 lab=nc1}
C {lab_pin.sym} -40 0 0 0 {name=l18 lab=rf}
C {lab_pin.sym} 80 0 0 1 {name=l19 lab=gnd}
C {lab_pin.sym} 20 50 0 1 {name=l20 lab=e1}
C {sg13g2_pr/npn13G2.sym} 520 0 0 0 {name=Q2[13:0]
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 540 -50 0 1 {name=l27 lab=nc2}
C {lab_pin.sym} 480 0 0 0 {name=l28 lab=vbias}
C {lab_pin.sym} 600 0 0 1 {name=l29 lab=gnd}
C {lab_pin.sym} 540 50 0 1 {name=l30 lab=e2}
C {sg13g2_pr/rppd.sym} 20 200 0 0 {name=RD1[3:0]
w=2e-6
l=1.6e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 20 150 0 1 {name=l21 lab=e1}
C {lab_pin.sym} 20 250 0 1 {name=l22 lab=gnd}
C {sg13g2_pr/rppd.sym} 540 200 0 0 {name=RD2[3:0]
w=2e-6
l=1.6e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 540 150 0 1 {name=l31 lab=e2}
C {lab_pin.sym} 540 250 0 1 {name=l32 lab=gnd}
C {sg13g2_pr/rppd.sym} 280 140 0 0 {name=RS
w=16.7e-6
l=0.5e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 280 90 0 1 {name=l23 lab=e1}
C {lab_pin.sym} 280 190 0 1 {name=l24 lab=es}
N 420 110 420 90 {lab=es}
N 420 170 420 190 {lab=e1}
C {sg13g2_pr/cap_cmim.sym} 420 140 0 0 {name=CP
model=cap_cmim
w=33e-6
l=33e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 420 90 0 1 {name=l33 lab=es}
C {lab_pin.sym} 420 190 0 1 {name=l34 lab=e1}
C {sg13g2_pr/cap_cmim.sym} 280 270 0 0 {name=CC
model=cap_cmim
w=60.5e-6
l=60.5e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 280 220 0 1 {name=l25 lab=es}
C {lab_pin.sym} 280 320 0 1 {name=l26 lab=e2}
T {Q3 to Q6 Nx=3
quad at 0.83 mA each, the two-cell
quad's current density at 2/3 the tail} 0 -460 0 0 0.2 0.2 {}
T {Q1 and Q2 each 14 repeated Nx=1 units, about 120 uA each
2/3 of the two-cell side at its current density,
in 4 rows of 7 so that Q1 and Q2 share a centroid} -60 400 0 0 0.2 0.2 {}
T {RD1 RD2 four 242 ohm units a side, 60 ohm
the two-cell drop of about 100 mV at 2/3 the current,
so that RREF still matches it} -60 480 0 0 0.2 0.2 {}
T {RS 12 ohm with CC 5.5 pF between the emitters
the two-cell RF degeneration scaled by 3/2,
CC at 2/3 keeps its corner at 3.1 GHz.
CP 1.6 pF across RS, whose reactance meets RS
near 8 GHz, lifts the top of the band, where three
sections lack the two-section line's peaking. Its bottom
plate is on e1, as CC's is on e2} 360 400 0 0 0.2 0.2 {}
T {npn13G2 scales its junctions with Nx.} -500 560 0 0 0.2 0.2 {}
