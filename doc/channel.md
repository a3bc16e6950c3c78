# Sampling channel

The channel follows the plan: N memory cells on the input bus INB, written one after the
other by a starved delay chain and read by charge transfer into Cf with INB clamped to VB.
The memory cell, an eight-stage write chain, the capacitor row with its read end and the
input switch are drawn so far. This note holds what they
and the voltage plan fix for the parts that follow, so that each is built to it.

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
| Mr | sg13_lv_nmos, W/L = 2.0/0.13 µm |
| Ci | 8.11 x 8.11 µm MIM |

The cell measures 9.37 x 13.13 µm (123.0 µm², `signoff run signoff/sca_cell.toml`). Its sign-off (`signoff/sca_cell.toml`) gives a
tracking bandwidth of 1392 MHz at slow_hot and a droop of 1.11 mV over t_hold at ff and 85 °C.
The read switch is 2 µm wide so that the read settles within the 3 ns cycle of the read
testbench at the slow corners (section Read end); with 1 µm the cell measured 9.37 x 12.54 µm,
1401 MHz and 0.81 mV.

## Write chain

`sca_chain8` is the short chain that the interval rows are signed off on
(`signoff/sca_chain.toml`). It holds the bias mirror, the head, eight stages and a WEND buffer
behind the last stage. The stages sit side by side at the memory cell's pitch of 9.37 um, so
each write line leaves its stage at the top edge straight towards its cell, and every line
has the same length. `sca.chain(stages)` takes the stage count apart from a channel's cell
count, so that a channel can run its k - 1 dummy stages past the last cell.

| port | function |
|---|---|
| WSTART | its rising edge launches one write pulse, however long WSTART then stays high; it must stay high until the run latch has set (at most 0.61 ns on the extracted chain) and be low again before the next pass |
| WEND | the pulse leaving the last stage |
| W0 to W7 | write lines, one per stage, high at VC + VH less about 22 mV |
| ISTARVE | starve bias, 2.5 to 20 uA sunk into the block; it is the NMOS mirror's gate line |
| VC, VH | write reference and boost reference |
| VDD, VSS | supply and ground |

**Stage.** `prims.chain_stage` is one column 9.04 um wide with 25 MOS devices, boost
capacitor included. Two current-starved inverters carry the pulse from DIN through the middle
node A to DOUT, so each edge of the pulse sees one rising and one falling transition per
stage. Both rails are starved: the mirror sinks ISTARVE in an NMOS diode whose gate line
starves the pull-downs, and a 1:1 leg feeds a PMOS diode whose gate line VBP starves the
pull-ups. A drives the write driver through the inverter whose output is the stage's TAP, and
a dummy gate on DOUT matches that load, so a pulse keeps its width along the chain.

**Write driver.** The boost capacitor MCB is an NMOS of 360 um by 1 um with its gate on the
top plate T and its diffusions on the bottom plate B, so its channel is inverted at rest and
after the boost alike, its oxide sees only about VC, and T carries no well of its own but the
small one of MT and MCH. A PMOS capacitor in a well on T gives more charge per area, but its
well's junction to the substrate costs the line about 20 mV (`doc/write_drive.md`). While the stage is idle, T
sits at VC through a 0.5 um PMOS whose gate is W and whose well is T, B is at 0, and W is held
at 0 by a cascoded NMOS pull-down whose cascode gate is at VDD. When A falls, TAP rises and
pulls the gate G of the PMOS MT to B, so MT joins T to W; BN = NOT TAP opens the pull-down, and
B rises from 0 to VH through a 60 um PMOS from VH and lifts T and W together. G follows B
while TAP is high, so MT's oxide sees only about VC. When A rises, B falls through a 30 um
NMOS and takes T and W back to about VC through the capacitor, and only then MDB, B inverted
by an inverter that runs from VH, closes the pull-down (which needs BN high too) and lifts G
through an NMOS from VDD. So no single device carries the boosted swing. B's pull-up and the
MDB inverter have their wells on VH, so that VH coming up before VDD forward-biases no
junction into VDD. The choice of this drive and its candidates are in
`doc/write_drive.md`.

**Head.** The run latch (run = NOR(TAP, runb)) holds the pulse that enters stage 0, through
an inverter and one starved inverter that shapes its edges like a stage's. It is set while
WSTART and arm are both high. arm is a second latch that falls as soon as run rises and is set
again only while WSTART is low, so one rising edge sets the run latch once, however long
WSTART stays high, and nothing in the setting is timed against the chain. The set term is a
gate of its own, so the latch clears, and the window ends, alike whether WSTART is still high
or has fallen. On the extracted chain one edge gave exactly one pulse on every write line and
on WEND at every corner, at nine biases from 2.5 to 20 uA (`doc/signoff_notes.md`, Write
chain). A long, weak NMOS leaks the latch output to ground, so the latch comes up cleared and
the chain idle. The TAP of stage 1 clears the latch, so each write line is high for 2.5 to
2.9 intervals at istarve_max on the extracted chain. WSTART must stay high until run has
risen, which took at most 0.61 ns from its edge on the extracted chain (slow_hot); shorter
WSTART pulses were not simulated. WSTART may fall at any time after that and must be low
again before the next pass. After a pass each stage's T is a few millivolts under VC and comes
back within about 100 ns, so passes must be at least 100 ns apart (design review row 56).

| node | logic |
|---|---|
| r | NOT WSTART |
| arm | NOR(run, armb) |
| armb | NOR(r, arm) |
| set | NOR(r, armb), that is WSTART AND arm |
| runb | NOR(set, run) |
| run | NOR(TAP of stage 1, runb) |

Sizes and the mirror ratio are chosen on the extracted chain, where wiring is a large part of
each chain node's load; the schematic runs the same chain faster, so the mirror ratio must be
chosen again whenever the stage layout changes. The window is set the same way by TAP's
pull-down of the run latch (1.6 um) together with the head's wiring, so it must be chosen
again whenever the head's layout changes.

## Capacitor row

`sca.row` tiles memory cells side by side on one INB plate, with a tied dummy MIM unit at
each end and a closed ptap guard ring around everything (`icetap build row --cells N`). The
tiler (`icetap/tile.py`) places each cell by its footprint and joins INB (Metal5), RDB
(Metal2) and the VSS tie (Metal1) with one strap each. The dummy is the same MIM unit with
both plates tied through one via stack to the VSS tie. Its Metal5 plate keeps the 0.24 µm
wide-line space from the first cell's INB plate, so the dummy's MIM sits 0.24 µm further
out than the cell pitch would put it. VC runs on a Metal4 bus over the switches, about 2 µm
wide, and each cell's Metal2 VC rail is tapped left of its read-gate stub through Via2 and
Via3. The rails stop short of the cell edges, so the bus alone carries VC from cell to cell.
The ring is on VSS and sits 1 µm outside the row's footprint. The read end of the next
section sits between the last cell and the right dummy (Cf), right of the right dummy (the
switches) and under the ring (the drivers). INB, VC, RDB, AOUT, VB, VH, VDD and VSS, every W
and R, RST, SBUS_EN and the storage nodes of the first, middle and last cells (X0, X8 and X15
at 16 cells) are labelled.

| cells | size | area | largest cell file |
|---|---|---|---|
| 16 | 206.9 x 127.5 µm | 26369 µm² | 8.1 KB |
| 64 | 653.8 x 127.5 µm | 83328 µm² | 21.5 KB |

The read drivers take most of it: 16 drivers of 9.04 x 89.2 µm against a memory cell of
9.37 x 13.1 µm. Each cell's read-gate stub, its VC tap and each driver's five supply vias are
one small cell each, placed once per cell, so that the row's own cell file stays under 50 KB
at 64 cells. The row's own layout rules (`icetap check --layout-only`) look for a tied dummy
at both ends and a closed ring around the MIM units and the storage-node devices, because
extraction cannot show either.

## Write path and pedestal

`signoff/sca_write.toml` signs off the memory cell with its real write driver. Eight
extracted cells share one input bus and are written by the extracted eight-stage chain, so
cells 0, 4 and 7 stand for the first, middle and last cell of a channel. The write switch
opens with both terminals at VC, so its own pedestal (about 10 to 13 mV, the node pulled
down) does not follow the input. What does follow the input is the kick of the cells written
after a cell. They start at their cleared level VR + vin - VB and are pulled to VC while the
cell's switch opens. With a 150 Ω stand-in for Sin and INB the spread over the input range
is 0.92 to 2.76 mV over the five corners, over the specification's 2 mV at fast_cold and
fast_hot (design review row 57), and the cell-to-cell standard deviation of the pedestal is
under 0.09 mV. `doc/signoff_notes.md` holds the figures.

## Read end

The read-out half of plan step 4. The row gains the feedback capacitor, the two switches of
the read-out and one bootstrapped read-line driver under each cell, and reads on the
extracted 16-cell row through `benches/read.sp` with the ideal amplifier of the testbench.

| port | direction | what it is |
|---|---|---|
| AOUT | inout | Cf's Metal5 plate and Trst's drain, for the amplifier's output |
| RDB | inout | read bus: every read switch, Cf's TopMetal1 plate and Trst's source, for the amplifier's - input |
| VB | in | input-bus level of the hold, through Sbus to INB |
| VH | in | boost reference, 1.0 V, of every read driver (as of the write drivers) |
| VDD | in | logic supply of the read drivers |
| RST | in | 1.2 V logic, high closes Trst |
| SBUS_EN | in | 1.2 V logic, high closes Sbus |
| R0 to R(N-1) | in | 1.2 V logic read selects, one driver each |

| device | drawn | in the row |
|---|---|---|
| Cf | one MIM unit drawn like Ci, 8.11 x 8.11 µm (100 fF), TopMetal1 plate to RDB through the cell's plate stack, Metal5 plate on AOUT | between the last cell and the right dummy, inside the ring |
| Trst | NMOS, 2 fingers of 4 µm by 0.13 µm, AOUT to RDB, gate GR | switch cell right of the right dummy, inside the ring |
| Sbus | NMOS, 2 fingers of 4 µm by 0.13 µm, INB to VB, gate GS | the same switch cell |
| read driver | `prims.read_driver`: 27 devices, 12 µm x 2 µm boost capacitor in two fingers | one under each cell, L up to the cell's R pad |
| switch drivers | the same drawing with a 10 µm boost capacitor and output devices and T recharge 6 times as wide (`SWITCH_DRIVE`) | under Cf and the right dummy, driving GR and GS |

Trst and Sbus are boosted NMOS switches, not transmission gates. Both pass levels near the
middle of the supply (VR = 0.58 V, VB = 0.50 V), where at slow_cold (VDD = 1.08 V) each
device of a transmission gate has about 0.5 V of gate drive, while the boosted NMOS has about
1.0 V (GR and GS reach 1.47 to 1.52 V in the read testbench). This choice rests on that hand figure; no transmission
gate was simulated.

**Read-line driver.** `prims.read_driver` is one column of six device rows, 9.04 µm wide
(under the 9.37 µm cell pitch) and 89.2 µm tall, 806 µm² (the `test_read_driver` area of
`signoff/sca_read.toml`); the switch drivers are 109.1 µm tall. While P is low the cascoded
pair MC, MD holds L at 0 and the boost node T sits at VC through MCH. When P rises, md falls
and opens the pair, s rises and joins T to L through MJ (the first step, towards VC), and G is
taken to VB. The bottom plate B then rises from 0 to VH and lifts T and L (the second step),
so the line's high level is about VC + VH less the charge that L's load takes, 1.63 V on a
cell's line at typ. When P falls, B falls first and takes T and L down through the capacitor,
s falls (s = NOT (P inverted OR md)) and cuts T from L, and only then does md rise and the pair
take L to 0, so that T keeps its charge from cycle to cycle. The boost capacitor is a PMOS
with its gate on B and its channel and well on T, so that it is inverted at rest and boosted
alike; with its gate on T and its well on B, as the write driver has it, it sits short of
accumulation at T - B = VC. For a 1 V step of B, a 100 fF load on T rises by 0.11 to 0.12 V
the write driver's way and by 0.71 to 0.74 V the read driver's way at the five corners
(`signoff sim signoff/voltage_plan.toml boost_cap --schematic`, deck `study/boost_cap.sp`). The NMOS that takes G to VB has its gate on T, because from VB at VDD it
would have too little drive at slow_cold.

**Read cycle.** RST falls at the start of a 3 ns cycle and Trst opens (GR is at 0 within
0.45 ns at slow_cold); the reset level is sampled at 0.5 ns, where the read select rises; the
settled level is sampled at 2.25 ns, where the select falls and RST rises, which resets Cf
within 0.8 ns at slow_cold. RST may not rise before the settled sample: GR's first step
couples into RDB through Trst's overlap and moved AOUT by about 10 mV in a trial where it did.
The clear closes Trst and Sbus first and the read switches 1.5 ns later, and releases the read
switches first, so that neither switch carries the whole swing of AOUT or INB.

The figures of the read testbench are in `doc/signoff_notes.md`.

## Input switch

Sin joins the input IN to the bus INB while SIN_EN is high. It is a bootstrapped NMOS, split
into two halves A and B that take turns, so that the half that is off can recharge its boost
capacitor while the other conducts. A channel can therefore wait armed for a trigger as long
as the system likes, and while REFRESH runs, the half that conducts holds its gate by charge
for no longer than one half-period of REFRESH.

| port | direction | what it is |
|---|---|---|
| IN | in | signal input, Metal5, 0.3 to 0.9 V |
| INB | inout | input bus, Metal5, to the row's INB |
| SIN_EN | in | 1.2 V logic, high turns Sin on |
| REFRESH | in | 1.2 V logic square wave: half A conducts while it is low, half B while it is high |
| PASS | in | 1.2 V logic, high while a write pass runs; REFRESH edges are then held until it falls |
| VH | in | boost reference, 1.0 V |
| VDD, VSS | in | logic supply and substrate |
| TA, BA | probe | plates of half A's boost capacitor, labelled for probes and the AC testbench |

| device | drawn |
|---|---|
| switch, each half | NMOS, 7 fingers of 6 µm by 0.13 µm (42 µm), IN to INB |
| boost capacitor, each half | MIM, 25.6 x 25.6 µm (about 1 pF), top plate on t, Metal5 plate on b |
| rest of each half | 26 MOS devices: charge, gate and bottom-plate switches, a cascoded stack that holds the gate at 0, five inverters of delay and three inverters supplied from VH |
| logic | 26 MOS devices: the REFRESH latch, the SIN_EN gating and the drivers of both halves |

**Size.** Sin is at most 50 Ω over the input range at every corner, because the input
bandwidth is set by the source, Sin, the bus and the write window together (*icetap
architecture*, Bandwidth budget): with 50 Ω and a window of three the extracted 64-cell row
reached 934 MHz at slow_hot against the specification's 800 MHz, and with 100 Ω and a window of
four only 626 MHz. The switch is sized from its drawn fingers and the gate drive the bootstrap
delivers, 0.87 to 0.92 V in the schematic study, not from VH.

**Bootstrap.** While a half is off, its gate g is held at 0 by a cascoded stack, the bottom
plate b by mbl, and the top plate t charges to VH through a PMOS whose gate is g. When the
half turns on, the stack lets go of g, the PMOS mtg joins t to g while mbl still holds b at
0, and six gates later mbl lets go and mbi, gated by g, lifts b to IN. g then sits at IN plus
the capacitor's voltage. When the half turns off, mbl takes b to 0 first, so that g falls to
about VH with it, and the stack drains the rest. Every boosted node is charged from VH, never
from VDD (design review row 21). Every gate on x, b and the stack's lower devices swings from
0 to VH, from inverters supplied from VH: a fast input kicks the gate of the half that is off
under ground, and the stack's nodes with it, and each turn-on drags x and b a few tens of mV
under ground, so a gate at VDD would hold more than 1.32 V to its drain or source at the fast
corners, where VDD is 1.32 V (design review rows 46 and 47).

**Refresh.** The boost capacitor loses its charge through the off stack, the switch's gate
oxide and the charging PMOS, up to 8.0 mV per 2 µs at fast_hot (schematic study). Two halves
that take turns make the wait unbounded without a clocked charge pump: REFRESH is a square
wave from the system, each edge turns one half on and the other off, and each half conducts
for half a period. The testbenches run REFRESH at 250 kHz, so each half conducts for 2 µs;
other rates are not characterised. REFRESH must run for as long as SIN_EN is high: with it
stopped, the conducting half passes 50 Ω after 45 to 85 µs at fast_hot (design review row 44).
After power-up, SIN_EN must be low once before the first pass, as the clear before each pass
has it, or the selected half starts with an empty capacitor (row 45).

A changeover moves INB: the turning-off half's gate charge and the turning-on half's boost
kick the bus for a few hundred picoseconds. It must not fall inside a write pass, so the
refresh learns of the pass through PASS: REFRESH reaches the halves through a latch that is
transparent while PASS is low and holds while it is high, so an edge inside a pass takes
effect when the pass ends. In the channel PASS is the write chain's busy signal, high from
WSTART's edge until WEND falls (plan step 5c); until that latch is drawn, PASS is a pin of the
test cell. A pass that starts within a few nanoseconds after a changeover sees the incoming
half still settling; the armed testbench writes 10 ns after one.

**Armed time.** The storage nodes are not held while the channel waits armed, and they drift
by their leakage. A channel armed for longer than t_arm = 0.5 ms is cleared again before it
takes a trigger. The fast-input testbench starts the nodes where t_arm leaves them.

**Figures.** On the extracted cell, `signoff run signoff/sca_input.toml` (ahead of the
channel; the 64-cell bandwidth from `signoff sim signoff/sca_input.toml input_ac -D cells=64`,
run outside CI):

| corner | Sin, vin_lo / mid / vin_hi | gate drive | bandwidth, 16 cells | bandwidth, 64 cells | drift over t_arm |
|---|---|---|---|---|---|
| typ | 29.4 / 33.9 / 39.4 Ω | 0.880 V | 1158 MHz | 1055 MHz | -7.7 mV |
| slow_cold | 31.6 / 37.5 / 44.8 Ω | 0.896 V | 845 MHz | 794 MHz | -6.8 mV |
| slow_hot | 33.6 / 38.5 / 44.3 Ω | 0.892 V | 862 MHz | 805 MHz | -7.6 mV |
| fast_cold | 26.6 / 30.9 / 36.2 Ω | 0.867 V | 1466 MHz | 1298 MHz | -9.4 mV |
| fast_hot | 29.2 / 32.7 / 36.9 Ω | 0.861 V | 1402 MHz | 1247 MHz | -11.4 mV |

The on-resistance is the larger of the two halves with 1 mA drawn from INB; the gate drive
is half A's at vin_hi. The bandwidth is the worst of vin_lo, mid-range and vin_hi, with the
write gates of the last three cells at the drawn write driver's high level (1.60, 1.62 and
1.63 V at the slow, typical and fast corners). The 64-cell row misses 800 MHz at slow_cold by
0.7 %; the plan's 1.68 V write gate is the lever (design review row 19). Over a wait of 100 µs
armed with REFRESH at 250 kHz, a cell's sample moved by at most 0.032 mV and INB - IN by at
most 0.088 mV. The fast input holds every device within the stress rule at typ and the slow
corners; at the fast corners the 50 ps input step kicks the input of half A's enable driver
some 9 mV under ground, for a held 1.329 V on gate oxide and across a channel
(`signoff/pending`). The cell measures 32.88 x 103.07 µm (3,389 µm²), within the 16-cell row's
height, with INB on Metal5 along its top edge.
The drift over t_arm is found from X8's leakage current and capacitance; against a transient
of 20 µs on the extracted row (`study/arm_drift.sp`, `signoff sim signoff/sca_input.toml
arm_drift --corner typ,fast_hot`) the estimate was 0.218 and 0.332 mV where the transient
gave 0.154 and 0.253 mV, so the testbench starts the nodes 1.3 to 1.4 times as far down as
they drift.

## Device stress

`icetap/stress.py` judges every MOS device of a testbench on the node voltages that the
deck writes to `stress.raw`, and runs as the testbench's post script. For each device it
forms the terminal differences of the three classes of the stress rule. Gate to body counts
only while the channel is off, that is while the gate is less than 0.6 V past the nearer
diffusion. Per class it prints three figures, and names the device, terminal pair and time of
each:

| figure | meaning | limit |
|---|---|---|
| `stress_CLASS_v` | largest voltage that a device keeps over a whole window of 100 ps | 1.32 V oxide and channel, 2.64 V junction |
| `peak_CLASS_v` | largest voltage of any length | 1.65 V oxide and channel |
| `over_CLASS_ps` | longest excursion over the class limit | printed only |

The 1.65 V is the VGS rating of the thin-oxide NMOS and PMOS in the *SG13G2 Process
Specification* (sections 2.1 and 2.2, at 125 °C). That document rates VGS only. The rule
applies the same figure from drain to source, which stays under the drain breakdown it lists
for the 0.13 µm devices (at least 2.0 V for NMOS and 2.2 V for PMOS).

The waveforms are taken as piecewise linear between ngspice's time points, and the held level
is exact for them. A window's least value lies at one of its inner time points or at one of
its two ends, so only windows that start at a time point, at a time point less 100 ps, or
where the rising value at the start meets the falling value at the end need to be visited. An
excursion still over the limit when the run ends counts for the time it has lasted. A missing,
empty, truncated or complex raw file, one without a time vector, a time vector that runs
backwards, a run shorter than 100 ps and a device node without a vector stop the check with
exit status 2.

## Rules for the parts not built yet

- **Boost reference.** Every boosted node (write lines, read lines and the gate of Sin) is
  charged from the reference VH = 1.0 V, which does not follow VDD. VH is a reference pin
  of the channel until a regulator from VDD replaces it.
- **Write line.** The plan asks for a rise over at least 1 ns. The drawn driver rises in two
  steps, and the device stress check on the chain testbench judges the write switch with its
  node starting at 0.1 V, which is the case the 1 ns rule was made for. The falling
  (sampling) edge has its own row.
- **Boosted line pull-down.** A boosted line is taken down through its boost capacitor
  first, and its cascoded pull-down pair conducts only below about 1.2 V, so that no
  device sees more than 1.32 V from drain to source at the slow corners.
- **Armed wait.** Sin's boost is refreshed while SIN_EN is high, so the wait between
  SIN_EN and WSTART has no bound (section Input switch). Without refresh a 1 pF boost
  capacitor loses 100 mV in 25 µs at fast_hot.
- **Input kick.** Sin and the INB wiring together may have at most 150 Ω when on; Sin
  itself has at most 50 Ω for the bandwidth (section Input switch). The
  pedestal spread of a cell is set by the kick of the cells switched on after it, through
  that resistance, and at 150 Ω it uses 1.86 mV of the 2 mV row at fast_cold.
- **Clear before each pass.** Every cell is cleared before a pass (SBUS_EN, RST and every R
  asserted, then released before SIN_EN rises). Without it the old contents of the cells
  being switched on move a tracking cell's sample by up to 9.1 mV.
- **Read cycle.** The mismatch testbench reads in cycles of 3 ns (section Read end).

The figures behind these rules are in `doc/voltage_plan.md` and `doc/design_review.rst`
(rows 16 to 23).
