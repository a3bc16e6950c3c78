Lean write drive: write-line level, edges and device stress of the chosen stage
* A chain of four stages of candidate R is fed by a 1.5 ns pulse with 200 ps edges through two starved inverters
* at istarve_max, the drawn mirror's ratio of 14. Candidate N ran beside it in the deck's first
* version. Stages 1 and 2 are
* measured. The window is set by the chain's head and is not judged here. Each write line carries 60 um of wiring and a memory cell whose storage node
* starts at VR + vin_lo - VB less 36 mV, the drift over t_arm. Every node is kept at a 2 ps
* step for the device stress check (post script). The high level of a line is its level
* midway between its half-swing crossings; its peak, a brief bump of the boost capacitor's
* bottom plate through the gate-drain capacitance of its driver as the fall begins, is printed
* apart.
.param vc=0.70 vr=0.58 vb=0.50 vh=1.00
.param x0={vr + vin_lo - vb - 0.036}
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

xq0 din dq1 wq0 tq0 istarve vbp vc vh vdd 0 stage_r
xq1 dq1 dq2 wq1 tq1 istarve vbp vc vh vdd 0 stage_r
xq2 dq2 dq3 wq2 tq2 istarve vbp vc vh vdd 0 stage_r
xq3 dq3 dq4 wq3 tq3 istarve vbp vc vh vdd 0 stage_r
xlq0 wq0 inb xq0c vc 0 wload
xlq1 wq1 inb xq1c vc 0 wload
xlq2 wq2 inb xq2c vc 0 wload
xlq3 wq3 inb xq3c vc 0 wload
.ic v(xq0c)={x0} v(xq1c)={x0} v(xq2c)={x0} v(xq3c)={x0}

.control
set started = `date +%s`
tran 2p 12n
write stress.raw
foreach c q
  let highs = vector(2)
  let peaks = vector(2)
  let rises = vector(2)
  let falls = vector(2)
  let halves = vector(2)
  foreach k 1 2
    let top = vecmax(v(w$c$k))
    meas tran up when v(w$c$k)=0.5*top rise=1
    meas tran down when v(w$c$k)=0.5*top fall=1
    let middle = (up + down) / 2
    meas tran high find v(w$c$k) at=middle
    let upper = 0.9 * high
    let lower = 0.1 * high
    let half = 0.5 * high
    meas tran rb when v(w$c$k)=lower rise=1
    meas tran rt when v(w$c$k)=upper rise=1
    meas tran ft when v(w$c$k)=upper fall=1
    meas tran fb when v(w$c$k)=lower fall=1
    meas tran fh when v(w$c$k)=half fall=1
    let i = $k - 1
    let highs[i] = high
    let peaks[i] = top
    let rises[i] = rt - rb
    let falls[i] = fb - ft
    let halves[i] = fh
  end
  let interval = halves[1] - halves[0]
  let value = vecmin(highs)
  echo "w_high_v_$c = $&value"
  let value = vecmax(highs)
  echo "w_high_max_v_$c = $&value"
  let value = vecmax(peaks)
  echo "w_peak_v_$c = $&value"
  let value = vecmax(rises) * 1e12
  echo "w_rise_ps_$c = $&value"
  let value = vecmax(falls) * 1e12
  echo "w_fall_ps_$c = $&value"
  let value = interval * 1e9
  echo "interval_ns_$c = $&value"
end
set ended = `date +%s`
let run_time_s = $ended - $started
echo "run_time_s = $&run_time_s"
.endc
.end
