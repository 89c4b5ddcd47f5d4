# Dhovel

Dhovel is a Python library of layout primitives for the thick-oxide analog devices of SKY130: sky130_fd_pr__nfet_g5v0d10v5, sky130_fd_pr__pfet_g5v0d10v5 and sky130_fd_pr__cap_mim_m3_1. Each device is drawn by Magic's generators from the PDK, and the primitives place and wire these devices with klayout.db into current mirrors, differential pairs, MIM capacitor arrays and guard rings. A hybrid sizer chooses device dimensions by running ngspice in batch, and a leaky integrate-and-fire neuron running from 3.3 V is built from both.

Every device size is set in an xschem schematic. The layout generators read the sizes from the netlist that xschem writes, so a schematic and its layout cannot disagree on a size.

## Building and testing

Run both commands from the root of the repository.

| Command | Result |
|---|---|
| `make` | builds every view into build/ and runs sign-off on every configuration in signoff/ |
| `make test` | runs the tests with pytest |

The Python interpreter is chosen with `PYTHON`, which defaults to `python3`. To work in a virtual environment, install the package and its test dependencies first:

```sh
python3 -m venv .venv
.venv/bin/pip install -e '.[test]'
make test PYTHON=.venv/bin/python
```

The targets `netlists`, `layouts`, `build` and `signoff` can also be run on their own. The netlists are written to build/netlist/ and the layouts to build/gds/.

## Required tools

| Tool | Purpose |
|---|---|
| Magic | device generation from the PDK |
| Netgen | layout-versus-schematic comparison |
| KLayout | layout assembly (klayout.db) and layout checks |
| xschem | schematics and symbols, netlisted in batch |
| ngspice | testbenches and the sizer's evaluations |
| OpenVAF | compiling the Verilog-A model of the neuron |
| SKY130A PDK | installed as sky130A under `$PDK_ROOT` |
| Python 3.11 | with the klayout and numpy packages (pytest for the tests) |
| `signoff` | the installed sign-off command |

## Sign-off

A block is judged by the installed `signoff` command, run from the root of the repository as `signoff run signoff/NAME.toml`. The primitive test cells (test_guard_ring, test_current_mirror, test_differential_pair and test_mim_array) are judged by signoff/primitives.toml.

The last line of the output is the verdict. A block counts as signed off only when that line reads SIGNOFF PASS. SIGNOFF OPEN means that every failing item is a row of signoff/pending, the list of open items, and the command then exits 0. The limits files (signoff/*.limits.toml) are locked copies of the specification and must never be edited.

CI runs .ci/run, which installs the packages it needs, builds every view, runs the tests, prints signoff/pending and runs sign-off once on each configuration. A run must finish within 60 minutes on two cores.

## Repository layout

| Folder | Contents |
|---|---|
| dhovel/ | the Python package: PDK facts, Magic devices, primitives, cell generators, sizer, views and the project's own checks |
| xschem/ | schematics and symbols of every primitive and cell |
| benches/ | ngspice decks for sign-off and characterization |
| signoff/ | configurations, the locked limits files and the pending list |
| models/ | the Verilog-A model of the neuron |
| lef/ | committed LEF views |
| doc/ | user guide, datasheet and design review table |
| runs/ | short reports of runs made outside CI, each with its command |
| tests/ | tests, with cases/ for inputs the project writes, fixtures/ for files from elsewhere and faults/ for planted fault patches |

GDS files, waveforms, extraction output and everything under build/ are never committed.
