"""A thin job list and its executor: one job a ngspice or Magic session, one run folder a job.

Workers = min(nproc (the affinity mask), free memory / 2 GB, OLRA_WORKERS if set). Every job runs; the failures are
gathered and raised together, each naming its job. Nothing is retried (retries = 0). Jobs start
heaviest first by their weight (a measured cost where one is known), so that the last jobs to
run alone are short ones; equal weights keep the list's order, and results keep it always.
Each finished or failed job prints one line to stderr with its seconds and the count done.
"""
from __future__ import annotations

import os
import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass, field
from typing import Any, Callable

from .errors import OlraError

GB = 1024 ** 3


@dataclass
class Job:
    name: str                      # also the run folder's name: build/run/<name>
    func: Callable[..., Any]
    args: tuple = ()
    kwargs: dict = field(default_factory=dict)
    weight: float = 0.0            # expected cost, any unit; heavier jobs start first


def free_memory() -> int:
    """MemAvailable in bytes, from /proc/meminfo."""
    with open("/proc/meminfo") as fh:
        for line in fh:
            if line.startswith("MemAvailable:"):
                return int(line.split()[1]) * 1024
    raise OlraError("no MemAvailable in /proc/meminfo")


def cores() -> int:
    """The cores this process may run on (as nproc counts them: the affinity mask)."""
    return len(os.sched_getaffinity(0))


def workers(limit: int | None = None) -> int:
    n = min(cores(), max(1, free_memory() // (2 * GB)))
    env = os.environ.get("OLRA_WORKERS")
    if env is not None:
        if not (env.isascii() and env.isdigit()) or int(env) < 1:
            raise OlraError(f"OLRA_WORKERS must be a whole number of at least 1, not '{env}'")
        n = min(n, int(env))
    if limit is not None:
        if limit < 1:
            raise OlraError(f"a worker limit is at least 1, not {limit}")
        n = min(n, limit)
    return max(1, n)


def _describe(exc: Exception) -> str:
    return str(exc) if isinstance(exc, OlraError) else f"{type(exc).__name__}: {exc}"


def _call(job: Job) -> tuple[Any, float]:
    start = time.monotonic()
    return job.func(*job.args, **job.kwargs), time.monotonic() - start


def progress_line(done: int, planned: int, name: str, seconds: float | None, text: str) -> str:
    spent = "" if seconds is None else f" in {seconds:.1f} s"
    return f"[{done}/{planned}] {name}: {text}{spent}"


def run(jobs: list[Job], limit: int | None = None,
        describe: Callable[[Any], str] | None = None) -> dict[str, Any]:
    """Run every job; return results by name, or raise one OlraError listing every failure.

    describe(result) gives the text of a finished job's progress line (default "done")."""
    names = [j.name for j in jobs]
    if len(set(names)) != len(names):
        raise OlraError("two jobs share a name, and so a run folder")
    results: dict[str, Any] = {}
    failures: dict[str, str] = {}
    count = 0

    def finished(name: str, call) -> None:
        nonlocal count
        count += 1
        try:
            result, seconds = call()
            text = describe(result) if describe else "done"
        except Exception as exc:  # every job runs; each failure names its job
            failures[name] = f"{name}: {_describe(exc)}"
            print(progress_line(count, len(jobs), name, None, "failed"), file=sys.stderr,
                  flush=True)
            return
        results[name] = result
        print(progress_line(count, len(jobs), name, seconds, text), file=sys.stderr, flush=True)

    n = workers(limit)
    ordered = sorted(jobs, key=lambda j: -j.weight)
    if n == 1 or len(jobs) == 1:
        for job in ordered:
            finished(job.name, lambda: _call(job))
    else:
        with ProcessPoolExecutor(max_workers=n) as pool:
            futures = {pool.submit(_call, job): job.name for job in ordered}
            for fut in as_completed(futures):
                finished(futures[fut], fut.result)
    if failures:
        listed = [failures[name] for name in names if name in failures]
        raise OlraError(f"{len(failures)} of {len(jobs)} jobs failed:\n  " + "\n  ".join(listed))
    return {name: results[name] for name in names}
