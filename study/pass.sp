storage node leakage at the bottom of the write-pass excursion
.param vc=0.7 vr=0.58 ww=1u wr=1u cpx=2f t_pass=100n
vpc vcn 0 {vc}
vpr rdb 0 {vr}
vlo inlo 0 {vin_lo}
vhi inhi 0 {vin_hi}
vsup vdd 0 {vdd}
vend tend 0 {t_pass+1n}
c1 xlo 0 {cpx}
c2 xhi 0 {cpx}
* Cell written at vin_hi with the input now at vin_lo, against one with the input still at vin_hi.
xlo inlo xlo 0 0 vcn rdb 0 memcell ww={ww} wr={wr}
xhi inhi xhi 0 0 vcn rdb 0 memcell ww={ww} wr={wr}
.ic v(xlo)={vc-(vin_hi-vin_lo)} v(xhi)={vc}
.tran 0.1n {t_pass+1n}
.control
save xlo xhi tend
run
let te = tend[0]
meas tran los find v(xlo) at=1n
meas tran loe find v(xlo) at=$&te
meas tran his find v(xhi) at=1n
meas tran hie find v(xhi) at=$&te
let low_uv = (los-loe)*1e6
let ref_uv = (his-hie)*1e6
let diff_uv = low_uv - ref_uv
echo "pass_low_uv = $&low_uv"
echo "pass_ref_uv = $&ref_uv"
echo "pass_disturb_uv = $&diff_uv"
.endc
.end
