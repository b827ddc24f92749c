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
