import numpy as np

from figard.measure import MeasureError, RailError


def crossing(time, voltage, level, rising, after=0.0):
    """First time after `after` at which the waveform crosses `level` in the given direction."""
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if time.shape != voltage.shape or time.size < 2:
        raise MeasureError("waveform has fewer than two points or mismatched vectors")
    above = voltage >= level
    if rising:
        edges = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        edges = np.nonzero(above[:-1] & ~above[1:])[0]
    edges = edges[time[edges + 1] > after]
    for i in edges:
        t0, t1, v0, v1 = time[i], time[i + 1], voltage[i], voltage[i + 1]
        when = float(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
        if when >= after:
            return when
    sense = "rising" if rising else "falling"
    raise MeasureError(f"no {sense} crossing of {level:.4g} V after {after * 1e12:.1f} ps")


def value_at(time, voltage, when):
    time = np.asarray(time, dtype=float)
    if not time[0] <= when <= time[-1]:
        raise MeasureError(f"time {when * 1e12:.1f} ps is outside the simulated window")
    return float(np.interp(when, time, voltage))


def edge(time, source, target, vdd, thresholds, source_rising, target_rising, after, settle_by):
    """Delay and transition of one output edge, in seconds.

    `thresholds` holds the fractions of the supply: input, output, slew_lower, slew_upper.
    The output must start within 2 % of its rail at `after` and, unless `settle_by` is None, reach the other
    rail within 2 % by then.
    """
    input_level = thresholds["input"] * vdd
    output_level = thresholds["output"] * vdd
    lower = thresholds["slew_lower"] * vdd
    upper = thresholds["slew_upper"] * vdd

    start_rail = 0.0 if target_rising else vdd
    end_rail = vdd if target_rising else 0.0
    tolerance = 0.02 * vdd
    if abs(value_at(time, target, after) - start_rail) > tolerance:
        raise RailError(f"output is not at its starting rail at {after * 1e12:.1f} ps")
    if settle_by is not None and abs(value_at(time, target, settle_by) - end_rail) > tolerance:
        raise RailError(f"output has not settled by {settle_by * 1e12:.1f} ps; the window is too short")

    start = crossing(time, source, input_level, source_rising, after)
    first, second = (lower, upper) if target_rising else (upper, lower)
    try:
        middle = crossing(time, target, output_level, target_rising, after)
        slew_start = crossing(time, target, first, target_rising, after)
        slew_end = crossing(time, target, second, target_rising, slew_start)
    except MeasureError as error:
        raise RailError(f"output: {error}") from None
    return middle - start, slew_end - slew_start


def integral(time, values, start, end):
    """Trapezoidal integral of a sampled waveform between two times."""
    time = np.asarray(time, dtype=float)
    inside = (time > start) & (time < end)
    points = np.concatenate(([start], time[inside], [end]))
    samples = np.interp(points, time, values)
    return float(np.sum((samples[1:] + samples[:-1]) * np.diff(points)) / 2.0)


def supply_energy(vectors, vdd, windows):
    """Energy drawn from the supply over each window, less the current flowing just before it, in fJ."""
    time = np.asarray(vectors["time"], dtype=float)
    current = -np.asarray(vectors["i(vsupply)"], dtype=float)
    values = {}
    for name, quiet, begin, end in windows:
        if not time[0] <= quiet < begin < end <= time[-1]:
            raise MeasureError(f"energy window {name} ({begin * 1e12:.1f} to {end * 1e12:.1f} ps) lies outside the "
                               f"run or has no quiet time before it")
        static = value_at(time, current, quiet)
        charge = integral(time, current, begin, end) - static * (end - begin)
        values[name] = vdd * charge * 1e15
    return values
