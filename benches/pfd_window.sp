PFD window flag and UP/DN overlap
* Five PFDs see fb aligned with ref, 1 ns late, 1 ns early, 50 ps late and 50 ps early. 50 ps is the
* largest phase error that the lock row allows. Kit inverters give the inputs real edges, one driver
* a pin, so the offsets reach the PFDs unskewed.

.param period=10n edge=50p small=50p

* ramp the supply, because the operating point of five PFDs does not converge at slow_cold
Vdd vdd 0 pwl(0 0 0.5n {vdd})

* reference and feedback clocks, inverted by the drivers
Vref refsrc 0 pulse({vdd} 0 2n {edge} {edge} {period/2-edge} {period})
Vfbzero fbzerosrc 0 pulse({vdd} 0 2n {edge} {edge} {period/2-edge} {period})
Vfblate fblatesrc 0 pulse({vdd} 0 3n {edge} {edge} {period/2-edge} {period})
Vfbearly fbearlysrc 0 pulse({vdd} 0 1n {edge} {edge} {period/2-edge} {period})
Vfbslate fbslatesrc 0 pulse({vdd} 0 {2e-9+small} {edge} {edge} {period/2-edge} {period})
Vfbsearly fbsearlysrc 0 pulse({vdd} 0 {2e-9-small} {edge} {edge} {period/2-edge} {period})
Xdrvrefzero refzero refsrc vdd 0 sg13g2_inv_1
Xdrvreflead reflead refsrc vdd 0 sg13g2_inv_1
Xdrvreflag reflag refsrc vdd 0 sg13g2_inv_1
Xdrvrefslead refslead refsrc vdd 0 sg13g2_inv_1
Xdrvrefslag refslag refsrc vdd 0 sg13g2_inv_1
Xdrvzero fbzero fbzerosrc vdd 0 sg13g2_inv_1
Xdrvlate fblate fblatesrc vdd 0 sg13g2_inv_1
Xdrvearly fbearly fbearlysrc vdd 0 sg13g2_inv_1
Xdrvslate fbslate fbslatesrc vdd 0 sg13g2_inv_1
Xdrvsearly fbsearly fbsearlysrc vdd 0 sg13g2_inv_1

* flag clear over the first two cycles
Vclr winclr 0 pwl(0 {vdd} 25n {vdd} 25.05n 0)

* devices under test
Xzero refzero fbzero winclr upzero upbzero dnzero dnbzero winzero vdd 0 pfd
Xlead reflead fblate winclr uplead upblead dnlead dnblead winlead vdd 0 pfd
Xlag reflag fbearly winclr uplag upblag dnlag dnblag winlag vdd 0 pfd
Xslead refslead fbslate winclr upslead upbslead dnslead dnbslead winslead vdd 0 pfd
Xslag refslag fbsearly winclr upslag upbslag dnslag dnbslag winslag vdd 0 pfd

* pump switch gates
Cupzero upzero 0 20f
Cupbzero upbzero 0 20f
Cdnzero dnzero 0 20f
Cdnbzero dnbzero 0 20f
Cuplead uplead 0 20f
Cupblead upblead 0 20f
Cdnlead dnlead 0 20f
Cdnblead dnblead 0 20f
Cuplag uplag 0 20f
Cupblag upblag 0 20f
Cdnlag dnlag 0 20f
Cdnblag dnblag 0 20f
Cupslead upslead 0 20f
Cupbslead upbslead 0 20f
Cdnslead dnslead 0 20f
Cdnbslead dnbslead 0 20f
Cupslag upslag 0 20f
Cupbslag upbslag 0 20f
Cdnslag dnslag 0 20f
Cdnbslag dnbslag 0 20f
Cwinzero winzero 0 5f
Cwinlead winlead 0 5f
Cwinlag winlag 0 5f
Cwinslead winslead 0 5f
Cwinslag winslag 0 5f

.tran 20p 70n
.control
set num_threads=1
option method=trap
run

* preset failing values, kept if a measurement fails
let supply = 0
let wz = -1
let wl = -1
let wg = -1
let wsl = -1
let wsg = -1
let slref = 0
let slfb = 0
let sgref = 0
let sgfb = 0
let uprise = 0
let dnrise = 0
let upfall = 0
let dnfall = 0

* flags after four cycles without a clear
meas tran supply find v(vdd) at=69n
meas tran wz find v(winzero) at=69n
meas tran wl find v(winlead) at=69n
meas tran wg find v(winlag) at=69n
meas tran wsl find v(winslead) at=69n
meas tran wsg find v(winslag) at=69n

* small offsets as they reach the PFD pins
meas tran slref when v(refslead)=0.6 rise=1 td=61n
meas tran slfb when v(fbslate)=0.6 rise=1 td=61n
meas tran sgref when v(refslag)=0.6 rise=1 td=61n
meas tran sgfb when v(fbsearly)=0.6 rise=1 td=61n

* overlap in the last cycle at zero phase error
meas tran uprise when v(upzero)=0.6 rise=1 td=61n
meas tran dnrise when v(dnzero)=0.6 rise=1 td=61n
meas tran upfall when v(upzero)=0.6 fall=1 td=61n
meas tran dnfall when v(dnzero)=0.6 fall=1 td=61n

let win_zero = wz / supply
let win_lead = wl / supply
let win_lag = wg / supply
let win_small_lead = wsl / supply
let win_small_lag = wsg / supply
let small_lead_ps = (slfb - slref) * 1e12
let small_lag_ps = (sgref - sgfb) * 1e12
let overlap_ns = (min(upfall, dnfall) - max(uprise, dnrise)) * 1e9
echo "win_zero = $&win_zero"
echo "win_lead = $&win_lead"
echo "win_lag = $&win_lag"
echo "win_small_lead = $&win_small_lead"
echo "win_small_lag = $&win_small_lag"
echo "small_lead_ps = $&small_lead_ps"
echo "small_lag_ps = $&small_lag_ps"
echo "overlap_ns = $&overlap_ns"
.endc
.end
