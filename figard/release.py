import json
import re
from collections import defaultdict
from pathlib import Path

from figard.corners import RELEASE_CELLS

STEPS = ("characterise", "verify", "map", "signoff", "derate")
COLD = "cold"  # subfolder with the records of steps first run from an empty cache
SHOWN = re.compile(r"^(PYTHONPATH=\S+ )?\S*python\S* -m figard ")  # the interpreter and path as make ran them
LEFT_OUT = re.compile(r"^(release:liberty:\S+)\s+left out: (.*)$")


def read_step(folder, step):
    """What make release left of one step: command, commit, whether the tree was clean, exit status and wall, user
    and system seconds."""
    folder = Path(folder)
    files = {kind: folder / f"{step}.{kind}" for kind in ("command", "commit", "status", "time")}
    missing = [str(path) for path in files.values() if not path.is_file()]
    if missing:
        raise ValueError(f"the {step} step left no {', '.join(missing)}; run make release-{step}")
    command = SHOWN.sub("figard ", files["command"].read_text().strip())
    commit, *changes = files["commit"].read_text().splitlines() or [""]
    if not re.fullmatch(r"[0-9a-f]{40}", commit):
        raise ValueError(f"{files['commit']}: {commit!r} is not a commit")
    try:
        status = int(files["status"].read_text())
        wall, user, system = (float(field) for field in files["time"].read_text().split())
    except ValueError:
        raise ValueError(f"the {step} step's exit status or times are garbled") from None
    return {"command": command, "commit": commit, "clean": not any(changes), "status": status,
            "wall": wall, "core": user + system}


def read_signoff(path, corner_names):
    """Verdict, figures and items passed and judged per check and corner from signoff's report.json."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no signoff report")
    try:
        report = json.loads(path.read_text())
        verdict, figures, checks = report["verdict"], report["figures"], report["checks"]
        counts = defaultdict(lambda: [0, 0])
        states = {}
        for check, result in checks.items():
            states[check] = result["status"]
            for item in result["items"]:
                name = item["name"]
                corner = next((c for c in corner_names if re.search(rf"(^|[/:. ]){c}($|[/:. ])", name)), "")
                counts[(check, corner)][1] += 1
                counts[(check, corner)][0] += item["status"] == "pass"
    except (ValueError, KeyError, TypeError, AttributeError) as error:
        raise ValueError(f"{path}: garbled signoff report ({type(error).__name__}: {error})") from None
    if not checks:
        raise ValueError(f"{path}: the signoff report holds no check")
    return verdict, figures, states, dict(counts)


def left_out(log):
    """Pending rows that the characterisation printed for the corners it left out."""
    rows = []
    for line in Path(log).read_text().splitlines():
        match = LEFT_OUT.match(line)
        if match:
            rows.append(match.groups())
    return rows


def verify_summary(path):
    lines = [line for line in Path(path).read_text().splitlines() if line.startswith("verify:")]
    if len(lines) != 1:
        raise ValueError(f"{path}: expected one summary line, found {len(lines)}")
    return lines[0]


def path_table(path):
    """The timed-path table of the verify report, its header row to the first blank line."""
    from figard.path import TABLE_HEADER

    lines = Path(path).read_text().splitlines()
    starts = [number for number, line in enumerate(lines) if line == TABLE_HEADER]
    if len(starts) != 1:
        raise ValueError(f"{path}: expected one timed-path table, found {len(starts)}")
    table = []
    for line in lines[starts[0]:]:
        if not line.strip():
            break
        table.append(line)
    if len(table) < 3:
        raise ValueError(f"{path}: the timed-path table has no rows")
    return table


def map_lines(path):
    """The line of each corner that the map step printed, and whether every corner passed."""
    lines = [line for line in Path(path).read_text().splitlines() if line.startswith("tt_")]
    if not lines:
        raise ValueError(f"{path}: the map step printed no corner")
    return lines, all(line.endswith("  PASS") for line in lines)


def _hours(seconds):
    return f"{seconds / 3600:.2f} h"


def render(folder, signoff_report, corner_names, libraries, explanations, kit_library=None, cell_names=RELEASE_CELLS):
    """The release report from the steps' records in folder, with the fresh constraint tables in libraries (the
    build's library folder of the nominal fresh corner) against the kit's SEQ library, or kit_library."""
    from figard import kit, kitcompare

    folder = Path(folder)
    steps = {step: read_step(folder, step) for step in STEPS}

    # a step first run from an empty cache and kept apart before it was resumed
    cold = folder / COLD
    if cold.is_dir():
        steps = {**{f"{step}, from an empty cache": read_step(cold, step) for step in STEPS
                    if (cold / f"{step}.command").is_file()}, **steps}
    verdict, figures, states, counts = read_signoff(signoff_report, corner_names)
    rows = left_out(folder / "characterise.log")
    verified = verify_summary(folder / "verify.md")
    timed = path_table(folder / "verify.md")
    mapped, all_mapped = map_lines(folder / "map.log")
    kit_library = Path(kit_library) if kit_library is not None else kit.shipped_lib("SEQ")
    against_kit = kitcompare.section(kitcompare.differences(libraries, cell_names, kit_library),
                                     kitcompare.read_explanations(explanations), Path(libraries).name, kit_library)

    lines = ["# Release build", "",
             "Generated by `figard release-report` from the steps of `make release`. The verdict in the report.json "
             f"of `signoff run signoff/release.toml` is SIGNOFF {verdict}.", "",
             "| step | commit | tree | exit status | wall | core (user and system) |", "|---|---|---|---|---|---|"]
    for step, record in steps.items():
        tree = "clean" if record["clean"] else "uncommitted changes"
        lines.append(f"| {step} | {record['commit'][:12]} | {tree} | {record['status']} | {_hours(record['wall'])} | "
                     f"{_hours(record['core'])} |")
    lines += ["", "Commands, in order:", ""]
    lines += [f"    {record['command']}" for record in steps.values()]

    lines += ["", "## Signoff", "", "| check | status | items passed | items |", "|---|---|---|---|"]
    for check, state in states.items():
        passed = sum(counts[key][0] for key in counts if key[0] == check)
        judged = sum(counts[key][1] for key in counts if key[0] == check)
        lines.append(f"| {check} | {state} | {passed} | {judged} |")
    medians = {name: value for name, value in figures.items() if "median" in name}
    lines += ["", "Kit median error, as signoff's `reference` check reported it:", ""]
    lines += [f"- {name}: {value:.2f} %" for name, value in sorted(medians.items())] or ["- none reported"]

    checks = list(states)
    lines += ["", "### Items passed and judged per corner", "",
              "| corner | " + " | ".join(checks) + " |", "|---|" + "---|" * len(checks)]
    for corner in [*corner_names, ""]:
        cells = []
        for check in checks:
            passed, judged = counts.get((check, corner), (0, 0))
            cells.append(f"{passed}/{judged}" if judged else "")
        if any(cells):
            lines.append(f"| {corner or 'not by corner'} | " + " | ".join(cells) + " |")

    lines += ["", "## Unseen points", "", "The summary line of the report that `figard verify` wrote:", "", verified, "",
              "The table of every point is `verify.md` in the build's release folder (`build/release`); it is not "
              "committed.", "",
              "## Timed path", "",
              "The path of `sta/path.v` in SPICE against OpenSTA on the corner's libraries, and the arrival with the "
              "path's SDF read back, from the same report:", "", *timed, "",
              "## Mapping", "",
              f"The map step mapped the counter of `synth/` with each corner's libraries and timed it in OpenSTA; "
              f"{'every corner passed' if all_mapped else 'a corner failed'}. Cells by corner, as it printed them:",
              "", *[f"    {line}" for line in mapped], "",
              "## Fresh constraints against the kit", "", *against_kit, "",
              "## Left out of the written library", ""]
    lines += [f"- `{key}`: {reason}" for key, reason in rows] or ["- none"]
    return "\n".join(lines) + "\n"


def render_derate(folder):
    """The derate step's report, headed by the run that made it."""
    folder = Path(folder)
    record = read_step(folder, "derate")
    path = folder / "derate.md"
    if not path.is_file():
        raise ValueError(f"{path}: the derate step wrote no report; run make release-derate")
    summary_line = verify_summary(folder / "verify.md")
    tree = "" if record["clean"] else ", with uncommitted changes"
    lines = ["# Derates", "",
             f"Generated by `figard release-report` from the release build of commit {record['commit'][:12]}{tree}. "
             f"The derate step ran `{record['command']}` and ended with exit status {record['status']}. The derate "
             "scripts it wrote are `sta/derate_CORNER.tcl`, and the full tables are in the build's `derate` folder, "
             "which is not committed.", "",
             "The playback of these derates at the unseen points is part of `figard verify`, whose summary line for "
             "the same build was:", "", summary_line, "", ""]
    return "\n".join(lines) + path.read_text()
