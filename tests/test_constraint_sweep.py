import re
from pathlib import Path
from string import Template

import numpy as np
import pytest

from figard import cells, corners, jobs, kit, netlist
from figard.characterise import thresholds
from figard.constraints import setup_hold_point
from figard.measure.delay import Setup

pytestmark = pytest.mark.spice

DECK = Path(__file__).parent / "cases" / "constraint_sweep.sp"
CLOCK_MIDDLE_PS = 1025.0  # 50 % of the judged clock edge, a 50 ps ramp from 1000 ps
RAMP_PS = 50.0
AGREEMENT_PS = 0.5
SWEEP_PS = 6


# WORKER SIDE
def _measure(session, name, text):
    start = len(session.output)
    session.command(f"meas tran {name} {text}")
    for line in session.output[start:]:
        match = re.match(rf"\s*{name}\s*=\s*(\S+)", line)
        if match:
            return float(match.group(1))
    return None


def _clock_to_output(cell_netlist, levels, times):
    """Clock-to-QN of the judged edge from ngspice's own meas, or None where QN ends at the wrong rail."""
    session = jobs.runner().session
    deck = Template(DECK.read_text()).substitute(model=kit.model_card(), netlist=cell_netlist)
    if session.circuit != deck:
        session.load(deck)
    first, second, third = levels
    session.set_parameters({"vdd": 0.7, "dvthn": 0.0, "dvthp": 0.0, "first": first, "second": second,
                            "third": third, "tfirst": times[0] * 1e-12, "tsecond": times[1] * 1e-12})
    session.command("destroy all")
    session.command("tran 1p 1400p 0 2p")
    captured = second
    falling = captured == 1
    end = _measure(session, "qend", "find v(qn) at=1390p")
    if end is None or abs(end - 0.7 * (1 - captured)) > 0.07:
        return None
    edge = _measure(session, "tclock", "when v(clk)=0.35 rise=2")
    output = _measure(session, "toutput", f"when v(qn)=0.35 {'fall' if falling else 'rise'}=1 td=950p")
    return None if edge is None or output is None else (output - edge) * 1e12


def _sweep(cell_netlist, kind, centre):
    """Clock-to-QN with the data long settled, and at offsets in 1 ps steps around the centre."""
    if kind == "setup":
        # D rises before the judged edge: 0 stored first
        def times(offset):
            return (CLOCK_MIDDLE_PS - offset - RAMP_PS / 2, 3000.0)
        levels = (0, 1, 1)
        settled = _clock_to_output(cell_netlist, levels, (CLOCK_MIDDLE_PS - 300.0, 3000.0))
    else:
        # D falls after the judged edge: 0 stored first, 1 captured
        def times(offset):
            return (600.0, CLOCK_MIDDLE_PS + offset - RAMP_PS / 2)
        levels = (0, 1, 0)
        settled = _clock_to_output(cell_netlist, levels, (600.0, 3000.0))
    offsets = range(round(centre) - SWEEP_PS, round(centre) + SWEEP_PS + 1)
    return settled, {offset: _clock_to_output(cell_netlist, levels, times(offset)) for offset in offsets}


def _search(cell_netlist, kind):
    description = cells.load("DFFHQNx1")
    setup = Setup(str(kit.model_card()), str(Path(cell_netlist).parent), thresholds(kit.read_header()), 25.0)
    timing_type, table = ("setup_rising", "rise_constraint") if kind == "setup" else ("hold_rising",
                                                                                      "fall_constraint")
    constraint = next(c for c in description.constraints if c.timing_type == timing_type)
    return setup_hold_point(setup, description, constraint, corners.parse("tt_0p70v_fresh"), table, 40.0, 40.0,
                            0.72).value


def _crossing(settled, sweep):
    """Least offset at which clock-to-QN is within 10 % of settled, by linear interpolation between steps."""
    target = 1.1 * settled
    offsets = sorted(sweep)
    for lower, upper in zip(offsets, offsets[1:]):
        low, high = sweep[lower], sweep[upper]
        if high is not None and high <= target and (low is None or low > target):
            if low is None:
                return float(upper)
            return lower + (low - target) / (low - high) * (upper - lower)
    return None


# SECOND SIMULATION
@pytest.mark.parametrize("kind", ["setup", "hold"])
def test_search_agrees_with_a_sweep_of_the_data_edge(tmp_path, kind):
    cell_netlist = str(netlist.write(cells.load("DFFHQNx1").cell, tmp_path / "netlist"))
    context = jobs.Context(str(kit.osdi_model()), str(tmp_path / "runs"), str(tmp_path / "cache"))
    (answer,), failures = jobs.run_all(context, [(_search, (cell_netlist, kind))], 1)
    assert not failures, failures
    (result,), failures = jobs.run_all(context, [(_sweep, (cell_netlist, kind, answer))], 1)
    assert not failures, failures
    settled, sweep = result
    crossing = _crossing(settled, sweep)
    assert crossing is not None, sweep
    assert abs(answer - crossing) <= AGREEMENT_PS, (answer, crossing, settled, sweep)


# CROSSING AGAINST A HAND CALCULATION
def test_crossing_interpolates_between_steps():
    sweep = {8: None, 9: 12.0, 10: 10.5, 11: 10.2}
    assert _crossing(10.0, sweep) == pytest.approx(9 + (12.0 - 11.0) / (12.0 - 10.5))
    assert _crossing(10.0, {8: None, 9: 10.9}) == 9.0
    assert _crossing(10.0, {8: 12.0, 9: 11.5}) is None
    assert np.isfinite(_crossing(10.0, {1: 11.2, 2: 10.8}))
