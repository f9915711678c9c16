* tt
.temp 27
.param vdd=2.5
.param vddd=1.2
