import pytest

from figard import corners
from figard.corners import Corner

ALL = corners.all_corners(0.7)


def test_thirty_corners_with_unique_names():
    names = [corner.name for corner in ALL]
    assert len(ALL) == 30
    assert len(set(names)) == 30
    assert {"tt_0p70v_fresh", "tt_0p60v_fresh", "tt_0p50v_both44", "tt_0p70v_nbti10", "tt_0p60v_pbti20"} <= set(names)
    assert {corner.vdd for corner in ALL} == {0.7, 0.6, 0.5}
    assert all(corner.temperature == 25.0 for corner in ALL)


def test_each_supply_has_every_aging_state():
    for vdd in (0.7, 0.6, 0.5):
        states = {(corner.mode, corner.shift_mv) for corner in ALL if corner.vdd == vdd}
        assert states == {("fresh", 0)} | {(mode, shift) for mode in ("nbti", "pbti", "both") for shift in (10, 20, 44)}


# SHIFT PER MODE
@pytest.mark.parametrize("mode, dvthn, dvthp", [
    ("fresh", 0.0, 0.0),
    ("nbti", 0.0, 0.044),
    ("pbti", 0.044, 0.0),
    ("both", 0.044, 0.044),
])
def test_shift_per_mode(mode, dvthn, dvthp):
    corner = Corner(0.5, mode, 0 if mode == "fresh" else 44)
    assert corner.dvthn == pytest.approx(dvthn, abs=1e-12)
    assert corner.dvthp == pytest.approx(dvthp, abs=1e-12)
    assert corner.params() == {"vdd": 0.5, "dvthn": corner.dvthn, "dvthp": corner.dvthp}


@pytest.mark.parametrize("corner", ALL, ids=lambda corner: corner.name)
def test_shift_follows_the_name(corner):
    assert corner.dvthn == (corner.shift_mv * 1e-3 if corner.mode in ("pbti", "both") else 0.0)
    assert corner.dvthp == (corner.shift_mv * 1e-3 if corner.mode in ("nbti", "both") else 0.0)


# NAMES
@pytest.mark.parametrize("corner", ALL, ids=lambda corner: corner.name)
def test_parse_round_trip(corner):
    parsed = corners.parse(corner.name)
    assert parsed == corner
    assert parsed.name == corner.name


def test_known_names():
    assert corners.parse("tt_0p70v_fresh") == Corner(0.7)
    assert corners.parse("tt_0p50v_both44") == Corner(0.5, "both", 44)


@pytest.mark.parametrize("name, message", [
    ("ff_0p70v_fresh", "not of the form"),
    ("tt_0p70v", "not of the form"),
    ("tt_0p70_fresh", "not of the form"),
    ("tt_0p70v_both", "no shift"),
    ("tt_0p70v_fresh10", "no threshold shift"),
    ("tt_0p7v_fresh", "not canonical"),
    ("tt_0p70v_both044", "not canonical"),
    ("tt_0p70v_both-10", "unknown shift mode"),
    ("tt_0p70v_both0", "positive shift"),
    ("tt_0p70v_hci10", "unknown shift mode"),
    ("tt_0pxxv_fresh", "no readable supply"),
    ("tt_0p00v_fresh", "out of range"),
])
def test_garbled_name_raises(name, message):
    with pytest.raises(ValueError, match=message):
        corners.parse(name)


@pytest.mark.parametrize("arguments", [(0.7, "fresh", 10), (0.7, "both", -10), (0.7, "both", 0), (0.7, "nokit", 10),
                                       (0.0,), (2.5,)])
def test_invalid_corner_raises(arguments):
    with pytest.raises(ValueError):
        Corner(*arguments)


# CELLS CI BUILDS AT EACH CORNER
LEFT_TO_RELEASE = ("tt_0p70v_nbti44", "tt_0p70v_pbti44")
WHOLE_SAMPLE = ("tt_0p70v_fresh", "tt_0p70v_both44", "tt_0p50v_both44")


@pytest.mark.parametrize("name", LEFT_TO_RELEASE)
def test_flop_leaves_the_nbti_and_pbti_corners(name):
    assert corners.sample_cells(name) == ("INVx1", "NAND2xp33")


@pytest.mark.parametrize("name", WHOLE_SAMPLE)
def test_flop_stays_at_the_fresh_and_both_corners(name):
    assert corners.sample_cells(name) == ("INVx1", "NAND2xp33", "DFFHQNx1")


def test_logic_cells_stay_at_every_sample_corner():
    assert set(LEFT_TO_RELEASE + WHOLE_SAMPLE) == set(corners.SAMPLE_CORNERS)
    assert all({"INVx1", "NAND2xp33"} <= set(corners.sample_cells(name)) for name in corners.SAMPLE_CORNERS)


def test_release_only_names_sample_cells_and_corners():
    assert set(corners.RELEASE_ONLY) <= set(corners.SAMPLE_CELLS)
    assert all(set(names) <= set(corners.SAMPLE_CORNERS) for names in corners.RELEASE_ONLY.values())


def test_a_corner_outside_the_sample_takes_every_sample_cell():
    assert corners.sample_cells("tt_0p60v_nbti44") == corners.SAMPLE_CELLS


def test_default_cells_follow_the_corner_and_given_cells_are_a_product():
    held = corners.cells_by_corner(corners.SAMPLE_CORNERS)
    assert list(held) == list(corners.SAMPLE_CORNERS)
    assert [len(held[name]) for name in corners.SAMPLE_CORNERS] == [3, 2, 2, 3, 3]
    given = corners.cells_by_corner(LEFT_TO_RELEASE, ["DFFHQNx1", "INVx1"])
    assert given == {name: ("DFFHQNx1", "INVx1") for name in LEFT_TO_RELEASE}


def test_corner_groups_keep_the_first_seen_order():
    groups = corners.corner_groups(corners.cells_by_corner(corners.SAMPLE_CORNERS))
    assert groups == [(corners.SAMPLE_CELLS, WHOLE_SAMPLE), (("INVx1", "NAND2xp33"), LEFT_TO_RELEASE)]
    assert corners.corner_groups({}) == []


def test_full_and_modes_samples_split_the_sample_corners():
    assert corners.full_sample_corners() == WHOLE_SAMPLE
    assert corners.modes_sample() == (("INVx1", "NAND2xp33"), LEFT_TO_RELEASE)


@pytest.mark.parametrize("release_only, count", [
    ({}, 0),
    ({"DFFHQNx1": ("tt_0p70v_nbti44",), "NAND2xp33": ("tt_0p70v_pbti44",)}, 2),
])
def test_modes_sample_needs_one_cell_set(monkeypatch, release_only, count):
    monkeypatch.setattr(corners, "RELEASE_ONLY", release_only)
    with pytest.raises(ValueError, match=f"leaves {count} cell sets"):
        corners.modes_sample()


def test_ci_cells_follow_the_sample_per_corner():
    held = corners.ci_cells()
    assert held["tt_0p70v_fresh"] == ("INVx1", "NAND2xp33", "DFFHQNx1", "ICGx2")
    assert all(held[name] == ("INVx1", "NAND2xp33") for name in LEFT_TO_RELEASE)
    assert all(held[name] == corners.SAMPLE_CELLS for name in WHOLE_SAMPLE[1:])
    assert held["tt_0p70v_both10"] == held["tt_0p70v_both20"] == corners.FIT_SAMPLE_CELLS


def test_clock_gate_joins_the_small_sample_and_the_release():
    assert corners.SMALL_SAMPLE_CELLS == ("ICGx2",)
    assert corners.SMALL_SAMPLE_CORNERS == ("tt_0p70v_fresh",)
    assert corners.RELEASE_CELLS == ("INVx1", "NAND2xp33", "DFFHQNx1", "DFFLQNx2", "DHLx1", "ICGx2")
