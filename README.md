# giet-lattice

giet-lattice is a Python library of parameterised SKY130 layout primitives, drawn with
[laygo2](https://github.com/niftylab/laygo2) on the project's own technology setup, and `srlpf4`, a
switched-resistor four-pole 40 Hz low-pass filter for the channels of an ECG and EEG acquisition chip.
Each primitive writes its GDS and a SPICE subcircuit with the kit's device names from the same parameters.

laygo2 installs and runs here and is used for templates, grids, placement and routing. Its own GDS writer
scales integer nanometres as micrometres, so `src/giet_lattice/gds.py` writes laygo2's objects through gdspy
with a 1 nm database unit, and a test checks that a 1 um shape is 1000 database units.

## Commands

| Command | What it does |
|---|---|
| `make` | sets up the virtualenv, draws every primitive, runs the geometry check, writes `doc/sizing.md` and signs off the primitives and the op amps |
| `make test` | runs the tests, one pytest-xdist worker a core (`JOBS=N` sets another count), each ngspice run on one thread in a folder of its own |

Other targets are `setup`, `gds` (also writes the netlists), `check-geometry`, `sizing` and `signoff`. Code runs from
the project root with `PYTHONPATH=src` and is never installed. `.ci/run` is what CI runs.

## Required tools

The project needs Python 3.11 with `venv`, GNU make, the SKY130 kit in `$PDK_ROOT`, Magic, Netgen, KLayout,
ngspice and `signoff`, the sign-off command. `signoff run signoff/primitives.toml` runs DRC, LVS, extraction,
the specification rows and the planted faults of the primitives, and `signoff run signoff/opamps.toml` the
rows of srlpf4's op amps and bias, which are held to the schematic until their layout exists. Only a run whose last line is `SIGNOFF PASS` is signed off.
Items not met yet are listed, each with its reason, in `signoff/pending`.

## Layout

| Path | Contents |
|---|---|
| `src/giet_lattice/tech/` | layers, rules, device and contact templates, grids |
| `src/giet_lattice/primitives/` | one generator a primitive |
| `src/giet_lattice/geometry.py` | guard-ring and centroid check on built GDS |
| `src/giet_lattice/sim/` | the ngspice runner, the kit's model reader, the corner table and the post scripts' shared entry and table reader |
| `src/giet_lattice/srlpf/` | measurement code, switch-window check, z-domain model, calibration, switch timing, sizing, the op amp netlist writer and the four-stage deck on the schematic |
| `benches/ideal/` | ngspice decks of one switched RC with ideal parts |
| `benches/primitives/` | the primitives' testbenches and their post scripts, run by signoff |
| `benches/opamps/` | the op amps' and bias's testbenches and their post scripts, run by signoff |
| `cells/primitives.yaml` | parameters of the primitive cells that are signed off |
| `cells/srlpf4_analog.spice` | srlpf4's selector op amp, output buffer and bias, written by `python -m giet_lattice.srlpf.opamps` |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | technology notes, sizing report, ideal cases, block description, op amps, design review table |
| `tools/` | a KLayout script that renders a cell's GDS to PNG for the docs |
| `tests/` | pytest, with `cases/` for inputs and `faults/` for planted faults |
