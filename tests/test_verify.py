import dataclasses

import pytest

from figard import cells, cli, compare, corners, derate, fit, jobs, kit, liberty, path, sta, verify
from figard.characterise import Build
from figard.compare import ArcCheck, ArcRow, Check, Row
from figard.constraints import TABLES, Point
from figard.derate import PlaybackArcRow, ScriptRow
from figard.corners import parse
from figard.measure import MeasureError
from figard.results import CellResult, ConstraintTables, PinCapacitance, TimingArc
from figard.tables import Table, table_value
from figard.written import FIGURES, read_arc_tables, read_constraint_tables

CORNER = parse("tt_0p70v_fresh")
AGED = parse("tt_0p50v_both44")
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
    found = compare.worst([checks[position] for position in order])
    assert found.difference == pytest.approx(-2.5)
    assert found.point == (30.0, 20.0)


def test_worst_of_nothing_is_none():
    assert compare.worst([]) is None


@pytest.mark.parametrize("difference, expected", [
    (3.0, True), (-3.0, True), (3.01, False), (-3.01, False), (0.0, True),
])
def test_bound_is_three_ps_inclusive(difference, expected):
    assert compare.within_bound(difference) is expected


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


# DELAY AND SLEW COMPARISON

# the bound is 2 ps below 40 ps and 5 % above it
@pytest.mark.parametrize("direct, table, expected", [
    (20.0, 21.99, True), (20.0, 22.01, False), (20.0, 18.01, True), (20.0, 17.99, False),
    (100.0, 104.99, True), (100.0, 105.01, False), (100.0, 95.01, True), (100.0, 94.99, False),
    (-10.0, -8.01, True), (-10.0, -7.99, False),
])
def test_arc_bound_is_five_percent_or_two_ps(direct, table, expected):
    assert compare.within_arc_bound(table, direct) is expected
    row = ArcRow("tt_0p50v_both44", "INVx1_ASAP7_75t_R", "A->Y", "cell_rise",
                 [ArcCheck((7.5, 0.72), direct + 0.5, direct), ArcCheck((15.0, 0.72), table, direct)])
    assert row.passed is expected
    assert verify.passed([row]) is expected
    assert len(verify.misses([row])) == (0 if expected else 1)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_arc_check_is_the_largest_share_of_its_bound_in_either_order(order):
    # 3 ps on 20 ps uses 1.5 of its 2 ps bound, 12 ps on 200 ps 1.2 of its 10 ps bound
    checks = [ArcCheck((7.5, 0.72), 23.0, 20.0), ArcCheck((240.0, 1.08), 212.0, 200.0)]
    found = compare.worst([checks[position] for position in order])
    assert found.point == (7.5, 0.72)
    assert found.share == pytest.approx(1.5)
    assert found.percent == pytest.approx(15.0)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_of_two_large_arc_misses_is_the_larger_in_either_order(order):
    checks = [ArcCheck((60.0, 2.16), 106.0, 100.0), ArcCheck((120.0, 2.16), 91.5, 100.0)]
    found = compare.worst([checks[position] for position in order])
    assert found.difference == pytest.approx(-8.5)
    assert found.percent == pytest.approx(-8.5)


def test_arc_miss_is_named():
    row = ArcRow("tt_0p50v_both44", "INVx1_ASAP7_75t_R", "A->Y", "fall_transition",
                 [ArcCheck((240.0, 4.32), 107.0, 100.0)])
    assert verify.misses([row]) == ["MISS INVx1_ASAP7_75t_R at tt_0p50v_both44, A->Y fall_transition at slew 240 "
                                    "ps, load 4.32 fF: table 107.000 ps, direct 100.000 ps, difference +7.000 ps "
                                    "(+7.00 %), bound 5.000 ps"]


def test_failed_simulation_fails_the_arc_row():
    row = ArcRow("tt_0p50v_both44", "INVx1_ASAP7_75t_R", "A->Y", "cell_rise", [ArcCheck((7.5, 0.72), 20.5, 20.0)],
                 ["MeasureError: edge A did not settle"])
    assert not row.passed
    assert not verify.passed([row])
    assert not ArcRow("tt_0p50v_both44", "INVx1_ASAP7_75t_R", "A->Y", "cell_rise").passed


@pytest.mark.parametrize("values, message", [
    ({"rise_delay": 1.0, "rise_transition": 2.0, "fall_delay": 3.0}, "fall_transition is None"),
    ({"rise_delay": 1.0, "rise_transition": float("nan"), "fall_delay": 3.0, "fall_transition": 4.0},
     "rise_transition is nan"),
    ({"rise_delay": True, "rise_transition": 2.0, "fall_delay": 3.0, "fall_transition": 4.0}, "rise_delay is True"),
    ({"rise_delay": "1", "rise_transition": 2.0, "fall_delay": 3.0, "fall_transition": 4.0}, "rise_delay is '1'"),
    (None, "rise_delay is None"),
])
def test_missing_or_garbled_simulated_figure_fails(values, message):
    with pytest.raises(MeasureError, match=f"INVx1 at here: {message}, not a number"):
        verify.figures(values, "INVx1 at here")


def test_simulated_figures_are_kept():
    values = {"rise_delay": 1, "rise_transition": 2.0, "fall_delay": 3.0, "fall_transition": 4.0, "rise_energy": 9.0}
    assert verify.figures(values, "here") == {"rise_delay": 1.0, "rise_transition": 2.0, "fall_delay": 3.0,
                                              "fall_transition": 4.0}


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
    assert lines[-1] == ("verify: 3 constraint points, worst -2.25 ps; 0 delay and slew points, worst none, PASS")


def test_report_names_failures():
    rows = _rows()
    rows[1].checks.append(Check((120.0,), 124.0, 120.0, 1))
    rows[0].failures.append("SearchError: no bracket")
    lines = verify.report(rows).splitlines()
    assert lines[2].endswith("| FAIL (1 searches failed) |")
    assert lines[3].endswith("| 4.00 | +4.00 | 120 | 1.0 | FAIL |")
    assert lines[-1] == ("verify: 4 constraint points, worst +4.00 ps, 1 searches failed; 0 delay and slew points, "
                         "worst none, FAIL")
    assert verify.misses(rows) == ["MISS DFFHQNx1_ASAP7_75t_R at tt_0p70v_fresh, CLK min_pulse_width "
                                   "rise_constraint at slews 120 ps: table 124.000 ps, direct 120.000 ps, "
                                   "difference +4.000 ps"]


def _arc_rows():
    rise = ArcRow("tt_0p50v_both44", "INVx1_ASAP7_75t_R", "A->Y", "cell_rise",
                  [ArcCheck((7.5, 0.72), 20.5, 20.0), ArcCheck((240.0, 1.08), 206.0, 200.0)])
    fall = ArcRow("tt_0p50v_both44", "INVx1_ASAP7_75t_R", "A->Y", "fall_transition",
                  [ArcCheck((7.5, 0.72), 30.0, 31.5)], ["MeasureError: edge B did not settle"])
    return [rise, fall]


def test_report_has_the_delay_and_slew_rows_after_the_constraint_rows():
    lines = verify.report(_rows() + _arc_rows()).splitlines()
    assert lines[4] == ""
    assert lines[5].startswith("| corner | cell | arc | table |") and set(lines[6]) == {"|", "-"}
    cells_of = [[cell.strip() for cell in line.strip("|").split("|")] for line in lines[7:9]]
    assert all(len(row) == lines[5].count("|") - 1 for row in cells_of)
    assert cells_of[0] == ["tt_0p50v_both44", "INVx1_ASAP7_75t_R", "A->Y", "cell_rise", "2", "+6.00", "+3.00", "60",
                           "240 / 1.08", "PASS"]
    assert cells_of[1] == ["tt_0p50v_both44", "INVx1_ASAP7_75t_R", "A->Y", "fall_transition", "1", "-1.50", "-4.76",
                           "75", "7.5 / 0.72", "FAIL (1 points failed to simulate)"]
    assert lines[-1] == ("verify: 3 constraint points, worst -2.25 ps; 3 delay and slew points, worst -1.50 ps "
                         "(-4.8 %), 1 points failed to simulate, FAIL")


def test_report_of_delay_and_slew_alone_has_one_table():
    lines = verify.report(_arc_rows()[:1]).splitlines()
    assert lines[0].startswith("| corner | cell | arc |")
    assert len(lines) == 5
    assert lines[-1] == "verify: 0 constraint points, worst none; 2 delay and slew points, worst +6.00 ps (+3.0 %), PASS"


def test_report_file_names_the_corners_and_no_date():
    text = verify.report(_rows(), ["tt_0p70v_fresh", "tt_0p50v_both44"])
    first = text.splitlines()[0]
    assert first == ("Generated by figard verify on tt_0p70v_fresh, tt_0p50v_both44; the run is named in "
                     "reports/budget.md.")
    assert text.endswith(verify.report(_rows()))


@dataclasses.dataclass
class _Timed:
    corner: str
    slack: float
    failures: list = dataclasses.field(default_factory=list)

    @property
    def passed(self):
        return not self.failures and self.slack >= 0

    def miss_lines(self):
        return [] if self.slack >= 0 else [f"MISS timed at {self.corner}: slack {self.slack:g} ps"]

    def failure_lines(self):
        return [f"FAIL timed at {self.corner}: {message}" for message in self.failures]

    @classmethod
    def table(cls, rows):
        return ["| corner | slack ps |", "|---|---|"] + [f"| {row.corner} | {row.slack:g} |" for row in rows]

    @classmethod
    def summary_part(cls, rows):
        return f"{len(rows)} timed corners" if rows else None


def test_a_new_row_kind_plugs_in_with_its_entry_in_the_list(monkeypatch):
    monkeypatch.setattr(verify, "ROW_KINDS", [*verify.ROW_KINDS, _Timed])
    timed = [_Timed("tt_0p70v_fresh", 12.0), _Timed("tt_0p50v_both44", -0.5, ["StaError: Warning"])]
    rows = [timed[0], *_rows(), timed[1]]
    lines = verify.report(rows).splitlines()
    assert lines[:2] == verify.report(_rows()).splitlines()[:2]
    assert lines[4:10] == ["", "| corner | slack ps |", "|---|---|", "| tt_0p70v_fresh | 12 |",
                           "| tt_0p50v_both44 | -0.5 |", ""]
    assert lines[-1].endswith("; 0 delay and slew points, worst none; 2 timed corners, FAIL")
    assert verify.misses(rows) == ["MISS timed at tt_0p50v_both44: slack -0.5 ps"]
    assert verify.failure_lines(rows) == ["FAIL timed at tt_0p50v_both44: StaError: Warning"]
    assert verify.summary(_rows() + timed[:1]).endswith("; 1 timed corners, PASS")


def test_a_row_of_no_listed_kind_fails():
    rows = _rows() + [_Timed("tt_0p70v_fresh", 12.0)]
    for gather in (verify.report, verify.summary, verify.misses, verify.failure_lines):
        with pytest.raises(ValueError, match="_Timed is not a row kind that verify reports"):
            gather(rows)


# READING THE WRITTEN TABLES

def _grid(index_1, index_2, offset):
    """Constraint-like numbers in ps that six significant digits hold exactly."""
    return Table.from_grid(index_1, index_2, [[offset + 1.5 * i - 0.25 * j for j in range(len(index_2))]
                                              for i in range(len(index_1))])


def _result(description, corner=CORNER):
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
                      for m, name in enumerate(TABLES)}
        elif constraint.timing_type == "hold_rising":
            tables = {name: _grid(*SMALL, -4.0 + m) for m, name in enumerate(TABLES)}
        else:
            tables = {name: _grid(*indices, 10.0 * number + m) for m, name in enumerate(TABLES)}
        constraints.append(ConstraintTables(constraint.pin, constraint.related_pin, constraint.timing_type, tables))
    return CellResult(description.cell, corner, capacitance, arcs, constraints)


def _write(folder, short_name, corner=CORNER):
    description = cells.load(short_name)
    result = _result(description, corner)
    path = liberty.write_file(folder / "lib" / corner.name / f"{description.cell}.lib", result, description,
                              kit.read_header())
    return path, description, result


@pytest.fixture
def written(tmp_path):
    return _write(tmp_path, "DFFHQNx1")


def test_tables_read_back(written):
    path, description, result = written
    text = path.read_text()
    assert text.count('index_1 ("10, 20, 40");') == 2
    tables = read_constraint_tables(path, description)
    assert len(tables) == 6
    for number, constraint in enumerate(description.constraint):
        group = next(g for g in result.constraints if g.timing_type == constraint.timing_type)
        for name in TABLES:
            assert tables[(number, name)] == group.tables[name]
    assert tables[(1, "rise_constraint")].index_1 == SMALL[0]
    assert tables[(2, "fall_constraint")].one_dimensional


def test_time_in_ns_is_read_in_ps(written):
    path, description, _ = written
    path.write_text(path.read_text().replace('time_unit : "1ps";', 'time_unit : "1ns";'))
    tables = read_constraint_tables(path, description)
    assert tables[(1, "rise_constraint")].index_1 == pytest.approx((1e4, 2e4, 4e4))
    assert tables[(1, "rise_constraint")].values[0][0] == pytest.approx(-4e3)


def test_missing_file_is_named(tmp_path):
    path = tmp_path / "lib" / "absent.lib"
    with pytest.raises(FileNotFoundError, match="absent.lib"):
        read_constraint_tables(path, cells.load("DFFHQNx1"))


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
        read_constraint_tables(path, description)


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
        read_constraint_tables(path, description)


def test_arc_tables_read_back(written):
    path, description, result = written
    tables = read_arc_tables(path, description)
    assert sorted(tables) == sorted((0, name) for name in FIGURES)
    for name in FIGURES:
        assert tables[(0, name)] == result.arcs[0].tables[name]
    assert tables[(0, "cell_rise")].index_2[0] == 0.72


def test_loads_in_pf_are_read_in_ff(written):
    path, description, _ = written
    path.write_text(path.read_text().replace("capacitive_load_unit (1,ff);", "capacitive_load_unit (1,pf);"))
    table = read_arc_tables(path, description)[(0, "cell_fall")]
    assert table.index_2[0] == pytest.approx(720.0)
    assert table.index_1[0] == 5.0 and table.values[0][0] == 22.0


def test_timing_type_left_out_is_combinational(tmp_path):
    path, description, result = _write(tmp_path, "INVx1", AGED)
    text = path.read_text()
    assert text.count("timing_type : combinational;") == 1
    path.write_text(text.replace("timing_type : combinational;", ""))
    assert read_arc_tables(path, description)[(0, "rise_transition")] == \
        result.arcs[0].tables["rise_transition"]


@pytest.mark.parametrize("old, new, message", [
    ("cell_fall (delay_template_7x7)", "cell_fell (delay_template_7x7)",
     "pin QN rising_edge timing from CLK cell_fall: found 0"),
    ("timing_type : rising_edge;", "timing_type : falling_edge;", "pin QN rising_edge timing from CLK: found 0"),
    ("pin (QN)", "pin (Q)", "DFFHQNx1_ASAP7_75t_R pin QN: found 0"),
    ("capacitive_load_unit (1,ff);", "", "capacitive_load_unit: found 0"),
])
def test_missing_arc_or_table_is_named(written, old, new, message):
    path, description, _ = written
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(ValueError, match=message):
        read_arc_tables(path, description)


@pytest.mark.parametrize("old, new, message", [
    ('"22, 21.75, 21.5, 21.25, 21, 20.75, 20.5"', '"22, 21.75, 21.5, 21.25, 21, 20.75"',
     "cell_fall values are garbled: 7 rows of 6, 7, 7, 7, 7, 7, 7 values against indices of 7 x 7"),
    ('"22, 21.75, 21.5, 21.25, 21, 20.75, 20.5"', '"22, 21.75, 21.5, x, 21, 20.75, 20.5"',
     "cell_fall values is garbled: '22, 21.75, 21.5, x, 21, 20.75, 20.5' is not a list of numbers"),
    ('"22, 21.75, 21.5, 21.25, 21, 20.75, 20.5"', '"22, 21.75, 21.5, inf, 21, 20.75, 20.5"', "not finite"),
    ('index_2 ("0.72, 1.44', 'index_2 ("1.44, 0.72', "index_2 is garbled: .* is not strictly increasing"),
    ("capacitive_load_unit (1,ff);", "capacitive_load_unit (1,kohm);", r"capacitive_load_unit \[1, 'kohm'\] is garbled"),
    ("capacitive_load_unit (1,ff);", "capacitive_load_unit (0,ff);", "capacitive_load_unit .* is garbled"),
])
def test_garbled_arc_table_is_named(written, old, new, message):
    path, description, _ = written
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(ValueError, match=message):
        read_arc_tables(path, description)


def test_arcs_the_file_cannot_tell_apart_are_refused(written):
    path, description, _ = written
    arc = description.arc[0]
    twins = dataclasses.replace(description, arc=(arc, dataclasses.replace(arc, timing_sense="positive_unate")))
    with pytest.raises(ValueError, match="lists two rising_edge arcs from CLK to QN; the Liberty file writes no "
                                         "when condition"):
        read_arc_tables(path, twins)


# COMMAND, WITH THE POOL STOOD IN FOR

def test_every_point_goes_to_the_pool_and_comes_back_in_its_row(written, monkeypatch):
    path, description, _ = written
    build = Build(path.parents[2])
    seen = []

    def run_all(context, tasks, jobs_count=None, weight=None):
        seen.extend(tasks)
        failures = [(3, RuntimeError("no convergence"))]
        values = [None if number == 3 else Point(arguments[-1] + 0.5, 4)
                  for number, (_, arguments) in enumerate(tasks)]
        return values, failures

    monkeypatch.setattr(jobs, "run_all", run_all)
    rows = verify.verify(["DFFHQNx1"], [CORNER], build, 2)

    assert [row.table_name for row in rows] == [f"{kind} {name}" for kind in ("setup_rising", "hold_rising",
                                                                         "min_pulse_width")
                                           for name in TABLES]
    assert [len(row.checks) + len(row.failures) for row in rows] == [32, 32, 12, 12, 7, 7]
    assert len(seen) == 102
    assert {function for function, _ in seen} == {verify.setup_hold_task, verify.pulse_task}
    assert rows[0].failures == ["RuntimeError: no convergence"]
    assert all(check.difference == pytest.approx(-0.5) for row in rows for check in row.checks)
    assert seen[0][1][5] == (5.0, 7.5) and seen[0][1][6] == 0.72
    assert not verify.passed(rows)


FIGURE_VALUES = {"rise_delay": 1.0, "rise_transition": 2.0, "fall_delay": 3.0, "fall_transition": 4.0}


def test_aged_corner_adds_delay_and_slew_points(tmp_path, monkeypatch):
    _write(tmp_path, "DFFHQNx1", CORNER)
    _, dff, dff_result = _write(tmp_path, "DFFHQNx1", AGED)
    _, inverter, inverter_result = _write(tmp_path, "INVx1", AGED)
    seen, weights = [], []

    def run_all(context, tasks, jobs_count=None, weight=None):
        seen.extend(tasks)
        weights.extend(weight(task) for task in tasks)
        arc_tasks = [number for number, (function, _) in enumerate(tasks) if function is verify.arc_point_task]
        failures = [(arc_tasks[-1], MeasureError("edge A did not settle"))]
        values = [FIGURE_VALUES if function is verify.arc_point_task else Point(arguments[-1], 4)
                  for function, arguments in tasks]
        values[arc_tasks[-1]] = None
        return values, failures

    monkeypatch.setattr(jobs, "run_all", run_all)
    rows = verify.verify(["INVx1", "DFFHQNx1"], [CORNER, AGED], Build(tmp_path), 2)

    arc_rows = [row for row in rows if isinstance(row, ArcRow)]
    assert len(rows) == 2 * 6 + 2 * 4
    assert [(row.corner, row.cell, row.arc, row.table_name) for row in arc_rows] == [
        (AGED.name, description.cell, arc, table)
        for description, arc in ((inverter, "A->Y"), (dff, "CLK->QN")) for table in FIGURES]

    # one simulation a point serves the four tables of its arc
    arc_tasks = [arguments for function, arguments in seen if function is verify.arc_point_task]
    assert len(seen) == 2 * 102 + 2 * 32
    assert len(arc_tasks) == 2 * 32
    assert weights.count(1) == len(arc_tasks) and set(weights) == {1, verify.SEARCH_WEIGHT}
    assert arc_tasks[0][1:] == ("INVx1", 0, AGED, (5.0, 1.08))
    assert arc_tasks[-1][1:] == ("DFFHQNx1", 0, AGED, (40.0, 23.04 + 0.75 * (46.08 - 23.04)))

    for row, result in zip(arc_rows, [inverter_result] * 4 + [dff_result] * 4):
        table = result.arcs[0].tables[row.table_name]
        assert all(check.direct == FIGURE_VALUES[FIGURES[row.table_name]] for check in row.checks)
        assert all(check.table == pytest.approx(table_value(table, check.point)) for check in row.checks)
    assert [len(row.checks) for row in arc_rows] == [32] * 4 + [31] * 4
    assert all(row.failures == ["MeasureError: edge A did not settle"] for row in arc_rows[4:])
    assert not verify.passed(rows)
    assert len(verify.misses(rows)) == 4 * 32 + 4 * 31


def test_nothing_to_verify_fails(tmp_path, capsys):
    assert cli.main(["verify", "--cells", "INVx1", "NAND2xp33", "--corners", "tt_0p70v_fresh", "--build",
                     str(tmp_path)]) == 2
    assert ("nothing to verify: INVx1_ASAP7_75t_R, NAND2xp33_ASAP7_75t_R have no constraint tables and no corner "
            "given is aged") in capsys.readouterr().err


def test_command_fails_clearly_without_the_liberty_file(tmp_path, capsys):
    assert cli.main(["verify", "--cells", "DFFHQNx1", "--corners", "tt_0p70v_fresh", "--build", str(tmp_path)]) == 2
    assert "DFFHQNx1_ASAP7_75t_R.lib: no Liberty file" in capsys.readouterr().err


def test_command_needs_the_aged_library_of_a_cell_without_constraints(tmp_path, capsys):
    _write(tmp_path, "INVx1", CORNER)
    assert cli.main(["verify", "--cells", "INVx1", "--corners", CORNER.name, AGED.name, "--build",
                     str(tmp_path)]) == 2
    assert f"{AGED.name}/INVx1_ASAP7_75t_R.lib: no Liberty file" in capsys.readouterr().err


def test_constraint_cells_are_those_with_constraints():
    assert verify.constraint_cells(("INVx1", "NAND2xp33", "DFFHQNx1")) == ["DFFHQNx1"]


def _stand_in(monkeypatch, rows):
    asked = []

    def stand_in(short_names, corner_list, build, jobs_count=None):
        asked.append((short_names, [corner.name for corner in corner_list]))
        return rows

    monkeypatch.setattr(verify, "verify", stand_in)
    monkeypatch.setattr(verify, "derived_rows", lambda *arguments: ([], []))
    monkeypatch.setattr(verify, "timed_path_rows", lambda *arguments: ([], []))
    return asked


def test_command_defaults_to_the_sample_cells_ci_builds_at_each_corner(tmp_path, monkeypatch, capsys):
    asked = _stand_in(monkeypatch, _rows() + _arc_rows()[:1])
    assert cli.main(["verify", "--build", str(tmp_path)]) == 0
    assert asked == [(corners.cells_by_corner(corners.SAMPLE_CORNERS), list(corners.SAMPLE_CORNERS))]
    held = asked[0][0]
    assert [name for name in held if "DFFHQNx1" not in held[name]] == ["tt_0p70v_nbti44", "tt_0p70v_pbti44"]
    assert capsys.readouterr().out.endswith("2 delay and slew points, worst +6.00 ps (+3.0 %), PASS\n")


def test_command_fails_on_an_arc_miss_or_failure_and_names_each_once(tmp_path, monkeypatch, capsys):
    failure = "MeasureError: edge B did not settle"
    rows = [ArcRow(AGED.name, "INVx1_ASAP7_75t_R", "A->Y", table, [ArcCheck((7.5, 0.72), 20.0, 20.0)], [failure])
            for table in FIGURES]
    rows[0].checks.append(ArcCheck((15.0, 0.72), 22.5, 20.0))
    _stand_in(monkeypatch, rows)
    report = tmp_path / "reports" / "verify.md"
    assert cli.main(["verify", "--build", str(tmp_path), "--report", str(report)]) == 1
    err = capsys.readouterr().err.splitlines()
    assert err.count(f"FAIL INVx1_ASAP7_75t_R at {AGED.name}: {failure}") == 1
    assert [line for line in err if line.startswith("MISS")] == [
        f"MISS INVx1_ASAP7_75t_R at {AGED.name}, A->Y cell_rise at slew 15 ps, load 0.72 fF: table 22.500 ps, "
        "direct 20.000 ps, difference +2.500 ps (+12.50 %), bound 2.000 ps"]
    assert report.read_text().splitlines()[-1].endswith(", FAIL")


def test_require_paths_fails_at_a_corner_left_untimed(tmp_path, monkeypatch, capsys):
    _stand_in(monkeypatch, _rows())
    timed = [path.PathTimingRow("tt_0p70v_fresh")]
    assert verify.missing_paths(timed, [corners.parse("tt_0p70v_fresh")]) == []
    assert verify.missing_paths(timed, corners.sample_corners())[0] == "no timed path at tt_0p70v_nbti44"
    assert cli.main(["verify", "--build", str(tmp_path), "--require-paths"]) == 1
    assert "FAIL no timed path at tt_0p70v_fresh" in capsys.readouterr().err


def test_timed_path_needs_its_cells(tmp_path):
    rows, notes = verify.timed_path_rows(["INVx1", "DFFHQNx1"], corners.sample_corners(), tmp_path)
    assert rows == [] and notes == ["timed path: the path needs DFFHQNx1 and NAND2xp33 among the cells"]


# CELLS BUILT PER CORNER
LOGIC = ("INVx1", "NAND2xp33")
SAMPLE = ("INVx1", "NAND2xp33", "DFFHQNx1")
PER_CORNER = corners.cells_by_corner(corners.SAMPLE_CORNERS)
FLOP_NAME = "DFFHQNx1_ASAP7_75t_R"


def test_per_corner_cells_leave_the_flop_out_where_it_is_not_built(tmp_path, monkeypatch):
    _write(tmp_path, "DFFHQNx1", CORNER)
    _write(tmp_path, "INVx1", CORNER)
    _write(tmp_path, "INVx1", AGED)

    def run_all(context, tasks, jobs_count=None, weight=None):
        values = [FIGURE_VALUES if function is verify.arc_point_task else Point(arguments[-1], 4)
                  for function, arguments in tasks]
        return values, []

    monkeypatch.setattr(jobs, "run_all", run_all)
    held = {CORNER.name: ("INVx1", "DFFHQNx1"), AGED.name: ("INVx1",)}
    rows = verify.verify(held, [CORNER, AGED], Build(tmp_path), 2)
    assert {(row.corner, row.cell) for row in rows} == {(CORNER.name, FLOP_NAME), (AGED.name, "INVx1_ASAP7_75t_R")}
    assert [type(row) for row in rows] == [Row] * 6 + [ArcRow] * 4


def _played(names, fits=True, scripts=(), timed=()):
    rows = [PlaybackArcRow(name, "INVx1_ASAP7_75t_R", "A->Y", "cell_rise", [ArcCheck((10.0, 1.0), 20.0, 20.0)])
            for name in names]
    if fits:
        rows.append(fit.FitRow(0.7, "both", "INVx1_ASAP7_75t_R", "A->Y", "cell_rise",
                               fit.Comparison(1.0, 320.0, 0.72, 101.0, 100.0)))
    rows += [ScriptRow(name, sta.PathCheck(name, sta.Slacks(10.0, 5.0), sta.Slacks(12.0, 6.0))) for name in scripts]
    rows += [_timed_path(name) for name in timed]
    return rows


def _timed_path(name):
    comparisons = [path.Comparison(edge, figure, 100.0, 101.0) for edge in path.EDGES
                   for figure in ("arrival", "period")]
    checks = [path.SdfCheck(edge, 50.0, 50.0, 0.01) for edge in path.EDGES]
    return path.PathTimingRow(name, comparisons, checks)


CI_PLAYED = ("tt_0p70v_nbti44", "tt_0p70v_pbti44", "tt_0p70v_both44")
CI_TIMED = ("tt_0p70v_fresh", "tt_0p70v_both44", "tt_0p50v_both44")


def test_ci_sample_needs_the_script_only_where_the_path_is_built():
    rows = _played(CI_PLAYED, scripts=["tt_0p70v_both44"])
    assert verify.missing_derived(rows, PER_CORNER) == []
    assert verify.missing_derived(rows) == ["no derate script check at tt_0p70v_nbti44",
                                            "no derate script check at tt_0p70v_pbti44"]


@pytest.mark.parametrize("played, scripts, missing", [
    (CI_PLAYED[1:], ["tt_0p70v_both44"], ["no derate playback at a nbti corner"]),
    (CI_PLAYED[:1] + CI_PLAYED[2:], ["tt_0p70v_both44"], ["no derate playback at a pbti corner"]),
    (CI_PLAYED[:2], [], ["no derate playback at a both corner",
                         "no played-back corner builds DFFHQNx1 and NAND2xp33 with its fresh corner, so the derate "
                         "script is checked nowhere"]),
    (CI_PLAYED, [], ["no derate script check at tt_0p70v_both44"]),
])
def test_ci_sample_fails_when_a_required_check_is_missing(played, scripts, missing):
    assert verify.missing_derived(_played(played, scripts=scripts), PER_CORNER) == missing


def test_a_path_built_at_the_aged_corner_alone_needs_no_script_there():
    held = {"tt_0p70v_fresh": LOGIC, "tt_0p70v_nbti44": LOGIC, "tt_0p70v_pbti44": SAMPLE, "tt_0p70v_both44": SAMPLE}
    assert verify.missing_derived(_played(CI_PLAYED), held) == [
        "no played-back corner builds DFFHQNx1 and NAND2xp33 with its fresh corner, so the derate script is checked "
        "nowhere"]
    held["tt_0p70v_fresh"] = SAMPLE
    assert verify.missing_derived(_played(CI_PLAYED), held) == ["no derate script check at tt_0p70v_both44",
                                                                "no derate script check at tt_0p70v_pbti44"]


def test_missing_eq3_fails_with_per_corner_cells():
    rows = _played(CI_PLAYED, fits=False, scripts=["tt_0p70v_both44"])
    assert verify.missing_derived(rows, PER_CORNER) == ["no Eq. 3 check"]


@pytest.mark.parametrize("timed, missing", [
    (CI_TIMED, []),
    (CI_TIMED[:2], ["no timed path at tt_0p50v_both44"]),
    (CI_TIMED[1:], ["no timed path at tt_0p70v_fresh"]),
    ((), [f"no timed path at {name}" for name in CI_TIMED]),
])
def test_path_is_needed_at_every_corner_where_its_cells_are_built(timed, missing):
    rows = [_timed_path(name) for name in timed]
    assert verify.missing_paths(rows, corners.sample_corners(), PER_CORNER) == missing


def test_path_built_nowhere_fails():
    held = corners.cells_by_corner(corners.SAMPLE_CORNERS, LOGIC)
    assert verify.missing_paths([], corners.sample_corners(), held) == [
        "no corner builds DFFHQNx1 and NAND2xp33, so the path is timed nowhere"]


def test_timed_path_names_each_corner_without_its_cells(tmp_path, monkeypatch):
    asked = []
    monkeypatch.setattr(path, "path_rows", lambda corner_list, build, jobs_count=None: asked.append(
        [corner.name for corner in corner_list]) or [])
    rows, notes = verify.timed_path_rows(PER_CORNER, corners.sample_corners(), Build(tmp_path))
    assert asked == [list(CI_TIMED)]
    assert notes == [f"timed path at {name}: the path's {FLOP_NAME} is not built there"
                     for name in ("tt_0p70v_nbti44", "tt_0p70v_pbti44")]

    asked.clear()
    held = dict(PER_CORNER, tt_0p70v_nbti44=("INVx1",))
    _, notes = verify.timed_path_rows(held, corners.sample_corners(), Build(tmp_path))
    assert notes[0] == (f"timed path at tt_0p70v_nbti44: the path's {FLOP_NAME} and NAND2xp33_ASAP7_75t_R are not "
                        "built there")


def _record_derived(monkeypatch):
    asked = {"derates": [], "scripts": []}
    monkeypatch.setattr(derate, "corner_derates",
                        lambda names, corner, build: asked["derates"].append((corner.name, tuple(names))) or [])
    monkeypatch.setattr(fit, "fit_rows", lambda names, corner_list, build: [])
    monkeypatch.setattr(derate, "script_rows", lambda names, corner_list, build, derates: asked["scripts"].append(
        (tuple(names), [corner.name for corner in corner_list])) or [ScriptRow(corner_list[0].name)])
    return asked


def test_derived_rows_follow_the_cells_of_each_corner(tmp_path, monkeypatch):
    asked = _record_derived(monkeypatch)
    rows, notes = verify.derived_rows(PER_CORNER, corners.sample_corners(), Build(tmp_path), [])
    assert asked["derates"] == [(name, PER_CORNER[name]) for name in CI_PLAYED]
    assert asked["scripts"] == [(SAMPLE, ["tt_0p70v_both44"])]
    assert [row.corner for row in rows] == ["tt_0p70v_both44"]
    assert notes == [
        "derate playback and derate script at tt_0p50v_both44: its fresh corner tt_0p50v_fresh is not among the "
        "corners",
        "Eq. 3: no supply and mode has its fresh, 10, 20 and 44 mV corners among the corners",
        f"derate script at tt_0p70v_nbti44: the timed path's {FLOP_NAME} is not built there",
        f"derate script at tt_0p70v_pbti44: the timed path's {FLOP_NAME} is not built there",
    ]


def test_a_cell_not_built_at_the_fresh_corner_is_not_derated(tmp_path, monkeypatch):
    asked = _record_derived(monkeypatch)
    held = {"tt_0p70v_fresh": LOGIC, "tt_0p70v_both44": SAMPLE}
    corner_list = [parse(name) for name in held]
    _, notes = verify.derived_rows(held, corner_list, Build(tmp_path), [])
    assert asked["derates"] == [("tt_0p70v_both44", LOGIC)] and asked["scripts"] == []
    assert f"derate playback at tt_0p70v_both44: {FLOP_NAME} is not built at tt_0p70v_fresh" in notes
    assert notes[-1] == ("derate script: the timed path needs DFFHQNx1_ASAP7_75t_R and NAND2xp33_ASAP7_75t_R "
                         "among the cells")

    # the path built at a supply with its fresh corner, and at another supply's aged corner alone
    asked["derates"].clear()
    held.update({"tt_0p50v_fresh": SAMPLE, "tt_0p50v_both44": SAMPLE})
    corner_list = [parse(name) for name in held]
    _, notes = verify.derived_rows(held, corner_list, Build(tmp_path), [])
    assert asked["derates"] == [("tt_0p70v_both44", LOGIC), ("tt_0p50v_both44", SAMPLE)]
    assert asked["scripts"] == [(SAMPLE, ["tt_0p50v_both44"])]
    assert notes[-1] == (f"derate script at tt_0p70v_both44: the timed path's {FLOP_NAME} is not built at "
                         "tt_0p70v_fresh")


def _stand_in_derived(monkeypatch, rows):
    monkeypatch.setattr(verify, "verify", lambda *arguments: [])
    monkeypatch.setattr(verify, "derived_rows", lambda *arguments: (rows, []))
    monkeypatch.setattr(path, "path_rows",
                        lambda corner_list, build, jobs_count=None: [_timed_path(c.name) for c in corner_list])


def test_command_passes_the_ci_sample_with_every_required_check(tmp_path, monkeypatch, capsys):
    _stand_in_derived(monkeypatch, _played(CI_PLAYED, scripts=["tt_0p70v_both44"]))
    assert cli.main(["verify", "--build", str(tmp_path), "--require-derates", "--require-paths"]) == 0
    out = capsys.readouterr().out
    assert f"Not made: timed path at tt_0p70v_nbti44: the path's {FLOP_NAME} is not built there" in out
    assert f"Not made: timed path at tt_0p70v_pbti44: the path's {FLOP_NAME} is not built there" in out


def test_command_fails_without_the_nbti_playback(tmp_path, monkeypatch, capsys):
    _stand_in_derived(monkeypatch, _played(CI_PLAYED[1:], scripts=["tt_0p70v_both44"]))
    assert cli.main(["verify", "--build", str(tmp_path), "--require-derates", "--require-paths"]) == 1
    assert capsys.readouterr().err.splitlines() == ["FAIL no derate playback at a nbti corner"]


def test_command_fails_where_the_path_is_built_but_not_timed(tmp_path, monkeypatch, capsys):
    _stand_in_derived(monkeypatch, _played(CI_PLAYED, scripts=["tt_0p70v_both44"]))
    monkeypatch.setattr(path, "path_rows", lambda corner_list, build, jobs_count=None: [
        _timed_path(corner.name) for corner in corner_list if corner.name != "tt_0p50v_both44"])
    assert cli.main(["verify", "--build", str(tmp_path), "--require-derates", "--require-paths"]) == 1
    assert capsys.readouterr().err.splitlines() == ["FAIL no timed path at tt_0p50v_both44"]


# The clock gate's high pulse is searched with the gate enabled only, under every history it lists, as the table
# is; its low pulse starts closed and leaves out the other state; a flop's high pulse has both values under every
# history it lists. The first is
# searched, and each other tried once at the widest so far and searched where that fails.
@pytest.mark.parametrize("cell, table, variants", [
    ("ICGx2", "rise_constraint", [(1, "same"), (1, "settled"), (1, "other")]),
    ("ICGx2", "fall_constraint", [(0, "same"), (0, "settled"), (1, "same"), (1, "settled")]),
    ("DFFHQNx1", "rise_constraint", [(0, "same"), (0, "closed"), (0, "settled"), (1, "same"), (1, "closed"),
                                     (1, "settled")]),
])
def test_a_pulse_point_is_searched_with_the_tables_data_values(monkeypatch, cell, table, variants):
    searched, tried = [], []

    def width(data_value, history):
        return 10.0 + data_value + (0.5 if history == "settled" else 0.0)

    def point(setup, description, constraint, corner, table_name, slew, data_value, load, guess, change, history):
        searched.append((data_value, history, guess))
        return Point(width(data_value, history), 3)

    def passes(setup, description, constraint, corner, table_name, slew, data_value, load, trial, history):
        tried.append((data_value, history))
        return width(data_value, history) <= trial

    monkeypatch.setattr(verify, "pulse_point", point)
    monkeypatch.setattr(verify, "pulse_passes", passes)
    description = cells.load(cell)
    number = next(n for n, c in enumerate(description.constraints) if c.timing_type == "min_pulse_width")
    found = verify.pulse_task(None, cell, number, parse("tt_0p70v_fresh"), table, (20.0,), 1.44, 12.0)
    assert tried == variants[1:]
    widest = max(width(*variant) for variant in variants)
    assert found.value == widest
    failing = [variant for variant in variants[1:]
               if width(*variant) > max(width(*v) for v in variants[:variants.index(variant)])]
    assert [entry[:2] for entry in searched] == [variants[0], *failing]
    assert found.runs == 3 + len(variants) - 1 + 3 * len(failing)
