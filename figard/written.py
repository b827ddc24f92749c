import math
from pathlib import Path

from liberty.parser import parse_liberty

from figard import kit
from figard.tables import Table

PULSE = "min_pulse_width"
FIGURES = {"cell_rise": "rise_delay", "rise_transition": "rise_transition",
           "cell_fall": "fall_delay", "fall_transition": "fall_transition"}
DELAY_TABLES = {"cell_rise": "rise", "cell_fall": "fall"}  # output edge of each delay table
LOAD_UNITS = {"ff": 1.0, "pf": 1e3}  # fF


def library_path(build, corner, description):
    return build.libraries / corner.name / f"{description.cell}.lib"


# LIBERTY GROUPS AND VALUES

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


# ONE FILE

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


# TABLES OF A CELL

def _timing(pin, related_pin, timing_type, where):
    def kind(timing):
        # Liberty's default timing type is combinational
        return [_text(v) for v in timing.get_attributes("timing_type")] or ["combinational"]

    matches = [t for t in pin.get_groups("timing")
               if [_text(v) for v in t.get_attributes("related_pin")] == [related_pin] and kind(t) == [timing_type]]

    # The kit repeats some groups under a when condition beside the unconditional one, which is the default.
    unconditional = [t for t in matches if not t.get_attributes("when")]
    return _one(unconditional or matches, where)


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
        for table_name in constraint.tables:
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
