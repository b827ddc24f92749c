"""Liberty output: one library per cell per corner.

The header repeats the units, thresholds and templates of the shipped SEQ
Liberty (figard.kit.read_header) and sets the nominal and operating
conditions to the corner. Results come in ps and fF and are written in the
header's units.
"""

import os
from pathlib import Path

import numpy as np

from figard import kit

TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
DELAY_VARIABLES = ("input_net_transition", "total_output_net_capacitance")
INPUT_VOLTAGE = "default_VDD_VSS_input"
OUTPUT_VOLTAGE = "default_VDD_VSS_output"
INDENT = "  "


def library_name(result):
    return f"figard_{result.cell}_{result.corner.name}"


def write_file(path, result, description, header=None):
    """Write the library of one cell at one corner to path; returns the path."""
    text = write_library(result, description, header)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".partial")
    partial.write_text(text)
    os.replace(partial, path)
    return path


def write_library(result, description, header=None):
    """Liberty text of one cell (a figard.results.CellResult) at its corner."""
    header = header if header is not None else kit.read_header()
    return _Writer(result, description, header).library()


def _number(value):
    return f"{value:.6g}"


def _numbers(values):
    return ", ".join(_number(v) for v in values)


def _mv(volts):
    return f"{round(volts * 1e3, 6):g} mV"


class _Writer:
    def __init__(self, result, description, header):
        if result.cell != description.cell:
            raise ValueError(f"result of {result.cell} does not match the description of {description.cell}")
        self.result = result
        self.description = description
        self.header = header
        self.corner = result.corner
        # Results are in ps, fF and V; the header fixes the units written.
        self.time_scale = 1e-12 / header.seconds()
        self.load_scale = 1e-15 / header.farads()
        self.volt_scale = 1.0 / header.volts()
        self.lines = []

    def fail(self, problem):
        raise ValueError(f"{self.result.cell} at {self.corner.name}: {problem}")

    def emit(self, depth, text):
        self.lines.append(INDENT * depth + text)

    def library(self):
        arcs = self.matched_arcs()
        templates = [self.delay_template(name) for name in dict.fromkeys(arc.template for arc, _ in arcs)]
        self.header_lines(templates)
        self.cell_lines(arcs)
        self.emit(0, "}")
        return "\n".join(self.lines) + "\n"

    # --- checks -------------------------------------------------------------

    def matched_arcs(self):
        """Pairs of (description arc, result arc), every table present and well formed."""
        found = {}
        for arc in self.result.arcs:
            key = (arc.pin, arc.related_pin, arc.timing_type, arc.timing_sense)
            if key in found:
                self.fail(f"arc {arc.related_pin} -> {arc.pin} {arc.timing_type} appears twice in the result")
            found[key] = arc
        pairs = []
        for wanted in self.description.arc:
            key = (wanted.pin, wanted.related_pin, wanted.timing_type, wanted.timing_sense)
            name = f"arc {wanted.related_pin} -> {wanted.pin} {wanted.timing_type}"
            arc = found.pop(key, None)
            if arc is None:
                self.fail(f"{name} {wanted.timing_sense} is missing from the result")
            missing = [table for table in TABLES if table not in arc.tables]
            if missing:
                self.fail(f"{name} has no {', '.join(missing)} table")
            extra = sorted(set(arc.tables) - set(TABLES))
            if extra:
                self.fail(f"{name} carries tables this writer does not know: {', '.join(extra)}")
            for table_name in TABLES:
                table = arc.tables[table_name]
                for index_name in ("index_1", "index_2"):
                    index = getattr(table, index_name)
                    if len(index) < 1 or any(b <= a for a, b in zip(index, index[1:])):
                        self.fail(f"{name} {table_name} {index_name} is not strictly increasing: {index}")
            pairs.append((wanted, arc))
        if found:
            extra = ", ".join(f"{related} -> {pin} {kind}" for pin, related, kind, _ in found)
            self.fail(f"the result holds arcs the description does not list: {extra}")
        return pairs

    def delay_template(self, name):
        try:
            template = self.header.template(name)
        except KeyError as e:
            self.fail(str(e.args[0]))
        if template.kind != "lu_table_template" or template.variables != DELAY_VARIABLES:
            self.fail(f"template {name} is not an lu_table_template over {' x '.join(DELAY_VARIABLES)}")
        return template

    # --- header -------------------------------------------------------------

    def header_lines(self, templates):
        h, corner = self.header, self.corner
        vdd = corner.vdd * self.volt_scale
        self.emit(0, f"library ({library_name(self.result)}) {{")
        self.emit(1, f'comment : "figard corner {corner.name}: vdd {corner.vdd:g} V, '
                     f'{corner.temperature:g} C, dvthn {_mv(corner.dvthn)}, dvthp {_mv(corner.dvthp)}";')
        self.emit(1, "delay_model : table_lookup;")
        number, unit = h.capacitive_load_unit
        self.emit(1, f"capacitive_load_unit ({number:g},{unit});")
        for name in ("current_unit", "leakage_power_unit", "pulling_resistance_unit", "time_unit",
                     "voltage_unit"):
            self.emit(1, f'{name} : "{getattr(h, name)}";')
        self.emit(1, f"voltage_map (VDD, {_number(vdd)});")
        self.emit(1, "voltage_map (VSS, 0);")
        self.emit(1, f"default_max_transition : {_number(h.default_max_transition)};")
        for name in kit.THRESHOLD_ATTRIBUTES:
            self.emit(1, f"{name} : {_number(getattr(h, name))};")
        self.emit(1, f"slew_derate_from_library : {_number(h.slew_derate_from_library)};")
        self.emit(1, f"nom_process : {_number(h.nom_process)};")
        self.emit(1, f"nom_temperature : {_number(corner.temperature)};")
        self.emit(1, f"nom_voltage : {_number(vdd)};")
        self.emit(1, f"operating_conditions ({corner.name}) {{")
        self.emit(2, f"process : {_number(h.nom_process)};")
        self.emit(2, f"temperature : {_number(corner.temperature)};")
        self.emit(2, f"voltage : {_number(vdd)};")
        self.emit(1, "}")
        self.emit(1, f"default_operating_conditions : {corner.name};")
        for template in templates:
            self.emit(1, f"{template.kind} ({template.name}) {{")
            for position, variable in enumerate(template.variables, 1):
                self.emit(2, f"variable_{position} : {variable};")
            for position, index in enumerate(template.indices, 1):
                self.emit(2, f'index_{position} ("{_numbers(index)}");')
            self.emit(1, "}")
        self.emit(1, f"input_voltage ({INPUT_VOLTAGE}) {{")
        for name, value in (("vil", 0), ("vih", vdd), ("vimin", 0), ("vimax", vdd)):
            self.emit(2, f"{name} : {_number(value)};")
        self.emit(1, "}")
        self.emit(1, f"output_voltage ({OUTPUT_VOLTAGE}) {{")
        for name, value in (("vol", 0), ("voh", vdd), ("vomin", 0), ("vomax", vdd)):
            self.emit(2, f"{name} : {_number(value)};")
        self.emit(1, "}")

    # --- cell ---------------------------------------------------------------

    def cell_lines(self, arcs):
        d = self.description
        self.emit(1, f"cell ({d.cell}) {{")
        self.emit(2, f"area : {_number(kit.cell_area(d.cell))};")
        for name, kind in (("VDD", "primary_power"), ("VSS", "primary_ground")):
            self.emit(2, f"pg_pin ({name}) {{")
            self.emit(3, f"pg_type : {kind};")
            self.emit(3, f'voltage_name : "{name}";')
            self.emit(2, "}")
        for pin in d.pin:
            self.pin_lines(pin, [(want, got) for want, got in arcs if want.pin == pin.name])
        if d.ff is not None:
            self.emit(2, f"ff ({', '.join(d.ff.variables)}) {{")
            self.emit(3, f'clocked_on : "{d.ff.clocked_on}";')
            self.emit(3, f'next_state : "{d.ff.next_state}";')
            self.emit(2, "}")
        self.emit(1, "}")

    def pin_lines(self, pin, arcs):
        self.emit(2, f"pin ({pin.name}) {{")
        self.emit(3, f"direction : {pin.direction};")
        if pin.clock:
            self.emit(3, "clock : true;")
        if pin.direction == "input":
            self.capacitance_lines(pin.name)
            self.emit(3, f"input_voltage : {INPUT_VOLTAGE};")
        else:
            self.emit(3, f'function : "{pin.function}";')
            self.emit(3, f"max_capacitance : {_number(pin.max_capacitance * self.load_scale)};")
            self.emit(3, f"output_voltage : {OUTPUT_VOLTAGE};")
        self.emit(3, "related_power_pin : VDD;")
        self.emit(3, "related_ground_pin : VSS;")
        for wanted, arc in arcs:
            self.timing_lines(wanted, arc)
        self.emit(2, "}")

    def capacitance_lines(self, name):
        c = self.result.capacitance.get(name)
        if c is None:
            self.fail(f"the result has no capacitance for input {name}")
        scale = self.load_scale
        for value, what in ((c.rise, "rise"), (c.fall, "fall")):
            if not np.isfinite(value) or value <= 0:
                self.fail(f"{what} capacitance of {name} is {value!r}, not a positive number")
        self.emit(3, f"capacitance : {_number(max(c.rise, c.fall) * scale)};")
        for what, value, span in (("rise", c.rise, c.rise_range), ("fall", c.fall, c.fall_range)):
            self.emit(3, f"{what}_capacitance : {_number(value * scale)};")
            if span:
                if len(span) != 2 or not span[0] <= span[1]:
                    self.fail(f"{what}_capacitance_range of {name} is {span!r}, not (low, high)")
                self.emit(3, f"{what}_capacitance_range ({_number(span[0] * scale)}, {_number(span[1] * scale)});")

    def timing_lines(self, wanted, arc):
        template = self.header.template(wanted.template)
        self.emit(3, "timing () {")
        self.emit(4, f'related_pin : "{wanted.related_pin}";')
        self.emit(4, f"timing_type : {wanted.timing_type};")
        self.emit(4, f"timing_sense : {wanted.timing_sense};")
        for table_name in TABLES:
            table = arc.tables[table_name]
            index_1 = [x * self.time_scale for x in table.index_1]
            index_2 = [x * self.load_scale for x in table.index_2]
            values = table.array() * self.time_scale
            self.emit(4, f"{table_name} ({template.name}) {{")
            if not _same(index_1, template.indices[0]) or not _same(index_2, template.indices[1]):
                self.emit(5, f'index_1 ("{_numbers(index_1)}");')
                self.emit(5, f'index_2 ("{_numbers(index_2)}");')
            self.emit(5, "values ( \\")
            for row_number, row in enumerate(values):
                end = ", \\" if row_number < len(values) - 1 else " \\"
                self.emit(6, f'"{_numbers(row)}"{end}')
            self.emit(5, ");")
            self.emit(4, "}")
        self.emit(3, "}")


def _same(index, template_index):
    return len(index) == len(template_index) and np.allclose(index, template_index, rtol=1e-9, atol=0)
