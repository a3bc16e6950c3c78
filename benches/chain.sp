write chain intervals at both ends of the starve bias
* The eight-stage chain drives the write switches of eight memory cells. A rising WSTART
* launches one pulse; WSTART falls again 1 ns later, before the window ends, because only its
* edge may count. The chain runs first at istarve_max and then at istarve_min. Cells 0 to 3
* start at VC - (vin_hi - vin_lo), the lowest node a write line can meet, and cells 4 to 7 at
* the cleared level VR + vin_lo - VB. Intervals are taken between the falling edges of
* successive write lines at half of each line's own high level. The write line's level and
* edges and the device stress come from benches/chain_stress.sp, which steps at 5 ps.

.param ist={istarve_max}
.param x_low={vc - (vin_hi - vin_lo)}
.param x_clear={vr + vin_lo - vb}
* Both ends step at 50 ps at most, and the crossings are read from ngspice's own time points
* (no interp). trtol=1, and reltol=3e-4 at istarve_max, keep the intervals within 0.1 % and
* DTNL within 0.06 percentage points of a run at a 5 ps step; at the default trtol the
* interval at istarve_max came out 0.7 % long.
.options rshunt=1e12 trtol=1

vdd vdd 0 {vdd}
vss vss 0 0
vvc vc 0 {vc}
vvh vh 0 {vh}
vrdb rdb 0 {vr}
vinb inb 0 {vin_lo}
vr r 0 0
ist vdd istarve {ist}
vstart wstart 0 pwl(0 0 1n 0 1.2n {vdd} 2.2n {vdd} 2.4n 0)

xchain wstart wend w0 w1 w2 w3 w4 w5 w6 w7 istarve vc vh vdd vss sca_chain8
xc0 inb x0 vc rdb w0 r vss sca_cell
xc1 inb x1 vc rdb w1 r vss sca_cell
xc2 inb x2 vc rdb w2 r vss sca_cell
xc3 inb x3 vc rdb w3 r vss sca_cell
xc4 inb x4 vc rdb w4 r vss sca_cell
xc5 inb x5 vc rdb w5 r vss sca_cell
xc6 inb x6 vc rdb w6 r vss sca_cell
xc7 inb x7 vc rdb w7 r vss sca_cell
.ic v(x0)={x_low} v(x1)={x_low} v(x2)={x_low} v(x3)={x_low}
.ic v(x4)={x_clear} v(x5)={x_clear} v(x6)={x_clear} v(x7)={x_clear}

.control
set started = `date +%s`
* FAST END
save v(w0) v(w1) v(w2) v(w3) v(w4) v(w5) v(w6) v(w7)
option reltol=3e-4
tran 50p 16n
let falls = vector(8)
foreach k 0 1 2 3 4 5 6 7
  let high = vecmax(v(w$k))
  let half = high / 2
  meas tran fall_mid when v(w$k)=half fall=1
  let falls[$k] = fall_mid
end
let gaps = falls[1,7] - falls[0,6]
let mean_fast = mean(gaps)
let spread_fast = sqrt(mean((gaps - mean_fast)^2) * 7 / 6) / mean_fast
let interval_at_max_bias_ns = mean_fast * 1e9
echo "interval_at_max_bias_ns = $&interval_at_max_bias_ns"
set spread_fast = $&spread_fast

* SLOW END
alterparam ist={istarve_min}
reset
save v(w0) v(w1) v(w2) v(w3) v(w4) v(w5) v(w6) v(w7)
option reltol=1e-3
tran 50p 40n
let falls = vector(8)
foreach k 0 1 2 3 4 5 6 7
  let high = vecmax(v(w$k))
  let half = high / 2
  meas tran fall_mid when v(w$k)=half fall=1
  let falls[$k] = fall_mid
end
let gaps = falls[1,7] - falls[0,6]
let mean_slow = mean(gaps)
let spread_slow = sqrt(mean((gaps - mean_slow)^2) * 7 / 6) / mean_slow
let interval_at_min_bias_ns = mean_slow * 1e9
let dtnl_sigma_pct = 100 * max($spread_fast, spread_slow)
echo "interval_at_min_bias_ns = $&interval_at_min_bias_ns"
echo "dtnl_sigma_pct = $&dtnl_sigma_pct"
set ended = `date +%s`
let run_time_s = $ended - $started
echo "run_time_s = $&run_time_s"
.endc
.end
