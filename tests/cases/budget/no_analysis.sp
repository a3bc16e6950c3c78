resistive divider with no analysis
v1 a 0 1
r1 a b 1k
.end
