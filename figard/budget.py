import csv
from collections import defaultdict
from pathlib import Path

def read_runs(runs_folder):
    """Every simulation that the workers logged: (bench, deck title, supply, seconds)."""
    rows = []
    for path in sorted(Path(runs_folder).glob("w*/runs.csv")):
        with open(path, newline="") as stream:
            for number, fields in enumerate(csv.reader(stream), 1):
                if len(fields) != 4:
                    raise ValueError(f"{path}:{number}: expected 4 fields, found {len(fields)}")
                measure, title, supply, seconds = fields
                try:
                    rows.append((measure, title, float(supply) if supply else None, float(seconds)))
                except ValueError:
                    raise ValueError(f"{path}:{number}: garbled supply or seconds") from None
    if not rows:
        raise ValueError(f"no simulation log under {runs_folder}")
    return rows


def summarise(rows):
    """Runs grouped by bench, cell and supply, read from deck titles such as "figard pin capacitance of CELL; ..."."""
    groups = defaultdict(list)
    for measure, title, supply, seconds in rows:
        kind, separator, rest = title.removeprefix("figard ").partition(" of ")
        cell = rest.split(";")[0].split(" ")[0]
        if not title.startswith("figard ") or not separator or not cell:
            raise ValueError(f"deck title {title!r} names no bench and cell")
        groups[(kind, cell, supply)].append(seconds)
    table = []
    for (kind, cell, supply), seconds in sorted(groups.items(), key=lambda item: (item[0][0], item[0][1],
                                                                                   item[0][2] or 0)):
        table.append((kind, cell, supply, len(seconds), sum(seconds) / len(seconds), sum(seconds)))
    return table


def report(table):
    lines = ["| bench | cell | supply V | runs | mean s a run | core s |", "|---|---|---|---|---|---|"]
    for kind, cell, supply, count, mean, total in table:
        volts = "" if supply is None else f"{supply:.2f}"
        lines.append(f"| {kind} | {cell} | {volts} | {count} | {mean:.3f} | {total:.1f} |")
    total = sum(row[5] for row in table)
    count = sum(row[3] for row in table)
    lines.append(f"| all | | | {count} | {total / count:.3f} | {total:.1f} |")
    return "\n".join(lines)
