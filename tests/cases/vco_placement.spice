* Small ring stage for the placement reader
.subckt vco tap vcc vss
XQap ap cp ea vss npn13G2 Nx=1 selft=0                 $ pair
XMLap ap pgate vcc vcc sg13_hv_pmos w=84u l=0.45u ng=6  $ load
+ ad=16.66p as=16.66p pd=100.38u ps=100.38u
XRLap vcc ap vss rppd w=2u l=3.0u
XCap0 ap kap0 cap_cmim w=4.35u l=8.7u
XRt vcc tap vss rppd w=2u l=4.6u b=2

* wire load estimate
Cw_ap ap vss 27f
Cw_pgate pgate vss 45f
.ends
