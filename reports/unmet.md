# Unmet figures

The one list of targets not met today, each with its measured value. `make test` checks it against what the run
measures (`tests/test_unmet.py`): a figure that is met but still listed, or missed and not listed, fails; every CI
log ends with this list. No release is tagged while it holds a row. Widths are measured by the run's sign-off of
every cell, the block's slack by the run's all-cells block, times by the benches (`benches/*.result.yaml`, never in
a test), the extracted adders' figures from the committed `reports/adders_pex.json` (written by `make adders-pex`, which
no test runs), a fault's escape from the run's fault gate (`tests/test_faults.py`: the fixed list
tests/faults/faults.toml planted on every cell), a deliverable not built ("not built") from what the flows build, the rest from the cell sets and the committed Liberty.

| figure | target | measured | where measured | issue |
|---|---|---|---|---|
| width rsm_nand3_s1_x1 | ≤ 5 sites (sg13g2_nand3_1 5) | 10 sites | sign-off of every cell (`reskew verify`, reports/cells.md) | #3 |
| width rsm_nand3_ls2_x1 | ≤ 6 sites (sg13g2_nand3_1 5 + 1) | 10 sites | sign-off of every cell (`reskew verify`, reports/cells.md) | #3 |
| width rsm_nand3_ls3_x1 | ≤ 6 sites (sg13g2_nand3_1 5 + 1) | 10 sites | sign-off of every cell (`reskew verify`, reports/cells.md) | #3 |
| width rsm_nand4_s1_x1 | ≤ 6 sites (sg13g2_nand4_1 6) | 12 sites | sign-off of every cell (`reskew verify`, reports/cells.md) | #3 |
| width rsm_nand4_ls2_x1 | ≤ 7 sites (sg13g2_nand4_1 6 + 1) | 12 sites | sign-off of every cell (`reskew verify`, reports/cells.md) | #3 |
| width rsm_nand4_ls3_x1 | ≤ 7 sites (sg13g2_nand4_1 6 + 1) | 12 sites | sign-off of every cell (`reskew verify`, reports/cells.md) | #3 |
| width rsm_nor3_s1_x1 | ≤ 5 sites (sg13g2_nor3_1 5) | 10 sites | sign-off of every cell (`reskew verify`, reports/cells.md) | #3 |
| width rsm_nor3_hs2_x1 | ≤ 6 sites (sg13g2_nor3_1 5 + 1) | 10 sites | sign-off of every cell (`reskew verify`, reports/cells.md) | #3 |
| width rsm_nor3_hs3_x1 | ≤ 6 sites (sg13g2_nor3_1 5 + 1) | 10 sites | sign-off of every cell (`reskew verify`, reports/cells.md) | #3 |
| width rsm_aoi22_s1_x1 | ≤ 6 sites (sg13g2_a22oi_1 6) | 7 sites | sign-off of every cell (`reskew verify`, reports/cells.md) | #3 |
| width rsm_nand2_ls2c_x1 | ≤ 5 sites (sg13g2_nand2_1 4 + 1) | 10 sites | sign-off of every cell (`reskew verify`, reports/cells.md) | #3 |
| width rsm_nand2_ls3c_x1 | ≤ 5 sites (sg13g2_nand2_1 4 + 1) | 10 sites | sign-off of every cell (`reskew verify`, reports/cells.md) | #3 |
| width rsm_nand2_hs2c_x1 | ≤ 5 sites (sg13g2_nand2_1 4 + 1) | 12 sites | sign-off of every cell (`reskew verify`, reports/cells.md) | #3 |
| width rsm_nand2_hs3c_x1 | ≤ 5 sites (sg13g2_nand2_1 4 + 1) | 13 sites | sign-off of every cell (`reskew verify`, reports/cells.md) | #3 |
| width rsm_nor2_ls2c_x1 | ≤ 5 sites (sg13g2_nor2_1 4 + 1) | 10 sites | sign-off of every cell (`reskew verify`, reports/cells.md) | #3 |
| width rsm_nor2_ls3c_x1 | ≤ 5 sites (sg13g2_nor2_1 4 + 1) | 10 sites | sign-off of every cell (`reskew verify`, reports/cells.md) | #3 |
| width rsm_nor2_hs2c_x1 | ≤ 5 sites (sg13g2_nor2_1 4 + 1) | 13 sites | sign-off of every cell (`reskew verify`, reports/cells.md) | #3 |
| width rsm_nor2_hs3c_x1 | ≤ 5 sites (sg13g2_nor2_1 4 + 1) | 13 sites | sign-off of every cell (`reskew verify`, reports/cells.md) | #3 |
| all-cells block worst slack, typ | ≥ 0 ns at the 4 ns clock | -1.187 ns | all-cells block (`make block`, reports/block.md) | #5 |
| all-cells block worst slack, slow | ≥ 0 ns at the 4 ns clock | -4.481 ns | all-cells block (`make block`, reports/block.md) | #5 |
| time: whole-library characterisation | < 1200 s on 2 cores | 2459.5 s | benches/char_time.py (benches/char_time.result.yaml: every arc in every side state, 634 a corner, typ and slow, nothing cached; taskset -c 0,1 at 7319f0c, beside other runs) | #38 |
| pg4 x2 cells in cells_pg4.toml | 4 (ls2, ls3, hs2, hs3) | 0 of 4 | cells_pg4.toml | #7 |
| wider than its S = 1 sibling: rsm_nand2_ls3_x1 | ≤ 4 sites (rsm_nand2_s1_x1) | 5 sites (S = 1: 4 sites) | sign-off of every cell (`reskew verify`, reports/cells.md) | #14 |
| wider than its S = 1 sibling: rsm_nand2_hs3_x1 | ≤ 4 sites (rsm_nand2_s1_x1) | 5 sites (S = 1: 4 sites) | sign-off of every cell (`reskew verify`, reports/cells.md) | #14 |
| wider than its S = 1 sibling: rsm_nor2_hs2_x1 | ≤ 4 sites (rsm_nor2_s1_x1) | 5 sites (S = 1: 4 sites) | sign-off of every cell (`reskew verify`, reports/cells.md) | #14 |
| wider than its S = 1 sibling: rsm_nor2_hs3_x1 | ≤ 4 sites (rsm_nor2_s1_x1) | 5 sites (S = 1: 4 sites) | sign-off of every cell (`reskew verify`, reports/cells.md) | #14 |
| wider than its S = 1 sibling: rsm_aoi21_hs2_x1 | ≤ 5 sites (rsm_aoi21_s1_x1) | 6 sites (S = 1: 5 sites) | sign-off of every cell (`reskew verify`, reports/cells.md) | #14 |
| wider than its S = 1 sibling: rsm_aoi21_hs3_x1 | ≤ 5 sites (rsm_aoi21_s1_x1) | 6 sites (S = 1: 5 sites) | sign-off of every cell (`reskew verify`, reports/cells.md) | #14 |
| wider than its S = 1 sibling: rsm_oai21_ls3_x1 | ≤ 5 sites (rsm_oai21_s1_x1) | 6 sites (S = 1: 5 sites) | sign-off of every cell (`reskew verify`, reports/cells.md) | #14 |
| wider than its S = 1 sibling: rsm_oai21_hs3_x1 | ≤ 5 sites (rsm_oai21_s1_x1) | 6 sites (S = 1: 5 sites) | sign-off of every cell (`reskew verify`, reports/cells.md) | #14 |
| wider than its column bound: rsm_nand2_s1_x2 | ≤ (columns x fold + 1) contacted pitches + 1 site | 3.36 um (bound 3.03 um) | sign-off of every cell (`reskew verify`, reports/cells.md) | #14 |
| wider than its column bound: rsm_nand2_ls2_x2 | ≤ (columns x fold + 1) contacted pitches + 1 site | 3.36 um (bound 3.03 um) | sign-off of every cell (`reskew verify`, reports/cells.md) | #14 |
| wider than its column bound: rsm_nand2_ls3_x1 | ≤ (columns x fold + 1) contacted pitches + 1 site | 2.40 um (bound 2.01 um) | sign-off of every cell (`reskew verify`, reports/cells.md) | #14 |
| wider than its column bound: rsm_nand2_ls3_x2 | ≤ (columns x fold + 1) contacted pitches + 1 site | 3.36 um (bound 3.03 um) | sign-off of every cell (`reskew verify`, reports/cells.md) | #14 |
| wider than its column bound: rsm_nand2_hs3_x1 | ≤ (columns x fold + 1) contacted pitches + 1 site | 2.40 um (bound 2.01 um) | sign-off of every cell (`reskew verify`, reports/cells.md) | #14 |
| wider than its column bound: rsm_nor2_s1_x2 | ≤ (columns x fold + 1) contacted pitches + 1 site | 3.36 um (bound 3.03 um) | sign-off of every cell (`reskew verify`, reports/cells.md) | #14 |
| wider than its column bound: rsm_nor2_hs2_x1 | ≤ (columns x fold + 1) contacted pitches + 1 site | 2.40 um (bound 2.01 um) | sign-off of every cell (`reskew verify`, reports/cells.md) | #14 |
| wider than its column bound: rsm_nor2_hs2_x2 | ≤ (columns x fold + 1) contacted pitches + 1 site | 3.36 um (bound 3.03 um) | sign-off of every cell (`reskew verify`, reports/cells.md) | #14 |
| wider than its column bound: rsm_nor2_hs3_x1 | ≤ (columns x fold + 1) contacted pitches + 1 site | 2.40 um (bound 2.01 um) | sign-off of every cell (`reskew verify`, reports/cells.md) | #14 |
| wider than its column bound: rsm_nor2_hs3_x2 | ≤ (columns x fold + 1) contacted pitches + 1 site | 3.36 um (bound 3.03 um) | sign-off of every cell (`reskew verify`, reports/cells.md) | #14 |
| wider than its column bound: rsm_nand3_s1_x1 | ≤ (columns x fold + 1) contacted pitches + 1 site | 4.80 um (bound 4.05 um) | sign-off of every cell (`reskew verify`, reports/cells.md) | #14 |
| wider than its column bound: rsm_nand3_s1_x2 | ≤ (columns x fold + 1) contacted pitches + 1 site | 5.76 um (bound 5.58 um) | sign-off of every cell (`reskew verify`, reports/cells.md) | #14 |
| wider than its column bound: rsm_nand3_ls2_x1 | ≤ (columns x fold + 1) contacted pitches + 1 site | 4.80 um (bound 4.05 um) | sign-off of every cell (`reskew verify`, reports/cells.md) | #14 |
| wider than its column bound: rsm_nand3_ls2_x2 | ≤ (columns x fold + 1) contacted pitches + 1 site | 5.76 um (bound 5.58 um) | sign-off of every cell (`reskew verify`, reports/cells.md) | #14 |
| wider than its column bound: rsm_nand3_ls3_x1 | ≤ (columns x fold + 1) contacted pitches + 1 site | 4.80 um (bound 4.05 um) | sign-off of every cell (`reskew verify`, reports/cells.md) | #14 |
| wider than its column bound: rsm_nand3_ls3_x2 | ≤ (columns x fold + 1) contacted pitches + 1 site | 5.76 um (bound 5.58 um) | sign-off of every cell (`reskew verify`, reports/cells.md) | #14 |
| wider than its column bound: rsm_nand3_hs2_x2 | ≤ (columns x fold + 1) contacted pitches + 1 site | 4.80 um (bound 4.05 um) | sign-off of every cell (`reskew verify`, reports/cells.md) | #14 |
| wider than its column bound: rsm_nand4_s1_x1 | ≤ (columns x fold + 1) contacted pitches + 1 site | 5.76 um (bound 5.07 um) | sign-off of every cell (`reskew verify`, reports/cells.md) | #14 |
| wider than its column bound: rsm_nand4_s1_x2 | ≤ (columns x fold + 1) contacted pitches + 1 site | 9.60 um (bound 9.15 um) | sign-off of every cell (`reskew verify`, reports/cells.md) | #14 |
| wider than its column bound: rsm_nand4_ls2_x1 | ≤ (columns x fold + 1) contacted pitches + 1 site | 5.76 um (bound 5.07 um) | sign-off of every cell (`reskew verify`, reports/cells.md) | #14 |
| wider than its column bound: rsm_nand4_ls2_x2 | ≤ (columns x fold + 1) contacted pitches + 1 site | 9.60 um (bound 9.15 um) | sign-off of every cell (`reskew verify`, reports/cells.md) | #14 |
| wider than its column bound: rsm_nand4_ls3_x1 | ≤ (columns x fold + 1) contacted pitches + 1 site | 5.76 um (bound 5.07 um) | sign-off of every cell (`reskew verify`, reports/cells.md) | #14 |
| wider than its column bound: rsm_nand4_ls3_x2 | ≤ (columns x fold + 1) contacted pitches + 1 site | 9.60 um (bound 9.15 um) | sign-off of every cell (`reskew verify`, reports/cells.md) | #14 |
| wider than its column bound: rsm_nand4_hs2_x1 | ≤ (columns x fold + 1) contacted pitches + 1 site | 3.36 um (bound 3.03 um) | sign-off of every cell (`reskew verify`, reports/cells.md) | #14 |
| wider than its column bound: rsm_nand4_hs2_x2 | ≤ (columns x fold + 1) contacted pitches + 1 site | 5.76 um (bound 5.07 um) | sign-off of every cell (`reskew verify`, reports/cells.md) | #14 |
| wider than its column bound: rsm_nand4_hs3_x1 | ≤ (columns x fold + 1) contacted pitches + 1 site | 3.36 um (bound 3.03 um) | sign-off of every cell (`reskew verify`, reports/cells.md) | #14 |
| wider than its column bound: rsm_nand4_hs3_x2 | ≤ (columns x fold + 1) contacted pitches + 1 site | 5.76 um (bound 5.07 um) | sign-off of every cell (`reskew verify`, reports/cells.md) | #14 |
| wider than its column bound: rsm_nor3_s1_x1 | ≤ (columns x fold + 1) contacted pitches + 1 site | 4.80 um (bound 4.05 um) | sign-off of every cell (`reskew verify`, reports/cells.md) | #14 |
| wider than its column bound: rsm_nor3_s1_x2 | ≤ (columns x fold + 1) contacted pitches + 1 site | 5.76 um (bound 5.58 um) | sign-off of every cell (`reskew verify`, reports/cells.md) | #14 |
| wider than its column bound: rsm_nor3_ls2_x2 | ≤ (columns x fold + 1) contacted pitches + 1 site | 4.80 um (bound 4.05 um) | sign-off of every cell (`reskew verify`, reports/cells.md) | #14 |
| wider than its column bound: rsm_nor3_hs2_x1 | ≤ (columns x fold + 1) contacted pitches + 1 site | 4.80 um (bound 4.05 um) | sign-off of every cell (`reskew verify`, reports/cells.md) | #14 |
| wider than its column bound: rsm_nor3_hs2_x2 | ≤ (columns x fold + 1) contacted pitches + 1 site | 5.76 um (bound 5.58 um) | sign-off of every cell (`reskew verify`, reports/cells.md) | #14 |
| wider than its column bound: rsm_nor3_hs3_x1 | ≤ (columns x fold + 1) contacted pitches + 1 site | 4.80 um (bound 4.05 um) | sign-off of every cell (`reskew verify`, reports/cells.md) | #14 |
| wider than its column bound: rsm_nor3_hs3_x2 | ≤ (columns x fold + 1) contacted pitches + 1 site | 5.76 um (bound 5.58 um) | sign-off of every cell (`reskew verify`, reports/cells.md) | #14 |
| wider than its column bound: rsm_aoi21_s1_x2 | ≤ (columns x fold + 1) contacted pitches + 1 site | 4.80 um (bound 4.05 um) | sign-off of every cell (`reskew verify`, reports/cells.md) | #14 |
| wider than its column bound: rsm_aoi21_ls2_x2 | ≤ (columns x fold + 1) contacted pitches + 1 site | 4.80 um (bound 4.05 um) | sign-off of every cell (`reskew verify`, reports/cells.md) | #14 |
| wider than its column bound: rsm_aoi21_ls3_x2 | ≤ (columns x fold + 1) contacted pitches + 1 site | 4.80 um (bound 4.05 um) | sign-off of every cell (`reskew verify`, reports/cells.md) | #14 |
| wider than its column bound: rsm_aoi21_hs2_x1 | ≤ (columns x fold + 1) contacted pitches + 1 site | 2.88 um (bound 2.52 um) | sign-off of every cell (`reskew verify`, reports/cells.md) | #14 |
| wider than its column bound: rsm_aoi21_hs2_x2 | ≤ (columns x fold + 1) contacted pitches + 1 site | 4.32 um (bound 4.05 um) | sign-off of every cell (`reskew verify`, reports/cells.md) | #14 |
| wider than its column bound: rsm_aoi21_hs3_x1 | ≤ (columns x fold + 1) contacted pitches + 1 site | 2.88 um (bound 2.52 um) | sign-off of every cell (`reskew verify`, reports/cells.md) | #14 |
| wider than its column bound: rsm_aoi21_hs3_x2 | ≤ (columns x fold + 1) contacted pitches + 1 site | 4.32 um (bound 4.05 um) | sign-off of every cell (`reskew verify`, reports/cells.md) | #14 |
| wider than its column bound: rsm_oai21_s1_x2 | ≤ (columns x fold + 1) contacted pitches + 1 site | 4.80 um (bound 4.05 um) | sign-off of every cell (`reskew verify`, reports/cells.md) | #14 |
| wider than its column bound: rsm_oai21_ls2_x2 | ≤ (columns x fold + 1) contacted pitches + 1 site | 4.32 um (bound 4.05 um) | sign-off of every cell (`reskew verify`, reports/cells.md) | #14 |
| wider than its column bound: rsm_oai21_ls3_x1 | ≤ (columns x fold + 1) contacted pitches + 1 site | 2.88 um (bound 2.52 um) | sign-off of every cell (`reskew verify`, reports/cells.md) | #14 |
| wider than its column bound: rsm_oai21_ls3_x2 | ≤ (columns x fold + 1) contacted pitches + 1 site | 4.32 um (bound 4.05 um) | sign-off of every cell (`reskew verify`, reports/cells.md) | #14 |
| wider than its column bound: rsm_oai21_hs2_x2 | ≤ (columns x fold + 1) contacted pitches + 1 site | 4.80 um (bound 4.05 um) | sign-off of every cell (`reskew verify`, reports/cells.md) | #14 |
| wider than its column bound: rsm_oai21_hs3_x1 | ≤ (columns x fold + 1) contacted pitches + 1 site | 2.88 um (bound 2.52 um) | sign-off of every cell (`reskew verify`, reports/cells.md) | #14 |
| wider than its column bound: rsm_oai21_hs3_x2 | ≤ (columns x fold + 1) contacted pitches + 1 site | 4.80 um (bound 4.05 um) | sign-off of every cell (`reskew verify`, reports/cells.md) | #14 |
| wider than its column bound: rsm_aoi22_s1_x1 | ≤ (columns x fold + 1) contacted pitches + 1 site | 3.36 um (bound 3.03 um) | sign-off of every cell (`reskew verify`, reports/cells.md) | #14 |
| wider than its column bound: rsm_aoi22_s1_x2 | ≤ (columns x fold + 1) contacted pitches + 1 site | 5.76 um (bound 5.07 um) | sign-off of every cell (`reskew verify`, reports/cells.md) | #14 |
| wider than its column bound: rsm_aoi22_ls2_x1 | ≤ (columns x fold + 1) contacted pitches + 1 site | 3.36 um (bound 3.03 um) | sign-off of every cell (`reskew verify`, reports/cells.md) | #14 |
| wider than its column bound: rsm_aoi22_ls2_x2 | ≤ (columns x fold + 1) contacted pitches + 1 site | 5.76 um (bound 5.07 um) | sign-off of every cell (`reskew verify`, reports/cells.md) | #14 |
| wider than its column bound: rsm_aoi22_ls3_x1 | ≤ (columns x fold + 1) contacted pitches + 1 site | 3.36 um (bound 3.03 um) | sign-off of every cell (`reskew verify`, reports/cells.md) | #14 |
| wider than its column bound: rsm_aoi22_ls3_x2 | ≤ (columns x fold + 1) contacted pitches + 1 site | 5.76 um (bound 5.07 um) | sign-off of every cell (`reskew verify`, reports/cells.md) | #14 |
| wider than its column bound: rsm_aoi22_hs2_x1 | ≤ (columns x fold + 1) contacted pitches + 1 site | 3.36 um (bound 3.03 um) | sign-off of every cell (`reskew verify`, reports/cells.md) | #14 |
| wider than its column bound: rsm_aoi22_hs2_x2 | ≤ (columns x fold + 1) contacted pitches + 1 site | 5.28 um (bound 5.07 um) | sign-off of every cell (`reskew verify`, reports/cells.md) | #14 |
| wider than its column bound: rsm_aoi22_hs3_x1 | ≤ (columns x fold + 1) contacted pitches + 1 site | 3.36 um (bound 3.03 um) | sign-off of every cell (`reskew verify`, reports/cells.md) | #14 |
| wider than its column bound: rsm_aoi22_hs3_x2 | ≤ (columns x fold + 1) contacted pitches + 1 site | 5.28 um (bound 5.07 um) | sign-off of every cell (`reskew verify`, reports/cells.md) | #14 |
| wider than its column bound: rsm_oai22_s1_x1 | ≤ (columns x fold + 1) contacted pitches + 1 site | 3.36 um (bound 3.03 um) | sign-off of every cell (`reskew verify`, reports/cells.md) | #14 |
| wider than its column bound: rsm_oai22_s1_x2 | ≤ (columns x fold + 1) contacted pitches + 1 site | 5.76 um (bound 5.07 um) | sign-off of every cell (`reskew verify`, reports/cells.md) | #14 |
| wider than its column bound: rsm_oai22_ls2_x1 | ≤ (columns x fold + 1) contacted pitches + 1 site | 3.36 um (bound 3.03 um) | sign-off of every cell (`reskew verify`, reports/cells.md) | #14 |
| wider than its column bound: rsm_oai22_ls2_x2 | ≤ (columns x fold + 1) contacted pitches + 1 site | 5.28 um (bound 5.07 um) | sign-off of every cell (`reskew verify`, reports/cells.md) | #14 |
| wider than its column bound: rsm_oai22_ls3_x1 | ≤ (columns x fold + 1) contacted pitches + 1 site | 3.36 um (bound 3.03 um) | sign-off of every cell (`reskew verify`, reports/cells.md) | #14 |
| wider than its column bound: rsm_oai22_ls3_x2 | ≤ (columns x fold + 1) contacted pitches + 1 site | 5.28 um (bound 5.07 um) | sign-off of every cell (`reskew verify`, reports/cells.md) | #14 |
| wider than its column bound: rsm_oai22_hs2_x1 | ≤ (columns x fold + 1) contacted pitches + 1 site | 3.36 um (bound 3.03 um) | sign-off of every cell (`reskew verify`, reports/cells.md) | #14 |
| wider than its column bound: rsm_oai22_hs2_x2 | ≤ (columns x fold + 1) contacted pitches + 1 site | 5.76 um (bound 5.07 um) | sign-off of every cell (`reskew verify`, reports/cells.md) | #14 |
| wider than its column bound: rsm_oai22_hs3_x1 | ≤ (columns x fold + 1) contacted pitches + 1 site | 3.36 um (bound 3.03 um) | sign-off of every cell (`reskew verify`, reports/cells.md) | #14 |
| wider than its column bound: rsm_oai22_hs3_x2 | ≤ (columns x fold + 1) contacted pitches + 1 site | 5.76 um (bound 5.07 um) | sign-off of every cell (`reskew verify`, reports/cells.md) | #14 |
| wider than its column bound: rsm_nand2_ls2c_x1 | ≤ (columns x fold + 1) contacted pitches + 1 site | 4.80 um (bound 4.64 um) | sign-off of every cell (`reskew verify`, reports/cells.md) | #14 |
| wider than its column bound: rsm_nand2_ls2c_x2 | ≤ (columns x fold + 1) contacted pitches + 1 site | 8.64 um (bound 8.29 um) | sign-off of every cell (`reskew verify`, reports/cells.md) | #14 |
| wider than its column bound: rsm_nand2_ls3c_x1 | ≤ (columns x fold + 1) contacted pitches + 1 site | 4.80 um (bound 4.64 um) | sign-off of every cell (`reskew verify`, reports/cells.md) | #14 |
| wider than its column bound: rsm_nand2_ls3c_x2 | ≤ (columns x fold + 1) contacted pitches + 1 site | 8.64 um (bound 8.29 um) | sign-off of every cell (`reskew verify`, reports/cells.md) | #14 |
| wider than its column bound: rsm_nand2_hs3c_x1 | ≤ (columns x fold + 1) contacted pitches + 1 site | 6.24 um (bound 5.84 um) | sign-off of every cell (`reskew verify`, reports/cells.md) | #14 |
| wider than its column bound: rsm_nor2_ls2c_x1 | ≤ (columns x fold + 1) contacted pitches + 1 site | 4.80 um (bound 4.64 um) | sign-off of every cell (`reskew verify`, reports/cells.md) | #14 |
| wider than its column bound: rsm_nor2_ls2c_x2 | ≤ (columns x fold + 1) contacted pitches + 1 site | 8.64 um (bound 8.29 um) | sign-off of every cell (`reskew verify`, reports/cells.md) | #14 |
| wider than its column bound: rsm_nor2_ls3c_x1 | ≤ (columns x fold + 1) contacted pitches + 1 site | 4.80 um (bound 4.64 um) | sign-off of every cell (`reskew verify`, reports/cells.md) | #14 |
| wider than its column bound: rsm_nor2_ls3c_x2 | ≤ (columns x fold + 1) contacted pitches + 1 site | 8.64 um (bound 8.29 um) | sign-off of every cell (`reskew verify`, reports/cells.md) | #14 |
| wider than its column bound: rsm_nor2_hs2c_x1 | ≤ (columns x fold + 1) contacted pitches + 1 site | 6.24 um (bound 5.84 um) | sign-off of every cell (`reskew verify`, reports/cells.md) | #14 |
| wider than its column bound: rsm_nor2_hs3c_x1 | ≤ (columns x fold + 1) contacted pitches + 1 site | 6.24 um (bound 5.84 um) | sign-off of every cell (`reskew verify`, reports/cells.md) | #14 |
| wider than its column bound: rsm_nor2_hs3c_x2 | ≤ (columns x fold + 1) contacted pitches + 1 site | 10.56 um (bound 10.18 um) | sign-off of every cell (`reskew verify`, reports/cells.md) | #14 |
| wider than its column bound: rsm_pg2_ls2_x1 | ≤ (columns x fold + 1) contacted pitches + 1 site | 4.32 um (bound 3.54 um) | sign-off of every cell (`reskew verify`, reports/cells.md) | #14 |
| wider than its column bound: rsm_pg2_ls2_x2 | ≤ (columns x fold + 1) contacted pitches + 1 site | 8.64 um (bound 6.09 um) | sign-off of every cell (`reskew verify`, reports/cells.md) | #14 |
| wider than its column bound: rsm_pg2_ls3_x1 | ≤ (columns x fold + 1) contacted pitches + 1 site | 4.80 um (bound 3.54 um) | sign-off of every cell (`reskew verify`, reports/cells.md) | #14 |
| wider than its column bound: rsm_pg2_ls3_x2 | ≤ (columns x fold + 1) contacted pitches + 1 site | 7.68 um (bound 6.09 um) | sign-off of every cell (`reskew verify`, reports/cells.md) | #14 |
| wider than its column bound: rsm_pg2_hs2_x1 | ≤ (columns x fold + 1) contacted pitches + 1 site | 4.80 um (bound 3.54 um) | sign-off of every cell (`reskew verify`, reports/cells.md) | #14 |
| wider than its column bound: rsm_pg2_hs2_x2 | ≤ (columns x fold + 1) contacted pitches + 1 site | 8.64 um (bound 6.09 um) | sign-off of every cell (`reskew verify`, reports/cells.md) | #14 |
| wider than its column bound: rsm_pg2_hs3_x1 | ≤ (columns x fold + 1) contacted pitches + 1 site | 4.80 um (bound 3.54 um) | sign-off of every cell (`reskew verify`, reports/cells.md) | #14 |
| wider than its column bound: rsm_pg2_hs3_x2 | ≤ (columns x fold + 1) contacted pitches + 1 site | 7.68 um (bound 6.09 um) | sign-off of every cell (`reskew verify`, reports/cells.md) | #14 |
| wider than its column bound: rsm_nor6_ls2_x1 | ≤ (columns x fold + 1) contacted pitches + 1 site | 4.80 um (bound 4.05 um) | sign-off of every cell (`reskew verify`, reports/cells.md) | #14 |
| wider than its column bound: rsm_nor6_ls2_x2 | ≤ (columns x fold + 1) contacted pitches + 1 site | 8.16 um (bound 7.11 um) | sign-off of every cell (`reskew verify`, reports/cells.md) | #14 |
| wider than its column bound: rsm_nor6_ls3_x1 | ≤ (columns x fold + 1) contacted pitches + 1 site | 4.80 um (bound 4.05 um) | sign-off of every cell (`reskew verify`, reports/cells.md) | #14 |
| wider than its column bound: rsm_nor6_ls3_x2 | ≤ (columns x fold + 1) contacted pitches + 1 site | 4.32 um (bound 4.05 um) | sign-off of every cell (`reskew verify`, reports/cells.md) | #14 |
| skew not reached: rsm_inv_hs3_x1 | S = 3 | S = 2.67 | sizing at the kit's minimum width (`reskew synth ... --plan`) | #14 |
| skew not reached: rsm_nor2_hs3_x1 | S = 3 | S = 2.67 | sizing at the kit's minimum width (`reskew synth ... --plan`) | #14 |
| skew not reached: rsm_nor3_hs3_x1 | S = 3 | S = 2.67 | sizing at the kit's minimum width (`reskew synth ... --plan`) | #14 |
| skew not reached: rsm_aoi21_hs3_x1 | S = 3 | S = 2.67 | sizing at the kit's minimum width (`reskew synth ... --plan`) | #14 |
| skew not reached: rsm_nor2_hs3c_x1 | S = 3 | S = 2.67 | sizing at the kit's minimum width (`reskew synth ... --plan`) | #14 |
| skew not reached: rsm_pg2_hs3_x1 | S = 3 | S = 2.67 | sizing at the kit's minimum width (`reskew synth ... --plan`) | #14 |
| skew not reached: rsm_pg4_ls3_x1 | S = 3 | S = 2.01 | sizing at the kit's minimum width (`reskew synth ... --plan`) | #14 |
| skew not reached: rsm_pg4_hs2_x1 | S = 2 | S = 1.33 | sizing at the kit's minimum width (`reskew synth ... --plan`) | #14 |
| skew not reached: rsm_pg4_hs3_x1 | S = 3 | S = 1.33 | sizing at the kit's minimum width (`reskew synth ... --plan`) | #14 |
| clocked evaluate delay over the unclocked cell: rsm_nand2_hs2c_x2 | ≤ 1.15 × the unclocked cell's (worst data arc, 0.0966 ns / 0.0234 pF) | 1.163 (139.7 / 120.2 ps) | lib/rsm_typ_1p20V_25C.lib (benches/foot.py: no head up to 11 units meets it) | #15 |
| clocked evaluate delay over the unclocked cell: rsm_nand2_hs3c_x2 | ≤ 1.15 × the unclocked cell's (worst data arc, 0.0966 ns / 0.0234 pF) | 1.161 (136.5 / 117.5 ps) | lib/rsm_typ_1p20V_25C.lib (benches/foot.py: no head up to 11 units meets it) | #15 |
| clocked evaluate delay over the unclocked cell: rsm_nor2_hs2c_x2 | ≤ 1.15 × the unclocked cell's (worst data arc, 0.0966 ns / 0.0234 pF) | 1.177 (142.9 / 121.5 ps) | lib/rsm_typ_1p20V_25C.lib (benches/foot.py: no head up to 11 units meets it) | #15 |
| clocked evaluate delay over the unclocked cell: rsm_nor2_hs3c_x2 | ≤ 1.15 × the unclocked cell's (worst data arc, 0.0966 ns / 0.0234 pF) | 1.176 (142.0 / 120.8 ps) | lib/rsm_typ_1p20V_25C.lib (benches/foot.py: no head up to 11 units meets it) | #15 |
| clocked evaluate delay over the unclocked cell: rsm_nor2_hs2c_x1 | ≤ 1.15 × the unclocked cell's (worst data arc, 0.0966 ns / 0.0234 pF) | 1.150 (213.4 / 185.6 ps; 1.15001) | lib/rsm_typ_1p20V_25C.lib (the evaluate edge from the settled state, characterised 2026-12-18; benches/foot.py sized the head to 1.15 with the edge after a window's hold) | #15 |
| adder16 radix-2 MS-CMOS after extraction: energy per operation over the kit adder's random-pair figure | ≤ 0.60 × the kit adder's random-pair figure (evaluate + reset, typ, extracted) | 2.137 (1089.0 / 509.7 fJ) | `make adders-pex` (reports/adders_pex.json, reports/adders.md) | #26 |
| adder16 radix-2 MS-CMOS after extraction: evaluate-true standby leakage over the kit adder's | ≤ 0.40 × the kit adder's (logic only, typ, extracted) | 0.946 (8.89 / 9.40 nW) | `make adders-pex` (reports/adders_pex.json, reports/adders.md) | #26 |
| fault escapes its check: gate-cut on rsm_nand4_s1_x2 (function after extraction (typ)) | caught: a failing sample, or an arc edge past 1.10 × its Liberty delay | passed at typ: no failing sample; worst arc edge 1.06 x its Liberty delay (bound 1.10) | fault gate (`tests/test_faults.py`, tests/faults/faults.toml; every run) | #27 |
| fault escapes its check: gate-cut on rsm_nand4_ls2_x2 (function after extraction (typ)) | caught: a failing sample, or an arc edge past 1.10 × its Liberty delay | passed at typ: no failing sample; worst arc edge 1.06 x its Liberty delay (bound 1.10) | fault gate (`tests/test_faults.py`, tests/faults/faults.toml; every run) | #27 |
| fault escapes its check: gate-cut on rsm_nand4_ls3_x2 (function after extraction (typ)) | caught: a failing sample, or an arc edge past 1.10 × its Liberty delay | passed at typ: no failing sample; worst arc edge 1.06 x its Liberty delay (bound 1.10) | fault gate (`tests/test_faults.py`, tests/faults/faults.toml; every run) | #27 |
| not built: 16-bit radix-4 MS-CMOS lookahead adder | built from the cells (pg4 blocks), placed, routed and compared after extraction with the same adder mapped by Yosys onto sg13g2_stdcell, like the radix-2 one | not built (the adder flows build radix-2 only) | reskew.flows.adder_netlist (RADIX) | #42 |
