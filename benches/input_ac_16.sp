input bandwidth: rsource, Sin and the 16-cell row with the last three cells tracking
* AC from rsource into IN, through Sin (half A on) onto INB, with the write gates of cells 13
* to 15 at the drawn write driver's high level and every other gate at 0. The -3 dB point of
* the voltage across cell 15's capacitor, v(inb) - v(x15), at vin_lo, mid-range and vin_hi.
* The row is extracted with C only, so INB is one node; its Metal5 bus adds about 1.5 ohm
* against the 100 ohm of source and switch.
* An AC analysis starts from an operating point, which knows nothing of the charge on the
* boost capacitor. A transient of 40 ns first lets half A boot, and its capacitor voltage
* TA - BA is then held by a source for the operating points of the AC runs. At Vds = 0 the
* switch's small-signal conductance does not depend on whether its gate follows the input,
* so the held capacitor changes the result only through its own 1 pF, in series with the
* gate's few tens of fF.
* Write gates: 1.677, 1.678 and 1.677 V at the slow, typical and fast corners, the write_high
* figures of the lean chain in signoff/sca_chain.toml, each the lower of the two corners of a
* supply.
.param whigh={vdd < 1.1 ? 1.677 : vdd > 1.3 ? 1.677 : 1.678}
.param level=0
.param vin={vin_lo + level * (vin_hi - vin_lo) / 2}
.options rshunt=1e12 klu

vdd vdd 0 {vdd}
vss vss 0 0
vvc vc 0 {vc}
vvb vb 0 {vb}
vvh vh 0 {vh}
vrdb rdb 0 {vr}
vaout aout 0 {vr}
vwon won 0 {whigh}
vsin sin_en 0 dc {vdd} pwl(0 0 1n 0 1.1n {vdd})
vrefresh refresh 0 0
vpass pass 0 0

* SOURCE AND SWITCH
vsrc src 0 dc {vin} ac 1
rsrc src in {rsource}
xsin in inb sin_en refresh pass vh vdd vss ta ba test_sin_switch

* HELD CAPACITOR, OPEN DURING THE TRANSIENT
vboost ta held 0
rboost held ba 1e15

* ROW
xrow inb vc rdb aout vb vh 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 won won won 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 x0 x8 x15 vdd vss sca_row16

.control
set started = `date +%s`
tran 0.1n 40n 0 1n
let capv = v(ta) - v(ba)
meas tran boost find capv at=39n
echo "boost_v = $&boost"
set held = "$&boost"

alterparam level = 0
reset
alter vboost dc = $held
alter rboost = 1e-3
ac dec 40 10meg 20g
let cap = db(v(inb) - v(x15))
meas ac f3 when cap = -3.0103 fall=1
let f_mhz = f3 / 1e6
echo "f3db_level0_mhz = $&f_mhz"

alterparam level = 1
reset
alter vboost dc = $held
alter rboost = 1e-3
ac dec 40 10meg 20g
let cap = db(v(inb) - v(x15))
meas ac f3 when cap = -3.0103 fall=1
let f_mhz = f3 / 1e6
echo "f3db_level1_mhz = $&f_mhz"

alterparam level = 2
reset
alter vboost dc = $held
alter rboost = 1e-3
ac dec 40 10meg 20g
let cap = db(v(inb) - v(x15))
meas ac f3 when cap = -3.0103 fall=1
let f_mhz = f3 / 1e6
echo "f3db_level2_mhz = $&f_mhz"

let worst = min(ac1.f_mhz, min(ac2.f_mhz, ac3.f_mhz))
echo "f3db_mhz = $&worst"
let run_time_s = `date +%s` - $started
echo "run_time_s = $&run_time_s"
.endc
.end
