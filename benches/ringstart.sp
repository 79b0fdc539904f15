Ring start-up under trap through a supply ramp

.param ramp=100n stop=2u

* supplies from 0 V, the ring's vcc through its own meter
Vvdd vdd 0 pwl(0 0 1n 0 {1n + ramp} {vdd})
Vvcc vcc 0 pwl(0 0 1n 0 {1n + ramp} {vcc})
Vmring vcc vcc_ring 0

* reset levels from kit inverters on vdd: bias on, gate open and not held, band 0, preset to vref
Vlow low 0 0
Xinv_bias bias_en low vdd 0 sg13g2_inv_1
Xinv_gate gate_en low vdd 0 sg13g2_inv_1
Xinv_hold gate_hold vdd vdd 0 sg13g2_inv_1
Xinv_band0 band0 vdd vdd 0 sg13g2_inv_1
Xinv_band1 band1 vdd vdd 0 sg13g2_inv_1
Xinv_band2 band2 vdd vdd 0 sg13g2_inv_1
Xinv_band3 band3 vdd vdd 0 sg13g2_inv_1
Xinv_preset0 preset0 low vdd 0 sg13g2_inv_1
Xinv_preset1 preset1 vdd vdd 0 sg13g2_inv_1

* bias, ring, div4 and outbuf as in the ring bench, vint at the bottom of its window
Xbias bias_en iref_pump iref_vco iref_div iref_c2c iref_out vref vlo vhi vcc vdd 0 bias
XDpump iref_pump iref_pump 0 0 sg13_lv_nmos w=2u l=1u
XDc2c iref_c2c iref_c2c 0 0 sg13_lv_nmos w=20u l=1u
Vvint vint 0 0.25
Vvprop vprop vref 0
Vmiref iref_vco iref_ring 0
Xvco vint vprop vref band0 band1 band2 band3 preset0 preset1 iref_ring tap_divp tap_divn tap_outp tap_outn
+ vcc_ring vdd 0 vco
Xdiv4 tap_divp tap_divn div4p div4n iref_div vcc 0 div4
Xout tap_outp tap_outn gate_en gate_hold outp outn iref_out vcc vdd 0 outbuf
Cfabp outp 0 100f
Cfabn outn 0 100f

* Trap with the kit's defaults and no aid, because silicon starts from 0 V through this ramp.
* The 7 ps maximum step is the bench's own. Before the ring runs, the div4 oscillates by itself on
* its balanced input, near 17 GHz at ff, -40 C with wcs passives, where a 10 ps step stops at
* 175 ns. With 50 ps trap stops near 160 ns already at typical.
* The run lasts 2 us, the logic's reset, because the ring starts only once its filtered bias has
* come up through the preset bypass: 0.88 to 1.35 us after the supplies at typical, slow and fast,
* and 1.57 us at slow_cold (a 3 us run of this deck, schematic).
.tran 7p {stop} 0 7p uic
.options method=trap

.control
set num_threads=1
run

* preset failing values, kept if a measurement fails
let ring_ghz = 0
let swing = 0
let ring_cycles_t = 1
let t_start = 1

* last time reached
let last = length(time) - 1
let t_end = time[last]
let ringstart_end_ns = t_end * 1e9

* ring over the last 5 ns, and its first swing above 0.1 V
let tap = v(tap_divp) - v(tap_divn)
let t_from = t_end - 5e-9
meas tran swing pp tap from=$&t_from to=$&t_end
let tap_swing_v = swing
meas tran ring_cycles_t trig tap val=0 td=$&t_from rise=1 targ tap val=0 td=$&t_from rise=6
let ring_ghz = 5 / ring_cycles_t / 1e9
meas tran t_start when tap=0.1 rise=1
let ring_start_ns = t_start * 1e9

* ring supply and reference current over the last 5 ns, and 100 ns before
let t_early = t_end - 100e-9
let t_early_from = t_early - 5e-9
meas tran iref_end avg i(vmiref) from=$&t_from to=$&t_end
meas tran iring_end avg i(vmring) from=$&t_from to=$&t_end
meas tran iring_early avg i(vmring) from=$&t_early_from to=$&t_early
let iref_vco_ua = iref_end * 1e6
let ring_ma = iring_end * 1e3
let ring_drift_pct = abs(iring_early / iring_end - 1) * 100

echo "ringstart_end_ns = $&ringstart_end_ns"
echo "ring_start_ns = $&ring_start_ns"
echo "ring_ghz = $&ring_ghz"
echo "tap_swing_v = $&tap_swing_v"
echo "iref_vco_ua = $&iref_vco_ua"
echo "ring_ma = $&ring_ma"
echo "ring_drift_pct = $&ring_drift_pct"
.endc
.end
