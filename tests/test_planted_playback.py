import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PATCH = ROOT / "tests" / "faults" / "playback_ratio_divided.patch"
CORNERS = ("tt_0p70v_fresh", "tt_0p70v_both44")

# The aged table's own value at each unseen point stands in for the direct run, so the count is of playback misses
# that come from the playback alone.
COUNT_MISSES = """
import sys
from pathlib import Path
from figard import cells, derate, verify, written
from figard.characterise import Build
from figard.compare import ArcCheck, ArcRow
from figard.corners import parse
from figard.tables import table_value

build, corner = Build(Path(sys.argv[1])), parse("tt_0p70v_both44")
rows = []
for name in ("INVx1", "NAND2xp33", "DFFHQNx1"):
    description = cells.load(name)
    tables = written.read_arc_tables(written.library_path(build, corner, description), description)
    for (number, table_name), table in tables.items():
        arc = description.arcs[number]
        row = ArcRow(corner.name, description.cell, f"{arc.related_pin}->{arc.pin}", table_name,
                     key=(description.cell, arc.pin, arc.related_pin, arc.timing_type, table_name))
        for point in verify.unseen_points(table.index_1, table.index_2):
            value = table_value(table, point)
            row.checks.append(ArcCheck(point, value, value))
        rows.append(row)
played = derate.playback_rows(rows, derate.corner_derates(["INVx1", "NAND2xp33", "DFFHQNx1"], corner, build))
print(sum(len(row.checks) for row in played), len(verify.misses(played)))
"""


def _copy(tmp_path, name):
    tree = tmp_path / name
    shutil.copytree(ROOT / "figard", tree / "figard", ignore=shutil.ignore_patterns("__pycache__"))
    return tree


def _count(tree, build):
    environment = dict(os.environ, PYTHONPATH=str(tree))
    result = subprocess.run([sys.executable, "-c", COUNT_MISSES, str(build)], cwd=tree, env=environment,
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stderr
    points, misses = (int(word) for word in result.stdout.split())
    return points, misses


def test_playback_misses_a_divided_ratio(tmp_path):
    build = tmp_path / "build"
    for corner in CORNERS:
        shutil.copytree(ROOT / "lib" / "samples" / corner, build / "lib" / corner)
    clean, planted = _copy(tmp_path, "clean"), _copy(tmp_path, "planted")
    subprocess.run(["patch", "-p1", "-s", "-i", str(PATCH)], cwd=planted, check=True)

    points, misses = _count(clean, build)
    assert points > 100 and misses == 0
    points_planted, misses_planted = _count(planted, build)
    assert points_planted == points and misses_planted > points // 4
