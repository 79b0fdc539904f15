Bias off-delay after en falls

.param t_off=20n t_on=200n stop=260n

* supplies on, en low at t_off and back at t_on through a kit inverter
Vvdd vdd 0 {vdd}
Vvcc vcc 0 {vcc}
Vctl ctl 0 pwl(0 0 {t_off} 0 {t_off + 100p} {vdd} {t_on} {vdd} {t_on + 100p} 0)
Xinv_bias bias_en ctl vdd 0 sg13g2_inv_1

Xbias bias_en iref_pump iref_vco iref_div iref_c2c iref_out vref vlo vhi vcc vdd 0 bias

* diode load on every current output, each through a meter
Vmpump iref_pump load_pump 0
XDpump load_pump load_pump 0 0 sg13_lv_nmos w=2u l=1u
Vmvco iref_vco load_vco 0
XDvco load_vco load_vco 0 0 sg13_lv_nmos w=10u l=1u ng=2
Vmdiv iref_div load_div 0
XDdiv load_div load_div 0 0 sg13_lv_nmos w=4u l=0.26u ng=2
Vmc2c iref_c2c load_c2c 0
XDc2c load_c2c load_c2c 0 0 sg13_lv_nmos w=20u l=1u
Vmout iref_out load_out 0
XDout load_out load_out 0 0 sg13_lv_nmos w=12u l=0.3u ng=2

.tran 50p {stop} 0 200p
.csparam t_off={t_off} t_on={t_on} vdd_level={vdd}

.control
set num_threads=1
run

* failing values, kept if a measurement does not happen
let t_en_fall = 1
let t_pump = 0
let t_vco = 0
let t_div = 0
let t_c2c = 0
let t_out = 0
let t_en_on = 1

* on-state currents just before en falls
let t_before = t_off - 1e-9
meas tran i_pump find i(vmpump) at=$&t_before
meas tran i_vco find i(vmvco) at=$&t_before
meas tran i_div find i(vmdiv) at=$&t_before
meas tran i_c2c find i(vmc2c) at=$&t_before
meas tran i_out find i(vmout) at=$&t_before

* en at half vdd, then each output below 90% of its on-state current
let half = vdd_level / 2
meas tran t_en_fall when v(bias_en)=$&half fall=1
let p90 = 0.9 * i_pump
let v90 = 0.9 * i_vco
let d90 = 0.9 * i_div
let c90 = 0.9 * i_c2c
let o90 = 0.9 * i_out
meas tran t_pump when i(vmpump)=$&p90 fall=1 td=$&t_off
meas tran t_vco when i(vmvco)=$&v90 fall=1 td=$&t_off
meas tran t_div when i(vmdiv)=$&d90 fall=1 td=$&t_off
meas tran t_c2c when i(vmc2c)=$&c90 fall=1 td=$&t_off
meas tran t_out when i(vmout)=$&o90 fall=1 td=$&t_off
let first = min(min(min(t_pump, t_vco), min(t_div, t_c2c)), t_out)
let last = max(max(max(t_pump, t_vco), max(t_div, t_c2c)), t_out)
let bias_off_delay_ns = (first - t_en_fall) * 1e9
let bias_off_spread_ns = (last - first) * 1e9

* internal enable after en rises again
meas tran t_en_rise when v(bias_en)=$&half rise=1 td=$&t_off
meas tran t_en_on when v(xbias.en_on)=$&half rise=1 td=$&t_off
let bias_on_delay_ns = (t_en_on - t_en_rise) * 1e9

echo "bias_off_delay_ns = $&bias_off_delay_ns"
echo "bias_off_spread_ns = $&bias_off_spread_ns"
echo "bias_on_delay_ns = $&bias_on_delay_ns"
echo "iref_vco_on_ua = $&i_vco"
.endc
.end
