* Tristate PFD with window flag and lone-pulse clip
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.subckt pfd ref fb winclr clip up upb dn dnb win vdd vss

* phase flip-flops
Xtie high vdd vss sg13g2_tiehi                              $ D inputs held high
Xffup qup qupb ref high rstb vdd vss sg13g2_dfrbp_1         $ smallest flop, one clock pin on ref
Xffdn qdn qdnb fb high rstb vdd vss sg13g2_dfrbp_1          $ smallest flop, one clock pin on fb

* reset with delay
* The delay keeps UP and DN both high for about 0.8 ns at typical (0.57 ns fast, 1.1 ns slow), so the pump
* never sits in the dead zone. The reset leaves through two NOR stages, whose series PMOS delays the
* reset as much as the series PMOS of the nor2b_2 gate drivers delays the rise of up and dn, so the
* overlap is the same as with a plain buffer at every corner.
Xboth both qup qdn vdd vss sg13g2_nand2_1                   $ drives the delay cell only
Xrdly1 rdly both vdd vss sg13g2_dlygate4sd3_1               $ longest kit delay, sets most of the overlap
Xrskew rdlyn fired rdly vdd vss sg13g2_nor2_1               $ rdly on the inner PMOS, trims the overlap
Xrdly2 rstb rdlyn fired vdd vss sg13g2_nor2_1               $ drives both reset pins, also reset by a clip

* lone UP or DN longer than 0.5 ns
* Only the rising edge of the delayed copy matters, so the threshold is the rise delay of the two cells
* (0.35 to 0.5 ns at typical, 0.5 to 0.65 ns slow, under 0.35 ns fast).
Xalone alone qup qdn vdd vss sg13g2_xor2_1                  $ minimum, local load
Xwdly1 alonemid alone vdd vss sg13g2_dlygate4sd2_1          $ most of the 0.5 ns threshold
Xwdly2 alonedly alonemid vdd vss sg13g2_buf_1               $ trims the threshold
Xdetect detect alone alonedly vdd vss sg13g2_and2_1         $ minimum, one clock pin

* sticky window flag
Xclrinv clrb winclr vdd vss sg13g2_inv_1                    $ minimum, two reset pins
Xffwin flag flagb detect high clrb vdd vss sg13g2_dfrbp_1   $ set by any detect pulse, cleared by winclr
Xffclip clipped clippedb fired high clrb vdd vss sg13g2_dfrbp_1 $ set by any clip, cleared by winclr
Xbufwin win flag clipped vdd vss sg13g2_or2_1               $ logic input and wiring, about 10 fF

* lone-pulse clip
* While clip is high, a lone UP or DN that outlasts one or2 delay pulls its pump gate low at once
* and resets both flops. The flops take 0.28 ns (0.39 ns slow) from reset to Q, so only the gate
* drivers can end the pulse within 0.35 ns. Q_N leads Q by a stage, so every reset leaves a short
* low glitch on loneupb and lonednb, as does the lone part of a locked pulse; the delayed copy
* keeps both from firing.
Xclipinv clipb clip vdd vss sg13g2_inv_1                    $ minimum, two gate inputs
Xloneup loneupb qup qdnb vdd vss sg13g2_nand2_1             $ one stage from the flops, low while UP is alone
Xlonedn lonednb qdn qupb vdd vss sg13g2_nand2_1             $ one stage from the flops, low while DN is alone
Xholdup loneupd loneupb clipb vdd vss sg13g2_or2_1          $ sets the clip delay, held high while clip is low
Xholddn lonednd lonednb clipb vdd vss sg13g2_or2_1          $ sets the clip delay, held high while clip is low
Xfireup fireup loneupb loneupd vdd vss sg13g2_nor2_2         $ drives a gate driver, an or2 and the reset
Xfiredn firedn lonednb lonednd vdd vss sg13g2_nor2_2         $ drives a gate driver, an or2 and the reset
Xfired fired fireup firedn vdd vss sg13g2_or2_1             $ reset and clip flag

* pump gate drivers
* A clip reaches up and dn through one NMOS of the nor2b_2. Q_N switches one stage ahead of Q, so
* upb and dnb pass an extra buf_1 and leave through an or2_2 to arrive with up and dn. Through
* one buf_2 they led by 0.1 ns at slow, and the pump's dump and output switches then changed over
* unequally for UP and DN.
Xbufup up fireup qup vdd vss sg13g2_nor2b_2                 $ 20 fF pump switch gate
Xdlyupb qupb_d qupb vdd vss sg13g2_buf_1                    $ matches the Q_N to Q stage
Xbufupb upb qupb_d fireup vdd vss sg13g2_or2_2              $ rising edge with the falling up
Xbufdn dn firedn qdn vdd vss sg13g2_nor2b_2                 $ 20 fF pump switch gate
Xdlydnb qdnb_d qdnb vdd vss sg13g2_buf_1                    $ matches the Q_N to Q stage
Xbufdnb dnb qdnb_d firedn vdd vss sg13g2_or2_2              $ rising edge with the falling dn

* wire load estimate
Cw_qup qup vss 3f
Cw_qdn qdn vss 3f
Cw_rstb rstb vss 3f
Cw_alone alone vss 1f
Cw_detect detect vss 1f
Cw_fireup fireup vss 2f
Cw_firedn firedn vss 2f
Cw_fired fired vss 2f
Cw_up up vss 5f
Cw_upb upb vss 5f
Cw_qupb_d qupb_d vss 1f
Cw_dn dn vss 5f
Cw_dnb dnb vss 5f
Cw_qdnb_d qdnb_d vss 1f
Cw_win win vss 3f
.ends
