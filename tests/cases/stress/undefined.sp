thick-oxide NMOS whose subcircuit the deck does not define
vd d 0 0.6
vg g 0 1.0
x1 d g 0 0 sg13_hv_nmos w=1u l=0.45u ng=1

.tran 10p 1n
.control
run
write stress.raw
.endc
.end
