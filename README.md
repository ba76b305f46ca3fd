# vibrant-tiles

vibrant-tiles is a Python library of analog layout primitives for the SKY130 process (sky130A). A cell is defined in Python as a `Primitive` or a `Block`, and the library draws it with klayout.db, writes its SPICE netlist and judges it with its own geometric checks. The first release is a two-stage Miller op-amp that drives the 6-bit capacitor DAC of a SAR ADC.

## Building and testing

On a fresh machine two commands do the whole set-up:

    make          # installs the Python dependencies into .venv, then builds every cell under build/
    make check    # pytest, then signoff run signoff/opamp.toml

`make check` is the test command that CI runs (through `.ci/run`). Everything generated goes under `build/` and is not committed.

| target | does |
|---|---|
| `make` | venv, then every cell's GDS, netlist, placement grid and routing record |
| `make check` | `make test` and `make signoff` |
| `make test` | pytest |
| `make check-cells` | the own checks (centroid, dummies, ring) on every built cell |
| `make signoff` | `signoff run signoff/opamp.toml` |

## Required tools

| tool | used for |
|---|---|
| Python 3.11 with venv | the library and its tests |
| `signoff` | the project's sign-off: DRC, LVS, extraction, the specification's rows and the planted faults |
| make, patch, git | the build and the fault runs |

The sky130A kit must lie in `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. A last line of `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`, which lists what is not built or not met yet, one row each with its reason.

## Cells

| cell | primitive | ports |
|---|---|---|
| `pair` | common-centroid differential pair, nfet_01v8, 2 x 20/1 um in fingers of 5 um, `ABBA/BAAB`, ptap ring | D1 D2 G1 G2 S VSS |
