import math
from dataclasses import replace

import pytest

from figard import cells, characterise, constraints, corners, kit
from figard.constraints import Point, judge, judge_held, predict, reference, search_point, verdict
from figard.measure import MeasureError, SettleError
from figard.measure.delay import STRETCHES, Setup, ramp_ps
from figard.measure.sequential import StartError, pulse_floor
from figard.search import TOLERANCE_PS, SearchError, Trial, least_passing
from figard.spice.session import SpiceError


def _values(captured, delay, transition=3.5):
    return {"captured": captured, "delay": delay, "transition": transition}


# JUDGE

@pytest.mark.parametrize("values, target, expected", [
    (_values(True, 9.0), 10.5, Trial(True, -1.5)),
    (_values(True, 12.5), 10.5, Trial(False, 2.0)),
    (_values(False, 8.0), 10.5, Trial(False, -2.5)),
    (_values(True, None, None), 10.5, Trial(False, None)),
    (_values(False, None, None), 10.5, Trial(False, None)),
])
def test_judge(values, target, expected):
    trial = judge(values, target)
    assert trial.passed is expected.passed
    assert trial.excess == (None if expected.excess is None else pytest.approx(expected.excess, abs=1e-12))


@pytest.mark.parametrize("target, passed", [(10.001, True), (10.0, True), (9.999, False)])
def test_judge_at_the_target(target, passed):
    trial = judge(_values(True, 10.0), target)
    assert trial.passed is passed
    assert trial.excess == pytest.approx(10.0 - target, abs=1e-12)


@pytest.mark.parametrize("values", [
    [True, 10.0, 3.5],
    None,
    {"captured": True, "delay": 10.0},
    {**_values(True, 10.0), "energy": 1.0},
    _values(1, 10.0),
    _values(None, 10.0),
    _values(True, "10.0"),
    _values(True, math.nan),
    _values(True, math.inf),
    _values(True, True),
])
def test_garbled_values_raise(values):
    with pytest.raises(MeasureError, match="garbled trial values"):
        judge(values, 10.0)


# PREDICTION

def test_first_point_has_no_prediction():
    assert predict({}, 0, 0) == (None, None)


@pytest.mark.parametrize("answers, i, j", [({(0, 0): 5.0}, 0, 1), ({(0, 0): 5.0}, 1, 0)])
def test_one_neighbour_is_repeated(answers, i, j):
    assert predict(answers, i, j) == (5.0, None)


@pytest.mark.parametrize("answers, i, j, expected", [
    ({(0, 0): 5.0, (0, 1): 7.5}, 0, 2, (10.0, 2.5)),
    ({(0, 0): 7.5, (0, 1): 5.0}, 0, 2, (2.5, 2.5)),
    ({(0, 0): 5.0, (1, 0): 6.0}, 2, 0, (7.0, 1.0)),
])
def test_two_neighbours_extrapolate(answers, i, j, expected):
    guess, change = predict(answers, i, j)
    assert (guess, change) == pytest.approx(expected, abs=1e-12)


# a plane through the three corners, changing 1 ps down the rows and 3 ps along them, and the mirror case
@pytest.mark.parametrize("left, above, expected", [
    (11.0, 13.0, (14.0, 3.0)),
    (13.0, 11.0, (14.0, 3.0)),
    (11.0, 6.0, (7.0, 4.0)),
    (6.0, 11.0, (7.0, 4.0)),
])
def test_plane_from_three_neighbours(left, above, expected):
    answers = {(0, 0): 10.0, (0, 1): above, (1, 0): left}
    assert predict(answers, 1, 1) == pytest.approx(expected, abs=1e-12)


# slews that double, as in the kit's grid, double the change extrapolated along a row or a column
@pytest.mark.parametrize("answers, i, j, expected", [
    ({(0, 0): 5.0, (0, 1): 7.5}, 0, 2, (12.5, 5.0)),
    ({(0, 0): 7.5, (0, 1): 5.0}, 0, 2, (0.0, 5.0)),
    ({(0, 0): 5.0, (1, 0): 6.0}, 2, 0, (8.0, 2.0)),
])
def test_extrapolation_follows_the_index_values(answers, i, j, expected):
    slews = (5.0, 10.0, 20.0)
    assert predict(answers, i, j, slews, slews) == pytest.approx(expected, abs=1e-12)


def test_plane_inside_a_larger_grid():
    answers = {(i, j): 2.0 * i - 0.5 * j + 1.0 for i in range(3) for j in range(4) if (i, j) != (2, 3)}
    assert predict(answers, 2, 3) == pytest.approx((3.5, 2.0), abs=1e-12)


# REFERENCE

def _recording(answers):
    calls = []

    def execute(run):
        calls.append(run)
        return answers[run]
    return execute, calls


def test_reference_settles_at_the_first_stretch():
    execute, calls = _recording({1: _values(True, 12.0, 4.0)})
    assert reference(execute, lambda stretch: stretch, "nokit cell") == (12.0, 4.0)
    assert calls == [1]


def test_reference_stretches_until_it_settles():
    answers = {1: _values(False, None, None), 2: _values(True, 12.0, None), 4: _values(True, 13.5, 4.5)}
    execute, calls = _recording(answers)
    assert reference(execute, lambda stretch: stretch, "nokit cell") == (13.5, 4.5)
    assert calls == [1, 2, 4] == list(STRETCHES)


def test_reference_that_never_settles():
    execute, calls = _recording({stretch: _values(True, None, None) for stretch in STRETCHES})
    with pytest.raises(SettleError, match="nokit cell: the reference capture did not settle"):
        reference(execute, lambda stretch: stretch, "nokit cell")
    assert calls == list(STRETCHES)


# SEARCH

def _pushout(offset):
    """Clock-to-output of 9 ps long after the data, growing 0.5 ps for each ps closer; no capture below 15 ps."""
    if offset < 15.0:
        return _values(False, None, None)
    return _values(True, 9.0 + 0.5 * max(25.4 - offset, 0.0), 3.0)


def test_search_point_converges():
    offsets = []

    def execute(offset):
        offsets.append(offset)
        return _pushout(offset)

    point = search_point(execute, lambda offset: offset, 10.0, 30.0, 2.0, "nokit cell")
    assert isinstance(point, Point)
    assert 23.4 <= point.value <= 23.4 + TOLERANCE_PS
    assert point.runs == len(offsets)
    assert min(offsets) < 23.4


@pytest.mark.parametrize("error", [StartError("v(qn) is 0.4100 V"), MeasureError("v(qn) is 0.4100 V")])
def test_search_point_names_the_trial_that_failed(error):
    def execute(run):
        raise error

    with pytest.raises(type(error), match=r"^nokit cell, trial at 30\.000 ps: v\(qn\) is 0\.4100 V$") as caught:
        search_point(execute, lambda offset: offset, 10.0, 30.0, 2.0, "nokit cell")
    assert type(caught.value) is type(error)


def test_search_point_names_garbled_values():
    with pytest.raises(MeasureError, match=r"nokit cell, trial at 30\.000 ps: garbled trial values"):
        search_point(lambda run: {"captured": True}, lambda offset: offset, 10.0, 30.0, 2.0, "nokit cell")


# PULSE FLOOR

def _setup(thresholds):
    return Setup(model="m", netlist_folder="n", thresholds=thresholds, temperature=25.0)


# A pulse between 50 % crossings whose ramps take slew / (upper - lower) from rail to rail turns at
# 0.5 + width / (2 ramp) of the swing. With 10 % and 90 % it reaches 90 % at a width of 0.8 ramp, the slew.
@pytest.mark.parametrize("high", [True, False])
def test_pulse_floor_on_kit_thresholds(high):
    setup = _setup(characterise.thresholds(kit.read_header()))
    assert pulse_floor(setup, 40.0, high) == pytest.approx(40.0, abs=1e-9)
    assert pulse_floor(setup, 12.0, high) == pytest.approx(12.0, abs=1e-9)


# With 20 % and 80 % a 40 ps slew ramps over 40 / 0.6 = 66.7 ps, so a peak of 80 % needs
# 0.5 + width / 133.3 = 0.8, a width of 40 ps. A ramp of slew / 0.8 would give 30 ps instead.
def test_pulse_floor_on_other_thresholds():
    thresholds = {"input_rise": 0.5, "input_fall": 0.5, "output_rise": 0.5, "output_fall": 0.5,
                  "slew_lower_rise": 0.2, "slew_lower_fall": 0.2, "slew_upper_rise": 0.8, "slew_upper_fall": 0.8}
    setup = _setup(thresholds)
    assert ramp_ps(setup, 40.0) == pytest.approx(40.0 / 0.6, abs=1e-9)
    assert pulse_floor(setup, 40.0, True) == pytest.approx(40.0, abs=1e-9)


def test_ramp_needs_equal_rising_and_falling_thresholds():
    thresholds = dict(characterise.thresholds(kit.read_header()), slew_upper_fall=0.8)
    with pytest.raises(ValueError, match="ramp both edges alike"):
        ramp_ps(_setup(thresholds), 40.0)


# PULSE-WIDTH TABLE

def _one_history(monkeypatch):
    """The flop as if it listed its first history alone, so that a job varies the data value only."""
    original = cells.load
    monkeypatch.setattr(constraints.cells, "load", lambda name: replace(original(name), histories=("same",)))


def _pulse_job(monkeypatch, curve, extra=lambda slew: -1.0):
    """pulse_job over three slews with fake searches: data 0 needs curve(slew), data 1 that plus extra(slew)."""
    calls, checks = [], []

    def width(slew, data_value):
        return curve(slew) + extra(slew) * data_value

    def fake_point(setup, description, constraint, corner, table_name, slew, data_value, load, guess, change,
                   plan=None, slope=None, history=None):
        calls.append((slew, data_value))
        return Point(width(slew, data_value), 3, 50.0)

    def fake_passes(setup, description, constraint, corner, table_name, slew, data_value, load, trial_width,
                    history=None):
        checks.append((slew, data_value))
        return width(slew, data_value) <= trial_width

    monkeypatch.setattr(constraints, "pulse_point", fake_point)
    monkeypatch.setattr(constraints, "pulse_passes", fake_passes)
    _one_history(monkeypatch)
    found = constraints.pulse_job(None, "DFFHQNx1", 2, corners.parse("tt_0p70v_fresh"), "rise_constraint",
                                  (10.0, 20.0, 40.0), 0.72)
    return constraints.pulse_table(found), found.runs, calls, checks


@pytest.mark.parametrize("bend", [0.79, -0.79])
def test_a_midpoint_within_the_limit_adds_no_point(monkeypatch, bend):
    table, runs, calls, _ = _pulse_job(monkeypatch, lambda slew: 30.0 + slew + (bend if slew in (15.0, 30.0) else 0.0))
    assert table.index_1 == (10.0, 20.0, 40.0)
    assert sorted(slew for slew, _ in calls) == [10.0, 15.0, 20.0, 30.0, 40.0]
    assert runs == [3 + 1] * 5


@pytest.mark.parametrize("bend", [0.81, -0.81])
def test_a_midpoint_past_the_limit_is_added(monkeypatch, bend):
    table, _, _, _ = _pulse_job(monkeypatch, lambda slew: 30.0 + slew + (bend if slew == 30.0 else 0.0))
    assert table.index_1 == (10.0, 20.0, 30.0, 40.0)
    assert table.values[2][0] == pytest.approx(60.0 + bend)


# a 5 ps step between 27.5 and 30 ps is chased for the three passes allowed, each midpoint searched once
def test_refinement_stops_after_its_passes(monkeypatch):
    table, _, calls, _ = _pulse_job(monkeypatch, lambda slew: 30.0 + (5.0 if slew > 29.0 else 0.0) + slew)
    assert table.index_1 == (10.0, 20.0, 25.0, 27.5, 30.0, 40.0)
    assert [row[0] for row in table.values] == pytest.approx([40.0, 50.0, 55.0, 57.5, 65.0, 75.0])
    assert len(calls) == len(set(calls))


# after the first slew only the wider data value is searched, and the other is tried once at its answer
@pytest.mark.parametrize("extra", [-1.0, 1.0])
def test_only_the_wider_data_value_is_searched(monkeypatch, extra):
    table, _, calls, checks = _pulse_job(monkeypatch, lambda slew: 30.0 + slew, lambda slew: extra)
    wider = 1 if extra > 0 else 0
    assert [row[0] for row in table.values] == pytest.approx([40.0 + max(extra, 0.0), 50.0 + max(extra, 0.0),
                                                              70.0 + max(extra, 0.0)])
    assert [value for slew, value in calls if slew > 10.0] == [wider] * len([c for c in calls if c[0] > 10.0])
    assert all(value == 1 - wider for slew, value in checks if slew > 10.0)


def test_a_failing_check_searches_the_other_value_and_keeps_the_larger(monkeypatch):
    # data 1 needs 2 ps more than data 0 from 20 ps on, so 20 ps searches both and 40 ps starts with data 1
    table, _, calls, _ = _pulse_job(monkeypatch, lambda slew: 30.0 + slew, lambda slew: 2.0 if slew >= 20.0 else -1.0)
    written = dict(zip(table.index_1, (row[0] for row in table.values)))
    assert [written[slew] for slew in (10.0, 20.0, 40.0)] == pytest.approx([40.0, 52.0, 72.0])
    assert (20.0, 0) in calls and (20.0, 1) in calls
    assert (40.0, 1) in calls and (40.0, 0) not in calls


# The low pulse of DFFLQNx2 at tt_0p50v_both44 and 160 ps passed between 200 and 240 ps where the slews before it
# pointed at 166 ps with a change of under 5 ps, so an extrapolated pulse search steps by at least 2 % of its slew.
@pytest.mark.parametrize("slew, change, step", [(160.0, 4.0, 3.2), (160.0, 40.0, 4.0), (10.0, 1.0, 0.5)])
def test_first_step_of_an_extrapolated_pulse(monkeypatch, slew, change, step):
    seen = []
    monkeypatch.setattr(constraints, "_pulse_trials", lambda *arguments: ("here", None, (250.0, 60.0), None))
    monkeypatch.setattr(constraints, "search_point", lambda execute, make, target, guess, first, where, floor=None,
                        slope=None, judged=None: seen.append(first) or Point(guess, 1))
    setup = _setup(characterise.thresholds(kit.read_header()))
    description = cells.load("DFFLQNx2")
    pulse = next(c for c in description.constraints if c.timing_type == "min_pulse_width")
    constraints.pulse_point(setup, description, pulse, None, "fall_constraint", slew, 0, 1.44, guess=166.0,
                            change=change)
    assert seen == [pytest.approx(step)]


# PREDICTION ACROSS CORNERS

def _found(name, answers, settled=None):
    return constraints.Found(corners.parse(name), dict(answers), dict(settled or {}))


def _plan(corner_name, earlier, point=(0, 0), settled=50.0, neighbours=()):
    prediction = constraints.Prediction(corners.parse(corner_name), earlier)
    return prediction, prediction.plan(point, neighbours)(settled)


def test_no_earlier_search_predicts_nothing():
    prediction, guess = _plan("tt_0p50v_both20", [])
    assert not prediction
    assert guess == (None, None)


# the change between the two previous shifts sets the extrapolation and the first step, rising or falling
@pytest.mark.parametrize("fresh, ten, expected, step", [
    (10.0, 13.0, 16.0, 1.5),
    (13.0, 10.0, 7.0, 1.5),
    (10.0, 10.2, 10.4, 0.5),
])
def test_aged_point_extrapolates_in_the_shift(fresh, ten, expected, step):
    earlier = [_found("tt_0p50v_fresh", {(0, 0): fresh}), _found("tt_0p50v_both10", {(0, 0): ten})]
    _, (guess, first_step) = _plan("tt_0p50v_both20", earlier)
    assert guess == pytest.approx(expected)
    assert first_step == pytest.approx(step)


def test_the_two_highest_lower_shifts_are_used():
    earlier = [_found("tt_0p50v_both20", {(0, 0): 14.0}), _found("tt_0p50v_fresh", {(0, 0): 0.0}),
               _found("tt_0p50v_both10", {(0, 0): 12.0})]
    _, (guess, step) = _plan("tt_0p50v_both44", earlier)
    assert guess == pytest.approx(14.0 + 2.0 * 24 / 10)
    assert step == pytest.approx(1.0)


def test_a_failed_shift_leaves_the_others():
    earlier = [_found("tt_0p50v_fresh", {(0, 0): 10.0}), None, _found("tt_0p50v_both20", {(0, 0): 14.0})]
    _, (guess, _) = _plan("tt_0p50v_both44", earlier)
    assert guess == pytest.approx(14.0 + 4.0 * 24 / 20)


@pytest.mark.parametrize("other", ["tt_0p50v_nbti10", "tt_0p60v_both10", "tt_0p50v_both44", "tt_0p70v_fresh"])
def test_other_modes_supplies_and_higher_shifts_are_not_used(other):
    earlier = [_found("tt_0p50v_fresh", {(0, 0): 10.0}), _found(other, {(0, 0): 30.0})]
    _, (guess, step) = _plan("tt_0p50v_both20", earlier)
    assert guess == pytest.approx(10.0)  # fresh alone
    assert step == constraints.SMALLEST_STEP_PS


def test_first_shift_adds_the_increase_found_beside_it():
    earlier = [_found("tt_0p50v_fresh", {(0, 0): 10.0, (0, 1): 12.0, (1, 0): 20.0})]
    prediction = constraints.Prediction(corners.parse("tt_0p50v_both10"), earlier)
    assert prediction.plan((0, 0), ())(50.0) == (10.0, constraints.SMALLEST_STEP_PS)
    prediction.found((0, 0), 13.0)
    guess, step = prediction.plan((0, 1), ((0, 0), (-1, 1)))(50.0)
    assert guess == pytest.approx(15.0)
    assert step == pytest.approx(1.5)


def test_the_residual_of_the_left_neighbour_comes_before_the_upper():
    earlier = [_found("tt_0p50v_fresh", {(0, 0): 10.0, (0, 1): 10.0, (1, 0): 10.0, (1, 1): 10.0})]
    prediction = constraints.Prediction(corners.parse("tt_0p50v_both10"), earlier)
    for point, value in (((0, 0), 11.0), ((0, 1), 12.0), ((1, 0), 14.0)):
        prediction.plan(point, ())(50.0)
        prediction.found(point, value)
    assert prediction.plan((1, 1), ((1, 0), (0, 1)))(50.0)[0] == pytest.approx(14.0)
    assert prediction.plan((1, 1), ((0, 1), (1, 0)))(50.0)[0] == pytest.approx(12.0)


def test_fresh_supply_scales_by_the_settled_delay():
    earlier = [_found("tt_0p70v_fresh", {(0, 0): 10.0, (0, 1): 8.0}, {(0, 0): 50.0, (0, 1): 40.0})]
    prediction = constraints.Prediction(corners.parse("tt_0p50v_fresh"), earlier)
    guess, step = prediction.plan((0, 0), ())(100.0)
    assert (guess, step) == (pytest.approx(20.0), pytest.approx(1.0))
    prediction.found((0, 0), 23.0)
    guess, step = prediction.plan((0, 1), ((0, 0),))(100.0)
    assert guess == pytest.approx(8.0 * 100.0 / 40.0 + 3.0)
    assert step == pytest.approx(1.5)


def test_fresh_corner_does_not_predict_from_itself_or_an_aged_one():
    earlier = [_found("tt_0p50v_fresh", {(0, 0): 10.0}, {(0, 0): 50.0}),
               _found("tt_0p70v_both44", {(0, 0): 10.0}, {(0, 0): 50.0})]
    assert not constraints.Prediction(corners.parse("tt_0p50v_fresh"), earlier)


def test_a_point_the_earlier_search_lacks_is_not_predicted():
    earlier = [_found("tt_0p50v_fresh", {(0, 1): 10.0}), _found("tt_0p50v_both10", {(0, 1): 11.0})]
    assert _plan("tt_0p50v_both20", earlier)[1] == (None, None)


def test_pulse_widths_are_interpolated_between_slews():
    earlier = [_found("tt_0p50v_fresh", {10.0: 40.0, 20.0: 50.0, 40.0: 90.0}),
               _found("tt_0p50v_both10", {10.0: 44.0, 30.0: 80.0, 40.0: 100.0})]
    # at 25 ps: fresh 60, 10 mV 71
    _, (guess, step) = _plan("tt_0p50v_both20", earlier, point=25.0)
    assert guess == pytest.approx(82.0)
    assert step == pytest.approx(5.5)
    # off the range of the earlier tables
    assert _plan("tt_0p50v_both20", earlier, point=50.0)[1] == (None, None)
    assert _plan("tt_0p50v_both20", earlier, point=5.0)[1] == (None, None)


@pytest.mark.parametrize("earlier", [
    [_found("tt_0p50v_fresh", {(0, 0): float("nan")})],
    [_found("tt_0p50v_fresh", {(0, 0): "10"})],
    [_found("tt_0p50v_fresh", {(0, 0): 10.0}, {(0, 0): None})],
    [{(0, 0): 10.0}],
], ids=["nan", "text", "settled_none", "not_a_search"])
def test_a_garbled_earlier_search_fails(earlier):
    with pytest.raises(ValueError):
        constraints.Prediction(corners.parse("tt_0p50v_both10"), earlier)


# TABLE SLICES

def test_slices_cover_every_row_once():
    assert constraints.slices(7) == [(0, 1, 2, 3), (4, 5, 6)]
    assert constraints.slices(4) == [(0, 1, 2, 3)]
    assert constraints.slices(5) == [(0, 1, 2, 3), (4,)]


def test_table_of_slices_and_a_missing_point():
    first = _found("tt_0p70v_fresh", {(0, 0): 1.0, (0, 1): 2.0})
    second = _found("tt_0p70v_fresh", {(1, 0): 3.0, (1, 1): 4.0})
    table = constraints.table_of((5.0, 10.0), (5.0, 10.0), [second, first])
    assert table.values == ((1.0, 2.0), (3.0, 4.0)) or [list(row) for row in table.values] == [[1.0, 2.0], [3.0, 4.0]]
    with pytest.raises(ValueError, match="no answer at 2 points"):
        constraints.table_of((5.0, 10.0), (5.0, 10.0), [first])
    with pytest.raises(ValueError, match="two answers at 2 points"):
        constraints.table_of((5.0, 10.0), (5.0, 10.0), [first, second, first])


def test_setup_hold_job_searches_its_rows_with_the_earlier_answers(monkeypatch):
    calls = []

    def fake_point(setup, description, constraint, corner, table_name, data_slew, clock_slew, load, guess=None,
                   change=None, full=False, plan=None, slope=None, history=None):
        planned = plan(60.0) if plan else (None, None)
        calls.append((data_slew, clock_slew, planned))
        return Point(10.0 + data_slew + clock_slew / 100, 3, 60.0)

    monkeypatch.setattr(constraints, "setup_hold_point", fake_point)
    _one_history(monkeypatch)
    slews = (5.0, 10.0, 20.0)
    fresh = _found("tt_0p50v_fresh", {(i, j): 1.0 for i in range(3) for j in range(3)})
    found = constraints.setup_hold_job(None, "DFFHQNx1", 0, corners.parse("tt_0p50v_both10"), "rise_constraint",
                                       slews, slews, 0.72, (1, 2), [fresh])
    assert sorted(found.answers) == [(i, j) for i in (1, 2) for j in range(3)]
    assert [call[:2] for call in calls] == [(a, b) for a in (10.0, 20.0) for b in slews]
    assert all(call[2][0] is not None for call in calls)
    assert found.runs == [3] * 6 and set(found.settled.values()) == {60.0}


def test_slope_comes_from_the_nearest_earlier_corner_then_the_neighbour():
    fresh = _found("tt_0p50v_fresh", {(0, 0): 10.0})
    fresh.slopes = {(0, 0): -1.0}
    ten = _found("tt_0p50v_both10", {(0, 0): 11.0})
    ten.slopes = {(0, 0): -2.0}
    for earlier in ([fresh, ten], [ten, fresh]):
        prediction = constraints.Prediction(corners.parse("tt_0p50v_both20"), earlier)
        assert prediction.slope((0, 0), {(0, -1): -3.0}, ((0, -1),)) == -2.0
    prediction = constraints.Prediction(corners.parse("tt_0p50v_both20"), [fresh, ten])
    assert prediction.slope((0, 1), {(0, 0): -3.0}, ((0, 0), (-1, 1))) == -3.0
    assert prediction.slope((0, 1), {}, ((0, 0), (-1, 1))) is None


def test_fresh_supply_keeps_the_plane_of_its_neighbours_and_adds_the_other_supplys_bend():
    # at 0.70 V the table is a plane plus a bend of 2 ps at (1, 1); at 0.50 V another plane and twice the bend
    slews = (1.0, 2.0)
    nominal = _found("tt_0p70v_fresh", {(0, 0): 1.0, (0, 1): 2.0, (1, 0): 3.0, (1, 1): 4.0 + 2.0},
                     {point: 50.0 for point in ((0, 0), (0, 1), (1, 0), (1, 1))})
    prediction = constraints.Prediction(corners.parse("tt_0p50v_fresh"), [nominal])
    here = {(0, 0): 10.0, (0, 1): 15.0, (1, 0): 12.0}
    guess, _ = prediction.plan((1, 1), ((1, 0), (0, 1)), here, (slews, slews))(100.0)
    assert guess == pytest.approx(17.0 + 2.0 * 2.0)


@pytest.mark.parametrize("residual, step", [(0.3, 0.5), (-1.2, 1.2), (0.6, 0.6)])
def test_an_aged_step_follows_the_neighbours_miss(residual, step):
    earlier = [_found("tt_0p50v_fresh", {(0, 0): 10.0, (0, 1): 10.0}),
               _found("tt_0p50v_both10", {(0, 0): 14.0, (0, 1): 14.0})]
    prediction = constraints.Prediction(corners.parse("tt_0p50v_both20"), earlier)
    assert prediction.plan((0, 0), ())(50.0) == (pytest.approx(18.0), pytest.approx(2.0))
    prediction.found((0, 0), 18.0 + residual)
    guess, first_step = prediction.plan((0, 1), ((0, 0),))(50.0)
    assert guess == pytest.approx(18.0 + residual)
    assert first_step == pytest.approx(step)


@pytest.mark.parametrize("earlier_worse", [0, 1])
def test_pulse_search_starts_with_the_data_value_that_was_worse_before(monkeypatch, earlier_worse):
    calls = []

    def fake_point(setup, description, constraint, corner, table_name, slew, data_value, load, guess, change,
                   plan=None, slope=None, history=None):
        calls.append((slew, data_value))
        return Point(30.0 + slew, 3, 50.0)

    monkeypatch.setattr(constraints, "pulse_point", fake_point)
    monkeypatch.setattr(constraints, "pulse_passes", lambda *arguments: True)
    _one_history(monkeypatch)
    earlier = _found("tt_0p50v_fresh", {10.0: 40.0, 20.0: 50.0})
    earlier.worse = {10.0: earlier_worse, 20.0: 1 - earlier_worse}
    found = constraints.pulse_job(None, "DFFHQNx1", 2, corners.parse("tt_0p50v_both10"), "rise_constraint",
                                  (10.0, 20.0), 0.72, [earlier])
    assert calls[:2] == [(10.0, earlier_worse), (20.0, 1 - earlier_worse)]
    assert found.worse[10.0] == earlier_worse and found.worse[20.0] == 1 - earlier_worse


@pytest.mark.parametrize("worse", [{10.0: 2}, {10.0: 0.0}, {10.0: True}, {10.0: "1"}])
def test_a_garbled_earlier_data_value_fails(worse):
    earlier = _found("tt_0p50v_fresh", {10.0: 40.0})
    earlier.worse = worse
    with pytest.raises(ValueError, match="data value"):
        constraints.Prediction(corners.parse("tt_0p50v_both10"), [earlier])


# LATCH CRITERIA
# A latch setup is judged on its data-to-output delay against the same 10 % pushout, a latch hold on the held
# level alone.

@pytest.mark.parametrize("delay, passed", [(44.0, True), (44.01, False)])
def test_latch_setup_pushout_just_inside_and_just_past(delay, passed):
    description = cells.load("DHLx1")
    setup = next(c for c in description.constraints if c.timing_type == "setup_falling")
    assert verdict(description, setup, "rise_constraint")(_values(True, delay), 1.1 * 40.0).passed is passed


def test_latch_setup_that_holds_the_wrong_value():
    description = cells.load("DHLx1")
    setup = next(c for c in description.constraints if c.timing_type == "setup_falling")
    assert verdict(description, setup, "rise_constraint")({"captured": False, "delay": None, "transition": None}, 44.0).passed is False


@pytest.mark.parametrize("captured", [True, False])
def test_latch_hold_is_judged_on_the_held_level(captured):
    description = cells.load("DHLx1")
    hold = next(c for c in description.constraints if c.timing_type == "hold_falling")
    trial = verdict(description, hold, "rise_constraint")({"captured": captured, "delay": None, "transition": None}, 44.0)
    assert (trial.passed, trial.excess) == (captured, None)


def test_flop_hold_keeps_the_pushout():
    description = cells.load("DFFLQNx2")
    hold = next(c for c in description.constraints if c.timing_type == "hold_falling")
    assert verdict(description, hold, "rise_constraint") is judge


@pytest.mark.parametrize("values", [
    {"captured": True, "delay": 12.0, "transition": None},
    {"captured": 1, "delay": None, "transition": None},
    {"captured": True, "delay": None},
    None,
])
def test_garbled_held_values_raise(values):
    with pytest.raises(MeasureError, match="garbled"):
        judge_held(values)


# A TRIAL THAT NGSPICE STOPS
# ngspice stopped one ICGx2 trial on "Timestep too small" 4e-25 s before its stop time; such a trial runs once more
# 1 fs later, and any other error, or a second stop, fails.

STOP = 'ngspice failed during \'tran 1p 160.64p 0 2p\': doAnalyses: TRAN:  Timestep too small; time = 1.6064e-10'


def _stopping(stops, other=None):
    asked = []

    def execute(offset):
        asked.append(offset)
        if other is not None:
            raise other
        if len(asked) <= stops:
            raise SpiceError(STOP)
        return {"offset": offset}
    return execute, asked


def test_a_stopped_trial_runs_once_more_a_femtosecond_later():
    execute, asked = _stopping(1)
    assert constraints.run_trial(execute, lambda offset: offset, 12.0) == {"offset": pytest.approx(12.001)}
    assert asked == [12.0, pytest.approx(12.001)]


def test_a_trial_stopped_twice_fails():
    execute, asked = _stopping(2)
    with pytest.raises(SpiceError, match="trial at 12.000 ps and 1 fs later: .*Timestep too small"):
        constraints.run_trial(execute, lambda offset: offset, 12.0)
    assert len(asked) == 2


def test_another_ngspice_error_is_not_run_again():
    execute, asked = _stopping(0, SpiceError("ngspice failed during 'tran': singular matrix"))
    with pytest.raises(SpiceError, match="singular matrix"):
        constraints.run_trial(execute, lambda offset: offset, 12.0)
    assert asked == [12.0]


# SINGLE EARLIER SHIFT
# Where one earlier shift of the supply is built, its answer is scaled by the ratio of the settled clock-to-output
# here to that there, and the first step is a tenth of the predicted change, at least 0.5 ps.

@pytest.mark.parametrize("value, here, expected, step", [
    (40.0, 75.0, 60.0, 2.0),
    (10.0, 75.0, 15.0, 0.5),
    (-0.60, 52.0, -0.624, 0.5),
    (40.0, 45.0, 36.0, 0.5),
])
def test_a_single_earlier_shift_scales_by_the_settled_delay(value, here, expected, step):
    earlier = [_found("tt_0p50v_fresh", {(0, 0): value}, {(0, 0): 50.0})]
    _, (guess, first_step) = _plan("tt_0p50v_both44", earlier, settled=here)
    assert guess == pytest.approx(expected)
    assert first_step == pytest.approx(step)


def test_a_single_shift_without_a_settled_delay_is_taken_as_it_is():
    earlier = [_found("tt_0p50v_fresh", {(0, 0): 40.0})]
    assert _plan("tt_0p50v_both44", earlier, settled=75.0)[1] == (40.0, constraints.SMALLEST_STEP_PS)


# a pulse width on its floor (the slew), or within 1e-6 ps of it, stays there; one just past that is scaled
@pytest.mark.parametrize("value, expected", [(20.0, 20.0), (20.0000009, 20.0), (20.0000011, 30.0000017),
                                             (20.1, 30.15)])
def test_a_pulse_width_on_its_floor_is_predicted_on_the_floor(value, expected):
    earlier = [_found("tt_0p50v_fresh", {20.0: value}, {20.0: 50.0})]
    prediction = constraints.Prediction(corners.parse("tt_0p50v_both44"), earlier)
    guess, _ = prediction.plan(20.0, ())(75.0, 20.0)
    assert guess == pytest.approx(expected)


def test_a_fresh_supply_on_its_floor_is_predicted_on_the_floor():
    earlier = [_found("tt_0p70v_fresh", {20.0: 20.0}, {20.0: 50.0})]
    prediction = constraints.Prediction(corners.parse("tt_0p50v_fresh"), earlier)
    assert prediction.plan(20.0, ())(100.0, 20.0) == (20.0, constraints.SMALLEST_STEP_PS)


def _closes(guess, step, answer, floor=None):
    found = least_passing(lambda offset: Trial(offset >= answer, None), guess, step, floor=floor)
    assert answer <= found.value <= answer + TOLERANCE_PS
    return found


# DFFHQNx1's high pulse at CLK slew 5 ps and tt_0p50v_both44 is 127.14 ps against 81.86 ps at tt_0p50v_fresh; a
# search from 45 ps below the answer with a 0.5 ps first step runs out of doublings, one with a tenth of the
# predicted change closes.
def test_a_search_45_ps_below_the_answer_closes_with_a_tenth_of_the_predicted_change():
    earlier = [_found("tt_0p50v_fresh", {5.0: 81.86}, {5.0: 62.0})]
    prediction = constraints.Prediction(corners.parse("tt_0p50v_both44"), earlier)
    guess, step = prediction.plan(5.0, ())(90.0, 5.0)
    assert step == pytest.approx(0.1 * (81.86 * 90.0 / 62.0 - 81.86))
    _closes(guess, step, 127.14, floor=5.0)
    _closes(127.14 - 45.0, step, 127.14, floor=5.0)
    with pytest.raises(SearchError, match="no bracket"):
        least_passing(lambda offset: Trial(offset >= 127.14, None), 127.14 - 45.0, constraints.SMALLEST_STEP_PS)


# DFFHQNx1's hold fall at 80 / 5 ps and tt_0p50v_pbti10: fresh -0.60 ps, answer +1.16 ps
def test_a_hold_near_zero_brackets_from_its_fresh_answer():
    earlier = [_found("tt_0p50v_fresh", {(0, 0): -0.60}, {(0, 0): 50.0})]
    guess, step = _plan("tt_0p50v_pbti10", earlier, settled=52.0)[1]
    assert step == constraints.SMALLEST_STEP_PS
    _closes(guess, step, 1.16)
    _closes(-0.60, step, 1.16)


# WORST HISTORY

def _worst(monkeypatch, answers, order, gaps=None, expected=None):
    """worst_setup_hold_point with fake searches: each history needs its answer, and passes a trial at or above."""
    searched, tried = [], []

    def fake_point(setup, description, constraint, corner, table_name, data_slew, clock_slew, load, guess=None,
                   change=None, full=False, plan=None, slope=None, history=None):
        searched.append((history, guess))
        return Point(answers[history], 4, 60.0 + len(searched), -1.0)

    def fake_passes(setup, description, constraint, corner, table_name, data_slew, clock_slew, load, offset,
                    history=None):
        tried.append((history, offset))
        return answers[history] <= offset

    monkeypatch.setattr(constraints, "setup_hold_point", fake_point)
    monkeypatch.setattr(constraints, "setup_hold_passes", fake_passes)
    found, worst, found_gaps = constraints.worst_setup_hold_point(None, None, None, None, "rise_constraint", 40.0,
                                                                  40.0, 0.72, order, gaps=gaps, expected=expected)
    assert found_gaps == {name: answers[name] - answers[order[0]] for name, _ in searched[1:]}
    return found, worst, searched, tried


def test_a_history_that_passes_at_the_first_answer_is_tried_once(monkeypatch):
    found, worst, searched, tried = _worst(monkeypatch, {"same": 12.0, "other": 11.0}, ("same", "other"))
    assert (found.value, found.runs, worst) == (12.0, 5, "same")
    assert searched == [("same", None)] and tried == [("other", 12.0)]


@pytest.mark.parametrize("order", [("same", "other"), ("other", "same")])
def test_the_larger_of_two_unequal_histories_is_kept_in_both_orders(monkeypatch, order):
    found, worst, searched, _ = _worst(monkeypatch, {"same": 12.0, "other": 18.5}, order)
    assert (found.value, worst) == (18.5, "other")
    if order[0] == "same":
        # the second search starts from the first answer, whose trial it finds in the cache
        assert searched == [("same", None), ("other", 12.0)] and found.runs == 4 + 1 + 3
    else:
        assert searched == [("other", None)] and found.runs == 5


def test_every_history_after_the_first_is_checked(monkeypatch):
    found, worst, _, tried = _worst(monkeypatch, {"same": 12.0, "other": 11.0, "settled": 13.0},
                                    ("same", "other", "settled"))
    assert (found.value, worst) == (13.0, "settled")
    assert tried == [("other", 12.0), ("settled", 12.0)]


def test_the_job_searches_first_the_history_that_was_worse_at_the_earlier_corner(monkeypatch):
    order = []

    def fake_worst(setup, description, constraint, corner, table_name, data_slew, clock_slew, load, histories,
                   guess=None, change=None, plan=None, slope=None, gaps=None):
        order.append(histories)
        return Point(10.0, 3, 60.0), histories[-1], {}

    monkeypatch.setattr(constraints, "worst_setup_hold_point", fake_worst)
    fresh = _found("tt_0p50v_fresh", {(0, 0): 1.0, (0, 1): 1.0}, {(0, 0): 60.0, (0, 1): 60.0})
    fresh.histories = {(0, 0): "other"}
    found = constraints.setup_hold_job(None, "DHLx1", 0, corners.parse("tt_0p50v_both10"), "rise_constraint",
                                       (5.0, 10.0), (5.0, 10.0), 0.72, (0,), [fresh])
    listed = cells.load("DHLx1").histories
    assert order[0][0] == "other"
    assert order[1][0] == order[0][-1]  # the worse of the point before
    assert set(order[0]) == set(listed)
    assert found.histories == {(0, 0): order[0][-1], (0, 1): order[1][-1]}


@pytest.mark.parametrize("histories", [{(0, 0): "older"}, {(0, 0): 1}])
def test_a_garbled_earlier_history_fails(histories):
    earlier = _found("tt_0p50v_fresh", {(0, 0): 40.0})
    earlier.histories = histories
    with pytest.raises(ValueError, match="history"):
        constraints.Prediction(corners.parse("tt_0p50v_both10"), [earlier])


# A history searched after another starts from the gap it showed at the point before, else from the table value
# that verify checks, where that lies above the first answer.
@pytest.mark.parametrize("gaps, expected, start", [({"other": 6.0}, None, 18.0), (None, 17.0, 17.0),
                                                   (None, 11.0, 12.0), ({"settled": 4.0}, None, 12.0)])
def test_a_later_search_starts_from_the_gap_or_the_expected_value(monkeypatch, gaps, expected, start):
    found, worst, searched, _ = _worst(monkeypatch, {"same": 12.0, "other": 18.5}, ("same", "other"), gaps,
                                       expected)
    assert searched == [("same", None), ("other", start)]
    assert found.runs == 4 + 1 + 4 - (1 if start == 12.0 else 0)


# A pulse-width job tries every data value and history once at the widest answer so far, and writes the widest.
def test_a_pulse_job_keeps_the_widest_history(monkeypatch):
    calls, checks = [], []
    extra = {"same": 0.0, "settled": 1.5, "other": -1.0}

    def fake_point(setup, description, constraint, corner, table_name, slew, data_value, load, guess, change,
                   plan=None, slope=None, history=None):
        calls.append((slew, data_value, history))
        return Point(30.0 + slew + extra[history], 3, 50.0)

    def fake_passes(setup, description, constraint, corner, table_name, slew, data_value, load, width, history=None):
        checks.append((slew, data_value, history))
        return 30.0 + slew + extra[history] <= width

    monkeypatch.setattr(constraints, "pulse_point", fake_point)
    monkeypatch.setattr(constraints, "pulse_passes", fake_passes)
    found = constraints.pulse_job(None, "ICGx2", 4, corners.parse("tt_0p70v_fresh"), "rise_constraint",
                                  (10.0, 20.0), 1.44)
    assert found.answers == {10.0: 41.5, 20.0: 51.5}
    assert calls == [(10.0, 1, "same"), (10.0, 1, "settled"), (20.0, 1, "settled"), (15.0, 1, "settled")]
    assert (10.0, 1, "other") in checks and found.histories == {10.0: "settled", 20.0: "settled", 15.0: "settled"}
