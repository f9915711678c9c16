* typical conditions for the stand-in
.temp 27
.param vdd=2.5 vddd=1.2 rsh_rppd=260
