import pytest

from figard import cells, corners, jobs, kit, netlist
from figard.characterise import thresholds
from figard.constraints import setup_hold_point
from figard.measure.delay import TMAX_PS, Setup
from figard.measure.sequential import clock_to_output_run

pytestmark = pytest.mark.spice

CORNER = "tt_0p50v_both44"
SLEWS = (5.0, 320.0)  # the smallest and largest of the kit's grid
LOAD_FF = 0.72
BOUND_PS = 0.2


# WORKER SIDE
def _setup(folder, tmax):
    return Setup(str(kit.model_card()), folder, thresholds(kit.read_header()), 25.0, tmax)


def _clock_to_output(folder, tmax, slew):
    description = cells.load("DFFHQNx1")
    run = clock_to_output_run(_setup(folder, tmax), description, description.arcs[0], corners.parse(CORNER), slew,
                              LOAD_FF)
    return jobs.runner().execute(run)


def _setup_time(folder, tmax, slew, guess):
    description = cells.load("DFFHQNx1")
    constraint = next(c for c in description.constraints if c.timing_type == "setup_rising")
    change = None if guess is None else 2.0
    return setup_hold_point(_setup(folder, tmax), description, constraint, corners.parse(CORNER), "rise_constraint",
                            slew, slew, LOAD_FF, guess, change).value


# HALVED TIME STEP
@pytest.fixture(scope="module")
def context(tmp_path_factory):
    folder = tmp_path_factory.mktemp("timestep")
    netlist.write(cells.load("DFFHQNx1").cell, folder / "netlist")
    return jobs.Context(str(kit.osdi_model()), str(folder / "runs"), str(folder / "cache")), str(folder / "netlist")


def test_clock_to_output_holds_at_half_the_time_step(context):
    runs, folder = context
    tasks = [(_clock_to_output, (folder, tmax, slew)) for slew in SLEWS for tmax in (TMAX_PS, TMAX_PS / 2)]
    values, failures = jobs.run_all(runs, tasks, 2)
    assert not failures, failures
    for number, slew in enumerate(SLEWS):
        coarse, fine = values[2 * number], values[2 * number + 1]
        for name in ("rise_delay", "fall_delay"):
            assert abs(coarse[name] - fine[name]) <= BOUND_PS, (slew, name, coarse[name], fine[name])


def test_setup_holds_at_half_the_time_step(context):
    runs, folder = context
    coarse, failures = jobs.run_all(runs, [(_setup_time, (folder, TMAX_PS, slew, None)) for slew in SLEWS], 2)
    assert not failures, failures
    fine, failures = jobs.run_all(runs, [(_setup_time, (folder, TMAX_PS / 2, slew, answer))
                                         for slew, answer in zip(SLEWS, coarse)], 2)
    assert not failures, failures
    for slew, a, b in zip(SLEWS, coarse, fine):
        assert abs(a - b) <= BOUND_PS, (slew, a, b)
