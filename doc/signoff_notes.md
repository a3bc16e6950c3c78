# Sign-off notes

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

The 64-cell run and a run on a 2-core machine have not been made yet.

## Write chain, signoff/sca_chain.toml

`signoff run signoff/sca_chain.toml` on this 8-core machine took 6 min 18 s, of which the
spec check (five corners, ten mismatch samples at typ) took 376 s and the mirror fault about
3 min more when it runs (a figure from the run before, 191 s). The user time of the whole
run was 45 core-minutes, so a 2-core machine needs about 25 minutes for it. We have not run
it on a 2-core machine. One run of `benches/chain.sp` (extraction included, both bias ends)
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
| oxide stress, largest | at most 1.32 V | 1.327 | 1.295 | 1.294 | 1.447 | 1.431 |
| channel stress, largest | at most 1.32 V | 1.325 | 1.240 | 1.206 | 1.443 | 1.426 |
| junction stress, largest | at most 2.64 V | 1.626 | 1.603 | 1.623 | 1.630 | 1.650 |

The interval_centred target (0.35 to 0.45 ns at the slow corners) is missed by 8 and 32 ps.
The largest write-switch gate-to-node voltage, read from the same runs' `stress.raw`, is 0.95 V
at fast_hot for the cells whose node starts at 0.1 V, so the fast rise keeps the write switch
well inside the stress rule. With mismatch (ten samples at typ) the interval at istarve_min
ranges from 1.018 to 1.293 ns and DTNL from 3.4 to 11.1 % against the 3 % stretch row.
