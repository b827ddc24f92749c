import itertools
from dataclasses import replace

from figard import logic
from figard.measure import MeasureError
from figard.measure.delay import cell_fields, render
from figard.measure.sequential import Stimulus, build, captured, check_start, clock_pin, history, node_vector
from figard.measure.waveform import value_at
from figard.spice.runner import Run

HOLD_PS = 200.0  # a held state runs this long before its current is read
SETTLED = 0.02  # the current may still move this share over the last tenth of the run
GMIN = 1e-15  # siemens; ngspice's default of 1e-12 puts about 1 pA a node at the supply into the supply current


def states(description):
    """Every input combination, and for a flop or a closed latch every stored state, as (inputs, state or None).

    An open latch, also that of a clock gate, holds the value of its data, so it has one state for each input
    combination.
    """
    names = [pin.name for pin in description.inputs]
    found = []
    for levels in itertools.product((0, 1), repeat=len(names)):
        inputs = dict(zip(names, levels))
        stored = (0, 1) if description.sequential else (None,)
        if description.transparent and logic.evaluate(description.active_when, inputs):
            stored = (logic.evaluate(description.next_state, inputs),)
        for state in stored:
            found.append((inputs, state))
    return found


def output_levels(description, inputs, state):
    values = dict(inputs)
    if state is not None:
        first, second = description.state_variables
        values.update({first: state, second: 1 - state})
    return {pin.name: logic.evaluate(description.function(pin.name), values) for pin in description.outputs}


def condition(description, inputs, state):
    """Liberty when string of a state, over the inputs and, for a flop, the outputs."""
    levels = dict(inputs)
    if state is not None:
        levels.update(output_levels(description, inputs, state))
    return " * ".join(name if value else f"!{name}" for name, value in levels.items())


def leakage_run(setup, description, corner, inputs, state):
    if description.sequential:
        return _held_run(setup, description, corner, inputs, state)
    sources = "\n".join(f"vin_{name.lower()} {name} 0 {{vdd*l_{name.lower()}}}" for name in inputs)
    deck = render("leakage.sp", **cell_fields(setup, description, corner.temperature), state="every input held",
                  inputs=sources, gmin=f"{GMIN:g}")
    deck = deck.replace(".param vdd=0.7 dvthn=0 dvthp=0",
                        ".param vdd=0.7 dvthn=0 dvthp=0 " + " ".join(f"l_{name.lower()}=0" for name in inputs))
    expected = output_levels(description, inputs, None)
    parameters = (("vdd", corner.vdd), ("dvthn", corner.dvthn), ("dvthp", corner.dvthp),
                  *((f"l_{name.lower()}", float(value)) for name, value in inputs.items()))
    return Run(
        deck=deck,
        parameters=parameters,
        analysis="op",
        vectors=("i(vsupply)", *(f"v({name.lower()})" for name in expected)),
        measure="figard.measure.leakage:static",
        arguments=(("vdd", corner.vdd), ("outputs", tuple((f"v({n.lower()})", v) for n, v in expected.items()))),
    )


def _held_run(setup, description, corner, inputs, state):
    clock = clock_pin(description)
    output = description.outputs[0].name

    # The initialising cycle stores the state through the first input that can with the others held, else through
    # the first input with the others moved as well.
    others = [name for name in inputs if name != clock]
    if not others:
        raise ValueError(f"{description.cell}: a held state needs an input besides {clock}")
    data = others[0]
    for name in others:
        side = {other: level for other, level in inputs.items() if other not in (name, clock)}
        if any(captured(description, {**side, name: value}) == state for value in (0, 1)):
            data = name
            break
    stimulus = Stimulus(clock=clock, data=data, clock_start=inputs[clock], clock_edges=(),
                        data_start=inputs[data], data_edges=(), state=state,
                        side={name: level for name, level in inputs.items() if name not in (data, clock)})

    def arguments(at):
        return (("vdd", corner.vdd), ("end", at(HOLD_PS)))

    # Floating stack nodes start at the rail that last drove them, read off the initialising cycle, because a
    # clocked cell never reaches the stack equilibrium of the operating point. Coupling overshoot and threshold
    # drops in the cycle are rounded away, because they leak off within nanoseconds.
    levels = history(setup, description, stimulus, output, corner)
    floating = {node: corner.vdd * min(max(round(value / corner.vdd), 0), 1) for node, value in levels.items()}

    # nodes that sit a threshold from a rail in a held state are left to the operating point
    left = {node_vector(node) for node in description.leakage_from_operating_point}
    if left:
        description = replace(description, floating=tuple(node for node in description.floating
                                                           if node_vector(node) not in left))
        floating = {node: value for node, value in floating.items() if node not in left}
    run = build(setup, description, "leakage", stimulus, output, corner, 1.0, HOLD_PS,
                "figard.measure.leakage:held", arguments, vectors=("i(vsupply)",), floating=floating)
    if run.deck.count("\n.options klu\n") != 1:
        raise ValueError(f"{description.cell}: the sequential deck has no single '.options klu' line to set gmin on")
    return replace(run, deck=run.deck.replace("\n.options klu\n", f"\n.options klu gmin={GMIN:g}\n"))


def static(vectors, vdd, outputs):
    """Supply current of a DC operating point, in pW, with every output at its rail."""
    for name, level in outputs:
        value = float(vectors[name][0])
        if abs(value - level * vdd) > 0.02 * vdd:
            raise MeasureError(f"{name} is {value:.4f} V in the operating point, expected {level * vdd:.4f} V")
    current = -float(vectors["i(vsupply)"][0])
    if not current > 0:
        raise MeasureError(f"supply current {current:.4g} A is not positive")
    return {"leakage": vdd * current * 1e12}


def held(vectors, vdd, start, start_times, end):
    """Supply current at the end of a held state, in pW, the state unchanged and the current settled."""
    time = vectors["time"]
    check_start(time, vectors, vdd, start, (*start_times, end))
    current = -vectors["i(vsupply)"]
    final = value_at(time, current, end)
    earlier = value_at(time, current, 0.9 * end)
    if not final > 0:
        raise MeasureError(f"supply current {final:.4g} A is not positive")
    if abs(final - earlier) > SETTLED * final:
        raise MeasureError(f"supply current moved from {earlier:.4g} A to {final:.4g} A over the last tenth of the "
                           "held state")
    return {"leakage": vdd * final * 1e12}
