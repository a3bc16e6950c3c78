gate overshoot of one chain device timed by ngspice's own crossings
* The run of benches/chain_stress.sp, stopped once stage 1 has written. The device is MD1 of
* stage 0's write-line pull-down (gate BN, source M2), whose gate-to-source voltage passes
* 1.32 V twice at fast_cold, when M2 dips below ground while BN sits at VDD.
* tests/test_stress.py compares the time over 1.32 V that the meas lines give with the device
* stress check's figure for the same device, read from stress.raw:
*   signoff sim signoff/sca_chain.toml overshoot --corner fast_cold --samples 0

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
save v(xchain.xxs0_m1) v(xchain.xxs0_bn) v(xchain.xxs0_m2) v(vss)
tran 5p 6n
write stress.raw
let vgs = v(xchain.xxs0_bn) - v(xchain.xxs0_m2)
meas tran up_first when vgs=1.32 rise=1
meas tran down_first when vgs=1.32 fall=1
meas tran up_second when vgs=1.32 rise=2
meas tran down_second when vgs=1.32 fall=2
let first_over_ps = (down_first - up_first) * 1e12
let second_over_ps = (down_second - up_second) * 1e12
let first_start_ns = up_first * 1e9
echo "first_over_ps = $&first_over_ps"
echo "second_over_ps = $&second_over_ps"
echo "first_start_ns = $&first_start_ns"
.endc
.end
