Divide-by-4, CML to CMOS converter and divide-by-8 at 3.2, 3.6 and 7 GHz

.param fa = 3.2e9
.param fb = 3.6e9
.param ft = 7e9

* supply the 3.2 GHz copy on its own sources to read its power
Vcc vcc 0 {vcc}
Vdd vdd 0 {vdd}
Vcca vcca 0 {vcc}
Vcc2a vcc2a 0 {vcc}
Vdda vdda 0 {vdd}

* drive 3.2 GHz from an npn CML stage like the ring tap
* It switches 1 mA into 264 ohm, about 260 mV per side with its high level at vcc.
Vga ga 0 pulse({vcc-0.3} {vcc} 0 30p 30p {0.5/fa-30p} {1/fa})
Vgab gab 0 pulse({vcc} {vcc-0.3} 0 30p 30p {0.5/fa-30p} {1/fa})
XRda1 vcc ina 0 rppd w=2u l=2u
XRda2 vcc inab 0 rppd w=2u l=2u
XQda1 inab ga ta 0 npn13G2 Nx=2
XQda2 ina gab ta 0 npn13G2 Nx=2
Ita ta 0 1m

* divide at 3.2 GHz into the converter and a divider clock load
Ira vcca irefa 100u
Irca vcc2a ireca 100u
Xd32 ina inab d32p d32n irefa vcca 0 div4
Xc32 d32p d32n c32 ireca vcc2a vdda 0 cml2cmos
Cla c32 0 10f
XMlna c32l c32 0 0 sg13_lv_nmos w=0.74u l=0.13u
XMlpa c32l c32 vdd vdd sg13_lv_pmos w=1.12u l=0.13u

* drive 3.6 GHz
Vgb gb 0 pulse({vcc-0.3} {vcc} 0 30p 30p {0.5/fb-30p} {1/fb})
Vgbb gbb 0 pulse({vcc} {vcc-0.3} 0 30p 30p {0.5/fb-30p} {1/fb})
XRdb1 vcc inb 0 rppd w=2u l=2u
XRdb2 vcc inbb 0 rppd w=2u l=2u
XQdb1 inbb gb tb 0 npn13G2 Nx=2
XQdb2 inb gbb tb 0 npn13G2 Nx=2
Itb tb 0 1m

* divide at 3.6 GHz
Irb vcc irefb 100u
Ircb vcc irecb 100u
Xd36 inb inbb d36p d36n irefb vcc 0 div4
Xc36 d36p d36n c36 irecb vcc vdd 0 cml2cmos
Clb c36 0 10f
XMlnb c36l c36 0 0 sg13_lv_nmos w=0.74u l=0.13u
XMlpb c36l c36 vdd vdd sg13_lv_pmos w=1.12u l=0.13u

* drive 7 GHz, above the ring's top at every corner
* Band 0 with vint at 0.55 V and vprop at 0.66 V reaches 6.6 GHz at fast, so 7 GHz leaves 6% margin.
* The clock stops after 150 cycles (21 ns), once its measures are done, so the rest of the run takes longer steps.
Vgt gt 0 pulse({vcc-0.3} {vcc} 0 30p 30p {0.5/ft-30p} {1/ft} 150)
Vgtb gtb 0 pulse({vcc} {vcc-0.3} 0 30p 30p {0.5/ft-30p} {1/ft} 150)
XRdt1 vcc ct 0 rppd w=2u l=2u
XRdt2 vcc ctb 0 rppd w=2u l=2u
XQdt1 ctb gt tt 0 npn13G2 Nx=2 selft=0
XQdt2 ct gtb tt 0 npn13G2 Nx=2 selft=0
Itt tt 0 1m

* divide at 7 GHz through the converter into the counter at ratio 2
Irt vcc ireft 100u
Irct vcc irect 100u
Xd70 ct ctb d70p d70n ireft vcc 0 div4
Xc70 d70p d70n c70 irect vcc vdd 0 cml2cmos
Vrt0 rt0 0 0
Vrt1 rt1 0 pwl(0 0 0.1n 0 0.6n {vdd})
Xn70 c70 rt0 rt1 fb70 chk70 vdd70 0 div678
Cfb70 fb70 0 20f
Cchk70 chk70 0 10f

* power the counter up after the operating point
* With the converter's mid-rail output on its gates the operating point does not converge at slow.
Vdd70 vdd70 0 pwl(0 0 0.1n 0 0.6n {vdd})

* take the differential outputs for the crossings
Eda d32 0 d32p d32n 1
Edb d36 0 d36p d36n 1
Edt d70 0 d70p d70n 1

.options method=trap
.tran 2p 40n 0 5p

.control
set num_threads=1
run

* preset failing values, since a failed measure leaves none
let ta1 = 0
let ta2 = 0
let tb1 = 0
let tb2 = 0
let tc1 = 0
let tc2 = 0
let tc3 = 0
let ia = 0
let ic = 0
let id = 0
let sa = 0
let tt1 = 0
let tt2 = 0
let tk1 = 0
let tk2 = 0
let tf1 = 0
let tf2 = 0

* time 24 output periods after 8 ns of start-up, and read swing and supply current
meas tran ta1 when v(d32)=0 rise=1 td=8n
meas tran ta2 when v(d32)=0 rise=25 td=8n
meas tran tb1 when v(d36)=0 rise=1 td=8n
meas tran tb2 when v(d36)=0 rise=25 td=8n
meas tran tc1 when v(c36)=0.6 rise=1 td=8n
meas tran tc2 when v(c36)=0.6 rise=25 td=8n
meas tran tc3 when v(c36)=0.6 fall=1 td=$&tc1
meas tran sa pp v(d32p) from=$&ta1 to=$&ta2
meas tran ia avg i(vcca) from=$&ta1 to=$&ta2
meas tran ic avg i(vcc2a) from=$&ta1 to=$&ta2
meas tran id avg i(vdda) from=$&ta1 to=$&ta2

* time the 7 GHz chain from 6 ns, over 24 converter and 2 counter periods
meas tran tt1 when v(d70)=0 rise=1 td=6n
meas tran tt2 when v(d70)=0 rise=25 td=6n
meas tran tk1 when v(c70)=0.6 rise=1 td=6n
meas tran tk2 when v(c70)=0.6 rise=25 td=6n
meas tran tf1 when v(fb70)=0.6 rise=1 td=6n
meas tran tf2 when v(fb70)=0.6 rise=3 td=6n

* print the ratios, duty, swing and power
let div4_ratio_3g2 = (ta2 - ta1) * 3.2e9 / 24
let div4_ratio_3g6 = (tb2 - tb1) * 3.6e9 / 24
let div4_ratio_top = (tt2 - tt1) * 7e9 / 24
let div678_ratio_top = 12 * (tf2 - tf1) / (tk2 - tk1)
let c2c_ratio_3g6 = (tc2 - tc1) * 3.6e9 / 24
let c2c_duty_pct = 100 * (tc3 - tc1) * 3.6e9 / 4
let div4_swing_mv = 1e3 * sa
let vccv = v(vcc)[0]
let vddv = v(vdd)[0]
let div4_power_mw = -1e3 * ia * vccv
let c2c_power_mw = -1e3 * (ic * vccv + id * vddv)
echo "div4_ratio_3g2 = $&div4_ratio_3g2"
echo "div4_ratio_3g6 = $&div4_ratio_3g6"
echo "div4_ratio_top = $&div4_ratio_top"
echo "div678_ratio_top = $&div678_ratio_top"
echo "c2c_ratio_3g6 = $&c2c_ratio_3g6"
echo "c2c_duty_pct = $&c2c_duty_pct"
echo "div4_swing_mv = $&div4_swing_mv"
echo "div4_power_mw = $&div4_power_mw"
echo "c2c_power_mw = $&c2c_power_mw"
rusage time
.endc
.end
