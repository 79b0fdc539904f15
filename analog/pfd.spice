* Tristate PFD with window flag
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.subckt pfd ref fb winclr up upb dn dnb win vdd vss

* phase flip-flops
Xtie high vdd vss sg13g2_tiehi                              $ D inputs held high
Xffup qup qupb ref high rstb vdd vss sg13g2_dfrbp_1         $ smallest flop, one clock pin on ref
Xffdn qdn qdnb fb high rstb vdd vss sg13g2_dfrbp_1          $ smallest flop, one clock pin on fb

* reset with delay
* The delay keeps UP and DN both high for about 0.8 ns at typical (0.57 ns fast, 1.09 ns slow), so the pump
* never sits in the dead zone.
Xboth both qup qdn vdd vss sg13g2_nand2_1                   $ drives the delay cell only
Xrdly1 rdly both vdd vss sg13g2_dlygate4sd3_1               $ longest kit delay, sets most of the overlap
Xrdly2 rstb rdly vdd vss sg13g2_buf_1                       $ trims the overlap and drives both reset pins

* lone UP or DN longer than 0.5 ns
* Only the rising edge of the delayed copy matters, so the threshold is the rise delay of the two cells
* (0.35 to 0.5 ns at typical, 0.5 to 0.65 ns slow, under 0.35 ns fast).
Xalone alone qup qdn vdd vss sg13g2_xor2_1                  $ minimum, local load
Xwdly1 alonemid alone vdd vss sg13g2_dlygate4sd2_1          $ most of the 0.5 ns threshold
Xwdly2 alonedly alonemid vdd vss sg13g2_buf_1               $ trims the threshold
Xdetect detect alone alonedly vdd vss sg13g2_and2_1         $ minimum, one clock pin

* sticky window flag
Xclrinv clrb winclr vdd vss sg13g2_inv_1                    $ minimum, one reset pin
Xffwin flag flagb detect high clrb vdd vss sg13g2_dfrbp_1   $ set by any detect pulse, cleared by winclr
Xbufwin win flag vdd vss sg13g2_buf_1                       $ logic input and wiring, about 10 fF

* pump gate drivers
* Q_N switches one stage ahead of Q, so upb and dnb pass an extra buf_1 and leave through a
* buf_1 to arrive with up and dn. Through one buf_2 they led by 0.1 ns at slow, and the pump's
* dump and output switches then changed over unequally for UP and DN.
Xbufup up qup vdd vss sg13g2_buf_2                          $ 20 fF pump switch gate
Xdlyupb qupb_d qupb vdd vss sg13g2_buf_1                    $ matches the Q_N to Q stage
Xbufupb upb qupb_d vdd vss sg13g2_buf_1                     $ weaker than buf_2, rising edge with up
Xbufdn dn qdn vdd vss sg13g2_buf_2                          $ 20 fF pump switch gate
Xdlydnb qdnb_d qdnb vdd vss sg13g2_buf_1                    $ matches the Q_N to Q stage
Xbufdnb dnb qdnb_d vdd vss sg13g2_buf_1                     $ weaker than buf_2, rising edge with dn

* wire load estimate
Cw_qup qup vss 3f
Cw_qdn qdn vss 3f
Cw_rstb rstb vss 3f
Cw_alone alone vss 1f
Cw_detect detect vss 1f
Cw_up up vss 5f
Cw_upb upb vss 5f
Cw_qupb_d qupb_d vss 1f
Cw_dn dn vss 5f
Cw_dnb dnb vss 5f
Cw_qdnb_d qdnb_d vss 1f
Cw_win win vss 3f
.ends
