pedestal of a write switch on the input plate against one on the storage-node plate, seven input levels
.param vc=0.7 vr=0.58 ww=1.5u wr=1u side=8.11u
.param rsin=150  $ input switch and INB wiring, as in the pedestal bench
* High level and falling slew of the drawn write line at typ (pedestal bench, middle cell)
.param whigh=1.617 wslew=5.19e9
.param tfall={whigh / wslew}
.options reltol=1e-4

* Write switch from the input to the storage plate X, Ci from X to VC
.subckt platecell inb x wl rl vc rdb vss ww=1.5u wr=1u side=8.11u
xc x vc cap_cmim w={side} l={side}
xw x wl inb vss sg13_lv_nmos w={ww} l=0.13u
xr x rl rdb vss sg13_lv_nmos w={wr} l=0.13u
.ends platecell

* Nothing draws from vdd, but signoff runs only decks fed from {vdd}
vsup vdd 0 {vdd}
vvc vc 0 {vc}
vrdb rdb 0 {vr}
vw w 0 pwl(0 {whigh} 1n {whigh} {1n + tfall} 0)

* INPUT PLATE
v0 src0 0 {vin_lo}
v1 src1 0 {vin_lo + (vin_hi - vin_lo) / 6}
v2 src2 0 {vin_lo + (vin_hi - vin_lo) * 2 / 6}
v3 src3 0 {vin_lo + (vin_hi - vin_lo) * 3 / 6}
v4 src4 0 {vin_lo + (vin_hi - vin_lo) * 4 / 6}
v5 src5 0 {vin_lo + (vin_hi - vin_lo) * 5 / 6}
v6 src6 0 {vin_hi}
r0 src0 inb0 {rsource + rsin}
r1 src1 inb1 {rsource + rsin}
r2 src2 inb2 {rsource + rsin}
r3 src3 inb3 {rsource + rsin}
r4 src4 inb4 {rsource + rsin}
r5 src5 inb5 {rsource + rsin}
r6 src6 inb6 {rsource + rsin}
xp0 inb0 x0 w 0 vc rdb 0 platecell ww={ww} wr={wr} side={side}
xp1 inb1 x1 w 0 vc rdb 0 platecell ww={ww} wr={wr} side={side}
xp2 inb2 x2 w 0 vc rdb 0 platecell ww={ww} wr={wr} side={side}
xp3 inb3 x3 w 0 vc rdb 0 platecell ww={ww} wr={wr} side={side}
xp4 inb4 x4 w 0 vc rdb 0 platecell ww={ww} wr={wr} side={side}
xp5 inb5 x5 w 0 vc rdb 0 platecell ww={ww} wr={wr} side={side}
xp6 inb6 x6 w 0 vc rdb 0 platecell ww={ww} wr={wr} side={side}
.ic v(x0)={vin_lo} v(x1)={vin_lo + (vin_hi - vin_lo) / 6} v(x2)={vin_lo + (vin_hi - vin_lo) * 2 / 6}
.ic v(x3)={vin_lo + (vin_hi - vin_lo) * 3 / 6} v(x4)={vin_lo + (vin_hi - vin_lo) * 4 / 6}
.ic v(x5)={vin_lo + (vin_hi - vin_lo) * 5 / 6} v(x6)={vin_hi}

* STORAGE-NODE PLATE
r10 src0 inb10 {rsource + rsin}
r11 src1 inb11 {rsource + rsin}
r12 src2 inb12 {rsource + rsin}
r13 src3 inb13 {rsource + rsin}
r14 src4 inb14 {rsource + rsin}
r15 src5 inb15 {rsource + rsin}
r16 src6 inb16 {rsource + rsin}
xs0 inb10 x10 w 0 vc rdb 0 memcell ww={ww} wr={wr} side={side}
xs1 inb11 x11 w 0 vc rdb 0 memcell ww={ww} wr={wr} side={side}
xs2 inb12 x12 w 0 vc rdb 0 memcell ww={ww} wr={wr} side={side}
xs3 inb13 x13 w 0 vc rdb 0 memcell ww={ww} wr={wr} side={side}
xs4 inb14 x14 w 0 vc rdb 0 memcell ww={ww} wr={wr} side={side}
xs5 inb15 x15 w 0 vc rdb 0 memcell ww={ww} wr={wr} side={side}
xs6 inb16 x16 w 0 vc rdb 0 memcell ww={ww} wr={wr} side={side}
.ic v(x10)={vc} v(x11)={vc} v(x12)={vc} v(x13)={vc} v(x14)={vc} v(x15)={vc} v(x16)={vc}

.control
set levels = ( 0 1 2 3 4 5 6 )
let plate = vector(7)
let storage = vector(7)
tran 2p 4n

* PEDESTALS
let high = vecmax(v(w))
let edge = 0.95 * high
meas tran t_open when v(w)=edge fall=1
let t_after = t_open + 2n
foreach k $levels
  let across = v(inb$k) - v(x$k)
  meas tran before find across at=$&t_open
  meas tran after find across at=$&t_after
  let plate[$k] = (after - before) * 1e3
  let across = v(inb1$k) - v(x1$k)
  meas tran before find across at=$&t_open
  meas tran after find across at=$&t_after
  let storage[$k] = (after - before) * 1e3
end

* FIGURES
foreach k $levels
  let value = plate[$k]
  echo "pedestal_mv_$k = $&value"
end
foreach k $levels
  let value = storage[$k]
  echo "storage_mv_$k = $&value"
end
let spread_mv = vecmax(plate) - vecmin(plate)
let storage_spread_mv = vecmax(storage) - vecmin(storage)
echo "spread_mv = $&spread_mv"
echo "storage_spread_mv = $&storage_spread_mv"
.endc
.end
