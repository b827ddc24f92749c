import importlib
import re
import time
from pathlib import Path
from dataclasses import dataclass, field

from figard.spice.cache import Cache, run_key
from figard.spice.session import Session, SpiceError

INCLUDE = re.compile(r'^\s*\.include\s+"?([^"\s]+)"?', re.IGNORECASE | re.MULTILINE)


@dataclass(frozen=True)
class Run:
    deck: str
    parameters: tuple  # (name, value) pairs, applied in order by alterparam
    analysis: str
    vectors: tuple
    measure: str  # module:function in figard.measure, called with (vectors, **arguments)
    arguments: tuple = field(default_factory=tuple)  # (name, value) pairs


def measurement(name):
    module, function = name.split(":")
    if not module.startswith("figard.measure."):
        raise ValueError(f"measurement {name} is not in figard.measure")
    return getattr(importlib.import_module(module), function)


class Runner:
    """Runs decks in one session, answering from the cache where it can."""

    def __init__(self, osdi, folder, cache_folder):
        self.osdi = osdi
        self.log = Path(folder).resolve() / "runs.csv"

        # the session moves into the run folder, so every path is made absolute first
        self.cache = Cache(Path(cache_folder).resolve())
        self.session = Session(osdi, folder)
        self.runs = 0

    def key(self, run):
        includes = [self.osdi, *INCLUDE.findall(run.deck)]
        steps = [("alterparam", name, float(value)) for name, value in run.parameters]
        steps += [("analysis", run.analysis), ("vectors", *run.vectors), ("measure", run.measure)]
        steps += [("argument", name, value) for name, value in run.arguments]
        return run_key(run.deck, steps, includes, self.session.version, module=run.measure.split(":")[0])

    def execute(self, run):
        key = self.key(run)
        values = self.cache.get(key)
        if values is not None:
            return values

        start = time.perf_counter()
        if self.session.circuit != run.deck:
            self.session.load(run.deck)
        self.session.set_parameters(dict(run.parameters))
        vectors = self.session.run(run.analysis, run.vectors)
        seconds = time.perf_counter() - start
        self.runs += 1

        # one line a simulation, read by the budget report
        title = run.deck.splitlines()[0].lstrip("* ").replace(",", ";")
        parameters = dict(run.parameters)
        supply = parameters.get("vdd", "")
        aging = "aged" if parameters.get("dvthn", 0) or parameters.get("dvthp", 0) else "fresh"
        with open(self.log, "a") as stream:
            stream.write(f"{run.measure},{title},{supply},{aging},{seconds:.4f}\n")
        values = measurement(run.measure)(vectors, **dict(run.arguments))
        if not isinstance(values, dict) or not values:
            raise SpiceError(f"measurement {run.measure} gave no values")
        self.cache.put(key, values)
        return values
