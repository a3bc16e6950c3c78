memory cell droop in hold
* Three cells sample vin_lo, mid-range and vin_hi, the write gates fall, and INB steps to the
* clamp level VB. The figure is the largest change of the voltage across Ci over t_hold.

.param t_open=5n t_clamp=10n t_start=30n
.param t_end={t_start + t_hold + 1n}

vlo inb_lo 0 pwl(0 {vin_lo} {t_clamp} {vin_lo} {t_clamp + 1n} {vb})
vmid inb_mid 0 pwl(0 {(vin_lo + vin_hi) / 2} {t_clamp} {(vin_lo + vin_hi) / 2} {t_clamp + 1n} {vb})
vhi inb_hi 0 pwl(0 {vin_hi} {t_clamp} {vin_hi} {t_clamp + 1n} {vb})
vvc vc 0 {vc}
vrdb rdb 0 {vr}
vw w 0 pwl(0 {vc + vh} {t_open} {vc + vh} {t_open + 100p} 0)
vr r 0 0
vss vss 0 0

xlo inb_lo x_lo vc rdb w r vss sca_cell
xmid inb_mid x_mid vc rdb w r vss sca_cell
xhi inb_hi x_hi vc rdb w r vss sca_cell

.save v(inb_lo) v(x_lo) v(inb_mid) v(x_mid) v(inb_hi) v(x_hi)

* The hold runs at a free step of up to 100 ns; the source corners at the write gate's fall
* and the clamp are breakpoints, so the step is fine there. Against a 1 ns step the droop
* moved by under 1 uV at every corner (doc/signoff_notes.md, Memory cell).
.tran 1n {t_end} 0 100n

.meas tran lo_start find par('v(inb_lo) - v(x_lo)') at={t_start}
.meas tran lo_end find par('v(inb_lo) - v(x_lo)') at={t_start + t_hold}
.meas tran mid_start find par('v(inb_mid) - v(x_mid)') at={t_start}
.meas tran mid_end find par('v(inb_mid) - v(x_mid)') at={t_start + t_hold}
.meas tran hi_start find par('v(inb_hi) - v(x_hi)') at={t_start}
.meas tran hi_end find par('v(inb_hi) - v(x_hi)') at={t_start + t_hold}
.meas tran droop_lo_mv param='abs(lo_end - lo_start) * 1000'
.meas tran droop_mid_mv param='abs(mid_end - mid_start) * 1000'
.meas tran droop_hi_mv param='abs(hi_end - hi_start) * 1000'
.meas tran droop_mv param='max(max(droop_lo_mv, droop_mid_mv), droop_hi_mv)'
.end
