from dataclasses import dataclass
from pathlib import Path
from string import Template

from figard import logic
from figard.measure import MeasureError, RailError
from figard.measure.waveform import edge
from figard.spice.runner import Run

DECKS = Path(__file__).resolve().parent.parent / "decks"
FAST_PS = 5.0  # ramp of edges that are not measured
STRETCHES = (1, 2, 4)  # window multipliers tried before a point fails


class SettleError(MeasureError):
    """The output did not reach its rail inside the bench window."""


@dataclass(frozen=True)
class Setup:
    model: str
    netlist_folder: str
    thresholds: dict  # fractions of the supply, see Header.thresholds
    temperature: float


def render(name, **fields):
    return Template((DECKS / name).read_text()).substitute(fields)


def settle_ps(corner, load_ff):
    """Generous time for an x1 output to reach its rail, from the supply and shift."""
    overdrive = corner.vdd - 0.27 - max(corner.dvthn, corner.dvthp)
    speed = (0.43 / overdrive) ** 1.2
    return speed * (100.0 + 22.0 * load_ff)


def _level(value):
    return "{vdd}" if value else "0"


def side_sources(side):
    return "\n".join(f"vside_{pin.lower()} {pin} 0 {_level(value)}" for pin, value in sorted(side.items()))


def _common(setup, description, corner, arc):
    return dict(
        model=setup.model,
        netlist=str(Path(setup.netlist_folder) / f"{description.cell}.sp"),
        temperature=f"{corner.temperature:g}",
        ports=" ".join(description.ports),
        cell=description.cell,
        related_pin=arc.related_pin,
        pin=arc.pin,
        side=side_sources(arc.side),
    )


def _thresholds(setup, input_rising, output_rising):
    t = setup.thresholds
    return {
        "input": t["input_rise"] if input_rising else t["input_fall"],
        "output": t["output_rise"] if output_rising else t["output_fall"],
        "slew_lower": t["slew_lower_rise"] if output_rising else t["slew_lower_fall"],
        "slew_upper": t["slew_upper_rise"] if output_rising else t["slew_upper_fall"],
    }


def combinational_run(setup, description, arc, corner, slew_ps, load_ff, stretch=1):
    """Input rises at edge A and falls at edge B; both output edges come from one run."""
    ramp = slew_ps / 0.8
    window = ramp + settle_ps(corner, load_ff) * stretch
    ta = 20.0
    tb = ta + window
    stop = tb + ramp + 0.7 * (window - ramp)

    values = dict(arc.side)
    values[arc.related_pin] = 0
    low = logic.evaluate(description.function(arc.pin), values)
    values[arc.related_pin] = 1
    high = logic.evaluate(description.function(arc.pin), values)
    if low == high:
        raise ValueError(f"{description.cell}: {arc.related_pin} does not switch {arc.pin} with side {arc.side}")
    a_rising = bool(high)

    edges = (
        ("A", True, a_rising, ta * 0.5, tb),
        ("B", False, not a_rising, tb - 1.0, None),
    )
    deck = render("delay_combinational.sp", **_common(setup, description, corner, arc))
    return _run(setup, deck, corner, slew_ps, load_ff, {"ta": ta, "tb": tb}, stop, arc, edges)


def edge_run(setup, description, arc, corner, slew_ps, load_ff, stretch=1):
    """An initialising clock edge, then two measured edges that store opposite data."""
    if arc.timing_type not in ("rising_edge", "falling_edge"):
        raise ValueError(f"{description.cell}: edge bench cannot measure {arc.timing_type}")
    clock_rising = arc.timing_type == "rising_edge"
    ramp = slew_ps / 0.8
    settle = settle_ps(corner, load_ff) * stretch
    pulse = 1.5 * settle_ps(corner, 0.0)  # clock held active well past the minimum pulse width

    # the clock stays active until the output has settled, to keep its falling edge out of the measurement
    ti = 20.0
    tih = ti + FAST_PS + pulse
    td1 = tih + FAST_PS + pulse
    ta = max(ti + FAST_PS + settle, td1 + FAST_PS + pulse)
    td2 = ta + ramp + pulse
    tah = max(ta + ramp + settle, td2 + FAST_PS + pulse)
    tb = tah + FAST_PS + pulse
    stop = tb + ramp + 0.7 * settle

    # output levels after storing each data value
    stored = {}
    for data in (0, 1):
        values = dict(arc.side)
        values[arc.data] = data
        state = logic.evaluate(description.next_state, values)
        variables = dict(zip(description.state_variables, (state, 1 - state)))
        stored[data] = logic.evaluate(description.function(arc.pin), variables)
    if stored[0] == stored[1]:
        raise ValueError(f"{description.cell}: {arc.data} does not reach {arc.pin}")
    first, second = 0, 1
    a_rising = bool(stored[second])

    edges = (
        ("A", clock_rising, a_rising, ta - 1.0, tb),
        ("B", clock_rising, not a_rising, tb - 1.0, None),
    )
    fields = _common(setup, description, corner, arc)
    fields.update(
        idle="0" if clock_rising else "{vdd}",
        active="{vdd}" if clock_rising else "0",
        data=arc.data,
        first=_level(first),
        second=_level(second),
    )
    deck = render("delay_edge.sp", **fields)
    times = {"fast": FAST_PS, "ti": ti, "tih": tih, "td1": td1, "ta": ta, "tah": tah, "td2": td2, "tb": tb}
    return _run(setup, deck, corner, slew_ps, load_ff, times, stop, arc, edges)


def _run(setup, deck, corner, slew_ps, load_ff, times_ps, stop_ps, arc, edges):
    parameters = [
        ("vdd", corner.vdd),
        ("dvthn", corner.dvthn),
        ("dvthp", corner.dvthp),
        ("slew", slew_ps * 1e-12),
        ("cload", load_ff * 1e-15),
    ]
    parameters += [(name, value * 1e-12) for name, value in times_ps.items()]
    specification = []
    for name, source_rising, target_rising, after, settle_by in edges:
        levels = _thresholds(setup, source_rising, target_rising)
        settle_by = None if settle_by is None else settle_by * 1e-12
        specification.append((name, source_rising, target_rising, after * 1e-12, settle_by,
                              tuple(sorted(levels.items()))))
    return Run(
        deck=deck,
        parameters=tuple(parameters),
        analysis=f"tran 1p {stop_ps + 2.0:.1f}p 0 2p",
        vectors=("time", f"v({arc.related_pin.lower()})", f"v({arc.pin.lower()})"),
        measure="figard.measure.delay:edges",
        arguments=(("vdd", corner.vdd), ("source", arc.related_pin.lower()), ("target", arc.pin.lower()),
                   ("edges", tuple(specification))),
    )


def edges(vectors, vdd, source, target, edges):
    """Delay and transition of each output edge, in ps, named A_rise or B_fall after the output edge."""
    time = vectors["time"]
    values = {}
    for name, source_rising, target_rising, after, settle_by, levels in edges:
        try:
            delay, transition = edge(time, vectors[f"v({source})"], vectors[f"v({target})"], vdd, dict(levels),
                                     source_rising, target_rising, after, settle_by)
        except RailError as error:
            raise SettleError(f"edge {name}: {error}") from None
        except MeasureError as error:
            raise MeasureError(f"edge {name}: {error}") from None
        direction = "rise" if target_rising else "fall"
        values[f"{direction}_delay"] = delay * 1e12
        values[f"{direction}_transition"] = transition * 1e12
    return values
