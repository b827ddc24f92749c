import functools
import math
from dataclasses import dataclass, replace

import numpy as np

from figard import logic
from figard.measure import MeasureError
from figard.measure.delay import FAST_PS, cell_fields, ramp_ps, render, settle_ps, side_sources, thresholds_for
from figard.measure.delay import edges as output_edges
from figard.measure.waveform import crossing, value_at
from figard.spice.runner import Run
from figard.spice.session import NODES, SpiceError

CLOCK_EDGES = 3  # clock transitions in every sequential deck
DATA_EDGES = 2
START_PS = 20.0  # quiet time before the first edge
FAR_PS = 1e6  # where unused transitions are parked
START_TOLERANCE = 0.02  # of the supply, storage nodes and outputs at the start
LEVEL_TOLERANCE = 0.10  # of the supply, output and storage nodes at the strobe
PRELUDE_SETTLE_PS = 400.0  # least wait after each step of an initialising cycle


class StartError(MeasureError):
    """A storage node or output is away from its expected rail when the stimulus begins."""


@dataclass(frozen=True)
class Transition:
    start: float  # ps
    ramp: float  # ps, rail to rail
    level: float  # level reached, as a share of the supply


@dataclass(frozen=True)
class Stimulus:
    """Clock and data waves of one sequential run, with the state stored at time zero."""
    clock: str
    data: str
    clock_start: int
    clock_edges: tuple  # Transition
    data_start: int
    data_edges: tuple  # Transition
    state: int  # value of the first state variable at time zero
    side: dict  # other inputs, held
    side_moves: tuple = ()  # (pin, level, ps) of a side input that an initialising cycle holds at another level
    history: str | None = None  # what the floating nodes remember, one of the cell's histories; None is the first

    def inputs(self, clock, data):
        values = dict(self.side)
        values[self.clock] = clock
        values[self.data] = data
        return values

    def first_event(self):
        return min((t.start for t in (*self.clock_edges, *self.data_edges)), default=float("inf"))


# CELL LOGIC

def clock_pin(description):
    clocks = [pin.name for pin in description.inputs if pin.clock]
    if len(clocks) != 1:
        raise ValueError(f"{description.cell}: a sequential bench needs exactly one clock pin, found {clocks}")
    return clocks[0]


def active_level(description):
    """Clock level at which the cell takes data: a flop's clocked_on or a latch's enable is true."""
    return logic.evaluate(description.active_when, {clock_pin(description): 1})


def captured(description, inputs):
    """First state variable after an active edge, or while a latch is transparent, with these inputs."""
    return logic.evaluate(description.next_state, inputs)


def levels(description, inputs, state, output):
    """Expected level of every storage node and of the output, by vector name."""
    values = dict(inputs)
    first, second = description.state_variables
    values.update({first: state, second: 1 - state})
    expected = {node_vector(node): logic.evaluate(level, values) for node, level in description.storage.items()}
    expected[f"v({output.lower()})"] = logic.evaluate(description.function(output), values)
    return expected


def node_vector(node):
    return f"v(xdut.{node.lower()})"


def storing(description, data, side, state):
    """Data value that an active edge turns into this state."""
    for value in (0, 1):
        inputs = dict(side)
        inputs[data] = value
        if captured(description, inputs) == state:
            return value
    raise ValueError(f"{description.cell}: no value of {data} stores state {state}")


# DECK

def _wave(prefix, count):
    points = [f"0 {{vdd*l{prefix}0}}"]
    for k in range(1, count + 1):
        points.append(f"{{t{prefix}{k}}} {{vdd*l{prefix}{k - 1}}}")
        points.append(f"{{t{prefix}{k}+r{prefix}{k}}} {{vdd*l{prefix}{k}}}")
    return "pwl(" + "\n+ ".join(points) + ")"


def _defaults(prefix, count):
    names = [f"l{prefix}0=0"]
    for k in range(1, count + 1):
        names += [f"t{prefix}{k}={k}n", f"r{prefix}{k}=5p", f"l{prefix}{k}=0"]
    return names


def _wave_parameters(prefix, first_level, transitions, count):
    if len(transitions) > count:
        raise ValueError(f"a sequential deck takes at most {count} transitions on its {prefix} wave")
    parameters = [(f"l{prefix}0", float(first_level))]
    level = float(first_level)
    end = 0.0
    for k in range(1, count + 1):
        if k <= len(transitions):
            t = transitions[k - 1]
            # corners on a 1 fs grid, so that none falls a few attoseconds from a time point the solver has taken
            start, stop, level = round(t.start, 3), round(t.start + t.ramp, 3), float(t.level)
            if start < end or not stop > start:
                raise ValueError(f"transition {k} of the {prefix} wave starts at {t.start:.3f} ps, before the one "
                                 f"before it ends at {end:.3f} ps, or has no ramp")
            ramp = stop - start
        else:
            # parked transitions keep the level, so they change nothing
            start, ramp = FAR_PS + k, 1.0
            stop = start + ramp
        end = stop
        parameters += [(f"t{prefix}{k}", start * 1e-12), (f"r{prefix}{k}", ramp * 1e-12), (f"l{prefix}{k}", level)]
    return parameters


def _counts(full):
    return (CLOCK_EDGES + 2, DATA_EDGES + 1) if full else (CLOCK_EDGES, DATA_EDGES)


def deck(setup, description, bench, stimulus, output, full=False, nodeset=None):
    """Deck of one sequential run; `nodeset` gives the voltages of an operating point by vector name, set on every
    node that no .ic sets."""
    clock_count, data_count = _counts(full)
    defaults = _defaults("c", clock_count) + _defaults("d", data_count)
    if full:
        initial = "* none: an initialising cycle stores the state"
    else:
        nodes = initial_nodes(description)
        defaults += [f"ls{k}=0" for k in range(1, len(nodes) + 1)]
        initial = ".ic " + "\n+ ".join(f"v(xdut.{node})={{ls{k}}}" for k, node in enumerate(nodes, 1))
    lines = [".param " + " ".join(defaults[i:i + 6]) for i in range(0, len(defaults), 6)]

    # Literal values, sorted, so that the deck is the same whether the voltages come from a run or from the cache.
    # Brace parameters work too, but the alterparam of every node cost more than loading the deck anew.
    guesses = ""
    if nodeset is not None:
        fixed = {node_vector(node) for node in initial_nodes(description)}
        names = sorted(name for name in nodeset if name not in fixed)
        if full or not names:
            raise ValueError(f"{description.cell}: a nodeset needs a short start and a node that no .ic sets")
        bad = [name for name in names if not math.isfinite(nodeset[name])]
        if bad:
            raise ValueError(f"{description.cell}: nodeset voltage of {bad[0]} is not finite")
        guesses = "\n\n* OPERATING POINT\n.nodeset " + "\n+ ".join(f"{name}={nodeset[name]:.9g}" for name in names)
    return render(
        "sequential.sp",
        **cell_fields(setup, description, setup.temperature),
        bench=bench + (" after an initialising cycle" if full else ""),
        defaults="\n".join(lines),
        related_pin=stimulus.clock,
        pin=output,
        clock=stimulus.clock,
        data=stimulus.data,
        clock_wave=_wave("c", clock_count),
        data_wave=_wave("d", data_count),
        side=_side_lines(stimulus),
        initial=initial,
        nodeset=guesses,
    )


def initial_nodes(description):
    """Nodes set at time zero: the storage nodes, then the floating stack nodes."""
    return [*sorted(description.storage), *description.floating]


def _side_lines(stimulus):
    """Sources of the side inputs; one that an initialising cycle moves steps to its level with a fast ramp."""
    moving = {pin: (level, time) for pin, level, time in stimulus.side_moves}
    lines = [side_sources({pin: value}) for pin, value in sorted(stimulus.side.items()) if pin not in moving]
    for pin, (level, time) in sorted(moving.items()):
        before, after = ("{vdd}" if value else "0" for value in (level, stimulus.side[pin]))
        lines.append(f"vside_{pin.lower()} {pin} 0 pwl(0 {before} {time:.3f}p {before} {time + FAST_PS:.3f}p "
                     f"{after})")
    return "\n".join(lines)


def _prelude_levels(description, stimulus):
    """Data value that stores the state in an initialising cycle, with the side inputs that must sit at another
    level meanwhile, fewest first; a clock gate with SE high stores a low state only with ENA and SE both low."""
    side = sorted(stimulus.side)
    for count in range(len(side) + 1):
        for flipped in _subsets(side, count):
            levels = {pin: (1 - value if pin in flipped else value) for pin, value in stimulus.side.items()}
            for value in (0, 1):
                if captured(description, {**levels, stimulus.data: value}) == stimulus.state:
                    return value, {pin: levels[pin] for pin in flipped}
    raise ValueError(f"{description.cell}: no levels of the inputs store state {stimulus.state}")


def _subsets(items, count):
    if count == 0:
        return [()]
    return [(first, *rest) for k, first in enumerate(items) for rest in _subsets(items[k + 1:], count - 1)]


def history_of(description, stimulus):
    """The history a stimulus names, or the cell's first; one the cell does not list fails."""
    if stimulus.history is None:
        return description.histories[0]
    if stimulus.history not in description.histories:
        raise ValueError(f"{description.cell}: history {stimulus.history!r} is not one of "
                         f"{', '.join(description.histories)}")
    return stimulus.history


def starts_open(description, stimulus):
    """Whether a latch or clock gate starts the run open, after a closed phase that an initialising cycle sets."""
    return description.transparent and stimulus.clock_start == active_level(description)


def closing_level(description):
    """Clock level at which the stage that the data writes is closed: the master of a flop while the clock is
    active, a latch or clock gate while it is not."""
    active = active_level(description)
    return 1 - active if description.transparent else active


def histories(description, constraint, table_name):
    """The histories a constraint table is searched under: each one the cell lists, but "other" only where the
    trials start with a latch or clock gate open, and "closed" only where they start with the stage that the data
    writes open, because a closed start holds its own state through its own closed phase."""
    closing = closing_level(description)
    start = 1 - closing  # setup and hold trials start open
    if constraint.timing_type == "min_pulse_width":
        start = 0 if table_name == "rise_constraint" else 1
    if start == closing:
        return tuple(name for name in description.histories if name not in ("other", "closed"))
    return tuple(name for name in description.histories if name != "other" or description.transparent)


def with_prelude(description, stimulus, corner):
    """The stimulus behind a cycle that stores its state, and the time by which every event moved.

    The data pin first holds the value that stores the state, the clock makes one active pulse, and then
    both settle at the levels at which the short stimulus starts. A side input that must sit at another level for
    the state to be stored moves with the data. A latch or clock gate that starts open is first closed on the
    state its history names, so that the operating point chooses no closed phase.
    """
    active = active_level(description)
    wait = _wait(corner)
    history = history_of(description, stimulus)
    if history in ("settled", "closed"):
        raise ValueError(f"{description.cell}: a {history} start leaves its floating nodes to an operating point, "
                         "and no initialising cycle reaches it in a transient of useful length")
    if starts_open(description, stimulus):
        return _open_prelude(description, stimulus, active, wait, history)
    if history != description.histories[0]:
        raise ValueError(f"{description.cell}: history {history!r} needs a run that starts with the latch open; "
                         "a closed start holds its own state")
    old, held = _prelude_levels(description, stimulus)
    clock_edges = [Transition(START_PS, FAST_PS, active)]
    time = START_PS + FAST_PS + wait
    if stimulus.clock_start != active:
        clock_edges.append(Transition(time, FAST_PS, stimulus.clock_start))
        time += FAST_PS + wait
    data_edges = [Transition(time, FAST_PS, stimulus.data_start)]
    shift = time + FAST_PS + wait
    clock_edges += [replace(t, start=t.start + shift) for t in stimulus.clock_edges]
    data_edges += [replace(t, start=t.start + shift) for t in stimulus.data_edges]
    longer = replace(stimulus, clock_start=1 - active, clock_edges=tuple(clock_edges), data_start=old,
                     data_edges=tuple(data_edges),
                     side_moves=tuple((pin, level, time) for pin, level in sorted(held.items())))
    return longer, shift


def _wait(corner):
    return max(PRELUDE_SETTLE_PS, 1.5 * settle_ps(corner, HISTORY_LOAD_FF))


def closed_prelude(description, stimulus, corner):
    """The stimulus after a clock stopped for good at the level that closes the master or latch, holding the
    state the run starts from, and the time by which every event moved.

    The run starts from the operating point of that closed phase, with the floating nodes free. The clock then
    opens the stage, and the data moves to the run's first level, with the waits of an initialising cycle.
    """
    closing = closing_level(description)
    if stimulus.clock_start == closing:
        raise ValueError(f"{description.cell}: a run that starts closed follows its own closed phase, whose long "
                         "limit is the settled start")
    wait = _wait(corner)
    clock_edges = (Transition(START_PS, FAST_PS, stimulus.clock_start),)
    time = START_PS + FAST_PS + wait
    if description.transparent:
        if captured(description, stimulus.inputs(1 - closing, stimulus.data_start)) != stimulus.state:
            raise ValueError(f"{description.cell}: an open start holds the state its inputs give, not "
                             f"{stimulus.state}")
        old, held, data_edges, shift = stimulus.data_start, {}, (), time
    else:
        old, held = _prelude_levels(description, stimulus)
        data_edges = (Transition(time, FAST_PS, stimulus.data_start),)
        shift = time + FAST_PS + wait
    clock_edges += tuple(replace(t, start=t.start + shift) for t in stimulus.clock_edges)
    data_edges += tuple(replace(t, start=t.start + shift) for t in stimulus.data_edges)
    longer = replace(stimulus, clock_start=closing, clock_edges=clock_edges, data_start=old, data_edges=data_edges,
                     side_moves=tuple((pin, level, time) for pin, level in sorted(held.items())))
    return longer, shift


def _open_prelude(description, stimulus, active, wait, history):
    """An open start behind a closed phase that held the state named by its history: the latch opens on the
    value that stores that state, closes on it, takes the run's first data level while closed and opens again."""
    if captured(description, stimulus.inputs(active, stimulus.data_start)) != stimulus.state:
        raise ValueError(f"{description.cell}: an open start holds the state its inputs give, not {stimulus.state}")
    held = stimulus.state if history == "same" else 1 - stimulus.state
    first = stimulus.data_start if history == "same" else storing(description, stimulus.data, stimulus.side, held)

    clock_edges = [Transition(START_PS, FAST_PS, active)]
    time = START_PS + FAST_PS + wait
    clock_edges.append(Transition(time, FAST_PS, 1 - active))
    time += FAST_PS + wait
    data_edges = [Transition(time, FAST_PS, stimulus.data_start)]
    time += FAST_PS + wait
    clock_edges.append(Transition(time, FAST_PS, active))
    shift = time + FAST_PS + wait
    clock_edges += [replace(t, start=t.start + shift) for t in stimulus.clock_edges]
    data_edges += [replace(t, start=t.start + shift) for t in stimulus.data_edges]
    longer = replace(stimulus, clock_start=1 - active, clock_edges=tuple(clock_edges), data_start=first,
                     data_edges=tuple(data_edges))
    return longer, shift


def parameters(description, stimulus, corner, load_ff, full=False, floating=None):
    clock_count, data_count = _counts(full)
    values = [("vdd", corner.vdd), ("dvthn", corner.dvthn), ("dvthp", corner.dvthp), ("cload", load_ff * 1e-15)]
    values += _wave_parameters("c", stimulus.clock_start, stimulus.clock_edges, clock_count)
    values += _wave_parameters("d", stimulus.data_start, stimulus.data_edges, data_count)
    if not full:
        inputs = stimulus.inputs(stimulus.clock_start, stimulus.data_start)
        first, second = description.state_variables
        inputs.update({first: stimulus.state, second: 1 - stimulus.state})
        volts = [logic.evaluate(description.storage[node], inputs) * corner.vdd for node in sorted(description.storage)]
        missing = [node for node in description.floating if node_vector(node) not in (floating or {})]
        if missing:
            raise ValueError(f"{description.cell}: no start voltage for floating node {', '.join(missing)}")
        volts += [floating[node_vector(node)] for node in description.floating]
        values += [(f"ls{k}", float(v)) for k, v in enumerate(volts, 1)]
    return tuple(values)


def start_levels(description, stimulus, output):
    inputs = stimulus.inputs(stimulus.clock_start, stimulus.data_start)
    return tuple(sorted(levels(description, inputs, stimulus.state, output).items()))


def build(setup, description, bench, stimulus, output, corner, load_ff, stop_ps, measure, arguments, vectors=(),
          full=False, floating=None, nodeset=True):
    """Run of one sequential bench; `arguments` gives the measurement's times in ps from the short start.

    The short start takes its floating nodes from the history run unless `floating` gives them. Where this module
    measures the run, the short start also carries a nodeset from the operating point of its start condition,
    unless `nodeset` is false. A bench of another module may change the deck after build (the leakage bench sets
    its own gmin), which the operating point would not follow, so it gets none.
    """
    shift = 0.0
    short = stimulus
    seed = None
    if full:
        stimulus, shift = with_prelude(description, stimulus, corner)
    elif history_of(description, short) == "settled":
        # Held at the start levels for good, the floating nodes sit where the operating point puts them. ngspice
        # stopped on a singular matrix in DFFHQNx1's at 0.50 V and 44 mV unless it started from the first
        # history's voltages, and in ICGx2's high pulse there when it did, so it is solved free and then seeded.
        seed = history(setup, description, replace(short, history=description.histories[0]), output, corner)
        description = replace(description, floating=())
        floating = None
    elif floating is None and description.floating:
        floating = history(setup, description, short, output, corner)
    voltages = None
    if nodeset and not full and measure.partition(":")[0] == __name__:
        voltages = operating_point(setup, description, short, output, corner, floating, seed)
    start = start_levels(description, short, output)
    quiet = max(min(short.first_event(), stop_ps) - 1.0, 0.0)
    names = ["time", f"v({stimulus.clock.lower()})", f"v({output.lower()})"]
    names += [node_vector(node) for node in sorted(description.storage)]
    names += [name for name in vectors if name not in names]
    timed = dict(arguments(lambda ps: (ps + shift) * 1e-12))
    timed["start"] = start
    timed["start_times"] = (shift * 1e-12, (quiet + shift) * 1e-12)
    return Run(
        deck=deck(setup, description, bench, stimulus, output, full, voltages),
        parameters=parameters(description, stimulus, corner, load_ff, full, floating),
        analysis=f"tran 1p {stop_ps + shift + 2.0:.2f}p 0 {setup.tmax_ps:g}p",
        vectors=tuple(names),
        measure=measure,
        arguments=tuple(sorted(timed.items())),
    )


HISTORY_LOAD_FF = 1.0
_histories = {}


def history_run(setup, description, stimulus, output, corner):
    """The initialising cycle alone, ending where a short start begins, read on every node set at time zero."""
    resting = replace(stimulus, clock_edges=(), data_edges=())
    longer, shift = with_prelude(description, resting, corner)
    start = start_levels(description, resting, output)
    names = ["time", f"v({output.lower()})", *(node_vector(node) for node in initial_nodes(description))]
    return Run(
        deck=deck(setup, description, "start history", longer, output, full=True),
        parameters=parameters(description, longer, corner, HISTORY_LOAD_FF, full=True),
        analysis=f"tran 1p {shift + 2.0:.2f}p 0 {setup.tmax_ps:g}p",
        vectors=tuple(dict.fromkeys(names)),
        measure="figard.measure.sequential:snapshot",
        arguments=(("vdd", corner.vdd), ("start", start), ("when", shift * 1e-12),
                   ("nodes", tuple(node_vector(node) for node in description.floating))),
    )


def closed_history_run(setup, description, stimulus, output, corner, seed=None):
    """The clock stopped at its closing level up to the short start, read on the floating nodes where it begins;
    `seed` gives nodeset voltages of the floating nodes."""
    resting = replace(stimulus, clock_edges=(), data_edges=())
    longer, shift = closed_prelude(description, resting, corner)
    free = replace(description, floating=())
    names = ["time", f"v({output.lower()})", *(node_vector(node) for node in initial_nodes(description))]
    return Run(
        deck=deck(setup, free, "closed history", longer, output, nodeset=seed),
        parameters=parameters(free, longer, corner, HISTORY_LOAD_FF),
        analysis=f"tran 1p {shift + 2.0:.2f}p 0 {setup.tmax_ps:g}p",
        vectors=tuple(dict.fromkeys(names)),
        measure="figard.measure.sequential:snapshot",
        arguments=(("vdd", corner.vdd), ("start", start_levels(description, resting, output)),
                   ("when", shift * 1e-12), ("nodes", tuple(node_vector(node) for node in description.floating))),
    )


def history(setup, description, stimulus, output, corner):
    """Voltages that the floating nodes hold where the short start begins, from the worker's session.

    A closed history solves its operating point with the floating nodes free. Where ngspice stops on it, it is
    solved once more from the voltages of the first history, and a second stop fails, as for a settled start.
    """
    from figard import jobs

    closed = history_of(description, stimulus) == "closed"
    if closed:
        run = closed_history_run(setup, description, stimulus, output, corner)
    else:
        run = history_run(setup, description, stimulus, output, corner)
    key = (run.deck, run.parameters, run.analysis)
    if key not in _histories:
        try:
            _histories[key] = jobs.runner().execute(run)
        except SpiceError:
            if not closed:
                raise
            seed = history(setup, description, replace(stimulus, history=description.histories[0]), output, corner)
            again = closed_history_run(setup, description, stimulus, output, corner, seed)
            _histories[key] = jobs.runner().execute(again)
    return _histories[key]


# MEASUREMENT

def check_start(time, vectors, vdd, start, times):
    """Every storage node and the output within 2 % of the supply from its expected rail at each time."""
    for when in times:
        for name, level in start:
            value = value_at(time, vectors[name], when)
            if abs(value - level * vdd) > START_TOLERANCE * vdd:
                raise StartError(f"{name} is {value:.4f} V at {when * 1e12:.1f} ps, expected {level * vdd:.4f} V "
                                 f"within {START_TOLERANCE:.0%} of the supply")


def snapshot(vectors, vdd, start, when, nodes):
    """Voltages of the floating nodes at the end of a history run, whose storage nodes must be at their rails."""
    time = vectors["time"]
    check_start(time, vectors, vdd, start, (when,))
    return {name: value_at(time, vectors[name], when) for name in nodes}


def node_voltages(vectors, vdd, start, nodes):
    """Voltage of every circuit node at time zero, by vector name, with every storage node and the output at its
    rail; the run must list the storage, floating and output nodes, and no value may be missing or not finite.

    The OSDI devices' internal nodes (drain and thermal, named with '#') are left out. They follow from the
    device terminals within the first iterations, and a nodeset on them gave the same crossings but made every
    reset of the deck slower by more than it saved.
    """
    time = np.asarray(vectors.get("time", ()), dtype=float)
    if time.size == 0 or time[0] != 0.0:
        raise MeasureError("the operating point run has no time vector starting at zero")
    missing = [name for name in (*(name for name, _ in start), *nodes) if name not in vectors]
    if missing:
        raise MeasureError(f"the operating point run has no vector {', '.join(missing)}")
    found = {}
    for name, wave in vectors.items():
        if name == "time":
            continue
        if not (name.startswith("v(") and name.endswith(")") and len(name) > 3):
            raise MeasureError(f"the operating point run lists {name!r}, which is not a node voltage")
        wave = np.asarray(wave, dtype=float)
        if wave.size == 0 or not math.isfinite(wave[0]):
            raise MeasureError(f"{name} has no finite value at time zero")
        if "#" not in name:
            found[name] = float(wave[0])
    check_start(time, vectors, vdd, start, (0.0,))
    return found


_operating_points = {}


def operating_point_run(setup, description, stimulus, output, corner, floating=None, seed=None):
    """A short start at rest, read at time zero on every node. Edges, load and slews do not reach the operating
    point, so every run that starts from the same levels, state and floating voltages shares it. `seed` gives
    nodeset voltages of nodes that no .ic sets."""
    resting = replace(stimulus, clock_edges=(), data_edges=())
    return Run(
        deck=deck(setup, description, "start operating point", resting, output, nodeset=seed),
        parameters=parameters(description, resting, corner, HISTORY_LOAD_FF, floating=floating),
        analysis=f"tran 1p 2p 0 {setup.tmax_ps:g}p",
        vectors=("time", NODES),
        measure="figard.measure.sequential:node_voltages",
        arguments=(("vdd", corner.vdd), ("start", start_levels(description, resting, output)),
                   ("nodes", tuple(node_vector(node) for node in initial_nodes(description)))),
    )


def operating_point(setup, description, stimulus, output, corner, floating=None, seed=None):
    """Node voltages of the operating point of a short start, from the worker's session. Where ngspice stops on
    the solution, it is solved once more from the nodeset voltages of `seed`, and a second stop fails."""
    from figard import jobs

    run = operating_point_run(setup, description, stimulus, output, corner, floating)
    key = (run.deck, run.parameters, run.analysis)
    if key not in _operating_points:
        try:
            _operating_points[key] = jobs.runner().execute(run)
        except SpiceError:
            if not seed:
                raise
            again = operating_point_run(setup, description, stimulus, output, corner, floating, seed)
            _operating_points[key] = jobs.runner().execute(again)
    return _operating_points[key]


# Above the largest growth of the settled clock-to-output between neighbouring slews that we measured (1.47,
# DHLx1 hold from 160 to 320 ps at 0.50 V 44 mV), and above the largest window a settled run needed over the
# clock-to-output plus transition of the run before it (1.38, DFFLQNx2 high pulse at 0.70 V, data 1 after 0).
NEARBY_MARGIN = 1.5


@dataclass(frozen=True)
class Nearby:
    """Settled clock-to-output and transition in ps of a nearby point at the same corner and load, which size the
    window of a settled run."""
    delay: float
    transition: float

    def __post_init__(self):
        for name in ("delay", "transition"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
                    or not value > 0:
                raise ValueError(f"a nearby settled {name} of {value!r} ps cannot size a window")

    def window(self):
        return NEARBY_MARGIN * (self.delay + self.transition)


class SettledRuns:
    """Settled clock-to-output and transition of the settled runs that one job measured, in the order measured,
    keyed by each run at its first window.

    Used as a context around a job, it lets reference() in figard.constraints take the values of a settled run
    measured before, and size the window of a new one from the run measured last. The order of a job's points
    decides every window, so a job run again meets the same runs in the cache.
    """
    current = None

    def __init__(self):
        self.values = {}

    def __enter__(self):
        if SettledRuns.current is not None:
            raise RuntimeError("a job is sharing its settled runs already")
        SettledRuns.current = self
        return self

    def __exit__(self, *error):
        SettledRuns.current = None
        return False

    def get(self, run):
        return self.values.get(run)

    def nearby(self):
        """The settled run measured last, or None before the first."""
        if not self.values:
            return None
        return Nearby(*next(reversed(self.values.values())))

    def add(self, run, values):
        self.values[run] = values


def sharing_settled_runs(job):
    """A job function that runs inside SettledRuns of its own."""
    @functools.wraps(job)
    def shared(*arguments, **keywords):
        with SettledRuns():
            return job(*arguments, **keywords)
    return shared


def trial(vectors, vdd, clock, output, start, start_times, capture_rising, after, output_rising, final, strobe,
          thresholds):
    """One capture: whether the stored value is right at the strobe, and its clock-to-output delay in ps."""
    time = vectors["time"]
    if time[-1] < strobe:
        raise MeasureError(f"the run ends at {time[-1] * 1e12:.1f} ps, before the strobe at {strobe * 1e12:.1f} ps")
    check_start(time, vectors, vdd, start, start_times)
    levels_at = dict(thresholds)
    right = all(abs(value_at(time, vectors[name], strobe) - level * vdd) <= LEVEL_TOLERANCE * vdd
                for name, level in final)
    edge_time = crossing(time, vectors[f"v({clock})"], levels_at["input"] * vdd, capture_rising, after)

    # a trial that stores the wrong value has no clock-to-output figure at all
    delay = transition = None
    if right:
        output_wave = vectors[f"v({output})"]
        try:
            middle = crossing(time, output_wave, levels_at["output"] * vdd, output_rising, edge_time)
        except MeasureError:
            middle = None
        if middle is not None and middle <= strobe:
            delay = (middle - edge_time) * 1e12
            lower, upper = levels_at["slew_lower"] * vdd, levels_at["slew_upper"] * vdd
            first, second = (lower, upper) if output_rising else (upper, lower)
            try:
                slew_start = crossing(time, output_wave, first, output_rising, edge_time)
                slew_end = crossing(time, output_wave, second, output_rising, slew_start)
                if slew_end <= strobe:
                    transition = (slew_end - slew_start) * 1e12
            except MeasureError:
                transition = None
    return {"captured": bool(right), "delay": delay, "transition": transition}


def held(vectors, vdd, output, start, start_times, since, strobe, final):
    """Whether the output stays within 10 % of the supply of its level from `since` to the strobe, and every
    storage node is right at the strobe; an output that glitches and recovers fails."""
    time = np.asarray(vectors["time"], dtype=float)
    if time[-1] < strobe:
        raise MeasureError(f"the run ends at {time[-1] * 1e12:.1f} ps, before the strobe at {strobe * 1e12:.1f} ps")
    check_start(time, vectors, vdd, start, start_times)
    name = f"v({output})"
    level = dict(final)[name] * vdd
    inside = (time > since) & (time < strobe)
    samples = np.concatenate(([value_at(time, vectors[name], since)], np.asarray(vectors[name], dtype=float)[inside],
                              [value_at(time, vectors[name], strobe)]))
    kept = float(np.max(np.abs(samples - level))) <= LEVEL_TOLERANCE * vdd
    right = all(abs(value_at(time, vectors[node], strobe) - value * vdd) <= LEVEL_TOLERANCE * vdd
                for node, value in final)
    return {"captured": bool(kept and right), "delay": None, "transition": None}


def clock_to_output(vectors, vdd, clock, output, start, start_times, edges, energy):
    """Delay and transition of each output edge in ps, and the supply energy of each in fJ."""
    check_start(vectors["time"], vectors, vdd, start, start_times)
    return output_edges(vectors, vdd, clock, output, edges, energy)


# BENCHES

def _edge_of(description, timing_type):
    """Clock level after the edge of a timing type, checked against the cell's own edge: the edge that takes data
    for a delay arc and a flop's setup and hold, the closing edge for a latch's setup and hold."""
    wanted = 1 if timing_type.endswith("rising") or timing_type == "rising_edge" else 0
    closing = description.transparent and not timing_type.endswith("_edge")
    expected = 1 - active_level(description) if closing else active_level(description)
    if wanted != expected:
        raise ValueError(f"{description.cell}: {timing_type} does not match {description.active_when!r}")
    return wanted


def _output_after(description, output, side, data, value):
    state = captured(description, {**side, data: value})
    first, second = description.state_variables
    return state, logic.evaluate(description.function(output), {first: state, second: 1 - state})


def _stored(description, constraint, data, value):
    """State before and after the data pin takes this value, and the output after."""
    old_state, old_output = _output_after(description, constraint.output, constraint.side, data, 1 - value)
    new_state, new_output = _output_after(description, constraint.output, constraint.side, data, value)
    if old_output == new_output:
        raise ValueError(f"{description.cell}: {data} does not reach {constraint.output}")
    return old_state, new_state, new_output


def clock_to_output_run(setup, description, arc, corner, slew_ps, load_ff, stretch=1, full=False):
    """Edge A captures new data from the stored state, edge B a full cycle later stores the old data again."""
    active = _edge_of(description, arc.timing_type)
    idle = 1 - active
    ramp = ramp_ps(setup, slew_ps)
    settle = settle_ps(corner, load_ff) * stretch
    pulse = 1.5 * settle_ps(corner, 0.0)  # long enough for the master to take new data

    first, second = 0, 1
    first_state, first_output = _output_after(description, arc.pin, arc.side, arc.data, first)
    _, second_output = _output_after(description, arc.pin, arc.side, arc.data, second)
    if first_output == second_output:
        raise ValueError(f"{description.cell}: {arc.data} does not reach {arc.pin}")
    a_rising = bool(second_output)

    ta = START_PS
    if description.is_latch:
        # a latch closes before the data moves back, so the data never passes while it is open
        tah = ta + ramp + settle
        td = tah + FAST_PS + pulse
        tb = td + FAST_PS + pulse
        a_end = tah
    else:
        # the clock stays active until the data has moved, so its falling edge never meets an output edge
        td = ta + ramp + settle
        tah = td + FAST_PS
        tb = tah + FAST_PS + pulse
        a_end = td
    stop = tb + ramp + 0.7 * settle
    stimulus = Stimulus(
        clock=arc.related_pin, data=arc.data, clock_start=idle,
        clock_edges=(Transition(ta, ramp, active), Transition(tah, FAST_PS, idle), Transition(tb, ramp, active)),
        data_start=second, data_edges=(Transition(td, FAST_PS, first),),
        state=first_state, side=dict(arc.side))

    clock_rising = active == 1

    def arguments(at):
        edges = []
        for name, target_rising, after, settle_by in (("A", a_rising, ta - 1.0, a_end),
                                                      ("B", not a_rising, tb - 1.0, None)):
            levels = tuple(sorted(thresholds_for(setup, clock_rising, target_rising).items()))
            edges.append((name, clock_rising, target_rising, at(after), None if settle_by is None else at(settle_by),
                          levels))
        a_name = "rise_energy" if a_rising else "fall_energy"
        b_name = "fall_energy" if a_rising else "rise_energy"
        energy = ((a_name, at(ta - 1.0), at(ta), at(a_end)), (b_name, at(tb - 1.0), at(tb), at(stop)))
        return (("vdd", corner.vdd), ("clock", arc.related_pin.lower()), ("output", arc.pin.lower()),
                ("edges", tuple(edges)), ("energy", energy))

    return build(setup, description, "clock to output", stimulus, arc.pin, corner, load_ff, stop,
                 "figard.measure.sequential:clock_to_output", arguments, vectors=("i(vsupply)",), full=full)


def transparent_run(setup, description, arc, corner, slew_ps, load_ff, stretch=1, full=False):
    """Data to output of a latch held open: the data rises at edge A and falls at edge B."""
    clock = clock_pin(description)
    active = active_level(description)
    if not description.is_latch or arc.side.get(clock) != active:
        raise ValueError(f"{description.cell}: {arc.related_pin} -> {arc.pin} is not an arc of a latch held open")
    ramp = ramp_ps(setup, slew_ps)
    window = ramp + settle_ps(corner, load_ff) * stretch
    ta = START_PS
    tb = ta + window
    stop = tb + ramp + 0.7 * (window - ramp)

    data = arc.related_pin
    low_state, low_output = _output_after(description, arc.pin, arc.side, data, 0)
    _, high_output = _output_after(description, arc.pin, arc.side, data, 1)
    if low_output == high_output:
        raise ValueError(f"{description.cell}: {data} does not reach {arc.pin} with side {arc.side}")
    a_rising = bool(high_output)
    side = {pin: level for pin, level in arc.side.items() if pin != clock}
    stimulus = Stimulus(
        clock=clock, data=data, clock_start=active, clock_edges=(),
        data_start=0, data_edges=(Transition(ta, ramp, 1), Transition(tb, ramp, 0)),
        state=low_state, side=side)

    def arguments(at):
        edges = []
        for name, source_rising, target_rising, after, settle_by in (("A", True, a_rising, ta - 1.0, tb),
                                                                     ("B", False, not a_rising, tb - 1.0, None)):
            levels = tuple(sorted(thresholds_for(setup, source_rising, target_rising).items()))
            edges.append((name, source_rising, target_rising, at(after), None if settle_by is None else at(settle_by),
                          levels))
        a_name = "rise_energy" if a_rising else "fall_energy"
        b_name = "fall_energy" if a_rising else "rise_energy"
        energy = ((a_name, at(ta - 1.0), at(ta), at(tb)), (b_name, at(tb - 1.0), at(tb), at(stop)))
        return (("vdd", corner.vdd), ("clock", data.lower()), ("output", arc.pin.lower()),
                ("edges", tuple(edges)), ("energy", energy))

    return build(setup, description, "data to output", stimulus, arc.pin, corner, load_ff, stop,
                 "figard.measure.sequential:clock_to_output", arguments, vectors=("i(vsupply)", f"v({data.lower()})"),
                 full=full)


def _trial_arguments(setup, corner, stimulus, description, output, capture_rising, after_ps, output_rising, state,
                     final_inputs, strobe_ps):
    final = tuple(sorted(levels(description, final_inputs, state, output).items()))
    thresholds = tuple(sorted(thresholds_for(setup, capture_rising, output_rising).items()))

    def arguments(at):
        return (("vdd", corner.vdd), ("clock", stimulus.clock.lower()), ("output", output.lower()),
                ("capture_rising", capture_rising), ("after", at(after_ps)), ("output_rising", output_rising),
                ("final", final), ("strobe", at(strobe_ps)), ("thresholds", thresholds))
    return arguments


def crossing_share(setup, rising):
    """Share of a ramp that passes before it crosses the header's input threshold."""
    t = setup.thresholds
    return t["input_rise"] if rising else 1 - t["input_fall"]


def _window(reference, corner, load_ff, stretch):
    """Time after the capturing edge at which a trial is judged. A settled run has no reference, or a Nearby that
    sizes its window, and stretches it."""
    if reference is None:
        return settle_ps(corner, load_ff) * stretch
    if isinstance(reference, Nearby):
        return reference.window() * stretch
    delay, transition = reference
    return 1.5 * delay + 1.5 * transition + 10.0


def constraint_run(setup, description, constraint, corner, data_rising, constrained_ps, related_ps, offset_ps,
                   load_ff, reference=None, stretch=1, full=False, history=None):
    """Setup or hold trial; offset_ps None gives the reference capture with the data long settled.

    A setup offset is the time from the data's threshold crossing to the clock's, a hold offset the time from
    the clock's to the data's. Both grow towards the passing side.
    """
    if description.is_latch:
        return _latch_constraint_run(setup, description, constraint, corner, data_rising, constrained_ps, related_ps,
                                     offset_ps, load_ff, reference, stretch, full, history)
    if description.is_clock_gate:
        return _gate_constraint_run(setup, description, constraint, corner, data_rising, constrained_ps, related_ps,
                                    offset_ps, load_ff, reference, stretch, full, history)
    active = _edge_of(description, constraint.timing_type)
    hold = constraint.timing_type.startswith("hold")
    data = constraint.pin
    value = (0 if data_rising else 1) if hold else (1 if data_rising else 0)  # the value the edge must store
    old_state, new_state, new_output = _stored(description, constraint, data, value)

    clock_ramp = ramp_ps(setup, related_ps)
    data_ramp = ramp_ps(setup, constrained_ps)
    clock_lead = crossing_share(setup, active == 1) * clock_ramp  # ramp start to threshold crossing
    if offset_ps is None:
        clock_middle = START_PS + clock_lead
        data_edges = ()
        data_start = value
        data_end = value
    elif hold:
        data_lead = crossing_share(setup, value == 0) * data_ramp
        clock_middle = START_PS + max(clock_lead, data_lead - offset_ps)
        data_edges = (Transition(clock_middle + offset_ps - data_lead, data_ramp, 1 - value),)
        data_start = value
        data_end = 1 - value
    else:
        data_lead = crossing_share(setup, value == 1) * data_ramp
        clock_middle = START_PS + max(clock_lead, data_lead + offset_ps)
        data_edges = (Transition(clock_middle - offset_ps - data_lead, data_ramp, value),)
        data_start = 1 - value
        data_end = value
    strobe = clock_middle + _window(reference, corner, load_ff, stretch)
    if data_edges and data_edges[0].start > strobe:
        data_end = data_start
    stimulus = Stimulus(
        clock=constraint.related_pin, data=data, clock_start=1 - active,
        clock_edges=(Transition(clock_middle - clock_lead, clock_ramp, active),),
        data_start=data_start, data_edges=data_edges, state=old_state, side=dict(constraint.side), history=history)

    arguments = _trial_arguments(setup, corner, stimulus, description, constraint.output, active == 1,
                                 clock_middle - clock_lead - 1.0, bool(new_output), new_state,
                                 stimulus.inputs(active, data_end), strobe)
    kind = "hold" if hold else "setup"
    return build(setup, description, f"{kind} constraint", stimulus, constraint.output, corner, load_ff, strobe,
                 "figard.measure.sequential:trial", arguments, full=full)


def _latch_constraint_run(setup, description, constraint, corner, data_rising, constrained_ps, related_ps, offset_ps,
                          load_ff, reference, stretch, full, history):
    """Setup or hold of a latch against its closing edge, with the latch open at the start.

    Setup passes when the output ends at the new data and its data-to-output delay is within the pushout, hold
    when the output keeps the value that the data had at closing through the whole window. The reference moves the
    data with the latch left open.
    """
    closed = _edge_of(description, constraint.timing_type)
    hold = constraint.timing_type.startswith("hold")
    data = constraint.pin
    new = 1 if data_rising else 0
    old_state, new_state, new_output = _stored(description, constraint, data, new)

    clock_ramp = ramp_ps(setup, related_ps)
    data_ramp = ramp_ps(setup, constrained_ps)
    clock_lead = crossing_share(setup, closed == 1) * clock_ramp
    data_lead = crossing_share(setup, data_rising) * data_ramp
    if offset_ps is None:
        data_middle = START_PS + data_lead
        clock_edges = ()
        clock_middle = data_middle
    else:
        data_before = offset_ps if not hold else -offset_ps  # clock crossing less data crossing
        clock_middle = START_PS + max(clock_lead, data_lead + data_before)
        data_middle = clock_middle - data_before
        clock_edges = (Transition(clock_middle - clock_lead, clock_ramp, closed),)
    strobe = max(clock_middle, data_middle) + _window(reference, corner, load_ff, stretch)
    data_edges = (Transition(data_middle - data_lead, data_ramp, new),)
    stimulus = Stimulus(
        clock=constraint.related_pin, data=data, clock_start=1 - closed, clock_edges=clock_edges,
        data_start=1 - new, data_edges=data_edges, state=old_state, side=dict(constraint.side), history=history)
    end_clock = closed if clock_edges else 1 - closed
    kind = "hold" if hold else "setup"

    if hold and offset_ps is not None:
        final = tuple(sorted(levels(description, stimulus.inputs(end_clock, new), old_state,
                                    constraint.output).items()))

        def arguments(at):
            return (("vdd", corner.vdd), ("output", constraint.output.lower()), ("since", at(START_PS - 1.0)),
                    ("strobe", at(strobe)), ("final", final))
        measure = "figard.measure.sequential:held"
    else:
        arguments = _trial_arguments(setup, corner, replace(stimulus, clock=data), description, constraint.output,
                                     data_rising, data_middle - data_lead - 1.0, bool(new_output), new_state,
                                     stimulus.inputs(end_clock, new), strobe)
        measure = "figard.measure.sequential:trial"
    return build(setup, description, f"latch {kind} constraint", stimulus, constraint.output, corner, load_ff, strobe,
                 measure, arguments, vectors=(f"v({data.lower()})",), full=full)


def pulse_floor(setup, slew_ps, high):
    """Narrowest pulse, between threshold crossings, whose peak still reaches the upper slew threshold."""
    t = setup.thresholds
    lower = t["slew_lower_rise"] if high else 1 - t["slew_upper_fall"]
    upper = t["slew_upper_rise"] if high else 1 - t["slew_lower_fall"]
    middle = t["input_rise"] if high else 1 - t["input_fall"]
    ramp = slew_ps / (upper - lower)
    return 2 * (upper - middle) * ramp


def pulse_run(setup, description, constraint, corner, high, data_value, slew_ps, width_ps, load_ff,
              reference=None, stretch=1, full=False, history=None):
    """Clock pulse of a given width between threshold crossings; width_ps None gives the reference capture."""
    if description.is_clock_gate:
        return _gate_pulse_run(setup, description, constraint, corner, high, data_value, slew_ps, width_ps, load_ff,
                               reference, stretch, full, history)
    active = active_level(description)
    level = 1 if high else 0
    ramp = ramp_ps(setup, slew_ps)
    old_state, new_state, new_output = _stored(description, constraint, constraint.data, data_value)

    width = settle_ps(corner, load_ff) * stretch + ramp if width_ps is None else width_ps
    lead = crossing_share(setup, high) * ramp  # ramp start to threshold crossing, both edges alike
    start = START_PS
    if width >= ramp:
        edges = (Transition(start, ramp, level), Transition(start + width, ramp, 1 - level))
    else:
        # a pulse narrower than its ramp turns at the peak that puts its crossings width apart
        height = lead / ramp + width / (2 * ramp)
        peak = height if high else 1 - height
        edges = (Transition(start, height * ramp, peak), Transition(start + height * ramp, height * ramp, 1 - level))
    opening = start + lead
    closing = opening + width
    capture = opening if level == active else closing
    strobe = max(opening, closing) + _window(reference, corner, load_ff, stretch)
    stimulus = Stimulus(
        clock=constraint.related_pin, data=constraint.data, clock_start=1 - level, clock_edges=edges,
        data_start=data_value, data_edges=(), state=old_state, side=dict(constraint.side), history=history)

    arguments = _trial_arguments(setup, corner, stimulus, description, constraint.output, active == 1,
                                 start - 1.0 if level == active else opening,
                                 bool(new_output), new_state, stimulus.inputs(1 - level, data_value), strobe)
    return build(setup, description, "pulse width", stimulus, constraint.output, corner, load_ff, strobe,
                 "figard.measure.sequential:trial", arguments, full=full)


# CLOCK GATE

def enabling(description, pin, side):
    """Level of a clock gate's enable or test pin that opens the gate with the other held at its side level."""
    for value in (1, 0):
        if captured(description, {**side, pin: value}):
            return value
    raise ValueError(f"{description.cell}: no level of {pin} enables the gate with side {side}")


def gate_enabled(description, constraint, table_name):
    """Whether a setup or hold trial of a clock gate leaves it enabled: setup with the pin rising and hold with it
    falling need a whole GCLK pulse, the other two need GCLK to stay low."""
    rising = table_name == "rise_constraint"
    hold = constraint.timing_type.startswith("hold")
    at_edge = (0 if rising else 1) if hold else (1 if rising else 0)
    return bool(captured(description, {**constraint.side, constraint.pin: at_edge}))


def pulse_values(description, constraint, table_name):
    """Data values a pulse-width table is searched with: both, except for the pulse during which a clock gate's
    latch is closed, where only the enabled gate makes a GCLK pulse to judge."""
    if not description.is_clock_gate:
        return (0, 1)
    high = table_name == "rise_constraint"
    if (1 if high else 0) == active_level(description):
        return (0, 1)
    return (enabling(description, constraint.data, constraint.side),)


def whole_pulse(vectors, vdd, clock, output, start, start_times, capture_rising, after, output_rising, final, strobe,
                thresholds):
    """A clock gate's capture: the trial of a flop, and the output reaching within 10 % of its rail after the edge
    and staying there until the clock turns back or the strobe comes, so a pulse that dips or stops short fails."""
    values = trial(vectors, vdd, clock, output, start, start_times, capture_rising, after, output_rising, final,
                   strobe, thresholds)
    if values["delay"] is None:
        return values
    time = np.asarray(vectors["time"], dtype=float)
    wave = np.asarray(vectors[f"v({output})"], dtype=float)
    level = dict(thresholds)["input"] * vdd
    edge_time = crossing(time, vectors[f"v({clock})"], level, capture_rising, after)
    try:
        until = min(crossing(time, vectors[f"v({clock})"], level, not capture_rising, edge_time), strobe)
    except MeasureError:
        until = strobe
    rail = vdd if output_rising else 0.0
    near = np.abs(wave - rail) <= LEVEL_TOLERANCE * vdd
    reached = np.nonzero(near & (time > edge_time) & (time <= strobe))[0]
    if reached.size == 0:
        return {**values, "captured": False}
    first = time[reached[0]]
    span = (time >= first) & (time <= until)
    kept = bool(np.all(near[span]))
    return {**values, "captured": bool(values["captured"] and kept)}


def gated_clock_run(setup, description, arc, corner, slew_ps, load_ff, stretch=1, full=False):
    """CLK to GCLK of an enabled clock gate: the clock rises at edge A and falls at edge B."""
    gate = description.clock_gate
    if gate is None or (arc.related_pin, arc.pin) != (gate.clock_pin, gate.out_pin):
        raise ValueError(f"{description.cell}: {arc.related_pin} -> {arc.pin} is not the arc of a clock gate")
    ramp = ramp_ps(setup, slew_ps)
    window = ramp + settle_ps(corner, load_ff) * stretch
    ta = START_PS
    tb = ta + window
    stop = tb + ramp + 0.7 * (window - ramp)

    # the enable pin carries the stimulus's data wave, held at its side level
    data = gate.enable_pin
    side = {pin: level for pin, level in arc.side.items() if pin != data}
    state = captured(description, arc.side)
    if not state:
        raise ValueError(f"{description.cell}: side {arc.side} does not enable the gate")
    stimulus = Stimulus(
        clock=gate.clock_pin, data=data, clock_start=0,
        clock_edges=(Transition(ta, ramp, 1), Transition(tb, ramp, 0)),
        data_start=arc.side[data], data_edges=(), state=state, side=side)

    def arguments(at):
        edges = []
        for name, rising, after, settle_by in (("A", True, ta - 1.0, tb), ("B", False, tb - 1.0, None)):
            levels = tuple(sorted(thresholds_for(setup, rising, rising).items()))
            edges.append((name, rising, rising, at(after), None if settle_by is None else at(settle_by), levels))
        energy = (("rise_energy", at(ta - 1.0), at(ta), at(tb)), ("fall_energy", at(tb - 1.0), at(tb), at(stop)))
        return (("vdd", corner.vdd), ("clock", gate.clock_pin.lower()), ("output", arc.pin.lower()),
                ("edges", tuple(edges)), ("energy", energy))

    return build(setup, description, "gated clock", stimulus, arc.pin, corner, load_ff, stop,
                 "figard.measure.sequential:clock_to_output", arguments, vectors=("i(vsupply)",), full=full)


def _gate_constraint_run(setup, description, constraint, corner, data_rising, constrained_ps, related_ps, offset_ps,
                         load_ff, reference, stretch, full, history):
    """Setup or hold of a clock gate's enable or test pin against the clock edge that closes its latch.

    A trial that should leave the gate enabled passes on a whole GCLK pulse within the pushout, one that should
    leave it disabled when GCLK stays low through the whole window. Both need the latch node on its rail at the
    strobe, because the clock stays high after it and a node still between its rails can yet move GCLK. The
    reference is the enabled gate with the pin long settled.
    """
    closing = _edge_of(description, constraint.timing_type)
    hold = constraint.timing_type.startswith("hold")
    pin = constraint.pin
    at_edge = (0 if data_rising else 1) if hold else (1 if data_rising else 0)
    if offset_ps is None:
        at_edge = enabling(description, pin, constraint.side)
    enabled = captured(description, {**constraint.side, pin: at_edge})

    clock_ramp = ramp_ps(setup, related_ps)
    data_ramp = ramp_ps(setup, constrained_ps)
    clock_lead = crossing_share(setup, closing == 1) * clock_ramp
    if offset_ps is None:
        clock_middle = START_PS + clock_lead
        data_edges = ()
        data_start = data_end = at_edge
    elif hold:
        data_lead = crossing_share(setup, at_edge == 0) * data_ramp
        clock_middle = START_PS + max(clock_lead, data_lead - offset_ps)
        data_edges = (Transition(clock_middle + offset_ps - data_lead, data_ramp, 1 - at_edge),)
        data_start, data_end = at_edge, 1 - at_edge
    else:
        data_lead = crossing_share(setup, at_edge == 1) * data_ramp
        clock_middle = START_PS + max(clock_lead, data_lead + offset_ps)
        data_edges = (Transition(clock_middle - offset_ps - data_lead, data_ramp, at_edge),)
        data_start, data_end = 1 - at_edge, at_edge
    strobe = clock_middle + _window(reference, corner, load_ff, stretch)
    if data_edges and data_edges[0].start > strobe:
        data_end = data_start
    stimulus = Stimulus(
        clock=constraint.related_pin, data=pin, clock_start=1 - closing,
        clock_edges=(Transition(clock_middle - clock_lead, clock_ramp, closing),),
        data_start=data_start, data_edges=data_edges,
        state=captured(description, {**constraint.side, pin: data_start}), side=dict(constraint.side),
        history=history)
    final = tuple(sorted(levels(description, stimulus.inputs(closing, data_end), enabled, constraint.output).items()))
    kind = "hold" if hold else "setup"
    after = clock_middle - clock_lead - 1.0
    return _gate_trial(setup, description, f"clock gate {kind} constraint", stimulus, constraint.output, corner,
                       load_ff, enabled, closing == 1, after, START_PS - 1.0, strobe, final, full)


def _gate_pulse_run(setup, description, constraint, corner, high, data_value, slew_ps, width_ps, load_ff, reference,
                    stretch, full, history):
    """Clock pulse of a clock gate. During the high pulse the latch is closed and the enabled gate must pass a whole
    GCLK pulse. During the low pulse the latch is open and must take the data value, which the following rising
    edge shows as a whole GCLK pulse or as GCLK held low; the reference is the enabled gate with a long pulse."""
    active = active_level(description)
    level = 1 if high else 0
    pin = constraint.data
    if width_ps is None:
        data_value = enabling(description, pin, constraint.side)
    if data_value not in pulse_values(description, constraint, "rise_constraint" if high else "fall_constraint"):
        raise ValueError(f"{description.cell}: the {'high' if high else 'low'} pulse is not searched with "
                         f"{pin} = {data_value}")
    new = captured(description, {**constraint.side, pin: data_value})
    old = new if level != active else 1 - new
    ramp = ramp_ps(setup, slew_ps)

    width = settle_ps(corner, load_ff) * stretch + ramp if width_ps is None else width_ps
    lead = crossing_share(setup, high) * ramp
    start = START_PS
    if width >= ramp:
        edges = (Transition(start, ramp, level), Transition(start + width, ramp, 1 - level))
    else:
        height = lead / ramp + width / (2 * ramp)
        peak = height if high else 1 - height
        edges = (Transition(start, height * ramp, peak), Transition(start + height * ramp, height * ramp, 1 - level))
    opening = start + lead
    closing = opening + width
    strobe = closing + _window(reference, corner, load_ff, stretch)
    stimulus = Stimulus(
        clock=constraint.related_pin, data=pin, clock_start=1 - level, clock_edges=edges,
        data_start=data_value, data_edges=(), state=old, side=dict(constraint.side), history=history)
    final = tuple(sorted(levels(description, stimulus.inputs(1 - level, data_value), new, constraint.output).items()))

    # the GCLK pulse starts on the rising clock edge, the opening one of a high pulse and the closing one of a low
    after = start - 1.0 if high else opening
    return _gate_trial(setup, description, "clock gate pulse width", stimulus, constraint.output, corner, load_ff,
                       new, True, after, closing, strobe, final, full)


def _gate_trial(setup, description, bench, stimulus, output, corner, load_ff, enabled, capture_rising, after_ps,
                since_ps, strobe_ps, final, full):
    """Run of a clock gate trial: judged on a whole GCLK pulse where the gate ends enabled, else on GCLK held low
    from `since_ps` to the strobe, with the latch node right at the strobe in both."""
    if enabled:
        thresholds = tuple(sorted(thresholds_for(setup, capture_rising, True).items()))

        def arguments(at):
            return (("vdd", corner.vdd), ("clock", stimulus.clock.lower()), ("output", output.lower()),
                    ("capture_rising", capture_rising), ("after", at(after_ps)), ("output_rising", True),
                    ("final", final), ("strobe", at(strobe_ps)), ("thresholds", thresholds))
        measure = "figard.measure.sequential:whole_pulse"
    else:
        def arguments(at):
            return (("vdd", corner.vdd), ("output", output.lower()), ("since", at(since_ps)),
                    ("strobe", at(strobe_ps)), ("final", final))
        measure = "figard.measure.sequential:held"
    return build(setup, description, bench, stimulus, output, corner, load_ff, strobe_ps, measure, arguments,
                 full=full)
