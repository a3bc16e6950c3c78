Sin boost held by charge alone during an armed wait

.param cboost = 1p
.param boost_level = {vin_hi + vh}

* SUPPLIES AND INPUT
vdd vdd 0 {vdd}
vin in 0 {vin_hi}
venable enable_b 0 0

* BOOSTED GATE NODE
* The boost capacitor keeps the gate at IN + VH. The cascoded pull-down is off
* (lower gate low), so its leakage is the only load on the gate node here.
cboost gate in {cboost}
vsense gate gate_pd 0
xpull gate_pd mid vdd enable_b 0 review_pulldown
.ic v(gate)={boost_level}

* LONE DEVICE FOR THE PER-MICRON FIGURE
vdrain drain 0 {vdd}
xsingle drain 0 0 0 sg13_lv_nmos w=1u l=0.13u

.save v(gate) v(mid) v(in) i(vsense) i(vdrain)

.control
tran 1u 20m

meas tran leak_start find i(vsense) at=1u
meas tran mid_start find v(mid) at=1u
meas tran gate_10u find v(gate) at=10u
meas tran gate_100u find v(gate) at=100u
meas tran gate_1m find v(gate) at=1m
meas tran in_level find v(in) at=1u
meas tran single_leak find i(vdrain) at=1u
let level = v(gate)[0]
let level_50mv = level - 0.05
let level_100mv = level - 0.1
let level_half = level - (level - in_level) / 2
meas tran t_50mv when v(gate)=$&level_50mv fall=1
meas tran t_100mv when v(gate)=$&level_100mv fall=1
meas tran t_half when v(gate)=$&level_half fall=1

* LOSS AGAINST WAIT
let leak_pa = leak_start * 1e12
let single_pa_per_um = -single_leak * 1e12
let upper_vds = level - mid_start
let loss_10us_mv = (level - gate_10u) * 1e3
let loss_100us_mv = (level - gate_100u) * 1e3
let loss_1ms_mv = (level - gate_1m) * 1e3
let overdrive_100us = gate_100u - in_level
let overdrive_1ms = gate_1m - in_level
let wait_50mv_us = t_50mv * 1e6
let wait_100mv_us = t_100mv * 1e6
let wait_half_us = t_half * 1e6

echo "level_v = $&level"
echo "leak_pa = $&leak_pa"
echo "single_leak_pa_per_um = $&single_pa_per_um"
echo "upper_vds_v = $&upper_vds"
echo "lower_vds_v = $&mid_start"
echo "loss_10us_mv = $&loss_10us_mv"
echo "loss_100us_mv = $&loss_100us_mv"
echo "loss_1ms_mv = $&loss_1ms_mv"
echo "overdrive_100us_v = $&overdrive_100us"
echo "overdrive_1ms_v = $&overdrive_1ms"
echo "wait_to_50mv_us = $&wait_50mv_us"
echo "wait_to_100mv_us = $&wait_100mv_us"
echo "wait_to_half_boost_us = $&wait_half_us"
.endc

.end
