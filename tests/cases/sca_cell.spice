.subckt sca_cell INB X VC RDB W R VSS
XCi X INB cap_cmim w=8.11u l=8.11u
XMW X W VC VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
XMR X R RDB VSS sg13_lv_nmos w=2u l=0.13u ng=1
.ends sca_cell
