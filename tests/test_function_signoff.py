"""Gate: every cell works after extraction, at typ and slow.

klayout-pex (2.5D) netlist of each cell in ngspice, every input vector from reset and from the
all-evaluated state (tests/cases/vectors), outputs sampled at full swing, against Icarus on the
committed Verilog models lib/rsm.v with the same vectors; then every arc of the committed Liberty
of the corner replayed, each output edge within function.TIME_FACTOR x the Liberty's delay.  A
missing lib/rsm.v or Liberty is a failure (run make lib); GDS, CDL, extractions and benches go
into the session's work_dir, never into the checkout."""

import pytest

from conftest import ROOT
from reskew.library import load_set
from reskew.synth import build_request, cell_name_for
from reskew.verification.function import check_function, function_cells

MODELS = ROOT / "lib" / "rsm.v"
NAMES = [cell_name_for(r) for r in load_set()]


@pytest.fixture(scope="module")
def results(work_dir):
    import signoff as registry

    if not MODELS.is_file():
        pytest.fail(f"lib/rsm.v missing: run make lib (looked for {MODELS})", pytrace=False)
    cells = [build_request(r) for r in load_set()]
    with registry.stage("extraction (kpex) + function at typ and slow"):
        res = check_function(function_cells(cells, work_dir), MODELS, corners=("typ", "slow"), out=work_dir)
    for name in NAMES:
        for corner in ("typ", "slow"):
            mine = [r for r in res if r.cell == name and r.corner == corner]
            bad = [f for r in mine for f in r.failures]
            registry.cell(name)[corner] = (f"PASS ({sum(r.samples for r in mine)} samples)" if mine and not bad
                                           else f"FAIL {bad[:2]}")
    return res


@pytest.mark.parametrize("name", NAMES)
def test_cell_function_after_extraction(results, name):
    mine = [r for r in results if r.cell == name]
    assert {r.corner for r in mine} == {"typ", "slow"}
    for r in mine:
        assert r.passed, f"{name} {r.corner} {r.polarity}: {r.failures[:4]}"
