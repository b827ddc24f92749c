import math

from figard import cells, derate, fit, jobs, path
from figard.characterise import bench, grid, measure_point, prepare
from figard.compare import ArcCheck, ArcRow, Check, Row
from figard.constraints import STEP_SHARE, Point, pulse_passes, pulse_point, worst_setup_hold_point
from figard.corners import MODES, parse
from figard.measure import MeasureError
from figard.measure.sequential import histories, pulse_values
from figard.tables import table_value
from figard.written import FIGURES, PULSE, library_path, read_arc_tables, read_constraint_tables

FIRST_STEP_PS = 1.0  # the table value is the guess, so the search starts with a small step
THREE_QUARTERS = 0.75
SEARCH_WEIGHT = 8  # a search takes several trials, a delay point one run

# Row kinds in the order of the report, the summary line and the printed lines. A row belongs to the first of its
# own classes listed here, so a played-back row goes with the playback and not with the direct rows it extends.
ROW_KINDS = [
    Row,
    ArcRow,
    derate.Playback,
    fit.FitRow,
    derate.ScriptRow,
    path.PathTimingRow,
]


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


# SEARCHES AND SIMULATIONS

def setup_hold_task(setup, short_name, constraint_index, corner, table_name, point, load, guess):
    """The larger setup or hold over the histories the table is searched under, as the table holds it."""
    description = cells.load(short_name)
    constraint = description.constraints[constraint_index]
    data_slew, clock_slew = point
    found, _, _ = worst_setup_hold_point(setup, description, constraint, corner, table_name, data_slew, clock_slew,
                                         load, histories(description, constraint, table_name), guess,
                                         FIRST_STEP_PS / STEP_SHARE, expected=guess)
    return found


def pulse_task(setup, short_name, constraint_index, corner, table_name, point, load, guess):
    """The widest of the narrowest pulses with each data value and history the table is searched with, as the
    table holds it: the first searched, each other tried once at the widest so far and searched from the table's
    value only where that trial fails."""
    description = cells.load(short_name)
    constraint = description.constraints[constraint_index]
    variants = [(data_value, history) for data_value in pulse_values(description, constraint, table_name)
                for history in histories(description, constraint, table_name)]
    (data_value, history), *others = variants
    widest = pulse_point(setup, description, constraint, corner, table_name, point[0], data_value, load, guess,
                         FIRST_STEP_PS / STEP_SHARE, history=history)
    value, runs = widest.value, widest.runs
    for data_value, history in others:
        runs += 1
        if pulse_passes(setup, description, constraint, corner, table_name, point[0], data_value, load, value,
                        history):
            continue
        found = pulse_point(setup, description, constraint, corner, table_name, point[0], data_value, load,
                            max(guess, value), FIRST_STEP_PS / STEP_SHARE, history=history)
        runs += found.runs
        value = max(value, found.value)
    return Point(value, runs)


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
    values = measure_point(bench(description, arc), setup, description, arc, corner, slew, load)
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


def cells_at(short_names, corners):
    """The cells at each corner by name: a {corner: cells} mapping as given, or the same cells at every corner."""
    if isinstance(short_names, dict):
        return {corner.name: tuple(short_names[corner.name]) for corner in corners}
    return {corner.name: tuple(short_names) for corner in corners}


def every_cell(held):
    return list(dict.fromkeys(name for names in held.values() for name in names))


def path_built(held):
    """The corners at which every cell of the timed path is built."""
    return [name for name in held if not path_missing(held, name)]


def path_missing(held, corner_name):
    """The cells of the timed path that are not built at a corner."""
    return [name for name in path.path_cells() if name not in held.get(corner_name, ())]


def _not_built(names, where):
    full = " and ".join(cells.load(name).cell for name in names)
    return f"{full} {'is' if len(names) == 1 else 'are'} not built {where}"


def constraint_load(description):
    """The load the constraint searches ran with: the smallest of the cell's arc grids."""
    loads = [grid(description, arc)[1][0] for arc in description.arcs]
    return min(loads) if loads else 1.0


def verify(short_names, corners, build, jobs_count=None):
    """Search every constraint table of the cells at every corner, and simulate every delay and slew table at
    every aged corner, at their unseen points; one row a table. short_names is a list of cells built at every
    corner, or a {corner name: cells} mapping of those built at each."""
    held = cells_at(short_names, corners)
    every = every_cell(held)
    descriptions = {name: cells.load(name) for name in every}
    searched = {name: constraint_cells(names) for name, names in held.items()}
    aged = [corner for corner in aged_corners(corners) if held[corner.name]]
    if not any(searched.values()) and not aged:
        raise ValueError(f"nothing to verify: {', '.join(d.cell for d in descriptions.values())} "
                         f"{'has' if len(descriptions) == 1 else 'have'} no constraint tables and no corner given "
                         f"is aged")

    # written tables
    constraint_tables, arc_tables = {}, {}
    for corner in corners:
        for name in searched[corner.name]:
            constraint_tables[(corner.name, name)] = read_constraint_tables(
                library_path(build, corner, descriptions[name]), descriptions[name])
    for corner in aged:
        for name in held[corner.name]:
            description = descriptions[name]
            arc_tables[(corner.name, name)] = read_arc_tables(library_path(build, corner, description), description)

    _, descriptions, setup = prepare(every, build)

    # constraint searches
    rows, tasks, slots = [], [], []
    for corner in corners:
        for name in searched[corner.name]:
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
        for name in held[corner.name]:
            description = descriptions[name]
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


# PLAYBACK, EQ. 3 AND THE DERATE SCRIPT

def derived_rows(short_names, corner_list, build, direct_rows, fit_cells=None, fit_corners=None):
    """Playback, Eq. 3 and derate-script rows, and a plain line for each of them that the corners or cells do not
    allow. short_names is a list or a {corner name: cells} mapping, as verify takes it. Eq. 3 is fitted for
    fit_cells at fit_corners, by default every cell and the same corners."""
    held = cells_at(short_names, corner_list)
    fit_cells = every_cell(held) if fit_cells is None else fit_cells
    fit_corners = corner_list if fit_corners is None else fit_corners
    notes = []
    made, left = derate.derated_corners(corner_list)
    for corner in left:
        notes.append(f"derate playback and derate script at {corner.name}: its fresh corner "
                     f"{derate.fresh_corner(corner).name} is not among the corners")

    # a cell is derated only where its fresh library is built too
    derated = {}
    for corner in made:
        fresh_name = derate.fresh_corner(corner).name
        derated[corner.name] = tuple(name for name in held[corner.name] if name in held[fresh_name])
        left_out = [name for name in held[corner.name] if name not in derated[corner.name]]
        if left_out:
            notes.append(f"derate playback at {corner.name}: {_not_built(left_out, f'at {fresh_name}')}")
    derates = [d for corner in made for d in derate.corner_derates(derated[corner.name], corner, build)]
    rows = derate.playback_rows(direct_rows, derates)

    rows += fit.fit_rows(fit_cells, fit_corners, build)
    if not fit.fit_sets(fit_corners):
        notes.append("Eq. 3: no supply and mode has its fresh, 10, 20 and 44 mV corners among the corners")

    if made and not path_built(derated):
        needed = " and ".join(cells.load(name).cell for name in path.path_cells())
        notes.append(f"derate script: the timed path needs {needed} among the cells")
        return rows, notes
    for corner in made:
        fresh_name = derate.fresh_corner(corner).name
        missing, where = path_missing(held, corner.name), "there"
        if not missing:
            missing, where = path_missing(held, fresh_name), f"at {fresh_name}"
        if missing:
            notes.append(f"derate script at {corner.name}: the timed path's {_not_built(missing, where)}")
        else:
            rows += derate.script_rows(derated[corner.name], [corner], build, derates)
    return rows, notes


def missing_derived(rows, held=None):
    """What the CI sample and the release must hold: playback at an nbti, a pbti and a both corner, one Eq. 3
    set and the derate script at every played-back corner. With held, the {corner name: cells} of the run, the
    script is needed only where the path's cells are built, and at one corner at least."""
    missing = []
    played = {row.corner for row in rows if isinstance(row, derate.Playback)}
    for mode in MODES:
        if not any(parse(name).mode == mode for name in played):
            missing.append(f"no derate playback at a {mode} corner")
    if not any(isinstance(row, fit.FitRow) for row in rows):
        missing.append("no Eq. 3 check")
    needed = played
    if held is not None:
        built = set(path_built(held))
        needed = {name for name in played if name in built and derate.fresh_corner(parse(name)).name in built}
        if played and not needed:
            missing.append(f"no played-back corner builds {' and '.join(path.path_cells())} with its fresh corner, "
                           f"so the derate script is checked nowhere")
    timed = {row.corner for row in rows if isinstance(row, derate.ScriptRow)}
    missing += [f"no derate script check at {name}" for name in sorted(needed - timed)]
    return missing


def timed_path_rows(short_names, corner_list, build, jobs_count=None):
    """The critical path simulated and timed at every corner where its cells are built, and a plain line for each
    corner where they are not. short_names is a list or a {corner name: cells} mapping, as verify takes it."""
    held = cells_at(short_names, corner_list)
    built = path_built(held)
    if not built:
        return [], [f"timed path: the path needs {' and '.join(path.path_cells())} among the cells"]
    notes = [f"timed path at {corner.name}: the path's {_not_built(path_missing(held, corner.name), 'there')}"
             for corner in corner_list if corner.name not in built]
    return path.path_rows([corner for corner in corner_list if corner.name in built], build, jobs_count), notes


def missing_paths(rows, corner_list, held=None):
    """Corners that the CI sample and the release time the path at, but this run did not. With held, the
    {corner name: cells} of the run, those are the corners where the path's cells are built, one at least."""
    timed = {row.corner for row in rows if isinstance(row, path.PathTimingRow)}
    names = [corner.name for corner in corner_list]
    if held is not None:
        built = path_built(held)
        if not any(name in built for name in names):
            return [f"no corner builds {' and '.join(path.path_cells())}, so the path is timed nowhere"]
        names = [name for name in names if name in built]
    return [f"no timed path at {name}" for name in names if name not in timed]


# MISSES, FAILURES AND REPORT

def by_kind(rows):
    """The rows of each kind of ROW_KINDS, in its order; a row of no listed kind fails."""
    grouped = {kind: [] for kind in ROW_KINDS}
    for row in rows:
        kind = next((cls for cls in type(row).__mro__ if cls in grouped), None)
        if kind is None:
            raise ValueError(f"{type(row).__name__} is not a row kind that verify reports")
        grouped[kind].append(row)
    return grouped


def passed(rows):
    return bool(rows) and all(row.passed for row in rows)


def misses(rows):
    """One line for every point or check outside its bound."""
    return [line for part in by_kind(rows).values() for row in part for line in row.miss_lines()]


def failure_lines(rows):
    """One line for each distinct failure; a failed simulation stands in the rows of all four tables of its arc."""
    lines = [line for part in by_kind(rows).values() for row in part for line in row.failure_lines()]
    return list(dict.fromkeys(lines))


def summary(rows):
    parts = [kind.summary_part(part) for kind, part in by_kind(rows).items()]
    text = "; ".join(part for part in parts if part is not None)
    return f"verify: {text}, {'PASS' if passed(rows) else 'FAIL'}"


def report(rows, generated_on=None, notes=()):
    """A markdown table of each kind of row that was made and the summary line; with corner names, the line that
    names the run first."""
    lines = []
    if generated_on:
        lines += [f"Generated by figard verify on {', '.join(generated_on)}; the run is named in reports/budget.md.",
                  ""]
    for kind, part in by_kind(rows).items():
        if part:
            lines += kind.table(part) + [""]
    lines += [f"Not made: {note}" for note in notes or ()]
    if notes:
        lines.append("")
    lines.append(summary(rows))
    return "\n".join(lines) + "\n"
