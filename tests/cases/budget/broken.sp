divider with a transistor of no model
v1 a 0 1
r1 a b 1k
m1 b a 0 0 nomodel w=1u l=1u
.control
tran 1n 100n
.endc
.end
