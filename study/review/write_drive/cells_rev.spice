* The cells of bench write_drive
* bias
.subckt bias istarve vbp vdd vss
xdn istarve istarve vss vss sg13_lv_nmos w=0.43u l=0.5u
xleg vbp istarve vss vss sg13_lv_nmos w=0.43u l=0.5u
xdp vbp vbp vdd vdd sg13_lv_pmos w=0.86u l=0.5u
.ends bias

* starved
.subckt starved in out vbn vbp vdd vss
xns sn vbn vss vss sg13_lv_nmos w=6u l=0.5u
xn out in sn vss sg13_lv_nmos w=1.5u l=0.13u
xp out in sp vdd sg13_lv_pmos w=3u l=0.13u
xps sp vbp vdd vdd sg13_lv_pmos w=12u l=0.5u
.ends starved

* stage_p
.subckt starved in out vbn vbp vdd vss
xns sn vbn vss vss sg13_lv_nmos w=6u l=0.5u
xn out in sn vss sg13_lv_nmos w=1.5u l=0.13u
xp out in sp vdd sg13_lv_pmos w=3u l=0.13u
xps sp vbp vdd vdd sg13_lv_pmos w=12u l=0.5u
.ends starved

.subckt stage_p din dout w tap vbn vbp vc vh vdd vss wcb=240u ncb=24 lcb=1u wbp=60u nbp=20 wbn=30u nbn=10 wmt=2u wi=8u ni=4 ws=1u
xs1 din a vbn vbp vdd vss starved
xs2 a dout vbn vbp vdd vss starved
xsn tap a vss vss sg13_lv_nmos w={ws} l=0.13u
xsp tap a vdd vdd sg13_lv_pmos w={2*ws} l=0.13u
xbnn bn tap vss vss sg13_lv_nmos w={wi} l=0.13u ng={ni}
xbnp bn tap vdd vdd sg13_lv_pmos w={2*wi} l=0.13u ng={ni}
xbn b bn vss vss sg13_lv_nmos w={wbn} l=0.13u ng={nbn}
xbp b bn vh vdd sg13_lv_pmos w={wbp} l=0.13u ng={nbp}
xdbn mdb b vss vss sg13_lv_nmos w=0.5u l=0.13u
xdbp mdb b vdd vdd sg13_lv_pmos w=1u l=0.13u
xmc w vdd m1 vss sg13_lv_nmos w=2u l=0.13u
xmd1 m1 bn m2 vss sg13_lv_nmos w=2u l=0.13u
xmd2 m2 mdb vss vss sg13_lv_nmos w=2u l=0.13u
xmt w g t t sg13_lv_pmos w={wmt} l=0.13u
xmch t w vc t sg13_lv_pmos w=0.5u l=0.13u
xmgn g tap b vss sg13_lv_nmos w=1u l=0.13u
xmgu vdd mdb g vss sg13_lv_nmos w=0.5u l=0.13u
xcb t b t t sg13_lv_pmos w={wcb} l={lcb} ng={ncb}
.ends stage_p

* wload
.subckt wload w inb x vc vss
rw1 w w1 25
cw1 w1 vss 5f
rw2 w1 w2 25
cw2 w2 vss 5f
xc inb x cap_cmim w=8.1u l=8.1u
xw x w2 vc vss sg13_lv_nmos w=1.5u l=0.13u
.ends wload

* REVIEW: the write-line load with its wiring capacitance as a parameter (cw per section)
.subckt wloadc w inb x vc vss cw=5f
rw1 w w1 25
cw1 w1 vss {cw}
rw2 w1 w2 25
cw2 w2 vss {cw}
xc inb x cap_cmim w=8.1u l=8.1u
xw x w2 vc vss sg13_lv_nmos w=1.5u l=0.13u
.ends wloadc
