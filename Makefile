PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
CELLS := pair
BUILD := build

.PHONY: all cells check test signoff check-cells clean

all: cells

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check \
	    $$($(PYTHON) -c 'import tomllib; print(" ".join(tomllib.load(open("pyproject.toml", "rb"))["project"]["dependencies"]))')
	touch $@

cells: $(VENV)/installed
	$(PY) -m cells $(BUILD) $(CELLS)

check-cells: cells
	$(PY) -m vibrant_tiles.checks $(BUILD) $(CELLS)

test: cells
	$(PY) -m pytest -q

signoff: cells
	signoff run signoff/opamp.toml

check: test signoff

clean:
	rm -rf $(BUILD)
