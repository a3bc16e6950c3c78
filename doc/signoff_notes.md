# Sign-off notes

## CI on two cores

`.ci/run` on a clean clone of commit c8937e8, pinned to two cores of this machine
(`taskset -c 0,1`) with an empty HOME, was green in 2673 s by its own count (44.6 min). The
tests through a new environment took 155 s of it, the sca_chain spec check 770 s and its
mirror fault 321 s, the sca_write spec check 759 s and its input-plate fault 476 s, and
sca_cell and sca_row well under two minutes each. Other runs used the other six cores of the
machine at the same time.

## Memory cell, signoff/sca_cell.toml

`signoff run signoff/sca_cell.toml` in `.ci/run` on a clean clone (8-core machine, empty
HOME) ends SIGNOFF PASS. The whole CI job took 34 s, of which pytest took 4 s.

| check | time | result |
|---|---|---|
| drc | 13.4 s | no violation in sca_cell and the four primitive test cells |
| lvs | 0.9 s | 3 devices and 7 ports match in sca_cell, every test cell matches |
| pex | 1.4 s | 6.9 fF and 10 resistors of wiring in sca_cell |
| spec | 7.6 s | both rows met at the five corners |

| row | limit | worst | where |
|---|---|---|---|
| track_bandwidth | at least 1300 MHz | 1401 MHz | slow_hot |
| droop | at most 1.5 mV | 0.81 mV | ff at 85 °C |

Each bench alone, `signoff sim signoff/sca_cell.toml BENCH --corner CORNER`, including
Magic's extraction and run while the CI job used the other cores:

| bench | typ | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| track | 3.3 s | 2.9 s | 3.1 s | 2.9 s | 2.6 s |
| hold (at 85 °C) | 6.7 s | 7.2 s | 7.3 s | 7.5 s | 6.2 s |

## Channel, signoff/sca16.toml

`signoff run signoff/sca16.toml` ends SIGNOFF OPEN: every row of the locked short
specification waits in `signoff/pending` because the channel is not built. No check ran
long enough to time.

The 64-cell channel does not exist yet, so `signoff/sca64.toml` has not been run.

## Write chain, signoff/sca_chain.toml

`signoff run signoff/sca_chain.toml` on this 8-core machine took 6 min 18 s, of which the
spec check (five corners, ten mismatch samples at typ) took 376 s and the mirror fault about
3 min more when it runs (a figure from the run before, 191 s). The user time of the whole
run was 45 core-minutes, so a 2-core machine needs about 25 minutes for it. With the later
40 ps print step at the slow end it took 18 min 11 s on two cores (spec 770 s, fault 321 s,
in the two-core CI run above). One run of `benches/chain.sp` (extraction included, both bias ends)
takes 2 to 4 minutes on one core.

DRC and LVS are clean on `sca_chain8`, the three primitive test cells and the memory cell
used as the load. The run ends SIGNOFF FAIL while a row is missed that `signoff/pending`
does not list, and SIGNOFF OPEN once every missed row is listed there.

| row | limit | typ | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|---|
| interval at istarve_max | at most 0.5 ns | 0.332 | 0.458 | 0.482 | 0.255 | 0.275 |
| interval at istarve_min | at least 1.0 ns | 1.132 | 1.250 | 1.194 | 1.244 | 1.343 |
| write-line high level, lowest line | at least 1.65 V | 1.624 | 1.601 | 1.621 | 1.626 | 1.645 |
| write-line high level, highest line | at most 1.70 V | 1.626 | 1.603 | 1.623 | 1.630 | 1.650 |
| write-line fall, 90 % to 10 % | at most 300 ps | 249 | 377 | 391 | 166 | 195 |
| write-line rise, 10 % to 90 % (printed only) | | 962 ps | 1243 ps | 1214 ps | 748 ps | 728 ps |
| window, rise to fall of W3 at half swing (printed only) | | 2.20 ns | 3.12 ns | 3.33 ns | 1.62 ns | 1.77 ns |
| oxide, held longer than 100 ps | at most 1.32 V | 1.294 | 1.210 | 1.185 | 1.387 | 1.378 |
| channel, held longer than 100 ps | at most 1.32 V | 1.285 | 1.210 | 1.185 | 1.382 | 1.378 |
| junction, held longer than 100 ps | at most 2.64 V | 1.593 | 1.563 | 1.589 | 1.597 | 1.621 |
| oxide, peak | at most 1.65 V | 1.327 | 1.295 | 1.294 | 1.447 | 1.431 |
| channel, peak | at most 1.65 V | 1.325 | 1.240 | 1.206 | 1.443 | 1.426 |
| junction, peak (printed only) | | 1.626 | 1.603 | 1.623 | 1.630 | 1.650 |

### Device stress by duration

The stress rows judge an excursion over a class limit only once it lasts longer than 100 ps,
and every peak against the kit's 1.65 V thin-oxide rating (`doc/channel.md`, Device stress).
The figures in the table above come from `signoff run signoff/sca_chain.toml` with this check,
on the chain layout and netlist of commit 1241ed7. It ended SIGNOFF OPEN with the mirror fault
caught (5 min wall on this 8-core machine, spec 202 s, fault 95 s). The devices that set them, with their extracted names and terminals
(drain, gate, source, body, under `xchain.`):

| corner | class | held | device | peak | device |
|---|---|---|---|---|---|
| typ | oxide | 1.294 | x350 (nmos xxh_a9 xxh_a8 vss vss), gate to drain | 1.327 | x15 (pmos xxs0_xxd_s xxs0_xxd_md0 vdd vdd), gate to drain |
| typ | channel | 1.285 | x384 (nmos xxh_a1 xxh_r vss vss) | 1.325 | x384 |
| typ | junction | 1.593 | x118 (nmos w0 vdd xxs0_xxd_m vss), drain to body | 1.626 | x109 (nmos vdd xxs1_xxd_s w1 vss), source to body |
| slow_cold | oxide | 1.210 | x213 (nmos xxh_a2 xxh_a1 vss vss), gate to source | 1.295 | write switch of cell 6, gate to body |
| slow_cold | channel | 1.210 | x384 | 1.240 | x384 |
| slow_cold | junction | 1.563 | x109, source to body | 1.603 | x85 (nmos vdd xxs2_xxd_s w2 vss), source to body |
| slow_hot | oxide | 1.185 | x213, gate to source | 1.294 | write switch of cell 1, gate to body |
| slow_hot | channel | 1.185 | x384 | 1.206 | x384 |
| slow_hot | junction | 1.589 | x109, source to body | 1.623 | x109, source to body |
| fast_cold | oxide | 1.387 | x113 (pmos xxh_e xxh_a9 xxh_e_m vdd), gate to drain | 1.447 | x206 (pmos xxs5_xxd_s xxs5_xxd_md0 vdd vdd), gate to drain |
| fast_cold | channel | 1.382 | x350 | 1.443 | x384 |
| fast_cold | junction | 1.597 | x109, source to body | 1.630 | x85, source to body |
| fast_hot | oxide | 1.378 | x113, gate to drain | 1.431 | x15, gate to drain |
| fast_hot | channel | 1.378 | x350 | 1.426 | x384 |
| fast_hot | junction | 1.621 | x109, source to body | 1.650 | x109, source to body |

Typ and the slow corners now pass every stress row. At the fast corners the head's edge delay
line (nodes a1 to a9) still holds 1.35 to 1.39 V for longer than 100 ps. Its minimum inverters
drive long row wiring, so their edges take about 170 ps from 10 to 90 % at fast_cold, and
while an inverter's input moves, its output is pushed 30 to 70 mV past the rail through the
gate-drain capacitance. Every peak stays under 1.65 V, so the peak rows pass at every corner.
The printed `over_oxide_ps` of about 11 ns at fast_cold is the tail of logic nodes that settle
back to VDD = 1.32 V from above. It is a few microvolts over 1.32 V at the end of the run
(1.320002 V), so it never sets the held figure.

Second route to the excursion time: `signoff sim signoff/sca_chain.toml overshoot --corner
fast_cold --samples 0` (`study/stress_overshoot.sp`) times the gate-to-source voltage of
stage 0's MGN (gate s, source B of the write driver) with ngspice's own `meas ... when`
crossings of 1.32 V. It gives 74.60 ps and 70.96 ps for the two excursions, and the check's
`device_excursions` on the same run gives the same to within 0.01 ps
(`tests/test_stress.py::test_excursion_time_matches_ngspice`, tolerance 2 %; the doubled and
halved figures fail it). The run takes about 30 s with extraction.

The interval_centred target (0.35 to 0.45 ns at the slow corners) is missed by 8 and 32 ps.
The largest write-switch gate-to-node voltage, read from the same runs' `stress.raw`, is 0.95 V
at fast_hot for the cells whose node starts at 0.1 V, so the fast rise keeps the write switch
well inside the stress rule. With mismatch (ten samples at typ) the interval at istarve_min
ranges from 1.018 to 1.293 ns and DTNL from 3.4 to 11.1 % against the 3 % stretch row.

The slow end of `benches/chain.sp` now prints every 40 ps instead of every 10 ps, which
left ngspice's step control free there. `signoff run signoff/sca_chain.toml` on cores 2 to 7
then took 7 min 3 s wall and 33 core-minutes (spec 296 s, mirror fault 126 s), against 45
core-minutes before. The figures moved by at most the last printed digit: the interval at
istarve_min is 1.133 to 1.343 ns and DTNL 3.42 to 11.08 % over the ten samples.

## Write path, signoff/sca_write.toml

The configuration signs off the memory cell with its real write driver. Eight extracted
memory cells share one input bus and are written by the extracted eight-stage chain, as the
first eight cells of a channel would be. `benches/pedestal.sp` holds the bus at a DC input
through rsource and 150 Ω (a stand-in for Sin and the INB wiring), starts every cell at its
cleared level and runs the chain at istarve_max. The pedestal is the change of
v(inb) - v(x) from the instant the cell's write line falls through 95 % of its high level to
2 ns later, at seven inputs from vin_lo to vin_hi, on cells 0, 4 and 7.

`signoff run signoff/sca_write.toml` on this 8-core machine ended SIGNOFF PASS in 8 min 21 s
(48 core-minutes). DRC, LVS and extraction of the cell and the chain took 28 s, the spec
check 266 s and the input-plate fault 234 s. In the two-core CI run above they took 759 s and
476 s.

| corner | spread, worst cell | first | middle | last | pedestal, middle cell at 0.6 V | W high | W fall slew | run time |
|---|---|---|---|---|---|---|---|---|
| typ | 1.22 mV | 1.22 | 0.74 | 0.01 | 11.41 mV | 1.617 V | 5.19 V/ns | 182 s |
| slow_cold | 0.88 mV | 0.88 | 0.31 | 0.01 | 10.03 mV | 1.592 V | 3.38 V/ns | 196 s |
| slow_hot | 0.85 mV | 0.85 | 0.18 | 0.01 | 10.09 mV | 1.616 V | 3.31 V/ns | 258 s |
| fast_cold | 1.52 mV | 1.52 | 1.23 | 0.10 | 13.10 mV | 1.617 V | 7.76 V/ns | 175 s |
| fast_hot | 1.53 mV | 1.53 | 0.93 | 0.01 | 13.00 mV | 1.634 V | 6.66 V/ns | 170 s |

The row pedestal_spread (at most 2 mV, the specification's limit) is met at every corner with
0.47 mV to spare at fast_hot. Run times are the bench's own `run_time_s` for seven levels on
one core while the other runs of the check shared the machine.

The spread comes from the cells written after the probed one, not from the probed switch.
Each later cell starts at VR + vin - VB and is pulled to VC when its write line rises, so it
kicks INB by an amount set by the input while the probed switch opens. The last cell has no
later cell and shows 0.01 mV. The typ deck run directly in ngspice with every node starting at VC gives
11.43 mV at all seven levels (spread under 0.1 µV). In the channel the kick grows with the
resistance of Sin and INB and with the number of cells switched on within a fall, so the
channel row must be run again once Sin exists.

Mismatch (row pedestal_sigma, 10 fixed-seed samples, middle cell at 0.6 V, `levels = 1`,
about 28 s a sample): the standard deviation of the pedestal over the samples is 0.047 mV at
typ, 0.038 mV at slow_cold and 0.069 mV at fast_hot, against our own limit of 1.5 mV.

The input-plate fault (`tests/faults/write_switch_on_input_plate.patch`) moves the write
switch between INB and X and puts the other plate of Ci on VC, in the schematic and the
layout. Run at all five corners in a patched copy (`signoff sim signoff/sca_write.toml pedestal
--samples 0`), its spread is 3.63 to 6.35 mV, so the row fails at every
corner, and the sign-off run's faults check catches it.

### Second route to the pedestal

`study/pedestal_charge.sp` repeats the bench at 0.6 V with cell 4 drawn out as its three
devices and a 0 V source in the write switch's drain. The charge that the switch delivers
to X from the 95 % instant to 2 ns later is integrated from that current and divided by the
node capacitance, which an AC run at the operating point gives (1 A at 1 MHz into x4 with
INB held). The explicit switches carry the drawn diffusions and pre_layout=0, as the
extracted cell does. At typ:

| run | node capacitance | charge | pedestal by charge | pedestal from v(inb) - v(x) |
|---|---|---|---|---|
| `signoff sim signoff/sca_write.toml charge --corner typ --samples 0` (extracted chain and cells, cell 4 by its devices) | 102.1 fF | 1.151 fC | 11.28 mV | 11.48 mV |
| the same with `--schematic` | 102.1 fF | 1.282 fC | 12.56 mV | 12.82 mV |
| pedestal bench, typ, middle cell at 0.6 V | | | | 11.41 mV |

The charge route gives 11.28 mV against the bench's 11.41 mV (1.1 % apart). With
`--schematic` (schematic chain, whose write line falls at 31.5 V/ns, and schematic cells) the
same deck gives 12.56 mV by charge and 12.82 mV directly. An earlier version of the deck that
left cell 4's switches at the kit's schematic default pre_layout=1 gave 14.28 mV by charge and
14.57 mV directly on the extracted chain, because that default adds 9 nm to the overlap
length lov.

## Capacitor row, signoff/sca_row.toml

`signoff run signoff/sca_row.toml` (16 cells, cores 2 to 7 of this machine) ended SIGNOFF
PASS in 24 s wall: DRC 15 s, LVS 2 s, extraction 4 s, spec 10 s and both faults 8 s. DRC and
LVS are clean on `sca_row16` and on the bare MIM row test cell `test_cmim_row4`. The bench
`benches/row_edges_16.sp` runs on the rc-extracted row with an ideal source on INB at
mid-range and the write gates of cells 0, 8 and 15 at VC + VH.

| corner | first | middle | last | edge difference | node capacitance, middle | capacitance difference |
|---|---|---|---|---|---|---|
| typ | 1793 MHz | 1774 MHz | 1768 MHz | 1.10 % | 105.6 fF | 0.061 % |
| slow_cold | 1461 MHz | 1447 MHz | 1443 MHz | 0.97 % | 115.3 fF | 0.056 % |
| slow_hot | 1390 MHz | 1377 MHz | 1373 MHz | 0.93 % | 115.5 fF | 0.056 % |
| fast_cold | 2259 MHz | 2231 MHz | 2223 MHz | 1.26 % | 95.6 fF | 0.067 % |
| fast_hot | 2067 MHz | 2044 MHz | 2037 MHz | 1.16 % | 95.6 fF | 0.067 % |

The capacitance of the edge cells' storage nodes lies within 0.07 % of the middle cell's,
so the dummies do what they are for. The bandwidth still falls from the first cell to the
last, because VC enters the row at the first cell and each cell's write switch sees the
Metal3 bus between them. Before the bus, with VC on the cells' Metal2 rail alone, the
difference was 6.9 to 9.3 % (about 2.7 Ω of rail a cell in the extracted netlist). With the
bus drawn but the Metal2 rail still running from cell to cell beside it, the extracted
network followed the rail and ignored the bus, and moving the VC label changed which cell
came out fastest. The rail now stops at each cell's edges, so the extracted VC path runs
through the bus.

The 64-cell row was run once outside CI (`icetap build row --cells 64`, merge, then
`signoff run signoff/sca_row.toml -D cells=64`, 46 s in all, 90 s of user time). DRC and LVS
are clean (194 devices, 135 ports), the extraction holds 550 fF and 1218 resistors of
wiring, and the capacitance difference is 0.067 %. The bandwidth difference is 4.5 to 6.4 %,
over the 2 % row, because the 600 µm of Metal3 bus between the feed and the far cells adds
up. That row stands in `signoff/pending` until the channel decides how VC is fed.

The dummy and ring faults are caught by `make row`, whose last step is `icetap check
build/row --layout-only`. The rules take 0.1 to 0.2 s on the 16-cell row and 0.4 to 0.9 s on
the 64-cell row.
