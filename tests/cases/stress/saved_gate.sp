one NMOS with only its gate saved
.include dummies.spice

vd d 0 0.6
vg g 0 1.0
vs s 0 0
vb b 0 0
xm d g s b sg13_lv_nmos w=1u l=0.13u ng=1

.tran 10p 1n
.control
save g
run
write stress.raw
.endc
.end
