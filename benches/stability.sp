* IF buffer between the core loads and the IF load
.include $ROOT/build/netlist/downmixer.spice

* supplies and bias
vdd vdd 0 {vdd}
bibias vdd ibias i=50u*(temper+273.15)/300.15*260/rsh_rppd

* LO static, mid code
vrf rf_source 0 0
rrf rf_source rf 50
rlop lop 0 50
rlon lon 0 50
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

* differential test current into the core loads, which stay the buffer's source
iinject_p 0 xdut.ifpc dc 0 ac 1m
iinject_n xdut.ifnc 0 dc 0 ac 1m

.control
set num_threads=1
ac dec 100 0.1G 50G
let buffer_gain = db((v(ifp)-v(ifn))/(v(xdut.ifpc)-v(xdut.ifnc)))
meas ac gain_0p5_db find buffer_gain at=0.5G
meas ac gain_max_db max buffer_gain from=0.1G to=50G
let peaking = gain_max_db - gain_0p5_db
print peaking
echo "peaking_db = $&peaking"
.endc
.end
