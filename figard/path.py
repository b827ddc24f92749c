import re
from dataclasses import dataclass, field
from pathlib import Path

from figard import jobs, logic, sta, written
from figard.constraints import PUSHOUT, SMALLEST_STEP_PS, judge
from figard.measure import MeasureError, SettleError, sequential
from figard.measure.delay import FAST_PS, STRETCHES, ramp_ps, render, settle_ps, thresholds_for
from figard.measure.sequential import START_PS, Transition, _defaults, _wave, _wave_parameters, _window, crossing_share
from figard.search import TOLERANCE_PS, SearchError, least_passing
from figard.spice.runner import Run

NETLIST = sta.STA_FOLDER / "path.v"
EDGES = ("rise", "fall")  # of the capture pin
BOUND_PCT = 10.0  # whole timed paths against SPICE
PERIOD_SHARE = 1e-3  # the minimum period is closed to this share of its value, or TOLERANCE_PS if that is less
FAR_SETTLES = 3  # capture edge of the settled run, in settle times after the launch edge
GUESS_SHARE = 0.25  # first guess of the period: arrival plus this share of the settled clock-to-output
STEP_SHARE = 0.1  # first step of the period search, as a share of the settled clock-to-output
STA_PERIOD_PS = 10000.0  # clock period of the OpenSTA run; the minimum period is arrival plus setup
SDF_DIGITS = 3
TABLE_HEADER = ("| corner | edge | SPICE arrival ps | STA arrival ps | error % | SPICE period ps | STA period ps | "
                "error % | SDF arrival ps | result |")
CLOCK_EDGES = 3  # launch edge, its falling edge, capture edge
DATA_EDGES = 1


class PathError(ValueError):
    """A path netlist, stimulus or OpenSTA report that cannot be read or does not agree with the bench."""


# NETLIST

@dataclass(frozen=True)
class Instance:
    cell: str  # full lib cell name
    name: str
    pins: dict  # pin -> net


@dataclass(frozen=True)
class Netlist:
    design: str
    ports: tuple
    instances: tuple
    source: Path  # the Verilog file

    def instance(self, name):
        found = [instance for instance in self.instances if instance.name == name]
        if len(found) != 1:
            raise PathError(f"{self.design} has {len(found)} instances named {name}, expected one")
        return found[0]

    def driver(self, net):
        """(instance, output pin) that drives a net."""
        found = [(instance, pin) for instance in self.instances for pin, joined in instance.pins.items()
                 if joined == net and _description(instance.cell).get_pin(pin).direction == "output"]
        if len(found) != 1:
            raise PathError(f"net {net} of {self.design} has {len(found)} drivers, expected one")
        return found[0]

    def sinks(self, net):
        """(instance, input pin) pairs that a net drives."""
        return [(instance, pin) for instance in self.instances for pin, joined in instance.pins.items()
                if joined == net and _description(instance.cell).get_pin(pin).direction == "input"]


MODULE = re.compile(r"\bmodule\s+(\w+)\s*\(([^)]*)\)\s*;(.*?)\bendmodule\b", re.S)
STATEMENT = re.compile(r"([^;]*);")
INSTANCE = re.compile(r"^(\w+)\s+(\w+)\s*\((.*)\)$", re.S)
CONNECTION = re.compile(r"\s*\.(\w+)\s*\(\s*(\w+)\s*\)\s*(,|$)")
DECLARATIONS = ("input", "output", "wire")


def read_netlist(path):
    """The one module of a flat structural Verilog file: its ports and its cell instances with named pins."""
    path = Path(path)
    text = re.sub(r"//[^\n]*", "", path.read_text())
    modules = MODULE.findall(text)
    if len(modules) != 1:
        raise PathError(f"{path}: found {len(modules)} modules, expected one")
    design, ports, body = modules[0]
    instances = []
    for statement in STATEMENT.findall(body):
        statement = " ".join(statement.split())
        if not statement or statement.split()[0] in DECLARATIONS:
            continue
        match = INSTANCE.match(statement)
        if not match:
            raise PathError(f"{path}: cannot read {statement!r}")
        cell, name, connections = match.groups()
        pins, position = {}, 0
        while position < len(connections):
            found = CONNECTION.match(connections, position)
            if not found:
                raise PathError(f"{path}: cannot read the connections of {name}: {connections!r}")
            pins[found.group(1)] = found.group(2)
            position = found.end()
        description = _description(cell)
        if set(pins) != {pin.name for pin in description.pins}:
            raise PathError(f"{path}: {name} connects {sorted(pins)}, {cell} has {sorted(p.name for p in description.pins)}")
        instances.append(Instance(cell, name, pins))
    if not instances:
        raise PathError(f"{path}: module {design} holds no cell")
    return Netlist(design, tuple(port.strip() for port in ports.split(",")), tuple(instances), path.resolve())


def _description(cell):
    try:
        return sta._description(cell)
    except (ValueError, FileNotFoundError) as error:
        raise PathError(f"{cell}: {error}") from None


# STIMULUS

@dataclass(frozen=True)
class PathStimulus:
    """What the SPICE bench and the OpenSTA run of one path share."""
    netlist: Netlist
    clock: str
    data: str
    tied_high: tuple  # ports held at the supply
    launch: str  # instance names
    capture: str
    capture_pin: str
    output: str  # port that the capture flop drives
    net_loads: tuple  # (net, fF) between cells
    output_load_ff: float
    clock_slew_ps: float

    def __post_init__(self):
        ports = set(self.netlist.ports)
        for port in (self.clock, self.data, self.output, *self.tied_high):
            if port not in ports:
                raise PathError(f"{port} is not a port of {self.netlist.design}")
        for net, load in self.net_loads:
            self.netlist.driver(net)
            if not load > 0:
                raise PathError(f"net {net} has load {load} fF, not a positive capacitance")
        if not self.output_load_ff > 0 or not self.clock_slew_ps > 0:
            raise PathError("the output load and the clock slew must be positive")
        capture = self.netlist.instance(self.capture)
        if self.capture_pin not in capture.pins:
            raise PathError(f"{self.capture} has no pin {self.capture_pin}")
        for name in (self.launch, self.capture):
            if not _description(self.netlist.instance(name).cell).sequential:
                raise PathError(f"{name} is not a flop")

    @property
    def arriving(self):
        """Net at the capture pin."""
        return self.netlist.instance(self.capture).pins[self.capture_pin]


def stimulus(netlist_path=NETLIST):
    """The critical path of sta/path.v: a 20 ps clock, 1 fF on each net between cells and the capture output at the
    flop's smallest load index. A NAND2xp33 input is about 0.3 fF, below the first load index, so the net capacitors
    keep every gate load inside the tables."""
    from figard.characterise import grid

    netlist = read_netlist(netlist_path)
    capture = netlist.instance("capture")
    description = _description(capture.cell)
    output_load = min(grid(description, arc)[1][0] for arc in description.arcs)
    return PathStimulus(netlist=netlist, clock="clk", data="data_in", tied_high=("side_a", "side_b"),
                        launch="launch", capture="capture", capture_pin="D", output="data_out",
                        net_loads=(("launch_qn", 1.0), ("middle", 1.0), ("capture_d", 1.0)),
                        output_load_ff=output_load, clock_slew_ps=20.0)


# LOGIC LEVELS

def settled_levels(stimulus, data_value, clock=0):
    """Level of every net, and the inputs and state of every flop, with the data held long enough for each flop to
    have stored what its data pin shows."""
    levels = {stimulus.data: data_value, stimulus.clock: clock}
    levels.update({port: 1 for port in stimulus.tied_high})
    flops = {}
    waiting = list(stimulus.netlist.instances)
    while waiting:
        ready = [instance for instance in waiting
                 if all(instance.pins[pin.name] in levels for pin in _description(instance.cell).inputs)]
        if not ready:
            names = ", ".join(instance.name for instance in waiting)
            raise PathError(f"{stimulus.netlist.design}: {names} wait on a net with no level (a loop or an undriven "
                            f"net)")
        for instance in ready:
            description = _description(instance.cell)
            values = {pin.name: levels[instance.pins[pin.name]] for pin in description.inputs}
            if description.sequential:
                first, second = description.state_variables
                state = logic.evaluate(description.next_state, values)
                values.update({first: state, second: 1 - state})
                flops[instance.name] = values
            for pin in description.outputs:
                levels[instance.pins[pin.name]] = logic.evaluate(pin.function, values)
            waiting.remove(instance)
    return levels, flops


def storage_levels(stimulus, flops):
    """Expected level of every storage node by vector name, from the flops' inputs and state."""
    found = {}
    for name, values in flops.items():
        description = _description(stimulus.netlist.instance(name).cell)
        for node, expression in sorted(description.storage.items()):
            found[_node(name, node)] = logic.evaluate(expression, values)
    return found


def _node(instance, node):
    return f"v(x{instance.lower()}.{node.lower()})"


def edge_data(stimulus, edge):
    """(old, new) value of the data port that makes the capture pin rise or fall after the launch edge."""
    for old in (0, 1):
        before, _ = settled_levels(stimulus, old)
        after, _ = settled_levels(stimulus, 1 - old)
        net = stimulus.arriving
        if before[net] != after[net] and bool(after[net]) == (edge == "rise"):
            return old, 1 - old
    raise PathError(f"no data value makes {stimulus.capture}/{stimulus.capture_pin} {edge}")


# DECK

def _instance_line(stimulus, instance):
    description = _description(instance.cell)
    nets = []
    for port in description.ports:
        if port in ("VDD", "VSS"):
            nets.append(port)
        elif port in instance.pins:
            nets.append(instance.pins[port])
        else:
            raise PathError(f"{instance.cell} port {port} is neither a supply nor a pin")
    return f"x{instance.name} {' '.join(nets)} {instance.cell}"


def deck(setup, stimulus, edge):
    netlist = stimulus.netlist
    cell_names = list(dict.fromkeys(instance.cell for instance in netlist.instances))
    defaults = _defaults("c", CLOCK_EDGES) + _defaults("d", DATA_EDGES)
    nodes = _initial_nodes(stimulus)
    defaults += [f"ls{k}=0" for k in range(1, len(nodes) + 1)]
    loads = [f"c{net} {net} 0 {load:g}f" for net, load in stimulus.net_loads]
    loads.append(f"c{stimulus.output} {stimulus.output} 0 {stimulus.output_load_ff:g}f")
    return render(
        "path.sp",
        design=netlist.design,
        capture_pin=f"{stimulus.capture}/{stimulus.capture_pin}",
        edge=edge,
        model=setup.model,
        includes="\n".join(f'.include "{Path(setup.netlist_folder) / f"{cell}.sp"}"' for cell in cell_names),
        defaults="\n".join(".param " + " ".join(defaults[i:i + 6]) for i in range(0, len(defaults), 6)),
        temperature=f"{setup.temperature:g}",
        instances="\n".join(_instance_line(stimulus, instance) for instance in netlist.instances),
        loads="\n".join(loads),
        clock=stimulus.clock,
        data=stimulus.data,
        clock_wave=_wave("c", CLOCK_EDGES),
        data_wave=_wave("d", DATA_EDGES),
        tied="\n".join(f"vtie_{port} {port} 0 {{vdd}}" for port in stimulus.tied_high),
        initial=".ic " + "\n+ ".join(f"{vector}={{ls{k}}}" for k, vector in enumerate(nodes, 1)),
    )


def _flops(stimulus):
    return [instance for instance in stimulus.netlist.instances if _description(instance.cell).sequential]


def _initial_nodes(stimulus):
    """Vectors set at time zero: each flop's storage nodes, then its floating stack nodes."""
    names = sorted(storage_levels(stimulus, settled_levels(stimulus, 0)[1]))
    for instance in _flops(stimulus):
        names += [_node(instance.name, node) for node in _description(instance.cell).floating]
    return names


def floating_voltages(setup, stimulus, corner, edge):
    """Start voltages of every flop's floating stack nodes, by vector name, from the cell's own history run at the
    state and inputs that the flop holds before the launch edge, as every sequential bench of the cell starts."""
    old, _ = edge_data(stimulus, edge)
    _, flops = settled_levels(stimulus, old)
    found = {}
    for instance in _flops(stimulus):
        description = _description(instance.cell)
        if not description.floating:
            continue
        values = flops[instance.name]
        clock = sequential.clock_pin(description)
        data = [pin.name for pin in description.inputs if not pin.clock]
        if len(data) != 1:
            raise PathError(f"{instance.cell}: the start history needs one data pin, found {data}")
        output = [pin for pin, net in instance.pins.items() if description.get_pin(pin).direction == "output"][0]
        resting = sequential.Stimulus(clock=clock, data=data[0], clock_start=values[clock], clock_edges=(),
                                      data_start=values[data[0]], data_edges=(),
                                      state=values[description.state_variables[0]], side={})
        history = sequential.history(setup, description, resting, output, corner)
        for node in description.floating:
            found[_node(instance.name, node)] = history[sequential.node_vector(node)]
    return found


@dataclass(frozen=True)
class Timeline:
    """Times of one run in ps: the 50 % crossings of the launch and capture edges, and the strobe."""
    launch: float
    capture: float
    strobe: float
    clock_edges: tuple  # Transition
    data_edge: Transition


def timeline(setup, stimulus, corner, period_ps, window_ps, new_data):
    """The data moves while every flop holds the old value, and the launch and capture edges follow period_ps
    apart, the clock falling halfway between them."""
    ramp = ramp_ps(setup, stimulus.clock_slew_ps)
    rise_lead, fall_lead = crossing_share(setup, True) * ramp, crossing_share(setup, False) * ramp
    wait = settle_ps(corner, max(load for _, load in stimulus.net_loads))
    if period_ps < shortest_period(setup, stimulus):
        raise ValueError(f"period {period_ps:.2f} ps leaves no room for the clock's {ramp:.2f} ps ramps")

    launch = START_PS + FAST_PS + wait + rise_lead
    capture = launch + period_ps
    edges = (Transition(launch - rise_lead, ramp, 1), Transition(launch + period_ps / 2 - fall_lead, ramp, 0),
             Transition(capture - rise_lead, ramp, 1))
    return Timeline(launch, capture, capture + window_ps, edges, Transition(START_PS, FAST_PS, new_data))


def shortest_period(setup, stimulus):
    """Least launch-to-capture time at which the clock's edges do not overlap."""
    return 2 * ramp_ps(setup, stimulus.clock_slew_ps)


def far_period(setup, stimulus, corner, stretch=1):
    return FAR_SETTLES * settle_ps(corner, max(load for _, load in stimulus.net_loads)) * stretch \
        + shortest_period(setup, stimulus)


def _start_voltages(stimulus, corner, flops, floating):
    volts = {name: level * corner.vdd for name, level in storage_levels(stimulus, flops).items()}
    missing = [name for name in _initial_nodes(stimulus) if name not in volts and name not in floating]
    if missing:
        raise ValueError(f"no start voltage for floating node {', '.join(missing)}")
    volts.update(floating)
    return [(f"ls{k}", float(volts[name])) for k, name in enumerate(_initial_nodes(stimulus), 1)]


def path_run(setup, stimulus, corner, edge, floating, period_ps=None, reference=None, stretch=1):
    """One run of the path; period_ps None gives the settled run, whose capture edge comes long after the arrival.
    floating gives the start voltage of every flop's floating nodes by vector name."""
    old, new = edge_data(stimulus, edge)
    start, flops = settled_levels(stimulus, old)
    final, final_flops = settled_levels(stimulus, new, clock=1)
    settled = period_ps is None
    period = far_period(setup, stimulus, corner, stretch) if settled else period_ps
    window = _window(reference, corner, stimulus.output_load_ff, stretch)
    times = timeline(setup, stimulus, corner, period, window, new)
    ramp = ramp_ps(setup, stimulus.clock_slew_ps)

    # levels at time zero and just before the launch edge, and at the strobe
    watched = (stimulus.arriving, stimulus.output, *(net for net, _ in stimulus.net_loads))
    nets = {f"v({net})": start[net] for net in dict.fromkeys(watched)}
    at_start = tuple(sorted({**nets, **storage_levels(stimulus, flops)}.items()))
    before_launch = tuple(sorted(nets.items()))
    at_strobe = {f"v({net})": final[net] for net in dict.fromkeys(watched)}
    capture_nodes = {name: level for name, level in storage_levels(stimulus, final_flops).items()
                     if name.startswith(f"v(x{stimulus.capture.lower()}.")}
    at_strobe = tuple(sorted({**at_strobe, **capture_nodes}.items()))

    output_rising = bool(final[stimulus.output])
    levels = setup.thresholds
    values = [("vdd", corner.vdd), ("dvthn", corner.dvthn), ("dvthp", corner.dvthp)]
    values += _wave_parameters("c", 0, times.clock_edges, CLOCK_EDGES)
    values += _wave_parameters("d", old, (times.data_edge,), DATA_EDGES)
    values += _start_voltages(stimulus, corner, flops, floating)

    launch_start = times.launch - crossing_share(setup, True) * ramp
    capture_start = times.capture - crossing_share(setup, True) * ramp
    arguments = (
        ("vdd", corner.vdd), ("clock", stimulus.clock), ("start", at_start),
        ("before", before_launch), ("before_time", (launch_start - 1.0) * 1e-12),
        ("launch_after", (launch_start - 1.0) * 1e-12), ("node", stimulus.arriving),
        ("node_rising", edge == "rise"), ("input_level", levels["input_rise"]),
        ("output_level", levels["output_rise"] if edge == "rise" else levels["output_fall"]),
        ("settle_by", capture_start * 1e-12 if settled else None), ("output", stimulus.output),
        ("capture_after", (capture_start - 1.0) * 1e-12), ("output_rising", output_rising),
        ("final", at_strobe), ("strobe", times.strobe * 1e-12),
        ("thresholds", tuple(sorted(thresholds_for(setup, True, output_rising).items()))),
    )
    vectors = ["time", f"v({stimulus.clock})", *sorted({name for name, _ in at_start + at_strobe})]
    return Run(
        deck=deck(setup, stimulus, edge),
        parameters=tuple(values),
        analysis=f"tran 1p {times.strobe + 2.0:.2f}p 0 {setup.tmax_ps:g}p",
        vectors=tuple(dict.fromkeys(vectors)),
        measure="figard.measure.path:capture",
        arguments=arguments,
    )


# SPICE FIGURES

@dataclass(frozen=True)
class Measured:
    """SPICE figures of one edge of a path at one corner, in ps."""
    arrival: float  # launch clock to the capture pin, settled
    period: float  # least launch-to-capture time that passes
    settled: float  # capture clock-to-output with the data long settled
    runs: int


def settled_run(execute, setup, stimulus, corner, edge, floating, where):
    """Arrival and the capture's settled clock-to-output and transition, stretching the window if needed."""
    last = None
    for runs, stretch in enumerate(STRETCHES, 1):
        try:
            values = execute(path_run(setup, stimulus, corner, edge, floating, stretch=stretch))
        except SettleError as error:
            last = error
            continue
        if values.get("captured") and None not in (values.get("delay"), values.get("transition"),
                                                   values.get("arrival")):
            return values, runs
        last = MeasureError("the capture flop did not store the launched value")
    raise SettleError(f"{where}: the settled run did not settle ({last}; window stretched {STRETCHES[-1]} times)")


def measure(setup, stimulus, corner, edge):
    """Arrival and minimum period of one edge, from the worker's session."""
    execute = jobs.runner().execute
    where = f"path {stimulus.netlist.design} at {corner.name}, {stimulus.capture}/{stimulus.capture_pin} {edge}"
    floating = floating_voltages(setup, stimulus, corner, edge)
    values, runs = settled_run(execute, setup, stimulus, corner, edge, floating, where)
    reference = (values["delay"], values["transition"])
    target = (1 + PUSHOUT) * reference[0]

    def trial(period):
        try:
            found = execute(path_run(setup, stimulus, corner, edge, floating, period, reference))
        except MeasureError as error:
            raise type(error)(f"{where}, trial at {period:.3f} ps: {error}") from None
        return judge({name: found.get(name) for name in ("captured", "delay", "transition")}, target)

    guess = values["arrival"] + GUESS_SHARE * reference[0]
    step = max(SMALLEST_STEP_PS, STEP_SHARE * reference[0])
    tolerance = min(TOLERANCE_PS, PERIOD_SHARE * guess)
    floor = shortest_period(setup, stimulus)
    try:
        answer = least_passing(trial, guess, step, tolerance=tolerance, floor=floor)
    except SearchError as error:
        raise SearchError(f"{where}: {error}") from None
    if answer.bracket[0] is None:
        raise SearchError(f"{where}: the capture passes at {floor:.2f} ps, the shortest period the clock allows, so "
                          f"no failing period bounds the search")
    return Measured(values["arrival"], answer.value, reference[0], runs + answer.runs)


def path_job(setup, corner, edge, netlist_path=str(NETLIST)):
    return measure(setup, stimulus(netlist_path), corner, edge)


# OPENSTA

def constraints(stimulus, period_ps=STA_PERIOD_PS):
    """SDC of the path as the bench drives it: the bench's clock slew, net capacitors and output load, the tied inputs
    held by case analysis, and no uncertainty. OpenSTA ignores set_input_transition on an ideal clock, so the slew
    is given by set_clock_transition."""
    nets = " ".join(net for net, _ in stimulus.net_loads)
    loads = {load for _, load in stimulus.net_loads}
    lines = [f"create_clock -name {stimulus.clock} -period {period_ps:g} -waveform {{0 {period_ps / 2:g}}} "
             f"[get_ports {stimulus.clock}]",
             f"set_clock_transition {stimulus.clock_slew_ps:g} [get_clocks {stimulus.clock}]",
             f"set_case_analysis 1 [get_ports {{{' '.join(stimulus.tied_high)}}}]"]
    if len(loads) == 1:
        lines.append(f"set_load {loads.pop():g} [get_nets {{{nets}}}]")
    else:
        lines += [f"set_load {load:g} [get_nets {net}]" for net, load in stimulus.net_loads]
    lines.append(f"set_load {stimulus.output_load_ff:g} [get_ports {stimulus.output}]")
    return "\n".join(lines) + "\n"


def _report_commands(stimulus):
    launch = f"{stimulus.launch}/{sequential.clock_pin(_description(stimulus.netlist.instance(stimulus.launch).cell))}"
    capture = f"{stimulus.capture}/{stimulus.capture_pin}"
    return [f"report_checks -from [get_pins {launch}] -{edge}_to [get_pins {capture}] -path_delay max "
            f"-fields {{slew cap}} -digits {SDF_DIGITS} -format full" for edge in EDGES]


def time_with_sta(stimulus, libraries, folder, sdf=None, write_sdf=None):
    """OpenSTA's report of both edges of the path from the libraries, or from an SDF file read over them; with
    write_sdf, the SDF of the path is written there too."""
    lines = sta.design_lines(libraries, stimulus.netlist.source, stimulus.netlist.design)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    sdc = folder / "path.sdc"
    sdc.write_text(constraints(stimulus))
    if sdf is not None:
        if not Path(sdf).is_file():
            raise sta.StaError(f"SDF file {sdf} does not exist")
        lines.append(f"read_sdf {sta.tcl_path(sdf)}")
    lines.append(f"read_sdc {sta.tcl_path(sdc)}")
    lines += _report_commands(stimulus)
    if write_sdf is not None:
        lines.append(f"write_sdf -digits {SDF_DIGITS} -no_timestamp -no_version {sta.tcl_path(write_sdf)}")
    return parse_report(sta.run_sta("\n".join(lines) + "\n", folder), stimulus)


@dataclass(frozen=True)
class Stage:
    pin: str  # driving pin, e.g. first/Y
    edge: str  # rise or fall
    cap: float  # fF on the net it drives
    slew: float  # ps
    delay: float  # ps


@dataclass(frozen=True)
class Timed:
    """One edge of the path as OpenSTA times it, in ps and fF."""
    edge: str  # of the capture pin
    clock_slew: float  # at the launch clock pin
    stages: tuple  # Stage, launch first
    arrival: float
    setup: float  # the capture flop's library setup time
    slack: float

    @property
    def period(self):
        """Launch-to-capture time at zero setup slack."""
        return self.arrival + self.setup


NUMBER = r"(-?\d+(?:\.\d+)?)"
PIN_LINE = re.compile(rf"^\s*(?:{NUMBER}\s+)?{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+([\^v])\s+(\S+)\s+\((\w+)\)\s*$")
TIME_LINE = re.compile(rf"^\s*{NUMBER}\s+data arrival time\s*$")
SETUP_LINE = re.compile(rf"^\s*{NUMBER}\s+{NUMBER}\s+library setup time\s*$")
SLACK_LINE = re.compile(rf"^\s*{NUMBER}\s+slack \((MET|VIOLATED)\)\s*$")
SENSES = {"^": "rise", "v": "fall"}


def parse_report(text, stimulus):
    """Both edges of the path from the two full reports of one OpenSTA run, in the order of EDGES."""
    for line in text.splitlines():
        if "Warning" in line or "Error" in line:
            raise sta.StaError(f"OpenSTA reported: {line.strip()}")
    reports = text.split("Startpoint:")[1:]
    if len(reports) != len(EDGES):
        raise PathError(f"found {len(reports)} path reports, expected {len(EDGES)} (one an edge of "
                        f"{stimulus.capture}/{stimulus.capture_pin})")
    return {edge: _parse_one(report, edge, stimulus) for edge, report in zip(EDGES, reports)}


def _parse_one(report, edge, stimulus):
    lines = report.splitlines()
    where = f"report of {stimulus.capture}/{stimulus.capture_pin} {edge}"
    if lines[0].split()[:1] != [stimulus.launch]:
        raise PathError(f"{where} starts at {lines[0].strip()!r}, not at {stimulus.launch}")
    endpoints = [line.split()[1:2] for line in lines if line.startswith("Endpoint:")]
    kinds = [line.split()[2:3] for line in lines if line.startswith("Path Type:")]
    if endpoints != [[stimulus.capture]] or kinds != [["max"]]:
        raise PathError(f"{where} is not a max path to {stimulus.capture}")

    pins = [PIN_LINE.match(line) for line in lines]
    pins = [match for match in pins if match]
    capture_pin = f"{stimulus.capture}/{stimulus.capture_pin}"
    launch_clock = [m for m in pins if m.group(6).startswith(f"{stimulus.launch}/") and m.group(1) is None
                    and _description(m.group(7)).get_pin(m.group(6).split("/")[1]).clock]
    arriving = [m for m in pins if m.group(6) == capture_pin]
    if len(launch_clock) != 1 or len(arriving) != 1:
        raise PathError(f"{where}: expected the launch clock pin and {capture_pin} once each, found "
                        f"{len(launch_clock)} and {len(arriving)}")
    data_side = pins[pins.index(launch_clock[0]):pins.index(arriving[0]) + 1]
    if SENSES[arriving[0].group(5)] != edge:
        raise PathError(f"{where}: {capture_pin} moves {SENSES[arriving[0].group(5)]}")
    stages = tuple(Stage(m.group(6), SENSES[m.group(5)], float(m.group(1)), float(m.group(2)), float(m.group(3)))
                   for m in data_side if m.group(1) is not None)
    if not stages:
        raise PathError(f"{where}: no cell output between the launch clock and {capture_pin}")

    times = [float(m.group(1)) for m in map(TIME_LINE.match, lines) if m]
    setups = [m for m in map(SETUP_LINE.match, lines) if m]
    slacks = [m for m in map(SLACK_LINE.match, lines) if m]
    # the arrival is printed once on the data side and once, negated, in the slack sum
    if len(times) != 2 or times[1] != -times[0] or len(setups) != 1 or len(slacks) != 1:
        raise PathError(f"{where}: expected the data arrival twice with opposite signs, one library setup and one "
                        f"slack line, found arrivals {times}, {len(setups)} setup and {len(slacks)} slack lines")
    arrival, setup, slack = times[0], -float(setups[0].group(1)), float(slacks[0].group(1))
    if (slack < 0) != (slacks[0].group(2) == "VIOLATED"):
        raise PathError(f"{where}: slack {slack} does not agree with {slacks[0].group(2)}")
    rounding = 3 * 10 ** -SDF_DIGITS
    if abs(float(arriving[0].group(4)) - arrival) > rounding:
        raise PathError(f"{where}: {capture_pin} arrives at {arriving[0].group(4)} ps, the report says {arrival}")
    if abs(float(setups[0].group(2)) - slack - arrival) > rounding:
        raise PathError(f"{where}: required time {setups[0].group(2)} less arrival {arrival} is not the slack "
                        f"{slack}")
    return Timed(edge, float(launch_clock[0].group(2)), stages, arrival, setup, slack)


# COMPARISON

@dataclass(frozen=True)
class Comparison:
    edge: str  # of the capture pin
    figure: str  # arrival or period
    spice: float  # ps
    sta: float  # ps

    @property
    def error_pct(self):
        return 100 * (self.sta - self.spice) / abs(self.spice)

    @property
    def passed(self):
        return within(self.sta, self.spice)


def within(sta_ps, spice_ps, bound_pct=BOUND_PCT):
    """OpenSTA's figure within bound_pct of the SPICE figure."""
    return abs(sta_ps - spice_ps) <= bound_pct / 100 * abs(spice_ps)


def worst(comparisons):
    """The comparison with the largest error, the first of equals; None for none."""
    return max(comparisons, key=lambda comparison: abs(comparison.error_pct), default=None)


@dataclass(frozen=True)
class SdfCheck:
    edge: str
    table: float  # arrival from the library tables, ps
    annotated: float  # arrival with the SDF read back, ps
    rounding: float  # ps the two may differ by through the SDF's and the reports' rounding

    @property
    def passed(self):
        return abs(self.annotated - self.table) <= self.rounding


def sdf_rounding(stages):
    """Each SDF delay and both reported arrivals are rounded to SDF_DIGITS places."""
    return (stages + 2) * 0.5 * 10 ** -SDF_DIGITS


@dataclass
class PathTimingRow:
    corner: str
    comparisons: list = field(default_factory=list)  # Comparison
    sdf: list = field(default_factory=list)  # SdfCheck
    measured: dict = field(default_factory=dict)  # edge -> Measured
    failures: list = field(default_factory=list)

    @property
    def passed(self):
        figures = {(c.edge, c.figure) for c in self.comparisons}
        complete = figures == {(edge, figure) for edge in EDGES for figure in ("arrival", "period")}
        return (not self.failures and complete and len(self.sdf) == len(EDGES)
                and all(c.passed for c in self.comparisons) and all(s.passed for s in self.sdf))

    def miss_lines(self):
        lines = [f"MISS timed path at {self.corner}: capture D {c.edge} {c.figure}, OpenSTA {c.sta:.2f} ps against "
                 f"SPICE {c.spice:.2f} ps ({c.error_pct:+.2f} %, bound {BOUND_PCT:g} %)"
                 for c in self.comparisons if not c.passed]
        lines += [f"MISS SDF at {self.corner}: capture D {s.edge} arrival {s.annotated:.3f} ps with the SDF against "
                  f"{s.table:.3f} ps from the tables (rounding {s.rounding:.4f} ps)" for s in self.sdf if not s.passed]
        return lines

    def failure_lines(self):
        return [f"FAIL timed path at {self.corner}: {message}" for message in self.failures]

    @classmethod
    def table(cls, rows):
        lines = ["The path of `sta/path.v` timed by OpenSTA on the corner's libraries against the same path in SPICE. "
                 "The period is the least launch-to-capture time at which the capture flop stores the launched value "
                 f"with clock-to-output within {PUSHOUT:.0%} of settled, and in OpenSTA the arrival plus the capture "
                 f"flop's setup. Errors are OpenSTA less SPICE in percent of SPICE, bound {BOUND_PCT:g} %.", "",
                 TABLE_HEADER, "|---|---|---|---|---|---|---|---|---|---|"]
        for row in rows:
            if row.failures:
                lines.append(f"| {row.corner} | | | | | | | | | FAIL ({'; '.join(row.failures)}) |")
                continue
            found = {(c.edge, c.figure): c for c in row.comparisons}
            annotated = {s.edge: s for s in row.sdf}
            for edge in EDGES:
                arrival, period = found.get((edge, "arrival")), found.get((edge, "period"))
                cells_text = []
                for comparison in (arrival, period):
                    cells_text += ["", "", ""] if comparison is None else [
                        f"{comparison.spice:.2f}", f"{comparison.sta:.2f}", f"{comparison.error_pct:+.2f}"]
                sdf = annotated.get(edge)
                edge_passed = (arrival is not None and period is not None and arrival.passed and period.passed
                               and sdf is not None and sdf.passed)
                lines.append(f"| {row.corner} | {edge} | {' | '.join(cells_text)} | "
                             f"{'' if sdf is None else f'{sdf.annotated:.3f}'} | {'PASS' if edge_passed else 'FAIL'} |")
        return lines

    @classmethod
    def summary_part(cls, rows):
        if not rows:
            return None
        largest = {figure: worst([c for row in rows for c in row.comparisons if c.figure == figure])
                   for figure in ("arrival", "period")}
        text = ", ".join(f"worst {figure} " + ("none" if found is None else f"{found.error_pct:+.2f} %")
                         for figure, found in largest.items())
        failed = sum(1 for row in rows if row.failures)
        return f"{len(rows)} timed path corners, {text}" + (f", {failed} failed" if failed else "")


# CHECK

def path_cells(netlist_path=NETLIST):
    """Short names of the cells of a path, as cell descriptions know them."""
    return list(dict.fromkeys(_description(instance.cell).short_name
                              for instance in read_netlist(netlist_path).instances))


def compare(corner_name, measured, timed, annotated):
    """The row of one corner from the SPICE figures, the OpenSTA timing and the timing with the SDF read back,
    each by edge."""
    row = PathTimingRow(corner_name, measured=dict(measured))
    for edge in EDGES:
        missing = [name for name, found in (("SPICE", measured), ("OpenSTA", timed), ("SDF", annotated))
                   if edge not in found]
        if missing:
            row.failures.append(f"capture D {edge}: no {' or '.join(missing)} figures")
            continue
        spice, table = measured[edge], timed[edge]
        row.comparisons.append(Comparison(edge, "arrival", spice.arrival, table.arrival))
        row.comparisons.append(Comparison(edge, "period", spice.period, table.period))
        row.sdf.append(SdfCheck(edge, table.arrival, annotated[edge].arrival, sdf_rounding(len(table.stages))))
    return row


def path_rows(corner_list, build, jobs_count=None, netlist_path=NETLIST):
    """The path simulated and timed at every corner, one row a corner."""
    from figard.characterise import prepare

    path_stimulus = stimulus(netlist_path)
    short_names = path_cells(netlist_path)
    _, descriptions, setup = prepare(short_names, build)
    tasks = [(path_job, (setup, corner, edge, str(netlist_path))) for corner in corner_list for edge in EDGES]
    values, failures = jobs.run_all(build.context(), tasks, jobs_count)
    failed = dict(failures)

    rows = []
    for position, corner in enumerate(corner_list):
        measured, errors = {}, []
        for offset, edge in enumerate(EDGES):
            index = position * len(EDGES) + offset
            if index in failed:
                errors.append(f"SPICE capture D {edge}: {type(failed[index]).__name__}: {failed[index]}")
            else:
                measured[edge] = values[index]
        libraries = [written.library_path(build, corner, description) for description in descriptions.values()]
        folder = build.folder / "path" / corner.name
        try:
            timed = time_with_sta(path_stimulus, libraries, folder / "tables", write_sdf=folder / "path.sdf")
            annotated = time_with_sta(path_stimulus, libraries, folder / "sdf", sdf=folder / "path.sdf")
        except (sta.StaError, PathError) as error:
            row = PathTimingRow(corner.name, measured=measured)
            row.failures += errors + [f"OpenSTA: {error}"]
            rows.append(row)
            continue
        row = compare(corner.name, measured, timed, annotated)
        row.failures[:0] = errors
        rows.append(row)
    return rows
