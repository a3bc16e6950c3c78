* NMOS switch, L = 0.13 um
.subckt nsw d g s b w=1u
xm d g s b sg13_lv_nmos w={w} l=0.13u
.ends nsw

* Memory cell with a 100 fF MIM unit, storage node on the MINUS plate
.subckt memcell inb x wl rl vc rdb vss ww=1u wr=1u side=8.1u
xc inb x cap_cmim w={side} l={side}
xw x wl vc vss sg13_lv_nmos w={ww} l=0.13u
xr x rl rdb vss sg13_lv_nmos w={wr} l=0.13u
.ends memcell
* PMOS capacitor: gate g over the well w, whose diffusions are tied to it
.subckt pcap g w wc=12u
xp w g w w sg13_lv_pmos w={wc} l=2u ng=2
.ends pcap
