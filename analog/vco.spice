* Gm-tuned three-stage CML ring oscillator with switched bands
.subckt vco vint vprop vref band0 band1 band2 band3 preset0 preset1 iref tap_divp tap_divn tap_outp tap_outn vcc vdd vss

* reference diode and mirrors
XMD iref iref vss vss sg13_lv_nmos w=10u l=1u ng=2               $ iref diode, long L for flicker
+ ad=2.55p as=2.55p pd=16.02u ps=16.02u
XMPB pcas iref vss vss sg13_lv_nmos w=10u l=1u ng=5              $ 100 uA, so pbias and its filters settle within the 2 us reset (1.63 us at slow)
+ ad=2.04p as=2.04p pd=14.04u ps=14.04u
XMPC pbias vcc pcas vss sg13_hv_nmos w=20u l=0.5u ng=4           $ cascode, takes pbias's rise to vcc while the bias is off; in triode at slow-cold
+ ad=3.4p as=3.4p pd=22.28u ps=22.28u
XMBD dtail iref vss vss sg13_lv_nmos w=60u l=1u ng=12            $ 600 uA buffer tail
+ ad=11.05p as=11.05p pd=69.42u ps=69.42u
XMBO otail2 iref vss vss sg13_lv_nmos w=60u l=1u ng=12           $ 600 uA buffer tail
+ ad=11.05p as=11.05p pd=69.42u ps=69.42u
XMPD pbias pbias vcc vcc sg13_hv_pmos w=200u l=2u ng=20          $ wide, so the Gm sources keep headroom
+ ad=35.7p as=35.7p pd=217.1u ps=217.1u

* decode the preset lines
XMRN0 run preset0 vss vss sg13_lv_nmos w=0.5u l=0.13u            $ NOR, run is high only while the pumps run
+ ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMRN1 run preset1 vss vss sg13_lv_nmos w=0.5u l=0.13u
+ ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMRP0 nrun preset0 vdd vdd sg13_lv_pmos w=2u l=0.13u             $ series pair, each four times the NMOS width
+ ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMRP1 run preset1 nrun vdd sg13_lv_pmos w=2u l=0.13u
+ ad=0.68p as=0.68p pd=4.68u ps=4.68u

* idle levels from vcc
* These hold without vdd and without the bias, so that vcc first, IDLE and reset leave no
* thin-oxide device across vcc. vkeep (0.45 vcc) holds the band plates, and nbyp (0.82 vcc,
* pulled to vss while run is high) drives the NMOS bypasses of the pbias filter, which must
* still turn on at slow-cold.
XRK1 vcc vkeep vss rppd w=0.5u l=93.76u b=16                           $ 825 kohm
XRK3 vkeep vss vss rppd w=0.5u l=93.2u b=13                            $ 675 kohm, 1 uA in the string
XRB1 vcc nbyp vss rppd w=0.5u l=86.9u b=5                              $ 270 kohm, nbyp at 0.82 vcc (1.17 to 1.29 V)
XRB2 nbyp vss vss rppd w=0.5u l=95.06u b=24                            $ 1.23 Mohm
XMBY nbyp run vss vss sg13_hv_nmos w=1u l=0.45u                   $ sinks 5.8 uA at vdd 1.14 V, nbyp under 10 mV
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u

* filtered PMOS bias
* Two 1 Mohm, 20 pF sections (poles near 3 and 21 kHz) take the noise of the bias chain
* and of the bias cell off both master currents. Complementary switches short each
* resistor while either preset line is high, so pflt follows pbias through reset and the
* counts. The capacitors are MIM, because thin-oxide gates leak tens of nA at this size,
* tens of mV across the resistors.
XRP1 pbias pflt1 vss rppd w=0.5u l=96.6u b=19                           $ 1 Mohm, so a 1 Gohm node shunt moves pflt only 1.2 mV
XRP2 pflt1 pflt vss rppd w=0.5u l=96.6u b=19                            $ 1 Mohm
XCP1 vcc pflt1 cap_cmim w=115u l=115u                                 $ 20 pF to vcc, so the masters keep their supply rejection
XCP2 vcc pflt cap_cmim w=115u l=115u                                  $ 20 pF to vcc
XSP1 pbias run pflt1 pbias sg13_hv_pmos w=40u l=0.4u ng=4       $ hv, as its gate sits at 0 V while pbias is at vcc; wide for the weak hv PMOS
+ ad=7.65p as=7.65p pd=48.06u ps=48.06u
XSN1 pbias nbyp pflt1 vss sg13_lv_nmos w=40u l=0.13u ng=8        $ pbias is only 0.46 V at slow-cold, too low for the PMOS alone
+ ad=6.8p as=6.8p pd=43.4u ps=43.4u
XSP2 pflt1 run pflt pflt1 sg13_hv_pmos w=16u l=0.4u ng=2         $ a quarter of XSP1, little charge onto the output
+ ad=4.08p as=4.08p pd=26.04u ps=26.04u
XSN2 pflt1 nbyp pflt vss sg13_lv_nmos w=16u l=0.13u ng=4
+ ad=3.4p as=3.4p pd=20.91u ps=20.91u

* Gm input pairs
* Each side has its own 300 uA source and the rppd between the sources sets Gm, so the
* gain follows 1/R like the bias current. The inputs are lv PMOS with the well tied to
* the source, because an hv PMOS leaves no headroom for its tail at -40 C and 1.425 V.
* 300 uA a side at 1.03 kohm sets the ring gain through the 1:1.28 tuning mirror.
XMT1a gs1a pbias vcc vcc sg13_hv_pmos w=600u l=2u ng=60          $ 300 uA, three times the bias diode
+ ad=103.7p as=103.7p pd=630.7u ps=630.7u
XMT1b gs1b pbias vcc vcc sg13_hv_pmos w=600u l=2u ng=60
+ ad=103.7p as=103.7p pd=630.7u ps=630.7u
XMI1a gsum vreff gs1a gs1a sg13_lv_pmos w=240u l=1u ng=60        $ wide for headroom at -40 C, L=1u for flicker
+ ad=41.48p as=41.48p pd=264.7u ps=264.7u
XMI1b gdif vint gs1b gs1b sg13_lv_pmos w=240u l=1u ng=60
+ ad=41.48p as=41.48p pd=264.7u ps=264.7u
XRS1 gs1a gs1b vss rppd w=6u l=23.6u                                  $ 1.03 kohm, about 1.9 GHz/V at 3.2 GHz
XMT2a gs2a pbias vcc vcc sg13_hv_pmos w=600u l=2u ng=60          $ 300 uA, three times the bias diode
+ ad=103.7p as=103.7p pd=630.7u ps=630.7u
XMT2b gs2b pbias vcc vcc sg13_hv_pmos w=600u l=2u ng=60
+ ad=103.7p as=103.7p pd=630.7u ps=630.7u
XMI2a gsum vref gs2a gs2a sg13_lv_pmos w=120u l=0.5u ng=30       $ L=0.5u, as the gate area on gs2a delays the direct half of a vprop step
+ ad=21.08p as=21.08p pd=134.5u ps=134.5u
XMI2b gdif vprop gs2b gs2b sg13_lv_pmos w=120u l=0.5u ng=30
+ ad=21.08p as=21.08p pd=134.5u ps=134.5u
XRS2 gs2a gs2b vss rppd w=6u l=23.6u                                  $ 1.03 kohm, about 1.9 GHz/V at 3.2 GHz

* reference filter of the vint pair
* vref carries the noise of the bias cell's core. vprop carries the same noise through the
* loop filter's resistor, so only the vint pair sees a filtered vref (8 kHz).
XRVF vref vreff vss rppd w=0.5u l=96.6u b=19                            $ 1 Mohm
XCVF vreff vss cap_cmim w=115u l=115u                                 $ 20 pF
XSVa vref preset0 vreff vss sg13_lv_nmos w=2u l=0.13u            $ bypass while either preset line is high
+ ad=0.68p as=0.68p pd=4.68u ps=4.68u
XSVb vref preset1 vreff vss sg13_lv_nmos w=2u l=0.13u
+ ad=0.68p as=0.68p pd=4.68u ps=4.68u

* fold the input sides into the tuning master
* The master carries 450 uA at 1/1.28 of a tuning tail. The low ratio keeps gsum fast
* against the tails' gates (about 1.5 ns to 90% at slow) and gives the master's and the
* fold's noise little gain into the tails.
XMG gdif gdif vss vss sg13_lv_nmos w=120u l=1u ng=24             $ 1:1 fold of 600 uA, L=1u for speed
+ ad=21.25p as=21.25p pd=133.5u ps=133.5u
XMGM gsum gdif vss vss sg13_lv_nmos w=120u l=1u ng=24            $ subtracts the input sides
+ ad=21.25p as=21.25p pd=133.5u ps=133.5u
XMF gsum pflt vcc vcc sg13_hv_pmos w=900u l=2u ng=90             $ I0 = 450 uA from the filtered bias
+ ad=154.7p as=154.7p pd=940.9u ps=940.9u
XMM gsum gsum vss vss sg13_lv_nmos w=45u l=0.5u ng=9             $ tuning master, 1/1.28 of a tuning tail
+ ad=8.5p as=8.5p pd=53.4u ps=53.4u

* fixed master
* The fixed 70% of every tail mirrors its own 100 uA diode through two 1 Mohm, 20 pF
* sections (poles near 3 and 21 kHz). The tails' gate leakage drops about 0.5 mV across
* the resistors.
XMFX gfx pflt vcc vcc sg13_hv_pmos w=200u l=2u ng=20             $ 100 uA from the filtered bias
+ ad=35.7p as=35.7p pd=217.1u ps=217.1u
XMX gfx gfx vss vss sg13_lv_nmos w=10u l=0.5u ng=2               $ fixed master, 1/13.5 of a fixed tail
+ ad=2.55p as=2.55p pd=16.02u ps=16.02u
XRN1 gfx gflt1 vss rppd w=0.5u l=96.6u b=19                             $ 1 Mohm
XRN2 gflt1 gflt vss rppd w=0.5u l=96.6u b=19                            $ 1 Mohm
XCN1 gflt1 vss cap_cmim w=115u l=115u                                 $ 20 pF
XCN2 gflt vss cap_cmim w=115u l=115u                                  $ 20 pF
XSN1a gfx preset0 gflt1 vss sg13_lv_nmos w=10u l=0.13u ng=2      $ bypass while either preset line is high
+ ad=2.55p as=2.55p pd=16.02u ps=16.02u
XSN1b gfx preset1 gflt1 vss sg13_lv_nmos w=10u l=0.13u ng=2
+ ad=2.55p as=2.55p pd=16.02u ps=16.02u
XSN2a gflt1 preset0 gflt vss sg13_lv_nmos w=4u l=0.13u           $ small, little charge onto the output
+ ad=1.36p as=1.36p pd=8.68u ps=8.68u
XSN2b gflt1 preset1 gflt vss sg13_lv_nmos w=4u l=0.13u
+ ad=1.36p as=1.36p pd=8.68u ps=8.68u

* swing reference
* Half the swing current is a copy of iref and half a copy of the bias chain made with the
* masters' current density and the replica's emitter voltage. The chain's rise with
* temperature offsets the ring's own fall, which leaves under 3.5% of drift from -40 to
* 105 C in every band.
XMSW esw iref vss vss sg13_lv_nmos w=5u l=1u ng=1                $ 50 uA from iref, below XQSW so its drain never sees vcc
+ ad=1.7p as=1.7p pd=10.68u ps=10.68u
XMF2 gfix pbias vcc vcc sg13_hv_pmos w=100u l=2u ng=10           $ 50 uA, half of XMPD
+ ad=18.7p as=18.7p pd=113.7u ps=113.7u
XMM2 gfix gfix vss vss sg13_lv_nmos w=5u l=0.5u ng=1             $ the masters' density
+ ad=1.7p as=1.7p pd=10.68u ps=10.68u
XMSW2 esw gfix vss vss sg13_lv_nmos w=5u l=0.5u ng=1             $ 50 uA from the chain
+ ad=1.7p as=1.7p pd=10.68u ps=10.68u
XQSW vsw vcc esw vss npn13G2 Nx=1 selft=0                             $ carries both halves, holds esw near the replica emitter
XRSE esw vss vss rppd w=0.5u l=105u b=49                               $ 2.7 Mohm, a DC path while XMSW2 is still off at start-up
XRSW vcc vsw vss rppd w=2u l=34.7u                                    $ 4.5 kohm, 450 mV swing at 100 uA

* swing reference filter
* 1 Mohm and 11.3 pF (14 kHz) to vcc, so the reference still follows vcc. Bypassed like
* the bias filters.
XRWF vsw vswf vss rppd w=0.5u l=96.6u b=19                              $ 1 Mohm
XCWF vcc vswf cap_cmim w=86.3u l=86.3u                                $ 11.3 pF
XSW vsw run vswf vsw sg13_hv_pmos w=20u l=0.45u            $ hv, because vsw rises to vcc with the bias off
+ ad=6.8p as=6.8p pd=40.68u ps=40.68u

* replica half stage
* Two thirds of a stage, four times the first replica, for a quarter of its own noise
* power at pgate.
XMRF erep gflt vss vss sg13_lv_nmos w=90u l=0.5u ng=18           $ 2/3 of a fixed tail
+ ad=16.15p as=16.15p pd=101.5u ps=101.5u
XMRT erep gsum vss vss sg13_lv_nmos w=38.4u l=0.5u ng=6          $ 2/3 of a tuning tail
+ ad=7.616p as=7.616p pd=47.18u ps=47.18u
XQR crep vcc erep vss npn13G2 Nx=1 selft=0                            $ the on side of a stage
XMRL crep pgate vcc vcc sg13_hv_pmos w=72u l=0.4u ng=4           $ four fingers of a ring load
+ ad=15.3p as=15.3p pd=91.7u ps=91.7u
XRRL vcc crep vss rppd w=8u l=18u                                     $ 1.5 fixed loads in series

* replica amplifier
* A folded cascode keeps the lv input pair saturated with its drains 0.45 V under vcc,
* while the load gate can fall to about 0.25 V. The pair's crep side folds into the mirror
* diode, the vswf side drives pgate. Pull-ups on the folding nodes and a pull-down on pgate
* hold them with the bias off, when every source of the amplifier leaks only.
XMA1 oa1 vswf otail vss sg13_lv_nmos w=96u l=1u ng=12            $ 400 uA a side, L=1u for flicker
+ ad=17.68p as=17.68p pd=108.4u ps=108.4u
XMA2 oa2 crep otail vss sg13_lv_nmos w=96u l=1u ng=12
+ ad=17.68p as=17.68p pd=108.4u ps=108.4u
XMA3 oa1 foldbias vcc vcc sg13_hv_pmos w=320u l=1u ng=32            $ 600 uA source, saturated in 0.45 V
+ ad=56.1p as=56.1p pd=341.2u ps=341.2u
XMA4 oa2 foldbias vcc vcc sg13_hv_pmos w=320u l=1u ng=32
+ ad=56.1p as=56.1p pd=341.2u ps=341.2u
XMA5 oa3 cascbias oa2 vcc sg13_hv_pmos w=160u l=0.5u ng=16           $ 200 uA cascode
+ ad=28.9p as=28.9p pd=175.8u ps=175.8u
XMA6 pgate cascbias oa1 vcc sg13_hv_pmos w=160u l=0.5u ng=16
+ ad=28.9p as=28.9p pd=175.8u ps=175.8u
XMA7 oa3 oa3 vss vss sg13_lv_nmos w=45u l=0.5u ng=9              $ short, so the mirror pole stays near 1 GHz
+ ad=8.5p as=8.5p pd=53.4u ps=53.4u
XMA8 pgate oa3 vss vss sg13_lv_nmos w=45u l=0.5u ng=9
+ ad=8.5p as=8.5p pd=53.4u ps=53.4u
XMOT otail ampbiasf vss vss sg13_hv_nmos w=160u l=1u ng=16          $ 800 uA, hv because otail follows vcc with the bias off
+ ad=28.9p as=28.9p pd=175.8u ps=175.8u
XMTC vcc crep otail vss sg13_hv_nmos w=80u l=0.45u ng=8         $ off in use; holds otail within 1.1 V of crep while a folding source lags the tail at start-up
+ ad=14.69p as=14.69p pd=92.26u ps=92.26u
XRU1 vcc oa1 vss rppd w=0.5u l=96.6u b=3                         $ 200 kohm pull-up
XRU2 vcc oa2 vss rppd w=0.5u l=96.6u b=3
XRD pgate vss vss rppd w=0.5u l=96.6u b=3                        $ 200 kohm pull-down, under 5 uA in use
XCC vcc pgate cap_cmim w=18.2u l=18.2u                           $ 0.5 pF, damps the replica loop against the mirror pole

* amplifier bias
* The tail, fold and cascode currents all mirror one hv NMOS diode fed from pbias. Its
* gate is filtered like the tails' (8 kHz) and bypassed while either preset line is high.
* The cascode gate sits one hv diode under vcc less 50 uA through 8 kohm, so the folding
* nodes stay 0.43 to 0.5 V under vcc at every corner. The diode hangs on a resistor, because
* its gate is only 0.07 to 0.3 V above vss, too little for a current sink.
XMAB ampbias pbias vcc vcc sg13_hv_pmos w=100u l=2u ng=10           $ 50 uA, half of XMPD
+ ad=18.7p as=18.7p pd=113.7u ps=113.7u
XMAD ampbias ampbias vss vss sg13_hv_nmos w=10u l=1u ng=1              $ 1/16 of the tail
+ ad=3.4p as=3.4p pd=20.68u ps=20.68u
XRAF ampbias ampbiasf vss rppd w=0.5u l=96.6u b=19                     $ 1 Mohm
XCAF ampbiasf vss cap_cmim w=115u l=115u                            $ 20 pF
XSA ampbias run ampbiasf ampbias sg13_lv_pmos w=4u l=0.13u           $ the diode sits 0.8 to 1.1 V up, too high for an lv NMOS switch
+ ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMFS foldbias ampbiasf vss vss sg13_hv_nmos w=20u l=1u ng=2            $ 100 uA
+ ad=5.1p as=5.1p pd=31.02u ps=31.02u
XMFD foldbias foldbias vcc vcc sg13_hv_pmos w=53.3u l=1u ng=6          $ 1/6 of a folding source
+ ad=10.57p as=10.57p pd=64.56u ps=64.56u
XMCS cascsrc ampbiasf vss vss sg13_hv_nmos w=10u l=1u ng=1         $ 50 uA, on the source side where it has headroom
+ ad=3.4p as=3.4p pd=20.68u ps=20.68u
XMCD cascbias cascbias cascsrc vcc sg13_hv_pmos w=8u l=0.5u ng=1    $ 1/20 of a cascode for about 10 uA
+ ad=2.72p as=2.72p pd=16.68u ps=16.68u
XRCS vcc cascsrc vss rppd w=1u l=30.8u                              $ 8 kohm, 0.4 V at 50 uA
XRCB cascbias vss vss rppd w=0.5u l=38.5u                          $ 20 kohm, 3 to 15 uA through the diode

* ring stage a
XQap ap cp ea vss npn13G2 Nx=1 selft=0                                   $ Nx=1 is fast enough at 1.93 mA
XQan an cn ea vss npn13G2 Nx=1 selft=0                                   $ Nx=1 is fast enough at 1.93 mA
XMTFa ea gflt vss vss sg13_lv_nmos w=135u l=0.5u ng=27          $ 1.35 mA fixed part, filtered, 9/7 for the 0.45 V swing
+ ad=23.8p as=23.8p pd=149.5u ps=149.5u
XMTTa ea gsum vss vss sg13_lv_nmos w=57.6u l=0.5u ng=9          $ 576 uA tuning part
+ ad=10.88p as=10.88p pd=67.4u ps=67.4u
XMLap ap pgate vcc vcc sg13_hv_pmos w=108u l=0.4u ng=6           $ shortest hv length and wide, so the gate stays above 0.25 V
+ ad=21.42p as=21.42p pd=128.4u ps=128.4u
XRLap vcc ap vss rppd w=2u l=3.0u                                $ fixed 60% of the 233 ohm load
XMLan an pgate vcc vcc sg13_hv_pmos w=108u l=0.4u ng=6           $ shortest hv length and wide, so the gate stays above 0.25 V
+ ad=21.42p as=21.42p pd=128.4u ps=128.4u
XRLan vcc an vss rppd w=2u l=3.0u                                $ fixed 60% of the 233 ohm load

* ring stage b
XQbp bp an eb vss npn13G2 Nx=1 selft=0                                   $ Nx=1 is fast enough at 1.93 mA
XQbn bn ap eb vss npn13G2 Nx=1 selft=0                                   $ Nx=1 is fast enough at 1.93 mA
XMTFb eb gflt vss vss sg13_lv_nmos w=135u l=0.5u ng=27          $ 1.35 mA fixed part, filtered, 9/7 for the 0.45 V swing
+ ad=23.8p as=23.8p pd=149.5u ps=149.5u
XMTTb eb gsum vss vss sg13_lv_nmos w=57.6u l=0.5u ng=9          $ 576 uA tuning part
+ ad=10.88p as=10.88p pd=67.4u ps=67.4u
XMLbp bp pgate vcc vcc sg13_hv_pmos w=108u l=0.4u ng=6           $ shortest hv length and wide, so the gate stays above 0.25 V
+ ad=21.42p as=21.42p pd=128.4u ps=128.4u
XRLbp vcc bp vss rppd w=2u l=3.0u                                $ fixed 60% of the 233 ohm load
XMLbn bn pgate vcc vcc sg13_hv_pmos w=108u l=0.4u ng=6           $ shortest hv length and wide, so the gate stays above 0.25 V
+ ad=21.42p as=21.42p pd=128.4u ps=128.4u
XRLbn vcc bn vss rppd w=2u l=3.0u                                $ fixed 60% of the 233 ohm load

* ring stage c
XQcp cp bn ec vss npn13G2 Nx=1 selft=0                                   $ Nx=1 is fast enough at 1.93 mA
XQcn cn bp ec vss npn13G2 Nx=1 selft=0                                   $ Nx=1 is fast enough at 1.93 mA
XMTFc ec gflt vss vss sg13_lv_nmos w=135u l=0.5u ng=27          $ 1.35 mA fixed part, filtered, 9/7 for the 0.45 V swing
+ ad=23.8p as=23.8p pd=149.5u ps=149.5u
XMTTc ec gsum vss vss sg13_lv_nmos w=57.6u l=0.5u ng=9          $ 576 uA tuning part
+ ad=10.88p as=10.88p pd=67.4u ps=67.4u
XMLcp cp pgate vcc vcc sg13_hv_pmos w=108u l=0.4u ng=6           $ shortest hv length and wide, so the gate stays above 0.25 V
+ ad=21.42p as=21.42p pd=128.4u ps=128.4u
XRLcp vcc cp vss rppd w=2u l=3.0u                                $ fixed 60% of the 233 ohm load
XMLcn cn pgate vcc vcc sg13_hv_pmos w=108u l=0.4u ng=6           $ shortest hv length and wide, so the gate stays above 0.25 V
+ ad=21.42p as=21.42p pd=128.4u ps=128.4u
XRLcn vcc cn vss rppd w=2u l=3.0u                                $ fixed 60% of the 233 ohm load

* band capacitors
* Each bit is a pair of cap_cmim from the two nodes of a stage with one switch between
* their bottom plates, so each side sees half the switch's on-resistance. The unit is
* 29 fF a node with 4u of switch. Long keepers hold an off plate at vss, so that no lv
* switch sees the 1.3 V ring level. Their gates sit on vkeep, which is there whenever vcc
* is, so that a plate cannot float up to the ring level while the bias is off or vdd is
* absent. vkeep stays under 0.72 V, because an off plate dips below vss.

* stage a bits and fixed capacitors
XCap0 ap kap0 cap_cmim w=4.35u l=4.35u
XCan0 an kan0 cap_cmim w=4.35u l=4.35u
XMSa0 kap0 band0 kan0 vss sg13_lv_nmos w=4u l=0.13u ng=1
+ ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMKap0 kap0 vkeep vss vss sg13_lv_nmos w=0.15u l=2u ng=1
+ ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMCap0 kap0 kap0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1   $ diode clamp, holds a plate under 0.7 V through a fast vcc ramp
+ ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMKan0 kan0 vkeep vss vss sg13_lv_nmos w=0.15u l=2u ng=1
+ ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMCan0 kan0 kan0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
+ ad=0.102p as=0.102p pd=1.28u ps=1.28u
XCap1 ap kap1 cap_cmim w=4.35u l=8.7u
XCan1 an kan1 cap_cmim w=4.35u l=8.7u
XMSa1 kap1 band1 kan1 vss sg13_lv_nmos w=8u l=0.13u ng=2
+ ad=2.04p as=2.04p pd=13.02u ps=13.02u
XMKap1 kap1 vkeep vss vss sg13_lv_nmos w=0.15u l=2u ng=1
+ ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMCap1 kap1 kap1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
+ ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMKan1 kan1 vkeep vss vss sg13_lv_nmos w=0.15u l=2u ng=1
+ ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMCan1 kan1 kan1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
+ ad=0.102p as=0.102p pd=1.28u ps=1.28u
XCap2 ap kap2 cap_cmim w=8.7u l=8.7u
XCan2 an kan2 cap_cmim w=8.7u l=8.7u
XMSa2 kap2 band2 kan2 vss sg13_lv_nmos w=16u l=0.13u ng=4
+ ad=3.4p as=3.4p pd=20.91u ps=20.91u
XMKap2 kap2 vkeep vss vss sg13_lv_nmos w=0.15u l=2u ng=1
+ ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMCap2 kap2 kap2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
+ ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMKan2 kan2 vkeep vss vss sg13_lv_nmos w=0.15u l=2u ng=1
+ ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMCan2 kan2 kan2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
+ ad=0.102p as=0.102p pd=1.28u ps=1.28u
XCap3 ap kap3 cap_cmim w=8.7u l=17.4u
XCan3 an kan3 cap_cmim w=8.7u l=17.4u
XMSa3 kap3 band3 kan3 vss sg13_lv_nmos w=32u l=0.13u ng=8
+ ad=6.8p as=6.8p pd=41.8u ps=41.8u
XMKap3 kap3 vkeep vss vss sg13_lv_nmos w=0.15u l=2u ng=1
+ ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMCap3 kap3 kap3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
+ ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMKan3 kan3 vkeep vss vss sg13_lv_nmos w=0.15u l=2u ng=1
+ ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMCan3 kan3 kan3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
+ ad=0.102p as=0.102p pd=1.28u ps=1.28u
XCFap ap vss cap_cmim w=8.8u l=8.8u                         $ 117 fF, the reserve for re-centring after extraction
XCFan an vss cap_cmim w=8.8u l=8.8u                         $ 117 fF, the reserve for re-centring after extraction

* stage b bits and fixed capacitors
XCbp0 bp kbp0 cap_cmim w=4.35u l=4.35u
XCbn0 bn kbn0 cap_cmim w=4.35u l=4.35u
XMSb0 kbp0 band0 kbn0 vss sg13_lv_nmos w=4u l=0.13u ng=1
+ ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMKbp0 kbp0 vkeep vss vss sg13_lv_nmos w=0.15u l=2u ng=1
+ ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMCbp0 kbp0 kbp0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
+ ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMKbn0 kbn0 vkeep vss vss sg13_lv_nmos w=0.15u l=2u ng=1
+ ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMCbn0 kbn0 kbn0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
+ ad=0.102p as=0.102p pd=1.28u ps=1.28u
XCbp1 bp kbp1 cap_cmim w=4.35u l=8.7u
XCbn1 bn kbn1 cap_cmim w=4.35u l=8.7u
XMSb1 kbp1 band1 kbn1 vss sg13_lv_nmos w=8u l=0.13u ng=2
+ ad=2.04p as=2.04p pd=13.02u ps=13.02u
XMKbp1 kbp1 vkeep vss vss sg13_lv_nmos w=0.15u l=2u ng=1
+ ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMCbp1 kbp1 kbp1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
+ ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMKbn1 kbn1 vkeep vss vss sg13_lv_nmos w=0.15u l=2u ng=1
+ ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMCbn1 kbn1 kbn1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
+ ad=0.102p as=0.102p pd=1.28u ps=1.28u
XCbp2 bp kbp2 cap_cmim w=8.7u l=8.7u
XCbn2 bn kbn2 cap_cmim w=8.7u l=8.7u
XMSb2 kbp2 band2 kbn2 vss sg13_lv_nmos w=16u l=0.13u ng=4
+ ad=3.4p as=3.4p pd=20.91u ps=20.91u
XMKbp2 kbp2 vkeep vss vss sg13_lv_nmos w=0.15u l=2u ng=1
+ ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMCbp2 kbp2 kbp2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
+ ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMKbn2 kbn2 vkeep vss vss sg13_lv_nmos w=0.15u l=2u ng=1
+ ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMCbn2 kbn2 kbn2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
+ ad=0.102p as=0.102p pd=1.28u ps=1.28u
XCbp3 bp kbp3 cap_cmim w=8.7u l=17.4u
XCbn3 bn kbn3 cap_cmim w=8.7u l=17.4u
XMSb3 kbp3 band3 kbn3 vss sg13_lv_nmos w=32u l=0.13u ng=8
+ ad=6.8p as=6.8p pd=41.8u ps=41.8u
XMKbp3 kbp3 vkeep vss vss sg13_lv_nmos w=0.15u l=2u ng=1
+ ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMCbp3 kbp3 kbp3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
+ ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMKbn3 kbn3 vkeep vss vss sg13_lv_nmos w=0.15u l=2u ng=1
+ ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMCbn3 kbn3 kbn3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
+ ad=0.102p as=0.102p pd=1.28u ps=1.28u
XCFbp bp vss cap_cmim w=8.8u l=8.8u                         $ 117 fF, the reserve for re-centring after extraction
XCFbn bn vss cap_cmim w=8.8u l=8.8u                         $ 117 fF, the reserve for re-centring after extraction

* stage c bits and fixed capacitors
XCcp0 cp kcp0 cap_cmim w=4.35u l=4.35u
XCcn0 cn kcn0 cap_cmim w=4.35u l=4.35u
XMSc0 kcp0 band0 kcn0 vss sg13_lv_nmos w=4u l=0.13u ng=1
+ ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMKcp0 kcp0 vkeep vss vss sg13_lv_nmos w=0.15u l=2u ng=1
+ ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMCcp0 kcp0 kcp0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
+ ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMKcn0 kcn0 vkeep vss vss sg13_lv_nmos w=0.15u l=2u ng=1
+ ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMCcn0 kcn0 kcn0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
+ ad=0.102p as=0.102p pd=1.28u ps=1.28u
XCcp1 cp kcp1 cap_cmim w=4.35u l=8.7u
XCcn1 cn kcn1 cap_cmim w=4.35u l=8.7u
XMSc1 kcp1 band1 kcn1 vss sg13_lv_nmos w=8u l=0.13u ng=2
+ ad=2.04p as=2.04p pd=13.02u ps=13.02u
XMKcp1 kcp1 vkeep vss vss sg13_lv_nmos w=0.15u l=2u ng=1
+ ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMCcp1 kcp1 kcp1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
+ ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMKcn1 kcn1 vkeep vss vss sg13_lv_nmos w=0.15u l=2u ng=1
+ ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMCcn1 kcn1 kcn1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
+ ad=0.102p as=0.102p pd=1.28u ps=1.28u
XCcp2 cp kcp2 cap_cmim w=8.7u l=8.7u
XCcn2 cn kcn2 cap_cmim w=8.7u l=8.7u
XMSc2 kcp2 band2 kcn2 vss sg13_lv_nmos w=16u l=0.13u ng=4
+ ad=3.4p as=3.4p pd=20.91u ps=20.91u
XMKcp2 kcp2 vkeep vss vss sg13_lv_nmos w=0.15u l=2u ng=1
+ ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMCcp2 kcp2 kcp2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
+ ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMKcn2 kcn2 vkeep vss vss sg13_lv_nmos w=0.15u l=2u ng=1
+ ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMCcn2 kcn2 kcn2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
+ ad=0.102p as=0.102p pd=1.28u ps=1.28u
XCcp3 cp kcp3 cap_cmim w=8.7u l=17.4u
XCcn3 cn kcn3 cap_cmim w=8.7u l=17.4u
XMSc3 kcp3 band3 kcn3 vss sg13_lv_nmos w=32u l=0.13u ng=8
+ ad=6.8p as=6.8p pd=41.8u ps=41.8u
XMKcp3 kcp3 vkeep vss vss sg13_lv_nmos w=0.15u l=2u ng=1
+ ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMCcp3 kcp3 kcp3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
+ ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMKcn3 kcn3 vkeep vss vss sg13_lv_nmos w=0.15u l=2u ng=1
+ ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMCcn3 kcn3 kcn3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
+ ad=0.102p as=0.102p pd=1.28u ps=1.28u
XCFcp cp vss cap_cmim w=8.8u l=8.8u                         $ 117 fF, the reserve for re-centring after extraction
XCFcn cn vss cap_cmim w=8.8u l=8.8u                         $ 117 fF, the reserve for re-centring after extraction

* tap buffers
* 600 ohm and 600 uA give 360 mV. The taps sit on stages a and b.
XQdivp tap_divn ap dtail vss npn13G2 Nx=1 selft=0                        $ isolates the ring
XQdivn tap_divp an dtail vss npn13G2 Nx=1 selft=0                        $ isolates the ring
XRdivp vcc tap_divp vss rppd w=2u l=4.6u                         $ 600 ohm
XRdivn vcc tap_divn vss rppd w=2u l=4.6u                         $ 600 ohm
XQoutp tap_outn bp otail2 vss npn13G2 Nx=1 selft=0                       $ isolates the ring
XQoutn tap_outp bn otail2 vss npn13G2 Nx=1 selft=0                       $ isolates the ring
XRoutp vcc tap_outp vss rppd w=2u l=4.6u                         $ 600 ohm
XRoutn vcc tap_outn vss rppd w=2u l=4.6u                         $ 600 ohm

* wire load estimate
* Written by make layout (layout/ring_placement.py) from a placement of the devices above,
* with finger straps and via stacks. The taps keep 5 fF for their run on to div4 and outbuf.
Cw_ap ap vss 32f
Cw_an an vss 32f
Cw_bp bp vss 31f
Cw_bn bn vss 32f
Cw_cp cp vss 32f
Cw_cn cn vss 32f
Cw_pgate pgate vss 78f
Cw_gsum gsum vss 127f
Cw_tap_divp tap_divp vss 15f
Cw_tap_divn tap_divn vss 20f
Cw_tap_outp tap_outp vss 5f
Cw_tap_outn tap_outn vss 5f
Cw_ampbias ampbias vss 44f
Cw_ampbiasf ampbiasf vss 156f
Cw_band0 band0 vss 35f
Cw_band1 band1 vss 39f
Cw_band2 band2 vss 45f
Cw_band3 band3 vss 50f
Cw_cascbias cascbias vss 42f
Cw_crep crep vss 28f
Cw_dtail dtail vss 8f
Cw_ea ea vss 24f
Cw_eb eb vss 25f
Cw_ec ec vss 29f
Cw_erep erep vss 20f
Cw_esw esw vss 14f
Cw_foldbias foldbias vss 44f
Cw_gdif gdif vss 79f
Cw_gfix gfix vss 16f
Cw_gflt gflt vss 144f
Cw_gflt1 gflt1 vss 72f
Cw_gfx gfx vss 34f
Cw_gs1a gs1a vss 89f
Cw_gs1b gs1b vss 67f
Cw_gs2a gs2a vss 48f
Cw_gs2b gs2b vss 59f
Cw_iref iref vss 162f
Cw_kan2 kan2 vss 5f
Cw_kan3 kan3 vss 8f
Cw_kap2 kap2 vss 5f
Cw_kap3 kap3 vss 8f
Cw_kbn1 kbn1 vss 5f
Cw_kbn2 kbn2 vss 6f
Cw_kbn3 kbn3 vss 9f
Cw_kbp2 kbp2 vss 6f
Cw_kbp3 kbp3 vss 9f
Cw_kcn2 kcn2 vss 5f
Cw_kcn3 kcn3 vss 8f
Cw_kcp2 kcp2 vss 5f
Cw_kcp3 kcp3 vss 8f
Cw_nbyp nbyp vss 31f
Cw_oa1 oa1 vss 71f
Cw_oa2 oa2 vss 79f
Cw_oa3 oa3 vss 24f
Cw_otail otail vss 31f
Cw_otail2 otail2 vss 8f
Cw_pbias pbias vss 237f
Cw_pflt pflt vss 146f
Cw_pflt1 pflt1 vss 61f
Cw_preset0 preset0 vss 48f
Cw_preset1 preset1 vss 48f
Cw_run run vss 31f
Cw_vint vint vss 42f
Cw_vkeep vkeep vss 142f
Cw_vprop vprop vss 31f
Cw_vref vref vss 113f
Cw_vreff vreff vss 155f
Cw_vsw vsw vss 27f
Cw_vswf vswf vss 140f
.ends
