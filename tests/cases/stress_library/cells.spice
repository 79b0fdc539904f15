* A library cell for the stress reader's tests, standing for a kit standard cell: two NMOS in
* series, with an inner node between them
.subckt stack a b y vss
XN0 y a mid vss sg13_lv_nmos w=0.42u l=0.13u
XN1 mid b vss vss sg13_lv_nmos w=0.42u l=0.13u
.ends
