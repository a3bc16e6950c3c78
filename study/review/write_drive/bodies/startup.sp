* REVIEW: power-up with the chain idle, then a first pass. Every node starts at 0. VDD (with
* ISTARVE and the input), VC and VH each ramp over 10 us, starting at TV, TC and TH. The first
* pass window comes at 60 us. Two stages of candidate P with their line loads.
.param vc=0.70 vr=0.58 vb=0.50 vh=1.00
.param tv=@TV@ tc=@TC@ th=@TH@ tr=10u
vdd vdd 0 pwl(0 0 {tv} 0 {tv+tr} {vdd})
vvc vc 0 pwl(0 0 {tc} 0 {tc+tr} {vc})
vvh vh 0 pwl(0 0 {th} 0 {th+tr} {vh})
vinb inb 0 pwl(0 0 {tv} 0 {tv+tr} {vin_lo})
ist vdd istarve pwl(0 0 {tv} 0 {tv+tr} {@IST@})
vin pulse 0 pwl(0 0 60u 0 {60u+0.2n} {vdd} {60u+1.5n} {vdd} {60u+1.7n} 0)
xbias istarve vbp vdd 0 bias
xf1 pulse pulseb istarve vbp vdd 0 starved
xf2 pulseb din istarve vbp vdd 0 starved
xp0 din dp1 wp0 tp0 istarve vbp vc vh vdd 0 stage_p
xp1 dp1 dp2 wp1 tp1 istarve vbp vc vh vdd 0 stage_p
xlp0 wp0 inb xp0c vc 0 wloadc cw=5f
xlp1 wp1 inb xp1c vc 0 wloadc cw=5f
.control
tran 1n 62u 0 5n
write stress.raw
meas tran wmax0 max v(wp0) from=0 to=59.9u
meas tran wmax1 max v(wp1) from=0 to=59.9u
meas tran tpre find v(xp0.t) at=59.99u
meas tran gpre find v(xp0.g) at=59.99u
meas tran bmax max v(xp0.b) from=0 to=59.9u
meas tran tmax0 max v(xp0.t) from=0 to=59.9u
meas tran tmin0 min v(xp0.t) from=0 to=59.9u
meas tran whi max v(wp0) from=60u to=62u
echo "R: W max before pass $&wmax0 $&wmax1, B max $&bmax, T range $&tmin0 .. $&tmax0, T before pass $&tpre, G $&gpre, W peak in pass $&whi"
.endc
.end
