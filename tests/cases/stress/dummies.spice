* Stand-ins for the kit cells, so that ngspice runs without the PDK
.subckt sg13_lv_nmos d g s b w=1u l=0.13u ng=1
rd d 0 1e9
rg g 0 1e9
rs s 0 1e9
rb b 0 1e9
.ends sg13_lv_nmos

.subckt sg13_lv_pmos d g s b w=1u l=0.13u ng=1
rd d 0 1e9
rg g 0 1e9
rs s 0 1e9
rb b 0 1e9
.ends sg13_lv_pmos

.subckt cap_cmim plus minus w=1u l=1u
c1 plus minus 10f
.ends cap_cmim
