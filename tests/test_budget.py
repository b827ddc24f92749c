import pytest

from figard import budget


def write_log(folder, worker, lines):
    path = folder / f"w{worker}" / "runs.csv"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("".join(line + "\n" for line in lines))


def test_summary_groups_by_bench_cell_and_supply(tmp_path):
    write_log(tmp_path, 0, [
        "figard.measure.delay:edges,figard clock to output of DFFHQNx1_ASAP7_75t_R; CLK to QN,0.7,fresh,1.0",
        "figard.measure.delay:edges,figard clock to output of DFFHQNx1_ASAP7_75t_R; CLK to QN,0.5,aged,3.0",
    ])
    write_log(tmp_path, 1, [
        "figard.measure.delay:edges,figard clock to output of DFFHQNx1_ASAP7_75t_R; CLK to QN,0.5,aged,5.0",
        "figard.measure.delay:edges,figard clock to output of DFFHQNx1_ASAP7_75t_R; CLK to QN,0.5,fresh,2.0",
        "figard.measure.capacitance:charge,figard pin capacitance of INVx1_ASAP7_75t_R; pin A,0.7,fresh,0.2",
    ])
    table = budget.summarise(budget.read_runs(tmp_path))
    rows = {row[:4]: row[4:] for row in table}
    assert rows[("clock to output", "DFFHQNx1_ASAP7_75t_R", 0.5, "aged")] == (2, 4.0, 8.0)
    assert rows[("clock to output", "DFFHQNx1_ASAP7_75t_R", 0.5, "fresh")] == (1, 2.0, 2.0)
    assert rows[("clock to output", "DFFHQNx1_ASAP7_75t_R", 0.7, "fresh")] == (1, 1.0, 1.0)
    assert rows[("pin capacitance", "INVx1_ASAP7_75t_R", 0.7, "fresh")] == (1, 0.2, 0.2)
    assert budget.report(table).splitlines()[-1].startswith("| all | | | | 5 |")


@pytest.mark.parametrize("line", [
    "figard.measure.delay:edges,title,0.7,1.0",
    "figard.measure.delay:edges,title,0.7,fresh,fast",
    "figard.measure.delay:edges,title,low,fresh,1.0",
    "figard.measure.delay:edges,title,0.7,old,1.0",
])
def test_garbled_log_line_fails(tmp_path, line):
    write_log(tmp_path, 0, [line])
    with pytest.raises(ValueError):
        budget.read_runs(tmp_path)


def test_missing_log_fails(tmp_path):
    with pytest.raises(ValueError, match="no simulation log"):
        budget.read_runs(tmp_path)


@pytest.mark.parametrize("title", ["figard delay and slew", "some other deck of INVx1", "figard pin capacitance of "])
def test_garbled_deck_title_fails(title):
    with pytest.raises(ValueError, match="names no bench and cell"):
        budget.summarise([("figard.measure.delay:edges", title, 0.7, "fresh", 1.0)])


# SEARCHED POINTS
def test_points_group_by_prediction_source(tmp_path):
    path = tmp_path / "points.csv"
    path.write_text("setup_rising,DFF,tt_0p70v_fresh,0.7,cold,49,220\n"
                    "setup_rising,DFF,tt_0p50v_both20,0.5,shift,49,150\n"
                    "setup_rising,DFF,tt_0p50v_both44,0.5,shift,49,145\n"
                    "setup_rising,DFF,tt_0p50v_fresh,0.5,supply,49,190\n")
    rows = budget.read_points(path)
    assert ("setup_rising", "DFF", 0.5, "shift", 98, 295) in rows
    lines = budget.points_report(rows).splitlines()
    assert "| all | | | aged, from earlier shifts | 98 | 295 | 3.01 |" in lines
    assert "| all | | | cold | 49 | 220 | 4.49 |" in lines


@pytest.mark.parametrize("line", [
    "setup_rising,DFF,tt_0p70v_fresh,0.7,49,220",
    "setup_rising,DFF,tt_0p70v_fresh,0.7,warm,49,220",
    "setup_rising,DFF,tt_0p70v_fresh,0.7,cold,49,20",
    "setup_rising,DFF,tt_0p70v_fresh,0.7,cold,0,0",
    "setup_rising,DFF,tt_0p70v_fresh,high,cold,49,220",
])
def test_garbled_points_line_fails(tmp_path, line):
    path = tmp_path / "points.csv"
    path.write_text(line + "\n")
    with pytest.raises(ValueError):
        budget.read_points(path)


def test_missing_points_log_fails(tmp_path):
    with pytest.raises(ValueError, match="no searched-point log"):
        budget.read_points(tmp_path / "points.csv")
