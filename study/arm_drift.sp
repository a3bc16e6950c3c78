storage-node drift while armed: leakage current against a 20 us transient
* The 16-cell row idle, every write and read gate at 0, INB held at vin_lo. X8 starts at the
* cleared level VR + vin_lo - VB. The drift over 20 us is estimated as fast_input.sp does it,
* from the current that holds X8 at that level (op) and X8's capacitance (AC at 1 MHz), and
* measured by a transient of 20 us that lets X8 go.
.param x_clear={vr + vin_lo - vb}
.options rshunt=1e12 klu
vdd vdd 0 {vdd}
vss vss 0 0
vvc vc 0 {vc}
vvb vb 0 {vb}
vvh vh 0 {vh}
vrdb rdb 0 {vr}
vaout aout 0 {vr}
vinb inb 0 {vin_lo}
xrow inb vc rdb aout vb vh 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 x0 x8 x15 vdd vss sca_row16
vprobe held 0 {x_clear}
rprobe held x8 1e-3
iprobe 0 x8 dc 0 ac 1
.ic v(x8)={x_clear}

.control
op
let leak = i(vprobe)
set leak_value = "$&leak"
alter rprobe = 1e15
ac lin 1 1meg 1meg
let cnode = 1 / (2 * pi * 1e6 * abs(imag(v(x8))))
let estimate_mv = 1000 * $leak_value * 20e-6 / cnode
echo "estimate_20us_mv = $&estimate_mv"
set estimate_value = "$&estimate_mv"
reset
alter rprobe = 1e15
alter iprobe ac = 0
tran 10n 20u 0 200n
meas tran x_end find v(x8) at=20u
meas tran x_begin find v(x8) at=0
let transient_mv = 1000 * (x_end - x_begin)
echo "transient_20us_mv = $&transient_mv"
let ratio = transient_mv / $estimate_value
echo "ratio = $&ratio"
.endc
.end
