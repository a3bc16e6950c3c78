.subckt pmos_w1000_l130_nf2 D G S B
XM D G S B sg13_lv_pmos w=2u l=0.13u ng=2
.ends pmos_w1000_l130_nf2
