import math
from dataclasses import dataclass, field
from pathlib import Path

from liberty.parser import parse_liberty

from figard import cells, derate, fit, jobs, kit, sta
from figard.characterise import BENCHES, grid, measure_point, prepare
from figard.constraints import STEP_SHARE, TABLES, Point, pulse_point, setup_hold_point
from figard.measure import MeasureError
from figard.corners import MODES, Corner, parse
from figard.tables import Table, bilinear, linear

BOUND_PS = 3.0
ARC_BOUND_SHARE = 0.05
ARC_BOUND_PS = 2.0
FIRST_STEP_PS = 1.0  # the table value is the guess, so the search starts with a small step
THREE_QUARTERS = 0.75
PULSE = "min_pulse_width"
FIGURES = {"cell_rise": "rise_delay", "rise_transition": "rise_transition",
           "cell_fall": "fall_delay", "fall_transition": "fall_transition"}
LOAD_UNITS = {"ff": 1.0, "pf": 1e3}  # fF
SEARCH_WEIGHT = 8  # a search takes several trials, a delay point one run


# UNSEEN POINTS

def midpoints(index):
    return [(a + b) / 2 for a, b in zip(index, index[1:])]


def three_quarters(index):
    """The point three quarters into the last interval."""
    return index[-2] + THREE_QUARTERS * (index[-1] - index[-2])


def unseen_points(index_1, index_2=()):
    """Where a table is checked off its grid: (x,) for a table of one variable, (x, y) for two, in the units of
    the indices (slews in ps, loads in fF)."""
    x = tuple(float(value) for value in index_1)
    y = tuple(float(value) for value in index_2)
    if len(x) < 2 or (y and len(y) < 2):
        raise ValueError(f"indices {x} x {y} leave no interval to check")
    if not y:
        return list(dict.fromkeys([(middle,) for middle in midpoints(x)] + [(three_quarters(x),)]))

    across, down = midpoints(x), midpoints(y)
    points = [(x[0], b) for b in down]
    points += [(x[-1], b) for b in down]
    points += [(a, y[0]) for a in across]
    points += [(a, y[-1]) for a in across]
    points += list(zip(across, down))
    points += [(three_quarters(x), y[len(y) // 2]), (x[len(x) // 2], three_quarters(y))]
    return list(dict.fromkeys(points))


# COMPARISON

class Compared:
    """A written table's value against a direct simulation or search at the same point."""

    @property
    def difference(self):
        return self.table - self.direct

    @property
    def percent(self):
        if not self.direct:
            return 0.0 if not self.difference else math.copysign(math.inf, self.difference)
        return 100 * self.difference / abs(self.direct)


@dataclass(frozen=True)
class Check(Compared):
    point: tuple  # slews in ps: (constrained,) or (constrained, related)
    table: float  # ps, interpolated in the written table
    direct: float  # ps, searched at the point
    runs: int  # trials of the searches at the point

    @property
    def share(self):
        return abs(self.difference) / BOUND_PS


@dataclass(frozen=True)
class ArcCheck(Compared):
    point: tuple  # (slew ps, load fF)
    table: float  # ps, interpolated in the written table
    direct: float  # ps, simulated at the point

    @property
    def allowed(self):
        return arc_bound(self.direct)

    @property
    def share(self):
        return abs(self.difference) / self.allowed


@dataclass
class Row:
    corner: str
    cell: str
    pin: str
    table: str  # timing type and table name, e.g. "setup_rising rise_constraint"
    checks: list = field(default_factory=list)  # Check
    failures: list = field(default_factory=list)  # messages of the searches that failed
    key: tuple = ()  # cell, pin, related pin, timing type, table name

    @property
    def passed(self):
        return not self.failures and bool(self.checks) and all(within_bound(c.difference) for c in self.checks)


@dataclass
class ArcRow:
    corner: str
    cell: str
    arc: str  # e.g. "A->Y"
    table: str  # cell_rise, rise_transition, cell_fall or fall_transition
    checks: list = field(default_factory=list)  # ArcCheck
    failures: list = field(default_factory=list)  # messages of the simulations that failed
    key: tuple = ()  # cell, pin, related pin, timing type, table name

    @property
    def passed(self):
        return (not self.failures and bool(self.checks)
                and all(within_arc_bound(c.table, c.direct) for c in self.checks))


@dataclass
class PlaybackRow(Row):
    """Fresh plus the interpolated increase against the direct search."""


@dataclass
class PlaybackArcRow(ArcRow):
    """Interpolated ratio times the interpolated fresh value against the direct simulation."""


@dataclass
class FitRow:
    supply: float
    mode: str
    cell: str
    arc: str
    table: str  # cell_rise or cell_fall
    comparison: object = None  # fit.Comparison of the 20 mV prediction with the written table
    vth: tuple = ()  # fit.vth_summary
    failures: list = field(default_factory=list)

    @property
    def passed(self):
        return not self.failures and self.comparison is not None and self.comparison.passed


@dataclass
class PathRow:
    corner: str
    check: object = None  # sta.PathCheck
    failures: list = field(default_factory=list)

    @property
    def passed(self):
        return not self.failures and self.check is not None and self.check.passed


def table_value(table, point):
    return linear(table, point[0]) if table.one_dimensional else bilinear(table, *point)


def within_bound(difference, bound=BOUND_PS):
    return abs(difference) <= bound


def arc_bound(direct):
    """Allowed difference in ps for a delay or slew: 5 % of the direct value or 2 ps, whichever is larger."""
    return max(ARC_BOUND_SHARE * abs(direct), ARC_BOUND_PS)


def within_arc_bound(table, direct):
    return abs(table - direct) <= arc_bound(direct)


def worst(checks):
    """The check that uses the largest share of its bound, the first of equals; None for no checks."""
    return max(checks, key=lambda check: check.share, default=None)


def passed(rows):
    return bool(rows) and all(row.passed for row in rows)


def _constraint_rows(rows):
    return [row for row in rows if type(row) is Row]


def _arc_rows(rows):
    return [row for row in rows if type(row) is ArcRow]


def _of(rows, kind):
    return [row for row in rows if type(row) is kind]


def misses(rows):
    """One line for every point outside the bound."""
    lines = []
    for kind, name in ((Row, "table"), (PlaybackRow, "playback")):
        for row in _of(rows, kind):
            for check in row.checks:
                if not within_bound(check.difference):
                    lines.append(f"MISS {row.cell} at {row.corner}, {row.pin} {row.table} at slews "
                                 f"{_slews(check.point)} ps: {name} {check.table:.3f} ps, direct {check.direct:.3f} "
                                 f"ps, difference {check.difference:+.3f} ps")
    for kind, name in ((ArcRow, "table"), (PlaybackArcRow, "playback")):
        for row in _of(rows, kind):
            for check in row.checks:
                if not within_arc_bound(check.table, check.direct):
                    slew, load = check.point
                    lines.append(f"MISS {row.cell} at {row.corner}, {row.arc} {row.table} at slew {slew:g} ps, load "
                                 f"{load:g} fF: {name} {check.table:.3f} ps, direct {check.direct:.3f} ps, "
                                 f"difference {check.difference:+.3f} ps ({check.percent:+.2f} %), bound "
                                 f"{check.allowed:.3f} ps")
    for row in _of(rows, FitRow):
        if row.comparison is not None and not row.comparison.passed:
            lines.append(f"MISS Eq. 3 {row.cell} {row.arc} {row.table} at {row.supply:.2f} V {row.mode}: "
                         f"{_fit_text(row.comparison)}")
    for row in _of(rows, PathRow):
        if row.check is not None and not row.check.passed:
            lines.append(f"MISS derate script at {row.corner}: {_path_text(row.check)}")
    return lines


def failure_lines(rows):
    """One line for each distinct failure; a failed simulation stands in the rows of all four tables of its arc."""
    lines = []
    for row in rows:
        if isinstance(row, FitRow):
            where = f"Eq. 3 {row.cell} {row.arc} {row.table} at {row.supply:.2f} V {row.mode}"
        elif isinstance(row, PathRow):
            where = f"derate script at {row.corner}"
        else:
            where = f"{row.cell} at {row.corner}"
        lines += [f"FAIL {where}: {message}" for message in row.failures]
    return list(dict.fromkeys(lines))


# REPORT

def _slews(point):
    return " / ".join(f"{value:g}" for value in point)


def _worst_text(check):
    if check is None:
        return "none"
    if isinstance(check, ArcCheck):
        return f"{check.difference:+.2f} ps ({check.percent:+.1f} %)"
    return f"{check.difference:+.2f} ps"


def _part(rows, name, failed_name):
    checks = [check for row in rows for check in row.checks]
    failed = sum(len(row.failures) for row in rows)
    failed_text = f", {failed} {failed_name}" if failed else ""
    return f"{len(checks)} {name} points, worst {_worst_text(worst(checks))}{failed_text}"


def _fit_text(comparison):
    where = " / ".join(f"{value:g}" for value in (comparison.index_1, comparison.index_2) if value is not None)
    return (f"{comparison.worst_pct:+.2f} % at {where} (predicted {comparison.predicted:.2f} ps, written "
            f"{comparison.written:.2f} ps)")


def _path_text(check):
    return (f"setup slack {check.derated.setup_ps:.2f} ps derated against {check.aged.setup_ps:.2f} ps aged, hold "
            f"slack {check.derated.hold_ps:.2f} ps against {check.aged.hold_ps:.2f} ps")


def _derived_parts(rows):
    """Summary parts of the playback, Eq. 3 and path checks; none where no row of that kind was made."""
    parts = []
    played = _of(rows, PlaybackRow) + _of(rows, PlaybackArcRow)
    if played:
        parts.append(_part(played, "playback", "points not played back"))
    fits = _of(rows, FitRow)
    if fits:
        made = [row.comparison for row in fits if row.comparison is not None]
        largest = max(made, key=lambda c: abs(c.worst_pct), default=None)
        worst_text = "none" if largest is None else f"{largest.worst_pct:+.2f} %"
        failed = sum(1 for row in fits if row.failures)
        parts.append(f"{len(fits)} Eq. 3 tables, worst {worst_text}" + (f", {failed} fits failed" if failed else ""))
    paths = _of(rows, PathRow)
    if paths:
        margins = [min(row.check.pessimism.setup_ps, row.check.pessimism.hold_ps) for row in paths
                   if row.check is not None]
        least = f"{min(margins):+.2f} ps" if margins else "none"
        failed = sum(1 for row in paths if row.failures)
        parts.append(f"{len(paths)} derate script corners, least pessimism {least}"
                     + (f", {failed} failed to time" if failed else ""))
    return parts


def summary(rows):
    constraint = _part(_constraint_rows(rows), "constraint", "searches failed")
    arc = _part(_arc_rows(rows), "delay and slew", "points failed to simulate")
    parts = "; ".join([constraint, arc, *_derived_parts(rows)])
    return f"verify: {parts}, {'PASS' if passed(rows) else 'FAIL'}"


def _result(row, failed_name):
    result = "PASS" if row.passed else "FAIL"
    if row.failures:
        result += f" ({len(row.failures)} {failed_name})"
    return result


def _constraint_table(rows):
    lines = ["| corner | cell | pin | table | points | worst abs ps | table - direct ps | at slews ps | "
             "runs per point | result |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        largest = worst(row.checks)
        if largest is None:
            size = signed = where = runs = ""
        else:
            size = f"{abs(largest.difference):.2f}"
            signed = f"{largest.difference:+.2f}"
            where = _slews(largest.point)
            runs = f"{sum(c.runs for c in row.checks) / len(row.checks):.1f}"
        lines.append(f"| {row.corner} | {row.cell} | {row.pin} | {row.table} | {len(row.checks)} | {size} | "
                     f"{signed} | {where} | {runs} | {_result(row, 'searches failed')} |")
    return lines


def _arc_table(rows):
    lines = ["| corner | cell | arc | table | points | worst table - direct ps | % of direct | % of bound | "
             "at slew ps / load fF | result |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        largest = worst(row.checks)
        if largest is None:
            signed = percent = used = where = ""
        else:
            signed = f"{largest.difference:+.2f}"
            percent = f"{largest.percent:+.2f}"
            used = f"{100 * largest.share:.0f}"
            where = _slews(largest.point)
        lines.append(f"| {row.corner} | {row.cell} | {row.arc} | {row.table} | {len(row.checks)} | {signed} | "
                     f"{percent} | {used} | {where} | {_result(row, 'points failed to simulate')} |")
    return lines


def _fit_table(rows):
    lines = ["| supply V | mode | cell | arc | table | worst error at 20 mV | Vth_eff least / median / greatest V | "
             "flat or falling entries | result |",
             "|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        error = "" if row.comparison is None else _fit_text(row.comparison)
        if row.vth:
            least, median, greatest, flat = row.vth
            vth = " / ".join("" if value is None else f"{value:.3f}" for value in (least, median, greatest))
        else:
            vth, flat = "", ""
        result = "PASS" if row.passed else "FAIL" + (f" ({'; '.join(row.failures)})" if row.failures else "")
        lines.append(f"| {row.supply:.2f} | {row.mode} | {row.cell} | {row.arc} | {row.table} | {error} | {vth} | "
                     f"{flat} | {result} |")
    return lines


def _path_table(rows):
    lines = ["| corner | setup slack ps: derated / aged | hold slack ps: derated / aged | pessimism ps: setup / hold "
             "| result |",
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


def report(rows, generated_on=None, notes=()):
    """Markdown tables of the constraint and the delay and slew rows, and the summary line; with corner names,
    the line that names the run first."""
    lines = []
    if generated_on:
        lines += [f"Generated by figard verify on {', '.join(generated_on)}; the run is named in reports/budget.md.",
                  ""]
    for part, table in ((_constraint_rows(rows), _constraint_table), (_arc_rows(rows), _arc_table),
                        (_of(rows, PlaybackRow), _constraint_table), (_of(rows, PlaybackArcRow), _arc_table),
                        (_of(rows, FitRow), _fit_table), (_of(rows, PathRow), _path_table)):
        if part:
            if table in (_constraint_table, _arc_table) and type(part[0]) in (PlaybackRow, PlaybackArcRow):
                lines += ["Derate playback against the same direct runs:", ""]
            lines += table(part) + [""]
    lines += [f"Not made: {note}" for note in notes or ()]
    if notes:
        lines.append("")
    lines.append(summary(rows))
    return "\n".join(lines) + "\n"


# READING THE WRITTEN TABLES

def _text(value):
    return str(getattr(value, "value", value))


def _numbers(where, text):
    try:
        numbers = tuple(float(item) for item in text.split(","))
    except ValueError:
        raise ValueError(f"{where} is garbled: {text!r} is not a list of numbers") from None
    if not all(math.isfinite(number) for number in numbers):
        raise ValueError(f"{where} is garbled: {text!r} holds a value that is not finite")
    return numbers


def _one(groups, where):
    if len(groups) != 1:
        raise ValueError(f"{where}: found {len(groups)}, expected one")
    return groups[0]


def _named(group, type_name, name):
    return [g for g in group.get_groups(type_name) if g.args and _text(g.args[0]) == name]


def _index(library, path, group, position, where):
    """index_N of a table, or of its template where the table leaves it out."""
    name = f"index_{position}"
    source, source_where = group, where
    if not group.get_attributes(name):
        template = _text(group.args[0]) if group.args else None
        if template is None:
            raise ValueError(f"{where} names no template and has no {name}")
        source_where = f"{path}: lu_table_template ({template})"
        source = _one(_named(library, "lu_table_template", template), source_where)
    return kit.index_list(f"{source_where} {name}", _one(source.get_attributes(name), f"{source_where} {name}"))


def _table(library, path, group, where, scale, index_scales):
    """One table in ps, its indices multiplied by index_scales, one a variable."""
    variables = len(index_scales)
    indices = [_index(library, path, group, position, where) for position in range(1, variables + 1)]
    value = _one(group.get_attributes("values"), f"{where} values")
    rows = value if isinstance(value, list) else [value]
    grid = [_numbers(f"{where} values", _text(row)) for row in rows]
    if variables == 1:
        shape_ok = len(grid) == 1 and len(grid[0]) == len(indices[0])
    else:
        shape_ok = len(grid) == len(indices[0]) and all(len(row) == len(indices[1]) for row in grid)
    if not shape_ok:
        found = ", ".join(str(len(row)) for row in grid)
        wanted = " x ".join(str(len(index)) for index in indices)
        raise ValueError(f"{where} values are garbled: {len(grid)} rows of {found} values against indices of "
                         f"{wanted}")
    indices = [[x * index_scale for x in index] for index, index_scale in zip(indices, index_scales)]
    if variables == 1:
        return Table.from_vector(indices[0], [v * scale for v in grid[0]])
    return Table.from_grid(indices[0], indices[1], [[v * scale for v in row] for row in grid])


def read_library(path):
    """The parsed Liberty file and the length of its time unit in ps."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no Liberty file; characterise this cell at this corner first")
    try:
        library = parse_liberty(path.read_text())
    except Exception as error:
        raise ValueError(f"{path}: the Liberty file does not parse: {error}") from None
    time_unit = _one(library.get_attributes("time_unit"), f"{path}: time_unit")
    try:
        scale = kit.unit_scale("time_unit", _text(time_unit)) / 1e-12
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None
    return library, scale


def load_scale(library, path):
    """Length of the library's capacitive load unit in fF."""
    value = _one(library.get_attributes("capacitive_load_unit"), f"{path}: capacitive_load_unit")
    garbled = ValueError(f"{path}: capacitive_load_unit {value!r} is garbled: expected a positive number and ff "
                         f"or pf")
    if not isinstance(value, list) or len(value) != 2:
        raise garbled
    number, unit = value
    unit = _text(unit).lower()
    if isinstance(number, bool) or not isinstance(number, (int, float)) or not math.isfinite(number) \
            or number <= 0 or unit not in LOAD_UNITS:
        raise garbled
    return number * LOAD_UNITS[unit]


def _timing(pin, related_pin, timing_type, where):
    def kind(timing):
        # Liberty's default timing type is combinational
        return [_text(v) for v in timing.get_attributes("timing_type")] or ["combinational"]

    return _one([t for t in pin.get_groups("timing")
                 if [_text(v) for v in t.get_attributes("related_pin")] == [related_pin]
                 and kind(t) == [timing_type]], where)


def read_constraint_tables(path, description):
    """Every constraint table of the cell as written in path, in ps: (constraint index, table name) -> Table."""
    library, scale = read_library(path)
    cell = _one(_named(library, "cell", description.cell), f"{path}: cell ({description.cell})")
    tables = {}
    for number, constraint in enumerate(description.constraints):
        where = f"{path}: {description.cell} pin {constraint.pin}"
        pin = _one(_named(cell, "pin", constraint.pin), where)
        where += f" {constraint.timing_type} timing from {constraint.related_pin}"
        timing = _timing(pin, constraint.related_pin, constraint.timing_type, where)
        variables = 1 if constraint.timing_type == PULSE else 2
        for table_name in TABLES:
            group = _one(timing.get_groups(table_name), f"{where} {table_name}")
            tables[(number, table_name)] = _table(library, path, group, f"{where} {table_name}", scale,
                                                  (scale,) * variables)
    return tables


def distinct_arcs(description):
    """Fail where two arcs share pin, related pin and timing type, which a file without when conditions cannot
    tell apart."""
    seen = set()
    for arc in description.arcs:
        key = (arc.pin, arc.related_pin, arc.timing_type)
        if key in seen:
            raise ValueError(f"{description.cell} lists two {arc.timing_type} arcs from {arc.related_pin} to "
                             f"{arc.pin}; the Liberty file writes no when condition, so their tables cannot be "
                             f"told apart")
        seen.add(key)


def read_arc_tables(path, description):
    """Every delay and slew table of the cell as written in path, in ps and fF: (arc index, table name) -> Table."""
    distinct_arcs(description)
    library, scale = read_library(path)
    loads = load_scale(library, path)
    cell = _one(_named(library, "cell", description.cell), f"{path}: cell ({description.cell})")
    tables = {}
    for number, arc in enumerate(description.arcs):
        where = f"{path}: {description.cell} pin {arc.pin}"
        pin = _one(_named(cell, "pin", arc.pin), where)
        where += f" {arc.timing_type} timing from {arc.related_pin}"
        timing = _timing(pin, arc.related_pin, arc.timing_type, where)
        for table_name in FIGURES:
            group = _one(timing.get_groups(table_name), f"{where} {table_name}")
            tables[(number, table_name)] = _table(library, path, group, f"{where} {table_name}", scale,
                                                  (scale, loads))
    return tables


# SEARCHES AND SIMULATIONS

def setup_hold_task(setup, short_name, constraint_index, corner, table_name, point, load, guess):
    description = cells.load(short_name)
    constraint = description.constraints[constraint_index]
    data_slew, clock_slew = point
    return setup_hold_point(setup, description, constraint, corner, table_name, data_slew, clock_slew, load, guess,
                            FIRST_STEP_PS / STEP_SHARE)


def pulse_task(setup, short_name, constraint_index, corner, table_name, point, load, guess):
    """The wider of the narrowest pulses with the data at 0 and at 1, as the table holds it."""
    description = cells.load(short_name)
    constraint = description.constraints[constraint_index]
    found = [pulse_point(setup, description, constraint, corner, table_name, point[0], data_value, load, guess,
                         FIRST_STEP_PS / STEP_SHARE)
             for data_value in (0, 1)]
    return Point(max(p.value for p in found), sum(p.runs for p in found))


def figures(values, where):
    """The four delay and slew figures of one simulated point in ps; a missing or garbled one fails."""
    found = {}
    for figure in FIGURES.values():
        value = values.get(figure) if isinstance(values, dict) else None
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasureError(f"{where}: {figure} is {value!r}, not a number")
        found[figure] = float(value)
    return found


def arc_point_task(setup, short_name, arc_index, corner, point):
    """Delay and slew of both output edges of one arc at one (slew ps, load fF), on the characterisation bench."""
    description = cells.load(short_name)
    arc = description.arcs[arc_index]
    slew, load = point
    values = measure_point(BENCHES[arc.timing_type], setup, description, arc, corner, slew, load)
    return figures(values, f"{description.cell} {arc.related_pin}->{arc.pin} at {corner.name}, slew {slew:g} ps, "
                           f"load {load:g} fF")


def task_weight(task):
    return 1 if task[0] is arc_point_task else SEARCH_WEIGHT


# COMMAND

def constraint_cells(short_names):
    """Those of the cells that have constraint tables."""
    return [name for name in short_names if cells.load(name).constraints]


def aged_corners(corners):
    return [corner for corner in corners if not corner.fresh]


def constraint_load(description):
    """The load the constraint searches ran with: the smallest of the cell's arc grids."""
    loads = [grid(description, arc)[1][0] for arc in description.arcs]
    return min(loads) if loads else 1.0


def library_path(build, corner, description):
    return build.libraries / corner.name / f"{description.cell}.lib"


def verify(short_names, corners, build, jobs_count=None):
    """Search every constraint table of the cells at every corner, and simulate every delay and slew table at
    every aged corner, at their unseen points; one row a table."""
    descriptions = {name: cells.load(name) for name in short_names}
    searched = constraint_cells(short_names)
    aged = aged_corners(corners)
    if not searched and not aged:
        raise ValueError(f"nothing to verify: {', '.join(d.cell for d in descriptions.values())} "
                         f"{'has' if len(descriptions) == 1 else 'have'} no constraint tables and no corner given "
                         f"is aged")

    # written tables
    constraint_tables, arc_tables = {}, {}
    for corner in corners:
        for name in searched:
            constraint_tables[(corner.name, name)] = read_constraint_tables(
                library_path(build, corner, descriptions[name]), descriptions[name])
    for corner in aged:
        for name, description in descriptions.items():
            arc_tables[(corner.name, name)] = read_arc_tables(library_path(build, corner, description), description)

    _, descriptions, setup = prepare(short_names, build)

    # constraint searches
    rows, tasks, slots = [], [], []
    for corner in corners:
        for name in searched:
            description = descriptions[name]
            load = constraint_load(description)
            for (number, table_name), table in constraint_tables[(corner.name, name)].items():
                constraint = description.constraints[number]
                task = pulse_task if constraint.timing_type == PULSE else setup_hold_task
                row = Row(corner.name, description.cell, constraint.pin, f"{constraint.timing_type} {table_name}",
                          key=(description.cell, constraint.pin, constraint.related_pin, constraint.timing_type,
                               table_name))
                rows.append(row)
                for point in unseen_points(table.index_1, table.index_2):
                    expected = table_value(table, point)
                    tasks.append((task, (setup, name, number, corner, table_name, point, load, expected)))
                    slots.append([(row, point, expected, None)])

    # delay and slew points, one simulation for the four tables of an arc
    for corner in aged:
        for name, description in descriptions.items():
            tables = arc_tables[(corner.name, name)]
            for number, arc in enumerate(description.arcs):
                at_point = {}
                for table_name, figure in FIGURES.items():
                    table = tables[(number, table_name)]
                    row = ArcRow(corner.name, description.cell, f"{arc.related_pin}->{arc.pin}", table_name,
                                 key=(description.cell, arc.pin, arc.related_pin, arc.timing_type, table_name))
                    rows.append(row)
                    for point in unseen_points(table.index_1, table.index_2):
                        at_point.setdefault(point, []).append((row, point, table_value(table, point), figure))
                for point, entries in at_point.items():
                    tasks.append((arc_point_task, (setup, name, number, corner, point)))
                    slots.append(entries)

    values, failures = jobs.run_all(build.context(), tasks, jobs_count, weight=task_weight)

    failed = dict(failures)
    for number, (entries, value) in enumerate(zip(slots, values)):
        for row, point, expected, figure in entries:
            if number in failed:
                error = failed[number]
                row.failures.append(f"{type(error).__name__}: {error}")
            elif figure is None:
                row.checks.append(Check(point, expected, value.value, value.runs))
            else:
                row.checks.append(ArcCheck(point, expected, value[figure]))
    return rows


# DERATES, EQ. 3 AND THE DERATE SCRIPT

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
            played = PlaybackArcRow(row.corner, row.cell, row.arc, row.table, key=row.key)
        else:
            played = PlaybackRow(row.corner, row.cell, row.pin, row.table, key=row.key)
        played.failures.extend(row.failures)
        for check in row.checks:
            value = derate.playback(table_derate, table_value(fresh, check.point), check.point)
            if value is None:
                played.failures.append(f"no ratio at {_slews(check.point)}: a fresh entry it interpolates is below "
                                       f"{derate.RATIO_FLOOR_PS:g} ps")
            elif isinstance(check, ArcCheck):
                played.checks.append(ArcCheck(check.point, value, check.direct))
            else:
                played.checks.append(Check(check.point, value, check.direct, check.runs))
        rows.append(played)
    return rows


def fit_sets(corner_list):
    """(supply, mode) pairs whose fresh, 10, 20 and 44 mV corners are all among the corners."""
    names = {corner.name for corner in corner_list}
    sets = []
    for vdd in dict.fromkeys(corner.vdd for corner in corner_list):
        for mode in MODES:
            needed = [Corner(vdd)] + [Corner(vdd, mode, shift) for shift in (*fit.FIT_SHIFTS_MV[1:],
                                                                              fit.CHECK_SHIFT_MV)]
            if all(corner.name in names for corner in needed):
                sets.append((vdd, mode))
    return sets


def fit_rows(short_names, corner_list, build):
    """Eq. 3 fitted entry by entry on the 0, 10 and 44 mV delay tables and compared with the 20 mV table."""
    rows = []
    for vdd, mode in fit_sets(corner_list):
        shifted = {shift: (Corner(vdd) if shift == 0 else Corner(vdd, mode, shift))
                   for shift in (*fit.FIT_SHIFTS_MV, fit.CHECK_SHIFT_MV)}
        for name in short_names:
            description = cells.load(name)
            tables = {shift: read_arc_tables(library_path(build, corner, description), description)
                      for shift, corner in shifted.items()}
            for number, arc in enumerate(description.arcs):
                for table_name in derate.DELAY_TABLES:
                    row = FitRow(vdd, mode, description.cell, f"{arc.related_pin}->{arc.pin}", table_name)
                    rows.append(row)
                    try:
                        fitted = fit.fit_tables({shift: tables[shift][(number, table_name)]
                                                 for shift in fit.FIT_SHIFTS_MV}, vdd)
                        row.comparison = fit.compare(fitted.predict(fit.CHECK_SHIFT_MV),
                                                     tables[fit.CHECK_SHIFT_MV][(number, table_name)])
                        row.vth = fit.vth_summary(fitted)
                    except fit.FitError as error:
                        row.failures.append(str(error))
    return rows


def write_script(folder, corner_name, derates, origin):
    path = Path(folder) / f"derate_{corner_name}.tcl"
    path.parent.mkdir(parents=True, exist_ok=True)
    figures = derate.script_figures(derates)
    path.write_text(sta.derate_script(corner_name, figures.ratios, figures.setup_increase, figures.hold_increase,
                                      origin))
    return path


def path_rows(short_names, corner_list, build, derates, scripts=None, command="figard verify"):
    """The derate script of each derated corner against the aged libraries on the flop-to-flop path. Every cell's
    library is read, because the script derates each of them and OpenSTA warns of a lib cell it cannot find."""
    scripts = Path(scripts) if scripts else build.folder / "derate" / "sta"
    rows = []
    for corner in corner_list:
        fresh = derate.fresh_corner(corner)
        row = PathRow(corner.name)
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


def derived_rows(short_names, corner_list, build, direct_rows, fit_cells=None, fit_corners=None):
    """Playback, Eq. 3 and derate-script rows, and a plain line for each of them that the corners or cells do not
    allow. Eq. 3 is fitted for fit_cells at fit_corners, by default the same cells and corners."""
    fit_cells = short_names if fit_cells is None else fit_cells
    fit_corners = corner_list if fit_corners is None else fit_corners
    notes = []
    made, left = derate.derated_corners(corner_list)
    for corner in left:
        notes.append(f"derate playback and derate script at {corner.name}: its fresh corner "
                     f"{derate.fresh_corner(corner).name} is not among the corners")
    derates = [d for corner in made for d in derate.corner_derates(short_names, corner, build)]
    rows = playback_rows(direct_rows, derates)

    rows += fit_rows(fit_cells, fit_corners, build)
    if not fit_sets(fit_corners):
        notes.append("Eq. 3: no supply and mode has its fresh, 10, 20 and 44 mV corners among the corners")

    path_cells = [cells.load(name).cell for name in sta.PATH_CELLS]
    if made and all(name in short_names for name in sta.PATH_CELLS):
        rows += path_rows(short_names, made, build, derates)
    elif made:
        notes.append(f"derate script: the timed path needs {' and '.join(path_cells)} among the cells")
    return rows, notes


def missing_derived(rows):
    """What the CI sample and the release must hold: playback at an nbti, a pbti and a both corner, one Eq. 3
    set and the derate script at every played-back corner."""
    missing = []
    played = {row.corner for row in _of(rows, PlaybackRow) + _of(rows, PlaybackArcRow)}
    for mode in MODES:
        if not any(parse(name).mode == mode for name in played):
            missing.append(f"no derate playback at a {mode} corner")
    if not _of(rows, FitRow):
        missing.append("no Eq. 3 check")
    timed = {row.corner for row in _of(rows, PathRow)}
    missing += [f"no derate script check at {name}" for name in sorted(played - timed)]
    return missing
