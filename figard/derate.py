import csv
import math
import statistics
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from figard import cells, corners, fit, sta
from figard.compare import ArcCheck, ArcRow, Check, Row, points_part, slews
from figard.tables import Table, _bracket, linear, table_value
from figard.written import DELAY_TABLES, library_path, read_arc_tables, read_constraint_tables

RATIO_FLOOR_PS = 1.0  # a ratio is given only where the fresh entry is at least this
SETUP_TYPES = ("setup_rising", "setup_falling")
HOLD_TYPES = ("hold_rising", "hold_falling")
RATIO, INCREASE = "ratio", "increase"
RATIO_STEP = 1e-4  # the script's factors are rounded up to this
INCREASE_STEP_PS = 1e-3


# ONE TABLE

@dataclass(frozen=True)
class Derate:
    corner: str  # aged corner
    fresh_corner: str
    cell: str  # full kit name
    pin: str
    related_pin: str
    timing_type: str
    table_name: str
    kind: str  # ratio (delay and slew) or increase in ps (constraints)
    index_1: tuple
    index_2: tuple  # empty for a table of one variable
    fresh: tuple  # fresh entries in ps, values[i][j] as in Table
    aged: tuple
    values: tuple  # the derate of each entry; None where a ratio is not given

    @property
    def arc(self):
        if self.kind == RATIO:
            return f"{self.related_pin}->{self.pin}"
        return f"{self.pin} {self.timing_type} {self.related_pin}"

    @property
    def key(self):
        return self.cell, self.pin, self.related_pin, self.timing_type, self.table_name

    def given(self):
        """(value, index point) of every entry that has a derate."""
        found = []
        for i, row in enumerate(self.values):
            for j, value in enumerate(row):
                if value is not None:
                    found.append((value, (self.index_1[i],) + ((self.index_2[j],) if self.index_2 else ())))
        return found

    def at(self, point):
        """The derate interpolated at a point as the written tables are; None where an entry that the
        interpolation uses has no ratio."""
        i = _bracket(np.asarray(self.index_1), point[0])
        j = _bracket(np.asarray(self.index_2), point[1]) if self.index_2 else 0
        columns = (j, j + 1) if self.index_2 else (0,)
        if any(self.values[row][column] is None for row in (i, i + 1) for column in columns):
            return None

        # entries outside the bracket take no part, so a hole there may stand as zero
        filled = tuple(tuple(0.0 if value is None else value for value in row) for row in self.values)
        return table_value(Table(self.index_1, self.index_2, filled), point)


def ratio_entry(fresh, aged):
    return aged / fresh if fresh >= RATIO_FLOOR_PS else None


def increase_entry(fresh, aged):
    return aged - fresh


def common_grid(fresh, aged):
    """Both tables of one variable on the union of their indices, each interpolated where it has no entry.
    Pulse-width tables are refined at each corner on their own, so their indices can differ."""
    index = tuple(sorted(set(fresh.index_1) | set(aged.index_1)))
    return tuple(Table.from_vector(index, [linear(table, x) for x in index]) for table in (fresh, aged))


def derate_table(kind, fresh, aged, **where):
    """The entry-by-entry derate of an aged table against the fresh table of the same supply."""
    if fresh.one_dimensional and aged.one_dimensional and fresh.index_1 != aged.index_1:
        fresh, aged = common_grid(fresh, aged)
    if fresh.index_1 != aged.index_1 or fresh.index_2 != aged.index_2:
        raise ValueError(f"{where.get('cell')} {where.get('related_pin')} to {where.get('pin')} "
                         f"{where.get('timing_type')} {where.get('table_name')} at "
                         f"{where.get('corner')}: the aged table's indices differ from the fresh table's at "
                         f"{where.get('fresh_corner')}")
    entry = ratio_entry if kind == RATIO else increase_entry
    values = tuple(tuple(entry(f, a) for f, a in zip(fresh_row, aged_row))
                   for fresh_row, aged_row in zip(fresh.values, aged.values))
    return Derate(kind=kind, index_1=fresh.index_1, index_2=fresh.index_2, fresh=fresh.values, aged=aged.values,
                  values=values, **where)


# SUMMARY

@dataclass(frozen=True)
class Summary:
    least: float
    median: float
    greatest: float
    at: tuple  # index point of the greatest, the first of equals
    given: int
    entries: int


def summarise(derate):
    """Least, median and greatest derate of a table; fails where no entry has one."""
    given = derate.given()
    entries = sum(len(row) for row in derate.values)
    if not given:
        raise ValueError(f"{derate.cell} {derate.arc} {derate.table_name} at {derate.corner}: no entry has a "
                         f"{derate.kind}; every fresh entry is below {RATIO_FLOOR_PS:g} ps")
    values = [value for value, _ in given]
    greatest, at = max(given, key=lambda item: item[0])
    return Summary(min(values), statistics.median(values), greatest, at, len(given), entries)


# READING THE LIBRARIES

def fresh_corner(corner):
    return corners.Corner(corner.vdd, temperature=corner.temperature)


def derated_corners(corner_list):
    """The aged corners whose fresh corner of the same supply is among the corners, and those left out."""
    names = {corner.name for corner in corner_list}
    aged = [corner for corner in corner_list if not corner.fresh]
    made = [corner for corner in aged if fresh_corner(corner).name in names]
    left = [corner for corner in aged if fresh_corner(corner).name not in names]
    return made, left


def corner_derates(short_names, corner, build):
    """Every delay, slew, constraint and pulse-width derate of the cells at one aged corner."""
    fresh = fresh_corner(corner)
    derates = []
    for name in short_names:
        description = cells.load(name)
        paths = library_path(build, fresh, description), library_path(build, corner, description)
        fresh_arcs, aged_arcs = (read_arc_tables(path, description) for path in paths)
        for (number, table_name), aged_table in aged_arcs.items():
            arc = description.arcs[number]
            derates.append(derate_table(RATIO, fresh_arcs[(number, table_name)], aged_table, corner=corner.name,
                                        fresh_corner=fresh.name, cell=description.cell,
                                        pin=arc.pin, related_pin=arc.related_pin, timing_type=arc.timing_type,
                                        table_name=table_name))
        if not description.constraints:
            continue
        fresh_constraints, aged_constraints = (read_constraint_tables(path, description) for path in paths)
        for (number, table_name), aged_table in aged_constraints.items():
            constraint = description.constraints[number]
            derates.append(derate_table(INCREASE, fresh_constraints[(number, table_name)], aged_table,
                                        corner=corner.name, fresh_corner=fresh.name, cell=description.cell,
                                        pin=constraint.pin, related_pin=constraint.related_pin,
                                        timing_type=constraint.timing_type, table_name=table_name))
    return derates


# STA SCRIPT FIGURES

@dataclass(frozen=True)
class ScriptFigures:
    ratios: dict  # lib cell -> (rise, fall), each at least 1
    setup_increase: float  # ps, at least 0
    hold_increase: float


def script_figures(derates):
    """The greatest delay ratio of each lib cell and output edge, and the largest setup and hold increase of the
    flops, at one corner. A ratio below 1 is written as 1 and an increase below 0 as 0, so the script never makes a
    cell faster or a user's margin smaller, and both are rounded up to their steps."""
    greatest = {}
    for derate in derates:
        if derate.table_name in DELAY_TABLES:
            edge = DELAY_TABLES[derate.table_name]
            value = summarise(derate).greatest
            key = (derate.cell, edge)
            greatest[key] = max(greatest.get(key, value), value)
    cells_seen = dict.fromkeys(cell for cell, _ in greatest)
    ratios = {}
    for cell in cells_seen:
        if (cell, "rise") not in greatest or (cell, "fall") not in greatest:
            raise ValueError(f"{cell}: no delay ratio for one output edge")
        ratios[cell] = tuple(up(max(1.0, greatest[(cell, edge)]), RATIO_STEP) for edge in ("rise", "fall"))

    def largest(types):
        found = [summarise(d).greatest for d in derates if d.timing_type in types]
        return up(max(0.0, max(found)), INCREASE_STEP_PS) if found else 0.0

    return ScriptFigures(ratios, largest(SETUP_TYPES), largest(HOLD_TYPES))


def up(value, step):
    """Value rounded up to a whole number of steps, so that a written bound stays a bound. The product is first
    rounded to nine places, so that float noise below the step does not add a step."""
    scale = round(1 / step)
    return math.ceil(round(value * scale, 9)) / scale


# WRITING

CSV_FIELDS = ("corner", "fresh_corner", "cell", "pin", "related_pin", "timing_type", "table", "kind", "index_1",
              "index_2", "fresh_ps", "aged_ps", "derate")


def write_tables(derates, folder):
    """One CSV file an aged corner, one row a table entry; a ratio not given is left empty."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths = []
    for corner in dict.fromkeys(d.corner for d in derates):
        path = folder / f"{corner}.csv"
        with path.open("w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(CSV_FIELDS)
            for derate in (d for d in derates if d.corner == corner):
                for i, row in enumerate(derate.values):
                    for j, value in enumerate(row):
                        writer.writerow([derate.corner, derate.fresh_corner, derate.cell, derate.pin,
                                         derate.related_pin, derate.timing_type, derate.table_name, derate.kind,
                                         f"{derate.index_1[i]:g}",
                                         f"{derate.index_2[j]:g}" if derate.index_2 else "",
                                         f"{derate.fresh[i][j]:.4f}", f"{derate.aged[i][j]:.4f}",
                                         "" if value is None else f"{value:.5f}"])
        paths.append(path)
    return paths


def _where(point):
    return " / ".join(f"{value:g}" for value in point)


def _figure(kind, value):
    return f"{value:.4f}" if kind == RATIO else f"{value:+.2f}"


def summary_lines(derates):
    """A markdown table of the summaries: ratios bare, increases in ps."""
    lines = ["| corner | cell | arc | table | derate | least | median | greatest | greatest at |",
             "|---|---|---|---|---|---|---|---|---|"]
    for derate in derates:
        summary = summarise(derate)
        kind = "ratio" if derate.kind == RATIO else "increase ps"
        lines.append(f"| {derate.corner} | {derate.cell} | {derate.arc} | {derate.table_name} | {kind} | "
                     f"{_figure(derate.kind, summary.least)} | {_figure(derate.kind, summary.median)} | "
                     f"{_figure(derate.kind, summary.greatest)} | {_where(summary.at)} |")
    return lines


def script_lines(figures_by_corner):
    lines = ["| corner | lib cell | rise derate | fall derate | setup increase ps | hold increase ps |",
             "|---|---|---|---|---|---|"]
    for corner, figures in figures_by_corner.items():
        for cell, (rise, fall) in figures.ratios.items():
            lines.append(f"| {corner} | {cell} | {rise:.4f} | {fall:.4f} | {figures.setup_increase:.2f} | "
                         f"{figures.hold_increase:.2f} |")
    return lines


# PLAYBACK AT THE UNSEEN POINTS

def playback(derate, fresh_value, point):
    """The aged value that a derate table gives back at a point off the grid: interpolated ratio times the
    interpolated fresh value, or fresh plus the interpolated increase; None where the ratio is not given."""
    value = derate.at(point)
    if value is None:
        return None
    return value * fresh_value if derate.kind == RATIO else fresh_value + value


class Playback:
    """Played-back rows of either kind, which share one summary part."""

    label = "playback"

    @classmethod
    def table(cls, rows):
        lines = []
        for kind, direct in ((PlaybackRow, Row), (PlaybackArcRow, ArcRow)):
            part = [row for row in rows if isinstance(row, kind)]
            if part:
                lines += [""] if lines else []
                lines += ["Derate playback against the same direct runs:", ""] + direct.table(part)
        return lines

    @classmethod
    def summary_part(cls, rows):
        return points_part(rows, "playback", "points not played back") if rows else None


@dataclass
class PlaybackRow(Playback, Row):
    """Fresh plus the interpolated increase against the direct search."""


@dataclass
class PlaybackArcRow(Playback, ArcRow):
    """Interpolated ratio times the interpolated fresh value against the direct simulation."""


def playback_rows(direct_rows, derates):
    """The derate of each table played back at the points of its direct row, against the same direct values."""
    by_key = {(d.corner, d.key): d for d in derates}
    rows = []
    for row in direct_rows:
        table_derate = by_key.get((row.corner, row.key))
        if table_derate is None:
            continue
        fresh = Table(table_derate.index_1, table_derate.index_2, table_derate.fresh)
        if isinstance(row, ArcRow):
            played = PlaybackArcRow(row.corner, row.cell, row.arc, row.table_name, key=row.key)
        else:
            played = PlaybackRow(row.corner, row.cell, row.pin, row.table_name, key=row.key)
        played.failures.extend(row.failures)
        for check in row.checks:
            value = playback(table_derate, table_value(fresh, check.point), check.point)
            if value is None:
                played.failures.append(f"no ratio at {slews(check.point)}: a fresh entry it interpolates is below "
                                       f"{RATIO_FLOOR_PS:g} ps")
            elif isinstance(check, ArcCheck):
                played.checks.append(ArcCheck(check.point, value, check.direct))
            else:
                played.checks.append(Check(check.point, value, check.direct, check.runs))
        rows.append(played)
    return rows


# DERATE SCRIPT ON THE TIMED PATH

def write_script(folder, corner_name, derates, origin):
    path = Path(folder) / f"derate_{corner_name}.tcl"
    path.parent.mkdir(parents=True, exist_ok=True)
    figures = script_figures(derates)
    path.write_text(sta.derate_script(corner_name, figures.ratios, figures.setup_increase, figures.hold_increase,
                                      origin))
    return path


def _slacks_text(check):
    return (f"setup slack {check.derated.setup_ps:.2f} ps derated against {check.aged.setup_ps:.2f} ps aged, hold "
            f"slack {check.derated.hold_ps:.2f} ps against {check.aged.hold_ps:.2f} ps")


@dataclass
class ScriptRow:
    corner: str
    check: object = None  # sta.PathCheck
    failures: list = field(default_factory=list)

    @property
    def passed(self):
        return not self.failures and self.check is not None and self.check.passed

    def miss_lines(self):
        if self.check is None or self.check.passed:
            return []
        return [f"MISS derate script at {self.corner}: {_slacks_text(self.check)}"]

    def failure_lines(self):
        return [f"FAIL derate script at {self.corner}: {message}" for message in self.failures]

    @classmethod
    def table(cls, rows):
        lines = ["| corner | setup slack ps: derated / aged | hold slack ps: derated / aged | pessimism ps: setup / "
                 "hold | result |",
                 "|---|---|---|---|---|"]
        for row in rows:
            if row.check is None:
                lines.append(f"| {row.corner} | | | | FAIL ({'; '.join(row.failures)}) |")
                continue
            check = row.check
            setup_pessimism, hold_pessimism = check.pessimism.setup_ps, check.pessimism.hold_ps
            lines.append(f"| {row.corner} | {check.derated.setup_ps:.2f} / {check.aged.setup_ps:.2f} | "
                         f"{check.derated.hold_ps:.2f} / {check.aged.hold_ps:.2f} | {setup_pessimism:+.2f} / "
                         f"{hold_pessimism:+.2f} | {'PASS' if row.passed else 'FAIL'} |")
        return lines

    @classmethod
    def summary_part(cls, rows):
        if not rows:
            return None
        margins = [min(row.check.pessimism.setup_ps, row.check.pessimism.hold_ps) for row in rows
                   if row.check is not None]
        least = f"{min(margins):+.2f} ps" if margins else "none"
        failed = sum(1 for row in rows if row.failures)
        return (f"{len(rows)} derate script corners, least pessimism {least}"
                + (f", {failed} failed to time" if failed else ""))


def script_rows(short_names, corner_list, build, derates, scripts=None, command="figard verify"):
    """The derate script of each derated corner against the aged libraries on the flop-to-flop path. Every cell's
    library is read, because the script derates each of them and OpenSTA warns of a lib cell it cannot find."""
    scripts = Path(scripts) if scripts else build.folder / "derate" / "sta"
    rows = []
    for corner in corner_list:
        fresh = fresh_corner(corner)
        row = ScriptRow(corner.name)
        rows.append(row)
        try:
            origin = f"generated by {command} from the {fresh.name} and {corner.name} libraries"
            script = write_script(scripts, corner.name, [d for d in derates if d.corner == corner.name], origin)
            libraries = {which: [library_path(build, at, cells.load(name)) for name in short_names]
                         for which, at in (("fresh", fresh), ("aged", corner))}
            folder = build.folder / "derate" / "runs" / corner.name
            row.check = sta.check_corner(corner.name, libraries["fresh"], libraries["aged"], script, folder)
        except (sta.StaError, ValueError, FileNotFoundError) as error:
            row.failures.append(str(error))
    return rows


# REPORT

def report(derates, fits, timed, short_names):
    """Summaries of the sequential cells' tables, the script figures of every corner, the derate script on the timed
    path and Eq. 3 at 20 mV."""
    lines = ["Derates of each aged library against the fresh library of the same supply. Delay and slew derates are "
             f"aged over fresh, given where the fresh entry is at least {RATIO_FLOOR_PS:g} ps. Constraint and "
             "pulse-width derates are increases in ps. The grid point of the greatest is given as slews in ps, and "
             "load in fF for delay and slew.", ""]
    for name in short_names:
        description = cells.load(name)
        if not description.constraints:
            continue
        lines += [f"## {description.cell}", ""]
        lines += summary_lines([d for d in derates if d.cell == description.cell]) + [""]

    by_corner = {}
    for derate in derates:
        by_corner.setdefault(derate.corner, []).append(derate)
    lines += ["## Derate script", "",
              "Each aged corner's script derates every lib cell's late delays by its greatest ratio of that output "
              "edge, and adds the flops' largest setup and hold increases to the clock uncertainty. A ratio below 1 "
              "is written as 1 and an increase below 0 as 0.", ""]
    lines += script_lines({corner: script_figures(found) for corner, found in by_corner.items()}) + [""]
    if timed:
        lines += ["The fresh libraries with the script and its procedure against the aged libraries, on the path "
                  "in `sta/path.v` with the clock uncertainty of `sta/path.sdc`. Pessimism is the aged slack less "
                  "the derated slack.", ""]
        lines += ScriptRow.table(timed) + [""]
    else:
        lines += ["The derate script was not timed: the path needs its cells among those derated.", ""]

    lines += ["## Eq. 3 at 20 mV", ""]
    if fits:
        lines += ["Fitted entry by entry on the fresh, 10 and 44 mV delay tables and compared with the written "
                  f"20 mV table; the bound is {fit.BOUND_PCT:g} % at every entry.", ""]
        lines += fit.FitRow.table(fits) + [""]
    else:
        lines += ["Not fitted: no supply and mode has its fresh, 10, 20 and 44 mV corners among the corners.", ""]
    return "\n".join(lines)
