import math
from dataclasses import dataclass, field

BOUND_PS = 3.0
ARC_BOUND_SHARE = 0.05
ARC_BOUND_PS = 2.0


# BOUNDS

def within_bound(difference, bound=BOUND_PS):
    return abs(difference) <= bound


def arc_bound(direct):
    """Allowed difference in ps for a delay or slew: 5 % of the direct value or 2 ps, whichever is larger."""
    return max(ARC_BOUND_SHARE * abs(direct), ARC_BOUND_PS)


def within_arc_bound(table, direct):
    return abs(table - direct) <= arc_bound(direct)


def worst(checks):
    """The check that uses the largest share of its bound, the first of equals; None for no checks."""
    return max(checks, key=lambda check: check.share, default=None)


# ONE POINT

class Compared:
    """A written table's value against a direct simulation or search at the same point."""

    @property
    def difference(self):
        return self.table - self.direct

    @property
    def percent(self):
        if not self.direct:
            return 0.0 if not self.difference else math.copysign(math.inf, self.difference)
        return 100 * self.difference / abs(self.direct)


@dataclass(frozen=True)
class Check(Compared):
    point: tuple  # slews in ps: (constrained,) or (constrained, related)
    table: float  # ps, interpolated in the written table
    direct: float  # ps, searched at the point
    runs: int  # trials of the searches at the point

    @property
    def share(self):
        return abs(self.difference) / BOUND_PS


@dataclass(frozen=True)
class ArcCheck(Compared):
    point: tuple  # (slew ps, load fF)
    table: float  # ps, interpolated in the written table
    direct: float  # ps, simulated at the point

    @property
    def allowed(self):
        return arc_bound(self.direct)

    @property
    def share(self):
        return abs(self.difference) / self.allowed


# REPORT TEXT

def slews(point):
    return " / ".join(f"{value:g}" for value in point)


def worst_text(check):
    if check is None:
        return "none"
    if isinstance(check, ArcCheck):
        return f"{check.difference:+.2f} ps ({check.percent:+.1f} %)"
    return f"{check.difference:+.2f} ps"


def points_part(rows, name, failed_name):
    """Summary part of rows of checks: the points, the worst of them and the failed runs."""
    checks = [check for row in rows for check in row.checks]
    failed = sum(len(row.failures) for row in rows)
    failed_text = f", {failed} {failed_name}" if failed else ""
    return f"{len(checks)} {name} points, worst {worst_text(worst(checks))}{failed_text}"


def result_text(row, failed_name):
    result = "PASS" if row.passed else "FAIL"
    if row.failures:
        result += f" ({len(row.failures)} {failed_name})"
    return result


# ROWS OF A TABLE

@dataclass
class Row:
    corner: str
    cell: str
    pin: str
    table_name: str  # timing type and table name, e.g. "setup_rising rise_constraint"
    checks: list = field(default_factory=list)  # Check
    failures: list = field(default_factory=list)  # messages of the searches that failed
    key: tuple = ()  # cell, pin, related pin, timing type, table name

    label = "table"  # what the compared value is called in a miss

    @property
    def passed(self):
        return not self.failures and bool(self.checks) and all(within_bound(c.difference) for c in self.checks)

    def miss_lines(self):
        return [f"MISS {self.cell} at {self.corner}, {self.pin} {self.table_name} at slews {slews(check.point)} ps: "
                f"{self.label} {check.table:.3f} ps, direct {check.direct:.3f} ps, difference "
                f"{check.difference:+.3f} ps"
                for check in self.checks if not within_bound(check.difference)]

    def failure_lines(self):
        return [f"FAIL {self.cell} at {self.corner}: {message}" for message in self.failures]

    @classmethod
    def table(cls, rows):
        lines = ["| corner | cell | pin | table | points | worst abs ps | table - direct ps | at slews ps | "
                 "runs per point | result |",
                 "|---|---|---|---|---|---|---|---|---|---|"]
        for row in rows:
            largest = worst(row.checks)
            if largest is None:
                size = signed = where = runs = ""
            else:
                size = f"{abs(largest.difference):.2f}"
                signed = f"{largest.difference:+.2f}"
                where = slews(largest.point)
                runs = f"{sum(c.runs for c in row.checks) / len(row.checks):.1f}"
            lines.append(f"| {row.corner} | {row.cell} | {row.pin} | {row.table_name} | {len(row.checks)} | {size} | "
                         f"{signed} | {where} | {runs} | {result_text(row, 'searches failed')} |")
        return lines

    @classmethod
    def summary_part(cls, rows):
        return points_part(rows, "constraint", "searches failed")


@dataclass
class ArcRow:
    corner: str
    cell: str
    arc: str  # e.g. "A->Y"
    table_name: str  # cell_rise, rise_transition, cell_fall or fall_transition
    checks: list = field(default_factory=list)  # ArcCheck
    failures: list = field(default_factory=list)  # messages of the simulations that failed
    key: tuple = ()  # cell, pin, related pin, timing type, table name

    label = "table"

    @property
    def passed(self):
        return (not self.failures and bool(self.checks)
                and all(within_arc_bound(c.table, c.direct) for c in self.checks))

    def miss_lines(self):
        lines = []
        for check in self.checks:
            if not within_arc_bound(check.table, check.direct):
                slew, load = check.point
                lines.append(f"MISS {self.cell} at {self.corner}, {self.arc} {self.table_name} at slew {slew:g} ps, "
                             f"load {load:g} fF: {self.label} {check.table:.3f} ps, direct {check.direct:.3f} ps, "
                             f"difference {check.difference:+.3f} ps ({check.percent:+.2f} %), bound "
                             f"{check.allowed:.3f} ps")
        return lines

    def failure_lines(self):
        return [f"FAIL {self.cell} at {self.corner}: {message}" for message in self.failures]

    @classmethod
    def table(cls, rows):
        lines = ["| corner | cell | arc | table | points | worst table - direct ps | % of direct | % of bound | "
                 "at slew ps / load fF | result |",
                 "|---|---|---|---|---|---|---|---|---|---|"]
        for row in rows:
            largest = worst(row.checks)
            if largest is None:
                signed = percent = used = where = ""
            else:
                signed = f"{largest.difference:+.2f}"
                percent = f"{largest.percent:+.2f}"
                used = f"{100 * largest.share:.0f}"
                where = slews(largest.point)
            lines.append(f"| {row.corner} | {row.cell} | {row.arc} | {row.table_name} | {len(row.checks)} | "
                         f"{signed} | {percent} | {used} | {where} | {result_text(row, 'points failed to simulate')} |")
        return lines

    @classmethod
    def summary_part(cls, rows):
        return points_part(rows, "delay and slew", "points failed to simulate")
