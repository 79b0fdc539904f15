* CML to CMOS clock converter
.subckt cml2cmos inp inn out iref vcc vdd vss

* mirror iref into the followers
XMref iref iref vss vss sg13_lv_nmos w=2u l=0.26u ng=1         $ 100 uA reference
+ ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMfp ep iref vss vss sg13_lv_nmos w=2u l=0.26u ng=1            $ 100 uA per follower
+ ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMfn en iref vss vss sg13_lv_nmos w=2u l=0.26u ng=1
+ ad=0.68p as=0.68p pd=4.68u ps=4.68u

* buffer the divider outputs
XQfp vcc inp ep vss npn13G2 Nx=1 selft=0
XQfn vcc inn en vss npn13G2 Nx=1 selft=0

* hold the emitters low while the mirror is off
* With iref off the divider outputs rest at vcc, and the emitters rose to 1.33 V at typical through
* 2 us of idle, over the thin-oxide rating across XMfp and XMfn. About 9 uA through 80 kohm holds
* each one a Vbe below vcc; in the run the 7 uA it takes is a fourteenth of the follower current.
XRbp ep ebp vss rppd w=0.5u l=76u                              $ 40 kohm, the feedback resistor's geometry
XRbp2 ebp vss vss rppd w=0.5u l=76u                            $ second half of the 80 kohm
XRbn en ebn vss rppd w=0.5u l=76u
XRbn2 ebn vss vss rppd w=0.5u l=76u

* couple into the vdd domain
* The caps block the vcc common mode, so the thin-oxide gates never see more than vdd.
XCcp ep xp cap_cmim w=12u l=12u                                $ 216 fF, about ten times the inverter gate
XCcn en xn cap_cmim w=12u l=12u

* amplify with self-biased inverters
* The feedback resistor holds each input at its own trip point, so the crossings sit at 50% duty.
XMp1p ap xp vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2             $ wide, since at slow-cold vdd is barely above the two thresholds
+ ad=1.02p as=2.04p pd=6.68u ps=13.4u
XMn1p ap xp vss vss sg13_lv_nmos w=3u l=0.13u ng=1
+ ad=1.02p as=1.02p pd=6.68u ps=6.68u
XRfp ap xp vss rppd w=0.5u l=76u                               $ 40 kohm, little droop within a half period
XMp1n an xn vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
+ ad=1.02p as=2.04p pd=6.68u ps=13.4u
XMn1n an xn vss vss sg13_lv_nmos w=3u l=0.13u ng=1
+ ad=1.02p as=1.02p pd=6.68u ps=6.68u
XRfn an xn vss rppd w=0.5u l=76u

* square up both paths
XMp2p bp ap vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2             $ same as the first, with a sharper input
+ ad=1.02p as=2.04p pd=6.68u ps=13.4u
XMn2p bp ap vss vss sg13_lv_nmos w=3u l=0.13u ng=1
+ ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMp2n bn an vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
+ ad=1.02p as=2.04p pd=6.68u ps=13.4u
XMn2n bn an vss vss sg13_lv_nmos w=3u l=0.13u ng=1
+ ad=1.02p as=1.02p pd=6.68u ps=6.68u

* align the paths with a weak cross-coupled pair
XMpxp bp bn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1             $ a sixth of the path, so it only aligns
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMnxp bp bn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
+ ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMpxn bn bp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMnxn bn bp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
+ ad=0.17p as=0.17p pd=1.68u ps=1.68u

* drive the output in phase with inp
XMpo out bn vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2             $ drives 10 fF and a divider clock input
+ ad=1.02p as=2.04p pd=6.68u ps=13.4u
XMno out bn vss vss sg13_lv_nmos w=3u l=0.13u ng=1
+ ad=1.02p as=1.02p pd=6.68u ps=6.68u

* load the other path with a dummy driver
XMpd dum bp vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2             $ same as the output driver
+ ad=1.02p as=2.04p pd=6.68u ps=13.4u
XMnd dum bp vss vss sg13_lv_nmos w=3u l=0.13u ng=1
+ ad=1.02p as=1.02p pd=6.68u ps=6.68u

* wire load estimate
Cw_ep ep vss 3f
Cw_en en vss 3f
Cw_xp xp vss 1f
Cw_xn xn vss 1f
Cw_ap ap vss 1f
Cw_an an vss 1f
Cw_bp bp vss 2f
Cw_bn bn vss 2f
Cw_out out vss 3f
Cw_dum dum vss 3f
Cw_iref iref vss 3f
.ends
