import pytest

from figard.gridstudy import centre_errors, exceeds, report
from figard.tables import Table


# the bound is 2 % above 40 ps and 0.8 ps below it
@pytest.mark.parametrize("simulated, error, expected", [
    (100.0, 1.99, False),
    (100.0, 2.01, True),
    (100.0, -1.99, False),
    (100.0, -2.01, True),
    (20.0, 0.79, False),
    (20.0, 0.81, True),
    (20.0, -0.79, False),
    (20.0, -0.81, True),
])
def test_exceeds_bound(simulated, error, expected):
    assert exceeds(simulated + error, simulated) is expected


def test_report_has_a_row_each():
    rows = [
        ("tt_0p70v_fresh", "INVx1_ASAP7_75t_R", "A->Y", "cell_rise", (1.234, 0.567, 15.0, 2.16), [(0, 1)]),
        ("tt_0p50v_both44", "DFFHQNx1_ASAP7_75t_R", "CLK->QN", "fall_transition", (-3.5, -1.25, 240.0, 34.56),
         [(5, 5), (6, 5)]),
    ]
    lines = report(rows).splitlines()
    assert len(lines) == 2 + len(rows)
    assert lines[0].startswith("| corner |") and set(lines[1]) == {"|", "-"}
    cells = [[cell.strip() for cell in line.strip("|").split("|")] for line in lines[2:]]
    assert all(len(row) == len(cells[0]) == lines[0].count("|") - 1 for row in cells)
    assert cells[0] == ["tt_0p70v_fresh", "INVx1_ASAP7_75t_R", "A->Y", "cell_rise", "+1.23", "+0.57", "15", "2.16", "1"]
    assert cells[1] == ["tt_0p50v_both44", "DFFHQNx1_ASAP7_75t_R", "CLK->QN", "fall_transition", "-3.50", "-1.25",
                        "240", "34.56", "2"]


# CENTRE ERRORS

def flat_table():
    return Table.from_grid((10.0, 20.0, 30.0), (1.0, 2.0), ((100.0, 100.0), (100.0, 100.0), (100.0, 100.0)))


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_centre_is_the_largest_magnitude_in_either_order(order):
    measured = {(0, 0): {"rise_delay": 97.0}, (1, 0): {"rise_delay": 104.0}}
    centres = {key: measured[key] for key in [list(measured)[position] for position in order]}
    (error_pct, error_ps, slew, load), flagged = centre_errors(flat_table(), centres, "rise_delay")
    assert error_ps == pytest.approx(-4.0)
    assert (slew, load) == (25.0, 1.5)
    assert flagged == [(0, 0), (1, 0)]


def test_centre_inside_half_bound_is_not_flagged():
    worst, flagged = centre_errors(flat_table(), {(0, 0): {"rise_delay": 98.1}}, "rise_delay")
    assert flagged == []


def test_no_centre_fails():
    with pytest.raises(ValueError):
        centre_errors(flat_table(), {}, "rise_delay")
