from dataclasses import replace

import pytest

from figard import cells, corners, kit
from figard.characterise import thresholds
from figard.measure import sequential
from figard.measure.delay import Setup
from figard.measure.sequential import constraint_run, histories, pulse_run, with_prelude
from figard.spice.session import SpiceError

FRESH = corners.parse("tt_0p70v_fresh")
BOTH44 = corners.parse("tt_0p50v_both44")


def _setup():
    return Setup(str(kit.model_card()), "netlist", thresholds(kit.read_header()), 25.0)


def _listing(short, names):
    return replace(cells.load(short), histories=tuple(names))


def _constraint(description, timing_type, pin=None):
    return next(c for c in description.constraints
                if c.timing_type == timing_type and (pin is None or c.pin == pin))


# SEARCHED HISTORIES
# "other" needs a run that starts with the latch open; a closed start holds its own state through its closed phase.

# "closed" needs a run that starts with the master or latch open, so a flop's pulse that starts with the clock active
# and a latch's that starts with it inactive leave it out.

@pytest.mark.parametrize("short, timing_type, table, expected", [
    ("DHLx1", "setup_falling", "rise_constraint", ("same", "other", "settled", "closed")),
    ("DHLx1", "hold_falling", "fall_constraint", ("same", "other", "settled", "closed")),
    ("DHLx1", "min_pulse_width", "rise_constraint", ("same", "settled")),
    ("ICGx2", "setup_rising", "rise_constraint", ("same", "other", "settled", "closed")),
    ("ICGx2", "min_pulse_width", "rise_constraint", ("same", "other", "settled", "closed")),
    ("ICGx2", "min_pulse_width", "fall_constraint", ("same", "settled")),
    ("DFFHQNx1", "setup_rising", "fall_constraint", ("same", "settled", "closed")),
    ("DFFHQNx1", "hold_rising", "rise_constraint", ("same", "settled", "closed")),
    ("DFFHQNx1", "min_pulse_width", "rise_constraint", ("same", "settled", "closed")),
    ("DFFHQNx1", "min_pulse_width", "fall_constraint", ("same", "settled")),
    ("DFFLQNx2", "setup_falling", "rise_constraint", ("same", "settled", "closed")),
    ("DFFLQNx2", "min_pulse_width", "rise_constraint", ("same", "settled")),
    ("DFFLQNx2", "min_pulse_width", "fall_constraint", ("same", "settled", "closed")),
])
def test_other_and_closed_only_where_the_trials_start_open(short, timing_type, table, expected):
    listed = ("same", "other", "settled", "closed") if short in ("DHLx1", "ICGx2") else ("same", "settled", "closed")
    description = _listing(short, listed)
    assert histories(description, _constraint(description, timing_type), table) == expected


def test_a_flop_keeps_the_histories_it_lists():
    description = _listing("DFFHQNx1", ("same", "settled"))
    assert histories(description, _constraint(description, "setup_rising"), "fall_constraint") == ("same", "settled")
    plain = cells.load("DFFHQNx1")
    assert histories(plain, _constraint(plain, "setup_rising"), "fall_constraint") == plain.histories


# INITIALISING CYCLES

def _latch_setup(history, full=True, offset=20.0):
    description = _listing("DHLx1", ("same", "other", "settled", "closed"))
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


@pytest.mark.parametrize("history", ["settled", "closed"])
def test_a_start_from_an_operating_point_has_no_initialising_cycle(history):
    with pytest.raises(ValueError, match="no initialising cycle reaches it"):
        _latch_setup(history)


# CLOSED HISTORY
# The clock rests at the level that closes the master or latch on the run's state, then the run follows the waits
# of an initialising cycle from the opening edge on.

def test_a_flop_stands_closed_on_its_state_then_opens_and_takes_its_first_data_level():
    description = _listing("DFFHQNx1", ("same", "settled", "closed"))
    resting = sequential.Stimulus(clock="CLK", data="D", clock_start=0, clock_edges=(), data_start=0, data_edges=(),
                                  state=0, side={}, history="closed")
    longer, shift = sequential.closed_prelude(description, resting, BOTH44)

    # D = 1 stores IQN = 0, CLK high closes the master on it, then CLK falls and D takes the trial's first level
    assert (longer.clock_start, longer.data_start) == (1, 1)
    assert [(t.level, t.start) for t in longer.clock_edges] == [(0, sequential.START_PS)]
    wait = sequential._wait(BOTH44)
    assert wait == pytest.approx(1.5 * 333.508, abs=0.01)
    data_move = sequential.START_PS + sequential.FAST_PS + wait
    assert [(t.level, t.start) for t in longer.data_edges] == [(0, pytest.approx(data_move))]
    assert shift == pytest.approx(data_move + sequential.FAST_PS + wait)


def test_a_latch_stands_closed_on_its_state_then_opens():
    description = _listing("DHLx1", ("same", "other", "settled", "closed"))
    resting = sequential.Stimulus(clock="CLK", data="D", clock_start=1, clock_edges=(), data_start=1, data_edges=(),
                                  state=1, side={}, history="closed")
    longer, shift = sequential.closed_prelude(description, resting, BOTH44)
    assert (longer.clock_start, longer.data_start) == (0, 1)
    assert [(t.level, t.start) for t in longer.clock_edges] == [(1, sequential.START_PS)]
    assert longer.data_edges == ()
    assert shift == pytest.approx(sequential.START_PS + sequential.FAST_PS + sequential._wait(BOTH44))


@pytest.mark.parametrize("short, clock_start", [("DFFHQNx1", 1), ("DHLx1", 0)])
def test_a_run_that_starts_closed_refuses_the_closed_history(short, clock_start):
    description = _listing(short, ("same", "settled", "closed"))
    resting = sequential.Stimulus(clock="CLK", data="D", clock_start=clock_start, clock_edges=(), data_start=1,
                                  data_edges=(), state=0, side={}, history="closed")
    with pytest.raises(ValueError, match="starts closed"):
        sequential.closed_prelude(description, resting, BOTH44)


def test_the_closed_history_run_frees_the_floating_nodes_and_reads_them_where_the_start_begins():
    description = _listing("DFFHQNx1", ("same", "settled", "closed"))
    resting = sequential.Stimulus(clock="CLK", data="D", clock_start=0, clock_edges=(), data_start=0, data_edges=(),
                                  state=0, side={}, history="closed")
    run = sequential.closed_history_run(_setup(), description, resting, "QN", BOTH44)
    _, shift = sequential.closed_prelude(description, resting, BOTH44)
    ic = run.deck[run.deck.index(".ic"):].split("\n\n")[0]
    assert "v(xdut.N_M6_g)" in ic and "v(xdut.N_M11_g)" in ic
    assert not any(f"xdut.{node}" in ic for node in description.floating)
    arguments = dict(run.arguments)
    assert arguments["when"] == pytest.approx(shift * 1e-12)
    assert arguments["nodes"] == tuple(f"v(xdut.{node.lower()})" for node in description.floating)

    # slave IQNN = 1 and master closed on IQN = 0 with CLK high, at 0.50 V
    values = dict(run.parameters)
    assert (values["ls1"], values["ls2"]) == (0.5, 0.0)
    assert ".nodeset" not in run.deck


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


# CLOSED OPERATING POINT
# Solved free first; where ngspice stops, once more from the floating voltages of the first history, whose own
# initialising cycle runs only then.

class _HistoryRunner:
    def __init__(self, failing):
        self.failing = failing  # closed decks that stop, by whether they carry a nodeset
        self.decks = []

    def execute(self, run):
        self.decks.append(run.deck)
        if "closed history" not in run.deck:
            return {f"v(xdut.{node.lower()})": 0.125 for node in cells.load("DFFHQNx1").floating}
        seeded = ".nodeset" in run.deck
        if seeded in self.failing:
            raise SpiceError("singular matrix")
        return {"seeded": seeded}


def _closed_history(monkeypatch, failing, history="closed"):
    from figard import jobs
    runner = _HistoryRunner(failing)
    monkeypatch.setattr(jobs, "runner", lambda: runner)
    monkeypatch.setattr(sequential, "_histories", {})
    description = _listing("DFFHQNx1", ("same", "settled", "closed"))
    stimulus = sequential.Stimulus(clock="CLK", data="D", clock_start=0, clock_edges=(), data_start=0, data_edges=(),
                                   state=0, side={}, history=history)
    return sequential.history(_setup(), description, stimulus, "QN", BOTH44), runner


@pytest.mark.parametrize("failing, seeded, runs", [(set(), False, 1), ({False}, True, 3)])
def test_a_closed_operating_point_is_seeded_only_where_the_free_one_stops(monkeypatch, failing, seeded, runs):
    found, runner = _closed_history(monkeypatch, failing)
    assert found == {"seeded": seeded} and len(runner.decks) == runs
    if seeded:
        assert "start history" in runner.decks[1]
        assert ".nodeset v(xdut.n_m14_d)=0.125" in runner.decks[2]


def test_a_closed_operating_point_that_stops_twice_fails(monkeypatch):
    with pytest.raises(SpiceError):
        _closed_history(monkeypatch, {False, True})


# an initialising cycle that stops is a failure, with no second try
def test_a_history_run_of_the_first_history_that_stops_fails(monkeypatch):
    from figard import jobs

    class Stopping:
        def execute(self, run):
            raise SpiceError("timestep too small")
    monkeypatch.setattr(jobs, "runner", lambda: Stopping())
    monkeypatch.setattr(sequential, "_histories", {})
    description = _listing("DFFHQNx1", ("same", "settled", "closed"))
    stimulus = sequential.Stimulus(clock="CLK", data="D", clock_start=0, clock_edges=(), data_start=0, data_edges=(),
                                   state=0, side={}, history="same")
    with pytest.raises(SpiceError):
        sequential.history(_setup(), description, stimulus, "QN", BOTH44)
