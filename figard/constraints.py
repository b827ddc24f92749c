import math
from dataclasses import dataclass, field

from figard import cells, jobs
from figard.measure import MeasureError, SettleError
from figard.measure.delay import STRETCHES
from figard.cells.description import HISTORIES
from figard.measure.sequential import (captured, constraint_run, gate_enabled, histories, pulse_floor, pulse_run,
                                       pulse_values)
from figard.measure.sequential import SettledRuns, sharing_settled_runs
from figard.search import SearchError, Trial, least_passing
from figard.spice.session import SpiceError
from figard.tables import Table

PUSHOUT = 0.10  # clock-to-output may grow this much over its settled value
SMALLEST_STEP_PS = 0.5
STEP_SHARE = 0.1  # first step as a share of the change that a prediction extrapolates over
COLD_STEP_SHARE = 0.05  # first step of an unpredicted point, as a share of the settled clock-to-output
PULSE_STEP_SHARE = 0.02  # least first step of a pulse width extrapolated from the slews before it, a share of slew
REFINE_PS = 0.8  # midpoint error that gives an interval its midpoint
REFINE_PASSES = 3
SLICE_ROWS = 4  # data-slew rows of a setup or hold table searched by one job
SHIFT_STEP_SHARE = 0.5  # first step of an aged point, as a share of the change between its two previous shifts
HISTORY_STEP_PS = 1.0  # first step of a history searched after another history's answer failed it
RESIDUAL_SHARE = 0.5  # first step as a share of a neighbour's miss, where one earlier corner predicts
FLOOR_TOLERANCE_PS = 1e-6  # an earlier pulse width this close to its floor sits on it
TIMESTEP_STOP = "Timestep too small"
RETRY_PS = 0.001
TABLES = ("rise_constraint", "fall_constraint")


@dataclass(frozen=True)
class Point:
    value: float  # ps
    runs: int  # trials, not counting the reference
    settled: float | None = None  # clock-to-output with the data long settled, ps
    slope: float | None = None  # excess against offset across the closed bracket


@dataclass
class Found:
    """What one job searched at one corner: answers and settled clock-to-output by point, and trials a point.

    A point is (row, column) of a setup or hold table and a slew in ps for a pulse-width table.
    """
    corner: object
    answers: dict = field(default_factory=dict)
    settled: dict = field(default_factory=dict)
    runs: list = field(default_factory=list)
    source: str = "cold"  # what predicted the points: cold, supply or shift
    slopes: dict = field(default_factory=dict)  # point -> excess against offset where the search closed
    worse: dict = field(default_factory=dict)  # pulse width: slew -> the data value that needed the wider pulse
    histories: dict = field(default_factory=dict)  # point -> the history that needed the larger answer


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


def judge_held(values):
    """A trial's verdict where only a held output counts: a latch's hold, which has no output edge to push out."""
    if not isinstance(values, dict) or set(values) != {"captured", "delay", "transition"}:
        raise MeasureError(f"garbled trial values {values!r}")
    if not isinstance(values["captured"], bool) or values["delay"] is not None or values["transition"] is not None:
        raise MeasureError(f"garbled trial values {values!r}: a held output is judged on its level alone")
    return Trial(values["captured"], None)


def _held_judge(values, target):
    return judge_held(values)


def verdict(description, constraint, table_name):
    """The judge of a setup or hold trial: on the held level for a latch's hold and for a clock gate's trial that
    must leave it disabled, else on the pushout."""
    if description.is_latch and constraint.timing_type.startswith("hold"):
        return _held_judge
    if description.is_clock_gate and not gate_enabled(description, constraint, table_name):
        return _held_judge
    return judge


def pulse_verdict(description, constraint, table_name, data_value):
    """The judge of a pulse-width trial: on the held level where a clock gate's low pulse must disable it."""
    if description.is_clock_gate and table_name == "fall_constraint" and \
            not captured(description, {**constraint.side, constraint.data: data_value}):
        return _held_judge
    return judge


def reference(execute, make_run, where):
    """Clock-to-output and transition with the data long settled, in ps, stretching the window if needed.

    Inside a job that shares its settled runs, a run that differs from one measured before in its window alone
    takes the values measured then, and a new one is made by make_run(stretch, nearby), its window sized from the
    settled run measured last. The first one of a job, and every one outside a job, has the generous window of
    settle_ps.
    """
    shared = SettledRuns.current
    nearby = None
    if shared is not None:
        first = make_run(1)
        known = shared.get(first)
        if known is not None:
            return known
        nearby = shared.nearby()
    for stretch in STRETCHES:
        values = execute(make_run(stretch) if nearby is None else make_run(stretch, nearby))
        if values.get("captured") and values.get("delay") is not None and values.get("transition") is not None:
            settled = values["delay"], values["transition"]
            if shared is not None:
                shared.add(first, settled)
            return settled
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


def _on_floor(value, floor):
    return floor is not None and abs(value - floor) <= FLOOR_TOLERANCE_PS


def _finite(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def _at(values, point):
    """A value at a point, interpolated linearly between slews for a table of one variable; None off its range."""
    if point in values:
        return values[point]
    if not isinstance(point, float) or not values:
        return None
    keys = sorted(values)
    for low, high in zip(keys, keys[1:]):
        if low < point < high:
            share = (point - low) / (high - low)
            return values[low] + share * (values[high] - values[low])
    return None


class Prediction:
    """Guesses and first steps at one corner from the answers of the jobs that it needed.

    A fresh corner at another supply than the one searched cold keeps the plane of its own searched neighbours and
    adds the other supply's departure from the plane through the same points, scaled by the ratio of the settled
    clock-to-output; a point without searched neighbours takes the other supply's answer so scaled. An aged corner
    extrapolates linearly in the shift from the two highest lower shifts of its supply and mode, fresh counting as
    0 mV, and adds the residual, found less predicted, of the point searched before it in the same row or column.
    """

    def __init__(self, corner, earlier=None):
        found = [job for job in earlier or () if job is not None]
        for job in found:
            if not isinstance(job, Found):
                raise ValueError(f"an earlier search at {corner.name} is garbled: {job!r}")
            if not all(type(value) is int and value in (0, 1) for value in job.worse.values()):
                raise ValueError(f"the earlier search at {job.corner.name} holds a data value that is not 0 or 1")
            if not all(value in HISTORIES for value in job.histories.values()):
                raise ValueError(f"the earlier search at {job.corner.name} holds a history that is not one of "
                                 f"{', '.join(HISTORIES)}")
            for values in (job.answers, job.settled, job.slopes):
                if not all(_finite(value) for value in values.values()):
                    raise ValueError(f"the earlier search at {job.corner.name} holds a value that is not a number")
        self.corner = corner
        self.residuals = {}
        self.bases = {}
        self.supply = None
        self.shifts = []
        if corner.fresh:
            others = [job for job in found if job.corner.fresh and job.corner.vdd != corner.vdd]
            self.supply = others[0] if others else None
        else:
            lower = [job for job in found if job.corner.vdd == corner.vdd and job.corner.shift_mv < corner.shift_mv
                     and (job.corner.fresh or job.corner.mode == corner.mode)]
            self.shifts = sorted(lower, key=lambda job: job.corner.shift_mv)

    def __bool__(self):
        return self.supply is not None or bool(self.shifts)

    @property
    def source(self):
        return "shift" if self.shifts else "supply" if self.supply is not None else "cold"

    def base(self, point, settled, here=None, axes=None, floor=None):
        """(prediction, first step, carry, share) before the residual; carry is whether the residual of a neighbour
        applies, and share the part of that residual which sizes the first step."""
        if self.shifts:
            known = [(job, _at(job.answers, point)) for job in self.shifts]
            known = [(job, value) for job, value in known if value is not None]
            if len(known) >= 2:
                (first_job, first), (second_job, second) = known[-2:]
                second_shift = second_job.corner.shift_mv
                slope = (second - first) / (second_shift - first_job.corner.shift_mv)
                change = second - first
                return (second + slope * (self.corner.shift_mv - second_shift),
                        max(SMALLEST_STEP_PS, SHIFT_STEP_SHARE * abs(change)), True, 1.0)
            if known:
                job, value = known[-1]
                return (*self.scaled(value, _at(job.settled, point), settled, floor), True, RESIDUAL_SHARE)
            return None
        if self.supply is not None:
            value, reference_delay = _at(self.supply.answers, point), _at(self.supply.settled, point)
            if value is None or not reference_delay or settled is None:
                return None
            if _on_floor(value, floor):
                return floor, SMALLEST_STEP_PS, True, RESIDUAL_SHARE
            scale = settled / reference_delay
            step = max(SMALLEST_STEP_PS, STEP_SHARE * abs(scale * value - value))

            # Where this corner's neighbours give a plane, the other supply adds only its own departure from the
            # plane through the same neighbours, scaled.
            if here and axes is not None and isinstance(point, tuple):
                local, _ = predict(here, *point, *axes)
                other, _ = predict({p: self.supply.answers[p] for p in here if p in self.supply.answers}, *point,
                                   *axes)
                if local is not None and other is not None:
                    return local + scale * (value - other), step, False, RESIDUAL_SHARE
            return scale * value, step, True, RESIDUAL_SHARE
        return None

    @staticmethod
    def scaled(value, earlier_delay, settled, floor):
        """(prediction, first step) from a single earlier shift: its answer times the ratio of the settled
        clock-to-output here to that there, stepping a tenth of the predicted change. An answer on its floor stays
        there, and without both settled delays the answer is taken as it is."""
        if _on_floor(value, floor):
            return floor, SMALLEST_STEP_PS
        if not earlier_delay or not settled:
            return value, SMALLEST_STEP_PS
        predicted = value * settled / earlier_delay
        return predicted, max(SMALLEST_STEP_PS, STEP_SHARE * abs(predicted - value))

    def plan(self, point, neighbours, here=None, axes=None):
        """A function of the settled clock-to-output, and of the floor of a pulse width, giving (guess, first step),
        or (None, None) with no source."""
        def guess(settled, floor=None):
            base = self.base(point, settled, here, axes, floor)
            if base is None:
                return None, None
            value, step, carry, share = base
            self.bases[point] = value
            residual = next((self.residuals[n] for n in neighbours if n in self.residuals), None)
            if residual is not None and carry:
                # the neighbour's miss, not the change the prediction spans, says how far off the guess is
                value += residual
                step = max(SMALLEST_STEP_PS, share * abs(residual))
            return value, step
        return guess

    def found(self, point, value):
        if point in self.bases:
            self.residuals[point] = value - self.bases[point]

    @property
    def nearest(self):
        """The earlier searches, nearest corner first."""
        return self.shifts[::-1] or ([self.supply] if self.supply is not None else [])

    def worse(self, point):
        """The data value that needed the wider pulse at this slew at the nearest earlier corner, or None."""
        return next((job.worse[point] for job in self.nearest if point in job.worse), None)

    def history(self, point):
        """The history that needed the larger answer at this point at the nearest earlier corner, or None."""
        return next((job.histories[point] for job in self.nearest if point in job.histories), None)

    def slope(self, point, here, neighbours):
        """Slope of the excess where the search closed: at this point at the nearest earlier corner, else at the
        point searched before it at this corner."""
        for job in self.nearest:
            value = _at(job.slopes, point)
            if value is not None and value < 0:
                return value
        return next((here[n] for n in neighbours if here.get(n) is not None), None)


def run_trial(execute, make_trial, offset):
    """Measured values of one trial. ngspice can stop a run on "Timestep too small" just short of its stop time
    (ICGx2 at tt_0p70v_pbti10, 4e-25 s from the end), so such a trial runs once more 1 fs later, a two-hundredth of
    the search's resolution, and a second stop fails."""
    try:
        return execute(make_trial(offset))
    except SpiceError as error:
        if TIMESTEP_STOP not in str(error):
            raise
    try:
        return execute(make_trial(offset + RETRY_PS))
    except SpiceError as error:
        raise SpiceError(f"trial at {offset:.3f} ps and {RETRY_PS * 1000:g} fs later: {error}") from None


def search_point(execute, make_trial, target, guess, step, where, floor=None, slope=None, judged=judge):
    def trial(offset):
        try:
            return judged(run_trial(execute, make_trial, offset), target)
        except MeasureError as error:
            raise type(error)(f"{where}, trial at {offset:.3f} ps: {error}") from None

    try:
        answer = least_passing(trial, guess, step, floor=floor, slope=slope)
    except SearchError as error:
        raise SearchError(f"{where}: {error}") from None
    return Point(answer.value, answer.runs, slope=answer.slope)


def _after(history):
    return "" if history is None else f", history {history}"


def _setup_hold_trials(setup, description, constraint, corner, table_name, data_slew, clock_slew, load, full,
                       history):
    """Where, runner, settled capture and a trial maker for one setup or hold point."""
    data_rising = table_name == "rise_constraint"
    where = (f"{description.cell} {constraint.timing_type} {table_name} at {corner.name}, "
             f"{constraint.pin} slew {data_slew:g} ps, {constraint.related_pin} slew {clock_slew:g} ps"
             f"{_after(history)}")
    execute = jobs.runner().execute

    def run(offset, stretch=1, ref=None):
        return constraint_run(setup, description, constraint, corner, data_rising, data_slew, clock_slew, offset, load,
                              reference=ref, stretch=stretch, full=full, history=history)

    settled = reference(execute, lambda stretch, nearby=None: run(None, stretch, ref=nearby), where)
    return where, execute, settled, run


def setup_hold_passes(setup, description, constraint, corner, table_name, data_slew, clock_slew, load, offset,
                      history=None):
    """Whether one setup or hold trial at this offset passes, which bounds the answer from above."""
    where, execute, settled, run = _setup_hold_trials(setup, description, constraint, corner, table_name, data_slew,
                                                      clock_slew, load, False, history)
    judged = verdict(description, constraint, table_name)
    try:
        return judged(run_trial(execute, lambda trial_offset: run(trial_offset, ref=settled), offset),
                      (1 + PUSHOUT) * settled[0]).passed
    except MeasureError as error:
        raise type(error)(f"{where}, trial at {offset:.3f} ps: {error}") from None


def setup_hold_point(setup, description, constraint, corner, table_name, data_slew, clock_slew, load,
                     guess=None, change=None, full=False, plan=None, slope=None, history=None):
    """Setup or hold at one pair of slews under one history; rise_constraint has the data rising."""
    where, execute, settled, run = _setup_hold_trials(setup, description, constraint, corner, table_name, data_slew,
                                                      clock_slew, load, full, history)
    step = None
    if plan is not None:
        planned, step = plan(settled[0])
        guess = planned if planned is not None else guess
    if step is None and guess is None:
        # at the smallest slews a constraint follows the cell's own delay more than the slews
        guess = 0.0
        step = max(SMALLEST_STEP_PS, 0.1 * max(data_slew, clock_slew), COLD_STEP_SHARE * settled[0])
    elif step is None:
        change = 0.1 * max(data_slew, clock_slew) if change is None else change
        step = max(SMALLEST_STEP_PS, STEP_SHARE * change)
    point = search_point(execute, lambda offset: run(offset, ref=settled), (1 + PUSHOUT) * settled[0], guess, step,
                         where, slope=slope, judged=verdict(description, constraint, table_name))
    return Point(point.value, point.runs, settled[0], point.slope)


def _pulse_trials(setup, description, constraint, corner, table_name, slew, data_value, load, full, history):
    """Where, runner, settled capture and a trial maker for one pulse-width point."""
    high = table_name == "rise_constraint"
    where = (f"{description.cell} min_pulse_width {table_name} at {corner.name}, "
             f"{constraint.related_pin} slew {slew:g} ps, {constraint.data} = {data_value}{_after(history)}")
    execute = jobs.runner().execute

    def run(width, stretch=1, ref=None):
        return pulse_run(setup, description, constraint, corner, high, data_value, slew, width, load, reference=ref,
                         stretch=stretch, full=full, history=history)

    settled = reference(execute, lambda stretch, nearby=None: run(None, stretch, ref=nearby), where)
    return where, execute, settled, run


def pulse_passes(setup, description, constraint, corner, table_name, slew, data_value, load, width, history=None):
    """Whether one pulse of this width passes, which bounds the narrowest one from above."""
    where, execute, settled, run = _pulse_trials(setup, description, constraint, corner, table_name, slew, data_value,
                                                 load, False, history)
    judged = pulse_verdict(description, constraint, table_name, data_value)
    try:
        return judged(run_trial(execute, lambda trial_width: run(trial_width, ref=settled), width),
                      (1 + PUSHOUT) * settled[0]).passed
    except MeasureError as error:
        raise type(error)(f"{where}, trial at {width:.3f} ps: {error}") from None


def pulse_point(setup, description, constraint, corner, table_name, slew, data_value, load, guess=None, change=None,
                full=False, plan=None, slope=None, history=None):
    """Narrowest clock pulse at one slew with one data value under one history; rise_constraint is the high
    pulse."""
    floor = pulse_floor(setup, slew, table_name == "rise_constraint")
    where, execute, settled, run = _pulse_trials(setup, description, constraint, corner, table_name, slew, data_value,
                                                 load, full, history)
    step = None
    if plan is not None:
        planned, step = plan(settled[0], floor)
        guess = planned if planned is not None else guess
    if step is None and guess is None:
        guess = max(floor, 0.6 * settled[0])
        step = max(SMALLEST_STEP_PS, 0.1 * slew, COLD_STEP_SHARE * settled[0])
    elif step is None:
        # Where the pulse gets narrower than its ramp, the width bends up towards the ramp, so a guess extrapolated
        # from smaller slews can fall short by more than six doublings of a small step.
        step = max(SMALLEST_STEP_PS, PULSE_STEP_SHARE * slew, 0.1 * slew if change is None else STEP_SHARE * change)
    point = search_point(execute, lambda width: run(width, ref=settled), (1 + PUSHOUT) * settled[0],
                         max(guess, floor), step, where, floor=floor, slope=slope,
                         judged=pulse_verdict(description, constraint, table_name, data_value))
    return Point(point.value, point.runs, settled[0], point.slope)


def worst_setup_hold_point(setup, description, constraint, corner, table_name, data_slew, clock_slew, load, order,
                           guess=None, change=None, plan=None, slope=None, gaps=None, expected=None):
    """(Point, history, gaps) of the history in `order` that needs the larger setup or hold at one pair of slews,
    with the answer of each history searched less that of the first.

    The first is searched, and each other gets a single trial at the answer so far and is searched only where that
    trial fails. That search starts from the first answer plus the history's gap in `gaps`, else from `expected`
    where it lies above the answer so far, else from the answer so far, whose trial it finds in the cache.
    """
    first, *others = order
    point = setup_hold_point(setup, description, constraint, corner, table_name, data_slew, clock_slew, load, guess,
                             change, plan=plan, slope=slope, history=first)
    start = point.value
    worst, runs, found_gaps = first, point.runs, {}
    for other in others:
        runs += 1
        if setup_hold_passes(setup, description, constraint, corner, table_name, data_slew, clock_slew, load,
                             point.value, other):
            continue
        # a gap or the table's value puts the guess near the answer, so it brackets with the least step
        step = SMALLEST_STEP_PS
        if gaps and other in gaps:
            other_guess = start + gaps[other]
        elif expected is not None and expected > point.value:
            other_guess = expected
        else:
            other_guess, step = point.value, HISTORY_STEP_PS
        found = setup_hold_point(setup, description, constraint, corner, table_name, data_slew, clock_slew, load,
                                 other_guess, step / STEP_SHARE, slope=point.slope, history=other)
        runs += found.runs - (1 if other_guess == point.value else 0)
        found_gaps[other] = found.value - start
        if found.value > point.value:
            point, worst = found, other
    return Point(point.value, runs, point.settled, point.slope), worst, found_gaps


def slices(rows):
    """Row numbers of a table split into the jobs that search it."""
    numbers = list(range(rows))
    return [tuple(numbers[k:k + SLICE_ROWS]) for k in range(0, rows, SLICE_ROWS)]


@sharing_settled_runs
def setup_hold_job(setup, short_name, constraint_index, corner, table_name, constrained, related, load, rows=None,
                   earlier=None):
    """Rows of one setup or hold table of one cell at one corner, searched point by point.

    With the answers of earlier corners at the same points each point is predicted across corners, else from
    the points searched before it in this job. A settled run is sized from the one this job measured last.
    """
    description = cells.load(short_name)
    constraint = description.constraints[constraint_index]
    rows = tuple(range(len(constrained))) if rows is None else tuple(rows)
    prediction = Prediction(corner, earlier)
    found = Found(corner, source=prediction.source)
    searched = histories(description, constraint, table_name)
    last = searched[0]  # the history that needed the larger answer at the point before
    gaps = {}  # the last answer of each history searched in full less that of the first searched with it
    for i in rows:
        data_slew = constrained[i]
        for j, clock_slew in enumerate(related):
            neighbours = ((i, j - 1), (i - 1, j))
            plan = prediction.plan((i, j), neighbours, found.answers, (constrained, related)) if prediction else None
            guess, change = predict(found.answers, i, j, constrained, related)
            earlier_worst = prediction.history((i, j))
            first = earlier_worst if earlier_worst in searched else last
            order = (first, *(history for history in searched if history != first))
            point, last, found_gaps = worst_setup_hold_point(
                setup, description, constraint, corner, table_name, data_slew, clock_slew, load, order, guess, change,
                plan=plan, slope=prediction.slope((i, j), found.slopes, neighbours),
                gaps={name: gap for (name, after), gap in gaps.items() if after == first})
            gaps.update({(name, first): gap for name, gap in found_gaps.items()})
            found.histories[(i, j)] = last
            prediction.found((i, j), point.value)
            found.answers[(i, j)] = point.value
            found.settled[(i, j)] = point.settled
            if point.slope is not None:
                found.slopes[(i, j)] = point.slope
            found.runs.append(point.runs)
    return found


def table_of(constrained, related, jobs_found):
    """The whole table from the jobs that searched its rows."""
    answers = {}
    for job in jobs_found:
        twice = sorted(set(answers) & set(job.answers))
        if twice:
            raise ValueError(f"table has two answers at {len(twice)} points, first at row {twice[0][0]}, "
                             f"column {twice[0][1]}")
        answers.update(job.answers)
    missing = [(i, j) for i in range(len(constrained)) for j in range(len(related)) if (i, j) not in answers]
    if missing:
        raise ValueError(f"table has no answer at {len(missing)} points, first at row {missing[0][0]}, "
                         f"column {missing[0][1]}")
    grid = [[answers[(i, j)] for j in range(len(related))] for i in range(len(constrained))]
    return Table.from_grid(constrained, related, grid)


@sharing_settled_runs
def pulse_job(setup, short_name, constraint_index, corner, table_name, slews, load, earlier=None):
    """Minimum pulse width of the clock, high for rise_constraint and low for fall_constraint, worst data value.

    The kit's slews are refined where the width bends: an interval gains its midpoint wherever the searched
    midpoint lies more than 0.8 ps from the straight line between its ends. A settled run is sized from the one
    this job measured last.
    """
    description = cells.load(short_name)
    constraint = description.constraints[constraint_index]
    prediction = Prediction(corner, earlier)
    found = Found(corner, source=prediction.source)
    searched = histories(description, constraint, table_name)
    variants = [(value, history) for value in pulse_values(description, constraint, table_name)
                for history in searched]
    answers = {variant: {} for variant in variants}  # slew -> width, or the worst width where not searched
    worse = [variants[0]]  # the data value and history that needed the wider pulse last

    # Only the widest pulse is written, so each other data value and history is searched only where a single
    # trial at the widest answer so far fails.
    def search(slew, guesses, neighbours):
        earlier_worse = (prediction.worse(slew), prediction.history(slew) or searched[0])
        first = earlier_worse if earlier_worse in variants else worse[0]
        guess, change = guesses(first)
        plan = prediction.plan(slew, neighbours) if prediction else None
        point = pulse_point(setup, description, constraint, corner, table_name, slew, first[0], load, guess, change,
                            plan=plan, slope=prediction.slope(slew, found.slopes, neighbours), history=first[1])
        found.runs.append(point.runs)
        found.settled[slew] = point.settled
        if point.slope is not None:
            found.slopes[slew] = point.slope
        for variant in variants:
            answers[variant][slew] = point.value
        widest, value = first, point.value
        for other in variants:
            if other == first:
                continue
            found.runs[-1] += 1
            if pulse_passes(setup, description, constraint, corner, table_name, slew, other[0], load, value,
                            other[1]):
                continue
            guess, change = guesses(other)
            plan = prediction.plan(slew, neighbours) if prediction else None
            wider = pulse_point(setup, description, constraint, corner, table_name, slew, other[0], load, guess,
                                change, plan=plan, history=other[1])
            found.runs[-1] += wider.runs
            answers[other][slew] = wider.value
            if wider.value > value:
                widest, value = other, wider.value
        worse[0] = widest
        found.worse[slew], found.histories[slew] = widest
        prediction.found(slew, value)
        return value

    worst = {}
    for i, slew in enumerate(slews):
        def from_grid(variant):
            known = answers[variant]
            return predict({(k, 0): known[slews[k]] for k in range(i)}, i, 0, slews)
        worst[slew] = search(slew, from_grid, (slews[i - 1],) if i else ())

    checked = set()
    for _ in range(REFINE_PASSES):
        grid = sorted(worst)
        added = {}
        for low, high in zip(grid, grid[1:]):
            middle = (low + high) / 2
            if middle in checked:
                continue
            checked.add(middle)

            def between(variant):
                known = answers[variant]
                return (known[low] + known[high]) / 2, abs(known[high] - known[low])
            value = search(middle, between, (low, high))
            if abs(value - (worst[low] + worst[high]) / 2) > REFINE_PS:
                added[middle] = value
        if not added:
            break
        worst.update(added)
    found.answers = {slew: worst[slew] for slew in sorted(worst)}
    return found


def pulse_table(found):
    """The written pulse-width table of a job: its slews and the worst width at each."""
    grid = sorted(found.answers)
    return Table.from_vector(grid, [found.answers[slew] for slew in grid])
