# Lean write drive

The chain stage of the first chain held 46 MOS devices, most of them in a write driver whose
boost capacitor lost most of its charge to the line (1.60 to 1.65 V high) and whose 1 um
bottom-plate pull-up gave a rise of about 1 ns. This study picks the stage that replaces it:
at most 25 devices with the boost capacitor, a write line at VC + VH less 20 mV or better,
10 to 90 % edges within 0.3 ns, and every device inside the stress rule.

The schematics are in `study/write_drive.spice` and the bench in `study/write_drive.sp`
(`signoff sim signoff/voltage_plan.toml write_drive --schematic`, one run a corner). The bench
drives four stages from a 1.5 ns pulse through two starved inverters at istarve_max. Each
write line carries 60 um of Metal2 (two 25 ohm, 5 fF sections) and a memory cell's 1.5 um
write switch whose storage node starts at VR + vin_lo - VB less 36 mV, its drift over t_arm.
Stages 1 and 2 are measured. A line's high level is taken midway between its half-swing
crossings.

## Drive

Every candidate has the same driver around a boost capacitor between a top plate T and a
bottom plate B.

- While the stage is idle, T sits at VC through a 0.5 um PMOS whose gate is W and whose well
  is T, B is at 0 and W is held at 0 by a cascoded pull-down (cascode gate at VDD).
- When the stage's middle node A falls, S = NOT A rises and BN = NOT S falls. BN opens the
  pull-down, and S pulls the gate G of the PMOS MT (well on T) to B, so T shares its charge
  with W. Then B rises from 0 to VH through a 60 um PMOS from VH and lifts T and W together.
- G follows B through an NMOS while S is high, so MT never sees more than about VC across its
  oxide.
- When A rises, S falls, BN rises and B falls through a 30 um NMOS, taking T and W back to
  about VC through the capacitor. MDB = NOT B then closes the pull-down, which needs BN high
  too, and an NMOS from VDD gated by MDB takes G back up.

The level is VC + VH less the charge that T and W share with their own capacitance, about
VH (C_T + C_W) / C_boost. With about 25 fF on T and W together, 20 mV asks for a capacitor
near 1.2 pF of effective capacitance, and the capacitor and its bottom-plate driver set the
stage's area.

An NMOS follower from VDD on W, gated by S, would lift W before T joins it. In the study's
first runs it held 1.49 V gate to source at slow_cold for longer than 100 ps, because S falls
two gates before B, and with a capacitor this large T lifts W by itself, so it was dropped.

## Candidates

| candidate | boost capacitor | MOS | high level (V) | rise (ps) | fall (ps) |
|---|---|---|---|---|---|
| N | NMOS, gate on T, diffusions on B, 240 um x 1 um | 24 | 1.676 to 1.677 | 238 to 287 | 80 to 200 |
| P | PMOS, gate on B, diffusions and well on T, 240 um x 1 um | 24 | 1.683 to 1.685 | 226 to 246 | 76 to 174 |
| Q | P with a 6 um NMOS gate on DOUT, S's inverter 2/4 um, and the well on T | 25 | 1.663 to 1.666 | 235 to 246 | 75 to 174 |
| R | Q with an NMOS capacitor as N, 360 um x 1 um, B's pull-up and the MDB inverter on VH | 25 | 1.677 to 1.679 | 244 to 284 | 100 to 194 |

Figures are the range over the five corners at nominal VH. N and P ran side by side in the
bench's first committed version, Q and R each as the bench's stage in later versions.

The MOS models carry no well, and neither does the extraction, so a well on T is added to
the schematic as a junction of the kit's NWell-to-substrate capacitance (`nwell_junction`).
The design review found it (`doc/design_review.rst`, row 50). Q's capacitor sits in a well of
7.6 um by 56 um on T, as drawn in the first layout of the stage, and loses about 20 mV to it,
most of it through the well's sidewall. Without it Q gave 1.683 to 1.686 V. N's and R's
capacitor has its gate on T and needs no well, so T carries only the small well of MT and MCH
(3 um by 8 um in the study). An NMOS capacitor gives less charge per area than the PMOS: it
sits at about 0.7 V of gate drive over a channel at VH, with 1 V of body bias, so it is only
weakly inverted at the top of the boost. From 360 to 480 um its level rose by 3 mV only and
its rise passed 300 ps at the slow corners, and 240 um with a MIM capacitor of 23 um by 23 um
in parallel gave the same level as 360 um alone.

R is the chosen stage. S's inverter loads A and not DOUT, so in P a pulse's leading and
trailing edges see different loads at the two nodes and its width changes from stage to stage
by the difference of the PMOS and NMOS starving currents. The dummy gate on DOUT matches the
load, and the larger inverter shortens the loop from the tap stage's A to the head's latch,
which sets the window. In schematic runs of eight stages with the head, taken outside the
repository's benches, a tap at stage 0 gave a pulse that died at fast_cold and istarve_min
because the starved inverters did not finish their swing within it, so the head takes its tap
from stage 1. The head's latch now drives the chain through one starved inverter instead of a
buffer and two. The window and the intervals are judged on the extracted chain.

## Figures of R

| corner | high (V) | peak (V) | rise (ps) | fall (ps) |
|---|---|---|---|---|
| typ | 1.6784 | 1.697 | 254 | 134 |
| slow_cold | 1.6786 | 1.704 | 272 | 190 |
| slow_hot | 1.6773 | 1.696 | 284 | 194 |
| fast_cold | 1.6794 | 1.697 | 244 | 100 |
| fast_hot | 1.6778 | 1.690 | 245 | 108 |

The level misses VC + VH less 20 mV by up to 2.7 mV. The peak is a bump of B through the
gate-drain capacitance of its 60 um driver as BN rises, which lifts T and W for a few tens of
picoseconds before the NMOS takes B down. A first version of R, with B's pull-up well and the
MDB inverter on VDD and a 2 um pull-down, gave 1.6786 to 1.6801 V; there MD2 held 1.3267 to
1.3297 V gate to drain at the fast corners, its gate lifted past VDD by B's rise through the
MDB inverter, which running that inverter from VH removed. A 1.5 um MT with a 2 um PMOS in
the MDB inverter lowered the level by up to 1.2 mV and slowed the rise to 303 ps.

At VH 0.95 and 1.05 V (`--at vh=0.95,1.05`) the level is 1.628 to 1.630 V and 1.726 to
1.729 V, so it follows VH one for one, and the rise is 266 to 307 ps and 217 to 270 ps.

Stress, held longer than 100 ps, is at most 1.211 V on oxide and 1.204 V on channel at typ
and the slow corners at nominal VH, and at most 1.122 V on channel at slow_cold and VH
1.05 V. At the fast corners it is 1.3221 to 1.3227 V on oxide and channel at every VH, held by
the starved inverters, whose output nodes sit a few millivolts past the rail after an edge
because a starved device restores them slowly: the fixture's two, and without them stage 0's
first inverter at 1.3221 to 1.3227 V (the check run on the same folders with the fixture's
devices left out). Peaks are at most 1.387 V, on the starved inverters' switches.

Each rising line draws 0.155 to 0.176 pC from VH in peaks of 1.6 to 3.2 mA (design review
row 55), so the channel needs its own decoupling on VH.

## Layout and the extracted chain

`prims.chain_stage` draws R as one column 9.035 um wide and 178.2 um tall (1,610 um2 by
signoff's area of the test cell `test_chain_stage`), against the 560 um2 aimed at. MCB is
drawn as 5 gates of 72 um by 1 um running up the column beside one substrate tie strip, about
75 um of the height; MT and MCH sit in a well of 2.9 by 2.6 um on T. The drivers are drawn
with few, tall fingers (MBP 5 of 12 um, MBN 3 of 10 um, MIP 2 of 8 um, MIN and MDUM one
each), so the extracted stage holds 36 MOS instances for its 25 devices, and the eight-stage
chain 342, down from 870 with the 43-gate MCB. B's pull-up and the MDB
inverter have their wells on VH. The first layout of the column, with Q's capacitor in a well
on T of 7.6 um by 56 um, was 133 um tall.

On the extracted eight-stage chain the starved inverters needed more drive than the
schematic's. With switches of 1.5 and 3 um the interval at istarve_max was 0.52 ns at
slow_hot, and with the first stage layout, whose MDB riser ran the column's length beside
DOUT and VBP (16 fF from MDB to DOUT), the pulse died after stage 4 at istarve_min at four
corners. The chain now uses switches of 3 and 6 um, starving devices of 8 and 16 um, a TAP
inverter of 4 and 8 um with a 12 um dummy gate on DOUT, and a mirror ratio of 20. Its rows
and figures are in `doc/signoff_notes.md` (Write chain). The write line reaches 1.677 to
1.678 V there, within 2 mV of the schematic. The extraction puts 32.6 fF from each T to VSS
(43 fF with the 43-gate drawing, when the line reached 1.670 to 1.672 V); where on T it lies
was not examined.
