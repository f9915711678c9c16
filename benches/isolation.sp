* LO-to-RF isolation at 6 GHz
.include $ROOT/build/netlist/downmixer.spice

* supplies and bias
vdd vdd 0 {vdd}
bibias vdd ibias i=50u*(temper+273.15)/300.15*260/rsh_rppd

* 0 dBm LO from 100 ohm differential, RF source silent, mid code
vrf rf_source 0 0
rrf rf_source rf 50
vlop lop_source 0 dc 0 sin(0 0.4472136 6G)
vlon lon_source 0 dc 0 sin(0 -0.4472136 6G)
rlop lop_source lop 50
rlon lon_source lon 50
vt4 t4_source 0 {vddd}
vt3 t3_source 0 0
vt2 t2_source 0 0
vt1 t1_source 0 0
vt0 t0_source 0 0
rt4 t4_source t4 200
rt3 t3_source t3 200
rt2 t2_source t2 200
rt1 t1_source t1 200
rt0 t0_source t0 200
xdut rf lop lon ifp ifn ibias t0 t1 t2 t3 t4 vdd 0 downmixer
rload ifp ifn 100
cifp ifp 0 1p
cifn ifn 0 1p

.control
set num_threads=1
save v(rf)
tran 4p 12n 0 4p
set wr_singlescale
set wr_vecnames
wrdata isolation.txt v(rf)
.endc
.end
