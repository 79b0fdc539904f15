* TSPC divide-by-6/7/8 and check divider

* TSPC flip-flop, q = d at the rising clock edge
.subckt div678_dff d clk q qn vdd vss
XMP1 m1 d vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 $ two in series
+ ad=0.408p as=0.408p pd=3.08u ps=3.08u
XMP2 x clk m1 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 $ matches the data device
+ ad=0.408p as=0.408p pd=3.08u ps=3.08u
XMN1 x d vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ single, half the series pair
+ ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMP3 y clk vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 $ precharges y within half a 1.1 GHz cycle
+ ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMN2 y x m2 vss sg13_lv_nmos w=1u l=0.13u ng=1 $ stacked evaluate, fast so the output glitch stays small
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMN3 m2 clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ stacked evaluate
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMP4 qn y vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 $ twice the n pair for equal edges
+ ad=0.408p as=0.408p pd=3.08u ps=3.08u
XMN4 qn y m3 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ weaker than stage 2 to limit the glitch
+ ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMN5 m3 clk vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ as its series partner
+ ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMP5 q qn vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 $ static copy of the dynamic output
+ ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMN6 q qn vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 $ light load on the dynamic node
+ ad=0.136p as=0.136p pd=1.48u ps=1.48u

* wire load estimate
Cw_x x vss 0.5f
Cw_y y vss 0.5f
.ends

* TSPC flip-flop, q = a | b at the rising clock edge
.subckt div678_dff_or2 a b clk q qn vdd vss
XMP1 m1 a vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 $ three in series
+ ad=0.544p as=0.544p pd=3.88u ps=3.88u
XMP1b m1b b m1 vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 $ three in series
+ ad=0.544p as=0.544p pd=3.88u ps=3.88u
XMP2 x clk m1b vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 $ three in series
+ ad=0.544p as=0.544p pd=3.88u ps=3.88u
XMN1 x a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ single
+ ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMN1b x b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ single
+ ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMP3 y clk vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 $ precharges y within half a 1.1 GHz cycle
+ ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMN2 y x m2 vss sg13_lv_nmos w=1u l=0.13u ng=1 $ stacked evaluate, fast so the output glitch stays small
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMN3 m2 clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ stacked evaluate
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMP4 qn y vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 $ twice the n pair for equal edges
+ ad=0.408p as=0.408p pd=3.08u ps=3.08u
XMN4 qn y m3 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ weaker than stage 2 to limit the glitch
+ ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMN5 m3 clk vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ as its series partner
+ ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMP5 q qn vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 $ static copy of the dynamic output
+ ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMN6 q qn vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 $ light load on the dynamic node
+ ad=0.136p as=0.136p pd=1.48u ps=1.48u

* wire load estimate
Cw_x x vss 0.5f
Cw_y y vss 0.5f
.ends

* TSPC flip-flop, q = a & (b1 | b2) at the rising clock edge
.subckt div678_dff_ao21 a b1 b2 clk q qn vdd vss
XMP1 m1 a vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 $ up to three in series
+ ad=0.544p as=0.544p pd=3.88u ps=3.88u
XMP1b m1b b1 vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 $ up to three in series
+ ad=0.544p as=0.544p pd=3.88u ps=3.88u
XMP1c m1 b2 m1b vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 $ up to three in series
+ ad=0.544p as=0.544p pd=3.88u ps=3.88u
XMP2 x clk m1 vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 $ up to three in series
+ ad=0.544p as=0.544p pd=3.88u ps=3.88u
XMN1 x a m0 vss sg13_lv_nmos w=0.7u l=0.13u ng=1 $ two in series
+ ad=0.238p as=0.238p pd=2.08u ps=2.08u
XMN1b m0 b1 vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 $ two in series
+ ad=0.238p as=0.238p pd=2.08u ps=2.08u
XMN1c m0 b2 vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 $ two in series
+ ad=0.238p as=0.238p pd=2.08u ps=2.08u
XMP3 y clk vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 $ precharges y within half a 1.1 GHz cycle
+ ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMN2 y x m2 vss sg13_lv_nmos w=1u l=0.13u ng=1 $ stacked evaluate, fast so the output glitch stays small
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMN3 m2 clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ stacked evaluate
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMP4 qn y vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 $ twice the n pair for equal edges
+ ad=0.408p as=0.408p pd=3.08u ps=3.08u
XMN4 qn y m3 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ weaker than stage 2 to limit the glitch
+ ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMN5 m3 clk vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ as its series partner
+ ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMP5 q qn vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 $ static copy of the dynamic output
+ ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMN6 q qn vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 $ light load on the dynamic node
+ ad=0.136p as=0.136p pd=1.48u ps=1.48u

* wire load estimate
Cw_x x vss 0.5f
Cw_y y vss 0.5f
.ends

* TSPC flip-flop, q = a1 & a2 | b1 & b2 at the rising clock edge
.subckt div678_dff_ao22 a1 a2 b1 b2 clk q qn vdd vss
XMP1 m1 a1 vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 $ three in series
+ ad=0.544p as=0.544p pd=3.88u ps=3.88u
XMP1b m1 a2 vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 $ three in series
+ ad=0.544p as=0.544p pd=3.88u ps=3.88u
XMP1c m1b b1 m1 vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 $ three in series
+ ad=0.544p as=0.544p pd=3.88u ps=3.88u
XMP1d m1b b2 m1 vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 $ three in series
+ ad=0.544p as=0.544p pd=3.88u ps=3.88u
XMP2 x clk m1b vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 $ three in series
+ ad=0.544p as=0.544p pd=3.88u ps=3.88u
XMN1 x a1 m0 vss sg13_lv_nmos w=0.7u l=0.13u ng=1 $ two in series
+ ad=0.238p as=0.238p pd=2.08u ps=2.08u
XMN1b m0 a2 vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 $ two in series
+ ad=0.238p as=0.238p pd=2.08u ps=2.08u
XMN1c x b1 m0b vss sg13_lv_nmos w=0.7u l=0.13u ng=1 $ two in series
+ ad=0.238p as=0.238p pd=2.08u ps=2.08u
XMN1d m0b b2 vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 $ two in series
+ ad=0.238p as=0.238p pd=2.08u ps=2.08u
XMP3 y clk vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 $ precharges y within half a 1.1 GHz cycle
+ ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMN2 y x m2 vss sg13_lv_nmos w=1u l=0.13u ng=1 $ stacked evaluate, fast so the output glitch stays small
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMN3 m2 clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ stacked evaluate
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMP4 qn y vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 $ twice the n pair for equal edges
+ ad=0.408p as=0.408p pd=3.08u ps=3.08u
XMN4 qn y m3 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ weaker than stage 2 to limit the glitch
+ ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMN5 m3 clk vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ as its series partner
+ ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMP5 q qn vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 $ static copy of the dynamic output
+ ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMN6 q qn vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 $ light load on the dynamic node
+ ad=0.136p as=0.136p pd=1.48u ps=1.48u

* wire load estimate
Cw_x x vss 0.5f
Cw_y y vss 0.5f
.ends

.subckt div678 clk ratio0 ratio1 fb chk vdd vss

* ratio register, loaded as q1 rises
* Loading at the rise of q1 (state 1100) falls between the two mode decisions of a cycle, so every
* cycle has the old or the new modulus.
Xmode6 ratio0 ratio1 q1 keep6b keep6 vdd vss div678_dff_or2
Xmode8 ratio1 q1 keep8 keep8b vdd vss div678_dff

* /8 select, forced off while /6 is held
* The registers power up in any state, and keep6b = 0 with keep8 = 1 would stop the counter before
* q1 ever loads them, so that pair is read as /6.
XMNsel8a sel8b keep6b sel8m vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ two in series
+ ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMNsel8b sel8m keep8 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ two in series
+ ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMPsel8a sel8b keep6b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ static select, speed uncritical
+ ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMPsel8b sel8b keep8 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ static select, speed uncritical
+ ad=0.204p as=0.204p pd=1.88u ps=1.88u

* Johnson counter with selectable feedback
* /8 feeds back q3b, /6 feeds back q2b, /7 their OR. The q1 & (q0 | q2) term in stage 2 removes
* every state outside the counting loop within a few cycles.
Xstage0 q3b keep6b q2b sel8b clk q0 q0b vdd vss div678_dff_ao22
Xstage1 q0 clk q1 q1b vdd vss div678_dff
Xstage2 q1 q0 q2 clk q2 q2b vdd vss div678_dff_ao21
Xstage3 q2 clk q3 q3b vdd vss div678_dff

* fb driver
XMNfb1 fbb q3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ small first stage off q3
+ ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMPfb1 fbb q3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ twice the nmos
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMNfb2 fb fbb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ drives 20 fF in about 30 ps
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMPfb2 fb fbb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ twice the nmos
+ ad=0.68p as=0.68p pd=4.68u ps=4.68u

* check divider, fixed /8
Xcheck0 c3b clk c0 c0b vdd vss div678_dff
Xcheck1 c0 clk c1 c1b vdd vss div678_dff
Xcheck2 c1 c0 c2 clk c2 c2b vdd vss div678_dff_ao21
Xcheck3 c2 clk c3 c3b vdd vss div678_dff

* chk driver
XMNchk1 chkb c3 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 $ small first stage off c3
+ ad=0.136p as=0.136p pd=1.48u ps=1.48u
XMPchk1 chkb c3 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 $ twice the nmos
+ ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMNchk2 chk chkb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ drives 10 fF
+ ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMPchk2 chk chkb vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 $ twice the nmos
+ ad=0.408p as=0.408p pd=3.08u ps=3.08u

* wire load estimate
Cw_clk clk vss 8f
Cw_q0 q0 vss 1f
Cw_q1 q1 vss 2f
Cw_q2 q2 vss 1f
Cw_q3b q3b vss 1f
Cw_q2b q2b vss 1f
Cw_keep6b keep6b vss 2f
Cw_sel8b sel8b vss 2f
Cw_fb fb vss 5f
Cw_chk chk vss 5f
.ends
