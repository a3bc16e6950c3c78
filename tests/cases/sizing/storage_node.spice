* storage node in the extractor's format, round values written for the parser tests
.subckt sca_cell INB X VC RDB W R VSS
X0 X INB cap_cmim l=8u w=8u
X1 RDB__t0 R__t0 X__t1 VSS__t0 sg13_lv_nmos ad=0.3p pd=2.6u as=0.3p ps=2.6u w=1u l=0.13u pre_layout=0
X2 X__t0 W__t0 VC__t0 VSS__t1 sg13_lv_nmos ad=0.5p pd=3.6u as=0.5p ps=3.6u w=1.5u l=0.13u pre_layout=0
Rw0 X X__n0 40
Rw1 X__n0 X__t0 4
Rw2 X__n0 X__t1 6
Rw3 W W__t0 15
Cw0 INB X__n0 0.5f
Cw1 INB X__t0 0.25f
Cw2 VSS X__n0 1f
Cw3 VSS X__t1 0.5f
Cw4 VC__t0 X__n0 0.2f
Cw5 VC__t0 X__t0 0.05f
Cw6 RDB__t0 X__t1 0.1f
Cw7 W__t0 X__t0 20a
Cw8 R__t0 X__t1 10a
Cw9 INB VSS 1.6f
Cw10 W__t0 VSS 0.2f
.ends sca_cell
