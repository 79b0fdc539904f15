Bias power-up through a supply ramp

.param ramp=5u lag=0 settle=15u
.param vdd_start={max(-lag, 0)}
.param vcc_start={max(lag, 0)}
.param stop={ramp + abs(lag) + settle}

* supplies from 0 V
Vvdd vdd 0 pwl(0 0 {vdd_start + 1n} 0 {vdd_start + 1n + ramp} {vdd})
Vvcc vcc 0 pwl(0 0 {vcc_start + 1n} 0 {vcc_start + 1n + ramp} {vcc})

* reset levels from kit inverters on vdd: bias on, pumps off, vint preset to vref, trim 8
Vlow low 0 0
Xinv_bias bias_en low vdd 0 sg13g2_inv_1
Xinv_preset0 preset0 low vdd 0 sg13g2_inv_1
Xinv_preset1 preset1 vdd vdd 0 sg13g2_inv_1
Xinv_trim0 trim0 vdd vdd 0 sg13g2_inv_1
Xinv_trim1 trim1 vdd vdd 0 sg13g2_inv_1
Xinv_trim2 trim2 vdd vdd 0 sg13g2_inv_1
Xinv_trim3 trim3 low vdd 0 sg13g2_inv_1
Xinv_trim4 trim4 vdd vdd 0 sg13g2_inv_1
Xinv_up up vdd vdd 0 sg13g2_inv_1
Xinv_upb upb low vdd 0 sg13g2_inv_1
Xinv_dn dn vdd vdd 0 sg13g2_inv_1
Xinv_dnb dnb low vdd 0 sg13g2_inv_1
Xinv_en en vdd vdd 0 sg13g2_inv_1

Xbias bias_en iref_pump iref_vco iref_div iref_c2c iref_out vref vlo vhi vcc vdd 0 bias

* pump and filter as in the loop, pumps off and vint preset to vref
Vmpump iref_pump pump_iref 0
Xpump up upb dn dnb en trim0 trim1 trim2 trim3 trim4 vint vprop vref pump_iref vdd 0 pump
Xfilter vint vprop vref vlo vhi preset0 preset1 vdd 0 filter

* reference diodes of the vcc consumers as drawn in their cells, and one device
* for the gates that each cell mirrors from it
Vmvco iref_vco vco_ref 0
XDvco vco_ref vco_ref 0 0 sg13_lv_nmos w=10u l=1u ng=2
+ ad=2.55p as=2.55p pd=16.02u ps=16.02u
XGvco 0 vco_ref 0 0 sg13_lv_nmos w=142u l=1u ng=28
Vmdiv iref_div div_ref 0
XDdiv div_ref div_ref 0 0 sg13_lv_nmos w=4u l=0.26u ng=2
+ ad=0.68p as=1.36p pd=4.68u ps=9.36u
XGdiv 0 div_ref 0 0 sg13_lv_nmos w=104u l=0.26u ng=52
Vmc2c iref_c2c c2c_ref 0
XDc2c c2c_ref c2c_ref 0 0 sg13_lv_nmos w=2u l=0.26u
+ ad=0.68p as=0.68p pd=4.68u ps=4.68u
XGc2c 0 c2c_ref 0 0 sg13_lv_nmos w=4u l=0.26u ng=2
Vmout iref_out out_ref 0
XDout out_ref out_ref 0 0 sg13_lv_nmos w=12u l=0.3u ng=2
+ ad=2.04p as=4.08p pd=12.68u ps=25.36u
XGout 0 out_ref 0 0 sg13_lv_nmos w=390u l=0.3u ng=65

* Gear integration, because trap leaves the measured mirror currents ringing after a 100 ns ramp
* (15 us of apparent settling at fast with vdd 2 us late), and a tight reltol, because the default
* stopped a 1 us ramp at ff with wcs passives at an npn13G2 of the bias
.tran 2n {stop} 0 20n uic
.option method=gear reltol=1e-4

.control
set num_threads=1
run

* preset failing values, kept if a measurement fails
let t_vdd = 1
let t_vcc = 1
let t_vref = 1
let t_vlo = 1
let t_vhi = 1
let t_pump = 1
let t_vco = 1
let t_div = 1
let t_c2c = 1
let t_out = 1

* final values
let last = length(time) - 1
let vdd_end = v(vdd)[last]
let vcc_end = v(vcc)[last]
let vref_v = v(vref)[last]
let vlo_v = v(vlo)[last]
let vhi_v = v(vhi)[last]
let iref_pump_ua = i(vmpump)[last] * 1e6
let iref_vco_ua = i(vmvco)[last] * 1e6
let iref_div_ua = i(vmdiv)[last] * 1e6
let iref_c2c_ua = i(vmc2c)[last] * 1e6
let iref_out_ua = i(vmout)[last] * 1e6

* supplies within 1 %
let vdd_99 = 0.99 * vdd_end
let vcc_99 = 0.99 * vcc_end
meas tran t_vdd when v(vdd)=$&vdd_99 rise=1
meas tran t_vcc when v(vcc)=$&vcc_99 rise=1

* last time each output leaves its 1 % band
let e_vref = abs(v(vref) / vref_v - 1)
let e_vlo = abs(v(vlo) / vlo_v - 1)
let e_vhi = abs(v(vhi) / vhi_v - 1)
let e_pump = abs(i(vmpump) * 1e6 / iref_pump_ua - 1)
let e_vco = abs(i(vmvco) * 1e6 / iref_vco_ua - 1)
let e_div = abs(i(vmdiv) * 1e6 / iref_div_ua - 1)
let e_c2c = abs(i(vmc2c) * 1e6 / iref_c2c_ua - 1)
let e_out = abs(i(vmout) * 1e6 / iref_out_ua - 1)
meas tran t_vref when e_vref=0.01 cross=last
meas tran t_vlo when e_vlo=0.01 cross=last
meas tran t_vhi when e_vhi=0.01 cross=last
meas tran t_pump when e_pump=0.01 cross=last
meas tran t_vco when e_vco=0.01 cross=last
meas tran t_div when e_div=0.01 cross=last
meas tran t_c2c when e_c2c=0.01 cross=last
meas tran t_out when e_out=0.01 cross=last

* settling after both supplies are up
let ready = max(t_vdd, t_vcc)
let worst = max(max(max(t_vref, t_vlo), max(t_vhi, t_pump)), max(max(t_vco, t_div), max(t_c2c, t_out)))
let powerup_settle_us = max(worst - ready, 0) * 1e6

* drift over the last 2 us
let vref_early = 0
let pump_early = 0
let vco_early = 0
let t_early = time[last] - 2e-6
meas tran vref_early find v(vref) at=$&t_early
meas tran pump_early find i(vmpump) at=$&t_early
meas tran vco_early find i(vmvco) at=$&t_early
let drift_vref = abs(vref_early / vref_v - 1)
let drift_pump = abs(pump_early * 1e6 / iref_pump_ua - 1)
let drift_vco = abs(vco_early * 1e6 / iref_vco_ua - 1)
let powerup_drift_pct = max(max(drift_vref, drift_pump), drift_vco) * 100

echo "powerup_settle_us = $&powerup_settle_us"
echo "powerup_drift_pct = $&powerup_drift_pct"
echo "vref_v = $&vref_v"
echo "vlo_v = $&vlo_v"
echo "vhi_v = $&vhi_v"
echo "iref_pump_ua = $&iref_pump_ua"
echo "iref_vco_ua = $&iref_vco_ua"
echo "iref_div_ua = $&iref_div_ua"
echo "iref_c2c_ua = $&iref_c2c_ua"
echo "iref_out_ua = $&iref_out_ua"
.endc
.end
