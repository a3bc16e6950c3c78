resistive divider with a dot analysis
v1 a 0 1
r1 a b 1k
r2 b 0 1k
.tran 1n 20n
.end
