# Fabric clock PLL on IHP SG13G2

This IP clocks the switch fabric of a network-switch chip. It is an integer-N charge-pump PLL that
multiplies a 100 MHz board reference by 24, 28 or 32 to give 2.4, 2.8 or 3.2 GHz. A tristate phase
detector drives two replica-biased pumps into a dual-path loop filter: the integral pump charges C1 on
`vint`, and a proportional pump eight times as strong drives R in parallel with C2 on `vprop`. A
two-input transconductor adds both nodes into the tail current of a three-stage differential npn13G2
CML ring with sixteen switched-capacitor bands. A CML divide-by-4 and a TSPC divide-by-6/7/8 close the
loop, and a CML output buffer with a latch-retimed clock gate drives the fabric. Control logic on the
reference clock, still to be built, will sequence start-up, search the band, trim the pump current and
detect lock.

```
            +-----+ up/dn +---------+ vint  +----------+ vint,vprop +---------------------+
 ref ------>| pfd |------>|  pump   |------>|  filter  |----------->| vco: Gm -> tail ->  |--+--> outbuf --> clk_out
      +---->|     |       | I, 8*I  |------>| C1, R|C2 |            | 3-stage CML ring,   |  |    (gate latch, en)
      |     +-----+       +---------+ vprop +----------+            | switched band caps  |  |
      |        | win           ^ en,trim        ^ preset            +---------------------+  |
      |        v               |                |                             ^ band         |
      |     +------------------+----------------+-----------------------------+---+          |
      |     |  control logic (reference domain) and reference-loss monitor        |<-- chk   |
      |     +--------------------------------------------------------------^-------+    |     |
      |                                                                    | fb         |     |
      +---------------------- div678 (TSPC /6,7,8 and /8 check) <-- cml2cmos <-- div4 (CML /4) <-+
```

## Results

RESULTS_TABLE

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
| `benches/` | Command benches (`ring.py`, `loop.py`), deck benches (`pfd_window.sp`, `div4.sp`), the behavioural loop, and the `pllbench` measurement package |
| `model/` | The linear loop model, written as its equations |
| `signoff/` | The configuration, the locked limits and the open items |
| `tests/` | Unit tests of the measurements, the model and the ngspice runner |
| `doc/` | Design review, design failures, plots |
