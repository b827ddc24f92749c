import re
from pathlib import Path

import pytest

from figard import kit, netlist

CASES = Path(__file__).parent / "cases"
CELLS = ("INVx1_ASAP7_75t_R", "DFFHQNx1_ASAP7_75t_R")
SHIFTS = {"nmos_rvt": "delvtrand={-dvthn}", "pmos_rvt": "delvtrand={-dvthp}"}


def _devices(text):
    return [line.split() for line in text.splitlines() if len(line.split()) > 5 and line.split()[5] in SHIFTS]


# KIT CELLS
@pytest.mark.parametrize("cell", CELLS)
def test_devices_are_osdi_instances_with_the_shift(cell):
    text = netlist.cell_netlist(cell)
    devices = _devices(text)
    assert devices
    for words in devices:
        assert words[0].startswith("N")
        assert not any(word.lower().startswith("w=") for word in words)
        assert words[-1] == SHIFTS[words[5]]
        assert sum(word.lower().startswith("delvtrand=") for word in words) == 1
    assert not any(line[:1] in "mM" for line in text.splitlines())


@pytest.mark.parametrize("cell", CELLS)
def test_every_kit_transistor_is_kept(cell):
    kit_lines = netlist._subcircuits(str(kit.netlist_file()))[cell]
    transistors = sum(1 for line in kit_lines if line[:1] in "mM")
    assert len(_devices(netlist.cell_netlist(cell))) == transistors


@pytest.mark.parametrize("cell", CELLS)
def test_text_leaves_parameters_to_the_deck(cell):
    text = netlist.cell_netlist(cell)
    assert not re.search(r"^\s*\.param\b.*\b(dvthn|dvthp|vdd)\b", text, re.IGNORECASE | re.MULTILINE)
    assert "$X=" not in text and "$Y=" not in text and "$" not in text


@pytest.mark.parametrize("cell", CELLS)
def test_instantiated_subcircuits_are_present(cell):
    lines = netlist.cell_netlist(cell).splitlines()
    defined = [line.split()[1] for line in lines if line.lower().startswith(".subckt")]
    used = {line.split()[-1] for line in lines if line[:1] in "xX"}
    assert cell in defined
    assert len(defined) == len(set(defined))
    assert used and used <= set(defined)
    assert sum(line.lower().startswith(".ends") for line in lines) == len(defined)


def test_ports_follow_the_kit():
    assert netlist.ports("INVx1_ASAP7_75t_R") == ["VSS", "VDD", "A", "Y"]


def test_write_is_stable(tmp_path):
    path = netlist.write("INVx1_ASAP7_75t_R", tmp_path)
    stamp = path.stat().st_mtime_ns
    assert netlist.write("INVx1_ASAP7_75t_R", tmp_path) == path
    assert path.stat().st_mtime_ns == stamp
    assert path.read_text() == netlist.cell_netlist("INVx1_ASAP7_75t_R")


# MALFORMED NETLISTS
@pytest.mark.parametrize("case, cell, error, message", [
    ("netlist_unknown_model.sp", "INVx1_ASAP7_75t_R", ValueError, "M0 uses model 'nmos_lvt'"),
    ("netlist_shift_set.sp", "INVx1_ASAP7_75t_R", ValueError, "M0 already sets delvtrand"),
    ("netlist_no_ends.sp", "INVx1_ASAP7_75t_R", ValueError, "INVx1_ASAP7_75t_R has no .ends"),
    ("netlist_unknown_instance.sp", "INVx1_ASAP7_75t_R", KeyError, "unknown subcircuit PM_INVx1_ASAP7_75t_R%A"),
    ("netlist_no_devices.sp", "INVx1_ASAP7_75t_R", ValueError, "no transistors"),
    ("netlist_unknown_model.sp", "INVx99_ASAP7_75t_R", KeyError, "INVx99_ASAP7_75t_R is not a subcircuit"),
])
def test_malformed_netlist_raises(case, cell, error, message):
    with pytest.raises(error, match=re.escape(message)):
        netlist.cell_netlist(cell, CASES / case)


def test_unknown_kit_cell_raises():
    with pytest.raises(KeyError, match="INVx99_ASAP7_75t_R is not a subcircuit"):
        netlist.cell_netlist("INVx99_ASAP7_75t_R")
