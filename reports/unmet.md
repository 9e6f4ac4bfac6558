# Unmet figures

The one list of targets not met today, each with its measured value. `make test` checks it against what the run
measures (`tests/test_unmet.py`): a figure that is met but still listed, or missed and not listed, fails; every CI
log ends with this list. No release is tagged while it holds a row. Widths are measured by the run's sign-off of
every cell, the block's slack by the run's all-cells block, times by the benches (`benches/*.result.yaml`, never in
a test), the rest from the cell sets and the committed Liberty.

| figure | target | measured | where measured | issue |
|---|---|---|---|---|
| width rsm_nand3_s1_x1 | ≤ 5 sites (sg13g2_nand3_1 5) | 11 sites | sign-off of every cell (`reskew verify`, reports/cells.md) | #3 |
| width rsm_nand3_ls2_x1 | ≤ 6 sites (sg13g2_nand3_1 5 + 1) | 11 sites | sign-off of every cell (`reskew verify`, reports/cells.md) | #3 |
| width rsm_nand3_ls3_x1 | ≤ 6 sites (sg13g2_nand3_1 5 + 1) | 11 sites | sign-off of every cell (`reskew verify`, reports/cells.md) | #3 |
| width rsm_nand4_s1_x1 | ≤ 6 sites (sg13g2_nand4_1 6) | 14 sites | sign-off of every cell (`reskew verify`, reports/cells.md) | #3 |
| width rsm_nand4_ls2_x1 | ≤ 7 sites (sg13g2_nand4_1 6 + 1) | 14 sites | sign-off of every cell (`reskew verify`, reports/cells.md) | #3 |
| width rsm_nand4_ls3_x1 | ≤ 7 sites (sg13g2_nand4_1 6 + 1) | 14 sites | sign-off of every cell (`reskew verify`, reports/cells.md) | #3 |
| width rsm_nor3_s1_x1 | ≤ 5 sites (sg13g2_nor3_1 5) | 11 sites | sign-off of every cell (`reskew verify`, reports/cells.md) | #3 |
| width rsm_nor3_hs2_x1 | ≤ 6 sites (sg13g2_nor3_1 5 + 1) | 11 sites | sign-off of every cell (`reskew verify`, reports/cells.md) | #3 |
| width rsm_nor3_hs3_x1 | ≤ 6 sites (sg13g2_nor3_1 5 + 1) | 11 sites | sign-off of every cell (`reskew verify`, reports/cells.md) | #3 |
| width rsm_aoi22_s1_x1 | ≤ 6 sites (sg13g2_a22oi_1 6) | 7 sites | sign-off of every cell (`reskew verify`, reports/cells.md) | #3 |
| width rsm_nand2_ls2c_x1 | ≤ 5 sites (sg13g2_nand2_1 4 + 1) | 7 sites | sign-off of every cell (`reskew verify`, reports/cells.md) | #3 |
| width rsm_nand2_ls3c_x1 | ≤ 5 sites (sg13g2_nand2_1 4 + 1) | 7 sites | sign-off of every cell (`reskew verify`, reports/cells.md) | #3 |
| width rsm_nand2_hs2c_x1 | ≤ 5 sites (sg13g2_nand2_1 4 + 1) | 7 sites | sign-off of every cell (`reskew verify`, reports/cells.md) | #3 |
| width rsm_nand2_hs3c_x1 | ≤ 5 sites (sg13g2_nand2_1 4 + 1) | 7 sites | sign-off of every cell (`reskew verify`, reports/cells.md) | #3 |
| width rsm_nor2_ls2c_x1 | ≤ 5 sites (sg13g2_nor2_1 4 + 1) | 7 sites | sign-off of every cell (`reskew verify`, reports/cells.md) | #3 |
| width rsm_nor2_ls3c_x1 | ≤ 5 sites (sg13g2_nor2_1 4 + 1) | 7 sites | sign-off of every cell (`reskew verify`, reports/cells.md) | #3 |
| width rsm_nor2_hs2c_x1 | ≤ 5 sites (sg13g2_nor2_1 4 + 1) | 7 sites | sign-off of every cell (`reskew verify`, reports/cells.md) | #3 |
| width rsm_nor2_hs3c_x1 | ≤ 5 sites (sg13g2_nor2_1 4 + 1) | 7 sites | sign-off of every cell (`reskew verify`, reports/cells.md) | #3 |
| all-cells block worst slack, typ | ≥ 0 ns at the 4 ns clock | -0.799 ns | all-cells block (`make block`, reports/block.md) | #5 |
| all-cells block worst slack, slow | ≥ 0 ns at the 4 ns clock | -3.782 ns | all-cells block (`make block`, reports/block.md) | #5 |
| pg4 x2 cells in cells_pg4.toml | 4 (ls2, ls3, hs2, hs3) | 0 of 4 | cells_pg4.toml | #7 |
| clocked cells with a clock arc in the typ Liberty | 16 of 16 (CLK → Y, CLKN → Y) | 0 of 16 | lib/rsm_typ_1p20V_25C.lib | #15 |
