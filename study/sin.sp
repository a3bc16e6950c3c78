Input switch Sin: on-resistance, delivered gate drive, boost loss and hold-off of each half
* Three switches at vin_lo, mid-range and vin_hi. 1 mA leaves INB from 50 ns to 2.45 us, so
* the drop from IN gives the on-resistance. 0.2 pF on INB stands for the bus. SIN_EN rises at 5 ns. REFRESH rises at 105 ns and falls at 2.105 us, so
* half A conducts up to 105 ns and half B for the 2 us that one half conducts at a 250 kHz
* REFRESH. PASS is high from 2.2 to 2.3 us and REFRESH rises again at 2.25 us inside it, so
* the halves change over only when PASS falls. SIN_EN falls at 2.5 us. Every node is kept for
* the device stress check (post script).
.param vh=1.00 imeas=1m
.options method=gear
vdd vdd 0 {vdd}
vvh vh 0 {vh}
vsin sin_en 0 pwl(0 0 5n 0 5.1n {vdd} 2.5u {vdd} 2.5001u 0)
vref refresh 0 pwl(0 0 105n 0 105.1n {vdd} 2.105u {vdd} 2.1051u 0 2.25u 0 2.2501u {vdd})
vpass pass 0 pwl(0 0 2.2u 0 2.2001u {vdd} 2.3u {vdd} 2.3001u 0)
vlo in1 0 {vin_lo}
vmid in2 0 {(vin_lo+vin_hi)/2}
vhi in3 0 {vin_hi}
cbus1 inb1 0 0.2p
i1 inb1 0 pwl(0 0 50n 0 51n {imeas} 2.45u {imeas} 2.451u 0)
cbus2 inb2 0 0.2p
i2 inb2 0 pwl(0 0 50n 0 51n {imeas} 2.45u {imeas} 2.451u 0)
cbus3 inb3 0 0.2p
i3 inb3 0 pwl(0 0 50n 0 51n {imeas} 2.45u {imeas} 2.451u 0)
xs1 in1 inb1 sin_en refresh pass vh vdd 0 ta1 ba1 sin_switch
xs2 in2 inb2 sin_en refresh pass vh vdd 0 ta2 ba2 sin_switch
xs3 in3 inb3 sin_en refresh pass vh vdd 0 ta3 ba3 sin_switch
.control
tran 10p 2.6u 0 20n
write stress.raw
let drop1 = v(in1)-v(inb1)
let ga1 = v(xs1.xa.g)-v(in1)
let gb1 = v(xs1.xb.g)-v(in1)
meas tran a1 find drop1 at=100n
meas tran b1 find drop1 at=2.1u
meas tran ga_on1 find ga1 at=100n
meas tran gb_on1 find gb1 at=200n
meas tran gb_end1 find gb1 at=2.1u
meas tran ga_pass1 find ga1 at=2.29u
meas tran gb_pass1 find gb1 at=2.29u
meas tran ga_after1 find ga1 at=2.4u
meas tran gb_after1 find gb1 at=2.4u
let ron_a1 = a1/1m
let ron_b1 = b1/1m
let loss1 = (gb_on1 - gb_end1)*1000
echo "ron_a_1 = $&ron_a1"
echo "ron_b_1 = $&ron_b1"
echo "vgs_a_1 = $&ga_on1"
echo "vgs_b_1 = $&gb_on1"
echo "loss_2us_mv_1 = $&loss1"
echo "held_off_a_1 = $&ga_pass1"
echo "held_off_b_1 = $&gb_pass1"
echo "after_a_1 = $&ga_after1"
echo "after_b_1 = $&gb_after1"

let drop2 = v(in2)-v(inb2)
let ga2 = v(xs2.xa.g)-v(in2)
let gb2 = v(xs2.xb.g)-v(in2)
meas tran a2 find drop2 at=100n
meas tran b2 find drop2 at=2.1u
meas tran ga_on2 find ga2 at=100n
meas tran gb_on2 find gb2 at=200n
meas tran gb_end2 find gb2 at=2.1u
meas tran ga_pass2 find ga2 at=2.29u
meas tran gb_pass2 find gb2 at=2.29u
meas tran ga_after2 find ga2 at=2.4u
meas tran gb_after2 find gb2 at=2.4u
let ron_a2 = a2/1m
let ron_b2 = b2/1m
let loss2 = (gb_on2 - gb_end2)*1000
echo "ron_a_2 = $&ron_a2"
echo "ron_b_2 = $&ron_b2"
echo "vgs_a_2 = $&ga_on2"
echo "vgs_b_2 = $&gb_on2"
echo "loss_2us_mv_2 = $&loss2"
echo "held_off_a_2 = $&ga_pass2"
echo "held_off_b_2 = $&gb_pass2"
echo "after_a_2 = $&ga_after2"
echo "after_b_2 = $&gb_after2"

let drop3 = v(in3)-v(inb3)
let ga3 = v(xs3.xa.g)-v(in3)
let gb3 = v(xs3.xb.g)-v(in3)
meas tran a3 find drop3 at=100n
meas tran b3 find drop3 at=2.1u
meas tran ga_on3 find ga3 at=100n
meas tran gb_on3 find gb3 at=200n
meas tran gb_end3 find gb3 at=2.1u
meas tran ga_pass3 find ga3 at=2.29u
meas tran gb_pass3 find gb3 at=2.29u
meas tran ga_after3 find ga3 at=2.4u
meas tran gb_after3 find gb3 at=2.4u
let ron_a3 = a3/1m
let ron_b3 = b3/1m
let loss3 = (gb_on3 - gb_end3)*1000
echo "ron_a_3 = $&ron_a3"
echo "ron_b_3 = $&ron_b3"
echo "vgs_a_3 = $&ga_on3"
echo "vgs_b_3 = $&gb_on3"
echo "loss_2us_mv_3 = $&loss3"
echo "held_off_a_3 = $&ga_pass3"
echo "held_off_b_3 = $&gb_pass3"
echo "after_a_3 = $&ga_after3"
echo "after_b_3 = $&gb_after3"

.endc
.end
