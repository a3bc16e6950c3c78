* REVIEW copy of study/write_drive.sp with storage-node start X0, VH, wiring per section CW
* and bias IST as parameters. Four stages of candidate P, 1.5 ns pulse.
.param vc=0.70 vr=0.58 vb=0.50 vh=@VH@
.param x0=@X0@
.options interp rshunt=1e12
vdd vdd 0 {vdd}
vvc vc 0 {vc}
vvh vh 0 {vh}
vinb inb 0 {vin_lo}
ist vdd istarve {@IST@}
vin pulse 0 pwl(0 0 1n 0 1.2n {vdd} 2.5n {vdd} 2.7n 0)
xbias istarve vbp vdd 0 bias
xf1 pulse pulseb istarve vbp vdd 0 starved
xf2 pulseb din istarve vbp vdd 0 starved
xp0 din dp1 wp0 tp0 istarve vbp vc vh vdd 0 @STAGE@
xp1 dp1 dp2 wp1 tp1 istarve vbp vc vh vdd 0 @STAGE@
xp2 dp2 dp3 wp2 tp2 istarve vbp vc vh vdd 0 @STAGE@
xp3 dp3 dp4 wp3 tp3 istarve vbp vc vh vdd 0 @STAGE@
xlp0 wp0 inb xp0c vc 0 wloadc cw=@CW@
xlp1 wp1 inb xp1c vc 0 wloadc cw=@CW@
xlp2 wp2 inb xp2c vc 0 wloadc cw=@CW@
xlp3 wp3 inb xp3c vc 0 wloadc cw=@CW@
.ic v(xp0c)={x0} v(xp1c)={x0} v(xp2c)={x0} v(xp3c)={x0}
.control
tran 2p 12n
write stress.raw
foreach k 1 2
  let top = vecmax(v(wp$k))
  meas tran up when v(wp$k)=0.5*top rise=1
  meas tran down when v(wp$k)=0.5*top fall=1
  let middle = (up + down) / 2
  meas tran high find v(wp$k) at=middle
  let upper = 0.9 * high
  let lower = 0.1 * high
  meas tran rb when v(wp$k)=lower rise=1
  meas tran rt when v(wp$k)=upper rise=1
  meas tran ft when v(wp$k)=upper fall=1
  meas tran fb when v(wp$k)=lower fall=1
  let rise = (rt - rb)*1e12
  let fall = (fb - ft)*1e12
  echo "R: stage $k high $&high peak $&top rise_ps $&rise fall_ps $&fall"
end
.endc
.end
