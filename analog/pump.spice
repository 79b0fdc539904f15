* Integral and proportional charge pumps
.subckt pump up upb dn dnb en trim0 trim1 trim2 trim3 trim4 vint vprop vref iref vdd vss

* reference stack and cascode bias
XMref_casc iref iref ref_mid vss sg13_lv_nmos w=10u l=1u ng=5      $ 1 uA/um, the density of every DAC cascode
+ ad=2.2p as=2.2p pd=14.2u ps=14.2u
XMref ref_mid ref_mid vss vss sg13_lv_nmos w=40u l=2u ng=40        $ 10 uA over 40 fingers, 0.25 uA each
+ ad=7.6p as=7.9p pd=55.2u ps=57.8u

* trim DAC, 0.75 uA per unit
* Each branch has its own cascode at the reference density, which holds every mirror drain at
* ref_mid at any code. A shared cascode let the unit current move by 8% across the codes.
XMdac_base dac_base_d ref_mid vss vss sg13_lv_nmos w=24u l=2u ng=24 $ 8 units fixed
+ ad=4.56p as=4.86p pd=33.12u ps=35.72u
XMdac_base_casc dac_base_c iref dac_base_d vss sg13_lv_nmos w=6u l=1u ng=4 $ 1 uA/um
+ ad=1.14p as=1.59p pd=7.52u ps=11.12u
XMdac_base_sw bias_p vdd dac_base_c vss sg13_lv_nmos w=2u l=0.13u ng=1 $ always on, matches the trim switches
+ ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMdac0 dac0_d ref_mid vss vss sg13_lv_nmos w=3u l=2u ng=3          $ 1 unit
+ ad=0.72p as=0.72p pd=5.44u ps=5.44u
XMdac0_casc dac0_c iref dac0_d vss sg13_lv_nmos w=0.75u l=1u ng=1  $ 1 uA/um
+ ad=0.255p as=0.255p pd=2.18u ps=2.18u
XMdac0_sw bias_p trim0 dac0_c vss sg13_lv_nmos w=2u l=0.13u ng=1   $ drop under 10 mV
+ ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMdac1 dac1_d ref_mid vss vss sg13_lv_nmos w=6u l=2u ng=6          $ 2 units
+ ad=1.14p as=1.44p pd=8.28u ps=10.88u
XMdac1_casc dac1_c iref dac1_d vss sg13_lv_nmos w=1.5u l=1u ng=1   $ 1 uA/um
+ ad=0.51p as=0.51p pd=3.68u ps=3.68u
XMdac1_sw bias_p trim1 dac1_c vss sg13_lv_nmos w=2u l=0.13u ng=1   $ drop under 10 mV
+ ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMdac2 dac2_d ref_mid vss vss sg13_lv_nmos w=12u l=2u ng=12        $ 4 units
+ ad=2.28p as=2.58p pd=16.56u ps=19.16u
XMdac2_casc dac2_c iref dac2_d vss sg13_lv_nmos w=3u l=1u ng=2     $ 1 uA/um
+ ad=0.57p as=1.02p pd=3.76u ps=7.36u
XMdac2_sw bias_p trim2 dac2_c vss sg13_lv_nmos w=2u l=0.13u ng=1   $ drop under 10 mV
+ ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMdac3 dac3_d ref_mid vss vss sg13_lv_nmos w=24u l=2u ng=24        $ 8 units
+ ad=4.56p as=4.86p pd=33.12u ps=35.72u
XMdac3_casc dac3_c iref dac3_d vss sg13_lv_nmos w=6u l=1u ng=4     $ 1 uA/um
+ ad=1.14p as=1.59p pd=7.52u ps=11.12u
XMdac3_sw bias_p trim3 dac3_c vss sg13_lv_nmos w=2u l=0.13u ng=1   $ drop under 10 mV
+ ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMdac4 dac4_d ref_mid vss vss sg13_lv_nmos w=48u l=2u ng=48        $ 16 units
+ ad=9.12p as=9.42p pd=66.24u ps=68.84u
XMdac4_casc dac4_c iref dac4_d vss sg13_lv_nmos w=12u l=1u ng=8    $ 1 uA/um
+ ad=2.28p as=2.73p pd=15.04u ps=18.64u
XMdac4_sw bias_p trim4 dac4_c vss sg13_lv_nmos w=2u l=0.13u ng=1   $ drop under 10 mV
+ ad=0.68p as=0.68p pd=4.68u ps=4.68u

* trimmed unit, sources of both pumps
XMunit bias_p bias_p vdd vdd sg13_lv_pmos w=24u l=2u ng=6          $ 2 uA per 4u/2u finger at code 8
+ ad=4.56p as=5.76p pd=26.28u ps=34.88u

* enable and switch drivers
* With en low both pumps idle into their dump nodes instead of stopping, so the replica loops
* stay settled. Stopping the sources cost about 250 ns of wrong current after en rose.
XMen_inv_n enb en vss vss sg13_lv_nmos w=1u l=0.13u ng=1           $ static, minimum
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMen_inv_p enb en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1           $ static, minimum
+ ad=0.68p as=0.68p pd=4.68u ps=4.68u
* up_on_b = NAND(up, en)
XMup_on_b_n1 up_on_b up up_on_b_s vss sg13_lv_nmos w=4u l=0.13u ng=1 $ stacked pair, sized against the NOR
+ ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMup_on_b_n2 up_on_b_s en vss vss sg13_lv_nmos w=4u l=0.13u ng=1   $ same as the stacked device above
+ ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMup_on_b_p1 up_on_b up vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1     $ edge near 30 ps into the switch gates
+ ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMup_on_b_p2 up_on_b en vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1     $ same as the pull-up above
+ ad=1.36p as=1.36p pd=8.68u ps=8.68u
* dn_off = NAND(dn, en)
XMdn_off_n1 dn_off dn dn_off_s vss sg13_lv_nmos w=4u l=0.13u ng=1  $ stacked pair, sized against the NOR
+ ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMdn_off_n2 dn_off_s en vss vss sg13_lv_nmos w=4u l=0.13u ng=1     $ same as the stacked device above
+ ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMdn_off_p1 dn_off dn vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1       $ edge near 30 ps into the switch gates
+ ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMdn_off_p2 dn_off en vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1       $ same as the pull-up above
+ ad=1.36p as=1.36p pd=8.68u ps=8.68u
* dn_on = NOR(dnb, enb)
XMdn_on_p1 dn_on_s enb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2      $ stacked pair, sized against the NAND
+ ad=1.52p as=2.72p pd=8.76u ps=17.36u
XMdn_on_p2 dn_on dnb dn_on_s vdd sg13_lv_pmos w=8u l=0.13u ng=2    $ same as the stacked device above
+ ad=1.52p as=2.72p pd=8.76u ps=17.36u
XMdn_on_n1 dn_on dnb vss vss sg13_lv_nmos w=2u l=0.13u ng=1        $ edge near 30 ps into the switch gates
+ ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMdn_on_n2 dn_on enb vss vss sg13_lv_nmos w=2u l=0.13u ng=1        $ same as the pull-down above
+ ad=0.68p as=0.68p pd=4.68u ps=4.68u
* up_off_b = NOR(upb, enb)
XMup_off_b_p1 up_off_b_s enb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 $ stacked pair, sized against the NAND
+ ad=1.52p as=2.72p pd=8.76u ps=17.36u
XMup_off_b_p2 up_off_b upb up_off_b_s vdd sg13_lv_pmos w=8u l=0.13u ng=2 $ same as the stacked device above
+ ad=1.52p as=2.72p pd=8.76u ps=17.36u
XMup_off_b_n1 up_off_b upb vss vss sg13_lv_nmos w=2u l=0.13u ng=1  $ edge near 30 ps into the switch gates
+ ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMup_off_b_n2 up_off_b enb vss vss sg13_lv_nmos w=2u l=0.13u ng=1  $ same as the pull-down above
+ ad=0.68p as=0.68p pd=4.68u ps=4.68u

* integral pump, steered between vint and its dump node
XMint_src int_p bias_p vdd vdd sg13_lv_pmos w=24u l=2u ng=6        $ copy of the trimmed unit
+ ad=4.56p as=5.76p pd=26.28u ps=34.88u
XMint_up_out int_p up_on_b vint vdd sg13_lv_pmos w=4u l=0.13u ng=1 $ drop near 20 mV, scaled with the current
+ ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMint_up_dump int_p up_off_b int_dump vdd sg13_lv_pmos w=4u l=0.13u ng=1 $ twin of the output switch
+ ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMint_dn_out vint dn_on int_n vss sg13_lv_nmos w=2u l=0.13u ng=1   $ drop near 10 mV, scaled with the current
+ ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMint_dn_dump int_dump dn_off int_n vss sg13_lv_nmos w=2u l=0.13u ng=1 $ twin of the output switch
+ ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMint_sink int_n int_gate vss vss sg13_lv_nmos w=20u l=2u ng=5     $ 2u long, matches its replica to 1% sigma
+ ad=4.4p as=4.4p pd=26.2u ps=26.2u

* int replica at one unit, with switches held on
XMint_rep_src int_rep_p bias_p vdd vdd sg13_lv_pmos w=24u l=2u ng=6 $ one unit
+ ad=4.56p as=5.76p pd=26.28u ps=34.88u
XMint_rep_up int_rep_p vss int_rep vdd sg13_lv_pmos w=4u l=0.13u ng=1 $ same drop as the output switch
+ ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMint_rep_dn int_rep vdd int_rep_n vss sg13_lv_nmos w=2u l=0.13u ng=1 $ same drop as the output switch
+ ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMint_rep_sink int_rep_n int_gate vss vss sg13_lv_nmos w=20u l=2u ng=5 $ one unit
+ ad=4.4p as=4.4p pd=26.2u ps=26.2u

* int replica amplifier sets the sink gate so that the replica sits at vint
XMint_ra_tail int_ra_t bias_p vdd vdd sg13_lv_pmos w=4u l=2u ng=1  $ 2 uA at code 8, follows the trim
+ ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMint_ra_in_p int_ra_l int_rep int_ra_t int_ra_t sg13_lv_pmos w=16u l=1u ng=4 $ well tied to the source for headroom at 0.55 V
+ ad=3.04p as=4.24p pd=17.52u ps=26.12u
XMint_ra_in_m int_gate vint int_ra_t int_ra_t sg13_lv_pmos w=16u l=1u ng=4 $ matched pair
+ ad=3.04p as=4.24p pd=17.52u ps=26.12u
XMint_ra_load_d int_ra_l int_ra_l vss vss sg13_lv_nmos w=4u l=4u ng=2 $ long for a low offset
+ ad=0.76p as=1.36p pd=4.76u ps=9.36u
XMint_ra_load int_gate int_ra_l vss vss sg13_lv_nmos w=4u l=4u ng=2 $ matched load
+ ad=0.76p as=1.36p pd=4.76u ps=9.36u
XCint_comp int_gate int_rep cap_cmim w=18u l=18u           $ Miller, replica loop near 5 MHz

* int dump buffer holds the dump node at vint
XMint_db_tail int_db_t bias_p vdd vdd sg13_lv_pmos w=4u l=2u ng=1  $ 2 uA at code 8, follows the trim
+ ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMint_db_in_p int_db_l vint int_db_t int_db_t sg13_lv_pmos w=16u l=1u ng=4 $ well tied to the source for headroom at 0.55 V
+ ad=3.04p as=4.24p pd=17.52u ps=26.12u
XMint_db_in_m int_dump int_dump int_db_t int_db_t sg13_lv_pmos w=16u l=1u ng=4 $ matched pair
+ ad=3.04p as=4.24p pd=17.52u ps=26.12u
XMint_db_load_d int_db_l int_db_l vss vss sg13_lv_nmos w=4u l=4u ng=2 $ long for a low offset
+ ad=0.76p as=1.36p pd=4.76u ps=9.36u
XMint_db_load int_dump int_db_l vss vss sg13_lv_nmos w=4u l=4u ng=2 $ matched load
+ ad=0.76p as=1.36p pd=4.76u ps=9.36u
XCint_dump int_dump vss cap_cmim w=22u l=22u           $ dump droops about 30 mV in a 1 ns lone pulse

* proportional pump, steered between vprop and its dump node
XMprop_src prop_p bias_p vdd vdd sg13_lv_pmos w=192u l=2u ng=48    $ 8 times the trimmed unit
+ ad=36.48p as=37.68p pd=210.2u ps=218.8u
XMprop_up_out prop_p up_on_b vprop vdd sg13_lv_pmos w=32u l=0.13u ng=8 $ drop near 20 mV, scaled with the current
+ ad=6.08p as=7.28p pd=35.04u ps=43.64u
XMprop_up_dump prop_p up_off_b prop_dump vdd sg13_lv_pmos w=32u l=0.13u ng=8 $ twin of the output switch
+ ad=6.08p as=7.28p pd=35.04u ps=43.64u
XMprop_dn_out vprop dn_on prop_n vss sg13_lv_nmos w=16u l=0.13u ng=8 $ drop near 10 mV, scaled with the current
+ ad=3.04p as=3.64p pd=19.04u ps=23.64u
XMprop_dn_dump prop_dump dn_off prop_n vss sg13_lv_nmos w=16u l=0.13u ng=8 $ twin of the output switch
+ ad=3.04p as=3.64p pd=19.04u ps=23.64u
XMprop_sink prop_n prop_gate vss vss sg13_lv_nmos w=160u l=2u ng=40 $ 2u long, matches its replica to 1% sigma
+ ad=30.4p as=31.6p pd=175.2u ps=183.8u

* prop replica at one unit, with switches held on
XMprop_rep_src prop_rep_p bias_p vdd vdd sg13_lv_pmos w=24u l=2u ng=6 $ one unit
+ ad=4.56p as=5.76p pd=26.28u ps=34.88u
XMprop_rep_up prop_rep_p vss prop_rep vdd sg13_lv_pmos w=4u l=0.13u ng=1 $ same drop as the output switch
+ ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMprop_rep_dn prop_rep vdd prop_rep_n vss sg13_lv_nmos w=2u l=0.13u ng=1 $ same drop as the output switch
+ ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMprop_rep_sink prop_rep_n prop_gate vss vss sg13_lv_nmos w=20u l=2u ng=5 $ one unit
+ ad=4.4p as=4.4p pd=26.2u ps=26.2u

* prop replica amplifier sets the sink gate so that the replica sits at vprop
XMprop_ra_tail prop_ra_t bias_p vdd vdd sg13_lv_pmos w=4u l=2u ng=1 $ 2 uA at code 8, follows the trim
+ ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMprop_ra_in_p prop_ra_l prop_rep prop_ra_t prop_ra_t sg13_lv_pmos w=16u l=1u ng=4 $ well tied to the source for headroom at 0.55 V
+ ad=3.04p as=4.24p pd=17.52u ps=26.12u
XMprop_ra_in_m prop_gate vprop prop_ra_t prop_ra_t sg13_lv_pmos w=16u l=1u ng=4 $ matched pair
+ ad=3.04p as=4.24p pd=17.52u ps=26.12u
XMprop_ra_load_d prop_ra_l prop_ra_l vss vss sg13_lv_nmos w=4u l=4u ng=2 $ long for a low offset
+ ad=0.76p as=1.36p pd=4.76u ps=9.36u
XMprop_ra_load prop_gate prop_ra_l vss vss sg13_lv_nmos w=4u l=4u ng=2 $ matched load
+ ad=0.76p as=1.36p pd=4.76u ps=9.36u
XCprop_comp prop_gate prop_rep cap_cmim w=26u l=26u           $ Miller, replica loop near 5 MHz

* prop dump buffer holds the dump node at vprop
XMprop_db_tail prop_db_t bias_p vdd vdd sg13_lv_pmos w=32u l=2u ng=8 $ 16 uA at code 8, follows the trim
+ ad=6.08p as=7.28p pd=35.04u ps=43.64u
XMprop_db_in_p prop_db_l vprop prop_db_t prop_db_t sg13_lv_pmos w=16u l=1u ng=4 $ well tied to the source for headroom at 0.55 V
+ ad=3.04p as=4.24p pd=17.52u ps=26.12u
XMprop_db_in_m prop_dump prop_dump prop_db_t prop_db_t sg13_lv_pmos w=16u l=1u ng=4 $ matched pair
+ ad=3.04p as=4.24p pd=17.52u ps=26.12u
XMprop_db_load_d prop_db_l prop_db_l vss vss sg13_lv_nmos w=4u l=4u ng=2 $ long for a low offset
+ ad=0.76p as=1.36p pd=4.76u ps=9.36u
XMprop_db_load prop_dump prop_db_l vss vss sg13_lv_nmos w=4u l=4u ng=2 $ matched load
+ ad=0.76p as=1.36p pd=4.76u ps=9.36u
XCprop_dump prop_dump vss cap_cmim w=45u l=45u           $ dump droops about 30 mV in a 1 ns lone pulse

* bleed on vint while en is low
* Six reference fingers in series give about 0.25 uA / 6. A single 1u/11u device gave twice
* its W/L share, so the stack keeps the geometry of the reference fingers instead.
XMbleed1 bleed1 ref_mid vss vss sg13_lv_nmos w=1u l=2u ng=1        $ one reference finger
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMbleed2 bleed2 ref_mid bleed1 vss sg13_lv_nmos w=1u l=2u ng=1     $ one reference finger
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMbleed3 bleed3 ref_mid bleed2 vss sg13_lv_nmos w=1u l=2u ng=1     $ one reference finger
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMbleed4 bleed4 ref_mid bleed3 vss sg13_lv_nmos w=1u l=2u ng=1     $ one reference finger
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMbleed5 bleed5 ref_mid bleed4 vss sg13_lv_nmos w=1u l=2u ng=1     $ one reference finger
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMbleed6 bleed_d ref_mid bleed5 vss sg13_lv_nmos w=1u l=2u ng=1    $ one reference finger
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMbleed_sw vint enb bleed_d vss sg13_lv_nmos w=1u l=0.13u ng=1     $ minimum, carries 40 nA
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u

* wire load estimate
Cw_up_on_b up_on_b vss 4f
Cw_up_off_b up_off_b vss 4f
Cw_dn_on dn_on vss 4f
Cw_dn_off dn_off vss 4f
Cw_bias_p bias_p vss 8f
Cw_int_p int_p vss 1f
Cw_int_n int_n vss 1f
Cw_prop_p prop_p vss 2f
Cw_prop_n prop_n vss 2f
Cw_int_gate int_gate vss 2f
Cw_prop_gate prop_gate vss 3f
Cw_vint vint vss 5f
Cw_vprop vprop vss 5f
Cw_iref iref vss 3f
Cw_up up vss 2f
Cw_upb upb vss 2f
Cw_dn dn vss 2f
Cw_dnb dnb vss 2f
Cw_en en vss 3f
Cw_enb enb vss 2f
Cw_int_dump int_dump vss 2f
Cw_prop_dump prop_dump vss 3f
Cw_int_rep int_rep vss 1f
Cw_prop_rep prop_rep vss 1f
.ends
