.subckt cmim_8110 PLUS MINUS
XC PLUS MINUS cap_cmim w=8.11u l=8.11u
.ends cmim_8110
