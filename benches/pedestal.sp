pedestal of the storage node: write switch opened by its own driver, seven input levels
* INB is held at a DC input through rsource and rsin. rsin stands for the input switch Sin
* and the INB wiring until they are drawn: 150 ohm is the most they may have for the plan's
* second pole of 1.25 GHz with 50 ohm of source, a window of three 100 fF cells and about
* 0.35 pF of bus and idle storage nodes. Every cell starts cleared (VR across Ci from VB),
* so its node sits at VR + vin - VB when the pass reaches it, as in the channel.
* The pedestal is the change of v(inb) - v(x) from the instant its write line falls through
* 95 % of its own high level, just before the switch opens, to 2 ns later. The chain runs at
* istarve_max, the steepest sampling edge.
* levels=1 runs the middle level alone, for the mismatch samples. For a channel only the DUT
* lines and the probed names (cells, write lines) change.

.param levels=7
.param level=0
.param vin={vin_lo + (vin_hi - vin_lo) * level / 6}
.param x_start={vr + vin - vb}
.param rsin=150
* The last write line falls at about 6.6 ns at the fast corners, 8.2 ns at typ and 11.9 ns at
* the slow ones, so each run stops 2 ns after it with some room.
.param stop={vdd < 1.1 ? 15n : vdd < 1.25 ? 12.5n : 10n}
* reltol=3e-4 moves a pedestal by about 0.05 mV from a 1e-4 run at half the time. The step
* stays at 20 ps: at 50 ps a mismatch sample's pedestal moved by up to 0.22 mV, which doubled
* the pedestal sigma over the samples (0.04 to 0.11 mV at slow_cold).
.options rshunt=1e12 reltol=3e-4

vdd vdd 0 {vdd}
vss vss 0 0
vvc vc 0 {vc}
vvh vh 0 {vh}
vrdb rdb 0 {vr}
vsrc src 0 {vin}
rsrc src inb {rsource + rsin}
vr r 0 0
ist vdd istarve {istarve_max}
vlevels level_count 0 {levels}
vstop stop_time 0 {stop}
vstart wstart 0 pwl(0 0 1n 0 1.2n {vdd} 2.2n {vdd} 2.4n 0)

* DUT
xchain wstart wend w0 w1 w2 w3 w4 w5 w6 w7 istarve vc vh vdd vss sca_chain8
xc0 inb x0 vc rdb w0 r vss sca_cell
xc1 inb x1 vc rdb w1 r vss sca_cell
xc2 inb x2 vc rdb w2 r vss sca_cell
xc3 inb x3 vc rdb w3 r vss sca_cell
xc4 inb x4 vc rdb w4 r vss sca_cell
xc5 inb x5 vc rdb w5 r vss sca_cell
xc6 inb x6 vc rdb w6 r vss sca_cell
xc7 inb x7 vc rdb w7 r vss sca_cell
.ic v(x0)={x_start} v(x1)={x_start} v(x2)={x_start} v(x3)={x_start}
.ic v(x4)={x_start} v(x5)={x_start} v(x6)={x_start} v(x7)={x_start}

.control
set started = `date +%s`
set cells = ( 0 4 7 )
let pedestals = vector(21)
let highs = vector(3)
let slews = vector(3)

* LEVELS
let runs = @vlevels[dc]
let stop_at = @vstop[dc]
let level = 0
let last = 6
if runs < 1.5
  let level = 3
  let last = 3
end
while level <= last
  alterparam level = $&level
  reset
  save v(inb) v(x0) v(x4) v(x7) v(w0) v(w4) v(w7)
  tran 20p $&stop_at
  let index = 0
  foreach k $cells
    let high = vecmax(v(w$k))
    let edge = 0.95 * high
    let upper = 0.9 * high
    let lower = 0.1 * high
    meas tran t_open when v(w$k)=edge fall=1
    meas tran t_top when v(w$k)=upper fall=1
    meas tran t_bottom when v(w$k)=lower fall=1
    let t_after = t_open + 2n
    let across = v(inb) - v(x$k)
    meas tran before find across at=$&t_open
    meas tran after find across at=$&t_after
    let pedestals[3 * level + index] = (after - before) * 1e3
    if level = 3
      let highs[index] = high
      let slews[index] = 0.8 * high / (t_bottom - t_top)
    end
    let index = index + 1
    unlet t_open t_top t_bottom before after
  end
  let level = level + 1
end

* FIGURES
if runs > 6.5
  let spreads = vector(3)
  let index = 0
  while index < 3
    let column = vector(7)
    let level = 0
    while level < 7
      let column[level] = pedestals[3 * level + index]
      let level = level + 1
    end
    let spreads[index] = vecmax(column) - vecmin(column)
    let index = index + 1
  end
  let spread_first_mv = spreads[0]
  let spread_middle_mv = spreads[1]
  let spread_last_mv = spreads[2]
  let spread_mv = vecmax(spreads)
  echo "spread_first_mv = $&spread_first_mv"
  echo "spread_middle_mv = $&spread_middle_mv"
  echo "spread_last_mv = $&spread_last_mv"
  echo "spread_mv = $&spread_mv"
  let level = 0
  while level < 7
    let middle = pedestals[3 * level + 1]
    echo "pedestal_mv_$&level = $&middle"
    let level = level + 1
  end
end
let pedestal_first_mv = pedestals[9]
let pedestal_mid_mv = pedestals[10]
let pedestal_last_mv = pedestals[11]
let w_high_v = highs[1]
let w_slew_v_per_ns = slews[1] * 1e-9
echo "pedestal_first_mv = $&pedestal_first_mv"
echo "pedestal_mid_mv = $&pedestal_mid_mv"
echo "pedestal_last_mv = $&pedestal_last_mv"
echo "w_high_v = $&w_high_v"
echo "w_slew_v_per_ns = $&w_slew_v_per_ns"
set ended = `date +%s`
let run_time_s = $ended - $started
echo "run_time_s = $&run_time_s"
.endc
.end
