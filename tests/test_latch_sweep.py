from dataclasses import dataclass, replace
from pathlib import Path
from string import Template

import pytest

from figard import cells, corners, jobs, kit, netlist
from figard.characterise import thresholds
from figard.constraints import setup_hold_point
from figard.measure.delay import Setup
from sweeps import boundary, measure, ps, sweep, value

pytestmark = pytest.mark.spice

CASES = Path(__file__).parent / "cases"
VDD = 0.7
MIDDLE = 0.35
SLEW_PS = 40.0
LOAD_FF = 0.72  # written in both decks
RAMP_PS = 50.0  # 40 ps between 10 and 90 %, rail to rail
CLOCK_MIDDLE_PS = 1025.0  # 50 % of the judged clock edge, a ramp from 1000 ps
REFERENCE_DATA_PS = 725.0  # data crossing of a flop's reference, long before the edge
QUIET_PS = 900.0  # after the initialising cycle, before any judged ramp
STOP_PS = 1400.0
PUSHOUT = 0.10
LEVEL = 0.10 * VDD

# The search closes its bracket within 0.2 ps above its own boundary, the sweep resolves its boundary to 0.1 ps,
# and the two start from different histories (an initialising cycle here, a history run and .ic there).
AGREEMENT_PS = 0.5


@dataclass(frozen=True)
class Check:
    cell: str
    timing_type: str
    table: str
    deck: str
    output: str
    latch: bool
    nodes: tuple = ()  # (storage node, level) once the new value is stored, judged at the strobe of a setup

    @property
    def hold(self):
        return self.timing_type.startswith("hold")

    @property
    def data_rising(self):
        return self.table == "rise_constraint"

    @property
    def output_rising(self):
        """Direction of the output's move for a setup, of its glitch for a hold."""
        return self.data_rising == (self.output == "Q")


# The latch's setup is checked with D falling and its hold with D rising, so that D moves both ways. Its setup with
# D rising lies near -3 ps at this point, where a halved answer would move by less than 2 ps.
CHECKS = {
    "latch setup": Check("DHLx1", "setup_falling", "fall_constraint", "latch_sweep.sp", "Q", True,
                         (("N_M7_g", VDD),)),
    "latch hold": Check("DHLx1", "hold_falling", "rise_constraint", "latch_sweep.sp", "Q", True),
    "negedge setup": Check("DFFLQNx2", "setup_falling", "fall_constraint", "negedge_sweep.sp", "QN", False,
                           (("N_M6_g", VDD), ("N_M11_g", 0.0))),
}

# A setup counts as stored only where the storage nodes sit within 10 % of the supply of their new rails at a
# strobe 1.5 times the settled delay plus 1.5 times its transition plus 10 ps after the later of the two
# crossings. On DHLx1 the output is right from 15.9 ps on at this point, while its latch node is still at 0.44 V.
STROBE_DELAYS = 1.5
STROBE_PS = 10.0


# WORKER SIDE
def _trial(check, cell_netlist, offset, window=None):
    """Key times in ps and output levels in V of one trial; offset None gives the reference run, and a window
    reads the storage nodes that long after the later crossing.

    The latch's reference leaves it open, the flop's has the data long settled.
    """
    session = jobs.runner().session
    deck = Template((CASES / check.deck).read_text()).substitute(model=kit.model_card(), netlist=cell_netlist)
    if session.circuit != deck:
        session.load(deck)

    # stimulus
    first = 0 if check.data_rising else 1
    if offset is None:
        data_middle = CLOCK_MIDDLE_PS if check.latch else REFERENCE_DATA_PS
    else:
        data_middle = CLOCK_MIDDLE_PS + offset if check.hold else CLOCK_MIDDLE_PS - offset
    parameters = {"vdd": VDD, "dvthn": 0.0, "dvthp": 0.0, "first": first, "second": 1 - first,
                  "tdata": (data_middle - RAMP_PS / 2) * 1e-12}
    closing = offset is not None or not check.latch
    if check.latch:
        # a reference parks the closing edge after the end of the run
        parameters["tclose"] = (CLOCK_MIDDLE_PS - RAMP_PS / 2 if closing else 3 * STOP_PS) * 1e-12
    session.set_parameters(parameters)
    session.command("destroy all")
    session.command(f"tran 1p {STOP_PS:g}p 0 2p")

    # measurements
    out = check.output.lower()
    data_edge = "rise" if check.data_rising else "fall"
    extreme = "max" if check.output_rising else "min"
    times = {"data": ps(value(session, "tdata", f"when v(d)={MIDDLE} {data_edge}=1"))}
    if closing:
        judged = 1 if check.latch else 2
        times["clock"] = ps(value(session, "tclock", f"when v(clk)={MIDDLE} fall={judged}"))
    # The window opens before the closing ramp, because at a negative hold D moves before CLK crosses.
    level, when = measure(session, "extreme", f"{extreme} v({out}) from={QUIET_PS:g}p to={STOP_PS:g}p")
    times["extreme at"] = ps(when)
    end = value(session, "final", f"find v({out}) at={STOP_PS - 10:g}p")
    crossed = level > MIDDLE if check.output_rising else level < MIDDLE
    edge = "rise" if check.output_rising else "fall"
    if crossed:
        times["output"] = ps(value(session, "toutput", f"when v({out})={MIDDLE} {edge}=last"))
    trial = {"times": times, "extreme": level, "end": end}
    if offset is None and crossed:
        low, high = (0.1 * VDD, 0.9 * VDD) if check.output_rising else (0.9 * VDD, 0.1 * VDD)
        trial["transition"] = ps(value(session, "slew", f"trig v({out}) val={low:g} {edge}=last "
                                                          f"targ v({out}) val={high:g} {edge}=last"))
    if window is not None:
        strobe = max(times["data"], times.get("clock", times["data"])) + window
        trial["strobe"] = strobe
        trial["nodes"] = {node: value(session, f"node{k}", f"find v(xdut.{node.lower()}) at={strobe:g}p")
                          for k, (node, _) in enumerate(check.nodes)}
    return trial


def _figure(check, trial):
    """Pushout figure of a setup or glitch of a hold, None where the output ends at the wrong level."""
    held = 0.0 if check.output_rising else VDD
    if check.hold:
        if abs(trial["end"] - held) > LEVEL:
            return None
        return abs(trial["extreme"] - held)
    new = VDD if check.output_rising else 0.0
    if abs(trial["end"] - new) > LEVEL:
        return None
    if any(abs(trial["nodes"][node] - level) > LEVEL for node, level in check.nodes):
        return None
    times = trial["times"]
    return times["output"] - (times["data"] if check.latch else times["clock"])


def _limit(check, settled):
    return LEVEL if check.hold else (1 + PUSHOUT) * settled


def _sweep(check, cell_netlist, centre):
    """Trials in 1 ps steps around the centre, then in 0.1 ps steps across the step where the verdict changes.

    Near the boundary a setup's pushout bends sharply, and a lost capture leaves no figure to interpolate from.
    """
    settled = window = None
    if not check.hold:
        reference = _trial(check, cell_netlist, None)
        reference["nodes"] = {}
        settled = _figure(replace(check, nodes=()), reference)
        if settled is None:
            raise AssertionError(f"the reference run ends at the wrong level: {reference}")
        window = STROBE_DELAYS * (settled + reference["transition"]) + STROBE_PS
    limit = _limit(check, settled)

    def trial(offset):
        found = _trial(check, cell_netlist, offset, window)
        found["figure"] = _figure(check, found)
        return found

    def measured(found):
        times = found["times"]
        return times["data"] - times["clock"] if check.hold else times["clock"] - times["data"]

    trials = sweep(trial, centre, limit, measured)
    return settled, limit, trials


# SECOND SIMULATION
def _search(cell_netlist, check):
    description = cells.load(check.cell)
    setup = Setup(str(kit.model_card()), str(Path(cell_netlist).parent), thresholds(kit.read_header()), 25.0)
    constraint = next(c for c in description.constraints if c.timing_type == check.timing_type)
    return setup_hold_point(setup, description, constraint, corners.parse("tt_0p70v_fresh"), check.table, SLEW_PS,
                            SLEW_PS, LOAD_FF).value


def _report(settled, limit, trials):
    lines = [f"settled {settled}, limit {limit}"]
    for offset in sorted(trials):
        trial = trials[offset]
        times = ", ".join(f"{name} {value:.2f}" for name, value in trial["times"].items() if value is not None)
        lines.append(f"{offset:8.3f} ps: figure {trial['figure']}, extreme {trial['extreme']:.4f} V, "
                     f"end {trial['end']:.4f} V, {times}")
    return "\n".join(lines)


@pytest.mark.parametrize("name", sorted(CHECKS))
def test_search_agrees_with_a_sweep(tmp_path, name):
    check = CHECKS[name]
    cell_netlist = str(netlist.write(cells.load(check.cell).cell, tmp_path / "netlist"))
    context = jobs.Context(str(kit.osdi_model()), str(tmp_path / "runs"), str(tmp_path / "cache"))
    (answer,), failures = jobs.run_all(context, [(_search, (cell_netlist, check))], 1)
    assert not failures, failures
    (result,), failures = jobs.run_all(context, [(_sweep, (check, cell_netlist, answer))], 1)
    assert not failures, failures
    settled, limit, trials = result
    edge = boundary(trials, limit)
    assert edge is not None, _report(*result)
    assert abs(answer - edge) <= AGREEMENT_PS, f"search {answer}, sweep {edge}\n" + _report(*result)
