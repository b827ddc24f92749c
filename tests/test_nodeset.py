import functools
from dataclasses import replace

import numpy as np
import pytest

from figard import cells, corners, jobs, kit, netlist
from figard.characterise import thresholds
from figard.measure import MeasureError, sequential
from figard.measure.delay import Setup
from figard.measure.sequential import (StartError, Stimulus, Transition, build, constraint_run, deck, node_voltages,
                                       operating_point_run)

CELL = "DFFHQNx1"
VDD = 0.7
MASTER = "v(xdut.n_m6_g)"
SLAVE = "v(xdut.n_m11_g)"
FLOATING = ("v(xdut.n_m3_s)", "v(xdut.n_m5_s)", "v(xdut.n_m8_d)", "v(xdut.n_m14_d)", "v(xdut.n_m16_d)",
            "v(xdut.n_m20_d)")
START = (("v(qn)", 1), (MASTER, 1), (SLAVE, 0))
TIME = np.array([0.0, 1e-12, 2e-12])


def _setup(folder="netlist"):
    return Setup(str(kit.model_card()), str(folder), thresholds(kit.read_header()), 25.0)


def _flop():
    return cells.load(CELL)


def _constraint(description):
    return next(c for c in description.constraints if c.timing_type == "setup_rising")


# NODE VOLTAGES OF AN OPERATING POINT

def _listing(**changed):
    """A plot at an operating point with QN and the master high: storage and floating nodes, two cell nodes, the
    supply and an OSDI drain node."""
    levels = {"v(qn)": VDD, MASTER: VDD, SLAVE: 0.0, "v(vdd)": VDD, "v(xdut.n_m1_d)": 0.25, "v(xdut.n_qn_1)": VDD,
              "v(n.xdut.n0#di)": 0.7}
    levels.update({name: 0.1 for name in FLOATING})
    levels.update(changed)
    vectors = {"time": TIME}
    vectors.update({name: np.full(TIME.shape, value) for name, value in levels.items() if value is not None})
    return vectors


def _voltages(vectors):
    return node_voltages(vectors, VDD, START, (MASTER, SLAVE, *FLOATING))


def test_node_voltages_are_read_at_time_zero():
    vectors = _listing()
    vectors["v(xdut.n_m1_d)"] = np.array([0.25, 0.3, 0.35])
    found = _voltages(vectors)
    assert found["v(xdut.n_m1_d)"] == 0.25
    assert found[MASTER] == VDD and found["v(xdut.n_m3_s)"] == 0.1


def test_osdi_internal_nodes_are_left_out():
    found = _voltages(_listing())
    assert "v(n.xdut.n0#di)" not in found
    assert len(found) == len(_listing()) - 2  # neither time nor the drain node


@pytest.mark.parametrize("name", ["v(qn)", SLAVE, "v(xdut.n_m20_d)", "time"])
def test_a_missing_vector_fails(name):
    with pytest.raises(MeasureError, match="no vector|no time vector"):
        _voltages(_listing(**{name: None}) if name != "time" else {k: v for k, v in _listing().items() if k != name})


@pytest.mark.parametrize("name, value", [("v(xdut.n_m1_d)", np.nan), ("v(n.xdut.n0#di)", np.inf),
                                         ("v(xdut.n_m3_s)", -np.inf)])
def test_a_value_that_is_not_finite_fails(name, value):
    with pytest.raises(MeasureError, match="no finite value"):
        _voltages(_listing(**{name: value}))


def test_an_empty_vector_fails():
    vectors = _listing()
    vectors["v(xdut.n_qn_1)"] = np.array([])
    with pytest.raises(MeasureError, match="n_qn_1"):
        _voltages(vectors)


@pytest.mark.parametrize("name", ["vsupply#branch", "i(vsupply)", "v()", "qn"])
def test_a_vector_that_is_not_a_node_voltage_fails(name):
    vectors = _listing()
    vectors[name] = np.zeros(TIME.shape)
    with pytest.raises(MeasureError, match="not a node voltage"):
        _voltages(vectors)


def test_a_run_that_does_not_start_at_zero_fails():
    vectors = _listing()
    vectors["time"] = TIME + 1e-12
    with pytest.raises(MeasureError, match="starting at zero"):
        _voltages(vectors)


# 2 % of 0.7 V is 14 mV
@pytest.mark.parametrize("slave, fails", [(0.0139, False), (0.0141, True)])
def test_a_storage_node_off_its_rail_at_time_zero(slave, fails):
    vectors = _listing(**{SLAVE: slave})
    if fails:
        with pytest.raises(StartError, match="n_m11_g"):
            _voltages(vectors)
    else:
        assert _voltages(vectors)[SLAVE] == slave


# THE NODESET IN THE DECK

VOLTAGES = {"v(xdut.n_m1_d)": 0.25, MASTER: VDD, "v(qn)": 0.6999998, "v(xdut.n_m3_s)": 0.1, "v(clk)": 0.0}


def _stimulus(**changed):
    stimulus = Stimulus(clock="CLK", data="D", clock_start=0, clock_edges=(Transition(40.0, 50.0, 1),), data_start=0,
                        data_edges=(Transition(20.0, 50.0, 1),), state=1, side={})
    return replace(stimulus, **changed)


def test_the_nodeset_names_every_node_without_an_ic_in_order():
    text = deck(_setup(), _flop(), "setup constraint", _stimulus(), "QN", nodeset=VOLTAGES)
    lines = text.splitlines()
    start = lines.index(".nodeset v(clk)=0")
    assert lines[start:start + 3] == [".nodeset v(clk)=0", "+ v(qn)=0.6999998", "+ v(xdut.n_m1_d)=0.25"]
    assert lines[start - 1] == "* OPERATING POINT" and lines[start + 3] == ".end"
    assert ".ic v(xdut.N_M11_g)={ls1}" in lines
    assert "n_m6_g" not in text.lower().split("* operating point")[1]


def test_the_nodeset_does_not_follow_the_order_it_was_given_in():
    backwards = dict(reversed(list(VOLTAGES.items())))
    assert deck(_setup(), _flop(), "trial", _stimulus(), "QN", nodeset=VOLTAGES) == \
        deck(_setup(), _flop(), "trial", _stimulus(), "QN", nodeset=backwards)


def test_a_deck_without_a_nodeset_is_unchanged():
    text = deck(_setup(), _flop(), "trial", _stimulus(), "QN")
    assert ".nodeset" not in text and text.endswith("+ v(xdut.N_M20_d)={ls8}\n.end\n")


@pytest.mark.parametrize("nodeset, full", [({MASTER: VDD, "v(xdut.n_m3_s)": 0.1}, False), (VOLTAGES, True),
                                           ({**VOLTAGES, "v(qn)": float("nan")}, False)])
def test_a_nodeset_that_cannot_be_set_fails(nodeset, full):
    with pytest.raises(ValueError, match="nodeset"):
        deck(_setup(), _flop(), "trial", _stimulus(), "QN", full=full, nodeset=nodeset)


def _floating(value=0.1):
    return {name: value for name in FLOATING}


def test_edges_load_and_slews_leave_the_operating_point_run_alone():
    corner = corners.parse("tt_0p70v_fresh")
    first = operating_point_run(_setup(), _flop(), _stimulus(), "QN", corner, _floating())
    later = _stimulus(clock_edges=(Transition(90.0, 12.5, 1),), data_edges=())
    assert operating_point_run(_setup(), _flop(), later, "QN", corner, _floating()) == first
    assert first.vectors == ("time", "v(*)") and first.measure == "figard.measure.sequential:node_voltages"
    assert ".nodeset" not in first.deck and ".ic " in first.deck


@pytest.mark.parametrize("changed", [{"data_start": 1}, {"clock_start": 1}, {"state": 0}])
def test_each_start_level_has_its_own_operating_point(changed):
    corner = corners.parse("tt_0p70v_fresh")
    first = operating_point_run(_setup(), _flop(), _stimulus(), "QN", corner, _floating())
    other = operating_point_run(_setup(), _flop(), _stimulus(**changed), "QN", corner, _floating())
    assert (other.deck, other.parameters) != (first.deck, first.parameters)


def test_floating_voltages_and_corner_reach_the_operating_point_run():
    fresh = corners.parse("tt_0p70v_fresh")
    first = operating_point_run(_setup(), _flop(), _stimulus(), "QN", fresh, _floating())
    assert operating_point_run(_setup(), _flop(), _stimulus(), "QN", fresh, _floating(0.2)) != first
    assert operating_point_run(_setup(), _flop(), _stimulus(), "QN", corners.parse("tt_0p70v_both44"),
                               _floating()) != first


# BUILD

@pytest.fixture
def seeded(monkeypatch):
    """Operating points and histories answered without a session; each start condition asked for is kept."""
    asked = []
    monkeypatch.setattr(sequential, "history", lambda *arguments: _floating())

    def operating_point(setup, description, stimulus, output, corner, floating=None, seed=None):
        asked.append((stimulus, floating))
        return VOLTAGES
    monkeypatch.setattr(sequential, "operating_point", operating_point)
    return asked


def _trial(full=False, offset=20.0):
    description = _flop()
    return constraint_run(_setup(), description, _constraint(description), corners.parse("tt_0p70v_fresh"), True,
                          40.0, 40.0, offset, 0.72, reference=(60.0, 20.0), full=full)


def test_a_short_start_carries_the_operating_point_of_its_start(seeded):
    run = _trial()
    assert ".nodeset v(clk)=0" in run.deck.splitlines()
    (stimulus, floating), = seeded
    assert (stimulus.clock_start, stimulus.data_start, stimulus.state) == (0, 0, 1)
    assert floating == _floating()


def test_a_settled_run_has_the_other_data_level(seeded):
    run = _trial(offset=None)
    assert ".nodeset v(clk)=0" in run.deck.splitlines()
    assert seeded[0][0].data_start == 1


def test_the_full_stimulus_has_no_nodeset(seeded):
    assert ".nodeset" not in _trial(full=True).deck and not seeded


def test_another_modules_measurement_gets_no_nodeset(seeded):
    description = _flop()
    run = build(_setup(), description, "leakage", _stimulus(clock_edges=(), data_edges=()), "QN",
                corners.parse("tt_0p70v_fresh"), 1.0, 100.0, "figard.measure.leakage:held",
                lambda at: (("end", at(100.0)),))
    assert ".nodeset" not in run.deck and not seeded


def test_a_run_built_without_the_nodeset(seeded):
    description = _flop()
    run = build(_setup(), description, "trial", _stimulus(), "QN", corners.parse("tt_0p70v_fresh"), 0.72, 200.0,
                "figard.measure.sequential:trial", lambda at: (), nodeset=False)
    assert ".nodeset" not in run.deck and not seeded


# AGAINST THE SIMULATOR

@pytest.fixture(scope="module")
def context(tmp_path_factory):
    folder = tmp_path_factory.mktemp("nodeset")
    netlist.write(_flop().cell, folder / "netlist")
    return jobs.Context(str(kit.osdi_model()), str(folder / "runs"), str(folder / "cache")), folder / "netlist"


def _listed(folder, corner_name):
    """The node voltages of a setup trial's operating point, and the trial's deck."""
    run = _trial_run(folder, corner_name, 20.0)
    found = list(sequential._operating_points.values())
    assert len(found) == 1
    return found[0], run.deck


def _trial_run(folder, corner_name, offset):
    description = _flop()
    return constraint_run(_setup(folder), description, _constraint(description), corners.parse(corner_name), True,
                          40.0, 40.0, offset, 0.72, reference=(150.0, 50.0))


def _stepped(folder, corner_name, offset, nodeset):
    """A setup trial's measured values, and whether ngspice stepped gmin on the way to its operating point."""
    original = sequential.build
    if not nodeset:
        sequential.build = functools.partial(original, nodeset=False)
    try:
        run = _trial_run(folder, corner_name, offset)
    finally:
        sequential.build = original
    assert (".nodeset" in run.deck) == nodeset
    session = jobs.runner().session
    start = len(session.output)
    values = jobs.runner().execute(run)
    return values, any("gmin stepping" in line for line in session.output[start:])


@pytest.mark.spice
def test_the_operating_point_lists_every_circuit_node(context):
    runs, folder = context
    values, failures = jobs.run_all(runs, [(_listed, (str(folder), "tt_0p70v_fresh"))], 1)
    assert not failures, failures
    (found, trial_deck), = values
    assert len(found) > 300
    assert {"v(qn)", "v(clk)", "v(d)", MASTER, SLAVE, *FLOATING} <= set(found)
    assert not [name for name in found if "#" in name]
    assert all(f"{name}=" in trial_deck for name in found if name not in (MASTER, SLAVE, *FLOATING))


# The nodeset start gave crossings within 5e-7 ps of the plain start at these offsets.
@pytest.mark.spice
@pytest.mark.parametrize("corner_name, offsets", [("tt_0p70v_fresh", (100.0, 14.0)),
                                                  ("tt_0p50v_both44", (200.0, 45.0))])
def test_a_nodeset_start_gives_the_crossings_of_the_plain_start(context, corner_name, offsets):
    runs, folder = context
    tasks = [(_stepped, (str(folder), corner_name, offset, nodeset)) for offset in offsets for nodeset in (False, True)]
    values, failures = jobs.run_all(runs, tasks, 2)
    assert not failures, failures
    for position in range(0, len(values), 2):
        (plain, plain_stepped), (seeded_values, seeded_stepped) = values[position], values[position + 1]
        assert plain_stepped and not seeded_stepped
        assert plain["captured"] == seeded_values["captured"]
        for name in ("delay", "transition"):
            assert plain[name] is not None and seeded_values[name] is not None
            assert abs(plain[name] - seeded_values[name]) <= 1e-5, (corner_name, name, plain, seeded_values)
