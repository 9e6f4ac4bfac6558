"""The Liberty comparison names where a fresh characterisation first differs from the committed file:
cell, group path, table index with its slew and load, and both values; equal texts (the date aside)
give nothing."""

from pathlib import Path

from reskew.verification.resim import cell_blocks
from reskew.views.liberty import first_difference

LIB = Path(__file__).resolve().parents[1] / "lib" / "rsm_typ_1p20V_25C.lib"
CELL = "rsm_aoi21_s1_x2"


def _block():
    return cell_blocks(LIB.read_text())[CELL]


def test_one_last_digit_of_a_table_is_named_with_its_index_and_both_values():
    block = _block()
    start = block.index("cell_fall")
    row1 = block.index('"', block.index("\n", block.index('"', block.index("values", start))) + 1)
    values = block[row1 + 1:block.index('"', row1 + 1)].split(", ")
    old = values[2]
    new = old[:-1] + ("1" if old[-1] != "1" else "2")
    changed = block[:row1 + 1] + ", ".join(values[:2] + [new] + values[3:]) + block[block.index('"', row1 + 1):]
    found = first_difference(block, changed)
    assert found.startswith(f"cell ({CELL}) / pin (Y) / timing A1 / cell_fall (TIMING_DELAY_7x7ds1): index [1][2]")
    assert "(slew 0.0966 ns, load 0.039 pF)" in found and found.endswith(f"committed {old}, fresh {new}")


def test_a_pin_capacitance_is_named_by_its_line():
    block = _block()
    line = next(l for l in block.splitlines() if l.strip().startswith("capacitance :"))
    found = first_difference(block, block.replace(line, line.replace(";", "1;"), 1))
    assert found.startswith(f"cell ({CELL}) / pin (A1): committed `capacitance :")


def test_equal_texts_and_another_date_give_nothing():
    text = LIB.read_text()
    assert first_difference(text, text) is None
    assert first_difference(text, text.replace('date : "', 'date : "x', 1)) is None
