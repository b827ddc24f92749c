import pytest

from figard import cli, derate, fit, sta, verify
from figard.compare import ArcCheck, ArcRow, Check, Row
from figard.derate import INCREASE, RATIO, PlaybackArcRow, PlaybackRow, ScriptRow
from figard.fit import FitRow
from figard.tables import Table

SLEWS = (10.0, 20.0, 40.0)
LOADS = (1.0, 2.0, 4.0)
FRESH = ((10.0, 12.0, 16.0), (11.0, 13.5, 18.0), (13.0, 16.0, 21.0))
AGED = ((11.0, 13.0, 17.0), (12.5, 15.0, 19.0), (14.0, 18.0, 26.0))
CORNER = "tt_0p70v_nbti44"
ARC_KEY = ("INVx1_ASAP7_75t_R", "Y", "A", "combinational", "cell_rise")
SETUP_KEY = ("DFFHQNx1_ASAP7_75t_R", "D", "CLK", "setup_rising", "rise_constraint")


def _derate(kind, key, fresh=FRESH, aged=AGED):
    cell, pin, related_pin, timing_type, table_name = key
    return derate.derate_table(kind, Table.from_grid(SLEWS, LOADS, fresh), Table.from_grid(SLEWS, LOADS, aged),
                               corner=CORNER, fresh_corner="tt_0p70v_fresh", cell=cell, pin=pin,
                               related_pin=related_pin, timing_type=timing_type, table_name=table_name)


def _played(point, direct, kind=RATIO, scale=1.0):
    key = ARC_KEY if kind == RATIO else SETUP_KEY
    if kind == RATIO:
        row = ArcRow(CORNER, key[0], "A->Y", "cell_rise", [ArcCheck(point, 0.0, direct)], key=key)
    else:
        row = Row(CORNER, key[0], "D", "setup_rising rise_constraint", [Check(point, 0.0, direct, 3)], key=key)
    scaled = [tuple(tuple(value * scale for value in row) for row in table) for table in (FRESH, AGED)]
    [played] = derate.playback_rows([row], [_derate(kind, key, *scaled)])
    return played


# PLAYBACK

def test_playback_is_ratio_times_fresh_off_the_grid():
    played = _played((35.0, 2.5), 20.0)
    u, v = 0.75, 0.25
    fresh = (1 - u) * (1 - v) * 13.5 + (1 - u) * v * 18.0 + u * (1 - v) * 16.0 + u * v * 21.0
    ratio = ((1 - u) * (1 - v) * 15.0 / 13.5 + (1 - u) * v * 19.0 / 18.0 + u * (1 - v) * 18.0 / 16.0
             + u * v * 26.0 / 21.0)
    [check] = played.checks
    assert isinstance(played, PlaybackArcRow)
    assert check.table == pytest.approx(ratio * fresh)
    assert check.direct == 20.0


@pytest.mark.parametrize("share, passed", [(1.0499, True), (1.0501, False), (0.9501, True), (0.9499, False)])
def test_arc_playback_just_inside_and_past_five_percent(share, passed):
    # the played-back value at a grid point is the aged entry, 260 ps, where 5 % is over 2 ps
    played = _played((40.0, 4.0), 260.0 / share, scale=10.0)
    assert played.passed is passed
    assert verify.passed([played]) is passed
    assert len(verify.misses([played])) == (0 if passed else 1)


@pytest.mark.parametrize("direct, passed", [(18.0 - 2.99, True), (18.0 - 3.01, False), (18.0 + 3.01, False)])
def test_constraint_playback_just_inside_and_past_three_ps(direct, passed):
    # fresh 16 ps plus the increase of 2 ps
    played = _played((40.0, 2.0), direct, INCREASE)
    assert isinstance(played, PlaybackRow)
    assert played.checks[0].table == pytest.approx(18.0)
    assert played.passed is passed


def test_playback_fails_where_no_ratio_is_given():
    fresh = [list(row) for row in FRESH]
    fresh[2][2] = 0.8
    row = ArcRow(CORNER, ARC_KEY[0], "A->Y", "cell_rise", [ArcCheck((35.0, 3.0), 0.0, 20.0)], key=ARC_KEY)
    [played] = derate.playback_rows([row], [_derate(RATIO, ARC_KEY, fresh=fresh)])
    assert not played.passed
    assert "no ratio at 35 / 3" in played.failures[0]


def test_a_failed_direct_run_fails_its_playback():
    row = ArcRow(CORNER, ARC_KEY[0], "A->Y", "cell_rise", [], ["MeasureError: no edge"], key=ARC_KEY)
    [played] = derate.playback_rows([row], [_derate(RATIO, ARC_KEY)])
    assert not played.passed and played.failures == ["MeasureError: no edge"]


def test_a_row_of_another_corner_is_not_played_back():
    row = ArcRow("tt_0p50v_both44", ARC_KEY[0], "A->Y", "cell_rise", [ArcCheck((15.0, 1.5), 0.0, 20.0)],
                 key=ARC_KEY)
    assert derate.playback_rows([row], [_derate(RATIO, ARC_KEY)]) == []


# WHAT MUST BE MADE

def _comparison(percent):
    return fit.Comparison(percent, 320.0, 0.72, 100.0 * (1 + percent / 100), 100.0)


def _made(corners, fits=True, timed=None):
    rows = []
    for name in corners:
        rows.append(PlaybackArcRow(name, "INVx1_ASAP7_75t_R", "A->Y", "cell_rise", [ArcCheck((1.0, 1.0), 1, 1)]))
    if fits:
        rows.append(FitRow(0.7, "both", "INVx1_ASAP7_75t_R", "A->Y", "cell_rise", _comparison(1.0)))
    for name in corners if timed is None else timed:
        rows.append(ScriptRow(name, sta.PathCheck(name, sta.Slacks(10.0, 5.0), sta.Slacks(12.0, 6.0))))
    return rows


def test_required_checks_are_all_made():
    assert verify.missing_derived(_made(["tt_0p70v_nbti44", "tt_0p70v_pbti44", "tt_0p70v_both44"])) == []


def test_required_checks_missing_each_fail():
    assert verify.missing_derived(_made(["tt_0p70v_nbti44", "tt_0p70v_both44"])) == [
        "no derate playback at a pbti corner"]
    assert verify.missing_derived(_made(["tt_0p70v_nbti44", "tt_0p70v_pbti44", "tt_0p70v_both44"], fits=False)) == [
        "no Eq. 3 check"]
    assert verify.missing_derived(_made(["tt_0p70v_nbti44", "tt_0p70v_pbti44", "tt_0p70v_both44"],
                                        timed=["tt_0p70v_nbti44", "tt_0p70v_both44"])) == [
        "no derate script check at tt_0p70v_pbti44"]


# EQ. 3 AND DERATE SCRIPT ROWS

@pytest.mark.parametrize("percent, passed", [(4.99, True), (-4.99, True), (5.01, False), (-5.01, False)])
def test_fit_row_passes_within_five_percent(percent, passed):
    row = FitRow(0.7, "both", "DFFHQNx1_ASAP7_75t_R", "CLK->QN", "cell_rise", _comparison(percent))
    assert row.passed is passed
    assert len(verify.misses([row])) == (0 if passed else 1)


def test_a_failed_or_missing_fit_fails():
    assert not FitRow(0.7, "both", "X", "A->Y", "cell_rise", None, (), ["entry (0, 0): a pole"]).passed
    assert not FitRow(0.7, "both", "X", "A->Y", "cell_rise").passed


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_summary_names_the_worst_fit_and_least_pessimism_in_both_orders(order):
    fits = [FitRow(0.7, "both", "X", "A->Y", "cell_rise", _comparison(value)) for value in (-3.0, 1.0)]
    scripts = [ScriptRow(name, sta.PathCheck(name, sta.Slacks(100.0, 50.0), sta.Slacks(100.0 + setup, 50.0 + hold)))
             for name, setup, hold in (("tt_0p70v_nbti44", 5.0, 0.5), ("tt_0p70v_pbti44", 0.25, 7.0))]
    rows = [fits[i] for i in order] + [scripts[i] for i in order]
    line = verify.summary(rows)
    assert "2 Eq. 3 tables, worst -3.00 %" in line
    assert "2 derate script corners, least pessimism +0.25 ps" in line
    assert line.endswith(", PASS")


@pytest.mark.parametrize("setup, hold", [(0.001, 0.0), (0.0, -0.001), (-0.001, 5.0)])
def test_script_row_fails_where_the_derated_slack_is_better(setup, hold):
    check = sta.PathCheck("tt_0p70v_nbti44", sta.Slacks(100.0, 50.0), sta.Slacks(100.0 - setup, 50.0 + hold))
    row = ScriptRow("tt_0p70v_nbti44", check)
    assert row.passed is (setup <= 0 and hold >= 0)
    assert not ScriptRow("tt_0p70v_nbti44", None, ["StaError: Warning 354"]).passed


def test_report_lists_what_was_not_made():
    text = verify.report(_made(["tt_0p70v_nbti44"]), notes=["Eq. 3: no supply and mode has its corners"])
    assert "Not made: Eq. 3: no supply and mode has its corners" in text
    assert "Derate playback against the same direct runs:" in text


def test_both_kinds_of_playback_share_one_summary_part_and_keep_their_own_tables():
    rows = [PlaybackRow(CORNER, SETUP_KEY[0], "D", "setup_rising rise_constraint", [Check((40.0, 2.0), 18.5, 18.0, 3)]),
            PlaybackArcRow(CORNER, ARC_KEY[0], "A->Y", "cell_rise", [ArcCheck((35.0, 2.5), 23.0, 20.0)])]
    text = verify.report(rows)
    assert text.count("Derate playback against the same direct runs:") == 2
    assert text.index("| corner | cell | pin |") < text.index("| corner | cell | arc |")
    assert "; 2 playback points, worst +3.00 ps (+15.0 %), FAIL" in verify.summary(rows)
    assert verify.misses(rows) == [f"MISS {ARC_KEY[0]} at {CORNER}, A->Y cell_rise at slew 35 ps, load 2.5 fF: "
                                   "playback 23.000 ps, direct 20.000 ps, difference +3.000 ps (+15.00 %), bound "
                                   "2.000 ps"]


def test_failure_lines_name_each_kind_of_row():
    rows = [FitRow(0.7, "both", "X", "A->Y", "cell_fall", failures=["a pole"]),
            ScriptRow("tt_0p70v_nbti44", failures=["Warning"]),
            ArcRow(CORNER, "X", "A->Y", "cell_rise", failures=["MeasureError"]),
            ArcRow(CORNER, "X", "A->Y", "cell_fall", failures=["MeasureError"])]
    assert verify.failure_lines(rows) == [f"FAIL X at {CORNER}: MeasureError",
                                          "FAIL Eq. 3 X A->Y cell_fall at 0.70 V both: a pole",
                                          "FAIL derate script at tt_0p70v_nbti44: Warning"]


def test_command_fails_when_a_required_check_is_missing(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(verify, "verify", lambda *arguments: [])
    monkeypatch.setattr(verify, "derived_rows",
                        lambda *arguments: (_made(["tt_0p70v_nbti44", "tt_0p70v_both44"]), []))
    monkeypatch.setattr(verify, "timed_path_rows", lambda *arguments: ([], []))
    assert cli.main(["verify", "--build", str(tmp_path), "--require-derates"]) == 1
    assert "FAIL no derate playback at a pbti corner" in capsys.readouterr().err
    assert cli.main(["verify", "--build", str(tmp_path)]) == 0
