import csv
import re
import shutil
from pathlib import Path

import pytest

from figard import derate
from figard.corners import parse
from figard.derate import INCREASE, RATIO, Derate
from figard.tables import Table

SLEWS = (10.0, 20.0, 40.0)
LOADS = (1.0, 2.0, 4.0)


def _derate(kind, fresh, aged, timing_type="rising_edge", table_name="cell_rise", cell="DFFHQNx1_ASAP7_75t_R",
            index_1=SLEWS, index_2=LOADS, corner="tt_0p70v_nbti44"):
    return derate.derate_table(kind, Table.from_grid(index_1, index_2, fresh) if index_2 else
                               Table.from_vector(index_1, [row[0] for row in fresh]),
                               Table.from_grid(index_1, index_2, aged) if index_2 else
                               Table.from_vector(index_1, [row[0] for row in aged]),
                               corner=corner, fresh_corner="tt_0p70v_fresh", cell=cell, pin="QN", related_pin="CLK",
                               timing_type=timing_type, table_name=table_name)


FRESH = ((10.0, 12.0, 16.0), (11.0, 13.5, 18.0), (13.0, 16.0, 21.0))
AGED = ((11.0, 13.0, 17.0), (12.5, 15.0, 19.0), (14.0, 18.0, 26.0))


# ENTRIES

def test_ratio_of_two_entries_by_hand():
    table = _derate(RATIO, FRESH, AGED)
    assert table.values[2][2] == pytest.approx(26.0 / 21.0)
    assert table.values[0][0] == pytest.approx(1.1)


def test_ratio_is_not_given_just_under_one_ps():
    assert derate.ratio_entry(0.999, 2.0) is None
    assert derate.ratio_entry(1.0, 2.0) == 2.0


@pytest.mark.parametrize("fresh, aged, increase", [(-3.4, -1.2, 2.2), (0.05, 1.05, 1.0), (0.0, -0.3, -0.3)])
def test_constraint_increase_across_zero(fresh, aged, increase):
    table = _derate(INCREASE, ((fresh, 1.0, 1.0),) * 3, ((aged, 1.0, 1.0),) * 3, "setup_rising", "rise_constraint")
    assert table.values[0][0] == pytest.approx(increase)
    assert derate.summarise(table).least == pytest.approx(min(0.0, increase))


def test_indices_that_differ_fail():
    with pytest.raises(ValueError, match="indices differ"):
        derate.derate_table(RATIO, Table.from_grid(SLEWS, LOADS, FRESH), Table.from_grid(SLEWS, (1.0, 2.0, 5.0), AGED),
                            corner="tt_0p70v_nbti44", fresh_corner="tt_0p70v_fresh", cell="X", pin="Y",
                            related_pin="A", timing_type="combinational", table_name="cell_rise")


# SUMMARY

@pytest.mark.parametrize("swap", [False, True])
def test_greatest_and_where_in_both_orders(swap):
    aged = [list(row) for row in FRESH]
    high, low = ((0, 1), (2, 0)) if swap else ((2, 0), (0, 1))
    aged[high[0]][high[1]] = FRESH[high[0]][high[1]] * 1.5
    aged[low[0]][low[1]] = FRESH[low[0]][low[1]] * 1.2
    summary = derate.summarise(_derate(RATIO, FRESH, aged))
    assert summary.greatest == pytest.approx(1.5)
    assert summary.at == (SLEWS[high[0]], LOADS[high[1]])
    assert summary.least == pytest.approx(1.0)
    assert summary.median == pytest.approx(1.0)
    assert summary.given == summary.entries == 9


def test_a_table_with_no_ratio_fails():
    with pytest.raises(ValueError, match="no entry has a ratio"):
        derate.summarise(_derate(RATIO, ((0.5,) * 3,) * 3, ((0.6,) * 3,) * 3))


# INTERPOLATION

def test_derate_off_the_grid_in_both_axes_and_the_last_interval():
    table = _derate(RATIO, FRESH, AGED)
    ratios = table.values
    # corners all differ
    assert len({ratios[i][j] for i in (0, 2) for j in (0, 2)}) == 4
    assert table.at((15.0, 1.5)) == pytest.approx(sum(ratios[i][j] for i in (0, 1) for j in (0, 1)) / 4)
    u, v = 0.75, 0.25  # slew 35 in the last interval, load 2.5
    expected = ((1 - u) * (1 - v) * ratios[1][1] + (1 - u) * v * ratios[1][2] + u * (1 - v) * ratios[2][1]
                + u * v * ratios[2][2])
    assert table.at((35.0, 2.5)) == pytest.approx(expected)


def test_derate_of_one_variable_in_the_last_interval():
    fresh = ((40.0,), (30.0,), (25.0,))
    aged = ((42.0,), (33.0,), (29.0,))
    table = _derate(INCREASE, fresh, aged, "min_pulse_width", "rise_constraint", index_2=())
    assert table.at((35.0,)) == pytest.approx(0.25 * 3.0 + 0.75 * 4.0)


def test_a_hole_under_the_point_gives_no_derate():
    fresh = [list(row) for row in FRESH]
    fresh[2][2] = 0.9
    table = _derate(RATIO, fresh, AGED)
    assert table.values[2][2] is None
    assert table.at((35.0, 3.0)) is None
    assert table.at((15.0, 1.5)) is not None


def test_playback_of_a_ratio_and_an_increase():
    ratio = _derate(RATIO, FRESH, AGED)
    assert derate.playback(ratio, 10.0, (10.0, 1.0)) == pytest.approx(11.0)
    increase = _derate(INCREASE, FRESH, AGED, "hold_rising", "rise_constraint")
    assert derate.playback(increase, -2.0, (10.0, 1.0)) == pytest.approx(-1.0)


# SCRIPT FIGURES

def _cell_tables(rise, fall, setup, hold, cell="DFFHQNx1_ASAP7_75t_R"):
    def scaled(factor):
        return tuple(tuple(value * factor for value in row) for row in FRESH)

    def shifted(step):
        return tuple(tuple(value + step for value in row) for row in FRESH)

    return [_derate(RATIO, FRESH, scaled(rise), table_name="cell_rise", cell=cell),
            _derate(RATIO, FRESH, scaled(fall), table_name="cell_fall", cell=cell),
            _derate(INCREASE, FRESH, shifted(setup), "setup_rising", "rise_constraint", cell=cell),
            _derate(INCREASE, FRESH, shifted(hold), "hold_rising", "fall_constraint", cell=cell)]


@pytest.mark.parametrize("swap", [False, True])
def test_script_takes_the_greatest_ratio_and_increase_in_both_orders(swap):
    first, second = _cell_tables(1.10, 1.02, 2.0, 0.5), _cell_tables(1.05, 1.08, 3.5, 0.2)
    tables = second + first if swap else first + second
    figures = derate.script_figures(tables)
    assert figures.ratios["DFFHQNx1_ASAP7_75t_R"] == pytest.approx((1.10, 1.08))
    assert figures.setup_increase == pytest.approx(3.5)
    assert figures.hold_increase == pytest.approx(0.5)


def test_script_never_speeds_a_cell_or_shrinks_a_margin():
    figures = derate.script_figures(_cell_tables(0.97, 0.99, -1.0, -0.4))
    assert figures.ratios["DFFHQNx1_ASAP7_75t_R"] == (1.0, 1.0)
    assert figures.setup_increase == 0.0 and figures.hold_increase == 0.0


def test_script_needs_both_edges():
    with pytest.raises(ValueError, match="one output edge"):
        derate.script_figures(_cell_tables(1.1, 1.1, 0.0, 0.0)[:1])


# CORNERS AND FILES

def test_an_aged_corner_needs_its_fresh_corner():
    made, left = derate.derated_corners([parse(name) for name in
                                         ("tt_0p70v_fresh", "tt_0p70v_pbti44", "tt_0p50v_both44")])
    assert [corner.name for corner in made] == ["tt_0p70v_pbti44"]
    assert [corner.name for corner in left] == ["tt_0p50v_both44"]


def test_a_missing_library_fails(tmp_path):
    from figard.characterise import Build
    with pytest.raises(FileNotFoundError, match="no Liberty file"):
        derate.corner_derates(["INVx1"], parse("tt_0p70v_nbti44"), Build(tmp_path))


def test_a_garbled_library_fails(tmp_path):
    from figard.characterise import Build
    for corner in ("tt_0p70v_fresh", "tt_0p70v_nbti44"):
        folder = tmp_path / "lib" / corner
        folder.mkdir(parents=True)
        (folder / "INVx1_ASAP7_75t_R.lib").write_text("library (x) { cell (INVx1_ASAP7_75t_R) { ")
    with pytest.raises(ValueError, match="does not parse"):
        derate.corner_derates(["INVx1"], parse("tt_0p70v_nbti44"), Build(tmp_path))


def test_tables_are_written_one_row_an_entry(tmp_path):
    fresh = [list(row) for row in FRESH]
    fresh[0][0] = 0.5
    [path] = derate.write_tables([_derate(RATIO, fresh, AGED)], tmp_path)
    rows = list(csv.DictReader(path.open()))
    assert len(rows) == 9
    assert rows[0]["derate"] == ""
    assert float(rows[8]["derate"]) == pytest.approx(26.0 / 21.0, abs=1e-5)
    assert (rows[8]["index_1"], rows[8]["index_2"]) == ("40", "4")


def test_pulse_tables_on_differing_indices_meet_on_their_union():
    fresh = Table.from_vector((10.0, 20.0, 40.0), (30.0, 34.0, 42.0))
    aged = Table.from_vector((10.0, 30.0, 40.0), (33.0, 40.0, 46.0))
    table = derate.derate_table(INCREASE, fresh, aged, corner="tt_0p70v_both44", fresh_corner="tt_0p70v_fresh",
                                cell="DFFHQNx1_ASAP7_75t_R", pin="CLK", related_pin="CLK",
                                timing_type="min_pulse_width", table_name="rise_constraint")
    assert table.index_1 == (10.0, 20.0, 30.0, 40.0)
    # 20 ps is the fresh table's own entry, 30 ps the aged table's
    assert [row[0] for row in table.values] == pytest.approx([3.0, (33.0 + 40.0) / 2 - 34.0, 40.0 - 38.0, 4.0])


# AGAINST THE TEXT OF THE SAMPLE LIBRARIES

def _entries(text, timing_type, table_name):
    """The rows of one table read straight from the Liberty text, apart from the library parser."""
    start = text.index(f"timing_type : {timing_type};")
    block = text[text.index(f"{table_name} (", start):]
    block = block[:block.index(");")]
    return [[float(value) for value in row.split(",")] for row in re.findall(r'"([^"]+)"', block)]


def test_a_ratio_and_a_setup_increase_read_from_the_sample_library_text(tmp_path):
    from figard.characterise import Build
    samples = Path(__file__).resolve().parent.parent / "lib" / "samples"
    name = "DFFHQNx1_ASAP7_75t_R.lib"
    for corner in ("tt_0p70v_fresh", "tt_0p70v_both44"):
        (tmp_path / "lib" / corner).mkdir(parents=True)
        shutil.copy(samples / corner / name, tmp_path / "lib" / corner / name)
    fresh, aged = ((samples / corner / name).read_text() for corner in ("tt_0p70v_fresh", "tt_0p70v_both44"))
    found = {(d.timing_type, d.table_name): d for d in
             derate.corner_derates(["DFFHQNx1"], parse("tt_0p70v_both44"), Build(tmp_path))}

    ratio = _entries(aged, "rising_edge", "cell_fall")[3][4] / _entries(fresh, "rising_edge", "cell_fall")[3][4]
    assert found[("rising_edge", "cell_fall")].values[3][4] == pytest.approx(ratio, rel=1e-9)
    increase = (_entries(aged, "setup_rising", "rise_constraint")[5][1]
                - _entries(fresh, "setup_rising", "rise_constraint")[5][1])
    assert found[("setup_rising", "rise_constraint")].values[5][1] == pytest.approx(increase, abs=1e-9)
    # an aged flop is slower and needs more setup time at this entry
    assert ratio > 1.01 and increase > 0.1


@pytest.mark.parametrize("value, step, written", [(1.45002, 1e-4, 1.4501), (1.4500, 1e-4, 1.45), (1.1, 1e-4, 1.1),
                                                  (43.635000000000005, 1e-3, 43.635), (43.6351, 1e-3, 43.636),
                                                  (0.0, 1e-3, 0.0)])
def test_script_figures_are_rounded_up_to_their_step(value, step, written):
    assert derate.up(value, step) == pytest.approx(written, abs=1e-12)
    assert derate.up(value, step) >= value - 1e-12


# COMMAND

def _sample_build(tmp_path, corners_used=("tt_0p70v_fresh", "tt_0p70v_both44")):
    samples = Path(__file__).resolve().parent.parent / "lib" / "samples"
    for corner in corners_used:
        shutil.copytree(samples / corner, tmp_path / "lib" / corner)
    return tmp_path


def test_command_writes_tables_scripts_and_report(tmp_path, capsys):
    from figard import cli
    build = _sample_build(tmp_path)
    report = tmp_path / "derate.md"
    assert cli.main(["derate", "--build", str(build), "--corners", "tt_0p70v_fresh", "tt_0p70v_both44",
                     "--report", str(report)]) == 0
    assert (build / "derate" / "tt_0p70v_both44.csv").is_file()
    script = (build / "derate" / "sta" / "derate_tt_0p70v_both44.tcl").read_text()
    assert "generated by figard derate" in script
    text = report.read_text()
    assert "## DFFHQNx1_ASAP7_75t_R" in text
    assert "| tt_0p70v_both44 |" in text and "| PASS |" in text
    assert "Not fitted: no supply and mode has its fresh, 10, 20 and 44 mV corners" in text


def test_command_without_the_path_cells_still_writes_the_script(tmp_path, capsys):
    from figard import cli
    build = _sample_build(tmp_path)
    assert cli.main(["derate", "--build", str(build), "--cells", "INVx1", "--corners", "tt_0p70v_fresh",
                     "tt_0p70v_both44"]) == 0
    assert "set_timing_derate" in (build / "derate" / "sta" / "derate_tt_0p70v_both44.tcl").read_text()
    assert "The derate script was not timed" in capsys.readouterr().out


def test_command_needs_a_fresh_corner(tmp_path, capsys):
    from figard import cli
    build = _sample_build(tmp_path, ("tt_0p70v_both44",))
    assert cli.main(["derate", "--build", str(build), "--corners", "tt_0p70v_both44"]) == 2
    err = capsys.readouterr().err
    assert "not derated: tt_0p70v_both44, its fresh corner tt_0p70v_fresh is not among the corners" in err
    assert "no aged corner has its fresh corner among the corners" in err
