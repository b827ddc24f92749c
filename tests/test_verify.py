import pytest

from figard import cells, cli, jobs, kit, liberty, verify
from figard.characterise import Build
from figard.constraints import Point
from figard.corners import parse
from figard.results import CellResult, ConstraintTables, PinCapacitance, TimingArc
from figard.tables import Table
from figard.verify import Check, Row

CORNER = parse("tt_0p70v_fresh")
SLEWS = (5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0)
SMALL = ((10.0, 20.0, 40.0), (5.0, 15.0, 35.0))


# UNSEEN POINTS

def test_unseen_points_of_a_7x7_table():
    points = verify.unseen_points(SLEWS, SLEWS)
    assert len(points) == 6 * 4 + 6 + 2 == 32
    assert len(set(points)) == len(points)
    assert points[0] == (5.0, 7.5)
    assert points[11] == (320.0, 240.0)
    assert points[12] == (7.5, 5.0)
    assert points[23] == (240.0, 320.0)
    assert points[24:30] == [(7.5, 7.5), (15.0, 15.0), (30.0, 30.0), (60.0, 60.0), (120.0, 120.0), (240.0, 240.0)]
    assert points[30:] == [(280.0, 40.0), (40.0, 280.0)]
    assert all(x not in SLEWS or y not in SLEWS for x, y in points)


def test_unseen_points_of_a_3x3_table():
    assert verify.unseen_points(*SMALL) == [
        (10.0, 10.0), (10.0, 25.0),
        (40.0, 10.0), (40.0, 25.0),
        (15.0, 5.0), (30.0, 5.0),
        (15.0, 35.0), (30.0, 35.0),
        (15.0, 10.0), (30.0, 25.0),
        (35.0, 15.0), (20.0, 30.0),
    ]


def test_unseen_points_of_a_table_of_one_variable():
    assert verify.unseen_points(SLEWS) == [(7.5,), (15.0,), (30.0,), (60.0,), (120.0,), (240.0,), (280.0,)]


def test_unseen_points_of_a_2x2_table_are_distinct():
    points = verify.unseen_points((1.0, 2.0), (10.0, 20.0))
    assert len(points) == len(set(points)) == 7


@pytest.mark.parametrize("indices", [((5.0,), ()), ((5.0, 10.0), (3.0,))])
def test_unseen_points_need_an_interval(indices):
    with pytest.raises(ValueError, match="no interval"):
        verify.unseen_points(*indices)


# COMPARISON

@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_is_the_largest_magnitude_in_either_order(order):
    checks = [Check((10.0, 20.0), 12.0, 10.0, 5), Check((30.0, 20.0), 7.5, 10.0, 6)]
    found = verify.worst([checks[position] for position in order])
    assert found.difference == pytest.approx(-2.5)
    assert found.point == (30.0, 20.0)


def test_worst_of_nothing_is_none():
    assert verify.worst([]) is None


@pytest.mark.parametrize("difference, expected", [
    (3.0, True), (-3.0, True), (3.01, False), (-3.01, False), (0.0, True),
])
def test_bound_is_three_ps_inclusive(difference, expected):
    assert verify.within_bound(difference) is expected


@pytest.mark.parametrize("table, expected", [(13.0, True), (7.0, True), (13.01, False), (6.99, False)])
def test_row_passes_up_to_three_ps(table, expected):
    row = Row("tt_0p70v_fresh", "DFFHQNx1_ASAP7_75t_R", "D", "setup_rising rise_constraint",
              [Check((7.5, 5.0), 10.5, 10.0, 4), Check((15.0, 5.0), table, 10.0, 4)])
    assert row.passed is expected
    assert verify.passed([row]) is expected
    assert len(verify.misses([row])) == (0 if expected else 1)


def test_failed_search_fails_the_row():
    row = Row("tt_0p70v_fresh", "DFFHQNx1_ASAP7_75t_R", "D", "hold_rising fall_constraint",
              [Check((7.5, 5.0), 10.5, 10.0, 4)], ["SearchError: no convergence"])
    assert not row.passed
    assert not verify.passed([row])
    assert not verify.passed([])


def test_table_value_interpolates_either_kind():
    grid = Table.from_grid((10.0, 20.0), (1.0, 3.0), ((0.0, 2.0), (10.0, 12.0)))
    assert verify.table_value(grid, (15.0, 2.0)) == pytest.approx(6.0)
    vector = Table.from_vector((10.0, 20.0, 40.0), (1.0, 3.0, 7.0))
    assert verify.table_value(vector, (30.0,)) == pytest.approx(5.0)


# REPORT

def _rows():
    setup = Row("tt_0p70v_fresh", "DFFHQNx1_ASAP7_75t_R", "D", "setup_rising rise_constraint",
                [Check((7.5, 5.0), 11.0, 10.0, 4), Check((15.0, 240.0), 8.0, 10.25, 6)])
    pulse = Row("tt_0p70v_fresh", "DFFHQNx1_ASAP7_75t_R", "CLK", "min_pulse_width rise_constraint",
                [Check((60.0,), 60.875, 60.0, 1)])
    return [setup, pulse]


def test_report_has_a_row_each_and_a_summary():
    lines = verify.report(_rows()).splitlines()
    assert lines[0].startswith("| corner |") and set(lines[1]) == {"|", "-"}
    cells_of = [[cell.strip() for cell in line.strip("|").split("|")] for line in lines[2:4]]
    assert all(len(row) == lines[0].count("|") - 1 for row in cells_of)
    assert cells_of[0] == ["tt_0p70v_fresh", "DFFHQNx1_ASAP7_75t_R", "D", "setup_rising rise_constraint", "2",
                           "2.25", "-2.25", "15 / 240", "5.0", "PASS"]
    assert cells_of[1] == ["tt_0p70v_fresh", "DFFHQNx1_ASAP7_75t_R", "CLK", "min_pulse_width rise_constraint", "1",
                           "0.88", "+0.88", "60", "1.0", "PASS"]
    assert lines[-2] == ""
    assert lines[-1] == "verify: 3 points, worst -2.25 ps, PASS"


def test_report_names_failures():
    rows = _rows()
    rows[1].checks.append(Check((120.0,), 124.0, 120.0, 1))
    rows[0].failures.append("SearchError: no bracket")
    lines = verify.report(rows).splitlines()
    assert lines[2].endswith("| FAIL (1 searches failed) |")
    assert lines[3].endswith("| 4.00 | +4.00 | 120 | 1.0 | FAIL |")
    assert lines[-1] == "verify: 4 points, worst +4.00 ps, 1 searches failed, FAIL"
    assert verify.misses(rows) == ["MISS DFFHQNx1_ASAP7_75t_R at tt_0p70v_fresh, CLK min_pulse_width "
                                   "rise_constraint at slews 120 ps: table 124.000 ps, direct 120.000 ps, "
                                   "difference +4.000 ps"]


def test_report_file_names_the_corners_and_no_date():
    text = verify.report(_rows(), ["tt_0p70v_fresh", "tt_0p50v_both44"])
    first = text.splitlines()[0]
    assert first == ("Generated by figard verify on tt_0p70v_fresh, tt_0p50v_both44; the run is named in "
                     "reports/budget.md.")
    assert text.endswith(verify.report(_rows()))


# READING THE WRITTEN TABLES

def _grid(index_1, index_2, offset):
    """Constraint-like numbers in ps that six significant digits hold exactly."""
    return Table.from_grid(index_1, index_2, [[offset + 1.5 * i - 0.25 * j for j in range(len(index_2))]
                                              for i in range(len(index_1))])


def _result(description):
    header = kit.read_header()
    delay = header.template("delay_template_7x7").indices
    capacitance = {pin.name: PinCapacitance(0.5, 0.48) for pin in description.inputs}
    arcs = [TimingArc(arc.pin, arc.related_pin, arc.timing_type, arc.timing_sense,
                      {name: _grid(*delay, 20.0 + m) for m, name in enumerate(liberty.TABLES)})
            for arc in description.arc]
    constraints = []
    for number, constraint in enumerate(description.constraint):
        indices = header.template(constraint.template).indices
        if constraint.timing_type == "min_pulse_width":
            tables = {name: Table.from_vector(indices[0], [30.0 + m + 0.5 * i for i in range(len(indices[0]))])
                      for m, name in enumerate(verify.TABLES)}
        elif constraint.timing_type == "hold_rising":
            tables = {name: _grid(*SMALL, -4.0 + m) for m, name in enumerate(verify.TABLES)}
        else:
            tables = {name: _grid(*indices, 10.0 * number + m) for m, name in enumerate(verify.TABLES)}
        constraints.append(ConstraintTables(constraint.pin, constraint.related_pin, constraint.timing_type, tables))
    return CellResult(description.cell, CORNER, capacitance, arcs, constraints)


@pytest.fixture
def written(tmp_path):
    description = cells.load("DFFHQNx1")
    result = _result(description)
    path = liberty.write_file(tmp_path / "lib" / CORNER.name / f"{description.cell}.lib", result, description,
                              kit.read_header())
    return path, description, result


def test_tables_read_back(written):
    path, description, result = written
    text = path.read_text()
    assert text.count('index_1 ("10, 20, 40");') == 2
    tables = verify.read_constraint_tables(path, description)
    assert len(tables) == 6
    for number, constraint in enumerate(description.constraint):
        group = next(g for g in result.constraints if g.timing_type == constraint.timing_type)
        for name in verify.TABLES:
            assert tables[(number, name)] == group.tables[name]
    assert tables[(1, "rise_constraint")].index_1 == SMALL[0]
    assert tables[(2, "fall_constraint")].one_dimensional


def test_time_in_ns_is_read_in_ps(written):
    path, description, _ = written
    path.write_text(path.read_text().replace('time_unit : "1ps";', 'time_unit : "1ns";'))
    tables = verify.read_constraint_tables(path, description)
    assert tables[(1, "rise_constraint")].index_1 == pytest.approx((1e4, 2e4, 4e4))
    assert tables[(1, "rise_constraint")].values[0][0] == pytest.approx(-4e3)


def test_missing_file_is_named(tmp_path):
    path = tmp_path / "lib" / "absent.lib"
    with pytest.raises(FileNotFoundError, match="absent.lib"):
        verify.read_constraint_tables(path, cells.load("DFFHQNx1"))


@pytest.mark.parametrize("old, new, message", [
    ("timing_type : hold_rising;", "timing_type : hold_falling;", "pin D hold_rising timing from CLK: found 0"),
    ("fall_constraint (mpw_constraint_template_7x7)", "fall_transition (mpw_constraint_template_7x7)",
     "min_pulse_width timing from CLK fall_constraint: found 0"),
    ("cell (DFFHQNx1_ASAP7_75t_R)", "cell (DFFHQNx2_ASAP7_75t_R)", r"cell \(DFFHQNx1_ASAP7_75t_R\): found 0"),
    ("lu_table_template (constraint_template_7x7)", "lu_table_template (other_template_7x7)",
     r"lu_table_template \(constraint_template_7x7\): found 0"),
])
def test_missing_table_is_named(written, old, new, message):
    path, description, _ = written
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(ValueError, match=message):
        verify.read_constraint_tables(path, description)


@pytest.mark.parametrize("old, new, message", [
    ('"-4, -4.25, -4.5"', '"-4, -4.25"', "hold_rising timing from CLK rise_constraint values are garbled: 3 rows of 2, 3, 3 values against "
     "indices of 3 x 3"),
    ('"-4, -4.25, -4.5"', '"-4, -4.25, -4.5", "1, 2, 3"', "4 rows of 3, 3, 3, 3 values"),
    ('"-4, -4.25, -4.5"', '"-4, abc, -4.5"', "'-4, abc, -4.5' is not a list of numbers"),
    ('"-4, -4.25, -4.5"', '"-4, nan, -4.5"', "not finite"),
    ('values ("30, 30.5, 31', 'values ("30, 30.5, , 31', "min_pulse_width timing from CLK rise_constraint values"),
    ('index_1 ("10, 20, 40");', 'index_1 ("10, 40, 20");', "not strictly increasing"),
    ('time_unit : "1ps";', 'time_unit : "1pV";', "time_unit '1pV' is not a number with a s unit"),
])
def test_garbled_table_is_named(written, old, new, message):
    path, description, _ = written
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(ValueError, match=message):
        verify.read_constraint_tables(path, description)


# COMMAND, WITH THE POOL STOOD IN FOR

def test_every_point_goes_to_the_pool_and_comes_back_in_its_row(written, monkeypatch):
    path, description, _ = written
    build = Build(path.parents[2])
    seen = []

    def run_all(context, tasks, jobs_count=None):
        seen.extend(tasks)
        failures = [(3, RuntimeError("no convergence"))]
        values = [None if number == 3 else Point(arguments[-1] + 0.5, 4)
                  for number, (_, arguments) in enumerate(tasks)]
        return values, failures

    monkeypatch.setattr(jobs, "run_all", run_all)
    rows = verify.verify(["DFFHQNx1"], [CORNER], build, 2)

    assert [row.table for row in rows] == [f"{kind} {name}" for kind in ("setup_rising", "hold_rising",
                                                                         "min_pulse_width")
                                           for name in verify.TABLES]
    assert [len(row.checks) + len(row.failures) for row in rows] == [32, 32, 12, 12, 7, 7]
    assert len(seen) == 102
    assert {function for function, _ in seen} == {verify.setup_hold_task, verify.pulse_task}
    assert rows[0].failures == ["RuntimeError: no convergence"]
    assert all(check.difference == pytest.approx(-0.5) for row in rows for check in row.checks)
    assert seen[0][1][5] == (5.0, 7.5) and seen[0][1][6] == 0.72
    assert not verify.passed(rows)


def test_command_fails_clearly_without_the_liberty_file(tmp_path, capsys):
    assert cli.main(["verify", "--cells", "DFFHQNx1", "--corners", "tt_0p70v_fresh", "--build", str(tmp_path)]) == 2
    assert "DFFHQNx1_ASAP7_75t_R.lib: no Liberty file" in capsys.readouterr().err


def test_command_refuses_a_cell_without_constraints(tmp_path, capsys):
    assert cli.main(["verify", "--cells", "INVx1", "--build", str(tmp_path)]) == 2
    assert "INVx1_ASAP7_75t_R has no constraint tables" in capsys.readouterr().err


def test_default_cells_are_those_with_constraints():
    assert verify.constraint_cells(("INVx1", "NAND2xp33", "DFFHQNx1")) == ["DFFHQNx1"]
