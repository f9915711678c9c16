# Drawn mixer_core: kit devices from IHP's PCells, placed and wired by Magic

PYTHON_EXE ?= /opt/eda/bin/python3
MAGIC ?= magic
LAYOUT_DIR := build/layout
DEVICE_DIR := $(LAYOUT_DIR)/devices

# One PCell a process, as the kit's PCell code keeps state between cells.
DEVICE_npn4 := npn13G2 Nx=4
DEVICE_npn3 := npn13G2 Nx=3
DEVICE_npn1 := npn13G2 Nx=1
DEVICE_remitter := rppd w=2u l=0.96u b=0
DEVICE_remitter_three := rppd w=2u l=1.6u b=0
DEVICE_rdegen := rppd w=25u l=0.5u b=0
DEVICE_rdegen_three := rppd w=16.7u l=0.5u b=0
DEVICE_rref := rppd w=1u l=7.0u b=0
DEVICE_rload := rppd w=4u l=1.82u b=0
DEVICE_ccouple := cmim w=74u l=74u
DEVICE_ccouple_three := cmim w=60.5u l=60.5u
DEVICE_cpeak_three := cmim w=33u l=33u
DEVICE_cdec := cmim w=41u l=41u
DEVICE_ptap := ptap1 w=1u l=1u
DEVICES := npn4 npn3 npn1 remitter remitter_three rdegen rdegen_three rref rload ccouple ccouple_three cpeak_three cdec ptap

.PHONY: layout
layout: $(VARIANTS:%=$(LAYOUT_DIR)/%/mixer_core.gds)

$(DEVICE_DIR)/%.gds: layout/device.py make/layout.mk
	@mkdir -p $(@D)
	$(if $(DEVICE_$*),,$(error no PCell is set for device $*))
	$(PYTHON_EXE) layout/device.py $@ $* $(DEVICE_$*)

# Magic exits 0 after most script errors, so the script writes the GDS last
# and the rule checks that it is new. The script draws the variant named by the
# folder it runs in.
$(LAYOUT_DIR)/%/mixer_core.gds: layout/mixer_core.tcl $(DEVICES:%=$(DEVICE_DIR)/%.gds)
	@rm -f $@
	@mkdir -p $(@D)
	cd $(@D) && VARIANT=$* $(MAGIC) -dnull -noconsole \
	  -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
	  $(abspath layout/mixer_core.tcl) < /dev/null > magic.log 2>&1
	@test -s $@ || { cat $(@D)/magic.log >&2; echo "$@ was not written" >&2; exit 1; }

# The committed picture of the two-cell and three-cell cores side by side at one
# scale, redrawn from the built GDS
PICTURE_GDS := $(LAYOUT_DIR)/two/mixer_core.gds $(LAYOUT_DIR)/three/mixer_core.gds

.PHONY: picture
picture: $(PICTURE_GDS) layout/picture.py
	$(PYTHON_EXE) layout/picture.py doc/mixer_core.png 600 $(PICTURE_GDS)
