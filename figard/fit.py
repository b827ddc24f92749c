import math
from dataclasses import dataclass, field

import numpy as np

from figard import cells
from figard.corners import MODES, Corner
from figard.tables import Table
from figard.written import DELAY_TABLES, library_path, read_arc_tables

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


# EQ. 3 AT 20 MV

@dataclass
class FitRow:
    supply: float
    mode: str
    cell: str
    arc: str
    table_name: str  # cell_rise or cell_fall
    comparison: object = None  # Comparison of the 20 mV prediction with the written table
    vth: tuple = ()  # vth_summary
    failures: list = field(default_factory=list)

    @property
    def passed(self):
        return not self.failures and self.comparison is not None and self.comparison.passed

    @property
    def where(self):
        return f"Eq. 3 {self.cell} {self.arc} {self.table_name} at {self.supply:.2f} V {self.mode}"

    def miss_lines(self):
        if self.comparison is None or self.comparison.passed:
            return []
        return [f"MISS {self.where}: {comparison_text(self.comparison)}"]

    def failure_lines(self):
        return [f"FAIL {self.where}: {message}" for message in self.failures]

    @classmethod
    def table(cls, rows):
        lines = ["| supply V | mode | cell | arc | table | worst error at 20 mV | "
                 "Vth_eff least / median / greatest V | flat or falling entries | result |",
                 "|---|---|---|---|---|---|---|---|---|"]
        for row in rows:
            error = "" if row.comparison is None else comparison_text(row.comparison)
            if row.vth:
                least, median, greatest, flat = row.vth
                vth = " / ".join("" if value is None else f"{value:.3f}" for value in (least, median, greatest))
            else:
                vth, flat = "", ""
            result = "PASS" if row.passed else "FAIL" + (f" ({'; '.join(row.failures)})" if row.failures else "")
            lines.append(f"| {row.supply:.2f} | {row.mode} | {row.cell} | {row.arc} | {row.table_name} | {error} | "
                         f"{vth} | {flat} | {result} |")
        return lines

    @classmethod
    def summary_part(cls, rows):
        if not rows:
            return None
        made = [row.comparison for row in rows if row.comparison is not None]
        largest = max(made, key=lambda c: abs(c.worst_pct), default=None)
        worst_text = "none" if largest is None else f"{largest.worst_pct:+.2f} %"
        failed = sum(1 for row in rows if row.failures)
        return f"{len(rows)} Eq. 3 tables, worst {worst_text}" + (f", {failed} fits failed" if failed else "")


def comparison_text(comparison):
    where = " / ".join(f"{value:g}" for value in (comparison.index_1, comparison.index_2) if value is not None)
    return (f"{comparison.worst_pct:+.2f} % at {where} (predicted {comparison.predicted:.2f} ps, written "
            f"{comparison.written:.2f} ps)")


def fit_sets(corner_list):
    """(supply, mode) pairs whose fresh, 10, 20 and 44 mV corners are all among the corners."""
    names = {corner.name for corner in corner_list}
    sets = []
    for vdd in dict.fromkeys(corner.vdd for corner in corner_list):
        for mode in MODES:
            needed = [Corner(vdd)] + [Corner(vdd, mode, shift) for shift in (*FIT_SHIFTS_MV[1:], CHECK_SHIFT_MV)]
            if all(corner.name in names for corner in needed):
                sets.append((vdd, mode))
    return sets


def fit_rows(short_names, corner_list, build):
    """Eq. 3 fitted entry by entry on the 0, 10 and 44 mV delay tables and compared with the 20 mV table."""
    rows = []
    for vdd, mode in fit_sets(corner_list):
        shifted = {shift: (Corner(vdd) if shift == 0 else Corner(vdd, mode, shift))
                   for shift in (*FIT_SHIFTS_MV, CHECK_SHIFT_MV)}
        for name in short_names:
            description = cells.load(name)
            tables = {shift: read_arc_tables(library_path(build, corner, description), description)
                      for shift, corner in shifted.items()}
            for number, arc in enumerate(description.arcs):
                for table_name in DELAY_TABLES:
                    row = FitRow(vdd, mode, description.cell, f"{arc.related_pin}->{arc.pin}", table_name)
                    rows.append(row)
                    try:
                        fitted = fit_tables({shift: tables[shift][(number, table_name)] for shift in FIT_SHIFTS_MV},
                                            vdd)
                        row.comparison = compare(fitted.predict(CHECK_SHIFT_MV),
                                                 tables[CHECK_SHIFT_MV][(number, table_name)])
                        row.vth = vth_summary(fitted)
                    except FitError as error:
                        row.failures.append(str(error))
    return rows
