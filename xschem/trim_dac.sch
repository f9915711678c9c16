v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -600 -330 -600 -350 {lab=iref}
N -600 -270 -600 -250 {lab=gnd}
N -20 0 -40 0 {lab=vbm}
N 20 0 80 0 {lab=gnd}
N 20 -30 20 -60 {lab=iref}
N 20 30 20 50 {lab=e0}
N 20 50 20 70 {lab=e0}
N 20 130 20 170 {lab=s0}
N -60 -60 20 -60 {lab=iref}
N -320 230 -340 230 {lab=t0}
N -280 260 -280 280 {lab=gnd}
N -280 230 -200 230 {lab=gnd}
N -280 200 -280 170 {lab=s0}
N -500 260 -500 280 {lab=gnd}
N -500 200 -500 170 {lab=s0}
N -500 170 -280 170 {lab=s0}
N -280 170 20 170 {lab=s0}
N -20 460 -40 460 {lab=vbm}
N 20 460 80 460 {lab=gnd}
N 20 430 20 400 {lab=iref}
N 20 490 20 510 {lab=e1a}
N 20 510 20 530 {lab=e1a}
N 20 590 20 630 {lab=s1}
N 220 460 200 460 {lab=vbm}
N 260 460 320 460 {lab=gnd}
N 260 430 260 400 {lab=iref}
N 260 490 260 510 {lab=e1b}
N 260 510 260 530 {lab=e1b}
N 260 590 260 630 {lab=s1}
N -60 400 20 400 {lab=iref}
N 20 400 260 400 {lab=iref}
N -320 690 -340 690 {lab=t1}
N -280 720 -280 740 {lab=gnd}
N -280 690 -200 690 {lab=gnd}
N -280 660 -280 630 {lab=s1}
N -500 720 -500 740 {lab=gnd}
N -500 660 -500 630 {lab=s1}
N -500 630 -280 630 {lab=s1}
N -280 630 20 630 {lab=s1}
N 20 630 260 630 {lab=s1}
N -20 920 -40 920 {lab=vbm}
N 20 920 80 920 {lab=gnd}
N 20 890 20 860 {lab=iref}
N 20 950 20 970 {lab=e2a}
N 20 970 20 990 {lab=e2a}
N 20 1050 20 1090 {lab=s2}
N 220 920 200 920 {lab=vbm}
N 260 920 320 920 {lab=gnd}
N 260 890 260 860 {lab=iref}
N 260 950 260 970 {lab=e2b}
N 260 970 260 990 {lab=e2b}
N 260 1050 260 1090 {lab=s2}
N 460 920 440 920 {lab=vbm}
N 500 920 560 920 {lab=gnd}
N 500 890 500 860 {lab=iref}
N 500 950 500 970 {lab=e2c}
N 500 970 500 990 {lab=e2c}
N 500 1050 500 1090 {lab=s2}
N 700 920 680 920 {lab=vbm}
N 740 920 800 920 {lab=gnd}
N 740 890 740 860 {lab=iref}
N 740 950 740 970 {lab=e2d}
N 740 970 740 990 {lab=e2d}
N 740 1050 740 1090 {lab=s2}
N -60 860 20 860 {lab=iref}
N 20 860 260 860 {lab=iref}
N 260 860 500 860 {lab=iref}
N 500 860 740 860 {lab=iref}
N -320 1150 -340 1150 {lab=t2}
N -280 1180 -280 1200 {lab=gnd}
N -280 1150 -200 1150 {lab=gnd}
N -280 1120 -280 1090 {lab=s2}
N -500 1180 -500 1200 {lab=gnd}
N -500 1120 -500 1090 {lab=s2}
N -500 1090 -280 1090 {lab=s2}
N -280 1090 20 1090 {lab=s2}
N 20 1090 260 1090 {lab=s2}
N 260 1090 500 1090 {lab=s2}
N 500 1090 740 1090 {lab=s2}
N -20 1380 -40 1380 {lab=vbm}
N 20 1380 80 1380 {lab=gnd}
N 20 1350 20 1320 {lab=iref}
N 20 1410 20 1430 {lab=e3a}
N 20 1430 20 1450 {lab=e3a}
N 20 1510 20 1550 {lab=s3}
N 220 1380 200 1380 {lab=vbm}
N 260 1380 320 1380 {lab=gnd}
N 260 1350 260 1320 {lab=iref}
N 260 1410 260 1430 {lab=e3b}
N 260 1430 260 1450 {lab=e3b}
N 260 1510 260 1550 {lab=s3}
N 460 1380 440 1380 {lab=vbm}
N 500 1380 560 1380 {lab=gnd}
N 500 1350 500 1320 {lab=iref}
N 500 1410 500 1430 {lab=e3c}
N 500 1430 500 1450 {lab=e3c}
N 500 1510 500 1550 {lab=s3}
N 700 1380 680 1380 {lab=vbm}
N 740 1380 800 1380 {lab=gnd}
N 740 1350 740 1320 {lab=iref}
N 740 1410 740 1430 {lab=e3d}
N 740 1430 740 1450 {lab=e3d}
N 740 1510 740 1550 {lab=s3}
N 940 1380 920 1380 {lab=vbm}
N 980 1380 1040 1380 {lab=gnd}
N 980 1350 980 1320 {lab=iref}
N 980 1410 980 1430 {lab=e3e}
N 980 1430 980 1450 {lab=e3e}
N 980 1510 980 1550 {lab=s3}
N 1180 1380 1160 1380 {lab=vbm}
N 1220 1380 1280 1380 {lab=gnd}
N 1220 1350 1220 1320 {lab=iref}
N 1220 1410 1220 1430 {lab=e3f}
N 1220 1430 1220 1450 {lab=e3f}
N 1220 1510 1220 1550 {lab=s3}
N 1420 1380 1400 1380 {lab=vbm}
N 1460 1380 1520 1380 {lab=gnd}
N 1460 1350 1460 1320 {lab=iref}
N 1460 1410 1460 1430 {lab=e3g}
N 1460 1430 1460 1450 {lab=e3g}
N 1460 1510 1460 1550 {lab=s3}
N 1660 1380 1640 1380 {lab=vbm}
N 1700 1380 1760 1380 {lab=gnd}
N 1700 1350 1700 1320 {lab=iref}
N 1700 1410 1700 1430 {lab=e3h}
N 1700 1430 1700 1450 {lab=e3h}
N 1700 1510 1700 1550 {lab=s3}
N -60 1320 20 1320 {lab=iref}
N 20 1320 260 1320 {lab=iref}
N 260 1320 500 1320 {lab=iref}
N 500 1320 740 1320 {lab=iref}
N 740 1320 980 1320 {lab=iref}
N 980 1320 1220 1320 {lab=iref}
N 1220 1320 1460 1320 {lab=iref}
N 1460 1320 1700 1320 {lab=iref}
N -320 1610 -340 1610 {lab=t3}
N -280 1640 -280 1660 {lab=gnd}
N -280 1610 -200 1610 {lab=gnd}
N -280 1580 -280 1550 {lab=s3}
N -500 1640 -500 1660 {lab=gnd}
N -500 1580 -500 1550 {lab=s3}
N -500 1550 -280 1550 {lab=s3}
N -280 1550 20 1550 {lab=s3}
N 20 1550 260 1550 {lab=s3}
N 260 1550 500 1550 {lab=s3}
N 500 1550 740 1550 {lab=s3}
N 740 1550 980 1550 {lab=s3}
N 980 1550 1220 1550 {lab=s3}
N 1220 1550 1460 1550 {lab=s3}
N 1460 1550 1700 1550 {lab=s3}
N -20 1840 -40 1840 {lab=vbm}
N 20 1840 80 1840 {lab=gnd}
N 20 1810 20 1780 {lab=iref}
N 20 1870 20 1890 {lab=e4a}
N 20 1890 20 1910 {lab=e4a}
N 20 1970 20 2010 {lab=s4}
N 220 1840 200 1840 {lab=vbm}
N 260 1840 320 1840 {lab=gnd}
N 260 1810 260 1780 {lab=iref}
N 260 1870 260 1890 {lab=e4b}
N 260 1890 260 1910 {lab=e4b}
N 260 1970 260 2010 {lab=s4}
N 460 1840 440 1840 {lab=vbm}
N 500 1840 560 1840 {lab=gnd}
N 500 1810 500 1780 {lab=iref}
N 500 1870 500 1890 {lab=e4c}
N 500 1890 500 1910 {lab=e4c}
N 500 1970 500 2010 {lab=s4}
N 700 1840 680 1840 {lab=vbm}
N 740 1840 800 1840 {lab=gnd}
N 740 1810 740 1780 {lab=iref}
N 740 1870 740 1890 {lab=e4d}
N 740 1890 740 1910 {lab=e4d}
N 740 1970 740 2010 {lab=s4}
N 940 1840 920 1840 {lab=vbm}
N 980 1840 1040 1840 {lab=gnd}
N 980 1810 980 1780 {lab=iref}
N 980 1870 980 1890 {lab=e4e}
N 980 1890 980 1910 {lab=e4e}
N 980 1970 980 2010 {lab=s4}
N 1180 1840 1160 1840 {lab=vbm}
N 1220 1840 1280 1840 {lab=gnd}
N 1220 1810 1220 1780 {lab=iref}
N 1220 1870 1220 1890 {lab=e4f}
N 1220 1890 1220 1910 {lab=e4f}
N 1220 1970 1220 2010 {lab=s4}
N 1420 1840 1400 1840 {lab=vbm}
N 1460 1840 1520 1840 {lab=gnd}
N 1460 1810 1460 1780 {lab=iref}
N 1460 1870 1460 1890 {lab=e4g}
N 1460 1890 1460 1910 {lab=e4g}
N 1460 1970 1460 2010 {lab=s4}
N 1660 1840 1640 1840 {lab=vbm}
N 1700 1840 1760 1840 {lab=gnd}
N 1700 1810 1700 1780 {lab=iref}
N 1700 1870 1700 1890 {lab=e4h}
N 1700 1890 1700 1910 {lab=e4h}
N 1700 1970 1700 2010 {lab=s4}
N 1900 1840 1880 1840 {lab=vbm}
N 1940 1840 2000 1840 {lab=gnd}
N 1940 1810 1940 1780 {lab=iref}
N 1940 1870 1940 1890 {lab=e4i}
N 1940 1890 1940 1910 {lab=e4i}
N 1940 1970 1940 2010 {lab=s4}
N 2140 1840 2120 1840 {lab=vbm}
N 2180 1840 2240 1840 {lab=gnd}
N 2180 1810 2180 1780 {lab=iref}
N 2180 1870 2180 1890 {lab=e4j}
N 2180 1890 2180 1910 {lab=e4j}
N 2180 1970 2180 2010 {lab=s4}
N 2380 1840 2360 1840 {lab=vbm}
N 2420 1840 2480 1840 {lab=gnd}
N 2420 1810 2420 1780 {lab=iref}
N 2420 1870 2420 1890 {lab=e4k}
N 2420 1890 2420 1910 {lab=e4k}
N 2420 1970 2420 2010 {lab=s4}
N 2620 1840 2600 1840 {lab=vbm}
N 2660 1840 2720 1840 {lab=gnd}
N 2660 1810 2660 1780 {lab=iref}
N 2660 1870 2660 1890 {lab=e4l}
N 2660 1890 2660 1910 {lab=e4l}
N 2660 1970 2660 2010 {lab=s4}
N 2860 1840 2840 1840 {lab=vbm}
N 2900 1840 2960 1840 {lab=gnd}
N 2900 1810 2900 1780 {lab=iref}
N 2900 1870 2900 1890 {lab=e4m}
N 2900 1890 2900 1910 {lab=e4m}
N 2900 1970 2900 2010 {lab=s4}
N 3100 1840 3080 1840 {lab=vbm}
N 3140 1840 3200 1840 {lab=gnd}
N 3140 1810 3140 1780 {lab=iref}
N 3140 1870 3140 1890 {lab=e4n}
N 3140 1890 3140 1910 {lab=e4n}
N 3140 1970 3140 2010 {lab=s4}
N 3340 1840 3320 1840 {lab=vbm}
N 3380 1840 3440 1840 {lab=gnd}
N 3380 1810 3380 1780 {lab=iref}
N 3380 1870 3380 1890 {lab=e4o}
N 3380 1890 3380 1910 {lab=e4o}
N 3380 1970 3380 2010 {lab=s4}
N 3580 1840 3560 1840 {lab=vbm}
N 3620 1840 3680 1840 {lab=gnd}
N 3620 1810 3620 1780 {lab=iref}
N 3620 1870 3620 1890 {lab=e4p}
N 3620 1890 3620 1910 {lab=e4p}
N 3620 1970 3620 2010 {lab=s4}
N -60 1780 20 1780 {lab=iref}
N 20 1780 260 1780 {lab=iref}
N 260 1780 500 1780 {lab=iref}
N 500 1780 740 1780 {lab=iref}
N 740 1780 980 1780 {lab=iref}
N 980 1780 1220 1780 {lab=iref}
N 1220 1780 1460 1780 {lab=iref}
N 1460 1780 1700 1780 {lab=iref}
N 1700 1780 1940 1780 {lab=iref}
N 1940 1780 2180 1780 {lab=iref}
N 2180 1780 2420 1780 {lab=iref}
N 2420 1780 2660 1780 {lab=iref}
N 2660 1780 2900 1780 {lab=iref}
N 2900 1780 3140 1780 {lab=iref}
N 3140 1780 3380 1780 {lab=iref}
N 3380 1780 3620 1780 {lab=iref}
N -320 2070 -340 2070 {lab=t4}
N -280 2100 -280 2120 {lab=gnd}
N -280 2070 -200 2070 {lab=gnd}
N -280 2040 -280 2010 {lab=s4}
N -500 2100 -500 2120 {lab=gnd}
N -500 2040 -500 2010 {lab=s4}
N -500 2010 -280 2010 {lab=s4}
N -280 2010 20 2010 {lab=s4}
N 20 2010 260 2010 {lab=s4}
N 260 2010 500 2010 {lab=s4}
N 500 2010 740 2010 {lab=s4}
N 740 2010 980 2010 {lab=s4}
N 980 2010 1220 2010 {lab=s4}
N 1220 2010 1460 2010 {lab=s4}
N 1460 2010 1700 2010 {lab=s4}
N 1700 2010 1940 2010 {lab=s4}
N 1940 2010 2180 2010 {lab=s4}
N 2180 2010 2420 2010 {lab=s4}
N 2420 2010 2660 2010 {lab=s4}
N 2660 2010 2900 2010 {lab=s4}
N 2900 2010 3140 2010 {lab=s4}
N 3140 2010 3380 2010 {lab=s4}
N 3380 2010 3620 2010 {lab=s4}
C {iopin.sym} -900 -300 0 0 {name=p1 lab=iref}
C {ipin.sym} -900 -260 0 0 {name=p2 lab=vbm}
C {ipin.sym} -900 -220 0 0 {name=p3 lab=t0}
C {ipin.sym} -900 -180 0 0 {name=p4 lab=t1}
C {ipin.sym} -900 -140 0 0 {name=p5 lab=t2}
C {ipin.sym} -900 -100 0 0 {name=p6 lab=t3}
C {ipin.sym} -900 -60 0 0 {name=p7 lab=t4}
C {iopin.sym} -900 -20 0 0 {name=p8 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} -600 -300 0 0 {name=CW1
model=cparasitic
C=20f
spiceprefix=X}
C {lab_pin.sym} -600 -350 0 1 {name=l1 lab=iref}
C {lab_pin.sym} -600 -250 0 1 {name=l2 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=QU0
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} -40 0 0 0 {name=l3 lab=vbm}
C {lab_pin.sym} 80 0 0 1 {name=l4 lab=gnd}
C {lab_pin.sym} 20 50 0 1 {name=l5 lab=e0}
C {sg13g2_pr/rppd.sym} 20 100 0 0 {name=RU0
w=0.5e-6
l=70.9e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} -60 -60 0 0 {name=l6 lab=iref}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 230 0 0 {name=S0
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} -340 230 0 0 {name=l7 lab=t0}
C {lab_pin.sym} -280 280 0 1 {name=l8 lab=gnd}
C {lab_pin.sym} -200 230 0 1 {name=l9 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} -500 230 0 0 {name=CW2
model=cparasitic
C=5f
spiceprefix=X}
C {lab_pin.sym} -500 280 0 1 {name=l10 lab=gnd}
C {lab_pin.sym} -500 170 0 0 {name=l11 lab=s0}
C {sg13g2_pr/npn13G2.sym} 0 460 0 0 {name=QU1A
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} -40 460 0 0 {name=l12 lab=vbm}
C {lab_pin.sym} 80 460 0 1 {name=l13 lab=gnd}
C {lab_pin.sym} 20 510 0 1 {name=l14 lab=e1a}
C {sg13g2_pr/rppd.sym} 20 560 0 0 {name=RU1A
w=0.5e-6
l=70.9e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/npn13G2.sym} 240 460 0 0 {name=QU1B
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 200 460 0 0 {name=l15 lab=vbm}
C {lab_pin.sym} 320 460 0 1 {name=l16 lab=gnd}
C {lab_pin.sym} 260 510 0 1 {name=l17 lab=e1b}
C {sg13g2_pr/rppd.sym} 260 560 0 0 {name=RU1B
w=0.5e-6
l=70.9e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} -60 400 0 0 {name=l18 lab=iref}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 690 0 0 {name=S1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} -340 690 0 0 {name=l19 lab=t1}
C {lab_pin.sym} -280 740 0 1 {name=l20 lab=gnd}
C {lab_pin.sym} -200 690 0 1 {name=l21 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} -500 690 0 0 {name=CW3
model=cparasitic
C=5f
spiceprefix=X}
C {lab_pin.sym} -500 740 0 1 {name=l22 lab=gnd}
C {lab_pin.sym} -500 630 0 0 {name=l23 lab=s1}
C {sg13g2_pr/npn13G2.sym} 0 920 0 0 {name=QU2A
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} -40 920 0 0 {name=l24 lab=vbm}
C {lab_pin.sym} 80 920 0 1 {name=l25 lab=gnd}
C {lab_pin.sym} 20 970 0 1 {name=l26 lab=e2a}
C {sg13g2_pr/rppd.sym} 20 1020 0 0 {name=RU2A
w=0.5e-6
l=70.9e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/npn13G2.sym} 240 920 0 0 {name=QU2B
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 200 920 0 0 {name=l27 lab=vbm}
C {lab_pin.sym} 320 920 0 1 {name=l28 lab=gnd}
C {lab_pin.sym} 260 970 0 1 {name=l29 lab=e2b}
C {sg13g2_pr/rppd.sym} 260 1020 0 0 {name=RU2B
w=0.5e-6
l=70.9e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/npn13G2.sym} 480 920 0 0 {name=QU2C
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 440 920 0 0 {name=l30 lab=vbm}
C {lab_pin.sym} 560 920 0 1 {name=l31 lab=gnd}
C {lab_pin.sym} 500 970 0 1 {name=l32 lab=e2c}
C {sg13g2_pr/rppd.sym} 500 1020 0 0 {name=RU2C
w=0.5e-6
l=70.9e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/npn13G2.sym} 720 920 0 0 {name=QU2D
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 680 920 0 0 {name=l33 lab=vbm}
C {lab_pin.sym} 800 920 0 1 {name=l34 lab=gnd}
C {lab_pin.sym} 740 970 0 1 {name=l35 lab=e2d}
C {sg13g2_pr/rppd.sym} 740 1020 0 0 {name=RU2D
w=0.5e-6
l=70.9e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} -60 860 0 0 {name=l36 lab=iref}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 1150 0 0 {name=S2
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} -340 1150 0 0 {name=l37 lab=t2}
C {lab_pin.sym} -280 1200 0 1 {name=l38 lab=gnd}
C {lab_pin.sym} -200 1150 0 1 {name=l39 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} -500 1150 0 0 {name=CW4
model=cparasitic
C=5f
spiceprefix=X}
C {lab_pin.sym} -500 1200 0 1 {name=l40 lab=gnd}
C {lab_pin.sym} -500 1090 0 0 {name=l41 lab=s2}
C {sg13g2_pr/npn13G2.sym} 0 1380 0 0 {name=QU3A
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} -40 1380 0 0 {name=l42 lab=vbm}
C {lab_pin.sym} 80 1380 0 1 {name=l43 lab=gnd}
C {lab_pin.sym} 20 1430 0 1 {name=l44 lab=e3a}
C {sg13g2_pr/rppd.sym} 20 1480 0 0 {name=RU3A
w=0.5e-6
l=70.9e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/npn13G2.sym} 240 1380 0 0 {name=QU3B
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 200 1380 0 0 {name=l45 lab=vbm}
C {lab_pin.sym} 320 1380 0 1 {name=l46 lab=gnd}
C {lab_pin.sym} 260 1430 0 1 {name=l47 lab=e3b}
C {sg13g2_pr/rppd.sym} 260 1480 0 0 {name=RU3B
w=0.5e-6
l=70.9e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/npn13G2.sym} 480 1380 0 0 {name=QU3C
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 440 1380 0 0 {name=l48 lab=vbm}
C {lab_pin.sym} 560 1380 0 1 {name=l49 lab=gnd}
C {lab_pin.sym} 500 1430 0 1 {name=l50 lab=e3c}
C {sg13g2_pr/rppd.sym} 500 1480 0 0 {name=RU3C
w=0.5e-6
l=70.9e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/npn13G2.sym} 720 1380 0 0 {name=QU3D
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 680 1380 0 0 {name=l51 lab=vbm}
C {lab_pin.sym} 800 1380 0 1 {name=l52 lab=gnd}
C {lab_pin.sym} 740 1430 0 1 {name=l53 lab=e3d}
C {sg13g2_pr/rppd.sym} 740 1480 0 0 {name=RU3D
w=0.5e-6
l=70.9e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/npn13G2.sym} 960 1380 0 0 {name=QU3E
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 920 1380 0 0 {name=l54 lab=vbm}
C {lab_pin.sym} 1040 1380 0 1 {name=l55 lab=gnd}
C {lab_pin.sym} 980 1430 0 1 {name=l56 lab=e3e}
C {sg13g2_pr/rppd.sym} 980 1480 0 0 {name=RU3E
w=0.5e-6
l=70.9e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/npn13G2.sym} 1200 1380 0 0 {name=QU3F
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 1160 1380 0 0 {name=l57 lab=vbm}
C {lab_pin.sym} 1280 1380 0 1 {name=l58 lab=gnd}
C {lab_pin.sym} 1220 1430 0 1 {name=l59 lab=e3f}
C {sg13g2_pr/rppd.sym} 1220 1480 0 0 {name=RU3F
w=0.5e-6
l=70.9e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/npn13G2.sym} 1440 1380 0 0 {name=QU3G
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 1400 1380 0 0 {name=l60 lab=vbm}
C {lab_pin.sym} 1520 1380 0 1 {name=l61 lab=gnd}
C {lab_pin.sym} 1460 1430 0 1 {name=l62 lab=e3g}
C {sg13g2_pr/rppd.sym} 1460 1480 0 0 {name=RU3G
w=0.5e-6
l=70.9e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/npn13G2.sym} 1680 1380 0 0 {name=QU3H
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 1640 1380 0 0 {name=l63 lab=vbm}
C {lab_pin.sym} 1760 1380 0 1 {name=l64 lab=gnd}
C {lab_pin.sym} 1700 1430 0 1 {name=l65 lab=e3h}
C {sg13g2_pr/rppd.sym} 1700 1480 0 0 {name=RU3H
w=0.5e-6
l=70.9e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} -60 1320 0 0 {name=l66 lab=iref}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 1610 0 0 {name=S3
l=0.13u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} -340 1610 0 0 {name=l67 lab=t3}
C {lab_pin.sym} -280 1660 0 1 {name=l68 lab=gnd}
C {lab_pin.sym} -200 1610 0 1 {name=l69 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} -500 1610 0 0 {name=CW5
model=cparasitic
C=5f
spiceprefix=X}
C {lab_pin.sym} -500 1660 0 1 {name=l70 lab=gnd}
C {lab_pin.sym} -500 1550 0 0 {name=l71 lab=s3}
C {sg13g2_pr/npn13G2.sym} 0 1840 0 0 {name=QU4A
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} -40 1840 0 0 {name=l72 lab=vbm}
C {lab_pin.sym} 80 1840 0 1 {name=l73 lab=gnd}
C {lab_pin.sym} 20 1890 0 1 {name=l74 lab=e4a}
C {sg13g2_pr/rppd.sym} 20 1940 0 0 {name=RU4A
w=0.5e-6
l=70.9e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/npn13G2.sym} 240 1840 0 0 {name=QU4B
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 200 1840 0 0 {name=l75 lab=vbm}
C {lab_pin.sym} 320 1840 0 1 {name=l76 lab=gnd}
C {lab_pin.sym} 260 1890 0 1 {name=l77 lab=e4b}
C {sg13g2_pr/rppd.sym} 260 1940 0 0 {name=RU4B
w=0.5e-6
l=70.9e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/npn13G2.sym} 480 1840 0 0 {name=QU4C
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 440 1840 0 0 {name=l78 lab=vbm}
C {lab_pin.sym} 560 1840 0 1 {name=l79 lab=gnd}
C {lab_pin.sym} 500 1890 0 1 {name=l80 lab=e4c}
C {sg13g2_pr/rppd.sym} 500 1940 0 0 {name=RU4C
w=0.5e-6
l=70.9e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/npn13G2.sym} 720 1840 0 0 {name=QU4D
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 680 1840 0 0 {name=l81 lab=vbm}
C {lab_pin.sym} 800 1840 0 1 {name=l82 lab=gnd}
C {lab_pin.sym} 740 1890 0 1 {name=l83 lab=e4d}
C {sg13g2_pr/rppd.sym} 740 1940 0 0 {name=RU4D
w=0.5e-6
l=70.9e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/npn13G2.sym} 960 1840 0 0 {name=QU4E
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 920 1840 0 0 {name=l84 lab=vbm}
C {lab_pin.sym} 1040 1840 0 1 {name=l85 lab=gnd}
C {lab_pin.sym} 980 1890 0 1 {name=l86 lab=e4e}
C {sg13g2_pr/rppd.sym} 980 1940 0 0 {name=RU4E
w=0.5e-6
l=70.9e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/npn13G2.sym} 1200 1840 0 0 {name=QU4F
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 1160 1840 0 0 {name=l87 lab=vbm}
C {lab_pin.sym} 1280 1840 0 1 {name=l88 lab=gnd}
C {lab_pin.sym} 1220 1890 0 1 {name=l89 lab=e4f}
C {sg13g2_pr/rppd.sym} 1220 1940 0 0 {name=RU4F
w=0.5e-6
l=70.9e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/npn13G2.sym} 1440 1840 0 0 {name=QU4G
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 1400 1840 0 0 {name=l90 lab=vbm}
C {lab_pin.sym} 1520 1840 0 1 {name=l91 lab=gnd}
C {lab_pin.sym} 1460 1890 0 1 {name=l92 lab=e4g}
C {sg13g2_pr/rppd.sym} 1460 1940 0 0 {name=RU4G
w=0.5e-6
l=70.9e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/npn13G2.sym} 1680 1840 0 0 {name=QU4H
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 1640 1840 0 0 {name=l93 lab=vbm}
C {lab_pin.sym} 1760 1840 0 1 {name=l94 lab=gnd}
C {lab_pin.sym} 1700 1890 0 1 {name=l95 lab=e4h}
C {sg13g2_pr/rppd.sym} 1700 1940 0 0 {name=RU4H
w=0.5e-6
l=70.9e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/npn13G2.sym} 1920 1840 0 0 {name=QU4I
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 1880 1840 0 0 {name=l96 lab=vbm}
C {lab_pin.sym} 2000 1840 0 1 {name=l97 lab=gnd}
C {lab_pin.sym} 1940 1890 0 1 {name=l98 lab=e4i}
C {sg13g2_pr/rppd.sym} 1940 1940 0 0 {name=RU4I
w=0.5e-6
l=70.9e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/npn13G2.sym} 2160 1840 0 0 {name=QU4J
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 2120 1840 0 0 {name=l99 lab=vbm}
C {lab_pin.sym} 2240 1840 0 1 {name=l100 lab=gnd}
C {lab_pin.sym} 2180 1890 0 1 {name=l101 lab=e4j}
C {sg13g2_pr/rppd.sym} 2180 1940 0 0 {name=RU4J
w=0.5e-6
l=70.9e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/npn13G2.sym} 2400 1840 0 0 {name=QU4K
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 2360 1840 0 0 {name=l102 lab=vbm}
C {lab_pin.sym} 2480 1840 0 1 {name=l103 lab=gnd}
C {lab_pin.sym} 2420 1890 0 1 {name=l104 lab=e4k}
C {sg13g2_pr/rppd.sym} 2420 1940 0 0 {name=RU4K
w=0.5e-6
l=70.9e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/npn13G2.sym} 2640 1840 0 0 {name=QU4L
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 2600 1840 0 0 {name=l105 lab=vbm}
C {lab_pin.sym} 2720 1840 0 1 {name=l106 lab=gnd}
C {lab_pin.sym} 2660 1890 0 1 {name=l107 lab=e4l}
C {sg13g2_pr/rppd.sym} 2660 1940 0 0 {name=RU4L
w=0.5e-6
l=70.9e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/npn13G2.sym} 2880 1840 0 0 {name=QU4M
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 2840 1840 0 0 {name=l108 lab=vbm}
C {lab_pin.sym} 2960 1840 0 1 {name=l109 lab=gnd}
C {lab_pin.sym} 2900 1890 0 1 {name=l110 lab=e4m}
C {sg13g2_pr/rppd.sym} 2900 1940 0 0 {name=RU4M
w=0.5e-6
l=70.9e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/npn13G2.sym} 3120 1840 0 0 {name=QU4N
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 3080 1840 0 0 {name=l111 lab=vbm}
C {lab_pin.sym} 3200 1840 0 1 {name=l112 lab=gnd}
C {lab_pin.sym} 3140 1890 0 1 {name=l113 lab=e4n}
C {sg13g2_pr/rppd.sym} 3140 1940 0 0 {name=RU4N
w=0.5e-6
l=70.9e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/npn13G2.sym} 3360 1840 0 0 {name=QU4O
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 3320 1840 0 0 {name=l114 lab=vbm}
C {lab_pin.sym} 3440 1840 0 1 {name=l115 lab=gnd}
C {lab_pin.sym} 3380 1890 0 1 {name=l116 lab=e4o}
C {sg13g2_pr/rppd.sym} 3380 1940 0 0 {name=RU4O
w=0.5e-6
l=70.9e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/npn13G2.sym} 3600 1840 0 0 {name=QU4P
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 3560 1840 0 0 {name=l117 lab=vbm}
C {lab_pin.sym} 3680 1840 0 1 {name=l118 lab=gnd}
C {lab_pin.sym} 3620 1890 0 1 {name=l119 lab=e4p}
C {sg13g2_pr/rppd.sym} 3620 1940 0 0 {name=RU4P
w=0.5e-6
l=70.9e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} -60 1780 0 0 {name=l120 lab=iref}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 2070 0 0 {name=S4
l=0.13u
w=16u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} -340 2070 0 0 {name=l121 lab=t4}
C {lab_pin.sym} -280 2120 0 1 {name=l122 lab=gnd}
C {lab_pin.sym} -200 2070 0 1 {name=l123 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} -500 2070 0 0 {name=CW6
model=cparasitic
C=5f
spiceprefix=X}
C {lab_pin.sym} -500 2120 0 1 {name=l124 lab=gnd}
C {lab_pin.sym} -500 2010 0 0 {name=l125 lab=s4}
T {s0 1 unit} -40 -130 0 0 0.3 0.3 {}
T {s1 2 units} -40 330 0 0 0.3 0.3 {}
T {s2 4 units} -40 790 0 0 0.3 0.3 {}
T {s3 8 units} -40 1250 0 0 0.3 0.3 {}
T {s4 16 units} -40 1710 0 0 0.3 0.3 {}
T {Units Nx=1 with 37 kohm (w=0.5u l=70.9u)
4.4 uA each from the 50 uA master
by ratio of degeneration} -40 -300 0 0 0.2 0.2 {}
T {Switches are lv NMOS at 1.2 V gate
width in step with the branch
on-resistance negligible beside 37 kohm} -340 2160 0 0 0.2 0.2 {}
T {Wire estimates} -640 -200 0 0 0.2 0.2 {}
T {npn13G2 scales its junctions with Nx.
The kit's MOS subcircuits compute junction areas and perimeters
from w and ng when as=0, so those stay unset.} -900 2260 0 0 0.2 0.2 {}
