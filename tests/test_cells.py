import itertools
import re

import pytest

from figard import cells, corners, kit, logic
from figard.characterise import grid

BUILT_TIMING_TYPES = ("combinational", "rising_edge", "falling_edge")

# Kit timing groups this release does not characterise: (cell, pin, timing_type).
NOT_BUILT = {
    ("DFFHQNx1", "D", "setup_rising"),
    ("DFFHQNx1", "D", "hold_rising"),
    ("DFFHQNx1", "CLK", "min_pulse_width"),
}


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
    assert {p.name: p.direction for p in d.pin} == {name: _text(p["direction"]) for name, p in kit_pins.items()}
    for pin in d.pin:
        kit_pin = kit_pins[pin.name]
        assert pin.clock == (_text(kit_pin.get("clock", "false")) == "true"), pin.name
        kit_function = kit_pin.get("function")
        assert (pin.function is None) == (kit_function is None), pin.name
        if pin.function is not None:
            assert _same_function(pin.function, _text(kit_function)), pin.name
            assert re.sub(r"\s", "", pin.function) == re.sub(r"\s", "", _text(kit_function)), pin.name

    kit_ff = shipped.get_groups("ff")
    assert (d.ff is not None) == bool(kit_ff)
    if d.ff is not None:
        (kit_ff,) = kit_ff
        assert d.ff.variables == tuple(kit_ff.args)
        assert _same_function(d.ff.clocked_on, _text(kit_ff["clocked_on"]))
        assert _same_function(d.ff.next_state, _text(kit_ff["next_state"]))


@pytest.mark.parametrize("short", cells.available())
def test_no_kit_arc_is_dropped(short):
    d = cells.load(short)
    ours = {(a.pin, a.related_pin, a.timing_type, a.timing_sense) for a in d.arc}
    kit_groups = _kit_timing_groups(kit.shipped_cell(d.cell))
    for pin, related_pin, timing_type, timing_sense in kit_groups:
        if timing_type in BUILT_TIMING_TYPES:
            assert (pin, related_pin, timing_type, timing_sense) in ours, \
                f"{short}: kit arc {related_pin} -> {pin} {timing_type} {timing_sense} is not described"
        else:
            assert (short, pin, timing_type) in NOT_BUILT, \
                f"{short}: kit arc {related_pin} -> {pin} {timing_type} is neither built nor listed in NOT_BUILT"
    assert ours <= set(kit_groups), f"{short}: described arcs the kit does not have: {ours - set(kit_groups)}"


def test_not_built_names_only_real_kit_arcs():
    for short, pin, timing_type in NOT_BUILT:
        d = cells.load(short)
        kit_groups = _kit_timing_groups(kit.shipped_cell(d.cell))
        assert any(g[0] == pin and g[2] == timing_type for g in kit_groups), (short, pin, timing_type)
        assert timing_type not in BUILT_TIMING_TYPES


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
    with pytest.raises(ValueError, match="no \\[ff\\] group"):
        inverter.next_state


# --- faulty descriptions ------------------------------------------------------

def _write(tmp_path, text, name="DFFHQNx1"):
    path = tmp_path / f"{name}.toml"
    path.write_text(text)
    return path


def _flop_text():
    return (cells.CELLS_DIR / "DFFHQNx1.toml").read_text()


def _fails(tmp_path, text, pattern):
    path = _write(tmp_path, text)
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
    text = (cells.CELLS_DIR / "NAND2xp33.toml").read_text().replace("side = { B = 1 }", "side = {}")
    path = _write(tmp_path, text, "NAND2xp33")
    with pytest.raises(ValueError, match="side does not hold B"):
        cells.load_file(path)


def test_unknown_cell():
    with pytest.raises(FileNotFoundError, match="NOCELLx1"):
        cells.load("NOCELLx1")
    with pytest.raises(ValueError, match="plain name"):
        cells.load("../INVx1")
