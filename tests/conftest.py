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


@pytest.fixture(scope="session", autouse=True)
def _cell_cache_out_of_the_checkout(tmp_path_factory):
    """Drawn cells are cached in the test session's temporary folder (also for the CLI's
    subprocesses, through the environment): a test run writes nothing into the checkout."""
    os.environ["RESKEW_CELLCACHE"] = str(tmp_path_factory.mktemp("cellcache"))
    yield


@pytest.fixture(scope="session")
def work_dir(tmp_path_factory):
    """One folder per session for GDS/CDL, extractions and benches that several tests share
    (the function check and the characterisation extract every cell once, here)."""
    return tmp_path_factory.mktemp("build")


def pytest_addoption(parser):
    parser.addoption("--signoff-report", metavar="PATH", default=None,
                     help="write the sign-off report to PATH at the session's end (make signoff passes "
                          "reports/signoff.md); the whole sign-off must have run. Without it nothing is written.")


def pytest_sessionfinish(session, exitstatus):
    """Write the sign-off report to --signoff-report PATH, only when that option is given.
    Asked for a report when the whole sign-off did not run: nothing is written and the
    session fails (the reason is in the terminal summary)."""
    import signoff

    path = session.config.getoption("--signoff-report")
    if path is None:
        return
    gaps = signoff.missing()
    run = session.config.getoption("--signoff-run")
    if not run:
        gaps.append("--signoff-run (what made the run) not given")
    if gaps:
        signoff.RESULTS["report"] = f"NOT written to {path}: the sign-off is incomplete: " + "; ".join(gaps)
        session.exitstatus = pytest.ExitCode.TESTS_FAILED
        return
    signoff.write_report(Path(path), run)
    signoff.RESULTS["report"] = f"written to {path}"


@pytest.fixture(scope="session")
def library_gds(tmp_path_factory):
    """Every cell of cells.toml built once from source per test session: name -> GDS path."""
    from reskew.library import load_set
    from reskew.synth import build_request, write

    out = tmp_path_factory.mktemp("library_gds")
    return {p.stem: p for p in (write(build_request(r), out)[0] for r in load_set())}


@pytest.fixture(scope="session")
def library_built():
    """Every cell of cells.toml built once per test session (synth's cache): name -> BuiltCell."""
    from reskew.library import load_set
    from reskew.synth import build_request

    return {b.name: b for b in (build_request(r) for r in load_set())}


@pytest.fixture(scope="session")
def pg4_built():
    """The radix-4 P/G cells of cells_pg4.toml built once per test session: name -> BuiltCell."""
    from reskew.library import load_set
    from reskew.synth import build_request

    return {b.name: b for b in (build_request(r) for r in load_set(ROOT / "cells_pg4.toml"))}


@pytest.fixture(scope="session")
def library_signoff(tmp_path_factory):
    """Every cell of cells.toml built, kit DRC (alone and in every abutment array) and kit LVS,
    once per session (the library and the double-height tests read it)."""
    import signoff as registry
    from reskew.verification.signoff import verify_library

    out = tmp_path_factory.mktemp("signoff")
    with registry.stage("build every cell, kit DRC (alone + arrays), kit LVS"):
        result = verify_library(None, None, out, None, echo=lambda *a: None)
    arrays_clean = not any(result.arrays.values())
    for r in result.rows:
        c = registry.cell(r.name)
        c["drc"] = ("clean" if arrays_clean else "clean alone; an array fails") if not r.drc else f"FAIL {r.drc}"
        c["lvs"] = "PASS" if r.lvs_ok else f"FAIL {r.lvs}"
    return result


def pytest_terminal_summary(terminalreporter):
    """Print the fault table (tests/test_faults.py: fault x cell -> the checks that caught it) and
    the time each sign-off stage took (both also in the sign-off report), and whether the report
    was written."""
    import signoff

    if signoff.RESULTS["faults"]:
        terminalreporter.section("fault table (tests/faults/faults.toml): fault x cell -> the checks that caught it")
        for line in signoff.fault_table(signoff.RESULTS["faults"]):
            terminalreporter.write_line(line)
    stages = signoff.RESULTS["stages"]
    if stages:
        terminalreporter.section("sign-off stage times")
        for name, seconds in stages.items():
            terminalreporter.write_line(f"{seconds:8.1f} s  {name}")
    if "report" in signoff.RESULTS:
        terminalreporter.section("sign-off report")
        terminalreporter.write_line(signoff.RESULTS["report"])
    _print_unmet(terminalreporter)


def _print_unmet(terminalreporter):
    """The one list of unmet figures (reports/unmet.md), at the end of every run: CI's log shows it
    (tests/test_unmet.py checks that it is the list of what is missed)."""
    import unmet

    try:
        rows = unmet.unmet_rows()
    except (OSError, ValueError) as exc:
        terminalreporter.section("unmet figures")
        terminalreporter.write_line(f"reports/unmet.md unreadable: {exc}")
        return
    terminalreporter.section(f"unmet figures: {len(rows)} (reports/unmet.md)")
    for f, r in rows.items():
        terminalreporter.write_line(f"{f}: {r['measured']} (target {r['target']}; {r['issue']})")


@pytest.fixture(scope="session")
def block_run(tmp_path_factory):
    """The all-cells block (reskew.flows.block: ORFS, kit DRC and LVS, OpenSTA typ and slow) run once
    per session in its own folder under the session's temporary folder; the Result (r.sta[corner]
    ["slack"]: the worst slack in ns, r.out: the run folder).  Fails, naming what is missing, when the
    flow's tools or views are not there: a failure, never a pass."""
    from reskew.flows import block as B

    missing = B.missing_for_block()
    if missing:
        pytest.fail("the block flow cannot run: " + "; ".join(missing), pytrace=False)
    out = tmp_path_factory.mktemp("block")
    return B.Block(out / "run", ROOT / "lib", echo=lambda *_: None).run()


@pytest.fixture(scope="session")
def adders_run(tmp_path_factory):
    """Both 16-bit adders (reskew.flows.adders: ours and Yosys onto the kit; ORFS, kit DRC and LVS,
    OpenSTA typ and slow) run once per session in their own folders under the session's temporary
    folder; the Comparison.  Fails, naming what is missing, when the flow's tools or views are not there."""
    from reskew.flows import adders as A
    from reskew.flows import block as B

    missing = B.missing_for_block(ROOT / "lib", ())
    if missing:
        pytest.fail("the adder flow cannot run: " + "; ".join(missing), pytrace=False)
    return A.run_both(tmp_path_factory.mktemp("adders"), ROOT / "lib", echo=lambda *_: None)


# The committed Liberty files the independent check (reskew.verification.libcheck) measures.
LIBERTY_FILES = ("lib/rsm_typ_1p20V_25C.lib", "lib/rsm_slow_1p08V_125C.lib",
                 "lib/pg4/rsm_typ_1p20V_25C.lib", "lib/pg4/rsm_slow_1p08V_125C.lib")


@pytest.fixture(scope="session")
def cell_netlists(work_dir, library_built, pg4_built):
    """The kpex netlist of every cell of both sets in the session's work_dir: the same GDS/CDL files
    and extraction (cached by content) as the function check's."""
    from reskew.tools import usable_cpus
    from reskew.verification.extract import extract_many
    from reskew.verification.function import function_cells

    cells = function_cells(list(library_built.values()) + list(pg4_built.values()), work_dir)
    paths = extract_many([(c.name, c.gds, c.cdl, c.out) for c in cells], len(usable_cpus()))
    return {c.name: p for c, p in zip(cells, paths)}


@pytest.fixture(scope="session")
def liberty_texts():
    missing = [f for f in LIBERTY_FILES if not (ROOT / f).is_file()]
    if missing:
        pytest.fail(f"committed Liberty missing: {missing} (run make lib)", pytrace=False)
    return {f: (ROOT / f).read_text() for f in LIBERTY_FILES}


@pytest.fixture(scope="session")
def liberty_measured(liberty_texts, cell_netlists, work_dir):
    """Each committed Liberty file measured once by the independent benches (one ngspice process
    per cell and corner); the independent check and the fault gate judge texts against it."""
    import signoff as registry
    from reskew.verification import libcheck as lc

    with registry.stage("independent Liberty check: every timing group, pin and leakage state of the 4 files"):
        return lc.measure_all(dict(liberty_texts), cell_netlists, work_dir / "libcheck")
