Ring bias filters through power-up and the end of the presets

.param ramp=100n lag=0 hold=4u settle=3u
.param open={ramp + abs(lag) + hold}
.param vdd_start={max(-lag, 0)}
.param vcc_start={max(lag, 0)}
.param stop={open + settle}

* supplies from 0 V
Vvdd vdd 0 pwl(0 0 {vdd_start + 1n} 0 {vdd_start + 1n + ramp} {vdd})
Vvcc vcc 0 pwl(0 0 {vcc_start + 1n} 0 {vcc_start + 1n + ramp} {vcc})

* reset levels from kit inverters on vdd, presets released once the bias has settled
Vlow low 0 0
Vrelease release 0 pwl(0 0 {open} 0 {open + 1n} {vdd})
Xinv_bias bias_en low vdd 0 sg13g2_inv_1
Xinv_preset0 preset0 release vdd 0 sg13g2_inv_1
Xinv_preset1 preset1 release vdd 0 sg13g2_inv_1
Xinv_band0 band0 vdd vdd 0 sg13g2_inv_1
Xinv_band1 band1 vdd vdd 0 sg13g2_inv_1
Xinv_band2 band2 vdd vdd 0 sg13g2_inv_1
Xinv_band3 band3 vdd vdd 0 sg13g2_inv_1

Xbias bias_en iref_pump iref_vco iref_div iref_c2c iref_out vref vlo vhi vcc vdd 0 bias
XDpump iref_pump iref_pump 0 0 sg13_lv_nmos w=2u l=1u
XDdiv iref_div iref_div 0 0 sg13_lv_nmos w=4u l=0.26u ng=2
XDc2c iref_c2c iref_c2c 0 0 sg13_lv_nmos w=20u l=1u
XDout iref_out iref_out 0 0 sg13_lv_nmos w=12u l=0.3u ng=2

* ring with vint and vprop held at vref, as the loop filter holds them in reset
* The ring starts balanced and stays so, which keeps the run short.
Xvco vref vref vref band0 band1 band2 band3 preset0 preset1 iref_vco tap_divp tap_divn tap_outp tap_outn vcc vdd 0 vco

.csparam open={open} stop={stop} vdd_level={vdd} vcc_level={vcc}
.tran 2n {stop} 0 10n uic

.control
set num_threads=1
run
let t_vdd = 1
let t_vcc = 1
let t_gflt = 1
let t_pflt = 1
let t_vreff = 1
let t_vswf = 1
let t_ampbiasf = 1

* values just before the presets fall
let t_before = open - 10e-9
meas tran gflt_v find v(xvco.gflt) at=$&t_before
meas tran pflt_v find v(xvco.pflt) at=$&t_before
meas tran vreff_v find v(xvco.vreff) at=$&t_before
meas tran vswf_v find v(xvco.vswf) at=$&t_before
meas tran ampbiasf_v find v(xvco.ampbiasf) at=$&t_before

* supplies within 1 %
let vdd_99 = 0.99 * vdd_level
let vcc_99 = 0.99 * vcc_level
meas tran t_vdd when v(vdd)=$&vdd_99 rise=1
meas tran t_vcc when v(vcc)=$&vcc_99 rise=1

* last time each filtered node leaves 0.5 % of its value at the end of the presets
let e_gflt = abs(v(xvco.gflt) / gflt_v - 1)
let e_pflt = abs(v(xvco.pflt) / pflt_v - 1)
let e_vreff = abs(v(xvco.vreff) / vreff_v - 1)
let e_vswf = abs(v(xvco.vswf) / vswf_v - 1)
let e_ampbiasf = abs(v(xvco.ampbiasf) / ampbiasf_v - 1)
meas tran t_gflt when e_gflt=0.005 cross=last to=$&t_before
meas tran t_pflt when e_pflt=0.005 cross=last to=$&t_before
meas tran t_vreff when e_vreff=0.005 cross=last to=$&t_before
meas tran t_vswf when e_vswf=0.005 cross=last to=$&t_before
meas tran t_ampbiasf when e_ampbiasf=0.005 cross=last to=$&t_before
let ready = max(t_vdd, t_vcc)
let worst = max(max(max(t_gflt, t_pflt), max(t_vreff, t_vswf)), t_ampbiasf)
let filter_settle_us = max(worst - ready, 0) * 1e6

* step of each filtered node once the presets have fallen
let t_after = stop - 10e-9
meas tran gflt_after find v(xvco.gflt) at=$&t_after
meas tran pflt_after find v(xvco.pflt) at=$&t_after
meas tran vreff_after find v(xvco.vreff) at=$&t_after
meas tran vswf_after find v(xvco.vswf) at=$&t_after
meas tran ampbiasf_after find v(xvco.ampbiasf) at=$&t_after
let gflt_step_mv = (gflt_after - gflt_v) * 1e3
let pflt_step_mv = (pflt_after - pflt_v) * 1e3
let vreff_step_mv = (vreff_after - vreff_v) * 1e3
let vswf_step_mv = (vswf_after - vswf_v) * 1e3
let ampbiasf_step_mv = (ampbiasf_after - ampbiasf_v) * 1e3

echo "filter_settle_us = $&filter_settle_us"
echo "gflt_step_mv = $&gflt_step_mv"
echo "pflt_step_mv = $&pflt_step_mv"
echo "vreff_step_mv = $&vreff_step_mv"
echo "vswf_step_mv = $&vswf_step_mv"
echo "ampbiasf_step_mv = $&ampbiasf_step_mv"
echo "gflt_v = $&gflt_v"
.endc
.end
