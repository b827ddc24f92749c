import csv
import math
import statistics
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from figard import cells, corners, verify
from figard.tables import Table, _bracket, linear

RATIO_FLOOR_PS = 1.0  # a ratio is given only where the fresh entry is at least this
DELAY_TABLES = {"cell_rise": "rise", "cell_fall": "fall"}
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
        return verify.table_value(Table(self.index_1, self.index_2, filled), point)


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
        paths = verify.library_path(build, fresh, description), verify.library_path(build, corner, description)
        fresh_arcs, aged_arcs = (verify.read_arc_tables(path, description) for path in paths)
        for (number, table_name), aged_table in aged_arcs.items():
            arc = description.arcs[number]
            derates.append(derate_table(RATIO, fresh_arcs[(number, table_name)], aged_table, corner=corner.name,
                                        fresh_corner=fresh.name, cell=description.cell,
                                        pin=arc.pin, related_pin=arc.related_pin, timing_type=arc.timing_type,
                                        table_name=table_name))
        if not description.constraints:
            continue
        fresh_constraints, aged_constraints = (verify.read_constraint_tables(path, description) for path in paths)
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


def playback(derate, fresh_value, point):
    """The aged value that a derate table gives back at a point off the grid: interpolated ratio times the
    interpolated fresh value, or fresh plus the interpolated increase; None where the ratio is not given."""
    value = derate.at(point)
    if value is None:
        return None
    return value * fresh_value if derate.kind == RATIO else fresh_value + value



# REPORT

def report(derates, fit_rows, path_rows, short_names):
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
    if path_rows:
        lines += ["The fresh libraries with the script and its procedure against the aged libraries, on the path "
                  "in `sta/path.v` with the clock uncertainty of `sta/path.sdc`. Pessimism is the aged slack less "
                  "the derated slack.", ""]
        lines += verify._path_table(path_rows) + [""]
    else:
        lines += ["The derate script was not timed: the path needs its cells among those derated.", ""]

    lines += ["## Eq. 3 at 20 mV", ""]
    if fit_rows:
        lines += ["Fitted entry by entry on the fresh, 10 and 44 mV delay tables and compared with the written "
                  f"20 mV table; the bound is {verify.fit.BOUND_PCT:g} % at every entry.", ""]
        lines += verify._fit_table(fit_rows) + [""]
    else:
        lines += ["Not fitted: no supply and mode has its fresh, 10, 20 and 44 mV corners among the corners.", ""]
    return "\n".join(lines)
