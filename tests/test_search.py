import math

import pytest

from figard import search
from figard.measure import RailError
from figard.search import TOLERANCE_PS, Answer, SearchError, Trial, cap, least_passing


# TRIAL MODELS

def linear(boundary, slope=1.0):
    return lambda offset: Trial(offset >= boundary, slope * (boundary - offset))


def hyperbolic(boundary, settle=2.0, edge_from=0.5, scale=20.0):
    """Pushout rising as a / (offset - m) towards a metastable point m, with no output edge just above m."""
    metastable = boundary - settle
    target = scale / settle

    def trial(offset):
        if offset < metastable + edge_from:
            return Trial(False, None)
        return Trial(offset >= boundary, scale / (offset - metastable) - target)
    return trial


def blind(boundary):
    return lambda offset: Trial(offset >= boundary, None)


def counted(trial):
    def wrapper(offset):
        wrapper.calls += 1
        return trial(offset)
    wrapper.calls = 0
    return wrapper


def assert_closed(answer, boundary, tolerance=TOLERANCE_PS):
    fail, passing = answer.bracket
    assert answer.value == passing
    assert boundary <= answer.value <= boundary + tolerance
    assert fail < boundary and passing - fail <= tolerance
    assert answer.runs == len(answer.trials) <= cap(answer.doublings)


# CONVERGENCE

@pytest.mark.parametrize("guess", [30.0, 15.0, 23.4])
def test_converges_from_either_side(guess):
    trial = counted(hyperbolic(23.4))
    answer = least_passing(trial, guess, 2.0)
    assert_closed(answer, 23.4)
    assert trial.calls == answer.runs


def test_no_capture_is_an_ordinary_observation():
    answer = least_passing(hyperbolic(12.7, edge_from=0.5), 30.0, 8.0)
    assert_closed(answer, 12.7)
    closing = answer.trials[answer.doublings + 2:]
    assert any(not result.passed and result.excess is None for _, result in closing)


@pytest.mark.parametrize("boundary, guess, step", [(-7.3, 0.0, 5.0), (-0.4, 3.0, 1.0)])
def test_negative_answers(boundary, guess, step):
    assert_closed(least_passing(hyperbolic(boundary), guess, step), boundary)
    assert_closed(least_passing(linear(boundary, 0.3), guess, step), boundary)


def test_secant_beats_bisection_on_a_smooth_curve():
    answer = least_passing(linear(13.37, 2.5), 0.0, 40.0)
    assert_closed(answer, 13.37)
    assert answer.runs - (answer.doublings + 2) <= 3
    assert answer.runs < least_passing(blind(13.37), 0.0, 40.0).runs


@pytest.mark.parametrize("excess", [
    lambda offset: math.exp((9.1 - offset) / 2) - 1,
    lambda offset: 1 - math.exp((offset - 9.1) / 2),
], ids=["fail end larger", "pass end larger"])
def test_unequal_ends(excess):
    answer = least_passing(lambda offset: Trial(offset >= 9.1, excess(offset)), 0.0, 16.0)
    assert_closed(answer, 9.1)


# RUN CAP

def test_search_on_exactly_the_cap_converges():
    answer = least_passing(blind(0.3), 0.0, 64.0, tolerance=0.25)
    assert answer.runs == cap(0) == 10
    assert answer.bracket == (0.25, 0.5)


def test_search_one_run_over_the_cap_fails(monkeypatch):
    with pytest.raises(SearchError, match=r"no convergence in 10 runs: bracket 0\.25 to 0\.50 ps"):
        least_passing(blind(0.3), 0.0, 64.0, tolerance=0.125)

    monkeypatch.setattr(search, "cap", lambda doublings: 2 * doublings + 9)
    with pytest.raises(SearchError, match=r"no convergence in 9 runs: bracket 0\.00 to 0\.50 ps"):
        least_passing(blind(0.3), 0.0, 64.0, tolerance=0.25)


@pytest.mark.parametrize("verdict", [True, False])
def test_no_bracket_within_six_doublings(verdict):
    trial = counted(lambda offset: Trial(verdict, None))
    with pytest.raises(SearchError, match=r"no bracket within 64\.00 ps"):
        least_passing(trial, 0.0, 1.0)
    assert trial.calls == 8


# FAULTS

@pytest.mark.parametrize("fault", [RuntimeError, RailError])
def test_trial_exception_propagates(fault):
    def trial(offset):
        if offset < 5:
            raise fault("simulator stopped")
        return Trial(True, -1.0)
    with pytest.raises(fault) as caught:
        least_passing(trial, 6.0, 2.0)
    assert type(caught.value) is fault


@pytest.mark.parametrize("output", [
    {"passed": True, "excess": 0.0},
    Trial(False, math.nan),
    Trial(True, math.inf),
], ids=["dict", "nan", "inf"])
def test_garbled_trial_output(output):
    with pytest.raises(SearchError, match="garbled"):
        least_passing(lambda offset: output, 0.0, 1.0)


@pytest.mark.parametrize("guess, step", [(0.0, 0.0), (0.0, -1.0), (0.0, math.nan), (0.0, math.inf),
                                         (math.nan, 1.0), (math.inf, 1.0)])
def test_bad_guess_or_step(guess, step):
    with pytest.raises(ValueError):
        least_passing(linear(1.0), guess, step)


# FLOOR

@pytest.mark.parametrize("guess, runs, doublings", [(5.0, 3, 1), (1.0, 1, 0)])
def test_floor_passing_returns_the_floor(guess, runs, doublings):
    answer = least_passing(linear(2.0), guess, 1.0, floor=3.5)
    assert answer == Answer(3.5, runs, doublings, (None, 3.5), answer.trials)
    assert min(offset for offset, _ in answer.trials) == 3.5


def test_floor_failing_converges_above_it():
    answer = least_passing(linear(4.2), 6.0, 1.5, floor=3.9)
    assert_closed(answer, 4.2)
    assert (3.9, Trial(False, linear(4.2)(3.9).excess)) in answer.trials
    assert min(offset for offset, _ in answer.trials) == 3.9


# FIRST STEP FROM A KNOWN SLOPE

@pytest.mark.parametrize("guess, expected", [
    (20.6, 20.6 - 0.6 - TOLERANCE_PS / 4),  # passed: the step goes down past the answer
    (19.3, 19.3 + 0.7 + TOLERANCE_PS / 4),  # failed: up past it
])
def test_slope_sets_the_first_step(guess, expected):
    answer = least_passing(linear(20.0, 1.5), guess, 0.5, slope=-1.5)
    assert answer.trials[1][0] == pytest.approx(expected)
    assert_closed(answer, 20.0)
    assert answer.runs <= 3


def test_a_reach_past_its_limit_takes_the_plain_step():
    step = 0.5
    far = 20.0 + search.REACH_STEPS * step + 0.1  # excess 1.5 ps a ps, reach just past four steps
    answer = least_passing(linear(20.0, 1.5), far, step, slope=-1.5)
    assert answer.trials[1][0] == pytest.approx(far - step)
    inside = 20.0 + search.REACH_STEPS * step - 0.1
    answer = least_passing(linear(20.0, 1.5), inside, step, slope=-1.5)
    assert answer.trials[1][0] == pytest.approx(20.0 - TOLERANCE_PS / 4)


def test_a_failed_trial_without_capture_takes_the_plain_step():
    # failed, yet the output came early: the excess points the wrong way
    trial = lambda offset: Trial(offset >= 20.0, -1.0)
    answer = least_passing(trial, 19.0, 0.5, slope=-1.5)
    assert answer.trials[1][0] == pytest.approx(19.5)


@pytest.mark.parametrize("slope", [0.0, 1.5, float("nan"), "steep", True])
def test_a_slope_that_is_not_negative_fails(slope):
    with pytest.raises(ValueError):
        least_passing(linear(20.0), 20.5, 0.5, slope=slope)


def test_answer_gives_the_slope_across_its_bracket():
    answer = least_passing(linear(20.0, 1.5), 25.0, 2.0)
    assert answer.slope == pytest.approx(-1.5)
    assert least_passing(blind(20.0), 25.0, 2.0).slope is None


# CLOSING NEAR ONE END

@pytest.mark.parametrize("boundary, end", [(20.05, "fail"), (20.95, "pass")])
def test_an_answer_near_one_end_is_tried_just_inside_the_tolerance(boundary, end):
    answer = least_passing(linear(boundary, 1.0), 21.0, 1.0)
    (fail, passing) = (20.0, 21.0)
    assert [offset for offset, _ in answer.trials[:2]] == [21.0, 20.0]
    third = answer.trials[2][0]
    if end == "fail":
        assert third == pytest.approx(fail + search.CLOSING_SHARE * TOLERANCE_PS)
    else:
        assert third == pytest.approx(passing - search.CLOSING_SHARE * TOLERANCE_PS)
    assert_closed(answer, boundary)
    assert answer.runs == 3
