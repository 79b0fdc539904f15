# Fabric clock PLL on IHP SG13G2

This IP clocks the switch fabric of a network-switch chip. It is an integer-N charge-pump PLL that
multiplies a 100 MHz board reference by 24, 28 or 32 to give 2.4, 2.8 or 3.2 GHz. A tristate phase
detector drives two replica-biased pumps into a dual-path loop filter: the integral pump charges C1 on
`vint`, and a proportional pump eight times as strong drives R in parallel with C2 on `vprop`. A
two-input transconductor adds both nodes into the tuning part (30%) of each tail current of a
three-stage differential npn13G2 CML ring with sixteen switched-capacitor bands, and the fixed part
(70%) comes from a bias filtered by two RC sections, which the preset lines bypass while the bias
starts. A CML divide-by-4 and a TSPC divide-by-6/7/8 close the
loop, and a CML output buffer with a latch-retimed clock gate drives the fabric. The control logic in
`rtl/` runs on the reference clock. It sequences start-up, searches the band, trims the pump current
against the measured ring gain, detects lock and owns the registers. Before every band search it
counts the ring against the reference and refuses a reference far from 100 MHz. A reference-loss
monitor on the falling edge of fb tristates both pumps when a reference edge is missing. While
locked, the phase detector clips any lone UP or DN pulse, so a runt on the reference costs no more
than a missing edge. The clock gate is held closed without a clock while the bias is not good, and
the bias cell stays on for about 40 ns after it is disabled, so that the gate always closes on a
running ring. While the bias is off the output stage carries no current, so both outputs sit at
`vcc_out` with no differential level, from the end of the bias off-delay after a reset until the
stage's tail current returns after `bias_en` rises, and the fabric must not take edges from
`clk_out` before the gate opens. `doc/logic.rst` describes the logic, its registers and the real-number models.

```
            +-----+ up/dn +---------+ vint  +----------+ vint,vprop +---------------------+
 ref ------>| pfd |------>|  pump   |------>|  filter  |----------->| vco: Gm -> tail ->  |--+--> outbuf --> clk_out
      +---->|     |       | I, 8*I  |------>| C1, R|C2 |            | 3-stage CML ring,   |  |    (gate latch, en)
      |     +-----+       +---------+ vprop +----------+            | switched band caps  |  |
      |        | win           ^ en,trim        ^ preset            +---------------------+  |
      |        v               |                |                             ^ band         |
      |     +------------------+----------------+-----------------------------+---+          |
      |     |  pll_ctrl logic (reference domain) and reference-loss monitor       |<-- chk   |
      |     +--------------------------------------------------------------^-------+    |     |
      |                                                                    | fb         |     |
      +---------------------- div678 (TSPC /6,7,8 and /8 check) <-- cml2cmos <-- div4 (CML /4) <-+
```

## Results

Every figure below comes from the schematic (no layout is drawn yet). Unless its last column names
another run, each comes from one run of `signoff run signoff/pll.toml` as `make test` and CI run it:
the `.ci/run` of commit c8f4f1a on a clean clone (2026-12-25, SIGNOFF OPEN, every failure on the
open list, 2892 s in all), on the ring with the 0.45 V swing, the folded-cascode replica amplifier,
the 1:1.28 tuning master, the bias made safe with the bias off and the placement's wire estimate. The corners are typical
(tt, vdd 1.2 V, vcc 1.5 V, 27 °C), slow (ss, 1.14 V, 1.425 V, 105 °C, wcs passives) and fast (ff,
1.26 V, 1.575 V, -40 °C, bcs passives). Rows from the model give the worst of N = 24, 28 and 32.
Every row comes from the phase detector with the clip and the logic with the reference check, whose
extra states lengthen the lock time to about 23.5 µs.

The `signoff run` of commit a5dfbe6 on a clean clone (2026-12-25), made to measure CI's CPU before
its cuts, gave the same figures to 0.5% or better, except in the ten-cycle rows at slow, where its
ring started so that the first error read -858 ps in place of the planned -235 ps.

The table's rows from that run are on the previous div4, whose second stage ran at 0.5 mA with a
6 µm clock pair. The `.ci/run` of commit 56cd8fe on a clean clone, with the present div4 (SIGNOFF
OPEN, the same six rows open), read at typical, slow and fast: power 26.46, 21.47 and 32.39 mW,
reference spur -50.56, -49.54 and -52.08 dBc, phase error 5.41, 2.67 and 10.30 ps, model against
transistors 3.60, 2.50 and 6.15%, band 15's bottom 1.705, 1.336 and 2.239 GHz and band 0's top
5.004, 3.869 and 6.692 GHz, smallest overlap 12.77, 11.27 and 14.68%, the shortest output pulse
46.6, 42.9 and 49.3% and random jitter (estimate) 7.12 / 7.02 / 6.98, 7.87 / 7.51 / 6.91 and
7.09 / 6.78 / 6.71 ps at N = 24 / 28 / 32. Its other rows were not compared with the table here.

| Figure | Limit | Typical | Slow | Fast | Bench, source |
|---|---|---|---|---|---|
| Lowest frequency, band 15 at vint 0.25 V | ≤ 2.4 GHz | 1.705 GHz | 1.336 GHz | 2.239 GHz | ring, schematic |
| Highest frequency, band 0 at vint 0.55 V | ≥ 3.2 GHz | 5.004 GHz | 3.869 GHz | 6.692 GHz | ring, schematic |
| Smallest overlap of adjacent bands | ≥ 3% | 12.77% | 11.27% | 14.68% | ring, schematic |
| Random jitter, 10 kHz to 50 MHz, estimate, N = 24 / 28 / 32 | ≤ 8 ps rms | 7.12 / 7.02 / 6.99 ps | 7.87 / 7.51 / 6.91 ps | 7.09 / 6.78 / 6.71 ps | noise, schematic (estimate, 0.8 of the model's loop gain) |
| Closed-loop bandwidth after trim, N = 24 / 28 / 32 | 2 to 4 MHz | 2.92 / 2.87 / 2.74 MHz | 2.75 / 2.83 / 3.00 MHz | 2.88 / 2.87 / 2.81 MHz | model, fed with schematic blocks |
| Peaking after trim, worst of N | ≤ 1.5 dB | 0.72 dB | 0.61 dB | 0.84 dB | model, fed with schematic blocks |
| Trim code chosen by the logic, N = 24 / 28 / 32 | 0 to 31 | 3 / 3 / 3 | 3 / 4 / 5 | 1 / 2 / 2 | model |
| Lock time from a cold start through band search, worst of N | ≤ 30 µs | 23.47 µs | 23.49 µs | 23.46 µs | model |
| Holdover rise over 50 µs, worst of N | ≤ 0.5% | 0.0003% | 0.0007% | 0.0002% | model |
| Holdover deviation, 0.2 to 10.2 µs, worst of N | ≤ 3% | 1.09% | 0.81% | 1.66% | model |
| Net vint current with the pumps off, most upward of the corner and 105 °C | ≤ 0 nA | -37.2 nA | -33.9 nA | -41.0 nA | model bench, schematic blocks |
| Phase error, last 20 reference cycles | ≤ 50 ps | 5.42 ps | 2.68 ps | 10.30 ps | loop, settling run |
| Drift of the mean error across those cycles | ≤ 5 ps | 0.15 ps | 0.05 ps | 0.12 ps | loop, settling run |
| Model against transistors, phase step | ≤ 20% of step | 3.60% | 2.50% | 6.16% | loop, settling run against the model |
| Reference spur, no trim | ≤ -32 dBc | -52.59 dBc | -49.29 dBc | -51.82 dBc | loop, settling run ripple and ring gain |
| Power, whole transistor loop (the specification sets it at typical) | ≤ 30 mW | 26.88 mW | 21.76 mW | 32.95 mW | loop, ten-cycle run |
| Ten cycles on transistors: reference edges without an fb edge, fb edges extra | 0, 0 | 0, 0 | 0, 0 | 0, 0 | loop, ten-cycle run |
| Ten cycles: slope of each cycle's net UP time against its phase error | 0.5 to 1.5 | 0.976 | 0.970 | 0.978 | loop, ten-cycle run |
| Ten cycles: vint's move and vprop's mean offset, toward the correction | ≥ 0, ≥ 0 | 0.479, 2.532 mV | 0.420, 2.801 mV | 0.447, 1.925 mV | loop, ten-cycle run |
| Ten cycles: last error over the first | -1 to 1 | 0.194 | 0.227 | 0.149 | loop, ten-cycle run |
| Ten cycles on transistors: loop gain fitted to the charge model | 0.65 to 1.5 | 0.846 | 0.812 | 0.936 | loop, ten-cycle run and null run |
| Frequency left by vint after the ten cycles, over the ring's gain times vint's move | 0.5 to 1.5 | 0.934 | 0.986 | 0.842 | loop, ten-cycle run and hold against the null run |
| CPU time of the loop bench, its own and its ngspice runs, in that CI run | | see CI time | | | loop |
| Window flag at 0 and ±50 ps / ±1 ns | low / high | low / high | low / high | low / high | pfd_window, schematic; the same by `signoff sim` at commit d80ea6a |
| UP and DN overlap | | 0.788 ns | 1.102 ns | 0.577 ns | pfd_window by `signoff sim` at commit d80ea6a, schematic |
| Lone UP / DN pulse with clip high, worst of a runt and ±3 ns | ≤ 0.35 ns | 0.170 / 0.170 ns | 0.236 / 0.235 ns | 0.129 / 0.128 ns | pfd_window by `signoff sim` at commit d80ea6a, schematic |
| Locked UP and DN widths at ±50 ps, clip high against low | ≤ 20 ps | 0 ps | 0 ps | 0 ps | pfd_window by `signoff sim` at commit d80ea6a, schematic |
| div4 ratio at 3.2 GHz and 8.5 GHz | 3.99 to 4.01 | 4.000 / 3.998 | 3.999 / 3.997 | 4.000 / 3.9995 | div4 by `signoff sim` on the cells of commit 67908e1, schematic |
| div678 ratio at ratio 0 / 1 / 2 | N/4 ± 0.01 | 6.000 / 7.002 / 8.000 | 6.001 / 7.003 / 8.000 | 6.001 / 7.001 / 8.000 | div4 by `signoff sim` on the cells of commit 67908e1, schematic |
| Periods of div4, the converter and chk off their count behind the running ring, bands 15 to 0 and a switch from 15 to 0 | 0 | 0 | 0 | 0 | divchain by `signoff sim` of `benches/crossings.toml`, commit 67908e1 (slow: 426c198), schematic |
| Bias settled after a supply ramp, worst of nine ramps | ≤ 2 µs | 0.36 µs | 0.46 µs | 0.31 µs | powerup, schematic |
| Ring start-up under trap from 0 V supplies, band 0 at vint 0.25 V: ring starts, ring at 1.5 µs | running | 1105 ns, 4.107 GHz | 1352 ns, 3.107 GHz | 876 ns, 5.431 GHz | ringstart by `signoff sim` of `benches/crossings.toml`, schematic, commit ae4c98c (a 1.5 µs deck; slow-cold starts at 1.568 µs, see below) |
| Ring's filtered bias settled after the supplies, worst of nine ramps | ≤ 2 µs | 1.32 µs | 1.74 µs | 0.99 µs | ringbias, schematic |
| Ring tail gain at vint 0.25 / 0.55 V over its gain at vref | 0.7 to 1.3 | 0.981 / 0.976 | 0.972 / 0.978 | 0.988 / 0.976 | gm_sweep, schematic |
| Ring tail gain at vprop 0.25 / 0.55 V over its gain at vref | 0.7 to 1.3 | 0.979 / 0.978 | 0.970 / 0.980 | 0.986 / 0.979 | gm_sweep, schematic |
| Pump currents from 0.25 to 0.55 V, largest deviation from 0.4 V, code 16 | ≤ 10% | 0.127% | 0.130% | 0.134% | pump_sweep, schematic |
| Shortest output pulse across enable, disable, ratio change and reset | ≥ 40% of a period | 48.3% | 44.6% | 49.3% | gate, schematic |
| Replica amplifier, smallest Vds above Vdsat over vint and vprop | ≥ 50 mV | 159 mV | 105 mV | 216 mV | replica, schematic |
| Replica collector against the swing reference, largest error | ≤ 20 mV | 8.8 mV | 8.5 mV | 9.5 mV | replica, schematic |
| Ring frequency after a 20 mV vprop step, 90% of its change | ≤ 3 ns | 1.86 ns | 2.74 ns | 1.59 ns | vprop_step, schematic |
| Output pulses while the gate should be closed | 0 | 0 | 0 | 0 | gate, schematic |
| Bias outputs held on after `en` falls | ≥ 15 ns | 40.5 ns | 53.1 ns | 30.3 ns | biasoff, schematic |
| Logic bench failures / cases, reset test unknown outputs | 0 / ≥ 8, 0 | 0 / 44, 0 | | | logic, model (no corners) |

The `loop` bench runs at N = 32 with the pump trim at its reset code 8. A whole-transistor run long
enough to settle takes over 30 CPU-minutes a corner (2055 CPU-s to 1.0 µs at typical by `make
whole_loop`, recorded at commit 7118034), so the bench uses the specification's two runs. The settling run has the transistor
phase detector, pumps, filter and bias around a behavioural ring and dividers, fitted to the ring
measurements of the same corner. It starts from a 0.3 ns phase step and lasts four time constants of
the measured loop zero, and it gives the phase error, the drift, the step error and the spur. Ten
reference cycles on the whole transistor loop, started in lock with fb 0.2 ns early, give the power
and the ten-cycle figures. In the run above the loop settles with at most 6, 3 and 11 ps of phase error over the last 20 cycles
at typical, slow and fast, from
what is left of the pumps' charge mismatch at zero phase error.

Each part of the ten-cycle check is a figure in a row of its own. Every reference edge must have
exactly one fb edge within half a period (`loop_check_fb_missing`, `loop_check_fb_extra`). The
detector's net UP time in each reference cycle is fitted with a straight line against that cycle's
phase error, and the slope must be 0.5 to 1.5, which a linear detector makes 1
(`loop_check_pump_time`). The intercept is the detector's and pumps' static offset, and the slope
holds whatever the errors' signs. vint's move and vprop's
mean offset from vref must both lie in the direction that corrects the first error
(`loop_check_vint_sign`, `loop_check_vprop_sign`). The last error over the first must lie within ±1
(`loop_check_decay`).

The ten errors are also fitted to a cycle-by-cycle charge model of the loop, built from the same
block measurements as the linear model and started from the measured first error and the ring's
free-running frequency error. Each edge's pump charge steps vint, which holds, and vprop, which
decays through R, and the ring's input capacitance loads both nodes. The fit leaves three things
free: the loop gain, a first-order lag between the ring's control inputs and its frequency, and a
constant frequency offset that takes up the pumps' charge at zero error. Row `loop_check` holds the
fitted gain (`check_gain`) to 0.65 to 1.5 of the model's. On errors made by the model, a loop 15%
weaker reads 0.85, half the gain 0.50 and a ring whose proportional input is cut 0.13 to 0.14
(`tests/test_tencycle.py`). With the proportional input tied to vref by the planted fault
`tests/faults/pll_open_proportional.patch`, the typical transistor loop reads 0.282 against 0.885
without it, and the row fails (`loop` bench by `signoff sim` at typical on a patched copy and on the
project, commit 72afbc9, schematic).

The ring's filtered bias and the bleed on vint move the free ring's frequency while a run goes on, so
the ten-cycle run has a twin: the same deck, run beside it, with the pumps never enabled (the null
run). The free-running error that starts the model is the null run's fb period over the ten cycles.
In the run above the loop reads a gain of 0.846, 0.812 and 0.936 of the model's at typical, slow and
fast, with lags of 1.64, 1.82 and 1.77 ns and frequency offsets of -245, -52 and -535 ppm. The
offsets are not explained yet (`check_offset` in `signoff/pending`). The net UP time fitted against
the errors leaves 5.6, 7.6 and 3.6 ps at zero error, the detector's and pumps' static offset.

The fit cannot tell a ring that never sees vint, because in ten cycles the integral path moves the
errors by only a few per cent of the first error. After the ten cycles the pumps are therefore
disabled for 100 ns, and the fb period from 40 ns into this hold is compared with the null run's
over the same window. The proportional path's tail, vprop - vref seen through the fitted lag, is
taken off, and row `loop_check_integral` needs the rest to be 0.5 to 1.5 of the ring bench's gain on
vint times the difference of vint between the two runs, averaged over the window through the same
lag. In the run above the ratio reads 0.934, 0.986 and 0.842 at typical, slow and fast. With the ring's vint
input held at the preset by the planted fault `tests/faults/pll_open_integral.patch`, the hold at
typical read 8.1 ppm against 69.6 ppm predicted, a ratio of 0.094, and the row fails (`loop` bench by
`signoff sim` on a patched copy, with fb 0.1 ns early and a 60 ns hold, the step and hold before
they were lengthened, recorded at commit 47c25da). Judged against a free run of 12 to 45 ns instead,
as first built, the hold read -0.68 of its prediction at slow and 0.55 at fast, because the ring's
frequency had moved between the two windows.

The settling run is run beside the free runs and the ten-cycle run, which it does not depend on,
and the null run follows the settling run, so that the bench never runs more than two ngspice runs
at once. The whole-transistor runs solve their
operating point with a 10 GΩ shunt on every node and 500 Newton iterations, because with the plain
options the kit's npn13G2 in the bias stopped some of them at slow and fast. The settling run keeps
a 1 TΩ shunt.

The model bench finds 34 to 41 nA of net downward current on vint with the pumps off at every corner,
also at 105 °C, so the output drifts down, never up, in holdover. A cold start searches the band,
counts the gain over 384 cycles at vint 0.3 and 0.5 V, trims the pumps and locks within 23.49 µs at
every corner and ratio. The bench measures only the bands that its ratio's search can count or keep,
with the reset and check bands, and only the trim codes that the gain count can set, with the reset
code, one ngspice run at a time. The parameter file marks every other band and code as not
measured, and the model stops if the logic ever selects one.

The `noise`, `gate` and `biasoff` rows of the table come from the run above too. The pump-mismatch
and flow rows are not built yet, and stay open in `signoff/pending` with every row that is missed.

The lock transient below comes from the `loop` bench by `signoff sim` at typical and commit 72afbc9,
plotted by `doc/plot_lock.py` as `make loop` does, and the tuning curves from `make ring` at the same
commit (schematic). Both show the ring before the 0.45 V swing, the folded-cascode replica amplifier
and the placement's wire estimate, and have not been replotted; the table above holds the present
ring's figures.

![Lock transient](doc/lock_transient.png)

![Tuning curves](doc/tuning_curves.png)

## Output buffer and clock gate

The output buffer (`analog/outbuf.spice`) takes the ring's output tap through a differential buffer
and couples it onto the NMOS clock pairs of its CML stages at a 0.9 V common mode. The gate enable
`en` is turned into CML levels and retimed by two CML flip-flops, the first on the rising and the
second on the falling clock edge. A gate latch, transparent while the clock is low, holds the
retimed enable through every high phase, and the AND gate behind it passes the clock to the output
stage, which drives the fabric's 100 fF a side with 0.4 V of swing. Because the enable can only
change while the clock is low, the gate starts and ends on whole pulses, three ring cycles after
`en` changes.

A CML latch holds no state without tail current, and a reset removes the bias of the buffer and the
ring together. Two parts keep the gate closed whenever the ring's bias is not good:

| Part | Cell | Design |
|---|---|---|
| Closed-state hold | `outbuf`, port `hold` | While `hold` is high, an hv NMOS and a 62 kΩ rppd (35 kΩ at the gate latch) draw about 12% of the stage's tail current from the node of each flip-flop and of the gate latch that is low when the gate is closed. It needs no bias, so it decides every stage's state, closed, while the tails are off and as they return. With the tails on it is too weak to flip a latch, so asserting `hold` while the gate runs cuts no pulse. |
| Bias off-delay | `bias`, no new port | Every output stays on after `en` falls, for 40.4 ns at typical and 30.3 to 59.3 ns over the corners and crossings, from a 100 kΩ rppd discharging a cap_cmim into an inverter. A rising `en` charges the capacitor within about 1 ns, so the turn-on is as fast as before. |

The logic drives `gate_hold` high from reset until the end of its RESET state and whenever `bias_en`
is low. On a reset it lowers `gate_en` and `bias_en` and raises `gate_hold` in the same event. The
gate then closes through its normal retiming while the off-delay keeps the ring running, and when
the bias returns every stage comes up closed. The hold decides the state of the latches, not the
output level: while the bias is off the output stage carries no current, so both outputs sit at
`vcc_out` with no differential level, from the end of the bias off-delay after a reset until the
stage's tail current returns after `bias_en` rises, and the fabric must not take edges from
`clk_out` before the gate opens.

| Port | Direction | Use |
|---|---|---|
| `inp`, `inn` | in | ring output tap |
| `en` | in | gate enable, CMOS on vdd |
| `hold` | in | closed-state hold, CMOS on vdd, active high |
| `outp`, `outn` | out | CML clock to the fabric |
| `iref` | in | 100 µA reference from `bias` |
| `vcc`, `vdd`, `vss` | supply | 1.5 V for the CML stages, 1.2 V for the enable inverter, ground |

The `gate` bench runs the transistor bias, ring, div4 and outbuf with the fabric load in one
transient at its corner. Every control line comes from a pulse source through an inverter of kit
devices, and vint and vprop sit at vref, as the filter holds them in reset. Before the run it picks
the bands for N = 32 and N = 24 by the logic's binary search at vint = vref. The run then goes
through these steps:

1. Supplies on, the bias off, `gate_hold` high and `gate_en` low, then `bias_en` rises with the
   preset lines bypassing the ring's filters. `gate_hold` falls about 100 ns after the ring has
   started (0.58, 0.80 and 0.39 µs at typical, slow and fast, in place of the logic's 2 µs RESET
   state, so that the gate opens on a ring that is still settling). The preset falls and `gate_en`
   rises.
2. 20 ns with the gate open, then `gate_en` falls.
3. A ratio change with the gate closed: the preset bypasses the filters again and the band moves
   to that of N = 24, then the preset falls and the gate opens for 20 ns.
4. A reset as the logic drives it: `gate_en` and `bias_en` fall and `gate_hold` and the preset rise
   in the same event, and the band moves to 15, the logic's reset code. The bias stays off for
   150 ns.
5. A second power-up with `gate_hold` high and the band of N = 32 again. The ring restarts sooner
   than at the first power-up (168, 257 and 119 ns after `bias_en` at typical, slow and fast),
   because its filtered bias has not run down in 150 ns, so `gate_hold` falls 0.27, 0.36 and
   0.22 µs after `bias_en`. A final 20 ns with the gate open.

The bench fails when the ring has run less than 50 ns when `gate_hold` falls, at either power-up.
It steps at most 10 ps at typical and slow and 7 ps at fast, where a 10 ps step stopped with
'timestep too small' at 126 ns, while the div4 ran free before the ring had started.

Every output pulse between two zero crossings of `outp - outn` (each crossing with 20 mV of
hysteresis, so that an output without bias gives none) that lies in an open span, from `gate_en`
rising to 2 ns after it falls, is judged against the ring's period taken from the output tap's own
crossings at its middle. `min_pulse_pct` is the shortest. A high pulse with an edge outside the open
spans counts in `closed_pulses` (row `gate_closed`, at most 0), and the bench fails without a figure
when the output never toggles, an open span passes no pulse or a closed one passes any.
`min_pulse_phase_pct` also gives each pulse against the median ring period of its span, and is not
judged by any row.

| Figure (schematic, `gate` bench in the `.ci/run` of commit c8f4f1a) | Typical | Slow | Fast |
|---|---|---|---|
| Bands for N = 32 and N = 24 | 5 and 10 | 1 and 6 | 10 and 15 |
| Ring's run when `gate_hold` falls, first / second power-up | 65 / 68 ns | 63 / 74 ns | 71 / 73 ns |
| Bias off-delay at the reset, to 90% of the outbuf's averaged reference current | 40.5 ns | 53.2 ns | 30.3 ns |
| Last output edge / end of the ring's run after the reset | 0.66 / 72 ns | 1.50 / 93 ns | 0.46 / 56 ns |
| Shortest pulse, `min_pulse_pct` (limit 40%) | 48.3% | 44.6% | 49.3% |
| Pulses while closed, `closed_pulses` | 0 | 0 | 0 |
| Shortest pulse against its span's median period, `min_pulse_phase_pct` | 49.5% | 49.2% | 49.3% |
| Time points of the sequence | 122,586 | 151,586 | 144,368 |
| CPU time of the bench | 933 s | 1008 s | 1207 s |

The shortest pulses come at the reset. The logic resets `band` to 15, the slowest code, in the same
event, so the ring slows while the gate passes its last pulse or two. The last high pulse then spans
the change and reads short against the slower period of band 15, while against the median period
of its span no pulse is shorter than 49.4%. At slow the sequence up to the reset read 42.0% with a
7 ps step and 46.7% with 10 ps, and 44.8% since the holds fall about 100 ns after the ring starts in
place of 170 to 210 ns; the step and the sequence move the ring's phase at the reset, which most
likely decides how much of the last pulse falls after the band change. 42.0% is the lowest figure
this bench has shown, and no sweep of the reset's phase has been run. The run costs 16 to 20
CPU-minutes a corner.
A first version that reset the band to 0 passed pulses of 17.5 to 31.6% of the
locked period (`doc/failures.rst`).

The `biasoff` bench switches the bias alone, loaded by diodes, off and on again. Row
`bias_off_delay` needs at least 15 ns from `en` falling to the first output below 90% of its
current, eight times the three ring cycles that the gate needs to close. It reads 40.5, 53.1 and
30.3 ns at typical, slow and fast, and 30.5 to 59.3 ns at the six crossings. The internal enable
follows a rising `en` within 0.60 to 1.36 ns.

## Ring bias, idle and the replica amplifier

The ring's differential swing is 0.45 V, set by 100 µA through the 4.5 kΩ swing resistor and held
by the replica amplifier on the load gate. The swing grew from 0.35 V because the replica's and the
ring core's noise fall with it. It was paid in tail current, so the band table stays where the
wire estimate wants it: every tail and the replica carry 9/7 of their former current (1.93 mA a
stage), which costs about 0.6 mW at typical against the former ring (`power` in the run above).

The replica amplifier is a folded cascode. Its lv NMOS input pair (96 µm, 1 µm) folds into hv PMOS
sources and cascodes, so its drains sit about 0.45 V under vcc and the pair stays saturated at every
corner and crossing, and an lv NMOS mirror drives the load gate down to about 0.25 V. The load gate
itself is never filtered, because the tail current moves the frequency only through the replica's
move of the load. It carries 0.5 pF to vcc, which damps the replica loop. The swing reference and
the amplifier's bias are filtered, and bypassed while either preset line is high. The `replica`
bench sweeps vint and vprop from 0.25 to 0.55 V at DC and prints the smallest margin of Vds above
Vdsat of the amplifier's signal-path devices (row `replica_margin`, at least 50 mV) and the largest
error of the replica's collector against the swing reference (row `replica_swing_error`, at most
20 mV). The `vprop_step` bench steps vprop by 20 mV on the free ring and times the cycle frequency
to 90% of its change (row `vprop_lag`, at most 3 ns). Half of a vprop step reaches the tuning node
gsum straight from the pair and half through the fold mirror, and gsum drives the gates of every
tuning tail. The master therefore runs at 1/1.28 of a tuning tail (450 µA), and the vprop pair uses
0.5 µm devices, because the gate of its reference device sits on the pair's source node and delays
the straight half. gsum then completes 90% of its move in about 1.5 ns at slow, and the replica loop
sets most of the remaining lag. The lag reads 1.86, 2.74 and 1.59 ns at typical, slow and fast in
the run above and 1.79 to 2.57 ns at the six crossings (`vprop_step` by `signoff sim` of
`benches/crossings.toml` at commit d66614a, schematic).

With the bias off, as in IDLE, after a reset and while vcc comes up before vdd, pbias and the swing
reference float up to vcc. Every device that can then see more than 1.32 V is an hv device, or its
gate is driven from a level made from vcc alone. The pbias filter is bypassed by an hv PMOS and an
lv NMOS, whose gate level `nbyp` is 0.82 vcc and is pulled to vss while the pumps run. The pbias
sink sits under an hv cascode with its gate on vcc. The band plates are held by keepers on `vkeep`
(0.45 vcc) and by a small diode-connected NMOS each, which holds a plate under 0.6 V through a
100 ns vcc ramp. One-off idle and power-up decks of the bias and the ring, vcc 2 µs before vdd,
read at most 1.04 V on these devices at typical, slow and fast (schematic, no shunt resistors).
The swing-reference and amplifier-bias filters are bypassed by one switch each on the decoded
`run` line, as the pbias filter is.

The `stress` bench (`benches/stress.toml`, `make stress`) runs the whole IP from 0 V with no shunt
resistors, node sets or initial conditions: vcc 2 µs before vdd, 2 µs of idle with the bias off and
the presets high, the bias on with the presets, the presets released, a reset in the logic's order
and a short run with the reference and the pumps on. It reads the largest gate-to-source,
gate-to-drain and drain-to-source difference of every lv and hv MOS device. The designed devices,
and the differences between two pins of a kit standard cell, are held to 1.32 V and 3.3 V (rows
`stress_lv` and `stress_hv`); differences that reach a node inside a kit standard cell, which the
kit answers for, are held to 1.32 V apart (`stress_lv_kit_cells`). The kit's own flop breaks that
row by itself: the lone `sg13g2_dfrbp_1`, reset through its RESET_B pin by a kit inverter as the
phase detector resets it every cycle, pulls its inner node 0.43 to 0.50 V below ground and puts
1.53 to 1.66 V across one NMOS at typical, slow and fast (`kit_dfrbp_reset` in
`benches/crossings.toml`, `kit_flop_reset` in `signoff/pending`).

No run of the bench has reached its end yet, so its rows have no figure (`lv_stress` in
`signoff/pending`), and it runs outside CI. Under gear the ring does not start from rounding; under
trap the run stops as the bias starts unless the steps are near 3 ps, and with 3.3 ps for 200 ns
from bias_en and 7 ps after it the run at typical stopped 245 ns after bias_en (`doc/failures.rst`).
The bench also releases the presets at the gate bench's times, 0.73 to 0.92 µs after bias_en, but
from 0 V the ring starts later (1.10 to 1.35 µs in the ringstart deck), so the sequence must keep
the presets for the logic's 2 µs, as the logic does.
The partial raw files of these runs, read up to the time given, show the devices to mend next
(schematic, cells of commit 3de99ad; typical from a run stopped at 4.11 µs, slow and fast from the
runs of commit fc256a3 read at 5.18 and 4.65 µs, that is through power-up, idle and the bias's first
1.07 and 0.54 µs, before the ring had started):

| Largest difference up to the time read | Typical | Slow | Fast |
|---|---|---|---|
| Designed devices and kit cell pins (row limit 1.32 V) | 1.303 V, div678 XMP2 | 1.337 V, filter XMHN1 | 1.396 V, bias XMBL |
| Inside kit standard cells (row limit 1.32 V) | 1.403 V | 1.323 V | 1.482 V |
| hv devices (row limit 3.3 V) | 1.508 V | 1.532 V | 1.703 V |

At fast (vdd 1.26 V, 60 mV under the row) the designed devices over 1.32 V are: the bias's XMBL
(1.396 V, its drain xlo pulled 0.136 V below ground through XMBL's gate-drain capacitance as pbias
falls at bias_en), XMP2 of div678's TSPC flops (1.367 V) and the ring's XMRP1 (1.362 V), whose
inner nodes between series PMOS rise 0.1 V above vdd at the end of the vdd ramp, and the outputs of
the phase detector's kit gates, which overshoot vdd by up to 80 mV at the reference's first edges
(1.341 V). At slow the NAND of the filter's hold decode read 1.337 V across XMHN1 0.93 µs after
bias_en, with its inner node about 0.2 V below vss; its cause has not been looked into. Two devices
found by these runs are mended: the converter's follower emitters rose to
1.33 V in idle at typical and its mirror saw 1.45 V as the bias started, and are now held a Vbe
below vcc by 80 kΩ each; the bias cell's enable node overshot vdd by 66 mV at fast and now carries
14 fF.

The wire estimate in the ring's schematic is written by `make layout`, which places the ring core
from the devices of `analog/vco.spice` (`layout/ring_placement.py`) and adds finger straps and via
stacks to each net. It gives 29.6 to 32 fF a ring node and 5 to 9 fF a band plate. With it, and with
reserve capacitors of 117 fF a node, band 0 at slow tops out at 3.87 GHz and the slowest band at
fast sits at 2.24 GHz (`ring` in the run above). Without the reserve capacitors band 0 at slow
reaches 6.91 GHz (`ring` by `signoff sim` on a copy without them, commit 3a0de45), so the reserve can
give back far more than the 15% that a heavier extraction might take.

![Ring placement](doc/ring_placement.png)

## Random jitter estimate

The `noise` bench estimates the random jitter of the locked output from 10 kHz to 50 MHz. ngspice has
no periodic noise analysis and its devices are silent in a transient, so every figure of this bench is
an estimate. On the first ring it estimated 19.8 to 20.7 ps at N = 32, because every 1.5 mA tail was
a copy of one 100 µA master. With the redesigned bias (split tails, filtered references and a larger
replica) the estimate fell under 8 ps at most corners. The estimate was then made truer: the tails
count as ring-node sources, the cycle is sampled at 48 phases, and the larger of two loop gains is
held, which raised it by about 14%, to 8.52 to 9.24 ps at slow. The 0.45 V swing and the saturated
replica amplifier brought it back under 8 ps at typical and fast, and to 8.53 and 8.14 ps at slow for
N = 24 and 28. The Gm cell's part was then about 4.2 ps, because each tuning tail was 3.84 times its
master. With the master at 1/1.28 of a tuning tail and three times the Gm current, the Gm cell gives
2.5 to 2.8 ps, and the estimate is under 8 ps at every corner and ratio. The replica amplifier with
the load gate and the ring core are now the largest parts.

The figures below come from the `noise` bench in the run above, on the schematic, one run for each
corner and ratio, with 0.8 of the model's loop gain, which gave the larger estimate at every point.
The sources add as powers.

| Estimate (ps rms), N = 24 / 28 / 32 | Typical | Slow | Fast |
|---|---|---|---|
| Ring core (impulse sensitivity and node noise) | 3.64 / 3.69 / 3.68 | 4.66 / 4.51 / 4.19 | 3.08 / 3.11 / 3.09 |
| Ring tails as node sources | 1.33 / 1.27 / 1.27 | 1.28 / 1.22 / 1.20 | 1.45 / 1.30 / 1.30 |
| Gm cell | 2.69 / 2.67 / 2.63 | 2.77 / 2.72 / 2.54 | 2.77 / 2.58 / 2.56 |
| Replica amplifier, swing reference and load gate | 4.57 / 4.44 / 4.41 | 4.79 / 4.46 / 3.99 | 4.69 / 4.51 / 4.43 |
| Bias generator, mirrors and tail flicker | 2.26 / 2.22 / 2.23 | 2.22 / 2.07 / 1.85 | 2.64 / 2.41 / 2.39 |
| In-band: pumps, filter resistor, detector and divider allowance | 1.55 / 1.54 / 1.51 | 1.74 / 1.74 / 1.69 | 1.46 / 1.36 / 1.35 |
| Total, `jitter_ps` (0.8 of the model's loop gain) | 7.12 / 7.02 / 6.99 | 7.87 / 7.51 / 6.91 | 7.09 / 6.78 / 6.71 |
| Total with the model's loop gain, `jitter_model_gain_ps` | 6.18 / 6.11 / 6.07 | 6.89 / 6.59 / 6.07 | 6.11 / 5.85 / 5.78 |
| Total from the 12 phases 30° apart, `jitter_12_phase_ps` | 7.11 / 7.02 / 6.98 | 7.87 / 7.51 / 6.90 | 7.08 / 6.77 / 6.70 |
| CPU time of the run (s) | 222 / 214 / 211 | 353 / 443 / 363 | 246 / 252 / 258 |

The tails add 7 to 22% of the ring core's power, not the 40 to 60% a hand estimate gave,
because while a pair switches the tail's current goes into both nodes fully correlated, where the
two nodes' impulse sensitivities cancel. The 12 phases and the 48 agree within 0.3% in the run
above, so the moments when a pair balances carry less weight than a hand estimate gave them.
At slow the plain Newton start of the device-noise deck failed at all 128 of its operating points before the gmin stepping that found each of them, so the deck now starts every
analysis with gmin stepping where the first held point needs it. That cut the slow runs'
device-noise deck from 185 to 122 to 137 CPU-s with the same figures (the `noise` bench by `signoff
sim` at slow, commits d758c87 and 318560d, each run beside other simulations).

`make noise` runs the typical corner at N = 32 and plots the locked phase noise by source. The plot
below was written by `make noise` at commit 318560d (the `noise` bench by `signoff sim` at
typical and N = 32, schematic, 0.8 of the model's loop gain), on the ring before the 0.45 V swing and
the folded-cascode replica amplifier, so its levels are those of the former table (7.98 ps), not of
the one above. It has not been replotted:

![Phase noise by source](doc/phase_noise.png)

## Verification

The `ring` bench sweeps every band over vint from 0.25 to 0.55 V with vprop at vref, on the ring with
its bias and its real loads (div4, and the output buffer into 100 fF a side). Each point starts from
its own operating point, and the points of one vint share one ngspice session and one `.nodeset` on
every node from block operating points made in the same run (`benches/pllbench/seed.py`), because
the combined blocks do not reach their operating point from the default start at slow and fast. A
frequency counts only with 200 mV of differential swing in every cycle and no decay across the
window, and a point whose operating point came from ngspice's transient fallback fails. The bench
also checks that tuning rises with vint and that every band code is slower than the one before, as
the band search assumes. The frequency is read 2 to 6 ns after the start, while the ring's swing
loop is still settling. A 30 ns run at slow read about 0.2% higher (band 2, 3.0854 against
3.0795 GHz).

The `loop` bench measures the blocks at its corner first: the bands at vint = vref that the logic's
search asks for, from which it picks the band as the search would, the tuning curve of that band, the gain through vprop, the
pump currents at trim code 8 and the filter's R, C1 and C2. It trims the preset vint on free-running
runs of the whole transistor loop until fb is within 0.01% of the reference, and fails when it cannot.
Every judged reference edge needs exactly one fb edge within half a period. `lock_drift_ps` is the mean
error of the last five edges of the last 20 reference cycles less that of the first five.

The `model` bench (`benches/loop.py --mode model`) measures the blocks through the same netlists: the
band table and ring gains, the pump currents at every trim code, the filter, the phase detector's
overlap and window threshold, the delay from a ring edge to fb, the preset switches, and the net vint
current with the pumps off from pump, filter and ring together, at the corner and at 105 °C. It writes
them into the parameter file of the real-number models in `model/`, runs a cold start and 50 µs of
holdover in Icarus with the logic in `rtl/`, and feeds the linear model in `model/loopmodel.py` with the
trim code that the logic chose. Holdover uses the most upward and the most downward net current, and
row `hold_current` requires the net current to flow downward. The bench also measures the pumps'
output range, the clip time of the phase detector and the bias cell's off-delay at the corner, and
lays two runts on the locked reference (row `runt_rise`).

The `logic` bench closes the logic's loops around the real-number models in 44 cases, among them cold
starts at each ratio, a ratio change, reference loss and return, calibrations that cannot succeed, a
target beside a band edge, a wrong divider modulus, registers, loss of lock, ring gains of half and
twice nominal, a steady 2 ns phase error of each sign, the monitor started at eight phases, band
drift, and at every ratio a reset while locked, reference runts of 0.5 to 3 ns at five positions, a
50 MHz and a 200 MHz reference, and two missing reference edges. Every case judges the output edge by
edge against 40% of the locked period and +0.5% of the locked frequency. A reset test in Icarus
counts unknown outputs.

The `noise` bench first picks the operating point as the logic would: the band by the logic's binary
search at vint = vref (four or five ring points), the preset vint and the gain through vint from points
at vlo, vref and vhi, and the trim from the gain count over 384 reference cycles with the logic's
rounding (8 + trim = round(630 / count difference)). This static count can differ by one code from the
model bench's cold start: in the run above the two agree at typical and slow, and at fast and N = 28
the noise bench keeps code 4 against the model's 5. The bench then builds
a probe copy of the ring from the netlist by connectivity, not by device names: every device whose
drain is on a stage's emitter node is a tail, the gate net of the load PMOS on `ap` is the load gate,
and the ring core, the Gm cell (what conducts to a gate on vint or vprop), the replica (what drives the
load gate) and the bias are sorted the same way. It fails when it cannot find the tails or the loads.
On that copy it measures:

| Step | How |
|---|---|
| Frequency per tail current, per load-gate volt and per vprop volt | Transient pairs at the preset: 30 µA more in each tail, 10 mV on the load gate, 20 mV on vprop, and 20 µA into `ap` for the check below |
| Impulse sensitivity of a ring node | One transient of three copies of the ring: one unkicked, one with 20 kicks of 0.5 fC into `ap` and one with 1 fC, at phases spread over a cycle, under trap integration at 200 steps a cycle. Each kick's phase step is read from the edges before the next kick against the unkicked copy; the two kick sizes must agree within 10% |
| Device noise | `.noise` with the six ring nodes held at 8 points over one sixth of the cycle: the current into each of the six ring nodes and into each stage's p less n node from the ring core's devices and the tails, and the frequency noise of every other device through the tail-current and load-gate sensitivities |
| In-band sources | `.noise` of both pumps' output current with UP and DN on, for the overlap of the phase detector each cycle; 4kTR of the filter resistor; and an allowance for the detector and dividers of kT/C on 5 fF with a 30 ps edge for 12 stages |

The ring's node noise reaches the phase as L(Δf) = Γ_rms²·(i_n²/Δf)/(2·q_max²·Δω²) with Δω = 2πΔf,
where Γ/q_max is the measured phase step per charge. White noise takes the cycle's mean square of the
weighted current, and low-frequency noise only its mean (the Γ_dc term). The ring repeats itself
every sixth of a cycle with its nodes relabelled, which the bench checks on the unkicked copy's
waveforms (every node within 10° of a whole sixth, each stage's nodes half a cycle apart). The eight
held points, read at all six nodes, therefore give 48 phases of stage a, 7.5° apart. The 12 of them
that lie 30° apart give the figure of the former 12-point sampling, printed as `jitter_12_phase_ps`.

A switched pair steers its tail's white noise into whichever node is on, so the ring tails are sorted
apart from the bias. Their white noise is read as current into the held ring nodes, like the ring
core's, and reaches the phase through the impulse sensitivity with the measured correlation of each
stage's two nodes. Only their excess over a fitted white level, their flicker noise, goes through the
measured frequency sensitivity, and it is reported with the bias. The Gm cell, the replica and its
amplifier with the load gate, and the bias are mapped through the measured frequency sensitivities,
never through Γ. A DC current of 20 µA into `ap` checks the kicks' mean (`isf_dc_check_ratio`): it
moves the ring 1.18 to 2.23 times as far as the kicks predict in the run above, because the mean is a small residue of
two large lobes, but even three times that mean moves the ring core's estimate by under 0.1 ps.

Ring and bias-path noise reach the output through |1 - H|², the in-band sources through their own
transfers to the output, with the loop model of `model/loopmodel.py` at the measured pump currents,
filter and ring gains and the logic's trim. Each pump's output noise is fitted as 1/f plus white
noise. The white part is scaled by the detector's on-time fraction and the rest by its square,
because slow noise stays nearly constant through each on-time. Every source is shaped twice, by the
loop with the model's pump currents and by the loop with both scaled by 0.8, because the ten-cycle
transistor runs of the `loop` bench fit 0.83 to 0.95 of the model's gain and the noise bench does
not read another bench's results. `jitter_ps` holds the larger of the two (`jitter_model_gain_ps`,
`jitter_0p8_gain_ps`), and the log line that prints it says which. Each run takes under 5
CPU-minutes, so that CI can run all nine.

The phase detector is a pair of kit flip-flops reset through a delay, so that UP and DN overlap by
about 0.8 ns at typical. A lone UP or DN that lasts longer than about 0.5 ns sets a sticky window flag
(`win`), which `winclr` clears. While `clip` is high, a lone UP or DN that outlasts one or2 delay
pulls its pump gate low through the gate driver and resets both flip-flops, and it sets the window
flag too, so the logic reads a clipped pulse as a failed lock window. The flip-flops alone take
0.28 ns (0.39 ns at slow) from reset to Q, which is why the clip acts at the drivers. The pulses of a
locked loop, whose lone part lasts at most 50 ps, never reach the clip. A lone pulse shorter than the
clip's onset reaches the pump whole, and at slow the onset lies between 0.45 and 0.5 ns of phase error,
so lone parts of up to 0.45 ns still pass there (`pfd_clip_onset` in `signoff/pending`, from one-off
decks with fb late by 0.06 to 0.5 ns). With `clip` low the detector
works as it did before the clip was added. The benches that pull in, settle or measure the loop hold
`clip` low, and the logic does not drive it yet.

The `pfd_window` bench checks the window flag at zero phase error, at ±50 ps and at ±1 ns with `clip`
low. Five more detectors with `clip` high see a 1 ns reference runt 7 ns after each reference edge,
fb 3 ns late, fb 3 ns early and the two 50 ps errors. It measures the lone part of each clipped UP
and DN at the loaded pump gates, from its rise to its fall (`clip_up_ns`, `clip_dn_ns`), the change
of the locked UP and DN widths when `clip` goes high (`clip_locked_shift_ps`), and the window flags.
Project rows hold the lone part to 0.35 ns and the change to 20 ps at every corner. Worked by hand
with the typical proportional pump and filter (96 µA, 3.6 pF, 2.7 kΩ) and a ring gain of 1.64 GHz/V,
a lone UP pulse steps the output frequency by about 1.35% per ns of its width, so 0.35 ns keeps a
runt within the 0.5% by which the specification lets the output exceed its locked frequency once a
reference edge is missing. The `div4`
bench drives div4 through a copy of a ring stage and its tap buffer at 3.2, 3.6 and 8.5 GHz, with the
converter loaded by div678 at ratio 0, 1 and 2, and checks the check divider at the top. 8.5 GHz lies
above the 7.84 GHz that the ring reaches at fast with band 0 and vint and vprop at their upper limits.
Its ratios are averages over many periods, which can hide a misplaced edge. The `divchain` bench
(`make divchain`, outside CI) drives div4, the converter and div678 at ratio code 2 from the ring on
its own bias, with outbuf and the fabric load on the other tap and the presets at vref, as in CHECK.
It counts every period of each stage in periods of its input (4 ring cycles for div4, one div4 period
for the converter, 8 converter periods for chk, from chk's second edge) at band 0 with vint at vref
and 0.55 V, at bands 2, 4, 8 and 15 at vref, and from a switch of band 15 to band 0 with the ring
running, as CHECK switches it.
The `powerup` bench ramps both supplies from 0 V in 100 ns, 1 µs and 10 µs, with vcc 2 µs before, with
or after vdd, and in 20 mismatch samples.

The `ringbias` bench powers up the bias cell and the ring with the preset lines high, over the same
nine ramps and supply lags as `powerup`, then lets the presets fall. Row `ring_filter_settle` needs
every filtered node of the ring's bias (gflt, pflt, vreff and vswf) within 0.5% of its value at the
end of the presets at most 2 µs after both supplies have reached 99%. It also prints the step of each
node when the bypass switches open. The `gm_sweep` bench sweeps vint and then vprop from 0.25 to 0.55 V
at DC and reads the ring's whole vcc current, whose slope is the tail gain wherever the tail is split,
and the `pump_sweep` bench reads both pumps' up and down currents over the same window at code 16.
Rows of the project's own hold the gain at either end within 0.7 to 1.3 of its gain at vref and every
pump current within 10% of its value at 0.4 V.

The `gm_sweep` and `replica` decks run through `benches/seeded_deck.py`, which solves the bias with
its diode loads and the ring alone on the measured current at the deck's first point and gives the
deck those points as node sets. At fast the plain decks reached their first point only through
ngspice's transient fallback, so the bench now fails on a fallback, on a node set that ngspice drops
and on a missing figure.

`make ringstart` powers up the bias, the ring (band 0, vint 0.25 V), div4 and outbuf together from
0 V supplies in 100 ns under trap, with a 7 ps step, at typical, slow, fast and every crossing, and
needs the ring running with at least 0.3 V of swing at 2 µs, the end of the logic's reset. The ring
starts only once its filtered bias has come up through the bypass: 0.88 to 1.35 µs after the
supplies at typical, slow and fast (commit ae4c98c), and 1.568 µs at slow-cold, where it runs at
3.196 GHz with 0.631 V of swing at 2 µs (`signoff sim` on the cells of commit 3de99ad, schematic).
On the 2 µs deck and the same cells the ring starts 0.86 to 1.17 µs after the supplies at the other
five crossings and meets every row there, with 0.65 to 0.68 V of swing at 2 µs (`signoff sim`,
commit 06d0b9f); typical, slow and fast have not been rerun on it. A run takes 20 to 40 CPU-minutes a
corner and is kept out of CI.

Three planted faults are patches in `tests/faults/` that `signoff run` applies to a copy: the filter
resistor drawn at half its length, the /8 select of div678 read from the wrong register output, and
a lock detector that accepts a check count within 8 of 2N (caught by the logic bench). A fault run
simulates its rows one run after another, where the nine points of the `bandwidth` row took about 40
minutes and the three corners of `div678_top` about 8. The first two are therefore judged on a copy
of their row at one point, `bandwidth_typ_32` (typical, N = 32; 1.63 MHz) and `div678_top_typ`
(typical; 7.003) in the fault runs of the `.ci/run` of commit d663608. The planted divider counted 7
at all three corners when the fault was judged on the whole row (7.002 to 7.003, `.ci/run` of
commit 47c25da); the half resistor has been run at typical and N = 32 only. The rows themselves are
judged at every point in the main run. Two more run only with `signoff run --release`, because each reruns the loop bench at
every corner (2425 to 2921 CPU-s a corner in the run above): the ring's proportional input tied to vref (caught
by `loop_check`) and its vint input held at the preset (caught by `loop_check_integral`).

Every bench run simulates what it reports: no run reads another run's log, output or operating
point, even where two runs make the same deck (the model bench at N = 24, 28 and 32 each measure the
sixteen ring bands of their corner). `blocks.measure_ring` counts only the bands that the band
search asks for, each in a run of its own, which is all the loop bench needs; the model bench counts
the other bands in one more run (`blocks.rest_of_table`), in a thread beside the tuning curve and the
pumps.

Every npn13G2 instance carries `selft=0`. A lone npn13G2 with self-heating solves at every corner and
crossing and rises 10 to 12 K at the ring's 1.5 mA, but with self-heating on every instance the plain
operating point of the bias, ring, div4 and outbuf together meets NaN in the model's temperature limit
and fails at typical and slow-cold, while a power-up of the same deck under trap completes there
with the ring within 0.5% of its frequency without self-heating. Self-heating is not simulated, and
the item stays in `signoff/pending` as the combined deck's (`ring_self_heating`). The decks in `benches/kit/` hold each
kit device of the open convergence rows alone with ideal sources, and `make kit` runs them at every
corner and crossing.

## CI time

CI must pass on a machine that runs at half speed, so every bench's `minutes` is at least three
times its wall time there, and the total CPU is being cut. Both runs below were made on this
8-core machine with no other simulation on it, and their CPU is the user and system time of every
process of the command, measured by `/usr/bin/time`:

| Run | Wall time | CPU |
|---|---|---|
| `signoff run signoff/pll.toml` on a clean clone of commit a5dfbe6, before the cuts | 57.8 min | 24,043 s |
| `.ci/run` on a clean clone of commit c8f4f1a, with set-up and unit tests | 48.2 min | 19,656 s |

The second is 82% of the first, not yet half, and takes over the 45 minutes that CI may take
(`ci_time` in `signoff/pending`). A `.ci/run` of the same commit on a clean clone, confined to four
cores (`taskset -c 0-3`), was stopped after 62 minutes, before its gate runs
at slow and fast, its deck benches and its faults had ended, so it shows no verdict. Up to then no
bench had timed out, and the wall times were: model 3 to 5 min a run, noise 3 to 7, ring 5 to 8,
loop 28 to 31 and gate 26 min at typical, each under a third of its `minutes`. The model, noise and
ring benches took 2333, 2861 and 1221 CPU-s there, about a tenth less than on eight cores.

A later `.ci/run` on a clean clone of commit 56cd8fe (div4's second stage at 0.3 mA) took 75.0 min
and 28,917 CPU-s, SIGNOFF OPEN with the same six open rows, on an 8-core machine of another session
with two or three divider-chain runs beside it for its first 30 minutes. That machine is slower: the
ring bench's first deck at typical, run alone on it afterwards, took 159.7 CPU-s (156.3 CPU-s with
the previous div4, so the div4 change adds 2%), where the same deck took about 113 CPU-s inside the
run of commit c8f4f1a. The two runs' times are therefore not comparable.
Each command bench prints its CPU time (`cpu_s`, its own and its ngspice runs) and each ngspice run
its own, and `scripts/cpu_table.py` sums them from a run's logs:

| Bench | CPU before (s) | CPU after (s) | CPU a point after (s) | Largest runs after, summed over the points (s) |
|---|---|---|---|---|
| `loop` | 7399 | 6808 | typ 2135, slow 2462, fast 2211 | settling 2062, ten-cycle 1715, null 1622 |
| `noise` | 3515 | 3200 | 261 to 327 at typical and fast, 484 to 499 at slow | impulse sensitivity 1266, device noise 614, sensitivities 516 |
| `gate` | 3463 | 3148 | typ 933, slow 1008, fast 1207 | sequence 2912, band search 235 |
| `model` | 5117 | 2582 | 248 to 327 | ring bands 343, clip 265, window 218 |
| `ring` | 1613 | 1353 | typ 339, slow 560, fast 454 | ring points 1330 |
| `logic` | not logged | 148 | | |
| `vprop_step` | 145 | 124 | typ 36, slow 40, fast 48 | |
| Deck benches, planted faults, unit tests and signoff | about 2640 | about 2270 | | `pfd_window` 315 and `div4` 151 a corner (`signoff sim` at typical) |

These cuts were made, each with every row's figure unchanged or within the last printed digit
except the ten-cycle rows at slow (the first run's start, see above):

| Cut | Saving |
|---|---|
| The model bench measures only the bands and trim codes that its ratio can reach, bisects its window and clip thresholds, steps its fb delay run at 6 ps and runs one ngspice run at a time | 478 to 263 CPU-s at typical, N = 32 (`signoff sim`), 2535 CPU-s over the nine runs of CI |
| Benches start fewer ngspice runs at once (model one, loop two), because with more runs than cores each takes more CPU: a model ring deck took 7.6 CPU-s alone, 8.3 as one of eight copies and 10.7 to 12.3 inside the run before | part of every bench's saving |
| The loop's preset trim takes a slope only between free runs on the same options | one free run at typical, about 100 CPU-s |
| The gate bench releases its holds sooner after the ring starts | 4.2% of its time points |
| The noise bench solves one band-search seed for every band it counts | 2 to 4% a run |

What is left is mostly runs that the project's rules fix: the settling run at a 25 ps step limit
(a 250 ps limit doubled the phase error at typical), the ten-cycle and null runs at 10 ps, the gate
sequence, whose every step sits at 10 ps and which stops at a longer step wherever the bias is on,
and the noise bench's impulse-sensitivity run at 200 steps a cycle. `doc/failures.rst` keeps the
cuts tried and not kept.

The ten-cycle and null runs step 10 ps, 31 steps a cycle at 3.2 GHz. At typical a 6 ps pair ran the
free ring 0.23% faster, which the preset trim took up (vint 0.4063 against 0.4095 V), and gave a
fitted gain of 0.859 against 0.846, a pump-time slope of 0.967 against 0.976, vint's move 0.437
against 0.479 mV, vprop's offset 2.29 against 2.53 mV, the decay 0.194 at both, the integral ratio
0.978 against 0.934 and 26.86 against 26.88 mW, each within about a tenth of its distance to its
limit, for 1.6 times the CPU (`loop` bench by `signoff sim` at typical, commit eeff7cf, the 6 ps run
on an uncommitted copy). The runs keep 10 ps.

`make test` and `make loop` print the running ngspice decks, their CPU and the last line of each
bench's log every two minutes (every minute for `make loop`).

## Getting started

Two commands do all the set-up on a fresh machine. Each installs the Python packages and Icarus where
they are missing (`scripts/setup.sh`) and checks that ngspice, `signoff` and the IHP SG13G2 kit under
`$PDK_ROOT` are there.

```
make loop     # typical transistor loop; writes doc/lock_transient.png
make test     # unit tests, then signoff run on every configuration in signoff/
```

| Target | What it runs |
|---|---|
| `make ring` | ring tuning curves at typical; writes `doc/tuning_curves.png` |
| `make model` | model bench at typical and N = 32 |
| `make noise` | jitter estimate at typical and N = 32; writes `doc/phase_noise.png` |
| `make whole_loop` | the whole transistor loop settling a phase step at typical, outside CI |
| `make crossings` | the short block benches at six crossings of process, supply, temperature and passives, from `benches/crossings.toml` |
| `make ringstart` | the bias, ring, div4 and outbuf powered up together under trap to 2 µs, at every corner and crossing, outside CI |
| `make divchain` | div4, the converter and div678 behind the running ring on its own bias, every period counted, at every corner and crossing, outside CI |
| `make stress` | MOS terminal stress of the whole IP from 0 V at typical, slow and fast, outside CI (no run has reached its end yet) |
| `make kit` | the lone kit devices of the open kit rows, the kit flop's reset among them, at every corner and crossing |
| `make behavioural`, `make swaps` | the behavioural loop of the plan's numbers, then with the first blocks on transistors |
| `make layout` | the ring core placed from the devices of `analog/vco.spice`, with its wire estimate; writes `build/layout/ring_placement.gds` and `doc/ring_placement.png` |

## Crossings

`make crossings` runs the short block benches at the crossings of `benches/crossings.toml`: slow-cold
(ss, 1.14 V and 1.425 V, -40 °C, wcs passives), fast-hot at low supply (ff, 1.14 V and 1.425 V, 105 °C),
ss with bcs passives at 105 °C, ff with wcs passives at -40 °C, and typical process at -40 and 105 °C.
They were run once, each bench on the cells as they stood when it was run. The phase-detector and
divider benches were repeated on the present cells. At the two ss crossings the divider bench clocks
its top at 7 GHz instead of 8.5 GHz, because the ring's band 0 reaches only 3.97 GHz (slow-cold) and
4.84 GHz (ss with bcs passives) there, and at 8.5 GHz the converter stops at slow-cold.
The divider bench's stand-in and average ratios missed that div4 divided by 2 behind the running
ring at ss with bcs passives (`doc/failures.rst`); the `divchain` bench (`make divchain`) counts
every period behind the ring at typical, slow, fast and the six crossings.

| Bench | Result at the crossings |
|---|---|
| `pfd_window` | every row met, the clip rows included; UP and DN overlap 0.58 ns (ff, wcs passives) to 1.10 ns (ss, bcs passives); lone UP or DN with clip high 0.13 ns (ff, wcs passives) to 0.24 ns (slow-cold) |
| `div4` | every figure within its row of `signoff/pll.toml` on the cells of commit 67908e1, at 8.5 GHz and at 7 GHz at the ss crossings; div4 at the top reads 3.997 to 3.999 and div678 7.998 to 8.001 |
| `divchain` | no period of div4, the converter or chk off its count at any of the six or at typical, slow and fast, with the ring from 1.484 GHz (band 15 at vref, slow-cold) to 6.743 GHz (band 0 at vint 0.55 V, fast), and through the switch from band 15 to band 0 (commit 67908e1; slow and slow-cold 426c198) |
| `ring` | met at five crossings (3.968 GHz at slow-cold, 4.839 GHz at ss with bcs passives, 2.092 GHz lowest at fast-hot); at ff with wcs passives band 0 at vint 0.25 V does not reach its operating point |
| `powerup` | every ramp settles within 0.47 µs; vref 0.397 to 0.406 V |
| `biasoff` | bias off-delay 30.5 ns (fast-hot at low supply) to 59.3 ns (slow-cold), on the present bias |
| `pumpbias` | K = 7.99 to 8.02, bleed 31 to 46 nA; at slow-cold the pump's reference stack needs 0.757 V |
| `ringstart` | on an earlier ring, run to 400 ns under trap at every crossing, ring 3.391 GHz (slow-cold) to 5.165 GHz (fast-hot), 3.0 to 4.6 CPU-minutes; on the present cells the 2 µs deck starts the ring 0.86 µs (fast-hot) to 1.568 µs (slow-cold) after the supplies and meets its rows at all six crossings (3.196 GHz at slow-cold to 4.899 GHz at fast-hot at 2 µs) |
| `gm_sweep` | tail gain at either end 0.944 (fast-hot, vint 0.25 V) to 0.986 of its gain at vref; at slow-cold 0.961 to 0.980, with 354 mV left across the Gm's current sources, on the Gm with the 1:1.28 master |
| `vprop_step` | lag 1.60 ns (ff, wcs passives) to 2.59 ns (ss, bcs passives), 2.23 ns at slow-cold |
| `pump_sweep` | every current within 0.30% of its value at 0.4 V; at slow-cold within 0.10%, with 157 mV left across the replica amplifier's tail |
| `kit_*` | the lone npn13G2 and rppd decks of `benches/kit/` run clean at every crossing and at typical, slow and fast |

The filter and the output buffer have no short bench of their own yet, and the whole PLL through a
100 ns ramp (`powerup_pll`) completes at slow and fast but stops at typical at an npn13G2, which runs
the same ramp clean alone.

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`). It runs
the benches at the typical, slow and fast corners and holds each figure to the specification's limits
in `signoff/pll.limits.toml`, which is an unchanged copy of the locked file. Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the
list of open items in `signoff/pending`, which `make test` prints. That list also names every part of
the specification that is not built yet.

## Layout of the project

| Folder | Contents |
|---|---|
| `analog/` | One SPICE subcircuit per cell, and `pll.spice`, which only connects the cells |
| `rtl/` | The control logic (`pll_ctrl` and its register block, counters and reference-loss monitor) in synthesisable SystemVerilog |
| `model/` | Real-number SystemVerilog models of every cell, their top level and figure testbench, and the linear loop model |
| `benches/` | Command benches (`ring.py`, `loop.py`, `logic.py`, `noise.py`, `gate.py`), deck benches, the `pllbench` measurement package, and the configurations run outside CI (`crossings.toml`, `whole_loop.toml`, `offset.toml`) |
| `layout/` | The placement of the ring core, which sets its wire estimate |
| `signoff/` | The configuration, the locked limits and the open items |
| `tests/` | Unit tests, test inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | Design review, design failures, the logic's description, plots |
