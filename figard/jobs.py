import ctypes
import heapq
import math
import multiprocessing
import os
import signal
import sys
import threading
import time
from concurrent.futures import FIRST_COMPLETED, ProcessPoolExecutor, wait
from concurrent.futures.process import BrokenProcessPool
from dataclasses import dataclass
from numbers import Real
from pathlib import Path

from figard.spice.runner import Runner

PR_SET_PDEATHSIG = 1

_runner = None
_start_error = None  # message of a session that could not start in this worker


class WorkerStartError(RuntimeError):
    pass


@dataclass(frozen=True)
class Context:
    osdi: str
    runs_folder: str
    cache_folder: str


# WORKER SIDE
def _watch(parent):
    # The death signal follows the thread that forked this worker and misses a parent that died before the call,
    # so the parent pid is polled as well. ctypes calls into libngspice release the GIL, which lets the poll run
    # during a simulation.
    ctypes.CDLL(None).prctl(PR_SET_PDEATHSIG, ctypes.c_ulong(signal.SIGKILL), ctypes.c_ulong(0), ctypes.c_ulong(0),
                            ctypes.c_ulong(0))
    threading.Thread(target=_poll, args=(parent,), daemon=True).start()


def _poll(parent):
    while os.getppid() == parent:
        time.sleep(1.0)
    os._exit(1)


def _start_worker(context, numbers, parent):
    global _runner, _start_error
    _watch(parent)
    number = numbers.get()
    folder = Path(context.runs_folder) / f"w{number}"

    # keep the message for the first task to raise, because an initializer that raises only leaves a broken pool
    try:
        _runner = Runner(context.osdi, folder, context.cache_folder)
    except Exception as error:
        _start_error = str(error) or type(error).__name__


def runner():
    if _runner is None:
        raise RuntimeError("no simulation session in this process; run jobs through the pool")
    return _runner


def _call(function, arguments):
    if _start_error is not None:
        raise WorkerStartError(_start_error)
    before_runs, before_hits = _runner.runs, _runner.cache.hits
    result = function(*arguments)
    return result, _runner.runs - before_runs, _runner.cache.hits - before_hits


# PROGRESS
class Progress:
    def __init__(self, total, stream=sys.stderr):
        self.total = total
        self.done = 0
        self.runs = 0
        self.hits = 0
        self.stream = stream

    def update(self, runs, hits):
        self.done += 1
        self.runs += runs
        self.hits += hits
        width = 30
        filled = width * self.done // max(self.total, 1)
        bar = "#" * filled + "." * (width - filled)
        text = f"[{bar}] jobs {self.done}/{self.total}  runs {self.runs}  cache hits {self.hits}"

        # a log file gets one line a job, a terminal one line redrawn
        if self.stream.isatty():
            end = "\n" if self.done == self.total else ""
            self.stream.write(f"\r{text}{end}")
        else:
            self.stream.write(text + "\n")
        self.stream.flush()


# SCHEDULE
def _plan(tasks, weight):
    """Each task as (function, arguments, needs), the tasks that need each one, and each task's rank."""
    plan = []
    for index, task in enumerate(tasks):
        if not isinstance(task, (tuple, list)) or len(task) not in (2, 3):
            raise ValueError(f"task {index} is not (function, arguments) or (function, arguments, needs)")
        needs = None
        if len(task) == 3:
            needs = task[2]
            if not isinstance(needs, (tuple, list)):
                raise ValueError(f"task {index} needs {needs!r}, which is not a tuple of task indices")
            for need in needs:
                if isinstance(need, bool) or not isinstance(need, int) or not 0 <= need < index:
                    raise ValueError(f"task {index} needs {need!r}, which is not the index of an earlier task")
            needs = tuple(needs)
        plan.append((task[0], task[1], needs))

    weights = [1 if weight is None else weight((function, arguments)) for function, arguments, _ in plan]
    for index, value in enumerate(weights):
        if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value) or value < 0:
            raise ValueError(f"task {index} weighs {value!r}, which is not a finite number of at least zero")

    dependants = [[] for _ in tasks]
    for index, (_, _, needs) in enumerate(plan):
        for need in needs or ():
            dependants[need].append(index)

    # dependants come later in the list, and one backward pass gives each longest chain
    ranks = [0] * len(tasks)
    for index in reversed(range(len(tasks))):
        ranks[index] = weights[index] + max((ranks[later] for later in dependants[index]), default=0)
    return plan, dependants, ranks


def run_all(context, tasks, jobs=None, weight=None):
    """Run (function, arguments) tasks on a pool of single-session workers; results keep the task order.

    A task (function, arguments, needs) starts once the earlier tasks indexed by needs have finished, and is called
    with one more argument: their results in the order of needs, None for one that failed. Of the ready tasks the
    one with the largest rank goes first, the rank being its weight plus the largest rank among the tasks that need
    it, so the head of a long chain does not start last. The weight function is given (function, arguments), and
    without one every task weighs 1.
    """
    plan, dependants, ranks = _plan(tasks, weight)
    jobs = jobs or len(os.sched_getaffinity(0))
    jobs = max(1, min(jobs, len(tasks)))
    Path(context.runs_folder).mkdir(parents=True, exist_ok=True)

    # workers are forked so that their parent is this process, whose pid they watch
    start = multiprocessing.get_context("fork")
    numbers = start.SimpleQueue()
    for number in range(jobs):
        numbers.put(number)

    progress = Progress(len(tasks))
    results = [None] * len(tasks)
    failures = []
    waiting = [len(needs or ()) for _, _, needs in plan]
    ready = [(-ranks[index], index) for index in range(len(tasks)) if not waiting[index]]
    heapq.heapify(ready)

    def settle(index, result, error):
        if error is None:
            results[index] = result
        else:
            failures.append((index, error))
        for later in dependants[index]:
            waiting[later] -= 1
            if not waiting[later]:
                heapq.heappush(ready, (-ranks[later], later))

    with ProcessPoolExecutor(max_workers=jobs, mp_context=start, initializer=_start_worker,
                             initargs=(context, numbers, os.getpid())) as pool:
        pending = {}
        while ready or pending:

            # Hand out one task more than there are workers to keep one queued for the next worker that frees.
            while ready and len(pending) <= jobs:
                _, index = heapq.heappop(ready)
                function, arguments, needs = plan[index]
                if needs is not None:
                    arguments = (*arguments, [results[need] for need in needs])
                try:
                    pending[pool.submit(_call, function, arguments)] = index
                except BrokenProcessPool as error:
                    settle(index, None, error)
                    progress.update(0, 0)
            if not pending:
                continue

            # collect
            done, _ = wait(pending, return_when=FIRST_COMPLETED)
            for future in done:
                index = pending.pop(future)
                try:
                    result, runs, hits = future.result()
                except WorkerStartError as error:
                    pool.shutdown(cancel_futures=True)
                    raise WorkerStartError(str(error)) from None
                except Exception as error:
                    settle(index, None, error)
                    progress.update(0, 0)
                    continue
                settle(index, result, None)
                progress.update(runs, hits)
    failures.sort(key=lambda failure: failure[0])
    return results, failures
