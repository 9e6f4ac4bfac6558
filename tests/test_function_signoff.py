"""Gate: every cell works after extraction, at typ and slow.

klayout-pex (2.5D) netlist of each cell in ngspice, every input vector from
reset (tests/cases/vectors), outputs sampled at full swing, against Icarus on
the Verilog models with the same vectors: the committed lib/rsm.v, or where
the library's views have not been written yet, the same models (module text
from reskew.views.verilog, without the specify delays, which do not change the
sampled function) written under build/."""

from pathlib import Path

import pytest

from conftest import ROOT
from reskew.library import load_set
from reskew.synth import build_request, cell_name_for
from reskew.verification.function import check_function

MODELS = ROOT / "lib" / "rsm.v"
NAMES = [cell_name_for(r) for r in load_set()]


@pytest.fixture(scope="module")
def results():
    import signoff as registry

    cells = [build_request(r) for r in load_set()]
    models = MODELS
    if not models.is_file():
        from reskew.char import cell_info
        from reskew.views.verilog import module_text

        models = Path("build") / "function_models.v"
        models.parent.mkdir(parents=True, exist_ok=True)
        models.write_text("`timescale 1ns/1ps\n" + "".join(
            module_text({"cell": b.name, "info": cell_info(b), "arcs": []}) for b in cells))
    with registry.stage("extraction (kpex) + function at typ and slow"):
        res = check_function(cells, models, corners=("typ", "slow"), out=Path("build"))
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
