Lone diode-connected npn13G2 at DC and from power-up

.param ramp=100n stop=2u

* bias diodes at 10 uA, one and eight emitters, substrate through meters
Idiode1 0 d1 dc 10u pwl(0 0 1n 0 {1n + ramp} 10u)
XQdiode1 d1 d1 0 sub1 npn13G2 Nx=1 selft=0
Vmsub1 sub1 0 0
Idiode8 0 d8 dc 10u pwl(0 0 1n 0 {1n + ramp} 10u)
XQdiode8 d8 d8 0 sub8 npn13G2 Nx=8 selft=0
Vmsub8 sub8 0 0

.control
set num_threads=1

* Newton from the plain start
op
let op_vbe1 = v(d1)
let op_vbe8 = v(d8)
let op_sub_na = max(abs(i(vmsub1)), abs(i(vmsub8))) * 1e9
set op_vbe1 = $&op_vbe1
set op_vbe8 = $&op_vbe8
set op_sub_na = $&op_sub_na

* transient from 0 V, the state that silicon reaches
tran 1n 2u 0 5n uic
let last = length(time) - 1
let tran_vbe1 = v(d1)[last]
let tran_vbe8 = v(d8)[last]
let op_tran_uv = max(abs($op_vbe1 - tran_vbe1), abs($op_vbe8 - tran_vbe8)) * 1e6
let dvbe_mv = ($op_vbe1 - $op_vbe8) * 1e3
echo "op_vbe1_v = $op_vbe1"
echo "dvbe_mv = $&dvbe_mv"
echo "op_sub_na = $op_sub_na"
echo "op_tran_uv = $&op_tran_uv"
.endc
.end
