from dataclasses import dataclass, field

from figard import cells, jobs, verify
from figard.characterise import prepare
from figard.compare import Compared
from figard.tables import table_value
from figard.written import FIGURES, PULSE, library_path, read_arc_tables, read_constraint_tables

HALF_BOUND_PCT = 2.0
HALF_BOUND_PS = 0.8
CONSTRAINT_HALF_BOUND_PS = 0.8


# FLAGGING RULE

def half_bound(direct, constraint=False):
    """Half the between-point bound in ps: 2 % of the direct value or 0.8 ps, whichever is larger, for delay and
    slew, and 0.8 ps for a constraint."""
    if constraint:
        return CONSTRAINT_HALF_BOUND_PS
    return max(HALF_BOUND_PCT / 100 * abs(direct), HALF_BOUND_PS)


def exceeds(table_value, direct, constraint=False):
    return abs(table_value - direct) > half_bound(direct, constraint)


def grid_centres(index_1, index_2=()):
    """(grid cell, centre) of every grid cell of a table, or (interval, midpoint) of a table of one variable."""
    x = tuple(float(value) for value in index_1)
    y = tuple(float(value) for value in index_2)
    if len(x) < 2 or (y and len(y) < 2):
        raise ValueError(f"indices {x} x {y} leave no interval to study")
    if not y:
        return [((i,), ((x[i] + x[i + 1]) / 2,)) for i in range(len(x) - 1)]
    return [((i, j), ((x[i] + x[i + 1]) / 2, (y[j] + y[j + 1]) / 2))
            for i in range(len(x) - 1) for j in range(len(y) - 1)]


@dataclass(frozen=True)
class Centre(Compared):
    cell: tuple  # grid cell (i, j), or interval (i,) of a table of one variable
    point: tuple  # in the units of the indices
    table: float  # ps, interpolated in the written table
    direct: float  # ps, simulated or searched at the point
    constraint: bool = False

    @property
    def share(self):
        return abs(self.difference) / half_bound(self.direct, self.constraint)

    @property
    def exceeds(self):
        return exceeds(self.table, self.direct, self.constraint)


@dataclass
class Study:
    corner: str
    cell: str
    table: str  # e.g. "A->Y cell_rise" or "D setup_rising rise_constraint"
    template: str
    indices: tuple  # written index of each axis
    units: tuple  # unit of each axis, ps or fF
    constraint: bool = False
    centres: list = field(default_factory=list)  # Centre
    failures: list = field(default_factory=list)  # messages of the simulations or searches that failed

    @property
    def worst(self):
        """The centre that uses the largest share of half the bound, the first of equals; None for no centres."""
        return max(self.centres, key=lambda centre: centre.share, default=None)

    @property
    def flagged(self):
        return [centre.cell for centre in self.centres if centre.exceeds]

    def intervals(self):
        """Numbers of the flagged intervals of each axis; a flagged grid cell flags one interval of both."""
        return [sorted({cell[axis] for cell in self.flagged}) for axis in range(len(self.indices))]


def proposals(studies):
    """Refined index of every template and axis over the studies: (template, axis number) -> (unit, written points,
    added midpoints), the written points being the union of the tables' own."""
    found = {}
    for study in studies:
        for axis, (index, flagged) in enumerate(zip(study.indices, study.intervals())):
            unit, written, added = found.setdefault((study.template, axis + 1), (study.units[axis], set(), set()))
            written.update(index)
            added.update((index[k] + index[k + 1]) / 2 for k in flagged)
    return {key: (unit, sorted(written), sorted(added - written)) for key, (unit, written, added) in found.items()}


# STUDY

def study(short_names, corners, build, jobs_count=None):
    """Simulate or search the centre of every grid cell of every table written for the cells at the corners;
    one Study a table."""
    descriptions = {name: cells.load(name) for name in short_names}

    # written tables
    written = {}
    for corner in corners:
        for name, description in descriptions.items():
            path = library_path(build, corner, description)
            arcs = read_arc_tables(path, description)
            constraints = read_constraint_tables(path, description) if description.constraints else {}
            written[(corner.name, name)] = arcs, constraints

    _, descriptions, setup = prepare(short_names, build)

    studies, tasks, slots = [], [], []
    for corner in corners:
        for name, description in descriptions.items():
            arcs, constraints = written[(corner.name, name)]

            # delay and slew, one simulation for the four tables of an arc
            for number, arc in enumerate(description.arcs):
                at_point = {}
                for table_name, figure in FIGURES.items():
                    table = arcs[(number, table_name)]
                    entry = Study(corner.name, description.cell, f"{arc.related_pin}->{arc.pin} {table_name}",
                                  arc.template, (table.index_1, table.index_2), ("ps", "fF"))
                    studies.append(entry)
                    for cell, point in grid_centres(table.index_1, table.index_2):
                        at_point.setdefault(point, []).append(
                            (entry, cell, point, table_value(table, point), figure))
                for point, entries in at_point.items():
                    tasks.append((verify.arc_point_task, (setup, name, number, corner, point)))
                    slots.append(entries)

            # constraints, searched from the table's own value
            load = verify.constraint_load(description) if constraints else None
            for (number, table_name), table in constraints.items():
                constraint = description.constraints[number]
                pulse = constraint.timing_type == PULSE
                indices = (table.index_1,) if pulse else (table.index_1, table.index_2)
                entry = Study(corner.name, description.cell,
                              f"{constraint.pin} {constraint.timing_type} {table_name}", constraint.template,
                              indices, ("ps",) * len(indices), constraint=True)
                studies.append(entry)
                task = verify.pulse_task if pulse else verify.setup_hold_task
                for cell, point in grid_centres(*indices):
                    expected = table_value(table, point)
                    tasks.append((task, (setup, name, number, corner, table_name, point, load, expected)))
                    slots.append([(entry, cell, point, expected, None)])

    values, failures = jobs.run_all(build.context(), tasks, jobs_count, weight=verify.task_weight)

    failed = dict(failures)
    for number, (entries, value) in enumerate(zip(slots, values)):
        for entry, cell, point, expected, figure in entries:
            if number in failed:
                error = failed[number]
                entry.failures.append(f"{type(error).__name__}: {error}")
            else:
                direct = value.value if figure is None else value[figure]
                entry.centres.append(Centre(cell, point, expected, direct, figure is None))
    return studies


# REPORT

def _numbers(values):
    return ", ".join(f"{value:g}" for value in values)


def _intervals(index, flagged):
    return ", ".join(f"{index[k]:g}-{index[k + 1]:g}" for k in flagged)


def report(studies, corner_names):
    """Markdown table of the studies, then the proposed indices or the line that says none is needed."""
    if any(entry.failures for entry in studies):
        raise ValueError("a study with failed simulations or searches has no report")
    lines = ["| corner | cell | table | centres | worst centre error ps | % | half bound ps | at | "
             "past half bound | flagged index_1 intervals | flagged index_2 intervals |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for entry in studies:
        largest = entry.worst
        if largest is None:
            raise ValueError(f"{entry.table} of {entry.cell} at {entry.corner} has no centre")
        percent = "" if entry.constraint else f"{largest.percent:+.2f}"
        where = " / ".join(f"{value:g} {unit}" for value, unit in zip(largest.point, entry.units))
        flagged = [_intervals(index, intervals) for index, intervals in zip(entry.indices, entry.intervals())]
        flagged += [""] * (2 - len(flagged))
        lines.append(f"| {entry.corner} | {entry.cell} | {entry.table} | {len(entry.centres)} | "
                     f"{largest.difference:+.2f} | {percent} | "
                     f"{half_bound(largest.direct, entry.constraint):.2f} | {where} | {len(entry.flagged)} | "
                     f"{flagged[0]} | {flagged[1]} |")
    lines.append("")

    proposed = proposals(studies)
    if not any(added for _, _, added in proposed.values()):
        lines.append(f"No grid-cell centre is past half the bound at {', '.join(corner_names)}, so no index needs "
                     f"a new point.")
        return "\n".join(lines) + "\n"

    lines += [f"Proposed indices over {', '.join(corner_names)}. Each is the union of the written points of the "
              f"template's tables, with the midpoint of every flagged interval added.",
              "",
              "| template | axis | unit | added | proposed index |",
              "|---|---|---|---|---|"]
    for (template, axis), (unit, written, added) in sorted(proposed.items()):
        lines.append(f"| {template} | index_{axis} | {unit} | {_numbers(added) or 'none'} | "
                     f"{_numbers(sorted(written + added))} |")
    return "\n".join(lines) + "\n"
