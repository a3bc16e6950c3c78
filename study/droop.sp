held storage node droop over t_hold
.param vc=0.7 vb=0.5 vr=0.58 ww=1u wr=1u cpx=2f
vpc vcn 0 {vc}
vpr rdb 0 {vr}
vpb inb 0 {vb}
vsup vdd 0 {vdd}
vend tend 0 {t_hold+10n}
c1 x1 0 {cpx}
c2 x2 0 {cpx}
c3 x3 0 {cpx}
xc1 inb x1 0 0 vcn rdb 0 memcell ww={ww} wr={wr}
xc2 inb x2 0 0 vcn rdb 0 memcell ww={ww} wr={wr}
xc3 inb x3 0 0 vcn rdb 0 memcell ww={ww} wr={wr}
.ic v(x1)=0.3 v(x2)=0.6 v(x3)=0.9
.tran 1n {t_hold+10n}
.control
save x1 x2 x3 tend
run
let te = tend[0]
meas tran x1s find v(x1) at=10n
meas tran x2s find v(x2) at=10n
meas tran x3s find v(x3) at=10n
meas tran x1e find v(x1) at=$&te
meas tran x2e find v(x2) at=$&te
meas tran x3e find v(x3) at=$&te
* Positive when the voltage across Ci falls.
let d030 = (x1s-x1e)*1000
let d060 = (x2s-x2e)*1000
let d090 = (x3s-x3e)*1000
let worst = max(abs(d030), max(abs(d060), abs(d090)))
echo "droop030_mv = $&d030"
echo "droop060_mv = $&d060"
echo "droop090_mv = $&d090"
echo "droop_mv = $&worst"
.endc
.end
