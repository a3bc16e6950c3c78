Design review of the channel plan
=================================

This table keeps the faults found in the channel plan before any layout was drawn, with the
fix that the plan now carries and the test or run that covers each. Rows 1 to 15 are the
findings of the design review of the first plan. Rows 16 and 17 were found later by reading
the plan and the specification, and were then simulated at schematic level. Rows 18 to 23 are
the design review of the fixed boost reference that the voltage-plan study proposed (VH =
1.2 V in place of VDD). That review had only the requirements, the plan and the proposed
change, and ran single devices and one cell on the kit's models in ngspice. Rows 24 to 31 are
the design review of the write chain and its bootstrapped driver (plan step 2). Rows 32 to 37
are the design review of the read end of the capacitor row (plan step 4), and row 38 was found
by the read testbench on the extracted row. Rows 39 to 42 are findings 26 to 29 of *Design
review of the channel plan* (budgets), with the testbench economy that answers them. Rows 43
to 49 are the design review of the input switch Sin and its refresh (plan step 5a). Rows 50
to 56 are the design review of the lean write drive (plan step 5b), row 57 was found by the
pedestal testbench on the extracted lean chain, and row 58 by the chain testbench with WSTART
held high.

Where a test does not exist yet, the row names the step of the plan's order of work that adds
it. Figures in rows 1 to 15 are the hand calculations and single-device runs behind the
findings. The voltage-plan study (``doc/voltage_plan.md``) replaces them with our own runs.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 3 40 8 30 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A write switch at VC = 0.6 V with its gate at VDD is below threshold at ss, 1.08 V and
       -40 °C (7.4 nA/µm at VGS = 0.48 V). The 800 MHz bandwidth would need 55 to 1,900 µm of
       width, while the droop at ff, 1.32 V and 85 °C allows 3 to 7 µm.
     - high
     - Bootstrapped write lines, VC near 0.7 V, and a voltage-plan study at five corners
       before any layout.
     - Voltage-plan study (``ron``, ``cellbw``, ``droop`` in ``signoff/voltage_plan.toml``),
       memory cell tracking-bandwidth and droop rows (``signoff/sca_cell.toml``), the drawn
       bootstrapped write driver with its ``write_high`` and ``write_fall`` rows on the
       extracted chain (``signoff/sca_chain.toml``), step 5: bandwidth testbench.
   * - 2
     - With the read-out of the thesis, reading a low cell drives INB low and pulls the
       storage nodes of high cells to 0 V for the whole read. At 85 °C they leak 0.2 to 1.3 nA
       per switch there, about 100 mV over a 64-cell read at 1 µs per cell, and no row could
       see it.
     - high
     - Charge transfer into Cf with INB clamped to VB through the read, VC raised so the pass
       excursion stays above 0.1 V, and the locked pattern_disturb row.
     - Voltage-plan study (``pass``), step 6: pattern_disturb testbench with a hand
       calculation of the leakage charge.
   * - 3
     - An input transmission gate at mid-range and slow_cold reaches only 0.65 to 0.74 GHz
       into a 0.7 pF bus. A bandwidth testbench biased at one end of the range passes anyway.
     - high
     - Bootstrapped input switch Sin. The bandwidth row is measured at vin_lo, mid-range and
       vin_hi and the worst is printed.
     - Step 5: bandwidth testbench at three levels, 64-cell sign-off.
   * - 4
     - A fault can only turn a passing row into a failing one. While bandwidth or pedestal
       still fails at a slow corner, their faults have nothing to catch. Under a layout fault
       only labelled nets can be probed.
     - medium
     - A fault is listed once its row passes at every corner and waits in
       ``signoff/pending`` until then. Probed nets carry layout labels.
     - Faults check of every sign-off run: the mirror fault of ``signoff/sca_chain.toml``
       and the input-plate fault of ``signoff/sca_write.toml``, each entered once its row
       passed at every corner. Steps 4 and 5 enter the rest.
   * - 5
     - A pedestal taken from (Vin - VC) - (v(INB) - v(xi)) reads 0 in the input-plate copy if
       xi names the read-switch plate, or over 600 mV for a reason other than injection.
     - medium
     - Both plates of Ci are probed by name, and the pedestal is the change of their
       difference from just before wi falls to 2 ns after.
     - Pedestal testbench ``benches/pedestal.sp`` (v(inb) - v(x) of cells 0, 4 and 7), row
       ``pedestal_spread`` and the fault ``write_switch_on_input_plate`` in
       ``signoff/sca_write.toml``.
   * - 6
     - ``icetap spec --corners typ,slow,fast`` hands ``slow`` and ``fast`` to ``signoff sim``,
       which stops, and each call empties the last report.
     - medium
     - slow and fast map to their two corners each, unknown names are refused, and every call
       gets its own ``--out``.
     - Step 8: CLI tests (unknown corner fails, report survives a spec run).
   * - 7
     - The first CI budget allowed up to 180 minutes on 2 cores. A 16-cell mismatch run at a
       10 ps step costs 3 to 6 minutes, faults run last on one core each, and a 20 µs hold at
       10 ps makes 2 million points.
     - high
     - 80 core-minutes for the 16-cell sign-off with faults, a point budget per testbench
       (2 to 3 ns read cycles, at least 1 ns step through holds, ``.save`` of measured nodes)
       and recorded run times.
     - CI run on a 2-core machine with times in the sign-off notes (step 1, and step 5 for the
       channel sign-off).
   * - 8
     - Halving the starve mirror ratio doubles only the starved part of the interval. With
       0.1 to 0.2 ns starved at the slow corners the halved chain still reaches 0.5 ns, so the
       fault escapes.
     - medium
     - Sizing target of 0.35 to 0.45 ns at istarve_max at the slow corners. The halved copy is
       simulated before the fault is listed.
     - ``benches/chain.sp`` on the extracted eight-stage chain, rows ``interval_fastest``
       and ``interval_centred`` (``signoff/sca_chain.toml``), and the ``[[fault]]``
       ``tests/faults/mirror_ratio_halved.patch``, which the faults check simulates at every
       corner.
   * - 9
     - A 64-cell ptap ring drawn flat has about 3,900 contacts and writes 252 KB against the
       50 KB limit per cell file.
     - medium
     - Contact rows in rings, ties and wide devices are arrays of a one-contact cell. The size
       check runs on the 64-cell build.
     - Contact arrays in ``icetap/prims``, ``tests/test_layout_rules.py`` (50 KB per cell
       file), ``tests/test_row.py`` (every cell file of the 64-cell row under 50 KB; its ring
       file is about 1 KB), step 5: the check on the 64-cell channel.
   * - 10
     - Noise taken from repeated reads of one held cell is near 0, because the held sample is
       frozen and a transient adds no device noise. kT/C is 204 to 222 µV.
     - medium
     - Each repeat is a full write, hold and CDS read with a kT/C trnoise source in the write
       path, compared once with the square root of (kT/Ci)(1 + C_pi/Ci).
     - Step 7: noise testbench and its comparison test.
   * - 11
     - A read switch gated at VDD has 71 kΩ·µm at slow_cold, so a 1.4 µm switch moves 11 % of
       the charge in a 2 ns read. The fitted gain moves 4.4 % per sigma of threshold against a
       0.3 % limit.
     - high
     - Read lines boosted like the write lines, so the switch settles within the read cycle.
     - Voltage-plan study (``settle``); the drawn read drivers and the 2 µm read switch on the
       extracted 16-cell row, ``benches/read.sp`` in ``signoff/sca_read.toml``: rows
       ``read_residual`` (at most 100 µV over the last 300 ps, met at every corner) and
       ``gain_sigma``; step 6: the channel's gain_sigma row.
   * - 12
     - A hold node at 0.2 V leaks 4.9 pA/µm through the write switch and 3.6 pA/µm through
       the read switch at fast_hot, 2.8 mV of droop for 2 + 1.4 µm against 2 mV.
     - high
     - VC + VB near 1.2 V, so hold nodes stay within 0.3 to 0.9 V, and the summed switch
       width on a node stays near 4 µm or less.
     - Voltage-plan study (``leak``, ``droop``), memory cell droop row
       (``signoff/sca_cell.toml``), step 6: channel droop row.
   * - 13
     - A stress rule of 1.32 V from diffusion to body leaves no substrate device that can pull
       a boosted node (1.78 to 2.2 V) low.
     - high
     - Limits by mechanism: 1.32 V on the oxide and from drain to source, gate to body only
       while the channel is off, 2.64 V from diffusion to body. Boosted nodes are pulled low
       through cascoded pairs.
     - Voltage-plan study (``stress``), step 2: device stress check (``stress.py``) on every
       testbench.
   * - 14
     - With one trnoise source in the write path the noise testbench misses the read-switch
       noise kT(Ci + C_pi)/Cf², about 228 µV at 85 °C for Ci = Cf, and prints 228 µV where
       about 320 µV is true.
     - medium
     - A second trnoise source in the read path and a second ``.noise`` comparison. The
       datasheet states that the 300 µV stretch row is likely out of reach at 85 °C for
       100 fF.
     - Step 7: noise testbench and both comparison tests.
   * - 15
     - Offset and noise printed in AOUT volts shrink as Cf grows, so a larger Cf passes while
       the input-referred figures grow.
     - medium
     - Offset, pattern_disturb and noise are divided by the mean gain of the channel.
     - ``benches/read.sp`` divides offset_sigma_mv and residual_uv by the row's mean gain
       (``signoff/sca_read.toml``); step 6 (pattern testbench) and step 7 (noise testbench).
   * - 16
     - While SIN_EN is high and the channel waits for WSTART, only the boost capacitor holds
       the gate of Sin at IN + VH, and the plan sets no bound on the wait. At fast_hot a
       cascoded pull-down of two 2 µm devices leaks 4.0 nA, so a 1 pF boost capacitor loses
       100 mV in 25 µs, half the boost in 127 µs and all of it within 1 ms. A pass after a
       long armed wait is sampled through a weak or open Sin, and no testbench waits.
     - high
     - Sin's boost is refreshed while SIN_EN is high, so the wait before WSTART is unbounded.
     - ``signoff sim signoff/review_cases.toml boost_hold --schematic --corner typ,fast_hot``;
       rows ``armed_shift`` and ``armed_drift`` of ``signoff/sca_input.toml`` (``benches/armed.sp``,
       100 µs armed with the two halves of Sin taking turns at 250 kHz).
   * - 17
     - A cell whose write switch turns on pulls its storage node from VC + Vin - Vold to VC and
       kicks INB while its neighbours track. With old contents at vin_hi from an unread pass
       and a new pass at vin_lo, the sample of a tracking cell moves by up to 9.1 mV
       (slow_cold) against old contents at vin_lo. No row changes the old contents.
     - high
     - Every cell is cleared before each pass (SBUS_EN, RST and every R asserted, then
       released before SIN_EN rises), so a cell's state at switch-on no longer depends on the
       last pass.
     - ``signoff sim signoff/review_cases.toml old_contents --schematic --corner
       typ,slow_cold,slow_hot,fast_cold,fast_hot -j 2``; the clear through the drawn Trst,
       Sbus and read drivers opens every run of ``benches/read.sp`` on the extracted row
       (``signoff/sca_read.toml``); step 6: old-contents testbench.

   * - 18
     - With a fixed boost of 1.2 V the gate-to-node voltage of a tracking write switch stays
       under 1.32 V only for inputs slower than about 0.6 V/ns. An 800 MHz sine of 0.3 V
       amplitude reaches 1.34 V at slow_hot and a 0.6 V fall in 0.2 ns reaches 1.38 to 1.46 V.
       0.6 V/ns allows a full-scale sine of only 318 MHz against the 800 MHz row.
     - high
     - VH lowered to 1.0 V with a 1.5 µm write switch. A 200 ps full-scale input edge then
       gives 1.16 to 1.24 V at every corner, and the cell pole is 1.49 GHz at slow_hot
       (``doc/voltage_plan.md``, revision). No input slope limit is needed.
     - Voltage-plan study (``stress --at vh=1.0 --at tedge=200p,1n``), step 2: device stress
       check; rows ``stress_oxide``, ``stress_channel``, ``stress_junction``, ``peak_oxide`` and
       ``peak_channel`` of ``signoff/sca_input.toml`` (``benches/fast_input.sp``: a full-scale
       800 MHz sine and 50 ps steps at IN through the extracted Sin onto the extracted 16-cell
       row, at VH 0.95, 1.0 and 1.05 V).
   * - 19
     - The locked corners vary VDD only, so no sign-off run sees a VH error. With VH 5 % high
       at 1.2 V the two-step read drive reaches 1.36 V from gate to node at slow_cold.
     - medium
     - VH = 1.0 V leaves more margin (the read gate reaches at most 1.14 V at nominal VH).
       At VH 0.95 and 1.05 V the drawn drivers add no stress excursion, but at VH 0.95 V the
       read does not settle within 3 ns at the slow corners. Open.
     - ``signoff sim signoff/sca_read.toml read --samples 0 --at vh=0.95,1.05`` and
       ``signoff sim signoff/sca_chain.toml chain --samples 0 --at vh=0.95,1.05``, with the
       device stress check (``doc/signoff_notes.md``, ``icetap:review:vh_tolerance`` in
       ``signoff/pending``).
   * - 20
     - A boosted line pulled low directly through a cascoded pair puts 1.48 to 1.71 V across
       the top device at the slow corners, because VDD on its gate falls while VH stays.
     - medium
     - The driver takes the line down through its boost capacitor first and engages the
       cascode only below about 1.2 V.
     - Step 2: write-driver testbench with the device stress check at five corners.
   * - 21
     - Sin kept its gate at Vin + VDD, 1.32 V static at the fast corners, the case that was
       rejected for the write switch.
     - high
     - Sin's boost capacitor is charged from VH like the line drivers.
     - The stress rows of ``signoff/sca_input.toml`` named in row 18, on every device of the
       extracted Sin; ``study/sin.sp`` (``signoff sim signoff/voltage_plan.toml sin --schematic``)
       judges the refresh changeovers and SIN_EN's edges.
   * - 22
     - A regulated VH of 1.2 V cannot be made from VDD = 1.08 V without a charge pump, and a
       read level of VR + VH needs VR inside the block, while VR belongs to the testbench.
     - medium
     - VH = 1.0 V lies under VDD at every corner, so a regulator is possible later. For now VH
       is a reference pin. The read drive level is chosen with the read driver in step 4.
     - The drawn read driver (``prims.read_driver``) takes its line to VC in the first step
       and to about VC + VH less its load's share in the second, 1.63 V on a cell's line at
       typ, with no VR inside the block (``doc/channel.md``, Read end). Step 8: ports table
       of the views.
   * - 23
     - The two-step read settles in up to 1.8 ns (2.4 ns at VH = 1.0 V), so a 2 ns read cycle
       cannot hold the reset release, the reset sample and the read.
     - low
     - The mismatch testbench reads in 3 ns cycles, and its point budget is counted with 3 ns.
     - Voltage-plan study (``settle --at vh=1.0``), step 6: mismatch testbench and its
       printed run time.

   * - 24
     - The chain is sized on the extracted netlist, where wiring is about half of each chain
       node's load. On the schematic the same chain runs at 0.32 to 0.39 ns per interval at
       istarve_min and fails interval_slowest at every corner.
     - high
     - The interval rows are judged on the extracted chain only, and the channel note says
       that the mirror ratio is chosen again whenever the stage layout changes. The lean
       stage at the cell pitch was sized again on its extracted chain: starved switches of
       3 and 6 µm, starving devices of 8 and 16 µm, mirror ratio 24.
     - Rows ``interval_fastest`` and ``interval_slowest`` on the extracted chain,
       ``tests/test_sizing.py`` (hand calculation with the extracted wiring).
   * - 25
     - On the schematic a chain with its starving devices halved still meets
       interval_fastest at the slow corners, so the mirror fault would escape there.
     - medium
     - The fault is planted in the layout and judged on the extracted chain at every
       corner.
     - ``[[fault]]`` mirror_ratio_halved in ``signoff/sca_chain.toml``.
   * - 26
     - The first head formed the pulse as WSTART and not the tap, so the window followed how
       long WSTART stayed high. A WSTART of 0.3 ns gave windows of 0.22 ns and no boost, and
       one of 0.13 ns fired no line.
     - high
     - The rising edge of WSTART sets a run latch, and the tap clears it.
     - ``benches/chain.sp`` drops WSTART 1 ns after its edge, before the window ends, at
       every corner.
   * - 27
     - A second WSTART edge after the tap has cleared the latch, but while the pulse is
       still in later stages, starts a second pulse inside the pass, which then starts
       without the clear.
     - medium
     - Open. WSTART must not rise again before WEND has fallen. The run latch now comes up
       cleared through a weak leak; a busy latch cleared by WEND is still to be drawn.
     - ``icetap:review:second_wstart`` in ``signoff/pending``.
   * - 28
     - In the first driver MT opened before T fell, because its gate stayed at 0.8 to 1.0 V
       instead of following B. W was left at 1.36 to 1.48 V for the cascode to take down,
       and MT's drain-to-well junction was forward biased by about 0.75 V on every write.
     - medium
     - MT's gate follows B through a 1 um NMOS, MT opens two inverter delays after B falls,
       and the cascoded pull-down conducts only once B is low.
     - Rows ``stress_channel`` and ``write_fall`` on the extracted chain.
   * - 29
     - The stress rule's 1.32 V equals VDD at the fast corners, so the overshoot of ordinary
       logic edges (0.05 to 0.15 V for tens of picoseconds) puts most logic devices over the
       limit. The boosted devices stay below it.
     - medium
     - An excursion over a class limit counts once it lasts longer than 100 ps, and no
       excursion of any length may pass 1.65 V on gate oxide or channel, the thin-oxide VGS
       rating of the *SG13G2 Process Specification* (sections 2.1 and 2.2). The class limits
       stay. Under this rule typ and the slow corners pass. The fast corners still fail by up
       to 16 mV, because the output A of a stage's first starved inverter stays over
       VDD = 1.32 V for longer than 100 ps (1.336 V). Every peak is under 1.65 V.
     - ``icetap/stress.py`` with ``tests/test_stress.py`` (101 and 99 ps at 1.33 V, 10 ps
       spikes to 1.66 and 1.64 V, unequal devices in both orders, two 60 ps excursions with a
       dip, an excursion open at the end of the run, broken raw files). Rows
       ``stress_oxide``, ``stress_channel``, ``stress_junction``, ``peak_oxide`` and
       ``peak_channel`` of ``signoff/sca_chain.toml``. Second route:
       ``study/stress_overshoot.sp`` at fast_cold, ngspice's crossings against the check's
       excursion time of one driver device (``test_excursion_time_matches_ngspice``).
   * - 30
     - The drawn driver reaches 1.62 to 1.65 V, not 1.70 V, because W's load takes part of
       the boost capacitor's charge. Scaled from the extracted cell, the cell pole at
       slow_hot falls from 1401 MHz towards 1.28 GHz, under the cell's 1.3 GHz target.
     - medium
     - Open. The lean drive (``doc/write_drive.md``) keeps its boost capacitor's channel
       inverted and gives 1.677 to 1.679 V in the schematic and 1.670 to 1.672 V on the
       extracted chain, against 1.68 V. The pedestal bench drives W from the drawn chain, and
       the bandwidth bench must do the same in step 5. A wider write switch stays as the last
       lever.
     - Row ``write_high`` (``sca_chain:spec:write_high`` in ``signoff/pending`` until it is
       met).
   * - 31
     - Switching stages disturb the shared bias lines, so the intervals grow along the chain
       (3.1 % DTNL with no mismatch at the fast corners in the first chain).
     - low
     - About 1 pF of MOS capacitance on each bias line in the mirror.
     - Stretch row ``dtnl_sigma`` with 10 mismatch samples at typ.

   * - 32
     - Trst and Sbus are one-shot bootstraps held on for microseconds (Sbus through hold and
       read, Trst through the write and an armed wait). At fast_hot the boosted node leaks 3
       to 4 nA, so in the review's schematic the Sbus line fell from 1.54 V to 0.90 V in
       20 µs, and a read after the 20 µs t_hold lost 10.6 % of its step.
     - high
     - Open. Refresh the Trst and Sbus boosts as planned for Sin (row 16), or drive both from
       a pumped static rail, and sign it off with a read after a 20 µs hold and a 0.5 ms
       armed wait at fast_hot.
     - ``icetap:review:switch_boost_hold`` in ``signoff/pending``. The read testbench holds
       for 2 ns only.
   * - 33
     - The clear raised SBUS_EN, RST and every R together, so every cell dumped its charge
       while Trst and Sbus were still coming up: in the review's schematic Trst held 1.41 V
       from gate to source for 187 ps, and at 64 cells the clear did not complete.
     - high
     - RST and SBUS_EN rise 1.5 ns before the read selects, which are released first; Trst
       and Sbus are 8 µm wide.
     - The clear of every run of ``benches/read.sp`` with the stress rows of
       ``signoff/sca_read.toml`` (junction, peak and held rows met at typ and the slow
       corners; row 36 for the fast ones). The 64-cell clear is not simulated.
   * - 34
     - The 3 ns read cycle did not fit at the slow corners: the review's Trst needed 1.0 to
       1.2 ns to reset AOUT, and its transfer settled to 0.01 % only 2.8 to 3.0 ns after the
       read edge, most of the slowness from a 2 µm Sbus.
     - medium
     - Sbus 8 µm; a 2 µm read switch; faster drivers (an inverted boost capacitor, G taken
       to VB by an NMOS on T, switch drivers with six times the output devices); the cycle
       stays at 3 ns with the reset sample at 0.5 ns and the settled sample at 2.25 ns.
     - Row ``read_residual`` (at most 100 µV over the last 300 ps): 50.7 to 82.2 µV at the
       slow corners and at most 83.4 µV in every mismatch sample.
   * - 35
     - The boost node T recharged slowly through MCH, and a driver fired every 3 ns (the
       Trst driver) fell towards 0.44 V at slow_cold, so its line reached 1.35 V, not 1.60 V.
     - low
     - s falls before md rises, so the cascoded pair no longer discharges T through MJ, and
       MCH scales with the switch drivers.
     - In the read testbench T is at 0.697 V or more before every RST pulse at slow_cold.
   * - 36
     - The driver's own logic fails the held rule at the fast corners: logic nodes ride 5 to
       15 mV past the rails at VDD = 1.32 V for longer than 100 ps.
     - low
     - Open, as for the chain's head (row 29).
     - Rows ``stress_oxide`` and ``stress_channel`` of ``signoff/sca_read.toml`` (pending).
   * - 37
     - The quoted line levels were the maximum over the run, which includes the kick when P
       falls; the first step does not reach VC.
     - low
     - ``doc/channel.md`` gives the level just before the select falls (1.62 to 1.63 V on a
       cell's line in the read testbench) and describes the first step through MJ.
     - ``doc/channel.md``, Read end.
   * - 38
     - With mismatch, the cells' gains spread by 0.32 to 0.46 % at typ and 0.81 to 1.52 %
       at slow_cold against the 0.3 % limit, while the read itself has settled (row 34). The
       storage nodes do not finish settling to VC within three intervals of 0.5 ns, because
       the write lines rise over about 1 ns (the plan's stress rule for a node left at
       0.1 V), and the remaining error follows each write switch's threshold. Slow_cold
       sample 2 drops from 1.51 % to 0.58 % (0.17 % over the first 14 cells) with a 0.3 ns
       write rise (both runs of its deck at reltol 3e-4).
     - high
     - Open: a longer write window (more lines high at once), a wider write switch, or a
       faster rise with its stress case judged again; chosen with the channel (plan step 5).
     - Row ``gain_sigma_mismatch`` of ``signoff/sca_read.toml`` (pending).
   * - 39
     - The budget priced only the read testbench's mismatch runs. The chain testbench with its
       mismatch samples, the pedestal testbench and its fault, the droop and pattern rows at
       five corners and the stretch rows all simulate too.
     - high
     - A budget table in the sign-off notes, one line for each testbench, stretch row and
       fault run, with runs, phases, step, measured cost per phase and totals in core-minutes
       and in wall time on 8 and 2 cores, and projected lines for ``sca16`` and ``sca64``.
     - ``doc/signoff_notes.md``, Budget (per-phase costs from ``python3 -m icetap.budget``,
       ``tests/test_budget.py``); CI time on two cores recorded at each landing.
   * - 40
     - The chain testbench ran its 5 ps pass, with every node kept, in each of its ten
       mismatch samples and in each run of the mirror fault.
     - high
     - ``benches/chain_stress.sp`` runs the 5 ps pass once a corner for the stress rows and
       the write-line edges; ``benches/chain.sp`` steps at 50 ps and keeps the write lines
       alone. The read testbench's mismatch samples keep AOUT alone (``read_mismatch``).
     - Budget lines of ``chain``, ``chain_stress``, ``read`` and ``read_mismatch``; the
       figure changes in the sign-off notes (Write chain, Testbench steps).
   * - 41
     - A pattern run waits N reads of t_read = 100 ns; at a 50 ps step a 64-cell run passes
       signoff's 30-minute limit.
     - medium
     - At most 10 ns between read edges, compared once with a 1 ns step; ``minutes`` set on
       long 64-cell runs.
     - Open until the pattern testbench exists (plan step 6); its projected budget line is in
       the sign-off notes.
   * - 42
     - A hold at a 1 ns step takes 20,000 points per 20 µs.
     - medium
     - Holds at a free step of at most 100 ns, compared once with 1 ns.
     - ``benches/cell_hold.sp`` (239 points for a 20 µs hold; droop within 0.4 µV of the 1 ns
       step at every corner, sign-off notes, Memory cell).
   * - 43
     - A REFRESH edge that meets PASS's rising edge leaves the hold-off latch part-way, and it
       resolves late: at slow_cold, with REFRESH 0.1204 to 0.13 ns ahead of PASS and PASS
       rising with the first write line, the halves change over 1.0 to 3.9 ns into the pass
       and a cell's sample moves by 2.3 to 46.3 mV (schematic, six model cells, 0.33 pF
       bus). The window is about 8 ps per edge, some 4 in a million triggers at 250 kHz.
     - medium
     - Open: PASS must lead the first write line by the latch's resolution and a changeover,
       about 2 ns at slow_cold, which the chain's busy latch and a launch delay after WSTART
       can give (plan step 5c), and the latch needs regeneration with a stated failure rate.
     - Pending row ``icetap:review:refresh_metastability``.
   * - 44
     - The boost holds only while REFRESH runs and PASS falls again. With REFRESH static, or
       PASS stuck high, the conducting half passes 50 Ω after 49 to 85 µs at fast_hot (45 to
       85 µs with PASS stuck), 280 to 544 µs at fast_cold and 511 to 1021 µs at typ.
     - medium
     - Open: the datasheet states REFRESH as required while SIN_EN is high, with each half
       period well under 45 µs (the testbenches run 2 µs); the chain's busy latch gets a
       reset and a timeout (plan step 5c).
     - Pending row ``icetap:review:refresh_stopped``; an armed run with REFRESH stopped.
   * - 45
     - With SIN_EN high through power-up, the selected half's capacitor never charges: its
       gate drive is 0.40 to 0.58 V at vin_lo and under zero at vin_hi (68 to 854 Ω) until
       the first REFRESH edge or a time with SIN_EN low.
     - medium
     - The clear before each pass has SIN_EN low (section Rules of ``doc/channel.md``), which
       charges both capacitors; the datasheet states that SIN_EN is low after power-up.
       Open: a start-up testbench.
     - Pending row ``icetap:review:sin_startup``.
   * - 46
     - The study's stress check fails at the fast corners: on every turn-on of a half, x and b
       are dragged about 30 mV under ground while en sits at VDD = 1.32 V, and xxn1 holds 1.35
       to 1.41 V from gate to source for 115 to 135 ps; a REFRESH edge kicks passb a few mV
       over VDD.
     - medium
     - Every gate on x, b and the stack swings from 0 to VH: xxn1 and xxp take en at VH
       (enh), mbl and the stack's lowest device the delayed edge at VH (lateh), and the stack
       lets go of g at once. The study then holds at most 1.3221 V on gate oxide and 1.3218 V
       across a channel at the fast corners, on the REFRESH latch's nodes, which REFRESH's
       100 ps edge kicks about 2 mV past VDD. Open for that rest.
     - ``study/sin.sp`` (``signoff sim signoff/voltage_plan.toml sin --schematic``); pending
       rows of ``signoff/sca_input.toml``'s stress rows.
   * - 47
     - A fast input couples the off half's 42 µm switch into its gate, down to -0.13 V, while
       the stack's middle device has its gate at VDD: 1.38 to 1.41 V from gate to drain,
       held 1.343 V at fast_cold and 1.350 V at fast_hot.
     - medium
     - The stack's two lower gates come from inverters supplied from VH (enbh, lateh), so
       they swing from 0 to 1.0 V (and xxn1, xxp and mbl with them, row 46).
     - Rows ``stress_oxide`` and ``stress_channel`` of ``signoff/sca_input.toml``
       (``benches/fast_input.sp``).
   * - 48
     - A changeover moves IN by 31 to 102 mV and INB by 31 to 133 mV for up to 1.35 ns, and
       draws 91 to 204 fC from the source. Inside one channel the hold-off keeps it out of a
       pass, but it reaches the signal source and anything that shares IN, such as the planned
       four-channel tile.
     - low
     - Stated in ``doc/channel.md`` (Input switch); the tile (later work) staggers or
       synchronises the channels' REFRESH.
     - Open until the tile exists.
   * - 49
     - The off half's switch loads INB: 84 µm of switch sit on the bus against about 34 µm in
       the plan, which costs 2.1 to 2.5 % of bandwidth in a lumped schematic.
     - low
     - The bandwidth testbench runs the extracted Sin with both halves.
     - Row ``bandwidth`` of ``signoff/sca_input.toml``.
   * - 50
     - The schematic of the lean stage has no junction from the NWell on T to the substrate,
       and neither has the extraction. With the kit's NWell junction for a well of
       11 µm by 39 µm on T, candidate P's write line falls from 1.683 to 1.686 V to 1.664 to
       1.667 V. With the drawn well (7.6 µm by 56 µm) in the study it is 1.663 to 1.666 V.
     - high
     - The boost capacitor is an NMOS with its gate on T and its diffusions on B (candidate
       R, 360 µm by 1 µm), so T carries only the small well of MT and MCH. The study keeps
       that well as a junction stand-in.
     - ``study/write_drive.sp`` (candidate R with its well), row ``write_high`` on the
       extracted chain (which holds no well junction).
   * - 51
     - The rise slows with the line's wiring. G floats once B passes TAP less a threshold and
       is pulled up with W through MT's gate-drain capacitance, so MT's drive falls as W
       rises. With 20 fF of wiring in place of 10 fF, typ gives 1.674 V and a 375 ps rise,
       and with 40 fF 1.599 V and 592 ps. A 4 µm MT gave no gain.
     - high
     - Open. The write line from the stage to its cell is kept short (the stage sits under
       its cell at the pitch), and G must be held during the rise without a device over the
       stage's budget.
     - Rows ``write_rise`` and ``write_high`` on the extracted chain;
       ``icetap:review:write_line_load`` in ``signoff/pending``.
   * - 52
     - With VH, or VC and VH, up before VDD, every W rises by itself (0.90 to 1.36 V), and VH
       drives 111 mA at typ and 250 mA at fast_hot for two stages into VDD through the
       source-to-well junction of the bottom-plate pull-up, whose source is on VH and whose
       well is on VDD. Over 64 stages this can trigger latch-up.
     - high
     - B's pull-up and the MDB inverter now have their wells on VH (0.43 mA in the review's
       trial). Open: W still rose to 0.98 V with the well on VH, so the datasheet must state
       VDD first, and no start-up testbench exists yet.
     - ``icetap:review:write_drive_power_up`` in ``signoff/pending``; a start-up testbench
       with the six ramp orders.
   * - 53
     - At istarve_min at the fast corners a starved inverter's output stays above VDD for
       longer than 100 ps: 1.3406 V held at fast_cold (DOUT into the next stage, gate to
       source) and 1.3362 V at fast_hot (node A). The chain's stress testbench runs at
       istarve_max only.
     - medium
     - Open. Starving devices next to the output reached 1.3349 and 1.3343 V.
     - ``icetap:review:starved_overshoot`` in ``signoff/pending``.
   * - 54
     - At the fast corners VDD is 1.32 V, the rule's limit. Every idle stage holds MD2's gate
       at VDD over a drain at ground, 1.32 V plus a few microvolts, so the stress check fails
       the study bench there by 2 to 3 mV, on the stage's own devices as well as on the
       fixture's.
     - medium
     - The limit stays, and the check reads it as written. The fast-corner stress rows stay
       in ``signoff/pending`` with their figures, as for the read end and Sin.
     - Rows ``stress_oxide`` and ``stress_channel`` of ``signoff/sca_chain.toml``.
   * - 55
     - A real VH pin. Each rising line draws 0.155 to 0.176 pC from VH (0.10 to 0.11 pC net)
       in peaks of 1.6 to 3.2 mA. Through 1 nH and 0.5 Ω with 10 pF on chip, VH dips to
       0.983 V and twelve lines span 1.675 to 1.695 V; with 100 pF, 1.6824 to 1.6840 V at
       fast_hot.
     - medium
     - Open. The channel carries about 100 pF of decoupling on VH, placed with the channel
       assembly.
     - ``icetap:review:vh_decoupling`` in ``signoff/pending``.
   * - 56
     - A second pass soon after the first. After its window T is 10 to 13 mV low, and the
       0.5 µm PMOS from VC brings it back slowly. A window 30 ns later gives a line 4.0 to
       6.6 mV lower, 100 ns later 1.7 mV, 1 µs later none. A 2 µm PMOS lowers the first level
       instead (1.675 V at slow_cold).
     - low
     - A pass is followed by a hold and a read of at least microseconds. ``doc/channel.md``
       gives 100 ns as the least time between passes, for the ring mode of later work.
     - Stated in ``doc/channel.md`` (Write chain).
   * - 57
     - The pedestal spread of eight cells written by the extracted lean chain is 0.92 to
       2.76 mV against 2 mV, over it at fast_cold and fast_hot (1.04 to 1.86 mV with the
       first chain). The lean write lines rise in 165 to 230 ps and stay up for 2.5 to 2.9
       intervals, so later cells switch on and kick INB by an input-dependent charge shortly
       before a cell samples. The last cell, which no later cell kicks, still shows 0.29 to
       1.02 mV. With the earlier head's tap moved to stage 2 (a longer window, in a scratch
       copy, the pedestal bench at five corners) the last cell showed 0.02 to 0.12 mV and the
       worst cell 0.60 to 2.67 mV, so part of the spread is a storage node that has not
       settled from its input-dependent start within a window of 0.62 ns at the fast corners'
       0.25 ns interval, and part is the later cells' kicks. An earlier drawing of the stage
       gave 2.31 to 5.85 mV, and with it 50 Ω for Sin and INB in place of the bench's 150 Ω
       still gave 3.74 mV at fast_hot.
     - high
     - Open. The window at the fastest interval, the write line's rise and the later cells'
       kicks are to be traded on the pedestal testbench with the channel's bandwidth row,
       which a longer window lowers.
     - Row ``pedestal_spread`` of ``signoff/sca_write.toml`` (``sca_write:spec:pedestal_spread``
       in ``signoff/pending``).
   * - 58
     - WSTART held high: one edge wrote every cell twice (typ, slow corners), since the edge
       pulse outlasted TAP and set the run latch again.
     - high
     - arm, cleared by run, set while WSTART is low, gates the set.
     - one_pass rows, fault head_set_by_wstart_alone.

Rows 50 to 56 come from the design review of the lean write drive (plan step 5b), and row 57
from the pedestal testbench run on the extracted lean chain. That review
had the plan, the issue's requirements and the schematic of candidate P (``study/write_drive.spice``
at the version with candidates P and Q), and ran ngspice on the schematic at the five corners,
VH 1.05 V and loads and ramps of its own (``study/review/write_drive``, with its commands in
the folder's README). Its figures are schematic figures; rows 50 and 54 were then run on the
chosen candidate R in ``study/write_drive.sp``.

Rows 43 to 49 come from the design review of the input switch. That review had the plan, the
earlier findings and the proposed schematic of Sin (``study/sin.spice`` as of the version
with the stack's lower gates at VDD), and ran ngspice on the schematic at the five corners.
Its figures are schematic figures; row 47's fix and part of row 46's came after it.

Rows 32 to 37 come from the design review of the read end. That review had the plan, the
earlier findings and the proposed schematic of Cf, Trst, Sbus and the read driver, and ran
ngspice on the schematic at all five corners and VH from 0.95 to 1.05 V. Its figures are
schematic figures; the fixes were then run on the extracted row.

Rows 24 to 31 come from the design review of the write chain and driver. That review had the
plan, the earlier findings and the proposed schematic, and ran ngspice on the schematic only,
at all five corners. Its figures are schematic figures; the fixes were then run on the
extracted chain.

Boost loss during an armed wait
-------------------------------

Deck ``study/review/boost_hold.sp``. The gate node of Sin starts at vin_hi + VH = 1.9 V
(VH = 1.00 V from ``benches/plan.spice``) on an ideal 1 pF capacitor to IN. The only load is
the off pull-down (``review_pulldown``, two 2 µm by 0.13 µm devices, cascode gate at VDD,
lower gate at 0). The node between the devices settles at 1.18 V at fast_hot, so neither
device sees more than 1.32 V from drain to source.

.. list-table::
   :header-rows: 1

   * - Corner
     - Pull-down leakage
     - Loss after 10 µs
     - Loss after 100 µs
     - Wait to 100 mV loss
     - Wait to half the boost
   * - typ
     - 59 pA
     - 0.6 mV
     - 5.9 mV
     - 1.69 ms
     - 8.5 ms
   * - fast_hot
     - 4.0 nA
     - 40 mV
     - 396 mV
     - 25 µs
     - 127 µs

A lone 1 µm device with 1.32 V from drain to source and its gate and source at 0 leaks
1.88 nA at fast_hot, above the 1.2 nA/µm that the leakage figures of the plan suggest by
extrapolation. The pull-down is only one of the devices on the boosted node, so the real
loss is larger. Any loss without refresh grows without bound with the wait, so a longer
device or a larger capacitor only moves the time.

Old contents and the sample of a tracking cell
----------------------------------------------

Deck ``study/review/old_contents.sp`` with nine memory cells (``review_cell``: 100 fF MIM,
write switch W = 1.5 µm, read switch W = 1 µm, L = 0.13 µm, 2 fF on the storage node) on a
1 pF bus, fed from a 50 Ω source through 20 Ω that stand in for Sin. Levels are those of
``benches/plan.spice`` (VC = 0.70 V, VB = 0.50 V, VR = 0.58 V, write lines at VC + VH =
1.7 V with a 1 ns rise and a 50 ps fall). The window is k = 4 intervals of 0.5 ns, and cell 8
rises as cell 4 falls. Before the pass every storage node is set to the level it reaches when
INB moves from VB to the new input. The figure is the change of the voltage held across Ci of
cell 4, against old contents at vin_lo, with IN at vin_lo throughout. The last column is the
largest rise of INB above vin_lo with every old content at vin_hi.

.. list-table::
   :header-rows: 1

   * - Corner
     - All vin_hi
     - Odd cells vin_hi
     - Even cells vin_hi
     - After a clear
     - INB kick
   * - typ
     - 8.1 mV
     - 1.3 mV
     - 6.8 mV
     - 5.1 mV
     - 8.8 mV
   * - slow_cold
     - 9.1 mV
     - 1.1 mV
     - 8.0 mV
     - 5.7 mV
     - 9.7 mV
   * - slow_hot
     - 9.0 mV
     - 1.4 mV
     - 7.6 mV
     - 5.5 mV
     - 9.5 mV
   * - fast_cold
     - 7.1 mV
     - 1.5 mV
     - 5.6 mV
     - 4.4 mV
     - 8.1 mV
   * - fast_hot
     - 7.1 mV
     - 2.0 mV
     - 5.1 mV
     - 4.0 mV
     - 7.8 mV

The sample depends on the last pass by 3.5 to 4.6 times the 2 mV allowed for pattern errors at
every corner. The 1 ns rise of the write lines spreads each kick over the nanosecond before
the sample is taken, and rising edges that lead by 50 ps change the worst figure by less than
0.3 mV. We did not vary the 20 Ω that stand in for Sin. The bandwidth allows a
weaker Sin, which would settle the kicks more slowly.

After a clear every storage node starts from VR + Vin - VB, so the charge a cell takes at
switch-on no longer depends on the last pass. It still depends on the input at that moment,
because the node steps by VC + VB - VR - Vin, which is 0.32 V at vin_lo (the column above)
and zero at 0.62 V. For a slow input this adds to the gain and offset of each cell. We ran
the cleared case at vin_lo only.
