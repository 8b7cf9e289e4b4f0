PYTHON ?= python3.11
VENV := .venv
PY := $(VENV)/bin/python
SIZES := build/sizing/dartpump.json
SOURCES := $(shell find dartpump -name '*.py')

all: $(SIZES) build/cells/power_stage.spice build/gds/power_stage.gds build/cells/phase_driver.spice build/gds/phase_driver.gds

# PYTHON ENVIRONMENT
$(VENV)/installed: pyproject.toml setup.py
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

# SIZING
$(SIZES): $(VENV)/installed spec/dartpump.toml signoff/dartpump.limits.toml data/devices.json data/parasitics.json data/driver.json $(SOURCES)
	$(PY) -m dartpump size spec/dartpump.toml --out build/sizing

# SCHEMATICS AND LAYOUTS
build/cells/power_stage.spice build/cells/phase_driver.spice &: $(VENV)/installed cells/power_stage.spice cells/phase_driver.spice $(SIZES)
	$(PY) -m dartpump netlist --sizes $(SIZES) --out build/cells

build/gds/power_stage.gds build/gds/phase_driver.gds &: $(VENV)/installed $(SIZES)
	$(PY) -m dartpump layout --sizes $(SIZES) --out build/gds

# TESTS AND SIGN-OFF
check: all
	$(PY) -m pytest -q
	@echo "Pending rows of signoff/pending:"
	@grep -vE '^\s*(#|$$)' signoff/pending
	@start=$$(date +%s); signoff run signoff/dartpump.toml; status=$$?; \
	echo "signoff wall time: $$(( $$(date +%s) - start )) s"; exit $$status

clean:
	rm -rf build .setuptools

.PHONY: all check clean
