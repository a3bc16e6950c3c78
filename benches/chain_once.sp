write chain pulses per WSTART edge with WSTART held high
* WSTART rises once and stays high until after WEND has fallen, so the head alone must end
* the pass. The chain runs at istarve_max, at istarve_min and then at the bias that the
* first two runs put at interval_lo, from interval = t0 + k / ISTARVE. Each write line
* carries an extracted cell and 10 fF of line. A pulse is counted where a line falls back
* through half of its nominal high level (VC + VH for the write lines, VDD for WEND), so a
* line still high at the end of a run counts no pulse for it. Each run lasts 2 ns plus 24
* intervals of 0.3 ns + 3.5 ns uA / ISTARVE, a bound over the chain's interval at every
* corner, so that WEND has fallen well before the run ends.

.param ist={istarve_max}
.param x_clear={vr + vin_lo - vb}
.options rshunt=1e12

vdd vdd 0 {vdd}
vss vss 0 0
vvc vc 0 {vc}
vvh vh 0 {vh}
vrdb rdb 0 {vr}
vinb inb 0 {vin_lo}
vr r 0 0
ist vdd istarve {ist}
vbias_max bias_max 0 {istarve_max}
vbias_min bias_min 0 {istarve_min}
vtarget target 0 {interval_lo}
vstart wstart 0 pwl(0 0 1n 0 1.1n {vdd})

xchain wstart wend w0 w1 w2 w3 w4 w5 w6 w7 istarve vc vh vdd vss sca_chain8
xc0 inb x0 vc rdb w0 r vss sca_cell
xc1 inb x1 vc rdb w1 r vss sca_cell
xc2 inb x2 vc rdb w2 r vss sca_cell
xc3 inb x3 vc rdb w3 r vss sca_cell
xc4 inb x4 vc rdb w4 r vss sca_cell
xc5 inb x5 vc rdb w5 r vss sca_cell
xc6 inb x6 vc rdb w6 r vss sca_cell
xc7 inb x7 vc rdb w7 r vss sca_cell
cw0 w0 0 10f
cw1 w1 0 10f
cw2 w2 0 10f
cw3 w3 0 10f
cw4 w4 0 10f
cw5 w5 0 10f
cw6 w6 0 10f
cw7 w7 0 10f
.ic v(x0)={x_clear} v(x1)={x_clear} v(x2)={x_clear} v(x3)={x_clear}
.ic v(x4)={x_clear} v(x5)={x_clear} v(x6)={x_clear} v(x7)={x_clear}

.control
set started = `date +%s`
let w_half = (@vvc[dc] + @vvh[dc]) / 2
let wend_half = @vdd[dc] / 2
let bias_max = @vbias_max[dc]
let bias_min = @vbias_min[dc]
let target = @vtarget[dc]
let most = 0
let fewest = 100
let intervals = vector(2)
let biases = vector(2)
let biases[0] = bias_max
let biases[1] = bias_min

foreach run 0 1 2
  if $run = 2
    * BIAS AT INTERVAL_LO
    let k = (intervals[1] - intervals[0]) / (1 / biases[1] - 1 / biases[0])
    let t0 = intervals[0] - k / biases[0]
    let ist_mid = bias_max
    if target > t0
      let ist_mid = k / (target - t0)
    end
    if ist_mid > bias_max
      let ist_mid = bias_max
    end
    if ist_mid < bias_min
      let ist_mid = bias_min
    end
    let istarve_mid_ua = ist_mid * 1e6
    echo "istarve_mid_ua = $&istarve_mid_ua"
    alterparam ist=$&ist_mid
    reset
  end
  if $run = 1
    alterparam ist={istarve_min}
    reset
  end
  save v(wstart) v(xchain.xxh.run) v(w0) v(w1) v(w2) v(w3) v(w4) v(w5) v(w6) v(w7) v(wend)
  let ist_now = @ist[dc]
  let stop = 2e-9 + 24 * (0.3e-9 + 3.5e-15 / ist_now)
  tran 50p $&stop

  * PULSES
  let counts = vector(9)
  foreach k 0 1 2 3 4 5 6 7 8
    unlet high
    if $k = 8
      let high = v(wend) gt wend_half
    else
      let high = v(w$k) gt w_half
    end
    let points = length(high)
    let steps = high[1,points - 1] - high[0,points - 2]
    let counts[$k] = mean(steps lt 0) * (points - 1)
  end
  if vecmax(counts) > most
    let most = vecmax(counts)
  end
  if vecmin(counts) < fewest
    let fewest = vecmin(counts)
  end

  * INTERVAL OF THE FIRST PASS
  let falls = vector(8)
  foreach k 0 1 2 3 4 5 6 7
    unlet fall_mid
    meas tran fall_mid when v(w$k)=w_half fall=1
    let falls[$k] = fall_mid
  end
  let interval = mean(falls[1,7] - falls[0,6])
  if $run = 0
    meas tran set_delay trig v(wstart) val=wend_half rise=1 targ v(xchain.xxh.run) val=wend_half rise=1
    let wstart_to_run_ps = set_delay * 1e12
    echo "wstart_to_run_ps = $&wstart_to_run_ps"
  end
  if $run < 2
    let intervals[$run] = interval
  else
    let interval_at_mid_bias_ns = interval * 1e9
    echo "interval_at_mid_bias_ns = $&interval_at_mid_bias_ns"
  end
  echo "pulses at ISTARVE $&ist_now: $&counts"
end

let pulses_most = most
let pulses_fewest = fewest
echo "pulses_most = $&pulses_most"
echo "pulses_fewest = $&pulses_fewest"
set ended = `date +%s`
let run_time_s = $ended - $started
echo "run_time_s = $&run_time_s"
.endc
.end
