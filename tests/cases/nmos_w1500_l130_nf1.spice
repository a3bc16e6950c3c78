.subckt nmos_w1500_l130_nf1 D G S B
XM D G S B sg13_lv_nmos w=1.5u l=0.13u ng=1
.ends nmos_w1500_l130_nf1
