Ring tail current against vint and vprop

* supplies, the ring's vcc through its own meter
Vvdd vdd 0 {vdd}
Vvcc vcc 0 {vcc}
Vmring vcc vcc_ring 0

* logic levels from kit inverters on vdd: bias on, band 0, preset to vref
Vlow low 0 0
Xinv_bias bias_en low vdd 0 sg13g2_inv_1
Xinv_band0 band0 vdd vdd 0 sg13g2_inv_1
Xinv_band1 band1 vdd vdd 0 sg13g2_inv_1
Xinv_band2 band2 vdd vdd 0 sg13g2_inv_1
Xinv_band3 band3 vdd vdd 0 sg13g2_inv_1
Xinv_preset0 preset0 low vdd 0 sg13g2_inv_1
Xinv_preset1 preset1 vdd vdd 0 sg13g2_inv_1

* bias with the reference diodes of its other consumers, and the ring
Xbias bias_en iref_pump iref_vco iref_div iref_c2c iref_out vref vlo vhi vcc vdd 0 bias
XDpump iref_pump iref_pump 0 0 sg13_lv_nmos w=2u l=1u
XDdiv iref_div iref_div 0 0 sg13_lv_nmos w=4u l=0.26u ng=2
XDc2c iref_c2c iref_c2c 0 0 sg13_lv_nmos w=20u l=1u
XDout iref_out iref_out 0 0 sg13_lv_nmos w=12u l=0.3u ng=2
Vvint vint 0 0.4
Vvprop vprop vref 0
Xvco vint vprop vref band0 band1 band2 band3 preset0 preset1 iref_vco tap_divp tap_divn tap_outp tap_outn
+ vcc_ring vdd 0 vco

.control
set num_threads=1

* The ring's whole vcc current is measured. Every tail that vint or vprop sets flows from vcc
* through the loads, and the fixed currents drop out of the slope, whether the tail is one
* Gm-set source or a fixed part beside a tuning part.
op
let vref_v = v(vref)
let off_lo = 0.24 - vref_v
let off_hi = 0.56 - vref_v
let at_lo = 0.25 - vref_v
let at_hi = 0.55 - vref_v
set vref_v = $&vref_v
set off_lo = $&off_lo
set off_hi = $&off_hi
set at_lo = $&at_lo
set at_hi = $&at_hi

* sweep vint with vprop at vref
dc vvint 0.24 0.56 0.002
let iring = i(vmring)
let gain = deriv(iring)
meas dc int_low find gain at=0.25
meas dc int_mid find gain at=$vref_v
meas dc int_high find gain at=0.55
meas dc iring_int_low find iring at=0.25
meas dc iring_int_mid find iring at=$vref_v
meas dc iring_int_high find iring at=0.55
let gm_int_low = int_low / int_mid
let source_mv = vecmin(v(vcc) - v(xvco.gs1b)) * 1e3
set source_mv = $&source_mv
let gm_int_high = int_high / int_mid
let gm_int_low_ua_per_v = int_low * 1e6
let gm_int_mid_ua_per_v = int_mid * 1e6
let gm_int_high_ua_per_v = int_high * 1e6
let ring_int_low_ma = iring_int_low * 1e3
let ring_int_mid_ma = iring_int_mid * 1e3
let ring_int_high_ma = iring_int_high * 1e3
set gm_int_low = $&gm_int_low
set gm_int_high = $&gm_int_high
set gm_int_low_ua_per_v = $&gm_int_low_ua_per_v
set gm_int_mid_ua_per_v = $&gm_int_mid_ua_per_v
set gm_int_high_ua_per_v = $&gm_int_high_ua_per_v
set ring_int_low_ma = $&ring_int_low_ma
set ring_int_mid_ma = $&ring_int_mid_ma
set ring_int_high_ma = $&ring_int_high_ma

* sweep vprop with vint at vref
alter vvint dc = $vref_v
dc vvprop $off_lo $off_hi 0.002
let iring = i(vmring)
let gain = deriv(iring)
meas dc prop_low find gain at=$at_lo
meas dc prop_mid find gain at=0
meas dc prop_high find gain at=$at_hi
let gm_prop_low = prop_low / prop_mid
let gm_prop_high = prop_high / prop_mid
let gm_prop_low_ua_per_v = prop_low * 1e6
let gm_prop_mid_ua_per_v = prop_mid * 1e6
let gm_prop_high_ua_per_v = prop_high * 1e6

echo "vref_v = $vref_v"
echo "gm_source_vsd_mv = $source_mv"
echo "gm_int_low = $gm_int_low"
echo "gm_int_high = $gm_int_high"
echo "gm_int_low_ua_per_v = $gm_int_low_ua_per_v"
echo "gm_int_mid_ua_per_v = $gm_int_mid_ua_per_v"
echo "gm_int_high_ua_per_v = $gm_int_high_ua_per_v"
echo "ring_int_low_ma = $ring_int_low_ma"
echo "ring_int_mid_ma = $ring_int_mid_ma"
echo "ring_int_high_ma = $ring_int_high_ma"
echo "gm_prop_low = $&gm_prop_low"
echo "gm_prop_high = $&gm_prop_high"
echo "gm_prop_low_ua_per_v = $&gm_prop_low_ua_per_v"
echo "gm_prop_mid_ua_per_v = $&gm_prop_mid_ua_per_v"
echo "gm_prop_high_ua_per_v = $&gm_prop_high_ua_per_v"
.endc
.end
