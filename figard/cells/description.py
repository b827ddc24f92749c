import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from figard import logic

CELLS_DIR = Path(__file__).resolve().parent

SUPPLY_PORTS = ("VDD", "VSS")
DIRECTIONS = ("input", "output")
TIMING_TYPES = ("combinational", "rising_edge", "falling_edge")
EDGE_TIMING_TYPES = ("rising_edge", "falling_edge")
CONSTRAINT_TIMING_TYPES = ("setup_rising", "setup_falling", "hold_rising", "hold_falling", "min_pulse_width")
TIMING_SENSES = ("positive_unate", "negative_unate", "non_unate")

TOP_KEYS = {"cell", "ports", "ff", "latch", "storage", "floating", "pin", "arc", "constraint", "capacitance"}
FF_KEYS = {"variables", "clocked_on", "next_state"}
LATCH_KEYS = {"variables", "enable", "data_in"}
PIN_KEYS = {"name", "direction", "clock", "function", "max_capacitance"}
ARC_KEYS = {"pin", "related_pin", "timing_type", "timing_sense", "template", "data", "side"}
CAPACITANCE_KEYS = {"pin", "side"}
CONSTRAINT_KEYS = {"pin", "related_pin", "timing_type", "template", "output", "data", "side", "tables", "extra_slews"}
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")

_NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")
_IDENTIFIER = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
_EXPRESSION = re.compile(r"^[A-Za-z0-9_!'()+*^| &\s]+$")


@dataclass(frozen=True)
class Pin:
    name: str
    direction: str  # input or output
    clock: bool = False
    function: str | None = None  # outputs only, Liberty syntax
    max_capacitance: float | None = None  # outputs only, fF


@dataclass(frozen=True)
class FlipFlop:
    variables: tuple  # (state, inverted state), e.g. ("IQN", "IQNN")
    clocked_on: str
    next_state: str


@dataclass(frozen=True)
class Latch:
    variables: tuple  # (state, inverted state), e.g. ("IQ", "IQN")
    enable: str
    data_in: str


@dataclass(frozen=True)
class Arc:
    pin: str
    related_pin: str
    timing_type: str
    timing_sense: str
    template: str  # lu_table_template name in the SEQ header
    data: str | None = None  # edge arcs only: the data pin toggled between clock edges
    side: dict = field(default_factory=dict)  # other inputs held at 0 or 1


@dataclass(frozen=True)
class Constraint:
    pin: str  # constrained pin; the clock itself for min_pulse_width
    related_pin: str
    timing_type: str
    template: str
    output: str  # output watched for the capture
    data: str | None = None  # min_pulse_width only: the data pin given the new value
    side: dict = field(default_factory=dict)
    tables: tuple = CONSTRAINT_TABLES  # rise_constraint, fall_constraint or both, as the kit gives them
    extra_slews: tuple = ()  # ps, added to every index of the kit's grid where the table bends between its slews


@dataclass(frozen=True)
class Capacitance:
    pin: str
    side: tuple = ()  # side states (dicts of pin -> 0 or 1) the capacitance is measured in


@dataclass(frozen=True)
class CellDescription:
    short_name: str
    cell: str  # full kit name
    ports: tuple  # subcircuit port order in the kit netlist
    pin: tuple  # Pin
    arc: tuple  # Arc
    capacitance: tuple  # Capacitance
    ff: FlipFlop | None = None
    storage: dict = field(default_factory=dict)  # internal node -> level with the clock at rest, Liberty syntax
    floating: tuple = ()  # internal nodes that only hold charge in some states
    constraint: tuple = ()  # Constraint
    path: Path | None = None
    latch: Latch | None = None

    @property
    def pins(self):
        return self.pin

    @property
    def arcs(self):
        return self.arc

    def get_pin(self, name):
        for pin in self.pin:
            if pin.name == name:
                return pin
        raise KeyError(f"{self.cell} has no pin {name}")

    def function(self, pin_name):
        """Liberty function string of an output pin."""
        pin = self.get_pin(pin_name)
        if pin.function is None:
            raise KeyError(f"{self.cell} pin {pin_name} has no function")
        return pin.function

    @property
    def next_state(self):
        """Value the state takes while the cell takes data: a flop's next_state, a latch's data_in."""
        return self.ff.next_state if self.ff is not None else self._state_group().data_in

    @property
    def active_when(self):
        """Clock expression under which the cell takes data: a flop's clocked_on, a latch's enable."""
        return self.ff.clocked_on if self.ff is not None else self._state_group().enable

    @property
    def state_variables(self):
        return self._state_group().variables

    @property
    def is_latch(self):
        return self.latch is not None

    def _state_group(self):
        group = self.ff if self.ff is not None else self.latch
        if group is None:
            raise ValueError(f"{self.cell} has no [ff] or [latch] group")
        return group

    @property
    def constraints(self):
        return self.constraint

    @property
    def sequential(self):
        return self.ff is not None or self.latch is not None

    @property
    def inputs(self):
        return tuple(pin for pin in self.pin if pin.direction == "input")

    @property
    def outputs(self):
        return tuple(pin for pin in self.pin if pin.direction == "output")


def available():
    """Short names of every cell description in the package."""
    return sorted(path.stem for path in CELLS_DIR.glob("*.toml"))


def load(short_name):
    """The validated description of a cell by short name, e.g. load("DFFHQNx1")."""
    if not _NAME.match(short_name):
        raise ValueError(f"cell short name {short_name!r} is not a plain name")
    path = CELLS_DIR / f"{short_name}.toml"
    if not path.is_file():
        raise FileNotFoundError(f"no cell description {path}; known cells: {', '.join(available())}")
    return load_file(path)


def load_file(path):
    """Read and validate one cell description file."""
    path = Path(path)
    try:
        with open(path, "rb") as f:
            data = tomllib.load(f)
    except tomllib.TOMLDecodeError as e:
        raise ValueError(f"{path}: not valid TOML: {e}") from None
    return _Validator(path).description(data)


class _Validator:
    def __init__(self, path):
        self.path = path

    def fail(self, problem):
        raise ValueError(f"{self.path}: {problem}")

    def keys(self, table, allowed, where):
        if not isinstance(table, dict):
            self.fail(f"{where} is not a table")
        unknown = sorted(set(table) - allowed)
        if unknown:
            self.fail(f"unknown key {', '.join(map(repr, unknown))} in {where}")

    def string(self, table, key, where, required=True):
        if key not in table:
            if required:
                self.fail(f"{where} has no {key}")
            return None
        value = table[key]
        if not isinstance(value, str) or not value.strip():
            self.fail(f"{where}: {key} must be a non-empty string, got {value!r}")
        return value

    def name(self, table, key, where, required=True):
        value = self.string(table, key, where, required)
        if value is not None and not _NAME.match(value):
            self.fail(f"{where}: {key} {value!r} is not a plain name")
        return value

    def description(self, data):
        self.keys(data, TOP_KEYS, "the file")
        short_name = self.path.stem
        cell = self.name(data, "cell", "the file")
        if not cell.startswith(short_name + "_"):
            self.fail(f"cell {cell} does not match the file name {self.path.name}")

        pins = self.pins(data.get("pin"))
        by_name = {pin.name: pin for pin in pins}
        inputs = {pin.name for pin in pins if pin.direction == "input"}

        if "ff" in data and "latch" in data:
            self.fail("a cell has an [ff] or a [latch] group, not both")
        ff = self.flip_flop(data.get("ff"), by_name) if "ff" in data else None
        latch = self.latch(data.get("latch"), by_name) if "latch" in data else None
        group = ff or latch
        state = set(group.variables) if group else set()
        for pin in pins:
            if pin.function is not None:
                self.expression(pin.function, inputs | state, f"pin {pin.name} function")

        ports = self.ports(data.get("ports"), by_name)
        arcs = self.arcs(data.get("arc"), by_name, latch)
        capacitance = self.capacitances(data.get("capacitance"), by_name)
        storage = self.storage(data.get("storage"), group, inputs | state)
        floating = self.floating(data.get("floating", []), storage)
        constraints = self.constraints(data.get("constraint", []), by_name, group)
        if group is not None:
            self.edges(arcs, constraints, group, latch is not None)
        return CellDescription(short_name, cell, ports, pins, arcs, capacitance, ff, storage, floating, constraints,
                               self.path, latch)

    def pins(self, entries):
        if not isinstance(entries, list) or not entries:
            self.fail("no [[pin]] entries")
        pins = []
        for number, entry in enumerate(entries, 1):
            where = f"pin #{number}"
            self.keys(entry, PIN_KEYS, where)
            name = self.name(entry, "name", where)
            where = f"pin {name}"
            if name in SUPPLY_PORTS:
                self.fail(f"{where} is a supply; supplies are not declared as pins")
            if any(pin.name == name for pin in pins):
                self.fail(f"{where} is declared twice")
            direction = entry.get("direction")
            if direction not in DIRECTIONS:
                self.fail(f"{where}: direction {direction!r} is not one of {', '.join(DIRECTIONS)}")
            clock = entry.get("clock", False)
            if not isinstance(clock, bool):
                self.fail(f"{where}: clock must be true or false, got {clock!r}")
            if clock and direction != "input":
                self.fail(f"{where}: only an input can be a clock")
            function = self.string(entry, "function", where, required=direction == "output")
            if function is not None and direction != "output":
                self.fail(f"{where}: only an output has a function")
            max_capacitance = entry.get("max_capacitance")
            if direction == "output":
                if isinstance(max_capacitance, bool) or not isinstance(max_capacitance, (int, float)) \
                        or not max_capacitance > 0:
                    self.fail(f"{where}: max_capacitance must be a positive number in fF, got {max_capacitance!r}")
                max_capacitance = float(max_capacitance)
            elif max_capacitance is not None:
                self.fail(f"{where}: only an output has max_capacitance")
            pins.append(Pin(name, direction, clock, function, max_capacitance))
        if not any(pin.direction == "output" for pin in pins):
            self.fail("no output pin")
        return tuple(pins)

    def expression(self, text, known, where):
        if not _EXPRESSION.match(text):
            self.fail(f"{where} {text!r} holds characters outside a Liberty boolean expression")
        for identifier in _IDENTIFIER.findall(text):
            if identifier not in known:
                self.fail(f"{where} {text!r} names {identifier}, which is not declared")

    def variables(self, entry, by_name, where):
        variables = entry.get("variables")
        if (not isinstance(variables, list) or len(variables) != 2
                or not all(isinstance(v, str) and _NAME.match(v) for v in variables)
                or variables[0] == variables[1]):
            self.fail(f"{where}: variables must be two distinct names, got {variables!r}")
        for variable in variables:
            if variable in by_name or variable in SUPPLY_PORTS:
                self.fail(f"{where}: state variable {variable} clashes with a pin")
        return tuple(variables)

    def clock_expression(self, entry, key, by_name, where):
        inputs = {name for name, pin in by_name.items() if pin.direction == "input"}
        text = self.string(entry, key, where)
        self.expression(text, inputs, f"{where} {key}")
        for identifier in _IDENTIFIER.findall(text):
            if not by_name[identifier].clock:
                self.fail(f"{where}: {key} names {identifier}, which is not declared clock = true")
        return text

    def data_expression(self, entry, key, by_name, where):
        text = self.string(entry, key, where)
        self.expression(text, {name for name, pin in by_name.items() if pin.direction == "input"}, f"{where} {key}")
        return text

    def flip_flop(self, entry, by_name):
        where = "[ff]"
        self.keys(entry, FF_KEYS, where)
        variables = self.variables(entry, by_name, where)
        clocked_on = self.clock_expression(entry, "clocked_on", by_name, where)
        next_state = self.data_expression(entry, "next_state", by_name, where)
        return FlipFlop(variables, clocked_on, next_state)

    def latch(self, entry, by_name):
        where = "[latch]"
        self.keys(entry, LATCH_KEYS, where)
        variables = self.variables(entry, by_name, where)
        enable = self.clock_expression(entry, "enable", by_name, where)
        data_in = self.data_expression(entry, "data_in", by_name, where)
        return Latch(variables, enable, data_in)

    def ports(self, ports, by_name):
        if not isinstance(ports, list) or not all(isinstance(p, str) for p in ports):
            self.fail(f"ports must be a list of names, got {ports!r}")
        if len(set(ports)) != len(ports):
            self.fail(f"ports {ports} name a port twice")
        expected = set(by_name) | set(SUPPLY_PORTS)
        missing = sorted(expected - set(ports))
        if missing:
            self.fail(f"ports {ports} lack {', '.join(missing)}")
        extra = sorted(set(ports) - expected)
        if extra:
            self.fail(f"ports {ports} name {', '.join(extra)}, which is not a declared pin")
        return tuple(ports)

    def side(self, side, by_name, where, excluded):
        if not isinstance(side, dict):
            self.fail(f"{where}: side must be a table of pin = 0 or 1, got {side!r}")
        for name, level in side.items():
            if name not in by_name or by_name[name].direction != "input":
                self.fail(f"{where}: side names {name}, which is not a declared input pin")
            if name in excluded:
                self.fail(f"{where}: side holds {name}, which the arc itself drives")
            if isinstance(level, bool) or level not in (0, 1):
                self.fail(f"{where}: side level of {name} must be 0 or 1, got {level!r}")
        return dict(side)

    def arcs(self, entries, by_name, latch=None):
        if not isinstance(entries, list) or not entries:
            self.fail("no [[arc]] entries")
        arcs = []
        for number, entry in enumerate(entries, 1):
            where = f"arc #{number}"
            self.keys(entry, ARC_KEYS, where)
            pin = self.name(entry, "pin", where)
            related_pin = self.name(entry, "related_pin", where)
            where = f"arc {related_pin} -> {pin}"
            if pin not in by_name or by_name[pin].direction != "output":
                self.fail(f"{where}: pin {pin} is not a declared output pin")
            if related_pin not in by_name or by_name[related_pin].direction != "input":
                self.fail(f"{where}: related_pin {related_pin} is not a declared input pin")
            timing_type = entry.get("timing_type")
            if timing_type not in TIMING_TYPES:
                self.fail(f"{where}: timing_type {timing_type!r} is not one of {', '.join(TIMING_TYPES)}")
            timing_sense = entry.get("timing_sense")
            if timing_sense not in TIMING_SENSES:
                self.fail(f"{where}: timing_sense {timing_sense!r} is not one of {', '.join(TIMING_SENSES)}")
            template = self.name(entry, "template", where)
            data = self.name(entry, "data", where, required=False)
            if timing_type in EDGE_TIMING_TYPES:
                if not by_name[related_pin].clock:
                    self.fail(f"{where}: a {timing_type} arc needs a related_pin declared clock = true")
                if data is None:
                    self.fail(f"{where}: a {timing_type} arc needs the data pin it toggles")
                if data not in by_name or by_name[data].direction != "input" or by_name[data].clock:
                    self.fail(f"{where}: data {data} is not a declared non-clock input pin")
            elif data is not None:
                self.fail(f"{where}: only an edge arc (rising_edge, falling_edge) has a data pin")
            driven = {related_pin} | ({data} if data else set())
            side = self.side(entry.get("side", {}), by_name, where, driven)
            unset = sorted(name for name, p in by_name.items()
                           if p.direction == "input" and name not in driven and name not in side)
            if unset:
                self.fail(f"{where}: side does not hold {', '.join(unset)}")
            if latch is not None and timing_type == "combinational" and not logic.evaluate(latch.enable, side):
                self.fail(f"{where}: a latch's combinational arc needs a side that holds it transparent "
                          f"(enable {latch.enable!r})")
            arc = Arc(pin, related_pin, timing_type, timing_sense, template, data, side)
            if arc in arcs:
                self.fail(f"{where}: {timing_type} arc is listed twice")
            arcs.append(arc)
        return tuple(arcs)

    def edges(self, arcs, constraints, group, is_latch):
        """Edge arcs on the edge that starts taking data; setup and hold on the edge that captures it, which is the
        closing edge of a latch."""
        expression = group.enable if is_latch else group.clocked_on
        clocks = _IDENTIFIER.findall(expression)
        opening = logic.evaluate(expression, {name: 1 for name in clocks})
        capturing = 1 - opening if is_latch else opening
        for arc in arcs:
            if arc.timing_type in EDGE_TIMING_TYPES and _edge_level(arc.timing_type) != opening:
                self.fail(f"arc {arc.related_pin} -> {arc.pin}: {arc.timing_type} is not the edge on which "
                          f"{expression!r} turns true")
        for constraint in constraints:
            if constraint.timing_type != "min_pulse_width" and _edge_level(constraint.timing_type) != capturing:
                kind = "closing" if is_latch else "capturing"
                self.fail(f"constraint {constraint.timing_type} of {constraint.pin} is not on the {kind} edge of "
                          f"{expression!r}")

    def storage(self, table, group, known):
        if table is None:
            if group is not None:
                self.fail("a flop or latch needs a [storage] table naming its storage nodes")
            return {}
        if group is None:
            self.fail("[storage] is given for a cell with no state")
        if not isinstance(table, dict) or not table:
            self.fail("[storage] must be a table of node = level expression")
        folded = [node.lower() for node in table]
        for node, level in table.items():
            if folded.count(node.lower()) > 1:
                self.fail(f"[storage]: node {node} is named twice, in another case")
            if not _NAME.match(node):
                self.fail(f"[storage]: node {node!r} is not a plain netlist name")
            if not isinstance(level, str) or not level.strip():
                self.fail(f"[storage]: level of {node} must be a Liberty expression, got {level!r}")
            self.expression(level, known, f"[storage] level of {node}")
        return dict(table)

    def floating(self, nodes, storage):
        if not isinstance(nodes, list) or not all(isinstance(node, str) and _NAME.match(node) for node in nodes):
            self.fail(f"floating must be a list of netlist node names, got {nodes!r}")
        if nodes and not storage:
            self.fail("floating nodes are given for a cell with no [storage]")
        # ngspice folds node names to lower case, so names that differ in case are one node
        folded = [node.lower() for node in [*storage, *nodes]]
        repeated = sorted({node for node in nodes if folded.count(node.lower()) > 1})
        if repeated:
            self.fail(f"floating names {', '.join(repeated)} twice or as a storage node")
        return tuple(nodes)

    def constraints(self, entries, by_name, group):
        if not isinstance(entries, list):
            self.fail("[[constraint]] entries must be a list of tables")
        if entries and group is None:
            self.fail("[[constraint]] is given for a cell with no state")
        found = []
        for number, entry in enumerate(entries, 1):
            where = f"constraint #{number}"
            self.keys(entry, CONSTRAINT_KEYS, where)
            pin = self.name(entry, "pin", where)
            related_pin = self.name(entry, "related_pin", where)
            timing_type = entry.get("timing_type")
            where = f"constraint {timing_type} of {pin}"
            if timing_type not in CONSTRAINT_TIMING_TYPES:
                self.fail(f"{where}: timing_type {timing_type!r} is not one of {', '.join(CONSTRAINT_TIMING_TYPES)}")
            for name in (pin, related_pin):
                if name not in by_name or by_name[name].direction != "input":
                    self.fail(f"{where}: {name} is not a declared input pin")
            if not by_name[related_pin].clock:
                self.fail(f"{where}: related_pin {related_pin} is not declared clock = true")
            template = self.name(entry, "template", where)
            output = self.name(entry, "output", where)
            if output not in by_name or by_name[output].direction != "output":
                self.fail(f"{where}: output {output} is not a declared output pin")
            data = self.name(entry, "data", where, required=timing_type == "min_pulse_width")
            if timing_type == "min_pulse_width":
                if pin != related_pin:
                    self.fail(f"{where}: a pulse width constrains the clock against itself")
                if data not in by_name or by_name[data].direction != "input" or by_name[data].clock:
                    self.fail(f"{where}: data {data} is not a declared non-clock input pin")
            else:
                if pin == related_pin:
                    self.fail(f"{where}: a setup or hold check needs a pin other than its clock")
                if data is not None:
                    self.fail(f"{where}: only min_pulse_width names a data pin")
            driven = {pin, related_pin} | ({data} if data else set())
            side = self.side(entry.get("side", {}), by_name, where, driven)
            unset = sorted(name for name, p in by_name.items()
                           if p.direction == "input" and name not in driven and name not in side)
            if unset:
                self.fail(f"{where}: side does not hold {', '.join(unset)}")
            tables = entry.get("tables", list(CONSTRAINT_TABLES))
            if (not isinstance(tables, list) or not tables or len(set(tables)) != len(tables)
                    or not all(table in CONSTRAINT_TABLES for table in tables)):
                self.fail(f"{where}: tables must list rise_constraint, fall_constraint or both, got {tables!r}")
            tables = tuple(table for table in CONSTRAINT_TABLES if table in tables)
            extra = entry.get("extra_slews", [])
            if (not isinstance(extra, list)
                    or not all(isinstance(v, (int, float)) and not isinstance(v, bool) and v > 0 for v in extra)
                    or any(b <= a for a, b in zip(extra, extra[1:]))):
                self.fail(f"{where}: extra_slews must be increasing positive slews in ps, got {extra!r}")
            constraint = Constraint(pin, related_pin, timing_type, template, output, data, side, tables,
                                    tuple(float(v) for v in extra))
            if any((c.pin, c.related_pin, c.timing_type) == (pin, related_pin, timing_type) for c in found):
                self.fail(f"{where} is listed twice")
            found.append(constraint)
        return tuple(found)

    def capacitances(self, entries, by_name):
        if not isinstance(entries, list):
            self.fail("no [[capacitance]] entries")
        found = []
        for number, entry in enumerate(entries, 1):
            where = f"capacitance #{number}"
            self.keys(entry, CAPACITANCE_KEYS, where)
            pin = self.name(entry, "pin", where)
            where = f"capacitance of {pin}"
            if pin not in by_name or by_name[pin].direction != "input":
                self.fail(f"{where}: {pin} is not a declared input pin")
            if any(c.pin == pin for c in found):
                self.fail(f"{where} is listed twice")
            states = entry.get("side")
            if not isinstance(states, list) or not states:
                self.fail(f"{where}: side must be a non-empty list of side states")
            states = tuple(self.side(state, by_name, where, {pin}) for state in states)
            found.append(Capacitance(pin, states))
        missing = sorted(name for name, p in by_name.items()
                         if p.direction == "input" and not any(c.pin == name for c in found))
        if missing:
            self.fail(f"no [[capacitance]] entry for input {', '.join(missing)}")
        return tuple(found)


def _edge_level(timing_type):
    """Clock level after the edge that a timing type names."""
    return 1 if timing_type.endswith("rising") or timing_type == "rising_edge" else 0
