* Lean write drive: chain stage candidates for the folded chain
* Every candidate is one chain stage: two starved inverters (DIN to A to DOUT) and a write
* driver on A, which is low while the stage is in its window. TAP is the driver's own
* control S, high in the window, so no extra device is spent on the window tap.

* STARVED INVERTER, as drawn in prims.starved
.subckt starved in out vbn vbp vdd vss
xns sn vbn vss vss sg13_lv_nmos w=6u l=0.5u
xn out in sn vss sg13_lv_nmos w=1.5u l=0.13u
xp out in sp vdd sg13_lv_pmos w=3u l=0.13u
xps sp vbp vdd vdd sg13_lv_pmos w=12u l=0.5u
.ends starved

* CANDIDATE N: BOOST CAPACITOR AS AN NMOS, GATE ON T, DIFFUSIONS ON B (24 MOS)
* S = NOT A, BN = NOT S and B = NOT BN from VH. MWP lifts W to about VDD less a threshold
* and MT joins T to it; then B rises by VH and lifts T and W together. G follows B through
* MGN while S is high, so MT never sees more than VC across its oxide. At the end B falls
* first and takes T and W down to about VC through the capacitor; MDB = NOT B then opens the
* cascoded pull-down, which also needs BN high, and MGU takes G back up.
.subckt stage_n din dout w tap vbn vbp vc vh vdd vss wcb=240u ncb=24 lcb=1u wbp=60u nbp=20 wbn=30u nbn=10 wmt=2u wi=8u ni=4 ws=1u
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
xcb b t b vss sg13_lv_nmos w={wcb} l={lcb} ng={ncb}
.ends stage_n

* CANDIDATE P: THE SAME WITH THE READ DRIVER'S CAPACITOR, A PMOS WITH ITS GATE ON B AND ITS
* DIFFUSIONS AND WELL ON T (24 MOS)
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

* CANDIDATE Q: P WITH A DUMMY GATE ON DOUT THAT MATCHES THE LOAD OF S ON A, AND THE WELL ON T OF ITS
* DRAWN LAYOUT (25 MOS)
.subckt stage_q din dout w tap vbn vbp vc vh vdd vss wcb=240u ncb=24 lcb=1u wbp=60u nbp=20 wbn=30u nbn=10 wmt=2u wi=8u ni=4 ws=2u wdum=6u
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
xdum vss dout vss vss sg13_lv_nmos w={wdum} l=0.13u
xwell t vss nwell_junction w=7.6u l=56u
.ends stage_q

* CANDIDATE R: Q WITH AN NMOS CAPACITOR AS IN N, 360 UM X 1 UM, SO THAT T CARRIES ONLY THE SMALL WELL
* OF MT AND MCH (25 MOS). MDB's inverter runs from VH, so that B's fast rise cannot lift MDB
* past VDD and MD2's gate, and B's pull-up has its well on VH, so that VH up before VDD
* forward-biases no junction.
.subckt stage_r din dout w tap vbn vbp vc vh vdd vss wcb=360u ncb=36 lcb=1u wbp=60u nbp=20 wbn=30u nbn=10 wmt=2u wi=8u ni=4 ws=2u wdum=6u wdn=1u wpd=3u
xs1 din a vbn vbp vdd vss starved
xs2 a dout vbn vbp vdd vss starved
xsn tap a vss vss sg13_lv_nmos w={ws} l=0.13u
xsp tap a vdd vdd sg13_lv_pmos w={2*ws} l=0.13u
xbnn bn tap vss vss sg13_lv_nmos w={wi} l=0.13u ng={ni}
xbnp bn tap vdd vdd sg13_lv_pmos w={2*wi} l=0.13u ng={ni}
xbn b bn vss vss sg13_lv_nmos w={wbn} l=0.13u ng={nbn}
xbp b bn vh vh sg13_lv_pmos w={wbp} l=0.13u ng={nbp}
xdbn mdb b vss vss sg13_lv_nmos w={wdn} l=0.13u
xdbp mdb b vh vh sg13_lv_pmos w={2*wdn} l=0.13u
xmc w vdd m1 vss sg13_lv_nmos w={wpd} l=0.13u
xmd1 m1 bn m2 vss sg13_lv_nmos w={wpd} l=0.13u
xmd2 m2 mdb vss vss sg13_lv_nmos w={wpd} l=0.13u
xmt w g t t sg13_lv_pmos w={wmt} l=0.13u
xmch t w vc t sg13_lv_pmos w=0.5u l=0.13u
xmgn g tap b vss sg13_lv_nmos w=1u l=0.13u
xmgu vdd mdb g vss sg13_lv_nmos w=0.5u l=0.13u
xcb b t b vss sg13_lv_nmos w={wcb} l={lcb} ng={ncb}
xdum vss dout vss vss sg13_lv_nmos w={wdum} l=0.13u
xwell t vss nwell_junction w=3u l=8u
.ends stage_r



* MEMORY CELL WITH ITS WRITE LINE
* The write switch as drawn in sca.cell (1.5 um), and 60 um of Metal2 from the stage to the
* cell as two 25 ohm, 5 fF sections.
.subckt wload w inb x vc vss
rw1 w w1 25
cw1 w1 vss 5f
rw2 w1 w2 25
cw2 w2 vss 5f
xc inb x cap_cmim w=8.1u l=8.1u
xw x w2 vc vss sg13_lv_nmos w=1.5u l=0.13u
.ends wload

* STARVE BIAS, the drawn mirror's ratio of 14
.subckt bias istarve vbp vdd vss
xdn istarve istarve vss vss sg13_lv_nmos w=0.43u l=0.5u
xleg vbp istarve vss vss sg13_lv_nmos w=0.43u l=0.5u
xdp vbp vbp vdd vdd sg13_lv_pmos w=0.86u l=0.5u
.ends bias

* NWELL TO SUBSTRATE JUNCTION
* The MOS models carry no well, so a well on a boosted node is added as a junction of the
* kit's area and sidewall capacitance for an NWell over the substrate (its ddnwpsub diode
* with no spacing to a neighbour well).
.subckt nwell_junction nwell sub w=3u l=3u
d1 sub nwell dnwell area={w*l} pj={2*(w+l)}
.model dnwell d level=1 is=1e-25 cj=70.13e-6 mj=0.3874 vj=0.3357 cjsw=471.3e-12 mjsw=0.2843 vjsw=0.6372
.ends nwell_junction
