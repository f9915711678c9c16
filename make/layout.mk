# Drawn mixer_core: kit devices from IHP's PCells, placed and wired by Magic

PYTHON_EXE ?= /opt/eda/bin/python3
MAGIC ?= magic
LAYOUT_DIR := build/layout
DEVICE_DIR := $(LAYOUT_DIR)/devices

# One PCell a process, as the kit's PCell code keeps state between cells.
DEVICE_npn4 := npn13G2 Nx=4
DEVICE_npn1 := npn13G2 Nx=1
DEVICE_remitter := rppd w=2u l=0.96u b=0
DEVICE_rdegen := rppd w=25u l=0.5u b=0
DEVICE_rref := rppd w=1u l=7.0u b=0
DEVICE_rload := rppd w=4u l=1.82u b=0
DEVICE_ccouple := cmim w=74u l=74u
DEVICE_cdec := cmim w=41u l=41u
DEVICE_ptap := ptap1 w=1u l=1u
DEVICES := npn4 npn1 remitter rdegen rref rload ccouple cdec ptap

.PHONY: layout
layout: $(LAYOUT_DIR)/mixer_core.gds

$(DEVICE_DIR)/%.gds: layout/device.py make/layout.mk
	@mkdir -p $(@D)
	$(if $(DEVICE_$*),,$(error no PCell is set for device $*))
	$(PYTHON_EXE) layout/device.py $@ $* $(DEVICE_$*)

# Magic exits 0 after most script errors, so the script writes the GDS last
# and the rule checks that it is new.
$(LAYOUT_DIR)/mixer_core.gds: layout/mixer_core.tcl $(DEVICES:%=$(DEVICE_DIR)/%.gds)
	@rm -f $@
	cd $(LAYOUT_DIR) && $(MAGIC) -dnull -noconsole \
	  -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
	  $(abspath layout/mixer_core.tcl) < /dev/null > magic.log 2>&1
	@test -s $@ || { cat $(LAYOUT_DIR)/magic.log >&2; echo "$@ was not written" >&2; exit 1; }

# The committed picture of the core, redrawn from the built GDS
.PHONY: picture
picture: $(LAYOUT_DIR)/mixer_core.gds layout/picture.py
	$(PYTHON_EXE) layout/picture.py $< doc/mixer_core.png 600
