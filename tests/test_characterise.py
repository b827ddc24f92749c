from dataclasses import replace
from types import SimpleNamespace

import pytest

from figard import cells, characterise, corners, jobs, kit
from figard.measure import MeasureError
from figard.measure.delay import STRETCHES, SettleError

KIT_SLEWS = (5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0)
KIT_LOADS = (0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08)


# WORST CAPACITANCE
@pytest.mark.parametrize("measured", [
    [{"rise": 0.61, "fall": 0.70}, {"rise": 0.65, "fall": 0.58}],
    [{"rise": 0.65, "fall": 0.58}, {"rise": 0.61, "fall": 0.70}],
])
def test_worst_capacitance_takes_each_edge_apart(measured):
    worst = characterise.worst_capacitance(measured)
    assert (worst.rise, worst.fall) == (0.65, 0.70)
    assert worst.rise_range == (0.61, 0.65) and worst.fall_range == (0.58, 0.70)


def test_worst_capacitance_of_nothing_raises():
    with pytest.raises(ValueError):
        characterise.worst_capacitance([])


# KIT SETTINGS
def test_thresholds_are_fractions():
    fractions = {"input": 0.5, "output": 0.5, "slew_lower": 0.1, "slew_upper": 0.9}
    expected = {f"{name}_{edge}": value for name, value in fractions.items() for edge in ("rise", "fall")}
    assert characterise.thresholds(kit.read_header()) == pytest.approx(expected)


def test_grid_of_flip_flop_arc():
    description = cells.load("DFFHQNx1")
    [arc] = description.arcs
    assert characterise.grid(description, arc) == (KIT_SLEWS, KIT_LOADS)


@pytest.mark.parametrize("change", [{"related_pin": "D"}, {"timing_type": "falling_edge"}, {"pin": "Q"}])
def test_grid_of_missing_arc_raises(change):
    description = cells.load("DFFHQNx1")
    with pytest.raises(KeyError):
        characterise.grid(description, replace(description.arcs[0], **change))


# WINDOW STRETCHES
class _Runner:
    def __init__(self, failures):
        self.failures = failures
        self.calls = 0

    def execute(self, run):
        self.calls += 1
        if self.calls <= self.failures:
            raise SettleError(f"edge A: output not settled at stretch {run}")
        return {"stretch": run}


def _bench(setup, description, arc, corner, slew, load, stretch):
    return stretch


def _point(monkeypatch, failures):
    runner = _Runner(failures)
    monkeypatch.setattr(jobs, "runner", lambda: runner)
    description = SimpleNamespace(cell="DFFHQNx1_ASAP7_75t_R")
    arc = SimpleNamespace(related_pin="CLK", pin="QN")
    corner = corners.parse("tt_0p50v_both44")
    return runner, lambda: characterise.measure_point(_bench, None, description, arc, corner, 40.0, 5.76)


def test_last_stretch_answers(monkeypatch):
    runner, measure = _point(monkeypatch, len(STRETCHES) - 1)
    assert measure() == {"stretch": STRETCHES[-1]}
    assert runner.calls == len(STRETCHES)


def test_point_fails_past_last_stretch(monkeypatch):
    runner, measure = _point(monkeypatch, len(STRETCHES))
    with pytest.raises(MeasureError) as caught:
        measure()
    assert not isinstance(caught.value, SettleError)
    message = str(caught.value)
    for part in ("DFFHQNx1_ASAP7_75t_R", "CLK->QN", "tt_0p50v_both44", "slew 40.0 ps", "load 5.76 fF",
                 f"stretch {STRETCHES[-1]}"):
        assert part in message
    assert runner.calls == len(STRETCHES)


# SEARCH ORDER ACROSS CORNERS
def test_search_order_puts_every_corner_after_those_it_predicts_from():
    ordered = characterise.search_order(list(reversed(corners.all_corners(0.7))), 0.7)
    names = [corner.name for corner in ordered]
    assert names[0] == "tt_0p70v_fresh"
    assert set(names[1:3]) == {"tt_0p60v_fresh", "tt_0p50v_fresh"}
    for position, corner in enumerate(ordered):
        earlier = characterise.earlier_corners(corner, ordered[:position], 0.7)
        later = characterise.earlier_corners(corner, ordered, 0.7)
        assert earlier == later, corner.name


@pytest.mark.parametrize("name, expected", [
    ("tt_0p70v_fresh", []),
    ("tt_0p50v_fresh", ["tt_0p70v_fresh"]),
    ("tt_0p60v_fresh", ["tt_0p70v_fresh"]),
    ("tt_0p70v_nbti10", ["tt_0p70v_fresh"]),
    ("tt_0p50v_both20", ["tt_0p50v_fresh", "tt_0p50v_both10"]),
    ("tt_0p50v_pbti44", ["tt_0p50v_fresh", "tt_0p50v_pbti10", "tt_0p50v_pbti20"]),
])
def test_earlier_corners(name, expected):
    every = corners.all_corners(0.7)
    found = characterise.earlier_corners(corners.parse(name), every, 0.7)
    assert sorted(corner.name for corner in found) == sorted(expected)


def test_the_sample_predicts_its_aged_0p70v_corners_from_the_fresh_one_only():
    ordered = characterise.search_order(corners.sample_corners(), 0.7)
    assert [corner.name for corner in ordered] == ["tt_0p70v_fresh", "tt_0p70v_both44", "tt_0p70v_nbti44",
                                                   "tt_0p70v_pbti44", "tt_0p50v_both44"]
    for position, corner in enumerate(ordered[1:4], start=1):
        assert [c.name for c in characterise.earlier_corners(corner, ordered[:position], 0.7)] == ["tt_0p70v_fresh"]


def test_a_corner_alone_needs_nothing():
    ordered = characterise.search_order([corners.parse("tt_0p50v_both44"), corners.parse("tt_0p70v_fresh")], 0.7)
    assert [corner.name for corner in ordered] == ["tt_0p70v_fresh", "tt_0p50v_both44"]
    assert characterise.earlier_corners(ordered[1], ordered[:1], 0.7) == []


# A CORNER THAT FAILS
def test_a_failed_corner_is_left_out_and_its_old_file_removed(tmp_path, monkeypatch):
    build = characterise.Build(tmp_path)
    old = build.libraries / "tt_0p70v_fresh" / "INVx1_ASAP7_75t_R.lib"
    old.parent.mkdir(parents=True)
    old.write_text("library (an earlier build) { }\n")

    def failing(context, tasks, jobs_count=None, weight=None):
        return [None] * len(tasks), [(0, MeasureError("no bracket"))]

    monkeypatch.setattr(jobs, "run_all", failing)
    _, written, failed = characterise.characterise(["INVx1"], [corners.parse("tt_0p70v_fresh")], build)
    assert written == []
    assert list(failed) == [("tt_0p70v_fresh", "INVx1")]
    assert "no bracket" in str(failed[("tt_0p70v_fresh", "INVx1")])
    assert not old.exists()
