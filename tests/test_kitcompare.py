import re
import shutil
from dataclasses import replace
from pathlib import Path

import pytest

from figard import cells, kitcompare
from figard.tables import Table

CASES = Path(__file__).parent / "cases" / "kitcompare"
LIBRARIES = CASES / "lib"
KIT = CASES / "kit.lib"
EXPLAINED = CASES / "explained.rst"
OURS = "DFFHQNx1_ASAP7_75t_R.lib"
NOTE = Path(__file__).parent.parent / "doc" / "kit_constraints.rst"


def _rows(folder=LIBRARIES, kit=KIT, names=("DFFHQNx1",)):
    return {row.heading: row for row in kitcompare.differences(folder, names, kit)}


def _table(grid, index_2=(5.0, 40.0)):
    return Table.from_grid((5.0, 20.0, 80.0)[:len(grid)], index_2, grid)


def _copy(tmp_path):
    """Our library folder and the kit's file, copied where a test may change them."""
    folder = tmp_path / "lib"
    shutil.copytree(LIBRARIES, folder)
    kit = tmp_path / "kit.lib"
    shutil.copy(KIT, kit)
    return folder, kit


def _edit(path, old, new):
    text = path.read_text()
    assert text.count(old) >= 1
    path.write_text(text.replace(old, new, 1))


def _drop_table(path, table_name, first_row):
    pattern = rf"\n *{table_name} \([^)]*\) \{{[^}}]*\"{re.escape(first_row)}\"[^}}]*\}}"
    text, count = re.subn(pattern, "", path.read_text())
    assert count == 1
    path.write_text(text)


# ONE TABLE

def test_exactly_three_ps_is_not_past_and_three_point_zero_one_is():
    _, past, largest, _, _, _ = kitcompare.table_difference(
        _table([[13.0, 13.01]]), _table([[10.0, 10.0]]), "case")
    assert past == 1
    assert largest == pytest.approx(3.01)

    _, past, largest, _, _, _ = kitcompare.table_difference(_table([[13.0, 7.0]]), _table([[10.0, 10.0]]), "case")
    assert past == 0
    assert largest == 3.0


@pytest.mark.parametrize("grid, largest, at, place", [
    ([[5.0, 1.0], [-2.0, 4.0]], 5.0, (0, 0), (5.0, 5.0)),
    ([[1.0, -2.0], [4.0, 5.0]], 5.0, (1, 1), (20.0, 40.0)),
    ([[1.0, -6.0], [4.0, 5.0]], -6.0, (0, 1), (5.0, 40.0)),
    ([[5.0, 1.0], [2.0, -7.0]], -7.0, (1, 1), (20.0, 40.0)),
    ([[4.0, -4.0], [1.0, 2.0]], 4.0, (0, 0), (5.0, 5.0)),
], ids=["larger_first", "larger_last", "negative", "negative_last", "equal_sizes_first"])
def test_largest_difference_keeps_its_sign_and_place(grid, largest, at, place):
    ours = _table([[10.0 + value for value in row] for row in grid])
    entries, _, found, found_at, found_place, _ = kitcompare.table_difference(
        ours, _table([[10.0, 10.0], [10.0, 10.0]]), "case")
    assert entries == 4
    assert found == pytest.approx(largest)
    assert found_at == at
    assert found_place == place


def test_median_of_an_even_count_is_the_mean_of_the_middle_two():
    *_, median = kitcompare.table_difference(_table([[1.0, 2.0], [3.0, 10.0]]), _table([[0.0, 0.0], [0.0, 0.0]]),
                                             "case")
    assert median == 2.5


def test_indices_that_differ_fail_naming_both():
    with pytest.raises(ValueError, match=r"index_2 \(5, 50\) does not hold the kit's \(5, 40\)"):
        kitcompare.table_difference(_table([[1.0, 2.0]], (5.0, 50.0)), _table([[1.0, 2.0]]), "case")


# a slew of ours between the kit's is left out of the comparison, and places are on the kit's grid
def test_an_added_slew_is_not_compared():
    ours = _table([[1.0, 99.0, 6.0]], (5.0, 20.0, 40.0))
    entries, past, largest, at, place, median = kitcompare.table_difference(ours, _table([[1.0, 2.0]]), "case")
    assert (entries, past, largest, at, place) == (2, 1, 4.0, (0, 1), (5.0, 40.0))


# LIBERTY FILES

def test_tables_of_the_cell_against_the_kit():
    rows = _rows()
    assert list(rows) == ["DFFHQNx1 D setup_rising rise_constraint", "DFFHQNx1 D setup_rising fall_constraint",
                          "DFFHQNx1 D hold_rising rise_constraint", "DFFHQNx1 D hold_rising fall_constraint"]
    exact = rows["DFFHQNx1 D setup_rising rise_constraint"]
    assert (exact.entries, exact.past, exact.largest, exact.at, exact.slews, exact.median) == \
        (6, 0, 3.0, (0, 0), (5.0, 5.0), 0.0)
    over = rows["DFFHQNx1 D setup_rising fall_constraint"]
    assert (over.past, over.at, over.slews) == (1, (2, 1), (80.0, 40.0))
    assert over.largest == pytest.approx(3.01)
    negative = rows["DFFHQNx1 D hold_rising rise_constraint"]
    assert (negative.past, negative.largest, negative.slews) == (0, -2.5, (80.0, 40.0))


def test_cells_without_state_are_left_out():
    assert len(_rows(names=("INVx1", "DFFHQNx1", "NAND2xp33"))) == 4


def test_no_sequential_cell_fails():
    with pytest.raises(ValueError, match="no setup or hold table"):
        _rows(names=("INVx1",))


def test_a_cell_without_its_liberty_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="no Liberty file of DFFHQNx1_ASAP7_75t_R"):
        _rows(folder=tmp_path)


def test_our_index_unlike_the_kits_fails(tmp_path):
    folder, kit = _copy(tmp_path)
    _edit(folder / OURS, 'index_2 ("5, 40");', 'index_2 ("5, 50");')
    with pytest.raises(ValueError, match=r"index_2 \(5, 50\) does not hold the kit's \(5, 40\)"):
        _rows(folder, kit)


@pytest.mark.parametrize("side", ["ours", "kit"])
def test_a_missing_table_fails(tmp_path, side):
    folder, kit = _copy(tmp_path)
    _drop_table(folder / OURS if side == "ours" else kit, "fall_constraint", "2.0, 4.0")
    with pytest.raises(ValueError, match="pin D hold_rising timing from CLK has no fall_constraint"):
        _rows(folder, kit)


@pytest.mark.parametrize("side", ["ours", "kit"])
def test_a_missing_group_fails(tmp_path, side):
    folder, kit = _copy(tmp_path)
    _edit(folder / OURS if side == "ours" else kit, "timing_type : hold_rising;", "timing_type : hold_falling;")
    with pytest.raises(ValueError, match="no hold_rising group on pin D from CLK"):
        _rows(folder, kit)


def test_a_kit_group_we_do_not_write_fails(tmp_path):
    folder, kit = _copy(tmp_path)
    _edit(kit, "    pin (D) {\n      direction : input;\n",
          "    pin (D) {\n      direction : input;\n      timing () {\n        related_pin : \"CLK\";\n"
          "        timing_type : recovery_rising;\n      }\n")
    with pytest.raises(ValueError, match="recovery_rising group on pin D from CLK, which the cell description"):
        _rows(folder, kit)


def test_a_table_the_description_leaves_out_fails():
    description = cells.load("DFFHQNx1")
    compared = tuple(replace(c, tables=("rise_constraint",)) if c.timing_type == "setup_rising" else c
                     for c in description.constraints)
    with pytest.raises(ValueError, match="setup_rising timing from CLK has a fall_constraint that the cell"):
        kitcompare.cell_differences(replace(description, constraint=compared), LIBRARIES / OURS, KIT)


def test_two_groups_of_one_timing_type_fail(tmp_path):
    folder, kit = _copy(tmp_path)
    _edit(kit, "timing_type : setup_rising;", "timing_type : hold_rising;")
    with pytest.raises(ValueError, match="has two hold_rising groups on pin D from CLK"):
        _rows(folder, kit)


@pytest.mark.parametrize("old, new", [
    ('"14.0, 15.0"', '"14.0"'),
    ('"14.0, 15.0"', '"14.0, x"'),
], ids=["short_row", "not_a_number"])
def test_a_garbled_table_fails(tmp_path, old, new):
    folder, kit = _copy(tmp_path)
    _edit(folder / OURS, old, new)
    with pytest.raises(ValueError, match="garbled"):
        _rows(folder, kit)


def test_a_file_that_does_not_parse_fails(tmp_path):
    folder, kit = _copy(tmp_path)
    _edit(kit, "  cell (DFFHQNx2_ASAP7_75t_R) {", "  cell (DFFHQNx2_ASAP7_75t_R {")
    with pytest.raises(ValueError, match="does not parse"):
        _rows(folder, kit)


# EXPLANATIONS

def test_a_table_past_the_bound_is_shown_with_its_explanation():
    lines = kitcompare.section(list(_rows().values()), kitcompare.read_explanations(EXPLAINED), "tt_0p70v_fresh",
                               KIT)
    text = "\n".join(lines)
    assert "| DFFHQNx1 | D | setup_rising | fall_constraint | 6 | 1 | +3.01 | 80 / 40 | +0.00 |" in text
    assert "| DFFHQNx1 | D | hold_rising | rise_constraint | 6 | 0 | -2.50 | 80 / 40 | +0.00 |" in text
    assert "### DFFHQNx1 D setup_rising fall_constraint\n\nThe slow data edge" in text
    assert "does not show this text" not in text


def test_a_table_past_the_bound_without_an_explanation_fails():
    explanations = kitcompare.read_explanations(EXPLAINED)
    del explanations["DFFHQNx1 D setup_rising fall_constraint"]
    with pytest.raises(ValueError, match="no explanation of DFFHQNx1 D setup_rising fall_constraint"):
        kitcompare.section(list(_rows().values()), explanations, "tt_0p70v_fresh", KIT)


def test_no_table_past_the_bound_is_said():
    rows = [row for row in _rows().values() if not row.past]
    assert "No table has an entry past 3 ps." in kitcompare.section(rows, {}, "tt_0p70v_fresh", KIT)


@pytest.mark.parametrize("text, problem", [
    ("Title\n=====\n\nDFFHQNx1 D setup_rise rise_constraint\n--------------------------------------\n\nText.\n",
     "is not a cell, pin, timing type"),
    ("DFFHQNx1 D setup_rising rise_constraint\n---------------------------------------\n\n"
     "Notes\n=====\n\nText.\n", "has no text"),
    ("DFFHQNx1 D setup_rising rise_constraint\n---------------------------------------\n\nOne.\n\n"
     "DFFHQNx1 D setup_rising rise_constraint\n---------------------------------------\n\nTwo.\n", "given twice"),
], ids=["unknown_timing_type", "no_text", "twice"])
def test_garbled_explanations_fail(tmp_path, text, problem):
    path = tmp_path / "note.rst"
    path.write_text(text)
    with pytest.raises(ValueError, match=problem):
        kitcompare.read_explanations(path)


def test_a_missing_note_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="no note"):
        kitcompare.read_explanations(tmp_path / "note.rst")


def test_explanation_ends_before_the_overline_of_the_next_heading(tmp_path):
    path = tmp_path / "note.rst"
    path.write_text("DFFHQNx1 D setup_rising rise_constraint\n---------------------------------------\n\nOne.\n\n"
                    "=====\nNotes\n=====\n")
    assert kitcompare.read_explanations(path) == {"DFFHQNx1 D setup_rising rise_constraint": "One."}


def test_the_committed_note_reads():
    kitcompare.read_explanations(NOTE)


# KIT GROUPS UNDER WHEN
# The kit repeats ICGx2's setup and hold groups under a when condition beside the unconditional ones.

SETUP_GROUP = re.compile(r"\n( *)timing \(\) \{\n *related_pin : \"CLK\";\n *timing_type : setup_rising;.*?\n\1\}",
                         re.DOTALL)


def _setup_group(kit):
    match = SETUP_GROUP.search(kit.read_text())
    assert match
    return match


def _with_when(group, when, old="10.0, 12.0", new="30.0, 32.0"):
    text = group.replace("timing_type : setup_rising;", f'timing_type : setup_rising;\n        when : "{when}";')
    return text.replace(old, new)


def test_a_group_under_when_beside_the_unconditional_one_is_not_compared(tmp_path):
    folder, kit = _copy(tmp_path)
    expected = _rows(folder, kit)
    group = _setup_group(kit).group(0)
    kit.write_text(kit.read_text().replace(group, _with_when(group, "!SE") + group, 1))
    assert _rows(folder, kit) == expected


def test_a_lone_group_under_when_is_compared(tmp_path):
    folder, kit = _copy(tmp_path)
    group = _setup_group(kit).group(0)
    kit.write_text(kit.read_text().replace(group, _with_when(group, "!SE"), 1))
    assert _rows(folder, kit)["DFFHQNx1 D setup_rising rise_constraint"].largest != \
        _rows()["DFFHQNx1 D setup_rising rise_constraint"].largest


def test_two_groups_under_when_and_none_without_fail(tmp_path):
    folder, kit = _copy(tmp_path)
    group = _setup_group(kit).group(0)
    kit.write_text(kit.read_text().replace(group, _with_when(group, "!SE") + _with_when(group, "SE"), 1))
    with pytest.raises(ValueError, match="2 setup_rising groups on pin D from CLK under when conditions and none"):
        _rows(folder, kit)
