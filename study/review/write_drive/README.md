# Review of the lean write drive (candidate P), working folder

Decks of the design review of the lean write drive (candidate P), run with `python3 gen.py` from this folder. Each run folder under runs/ (not kept) holds run.sp (corner header from
`signoff sim ... write_drive --corner C --schematic --out /tmp/rev_wd_C`, then a body from
bodies/), cells.spice, .spiceinit, run.log, stress.raw and stress.log (python3 -m icetap.stress).

Make and run one folder:  python3 gen.py BODY CORNER NAME=VALUE ... [--cells FILE] [--tag T] [--nostress]
Queues q1.txt to q8.txt were run two at a time with xargs -P 2 (one ngspice thread each).

Bodies
- bench.sp      copy of study/write_drive.sp with X0, VH, wiring per section CW, bias IST as parameters
- benchq.sp     the same with the stage subcircuit as a parameter (fix trials)
- pass.sp       64 ns pass at istarve_min: group A windowed at 2 ns, group B at 62 ns, 3 ns windows
- second.sp     one stage fired twice, GAP apart
- startup.sp    all nodes at 0, VDD / VC / VH ramps of 10 us from TV / TC / TH, first pass at 60 us (5 ns max step)
- vhpin.sp      twelve stages 0.5 ns apart, VH through RPKG, LPKG and CDEC

Cells
- cells_base.spice  as copied from the signoff run folder
- cells_rev.spice   plus wloadc (wiring capacitance per section as a parameter)
- cells_fix.spice   plus stage_q (MCH width parameter, MBP well on VH), stage_g (MGN source on VC,
                    failed trial), stage_w (stage_p plus an NWell diode on T, kit ddnwpsub 11 x 39 um)
- cells_swap.spice  starved inverter with its starving devices next to the output (trial)

Helpers: ana.py (line figures), devs.py (per device peak and time over 1.32 V), held.py (held levels),
ramp.py (worst voltages within a time span).
