* Supplies, bias current, the macro and its IF load, shared by every bench

vdd vdd 0 {vdd}
bibias vdd ibias i=50u*(temper+273.15)/300.15*260/rsh_rppd
xdut rf lop lon ifp ifn ibias t0 t1 t2 t3 t4 vdd 0 downmixer
rload ifp ifn 100
cifp ifp 0 1p
cifn ifn 0 1p
