input switch Sin: on-resistance of both halves at vin_lo, mid-range and vin_hi
* Three switches, each fed from an ideal source at its level, with 1 mA drawn out of INB and
* 0.2 pF on INB for the bus. SIN_EN rises at 1 ns and REFRESH at 40 ns, so half A conducts
* until 40 ns and half B after it. Printed: the on-resistance (IN - INB over 1 mA) of each half
* at each level, ron_ohm the largest, and vgs_v, the least gate drive of half A (TA - IN at
* 39 ns; TA is the boost capacitor's top plate, joined to the gate while the half conducts);
* ron_a_hi_ohm and vgs_hi_v are half A's at vin_hi, for the hand calculation.
.param imeas=1m
.options rshunt=1e12 klu
vdd vdd 0 {vdd}
vss vss 0 0
vvh vh 0 {vh}
vsin sin_en 0 pwl(0 0 1n 0 1.1n {vdd})
vrefresh refresh 0 pwl(0 0 40n 0 40.1n {vdd})
vpass pass 0 0

vlo in1 0 {vin_lo}
vmid in2 0 {(vin_lo + vin_hi) / 2}
vhi in3 0 {vin_hi}
xs1 in1 inb1 sin_en refresh pass vh vdd vss ta1 ba1 test_sin_switch
xs2 in2 inb2 sin_en refresh pass vh vdd vss ta2 ba2 test_sin_switch
xs3 in3 inb3 sin_en refresh pass vh vdd vss ta3 ba3 test_sin_switch
c1 inb1 0 0.2p
c2 inb2 0 0.2p
c3 inb3 0 0.2p
i1 inb1 0 pwl(0 0 10n 0 11n {imeas})
i2 inb2 0 pwl(0 0 10n 0 11n {imeas})
i3 inb3 0 pwl(0 0 10n 0 11n {imeas})

.control
set started = `date +%s`
* At a 1 ns largest step half B's boost came out up to 1.6 ohm off at slow_hot; 0.1 ns stays
* within 0.04 ohm of a 20 ps step.
tran 20p 80n 0 0.1n
let drop1 = v(in1) - v(inb1)
let drop2 = v(in2) - v(inb2)
let drop3 = v(in3) - v(inb3)
let gate1 = v(ta1) - v(in1)
let gate2 = v(ta2) - v(in2)
let gate3 = v(ta3) - v(in3)
meas tran a1 find drop1 at=39n
meas tran a2 find drop2 at=39n
meas tran a3 find drop3 at=39n
meas tran b1 find drop1 at=79n
meas tran b2 find drop2 at=79n
meas tran b3 find drop3 at=79n
meas tran g1 find gate1 at=39n
meas tran g2 find gate2 at=39n
meas tran g3 find gate3 at=39n
let ron_lo_ohm = max(a1, b1) / 1m
let ron_mid_ohm = max(a2, b2) / 1m
let ron_hi_ohm = max(a3, b3) / 1m
let ron_ohm = max(ron_lo_ohm, max(ron_mid_ohm, ron_hi_ohm))
let vgs_v = min(g1, min(g2, g3))
let vgs_hi_v = g3
let ron_a_hi_ohm = a3 / 1m
echo "ron_lo_ohm = $&ron_lo_ohm"
echo "ron_mid_ohm = $&ron_mid_ohm"
echo "ron_hi_ohm = $&ron_hi_ohm"
echo "ron_ohm = $&ron_ohm"
echo "vgs_v = $&vgs_v"
echo "ron_a_hi_ohm = $&ron_a_hi_ohm"
echo "vgs_hi_v = $&vgs_hi_v"
let run_time_s = `date +%s` - $started
echo "run_time_s = $&run_time_s"
.endc
.end
