trim_sar co-simulation smoke test against an ideal plant

.param vddd=1.2
.param kcode=21
.options noinit

* Clock, reset, start and strobe window
vclk   clk_a   0 PULSE(0 {vddd} 10n 50p 50p 9.95n 20n)
vrst   rst_a   0 PULSE(0 {vddd} 25n 50p 50p 1u 2u)
vstart start_a 0 PULSE(0 {vddd} 40n 50p 50p 19.95n 2u)
vrun   run_a   0 PULSE(0 {vddd} 50n 50p 50p 199.95n 2u)

aadc [clk_a rst_a start_a run_a above_a] [clk rst_n start run above_now] adc_model
.model adc_model adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p

* Trim logic
* ngspice lowercases the sim_args path, so keep it relative and run from the folder holding build/.
* A missing file does not stop the run. The log then warns of mismatched co-simulator counts and all outputs stay low.
atrim [clk rst_n start strobe above] [d4 d3 d2 d1 d0 d_done] trim_logic
.model trim_logic d_cosim simulation="ivlng" sim_args=["build/cosim/trim_cosim.vvp"] delay=100p

adac [d4 d3 d2 d1 d0 d_done] [o4 o3 o2 o1 o0 o_done] dac_model
.model dac_model dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=100p t_fall=100p

r4 o4 t4 1k
r3 o3 t3 1k
r2 o2 t2 1k
r1 o1 t1 1k
r0 o0 t0 1k
rdone o_done done 1k
c4 t4 0 10f
c3 t3 0 10f
c2 t2 0 10f
c1 t1 0 10f
c0 t0 0 10f
cdone done 0 10f

* Ideal plant, above while code <= kcode
bcode code 0 V = 16*(v(t4) > {vddd/2}) + 8*(v(t3) > {vddd/2}) + 4*(v(t2) > {vddd/2})
+ + 2*(v(t1) > {vddd/2}) + (v(t0) > {vddd/2})
bdone done_bit 0 V = v(done) > {vddd/2}
babove above_a 0 V = v(code) < {kcode + 0.5} ? {vddd} : 0

* Tester on the falling clock edge
aclkn clk clk_n inverter_model
astep [strobe_n run] strobe_next and_model
astrobe strobe_next clk_n null null strobe strobe_n dff_model
aabove above_now clk_n null null above null dff_model
.model inverter_model d_inverter rise_delay=10p fall_delay=10p
.model and_model d_and rise_delay=10p fall_delay=10p
.model dff_model d_dff clk_delay=100p set_delay=100p reset_delay=100p
+ rise_delay=10p fall_delay=10p ic=0

.control
set num_threads=1
tran 50p 300n 0 50p
let last = length(time) - 1
let code_end = v(code)[last]
let done_end = v(done_bit)[last]
echo "code = $&code_end"
echo "done = $&done_end"
.endc

.end
