* REVIEW: twelve stages fired 0.5 ns apart (window 1.5 ns, three on at once) with VH fed
* through a package model (RPKG, LPKG) and an on-chip decoupling capacitor CDEC. Nominal
* levels, 10 fF wiring. The din pulses come straight from sources with 100 ps edges.
.param vc=0.70 vr=0.58 vb=0.50 vh=1.00
.param x0={vr + vin_lo - vb - 0.036}
.options interp rshunt=1e12
vdd vdd 0 {vdd}
vvc vc 0 {vc}
vvhx vhx 0 {vh}
rpkg vhx vhl @RPKG@
lpkg vhl vh @LPKG@
cdec vh 0 @CDEC@
vinb inb 0 {vin_lo}
ist vdd istarve {istarve_max}
xbias istarve vbp vdd 0 bias
vd0 din0 0 pwl(0 0 2.0n 0 2.1n {vdd} 3.5n {vdd} 3.6n 0)
xs0 din0 dout0 w0 tap0 istarve vbp vc vh vdd 0 stage_p
xl0 w0 inb x0 vc 0 wloadc cw=5f
vd1 din1 0 pwl(0 0 2.5n 0 2.6n {vdd} 4.0n {vdd} 4.1n 0)
xs1 din1 dout1 w1 tap1 istarve vbp vc vh vdd 0 stage_p
xl1 w1 inb x1 vc 0 wloadc cw=5f
vd2 din2 0 pwl(0 0 3.0n 0 3.1n {vdd} 4.5n {vdd} 4.6n 0)
xs2 din2 dout2 w2 tap2 istarve vbp vc vh vdd 0 stage_p
xl2 w2 inb x2 vc 0 wloadc cw=5f
vd3 din3 0 pwl(0 0 3.5n 0 3.6n {vdd} 5.0n {vdd} 5.1n 0)
xs3 din3 dout3 w3 tap3 istarve vbp vc vh vdd 0 stage_p
xl3 w3 inb x3 vc 0 wloadc cw=5f
vd4 din4 0 pwl(0 0 4.0n 0 4.1n {vdd} 5.5n {vdd} 5.6n 0)
xs4 din4 dout4 w4 tap4 istarve vbp vc vh vdd 0 stage_p
xl4 w4 inb x4 vc 0 wloadc cw=5f
vd5 din5 0 pwl(0 0 4.5n 0 4.6n {vdd} 6.0n {vdd} 6.1n 0)
xs5 din5 dout5 w5 tap5 istarve vbp vc vh vdd 0 stage_p
xl5 w5 inb x5 vc 0 wloadc cw=5f
vd6 din6 0 pwl(0 0 5.0n 0 5.1n {vdd} 6.5n {vdd} 6.6n 0)
xs6 din6 dout6 w6 tap6 istarve vbp vc vh vdd 0 stage_p
xl6 w6 inb x6 vc 0 wloadc cw=5f
vd7 din7 0 pwl(0 0 5.5n 0 5.6n {vdd} 7.0n {vdd} 7.1n 0)
xs7 din7 dout7 w7 tap7 istarve vbp vc vh vdd 0 stage_p
xl7 w7 inb x7 vc 0 wloadc cw=5f
vd8 din8 0 pwl(0 0 6.0n 0 6.1n {vdd} 7.5n {vdd} 7.6n 0)
xs8 din8 dout8 w8 tap8 istarve vbp vc vh vdd 0 stage_p
xl8 w8 inb x8 vc 0 wloadc cw=5f
vd9 din9 0 pwl(0 0 6.5n 0 6.6n {vdd} 8.0n {vdd} 8.1n 0)
xs9 din9 dout9 w9 tap9 istarve vbp vc vh vdd 0 stage_p
xl9 w9 inb x9 vc 0 wloadc cw=5f
vd10 din10 0 pwl(0 0 7.0n 0 7.1n {vdd} 8.5n {vdd} 8.6n 0)
xs10 din10 dout10 w10 tap10 istarve vbp vc vh vdd 0 stage_p
xl10 w10 inb x10 vc 0 wloadc cw=5f
vd11 din11 0 pwl(0 0 7.5n 0 7.6n {vdd} 9.0n {vdd} 9.1n 0)
xs11 din11 dout11 w11 tap11 istarve vbp vc vh vdd 0 stage_p
xl11 w11 inb x11 vc 0 wloadc cw=5f
.ic v(x0)={x0} v(x1)={x0} v(x2)={x0} v(x3)={x0} v(x4)={x0} v(x5)={x0} v(x6)={x0} v(x7)={x0} v(x8)={x0} v(x9)={x0} v(x10)={x0} v(x11)={x0}
.control
tran 2p 12n
write stress.raw
meas tran vhmin min v(vh) from=1n to=12n
echo "R: VH min $&vhmin"
meas tran h0 find v(w0) at=3.2n
echo "R: w0 at 3.2 ns $&h0"
meas tran h1 find v(w1) at=3.7n
echo "R: w1 at 3.7 ns $&h1"
meas tran h2 find v(w2) at=4.2n
echo "R: w2 at 4.2 ns $&h2"
meas tran h3 find v(w3) at=4.7n
echo "R: w3 at 4.7 ns $&h3"
meas tran h4 find v(w4) at=5.2n
echo "R: w4 at 5.2 ns $&h4"
meas tran h5 find v(w5) at=5.7n
echo "R: w5 at 5.7 ns $&h5"
meas tran h6 find v(w6) at=6.2n
echo "R: w6 at 6.2 ns $&h6"
meas tran h7 find v(w7) at=6.7n
echo "R: w7 at 6.7 ns $&h7"
meas tran h8 find v(w8) at=7.2n
echo "R: w8 at 7.2 ns $&h8"
meas tran h9 find v(w9) at=7.7n
echo "R: w9 at 7.7 ns $&h9"
meas tran h10 find v(w10) at=8.2n
echo "R: w10 at 8.2 ns $&h10"
meas tran h11 find v(w11) at=8.7n
echo "R: w11 at 8.7 ns $&h11"
.endc
.end
