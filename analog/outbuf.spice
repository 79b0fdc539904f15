* CML output buffer with retimed clock gate
.subckt outbuf inp inn en hold outp outn iref vcc vdd vss

* reference diode and shift bias
XMref iref iref vss vss sg13_lv_nmos w=12u l=0.3u ng=2   $ two tail units take the 100 uA reference
+ ad=2.04p as=4.08p pd=12.68u ps=25.36u
XMshift_sink shift_mirror iref vss vss sg13_lv_nmos w=6u l=0.3u ng=1   $ one unit, 50 uA
+ ad=2.04p as=2.04p pd=12.68u ps=12.68u
XMshift_diode shift_mirror shift_mirror vcc vcc sg13_hv_pmos w=4u l=0.5u ng=1   $ thick oxide on vcc, long for a steady copy
+ ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMshift_source shift_bias shift_mirror vcc vcc sg13_hv_pmos w=4u l=0.5u ng=1   $ copies 50 uA into the shift resistor
+ ad=1.36p as=1.36p pd=8.68u ps=8.68u
* Set the clock-level bias as I*R so that it follows the bias block's flat I*R rather than vcc.
XRshift shift_bias vss vss rppd w=0.5u l=39.7u   $ 18 kohm at 50 uA gives 0.9 V
XCshift shift_bias vss cap_cmim w=10u l=10u   $ holds the bias against clock feedthrough

* input clock buffer
XQbuffer_p buffer_n inp buffer_emitter vss npn13G2 Nx=1 selft=0   $ small input load on the ring tap
XQbuffer_n buffer_p inn buffer_emitter vss npn13G2 Nx=1 selft=0   $ pairs with the one above
XRbuffer_p vcc buffer_p vss rppd w=4u l=6.2u   $ low enough to drive six coupled clock gates
XRbuffer_n vcc buffer_n vss rppd w=4u l=6.2u   $ matches the other load
XMbuffer_tail buffer_emitter iref vss vss sg13_lv_nmos w=108u l=0.3u ng=18   $ 18 units for about 0.4 V swing
+ ad=18.36p as=20.4p pd=114.12u ps=126.8u

* clock level shift
* The clock is coupled onto the NMOS gates through cap_cmim and biased at 0.9 V. The ring runs
* whenever the gate is open, so the 20 MHz high-pass corner costs nothing.
XCcouple_p buffer_p clock_p cap_cmim w=16u l=16u   $ several times the gate load it drives
XCcouple_n buffer_n clock_n cap_cmim w=16u l=16u   $ matches the other side
XRbias_p shift_bias clock_p vss rppd w=0.5u l=44u   $ 20 kohm, high-pass far below 2 GHz
XRbias_n shift_bias clock_n vss rppd w=0.5u l=44u   $ matches the other side

* enable converter
XMen_invert_n en_bar en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1   $ en changes slowly
+ ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMen_invert_p en_bar en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1   $ roughly balanced edges
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMen_pair_p enable_n en enable_source vss sg13_hv_nmos w=6u l=0.45u ng=2   $ thick oxide, the drain reaches vcc with the gate at 0 V
+ ad=1.02p as=2.04p pd=6.68u ps=13.36u
XMen_pair_n enable_p en_bar enable_source vss sg13_hv_nmos w=6u l=0.45u ng=2   $ matches the other side
+ ad=1.02p as=2.04p pd=6.68u ps=13.36u
XRenable_p vcc enable_p vss rppd w=0.5u l=13.2u   $ 50 uA gives 0.3 V, CML levels for the first latch
XRenable_n vcc enable_n vss rppd w=0.5u l=13.2u   $ matches the other load
XMenable_tail enable_source iref vss vss sg13_lv_nmos w=6u l=0.3u ng=1   $ one unit, 50 uA
+ ad=2.04p as=2.04p pd=12.68u ps=12.68u

* closed-state hold
* While hold is high, a weak current to vss from every node that is low when closed steers
* each flip-flop and the gate latch towards closed. It needs no bias, so it decides their
* state while the tails are off and as they come back, and at 12% of a tail it cannot flip
* a latch that runs.
XRpull_first_master first_master_p first_master_pull vss rppd w=0.5u l=122u   $ 62 kohm, 18 uA or 12% of the 150 uA tail at the low level
XMpull_first_master first_master_pull hold vss vss sg13_hv_nmos w=1u l=0.45u ng=1   $ thick oxide, the drain reaches vcc with hold low
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u
XRpull_first first_p first_pull vss rppd w=0.5u l=122u   $ matches the master's pull
XMpull_first first_pull hold vss vss sg13_hv_nmos w=1u l=0.45u ng=1   $ thick oxide, the drain reaches vcc with hold low
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u
XRpull_second_master second_master_p second_master_pull vss rppd w=0.5u l=122u   $ matches the first flip-flop
XMpull_second_master second_master_pull hold vss vss sg13_hv_nmos w=1u l=0.45u ng=1   $ thick oxide, the drain reaches vcc with hold low
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u
XRpull_second second_p second_pull vss rppd w=0.5u l=122u   $ matches the first flip-flop
XMpull_second second_pull hold vss vss sg13_hv_nmos w=1u l=0.45u ng=1   $ thick oxide, the drain reaches vcc with hold low
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u
XRpull_gate gate_p gate_pull vss rppd w=0.5u l=69.5u   $ 35 kohm, 30 uA or 12% of the 250 uA tail at the low level
XMpull_gate gate_pull hold vss vss sg13_hv_nmos w=1u l=0.45u ng=1   $ thick oxide, the drain reaches vcc with hold low
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u

* first flip-flop, rising edge
XMfirst_master_track first_master_track clock_n first_master_source vss sg13_lv_nmos w=6u l=0.13u ng=2   $ small pair, en changes rarely
+ ad=1.02p as=2.04p pd=6.68u ps=13.36u
XMfirst_master_hold first_master_hold clock_p first_master_source vss sg13_lv_nmos w=6u l=0.13u ng=2   $ matches the track side
+ ad=1.02p as=2.04p pd=6.68u ps=13.36u
XQfirst_master_track_p first_master_n enable_p first_master_track vss npn13G2 Nx=1 selft=0   $ one unit carries the latch tail
XQfirst_master_track_n first_master_p enable_n first_master_track vss npn13G2 Nx=1 selft=0   $ pairs with the one above
XQfirst_master_hold_p first_master_n first_master_p first_master_hold vss npn13G2 Nx=1 selft=0   $ cross-coupled, same size as the data pair
XQfirst_master_hold_n first_master_p first_master_n first_master_hold vss npn13G2 Nx=1 selft=0   $ pairs with the one above
XRfirst_master_p vcc first_master_p vss rppd w=1u l=7u   $ 150 uA gives about 0.3 V swing
XRfirst_master_n vcc first_master_n vss rppd w=1u l=7u   $ matches the other load
XMfirst_master_tail first_master_source iref vss vss sg13_lv_nmos w=18u l=0.3u ng=3   $ 3 units, 150 uA
+ ad=4.08p as=4.08p pd=25.36u ps=25.36u

XMfirst_slave_track first_slave_track clock_p first_slave_source vss sg13_lv_nmos w=6u l=0.13u ng=2   $ small pair, en changes rarely
+ ad=1.02p as=2.04p pd=6.68u ps=13.36u
XMfirst_slave_hold first_slave_hold clock_n first_slave_source vss sg13_lv_nmos w=6u l=0.13u ng=2   $ matches the track side
+ ad=1.02p as=2.04p pd=6.68u ps=13.36u
XQfirst_slave_track_p first_n first_master_p first_slave_track vss npn13G2 Nx=1 selft=0   $ one unit carries the latch tail
XQfirst_slave_track_n first_p first_master_n first_slave_track vss npn13G2 Nx=1 selft=0   $ pairs with the one above
XQfirst_slave_hold_p first_n first_p first_slave_hold vss npn13G2 Nx=1 selft=0   $ cross-coupled, same size as the data pair
XQfirst_slave_hold_n first_p first_n first_slave_hold vss npn13G2 Nx=1 selft=0   $ pairs with the one above
XRfirst_slave_p vcc first_p vss rppd w=1u l=7u   $ 150 uA gives about 0.3 V swing
XRfirst_slave_n vcc first_n vss rppd w=1u l=7u   $ matches the other load
XMfirst_slave_tail first_slave_source iref vss vss sg13_lv_nmos w=18u l=0.3u ng=3   $ 3 units, 150 uA
+ ad=4.08p as=4.08p pd=25.36u ps=25.36u

* second flip-flop, falling edge
* Retime on the falling edge so that the gate latch input settles half a period before it closes.
XMsecond_master_track second_master_track clock_p second_master_source vss sg13_lv_nmos w=6u l=0.13u ng=2   $ small pair, en changes rarely
+ ad=1.02p as=2.04p pd=6.68u ps=13.36u
XMsecond_master_hold second_master_hold clock_n second_master_source vss sg13_lv_nmos w=6u l=0.13u ng=2   $ matches the track side
+ ad=1.02p as=2.04p pd=6.68u ps=13.36u
XQsecond_master_track_p second_master_n first_p second_master_track vss npn13G2 Nx=1 selft=0   $ one unit carries the latch tail
XQsecond_master_track_n second_master_p first_n second_master_track vss npn13G2 Nx=1 selft=0   $ pairs with the one above
XQsecond_master_hold_p second_master_n second_master_p second_master_hold vss npn13G2 Nx=1 selft=0   $ cross-coupled, same size as the data pair
XQsecond_master_hold_n second_master_p second_master_n second_master_hold vss npn13G2 Nx=1 selft=0   $ pairs with the one above
XRsecond_master_p vcc second_master_p vss rppd w=1u l=7u   $ 150 uA gives about 0.3 V swing
XRsecond_master_n vcc second_master_n vss rppd w=1u l=7u   $ matches the other load
XMsecond_master_tail second_master_source iref vss vss sg13_lv_nmos w=18u l=0.3u ng=3   $ 3 units, 150 uA
+ ad=4.08p as=4.08p pd=25.36u ps=25.36u

XMsecond_slave_track second_slave_track clock_n second_slave_source vss sg13_lv_nmos w=6u l=0.13u ng=2   $ small pair, en changes rarely
+ ad=1.02p as=2.04p pd=6.68u ps=13.36u
XMsecond_slave_hold second_slave_hold clock_p second_slave_source vss sg13_lv_nmos w=6u l=0.13u ng=2   $ matches the track side
+ ad=1.02p as=2.04p pd=6.68u ps=13.36u
XQsecond_slave_track_p second_n second_master_p second_slave_track vss npn13G2 Nx=1 selft=0   $ one unit carries the latch tail
XQsecond_slave_track_n second_p second_master_n second_slave_track vss npn13G2 Nx=1 selft=0   $ pairs with the one above
XQsecond_slave_hold_p second_n second_p second_slave_hold vss npn13G2 Nx=1 selft=0   $ cross-coupled, same size as the data pair
XQsecond_slave_hold_n second_p second_n second_slave_hold vss npn13G2 Nx=1 selft=0   $ pairs with the one above
XRsecond_slave_p vcc second_p vss rppd w=1u l=7u   $ 150 uA gives about 0.3 V swing
XRsecond_slave_n vcc second_n vss rppd w=1u l=7u   $ matches the other load
XMsecond_slave_tail second_slave_source iref vss vss sg13_lv_nmos w=18u l=0.3u ng=3   $ 3 units, 150 uA
+ ad=4.08p as=4.08p pd=25.36u ps=25.36u

* gate latch, transparent while the clock is low
XMgate_track gate_track clock_n gate_source vss sg13_lv_nmos w=10u l=0.13u ng=4   $ switches fully on a 0.3 V clock
+ ad=1.7p as=2.55p pd=11.36u ps=17.04u
XMgate_hold gate_hold clock_p gate_source vss sg13_lv_nmos w=10u l=0.13u ng=4   $ matches the track side
+ ad=1.7p as=2.55p pd=11.36u ps=17.04u
XQgate_track_p gate_n second_p gate_track vss npn13G2 Nx=1 selft=0   $ one unit carries the latch tail
XQgate_track_n gate_p second_n gate_track vss npn13G2 Nx=1 selft=0   $ pairs with the one above
XQgate_hold_p gate_n gate_p gate_hold vss npn13G2 Nx=1 selft=0   $ cross-coupled, same size as the data pair
XQgate_hold_n gate_p gate_n gate_hold vss npn13G2 Nx=1 selft=0   $ pairs with the one above
XRgate_p vcc gate_p vss rppd w=1u l=4.2u   $ 250 uA gives about 0.3 V swing
XRgate_n vcc gate_n vss rppd w=1u l=4.2u   $ matches the other load
XMgate_tail gate_source iref vss vss sg13_lv_nmos w=30u l=0.3u ng=5   $ 5 units, 250 uA
+ ad=6.12p as=6.12p pd=38.04u ps=38.04u

* clock AND gate
* The dummy transistor puts the clock-low current through an npn as well, so both clock
* phases see the same delay and the NMOS drains never reach vcc.
XMand_high and_enable clock_p and_source vss sg13_lv_nmos w=14u l=0.13u ng=4   $ sets the output edge, sized for a 0.3 V clock
+ ad=2.38p as=3.57p pd=15.36u ps=23.04u
XMand_low and_dummy clock_n and_source vss sg13_lv_nmos w=14u l=0.13u ng=4   $ matches the other side
+ ad=2.38p as=3.57p pd=15.36u ps=23.04u
XQand_enable_p and_n gate_p and_enable vss npn13G2 Nx=1 selft=0   $ one unit carries the gate tail
XQand_enable_n and_p gate_n and_enable vss npn13G2 Nx=1 selft=0   $ pairs with the one above
XQand_dummy and_p vcc and_dummy vss npn13G2 Nx=1 selft=0   $ same size as the enable pair
XRand_p vcc and_p vss rppd w=2u l=5.2u   $ 400 uA gives about 0.3 V
XRand_n vcc and_n vss rppd w=2u l=5.2u   $ matches the other load
XMand_tail and_source iref vss vss sg13_lv_nmos w=48u l=0.3u ng=8   $ 8 units, 400 uA
+ ad=8.16p as=10.2p pd=50.72u ps=63.4u

* output stage
XQout_p outn and_p out_emitter vss npn13G2 Nx=1 selft=0   $ smallest device keeps the load on the AND gate low
XQout_n outp and_n out_emitter vss npn13G2 Nx=1 selft=0   $ pairs with the one above
XRout_p vcc outp vss rppd w=4u l=6u   $ 0.4 V swing, 50 ps with the 100 fF fabric load
XRout_n vcc outn vss rppd w=4u l=6u   $ matches the other load
XMout_tail out_emitter iref vss vss sg13_lv_nmos w=120u l=0.3u ng=20   $ 20 units, 1000 uA
+ ad=20.4p as=22.44p pd=126.8u ps=139.48u

* wire load estimate
Cw_inp inp vss 3f
Cw_inn inn vss 3f
Cw_iref iref vss 8f
Cw_shift_bias shift_bias vss 4f
Cw_buffer_p buffer_p vss 3f
Cw_buffer_n buffer_n vss 3f
Cw_clock_p clock_p vss 8f
Cw_clock_n clock_n vss 8f
Cw_en en vss 2f
Cw_en_bar en_bar vss 1f
Cw_hold hold vss 3f
Cw_enable_p enable_p vss 2f
Cw_enable_n enable_n vss 2f
Cw_first_master_p first_master_p vss 1f
Cw_first_master_n first_master_n vss 1f
Cw_first_p first_p vss 1f
Cw_first_n first_n vss 1f
Cw_second_master_p second_master_p vss 1f
Cw_second_master_n second_master_n vss 1f
Cw_second_p second_p vss 1f
Cw_second_n second_n vss 1f
Cw_gate_p gate_p vss 2f
Cw_gate_n gate_n vss 2f
Cw_and_p and_p vss 2f
Cw_and_n and_n vss 2f
Cw_outp outp vss 5f
Cw_outn outn vss 5f
.ends outbuf
