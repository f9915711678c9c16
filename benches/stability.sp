* IF buffer between the core loads and the IF load
.include $ROOT/build/netlist/$variant/downmixer.spice
.include $ROOT/benches/macro.spice
.include $ROOT/benches/mid_code.spice
.include $ROOT/benches/selftest_off.spice

* LO static
vrf rf_source 0 0
rrf rf_source rf 50
rlop lop 0 50
rlon lon 0 50

* differential test current into the core loads, which stay the buffer's source
iinject_p 0 xdut.ifpc dc 0 ac 1m
iinject_n xdut.ifnc 0 dc 0 ac 1m

.control
set num_threads=1
ac dec 100 0.1G 50G
let buffer_gain = db((v(ifp)-v(ifn))/(v(xdut.ifpc)-v(xdut.ifnc)))
meas ac gain_0p5_db find buffer_gain at=0.5G
meas ac gain_max_db max buffer_gain from=0.1G to=50G
meas ac gain_above_1g_db max buffer_gain from=1G to=50G
let peaking = gain_max_db - gain_0p5_db
let rise = gain_above_1g_db - gain_0p5_db
echo "peaking_db = $&peaking"
echo "rise_above_1g_db = $&rise"
* Run time, read by the CPU summary of CI
rusage totalcputime
.endc
.end
