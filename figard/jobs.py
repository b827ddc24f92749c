import multiprocessing
import os
import sys
from concurrent.futures import FIRST_COMPLETED, ProcessPoolExecutor, wait
from dataclasses import dataclass
from pathlib import Path

from figard.spice.runner import Runner

_runner = None


@dataclass(frozen=True)
class Context:
    osdi: str
    runs_folder: str
    cache_folder: str


def _start_worker(context, numbers):
    global _runner
    number = numbers.get()
    folder = Path(context.runs_folder) / f"w{number}"
    _runner = Runner(context.osdi, folder, context.cache_folder)


def runner():
    if _runner is None:
        raise RuntimeError("no simulation session in this process; run jobs through the pool")
    return _runner


def _call(function, arguments):
    before_runs, before_hits = _runner.runs, _runner.cache.hits
    result = function(*arguments)
    return result, _runner.runs - before_runs, _runner.cache.hits - before_hits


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


def run_all(context, tasks, jobs=None, weight=None):
    """Run (function, arguments) tasks on a pool of single-session workers; results keep the task order.

    With a weight function the heaviest tasks are handed out first, so that a long one does not start last.
    """
    jobs = jobs or len(os.sched_getaffinity(0))
    jobs = max(1, min(jobs, len(tasks)))
    Path(context.runs_folder).mkdir(parents=True, exist_ok=True)
    numbers = multiprocessing.Queue()
    for number in range(jobs):
        numbers.put(number)

    progress = Progress(len(tasks))
    results = [None] * len(tasks)
    failures = []
    with ProcessPoolExecutor(max_workers=jobs, initializer=_start_worker, initargs=(context, numbers)) as pool:
        order = range(len(tasks)) if weight is None else sorted(range(len(tasks)), key=lambda k: -weight(tasks[k]))
        pending = {pool.submit(_call, *tasks[index]): index for index in order}
        while pending:
            done, _ = wait(pending, return_when=FIRST_COMPLETED)
            for future in done:
                index = pending.pop(future)
                try:
                    result, runs, hits = future.result()
                except Exception as error:
                    failures.append((index, error))
                    progress.update(0, 0)
                    continue
                results[index] = result
                progress.update(runs, hits)
    return results, failures
