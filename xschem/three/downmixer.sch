v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 500 -240 480 -240 {lab=ifpc}
N 500 -200 480 -200 {lab=ifnc}
N 700 -220 720 -220 {lab=ifp}
N 700 -180 720 -180 {lab=ifn}
N 500 -160 480 -160 {lab=vbn}
N 600 -300 600 -320 {lab=vdd}
N 600 -100 600 -80 {lab=gnd}
N 0 300 -20 300 {lab=ibias}
N 200 260 220 260 {lab=vbias}
N 200 300 220 300 {lab=vlob}
N 200 340 220 340 {lab=vbn}
N 100 200 100 180 {lab=vdd}
N 100 400 100 420 {lab=gnd}
N 700 300 720 300 {lab=vbias}
N 500 200 480 200 {lab=ibias}
N 500 240 480 240 {lab=t0}
N 500 280 480 280 {lab=t1}
N 500 320 480 320 {lab=t2}
N 500 360 480 360 {lab=t3}
N 500 400 480 400 {lab=t4}
N 600 440 600 460 {lab=gnd}
N 900 270 900 250 {lab=ifpc}
N 900 330 900 350 {lab=gnd}
N 1060 270 1060 250 {lab=ifnc}
N 1060 330 1060 350 {lab=gnd}
N 1220 270 1220 250 {lab=vbias}
N 1220 330 1220 350 {lab=gnd}
N 1380 270 1380 250 {lab=vlob}
N 1380 330 1380 350 {lab=gnd}
C {ipin.sym} -1100 -500 0 0 {name=p1 lab=rf}
C {ipin.sym} -1100 -460 0 0 {name=p2 lab=lop}
C {ipin.sym} -1100 -420 0 0 {name=p3 lab=lon}
C {opin.sym} -1100 -380 0 0 {name=p4 lab=ifp}
C {opin.sym} -1100 -340 0 0 {name=p5 lab=ifn}
C {ipin.sym} -1100 -300 0 0 {name=p6 lab=ibias}
C {ipin.sym} -1100 -260 0 0 {name=p7 lab=t0}
C {ipin.sym} -1100 -220 0 0 {name=p8 lab=t1}
C {ipin.sym} -1100 -180 0 0 {name=p9 lab=t2}
C {ipin.sym} -1100 -140 0 0 {name=p10 lab=t3}
C {ipin.sym} -1100 -100 0 0 {name=p11 lab=t4}
C {iopin.sym} -1100 -60 0 0 {name=p12 lab=vdd}
C {iopin.sym} -1100 -20 0 0 {name=p13 lab=gnd}
C {rf_line.sym} -500 -600 0 0 {name=xrf}
C {lo_line.sym} -500 -200 0 0 {name=xlop}
C {lo_line.sym} -500 200 0 0 {name=xlon}
C {mixer_core.sym} 100 -200 0 0 {name=xcore}
C {rf_line.sym} -500 -900 0 0 {name=xref}
C {sg13g2_pr/rppd.sym} -700 -870 0 0 {name=RREF
w=10e-6
l=1.65e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} -700 -900 0 0 {name=l77 lab=ref_in}
C {lab_pin.sym} -700 -840 0 0 {name=l78 lab=gnd}
T {xref is a three-tap replica of the RF line for the Q2 bases,
its input held by RREF at the source's 50 ohm, so that
the quad's emitter nodes carry equal 2 fLO currents} -700 -1060 0 0 0.2 0.2 {}
C {if_buffer.sym} 600 -200 0 0 {name=xbuf}
C {lab_pin.sym} 480 -240 0 0 {name=l27 lab=ifpc}
C {lab_pin.sym} 480 -200 0 0 {name=l28 lab=ifnc}
C {lab_pin.sym} 720 -220 0 1 {name=l29 lab=ifp}
C {lab_pin.sym} 720 -180 0 1 {name=l30 lab=ifn}
C {lab_pin.sym} 480 -160 0 0 {name=l31 lab=vbn}
C {lab_pin.sym} 600 -320 0 1 {name=l32 lab=vdd}
C {lab_pin.sym} 600 -80 0 1 {name=l33 lab=gnd}
C {bias.sym} 100 300 0 0 {name=xbias}
C {lab_pin.sym} -20 300 0 0 {name=l34 lab=ibias}
C {lab_pin.sym} 220 260 0 1 {name=l35 lab=vbias}
C {lab_pin.sym} 220 300 0 1 {name=l36 lab=vlob}
C {lab_pin.sym} 220 340 0 1 {name=l37 lab=vbn}
C {lab_pin.sym} 100 180 0 1 {name=l38 lab=vdd}
C {lab_pin.sym} 100 420 0 1 {name=l39 lab=gnd}
C {trim_dac.sym} 600 300 0 0 {name=xdac}
C {lab_pin.sym} 720 300 0 1 {name=l40 lab=vbias}
C {lab_pin.sym} 480 200 0 0 {name=l41 lab=ibias}
C {lab_pin.sym} 480 240 0 0 {name=l42 lab=t0}
C {lab_pin.sym} 480 280 0 0 {name=l43 lab=t1}
C {lab_pin.sym} 480 320 0 0 {name=l44 lab=t2}
C {lab_pin.sym} 480 360 0 0 {name=l45 lab=t3}
C {lab_pin.sym} 480 400 0 0 {name=l46 lab=t4}
C {lab_pin.sym} 600 460 0 1 {name=l47 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 900 300 0 0 {name=CW1
model=cparasitic
C=20f
spiceprefix=X}
C {lab_pin.sym} 900 250 0 1 {name=l48 lab=ifpc}
C {lab_pin.sym} 900 350 0 1 {name=l49 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 1060 300 0 0 {name=CW2
model=cparasitic
C=20f
spiceprefix=X}
C {lab_pin.sym} 1060 250 0 1 {name=l50 lab=ifnc}
C {lab_pin.sym} 1060 350 0 1 {name=l51 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 1220 300 0 0 {name=CW3
model=cparasitic
C=20f
spiceprefix=X}
C {lab_pin.sym} 1220 250 0 1 {name=l52 lab=vbias}
C {lab_pin.sym} 1220 350 0 1 {name=l53 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 1380 300 0 0 {name=CW4
model=cparasitic
C=20f
spiceprefix=X}
C {lab_pin.sym} 1380 250 0 1 {name=l54 lab=vlob}
C {lab_pin.sym} 1380 350 0 1 {name=l55 lab=gnd}
T {20 fF wire estimates} 860 400 0 0 0.2 0.2 {}
C {lab_pin.sym} -600 -600 0 0 {name=l300 lab=rf}
C {lab_pin.sym} -540 -660 0 1 {name=l301 lab=rt1}
C {lab_pin.sym} -500 -660 0 1 {name=l302 lab=rt2}
C {lab_pin.sym} -460 -660 0 1 {name=l303 lab=rt3}
C {lab_pin.sym} -400 -600 0 1 {name=l304 lab=vbias}
C {lab_pin.sym} -500 -540 0 1 {name=l305 lab=gnd}
C {lab_pin.sym} -600 -200 0 0 {name=l306 lab=lop}
C {lab_pin.sym} -540 -260 0 1 {name=l307 lab=lp1}
C {lab_pin.sym} -500 -260 0 1 {name=l308 lab=lp2}
C {lab_pin.sym} -460 -260 0 1 {name=l309 lab=lp3}
C {lab_pin.sym} -400 -200 0 1 {name=l310 lab=vlob}
C {lab_pin.sym} -500 -140 0 1 {name=l311 lab=gnd}
C {lab_pin.sym} -600 200 0 0 {name=l312 lab=lon}
C {lab_pin.sym} -540 140 0 1 {name=l313 lab=ln1}
C {lab_pin.sym} -500 140 0 1 {name=l314 lab=ln2}
C {lab_pin.sym} -460 140 0 1 {name=l315 lab=ln3}
C {lab_pin.sym} -400 200 0 1 {name=l316 lab=vlob}
C {lab_pin.sym} -500 260 0 1 {name=l317 lab=gnd}
C {lab_pin.sym} -600 -900 0 0 {name=l318 lab=ref_in}
C {lab_pin.sym} -540 -960 0 1 {name=l319 lab=rr1}
C {lab_pin.sym} -500 -960 0 1 {name=l320 lab=rr2}
C {lab_pin.sym} -460 -960 0 1 {name=l321 lab=rr3}
C {lab_pin.sym} -400 -900 0 1 {name=l322 lab=vbias}
C {lab_pin.sym} -500 -840 0 1 {name=l323 lab=gnd}
C {lab_pin.sym} 100 -460 0 1 {name=l324 lab=vdd}
C {lab_pin.sym} -20 -400 0 0 {name=l325 lab=vbias}
C {lab_pin.sym} -20 -360 0 0 {name=l326 lab=rt1}
C {lab_pin.sym} -20 -320 0 0 {name=l327 lab=rt2}
C {lab_pin.sym} -20 -280 0 0 {name=l328 lab=rt3}
C {lab_pin.sym} -20 -240 0 0 {name=l329 lab=lp1}
C {lab_pin.sym} -20 -200 0 0 {name=l330 lab=ln1}
C {lab_pin.sym} -20 -160 0 0 {name=l331 lab=lp2}
C {lab_pin.sym} -20 -120 0 0 {name=l332 lab=ln2}
C {lab_pin.sym} -20 -80 0 0 {name=l333 lab=lp3}
C {lab_pin.sym} -20 -40 0 0 {name=l334 lab=ln3}
C {lab_pin.sym} 220 -220 0 1 {name=l335 lab=ifpc}
C {lab_pin.sym} 220 -180 0 1 {name=l336 lab=ifnc}
C {lab_pin.sym} 220 -140 0 1 {name=l337 lab=rr1}
C {lab_pin.sym} 220 -100 0 1 {name=l338 lab=rr2}
C {lab_pin.sym} 220 -60 0 1 {name=l339 lab=rr3}
C {lab_pin.sym} 100 60 0 1 {name=l340 lab=gnd}
C {leak_detector.sym} 1700 -700 0 0 {name=xdet}
C {lab_pin.sym} 1580 -1020 0 0 {name=l200 lab=rf}
C {lab_pin.sym} 1580 -980 0 0 {name=l201 lab=lop}
C {lab_pin.sym} 1580 -940 0 0 {name=l202 lab=lon}
C {lab_pin.sym} 1580 -900 0 0 {name=l203 lab=selftest}
C {lab_pin.sym} 1580 -860 0 0 {name=l204 lab=couple}
C {lab_pin.sym} 1580 -820 0 0 {name=l205 lab=zero_i5}
C {lab_pin.sym} 1580 -780 0 0 {name=l206 lab=zero_i4}
C {lab_pin.sym} 1580 -740 0 0 {name=l207 lab=zero_i3}
C {lab_pin.sym} 1580 -700 0 0 {name=l208 lab=zero_i2}
C {lab_pin.sym} 1580 -660 0 0 {name=l209 lab=zero_i1}
C {lab_pin.sym} 1580 -620 0 0 {name=l210 lab=zero_i0}
C {lab_pin.sym} 1580 -580 0 0 {name=l211 lab=zero_q5}
C {lab_pin.sym} 1580 -540 0 0 {name=l212 lab=zero_q4}
C {lab_pin.sym} 1580 -500 0 0 {name=l213 lab=zero_q3}
C {lab_pin.sym} 1580 -460 0 0 {name=l214 lab=zero_q2}
C {lab_pin.sym} 1580 -420 0 0 {name=l215 lab=zero_q1}
C {lab_pin.sym} 1580 -380 0 0 {name=l216 lab=zero_q0}
C {lab_pin.sym} 1820 -720 0 1 {name=l217 lab=flag_i}
C {lab_pin.sym} 1820 -680 0 1 {name=l218 lab=flag_q}
C {lab_pin.sym} 1680 -1080 0 1 {name=l219 lab=vdd}
C {lab_pin.sym} 1720 -1080 0 1 {name=l220 lab=vddd}
C {lab_pin.sym} 1700 -320 0 1 {name=l221 lab=gnd}
C {ipin.sym} -1100 20 0 0 {name=p14 lab=selftest}
C {ipin.sym} -1100 60 0 0 {name=p15 lab=couple}
C {ipin.sym} -1100 100 0 0 {name=p16 lab=zero_i5}
C {ipin.sym} -1100 140 0 0 {name=p17 lab=zero_i4}
C {ipin.sym} -1100 180 0 0 {name=p18 lab=zero_i3}
C {ipin.sym} -1100 220 0 0 {name=p19 lab=zero_i2}
C {ipin.sym} -1100 260 0 0 {name=p20 lab=zero_i1}
C {ipin.sym} -1100 300 0 0 {name=p21 lab=zero_i0}
C {ipin.sym} -1100 340 0 0 {name=p22 lab=zero_q5}
C {ipin.sym} -1100 380 0 0 {name=p23 lab=zero_q4}
C {ipin.sym} -1100 420 0 0 {name=p24 lab=zero_q3}
C {ipin.sym} -1100 460 0 0 {name=p25 lab=zero_q2}
C {ipin.sym} -1100 500 0 0 {name=p26 lab=zero_q1}
C {ipin.sym} -1100 540 0 0 {name=p27 lab=zero_q0}
C {opin.sym} -1100 580 0 0 {name=p28 lab=flag_i}
C {opin.sym} -1100 620 0 0 {name=p29 lab=flag_q}
C {iopin.sym} -1100 660 0 0 {name=p30 lab=vddd}
N 1540 270 1540 250 {lab=rf}
N 1540 330 1540 350 {lab=gnd}
N 1700 270 1700 250 {lab=lop}
N 1700 330 1700 350 {lab=gnd}
N 1860 270 1860 250 {lab=lon}
N 1860 330 1860 350 {lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 1540 300 0 0 {name=CW5
model=cparasitic
C=20f
spiceprefix=X}
C {lab_pin.sym} 1540 250 0 1 {name=l230 lab=rf}
C {lab_pin.sym} 1540 350 0 1 {name=l231 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 1700 300 0 0 {name=CW6
model=cparasitic
C=20f
spiceprefix=X}
C {lab_pin.sym} 1700 250 0 1 {name=l232 lab=lop}
C {lab_pin.sym} 1700 350 0 1 {name=l233 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 1860 300 0 0 {name=CW7
model=cparasitic
C=20f
spiceprefix=X}
C {lab_pin.sym} 1860 250 0 1 {name=l234 lab=lon}
C {lab_pin.sym} 1860 350 0 1 {name=l235 lab=gnd}
