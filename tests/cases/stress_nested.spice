* Nested cells for the stress reader

.subckt inner d g s b
XM1 d g s b sg13_lv_nmos w=1u l=0.13u $ plain lv device
XM2 s g d b sg13_hv_pmos w = 1u l = 0.45u
Rkeep d 0 1meg
.ends

.subckt outer a b c
Xone a b c 0 inner
MM3 a c
+ mid 0 sg13_lv_pmos w=1u l=0.13u
XQ1 a b c 0 npn13G2 Nx=1
.ends

* device outside the top instance, never read
XM9 n1 n2 n3 0 sg13_lv_nmos w=1u l=0.13u
