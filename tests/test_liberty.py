import shutil
import subprocess

import numpy as np
import pytest
from liberty.parser import parse_liberty

from figard import cells, kit, liberty
from figard.corners import Corner, parse
from figard.results import CellResult, PinCapacitance, TimingArc
from figard.tables import Table

CORNER = parse("tt_0p50v_both44")


def _table(index_1, index_2, offset):
    """Plausible delay-like numbers in ps, every entry different."""
    grid = [[offset + 2.0 + 0.8 * slew ** 0.7 + 3.3 * load + 0.01 * i + 0.001 * j
             for j, load in enumerate(index_2)] for i, slew in enumerate(index_1)]
    return Table.from_grid(index_1, index_2, grid)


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
        arcs.append(TimingArc(arc.pin, arc.related_pin, arc.timing_type, arc.timing_sense, tables))
    return CellResult(description.cell, corner, capacitance, arcs)


def _tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not on PATH; this check cannot run"
    return path


def _run(command, cwd):
    run = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=120)
    return run.returncode, run.stdout + run.stderr


def _opensta_report(tmp_path, lib):
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {lib}\n"
                      "foreach cell [get_lib_cells */*] {\n"
                      "  puts \"lib_cell [get_full_name $cell]\"\n"
                      "  report_lib_cell [get_full_name $cell]\n"
                      "}\n")
    code, output = _run([_tool("sta"), "-no_init", "-no_splash", "-exit", str(script)], tmp_path)
    assert code == 0, output
    for line in output.splitlines():
        assert "Warning" not in line and "Error" not in line, output
    return output


def _yosys_check(tmp_path, lib):
    code, output = _run([_tool("yosys"), "-p", f"read_liberty -lib {lib}"], tmp_path)
    assert code == 0, output
    for line in output.splitlines():
        assert "Warning" not in line and "ERROR" not in line, output
    assert "Imported 1 cell types" in output, output


@pytest.mark.parametrize("short", cells.available())
def test_opensta_and_yosys_read_it_cleanly(tmp_path, short):
    d = cells.load(short)
    lib = liberty.write_file(tmp_path / f"{short}.lib", _result(d), d)
    output = _opensta_report(tmp_path, lib)
    assert f"lib_cell figard_{d.cell}_{CORNER.name}/{d.cell}" in output
    for arc in d.arc:
        assert f"{arc.related_pin} -> {arc.pin}" in output
    if d.ff is not None:
        assert "Reg Clk to Q" in output
    _yosys_check(tmp_path, lib)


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
            written = np.vectorize(lambda v: float(f"{v:.6g}"))(arc.tables[name].array())
            assert np.array_equal(group.get_array("values"), written)
    for pin_name, capacitance in result.capacitance.items():
        pin = cell.get_group("pin", pin_name)
        assert pin["rise_capacitance"] == pytest.approx(capacitance.rise, rel=1e-6)
        assert pin["fall_capacitance"] == pytest.approx(capacitance.fall, rel=1e-6)
        assert pin["capacitance"] == pytest.approx(max(capacitance.rise, capacitance.fall), rel=1e-6)
        assert pin["rise_capacitance_range"] == pytest.approx(list(capacitance.rise_range), rel=1e-6)
    for pin in d.outputs:
        assert cell.get_group("pin", pin.name)["function"].value == pin.function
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
    _opensta_report(tmp_path, lib)
    _yosys_check(tmp_path, lib)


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
