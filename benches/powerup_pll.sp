Whole PLL power-up through a supply ramp

.include $ROOT/analog/pll.spice
.param ramp=100n stop=400n

* supplies from 0 V
Vvdd vdd 0 pwl(0 0 1n 0 {1n + ramp} {vdd})
Vvcc vcc 0 pwl(0 0 1n 0 {1n + ramp} {vcc})
Vvcc_out vcc_out 0 pwl(0 0 1n 0 {1n + ramp} {vcc})

* reset levels from kit inverters on vdd: bias on, pumps off, vint preset to vref,
* gate closed and held, clip low, trim 8, band 4, ratio 32, reference held low
Vlow low 0 0
Xinv_ref ref vdd vdd 0 sg13g2_inv_1
Xinv_winclr winclr vdd vdd 0 sg13g2_inv_1
Xinv_clip clip vdd vdd 0 sg13g2_inv_1
Xinv_en en vdd vdd 0 sg13g2_inv_1
Xinv_bias bias_en low vdd 0 sg13g2_inv_1
Xinv_gate gate_en vdd vdd 0 sg13g2_inv_1
Xinv_hold gate_hold low vdd 0 sg13g2_inv_1
Xinv_preset0 preset0 low vdd 0 sg13g2_inv_1
Xinv_preset1 preset1 vdd vdd 0 sg13g2_inv_1
Xinv_trim0 trim0 vdd vdd 0 sg13g2_inv_1
Xinv_trim1 trim1 vdd vdd 0 sg13g2_inv_1
Xinv_trim2 trim2 vdd vdd 0 sg13g2_inv_1
Xinv_trim3 trim3 low vdd 0 sg13g2_inv_1
Xinv_trim4 trim4 vdd vdd 0 sg13g2_inv_1
Xinv_band0 band0 vdd vdd 0 sg13g2_inv_1
Xinv_band1 band1 vdd vdd 0 sg13g2_inv_1
Xinv_band2 band2 low vdd 0 sg13g2_inv_1
Xinv_band3 band3 vdd vdd 0 sg13g2_inv_1
Xinv_ratio0 ratio0 vdd vdd 0 sg13g2_inv_1
Xinv_ratio1 ratio1 low vdd 0 sg13g2_inv_1

Xpll ref clk_outp clk_outn fb chk win winclr clip en bias_en gate_en gate_hold preset0 preset1
+ trim0 trim1 trim2 trim3 trim4 band0 band1 band2 band3 ratio0 ratio1 vcc vcc_out vdd 0 pll
Cfabp clk_outp 0 100f
Cfabn clk_outn 0 100f

* Gear integration and a tight reltol, as in the bias power-up bench
.tran 5p {stop} 0 20p uic
.option method=gear reltol=1e-4

.control
set num_threads=1
run

* preset failing values, kept if a measurement fails
let fb_period = 0
let tap_swing = 0

* bias and preset at the end, ring swing and fb period
let last = length(time) - 1
let vref_v = v(xpll.vref)[last]
let vint_v = v(xpll.vint)[last]
meas tran tap_swing pp v(xpll.tap_divp) from=300n to=400n
meas tran fb_period trig v(fb) val=0.6 td=300n rise=1 targ v(fb) val=0.6 td=300n rise=2
let fb_period_ns = fb_period * 1e9
echo "vref_v = $&vref_v"
echo "vint_v = $&vint_v"
echo "tap_swing_v = $&tap_swing"
echo "fb_period_ns = $&fb_period_ns"
.endc
.end
