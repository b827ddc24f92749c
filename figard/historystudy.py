import math
from dataclasses import dataclass, field, replace

from figard import cells, jobs, verify
from figard.cells.description import HISTORIES
from figard.characterise import constraint_grid, prepare
from figard.constraints import pulse_point, setup_hold_point
from figard.measure.sequential import histories, pulse_values
from figard.search import TOLERANCE_PS, SearchError

PULSE = "min_pulse_width"


# CANDIDATES AND POINTS

def candidates(description):
    """Every history that the cell's logic reaches, in the order of HISTORIES: the other state only in a latch or
    clock gate, and the settled and closed starts only where the cell has floating nodes."""
    found = ["same"]
    if description.transparent and description.floating:
        found.append("other")
    if description.floating:
        found += ["settled", "closed"]
    return tuple(name for name in HISTORIES if name in found)


def subgrid(index):
    """First, middle and last entries of an index."""
    if len(index) < 3:
        raise ValueError(f"index {index} has no middle entry")
    return tuple(dict.fromkeys((index[0], index[len(index) // 2], index[-1])))


def points(description, constraint):
    indices = constraint_grid(description, constraint)
    if constraint.timing_type == PULSE:
        return [(slew,) for slew in subgrid(indices[0])]
    return [(a, b) for a in subgrid(indices[0]) for b in subgrid(indices[1])]


# SEARCHES

RETRY_CHANGE_PS = 20.0  # a cold search that fails is run again from 0 ps with a tenth of this as its first step
NEXT_CHANGE_PS = 10.0  # each later history starts from the answer before it with a tenth of this


def point_task(setup, short_name, number, corner, table_name, point, load, searched):
    """The answers of one table at one point under each history, {history: ps}: the first searched cold, each
    later one from the answer before it; a pulse width is the wider of its data values."""
    description = cells.load(short_name)
    description = replace(description, histories=candidates(description))
    constraint = description.constraints[number]

    def search(history, guess, change):
        if constraint.timing_type == PULSE:
            return max(pulse_point(setup, description, constraint, corner, table_name, point[0], value, load, guess,
                                   change, history=history).value
                       for value in pulse_values(description, constraint, table_name))
        return setup_hold_point(setup, description, constraint, corner, table_name, *point, load, guess, change,
                                history=history).value

    answers = {}
    for history in searched:
        if answers:
            answers[history] = search(history, list(answers.values())[-1], NEXT_CHANGE_PS)
            continue
        try:
            answers[history] = search(history, None, None)
        except SearchError:
            # a cold bracket of a tenth of the larger slew can leave too few closing trials
            answers[history] = search(history, 0.0, RETRY_CHANGE_PS)
    return answers


@dataclass
class Entry:
    corner: str
    cell: str
    table: str  # e.g. "D setup_falling fall_constraint"
    point: tuple  # slews in ps
    answers: dict = field(default_factory=dict)  # history -> ps


def study(short_names, corners, build, jobs_count=None):
    """Search every setup, hold and pulse-width table of the cells at the subgrid points, under every history the
    cell's logic reaches; one Entry a point."""
    _, descriptions, setup = prepare(short_names, build)
    entries, tasks, slots = [], [], []
    for corner in corners:
        for name, description in descriptions.items():
            load = verify.constraint_load(description)
            for number, constraint in enumerate(description.constraints):
                for table_name in constraint.tables:
                    for point in points(description, constraint):
                        entry = Entry(corner.name, description.cell,
                                      f"{constraint.pin} {constraint.timing_type} {table_name}", point)
                        entries.append(entry)
                        every = replace(description, histories=candidates(description))
                        tasks.append((point_task, (setup, name, number, corner, table_name, point, load,
                                                   histories(every, constraint, table_name))))
                        slots.append(entry)
    values, failures = jobs.run_all(build.context(), tasks, jobs_count, weight=verify.task_weight)
    if failures:
        number, error = failures[0]
        entry = slots[number]
        raise ValueError(f"{len(failures)} points failed, first {entry.cell} {entry.table} at {entry.corner}, "
                         f"{_slews(entry.point)}: {type(error).__name__}: {error}")
    for entry, value in zip(slots, values):
        entry.answers.update(value)
    return entries


# DECISION

def _checked(entries):
    for entry in entries:
        if "same" not in entry.answers or not all(
                name in HISTORIES and isinstance(value, (int, float)) and not isinstance(value, bool)
                and math.isfinite(value) for name, value in entry.answers.items()):
            raise ValueError(f"{entry.cell} {entry.table} at {entry.corner}, {_slews(entry.point)}: garbled answers "
                             f"{entry.answers!r}")
    return entries


def excess(entry, history, listed):
    """How much more a history needs at an entry than the largest answer of the listed ones; None where the
    history does not apply."""
    if history not in entry.answers:
        return None
    return entry.answers[history] - max(entry.answers[name] for name in listed if name in entry.answers)


def decide(entries, cell):
    """The histories a cell must list, with the excess and entry that put each in: "same" first, then, while any
    history needs more than the search tolerance over all those listed at some entry, the one that needs most."""
    own = _checked([entry for entry in entries if entry.cell == cell])
    if not own:
        raise ValueError(f"the study holds no entry of {cell}")
    listed, reasons = ["same"], [(None, None)]
    while True:
        found = []
        for history in HISTORIES:
            if history in listed:
                continue
            for entry in own:
                value = excess(entry, history, listed)
                if value is not None:
                    found.append((value, history, entry))
        if not found:
            break
        value, history, entry = max(found, key=lambda item: item[0])
        if not value > TOLERANCE_PS:
            break
        listed.append(history)
        reasons.append((value, entry))
    return [(history, value, entry) for history, (value, entry) in zip(listed, reasons)]


# REPORT

def _slews(point):
    return " / ".join(f"{value:g}" for value in point) + " ps"


def report(entries, corner_names):
    """Markdown tables: each table's largest difference of every history against "same", then each cell's
    decision."""
    _checked(entries)
    lines = ["| corner | cell | table | points | history | largest less same ps | at | least less same ps |",
             "|---|---|---|---|---|---|---|---|"]
    groups = {}
    for entry in entries:
        groups.setdefault((entry.corner, entry.cell, entry.table), []).append(entry)
    for (corner, cell, table), group in groups.items():
        for history in HISTORIES[1:]:
            differences = [(entry.answers[history] - entry.answers["same"], entry) for entry in group
                           if history in entry.answers]
            if not differences:
                continue
            largest = max(differences, key=lambda item: item[0])
            least = min(differences, key=lambda item: item[0])
            lines.append(f"| {corner} | {cell} | {table} | {len(group)} | {history} | {largest[0]:+.2f} | "
                         f"{_slews(largest[1].point)} | {least[0]:+.2f} |")
    lines += ["", f"Histories each cell must list over {', '.join(corner_names)}: \"same\", then every history "
              f"that needs more than {TOLERANCE_PS:g} ps over all those listed before it at some point.", "",
              "| cell | histories | needed by ps | at |", "|---|---|---|---|"]
    for cell in dict.fromkeys(entry.cell for entry in entries):
        decided = decide(entries, cell)
        names = ", ".join(history for history, _, _ in decided)
        needed = ", ".join(f"{value:+.2f}" for _, value, _ in decided[1:]) or "none"
        where = "; ".join(f"{entry.table} at {entry.corner}, {_slews(entry.point)}" for _, _, entry in decided[1:])
        lines.append(f"| {cell} | {names} | {needed} | {where or 'none'} |")
    return "\n".join(lines) + "\n"


def listed_in(text):
    """The histories of each cell from the decision table of a written report."""
    found = {}
    rows = [line for line in text.splitlines() if line.startswith("| ") and not line.startswith("| cell |")]
    for line in rows:
        fields = [part.strip() for part in line.strip("|").split("|")]
        if len(fields) == 4:
            found[fields[0]] = tuple(name.strip() for name in fields[1].split(","))
    if not found:
        raise ValueError("the report has no decision table")
    return found
