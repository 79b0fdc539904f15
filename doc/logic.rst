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
0     IDLE      bias off, pumps off, vint preset to vref, gate closed            until enabled
1     RESET     bias on, pumps off, vint preset to vref                          2 µs
2     BAND      binary search over band[3:0], then the neighbouring code         5 × 0.84 µs
3     GAIN      fb counted for 384 cycles with vint at vlo, then at vhi          2 × 4.04 µs
4     TRIM      8 + trim = round(630 / count difference), vint back to vref      up to 0.4 µs
5     ACQUIRE   preset released, pumps on                                        2 µs
6     LOCKING   64-cycle windows until two in a row pass, then the monitor arms  1.4 µs
7     LOCKED    gate open, windows go on                                         
8     CLOSE     gate closed and pumps off for 8 cycles, then the monitor disarms 
9     FAIL      ``cal_fail`` set, gate closed, pumps off                         until disabled
===== ========= ================================================================ ==========

Each band step and each gain count waits 20 cycles before it counts, so that vint and the counters
settle. The band search keeps the largest code whose fb count reaches 64, then counts the code on
the other side of the target and keeps whichever count lies nearer 64.

The trim constant 630 is sixteen times the count difference of the nominal ring (1.64 GHz/V at
N = 32 over 0.2 V), so the nominal ring gets code 8 and the product of pump current and ring gain
over N is held at every ratio. A difference of zero or less, or a quotient outside 8 to 39, sets
``cal_fail`` before any division is made. The quotient is formed by repeated subtraction.

A lock window passes when the fb count is exactly 64, the check count is within 2N ± 1 and the
window flag stayed low. The flag is cleared by a one-cycle ``winclr`` pulse before the window
starts and read two cycles after it ends, through its synchronizer. After 16 failed windows in a row
the band search is repeated.

Relock
------

A ratio change, a failed window in LOCKED, or a trip of the monitor goes through CLOSE. The gate is
closed first and the pumps stay off. Only then is the monitor disarmed, and the new ratio reaches
div678 as CLOSE hands over to band search. A failed window or a ratio change always leads to band
search.

The monitor toggles a flag on every reference edge and compares it on every falling edge of
``fb``, which lies half a period from the reference edges in lock. When it is armed and sees no
toggle, it drives ``pump_en`` low at once, because the reference-domain logic stops with the
reference. The gate stays open in holdover. If three compares in a row see no toggle, the monitor
also marks the reference as absent. On return of the reference the logic then relocks on the same
band through ACQUIRE. A trip without that mark is a cycle slip of the loop, and band search is
repeated.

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
``band[3:0]``       out    ring band, code 0 fastest
``ratio[1:0]``      out    div678 ratio, N/4 - 6
``gate_en``         out    clock gate of outbuf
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
3    STATUS    r      [0] locked, [1] reference lost, [2] cal_fail, [7:4] state           0x00
4    BAND      r      [3:0] band in use                                                   0x00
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
unparsable key. The filter advances vint and vprop exactly between events, and the ring reads them
once an edge. With the pumps off, ``i_hold_a`` flows into vint. ``tests/cases/model_nominal.params``
holds the typical design.

You can run the cold start and holdover of the model at one ratio with::

    iverilog -g2012 -o build/figure.vvp -f model/model.f
    vvp -n build/figure.vvp +params=tests/cases/model_nominal.params +ratio=32

With the nominal parameters it prints these figures:

======================= ========= ========= =========
Figure                  N = 24    N = 28    N = 32
======================= ========= ========= =========
lock_time_us            18.135    18.145    18.135
band                    10        7         4
trim                    8         9         8
gain_count              40        38        39
holdover_rise_pct       0.00161   0.00192   0.00160
holdover_dev_pct        0.842     0.853     0.834
======================= ========= ========= =========

Logic bench
-----------

``python3 benches/logic.py`` builds the testbench around ``pll_model`` and runs every case, then
the reset test, which counts the outputs of ``pll_ctrl`` that are x or z after reset. Every case
also checks that the pumps only start with the gate closed, that the ratio only changes with the
gate closed, that the monitor is armed before the gate opens and disarmed only after it closed, and
that no output pulse is shorter than 40% of a ring period.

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
loss_of_lock          0.1 V step on vint: lock lost, gate closed, band search, relock     pass
gain_half/double      ring gain 0.5 and 2 times nominal: residual loop gain 1.03 and 1.00 pass
phase_lead/lag        steady +2 ns and -2 ns phase error from unbalanced pumps: no lock   pass
band_drift_slow/fast  every band 10% slower or faster after lock: band search, new band   pass
monitor_phase_0 to 7  dividers started in eight states across the period: no trip         pass
===================== =================================================================== ======

The bench takes under a minute with four cases at a time. The fault ``logic_check_window`` in
``tests/faults/`` widens the check-count window to 2N ± 8, and the wrong_modulus case then fails.
