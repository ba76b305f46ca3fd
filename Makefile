PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
CELLS := pair bias_mirror load_mirror
BUILD := build

.PHONY: all cells netlists currents check test signoff check-cells check-current clean

all: cells

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check \
	    $$($(PYTHON) -c 'import tomllib; print(" ".join(tomllib.load(open("pyproject.toml", "rb"))["project"]["dependencies"]))')
	touch $@

cells: $(VENV)/installed
	$(PY) -m cells $(BUILD) $(CELLS)

netlists: $(VENV)/installed
	$(PY) -m cells --netlists $(BUILD) $(CELLS)

# design currents for the router, committed under cells/currents; rerun after a netlist or bench change
currents: netlists
	$(PY) -m vibrant_tiles.operating --jobs 2 --design cells/currents $(CELLS)

check-cells: cells
	$(PY) -m vibrant_tiles.checks $(BUILD) $(CELLS)

# fresh operating points of the built netlists at every corner, then the current-density check
check-current: cells
	$(PY) -m vibrant_tiles.operating --jobs 2 --out $(BUILD)/op $(CELLS)
	$(PY) -m vibrant_tiles.checks --only current $(BUILD) $(CELLS)

test: cells
	$(PY) -m pytest -q

signoff: cells
	signoff run signoff/opamp.toml

check: test check-cells check-current signoff

clean:
	rm -rf $(BUILD)
