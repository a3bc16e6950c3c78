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
