resistive divider without a MOS device
vin in 0 1.2
r1 in mid 10k
r2 mid 0 10k
c1 mid 0 10f

.tran 10p 1n
.control
run
write stress.raw
.endc
.end
