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


def _job_with_subprocess(word):
    """A pool job whose work is done by a subprocess (as kpex and ngspice are)."""
    import subprocess

    return subprocess.run(["sh", "-c", f"echo {word}"], check=True, capture_output=True, text=True).stdout.strip()


def test_pool_jobs_report_their_cpu_with_their_result():
    """A forkserver's workers are not this process's children, so getrusage here never sees them (a
    whole library's characterisation printed as 10 CPU-s): each job comes back through tools.timed as
    (result, CPU seconds spent in the worker and its subprocesses).  No time is asserted here (the
    figure itself is benches/char_time.py's): the result survives the wrapping, one number per job."""
    from reskew import tools

    with tools.process_pool(2) as pool:
        pairs = [f.result() for f in [pool.submit(tools.timed, _job_with_subprocess, w) for w in ("a", "b", "c")]]
    assert [len(pair) for pair in pairs] == [2, 2, 2]
    before = tools._POOL_CPU[0]
    assert [tools.untimed(pair) for pair in pairs] == ["a", "b", "c"]
    assert tools._POOL_CPU[0] - before == pytest.approx(sum(reported for _, reported in pairs), abs=1e-12)


def test_untimed_unwraps_and_adds_what_the_job_reported():
    """The parent adds each job's reported seconds, exactly, to what tools.cpu_seconds returns."""
    from reskew import tools

    before = tools._POOL_CPU[0]
    assert tools.untimed(("result", 2.5)) == "result"
    assert tools.untimed(("other", 0.25)) == "other"
    assert tools._POOL_CPU[0] - before == pytest.approx(2.75, abs=1e-9)
