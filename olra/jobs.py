"""A thin job list and its executor: one job a ngspice or Magic session, one run folder a job.

Workers = min(nproc (the affinity mask), free memory / 2 GB, OLRA_WORKERS if set). Every job runs; the failures are
gathered and raised together, each naming its job. Nothing is retried (retries = 0).
"""
from __future__ import annotations

import os
from concurrent.futures import ProcessPoolExecutor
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


def _call(job: Job) -> Any:
    return job.func(*job.args, **job.kwargs)


def run(jobs: list[Job], limit: int | None = None) -> dict[str, Any]:
    """Run every job; return results by name, or raise one OlraError listing every failure."""
    names = [j.name for j in jobs]
    if len(set(names)) != len(names):
        raise OlraError("two jobs share a name, and so a run folder")
    results: dict[str, Any] = {}
    failures: list[str] = []
    n = workers(limit)
    if n == 1 or len(jobs) == 1:
        for job in jobs:
            try:
                results[job.name] = _call(job)
            except Exception as exc:  # every job runs; each failure names its job
                failures.append(f"{job.name}: {_describe(exc)}")
    else:
        with ProcessPoolExecutor(max_workers=n) as pool:
            futures = {job.name: pool.submit(_call, job) for job in jobs}
            for name, fut in futures.items():
                try:
                    results[name] = fut.result()
                except Exception as exc:  # every job runs; each failure names its job
                    failures.append(f"{name}: {_describe(exc)}")
    if failures:
        raise OlraError(f"{len(failures)} of {len(jobs)} jobs failed:\n  " + "\n  ".join(failures))
    return results
