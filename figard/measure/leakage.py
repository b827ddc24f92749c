import itertools
from dataclasses import replace

from figard import logic
from figard.measure import MeasureError
from figard.measure.delay import cell_fields, render
from figard.measure.sequential import Stimulus, build, check_start, clock_pin, history
from figard.measure.waveform import value_at
from figard.spice.runner import Run

HOLD_PS = 200.0  # a held state runs this long before its current is read
SETTLED = 0.02  # the current may still move this share over the last tenth of the run
GMIN = 1e-15  # siemens; ngspice's default of 1e-12 puts about 1 pA a node at the supply into the supply current


def states(description):
    """Every input combination, and for a flop or a closed latch every stored state, as (inputs, state or None).

    An open latch holds the value of its data, so it has one state for each input combination.
    """
    names = [pin.name for pin in description.inputs]
    found = []
    for levels in itertools.product((0, 1), repeat=len(names)):
        inputs = dict(zip(names, levels))
        stored = (0, 1) if description.sequential else (None,)
        if description.is_latch and logic.evaluate(description.active_when, inputs):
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
    data = [name for name in inputs if name != clock]
    if len(data) != 1:
        raise ValueError(f"{description.cell}: a held state needs one clock and one data pin, found {list(inputs)}")
    output = description.outputs[0].name
    stimulus = Stimulus(clock=clock, data=data[0], clock_start=inputs[clock], clock_edges=(),
                        data_start=inputs[data[0]], data_edges=(), state=state, side={})

    def arguments(at):
        return (("vdd", corner.vdd), ("end", at(HOLD_PS)))

    # Floating stack nodes start at the rail that last drove them, read off the initialising cycle, because a
    # clocked cell never reaches the stack equilibrium of the operating point. Coupling overshoot and threshold
    # drops in the cycle are rounded away, because they leak off within nanoseconds.
    levels = history(setup, description, stimulus, output, corner)
    floating = {node: corner.vdd * min(max(round(value / corner.vdd), 0), 1) for node, value in levels.items()}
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
