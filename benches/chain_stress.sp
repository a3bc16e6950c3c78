write chain device stress and write-line edges at a 5 ps step
* The fast end of benches/chain.sp alone: the eight-stage chain at istarve_max writes eight
* memory cells, cells 0 to 3 from VC - (vin_hi - vin_lo), the lowest node a write line can
* meet, and cells 4 to 7 from the cleared level VR + vin_lo - VB. Every node is kept at a 5 ps
* step for the device stress check (post script), and the write lines' high level, rise, fall
* and window are taken from the same run. A line's high level is its level midway between its
* half-swing crossings; the brief bump of its boost capacitor's bottom plate as the fall begins
* is printed apart as its peak. The window is the longest time a line spends above half its
* high level over the mean interval between the half-swing falls of lines 0 and 7.

.param x_low={vc - (vin_hi - vin_lo)}
.param x_clear={vr + vin_lo - vb}
.options interp rshunt=1e12

vdd vdd 0 {vdd}
vss vss 0 0
vvc vc 0 {vc}
vvh vh 0 {vh}
vrdb rdb 0 {vr}
vinb inb 0 {vin_lo}
vr r 0 0
ist vdd istarve {istarve_max}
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
tran 5p 16n
write stress.raw
let highs = vector(8)
let tops = vector(8)
let tfall = vector(8)
let trise = vector(8)
let above = vector(8)
let falls = vector(8)
foreach k 0 1 2 3 4 5 6 7
  let top = vecmax(v(w$k))
  meas tran up when v(w$k)=0.5*top rise=1
  meas tran down when v(w$k)=0.5*top fall=1
  let middle = (up + down) / 2
  meas tran high find v(w$k) at=middle
  let upper = 0.9 * high
  let lower = 0.1 * high
  meas tran fall_top when v(w$k)=upper fall=1
  meas tran fall_bottom when v(w$k)=lower fall=1
  meas tran rise_bottom when v(w$k)=lower rise=1
  meas tran rise_top when v(w$k)=upper rise=1
  let highs[$k] = high
  let tops[$k] = top
  let tfall[$k] = fall_bottom - fall_top
  let trise[$k] = rise_top - rise_bottom
  let above[$k] = down - up
  let falls[$k] = down
end
let interval = (falls[7] - falls[0]) / 7
let window = vecmax(above) / interval
let w_high_v = vecmin(highs)
let w_high_max_v = vecmax(highs)
let w_peak_v = vecmax(tops)
let w_fall_ps = vecmax(tfall) * 1e12
let w_rise_ps = vecmax(trise) * 1e12
echo "w_high_v = $&w_high_v"
echo "w_high_max_v = $&w_high_max_v"
echo "w_peak_v = $&w_peak_v"
echo "w_fall_ps = $&w_fall_ps"
echo "w_rise_ps = $&w_rise_ps"
echo "window = $&window"
set ended = `date +%s`
let run_time_s = $ended - $started
echo "run_time_s = $&run_time_s"
.endc
.end
