import itertools
import os
import re
import shutil
from pathlib import Path

import pytest

from figard import cells, cli, corners, mapping
from figard.mapping import MappingError

ROOT = Path(__file__).resolve().parent.parent
SAMPLES = ROOT / "lib" / "samples"
CASES = Path(__file__).resolve().parent / "cases" / "mapping"
CORNER = "tt_0p70v_fresh"
FLOP = "DFFHQNx1_ASAP7_75t_R"
NEGEDGE_FLOP = "DFFLQNx2_ASAP7_75t_R"
LATCH = "DHLx1_ASAP7_75t_R"
INVERTER = "INVx1_ASAP7_75t_R"
NAND = "NAND2xp33_ASAP7_75t_R"
GATE = "ICGx2_ASAP7_75t_R"
LOGIC_CELLS = ("INVx1", "NAND2xp33")
SEQUENTIAL_CELLS = {"DFFHQNx1": FLOP, "DFFLQNx2": NEGEDGE_FLOP, "DHLx1": LATCH}
MADE_UP_CELLS = ("DFFLQNx2", "DHLx1")  # no sample yet, made-up libraries at CORNER only
MADE_UP_LIBRARIES = (*MADE_UP_CELLS, "ICGx2")
GATED_CELLS = (*corners.SAMPLE_CELLS, "ICGx2")


def sample_build(folder, corner=CORNER, short_names=corners.SAMPLE_CELLS):
    """Build folder holding the committed sample libraries of the cells at one corner."""
    libraries = Path(folder) / "lib" / corner
    libraries.mkdir(parents=True, exist_ok=True)
    for name in short_names:
        file_name = f"{cells.load(name).cell}.lib"
        source = CASES / file_name if name in MADE_UP_LIBRARIES else SAMPLES / corner / file_name
        shutil.copy(source, libraries / file_name)
    return Path(folder)


def library_paths(build, corner=CORNER, short_names=corners.SAMPLE_CELLS):
    return [build / "lib" / corner / f"{cells.load(name).cell}.lib" for name in short_names]


# KIND TABLE

def test_every_built_cell_has_a_kind_with_a_block_in_the_counter():
    for name in {*corners.SAMPLE_CELLS, *corners.FIT_SAMPLE_CELLS, *corners.RELEASE_CELLS}:
        assert corners.cell_kind(name) in mapping.KINDS


def test_each_kind_lists_cells_of_that_kind():
    for kind, entry in mapping.KINDS.items():
        assert entry.cells
        assert all(corners.cell_kind(name) == kind for name in entry.cells)


def test_a_cell_with_no_kind_fails():
    with pytest.raises(ValueError, match="NOCELLx1"):
        corners.cell_kind("NOCELLx1")


def test_ci_corners_hold_the_sample_fit_and_small_cells():
    held = corners.ci_cells()
    assert list(held)[:len(corners.SAMPLE_CORNERS)] == list(corners.SAMPLE_CORNERS)
    small = corners.SMALL_SAMPLE_CELLS
    assert all(held[name] == corners.sample_cells(name) + (small if name in corners.SMALL_SAMPLE_CORNERS else ())
               for name in corners.SAMPLE_CORNERS)
    assert held["tt_0p70v_fresh"] == ("INVx1", "NAND2xp33", "DFFHQNx1", "ICGx2")
    assert held["tt_0p70v_nbti44"] == held["tt_0p70v_pbti44"] == LOGIC_CELLS
    assert held["tt_0p70v_both10"] == held["tt_0p70v_both20"] == LOGIC_CELLS
    assert set(held) == {*corners.SAMPLE_CORNERS, *corners.FIT_SAMPLE_CORNERS, *corners.SMALL_SAMPLE_CORNERS}


def test_kinds_follow_the_cells():
    assert mapping.corner_kinds(list(corners.SAMPLE_CELLS)) == ["logic", "posedge_flop"]
    assert mapping.corner_kinds(list(LOGIC_CELLS)) == ["logic"]
    assert mapping.corner_kinds(["DHLx1", *LOGIC_CELLS, "DFFLQNx2"]) == ["logic", "negedge_flop", "latch"]
    assert mapping.corner_kinds(["ICGx2", *corners.SAMPLE_CELLS]) == ["logic", "posedge_flop", "clock_gate"]


@pytest.mark.parametrize("short_names, message", [
    (["DFFHQNx1"], "logic kind needs INVx1 and NAND2xp33"),
    (["INVx1", "DFFHQNx1"], "logic kind needs NAND2xp33"),
    ([], "no cells"),
    ([*LOGIC_CELLS, "ICGx2"], "the clock_gate kind needs the posedge_flop kind, which the cells lack"),
    ([*LOGIC_CELLS, "DFFLQNx2", "DHLx1", "ICGx2"], "the clock_gate kind needs the posedge_flop kind"),
])
def test_a_kind_without_all_its_cells_fails(short_names, message):
    with pytest.raises(MappingError, match=message):
        mapping.corner_kinds(short_names)


# SAMPLE CORNERS

@pytest.mark.parametrize("corner", [name for name in corners.SAMPLE_CORNERS
                                    if corners.sample_cells(name) == corners.SAMPLE_CELLS])
def test_each_sample_corner_maps_and_times_with_every_kind(tmp_path, corner):
    build = sample_build(tmp_path, corner)
    result = mapping.check_corner(corner, list(corners.SAMPLE_CELLS), build)
    assert result.passed, result.failure
    assert result.counts[FLOP] == 4
    assert result.counts[INVERTER] > 0 and result.counts[NAND] > 0
    assert set(result.counts) == {FLOP, INVERTER, NAND}
    assert "Path Type: max" in (build / "map" / corner / "sta" / "sta.log").read_text()
    assert result.line().startswith(f"{corner}  {FLOP} 4, ") and result.line().endswith("  PASS")


def test_a_logic_only_corner_maps_with_no_register(tmp_path):
    build = sample_build(tmp_path, short_names=LOGIC_CELLS)
    result = mapping.check_corner(CORNER, list(LOGIC_CELLS), build)
    assert result.passed, result.failure
    assert set(result.counts) == {INVERTER, NAND}
    netlist = (build / "map" / CORNER / "mapped.v").read_text()
    assert "DFF" not in netlist and "clk" not in netlist
    assert "create_clock -name clk -period 1000\n" in (build / "map" / CORNER / "sta" / "run.tcl").read_text()


@pytest.mark.parametrize("held", [mix for size in range(len(SEQUENTIAL_CELLS) + 1)
                                  for mix in itertools.combinations(SEQUENTIAL_CELLS, size)],
                         ids=lambda mix: "+".join(mix) or "logic")
def test_every_mix_of_sequential_kinds_maps_and_times(tmp_path, held):
    short_names = [*LOGIC_CELLS, *held]
    build = sample_build(tmp_path, short_names=short_names)
    result = mapping.check_corner(CORNER, short_names, build)
    assert result.passed, result.failure
    assert set(result.counts) == {INVERTER, NAND, *(SEQUENTIAL_CELLS[name] for name in held)}
    assert all(result.counts[SEQUENTIAL_CELLS[name]] == 4 for name in held)


@pytest.mark.parametrize("short_name", SEQUENTIAL_CELLS)
def test_a_missing_sequential_library_fails_naming_it(tmp_path, short_name):
    short_names = [*LOGIC_CELLS, short_name]
    build = sample_build(tmp_path, short_names=short_names)
    library = build / "lib" / CORNER / f"{SEQUENTIAL_CELLS[short_name]}.lib"
    library.unlink()
    result = mapping.check_corner(CORNER, short_names, build)
    assert not result.passed
    assert f"missing library {library}" in result.failure
    assert not (build / "map" / CORNER / "map.ys").exists()


def test_a_cell_with_no_kind_fails_its_corner(tmp_path):
    build = sample_build(tmp_path)
    result = mapping.check_corner(CORNER, [*corners.SAMPLE_CELLS, "NOCELLx1"], build)
    assert not result.passed and "NOCELLx1" in result.failure


# JUDGE

def test_the_mapped_stat_report_passes():
    counts = mapping.read_stat(CASES / "stat_mapped.json")
    assert counts == {FLOP: 4, INVERTER: 11, NAND: 12}
    assert mapping.judge(counts, list(corners.SAMPLE_CELLS)) == []


def test_a_stat_report_holding_an_internal_flop_fails():
    problems = mapping.judge(mapping.read_stat(CASES / "stat_dff_p.json"), list(corners.SAMPLE_CELLS))
    assert "internal cells left: $_DFF_P_" in problems
    assert f"no {FLOP} of the posedge_flop kind" in problems


def test_a_flop_mapped_to_a_cell_not_ours_fails():
    problems = mapping.judge(mapping.read_stat(CASES / "stat_made_up_flop.json"), list(corners.SAMPLE_CELLS))
    assert "cells from outside the corner's libraries: NOCELLx1_ASAP7_75t_R" in problems


def test_a_flop_cell_on_a_logic_only_corner_is_not_ours():
    counts = mapping.read_stat(CASES / "stat_mapped.json")
    assert mapping.judge(counts, list(LOGIC_CELLS)) == [f"cells from outside the corner's libraries: {FLOP}"]


def test_a_stat_report_lacking_the_flop_kind_fails():
    counts = mapping.read_stat(CASES / "stat_no_flop.json")
    assert mapping.judge(counts, list(corners.SAMPLE_CELLS)) == [f"no {FLOP} of the posedge_flop kind"]
    assert mapping.judge(counts, list(LOGIC_CELLS)) == []


@pytest.mark.parametrize("missing", [INVERTER, NAND])
def test_a_stat_report_lacking_a_logic_cell_fails(missing):
    counts = {FLOP: 4, INVERTER: 11, NAND: 12}
    del counts[missing]
    assert mapping.judge(counts, list(corners.SAMPLE_CELLS)) == [f"no {missing} of the logic kind"]


@pytest.mark.parametrize("count, passed", [(0, False), (1, True)])
def test_one_cell_of_a_kind_is_enough(count, passed):
    problems = mapping.judge({FLOP: count, INVERTER: 11, NAND: 12}, list(corners.SAMPLE_CELLS))
    assert (problems == []) == passed


@pytest.mark.parametrize("case, message", [
    ("stat_garbled.json", "is not JSON"),
    ("stat_no_design.json", "no cell counts of the design"),
    ("stat_text_count.json", "gives INVx1_ASAP7_75t_R the count '11'"),
    ("stat_wrong_total.json", "gives 26 cells in all but 27 by type"),
    ("stat_absent.json", "no stat report"),
])
def test_an_unreadable_stat_report_fails(case, message):
    with pytest.raises(MappingError, match=message):
        mapping.read_stat(CASES / case)


# YOSYS RUNS

@pytest.mark.parametrize("short_name, internal", [("DFFHQNx1", "$_DFF_P_"), ("DFFLQNx2", "$_DFF_N_"),
                                                  ("DHLx1", "$_DLATCH_P_")])
def test_a_sequential_library_withheld_from_dfflibmap_leaves_internal_cells(tmp_path, short_name, internal):
    short_names = [*LOGIC_CELLS, short_name]
    build = sample_build(tmp_path, short_names=short_names)
    define = mapping.KINDS[corners.cell_kind(short_name)].define
    counts = mapping.map_counter(library_paths(build, short_names=short_names), [], [define], tmp_path / "withheld")
    problems = mapping.judge(counts, short_names)
    assert SEQUENTIAL_CELLS[short_name] not in counts
    assert counts[internal] == 4
    assert f"internal cells left: {internal}" in problems


@pytest.mark.parametrize("short_name", MADE_UP_CELLS)
def test_a_new_kind_mapped_to_a_cell_not_ours_fails(tmp_path, short_name):
    cell = SEQUENTIAL_CELLS[short_name]
    foreign = tmp_path / "NOCELLx1_ASAP7_75t_R.lib"
    foreign.write_text((CASES / f"{cell}.lib").read_text().replace(cell, "NOCELLx1_ASAP7_75t_R"))
    build = sample_build(tmp_path, short_names=LOGIC_CELLS)
    kind = corners.cell_kind(short_name)
    counts = mapping.map_counter([*library_paths(build, short_names=LOGIC_CELLS), foreign], [foreign],
                                 [mapping.KINDS[kind].define], tmp_path / "foreign")
    assert counts["NOCELLx1_ASAP7_75t_R"] == 4
    assert mapping.judge(counts, [*LOGIC_CELLS, short_name]) == [
        "cells from outside the corner's libraries: NOCELLx1_ASAP7_75t_R", f"no {cell} of the {kind} kind"]


def test_a_run_that_writes_no_stat_report_fails(tmp_path, monkeypatch):
    build = sample_build(tmp_path)
    original = mapping.script
    monkeypatch.setattr(mapping, "script", lambda *arguments: original(*arguments).replace("tee -q -o stat.json ", ""))
    result = mapping.check_corner(CORNER, list(corners.SAMPLE_CELLS), build)
    assert not result.passed and result.failure.startswith("no stat report")


def test_a_stale_stat_report_is_removed_before_the_run(tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    shutil.copy(CASES / "stat_mapped.json", folder / mapping.STAT_FILE)
    mapping.run_yosys("stat\n", folder)
    with pytest.raises(MappingError, match="no stat report"):
        mapping.read_stat(folder / mapping.STAT_FILE)


def test_a_yosys_warning_fails(tmp_path):
    with pytest.raises(MappingError, match="implicitly declared"):
        mapping.run_yosys(f"read_verilog {CASES / 'implicit_wire.v'}\n", tmp_path)


def test_a_yosys_crash_fails(tmp_path):
    with pytest.raises(MappingError, match="Yosys exited with 1 .*nosuchpass"):
        mapping.run_yosys("nosuchpass\n", tmp_path)


def test_a_yosys_time_out_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(mapping, "TIMEOUT_S", 0.001)
    build = sample_build(tmp_path)
    result = mapping.check_corner(CORNER, list(corners.SAMPLE_CELLS), build)
    assert not result.passed and "did not finish" in result.failure


def test_a_missing_yosys_fails(tmp_path, monkeypatch):
    build = sample_build(tmp_path)
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    result = mapping.check_corner(CORNER, list(corners.SAMPLE_CELLS), build)
    assert result.failure == "Yosys (yosys) is not on PATH"


def test_a_missing_opensta_fails(tmp_path, monkeypatch):
    build = sample_build(tmp_path)
    tools = tmp_path / "tools"
    tools.mkdir()
    os.symlink(shutil.which("yosys"), tools / "yosys")
    monkeypatch.setenv("PATH", str(tools))
    result = mapping.check_corner(CORNER, list(corners.SAMPLE_CELLS), build)
    assert result.counts[FLOP] == 4
    assert result.failure == "OpenSTA (sta) is not on PATH"


# OPENSTA RUNS

def test_an_opensta_warning_on_the_mapped_counter_fails(tmp_path):
    build = sample_build(tmp_path)
    inverter = build / "lib" / CORNER / f"{INVERTER}.lib"
    text = inverter.read_text()
    assert 'related_pin : "A";' in text
    inverter.write_text(text.replace('related_pin : "A";', 'related_pin : "Z";', 1))
    result = mapping.check_corner(CORNER, list(corners.SAMPLE_CELLS), build)
    assert result.counts == {FLOP: 4, INVERTER: 11, NAND: 12}
    assert not result.passed and "OpenSTA reported" in result.failure and "port Z not found" in result.failure


def test_flops_timed_without_their_clock_fail(tmp_path):
    build = sample_build(tmp_path)
    folder = tmp_path / "map"
    mapping.map_counter(library_paths(build), library_paths(build, short_names=["DFFHQNx1"]), ["POSEDGE_FLOP"],
                        folder)
    with pytest.raises(mapping.StaError, match="OpenSTA reported"):
        mapping.time_counter(library_paths(build), folder / mapping.NETLIST_FILE, False, folder / "sta")


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(MappingError, match="no mapped netlist"):
        mapping.time_counter(library_paths(tmp_path), tmp_path / mapping.NETLIST_FILE, True, tmp_path / "sta")


# CLOCK GATE

@pytest.fixture(scope="module")
def gated_run(tmp_path_factory):
    """Build folder and result of the sample cells and ICGx2 mapped and timed at CORNER."""
    build = sample_build(tmp_path_factory.mktemp("gated"), short_names=GATED_CELLS)
    return build, mapping.check_corner(CORNER, list(GATED_CELLS), build)


def gated_report(build):
    log = (build / "map" / CORNER / "sta" / "sta.log").read_text()
    return log.split(f"\n{mapping.GATED_HEADING}\n")[1]


def test_a_clock_gate_corner_maps_the_enable_to_icgx2(gated_run):
    build, result = gated_run
    assert result.passed, result.failure
    assert set(result.counts) == {FLOP, GATE, INVERTER, NAND}
    assert result.counts[GATE] == 1 and result.counts[FLOP] == 8
    script = (build / "map" / CORNER / "map.ys").read_text()
    assert f"\nclockgate -liberty {build / 'lib' / CORNER / GATE}.lib\ndfflibmap " in script

    # the gated clock reaches four flops
    netlist = (build / "map" / CORNER / "mapped.v").read_text()
    gated_clocks = re.findall(r"\.GCLK\((\w+)\)", netlist)
    assert len(gated_clocks) == 1
    assert netlist.count(f".CLK({gated_clocks[0]})") == 4


def test_the_gated_registers_are_timed_through_icgx2(gated_run):
    build, _ = gated_run
    assert "set_propagated_clock [get_clocks clk]\n" in (build / "map" / CORNER / "sta" / "run.tcl").read_text()
    report = gated_report(build)
    mapping.check_gated_paths(report, GATE)
    assert report.count(f"/CLK ({GATE})") == report.count(f"/GCLK ({GATE})") == 2


def test_a_corner_with_every_kind_maps_and_times(tmp_path):
    short_names = [*LOGIC_CELLS, *SEQUENTIAL_CELLS, "ICGx2"]
    build = sample_build(tmp_path, short_names=short_names)
    result = mapping.check_corner(CORNER, short_names, build)
    assert result.passed, result.failure
    assert set(result.counts) == {INVERTER, NAND, FLOP, NEGEDGE_FLOP, LATCH, GATE}
    assert [result.counts[name] for name in (FLOP, NEGEDGE_FLOP, LATCH, GATE)] == [8, 4, 4, 1]


def test_a_script_without_the_clockgate_step_fails_the_judge(tmp_path, monkeypatch):
    build = sample_build(tmp_path, short_names=GATED_CELLS)
    original = mapping.script

    def ungated(*arguments):
        lines = original(*arguments).splitlines(keepends=True)
        assert sum(line.startswith("clockgate -liberty ") for line in lines) == 1
        return "".join(line for line in lines if not line.startswith("clockgate "))

    monkeypatch.setattr(mapping, "script", ungated)
    result = mapping.check_corner(CORNER, list(GATED_CELLS), build)
    assert result.failure == f"no {GATE} of the clock_gate kind"
    assert set(result.counts) == {FLOP, INVERTER, NAND} and result.counts[FLOP] == 8

    # timed as if gated, the same netlist has no gate to time through
    with pytest.raises(mapping.StaError, match=f"no {GATE} in the netlist"):
        mapping.time_counter(library_paths(build, short_names=GATED_CELLS),
                             build / "map" / CORNER / mapping.NETLIST_FILE, True, tmp_path / "sta", GATE)


def test_a_missing_clock_gate_library_fails_naming_it(tmp_path):
    build = sample_build(tmp_path, short_names=GATED_CELLS)
    library = build / "lib" / CORNER / f"{GATE}.lib"
    library.unlink()
    result = mapping.check_corner(CORNER, list(GATED_CELLS), build)
    assert not result.passed
    assert f"missing library {library}" in result.failure
    assert not (build / "map" / CORNER / "map.ys").exists()


def test_a_clock_gate_corner_without_the_positive_edge_flop_fails(tmp_path):
    short_names = [*LOGIC_CELLS, "ICGx2"]
    build = sample_build(tmp_path, short_names=short_names)
    result = mapping.check_corner(CORNER, short_names, build)
    assert result.failure == "the clock_gate kind needs the posedge_flop kind, which the cells lack"
    assert not (build / "map" / CORNER / "map.ys").exists()


@pytest.mark.parametrize("count, passed", [(0, False), (1, True)])
def test_one_clock_gate_is_enough(count, passed):
    problems = mapping.judge({FLOP: 8, GATE: count, INVERTER: 15, NAND: 12}, list(GATED_CELLS))
    assert problems == ([] if passed else [f"no {GATE} of the clock_gate kind"])


def test_a_clock_gate_on_a_corner_without_the_kind_is_not_ours():
    problems = mapping.judge({FLOP: 8, GATE: 1, INVERTER: 15, NAND: 12}, list(corners.SAMPLE_CELLS))
    assert problems == [f"cells from outside the corner's libraries: {GATE}"]


def test_a_clock_gate_not_ours_fails(tmp_path):
    foreign = tmp_path / "NOCELLx1_ASAP7_75t_R.lib"
    foreign.write_text((CASES / f"{GATE}.lib").read_text().replace(GATE, "NOCELLx1_ASAP7_75t_R"))
    build = sample_build(tmp_path)
    counts = mapping.map_counter([*library_paths(build), foreign], library_paths(build, short_names=["DFFHQNx1"]),
                                 ["POSEDGE_FLOP", "CLOCK_GATE"], tmp_path / "foreign", [foreign])
    assert counts["NOCELLx1_ASAP7_75t_R"] == 1
    assert mapping.judge(counts, list(GATED_CELLS)) == [
        "cells from outside the corner's libraries: NOCELLx1_ASAP7_75t_R", f"no {GATE} of the clock_gate kind"]


def test_a_gated_clock_timed_as_ideal_fails(tmp_path, monkeypatch, gated_run):
    build, _ = gated_run
    original = mapping.sta_commands

    def ideal(*arguments):
        commands = original(*arguments)
        assert "set_propagated_clock [get_clocks clk]\n" in commands
        return commands.replace("set_propagated_clock [get_clocks clk]\n", "")

    monkeypatch.setattr(mapping, "sta_commands", ideal)
    with pytest.raises(MappingError, match=f"path to \\S+ is not clocked through CLK to GCLK of {GATE}"):
        mapping.time_counter(library_paths(build, short_names=GATED_CELLS),
                             build / "map" / CORNER / mapping.NETLIST_FILE, True, tmp_path / "sta", GATE)


def test_a_clock_gate_without_its_clock_arc_fails(tmp_path, gated_run):
    build, _ = gated_run
    text = (CASES / f"{GATE}.lib").read_text()
    start = text.index("      timing () {", text.index("pin (GCLK)"))
    end = text.index("    }\n    pin (CLK)")
    assert text[start:end].count('related_pin : "CLK";') == 1
    library = tmp_path / f"{GATE}.lib"
    library.write_text(text[:start] + text[end:])
    with pytest.raises(mapping.StaError, match="unclocked register/latch pins"):
        mapping.time_counter([*library_paths(build), library], build / "map" / CORNER / mapping.NETLIST_FILE, True,
                             tmp_path / "sta", GATE)


def test_a_run_without_the_gated_report_fails(tmp_path, monkeypatch, gated_run):
    build, _ = gated_run
    original = mapping.sta_commands
    monkeypatch.setattr(mapping, "sta_commands", lambda *arguments: original(*arguments).replace(
        f'puts "{mapping.GATED_HEADING}"\n', ""))
    with pytest.raises(MappingError, match=f"did not report the paths to the registers behind {GATE}"):
        mapping.time_counter(library_paths(build, short_names=GATED_CELLS),
                             build / "map" / CORNER / mapping.NETLIST_FILE, True, tmp_path / "sta", GATE)


def test_a_clock_gate_timed_on_a_virtual_clock_fails(tmp_path, gated_run):
    build, _ = gated_run
    with pytest.raises(MappingError, match=f"{GATE} gates the clock of a register"):
        mapping.time_counter(library_paths(build, short_names=GATED_CELLS),
                             build / "map" / CORNER / mapping.NETLIST_FILE, False, tmp_path / "sta", GATE)
    assert not (tmp_path / "sta").exists()


def _without(word):
    return lambda report: "\n".join(line for line in report.splitlines() if word not in line)


@pytest.mark.parametrize("garble, gate, message", [
    (lambda report: "", GATE, "did not report one setup and one hold path"),
    (lambda report: "Startpoint:".join(report.split("Startpoint:")[:2]), GATE, "one setup and one hold path"),
    (lambda report: report.replace("Path Type: min", "Path Type: max"), GATE, "one setup and one hold path"),
    (lambda report: report.replace("slack (MET)", "slack"), GATE, "one setup and one hold path"),
    (lambda report: report + "No paths found.\n", GATE, "one setup and one hold path"),
    (_without("data arrival time"), GATE, "no single endpoint or no arrival"),
    (_without("Endpoint:"), GATE, "no single endpoint or no arrival"),
    (_without(f"/GCLK ({GATE})"), GATE, "is not clocked through CLK to GCLK"),
    (_without(f"/CLK ({GATE})"), GATE, "is not clocked through CLK to GCLK"),
    (lambda report: re.sub(r"Endpoint: \S+", "Endpoint: _elsewhere_", report), GATE, "path to _elsewhere_ is not"),
    (lambda report: report, "NOCELLx1_ASAP7_75t_R", "is not clocked through CLK to GCLK of NOCELLx1_ASAP7_75t_R"),
], ids=["empty", "setup only", "two setup", "no slack", "no paths", "no arrival", "no endpoint", "no GCLK",
        "no CLK", "other register", "other gate"])
def test_a_gated_report_without_the_gate_arc_fails(gated_run, garble, gate, message):
    build, _ = gated_run
    with pytest.raises(MappingError, match=message):
        mapping.check_gated_paths(garble(gated_report(build)), gate)


# COMMAND

# a sample corner that holds no cell of the small sample
AGED = "tt_0p70v_both44"


def test_map_command_passes_a_sample_corner(tmp_path, capsys):
    build = sample_build(tmp_path, AGED)
    assert cli.main(["map", "--build", str(build), "--corners", AGED]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines == [f"{AGED}  {FLOP} 4, {INVERTER} 11, {NAND} 12  PASS"]


def test_map_command_fails_when_one_corner_fails(tmp_path, capsys):
    build = sample_build(tmp_path, AGED)
    sample_build(build, "tt_0p70v_pbti44", ("INVx1",))
    assert cli.main(["map", "--build", str(build), "--corners", AGED, "tt_0p70v_pbti44"]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].endswith("  PASS")
    assert lines[1].startswith("tt_0p70v_pbti44  no cells  FAIL missing library ")


def test_map_command_checks_the_ci_corners_with_their_own_cells(monkeypatch, capsys):
    checked = []

    def record(corner_name, short_names, build_folder):
        checked.append((corner_name, tuple(short_names), build_folder))
        return mapping.Result(corner_name, {INVERTER: 1})

    monkeypatch.setattr(mapping, "check_corner", record)
    assert cli.main(["map"]) == 0
    assert checked == [(name, held, Path("build")) for name, held in corners.ci_cells().items()]

    checked.clear()
    assert cli.main(["map", "--cells", *LOGIC_CELLS, "--corners", "tt_0p60v_fresh"]) == 0
    assert checked == [("tt_0p60v_fresh", LOGIC_CELLS, Path("build"))]
    assert len(capsys.readouterr().out.splitlines()) == len(corners.ci_cells()) + 1
