* BOOTSTRAPPED HALF OF SIN
* The switch conducts while en is high. While en is low its gate g is held at 0 by a cascoded
* stack and the boost capacitor, a MIM from t to b, charges to VH through mch. When en rises,
* the stack lets go of g at once, x falls to b and mtg joins t to g while mbl still holds b at
* 0, so that the capacitor lifts g to about VH; mbl lets go six gates later and mbi, gated by
* g, lifts b to IN, so g sits at IN plus the capacitor's charge. Were b let go at once, it
* would float while g draws its charge from t, and both plates would fall under ground.
* When en falls, mbl takes b to 0 six gates later and overcomes mbi, so g falls with it to
* about VH, and only then does the stack, whose lowest device waits for lateh, drain the
* capacitor's charge. Drained from IN + VH, g would hold over 1.32 V across the cascode and
* across the switch's oxide for nanoseconds.
.subckt sin_half in inb en enb vh vdd vss t b wsw=42u nsw=7 scb=25.6u
xsw inb g in vss sg13_lv_nmos w={wsw} l=0.13u ng={nsw}
xcb t b cap_cmim w={scb} l={scb}
xch t g vh t sg13_lv_pmos w=1u l=0.5u
xtg g x t t sg13_lv_pmos w=4u l=0.13u
xbi b g in vss sg13_lv_nmos w=4u l=0.13u
xbl b lateh vss vss sg13_lv_nmos w=8u l=0.13u
xxp x enh vh vdd sg13_lv_pmos w=0.5u l=0.13u
xxn1 x enh b vss sg13_lv_nmos w=0.5u l=0.13u
xxn2 x g b vss sg13_lv_nmos w=1u l=0.13u
xpc g vh gm vss sg13_lv_nmos w=4u l=0.13u
xpd1 gm enbh gm2 vss sg13_lv_nmos w=4u l=0.13u
xpd2 gm2 lateh vss vss sg13_lv_nmos w=4u l=0.13u

xd1 enb d1 vdd vss sin_inv
xd2 d1 d2 vdd vss sin_inv
xd3 d2 d3 vdd vss sin_inv
xd4 d3 d4 vdd vss sin_inv
xd5 d4 d5 vdd vss sin_inv

* GATES AT VH
* A fast input kicks the gate of the half that is off under ground, and the stack's middle
* nodes with it, and each turn-on drags x and b a few tens of mV under ground. Every gate on
* these nodes swings from 0 to VH (lateh, enbh, enh), so that none holds 1.32 V to its drain
* or source at the fast corners, where VDD itself is 1.32 V.
xd7 d5 lateh vh vdd vss sin_late
xeh en enbh vh vdd vss sin_low
xen enbh enh vh vdd vss sin_low
.ends sin_half

* INVERTERS AND TRANSMISSION GATE
* sin_drive and sin_late hold nodes that the switch's own swing would otherwise kick past
* the rails at the fast corners, where VDD is the stress rule's 1.32 V.
.subckt sin_inv a y vdd vss
xn y a vss vss sg13_lv_nmos w=0.5u l=0.13u
xp y a vdd vdd sg13_lv_pmos w=1u l=0.13u
.ends sin_inv
.subckt sin_drive a y vdd vss
xn y a vss vss sg13_lv_nmos w=2u l=0.13u
xp y a vdd vdd sg13_lv_pmos w=8u l=0.13u
.ends sin_drive
.subckt sin_late a y low well vss
xn y a vss vss sg13_lv_nmos w=3u l=0.13u
xp y a low well sg13_lv_pmos w=2u l=0.13u
.ends sin_late
.subckt sin_low a y low well vss
xn y a vss vss sg13_lv_nmos w=1u l=0.13u
xp y a low well sg13_lv_pmos w=2u l=0.13u
.ends sin_low
.subckt sin_tg a y on off vdd vss
xn y on a vss sg13_lv_nmos w=0.5u l=0.13u
xp y off a vdd sg13_lv_pmos w=1u l=0.13u
.ends sin_tg

* INPUT SWITCH
* Two halves take turns: A conducts while q is low and B while q is high, and the half that
* is off recharges its capacitor. q follows REFRESH through a latch that holds while PASS is
* high, so no half turns on or off during a write pass. The logic has no stacked devices: a
* node between two that are both off floats, and the edge that opens the second one kicks it
* past the rail, which the stress rule counts for as long as the node stays there. TA and BA,
* the plates of half A's boost capacitor, are ports for probes and for the AC testbench.
.subckt sin_switch in inb sin_en refresh pass vh vdd vss ta ba wsw=42u scb=25.6u
xpassb pass passb vdd vss sin_drive
xin refresh q passb pass vdd vss sin_tg
xqb q qb vdd vss sin_inv
xqq qb qq vdd vss sin_drive
xkeep qq q pass passb vdd vss sin_tg
xsinb sin_en sinb vdd vss sin_inv
xga qb ra sin_en sinb vdd vss sin_tg
xoa ra sinb vss vss sg13_lv_nmos w=0.5u l=0.13u
xgb qq rb sin_en sinb vdd vss sin_tg
xob rb sinb vss vss sg13_lv_nmos w=0.5u l=0.13u
xenab ra enab vdd vss sin_inv
xena enab ena vdd vss sin_drive
xenbb rb enbb vdd vss sin_inv
xenb enbb enb vdd vss sin_drive
xa in inb ena enab vh vdd vss ta ba sin_half wsw={wsw} scb={scb}
xb in inb enb enbb vh vdd vss tb bb sin_half wsw={wsw} scb={scb}
.ends sin_switch
