import shutil
import subprocess
import tomllib
from dataclasses import replace
from pathlib import Path

import pytest

from figard import cells, cli, corners, kit, signoff_config

ROOT = Path(__file__).resolve().parent.parent
COMMITTED = ROOT / "signoff" / "figard.toml"
RELEASE = ROOT / "signoff" / "release.toml"
SMALL = ROOT / "signoff" / "figard-small.toml"
SOURCES = {"committed": COMMITTED, "release": RELEASE, "small": SMALL}
ALL_NAMES = [corner.name for corner in corners.all_corners(0.7)]


def _corners(source):
    return tomllib.loads(SOURCES[source].read_text())["corner"]


def test_committed_file_is_current():
    assert COMMITTED.read_text() == signoff_config.render(), \
        "signoff/figard.toml is stale; run figard signoff-config and commit the file"


def test_committed_file_covers_the_sample():
    data = tomllib.loads(COMMITTED.read_text())
    assert [corner["name"] for corner in data["corner"]] == list(corners.SAMPLE_CORNERS)
    assert [rebuilt["committed"] for rebuilt in data["rebuilt"]] == \
        [f"lib/samples/{name}/*.lib" for name in corners.SAMPLE_CORNERS]
    assert len(data["library"]["cells"]) == len(corners.SAMPLE_CELLS)


def test_small_file_is_current():
    assert SMALL.read_text() == signoff_config.render_small(), \
        "signoff/figard-small.toml is stale; run figard signoff-config --small and commit the file"


def test_small_file_covers_the_small_sample_alone():
    data = tomllib.loads(SMALL.read_text())
    assert [corner["name"] for corner in data["corner"]] == list(corners.SMALL_SAMPLE_CORNERS)
    assert data["library"]["cells"] == [cells.load(name).cell for name in corners.SMALL_SAMPLE_CELLS]
    assert "rebuilt" not in data and "fault" not in data
    assert not set(corners.SMALL_SAMPLE_CELLS) & set(corners.SAMPLE_CELLS)


def test_committed_samples_hold_every_ci_cell_at_the_rebuilt_corners():
    held = corners.ci_cells()
    for name in corners.SAMPLE_CORNERS:
        found = {path.stem for path in (ROOT / "lib" / "samples" / name).glob("*.lib")}
        assert found == {cells.load(short).cell for short in held[name]}, name


@pytest.mark.parametrize("source", ["committed", "release", "small"])
def test_unlike_kit_on_every_corner_but_nominal_fresh(source):
    for corner in _corners(source):
        if corner["name"] == "tt_0p70v_fresh":
            assert "unlike_kit" not in corner
        else:
            assert corner["unlike_kit"], corner["name"]


@pytest.mark.parametrize("source", ["committed", "release", "small"])
def test_params_follow_the_corner(source):
    names = tomllib.loads(SOURCES[source].read_text())["library"]["cells"]
    for entry in _corners(source):
        corner = corners.parse(entry["name"])
        assert entry["params"] == {"dvthn": corner.dvthn, "dvthp": corner.dvthp}
        assert (entry["vdd"], entry["temp"], entry["process"]) == (corner.vdd, corner.temperature, "tt")
        if source == "release":
            assert entry["lib"] == [f"build/lib/{corner.name}/*.lib"]
        else:
            assert entry["lib"] == [f"build/lib/{corner.name}/{name}.lib" for name in names]


@pytest.mark.parametrize("path", [COMMITTED, RELEASE, SMALL])
def test_include_names_the_limits_file(path):
    assert tomllib.loads(path.read_text())["include"] == "signoff/figard.limits.toml"
    limits = tomllib.loads((ROOT / "signoff" / "figard.limits.toml").read_text())
    assert limits["kind"] == "models"


def test_fault_patches_are_listed():
    faults = tomllib.loads(COMMITTED.read_text())["fault"]
    assert [fault["name"] for fault in faults] == ["shift_wrong_sign", "corner_shift_dropped", "derate_fresh_as_aged",
                                                   "eq3_first_power"]
    assert all((ROOT / fault["patch"]).is_file() for fault in faults)
    assert all((ROOT / fault["patch"]).read_text().startswith("Deliberate test bug") for fault in faults)


@pytest.mark.parametrize("name", sorted(path.stem for path in (ROOT / "tests" / "faults").glob("*.patch")))
def test_fault_patch_applies_to_this_tree(name, tmp_path):
    patch = ROOT / "tests" / "faults" / f"{name}.patch"
    target = patch.read_text().split("+++ b/")[1].split()[0]
    (tmp_path / target).parent.mkdir(parents=True)
    shutil.copy(ROOT / target, tmp_path / target)
    result = subprocess.run(["patch", "-p1", "--dry-run", "-F0", "-i", str(patch)], cwd=tmp_path,
                            capture_output=True, text=True)
    assert result.returncode == 0 and "offset" not in result.stdout, result.stdout


# RELEASE CONFIGURATION

def test_release_file_is_current():
    assert RELEASE.read_text() == signoff_config.render_release(), \
        "signoff/release.toml is stale; run figard signoff-config --release and commit the file"


def test_release_covers_every_corner_and_release_cell():
    data = tomllib.loads(RELEASE.read_text())
    assert [corner["name"] for corner in data["corner"]] == ALL_NAMES
    assert len(ALL_NAMES) == len(set(ALL_NAMES)) == 30
    assert data["library"]["cells"] == [cells.load(name).cell for name in corners.RELEASE_CELLS]
    assert data["library"]["netlist"] == "build/netlist/{cell}.sp"
    assert "rebuilt" not in data and "fault" not in data
    assert RELEASE.read_text().startswith("# Generated by `figard signoff-config --release`")


def test_release_shares_the_sample_corners():
    def settings(source):
        return {corner["name"]: {k: v for k, v in corner.items() if k != "lib"} for corner in _corners(source)}
    sample, release = settings("committed"), settings("release")
    assert sample == {name: release[name] for name in sample}
    assert settings("small") == {name: release[name] for name in corners.SMALL_SAMPLE_CORNERS}


@pytest.mark.parametrize("path", [COMMITTED, RELEASE, SMALL])
def test_signoff_accepts_the_configuration(path):
    signoff = shutil.which("signoff")
    assert signoff, "signoff is not on PATH, so the configuration cannot be validated"
    result = subprocess.run([signoff, "validate", str(path.relative_to(ROOT))], cwd=ROOT,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr


def test_release_check_passes_on_a_current_file(tmp_path, capsys):
    path = tmp_path / "release.toml"
    assert cli.main(["signoff-config", "--release", "--output", str(path)]) == 0
    assert path.read_text() == signoff_config.render_release()
    assert cli.main(["signoff-config", "--release", "--check", "--output", str(path)]) == 0
    assert "is current" in capsys.readouterr().out


@pytest.mark.parametrize("text", [
    signoff_config.render(),
    signoff_config.render_release().replace("dvthp = 0.044", "dvthp = 0.0"),
    signoff_config.render_release()[:-1],
    "[[corner]\nname = \n",
])
def test_release_check_fails_on_a_stale_or_garbled_file(tmp_path, capsys, text):
    path = tmp_path / "release.toml"
    path.write_text(text)
    assert cli.main(["signoff-config", "--release", "--check", "--output", str(path)]) == 1
    assert "figard signoff-config --release" in capsys.readouterr().err


def test_release_check_fails_on_a_missing_file(tmp_path, capsys):
    assert cli.main(["signoff-config", "--release", "--check", "--output", str(tmp_path / "absent.toml")]) == 1
    assert "absent.toml" in capsys.readouterr().err


def test_sample_check_fails_on_the_release_file(tmp_path):
    path = tmp_path / "figard.toml"
    path.write_text(signoff_config.render_release())
    assert cli.main(["signoff-config", "--check", "--output", str(path)]) == 1


@pytest.mark.parametrize("arguments, path", [([], "signoff/figard.toml"), (["--release"], "signoff/release.toml"),
                                             (["--small"], "signoff/figard-small.toml")])
def test_check_reads_the_committed_file_by_default(monkeypatch, capsys, arguments, path):
    monkeypatch.chdir(ROOT)
    assert cli.main(["signoff-config", *arguments, "--check"]) == 0
    assert capsys.readouterr().out == f"{path} is current\n"


def test_nominal_supply_comes_from_the_kit_header(monkeypatch):
    header = kit.read_header()
    assert signoff_config.render() == signoff_config.render(nominal=header.nom_voltage)

    # a kit whose tables were at 0.60 V would mark the 0.70 V fresh corner unlike the kit
    monkeypatch.setattr(kit, "read_header", lambda path=None: replace(header, nom_voltage=0.6))
    data = tomllib.loads(signoff_config.render())
    fresh = next(corner for corner in data["corner"] if corner["name"] == "tt_0p70v_fresh")
    assert fresh["unlike_kit"] == "the kit ships no tables at 0.70 V"
    release = tomllib.loads(signoff_config.render_release())
    assert [corner["name"] for corner in release["corner"]][0] == "tt_0p60v_fresh"
