resistive divider stepped at most 1 ns
v1 a 0 1
r1 a b 1k
r2 b 0 1k
.control
tran 1n 100n
reset
tran 1n 50n
.endc
.end
