# icetap

icetap draws switched-capacitor waveform sampling channels for IHP SG13G2 and delivers them
as hard IP (GDS, LEF, symbol, Verilog, datasheet) for detector-readout ASICs that need
GHz-rate sampling. A channel holds N storage capacitors on one input bus, written one after
the other by a current-starved delay chain every 0.5 to 1 ns and read out slowly into a
charge amplifier. Every cell is drawn by the project in Python (klayout.db) from the kit's
layers, with `sg13_lv_nmos`, `sg13_lv_pmos` and `cap_cmim` at 1.2 V. A calibration store
(8T SRAM) follows in release 0.2.

## State

| block | state |
|---|---|
| primitives | nmos and pmos with fingers, MIM unit, substrate and NWell ties, guard ring, via stack, starved inverter, bias mirror, transmission gate, bootstrapped input switch, write-chain stage one cell pitch wide (`prims.chain_stage`) |
| memory cell `sca_cell` | drawn, DRC and LVS clean, signed off with its own rows |
| write chain `sca_chain8` | eight chain stages side by side at the cell pitch, with the head, mirror and WEND buffer under them, DRC and LVS clean, own rows in `signoff/sca_chain.toml` |
| write path | eight memory cells written by the chain, pedestal rows and the input-plate fault in `signoff/sca_write.toml`, signed off |
| capacitor row `sca_row16`, `sca_row64` | memory cells with a tied dummy MIM unit at each end and a VC bus in a closed ptap ring, with the read end: Cf, Trst, Sbus and a bootstrapped read-line driver (`prims.read_driver`) under each cell; DRC and LVS clean at 16 and 64 cells, edge rows and the dummy and ring faults in `signoff/sca_row.toml` |
| read-out of the row | `benches/read.sp` on the extracted 16-cell row with the ideal amplifier: offset, gain, residual and device-stress rows in `signoff/sca_read.toml`, gain sigma with mismatch (and, with the drawn chain writing the cells, without it) and the fast corners' held stress not met (see `signoff/pending`) |
| input switch `test_sin_switch` | bootstrapped Sin of two halves that take turns on a REFRESH clock, held off by PASS during a pass, drawn as a test cell, DRC and LVS clean; on-resistance, bandwidth into the extracted 16-cell row, armed-wait and fast-input stress rows in `signoff/sca_input.toml`, the fast corners' held stress not met (see `signoff/pending`) |
| channel at 16 and 64 cells | not built |
| calibration store | release 0.2 |

Everything not built yet, and every row not met, stands in `signoff/pending` with its reason.
The voltage plan (VC, VB, VR, the boost reference VH and the switch sizes) is in
`doc/voltage_plan.md`, and the design review table in `doc/design_review.rst`.

## Fresh machine

```
make          # build every layout and netlist, run the sign-off, print signoff/pending
make test     # unit tests
```

Both need only `python3` (3.11 or newer), `make`, `git` and the EDA tools below. On first use
they make a virtual environment in `.venv` with icetap installed in editable mode and its test
extra (klayout, sympy, numpy, pytest from PyPI), and reuse it until `pyproject.toml` changes.
Every Python step of the Makefile runs through that environment. A missing EDA tool or kit
stops `make` with a message that names it.

After `make`, icetap runs from the environment:

```
.venv/bin/icetap build cell --cap 100f --out build/cell
```

or, with `source .venv/bin/activate`, as `icetap build cell ...`. `make test TESTS=tests/test_cli.py`
runs part of the tests.

`.ci/run` puts a new virtual environment without the project's packages first on PATH and runs
the two commands side by side from an empty HOME. `tests/fresh_machine.sh` runs `make test` (or
other goals given to it) in a clean copy of the checkout through such an environment, and
`.ci/run` runs the tests that way.

## Tools

The project needs the machine's EDA tools on PATH: `signoff`, ngspice, Magic, Netgen and
KLayout, with the IHP SG13G2 kit under `$PDK_ROOT`. `signoff` is the project's sign-off.
It judges what the project has built (DRC, LVS, extraction and the specification's rows over
corners) and is never edited or wrapped here. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`.

| configuration | what it signs off |
|---|---|
| `signoff/sca_cell.toml` | the memory cell with its tracking-bandwidth and droop rows, and the primitive test cells |
| `signoff/sca_chain.toml` | the eight-stage write chain with its interval, one-pass-per-edge, write-line, device-stress and peak rows, the chain primitives, the mirror fault and the head fault |
| `signoff/sca_write.toml` | eight memory cells written by the eight-stage chain: pedestal spread over the input range at five corners, pedestal mismatch, the input-plate fault |
| `signoff/sca_row.toml` | the 16-cell capacitor row (`-D cells=64` for the long one): edge cells against the middle cell, the bare MIM row test cell, the dummy and ring faults |
| `signoff/sca_read.toml` | the read-out of the extracted 16-cell row with its read end: offset and gain sigma at five corners and in 10 mismatch samples at typ, slow_cold and fast_hot, the read residual, device stress; and the read-driver test cell |
| `signoff/sca_input.toml` | the input switch ahead of the channel: on-resistance, the specification's bandwidth measurement into the extracted 16-cell row (`-D cells=64` for the long one, outside CI), the armed wait and the device stress with a fast input |
| `signoff/sca16.toml` | the 16-cell channel against the locked short specification, run in CI |
| `signoff/sca64.toml` | the 64-cell channel against the binding specification |
| `signoff/sram8t.toml` | the calibration store |

The `*.limits.toml` files in `signoff/` are the locked specification, copied unchanged.

## Commands

| command | does |
|---|---|
| `icetap build cell --cap 100f --out build/cell` | memory cell: one GDS per cell in `build/cell/cells` and `sca_cell.spice`; every build prints the MOS device count of its blocks, and for the chain and the row that of one cell column |
| `icetap build prims --out build/prims` | primitive test cells |
| `icetap build chain --out build/chain` | eight-stage write chain: one GDS per cell in `build/chain/cells` and `sca_chain8.spice` |
| `icetap build row --cells 16 --cap 100f --out build/row` | capacitor row of 3 to 1024 cells: one GDS per cell in `build/row/cells` and `sca_row16.spice` |
| `python3 -m icetap.stress RUN_FOLDER` | device stress check on a testbench run that wrote `stress.raw`: per class the largest voltage held longer than 100 ps and the largest peak, each with its device (`--figures` prints the figures only) |
| `python3 -m icetap.budget RUN_FOLDER` | runs a signoff run folder (`build/signoff/NAME/spec/BENCH/POINT`) again with `rusage all` around each analysis and prints each phase's simulated time, time points, iterations and seconds, the figures of the budget table in `doc/signoff_notes.md` |
| `icetap merge DIR TOP OUT` | merges the per-cell files under one top cell |
| `icetap check DIR --layout-only` | own layout rules: each per-cell GDS under 50 KB, and on each merged GDS in DIR a tied dummy at both ends of every capacitor row and a closed ptap ring around its MIM units and storage-node devices |
| `signoff sim signoff/voltage_plan.toml BENCH --schematic` | a voltage-plan study deck at the five corners |

## Layout

```
icetap/      tech, netlist, gds, tile, prims/ (with the row router), sca/, sizing, stress, budget, layout_rules, cli
benches/     testbenches of signed-off rows
study/       voltage-plan, review and pedestal study decks (signoff sim only)
signoff/     configurations, the locked limits, pending
tests/       pytest; cases/ holds own inputs, fixtures/ files taken from elsewhere, faults/ deliberate test bugs
doc/         voltage plan, channel rules, design review, sign-off notes
```
