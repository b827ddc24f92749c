import numpy as np
import pytest

from figard import cells, logic
from figard.cells import load_file
from figard.constraints import judge, judge_held, pulse_verdict, setup_hold_point, verdict
from figard.corners import parse
from figard.measure.delay import Setup
from figard.measure.sequential import enabling, gate_enabled, held, pulse_values, whole_pulse
from figard.search import Trial

PS = 1e-12
VDD = 0.5
TIME = np.linspace(0.0, 300 * PS, 3001)  # 0.1 ps grid
LATCH = "v(xdut.n_m6_g)"


def _gate():
    return cells.load("ICGx2")


def _constraint(pin, timing_type):
    return next(c for c in _gate().constraints if (c.pin, c.timing_type) == (pin, timing_type))


def _wave(points, time=TIME):
    times, values = zip(*points)
    return np.interp(time, np.array(times) * PS, values)


# DESCRIPTION

def test_the_statetable_is_a_latch_open_while_the_clock_is_low():
    gate = _gate().clock_gate
    assert gate.enable == "!CLK"
    for ena in (0, 1):
        for se in (0, 1):
            assert logic.evaluate(gate.data_in, {"ENA": ena, "SE": se}) == (ena or se)


def _copy(tmp_path, old, new, count=1):
    text = (cells.CELLS_DIR / "ICGx2.toml").read_text()
    assert text.count(old) >= count, old
    path = tmp_path / "ICGx2.toml"
    path.write_text(text.replace(old, new, count))
    return path


def test_the_unchanged_copy_loads(tmp_path):
    assert load_file(_copy(tmp_path, "ICGx2", "ICGx2")).clock_gate == _gate().clock_gate


# the enable does not matter with the test pin high, so a search under that side state cannot converge
def test_a_side_state_in_which_the_pin_does_not_matter_is_refused(tmp_path):
    with pytest.raises(ValueError, match="ENA does not change the next state under its side state \\(SE = 1\\)"):
        load_file(_copy(tmp_path, "side = { SE = 0 }", "side = { SE = 1 }"))


def test_a_test_pin_side_state_with_the_enable_high_is_refused(tmp_path):
    with pytest.raises(ValueError, match="SE does not change the next state under its side state \\(ENA = 1\\)"):
        load_file(_copy(tmp_path, "side = { ENA = 0 }", "side = { ENA = 1 }"))


def test_a_pulse_width_whose_data_pin_does_not_matter_is_refused(tmp_path):
    text = (cells.CELLS_DIR / "ICGx2.toml").read_text()
    start = text.index('timing_type = "min_pulse_width"')
    path = tmp_path / "ICGx2.toml"
    path.write_text(text[:start] + text[start:].replace("side = { SE = 0 }", "side = { SE = 1 }", 1))
    with pytest.raises(ValueError, match="min_pulse_width of CLK: ENA does not change"):
        load_file(path)


@pytest.mark.parametrize("old, new, message", [
    ('"H - - : - : N"', '"H - - : - : N", "H L L : - : L"', "2 statetable rows match the inputs H L L"),
    ('"L L L : - : L", ', "", "0 statetable rows match the inputs L L L"),
    ('"L H L : - : H"', '"L X L : - : H"', "is not inputs : current : next"),
    ('"L H L : - : H"', '"L H L : L : H"', "depends on the current state"),
    ('"L H L : - : H"', '"L H L : H"', "is not inputs : current : next"),
    ('"H - - : - : N"', '"H - - : - : L"', "not a latch that opens on one level of CLK"),
    ('statetable_inputs = "CLK ENA SE"', 'statetable_inputs = "CLK ENA"', "must name CLK, ENA, SE once"),
    ('integrated_cell = "latch_posedge_precontrol"', 'integrated_cell = "latch_negedge_precontrol"',
     "holds its state with CLK at 1, which is not a latch_negedge_precontrol cell"),
    ('integrated_cell = "latch_posedge_precontrol"', 'integrated_cell = "latch_posedge"', "has no test_pin"),
    ('integrated_cell = "latch_posedge_precontrol"', 'integrated_cell = "flop_posedge"', "is not one of"),
    ('out_pin = "GCLK"', 'out_pin = "SE"', "out_pin SE is not a declared output pin"),
    ('state_function = "CLK & IQ"', 'function = "CLK & IQ"', "the out_pin of a [clock_gate] needs a state_function"),
    ('state_function = "CLK & IQ"', 'state_function = "CLK & IQ"\nfunction = "IQ"', "not both"),
    ('state_function = "CLK & IQ"', 'state_function = "CLK & IQX"', "names IQX, which is not declared"),
])
def test_a_garbled_clock_gate_group_is_refused(tmp_path, old, new, message):
    with pytest.raises(ValueError, match=message.replace("[", "\\[").replace("]", "\\]").replace("(", "\\(")
                       .replace(")", "\\)")):
        load_file(_copy(tmp_path, old, new))


def test_a_combinational_arc_with_the_gate_disabled_is_refused(tmp_path):
    with pytest.raises(ValueError, match="needs a side that enables it"):
        load_file(_copy(tmp_path, "side = { ENA = 1, SE = 0 }", "side = { ENA = 0, SE = 0 }"))


def test_setup_and_hold_sit_on_the_closing_edge(tmp_path):
    with pytest.raises(ValueError, match="not on the closing edge"):
        load_file(_copy(tmp_path, 'timing_type = "setup_rising"', 'timing_type = "setup_falling"'))


# CRITERIA
# Setup with the pin rising and hold with it falling leave the gate enabled and are judged on a whole GCLK pulse
# within the pushout; setup with the pin falling and hold with it rising leave it disabled and are judged on GCLK
# held low through the window.

@pytest.mark.parametrize("pin", ["ENA", "SE"])
@pytest.mark.parametrize("timing_type, table, enabled", [
    ("setup_rising", "rise_constraint", True),
    ("setup_rising", "fall_constraint", False),
    ("hold_rising", "rise_constraint", False),
    ("hold_rising", "fall_constraint", True),
])
def test_each_of_the_four_cases_has_its_own_judge(pin, timing_type, table, enabled):
    constraint = _constraint(pin, timing_type)
    assert gate_enabled(_gate(), constraint, table) is enabled
    judged = verdict(_gate(), constraint, table)
    pushed = {"captured": True, "delay": 44.01, "transition": 9.0}
    quiet = {"captured": True, "delay": None, "transition": None}
    if enabled:
        assert judged is judge
        assert judged(pushed, 44.0) == Trial(False, pytest.approx(0.01))
        assert judged({**pushed, "delay": 44.0}, 44.0).passed is True
    else:
        assert judged(quiet, 44.0) == Trial(True, None)
        assert judged({**quiet, "captured": False}, 44.0) == Trial(False, None)
        with pytest.raises(Exception, match="garbled"):
            judged(pushed, 44.0)


def test_the_enabling_level_of_each_pin():
    assert enabling(_gate(), "ENA", {"SE": 0}) == 1
    assert enabling(_gate(), "SE", {"ENA": 0}) == 1


def test_pulse_values_and_judges():
    pulse = _constraint("CLK", "min_pulse_width")
    assert pulse_values(_gate(), pulse, "rise_constraint") == (1,)
    assert pulse_values(_gate(), pulse, "fall_constraint") == (0, 1)
    assert pulse_verdict(_gate(), pulse, "rise_constraint", 1) is judge
    assert pulse_verdict(_gate(), pulse, "fall_constraint", 1) is judge
    assert pulse_verdict(_gate(), pulse, "fall_constraint", 0)({"captured": True, "delay": None,
                                                                  "transition": None}, 1.0) == Trial(True, None)


def test_a_flop_pulse_keeps_both_values():
    flop = cells.load("DFFHQNx1")
    pulse = next(c for c in flop.constraints if c.timing_type == "min_pulse_width")
    assert pulse_values(flop, pulse, "rise_constraint") == (0, 1)


# WHOLE GCLK PULSE
# Made-up thresholds, input 40 % and output 60 %. CLK rises over 50-70 ps and crosses 40 % at 58 ps; GCLK rises
# over 80-105 ps and crosses 60 % at 95 ps, so CLK-to-GCLK is 37 ps and its 10-90 % transition 20 ps.

THRESHOLDS = (("input", 0.4), ("output", 0.6), ("slew_lower", 0.1), ("slew_upper", 0.9))
START = (("v(gclk)", 0), (LATCH, 1))
FINAL = (("v(gclk)", 1), (LATCH, 1))


def _enabled(dip=VDD, top=VDD, clock_fall=None, latch=VDD):
    clock = [(0, 0), (50, 0), (70, VDD), (300, VDD)]
    if clock_fall is not None:
        clock = [(0, 0), (50, 0), (70, VDD), (clock_fall, VDD), (clock_fall + 20, 0), (300, 0)]
    return {
        "time": TIME,
        "v(clk)": _wave(clock),
        "v(gclk)": _wave([(0, 0), (80, 0), (105, top), (120, top), (130, dip), (140, top), (300, top)]),
        LATCH: _wave([(0, VDD), (150, VDD), (160, latch), (300, latch)]),
    }


def _whole(vectors, final=FINAL, strobe_ps=200.0):
    return whole_pulse(vectors, VDD, "clk", "gclk", START, (0.0, 40 * PS), True, 39 * PS, True, final,
                       strobe_ps * PS, THRESHOLDS)


def test_a_whole_pulse():
    values = _whole(_enabled())
    assert values["captured"] is True
    assert values["delay"] == pytest.approx(37.0, abs=1e-6)
    assert values["transition"] == pytest.approx(20.0, abs=1e-6)


# a GCLK dip that recovers before the strobe fails once it passes 10 % of the supply
@pytest.mark.parametrize("dip, kept", [(0.905, True), (0.895, False), (0.3, False)])
def test_a_dip_just_inside_and_just_past_the_limit(dip, kept):
    assert _whole(_enabled(dip=dip * VDD))["captured"] is kept


@pytest.mark.parametrize("top, whole", [(0.905, True), (0.895, False)])
def test_a_pulse_that_stops_short_of_its_rail(top, whole):
    assert _whole(_enabled(top=top * VDD))["captured"] is whole


# After CLK falls GCLK may fall with it: the pulse only has to stay up until the clock turns back.
def test_the_pulse_may_end_when_the_clock_falls():
    vectors = _enabled(clock_fall=110)
    vectors["v(gclk)"] = _wave([(0, 0), (80, 0), (105, VDD), (125, VDD), (150, 0), (300, 0)])
    final = (("v(gclk)", 0), (LATCH, 1))
    assert _whole(vectors, final=final)["captured"] is True
    vectors["v(gclk)"] = _wave([(0, 0), (80, 0), (105, VDD), (108, 0.85 * VDD), (125, VDD), (150, 0), (300, 0)])
    assert _whole(vectors, final=final)["captured"] is False


def test_a_latch_node_that_flips_fails():
    assert _whole(_enabled(latch=0.0))["captured"] is False


def test_no_gclk_edge_gives_no_delay():
    vectors = _enabled()
    vectors["v(gclk)"] = _wave([(0, 0), (300, 0)])
    assert _whole(vectors, final=(("v(gclk)", 1), (LATCH, 1))) == {"captured": False, "delay": None,
                                                                      "transition": None}


@pytest.mark.parametrize("name", ["v(gclk)", "v(clk)", LATCH, "time"])
def test_a_missing_vector_fails(name):
    vectors = _enabled()
    del vectors[name]
    with pytest.raises(KeyError):
        _whole(vectors)


# GCLK HELD LOW
# A disabled trial: GCLK must stay within 10 % of the supply of ground from 10 ps to the strobe, so a glitch that
# recovers within the window fails.

def _disabled(glitch=0.0):
    return {
        "time": TIME,
        "v(clk)": _wave([(0, 0), (50, 0), (70, VDD), (300, VDD)]),
        "v(gclk)": _wave([(0, 0), (80, 0), (95, glitch), (110, 0), (300, 0)]),
        LATCH: _wave([(0, 0), (300, 0)]),
    }


@pytest.mark.parametrize("glitch, kept", [(0.0, True), (0.095, True), (0.105, False), (0.6, False)])
def test_a_gclk_glitch_that_recovers_fails(glitch, kept):
    values = held(_disabled(glitch * VDD), VDD, "gclk", (("v(gclk)", 0), (LATCH, 0)), (0.0, 40 * PS), 10 * PS,
                  200 * PS, (("v(gclk)", 0), (LATCH, 0)))
    assert values["captured"] is kept


# SEARCH
# A model of the gate in place of the simulator: each case passes from 12 ps on, and the enabled cases push out
# from their settled 30 ps below 15 ps. The search must close on 12 ps in every case.

BOUNDARY_PS = 12.0


class _Run:
    def __init__(self, offset, reference):
        self.offset, self.reference = offset, reference


@pytest.mark.parametrize("pin", ["ENA", "SE"])
@pytest.mark.parametrize("timing_type, table", [
    ("setup_rising", "rise_constraint"), ("setup_rising", "fall_constraint"),
    ("hold_rising", "rise_constraint"), ("hold_rising", "fall_constraint"),
])
def test_the_search_closes_on_each_case(monkeypatch, pin, timing_type, table):
    from figard import constraints, jobs

    description = _gate()
    constraint = _constraint(pin, timing_type)
    enabled = gate_enabled(description, constraint, table)

    def execute(run):
        if run.offset is None:
            return {"captured": True, "delay": 30.0, "transition": 10.0}
        passing = run.offset >= BOUNDARY_PS
        if not enabled:
            return {"captured": passing, "delay": None, "transition": None}
        delay = 30.0 + max(0.0, 15.0 - run.offset) * 1.5
        return {"captured": passing or run.offset > 10.0, "delay": delay, "transition": 10.0}

    monkeypatch.setattr(jobs, "runner", lambda: type("R", (), {"execute": staticmethod(execute)})())
    monkeypatch.setattr(constraints, "constraint_run",
                        lambda *args, **kwargs: _Run(args[7], kwargs.get("reference")))
    setup = Setup("model", "netlists", {}, 25.0)
    point = setup_hold_point(setup, description, constraint, parse("tt_0p70v_fresh"), table, 20.0, 20.0, 1.44)
    expected = BOUNDARY_PS if not enabled else 15.0 - 3.0 / 1.5
    assert point.value == pytest.approx(expected, abs=0.2)
    assert point.value >= expected - 1e-9


# INITIALISING CYCLE
# With SE high the gate stores a low state only with ENA and SE both low while CLK is low, so SE moves with ENA.

def _held_stimulus(state, side):
    from figard.measure.sequential import Stimulus
    return Stimulus(clock="CLK", data="ENA", clock_start=1, clock_edges=(), data_start=1, data_edges=(), state=state,
                    side=side)


def test_a_prelude_moves_a_side_input_only_where_it_must():
    from figard.corners import parse
    from figard.measure.sequential import _side_lines, with_prelude

    corner = parse("tt_0p70v_fresh")
    longer, _ = with_prelude(_gate(), _held_stimulus(0, {"SE": 1}), corner)
    (move,) = longer.side_moves
    assert (move[0], move[1], longer.data_start) == ("SE", 0, 0)
    assert move[2] == longer.data_edges[0].start
    assert _side_lines(longer) == f"vside_se SE 0 pwl(0 0 {move[2]:.3f}p 0 {move[2] + 5:.3f}p {{vdd}})"

    longer, _ = with_prelude(_gate(), _held_stimulus(1, {"SE": 1}), corner)
    assert longer.side_moves == ()
    assert _side_lines(longer) == "vside_se SE 0 {vdd}"


def test_a_state_that_no_levels_store_fails():
    from figard.corners import parse
    from figard.measure.sequential import with_prelude

    with pytest.raises(ValueError, match="no levels of the inputs store state 2"):
        with_prelude(_gate(), _held_stimulus(2, {"SE": 1}), parse("tt_0p70v_fresh"))


@pytest.mark.parametrize("nodes, message", [
    ('["N_M8_s", "N_M9_s"]', "must list floating nodes once each"),
    ('["N_M8_s", "N_M8_s"]', "must list floating nodes once each"),
    ('"N_M8_s"', "must list floating nodes once each"),
])
def test_leakage_nodes_must_be_floating_nodes(tmp_path, nodes, message):
    with pytest.raises(ValueError, match=message):
        load_file(_copy(tmp_path, 'leakage_from_operating_point = ["N_M8_s", "N_M11_s"]',
                        f"leakage_from_operating_point = {nodes}"))
