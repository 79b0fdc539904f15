Design failures
===============

Each entry is a failure met while the loop was built and taken to its corners, with its cause and
the fix that was kept. Figures come from schematic runs at the corner named.
Where the figures of an entry name no run of their own, the entry gives the commit at which it was
recorded.

Behavioural loop
----------------

Loop did not settle within 0.6 µs
  The behavioural loop with the plan's numbers still had 78 ps of error between 0.4 and 0.6 µs after a
  1 ns step (behavioural model, recorded at commit e0b1d9b). The cause is the slow tail of a type-II
  loop: the integral path must give back the charge of the first lobe through a negative error that
  decays with the loop zero (0.25 MHz). The loop was kept, because the tail follows from the bandwidth
  and peaking rows, and the transistor run was lengthened instead.

First behavioural run started with a 9 ns DN pulse
  The feedback phase integrator started at a whole cycle, so the PFD saw an fb edge at time zero and
  held DN until the first reference edge (behavioural model, recorded at commit e0b1d9b). The
  integrator now starts half a cycle in.

Filter and bias
---------------

vref moved 2.2 mV for 20 µA
  Drain-induced barrier lowering in the 0.5 µm follower as its drain swings about 27 mV. The follower
  and its replica were lengthened to 2 µm, which gives 1.7 mV (schematic, recorded at commit e0b1d9b).

vhi was first 10 mV low, then 13 mV high
  The PMOS source of the vhi ladder ran out of headroom, and the follower's internal node drifted with
  temperature. A four times wider replica, a wider mirror diode and one more follower finger fixed
  both (schematic, recorded at commit e0b1d9b).

vref dipped 26 mV for a 100 µA pulse of 3 ns with 5.4 pF of decoupling
  The follower's internal pole near 60 MHz is too slow for the pulse, so the capacitor carries the
  charge (schematic, recorded at commit e0b1d9b). The decoupling was raised to 27 pF. An early bench
  also had the two pulses of opposite sign swapped, which hid the dip.

Bias start-up stalled for about 6 µs at the fast-hot and slow-cold crossings
  Below the diode knee both core nodes are equal, so the amplifier sees no error. A threshold sense
  released too early and a resistor compare had too little gain. A half copy of the core current
  against a 200 kΩ rppd, followed by two inverters, now holds the kick until the current passes about
  60% of nominal (schematic, recorded at commit e0b1d9b).

Mirror currents ringing after a fast supply ramp
  After a 100 ns ramp the mirror currents had not settled within 15 µs at slow-cold, and their finals
  differed by 0.5% between ramps. Trap integration kept the capacitor currents ringing. Gear
  integration settles them in 0.41 µs with equal finals, so every ramp uses gear (schematic, recorded
  at commit cda331a).

Power-up stopped at the bias core's npn13G2
  With vcc 2 µs after vdd and a 1 µs ramp at ff with wcs passives, the ramp stopped at ``xbias.xq1``
  at the default reltol. reltol 1e-4 completes every ramp. Under trap, a 100 ns ramp of the ring bench's
  deck stops at a smooth point at ``xbias.xq1`` or ``xvco.xqr``, and no model or option change found a
  cause in the circuit. The core loop has 86 to 90° of phase margin at every corner (schematic,
  recorded at commit cda331a).

False DC states of the bias at fast with slow passives
  At ff, -40 °C with wcs passives Newton lands on DC states in which the diode-connected Q2 carries
  substrate current and the bias currents read 2 to 18% high (schematic, recorded at commit cda331a).
  The pump and bias bench measures by transient from power-up instead.

Pumps
-----

Trim steps off by ±4%
  A shared cascode's gate-source voltage moved with the code, and the NMOS mirrors had a low output
  resistance. Each branch got its own cascode at the reference density (schematic, recorded at commit
  e0b1d9b).

Bleed at twice its target
  A single 1/11 µm device in weak inversion did not scale with W/L against the 2 µm reference fingers.
  Six reference fingers in series give 35 to 42 nA at every corner (schematic, recorded at commit
  e0b1d9b).

Integral mismatch up to 5% in five mismatch samples
  Sink against replica threshold mismatch in weak inversion with 1 µm devices. Length 2 µm and four
  times the area bring the worst of 20 samples to 4.4% (schematic, recorded at commit e0b1d9b).

UP pulse 7 to 10% short with a slow tail of wrong charge
  The dump node drooped 50 to 80 mV during a lone pulse and the sink's drain then shared charge with
  the output. Dump capacitors of 0.73 pF and 3 pF and a 16 µA tail on the proportional dump buffer
  bring the charge within 2% (schematic, recorded at commit e0b1d9b).

±40 fC a cycle on vprop for 250 ns after enable
  Disabling stopped the current sources, so the replica loops restarted from zero. With en low both
  pumps now steer into their dump nodes with the sources kept on (schematic, recorded at commit
  e0b1d9b).

Proportional pump 6.5 times the integral at code 31
  The model bench's pump-trim deck held vprop at the bias cell's own vref through a 0 V source, so
  the proportional pump's whole DN current was drawn out of vref. Above about 130 µA vref collapsed
  (to 0.05 V at code 31 at slow), and the DN current stayed at 132.5 µA from code 17 up at slow and
  164 µA at fast, while UP kept 8.0 times the integral. The mean of the two read 6.5 at code 31 at
  every corner, also at slow, where no solve fell back (run folders of the ``.ci/run`` of commit
  3dc3ad8, and a one-off run of the trim deck at slow on those corner files). It was neither a
  fallback value nor the pump's own. Fix: vprop follows vref through a voltage follower, so no pump
  current loads vref. The deck then gives 8.000 times the integral at every code at slow and fast.

Pump-trim solves accepted from the transient fallback
  At fast up to four of the 65 pump-trim solves ended in ngspice's transient fallback, and the bench
  accepted them because the integral pump's code steps looked regular. The fallback's values came
  within 0.2% of the DC solves, but they are not DC points. ngspice writes its notes unbuffered
  and its echo lines buffered, so the log could not tell which solve fell back. Fix: the trim deck
  runs with its output line-buffered and marks each solve in the log, and each solve writes its
  operating point. A solve that fell back is solved again on its own with node sets from the
  nearest code of the same side that did not, and the bench fails if that one falls back too. At
  fast, N = 24, three solves fell back (DN at codes 1 and 29, UP at code 2) and each converged from
  its neighbour (one-off run on the corner files of the same CI run). The proportional pump's code
  steps are now checked as the integral's, within 25% of their mean.

Output buffer and clock gate
----------------------------

Clock bias came out at 0.68 V instead of 0.8 V
  Narrow rppd (0.5 µm) gives less resistance per length than the first hand estimate. The lengths were
  resized from simulation (schematic, recorded at commit e0b1d9b).

Tails in triode at slow-cold
  A 0.75 V clock common mode left too little headroom against the NMOS threshold at ss and -40 °C.
  The common mode was raised to 0.9 V, and the clock pairs, the mirror unit and the converter pair were
  widened. Tail headroom is now 0.17 to 0.27 V (schematic, recorded at commit e0b1d9b).

Output duty cycle drifted from 41.5% to 47% in the first 10 ns of a bench run
  The bench clock started from an unbalanced operating point and the coupling capacitors took about
  9 ns to recentre (schematic, recorded at commit e0b1d9b). The bench clock now starts at mid level.
  On chip the ring runs long before the gate opens.

Divide-by-4 and converter
-------------------------

div4 swing fell to 254 mV at slow-cold
  The tails, at 50 µA/µm, sat at 0.11 to 0.15 V under a 0.8 V clock common mode and were in triode
  (schematic, recorded at commit e0b1d9b). The clock bias was raised to 0.88 V and the tail and
  reference widths doubled.

Converter duty cycle of 30% at 3.6 GHz, slow-cold
  At ss, -40 °C and 1.14 V the supply is barely above two thresholds, so the first self-biased
  inverter was too weak at 900 MHz. It was widened three times, the second stage to match, and the
  coupling capacitor raised to 216 fF. The duty cycle is now 49.6% (schematic, recorded at commit
  e0b1d9b).

Divider bench read a ratio of 3.43
  The measures counted glitches while the divider started (schematic, recorded at commit e0b1d9b).
  They now start at 8 ns.

Divider bench printed no power
  A deck parameter is not evaluated inside a control-section expression. The bench reads the supply
  node's voltage instead.

div4 divided by 2 at ss with bcs passives
  Behind the running ring on its own bias, at ss, 105 °C, 1.14 V and 1.425 V with bcs passives and
  wcs HBT, div4 gave wrong periods at every point: 9 of 44 at band 0 with vint at vref (4.42 GHz),
  24 of 55 at vint 0.55 V (4.78 GHz, one chk period of 60 ring cycles), and every period at bands 2
  and 4 (3.85 and 3.41 GHz), where it toggled every one or two ring cycles; at band 2 every chk
  period was wrong, 16 to 27 cycles (an earlier form of ``divchain``, which counted each output in
  ring cycles, by ``signoff sim``, schematic, cells of commit 9d5baf5). So CHECK's count falls short and band search never starts there. Cause: the second
  stage is clocked by the first stage's output, which swings about ±0.2 V with ripple at the ring's
  rate, while its 6 µm clock pair at 0.5 mA needs 0.27 V for 90% of its tail at ss and 105 °C (lone
  pair with an ideal tail, DC sweep), so neither of its latches held and it raced through. The
  divider bench missed it: it drives div4 from a stand-in at three frequencies and scores an average
  ratio over many periods. Tried and dropped: a Johnson counter with both flip-flops on the ring's
  clock divided by 2 as well (16 of 48 periods wrong at band 0), because the first stage's clock
  pair does not steer its whole tail either; and a 40 µm second clock pair at 0.5 mA counted right
  at ss with bcs passives but loaded the first stage so that div4 divided by 2.27 at 8.5 GHz at
  slow. Fix: the second stage runs at 0.3 mA with 1.07 kΩ loads (the same 320 mV) and a 20 µm clock
  pair, which needs 0.15 V for 90% of its tail there, behind 300 fF coupling capacitors. The
  ``divchain`` bench now counts every period of div4, the converter and chk at six points from
  band 15 to the top of band 0 and through a band switch from 15 to 0, and finds none off its count
  at typical, slow, fast and the six crossings, the ring from 1.484 to 6.743 GHz (``signoff sim`` of
  ``benches/crossings.toml``, schematic, commit 67908e1, at slow and slow-cold commit 426c198).
  The divider bench meets every row at typical, slow and fast and reads within its rows at the six
  crossings on these cells.

Ring
----

No headroom for the Gm at -40 °C
  With sg13_hv_pmos inputs the pair needs \|V_GS\| of 0.75 to 0.8 V when cold, so vint at 0.55 V left
  under 0.15 V for the source current at 1.425 V. The inputs are sg13_lv_pmos with each n-well tied to
  its source, fed from sg13_hv_pmos sources; no lv terminal pair exceeds 1.32 V (schematic, recorded
  at commit e0b1d9b).

Replica loop did not regulate
  The replica collector sat at 0.97 V against a 1.10 V target, because small hv PMOS mirror diodes
  needed 1.25 V of gate drive and pushed the amplifier pair into triode. Wider diodes, a 2:1 output
  mirror and a 100 µA tail fixed it, with 52 MHz of loop bandwidth (schematic, recorded at commit
  e0b1d9b).

First ring ran at 12 to 15 GHz
  The hand estimate of the device capacitance on each ring node was far too high (ring frequency from
  the schematic, recorded at commit e0b1d9b). A fixed 158 fF cap_cmim on each of the six nodes sets
  the band plan.

Low bands drifted +12% from -40 to 105 °C
  The band switches' on-resistance against 25 fF units was significant at 2 GHz and grows when hot,
  so f_low at fast-hot rose to 2.59 GHz. Switches three times wider cut the drift to +6% (schematic,
  recorded at commit e0b1d9b).

Band-plate keeper overstressed
  With its gate on vdd the keeper saw 1.37 V from gate to drain at fast, because an off plate dips to
  -0.1 V (schematic, recorded at commit e0b1d9b). The keeper gate now hangs on the iref node.

Fastest band too slow for layout
  The fastest band reached 3.229 GHz at ss, -40 °C on the ring bench, because each node carried a
  fixed 158 fF and the loads were half PMOS. A 107 fF fixed capacitor, 431 fF of switched units, a 60%
  rppd share of the load and the wire estimate of a first placement give 3.968 GHz there (ring bench,
  schematic, recorded at commit cda331a).

Overlap lost when hot with a narrow load PMOS
  With 54 µm load PMOS devices the overlap was 2.37% at ss with bcs passives and 105 °C, because the
  replica ran the load gate out of range. 84 µm devices give 5.79% (schematic, recorded at commit
  cda331a).

Too little downward tuning when cold
  With two thirds of the load in rppd, band 0 tuned only -5.9% downward at slow-cold and the overlap
  was 3.9%. A 60% rppd share gives -8.2% and 7.9% (schematic, recorded at commit cda331a).

Ring operating point at fast with slow passives
  Band 0 at vint 0.25 V fails the combined operating point at ff, -40 °C with wcs passives
  (``timestep too small`` after gmin and source stepping), also when run alone, while the same band at
  0.4 V converges (schematic, recorded at commit cda331a). This crossing stays open.

Thin oxide across vcc with the bias off
  With the bias off and the preset lines high, pbias and the swing reference float up to vcc, so
  the lv PMOS bypasses of the pbias filter saw 1.47 to 1.55 V from gate to source, the lv NMOS
  bypass on the preset line that is low 1.5 V from gate to drain, and the pbias sink ``XMPB`` about
  1.5 V from drain to gate. The band plates, coupled up by the ring nodes during the supply ramp,
  held 1.06 to 1.40 V on lv keepers whose gates sat on iref, which is 0 V with the bias off (idle
  deck of bias and ring, vcc 2 µs before vdd, typical and fast, schematic, at commit 855c63a). Fix:
  the pbias filter has one hv PMOS and one lv NMOS bypass a resistor, driven by a NOR of the preset
  lines (``run``) and by ``nbyp``, a level at 0.82 vcc made from vcc alone and pulled to vss while
  ``run`` is high. ``XMPB`` sits under an hv cascode with its gate on vcc. The keepers' gates sit on
  ``vkeep`` (0.45 vcc), and a small diode-connected lv NMOS holds each plate under 0.6 V through a
  100 ns vcc ramp. The same deck then reads at most 0.87 V on these devices.

Filter bypass too slow with an hv PMOS
  With the bypass PMOS made hv at the old width (10 µm and 4 µm) and the NMOS gate at 0.77 vcc, the
  filtered bias settled 2.86 µs after the supplies at slow (``ringbias`` by ``signoff sim`` at
  typical, slow and fast, schematic), against 2 µs, because pbias sits at 0.58 V at slow, where the
  hv PMOS is barely on. hv PMOS four times wider read 2.05 µs. With the NMOS four times wider and its
  gate level at 0.82 vcc, it reads 1.35 µs (``ringbias`` by ``signoff sim`` at slow, schematic).

Ring 7% slow after cascoding the pbias sink
  With the cascode's gate at 0.77 vcc, the pbias sink ``XMPB`` sat at about 0.35 V of drain voltage,
  near the edge of saturation at slow, and every mirrored current fell. Every band read 6.4 to 7.3%
  slower (``ring`` by ``signoff sim`` at slow, schematic, with the old wire estimate). With the
  cascode's gate on vcc the sink keeps its old drain voltage, and the bands came back.

Fastest band at slow under 3.68 GHz with the placement's wire
  The placement of the present devices, with finger straps, via stacks and the wire of the band
  plates, the emitters and the bias nets, put the top of band 0 at slow at 3.651 GHz, against
  3.888 GHz with the first placement's six ring-node figures (``ring`` by ``signoff sim`` at slow,
  schematic). The ring nodes themselves gained only 0 to 7 fF. The plates gained 5 to 9 fF each,
  which raises every off bit's capacitance.

Slowest band at fast too close to 2.4 GHz after the 0.45 V swing
  With the larger swing paid in tail current and the 108 µm loads, the whole band table rose, and
  the slowest band at fast read 2.293 GHz, 4.5% under 2.4 GHz against the 5% the band plan keeps,
  while band 0 at slow reached 4.048 GHz (``ring`` by ``signoff sim`` at typical, slow and fast,
  schematic). Reserve capacitors of 117 fF in place of 107 fF give 2.253 GHz and 3.894 GHz.

Gate bench released the hold before the ring had started
  After the ring's bias was made safe with the bias off and the replica amplifier was folded, the
  ring started 621, 813 and 474 ns after ``bias_en`` at typical, slow and fast, against 480, 694 and
  288 ns, so the bench's shortened hold fell before the ring ran and the first enable passed no
  pulse (``gate`` in a ``signoff run`` on the schematic). The logic itself waits 2 µs. The bench now
  releases the hold about 110 ns after the new start times. Which change delays the start has not
  been isolated.

No edge in an impulse-sensitivity window at slow, N = 28
  The kicks were spaced 3 periods and a twentieth apart at the expected frequency, so the window
  between two settling intervals was about one period wide, and at slow, N = 28 it held no edge of
  the unkicked copy (``noise`` in a ``signoff run`` on the schematic). The kicks are now 4 periods
  apart, which leaves about two periods in each window.

Load gate too low for the output mirror at the 0.45 V swing
  With the tails raised by 9/7 and the 84 µm, 0.45 µm load PMOS devices kept, the replica drove the
  load gate down to 109 mV at ss with bcs passives and 105 °C (vint and vprop at 0.55 V), and the
  folded cascode's output NMOS was 91 mV into triode (replica bench by ``signoff sim``, schematic,
  recorded at commit e8c3883). Loads of 108 µm at the shortest hv length of 0.4 µm, with the
  replica's load at four of their fingers, keep the gate at 253 mV or more and every margin at
  73 mV or more.

Cascode bias starved at its gate
  The first cascode bias drew its 50 µA through an hv NMOS whose drain sat on the cascode gate, only
  0.07 to 0.3 V above vss. It carried 39 µA at ss with bcs passives and 105 °C, and the folding
  sources kept 22 mV of margin (same bench and commit). The sink now draws from the diode's source
  side and the diode hangs on 20 kΩ.

Replica loop rang near 300 MHz
  With a 90 µm, 1 µm output mirror the ring's cycle frequency rang with a 3.3 ns period and decayed
  over about 10 ns after its start and after a vprop step (vprop_step bench at typical, schematic,
  recorded at commit e8c3883). The mirror's gates put a pole near 250 MHz. A 45 µm, 0.5 µm mirror and
  0.5 pF on the load gate damp it, with a 2.85 ns lag at typical. 2.5 pF and 1 pF on the gate gave
  3.73 and 3.15 ns.

Input pair overstressed as the bias starts
  In an idle and power-up transient (vcc 2 µs ahead of vdd, bias off, then on with the presets high)
  the amplifier's tail came on before its folding sources and pulled the pair's source down, so
  XMA2 saw 1.43 V gate to source at ff, -40 °C (one-off deck with a 10 ns step, schematic, recorded
  at commit e8c3883). An hv NMOS from vcc with its gate on crep holds the tail node within about
  1.1 V of crep, and the pair then sees 0.80 V at most.

Ring kick off the new balanced level
  The ring bench's ``.ic`` kick put ap and an 150 and 200 mV under vcc, around the balanced level of
  the 0.35 V swing. At the 0.45 V swing band 0 at vint 0.25 V failed its operating point at fast
  (``timestep too small``), also with a 50 mV kick about the new level, and converged with 20 and
  30 mV about it (one-off decks of the ring bench at fast, schematic, recorded at commit e8c3883).
  The kick is now 30 mV about vcc - 0.225 V.

False states in the replica sweep
  At ff, -40 °C with wcs passives a DC sweep of vint and vprop landed on states with half the
  replica current where each sweep restarted (replica bench by ``signoff sim``, recorded at commit
  e8c3883). The sweeps now start 10 mV beyond the window at the high-current end and drop their first
  point, and row ``replica_swing_error`` fails any point where the replica does not regulate.

Phase detector and dividers
---------------------------

div678 never counted
  The ratio registers powered up in a pair of states that held the feedback at zero, so the counter
  never reached the state that loads a valid ratio. The register now stores the ratio bit directly and
  the impossible pair decodes as divide-by-6.

Johnson counter locked in unused states
  A four-stage Johnson counter has 16 states but counts through at most 8, and the others form their
  own cycles. Stage 2 now takes q1 AND (q0 OR q2), the one single-gate change that keeps all three
  counting loops and leaves every other state within a few cycles. The check divider has the same fix.

Window bench printed a vector
  A division by the supply inside the control section used the node vector, not the deck parameter.
  The bench measures the supply into a scalar first.

Whole loop
----------

Swapping blocks one at a time
  The behavioural loop (``make behavioural``) was run first, then with the phase detector on kit cells
  and the rest behavioural, then with phase detector, pumps, filter and bias on transistors and only the
  ring and dividers behavioural (``make swaps``), and last as the whole transistor loop. Each step stayed
  locked. With a 0.3 ns step the error over the last 20 cycles was 36.9 ps with the transistor phase
  detector and 49.4 ps with the transistor pumps as well (``make swaps``, recorded at commit 0be0369),
  against 23 ps for the linear model. About 15 ps of the difference comes with the transistor phase
  detector and about 10 ps more with the pumps. Both stay after settling, so they are static offsets,
  which the linear model does not have. The behavioural fb edge is quantised to the 10 ps time step,
  so these two figures carry ±5 ps.

The first swap started with a 9 ns DN pulse
  The pumps were on from time zero, and the kit flip-flops power up in either state (first swap bench,
  recorded at commit 0be0369). The swap benches and the loop bench now run three reference cycles with
  the pumps off before they are enabled in the middle of a cycle.

Operating points of the combined blocks did not converge
  Each block converged alone, but bias, ring, divider and output buffer together failed the operating
  point at most band codes, and every run printed that the kit's temperature limiting function had
  received NaN. The npn13G2 model's self-heating node is the cause: with ``selft=0`` on every npn13G2
  instance all points converge at typical with no further help, while shunt conductances or node sets
  alone did not. Self-heating is therefore not simulated, and this stays on the list of open items as a
  problem of the kit.

Whole loop did not reach its operating point
  With the output buffer in the loop the operating point failed, because its latches sit on AC-coupled
  clocks that are balanced at DC. The buffer's supply was first ramped after the operating point, but
  the first time step then failed at ``xout.xqbuffer_p``: the ring taps at 1.10 V forward-biased both
  junctions of the unpowered input pair (schematic, recorded at commit cda331a). The buffer is now
  powered from the start and the whole deck is seeded (see below). A 50 mV kick on one ring stage,
  which starts the ring bench at once, stops the whole loop from converging when the preset is also
  held on vint, so the loop bench does without it.

Preset vint was not held
  Solving a plain operating point before the transient, which helped convergence, made ngspice start
  the transient from that solution with vint near 0 V, where the bleed pulls it, instead of the preset
  (schematic, recorded at commit 0be0369). The plain operating point was dropped. Even then ngspice
  sometimes settled the operating point with the .ic line relaxed, so vint now also has a node set at
  the preset, and the bench fails when a run does not start within 2 mV of the preset.

Closed run failed its operating point after the free runs had converged
  The closed run had a reference driver and an enable source that the free runs did not. All loop runs
  now share one deck, with the reference and the enable held off past the end of a free run, so every
  run solves the same operating point.

Free-running fb 0.2% fast at the preset
  The preset from the ring bench's tuning curve, taken at a 5 ps step, gave fb 0.18% fast in the loop
  at its 10 ps step (schematic, recorded at commit 0be0369). A frequency error that size leaves a tail
  of about 80 ps at 0.6 µs. The loop bench now corrects vint from a free-running run and checks it on
  a second one (9.9999 ns at typical).

No operating point at the slow and fast corners
  Newton failed on bias, ring, div4 and outbuf together from the default start, while each block
  converged alone. Shunt conductances, gmin and source stepping and a short pseudo-transient start did
  not help. Every bench now solves the block operating points in the same run, at the same band and
  vint (bias with diode loads, then ring, div4 and outbuf on the measured currents, then the
  converter, div678, and pfd with pump and filter), and sets every node of the cells with
  ``.nodeset`` (``benches/pllbench/seed.py``). The ring bench then converges at every corner in 6.6
  to 9.1 CPU-s a point with the typical and slow figures unchanged (schematic, recorded at commit
  cda331a).

Seed block outside the rails
  An ideal current source into a diode gave 9e7 V on ``iref_c2c`` at slow, and Newton still called
  the block converged (schematic, recorded at commit cda331a). Each bias current now feeds the later
  blocks with a node set near the load voltage, and a seed outside the rails fails the bench.

Converter and div678 at mid-rail
  At slow the converter rests at 0.37 V at DC, and the converter and div678 together failed even when
  seeded with each half's own solution (schematic, recorded at commit cda331a). The seed latches the
  converter with its output low, which its weak cross-coupled pair allows, and solves div678 on a 0 V
  clock.

Operating point from the end of a transient
  Ring points run one after another in one ngspice session started their operating point from the end
  of the previous transient and failed to converge. Each point is now its own run, seeded at its own
  band and vint, because a seed taken at vint 0.4 V did not converge a 0.55 V point at fast
  (schematic, recorded at commit cda331a).

Divider chain at 7 GHz did not reach its operating point at slow
  With the converter's output near mid-rail on the TSPC gates the counter had no stable operating
  point (schematic, recorded at commit 0be0369). In the divider bench the counter's supply now ramps
  up after the operating point.

Whole transistor run too long to settle
  A whole-transistor loop run to 1.0 µs took 2055 CPU-s at typical and gave 4.32 ps of drift
  (schematic, recorded at commit cda331a), so a settled run takes over 30 CPU-minutes a corner. The
  loop bench now uses a settling run with a behavioural ring and dividers fitted at its corner, beside
  ten reference cycles on the whole transistor loop. The settling run read 4.09 ps of drift at 1.0 µs,
  against 4.32 ps on transistors.

Preset trim missed its goal on the seeded deck
  35 ns free runs gave fb periods scattered by 0.05%, because the first period moves 0.1% while the
  ring starts (schematic, recorded at commit cda331a). Free runs now last 45 ns and count only periods
  after 12 ns, and the correction uses the gain measured between the last two runs, in up to four
  runs.

Settling deck without an operating point
  The settling deck converged only with vprop held by ``.ic`` as well as vint, and with node sets for
  the bias and the phase detector from the seed module.

Fast loop rows without a value in sign-off
  At fast and slow the free runs' first operating-point attempts with a 1 Tohm shunt stopped with
  "timestep too small" in the bias core's npn13G2, at the initial point or 0.9 ns into the run. The
  bench went on with other options and printed its figures, but sign-off voids a run whose output
  shows an ngspice stop, so lock, spur, model agreement and drift had no value at fast (schematic,
  recorded at commit 0b54283). A 1 Gohm shunt first carried every corner once, but a 1e-8 V change of
  the preset made it fail at slow again. Gear integration did not help the operating point, and at the
  10 ps step it gave a 0.77% longer fb period than trap. The whole-transistor runs now start at a
  10 Gohm shunt with 500 Newton iterations, which carried each deck that had failed. The settling run
  keeps 1 Tohm, because with 1 Gohm on every node its phase error at typical read 7.8 ps against
  11.4 ps (recorded at commit 0511208).

KLU gave no speed
  Seeded with a plain operating point, ``.options klu`` converged, but 30 ns of the whole loop took
  81.2 CPU-s against 78.5 s with the default solver, because device evaluation takes about 85% of the
  time (schematic, recorded at commit cda331a). Unseeded, KLU still fails the operating point at
  ``xpll.xbias.xq1``. KLU stays off.

Static phase offset at slow
  At slow the settling loop settled to about -47 ps, so the lock row passed with 1 ps to spare and the
  model comparison missed at 27% of the step, because the linear model has no offset. A one-off charge
  check (``benches/offset.toml``) held vint at the preset and read +0.49 fC a cycle into vint at zero
  phase error at slow and -0.46 fC at fast. The phase detector drove upb and dnb from the flip-flops'
  Q_N, so they reached the pump 115 ps (slow) and 60 ps (fast) ahead of up and dn. With the pump's
  NAND and NOR polarities, UP broke its dump path before making its output path, and the charge held on
  ``int_p`` went into vint, while DN made its output path before breaking its dump path and split its
  current. upb and dnb now pass one more kit buffer and leave through a smaller one, and the switch
  gates change over within 12 ps. The settling loop now sits at +1.3 ps at slow, -10.8 ps at typical
  and -16.3 ps at fast. A delay cell in place of the extra buffer overshot to -0.22 fC at slow
  (recorded at commit 07c4561).

Phase detector operating point with its drivers first
  With the new gate drivers placed before the window flag in the cell, the slow operating point of the
  phase detector's seed solved to a false point (``rstb`` at 2 V on a 1.14 V supply, schematic,
  recorded at commit 07c4561). With the drivers after the window flag it converges by source stepping
  at every corner.

Logic
-----

Endless close loop on a ratio change
  The ratio check fired again on entering band search, so a ratio change never relocked. The new ratio
  is now taken as the close state hands over to band search.

Cycle slip read as a lost reference
  In the band drift case a cycle slip tripped the reference-loss monitor with the reference running,
  and the logic relocked on the old band with vint at 0.572 V, outside its window (logic testbench on
  the model, recorded at commit cda331a). The monitor now also marks the reference absent after three
  compares in a row with no reference toggle. Only an absent reference relocks on the same band, and a
  plain trip repeats band search.

Window bench with one reference driver
  With one reference driver shared among many detectors, the extra load skewed the reference edge and
  moved the apparent window threshold by several tenths of a nanosecond (schematic, recorded at commit
  cda331a). Every detector of the window bench now has its own drivers, and the bench's supply ramps
  from 0 V, because with five detectors the operating point failed at slow-cold.

Start-up
--------

Ring start-up under trap stopped near 160 ns
  The bias, ring, div4 and outbuf together, ramped from 0 V in 100 ns under trap with a 50 ps maximum
  step, stopped at 159 ns at typical with 'timestep too small' at ``xbias.xq1``. In the last
  nanosecond the div4's latches swung from step to step with a growing amplitude, because the divider
  oscillates by itself while the ring has not started and its input is balanced. A test path of about
  6 µA from ``esw`` to vss moved the stop to 161.7 ns only (schematic, recorded at commit 5b17bc4). A
  10 ps step ran at typical, slow and fast but stopped at 175 ns at ff, -40 °C with wcs passives,
  where the free-running divider reaches about 17 GHz. With a 7 ps step the deck runs to 400 ns at
  every corner and crossing (``ringstart``, recorded at commit 85b17db).

Ten-cycle check
---------------

Ten-cycle check blind to a cut proportional path
  The ten-cycle run on the whole transistor loop was judged only by the signs of its correction and a
  last error below the first. A charge-by-charge calculation with the plan's numbers gives e9/e0 of
  0.82 to 0.99 for a ring whose proportional input is tied to vref, against 0.16 to 0.27 for the whole
  loop, and both passed. A ratio held within ±25% of its prediction would instead fail a healthy loop
  15% weaker than its model (0.278 against 0.207 by the same calculation, recorded at commit f76b996).
  The ten errors are now fitted to a cycle-by-cycle charge model, and the fitted loop gain must lie
  within 0.65 to 1.5 of the model's. With the tie planted at typical the errors went from 86.5 to
  84.2 ps, which the old check passed, and the fit reads 0.052 (``loop`` bench, schematic, the errors
  recorded at commit f76b996 and the fit at commit 4aeb710).

Healthy loop read as nearly open
  The first charge model had no lag between the ring's control inputs and its frequency. On the
  healthy typical loop the first correction after the first pump pulse was 3.5 ps against 9.1 ps
  predicted, the errors then fell faster, and the fit read 0.020 of the model's gain with 4.8% of the
  first error left (recorded at commit f76b996). A free run of the same deck over the same 115 ns
  showed that the free-running frequency moves by only about 1e-5 a cycle, from the bleed on vint, and
  vprop on the filter rose at the pulse, so the delay lies between the filter's nodes and the ring's
  frequency. The fit now leaves a first-order lag free beside the gain and the offset, and reads 1.155
  of the gain with a 15.3 ns lag and 0.47% left (``loop`` bench at typical, schematic, recorded at
  commit 79ff700).

Ten-cycle check blind to a cut integral path
  In ten cycles the integral path moves the errors by only about 7% of the first error, and the
  fitted ring lag or frequency offset takes that up. With the ring's vint input held at the preset
  the fit reads 0.855 of the model's gain and passes. After the ten cycles the pumps are now disabled
  for 60 ns, and the fb frequency from 30 ns on, less the proportional path's tail through the fitted
  lag, must be 0.5 to 1.5 of the ring's gain on vint times the move of vint from the free run. The
  bleed pulls vint down, so with fb late at the start it would cancel most of the pumps' net charge,
  and the ten cycles now start with fb early. At typical the whole loop reads 1.187 and the planted
  hold on vint 0.223 (``loop`` bench, schematic, recorded at commit 0cde099).

Integral-path hold with the filtered ring bias
  With the filtered ring bias the hold after the ten cycles read +112 ppm against -165 ppm predicted
  at slow and -114 ppm against -207 ppm at fast, and the ten errors fitted with frequency offsets of
  -470 and -499 ppm (``loop`` bench at slow and fast, schematic, recorded at commit cb7a34d). The free
  run before the ten cycles no longer gives the ring's frequency in the hold to within the step that
  vint leaves, because the ring's bias moves between the two runs.

  Fix, first attempt: the hold is judged against a null run, the same deck run beside the ten-cycle
  run with the pumps never enabled, over the same window, and the model starts from the null run's
  frequency error over the ten cycles. With fb 0.1 ns early and a 60 ns hold the ratio read 1.034
  at typical and 1.016 at slow but 0.411 at fast, where vint moved only 0.09 mV (61 ppm predicted)
  and fb periods three apart differed by up to 0.3 ps between the two runs (``loop`` bench by
  ``signoff sim`` at each corner, schematic, recorded at commit 47c25da). Second attempt: fb starts
  0.2 ns early, which doubles the move of vint, and the hold lasts 100 ns with the window from 40 ns,
  six fb periods. The ratio reads 0.994, 1.001 and 0.791 at typical, slow and fast (same benches), and
  the planted hold of vint at the ring read 0.094 at typical (with the first attempt's step and hold).

Pump time over a sum of errors that crosses zero
  The ten-cycle run at typical read a net UP time of 1.503 times its summed phase errors against 0.5
  to 1.5 (``.ci/run`` of commit 67a4f7b, schematic). Its first error came out at +85.7 ps instead of
  the planned -200 ps, and the ten errors crossed zero, so their sum was small. The first fb edge of
  that run fell 298 ps, about one ring cycle, after the free run's. The ring starts from its operating
  point, and the cycle in which it gets going moves with small changes of the deck (the two free runs
  differed by one cycle as well). Each cycle's net UP time also held about 13 ps more than its error,
  a static offset of the detector and pumps. Fix: the bench splits the net UP time by reference
  cycle, and the row reads the slope of a straight-line fit of it against the errors, with the
  offset as the intercept. On the same run's figures the slope is 1.057 at 12.7 ps offset, where the
  fit through zero read 1.233 (``loop`` bench by ``signoff sim`` at typical, schematic, recorded at
  commit 3a0de45, refitted by hand).

Ten-cycle check judged by a pass flag
  Row ``loop_check`` read ``check_ok``, a 0 or 1 that the bench set from limits of 0.65 to 1.5 in
  its own code, and the fb edge count and the signs of the correction ended the bench with an error
  instead of a figure. Fix: the bench prints the fitted gain, the missing and extra fb edges, the net
  UP time over the summed errors, vint's move, vprop's mean offset and the decay as figures, and the
  rows hold them with the limits. At typical they read 0.885, 0 and 0, 0.936, 0.455 mV, 2.50 mV and
  0.255, and the planted open proportional path reads 0.282 and fails ``loop_check`` (``loop`` bench
  by ``signoff sim`` at typical on the project and on a patched copy, commit 72afbc9, schematic).

Noise
-----

Random jitter estimate of about 20 ps rms
  The first runs of the ``noise`` bench at N = 32 on the schematic (``signoff sim`` at each corner,
  commit 5216cfc) estimated 19.8 ps rms at typical, 20.7 ps at slow and 19.8 ps at fast against 8 ps.
  The ring core gives only 3.1 to 5.0 ps. The rest is frequency noise of the bias path, in nearly equal
  parts from the Gm cell, the replica amplifier with the load gate, and the bias generator with the
  tail mirrors, because each 1.5 mA tail is a copy of the Gm's 100 µA master and the load gate moves the
  ring by 4.2 to 6.4 MHz/mV. The bias path is being redesigned for noise, and the jitter row stays open
  until that design is run through the bench.

Ring bias noise
---------------

The figures in this section are a jitter proxy from ``.noise`` at the ring's operating point at
typical (band-independent, vint 0.4 V), weighted by the ring's measured sensitivities and a
fourth-order high-pass at 1.5 MHz, integrated from 10 kHz to 50 MHz. They are estimates of the bias
path's share only and are not the jitter bench's figure.

Every tail followed the whole bias path
  Each 1.5 mA tail was a 15-times copy of one 100 µA master fed by the pbias chain, and the replica
  amplifier's output went straight to the load gates, so the bias path gave a proxy of 24.9 ps
  (recorded at commit f724406). The tails are now split into a fixed 70% from a filtered master and a
  30% tuning part from a 1:3 mirror, the Gm carries five times the current at a fifth of the
  resistance, the swing reference and the vint pair's vref are filtered, and the replica and its
  amplifier are larger. The proxy is 7.0 ps (recorded at commit a1e75ee) and the ring bench gives
  3.935 GHz at the top of band 0 at slow and 2.187 GHz at the bottom of band 15 at fast (schematic,
  recorded at commit f724406).

Thin-oxide filter capacitors leaked
  The first filters used lv MOS capacitors of about 20 pF. Their gate current dropped 106 mV across the
  PMOS-side resistors and the tail current fell to 40% of its value (schematic, recorded at commit
  f724406). The filter capacitors are MIM.

Tail gate leakage across 8 Mohm
  With two 4 Mohm sections on the tail gate, the gate current of the fixed tails dropped 1.6 mV, about
  1.4% of frequency between the bypassed and the filtered state (schematic, recorded at commit
  f724406). Two 1 Mohm, 20 pF sections keep the noise and drop 0.5 mV.

vref noise through the vint pair
  After the tail split, the bias cell's core devices still gave 9.5 ps, because the vint pair compares
  vint with vref (recorded at commit f724406). Only the vint pair's reference is filtered, since vprop
  carries vref's noise through the loop filter's resistor.

Longer amplifier devices raised the noise
  Replica amplifier devices of four times the area at the same 100 µA (L of 1 to 2 µm) moved the load
  gate 60 mV and raised the proxy from 10.9 to 16.2 ps. Four times the width and current at the
  original lengths gives 8.3 ps and a loop that settles in 2.5 ns instead of 11.5 ns (schematic,
  recorded at commit f724406).

pbias slowed by the larger Gm
  The larger Gm sources and the filters loaded pbias with about 32 pF against a 20 µA diode, and the
  filtered nodes reached 0.5% of their value 1.98 µs after the supplies. A 100 µA pbias chain gives
  0.67 µs (schematic, recorded at commit f724406).

PMOS bypass switches off at slow-cold
  pbias sits 0.46 V above vss at slow-cold, so the PMOS switches across the PMOS-side filter had
  less gate drive than their threshold. pflt stayed 2.8 mV from pbias with the bypass closed and
  reached 0.5% of its value 3.13 µs after the supplies. NMOS switches in parallel give 0.97 µs
  (schematic, recorded at commit a1e75ee).

Loop bench without an operating point at 4 Mohm
  With 4 Mohm sections on the PMOS side and on vref, the loop bench's third free run found no
  operating point with its 10 Gohm shunt, and the 1 Gohm shunt of its next try pulled pflt about 5 mV,
  so the free-running fb ran 7.1% fast and the bench failed at typical. Every section is now 1 Mohm
  with a capacitor twice as large (20 pF, 11.3 pF on vsw), which keeps R·C² and so the noise, and
  leaves a 1 Gohm shunt about 1.2 mV on pflt (schematic, recorded at commit a1e75ee). At typical the
  free runs still need the 1 Gohm step, and then the loop bench meets every row (recorded at commit
  0e1a174). Why the 10 Gohm operating point fails is not found yet.

Replica and amplifier noise after the tail split
  With the tail split in place, the replica's own tail (a third of a stage) and its amplifier gave
  3.7 and 4.5 ps of the 7.0 ps. Twice the replica (two thirds of a stage), twice the amplifier
  (800 µA tail) and fold mirrors at L = 2 µm give 5.6 ps, for about 2.2 mA more from vcc. The
  replica loop settles in 1.3 ns with 5% overshoot (schematic, recorded at commit a1e75ee). The ring
  bench gives 3.888 GHz at the top of band 0 at slow (3.885 GHz at slow-cold) and 2.152 GHz at the
  bottom of band 15 at fast, with 6.24% least overlap, and the loop bench reads 24.92 mW at typical
  (schematic, recorded at commit 0e1a174).

Loop at fast not settled by the end of its settling run
  With the filtered ring, the loop bench at fast fitted 2.167 GHz/V on vint with -0.296 GHz/V² of
  curvature, and its settling run still drifted at its 1.60 µs end (-31 to -21.5 ps over the last
  25 cycles), so the bench failed and its lock rows had no value at fast. The same deck run to
  2.6 µs settles at 1.76 µs to -17.2 ps, near the static offset of the first ring at fast (recorded at
  commit a7d6118). The cause of the late settling is not found yet. The settling run now lasts four
  time constants of the loop zero instead of three, and at fast the loop settles after 1.735 µs to
  -17.3 ps with every loop row met (``loop`` bench at slow and fast, schematic, recorded at commit
  a45954c).

Replica amplifier pair in triode at slow
  After the changes above, the noise bench at slow and N = 24 estimated 8.19 ps on the schematic
  (ring 4.73, Gm 3.10, replica and amplifier 4.98, bias 2.38, in-band 2.13 ps), recorded at commit
  9b5b08b. The amplifier devices gave 41% of the bias path's frequency noise and the replica's own
  tail (XMRF, XMRT) 17%. The lv input pair has its drains one hv PMOS gate voltage (0.88 V) under vcc,
  so at slow they sit 0.5 V below its gates. It runs in triode (Vds 0.11 V, gds 2.2 mS against a gm of
  1.7 mS), and the noise of the load and mirror devices comes through at full weight. A four times
  wider lv pair raised its source and left 36 mV across it, so that run was stopped. An hv NMOS pair
  stays saturated (the amplifier's tail then drops into triode at slow and carries about 600 µA). The
  noise bench at slow and N = 24 gives these estimates on the schematic:

  ==========================================  =========  ====================================
  Amplifier and replica                       Jitter     Cost
  ==========================================  =========  ====================================
  hv pair 64 µm, output mirrors 1:1           8.10 ps    0.8 mA less from vcc
  hv pair 64 µm, output mirrors 2:1           8.00 ps    peaking of 4 dB at slow
  hv pair 128 µm, output mirrors 1:1          7.88 ps    peaking of up to 6 dB
  hv pair 64 µm, 1:1, replica four thirds     7.66 ps    1 mA more for the replica
  hv pair 96 µm, 1:1, replica four thirds     7.50 ps    settles in about 3 ns, 34% overshoot
  hv pair 128 µm, 1:1, replica four thirds    7.42 ps    4.2 ns, 43% overshoot at fast
  ==========================================  =========  ====================================

  The peaking, settling and overshoot come from a small-signal and a 10 mV step check of the
  replica loop at the noise bench's operating point, not from a bench. With the 96 µm hv pair the
  ring bench at slow met every row (3.918 GHz at the top of band 0, 7.81% least overlap), and the
  ringbias bench at slow (1.23 µs) and the gm_sweep bench at typical met theirs. At fast the ring
  bench found no operating point (``timestep too small`` at the bias core's npn13G2 after gmin and
  source stepping), while a plain ``.op`` of the same deck converged. In that deck, with the node
  sets of the 96 µm run, the 64 and 128 µm pairs, an hv pair of L = 1 µm, the old replica, 2:1
  mirrors and a half amplifier tail all failed the same way, and only an lv pair converged. The ring
  bench at fast also failed with the 128 µm pair and with the 96 µm pair in 12 fingers. A replica of
  four thirds of a stage behind the lv pair failed as well: the noise bench at slow found no ring
  edges in its impulse run, and the ring bench at fast found no operating point. None of these
  changes is kept.

Replica of four thirds of a stage
  The replica is now four thirds of a stage (twice the tails, the load PMOS and the load's
  conductance) with an Nx=2 transistor, behind the old lv amplifier. This halves the replica's own
  tail noise at pgate for about 1 mA more from vcc, which adds about 1.5 mW at typical by hand (the
  loop bench was not run). The noise bench at slow and N = 24 estimates 7.89 ps on the schematic
  (ring 4.74, Gm 3.10, replica and amplifier 4.48, bias 2.37, in-band 2.13 ps), against 8.19 ps
  before (recorded at commit 98ce3d4). At slow and N = 28 it estimates 7.80 ps (8.06 before) and at
  typical and N = 24 7.21 ps (7.54 before), recorded at commit 8609464. The ring bench gives 3.889 GHz
  at the top of band 0 at slow and 2.153 GHz at the bottom of band 15 at fast, with 6.24% least
  overlap at slow. The ringbias bench at slow (1.23 µs) and the gm_sweep bench at typical meet their
  rows (recorded at commit 98ce3d4). The 7.6 ps aim at slow is not reached, and the amplifier, with
  its input pair in triode, is still the largest share of the bias path.

Four-thirds replica without an operating point at slow
  With the four-thirds replica, the whole ``signoff run`` (commit 8cfb29e) estimated 7.89 ps at slow
  and N = 24 and under 8 ps at every corner and ratio, but the loop bench's first free run at slow
  found no operating point with any of its three shunt options ("timestep too small" in the
  transient op). The run before it, with the two-thirds replica (commit ec6468d), got past the
  same free runs. The replica is back at two thirds of a stage, and the jitter row is open at slow
  with 8.19 ps at N = 24 and 8.08 ps at N = 28 (schematic, recorded at commit 0df7631).

Replica tails that do not match the ring's
  Longer replica tails (L = 1 µm at twice the width) do not track the ring's tails, and the noise
  bench failed with the ring swing decaying from 342 to 240 mV (schematic, recorded at commit
  9b5b08b). A tuning master at L = 1 µm lowered the tails 8 to 10% and raised the load gate about
  58 mV in the operating-point check, so it was not run on a bench.

Hold solve in the fallback at fast
  With the filtered ring bias, the model bench's net vint current at fast ended in ngspice's transient
  fallback at N = 24 and 32, because gmin and source stepping both failed from scratch (``signoff run``
  at commit 8cfb29e). A solve that falls back is now repeated with Newton from the seed, and at fast
  every model row is met at N = 24, 28 and 32 (``model`` bench, schematic, recorded at commit
  ad6a811).

Pump trim solve stopped at fast, N = 28
  Once the bias cell had its off-delay, one of the 65 solves of the model bench's pump trim deck at
  fast, N = 28 (UP on, code 22) failed gmin and source stepping from scratch and then ngspice's
  transient fallback with 'timestep too small' at ``xbias.xq1`` (the ``.ci/run`` of commit 9650f24 on
  a clean clone), and every model row at that point had no value. Node sets from the bias cell solved
  alone did not help: five solves fell back (schematic, recorded at commit 50900f7). With the
  fallback's transient in 10 ns steps for 10 µs, against ngspice's 100 ns, the deck ends with one
  solve in the fallback, and every current that the failed run had written came out equal (hand runs
  of the deck, recorded at commit 50900f7). The model bench at fast, N = 28 then met all eight of its
  rows (``signoff sim``, schematic, recorded at commit 50900f7).

Jitter estimate over 8 ps once the tails and the weaker loop were counted
  With the ring tails as ring-node sources, the cycle sampled at 48 phases and the loop held at the
  larger estimate of the model's gain and 0.8 of it, the estimate rose from 6.65 to 8.19 ps to 7.71
  to 9.24 ps and misses 8 ps at typical for N = 24 and 28 and at slow for every ratio (``noise``
  bench in the ``.ci/run`` of commit a901af3). Nearly all of the rise comes from the loop at 0.8 of
  the model's gain. With the model's gain alone it reads 6.71 to 8.15 ps, because the tails add less
  than expected and the pumps' flicker noise, gated by the square of the on-time, less than before.
  Open: the replica amplifier with the load gate is the largest part (``pll:spec:jitter``,
  ``replica_saturation``).

Continuous integration
----------------------

CI over 45 minutes
  The ``.ci/run`` of commit ad6a811 on the landing machine took 3337 s, and that of commit 47c25da
  on a clean clone here 2721 s (spec 2242 s, faults 455 s). Causes: a fault run simulates its rows
  one run after another, so the filter fault reran the model bench at nine points (about 40 minutes
  before it was narrowed) and the div678 fault the div4 deck at three corners (about 8 minutes);
  the model bench at three ratios and the loop bench each measured the same sixteen ring bands of a
  corner, about three CPU-minutes a run, on a machine whose eight cores the spec check keeps busy
  (recorded at commit d663608, the div678 fault's time at commit 08ce27e). Fixes: the two faults are
  judged on one-point copies of their rows (the rows themselves still run at every point), and equal
  ngspice decks are run once within a signoff run and shared. The ``.ci/run`` of commit d663608 on a
  clean clone took 1888 s (spec 1662 s, faults 207 s), with every figure equal to that of 47c25da.

CI over 45 minutes with the gate bench
  The ``.ci/run`` of commit 9650f24 on a clean clone took 3026 s (spec 2740 s, faults 272 s). The
  gate bench added about 3900 CPU-s at three corners, stepping 7 ps through two power-ups, and its
  slow run, started after the model and noise runs, ended last. Fixes: the second power-up releases
  the hold after the ring's shorter restart (0.35, 0.47 and 0.28 µs in place of 0.65, 0.9 and
  0.45 µs), the bench checks that the ring has run 50 ns at each release, and it steps 10 ps at
  typical and slow (fast stopped at 10 ps and keeps 7 ps); its CPU time fell from 1163, 1398 and
  1106 s to 945, 1013 and 1119 s (``signoff sim``, recorded at commit 4755f00). The ``.ci/run`` of
  commit 50900f7 on a clean clone then took 2743 s (spec 2391 s, faults 337 s), still over. The model
  bench now runs its independent block measurements in three threads beside the ring and the pumps; at
  typical, N = 32 it printed the same figures as in that CI run, in 211 s of wall time (``signoff
  sim``, recorded at commit 4755f00). The ``.ci/run`` of commit 4755f00 on a clean clone gave every
  figure of that run again, equal to the last digit, but took 3201 s (spec 2882 s, faults 305 s): the
  model runs ended by 603 s against 717 s, but the loop bench took 2672 to 3282 CPU-s against 2159 to
  2535 s and the gate bench 1058 to 1343 CPU-s against 945 to 1119 s in the single runs, so the same
  work ran about a quarter slower on this machine. Still open: CI time needs a cut of about a third to
  stay under 45 minutes on both runs; the loop bench (about 7000 CPU-s at three corners) and the gate
  bench start only after the model and noise runs have taken their slots.

Runs that read another run's results
  Within one signoff run, a bench whose ngspice deck equalled one already run there took that
  run's log and output files, so the model bench at N = 28 and 32 and the loop bench reported ring
  bands that another run had simulated. Fix: the sharing is gone from ``benches/pllbench/spice.py``
  and its tests, and every run simulates what it reports. To pay for it, the loop bench counts only
  the bands that the search asks for (100 to 116 CPU-s for its blocks against about 180 s, recorded at
  commit 09f9a22), the model bench counts the other bands in one run beside the tuning curve and the
  pumps (the same sixteen frequencies to the last printed digit and the same model figures at typical,
  ``signoff sim``, recorded at commit 09f9a22), and its clip sweep steps 20 ps. The ``.ci/run`` of
  commit dc089f5 on a clean clone took 2783 s (spec 2550 s, faults 188 s), still over 45 minutes: the
  loop bench took 1976 to 2414 CPU-s a corner, the model bench 389 to 489 CPU-s a run, the gate bench
  847 to 1038, the noise bench 218 to 337 and the ring bench 334 to 519, and the gate run at fast,
  started after the model and noise runs, ended last.

CI over 45 minutes without shared runs
  The gate bench's holds now fall about 100 ns after the ring starts (its CPU alone fell from 847,
  966 and 1038 to 647, 723 and 789 CPU-s, recorded at commit 09f9a22), and the model bench counts its
  other bands beside the tuning curve and the pumps. The ``.ci/run`` of commit c4b1c6e on a clean
  clone still took 2775 s (spec 2565 s, faults 194 s): under the full load of the spec check the same
  runs took about a quarter more CPU than alone (gate 823, 928 and 1006 CPU-s; loop 2027, 2701 and
  2314 against 1976, 2414 and 2059 in the run of commit dc089f5), so the five command benches summed
  17730 CPU-s against 17031, and the gate runs at slow and fast, started after the loop runs, ended
  last. Cuts tried by hand and not kept: the settling run at a 50 ps step (phase error 20.97 against
  16.03 ps at typical) and a settling run of two or two and a half zero time constants (at fast the
  drift over the last 20 cycles read 1.99 and 4.80 ps against 0.14 ps, so the loop has not settled
  there); the gate run at fast with a 10 ps step stopped with 'timestep too small' in the bias with a
  10 Gohm shunt, with 1 Gohm, and at the second power-up with gmin 1e-11 too (recorded at commit
  09f9a22). The ``.ci/run`` of commit 0ba21e0, whose benches equal those of c4b1c6e, then took 2559 s
  (spec 2372 s, faults 177 s) with every figure equal: the command benches summed 16560 CPU-s. Two
  runs of the same benches thus lie 216 s apart, on either side of 45 minutes, so the CI time has no
  margin (``ci_time``).

CI over 45 minutes with the repaired jitter estimate
  The ``.ci/run`` of commit 3dc3ad8, whose benches equal those of 0ba21e0, took 2840 s on a clean
  clone (spec 2636 s, faults 182 s), and that of commit a901af3 3219 s (spec 3006 s, faults 198 s).
  The ring bench, unchanged between the two, took 323, 513 and 404 CPU-s in the first and 444, 651
  and 512 CPU-s in the second, so the machine's load moved every run by 10 to 35%. The repaired noise
  bench added its own share at slow, where the plain Newton start of the device-noise deck failed at
  all 128 of its operating points before gmin stepping found them (185 CPU-s of the deck, ``noise``
  bench by ``signoff sim`` at slow, commit d758c87). Fix, in part: the deck starts every analysis with
  gmin stepping where the first held point needs it, 122 to 137 CPU-s at slow with the same figures
  (commit 318560d). The CI time stays open (``ci_time``).

CI failed on a loaded machine
  The ``.ci/run`` of a landed commit failed on a loaded 8-core machine of the same kind after 117
  minutes (751 CPU-minutes), with the ring bench past its 20 minutes at every corner, the noise bench
  past its 15 minutes at 8 of 9 points and the model bench past its 20 minutes at two points. Causes:
  time-outs sized from quiet runs, and more ngspice runs than cores. signoff keeps one bench run on
  every core, and the model bench added up to four runs of its own and the loop bench two. One ring
  deck of the model bench (``ring_band80`` at typical) took 7.6 CPU-s alone, 8.3 CPU-s as one of
  eight copies, 9.9 CPU-s as one of twelve on a machine already running four, and 10.7 to 12.3 CPU-s
  inside the ``signoff run`` of commit a5dfbe6, whose load stood near 20 for its first 15 minutes
  (hand runs of that run's deck). Fixes: every bench gets at least three times its wall time at half
  speed, the model bench runs one ngspice run at a time, the loop bench two, and these cuts:

  - The model bench measures only the bands that its ratio's search can count or keep, with the
    reset and check bands, and only the trim codes that the gain count can set, with the reset code.
    The parameter file marks the rest as not measured, and the model stops if the logic selects one.
    The window threshold and the clip onset are bisected over the sweep's 21 widths, each judged
    after a cycle at the width before it, as the sweep did, and the fb delay run steps 6 ps (within
    0.4 ps of 4 ps at the three corners). At typical, N = 32 its CPU fell from 478 to 263 CPU-s with
    every figure equal (``signoff sim``, commit 32dfdb7).
  - The loop bench's preset trim solves each new preset from the ring bench's curve shifted to the
    last free run, and takes a slope only between runs on the same operating-point options (see the
    next entry), so typical needs three free runs in place of five.
  - The gate bench releases its second hold about 70 ns after the ring restarts, and the first
    15 ns sooner at fast, which cut its time points by 4.2% with every figure within 0.3 points.
  - The noise bench solves its band-search seed once at vint = vref for every band it counts.

  The ``.ci/run`` of commit c8f4f1a on a clean clone then took 2892 s and 19,656 CPU-s with every
  row as before, against 57.8 minutes and 24,043 CPU-s for ``signoff run`` alone on a clean clone of
  commit a5dfbe6, both on this machine with no other simulation.

  Tried and not kept: a longer step limit in the settling run (250 ps with trtol 1 doubled the phase
  error at typical, 10.74 against 5.42 ps), a longer step anywhere in the gate run while the bias is
  on (20 ps and 14 ps stopped within 3 ns in the bias), a 200 ps step limit in the ``pfd_window``
  deck (217 against 315 CPU-s, but the lone DN part moved from 0.170 to 0.154 ns), KLU on the ring
  decks (device evaluation is 85% of their time) and a shortened bias-off run in the model bench
  (``timestep too small`` at its end). The ten-cycle and null runs, the settling run, the gate
  sequence and the noise bench's impulse-sensitivity run, which hold most of the CPU, are not cut
  yet, so the total is not yet half (``ci_time``).

Preset trim ran four free runs at typical
  The loop bench's second free run at typical found no operating point with the 10 GΩ shunt and ran
  with 1 GΩ, which alone made fb about 0.18% faster. At vint 0.41199 V it read 9.9824 ns, where the
  ring bench's curve put it on the reference, so the gain between the two runs read 1.7 times the
  ring bench's and the trim took two more runs (481 CPU-s of free runs, ``signoff run`` of commit
  a5dfbe6, schematic). Fix: each new preset comes from the ring bench's tuning curve shifted to the
  last run, and the gain between two runs is used only when both ran with the same options. At
  typical the trim now takes three runs, the last two with 1 GΩ, and at slow and fast two, as before
  (``loop`` bench by ``signoff sim``, commit f35661f).

Clock gate and bias off-delay
-----------------------------

Off-delay of 66 ns at typical
  The first off-delay of the bias, 100 kΩ of rppd discharging 0.6 pF of cap_cmim into an inverter,
  held the outputs on for 65.6 ns at typical, 85.9 ns at slow and 49.2 ns at fast (``biasoff``
  bench, schematic, recorded at commit ca250a1), against an aim of 40 ns, because the node's
  capacitance and the inverter's threshold gave a longer delay than the hand estimate. The capacitor
  is now 15.5 µm square, which gives 40.4, 53.0 and 30.3 ns, and 30.5 to 59.3 ns at the six crossings.

Bias off-delay of 0.24 ns read at fast
  The gate bench read the outbuf's reference current at the reset from the last sample before it,
  and the drop from the first sample below 90% of that. The switching output leaves about 15% of
  ripple on that current at the ring's rate, so with the hold released earlier the last sample at
  fast fell on a ripple peak, and the next trough, 0.24 ns after ``bias_en`` fell, counted as the
  drop (``signoff sim`` at fast, recorded at commit 09f9a22). No row judges this figure; the
  ``biasoff`` bench gives row ``bias_off_delay``. Fix: the current is the mean over the 10 ns before
  the reset, and the drop is read on its moving average over 2 ns (``pllbench.gate.off_delay``, with
  tests on a current with ripple at every phase). On the same three runs it reads 40.4, 53.1 and
  30.2 ns, as the ``biasoff`` bench.

Short pulses when a reset returns the band to 0
  On a reset the logic clears ``band`` in the same event as ``gate_en`` and ``bias_en``. The ring
  then jumps to band 0 within one cycle (from 413 to 162 ps at fast), while the bias off-delay keeps
  it running and the gate passes its last one or two pulses. Those pulses read 40.2% (fast), 46.5%
  (typical) and 46.7% (slow) of the ring's period at the time, but only 17.5%, 24.3% and 31.6% of the
  locked period (``gate`` bench by ``signoff sim`` at each corner, schematic, recorded at commit
  ca250a1). The gate itself closes 0.37 to 0.72 ns after the reset. Fix: ``band`` resets to 15, the
  slowest code, so the ring can only slow while the gate closes. The shortest pulse then reads 47.4%,
  42.0% and 49.4% of the ring's period at the time, and 48.9 to 49.4% of the locked period at worst
  (``gate`` bench by ``signoff sim`` at each corner, schematic, recorded at commit fd4a7c9).

Phase detector clip
-------------------

Clip through the flip-flop reset alone
  A clip that only resets the flip-flops cannot end a lone pulse within 0.35 ns, because the kit
  flip-flop takes 0.28 ns at typical and 0.39 ns at slow from reset to Q (a one-off deck of the
  detector by ``signoff sim`` at typical, slow and fast, recorded at commit 5a395d4). The clip now
  pulls the pump gate low at the driver and resets the flip-flops behind it.

Clip through and2_2 gate drivers
  With and2_2 drivers whose second input blanks the gate, the lone pulse lasted 0.28 ns at typical
  and 0.40 ns at slow, and still 0.27 to 0.29 ns at typical with stronger fire gates (one-off decks
  of the detector beside the old one, by ``signoff sim``, recorded at commit 5a395d4). The blanking
  edge passes both stages of the and2_2 and takes 0.12 ns. A nor2b_2 blanks through one NMOS, and the
  lone pulse lasts 0.17 ns at typical (schematic, recorded at commit 5a395d4).

Overlap 35 ps short with nor2b_2 drivers
  The series PMOS of the nor2b_2 delays the rise of up and dn more than their fall, so the overlap
  fell from 0.785 to 0.750 ns at typical, and upb rose 29 ps after up fell (one-off deck at
  typical, schematic, recorded at commit 5a395d4). The reset now leaves through two NOR stages, whose
  series PMOS delays it by about as much, and or2_2 cells drive upb and dnb. The overlap reads 0.788,
  1.102 and 0.577 ns at typical, slow and fast (``pfd_window`` by ``signoff sim`` at commit d80ea6a).

Clip onset above 0.35 ns at slow
  The delayed copy that keeps the reset glitch and the locked lone part from firing also delays the
  clip, so a lone pulse shorter than the onset reaches the pump whole. At slow the onset lies between
  0.45 and 0.5 ns of phase error, and lone parts of up to 0.45 ns pass (one-off deck by ``signoff
  sim`` on the detector of commit d80ea6a). Without the delayed copy the lone part at slow stayed at
  or under 0.25 ns, but at fast the clipped UP never reached half the supply and ``pfd_window`` found
  no edge to measure (schematic, recorded at commit 022c6eb). The onset is open (``pfd_clip_onset`` in
  ``signoff/pending``).

Ring tuning lag
---------------

The figures in this section come from ``vprop_step`` and ``noise`` (slow, N = 24) by ``signoff
sim`` on the schematic, with the Gm cell named in each entry on top of commit e5602d7, and the
settling of gsum from one-off copies of the slow ``vprop_step`` deck that also save gsum and pgate.
Before these changes the ring read 3.06, 4.00 and 2.27 ns of lag at typical, slow and fast and
8.52 ps of jitter at slow, with 4.36 ps from the Gm cell.

Faster fold mirror alone
  A fold mirror of 10 µm by 0.5 µm, which settles gdif in 0.6 ns, still left gsum 2.7 ns to 90% at
  slow (one-off deck, not run on a bench). The tuning master, at 150 µA against the tails' gates, was
  the larger pole, so the fold alone could not meet 3 ns.

Master at 1/1.92 of a tuning tail
  The master carried 300 µA, the input pairs 200 µA a side at 1.55 kΩ with L = 1 µm, and the fold
  80 µm by 1 µm. The lag read 2.53, 3.32 and 1.92 ns at typical, slow and fast, and gsum took 2.2 ns at
  slow (jitter not run). In the same deck the fold settled in 1.2 ns, and pgate followed gsum 0.7 ns
  later, so the frequency lagged gsum by about 1.1 ns.

Master at 1/1.28 with 1 µm input devices
  The master at 450 µA, pairs of 300 µA a side at 1.03 kΩ and a fold of 120 µm by 1 µm read 3.03 ns
  at slow, with 7.82 ps of jitter (Gm cell 2.72 ps). gsum still took 1.95 ns, because the reference
  device of the vprop pair has its 240 µm² gate on the source node gs2a. A vprop step reaches the
  direct side only as gs2a follows through the resistor and charges that gate. The same pair at
  120 µm by 0.5 µm settles gsum in 1.4 ns and gdif in 0.65 ns instead of 1.25 ns.

Master at 1/1.92 with a 0.5 µm vprop pair
  With the vprop pair at 80 µm by 0.5 µm, gsum settled in 1.7 ns and the lag read 2.09, 2.75 and
  1.59 ns at typical, slow and fast, and 1.80 to 2.74 ns at the six crossings. The jitter fell only to
  8.11 ps (Gm cell 3.38 ps), which still misses 8 ps, so the master ratio went down to 1.28 with the
  same short vprop pair. That design is kept. It gives the same 2.75 ns at slow, because the replica
  loop now sets the lag, and 7.86 ps of jitter.

Wire estimate of the larger Gm cell
  ``make layout`` on the larger Gm cell gives 127 fF on gsum (62 fF before), 79 fF on gdif, 48 to
  89 fF on the pairs' source nodes, 237 fF on pbias and 15 to 20 fF on the div4 taps. With these
  values copied onto the Gm nets of the schematic alone, the noise bench at slow and N = 24 stopped
  in its sensitivity run, whose third operating point failed gmin and source stepping and then the
  transient op ("timestep too small" at ``xbias.xq1``). Fix: ``make layout`` now writes its whole
  estimate into the schematic, and with it the noise bench at slow read 7.87 ps at N = 24 and
  7.51 ps at N = 28, and ``vprop_step`` 2.74 ns at slow (``signoff sim``, schematic, recorded at
  commit d66614a). In the next clean-clone ``.ci/run`` (commit 5a84512) the same stop came back at
  slow and N = 28, in a deck whose vint differed from that of the converging ``signoff sim`` run in
  the 16th digit only. Run by hand, that deck stops again under the plain 1 Tohm shunt and runs
  through with 500 Newton iterations, with a 100 Gohm shunt or without the Newton start. Fix: the
  sensitivity run tries the plain shunt, then 500 iterations, then 100 Gohm, and fails when none
  solves.

Stress of the whole IP
----------------------

The figures in this section come from the ``stress`` bench (``benches/stress.toml``) by ``signoff
sim``, schematic, on the commit named, or from the partial raw file of such a run where the entry
says so.

Ring never started under gear
  Under gear, with the step held near 2.3 ps at typical and 4.7 ps at slow from 0.4 and 0.55 µs
  after bias_en, the divider tap kept 18 and 12 mV peak to peak, the free-running div4's kick, until
  0.59 and 0.95 µs after bias_en, past the ring's start in the gate bench under trap (0.62 and
  0.81 µs); at slow the presets would have fallen on a still ring (runs stopped there, commit
  b631116). The deck is exactly balanced, so the ring grows only from rounding, which gear damps.
  Fix: trap, as in the gate and ringstart benches.

Trap stopped as the bias started
  Trap with free steps up to 1 ns stopped 75 to 175 ns after bias_en at typical, slow and fast
  (``timestep too small`` at ``xpll.xvco.xqsw`` and ``xpll.xbias.xq1``); with the step near 7 ps
  from 20 ns before bias_en it still stopped at typical, 115 ns after it, and with ``xmu`` 0.45 and
  0.40 at 135 and 119 ns. With the pacer at about 3.3 ps for 200 ns from each bias_en and about 7 ps
  elsewhere from 20 ns before the reference's first edge, the run at typical passed that point and
  stopped 245 ns after bias_en, 45 ns after the steps widened to 7 ps (``timestep too small`` at
  ``xpll.xvco.xqap``, a ring transistor; commit fc256a3, 2293 CPU-s). Not fixed: the bench kept
  this pacer, and the ring's start from rounding with steps near 3 ps throughout would cost about
  three CPU-hours a corner.

Converter emitters at vcc while the bias is off
  With its mirror off, the converter's follower emitters rose to 1.33 V at typical through the 2 µs
  of idle, because the divider outputs rest at vcc, and as the bias
  started the iref line dipped to -0.12 V, so XMfp and XMfn saw 1.45 V gate to drain (partial raw of
  a gear run at typical, commit b631116). Fix: 80 kΩ from each emitter to vss holds it a Vbe below
  vcc (0.77 V at fast in idle, partial raw of a trap run on commit b631116 with this fix applied),
  and takes 7 µA of the follower's 100 µA in the run. The div4 bench's rows read the same to four
  digits at typical, slow and fast (``signoff sim``).

Bias enable overshoot
  The bias cell's enable inverter carries only two gates, and the en edge from a kit inverter pushed
  enb 66 mV above vdd at fast, 1.326 V across XMEI, XMDC and XMDD (partial raw of a trap run at fast
  on commit b631116 with the converter fix applied). Fix: 14 fF on enb.

Presets released on a still ring
  The bench releases the presets 0.73, 0.92 and 0.58 µs after bias_en, times taken from the gate
  bench, whose ring starts from a solved operating point. From 0 V the ring starts later: 1.10,
  1.35 and 0.88 µs after the supplies in the ringstart deck, and in the slow run of commit fc256a3
  the divider tap still held 12 mV peak to peak 1.07 µs after bias_en, past the release at 0.99 µs
  (partial raw file). Not fixed yet: the sequence should keep the presets for the logic's 2 µs, as
  the logic does, which lengthens the run by about 1 µs of small steps.

