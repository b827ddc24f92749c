from pathlib import Path
from string import Template

import pytest

from figard import cells, jobs, kit, netlist, written
from figard.tables import table_value
from sweeps import TIMING_PS, boundary, ps, value

pytestmark = pytest.mark.spice

HOLD_DECK = Path(__file__).parent / "cases" / "flop_stopped_hold.sp"
TRIAL_DECK = Path(__file__).parent / "cases" / "flop_stopped_sweep.sp"
LIBRARY = Path(__file__).parents[1] / "lib" / "samples" / "tt_0p50v_both44" / "DFFHQNx1_ASAP7_75t_R.lib"
PENDING = Path(__file__).parents[1] / "signoff" / "pending"
PENDING_KEY = "review:stopped-clock"

CORNER = {"vdd": 0.5, "dvthn": 0.044, "dvthp": 0.044}  # tt_0p50v_both44
VDD = 0.5
MIDDLE = 0.25
RAMP = 1 / 0.8  # rail to rail over the 10 to 90 % slew
POINTS = ((30.0, 7.0), (20.0, 20.0))  # D and CLK slews in ps
HISTORY_NODES = ("N_M6_g", "N_M11_g",  # master and slave
                 "N_M3_s", "N_M5_s", "N_M8_d", "N_M14_d", "N_M16_d", "N_M20_d")  # floating stack nodes

# HOLD RUN
HOLD_EDGE_PS = 22.5  # 50 % of the storing edge in the hold deck
HELD_PS = 1e6

# A 50 ps step puts the history nodes within 0.7 mV of a 20 ps step in a third of the time. At 100 ps the run
# stops on a time step too small just after the storing edge.
HOLD_STEP_PS = 50.0

# TRIALS
FALL_PS = 50.0  # 50 % of the falling clock edge in the trial deck
LOW_PS = 440.0  # from the falling to the capturing 50 % crossing
CAPTURE_PS = FALL_PS + LOW_PS
REFERENCE_DATA_PS = 100.0  # 50 % of D in the reference, early in the low phase
REFERENCE_WINDOW_PS = 500.0  # capturing crossing to the end of the reference run
PUSHOUT = 0.10
LEVEL = 0.10 * VDD

# QN is judged at a strobe 1.5 times the reference clock-to-QN plus 1.5 times its transition plus 10 ps after the
# capturing crossing.
STROBE_DELAYS = 1.5
STROBE_PS = 10.0

# SEARCH
BELOW_PS, ABOVE_PS = 2.0, 8.0  # bracket about the table's value
FINE_PS = 0.1
BOUND_PS = 3.0  # the specification's bound on setup and hold


# WORKER SIDE
def _hold(cell_netlist):
    """Voltages of the history nodes after the clock has stood high on D = 1 for HELD_PS."""
    session = jobs.runner().session
    deck = Template(HOLD_DECK.read_text()).substitute(model=kit.model_card(), netlist=cell_netlist)
    if session.circuit != deck:
        session.load(deck)
    stop = HOLD_EDGE_PS + HELD_PS
    session.set_parameters(CORNER)
    session.command("destroy all")
    session.command(f"tran 1p {stop:.1f}p 0 {HOLD_STEP_PS:g}p")

    history = {node: value(session, f"held{number}", f"find v(xdut.{node}) at={stop:.1f}p")
               for number, node in enumerate(HISTORY_NODES)}
    output = value(session, "heldqn", f"find v(qn) at={stop:.1f}p")
    if abs(output) > LEVEL:
        raise AssertionError(f"the hold run does not store D = 1: QN at {output:.4f} V, {history}")
    return history


def _trial(cell_netlist, history, slews, offset, window=None):
    """Crossings and final QN of one trial; offset None is the reference, which also gives QN's transition."""
    session = jobs.runner().session
    initial = "\n+ ".join(f"v(xdut.{node})={volts:.9g}" for node, volts in history.items())
    deck = Template(TRIAL_DECK.read_text()).substitute(model=kit.model_card(), netlist=cell_netlist,
                                                       history=initial)
    if session.circuit != deck:
        session.load(deck)
    data_ramp, clock_ramp = (slew * RAMP for slew in slews)
    if offset is None:
        data_middle = REFERENCE_DATA_PS
        stop = CAPTURE_PS + REFERENCE_WINDOW_PS
    else:
        data_middle = CAPTURE_PS - offset
        stop = CAPTURE_PS + window
    session.set_parameters({**CORNER,
                            "tfall": (FALL_PS - clock_ramp / 2) * 1e-12,
                            "tcapture": (CAPTURE_PS - clock_ramp / 2) * 1e-12,
                            "tdata": (data_middle - data_ramp / 2) * 1e-12,
                            "cramp": clock_ramp * 1e-12, "dramp": data_ramp * 1e-12})
    session.command("destroy all")
    session.command(f"tran 1p {stop:.3f}p 0 2p")

    times = {"data": ps(value(session, "tdata", f"when v(d)={MIDDLE} fall=1")),
             "clock": ps(value(session, "tclock", f"when v(clk)={MIDDLE} rise=1"))}
    found = {"times": times, "end": value(session, "final", f"find v(qn) at={stop:.3f}p")}
    if value(session, "highest", f"max v(qn) from={CAPTURE_PS:g}p to={stop:.3f}p") > MIDDLE:
        times["output"] = ps(value(session, "toutput", f"when v(qn)={MIDDLE} rise=last"))
    if offset is None:
        found["transition"] = ps(value(session, "slew", f"trig v(qn) val={0.1 * VDD:g} rise=last "
                                                          f"targ v(qn) val={0.9 * VDD:g} rise=last"))
    found["figure"] = _figure(found)
    return found


def _figure(trial):
    """Clock-to-QN of a trial that captures D = 0, else None."""
    if "output" not in trial["times"] or trial["end"] < VDD - LEVEL:
        return None
    return trial["times"]["output"] - trial["times"]["clock"]


def _search(cell_netlist, slews, entry, needed):
    """Reference, limit and trials of a bisection of the offset from the table's entry; the trials stop after the
    two ends where these do not bracket the boundary."""
    (history,) = needed
    if history is None:
        raise AssertionError("the hold run failed")
    reference = _trial(cell_netlist, history, slews, None)
    settled = reference["figure"]
    if settled is None:
        raise AssertionError(f"the reference run does not capture D = 0: {reference}")
    window = STROBE_DELAYS * (settled + reference["transition"]) + STROBE_PS
    limit = (1 + PUSHOUT) * settled
    trials = {}

    def passes(offset):
        found = _trial(cell_netlist, history, slews, offset, window)
        shown = found["times"]["clock"] - found["times"]["data"]
        if abs(shown - offset) > TIMING_PS:
            raise AssertionError(f"offset {offset:g} ps measures {shown:.3f} ps: {found}")
        trials[offset] = found
        return found["figure"] is not None and found["figure"] <= limit

    low, high = round(entry - BELOW_PS, 3), round(entry + ABOVE_PS, 3)
    low_passes = passes(low)
    high_passes = passes(high)
    if low_passes or not high_passes:
        return reference, limit, trials
    while high - low > FINE_PS:
        middle = round((low + high) / 2, 3)
        if passes(middle):
            high = middle
        else:
            low = middle
    return reference, limit, trials


# SECOND SIMULATION
def _entries():
    """The written setup_rising fall_constraint at each point, interpolated as OpenSTA does."""
    description = cells.load("DFFHQNx1")
    number, constraint = next((k, c) for k, c in enumerate(description.constraints)
                              if c.timing_type == "setup_rising")
    table = written.read_constraint_tables(LIBRARY, description)[(number, "fall_constraint")]
    variables = kit.read_header(LIBRARY).template(constraint.template).variables
    entries = {}
    for data_slew, clock_slew in POINTS:
        slew = {"constrained_pin_transition": data_slew, "related_pin_transition": clock_slew}
        entries[(data_slew, clock_slew)] = table_value(table, tuple(slew[variable] for variable in variables))
    return entries


def _report(slews, reference, limit, trials):
    lines = [f"D {slews[0]:g} / CLK {slews[1]:g} ps: reference {reference['figure']}, transition "
             f"{reference['transition']}, limit {limit}"]
    for offset in sorted(trials):
        trial = trials[offset]
        lines.append(f"{offset:8.3f} ps: figure {trial['figure']}, end {trial['end']:.4f} V, {trial['times']}")
    return "\n".join(lines)


def _listed():
    return any(line.split()[0] == PENDING_KEY for line in PENDING.read_text().splitlines() if line.strip())


# Searched under the same and settled histories only, the sample's setup with D falling at tt_0p50v_both44 held
# 13.56 ps at 30 / 7 ps and 3.85 ps at 20 / 20 ps, where a flop whose clock has stood high on D = 1 for 1 us needs
# 17.90 ps and 7.61 ps.
def test_a_flop_after_a_stopped_clock_agrees_with_the_table(tmp_path):
    entries = _entries()
    listed = _listed()
    cell_netlist = str(netlist.write(cells.load("DFFHQNx1").cell, tmp_path / "netlist"))
    context = jobs.Context(str(kit.osdi_model()), str(tmp_path / "runs"), str(tmp_path / "cache"))
    tasks = [(_hold, (cell_netlist,))]
    tasks += [(_search, (cell_netlist, slews, entries[slews]), (0,)) for slews in POINTS]
    results, failures = jobs.run_all(context, tasks, 2)
    assert not failures, failures

    # answers
    figures, misses = [], 0
    for slews, (reference, limit, trials) in zip(POINTS, results[1:]):
        answer = boundary(trials, limit)
        report = _report(slews, reference, limit, trials)
        assert answer is not None, f"the table's value less {BELOW_PS:g} ps must fail and plus {ABOVE_PS:g} ps " \
                                   f"pass\n" + report
        misses += abs(answer - entries[slews]) > BOUND_PS
        figures.append(f"D {slews[0]:g} / CLK {slews[1]:g} ps needs {answer:.2f} ps against the table's "
                       f"{entries[slews]:.2f} ps (reference clock-to-QN {reference['figure']:.2f} ps)")
    summary = "; ".join(figures)

    # listed miss
    if listed:
        assert misses, f"every point lies within {BOUND_PS:g} ps of the table, so remove {PENDING_KEY} from " \
                       f"signoff/pending: {summary}"
        pytest.xfail(f"{PENDING_KEY} stands on signoff/pending: {summary}")
    assert not misses, summary
