1 kohm 1 pF low-pass, ac sweep
v1 in 0 dc 0 ac 1
r1 in out 1k
c1 out 0 1p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 2 10meg 1g
wrdata rc_ac.txt v(out) i(v1)
.endc
.end
