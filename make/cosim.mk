# Icarus builds of the trim and self-test logic for ngspice d_cosim

IVERILOG ?= iverilog
NGSPICE_LIB ?= /usr/local/lib/ngspice

COSIM_BUILD ?= build/cosim
COSIM_IVERILOG_FLAGS ?= -g2012 -Wall -Wno-timescale

# ivlng runs the first root module it finds, so name the shell as top.
# The logic has no timescale of its own and takes the shell's, which must come first.
$(COSIM_BUILD)/trim_cosim.vvp: benches/cosim/trim_cosim.sv rtl/trim_sar.sv
	@mkdir -p $(@D)
	$(IVERILOG) $(COSIM_IVERILOG_FLAGS) -s trim_cosim -o $@ $^

$(COSIM_BUILD)/selftest_cosim.vvp: benches/cosim/selftest_cosim.sv rtl/self_test.sv
	@mkdir -p $(@D)
	$(IVERILOG) $(COSIM_IVERILOG_FLAGS) -s selftest_cosim -o $@ $^

.PHONY: cosim
cosim: $(COSIM_BUILD)/trim_cosim.vvp $(COSIM_BUILD)/selftest_cosim.vvp | $(NGSPICE_LIB)/ivlng.so $(NGSPICE_LIB)/ivlng.vpi
