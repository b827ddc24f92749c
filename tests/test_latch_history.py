from pathlib import Path
from string import Template

import pytest

from figard import cells, corners, jobs, kit, netlist
from figard.characterise import thresholds
from figard.constraints import worst_setup_hold_point
from figard.measure.delay import Setup
from figard.measure.sequential import histories
from sweeps import boundary, ps, sweep, value

pytestmark = pytest.mark.spice

DECK = Path(__file__).parent / "cases" / "latch_open_sweep.sp"
CORNER = "tt_0p50v_both44"
VDD = 0.5
MIDDLE = 0.25
DATA_SLEW_PS, CLOCK_SLEW_PS = 160.0, 320.0  # the point the release tables missed by 6.0 ps
DATA_RAMP_PS, CLOCK_RAMP_PS = 200.0, 400.0  # rail to rail, 10 to 90 % of each slew
LOAD_FF = 0.72  # written in the deck
CLOCK_MIDDLE_PS = 1200.0  # 50 % of the closing edge
REFERENCE_DATA_PS = 400.0  # data crossing of the reference, whose closing edge is parked past the end
PARKED_PS = 1e6
PUSHOUT = 0.10
LEVEL = 0.10 * VDD
LATCH_NODE = "n_m7_g"  # IQN, at the supply once D = 0 is stored

# Q is judged, and the latch node read, at a strobe 1.5 times the settled D-to-Q plus 1.5 times its transition
# plus 10 ps after the later of the two crossings.
STROBE_DELAYS = 1.5
STROBE_PS = 10.0

# The search closes its bracket within 0.2 ps above its own boundary and the sweep resolves its boundary to 0.1 ps.
AGREEMENT_PS = 0.5


# WORKER SIDE
def _trial(cell_netlist, offset, window=None):
    """D-to-Q delay, final level of Q and the latch node at the strobe of one trial; offset None is the reference,
    whose D-to-Q also gives the transition."""
    session = jobs.runner().session
    deck = Template(DECK.read_text()).substitute(model=kit.model_card(), netlist=cell_netlist)
    if session.circuit != deck:
        session.load(deck)
    data_middle = REFERENCE_DATA_PS if offset is None else CLOCK_MIDDLE_PS - offset
    close_middle = PARKED_PS if offset is None else CLOCK_MIDDLE_PS
    stop = max(data_middle, CLOCK_MIDDLE_PS) + 600.0
    session.set_parameters({"vdd": VDD, "dvthn": 0.044, "dvthp": 0.044,
                            "tdata": (data_middle - DATA_RAMP_PS / 2) * 1e-12,
                            "tclose": (close_middle - CLOCK_RAMP_PS / 2) * 1e-12,
                            "dramp": DATA_RAMP_PS * 1e-12, "cramp": CLOCK_RAMP_PS * 1e-12})
    session.command("destroy all")
    session.command(f"tran 1p {stop:g}p 0 2p")

    times = {"data": ps(value(session, "tdata", f"when v(d)={MIDDLE} fall=1"))}
    if offset is not None:
        times["clock"] = ps(value(session, "tclock", f"when v(clk)={MIDDLE} fall=1"))
    found = {"times": times, "end": value(session, "final", f"find v(q) at={stop - 5:g}p")}
    if value(session, "lowest", f"min v(q) from={data_middle:g}p to={stop - 5:g}p") < MIDDLE:
        times["output"] = ps(value(session, "toutput", f"when v(q)={MIDDLE} fall=last"))
    if offset is None:
        found["transition"] = ps(value(session, "slew", f"trig v(q) val={0.9 * VDD:g} fall=last "
                                                          f"targ v(q) val={0.1 * VDD:g} fall=last"))
    if window is not None:
        strobe = max(times["data"], times["clock"]) + window
        found["latch"] = value(session, "latch", f"find v(xdut.{LATCH_NODE}) at={strobe:g}p")
        found["q at strobe"] = value(session, "qstrobe", f"find v(q) at={strobe:g}p")
    return found


def _figure(trial):
    """D-to-Q of a trial that stores D = 0, else None."""
    if "output" not in trial["times"] or abs(trial["end"]) > LEVEL:
        return None
    if "latch" in trial and (abs(trial["latch"] - VDD) > LEVEL or abs(trial["q at strobe"]) > LEVEL):
        return None
    return trial["times"]["output"] - trial["times"]["data"]


def _sweep(cell_netlist, centre):
    reference = _trial(cell_netlist, None)
    settled = _figure(reference)
    if settled is None:
        raise AssertionError(f"the reference run does not store D = 0: {reference}")
    window = STROBE_DELAYS * (settled + reference["transition"]) + STROBE_PS
    limit = (1 + PUSHOUT) * settled

    def trial(offset):
        found = _trial(cell_netlist, offset, window)
        found["figure"] = _figure(found)
        return found

    def measured(found):
        return found["times"]["clock"] - found["times"]["data"]

    return settled, limit, sweep(trial, centre, limit, measured)


# SECOND SIMULATION
def _table_entry(cell_netlist):
    """The entry the characterisation writes at this point: the larger setup over the latch's histories."""
    description = cells.load("DHLx1")
    setup = Setup(str(kit.model_card()), str(Path(cell_netlist).parent), thresholds(kit.read_header()), 25.0)
    constraint = next(c for c in description.constraints if c.timing_type == "setup_falling")
    point, _, _ = worst_setup_hold_point(setup, description, constraint, corners.parse(CORNER), "fall_constraint",
                                      DATA_SLEW_PS, CLOCK_SLEW_PS, LOAD_FF,
                                      histories(description, constraint, "fall_constraint"))
    return point.value


def _report(settled, limit, trials):
    lines = [f"settled {settled}, limit {limit}"]
    for offset in sorted(trials):
        trial = trials[offset]
        lines.append(f"{offset:8.3f} ps: figure {trial['figure']}, end {trial['end']:.4f} V, {trial['times']}")
    return "\n".join(lines)


# At tt_0p50v_both44 and 160 / 320 ps the released table held 141.66 ps, searched after a closed phase that the
# operating point chose, while a latch held open on the old value needs about 147.7 ps.
def test_a_latch_held_open_on_the_old_value_agrees_with_the_table(tmp_path):
    cell_netlist = str(netlist.write(cells.load("DHLx1").cell, tmp_path / "netlist"))
    context = jobs.Context(str(kit.osdi_model()), str(tmp_path / "runs"), str(tmp_path / "cache"))
    (entry,), failures = jobs.run_all(context, [(_table_entry, (cell_netlist,))], 1)
    assert not failures, failures
    (result,), failures = jobs.run_all(context, [(_sweep, (cell_netlist, entry))], 1)
    assert not failures, failures
    settled, limit, trials = result
    edge = boundary(trials, limit)
    assert edge is not None, _report(*result)
    assert abs(entry - edge) <= AGREEMENT_PS, f"table {entry}, second simulation {edge}\n" + _report(*result)
    assert entry > 141.66 + 3.0
