"""olra.core.jobs: the worker count and the job runner. The jobs here are tiny Python functions."""
import os

import pytest

from olra.core import jobs
from olra.core.errors import OlraError
from olra.core.jobs import GB, Job


def ok(x):
    return x * 2


def fails(name):
    raise OlraError(f"{name}: no true number")


def crashes():
    raise ValueError("garbled")


@pytest.fixture
def machine(monkeypatch):
    """Set nproc and MemAvailable (GB); OLRA_WORKERS unset."""
    monkeypatch.delenv("OLRA_WORKERS", raising=False)

    def set_(cpus, mem_gb):
        monkeypatch.setattr(jobs, "cores", lambda: cpus)
        monkeypatch.setattr(jobs, "free_memory", lambda: int(mem_gb * GB))
    return set_


@pytest.mark.parametrize("cpus, mem_gb, env, limit, want", [
    (3, 10, None, None, 3),      # nproc the least
    (6, 8, None, None, 4),       # memory the least: 8 GB / 2 GB
    (6, 20, "2", None, 2),       # OLRA_WORKERS the least
    (2, 20, "5", None, 2),       # OLRA_WORKERS above nproc
    (6, 20, "5", 3, 3),          # limit the least
    (6, 1.9, None, None, 1),     # under 2 GB still one worker
])
def test_workers_takes_the_minimum(machine, monkeypatch, cpus, mem_gb, env, limit, want):
    machine(cpus, mem_gb)
    if env is not None:
        monkeypatch.setenv("OLRA_WORKERS", env)
    assert jobs.workers(limit) == want


@pytest.mark.parametrize("env", ["0", "x", "-1", "1.5"])
def test_bad_olra_workers_fails(machine, monkeypatch, env):
    machine(4, 16)
    monkeypatch.setenv("OLRA_WORKERS", env)
    with pytest.raises(OlraError, match="OLRA_WORKERS"):
        jobs.workers()


def test_superscript_olra_workers_fails(machine, monkeypatch):
    machine(4, 16)
    monkeypatch.setenv("OLRA_WORKERS", "²")
    with pytest.raises(OlraError, match="OLRA_WORKERS"):
        jobs.workers()


def test_free_memory_is_positive():
    assert jobs.free_memory() > 0


def test_two_jobs_with_one_name_fail():
    with pytest.raises(OlraError, match="share a name"):
        jobs.run([Job("char-plain-tt-inv_1", ok, (1,)), Job("char-plain-tt-inv_1", ok, (2,))])


@pytest.mark.parametrize("workers", ["1", "2"])
def test_every_job_runs_and_results_come_by_name(machine, monkeypatch, workers):
    machine(4, 16)
    monkeypatch.setenv("OLRA_WORKERS", workers)
    assert jobs.run([Job("a", ok, (1,)), Job("b", ok, kwargs={"x": 5})]) == {"a": 2, "b": 10}


@pytest.mark.parametrize("workers", ["1", "2"])
def test_failing_jobs_are_named_in_one_error(machine, monkeypatch, workers):
    machine(4, 16)
    monkeypatch.setenv("OLRA_WORKERS", workers)
    todo = [Job("a", fails, ("inv_1",)), Job("b", ok, (1,)), Job("c", fails, ("nand3_2",))]
    with pytest.raises(OlraError, match=r"2 of 3 jobs failed:\n  a: inv_1: .*\n  c: nand3_2"):
        jobs.run(todo)


def test_a_job_crashing_with_another_error_is_named(monkeypatch):
    monkeypatch.setenv("OLRA_WORKERS", "1")
    with pytest.raises(OlraError, match="boom"):
        jobs.run([Job("boom", crashes), Job("b", ok, (1,))])


def test_cores_follow_the_affinity_mask():
    assert jobs.cores() == len(os.sched_getaffinity(0)) >= 1


def slow_then_ok(x):
    import time
    time.sleep(x)
    return x


@pytest.mark.parametrize("workers", ["1", "2"])
def test_each_finished_job_prints_one_progress_line(machine, monkeypatch, capsys, workers):
    machine(4, 16)
    monkeypatch.setenv("OLRA_WORKERS", workers)
    got = jobs.run([Job("a", ok, (1,)), Job("b", ok, (4,))], describe=lambda r: f"gave {r}")
    lines = capsys.readouterr().err.splitlines()
    assert got == {"a": 2, "b": 8}
    assert len(lines) == 2
    assert {ln.split("]")[0] for ln in lines} == {"[1/2", "[2/2"}
    assert any(ln.startswith("[") and " a: gave 2 in " in ln and ln.endswith(" s") for ln in lines)
    assert any(" b: gave 8 in " in ln for ln in lines)


def test_results_keep_the_job_order_when_the_first_job_ends_last(machine, monkeypatch):
    machine(4, 16)
    monkeypatch.setenv("OLRA_WORKERS", "2")
    got = jobs.run([Job("slow", slow_then_ok, (0.5,)), Job("quick", slow_then_ok, (0,))])
    assert list(got) == ["slow", "quick"]


def test_a_failed_job_prints_failed_and_counts(machine, monkeypatch, capsys):
    machine(4, 16)
    monkeypatch.setenv("OLRA_WORKERS", "1")
    with pytest.raises(OlraError, match="1 of 2 jobs failed"):
        jobs.run([Job("a", fails, ("inv_1",)), Job("b", ok, (1,))])
    assert capsys.readouterr().err.splitlines() == ["[1/2] a: failed", "[2/2] b: done in 0.0 s"]


def test_a_describe_that_cannot_read_the_result_fails_the_job(machine, monkeypatch):
    machine(4, 16)
    monkeypatch.setenv("OLRA_WORKERS", "1")
    with pytest.raises(OlraError, match="a: KeyError"):
        jobs.run([Job("a", ok, (1,))], describe=lambda r: {}["cost"])


@pytest.mark.parametrize("weights, started", [([1.0, 2.0, 0.0], ["b", "a", "c"]),
                                               ([2.0, 1.0, 0.0], ["a", "b", "c"]),
                                               ([0.0, 0.0, 3.0], ["c", "a", "b"])])
def test_heavier_jobs_start_first_and_results_keep_the_list_order(machine, capsys, weights,
                                                                  started):
    machine(1, 20)
    todo = [Job(name, ok, (k,), weight=w) for k, (name, w) in enumerate(zip("abc", weights))]
    got = jobs.run(todo)
    assert list(got) == ["a", "b", "c"] and list(got.values()) == [0, 2, 4]
    lines = capsys.readouterr().err.splitlines()
    assert [line.split("] ")[1].split(":")[0] for line in lines] == started


def test_a_listed_session_weighs_its_cost_and_an_unlisted_one_nothing():
    from olra import sample
    # mux2i_1 plain in CI-21: 564 transients at 0.46950 s
    assert sample.cost_s("session", "mux2i_1", "plain", "tt") == pytest.approx(264.798)
    assert sample.cost_s("session", "mux2i_1", "plain", "ss") == 0.0
