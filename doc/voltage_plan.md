# Voltage plan of the sampling channel

## Design

| item | value |
|---|---|
| VC, write reference | 0.70 V |
| VB, bus clamp in hold and read | 0.50 V |
| VR, amplifier reference (testbench) | 0.58 V |
| VH, boost amplitude | 1.00 V, a fixed reference that does not follow VDD (new reference pin VH) |
| write line high | VC + VH = 1.70 V, rising edge of at least 1 ns; the falling (sampling) edge is not constrained |
| read line high | VR + VH = 1.58 V in the study, two steps: VDD first, boost 0.7 ns later; the drawn read driver takes its line to VC in the first step and reaches about VC + VH less its load's share, 1.62 V at typ (doc/channel.md, Read end) |
| write switch Mw | sg13_lv_nmos, W/L = 1.5/0.13 µm |
| read switch Mr | sg13_lv_nmos, W/L = 1.0/0.13 µm in the study; 2.0/0.13 µm drawn in the memory cell, which settles the read within the 3 ns cycle of the drawn drivers at the slow corners |
| Ci, Cf | 100 fF each, one cap_cmim unit of 8.11 x 8.11 µm |
| read cycle of the mismatch testbench | 3 ns |

Written nodes hold VC + VB - Vin = 0.3 to 0.9 V, and during a pass they swing between VC - 0.6 V = 0.1 V and VC + 0.6 V = 1.3 V. The top of that swing is the reason VC stays at 0.70 V. Above 0.72 V a node written at vin_lo would put more than 1.32 V from its drain to the grounded gate of its own write switch.

The boost departs from the plan's VC + VDD. At the fast corners VDD is 1.32 V, so a VC + VDD gate sits exactly at the 1.32 V gate-to-source limit with the node at VC and goes over it whenever the node moves below VC. We first proposed a fixed 1.20 V boost. The design review of that change (doc/design_review.rst, rows 18 to 23) showed that a tracking cell then sees up to 1.46 V across its oxide for a full-scale input edge of 200 ps, so only inputs slower than about 0.6 V/ns would be allowed. That is a 318 MHz full-scale sine against an 800 MHz channel. We took the review's fix: VH = 1.00 V with a wider write switch. The gate then keeps 80 mV of margin for a 200 ps full-scale input edge at every corner, and VH lies below VDD at the slow corners (1.08 V), so it can be regulated from VDD later instead of coming from a pin. The boost capacitors of the write and read drivers (and of the input switch Sin) are charged from VH.

Ci/Cf = 1 puts AOUT at 0.22 to 0.85 V for the full input range, which is inside 0.15 to 0.93 V at VDD = 1.08 V with 70 to 80 mV to spare. The effective gain is about 1.04 from the storage-node parasitics, and the read switch's charge injection shifts every level by 20 to 30 mV downwards, which VR = 0.58 V re-centres. Ci and Cf are the same MIM unit, so the ratio does not move with the cap corner.

The sections below give the study in the order it was run, first at VH = 1.20 V and W = 1.0 µm. The section "Revision at VH = 1.0 V" repeats the runs that the change moves. All figures are schematic-level runs of the single switch (`nsw`) and of the memory cell (`memcell`) in `study/cells.spice`, on the kit's models with no extraction. The storage node carries an extra 2 fF for plate and wiring capacitance. Every command runs from the project root and covers the five corners unless a corner is named.

## On-resistance

`signoff sim signoff/voltage_plan.toml ron --schematic` (deck `study/ron.sp`). Ron·W in kΩ·µm, L = 0.13 µm, body at 0, 10 mV across the channel.

| corner | VC + VDD, W = 1 | W = 2 | W = 4 | W = 2, channel at VC - 0.6 | W = 2, channel at VC + 0.6 | VC + 1.2, W = 2 | read, VR + 1.2, W = 2 |
|---|---|---|---|---|---|---|---|
| typ | 0.83 | 0.78 | 0.73 | 0.45 | 23 | 0.78 | 0.76 |
| slow_cold | 1.12 | 1.01 | 0.93 | 0.41 | 18900 | 0.77 | 0.75 |
| slow_hot | 1.22 | 1.12 | 1.04 | 0.53 | 596 | 0.90 | 0.88 |
| fast_cold | 0.63 | 0.60 | 0.57 | 0.41 | 4.2 | 0.69 | 0.67 |
| fast_hot | 0.77 | 0.73 | 0.70 | 0.53 | 3.3 | 0.82 | 0.81 |

The worst corner for a boosted switch is slow_hot, not slow_cold, because mobility dominates at this drive. Narrow devices are worse per µm (1.22 against 1.04 kΩ·µm from W = 1 to 4 µm). The top of the pass excursion (channel at 1.3 V with the gate at VC + VDD) is effectively off. It is never needed, because a conducting write switch holds its node at VC.

## Cell bandwidth

`signoff sim signoff/voltage_plan.toml cellbw --schematic --at ww=1u,1.2u` (deck `study/cellbw.sp`). AC from an ideal source on INB biased at 0.3, 0.6 and 0.9 V, write gate ideal, -3 dB point of the voltage across Ci, worst bias. The INB bias does not move the figure (spread 0 %), because Ci blocks it from the storage node.

| corner | W = 1.0, VC + 1.2 | W = 1.2, VC + 1.2 | W = 1.0, VC + VDD | W = 1.2, VC + VDD |
|---|---|---|---|---|
| typ | 1.85 GHz | 2.25 GHz | 1.85 GHz | 2.25 GHz |
| slow_cold | 1.66 GHz | 2.04 GHz | 1.26 GHz | 1.55 GHz |
| slow_hot | 1.44 GHz | 1.76 GHz | 1.15 GHz | 1.41 GHz |
| fast_cold | 2.30 GHz | 2.80 GHz | 2.68 GHz | 3.25 GHz |
| fast_hot | 1.95 GHz | 2.37 GHz | 2.21 GHz | 2.68 GHz |

At slow_hot `--corner slow_hot --at ww=0.8u,1u,1.2u,1.5u` gives 1.12, 1.44, 1.76 and 2.25 GHz with the fixed boost. W = 1.0 µm gives 1.44 GHz at the worst corner, which is inside the plan's 1.2 to 1.5 GHz sizing band. The channel bandwidth row (input switch, INB and the k cells of the window) was not simulated here.

## Leakage and droop

`signoff sim signoff/voltage_plan.toml leak --schematic --corner fast_hot` and `--corner slow_hot` (deck `study/leak.sp`). Current leaving a node held at the given level, in pA per µm of a 1 µm switch with its gate at 0 (write switch to VC, read switch to VR). Negative current charges the node.

| node | write, fast_hot | read, fast_hot | write, slow_hot | read, slow_hot |
|---|---|---|---|---|
| 0.10 V | -78 | -68 | -1.03 | -0.89 |
| 0.20 V | -4.9 | -4.1 | -0.032 | -0.025 |
| 0.30 V | -0.17 | -0.11 | 0.024 | 0.025 |
| 0.60 V | 0.69 | 0.69 | 0.073 | 0.073 |
| 0.90 V | 2.41 | 2.41 | 0.20 | 0.20 |
| 1.30 V | 9.6 | | 0.76 | |

Below VC the leakage is subthreshold conduction through the switch. Above about 0.4 V it is junction and gate-induced drain leakage of the node's own drains, which is why both switches leak the same there. A 4 µm device leaks about 1.4 times more per µm in subthreshold than a 1 µm one and the same per µm above 0.4 V.

The top of the hold window sets the droop. At fast_hot the MIM unit is at its bcs value, so the node carries about 94 fF, and the droop over t_hold is about 0.51 mV per µm of summed switch width at 0.9 V:

| summed width on the node | 2 µm | 3 µm | 4 µm | 6 µm |
|---|---|---|---|---|
| droop at fast_hot, 0.9 V | 1.0 mV | 1.5 mV | 2.1 mV | 3.1 mV |

The transient check is `signoff sim signoff/voltage_plan.toml droop --schematic` (deck `study/droop.sp`), with W = 1 + 1 µm, INB at VB, both gates at 0 and a 1 ns step:

| corner | 0.3 V | 0.6 V | 0.9 V |
|---|---|---|---|
| typ | 0.005 mV | 0.035 mV | 0.14 mV |
| slow_cold | 0.000 mV | 0.004 mV | 0.015 mV |
| slow_hot | 0.009 mV | 0.026 mV | 0.070 mV |
| fast_cold | 0.014 mV | 0.080 mV | 0.30 mV |
| fast_hot | -0.060 mV | 0.29 mV | 1.03 mV |

The droop row (at most 2 mV) is met at every corner with 0.97 mV to spare on the schematic.

## Write-pass excursion

`signoff sim signoff/voltage_plan.toml pass --schematic` (deck `study/pass.sp`). A cell written at vin_hi waits at VC - 0.6 V = 0.1 V with the input at vin_lo, against a cell that waits at VC. We assume 100 ns for the rest of a pass (63 intervals at up to 1.5 ns), which is longer than any interval the chain is asked for.

| corner | node at 0.1 V | node at VC | difference |
|---|---|---|---|
| typ | -1.2 µV | 0.3 µV | -1.5 µV |
| slow_hot | -1.7 µV | 0.2 µV | -1.9 µV |
| fast_cold | -0.1 µV | 0.6 µV | -0.7 µV |
| fast_hot | -155 µV | 2.3 µV | -157 µV |

The node at 0.1 V gains charge (145 pA through 2 µm of switch at fast_hot). After the pass both cells hold at 0.3 V and droop alike, so the pattern_disturb figure is about 0.15 mV referred to the input against the specification's 2 mV. The subthreshold leakage grows by a factor of 4 for every 50 mV lower node, which is why VC must not fall below 0.7 V.

## Read settling

`signoff sim signoff/voltage_plan.toml settle --schematic --at tstep=700p` (deck `study/settle.sp`). Charge transfer from Ci into Cf through a 1 µm read switch, ideal amplifier (VCVS, gain 1e4, + input at VR), INB at VB, nodes at 0.3, 0.6 and 0.9 V. Times run from the start of the read line's edge (100 ps per step). Settling is taken from the 0.3 V and 0.9 V cells, because the 0.6 V cell moves only 20 mV. The deck tightens reltol to 1e-6, since 0.01 % lies below ngspice's default.

| corner | 0.1 % | 0.01 % | AOUT range | largest gate to node |
|---|---|---|---|---|
| typ | 1.35 ns | 1.55 ns | 0.222 to 0.844 V | 1.23 V |
| slow_cold | 1.47 ns | 1.68 ns | 0.226 to 0.847 V | 1.31 V |
| slow_hot | 1.57 ns | 1.82 ns | 0.226 to 0.847 V | 1.30 V |
| fast_cold | 1.14 ns | 1.31 ns | 0.216 to 0.841 V | 1.20 V |
| fast_hot | 1.16 ns | 1.39 ns | 0.216 to 0.842 V | 1.20 V |

The charge settles to 0.01 % within 1.9 ns of the read edge at every corner, so a read cycle of 2.5 ns (reset release, edge, settling, sample) is enough for the mismatch testbench. The single-step VR + VDD cells that the same deck prints settle faster (0.01 % in 1.31 ns at slow_cold), but their gate reaches 1.49 V above a node at 0.3 V at the fast corners.

## Device stress

`signoff sim signoff/voltage_plan.toml stress --schematic` with `--at trise=300p,600p,1n`, `--at tstep=500p,800p` and `--at tedge=200p,500p,1n` (deck `study/stress.sp`). The write line rises onto a node left at VC - 0.6 V, then the cell tracks a full-scale rise and fall of INB with a linear edge of tedge. The figure is the largest gate-to-node voltage of the write switch.

| write line | condition | typ | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|---|
| VC + VDD | static, node at VC | 1.20 | 1.08 | 1.08 | 1.32 | 1.32 |
| VC + VDD | turn-on, 1 ns edge | 1.23 | 1.18 | 1.18 | 1.33 | 1.33 |
| VC + VDD | tracking, 1 ns input edge | 1.25 | 1.15 | 1.16 | 1.35 | 1.36 |
| VC + 1.2 | turn-on, 100 ps edge | 1.61 | 1.64 | 1.66 | 1.57 | 1.59 |
| VC + 1.2 | turn-on, 600 ps edge | 1.29 | 1.33 | 1.34 | 1.26 | 1.27 |
| VC + 1.2 | turn-on, 1 ns edge | 1.23 | 1.26 | 1.26 | 1.22 | 1.22 |
| VC + 1.2 | turn-on, two steps 0.5 ns apart | 1.32 | 1.43 | 1.42 | 1.24 | 1.24 |
| VC + 1.2 | tracking, 200 ps input edge | 1.41 | 1.43 | 1.46 | 1.38 | 1.40 |
| VC + 1.2 | tracking, 500 ps input edge | 1.29 | 1.30 | 1.32 | 1.28 | 1.29 |
| VC + 1.2 | tracking, 1 ns input edge | 1.25 | 1.25 | 1.26 | 1.24 | 1.25 |

With VC + VDD the rule fails at both fast corners for any edge we tried. With VC + 1.2 V it holds at every corner if the write line rises over at least 1 ns and the full-scale input slope at INB stays below about 0.6 V/ns. Two consequences follow:
- The write window must cover the 1 ns rise and the settling, about 1.8 ns at slow_hot, so k must be at least 4 at 0.5 ns intervals. The falling (sampling) edge is not affected.
- Steeper inputs (a full-scale step faster than 1 ns at INB) put up to 1.46 V across the oxide of the tracking cells. The pattern_disturb testbench must therefore step its input with an edge of at least 1 ns, and the datasheet must state the slope limit.

The two-step drive does not help the write switch at the slow corners, because a VDD gate lifts a node at 0.1 V only to about 0.45 V. For the read switch it does, since RDB pulls the node to VR within the first step. The remaining classes are far from their limits: drain to source is at most 0.6 V (write) and 0.72 V (read), diffusion to body at most 1.3 V, and both gates are at 0 whenever their channels are off.

## Revision at VH = 1.0 V

These runs repeat the study at the chosen plan (VH = 1.0 V, write switch 1.5 µm, read switch 1.0 µm).

`signoff sim signoff/voltage_plan.toml cellbw --schematic --at vh=1.0 --at ww=1.5u`, `droop --schematic --at ww=1.5u`, `settle --schematic --at vh=1.0 --at tstep=700p` and `stress --schematic --at vh=1.0 --at ww=1.5u --at tedge=200p,1n --at trise=100p,1n`:

| corner | cell pole | droop at 0.9 V (2.5 µm on the node) | read settling to 0.01 % | gate to node, 200 ps input edge | gate to node, write rise 100 ps / 1 ns |
|---|---|---|---|---|---|
| typ | 1.94 GHz | 0.17 mV | 1.56 ns | 1.19 V | 1.39 / 1.04 V |
| slow_cold | 1.57 GHz | 0.02 mV | 2.35 ns | 1.22 V | 1.43 / 1.07 V |
| slow_hot | 1.49 GHz | 0.09 mV | 2.40 ns | 1.24 V | 1.44 / 1.07 V |
| fast_cold | 2.47 GHz | 0.37 mV | 1.54 ns | 1.16 V | 1.35 / 1.02 V |
| fast_hot | 2.25 GHz | 1.27 mV | 1.96 ns | 1.17 V | 1.36 / 1.02 V |

The settling column is the worst of the three nodes of the two-step read drive. The read line with VH = 1.0 V puts at most 1.14 V from gate to node. Read settling takes up to 2.40 ns from the read edge, so the mismatch testbench reads in 3 ns cycles rather than 2.5 ns. The write line must still rise over about 1 ns, because a 100 ps rise onto a node left at 0.1 V reaches 1.44 V. A full-scale input edge of 200 ps stays at or below 1.24 V, so the channel needs no input slope limit. The droop at fast_hot grows to 1.27 mV with 2.5 µm of switch on the node, inside the cell's 1.5 mV target.

The extracted memory cell (`signoff run signoff/sca_cell.toml`) gives a tracking bandwidth of 1401 MHz at slow_hot (2281 MHz at fast_cold) and a droop of 0.81 mV at ff and 85 °C. The extracted droop is lower than the schematic figure. The two testbenches differ: the cell testbench writes its node through the switch, so the node holds about 0.88 V after the pedestal rather than the 0.90 V that the study sets with .ic, and the extracted netlist carries the drawn parasitics. We have not run the two causes apart.

## Targets for the memory cell

| row | figure | target | schematic |
|---|---|---|---|
| tracking bandwidth | -3 dB of the voltage across Ci, ideal source on INB at 0.3, 0.6 and 0.9 V, write gate at VC + VH from an ideal source, worst over corners and bias | at least 1.3 GHz | 1.49 GHz at slow_hot |
| droop | change over t_hold of the voltage across Ci, INB at VB, both gates at 0, nodes at 0.3, 0.6 and 0.9 V, at 85 °C, worst | at most 1.5 mV | 1.27 mV at fast_hot |

The channel's bandwidth is roughly the cell pole in cascade with the pole of the 50 Ω source, the input switch and INB. With a 1.3 GHz cell, that second pole must be at least 1.25 GHz for the channel to reach 0.9 GHz, which keeps 12 % over the specification's 800 MHz. The 0.14 GHz between the schematic and the target is left for the extracted storage-node capacitance and the wiring resistance of the cell.

The channel droop is the cell droop plus what the channel adds on the storage node (extracted diffusion, coupling from the chain and the clamp). A cell target of 1.5 mV leaves 0.5 mV of the specification's 2 mV for that, and it caps the summed switch width on a node at about 3 µm.

## Sizing equations

`icetap/sizing.py` holds the threshold with body effect, the triode on-resistance, the cell pole and kT/C in sympy. The oxide capacitance and the body factor come from toxo and nsubo of the PSP card. The PSP card has no threshold voltage or effective mobility, so both are fitted to the gate-drive sweep of `study/ron.sp` at typ (0.514 V and 0.0166 m²/Vs). `tests/test_sizing.py` compares the predicted cell pole at typ (W = 1 µm, 104 fF) with `signoff sim signoff/voltage_plan.toml cellbw --schematic --corner typ`. The prediction is 1.95 GHz against 1.85 GHz simulated, within the test's 25 % tolerance, and the doubled prediction fails it. kT/C for 100 fF at 85 °C is 222 µV.

### Pedestal

The write switch opens with both of its terminals at VC, so we take the pedestal from "Development of Fast Sampling Transient Recorders with Custom ASICs", section 3.3.2, eqs. 3.2 and 3.3. The injection term is the channel charge under a gate that falls at a finite slew U (the erf form), and the feedthrough term is the overlap's share of the gate's fall from VC + VT to 0. The thesis's V_pwi is negative for an NMOS switch. The pedestal bench prints the change of v(inb) - v(x), which is -V_pwi. The bench opens its window when W has fallen to 95 % of its high level, so `storage_plate_pedestal` subtracts the error that the switch has built up by then (Appendix B, eq. B.7).

`return_path_pedestal` gives the thesis's worked example (-130 mV, of which -80 mV injection and -50 mV feedthrough) from Tables A.1 and A.2 to within 1 mV. Section 3.3.2 does not state the write line's levels, so the test takes V_H = 5 V and V_L = 0 from the 5 V swing of U = 5 V/300 ps, and V_T = 0.72 V from Table A.1 without body effect. `cell_gain` and `cell_offset` hold eqs. 3.10 and 3.11, which reduce to eqs. 3.12 and 3.13 by default, and they give the thesis's 0.979 and 141 mV.

For our cell the threshold is the fitted VT0 with body effect at VC (0.553 V), and the mobility is the fitted 0.0166 m²/Vs. The overlap and the gate-to-channel capacitance follow the PSP geometry of the card rather than the drawn gate. The overlap is lov on the CV width plus the outer fringe cfrw, and the channel length for charge is L - 2 lap + dlq. The extractor writes pre_layout=0, which makes lov 20.4 nm and the channel length 37 nm. C_pi and the wiring terms come from `build/extracted/sca_cell.spice` (`signoff extract signoff/sca_write.toml sca_cell`).

| extracted cell at typ | value |
|---|---|
| C_i, MIM unit and wiring from X to INB | 100.7 fF |
| C_pi, wiring from X to VSS, VC and RDB (1.92 fF) and the two diffusions on X (0.82 fF) | 2.73 fF |
| C_w, overlap (0.48 fF), outer fringe (0.30 fF) and wiring from X to W (0.02 fF) | 0.79 fF |
| C_o, gate to channel | 0.87 fF |
| C_tot, eq. 3.3 | 104.7 fF |
| injection, 3.79 mV from eq. 3.2 less 0.89 mV before the window | 2.91 mV |
| feedthrough | 9.48 mV |
| predicted pedestal | 12.39 mV |
| pedestal_mid_mv of the bench | 11.41 mV |

The bench figure, the write line's high level (1.617 V) and its falling slew (5.19 V/ns) come from `signoff sim signoff/sca_write.toml pedestal --corner typ --samples 0 --at levels=1`. The prediction comes from `.venv/bin/python -c "from icetap import sizing; print(sizing.storage_plate_pedestal(1.6166, 5.188e9, 'build/extracted/sca_cell.spice'))"`. It is 1.09 times the bench figure. `tests/test_sizing.py` holds it to a factor of 1.5, and its doubled, halved and sign-flipped counter-cases fall outside that factor.

If the write switch sat between the input and the storage plate (the thesis's Figure 2.3(a)), the pedestal would follow the input. We predict that case with eq. 2.5 of section 2.5.2, with the erf injection of Appendix B in place of its alpha term, because our gate falls neither fast nor slow (erf argument about 0.6). The threshold and the overdrive are taken at V_in. The injection falls and the feedthrough rises with V_in, so the two mostly cancel. `study/input_plate.sp` holds seven such cells at schematic level (input through rsource + 150 Ω, read switch drain on X) next to seven `memcell` instances with the switch on the storage-node plate. Both are driven by a linear ramp with the typ bench's high level and slew.

| input | 0.3 V | 0.4 V | 0.5 V | 0.6 V | 0.7 V | 0.8 V | 0.9 V | spread |
|---|---|---|---|---|---|---|---|---|
| predicted, mV | 14.94 | 15.55 | 15.97 | 16.16 | 16.11 | 15.80 | 15.29 | 1.22 |
| study at typ, mV | 15.99 | 16.36 | 16.50 | 16.42 | 16.12 | 15.65 | 15.08 | 1.42 |

The predicted spread comes from `sizing.input_plate_spread(1.617, 5.19e9)` and is 0.86 times the study's. The study at every corner, `signoff sim signoff/voltage_plan.toml input_plate --schematic --samples 0`, keeps the typ ramp:

| corner | input plate, spread | storage-node plate, pedestal | storage-node plate, spread |
|---|---|---|---|
| typ | 1.42 mV | 14.29 mV | 0.05 µV |
| slow_cold | 1.74 mV | 12.87 mV | 0.01 µV |
| slow_hot | 1.47 mV | 12.67 mV | 0.01 µV |
| fast_cold | 1.36 mV | 16.34 mV | 0.04 µV |
| fast_hot | 1.06 mV | 15.96 mV | 0.07 µV |

The schematic cell on the storage-node plate has no spread of its own. Its predicted pedestal at typ is 16.1 mV against 14.3 mV in the study. The extracted bench at seven levels (`signoff sim signoff/sca_write.toml pedestal --corner typ --samples 0`) gives a spread of 0.74 mV for the middle cell, 1.22 mV for the first and 0.01 mV for the last. That spread comes from the cells written after the probed one. Each starts at the cleared level VR + vin - VB and is pulled to VC when its write line rises, which kicks INB by an amount set by the input while the probed switch opens. The same deck with every node starting at VC (the typ run's `run.sp` with x_start = vc, run directly in ngspice) gives 11.43 mV at every level and a spread under 0.1 µV.

The model leaves out the depletion of the overlap region while the gate is below the node, the quantum-mechanical correction of the channel charge, the 200 Ω in series with the input-plate switch and the read switch's gate coupling.

## Not covered

- The channel bandwidth row needs the input switch and INB, which do not exist yet.
- Everything in the study is schematic-level. Only the two cell rows above were run on the extracted cell.
- The study did not sweep VH. The review found the read two-step drive reaching 1.36 V with VH 5 % high at 1.2 V. The drawn drivers at VH 0.95 and 1.05 V are in doc/signoff_notes.md (Read end): no new stress excursion, but a read that no longer settles within 3 ns at the slow corners at VH 0.95 V.
- The cascoded pull-downs of the boosted lines were not simulated here. The review showed 1.48 to 1.71 V across the top device at the slow corners for a directly cascoded 1.9 V line. The drawn write driver takes the line down through its boost capacitor first (doc/channel.md, write chain). In the `signoff/sca_chain.toml` runs its cascode carries at most 0.86 V from drain to source (slow_cold); its gate oxide sees 1.33 V at the fast corners, from the same edge overshoot as the logic (design review row 29).
- The stress figures use ideal linear gate and input edges. The drawn write driver is judged by the device stress check on the chain testbench, and the drawn read drivers on the read testbench (doc/signoff_notes.md).
- The study ran no mismatch. The read testbench on the extracted 16-cell row does (`signoff/sca_read.toml`, doc/signoff_notes.md).
