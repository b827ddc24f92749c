from dataclasses import dataclass
from pathlib import Path
from string import Template

from figard import logic
from figard.measure import MeasureError, RailError, SettleError
from figard.measure.waveform import edge, supply_energy
from figard.spice.runner import Run

DECKS = Path(__file__).resolve().parent.parent / "decks"
FAST_PS = 5.0  # ramp of edges that are not measured
STRETCHES = (1, 2, 4)  # window multipliers tried before a point fails
TMAX_PS = 2.0


@dataclass(frozen=True)
class Setup:
    model: str
    netlist_folder: str
    thresholds: dict  # fractions of the supply, see Header.thresholds
    temperature: float
    tmax_ps: float = TMAX_PS


def render(name, **fields):
    return Template((DECKS / name).read_text()).substitute(fields)


def ramp_ps(setup, slew_ps):
    """Rail-to-rail time of a straight ramp whose slew, between the header's slew thresholds, is slew_ps."""
    t = setup.thresholds
    rise, fall = t["slew_upper_rise"] - t["slew_lower_rise"], t["slew_upper_fall"] - t["slew_lower_fall"]
    if abs(rise - fall) > 1e-9 or not rise > 0:
        raise ValueError(f"slew thresholds span {rise:.3f} rising and {fall:.3f} falling; the benches ramp both "
                         "edges alike")
    return slew_ps / rise


def settle_ps(corner, load_ff):
    """Generous time for an x1 output to reach its rail, from the supply and shift."""
    overdrive = corner.vdd - 0.27 - max(corner.dvthn, corner.dvthp)
    speed = (0.43 / overdrive) ** 1.2
    return speed * (100.0 + 22.0 * load_ff)


def cell_fields(setup, description, temperature):
    """Deck fields that every bench of a cell shares."""
    return dict(
        model=setup.model,
        netlist=str(Path(setup.netlist_folder) / f"{description.cell}.sp"),
        temperature=f"{temperature:g}",
        ports=" ".join(description.ports),
        cell=description.cell,
    )


def _level(value):
    return "{vdd}" if value else "0"


def side_sources(side):
    return "\n".join(f"vside_{pin.lower()} {pin} 0 {_level(value)}" for pin, value in sorted(side.items()))


def thresholds_for(setup, input_rising, output_rising):
    t = setup.thresholds
    return {
        "input": t["input_rise"] if input_rising else t["input_fall"],
        "output": t["output_rise"] if output_rising else t["output_fall"],
        "slew_lower": t["slew_lower_rise"] if output_rising else t["slew_lower_fall"],
        "slew_upper": t["slew_upper_rise"] if output_rising else t["slew_upper_fall"],
    }


def edge_specification(setup, name, source_rising, target_rising, after_ps, settle_by_ps):
    levels = thresholds_for(setup, source_rising, target_rising)
    settle_by = None if settle_by_ps is None else settle_by_ps * 1e-12
    return (name, source_rising, target_rising, after_ps * 1e-12, settle_by, tuple(sorted(levels.items())))


def combinational_run(setup, description, arc, corner, slew_ps, load_ff, stretch=1):
    """Input rises at edge A and falls at edge B; both output edges and their energies come from one run."""
    ramp = ramp_ps(setup, slew_ps)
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
        edge_specification(setup, "A", True, a_rising, ta * 0.5, tb),
        edge_specification(setup, "B", False, not a_rising, tb - 1.0, None),
    )
    energy = (
        (f"{'rise' if a_rising else 'fall'}_energy", (ta - 1.0) * 1e-12, ta * 1e-12, tb * 1e-12),
        (f"{'fall' if a_rising else 'rise'}_energy", (tb - 1.0) * 1e-12, tb * 1e-12, stop * 1e-12),
    )
    fields = dict(cell_fields(setup, description, corner.temperature), related_pin=arc.related_pin, pin=arc.pin,
                  side=side_sources(arc.side))
    parameters = (
        ("vdd", corner.vdd),
        ("dvthn", corner.dvthn),
        ("dvthp", corner.dvthp),
        ("ramp", ramp * 1e-12),
        ("cload", load_ff * 1e-15),
        ("ta", ta * 1e-12),
        ("tb", tb * 1e-12),
    )
    return Run(
        deck=render("delay_combinational.sp", **fields),
        parameters=parameters,
        analysis=f"tran 1p {stop + 2.0:.1f}p 0 {setup.tmax_ps:g}p",
        vectors=("time", f"v({arc.related_pin.lower()})", f"v({arc.pin.lower()})", "i(vsupply)"),
        measure="figard.measure.delay:edges",
        arguments=(("vdd", corner.vdd), ("source", arc.related_pin.lower()), ("target", arc.pin.lower()),
                   ("edges", edges), ("energy", energy)),
    )


def edges(vectors, vdd, source, target, edges, energy=()):
    """Delay and transition of each output edge in ps, named after the output edge, and its supply energy in fJ."""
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
    if energy:
        values.update(supply_energy(vectors, vdd, energy))
    return values
