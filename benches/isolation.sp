* LO-to-RF isolation at 6 GHz
.include $ROOT/build/netlist/$variant/downmixer.spice
.include $ROOT/benches/macro.spice
.include $ROOT/benches/mid_code.spice
.include $ROOT/benches/selftest_off.spice

* 0 dBm LO from 100 ohm differential, RF source silent
vrf rf_source 0 0
rrf rf_source rf 50
vlop lop_source 0 dc 0 sin(0 0.4472136 6G)
vlon lon_source 0 dc 0 sin(0 -0.4472136 6G)
rlop lop_source lop 50
rlon lon_source lon 50

* KLU is about a quarter faster on the large core, with the same tones to eight digits
.options klu

.control
set num_threads=1
save v(rf)
tran 4p 12n 0 4p
set wr_singlescale
set wr_vecnames
wrdata isolation.txt v(rf)
* Run time, read by the CPU summary of CI
rusage totalcputime
.endc
.end
