armed wait: Sin on for 100 us with its refresh, one memory cell written before and after
* Two copies, one at vin_lo and one at vin_hi, each a Sin fed from rsource with a memory cell
* on its INB. SIN_EN rises at 10 ns and the cell is written 100 ns later and again after the
* wait of t_wait. Before each write the read switch ties the storage node to RDB at VR for
* 10 ns, so that both writes start from the same level: the write line's window is too short
* for the node to settle fully to VC, and the sample keeps a trace of where the node started. Each write is a pass: PASS is high from 5 ns before the write line rises to
* 5 ns after it falls. REFRESH is a 250 kHz square wave, so each half of Sin conducts for 2 us
* at a time and the halves change over at 2 us, 4 us and so on.
* Printed: armed_shift_mv, the largest change of the written sample, v(inb) - v(x) 3 ns after
* the write line starts to fall, between the two writes; armed_drift_mv, the largest change of
* v(inb) - v(in) between 1 us after SIN_EN rose and the end of the wait, both taken 1 us from
* the nearest REFRESH edge; boost_first_v and boost_last_v, the least voltage on half A's boost
* capacitor at the end of its first and its last 2 us of conduction in the wait.
* Write line as in benches/read.sp: high 1.60, 1.62 and 1.63 V, rise 0.96 ns (0.75 ns at the
* fast corners) and fall 400, 250 and 200 ps (10 to 90 %) at the slow, typical and fast
* corners, high for a window of three 0.5 ns intervals.
.param t_wait=100u
.param whigh={vdd < 1.1 ? 1.60 : vdd > 1.3 ? 1.63 : 1.62}
.param wrise={(vdd > 1.3 ? 0.75n : 0.96n) / 0.8}
.param wfall={(vdd < 1.1 ? 400p : vdd > 1.3 ? 200p : 250p) / 0.8}
.param ton=10n
.param tfirst={ton + 100n}
.param tsecond={ton + t_wait}
.param whold={max(1.5n, wrise + 10p)}
.param period=4u
.options rshunt=1e12

vdd vdd 0 {vdd}
vss vss 0 0
vvc vc 0 {vc}
vvh vh 0 {vh}
vrdb rdb 0 {vr}
vread r 0 pwl(0 0 {tfirst - 30n} 0 {tfirst - 30n + 100p} {vr + vh} {tfirst - 20n} {vr + vh} {tfirst - 20n + 100p} 0
+ {tsecond - 30n} 0 {tsecond - 30n + 100p} {vr + vh} {tsecond - 20n} {vr + vh} {tsecond - 20n + 100p} 0)
vsin sin_en 0 pwl(0 0 {ton} 0 {ton + 100p} {vdd})
vrefresh refresh 0 pulse(0 {vdd} {period / 2} 100p 100p {period / 2} {period})
vpass pass 0 pwl(0 0 {tfirst - 5n} 0 {tfirst - 5n + 100p} {vdd}
+ {tfirst + whold + 10n} {vdd} {tfirst + whold + 10n + 100p} 0
+ {tsecond - 5n} 0 {tsecond - 5n + 100p} {vdd}
+ {tsecond + whold + 10n} {vdd} {tsecond + whold + 10n + 100p} 0)
vw w 0 pwl(0 0 {tfirst} 0 {tfirst + wrise} {whigh} {tfirst + whold} {whigh} {tfirst + whold + wfall} 0
+ {tsecond} 0 {tsecond + wrise} {whigh} {tsecond + whold} {whigh} {tsecond + whold + wfall} 0)

* VIN_LO
vlo src_lo 0 {vin_lo}
rlo src_lo in_lo {rsource}
xsin_lo in_lo inb_lo sin_en refresh pass vh vdd vss ta_lo ba_lo test_sin_switch
xcell_lo inb_lo x_lo vc rdb w r vss sca_cell

* VIN_HI
vhi src_hi 0 {vin_hi}
rhi src_hi in_hi {rsource}
xsin_hi in_hi inb_hi sin_en refresh pass vh vdd vss ta_hi ba_hi test_sin_switch
xcell_hi inb_hi x_hi vc rdb w r vss sca_cell

.control
set started = `date +%s`
* times of the parameters above: tfirst 110 ns, tsecond 100.01 us, samples 3 ns after the
* write line starts to fall, which is at most 1.51 ns after it starts to rise
tran 1n 100.04u 0 100n
let sample_lo = v(inb_lo) - v(x_lo)
let sample_hi = v(inb_hi) - v(x_hi)
let drop_lo = v(inb_lo) - v(in_lo)
let drop_hi = v(inb_hi) - v(in_hi)
meas tran first_lo find sample_lo at=114.51n
meas tran first_hi find sample_hi at=114.51n
meas tran second_lo find sample_lo at=100.01451u
meas tran second_hi find sample_hi at=100.01451u
meas tran start_lo find drop_lo at=3u
meas tran start_hi find drop_hi at=3u
meas tran end_lo find drop_lo at=99u
meas tran end_hi find drop_hi at=99u
let boost_lo = v(ta_lo) - v(ba_lo)
let boost_hi = v(ta_hi) - v(ba_hi)
meas tran boost_first_lo find boost_lo at=1.9u
meas tran boost_first_hi find boost_hi at=1.9u
meas tran boost_last_lo find boost_lo at=97.9u
meas tran boost_last_hi find boost_hi at=97.9u
let boost_first_v = min(boost_first_lo, boost_first_hi)
let boost_last_v = min(boost_last_lo, boost_last_hi)
echo "boost_first_v = $&boost_first_v"
echo "boost_last_v = $&boost_last_v"
let armed_shift_mv = 1000 * max(abs(second_lo - first_lo), abs(second_hi - first_hi))
let armed_drift_mv = 1000 * max(abs(end_lo - start_lo), abs(end_hi - start_hi))
echo "armed_shift_mv = $&armed_shift_mv"
echo "armed_drift_mv = $&armed_drift_mv"
let run_time_s = `date +%s` - $started
echo "run_time_s = $&run_time_s"
.endc
.end
