* Conversion gain against IF frequency at a fixed code, LO at 6.0 GHz
.include $ROOT/build/netlist/$variant/downmixer.spice
.include $ROOT/benches/macro.spice
.include $ROOT/benches/mid_code.spice
.include $ROOT/benches/selftest_off.spice

* Five -40 dBm RF tones in series behind one 50 ohm source, giving IFs of 0.125, 0.25, 0.5, 0.75
* and 1.0 GHz. At 33 dB below the input compression point their products are far below the tones.
vrf1 rf_source1 0 dc 0 sin(0 0.006324555 6.125G)
vrf2 rf_source2 rf_source1 dc 0 sin(0 0.006324555 6.25G)
vrf3 rf_source3 rf_source2 dc 0 sin(0 0.006324555 6.5G)
vrf4 rf_source4 rf_source3 dc 0 sin(0 0.006324555 6.75G)
vrf5 rf_source5 rf_source4 dc 0 sin(0 0.006324555 7.0G)
rrf rf_source5 rf 50
vlop lop_source 0 dc 0 sin(0 0.4472136 6G)
vlon lon_source 0 dc 0 sin(0 -0.4472136 6G)
rlop lop_source lop 50
rlon lon_source lon 50

* KLU is about a quarter faster on the large core, with the same tones to eight digits
.options klu

* 2 to 10 ns holds one period of the lowest IF and whole periods of every tone
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ifp) v(ifn)
tran 4p 10n 0 4p
wrdata if_response.txt v(ifp) v(ifn)
* Run time, read by the CPU summary of CI
rusage totalcputime
.endc
.end
