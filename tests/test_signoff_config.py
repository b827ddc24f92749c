import tomllib
from pathlib import Path

import pytest

from figard import corners, signoff_config

ROOT = Path(__file__).resolve().parent.parent
COMMITTED = ROOT / "signoff" / "figard.toml"
ALL_NAMES = [corner.name for corner in corners.all_corners(0.7)]


def _corners(source):
    text = COMMITTED.read_text() if source == "committed" else signoff_config.render(corner_names=ALL_NAMES)
    return tomllib.loads(text)["corner"]


def test_committed_file_is_current():
    assert COMMITTED.read_text() == signoff_config.render(), \
        "signoff/figard.toml is stale; run figard signoff-config and commit the file"


def test_committed_file_covers_the_sample():
    data = tomllib.loads(COMMITTED.read_text())
    assert [corner["name"] for corner in data["corner"]] == list(corners.SAMPLE_CORNERS)
    assert [rebuilt["committed"] for rebuilt in data["rebuilt"]] == \
        [f"lib/samples/{name}/*.lib" for name in corners.SAMPLE_CORNERS]
    assert len(data["library"]["cells"]) == len(corners.SAMPLE_CELLS)


@pytest.mark.parametrize("source", ["committed", "all"])
def test_unlike_kit_on_every_corner_but_nominal_fresh(source):
    for corner in _corners(source):
        if corner["name"] == "tt_0p70v_fresh":
            assert "unlike_kit" not in corner
        else:
            assert corner["unlike_kit"], corner["name"]


@pytest.mark.parametrize("source", ["committed", "all"])
def test_params_follow_the_corner(source):
    for entry in _corners(source):
        corner = corners.parse(entry["name"])
        assert entry["params"] == {"dvthn": corner.dvthn, "dvthp": corner.dvthp}
        assert (entry["vdd"], entry["temp"], entry["process"]) == (corner.vdd, corner.temperature, "tt")
        assert entry["lib"] == [f"build/lib/{corner.name}/*.lib"]


def test_include_names_the_limits_file():
    assert tomllib.loads(COMMITTED.read_text())["include"] == "signoff/figard.limits.toml"
    limits = tomllib.loads((ROOT / "signoff" / "figard.limits.toml").read_text())
    assert limits["kind"] == "models"


def test_fault_patches_are_listed():
    faults = tomllib.loads(COMMITTED.read_text())["fault"]
    assert [fault["name"] for fault in faults] == ["shift_wrong_sign", "corner_shift_dropped"]
    assert all((ROOT / fault["patch"]).is_file() for fault in faults)
