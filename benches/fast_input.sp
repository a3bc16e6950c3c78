fast input: a full-scale 800 MHz sine and the fastest step through Sin onto the 16-cell row
* IN is driven through rsource. SIN_EN rises at 1 ns, and a pass writes cells 0 to 15 one
* interval_lo apart with three write lines high at once, from 2.5 ns. The input is a sine from
* vin_lo to vin_hi at 800 MHz for five periods from 3 ns, then rises to vin_hi, falls to
* vin_lo in 50 ps at 10.5 ns and rises back in 50 ps at 12 ns. Every node is kept at a 10 ps
* step for the device stress check (post script): the fastest edge, 50 ps at IN, then has
* five points.
* The storage nodes start where the armed wait leaves them. After the clear a node sits at
* VR + vin - VB, and while the channel waits armed for t_arm it drifts by its leakage. The
* drift is found at the lowest such level, VR + vin_lo - VB, from the current that holds X8
* there (op) and X8's capacitance (AC at 1 MHz), and every node starts that much lower.
* Write lines as in benches/read.sp: high 1.60, 1.62 and 1.63 V, rise 0.96 ns (0.75 ns at the
* fast corners) and fall 400, 250 and 200 ps (10 to 90 %) at the slow, typical and fast corners.
* Printed: drift_mv (negative: the nodes fall), x_start_v, run_time_s, and the stress figures.
.param whigh={vdd < 1.1 ? 1.60 : vdd > 1.3 ? 1.63 : 1.62}
.param wrise={(vdd > 1.3 ? 0.75n : 0.96n) / 0.8}
.param wfall={(vdd < 1.1 ? 400p : vdd > 1.3 ? 200p : 250p) / 0.8}
.param dt={interval_lo}
.param twrite=2.5n
.param mid={(vin_lo + vin_hi) / 2}
.param amp={(vin_hi - vin_lo) / 2}
.param x_clear={vr + vin_lo - vb}
.param drift=0
.param x_mid={vr + mid - vb + drift}
.options rshunt=1e12 klu

vdd vdd 0 {vdd}
vss vss 0 0
vvc vc 0 {vc}
vvb vb 0 {vb}
vvh vh 0 {vh}
vrdb rdb 0 {vr}
vaout aout 0 {vr}
vsin sin_en 0 pwl(0 0 1n 0 1.1n {vdd})
vrefresh refresh 0 0
vpass pass 0 pwl(0 0 2n 0 2.1n {vdd})

* INPUT
vstep stepwave 0 pwl(0 {mid} 9.25n {mid} 9.75n {vin_hi} 10.5n {vin_hi} 10.55n {vin_lo} 12n {vin_lo} 12.05n {vin_hi})
bsrc src 0 v = time < 9.25n ? {mid} + {amp} * sin(2 * pi * 800e6 * max(time - 3n, 0)) : v(stepwave)
rsrc src in {rsource}
xsin in inb sin_en refresh pass vh vdd vss ta ba test_sin_switch

* WRITE LINES
.subckt line w start=4n high=1.6 rise=1n fall=0.5n window=1.5n
.param top={max(window, rise + 10p)}
vw w 0 pwl(0 0 {start} 0 {start + rise} {high} {start + top} {high} {start + top + fall} 0)
.ends line
xw0 w0 line high={whigh} rise={wrise} fall={wfall} window={3 * dt} start={twrite + 0 * dt}
xw1 w1 line high={whigh} rise={wrise} fall={wfall} window={3 * dt} start={twrite + 1 * dt}
xw2 w2 line high={whigh} rise={wrise} fall={wfall} window={3 * dt} start={twrite + 2 * dt}
xw3 w3 line high={whigh} rise={wrise} fall={wfall} window={3 * dt} start={twrite + 3 * dt}
xw4 w4 line high={whigh} rise={wrise} fall={wfall} window={3 * dt} start={twrite + 4 * dt}
xw5 w5 line high={whigh} rise={wrise} fall={wfall} window={3 * dt} start={twrite + 5 * dt}
xw6 w6 line high={whigh} rise={wrise} fall={wfall} window={3 * dt} start={twrite + 6 * dt}
xw7 w7 line high={whigh} rise={wrise} fall={wfall} window={3 * dt} start={twrite + 7 * dt}
xw8 w8 line high={whigh} rise={wrise} fall={wfall} window={3 * dt} start={twrite + 8 * dt}
xw9 w9 line high={whigh} rise={wrise} fall={wfall} window={3 * dt} start={twrite + 9 * dt}
xw10 w10 line high={whigh} rise={wrise} fall={wfall} window={3 * dt} start={twrite + 10 * dt}
xw11 w11 line high={whigh} rise={wrise} fall={wfall} window={3 * dt} start={twrite + 11 * dt}
xw12 w12 line high={whigh} rise={wrise} fall={wfall} window={3 * dt} start={twrite + 12 * dt}
xw13 w13 line high={whigh} rise={wrise} fall={wfall} window={3 * dt} start={twrite + 13 * dt}
xw14 w14 line high={whigh} rise={wrise} fall={wfall} window={3 * dt} start={twrite + 14 * dt}
xw15 w15 line high={whigh} rise={wrise} fall={wfall} window={3 * dt} start={twrite + 15 * dt}

* ROW
xrow inb vc rdb aout vb vh 0 0 w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 x0 x8 x15 vdd vss sca_row16

* LEAKAGE PROBE ON X8, OPEN IN THE TRANSIENT
vprobe held 0 {x_clear}
rprobe held x8 1e-3
iprobe 0 x8 dc 0 ac 1

.ic v(inb)={mid} v(x0)={x_mid} v(xrow.x1)={x_mid} v(xrow.x2)={x_mid} v(xrow.x3)={x_mid}
+ v(xrow.x4)={x_mid} v(xrow.x5)={x_mid} v(xrow.x6)={x_mid} v(xrow.x7)={x_mid} v(x8)={x_mid}
+ v(xrow.x9)={x_mid} v(xrow.x10)={x_mid} v(xrow.x11)={x_mid} v(xrow.x12)={x_mid}
+ v(xrow.x13)={x_mid} v(xrow.x14)={x_mid} v(x15)={x_mid}

.control
set started = `date +%s`

* DRIFT OVER T_ARM
op
let leak = i(vprobe)
set leak_value = "$&leak"
alter rprobe = 1e15
ac lin 1 1meg 1meg
let cnode = 1 / (2 * pi * 1e6 * abs(imag(v(x8))))
* t_arm = 0.5 ms
let drift_v = $leak_value * 0.5e-3 / cnode
let drift_mv = 1000 * drift_v
echo "drift_mv = $&drift_mv"
set drift_value = "$&drift_v"

* PASS
alterparam drift = $drift_value
reset
alter rprobe = 1e15
alter iprobe ac = 0
tran 10p 14n 0 10p
write stress.raw
meas tran x_start_v find v(xrow.x4) at=0.5n
echo "x_start_v = $&x_start_v"
let run_time_s = `date +%s` - $started
echo "run_time_s = $&run_time_s"
.endc
.end
