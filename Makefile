# blanketband_downmixer build, tests and sign-off

export PDK_ROOT ?= /opt/pdk
# The kit's xschem and ngspice set-up read PDK, which a shell may point at another kit.
export PDK := ihp-sg13g2

PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all test signoff typical plots clean

all: netlists cosim layout

include make/netlist.mk
include make/cosim.mk
include make/crossings.mk
include make/layout.mk

test: all
	$(PYTHON) -m pytest -q tests

signoff: all
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config > build/signoff-$$(basename $$config .toml).log 2>&1; code=$$?; \
	  cat build/signoff-$$(basename $$config .toml).log; \
	  [ $$code -eq 0 ] || status=1; \
	done; exit $$status

typical: all
	signoff sim signoff/downmixer.toml system --corner tt

# Datasheet curves, redrawn from the result folders of the last make signoff
plots:
	$(PYTHON) -m doc.plots --results build/signoff/downmixer --out doc

clean:
	rm -rf build
