v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 320 -330 320 -350 {lab=vdd}
N 280 -300 260 -300 {lab=gp}
N 320 -270 320 -250 {lab=gp}
N 320 -300 400 -300 {lab=vdd}
N 580 -330 580 -350 {lab=vdd}
N 540 -300 520 -300 {lab=gp}
N 580 -270 580 -250 {lab=iref}
N 580 -300 660 -300 {lab=vdd}
N 840 -330 840 -350 {lab=vdd}
N 800 -300 780 -300 {lab=gp}
N 840 -270 840 -250 {lab=vbn}
N 840 -300 920 -300 {lab=vdd}
N 320 -90 320 -110 {lab=ct}
N 320 -30 320 -10 {lab=gp}
N 20 130 20 110 {lab=ibias}
N -20 160 -40 160 {lab=ibias}
N 20 160 80 160 {lab=gnd}
N 20 190 20 210 {lab=em}
N 20 210 20 230 {lab=em}
N 20 290 20 310 {lab=gnd}
N 320 130 320 110 {lab=ct}
N 280 160 260 160 {lab=ibias}
N 320 160 380 160 {lab=gnd}
N 320 190 320 210 {lab=et}
N 320 210 320 230 {lab=et}
N 320 290 320 310 {lab=gnd}
N 840 130 840 110 {lab=vbn}
N 800 160 780 160 {lab=vbn}
N 840 160 920 160 {lab=gnd}
N 840 190 840 210 {lab=sn0}
N 840 210 840 230 {lab=sn0}
N 840 290 840 310 {lab=gnd}
N 1140 130 1140 110 {lab=vlob}
N 1100 160 1080 160 {lab=vbn}
N 1140 160 1220 160 {lab=gnd}
N 1140 190 1140 210 {lab=sn1}
N 1140 210 1140 230 {lab=sn1}
N 1140 290 1140 310 {lab=gnd}
N 1140 -330 1140 -350 {lab=vdd}
N 1140 -270 1140 -250 {lab=vlob}
N 1780 -330 1780 -350 {lab=vlob}
N 1780 -270 1780 -250 {lab=gnd}
N 1860 -330 1860 -350 {lab=vlob}
N 1860 -270 1860 -250 {lab=gnd}
N 1940 -330 1940 -350 {lab=vlob}
N 1940 -270 1940 -250 {lab=gnd}
N 2020 -330 2020 -350 {lab=vlob}
N 2020 -270 2020 -250 {lab=gnd}
N 560 -90 560 -110 {lab=iref}
N 560 -30 560 -10 {lab=gnd}
N 1620 -330 1620 -350 {lab=vlob}
N 1620 -270 1620 -250 {lab=gnd}
N 1460 -330 1460 -350 {lab=vlob}
N 1460 -270 1460 -250 {lab=gnd}
C {ipin.sym} -500 -400 0 0 {name=p1 lab=ibias}
C {opin.sym} -500 -360 0 0 {name=p2 lab=iref}
C {opin.sym} -500 -320 0 0 {name=p3 lab=vlob}
C {opin.sym} -500 -280 0 0 {name=p4 lab=vbn}
C {iopin.sym} -500 -240 0 0 {name=p5 lab=vdd}
C {iopin.sym} -500 -200 0 0 {name=p6 lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -300 0 0 {name=MP0
l=1u
w=20u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 320 -350 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 260 -300 0 0 {name=l2 lab=gp}
C {lab_pin.sym} 320 -250 0 1 {name=l3 lab=gp}
C {lab_pin.sym} 400 -300 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 -300 0 0 {name=MP1
l=1u
w=130u
ng=13
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 580 -350 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 520 -300 0 0 {name=l6 lab=gp}
C {lab_pin.sym} 580 -250 0 1 {name=l7 lab=iref}
C {lab_pin.sym} 660 -300 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 820 -300 0 0 {name=MP2
l=1u
w=20u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 840 -350 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 780 -300 0 0 {name=l10 lab=gp}
C {lab_pin.sym} 840 -250 0 1 {name=l11 lab=vbn}
C {lab_pin.sym} 920 -300 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/rppd.sym} 320 -60 0 0 {name=RC
w=1e-6
l=22.8e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 320 -110 0 1 {name=l13 lab=ct}
C {lab_pin.sym} 320 -10 0 1 {name=l14 lab=gp}
C {sg13g2_pr/npn13G2.sym} 0 160 0 0 {name=QM
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 20 110 0 1 {name=l15 lab=ibias}
C {lab_pin.sym} -40 160 0 0 {name=l16 lab=ibias}
C {lab_pin.sym} 80 160 0 1 {name=l17 lab=gnd}
C {lab_pin.sym} 20 210 0 1 {name=l18 lab=em}
C {sg13g2_pr/rppd.sym} 20 260 0 0 {name=RM
w=1e-6
l=7.5e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 20 310 0 1 {name=l19 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 300 160 0 0 {name=QT
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 320 110 0 1 {name=l20 lab=ct}
C {lab_pin.sym} 260 160 0 0 {name=l21 lab=ibias}
C {lab_pin.sym} 380 160 0 1 {name=l22 lab=gnd}
C {lab_pin.sym} 320 210 0 1 {name=l23 lab=et}
C {sg13g2_pr/rppd.sym} 320 260 0 0 {name=RT
w=1e-6
l=7.5e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 320 310 0 1 {name=l24 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 820 160 0 0 {name=MN0
l=1u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 840 110 0 1 {name=l25 lab=vbn}
C {lab_pin.sym} 780 160 0 0 {name=l26 lab=vbn}
C {lab_pin.sym} 920 160 0 1 {name=l27 lab=gnd}
C {lab_pin.sym} 840 210 0 1 {name=l28 lab=sn0}
C {sg13g2_pr/rppd.sym} 840 260 0 0 {name=RN0
w=1e-6
l=7.5e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 840 310 0 1 {name=l29 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 160 0 0 {name=MN1
l=1u
w=22u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1140 110 0 1 {name=l30 lab=vlob}
C {lab_pin.sym} 1080 160 0 0 {name=l31 lab=vbn}
C {lab_pin.sym} 1220 160 0 1 {name=l32 lab=gnd}
C {lab_pin.sym} 1140 210 0 1 {name=l33 lab=sn1}
C {sg13g2_pr/rppd.sym} 1140 260 0 0 {name=RN1
w=11e-6
l=7.5e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1140 310 0 1 {name=l34 lab=gnd}
C {sg13g2_pr/rppd.sym} 1140 -300 0 0 {name=RD
w=10e-6
l=28.9e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1140 -350 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 1140 -250 0 1 {name=l36 lab=vlob}
C {sg13g2_pr/cap_cmim.sym} 1780 -300 0 0 {name=CD1
model=cap_cmim
w=41e-6
l=41e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1780 -350 0 1 {name=l102 lab=vlob}
C {lab_pin.sym} 1780 -250 0 1 {name=l103 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 1860 -300 0 0 {name=CD2
model=cap_cmim
w=41e-6
l=41e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1860 -350 0 1 {name=l104 lab=vlob}
C {lab_pin.sym} 1860 -250 0 1 {name=l105 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 1940 -300 0 0 {name=CD3
model=cap_cmim
w=41e-6
l=41e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1940 -350 0 1 {name=l106 lab=vlob}
C {lab_pin.sym} 1940 -250 0 1 {name=l107 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 2020 -300 0 0 {name=CD4
model=cap_cmim
w=41e-6
l=41e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 2020 -350 0 1 {name=l108 lab=vlob}
C {lab_pin.sym} 2020 -250 0 1 {name=l109 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 560 -60 0 0 {name=CW1
model=cparasitic
C=10f
spiceprefix=X}
C {lab_pin.sym} 560 -110 0 1 {name=l39 lab=iref}
C {lab_pin.sym} 560 -10 0 1 {name=l40 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 1460 -300 0 0 {name=CW2
model=cparasitic
C=20f
spiceprefix=X}
C {lab_pin.sym} 1460 -350 0 1 {name=l41 lab=vlob}
C {lab_pin.sym} 1460 -250 0 1 {name=l42 lab=gnd}
T {MP0 2 x 10u/1u
turnaround diode at 50 uA} 260 -450 0 0 0.2 0.2 {}
T {MP1 13 x 10u/1u
sources 0.325 mA into IREF} 520 -450 0 0 0.2 0.2 {}
T {MP2 50 uA into
the NMOS reference} 780 -450 0 0 0.2 0.2 {}
T {RC 6 kohm drops about 0.3 V
so QT stays below 1.5 V
collector-emitter at 2.75 V} 60 -90 0 0 0.2 0.2 {}
T {QM with RM 2 kohm
master diode, 50 uA
with 0.1 V degeneration} -60 350 0 0 0.2 0.2 {}
T {QT with RT
turnaround sink
1:1 with the master} 260 350 0 0 0.2 0.2 {}
T {MN0 with RN0
NMOS reference for the sinks
0.1 V degeneration} 780 350 0 0 0.2 0.2 {}
T {MN1 with RN1 11x
0.55 mA PTAT VLOB sink} 1080 350 0 0 0.2 0.2 {}
T {RD 760 ohm VLOB = VDD - 0.71 V
at 27 C and 2.5 V} 1100 -200 0 0 0.2 0.2 {}
T {CD1 to CD4 10 pF VLOB decoupling
where the LO terminations return, in four
units as one MIM may not exceed 5625 um2} 1740 -480 0 0 0.2 0.2 {}
T {Wire estimates} 520 40 0 0 0.2 0.2 {}
T {npn13G2 scales its junctions with Nx.
The kit's MOS subcircuits compute junction areas and perimeters
from w and ng when as=0, so those stay unset.} -500 480 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1620 -300 0 0 {name=RV
w=2e-6
l=34.3e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1620 -350 0 1 {name=l90 lab=vlob}
C {lab_pin.sym} 1620 -250 0 1 {name=l91 lab=gnd}
T {RV 4.5 kohm adds a flat share to the
VLOB current, so D = VDD - VLOB grows
about 1.4 mV/K instead of PTAT and rises
with VDD, which keeps both the RF pair
and the quad active and under 1.5 V} 1580 -200 0 0 0.2 0.2 {}
