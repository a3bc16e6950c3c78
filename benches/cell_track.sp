memory cell tracking bandwidth
* Three cells track INB at vin_lo, mid-range and vin_hi from ideal sources, write gates held
* at the boost level VC + VH. The figure is the -3 dB point of the voltage across Ci, the worst of the three.

vlo inb_lo 0 dc {vin_lo} ac 1
vmid inb_mid 0 dc {(vin_lo + vin_hi) / 2} ac 1
vhi inb_hi 0 dc {vin_hi} ac 1
vvc vc 0 {vc}
vrdb rdb 0 {vr}
vw w 0 {vc + vh}
vr r 0 0
vss vss 0 0

xlo inb_lo x_lo vc rdb w r vss sca_cell
xmid inb_mid x_mid vc rdb w r vss sca_cell
xhi inb_hi x_hi vc rdb w r vss sca_cell

.save v(inb_lo) v(x_lo) v(inb_mid) v(x_mid) v(inb_hi) v(x_hi)

.control
ac dec 50 10meg 100g
let across_lo = db(v(inb_lo) - v(x_lo))
let across_mid = db(v(inb_mid) - v(x_mid))
let across_hi = db(v(inb_hi) - v(x_hi))
meas ac f_lo when across_lo = -3.0103
meas ac f_mid when across_mid = -3.0103
meas ac f_hi when across_hi = -3.0103
compose levels values $&f_lo $&f_mid $&f_hi
let worst = vecmin(levels) / 1e6
let lo_mhz = f_lo / 1e6
echo "f3db_lo_mhz = $&lo_mhz"
let mid_mhz = f_mid / 1e6
echo "f3db_mid_mhz = $&mid_mhz"
let hi_mhz = f_hi / 1e6
echo "f3db_hi_mhz = $&hi_mhz"
echo "f3db_mhz = $&worst"
.endc
.end
