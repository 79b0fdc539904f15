"""Output pulses of the clock gate against the ring's period."""

from dataclasses import dataclass, field

import numpy as np

from pllbench.measure import MeasurementError, _checked
from pllbench.measure import crossings as level_crossings

# A crossing counts once the signal has gone this far past zero on both sides, so that an
# unbiased output resting at zero differential gives no pulses
HYSTERESIS = 0.02

# The last time point of a run may lie this far past the stop that the run was given
END_TOLERANCE = 1e-12


@dataclass
class Phase:
    """A span of the run in which the gate should be open or closed."""
    name: str
    start: float
    stop: float
    open: bool


@dataclass
class Result:
    """Pulses of a run, by phase, and what is wrong with them."""
    counts: dict
    closed_pulses: int
    min_pulse_pct: float = None
    shortest: tuple = None
    min_phase_pct: float = None
    problems: list = field(default_factory=list)


def zero_crossings(time, values, hysteresis=HYSTERESIS):
    """Return the times and directions (+1 rising, -1 falling) of zero crossings with hysteresis.

    The signal must pass -hysteresis and +hysteresis in turn.  Each crossing is the first
    interpolated zero between the two samples that did.
    """
    time, values = _checked(time, values)
    side = np.where(values > hysteresis, 1, np.where(values < -hysteresis, -1, 0))
    marked = np.nonzero(side)[0]
    if marked.size == 0:
        return np.array([]), np.array([], dtype=int)
    changes = np.nonzero(np.diff(side[marked]))[0]
    times, directions = [], []
    for change in changes:
        first, last = marked[change], marked[change + 1]
        segment = values[first:last + 1]
        sign = np.sign(segment)
        index = first + int(np.nonzero(sign[:-1] != sign[1:])[0][0])
        v0, v1 = values[index], values[index + 1]
        t0, t1 = time[index], time[index + 1]
        times.append(t0 if v1 == v0 else t0 - v0 * (t1 - t0) / (v1 - v0))
        directions.append(int(side[last]))
    return np.array(times), np.array(directions)


def ring_periods(time, tap):
    """Return the rising zero crossings of the ring tap and the period that starts at each."""
    times, directions = zero_crossings(time, tap)
    rising = times[directions > 0]
    return rising[:-1], np.diff(rising)


def period_at(when, starts, periods):
    """Return the ring period of the cycle that holds the time, or None outside every cycle."""
    index = np.searchsorted(starts, when, side="right") - 1
    if index < 0 or index >= periods.size or when > starts[index] + periods[index]:
        return None
    return float(periods[index])


def judge(time, output, tap, phases):
    """Return every pulse of the differential output against the ring period, by phase.

    A pulse runs from one output crossing to the next.  A pulse that starts and ends in one
    open phase is judged in percent of the ring's period at its middle, and also in percent
    of the median ring period of its phase, which a band change inside the phase moves
    away from the first.  A high pulse that
    starts or ends in a closed phase, or a high level left at the end of the run in one,
    passed while the gate should be closed.  The closed gate rests low, so the low level
    that spans a closed phase, from the last edge of one open phase to the first of the
    next, is not a pulse.
    """
    if not phases:
        raise MeasurementError("no phases to judge")
    for before, after in zip(phases[:-1], phases[1:]):
        if after.start != before.stop or before.stop <= before.start:
            raise MeasurementError(f"phases {before.name} and {after.name} do not follow each other")
    time, output = _checked(time, output)
    _, tap = _checked(time, tap)
    edges, directions = zero_crossings(time, output)
    if edges.size < 2:
        raise MeasurementError(f"the output crossed zero {edges.size} times, it never toggled")
    starts, periods = ring_periods(time, tap)

    def phase_of(when):
        for phase in phases:
            if phase.start <= when < phase.stop:
                return phase
        return phases[-1] if 0 <= when - phases[-1].stop <= END_TOLERANCE else None

    counts = {phase.name: 0 for phase in phases}
    closed = 0
    shortest = None
    phase_shortest = None
    problems = []
    ends = list(edges[1:]) + [time[-1]]
    for begin, end, direction in zip(edges, ends, directions):
        first, last = phase_of(begin), phase_of(end)
        if first is None or last is None:
            problems.append(f"pulse from {begin * 1e9:.3f} to {end * 1e9:.3f} ns lies outside the phases")
            continue
        if not first.open or not last.open:
            if direction > 0:
                closed += 1
                counts[(last if first.open else first).name] += 1
            continue
        if first is not last or end == time[-1]:
            continue
        counts[first.name] += 1
        middle = 0.5 * (begin + end)
        period = period_at(middle, starts, periods)
        if period is None and first is phases[-1] and starts.size and middle > starts[-1] + periods[-1]:
            # The run ended inside this ring cycle
            continue
        if period is None:
            problems.append(f"no ring cycle around the pulse from {begin * 1e9:.3f} to {end * 1e9:.3f} ns")
            continue
        percent = 100.0 * (end - begin) / period
        if shortest is None or percent < shortest[0]:
            shortest = (percent, begin, end, first.name)
        inside = periods[(starts >= first.start) & (starts < first.stop)]
        typical = float(np.median(inside)) if inside.size else period
        phase_percent = 100.0 * (end - begin) / typical
        if phase_shortest is None or phase_percent < phase_shortest:
            phase_shortest = phase_percent

    if closed:
        problems.append(f"{closed} pulses passed while the gate should be closed")
    for phase in phases:
        if phase.open and counts[phase.name] == 0:
            problems.append(f"phase {phase.name} passed no pulse")
    result = Result(counts, closed, problems=problems)
    if shortest is not None:
        result.min_pulse_pct, result.shortest = shortest[0], shortest[1:]
        result.min_phase_pct = phase_shortest
    return result


def closing(time, output, tap, reset, gap=5e-9):
    """Return how long after the reset the output's last edge and the end of the ring's run came.

    The run ends at the first gap of more than gap between the ring's rising crossings,
    one period after the last crossing before it.
    """
    time, output = _checked(time, output)
    _, tap = _checked(time, tap)
    edges, _ = zero_crossings(time, output)
    starts, periods = ring_periods(time, tap)
    running = starts[starts + periods > reset]
    if running.size == 0 or running[0] > reset:
        raise MeasurementError("the ring was not running at the reset")
    stops = np.nonzero(np.diff(running) > gap)[0]
    if stops.size == 0:
        raise MeasurementError("the ring did not stop after the reset")
    index = int(np.searchsorted(starts, running[stops[0]]))
    ring_end = running[stops[0]] + periods[max(index - 1, 0)]
    last = edges[(edges > reset) & (edges < ring_end)]
    output_end = last[-1] if last.size else reset
    return float(output_end - reset), float(ring_end - reset)


def ring_runs(time, tap, starts, releases):
    """Return, for each power-up, how long the ring had run when the hold fell.

    starts holds the times bias_en rose and releases the times the hold fell after them,
    one each.  The ring starts at its first tap crossing after bias_en rises; a ring that
    started only after the hold fell reads negative, and one that never started fails.
    """
    time, tap = _checked(time, tap)
    if len(starts) != len(releases) or not len(starts):
        raise MeasurementError(f"{len(starts)} power-ups against {len(releases)} hold releases")
    crossings, _ = zero_crossings(time, tap)
    runs = []
    for start, release in zip(starts, releases):
        if release <= start:
            raise MeasurementError(f"hold released at {release * 1e9:.3f} ns, before bias_en rose")
        after = crossings[crossings > start]
        if after.size == 0:
            raise MeasurementError(f"the ring never started after bias_en rose at {start * 1e9:.3f} ns")
        runs.append(float(release - after[0]))
    return runs


def moving_average(time, values, width):
    """Return the mean of values over a window of width centred on each sample.

    Samples may be unevenly spaced; the window is cut at the ends of the run.
    """
    time, values = _checked(time, values)
    if not width > 0:
        raise MeasurementError(f"averaging width {width} must be positive")
    steps = np.diff(time)
    integral = np.concatenate(([0.0], np.cumsum(0.5 * (values[1:] + values[:-1]) * steps)))
    low = np.maximum(time - width / 2, time[0])
    high = np.minimum(time + width / 2, time[-1])
    span = high - low
    if np.any(span <= 0):
        raise MeasurementError("the run is too short to average")
    return (np.interp(high, time, integral) - np.interp(low, time, integral)) / span


def off_delay(time, current, bias, reset, level, before=10e-9, width=2e-9):
    """Return the time from bias falling through level after reset to the current's drop, and the current.

    The current is the mean over before ending at the reset, and it has dropped where its
    moving average over width first falls below 90% of that.  The average takes out the
    ripple that the switching output leaves on a bias current (about 15% at fast), which
    read off one sample gave a drop within a ripple period.
    """
    time, current = _checked(time, current)
    _, bias = _checked(time, bias)
    window = (time >= reset - before) & (time <= reset)
    if np.count_nonzero(window) < 2 or time[0] > reset - before:
        raise MeasurementError(f"no {before * 1e9:.0f} ns of current before the reset")
    on = float(np.trapezoid(current[window], time[window]) / (time[window][-1] - time[window][0]))
    after = time >= reset
    fall = level_crossings(time[after], bias[after], level, "fall")
    if fall.size == 0:
        raise MeasurementError("bias_en did not fall at the reset")
    smooth = moving_average(time, current, width)
    later = time >= fall[0]
    drop = level_crossings(time[later], smooth[later], 0.9 * on, "fall")
    if drop.size == 0:
        raise MeasurementError("the current did not drop below 90% after bias_en fell")
    return float(drop[0] - fall[0]), on
