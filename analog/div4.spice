* CML divide-by-4
.subckt div4 inp inn outp outn iref vcc vss

* mirror iref into the tails
XMref iref iref vss vss sg13_lv_nmos w=4u l=0.26u ng=2        $ 100 uA at 25 uA/um, same density as the tails
+ ad=0.68p as=1.36p pd=4.68u ps=9.36u

* bias the clock gates
* The clock common mode sits near 0.88 V rather than 0.8 V, because at 0.8 V the tails fall into triode at slow-cold.
XRbt vcc vbclk vss rppd w=0.5u l=32u                           $ 16.9 kohm, divider draws 36 uA
XRbb vbclk vss vss rppd w=0.5u l=45u                           $ 23.8 kohm
XCb vbclk vss cap_cmim w=20u l=20u                             $ holds the bias against clock feedthrough

* shift the input clock to the gate bias
* The clock is AC coupled, so the shift costs no follower current. The cap is about 8 times the two gates it drives.
XCc1p inp ck1p cap_cmim w=13u l=13u                            $ 250 fF, corner 64 MHz with 10 kohm
XCc1n inn ck1n cap_cmim w=13u l=13u
XRg1p ck1p vbclk vss rppd w=0.5u l=19u                         $ 10 kohm
XRg1n ck1n vbclk vss rppd w=0.5u l=19u

* latch in the first master while ck1p is high
XRm1p vcc m1p vss rppd w=2u l=3u                               $ 400 ohm, 320 mV at 0.8 mA
XRm1n vcc m1n vss rppd w=2u l=3u
XQm1a m1n s1n m1t vss npn13G2 Nx=1 selft=0                             $ data pair takes the inverted slave output
XQm1b m1p s1p m1t vss npn13G2 Nx=1 selft=0
XQm1c m1n m1p m1h vss npn13G2 Nx=1 selft=0                             $ hold pair
XQm1d m1p m1n m1h vss npn13G2 Nx=1 selft=0
XMm1t m1t ck1p m1s vss sg13_lv_nmos w=10u l=0.13u ng=5         $ 80 uA/um at the full tail current
+ ad=2.04p as=2.04p pd=14u ps=14u
XMm1h m1h ck1n m1s vss sg13_lv_nmos w=10u l=0.13u ng=5
+ ad=2.04p as=2.04p pd=14u ps=14u
XMm1s m1s iref vss vss sg13_lv_nmos w=32u l=0.26u ng=16        $ 0.8 mA tail, wide for a low saturation voltage
+ ad=5.44p as=6.12p pd=37.4u ps=42.1u

* latch in the first slave while ck1n is high
XRs1p vcc s1p vss rppd w=2u l=3u
XRs1n vcc s1n vss rppd w=2u l=3u
XQs1a s1n m1p s1t vss npn13G2 Nx=1 selft=0
XQs1b s1p m1n s1t vss npn13G2 Nx=1 selft=0
XQs1c s1n s1p s1h vss npn13G2 Nx=1 selft=0
XQs1d s1p s1n s1h vss npn13G2 Nx=1 selft=0
XMs1t s1t ck1n s1s vss sg13_lv_nmos w=10u l=0.13u ng=5
+ ad=2.04p as=2.04p pd=14u ps=14u
XMs1h s1h ck1p s1s vss sg13_lv_nmos w=10u l=0.13u ng=5
+ ad=2.04p as=2.04p pd=14u ps=14u
XMs1s s1s iref vss vss sg13_lv_nmos w=32u l=0.26u ng=16
+ ad=5.44p as=6.12p pd=37.4u ps=42.1u

* shift the first stage output to the second clock
* The first stage's output swings less than the ring tap, less still with bcs passives, and carries
* ripple at the ring's rate, so the second clock pair works at a low current density to steer its
* whole tail on it. At ss and 105 C a 6 um pair at 0.5 mA needs 0.27 V of clock for 90% of its
* tail, and a second stage that does not steer races through and divides by 2; this 20 um pair at
* 0.3 mA needs 0.15 V, and its source sits at 0.26 V instead of 0.11 V (ideal tail, clocks
* balanced), which keeps the tail out of triode. The lower current keeps the gates and their load
* on the first stage small enough for the top frequency.
XCc2p s1p ck2p cap_cmim w=14u l=14u                            $ 300 fF, about 6 times the two gates it drives
XCc2n s1n ck2n cap_cmim w=14u l=14u
XRg2p ck2p vbclk vss rppd w=0.5u l=19u
XRg2n ck2n vbclk vss rppd w=0.5u l=19u

* latch in the second master while ck2p is high
XRm2p vcc m2p vss rppd w=1u l=4u                               $ 1.07 kohm, 320 mV at 0.3 mA
XRm2n vcc m2n vss rppd w=1u l=4u
XQm2a m2n outn m2t vss npn13G2 Nx=1 selft=0
XQm2b m2p outp m2t vss npn13G2 Nx=1 selft=0
XQm2c m2n m2p m2h vss npn13G2 Nx=1 selft=0
XQm2d m2p m2n m2h vss npn13G2 Nx=1 selft=0
XMm2t m2t ck2p m2s vss sg13_lv_nmos w=20u l=0.13u ng=10        $ 15 uA/um at the full tail current
+ ad=3.4p as=4.08p pd=23.4u ps=28.1u
XMm2h m2h ck2n m2s vss sg13_lv_nmos w=20u l=0.13u ng=10
+ ad=3.4p as=4.08p pd=23.4u ps=28.1u
XMm2s m2s iref vss vss sg13_lv_nmos w=12u l=0.26u ng=6         $ 0.3 mA tail, 25 uA/um as the mirror
+ ad=2.04p as=2.72p pd=14u ps=18.7u

* latch in the second slave and drive the outputs
XRs2p vcc outp vss rppd w=1u l=4u
XRs2n vcc outn vss rppd w=1u l=4u
XQs2a outn m2p s2t vss npn13G2 Nx=1 selft=0
XQs2b outp m2n s2t vss npn13G2 Nx=1 selft=0
XQs2c outn outp s2h vss npn13G2 Nx=1 selft=0
XQs2d outp outn s2h vss npn13G2 Nx=1 selft=0
XMs2t s2t ck2n s2s vss sg13_lv_nmos w=20u l=0.13u ng=10
+ ad=3.4p as=4.08p pd=23.4u ps=28.1u
XMs2h s2h ck2p s2s vss sg13_lv_nmos w=20u l=0.13u ng=10
+ ad=3.4p as=4.08p pd=23.4u ps=28.1u
XMs2s s2s iref vss vss sg13_lv_nmos w=12u l=0.26u ng=6
+ ad=2.04p as=2.72p pd=14u ps=18.7u

* wire load estimate
Cw_ck1p ck1p vss 2f
Cw_ck1n ck1n vss 2f
Cw_m1p m1p vss 3f
Cw_m1n m1n vss 3f
Cw_s1p s1p vss 5f
Cw_s1n s1n vss 5f
Cw_ck2p ck2p vss 3f
Cw_ck2n ck2n vss 3f
Cw_m2p m2p vss 3f
Cw_m2n m2n vss 3f
Cw_outp outp vss 4f
Cw_outn outn vss 4f
Cw_m1t m1t vss 1f
Cw_m1h m1h vss 1f
Cw_s1t s1t vss 1f
Cw_s1h s1h vss 1f
Cw_m2t m2t vss 1f
Cw_m2h m2h vss 1f
Cw_s2t s2t vss 1f
Cw_s2h s2h vss 1f
Cw_iref iref vss 5f
Cw_vbclk vbclk vss 5f
.ends
