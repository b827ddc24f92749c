import math
import re
from dataclasses import replace

import numpy as np
import pytest
from liberty.parser import parse_liberty

from figard import cells, kit, liberty
from figard.corners import Corner, parse
from figard.measure import leakage
from figard.results import CellResult, ConstraintTables, Leakage, PinCapacitance, TimingArc
from figard.tables import Table

CORNER = parse("tt_0p50v_both44")


def _table(index_1, index_2, offset):
    """Plausible delay-like numbers, every entry different."""
    grid = [[offset + 2.0 + 0.8 * slew ** 0.7 + 3.3 * load + 0.01 * i + 0.001 * j
             for j, load in enumerate(index_2)] for i, slew in enumerate(index_1)]
    return Table.from_grid(index_1, index_2, grid)


def _constraint_tables(constraint, offset):
    """Rise and fall tables on the constraint's own template, the fall table 7 ps above the rise table."""
    indices = kit.read_header().template(constraint.template).indices
    tables = {}
    for m, name in enumerate(liberty.CONSTRAINT_TABLES):
        if name not in constraint.tables:
            continue
        base = offset + 7.0 * m
        if constraint.timing_type == "min_pulse_width":
            tables[name] = Table.from_vector(indices[0], [base + 0.05 * slew for slew in indices[0]])
        else:
            tables[name] = _table(indices[0], indices[1], base)
    return ConstraintTables(constraint.pin, constraint.related_pin, constraint.timing_type, tables)


def _result(description, corner=CORNER, index_1=None, index_2=None):
    template = kit.read_header().template("delay_template_7x7")
    index_1 = index_1 or template.indices[0]
    index_2 = index_2 or template.indices[1]
    capacitance = {pin.name: PinCapacitance(0.5 + 0.01 * n, 0.48 + 0.01 * n,
                                            (0.4 + 0.01 * n, 0.5 + 0.01 * n), (0.38, 0.48 + 0.01 * n))
                   for n, pin in enumerate(description.inputs)}
    arcs = []
    for k, arc in enumerate(description.arc):
        tables = {name: _table(index_1, index_2, 10 * m + 0.1 * k) for m, name in enumerate(liberty.TABLES)}
        power = {name: _table(index_1, index_2, 40 + 20 * m + 0.1 * k) for m, name in enumerate(liberty.POWER_TABLES)}
        arcs.append(TimingArc(arc.pin, arc.related_pin, arc.timing_type, arc.timing_sense, tables, power))
    constraints = [_constraint_tables(constraint, 20.0 + 15.0 * k)
                   for k, constraint in enumerate(description.constraint)]
    states = [Leakage(leakage.condition(description, inputs, state), 150.0 + 17.5 * k)
              for k, (inputs, state) in enumerate(leakage.states(description))]
    return CellResult(description.cell, corner, capacitance, arcs, constraints, states)


def _written(table):
    """Values as the writer prints them, to six significant digits."""
    return np.vectorize(lambda v: float(f"{v:.6g}"))(table.array())


def _parsed(text):
    return parse_liberty(text)


def _arc_group(library, cell, arc):
    pin = library.get_group("cell", cell).get_group("pin", arc.pin)
    (timing,) = [t for t in pin.get_groups("timing") if t["related_pin"].value == arc.related_pin]
    return timing


@pytest.mark.parametrize("short", cells.available())
def test_tables_read_back(short):
    d = cells.load(short)
    result = _result(d)
    library = _parsed(liberty.write_library(result, d, kit.read_header()))
    assert library.args == [f"figard_{d.cell}_{CORNER.name}"]
    cell = library.get_group("cell", d.cell)
    assert cell["area"] == kit.cell_area(d.cell)
    for arc in result.arcs:
        timing = _arc_group(library, d.cell, arc)
        assert timing["timing_type"] == arc.timing_type
        assert timing["timing_sense"] == arc.timing_sense
        assert [g.group_name for g in timing.groups] == list(liberty.TABLES)
        for name in liberty.TABLES:
            group = timing.get_group(name)
            assert group.args == ["delay_template_7x7"]
            assert "index_1" not in group and "index_2" not in group
            assert np.array_equal(group.get_array("values"), _written(arc.tables[name]))
    for pin_name, capacitance in result.capacitance.items():
        pin = cell.get_group("pin", pin_name)
        assert pin["rise_capacitance"] == pytest.approx(capacitance.rise, rel=1e-6)
        assert pin["fall_capacitance"] == pytest.approx(capacitance.fall, rel=1e-6)
        assert pin["capacitance"] == pytest.approx(max(capacitance.rise, capacitance.fall), rel=1e-6)
        assert pin["rise_capacitance_range"] == pytest.approx(list(capacitance.rise_range), rel=1e-6)
    for pin in d.outputs:
        group = cell.get_group("pin", pin.name)
        if pin.state_function is not None:
            assert group["state_function"].value == pin.state_function
            assert "function" not in group
        else:
            assert group["function"].value == pin.function
    gate = d.clock_gate
    if gate is not None:
        assert cell["clock_gating_integrated_cell"] == gate.integrated_cell
        for attribute in ("clock_pin", "enable_pin", "test_pin", "out_pin"):
            assert str(cell.get_group("pin", getattr(gate, attribute))[f"clock_gate_{attribute}"]) == "true", attribute
        (table,) = cell.get_groups("statetable")
        assert [str(arg).strip('"') for arg in table.args] == [" ".join(gate.statetable_inputs), gate.variables[0]]
        rows = [" ".join(row.split()) for row in str(table["table"]).strip('"').replace("\\", "").split(",")]
        assert tuple(rows) == gate.statetable
        internal = cell.get_group("pin", gate.variables[0])
        assert (internal["direction"], internal["internal_node"].value) == ("internal", gate.variables[0])
    else:
        assert not cell.get_groups("statetable")
    if d.ff is not None:
        ff = cell.get_group("ff")
        assert tuple(ff.args) == d.ff.variables
        assert ff["next_state"].value == d.ff.next_state


def test_header_repeats_the_shipped_header():
    d = cells.load("INVx1")
    header = kit.read_header()
    library = _parsed(liberty.write_library(_result(d), d, header))
    for name in kit.UNIT_ATTRIBUTES:
        assert library[name].value == getattr(header, name)
    for name in (*kit.THRESHOLD_ATTRIBUTES, "slew_derate_from_library", "default_max_transition", "nom_process"):
        assert library[name] == getattr(header, name), name
    assert library["delay_model"] == "table_lookup"
    template = library.get_group("lu_table_template", "delay_template_7x7")
    shipped = header.template("delay_template_7x7")
    assert (template["variable_1"], template["variable_2"]) == shipped.variables
    assert tuple(float(x) for x in template["index_2"][0].value.split(",")) == shipped.indices[1]
    assert not library.get_groups("normalized_driver_waveform")


@pytest.mark.parametrize("corner, comment", [
    (Corner(0.6, "nbti", 20), "dvthn 0 mV, dvthp 20 mV"),
    (CORNER, "dvthn 44 mV, dvthp 44 mV"),
    (Corner(0.7), "dvthn 0 mV, dvthp 0 mV"),
])
def test_corner_sets_the_conditions(corner, comment):
    d = cells.load("NAND2xp33")
    library = _parsed(liberty.write_library(_result(d, corner), d, kit.read_header()))
    assert library.args == [f"figard_{d.cell}_{corner.name}"]
    assert library["nom_voltage"] == corner.vdd
    assert library["nom_temperature"] == corner.temperature
    assert corner.name in library["comment"].value and comment in library["comment"].value
    assert ["VDD", corner.vdd] in library.get_attributes("voltage_map")
    assert ["VSS", 0] in library.get_attributes("voltage_map")
    conditions = library.get_group("operating_conditions", corner.name)
    assert (conditions["voltage"], conditions["temperature"]) == (corner.vdd, corner.temperature)
    assert library["default_operating_conditions"] == corner.name
    assert library.get_group("input_voltage")["vih"] == corner.vdd
    assert library.get_group("output_voltage")["voh"] == corner.vdd


def test_tables_off_the_template_carry_their_indices(tmp_path):
    d = cells.load("DFFHQNx1")
    template = kit.read_header().template("delay_template_7x7")
    index_2 = (0.36, *template.indices[1])
    result = _result(d, index_2=index_2)
    lib = liberty.write_file(tmp_path / "grid.lib", result, d)
    timing = _arc_group(_parsed(lib.read_text()), d.cell, result.arcs[0])
    for name in liberty.TABLES:
        group = timing.get_group(name)
        assert tuple(float(x) for x in group["index_1"][0].value.split(",")) == template.indices[0]
        assert tuple(float(x) for x in group["index_2"][0].value.split(",")) == index_2
        assert group.get_array("values").shape == (7, 8)


def test_missing_table_names_cell_and_arc():
    d = cells.load("DFFHQNx1")
    result = _result(d)
    del result.arcs[0].tables["fall_transition"]
    with pytest.raises(ValueError, match=r"DFFHQNx1_ASAP7_75t_R.*CLK -> QN rising_edge.*fall_transition"):
        liberty.write_library(result, d, kit.read_header())


def test_missing_arc_capacitance_or_wrong_cell():
    d = cells.load("NAND2xp33")
    result = _result(d)
    result.arcs.pop()
    with pytest.raises(ValueError, match=r"NAND2xp33_ASAP7_75t_R.*B -> Y combinational.*missing"):
        liberty.write_library(result, d, kit.read_header())
    result = _result(d)
    del result.capacitance["A"]
    with pytest.raises(ValueError, match="no capacitance for input A"):
        liberty.write_library(result, d, kit.read_header())
    with pytest.raises(ValueError, match="INVx1_ASAP7_75t_R"):
        liberty.write_library(_result(cells.load("INVx1")), d, kit.read_header())


def test_write_file_writes_the_library(tmp_path):
    d = cells.load("INVx1")
    result = _result(d)
    path = liberty.write_file(tmp_path / "out" / "inv.lib", result, d, kit.read_header())
    assert path.read_text() == liberty.write_library(result, d, kit.read_header())
    assert [p.name for p in path.parent.iterdir()] == ["inv.lib"]


# CONSTRAINTS

def _flop_cell():
    description = cells.load("DFFHQNx1")
    result = _result(description)
    library = _parsed(liberty.write_library(result, description, kit.read_header()))
    return library, library.get_group("cell", description.cell), result


def _timing(cell, pin, timing_type):
    (timing,) = [t for t in cell.get_group("pin", pin).get_groups("timing") if t["timing_type"] == timing_type]
    return timing


@pytest.mark.parametrize("timing_type", ["setup_rising", "hold_rising"])
def test_setup_and_hold_tables_read_back(timing_type):
    _, cell, result = _flop_cell()
    (group,) = [c for c in result.constraints if c.timing_type == timing_type]
    timing = _timing(cell, "D", timing_type)
    assert timing["related_pin"].value == "CLK"
    assert "timing_sense" not in timing
    assert [g.group_name for g in timing.groups] == list(liberty.CONSTRAINT_TABLES)
    rise, fall = (group.tables[name] for name in liberty.CONSTRAINT_TABLES)
    assert not np.allclose(rise.array(), fall.array())
    for name in liberty.CONSTRAINT_TABLES:
        table = timing.get_group(name)
        assert table.args == ["constraint_template_7x7"]
        assert "index_1" not in table and "index_2" not in table
        assert np.array_equal(table.get_array("values"), _written(group.tables[name]))


def test_min_pulse_width_is_one_row():
    _, cell, result = _flop_cell()
    (group,) = [c for c in result.constraints if c.timing_type == "min_pulse_width"]
    timing = _timing(cell, "CLK", "min_pulse_width")
    assert timing["related_pin"].value == "CLK"
    for name in liberty.CONSTRAINT_TABLES:
        table = timing.get_group(name)
        assert table.args == ["mpw_constraint_template_7x7"]
        assert "index_1" not in table
        assert table.get_array("values").shape == (1, 7)
        assert np.array_equal(table.get_array("values")[0], _written(group.tables[name])[:, 0])
    rise = timing.get_group("rise_constraint").get_array("values")
    fall = timing.get_group("fall_constraint").get_array("values")
    assert np.allclose(fall - rise, 7.0, atol=1e-3)


# LEAKAGE

@pytest.mark.parametrize("short", cells.available())
def test_leakage_states_read_back(short):
    d = cells.load(short)
    result = _result(d)
    cell = _parsed(liberty.write_library(result, d, kit.read_header())).get_group("cell", d.cell)
    groups = cell.get_groups("leakage_power")
    assert [g["when"].value for g in groups] == [state.when for state in result.leakage]
    assert [g["value"] for g in groups] == pytest.approx([state.value for state in result.leakage], rel=1e-6)
    assert all(g["related_pg_pin"] == "VDD" for g in groups)
    values = [state.value for state in result.leakage]
    assert cell["cell_leakage_power"] == pytest.approx(sum(values) / len(values), rel=1e-6)
    assert min(values) < cell["cell_leakage_power"] < max(values)


def test_no_leakage_states_write_no_leakage():
    d = cells.load("INVx1")
    result = _result(d)
    result.leakage = []
    cell = _parsed(liberty.write_library(result, d, kit.read_header())).get_group("cell", d.cell)
    assert not cell.get_groups("leakage_power")
    assert "cell_leakage_power" not in cell


# INTERNAL POWER

@pytest.mark.parametrize("short", cells.available())
def test_internal_power_read_back(short):
    d = cells.load(short)
    result = _result(d)
    cell = _parsed(liberty.write_library(result, d, kit.read_header())).get_group("cell", d.cell)
    for arc in result.arcs:
        pin = cell.get_group("pin", arc.pin)
        (power,) = [g for g in pin.get_groups("internal_power") if g["related_pin"].value == arc.related_pin]
        assert power["related_pg_pin"] == "VDD"
        assert [g.group_name for g in power.groups] == list(liberty.POWER_TABLES)
        for name in liberty.POWER_TABLES:
            table = power.get_group(name)
            assert table.args == ["power_template_7x7"]
            assert np.array_equal(table.get_array("values"), _written(arc.power[name]))
        rise = power.get_group("rise_power").get_array("values")
        fall = power.get_group("fall_power").get_array("values")
        assert np.allclose(fall - rise, 20.0, atol=1e-3)
    assert len(cell.get_group("pin", d.outputs[0].name).get_groups("internal_power")) == len(d.arc)


# TEMPLATES

CONSTRAINT_TEMPLATES = ("constraint_template_7x7", "mpw_constraint_template_7x7")


@pytest.mark.parametrize("short, kept, power, expected", [
    ("INVx1", (), False, {"delay_template_7x7"}),
    ("INVx1", (), True, {"delay_template_7x7", "power_template_7x7"}),
    ("DFFHQNx1", ("setup_rising", "hold_rising", "min_pulse_width"), True,
     {"delay_template_7x7", "power_template_7x7", *CONSTRAINT_TEMPLATES}),
    ("DFFHQNx1", ("setup_rising",), False, {"delay_template_7x7", "constraint_template_7x7"}),
    ("DFFHQNx1", ("min_pulse_width",), True,
     {"delay_template_7x7", "power_template_7x7", "mpw_constraint_template_7x7"}),
    ("DFFHQNx1", (), False, {"delay_template_7x7"}),
])
def test_templates_appear_exactly_when_used(short, kept, power, expected):
    d = cells.load(short)
    d = replace(d, constraint=tuple(c for c in d.constraint if c.timing_type in kept))
    result = _result(d)
    if not power:
        for arc in result.arcs:
            arc.power = {}
    library = _parsed(liberty.write_library(result, d, kit.read_header()))
    lookup = [g.args[0] for g in library.get_groups("lu_table_template")]
    power_lookup = [g.args[0] for g in library.get_groups("power_lut_template")]
    assert power_lookup == (["power_template_7x7"] if power else [])
    assert sorted(lookup + power_lookup) == sorted(expected)


def test_template_groups_match_the_kit():
    header = kit.read_header()
    library, _, _ = _flop_cell()
    for kind, name in (("lu_table_template", "constraint_template_7x7"),
                       ("lu_table_template", "mpw_constraint_template_7x7"),
                       ("power_lut_template", "power_template_7x7")):
        group = library.get_group(kind, name)
        shipped = header.template(name)
        variables = tuple(group[f"variable_{n}"] for n in range(1, len(shipped.variables) + 1))
        assert variables == shipped.variables
        for n, index in enumerate(shipped.indices, 1):
            assert tuple(float(x) for x in group[f"index_{n}"][0].value.split(",")) == index
        assert f"variable_{len(shipped.variables) + 1}" not in group


# REFUSED RESULTS

def _refused(result, description, pattern):
    with pytest.raises(ValueError, match=pattern):
        liberty.write_library(result, description, kit.read_header())


def test_missing_constraint_is_refused():
    d = cells.load("DFFHQNx1")
    result = _result(d)
    result.constraints = [c for c in result.constraints if c.timing_type != "hold_rising"]
    _refused(result, d, "DFFHQNx1_ASAP7_75t_R at tt_0p50v_both44: hold_rising of D is missing from the result")


def test_unlisted_constraint_is_refused():
    d = cells.load("DFFHQNx1")
    result = _result(d)
    fewer = replace(d, constraint=tuple(c for c in d.constraint if c.timing_type != "min_pulse_width"))
    _refused(result, fewer, "constraints the description does not list: min_pulse_width")


@pytest.mark.parametrize("timing_type, table_name", [("setup_rising", "fall_constraint"),
                                                      ("min_pulse_width", "rise_constraint")])
def test_constraint_table_of_the_wrong_shape_is_refused(timing_type, table_name):
    d = cells.load("DFFHQNx1")
    result = _result(d)
    (group,) = [c for c in result.constraints if c.timing_type == timing_type]
    indices = kit.read_header().template("constraint_template_7x7").indices
    if timing_type == "min_pulse_width":
        group.tables[table_name] = _table(indices[0], indices[1], 5.0)
    else:
        group.tables[table_name] = Table.from_vector(indices[0], [5.0 + slew for slew in indices[0]])
    _refused(result, d, f"{timing_type} of .* {table_name} has the wrong number of variables")


def test_duplicate_leakage_state_is_refused():
    d = cells.load("DFFHQNx1")
    result = _result(d)
    result.leakage.append(Leakage(result.leakage[2].when, 99.0))
    _refused(result, d, "leakage state is listed twice")


@pytest.mark.parametrize("value", [math.nan, -0.5, math.inf])
def test_leakage_that_is_not_a_power_is_refused(value):
    d = cells.load("NAND2xp33")
    result = _result(d)
    result.leakage[1] = Leakage(result.leakage[1].when, value)
    _refused(result, d, re.escape(f"leakage {value!r} pW in state {result.leakage[1].when} is not a number"))


def test_power_without_fall_power_is_refused():
    d = cells.load("NAND2xp33")
    result = _result(d)
    del result.arcs[1].power["fall_power"]
    _refused(result, d, r"arc B -> Y combinational has power tables \['rise_power'\]")


# LATCH

def test_latch_group_and_its_one_pulse_table():
    d = cells.load("DHLx1")
    library = _parsed(liberty.write_library(_result(d), d, kit.read_header()))
    cell = library.get_group("cell", d.cell)
    (latch,) = cell.get_groups("latch")
    assert latch.args == ["IQ", "IQN"] and not cell.get_groups("ff")
    assert (latch["enable"].value, latch["data_in"].value) == ("CLK", "D")
    clock = cell.get_group("pin", "CLK")
    (pulse,) = [t for t in clock.get_groups("timing") if t["timing_type"] == "min_pulse_width"]
    assert [group.group_name for group in pulse.groups] == ["rise_constraint"]
    kinds = {(t["related_pin"].value, t["timing_type"]) for t in cell.get_group("pin", "Q").get_groups("timing")}
    assert kinds == {("CLK", "rising_edge"), ("D", "combinational")}


def test_latch_pulse_with_a_table_the_kit_lacks_is_refused():
    d = cells.load("DHLx1")
    result = _result(d)
    (pulse,) = [g for g in result.constraints if g.timing_type == "min_pulse_width"]
    pulse.tables["fall_constraint"] = pulse.tables["rise_constraint"]
    with pytest.raises(ValueError, match="expected rise_constraint"):
        liberty.write_library(result, d, kit.read_header())


def test_open_latch_has_one_leakage_state_per_input_combination():
    found = leakage.states(cells.load("DHLx1"))
    assert len(found) == 6
    assert [state for inputs, state in found if inputs["CLK"] == 1] == [0, 1]
    assert all(state == inputs["D"] for inputs, state in found if inputs["CLK"] == 1)
    assert len(leakage.states(cells.load("DFFLQNx2"))) == 8
