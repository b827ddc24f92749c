from dataclasses import replace

import pytest

from figard import cells, corners, kit
from figard.characterise import thresholds
from figard.measure import sequential
from figard.measure.delay import Setup
from figard.measure.sequential import constraint_run, histories, pulse_run, with_prelude
from figard.spice.session import SpiceError

FRESH = corners.parse("tt_0p70v_fresh")


def _setup():
    return Setup(str(kit.model_card()), "netlist", thresholds(kit.read_header()), 25.0)


def _listing(short, names):
    return replace(cells.load(short), histories=tuple(names))


def _constraint(description, timing_type, pin=None):
    return next(c for c in description.constraints
                if c.timing_type == timing_type and (pin is None or c.pin == pin))


# SEARCHED HISTORIES
# "other" needs a run that starts with the latch open; a closed start holds its own state through its closed phase.

@pytest.mark.parametrize("short, timing_type, table, expected", [
    ("DHLx1", "setup_falling", "rise_constraint", ("same", "other", "settled")),
    ("DHLx1", "hold_falling", "fall_constraint", ("same", "other", "settled")),
    ("DHLx1", "min_pulse_width", "rise_constraint", ("same", "settled")),
    ("ICGx2", "setup_rising", "rise_constraint", ("same", "other", "settled")),
    ("ICGx2", "min_pulse_width", "rise_constraint", ("same", "other", "settled")),
    ("ICGx2", "min_pulse_width", "fall_constraint", ("same", "settled")),
])
def test_other_only_where_the_trials_start_open(short, timing_type, table, expected):
    description = _listing(short, ("same", "other", "settled"))
    assert histories(description, _constraint(description, timing_type), table) == expected


def test_a_flop_keeps_the_histories_it_lists():
    description = _listing("DFFHQNx1", ("same", "settled"))
    assert histories(description, _constraint(description, "setup_rising"), "fall_constraint") == ("same", "settled")
    plain = cells.load("DFFHQNx1")
    assert histories(plain, _constraint(plain, "setup_rising"), "fall_constraint") == plain.histories


# INITIALISING CYCLES

def _latch_setup(history, full=True, offset=20.0):
    description = _listing("DHLx1", ("same", "other", "settled"))
    return constraint_run(_setup(), description, _constraint(description, "setup_falling"), FRESH, False, 40.0, 40.0,
                          offset, 0.72, reference=(60.0, 20.0), full=full, history=history)


def _levels(run, prefix):
    values = dict(run.parameters)
    count = 1 + sum(1 for name in values if name.startswith(f"t{prefix}"))
    return [values[f"l{prefix}{k}"] for k in range(count)]


def test_an_open_latch_closes_on_the_state_its_history_names():
    same, other = _latch_setup("same"), _latch_setup("other")

    # D falls in the trial, so the latch opens on 1; "other" first stores 0 and takes D = 1 while closed
    assert _levels(same, "d")[:3] == [1.0, 1.0, 0.0]
    assert _levels(other, "d")[:3] == [0.0, 1.0, 0.0]
    assert _levels(same, "c")[:4] == [0.0, 1.0, 0.0, 1.0] == _levels(other, "c")[:4]
    assert same.deck == other.deck


def test_the_first_history_is_the_default():
    assert _latch_setup(None).parameters == _latch_setup("same").parameters


def test_a_closed_start_refuses_the_other_state():
    description = _listing("DHLx1", ("same", "other"))
    pulse = _constraint(description, "min_pulse_width")
    with pytest.raises(ValueError, match="needs a run that starts with the latch open"):
        pulse_run(_setup(), description, pulse, FRESH, True, 0, 40.0, 60.0, 0.72, reference=(60.0, 20.0), full=True,
                  history="other")


def test_a_history_the_cell_does_not_list_is_refused():
    description = cells.load("DFFHQNx1")
    with pytest.raises(ValueError, match="history 'other' is not one of"):
        constraint_run(_setup(), description, _constraint(description, "setup_rising"), FRESH, True, 40.0, 40.0,
                       20.0, 0.72, reference=(60.0, 20.0), full=True, history="other")


def test_a_settled_start_has_no_initialising_cycle():
    with pytest.raises(ValueError, match="no initialising cycle reaches it"):
        _latch_setup("settled")


def test_an_open_start_whose_inputs_give_another_state_is_refused():
    description = _listing("DHLx1", ("same", "other"))
    stimulus = sequential.Stimulus(clock="CLK", data="D", clock_start=1, clock_edges=(), data_start=1,
                                   data_edges=(), state=0, side={}, history="same")
    with pytest.raises(ValueError, match="an open start holds the state its inputs give"):
        with_prelude(description, stimulus, FRESH)


# SHORT STARTS

@pytest.fixture
def seeded(monkeypatch):
    """History and operating-point runs answered without a session; each history run asked for is kept."""
    asked = []

    def history(setup, description, stimulus, output, corner):
        asked.append(stimulus.history)
        return {sequential.node_vector(node): 0.1 if stimulus.history == "other" else 0.2
                for node in description.floating}
    monkeypatch.setattr(sequential, "history", history)

    def operating_point(setup, description, stimulus, output, corner, floating=None, seed=None):
        asked.append(("operating point", floating, seed))
        return {"v(q)": 0.0, "v(xdut.n_m1_d)": 0.7}
    monkeypatch.setattr(sequential, "operating_point", operating_point)
    return asked


def _ic_line(run):
    return next(line for line in run.deck.splitlines() if line.startswith(".ic"))


def test_each_history_starts_from_its_own_floating_voltages(seeded):
    same, other = _latch_setup("same", full=False), _latch_setup("other", full=False)
    assert [entry for entry in seeded if isinstance(entry, str)] == ["same", "other"]
    assert same.deck == other.deck
    assert same.parameters != other.parameters


# its operating point starts from the first history's voltages, and leaves them free
def test_a_settled_start_leaves_the_floating_nodes_to_the_operating_point(seeded):
    settled = _latch_setup("settled", full=False)
    assert seeded[0] == "same"
    assert seeded[1][1] is None and seeded[1][2] == {f"v(xdut.{node.lower()})": 0.2
                                                     for node in cells.load("DHLx1").floating}
    plain = _latch_setup("same", full=False)
    floating = cells.load("DHLx1").floating
    assert all(f"xdut.{node}" in plain.deck for node in floating)
    assert not any(f"xdut.{node}" in _ic_line(settled) for node in floating)
    assert "v(xdut.N_M7_g)" in _ic_line(settled)


# SETTLED OPERATING POINT
# ngspice stopped on a singular matrix in some free solutions and in some seeded ones, so the free one is tried
# first and the seeded one only where it stops.

class _Runner:
    def __init__(self, failing):
        self.failing = failing
        self.decks = []

    def execute(self, run):
        self.decks.append(run.deck)
        seeded = ".nodeset" in run.deck
        if seeded in self.failing:
            raise SpiceError("singular matrix")
        return {"seeded": seeded}


def _settled_point(monkeypatch, failing):
    from figard import jobs
    runner = _Runner(failing)
    monkeypatch.setattr(jobs, "runner", lambda: runner)
    monkeypatch.setattr(sequential, "_operating_points", {})
    description = replace(cells.load("DHLx1"), floating=())
    stimulus = sequential.Stimulus(clock="CLK", data="D", clock_start=1, clock_edges=(), data_start=1,
                                   data_edges=(), state=1, side={})
    seed = {"v(xdut.n_m5_s)": 0.02}
    return sequential.operating_point(_setup(), description, stimulus, "Q", FRESH, None, seed), runner


@pytest.mark.parametrize("failing, seeded, runs", [(set(), False, 1), ({False}, True, 2)])
def test_a_settled_operating_point_is_seeded_only_where_the_free_one_stops(monkeypatch, failing, seeded, runs):
    found, runner = _settled_point(monkeypatch, failing)
    assert found == {"seeded": seeded} and len(runner.decks) == runs
    if seeded:
        assert ".nodeset v(xdut.n_m5_s)=0.02" in runner.decks[1]


def test_a_settled_operating_point_that_stops_twice_fails(monkeypatch):
    with pytest.raises(SpiceError):
        _settled_point(monkeypatch, {False, True})
