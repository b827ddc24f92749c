import json
from pathlib import Path

import pytest

from figard import path, release

CORNERS = ["tt_0p70v_fresh", "tt_0p70v_both4", "tt_0p70v_both44"]
KIT_CASES = Path(__file__).parent / "cases" / "kitcompare"


def _render(folder, signoff_report, explanations=KIT_CASES / "explained.rst"):
    return release.render(folder, signoff_report, CORNERS, KIT_CASES / "lib", explanations, KIT_CASES / "kit.lib",
                          ("INVx1", "NAND2xp33", "DFFHQNx1"))


def _report(items, verdict="PASS", figures=None):
    return {"verdict": verdict, "figures": figures or {"kit_median_error_tt_0p70v_fresh_pct": 8.5},
            "checks": {"arcs": {"status": "pass", "items": items}}}


COMMIT = "0123456789abcdef0123456789abcdef01234567"
PATH_TABLE = "\n".join([path.TABLE_HEADER, "|---|---|---|---|---|---|---|---|---|---|",
                        "| tt_0p70v_fresh | rise | 112.73 | 113.34 | +0.54 | 128.82 | 128.57 | -0.19 | 113.345 | PASS |"])


def _folder(tmp_path, times=None, report=None):
    folder = tmp_path / "release"
    folder.mkdir()
    for step, seconds in (("characterise", "3600 20000 100"), ("verify", "600 4000 10"), ("map", "20 30 2"),
                          ("derate", "30 40 5"), ("signoff", "1800 9000 50")):
        (folder / f"{step}.command").write_text(f"PYTHONPATH=/x/y build/venv/bin/python -m figard {step} --corners all\n")
        (folder / f"{step}.commit").write_text(COMMIT + ("\n M figard/cli.py\n" if step == "signoff" else "\n"))
        (folder / f"{step}.status").write_text("0\n")
        (folder / f"{step}.time").write_text(seconds + "\n")
    if times is not None:
        times(folder)
    (folder / "characterise.log").write_text(
        "wrote build/lib/x.lib\n"
        "release:liberty:DFFHQNx1_ASAP7_75t_R/tt_0p70v_both44/present    left out: constraint: SearchError: no bracket\n")
    (folder / "verify.md").write_text(f"| table |\n\n{PATH_TABLE}\n\nverify: 10 points, worst +1.00 ps, PASS\n")
    (folder / "map.log").write_text("tt_0p70v_fresh  DFFHQNx1_ASAP7_75t_R 4, INVx1_ASAP7_75t_R 11  PASS\n")
    path = tmp_path / "report.json"
    path.write_text(json.dumps(report if report is not None else _report([
        {"name": "DFFHQNx1_ASAP7_75t_R/tt_0p70v_both44/cell_rise", "status": "pass"},
        {"name": "DFFHQNx1_ASAP7_75t_R/tt_0p70v_both4/cell_rise", "status": "fail"},
        {"name": "DFFHQNx1_ASAP7_75t_R/tt_0p70v_both4/cell_fall", "status": "pass"},
        {"name": "run", "status": "pass"},
    ])))
    return folder, path


def test_items_are_counted_by_whole_corner_name(tmp_path):
    folder, path = _folder(tmp_path)
    _, _, _, counts = release.read_signoff(path, CORNERS)
    assert counts[("arcs", "tt_0p70v_both44")] == [1, 1]
    assert counts[("arcs", "tt_0p70v_both4")] == [1, 2]
    assert counts[("arcs", "")] == [1, 1]


def test_report_names_commit_times_medians_and_left_out_corners(tmp_path):
    folder, path = _folder(tmp_path)
    text = _render(folder, path)
    assert "is SIGNOFF PASS" in text
    assert "| characterise | 0123456789ab | clean | 0 | 1.00 h | 5.58 h |" in text
    assert "| signoff | 0123456789ab | uncommitted changes | 0 |" in text
    assert "    figard verify --corners all" in text
    assert "- kit_median_error_tt_0p70v_fresh_pct: 8.50 %" in text
    assert "`release:liberty:DFFHQNx1_ASAP7_75t_R/tt_0p70v_both44/present`: constraint: SearchError" in text
    assert "verify: 10 points, worst +1.00 ps, PASS" in text
    assert "| tt_0p70v_both4 | 1/2 |" in text
    assert "| tt_0p70v_fresh | rise | 112.73 | 113.34 |" in text
    assert "every corner passed" in text and "    tt_0p70v_fresh  DFFHQNx1_ASAP7_75t_R 4" in text


@pytest.mark.parametrize("change", [
    lambda folder: (folder / "verify.md").write_text("verify: 10 points, PASS\n"),
    lambda folder: (folder / "verify.md").write_text(f"{path.TABLE_HEADER}\n\nverify: 10 points, PASS\n"),
    lambda folder: (folder / "map.log").write_text("nothing mapped\n"),
    lambda folder: (folder / "map.log").unlink(),
], ids=["no_path_table", "empty_path_table", "no_corner_mapped", "no_map_log"])
def test_missing_path_table_or_mapping_fails(tmp_path, change):
    folder, path_json = _folder(tmp_path)
    change(folder)
    with pytest.raises((ValueError, FileNotFoundError)):
        _render(folder, path_json)


def test_constraints_against_the_kit_are_shown_with_their_explanation(tmp_path):
    folder, path_json = _folder(tmp_path)
    text = _render(folder, path_json)
    assert "## Fresh constraints against the kit" in text
    assert "| DFFHQNx1 | D | setup_rising | fall_constraint | 6 | 1 | +3.01 | 80 / 40 | +0.00 |" in text
    assert "### DFFHQNx1 D setup_rising fall_constraint" in text


def test_a_constraint_table_past_three_ps_without_an_explanation_fails(tmp_path):
    folder, path_json = _folder(tmp_path)
    note = tmp_path / "note.rst"
    note.write_text("Constraints against the kit\n===========================\n\nNo explanation yet.\n")
    with pytest.raises(ValueError, match="no explanation of DFFHQNx1 D setup_rising fall_constraint"):
        _render(folder, path_json, note)


def test_a_failed_corner_of_the_map_step_is_said(tmp_path):
    folder, path_json = _folder(tmp_path)
    (folder / "map.log").write_text("tt_0p70v_fresh  INVx1_ASAP7_75t_R 11  FAIL missing library\n")
    assert "a corner failed" in _render(folder, path_json)


@pytest.mark.parametrize("times", [
    lambda folder: (folder / "verify.time").unlink(),
    lambda folder: (folder / "signoff.command").unlink(),
    lambda folder: (folder / "verify.time").write_text("600 4000\n"),
    lambda folder: (folder / "verify.status").write_text("ok\n"),
    lambda folder: (folder / "verify.commit").write_text("abc123\n"),
    lambda folder: (folder / "verify.commit").write_text(""),
], ids=["no_time", "no_command", "two_times", "status_not_a_number", "short_commit", "empty_commit"])
def test_missing_or_garbled_steps_fail(tmp_path, times):
    folder, path = _folder(tmp_path, times=times)
    with pytest.raises(ValueError):
        _render(folder, path)


@pytest.mark.parametrize("report", [
    {"figures": {}, "checks": {}},
    {"verdict": "PASS", "figures": {}, "checks": {}},
    {"verdict": "PASS", "figures": {}, "checks": {"arcs": {"status": "pass", "items": [{"status": "pass"}]}}},
    {"verdict": "PASS", "figures": {}, "checks": {"arcs": {"items": []}}},
], ids=["no_verdict", "no_checks", "item_without_name", "check_without_status"])
def test_garbled_signoff_report_fails(tmp_path, report):
    folder, path = _folder(tmp_path, report=report)
    with pytest.raises(ValueError):
        _render(folder, path)


def test_missing_signoff_report_fails(tmp_path):
    folder, path = _folder(tmp_path)
    path.unlink()
    with pytest.raises(ValueError, match="no signoff report"):
        _render(folder, path)


@pytest.mark.parametrize("text", ["| table |\n", "verify: 1 PASS\nverify: 2 FAIL\n"])
def test_verify_summary_must_be_one_line(tmp_path, text):
    folder, path = _folder(tmp_path)
    (folder / "verify.md").write_text(text)
    with pytest.raises(ValueError, match="summary line"):
        _render(folder, path)


def test_a_step_from_an_empty_cache_is_reported_beside_its_resumption(tmp_path):
    folder, path = _folder(tmp_path)
    cold = folder / release.COLD
    cold.mkdir()
    for suffix, text in (("command", "figard characterise --corners all\n"), ("commit", COMMIT + "\n"),
                         ("status", "0\n"), ("time", "1800 12000 100\n")):
        (cold / f"characterise.{suffix}").write_text(text)
    text = _render(folder, path)
    assert "| characterise, from an empty cache | 0123456789ab | clean | 0 | 0.50 h | 3.36 h |" in text
    assert "| characterise | 0123456789ab | clean | 0 | 1.00 h |" in text


def test_a_garbled_step_from_an_empty_cache_fails(tmp_path):
    folder, path = _folder(tmp_path)
    cold = folder / release.COLD
    cold.mkdir()
    (cold / "characterise.command").write_text("figard characterise\n")
    with pytest.raises(ValueError, match="left no"):
        _render(folder, path)


def test_derate_report_is_headed_by_its_run(tmp_path):
    folder, _ = _folder(tmp_path)
    (folder / "derate.md").write_text("Derates of each aged library.\n")
    text = release.render_derate(folder)
    assert f"release build of commit {COMMIT[:12]}." in text
    assert "`figard derate --corners all`" in text
    assert "verify: 10 points, worst +1.00 ps, PASS" in text
    assert text.endswith("Derates of each aged library.\n")


def test_derate_report_needs_the_step_and_its_report(tmp_path):
    folder, _ = _folder(tmp_path)
    with pytest.raises(ValueError, match="wrote no report"):
        release.render_derate(folder)
    (folder / "derate.md").write_text("x\n")
    (folder / "derate.status").unlink()
    with pytest.raises(ValueError, match="the derate step left no"):
        release.render_derate(folder)
