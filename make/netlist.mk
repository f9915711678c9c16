# SPICE subcircuits from the xschem blocks, one folder a variant

XSCHEM ?= /usr/local/bin/xschem
VARIANTS := two three
NETLIST_DIR := build/netlist
DECK_DIR := build/decks
BLOCKS := $(notdir $(basename $(wildcard xschem/*.sch)))
NETLISTS := $(foreach variant,$(VARIANTS),$(BLOCKS:%=$(NETLIST_DIR)/$(variant)/%.spice))
DECKS := $(foreach variant,$(VARIANTS),$(patsubst benches/%.sp,$(DECK_DIR)/$(variant)/%.sp,$(wildcard benches/*.sp)))

.PHONY: netlists decks
netlists: $(NETLISTS)
decks: $(DECKS)

# Signoff reads each listed block alone and needs every subcircuit it uses.
# gilbert_cell and leak_comparator are not listed, so mixer_core and leak_detector
# keep the bodies xschem writes after them.
KEEP_mixer_core := gilbert_cell
KEEP_leak_detector := leak_comparator

# The lines are read alone as well. line_inductor is a primitive symbol with no
# schematic, so its model file is appended to each.
APPEND_rf_line := spice/line_inductor.spice
APPEND_lo_line := spice/line_inductor.spice

# top_is_subckt writes the schematic as one .subckt with its symbol's pin order.
# xschem also appends the body of every child block, and each child's own
# netlist carries that body already, so only the first .subckt is kept, along
# with the blocks named in KEEP_<block>.
# xschem exits 0 after most faults, so its log and output are checked instead.
# It looks a relative schematic name up in its library path before the working
# folder, so the schematic goes by absolute path. It also stops when it cannot
# make $HOME/.xschem, as under a fresh CI home.
# XSCHEM_VARIANT puts the variant's own folder ahead of xschem/ in the library
# path (xschem/xschemrc), so that its blocks stand in for those of the same name.
define netlist_recipe
$(if $(PDK_ROOT),,$(error PDK_ROOT is not set))
@: "$${HOME:?xschem needs HOME}"
@mkdir -p $(@D) "$$HOME/.xschem"
@rm -f $@.raw $@.log $@.tmp
XSCHEM_VARIANT=$(notdir $(@D)) $(XSCHEM) -n -s -q -x --rcfile xschem/xschemrc \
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
@sed -n 's|^C {\([^}/]*\)\.sym}.*|\1|p' $< | sort -u | \
  while read -r block; do \
    for file in xschem/$(notdir $(@D))/$$block.sym xschem/$$block.sym \
        xschem/$(notdir $(@D))/$$block.sch xschem/$$block.sch; do \
      [ ! -f "$$file" ] || echo "$$file"; done; \
  done > $@.symbols
@{ echo "$@: $$(tr '\n' ' ' < $@.symbols)"; sed 's/$$/:/' $@.symbols; } > $(@:.spice=.d)
@rm -f $@.raw $@.log $@.symbols
@mv $@.tmp $@
endef

# A block of the variant's own folder comes first, then the shared one.
define variant_rules
$(NETLIST_DIR)/$(1)/%.spice: xschem/$(1)/%.sch xschem/xschemrc
	$$(netlist_recipe)

$(NETLIST_DIR)/$(1)/%.spice: xschem/%.sch xschem/xschemrc
	$$(netlist_recipe)

# signoff fills [vars] into a configuration's paths but not into a deck's text, so each
# variant runs its own copy of a deck with $$variant filled in.
$(DECK_DIR)/$(1)/%.sp: benches/%.sp
	@mkdir -p $$(@D)
	sed 's/\$$$$variant/$(1)/g' $$< > $$@
endef
$(foreach variant,$(VARIANTS),$(eval $(call variant_rules,$(variant))))

$(VARIANTS:%=$(NETLIST_DIR)/%/rf_line.spice): $(APPEND_rf_line)
$(VARIANTS:%=$(NETLIST_DIR)/%/lo_line.spice): $(APPEND_lo_line)

-include $(wildcard $(NETLIST_DIR)/*/*.d)
