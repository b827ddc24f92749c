import math
from dataclasses import dataclass

import numpy as np

from figard.tables import Table

FIT_SHIFTS_MV = (0, 10, 44)
CHECK_SHIFT_MV = 20
BOUND_PCT = 5.0
SINGULAR = 1e-12  # shifts whose weighted spread is this small against the largest shift are one shift


class FitError(ValueError):
    pass


# ONE ENTRY

@dataclass(frozen=True)
class EntryFit:
    """Eq. 3 of Aging-Aware Voltage Scaling (Section I) for one entry, kept as 1/sqrt(t) = a - b dV with dV in V."""
    a: float  # 1/sqrt(ps)
    b: float  # 1/sqrt(ps)/V
    vdd: float  # V

    @property
    def u(self):
        return self.b / self.a  # 1/V, 1/(Vdd - Vth_eff)

    @property
    def k(self):
        return 1.0 / self.b ** 2 if self.b else math.inf  # ps V^2

    @property
    def vth_eff(self):
        # A flat entry has no finite Vth_eff, and a falling one lands above Vdd.
        return self.vdd - 1.0 / self.u if self.u else -math.inf

    def predict(self, shift_mv):
        root = self.a - self.b * shift_mv / 1000.0
        if not root > 0:
            raise FitError(f"the fit has a pole on the way to {shift_mv} mV (a - b dV = {root:.4g})")
        return 1.0 / root ** 2


def fit_entry(shifts_mv, delays_ps, vdd):
    shifts = np.asarray(shifts_mv, dtype=float) / 1000.0
    delays = np.asarray(delays_ps, dtype=float)
    if shifts.shape != delays.shape or shifts.ndim != 1:
        raise FitError(f"{shifts.size} shifts against {delays.size} delays")
    if len(set(shifts.tolist())) != len(shifts) or not np.all(np.isfinite(shifts)):
        raise FitError(f"a shift is given twice or is not finite: {list(shifts_mv)} mV")
    if len(shifts) < 2:
        raise FitError(f"the fit needs at least two shifts, got {list(shifts_mv)} mV")
    if not np.all(np.isfinite(delays) & (delays > 0)):
        raise FitError(f"a delay is not finite and positive: {list(delays_ps)} ps")
    if not (math.isfinite(vdd) and vdd > 0):
        raise FitError(f"supply {vdd} V is not a positive number")

    # weighted line in 1/sqrt(t)
    y = 1.0 / np.sqrt(delays)
    weights = 1.0 / y ** 2  # relative residuals
    mean_shift = np.sum(weights * shifts) / np.sum(weights)
    spread = np.sum(weights * (shifts - mean_shift) ** 2)
    if spread <= (SINGULAR * np.max(np.abs(shifts))) ** 2 * np.sum(weights):
        raise FitError(f"the fit is singular at shifts {list(shifts_mv)} mV")

    # Offsets are taken from the first point so that equal delays give a slope of exactly zero.
    offsets = y - y[0]
    slope = np.sum(weights * (shifts - mean_shift) * offsets) / spread
    a = float(y[0] + np.sum(weights * (offsets - slope * shifts)) / np.sum(weights))
    fit = EntryFit(a, float(-slope), float(vdd))

    # pole check
    ends = (min(0.0, shifts.min()), shifts.max())
    if not all(a - fit.b * end > 0 for end in ends):
        raise FitError(f"the fit of {list(delays_ps)} ps at {list(shifts_mv)} mV has a pole inside "
                       f"{ends[0] * 1000:g} to {ends[1] * 1000:g} mV")
    return fit


# TABLES

@dataclass(frozen=True)
class TableFit:
    index_1: tuple
    index_2: tuple
    entries: tuple  # entries[i][j] fits values[i][j]

    def predict(self, shift_mv):
        return Table(self.index_1, self.index_2,
                     tuple(tuple(entry.predict(shift_mv) for entry in row) for row in self.entries))


def _match(table, reference, what):
    for name in ("index_1", "index_2"):
        if getattr(table, name) != getattr(reference, name):
            raise FitError(f"{what} has {name} {getattr(table, name)} against {getattr(reference, name)}")


def _fit_at(delays, vdd, i, j):
    try:
        return fit_entry(FIT_SHIFTS_MV, delays, vdd)
    except FitError as error:
        raise FitError(f"entry ({i}, {j}): {error}") from error


def fit_tables(tables, vdd):
    missing = [shift for shift in FIT_SHIFTS_MV if shift not in tables]
    if missing:
        raise FitError(f"no table at {', '.join(str(shift) for shift in missing)} mV")
    reference = tables[FIT_SHIFTS_MV[0]]
    for shift in FIT_SHIFTS_MV[1:]:
        _match(tables[shift], reference, f"the {shift} mV table")
    if not reference.values:
        raise FitError("the tables hold no entries")

    grids = np.stack([tables[shift].array() for shift in FIT_SHIFTS_MV], axis=-1)
    entries = tuple(tuple(_fit_at(grids[i, j], vdd, i, j) for j in range(grids.shape[1])) for i in range(len(grids)))
    return TableFit(reference.index_1, reference.index_2, entries)


# CHECK AGAINST THE WRITTEN TABLE

@dataclass(frozen=True)
class Comparison:
    worst_pct: float  # signed, of the written entry
    index_1: float
    index_2: float  # None for a table of one variable
    predicted: float  # ps
    written: float  # ps

    @property
    def passed(self):
        return abs(self.worst_pct) <= BOUND_PCT


def compare(predicted, written):
    _match(predicted, written, "the predicted table")
    if not written.values:
        raise FitError("the written table holds no entries")
    worst = None
    for i, (guesses, values) in enumerate(zip(predicted.values, written.values)):
        for j, (guess, value) in enumerate(zip(guesses, values)):
            if not value > 0:
                raise FitError(f"written entry ({i}, {j}) is {value} ps, not a delay")
            error = (guess - value) / value * 100.0
            if worst is None or abs(error) > abs(worst.worst_pct):
                worst = Comparison(error, written.index_1[i], written.index_2[j] if written.index_2 else None,
                                   guess, value)
    return worst


def vth_summary(table_fit):
    """(least, median, greatest) Vth_eff in V over the rising entries, and the count of flat or falling ones."""
    entries = [entry for row in table_fit.entries for entry in row]
    rising = [entry.vth_eff for entry in entries if entry.u > 0]
    flat_or_falling = len(entries) - len(rising)
    if not rising:
        return None, None, None, flat_or_falling
    return min(rising), float(np.median(rising)), max(rising), flat_or_falling
