# blanketband_downmixer build, tests and sign-off

export PDK_ROOT ?= /opt/pdk
# The kit's xschem and ngspice set-up read PDK, which a shell may point at another kit.
export PDK := ihp-sg13g2

# The Python packages of requirements.txt go into a virtual environment under build/. Its bin
# comes first on PATH in every recipe, so that the python3 of signoff's command benches, in the
# project and in each planted-fault copy, is the environment's too.
VENV := build/venv
BASE_PYTHON := $(shell command -v python3)
PYTHON := $(CURDIR)/$(VENV)/bin/python3
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

# Two runs a core. signoff splits its cores between the five planted faults, and each fault runs
# its corners in turn on its share, so with one run a core every fault's three corners queued on
# one core. Sixteen short transients at once on eight cores took 8 percent longer than two rounds
# of eight.
SIGNOFF_JOBS ?= $(shell echo $$((2 * $$(nproc))))

# make signoff runs variant two in full and variant three's drawn core, as CI does. Variant
# three's macro sign-off does not fit CI's CPU budget beside them and runs from signoff-three.
SIGNOFF_RUNS := downmixer-two mixer_core-two mixer_core-three

.PHONY: all venv test signoff signoff-three typical plots clean distclean

all: netlists decks cosim layout

include make/netlist.mk
include make/cosim.mk
include make/crossings.mk
include make/layout.mk

# A change of requirements.txt builds the environment afresh.
$(VENV)/installed: requirements.txt
	$(if $(BASE_PYTHON),,$(error python3 is not on PATH))
	rm -rf $(VENV)
	$(BASE_PYTHON) -m venv $(VENV)
	$(VENV)/bin/python3 -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@touch $@

venv: $(VENV)/installed

test: all venv
	$(PYTHON) -m pytest -q tests

# A run is CONFIG-VARIANT, and its log build/signoff-CONFIG-VARIANT.log.
define signoff_runs
	@status=0; for run in $(1); do \
	  signoff run -j $(SIGNOFF_JOBS) signoff/$${run%-*}.toml -D variant=$${run##*-} > build/signoff-$$run.log 2>&1; \
	  code=$$?; cat build/signoff-$$run.log; \
	  [ $$code -eq 0 ] || status=1; \
	done; exit $$status
endef

signoff: all venv
	$(call signoff_runs,$(SIGNOFF_RUNS))

signoff-three: all venv
	$(call signoff_runs,downmixer-three)

typical: all venv
	signoff sim signoff/downmixer.toml system --corner tt --out build/signoff/typical

# Datasheet curves, redrawn from the result folders of the last make signoff, which ran on this commit
plots: venv
	commit=$$(git rev-parse --short HEAD) && \
	  $(PYTHON) -m doc.plots --results build/signoff/downmixer-two --out doc --run "make signoff at $$commit" && \
	  $(PYTHON) -m doc.selftest_plot --results build/signoff/downmixer-two --out doc --run "make signoff at $$commit"

# Everything built but the Python environment, which distclean removes too
clean:
	[ ! -d build ] || find build -mindepth 1 -maxdepth 1 ! -name venv -exec rm -rf {} +

distclean:
	rm -rf build
