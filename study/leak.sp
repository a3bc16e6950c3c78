off-switch leakage of a storage node against its level
.param vc=0.7 vr=0.58
vpc pc 0 {vc}
vpr pr 0 {vr}
vxw1 xw1 0 0.3
vxw4 xw4 0 0.3
vxr1 xr1 0 0.3
vxr4 xr4 0 0.3
xw1 xw1 0 pc 0 nsw w=1u
xw4 xw4 0 pc 0 nsw w=4u
xr1 xr1 0 pr 0 nsw w=1u
xr4 xr4 0 pr 0 nsw w=4u
.control
* Current leaving the node in pA per um, positive when the node discharges.
foreach tag 010 015 020 030 060 090 110 130
  let lev = $tag/100
  alter vxw1 dc = $&lev
  alter vxw4 dc = $&lev
  alter vxr1 dc = $&lev
  alter vxr4 dc = $&lev
  op
  let w1 = -i(vxw1)/1p
  let w4 = -i(vxw4)/4p
  let r1 = -i(vxr1)/1p
  let r4 = -i(vxr4)/4p
  echo "wsw_pa_um_x$tag = $&w1"
  echo "wsw4_pa_um_x$tag = $&w4"
  echo "rsw_pa_um_x$tag = $&r1"
  echo "rsw4_pa_um_x$tag = $&r4"
end
.endc
.end
