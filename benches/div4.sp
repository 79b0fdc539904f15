Divide-by-4, converter and div678 behind a ring tap at 3.2 GHz, 3.6 GHz and the top frequency

* The top lies above the highest frequency that the ring reaches at fast (band 0, vint 0.55 V and
* vprop at its upper limit, 7.84 GHz) with 8 % margin. The top clock stops after ntop cycles, once its measures are done,
* so the rest of the run takes longer steps. ntop grows with ftop to cover the windows from 6 ns.
.param f32 = 3.2e9
.param f36 = 3.6e9
.param ftop = 8.5e9
.param ntop = {max(200, ceil(ftop*6.5e-9) + 110)}

* ring node and tap buffer
* A ring stage copy (1.5 mA into 233 ohm, 350 mV) drives a copy of the vco tap buffer, so div4 sees the
* tap's 600 ohm and the buffer's own edges.
.subckt ringtap ckp ckn tapp tapn vcc vss
Iring vcc mring 100u
XMM mring mring vss vss sg13_lv_nmos w=10u l=0.5u ng=2
+ ad=2.55p as=2.55p pd=16.02u ps=16.02u
XMT ering mring vss vss sg13_lv_nmos w=150u l=0.5u ng=30
+ ad=26.35p as=26.35p pd=165.54u ps=165.54u
XQp ringn ckp ering vss npn13G2 Nx=1 selft=0
XQn ringp ckn ering vss npn13G2 Nx=1 selft=0
XRpa vcc ringp vss rppd w=2u l=3.6u
XRpb vcc ringp vss rppd w=2u l=3.6u
XRna vcc ringn vss rppd w=2u l=3.6u
XRnb vcc ringn vss rppd w=2u l=3.6u
Itap vcc mtap 100u
XMD mtap mtap vss vss sg13_lv_nmos w=10u l=1u ng=2
+ ad=2.55p as=2.55p pd=16.02u ps=16.02u
XMBD dtail mtap vss vss sg13_lv_nmos w=60u l=1u ng=12
+ ad=11.05p as=11.05p pd=69.42u ps=69.42u
XQdivp tapn ringp dtail vss npn13G2 Nx=1 selft=0
XQdivn tapp ringn dtail vss npn13G2 Nx=1 selft=0
XRdivp vcc tapp vss rppd w=2u l=4.6u
XRdivn vcc tapn vss rppd w=2u l=4.6u
Cw_ringp ringp vss 8f
Cw_ringn ringn vss 8f
Cw_tapp tapp vss 5f
Cw_tapn tapn vss 5f
.ends

* supplies
* The 3.2 GHz chain has its own sources to read its power. The counters power up after the operating
* point, because with the converter's mid-rail output on their gates it does not converge at slow.
Vcc vcc 0 {vcc}
Vdd vdd 0 {vdd}
Vcca vcca 0 {vcc}
Vcc2a vcc2a 0 {vcc}
Vdda vdda 0 {vdd}
Vddna vddna 0 pwl(0 0 0.1n 0 0.6n {vdd})
Vddn vddn 0 pwl(0 0 0.1n 0 0.6n {vdd})

* CML-level clocks
* Edges of a third of a period give the rounded shape of a ring node.
Vga ga 0 pulse({vcc-0.35} {vcc} 0 {1/(3*f32)} {1/(3*f32)} {1/(6*f32)} {1/f32})
Vgan gan 0 pulse({vcc} {vcc-0.35} 0 {1/(3*f32)} {1/(3*f32)} {1/(6*f32)} {1/f32})
Vgb gb 0 pulse({vcc-0.35} {vcc} 0 {1/(3*f36)} {1/(3*f36)} {1/(6*f36)} {1/f36})
Vgbn gbn 0 pulse({vcc} {vcc-0.35} 0 {1/(3*f36)} {1/(3*f36)} {1/(6*f36)} {1/f36})
Vgt gt 0 pulse({vcc-0.35} {vcc} 0 {1/(3*ftop)} {1/(3*ftop)} {1/(6*ftop)} {1/ftop} {ntop})
Vgtn gtn 0 pulse({vcc} {vcc-0.35} 0 {1/(3*ftop)} {1/(3*ftop)} {1/(6*ftop)} {1/ftop} {ntop})

* 3.2 GHz chain at ratio 0
Xta ga gan ina inan vcc 0 ringtap
Ira vcca irefa 100u
Irca vcc2a ireca 100u
Xd32 ina inan d32p d32n irefa vcca 0 div4
Xc32 d32p d32n c32 ireca vcc2a vdda 0 cml2cmos
Xn32 c32 0 0 fb32 chk32 vddna 0 div678
Cfb32 fb32 0 20f
Cchk32 chk32 0 10f

* 3.6 GHz chain at ratio 1
Xtb gb gbn inb inbn vcc 0 ringtap
Irb vcc irefb 100u
Ircb vcc irecb 100u
Xd36 inb inbn d36p d36n irefb vcc 0 div4
Xc36 d36p d36n c36 irecb vcc vdd 0 cml2cmos
Xn36 c36 vddn 0 fb36 chk36 vddn 0 div678
Cfb36 fb36 0 20f
Cchk36 chk36 0 10f

* top chain at ratio 2
Xtt gt gtn intp intn vcc 0 ringtap
Irt vcc ireft 100u
Irct vcc irect 100u
Xdtop intp intn dtopp dtopn ireft vcc 0 div4
Xctop dtopp dtopn ctop irect vcc vdd 0 cml2cmos
Xntop ctop 0 vddn fbtop chktop vddn 0 div678
Cfbtop fbtop 0 20f
Cchktop chktop 0 10f

* top frequency and clock stop for the control block
Vtop topghz 0 {ftop*1e-9}
Vtopstop topstop 0 {ntop/ftop*1e9}

.options method=trap
.tran 2p 33n 0 5p

.control
set num_threads=1
run

* preset every measure, since a failed one keeps its old value
set timings = ( ia1 ia2 ta1 ta2 ka1 ka2 fa1 fa2 ib1 ib2 tb1 tb2 kb1 kb2 kb3 fb1 fb2 it1 it2 tt1 tt2 kt1 kt2 ft1 ft2 ht1 ht2 )
foreach name $timings
  let $name = -1
end
let sa = -1
let st = -1
let pa = 0
let pc = 0
let pd = 0
let pn = 0

* take the differential clocks
let xa = v(ina) - v(inan)
let da = v(d32p) - v(d32n)
let xb = v(inb) - v(inbn)
let db = v(d36p) - v(d36n)
let xt = v(intp) - v(intn)
let dt = v(dtopp) - v(dtopn)

* time the 3.2 GHz chain after 8 ns: 64 input, 16 div4 and converter, and 2 fb periods
meas tran ia1 when xa=0 rise=1 td=8n
meas tran ia2 when xa=0 rise=65 td=8n
meas tran ta1 when da=0 rise=1 td=8n
meas tran ta2 when da=0 rise=17 td=8n
meas tran ka1 when v(c32)=0.6 rise=1 td=8n
meas tran ka2 when v(c32)=0.6 rise=17 td=8n
meas tran fa1 when v(fb32)=0.6 rise=1 td=8n
meas tran fa2 when v(fb32)=0.6 rise=3 td=8n
meas tran sa pp v(d32p) from=$&ta1 to=$&ta2
meas tran pa avg i(vcca) from=$&ta1 to=$&ta2
meas tran pc avg i(vcc2a) from=$&ta1 to=$&ta2
meas tran pd avg i(vdda) from=$&ta1 to=$&ta2
meas tran pn avg i(vddna) from=$&fa1 to=$&fa2

* time the 3.6 GHz chain after 8 ns, and the converter duty
meas tran ib1 when xb=0 rise=1 td=8n
meas tran ib2 when xb=0 rise=65 td=8n
meas tran tb1 when db=0 rise=1 td=8n
meas tran tb2 when db=0 rise=17 td=8n
meas tran kb1 when v(c36)=0.6 rise=1 td=8n
meas tran kb2 when v(c36)=0.6 rise=17 td=8n
meas tran kb3 when v(c36)=0.6 fall=1 td=$&kb1
meas tran fb1 when v(fb36)=0.6 rise=1 td=8n
meas tran fb2 when v(fb36)=0.6 rise=3 td=8n

* time the top chain after 6 ns over 96 input periods, and its check clock
meas tran it1 when xt=0 rise=1 td=6n
meas tran it2 when xt=0 rise=97 td=6n
meas tran tt1 when dt=0 rise=1 td=6n
meas tran tt2 when dt=0 rise=25 td=6n
meas tran kt1 when v(ctop)=0.6 rise=1 td=6n
meas tran kt2 when v(ctop)=0.6 rise=25 td=6n
meas tran ft1 when v(fbtop)=0.6 rise=1 td=6n
meas tran ft2 when v(fbtop)=0.6 rise=3 td=6n
meas tran ht1 when v(chktop)=0.6 rise=1 td=6n
meas tran ht2 when v(chktop)=0.6 rise=3 td=6n
meas tran st pp v(intp) from=$&it1 to=$&it2

* count the measures that did not happen
let missing = 0
foreach name $timings
  if $name < 0
    echo "div4: measure $name failed"
    let missing = missing + 1
  end
end
if sa < 0
  let missing = missing + 1
end
if st < 0
  let missing = missing + 1
end

* check that the top clock still ran at the end of its windows
let topend = 1e9 * max(it2, max(tt2, max(kt2, max(ft2, ht2))))
let stopns = v(topstop)[0]
if topend > stopns
  echo "div4: top windows end after the top clock stops"
  let missing = missing + 1
end

* print the ratios, or zeros when a measure failed
let div4_ratio_3g2 = 0
let div4_ratio_3g6 = 0
let div4_ratio_top = 0
let c2c_ratio_3g6 = 0
let div678_ratio_3g2 = 0
let div678_ratio_3g6 = 0
let div678_ratio_top = 0
let chk_ratio_top = 0
let c2c_duty_pct = 0
let div4_swing_mv = 0
let tap_swing_top_mv = 0
if missing = 0
  let div4_ratio_3g2 = 4 * (ta2 - ta1) / (ia2 - ia1)
  let div4_ratio_3g6 = 4 * (tb2 - tb1) / (ib2 - ib1)
  let div4_ratio_top = 4 * (tt2 - tt1) / (it2 - it1)
  let c2c_ratio_3g6 = 4 * (kb2 - kb1) / (ib2 - ib1)
  let div678_ratio_3g2 = 8 * (fa2 - fa1) / (ka2 - ka1)
  let div678_ratio_3g6 = 8 * (fb2 - fb1) / (kb2 - kb1)
  let div678_ratio_top = 12 * (ft2 - ft1) / (kt2 - kt1)
  let chk_ratio_top = 12 * (ht2 - ht1) / (kt2 - kt1)
  let c2c_duty_pct = 100 * 16 * (kb3 - kb1) / (kb2 - kb1)
  let div4_swing_mv = 1e3 * sa
  let tap_swing_top_mv = 1e3 * st
end
let top_ghz = v(topghz)[0]
let vccv = v(vcc)[0]
let vddv = v(vdd)[0]
let div4_power_mw = -1e3 * pa * vccv
let c2c_power_mw = -1e3 * (pc * vccv + pd * vddv)
let div678_power_mw = -1e3 * pn * vddv
echo "div4_missing = $&missing"
echo "top_ghz = $&top_ghz"
echo "div4_ratio_3g2 = $&div4_ratio_3g2"
echo "div4_ratio_3g6 = $&div4_ratio_3g6"
echo "div4_ratio_top = $&div4_ratio_top"
echo "c2c_ratio_3g6 = $&c2c_ratio_3g6"
echo "div678_ratio_3g2 = $&div678_ratio_3g2"
echo "div678_ratio_3g6 = $&div678_ratio_3g6"
echo "div678_ratio_top = $&div678_ratio_top"
echo "chk_ratio_top = $&chk_ratio_top"
echo "c2c_duty_pct = $&c2c_duty_pct"
echo "div4_swing_mv = $&div4_swing_mv"
echo "tap_swing_top_mv = $&tap_swing_top_mv"
echo "div4_power_mw = $&div4_power_mw"
echo "c2c_power_mw = $&c2c_power_mw"
echo "div678_power_mw = $&div678_power_mw"
rusage time
.endc
.end
