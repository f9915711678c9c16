* LO at the IF load at a fixed code
.include $ROOT/build/netlist/downmixer.spice
.include $ROOT/benches/macro.spice
.include $ROOT/benches/mid_code.spice

* -40 dBm RF at 6.5 GHz from 50 ohm, 0 dBm LO at 6.0 GHz from 100 ohm differential
vrf rf_source 0 dc 0 sin(0 0.006324555 6.5G)
rrf rf_source rf 50
vlop lop_source 0 dc 0 sin(0 0.4472136 6G)
vlon lon_source 0 dc 0 sin(0 -0.4472136 6G)
rlop lop_source lop 50
rlon lon_source lon 50

.control
set num_threads=1
save v(ifp) v(ifn)
tran 4p 8n 0 4p
set wr_singlescale
set wr_vecnames
wrdata lo_leak.txt v(ifp) v(ifn)
* Run time, read by the CPU summary of CI
rusage totalcputime
.endc
.end
