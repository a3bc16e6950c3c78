write-switch gate to node voltage at turn-on and while tracking a full-scale step
.param vc=0.7 vh=1.2 ww=1u wr=1u cpx=2f trise=100p tstep=300p tedge=200p
vsup vdd 0 {vdd}
vpc vcn 0 {vc}
vpr rdb 0 0.58
vin inb 0 pwl(0 {vin_lo} 3n {vin_lo} {3n+tedge} {vin_hi} 5n {vin_hi} {5n+tedge} {vin_lo})
vwp wlp 0 pwl(0 0 1n 0 {1n+trise} {vc+vdd} 7n {vc+vdd} {7n+trise} 0)
vwh wlh 0 pwl(0 0 1n 0 {1n+trise} {vc+vh} 7n {vc+vh} {7n+trise} 0)
vwt wlt 0 pwl(0 0 1n 0 {1n+trise} {vdd} {1n+tstep} {vdd} {1n+tstep+trise} {vc+vh} 7n {vc+vh} {7n+trise} 0)
cp xp 0 {cpx}
ch xh 0 {cpx}
ct xt 0 {cpx}
xcp inb xp wlp 0 vcn rdb 0 memcell ww={ww} wr={wr}
xch inb xh wlh 0 vcn rdb 0 memcell ww={ww} wr={wr}
xct inb xt wlt 0 vcn rdb 0 memcell ww={ww} wr={wr}
* Node left at the bottom of the pass excursion by an earlier sample at vin_hi.
.ic v(xp)={vc-(vin_hi-vin_lo)} v(xh)={vc-(vin_hi-vin_lo)} v(xt)={vc-(vin_hi-vin_lo)}
.tran 2p 8n
.control
save wlp wlh wlt xp xh xt
run
let gp = v(wlp)-v(xp)
let gh = v(wlh)-v(xh)
let gt = v(wlt)-v(xt)
meas tran onp max gp from=1n to=3n
meas tran onh max gh from=1n to=3n
meas tran ont max gt from=1n to=3n
meas tran trackp max gp from=3n to=7n
meas tran trackh max gh from=3n to=7n
meas tran statp find gp at=2.9n
meas tran stath find gh at=2.9n
echo "gate_node_turnon_vddboost_v = $&onp"
echo "gate_node_turnon_v = $&onh"
echo "gate_node_turnon_twostep_v = $&ont"
echo "gate_node_track_vddboost_v = $&trackp"
echo "gate_node_track_v = $&trackh"
echo "gate_node_static_vddboost_v = $&statp"
echo "gate_node_static_v = $&stath"
.endc
.end
