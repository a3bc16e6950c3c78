Samples of a tracking cell after different old contents

.param rsin = 20
.param cbus = 1p
.param interval = 0.5n
.param window = 4
.param rise = 1n
.param fall = 50p
.param start = 1n
.param lead = 0
.param boost = {vc + vh}
.param vin_new = {vin_lo}

* Old contents per pattern. 0 all vin_lo, 1 all vin_hi, 2 and 3 alternating,
* 4 cleared (INB at VB, storage node at VR)
.param pattern = 0
.param old0 = {pattern == 1 ? vin_hi : pattern == 2 ? vin_lo : pattern == 3 ? vin_hi : vin_lo}
.param old1 = {pattern == 1 ? vin_hi : pattern == 2 ? vin_hi : pattern == 3 ? vin_lo : vin_lo}
.param old2 = {pattern == 1 ? vin_hi : pattern == 2 ? vin_lo : pattern == 3 ? vin_hi : vin_lo}
.param old3 = {pattern == 1 ? vin_hi : pattern == 2 ? vin_hi : pattern == 3 ? vin_lo : vin_lo}
.param old4 = {pattern == 1 ? vin_hi : pattern == 2 ? vin_lo : pattern == 3 ? vin_hi : vin_lo}
.param old5 = {pattern == 1 ? vin_hi : pattern == 2 ? vin_hi : pattern == 3 ? vin_lo : vin_lo}
.param old6 = {pattern == 1 ? vin_hi : pattern == 2 ? vin_lo : pattern == 3 ? vin_hi : vin_lo}
.param old7 = {pattern == 1 ? vin_hi : pattern == 2 ? vin_hi : pattern == 3 ? vin_lo : vin_lo}
.param old8 = {pattern == 1 ? vin_hi : pattern == 2 ? vin_lo : pattern == 3 ? vin_hi : vin_lo}

* SUPPLY, SOURCE, INPUT SWITCH AND BUS
vdd vdd 0 {vdd}
vin in 0 {vin_new}
rsource in sin {rsource}
rsin sin inb {rsin}
cbus inb 0 {cbus}
vc vc 0 {vc}
vrdb rdb 0 {vr}
vread r 0 0

* CELLS
* Each storage node is preset before the pass to the level it reaches when the bus
* moves from VB to the new input, which is VC + vin_new - old (or VR + vin_new - VB
* after a clear). The ideal switches open about 0.5 ns before the first window.
vpreset preset 0 pwl(0 1 0.4n 1 0.5n 0)
.model preset_switch sw vt=0.5 vh=0.1 ron=1 roff=1e15
xcell0 inb x0 vc rdb w0 r 0 review_cell
xcell1 inb x1 vc rdb w1 r 0 review_cell
xcell2 inb x2 vc rdb w2 r 0 review_cell
xcell3 inb x3 vc rdb w3 r 0 review_cell
xcell4 inb x4 vc rdb w4 r 0 review_cell
xcell5 inb x5 vc rdb w5 r 0 review_cell
xcell6 inb x6 vc rdb w6 r 0 review_cell
xcell7 inb x7 vc rdb w7 r 0 review_cell
xcell8 inb x8 vc rdb w8 r 0 review_cell
vold0 set0 0 {pattern == 4 ? vr + vin_new - vb : vc + vin_new - old0}
spreset0 x0 set0 preset 0 preset_switch
vold1 set1 0 {pattern == 4 ? vr + vin_new - vb : vc + vin_new - old1}
spreset1 x1 set1 preset 0 preset_switch
vold2 set2 0 {pattern == 4 ? vr + vin_new - vb : vc + vin_new - old2}
spreset2 x2 set2 preset 0 preset_switch
vold3 set3 0 {pattern == 4 ? vr + vin_new - vb : vc + vin_new - old3}
spreset3 x3 set3 preset 0 preset_switch
vold4 set4 0 {pattern == 4 ? vr + vin_new - vb : vc + vin_new - old4}
spreset4 x4 set4 preset 0 preset_switch
vold5 set5 0 {pattern == 4 ? vr + vin_new - vb : vc + vin_new - old5}
spreset5 x5 set5 preset 0 preset_switch
vold6 set6 0 {pattern == 4 ? vr + vin_new - vb : vc + vin_new - old6}
spreset6 x6 set6 preset 0 preset_switch
vold7 set7 0 {pattern == 4 ? vr + vin_new - vb : vc + vin_new - old7}
spreset7 x7 set7 preset 0 preset_switch
vold8 set8 0 {pattern == 4 ? vr + vin_new - vb : vc + vin_new - old8}
spreset8 x8 set8 preset 0 preset_switch

* WRITE WINDOWS
* Window j is high for window * interval. With lead > 0 each cell from index window
* on rises that much before cell j - window falls, as a skewed chain would.
vw0 w0 0 pulse(0 {boost} {start + 0*interval - ((0 >= window) ? lead : 0)} {rise} {fall} {window*interval - rise + ((0 >= window) ? lead : 0)} 1)
vw1 w1 0 pulse(0 {boost} {start + 1*interval - ((1 >= window) ? lead : 0)} {rise} {fall} {window*interval - rise + ((1 >= window) ? lead : 0)} 1)
vw2 w2 0 pulse(0 {boost} {start + 2*interval - ((2 >= window) ? lead : 0)} {rise} {fall} {window*interval - rise + ((2 >= window) ? lead : 0)} 1)
vw3 w3 0 pulse(0 {boost} {start + 3*interval - ((3 >= window) ? lead : 0)} {rise} {fall} {window*interval - rise + ((3 >= window) ? lead : 0)} 1)
vw4 w4 0 pulse(0 {boost} {start + 4*interval - ((4 >= window) ? lead : 0)} {rise} {fall} {window*interval - rise + ((4 >= window) ? lead : 0)} 1)
vw5 w5 0 pulse(0 {boost} {start + 5*interval - ((5 >= window) ? lead : 0)} {rise} {fall} {window*interval - rise + ((5 >= window) ? lead : 0)} 1)
vw6 w6 0 pulse(0 {boost} {start + 6*interval - ((6 >= window) ? lead : 0)} {rise} {fall} {window*interval - rise + ((6 >= window) ? lead : 0)} 1)
vw7 w7 0 pulse(0 {boost} {start + 7*interval - ((7 >= window) ? lead : 0)} {rise} {fall} {window*interval - rise + ((7 >= window) ? lead : 0)} 1)
vw8 w8 0 pulse(0 {boost} {start + 8*interval - ((8 >= window) ? lead : 0)} {rise} {fall} {window*interval - rise + ((8 >= window) ? lead : 0)} 1)

.option reltol=1e-5 vntol=1e-8 abstol=1e-15
.save v(inb) v(x4)

.control
* SAMPLE OF CELL 4 PER PATTERN
* Cell 8 switches on as cell 4 closes. The sample is taken once INB has settled.
foreach skew 0 50e-12
  foreach code 0 1 2 3 4
    alterparam pattern = $code
    alterparam lead = $skew
    reset
    tran 1p 8.5n
    let across = v(inb) - v(x4)
    meas tran sample find across at=8n
    meas tran inb_rest find v(inb) at=0.9n
    meas tran inb_peak max v(inb) from=1n to=8n
    set sample_$code = "$&sample"
    set peak_$code = "$&inb_peak"
    set rest_$code = "$&inb_rest"
  end

  * SHIFTS AGAINST ALL VIN_LO
  let reference = $sample_0
  let lead_run = $skew
  let uniform_hi_mv = ($sample_1 - reference) * 1e3
  let mixed_a_mv = ($sample_2 - reference) * 1e3
  let mixed_b_mv = ($sample_3 - reference) * 1e3
  let cleared_mv = ($sample_4 - reference) * 1e3
  let peak_mv = ($peak_1 - $rest_1) * 1e3
  let values = vector(4)
  let values[0] = 0
  let values[1] = uniform_hi_mv
  let values[2] = mixed_a_mv
  let values[3] = mixed_b_mv
  let spread_mv = maximum(values) - minimum(values)
  if lead_run = 0
    echo "inb_kick_peak_mv = $&peak_mv"
    echo "uniform_hi_shift_mv = $&uniform_hi_mv"
    echo "mixed_a_shift_mv = $&mixed_a_mv"
    echo "mixed_b_shift_mv = $&mixed_b_mv"
    echo "cleared_shift_mv = $&cleared_mv"
    echo "history_spread_mv = $&spread_mv"
  else
    echo "skew_uniform_hi_shift_mv = $&uniform_hi_mv"
    echo "skew_mixed_a_shift_mv = $&mixed_a_mv"
    echo "skew_mixed_b_shift_mv = $&mixed_b_mv"
    echo "skew_history_spread_mv = $&spread_mv"
  end
end
.endc

.end
