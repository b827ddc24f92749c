import re
import tempfile
from dataclasses import dataclass
from pathlib import Path
from string import Template

import pytest

from figard import cells, corners, jobs, kit, netlist
from figard.characterise import thresholds
from figard.constraints import setup_hold_point
from figard.measure.delay import Setup

pytestmark = pytest.mark.spice

DECK = Path(__file__).parent / "cases" / "gate_sweep.sp"
CELL = "ICGx2"
LATCH_NODE = "n_m6_g"  # IQ, high while the gate is enabled
VDD = 0.7
MIDDLE = 0.35
SLEW_PS = 40.0
LOAD_FF = 0.72  # written in the deck
RAMP_PS = 50.0  # 40 ps between 10 and 90 %, rail to rail
CLOCK_MIDDLE_PS = 1025.0  # 50 % of the judged clock edge, a ramp from 1000 ps
REFERENCE_ENABLE_PS = 725.0  # ENA crossing of the reference, long before the edge
QUIET_PS = 900.0  # after the initialising cycle, before any judged ramp
STOP_PS = 1400.0
PUSHOUT = 0.10
LEVEL = 0.10 * VDD
SWEEP_PS = 6
FINE_PS = 0.1
TIMING_PS = 0.05  # measured offset against the one the deck was given

# The search closes its bracket within 0.2 ps above its own boundary, the sweep resolves its boundary to 0.1 ps,
# and the two start from different histories (an initialising cycle here, a history run and .ic there).
AGREEMENT_PS = 0.5

# GCLK is judged up to, and the latch node at, a strobe 1.5 times the settled CLK-to-GCLK plus 1.5 times its
# transition plus 10 ps after the clock's crossing.
STROBE_DELAYS = 1.5
STROBE_PS = 10.0


@dataclass(frozen=True)
class Check:
    timing_type: str
    table: str
    pin: str = "ENA"

    @property
    def hold(self):
        return self.timing_type.startswith("hold")

    @property
    def rising(self):
        return self.table == "rise_constraint"

    @property
    def enabled(self):
        """Whether ENA is high at the clock edge, so that the gate must pass a whole GCLK pulse."""
        return self.rising != self.hold


# The setup is judged on a whole GCLK pulse and the hold on GCLK held low, both with ENA rising. The search at this
# point gave setup 54.42 ps with ENA rising and 39.63 ps with it falling, hold -47.38 ps with ENA rising and
# -29.47 ps with it falling, each case from this line run in the repository with PYTHONPATH=.:tests
#  build/venv/bin/python -c "import test_gate_sweep as t; print(t.searched(t.Check('setup_rising', 'fall_constraint')))"
# Halved or doubled, the two answers judged here would be 27.21 or 108.84 ps and -23.69 or -94.75 ps.
CHECKS = {
    "enable setup": Check("setup_rising", "rise_constraint"),
    "enable hold": Check("hold_rising", "rise_constraint"),
}


# WORKER SIDE
def _value(session, name, text):
    start = len(session.output)
    session.command(f"meas tran {name} {text}")
    for line in session.output[start:]:
        match = re.match(rf"\s*{name}\s*=\s*(\S+)", line, re.IGNORECASE)
        if match:
            return float(match.group(1))
    raise AssertionError(f"ngspice printed no value for {name}: " + " | ".join(session.output[start:]))


def _ps(seconds):
    return seconds * 1e12


def _simulate(cell_netlist, rising, enable_middle):
    session = jobs.runner().session
    deck = Template(DECK.read_text()).substitute(model=kit.model_card(), netlist=cell_netlist)
    if session.circuit != deck:
        session.load(deck)
    first = 0 if rising else 1
    session.set_parameters({"vdd": VDD, "dvthn": 0.0, "dvthp": 0.0, "first": first, "second": 1 - first,
                            "tdata": (enable_middle - RAMP_PS / 2) * 1e-12})
    session.command("destroy all")
    session.command(f"tran 1p {STOP_PS:g}p 0 2p")
    return session


def _settled(cell_netlist):
    """CLK-to-GCLK and GCLK's 10-90 % transition in ps with ENA long high."""
    session = _simulate(cell_netlist, True, REFERENCE_ENABLE_PS)
    end = _value(session, "final", f"find v(gclk) at={STOP_PS - 10:g}p")
    if abs(end - VDD) > LEVEL:
        raise AssertionError(f"the reference run ends with GCLK at {end:.4f} V")
    clock = _value(session, "tclock", f"when v(clk)={MIDDLE} rise=2")
    output = _value(session, "toutput", f"when v(gclk)={MIDDLE} rise=1")
    transition = _value(session, "slew", f"trig v(gclk) val={0.1 * VDD:g} rise=1 "
                                          f"targ v(gclk) val={0.9 * VDD:g} rise=1")
    return _ps(output - clock), _ps(transition)


def _trial(check, cell_netlist, offset, window):
    """Key times in ps and GCLK and latch levels in V of one trial, judged up to a strobe that long after the
    clock's crossing."""
    enable_middle = CLOCK_MIDDLE_PS + offset if check.hold else CLOCK_MIDDLE_PS - offset
    session = _simulate(cell_netlist, check.rising, enable_middle)

    # crossings
    edge = "rise" if check.rising else "fall"
    times = {"enable": _ps(_value(session, "tenable", f"when v(ena)={MIDDLE} {edge}=1")),
             "clock": _ps(_value(session, "tclock", f"when v(clk)={MIDDLE} rise=2"))}
    strobe = times["clock"] + window

    # GCLK over the window, the latch node at the strobe
    high = _value(session, "high", f"max v(gclk) from={QUIET_PS:g}p to={strobe:g}p")
    low = _value(session, "low", f"min v(gclk) from={QUIET_PS:g}p to={strobe:g}p")
    latch = _value(session, "latch", f"find v(xdut.{LATCH_NODE}) at={strobe:g}p")
    trial = {"times": times, "strobe": strobe, "high": high, "low": low, "latch": latch}
    if not check.enabled:
        return trial

    # whole pulse
    if high > MIDDLE:
        times["output"] = _ps(_value(session, "toutput", f"when v(gclk)={MIDDLE} rise=1"))
    if high >= VDD - LEVEL:
        times["top"] = _ps(_value(session, "ttop", f"when v(gclk)={VDD - LEVEL:g} rise=1"))
        trial["floor"] = _value(session, "floor", f"min v(gclk) from={times['top']:g}p to={strobe:g}p")
    return trial


def _figure(check, trial):
    """For a disabled trial the furthest move from ground of GCLK over the window and of the latch node at the
    strobe; CLK-to-GCLK for an enabled one, None where the pulse is not whole or the latch node is wrong at the
    strobe.

    The latch node counts in a disabled trial too, because the clock stays high long after the strobe, and a node
    still between its rails there can yet raise GCLK. At the hold point of this test it rises to 0.45 V while GCLK
    stays below 13 mV.
    """
    if not check.enabled:
        return max(trial["high"], -trial["low"], abs(trial["latch"]))
    if trial.get("floor") is None or trial["floor"] < VDD - LEVEL or abs(trial["latch"] - VDD) > LEVEL:
        return None
    return trial["times"]["output"] - trial["times"]["clock"]


def _sweep(check, cell_netlist, centre):
    """Trials in 1 ps steps around the centre, then in 0.1 ps steps across the step where the verdict changes."""
    settled, transition = _settled(cell_netlist)
    window = STROBE_DELAYS * (settled + transition) + STROBE_PS
    limit = (1 + PUSHOUT) * settled if check.enabled else LEVEL

    trials = {}

    def run(offsets):
        for offset in offsets:
            offset = round(offset, 3)
            trial = _trial(check, cell_netlist, offset, window)
            times = trial["times"]
            measured = times["enable"] - times["clock"] if check.hold else times["clock"] - times["enable"]
            if abs(measured - offset) > TIMING_PS:
                raise AssertionError(f"offset {offset:g} ps measures {measured:.3f} ps: {trial}")
            trial["figure"] = _figure(check, trial)
            trials[offset] = trial

    run(range(round(centre) - SWEEP_PS, round(centre) + SWEEP_PS + 1))
    step = _step(trials, limit)
    if step is not None and step[0] is not None:
        low, high = step
        count = round((high - low) / FINE_PS)
        run(low + k * FINE_PS for k in range(1, count))
    return settled, limit, trials


# BOUNDARY
def _step(trials, limit):
    """The last failing offset and the first from which every offset passes; the failing one is None where
    every offset passes."""
    offsets = sorted(trials)

    def passed(offset):
        figure = trials[offset]["figure"]
        return figure is not None and figure <= limit

    if not offsets or not passed(offsets[-1]):
        return None
    index = len(offsets) - 1
    while index > 0 and passed(offsets[index - 1]):
        index -= 1
    return (offsets[index - 1] if index else None), offsets[index]


def _boundary(trials, limit):
    """Least passing offset, interpolated where the failing neighbour has a figure, else the first passing."""
    step = _step(trials, limit)
    if step is None or step[0] is None:
        return None
    low, high = step
    below, above = trials[low]["figure"], trials[high]["figure"]
    if below is None:
        return float(high)
    return low + (below - limit) / (below - above) * (high - low)


# SECOND SIMULATION
def _search(cell_netlist, check):
    description = cells.load(CELL)
    setup = Setup(str(kit.model_card()), str(Path(cell_netlist).parent), thresholds(kit.read_header()), 25.0)
    constraint = next(c for c in description.constraints if (c.pin, c.timing_type) == (check.pin, check.timing_type))
    return setup_hold_point(setup, description, constraint, corners.parse("tt_0p70v_fresh"), check.table, SLEW_PS,
                            SLEW_PS, LOAD_FF).value


def _pool(folder):
    """The cell netlist and a worker context, both under the folder."""
    folder = Path(folder)
    cell_netlist = str(netlist.write(cells.load(CELL).cell, folder / "netlist"))
    return cell_netlist, jobs.Context(str(kit.osdi_model()), str(folder / "runs"), str(folder / "cache"))


def searched(check, folder=None):
    """The search's answer in ps, on one worker, under a fresh folder unless one is given."""
    cell_netlist, context = _pool(tempfile.mkdtemp() if folder is None else folder)
    (answer,), failures = jobs.run_all(context, [(_search, (cell_netlist, check))], 1)
    assert not failures, failures
    return answer


def _report(settled, limit, trials):
    lines = [f"settled {settled}, limit {limit}"]
    for offset in sorted(trials):
        trial = trials[offset]
        times = ", ".join(f"{name} {value:.2f}" for name, value in trial["times"].items())
        levels = ", ".join(f"{name} {trial[name]:.4f} V" for name in ("high", "low", "floor", "latch")
                           if name in trial)
        lines.append(f"{offset:8.3f} ps: figure {trial['figure']}, {levels}, {times}, strobe {trial['strobe']:.2f}")
    return "\n".join(lines)


@pytest.mark.parametrize("name", sorted(CHECKS))
def test_search_agrees_with_a_sweep(tmp_path, name):
    check = CHECKS[name]
    answer = searched(check, tmp_path / "search")
    cell_netlist, context = _pool(tmp_path / "sweep")
    (result,), failures = jobs.run_all(context, [(_sweep, (check, cell_netlist, answer))], 1)
    assert not failures, failures
    settled, limit, trials = result
    boundary = _boundary(trials, limit)
    assert boundary is not None, _report(*result)
    assert abs(answer - boundary) <= AGREEMENT_PS, f"search {answer}, sweep {boundary}\n" + _report(*result)


# BOUNDARY AGAINST HAND CALCULATIONS
def _figures(values):
    return {offset: {"figure": figure} for offset, figure in values.items()}


def test_boundary_interpolates_a_glitch_between_steps():
    trials = _figures({-50: 0.7, -49: 0.12, -48: 0.03, -47: 0.01})
    assert _boundary(trials, 0.07) == pytest.approx(-49 + (0.12 - 0.07) / (0.12 - 0.03))


def test_boundary_is_the_first_pass_after_a_broken_pulse():
    assert _boundary(_figures({54.3: None, 54.4: 23.6, 54.5: 23.4}), 23.8) == 54.4


def test_boundary_needs_a_failure_below_and_passes_above():
    assert _boundary(_figures({1: 0.01, 2: 0.02}), 0.07) is None
    assert _boundary(_figures({1: 0.01, 2: 0.2}), 0.07) is None
    assert _boundary(_figures({}), 0.07) is None


def test_step_marks_where_a_fine_sweep_goes():
    assert _step(_figures({53: None, 54: 24.1, 55: 23.2}), 23.8) == (54, 55)
    assert _step(_figures({53: 23.6, 54: 23.2}), 23.8) == (None, 53)
