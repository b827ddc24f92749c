import math

import pytest

from figard import cells, constraints, corners, jobs, kit, netlist
from figard.characterise import thresholds
from figard.constraints import Point, reference
from figard.measure import SettleError
from figard.measure.delay import Setup, settle_ps
from figard.measure.sequential import Nearby, SettledRuns, _window, constraint_run, sharing_settled_runs

FRESH = corners.parse("tt_0p70v_fresh")


# WINDOW OF A SETTLED RUN

def test_a_nearby_settled_run_sizes_the_window():
    assert _window(Nearby(40.0, 20.0), FRESH, 0.72, 1) == pytest.approx(90.0)
    assert _window(Nearby(40.0, 20.0), FRESH, 0.72, 2) == pytest.approx(180.0)


def test_without_a_nearby_run_the_window_is_the_generous_one():
    assert _window(None, FRESH, 0.72, 2) == pytest.approx(2 * settle_ps(FRESH, 0.72))


def test_a_trial_window_is_unchanged():
    assert _window((40.0, 20.0), FRESH, 0.72, 1) == pytest.approx(100.0)


@pytest.mark.parametrize("delay, transition", [(1e-9, 1e-9), (300.0, 60.0)])
def test_any_positive_nearby_values_size_a_window(delay, transition):
    assert Nearby(delay, transition).window() == pytest.approx(1.5 * (delay + transition))


@pytest.mark.parametrize("delay, transition", [(0.0, 10.0), (10.0, -1e-9), (math.nan, 10.0), (10.0, math.inf),
                                               (True, 10.0), ("40", 10.0), (None, 10.0)])
def test_garbled_nearby_values_fail(delay, transition):
    with pytest.raises(ValueError, match="cannot size a window"):
        Nearby(delay, transition)


# REFERENCE INSIDE A JOB
# A fake settled run settles where its window reaches the point's need; the window is 100 ps without a nearby run.

def _fake(needs, values):
    executed = []

    def make_run(point):
        def make(stretch, nearby=None):
            return (point, stretch, nearby)
        return make

    def execute(run):
        point, stretch, nearby = run
        executed.append(run)
        window = (100.0 if nearby is None else nearby.window()) * stretch
        if window < needs[point]:
            return {"captured": False, "delay": None, "transition": None}
        delay, transition = values[point]
        return {"captured": True, "delay": delay, "transition": transition}
    return make_run, execute, executed


def test_the_first_settled_run_of_a_job_has_the_generous_window():
    make_run, execute, executed = _fake({"a": 80.0}, {"a": (40.0, 20.0)})
    with SettledRuns():
        assert reference(execute, make_run("a"), "a") == (40.0, 20.0)
    assert executed == [("a", 1, None)]


def test_a_later_settled_run_is_sized_from_the_one_measured_last():
    make_run, execute, executed = _fake({"a": 80.0, "b": 85.0, "c": 90.0}, {"a": (40.0, 20.0), "b": (42.0, 20.0),
                                                                            "c": (45.0, 20.0)})
    with SettledRuns():
        for point in "abc":
            reference(execute, make_run(point), point)
    assert executed == [("a", 1, None), ("b", 1, Nearby(40.0, 20.0)), ("c", 1, Nearby(42.0, 20.0))]


# the nearby window is 1.5 (40 + 20) = 90 ps
@pytest.mark.parametrize("need, runs", [(90.0, 1), (90.01, 2)])
def test_a_short_sized_window_is_stretched_and_the_value_kept(need, runs):
    make_run, execute, executed = _fake({"a": 80.0, "b": need}, {"a": (40.0, 20.0), "b": (50.0, 21.0)})
    with SettledRuns():
        reference(execute, make_run("a"), "a")
        assert reference(execute, make_run("b"), "b") == (50.0, 21.0)
    assert [run[1] for run in executed[1:]] == [1, 2][:runs]


def test_a_settled_run_met_before_is_not_run_again():
    make_run, execute, executed = _fake({"a": 80.0, "b": 85.0}, {"a": (40.0, 20.0), "b": (42.0, 20.0)})
    with SettledRuns():
        for point in "aba":
            reference(execute, make_run(point), point)
        assert SettledRuns.current.nearby() == Nearby(42.0, 20.0)
    assert [run[0] for run in executed] == ["a", "b"]


@pytest.mark.parametrize("order", [((50.0, 20.0), (40.0, 10.0)), ((40.0, 10.0), (50.0, 20.0))])
def test_the_nearby_run_is_the_last_measured_not_the_largest(order):
    with SettledRuns() as shared:
        for number, values in enumerate(order):
            shared.add(number, values)
        assert shared.nearby() == Nearby(*order[-1])


def test_a_settled_run_that_never_settles_fails_and_is_not_kept():
    make_run, execute, executed = _fake({"a": 80.0, "b": 10000.0}, {"a": (40.0, 20.0), "b": (40.0, 20.0)})
    with SettledRuns() as shared:
        reference(execute, make_run("a"), "a")
        with pytest.raises(SettleError, match="b: the reference capture did not settle"):
            reference(execute, make_run("b"), "b")
        assert len(shared.values) == 1
    assert [run[1] for run in executed[1:]] == [1, 2, 4]


def test_outside_a_job_the_run_is_made_from_its_stretch_alone():
    made = []
    values = {"captured": True, "delay": 40.0, "transition": 20.0}
    assert reference(lambda run: values, lambda stretch: made.append(stretch) or stretch, "a") == (40.0, 20.0)
    assert made == [1]


# JOB CONTEXT

def test_jobs_do_not_nest():
    with SettledRuns():
        with pytest.raises(RuntimeError, match="sharing its settled runs"):
            SettledRuns().__enter__()


def test_a_job_shares_its_settled_runs_until_it_ends_or_fails():
    seen = []

    @sharing_settled_runs
    def job(fail):
        seen.append(SettledRuns.current)
        if fail:
            raise ValueError("job failed")
        return "done"

    assert job(False) == "done" and SettledRuns.current is None
    with pytest.raises(ValueError, match="job failed"):
        job(True)
    assert SettledRuns.current is None
    assert all(isinstance(shared, SettledRuns) for shared in seen) and seen[0] is not seen[1]


def test_the_jobs_keep_their_names():
    assert constraints.setup_hold_job.__name__ == "setup_hold_job"
    assert constraints.pulse_job.__name__ == "pulse_job"


# A setup table of a flop whose settled run follows the clock slew alone: the second row meets the first row's
# settled runs, so it runs none of its own.
def test_a_setup_job_measures_each_settled_run_once(monkeypatch):
    settled_runs = []

    def fake_run(setup, description, constraint, corner, data_rising, constrained_ps, related_ps, offset_ps, load_ff,
                 reference=None, stretch=1, full=False, history=None):
        return (related_ps, offset_ps, stretch, reference)

    def execute(run):
        related, offset, stretch, nearby = run
        if offset is None:
            settled_runs.append(run)
        return {"captured": True, "delay": 40.0 + related / 10, "transition": 10.0}

    monkeypatch.setattr(constraints, "constraint_run", fake_run)
    monkeypatch.setattr(jobs, "runner", lambda: type("Runner", (), {"execute": staticmethod(execute)})())
    monkeypatch.setattr(constraints, "search_point", lambda execute, make, target, guess, step, where, floor=None,
                        slope=None, judged=None: Point(float(guess or 0.0), 2))
    slews = (5.0, 10.0, 20.0)
    found = constraints.setup_hold_job(None, "DFFHQNx1", 0, FRESH, "rise_constraint", slews, slews, 0.72)
    assert settled_runs == [(5.0, None, 1, None), (10.0, None, 1, Nearby(40.5, 10.0)),
                            (20.0, None, 1, Nearby(41.0, 10.0))]
    assert [found.settled[(i, 2)] for i in range(3)] == [42.0] * 3
    assert SettledRuns.current is None


# AGAINST THE SIMULATOR

def _setup(folder):
    return Setup(str(kit.model_card()), str(folder), thresholds(kit.read_header()), 25.0)


def _stretched(folder, corner_name, nearby):
    """The settled run of a setup point with the generous window, then with a window sized from `nearby`, and the
    values of each run of the second."""
    description = cells.load("DFFHQNx1")
    constraint = next(c for c in description.constraints if c.timing_type == "setup_rising")
    executed = []

    def execute(run):
        values = jobs.runner().execute(run)
        executed.append(values)
        return values

    def make_run(stretch, near=None):
        return constraint_run(_setup(folder), description, constraint, corners.parse(corner_name), True, 40.0, 40.0,
                              None, 0.72, reference=near, stretch=stretch)

    generous = reference(execute, make_run, "generous")
    executed.clear()
    with SettledRuns() as shared:
        shared.add("an earlier point", nearby)
        sized = reference(execute, make_run, "sized")
    return generous, sized, executed


# At 40 ps slews the settled run needs about 89 ps at 0.70 V and 230 ps at 0.50 V and 44 mV; each nearby run
# sizes a window of about 60 % of that, so the first run fails and the stretched one passes.
@pytest.mark.spice
@pytest.mark.parametrize("corner_name, nearby", [("tt_0p70v_fresh", (25.0, 10.0)), ("tt_0p50v_both44", (70.0, 22.0))])
def test_a_short_window_is_stretched_and_the_settled_value_is_kept(tmp_path, corner_name, nearby):
    netlist.write(cells.load("DFFHQNx1").cell, tmp_path / "netlist")
    context = jobs.Context(str(kit.osdi_model()), str(tmp_path / "runs"), str(tmp_path / "cache"))
    values, failures = jobs.run_all(context, [(_stretched, (str(tmp_path / "netlist"), corner_name, nearby))], 1)
    assert not failures, failures
    (generous, sized, executed), = values
    assert len(executed) == 2 and executed[0]["transition"] is None and executed[1]["captured"]
    assert sized == generous
