"""The LVS verdict can fail: a CDL with one gate moved to the other input
must be reported as a mismatch (the kit runner itself exits 0 then)."""

from reskew.synth import build, write
from reskew.verification.lvs import run_lvs


def test_lvs_fails_on_a_wrong_netlist(tmp_path):
    built = build("nor2", "ls", 1, 1)
    gds, cdl = write(built, tmp_path)
    lines = cdl.read_text().splitlines()
    # move the gate of the first pmos (series stack: not symmetric) to the other input
    for i, line in enumerate(lines):
        if "sg13_lv_pmos" in line:
            parts = line.split()
            parts[2] = "B" if parts[2] == "A" else "A"
            lines[i] = " ".join(parts)
            break
    bad = tmp_path / "bad.cdl"
    bad.write_text("\n".join(lines) + "\n")
    assert run_lvs(gds, cdl, tmp_path / "good").passed
    res = run_lvs(gds, bad, tmp_path / "bad")
    assert not res.passed and res.detail == "netlists do not match"
