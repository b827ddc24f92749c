import pytest

from figard import budget


def write_log(folder, worker, lines):
    path = folder / f"w{worker}" / "runs.csv"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("".join(line + "\n" for line in lines))


def test_summary_groups_by_bench_cell_and_supply(tmp_path):
    write_log(tmp_path, 0, [
        "figard.measure.delay:edges,figard clock to output of DFFHQNx1_ASAP7_75t_R; CLK to QN,0.7,1.0",
        "figard.measure.delay:edges,figard clock to output of DFFHQNx1_ASAP7_75t_R; CLK to QN,0.5,3.0",
    ])
    write_log(tmp_path, 1, [
        "figard.measure.delay:edges,figard clock to output of DFFHQNx1_ASAP7_75t_R; CLK to QN,0.5,5.0",
        "figard.measure.capacitance:charge,figard pin capacitance of INVx1_ASAP7_75t_R; pin A,0.7,0.2",
    ])
    table = budget.summarise(budget.read_runs(tmp_path))
    rows = {(kind, cell, supply): (count, mean, total) for kind, cell, supply, count, mean, total in table}
    assert rows[("clock to output", "DFFHQNx1_ASAP7_75t_R", 0.5)] == (2, 4.0, 8.0)
    assert rows[("clock to output", "DFFHQNx1_ASAP7_75t_R", 0.7)] == (1, 1.0, 1.0)
    assert rows[("pin capacitance", "INVx1_ASAP7_75t_R", 0.7)] == (1, 0.2, 0.2)
    assert budget.report(table).splitlines()[-1].startswith("| all | | | 4 |")


@pytest.mark.parametrize("line", [
    "figard.measure.delay:edges,title,0.7",
    "figard.measure.delay:edges,title,0.7,fast",
    "figard.measure.delay:edges,title,low,1.0",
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
        budget.summarise([("figard.measure.delay:edges", title, 0.7, 1.0)])
