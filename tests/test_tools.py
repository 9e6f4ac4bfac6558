"""The outside tools run behind a guard against a hang (a guard, not a gate)."""

import pytest

from reskew import ReskewError
from reskew.tools import run_tool


def test_a_tool_that_exits_gives_its_output(tmp_path):
    p = run_tool(["sh", "-c", "echo hi; exit 3"], cwd=tmp_path)
    assert p.returncode == 3 and p.stdout == "hi\n"


def test_a_hung_tool_is_reported_as_hung():
    with pytest.raises(ReskewError, match=r"sleep hung \(no exit after 1 s\)"):
        run_tool(["sleep", "30"], hang_s=1)


def _busy_subprocess():
    """A pool job whose CPU is spent in a subprocess (as kpex and ngspice are)."""
    import subprocess

    subprocess.run(["sh", "-c", "i=0; while [ $i -lt 300000 ]; do i=$((i+1)); done"], check=True)
    return "done"


def test_pool_workers_cpu_is_counted():
    """A forkserver's workers are not this process's children: without the jobs reporting their
    own CPU (tools.timed), the characterisation's CPU-s missed everything they and their kpex and
    ngspice runs spent (a 2,000 CPU-s library printed as 10 CPU-s)."""
    import resource

    from reskew.tools import cpu_seconds, process_pool, timed, untimed

    def own():
        return sum(r.ru_utime + r.ru_stime for r in (resource.getrusage(resource.RUSAGE_SELF),
                                                      resource.getrusage(resource.RUSAGE_CHILDREN)))

    before, own_before = cpu_seconds(), own()
    with process_pool(2) as pool:
        pairs = [f.result() for f in [pool.submit(timed, _busy_subprocess) for _ in range(2)]]
    reported = sum(seconds for _, seconds in pairs)
    assert [untimed(p) for p in pairs] == ["done", "done"]
    assert reported > 0.05                       # the workers' subprocesses did run and were counted
    assert own() - own_before < reported / 2     # getrusage in this process alone does not see them
    assert cpu_seconds() - before >= reported - 1e-6
