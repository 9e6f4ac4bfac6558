"""Running the outside tools (KLayout, ngspice, Icarus, Yosys, OpenSTA) with a guard against a hang.

The timeout is a guard, not a gate: it is far above any run's length here (the longest, the kit's DRC
of the whole library chip, takes minutes), and a tool that passes it is reported as hung."""

from __future__ import annotations

import subprocess

from . import ReskewError

HANG_S = 3600


def usable_cpus() -> list[int]:
    """The cores this process may use (taskset/cgroup affinity), not the machine's count."""
    import os

    try:
        return sorted(os.sched_getaffinity(0))
    except AttributeError:
        return list(range(os.cpu_count() or 1))


def run_tool(cmd: list, hang_s: float = HANG_S, **kw) -> subprocess.CompletedProcess:
    """subprocess.run(cmd, capture_output=True, text=True, **kw); a tool still running after `hang_s`
    is killed and raises ReskewError("<tool> hung ...")."""
    try:
        return subprocess.run([str(c) for c in cmd], capture_output=True, text=True, timeout=hang_s, **kw)
    except subprocess.TimeoutExpired:
        raise ReskewError(f"{cmd[0]} hung (no exit after {hang_s:g} s): {' '.join(map(str, cmd))[:300]}") from None


def _own_cpu() -> float:
    """User + system time of this process and of its finished children."""
    import resource

    return sum(r.ru_utime + r.ru_stime for r in (resource.getrusage(resource.RUSAGE_SELF),
                                                  resource.getrusage(resource.RUSAGE_CHILDREN)))


def cpu_seconds() -> float:
    """User + system time of this process and of its finished children, plus what the jobs of
    `process_pool` workers reported (`timed`): a forkserver's workers are not our children, so
    getrusage alone does not see them (nor the kpex/ngspice runs they start)."""
    return _own_cpu() + _POOL_CPU[0]


_POOL_CPU = [0.0]


def timed(fn, *args):
    """Run a pool job and return (its result, the CPU seconds it took in the worker, its
    subprocesses included); `untimed` unwraps it in the parent and counts the seconds."""
    t0 = _own_cpu()
    result = fn(*args)
    return result, _own_cpu() - t0


def untimed(pair):
    """The result of a `timed` job, its CPU seconds added to `cpu_seconds`."""
    result, seconds = pair
    _POOL_CPU[0] += seconds
    return result


def process_pool(workers: int):
    """A process pool whose workers start from a clean server process (forkserver), not as forks of
    this one: a test session imports ihp-gdsfactory, whose JAX runs threads, and a fork of a process
    with threads can deadlock (Python 3.12 warns of it at every fork).  Jobs must be module-level
    functions of an importable module."""
    import multiprocessing
    from concurrent.futures import ProcessPoolExecutor

    return ProcessPoolExecutor(max_workers=workers, mp_context=multiprocessing.get_context("forkserver"))
