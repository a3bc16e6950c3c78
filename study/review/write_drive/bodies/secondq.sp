* REVIEW: one stage fired twice, the second window GAP after the first, at ISTARVE = @IST@.
* Nominal levels, 10 fF wiring, storage node from VR + vin_lo - VB less 36 mV. No stress
* waveform, a free step between the windows.
.param vc=0.70 vr=0.58 vb=0.50 vh=1.00
.param x0={vr + vin_lo - vb - 0.036}
.param gap=@GAP@
vdd vdd 0 {vdd}
vvc vc 0 {vc}
vvh vh 0 {vh}
vinb inb 0 {vin_lo}
ist vdd istarve {@IST@}
vpa pa 0 pwl(0 0 2n 0 2.2n {vdd} 5.0n {vdd} 5.2n 0 {2n+gap} 0 {2.2n+gap} {vdd} {5.0n+gap} {vdd} {5.2n+gap} 0)
xbias istarve vbp vdd 0 bias
xfa1 pa pab istarve vbp vdd 0 starved
xfa2 pab dina istarve vbp vdd 0 starved
xa0 dina da1 wa0 ta0 istarve vbp vc vh vdd 0 @STAGE@
xla0 wa0 inb xa0c vc 0 wloadc cw=5f
.ic v(xa0c)={x0}
.save v(wa0) v(xa0.t) v(xa0.g) v(xa0c)
.control
tran 5p @TSTOP@ 0 @TMAX@
meas tran w1 find v(wa0) at=4.5n
meas tran w2 find v(wa0) at=@TW2@
meas tran t1 find v(xa0.t) at=2n
meas tran tafter find v(xa0.t) at=8n
meas tran t2 find v(xa0.t) at=@TT2@
let dw = (w2 - w1)*1000
echo "R: gap @GAP@: W first $&w1 second $&w2 (change $&dw mV); T before first $&t1, after first $&tafter, before second $&t2"
.endc
.end
