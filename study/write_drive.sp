Lean write drive: write-line level, edges and device stress of the chosen stage
* A chain of four stages of candidate R is fed by a 1.5 ns pulse with 200 ps edges through two
* starved inverters at istarve_max, the drawn mirror's ratio of 14. Candidates N and P ran side
* by side in the deck's first version, Q in a later one. Stages 1 and 2 are measured; the window
* is set by the chain's head and is not judged here. Each write line carries 60 um of wiring
* and a memory cell whose storage node starts at VR + vin_lo - VB less 36 mV, the drift over
* t_arm. Every node is kept at a 2 ps step for the device stress check (post script). The high
* level of a line is its level midway between its half-swing crossings; its peak, a brief bump
* of the boost capacitor's bottom plate through the gate-drain capacitance of its driver as the
* fall begins, is printed apart.
.param vc=0.70 vr=0.58 vb=0.50 vh=1.00
.param x_start={vr + vin_lo - vb - 0.036}
.options interp rshunt=1e12

vdd vdd 0 {vdd}
vvc vc 0 {vc}
vvh vh 0 {vh}
vinb inb 0 {vin_lo}
ist vdd istarve {istarve_max}
vin pulse 0 pwl(0 0 1n 0 1.2n {vdd} 2.5n {vdd} 2.7n 0)
xbias istarve vbp vdd 0 bias
xf1 pulse pulseb istarve vbp vdd 0 starved
xf2 pulseb din istarve vbp vdd 0 starved

xs0 din d1 w0 t0 istarve vbp vc vh vdd 0 stage_r
xs1 d1 d2 w1 t1 istarve vbp vc vh vdd 0 stage_r
xs2 d2 d3 w2 t2 istarve vbp vc vh vdd 0 stage_r
xs3 d3 d4 w3 t3 istarve vbp vc vh vdd 0 stage_r
xl0 w0 inb x0 vc 0 wload
xl1 w1 inb x1 vc 0 wload
xl2 w2 inb x2 vc 0 wload
xl3 w3 inb x3 vc 0 wload
.ic v(x0)={x_start} v(x1)={x_start} v(x2)={x_start} v(x3)={x_start}

.control
set started = `date +%s`
tran 2p 12n
write stress.raw
let highs = vector(2)
let peaks = vector(2)
let rises = vector(2)
let falls = vector(2)
let halves = vector(2)
foreach k 1 2
  let top = vecmax(v(w$k))
  meas tran up when v(w$k)=0.5*top rise=1
  meas tran down when v(w$k)=0.5*top fall=1
  let middle = (up + down) / 2
  meas tran high find v(w$k) at=middle
  meas tran rb when v(w$k)=0.1*high rise=1
  meas tran rt when v(w$k)=0.9*high rise=1
  meas tran ft when v(w$k)=0.9*high fall=1
  meas tran fb when v(w$k)=0.1*high fall=1
  let i = $k - 1
  let highs[i] = high
  let peaks[i] = top
  let rises[i] = rt - rb
  let falls[i] = fb - ft
  let halves[i] = down
end
let w_high_v = vecmin(highs)
let w_high_max_v = vecmax(highs)
let w_peak_v = vecmax(peaks)
let w_rise_ps = vecmax(rises) * 1e12
let w_fall_ps = vecmax(falls) * 1e12
let interval_ns = (halves[1] - halves[0]) * 1e9
echo "w_high_v = $&w_high_v"
echo "w_high_max_v = $&w_high_max_v"
echo "w_peak_v = $&w_peak_v"
echo "w_rise_ps = $&w_rise_ps"
echo "w_fall_ps = $&w_fall_ps"
echo "interval_ns = $&interval_ns"
set ended = `date +%s`
let run_time_s = $ended - $started
echo "run_time_s = $&run_time_s"
.endc
.end
