"""The committed LEF describes every cell's GDS as rebuilt from source: each pin's
PORT equals the metal of its labelled net (nets extracted by KLayout from the
GDS), OBS covers the rest, SIZE equals the prBoundary.  The damaged-copy test
in test_damage.py shows the check failing on a moved pin."""

from pathlib import Path

from reskew.verification.lefcheck import check_lef, parse_lef

LEF = Path(__file__).resolve().parents[1] / "lib" / "rsm.lef"


def test_committed_lef_describes_every_rebuilt_gds(library_gds):
    import signoff as registry

    gds = library_gds
    with registry.stage("LEF against GDS"):
        text = LEF.read_text()
        problems = check_lef(text, gds)
    assert set(parse_lef(text)) == set(gds), "the LEF's macros are not the cell set"
    for name, found in problems.items():
        registry.cell(name)["lef"] = "matches GDS" if not found else f"FAIL {found[0]}"
    bad = [p for found in problems.values() for p in found]
    assert not bad, "\n".join(bad[:10])


def test_parse_lef_reads_pins_and_obs():
    text = (Path(__file__).parent / "cases" / "lef" / "two_pins.lef").read_text()
    m = parse_lef(text)["demo"]
    assert m.size == (1.44, 3.78)
    assert m.pins["A"]["Metal1"] == [(0.1, 1.0, 0.3, 1.5)]
    assert m.pins["Y"]["Metal2"] == [(1.0, 0.5, 1.2, 3.0)]
    assert m.obs["Metal1"] == [(0.5, 0.5, 0.7, 0.9)]
