import math
import re

import pytest

from figard import cli, kit


def _shipped_header_text():
    return kit.header_text(kit.shipped_lib("SEQ").read_text())


def _write_header(tmp_path, text):
    path = tmp_path / "header.lib"
    path.write_text(text)
    return path


ROOTS = [("PDK_ROOT", "asap7", kit.pdk_root), ("FLOW_HOME", "platforms/asap7", kit.flow_home)]


def test_kit_files_exist_under_the_roots_of_the_environment():
    for path in (kit.netlist_file(), kit.model_card(), kit.osdi_model(), kit.lef_file(),
                 *(kit.shipped_lib(family) for family in kit.SHIPPED_LIBS)):
        assert path.is_file()
    assert kit.netlist_file().name == "asap7sc7p5t_28_R.sp"
    assert kit.shipped_lib("SEQ").name.endswith(".lib")
    assert kit.shipped_lib("SIMPLE").name.endswith(".lib.gz")


@pytest.mark.parametrize("variable, inside, root", ROOTS)
def test_root_is_read_from_the_environment(monkeypatch, tmp_path, variable, inside, root):
    (tmp_path / inside).mkdir(parents=True)
    monkeypatch.setenv(variable, str(tmp_path))
    assert root() == tmp_path


@pytest.mark.parametrize("variable, inside, root", ROOTS)
def test_unset_root_names_the_variable(monkeypatch, variable, inside, root):
    monkeypatch.delenv(variable, raising=False)
    with pytest.raises(ValueError, match=f"^{variable} is not set"):
        root()


@pytest.mark.parametrize("value", ["", "  "])
@pytest.mark.parametrize("variable, inside, root", ROOTS)
def test_empty_root_names_the_variable(monkeypatch, variable, inside, root, value):
    monkeypatch.setenv(variable, value)
    with pytest.raises(ValueError, match=f"^{variable} is empty"):
        root()


@pytest.mark.parametrize("variable, inside, root", ROOTS)
def test_root_without_the_kit_names_the_variable(monkeypatch, tmp_path, variable, inside, root):
    missing = tmp_path / "nokit"
    monkeypatch.setenv(variable, str(missing))
    with pytest.raises(FileNotFoundError, match=f"^{variable}=.*nokit holds no {inside}/"):
        root()

    # one level short of the kit, then a file where the folder belongs
    (missing / inside).parent.mkdir(parents=True)
    with pytest.raises(FileNotFoundError, match=f"^{variable}=.*nokit holds no {inside}/"):
        root()
    (missing / inside).write_text("")
    with pytest.raises(FileNotFoundError, match=f"^{variable}=.*nokit holds no {inside}/"):
        root()


def test_kit_files_name_the_unset_variable(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    monkeypatch.delenv("FLOW_HOME", raising=False)
    for accessor in (kit.netlist_file, kit.model_card, kit.osdi_model):
        with pytest.raises(ValueError, match="PDK_ROOT"):
            accessor()
    for accessor in (kit.lef_file, lambda: kit.shipped_lib("SEQ"), kit.read_header):
        with pytest.raises(ValueError, match="FLOW_HOME"):
            accessor()


def test_cli_prints_the_unset_variable(monkeypatch, tmp_path, capsys):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert cli.main(["netlist", "INVx1", "--build", str(tmp_path)]) == 2
    assert capsys.readouterr().err.startswith("figard: PDK_ROOT is not set")


def test_missing_kit_file_names_the_path(monkeypatch, tmp_path):
    for inside in ("asap7", "platforms/asap7"):
        (tmp_path / "nokit" / inside).mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "nokit"))
    checks = [(kit.netlist_file, "asap7sc7p5t_28_R.sp"), (kit.model_card, "7nm_TT.pm"),
              (kit.osdi_model, "bsimcmg.osdi"), (kit.lef_file, "asap7sc7p5t_28_R_1x_220121a.lef"),
              (lambda: kit.shipped_lib("SEQ"), "asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib")]
    for accessor, name in checks:
        with pytest.raises(FileNotFoundError, match=re.escape(str(tmp_path / "nokit")) + ".*" + re.escape(name)):
            accessor()
    with pytest.raises(FileNotFoundError, match="nokit"):
        kit.read_header()
    with pytest.raises(KeyError, match="nokit"):
        kit.shipped_lib("nokit")


def test_header_matches_the_text():
    header = kit.read_header()
    text = _shipped_header_text()
    for name in kit.NUMBER_ATTRIBUTES:
        written = re.search(rf"^\s*{name}\s*:\s*([^;]+);", text, re.MULTILINE).group(1)
        assert getattr(header, name) == float(written), name
    for name in kit.UNIT_ATTRIBUTES:
        written = re.search(rf'^\s*{name}\s*:\s*"([^"]+)"', text, re.MULTILINE).group(1)
        assert getattr(header, name) == written, name
    assert header.seconds() == pytest.approx(1e-12)
    assert header.farads() == pytest.approx(1e-15)
    assert header.volts() == 1.0


def test_header_templates():
    header = kit.read_header()
    text = _shipped_header_text()
    names = re.findall(r"^\s*(?:lu_table_template|power_lut_template)\s*\((\w+)\)", text, re.MULTILINE)
    assert [t.name for t in header.templates] == names
    delay = header.template("delay_template_7x7")
    assert delay.kind == "lu_table_template"
    assert delay.variables == ("input_net_transition", "total_output_net_capacitance")
    assert [len(index) for index in delay.indices] == [7, 7]
    for index in delay.indices:
        assert all(isinstance(x, float) for x in index)
        assert list(index) == sorted(set(index))
    with pytest.raises(KeyError, match="nokit_template"):
        header.template("nokit_template")


def test_header_is_cached_and_stops_at_the_first_cell():
    assert kit.read_header() is kit.read_header()
    assert kit.read_header(kit.shipped_lib("SEQ")) is kit.read_header()
    text = _shipped_header_text()
    assert re.search(r"^\s*cell\s*\(", text, re.MULTILINE) is None
    assert text.rstrip().endswith("}")


def test_header_of_a_gzip_library():
    header = kit.read_header(kit.shipped_lib("SIMPLE"))
    assert header.time_unit == kit.read_header().time_unit
    assert "delay_template_7x7_x1" in [t.name for t in header.templates]


@pytest.mark.parametrize("name", ["nom_voltage", "time_unit", "slew_derate_from_library",
                                  "capacitive_load_unit", "default_max_transition",
                                  "slew_upper_threshold_pct_fall"])
def test_header_missing_attribute(tmp_path, name):
    text = re.sub(rf"^\s*{name}\b[^;]*;\n", "", _shipped_header_text(), count=1, flags=re.MULTILINE)
    assert text != _shipped_header_text()
    with pytest.raises(ValueError, match=name):
        kit.read_header(_write_header(tmp_path, text))


@pytest.mark.parametrize("name, garbled", [
    ("nom_voltage", "nom_voltage : high;"),
    ("time_unit", 'time_unit : "1 lightyear";'),
    ("capacitive_load_unit", "capacitive_load_unit (1,gallon);"),
    ("input_threshold_pct_rise", 'input_threshold_pct_rise : "half";'),
])
def test_header_garbled_attribute(tmp_path, name, garbled):
    text = re.sub(rf"^(\s*){name}\b[^;]*;", lambda m: m.group(1) + garbled, _shipped_header_text(),
                  count=1, flags=re.MULTILINE)
    with pytest.raises(ValueError, match=name):
        kit.read_header(_write_header(tmp_path, text))


def test_header_garbled_template_index(tmp_path):
    text = _shipped_header_text()
    start = text.index("lu_table_template (delay_template_7x7)")
    head, tail = text[:start], text[start:]
    tail = re.sub(r'index_2 \("[^"]*"\)', 'index_2 ("0.72, many, 2.88")', tail, count=1)
    with pytest.raises(ValueError, match="delay_template_7x7"):
        kit.read_header(_write_header(tmp_path, head + tail))


def test_header_that_does_not_parse(tmp_path):
    path = _write_header(tmp_path, "library (nokit) {\n  time_unit ( \"1ps\" ;\n}\n")
    with pytest.raises(ValueError, match=re.escape(str(path))):
        kit.read_header(path)


def test_cell_area():
    assert kit.cell_area("DFFHQNx1_ASAP7_75t_R") == 0.2916
    for cell in ("INVx1_ASAP7_75t_R", "NAND2xp33_ASAP7_75t_R"):
        assert math.isclose(kit.cell_area(cell), float(kit.shipped_cell(cell)["area"]), rel_tol=1e-9)
    with pytest.raises(KeyError, match="NOCELLx1_ASAP7_75t_R"):
        kit.cell_area("NOCELLx1_ASAP7_75t_R")


def test_cell_area_reads_the_macro_size_not_the_site(tmp_path):
    lef = tmp_path / "nokit.lef"
    lef.write_text("SITE core\n  SIZE 9 BY 9 ;\nEND core\n"
                   "MACRO FOO\n  CLASS CORE ;\n  SIZE 0.3 BY 0.27 ;\nEND FOO\n"
                   "MACRO BAR\n  CLASS CORE ;\nEND BAR\n")
    assert kit.cell_area("FOO", lef=lef) == 0.081
    with pytest.raises(KeyError, match="BAR"):
        kit.cell_area("BAR", lef=lef)


def test_subckt_ports():
    assert kit.subckt_ports("NAND2xp33_ASAP7_75t_R")[:2] == ("VSS", "VDD")
    with pytest.raises(KeyError, match="NOCELLx1_ASAP7_75t_R"):
        kit.subckt_ports("NOCELLx1_ASAP7_75t_R")


def test_shipped_cell_from_each_file():
    for cell in ("DFFHQNx1_ASAP7_75t_R", "INVx1_ASAP7_75t_R", "NAND2xp33_ASAP7_75t_R"):
        group = kit.shipped_cell(cell)
        assert group.group_name == "cell" and group.args == [cell]
        assert group.get_groups("pin")
    assert kit.shipped_cell("INVx1_ASAP7_75t_R") is kit.shipped_cell("INVx1_ASAP7_75t_R")
    with pytest.raises(KeyError, match="NOCELLx1_ASAP7_75t_R"):
        kit.shipped_cell("NOCELLx1_ASAP7_75t_R")
