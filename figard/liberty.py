import os
from pathlib import Path

import numpy as np

from figard import kit

TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
POWER_TABLES = ("rise_power", "fall_power")
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")
DELAY_VARIABLES = ("input_net_transition", "total_output_net_capacitance")
POWER_VARIABLES = ("input_transition_time", "total_output_net_capacitance")
CONSTRAINT_VARIABLES = ("constrained_pin_transition", "related_pin_transition")
PULSE_VARIABLES = ("constrained_pin_transition",)
POWER_TEMPLATE = "power_template_7x7"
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
        constraints = self.matched_constraints()
        templates = [self.delay_template(name) for name in dict.fromkeys(arc.template for arc, _ in arcs)]
        if any(arc.power for _, arc in arcs):
            templates.append(self.template(POWER_TEMPLATE, "power_lut_template", POWER_VARIABLES))
        for wanted, _ in constraints:
            variables = PULSE_VARIABLES if wanted.timing_type == "min_pulse_width" else CONSTRAINT_VARIABLES
            template = self.template(wanted.template, "lu_table_template", variables)
            if template not in templates:
                templates.append(template)
        self.header_lines(templates)
        self.cell_lines(arcs, constraints)
        self.emit(0, "}")
        return "\n".join(self.lines) + "\n"

    # CHECKS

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
                self.check_indices(name, table_name, arc.tables[table_name])
            if arc.power:
                if set(arc.power) != set(POWER_TABLES):
                    self.fail(f"{name} has power tables {sorted(arc.power)}, expected {', '.join(POWER_TABLES)}")
                for table_name in POWER_TABLES:
                    self.check_indices(name, table_name, arc.power[table_name])
            pairs.append((wanted, arc))
        if found:
            extra = ", ".join(f"{related} -> {pin} {kind}" for pin, related, kind, _ in found)
            self.fail(f"the result holds arcs the description does not list: {extra}")
        return pairs

    def check_indices(self, name, table_name, table):
        for index_name in ("index_1", "index_2") if not table.one_dimensional else ("index_1",):
            index = getattr(table, index_name)
            if len(index) < 1 or any(b <= a for a, b in zip(index, index[1:])):
                self.fail(f"{name} {table_name} {index_name} is not strictly increasing: {index}")

    def matched_constraints(self):
        """Pairs of (description constraint, result tables), both constraint tables present."""
        found = {}
        for group in self.result.constraints:
            key = (group.pin, group.related_pin, group.timing_type)
            if key in found:
                self.fail(f"{group.timing_type} of {group.pin} appears twice in the result")
            found[key] = group
        pairs = []
        for wanted in self.description.constraint:
            key = (wanted.pin, wanted.related_pin, wanted.timing_type)
            name = f"{wanted.timing_type} of {wanted.pin}"
            group = found.pop(key, None)
            if group is None:
                self.fail(f"{name} is missing from the result")
            if set(group.tables) != set(wanted.tables):
                self.fail(f"{name} has tables {sorted(group.tables)}, expected {', '.join(wanted.tables)}")
            for table_name in wanted.tables:
                table = group.tables[table_name]
                if table.one_dimensional != (wanted.timing_type == "min_pulse_width"):
                    self.fail(f"{name} {table_name} has the wrong number of variables")
                self.check_indices(name, table_name, table)
            pairs.append((wanted, group))
        if found:
            self.fail(f"the result holds constraints the description does not list: {', '.join(k[2] for k in found)}")
        return pairs

    def template(self, name, kind, variables):
        try:
            template = self.header.template(name)
        except KeyError as e:
            self.fail(str(e.args[0]))
        if template.kind != kind or template.variables != variables:
            self.fail(f"template {name} is not a {kind} over {' x '.join(variables)}")
        return template

    def delay_template(self, name):
        return self.template(name, "lu_table_template", DELAY_VARIABLES)

    # HEADER

    def header_lines(self, templates):
        h, corner = self.header, self.corner
        vdd = corner.vdd * self.volt_scale
        self.emit(0, f"library ({library_name(self.result)}) {{")
        self.emit(1, f'comment : "generated by figard characterise, corner {corner.name}: vdd {corner.vdd:g} V, '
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

    # CELL

    def cell_lines(self, arcs, constraints):
        d = self.description
        self.emit(1, f"cell ({d.cell}) {{")
        self.emit(2, f"area : {_number(kit.cell_area(d.cell))};")
        if d.clock_gate is not None:
            self.emit(2, f"clock_gating_integrated_cell : {d.clock_gate.integrated_cell};")
        for name, kind in (("VDD", "primary_power"), ("VSS", "primary_ground")):
            self.emit(2, f"pg_pin ({name}) {{")
            self.emit(3, f"pg_type : {kind};")
            self.emit(3, f'voltage_name : "{name}";')
            self.emit(2, "}")
        self.leakage_lines()
        for pin in d.pin:
            self.pin_lines(pin, [(want, got) for want, got in arcs if want.pin == pin.name],
                           [(want, got) for want, got in constraints if want.pin == pin.name])
        if d.ff is not None:
            self.emit(2, f"ff ({', '.join(d.ff.variables)}) {{")
            self.emit(3, f'clocked_on : "{d.ff.clocked_on}";')
            self.emit(3, f'next_state : "{d.ff.next_state}";')
            self.emit(2, "}")
        if d.latch is not None:
            self.emit(2, f"latch ({', '.join(d.latch.variables)}) {{")
            self.emit(3, f'enable : "{d.latch.enable}";')
            self.emit(3, f'data_in : "{d.latch.data_in}";')
            self.emit(2, "}")
        if d.clock_gate is not None:
            self.statetable_lines(d.clock_gate)
        self.emit(1, "}")

    def statetable_lines(self, gate):
        node = gate.variables[0]
        self.emit(2, f'statetable ("{" ".join(gate.statetable_inputs)}", "{node}") {{')
        rows = gate.statetable
        for number, row in enumerate(rows):
            start = 'table : "' if number == 0 else "         "
            end = '";' if number == len(rows) - 1 else ", \\"
            self.emit(3, f"{start}{row}{end}")
        self.emit(2, "}")
        self.emit(2, f"pin ({node}) {{")
        self.emit(3, "direction : internal;")
        self.emit(3, f'internal_node : "{node}";')
        self.emit(2, "}")

    def leakage_lines(self):
        states = self.result.leakage
        if not states:
            return
        whens = [state.when for state in states]
        if len(set(whens)) != len(whens):
            self.fail("a leakage state is listed twice")
        for state in states:
            if not np.isfinite(state.value) or state.value < 0:
                self.fail(f"leakage {state.value!r} pW in state {state.when} is not a number of at least zero")
        scale = 1e-12 / self.header.watts()
        self.emit(2, f"cell_leakage_power : {_number(np.mean([s.value for s in states]) * scale)};")
        for state in states:
            self.emit(2, "leakage_power () {")
            self.emit(3, f'when : "{state.when}";')
            self.emit(3, f"value : {_number(state.value * scale)};")
            self.emit(3, "related_pg_pin : VDD;")
            self.emit(2, "}")

    def pin_lines(self, pin, arcs, constraints=()):
        self.emit(2, f"pin ({pin.name}) {{")
        self.emit(3, f"direction : {pin.direction};")
        if pin.clock:
            self.emit(3, "clock : true;")
        gate = self.description.clock_gate
        if gate is not None:
            for attribute in ("clock_pin", "enable_pin", "test_pin", "out_pin"):
                if getattr(gate, attribute) == pin.name:
                    self.emit(3, f"clock_gate_{attribute} : true;")
        if pin.direction == "input":
            self.capacitance_lines(pin.name)
            self.emit(3, f"input_voltage : {INPUT_VOLTAGE};")
        elif pin.state_function is not None:
            self.emit(3, f'state_function : "{pin.state_function}";')
            self.emit(3, f"max_capacitance : {_number(pin.max_capacitance * self.load_scale)};")
            self.emit(3, f"output_voltage : {OUTPUT_VOLTAGE};")
        else:
            self.emit(3, f'function : "{pin.function}";')
            self.emit(3, f"max_capacitance : {_number(pin.max_capacitance * self.load_scale)};")
            self.emit(3, f"output_voltage : {OUTPUT_VOLTAGE};")
        self.emit(3, "related_power_pin : VDD;")
        self.emit(3, "related_ground_pin : VSS;")
        for wanted, arc in arcs:
            self.timing_lines(wanted, arc)
        for wanted, group in constraints:
            self.constraint_lines(wanted, group)
        for wanted, arc in arcs:
            if arc.power:
                self.power_lines(wanted, arc)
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
            self.table_lines(4, table_name, template, arc.tables[table_name], self.time_scale,
                             (self.time_scale, self.load_scale))
        self.emit(3, "}")

    def table_lines(self, depth, table_name, template, table, scale, index_scales):
        self.emit(depth, f"{table_name} ({template.name}) {{")
        indices = [[x * index_scales[0] for x in table.index_1]]
        if not table.one_dimensional:
            indices.append([x * index_scales[1] for x in table.index_2])
        if not all(_same(index, wanted) for index, wanted in zip(indices, template.indices)):
            for position, index in enumerate(indices, 1):
                self.emit(depth + 1, f'index_{position} ("{_numbers(index)}");')
        values = table.array() * scale
        if table.one_dimensional:
            self.emit(depth + 1, f'values ("{_numbers(values[:, 0])}");')
        else:
            self.emit(depth + 1, "values ( \\")
            for row_number, row in enumerate(values):
                end = ", \\" if row_number < len(values) - 1 else " \\"
                self.emit(depth + 2, f'"{_numbers(row)}"{end}')
            self.emit(depth + 1, ");")
        self.emit(depth, "}")

    def constraint_lines(self, wanted, group):
        template = self.header.template(wanted.template)
        self.emit(3, "timing () {")
        self.emit(4, f'related_pin : "{wanted.related_pin}";')
        self.emit(4, f"timing_type : {wanted.timing_type};")
        for table_name in wanted.tables:
            self.table_lines(4, table_name, template, group.tables[table_name], self.time_scale,
                             (self.time_scale, self.time_scale))
        self.emit(3, "}")

    def power_lines(self, wanted, arc):
        template = self.header.template(POWER_TEMPLATE)
        energy_scale = 1e-15 / (self.header.farads() * self.header.volts() ** 2)
        self.emit(3, "internal_power () {")
        self.emit(4, f'related_pin : "{wanted.related_pin}";')
        self.emit(4, "related_pg_pin : VDD;")
        for table_name in POWER_TABLES:
            self.table_lines(4, table_name, template, arc.power[table_name], energy_scale,
                             (self.time_scale, self.load_scale))
        self.emit(3, "}")


def _same(index, template_index):
    return len(index) == len(template_index) and np.allclose(index, template_index, rtol=1e-9, atol=0)
