"""Behavioural loop with its first blocks swapped for transistors."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "model"))

from loopmodel import plan_loop  # noqa: E402
from pllbench import cli, corner, measure, spice, stimulus  # noqa: E402

STEP = 0.3e-9
STOP = 0.63e-6

# Pumps start mid-cycle after three reference cycles, as in the loop bench
ENABLE_AT = 32e-9
F_REF = 100e6

# Ring and dividers as one phase integrator, fb with a real edge
BEHAVIOURAL_RING = """
Bphase 0 phase I = (3.2g + 1.7g*(v(vint) - 0.4) + 1.7g*(v(vprop) - v(vref))) / 32
Cphase phase 0 1
Bfb fbi 0 V = (v(phase) - floor(v(phase))) < 0.5 ? {vdd} : 0
Rfb fbi fb 1k
Cfb fb 0 20f
"""

# Pumps and filter at the plan's numbers
BEHAVIOURAL_PUMP = """
Bint 0 vint I = 12u * (v(up) - v(dn)) * v(en) / ({vdd} * {vdd})
Bprop 0 vprop I = 96u * (v(up) - v(dn)) * v(en) / ({vdd} * {vdd})
C1 vint 0 28.8p
R1 vprop vref 2.7k
C2 vprop 0 3.6p
Vvref vref 0 0.4
"""

TRANSISTOR_PUMP = """
Xbias bias_en iref_pump iref_vco iref_div iref_c2c iref_out vref vlo vhi vcc vdd 0 bias
XDvco iref_vco iref_vco 0 0 sg13_lv_nmos w=20u l=1u
XDdiv iref_div iref_div 0 0 sg13_lv_nmos w=20u l=1u
XDc2c iref_c2c iref_c2c 0 0 sg13_lv_nmos w=20u l=1u
XDout iref_out iref_out 0 0 sg13_lv_nmos w=20u l=1u
Xpump up upb dn dnb en trim0 trim1 trim2 trim3 trim4 vint vprop vref iref_pump vdd 0 pump
Xfilter vint vprop vref vlo vhi preset0 preset1 vdd 0 filter
"""


def deck(vdd, vcc, stage):
    text = spice.deck_head(f"Behavioural loop with transistor {stage}")
    text += stimulus.supplies(vdd, vcc).replace("{vdd}", str(vdd))
    text += stimulus.clock_driver("ref", "ref", vdd, 5e-9 - STEP - 35e-12, 1 / F_REF)
    text += stimulus.logic_input("winclr", "winclr", 0)
    text += stimulus.logic_input("clip", "clip", 0)
    text += "Xpfd ref fb winclr clip up upb dn dnb win vdd 0 pfd\n"
    text += f"Ven en_src 0 pwl(0 0 {ENABLE_AT} 0 {ENABLE_AT + 100e-12} {vdd})\nRen en_src en 1k\n"
    text += BEHAVIOURAL_RING.replace("{vdd}", str(vdd))
    if stage == "pfd":
        text += BEHAVIOURAL_PUMP.replace("{vdd}", str(vdd))
    else:
        text += stimulus.logic_input("bias", "bias_en", vdd)
        text += stimulus.code_inputs("preset", "preset", 0, 2, vdd)
        text += stimulus.code_inputs("trim", "trim", 8, stimulus.TRIM_BITS, vdd)
        text += TRANSISTOR_PUMP
    text += (".ic v(phase)=0.5 v(vint)=0.4 v(vprop)=0.4\n"
             ".options rshunt=1e12\n"
             ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
             "save v(ref) v(fb) v(vint) v(vprop)\n"
             "op\n"
             f"tran 5p {STOP} 0 10p\n"
             "wrdata swap.dat v(ref) v(fb) v(vint) v(vprop)\n"
             ".endc\n.end\n")
    return text


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--stage", choices=["pfd", "pump"], required=True)
    args = parser.parse_args()
    vdd, vcc = corner.supplies()
    print(f"swap: behavioural loop with transistor {args.stage}, step {STEP * 1e9} ns", flush=True)
    spice.run(deck(vdd, vcc, args.stage), f"swap_{args.stage}")
    data = spice.read_wrdata(spice.work_dir() / "swap.dat", ["ref", "fb", "vint", "vprop"])
    ref_edges = measure.crossings(data["time"], data["ref"], vdd / 2, "rise")
    fb_edges = measure.crossings(data["time"], data["fb"], vdd / 2, "rise")
    times, errors = measure.phase_errors(ref_edges, fb_edges, ENABLE_AT, data["time"][-1] - 0.5 / F_REF)
    start = times[0]
    model = plan_loop().phase_step(errors[0], times - start)
    gap = measure.step_error_pct(times - start, errors, times - start, model, errors[0])
    print(f"swap: first error {errors[0] * 1e12:.1f} ps, peak undershoot {errors.min() * 1e12:.1f} ps")
    print(f"phase_error_ps = {measure.worst_phase_error(times, errors, data['time'][-1] - 20 / F_REF) * 1e12:.2f}")
    print(f"step_error_pct = {gap:.2f}")
    print(f"final_vint_v = {data['vint'][-1]:.4f}")


if __name__ == "__main__":
    cli.guarded(main, "swap")
