import numpy as np
import pytest

from figard import cells
from figard.corners import Corner
from figard.measure import MeasureError
from figard.measure.sequential import (FAR_PS, StartError, Stimulus, Transition, _wave_parameters, check_start,
                                       held, levels, parameters, snapshot, trial, with_prelude)
from figard.measure.waveform import integral, supply_energy

PS = 1e-12
VDD = 0.5
TIME = np.linspace(0.0, 300 * PS, 3001)  # 0.1 ps grid
MASTER = "v(xdut.n_m6_g)"
SLAVE = "v(xdut.n_m11_g)"


def _wave(points, time=TIME):
    times, values = zip(*points)
    return np.interp(time, np.array(times) * PS, values)


def _flop():
    return cells.load("DFFHQNx1")


# LEVELS

# the master follows !D while CLK is low and holds IQN while CLK is high; QN is IQN
@pytest.mark.parametrize("clock, data, state, master, slave, output", [
    (0, 1, 1, 0, 0, 1),
    (0, 0, 0, 1, 1, 0),
    (1, 1, 1, 1, 0, 1),
    (1, 0, 0, 0, 1, 0),
])
def test_levels_of_the_flop(clock, data, state, master, slave, output):
    found = levels(_flop(), {"CLK": clock, "D": data}, state, "QN")
    assert found == {MASTER: master, SLAVE: slave, "v(qn)": output}


# START CHECK

START = (("v(qn)", 1), (MASTER, 0))


def _resting(qn=VDD, master=0.0):
    return {"time": TIME, "v(qn)": np.full(TIME.shape, qn), MASTER: np.full(TIME.shape, master)}


# 2 % of the supply is the limit, 1.9 % just inside and 2.1 % just past
@pytest.mark.parametrize("qn, master", [(VDD * 0.981, 0.0), (VDD, VDD * 0.019), (VDD * 1.019, 0.0)])
def test_check_start_just_inside(qn, master):
    check_start(TIME, _resting(qn, master), VDD, START, (0.0, 40 * PS))


@pytest.mark.parametrize("qn, master, name", [(VDD * 0.979, 0.0, "v\\(qn\\)"), (VDD, VDD * 0.021, "v\\(xdut.n_m6_g\\)"),
                                              (VDD, -VDD * 0.021, "v\\(xdut.n_m6_g\\)")])
def test_check_start_just_past(qn, master, name):
    with pytest.raises(StartError, match=f"{name} is .* at 0.0 ps"):
        check_start(TIME, _resting(qn, master), VDD, START, (0.0, 40 * PS))


def test_check_start_reads_every_time():
    vectors = _resting()
    vectors["v(qn)"] = _wave([(0, VDD), (30, VDD), (40, 0.9 * VDD), (300, 0.9 * VDD)])
    check_start(TIME, vectors, VDD, START, (0.0, 25 * PS))
    with pytest.raises(StartError, match="v\\(qn\\) is 0.4500 V at 40.0 ps"):
        check_start(TIME, vectors, VDD, START, (0.0, 40 * PS))


# TRIAL
# Made-up thresholds, input 40 % and output 60 %, so that a swap shows. The clock rises over 50-70 ps and
# crosses 40 % at 58 ps; QN rises over 80-105 ps and crosses 60 % at 95 ps, 10 % at 82.5 ps and 90 % at 102.5 ps.

THRESHOLDS = (("input", 0.4), ("output", 0.6), ("slew_lower", 0.1), ("slew_upper", 0.9))
TRIAL_START = (("v(qn)", 0), (MASTER, 1), (SLAVE, 1))
FINAL = (("v(qn)", 1), (MASTER, 1), (SLAVE, 0))


def _capture(qn_top=VDD, master_start=VDD):
    return {
        "time": TIME,
        "v(clk)": _wave([(0, 0), (50, 0), (70, VDD), (300, VDD)]),
        "v(qn)": _wave([(0, 0), (80, 0), (105, qn_top), (300, qn_top)]),
        MASTER: _wave([(0, master_start), (10, VDD), (300, VDD)]),
        SLAVE: _wave([(0, VDD), (72, VDD), (80, 0), (300, 0)]),
    }


def _trial(vectors, strobe_ps=200.0, final=FINAL):
    return trial(vectors, VDD, "clk", "qn", TRIAL_START, (0.0, 40 * PS), True, 39 * PS, True, final,
                 strobe_ps * PS, THRESHOLDS)


def test_clean_capture():
    values = _trial(_capture())
    assert values["captured"] is True
    assert values["delay"] == pytest.approx(37.0, abs=1e-6)
    assert values["transition"] == pytest.approx(20.0, abs=1e-6)


def test_output_off_its_rail_at_the_strobe():
    assert _trial(_capture(qn_top=0.85 * VDD)) == {"captured": False, "delay": None, "transition": None}


# the stored value counts as right within 10 % of the supply from its rail at the strobe
@pytest.mark.parametrize("qn_top, captured", [(0.905, True), (0.895, False)])
def test_output_just_inside_and_just_past_its_rail_tolerance(qn_top, captured):
    assert _trial(_capture(qn_top=qn_top * VDD))["captured"] is captured


def test_storage_node_off_its_rail_at_the_strobe():
    vectors = _capture()
    vectors[SLAVE] = np.full(TIME.shape, VDD)
    assert _trial(vectors) == {"captured": False, "delay": None, "transition": None}


# judged on the storage nodes alone, so that the output can still be on its way at the strobe
@pytest.mark.parametrize("strobe_ps, delay, transition", [(90.0, None, None), (100.0, 37.0, None)])
def test_output_edge_after_the_strobe(strobe_ps, delay, transition):
    values = _trial(_capture(), strobe_ps, final=FINAL[1:])
    assert values["captured"] is True
    assert values["delay"] == (None if delay is None else pytest.approx(delay, abs=1e-6))
    assert values["transition"] is transition


def test_run_ending_before_the_strobe():
    with pytest.raises(MeasureError, match="the run ends at 300.0 ps, before the strobe at 310.0 ps"):
        _trial(_capture(), 310.0)


def test_storage_node_off_its_rail_at_the_start():
    with pytest.raises(StartError, match="v\\(xdut.n_m6_g\\) is 0.4750 V at 0.0 ps"):
        _trial(_capture(master_start=0.95 * VDD))


def test_clock_that_never_crosses():
    vectors = _capture()
    vectors["v(clk)"] = np.full(TIME.shape, 0.3 * VDD)
    with pytest.raises(MeasureError, match="no rising crossing"):
        _trial(vectors)


@pytest.mark.parametrize("name", ["v(clk)", "v(qn)", SLAVE, "time"])
def test_missing_vector(name):
    vectors = _capture()
    del vectors[name]
    with pytest.raises(KeyError):
        _trial(vectors)


# SNAPSHOT

FLOATING = ("v(xdut.n_m3_s)", "v(xdut.n_m5_s)")


def _history(qn=VDD):
    return {
        "time": TIME,
        "v(qn)": np.full(TIME.shape, qn),
        MASTER: np.zeros(TIME.shape),
        FLOATING[0]: _wave([(0, 0), (100, 0.31), (300, 0.31)]),
        FLOATING[1]: _wave([(0, VDD), (300, 0.2)]),
    }


def test_snapshot_reads_the_floating_nodes():
    found = snapshot(_history(), VDD, START, 150 * PS, FLOATING)
    assert found == pytest.approx({FLOATING[0]: 0.31, FLOATING[1]: 0.35}, abs=1e-12)


def test_snapshot_with_a_storage_node_off_its_rail():
    with pytest.raises(StartError, match="v\\(qn\\) is 0.4000 V at 150.0 ps"):
        snapshot(_history(qn=0.8 * VDD), VDD, START, 150 * PS, FLOATING)


# HELD OUTPUT
# A latch hold trial: Q sits at the supply, CLK closes over 50-70 ps and D falls at 90 ps. Q must stay within
# 10 % of the supply of its level from 10 ps to the strobe at 200 ps.

LATCH = "v(xdut.n_m6_g)"
HELD_START = (("v(q)", 1), (LATCH, 0))
HELD_FINAL = (("v(q)", 1), (LATCH, 0))


def _latch_hold(dip=VDD, latch_end=0.0):
    return {
        "time": TIME,
        "v(clk)": _wave([(0, VDD), (50, VDD), (70, 0), (300, 0)]),
        "v(d)": _wave([(0, VDD), (90, VDD), (100, 0), (300, 0)]),
        "v(q)": _wave([(0, VDD), (100, VDD), (110, dip), (120, VDD), (300, VDD)]),
        LATCH: _wave([(0, 0), (100, 0), (110, latch_end), (300, latch_end)]),
    }


def _held(vectors, strobe_ps=200.0):
    return held(vectors, VDD, "q", HELD_START, (0.0, 40 * PS), 10 * PS, strobe_ps * PS, HELD_FINAL)


def test_output_that_holds():
    assert _held(_latch_hold()) == {"captured": True, "delay": None, "transition": None}


# a dip that recovers before the strobe still fails once it passes 10 % of the supply
@pytest.mark.parametrize("dip, kept", [(0.905, True), (0.895, False), (0.2, False)])
def test_glitch_just_inside_and_just_past_the_limit(dip, kept):
    assert _held(_latch_hold(dip=dip * VDD))["captured"] is kept


def test_glitch_after_the_strobe_is_not_judged():
    assert _held(_latch_hold(dip=0.2 * VDD), strobe_ps=99.0)["captured"] is True


def test_latch_node_that_flips():
    assert _held(_latch_hold(latch_end=VDD))["captured"] is False


def test_held_run_ending_before_the_strobe():
    with pytest.raises(MeasureError, match="before the strobe at 310.0 ps"):
        _held(_latch_hold(), 310.0)


@pytest.mark.parametrize("name", ["v(q)", LATCH, "time"])
def test_held_missing_vector(name):
    vectors = _latch_hold()
    del vectors[name]
    with pytest.raises(KeyError):
        _held(vectors)


# LATCH SETUP TRIAL
# The delay of a latch setup trial runs from the data's crossing: D rises over 40-60 ps and crosses 40 % at
# 48 ps, Q rises over 80-105 ps and crosses 60 % at 95 ps, so the data-to-output delay is 47 ps.

def _latch_setup(q_top=VDD):
    return {
        "time": TIME,
        "v(clk)": _wave([(0, VDD), (120, VDD), (140, 0), (300, 0)]),
        "v(d)": _wave([(0, 0), (40, 0), (60, VDD), (300, VDD)]),
        "v(q)": _wave([(0, 0), (80, 0), (105, q_top), (300, q_top)]),
        LATCH: _wave([(0, VDD), (75, VDD), (85, 0), (300, 0)]),
    }


def _setup_trial(vectors):
    return trial(vectors, VDD, "d", "q", (("v(q)", 0), (LATCH, 1)), (0.0, 30 * PS), True, 39 * PS, True,
                 HELD_FINAL, 250 * PS, THRESHOLDS)


def test_latch_setup_delay_runs_from_the_data():
    values = _setup_trial(_latch_setup())
    assert values["captured"] is True
    assert values["delay"] == pytest.approx(47.0, abs=1e-6)


def test_latch_setup_that_stores_the_wrong_value():
    assert _setup_trial(_latch_setup(q_top=0.0)) == {"captured": False, "delay": None, "transition": None}


# WAVE PARAMETERS

def test_parked_transitions_keep_the_level():
    found = dict(_wave_parameters("c", 0, (Transition(20.0, 12.5, 1), Transition(32.5, 5.0, 0.6)), 4))
    assert found["lc0"] == 0.0
    assert (found["tc1"], found["rc1"], found["lc1"]) == pytest.approx((20 * PS, 12.5 * PS, 1.0))
    assert (found["tc2"], found["rc2"], found["lc2"]) == pytest.approx((32.5 * PS, 5 * PS, 0.6))
    for k in (3, 4):
        assert found[f"tc{k}"] == pytest.approx((FAR_PS + k) * PS)
        assert found[f"lc{k}"] == 0.6
    assert found["tc4"] >= found["tc3"] + found["rc3"]


# DHLx1 at tt_0p70v_fresh stopped on "timestep too small" with its clock ramp starting at 33.0000352 ps, and ran
# with the start at 33.0 or 33.0005 ps
def test_edges_fall_on_a_femtosecond_grid():
    found = dict(_wave_parameters("c", 1, (Transition(33.00003519531245, 200.0004, 0),), 2))
    assert (found["tc1"], found["rc1"]) == (33.0 * PS, 200.0 * PS)
    found = dict(_wave_parameters("c", 1, (Transition(33.125, 12.5, 0),), 2))
    assert (found["tc1"], found["rc1"]) == (33.125 * PS, 12.5 * PS)


# a pulse narrower than its ramp turns at its peak, where the second ramp starts exactly as the first one ends
@pytest.mark.parametrize("start, ramp", [(20.0, 34.95371), (20.00049, 34.9537), (33.00003519531245, 12.3456789)])
def test_abutting_transitions_stay_abutting_on_the_grid(start, ramp):
    found = dict(_wave_parameters("c", 0, (Transition(start, ramp, 0.8), Transition(start + ramp, ramp, 0)), 3))
    assert found["tc2"] == pytest.approx(found["tc1"] + found["rc1"], abs=1e-24)


def test_no_transition_parks_every_one_at_the_start_level():
    found = dict(_wave_parameters("d", 1, (), 2))
    assert (found["ld0"], found["ld1"], found["ld2"]) == (1.0, 1.0, 1.0)


@pytest.mark.parametrize("transitions", [
    (Transition(20.0, 12.5, 1), Transition(32.4, 5.0, 0)),
    (Transition(20.0, 0.0, 1),),
    (Transition(-1.0, 5.0, 1),),
])
def test_overlapping_transitions_raise(transitions):
    with pytest.raises(ValueError, match="transition"):
        _wave_parameters("c", 0, transitions, 3)


def test_too_many_transitions_raise():
    transitions = tuple(Transition(20.0 + 10 * k, 5.0, k % 2) for k in range(4))
    with pytest.raises(ValueError, match="at most 3 transitions on its c wave"):
        _wave_parameters("c", 0, transitions, 3)


# PRELUDE
# At 0.70 V the settling wait is its floor of 400 ps, and unmeasured edges take 5 ps.

def _stimulus(clock_start, clock_edges, data_start, data_edges, state):
    return Stimulus(clock="CLK", data="D", clock_start=clock_start, clock_edges=clock_edges, data_start=data_start,
                    data_edges=data_edges, state=state, side={})


def test_prelude_before_a_stimulus_with_the_clock_at_rest():
    short = _stimulus(0, (Transition(20.0, 12.5, 1), Transition(150.0, 5.0, 0)), 1, (Transition(60.0, 5.0, 0),), 1)
    longer, shift = with_prelude(_flop(), short, Corner(0.7))
    assert shift == pytest.approx(1235.0)
    assert (longer.clock_start, longer.data_start, longer.state) == (0, 0, 1)
    assert longer.clock_edges == (Transition(20.0, 5.0, 1), Transition(425.0, 5.0, 0),
                                  Transition(1255.0, 12.5, 1), Transition(1385.0, 5.0, 0))
    assert longer.data_edges == (Transition(830.0, 5.0, 1), Transition(1295.0, 5.0, 0))
    parameters(_flop(), longer, Corner(0.7), 1.0, full=True)


def test_prelude_before_a_stimulus_with_the_clock_active():
    short = _stimulus(1, (Transition(20.0, 12.5, 0),), 0, (), 0)
    longer, shift = with_prelude(_flop(), short, Corner(0.7))
    assert shift == pytest.approx(830.0)
    assert (longer.clock_start, longer.data_start, longer.state) == (0, 1, 0)
    assert longer.clock_edges == (Transition(20.0, 5.0, 1), Transition(850.0, 12.5, 0))
    assert longer.data_edges == (Transition(425.0, 5.0, 0),)
    parameters(_flop(), longer, Corner(0.7), 1.0, full=True)


# SUPPLY ENERGY
# Supply current of 2 uA, 3 uA after 100 ps, with a 30 uA pulse over 50-70 ps and a 10 uA pulse over
# 140-150 ps, each with 0.1 ps edges. ngspice gives the current negative while the supply delivers.

ENERGY_VDD = 0.7


def _supply():
    current = _wave([(0, 2e-6), (50.0, 2e-6), (50.1, 32e-6), (70.0, 32e-6), (70.1, 2e-6), (99.9, 2e-6),
                     (100.0, 3e-6), (140.0, 3e-6), (140.1, 13e-6), (150.0, 13e-6), (150.1, 3e-6), (300, 3e-6)])
    return {"time": TIME, "i(vsupply)": -current}


def test_supply_energy_less_the_quiet_current():
    windows = (("rise_energy", 30 * PS, 40 * PS, 95 * PS), ("fall_energy", 130 * PS, 135 * PS, 190 * PS))
    found = supply_energy(_supply(), ENERGY_VDD, windows)
    assert found == pytest.approx({"rise_energy": 0.7 * 30e-6 * 20e-12 * 1e15,
                                   "fall_energy": 0.7 * 10e-6 * 10e-12 * 1e15}, rel=1e-9)
    assert found["rise_energy"] == pytest.approx(0.42, rel=1e-9)


@pytest.mark.parametrize("quiet, begin, end", [(30, 40, 310), (-1, 40, 95), (40, 40, 95), (30, 95, 40)])
def test_energy_window_outside_the_run(quiet, begin, end):
    with pytest.raises(MeasureError, match="energy window rise_energy"):
        supply_energy(_supply(), ENERGY_VDD, (("rise_energy", quiet * PS, begin * PS, end * PS),))


@pytest.mark.parametrize("start, end, expected", [(5.0, 15.0, 100.0), (0.0, 20.0, 200.0), (12.5, 17.5, 75.0)])
def test_integral_of_a_ramp(start, end, expected):
    assert integral([0.0, 10.0, 20.0], [0.0, 10.0, 20.0], start, end) == pytest.approx(expected, rel=1e-12)
