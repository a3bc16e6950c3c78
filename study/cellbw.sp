memory cell tracking bandwidth from an ideal source on INB
.param vc=0.7 vr=0.58 vh=1.2 ww=1u wr=1u cpx=2f
vpc vcn 0 {vc}
vpr rdb 0 {vr}
vwp wlp 0 {vc+vdd}
vwh wlh 0 {vc+vh}
vi1 inb1 0 dc 0.3 ac 1
vi2 inb2 0 dc 0.6 ac 1
vi3 inb3 0 dc 0.9 ac 1
vi4 inb4 0 dc 0.3 ac 1
vi5 inb5 0 dc 0.6 ac 1
vi6 inb6 0 dc 0.9 ac 1
* Plate and wiring capacitance of the storage node, not in the MIM model.
c1 x1 0 {cpx}
c2 x2 0 {cpx}
c3 x3 0 {cpx}
c4 x4 0 {cpx}
c5 x5 0 {cpx}
c6 x6 0 {cpx}
xc1 inb1 x1 wlp 0 vcn rdb 0 memcell ww={ww} wr={wr}
xc2 inb2 x2 wlp 0 vcn rdb 0 memcell ww={ww} wr={wr}
xc3 inb3 x3 wlp 0 vcn rdb 0 memcell ww={ww} wr={wr}
xc4 inb4 x4 wlh 0 vcn rdb 0 memcell ww={ww} wr={wr}
xc5 inb5 x5 wlh 0 vcn rdb 0 memcell ww={ww} wr={wr}
xc6 inb6 x6 wlh 0 vcn rdb 0 memcell ww={ww} wr={wr}
.control
save inb1 inb2 inb3 inb4 inb5 inb6 x1 x2 x3 x4 x5 x6
ac dec 100 10meg 100g
let a1 = db(v(inb1)-v(x1))
let a2 = db(v(inb2)-v(x2))
let a3 = db(v(inb3)-v(x3))
let a4 = db(v(inb4)-v(x4))
let a5 = db(v(inb5)-v(x5))
let a6 = db(v(inb6)-v(x6))
meas ac fp030 when a1=-3.0103
meas ac fp060 when a2=-3.0103
meas ac fp090 when a3=-3.0103
meas ac fh030 when a4=-3.0103
meas ac fh060 when a5=-3.0103
meas ac fh090 when a6=-3.0103
let vddboost_ghz = min(vecmin(fp030), min(fp060, fp090))/1e9
let fixed_ghz = min(vecmin(fh030), min(fh060, fh090))/1e9
let spread = (max(fh030, max(fh060, fh090)) - fixed_ghz*1e9)/(fixed_ghz*1e9)*100
echo "f3db_vddboost_ghz = $&vddboost_ghz"
echo "f3db_ghz = $&fixed_ghz"
echo "bias_spread_pct = $&spread"
.endc
.end
