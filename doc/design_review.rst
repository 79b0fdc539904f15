Design review
=============

The plan was reviewed before any circuit work, and again later, by reading it against the
specification and working concrete cases through it by hand. Each finding below was checked against
the plan and fixed without easing a requirement. The last column names the test or run that covers
it, or says plainly why nothing covers it yet. Rows from R14 on were found while the first loop was
built.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At typical and N = 32 the first loop (zero at 0.6 MHz, crossover 2.9 MHz) peaked 1.25 dB with a
       closed-loop bandwidth of 4.2 MHz. Both rows held only for loop gain within 0.78 to 0.95 of nominal.
     - serious
     - Bandwidth taken as the closed-loop -3 dB figure. R = 2.7 kΩ, C1 = 28.8 pF, C2 = 3.6 pF and
       I = 12 µA give 2.8 MHz and 0.7 dB.
     - ``tests/test_model.py`` holds the model to the hand figures. The ``model`` bench rows
       ``bandwidth`` and ``peaking`` hold the trimmed loop at every corner and ratio, and the ``loop``
       bench prints the model's bandwidth and peaking from its own measured blocks.
   * - R2
     - The trim set the code proportional to N over gain while the current goes as 8 + trim, so twice
       the nominal gain gave 1.5 times the loop gain and 6.4 MHz.
     - serious
     - 8 + trim = round(8·G0·N/measured gain), clamped to 0..31.
     - Logic bench cases ``gain_half`` and ``gain_double``, which need a residual loop gain of 0.8 to
       1.25 after trim.
   * - R3
     - A pump current of ΔV_BE/R and an rppd filter R make I·R rise with absolute temperature, which the
       trim cannot see (5.4 MHz at slow, 1.74 dB at fast).
     - serious
     - Current-mode bandgap (V_BE/R1 + ΔV_BE/R2 on rppd), so I·R is flat and tracks the filter's R.
     - The ``bias`` cell is built this way. The ``model`` bench rows ``bandwidth`` and ``peaking`` at
       slow and fast, every ratio. The model bench has not been run at the crossings of typical process
       at -40 and 105 °C, and the ``crossings`` item in ``signoff/pending`` does not list it yet.
   * - R4
     - A three-step binary band search brackets the target from one side and can end on a band that
       needs more tuning than the ±8% range.
     - serious
     - After the search the neighbouring code is counted too and the nearer kept; 16 bands 3 to 7% apart.
     - The ``loop`` bench picks its band this way from the measured bands. Logic bench case
       ``band_edge`` puts the target 1% above band 4 and 4% below band 3 and must keep band 4.
   * - R5
     - The window flag tested UP or DN 0.5 ns after the reference edge, but kit flip-flops keep both
       high for 0.6 to 0.85 ns every cycle, so lock was never declared. A DN-only error was missed.
     - serious
     - The flag is set when UP or DN alone stays high longer than 0.5 ns.
     - ``pfd_window`` bench: rows ``window_zero``, ``window_lead`` and ``window_lag`` at every corner.
   * - R6
     - The Gm's PMOS inputs cut off above about 0.55 V at -40 °C, so tuning fell to -8%/+3% and the
       top-band overlap to 1.8%.
     - serious
     - vref = 0.4 V, vint 0.25 to 0.55 V, ring gain about 1.7 GHz/V.
     - ``ring`` bench: tuning curves of all 16 bands over 0.25 to 0.55 V at every corner (rows
       ``output_low``, ``output_high``, ``band_overlap``). The same rows are met at the slow-cold
       crossing (``benches/crossings.toml``, run once outside CI).
   * - R7
     - A series-gated npn13G2 latch needs about 2 V. At 1.5 V the clock pair's base-collector junction
       was forward-biased and the dividers and gate latches could not toggle.
     - serious
     - npn13G2 pairs on the upper level only; an sg13_lv_nmos clock pair at about 0.8 V common mode
       through a level shifter.
     - ``div4`` bench at 3.2 and 3.6 GHz at every corner (rows ``div4_3g2``, ``div4_3g6``,
       ``converter_3g6``), and at the six crossings, slow-cold among them, in
       ``benches/crossings.toml``. Rows ``clock_gate`` and ``gate_closed`` (``gate`` bench) run the
       gate latches at every corner. The gate bench has not been run at the crossings
       (``crossings`` in ``signoff/pending``).
   * - R8
     - In holdover the preset switches and the off UP branch sit above vint, so leakage pushes the
       frequency up without end.
     - serious
     - A 30 to 60 nA bleed sink on vint while the pumps are off; upward leakage under 20 nA.
     - The bleed is in the ``pump`` cell. ``model`` bench rows ``hold_current``, ``holdover_rise``
       and ``holdover_drift`` at every corner and ratio.
   * - R9
     - A PTAT ring bias moved the frequency by -21% at -40 °C and +24% at 105 °C, and the CI corners
       pair process and temperature so that they cancel.
     - serious
     - The replica swing reference comes from the same current through rppd, so frequency follows
       1/(R·C); the band span is 2:1.
     - ``ring`` bench at every corner. At the crossings of ``benches/crossings.toml``, run once outside
       CI, it meets ``output_low``, ``output_high`` and ``band_overlap`` at typical process at -40 and
       105 °C and at three more. At ff, -40 °C with wcs passives it fails (``crossings`` in
       ``signoff/pending``).
   * - R10
     - With div678 dividing by 8 at ratio 28 the loop locks 14% fast with lock asserted.
     - serious
     - A separate divide-by-8 check clock must count exactly 2·N per lock window.
     - The check output ``chk`` is in the ``div678`` cell, and row ``chk_top`` holds its ratio at the
       top frequency. Logic case ``wrong_modulus`` (div678 held at /8 at N = 28) must not lock. The
       planted fault ``div678_select_from_keep6`` fails ``div678_top_typ``, and
       ``logic_check_window``, a lock detector that accepts a check count within 8 of 2·N, fails the
       logic bench.
   * - R11
     - The transistor loop of 1.5 µs was estimated at 40 minutes a corner.
     - minor
     - The bench prints its own CPU time, and the run length is set from it (see R14).
     - ``loop`` bench prints ``cpu_s`` at every corner. The README gives it for the clean-clone CI
       run, and ``ci_time`` in ``signoff/pending`` records the CPU of every bench. The closed run uses a
       10 ps maximum step (about 31 a ring cycle), because 6.25 ps would take about 40 minutes.
   * - R12
     - With a dead ring both gain counts are zero and the trim divides by zero.
     - minor
     - A gain of zero or less sets ``cal_fail`` before the division.
     - Logic bench case ``dead_ring`` (every band at 0 Hz) must set ``cal_fail`` and keep the gate
       closed. There the reference check's dead-ring limit sets it before the gain is counted, and no
       case brings a running ring to the trim with a gain of zero or less, so the guard itself is not
       run.
   * - R13
     - The spur allowance was stated for an older ring gain.
     - minor
     - Figures recomputed in the plan.
     - None needed.
   * - R14
     - The plan expected the linear loop to settle a 1 ns step below 50 ps within 0.2 µs. The model and
       the behavioural deck both show a slow tail from the loop zero: the error overshoots to -82 ps and
       is still 78 ps between 0.4 and 0.6 µs, so a 1 ns step over 0.6 µs cannot meet the 50 ps lock row.
       A free-running frequency error adds a tail of its own: 0.4% leaves 180 ps at 0.6 µs.
     - serious
     - The loop is unchanged, because the tail follows from the bandwidth and peaking rows. The
       transistor loop starts from a 0.3 ns step (model tail 23 ps at 0.4 to 0.6 µs), and its bench trims
       the preset vint on free-running runs until fb is within 0.01% of the reference.
     - ``make behavioural``; ``loop`` bench rows ``lock_typical`` and ``model_agreement``.

Second review
-------------

A second reading of the plan and the specification found the cases below. Each held for the plan as
it stood. Where a part is not built yet, its rule is kept with its row in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The holdover rows took leakage from the pump bench alone, but the preset switches in the filter
       also sit above vint. Upward switch leakage larger than the bleed would let the output speed up
       without end while the model still passed.
     - serious
     - The holdover model must use the net vint current of pump, filter and ring input together with
       the pumps off, at fast process and 105 °C too, and require it to flow downward. Dev runs of the
       cells gave +0.41 nA from the off switches and -42 nA of bleed at fast and 105 °C.
     - ``model`` bench row ``hold_current`` at every corner and ratio, on the net vint current of
       pump, filter and ring input with the pumps off at the corner and at 105 °C, and ``holdover_rise``
       run with the most upward and the most downward of those currents.
   * - S2
     - The dividers were sized for 800 MHz, but band search and acquisition can drive the ring near its
       top. A divider that drops pulses there makes fb look slow and drives the ring to its limit.
     - serious
     - div4, cml2cmos and div678 must count correctly up to the ring's highest reachable frequency at
       every corner. Band 0 with vint at 0.55 V and vprop at 0.66 V reaches 4.84 GHz at typical, 3.66 GHz
       at slow and 6.58 GHz at fast (dev runs on the ring with its real loads). The chain counted exactly
       from a 7 GHz CML driver at every corner and at both crossings, with no circuit change.
     - ``div4`` bench rows ``div4_top``, ``div678_top`` and ``chk_top`` at 8.5 GHz at every corner,
       and at 7 GHz at the two ss crossings in ``benches/crossings.toml``.
   * - S3
     - With the reference leading by 2 ns the window flag is high only from 0.5 to 2 ns after the edge,
       so logic that samples it on the next reference edge misses it and can declare a false lock.
     - serious
     - ``win`` is a sticky flag in the ``pfd`` cell, set by the pulse-width detector and cleared only by
       ``winclr``. The logic must read it and then clear it.
     - ``pfd_window`` bench for the flag. The logic clears it with ``winclr`` before each lock window
       and reads it two cycles after the count. Logic bench cases ``phase_lead`` and ``phase_lag``
       settle with a steady 2 ns error, whose counts are right, and must not lock.
   * - S4
     - Lock needs exact counts, but in lock fb edges lie within tens of picoseconds of the window's
       reference edges, so a healthy loop can read 63, 64 or 65.
     - serious
     - Count fb on its falling edge, carry both counts through a safe crossing, and accept 2·N ± 1 for
       the check count (a wrong modulus moves it by at least 8).
     - Built in ``rtl/``. Logic bench cases ``cold_24/28/32`` and ``monitor_phase_0`` to
       ``monitor_phase_7`` must lock and ``wrong_modulus`` must not. The planted fault
       ``logic_check_window`` (a check count within 8 accepted) fails the logic bench.
   * - S5
     - The reference-loss monitor can trip during pull-in when fb's falling edge crosses a reference
       edge, tristating the pumps with the reference present.
     - serious
     - Hold the monitor's output inactive until lock is declared, arm it before the gate opens and
       disarm it once the gate has closed for relock; test starts at phases across the whole period.
     - Logic bench cases ``monitor_phase_0`` to ``monitor_phase_7`` start the dividers at eight phases
       across the period and must lock with no trip. Every case checks that the monitor is armed
       before the gate opens and disarmed only with the gate closed, and only the cases of a slip, a
       runt or missing edges may trip it with the reference running.
   * - S6
     - A band chosen cold may not hold lock hot. The plan had no drift budget and every run searches its
       band at its own temperature.
     - serious
     - Measure the drift and size the tuning range for it; after loss of lock close the gate and search
       again. Dev runs at typical process gave +3.0% at code 4 and +6.1% at code 15 from -40 to 105 °C,
       against ±8% of tuning.
     - Still open (``band_drift``).

Review of the first loop
------------------------

The landed first loop was read against the specification and the plan, with trials of the block
operating points at fast and slow, the short benches at crossings, the loop model against a published
design example, and a first noise estimate. Each row held on that design. Rows C1 to C3 were
found while the loop was taken to its corners.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R15
     - The fastest band reached 3.351 GHz at slow and 3.229 GHz at ss, -40 °C (schematic), 4.7% and
       0.9% above 3.2 GHz, with only 8 fF of wire on a ring node, while a drawn ring runs slower.
     - blocks tape-out
     - The fixed capacitor went from 158 fF to 107 fF a node and the switched units to 29, 58, 116 and
       232 fF, each a capacitor pair across a stage with one switch between the bottom plates. The load
       is 60% rppd and 40% PMOS, the Gm inputs are 16/1 µm, and each node carries 23 to 30 fF of wire
       from a first placement of the core (``layout/ring_placement.py``). The top is 3.972 GHz at slow
       and 3.968 GHz at slow-cold, the slowest band 2.209 GHz at fast.
     - ``ring`` bench at every corner; ``ring`` at the crossings in ``benches/crossings.toml``, which
       fails at ff, -40 °C with wcs passives (``crossings``). The drawn ring's ``core_high`` row is not
       built yet (``ring_layout`` and ``vco_config`` in ``signoff/pending``).
   * - R16
     - The lock figure came from 0.4 to 0.6 µs, inside one zero time constant (0.63 µs), where the
       model's error still moved about 6 ps, and spur and step error came from the same window.
     - figure untrue
     - The bench prints ``lock_drift_ps``, the mean error of the last five edges of the judged window
       less that of the first five, held to 5 ps by row ``lock_drift``. A whole-transistor run to
       1.0 µs took 2055 CPU-s at typical, over 30 minutes, so the loop uses the specification's two
       runs. The settling run lasts three zero time constants and gives lock, drift, spur and step
       error. Ten reference cycles on the whole transistor loop give the count, the sign of the
       correction and the power.
     - ``loop`` bench at every corner; ``benches/whole_loop.toml`` for the whole-transistor run.
   * - R17
     - A reference edge without an fb edge was dropped, so a stalled divider could pass the lock row.
       A ring frequency was read from zero crossings with no amplitude test, and the preset drift goal
       was not enforced.
     - figure untrue
     - Every judged reference edge needs exactly one fb edge within half a period. The ring frequency
       needs 200 mV of differential swing and a bounded decay. A missed preset goal fails the bench.
     - ``tests/test_measure.py`` (dead fb, missing and extra fb edge, decaying sine, noise, dead ring)
       and ``tests/test_loop_trim.py``.
   * - R18
     - At fast the bias, ring, div4 and outbuf together failed Newton in the bias string, and a supply
       ramp from 0 V stopped at the bias core's npn13G2.
     - blocks corners
     - The bias powers up in every ramp at every corner and crossing and in 20 mismatch samples, with
       86 to 90° of phase margin in its core loop. A lone npn13G2 runs the same ramp under trap at
       every corner, so the stops belong to the combined decks (``powerup_trap`` in ``signoff/pending``).
       The ``ringstart`` bench powers the bias and ring up under trap at every corner. The bias ramps
       keep gear with reltol 1e-4 for settled mirror currents.
       Benches seed the combined operating point with node sets from block operating points made in the
       same run (``benches/pllbench/seed.py``).
     - ``powerup`` rows at every corner and ``powerup`` at the six crossings. ``powerup_pll`` (in
       ``benches/crossings.toml``) completes at slow and fast and stops at typical (``powerup_trap``).
       Every bench at every corner.
   * - R19
     - The pump's stacked reference diodes and the bias ladder replicas were estimated to need about
       1.2 V under 1.14 V at ss, -40 °C.
     - margin
     - None needed. The stack sits at 0.757 V there, K stays 7.999 to 8.005 and the bleed 31 to 33 nA,
       and vref moves 0.25% at 1.09 V.
     - ``pumpbias`` bench at slow-cold and every crossing.
   * - R20
     - The model's frequency grid started at 1 kHz. With the -3 dB point below it, the index wrapped and
       a wrong bandwidth and 0 dB of peaking came back with no error.
     - figure untrue
     - The grid spans three decades on either side of every root of the loop, and both the bandwidth
       and the crossover raise when the grid misses the low-frequency gain or the unity crossing.
     - ``tests/test_model.py``: the plan's loop scaled 10,000 times slower (283.5 Hz, 0.712 dB) and
       the design example of Lecture 41, Type II second-order charge-pump PLL design example (499.3 Hz
       and 2.090 dB against 500 Hz and 2.090 dB).
   * - R21
     - At typical the free-running ring reads -68.6 dBc/Hz at 1 MHz, which integrates to about 22 ps
       rms against 8 ps, mostly frequency noise of the bias path, because every 1.5 mA tail is a
       15-times copy of one 100 µA master.
     - blocks the jitter row
     - The bias path is redesigned. Each tail is a filtered fixed part (70%) and a tuning part (30%)
       from a 1:3 mirror behind a Gm of five times the current, the swing reference and the vint
       pair's vref are filtered, the replica is two thirds of a stage and its amplifier eight times
       the first. Every filter is bypassed while either preset line is high. The ``noise`` bench's
       estimate fell from 19.8 to 20.7 ps at N = 32 on the first ring to 6.65 to 7.66 ps at every
       corner and ratio except slow at N = 24 and 28 (8.19 and 8.08 ps). The stretch row of 6 ps and
       the aim of 4 ps at typical are not reached, because the ring core alone gives 3.1 to 4.8 ps
       and the replica amplifier, whose input pair runs in triode at slow, 4.4 to 5.1 ps.
     - ``pll:spec:jitter`` in ``signoff/pending``.
   * - C1
     - The settling loop sat at a static phase error of about -47 ps at slow, so the lock row passed
       with 1 ps to spare and the model comparison missed at 27% of the step. upb and dnb came from the
       flip-flops' Q_N and reached the pump 115 ps ahead of up and dn, so UP broke its dump path before
       making its output path and DN made before breaking: +0.49 fC a cycle at zero phase error.
     - serious
     - upb and dnb pass one more kit buffer and leave through a smaller one, so the pump's switch gates
       change over together. The settling loop now sits at +1.3 ps at slow, -10.8 ps at typical and
       -16.3 ps at fast.
     - ``loop`` bench at every corner; ``benches/offset.toml`` meters the charge a cycle, outside CI.
   * - C2
     - Over 20 mismatch samples at typical, vref spreads from 0.3775 to 0.4203 V and the pump reference
       from 9.45 to 10.57 µA (sigma about 3.4%), so I·R moves where the trim cannot see it.
     - margin
     - Open. The loop model's bandwidth and peaking rows have room for ±20% of loop gain after trim.
     - ``bias_mismatch`` in ``signoff/pending``.
   * - C3
     - With vcc_out off while the ring runs, the ring taps at 1.10 V forward-bias both junctions of the
       output buffer's input pair.
     - margin
     - Open. The supply order of vcc_out against vcc is to be specified, or the input pair protected.
     - ``outbuf_sequencing`` in ``signoff/pending``.

Review of the changed band plan
-------------------------------

The band plan of R15 was reviewed by hand by one reviewer who had only the specification and the
changed plan, which gave the band table, the units, the wire estimate and the ring bench's figures.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - If the drawn core runs at 0.8 of its bare schematic, it needs about 42 fF a node more than the
       estimate, twice the 19 fF that the slow-cold top can absorb, and the top falls to about
       3.49 GHz. At 0.45 of bare no trim of the fixed capacitor restores 3.2 GHz.
     - blocks tape-out
     - Open. The core is to be drawn and extracted with its switches and Gm before the units are
       frozen, and the core's speed raised until the extracted top at slow-cold is at least 3.68 GHz.
     - ``ring_layout`` and ``vco_config`` in ``signoff/pending``.
   * - B2
     - The reviewer took the slow-cold row as having no passive corner and estimated 3.60 GHz for ss,
       -40 °C with wcs passives.
     - none
     - No fault: the slow-cold crossing already uses wcs passives (3.968 GHz).
     - ``ring`` at ``slow_cold`` in ``benches/crossings.toml``.
   * - B3
     - A band chosen at -40 °C just below the midpoint of a 9.6% step, with one count of error, needs
       +9.4% after heating to 105 °C (-2.8% drift), against +9.1% of tuning. Cooling a band chosen hot
       needs -9.0% against -9.4%.
     - serious
     - Open. The band steps near 3.2 GHz at typical are 7 to 8%, but after layout 3.2 GHz moves into the
       top bands. A fifth band bit (top step about 5%) or a wider tuning range is the fix, which changes
       the band interface and the logic.
     - ``band_drift`` in ``signoff/pending``; the logic bench cases ``band_drift_slow`` and
       ``band_drift_fast`` show that a lost lock brings back band search.
   * - B4
     - Counting 64 cycles a reading gives 7.9 counts of gain difference, so ±2 counts spread the trim
       1.67:1.
     - none
     - No fault: the gain is counted over 384 cycles a reading (about 47 counts at 1.94 GHz/V), which
       the changed plan did not state.
     - logic bench cases ``gain_half`` and ``gain_double``; ``model`` rows bandwidth and peaking.
   * - B5
     - Removing more than about 89 fF of the fixed capacitor to re-centre after layout makes the top
       step over 13.6%, and the 5.79% overlap at ss with bcs passives falls below 3%.
     - margin
     - Open. Any trim of the fixed capacitor must scale the units with it, and overlap is rerun after
       every trim.
     - ``ring`` bench rows at every corner and crossing after the layout.
   * - B6
     - The top and bottom steps (9.6% and 4.2%) and the 2.57:1 span do not agree for ideal binary
       units, so the units are not binary in effect and the search's assumption that frequency falls
       with every code may fail at the 3 to 4, 7 to 8 and 11 to 12 transitions.
     - minor
     - The ``ring`` bench checks at every corner that every code is slower than the one before at
       vint = vref (row ``band_order``) and that tuning rises with vint (row ``tuning_monotonic``).
       At typical the steps run from 4.0% to 8.7%.
     - ``ring`` bench rows ``band_order`` and ``tuning_monotonic``.

Review of the control half and the corners
------------------------------------------

The logic, the real-number models and the three-corner loop were read against the specification
and the plan, with scenarios on the real-number model and the logic at the nominal parameters and
the open kit rows tried on the smallest decks that isolate them.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R22
     - The ten-cycle run on the whole transistor loop checked only the signs of its correction and a
       last error below the first. With the ring's proportional input tied to vref the errors went
       from 86.5 to 84.2 ps at typical, and the check passed.
     - figure untrue
     - The ten errors are fitted to a cycle-by-cycle charge model built from the measured pumps,
       filter and ring gains, started from the measured first error and free-run frequency, with the
       loop gain, a ring lag and a frequency offset free. Row ``loop_check`` holds the fitted gain
       (``loop.check_gain``) within 0.65 to 1.5 of the model's. The healthy typical loop reads 1.155,
       the planted tie 0.052.
     - ``loop_check`` at every corner; ``tests/test_tencycle.py``; the planted fault
       ``pll_open_proportional``, run at release.
   * - R23
     - A reset while locked clears the gate and the bias in the same event, and the stale open gate
       passes runt pulses when the ring restarts.
     - fabric fault (runt)
     - The bias holds its outputs on for 30 to 59 ns after ``en`` falls, so the gate closes on a
       running ring (within 0.72 ns), and the output buffer's ``hold``, raised in the same event,
       steers its flip-flops and gate latch closed while the tails are off, so the bias returns with
       the gate closed. The band code resets to 15, the slowest, so the ring can only slow before
       the gate closes. The shortest pulse reads 47.4%, 42.0% and 49.4% of the ring's period at
       typical, slow and fast.
     - ``clock_gate`` and ``gate_closed`` (``gate`` bench) and ``bias_off_delay`` at every corner;
       logic cases ``reset_locked_24/28/32`` and ``reset_holdover``.
   * - R24
     - A reference runt is taken as an edge, and the proportional pump runs the output up to 3.6%
       fast with the gate open.
     - fabric fault (fast clock)
     - While locked the phase detector ends any lone UP or DN pulse after its clip time (R31). The
       runt then trips the monitor like a missing edge, and the loop relocks on the same band. In the
       model at the nominal parameters, 16 runts of 0.5 to 3 ns at five positions give a fastest
       cycle of +0.42% at every ratio, with the clip time of 0.30 ns that the model bench finds at
       typical (the longest lone pulse, since a shorter one passes whole below the clip's onset).
     - logic cases ``runt_24/28/32``; ``runt_rise`` from the model bench at every corner and ratio.
   * - R25
     - With a 50 or 200 MHz reference the logic declares lock at N times that reference.
     - fabric fault (false lock)
     - vint and vprop stay within the pumps' output range measured at the corner. Before every band
       search the check clock is counted over 256 reference cycles at band 0, and a count outside
       266 to 533 sets ``ref_fault`` and keeps the gate closed; a search that ends at an end code with
       the count still more than 6 off does the same. The window and the references it refuses are
       given with R32.
     - logic cases ``ref_50_24/28/32`` and ``ref_200_24/28/32``.
   * - R26
     - Ratio codes 2 and 3 are compared raw, and two missing reference edges cause a full band search.
     - availability
     - Decoded ratios are compared. Every trip of the monitor, short or long, counts the band in use
       at vref and keeps it if the count lies within 3 of 64. Two missing edges then relock in
       4.56 µs (model, nominal parameters).
     - logic cases ``ratio_3_over_2`` and ``missing_2_24/28/32``.
   * - R27
     - The combined ring deck (bias, ring, div4 and outbuf, band 0, vint 0.25 V, 100 ns ramp) stopped
       under trap at 159 ns at typical, and four open rows blamed the kit. Each kit device alone runs
       clean at every corner and crossing. The stop came from the div4, which oscillates by itself
       while the ring has not started and its input is balanced. A DC path at ``esw`` moved the stop
       by 2 ns only, and a 7 ps step removed it at every corner and crossing.
     - figure untrue
     - The ``ringstart`` bench runs the combined deck under trap with a 7 ps step, named in the deck
       as the bench's own choice. ``esw`` has a 2.7 Mohm path to vss. The kit rows are restated as
       what the combined decks show.
     - ``ringstart`` at every corner; ``make kit`` for the lone devices at every corner and
       crossing.
   * - R28
     - At ss, -40 °C, vcc 1.425 V, the Gm's inputs and the pump's replica amplifier were
       estimated near the end of their headroom at the ends of the vint window, and the ring bench
       reads only three vint points.
     - margin
     - DC sweeps over 0.25 to 0.55 V. On the first Gm the gain at either end stayed within 0.944 to
       0.986 of its gain at vref at every crossing, and the pump currents within 0.30% of their value
       at 0.4 V, so no repair was needed. Rows of the project's own hold the Gm within 0.7 to 1.3 and
       the pumps within 10%.
     - ``gm_sweep`` and ``pump_sweep`` at every corner, and at the slow-cold crossing in
       ``benches/crossings.toml``.

The plan's changed section was then worked by hand by one more reviewer, with the specification,
and each finding below changed what was built.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R29
     - A fixed tail part from a heavily filtered bias is at 27% of its value when the 2 µs reset ends.
       The band search then picks a band too fast and the gain count reads a moving ring.
     - serious
     - Every filter resistor of the ring's bias has one switch for each preset line, closed while
       either line is high (reset, band search and the gain counts). Every filtered node is within
       0.5% of its value at most 0.89 µs (typical), 1.22 µs (slow), 0.64 µs (fast) and 1.29 µs
       (slow-cold) after both supplies, over ramps of 100 ns to 10 µs and supply lags of ±2 µs.
       Band search waits until two successive 256-cycle counts of the reference check agree within
       one.
     - ``ring_filter_settle`` (``ringbias`` bench) at every corner and at the slow-cold crossing, the
       only crossing it has run at on the present ring; logic case ``bias_settling``.
   * - R30
     - A CML latch holds no state without tail current, so at power-up or after a reset the gate
       latch settles open and the first ring cycles reach the fabric; in holdover no reference clock
       can sequence the gate.
     - serious
     - ``gate_hold`` pulls the flip-flops and the gate latch closed with a current that needs no
       bias, from reset until the bias is good, and the bias cell keeps every current on for its
       off-delay after ``bias_en`` falls, so the ring retimes the closing gate with or without a
       reference. ``band`` resets to the slowest code.
     - ``gate`` bench (``clock_gate``) at every corner; logic cases ``reset_locked_24/28/32`` and
       ``reset_holdover``.
   * - R31
     - A pulse-width filter before the phase detector spreads about 2:1 over the corners and passes a
       2.2 ns runt at fast.
     - serious
     - No filter. While locked the phase detector ends a lone UP or DN pulse after its clip time and
       sets the window flag (R24). The lone part lasts 0.17 ns at typical and 0.129 to 0.240 ns over
       the corners and crossings (``pfd_window`` by ``signoff sim``, schematic), and the locked
       pulses at 50 ps of error are unchanged.
     - ``pfd_window`` clip rows at every corner and crossing; ``runt_rise`` from the model bench.
   * - R32
     - At one band code the ring spreads 1.74:1 over the corners, which leaves about 15% between a
       good 100 MHz reference and one at 50 or 200 MHz, and a 64-cycle count is too coarse.
     - serious
     - The check counts 256 cycles at band 0, the code of least spread (1.741:1 over the three
       corners and six crossings), after the bias has settled, with limits 266 to 533 halfway
       between the closest good and wrong references. Every part at its corner's nominal speed
       refuses 50 and 200 MHz. With mismatch (sigma 2.4% at typical, 3.1% at slow_cold, 3.3% at
       fast) a part beyond about 2.2 sigma at fast accepts 200 MHz, and one at slow_cold 50 MHz.
     - logic cases ``ref_50_24/28/32`` and ``ref_200_24/28/32``; ``reference_window`` in
       ``signoff/pending`` for the mismatch tails.
   * - R33
     - The ten-cycle check of R22 as first written, a ratio e9/e0 within ±25% of its prediction,
       fails a healthy loop 15% weaker than its model and passes a loop whose vint is cut at the
       ring.
     - serious
     - The fit of R22 passes a loop 15% weaker (0.85) and a 0.1% free-run drift, and fails half the
       gain and an open proportional path. A cut integral path moves the ten errors by only about 7%
       of the first, so after the ten cycles the pumps are held off for 100 ns and the frequency that
       vint leaves behind must be 0.5 to 1.5 of the ring's gain times the move of vint, both against a
       null run of the same deck with the pumps never enabled, over the same window (with the filtered
       ring bias a free run at another time read -0.68 at slow). The whole loop reads 0.994, 1.001 and
       0.791 at typical, slow and fast, and vint held at the ring 0.094 at typical.
     - ``loop_check`` and ``loop_check_integral`` at every corner; ``tests/test_tencycle.py``; the
       planted faults ``pll_open_proportional`` and ``pll_open_integral``, run at release.

Review of the quiet ring bias
-----------------------------

The redesigned bias path of the ring (R21) was reviewed by hand by one reviewer who had only the
specification and the changed plan, which gave the split tails, the filters and their bypass, the
Gm, the replica and its amplifier, and the first noise, range and settling figures.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Q1
     - At ss, -40 °C and vdd 1.14 V the NMOS bypass of gflt was estimated 0.1 to 0.15 V below its
       threshold, so gflt would settle in 4.5 µs or more.
     - none
     - No fault on the schematic: the filtered nodes settle within 1.29 µs at slow-cold with the
       bypass.
     - ``ring_filter_settle`` at ``slow_cold`` in ``benches/crossings.toml``.
   * - Q2
     - The transistor loop had figures at typical and slow only.
     - serious
     - The loop bench's settling run at fast settled after 3.4 time constants of the loop zero, past
       its end at 3. It now lasts four.
     - ``loop`` bench at every corner.
   * - Q3
     - The filters used the kit's high-resistance poly, which the specification does not list.
     - serious
     - Every filter resistor and the esw path are rppd (1 Mohm at w = 0.5 µm, 20 segments of
       96.6 µm; 2.7 Mohm, 50 segments of 105 µm).
     - ``ring``, ``ringbias`` and ``noise`` benches.
   * - Q4
     - The thermal noise of the 1 Mohm filter resistors was estimated at about 1.2 ps in all.
     - margin
     - No fault: the ``noise`` bench's ``.noise`` holds every device of the probe copy, the filter
       resistors among them, so they are inside its bias and replica lines.
     - ``noise`` bench.
   * - Q5
     - With the supplies up to 2 µs apart, a reset counted from the earlier supply ends before the
       filters settle, and 0.5% of gflt is about 1.7% of frequency.
     - margin
     - Open. The reset must be released from the later supply.
     - ``reset_supply_order`` in ``signoff/pending``.
   * - Q6
     - gflt moves the ring about ten times as much as a control input, so reference-rate ripple on the
       bias nodes makes a spur that the control-node spur method does not see.
     - margin
     - Open.
     - ``bias_ripple_spur`` in ``signoff/pending``.
   * - Q7
     - The Gm's hv sources were estimated near the edge of saturation at slow-cold and vint 0.55 V.
     - none
     - No fault on the schematic: the Gm's gain at either end is within 0.956 to 0.971 of its gain at
       vref at slow-cold, with 352 mV across its sources.
     - ``gm_sweep`` at ``slow_cold``.
   * - Q8
     - The ring tail's tuning part was estimated to keep about 50 mV of headroom at slow-cold at the top
       of the window.
     - none
     - No fault on the schematic: the ``ring`` bench meets every row at slow-cold, with tuning
       monotonic up to vint 0.55 V.
     - ``ring`` at ``slow_cold``.
   * - Q9
     - PMOS bypass switches with their wells on vdd would be forward biased while vdd is late.
     - none
     - No fault: every PMOS switch has its well on its own source side (pbias, pflt1 or vsw), not
       on vdd.
     - ``ring_filter_settle`` with supply lags of ±2 µs.
   * - Q10
     - A preset line stuck high shorts every filter, and the bias noise returns with lock reported.
     - minor
     - Open. The logic must hold both preset lines low in lock.
     - Every logic bench case checks that both preset lines stay low while the gate is open. No
       planted fault holds a line high in lock.
   * - Q11
     - Two equal RC sections have poles near 3 and 21 kHz, not 8 kHz, so the tails' leakage drop
       builds with a time constant of about 52 µs and keeps moving after lock.
     - minor
     - The corners are given as the two poles. The drift is downward, so holdover is not at risk. The
       model's lock and holdover runs do not include it yet.
     - ``ring_filter_drift`` in ``signoff/pending``.
   * - Q12
     - The Gm's noise comes mostly from its hv current sources and fold mirrors, and the replica
       amplifier and the replica's own tails were the largest share of the bias path at slow.
     - margin
     - Open. A replica of four thirds of a stage gave 7.89 ps at slow and N = 24 but left the loop
       bench's free run at slow without an operating point, and an hv input pair for the amplifier
       gave 7.50 ps but left the ring bench at fast without one. Neither is kept.
     - ``pll:spec:jitter`` in ``signoff/pending``.

Review of the quiet ring and the safe fabric
--------------------------------------------

The landed ring redesign, the noise bench, the gate bench and the fabric-fault logic were read
against the specification and the plan by three reviewers, one on the analog cells, one on the
jitter estimate, whose every factor was worked by hand, and one on the runs and their figures against
the project's rules. A clean clone's ``.ci/run`` was timed, and 64 scenarios were run on the
real-number model and the logic. Among them were runt trains, a low-going glitch just after a
reference edge, a reset during band search, a disable during a ratio change, and references at 70,
80, 120 and 150 MHz. The case of R35 was run again on a small idle deck at typical and fast. Every
fabric fault of R23 to R26 was gone from the model. Rows R34 to R45 held on the landed design. Rows
R46 to R48 were found when the plan's section "Before drawing" was worked by hand by one more
reviewer, with the specification and the findings above.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R34
     - Equal ngspice decks were run once within a signoff run, and their log and output files were
       copied to later runs. The model bench at N = 28 and 32 and the loop bench therefore read the
       ring runs that the model bench made at N = 24, against the rule that benches share no
       results. The README and the code said that no run reads another run's results, and the loop
       bench's CPU time depended on which bench ran first.
     - rule broken, figure untrue
     - The sharing, its tests and its paragraph are removed, and every run simulates what it
       reports (``benches/pllbench/spice.py``, ``tests/test_spice.py``, ``tests/test_ring_runs.py``).
     - The ``.ci/run`` of a clean clone, whose run tree holds no shared folder. The CPU of each bench
       is recorded on ``ci_time`` in ``signoff/pending``.
   * - R35
     - With the bias off (idle, reset, power-up) and the preset lines high, the ring's lv PMOS bypass
       switches ``XSWa`` and ``XSWb`` see 1.50 V gate to source at typical and 1.574 V at fast,
       ``XSP1a`` 1.475 and 1.547 V, and ``XMSW`` about 1.5 V drain to gate. The floating band plates
       hold 1.08 to 1.34 V on the lv keepers for as long as leakage allows (idle deck, transient,
       typical and fast). The benches' rshunt gives every node a DC path that silicon does not have,
       and no bench reads lv terminal voltages.
     - reliability (oxide)
     - Mended in the ring. The pbias filter is bypassed by one hv PMOS and one lv NMOS a resistor,
       driven by a NOR of the preset lines and by a level at 0.82 vcc made from vcc alone. ``XMPB``
       sits under an hv cascode with its gate on vcc, ``XMSW`` sits below ``XQSW``, the swing filter's
       bypass and the amplifier tail are hv, the swing and amplifier-bias filters have one bypass each
       on the same decoded line, and the band plates are held by keepers on a level at
       0.45 vcc with a small diode clamp each. An idle deck of bias and ring (vcc 2 µs before vdd,
       bias off, presets as in IDLE, typical and fast, schematic) reads at most 0.87 V on the mended
       devices and 0.57 V on a plate, and a like deck of the amplifier at most 1.04 V.
     - ``lv_stress`` in ``signoff/pending``. The stress bench of the whole IP
       (``benches/stress.toml``) is written, but no run has reached its end: under gear the ring
       does not start, and under trap with 3.3 ps steps as the bias starts and 7 ps after, the run
       at typical stopped 245 ns after bias_en. It is not part of CI, and its rows have no figure
       yet. Its partial raw files, read through power-up, idle and the bias's start, found the
       converter's follower emitters and the bias's enable node over 1.32 V (both mended), and at
       fast still read 1.396 V on the bias's XMBL, 1.367 and 1.362 V on series PMOS in div678 and
       the ring's decode, and 1.341 V at the phase detector's kit gate outputs (README, section "Ring bias, idle and
       the replica amplifier").
   * - R36
     - The replica amplifier, the largest part of the jitter estimate, is out of saturation at slow.
       Its lv input pair sits at a common mode of about 1.075 V with its drains near 0.545 V (Vgd
       about +0.53 V), so gds is 2.2 mS against a gm of 1.7 mS. A saturated pair would give about
       4 mS and about a fifth of the input-referred noise power. ``XMA8`` needs about 0.30 to 0.35 V
       of Vdsat, while the load gate reaches about 0.30 V at the top of band 0 at slow. The
       amplifier's noise reaches the frequency as δf/f = δV/V_swing, three to five times the tuning
       gain of vint.
     - jitter, headroom
     - Mended. The amplifier is a folded cascode: an lv NMOS pair (96 µm, 1 µm) into hv PMOS
       folding sources and cascodes, with an lv NMOS output mirror, so the pair's drains sit about
       0.45 V under vcc. Its bias has its own filtered diode, bypassed by the preset lines. The load
       PMOS devices are 108 µm at 0.4 µm, so the load gate stays at 0.25 V or more.
     - ``replica_margin`` (at least 50 mV of Vds above Vdsat on every signal-path device, vint and
       vprop 0.25 to 0.55 V): 159, 105 and 216 mV at typical, slow and fast in the clean-clone run
       that the README names, and 80 to 208 mV at the six crossings (``replica`` by ``signoff sim``
       of ``benches/crossings.toml``, schematic, commit d66614a). ``jitter`` at every corner.
   * - R37
     - The top of band 0 at slow is 3.888 GHz with 23 to 30 fF of estimated wire a node, which leaves
       about 62 fF a node before 3.2 GHz, and the plan's 3.68 GHz target about 16 fF. The placement in
       ``layout/ring_placement.py`` holds devices the netlist no longer has (a 14 µm replica load
       against 56 µm now, a 40 µm amplifier PMOS against 160 to 320 µm, 16 µm Gm inputs against
       80 µm, and none of the 200 µm hv sources) and no finger straps or TopVia stacks, so the
       estimate is low.
     - range after layout
     - Mended. ``make layout`` places the present devices, with finger straps and via stacks, and
       writes the wire estimate of every net into the schematic (29.6 to 32 fF a ring node, 5 to 9 fF
       a band plate, 78 fF on the load gate). With it the top of band 0 at slow is 3.87 GHz and the
       slowest band at fast 2.24 GHz, after the reserve capacitors grew from 107 to 117 fF a node.
     - ``ring`` at slow in the clean-clone run that the README names. Without the reserve
       capacitors the top of band 0 at slow rises from 3.89 to 6.91 GHz with 4.8% least overlap
       (``ring`` by ``signoff sim`` on a copy without them, schematic, commit 3a0de45), far more
       than the 15% asked. The six crossings: ``ring`` by ``signoff sim`` of
       ``benches/crossings.toml`` (README).
   * - R38
     - The noise bench files the ring tails under the bias path and maps them only through their DC
       frequency sensitivity. A switched pair steers its tail's white noise into whichever node is on,
       so that noise also reaches the phase through the impulse sensitivity near 2f0 and 4f0. At
       1.5 mA, with gm about 17 mS, each tail gives 1.8 to 2.6e-22 A²/Hz against 4.4e-22 A²/Hz for the
       whole ring core a stage, which is 40 to 60% more ring-core noise power.
     - figure low
     - The tails are sorted apart from the bias. Their white noise is read as current into the held
       ring nodes and reaches the phase through the impulse sensitivity, with the measured correlation
       of each stage's two nodes, and only their excess over a fitted white level goes through the DC
       sensitivity. Because the tail's current goes into both nodes fully correlated while its pair
       switches, where the two nodes' sensitivities cancel, the tails add 7 to 17% of the ring
       core's power, not 40 to 60% (``noise`` bench in the ``.ci/run`` of commit a901af3).
     - The ``noise`` bench's ``jitter`` row at every corner and ratio, and ``tests/test_noise.py``.
   * - R39
     - The twelve held points of the cycle fall on the moments when a pair balances (120° and 300° for
       stage a), where shot and base-resistance noise peak at about ten times the loads' for about
       15°, but each point weighs 30°. The ring-core power comes out 1.2 to 1.8 times too high, and a
       few degrees of asymmetry move it by ±50%.
     - figure unstable
     - Eight held points over one sixth of the cycle, read at all six nodes, give 48 phases of stage a
       7.5° apart, because the ring repeats itself every sixth of a cycle with its nodes relabelled
       (checked on each run's waveforms). The 12-point figure is printed beside the estimate as
       ``jitter_12_phase_ps``. The two agree within 0.3% at every corner and ratio (``noise`` bench in
       the ``.ci/run`` of commit a901af3), so the balance moments carry less weight than feared.
     - The ``noise`` bench's ``jitter`` row at every corner and ratio, and ``tests/test_noise.py``.
   * - R40
     - The loop transfer that shapes the ring noise is the linear model's at the statically counted
       trim, while the ten-cycle transistor runs fit 0.83 to 0.95 of the model's gain. At 0.887 the
       bandwidth falls from 2.83 to 2.51 MHz and more ring noise reaches the output. The pump term
       applies the on-time fraction to the flicker noise as well as to the white noise.
     - figure low
     - Every source is shaped by the loop at the logic's trim twice, with the model's pump currents
       and with both scaled by 0.8, and ``jitter_ps`` holds the larger. The pumps' white noise is
       scaled by the on-time fraction and their flicker noise by its square, and the detector and
       divider term is printed as an allowance. With 0.8 of the gain the estimate rises by about 14%,
       to 7.71 to 9.24 ps, which misses 8 ps at typical and slow (``noise`` bench in the ``.ci/run`` of
       commit a901af3, and ``pll:spec:jitter`` in ``signoff/pending``).
     - The ``noise`` bench's ``jitter`` row at every corner and ratio, and ``tests/test_noise.py``.
   * - R41
     - Row ``loop_check`` read a pass flag. The limits of 0.65 to 1.5 on the fitted gain lived in the
       bench's code (``benches/pllbench/tencycle.py``), so the project judged the gain and signoff saw
       only 0 or 1.
     - rule broken
     - The loop bench prints the fitted gain (``loop.check_gain``), and row ``loop_check`` holds it
       within 0.65 to 1.5. The other parts of the ten-cycle check have rows of their own
       (``loop_check_fb_missing``, ``loop_check_fb_extra``, ``loop_check_pump_time``,
       ``loop_check_vint_sign``, ``loop_check_vprop_sign`` and ``loop_check_decay``). The planted
       fault ``pll_open_proportional`` still fails ``loop_check`` on the gain: 0.282 at typical, against
       0.885 for the healthy loop (``loop`` bench by ``signoff sim`` at typical on a patched copy and on
       the project, commit 72afbc9, schematic).
     - ``loop_check`` and the other ``loop_check_*`` rows at every corner, ``tests/test_tencycle.py``
       and ``tests/test_measure.py``, and the planted fault ``pll_open_proportional`` at release.
   * - R42
     - Several figures named no run or the wrong one. The README gave a lock time of 18.2 µs beside
       the table's 23.50 µs, model CPU times with no run, a noise breakdown from a run before the
       clipping detector and loop gains from an unnamed ``signoff sim``, and it called "the same run"
       the source of plots that ``make loop`` and ``make ring`` write.
     - figure untrue
     - The README's figures name the clean-clone CI run, or the ``signoff sim`` or ``make`` command and
       commit that made them, and whether they come from the model or the schematic. The lock time,
       the model CPU and the noise breakdown are taken from that CI run, the ten-cycle figures from its
       rows, and the plots name the command and commit that wrote them. Entries of "Design failures"
       whose figures name no run give the commit at which they were recorded.
     - A reading of the README against the report of the clean-clone CI run. This is a reading, not a
       test.
   * - R43
     - ``tests/cases/model_nominal.params`` holds values copied from earlier simulations (clip time
       0.30 ns, bias off-delay 44 ns, the pump range) with no run named, and "Control logic and
       models" calls its synthetic band table the typical design.
     - figure untrue
     - The file is called a nominal test set, and every value in it is a round design value: the
       pumps give 0.75 and 6.0 µA a unit, the pump range is 0.02 to 1.15 V, the overlap 0.8 ns and the
       bias off-delay 40 ns. "Control logic and models" calls it a test set and gives the figures that
       the model prints with it.
     - The same reading as R42, with the parameter file beside the clean-clone report. This is a
       reading, not a test.
   * - R44
     - The model bench accepted up to four pump-trim solves that ended in ngspice's transient
       fallback, which gives no DC point, and it checked only the integral pump's steps. The
       unexplained ratio of 6.5 between the proportional and the integral pump at code 31 fits such a
       value.
     - a check that cannot run passes
     - The model bench marks each pump-trim solve in an ordered log. A solve that ended in the
       transient fallback is solved again with the operating point of the nearest good code as node
       sets, and the bench fails if it falls back again. The proportional pump's code steps are held
       as tightly as the integral's, within 25% of their mean. The ratio of 6.5 was not a fallback
       value: it read the same at slow, where no solve fell back, because the deck held vprop at the
       bias cell's own vref and the proportional DN current pulled vref down above about 130 µA. vprop
       now follows vref through a voltage follower, and the ratio reads 8.000 at every code.
     - The ``model`` bench at every corner, ``tests/test_modelbench.py``, and "Design failures",
       section "Pumps".
   * - R45
     - References at 70 and 80 MHz lock at N times the reference (1.92 to 2.56 GHz) on the model,
       inside the window given in "Control logic and models", section "Reference check" (70 to
       140 MHz at typical). 120 and 150 MHz are refused. The window is set by the ring's spread at one
       code, so it cannot be made narrower without a timebase that does not come from the reference.
     - limitation, as documented
     - None in this design.
     - ``reference_window`` in ``signoff/pending``. The references at 70, 80, 120 and 150 MHz are not
       among the logic bench's cases.
   * - R46
     - Filtering the load gate below the loop bandwidth freezes the load, and with the load frozen
       the tail current moves the ring the wrong way (-0.21 GHz/V against +1.99 GHz/V through vint at
       typical, N = 32). With the filter modelled as a first-order lag on the load, a corner at
       0.3 MHz puts the closed-loop poles in the right half plane, 1 MHz gives 13.8 dB of peaking and
       3 MHz 3.7 dB, and even 20 MHz widens the loop to 4.5 MHz at +20% gain. The gain count and the
       trim see only DC, so only ``loop_check`` would notice.
     - loop unstable
     - Mended. The load gate is not filtered; it carries only 0.5 pF to vcc that damps the replica
       loop. The swing reference and the amplifier's bias are filtered.
     - ``vprop_lag`` at typical, slow and fast (README) and at the six crossings (1.79 to 2.57 ns,
       ``vprop_step`` by ``signoff sim`` of ``benches/crossings.toml``, schematic, commit d66614a),
       after the tuning master went to 1/1.28 of a tuning tail and the vprop pair to 0.5 µm.
       ``loop_check``.
   * - R47
     - The stress rule, applied as hv wherever a node can sit at vcc, makes the tail filter's NMOS
       bypasses hv. At slow-cold pbias is 0.46 V, so an hv NMOS gets 0.68 V of drive against about
       0.83 V of threshold and stays off. Unbypassed, the two 1 MΩ, 20 pF sections leave pflt 0.96 V
       off at the end of the 2 µs reset and the ring dead for about 140 µs, and search, reference
       check and gain count see no ring.
     - start-up fails (R29 again)
     - Mended. The lv NMOS bypasses of the pbias filter stay, with their gates on ``nbyp``, a level at
       0.82 vcc (1.17 to 1.29 V) from vcc alone, pulled to vss while the pumps run. The hv PMOS beside
       them takes over where pbias is high.
     - ``ring_filter_settle``: 1.32, 1.74 and 0.99 µs at typical, slow and fast over the nine ramps and
       lags, vcc 2 µs first among them (the clean-clone run that the README names, schematic), and
       1.79 µs at the slow-cold crossing over the same nine (``ringbias`` by ``signoff sim`` of
       ``benches/crossings.toml``, schematic, commit d66614a).
   * - R48
     - A larger swing costs frequency one for one at the same tails and capacitance, so the top of
       band 0 at slow falls from 3.888 GHz to 3.02 GHz at 0.45 V and to 2.72 GHz at 0.5 V. Paid in
       current it costs about 2.4 mW (27.3 mW at typical), and paid in capacitance it leaves about
       42 fF a node for wire growth at 0.45 V. At 0.5 V with the tails raised, reverse injection of
       the on-transistor reaches about 9% at 105 °C, and the fixed load resistor leaves the PMOS no
       share of the load at vint 0.25 V and 105 °C.
     - range, headroom
     - Mended. The swing reference is 4.5 kΩ at 100 µA (0.47 V measured at typical, 0.40 to 0.50 V over
       corners and crossings), paid in tail current: every tail and the replica are 9/7 of their
       former size. The fixed load resistors are unchanged, because at vint 0.25 V the PMOS already
       carries 23 to 34% of the replica's load.
     - ``ring`` at typical, slow and fast and the replica bench, and ``power`` in the clean-clone run.

Two notes went with the review. With 0.4 times the ring gain the trim lands on code 31 and the loop
keeps 0.97 to 0.985 of its gain, so calibration succeeds there and no ``cal_fail`` is due. A reset
moves the divider to N = 32 about 1 ns before the output gate has closed, but the pumps are already
off and the ring is slowing, and no output cycle changes.

Review of drawing and the finish
--------------------------------

The plan's section "Drawing and the finish" was worked by hand against the landed design, with a
clean clone's ``.ci/run`` of the landed commit on a loaded machine of the same kind. Rows R49 to R53
concern the split of the ring into ``vcocore`` and ``vcobias``, the probes and the stress bench, and
are taken up with that work and with the drawn core. The rows below concern the runs CI makes.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R54
     - At fast the ``replica`` and ``gm_sweep`` decks reached their first point only through
       ngspice's transient fallback, which signoff noted, so ``replica_margin`` and the four
       ``gm_*`` rows at fast rested on a point that may float or be unsettled.
     - a check that can't run passes
     - Mended. Both are command benches (``benches/seeded_deck.py``). The bias is solved with its
       diode loads and the ring alone on the measured current at the deck's first point, and the
       unchanged deck gets those points as node sets. The bench fails on a transient fallback, on a
       node set that ngspice drops and on a missing figure. At fast the rows read 216.2 mV and
       9.46 mV for the replica as before, and 0.988, 0.976, 0.986 and 0.979 for the Gm against
       0.986, 0.982, 0.989 and 0.979 from the fallen point.
     - ``replica`` and ``gm_sweep`` by ``signoff sim`` at typical, slow and fast with no fallback
       (commit 3b46c80, schematic), and the clean-clone run that the README names.
   * - R55
     - ``.ci/run`` of the landed commit failed on a loaded 8-core machine after 117 minutes, its ring,
       noise and model benches past their time-outs, because with more ngspice runs than cores each
       run took up to twice its CPU.
     - CI refuses landings
     - In part. Every bench gets at least three times its wall time at half speed. The model bench
       measures only the bands and trim codes that its ratio can reach and bisects its thresholds,
       the loop's preset trim takes a slope only between runs on the same options, the gate bench
       releases its holds sooner after the ring starts, and the model and loop benches start fewer
       ngspice runs at once. The total CPU is not yet half of what
       it was (``ci_time``).
     - The CPU table in the README, from clean-clone runs before and after on this machine.
   * - R56
     - The ten-cycle and null runs step at 10 ps, 31 steps a cycle at 3.2 GHz, under the project's 50
       a cycle, and no run showed what the step does to their figures.
     - figure unshown
     - Kept at 10 ps, with the difference recorded. At typical a 6 ps pair ran the free ring 0.23%
       faster, which the preset trim took up (vint 0.4063 against 0.4095 V). The fitted gain read
       0.859 against 0.846, the pump-time slope 0.967 against 0.976, vint's move 0.437 against
       0.479 mV, vprop's offset 2.29 against 2.53 mV, the decay 0.194 at both, the integral ratio
       0.978 against 0.934 and the power 26.86 against 26.88 mW, each within about a tenth of its
       distance to its limit, for 1.6 times the CPU.
     - The ``loop`` bench at typical with both steps (``signoff sim``, commit eeff7cf, the 6 ps run
       on an uncommitted copy), schematic.

Divider at a crossing
---------------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R57
     - At ss with bcs passives div4's second stage, clocked by the first stage's output, divided by 2
       in CHECK.
     - false calibration failure
     - Mended: second stage at 0.3 mA, 20 µm clock pair.
     - ``divchain`` at every corner and crossing.
