import tempfile
from dataclasses import dataclass
from pathlib import Path
from string import Template

import pytest

from figard import cells, corners, jobs, kit, netlist
from figard.characterise import thresholds
from figard.constraints import pulse_point, setup_hold_point
from figard.measure.delay import Setup
from figard.measure.sequential import pulse_floor
from sweeps import boundary, ps, sweep, value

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
    end = value(session, "final", f"find v(gclk) at={STOP_PS - 10:g}p")
    if abs(end - VDD) > LEVEL:
        raise AssertionError(f"the reference run ends with GCLK at {end:.4f} V")
    clock = value(session, "tclock", f"when v(clk)={MIDDLE} rise=2")
    output = value(session, "toutput", f"when v(gclk)={MIDDLE} rise=1")
    transition = value(session, "slew", f"trig v(gclk) val={0.1 * VDD:g} rise=1 "
                                          f"targ v(gclk) val={0.9 * VDD:g} rise=1")
    return ps(output - clock), ps(transition)


def _trial(check, cell_netlist, offset, window):
    """Key times in ps and GCLK and latch levels in V of one trial, judged up to a strobe that long after the
    clock's crossing."""
    enable_middle = CLOCK_MIDDLE_PS + offset if check.hold else CLOCK_MIDDLE_PS - offset
    session = _simulate(cell_netlist, check.rising, enable_middle)

    # crossings
    edge = "rise" if check.rising else "fall"
    times = {"enable": ps(value(session, "tenable", f"when v(ena)={MIDDLE} {edge}=1")),
             "clock": ps(value(session, "tclock", f"when v(clk)={MIDDLE} rise=2"))}
    strobe = times["clock"] + window

    # GCLK over the window, the latch node at the strobe
    high = value(session, "high", f"max v(gclk) from={QUIET_PS:g}p to={strobe:g}p")
    low = value(session, "low", f"min v(gclk) from={QUIET_PS:g}p to={strobe:g}p")
    latch = value(session, "latch", f"find v(xdut.{LATCH_NODE}) at={strobe:g}p")
    trial = {"times": times, "strobe": strobe, "high": high, "low": low, "latch": latch}
    if not check.enabled:
        return trial

    # whole pulse
    if high > MIDDLE:
        times["output"] = ps(value(session, "toutput", f"when v(gclk)={MIDDLE} rise=1"))
    if high >= VDD - LEVEL:
        times["top"] = ps(value(session, "ttop", f"when v(gclk)={VDD - LEVEL:g} rise=1"))
        trial["floor"] = value(session, "floor", f"min v(gclk) from={times['top']:g}p to={strobe:g}p")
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

    def trial(offset):
        found = _trial(check, cell_netlist, offset, window)
        found["figure"] = _figure(check, found)
        return found

    def measured(found):
        times = found["times"]
        return times["enable"] - times["clock"] if check.hold else times["clock"] - times["enable"]

    trials = sweep(trial, centre, limit, measured)
    return settled, limit, trials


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
        levels = ", ".join(f"{name} {trial[name]:.4f} V" for name in ("high", "low", "floor", "end", "latch")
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
    edge = boundary(trials, limit)
    assert edge is not None, _report(*result)
    assert abs(answer - edge) <= AGREEMENT_PS, f"search {answer}, sweep {edge}\n" + _report(*result)


# HIGH PULSE
PULSE_DECK = Path(__file__).parent / "cases" / "gate_pulse_sweep.sp"
PULSE_SLEW_PS = 10.0
PULSE_RAMP_PS = 12.5  # 10 ps between 10 and 90 %, rail to rail
PULSE_START_PS = 1000.0  # foot of the judged pulse's rising ramp
REFERENCE_WIDTH_PS = 200.0

# The search gave the high pulse 13.625 ps here, above its floor of 10 ps, and 20.0 ps on its floor of 20 ps at a
# slew of 20 ps. The low pulse at this slew needs 31.24 ps with ENA high and 22.75 ps with it low. Each came from
# this line run in the repository with PYTHONPATH=.:tests, with the table, ENA level and slew of the case
#  build/venv/bin/python -c "import test_gate_sweep as t; print(t.pulse_searched('fall_constraint', 1))"
# Halved or doubled, the high pulse would be 6.81 or 27.25 ps. GCLK's peak decides it: a 13.5 ps pulse tops out at
# 0.621 V, one of 13.6 ps at 0.634 V with CLK-to-GCLK 14.39 ps against a limit of 15.95 ps.


def _pulse_simulate(cell_netlist, width):
    """The judged pulse this wide between its 50 % crossings. One narrower than its ramp turns at the peak that
    puts its crossings the width apart, on ramps as steep as the full one."""
    session = jobs.runner().session
    deck = Template(PULSE_DECK.read_text()).substitute(model=kit.model_card(), netlist=cell_netlist)
    if session.circuit != deck:
        session.load(deck)
    height = min(1.0, 0.5 + width / (2 * PULSE_RAMP_PS))
    climb = height * PULSE_RAMP_PS
    session.set_parameters({"vdd": VDD, "dvthn": 0.0, "dvthp": 0.0, "height": height, "climb": climb * 1e-12,
                            "turn": (PULSE_START_PS + max(width, climb)) * 1e-12})
    session.command("destroy all")
    session.command(f"tran 1p {STOP_PS:g}p 0 2p")
    return session


def _clock_crossings(session):
    return (ps(value(session, "trise", f"when v(clk)={MIDDLE} rise=2")),
            ps(value(session, "tfall", f"when v(clk)={MIDDLE} fall=2")))


def _pulse_settled(cell_netlist):
    """CLK-to-GCLK and GCLK's 10-90 % transition in ps of a long pulse, after the initialising cycle left the
    latch node high and GCLK low."""
    session = _pulse_simulate(cell_netlist, REFERENCE_WIDTH_PS)
    quiet = {node: value(session, f"quiet{k}", f"find v({node}) at={QUIET_PS:g}p")
             for k, node in enumerate(("gclk", f"xdut.{LATCH_NODE}"))}
    if abs(quiet["gclk"]) > LEVEL or abs(quiet[f"xdut.{LATCH_NODE}"] - VDD) > LEVEL:
        raise AssertionError(f"the initialising cycle leaves {quiet}")
    rise, fall = _clock_crossings(session)
    top = value(session, "top", f"max v(gclk) from={rise:g}p to={fall:g}p")
    if top < VDD - LEVEL:
        raise AssertionError(f"GCLK of the reference peaks at {top:.4f} V")
    output = ps(value(session, "toutput", f"when v(gclk)={MIDDLE} rise=1 td={rise:g}p"))
    transition = value(session, "slew", f"trig v(gclk) val={0.1 * VDD:g} rise=1 td={rise:g}p "
                                          f"targ v(gclk) val={0.9 * VDD:g} rise=1 td={rise:g}p")
    return output - rise, ps(transition)


def _pulse_trial(cell_netlist, width, window):
    """Key times in ps and GCLK and latch levels in V of one pulse, judged at a strobe that long after the clock's
    falling crossing."""
    session = _pulse_simulate(cell_netlist, width)
    rise, fall = _clock_crossings(session)
    times = {"clock": rise, "fall": fall}
    strobe = fall + window
    high = value(session, "high", f"max v(gclk) from={rise:g}p to={strobe:g}p")
    end = value(session, "end", f"find v(gclk) at={strobe:g}p")
    latch = value(session, "latch", f"find v(xdut.{LATCH_NODE}) at={strobe:g}p")
    trial = {"times": times, "strobe": strobe, "high": high, "end": end, "latch": latch}
    if high > MIDDLE:
        times["output"] = ps(value(session, "toutput", f"when v(gclk)={MIDDLE} rise=1 td={rise:g}p"))
    if high >= VDD - LEVEL:
        times["top"] = ps(value(session, "ttop", f"when v(gclk)={VDD - LEVEL:g} rise=1 td={rise:g}p"))

        # A dip is GCLK crossing back below the top, because ngspice's min over a span with no time point in it
        # gives 0 V.
        if end < VDD - LEVEL:
            times["drop"] = ps(value(session, "tdrop", f"when v(gclk)={VDD - LEVEL:g} fall=1 "
                                                          f"td={times['top']:g}p"))
    return trial


def _pulse_figure(trial):
    """CLK-to-GCLK, or None where GCLK does not reach the top, leaves it before the clock's falling crossing, or
    where GCLK or the latch node is off its rail at the strobe."""
    times = trial["times"]
    if "output" not in times or "top" not in times or times.get("drop", times["fall"]) < times["fall"]:
        return None
    if abs(trial["end"]) > LEVEL or abs(trial["latch"] - VDD) > LEVEL:
        return None
    return times["output"] - times["clock"]


def _pulse_sweep(cell_netlist, centre):
    """Widths in 1 ps steps around the centre, then in 0.1 ps steps across the step where the verdict changes."""
    settled, transition = _pulse_settled(cell_netlist)
    window = STROBE_DELAYS * (settled + transition) + STROBE_PS
    limit = (1 + PUSHOUT) * settled

    def trial(width):
        found = _pulse_trial(cell_netlist, width, window)
        found["figure"] = _pulse_figure(found)
        return found

    trials = sweep(trial, centre, limit, lambda found: found["times"]["fall"] - found["times"]["clock"], "width")
    return settled, limit, trials


def _pulse_search(cell_netlist, table, data_value, slew):
    description = cells.load(CELL)
    setup = Setup(str(kit.model_card()), str(Path(cell_netlist).parent), thresholds(kit.read_header()), 25.0)
    constraint = next(c for c in description.constraints if c.timing_type == "min_pulse_width")
    point = pulse_point(setup, description, constraint, corners.parse("tt_0p70v_fresh"), table, slew, data_value,
                        LOAD_FF)
    return point.value, pulse_floor(setup, slew, table == "rise_constraint")


def pulse_searched(table="rise_constraint", data_value=1, slew=PULSE_SLEW_PS, folder=None):
    """The search's narrowest pulse and its floor in ps, on one worker, under a fresh folder unless one is given."""
    cell_netlist, context = _pool(tempfile.mkdtemp() if folder is None else folder)
    (answer,), failures = jobs.run_all(context, [(_pulse_search, (cell_netlist, table, data_value, slew))], 1)
    assert not failures, failures
    return answer


def test_search_agrees_with_a_sweep_of_the_high_pulse(tmp_path):
    answer, floor = pulse_searched(folder=tmp_path / "search")
    assert answer - floor > 2 * AGREEMENT_PS, f"search {answer} ps against its floor of {floor} ps"
    cell_netlist, context = _pool(tmp_path / "sweep")
    (result,), failures = jobs.run_all(context, [(_pulse_sweep, (cell_netlist, answer))], 1)
    assert not failures, failures
    settled, limit, trials = result
    edge = boundary(trials, limit)
    assert edge is not None, _report(*result)
    assert abs(answer - edge) <= AGREEMENT_PS, f"search {answer}, sweep {edge}\n" + _report(*result)
