500 MHz sine through a 50 ohm divider and a small shunt capacitor
v1 in 0 sin(0 0.1 500meg)
r1 in out 50
r2 out 0 50
c1 out 0 0.5p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p 5n
wrdata sine_tran.txt v(in) v(out)
.endc
.end
