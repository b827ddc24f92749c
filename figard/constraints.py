import math
from dataclasses import dataclass

from figard import cells, jobs
from figard.measure import MeasureError, SettleError
from figard.measure.delay import STRETCHES
from figard.measure.sequential import constraint_run, pulse_floor, pulse_run
from figard.search import SearchError, Trial, least_passing
from figard.tables import Table

PUSHOUT = 0.10  # clock-to-output may grow this much over its settled value
SMALLEST_STEP_PS = 0.5
STEP_SHARE = 0.1  # first step as a share of the change that a prediction extrapolates over
COLD_STEP_SHARE = 0.05  # first step of an unpredicted point, as a share of the settled clock-to-output
REFINE_PS = 0.8  # midpoint error that gives an interval its midpoint
REFINE_PASSES = 3
TABLES = ("rise_constraint", "fall_constraint")


@dataclass(frozen=True)
class Point:
    value: float  # ps
    runs: int  # trials, not counting the reference


def judge(values, target):
    """A trial's verdict from its measured values against the pushout target in ps."""
    if not isinstance(values, dict) or set(values) != {"captured", "delay", "transition"}:
        raise MeasureError(f"garbled trial values {values!r}")
    captured, delay = values["captured"], values["delay"]
    if not isinstance(captured, bool):
        raise MeasureError(f"garbled trial values {values!r}: captured is not true or false")
    if delay is not None and (isinstance(delay, bool) or not isinstance(delay, (int, float)) or not math.isfinite(delay)):
        raise MeasureError(f"garbled trial values {values!r}: delay is not a number")
    if delay is None:
        return Trial(False, None)
    return Trial(captured and delay <= target, delay - target)


def reference(execute, make_run, where):
    """Clock-to-output and transition with the data long settled, in ps, stretching the window if needed."""
    for stretch in STRETCHES:
        values = execute(make_run(stretch))
        if values.get("captured") and values.get("delay") is not None and values.get("transition") is not None:
            return values["delay"], values["transition"]
    raise SettleError(f"{where}: the reference capture did not settle (window stretched {STRETCHES[-1]} times)")


def predict(answers, i, j, rows=None, columns=None):
    """Guess for point (i, j) from the points already searched, and the change it extrapolates over.

    Extrapolation is linear in the index values (rows and columns, by default the positions themselves),
    because the kit's slews double from one point to the next. Both are None for the first point.
    """
    def at(a, b):
        return answers.get((a, b))

    def position(axis, k):
        return k if axis is None else axis[k]

    if at(i, j - 1) is not None and at(i - 1, j) is not None and at(i - 1, j - 1) is not None:
        across, down = at(i, j - 1) - at(i - 1, j - 1), at(i - 1, j) - at(i - 1, j - 1)
        return at(i, j - 1) + down, max(abs(across), abs(down))
    for (previous, before), axis, k in ((((i, j - 1), (i, j - 2)), columns, j), (((i - 1, j), (i - 2, j)), rows, i)):
        if at(*previous) is not None:
            if at(*before) is not None:
                scale = (position(axis, k) - position(axis, k - 1)) / (position(axis, k - 1) - position(axis, k - 2))
                change = (at(*previous) - at(*before)) * scale
                return at(*previous) + change, abs(change)
            return at(*previous), None
    return None, None


def search_point(execute, make_trial, target, guess, step, where, floor=None):
    def trial(offset):
        try:
            return judge(execute(make_trial(offset)), target)
        except MeasureError as error:
            raise type(error)(f"{where}, trial at {offset:.3f} ps: {error}") from None

    try:
        answer = least_passing(trial, guess, step, floor=floor)
    except SearchError as error:
        raise SearchError(f"{where}: {error}") from None
    return Point(answer.value, answer.runs)


def setup_hold_point(setup, description, constraint, corner, table_name, data_slew, clock_slew, load,
                     guess=None, change=None, full=False):
    """Setup or hold at one pair of slews; rise_constraint has the data rising."""
    data_rising = table_name == "rise_constraint"
    where = (f"{description.cell} {constraint.timing_type} {table_name} at {corner.name}, "
             f"{constraint.pin} slew {data_slew:g} ps, {constraint.related_pin} slew {clock_slew:g} ps")
    execute = jobs.runner().execute

    def run(offset, stretch=1, ref=None):
        return constraint_run(setup, description, constraint, corner, data_rising, data_slew, clock_slew, offset, load,
                              reference=ref, stretch=stretch, full=full)

    settled = reference(execute, lambda stretch: run(None, stretch), where)
    if guess is None:
        # at the smallest slews a constraint follows the cell's own delay more than the slews
        guess = 0.0
        step = max(SMALLEST_STEP_PS, 0.1 * max(data_slew, clock_slew), COLD_STEP_SHARE * settled[0])
    else:
        change = 0.1 * max(data_slew, clock_slew) if change is None else change
        step = max(SMALLEST_STEP_PS, STEP_SHARE * change)
    return search_point(execute, lambda offset: run(offset, ref=settled), (1 + PUSHOUT) * settled[0], guess, step,
                        where)


def _pulse_trials(setup, description, constraint, corner, table_name, slew, data_value, load, full):
    """Where, runner, settled capture and a trial maker for one pulse-width point."""
    high = table_name == "rise_constraint"
    where = (f"{description.cell} min_pulse_width {table_name} at {corner.name}, "
             f"{constraint.related_pin} slew {slew:g} ps, {constraint.data} = {data_value}")
    execute = jobs.runner().execute

    def run(width, stretch=1, ref=None):
        return pulse_run(setup, description, constraint, corner, high, data_value, slew, width, load, reference=ref,
                         stretch=stretch, full=full)

    settled = reference(execute, lambda stretch: run(None, stretch), where)
    return where, execute, settled, run


def pulse_passes(setup, description, constraint, corner, table_name, slew, data_value, load, width):
    """Whether one pulse of this width passes, which bounds the narrowest one from above."""
    where, execute, settled, run = _pulse_trials(setup, description, constraint, corner, table_name, slew, data_value,
                                                 load, False)
    try:
        return judge(execute(run(width, ref=settled)), (1 + PUSHOUT) * settled[0]).passed
    except MeasureError as error:
        raise type(error)(f"{where}, trial at {width:.3f} ps: {error}") from None


def pulse_point(setup, description, constraint, corner, table_name, slew, data_value, load, guess=None, change=None,
                full=False):
    """Narrowest clock pulse at one slew with one data value; rise_constraint is the high pulse."""
    floor = pulse_floor(setup, slew, table_name == "rise_constraint")
    where, execute, settled, run = _pulse_trials(setup, description, constraint, corner, table_name, slew, data_value,
                                                 load, full)
    if guess is None:
        guess = max(floor, 0.6 * settled[0])
        step = max(SMALLEST_STEP_PS, 0.1 * slew, COLD_STEP_SHARE * settled[0])
    else:
        step = max(SMALLEST_STEP_PS, 0.1 * slew if change is None else STEP_SHARE * change)
    return search_point(execute, lambda width: run(width, ref=settled), (1 + PUSHOUT) * settled[0],
                        max(guess, floor), step, where, floor=floor)


def setup_hold_job(setup, short_name, constraint_index, corner, table_name, constrained, related, load):
    """One setup or hold table of one cell at one corner, searched point by point."""
    description = cells.load(short_name)
    constraint = description.constraints[constraint_index]
    answers, runs = {}, []
    for i, data_slew in enumerate(constrained):
        for j, clock_slew in enumerate(related):
            guess, change = predict(answers, i, j, constrained, related)
            point = setup_hold_point(setup, description, constraint, corner, table_name, data_slew, clock_slew, load,
                                     guess, change)
            answers[(i, j)] = point.value
            runs.append(point.runs)
    grid = [[answers[(i, j)] for j in range(len(related))] for i in range(len(constrained))]
    return Table.from_grid(constrained, related, grid), runs


def pulse_job(setup, short_name, constraint_index, corner, table_name, slews, load):
    """Minimum pulse width of the clock, high for rise_constraint and low for fall_constraint, worst data value.

    The kit's slews are refined where the width bends: an interval gains its midpoint wherever the searched
    midpoint lies more than 0.8 ps from the straight line between its ends.
    """
    description = cells.load(short_name)
    constraint = description.constraints[constraint_index]
    answers = {0: {}, 1: {}}  # data value -> slew -> width, or the worst width where this one was not searched
    runs = []
    worse = [0]  # the data value that needed the wider pulse last

    # Only the wider of the two pulses is written, so the other data value is searched only where a
    # single trial at the wider one's answer fails.
    def search(slew, guesses):
        first, second = worse[0], 1 - worse[0]
        guess, change = guesses(first)
        point = pulse_point(setup, description, constraint, corner, table_name, slew, first, load, guess, change)
        runs.append(point.runs)
        answers[first][slew] = answers[second][slew] = point.value
        if pulse_passes(setup, description, constraint, corner, table_name, slew, second, load, point.value):
            runs[-1] += 1
            return point.value
        guess, change = guesses(second)
        other = pulse_point(setup, description, constraint, corner, table_name, slew, second, load, guess, change)
        runs[-1] += 1 + other.runs
        answers[second][slew] = other.value
        if other.value > point.value:
            worse[0] = second
        return max(point.value, other.value)

    worst = {}
    for i, slew in enumerate(slews):
        def from_grid(data_value):
            known = answers[data_value]
            return predict({(k, 0): known[slews[k]] for k in range(i)}, i, 0, slews)
        worst[slew] = search(slew, from_grid)

    checked = set()
    for _ in range(REFINE_PASSES):
        grid = sorted(worst)
        added = {}
        for low, high in zip(grid, grid[1:]):
            middle = (low + high) / 2
            if middle in checked:
                continue
            checked.add(middle)

            def between(data_value):
                known = answers[data_value]
                return (known[low] + known[high]) / 2, abs(known[high] - known[low])
            value = search(middle, between)
            if abs(value - (worst[low] + worst[high]) / 2) > REFINE_PS:
                added[middle] = value
        if not added:
            break
        worst.update(added)
    grid = sorted(worst)
    return Table.from_vector(grid, [worst[slew] for slew in grid]), runs
