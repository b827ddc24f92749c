import time
from dataclasses import replace
from string import Template

import numpy as np
import pytest

from figard import jobs, kit, netlist
from figard.measure import MeasureError
from figard.spice.runner import Run
from figard.spice.session import SpiceError

pytestmark = pytest.mark.spice

CELL = "INVx1_ASAP7_75t_R"
LEVELS = (("input", 0.5), ("output", 0.5), ("slew_lower", 0.1), ("slew_upper", 0.9))

INVERTER = Template("""* inverter driven by one rising input edge
.include "$card"
.include "$netlist"
.param vdd=0.7 dvthn=0 dvthp=0
.temp 25
vsupply VDD 0 {vdd}
vground VSS 0 0
xdut VSS VDD A Y $cell
vinput A 0 $input
cload Y 0 1f
.end""")

# one device on a model the card does not define
NO_MODEL = Template("""* device on an unknown model
.include "$card"
.param vdd=0.7 dvthn=0 dvthp=0
vsupply VDD 0 {vdd}
N0 Y A 0 0 nmos_nokit L=2e-08 nfin=1
vinput A 0 {vdd}
rload VDD Y 1k
.end""")


# WORKER SIDE
def _vectors(deck, analysis, names):
    session = jobs.runner().session
    session.load(deck)
    session.set_parameters({"vdd": 0.7, "dvthn": 0.0, "dvthp": 0.0})
    return session.run(analysis, names)


def _execute(run):
    return jobs.runner().execute(run)


def _counters():
    runner = jobs.runner()
    return runner.runs, runner.cache.hits


def _echo(value, delay):
    time.sleep(delay)
    return value


def _fail(message):
    raise ValueError(message)


# TEST SIDE
def _deck(tmp_path, cell=CELL, input="pwl(0 0 20p 0 45p {vdd})"):
    path = netlist.write(CELL, tmp_path / "netlist")
    return INVERTER.substitute(card=kit.model_card(), netlist=path, cell=cell, input=input)


def _run(tmp_path, dvthn=0.0, settle_by=110e-12, **deck):
    edge = ("A", True, False, 10e-12, settle_by, LEVELS)
    return Run(
        deck=_deck(tmp_path, **deck),
        parameters=(("vdd", 0.7), ("dvthn", dvthn), ("dvthp", 0.0)),
        analysis="tran 1p 120p",
        vectors=("time", "v(a)", "v(y)"),
        measure="figard.measure.delay:edges",
        arguments=(("vdd", 0.7), ("source", "a"), ("target", "y"), ("edges", (edge,))),
    )


def _pool(tmp_path, tasks, jobs_count=1, weight=None):
    context = jobs.Context(str(kit.osdi_model()), str(tmp_path / "runs"), str(tmp_path / "cache"))
    return jobs.run_all(context, tasks, jobs=jobs_count, weight=weight)


def _cached_entries(tmp_path):
    return list((tmp_path / "cache").rglob("*.json"))


# SESSION
def test_inverter_gives_finite_vectors(tmp_path):
    (vectors,), failures = _pool(tmp_path, [(_vectors, (_deck(tmp_path), "tran 1p 120p", ("time", "v(a)", "v(y)")))])
    assert failures == []
    time_axis, output = vectors["time"], vectors["v(y)"]
    assert len(time_axis) > 50 and time_axis.shape == output.shape == vectors["v(a)"].shape
    assert np.all(np.isfinite(output)) and np.all(np.diff(time_axis) > 0)
    assert time_axis[-1] == pytest.approx(120e-12)
    assert output[0] == pytest.approx(0.7, abs=0.01) and output[-1] == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize("deck, message", [
    (lambda tmp_path: _deck(tmp_path, cell="INVx99_ASAP7_75t_R"), "unknown subckt"),
    (lambda tmp_path: NO_MODEL.substitute(card=kit.model_card()), "nmos_nokit"),
])
def test_broken_deck_raises_spice_error(tmp_path, deck, message):
    run = replace(_run(tmp_path), deck=deck(tmp_path))
    results, failures = _pool(tmp_path, [(_execute, (run,))])
    assert results == [None]
    [(index, error)] = failures
    assert index == 0 and isinstance(error, SpiceError)
    assert "failed during loading the deck" in str(error) and message in str(error)
    assert _cached_entries(tmp_path) == []


def test_missing_vector_raises(tmp_path):
    tasks = [(_vectors, (_deck(tmp_path), "tran 1p 120p", ("time", "v(nowhere)")))]
    results, [(_, error)] = _pool(tmp_path, tasks)
    assert results == [None]
    assert isinstance(error, SpiceError) and "v(nowhere) is missing" in str(error)


def test_measurement_without_crossing_raises(tmp_path):
    run = _run(tmp_path, settle_by=None, input="0")
    results, [(_, error)] = _pool(tmp_path, [(_execute, (run,))])
    assert results == [None]
    assert isinstance(error, MeasureError) and "no rising crossing" in str(error)
    assert _cached_entries(tmp_path) == []


# CACHE
def test_cache_serves_a_repeated_run(tmp_path):
    fresh, aged = _run(tmp_path), _run(tmp_path, dvthn=0.044)
    tasks = [(_execute, (fresh,)), (_counters, ()), (_execute, (fresh,)), (_counters, ()),
             (_execute, (aged,)), (_counters, ())]
    results, failures = _pool(tmp_path, tasks)
    assert failures == []
    first, after_first, second, after_second, shifted, after_shifted = results
    assert after_first == (1, 0)
    assert second == first and after_second == (1, 1)
    assert after_shifted == (2, 1)
    assert shifted["fall_delay"] > first["fall_delay"]
    assert len(_cached_entries(tmp_path)) == 2


def test_cache_outlives_the_worker(tmp_path):
    run = _run(tmp_path)
    (first, _), _ = _pool(tmp_path, [(_execute, (run,)), (_counters, ())])
    (second, counters), _ = _pool(tmp_path, [(_execute, (run,)), (_counters, ())])
    assert second == first and counters == (0, 1)


def test_failed_load_leaves_the_session_usable(tmp_path):
    good = _run(tmp_path)
    broken = replace(good, deck=_deck(tmp_path, cell="INVx99_ASAP7_75t_R"))

    # the repeat carries another shift so the cache cannot answer it
    again = _run(tmp_path, dvthn=0.01)
    results, failures = _pool(tmp_path, [(_execute, (good,)), (_execute, (broken,)), (_execute, (again,))])
    assert [index for index, _ in failures] == [1], failures
    assert results[2] is not None and results[2]["fall_delay"] > 0


# POOL
def test_runner_exists_only_in_workers():
    with pytest.raises(RuntimeError, match="through the pool"):
        jobs.runner()


def test_pool_keeps_task_order_and_reports_failures(tmp_path):
    tasks = [(_echo, ("slow", 0.6)), (_fail, ("planted",)), (_echo, ("fast", 0.0)), (_echo, ("last", 0.1))]
    results, failures = _pool(tmp_path, tasks, jobs_count=2)
    assert results == ["slow", None, "fast", "last"]
    [(index, error)] = failures
    assert index == 1 and isinstance(error, ValueError) and str(error) == "planted"


def _started(path, name):
    with open(path, "a") as stream:
        stream.write(name + "\n")
    return name


def test_heaviest_tasks_start_first_and_results_keep_task_order(tmp_path):
    log = tmp_path / "started.txt"
    tasks = [(_started, (str(log), name)) for name in ("light", "heaviest", "middle")]
    tasks.insert(1, (_fail, ("planted",)))
    weights = {"light": 1, "heaviest": 9, "middle": 5}

    def weight(task):
        function, arguments = task
        return weights[arguments[1]] if function is _started else 3

    results, failures = _pool(tmp_path, tasks, jobs_count=1, weight=weight)
    assert results == ["light", None, "heaviest", "middle"]
    assert [index for index, _ in failures] == [1]
    assert log.read_text().split() == ["heaviest", "middle", "light"]


def test_relative_cache_folder_is_shared_by_the_workers(tmp_path, monkeypatch):
    # the session moves each worker into its own run folder, which once put a relative cache inside it
    monkeypatch.chdir(tmp_path)
    context = jobs.Context(str(kit.osdi_model()), "runs", "cache")
    results, failures = jobs.run_all(context, [(_execute, (_run(tmp_path),))], jobs=1)
    assert failures == [] and results[0]
    assert list((tmp_path / "cache").rglob("*.json"))
    assert not list((tmp_path / "runs").rglob("*.json"))
