Pump currents against their output voltage

* supplies
Vvdd vdd 0 {vdd}
Vvcc vcc 0 {vcc}

* logic levels through 1 kohm: pumps enabled, trim code 16, UP and DN set by the sweeps
Ven en_src 0 {vdd}
Ren en_src en 1k
Vtrim0 trim0_src 0 0
Rtrim0 trim0_src trim0 1k
Vtrim1 trim1_src 0 0
Rtrim1 trim1_src trim1 1k
Vtrim2 trim2_src 0 0
Rtrim2 trim2_src trim2 1k
Vtrim3 trim3_src 0 0
Rtrim3 trim3_src trim3 1k
Vtrim4 trim4_src 0 {vdd}
Rtrim4 trim4_src trim4 1k
Vup up_src 0 0
Rup up_src up 1k
Vupb upb_src 0 {vdd}
Rupb upb_src upb 1k
Vdn dn_src 0 0
Rdn dn_src dn 1k
Vdnb dnb_src 0 {vdd}
Rdnb dnb_src dnb 1k

* bias with the reference diodes of its other consumers
Vlow low 0 0
Xinv_bias bias_en low vdd 0 sg13g2_inv_1
Xbias bias_en iref_pump iref_vco iref_div iref_c2c iref_out vref vlo vhi vcc vdd 0 bias
XDvco iref_vco iref_vco 0 0 sg13_lv_nmos w=10u l=1u ng=2
XDdiv iref_div iref_div 0 0 sg13_lv_nmos w=4u l=0.26u ng=2
XDc2c iref_c2c iref_c2c 0 0 sg13_lv_nmos w=20u l=1u
XDout iref_out iref_out 0 0 sg13_lv_nmos w=12u l=0.3u ng=2

* pump with both outputs held at the swept voltage
Vvint vint 0 0.4
Eprop vprop_e 0 vint 0 1
Vvprop vprop vprop_e 0
Xpump up upb dn dnb en trim0 trim1 trim2 trim3 trim4 vint vprop vref iref_pump vdd 0 pump

.control
set num_threads=1

* sweep with UP asserted, current into each output
op
let high = v(vdd)
set high = $&high
alter vup dc = $high
alter vupb dc = 0
dc vvint 0.25 0.55 0.005
let int_up = i(vvint)
let prop_up = i(vvprop)
meas dc int_up_mid find int_up at=0.4
meas dc prop_up_mid find prop_up at=0.4
let int_up_dev = vecmax(abs(int_up / int_up_mid - 1)) * 100
let tail_mv = vecmin(v(vdd) - v(xpump.int_ra_t)) * 1e3
set tail_mv = $&tail_mv
let prop_up_dev = vecmax(abs(prop_up / prop_up_mid - 1)) * 100
let int_up_ua = int_up_mid * 1e6
let prop_up_ua = prop_up_mid * 1e6
set int_up_dev = $&int_up_dev
set prop_up_dev = $&prop_up_dev
set int_up_ua = $&int_up_ua
set prop_up_ua = $&prop_up_ua

* sweep with DN asserted, current out of each output
alter vup dc = 0
alter vupb dc = $high
alter vdn dc = $high
alter vdnb dc = 0
dc vvint 0.25 0.55 0.005
let int_dn = -i(vvint)
let prop_dn = -i(vvprop)
meas dc int_dn_mid find int_dn at=0.4
meas dc prop_dn_mid find prop_dn at=0.4
let int_dn_dev = vecmax(abs(int_dn / int_dn_mid - 1)) * 100
let prop_dn_dev = vecmax(abs(prop_dn / prop_dn_mid - 1)) * 100
let int_dn_ua = int_dn_mid * 1e6
let prop_dn_ua = prop_dn_mid * 1e6

echo "replica_tail_vsd_mv = $tail_mv"
echo "int_up_ua = $int_up_ua"
echo "int_up_dev_pct = $int_up_dev"
echo "prop_up_ua = $prop_up_ua"
echo "prop_up_dev_pct = $prop_up_dev"
echo "int_dn_ua = $&int_dn_ua"
echo "int_dn_dev_pct = $&int_dn_dev"
echo "prop_dn_ua = $&prop_dn_ua"
echo "prop_dn_dev_pct = $&prop_dn_dev"
.endc
.end
