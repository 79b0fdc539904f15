* Bandgap bias currents and reference voltages
.subckt bias en iref_pump iref_vco iref_div iref_c2c iref_out vref vlo vhi vcc vdd vss

* Bandgap core mirror
XMPA na pbias vdd vdd sg13_lv_pmos w=8u l=2u ng=2           $ long channel for mirror match at 10 uA
+ ad=2.04p as=2.04p pd=13.02u ps=13.02u
XMPB nb pbias vdd vdd sg13_lv_pmos w=8u l=2u ng=2           $ same as XMPA
+ ad=2.04p as=2.04p pd=13.02u ps=13.02u

* Diodes and resistors
XQ1 na na vss vss npn13G2 Nx=1 selft=0                              $ unit emitter at about 3 uA
XQ2 nq2 nq2 vss vss npn13G2 Nx=8 selft=0                            $ 1:8 area sets the PTAT step
XR2 nb nq2 vss rppd w=1u l=63.4u                            $ 16.4 kohm, R1/R2 = 6.5 flattens I*R
XR1A na nr1a vss rppd w=1u l=103.5u                         $ R1 = 107 kohm in four segments
XR1B nr1a nr1b vss rppd w=1u l=103.5u                       $ R1 segment
XR1C nr1b nr1c vss rppd w=1u l=103.5u                       $ R1 segment
XR1D nr1c vss vss rppd w=1u l=103.5u                        $ R1 segment
XR1E nb nr1e vss rppd w=1u l=103.5u                         $ R1 on the PTAT side, equal to XR1A..D
XR1F nr1e nr1f vss rppd w=1u l=103.5u                       $ R1 segment
XR1G nr1f nr1g vss rppd w=1u l=103.5u                       $ R1 segment
XR1H nr1g vss vss rppd w=1u l=103.5u                        $ R1 segment

* Error amplifier
XMI1 nmir nb ntail vss sg13_lv_nmos w=4u l=1u               $ 5 uA in weak inversion, input near V_BE
+ ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMI2 pbias na ntail vss sg13_lv_nmos w=4u l=1u              $ same as XMI1
+ ad=1.36p as=1.36p pd=8.68u ps=8.68u
XML1 nmir nmir vdd vdd sg13_lv_pmos w=4u l=2u               $ half the core device at 5 uA
+ ad=1.36p as=1.36p pd=8.68u ps=8.68u
XML2 pbias nmir vdd vdd sg13_lv_pmos w=4u l=2u              $ same as XML1
+ ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMT ntail nbias vss vss sg13_lv_nmos w=4u l=1u              $ 10 uA tail, copy of the core current
+ ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMPN nbias pbias vdd vdd sg13_lv_pmos w=8u l=2u ng=2        $ core copy for the tail bias
+ ad=2.04p as=2.04p pd=13.02u ps=13.02u
XMND nbias nbias vss vss sg13_lv_nmos w=4u l=1u             $ tail bias diode
+ ad=1.36p as=1.36p pd=8.68u ps=8.68u
XCP pbias vdd cap_cmim w=10u l=10u                          $ dominant pole of the core loop

* Enable with an off-delay
* The outputs stay on for about 40 ns after en falls, so that a clock gate closed in the
* same event still sees a running ring. en rising charges the delay node at once.
XMEI enb en vss vss sg13_lv_nmos w=0.5u l=0.13u             $ minimum inverter
+ ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMEP enb en vdd vdd sg13_lv_pmos w=1u l=0.13u               $ minimum inverter
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u
XCEN enb vss cap_cmim w=3u l=3u                            $ 14 fF: with only two gates on it, the en edge pushed enb 66 mV above vdd at fast
XMDC ndelay enb vdd vdd sg13_lv_pmos w=2u l=0.13u           $ charges the delay node within about 1 ns
+ ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMDD ndelay enb ndischarge vss sg13_lv_nmos w=0.5u l=0.13u  $ a few kohm, small beside the resistor
+ ad=0.17p as=0.17p pd=1.68u ps=1.68u
XRD1 ndischarge nrd1 vss rppd w=0.5u l=97.3u                $ 100 kohm in two segments
XRD2 nrd1 vss vss rppd w=0.5u l=97.3u                       $ delay resistor segment
XCD ndelay vss cap_cmim w=15.5u l=15.5u                     $ sized in simulation for 40 ns at typical
XMDI1N en_off ndelay vss vss sg13_lv_nmos w=0.5u l=0.13u    $ threshold near half vdd
+ ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMDI1P en_off ndelay vdd vdd sg13_lv_pmos w=1u l=0.13u      $ threshold near half vdd
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMDI2N en_on en_off vss vss sg13_lv_nmos w=0.5u l=0.13u     $ minimum inverter
+ ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMDI2P en_on en_off vdd vdd sg13_lv_pmos w=1u l=0.13u       $ minimum inverter
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u

* Start-up
XMEN pbias en_on vdd vdd sg13_lv_pmos w=1u l=0.13u          $ holds pbias at vdd while the bias is off
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMSU nres en_off vdd vdd sg13_lv_pmos w=1u l=0.13u          $ switch, opens the start-up leg while the bias is off
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u
XRS1 nres nrs1 vss rppd w=0.5u l=97.3u                      $ 200 kohm, I*R tracks the core
XRS2 nrs1 nrs2 vss rppd w=0.5u l=97.3u                      $ start-up resistor segment
XRS3 nrs2 nrs3 vss rppd w=0.5u l=97.3u                      $ start-up resistor segment
XRS4 nrs3 ncmp vss rppd w=0.5u l=97.3u                    $ start-up resistor segment
XMSS ncmp nbias vss vss sg13_lv_nmos w=2u l=1u              $ half core copy, wins over the resistor above 60% of nominal
+ ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMSD ncmp en_off vss vss sg13_lv_nmos w=1u l=0.13u        $ clears the start-up node while the bias is off
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMC1N nkickb ncmp vss vss sg13_lv_nmos w=0.5u l=0.13u        $ minimum inverter
+ ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMC1P nkickb ncmp vdd vdd sg13_lv_pmos w=1u l=0.13u          $ minimum inverter
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMC2N nstart nkickb vss vss sg13_lv_nmos w=0.5u l=0.13u      $ minimum inverter
+ ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMC2P nstart nkickb vdd vdd sg13_lv_pmos w=1u l=0.13u        $ minimum inverter
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMSK pbias nstart vss vss sg13_lv_nmos w=0.3u l=2u          $ weak kick, a few uA on pbias until the core runs
+ ad=0.102p as=0.102p pd=1.28u ps=1.28u

* Pump reference
XMOP iref_pump pbias vdd vdd sg13_lv_pmos w=8u l=2u ng=2    $ 10 uA, same device as the core
+ ad=2.04p as=2.04p pd=13.02u ps=13.02u

* Mirrors onto vcc
XMPH nhv pbias vdd vdd sg13_lv_pmos w=8u l=2u ng=2          $ 10 uA feed of the vcc mirror
+ ad=2.04p as=2.04p pd=13.02u ps=13.02u
XMHD nhv nhv vss vss sg13_hv_nmos w=4u l=1u                 $ thick oxide diode, drain of XMHS reaches vcc
+ ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMHS pvcc nhv vss vss sg13_hv_nmos w=10.7u l=1u ng=2        $ 2.5x, trimmed for 100 uA after Vds mismatch
+ ad=2.728p as=2.728p pd=17.07u ps=17.07u
XMHP pvcc pvcc vcc vcc sg13_hv_pmos w=20u l=1u ng=2         $ 25 uA diode on vcc
+ ad=5.1p as=5.1p pd=31.02u ps=31.02u
XMHE pvcc en_on vcc vcc sg13_hv_pmos w=1u l=0.5u            $ shuts the vcc mirrors off while the bias is off
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMVCO iref_vco pvcc vcc vcc sg13_hv_pmos w=80u l=1u ng=8    $ 4x the diode, 100 uA
+ ad=15.3p as=15.3p pd=93.06u ps=93.06u
XMDIV iref_div pvcc vcc vcc sg13_hv_pmos w=80u l=1u ng=8    $ 4x the diode, 100 uA
+ ad=15.3p as=15.3p pd=93.06u ps=93.06u
XMC2C iref_c2c pvcc vcc vcc sg13_hv_pmos w=80u l=1u ng=8    $ 4x the diode, 100 uA
+ ad=15.3p as=15.3p pd=93.06u ps=93.06u
XMOUT iref_out pvcc vcc vcc sg13_hv_pmos w=80u l=1u ng=8    $ 4x the diode, 100 uA
+ ad=15.3p as=15.3p pd=93.06u ps=93.06u

* Reference ladders
XMGR gref pbias vdd vdd sg13_lv_pmos w=8u l=2u ng=2         $ 10 uA ladder current
+ ad=2.04p as=2.04p pd=13.02u ps=13.02u
XMRR gref gref tref vss sg13_lv_nmos w=8u l=2u              $ replica of the vref follower at equal density
+ ad=2.72p as=2.72p pd=16.68u ps=16.68u
XRR1 tref nrr1 vss rppd w=1u l=39.37u                       $ 10 kohm units, 4 units give 0.4 V
XRR2 nrr1 nrr2 vss rppd w=1u l=39.37u                       $ ladder unit
XRR3 nrr2 nrr3 vss rppd w=1u l=39.37u                       $ ladder unit
XRR4 nrr3 vss vss rppd w=1u l=39.37u                        $ ladder unit
XMGL glo pbias vdd vdd sg13_lv_pmos w=8u l=2u ng=2          $ 10 uA ladder current
+ ad=2.04p as=2.04p pd=13.02u ps=13.02u
XMRL glo glo tlo vss sg13_lv_nmos w=4u l=1u                 $ replica of the vlo follower
+ ad=1.36p as=1.36p pd=8.68u ps=8.68u
XRL1 tlo nrl1 vss rppd w=1u l=39.37u                        $ 3 units give 0.3 V
XRL2 nrl1 nrl2 vss rppd w=1u l=39.37u                       $ ladder unit
XRL3 nrl2 vss vss rppd w=1u l=39.37u                        $ ladder unit
XMGH ghi pbias vdd vdd sg13_lv_pmos w=8u l=2u ng=2          $ 10 uA ladder current
+ ad=2.04p as=2.04p pd=13.02u ps=13.02u
XMRH ghi ghi thi vss sg13_lv_nmos w=16u l=1u ng=4           $ wide replica keeps ghi low for the ladder source
+ ad=3.4p as=3.4p pd=21.7u ps=21.7u
XRH1 thi nrh1 vss rppd w=1u l=39.37u                        $ 5 units give 0.5 V
XRH2 nrh1 nrh2 vss rppd w=1u l=39.37u                       $ ladder unit
XRH3 nrh2 nrh3 vss rppd w=1u l=39.37u                       $ ladder unit
XRH4 nrh3 nrh4 vss rppd w=1u l=39.37u                       $ ladder unit
XRH5 nrh4 vss vss rppd w=1u l=39.37u                        $ ladder unit

* vref follower
XMBR xref pbias vdd vdd sg13_lv_pmos w=120u l=2u ng=15      $ 150 uA, sources up to about 140 uA
+ ad=21.76p as=21.76p pd=133.4u ps=133.4u
XMFR xref gref vref vss sg13_lv_nmos w=112u l=2u ng=14      $ 14 replicas at 140 uA, long for low DIBL
+ ad=20.4p as=20.4p pd=125.1u ps=125.1u
XMDR xref xref vss vss sg13_lv_nmos w=0.5u l=1.25u          $ 10 uA, narrow so that xref sits near 0.65 V
+ ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMSR vref xref vss vss sg13_lv_nmos w=7u l=1.25u ng=14      $ 14x XMDR sets the loop gain
+ ad=1.275p as=1.275p pd=12.6u ps=12.6u
XCR1 vref vss cap_cmim w=60u l=60u                          $ decoupling, 5 plates make 27 pF
XCR3 vref vss cap_cmim w=60u l=60u                          $ decoupling plate
XCR4 vref vss cap_cmim w=60u l=60u                          $ decoupling plate
XCR5 vref vss cap_cmim w=60u l=60u                          $ decoupling plate
XCR6 vref vss cap_cmim w=60u l=60u                          $ decoupling plate
XCR2 gref vss cap_cmim w=20u l=20u                          $ filters gref against kickback

* vlo follower
XMBL xlo pbias vdd vdd sg13_lv_pmos w=32u l=2u ng=4         $ 40 uA, charges C1 within 1 us
+ ad=6.8p as=6.8p pd=41.7u ps=41.7u
XMFL xlo glo vlo vss sg13_lv_nmos w=12u l=1u ng=3           $ 3 replicas at 30 uA
+ ad=2.72p as=2.72p pd=17.36u ps=17.36u
XMDL xlo xlo vss vss sg13_lv_nmos w=0.5u l=0.5u             $ 10 uA
+ ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMSL vlo xlo vss vss sg13_lv_nmos w=1.5u l=0.5u ng=3        $ 3x XMDL
+ ad=0.34p as=0.34p pd=3.36u ps=3.36u
XCL vlo vss cap_cmim w=30u l=30u                            $ output pole of the vlo loop

* vhi follower
XMBH xhi pbias vdd vdd sg13_lv_pmos w=32u l=2u ng=4         $ 40 uA, charges C1 within 1 us
+ ad=6.8p as=6.8p pd=41.7u ps=41.7u
XMFH xhi ghi vhi vss sg13_lv_nmos w=52u l=1u ng=13          $ 13 replica fingers, one extra trims the offset
+ ad=9.52p as=9.52p pd=60.76u ps=60.76u
XMDH xhi xhi vss vss sg13_lv_nmos w=0.6u l=2u               $ 10 uA, narrow so that xhi clears vhi
+ ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMSH vhi xhi vss vss sg13_lv_nmos w=1.8u l=2u ng=3          $ 3x XMDH
+ ad=0.408p as=0.408p pd=3.76u ps=3.76u
XCH vhi vss cap_cmim w=30u l=30u                            $ output pole of the vhi loop

* wire load estimate
Cw_pbias pbias vss 10f
Cw_na na vss 3f
Cw_nb nb vss 3f
Cw_vref vref vss 5f
Cw_vlo vlo vss 5f
Cw_vhi vhi vss 5f
Cw_pvcc pvcc vss 5f
Cw_xref xref vss 3f
Cw_nstart nstart vss 2f
Cw_ndelay ndelay vss 2f
Cw_en_on en_on vss 2f
Cw_iref_vco iref_vco vss 3f
Cw_iref_div iref_div vss 3f
Cw_iref_c2c iref_c2c vss 3f
Cw_iref_out iref_out vss 3f
Cw_iref_pump iref_pump vss 3f
.ends
