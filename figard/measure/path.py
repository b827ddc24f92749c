from figard.measure import MeasureError, SettleError
from figard.measure.sequential import LEVEL_TOLERANCE, check_start, trial
from figard.measure.waveform import crossing, value_at


def arrival(vectors, vdd, clock, launch_after, node, rising, input_level, output_level, settle_by=None):
    """Launch clock crossing to the arriving node's crossing in ps; with settle_by, the node must be near its new
    rail by then."""
    time = vectors["time"]
    launch = crossing(time, vectors[f"v({clock})"], input_level * vdd, True, launch_after)
    arrived = crossing(time, vectors[f"v({node})"], output_level * vdd, rising, launch)
    if settle_by is not None:
        rail = vdd if rising else 0.0
        value = value_at(time, vectors[f"v({node})"], settle_by)
        if abs(value - rail) > LEVEL_TOLERANCE * vdd:
            raise SettleError(f"{node} is {value:.4f} V at {settle_by * 1e12:.1f} ps, not yet within "
                              f"{LEVEL_TOLERANCE:.0%} of the supply from {rail:g} V")
    return (arrived - launch) * 1e12


def capture(vectors, vdd, clock, start, before, before_time, launch_after, node, node_rising, input_level,
            output_level, settle_by, output, capture_after, output_rising, final, strobe, thresholds):
    """Arrival at the capture pin and the capture flop's trial at the capture edge, from one run of a path."""
    time = vectors["time"]
    check_start(time, vectors, vdd, start, (float(time[0]),))
    check_start(time, vectors, vdd, before, (before_time,))

    # a trial with a short period may leave no clean crossing, and its arrival is not used
    try:
        arrived = arrival(vectors, vdd, clock, launch_after, node, node_rising, input_level, output_level, settle_by)
    except SettleError:
        raise
    except MeasureError:
        if settle_by is not None:
            raise
        arrived = None

    values = trial(vectors, vdd, clock, output, (), (), True, capture_after, output_rising, final, strobe, thresholds)
    values["arrival"] = arrived
    return values
