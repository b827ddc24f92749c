import numpy as np
import pytest

from figard import cells
from figard.measure import MeasureError
from figard.measure.leakage import condition, held, states, static
from figard.measure.sequential import StartError

PS = 1e-12
VDD = 0.7
TIME = np.linspace(0.0, 200 * PS, 2001)
END = 200 * PS


def _wave(points):
    times, values = zip(*points)
    return np.interp(TIME, np.array(times) * PS, values)


# STATES

@pytest.mark.parametrize("short, count", [("INVx1", 2), ("NAND2xp33", 4), ("DFFHQNx1", 8)])
def test_state_count(short, count):
    found = states(cells.load(short))
    assert len(found) == count
    assert len({(tuple(inputs.items()), state) for inputs, state in found}) == count


def test_combinational_states_have_no_stored_state():
    found = states(cells.load("NAND2xp33"))
    assert [(inputs["A"], inputs["B"], state) for inputs, state in found] == [
        (0, 0, None), (0, 1, None), (1, 0, None), (1, 1, None)]


def test_flop_states_cover_inputs_and_state():
    found = states(cells.load("DFFHQNx1"))
    assert {(inputs["CLK"], inputs["D"], state) for inputs, state in found} == {
        (clock, data, state) for clock in (0, 1) for data in (0, 1) for state in (0, 1)}


# CONDITION

def test_combinational_condition():
    assert condition(cells.load("NAND2xp33"), {"A": 1, "B": 0}, None) == "A * !B"


# QN follows the stored IQN, whatever D is doing while the clock is high
@pytest.mark.parametrize("state, expected", [(1, "CLK * !D * QN"), (0, "CLK * !D * !QN")])
def test_flop_condition_names_the_output(state, expected):
    assert condition(cells.load("DFFHQNx1"), {"CLK": 1, "D": 0}, state) == expected


def test_flop_condition_with_clock_low():
    assert condition(cells.load("DFFHQNx1"), {"CLK": 0, "D": 1}, 1) == "!CLK * D * QN"


# STATIC

def _operating_point(current, output):
    return {"i(vsupply)": np.array([current]), "v(y)": np.array([output])}


# ngspice gives the current into the source's positive terminal, negative while the supply delivers
@pytest.mark.parametrize("current, output, level, expected", [
    (-2.0e-9, 0.0, 0, 1400.0),
    (-3.5e-10, VDD, 1, 245.0),
    (-1.0e-9, 0.013, 0, 700.0),
])
def test_static_gives_picowatts(current, output, level, expected):
    values = static(_operating_point(current, output), VDD, (("v(y)", level),))
    assert values == {"leakage": pytest.approx(expected, rel=1e-12)}


@pytest.mark.parametrize("output, level", [(0.015, 0), (VDD - 0.015, 1), (VDD, 0)])
def test_static_output_off_its_rail(output, level):
    with pytest.raises(MeasureError, match="v\\(y\\) is .* in the operating point"):
        static(_operating_point(-2.0e-9, output), VDD, (("v(y)", level),))


@pytest.mark.parametrize("output, level", [(0.013, 0), (VDD - 0.013, 1)])
def test_static_output_just_inside_its_rail(output, level):
    assert static(_operating_point(-2.0e-9, output), VDD, (("v(y)", level),))["leakage"] > 0


@pytest.mark.parametrize("current", [2.0e-9, 0.0])
def test_static_current_that_is_not_drawn(current):
    with pytest.raises(MeasureError, match="is not positive"):
        static(_operating_point(current, 0.0), VDD, (("v(y)", 0),))


# HELD

START = (("v(qn)", 1),)
START_TIMES = (0.0, 19 * PS)


def _held_vectors(earlier, final, qn=None):
    """Supply current flat at `earlier` until 180 ps, then moving linearly to `final` at the end."""
    return {
        "time": TIME,
        "i(vsupply)": -_wave([(0, earlier), (180, earlier), (200, final)]),
        "v(qn)": _wave(qn or [(0, VDD), (200, VDD)]),
    }


def test_held_settled_current():
    values = held(_held_vectors(3.0e-9, 3.0e-9), VDD, START, START_TIMES, END)
    assert values == {"leakage": pytest.approx(2100.0, rel=1e-9)}


# 2 % of the final current is the limit, 1.9 % just inside and 2.1 % just past
def test_held_current_moving_just_inside_the_limit():
    values = held(_held_vectors(3.057e-9, 3.0e-9), VDD, START, START_TIMES, END)
    assert values == {"leakage": pytest.approx(2100.0, rel=1e-9)}


@pytest.mark.parametrize("earlier", [3.063e-9, 2.937e-9])
def test_held_current_still_moving(earlier):
    with pytest.raises(MeasureError, match="moved from .* over the last tenth"):
        held(_held_vectors(earlier, 3.0e-9), VDD, START, START_TIMES, END)


@pytest.mark.parametrize("final", [0.0, -1.0e-9])
def test_held_current_that_is_not_drawn(final):
    with pytest.raises(MeasureError, match="is not positive"):
        held(_held_vectors(final, final), VDD, START, START_TIMES, END)


def test_held_state_that_drifts_off_its_rail():
    sagging = [(0, VDD), (100, VDD), (200, 0.9 * VDD)]
    with pytest.raises(StartError, match="v\\(qn\\) is 0.6300 V at 200.0 ps"):
        held(_held_vectors(3.0e-9, 3.0e-9, sagging), VDD, START, START_TIMES, END)


def test_held_state_that_starts_off_its_rail():
    late = [(0, 0.9 * VDD), (19, 0.9 * VDD), (30, VDD), (200, VDD)]
    with pytest.raises(StartError, match="v\\(qn\\) is 0.6300 V at 0.0 ps"):
        held(_held_vectors(3.0e-9, 3.0e-9, late), VDD, START, START_TIMES, END)


# GMIN OF THE LEAKAGE BENCHES

def _leakage_setup(tmp_path):
    from figard import characterise, kit
    from figard.measure.delay import Setup
    return Setup(str(kit.model_card()), str(tmp_path), characterise.thresholds(kit.read_header()), 25.0)


def _no_history(monkeypatch, description):
    from figard.measure import leakage
    monkeypatch.setattr(leakage, "history",
                        lambda *arguments: {f"v(xdut.{node.lower()})": 0.0 for node in description.floating})


@pytest.mark.parametrize("name", ["INVx1", "DFFHQNx1"])
def test_both_leakage_benches_set_a_small_gmin(tmp_path, monkeypatch, name):
    from figard import corners
    from figard.measure import leakage
    description = cells.load(name)
    _no_history(monkeypatch, description)
    inputs, state = states(description)[0]
    deck = leakage.leakage_run(_leakage_setup(tmp_path), description, corners.parse("tt_0p70v_nbti10"), inputs,
                               state).deck
    assert ".options klu gmin=1e-15" in deck.splitlines()


def test_a_sequential_deck_without_its_options_line_fails(tmp_path, monkeypatch):
    from dataclasses import replace
    from figard import corners
    from figard.measure import leakage, sequential
    description = cells.load("DFFHQNx1")
    _no_history(monkeypatch, description)

    def without_options(*arguments, **keywords):
        run = sequential.build(*arguments, **keywords)
        return replace(run, deck=run.deck.replace(".options klu\n", ""))

    monkeypatch.setattr(leakage, "build", without_options)
    inputs, state = states(description)[0]
    with pytest.raises(ValueError, match="options klu"):
        leakage.leakage_run(_leakage_setup(tmp_path), description, corners.parse("tt_0p70v_fresh"), inputs, state)
