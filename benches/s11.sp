* RF-port S11 with the LO static
.include $ROOT/build/netlist/$variant/downmixer.spice
* The blocks signoff does not supply: all of them under the core's own configuration
.include $ROOT/build/netlist/$variant/rf_line.spice
.include $ROOT/build/netlist/$variant/lo_line.spice
.include $ROOT/build/netlist/$variant/bias.spice
.include $ROOT/build/netlist/$variant/trim_dac.spice
.include $ROOT/build/netlist/$variant/if_buffer.spice
.include $ROOT/build/netlist/$variant/leak_detector.spice
.include $ROOT/benches/macro.spice
.include $ROOT/benches/mid_code.spice
.include $ROOT/benches/selftest_off.spice

* RF port, LO held at its DC
vrf rf 0 dc 0 ac 1 portnum 1 z0 50
rlop lop 0 50
rlon lon 0 50

* .sp wants a second port; this one sees only its own 50 ohm
vspare spare 0 dc 0 ac 0 portnum 2 z0 50

.control
set num_threads=1
sp lin 151 3.1G 10.6G
set wr_singlescale
set wr_vecnames
wrdata s11.txt s_1_1
* Run time, read by the CPU summary of CI
rusage totalcputime
.endc
.end
