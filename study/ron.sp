switch on-resistance against channel level and gate drive
.param vc=0.7 vr=0.58
vp pv 0 {vdd}
vpc pc 0 {vc}
vpr pr 0 {vr}
vg g 0 {vc+vdd}
vs s 0 {vc-0.005}
vd1 d1 0 {vc+0.005}
vd2 d2 0 {vc+0.005}
vd4 d4 0 {vc+0.005}
x1 d1 g s 0 nsw w=1u
x2 d2 g s 0 nsw w=2u
x4 d4 g s 0 nsw w=4u
.control
op
let vcv = v(pc)
let vrv = v(pr)
set vc = "$&vcv"
set vr = "$&vrv"

* WIDTH, GATE AT VC + VDD
let r1 = 1u*0.01/(-i(vd1))*1000
let r2 = 2u*0.01/(-i(vd2))*1000
let r4 = 4u*0.01/(-i(vd4))*1000
echo "wsw_w1_kohm_um = $&r1"
echo "wsw_w2_kohm_um = $&r2"
echo "wsw_w4_kohm_um = $&r4"

* PASS EXCURSION, GATE STAYS AT VC + VDD
let vsl = $vc - 0.6 - 0.005
let vdl = $vc - 0.6 + 0.005
alter vs dc = $&vsl
alter vd2 dc = $&vdl
op
let r = 2u*0.01/(-i(vd2))*1000
echo "wsw_lo_kohm_um = $&r"

let vsl = $vc + 0.6 - 0.005
let vdl = $vc + 0.6 + 0.005
alter vs dc = $&vsl
alter vd2 dc = $&vdl
op
let r = 2u*0.01/(-i(vd2))*1000
echo "wsw_hi_kohm_um = $&r"

* GATE DRIVE ABOVE VC
let lev = $vc
let vsl = lev - 0.005
let vdl = lev + 0.005
alter vs dc = $&vsl
alter vd2 dc = $&vdl
foreach tag 080 090 100 108 110 120 132
  let gl = $vc + $tag/100
  alter vg dc = $&gl
  op
  let r = 2u*0.01/(-i(vd2))*1000
  echo "wsw_kohm_um_vgs$tag = $&r"
end

* GATE DRIVE ABOVE VR
let lev = $vr
let vsl = lev - 0.005
let vdl = lev + 0.005
alter vs dc = $&vsl
alter vd2 dc = $&vdl
foreach tag 080 090 100 108 110 120 132
  let gl = $vr + $tag/100
  alter vg dc = $&gl
  op
  let r = 2u*0.01/(-i(vd2))*1000
  echo "rsw_kohm_um_vgs$tag = $&r"
end
.endc
.end
