* DSB noise figure estimate at 6.5 GHz with the quad frozen
.include $ROOT/build/netlist/downmixer.spice
.include $ROOT/benches/macro.spice
.include $ROOT/benches/mid_code.spice

* RF from 50 ohm
vrf rf_source 0 dc 0 ac 1
rrf rf_source rf 50
rlop lop 0 50
rlon lon 0 50

* The LO lines are AC-coupled, so the quad is frozen by 5 mA pushed into the LOP
* taps and drawn from the LON taps. That puts about 0.5 V across the quad bases and
* nets to zero at VLOB.
ifreeze_p1 0 xdut.lp1 dc 5m
ifreeze_p2 0 xdut.lp2 dc 5m
ifreeze_n1 xdut.ln1 0 dc 5m
ifreeze_n2 xdut.ln2 0 dc 5m

.control
set num_threads=1
noise v(ifp,ifn) vrf lin 3 6.4G 6.6G
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.txt inoise_spectrum
.endc
.end
