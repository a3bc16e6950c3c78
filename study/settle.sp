charge-transfer read settling into Cf with an ideal amplifier
.param vc=0.7 vb=0.5 vr=0.58 vh=1.2 ww=1u wr=1u cpx=2f trise=100p tstep=700p gain=1e4
vsup vdd 0 {vdd}
vpc vcn 0 {vc}
vpb inb 0 {vb}
vpr vrn 0 {vr}
vrst rst 0 pwl(0 1 0.5n 1 0.55n 0)
vrp rlp 0 pwl(0 0 1n 0 {1n+trise} {vr+vdd})
* Two-step drive, to VDD first and to the boost level once the node has moved.
vrh rlh 0 pwl(0 0 1n 0 {1n+trise} {vdd} {1n+tstep} {vdd} {1n+tstep+trise} {vr+vh})
.model trst sw vt=0.5 vh=0 ron=100 roff=1e15

cp030 xp030 0 {cpx}
xcp030 inb xp030 0 rlp vcn rdbp030 0 memcell ww={ww} wr={wr}
xfp030 aoutp030 rdbp030 cap_cmim w=8.1u l=8.1u
ep030 aoutp030 0 vrn rdbp030 {gain}
sp030 rdbp030 aoutp030 rst 0 trst

cp060 xp060 0 {cpx}
xcp060 inb xp060 0 rlp vcn rdbp060 0 memcell ww={ww} wr={wr}
xfp060 aoutp060 rdbp060 cap_cmim w=8.1u l=8.1u
ep060 aoutp060 0 vrn rdbp060 {gain}
sp060 rdbp060 aoutp060 rst 0 trst

cp090 xp090 0 {cpx}
xcp090 inb xp090 0 rlp vcn rdbp090 0 memcell ww={ww} wr={wr}
xfp090 aoutp090 rdbp090 cap_cmim w=8.1u l=8.1u
ep090 aoutp090 0 vrn rdbp090 {gain}
sp090 rdbp090 aoutp090 rst 0 trst

ch030 xh030 0 {cpx}
xch030 inb xh030 0 rlh vcn rdbh030 0 memcell ww={ww} wr={wr}
xfh030 aouth030 rdbh030 cap_cmim w=8.1u l=8.1u
eh030 aouth030 0 vrn rdbh030 {gain}
sh030 rdbh030 aouth030 rst 0 trst

ch060 xh060 0 {cpx}
xch060 inb xh060 0 rlh vcn rdbh060 0 memcell ww={ww} wr={wr}
xfh060 aouth060 rdbh060 cap_cmim w=8.1u l=8.1u
eh060 aouth060 0 vrn rdbh060 {gain}
sh060 rdbh060 aouth060 rst 0 trst

ch090 xh090 0 {cpx}
xch090 inb xh090 0 rlh vcn rdbh090 0 memcell ww={ww} wr={wr}
xfh090 aouth090 rdbh090 cap_cmim w=8.1u l=8.1u
eh090 aouth090 0 vrn rdbh090 {gain}
sh090 rdbh090 aouth090 rst 0 trst

.ic v(xp030)=0.3 v(xp060)=0.6 v(xp090)=0.9 v(xh030)=0.3 v(xh060)=0.6 v(xh090)=0.9
* Settling to 0.01 % is below the default reltol.
.options reltol=1e-6 vntol=1e-9
.tran 2p 12n
.control
save rlp rlh xp030 aoutp030 xp060 aoutp060 xp090 aoutp090 xh030 aouth030 xh060 aouth060 xh090 aouth090
run
meas tran rp030 find v(aoutp030) at=0.9n
meas tran fp030 find v(aoutp030) at=12n
let ep030 = abs(v(aoutp030)-fp030)/abs(fp030-rp030)
let gp030 = v(rlp)-v(xp030)
meas tran t3p030 when ep030=1e-3 fall=last
meas tran t4p030 when ep030=1e-4 fall=last
meas tran vgxp030 max gp030
meas tran rp060 find v(aoutp060) at=0.9n
meas tran fp060 find v(aoutp060) at=12n
let ep060 = abs(v(aoutp060)-fp060)/abs(fp060-rp060)
let gp060 = v(rlp)-v(xp060)
meas tran t3p060 when ep060=1e-3 fall=last
meas tran t4p060 when ep060=1e-4 fall=last
meas tran vgxp060 max gp060
meas tran rp090 find v(aoutp090) at=0.9n
meas tran fp090 find v(aoutp090) at=12n
let ep090 = abs(v(aoutp090)-fp090)/abs(fp090-rp090)
let gp090 = v(rlp)-v(xp090)
meas tran t3p090 when ep090=1e-3 fall=last
meas tran t4p090 when ep090=1e-4 fall=last
meas tran vgxp090 max gp090
meas tran rh030 find v(aouth030) at=0.9n
meas tran fh030 find v(aouth030) at=12n
let eh030 = abs(v(aouth030)-fh030)/abs(fh030-rh030)
let gh030 = v(rlh)-v(xh030)
meas tran t3h030 when eh030=1e-3 fall=last
meas tran t4h030 when eh030=1e-4 fall=last
meas tran vgxh030 max gh030
meas tran rh060 find v(aouth060) at=0.9n
meas tran fh060 find v(aouth060) at=12n
let eh060 = abs(v(aouth060)-fh060)/abs(fh060-rh060)
let gh060 = v(rlh)-v(xh060)
meas tran t3h060 when eh060=1e-3 fall=last
meas tran t4h060 when eh060=1e-4 fall=last
meas tran vgxh060 max gh060
meas tran rh090 find v(aouth090) at=0.9n
meas tran fh090 find v(aouth090) at=12n
let eh090 = abs(v(aouth090)-fh090)/abs(fh090-rh090)
let gh090 = v(rlh)-v(xh090)
meas tran t3h090 when eh090=1e-3 fall=last
meas tran t4h090 when eh090=1e-4 fall=last
meas tran vgxh090 max gh090
let s3 = max(t3p030, t3p090) - 1n
let s4 = max(t4p030, t4p090) - 1n
let s3 = s3/1n
let s4 = s4/1n
let vgx = max(vgxp030, max(vgxp060, vgxp090))
let alo = min(fp030, min(fp060, fp090))
let ahi = max(fp030, max(fp060, fp090))
echo "settle_0p1pct_vddboost_ns = $&s3"
echo "settle_0p01pct_vddboost_ns = $&s4"
echo "gate_node_max_vddboost_v = $&vgx"
echo "aout_min_vddboost_v = $&alo"
echo "aout_max_vddboost_v = $&ahi"
let s3 = max(t3h030, t3h090) - 1n
let s4 = max(t4h030, t4h090) - 1n
let s3 = s3/1n
let s4 = s4/1n
let vgx = max(vgxh030, max(vgxh060, vgxh090))
let alo = min(fh030, min(fh060, fh090))
let ahi = max(fh030, max(fh060, fh090))
echo "settle_0p1pct_ns = $&s3"
echo "settle_0p01pct_ns = $&s4"
echo "gate_node_max_v = $&vgx"
echo "aout_min_v = $&alo"
echo "aout_max_v = $&ahi"
.endc
.end
