capacitor row: edge cells against the middle cell
* The first, middle and last cells of the row track INB at mid-range from an ideal source,
* write gates at VC + VH, every other write gate and every read gate at 0. The -3 dB point of
* v(inb) - v(x) of each, and its storage-node capacitance from a second AC run with all write
* gates at 0 and 1 A at 1 MHz into the node, INB held. The read selects, RST and SBUS_EN are
* low, so every read driver holds its line at 0.

.param gate={vc + vh}
.param probe=0
vinb inb 0 dc {(vin_lo + vin_hi) / 2} ac {1 - probe}
vvc vc 0 {vc}
vrdb rdb 0 {vr}
vaout aout 0 {vr}
vvb vb 0 {vb}
vvh vh 0 {vh}
vdd vdd 0 {vdd}
vwon won 0 {gate * (1 - probe)}
vss vss 0 0
iprobe_first 0 x0 dc 0 ac {probe}
iprobe_middle 0 x8 dc 0 ac {probe}
iprobe_last 0 x15 dc 0 ac {probe}

* DUT
xrow inb vc rdb aout vb vh 0 0 won 0 0 0 0 0 0 0 won 0 0 0 0 0 0 won 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 x0 x8 x15 vdd vss sca_row16

* With the read drivers in the row, the operating point at slow_cold does not converge with the
* default solver; KLU, with 1 Tohm from every node to ground for the storage nodes that no
* switch holds, finds it. At 1 MHz 1 Tohm is a millionth of a 100 fF node's reactance.
.options rshunt=1e12 klu

.control
* TRACKING
ac dec 50 10meg 100g
let first = db(v(inb) - v(x0))
let middle = db(v(inb) - v(x8))
let last = db(v(inb) - v(x15))
meas ac f_first when first = -3.0103
meas ac f_middle when middle = -3.0103
meas ac f_last when last = -3.0103
let f3db_first_mhz = f_first / 1e6
let f3db_middle_mhz = f_middle / 1e6
let f3db_last_mhz = f_last / 1e6
let f3db_edge_pct = 100 * max(abs(f_first - f_middle), abs(f_last - f_middle)) / f_middle
echo "f3db_first_mhz = $&f3db_first_mhz"
echo "f3db_middle_mhz = $&f3db_middle_mhz"
echo "f3db_last_mhz = $&f3db_last_mhz"
echo "f3db_edge_pct = $&f3db_edge_pct"

* NODE CAPACITANCE
alterparam probe = 1
reset
ac lin 1 1meg 1meg
let c_first = 1 / (2 * pi * 1e6 * abs(imag(v(x0))))
let c_middle = 1 / (2 * pi * 1e6 * abs(imag(v(x8))))
let c_last = 1 / (2 * pi * 1e6 * abs(imag(v(x15))))
let node_first_ff = c_first * 1e15
let node_middle_ff = c_middle * 1e15
let node_last_ff = c_last * 1e15
let node_edge_pct = 100 * max(abs(c_first - c_middle), abs(c_last - c_middle)) / c_middle
echo "node_first_ff = $&node_first_ff"
echo "node_middle_ff = $&node_middle_ff"
echo "node_last_ff = $&node_last_ff"
echo "node_edge_pct = $&node_edge_pct"
.endc
.end
