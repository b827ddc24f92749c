import re

SWEEP_PS = 6  # coarse steps of 1 ps each side of the centre
FINE_PS = 0.1
TIMING_PS = 0.05  # measured offset against the one the deck was given


# NGSPICE MEASUREMENTS
def measure(session, name, text):
    """Value of one meas, with the time of the extreme where ngspice gives one."""
    start = len(session.output)
    session.command(f"meas tran {name} {text}")
    for line in session.output[start:]:
        match = re.match(rf"\s*{name}\s*=\s*(\S+)(?:\s+at\s*=\s*(\S+))?", line, re.IGNORECASE)
        if match:
            return float(match.group(1)), None if match.group(2) is None else float(match.group(2))
    raise AssertionError(f"ngspice printed no value for {name}: " + " | ".join(session.output[start:]))


def value(session, name, text):
    return measure(session, name, text)[0]


def ps(seconds):
    return None if seconds is None else seconds * 1e12


# SWEEP
def sweep(trial, centre, limit, measured, what="offset"):
    """Trials in 1 ps steps around the centre, then in 0.1 ps steps across the step where the verdict changes.

    `trial` gives a trial's dictionary with its figure, and `measured` the offset the trial itself shows, which
    must be the one asked for.
    """
    trials = {}

    def run(offsets):
        for offset in offsets:
            offset = round(offset, 3)
            found = trial(offset)
            shown = measured(found)
            if abs(shown - offset) > TIMING_PS:
                raise AssertionError(f"{what} {offset:g} ps measures {shown:.3f} ps: {found}")
            trials[offset] = found

    run(range(round(centre) - SWEEP_PS, round(centre) + SWEEP_PS + 1))
    found = step(trials, limit)
    if found is not None and found[0] is not None:
        low, high = found
        count = round((high - low) / FINE_PS)
        run(low + k * FINE_PS for k in range(1, count))
    return trials


# BOUNDARY
def step(trials, limit):
    """The last failing offset and the first from which every offset passes; the failing one is None where
    every offset passes."""
    offsets = sorted(trials)

    def passed(offset):
        figure = trials[offset]["figure"]
        return figure is not None and figure <= limit

    if not offsets or not passed(offsets[-1]):
        return None
    index = len(offsets) - 1
    while index > 0 and passed(offsets[index - 1]):
        index -= 1
    return (offsets[index - 1] if index else None), offsets[index]


def boundary(trials, limit):
    """Least passing offset, interpolated where the failing neighbour has a figure, else the first passing."""
    found = step(trials, limit)
    if found is None or found[0] is None:
        return None
    low, high = found
    below, above = trials[low]["figure"], trials[high]["figure"]
    if below is None:
        return float(high)
    return low + (below - limit) / (below - above) * (high - low)
