resistive divider swept in AC
v1 a 0 dc 1 ac 1
r1 a b 1k
r2 b 0 1k
.control
ac dec 10 1 1meg
.endc
.end
