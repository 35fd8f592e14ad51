# Humsig

Humsig sizes the switched-capacitor loop filter of a delta-sigma modulator on the SKY130 1.8 V devices and proves each sizing by building the block, laid out and signed off after extraction. The reference design is the second-order CRFB modulator of "Behavioral Simulation of a Second Order Discrete Time Delta-Sigma ADC Using CppSim" (section C), kept in `designs/reference.toml`.

The first release is integrator1, the first integrator of that modulator. Its capacitor array, `int1_caps`, is built and passes DRC, LVS and extraction in `signoff run`. Its nine switch cells (`int1_sw_*`) are sized by the tool over every corner and crossing, drawn with the tool's own device generator for nfet_01v8 and pfet_01v8, and pass DRC, LVS and extraction, with their on-resistance, leakage, capacitance and kT/C benches run on the extracted cells (the datasheet Switches of integrator1). Its OTA with the bias cell, `int1_ota`, is sized from the tool's own gm/ID tables (the int1_ota datasheet) and drawn by the tool's own row generator with the resistor generator and the capacitor tiler's MIM (int1_ota layout); it passes DRC, LVS and extraction, and `signoff run` holds the gain and current rows on its extracted netlist. integrator1 itself is laid out whole from these cells with its own logic gates (Logic gates of integrator1), passes DRC, LVS and extraction (integrator1 layout), and `signoff run` holds its area and settling rows on its extracted netlist (the integrator1 datasheet). It is not signed off. Its sndr bench feeds the behavioural loop (the document Behavioural loop) with the figures of the extracted integrator1 and misses both SNDR rows at every CI corner (72.9 dB to 78.7 dB against 90 dB, the integrator1 datasheet, section SNDR). The mismatch and loop benches are not built yet. These items stand open in `signoff/pending`.

## On a fresh machine

    make            # sizes the reference design, builds its netlists and GDS and runs its loop, into build/
    make check      # runs the tests and signs off the built cells

`make` creates a Python environment in `.venv` from `requirements.txt` on its first run, sizes the switches (about 2 minutes of ngspice sweeps on two cores), and sweeps the gm/ID tables (about 280 MB under `build/gmid/`) before it sizes the OTA. `make check` builds, runs the dummy-ring check, the tests and `signoff run signoff/integrator1.toml`, and prints the wall time of each step. Tests that fail on a known weakness stay in as listed misses (pytest's xfail), and the test step prints each with its reason.

## Commands

| command | does |
|---|---|
| `humsig caps DESIGN` | sizes the capacitors and builds the int1_caps netlist and GDS |
| `humsig switches DESIGN [--corners ci\|all]` | sizes the integrator1 switches at every corner and crossing by ngspice sweeps, and writes `build/switches/int1_switches.toml`, their netlists and their GDS |
| `humsig gates DESIGN` | writes the netlists and GDS of the integrator1 logic gates (int1_inv, int1_nand2, int1_nor2) from the design's `[gates]` sizes and prints their instance counts and drawn sizes (Logic gates of integrator1) |
| `humsig gmid DESIGN [--corners ci\|all]` | sweeps the gm/ID tables of nfet_01v8 and pfet_01v8 at the OTA's finger width (`finger_um` in the design's `[ota]`) into `build/gmid/`, one single-threaded ngspice run a table and at most three side by side |
| `humsig ota DESIGN [--corners ci\|all] [--half-pair] [--switches SIZES]` | sizes int1_ota and its bias cell from the tables, takes the input chopper and CMFB gates from the switch sizes, writes `build/ota/int1_ota.toml` and `build/spice/int1_ota.spice`, and prints the instance counts of the netlist it replaces and of the new one and the predicted figures at each corner |
| `humsig ota-layout SIZES` | draws int1_ota with its bias cell from the OTA sizes into `build/gds/int1_ota.gds` |
| `humsig integrator` | writes the integrator1 netlist from its own cells into `build/spice/integrator1.spice` |
| `humsig integrator-layout` | draws integrator1 from the GDS of its own cells in `build/gds/` into `build/gds/integrator1.gds` and prints its size and area (integrator1 layout) |
| `humsig loop DESIGN [--conditions FILE] [--gain-table CSV]` | prints the NTF and the SNDR of the behavioural loop, ideal, with kT/C and under the given nonidealities, and writes a PSD plot to `build/loop/` |
| `humsig study edge-gain DESIGN`, `humsig study c1f-drop DESIGN` | the studies of the behavioural loop document; `make studies` rewrites their tables and the OTA's recorded predictions in `doc/studies/` |
| `humsig benchmark DESIGN` | clocks a second of the batched model against a plain Python loop |
| `python -m humsig.benches.merge NETLIST OUT` | merges the parallel nfet_01v8 and pfet_01v8 fingers of an extracted netlist into kit instances with m= and prints the instance counts before and after |
| `python -m humsig.benches.open_loop record\|deck\|compare ...` | records the ideal loop's input and decisions, writes the open-loop integrator1 deck at tt from them (`--merged`, `--tight`), and compares x1 of two runs clock by clock (the study Clock time of integrator1) |
| `python -m humsig.benches.sndr [--replay FOLDER]` | the sndr bench, which signoff runs in a run folder at each corner; `--replay` reruns its analysis from the reads that it wrote there, without ngspice |
| `python -m humsig.benches.sndr.walk DESIGN --out CSV` | writes the sndr bench's walk, the clocks that it steps integrator1 through (`benches/sndr_walk.csv` for the reference design) |
| `python -m humsig.plot gain FOLDER... --out PNG`, `python -m humsig.plot sndr FOLDER... --out PNG`, `python -m humsig.plot layout GDS CELL --out PNG` | the gain curves of ota_gain run folders, the PSD of the sndr bench's loop from its run folders, and a picture of a cell, for the datasheets |

Each runs as `.venv/bin/python -m humsig ...` from the project root.

## Tools

The machine must provide ngspice, Magic, Netgen, KLayout, GNU Make, GNU patch (for the fault patches), Python 3.11 or newer and the SKY130 process kit under `$PDK_ROOT` (`$PDK` defaults to sky130A). The Python packages are numpy, klayout, matplotlib (for the PSD plot), pytest and pytest-xdist (the tests run in two processes).

Sign-off is the command `signoff`, which the project needs and does not ship. It runs the kit's DRC and LVS, extracts parasitics, runs the project's testbenches on the extracted netlists over the corners of `signoff/integrator1.limits.toml` and plants the faults of `signoff/integrator1.toml`. Only a last line of `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

## Layout of the project

| path | contents |
|---|---|
| `designs/` | design files |
| `humsig/` | the sizing tool (capacitors, gm/ID tables, OTA in `humsig/ota/`, switches in `humsig/switches/`), netlister, layout generators in `humsig/layout/` (capacitor tiler, MOS device generator, res_high_po_0p35 resistor generator, switch cells, the logic gates, the OTA's rows and routing in `humsig/layout/ota/`), dummy-ring check, behavioural loop, spectrum and bench scripts |
| `benches/` | ngspice testbenches of the OTA and of integrator1, run by signoff |
| `signoff/` | sign-off configuration (`integrator1.toml`, and `characterise.toml` with the crossings for `signoff sim` outside CI), locked limits and the pending list |
| `tests/` | tests, their own cases in `tests/cases/` and fault patches in `tests/faults/` |
| `doc/` | datasheets, the behavioural loop and its studies, and the design review |

The locked limits in `signoff/` are a copy of the project's lock, refreshed with `rsync -rl --exclude pending ../shared/lock/ .` from the project root.
