import math
import multiprocessing
import os
import re
import signal
import subprocess
import sys
import time
from concurrent.futures.process import BrokenProcessPool
from pathlib import Path

import pytest

from figard import jobs, kit
from figard.spice import session

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"


# WORKER SIDE
def _task(log, name, delay):
    time.sleep(delay)
    with open(log, "a") as stream:
        stream.write(name + "\n")
    return name


def _dependant(log, name, delay, earlier):
    return _task(log, name, delay), earlier


def _fail(message):
    raise ValueError(message)


def _die():
    os._exit(3)


def _watched_sleep(parent):
    jobs._watch(parent)
    time.sleep(30)


# TEST SIDE
def _pool(tmp_path, tasks, jobs_count=1, weight=None):
    context = jobs.Context(str(kit.osdi_model()), str(tmp_path / "runs"), str(tmp_path / "cache"))
    return jobs.run_all(context, tasks, jobs=jobs_count, weight=weight)


def _weights(table):
    def weight(task):
        function, arguments = task
        return table[arguments[1]]
    return weight


def _finished(log):
    return log.read_text().split() if log.exists() else []


def _process_state(pid):
    """State letter and parent pid of a process from /proc, or None once it is gone."""
    try:
        text = Path(f"/proc/{pid}/stat").read_text()
    except OSError:
        return None
    fields = text[text.rindex(")") + 2:].split()
    return fields[0], int(fields[1])


def _children(parent):
    found = []
    for entry in Path("/proc").iterdir():
        state = _process_state(entry.name) if entry.name.isdigit() else None
        if state is not None and state[1] == parent:
            found.append(int(entry.name))
    return found


def _running(pid):
    state = _process_state(pid)
    return state is not None and state[0] != "Z"


# DEPENDENCIES
@pytest.mark.spice
def test_chain_hands_earlier_results_on(tmp_path):
    log = tmp_path / "finished.txt"
    tasks = [
        (_task, (str(log), "a", 0.4)),
        (_dependant, (str(log), "b", 0.0), (0,)),
        (_dependant, (str(log), "c", 0.0), (1, 0)),
    ]

    # two workers, so b and c would overtake the slow a if they did not wait for it
    results, failures = _pool(tmp_path, tasks, jobs_count=2)
    assert failures == []
    assert results == ["a", ("b", ["a"]), ("c", [("b", ["a"]), "a"])]
    assert _finished(log) == ["a", "b", "c"]


@pytest.mark.spice
def test_failed_need_gives_none_and_the_task_still_runs(tmp_path):
    log = tmp_path / "finished.txt"
    tasks = [
        (_fail, ("planted",)),
        (_task, (str(log), "a", 0.0)),
        (_dependant, (str(log), "b", 0.0), (0, 1)),
        (_dependant, (str(log), "c", 0.0), (1, 0)),
    ]
    results, failures = _pool(tmp_path, tasks, jobs_count=2)
    assert results == [None, "a", ("b", [None, "a"]), ("c", ["a", None])]
    [(index, error)] = failures
    assert index == 0 and isinstance(error, ValueError) and str(error) == "planted"


@pytest.mark.parametrize("needs", [(1,), (2,), (-1,), (3,), (0, 1), (0.0,), ("0",), (True,), 0, None])
def test_bad_needs_fail_before_anything_runs(tmp_path, needs):
    log = tmp_path / "finished.txt"
    tasks = [(_task, (str(log), "a", 0.0)), (_dependant, (str(log), "b", 0.0), needs), (_task, (str(log), "c", 0.0))]
    with pytest.raises(ValueError, match="task 1 needs"):
        _pool(tmp_path, tasks)
    assert not log.exists() and not (tmp_path / "runs").exists()


@pytest.mark.parametrize("task", [(_fail,), (_fail, ("planted",), (), "extra"), _fail, "task"])
def test_garbled_task_fails_before_anything_runs(tmp_path, task):
    with pytest.raises(ValueError, match="task 0 is not"):
        _pool(tmp_path, [task])
    assert not (tmp_path / "runs").exists()


@pytest.mark.parametrize("value", [-1, -1e-12, math.nan, math.inf, "heavy", None, True])
def test_garbled_weight_fails_before_anything_runs(tmp_path, value):
    log = tmp_path / "finished.txt"
    tasks = [(_task, (str(log), "a", 0.0)), (_task, (str(log), "b", 0.0))]
    with pytest.raises(ValueError, match="task 1 weighs"):
        _pool(tmp_path, tasks, weight=_weights({"a": 1, "b": value}))
    assert not log.exists()


# RANK ORDER
@pytest.mark.spice
@pytest.mark.parametrize("light, heavy, first", [(1, 9, "b"), (9, 1, "a"), (0, 1, "b"), (1, 0, "a")])
def test_heavier_lone_task_starts_first(tmp_path, light, heavy, first):
    log = tmp_path / "finished.txt"
    tasks = [(_task, (str(log), "a", 0.0)), (_task, (str(log), "b", 0.0))]
    results, failures = _pool(tmp_path, tasks, weight=_weights({"a": light, "b": heavy}))
    assert results == ["a", "b"] and failures == []
    assert _finished(log)[0] == first


@pytest.mark.spice
@pytest.mark.parametrize("lone, first", [(7, "head"), (9, "lone")])
def test_head_of_a_long_chain_starts_before_a_heavy_lone_task(tmp_path, lone, first):
    # the chain ranks 8 at its head, whose own weight of 2 is far below the lone task
    log = tmp_path / "finished.txt"
    tasks = [
        (_task, (str(log), "lone", 0.0)),
        (_task, (str(log), "head", 0.0)),
        (_dependant, (str(log), "second", 0.0), (1,)),
        (_dependant, (str(log), "third", 0.0), (2,)),
        (_dependant, (str(log), "tail", 0.0), (3,)),
    ]
    weight = _weights({"lone": lone, "head": 2, "second": 2, "third": 2, "tail": 2})
    results, failures = _pool(tmp_path, tasks, weight=weight)
    assert failures == [] and results[:2] == ["lone", "head"] and results[4][0] == "tail"
    started = _finished(log)
    assert started[0] == first
    assert [name for name in started if name != "lone"] == ["head", "second", "third", "tail"]


@pytest.mark.spice
def test_dependant_overtakes_lighter_tasks_still_waiting(tmp_path):
    # with every task queued up front the dependant would start last
    log = tmp_path / "finished.txt"
    tasks = [(_task, (str(log), "head", 0.0)), (_dependant, (str(log), "next", 0.0), (0,))]
    tasks += [(_task, (str(log), name, 0.0)) for name in ("lone1", "lone2", "lone3")]
    weight = _weights({"head": 1, "next": 3, "lone1": 2, "lone2": 2, "lone3": 2})
    results, failures = _pool(tmp_path, tasks, weight=weight)
    assert failures == [] and results[1] == ("next", ["head"])
    started = _finished(log)
    assert started[0] == "head" and started.index("next") < started.index("lone3")


@pytest.mark.spice
def test_results_keep_task_order_with_needs(tmp_path):
    log = tmp_path / "finished.txt"
    tasks = [(_task, (str(log), name, 0.0)) for name in ("a", "b", "c")]
    tasks.append((_dependant, (str(log), "d", 0.0), (2, 0)))
    weight = _weights({"a": 1, "b": 5, "c": 3, "d": 1})
    results, failures = _pool(tmp_path, tasks, weight=weight)
    assert results == ["a", "b", "c", ("d", ["c", "a"])] and failures == []
    assert _finished(log) == ["b", "c", "a", "d"]


# WORKER START
@pytest.mark.spice
@pytest.mark.parametrize("jobs_count", [1, 2])
def test_worker_without_its_library_fails_the_run(tmp_path, monkeypatch, jobs_count):
    missing = tmp_path / "nowhere" / "libngspice.so.0"
    monkeypatch.setenv("FIGARD_LIBNGSPICE", str(missing))

    # the library name is read when the session module is imported, and forked workers inherit it from here
    monkeypatch.setattr(session, "LIBRARY", str(missing))
    log = tmp_path / "finished.txt"
    tasks = [(_task, (str(log), name, 0.0)) for name in ("a", "b", "c")]
    with pytest.raises(jobs.WorkerStartError, match=re.escape(f"cannot load {missing}:")) as caught:
        _pool(tmp_path, tasks, jobs_count=jobs_count)
    assert "terminated abruptly" not in str(caught.value)
    assert not log.exists()
    assert multiprocessing.active_children() == []


@pytest.mark.spice
def test_worker_that_dies_fails_every_unfinished_task(tmp_path):
    log = tmp_path / "finished.txt"
    tasks = [(_die, ()), (_dependant, (str(log), "b", 0.0), (0,)), (_task, (str(log), "c", 0.0)),
             (_task, (str(log), "d", 0.0))]
    results, failures = _pool(tmp_path, tasks)
    assert results == [None] * 4
    assert [index for index, _ in failures] == [0, 1, 2, 3]
    assert all(isinstance(error, BrokenProcessPool) for _, error in failures)
    assert not log.exists()


# PARENT DEATH
def test_watched_worker_ends_when_its_parent_pid_is_not_the_one_given():
    process = multiprocessing.get_context("fork").Process(target=_watched_sleep, args=(0,))
    process.start()
    process.join(timeout=5)
    if process.is_alive():
        process.kill()
        process.join()
        pytest.fail("the watched process outlived the wrong parent pid")
    assert process.exitcode == 1


@pytest.mark.spice
def test_workers_end_with_a_killed_parent(tmp_path):
    environment = {**os.environ, "PYTHONPATH": str(ROOT)}
    with open(tmp_path / "parent.err", "w") as errors:
        parent = subprocess.Popen([sys.executable, str(CASES / "sleeping_pool.py"), str(tmp_path)],
                                  cwd=ROOT, env=environment, stdout=subprocess.DEVNULL, stderr=errors)
    workers = []
    try:
        deadline = time.monotonic() + 20
        while len(list(tmp_path.glob("started*"))) < 2:
            if parent.poll() is not None or time.monotonic() > deadline:
                pytest.fail(f"the workers did not start: {(tmp_path / 'parent.err').read_text()}")
            time.sleep(0.1)
        workers = _children(parent.pid)
        started = {int(path.read_text()) for path in tmp_path.glob("started*")}
        assert started <= set(workers) and len(started) == 2

        os.kill(parent.pid, signal.SIGKILL)
        parent.wait()
        deadline = time.monotonic() + 5
        while any(_running(pid) for pid in workers) and time.monotonic() < deadline:
            time.sleep(0.1)
        assert [pid for pid in workers if _running(pid)] == []
    finally:
        if parent.poll() is None:
            parent.kill()
            parent.wait()
        for pid in workers:
            if _running(pid):
                os.kill(pid, signal.SIGKILL)
