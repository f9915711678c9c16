# SPICE subcircuits from the xschem blocks

XSCHEM ?= /usr/local/bin/xschem
NETLIST_DIR := build/netlist
NETLISTS := $(patsubst xschem/%.sch,$(NETLIST_DIR)/%.spice,$(wildcard xschem/*.sch))

.PHONY: netlists
netlists: $(NETLISTS)

# Signoff reads mixer_core alone and needs every subcircuit it uses. gilbert_cell
# has no signoff of its own, so mixer_core keeps the body xschem writes after it.
KEEP_mixer_core := gilbert_cell
$(NETLIST_DIR)/mixer_core.spice: xschem/gilbert_cell.sch

# The lines are read alone as well. line_inductor is a primitive symbol with no
# schematic, so its model file is appended to each.
APPEND_rf_line := spice/line_inductor.spice
APPEND_lo_line := spice/line_inductor.spice
$(NETLIST_DIR)/rf_line.spice: $(APPEND_rf_line)
$(NETLIST_DIR)/lo_line.spice: $(APPEND_lo_line)

# top_is_subckt writes the schematic as one .subckt with its symbol's pin order.
# xschem also appends the body of every child block, and each child's own
# netlist carries that body already, so only the first .subckt is kept, along
# with the blocks named in KEEP_<block>.
# xschem exits 0 after most faults, so its log and output are checked instead.
# It looks a relative schematic name up in its library path before the working
# folder, so the schematic goes by absolute path. It also stops when it cannot
# make $HOME/.xschem, as under a fresh CI home.
$(NETLIST_DIR)/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	$(if $(PDK_ROOT),,$(error PDK_ROOT is not set))
	@: "$${HOME:?xschem needs HOME}"
	@mkdir -p $(@D) "$$HOME/.xschem"
	@rm -f $@.raw $@.log $@.tmp
	$(XSCHEM) -n -s -q -x --rcfile xschem/xschemrc \
	  --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(abspath $(@D)) -N $(notdir $@).raw -l $(abspath $@).log $(abspath $<)
	@if grep -Ei 'error|not found|fatal' $@.log >&2; then \
	  echo "$<: xschem reported the faults above" >&2; exit 1; fi
	@awk -v block=$* -v keep="$(KEEP_$*)" ' \
	  BEGIN { count = split(keep, names, " "); for (i = 1; i <= count; i++) wanted[names[i]] = 1 } \
	  /^\.subckt / && !started { started = 1; copying = 1; \
	    if ($$2 != block) { print "first subcircuit is " $$2 > "/dev/stderr"; failed = 1; exit 1 } } \
	  /^\.subckt / && !copying && ($$2 in wanted) && !($$2 in found) { copying = 1; found[$$2] = 1; kept++ } \
	  copying { print } \
	  copying && /^\.ends/ { copying = 0; ended = 1; if (kept == count) exit } \
	  END { if (failed) exit 1; \
	    if (!ended || copying) { print "no complete .subckt " block > "/dev/stderr"; exit 1 } \
	    for (name in wanted) if (!(name in found)) { print "no .subckt " name > "/dev/stderr"; exit 1 } }' \
	  $@.raw > $@.tmp
	@$(if $(APPEND_$*),cat $(APPEND_$*) >> $@.tmp)
	@if grep -Ein 'IS MISSING|^\.(end|control|endc|lib|include|inc|options?|temp)([[:space:]]|$$)' $@.tmp >&2; then \
	  echo "$<: netlist line above cannot be included beside other blocks" >&2; exit 1; fi
	@sed -n 's|^C {\([^}/]*\.sym\)}.*|xschem/\1|p' $< | sort -u | \
	  while read -r symbol; do [ ! -f "$$symbol" ] || echo "$$symbol"; done > $@.symbols
	@{ echo "$@: $$(tr '\n' ' ' < $@.symbols)"; sed 's/$$/:/' $@.symbols; } > $(@:.spice=.d)
	@rm -f $@.raw $@.log $@.symbols
	@mv $@.tmp $@

-include $(wildcard $(NETLIST_DIR)/*.d)
