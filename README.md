# vibrant-tiles

vibrant-tiles is a Python library of analog layout primitives for the SKY130 process (sky130A). A cell is defined in Python as a `Primitive` or a `Block`, and the library draws it with klayout.db, writes its SPICE netlist and judges it with its own geometric checks. The first release is a two-stage Miller op-amp that drives the 6-bit capacitor DAC of a SAR ADC.

## Building and testing

On a fresh machine two commands do the whole set-up:

    make          # installs the Python dependencies and the package into .venv, then builds every cell under build/
    make check    # pytest, then signoff run signoff/opamp.toml

`make check` is the test command that CI runs (through `.ci/run`). Everything generated goes under `build/` and is not committed.

| target | does |
|---|---|
| `make` | venv, then every cell's GDS, netlist, placement grid and routing record, and its views |
| `make views` | the views, copied into the committed folders `netlist/`, `views/`, `lef/` and `symbols/`; run it after any change to a cell and commit the result, because `signoff` compares each committed view with the one just built |
| `make check` | `make test`, `make check-cells`, `make check-current`, `make check-load`, `make signoff`, `make signoff-comparator`, `make check-model`, `make example` and `make doc` |
| `make test` | pytest |
| `make check-cells` | the own geometric checks (centroid, dummies, ring) on every built cell and on the op-amp |
| `make check-current` | fresh operating points of every cell at the 15 process and temperature corners of the limits, then the current-density check; the six passive crossings are left out, because the operating points load the process section alone and a transistor's current does not depend on the passives |
| `make check-load` | the extracted cdac6's capacitance at its bottom plates at all 15 corners, against its hand figure and the 2 pF load |
| `make signoff` | `make pex`, then `signoff run signoff/opamp.toml` |
| `make pex` | the op-amp's RC extraction as the benches simulate it, `build/pex/opamp.spice`: Magic's netlist from `signoff extract`, less the dummies whose every terminal lies on a supply, with its resistor network reduced and every capacitance kept; it prints the counts before and after |
| `make pex-comparator` | the comparator's extraction, `build/pex/comparator.spice`, reduced the same way and with its wires under 50 ohm shorted |
| `make signoff-comparator` | `make pex-comparator`, then `signoff run signoff/comparator.toml` |
| `make comparator-sizing` | the comparator's hand figures at tt_27 beside ngspice's, with the offset of 40 mismatch samples of the schematic, committed as `doc/comparator_sizing.txt` |
| `make doc` | the picture of the op-amp's layout in the kit's layer colours, committed as `doc/opamp.png`, and the datasheet `doc/opamp.rst` with its plots in `doc/plots/`, from the committed data in `doc/datasheet/` |
| `make datasheet-data` | the datasheet's data from the last whole `make signoff` and `make mc`, with the loop and step waves of their worst corners run again, committed under `doc/datasheet/`; `SIGNOFF_RUN` and `MC_RUN` name runs of another commit, and `SIGNOFF_SPEC` points at another run's `spec` folder |
| `make currents` | the design currents under `cells/currents/` that the router sizes wires and vias for; run it after a change to a cell's devices or to its operating-point bench, and commit the result |
| `make sweeps` | the resistance of one res_high_po_0p35 segment against L and temperature, committed under `cells/sweeps/` |
| `make aware` | the op-amp's parasitic-aware netlist, `build/aware/opamp.spice`: every cell extracted by `signoff extract`, its wiring lumped on the op-amp's nets, and an allowance for the routes between the cells |
| `make sim-aware` | `loop`, `step` and `dc` at every corner on the plain and on the parasitic-aware netlist, under `build/sim/` |
| `make mc` | the `dc` bench over `RUNS` fixed-seed mismatch samples (200 by default) at tt_27, ss_m40 and fs_125, under `build/mc/`; `SCHEMATIC=build/aware/opamp.spice` runs it on the parasitic-aware netlist |
| `make sizing` | the sizing module's report, committed as `doc/sizing.txt` |
| `make sizing-extracted` | the sizing module at tt_27 and 0.9 V with the wiring of the op-amp's extraction lumped between its nets, against a fit of the extracted `loop`'s response |
| `make binned` | `loop`, `step` and `startup` on the extracted op-amp at the six passive crossings and the worst corners of gain and GBW, and `dc` over 200 mismatch samples at tt_27, ss_m40 and fs_125 with one-device runs of the pair and the load, each under the continuous models and again under the kit's binned library, reported in `doc/binned.md` |
| `make crossings` | `loop`, `step` and `dc` at the ten crossings of `signoff/crossings.toml`, and the extracted cdac6 at every corner with res and cap high or low, reported in `doc/crossings.md` |
| `make stretch` | `noise`, `psrr`, `swing` and `startup` on the extracted op-amp at all 21 corners of `signoff/stretch.toml`, each stretch figure's least and greatest value set against those at the six corners where CI judges it, reported in `doc/stretch.md`; it fails where the six miss a side that a row judges (the side against the row's limit, or both where the row has none) |
| `make model` | `models/opamp.va` compiled by OpenVAF into `build/models/opamp.osdi` |
| `make model-fit` | `loop`, `step`, `dc`, `noise` and `swing` on the extracted op-amp at tt_27, ss_125_rc_high and ff_m40_rc_high, and the model's cards fitted to them, committed as `models/opamp_CORNER.spice` |
| `make check-model` | `loop` and `step` on the model at tt_27 and ss_125_rc_high, against the extracted op-amp's figures of the last `make signoff` |
| `make example` | the example primitive of `examples/pmos_mirror.py` under `build/examples` with its own checks, then `signoff run examples/pmos_mirror.toml` |
| `make install` | a path file in the venv that points at this tree, so that `import vibrant_tiles` works from any folder with `.venv/bin/python`; `make` runs it when it makes the venv |

The design runs outside CI take `JOBS` (2 by default) for the simulations that run at once. The design currents are generated files. Each holds, for every terminal of every finger, the largest current at each corner temperature over the five process corners, taken from the operating-point benches in `benches/`.

The library's generic modules (primitives, drawing, netlists, views, operating points, the own checks, the extraction's reduction) stand at the top of `vibrant_tiles/`. The op-amp's own analyses stand in `vibrant_tiles/opamp/` (`sizing`, `model`, `binned`, `crossings`, `extracted_sizing`) and its sign-off benches in `benches/opamp/`, and the ADC's blocks take `vibrant_tiles/adc/` and `benches/adc/` beside them. The operating-point testbenches of the cells, `benches/op_CELL.spice`, stay at the top of `benches/`.

## Required tools

| tool | used for |
|---|---|
| Python 3.11 with venv | the library and its tests |
| `signoff` | the project's sign-off: DRC, LVS, extraction, the specification's rows and the planted faults |
| make, patch, git | the build and the fault runs |
| OpenVAF | the op-amp's Verilog-A model |

The sky130A kit must lie in `$PDK_ROOT`. Where `PDK_ROOT` is not set, the library looks under `/opt/pdk` and says so with a `KitWarning`. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. A last line of `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`, which lists what is not built or not met yet, one row each with its reason.

## Cells

| cell | primitive | ports |
|---|---|---|
| `pair` | common-centroid differential pair, nfet_01v8, M1 and M2 80/0.5 um each in fingers of 5 um, `ABBAABBAABBAABBA/BAABBAABBAABBAAB`, ptap ring | D1 D2 G1 G2 S VSS |
| `bias_mirror` | ratioed mirror, nfet_01v8, MB 10/1.25, M0 5 x 10/1.25 and M12 20 x 10/1.25 in 2.5/1.25 fingers, two rows turned by 180 degrees, ptap ring | IBIAS OUT TAIL VSS |
| `load_mirror` | ratioed mirror, pfet_01v8, M3 and M4 30/0.5 with M11 240/0.5 beside them in 3.75/0.5 fingers, M3 and M4 outermost in one row and innermost in the other, ntap ring in the nwell | N1 N2 OUT VDD |
| `cdac6` | unit-capacitor array, cap_mim_m3_1 units of 2.2 x 2.2 um, 128 units (64, 32, 16, 8, 4, 2 and a terminating 2) in an 8 x 16 grid, each weight point-symmetric, dummies on all edges, ptap ring | B0 to B5, BT, TOP, VSS |
| `miller_cap` | unit-capacitor array, fifteen cap_mim_m3_1 units of 3.7 x 12.1 um (1.41 pF), dummies on all edges, ptap ring | BOT TOP VSS |
| `rnull` | nulling resistor, six res_high_po_0p35 segments of 0.35 x 4 um in parallel (0.82 kOhm at tt and 27 C), a dummy segment at each side, ptap ring | RA RB VSS |
| `opamp` | two-stage Miller op-amp laid out from the cells above, 10,840 um2 | VDD VSS INP INN OUT IBIAS |
| `comparator_pair` | common-centroid differential pair, nfet_01v8, M1 and M2 40/0.5 um each in fingers of 5 um, `ABBAABBA/BAABBAAB`, ptap ring | INN INP TAIL XN XP VSS |
| `comparator_tail` | nfet_01v8, M0 8/0.15 um in 1 um fingers, `AAAA/AAAA`, ptap ring | CLK TAIL VSS |
| `comparator_latch_n` | cross-coupled pair, nfet_01v8, M3 and M4 4/0.3 um each in 1 um fingers with their sources on XP and XN, `AADBB/BBDAA`, ptap ring | LN LP XN XP VSS |
| `comparator_latch_p` | cross-coupled pair, pfet_01v8, M5 and M6 2/0.15 um each in 0.5 um fingers on VDD, `ABBA/BAAB`, ntap ring | LN LP VDD |
| `comparator_precharge` | pfet_01v8, M7 to M10 2/0.15 um each in 0.5 um fingers on one centroid, `CCAABBEE/EEBBAACC`, ntap ring | CLK LN LP XN XP VDD |
| `comparator_logic_n` | nfet_01v8, the inverters' and the NOR latch's six nfets of 1/0.15 um, two 0.5 um fingers each, mirrored between the rows with a dummy in the middle, ptap ring | LN LP OUTN OUTP SN SP VSS |
| `comparator_logic_p` | pfet_01v8, the inverters' and the NOR latch's six pfets of 1/0.15 um, laid out as the nfets, ntap ring | LN LP NA NB OUTN OUTP SN SP VDD |
| `comparator` | StrongARM comparator laid out from the seven cells above, 5,450 um2 | VDD VSS INP INN CLK OUTP OUTN |

Three demonstration cells in `cells/demos.py` hold definitions that the generators once drew wrong, and are built, checked and judged by `signoff run` beside the cells above. None is used by the op-amp.

| cell | definition | ports |
|---|---|---|
| `demo_npair` | nfet_01v8 pair, 4/0.15 um per side in 1 um fingers, `ABBA/BAAB`, two dummy rows and columns on each edge, ptap ring | D1 D2 G1 G2 S VSS |
| `demo_ppair` | pfet_01v8 pair, 8/0.2 um per side in 2 um fingers, `ABBA/BAAB`, three dummy rows and columns on each edge, ntap ring in the nwell | D1 D2 G1 G2 S VDD |
| `demo_nmirror` | nfet_01v8 1:2 mirror, MA 6/0.25 um and MB 2 x 6/0.25 um in 1 um fingers, `BBAABB` in three rows, two dummy rows and columns on each edge, ptap ring | IREF OUT VSS |

A gate shorter than 0.27 um is narrower than its poly contact head, so the head starts poly.4 (0.075 um) clear of the diffusion on a neck of the gate's width. Dummy rows on one edge all face the ring, each into the next, so they stand 0.825 um apart (diffusion to diffusion) for licon.14, licon.9 with psd.5a, and poly.2 to the next row's gate ends.

Each view is generated from the built GDS and netlist: a pin list (`views/`), a LEF abstract with every pin on its own metal and all other metal, li1 to met4, as obstruction (`lef/`), and an xschem symbol (`symbols/`) that opens with the kit's xschemrc. A testbench that places a symbol includes the cell's netlist from `netlist/` itself.

## Own primitives

A primitive of one's own is built through the same calls as the library's cells. `examples/pmos_mirror.py` builds one that no cell uses, a 1:4 pfet_01v8 current mirror in its ntap ring, and runs the own checks on it (centroid, dummies, ring and current density, as `make check-cells` and `make check-current` run them on the library's cells). `make example` runs that script under `build/examples` and then judges the cell with `signoff run examples/pmos_mirror.toml`, and `make check` runs `make example` too.

A primitive is signed off only when both pass: the own checks, and `signoff run` with `SIGNOFF PASS` as its last line. `signoff` judges DRC, LVS, extraction, the views and the specification's rows, and it does not judge centroids, dummies, rings or current density, so a pair drawn `ABB/BAA`, whose centroids lie apart, passes `signoff` and fails the own centroid check. That check prints the pattern as drawn when a group fails.

A cell is defined as a `Primitive` (`vibrant_tiles.primitive`). For a transistor its fields are:

| field | meaning |
|---|---|
| `name` | the cell's name in the netlist's `.subckt` and in the GDS, a SPICE identifier |
| `device` | `nfet_01v8`, `pfet_01v8`, `cap_mim_m3_1` or `res_high_po_0p35` |
| `w` | total width in um of one device of multiplier 1, split evenly over `fingers` gates, so the finger width is `w / fingers` |
| `l` | gate length in um |
| `fingers` | gates of a device of multiplier 1 |
| `pattern` | rows separated by `/` and listed from the top, one letter per gate, with `D` reserved for dummies. A letter that appears k x `fingers` times is a device of multiplier k. A `D` may stand inside the pattern: a pair of an odd number of fingers a side shares one centroid only with such dummies, as `BDA/DAB/ABD` does for three a side |
| `devices` | each pattern letter's `Device(name, {"d": net, "g": net, "s": net})`. Drain and source must differ, and no net may be named `GND` or `0`, which ngspice takes as its ground node |
| `dummies` | dummy rows and columns on each edge, one or more (default 1) |
| `ring` | `ptap` for an nfet, tied to `VSS`, or `ntap` for a pfet, tied to `VDD`, which draws the nwell. The ring's net is a port of the cell, and a device terminal on it runs to the ring rather than to a bus |
| `kit` | `sky130A` (default) |

A definition that cannot be drawn as stated is refused with a `DefinitionError` that names the primitive and the field. It is refused for an L or a finger width off the 5 nm grid or outside the kit's range (L 0.15 to 100 um and finger width 0.42 to 100 um for nfet_01v8 and pfet_01v8, from poly.1a, difftap.2 and the bins of the kit's binned models), a ring whose tap does not suit the device, two letters with one device name, a cell, device or net name that is not a SPICE identifier, a field of the wrong type (`w="12"`), zero dummies, and a row in which two neighbouring fingers have no drain or source net in common (a `SharingError`, which names both fingers and their nets). The last rule refuses a lone finger of MA between two of MB, which is why the example's pattern is `ABBBB/BBBBA` and not `BBABB/BBABB`.

The example makes these calls in this order, each writing under the build folder that it is given:

| step | call | writes |
|---|---|---|
| netlist | `build.write_netlist(primitive, build_dir)` | `netlist/NAME.spice`, from the definition alone |
| design currents | `operating.cell_design_currents(NAME, netlist, bench, corners, work, jobs=2, out=None)` | one ngspice run per corner under `work`, and the design file at `out` |
| layout | `build.mos_primitive(primitive, build_dir, currents, buses, order, exits)` | `gds/NAME.gds` with its routing record and placement grid |
| views | `views.write_views(NAME, build_dir)`, or `python -m vibrant_tiles.views BUILD NAME` | `views/NAME.pins`, `lef/NAME.lef` and `symbols/NAME.sym` |

`buses` maps `"left"` and `"right"` to the nets whose vertical met2 bus stands on that side, nearest the array first. A net needs a bus when its strips lie in more than one channel between the rows, and a net that neither side lists gets one on the right. A net that runs in one channel only has no bus, and listing it fails. `order` gives the track order of the channels in turn, each from its row outward (a net that an order leaves out comes after the others), and the pair uses it to mirror its two sides. Each exit `(net, side, end)` needs that net's bus on that side.

The netlist's ports are the signal nets in sorted order, then the ring's supply. The operating-point testbench places the cell as `XDUT` with those ports and holds its sources (the example's, `examples/op_pmos_mirror.spice`, sinks 10 uA from IREF and holds OUT at 0.9 V with VDD at 1.8 V). `cell_design_currents` adds the kit's models and the temperature of each corner, given as a list of `Corner(name, process, temp)` or as a TOML file with `[[corner]]` entries. It returns each finger terminal's largest current in A at each corner temperature, which `mos_primitive` sizes tracks and vias for, and `build.load_currents` reads the file at `out` back to the same values. `buses` lists the nets whose bus stands on each side, and each exit `(net, side, end)` carries a bus on met2 to the top or bottom edge, where the port is labelled. The ring's supply is labelled on the ring.

```python
from vibrant_tiles.build import mos_primitive, write_netlist
from vibrant_tiles.operating import Corner, cell_design_currents
from vibrant_tiles.primitive import Device, Primitive
from vibrant_tiles.views import write_views

mirror = Primitive(name="pmos_mirror", device="pfet_01v8", w=4, l=1, fingers=2, pattern="ABBBB/BBBBA",
                   devices={"A": Device("MA", {"d": "IREF", "g": "IREF", "s": "VDD"}),
                            "B": Device("MB", {"d": "OUT", "g": "IREF", "s": "VDD"})},
                   dummies=1, ring="ntap")
write_netlist(mirror, "build/examples")
currents = cell_design_currents("pmos_mirror", "build/examples/netlist/pmos_mirror.spice",
                                "examples/op_pmos_mirror.spice",
                                [Corner("tt_27", "tt", 27), Corner("ss_125", "ss", 125), Corner("ff_m40", "ff", -40)],
                                "build/examples/op", out="build/examples/currents/pmos_mirror.json")
mos_primitive(mirror, "build/examples", currents, {"left": ["IREF"], "right": ["OUT"]},
              exits=(("IREF", "left", "bottom"), ("OUT", "right", "top")))
write_views("pmos_mirror", "build/examples")
```

`python -m vibrant_tiles.operating` runs the same operating points from the command line. For an own cell it takes the corners from any TOML file with `[[corner]]` entries, such as the cell's own sign-off configuration, and the netlist and the testbench `op_NAME.spice` from folders of one's own:

    python -m vibrant_tiles.operating --corners examples/pmos_mirror.toml --netlists build/examples/netlist \
        --benches examples --out build/examples/op pmos_mirror

Its default corners are the op-amp's locked limits, `signoff/opamp.limits.toml`, relative to the folder that it runs in.

A cross-coupled pair, such as the latch of a StrongARM comparator, is defined with `cross.cross_coupled`, which returns a `Primitive` that the calls above take unchanged. Each device's gate is placed on the other's drain, so the definition gives the two drains, the two sources and the two device names as pairs with A's first, and its pattern holds the letters A, B and D only. The sources may be one net, as for a pfet latch on VDD with `ABBA/BAAB`, or two, as for a StrongARM's nfet latch, whose sources are its integration nodes. Where they differ, A and B have no strip in common, so a D must stand between their groups in every row (`AADBB/BBDAA` below). A run of an even number of fingers then has its device's drain on the strips between its own fingers and its source on both outer strips, which puts less diffusion on the latch nodes and leaves the inner dummy off between the two sources. This follows from the `Device` field `outer`, the terminal that a run of fingers puts on its outer strips where the row leaves the choice, which is `s` for both devices of the pair and the drain (`d`) by default. The ring defaults to the one that suits the device.

```python
from vibrant_tiles.build import write_netlist
from vibrant_tiles.cross import cross_coupled

latch = cross_coupled(name="nlatch", device="nfet_01v8", w=4, l=0.15, fingers=4, pattern="AADBB/BBDAA",
                      drains=("LP", "LN"), sources=("XP", "XN"), devices=("M3", "M4"), dummies=1, ring="ptap")
write_netlist(latch, "build/mine")
```

The netlist's ports are LN, LP, XN, XP and VSS. A cross-coupled pair has a defined operating point only when its testbench holds both drains with voltage sources (LP at 1.0 V and LN at 0.7 V over sources at 0.2 V, for example), and the design currents, layout and views then follow as for the mirror, here with the buses `{"left": ["XP", "LP"], "right": ["XN", "LN"]}`. Beyond what a `Primitive` refuses, the pair is refused with a `DefinitionError` for a pattern letter other than A, B and D, unequal finger counts of A and B, centroids of A and B that are not exactly one point of the pattern, a device other than nfet_01v8 or pfet_01v8, two drains on one net, a drain on a source net or on the ring's supply, and sources that differ only in case, which ngspice takes as one net. A pattern with distinct sources and no D between A and B is refused as a `SharingError`.

Capacitor arrays and resistors are defined with the same fields and drawn by their own calls. A MIM array takes `cap_mim_m3_1` with `w` and `l` as the sides of one unit in um (at least 1 um, and no plate wider than 4 um), `fingers=1`, and a device of terminals `top` and `bottom`. A resistor takes `res_high_po_0p35` at its fixed width of 0.35 um, `l` as the length of one segment, a single row of one letter, and a device of terminals `r0` and `r1`. Its `fingers` segments stand in series in each leg, and the legs stand side by side in parallel, so `fingers=2, pattern="RRRR"` is two legs of two segments. Both are drawn in a ptap ring.

```python
from vibrant_tiles import mim, resistor
from vibrant_tiles.primitive import Device, Primitive

cap = Primitive(name="my_cap", device="cap_mim_m3_1", w=3.7, l=3.7, fingers=1, pattern="AAAA/AAAA",
                devices={"A": Device("C1", {"top": "TOP", "bottom": "BOT"})}, dummies=1, ring="ptap")
mim.write_netlist(cap, "build/mine")
mim.mim_primitive(cap, "build/mine")

res = Primitive(name="my_res", device="res_high_po_0p35", w=0.35, l=4, fingers=2, pattern="RRRR",
                devices={"R": Device("R1", {"r0": "RA", "r1": "RB"})}, dummies=1, ring="ptap")
resistor.write_netlist(res, "build/mine")
resistor.resistor_primitive(res, "build/mine")
```

| step | call | writes |
|---|---|---|
| MIM netlist | `mim.write_netlist(primitive, build_dir)` | `netlist/NAME.spice` |
| MIM layout | `mim.mim_primitive(primitive, build_dir)` | `gds/NAME.gds` and its placement grid |
| resistor netlist | `resistor.write_netlist(primitive, build_dir)` | `netlist/NAME.spice`, each segment an instance, the series joins as inner nets |
| resistor layout | `resistor.resistor_primitive(primitive, build_dir)` | `gds/NAME.gds` and its placement grid |

`views.write_views` then writes their views as for a transistor primitive. Neither call takes design currents, so the current-density check does not run on them.

`examples/pmos_mirror.toml` is the example's sign-off configuration, of kind `analog` for the kit `sky130`. It names the same three corners, takes the layout, schematic and LEF from `$example_build` (`build/examples` unless `-D example_build=` gives another folder), and lists the cell's ports in the netlist's order. `signoff run` refuses an analog configuration without a `[[spec]]` row, so the example holds the mirror's ratio, the output current over the 10 uA reference with OUT at 0.9 V, to 3.9 to 4.1 on the extracted netlist (`examples/ratio_pmos_mirror.spice`). The run judges DRC, LVS, extraction, LEF and that row, and its last line must be `SIGNOFF PASS`.

## Current density

Track, bus and via sizes follow the design currents with 25% headroom. The current-density check judges every recorded segment by its width and every via or contact group by its cut count, against the technology LEF's `DCCURRENTDENSITY` figures at 90 C, derated above 90 C by Black's law (n = 2, Ea = 0.9 eV, a factor of 0.28 at 125 C). li1 and licon have no figure in the LEF, so a contact strip may carry only the current of the fingers whose gate edges it borders, one finger's current per edge. A dummy's gate edge allows only the dummy's own leakage (about 0.1 nA at 125 C).

## Op-amp

The op-amp is a two-stage Miller op-amp of the cells above: the pair, the PMOS load with M11, the NMOS bias mirror, and CC with RZ from the first stage's output to OUT. `cells/opamp.py` places the cells as instances, each in its own ring: the pair and the bias mirror in the bottom row, the load mirror above them centred on the pair's centre line, the nulling resistor to its right, and the Miller capacitor at the right, beside M11 and M12. A 5 um channel between the rows holds one met3 track each for TAIL, OUT, and N1 with N2; met2 drops join the tracks to the cells' met2 exits. N1's track and drops are the mirror image of N2's about the pair's centre line, and N1's track is drawn as long as N2's, which runs on to the resistor. OUT reaches the capacitor's bottom plate in met2 and NZ its top plate in met4, clear of the MIM arrays. INN, INP and IBIAS leave by the bottom edge, OUT by the top edge, VSS by the bottom and VDD by the top, each labelled on the top cell. The routing record of the op-amp carries every segment and via group with its net and the terminals that it feeds, sized from the op-amp's own operating points at every corner (`benches/op_opamp.spice`). `make doc` draws the layout:

![The op-amp's layout](doc/opamp.png)

`signoff` judges the op-amp's DRC, LVS with sizes, LEF and extraction with parasitics `rc`, and its rows on the RC-extracted netlist of `make pex` at every corner, with the extracted cdac6 and a top-up to 2 pF as its load. The benches in `benches/` are plain ngspice decks: `loop` (Tian's double-injection loop gain of the follower at 0.7 V, 0.9 V and 1.1 V), `step` (0.7 V to 1.1 V and back), `dc` (offset over 40 mismatch samples, and supply current, in one sweep of the three input levels), `noise` (the follower's input-referred noise at 1 MHz), `psrr` (supply and common-mode rejection at 1 MHz with INP at 0.9 V, the loop opened at AC), `swing` and `startup`, each with its criterion in the datasheet (`doc/opamp.rst`, "Measurement"). The swing is swept by slow transients, because in the kit's compatibility mode every point of a DC sweep falls back on gmin stepping. The project's own row `startup_reached` requires both start-up orders' final outputs within 1 mV of 0.9 V. The specification's 21 corners are the 15 process and temperature corners and ff_m40, ss_125 and sf_125 with res and cap both high and both low. Its stretch rows of `noise`, `psrr` and `swing`, and the stretch row `startup`, are judged at six of them (tt_27, fs_125, fs_m40, sf_m40 and ss_125 with res and cap high and low), while `startup` runs at all 21 for the project's own binding row. ngspice solves with KLU.

The benches simulate Magic's extraction as `make pex` reduces it. Transistors whose every terminal lies on one supply net are dropped, since they carry nothing. The resistor network of each net is then made smaller in two steps. A resistor that stands beside a path of much lower resistance is dropped, as long as the resistors dropped from one net lower its conductance, seen from any pattern of node voltages, by no more than 10% (`vibrant_tiles.pex.RATIO`), and the spanning tree of greatest conductance is always kept, so no net comes apart. A node that holds no capacitance, no device terminal and no port, and that does not bear its net's own name, is then removed exactly (series merge, or the star-to-mesh step where the mesh has no more resistors than the star). Every capacitance stays on its node, so `signoff`'s LVS and extraction checks judge the reduced netlist as they judge Magic's. A device terminal whose net reaches no other terminal or port fails the reduction, as does a line that it cannot read. On the op-amp the reduction leaves 5,057 of Magic's 18,194 resistors on 1,465 of its 1,858 nodes, and the design review, "SAR round", compares the benches on both netlists.

<!-- generated by python -m vibrant_tiles.datasheet build from doc/datasheet, do not edit -->

| row | limit | typical | worst | at |
|---|---|---|---|---|
| `dc_gain` | at least 66 dB | 73.144 dB | 67.144 dB | sf_m40, 1.1 V |
| `gbw` | at least 40 MHz | 99.548 MHz | 43.103 MHz | fs_m40, 0.7 V |
| `phase_margin` | at least 55 deg | 70.048 deg | 59.746 deg | ss_125_rc_low, 1.1 V |
| `settling` | at most 60 ns | 36.828 ns | 43.532 ns | ss_125_rc_high |
| `offset_sigma` | at most 2.5 mV | 1.6767 mV | 1.7169 mV | ff_125, sigma of 40 samples |
| `supply_current` | at most 600 uA | 520.07 uA | 531.73 uA | sf_125_rc_low, 1.1 V |
| `startup_reached` | at most 1 mV | 0.1342 mV | 0.1535 mV | sf_m40 |
| `offset_sigma_low` | at most 2.5 mV | 1.7757 mV | 1.9591 mV | fs_m40, sigma of 40 samples |
| `offset_sigma_high` | at most 2.5 mV | 1.6646 mV | 1.7017 mV | ff_125, sigma of 40 samples |

The figures come from the signoff run of commit 951ee8f (verdict OPEN) on the extracted layout, as do those of the datasheet, "Op-amp (opamp)", under "Specification", which gives every row. The typical figure is at tt_27, and at 0.9 V where a bench runs at several input levels. Missed in this run: `systematic_offset_low` (stretch) at -0.89712 mV (fs_m40). The mismatch run of commit 951ee8f (make mc RUNS=200 on its extraction) gives an offset sigma of 1.718 mV at worst over 200 samples (`offset_sigma_low`, ss_m40).

<!-- end of the generated figures -->

The datasheet gives the stretch rows as well, and the design review, "The stretch benches", discusses them. The design review, "Binding rows on the schematic and after extraction", compares the binding rows on the plain and the parasitic-aware schematic with the extraction.

The rows are also run outside CI under the kit's binned ngspice library, which xschem loads by default (`make binned`, report in `doc/binned.md`), and at the crossings of process, temperature and passives that the sign-off's corners leave out (`make crossings`, report in `doc/crossings.md`). The stretch rows of `noise`, `psrr`, `swing` and `startup` that CI judges at tt_27 and the five corners that bound them are run at all 21 corners by `make stretch`, whose report `doc/stretch.md` says whether those six hold each figure's least and greatest value. In the run of commit cd65ad4 they hold every figure's side against the block, and miss the favourable side of five figures by up to 43 mV (cm_min's least), a listed miss (`stretch_corners`). Under the binned library the worst phase margin is 59.6 degrees (sf_125, res and cap low), no step overshoots by more than 5%, and every start-up settles. Its offset sigma over the same 200 samples reads 1.958 mV at worst (fs_125, 0.7 V) against 1.619 mV under the continuous models, because the binned models also spread the pair's voff and oxide thickness, which the pair in moderate inversion turns into 1.2 to 1.7 times the gate-voltage spread (`make binned` of commit f8e7bac). At the crossings the GBW at fs_m40 with res and cap high reads 39.07 MHz at 0.7 V, a listed miss (see the design review, "Under the binned models and at the crossings").

`python -m vibrant_tiles.opamp.sizing` prints the lecture's hand figures (gain, unity-gain frequency, p2, p3, the zeros, noise, offset) at every corner and input level, at the passive extremes, and for each planted fault that a row of the specification must catch, from ngspice operating points of the built netlist. A fault's netlist is written by the cell sources in a private copy with the fault's patch from `signoff/opamp.toml` applied.

The datasheet, `doc/opamp.rst`, holds the operating conditions, the ports, every row's typical and worst figure with the worst's corner and margin, the 200-sample offset sigmas, the binned-library and crossing results, the layout and plots of the loop gain, the step, its settling error and the offset. All of it is read from the committed data of one whole sign-off run and one mismatch run (`make datasheet-data`), and `make doc` writes the datasheet and the figures above from that data.

### Model

`models/opamp.va` is a behavioural model of the op-amp with the same pins, for simulations of the SAR loop in place of the transistors. OpenVAF compiles it (`make model`), and ngspice loads it through `[spice] osdi` of `signoff/model.toml`, or with `osdi build/models/opamp.osdi` in a `.spiceinit`. A card in `models/` places it as the subckt `opamp` with the parameters fitted at one corner (tt_27, ss_125_rc_high or ff_m40_rc_high), so a testbench includes the card in place of the op-amp's netlist, and `signoff sim signoff/model.toml BENCH --schematic -D opamp_schematic=models/opamp_tt_27.spice` runs a bench on it.

The model has the design's two stages. The first stage is a transconductance into its own node (`r1`, `c1`), and the Miller capacitance in series with the nulling resistance joins that node to OUT. The second stage is an inverting transconductance with its own output resistance, which drives OUT and the user's load directly, so the second pole and the zero move with the load as the transistors' do. During a step the first stage's current limit into `cc` sets the slew, and the second stage's source and sink limits take over where a heavy load needs more current than they give. A step of OUT also disturbs the bias line, which recovers in about 8 ns to 10 ns and leaves an input offset meanwhile. That offset gives the slow tail of the extraction's settling, and it is modelled as a kick of the input offset in proportion to OUT's movement, decaying with `bias_tau`.

| parameter | meaning |
|---|---|
| `gm1_low`, `gm1_mid`, `gm1_high` | first stage's transconductance at input levels `level_low`, `level_mid` and `level_high` (0.7 V, 0.9 V and 1.1 V) (S) |
| `r1_*`, `c1` | first stage's output resistance at the three levels (ohm) and its node's capacitance (F) |
| `rise_current`, `fall_current` | first stage's current limits for a rising and a falling OUT (A) |
| `cc`, `rz` | Miller capacitance (F) and nulling resistance (ohm) |
| `gm2_*`, `r2` | second stage's transconductance at the three levels (S) and its output resistance at mid-supply (ohm) |
| `source`, `sink` | second stage's current limits into and out of OUT (A) |
| `out_min`, `out_max` | output levels at which the open-loop gain falls 6 dB below its value at mid-supply |
| `cm_low`, `cm_high`, `cm_width` | centres and width of the input's common-mode window |
| `bias_kick_*`, `bias_tau` | input offset per volt of OUT's movement at the three levels, and its decay time (s) |
| `offset` | input offset (V) |
| `supply` | supply current less the 20 uA of IBIAS (A) |
| `noise` | input-referred white noise (V/rtHz) |

Between the three levels each level-dependent parameter is interpolated on a quadratic in its logarithm and held at the end values beyond them. The DC gain is `gm1 r1 gm2 r2` with the window and the output's slope applied. `python -m vibrant_tiles.opamp.model fit` starts from the design's values (`cc` of 15 units, and `c1`, `rz` and the gm of M11 at tt_27 from the sizing report, with the second stage's 400 uA bias as `sink`). At each level it solves `gm1`, `r1` and `gm2` so that the loop with 2 pF gives the extraction's gain, GBW and phase margin. It then fits the current limits, the bias kicks at 0.7 V and 1.1 V, `bias_tau`, `rz` and `c1` by running the model's `step` with the cdac6 load and the `step_load` bench with a plain 1 pF and 3 pF, until their rise, fall, slew, settling and overshoot match the extraction's at the same loads. `r2` only splits the gain between the stages and no bench reaches `source`, so both keep round values. The fitted `c1` (1.2 pF to 1.5 pF) exceeds the node's own capacitance, because it also stands for the extraction's poles above the crossover. The slew rates weigh four times as much as the other figures in the fit, since the overshoots at 1 pF and 3 pF would otherwise be matched at the cost of slew rates up to 30% off. The swing, offset, supply current and noise are the extraction's own figures. The cards in `models/` were fitted to `signoff sim` of commit deda581 (`make model-fit`), with the same parameters as the fit to commit c305143 that the figures below were run with.

`make check-model` runs `loop` and `step` on the tt_27 and ss_125_rc_high cards and compares them with the extraction's figures of the last sign-off run (`build/signoff/opamp/spec`, or `EXTRACTED_SPEC`) at each input level: gain within 1 dB, unity-gain frequency within 10%, phase margin within 3 degrees, settling within 10% and the overshoot of each edge within 2 mV. It also runs `step_load` (`signoff/loads.toml`) at tt_27 with 1 pF and 3 pF on the tt_27 card and on the extraction, and holds the settling to 10%. A miss must stand in `signoff/pending` as `vibrant-tiles:model:CORNER:FIGURE`, with the corner written `tt_27_cload_1p` for a load. The extraction that the check reads is the one that the cards were fitted to, so it holds the fit, not the model's behaviour at other corners. Against the fitting run every compared figure holds at all three corners:

| corner, load | settling, model | settling, extraction | overshoot rise / fall, model | overshoot rise / fall, extraction |
|---|---|---|---|---|
| tt_27, cdac6 and 2 pF | 36.8 ns | 36.8 ns | 2.5 / 4.1 mV | 2.4 / 3.9 mV |
| ss_125_rc_high, cdac6 and 2 pF | 40.7 ns | 43.5 ns | 1.8 / 3.4 mV | 1.8 / 2.9 mV |
| ff_m40_rc_high, cdac6 and 2 pF | 36.7 ns | 36.9 ns | 1.1 / 2.1 mV | 1.1 / 2.0 mV |
| tt_27, 0.5 pF | 37.1 ns | 36.9 ns | 1.3 / 2.1 mV | 1.6 / 2.4 mV |
| tt_27, 1 pF | 37.1 ns | 36.9 ns | 1.6 / 2.5 mV | 1.8 / 2.7 mV |
| tt_27, 2 pF | 36.8 ns | 36.8 ns | 2.5 / 4.1 mV | 2.4 / 3.9 mV |
| tt_27, 3 pF | 36.3 ns | 36.8 ns | 10.3 / 12.7 mV | 10.2 / 12.8 mV |
| tt_27, 10 pF | 94.6 ns | 59.0 ns | 84 / 120 mV | 45 / 152 mV |

The figures are from the cards of commit d848197 against `signoff sim` of the extraction of commit c305143, with steps of up to 0.2 ns in both benches. The plain 2 pF and the cdac6 array topped up to 2 pF give the extraction the same figures within 0.01 ns and 0.01 mV. The 0.5 pF, 2 pF and 10 pF runs of `step_load` lie outside the fit. The model holds from 0.5 pF to 3 pF, and at 10 pF, five times the fitted range, it rings longer than the extraction after each edge and settles 60% later, so it does not serve a load of that size. At tt_27 and ss_125_rc_high the gain, GBW and phase margin agree within 0.01 dB, 0.2% and 0.06 degrees. The slew rates between 10% and 90% are not compared, and they agree within 1% at all three corners (64.6 V/us rising and 43.1 V/us falling against 64.8 V/us and 42.7 V/us at tt_27).


## Comparator

The comparator is the SAR ADC's StrongARM latch. An nfet pair (`comparator_pair`, 40/0.5 a side, 20 um2 for the offset) discharges the integration nodes XP and XN from its clocked tail (`comparator_tail`). The nfet cross-coupled pair (`comparator_latch_n`, 4/0.3 a side) hangs from XP and XN and the pfet pair (`comparator_latch_p`) from VDD, both on the latch nodes LP and LN, and four precharge pfets (`comparator_precharge`) pull XP, XN, LP and LN to VDD while CLK is low. Inverters from LP and LN set a NOR set-reset latch (`comparator_logic_n` and `comparator_logic_p`), which holds OUTP and OUTN from one evaluation to the next. The inverters give LP and LN the same load whatever the latch holds: a NAND latch on the latch nodes loaded them unequally and moved the trip point by more than 0.4 mV on the schematic.

| port | direction | description |
|---|---|---|
| VDD, VSS | supply | 1.8 V and ground |
| INP | input | the CDAC's top plate (TOP) |
| INN | input | VCM, 0.9 V |
| CLK | input | high evaluates, low resets |
| OUTP, OUTN | output | OUTP high after a decision with INP above INN, held through the reset |

The cross-coupled pairs are a primitive kind of their own, `vibrant_tiles.cross.cross_coupled` (see "Own primitives"). `cells/comparator.py` stands the seven cells in one column centred on the pair's centre line, the nfet cells below and the pfet cells above, and joins neighbours across the gaps between them on met3 tracks with met2 drops. XP, LP, CLK and OUTN rise past the cells on met4 spines outside the column, and every net of the INP side (XP, LP, SP, OUTN) is drawn as the mirror image of its twin, so both halves carry the same wiring. Every cell's pattern is its own mirror image, or its other row's, and its buses put the INP side's nets on the left. The block labels its inner nets (TAIL, XP, XN, LP, LN, SP, SN, NA, NB) for the own checks, LVS and the benches. In the extraction the wiring still differs between the twins by up to 0.7 fF (CLK to XN against CLK to XP in the precharge cell's rows), and with both inputs from 50 ohm the extracted comparator's offset is -1.03 mV without mismatch at tt_27, ss_125 and ff_m40.

`signoff run signoff/comparator.toml` judges the comparator and its cells (DRC, LVS with sizes, LEF, RC extraction) and its rows on the extraction of `make pex-comparator`, in which the wires under 50 ohm are shorted as well, because their sub-picosecond time constants set ngspice's time step (a decide run took 36 s with the wires under 1 ohm shorted and 3.3 s under 50 ohm). The benches are `benches/comparator/decide.spice`, `offset.spice` and the command `python -m vibrant_tiles.adc.cnoise`:

| bench | prints | how |
|---|---|---|
| `decide` | `delay_ns`, `energy_fj`, `kickback_mv` for INP at 0.9004 V, 0.8996 V, 0.7 V and 1.1 V against 0.9 V; `delay_small_ns`, `delay_low_ns`, `delay_high_ns` | ten 10 ns cycles, each case after a decision of the other sign; INP on 2 pF, floating while CLK is high, INN from 0.9 V through 50 ohm; delay from CLK's mid-point until both outputs have crossed half the supply, and the whole evaluation where they never turn over |
| `offset` | `vos_mv` | a bisection of INP over INN +-12.5 mV, eight halvings that leave the offset within 0.05 mV, one 6 ns cycle a trial in one transient that stops after each evaluation, both inputs from 50 ohm so that kickback stays out of the mismatch figure |
| `cnoise` | `noise_uv`, `noise_spread_uv`, `noise_hand_uv` | a channel-noise current across each device, sized from its operating point (the pair and the tail at the first instant of evaluation, the others at the balanced point) and drawn from a fixed seed; the fraction of ones at levels about the trip point, placed by a pilot and two rounds, fitted to a Gaussian by maximum likelihood |

The noise sources are piecewise-linear currents through Gaussian values drawn from a fixed seed, 20 ps apart for the first 400 ps of each evaluation and 50 ps apart for the next 500 ps, and zero for the rest of the cycle. ngspice's `trrandom` sources, which the plan names, repeat for a seed as well, but cannot rest between windows: each breaks the time step every 20 ps of the whole run, about fourteen times as many breaks as the windows need, and each break costs some five time steps. The windows were checked against sources that act until the end of the evaluation, which changed none of 40 decisions at ss_125 (see the design review, "The comparator").

In the sign-off run of commit 19d76d3 (SIGNOFF PASS) the comparator decides in 2.060 ns at worst (ss_m40, 0.4 mV about 0.9 V), against 3 ns, and in 1.911 ns and 1.589 ns at 200 mV with INP at 0.7 V and 1.1 V. Its offset sigma is 1.480 mV at worst (ss_125) against 3 mV, and its noise 256.9 uV (ss_125) against 450 uV, with a spread of 41 uV. It draws 923 to 1,287 fJ a decision against the 300 fJ stretch row, a listed miss, and kicks INP by up to 51.2 mV (sf_125). With INP floating on 2 pF and INN from 50 ohm the kickback moves its trip point some 10 mV from 0.9 V, so the 0.4 mV cases about 0.9 V see about 10 mV of overdrive; the design review, "The comparator", gives the figures and the whole run's time, 4 min 9 s on 2 cores against a 4-minute share, a listed miss.

`python -m vibrant_tiles.adc.comparator_sizing` (`make comparator-sizing`) prints the hand figures of the offset, the regeneration time constant and the energy beside ngspice's at tt_27, committed as `doc/comparator_sizing.txt`. The datasheet section `doc/comparator.rst` is generated from a whole run (`make comparator-datasheet-data`, then `make doc`).
