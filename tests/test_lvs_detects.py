"""The LVS verdict can fail: a CDL with one gate moved to the other input
must be reported as a mismatch (the kit runner itself exits 0 then)."""

import pytest

from reskew import ReskewError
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


def _scaled(text: str, card: int, key: str, factor: float = 1.0, add_um: float = 0.0) -> str:
    """The CDL with one device card's `key` (w or l) scaled and/or stepped, written to 7 decimals."""
    import re

    lines = text.splitlines()
    i = [k for k, line in enumerate(lines) if line[:1] == "M"][card]
    lines[i] = re.sub(rf"\b{key}=([0-9.]+)u",
                      lambda m: f"{key}={float(m.group(1)) * factor + add_um:.7f}u", lines[i])
    return "\n".join(lines) + "\n"


def test_cell_lvs_just_inside_and_just_past_the_decks_w_and_l_tolerance(tmp_path):
    """The kit's deck compares MOS W and L at KLayout's default tolerance (1e-6 relative): W or L
    5e-7 relative off passes, 1 nm off (the least step the CDL writes) fails; a port swap in the
    .SUBCKT line fails.  Each verdict is the same with the layout extracted in the job and with the
    layout netlist an earlier job extracted (the deck's layout_netlist mode, used for CDL faults)."""
    from reskew.verification.lvs import LvsJob, run_lvs_many

    built = build("aoi21", "ls", 2, 1)
    gds, cdl = write(built, tmp_path)
    text = cdl.read_text()
    cases = {"undamaged": (text, True),
             "w-inside": (_scaled(text, 0, "w", factor=1 + 5e-7), True),
             "w-past": (_scaled(text, 0, "w", add_um=0.001), False),
             "l-inside": (_scaled(text, 1, "l", factor=1 + 5e-7), True),
             "l-past": (_scaled(text, 1, "l", add_um=0.001), False),
             "ports-swapped": (text.replace(f".SUBCKT {built.name} Y A1 ", f".SUBCKT {built.name} A1 Y ", 1), False)}
    assert cases["ports-swapped"][0] != text
    files = {}
    for tag, (t, _ok) in cases.items():
        files[tag] = tmp_path / f"{tag}.cdl"
        files[tag].write_text(t)
    full = run_lvs_many([LvsJob(built.name, gds, files[t], built.spec.ports, t) for t in cases], tmp_path / "full",
                        workers=2)
    layout_netlist = full[0].extracted
    assert layout_netlist and layout_netlist.is_file()
    quick = run_lvs_many([LvsJob(built.name, gds, files[t], built.spec.ports, t, layout_netlist) for t in cases],
                         tmp_path / "quick", workers=2)
    for res in (full, quick):
        assert {r.tag: r.passed for r in res} == {t: ok for t, (_t, ok) in cases.items()}, \
            [(r.tag, r.detail) for r in res]


def test_the_kit_runner_alone_matches_a_swapped_subckt_line_the_harness_does_not(tmp_path):
    """Why the cell LVS uses a harness: KLayout matches a top circuit's pins by name, so the kit's
    run_lvs.py on the cell alone passes a CDL whose .SUBCKT line lists two ports swapped; the harness,
    which instantiates the cell by position in its declared port order, fails it."""
    from reskew.verification.lvs import run_cell_lvs

    built = build("aoi21", "ls", 2, 1)
    gds, cdl = write(built, tmp_path)
    swapped = tmp_path / "swapped.cdl"
    swapped.write_text(cdl.read_text().replace(f".SUBCKT {built.name} Y A1 ", f".SUBCKT {built.name} A1 Y ", 1))
    assert swapped.read_text() != cdl.read_text()
    assert run_lvs(gds, swapped, tmp_path / "alone").passed
    assert run_cell_lvs(gds, cdl, tmp_path / "harness-good", built.spec.ports).passed
    res = run_cell_lvs(gds, swapped, tmp_path / "harness-bad", built.spec.ports)
    assert not res.passed and res.detail == "netlists do not match"


def test_a_job_the_deck_cannot_run_fails_and_the_others_go_on(tmp_path):
    """In a batch, a job whose schematic the deck cannot read is a failure naming its folder; the
    next job in the same KLayout process still gets its own verdict."""
    from reskew.verification.lvs import LvsJob, run_lvs_many

    built = build("nand2", "ls", 2, 1)
    gds, cdl = write(built, tmp_path)
    garbled = tmp_path / "garbled.cdl"
    garbled.write_text(cdl.read_text().replace(" w=", " w=(", 1))
    res = run_lvs_many([LvsJob(built.name, gds, garbled, built.spec.ports, "garbled"),
                        LvsJob(built.name, gds, cdl, built.spec.ports, "good")], tmp_path / "lvs")
    assert [r.tag for r in res] == ["garbled", "good"]
    assert not res[0].passed and "did not complete" in res[0].detail, res[0].detail
    assert res[1].passed, res[1].detail


def test_many_layouts_in_one_run_get_a_verdict_each(tmp_path):
    """run_lvs_together: an undamaged copy matches and a copy whose CDL has one device 1 nm wider does
    not, in the same deck run; a circuit name that is not a word is refused."""
    from reskew.verification.lvs import TogetherJob, run_lvs_together

    built = build("aoi21", "ls", 2, 1)
    gds, cdl = write(built, tmp_path)
    wider = tmp_path / "wider.cdl"
    wider.write_text(_scaled(cdl.read_text(), 0, "w", add_um=0.001))
    res = run_lvs_together([TogetherJob("a__good", built.name, gds, cdl), TogetherJob("a__wider", built.name, gds, wider),
                            TogetherJob("b__good", built.name, gds, cdl)], tmp_path / "lvs")
    assert [(r.tag, r.passed) for r in res] == [("a__good", True), ("a__wider", False), ("b__good", True)], \
        [r.detail for r in res]
    with pytest.raises(ReskewError, match="distinct words"):
        run_lvs_together([TogetherJob("a-b", built.name, gds, cdl)], tmp_path / "lvs2")
