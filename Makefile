PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
# definitions that were once drawn wrong, judged beside the library's cells
DEMO_CELLS := demo_npair demo_ppair demo_nmirror
# the comparator's cells
COMPARATOR_CELLS := comparator_tail comparator_pair comparator_latch_n comparator_logic_n comparator_logic_p \
    comparator_latch_p comparator_precharge
# cells whose wiring is sized for current, and passive ones
MOS_CELLS := pair bias_mirror load_mirror $(DEMO_CELLS) $(COMPARATOR_CELLS)
PASSIVE_CELLS := cdac6 miller_cap rnull
CELLS := $(MOS_CELLS) $(PASSIVE_CELLS)
# blocks of those cells, placed and wired
BLOCKS := opamp comparator
BUILD := build

.PHONY: all install cells build-views views netlists currents sweeps aware sim-aware mc sizing sizing-extracted comparator-sizing comparator-datasheet-data doc datasheet-data binned crossings stretch pex pex-comparator comparator-views check test signoff signoff-comparator check-cells check-current check-load example model model-fit check-model clean

all: cells build-views

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check \
	    $$($(PYTHON) -c 'import tomllib; print(" ".join(tomllib.load(open("pyproject.toml", "rb"))["project"]["dependencies"]))')
	$(MAKE) --no-print-directory install
	touch $@

# the package itself, as a path file in the venv that points at this tree, so that
# import vibrant_tiles works from any folder; pip's editable install would need wheel
install:
	$(PY) -c 'import pathlib, site; pathlib.Path(site.getsitepackages()[0], "vibrant_tiles.pth").write_text("$(CURDIR)\n")'

cells: $(VENV)/installed
	$(PY) -m cells $(BUILD) $(CELLS) $(BLOCKS)

# pin lists, LEF abstracts and symbols of the built cells, under build/
build-views: cells
	$(PY) -m vibrant_tiles.views $(BUILD) $(CELLS) $(BLOCKS)

# the same with the netlists, copied into netlist/, views/, lef/ and symbols/ to be committed
views: cells
	$(PY) -m vibrant_tiles.views --commit $(BUILD) $(CELLS) $(BLOCKS)

netlists: $(VENV)/installed
	$(PY) -m cells --netlists $(BUILD) $(CELLS) $(BLOCKS)

# design currents for the router, committed under cells/currents; rerun after a netlist or bench change
currents: netlists
	$(PY) -m vibrant_tiles.operating --jobs 2 --design cells/currents $(MOS_CELLS) $(BLOCKS)

# resistance of one res_high_po_0p35 segment against L and temperature, committed under cells/sweeps
sweeps: $(VENV)/installed
	$(PY) -m cells.sweeps.res_high_po_0p35 --jobs 2

check-cells: cells
	$(PY) -m vibrant_tiles.checks $(BUILD) $(CELLS) $(BLOCKS)

# fresh operating points of the built netlists at every corner, then the current-density check
check-current: cells
	$(PY) -m vibrant_tiles.operating --jobs 2 --out $(BUILD)/op $(MOS_CELLS) $(BLOCKS)
	$(PY) -m vibrant_tiles.checks --only current $(BUILD) $(MOS_CELLS) $(BLOCKS)

# the extracted CDAC's capacitance at its bottom plates, against the hand figure and the 2 pF load
check-load: cells
	signoff extract signoff/opamp.toml cdac6
	$(PY) -m vibrant_tiles.capacitance --limits signoff/opamp.limits.toml --out $(BUILD)/capacitance \
	    --schematic $(BUILD)/netlist/cdac6.spice --gds $(BUILD)/gds/cdac6.gds $(BUILD)/extracted/cdac6.spice

# design runs outside CI: RUNS mismatch samples, JOBS simulations at a time, and
# SCHEMATIC in place of the op-amp's netlist where it has no layout
RUNS ?= 200
JOBS ?= 2
MC_CORNERS := tt_27,ss_m40,fs_125
SCHEMATIC ?=

# the op-amp netlist with every cell's extracted wiring and a route allowance lumped on its nets
aware: build-views
	signoff extract signoff/opamp.toml $(filter-out cdac6,$(CELLS))
	$(PY) -m vibrant_tiles.parasitics --extracted $(BUILD)/extracted cells.opamp:OPAMP \
	    $(BUILD)/netlist/opamp.spice $(BUILD)/aware/opamp.spice

# the binding rows on the plain and on the parasitic-aware schematic, every corner and level
sim-aware: aware
	signoff sim signoff/opamp.toml loop step dc --schematic --samples 0 -j $(JOBS) --out $(BUILD)/sim/plain
	signoff sim signoff/opamp.toml loop step dc --schematic --samples 0 -j $(JOBS) --out $(BUILD)/sim/aware \
	    -D opamp_schematic=$(BUILD)/aware/opamp.spice

# the sizing module's hand figures at every corner, beside ngspice's at tt_27, committed as doc/sizing.txt
sizing: netlists
	$(PY) -m vibrant_tiles.opamp.sizing --jobs $(JOBS) --work $(BUILD)/sizing --against-ngspice > doc/sizing.txt

# the comparator's hand figures at tt_27 beside ngspice's, with the offset from 40 fixed-seed samples
# of the schematic, committed as doc/comparator_sizing.txt; the offset run's values table is the
# tests' fixture, copied over it
COMPARATOR_OFFSET_FIXTURE := tests/cases/comparator_sizing/offset_tt_27_values.csv
comparator-sizing: netlists
	signoff sim signoff/comparator.toml offset --schematic --samples 40 --corner tt_27 -j $(JOBS) \
	    --out $(BUILD)/comparator_sizing/offset
	cp $(BUILD)/comparator_sizing/offset/spec/values.csv $(COMPARATOR_OFFSET_FIXTURE)
	$(PY) -m vibrant_tiles.adc.comparator_sizing --jobs $(JOBS) --work $(BUILD)/comparator_sizing \
	    --offset $(COMPARATOR_OFFSET_FIXTURE) > doc/comparator_sizing.txt

# the name of a run made from this tree, for the generated reports
RUN_NAME = commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- . ':!doc' || echo ' with uncommitted changes')

# the op-amp's layout as a picture in the kit's colours, committed as doc/opamp.png, and the
# datasheet doc/opamp.rst with its plots in doc/plots and the README's op-amp figures, from the
# data under doc/datasheet
doc: cells
	$(PY) doc/picture.py $(BUILD)/gds/opamp.gds doc/opamp.png
	$(PY) -m vibrant_tiles.datasheet build doc/datasheet --out doc/opamp.rst --plots doc/plots --readme README.md
	$(PY) -m vibrant_tiles.adc.comparator_datasheet build doc/comparator --out doc/comparator.rst

# the comparator's datasheet section from the last whole run of make signoff-comparator, committed
# under doc/comparator; name the run with COMPARATOR_RUN where it came from another commit
COMPARATOR_RUN ?= $(RUN_NAME)
COMPARATOR_SIGNOFF ?= $(BUILD)/signoff/comparator
comparator-datasheet-data:
	$(PY) -m vibrant_tiles.adc.comparator_datasheet collect $(COMPARATOR_SIGNOFF) --run "$(COMPARATOR_RUN)" --out doc/comparator

# the datasheet's figures from the last whole signoff run (make signoff) and make mc, with the
# loop and step waves of their worst corners run again, committed under doc/datasheet; name the
# runs with SIGNOFF_RUN and MC_RUN where they came from another commit
SIGNOFF_RUN ?= $(RUN_NAME)
MC_RUN ?= $(RUN_NAME)
SIGNOFF_SPEC ?= $(BUILD)/signoff/opamp/spec
datasheet-data:
	$(PY) -m vibrant_tiles.datasheet collect --spec $(SIGNOFF_SPEC) --run "$(SIGNOFF_RUN)" \
	    --mc $(BUILD)/mc/spec --mc-run "$(MC_RUN)" --jobs $(JOBS) --out doc/datasheet

# loop, step and startup on the extracted op-amp under the continuous models and again under the
# kit's binned library, at the six passive crossings and the worst corners of gain and GBW
# (the phase margin's and settling's are among the crossings), and dc over RUNS mismatch samples
# at the MC corners under both, with one-device runs of the pair and the load, reported in
# doc/binned.md; signoff sim fails when a row misses, so only a missing table stops it
BINNED_CORNERS := ff_m40_rc_high,ff_m40_rc_low,ss_125_rc_high,ss_125_rc_low,sf_125_rc_high,sf_125_rc_low,sf_m40,fs_m40
binned: pex
	rm -rf $(BUILD)/binned
	signoff sim signoff/opamp.toml loop step startup --corner $(BINNED_CORNERS) --samples 0 -j $(JOBS) \
	    --out $(BUILD)/binned/signoff || test -f $(BUILD)/binned/signoff/spec/table.md
	signoff sim signoff/opamp.toml dc --corner $(MC_CORNERS) --samples $(RUNS) -j $(JOBS) \
	    --out $(BUILD)/binned/mc || test -f $(BUILD)/binned/mc/spec/table.md
	$(PY) -m vibrant_tiles.opamp.binned $(BUILD)/binned/signoff/spec $(BUILD)/binned/runs --jobs $(JOBS) \
	    --mc $(BUILD)/binned/mc/spec --schematic $(BUILD)/netlist/opamp.spice \
	    --run "$(RUN_NAME)" \
	    --report doc/binned.md

# loop, step and dc once at the crossings that the sign-off's corners leave out, and the
# extracted cdac6 at every corner with res and cap high or low, reported in doc/crossings.md
CROSSINGS := ss_m40_rc_high,ss_m40_rc_low,ff_125_rc_high,ff_125_rc_low,sf_m40_rc_high,sf_m40_rc_low,fs_m40_rc_high,fs_m40_rc_low,fs_125_rc_high,fs_125_rc_low
RC_CORNERS := ff_m40_rc_high,ff_m40_rc_low,ss_125_rc_high,ss_125_rc_low,sf_125_rc_high,sf_125_rc_low
# signoff sim fails when a row misses, which the report lists, so only a missing table stops it
crossings: pex
	rm -rf $(BUILD)/crossings
	signoff sim signoff/crossings.toml loop step dc --corner $(CROSSINGS) --samples 0 -j $(JOBS) \
	    --out $(BUILD)/crossings/benches || test -f $(BUILD)/crossings/benches/spec/table.md
	signoff sim signoff/crossings.toml load --corner $(CROSSINGS),$(RC_CORNERS) --samples 0 -j $(JOBS) --out $(BUILD)/crossings/load
	$(PY) -m vibrant_tiles.opamp.crossings $(BUILD)/crossings/benches/spec $(BUILD)/crossings/load/spec \
	    --run "$(RUN_NAME)" \
	    --report doc/crossings.md

# noise, psrr, swing and startup on the extracted op-amp at every corner, against the six corners
# at which CI judges their stretch rows, reported in doc/stretch.md; signoff sim fails when a row
# misses, so only a missing table stops it
stretch: pex
	rm -rf $(BUILD)/stretch
	signoff sim signoff/stretch.toml noise psrr swing startup --samples 0 -j $(JOBS) \
	    --out $(BUILD)/stretch/signoff || test -f $(BUILD)/stretch/signoff/spec/table.md
	$(PY) -m vibrant_tiles.stretch $(BUILD)/stretch/signoff/spec \
	    --run "$(RUN_NAME)" \
	    --report doc/stretch.md

# the sizing module at tt_27 and 0.9 V with the wiring of the op-amp's extraction lumped between its
# nets, against a fit of the extracted loop's own response
sizing-extracted: pex
	signoff sim signoff/opamp.toml loop --corner tt_27 --samples 0 -j 1 --out $(BUILD)/sizing/extracted_loop
	$(PY) -m vibrant_tiles.opamp.extracted_sizing $(BUILD)/sizing/extracted_loop/spec/loop/tt_27

# offset over RUNS fixed-seed samples at three corners, for make mc SCHEMATIC=build/aware/opamp.spice too
mc: build-views
	signoff sim signoff/opamp.toml dc --samples $(RUNS) --corner $(MC_CORNERS) -j $(JOBS) --out $(BUILD)/mc \
	    $(if $(SCHEMATIC),-D opamp_schematic=$(SCHEMATIC))

test: cells
	$(PY) -m pytest -q

# the extractions as the benches simulate them: Magic's netlist less the dummies whose every
# terminal lies on a supply, with its resistor network reduced and every capacitance kept, because
# every run parses it; one thread, as the fault builds run beside the simulations. The comparator's
# wires under COMPARATOR_SHORT ohms are shorted as well, because their sub-picosecond time constants set
# the time step: a decide run took 36 s with the wires under 1 ohm shorted and 3.3 s under 50 ohm.
COMPARATOR_SHORT := 50
pex: build-views
	signoff extract -D opamp_extracted= signoff/opamp.toml opamp
	OPENBLAS_NUM_THREADS=1 $(PY) -m vibrant_tiles.pex $(BUILD)/extracted/opamp.spice $(BUILD)/pex/opamp.spice

# the comparator alone, so that its fault's copy rebuilds no other cell
comparator-views: $(VENV)/installed
	$(PY) -m cells $(BUILD) comparator
	$(PY) -m vibrant_tiles.views $(BUILD) $(COMPARATOR_CELLS) comparator

pex-comparator: comparator-views
	signoff extract -D comparator_extracted= signoff/comparator.toml comparator
	OPENBLAS_NUM_THREADS=1 $(PY) -m vibrant_tiles.pex --short $(COMPARATOR_SHORT) $(BUILD)/extracted/comparator.spice \
	    $(BUILD)/pex/comparator.spice

signoff: pex
	signoff run signoff/opamp.toml

signoff-comparator: pex-comparator
	signoff run signoff/comparator.toml

# the behavioural model, compiled for ngspice; signoff/model.toml loads it
model: $(BUILD)/models/opamp.osdi

$(BUILD)/models/opamp.osdi: models/opamp.va
	mkdir -p $(dir $@)
	openvaf $< -o $@

# the model's cards, fitted to the extracted op-amp's benches at tt_27 and the two extremes, and to its
# step into a plain 1 pF and 3 pF there (outside CI)
MODEL_CORNERS := tt_27,ss_125_rc_high,ff_m40_rc_high
FITTED_LOADS := 1p,3p
model-fit: pex model
	rm -rf $(BUILD)/model/extracted $(BUILD)/model/extracted_loads $(BUILD)/model/fit
	signoff sim signoff/opamp.toml loop step dc noise swing --corner $(MODEL_CORNERS) --samples 0 -j $(JOBS) \
	    --out $(BUILD)/model/extracted || test -f $(BUILD)/model/extracted/spec/table.md
	signoff sim signoff/loads.toml step_load --corner $(MODEL_CORNERS) --at cload=$(FITTED_LOADS) --samples 0 -j $(JOBS) \
	    --out $(BUILD)/model/extracted_loads
	$(PY) -m vibrant_tiles.opamp.model fit $(BUILD)/model/extracted/spec --corners $(MODEL_CORNERS) \
	    --loads $(FITTED_LOADS) --loads-spec $(BUILD)/model/extracted_loads/spec \
	    --osdi $(BUILD)/models/opamp.osdi --work $(BUILD)/model/fit \
	    --run "signoff sim of commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- . ':!models' || echo ' with uncommitted changes')"

# loop and step on the model at tt_27 and ss_125_rc_high against the extraction's figures of the last
# signoff run, and the step into a plain 1 pF and 3 pF at tt_27 on both; signoff sim fails when a row
# misses, which the comparison reports, so only a missing table stops it
COMPARED_CORNERS := tt_27,ss_125_rc_high
COMPARED_LOADS := 1p,3p
LOAD_CORNER := tt_27
EXTRACTED_SPEC ?= $(BUILD)/signoff/opamp/spec
comma := ,
check-model: model
	rm -rf $(BUILD)/model/runs $(BUILD)/model/loads
	for corner in $(subst $(comma), ,$(COMPARED_CORNERS)); do \
	    signoff sim signoff/model.toml loop step --schematic --corner $$corner --samples 0 -j 2 \
	        -D opamp_schematic=models/opamp_$$corner.spice --out $(BUILD)/model/runs/$$corner \
	        || test -f $(BUILD)/model/runs/$$corner/spec/table.md || exit 1; \
	done
	signoff sim signoff/model.toml step_load --schematic --corner $(LOAD_CORNER) --at cload=$(COMPARED_LOADS) \
	    --samples 0 -j 2 -D opamp_schematic=models/opamp_$(LOAD_CORNER).spice --out $(BUILD)/model/runs/loads
	signoff sim signoff/loads.toml step_load --corner $(LOAD_CORNER) --at cload=$(COMPARED_LOADS) --samples 0 -j 2 \
	    --out $(BUILD)/model/loads
	$(PY) -m vibrant_tiles.opamp.model compare $(BUILD)/model/runs $(EXTRACTED_SPEC) --corners $(COMPARED_CORNERS) \
	    --loads $(COMPARED_LOADS) --load-corner $(LOAD_CORNER) --extracted-loads $(BUILD)/model/loads/spec

# a user's own primitive, a 1:4 pfet mirror, from its definition to signoff run
example: $(VENV)/installed
	$(PY) examples/pmos_mirror.py $(BUILD)/examples
	signoff run -D example_build=$(BUILD)/examples examples/pmos_mirror.toml

check: test check-cells check-current check-load signoff signoff-comparator check-model example doc

clean:
	rm -rf $(BUILD)
