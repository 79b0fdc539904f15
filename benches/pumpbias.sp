Pump currents, bleed and bias outputs over the control range

* supplies and test schedule
* From 5 us on, vint steps from 0.25 to 0.55 V in seven levels of 0.5 us, with DN asserted
* for 3.5 us and then UP for 3.5 us. Each trim code takes one DN and one UP staircase.
.param start=5u
Vvdd vdd 0 pwl(0 0 2u {vdd})
Vvcc vcc 0 pwl(0 0 2u {vcc})

* logic from kit inverters on vdd, through 1 kohm where the bench switches them
Vlow low 0 0
Xinv_bias bias_en low vdd 0 sg13g2_inv_1
Xinv_en en low vdd 0 sg13g2_inv_1
Vup up_src 0 pwl(0 {vdd} 20n 0 3.5u 0 3.52u {vdd} 7u {vdd}) td={start} r=0
Rup up_src up 1k
Eupb upb_src 0 vdd up_src 1
Rupb upb_src upb 1k
Edn dn_src 0 vdd up_src 1
Rdn dn_src dn 1k
Rdnb up_src dnb 1k

* trim code 8, then 0, then 31
Vtrim0 trim0_src 0 pwl(0 0 19u 0 19.02u {vdd})
Rtrim0 trim0_src trim0 1k
Vtrim1 trim1_src 0 pwl(0 0 19u 0 19.02u {vdd})
Rtrim1 trim1_src trim1 1k
Vtrim2 trim2_src 0 pwl(0 0 19u 0 19.02u {vdd})
Rtrim2 trim2_src trim2 1k
Vtrim3 trim3_src 0 pwl(0 0 2u {vdd} 12u {vdd} 12.02u 0 19u 0 19.02u {vdd})
Rtrim3 trim3_src trim3 1k
Vtrim4 trim4_src 0 pwl(0 0 19u 0 19.02u {vdd})
Rtrim4 trim4_src trim4 1k

Xbias bias_en iref_pump iref_vco iref_div iref_c2c iref_out vref vlo vhi vcc vdd 0 bias

* pump with both outputs held at the same voltage
Vvint vint 0 pwl(0 0.55 20n 0.25 0.5u 0.25 0.52u 0.30 1u 0.30 1.02u 0.35 1.5u 0.35 1.52u 0.40 2u 0.40
+ 2.02u 0.45 2.5u 0.45 2.52u 0.50 3u 0.50 3.02u 0.55 3.5u 0.55) td={start} r=0
Eprop vprop_e 0 vint 0 1
Vvprop vprop vprop_e 0
Vmpump iref_pump pump_iref 0
Xpump up upb dn dnb en trim0 trim1 trim2 trim3 trim4 vint vprop vref pump_iref vdd 0 pump

* second bias and pump with the pumps off and UP or DN asserted, for the bleed
Xbias_off bias_en off_pump off_vco off_div off_c2c off_out off_vref off_vlo off_vhi vcc vdd 0 bias
Evint_off vint_off_e 0 vint 0 1
Vvint_off vint_off vint_off_e 0
Xpump_off up upb dn dnb low trim0 trim1 trim2 trim3 trim4 vint_off off_vref off_vref off_pump vdd 0 pump
XDoff_vco off_vco off_vco 0 0 sg13_lv_nmos w=10u l=1u ng=2
+ ad=2.55p as=2.55p pd=16.02u ps=16.02u
XDoff_div off_div off_div 0 0 sg13_lv_nmos w=4u l=0.26u ng=2
+ ad=0.68p as=1.36p pd=4.68u ps=9.36u
XDoff_c2c off_c2c off_c2c 0 0 sg13_lv_nmos w=2u l=0.26u
+ ad=0.68p as=0.68p pd=4.68u ps=4.68u
XDoff_out off_out off_out 0 0 sg13_lv_nmos w=12u l=0.3u ng=2
+ ad=2.04p as=4.08p pd=12.68u ps=25.36u

* filter resistor with 10 mV across it, vint preset to vref
Vrtop rtop vref 10m
Xfilter fint rtop vref vlo vhi vdd low vdd 0 filter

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

* Gear integration, because trap keeps capacitor currents ringing after each step and stops
* at an npn13G2 of the bias with 'timestep too small'
.tran 10n 26u 0 10n
.option method=gear

.control
set num_threads=1
run
linearize i(vvint) i(vvprop) i(vvint_off) i(vmpump) i(vmvco) i(vmdiv) i(vmc2c) i(vmout) i(vrtop) v(vref) v(vlo) v(vhi)

* bias outputs at the end of the power-up
let at = 4.9e-6 / 10e-9
let vref_v = v(vref)[at]
let vlo_v = v(vlo)[at]
let vhi_v = v(vhi)[at]
let iref_pump_ua = i(vmpump)[at] * 1e6
let iref_vco_ua = i(vmvco)[at] * 1e6
let iref_div_ua = i(vmdiv)[at] * 1e6
let iref_c2c_ua = i(vmc2c)[at] * 1e6
let iref_out_ua = i(vmout)[at] * 1e6
let r_filter = -10e-3 / i(vrtop)[at]
echo "vref_v = $&vref_v"
echo "vlo_v = $&vlo_v"
echo "vhi_v = $&vhi_v"
echo "iref_pump_ua = $&iref_pump_ua"
echo "iref_vco_ua = $&iref_vco_ua"
echo "iref_div_ua = $&iref_div_ua"
echo "iref_c2c_ua = $&iref_c2c_ua"
echo "iref_out_ua = $&iref_out_ua"
echo "r_filter_ohm = $&r_filter"

* sample each level 10 ns before it ends
let bleed_min = 1
let bleed_max = 0
let segment = 0
foreach code 8 0 31
  let int_min = 1
  let int_max = 0
  let prop_min = 1
  let prop_max = 0
  let k_min = 100
  let k_max = 0
  let int_mismatch = 0
  let prop_mismatch = 0
  let level = 0
  while level < 7
    let dn_at = (5e-6 + 3.5e-6 * 2 * segment + 0.5e-6 * (level + 1) - 10e-9) / 10e-9
    let up_at = dn_at + 3.5e-6 / 10e-9
    let int_dn = -i(vvint)[dn_at]
    let prop_dn = -i(vvprop)[dn_at]
    let int_up = i(vvint)[up_at]
    let prop_up = i(vvprop)[up_at]
    let int_min = min(int_min, min(int_dn, int_up))
    let int_max = max(int_max, max(int_dn, int_up))
    let prop_min = min(prop_min, min(prop_dn, prop_up))
    let prop_max = max(prop_max, max(prop_dn, prop_up))
    let k_min = min(k_min, min(prop_dn / int_dn, prop_up / int_up))
    let k_max = max(k_max, max(prop_dn / int_dn, prop_up / int_up))
    let int_mismatch = max(int_mismatch, abs(int_up - int_dn) / (0.5 * (int_up + int_dn)))
    let prop_mismatch = max(prop_mismatch, abs(prop_up - prop_dn) / (0.5 * (prop_up + prop_dn)))
    if segment = 0
      let bleed_dn = -i(vvint_off)[dn_at]
      let bleed_up = -i(vvint_off)[up_at]
      let bleed_min = min(bleed_min, min(bleed_dn, bleed_up))
      let bleed_max = max(bleed_max, max(bleed_dn, bleed_up))
    end
    if level = 3
      let int_mid = 0.5 * (int_up + int_dn)
    end
    let level = level + 1
  end
  let int_min_ua = int_min * 1e6
  let int_max_ua = int_max * 1e6
  let prop_min_ua = prop_min * 1e6
  let prop_max_ua = prop_max * 1e6
  let int_mismatch_pct = int_mismatch * 100
  let prop_mismatch_pct = prop_mismatch * 100
  let int_mid_ua = int_mid * 1e6
  let ir_mv = int_mid * r_filter * 1e3
  echo "int_min_ua_$code = $&int_min_ua"
  echo "int_max_ua_$code = $&int_max_ua"
  echo "prop_min_ua_$code = $&prop_min_ua"
  echo "prop_max_ua_$code = $&prop_max_ua"
  echo "k_min_$code = $&k_min"
  echo "k_max_$code = $&k_max"
  echo "int_mismatch_pct_$code = $&int_mismatch_pct"
  echo "prop_mismatch_pct_$code = $&prop_mismatch_pct"
  echo "int_mid_ua_$code = $&int_mid_ua"
  echo "ir_mv_$code = $&ir_mv"
  let segment = segment + 1
end
let bleed_min_na = bleed_min * 1e9
let bleed_max_na = bleed_max * 1e9
echo "bleed_min_na = $&bleed_min_na"
echo "bleed_max_na = $&bleed_max_na"
.endc
.end
