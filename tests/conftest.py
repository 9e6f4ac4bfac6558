import os
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture(scope="session")
def kit_rules():
    from reskew.rules import load_rules

    return load_rules()


def pytest_configure(config):
    os.environ.setdefault("PDK_ROOT", "/opt/pdk")
    os.environ["PDK"] = "ihp-sg13g2"


def pytest_sessionfinish(session, exitstatus):
    """Write reports/signoff.md when the whole sign-off ran in this session."""
    import signoff

    if signoff.complete():
        signoff.write_report()
