import numpy as np

from figard.measure import MeasureError


def constant_current(vectors, current, sweep):
    """Gate voltage at which the drain current magnitude first reaches `current`, interpolated in log current."""
    gate = np.asarray(vectors[sweep], dtype=float)
    drain = np.abs(np.asarray(vectors["i(vdrain)"], dtype=float))
    if gate.size < 2 or gate.shape != drain.shape:
        raise MeasureError("threshold sweep has fewer than two points or mismatched vectors")
    if drain[0] >= current:
        raise MeasureError(f"drain current {drain[0]:.3g} A is already above {current:.3g} A at the sweep start")
    above = np.nonzero(drain >= current)[0]
    if above.size == 0:
        raise MeasureError(f"drain current never reaches {current:.3g} A; it peaks at {drain.max():.3g} A")
    i = above[0]
    low, high = np.log(drain[i - 1]), np.log(drain[i])
    fraction = (np.log(current) - low) / (high - low)
    return {"vth": float(gate[i - 1] + fraction * (gate[i] - gate[i - 1]))}
