# Sampling channel

The channel follows the plan: N memory cells on the input bus INB, written one after the
other by a starved delay chain and read by charge transfer into Cf with INB clamped to VB.
Only the memory cell is drawn so far. This note holds what the cell and the voltage plan fix
for the parts that follow, so that each is built to it.

## Memory cell

`sca_cell` holds Ci (one `cap_cmim` unit, 100 fF by default), the write switch Mw from the
storage node X to VC and the read switch Mr from X to RDB. X is the TopMetal1 plate of the
MIM, so the Metal5 plate on INB lies between X and all wiring below it. INB runs across the
cell on Metal5, and VC and RDB on Metal2, so cells placed side by side join these nets by
abutment. The substrate tie runs along the top edge on Metal1 (VSS).

| port | layer | function |
|---|---|---|
| INB | Metal5 | input bus, bottom plate of Ci |
| X | TopMetal1 | storage node, top plate of Ci, labelled for probes |
| VC | Metal2 | write reference |
| RDB | Metal2 | read bus |
| W | Metal1 | write gate, driven to VC + VH |
| R | Metal1 | read gate, boosted by the read driver |
| VSS | Metal1 | substrate tie |

| device | size |
|---|---|
| Mw | sg13_lv_nmos, W/L = 1.5/0.13 µm |
| Mr | sg13_lv_nmos, W/L = 1.0/0.13 µm |
| Ci | 8.11 x 8.11 µm MIM |

The cell measures 9.37 x 12.54 µm (117.5 µm², `signoff run signoff/sca_cell.toml`). Its sign-off (`signoff/sca_cell.toml`) gives a
tracking bandwidth of 1401 MHz at slow_hot and a droop of 0.81 mV over t_hold at ff and 85 °C.

## Rules for the parts not built yet

- **Boost reference.** Every boosted node (write lines, read lines and the gate of Sin) is
  charged from the reference VH = 1.0 V, which does not follow VDD. VH is a reference pin
  of the channel until a regulator from VDD replaces it.
- **Write line.** The write line rises to VC + VH over at least 1 ns. Its falling edge,
  which takes the sample, has no such limit. The write window is therefore at least 4
  intervals at 0.5 ns.
- **Boosted line pull-down.** A boosted line is taken down through its boost capacitor
  first, and its cascoded pull-down pair conducts only below about 1.2 V, so that no
  device sees more than 1.32 V from drain to source at the slow corners.
- **Armed wait.** Sin's boost is refreshed while SIN_EN is high, so the wait between
  SIN_EN and WSTART has no bound. Without refresh a 1 pF boost capacitor loses 100 mV in
  25 µs at fast_hot.
- **Clear before each pass.** Every cell is cleared before a pass (SBUS_EN, RST and every R
  asserted, then released before SIN_EN rises). Without it the old contents of the cells
  being switched on move a tracking cell's sample by up to 9.1 mV.
- **Read cycle.** The mismatch testbench reads in cycles of 3 ns, because the two-step read
  drive settles to 0.01 % within 2.4 ns of its edge.

The figures behind these rules are in `doc/voltage_plan.md` and `doc/design_review.rst`
(rows 16 to 23).
