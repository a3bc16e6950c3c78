pedestal by charge: integrated drain current of the write switch over the node capacitance
* The stimulus of benches/pedestal.sp at mid-range input, with the middle cell (cell 4) drawn
* out as its three devices so that a 0 V source carries the write switch's drain current.
* Its switches carry the drawn diffusions and pre_layout=0, as in the extracted cell, because
* the kit's schematic default (pre_layout=1) adds 9 nm to the overlap length lov.
* Run at schematic level, and without --schematic, where the chain and the other cells are
* extracted and cell 4 keeps its schematic devices:
*   signoff sim signoff/sca_write.toml charge [--schematic] --corner typ --samples 0
* The node capacitance comes from an AC run at the operating point, all write lines low,
* 1 A at 1 MHz into x4 with INB held by the source.

.param vin={(vin_lo + vin_hi) / 2}
.param x_start={vr + vin - vb}
.param rsin=150
.options rshunt=1e12 reltol=3e-4

vdd vdd 0 {vdd}
vss vss 0 0
vvc vc 0 {vc}
vvh vh 0 {vh}
vrdb rdb 0 {vr}
vsrc src 0 {vin}
rsrc src inb {rsource + rsin}
vr r 0 0
ist vdd istarve {istarve_max}
vstart wstart 0 pwl(0 0 1n 0 1.2n {vdd} 2.2n {vdd} 2.4n 0)
iprobe 0 x4 dc 0 ac 1

* DUT
xchain wstart wend w0 w1 w2 w3 w4 w5 w6 w7 istarve vc vh vdd vss sca_chain8
xc0 inb x0 vc rdb w0 r vss sca_cell
xc1 inb x1 vc rdb w1 r vss sca_cell
xc2 inb x2 vc rdb w2 r vss sca_cell
xc3 inb x3 vc rdb w3 r vss sca_cell
xci4 x4 inb cap_cmim w=8.11u l=8.11u
vsense x4 d4 0
xmw4 d4 w4 vc vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p pd=3.68u as=0.51p ps=3.68u pre_layout=0
xmr4 x4 r rdb vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p pd=2.68u as=0.34p ps=2.68u pre_layout=0
xc5 inb x5 vc rdb w5 r vss sca_cell
xc6 inb x6 vc rdb w6 r vss sca_cell
xc7 inb x7 vc rdb w7 r vss sca_cell
.ic v(x0)={x_start} v(x1)={x_start} v(x2)={x_start} v(x3)={x_start}
.ic v(x4)={x_start} v(x5)={x_start} v(x6)={x_start} v(x7)={x_start}

.control
* NODE CAPACITANCE
ac lin 1 1meg 1meg
let node_c = 1 / (2 * pi * 1e6 * abs(imag(v(x4))))
let node_c_ff = node_c * 1e15
set node_c = $&node_c
echo "node_c_ff = $&node_c_ff"

* SAMPLING EDGE
save v(inb) v(x4) v(w4) i(vsense)
tran 20p 12n
let high = vecmax(v(w4))
let edge = 0.95 * high
let upper = 0.9 * high
let lower = 0.1 * high
meas tran t_open when v(w4)=edge fall=1
meas tran t_top when v(w4)=upper fall=1
meas tran t_bottom when v(w4)=lower fall=1
let w_slew_v_per_ns = 0.8 * high / (t_bottom - t_top) * 1e-9
echo "w_slew_v_per_ns = $&w_slew_v_per_ns"
let t_after = t_open + 2n
let across = v(inb) - v(x4)
meas tran before find across at=$&t_open
meas tran after find across at=$&t_after
meas tran drained integ i(vsense) from=$&t_open to=$&t_after
let pedestal_direct_mv = (after - before) * 1e3
let pedestal_charge_mv = drained / $node_c * 1e3
let drained_fc = drained * 1e15
echo "drained_fc = $&drained_fc"
echo "pedestal_direct_mv = $&pedestal_direct_mv"
echo "pedestal_charge_mv = $&pedestal_charge_mv"
.endc
.end
