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
     - ``tests/test_model.py`` holds the model to the hand figures. The ``loop`` bench prints the
       model's bandwidth and peaking from the measured blocks at typical. The ``model`` bench rows are
       not built yet (pending).
   * - R2
     - The trim set the code proportional to N over gain while the current goes as 8 + trim, so twice
       the nominal gain gave 1.5 times the loop gain and 6.4 MHz.
     - serious
     - 8 + trim = round(8·G0·N/measured gain), clamped to 0..31.
     - Not built yet: the logic bench case with the ring gain at 0.5 and 2 times nominal is pending.
   * - R3
     - A pump current of ΔV_BE/R and an rppd filter R make I·R rise with absolute temperature, which the
       trim cannot see (5.4 MHz at slow, 1.74 dB at fast).
     - serious
     - Current-mode bandgap (V_BE/R1 + ΔV_BE/R2 on rppd), so I·R is flat and tracks the filter's R.
     - The ``bias`` cell is built this way. The ``model`` rows at slow and fast and the temperature
       crossings are pending.
   * - R4
     - A three-step binary band search brackets the target from one side and can end on a band that
       needs more tuning than the ±8% range.
     - serious
     - After the search the neighbouring code is counted too and the nearer kept; 16 bands 3 to 7% apart.
     - The ``loop`` bench picks its band this way from the measured band table. The logic bench case
       with a target beside a band edge is pending.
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
       ``output_low``, ``output_high``, ``band_overlap``). The slow-cold crossing is pending.
   * - R7
     - A series-gated npn13G2 latch needs about 2 V. At 1.5 V the clock pair's base-collector junction
       was forward-biased and the dividers and gate latches could not toggle.
     - serious
     - npn13G2 pairs on the upper level only; an sg13_lv_nmos clock pair at about 0.8 V common mode
       through a level shifter.
     - ``div4`` bench at 3.2 and 3.6 GHz at every corner (rows ``div4_3g2``, ``div4_3g6``,
       ``converter_3g6``). The slow-cold crossing and the ``gate`` row are pending.
   * - R8
     - In holdover the preset switches and the off UP branch sit above vint, so leakage pushes the
       frequency up without end.
     - serious
     - A 30 to 60 nA bleed sink on vint while the pumps are off; upward leakage under 20 nA.
     - The bleed is in the ``pump`` cell. The holdover rows of the ``model`` bench are pending.
   * - R9
     - A PTAT ring bias moved the frequency by -21% at -40 °C and +24% at 105 °C, and the CI corners
       pair process and temperature so that they cancel.
     - serious
     - The replica swing reference comes from the same current through rppd, so frequency follows
       1/(R·C); the band span is 2:1.
     - ``ring`` bench at every corner. The crossings at typical process and at -40 and 105 °C are pending.
   * - R10
     - With div678 dividing by 8 at ratio 28 the loop locks 14% fast with lock asserted.
     - serious
     - A separate divide-by-8 check clock must count exactly 2·N per lock window.
     - The check output ``chk`` is in the ``div678`` cell. The logic case and the div678 circuit fault
       are pending.
   * - R11
     - The transistor loop of 1.5 µs was estimated at 40 minutes a corner.
     - minor
     - The bench prints its own CPU time, and the run length is set from it (see R14).
     - ``loop`` bench prints ``cpu_s``: 1201 s and 1306 s at typical in two runs, recorded in the README. The closed run uses a
       10 ps maximum step (about 31 a ring cycle), because 6.25 ps would take about 40 minutes.
   * - R12
     - With a dead ring both gain counts are zero and the trim divides by zero.
     - minor
     - A gain of zero or less sets ``cal_fail`` before the division.
     - Not built yet: logic bench calibration-failure case pending.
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
     - Not built yet: the ``model`` bench (``pll:spec:holdover_rise`` in the pending list).
   * - S2
     - The dividers were sized for 800 MHz, but band search and acquisition can drive the ring near its
       top. A divider that drops pulses there makes fb look slow and drives the ring to its limit.
     - serious
     - div4, cml2cmos and div678 must count correctly up to the ring's highest reachable frequency at
       every corner. Band 0 with vint at 0.55 V and vprop at 0.66 V reaches 4.84 GHz at typical, 3.66 GHz
       at slow and 6.58 GHz at fast (dev runs on the ring with its real loads). The chain counted exactly
       from a 7 GHz CML driver at every corner and at both crossings, with no circuit change.
     - ``div4`` bench rows ``div4_top`` and ``div678_top`` at 7 GHz, every corner.
   * - S3
     - With the reference leading by 2 ns the window flag is high only from 0.5 to 2 ns after the edge,
       so logic that samples it on the next reference edge misses it and can declare a false lock.
     - serious
     - ``win`` is a sticky flag in the ``pfd`` cell, set by the pulse-width detector and cleared only by
       ``winclr``. The logic must read it and then clear it.
     - ``pfd_window`` bench for the flag. The logic part is not built yet (``win_clear``).
   * - S4
     - Lock needs exact counts, but in lock fb edges lie within tens of picoseconds of the window's
       reference edges, so a healthy loop can read 63, 64 or 65.
     - serious
     - Count fb on its falling edge, carry both counts through a safe crossing, and accept 2·N ± 1 for
       the check count (a wrong modulus moves it by at least 8).
     - Not built yet (``lock_count``).
   * - S5
     - The reference-loss monitor can trip during pull-in when fb's falling edge crosses a reference
       edge, tristating the pumps with the reference present.
     - serious
     - Hold the monitor's output inactive until lock is declared, arm it before the gate opens and
       disarm it once the gate has closed for relock; test starts at phases across the whole period.
     - Not built yet (``monitor_arming``).
   * - S6
     - A band chosen cold may not hold lock hot. The plan had no drift budget and every run searches its
       band at its own temperature.
     - serious
     - Measure the drift and size the tuning range for it; after loss of lock close the gate and search
       again. Dev runs at typical process gave +3.0% at code 4 and +6.1% at code 15 from -40 to 105 °C,
       against ±8% of tuning.
     - Still open (``band_drift``).
