"""Ring frequency step response to vprop."""

import resource

from pllbench import cli, corner, lag, measure

BAND = 0
SIZE = 0.02


def main():
    vdd, vcc = corner.supplies()
    print(f"vprop_step: corner {corner.name()}, band {BAND}, vprop +{SIZE * 1e3:.0f} mV and back", flush=True)
    vint, (centres, frequencies) = lag.run(vdd, vcc, BAND, SIZE)

    # Time each step from its edge to 90% of the frequency change
    lags = {"up": measure.step_lag(centres, frequencies, lag.UP_AT, lag.DOWN_AT, lag.WINDOW),
            "down": measure.step_lag(centres, frequencies, lag.DOWN_AT, lag.STOP, lag.WINDOW)}
    for name, value in lags.items():
        print(f"vprop_step: {name} step at vint {vint:.4f} V reaches 90% after {value * 1e9:.3f} ns", flush=True)
    name, value = lag.worst(lags)

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"vprop_step: longer lag on the {name} step")
    print(f"vprop_lag_ns = {value * 1e9:.3f}")
    print(f"vprop_lag_up_ns = {lags['up'] * 1e9:.3f}")
    print(f"vprop_lag_down_ns = {lags['down'] * 1e9:.3f}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.0f}")


if __name__ == "__main__":
    cli.guarded(main, "vprop_step")
