Control logic and models
========================

The control logic ``pll_ctrl`` (``rtl/``) runs on the reference clock. It sequences start-up,
searches the band, measures the ring gain and trims the pumps against it, detects lock and loss of
lock, and holds the registers. Only three parts run on other clocks: the fb counter (falling edge of
``fb``), the check counter (``chk``, ring/32) and the reference-loss monitor (falling edge of
``fb``). Both counters are Gray coded and cross to the reference clock through two flip-flops, so a
window count is the difference of two synchronized samples and is exact in lock.

Sequence
--------

Every time below is counted in reference cycles at 100 MHz.

===== ========= ================================================================ ==========
Code  State     Action                                                           Time
===== ========= ================================================================ ==========
0     IDLE      bias off, pumps off, vint preset to vref, gate closed and held   until enabled
1     RESET     bias on, pumps off, vint preset to vref, gate held               2 µs
10    CHECK     check clock counted for 256 cycles at band 0 until two counts    2 × 2.76 µs
                agree, then held against the reference window
2     BAND      binary search over band[3:0], then the neighbouring code         5 × 0.84 µs
3     GAIN      fb counted for 384 cycles with vint at vlo, then at vhi          2 × 4.04 µs
4     TRIM      8 + trim = round(630 / count difference), vint back to vref      up to 0.4 µs
5     ACQUIRE   preset released, pumps on                                        2 µs
6     LOCKING   64-cycle windows until two in a row pass, then the monitor arms  1.4 µs
7     LOCKED    gate open, lone pump pulses clipped, windows go on               
8     CLOSE     gate closed and pumps off for 8 cycles, then the monitor disarms 
11    VERIFY    after a trip, fb counted for 64 cycles on the band in use        0.84 µs
9     FAIL      ``cal_fail`` set, gate closed, pumps off                         until disabled
===== ========= ================================================================ ==========

Each band step and each gain count waits 20 cycles before it counts, so that vint and the counters
settle. CHECK counts again until two successive counts agree within one, so that band search never
starts on a bias that is still settling, and gives up with ``cal_fail`` after 16 counts that do not
agree or on a count under 16, which means that the ring does not run. The band search keeps the largest code whose fb count reaches 64, then counts the code on
the other side of the target and keeps whichever count lies nearer 64.

The trim constant 630 is sixteen times the count difference of the nominal ring (1.64 GHz/V at
N = 32 over 0.2 V), so the nominal ring gets code 8 and the product of pump current and ring gain
over N is held at every ratio. A difference of zero or less, or a quotient outside 8 to 39, sets
``cal_fail`` before any division is made. The quotient is formed by repeated subtraction.

A lock window passes when the fb count is exactly 64, the check count is within 2N ± 1 and the
window flag stayed low. The flag is cleared by a one-cycle ``winclr`` pulse before the window
starts and read two cycles after it ends, through its synchronizer. After 16 failed windows in a row
the band search is repeated.

Reference check
---------------

Every count is timed by the reference itself, so a reference at half or twice its frequency would
otherwise lock the output at N times that frequency. CHECK counts the check clock (ring/32) for 256
reference cycles with the band at 0 and vint at vref, which reads 8 f\ :sub:`ring` / f\ :sub:`ref`.
A count outside 266 to 533 sets ``ref_fault`` (STATUS[3]), and CHECK counts again until the
reference is mended. A band search that ends at code 0 with both counts still more than 6 short of
64, or at code 15 more than 6 over, also sets ``ref_fault`` and returns to CHECK, because the ring
cannot reach the target there. ``ref_fault`` is cleared when the gate opens or the logic is
disabled.

The limits lie halfway between a good and a wrong reference where the ring's spread brings them
closest. The table gives the ring's band 0 at vint = vref from the ring bench on the schematic (the
corners from a clean-clone CI, the crossings from ``signoff sim benches/crossings.toml ring``,
fast_slow_passives from a bench of bands 0 and 15 alone because the ring bench fails there, all
recorded at commit a283b1a) and the references that a part of that speed accepts.

==================== ========= ============ ====================
Corner               Band 0    Count at     References accepted
                     (GHz)     100 MHz      (MHz)
==================== ========= ============ ====================
typ                  4.665     373          70.0 to 140.3
slow                 3.623     290          54.4 to 109.0
fast                 6.212     497          93.2 to 186.8
slow_cold            3.569     286          53.6 to 107.3
fast_hot_low         5.468     437          82.1 to 164.5
slow_fast_passives   4.479     358          67.2 to 134.7
fast_slow_passives   4.898     392          73.5 to 147.3
typ_cold             4.709     377          70.7 to 141.6
typ_hot              4.553     364          68.3 to 136.9
==================== ========= ============ ====================

Every part at its corner's nominal speed accepts 100 MHz and refuses 50 and 200 MHz, with 6.8% of
room at fast and 7.3% at slow_cold. Device mismatch moves the ring by 2.4% (sigma over 20 samples at
typical), 3.1% at slow_cold and 3.3% at fast (10 samples each), so a part more than about 2.2 sigma
fast at the fast corner refuses 100 MHz and accepts 200 MHz, and one more than about 2.2 sigma slow
at slow_cold refuses 100 MHz and accepts 50 MHz. No window can refuse both wrong references on every
part, because that needs a spread below 1.94:1 and the corners alone take 1.74:1.

Gate sequence
-------------

The gate opens only in LOCKED and closes in CLOSE, IDLE and FAIL, always through the outbuf's
retiming, so that it changes only while the ring clock is low. Three rules keep it closed whenever
the ring cannot be trusted:

- ``gate_hold`` is high from reset and in IDLE and RESET, so it is high whenever ``bias_en`` is low.
  It pulls the outbuf's flip-flops and gate latch towards the closed state with a current that
  needs no bias, so every stage comes up closed at power-up and after a reset. With the tails on,
  the current is too small to flip a latch, so asserting it with the gate open cuts no pulse.
- The bias cell keeps every bias current on for its off-delay after ``bias_en`` falls. A reset
  clears ``gate_en`` and ``bias_en`` in the same event, and the delay lets the ring retime the
  closing gate before it stops. No reference edge is needed, so this also holds in holdover.
- ``band`` resets to 15, the slowest code, so a reset while locked can only slow the ring during the
  few cycles before the gate closes.

While locked, ``clip`` is high and the phase detector ends a lone UP or DN pulse after its clip
time and sets the window flag. A runt on the reference then costs one short pump pulse and a trip of
the monitor, like a missing edge. The model takes as its clip time the longest lone pulse that
reaches the pumps while a bisection over widths of 0.10 to 0.90 ns in 40 ps steps finds the clip's
onset (0.30 ns at typical and 0.415 ns at slow, N = 32), because a pulse shorter than the onset
passes whole.

Relock
------

A ratio change, a failed window in LOCKED, or a trip of the monitor goes through CLOSE. The gate is
closed first and the pumps stay off. Only then is the monitor disarmed, and the new ratio reaches
div678 as CLOSE hands over to band search. A failed window or a ratio change always leads to band
search. Ratio codes 2 and 3 both select N = 32, and only a change of the selected N counts as a
ratio change.

The monitor toggles a flag on every reference edge and compares it on every falling edge of
``fb``, which lies half a period from the reference edges in lock. When it is armed and sees no
toggle, it drives ``pump_en`` low at once, because the reference-domain logic stops with the
reference. The gate stays open in holdover. Any trip, whether from one missing edge, a long loss, a
runt or a slip of the loop, leads through CLOSE to VERIFY once the reference runs again. VERIFY
counts fb for 64 cycles on the band in use with vint at vref. Within 3 of 64 (half the ring's tuning
range) the band is kept and the loop relocks through ACQUIRE, and a lock window that then fails
starts a band search at once. Otherwise band search starts at CHECK.

Ports
-----

=================== ====== ===================================================================
Port                Dir    Use
=================== ====== ===================================================================
``clk_ref``         in     reference clock
``rst_n``           in     asynchronous reset, active low
``fb``              in     div678 output
``chk``             in     check clock, ring/32
``win``             in     sticky window flag of the pfd
``reg_addr[3:0]``   in     register address
``reg_wdata[7:0]``  in     write data
``reg_we``          in     write enable, taken on the rising reference edge
``reg_rdata[7:0]``  out    read data, registered, one cycle after the address
``bias_en``         out    bias on
``pump_en``         out    pumps on, forced low by the monitor's trip
``preset[1:0]``     out    0 released, 1 vref, 2 vlo, 3 vhi
``trim[4:0]``       out    pump trim code, 8 after reset
``band[3:0]``       out    ring band, code 0 fastest, 15 after reset
``ratio[1:0]``      out    div678 ratio, N/4 - 6
``gate_en``         out    clock gate of outbuf
``gate_hold``       out    holds the outbuf's latches closed while the bias is not good; with the bias off the output stage carries no current and both outputs sit at ``vcc_out`` with no differential level, so the fabric must take no edge from ``clk_out`` before the gate opens
``clip``            out    bounds lone UP and DN pulses of the pfd, high while locked
``winclr``          out    clears the window flag while high
=================== ====== ===================================================================

Registers
---------

==== ========= ====== =================================================================== =====
Addr Name      Access Bits                                                                Reset
==== ========= ====== =================================================================== =====
0    CTRL      rw     [0] enable, [2:1] ratio (0: N = 24, 1: 28, 2: 32, 3: 32),           0x04
                      [3] band override, [4] trim override
1    BAND_OVR  rw     [3:0] band used with the band override                              0x00
2    TRIM_OVR  rw     [4:0] trim used with the trim override                              0x08
3    STATUS    r      [0] locked, [1] reference lost, [2] cal_fail, [3] ref_fault,        0x00
                      [7:4] state
4    BAND      r      [3:0] band in use                                                   0x0f
5    TRIM      r      [4:0] trim in use                                                   0x08
==== ========= ====== =================================================================== =====

Unused bits and addresses read 0, and writes to read-only addresses are ignored. With the band
override the search is skipped, and with the trim override the gain measurement and trim are
skipped.

Models
------

Each analog block has a real-number model of the same name in ``model/`` (``pfd``, ``pump``,
``filter``, ``vco``, ``div4``, ``cml2cmos``, ``div678``, ``bias``, ``outbuf``), and ``pll_model``
connects them to ``pll_ctrl`` as ``analog/pll.spice`` connects the cells. Every model reads its
parameters from the file given as ``+params=PATH`` and stops on a missing, repeated, unknown or
unparsable key. A band frequency or a pump code may be given as ``none`` when the model bench did
not measure it, and the vco or the pump stops with a fatal error if the logic selects it. The model
bench measures the reset band (15), the check band (0) and every band that the search can count at
its ratio when a band within 2/64 of the target counts either side. It measures the trim codes that
the gain counts can set, within three counts of their ideal difference, and the reset code (8). The filter advances vint and vprop exactly between events, and the ring reads them
once an edge. With the preset released, both nodes stay within the pumps' output range
(``v_pump_low_v`` to ``v_pump_high_v``, where the current of either pump falls to half its value at
vref). With the pumps off, ``i_hold_a`` flows into vint. The bias turns off ``t_bias_off_s`` after
``en`` falls, and the pfd ends a lone pulse after ``t_clip_s`` while ``clip`` is high. The outbuf
model holds no state without bias: its stages come back closed if ``hold`` is high and unknown
otherwise, so an output pulse from a stale gate shows as an unknown output.
``tests/cases/model_nominal.params`` holds a nominal test set of round design values, not the
figures of any corner.

You can run the cold start and holdover of the model at one ratio with::

    iverilog -g2012 -o build/figure.vvp -f model/model.f
    vvp -n build/figure.vvp +params=tests/cases/model_nominal.params +ratio=32

With the nominal test set it printed these figures (Icarus Verilog, at commit 72afbc9):

======================= ========= ========= =========
Figure                  N = 24    N = 28    N = 32
======================= ========= ========= =========
lock_time_us            23.515    23.515    23.515
band                    10        7         4
trim                    8         8         8
gain_count              40        40        39
runt_rise_pct           0.412     0.413     0.414
holdover_rise_pct       0.00185   0.00192   0.00160
holdover_dev_pct        0.738     0.727     0.731
======================= ========= ========= =========

After lock, the testbench lays two runts on the reference (1 ns wide 7 ns after a rising edge, then
2 ns wide 2 ns after one, each followed by its relock) and prints the fastest output cycle against
the locked frequency as ``runt_rise_pct``, before it stops the reference for the holdover.

Logic bench
-----------

``python3 benches/logic.py`` builds the testbench around ``pll_model`` and runs every case, then
the reset test, which counts the outputs of ``pll_ctrl`` that are x or z after reset. Every case
also judges ``clk_out`` edge by edge: every high and low pulse must last 40% of the locked period of
the ratio in use (1 / (N × 100 MHz)), every cycle must stay within +0.5% of the locked frequency,
no edge may be unknown, and no pulse may pass more than 5 ns after ``gate_en`` fell. Every case also
checks that the pumps only start with the gate closed, that the ratio only changes with the gate
closed, that both preset lines stay low while the gate is open, that the gate is closed at the
output and the hold high whenever the bias turns off, and that the monitor is armed before the gate
opens and disarmed only after it closed. Each case prints its shortest pulse and fastest cycle.
The results below come from the ``logic`` bench by ``signoff sim`` at commit 72afbc9, on the
nominal test set.

===================== =================================================================== ======
Case                  What it checks                                                      Result
===================== =================================================================== ======
cold_24/28/32         lock within 30 µs at N times the reference, vint 0.25 to 0.55 V     pass
ratio_change          32 to 24: gate closes, ratio follows, band search, relock           pass
reference_loss        pumps off within one period, gate open, no cycle 0.5% fast in 20 µs pass
                      of holdover, relock without band search on return
dead_ring             ``cal_fail`` set, gate never opens                                  pass
gain_clamp_high/low   ring gain 0.3 and 4 times nominal: trim clamps, ``cal_fail`` set    pass
band_edge             target 1% above one band and 4% below the next: the nearer is kept  pass
wrong_modulus         div678 counts /8 at N = 28: never locked                            pass
registers             every register read and written, lock on both overrides, disable    pass
loss_of_lock          0.1 V step on vint: lock lost, gate closed, relock on the same band  pass
gain_half/double      ring gain 0.5 and 2 times nominal: residual loop gain 1.00 and 1.00 pass
phase_lead/lag        steady +2 ns and -2 ns phase error from unbalanced pumps: no lock   pass
band_drift_slow/fast  every band 10% slower or faster after lock: band search, new band   pass
                      (cycles are not judged between the step and the gate's closing,
                      because the step itself moves the output 10%)
monitor_phase_0 to 7  dividers started in eight states across the period: no trip         pass
reset_locked_24/28/32 100 ns reset while locked: gate closed at the output before the     pass
                      bias goes, stays closed, relock after the enable is written again
reset_holdover        the same reset in holdover, with no reference running               pass
runt_24/28/32         16 runts, 0.5 to 3 ns wide at 1, 2, 5.5, 7 and 8.5 ns after an      pass
                      edge: relock on the same band each time, fastest cycle +0.42%
ref_50_24/28/32,      50 MHz or 200 MHz reference from the start: no lock, gate closed,   pass
ref_200_24/28/32      ``ref_fault`` set (counts 624 and 156); lock once it is mended
ratio_3_over_2        write 3 over 2 and back at N = 32: gate stays open, no search       pass
missing_2_24/28/32    two missing reference edges: relock on the same band 4.56 µs after  pass
                      the first
bias_settling         ring at 60% of its speed at enable, settling with 1.5 µs: band      pass
                      search waits for two agreeing counts (three were needed), trim 8
===================== =================================================================== ======

The bench takes about a minute with four cases at a time. The runts and the 200 MHz reference are
judged on the nominal parameters here. The model bench repeats two runts at every corner and ratio
with the parameters measured there (``runt_rise_pct``), and the pfd's clip time has its own
transistor bench at every corner. The fault ``logic_check_window`` in
``tests/faults/`` widens the check-count window to 2N ± 8, and the wrong_modulus case then fails.
