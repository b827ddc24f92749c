import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
FAULTS = ROOT / "tests" / "faults"
CORNER = "tt_0p70v_fresh"

# The SPICE figures of the path at tt_0p70v_fresh stand in for the bench, from the bench's run at this corner
# (arrival, period and settled clock-to-output in ps by capture D edge), so that only OpenSTA runs here.
TIME_PATH = f"""
import sys
from pathlib import Path
from figard import path

folder = Path(sys.argv[1])
libraries = [Path(sys.argv[2]) / f"{{cell}}_ASAP7_75t_R.lib" for cell in ("DFFHQNx1", "NAND2xp33")]
stimulus = path.stimulus()
timed = path.time_with_sta(stimulus, libraries, folder / "tables", write_sdf=folder / "path.sdf")
annotated = path.time_with_sta(stimulus, libraries, folder / "sdf", sdf=folder / "path.sdf")
measured = {{"rise": path.Measured(112.73, 128.82, 52.67, 0), "fall": path.Measured(112.86, 116.83, 53.41, 0)}}
row = path.compare("{CORNER}", measured, timed, annotated)
print("\\n".join(row.miss_lines() + row.failure_lines()) or "PASS")
"""

MAP_COUNTER = f"""
import sys
from figard import mapping

result = mapping.check_corner("{CORNER}", ["INVx1", "NAND2xp33", "DFFHQNx1"], sys.argv[1])
print(result.line())
"""


def _copy(tmp_path, name, patch=None):
    tree = tmp_path / name
    for folder in ("figard", "sta", "synth"):
        shutil.copytree(ROOT / folder, tree / folder, ignore=shutil.ignore_patterns("__pycache__"))
    if patch is not None:
        subprocess.run(["patch", "-p1", "-s", "-i", str(FAULTS / f"{patch}.patch")], cwd=tree, check=True)
    return tree


def _run(tree, program, *arguments):
    environment = dict(os.environ, PYTHONPATH=str(tree), TMPDIR="/tmp")
    result = subprocess.run([sys.executable, "-c", program, *map(str, arguments)], cwd=tree, env=environment,
                            capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stderr
    return result.stdout.strip()


@pytest.mark.parametrize("patch, caught", [
    ("path_period_without_setup", "MISS timed path at tt_0p70v_fresh: capture D rise period"),
    ("sdf_one_digit", "MISS SDF at tt_0p70v_fresh"),
])
def test_the_path_check_catches_a_planted_bug(tmp_path, patch, caught):
    samples = ROOT / "lib" / "samples" / CORNER
    assert _run(_copy(tmp_path, "clean"), TIME_PATH, tmp_path / "clean_run", samples) == "PASS"
    assert caught in _run(_copy(tmp_path, "planted", patch), TIME_PATH, tmp_path / "planted_run", samples)


def test_the_mapping_check_catches_a_register_left_unmapped(tmp_path):
    build = tmp_path / "build"
    shutil.copytree(ROOT / "lib" / "samples" / CORNER, build / "lib" / CORNER)
    assert _run(_copy(tmp_path, "clean"), MAP_COUNTER, build).endswith("PASS")
    line = _run(_copy(tmp_path, "planted", "map_no_dfflibmap"), MAP_COUNTER, build)
    assert "FAIL" in line and "$_DFF" in line
