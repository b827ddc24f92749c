import math
from dataclasses import dataclass

from figard import cells, jobs, verify
from figard.characterise import prepare
from figard.constraints import PUSHOUT, judge, reference, verdict
from figard.measure import MeasureError
from figard.measure.sequential import constraint_run, histories

PROBED = ("setup_rising", "setup_falling", "hold_rising", "hold_falling")


@dataclass(frozen=True)
class Outcome:
    offset: float  # ps
    passed: bool
    delay: float | None  # ps, None without an output edge or where the held level alone is judged
    pushout: float | None  # percent of the settled delay


@dataclass(frozen=True)
class Probe:
    heading: str
    measured: str  # the delay a trial is judged on, e.g. CLK to QN
    settled: float  # ps
    held: bool  # judged on the held level alone
    outcomes: tuple

    def lines(self):
        found = [self.heading, f"settled {self.measured} {self.settled:.2f} ps"]
        if self.held:
            found.append("each trial is judged on the held level of the output alone")
            found.append(f"{'offset ps':>10}  trial")
            found += [f"{outcome.offset:10.4f}  {'pass' if outcome.passed else 'fail'}" for outcome in self.outcomes]
            return found
        found[1] += f", limit {(1 + PUSHOUT) * self.settled:.2f} ps ({PUSHOUT:.0%} pushout)"
        found.append(f"{'offset ps':>10}  trial  {'delay ps':>14}  {'pushout %':>9}")
        for outcome in self.outcomes:
            verdict_text = "pass" if outcome.passed else "fail"
            if outcome.delay is None:
                found.append(f"{outcome.offset:10.4f}  {verdict_text}   no output edge")
            else:
                found.append(f"{outcome.offset:10.4f}  {verdict_text}  {outcome.delay:14.2f}  {outcome.pushout:+9.2f}")
        return found


# CHOICES

def constraint_of(description, timing_type, table_name, pin=None):
    """The index of the cell's setup or hold constraint of this timing type, on the given pin where the cell has
    more than one, failing with the choices."""
    choices = [c.timing_type for c in description.constraints if c.timing_type in PROBED]
    if timing_type not in choices:
        offered = ", ".join(choices) if choices else "none, the cell has no setup or hold constraint"
        raise ValueError(f"{description.short_name} has no {timing_type!r} constraint to probe; choices: {offered}")
    pins = [c.pin for c in description.constraints if c.timing_type == timing_type]
    if pin is None and len(pins) > 1:
        raise ValueError(f"{description.short_name} has {len(pins)} {timing_type} constraints, on "
                         f"{' and '.join(pins)}; name the pin")
    if pin is not None and pin not in pins:
        raise ValueError(f"{description.short_name} has no {timing_type} constraint on pin {pin}; choices: "
                         f"{', '.join(pins)}")
    number = next(n for n, c in enumerate(description.constraints)
                  if c.timing_type == timing_type and (pin is None or c.pin == pin))
    tables = description.constraints[number].tables
    if table_name not in tables:
        raise ValueError(f"{description.short_name} {timing_type} has no table {table_name!r}; choices: "
                         f"{', '.join(tables)}")
    return number


def _positive(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name} {value!r} is not a positive number of ps or fF")


# WORKER SIDE

def trials(setup, short_name, number, corner, table_name, slews, load, offsets, history=None):
    """The settled delay and transition and the measured values of the trial at each offset."""
    description = cells.load(short_name)
    constraint = description.constraints[number]
    data_slew, clock_slew = slews
    where = (f"{description.cell} {constraint.timing_type} {table_name} at {corner.name}, {constraint.pin} slew "
             f"{data_slew:g} ps, {constraint.related_pin} slew {clock_slew:g} ps")
    execute = jobs.runner().execute

    def run(offset, stretch=1, settled=None):
        return constraint_run(setup, description, constraint, corner, table_name == "rise_constraint", data_slew,
                              clock_slew, offset, load, reference=settled, stretch=stretch, history=history)

    settled = reference(execute, lambda stretch: run(None, stretch), where)
    measured = []
    for offset in offsets:
        try:
            measured.append(execute(run(offset, settled=settled)))
        except MeasureError as error:
            raise type(error)(f"{where}, trial at {offset:.3f} ps: {error}") from error
    return settled, measured


# PARENT SIDE

def probe(short_name, timing_type, table_name, slews, offsets, corner, build, load=None, pin=None, history=None):
    """Run the characterisation's trial of one setup or hold entry at each offset, one worker, cached runs."""
    description = cells.load(short_name)
    number = constraint_of(description, timing_type, table_name, pin)
    constraint = description.constraints[number]
    if len(slews) != 2:
        raise ValueError(f"expected two slews, {constraint.pin} and {constraint.related_pin}, got {len(slews)}")
    for name, value in zip((f"{constraint.pin} slew", f"{constraint.related_pin} slew"), slews):
        _positive(name, value)
    if not offsets or not all(math.isfinite(offset) for offset in offsets):
        raise ValueError(f"offsets {list(offsets)!r} are not a list of finite ps")
    load = verify.constraint_load(description) if load is None else load
    _positive("load", load)
    searched = histories(description, constraint, table_name)
    if history is not None and history not in searched:
        raise ValueError(f"{short_name} {timing_type} {table_name} is searched after {' and '.join(searched)}, "
                         f"not {history!r}")

    _, _, setup = prepare([short_name], build)
    task = (trials, (setup, short_name, number, corner, table_name, tuple(slews), load, tuple(offsets), history))
    values, failures = jobs.run_all(build.context(), [task], 1)
    if failures:
        raise failures[0][1]
    (settled, _), measured = values[0]

    # judged as the search judges it
    judged = verdict(description, constraint, table_name)
    held = judged is not judge
    outcomes = []
    for offset, found in zip(offsets, measured):
        trial = judged(found, (1 + PUSHOUT) * settled)
        delay = found["delay"]
        pushout = None if delay is None else 100 * (delay / settled - 1)
        outcomes.append(Outcome(offset, trial.passed, delay, pushout))

    source = constraint.pin if description.is_latch else constraint.related_pin
    heading = (f"{short_name} {constraint.pin} {timing_type} {table_name} at {corner.name}, {constraint.pin} slew "
               f"{slews[0]:g} ps, {constraint.related_pin} slew {slews[1]:g} ps, load {load:g} fF, history "
               f"{history or searched[0]}")
    return Probe(heading, f"{source} to {constraint.output}", settled, held, tuple(outcomes))
