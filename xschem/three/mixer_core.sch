v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -100 -260 -120 -260 {lab=rf1}
N -100 -220 -120 -220 {lab=vbias}
N -100 -180 -120 -180 {lab=lop1}
N -100 -140 -120 -140 {lab=lon1}
N 100 -220 120 -220 {lab=outp}
N 100 -180 120 -180 {lab=outn}
N 0 -80 0 -60 {lab=gnd}
N -100 140 -120 140 {lab=rf2}
N -100 180 -120 180 {lab=vbias}
N -100 220 -120 220 {lab=lop2}
N -100 260 -120 260 {lab=lon2}
N 100 180 120 180 {lab=outp}
N 100 220 120 220 {lab=outn}
N 0 320 0 340 {lab=gnd}
N 400 -290 400 -310 {lab=vdd}
N 400 -230 400 -210 {lab=outp}
N 560 -290 560 -310 {lab=vdd}
N 560 -230 560 -210 {lab=outn}
N 420 90 420 70 {lab=vbias}
N 380 120 360 120 {lab=vbias}
N 420 120 480 120 {lab=gnd}
N 420 150 420 170 {lab=eref1}
N 420 170 420 190 {lab=eref1}
N 420 250 420 270 {lab=gnd}
N 760 90 760 70 {lab=vbias}
N 760 150 760 170 {lab=gnd}
N 840 90 840 70 {lab=vbias}
N 840 150 840 170 {lab=gnd}
N 920 90 920 70 {lab=vbias}
N 920 150 920 170 {lab=gnd}
N 1000 90 1000 70 {lab=vbias}
N 1000 150 1000 170 {lab=gnd}
C {iopin.sym} -700 -380 0 0 {name=p1 lab=vdd}
C {iopin.sym} -700 -340 0 0 {name=p2 lab=vbias}
C {ipin.sym} -700 -300 0 0 {name=p3 lab=rf1}
C {ipin.sym} -700 -260 0 0 {name=p4 lab=rf2}
C {ipin.sym} -700 -220 0 0 {name=p5 lab=lop1}
C {ipin.sym} -700 -180 0 0 {name=p6 lab=lon1}
C {ipin.sym} -700 -140 0 0 {name=p7 lab=lop2}
C {ipin.sym} -700 -100 0 0 {name=p8 lab=lon2}
C {opin.sym} -700 -60 0 0 {name=p9 lab=outp}
C {opin.sym} -700 -20 0 0 {name=p10 lab=outn}
C {iopin.sym} -700 20 0 0 {name=p11 lab=gnd}
C {ipin.sym} -700 60 0 0 {name=p12 lab=ref1}
C {ipin.sym} -700 100 0 0 {name=p13 lab=ref2}
C {ipin.sym} -700 -620 0 0 {name=p14 lab=rf3}
C {ipin.sym} -700 -580 0 0 {name=p15 lab=lop3}
C {ipin.sym} -700 -540 0 0 {name=p16 lab=lon3}
C {ipin.sym} -700 -500 0 0 {name=p17 lab=ref3}
T {Each cell's Q2 bases take their own replica
RF line, so that Q1 and Q2 see one source.
The middle cell xb sits on the IF axis in the drawing.} -700 140 0 0 0.2 0.2 {}
C {gilbert_cell.sym} 0 -200 0 0 {name=xa}
C {lab_pin.sym} -120 -260 0 0 {name=l1 lab=rf1}
C {lab_pin.sym} -120 -220 0 0 {name=l2 lab=ref1}
C {lab_pin.sym} -120 -180 0 0 {name=l3 lab=lop1}
C {lab_pin.sym} -120 -140 0 0 {name=l4 lab=lon1}
C {lab_pin.sym} 120 -220 0 1 {name=l5 lab=outp}
C {lab_pin.sym} 120 -180 0 1 {name=l6 lab=outn}
C {lab_pin.sym} 0 -60 0 1 {name=l7 lab=gnd}
C {gilbert_cell.sym} 0 200 0 0 {name=xb}
C {lab_pin.sym} -120 140 0 0 {name=l8 lab=rf2}
C {lab_pin.sym} -120 180 0 0 {name=l9 lab=ref2}
C {lab_pin.sym} -120 220 0 0 {name=l10 lab=lop2}
C {lab_pin.sym} -120 260 0 0 {name=l11 lab=lon2}
C {lab_pin.sym} 120 180 0 1 {name=l12 lab=outp}
C {lab_pin.sym} 120 220 0 1 {name=l13 lab=outn}
C {lab_pin.sym} 0 340 0 1 {name=l14 lab=gnd}
C {sg13g2_pr/rppd.sym} 400 -260 0 0 {name=RLP
w=8e-6
l=1.82e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 400 -310 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 400 -210 0 1 {name=l16 lab=outp}
C {sg13g2_pr/rppd.sym} 560 -260 0 0 {name=RLN
w=8e-6
l=1.82e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 560 -310 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 560 -210 0 1 {name=l18 lab=outn}
C {sg13g2_pr/npn13G2.sym} 400 120 0 0 {name=QREF1
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 420 70 0 1 {name=l19 lab=vbias}
C {lab_pin.sym} 360 120 0 0 {name=l20 lab=vbias}
C {lab_pin.sym} 480 120 0 1 {name=l21 lab=gnd}
C {lab_pin.sym} 420 170 0 1 {name=l22 lab=eref1}
C {sg13g2_pr/rppd.sym} 420 220 0 0 {name=RREF1
w=1e-6
l=7.0e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 420 270 0 1 {name=l23 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 760 120 0 0 {name=CDEC1
model=cap_cmim
w=41e-6
l=41e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 760 70 0 1 {name=l60 lab=vbias}
C {lab_pin.sym} 760 170 0 1 {name=l61 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 840 120 0 0 {name=CDEC2
model=cap_cmim
w=41e-6
l=41e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 840 70 0 1 {name=l62 lab=vbias}
C {lab_pin.sym} 840 170 0 1 {name=l63 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 920 120 0 0 {name=CDEC3
model=cap_cmim
w=41e-6
l=41e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 920 70 0 1 {name=l64 lab=vbias}
C {lab_pin.sym} 920 170 0 1 {name=l65 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 1000 120 0 0 {name=CDEC4
model=cap_cmim
w=41e-6
l=41e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1000 70 0 1 {name=l66 lab=vbias}
C {lab_pin.sym} 1000 170 0 1 {name=l67 lab=gnd}
T {RLP RLN 68 ohm shared loads, so that
8.0 dB falls near code 20 at typical,
drawn as two 4 um halves each} 360 -400 0 0 0.2 0.2 {}
T {QREF1 to QREF4 Nx=1 diodes, 62 uA each
four repeated units average the 10 percent
area mismatch of the kit model, the same
mirror as for two cells since the 84 units
at 60 ohm draw the tail of 80 at 40 ohm} 360 320 0 0 0.2 0.2 {}
T {RREF1 to RREF4 1.9 kohm
about 115 mV, matches the RD drop of the RF
units at about twice their current density} 360 390 0 0 0.2 0.2 {}
T {CDEC1 to CDEC4 10 pF VBIAS decoupling
where the RF termination returns, in four
units as one MIM may not exceed 5625 um2} 700 220 0 0 0.2 0.2 {}
T {npn13G2 scales its junctions with Nx.} -700 420 0 0 0.2 0.2 {}
N 1420 90 1420 70 {lab=vbias}
N 1380 120 1360 120 {lab=vbias}
N 1420 120 1480 120 {lab=gnd}
N 1420 150 1420 170 {lab=eref2}
N 1420 170 1420 190 {lab=eref2}
N 1420 250 1420 270 {lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1400 120 0 0 {name=QREF2
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 1420 70 0 1 {name=l101 lab=vbias}
C {lab_pin.sym} 1360 120 0 0 {name=l102 lab=vbias}
C {lab_pin.sym} 1480 120 0 1 {name=l103 lab=gnd}
C {lab_pin.sym} 1420 170 0 1 {name=l104 lab=eref2}
C {sg13g2_pr/rppd.sym} 1420 220 0 0 {name=RREF2
w=1e-6
l=7.0e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1420 270 0 1 {name=l105 lab=gnd}
N 1580 90 1580 70 {lab=vbias}
N 1540 120 1520 120 {lab=vbias}
N 1580 120 1640 120 {lab=gnd}
N 1580 150 1580 170 {lab=eref3}
N 1580 170 1580 190 {lab=eref3}
N 1580 250 1580 270 {lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1560 120 0 0 {name=QREF3
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 1580 70 0 1 {name=l106 lab=vbias}
C {lab_pin.sym} 1520 120 0 0 {name=l107 lab=vbias}
C {lab_pin.sym} 1640 120 0 1 {name=l108 lab=gnd}
C {lab_pin.sym} 1580 170 0 1 {name=l109 lab=eref3}
C {sg13g2_pr/rppd.sym} 1580 220 0 0 {name=RREF3
w=1e-6
l=7.0e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1580 270 0 1 {name=l110 lab=gnd}
N 1740 90 1740 70 {lab=vbias}
N 1700 120 1680 120 {lab=vbias}
N 1740 120 1800 120 {lab=gnd}
N 1740 150 1740 170 {lab=eref4}
N 1740 170 1740 190 {lab=eref4}
N 1740 250 1740 270 {lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1720 120 0 0 {name=QREF4
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 1740 70 0 1 {name=l111 lab=vbias}
C {lab_pin.sym} 1680 120 0 0 {name=l112 lab=vbias}
C {lab_pin.sym} 1800 120 0 1 {name=l113 lab=gnd}
C {lab_pin.sym} 1740 170 0 1 {name=l114 lab=eref4}
C {sg13g2_pr/rppd.sym} 1740 220 0 0 {name=RREF4
w=1e-6
l=7.0e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1740 270 0 1 {name=l115 lab=gnd}
N -100 540 -120 540 {lab=rf3}
N -100 580 -120 580 {lab=vbias}
N -100 620 -120 620 {lab=lop3}
N -100 660 -120 660 {lab=lon3}
N 100 580 120 580 {lab=outp}
N 100 620 120 620 {lab=outn}
N 0 720 0 740 {lab=gnd}
C {gilbert_cell.sym} 0 600 0 0 {name=xc}
C {lab_pin.sym} -120 540 0 0 {name=l201 lab=rf3}
C {lab_pin.sym} -120 580 0 0 {name=l202 lab=ref3}
C {lab_pin.sym} -120 620 0 0 {name=l203 lab=lop3}
C {lab_pin.sym} -120 660 0 0 {name=l204 lab=lon3}
C {lab_pin.sym} 120 580 0 1 {name=l205 lab=outp}
C {lab_pin.sym} 120 620 0 1 {name=l206 lab=outn}
C {lab_pin.sym} 0 740 0 1 {name=l207 lab=gnd}
