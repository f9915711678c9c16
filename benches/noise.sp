* DSB noise figure estimate at 6.5 GHz with the quad frozen
.include $ROOT/build/netlist/$variant/downmixer.spice
.include $ROOT/benches/macro.spice
.include $ROOT/benches/mid_code.spice
.include $ROOT/benches/selftest_off.spice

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

* differential test current into the core loads, for their transimpedance to the IF load
iinject_p 0 xdut.ifpc dc 0 ac 0
iinject_n xdut.ifnc 0 dc 0 ac 0

.control
set num_threads=1
set filetype=ascii

* each device's share at 6.5 GHz, and at the IF for the IF chain's own noise
noise v(ifp,ifn) vrf lin 1 6.5G 6.5G 1
write noise_rf.raw all
noise v(ifp,ifn) vrf lin 1 0.5G 0.5G 1
write noise_if.raw all

alter @vrf[acmag] = 0
alter @iinject_p[acmag] = 1m
alter @iinject_n[acmag] = 1m
ac lin 13 0.5G 6.5G
let transimpedance = mag(v(ifp)-v(ifn))/1m
set wr_singlescale
set wr_vecnames
wrdata transimpedance.txt transimpedance
* Run time, read by the CPU summary of CI
rusage totalcputime
.endc
.end
