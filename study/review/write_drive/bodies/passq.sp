* REVIEW: one pass of 64 intervals of 1 ns at ISTARVE = @IST@. Group A (three stages in a
* chain) gets a 3 ns window at 2 ns and then stays idle for the rest of the pass, group B (two
* stages) stays idle until its window at 62 ns. Nominal levels, 10 fF wiring per line, storage
* nodes start at VR + vin_lo - VB less 36 mV.
.param vc=0.70 vr=0.58 vb=0.50 vh=@VH@
.param x0={vr + vin_lo - vb - 0.036}
.options interp rshunt=1e12
vdd vdd 0 {vdd}
vvc vc 0 {vc}
vvh vh 0 {vh}
vinb inb 0 {vin_lo}
ist vdd istarve {@IST@}
vpa pa 0 pwl(0 0 2n 0 2.2n {vdd} 5.0n {vdd} 5.2n 0)
vpb pb 0 pwl(0 0 62n 0 62.2n {vdd} 65.0n {vdd} 65.2n 0)
xbias istarve vbp vdd 0 bias
xfa1 pa pab istarve vbp vdd 0 starved
xfa2 pab dina istarve vbp vdd 0 starved
xfb1 pb pbb istarve vbp vdd 0 starved
xfb2 pbb dinb istarve vbp vdd 0 starved
xa0 dina da1 wa0 ta0 istarve vbp vc vh vdd 0 @STAGE@
xa1 da1 da2 wa1 ta1 istarve vbp vc vh vdd 0 @STAGE@
xa2 da2 da3 wa2 ta2 istarve vbp vc vh vdd 0 @STAGE@
xb0 dinb db1 wb0 tb0 istarve vbp vc vh vdd 0 @STAGE@
xb1 db1 db2 wb1 tb1 istarve vbp vc vh vdd 0 @STAGE@
xla0 wa0 inb xa0c vc 0 wloadc cw=5f
xla1 wa1 inb xa1c vc 0 wloadc cw=5f
xla2 wa2 inb xa2c vc 0 wloadc cw=5f
xlb0 wb0 inb xb0c vc 0 wloadc cw=5f
xlb1 wb1 inb xb1c vc 0 wloadc cw=5f
.ic v(xa0c)={x0} v(xa1c)={x0} v(xa2c)={x0} v(xb0c)={x0} v(xb1c)={x0}
.control
tran 5p 70n
write stress.raw
.endc
.end
