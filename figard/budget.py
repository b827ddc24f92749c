import csv
import tempfile
import time
from collections import defaultdict
from pathlib import Path

AGING = ("fresh", "aged")
SOURCES = {"cold": "cold", "supply": "fresh, from 0.70 V", "shift": "aged, from earlier shifts"}


def read_runs(runs_folder):
    """Every simulation that the workers logged: (bench, deck title, supply, fresh or aged, seconds)."""
    rows = []
    for path in sorted(Path(runs_folder).glob("w*/runs.csv")):
        with open(path, newline="") as stream:
            for number, fields in enumerate(csv.reader(stream), 1):
                if len(fields) != 5:
                    raise ValueError(f"{path}:{number}: expected 5 fields, found {len(fields)}")
                measure, title, supply, aging, seconds = fields
                if aging not in AGING:
                    raise ValueError(f"{path}:{number}: aging {aging!r} is neither fresh nor aged")
                try:
                    rows.append((measure, title, float(supply) if supply else None, aging, float(seconds)))
                except ValueError:
                    raise ValueError(f"{path}:{number}: garbled supply or seconds") from None
    if not rows:
        raise ValueError(f"no simulation log under {runs_folder}")
    return rows


def summarise(rows):
    """Runs grouped by bench, cell, supply and aging, read from deck titles such as "figard pin capacitance of CELL"."""
    groups = defaultdict(list)
    for measure, title, supply, aging, seconds in rows:
        kind, separator, rest = title.removeprefix("figard ").partition(" of ")
        cell = rest.split(";")[0].split(" ")[0]
        if not title.startswith("figard ") or not separator or not cell:
            raise ValueError(f"deck title {title!r} names no bench and cell")
        groups[(kind, cell, supply, aging)].append(seconds)
    table = []
    for (kind, cell, supply, aging), seconds in sorted(groups.items(), key=lambda item: (
            item[0][0], item[0][1], item[0][2] or 0, item[0][3])):
        table.append((kind, cell, supply, aging, len(seconds), sum(seconds) / len(seconds), sum(seconds)))
    return table


def report(table):
    lines = ["| bench | cell | supply V | corner | runs | mean s a run | core s |", "|---|---|---|---|---|---|---|"]
    for kind, cell, supply, aging, count, mean, total in table:
        volts = "" if supply is None else f"{supply:.2f}"
        lines.append(f"| {kind} | {cell} | {volts} | {aging} | {count} | {mean:.3f} | {total:.1f} |")
    total = sum(row[6] for row in table)
    count = sum(row[4] for row in table)
    lines.append(f"| all | | | | {count} | {total / count:.3f} | {total:.1f} |")
    return "\n".join(lines)


def read_points(path):
    """Searched points of each constraint kind, cell, supply and prediction source: (kind, cell, supply, source,
    points, trials)."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no searched-point log {path}")
    totals = defaultdict(lambda: [0, 0])
    with open(path, newline="") as stream:
        for number, fields in enumerate(csv.reader(stream), 1):
            if len(fields) != 7:
                raise ValueError(f"{path}:{number}: expected 7 fields, found {len(fields)}")
            kind, cell, _, supply, source, points, trials = fields
            if source not in SOURCES:
                raise ValueError(f"{path}:{number}: unknown prediction source {source!r}")
            try:
                key = (kind, cell, float(supply), source)
                counts = (int(points), int(trials))
            except ValueError:
                raise ValueError(f"{path}:{number}: garbled supply or counts") from None
            if counts[0] <= 0 or counts[1] < counts[0]:
                raise ValueError(f"{path}:{number}: {counts[1]} trials for {counts[0]} points")
            totals[key][0] += counts[0]
            totals[key][1] += counts[1]
    if not totals:
        raise ValueError(f"{path} lists no searched points")
    return [(kind, cell, supply, source, points, trials)
            for (kind, cell, supply, source), (points, trials) in sorted(totals.items())]


def points_report(rows):
    """Trials a point per table kind, supply and prediction source, and over each source."""
    lines = ["| constraint | cell | supply V | predicted | points | trials | trials a point |",
             "|---|---|---|---|---|---|---|"]
    for kind, cell, supply, source, points, trials in rows:
        lines.append(f"| {kind} | {cell} | {supply:.2f} | {SOURCES[source]} | {points} | {trials} | "
                     f"{trials / points:.2f} |")
    for source, label in SOURCES.items():
        points = sum(row[4] for row in rows if row[3] == source)
        trials = sum(row[5] for row in rows if row[3] == source)
        if points:
            lines.append(f"| all | | | {label} | {points} | {trials} | {trials / points:.2f} |")
    return "\n".join(lines)


# START COMPARISON

def _timed(run):
    from figard import jobs

    start = time.perf_counter()
    jobs.runner().execute(run)
    return time.perf_counter() - start


def start_runs(setup, corner):
    """Runs of every sequential bench of DFFHQNx1 at one corner, as (bench, short run, full run) triples."""
    from figard import cells, jobs
    from figard.measure.sequential import clock_to_output_run, constraint_run, pulse_run

    description = cells.load("DFFHQNx1")
    arc = description.arcs[0]
    setup_rule, hold_rule, pulse_rule = description.constraints
    runs = []
    for slew, load in ((10.0, 1.44), (40.0, 5.76), (160.0, 23.04)):
        runs.append(("clock to output",) + tuple(clock_to_output_run(setup, description, arc, corner, slew, load,
                                                                     full=full) for full in (False, True)))
    # trial windows follow the settled capture at this corner, as in a search
    settled = jobs.runner().execute(constraint_run(setup, description, setup_rule, corner, True, 40.0, 40.0, None,
                                                   0.72))
    reference = (settled["delay"], settled["transition"])
    for rule, kind in ((setup_rule, "setup constraint"), (hold_rule, "hold constraint")):
        for offset in (0.0, 20.0, 40.0):
            runs.append((kind,) + tuple(constraint_run(setup, description, rule, corner, True, 40.0, 40.0, offset,
                                                       0.72, reference=reference, full=full)
                                        for full in (False, True)))
    for width in (0.5, 1.0, 2.0):
        runs.append(("pulse width",) + tuple(pulse_run(setup, description, pulse_rule, corner, True, 1, 40.0,
                                                       width * reference[0], 0.72, reference=reference, full=full)
                                             for full in (False, True)))
    return runs


def compare_job(setup, corner):
    """Seconds a run of each bench from the operating point and after an initialising cycle, uncached."""
    rows = []
    for bench, short, full in start_runs(setup, corner):
        rows.append((bench, corner.name, _timed(short), _timed(full)))
    return rows


def compare_starts(build, corner_list):
    """Both starts timed on one worker, with a cache of its own so that every run is simulated."""
    from figard import jobs
    from figard.characterise import prepare

    _, _, setup = prepare(["DFFHQNx1"], build)
    with tempfile.TemporaryDirectory() as cache:
        context = jobs.Context(build.context().osdi, str(build.folder / "runs-compare"), cache)
        values, failures = jobs.run_all(context, [(compare_job, (setup, corner)) for corner in corner_list], 1)
    if failures:
        raise failures[0][1]
    groups = defaultdict(lambda: [[], []])
    for rows in values:
        for bench, corner_name, short, full in rows:
            groups[(bench, corner_name)][0].append(short)
            groups[(bench, corner_name)][1].append(full)
    lines = ["| bench | corner | runs | s a run, operating point | s a run, initialising cycle | ratio |",
             "|---|---|---|---|---|---|"]
    for (bench, corner_name), (short, full) in sorted(groups.items()):
        mean_short, mean_full = sum(short) / len(short), sum(full) / len(full)
        lines.append(f"| {bench} | {corner_name} | {len(short)} | {mean_short:.3f} | {mean_full:.3f} | "
                     f"{mean_short / mean_full:.2f} |")
    return "\n".join(lines)
