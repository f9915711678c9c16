v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -700 -400 0 0 {name=p1 lab=inp}
C {ipin.sym} -700 -360 0 0 {name=p2 lab=inn}
C {opin.sym} -700 -320 0 0 {name=p3 lab=out}
C {iopin.sym} -700 -280 0 0 {name=p4 lab=rail}
C {iopin.sym} -700 -240 0 0 {name=p5 lab=vddd}
C {iopin.sym} -700 -200 0 0 {name=p6 lab=gnd}
C {sg13g2_pr/rppd.sym} -400 -300 0 0 {name=RREF
w=0.5e-6
l=156e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
N -400 -330 -400 -350 {lab=rail}
C {lab_pin.sym} -400 -350 0 1 {name=l1 lab=rail}
N -400 -270 -400 -250 {lab=bias}
C {lab_pin.sym} -400 -250 0 1 {name=l2 lab=bias}
C {sg13g2_pr/sg13_hv_nmos.sym} -420 0 0 0 {name=MB
l=1u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
N -400 -30 -400 -50 {lab=bias}
C {lab_pin.sym} -400 -50 0 1 {name=l3 lab=bias}
N -400 30 -400 50 {lab=gnd}
C {lab_pin.sym} -400 50 0 1 {name=l4 lab=gnd}
N -440 0 -460 0 {lab=bias}
C {lab_pin.sym} -460 0 0 0 {name=l5 lab=bias}
N -400 0 -340 0 {lab=gnd}
C {lab_pin.sym} -340 0 0 1 {name=l6 lab=gnd}
T {RREF 82 kohm from rail
about 18 uA at rail 2.4 V.
All bias comes from rail,
so the block is dead when rail is 0} -560 -460 0 0 0.2 0.2 {}
T {MB reference diode
4u/1u, one tail finger} -560 90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 -400 0 0 {name=R1A
w=1e-6
l=22e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
N 400 -430 400 -450 {lab=rail}
C {lab_pin.sym} 400 -450 0 1 {name=l7 lab=rail}
N 400 -370 400 -350 {lab=stage1_n}
C {lab_pin.sym} 400 -350 0 1 {name=l8 lab=stage1_n}
C {sg13g2_pr/rppd.sym} 600 -400 0 0 {name=R1B
w=1e-6
l=22e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
N 600 -430 600 -450 {lab=rail}
C {lab_pin.sym} 600 -450 0 1 {name=l9 lab=rail}
N 600 -370 600 -350 {lab=stage1_p}
C {lab_pin.sym} 600 -350 0 1 {name=l10 lab=stage1_p}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 -200 0 0 {name=M1A
l=1u
w=24u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 400 -230 400 -250 {lab=stage1_n}
C {lab_pin.sym} 400 -250 0 1 {name=l11 lab=stage1_n}
N 400 -170 400 -150 {lab=tail1}
C {lab_pin.sym} 400 -150 0 1 {name=l12 lab=tail1}
N 360 -200 340 -200 {lab=inp}
C {lab_pin.sym} 340 -200 0 0 {name=l13 lab=inp}
N 400 -200 460 -200 {lab=gnd}
C {lab_pin.sym} 460 -200 0 1 {name=l14 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 -200 0 0 {name=M1B
l=1u
w=24u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 600 -230 600 -250 {lab=stage1_p}
C {lab_pin.sym} 600 -250 0 1 {name=l15 lab=stage1_p}
N 600 -170 600 -150 {lab=tail1}
C {lab_pin.sym} 600 -150 0 1 {name=l16 lab=tail1}
N 560 -200 540 -200 {lab=inn}
C {lab_pin.sym} 540 -200 0 0 {name=l17 lab=inn}
N 600 -200 660 -200 {lab=gnd}
C {lab_pin.sym} 660 -200 0 1 {name=l18 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 0 0 0 {name=MT1
l=1u
w=32u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 500 -30 500 -50 {lab=tail1}
C {lab_pin.sym} 500 -50 0 1 {name=l19 lab=tail1}
N 500 30 500 50 {lab=gnd}
C {lab_pin.sym} 500 50 0 1 {name=l20 lab=gnd}
N 460 0 440 0 {lab=bias}
C {lab_pin.sym} 440 0 0 0 {name=l21 lab=bias}
N 500 0 560 0 {lab=gnd}
C {lab_pin.sym} 560 0 0 1 {name=l22 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 400 200 0 0 {name=CW1A
model=cparasitic
C=2f
spiceprefix=X}
N 400 170 400 150 {lab=stage1_n}
C {lab_pin.sym} 400 150 0 1 {name=l23 lab=stage1_n}
N 400 230 400 250 {lab=gnd}
C {lab_pin.sym} 400 250 0 1 {name=l24 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 600 200 0 0 {name=CW1B
model=cparasitic
C=2f
spiceprefix=X}
N 600 170 600 150 {lab=stage1_p}
C {lab_pin.sym} 600 150 0 1 {name=l25 lab=stage1_p}
N 600 230 600 250 {lab=gnd}
C {lab_pin.sym} 600 250 0 1 {name=l26 lab=gnd}
T {Stage 1, 144 uA tail
M1A M1B 24u/1u for about 2 mV sigma
and 100 fF at each input.
R1A R1B 5.8 kohm drop only 0.42 V,
so the pair stays saturated
with its inputs at rail - 0.2 V} 360 320 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 -400 0 0 {name=R2A
w=1e-6
l=30e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
N 800 -430 800 -450 {lab=rail}
C {lab_pin.sym} 800 -450 0 1 {name=l27 lab=rail}
N 800 -370 800 -350 {lab=stage2_n}
C {lab_pin.sym} 800 -350 0 1 {name=l28 lab=stage2_n}
C {sg13g2_pr/rppd.sym} 1000 -400 0 0 {name=R2B
w=1e-6
l=30e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
N 1000 -430 1000 -450 {lab=rail}
C {lab_pin.sym} 1000 -450 0 1 {name=l29 lab=rail}
N 1000 -370 1000 -350 {lab=stage2_p}
C {lab_pin.sym} 1000 -350 0 1 {name=l30 lab=stage2_p}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 -200 0 0 {name=M2A
l=0.45u
w=10u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 800 -230 800 -250 {lab=stage2_n}
C {lab_pin.sym} 800 -250 0 1 {name=l31 lab=stage2_n}
N 800 -170 800 -150 {lab=tail2}
C {lab_pin.sym} 800 -150 0 1 {name=l32 lab=tail2}
N 760 -200 740 -200 {lab=stage1_p}
C {lab_pin.sym} 740 -200 0 0 {name=l33 lab=stage1_p}
N 800 -200 860 -200 {lab=gnd}
C {lab_pin.sym} 860 -200 0 1 {name=l34 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 -200 0 0 {name=M2B
l=0.45u
w=10u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 1000 -230 1000 -250 {lab=stage2_p}
C {lab_pin.sym} 1000 -250 0 1 {name=l35 lab=stage2_p}
N 1000 -170 1000 -150 {lab=tail2}
C {lab_pin.sym} 1000 -150 0 1 {name=l36 lab=tail2}
N 960 -200 940 -200 {lab=stage1_n}
C {lab_pin.sym} 940 -200 0 0 {name=l37 lab=stage1_n}
N 1000 -200 1060 -200 {lab=gnd}
C {lab_pin.sym} 1060 -200 0 1 {name=l38 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 0 0 0 {name=MT2
l=1u
w=32u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 900 -30 900 -50 {lab=tail2}
C {lab_pin.sym} 900 -50 0 1 {name=l39 lab=tail2}
N 900 30 900 50 {lab=gnd}
C {lab_pin.sym} 900 50 0 1 {name=l40 lab=gnd}
N 860 0 840 0 {lab=bias}
C {lab_pin.sym} 840 0 0 0 {name=l41 lab=bias}
N 900 0 960 0 {lab=gnd}
C {lab_pin.sym} 960 0 0 1 {name=l42 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 800 200 0 0 {name=CW2A
model=cparasitic
C=2f
spiceprefix=X}
N 800 170 800 150 {lab=stage2_n}
C {lab_pin.sym} 800 150 0 1 {name=l43 lab=stage2_n}
N 800 230 800 250 {lab=gnd}
C {lab_pin.sym} 800 250 0 1 {name=l44 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 1000 200 0 0 {name=CW2B
model=cparasitic
C=2f
spiceprefix=X}
N 1000 170 1000 150 {lab=stage2_p}
C {lab_pin.sym} 1000 150 0 1 {name=l45 lab=stage2_p}
N 1000 230 1000 250 {lab=gnd}
C {lab_pin.sym} 1000 250 0 1 {name=l46 lab=gnd}
T {Stage 2, 144 uA tail
M2A M2B 10u/0.45u, 1.5 mV
sigma at the input after stage 1.
R2A R2B 7.9 kohm, 0.57 V drop} 760 320 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 -400 0 0 {name=R3A
w=1e-6
l=60e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
N 1200 -430 1200 -450 {lab=rail}
C {lab_pin.sym} 1200 -450 0 1 {name=l47 lab=rail}
N 1200 -370 1200 -350 {lab=stage3_n}
C {lab_pin.sym} 1200 -350 0 1 {name=l48 lab=stage3_n}
C {sg13g2_pr/rppd.sym} 1400 -400 0 0 {name=R3B
w=1e-6
l=60e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
N 1400 -430 1400 -450 {lab=rail}
C {lab_pin.sym} 1400 -450 0 1 {name=l49 lab=rail}
N 1400 -370 1400 -350 {lab=stage3_p}
C {lab_pin.sym} 1400 -350 0 1 {name=l50 lab=stage3_p}
C {sg13g2_pr/sg13_hv_nmos.sym} 1180 -200 0 0 {name=M3A
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 1200 -230 1200 -250 {lab=stage3_n}
C {lab_pin.sym} 1200 -250 0 1 {name=l51 lab=stage3_n}
N 1200 -170 1200 -150 {lab=tail3}
C {lab_pin.sym} 1200 -150 0 1 {name=l52 lab=tail3}
N 1160 -200 1140 -200 {lab=stage2_p}
C {lab_pin.sym} 1140 -200 0 0 {name=l53 lab=stage2_p}
N 1200 -200 1260 -200 {lab=gnd}
C {lab_pin.sym} 1260 -200 0 1 {name=l54 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1380 -200 0 0 {name=M3B
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 1400 -230 1400 -250 {lab=stage3_p}
C {lab_pin.sym} 1400 -250 0 1 {name=l55 lab=stage3_p}
N 1400 -170 1400 -150 {lab=tail3}
C {lab_pin.sym} 1400 -150 0 1 {name=l56 lab=tail3}
N 1360 -200 1340 -200 {lab=stage2_n}
C {lab_pin.sym} 1340 -200 0 0 {name=l57 lab=stage2_n}
N 1400 -200 1460 -200 {lab=gnd}
C {lab_pin.sym} 1460 -200 0 1 {name=l58 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 0 0 0 {name=MT3
l=1u
w=16u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 1300 -30 1300 -50 {lab=tail3}
C {lab_pin.sym} 1300 -50 0 1 {name=l59 lab=tail3}
N 1300 30 1300 50 {lab=gnd}
C {lab_pin.sym} 1300 50 0 1 {name=l60 lab=gnd}
N 1260 0 1240 0 {lab=bias}
C {lab_pin.sym} 1240 0 0 0 {name=l61 lab=bias}
N 1300 0 1360 0 {lab=gnd}
C {lab_pin.sym} 1360 0 0 1 {name=l62 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 1200 200 0 0 {name=CW3A
model=cparasitic
C=2f
spiceprefix=X}
N 1200 170 1200 150 {lab=stage3_n}
C {lab_pin.sym} 1200 150 0 1 {name=l63 lab=stage3_n}
N 1200 230 1200 250 {lab=gnd}
C {lab_pin.sym} 1200 250 0 1 {name=l64 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 1400 200 0 0 {name=CW3B
model=cparasitic
C=2f
spiceprefix=X}
N 1400 170 1400 150 {lab=stage3_p}
C {lab_pin.sym} 1400 150 0 1 {name=l65 lab=stage3_p}
N 1400 230 1400 250 {lab=gnd}
C {lab_pin.sym} 1400 250 0 1 {name=l66 lab=gnd}
T {Stage 3, 72 uA tail
small pair for speed, gain 4
R3A R3B 15.8 kohm, 0.57 V drop} 1160 320 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 -400 0 0 {name=R4A
w=1e-6
l=60e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
N 1600 -430 1600 -450 {lab=rail}
C {lab_pin.sym} 1600 -450 0 1 {name=l67 lab=rail}
N 1600 -370 1600 -350 {lab=stage4_n}
C {lab_pin.sym} 1600 -350 0 1 {name=l68 lab=stage4_n}
C {sg13g2_pr/rppd.sym} 1800 -400 0 0 {name=R4B
w=1e-6
l=60e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
N 1800 -430 1800 -450 {lab=rail}
C {lab_pin.sym} 1800 -450 0 1 {name=l69 lab=rail}
N 1800 -370 1800 -350 {lab=stage4_p}
C {lab_pin.sym} 1800 -350 0 1 {name=l70 lab=stage4_p}
C {sg13g2_pr/sg13_hv_nmos.sym} 1580 -200 0 0 {name=M4A
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 1600 -230 1600 -250 {lab=stage4_n}
C {lab_pin.sym} 1600 -250 0 1 {name=l71 lab=stage4_n}
N 1600 -170 1600 -150 {lab=tail4}
C {lab_pin.sym} 1600 -150 0 1 {name=l72 lab=tail4}
N 1560 -200 1540 -200 {lab=stage3_p}
C {lab_pin.sym} 1540 -200 0 0 {name=l73 lab=stage3_p}
N 1600 -200 1660 -200 {lab=gnd}
C {lab_pin.sym} 1660 -200 0 1 {name=l74 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1780 -200 0 0 {name=M4B
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 1800 -230 1800 -250 {lab=stage4_p}
C {lab_pin.sym} 1800 -250 0 1 {name=l75 lab=stage4_p}
N 1800 -170 1800 -150 {lab=tail4}
C {lab_pin.sym} 1800 -150 0 1 {name=l76 lab=tail4}
N 1760 -200 1740 -200 {lab=stage3_n}
C {lab_pin.sym} 1740 -200 0 0 {name=l77 lab=stage3_n}
N 1800 -200 1860 -200 {lab=gnd}
C {lab_pin.sym} 1860 -200 0 1 {name=l78 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 0 0 0 {name=MT4
l=1u
w=16u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 1700 -30 1700 -50 {lab=tail4}
C {lab_pin.sym} 1700 -50 0 1 {name=l79 lab=tail4}
N 1700 30 1700 50 {lab=gnd}
C {lab_pin.sym} 1700 50 0 1 {name=l80 lab=gnd}
N 1660 0 1640 0 {lab=bias}
C {lab_pin.sym} 1640 0 0 0 {name=l81 lab=bias}
N 1700 0 1760 0 {lab=gnd}
C {lab_pin.sym} 1760 0 0 1 {name=l82 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 1600 200 0 0 {name=CW4A
model=cparasitic
C=2f
spiceprefix=X}
N 1600 170 1600 150 {lab=stage4_n}
C {lab_pin.sym} 1600 150 0 1 {name=l83 lab=stage4_n}
N 1600 230 1600 250 {lab=gnd}
C {lab_pin.sym} 1600 250 0 1 {name=l84 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 1800 200 0 0 {name=CW4B
model=cparasitic
C=2f
spiceprefix=X}
N 1800 170 1800 150 {lab=stage4_p}
C {lab_pin.sym} 1800 150 0 1 {name=l85 lab=stage4_p}
N 1800 230 1800 250 {lab=gnd}
C {lab_pin.sym} 1800 250 0 1 {name=l86 lab=gnd}
T {Stage 4, as stage 3} 1560 320 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 -400 0 0 {name=R5A
w=1e-6
l=60e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
N 2000 -430 2000 -450 {lab=rail}
C {lab_pin.sym} 2000 -450 0 1 {name=l87 lab=rail}
N 2000 -370 2000 -350 {lab=stage5_n}
C {lab_pin.sym} 2000 -350 0 1 {name=l88 lab=stage5_n}
C {sg13g2_pr/rppd.sym} 2200 -400 0 0 {name=R5B
w=1e-6
l=60e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
N 2200 -430 2200 -450 {lab=rail}
C {lab_pin.sym} 2200 -450 0 1 {name=l89 lab=rail}
N 2200 -370 2200 -350 {lab=stage5_p}
C {lab_pin.sym} 2200 -350 0 1 {name=l90 lab=stage5_p}
C {sg13g2_pr/sg13_hv_nmos.sym} 1980 -200 0 0 {name=M5A
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 2000 -230 2000 -250 {lab=stage5_n}
C {lab_pin.sym} 2000 -250 0 1 {name=l91 lab=stage5_n}
N 2000 -170 2000 -150 {lab=tail5}
C {lab_pin.sym} 2000 -150 0 1 {name=l92 lab=tail5}
N 1960 -200 1940 -200 {lab=stage4_p}
C {lab_pin.sym} 1940 -200 0 0 {name=l93 lab=stage4_p}
N 2000 -200 2060 -200 {lab=gnd}
C {lab_pin.sym} 2060 -200 0 1 {name=l94 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2180 -200 0 0 {name=M5B
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 2200 -230 2200 -250 {lab=stage5_p}
C {lab_pin.sym} 2200 -250 0 1 {name=l95 lab=stage5_p}
N 2200 -170 2200 -150 {lab=tail5}
C {lab_pin.sym} 2200 -150 0 1 {name=l96 lab=tail5}
N 2160 -200 2140 -200 {lab=stage4_n}
C {lab_pin.sym} 2140 -200 0 0 {name=l97 lab=stage4_n}
N 2200 -200 2260 -200 {lab=gnd}
C {lab_pin.sym} 2260 -200 0 1 {name=l98 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 0 0 0 {name=MT5
l=1u
w=16u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 2100 -30 2100 -50 {lab=tail5}
C {lab_pin.sym} 2100 -50 0 1 {name=l99 lab=tail5}
N 2100 30 2100 50 {lab=gnd}
C {lab_pin.sym} 2100 50 0 1 {name=l100 lab=gnd}
N 2060 0 2040 0 {lab=bias}
C {lab_pin.sym} 2040 0 0 0 {name=l101 lab=bias}
N 2100 0 2160 0 {lab=gnd}
C {lab_pin.sym} 2160 0 0 1 {name=l102 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 2000 200 0 0 {name=CW5A
model=cparasitic
C=2f
spiceprefix=X}
N 2000 170 2000 150 {lab=stage5_n}
C {lab_pin.sym} 2000 150 0 1 {name=l103 lab=stage5_n}
N 2000 230 2000 250 {lab=gnd}
C {lab_pin.sym} 2000 250 0 1 {name=l104 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 2200 200 0 0 {name=CW5B
model=cparasitic
C=2f
spiceprefix=X}
N 2200 170 2200 150 {lab=stage5_p}
C {lab_pin.sym} 2200 150 0 1 {name=l105 lab=stage5_p}
N 2200 230 2200 250 {lab=gnd}
C {lab_pin.sym} 2200 250 0 1 {name=l106 lab=gnd}
T {Stage 5, as stage 3} 1960 320 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 -400 0 0 {name=R6A
w=1e-6
l=84e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
N 2400 -430 2400 -450 {lab=rail}
C {lab_pin.sym} 2400 -450 0 1 {name=l107 lab=rail}
N 2400 -370 2400 -350 {lab=stage6_n}
C {lab_pin.sym} 2400 -350 0 1 {name=l108 lab=stage6_n}
C {sg13g2_pr/rppd.sym} 2600 -400 0 0 {name=R6B
w=1e-6
l=84e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
N 2600 -430 2600 -450 {lab=rail}
C {lab_pin.sym} 2600 -450 0 1 {name=l109 lab=rail}
N 2600 -370 2600 -350 {lab=stage6_p}
C {lab_pin.sym} 2600 -350 0 1 {name=l110 lab=stage6_p}
C {sg13g2_pr/sg13_hv_nmos.sym} 2380 -200 0 0 {name=M6A
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 2400 -230 2400 -250 {lab=stage6_n}
C {lab_pin.sym} 2400 -250 0 1 {name=l111 lab=stage6_n}
N 2400 -170 2400 -150 {lab=tail6}
C {lab_pin.sym} 2400 -150 0 1 {name=l112 lab=tail6}
N 2360 -200 2340 -200 {lab=stage5_p}
C {lab_pin.sym} 2340 -200 0 0 {name=l113 lab=stage5_p}
N 2400 -200 2460 -200 {lab=gnd}
C {lab_pin.sym} 2460 -200 0 1 {name=l114 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2580 -200 0 0 {name=M6B
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 2600 -230 2600 -250 {lab=stage6_p}
C {lab_pin.sym} 2600 -250 0 1 {name=l115 lab=stage6_p}
N 2600 -170 2600 -150 {lab=tail6}
C {lab_pin.sym} 2600 -150 0 1 {name=l116 lab=tail6}
N 2560 -200 2540 -200 {lab=stage5_n}
C {lab_pin.sym} 2540 -200 0 0 {name=l117 lab=stage5_n}
N 2600 -200 2660 -200 {lab=gnd}
C {lab_pin.sym} 2660 -200 0 1 {name=l118 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2480 0 0 0 {name=MT6
l=1u
w=16u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 2500 -30 2500 -50 {lab=tail6}
C {lab_pin.sym} 2500 -50 0 1 {name=l119 lab=tail6}
N 2500 30 2500 50 {lab=gnd}
C {lab_pin.sym} 2500 50 0 1 {name=l120 lab=gnd}
N 2460 0 2440 0 {lab=bias}
C {lab_pin.sym} 2440 0 0 0 {name=l121 lab=bias}
N 2500 0 2560 0 {lab=gnd}
C {lab_pin.sym} 2560 0 0 1 {name=l122 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 2400 200 0 0 {name=CW6A
model=cparasitic
C=2f
spiceprefix=X}
N 2400 170 2400 150 {lab=stage6_n}
C {lab_pin.sym} 2400 150 0 1 {name=l123 lab=stage6_n}
N 2400 230 2400 250 {lab=gnd}
C {lab_pin.sym} 2400 250 0 1 {name=l124 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 2600 200 0 0 {name=CW6B
model=cparasitic
C=2f
spiceprefix=X}
N 2600 170 2600 150 {lab=stage6_p}
C {lab_pin.sym} 2600 150 0 1 {name=l125 lab=stage6_p}
N 2600 230 2600 250 {lab=gnd}
C {lab_pin.sym} 2600 250 0 1 {name=l126 lab=gnd}
T {Stage 6, as stage 3
R6A R6B 22 kohm, 0.8 V drop,
so the swing of 1.6 V
switches MPA and MPB fully} 2360 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 -400 0 0 {name=MPA
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
N 3020 -430 3020 -450 {lab=rail}
C {lab_pin.sym} 3020 -450 0 1 {name=l127 lab=rail}
N 3020 -370 3020 -350 {lab=decision}
C {lab_pin.sym} 3020 -350 0 1 {name=l128 lab=decision}
N 2980 -400 2960 -400 {lab=stage6_p}
C {lab_pin.sym} 2960 -400 0 0 {name=l129 lab=stage6_p}
N 3020 -400 3080 -400 {lab=rail}
C {lab_pin.sym} 3080 -400 0 1 {name=l130 lab=rail}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 -400 0 0 {name=MPB
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
N 3220 -430 3220 -450 {lab=rail}
C {lab_pin.sym} 3220 -450 0 1 {name=l131 lab=rail}
N 3220 -370 3220 -350 {lab=mirror}
C {lab_pin.sym} 3220 -350 0 1 {name=l132 lab=mirror}
N 3180 -400 3160 -400 {lab=stage6_n}
C {lab_pin.sym} 3160 -400 0 0 {name=l133 lab=stage6_n}
N 3220 -400 3280 -400 {lab=rail}
C {lab_pin.sym} 3280 -400 0 1 {name=l134 lab=rail}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 -100 0 0 {name=MNA
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 3020 -130 3020 -150 {lab=decision}
C {lab_pin.sym} 3020 -150 0 1 {name=l135 lab=decision}
N 3020 -70 3020 -50 {lab=gnd}
C {lab_pin.sym} 3020 -50 0 1 {name=l136 lab=gnd}
N 2980 -100 2960 -100 {lab=mirror}
C {lab_pin.sym} 2960 -100 0 0 {name=l137 lab=mirror}
N 3020 -100 3080 -100 {lab=gnd}
C {lab_pin.sym} 3080 -100 0 1 {name=l138 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 -100 0 0 {name=MNB
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 3220 -130 3220 -150 {lab=mirror}
C {lab_pin.sym} 3220 -150 0 1 {name=l139 lab=mirror}
N 3220 -70 3220 -50 {lab=gnd}
C {lab_pin.sym} 3220 -50 0 1 {name=l140 lab=gnd}
N 3180 -100 3160 -100 {lab=mirror}
C {lab_pin.sym} 3160 -100 0 0 {name=l141 lab=mirror}
N 3220 -100 3280 -100 {lab=gnd}
C {lab_pin.sym} 3280 -100 0 1 {name=l142 lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2750 -400 0 0 {name=MPU
l=8u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
N 2770 -430 2770 -450 {lab=rail}
C {lab_pin.sym} 2770 -450 0 1 {name=l143 lab=rail}
N 2770 -370 2770 -350 {lab=decision}
C {lab_pin.sym} 2770 -350 0 1 {name=l144 lab=decision}
N 2730 -400 2710 -400 {lab=gnd}
C {lab_pin.sym} 2710 -400 0 0 {name=l145 lab=gnd}
N 2770 -400 2830 -400 {lab=rail}
C {lab_pin.sym} 2830 -400 0 1 {name=l146 lab=rail}
C {sg13g2_pr/cap_cmim.sym} 2770 -100 0 0 {name=CB
model=cap_cmim
w=2.6e-6
l=2.6e-6
m=1
spiceprefix=X}
N 2770 -130 2770 -150 {lab=rail}
C {lab_pin.sym} 2770 -150 0 1 {name=l147 lab=rail}
N 2770 -70 2770 -50 {lab=decision}
C {lab_pin.sym} 2770 -50 0 1 {name=l148 lab=decision}
T {MPU 0.5u/8u, 2 to 3 uA, and CB 10 fF
hold decision high while rail comes up
and the chain is still dead, so that out
stays 0. MPU is kept weak because its
current shifts the trip point} 2710 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3100 200 0 0 {name=CW7
model=cparasitic
C=2f
spiceprefix=X}
N 3100 170 3100 150 {lab=decision}
C {lab_pin.sym} 3100 150 0 1 {name=l149 lab=decision}
N 3100 230 3100 250 {lab=gnd}
C {lab_pin.sym} 3100 250 0 1 {name=l150 lab=gnd}
T {MPA MPB 2u/0.45u common source on rail,
one fully on and one off after a decision,
small to hold the on branch near 50 uA.
MNA MNB 1u/0.45u mirror.} 2960 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3500 -100 0 0 {name=MN1
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 3520 -130 3520 -150 {lab=drive}
C {lab_pin.sym} 3520 -150 0 1 {name=l151 lab=drive}
N 3520 -70 3520 -50 {lab=gnd}
C {lab_pin.sym} 3520 -50 0 1 {name=l152 lab=gnd}
N 3480 -100 3460 -100 {lab=decision}
C {lab_pin.sym} 3460 -100 0 0 {name=l153 lab=decision}
N 3520 -100 3580 -100 {lab=gnd}
C {lab_pin.sym} 3580 -100 0 1 {name=l154 lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 3500 -400 0 0 {name=MP1
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
N 3520 -430 3520 -450 {lab=rail}
C {lab_pin.sym} 3520 -450 0 1 {name=l155 lab=rail}
N 3520 -370 3520 -350 {lab=drive}
C {lab_pin.sym} 3520 -350 0 1 {name=l156 lab=drive}
N 3480 -400 3460 -400 {lab=decision}
C {lab_pin.sym} 3460 -400 0 0 {name=l157 lab=decision}
N 3520 -400 3580 -400 {lab=rail}
C {lab_pin.sym} 3580 -400 0 1 {name=l158 lab=rail}
T {MN1 MP1 minimum rail inverter
squares the edge} 3460 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3800 -100 0 0 {name=MN3
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 3820 -130 3820 -150 {lab=level}
C {lab_pin.sym} 3820 -150 0 1 {name=l159 lab=level}
N 3820 -70 3820 -50 {lab=gnd}
C {lab_pin.sym} 3820 -50 0 1 {name=l160 lab=gnd}
N 3780 -100 3760 -100 {lab=drive}
C {lab_pin.sym} 3760 -100 0 0 {name=l161 lab=drive}
N 3820 -100 3880 -100 {lab=gnd}
C {lab_pin.sym} 3880 -100 0 1 {name=l162 lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 3800 -400 0 0 {name=MP3
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
N 3820 -430 3820 -450 {lab=vddd}
C {lab_pin.sym} 3820 -450 0 1 {name=l163 lab=vddd}
N 3820 -370 3820 -350 {lab=level}
C {lab_pin.sym} 3820 -350 0 1 {name=l164 lab=level}
N 3780 -400 3760 -400 {lab=drive}
C {lab_pin.sym} 3760 -400 0 0 {name=l165 lab=drive}
N 3820 -400 3880 -400 {lab=vddd}
C {lab_pin.sym} 3880 -400 0 1 {name=l166 lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4050 -100 0 0 {name=MN4
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 4070 -130 4070 -150 {lab=out}
C {lab_pin.sym} 4070 -150 0 1 {name=l167 lab=out}
N 4070 -70 4070 -50 {lab=gnd}
C {lab_pin.sym} 4070 -50 0 1 {name=l168 lab=gnd}
N 4030 -100 4010 -100 {lab=level}
C {lab_pin.sym} 4010 -100 0 0 {name=l169 lab=level}
N 4070 -100 4130 -100 {lab=gnd}
C {lab_pin.sym} 4130 -100 0 1 {name=l170 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 4050 -400 0 0 {name=MP4
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 4070 -430 4070 -450 {lab=vddd}
C {lab_pin.sym} 4070 -450 0 1 {name=l171 lab=vddd}
N 4070 -370 4070 -350 {lab=out}
C {lab_pin.sym} 4070 -350 0 1 {name=l172 lab=out}
N 4030 -400 4010 -400 {lab=level}
C {lab_pin.sym} 4010 -400 0 0 {name=l173 lab=level}
N 4070 -400 4130 -400 {lab=vddd}
C {lab_pin.sym} 4130 -400 0 1 {name=l174 lab=vddd}
T {MN3 MP3 thick oxide, gate on drive (0 or rail).
MP3 is off while rail is above vddd, so
vddd carries no static current. With rail
down, drive is 0 and MP3 holds level at vddd,
which holds out at 0.
MP3 4u/0.45u for the 1.08 V gate drive.
MN4 MP4 thin oxide on vddd, 20 fF load} 3760 320 0 0 0.2 0.2 {}
T {Wire estimates} 400 80 0 0 0.2 0.2 {}
T {The kit's MOS subcircuits compute junction areas and perimeters
from w and ng when as=0, so those stay unset.
Tails are fingers of MB (4u/1u each). Pairs and loads are
separate instances, so each draws its own mismatch.} -700 700 0 0 0.2 0.2 {}
