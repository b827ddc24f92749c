import math
import numbers
from dataclasses import dataclass

from figard.measure import MeasureError

TOLERANCE_PS = 0.2  # closing tolerance of the bracket
MOST_DOUBLINGS = 6
REACH_STEPS = 4  # a first step read off the slope is taken only within this many plain first steps
CLOSING_SHARE = 0.95  # of the tolerance, where a closing trial goes when the answer is estimated near one end


@dataclass(frozen=True)
class Trial:
    passed: bool  # stored value right at the strobe and pushout within its limit
    excess: float | None  # clock to output less its pushout target in ps, None without an output edge


class SearchError(MeasureError):
    """A constraint search that found no bracket or did not close it within its run cap."""


@dataclass(frozen=True)
class Answer:
    value: float  # least passing offset found, ps
    runs: int
    doublings: int  # used while bracketing
    bracket: tuple  # (failing offset or None, passing offset)
    trials: tuple  # ((offset, Trial), ...) in the order run
    slope: float | None = None  # excess against offset across the closed bracket, ps a ps; negative


def cap(doublings):
    """Most trials a search may run, given the doublings it used while bracketing."""
    return 2 * doublings + 10


def least_passing(trial, guess, step, tolerance=TOLERANCE_PS, most_doublings=MOST_DOUBLINGS, floor=None, slope=None):
    """Least offset at which `trial` passes, for a constraint where larger offsets pass and smaller ones fail.

    With the slope of the excess near the answer, known from a search like this one, the first step goes from the
    first trial's excess to just past the answer it points at, where that lies within a few plain steps.
    """
    guess = _number("guess", guess)
    step = _number("step", step, positive=True)
    tolerance = _number("tolerance", tolerance, positive=True)
    if slope is not None:
        slope = _number("slope", slope)
        if slope >= 0:
            raise ValueError(f"slope {slope!r} is not negative; the excess must fall as the offset grows")
    if not isinstance(most_doublings, int) or most_doublings < 0:
        raise ValueError(f"most_doublings {most_doublings!r} is not a whole number of at least 0")
    if floor is not None:
        floor = _number("floor", floor)
        guess = max(guess, floor)
    trials = []

    def run(offset):
        result = trial(offset)
        if not isinstance(result, Trial):
            raise SearchError(f"garbled trial output at {offset:.3f} ps: {result!r}" + _listing(trials))
        if result.excess is not None and not _finite(result.excess):
            raise SearchError(f"garbled excess {result.excess!r} at {offset:.3f} ps" + _listing(trials))
        trials.append((offset, result))
        return result

    # BRACKETING
    first = run(guess)
    downwards = bool(first.passed)
    if downwards and floor is not None and guess <= floor:
        return _answer(None, guess, 0, trials)

    near, near_trial = guess, first
    doublings = 0
    distance = step
    if slope is not None and first.excess is not None and (first.excess <= 0) == downwards:
        reach = abs(first.excess / slope) + tolerance / 4
        if reach <= REACH_STEPS * step:
            distance = reach
    while True:
        offset = guess - distance if downwards else guess + distance
        at_floor = downwards and floor is not None and offset <= floor
        if at_floor:
            offset = floor
        result = run(offset)
        if bool(result.passed) != downwards:
            break
        if at_floor:
            return _answer(None, floor, doublings, trials)
        near, near_trial = offset, result

        if doublings == most_doublings:
            direction = "below" if downwards else "above"
            verdict = "passed" if downwards else "failed"
            raise SearchError(f"no bracket within {distance:.2f} ps {direction} {guess:.2f} ps, "
                              f"every trial {verdict}" + _listing(trials))
        doublings += 1
        distance = max(2 * distance, step)

    if downwards:
        fail_point, fail_trial, pass_point, pass_trial = offset, result, near, near_trial
    else:
        fail_point, fail_trial, pass_point, pass_trial = near, near_trial, offset, result

    # CLOSING
    limit = cap(doublings)
    fail_weight = pass_weight = 1.0
    last_side = None
    poor_steps = 0
    while pass_point - fail_point > tolerance:
        if len(trials) >= limit:
            raise SearchError(f"no convergence in {len(trials)} runs: bracket {fail_point:.2f} to "
                              f"{pass_point:.2f} ps" + _listing(trials))
        width = pass_point - fail_point
        both = fail_trial.excess is not None and pass_trial.excess is not None

        # next offset
        estimate = None
        if poor_steps < 2:
            estimate = _estimate(trials, fail_point, fail_trial, fail_weight, pass_point, pass_trial, pass_weight)
        # An estimate on the fail end is treated as outside and bisected. Extrapolating through the same
        # passing trials after a failure with no output edge lands there again and would waste a run.
        interpolated = estimate is not None and fail_point < estimate <= pass_point
        if interpolated:
            offset = min(max(estimate, fail_point + tolerance / 2), pass_point - tolerance / 2)

            # An answer estimated within the tolerance of one end is tried just inside the tolerance from that
            # end, so that the verdict the estimate expects closes the bracket.
            if width > 2 * tolerance and estimate - fail_point < tolerance:
                offset = fail_point + CLOSING_SHARE * tolerance
            elif width > 2 * tolerance and pass_point - estimate < tolerance:
                offset = pass_point - CLOSING_SHARE * tolerance
        else:
            offset = (fail_point + pass_point) / 2
            poor_steps = 0

        # replace one end
        result = run(offset)
        side = bool(result.passed)
        if side:
            pass_point, pass_trial, pass_weight = offset, result, 1.0
        else:
            fail_point, fail_trial, fail_weight = offset, result, 1.0

        # Illinois halving
        if both and side == last_side:
            if side:
                fail_weight /= 2
            else:
                pass_weight /= 2
        last_side = side

        if interpolated:
            poor_steps = poor_steps + 1 if pass_point - fail_point > width / 2 else 0

    return _answer(fail_point, pass_point, doublings, trials)


# INTERPOLATION

def _estimate(trials, fail_point, fail_trial, fail_weight, pass_point, pass_trial, pass_weight):
    passing = sorted((offset, result.excess) for offset, result in trials
                     if result.passed and result.excess is not None)
    if fail_trial.excess is not None:
        if pass_trial.excess is not None:
            return _zero(fail_point, fail_weight * fail_trial.excess, pass_point, pass_weight * pass_trial.excess)
        if passing:
            return _zero(fail_point, fail_trial.excess, *passing[0])
        return None
    if len(passing) >= 2:
        return _zero(*passing[0], *passing[1])
    return None


def _zero(first_point, first_excess, second_point, second_excess):
    if first_excess == second_excess:
        return None
    estimate = second_point - second_excess * (second_point - first_point) / (second_excess - first_excess)
    return estimate if math.isfinite(estimate) else None


# REPORTING

def _answer(fail_point, pass_point, doublings, trials):
    found = dict(trials)
    slope = None
    if fail_point is not None and found[fail_point].excess is not None and found[pass_point].excess is not None:
        slope = (found[pass_point].excess - found[fail_point].excess) / (pass_point - fail_point)
        slope = slope if math.isfinite(slope) and slope < 0 else None
    return Answer(value=pass_point, runs=len(trials), doublings=doublings, bracket=(fail_point, pass_point),
                  trials=tuple(trials), slope=slope)


def _listing(trials):
    lines = []
    for offset, result in trials:
        verdict = "pass" if result.passed else "fail"
        excess = "no output edge" if result.excess is None else f"excess {result.excess:+.3f} ps"
        lines.append(f"\n  {offset:9.3f} ps  {verdict}  {excess}")
    return "".join(lines)


def _finite(value):
    return isinstance(value, numbers.Real) and not isinstance(value, bool) and math.isfinite(value)


def _number(name, value, positive=False):
    if not _finite(value) or (positive and value <= 0):
        kind = "a positive finite number" if positive else "a finite number"
        raise ValueError(f"{name} {value!r} is not {kind}")
    return float(value)
