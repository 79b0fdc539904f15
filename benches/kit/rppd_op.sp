Lone rppd of every geometry in the cells

* one rppd a geometry across vcc, each through its own meter
Vm0 vcc top0 0
XR0 top0 0 0 rppd w=0.5u l=13.2u
Vm1 vcc top1 0
XR1 top1 0 0 rppd w=0.5u l=19u
Vm2 vcc top2 0
XR2 top2 0 0 rppd w=0.5u l=29.5u
Vm3 vcc top3 0
XR3 top3 0 0 rppd w=0.5u l=32u
Vm4 vcc top4 0
XR4 top4 0 0 rppd w=0.5u l=39.7u
Vm5 vcc top5 0
XR5 top5 0 0 rppd w=0.5u l=44u
Vm6 vcc top6 0
XR6 top6 0 0 rppd w=0.5u l=45u
Vm7 vcc top7 0
XR7 top7 0 0 rppd w=0.5u l=76u
Vm8 vcc top8 0
XR8 top8 0 0 rppd w=0.5u l=97.3u
Vm9 vcc top9 0
XR9 top9 0 0 rppd w=1u l=103.5u
Vm10 vcc top10 0
XR10 top10 0 0 rppd w=1u l=2.4u
Vm11 vcc top11 0
XR11 top11 0 0 rppd w=1u l=39.37u
Vm12 vcc top12 0
XR12 top12 0 0 rppd w=1u l=4.2u
Vm13 vcc top13 0
XR13 top13 0 0 rppd w=1u l=63.4u
Vm14 vcc top14 0
XR14 top14 0 0 rppd w=1u l=7u
Vm15 vcc top15 0
XR15 top15 0 0 rppd w=2u l=18u
Vm16 vcc top16 0
XR16 top16 0 0 rppd w=2u l=20.62u
Vm17 vcc top17 0
XR17 top17 0 0 rppd w=2u l=27u
Vm18 vcc top18 0
XR18 top18 0 0 rppd w=2u l=3u
Vm19 vcc top19 0
XR19 top19 0 0 rppd w=2u l=4.6u
Vm20 vcc top20 0
XR20 top20 0 0 rppd w=2u l=5.2u
Vm21 vcc top21 0
XR21 top21 0 0 rppd w=4u l=6.2u
Vm22 vcc top22 0
XR22 top22 0 0 rppd w=4u l=6u
Vvcc vcc 0 {vcc}

.control
set num_threads=1

* sheet resistance of each at the operating point, and the spread
op
let sheets = unitvec(23)
let sheets[0] = v(vcc) / i(vm0) * 0.5 / 13.2
let sheets[1] = v(vcc) / i(vm1) * 0.5 / 19.0
let sheets[2] = v(vcc) / i(vm2) * 0.5 / 29.5
let sheets[3] = v(vcc) / i(vm3) * 0.5 / 32.0
let sheets[4] = v(vcc) / i(vm4) * 0.5 / 39.7
let sheets[5] = v(vcc) / i(vm5) * 0.5 / 44.0
let sheets[6] = v(vcc) / i(vm6) * 0.5 / 45.0
let sheets[7] = v(vcc) / i(vm7) * 0.5 / 76.0
let sheets[8] = v(vcc) / i(vm8) * 0.5 / 97.3
let sheets[9] = v(vcc) / i(vm9) * 1.0 / 103.5
let sheets[10] = v(vcc) / i(vm10) * 1.0 / 2.4
let sheets[11] = v(vcc) / i(vm11) * 1.0 / 39.37
let sheets[12] = v(vcc) / i(vm12) * 1.0 / 4.2
let sheets[13] = v(vcc) / i(vm13) * 1.0 / 63.4
let sheets[14] = v(vcc) / i(vm14) * 1.0 / 7.0
let sheets[15] = v(vcc) / i(vm15) * 2.0 / 18.0
let sheets[16] = v(vcc) / i(vm16) * 2.0 / 20.62
let sheets[17] = v(vcc) / i(vm17) * 2.0 / 27.0
let sheets[18] = v(vcc) / i(vm18) * 2.0 / 3.0
let sheets[19] = v(vcc) / i(vm19) * 2.0 / 4.6
let sheets[20] = v(vcc) / i(vm20) * 2.0 / 5.2
let sheets[21] = v(vcc) / i(vm21) * 4.0 / 6.2
let sheets[22] = v(vcc) / i(vm22) * 4.0 / 6.0
let sheet_min = vecmin(sheets)
let sheet_max = vecmax(sheets)
echo "rppd_sheet_min = $&sheet_min"
echo "rppd_sheet_max = $&sheet_max"

* sweep the supply over its window
dc vvcc 0 1.6 0.01
let last = length(v(vcc)) - 1
let sweep_ma = i(vm0)[last] * 1e3
echo "rppd_sweep_end_ma = $&sweep_ma"
.endc
.end
