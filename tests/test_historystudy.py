from pathlib import Path

import pytest

from figard import cells, historystudy
from figard.historystudy import Entry, candidates, decide, listed_in, report, subgrid

REPORT = Path(__file__).resolve().parent.parent / "reports" / "history_study.md"


def _entry(answers, table="D setup_falling fall_constraint", point=(40.0, 40.0), cell="DHLx1_ASAP7_75t_R",
           corner="tt_0p50v_both44"):
    return Entry(corner, cell, table, point, dict(answers))


# CANDIDATES

def test_candidates_follow_the_cells_logic():
    assert candidates(cells.load("DHLx1")) == ("same", "other", "settled", "closed")
    assert candidates(cells.load("ICGx2")) == ("same", "other", "settled", "closed")
    assert candidates(cells.load("DFFHQNx1")) == ("same", "settled", "closed")
    assert candidates(cells.load("INVx1")) == ("same",)


def test_subgrid_takes_first_middle_and_last():
    assert subgrid((5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0)) == (5.0, 40.0, 320.0)
    with pytest.raises(ValueError, match="no middle"):
        subgrid((5.0, 10.0))


# DECISION
# A history joins the list when it needs more than the search tolerance (0.2 ps) over every history listed so far.

@pytest.mark.parametrize("extra, listed", [(0.2, ["same"]), (0.21, ["same", "settled"])])
def test_a_history_just_past_the_tolerance_is_listed(extra, listed):
    entries = [_entry({"same": 10.0, "other": 9.0, "settled": 10.0 + extra})]
    assert [history for history, _, _ in decide(entries, "DHLx1_ASAP7_75t_R")] == listed


@pytest.mark.parametrize("other, settled, first", [(14.0, 12.0, "other"), (12.0, 14.0, "settled")])
def test_the_history_that_needs_most_comes_first_in_both_orders(other, settled, first):
    entries = [_entry({"same": 10.0, "other": other, "settled": settled})]
    decided = decide(entries, "DHLx1_ASAP7_75t_R")
    assert [history for history, _, _ in decided] == ["same", first]
    assert decided[1][1] == pytest.approx(4.0)


def test_a_second_history_is_listed_where_it_needs_more_than_the_first_one_listed():
    entries = [_entry({"same": 10.0, "other": 9.0, "settled": 14.0}),
               _entry({"same": 10.0, "other": 16.0, "settled": 11.0}, point=(5.0, 5.0))]
    decided = decide(entries, "DHLx1_ASAP7_75t_R")
    assert [history for history, _, _ in decided] == ["same", "other", "settled"]
    assert decided[2][1] == pytest.approx(4.0)


@pytest.mark.parametrize("settled, closed, first", [(14.0, 15.0, "closed"), (15.0, 14.0, "settled")])
def test_a_flop_lists_the_closed_start_by_the_same_rule_in_both_orders(settled, closed, first):
    entries = [_entry({"same": 10.0, "settled": settled, "closed": closed}, cell="DFFHQNx1_ASAP7_75t_R",
                      table="D setup_rising fall_constraint")]
    decided = decide(entries, "DFFHQNx1_ASAP7_75t_R")
    assert [history for history, _, _ in decided] == ["same", first]
    assert decided[1][1] == pytest.approx(5.0)


def test_equal_histories_list_one_of_them():
    entries = [_entry({"same": 10.0, "other": 13.0, "settled": 13.0})]
    assert [history for history, _, _ in decide(entries, "DHLx1_ASAP7_75t_R")] == ["same", "other"]


def test_a_history_that_does_not_apply_is_left_out_at_that_point():
    entries = [_entry({"same": 10.0, "settled": 10.5}, table="CLK min_pulse_width rise_constraint", point=(40.0,))]
    assert [history for history, _, _ in decide(entries, "DHLx1_ASAP7_75t_R")] == ["same", "settled"]


@pytest.mark.parametrize("answers", [{"other": 1.0}, {"same": float("nan")}, {"same": "1"}, {"same": 1.0, "old": 2.0},
                                     {"same": True}])
def test_garbled_answers_fail(answers):
    with pytest.raises(ValueError, match="garbled answers"):
        decide([_entry(answers)], "DHLx1_ASAP7_75t_R")


def test_a_cell_the_study_lacks_fails():
    with pytest.raises(ValueError, match="no entry of ICGx2"):
        decide([_entry({"same": 1.0})], "ICGx2_ASAP7_75t_R")


# REPORT

def test_the_report_names_each_cells_histories():
    entries = [_entry({"same": 10.0, "other": 9.0, "settled": 14.0}),
               _entry({"same": 3.0, "settled": 3.1}, cell="DFFHQNx1_ASAP7_75t_R", table="D setup_rising rise_constraint")]
    text = report(entries, ["tt_0p50v_both44"])
    assert "| tt_0p50v_both44 | DHLx1_ASAP7_75t_R | D setup_falling fall_constraint | 1 | settled | +4.00 |" in text
    assert listed_in(text) == {"DHLx1_ASAP7_75t_R": ("same", "settled"), "DFFHQNx1_ASAP7_75t_R": ("same",)}


def test_a_report_without_a_decision_table_fails():
    with pytest.raises(ValueError, match="no decision table"):
        listed_in("# History study\n\nnothing here\n")


# The committed study decides which histories each cell lists.
def test_every_cell_lists_the_histories_of_the_committed_study():
    decided = listed_in(REPORT.read_text())
    for name in cells.available():
        description = cells.load(name)
        if description.cell in decided:
            assert description.histories == decided[description.cell], name
        else:
            assert description.histories == ("same",), name


# COMMAND

def test_the_command_writes_the_report_with_its_generator(tmp_path, monkeypatch, capsys):
    from figard import cli
    entries = [_entry({"same": 10.0, "other": 9.0, "settled": 14.0})]
    monkeypatch.setattr(historystudy, "study", lambda *arguments: entries)
    path = tmp_path / "reports" / "history_study.md"
    assert cli.main(["history-study", "--cells", "DHLx1", "--corners", "tt_0p50v_both44", "--build", str(tmp_path),
                     "--report", str(path)]) == 0
    text = path.read_text()
    assert text.startswith("# History study\n\nGenerated by `figard history-study --cells DHLx1 --corners "
                           "tt_0p50v_both44`.")
    assert text.endswith(capsys.readouterr().out)
    assert listed_in(text) == {"DHLx1_ASAP7_75t_R": ("same", "settled")}


def test_a_failed_search_writes_no_report(tmp_path, monkeypatch, capsys):
    from figard import cli

    def failing(*arguments):
        raise ValueError("1 points failed, first DHLx1_ASAP7_75t_R D setup_falling fall_constraint")
    monkeypatch.setattr(historystudy, "study", failing)
    path = tmp_path / "history_study.md"
    assert cli.main(["history-study", "--cells", "DHLx1", "--corners", "tt_0p50v_both44", "--build", str(tmp_path),
                     "--report", str(path)]) == 2
    assert "1 points failed" in capsys.readouterr().err
    assert not path.exists()
