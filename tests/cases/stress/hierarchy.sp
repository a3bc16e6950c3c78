NMOS two levels down, next to a MIM capacitor
.include dummies.spice

.subckt leaf in out bulk
xm out in mid bulk sg13_lv_nmos  $ source on an inner net
+ w=1u l=0.13u ng=1
rmid mid bulk 1k
.ends leaf

.subckt branch a z
xleaf a z 0 leaf
xcap z 0 cap_cmim w=8.11u l=8.11u   ; not judged
.ends branch

vin in 0 pwl(0 0 1n 1.1)
vout out 0 0.5
xtop in out branch

.tran 10p 2n
.control
run
write stress.raw
.endc
.end
