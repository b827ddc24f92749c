import numpy as np
import pytest

from figard.measure import MeasureError, RailError
from figard.measure.capacitance import charge
from figard.measure.delay import SettleError, edges
from figard.measure.threshold import constant_current
from figard.measure.waveform import crossing, edge

PS = 1e-12
VDD = 0.7
TIME = np.linspace(0.0, 200 * PS, 2001)  # 0.1 ps grid, every breakpoint below falls on a sample
LEVELS = {"input": 0.5, "output": 0.5, "slew_lower": 0.1, "slew_upper": 0.9}


def _wave(points):
    times, values = zip(*points)
    return np.interp(TIME, np.array(times) * PS, values)


# CROSSING
@pytest.mark.parametrize("rising, level, expected", [(True, 0.35, 100.0), (True, 0.0735, 21.0), (False, 0.35, 100.0),
                                                     (False, 0.6265, 21.0)])
def test_crossing_on_a_straight_line(rising, level, expected):
    ramp = VDD * TIME / (200 * PS)
    voltage = ramp if rising else VDD - ramp
    assert crossing(TIME, voltage, level, rising) == pytest.approx(expected * PS, abs=1e-18)


def test_crossing_interpolates_between_coarse_samples():
    time = np.array([0.0, 10.0, 20.0]) * PS
    assert crossing(time, [0.0, 0.0, 0.7], 0.21, True) == pytest.approx(13.0 * PS, abs=1e-18)
    assert crossing(time, [0.7, 0.7, 0.0], 0.21, False) == pytest.approx(17.0 * PS, abs=1e-18)


def test_crossing_takes_the_first_after():
    pulses = _wave([(0, 0), (10, 0), (20, VDD), (50, VDD), (60, 0), (100, 0), (110, VDD)])
    assert crossing(TIME, pulses, 0.35, True) == pytest.approx(15 * PS, abs=1e-18)
    assert crossing(TIME, pulses, 0.35, True, after=30 * PS) == pytest.approx(105 * PS, abs=1e-18)
    assert crossing(TIME, pulses, 0.35, False, after=30 * PS) == pytest.approx(55 * PS, abs=1e-18)


def test_crossing_is_never_before_after():
    time = np.array([0.0, 10.0, 20.0, 30.0]) * PS
    voltage = [0.0, 0.7, 0.0, 0.7]
    assert crossing(time, voltage, 0.35, True, after=8 * PS) == pytest.approx(25 * PS, abs=1e-18)


def test_no_crossing_raises():
    with pytest.raises(MeasureError, match="no rising crossing"):
        crossing(TIME, np.full(TIME.shape, 0.3), 0.35, True)
    with pytest.raises(MeasureError, match="no falling crossing"):
        crossing(TIME, _wave([(0, VDD), (10, 0)]), 0.35, False, after=50 * PS)


@pytest.mark.parametrize("time, voltage", [(TIME, TIME[:-1]), (TIME[:1], TIME[:1]), (np.zeros((2, 2)), np.zeros(4))])
def test_mismatched_vectors_raise(time, voltage):
    with pytest.raises(MeasureError, match="mismatched"):
        crossing(time, voltage, 0.35, True)


# ONE EDGE
def _inverter(start_offset=0.0, end_offset=0.0):
    """Input rises over 10-30 ps, output falls over 25-45 ps: 15 ps delay, 16 ps 10-90 % transition."""
    source = _wave([(0, 0), (10, 0), (30, VDD)])
    target = _wave([(0, VDD * (1 - start_offset)), (25, VDD * (1 - start_offset)), (45, VDD * end_offset)])
    return source, target


def test_edge_figures():
    source, target = _inverter()
    delay, transition = edge(TIME, source, target, VDD, LEVELS, True, False, 5 * PS, 100 * PS)
    assert delay == pytest.approx(15 * PS, abs=1e-15)
    assert transition == pytest.approx(16 * PS, abs=1e-15)


def test_edge_figures_for_a_rising_output():
    source, target = _inverter()
    delay, transition = edge(TIME, VDD - source, VDD - target, VDD, LEVELS, False, True, 5 * PS, None)
    assert delay == pytest.approx(15 * PS, abs=1e-15)
    assert transition == pytest.approx(16 * PS, abs=1e-15)


# 2.5 % from the rail is just past the 2 % limit, 1.5 % just inside
@pytest.mark.parametrize("where, message", [("start_offset", "starting rail"), ("end_offset", "not settled")])
@pytest.mark.parametrize("offset, fails", [(0.025, True), (0.015, False)])
def test_edge_rail_limits(where, message, offset, fails):
    source, target = _inverter(**{where: offset})
    if fails:
        with pytest.raises(RailError, match=message):
            edge(TIME, source, target, VDD, LEVELS, True, False, 5 * PS, 100 * PS)
    else:
        edge(TIME, source, target, VDD, LEVELS, True, False, 5 * PS, 100 * PS)


# BOTH EDGES
def _both_edges():
    vectors = {
        "time": TIME,
        "v(a)": _wave([(0, 0), (10, 0), (30, VDD), (110, VDD), (130, 0)]),
        "v(y)": _wave([(0, VDD), (25, VDD), (45, 0), (125, 0), (145, VDD)]),
    }
    levels = tuple(sorted(LEVELS.items()))
    specification = (("A", True, False, 5 * PS, 100 * PS, levels), ("B", False, True, 100 * PS, None, levels))
    return vectors, specification


def test_edges_names_figures_in_ps():
    vectors, specification = _both_edges()
    values = edges(vectors, VDD, "a", "y", specification)
    assert values == pytest.approx({"fall_delay": 15.0, "fall_transition": 16.0,
                                    "rise_delay": 15.0, "rise_transition": 16.0}, abs=1e-3)


def test_edges_reports_a_short_window_as_settle_error():
    vectors, specification = _both_edges()
    early = (specification[0][:4] + (40 * PS,) + specification[0][5:],)
    with pytest.raises(SettleError, match="edge A: output has not settled"):
        edges(vectors, VDD, "a", "y", early)


def test_edges_keeps_other_failures_apart():
    vectors, specification = _both_edges()
    late = (specification[1][:3] + (300 * PS,) + specification[1][4:],)
    with pytest.raises(MeasureError, match="edge B: time 300.0 ps is outside") as caught:
        edges(vectors, VDD, "a", "y", late)
    assert not isinstance(caught.value, SettleError)


def test_edges_reports_an_output_that_never_crosses_as_settle_error():
    vectors, specification = _both_edges()
    vectors["v(y)"] = _wave([(0, VDD), (25, VDD), (45, 0), (125, 0), (145, 0.3 * VDD)])
    with pytest.raises(SettleError, match="edge B: output: no rising crossing"):
        edges(vectors, VDD, "a", "y", specification)


def test_edges_reports_an_input_that_never_crosses_as_a_bench_fault():
    vectors, specification = _both_edges()
    vectors["v(a)"] = _wave([(0, 0), (10, 0), (30, VDD), (110, VDD), (130, 0.7 * VDD)])
    with pytest.raises(MeasureError, match="edge B: no falling crossing") as caught:
        edges(vectors, VDD, "a", "y", specification)
    assert not isinstance(caught.value, SettleError)


# PIN CAPACITANCE
TA, TB, STOP = 20 * PS, 100 * PS, 180 * PS


def _pin_current(rise_ff, fall_ff):
    """Triangular pulses: charge delivered into the pin on the rise, returned on the fall."""
    rise_peak = 2 * rise_ff * 1e-15 * VDD / (20 * PS)
    fall_peak = 2 * fall_ff * 1e-15 * VDD / (20 * PS)
    return _wave([(0, 0), (25, 0), (35, -rise_peak), (45, 0), (105, 0), (115, fall_peak), (125, 0)])


def test_charge_gives_capacitance_in_ff():
    vectors = {"time": TIME, "i(vpin)": _pin_current(0.52, 0.47)}
    values = charge(vectors, VDD, TA, TB, STOP)
    assert values == pytest.approx({"rise": 0.52, "fall": 0.47}, rel=1e-9)


@pytest.mark.parametrize("start, end", [(30, 200), (0, 150)])
def test_charge_needs_the_whole_window(start, end):
    inside = (TIME >= start * PS) & (TIME <= end * PS)
    vectors = {"time": TIME[inside], "i(vpin)": _pin_current(0.5, 0.5)[inside]}
    with pytest.raises(MeasureError, match="does not span"):
        charge(vectors, VDD, TA, TB, STOP)


@pytest.mark.parametrize("rise, fall, side", [(-0.5, 0.5, "rise"), (0.5, -0.5, "fall"), (0.0, 0.5, "rise")])
def test_charge_must_be_positive(rise, fall, side):
    vectors = {"time": TIME, "i(vpin)": _pin_current(rise, fall)}
    with pytest.raises(MeasureError, match=f"pin {side} capacitance .* is not positive"):
        charge(vectors, VDD, TA, TB, STOP)


# CONSTANT-CURRENT THRESHOLD
SWEEP = np.arange(0, 1401) * 0.0005
SLOPE = 0.03  # V per e-fold of drain current


@pytest.mark.parametrize("sign", [1, -1])
def test_threshold_on_an_exponential(sign):
    vectors = {"v-sweep": sign * SWEEP, "i(vdrain)": -sign * 1e-12 * np.exp(SWEEP / SLOPE)}
    expected = sign * SLOPE * np.log(100e-9 / 1e-12)
    assert constant_current(vectors, 100e-9, "v-sweep")["vth"] == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("scale, message", [(1e-20, "never reaches"), (1e-6, "already above")])
def test_threshold_outside_the_sweep_raises(scale, message):
    vectors = {"v-sweep": SWEEP, "i(vdrain)": scale * np.exp(SWEEP / SLOPE)}
    with pytest.raises(MeasureError, match=message):
        constant_current(vectors, 100e-9, "v-sweep")
