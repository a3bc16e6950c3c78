* read end of a row in the extractor's format, round values written for the parser tests
.subckt sca_row INB X8 RDB AOUT W8 L8 GR VSS
X0 X8 INB cap_cmim l=8u w=8u
X1 RDB AOUT cap_cmim l=8u w=8u
X2 X8__t0 W8 VC VSS sg13_lv_nmos ad=0.5p pd=3.6u as=0.5p ps=3.6u w=1.5u l=0.13u pre_layout=0
X3 RDB__t0 L8 X8__t1 VSS sg13_lv_nmos ad=0.6p pd=4.6u as=0.6p ps=4.6u w=2u l=0.13u pre_layout=0
X4 AOUT GR RDB__t1 VSS sg13_lv_nmos ad=1.2p pd=8.6u as=1.2p ps=8.6u w=4u l=0.13u pre_layout=0
Cw0 INB X8 0.5f
Cw1 VSS X8__t0 1f
Cw2 RDB AOUT__n0 0.2f
Cw3 VSS RDB__t0 2f
Cw4 INB RDB__t1 0.3f
Cw5 AOUT VSS 5f
.ends sca_row
