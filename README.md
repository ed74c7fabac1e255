# nukta-pump

nukta-pump is a library of SKY130 layout primitives and the regulated charge pump that is built from them. The pump
steps a 0.3 V harvester input up to a regulated 0.4 to 0.6 V at 5 uA. Every layout and every schematic netlist is
generated from the Python source in `nukta_pump/`, and signed off with the `signoff` command.

## Required tools

| tool | use |
|---|---|
| `signoff` | the project's sign-off; only a run whose last line is SIGNOFF PASS is signed off |
| Magic, Netgen, KLayout, ngspice | called by `signoff` for DRC, LVS, extraction and simulation |
| the sky130A PDK under `$PDK_ROOT` | layers, rules and device models |
| Python 3.11 with `venv`, GNU make, patch | the generators, the tests and the fault copies |

The Python packages (`klayout`, `optuna`, `tqdm`, `pytest`) come from PyPI into `.venv` through `pyproject.toml`.

## Use

On a fresh machine, this installs the package into `.venv` and writes every layout and netlist into `build/`:

    make all

This sets up the same environment and runs the tests:

    make test

The sign-off runs from the project's root once `build/` exists, one configuration at a time:

    signoff run signoff/primitives.toml
    signoff run signoff/monitor.toml
    signoff run signoff/pump.toml

Its verdict is the last line. SIGNOFF OPEN means that every failing item stands in `signoff/pending`, which lists
what is not built or not met yet, with the reason. `signoff/primitives.toml` signs off the primitive cells, and `signoff/monitor.toml` the supply monitor, whose
layout is drawn from its netlist and whose rows run on the netlist that signoff extracts from it.
`signoff/pump.toml` holds the pump's locked rows and the project's own rows for the core, the driver and the clock
path, which are judged on their schematics until their layouts exist. The driver has its layout, so its rows
run on the netlist that signoff extracts from it. The code reads every limit from these
configurations and the locked files that they include. `make rules` runs the project's guard-ring rule deck
(`rules/guard_ring.py`) over every GDS in `build/gds/`.

The crossings of the corner ranges that the specification leaves out are to be run outside CI, once per block with its
shortest bench, and have been run for the supply monitor only. `python -m nukta_pump.crossings monitor --out
build/crossings --csv doc/runs/crossings_monitor.csv` writes the table that `doc/crossings.rst` gives.

Every bench run, in the code and in the tests, goes through `nukta_pump.sim`: one deck at one corner, in a folder of
its own, on one ngspice thread, with parameters, seed and mismatch as arguments.

## Sizing

The sizes of the core, its output capacitor, the clock path and the supply monitor live in `sizes/pump.toml`, which the schematics and
the layouts read. A sizes file given to the study or the sweep needs to hold only what differs from it. The study
that chooses the core's sizes runs outside CI, with a fixed seed and trial count and one ngspice thread a run. Each
trial runs the start-up bench at every corner with the gate clock edges at their earliest and at their latest:

    .venv/bin/python -m nukta_pump.sizing.study --trials 100 --seed 10 --jobs 4 --parallel 2 --out build/sizing/second100 --write sizes/pump.toml

The bench takes each corner's plate edges, driver latency and clock path restart from
`nukta_pump/sizing/conditions.toml`, which `python -m nukta_pump.sizing.conditions` writes from the driver and clock
path schematics. `--reruns FILE` reruns a chosen point with its pfet and output capacitor moved, its boost
capacitors halved, weaker, lagging and late gate clocks, the third stage's flying capacitors halved and a gap
between the plate phases (`--only LABEL ...` picks some). `python -m nukta_pump.sizing.driven sizes/pump.toml --out
DIR` reruns a point at every corner with the driver's schematic in place of the bench's clocks, writing the driver
netlist afresh for each rerun (`--corner` and `--set NAME=VALUE` narrow it). `python -m nukta_pump.sizing.sweep`
sweeps one size about a base point. `make study-ci` runs three trials, as CI does. `doc/sizing.rst` gives the results.

## Layout

| folder | content |
|---|---|
| `nukta_pump/` | `tech.py` (sky130A layers and rule values), `sim.py` (the simulation route), `limits.py` (the rows of the configurations), `netlist.py` (subcircuits collected once each), `sizes.py`, `library.py` (the signed-off cells), `build.py` (writes `build/`) |
| `nukta_pump/primitives/` | one module per primitive, each drawing a cell and writing its own subcircuit |
| `nukta_pump/blocks/` | stage, core, output capacitor, driver, clock path and supply monitor, each with `netlist(sizes)`, and `assembly.py`, which draws a block's layout from its netlist (the driver's and the monitor's so far) |
| `nukta_pump/sizing/` | the Optuna study and the one-size sweep |
| `sizes/` | `pump.toml`, the chosen sizes that the schematics and layouts read, the monitor's among them |
| `benches/` | ngspice testbenches, one deck per measurement, each printing named figures |
| `signoff/` | configurations, the copies of the locked limits, and `pending` |
| `rules/` | the guard-ring rule deck |
| `tests/` | pytest; own inputs in `tests/cases/`, fault patches in `tests/faults/`; files taken from elsewhere would go in `tests/fixtures/`, and there are none yet |
| `doc/` | datasheets (the driver and the supply monitor), the sizing report, the crossings report, the design review table and the CI time table; `doc/runs/` holds the committed summaries of the runs that the documents cite |

`.ci/run` is the continuous-integration script. It installs what it needs, runs `make test`, builds, runs
`signoff run` on every configuration in `signoff/`, runs the three-trial study and prints `signoff/pending`.
