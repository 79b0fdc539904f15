PFD window flag and UP/DN overlap
* Five PFDs with clip low see fb aligned with ref, 1 ns late, 1 ns early, 50 ps late and 50 ps early.
* 50 ps is the largest phase error that the lock row allows. Five more with clip high see a reference
* runt, fb 3 ns late, fb 3 ns early, and the two 50 ps errors. Kit inverters give the inputs real
* edges, one driver a pin, so the offsets reach the PFDs unskewed.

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
Vfblone fblonesrc 0 pulse({vdd} 0 5n {edge} {edge} {period/2-edge} {period})
Vfbllead fbllsrc 0 pulse({vdd} 0 9n {edge} {edge} {period/2-edge} {period})

* reference runt 1 ns wide, 7 ns after every reference edge, added by a NAND driver
Vrunt runtsrc 0 pulse({vdd} 0 9n {edge} {edge} {1n-edge} {period})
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
Xdrvrefrunt refrunt refsrc runtsrc vdd 0 sg13g2_nand2_1
Xdrvrefclead refclead refsrc vdd 0 sg13g2_inv_1
Xdrvrefclag refclag refsrc vdd 0 sg13g2_inv_1
Xdrvrefcslead refcslead refsrc vdd 0 sg13g2_inv_1
Xdrvrefcslag refcslag refsrc vdd 0 sg13g2_inv_1
Xdrvrunt fbrunt fbzerosrc vdd 0 sg13g2_inv_1
Xdrvclate fbclate fblonesrc vdd 0 sg13g2_inv_1
Xdrvcearly fbcearly fbllsrc vdd 0 sg13g2_inv_1
Xdrvcslate fbcslate fbslatesrc vdd 0 sg13g2_inv_1
Xdrvcsearly fbcsearly fbsearlysrc vdd 0 sg13g2_inv_1

* flag clear over the first two cycles
Vclr winclr 0 pwl(0 {vdd} 25n {vdd} 25.05n 0)

* devices under test, clip low
Xzero refzero fbzero winclr 0 upzero upbzero dnzero dnbzero winzero vdd 0 pfd
Xlead reflead fblate winclr 0 uplead upblead dnlead dnblead winlead vdd 0 pfd
Xlag reflag fbearly winclr 0 uplag upblag dnlag dnblag winlag vdd 0 pfd
Xslead refslead fbslate winclr 0 upslead upbslead dnslead dnbslead winslead vdd 0 pfd
Xslag refslag fbsearly winclr 0 upslag upbslag dnslag dnbslag winslag vdd 0 pfd

* devices under test, clip high
Xrunt refrunt fbrunt winclr vdd uprunt upbrunt dnrunt dnbrunt winrunt vdd 0 pfd
Xclead refclead fbclate winclr vdd upclead upbclead dnclead dnbclead winclead vdd 0 pfd
Xclag refclag fbcearly winclr vdd upclag upbclag dnclag dnbclag winclag vdd 0 pfd
Xcslead refcslead fbcslate winclr vdd upcslead upbcslead dncslead dnbcslead wincslead vdd 0 pfd
Xcslag refcslag fbcsearly winclr vdd upcslag upbcslag dncslag dnbcslag wincslag vdd 0 pfd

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
Cuprunt uprunt 0 20f
Cupbrunt upbrunt 0 20f
Cdnrunt dnrunt 0 20f
Cdnbrunt dnbrunt 0 20f
Cupclead upclead 0 20f
Cupbclead upbclead 0 20f
Cdnclead dnclead 0 20f
Cdnbclead dnbclead 0 20f
Cupclag upclag 0 20f
Cupbclag upbclag 0 20f
Cdnclag dnclag 0 20f
Cdnbclag dnbclag 0 20f
Cupcslead upcslead 0 20f
Cupbcslead upbcslead 0 20f
Cdncslead dncslead 0 20f
Cdnbcslead dnbcslead 0 20f
Cupcslag upcslag 0 20f
Cupbcslag upbcslag 0 20f
Cdncslag dncslag 0 20f
Cdnbcslag dnbcslag 0 20f
Cwinzero winzero 0 5f
Cwinlead winlead 0 5f
Cwinlag winlag 0 5f
Cwinslead winslead 0 5f
Cwinslag winslag 0 5f
Cwinrunt winrunt 0 5f
Cwinclead winclead 0 5f
Cwinclag winclag 0 5f
Cwincslead wincslead 0 5f
Cwincslag wincslag 0 5f

.tran 20p 75n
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

* Clip high: a missing rise reads 0 and a missing fall 1 s (2 s with clip high at 50 ps), so a failed
* measurement fails the rows.
* The other pump's next rise bounds a lone pulse. The run goes on to 75 ns for the UP edge that
* bounds the last lone DN.
let half = supply / 2
let runtuprise = 0
let runtupfall = 1
let runtdnrise = 1
let cleadrefrise = 0
let cleadreffall = 1
let cleadrefother = 1
let cleadfbrise = 0
let cleadfbfall = 1
let cleadfbother = 1
let clagfbrise = 0
let clagfbfall = 1
let clagfbother = 1
let clagrefrise = 0
let clagreffall = 1
let clagrefother = 1

* lone UP on the runt at 59 ns
meas tran runtuprise when v(uprunt)=$&half rise=1 td=58.5n
meas tran runtupfall when v(uprunt)=$&half fall=1 td=58.5n
meas tran runtdnrise when v(dnrunt)=$&half rise=1 td=58.5n

* fb 3 ns late: lone UP at 62 ns, lone DN at 65 ns
meas tran cleadrefrise when v(upclead)=$&half rise=1 td=61n
meas tran cleadreffall when v(upclead)=$&half fall=1 td=61n
meas tran cleadrefother when v(dnclead)=$&half rise=1 td=61n
meas tran cleadfbrise when v(dnclead)=$&half rise=1 td=64.5n
meas tran cleadfbfall when v(dnclead)=$&half fall=1 td=64.5n
meas tran cleadfbother when v(upclead)=$&half rise=1 td=64.5n

* fb 3 ns early: lone DN at 59 ns, lone UP at 62 ns
meas tran clagfbrise when v(dnclag)=$&half rise=1 td=58.5n
meas tran clagfbfall when v(dnclag)=$&half fall=1 td=58.5n
meas tran clagfbother when v(upclag)=$&half rise=1 td=58.5n
meas tran clagrefrise when v(upclag)=$&half rise=1 td=61n
meas tran clagreffall when v(upclag)=$&half fall=1 td=61n
meas tran clagrefother when v(dnclag)=$&half rise=1 td=61n

let clip_runt_ns = (min(runtupfall, runtdnrise) - runtuprise) * 1e9
let clip_lead_up_ns = (min(cleadreffall, cleadrefother) - cleadrefrise) * 1e9
let clip_lag_up_ns = (min(clagreffall, clagrefother) - clagrefrise) * 1e9
let clip_lead_dn_ns = (min(cleadfbfall, cleadfbother) - cleadfbrise) * 1e9
let clip_lag_dn_ns = (min(clagfbfall, clagfbother) - clagfbrise) * 1e9
let clip_up_ns = max(clip_runt_ns, max(clip_lead_up_ns, clip_lag_up_ns))
let clip_dn_ns = max(clip_lead_dn_ns, clip_lag_dn_ns)

* locked pulses at 50 ps of error, clip low against clip high
let upsleadrise = 0
let upsleadfall = 1
let dnsleadrise = 0
let dnsleadfall = 1
let upcsleadrise = 0
let upcsleadfall = 2
let dncsleadrise = 0
let dncsleadfall = 2
let upslagrise = 0
let upslagfall = 1
let dnslagrise = 0
let dnslagfall = 1
let upcslagrise = 0
let upcslagfall = 2
let dncslagrise = 0
let dncslagfall = 2
meas tran upsleadrise when v(upslead)=$&half rise=1 td=61n
meas tran upsleadfall when v(upslead)=$&half fall=1 td=61n
meas tran dnsleadrise when v(dnslead)=$&half rise=1 td=61n
meas tran dnsleadfall when v(dnslead)=$&half fall=1 td=61n
meas tran upcsleadrise when v(upcslead)=$&half rise=1 td=61n
meas tran upcsleadfall when v(upcslead)=$&half fall=1 td=61n
meas tran dncsleadrise when v(dncslead)=$&half rise=1 td=61n
meas tran dncsleadfall when v(dncslead)=$&half fall=1 td=61n
meas tran upslagrise when v(upslag)=$&half rise=1 td=61n
meas tran upslagfall when v(upslag)=$&half fall=1 td=61n
meas tran dnslagrise when v(dnslag)=$&half rise=1 td=61n
meas tran dnslagfall when v(dnslag)=$&half fall=1 td=61n
meas tran upcslagrise when v(upcslag)=$&half rise=1 td=61n
meas tran upcslagfall when v(upcslag)=$&half fall=1 td=61n
meas tran dncslagrise when v(dncslag)=$&half rise=1 td=61n
meas tran dncslagfall when v(dncslag)=$&half fall=1 td=61n
let shift_up_lead = abs((upcsleadfall - upcsleadrise) - (upsleadfall - upsleadrise))
let shift_dn_lead = abs((dncsleadfall - dncsleadrise) - (dnsleadfall - dnsleadrise))
let shift_up_lag = abs((upcslagfall - upcslagrise) - (upslagfall - upslagrise))
let shift_dn_lag = abs((dncslagfall - dncslagrise) - (dnslagfall - dnslagrise))
let clip_locked_shift_ps = max(max(shift_up_lead, shift_dn_lead), max(shift_up_lag, shift_dn_lag)) * 1e12

* flags after four cycles without a clear, clip high
let wr = -1
let wcl = -1
let wcg = -1
let wcsl = -1
let wcsg = -1
meas tran wr find v(winrunt) at=69n
meas tran wcl find v(winclead) at=69n
meas tran wcg find v(winclag) at=69n
meas tran wcsl find v(wincslead) at=69n
meas tran wcsg find v(wincslag) at=69n
let clip_win_runt = wr / supply
let clip_win_lead = wcl / supply
let clip_win_lag = wcg / supply
let clip_win_small_lead = wcsl / supply
let clip_win_small_lag = wcsg / supply
echo "win_zero = $&win_zero"
echo "win_lead = $&win_lead"
echo "win_lag = $&win_lag"
echo "win_small_lead = $&win_small_lead"
echo "win_small_lag = $&win_small_lag"
echo "small_lead_ps = $&small_lead_ps"
echo "small_lag_ps = $&small_lag_ps"
echo "overlap_ns = $&overlap_ns"
echo "clip_runt_ns = $&clip_runt_ns"
echo "clip_lead_up_ns = $&clip_lead_up_ns"
echo "clip_lag_up_ns = $&clip_lag_up_ns"
echo "clip_lead_dn_ns = $&clip_lead_dn_ns"
echo "clip_lag_dn_ns = $&clip_lag_dn_ns"
echo "clip_up_ns = $&clip_up_ns"
echo "clip_dn_ns = $&clip_dn_ns"
echo "clip_locked_shift_ps = $&clip_locked_shift_ps"
echo "clip_win_runt = $&clip_win_runt"
echo "clip_win_lead = $&clip_win_lead"
echo "clip_win_lag = $&clip_win_lag"
echo "clip_win_small_lead = $&clip_win_small_lead"
echo "clip_win_small_lag = $&clip_win_small_lag"
.endc
.end
