* Behavioural stand-in for the downmixer, only for tests of the bench scripts.
* Gain is 10 dB at code 0 and falls 0.15 dB a code, flat over frequency, so the
* trim must latch code 13 (8.05 dB) against the 8.0 dB target.
.subckt downmixer rf lop lon ifp ifn ibias t0 t1 t2 t3 t4 selftest couple
+ zero_i5 zero_i4 zero_i3 zero_i2 zero_i1 zero_i0 zero_q5 zero_q4 zero_q3 zero_q2 zero_q1 zero_q0
+ flag_i flag_q vdd vddd gnd
rrf rf 0 50
rlop lop 0 50
rlon lon 0 50
ribias ibias 0 10k
rsupply vdd 0 250
rt0 t0 0 1meg
rt1 t1 0 1meg
rt2 t2 0 1meg
rt3 t3 0 1meg
rt4 t4 0 1meg
rselftest selftest 0 1meg
rcouple couple 0 1meg
rzero_i5 zero_i5 0 1meg
rzero_i4 zero_i4 0 1meg
rzero_i3 zero_i3 0 1meg
rzero_i2 zero_i2 0 1meg
rzero_i1 zero_i1 0 1meg
rzero_i0 zero_i0 0 1meg
rzero_q5 zero_q5 0 1meg
rzero_q4 zero_q4 0 1meg
rzero_q3 zero_q3 0 1meg
rzero_q2 zero_q2 0 1meg
rzero_q1 zero_q1 0 1meg
rzero_q0 zero_q0 0 1meg
rflag_i flag_i 0 1meg
rflag_q flag_q 0 1meg
rvddd vddd 0 1meg
bcode code 0 v=16*(v(t4)>0.6)+8*(v(t3)>0.6)+4*(v(t2)>0.6)+2*(v(t1)>0.6)+(v(t0)>0.6)
bmix mix 0 v=sqrt(8*pow(10,(10-0.15*v(code))/10))*v(rf)*(v(lop)-v(lon))/0.4472136
bifp ifp 0 v=1.3+0.5*v(mix)
bifn ifn 0 v=1.3-0.5*v(mix)
.ends
