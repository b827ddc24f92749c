import pytest

from figard import cells, cli, gridstudy, jobs, kit, liberty, verify, written
from figard.characterise import Build
from figard.constraints import TABLES, Point
from figard.corners import parse
from figard.gridstudy import Centre, Study, exceeds, grid_centres, half_bound, proposals, report
from figard.results import CellResult, ConstraintTables, PinCapacitance, TimingArc
from figard.tables import Table

FRESH = parse("tt_0p50v_fresh")
AGED = parse("tt_0p50v_both44")


# FLAGGING RULE

# the half bound is 2 % above 40 ps and 0.8 ps below it for delay and slew, and 0.8 ps for constraints
@pytest.mark.parametrize("direct, error, constraint, expected", [
    (100.0, 1.99, False, False),
    (100.0, 2.01, False, True),
    (100.0, -1.99, False, False),
    (100.0, -2.01, False, True),
    (20.0, 0.79, False, False),
    (20.0, 0.81, False, True),
    (20.0, -0.79, False, False),
    (20.0, -0.81, False, True),
    (100.0, 0.79, True, False),
    (100.0, 0.81, True, True),
    (-5.0, -0.79, True, False),
    (-5.0, -0.81, True, True),
])
def test_exceeds_half_bound(direct, error, constraint, expected):
    assert exceeds(direct + error, direct, constraint) is expected


def test_half_bound_of_a_constraint_does_not_grow_with_its_value():
    assert half_bound(200.0) == pytest.approx(4.0)
    assert half_bound(200.0, constraint=True) == 0.8


def test_centres_of_a_table_of_two_variables():
    assert grid_centres((10.0, 20.0, 40.0), (1.0, 3.0)) == [((0, 0), (15.0, 2.0)), ((1, 0), (30.0, 2.0))]


def test_midpoints_of_a_table_of_one_variable():
    assert grid_centres((5.0, 10.0, 20.0)) == [((0,), (7.5,)), ((1,), (15.0,))]


@pytest.mark.parametrize("indices", [((5.0,), ()), ((5.0, 10.0), (3.0,))])
def test_centres_need_an_interval(indices):
    with pytest.raises(ValueError, match="no interval"):
        grid_centres(*indices)


def _study(centres, constraint=False, indices=((10.0, 20.0, 40.0, 80.0), (1.0, 2.0, 4.0))):
    return Study("tt_0p50v_both44", "INVx1_ASAP7_75t_R", "A->Y cell_rise", "delay_template_7x7", indices,
                 ("ps", "fF"), constraint, centres)


def test_a_flagged_centre_marks_an_interval_of_both_axes():
    entry = _study([Centre((1, 0), (30.0, 1.5), 102.1, 100.0), Centre((2, 1), (60.0, 3.0), 101.9, 100.0)])
    assert entry.flagged == [(1, 0)]
    assert entry.intervals() == [[1], [0]]


def test_a_constraint_centre_past_0p8_ps_is_flagged_whatever_its_value():
    entry = _study([Centre((1, 0), (30.0, 1.5), 100.81, 100.0, True), Centre((2, 1), (60.0, 3.0), 100.79, 100.0, True)],
                   constraint=True)
    assert entry.intervals() == [[1], [0]]


def test_a_flagged_interval_of_one_variable_marks_one_axis():
    entry = Study("tt_0p50v_both44", "DFFHQNx1_ASAP7_75t_R", "CLK min_pulse_width rise_constraint",
                  "mpw_constraint_template_7x7", ((5.0, 10.0, 20.0),), ("ps",), True,
                  [Centre((0,), (7.5,), 31.0, 30.0, True), Centre((1,), (15.0,), 30.5, 30.0, True)])
    assert entry.intervals() == [[0]]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_centre_is_the_largest_share_of_half_the_bound_in_either_order(order):
    # 1.5 ps on 20 ps is 1.9 of its 0.8 ps, 3 ps on 200 ps 0.75 of its 4 ps
    centres = [Centre((0, 0), (15.0, 1.5), 21.5, 20.0), Centre((2, 1), (60.0, 3.0), 197.0, 200.0)]
    found = _study([centres[position] for position in order]).worst
    assert found.point == (15.0, 1.5)
    assert found.share == pytest.approx(1.875)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_of_two_large_centres_is_the_larger_in_either_order(order):
    centres = [Centre((0, 0), (15.0, 1.5), 97.0, 100.0), Centre((1, 0), (30.0, 1.5), 104.0, 100.0)]
    found = _study([centres[position] for position in order]).worst
    assert found.difference == pytest.approx(4.0)
    assert found.point == (30.0, 1.5)


def test_proposal_joins_the_corners_and_adds_midpoints():
    fresh = _study([Centre((2, 0), (60.0, 1.5), 105.0, 100.0)])
    fresh.corner = "tt_0p50v_fresh"
    aged = _study([Centre((1, 1), (30.0, 3.0), 105.0, 100.0), Centre((2, 1), (60.0, 3.0), 105.0, 100.0)])
    found = proposals([fresh, aged])
    assert found == {("delay_template_7x7", 1): ("ps", [10.0, 20.0, 40.0, 80.0], [30.0, 60.0]),
                     ("delay_template_7x7", 2): ("fF", [1.0, 2.0, 4.0], [1.5, 3.0])}


# REPORT

def test_report_has_a_row_each_and_the_proposed_indices():
    entries = [_study([Centre((1, 0), (30.0, 1.5), 102.5, 100.0), Centre((2, 1), (60.0, 3.0), 100.5, 100.0)]),
               Study("tt_0p50v_both44", "DFFHQNx1_ASAP7_75t_R", "CLK min_pulse_width rise_constraint",
                     "mpw_constraint_template_7x7", ((5.0, 10.0, 20.0),), ("ps",), True,
                     [Centre((0,), (7.5,), 30.5, 30.0, True), Centre((1,), (15.0,), 29.5, 30.0, True)])]
    lines = report(entries, ["tt_0p50v_both44"]).splitlines()
    assert lines[0].startswith("| corner |") and set(lines[1]) == {"|", "-"}
    cells_of = [[cell.strip() for cell in line.strip("|").split("|")] for line in lines[2:4]]
    assert all(len(row) == lines[0].count("|") - 1 for row in cells_of)
    assert cells_of[0] == ["tt_0p50v_both44", "INVx1_ASAP7_75t_R", "A->Y cell_rise", "2", "+2.50", "+2.50", "2.00",
                           "30 ps / 1.5 fF", "1", "20-40", "1-2"]
    assert cells_of[1] == ["tt_0p50v_both44", "DFFHQNx1_ASAP7_75t_R", "CLK min_pulse_width rise_constraint", "2",
                           "+0.50", "", "0.80", "7.5 ps", "0", "", ""]
    assert lines[4] == ""
    assert lines[5].startswith("Proposed indices over tt_0p50v_both44.")
    assert lines[-3:] == [
        "| delay_template_7x7 | index_1 | ps | 30 | 10, 20, 30, 40, 80 |",
        "| delay_template_7x7 | index_2 | fF | 1.5 | 1, 1.5, 2, 4 |",
        "| mpw_constraint_template_7x7 | index_1 | ps | none | 5, 10, 20 |",
    ]


def test_report_says_in_one_line_that_nothing_is_flagged():
    text = report([_study([Centre((1, 0), (30.0, 1.5), 101.5, 100.0)])], ["tt_0p50v_fresh", "tt_0p50v_both44"])
    assert text.splitlines()[-1] == ("No grid-cell centre is past half the bound at tt_0p50v_fresh, tt_0p50v_both44, "
                                     "so no index needs a new point.")
    assert "Proposed" not in text


def test_report_refuses_an_incomplete_study():
    entry = _study([Centre((1, 0), (30.0, 1.5), 101.5, 100.0)])
    entry.failures.append("MeasureError: edge A did not settle")
    with pytest.raises(ValueError, match="failed"):
        report([entry], ["tt_0p50v_both44"])
    with pytest.raises(ValueError, match="has no centre"):
        report([_study([])], ["tt_0p50v_both44"])


# STUDY, WITH THE POOL STOOD IN FOR

def _ramp(index_1, index_2, offset):
    return Table.from_grid(index_1, index_2, [[offset + 1.5 * i + 0.25 * j for j in range(len(index_2))]
                                              for i in range(len(index_1))])


def _write(folder, short_name, corner):
    description = cells.load(short_name)
    header = kit.read_header()
    delay = header.template("delay_template_7x7").indices
    arcs = [TimingArc(arc.pin, arc.related_pin, arc.timing_type, arc.timing_sense,
                      {name: _ramp(*delay, 20.0 + m) for m, name in enumerate(liberty.TABLES)})
            for arc in description.arc]
    constraints = []
    for constraint in description.constraint:
        indices = header.template(constraint.template).indices
        if constraint.timing_type == "min_pulse_width":
            tables = {name: Table.from_vector(indices[0], [30.0 + i for i in range(len(indices[0]))])
                      for name in TABLES}
        else:
            tables = {name: _ramp(*indices, 5.0) for name in TABLES}
        constraints.append(ConstraintTables(constraint.pin, constraint.related_pin, constraint.timing_type, tables))
    result = CellResult(description.cell, corner, {pin.name: PinCapacitance(0.5, 0.5) for pin in description.inputs},
                        arcs, constraints)
    return liberty.write_file(folder / "lib" / corner.name / f"{description.cell}.lib", result, description, header)


FIGURE_VALUES = {"rise_delay": 1.0, "rise_transition": 2.0, "fall_delay": 3.0, "fall_transition": 4.0}


def test_every_centre_goes_to_the_pool_and_comes_back_in_its_study(tmp_path, monkeypatch):
    _write(tmp_path, "DFFHQNx1", AGED)
    seen = []

    def run_all(context, tasks, jobs_count=None, weight=None):
        seen.extend(tasks)
        values = []
        for function, arguments in tasks:
            if function is verify.arc_point_task:
                values.append(FIGURE_VALUES)
            else:
                values.append(Point(arguments[-1] + (1.0 if arguments[5] == (7.5, 7.5) else 0.0), 4))
        values[-1] = None
        return values, [(len(tasks) - 1, RuntimeError("no convergence"))]

    monkeypatch.setattr(jobs, "run_all", run_all)
    studies = gridstudy.study(["DFFHQNx1"], [AGED], Build(tmp_path), 2)

    assert [entry.table for entry in studies] == (
        [f"CLK->QN {name}" for name in written.FIGURES]
        + [f"{pin} {kind} {name}" for pin, kind in (("D", "setup_rising"), ("D", "hold_rising"),
                                                     ("CLK", "min_pulse_width")) for name in TABLES])
    assert len(seen) == 36 + 4 * 36 + 2 * 6
    assert {function for function, _ in seen} == {verify.arc_point_task, verify.setup_hold_task, verify.pulse_task}
    assert [len(entry.centres) for entry in studies] == [36] * 8 + [6, 5]
    assert studies[-1].failures == ["RuntimeError: no convergence"]
    assert all(centre.direct == FIGURE_VALUES[written.FIGURES[entry.table.split()[1]]]
               for entry in studies[:4] for centre in entry.centres)

    # the searched setup and hold centre at the smallest slews lies 1 ps under the table
    setup = studies[4]
    assert setup.constraint and setup.flagged == [(0, 0)]
    assert setup.intervals() == [[0], [0]]
    assert setup.worst.difference == pytest.approx(-1.0)
    assert studies[8].flagged == []


@pytest.mark.parametrize("old, new, message", [
    ("cell_fall (delay_template_7x7)", "cell_fell (delay_template_7x7)", "cell_fall: found 0"),
    ("timing_type : hold_rising;", "timing_type : hold_falling;", "hold_rising timing from CLK: found 0"),
    ('"21.5, 21.75, 22, 22.25, 22.5, 22.75, 23"', '"21.5, 21.75, 22, 22.25"', "values are garbled"),
    ('"21.5, 21.75, 22, 22.25, 22.5, 22.75, 23"', '"21.5, 21.75, 2x2, 22.25, 22.5, 22.75, 23"',
     "is not a list of numbers"),
])
def test_missing_or_garbled_table_fails_before_any_simulation(tmp_path, monkeypatch, old, new, message):
    path = _write(tmp_path, "DFFHQNx1", AGED)
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    monkeypatch.setattr(jobs, "run_all", lambda *arguments, **keywords: pytest.fail("the pool was started"))
    with pytest.raises(ValueError, match=message):
        gridstudy.study(["DFFHQNx1"], [AGED], Build(tmp_path), 2)


def test_command_needs_the_written_library(tmp_path, capsys):
    assert cli.main(["grid-study", "--cells", "INVx1", "--corners", AGED.name, "--build", str(tmp_path)]) == 2
    assert "INVx1_ASAP7_75t_R.lib: no Liberty file" in capsys.readouterr().err


def test_command_writes_no_report_for_an_incomplete_study(tmp_path, monkeypatch, capsys):
    entry = _study([Centre((1, 0), (30.0, 1.5), 101.5, 100.0)])
    entry.failures += ["MeasureError: edge A did not settle"] * 2
    monkeypatch.setattr(gridstudy, "study", lambda *arguments: [entry])
    path = tmp_path / "grid_study.md"
    assert cli.main(["grid-study", "--build", str(tmp_path), "--report", str(path)]) == 1
    err = capsys.readouterr().err.splitlines()
    assert err.count("FAIL INVx1_ASAP7_75t_R at tt_0p50v_both44: MeasureError: edge A did not settle") == 1
    assert not path.exists()


def test_command_writes_the_report(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(gridstudy, "study", lambda *arguments: [_study([Centre((1, 0), (30.0, 1.5), 101.5, 100.0)])])
    path = tmp_path / "reports" / "grid_study.md"
    assert cli.main(["grid-study", "--corners", AGED.name, "--build", str(tmp_path), "--report", str(path)]) == 0
    assert path.read_text() == capsys.readouterr().out
