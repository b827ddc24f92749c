import re
import subprocess
from pathlib import Path
from string import Template

import pytest

from figard import corners, jobs, kit, shift
from figard.shift import Row, expected_mv, judge, rows_from

SECOND_DECK = Path(__file__).parent / "cases" / "threshold_second.sp"


# EXPECTED MOVES
@pytest.mark.parametrize("model, mode, expected", [
    ("nmos_rvt", "fresh", 0.0),
    ("nmos_rvt", "nbti", 0.0),
    ("nmos_rvt", "pbti", 44.0),
    ("nmos_rvt", "both", 44.0),
    ("pmos_rvt", "fresh", 0.0),
    ("pmos_rvt", "nbti", -44.0),
    ("pmos_rvt", "pbti", 0.0),
    ("pmos_rvt", "both", -44.0),
])
def test_expected_move(model, mode, expected):
    assert expected_mv(model, mode, 44) == expected


# JUDGE
@pytest.mark.parametrize("row, passes", [
    (Row("nmos_rvt", "pbti", 44, 200.0, 244.99), True),
    (Row("nmos_rvt", "pbti", 44, 200.0, 245.01), False),
    (Row("nmos_rvt", "both", 20, 200.0, 219.01), True),
    (Row("nmos_rvt", "both", 20, 200.0, 218.99), False),
    (Row("pmos_rvt", "nbti", 44, -220.0, -264.99), True),
    (Row("pmos_rvt", "nbti", 44, -220.0, -265.01), False),
    (Row("pmos_rvt", "both", 10, -220.0, -229.01), True),
    (Row("pmos_rvt", "both", 10, -220.0, -228.99), False),
])
def test_judge_requested_shift(row, passes):
    assert (judge([row]) == []) is passes


@pytest.mark.parametrize("model, mode", [("nmos_rvt", "nbti"), ("pmos_rvt", "pbti")])
@pytest.mark.parametrize("drift, passes", [(0.09, True), (-0.09, True), (0.11, False), (-0.11, False)])
def test_judge_untouched_polarity(model, mode, drift, passes):
    fresh = 200.0 if model == "nmos_rvt" else -220.0
    assert (judge([Row(model, mode, 44, fresh, fresh + drift)]) == []) is passes


def test_judge_rejects_wrong_sign():
    [failure] = judge([Row("pmos_rvt", "nbti", 44, -220.0, -176.0)])
    assert "pmos_rvt nbti44" in failure and "+44.000" in failure


# the move is aged minus fresh, so swapping the two values must flip the verdict
@pytest.mark.parametrize("row, passes", [
    (Row("nmos_rvt", "pbti", 44, 200.0, 244.0), True),
    (Row("nmos_rvt", "pbti", 44, 244.0, 200.0), False),
    (Row("pmos_rvt", "nbti", 44, -220.0, -264.0), True),
    (Row("pmos_rvt", "nbti", 44, -264.0, -220.0), False),
])
def test_judge_uses_order_of_fresh_and_aged(row, passes):
    assert (judge([row]) == []) is passes


# ROWS
def _values():
    values = {}
    for model in shift.POLARITIES:
        values[(model, "fresh", 0)] = 0.25
        for mode in corners.MODES:
            for shift_mv in shift.SHIFTS_MV:
                values[(model, mode, shift_mv)] = 0.25 + expected_mv(model, mode, shift_mv) * 1e-3
    return values


def test_rows_from_complete_values_pass():
    rows = rows_from(_values())
    assert len(rows) == len(shift.POLARITIES) * len(corners.MODES) * len(shift.SHIFTS_MV)
    assert judge(rows) == []


@pytest.mark.parametrize("missing", [("nmos_rvt", "fresh", 0), ("pmos_rvt", "both", 30)])
def test_rows_from_missing_entry_raises(missing):
    values = _values()
    del values[missing]
    with pytest.raises(KeyError):
        rows_from(values)


# SECOND SIMULATION
def _figard_threshold(corner):
    return jobs.runner().execute(shift.threshold_run("nmos_rvt", corner, 25.0))["vth"]


def _second_threshold(folder, dvthn):
    deck = Template(SECOND_DECK.read_text()).substitute(card=kit.model_card(), osdi=kit.osdi_model(), dvthn=dvthn)
    path = folder / f"threshold_{dvthn}.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=120)
    match = re.search(r"^vt = (\S+)$", result.stdout, re.MULTILINE)
    assert match, result.stdout + result.stderr
    return float(match.group(1))


@pytest.mark.spice
def test_threshold_agrees_with_second_simulation(tmp_path):
    states = [corners.Corner(0.7), corners.Corner(0.7, "pbti", 44)]
    context = jobs.Context(str(kit.osdi_model()), str(tmp_path / "runs"), str(tmp_path / "cache"))
    figard_values, failures = jobs.run_all(context, [(_figard_threshold, (corner,)) for corner in states], jobs=1)
    assert failures == []

    second_values = [_second_threshold(tmp_path, corner.dvthn) for corner in states]
    for figard_volts, second_volts in zip(figard_values, second_values):
        assert figard_volts == pytest.approx(second_volts, abs=0.5e-3)
    assert second_values[1] - second_values[0] == pytest.approx(0.044, abs=1e-3)
