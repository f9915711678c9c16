* Supplies, bias current, the macro and its IF load, shared by every bench

vdd vdd 0 {vdd}
bibias vdd ibias i=50u*(temper+273.15)/300.15*260/rsh_rppd
vvddd vddd 0 {vddd}
xdut rf lop lon ifp ifn ibias t0 t1 t2 t3 t4 selftest couple
+ zero_i5 zero_i4 zero_i3 zero_i2 zero_i1 zero_i0 zero_q5 zero_q4 zero_q3 zero_q2 zero_q1 zero_q0
+ flag_i flag_q vdd vddd 0 downmixer
rload ifp ifn 100
cifp ifp 0 1p
cifn ifn 0 1p
