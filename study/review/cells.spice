* BOOSTED-NODE PULL-DOWN
.subckt review_pulldown boost mid cascode enable_b vss
xupper boost cascode mid vss sg13_lv_nmos w=2u l=0.13u
xlower mid enable_b vss vss sg13_lv_nmos w=2u l=0.13u
.ends

* MEMORY CELL
* Storage node on the MIM top plate (PLUS), INB on the Metal5 bottom plate.
.subckt review_cell inb x vc rdb w r vss
xci x inb cap_cmim w=8.11u l=8.11u
xwrite x w vc vss sg13_lv_nmos w=1.5u l=0.13u
xread x r rdb vss sg13_lv_nmos w=1u l=0.13u
cplate x vss 2f
.ends
