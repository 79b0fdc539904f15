* Loop filter with preset switches
.subckt filter vint vprop vref vlo vhi preset0 preset1 vdd vss

* Integrating capacitor
XC1A vint vss cap_cmim w=69.25u l=69.25u                    $ four equal plates make 28.8 pF
XC1B vint vss cap_cmim w=69.25u l=69.25u                    $ C1 plate
XC1C vint vss cap_cmim w=69.25u l=69.25u                    $ C1 plate
XC1D vint vss cap_cmim w=69.25u l=69.25u                    $ C1 plate

* Proportional branch
XR1 vprop vref vss rppd w=2u l=20.62u                       $ 2.7 kohm, wide for matching and current
XC2 vprop vss cap_cmim w=48.95u l=48.95u                    $ 3.6 pF

* Preset decoder
XMI0N p0b preset0 vss vss sg13_lv_nmos w=0.5u l=0.13u       $ minimum inverter, static load
+ ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMI0P p0b preset0 vdd vdd sg13_lv_pmos w=1u l=0.13u         $ minimum inverter, static load
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMI1N p1b preset1 vss vss sg13_lv_nmos w=0.5u l=0.13u       $ minimum inverter, static load
+ ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMI1P p1b preset1 vdd vdd sg13_lv_pmos w=1u l=0.13u         $ minimum inverter, static load
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u

XMRN1 srefb preset0 nref vss sg13_lv_nmos w=1u l=0.13u      $ NAND2, 1 um for equal edges
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMRN2 nref p1b vss vss sg13_lv_nmos w=1u l=0.13u            $ NAND2, 1 um for equal edges
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMRP1 srefb preset0 vdd vdd sg13_lv_pmos w=1u l=0.13u       $ NAND2, 1 um for equal edges
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMRP2 srefb p1b vdd vdd sg13_lv_pmos w=1u l=0.13u           $ NAND2, 1 um for equal edges
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMRIN sref srefb vss vss sg13_lv_nmos w=0.5u l=0.13u        $ minimum inverter, static load
+ ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMRIP sref srefb vdd vdd sg13_lv_pmos w=1u l=0.13u          $ minimum inverter, static load
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u

XMLN1 slob p0b nlo vss sg13_lv_nmos w=1u l=0.13u            $ NAND2, 1 um for equal edges
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMLN2 nlo preset1 vss vss sg13_lv_nmos w=1u l=0.13u         $ NAND2, 1 um for equal edges
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMLP1 slob p0b vdd vdd sg13_lv_pmos w=1u l=0.13u            $ NAND2, 1 um for equal edges
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMLP2 slob preset1 vdd vdd sg13_lv_pmos w=1u l=0.13u        $ NAND2, 1 um for equal edges
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMLIN slo slob vss vss sg13_lv_nmos w=0.5u l=0.13u          $ minimum inverter, static load
+ ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMLIP slo slob vdd vdd sg13_lv_pmos w=1u l=0.13u            $ minimum inverter, static load
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u

XMHN1 shib preset0 nhi vss sg13_lv_nmos w=1u l=0.13u        $ NAND2, 1 um for equal edges
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMHN2 nhi preset1 vss vss sg13_lv_nmos w=1u l=0.13u         $ NAND2, 1 um for equal edges
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMHP1 shib preset0 vdd vdd sg13_lv_pmos w=1u l=0.13u        $ NAND2, 1 um for equal edges
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMHP2 shib preset1 vdd vdd sg13_lv_pmos w=1u l=0.13u        $ NAND2, 1 um for equal edges
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMHIN shi shib vss vss sg13_lv_nmos w=0.5u l=0.13u          $ minimum inverter, static load
+ ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMHIP shi shib vdd vdd sg13_lv_pmos w=1u l=0.13u            $ minimum inverter, static load
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u

* Preset switches
XMSRN vint sref vref vss sg13_lv_nmos w=4u l=0.13u          $ under 1 kohm, vint settles well inside 1 us
+ ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMSRP vint srefb vref vdd sg13_lv_pmos w=4u l=0.13u         $ helps when vint is near vdd
+ ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMSLN vint slo vlo vss sg13_lv_nmos w=4u l=0.13u            $ same as XMSRN
+ ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMSLP vint slob vlo vdd sg13_lv_pmos w=4u l=0.13u           $ same as XMSRP
+ ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMSHN vint shi vhi vss sg13_lv_nmos w=4u l=0.13u            $ same as XMSRN
+ ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMSHP vint shib vhi vdd sg13_lv_pmos w=4u l=0.13u           $ same as XMSRP
+ ad=1.36p as=1.36p pd=8.68u ps=8.68u

* wire load estimate
Cw_vint vint vss 10f
Cw_vprop vprop vss 5f
Cw_sref sref vss 2f
Cw_srefb srefb vss 2f
Cw_slo slo vss 2f
Cw_slob slob vss 2f
Cw_shi shi vss 2f
Cw_shib shib vss 2f
.ends
