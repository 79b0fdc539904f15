# Fabric clock PLL on IHP SG13G2

This IP clocks the switch fabric of a network-switch chip. It is an integer-N charge-pump PLL that
multiplies a 100 MHz board reference by 24, 28 or 32 to give 2.4, 2.8 or 3.2 GHz. A tristate phase
detector drives two replica-biased pumps into a dual-path loop filter: the integral pump charges C1 on
`vint`, and a proportional pump eight times as strong drives R in parallel with C2 on `vprop`. A
two-input transconductor adds both nodes into the tail current of a three-stage differential npn13G2
CML ring with sixteen switched-capacitor bands. A CML divide-by-4 and a TSPC divide-by-6/7/8 close the
loop, and a CML output buffer with a latch-retimed clock gate drives the fabric. The control logic in
`rtl/` runs on the reference clock. It sequences start-up, searches the band, trims the pump current
against the measured ring gain, detects lock and owns the registers. A reference-loss monitor on the
falling edge of fb tristates both pumps when a reference edge is missing. `doc/logic.rst` describes
the logic, its registers and the real-number models.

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

Every figure below comes from the schematic (no layout is drawn yet), from one run of
`signoff run signoff/pll.toml` as `make test` and CI run it, by the bench named in the last column.
The `loop` bench runs at N = 32 with the pump trim at its reset code 8. The corners are typical (tt,
vdd 1.2 V, vcc 1.5 V, 27 °C), slow (ss, 1.14 V, 1.425 V, 105 °C) and fast (ff, 1.26 V, 1.575 V,
-40 °C).

| Figure | Limit | Typical | Slow | Fast | Run, source |
|---|---|---|---|---|---|
| Lowest frequency, band 15 at vint 0.25 V | ≤ 2.4 GHz | 1.746 GHz | 1.359 GHz | not converged | ring, schematic |
| Highest frequency, band 0 at vint 0.55 V | ≥ 3.2 GHz | 4.396 GHz | 3.351 GHz | not converged | ring, schematic |
| Smallest overlap of adjacent bands | ≥ 3% | 8.59% | 7.14% | not converged | ring, schematic |
| Phase error, last 20 reference cycles | ≤ 50 ps | 39.3 ps | not converged | not converged | loop, schematic |
| Reference spur, no trim | ≤ -32 dBc | -50.4 dBc | not converged | not converged | loop, schematic and ring gain |
| Power, whole transistor loop | ≤ 30 mW | 20.0 mW | | | loop, schematic |
| Model against transistors, phase step | ≤ 20% of step | 6.8% | not converged | not converged | loop, schematic against model |
| Closed-loop bandwidth and peaking at trim code 8, before trim | rows after trim not built | 2.83 MHz, 0.70 dB | | | loop, model fed with measured blocks |
| Window flag at 0 / +1 / -1 ns | low / high / high | low / high / high | low / high / high | low / high / high | pfd_window, schematic |
| div4 ratio at 3.2 / 3.6 / 7 GHz | 3.99 to 4.01 | 4.000 / 4.000 / 3.999 | 4.000 / 4.000 / 3.999 | 4.000 / 4.000 / 4.000 | div4, schematic |
| div678 ratio behind div4 at 7 GHz | 7.99 to 8.01 | 8.002 | 8.000 | 8.000 | div4, schematic |
| CPU time of the loop bench | | 1201 to 1306 s in two runs | | | loop |

"not converged" marks a corner whose operating point ngspice does not find yet (see
`doc/failures.rst`); those rows are open in `signoff/pending`. The rows of the specification that
need the logic, the model bench, the noise estimate, the gate bench and the drawn ring are not built
yet and are open too. Random jitter is not estimated yet.

At typical the loop bench picks band 4, presets vint to 0.4105 V and measures a ring gain of
1.641 GHz/V through vint and 1.640 GHz/V through vprop, and pump currents of 12.05 µA and 96.27 µA.
The first judged reference edge leads fb by 0.287 ns rather than 0.3 ns, because the reference driver's
delay is only estimated when the edges are placed. Its CPU time
(1201 s and 1306 s in two runs, depending on the load) covers the block measurements, two free-running runs and the 0.6 µs closed run, with the
other benches running beside it. The whole `make test` took about 30 minutes on 8 cores.

![Lock transient](doc/lock_transient.png)

![Tuning curves](doc/tuning_curves.png)

## Verification

The ``ring`` bench sweeps every band over vint from 0.25 to 0.55 V with vprop at vref, on the ring
with its bias and its real loads (div4, and the output buffer into 100 fF a side). The ``loop`` bench
measures the blocks at its corner first: the band table at vint = vref, from which it picks the band as
the logic's search would, the tuning curve of that band, the gain through vprop, the pump currents at
trim code 8 and the filter's R, C1 and C2. It feeds these to the linear model in ``model/``. It then
trims the preset vint on free-running runs of the whole transistor loop until fb is within 0.01% of
the reference, places the reference 0.3 ns ahead of fb, enables the pumps and runs 0.6 µs. The phase
error is read at the PFD inputs over the last 20 reference cycles, the spur from the 100 MHz ripple of
vint and vprop times the measured ring gains, and the power from the supplies over the same window.

The ``pfd_window`` bench checks the window flag at zero phase error and at ±1 ns. The ``div4`` bench
drives div4, the converter and div678 from npn CML stages at 3.2, 3.6 and 7 GHz. 7 GHz lies above the
highest frequency that the ring can reach at any corner (6.6 GHz at fast, band 0 with vint and vprop at
their upper limits).

Every npn13G2 instance carries ``selft=0``, because the kit's self-heating node returns NaN at the
operating point and the combined blocks then fail to converge. Self-heating is not simulated, and the
item stays in ``signoff/pending`` as a problem of the kit.

## Getting started

Two commands do all the set-up on a fresh machine. Each installs the Python packages that it needs
(`scripts/setup.sh`) and checks that ngspice, `signoff` and the IHP SG13G2 kit under `$PDK_ROOT` are
there.

```
make loop     # typical transistor loop; writes doc/lock_transient.png
make test     # unit tests, then signoff run on every configuration in signoff/
```

`make behavioural` runs the behavioural loop of the plan's numbers and prints its settling.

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
| `benches/` | Command benches (`ring.py`, `loop.py`, `logic.py`), deck benches, the `pllbench` measurement package, and the configurations run outside CI (`crossings.toml`, `whole_loop.toml`, `offset.toml`) |
| `layout/` | The first placement of the ring core, which sets its wire estimate |
| `signoff/` | The configuration, the locked limits and the open items |
| `tests/` | Unit tests, test inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | Design review, design failures, the logic's description, plots |
