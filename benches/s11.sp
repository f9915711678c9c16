* RF-port S11 with the LO static
.include $ROOT/build/netlist/downmixer.spice

* supplies and bias
vdd vdd 0 {vdd}
bibias vdd ibias i=50u*(temper+273.15)/300.15*260/rsh_rppd

* RF port, LO held at its DC, mid code
vrf rf 0 dc 0 ac 1 portnum 1 z0 50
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

* .sp wants a second port; this one sees only its own 50 ohm
vspare spare 0 dc 0 ac 0 portnum 2 z0 50

.control
set num_threads=1
sp lin 151 3.1G 10.6G
let s11_db = db(s_1_1)
meas sp s11_max_db max s11_db from=3.1G to=10.6G
meas sp s11_3p1_db find s11_db at=3.1G
meas sp s11_10p6_db find s11_db at=10.6G
.endc
.end
