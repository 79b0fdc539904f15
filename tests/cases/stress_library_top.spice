* A designed cell that holds the library cell of stress_library/cells.spice
.include stress_library/cells.spice

.subckt holder n1 n2 n3
Xg n1 n2 n3 0 stack
XM5 n3 n1 0 0 sg13_lv_pmos w=1u l=0.13u
.ends
