# Dhovel

Dhovel is a Python library of layout primitives for the thick-oxide analog devices of SKY130: sky130_fd_pr__nfet_g5v0d10v5, sky130_fd_pr__pfet_g5v0d10v5 and sky130_fd_pr__cap_mim_m3_1. Each device is drawn by Magic's generators from the PDK, and the primitives place and wire these devices with klayout.db into current mirrors, differential pairs, MIM capacitor arrays and guard rings. The package holds the primitives, the four test cells that exercise them and the netlist reader that feeds them their sizes.

Every device size is set in an xschem schematic. The layout generators read the sizes from the netlist that xschem writes, so a schematic and its layout cannot disagree on a size.

The package also holds a hybrid sizer, which chooses device dimensions by running ngspice in batch (doc/sizer.rst). It sizes the two-stage Miller OTA of sizing/miller_ota.toml as its own example.

A leaky integrate-and-fire neuron running from 3.3 V is being built. Its OTA, bias cell and membrane capacitor are sized by the sizer across corners (sizing/neuron_ota.toml, runs/neuron_ota_sizing.md), drawn in xschem and held to the specification on their schematics by signoff/lif_neuron.toml (doc/neuron_ota.rst). Their layouts, the comparator, the pulse generator, the reset switches and the whole neuron are not built yet, and the same holds for the neuron's Verilog-A model (models/, compiled with OpenVAF) and its LEF view (lef/). signoff/pending lists each open item.

## Building and testing

Run both commands from the root of the repository. On a new machine that has the tools listed below, they are all you need to type.

| Command | Result |
|---|---|
| `make` | builds every view into build/ and runs sign-off on every configuration in signoff/ |
| `make test` | writes the netlists again and runs the tests with pytest |

The Makefile sets up its own Python environment. The first command that needs Python creates a virtual environment in .venv and installs the package there with its test dependencies, so klayout, numpy, pytest, matplotlib and dask's distributed package come from PyPI. This is repeated whenever pyproject.toml is newer than the last installation. pip runs without a cache, so an empty HOME is fine. If python3 has no venv or ensurepip module, make stops and names the Debian package to install (python3.11-venv for Python 3.11). Note that the layouts always use the klayout module in .venv, because a virtual environment does not see a klayout module installed elsewhere on the machine.

Another interpreter can be given on the command line (`make test PYTHON=/path/to/python3`). It must already have klayout, numpy, pytest, distributed and matplotlib, and .venv is then neither made nor used. The targets `netlists`, `layouts`, `build` and `signoff` can also be run on their own.

The times below were measured on this project's 8-core machine, in a fresh clone with an empty HOME, with every run held to two cores by `taskset` while other runs used the remaining cores.

| Command | Time |
|---|---|
| `HOME=$(mktemp -d) taskset -c 6,7 make`, first run, including .venv | 65 s |
| `HOME=$(mktemp -d) taskset -c 6,7 make test`, after that | 109 s |
| `HOME=$(mktemp -d) taskset -c 6,7 make`, with .venv in place | 43 s |
| `HOME=$(mktemp -d) CI=true taskset -c 2,3 bash .ci/run`, in another fresh clone | 348 s |

## Sizing

The sizer runs on a problem file, which names a template deck, the parameters with their ranges and the figures with their bounds:

    .venv/bin/python -m dhovel.sizer sizing/miller_ota.toml --seed 1 --starts 20 --iterations 40

It prints a line for every iteration and ends with the best point it found. To simulate one point at every corner of the problem, give its parameters (the others take the template's defaults):

    .venv/bin/python -m dhovel.sizer sizing/miller_ota.toml --point ibias=4u cc=12

The neuron's OTA has its own problem, sized at tt, ss_hot and ff_cold. With `--sizer de` the same command runs DE from the same starts, for a comparison at an equal simulation budget (runs/neuron_ota_sizing.md):

    .venv/bin/python -m dhovel.sizer sizing/neuron_ota.toml --sizer de --seed 1 --budget 11700

`make sizer-short` runs the short form that CI runs (4 units and 5 iterations at tt). doc/sizer.rst describes the problem files, the options, the progress lines and the evaluation engine, and runs/sizer_throughput.md holds the throughput run.

The sizing proof, `.venv/bin/python -m dhovel.sizer.proof`, runs the sizer and the reference paper's experiments on the Miller OTA from 20 seeded starts and writes its report with a plot under runs/sizer_proof/. runs/sizer_proof.md sets the runs of three seeds side by side, before and after the mends of the update (design review Q1 to Q5), and is written from those reports by `.venv/bin/python -m dhovel.sizer.proof_summary`. `make proof-short` runs the proof's short form (2 starts and 3 iterations), which CI runs as well.

## Output

`make` leaves the following in build/. Nothing under build/ is committed.

| Folder | Contents |
|---|---|
| build/netlist/ | the xschem netlist of each test cell and of the neuron's bias, miller_ota and membrane cells |
| build/devices/ | the device cache, with the GDS of each device drawn by Magic and a JSON file of its terminals, named by its parameters (nfet_w2_l0p5_nf1) |
| build/gds/ | the layout of each test cell |
| build/signoff/NAME/ | the output of `signoff run signoff/NAME.toml`, emptied at the start of each run |

In build/signoff/NAME/, report.json holds the verdict, the figures and every check with its items, and spec/table.md lists each specification row with its limit, worst value, corner and status. The scripts, command lines and logs of the tools that sign-off ran are kept beside them.

## Required tools

| Tool | Purpose |
|---|---|
| Magic | device generation from the PDK |
| Netgen | layout-versus-schematic comparison |
| KLayout | layout checks (the klayout.db module of the generators comes from PyPI) |
| xschem | schematics and symbols, netlisted in batch |
| ngspice | testbenches |
| SKY130A PDK | installed as sky130A under `$PDK_ROOT` |
| Python 3.11 or newer | run as `python3`, with the venv and ensurepip modules |
| `signoff` | the installed sign-off command |

When PDK_ROOT is unset, /opt/pdk is used by the netlist script (xschem/netlist.sh), by xschem's own settings (xschem/xschemrc), by the layout generators (dhovel.kit) and by `signoff`.

## Sign-off

A block is judged by the installed `signoff` command, run from the root of the repository as `signoff run signoff/NAME.toml`. The primitive test cells (test_guard_ring, test_current_mirror, test_differential_pair and test_mim_array) are judged by signoff/primitives.toml. The limits files (signoff/*.limits.toml) are locked copies of the specification and must never be edited.

The last line of the output is the verdict. A block counts as signed off only when that line reads SIGNOFF PASS.

| Verdict | Meaning | Exit status |
|---|---|---|
| SIGNOFF PASS | every check passed, or had nothing to judge and gives the reason | 0 |
| SIGNOFF OPEN | every failing item is a row of signoff/pending, the list of open items | 0 |
| SIGNOFF PARTIAL | `--only` or `--early` left checks out, so the run is no sign-off | 0 |
| SIGNOFF FAIL | at least one item failed that is not on signoff/pending | 1 |
| SIGNOFF ERROR | the configuration could not be read | 2 |

A check that cannot run, because of a missing file, a crash or a time-out, counts as failed. `make` runs every configuration before it exits, and exits non-zero when any of them does.

CI runs .ci/run. It installs the system packages it needs (make, rsync, patch, and python3.X-venv when python3 lacks venv), runs `make build`, `make test` and the short forms of the sizer and of its proof (`make sizer-short`, `make proof-short`), prints signoff/pending and runs sign-off once on each configuration. A run must finish within 60 minutes on two cores.

## Repository layout

| Folder | Contents |
|---|---|
| dhovel/ | the Python package: kit facts, the Magic device drawer, the primitives, the test cell generator, the netlist reader and the sizer (dhovel/sizer/) |
| xschem/ | schematics and symbols of every primitive, test cell and neuron cell, and the netlist script |
| benches/ | ngspice testbenches for sign-off |
| signoff/ | the configuration, the locked limits files and the pending list |
| doc/ | the primitives guide, the sizer guide, the neuron OTA's design notes and the design review table |
| sizing/ | sizing problems, each a TOML file beside its template deck |
| runs/ | short reports of runs made outside CI, each with its command |
| tests/ | tests, with cases/ for inputs the project writes |

Files from elsewhere that a test reads go in tests/fixtures/, and planted fault patches in tests/faults/. GDS files, waveforms, extraction output and everything under build/ are never committed.
