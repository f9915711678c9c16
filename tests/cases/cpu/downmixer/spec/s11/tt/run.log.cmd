cd . && stdbuf -oL ngspice -b run.sp
