Boost capacitor of the read driver: a PMOS in two orientations
* Two 12 um x 2 um fingers, as in prims.read_driver. Each drives a 100 fF load on its top node
* T, which starts at VC, while its other node B steps from 0 to 1 V in 200 ps. Printed: the
* step of T, with the gate on T and the well and diffusions on B (the write driver's way,
* step_gate_on_t_v) and with the gate on B and the well and diffusions on T (the read
* driver's way, step_gate_on_b_v). Their ratio to 1 V is the share of the capacitor's charge
* that reaches a 100 fF load.
.param vc=0.70
* No device here draws from VDD; the source only carries the corner's supply level.
vdd vdd 0 {vdd}
vb b 0 pwl(0 0 1n 0 1.2n 1.0)
xa ta b pcap
cla ta 0 100f
xb b tb pcap
clb tb 0 100f
.ic v(ta)={vc} v(tb)={vc}
.control
tran 5p 3n uic
meas tran ta_end find v(ta) at=2.9n
meas tran tb_end find v(tb) at=2.9n
let step_gate_on_t_v = ta_end - 0.7
let step_gate_on_b_v = tb_end - 0.7
echo "step_gate_on_t_v = $&step_gate_on_t_v"
echo "step_gate_on_b_v = $&step_gate_on_b_v"
.endc
.end
