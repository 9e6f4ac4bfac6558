"""No cell of ours equals a kit cell (XOR of Activ, GatPoly, Metal1), and the
check does find equality when it is there."""

import klayout.db as kdb

from reskew.verification.kit import stdcell_gds
from reskew.verification.xor import xor_against_kit


def test_no_cell_equals_a_kit_cell(library_gds):
    import signoff as registry

    files = list(library_gds.values())
    with registry.stage("XOR against the kit's cells"):
        pairs = xor_against_kit(files)
    for f in files:
        mine = [p for p in pairs if p.ours == f.stem]
        equal = [p.kit for p in mine if p.equal]
        registry.cell(f.stem)["xor"] = (f"EQUAL to {equal}" if equal else
                                        f"differs from {len(mine)} kit cell(s)" if mine else "no kit cell of its size")
    assert pairs, "no kit cell of the same size was compared"
    equal = [(p.ours, p.kit) for p in pairs if p.equal]
    assert not equal, equal


def test_the_xor_finds_a_copied_cell(tmp_path):
    kit = kdb.Layout()
    kit.read(str(stdcell_gds()))
    copy = kdb.Layout()
    copy.dbu = kit.dbu
    cell = copy.create_cell("rsm_copied_nand2")
    cell.copy_tree(kit.cell("sg13g2_nand2_1"))
    path = tmp_path / "copied.gds"
    copy.write(str(path))
    pairs = xor_against_kit([path])
    assert any(p.equal and p.kit == "sg13g2_nand2_1" for p in pairs)
