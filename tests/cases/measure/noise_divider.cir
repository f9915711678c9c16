50 ohm source into a 50 ohm load at 290 K
.options temp=16.85
v1 in 0 dc 0 ac 1
rs in out 50
rl out 0 50
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(out) v1 dec 1 1meg 1g
setplot noise1
wrdata noise_divider.txt inoise_spectrum onoise_spectrum
.endc
.end
