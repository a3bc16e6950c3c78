one NMOS on four ideal sources
.include dummies.spice
.include bias.spice

vd d 0 {vd}
vg g 0 {vg}
vs s 0 {vs}
vb b 0 {vb}
xm d g s b sg13_lv_nmos w=1u l=0.13u ng=1

.tran 10p 1n
.control
run
write stress.raw
.endc
.end
