self_test co-simulation smoke test against ideal comparators

.param vddd=1.2
.param zi=21
.param zq=44
.param leak_i=0
.param leak_q=0
.options noinit

* Clock rising at 10 ns and every 20 ns after, reset released at 25 ns, start over the edge at 50 ns
vclk   clk_a   0 PULSE(0 {vddd} 10n 50p 50p 9.95n 20n)
vrst   rst_a   0 PULSE(0 {vddd} 25n 50p 50p 1u 2u)
vstart start_a 0 PULSE(0 {vddd} 40n 50p 50p 19.95n 2u)

aadc [clk_a rst_a start_a flag_i_a flag_q_a] [clk rst_n start flag_i flag_q] adc_model
.model adc_model adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p

* Self-test logic
* ngspice lowercases the sim_args path, so keep it relative and run from the folder holding build/.
atest [clk rst_n start flag_i flag_q]
+ [d_st d_cp di5 di4 di3 di2 di1 di0 dq5 dq4 dq3 dq2 dq1 dq0 d_fail d_done] test_logic
.model test_logic d_cosim simulation="ivlng" sim_args=["build/cosim/selftest_cosim.vvp"] delay=100p

adac [d_st d_cp di5 di4 di3 di2 di1 di0 dq5 dq4 dq3 dq2 dq1 dq0 d_fail d_done]
+ [st cp i5 i4 i3 i2 i1 i0 q5 q4 q3 q2 q1 q0 fail done] dac_model
.model dac_model dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=100p t_fall=100p

* Ideal comparators, above zero while the code is at most the zero and the leak's reading, in LSBs,
* is added while the coupling is closed
bcode_i code_i 0 V = 32*(v(i5) > {vddd/2}) + 16*(v(i4) > {vddd/2}) + 8*(v(i3) > {vddd/2})
+ + 4*(v(i2) > {vddd/2}) + 2*(v(i1) > {vddd/2}) + (v(i0) > {vddd/2})
bcode_q code_q 0 V = 32*(v(q5) > {vddd/2}) + 16*(v(q4) > {vddd/2}) + 8*(v(q3) > {vddd/2})
+ + 4*(v(q2) > {vddd/2}) + 2*(v(q1) > {vddd/2}) + (v(q0) > {vddd/2})
bflag_i flag_i_a 0 V = (v(st) > {vddd/2}) * (v(code_i) < {zi + 0.5} + {leak_i} * (v(cp) > {vddd/2})) * {vddd}
bflag_q flag_q_a 0 V = (v(st) > {vddd/2}) * (v(code_q) < {zq + 0.5} + {leak_q} * (v(cp) > {vddd/2})) * {vddd}
bfail fail_bit 0 V = v(fail) > {vddd/2}
bselftest selftest_bit 0 V = v(st) > {vddd/2}

.control
* The logic runs on the 1.2 V levels of the bridges, so measures take 0.6 V as mid-level
set num_threads=1
tran 50p 400n 0 50p
meas tran done_at WHEN v(done)=0.6 RISE=1
meas tran couple_at WHEN v(cp)=0.6 RISE=1
let done_ns = done_at * 1e9
let couple_ns = couple_at * 1e9
let last = length(time) - 1
let zero_i_end = v(code_i)[last]
let zero_q_end = v(code_q)[last]
let fail_end = v(fail_bit)[last]
let selftest_end = v(selftest_bit)[last]
echo "zero_i = $&zero_i_end"
echo "zero_q = $&zero_q_end"
echo "fail = $&fail_end"
echo "selftest = $&selftest_end"
echo "done_ns = $&done_ns"
echo "couple_ns = $&couple_ns"
.endc

.end
