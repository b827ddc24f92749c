import itertools
import re
from dataclasses import replace

import pytest

from figard import cells, corners, kit, logic
from figard.characterise import constraint_grid, grid

ARC_TIMING_TYPES = ("combinational", "rising_edge", "falling_edge")
CONSTRAINT_PREFIXES = ("setup_", "hold_", "recovery_", "removal_")

# Kit timing groups this release does not describe: (cell, pin, timing_type).
NOT_BUILT = set()


def _text(value):
    return str(getattr(value, "value", value))


def _same_function(a, b):
    names = sorted(set(re.findall(r"[A-Za-z_][A-Za-z0-9_]*", a + " " + b)))
    for levels in itertools.product((0, 1), repeat=len(names)):
        values = dict(zip(names, levels))
        if logic.evaluate(a, values) != logic.evaluate(b, values):
            return False
    return True


def _kit_timing_groups(cell):
    """(pin, related_pin, timing_type, timing_sense) of every timing group of the shipped cell."""
    groups = []
    for pin in cell.get_groups("pin"):
        for timing in pin.get_groups("timing"):
            groups.append((pin.args[0], _text(timing["related_pin"]),
                           _text(timing.get("timing_type", "combinational")),
                           _text(timing.get("timing_sense", ""))))
    return groups


def test_sample_cells_have_descriptions():
    assert set(corners.SAMPLE_CELLS) <= set(cells.available())


@pytest.mark.parametrize("short", cells.available())
def test_description_matches_the_kit(short):
    d = cells.load(short)
    assert d.short_name == short
    assert d.ports == kit.subckt_ports(d.cell)
    shipped = kit.shipped_cell(d.cell)

    kit_pins = {pin.args[0]: pin for pin in shipped.get_groups("pin")}
    internal = {name for name, pin in kit_pins.items() if _text(pin["direction"]) == "internal"}
    assert {p.name: p.direction for p in d.pin} == {name: _text(p["direction"]) for name, p in kit_pins.items()
                                                   if name not in internal}
    for pin in d.pin:
        kit_pin = kit_pins[pin.name]
        assert pin.clock == (_text(kit_pin.get("clock", "false")) == "true"), pin.name
        for ours, theirs in ((pin.function, kit_pin.get("function")), (pin.state_function,
                                                                       kit_pin.get("state_function"))):
            assert (ours is None) == (theirs is None), pin.name
            if ours is not None:
                assert _same_function(ours, _text(theirs)), pin.name
                assert re.sub(r"\s", "", ours) == re.sub(r"\s", "", _text(theirs)), pin.name

    gate = d.clock_gate
    assert (gate is not None) == (shipped.get("clock_gating_integrated_cell") is not None)
    if gate is not None:
        assert gate.integrated_cell == _text(shipped["clock_gating_integrated_cell"])
        for attribute in ("clock_pin", "enable_pin", "test_pin", "out_pin"):
            flagged = [name for name, pin in kit_pins.items()
                       if _text(pin.get(f"clock_gate_{attribute}", "")) == "true"]
            assert flagged == [getattr(gate, attribute)], attribute
        (table,) = shipped.get_groups("statetable")
        assert tuple(_text(table.args[0]).strip('"').split()) == gate.statetable_inputs
        assert _text(table.args[1]).strip('"') == gate.variables[0]
        assert internal == {gate.variables[0]}
        rows = [" ".join(row.split()) for row in _text(table["table"]).strip('"').replace("\\", "").split(",")]
        assert tuple(rows) == gate.statetable
    else:
        assert not internal

    kit_ff = shipped.get_groups("ff")
    assert (d.ff is not None) == bool(kit_ff)
    if d.ff is not None:
        (kit_ff,) = kit_ff
        assert d.ff.variables == tuple(kit_ff.args)
        assert _same_function(d.ff.clocked_on, _text(kit_ff["clocked_on"]))
        assert _same_function(d.ff.next_state, _text(kit_ff["next_state"]))
    kit_latch = shipped.get_groups("latch")
    assert (d.latch is not None) == bool(kit_latch)
    if d.latch is not None:
        (kit_latch,) = kit_latch
        assert d.latch.variables == tuple(kit_latch.args)
        assert _same_function(d.latch.enable, _text(kit_latch["enable"]))
        assert _same_function(d.latch.data_in, _text(kit_latch["data_in"]))


def _is_constraint(timing_type):
    return timing_type.startswith(CONSTRAINT_PREFIXES) or timing_type == "min_pulse_width"


@pytest.mark.parametrize("short", cells.available())
def test_no_kit_timing_group_is_dropped(short):
    d = cells.load(short)
    arcs = {(a.pin, a.related_pin, a.timing_type, a.timing_sense) for a in d.arc}
    constraints = {(c.pin, c.related_pin, c.timing_type) for c in d.constraint}
    kit_groups = _kit_timing_groups(kit.shipped_cell(d.cell))
    for pin, related_pin, timing_type, timing_sense in kit_groups:
        if timing_type in ARC_TIMING_TYPES:
            described = (pin, related_pin, timing_type, timing_sense) in arcs
        elif timing_type in ("combinational_rise", "combinational_fall"):
            # the kit splits one edge of an arc by when; our combinational arc, which carries no when, writes both
            described = (pin, related_pin, "combinational", timing_sense) in arcs
        elif _is_constraint(timing_type):
            described = (pin, related_pin, timing_type) in constraints
        else:
            described = False
        assert described or (short, pin, timing_type) in NOT_BUILT, \
            f"{short}: kit group {related_pin} -> {pin} {timing_type} is neither described nor listed in NOT_BUILT"
    assert arcs <= set(kit_groups), f"{short}: described arcs the kit does not have: {arcs - set(kit_groups)}"
    kit_constraints = {group[:3] for group in kit_groups if _is_constraint(group[2])}
    assert constraints <= kit_constraints, f"{short}: described constraints the kit does not have"


@pytest.mark.parametrize("short", cells.available())
def test_constraint_tables_are_the_kits(short):
    d = cells.load(short)
    kit_pins = {pin.args[0]: pin for pin in kit.shipped_cell(d.cell).get_groups("pin")}
    for constraint in d.constraint:
        found = set()
        for timing in kit_pins[constraint.pin].get_groups("timing"):
            if (_text(timing["related_pin"]), _text(timing.get("timing_type"))) == \
                    (constraint.related_pin, constraint.timing_type):
                found |= {group.group_name for group in timing.groups
                          if group.group_name in ("rise_constraint", "fall_constraint")}
        assert set(constraint.tables) == found, (short, constraint.timing_type)


def test_flop_constraints_and_storage():
    d = cells.load("DFFHQNx1")
    found = {(c.pin, c.related_pin, c.timing_type): (c.output, c.data, c.side) for c in d.constraint}
    assert found == {
        ("D", "CLK", "setup_rising"): ("QN", None, {}),
        ("D", "CLK", "hold_rising"): ("QN", None, {}),
        ("CLK", "CLK", "min_pulse_width"): ("QN", "D", {}),
    }
    assert d.storage == {"N_M6_g": "(!CLK * !D) + (CLK * IQN)", "N_M11_g": "IQNN"}
    assert len(d.floating) == 6 and not set(d.floating) & set(d.storage)


@pytest.mark.parametrize("short", cells.available())
def test_constraint_templates(short):
    header = kit.read_header()
    for constraint in cells.load(short).constraint:
        template = header.template(constraint.template)
        if constraint.timing_type == "min_pulse_width":
            assert template.variables == ("constrained_pin_transition",)
        else:
            assert template.variables == ("constrained_pin_transition", "related_pin_transition")


@pytest.mark.parametrize("short", cells.available())
def test_arc_templates_and_load_range(short):
    d = cells.load(short)
    header = kit.read_header()
    for arc in d.arc:
        template = header.template(arc.template)
        assert template.variables == ("input_net_transition", "total_output_net_capacitance")
        slews, loads = grid(d, arc)
        assert d.get_pin(arc.pin).max_capacitance == max(loads)


@pytest.mark.parametrize("short", cells.available())
def test_every_input_has_capacitance_states(short):
    d = cells.load(short)
    assert {c.pin for c in d.capacitance} == {p.name for p in d.inputs}
    for c in d.capacitance:
        others = {p.name for p in d.inputs} - {c.pin}
        assert all(set(state) == others for state in c.side), c


def test_nand_side_inputs():
    d = cells.load("NAND2xp33")
    assert {(a.related_pin, tuple(a.side.items())) for a in d.arc} == {("A", (("B", 1),)), ("B", (("A", 1),))}
    assert all(a.data is None for a in d.arc)


def test_flop_arc_toggles_data():
    d = cells.load("DFFHQNx1")
    (arc,) = d.arc
    assert (arc.related_pin, arc.data, arc.side) == ("CLK", "D", {})


def test_accessors():
    flop = cells.load("DFFHQNx1")
    assert flop.arcs == flop.arc and flop.pins == flop.pin
    assert flop.function("QN") == "IQN"
    assert (flop.next_state, flop.state_variables) == ("!D", ("IQN", "IQNN"))
    assert [p.name for p in flop.inputs] == ["CLK", "D"] and [p.name for p in flop.outputs] == ["QN"]
    inverter = cells.load("INVx1")
    with pytest.raises(KeyError, match="A has no function"):
        inverter.function("A")
    with pytest.raises(ValueError, match="no \\[ff\\], \\[latch\\] or \\[clock_gate\\] group"):
        inverter.next_state
    latch = cells.load("DHLx1")
    assert (latch.next_state, latch.active_when, latch.state_variables) == ("D", "CLK", ("IQ", "IQN"))
    assert latch.is_latch and latch.sequential and not flop.is_latch
    assert cells.load("DFFLQNx2").active_when == "!CLK"


# --- faulty descriptions ------------------------------------------------------

def _write(tmp_path, text, name="DFFHQNx1"):
    path = tmp_path / f"{name}.toml"
    path.write_text(text)
    return path


def _flop_text():
    return (cells.CELLS_DIR / "DFFHQNx1.toml").read_text()


def _nand_text():
    return (cells.CELLS_DIR / "NAND2xp33.toml").read_text()


def _fails(tmp_path, text, pattern, name="DFFHQNx1"):
    path = _write(tmp_path, text, name)
    with pytest.raises(ValueError, match=pattern) as caught:
        cells.load_file(path)
    assert str(path) in str(caught.value)


def test_the_unchanged_copy_loads(tmp_path):
    assert cells.load_file(_write(tmp_path, _flop_text())).arc == cells.load("DFFHQNx1").arc


def test_garbled_toml(tmp_path):
    _fails(tmp_path, _flop_text().replace('clocked_on = "CLK"', "clocked_on = CLK ="), "not valid TOML")


def test_unknown_top_key(tmp_path):
    _fails(tmp_path, "vendor = \"nokit\"\n" + _flop_text(), "unknown key 'vendor'")


def test_unknown_arc_key(tmp_path):
    _fails(tmp_path, _flop_text().replace('data = "D"', 'data = "D"\nwhen = "D"'), "unknown key 'when' in arc")


def test_arc_naming_an_undeclared_pin(tmp_path):
    _fails(tmp_path, _flop_text().replace('related_pin = "CLK"', 'related_pin = "CK"'), "CK is not a declared")


def test_ff_naming_an_undeclared_pin(tmp_path):
    _fails(tmp_path, _flop_text().replace('next_state = "!D"', 'next_state = "!DATA"'), "DATA, which is not declared")


def test_side_naming_an_undeclared_pin(tmp_path):
    _fails(tmp_path, _flop_text().replace("{ CLK = 0 }", "{ RESET = 0 }"), "RESET")


def test_bad_timing_type(tmp_path):
    _fails(tmp_path, _flop_text().replace('"rising_edge"', '"setup_rising"'), "timing_type 'setup_rising'")


def test_bad_timing_sense(tmp_path):
    _fails(tmp_path, _flop_text().replace('"non_unate"', '"sideways_unate"'), "timing_sense 'sideways_unate'")


def test_port_missing_from_order(tmp_path):
    _fails(tmp_path, _flop_text().replace('"CLK", "D", "QN"]', '"CLK", "QN"]'), "lack D")


def test_combinational_arc_must_hold_every_other_input(tmp_path):
    text = _nand_text().replace("side = { B = 1 }", "side = {}")
    _fails(tmp_path, text, "side does not hold B", "NAND2xp33")


# STORAGE AND FLOATING NODES

STORAGE = '[storage]\nN_M6_g = "(!CLK * !D) + (CLK * IQN)"  # master\nN_M11_g = "IQNN"  # slave\n'
FLOATING = 'floating = ["N_M3_s", "N_M5_s", "N_M8_d", "N_M14_d", "N_M16_d", "N_M20_d"]'


def test_flop_without_storage(tmp_path):
    _fails(tmp_path, _flop_text().replace(STORAGE, ""), r"a flop or latch needs a \[storage\] table")


def test_storage_level_naming_an_unknown_pin(tmp_path):
    text = _flop_text().replace('N_M11_g = "IQNN"', 'N_M11_g = "IQNN * RN"')
    _fails(tmp_path, text, r"\[storage\] level of N_M11_g 'IQNN \* RN' names RN, which is not declared")


def test_storage_node_that_is_not_a_plain_name(tmp_path):
    text = _flop_text().replace('N_M11_g = "IQNN"', '"xdut.N_M11_g" = "IQNN"')
    _fails(tmp_path, text, r"node 'xdut.N_M11_g' is not a plain netlist name")


def test_storage_on_a_cell_without_state(tmp_path):
    text = _nand_text().replace("[[pin]]", '[storage]\nN_M1_g = "A"\n\n[[pin]]', 1)
    _fails(tmp_path, text, r"\[storage\] is given for a cell with no state", "NAND2xp33")


@pytest.mark.parametrize("extra", ["N_M5_s", "N_M6_g"])
def test_floating_node_named_twice(tmp_path, extra):
    text = _flop_text().replace('"N_M20_d"]', f'"N_M20_d", "{extra}"]')
    _fails(tmp_path, text, f"floating names {extra} twice or as a storage node")


# ngspice folds node names to lower case, so these name the same nodes as N_M5_s and N_M6_g
@pytest.mark.parametrize("extra", ["n_m5_s", "n_m6_g"])
def test_floating_node_named_twice_in_another_case(tmp_path, extra):
    text = _flop_text().replace('"N_M20_d"]', f'"N_M20_d", "{extra}"]')
    _fails(tmp_path, text, "twice or as a storage node")


def test_floating_on_a_cell_without_storage(tmp_path):
    _fails(tmp_path, 'floating = ["N_M1_d"]\n' + _nand_text(), "floating nodes are given for a cell with no",
           "NAND2xp33")


@pytest.mark.parametrize("value", ['"N_M3_s"', '{ node = "N_M3_s" }', '["N_M3_s", 4]', '["xdut.N_M3_s"]'])
def test_floating_that_is_not_a_list_of_names(tmp_path, value):
    _fails(tmp_path, _flop_text().replace(FLOATING, f"floating = {value}"), "floating must be a list")


# CONSTRAINTS

SETUP = 'pin = "D"\nrelated_pin = "CLK"\ntiming_type = "setup_rising"\ntemplate = "constraint_template_7x7"\n'
PULSE = 'pin = "CLK"\nrelated_pin = "CLK"\ntiming_type = "min_pulse_width"\n'
HOLD = ('\n[[constraint]]\npin = "D"\nrelated_pin = "CLK"\ntiming_type = "hold_rising"\n'
        'template = "constraint_template_7x7"\noutput = "QN"\n')


def test_constraint_with_an_unknown_timing_type(tmp_path):
    text = _flop_text().replace('"hold_rising"', '"hold_sideways"')
    _fails(tmp_path, text, "constraint hold_sideways of D: timing_type 'hold_sideways' is not one of")


def test_setup_against_a_pin_that_is_not_a_clock(tmp_path):
    swapped = SETUP.replace('pin = "D"\nrelated_pin = "CLK"', 'pin = "CLK"\nrelated_pin = "D"')
    text = _flop_text().replace(SETUP, swapped)
    _fails(tmp_path, text, "constraint setup_rising of CLK: related_pin D is not declared clock = true")


def test_min_pulse_width_without_data(tmp_path):
    text = _flop_text().replace('output = "QN"\ndata = "D"\n', 'output = "QN"\n')
    _fails(tmp_path, text, "constraint min_pulse_width of CLK has no data")


def test_min_pulse_width_on_another_pin(tmp_path):
    text = _flop_text().replace(PULSE, PULSE.replace('pin = "CLK"\nrelated', 'pin = "D"\nrelated'))
    _fails(tmp_path, text, "min_pulse_width of D: a pulse width constrains the clock against itself")


def test_setup_with_a_data_pin(tmp_path):
    _fails(tmp_path, _flop_text().replace(SETUP, SETUP + 'data = "D"\n'), "only min_pulse_width names a data pin")


def test_constraint_output_that_is_not_an_output(tmp_path):
    text = _flop_text().replace(SETUP + 'output = "QN"', SETUP + 'output = "D"')
    _fails(tmp_path, text, "setup_rising of D: output D is not a declared output pin")


def test_constraint_listed_twice(tmp_path):
    _fails(tmp_path, _flop_text() + HOLD, "constraint hold_rising of D is listed twice")


def test_constraint_on_a_cell_without_ff(tmp_path):
    text = _nand_text() + ('\n[[constraint]]\npin = "A"\nrelated_pin = "B"\ntiming_type = "setup_rising"\n'
                           'template = "constraint_template_7x7"\noutput = "Y"\n')
    _fails(tmp_path, text, r"\[\[constraint\]\] is given for a cell with no state", "NAND2xp33")


def _latch_text():
    return (cells.CELLS_DIR / "DHLx1.toml").read_text()


def test_the_unchanged_latch_copy_loads(tmp_path):
    assert cells.load_file(_write(tmp_path, _latch_text(), "DHLx1")) == replace(cells.load("DHLx1"),
                                                                                   path=tmp_path / "DHLx1.toml")


def test_ff_and_latch_together(tmp_path):
    text = _latch_text() + '\n[ff]\nvariables = ["IQN", "IQNN"]\nclocked_on = "CLK"\nnext_state = "!D"\n'
    _fails(tmp_path, text, r"one of \[ff\], \[latch\] and \[clock_gate\], not ff and latch", "DHLx1")


def test_latch_enabled_by_a_pin_that_is_not_a_clock(tmp_path):
    _fails(tmp_path, _latch_text().replace('enable = "CLK"', 'enable = "D"'),
           r"\[latch\]: enable names D, which is not declared clock = true", "DHLx1")


def test_latch_without_data_in(tmp_path):
    _fails(tmp_path, _latch_text().replace('data_in = "D"\n', ""), r"\[latch\] has no data_in", "DHLx1")


def test_transparent_arc_with_the_latch_closed(tmp_path):
    _fails(tmp_path, _latch_text().replace("side = { CLK = 1 }", "side = { CLK = 0 }"),
           "needs a side that holds it transparent", "DHLx1")


def test_latch_setup_on_the_opening_edge(tmp_path):
    text = _latch_text().replace('"setup_falling"', '"setup_rising"')
    _fails(tmp_path, text, "setup_rising of D is not on the closing edge", "DHLx1")


def test_latch_opening_arc_on_the_falling_edge(tmp_path):
    text = _latch_text().replace('"rising_edge"', '"falling_edge"')
    _fails(tmp_path, text, "falling_edge is not the edge on which 'CLK' turns true", "DHLx1")


def test_negative_edge_flop_with_a_rising_setup(tmp_path):
    text = (cells.CELLS_DIR / "DFFLQNx2.toml").read_text().replace('"setup_falling"', '"setup_rising"')
    _fails(tmp_path, text, "setup_rising of D is not on the capturing edge", "DFFLQNx2")


@pytest.mark.parametrize("tables", ['[]', '["rise_constraint", "rise_constraint"]', '["high_constraint"]',
                                    '"rise_constraint"'])
def test_garbled_constraint_tables(tmp_path, tables):
    text = _latch_text().replace('tables = ["rise_constraint"]', f"tables = {tables}")
    _fails(tmp_path, text, "tables must list rise_constraint, fall_constraint or both", "DHLx1")


@pytest.mark.parametrize("extra", ["[240.0, 200.0]", "[-5.0]", '["240"]', "240.0"])
def test_garbled_extra_slews(tmp_path, extra):
    text = _latch_text().replace("extra_slews = [60.0, 120.0, 200.0, 240.0, 280.0]", f"extra_slews = {extra}")
    _fails(tmp_path, text, "extra_slews must be increasing positive slews", "DHLx1")


def test_extra_slews_join_both_axes_of_the_kits_grid():
    d = cells.load("DHLx1")
    setup = next(c for c in d.constraint if c.timing_type == "setup_falling")
    kit_slews = (5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0)
    merged = tuple(sorted(kit_slews + (60.0, 120.0, 200.0, 240.0, 280.0)))
    assert constraint_grid(d, setup) == (merged, merged)
    hold = next(c for c in d.constraint if c.timing_type == "hold_falling")
    merged = tuple(sorted(kit_slews + (60.0, 120.0)))
    assert constraint_grid(d, hold) == (merged, merged)
    pulse = next(c for c in d.constraint if c.timing_type == "min_pulse_width")
    assert constraint_grid(d, pulse) == (kit_slews,)


@pytest.mark.parametrize("extra", [(400.0,), (160.0,), (2.0,)])
def test_extra_slews_must_be_new_points_inside_the_kits_grid(extra):
    d = cells.load("DHLx1")
    setup = replace(next(c for c in d.constraint if c.timing_type == "setup_falling"), extra_slews=extra)
    with pytest.raises(ValueError, match="are not new points inside the kit's index"):
        constraint_grid(d, setup)


def test_constraint_tables_default_to_both():
    (pulse,) = [c for c in cells.load("DFFHQNx1").constraint if c.timing_type == "min_pulse_width"]
    assert pulse.tables == ("rise_constraint", "fall_constraint")
    (pulse,) = [c for c in cells.load("DHLx1").constraint if c.timing_type == "min_pulse_width"]
    assert pulse.tables == ("rise_constraint",)


def test_unknown_cell():
    with pytest.raises(FileNotFoundError, match="NOCELLx1"):
        cells.load("NOCELLx1")
    with pytest.raises(ValueError, match="plain name"):
        cells.load("../INVx1")


# A setup, hold or pulse-width search under a side state in which its pin does not change the next state sees one
# verdict at every time and cannot converge.
@pytest.mark.parametrize("short", [name for name in cells.available() if cells.load(name).sequential])
def test_every_constrained_pin_changes_the_next_state_under_its_side_state(short):
    d = cells.load(short)
    clock = next(pin.name for pin in d.inputs if pin.clock)
    taking = {clock: logic.evaluate(d.active_when, {clock: 1})}
    for constraint in d.constraints:
        pin = constraint.data if constraint.timing_type == "min_pulse_width" else constraint.pin
        values = {**taking, **constraint.side}
        assert set(values) | {pin} == {p.name for p in d.inputs}, constraint
        assert logic.evaluate(d.next_state, {**values, pin: 0}) != logic.evaluate(d.next_state, {**values, pin: 1}), \
            (short, constraint.timing_type, pin, constraint.side)


# HISTORIES
# A flop's master holds its stored state through the phase before every edge, so no input sequence leaves it a
# closed phase that held the other state; a latch or clock gate reaches both.

def test_a_cell_without_histories_has_the_same_one():
    assert cells.load("DFFHQNx1").histories[0] == "same"
    assert cells.load("INVx1").histories == ("same",)


def test_a_flop_that_lists_the_other_state_is_refused(tmp_path):
    text = re.sub(r"\nhistories = \[[^\]]*\]\n", '\nhistories = ["same", "other"]\n', _flop_text())
    _fails(tmp_path, text, "a flop reaches no closed phase that held the other state")


# a clock can stop at either level, so a flop reaches the closed history as a latch does
def test_a_flop_may_list_the_closed_history(tmp_path):
    text = re.sub(r"\nhistories = \[[^\]]*\]\n", '\nhistories = ["same", "closed"]\n', _flop_text())
    assert cells.load_file(_write(tmp_path, text)).histories == ("same", "closed")


def test_a_latch_may_list_the_other_state(tmp_path):
    text = _latch_text()
    text = re.sub(r"\nhistories = \[[^\]]*\]\n", "\n", text).replace("\n[latch]", '\nhistories = ["same", "other"]\n\n[latch]')
    assert cells.load_file(_write(tmp_path, text, "DHLx1")).histories == ("same", "other")


@pytest.mark.parametrize("value", ['["settled", "same"]', '["closed", "same"]', '["same", "same"]',
                                   '["same", "closed", "closed"]', '["same", "older"]', '[]', '"same"', '["same", 1]'])
def test_garbled_histories(tmp_path, value):
    text = re.sub(r"\nhistories = \[[^\]]*\]\n", "\n", _latch_text())
    _fails(tmp_path, text.replace("\n[latch]", f"\nhistories = {value}\n\n[latch]"), "histories", "DHLx1")


def test_a_cell_without_floating_nodes_keeps_no_history(tmp_path):
    text = _nand_text().replace("\n[[pin]]", '\nhistories = ["same", "settled"]\n\n[[pin]]', 1)
    _fails(tmp_path, text, "no floating nodes keeps nothing", "NAND2xp33")
