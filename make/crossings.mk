# Sign-off benches at the corner crossings, outside CI

CROSSINGS_BUILD ?= build/crossings

.PHONY: crossings
crossings: all venv
	@mkdir -p $(CROSSINGS_BUILD)
	$(PYTHON) -m crossings.table --out $(CROSSINGS_BUILD) --doc doc/crossings.rst
