Design failures
===============

Each entry is a failure met while the first loop was built, with its cause and the fix that was
kept. Figures come from schematic runs at the corner named.

Behavioural loop
----------------

Loop did not settle within 0.6 µs
  The behavioural loop with the plan's numbers still had 78 ps of error between 0.4 and 0.6 µs after a
  1 ns step. The cause is the slow tail of a type-II loop: the integral path must give back the charge
  of the first lobe through a negative error that decays with the loop zero (0.25 MHz). The loop was
  kept, because the tail follows from the bandwidth and peaking rows, and the transistor run was
  lengthened instead.

First behavioural run started with a 9 ns DN pulse
  The feedback phase integrator started at a whole cycle, so the PFD saw an fb edge at time zero and
  held DN until the first reference edge. The integrator now starts half a cycle in.

Filter and bias
---------------

vref moved 2.2 mV for 20 µA
  Drain-induced barrier lowering in the 0.5 µm follower as its drain swings about 27 mV. The follower
  and its replica were lengthened to 2 µm, which gives 1.7 mV.

vhi was first 10 mV low, then 13 mV high
  The PMOS source of the vhi ladder ran out of headroom, and the follower's internal node drifted with
  temperature. A four times wider replica, a wider mirror diode and one more follower finger fixed both.

vref dipped 26 mV for a 100 µA pulse of 3 ns with 5.4 pF of decoupling
  The follower's internal pole near 60 MHz is too slow for the pulse, so the capacitor carries the
  charge. The decoupling was raised to 27 pF. An early bench also had the two pulses of opposite sign
  swapped, which hid the dip.

Bias start-up stalled for about 6 µs at the fast-hot and slow-cold crossings
  Below the diode knee both core nodes are equal, so the amplifier sees no error. A threshold sense
  released too early and a resistor compare had too little gain. A half copy of the core current
  against a 200 kΩ rppd, followed by two inverters, now holds the kick until the current passes about
  60% of nominal.

Pumps
-----

Trim steps off by ±4%
  A shared cascode's gate-source voltage moved with the code, and the NMOS mirrors had a low output
  resistance. Each branch got its own cascode at the reference density.

Bleed at twice its target
  A single 1/11 µm device in weak inversion did not scale with W/L against the 2 µm reference fingers.
  Six reference fingers in series give 35 to 42 nA at every corner.

Integral mismatch up to 5% in five mismatch samples
  Sink against replica threshold mismatch in weak inversion with 1 µm devices. Length 2 µm and four
  times the area bring the worst of 20 samples to 4.4%.

UP pulse 7 to 10% short with a slow tail of wrong charge
  The dump node drooped 50 to 80 mV during a lone pulse and the sink's drain then shared charge with
  the output. Dump capacitors of 0.73 pF and 3 pF and a 16 µA tail on the proportional dump buffer
  bring the charge within 2%.

±40 fC a cycle on vprop for 250 ns after enable
  Disabling stopped the current sources, so the replica loops restarted from zero. With en low both
  pumps now steer into their dump nodes with the sources kept on.

Output buffer and clock gate
----------------------------

Clock bias came out at 0.68 V instead of 0.8 V
  Narrow rppd (0.5 µm) gives less resistance per length than the first hand estimate. The lengths were
  resized from simulation.

Tails in triode at slow-cold
  A 0.75 V clock common mode left too little headroom against the NMOS threshold at ss and -40 °C.
  The common mode was raised to 0.9 V, and the clock pairs, the mirror unit and the converter pair were
  widened. Tail headroom is now 0.17 to 0.27 V.

Output duty cycle drifted from 41.5% to 47% in the first 10 ns of a bench run
  The bench clock started from an unbalanced operating point and the coupling capacitors took about
  9 ns to recentre. The bench clock now starts at mid level. On chip the ring runs long before the gate
  opens.

Divide-by-4 and converter
-------------------------

div4 swing fell to 254 mV at slow-cold
  The tails, at 50 µA/µm, sat at 0.11 to 0.15 V under a 0.8 V clock common mode and were in triode.
  The clock bias was raised to 0.88 V and the tail and reference widths doubled.

Converter duty cycle of 30% at 3.6 GHz, slow-cold
  At ss, -40 °C and 1.14 V the supply is barely above two thresholds, so the first self-biased
  inverter was too weak at 900 MHz. It was widened three times, the second stage to match, and the
  coupling capacitor raised to 216 fF. The duty cycle is now 49.6%.

Divider bench read a ratio of 3.43
  The measures counted glitches while the divider started. They now start at 8 ns.

Divider bench printed no power
  A deck parameter is not evaluated inside a control-section expression. The bench reads the supply
  node's voltage instead.

Ring
----

No headroom for the Gm at -40 °C
  With sg13_hv_pmos inputs the pair needs |V_GS| of 0.75 to 0.8 V when cold, so vint at 0.55 V left
  under 0.15 V for the source current at 1.425 V. The inputs are sg13_lv_pmos with each n-well tied to
  its source, fed from sg13_hv_pmos sources; no lv terminal pair exceeds 1.32 V.

Replica loop did not regulate
  The replica collector sat at 0.97 V against a 1.10 V target, because small hv PMOS mirror diodes
  needed 1.25 V of gate drive and pushed the amplifier pair into triode. Wider diodes, a 2:1 output
  mirror and a 100 µA tail fixed it, with 52 MHz of loop bandwidth.

First ring ran at 12 to 15 GHz
  The hand estimate of the device capacitance on each ring node was far too high. A fixed 158 fF
  cap_cmim on each of the six nodes sets the band plan.

Low bands drifted +12% from -40 to 105 °C
  The band switches' on-resistance against 25 fF units was significant at 2 GHz and grows when hot,
  so f_low at fast-hot rose to 2.59 GHz. Switches three times wider cut the drift to +6%.

Band-plate keeper overstressed
  With its gate on vdd the keeper saw 1.37 V from gate to drain at fast, because an off plate dips to
  -0.1 V. The keeper gate now hangs on the iref node.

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
  detector and 49.4 ps with the transistor pumps as well, against 23 ps for the linear model. About
  15 ps of the difference comes with the transistor phase detector and about 10 ps more with the pumps.
  Both stay after settling, so they are static offsets, which the linear model does not have. The
  behavioural fb edge is quantised to the 10 ps time step, so these two figures carry ±5 ps.

The first swap started with a 9 ns DN pulse
  The pumps were on from time zero, and the kit flip-flops power up in either state. The swap benches
  and the loop bench now run three reference cycles with the pumps off before they are enabled in the
  middle of a cycle.

Operating points of the combined blocks did not converge
  Each block converged alone, but bias, ring, divider and output buffer together failed the operating
  point at most band codes, and every run printed that the kit's temperature limiting function had
  received NaN. The npn13G2 model's self-heating node is the cause: with ``selft=0`` on every npn13G2
  instance all points converge at typical with no further help, while shunt conductances or node sets
  alone did not. Self-heating is therefore not simulated, and this stays on the list of open items as a
  problem of the kit.

Whole loop did not reach its operating point
  With the output buffer in the loop the operating point failed, because its latches sit on AC-coupled
  clocks that are balanced at DC. The loop bench powers the buffer up on its own supply pin after the
  operating point. A 50 mV kick on one ring stage, which starts the ring bench at once, stops the whole
  loop from converging when the preset is also held on vint, so the loop bench does without it.

Preset vint was not held
  Solving a plain operating point before the transient, which helped convergence, made ngspice start
  the transient from that solution with vint near 0 V, where the bleed pulls it, instead of the preset.
  The plain operating point was dropped. Even then ngspice sometimes settled the operating point with
  the .ic line relaxed, so vint now also has a node set at the preset, and the bench fails when a run
  does not start within 2 mV of the preset.

Closed run failed its operating point after the free runs had converged
  The closed run had a reference driver and an enable source that the free runs did not. All loop runs
  now share one deck, with the reference and the enable held off past the end of a free run, so every
  run solves the same operating point.

Free-running fb 0.2% fast at the preset
  The preset from the ring bench's tuning curve, taken at a 5 ps step, gave fb 0.18% fast in the loop
  at its 10 ps step. A frequency error that size leaves a tail of about 80 ps at 0.6 µs. The loop bench
  now corrects vint from a free-running run and checks it on a second one (9.9999 ns at typical).

No operating point at the slow and fast corners
  At fast the ring bench (bias, ring, div4, output buffer) and at slow the whole loop (a NaN from the
  converter and div678 at mid-rail) do not reach an operating point. Shunt conductances, gmin and source
  stepping, a short pseudo-transient start and node sets taken from separate operating points of bias
  and ring were tried without success. These corners stay open.

Operating point from the end of a transient
  Ring points run one after another in one ngspice session started their operating point from the end
  of the previous transient and failed to converge. Each point now starts from the parsed circuit.

Divider chain at 7 GHz did not reach its operating point at slow
  With the converter's output near mid-rail on the TSPC gates the counter had no stable operating
  point. In the divider bench the counter's supply now ramps up after the operating point.
