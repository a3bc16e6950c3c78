two NMOS with gate pulses of different height at different times
.include dummies.spice
.include bias.spice

vga ga 0 pwl(0 0 1n 0 1.2n {ga} 2n {ga} 2.2n 0)
vgb gb 0 pwl(0 0 3n 0 3.2n {gb} 4n {gb} 4.2n 0)
xa 0 ga 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xb 0 gb 0 0 sg13_lv_nmos w=1u l=0.13u ng=1

.tran 10p 5n
.control
run
write stress.raw
.endc
.end
