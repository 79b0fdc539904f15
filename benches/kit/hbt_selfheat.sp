Lone npn13G2 with self-heating

* supply, base bias and the ring tail
Vvcc vcc 0 {vcc}
Vbase base 0 {vcc - 0.1}
Rload vcc coll 233
Vmcoll coll coll_q 0
XQtail coll_q base etail 0 npn13G2 Nx=1 selft=1
Itail etail 0 1.5m

* bias diodes at 10 uA, one and eight emitters
Idiode1 0 d1 10u
XQdiode1 d1 d1 0 0 npn13G2 Nx=1 selft=1
Idiode8 0 d8 10u
XQdiode8 d8 d8 0 0 npn13G2 Nx=8 selft=1

.control
set num_threads=1

* operating point with the thermal node
op
let tail_ma = i(vmcoll) * 1e3
let tail_rise_k = v(xqtail.t)
let diode_dvbe_mv = (v(d1) - v(d8)) * 1e3
echo "tail_ma = $&tail_ma"
echo "tail_rise_k = $&tail_rise_k"
echo "diode_dvbe_mv = $&diode_dvbe_mv"
.endc
.end
