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
