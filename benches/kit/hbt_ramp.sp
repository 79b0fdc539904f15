Lone npn13G2 through a supply ramp under trap

.param ramp=100n stop=600n

* supply and base drive from 0 V
Vvcc vcc 0 pwl(0 0 1n 0 {1n + ramp} {vcc})
Vbase base 0 pwl(0 0 1n 0 {1n + ramp} 1.0)

* diode at 100 uA
Rdiode vcc cdiode {(vcc - 0.85) / 100u}
Vmdiode cdiode ddiode 0
XQdiode ddiode ddiode 0 0 npn13G2 Nx=1 selft=0

* follower at 1.5 mA
Vmfollow vcc cfollow 0
XQfollow cfollow vcc efollow 0 npn13G2 Nx=1 selft=0
Rfollow efollow 0 {(vcc - 0.9) / 1.5m}

* common emitter at 1.5 mA
XQamp camp base eamp 0 npn13G2 Nx=1 selft=0
Vmamp eamp eamp_r 0
Ramp_e eamp_r 0 100
Ramp_c vcc camp 300

* saturated: base at vcc, a 3.5 kohm collector load and 50 uA out of the emitter
XQsat csat vcc esat 0 npn13G2 Nx=1 selft=0
Rsat vcc csat 3.5k
Gsat esat 0 vcc 0 {50u / vcc}

* Trap with the kit's defaults and the step of the ring start-up deck
.tran 5p {stop} 0 5p uic
.options method=trap

.control
set num_threads=1
run

* last time reached and the currents there
let last = length(time) - 1
let hbt_ramp_end_ns = time[last] * 1e9
let diode_ua = i(vmdiode)[last] * 1e6
let follow_ma = i(vmfollow)[last] * 1e3
let amp_ma = i(vmamp)[last] * 1e3
let sat_vce_v = v(csat)[last] - v(esat)[last]
echo "hbt_ramp_end_ns = $&hbt_ramp_end_ns"
echo "diode_ua = $&diode_ua"
echo "follow_ma = $&follow_ma"
echo "amp_ma = $&amp_ma"
echo "sat_vce_v = $&sat_vce_v"
.endc
.end
