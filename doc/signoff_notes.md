# Sign-off notes

## CI on two cores

`.ci/run` runs `make test` in a clean copy beside `make`, so the second core is not idle while
pytest runs its simulations one at a time; the sign-off configurations then keep both cores
busy apart from the last wave of each check.

Clean clones of commit 2f25e0d (before the budget) and 08e3d9e (the testbenches of the budget
without the read samples' trtol=20), run at the same time on this machine with an empty HOME,
the first on cores 0 and 1 and the second on cores 2 and 3, while measurement runs of this
budget used some of the other four cores for part of the hour:

| check | 2f25e0d | 08e3d9e |
|---|---|---|
| tests | 272 s before make | 334 s beside make |
| sca_cell spec and fault | 20 s, 29 s | 16 s, 36 s |
| sca_chain spec and mirror fault | 657 s, 242 s | 627 s, 139 s |
| sca_write spec and input-plate fault | 619 s, 306 s | 585 s, 343 s |
| sca_row16 spec and faults | 70 s, 7 s | 82 s, 8 s |
| sca_read spec | 2732 s | 2433 s |
| whole job | 5023 s (83.7 min), green | 4320 s (72.0 min), red |

The second job was red only because the budget tests' logs had not been committed (`.log`
files are ignored); they are `.txt` files since commit dfee21f. Both jobs ran slower than the
57.4 minutes of commit b3d7e55's two-core run, because two CI jobs shared the machine and the
machine itself slowed during the hour: the same chain run took 42 s at 22:10 and 73 s at
23:52. The device-iteration count of the budget below, which does not depend on the machine,
falls from 626 M before to 559 M with every change of this budget (11 %). At the plan's 11 µs
per device and iteration the simulations alone then take 51 minutes on two cores, over the
45-minute mark; `icetap:budget:ci_two_cores` in `signoff/pending` keeps the gap open.

On all eight cores, `.ci/run` on a clean clone of commit 2c89b7b with an empty HOME was
green in 1541 s (25.7 min) by its own count, with the chain run of the budget at 11.2 to
12.7 µs per device and iteration just before it. The tests took 392 s beside make; the spec
check and faults took 3 s and 50 s for sca_cell, 258 s and 85 s for sca_chain, 248 s and
188 s for sca_write, 42 s and 9 s for sca_row16, and 585 s for sca_read.

With the input switch (commit ba69e9b, `signoff/sca_input.toml` in CI), clean clones with
an empty HOME ran at the same time on this machine, one on cores 0 and 1 and one on cores 2
to 7, while `signoff run signoff/sca_input.toml` ran twice more on cores 2 to 7 for part of
the hour:

| check | cores 0 and 1 | cores 2 to 7 |
|---|---|---|
| sca_cell spec and fault | 15 s, 31 s | 3 s, 37 s |
| sca_chain spec and mirror fault | 700 s, 164 s | 227 s, 85 s |
| sca_write spec and input-plate fault | 553 s, 329 s | 255 s, 175 s |
| sca_row16 spec and faults | 77 s, 8 s | 41 s, 8 s |
| sca_read spec | 2162 s | 828 s |
| sca_input spec | 980 s | 302 s |
| whole job | 5067 s (84.5 min), green | 2010 s (33.5 min), green |

The clone of commit 02298f8, the switch as drawn last, was green in 2153 s on cores 2 to 7
with the two-core job beside it; its sca_input spec took 342 s. Two-core CI is over the
60 minutes that `signoff/sca_input.toml` was to keep and over the 45-minute mark of the budget;
`icetap:budget:ci_two_cores` keeps both open.

With the lean chain (commit 1e13fbe), clean clones with an empty HOME ran at the same time on
this machine, one on cores 0 and 1 and one on cores 2 to 7 (which was stopped after a few
minutes and started again on a later commit, 30894ad, with documents only between them).
A later clone of 89ba02a on cores 2 to 7 was green in 998 s.

| check | 1e13fbe, cores 0 and 1 | 30894ad, cores 2 to 7 |
|---|---|---|
| tests | 266 s beside make | 214 s beside make |
| sca_cell spec and fault | 13 s, 26 s | 3 s, 24 s |
| sca_chain spec and mirror fault | 332 s, 66 s | 108 s, 31 s |
| sca_write spec and input-plate fault | 315 s, 182 s | 95 s, 61 s |
| sca_row16 spec and faults | 65 s, 8 s | 27 s, 7 s |
| sca_read spec | 1291 s | 517 s |
| sca_input spec | 511 s | 228 s |
| whole job | 2854 s (47.6 min), green | 1141 s (19.0 min), green |

The two-core job now ends within 60 minutes, and still over the 45-minute mark of the budget.

With the head of one pass per edge, its testbench and its fault, clean clones with an empty
HOME ran first side by side (commit 27438e3, one on cores 0 and 1 and one on cores 2 to 7)
and then on cores 0 and 1 alone (commit 7b0585d, which changes documents and comments only
after 27438e3):

| check | 27438e3, cores 0 and 1 | 27438e3, cores 2 to 7 | 7b0585d, cores 0 and 1 alone |
|---|---|---|---|
| tests | 454 s beside make | 346 s beside make | 338 s beside make |
| sca_cell spec and fault | 17 s, 48 s | 4 s, 37 s | 12 s, 34 s |
| sca_chain spec and both faults | 572 s, 271 s | 218 s, 102 s | 408 s, 164 s |
| sca_write spec and input-plate fault | 449 s, 234 s | 145 s, 92 s | 269 s, 155 s |
| sca_row16 spec and faults | 86 s, 7 s | 42 s, 9 s | 64 s, 7 s |
| sca_read spec | 1485 s | 754 s | 1616 s |
| sca_input spec | 814 s | 298 s | 672 s |
| whole job | 4041 s (67.4 min), green | 1761 s (29.4 min), green | 3448 s (57.5 min), green |

The two-core job alone ends within 60 minutes, by 2.5 minutes, and over the 45-minute mark.
Beside the six-core job it took 67.4 minutes. The read and input configurations, which this
change does not touch, ran 25 % and 31 % longer alone than in the two-core job of 1e13fbe, so
the machine ran slower than on that day; the chain's new testbench and fault add 31 M
device-iterations, about 3 minutes on two cores.

## Budget

Almost all of a sign-off's time is spent evaluating MOS models, once per device and Newton
iteration whether the device switches or not, so a run costs its device count times the
iterations of its phases. Each phase below was run again from its signoff run folder with
`rusage all` around the analysis (`python3 -m icetap.budget RUN_FOLDER`), at typ. Devices are
the MOS instances of the extracted netlists, in which each finger of a multi-finger device is
its own instance. Iteration counts do not depend on the load of the machine; seconds do. This
machine gave 7.4 to 9.9 µs per device and iteration at 22:10, with two CI jobs on four
other cores, and 14 to 16 µs for the same chain run at 23:52, with one two-core CI job beside
it, so core-minutes below are counted at the plan's 11 µs.

### Lines of the CI configurations

| configuration | line | runs | phases of one run | iterations of one run at typ | device-iterations | core-min at 11 µs | wall, 8 cores | wall, 2 cores |
|---|---|---|---|---|---|---|---|---|
| sca_cell | track (AC) | 5 corners | AC sweep, 6 devices | 5 | | under 0.1 | | |
| sca_cell | hold | 5 corners at 85 °C | 20 µs at up to 100 ns, 6 devices | 489 (239 points) | 15 k | under 0.1 | | |
| sca_cell | fault venv_setup_removed | 1 command | `make test` on one test file in a new environment | none | | | 0.5 min | 0.5 min |
| sca_chain | chain | 5 corners + 10 samples at typ (dtnl_sigma, stretch) | 16 ns at istarve_max and 40 ns at istarve_min, both at 50 ps at most, 346 devices | 2,869 + 3,779 | 34.5 M | 6.3 | 0.9 min | 3.4 min |
| sca_chain | chain_once | 5 corners | 13.4 ns at istarve_max, 42.8 ns at istarve_min and 20.0 ns at the bias of interval_lo, all at 50 ps at most, 346 devices | 1,445 + 2,836 + 1,835 | 10.6 M | 1.9 | 0.4 min | 1.2 min |
| sca_chain | chain_stress | 5 corners | 16 ns at istarve_max at 5 ps, every node kept | 7,772 (3,220 points) | 13.4 M | 2.5 | 0.5 min | 1.5 min |
| sca_chain | fault mirror_ratio_halved | chain at 5 corners | as chain | 6,648 | 11.5 M | 2.1 | 0.4 min | 1.3 min |
| sca_chain | fault head_set_by_wstart_alone | chain_once at 5 corners | as chain_once, with 3 to 9 pulses a line | 2,883 + 5,374 + 3,458 | 20.3 M | 3.7 | 0.8 min | 2.2 min |
| sca_write | pedestal | 5 corners, 7 levels each | 7 passes of 10 to 15 ns at 20 ps, 346 devices | 7 x 2,316 (684 points a pass at typ) | 28.0 M | 5.1 | 1.1 min | 3.1 min |
| sca_write | pedestal_sigma | 10 samples at typ, slow_cold and fast_hot, `levels = 1` | one pass | 2,316 | 24.0 M | 4.4 | 0.6 min | 2.2 min |
| sca_write | fault write_switch_on_input_plate | pedestal at 5 corners | as pedestal | 16,210 | 28.0 M | 5.1 | 1.1 min | 3.1 min |
| sca_row | edges (AC) | 5 corners | two AC sweeps, 540 devices | 284 (13.3 s measured) | | 1.1 | 0.2 min | 0.7 min |
| sca_row | faults edge_dummy_deleted, guard_ring_deleted | 2 commands | `make row` on a patched copy | none | | | 0.1 min | 0.1 min |
| sca_read | read | 5 corners | 2 levels of 64.7 ns at 50 ps (clear, write pass, hold, 16 reads of 3 ns), 540 devices | 8,587 + 9,621 | 49.2 M | 9.0 | 1.8 min | 5.4 min |
| sca_read | read_mismatch | 10 samples at typ, slow_cold and fast_hot | as read, AOUT kept alone, trtol=20 | 15,592 | 253.4 M | 46.5 | 6.2 min | 23.2 min |
| tests | `make test` | 4 simulations | read, chain and one pedestal level at typ, the overshoot study at fast_cold | 18,208 + 7,493 + 2,479 + 3,774 | 17.3 M | 3.2 | 3.2 min | 3.2 min |
| sca_input | sin_ron | 5 corners | 80 ns at 0.1 ns at most, three switches, 276 devices | 2,015 (833 points) | 2.8 M | 0.5 | 0.1 min | 0.6 min |
| sca_input | input_ac | 5 corners | 40 ns at 1 ns at most, then three AC sweeps, 632 devices | 526 + 1,295 | 5.8 M | 1.1 | 0.3 min | 0.8 min |
| sca_input | armed | 5 corners | 100 µs at 100 ns at most with 50 REFRESH changeovers, two switches and two cells, 188 devices | 11,609 (2,990 points) | 10.9 M | 2.0 (9.0 measured) | 1.8 min | 5.4 min |
| sca_input | fast_input | 5 corners at VH 0.95, 1.0 and 1.05 V | op and AC at 1 MHz, then 14 ns at 10 ps with every node kept, 632 devices | 293 + 293 + 4,604 | 49.2 M | 9.0 | 1.2 min | 4.6 min |
| sca16 | every row | none yet | the channel is not built | | | | | |
| total | | | | | 561 M | 103 | | |

The sca_chain and sca_write lines were measured again with the head of one pass per edge
(`python3 -m icetap.budget` on the typ run folders of the runs in sections Write chain and
Write path, and for the head fault on the run folder of its patched copy): the chain's
extraction holds 330 MOS instances against 542 for the first chain, 346 with the eight memory
cells. The tests line is still that of the first chain. Wall times are those of the line
alone: the runs in waves of 8 or 2, each run at 11 µs per
device and iteration. The armed testbench is the exception: a run took 108 s where its
device-iterations give 24 s, because the two extracted switches bring about 1,200 resistors
whose matrix solves, not the devices, take most of its time; its wall times are the measured
ones. The sca_input lines were measured on the runs of `signoff run signoff/sca_input.toml`
with the Sin drawn before its last change (84 MOS instances in extraction, 92 now), sin_ron
at its 0.1 ns largest step and input_ac at 1 ns. A 1 ns step in sin_ron moved the
on-resistance by up to 1.6 Ω (slow_hot, half B's turn-on), while 0.1 ns stays within 0.04 Ω
of a 20 ps step at every corner; input_ac's transient only boots half A, and its bandwidth
moved by under 0.05 % between a 50 ps and a 1 ns step. No testbench in CI waits between read edges for longer than its 3 ns
cycle yet; the pattern testbench's waits of t_read are projected below at 10 ns at most.
Each level of the read testbench spends about 920 of its iterations (11 %) on the operating
point, where ngspice falls back to gmin stepping; the chain and pedestal passes spend most
of theirs on the edges of the pass.

Before this budget the same lines came to 626 M device-iterations (115 core-minutes): the
chain testbench ran its 16 ns at 5 ps in every run, its ten samples and the mirror fault
included (11,611 iterations a run against 7,493 now, plus 8,333 for each of the five stress
runs), the read testbench's samples ran at the default trtol (18,208 iterations), and the
hold testbench stepped at 1 ns (40,121 iterations, 20,055 points).

### Projected lines of the channel sign-offs

The channel is not built, so its lines are projected from the measured cost per device and
simulated nanosecond of each kind of phase above and from the device counts of the first
chain stage: a column of the memory cell, its read-line driver and its chain stage held 75
MOS devices in the schematic and about 85 in extraction (the chain stage's fingers count
singly), and the channel adds its head, mirror, read end and Sin. The lean chain stage
brings the column to 54 devices in the schematic, its own 25 extracting as 36 instances, so
the projections below are high by about the ratio of the columns' extracted counts; they
were not made again. That gives about 1,500 devices at 16 cells
and 5,600 at 64. The rates are the iterations per simulated nanosecond of the typ runs
above at 11 µs per device and iteration: 5.7 ms per device and ns at the 5 ps stress step,
2.4 and 1.1 ms at 50 ps at the two ends of the chain, 2.2 ms for a pedestal pass at 20 ps,
1.5 ms for the read testbench at 50 ps (1.3 ms for mismatch samples at trtol=20), 0.27 µs
through a hold at a free step, and 31 ms per device for the AC sweeps of a bandwidth run.
Each testbench follows the plan's testbench economy: a write pass at interval_lo, reads of
16 cells in 3 ns cycles, one droop pass with a 20 µs hold, pattern reads 100 ns apart with at
most 10 ns between read edges, and 20 repeats for noise.

| line | sca16 runs | core-min | sca64 runs | core-min |
|---|---|---|---|---|
| bandwidth (AC, three bias levels) | 5 | 4 | 5 | 15 |
| chain intervals with the dtnl_sigma samples | 15 | 31 | 45 | 867 |
| chain stress at 5 ps | 5 | 12 | 5 | 109 |
| pedestal_spread, seven levels | 5 | 35 | 5 | 302 |
| offset_sigma and gain_sigma | 30 | 129 | 200 | 4,367 |
| droop | 5 | 4 | 5 | 32 |
| pattern_disturb, two passes | 5 | 27 | 5 | 361 |
| noise (stretch) | 5 | 76 | 5 | 627 |
| fault: write switch quartered (bandwidth) | 5 | 4 | 5 | 15 |
| fault: mirror ratio halved (chain) | 5 | 10 | 5 | 96 |
| fault: write switch on the input plate (pedestal) | 5 | 35 | 5 | 302 |
| total | | 366 | | 7,091 |
| wall time on 8 cores | | 46 min | | 14.8 h |
| wall time on 2 cores | | 3.1 h | | 59 h |

With today's columns the 16-cell sign-off alone would take three hours on two cores, and the
64-cell one 15 hours on eight against the 4.5 hours a working session allows. Offset and gain
with their mismatch samples are a third of the 16-cell budget and 62 % of the 64-cell one. A
64-cell pedestal run of seven levels and a pattern run of two passes (about 60 and 72
minutes) also pass signoff's 30-minute run limit unless `minutes` is set. Every line scales
with the device count, so the lean write and read drives of plan step 5b (about half of
today's 75 devices a column) halve it; the 64-cell mismatch runs need more than that.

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

Those figures are of the cell with a 1 µm read switch. With the 2 µm read switch that the read
end needs (section Read end), `signoff run signoff/sca_cell.toml` on this machine ends
SIGNOFF PASS with track_bandwidth 1392 MHz (slow_hot) and droop 1.11 mV (fast_cold at
85 °C); the cell is 9.37 x 13.13 µm (123.0 µm²). The times below are of the earlier cell.

Each bench alone, `signoff sim signoff/sca_cell.toml BENCH --corner CORNER`, including
Magic's extraction and run while the CI job used the other cores:

| bench | typ | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| track | 3.3 s | 2.9 s | 3.1 s | 2.9 s | 2.6 s |
| hold (at 85 °C) | 6.7 s | 7.2 s | 7.3 s | 7.5 s | 6.2 s |

The hold testbench now steps freely with at most 100 ns between time points; the source
corners at the write gate's fall and at the clamp are breakpoints, so the step is fine around
them. A 20 µs hold takes 239 time points in place of 20,055. Against the 1 ns step, in
`signoff run signoff/sca_cell.toml` on this machine before and after the change, the droop
moved by at most 0.4 µV (fast_cold and fast_hot, 1.1128 to 1.1131 mV; typ 0.2792 to
0.2790 mV; the slow corners 0.0859 to 0.0861 mV).

## Channel, signoff/sca16.toml

`signoff run signoff/sca16.toml` ends SIGNOFF OPEN: every row of the locked short
specification waits in `signoff/pending` because the channel is not built. No check ran
long enough to time.

The 64-cell channel does not exist yet, so `signoff/sca64.toml` has not been run.

## Write chain, signoff/sca_chain.toml

The chain is the lean chain of `doc/write_drive.md`: eight stages of `prims.chain_stage` (25
MOS devices each) at the cell pitch, 240 MOS devices with the head, mirror and WEND buffer,
and 330 MOS instances in its extraction. DRC and LVS are clean on `sca_chain8`,
`test_chain_stage`, the starved inverter and mirror test cells and the memory cell used as
the load, and both faults are caught. The figures below are from `signoff run
signoff/sca_chain.toml -j 4` on this machine beside a sign-off of the write path (spec 256 s,
faults 126 s), which ended SIGNOFF OPEN.

| row | limit | typ | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|---|
| interval at istarve_max | at most 0.5 ns | 0.307 | 0.401 | 0.429 | 0.250 | 0.268 |
| interval at istarve_min | at least 1.0 ns | 1.168 | 1.275 | 1.198 | 1.324 | 1.449 |
| pulses per WSTART edge, most on any line | at most 1 | 1 | 1 | 1 | 1 | 1 |
| pulses per WSTART edge, fewest on any line | at least 1 | 1 | 1 | 1 | 1 | 1 |
| write-line high level, lowest line | at least 1.68 V | 1.678 | 1.678 | 1.677 | 1.678 | 1.677 |
| write-line high level, highest line | at most 1.70 V | 1.678 | 1.678 | 1.677 | 1.679 | 1.677 |
| write-line fall, 90 % to 10 % | at most 300 ps | 148 | 210 | 216 | 108 | 116 |
| write-line rise, 10 % to 90 % | at most 300 ps | 193 | 209 | 230 | 165 | 169 |
| window, intervals above half swing | at most 3 | 2.65 | 2.93 | 2.86 | 2.52 | 2.52 |
| oxide, held longer than 100 ps | at most 1.32 V | 1.227 | 1.137 | 1.143 | 1.336 | 1.335 |
| channel, held longer than 100 ps | at most 1.32 V | 1.217 | 1.136 | 1.118 | 1.327 | 1.325 |
| junction, held longer than 100 ps | at most 2.64 V | 1.678 | 1.679 | 1.678 | 1.678 | 1.677 |
| oxide, peak | at most 1.65 V | 1.291 | 1.291 | 1.296 | 1.386 | 1.382 |
| channel, peak | at most 1.65 V | 1.267 | 1.172 | 1.154 | 1.383 | 1.366 |

A line's high level is now read midway between its half-swing crossings, and its peak, a bump
of B through its driver's gate-drain capacitance as the fall begins, is printed apart. The
high level misses 1.68 V by 2 to 3 mV, and the schematic of the same drive gives 1.677 to
1.679 V. The held stress at the fast corners is set by a stage's first starved inverter
(section Device stress by duration). DTNL over ten mismatch samples at typ is 1.96 to 4.56 %
(stretch row, 3 %). With the mirror ratio halved the interval at istarve_max is 0.516 ns at
slow_cold and 0.525 ns at slow_hot, so the fault is caught there by 16 to 25 ps.

`benches/chain_once.sp` holds WSTART high from its edge to the end of each run and counts the
pulses of every write line and of WEND, at istarve_max, at istarve_min and at the bias that a
fit of interval = t0 + k / ISTARVE through the first two runs puts at interval_lo. Every line
and WEND pulsed exactly once in all fifteen runs.

| corner | bias of interval_lo | interval there | WSTART to run |
|---|---|---|---|
| typ | 7.79 uA | 0.501 ns | 389 ps |
| slow_cold | 11.19 uA | 0.492 ns | 607 ps |
| slow_hot | 12.20 uA | 0.491 ns | 611 ps |
| fast_cold | 7.59 uA | 0.490 ns | 258 ps |
| fast_hot | 8.42 uA | 0.473 ns | 277 ps |

The time from WSTART's edge to the run latch's output, both at half of VDD, is the least time
WSTART must stay high. The same bench with its first run moved to 3, 4, 6, 9, 12, 15 and 18 uA
(`signoff sim signoff/sca_chain.toml chain_once --samples 0 --at
istarve_max=3e-6,4e-6,6e-6,9e-6,12e-6,15e-6,18e-6`, run outside CI) counted one pulse on every
line in all 35 runs. With the run latch set by WSTART alone (the fault
`head_set_by_wstart_alone`) the lines pulse 3 to 9 times. `tests/test_chain_once.py` runs the
bench's counting on lines from sources: a second pulse on the first line, the last line or
WEND, a line still high at the end, a line that never rises, a notch under half the level,
and the fit's bias on lines whose spacing follows 0.1 ns + 3 ns uA / ISTARVE (7.5 uA and
0.5 ns).

The stage sizes and the mirror ratio were chosen on the extracted chain with `signoff sim
signoff/sca_chain.toml chain chain_stress --samples 0` at five corners. With the study's
starved inverters (switches 1.5 and 3 um, starving devices 6 and 12 um) and ratio 14 the
interval at istarve_max was 0.52 ns at slow_hot, and switches of 3 and 6 um brought it to
0.42 ns but the window to 4.05 at slow_cold. A stronger TAP inverter (4 and 8 um, with a 12 um
dummy gate on DOUT) and a faster latch in the head brought the window to 2.78, and starving
devices of 8 and 16 um let the mirror reach higher ratios (the mirror's diode must stay above
0.3 um). A tap at stage 0 gave windows of 2.3 to 3.0, but the pulse died at istarve_min at
every corner. Ratio 24 centred the interval at 0.44 ns at slow_hot on the stage drawn with
many narrow fingers, and once the stage's capacitor and drivers were redrawn with fewer,
wider gates (extracted instances per stage 102 to 36) the halved ratio of 12 left
interval_fastest at 0.491 ns, so the fault escaped; ratio 20 gives the figures above.

### Testbench steps

These steps were chosen and compared on the first chain, whose stage held 46 devices. The
chain had two testbenches then; `benches/chain_once.sp`, which only counts pulses and fits a
bias, steps at 50 ps at most at the default tolerances. `benches/chain_stress.sp` runs the
pass at istarve_max once a corner at a 5 ps step with every node kept, for the device stress
check and for the write lines' high level, rise, fall and window. `benches/chain.sp` runs both bias ends at a step of
50 ps at most and keeps the eight write lines alone, for the intervals and DTNL, and is the
bench of the ten mismatch samples and of the mirror fault. Its crossings are read from
ngspice's own time points, and it runs at trtol=1, with reltol=3e-4 at istarve_max. At the
default trtol and a 50 ps step the interval at istarve_max came out 0.7 % long at typ, and
reading the crossings from points interpolated onto the 50 ps grid moved DTNL by up to 0.39
percentage points in a mismatch sample. Against a run of the same samples at a 5 ps step,
the chosen setting was within 0.08 % on both intervals and within 0.06 percentage points on
DTNL (samples 7 and 10). A 50 ps step cannot stand in for the stress run: it cut the brief
peak of each write line just before it falls, and the lowest high level came out 22 mV low
at typ.

`signoff run signoff/sca_chain.toml` with the two testbenches, against the same command
before the change (the old bench at 5 ps through the fast end in every run), at every corner
and sample:

| figure | largest change | where |
|---|---|---|
| interval at istarve_max | +0.52 ps (+0.11 %) | slow_hot, 0.4824 to 0.4829 ns |
| interval at istarve_min | -0.56 ps (-0.04 %) | fast_cold, 1.2450 to 1.2445 ns |
| DTNL, ten samples at typ | 0.07 percentage points | sample 3, 5.216 to 5.288 % |
| write-line levels, fall, stress and peak figures | none | the same 5 ps run |

One run of `benches/chain.sp` at typ now takes 7,493 Newton iterations (3,508 at
istarve_max, 3,985 at istarve_min) against 11,611 for the old bench (8,333 and 3,278), and
a run of `benches/chain_stress.sp` 8,333. The mirror fault simulates `benches/chain.sp`
alone.

### Device stress by duration

The stress rows judge an excursion over a class limit only once it lasts longer than 100 ps,
and every peak against the kit's 1.65 V thin-oxide rating (`doc/channel.md`, Device stress).
On the lean chain typ and the slow corners pass every stress row. At the fast corners the
output A of a stage's first starved inverter is pushed over VDD = 1.32 V while DIN rises and
stays there for longer than 100 ps, until the starved pull-down takes it down (design review
row 53). Devices as extracted under `xchain.`:

| figure | fast_cold | fast_hot | device |
|---|---|---|---|
| oxide | 1.3361 V | 1.3345 V | x164 and x140, the NMOS of the TAP inverter in stages 1 and 6, gate A to source |
| channel | 1.3270 V | 1.3253 V | x73 and x139, the NMOS of the first starved inverter in stages 6 and 7, drain A to source |

No device of the head sets a held figure. Its nodes, the starved inverter's included, stay
within 9 mV of the rails over any 100 ps at the fast corners. Every peak is under 1.65 V.

Second route to the excursion time: `signoff sim signoff/sca_chain.toml overshoot --corner
fast_cold --samples 0` (`study/stress_overshoot.sp`) times the gate-to-source voltage of
stage 0's MD1 (gate BN, source M2 of the write-line pull-down) with ngspice's own `meas ...
when` crossings of 1.32 V. It gives 56.70 ps and 96.02 ps for the two excursions on the lean
chain, and `tests/test_stress.py::test_excursion_time_matches_ngspice` compares them with the
check's `device_excursions` on the same run (tolerance 2 %; the doubled and halved figures
fail it). On the first chain the device was MGN of the write driver (74.60 and 70.96 ps).

## Write path, signoff/sca_write.toml

With the lean chain writing the cells, `signoff run signoff/sca_write.toml -j 4` gave a
pedestal spread of 1.46 (typ), 1.64 (slow_cold), 0.92 (slow_hot), 2.76 (fast_cold) and
2.11 mV (fast_hot) against 2 mV, and pedestal_sigma 0.056 to 0.081 mV (met); it ended SIGNOFF
OPEN (spec 236 s, fault 140 s, beside a sign-off of the chain). The spread of the last cell,
which no later cell kicks, is 0.29 to 1.02 mV, so the kicks of later cells are not the whole
cause. The spread follows the window closely: with TAP's pull-down of the run latch at
1.35 um (window 3.01 at slow_cold, over its row, in a scratch copy) it was 0.80 to 2.10 mV.
With the earlier head's tap moved to stage 2 in a scratch copy (a longer window; `signoff sim
signoff/sca_write.toml pedestal --samples 0`) the last cell's spread fell to 0.02 to 0.12 mV
and the worst cell's to 0.60 to 2.67 mV: the storage nodes do not finish settling from their
input-dependent start within a window of 0.62 ns at the fast corners' 0.25 ns interval. The
row and the input-plate fault, which can catch nothing while the row fails, are in
`signoff/pending` (design review row 57). An earlier drawing of the stage, with many narrow
fingers and ratio 24, gave 2.31 to 5.85 mV. The figures below are those of the first chain.

The configuration signs off the memory cell with its real write driver. Eight extracted
memory cells share one input bus and are written by the extracted eight-stage chain, as the
first eight cells of a channel would be. `benches/pedestal.sp` holds the bus at a DC input
through rsource and 150 Ω (a stand-in for Sin and the INB wiring), starts every cell at its
cleared level and runs the chain at istarve_max. The pedestal is the change of
v(inb) - v(x) from the instant the cell's write line falls through 95 % of its high level to
2 ns later, at seven inputs from vin_lo to vin_hi, on cells 0, 4 and 7.

`signoff run signoff/sca_write.toml` on this 8-core machine ended SIGNOFF PASS in 8 min 21 s
(48 core-minutes). DRC, LVS and extraction of the cell and the chain took 28 s, the spec
check 266 s and the input-plate fault 234 s. In the two-core CI run of commit c8937e8 they
took 759 s and 476 s.

| corner | spread, worst cell | first | middle | last | pedestal, middle cell at 0.6 V | W high | W fall slew | run time |
|---|---|---|---|---|---|---|---|---|
| typ | 1.22 mV | 1.22 | 0.74 | 0.01 | 11.41 mV | 1.617 V | 5.19 V/ns | 182 s |
| slow_cold | 0.88 mV | 0.88 | 0.31 | 0.01 | 10.03 mV | 1.592 V | 3.38 V/ns | 196 s |
| slow_hot | 0.85 mV | 0.85 | 0.18 | 0.01 | 10.09 mV | 1.616 V | 3.31 V/ns | 258 s |
| fast_cold | 1.52 mV | 1.52 | 1.23 | 0.10 | 13.10 mV | 1.617 V | 7.76 V/ns | 175 s |
| fast_hot | 1.53 mV | 1.53 | 0.93 | 0.01 | 13.00 mV | 1.634 V | 6.66 V/ns | 170 s |

The row pedestal_spread (at most 2 mV, the specification's limit) is met at every corner with
0.47 mV to spare at fast_hot.

With the 2 µm read switch of the read end, `signoff run signoff/sca_write.toml` on this
machine ended SIGNOFF PASS (spec 183 s, input-plate fault 151 s). The spread is 1.50 mV at
typ, 1.06 mV at slow_cold, 1.04 mV at slow_hot, 1.86 mV at fast_cold and 1.85 mV at fast_hot
(worst cell, the first each time; middle cell 0.18 to 1.34 mV), so the row keeps 0.14 mV to
spare at fast_cold. The read switch is the only change to the cell since the run above; we did
not separate how its diffusion and overlap each add to the kicks. The pedestal sigma over 10
samples is at most 0.068 mV (fast_hot). Run times are the bench's own `run_time_s` for seven levels on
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

`signoff run signoff/sca_row.toml` (16 cells with the read end, this machine, no other job)
ended SIGNOFF PASS in 52 s wall: DRC 14 s, LVS 7 s, extraction 20 s, spec 38 s and both
faults 12 s. DRC and LVS are clean on `sca_row16` and on the bare MIM row test cell
`test_cmim_row4`. The bench `benches/row_edges_16.sp` runs on the rc-extracted row with an
ideal source on INB at mid-range, the write gates of cells 0, 8 and 15 at VC + VH, and every
read select, RST and SBUS_EN low. With the read drivers in the row its operating point at
slow_cold needs the KLU solver and 1 TΩ from every node to ground (the default solver ran
for minutes without converging).

| corner | first | middle | last | edge difference | node capacitance, middle | capacitance difference |
|---|---|---|---|---|---|---|
| typ | 1776 MHz | 1758 MHz | 1753 MHz | 0.99 % | 107.0 fF | 0.052 % |
| slow_cold | 1448 MHz | 1435 MHz | 1432 MHz | 0.87 % | 116.9 fF | 0.048 % |
| slow_hot | 1377 MHz | 1366 MHz | 1362 MHz | 0.83 % | 117.0 fF | 0.048 % |
| fast_cold | 2235 MHz | 2210 MHz | 2203 MHz | 1.14 % | 97.0 fF | 0.057 % |
| fast_hot | 2046 MHz | 2024 MHz | 2018 MHz | 1.06 % | 97.0 fF | 0.057 % |

The capacitance of the edge cells' storage nodes lies within 0.06 % of the middle cell's,
so the dummies do what they are for. The bandwidth still falls from the first cell to the
last, because VC enters the row at the first cell and each cell's write switch sees the bus
between them. Before the bus, with VC on the cells' Metal2 rail alone, the difference was 6.9
to 9.3 % (about 2.7 Ω of rail a cell in the extracted netlist). The rail stops at each cell's
edges, so the extracted VC path runs through the bus, now on Metal4.

The 64-cell row with its read end was run once outside CI (`icetap build row --cells 64`,
merge, then `signoff run signoff/sca_row.toml -D cells=64`, 6 min 5 s wall, 16.6 core-minutes,
extraction 156 s, spec 353 s). DRC and LVS are clean, the row is 653.8 x 127.5 µm (83328 µm²)
and its largest cell file is 21.5 KB. The capacitance difference is at most 0.059 %. The
bandwidth difference is 4.2 to 6.0 %, over the 2 % row, because the 600 µm of bus between
the feed and the far cells adds up. That row stands in `signoff/pending` until the channel
decides how VC is fed.

The dummy and ring faults are caught by `make row`, whose last step is `icetap check
build/row --layout-only`.

## Read end, signoff/sca_read.toml

`signoff run signoff/sca_read.toml` on this machine (8 cores, while no other job ran) took
7 min 53 s wall and 55 core-minutes: DRC 14 s and LVS 6 s on `sca_row16` and
`test_read_driver` (both clean), extraction 6 s, spec 470 s for 35 runs of `benches/read.sp`
(five corners and 10 mismatch samples at typ, slow_cold and fast_hot), 74 to 107 s each. The read driver's footprint is 9.04 x 89.2 µm
(806 µm², the `test_read_driver` area figure), the 16-cell row with its read end 26369 µm².
The same command with the mismatch bench entry below printed `SIGNOFF OPEN sca_read (not
signed off): 4 passed; open: spec`, with gain_sigma_mismatch, stress_oxide and stress_channel
missed and listed in `signoff/pending`.

| corner | mean gain | gain sigma | over cells 0 to 13 | offset sigma | over cells 0 to 13 | read residual |
|---|---|---|---|---|---|---|
| typ | 0.9625 | 0.133 % | 0.015 % | 0.846 mV | 0.187 mV | 0.2 µV |
| slow_cold | 0.9129 | 0.168 % | 0.016 % | 0.618 mV | 0.144 mV | 50.7 µV |
| slow_hot | 0.9262 | 0.135 % | 0.018 % | 0.695 mV | 0.135 mV | 82.2 µV |
| fast_cold | 0.9725 | 0.109 % | 0.023 % | 0.223 mV | 0.222 mV | 0.1 µV |
| fast_hot | 0.9740 | 0.074 % | 0.023 % | 0.225 mV | 0.222 mV | 0.5 µV |

Limits: gain sigma 0.3 %, offset sigma 3 mV (the channel specification's), residual 100 µV
(our own row). Over all 16 cells the last cells set most of the spread: they see fewer
cells switched on after them (finding 25 of the plan's review), and with the bench's write
lines from sources their gains step by up to 0.5 % (typ: 0.9577 for cell 15 against 0.9623 to
0.9629 for the others; at fast_hot cells 14 and 15 both step up). With two dummy cells written
after the last one, which the columns "over cells 0 to 13" stand for, the nominal gain sigma
is under 0.025 % at every corner. With write lines from sources the row holds the offset and
gain rows either way at the nominal corners. With the drawn chain writing the cells, the last
cells' gain steps up further and the nominal gain row fails.

| mismatch, 10 samples | gain sigma | over cells 0 to 13 | offset sigma | read residual |
|---|---|---|---|---|
| typ | 0.32 to 0.46 % | 0.28 to 0.48 % | 0.97 to 1.38 mV | at most 0.5 µV |
| slow_cold | 0.81 to 1.52 % | 0.74 to 1.63 % | 1.51 to 2.88 mV | 62 to 83 µV |
| fast_hot | 0.11 to 0.17 % | 0.09 to 0.17 % | 0.27 to 0.53 mV | at most 0.9 µV |

Offset sigma holds in every sample; gain sigma fails in 20 of 30 (design review row 38). The
read has settled in each (residual under 100 µV), and a faster write-line rise brings the
spread down (slow_cold sample 2: 1.51 % to 0.58 %, 0.17 % over cells 0 to 13, with a 0.3 ns
rise), so the spread comes from the storage nodes not finishing their settling to VC within
three intervals of 0.5 ns.

| corner | stress oxide | stress channel | stress junction | peak oxide | peak channel |
|---|---|---|---|---|---|
| typ | 1.216 V | 1.207 V | 1.632 V | 1.371 V | 1.382 V |
| slow_cold | 1.281 V | 1.086 V | 1.622 V | 1.319 V | 1.290 V |
| slow_hot | 1.245 V | 1.087 V | 1.623 V | 1.280 V | 1.265 V |
| fast_cold | 1.331 V | 1.326 V | 1.637 V | 1.474 V | 1.459 V |
| fast_hot | 1.334 V | 1.327 V | 1.635 V | 1.452 V | 1.443 V |

The held figures over 1.32 V at the fast corners are logic nodes of the RST and SBUS_EN
drivers a few mV past the rails of VDD = 1.32 V (design review row 36).

The bench runs at reltol 1e-3 with the KLU solver. At typ, reltol 3e-4 with the default
solver gave a gain sigma of 0.1339 % and an offset sigma of 0.8474 mV, reltol 1e-3 with the
default solver 0.1340 % and 0.8477 mV, and reltol 1e-3 with KLU 0.1334 % and 0.8459 mV, in
about two thirds of the first run's time; a mismatch sample at fast_hot that stopped at 2 ns
at reltol 3e-4 ran through at 1e-3. A print step of
100 ps in place of 50 ps moved the residual at typ from 0.2 µV to 8.7 µV, numerical noise of
the order of the slow corners' margin, so the step stays at 50 ps.

### Mismatch samples

The mismatch rows run the same deck through their own bench entry, `read_mismatch`, with
`stress = 0`, so that a sample keeps AOUT alone and writes no stress waveform; the stress rows
are judged on the five nominal runs of `read`. A sample also runs at trtol=20, because it
measures gain and offset alone. On typ sample 1 and slow_cold sample 2 that took 13 % fewer
Newton iterations (17,885 to 15,592 and 17,963 to 15,693); trtol=50 saved no more. Over the
30 samples of the CI run of commit 2c89b7b against that of 2f25e0d, offset sigma moved by at
most 0.031 mV (slow_cold sample 6, 2.122 to 2.092 mV) and gain sigma by at most 0.0096
percentage points (the same sample); the same 20 samples stay over the gain row, and the
largest offset sigma stays 2.88 mV. The nominal read runs give the same figures as before.

The step itself could not be relaxed without moving the figures. On the typ deck (two levels,
8,587 and 9,621 iterations at the 50 ps step), a 100 ps largest step with reltol 3e-4 moved
gain sigma over cells 0 to 13 from 0.0153 % to 0.0055 % and took longer; trtol=1 took longer
with the same figures; abstol=1e-10 gave the same time; the gear method moved the mean gain
by 0.2 %. On slow_cold sample 2 a 100 ps step moved offset sigma from 2.88 to 3.01 mV, past
the limit, and saved 11 % of the iterations.

A new draw of the samples, `signoff sim signoff/sca_read.toml read_mismatch --corner
slow_cold --samples 10 --seed 20261221`, gave offset sigma 1.56 to 3.17 mV, over the 3 mV
limit in one sample (612210004), and gain sigma 0.83 to 1.76 %, over 0.3 % in all ten, with
the deck's default trtol. The same draw at trtol=20 gave 1.57 to 3.14 mV (sample 612210004
again over the limit) and 0.83 to 1.75 %. The cause is the write settling of design review
row 38; the draw stands in `signoff/pending` as `icetap:mismatch:read_seed_20261221`.

### VH plus and minus 5 %

`signoff sim signoff/sca_read.toml read --samples 0 --at vh=0.95,1.05` (3 min 46 s wall) and
`signoff sim signoff/sca_chain.toml chain --samples 0 --at vh=0.95,1.05` (2 min 57 s wall),
each at the five corners, with the device stress check.

| read, corner and VH | gain sigma | offset sigma | residual | stress oxide | stress channel | stress junction | peak oxide | peak channel |
|---|---|---|---|---|---|---|---|---|
| typ, 0.95 V | 0.134 % | 0.847 mV | 1.4 µV | 1.216 V | 1.206 V | 1.585 V | 1.371 V | 1.382 V |
| typ, 1.05 V | 0.134 % | 0.848 mV | 0.3 µV | 1.214 V | 1.208 V | 1.678 V | 1.369 V | 1.381 V |
| slow_cold, 0.95 V | 3.898 % | 11.706 mV | 354.2 µV | 1.264 V | 1.086 V | 1.575 V | 1.287 V | 1.295 V |
| slow_cold, 1.05 V | 0.169 % | 0.612 mV | 7.4 µV | 1.298 V | 1.090 V | 1.668 V | 1.353 V | 1.295 V |
| slow_hot, 0.95 V | 0.135 % | 0.694 mV | 341.4 µV | 1.228 V | 1.086 V | 1.577 V | 1.250 V | 1.265 V |
| slow_hot, 1.05 V | 0.136 % | 0.696 mV | 20.7 µV | 1.260 V | 1.091 V | 1.669 V | 1.312 V | 1.265 V |
| fast_cold, 0.95 V | 0.109 % | 0.223 mV | 0.4 µV | 1.331 V | 1.325 V | 1.590 V | 1.474 V | 1.469 V |
| fast_cold, 1.05 V | 0.109 % | 0.224 mV | 0.4 µV | 1.332 V | 1.326 V | 1.684 V | 1.474 V | 1.461 V |
| fast_hot, 0.95 V | 0.073 % | 0.219 mV | 0.3 µV | 1.334 V | 1.326 V | 1.588 V | 1.446 V | 1.435 V |
| fast_hot, 1.05 V | 0.076 % | 0.232 mV | 0.8 µV | 1.334 V | 1.327 V | 1.682 V | 1.452 V | 1.443 V |

At VH 0.95 V the read lines of the slow corners come up too slowly for the 3 ns cycle, and at
slow_cold the reads are far from settled. The chain's stress figures do not move with VH
(held oxide 1.387 V and channel 1.382 V at fast_cold, peaks 1.447 and 1.443 V, as at nominal
VH); its lowest write-line high level is 1.559 V (slow_cold) at VH 0.95 V and its highest
1.693 V (fast_hot) at VH 1.05 V, under the 1.70 V row. `icetap:review:vh_tolerance` stays
in `signoff/pending`.

## Input switch, signoff/sca_input.toml

Sin is signed off ahead of the channel on its extracted test cell (R and C, 80 MOS devices and
two MIM in the schematic, 32.88 x 103.07 µm), driving the extracted 16-cell row (C only) or one
extracted memory cell. The figures below are those of `signoff run signoff/sca_input.toml -j 6`
on cores 2 to 7 of this machine, 8 min 47 s wall while two CI jobs ran on the machine; it ended
SIGNOFF OPEN, the two held stress rows open in `signoff/pending`.

| corner | on-resistance, vin_lo / mid / vin_hi | gate drive at vin_hi | bandwidth | armed shift | armed drift |
|---|---|---|---|---|---|
| typ | 29.4 / 33.9 / 39.4 Ω | 0.880 V | 1158 MHz | 0.011 mV | 0.062 mV |
| slow_cold | 31.6 / 37.5 / 44.8 Ω | 0.896 V | 845 MHz | 0.032 mV | 0.088 mV |
| slow_hot | 33.6 / 38.5 / 44.3 Ω | 0.892 V | 862 MHz | 0.022 mV | 0.015 mV |
| fast_cold | 26.6 / 30.9 / 36.2 Ω | 0.867 V | 1466 MHz | 0.003 mV | 0.051 mV |
| fast_hot | 29.2 / 32.7 / 36.9 Ω | 0.861 V | 1402 MHz | 0.002 mV | 0.018 mV |

The bandwidth into the 64-cell row, `signoff sim signoff/sca_input.toml input_ac -D cells=64`
(4 min 3 s wall, 79 to 194 s a run), was 1055, 794, 805, 1298 and 1247 MHz at typ,
slow_cold, slow_hot, fast_cold and fast_hot. Half A's boost capacitor held 0.843 to 0.880 V at
the end of its last 2 µs of conduction in the armed wait, against 0.856 to 0.894 V at the end
of its first.

Those bandwidths held the write gates at the first driver's 1.60 to 1.63 V. With the lean
chain's 1.677 to 1.678 V in `benches/input_ac_16.sp` and `benches/input_ac_64.sp`, `signoff
sim signoff/sca_input.toml input_ac --samples 0` gives 1307, 1070, 1040, 1597 and 1502 MHz
into the 16-cell row and, with `-D cells=64`, 1168, 976, 948, 1391 and 1318 MHz into the
64-cell row (typ, slow_cold, slow_hot, fast_cold, fast_hot), the worst of the three input
levels each. A run of the armed testbench took 241 to 318 s, and one of the fast-input
testbench 60 to 85 s, with the machine so loaded; the budget lines above were measured before.

Held stress with the fast input, worst over VH 0.95, 1.0 and 1.05 V (peaks in brackets):

| corner | oxide | channel | junction |
|---|---|---|---|
| typ | 1.257 V (1.293) | 1.216 V (1.291) | 1.825 V |
| slow_cold | 1.253 V (1.388) | 1.148 V (1.213) | 1.839 V |
| slow_hot | 1.255 V (1.350) | 1.136 V (1.201) | 1.838 V |
| fast_cold | 1.328 V (1.403) | 1.328 V (1.400) | 1.810 V |
| fast_hot | 1.329 V (1.385) | 1.329 V (1.382) | 1.809 V |

The storage nodes started 6.8 to 11.4 mV under their cleared level (the drift over t_arm,
fast_hot the largest). The schematic study, `signoff sim signoff/voltage_plan.toml sin
--schematic`, gives 22.8 to 38.2 Ω, 0.868 to 0.923 V of gate drive and a boost loss of 0.71 to
7.99 mV per 2 µs of conduction (fast_hot the largest); its held stress is at most 1.264 V at
typ and the slow corners and 1.3221 V (oxide) and 1.3218 V (channel) at the fast corners, on
the REFRESH latch's nodes.

The hand calculation of `tests/test_sizing.py` (`sizing.on_resistance` of 42 µm at the gate
drive the bench prints for half A, source at vin_hi) gives 38.1 Ω against half A's 36.6 Ω
in the same run at typ; its halved and doubled counter-cases fail as they must.
