import math
import re
import statistics
from dataclasses import dataclass, replace
from pathlib import Path

from figard import cells, kit
from figard.compare import BOUND_PS, slews, within_bound
from figard.constraints import TABLES
from figard.written import read_constraint_tables, read_library

COMPARED = ("setup_rising", "setup_falling", "hold_rising", "hold_falling",
            "recovery_rising", "recovery_falling", "removal_rising", "removal_falling")
EXPLAINED_UNDERLINE = "-"  # subsection underline of an explanation in the note
_UNDERLINE = re.compile(r"^([=\-~^\"'`#*+.:_])\1{2,}\s*$")


@dataclass(frozen=True)
class Difference:
    """One constraint table of ours against the kit's, entry by entry, ours less the kit's."""
    cell: str  # short name
    pin: str
    related_pin: str
    timing_type: str
    table_name: str  # rise_constraint or fall_constraint
    entries: int
    past: int  # entries more than BOUND_PS from the kit's
    largest: float  # ps, signed, the first in row order of equal sizes
    at: tuple  # (row, column) of the largest, from 0
    slews: tuple  # (constrained, related) ps of the largest
    median: float  # ps, signed

    @property
    def heading(self):
        return f"{self.cell} {self.pin} {self.timing_type} {self.table_name}"


# ONE TABLE

def _positions(ours, theirs):
    """Where each of the kit's index values stands in ours, or None where one is missing; a description may add
    slews to the kit's grid. An index scaled from another time unit can differ from the kit's in the last bit only."""
    found = []
    for value in theirs:
        match = [k for k, ours_value in enumerate(ours) if math.isclose(ours_value, value, rel_tol=1e-9, abs_tol=1e-9)]
        if len(match) != 1:
            return None
        found.append(match[0])
    return found


def _index_text(index):
    return ", ".join(f"{value:g}" for value in index)


def table_difference(ours, theirs, where):
    """Entries, entries past the bound, largest difference with its place and median of ours less theirs.

    Our indices must hold every one of the kit's, because interpolating either table would add its grid error to
    the difference. Entries at slews that only we have are not compared, and places are the kit's.
    """
    positions = []
    for name in ("index_1", "index_2"):
        found = _positions(getattr(ours, name), getattr(theirs, name))
        if found is None:
            raise ValueError(f"{where}: our {name} ({_index_text(getattr(ours, name))}) does not hold the kit's "
                             f"({_index_text(getattr(theirs, name))})")
        positions.append(found)
    rows, columns = positions
    found = []
    largest, at = None, None
    for row, their_row in enumerate(theirs.values):
        for column, their_value in enumerate(their_row):
            difference = ours.values[rows[row]][columns[column]] - their_value
            found.append(difference)
            if largest is None or abs(difference) > abs(largest):
                largest, at = difference, (row, column)
    if not found:
        raise ValueError(f"{where}: the table holds no entry")
    past = sum(not within_bound(difference) for difference in found)
    place = (theirs.index_1[at[0]], theirs.index_2[at[1]])
    return len(found), past, largest, at, place, statistics.median(found)


# ONE CELL

def _text(value):
    return str(getattr(value, "value", value))


def _groups(path, cell):
    """Constraint tables present in every compared timing group of the cell in a Liberty file, by (pin, related
    pin, timing type)."""
    library, _ = read_library(path)
    found = [group for group in library.get_groups("cell") if group.args and _text(group.args[0]) == cell]
    if len(found) != 1:
        raise ValueError(f"{path}: found {len(found)} cell groups of {cell}, expected one")
    groups = {}
    conditional = {}
    for pin in found[0].get_groups("pin"):
        for timing in pin.get_groups("timing"):
            kinds = [_text(value) for value in timing.get_attributes("timing_type")]
            if not kinds or kinds[0] not in COMPARED:
                continue
            related = [_text(value) for value in timing.get_attributes("related_pin")]
            key = (_text(pin.args[0]), " ".join(related), kinds[0])
            tables = {name for name in TABLES if timing.get_groups(name)}

            # a group under a when condition counts only where the unconditional one is missing
            if timing.get_attributes("when"):
                conditional.setdefault(key, []).append(tables)
                continue
            if key in groups:
                raise ValueError(f"{path}: {cell} has two {key[2]} groups on pin {key[0]} from {key[1]}")
            groups[key] = tables
    for key, found_tables in conditional.items():
        if key in groups:
            continue
        if len(found_tables) > 1:
            raise ValueError(f"{path}: {cell} has {len(found_tables)} {key[2]} groups on pin {key[0]} from {key[1]} "
                             "under when conditions and none without")
        groups[key] = found_tables[0]
    return groups


def _same_groups(groups, compared, path, cell):
    """Fail unless a file holds exactly the groups and tables that the cell description lists."""
    described = {(c.pin, c.related_pin, c.timing_type): c.tables for c in compared}
    for (pin, related_pin, timing_type), tables in described.items():
        where = f"{path}: {cell} pin {pin} {timing_type} timing from {related_pin}"
        if (pin, related_pin, timing_type) not in groups:
            raise ValueError(f"{path}: {cell} has no {timing_type} group on pin {pin} from {related_pin}")
        present = groups[(pin, related_pin, timing_type)]
        for table_name in tables:
            if table_name not in present:
                raise ValueError(f"{where} has no {table_name}")
        extra = sorted(present - set(tables))
        if extra:
            raise ValueError(f"{where} has a {extra[0]} that the cell description does not list, so the other "
                             f"side has no table to compare")
    for pin, related_pin, timing_type in groups:
        if (pin, related_pin, timing_type) not in described:
            raise ValueError(f"{path}: {cell} has a {timing_type} group on pin {pin} from {related_pin}, which the "
                             f"cell description does not list, so the other side has no table to compare")


def cell_differences(description, ours, theirs):
    """Every setup, hold, recovery and removal table of a cell in our Liberty file against the kit's file."""
    compared = tuple(c for c in description.constraints if c.timing_type in COMPARED)
    for path in (ours, theirs):
        _same_groups(_groups(path, description.cell), compared, path, description.cell)

    # table by table
    only = replace(description, constraint=compared)
    our_tables, their_tables = read_constraint_tables(ours, only), read_constraint_tables(theirs, only)
    rows = []
    for number, constraint in enumerate(compared):
        for table_name in constraint.tables:
            where = (f"{description.cell} pin {constraint.pin} {constraint.timing_type} {table_name}, ours in "
                     f"{ours}, the kit's in {theirs}")
            entries, past, largest, at, place, median = table_difference(
                our_tables[(number, table_name)], their_tables[(number, table_name)], where)
            rows.append(Difference(description.short_name, constraint.pin, constraint.related_pin,
                                   constraint.timing_type, table_name, entries, past, largest, at, place, median))
    return rows


# A BUILD FOLDER

def differences(folder, short_names, kit_library=None):
    """Tables of every sequential cell among short_names in a corner's library folder against the kit's SEQ
    library, or kit_library."""
    folder = Path(folder)
    theirs = Path(kit_library) if kit_library is not None else kit.shipped_lib("SEQ")
    rows = []
    for name in short_names:
        description = cells.load(name)
        if not description.sequential:
            continue
        ours = folder / f"{description.cell}.lib"
        if not ours.is_file():
            raise FileNotFoundError(f"{ours}: no Liberty file of {description.cell} at {folder.name}")
        rows += cell_differences(description, ours, theirs)
    if not rows:
        raise ValueError(f"no setup or hold table to compare with the kit among {', '.join(short_names)}")
    headings = [row.heading for row in rows]
    for heading in headings:
        if headings.count(heading) > 1:
            raise ValueError(f"two tables share the explanation heading {heading!r}")
    return rows


# EXPLANATIONS

def read_explanations(path):
    """Explanation text by heading, one subsection of the note for each table."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no note of the differences from the kit")
    lines = path.read_text().splitlines()
    headings = [number for number in range(len(lines) - 1)
                if lines[number].strip() and not _UNDERLINE.match(lines[number])
                and _UNDERLINE.match(lines[number + 1])
                and len(lines[number + 1].rstrip()) >= len(lines[number].strip())]
    explanations = {}
    for position, number in enumerate(headings):
        if lines[number + 1][0] != EXPLAINED_UNDERLINE:
            continue
        heading = " ".join(lines[number].split())
        words = heading.split()
        if len(words) != 4 or words[2] not in COMPARED or words[3] not in TABLES:
            raise ValueError(f"{path}:{number + 1}: heading {heading!r} is not a cell, pin, timing type "
                             f"({', '.join(COMPARED)}) and table ({', '.join(TABLES)})")
        if heading in explanations:
            raise ValueError(f"{path}:{number + 1}: heading {heading!r} is given twice")
        end = headings[position + 1] if position + 1 < len(headings) else len(lines)
        body = lines[number + 2:end]
        if end < len(lines) and body and _UNDERLINE.match(body[-1]):
            body = body[:-1]  # overline of the next heading
        text = "\n".join(body).strip()
        if not text:
            raise ValueError(f"{path}:{number + 1}: heading {heading!r} has no text")
        explanations[heading] = text
    return explanations


# REPORT SECTION

def section(rows, explanations, corner_name, kit_library):
    """Markdown lines of the table of differences and the explanation of every table with an entry past the
    bound. A table past the bound without an explanation fails the section."""
    past = [row for row in rows if row.past]
    unexplained = [row.heading for row in past if row.heading not in explanations]
    if unexplained:
        raise ValueError(f"no explanation of {', '.join(unexplained)}; each table with an entry more than "
                         f"{BOUND_PS:g} ps from the kit needs a subsection under that heading in the note "
                         f"Constraints against the kit")
    lines = [f"Our setup and hold tables at {corner_name} less the kit's tables of the same cell in "
             f"`{Path(kit_library).name}`, entry by entry at the kit's own slews. Slews that a cell description adds "
             f"to the grid are not compared. An entry is past when it differs by more than {BOUND_PS:g} ps.",
             "",
             f"| cell | pin | timing type | table | entries | past {BOUND_PS:g} ps | largest ps | at slews ps | "
             f"median ps |",
             "|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row.cell} | {row.pin} | {row.timing_type} | {row.table_name} | {row.entries} | {row.past} "
                     f"| {row.largest:+.2f} | {slews(row.slews)} | {row.median:+.2f} |")
    lines += ["", "Slews are the constrained pin's and then the related pin's."]
    if not past:
        return lines + ["", f"No table has an entry past {BOUND_PS:g} ps."]
    lines += ["", f"Each table with an entry past {BOUND_PS:g} ps, as the note Constraints against the kit "
                  f"explains it from a measured waveform:"]
    for row in past:
        lines += ["", f"### {row.heading}", "", explanations[row.heading]]
    return lines
