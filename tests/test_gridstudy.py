import pytest

from figard.gridstudy import exceeds, report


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
