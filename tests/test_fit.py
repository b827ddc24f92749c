import math

import pytest

from figard.corners import parse
from figard.fit import (CHECK_SHIFT_MV, FIT_SHIFTS_MV, FitError, compare, fit_entry, fit_sets, fit_tables,
                        vth_summary)
from figard.tables import Table

# DFFHQNx1 clock to QN at 0.50 V, ps at 0, 10, 20 and 44 mV
PILOT = {0: 117.4, 10: 127.2, 20: 138.5, 44: 172.9}


def model(k, vth_eff, vdd, shift_mv):
    return k / (vdd - vth_eff - shift_mv / 1000.0) ** 2


def tables_of(entries, index_1=(5.0, 20.0), index_2=(1.0, 4.0)):
    """One table per shift from entries[i][j] = {shift: delay}."""
    shifts = entries[0][0].keys()
    return {shift: Table.from_grid(index_1, index_2, [[entry[shift] for entry in row] for row in entries])
            for shift in shifts}


# PILOT

def test_pilot_on_two_shifts_matches_the_hand_calculation():
    fit = fit_entry((0, 44), (PILOT[0], PILOT[44]), 0.50)
    assert fit.predict(20) == pytest.approx(138.70, abs=0.01)
    assert abs(fit.predict(20) / PILOT[20] - 1) < 0.002


def test_pilot_on_three_shifts_predicts_20_mv():
    fit = fit_entry(FIT_SHIFTS_MV, [PILOT[shift] for shift in FIT_SHIFTS_MV], 0.50)
    assert abs(fit.predict(CHECK_SHIFT_MV) / PILOT[20] - 1) < 0.01


# ENTRY FIT

def test_exact_recovery():
    delays = [model(8.0, 0.21, 0.60, shift) for shift in FIT_SHIFTS_MV]
    fit = fit_entry(FIT_SHIFTS_MV, delays, 0.60)
    assert fit.u == pytest.approx(1 / (0.60 - 0.21))
    assert fit.k == pytest.approx(8.0)
    assert fit.vth_eff == pytest.approx(0.21)
    assert fit.predict(20) == pytest.approx(model(8.0, 0.21, 0.60, 20))


def test_flat_entry():
    fit = fit_entry(FIT_SHIFTS_MV, (42.5, 42.5, 42.5), 0.70)
    assert fit.u == 0
    assert fit.k == math.inf
    assert fit.vth_eff == -math.inf
    assert fit.predict(20) == pytest.approx(42.5, rel=1e-12)
    fits = fit_tables(tables_of([[{shift: 42.5 for shift in FIT_SHIFTS_MV}]], (5.0,), (1.0,)), 0.70)
    assert vth_summary(fits) == (None, None, None, 1)


def test_falling_entry():
    fit = fit_entry(FIT_SHIFTS_MV, (100.0, 96.2, 84.4), 0.70)
    assert fit.u < 0
    assert 84.4 < fit.predict(20) < 96.2
    assert math.isfinite(fit.vth_eff) and fit.vth_eff > 0.70


@pytest.mark.parametrize("delays", [(100.0, 0.0, 120.0), (100.0, -5.0, 120.0), (100.0, math.nan, 120.0),
                                    (100.0, math.inf, 120.0)])
def test_a_delay_that_is_not_finite_and_positive_fails(delays):
    with pytest.raises(FitError, match="not finite and positive"):
        fit_entry(FIT_SHIFTS_MV, delays, 0.70)


def test_one_shift_fails():
    with pytest.raises(FitError, match="at least two shifts"):
        fit_entry((10,), (100.0,), 0.70)


@pytest.mark.parametrize("shifts", [(0, 10, 10), (0, 10, math.nan)])
def test_duplicate_or_garbled_shift_fails(shifts):
    with pytest.raises(FitError, match="given twice or is not finite"):
        fit_entry(shifts, (100.0, 105.0, 106.0), 0.70)


def test_shifts_and_delays_of_differing_length_fail():
    with pytest.raises(FitError, match="3 shifts against 2 delays"):
        fit_entry(FIT_SHIFTS_MV, (100.0, 105.0), 0.70)


def test_singular_shifts_fail():
    with pytest.raises(FitError, match="singular"):
        fit_entry((100.0, 100.0 + 1e-11), (100.0, 101.0), 0.70)


def test_pole_inside_the_range_fails():
    # 1/sqrt(t) rises from 0.1 at 10 mV to 1 at 44 mV, so the line crosses zero near 6 mV
    with pytest.raises(FitError, match="pole inside 0 to 44 mV"):
        fit_entry((10, 44), (100.0, 1.0), 0.70)


def test_pole_at_the_predicted_shift_fails():
    fit = fit_entry(FIT_SHIFTS_MV, [model(8.0, 0.21, 0.60, shift) for shift in FIT_SHIFTS_MV], 0.60)
    with pytest.raises(FitError, match="pole on the way to 400 mV"):
        fit.predict(400)


# TABLE FIT

CORNERS = [[{shift: model(k, vth, 0.50, shift) for shift in (0, 10, 20, 44)} for k, vth in row]
           for row in (((4.0, 0.20), (5.0, 0.22)), ((6.5, 0.24), (9.0, 0.19)))]


def test_table_prediction_keeps_indices_and_matches_the_entry_fit():
    tables = tables_of(CORNERS)
    predicted = fit_tables(tables, 0.50).predict(20)
    assert (predicted.index_1, predicted.index_2) == (tables[0].index_1, tables[0].index_2)
    corner = CORNERS[1][1]
    alone = fit_entry(FIT_SHIFTS_MV, [corner[shift] for shift in FIT_SHIFTS_MV], 0.50)
    assert predicted.values[1][1] == alone.predict(20)
    assert len({value for row in predicted.values for value in row}) == 4
    assert compare(predicted, tables[20]).passed


def test_20_mv_table_is_not_fitted():
    tables = tables_of(CORNERS)
    absurd = dict(tables)
    absurd[20] = Table.from_grid((5.0, 20.0), (1.0, 4.0), [[1e6, 1e6], [1e6, 1e6]])
    assert fit_tables(absurd, 0.50) == fit_tables({shift: tables[shift] for shift in FIT_SHIFTS_MV}, 0.50)


def test_tables_with_differing_indices_fail():
    tables = tables_of(CORNERS)
    tables[44] = Table.from_grid((5.0, 40.0), (1.0, 4.0), tables[44].values)
    with pytest.raises(FitError, match="44 mV table has index_1"):
        fit_tables(tables, 0.50)


def test_a_failed_entry_is_named():
    tables = tables_of(CORNERS)
    tables[10] = Table.from_grid((5.0, 20.0), (1.0, 4.0), [[50.0, 60.0], [0.0, 80.0]])
    with pytest.raises(FitError, match=r"entry \(1, 0\): a delay is not finite and positive"):
        fit_tables(tables, 0.50)


def test_missing_10_mv_table_fails():
    tables = tables_of(CORNERS)
    del tables[10]
    with pytest.raises(FitError, match="no table at 10 mV"):
        fit_tables(tables, 0.50)


def test_one_variable_table_against_two_fails():
    tables = tables_of(CORNERS)
    tables[10] = Table.from_vector((5.0, 20.0), (50.0, 60.0))
    with pytest.raises(FitError, match="10 mV table has index_2"):
        fit_tables(tables, 0.50)


def test_vth_summary_in_both_orders():
    falling = {0: 100.0, 10: 96.2, 20: 92.5, 44: 84.4}
    for row in (CORNERS[0], CORNERS[0][::-1]):
        least, median, greatest, flat_or_falling = vth_summary(fit_tables(tables_of([row + [falling]],
                                                                                    (5.0,), (1.0, 2.0, 4.0)), 0.50))
        assert (least, median, greatest) == pytest.approx((0.20, 0.21, 0.22))
        assert flat_or_falling == 1


# COMPARISON

def single(value):
    return Table.from_grid((5.0,), (1.0,), [[value]])


@pytest.mark.parametrize("predicted, passed", [(105.01, False), (104.99, True), (94.99, False), (95.01, True)])
def test_bound_both_signs(predicted, passed):
    result = compare(single(predicted), single(100.0))
    assert result.worst_pct == pytest.approx(predicted - 100.0)
    assert result.passed is passed


@pytest.mark.parametrize("first, second, place", [(103.0, 98.0, 1.0), (101.0, 96.0, 4.0)])
def test_worst_entry_in_both_orders(first, second, place):
    written = Table.from_grid((5.0,), (1.0, 4.0), [[100.0, 100.0]])
    result = compare(Table.from_grid((5.0,), (1.0, 4.0), [[first, second]]), written)
    worst = first if place == 1.0 else second
    assert result.worst_pct == pytest.approx(worst - 100.0)
    assert (result.index_1, result.index_2, result.predicted, result.written) == (5.0, place, worst, 100.0)


def test_first_of_equal_errors_is_kept():
    written = Table.from_vector((5.0, 20.0), (100.0, 100.0))
    result = compare(Table.from_vector((5.0, 20.0), (97.0, 103.0)), written)
    assert (result.index_1, result.index_2, result.predicted) == (5.0, None, 97.0)


def test_compare_needs_matching_indices():
    with pytest.raises(FitError, match="index_2"):
        compare(Table.from_vector((5.0,), (100.0,)), single(100.0))


# CORNER SETS

def test_fit_sets_need_all_four_corners():
    names = ["tt_0p70v_fresh", "tt_0p70v_both10", "tt_0p70v_both20", "tt_0p70v_both44", "tt_0p70v_nbti10",
             "tt_0p70v_nbti44"]
    assert fit_sets([parse(name) for name in names]) == [(0.7, "both")]
    assert fit_sets([parse(name) for name in names if name != "tt_0p70v_both20"]) == []
