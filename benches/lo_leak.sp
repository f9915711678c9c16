* LO at the IF load at a fixed code, at the bottom, middle and top of the band
.include $ROOT/build/netlist/$variant/downmixer.spice
.include $ROOT/benches/macro.spice
.include $ROOT/benches/mid_code.spice
.include $ROOT/benches/selftest_off.spice

* -40 dBm RF 0.5 GHz above the LO from 50 ohm, 0 dBm LO from 100 ohm differential
vrf rf_source 0 dc 0 sin(0 0.006324555 3.1G)
rrf rf_source rf 50
vlop lop_source 0 dc 0 sin(0 0.4472136 2.6G)
vlon lon_source 0 dc 0 sin(0 -0.4472136 2.6G)
rlop lop_source lop 50
rlon lon_source lon 50

* KLU is about a quarter faster on the large core, with the same tones to eight digits
.options klu

* 2 to 12 ns holds whole periods of the IF, RF and LO at all three LOs. The post reads
* 2 to 12 ns at 2.6 GHz and one IF period from 2 ns at the other two LOs.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ifp) v(ifn)
* With the RF at 3.1 GHz a 10 ps step limit reads the same leak as 4 ps within 0.1 dB, in a
* sixth less time
tran 10p 12n 0 10p
wrdata lo_leak_2g6.txt v(ifp) v(ifn)

alter @vrf[sin] = [ 0 0.006324555 6.5G ]
alter @vlop[sin] = [ 0 0.4472136 6G ]
alter @vlon[sin] = [ 0 -0.4472136 6G ]
tran 4p 4n 0 4p
wrdata lo_leak_6g0.txt v(ifp) v(ifn)

alter @vrf[sin] = [ 0 0.006324555 10.6G ]
alter @vlop[sin] = [ 0 0.4472136 10.1G ]
alter @vlon[sin] = [ 0 -0.4472136 10.1G ]
tran 4p 4n 0 4p
wrdata lo_leak_10g1.txt v(ifp) v(ifn)

* Run time, read by the CPU summary of CI
rusage totalcputime
.endc
.end
