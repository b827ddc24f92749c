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

TOP_KEYS = {"cell", "ports", "ff", "latch", "clock_gate", "storage", "floating", "leakage_from_operating_point",
            "histories", "pin", "arc", "constraint", "capacitance"}
FF_KEYS = {"variables", "clocked_on", "next_state"}
LATCH_KEYS = {"variables", "enable", "data_in"}
CLOCK_GATE_KEYS = {"integrated_cell", "clock_pin", "enable_pin", "test_pin", "out_pin", "variables",
                   "statetable_inputs", "statetable"}
INTEGRATED_CELLS = ("latch_posedge", "latch_posedge_precontrol", "latch_negedge", "latch_negedge_precontrol")
PIN_KEYS = {"name", "direction", "clock", "function", "state_function", "max_capacitance"}
ARC_KEYS = {"pin", "related_pin", "timing_type", "timing_sense", "template", "data", "side"}
CAPACITANCE_KEYS = {"pin", "side"}
CONSTRAINT_KEYS = {"pin", "related_pin", "timing_type", "template", "output", "data", "side", "tables", "extra_slews"}
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")

# What a run's floating nodes remember. "same" and "other": a closed phase that held the state the run starts from,
# or the other one, then a short open phase before a run that starts open. "settled": the inputs held at the run's
# first levels until every floating node has settled. "closed": the clock stopped until they settle at the level
# that closes the master or latch on the run's state, then an ordinary open phase. The first listed is the history
# of every bench that is not searched under each.
HISTORIES = ("same", "other", "settled", "closed")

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
    state_function: str | None = None  # a clock gate's output, over its clock and internal node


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
class ClockGate:
    integrated_cell: str  # clock_gating_integrated_cell
    clock_pin: str
    enable_pin: str
    test_pin: str | None
    out_pin: str
    variables: tuple  # (internal node of the statetable, its inverse)
    statetable_inputs: tuple
    statetable: tuple  # rows as the kit writes them, e.g. "L H L : - : H"
    enable: str  # clock level at which the latch is open, from the statetable
    data_in: str  # what the open latch takes, from the statetable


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
    clock_gate: ClockGate | None = None
    leakage_from_operating_point: tuple = ()  # floating nodes that a held leakage state leaves to the operating point
    histories: tuple = HISTORIES[:1]  # closed phases before an open start that setup, hold and pulse width are searched after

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
        """Liberty function string of an output pin, or the state_function of a clock gate's output."""
        pin = self.get_pin(pin_name)
        value = pin.function if pin.function is not None else pin.state_function
        if value is None:
            raise KeyError(f"{self.cell} pin {pin_name} has no function")
        return value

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

    @property
    def is_clock_gate(self):
        return self.clock_gate is not None

    @property
    def transparent(self):
        """Whether the state is held by a latch that opens on one clock level: a latch or a clock gate."""
        return self.latch is not None or self.clock_gate is not None

    def _state_group(self):
        group = self.ff or self.latch or self.clock_gate
        if group is None:
            raise ValueError(f"{self.cell} has no [ff], [latch] or [clock_gate] group")
        return group

    @property
    def constraints(self):
        return self.constraint

    @property
    def sequential(self):
        return self.ff is not None or self.latch is not None or self.clock_gate is not None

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

        groups = [name for name in ("ff", "latch", "clock_gate") if name in data]
        if len(groups) > 1:
            self.fail(f"a cell has one of [ff], [latch] and [clock_gate], not {' and '.join(groups)}")
        ff = self.flip_flop(data.get("ff"), by_name) if "ff" in data else None
        latch = self.latch(data.get("latch"), by_name) if "latch" in data else None
        gate = self.clock_gate(data.get("clock_gate"), by_name) if "clock_gate" in data else None
        group = ff or latch or gate
        state = set(group.variables) if group else set()
        for pin in pins:
            if pin.function is not None:
                self.expression(pin.function, inputs | state, f"pin {pin.name} function")
            if pin.state_function is not None:
                if gate is None or pin.name != gate.out_pin:
                    self.fail(f"pin {pin.name}: only the out_pin of a [clock_gate] has a state_function")
                self.expression(pin.state_function, inputs | state, f"pin {pin.name} state_function")
        if gate is not None and by_name[gate.out_pin].state_function is None:
            self.fail(f"pin {gate.out_pin}: the out_pin of a [clock_gate] needs a state_function")

        ports = self.ports(data.get("ports"), by_name)
        arcs = self.arcs(data.get("arc"), by_name, latch or gate)
        capacitance = self.capacitances(data.get("capacitance"), by_name)
        storage = self.storage(data.get("storage"), group, inputs | state)
        floating = self.floating(data.get("floating", []), storage)
        operating = data.get("leakage_from_operating_point", [])
        if not isinstance(operating, list) or len(set(operating)) != len(operating) or \
                not all(node in floating for node in operating):
            self.fail(f"leakage_from_operating_point must list floating nodes once each, got {operating!r}")
        constraints = self.constraints(data.get("constraint", []), by_name, group)
        if group is not None:
            self.edges(arcs, constraints, group, ff is None)
            self.side_states(constraints, group, by_name)
        histories = self.histories(data.get("histories", list(HISTORIES[:1])), ff, floating)
        return CellDescription(short_name, cell, ports, pins, arcs, capacitance, ff, storage, floating, constraints,
                               self.path, latch, gate, tuple(operating), histories)

    def histories(self, names, ff, floating):
        """The closed phases that a run starting open may follow. A flop's state is what its master held through
        the last active phase, so no input sequence leaves it a closed phase that held the other state."""
        if (not isinstance(names, list) or not names or len(set(names)) != len(names)
                or not all(name in HISTORIES for name in names)):
            self.fail(f"histories must list {', '.join(HISTORIES)} once each at most, got {names!r}")
        if names[0] != HISTORIES[0]:
            self.fail(f"histories must start with {HISTORIES[0]!r}, the history of the delay and leakage benches, "
                      f"got {names!r}")
        if "other" in names and ff is not None:
            self.fail(f"histories {names!r}: a flop reaches no closed phase that held the other state, because its "
                      "master holds the stored state through the phase before every edge")
        if len(names) > 1 and not floating:
            self.fail(f"histories {names!r}: a cell with no floating nodes keeps nothing of an earlier phase")
        return tuple(names)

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
            state_function = self.string(entry, "state_function", where, required=False)
            function = self.string(entry, "function", where,
                                   required=direction == "output" and state_function is None)
            if (function is not None or state_function is not None) and direction != "output":
                self.fail(f"{where}: only an output has a function")
            if function is not None and state_function is not None:
                self.fail(f"{where}: an output has a function or a state_function, not both")
            max_capacitance = entry.get("max_capacitance")
            if direction == "output":
                if isinstance(max_capacitance, bool) or not isinstance(max_capacitance, (int, float)) \
                        or not max_capacitance > 0:
                    self.fail(f"{where}: max_capacitance must be a positive number in fF, got {max_capacitance!r}")
                max_capacitance = float(max_capacitance)
            elif max_capacitance is not None:
                self.fail(f"{where}: only an output has max_capacitance")
            pins.append(Pin(name, direction, clock, function, max_capacitance, state_function))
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

    def clock_gate(self, entry, by_name):
        where = "[clock_gate]"
        self.keys(entry, CLOCK_GATE_KEYS, where)
        integrated_cell = self.string(entry, "integrated_cell", where)
        if integrated_cell not in INTEGRATED_CELLS:
            self.fail(f"{where}: integrated_cell {integrated_cell!r} is not one of {', '.join(INTEGRATED_CELLS)}")
        names = {}
        for key, direction in (("clock_pin", "input"), ("enable_pin", "input"), ("test_pin", "input"),
                               ("out_pin", "output")):
            name = self.name(entry, key, where, required=key != "test_pin")
            if name is not None and (name not in by_name or by_name[name].direction != direction):
                self.fail(f"{where}: {key} {name} is not a declared {direction} pin")
            names[key] = name
        if not by_name[names["clock_pin"]].clock:
            self.fail(f"{where}: clock_pin {names['clock_pin']} is not declared clock = true")
        for key in ("enable_pin", "test_pin"):
            if names[key] is not None and by_name[names[key]].clock:
                self.fail(f"{where}: {key} {names[key]} is declared clock = true")
        if ("precontrol" in integrated_cell) != (names["test_pin"] is not None):
            self.fail(f"{where}: a {integrated_cell} cell {'needs' if 'precontrol' in integrated_cell else 'has no'} "
                      "test_pin")
        variables = self.variables(entry, by_name, where)

        inputs = entry.get("statetable_inputs")
        if not isinstance(inputs, str) or not inputs.split():
            self.fail(f"{where}: statetable_inputs must name the statetable's input pins, got {inputs!r}")
        inputs = tuple(inputs.split())
        expected = {names["clock_pin"], names["enable_pin"]} | ({names["test_pin"]} if names["test_pin"] else set())
        if len(set(inputs)) != len(inputs) or set(inputs) != expected:
            self.fail(f"{where}: statetable_inputs {' '.join(inputs)} must name {', '.join(sorted(expected))} once")
        rows = entry.get("statetable")
        if not isinstance(rows, list) or not rows or not all(isinstance(row, str) for row in rows):
            self.fail(f"{where}: statetable must be a list of rows such as \"L H : - : H\", got {rows!r}")
        enable, data_in = self.statetable(tuple(rows), inputs, names["clock_pin"], where)
        closed = 1 if integrated_cell.startswith("latch_posedge") else 0
        if logic.evaluate(enable, {names["clock_pin"]: closed}):
            self.fail(f"{where}: the statetable holds its state with {names['clock_pin']} at {1 - closed}, which is "
                      f"not a {integrated_cell} cell")
        return ClockGate(integrated_cell, names["clock_pin"], names["enable_pin"], names["test_pin"],
                         names["out_pin"], variables, inputs, tuple(rows), enable, data_in)

    def statetable(self, rows, inputs, clock, where):
        """The latch that a statetable of one internal node describes: the clock level at which it is open, and
        what it takes then, as Liberty expressions."""
        parsed = []
        for row in rows:
            fields = [part.split() for part in row.split(":")]
            if (len(fields) != 3 or len(fields[0]) != len(inputs) or len(fields[1]) != 1 or len(fields[2]) != 1
                    or not all(level in ("L", "H", "-") for level in fields[0])
                    or fields[1][0] not in ("L", "H", "-") or fields[2][0] not in ("L", "H", "N")):
                self.fail(f"{where}: statetable row {row!r} is not inputs : current : next over L, H, - and N")
            if fields[1][0] != "-":
                self.fail(f"{where}: statetable row {row!r} depends on the current state, which this reader "
                          "does not take")
            parsed.append((fields[0], fields[2][0]))

        others = [name for name in inputs if name != clock]
        position = inputs.index(clock)
        taken = {}
        for levels in _combinations(len(inputs)):
            matches = [following for pattern, following in parsed
                       if all(p == "-" or (p == "H") == bool(level) for p, level in zip(pattern, levels))]
            if len(matches) != 1:
                text = " ".join("H" if level else "L" for level in levels)
                self.fail(f"{where}: {len(matches)} statetable rows match the inputs {text}, not one")
            taken[levels] = matches[0]
        open_levels = {levels[position] for levels, following in taken.items() if following != "N"}
        held_levels = {levels[position] for levels, following in taken.items() if following == "N"}
        if len(open_levels) != 1 or open_levels & held_levels:
            self.fail(f"{where}: the statetable is not a latch that opens on one level of {clock}")
        opening = open_levels.pop()
        terms = []
        for levels, following in taken.items():
            if levels[position] == opening and following == "H":
                terms.append(" * ".join(name if level else f"!{name}"
                                        for name, level in zip(inputs, levels) if name != clock))
        if not terms:
            self.fail(f"{where}: the statetable never sets its state high")
        data_in = " + ".join(f"({term})" for term in terms) if others else "1"
        return (clock if opening else f"!{clock}"), data_in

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
            if isinstance(latch, Latch) and timing_type == "combinational" and not logic.evaluate(latch.enable, side):
                self.fail(f"{where}: a latch's combinational arc needs a side that holds it transparent "
                          f"(enable {latch.enable!r})")
            if isinstance(latch, ClockGate) and timing_type == "combinational":
                if related_pin != latch.clock_pin or pin != latch.out_pin:
                    self.fail(f"{where}: a clock gate's combinational arc runs from {latch.clock_pin} to "
                              f"{latch.out_pin}")
                if not logic.evaluate(latch.data_in, side):
                    self.fail(f"{where}: a clock gate's combinational arc needs a side that enables it "
                              f"({latch.data_in!r})")
            arc = Arc(pin, related_pin, timing_type, timing_sense, template, data, side)
            if arc in arcs:
                self.fail(f"{where}: {timing_type} arc is listed twice")
            arcs.append(arc)
        return tuple(arcs)

    def edges(self, arcs, constraints, group, is_latch):
        """Edge arcs on the edge that starts taking data; setup and hold on the edge that captures it, which is the
        closing edge of a latch or a clock gate."""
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

    def side_states(self, constraints, group, by_name):
        """Every setup, hold and pulse-width side state must leave the next state to the pin that it drives; under
        a side state in which that pin does not matter, the search sees one verdict at every time."""
        active = group.enable if not isinstance(group, FlipFlop) else group.clocked_on
        clocks = _IDENTIFIER.findall(active)
        level = {name: logic.evaluate(active, {name: 1}) for name in clocks} if len(clocks) == 1 else None
        if level is None:
            self.fail(f"the clock expression {active!r} names {len(clocks)} pins, not one")
        taking = group.next_state if isinstance(group, FlipFlop) else group.data_in
        for constraint in constraints:
            driven = constraint.data if constraint.timing_type == "min_pulse_width" else constraint.pin
            values = {name: 0 for name, pin in by_name.items() if pin.direction == "input"}
            values.update(level)
            values.update(constraint.side)
            low = logic.evaluate(taking, {**values, driven: 0})
            high = logic.evaluate(taking, {**values, driven: 1})
            if low == high:
                side = ", ".join(f"{name} = {value}" for name, value in sorted(constraint.side.items())) or "none"
                self.fail(f"constraint {constraint.timing_type} of {constraint.pin}: {driven} does not change the "
                          f"next state under its side state ({side})")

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


def _combinations(count):
    levels = [()]
    for _ in range(count):
        levels = [(*head, level) for head in levels for level in (0, 1)]
    return levels


def _edge_level(timing_type):
    """Clock level after the edge that a timing type names."""
    return 1 if timing_type.endswith("rising") or timing_type == "rising_edge" else 0
