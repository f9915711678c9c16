* Behavioural stand-in for the downmixer, only for tests of the bench scripts.
* Gain is 10 dB at code 0 and falls 0.15 dB a code, flat over frequency, so the
* trim must latch code 13 (8.05 dB) against the 8.0 dB target.
.subckt downmixer rf lop lon ifp ifn ibias t0 t1 t2 t3 t4 vdd gnd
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
bcode code 0 v=16*(v(t4)>0.6)+8*(v(t3)>0.6)+4*(v(t2)>0.6)+2*(v(t1)>0.6)+(v(t0)>0.6)
bmix mix 0 v=sqrt(8*pow(10,(10-0.15*v(code))/10))*v(rf)*(v(lop)-v(lon))/0.4472136
bifp ifp 0 v=1.3+0.5*v(mix)
bifn ifn 0 v=1.3-0.5*v(mix)
.ends
