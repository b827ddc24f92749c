import pytest

from sweeps import boundary, step


def _figures(values):
    return {offset: {"figure": figure} for offset, figure in values.items()}


# BOUNDARY AGAINST HAND CALCULATIONS
def test_boundary_interpolates_between_steps():
    trials = _figures({8: None, 9: 12.0, 10: 10.5, 11: 10.2})
    assert boundary(trials, 11.0) == pytest.approx(9 + (12.0 - 11.0) / (12.0 - 10.5))


def test_boundary_interpolates_a_glitch_between_steps():
    trials = _figures({-50: 0.7, -49: 0.12, -48: 0.03, -47: 0.01})
    assert boundary(trials, 0.07) == pytest.approx(-49 + (0.12 - 0.07) / (0.12 - 0.03))


def test_boundary_is_the_first_pass_after_a_lost_capture():
    assert boundary(_figures({15.8: None, 15.9: 36.5, 16.0: 36.3}), 36.8) == 15.9


def test_boundary_needs_a_failure_below_and_passes_above():
    assert boundary(_figures({1: 0.01, 2: 0.02}), 0.07) is None
    assert boundary(_figures({1: 0.01, 2: 0.2}), 0.07) is None
    assert boundary(_figures({}), 0.07) is None


def test_boundary_ignores_a_pass_below_a_later_failure():
    trials = _figures({1: 0.01, 2: 0.3, 3: 0.1, 4: 0.05, 5: 0.02})
    assert boundary(trials, 0.07) == pytest.approx(3 + (0.1 - 0.07) / (0.1 - 0.05))


def test_step_marks_where_a_fine_sweep_goes():
    assert step(_figures({15: None, 16: 36.3, 17: 35.4}), 36.8) == (15, 16)
    assert step(_figures({15: 36.3, 16: 36.0}), 36.8) == (None, 15)


# SWEEP
def test_a_sweep_refines_the_step_where_the_verdict_changes():
    asked = []

    def trial(offset):
        asked.append(offset)
        return {"figure": 1.0 if offset < 12.35 else 0.0, "at": offset}

    trials = sweep_with(trial, 14.0, 0.5)
    assert [offset for offset in asked if offset != round(offset)] == pytest.approx([12.1, 12.2, 12.3, 12.4, 12.5,
                                                                                    12.6, 12.7, 12.8, 12.9])
    assert boundary(trials, 0.5) == pytest.approx(12.35)


def test_a_trial_that_shows_another_offset_fails():
    with pytest.raises(AssertionError, match="offset 8 ps measures 8.060 ps"):
        sweep_with(lambda offset: {"figure": 0.0, "at": offset + 0.06}, 14.0, 0.5)


def sweep_with(trial, centre, limit):
    from sweeps import sweep
    return sweep(trial, centre, limit, lambda found: found["at"])
