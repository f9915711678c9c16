v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -700 -300 0 0 {name=p1 lab=inp}
C {ipin.sym} -700 -260 0 0 {name=p2 lab=inn}
C {opin.sym} -700 -220 0 0 {name=p3 lab=outp}
C {opin.sym} -700 -180 0 0 {name=p4 lab=outn}
C {ipin.sym} -700 -140 0 0 {name=p5 lab=vbn}
C {iopin.sym} -700 -100 0 0 {name=p6 lab=vdd}
C {iopin.sym} -700 -60 0 0 {name=p7 lab=gnd}
C {sg13g2_pr/rppd.sym} -400 -300 0 0 {name=R1P
w=4e-6
l=1.485e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
N -400 -330 -400 -350 {lab=inp}
C {lab_pin.sym} -400 -350 0 1 {name=l1 lab=inp}
N -400 -270 -400 -250 {lab=mp}
C {lab_pin.sym} -400 -250 0 1 {name=l2 lab=mp}
C {sg13g2_pr/cap_cmim.sym} -300 -300 0 0 {name=C1P
model=cap_cmim
w=28.94e-6
l=28.94e-6
m=1
spiceprefix=X}
N -300 -330 -300 -350 {lab=outp}
C {lab_pin.sym} -300 -350 0 1 {name=l3 lab=outp}
N -300 -270 -300 -250 {lab=mp}
C {lab_pin.sym} -300 -250 0 1 {name=l4 lab=mp}
C {sg13g2_pr/rppd.sym} -200 -300 0 0 {name=R2P
w=4e-6
l=2.808e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
N -200 -330 -200 -350 {lab=mp}
C {lab_pin.sym} -200 -350 0 1 {name=l5 lab=mp}
N -200 -270 -200 -250 {lab=bp}
C {lab_pin.sym} -200 -250 0 1 {name=l6 lab=bp}
C {sg13g2_pr/cap_cmim.sym} -100 -300 0 0 {name=C2P
model=cap_cmim
w=9.65e-6
l=9.65e-6
m=1
spiceprefix=X}
N -100 -330 -100 -350 {lab=vdd}
C {lab_pin.sym} -100 -350 0 1 {name=l7 lab=vdd}
N -100 -270 -100 -250 {lab=bp}
C {lab_pin.sym} -100 -250 0 1 {name=l8 lab=bp}
C {sg13g2_pr/rppd.sym} 300 -300 0 0 {name=RCP
w=10e-6
l=1.3e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
N 300 -330 300 -350 {lab=vdd}
C {lab_pin.sym} 300 -350 0 1 {name=l13 lab=vdd}
N 300 -270 300 -250 {lab=cp}
C {lab_pin.sym} 300 -250 0 1 {name=l14 lab=cp}
C {sg13g2_pr/npn13G2.sym} 300 -100 0 0 {name=QP
model=npn13G2
spiceprefix=X
Nx=10}
N 320 -130 320 -150 {lab=cp}
C {lab_pin.sym} 320 -150 0 1 {name=l15 lab=cp}
N 280 -100 260 -100 {lab=bp}
C {lab_pin.sym} 260 -100 0 1 {name=l16 lab=bp}
N 320 -100 360 -100 {lab=gnd}
C {lab_pin.sym} 360 -100 0 1 {name=l17 lab=gnd}
N 320 -70 320 -50 {lab=outp}
C {lab_pin.sym} 320 -50 0 1 {name=l18 lab=outp}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 100 0 0 {name=MP
l=1u
w=100u
ng=10
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 320 70 320 50 {lab=outp}
C {lab_pin.sym} 320 50 0 1 {name=l19 lab=outp}
N 280 100 260 100 {lab=vbn}
C {lab_pin.sym} 260 100 0 1 {name=l20 lab=vbn}
N 320 100 360 100 {lab=gnd}
C {lab_pin.sym} 360 100 0 1 {name=l21 lab=gnd}
N 320 130 320 150 {lab=sp}
C {lab_pin.sym} 320 150 0 1 {name=l22 lab=sp}
C {sg13g2_pr/rppd.sym} 300 260 0 0 {name=RSP
w=50e-6
l=7.5e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
N 300 230 300 210 {lab=sp}
C {lab_pin.sym} 300 210 0 1 {name=l23 lab=sp}
N 300 290 300 310 {lab=gnd}
C {lab_pin.sym} 300 310 0 1 {name=l24 lab=gnd}
C {sg13g2_pr/rppd.sym} 700 -300 0 0 {name=R1N
w=4e-6
l=1.485e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
N 700 -330 700 -350 {lab=inn}
C {lab_pin.sym} 700 -350 0 1 {name=l25 lab=inn}
N 700 -270 700 -250 {lab=mn}
C {lab_pin.sym} 700 -250 0 1 {name=l26 lab=mn}
C {sg13g2_pr/cap_cmim.sym} 800 -300 0 0 {name=C1N
model=cap_cmim
w=28.94e-6
l=28.94e-6
m=1
spiceprefix=X}
N 800 -330 800 -350 {lab=outn}
C {lab_pin.sym} 800 -350 0 1 {name=l27 lab=outn}
N 800 -270 800 -250 {lab=mn}
C {lab_pin.sym} 800 -250 0 1 {name=l28 lab=mn}
C {sg13g2_pr/rppd.sym} 900 -300 0 0 {name=R2N
w=4e-6
l=2.808e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
N 900 -330 900 -350 {lab=mn}
C {lab_pin.sym} 900 -350 0 1 {name=l29 lab=mn}
N 900 -270 900 -250 {lab=bn}
C {lab_pin.sym} 900 -250 0 1 {name=l30 lab=bn}
C {sg13g2_pr/cap_cmim.sym} 1000 -300 0 0 {name=C2N
model=cap_cmim
w=9.65e-6
l=9.65e-6
m=1
spiceprefix=X}
N 1000 -330 1000 -350 {lab=vdd}
C {lab_pin.sym} 1000 -350 0 1 {name=l31 lab=vdd}
N 1000 -270 1000 -250 {lab=bn}
C {lab_pin.sym} 1000 -250 0 1 {name=l32 lab=bn}
C {sg13g2_pr/rppd.sym} 1400 -300 0 0 {name=RCN
w=10e-6
l=1.3e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
N 1400 -330 1400 -350 {lab=vdd}
C {lab_pin.sym} 1400 -350 0 1 {name=l37 lab=vdd}
N 1400 -270 1400 -250 {lab=cn}
C {lab_pin.sym} 1400 -250 0 1 {name=l38 lab=cn}
C {sg13g2_pr/npn13G2.sym} 1400 -100 0 0 {name=QN
model=npn13G2
spiceprefix=X
Nx=10}
N 1420 -130 1420 -150 {lab=cn}
C {lab_pin.sym} 1420 -150 0 1 {name=l39 lab=cn}
N 1380 -100 1360 -100 {lab=bn}
C {lab_pin.sym} 1360 -100 0 1 {name=l40 lab=bn}
N 1420 -100 1460 -100 {lab=gnd}
C {lab_pin.sym} 1460 -100 0 1 {name=l41 lab=gnd}
N 1420 -70 1420 -50 {lab=outn}
C {lab_pin.sym} 1420 -50 0 1 {name=l42 lab=outn}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 100 0 0 {name=MN
l=1u
w=100u
ng=10
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 1420 70 1420 50 {lab=outn}
C {lab_pin.sym} 1420 50 0 1 {name=l43 lab=outn}
N 1380 100 1360 100 {lab=vbn}
C {lab_pin.sym} 1360 100 0 1 {name=l44 lab=vbn}
N 1420 100 1460 100 {lab=gnd}
C {lab_pin.sym} 1460 100 0 1 {name=l45 lab=gnd}
N 1420 130 1420 150 {lab=sn}
C {lab_pin.sym} 1420 150 0 1 {name=l46 lab=sn}
C {sg13g2_pr/rppd.sym} 1400 260 0 0 {name=RSN
w=50e-6
l=7.5e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
N 1400 230 1400 210 {lab=sn}
C {lab_pin.sym} 1400 210 0 1 {name=l47 lab=sn}
N 1400 290 1400 310 {lab=gnd}
C {lab_pin.sym} 1400 310 0 1 {name=l48 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 1800 -100 0 0 {name=CW1
model=cparasitic
C=20f
spiceprefix=X}
N 1800 -130 1800 -150 {lab=outp}
C {lab_pin.sym} 1800 -150 0 1 {name=l49 lab=outp}
N 1800 -70 1800 -50 {lab=gnd}
C {lab_pin.sym} 1800 -50 0 1 {name=l50 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 1900 -100 0 0 {name=CW2
model=cparasitic
C=20f
spiceprefix=X}
N 1900 -130 1900 -150 {lab=outn}
C {lab_pin.sym} 1900 -150 0 1 {name=l51 lab=outn}
N 1900 -70 1900 -50 {lab=gnd}
C {lab_pin.sym} 1900 -50 0 1 {name=l52 lab=gnd}
T {Sallen-Key low-pass around each follower:\nR1 114 ohm, which with the 68 ohm load\nfeeds R2 200 ohm, C1 1.26 pF to the output,\nC2 0.14 pF, poles near 1.9 GHz with Q 0.7\nflat across the IF channel, about 12 dB\non a 2.6 GHz LO} -420 -470 0 0 0.2 0.2 {}
T {RCP RCN 40 ohm take 0.1 V\nfrom the follower's V_CE,\nso the loads may grow} 380 -360 0 0 0.2 0.2 {}
T {QP QN Nx=10\nfollowers at 2.5 mA} 380 -140 0 0 0.2 0.2 {}
T {MP MN 10 x 10u/1u\nwith RSP RSN 40 ohm\n2.5 mA sinks, 50 times\nthe NMOS reference} 380 80 0 0 0.2 0.2 {}
T {Wire estimates} 1780 0 0 0 0.2 0.2 {}
T {npn13G2 scales its junctions with Nx.\nThe kit's MOS subcircuits compute junction areas and perimeters\nfrom w and ng when as=0, so those stay unset.} -700 420 0 0 0.2 0.2 {}
