# Sign-off

Written by `make signoff` (pytest `--signoff-report`, tests/signoff.py) on a full run at 9048b43 with uncommitted changes (README.md only), 2026-12-18, on 8 cores, alone.
Per cell: the kit's DRC (`--no_density`, alone and in the abutment arrays), the kit's LVS deck against
our CDL with the cell in its port-order harness, the post-extraction function check (klayout-pex 2.5D
netlist in ngspice against the Verilog model in Icarus, every vector from reset and from the
all-evaluated state, full swing, and every Liberty arc within 1.10 x its delay) at typ (mos_tt, 1.20 V,
25 °C) and slow (mos_ss, 1.08 V, 125 °C), and the XOR against every kit cell of its size.

Liberty/Verilog: the cell characterised fresh (extraction, every arc at all 49 points, typ and slow) prints
exactly as the committed `lib/*.lib` and `lib/rsm.v`.

| cell | DRC | LVS | LEF vs GDS | function typ | function slow | XOR vs kit | Liberty/Verilog vs fresh |
|---|---|---|---|---|---|---|---|
| rsm_aoi21_hs2_x1 | clean | PASS | matches GDS | PASS (41 samples) | PASS (41 samples) | differs from 8 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_aoi21_hs2_x2 | clean | PASS | matches GDS | PASS (41 samples) | PASS (41 samples) | differs from 5 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_aoi21_hs3_x1 | clean | PASS | matches GDS | PASS (41 samples) | PASS (41 samples) | differs from 8 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_aoi21_hs3_x2 | clean | PASS | matches GDS | PASS (41 samples) | PASS (41 samples) | differs from 5 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_aoi21_ls2_x1 | clean | PASS | matches GDS | PASS (41 samples) | PASS (41 samples) | differs from 10 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_aoi21_ls2_x2 | clean | PASS | matches GDS | PASS (41 samples) | PASS (41 samples) | differs from 3 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_aoi21_ls3_x1 | clean | PASS | matches GDS | PASS (41 samples) | PASS (41 samples) | differs from 10 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_aoi21_ls3_x2 | clean | PASS | matches GDS | PASS (41 samples) | PASS (41 samples) | differs from 3 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_aoi21_s1_x1 | clean | PASS | matches GDS | PASS (73 samples) | PASS (73 samples) | differs from 10 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_aoi21_s1_x2 | clean | PASS | matches GDS | PASS (73 samples) | PASS (73 samples) | differs from 3 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_aoi22_hs2_x1 | clean | PASS | matches GDS | PASS (76 samples) | PASS (76 samples) | differs from 7 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_aoi22_hs2_x2 | clean | PASS | matches GDS | PASS (76 samples) | PASS (76 samples) | differs from 1 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_aoi22_hs3_x1 | clean | PASS | matches GDS | PASS (76 samples) | PASS (76 samples) | differs from 7 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_aoi22_hs3_x2 | clean | PASS | matches GDS | PASS (76 samples) | PASS (76 samples) | differs from 1 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_aoi22_ls2_x1 | clean | PASS | matches GDS | PASS (76 samples) | PASS (76 samples) | differs from 7 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_aoi22_ls2_x2 | clean | PASS | matches GDS | PASS (76 samples) | PASS (76 samples) | differs from 1 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_aoi22_ls3_x1 | clean | PASS | matches GDS | PASS (76 samples) | PASS (76 samples) | differs from 7 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_aoi22_ls3_x2 | clean | PASS | matches GDS | PASS (76 samples) | PASS (76 samples) | differs from 1 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_aoi22_s1_x1 | clean | PASS | matches GDS | PASS (140 samples) | PASS (140 samples) | differs from 7 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_aoi22_s1_x2 | clean | PASS | matches GDS | PASS (140 samples) | PASS (140 samples) | differs from 1 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_inv_hs2_x1 | clean | PASS | matches GDS | PASS (11 samples) | PASS (11 samples) | differs from 2 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_inv_hs2_x2 | clean | PASS | matches GDS | PASS (11 samples) | PASS (11 samples) | differs from 2 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_inv_hs3_x1 | clean | PASS | matches GDS | PASS (11 samples) | PASS (11 samples) | differs from 2 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_inv_hs3_x2 | clean | PASS | matches GDS | PASS (11 samples) | PASS (11 samples) | differs from 2 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_inv_ls2_x1 | clean | PASS | matches GDS | PASS (11 samples) | PASS (11 samples) | differs from 2 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_inv_ls2_x2 | clean | PASS | matches GDS | PASS (11 samples) | PASS (11 samples) | differs from 2 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_inv_ls3_x1 | clean | PASS | matches GDS | PASS (11 samples) | PASS (11 samples) | differs from 2 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_inv_ls3_x2 | clean | PASS | matches GDS | PASS (11 samples) | PASS (11 samples) | differs from 2 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_inv_s1_x1 | clean | PASS | matches GDS | PASS (19 samples) | PASS (19 samples) | differs from 2 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_inv_s1_x2 | clean | PASS | matches GDS | PASS (19 samples) | PASS (19 samples) | differs from 2 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_nand2_hs2_x1 | clean | PASS | matches GDS | PASS (22 samples) | PASS (22 samples) | differs from 8 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_nand2_hs2_x2 | clean | PASS | matches GDS | PASS (22 samples) | PASS (22 samples) | differs from 8 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_nand2_hs2c_x1 | clean | PASS | matches GDS | PASS (33 samples) | PASS (33 samples) | differs from 1 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_nand2_hs2c_x2 | clean | PASS | matches GDS | PASS (33 samples) | PASS (33 samples) | differs from 1 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_nand2_hs3_x1 | clean | PASS | matches GDS | PASS (22 samples) | PASS (22 samples) | differs from 10 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_nand2_hs3_x2 | clean | PASS | matches GDS | PASS (22 samples) | PASS (22 samples) | differs from 8 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_nand2_hs3c_x1 | clean | PASS | matches GDS | PASS (33 samples) | PASS (33 samples) | differs from 2 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_nand2_hs3c_x2 | clean | PASS | matches GDS | PASS (33 samples) | PASS (33 samples) | differs from 2 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_nand2_ls2_x1 | clean | PASS | matches GDS | PASS (22 samples) | PASS (22 samples) | differs from 8 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_nand2_ls2_x2 | clean | PASS | matches GDS | PASS (22 samples) | PASS (22 samples) | differs from 7 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_nand2_ls2c_x1 | clean | PASS | matches GDS | PASS (33 samples) | PASS (33 samples) | differs from 3 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_nand2_ls2c_x2 | clean | PASS | matches GDS | PASS (33 samples) | PASS (33 samples) | differs from 1 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_nand2_ls3_x1 | clean | PASS | matches GDS | PASS (22 samples) | PASS (22 samples) | differs from 10 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_nand2_ls3_x2 | clean | PASS | matches GDS | PASS (22 samples) | PASS (22 samples) | differs from 7 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_nand2_ls3c_x1 | clean | PASS | matches GDS | PASS (33 samples) | PASS (33 samples) | differs from 3 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_nand2_ls3c_x2 | clean | PASS | matches GDS | PASS (33 samples) | PASS (33 samples) | differs from 1 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_nand2_s1_x1 | clean | PASS | matches GDS | PASS (38 samples) | PASS (38 samples) | differs from 8 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_nand2_s1_x2 | clean | PASS | matches GDS | PASS (38 samples) | PASS (38 samples) | differs from 7 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_nand3_hs2_x1 | clean | PASS | matches GDS | PASS (41 samples) | PASS (41 samples) | differs from 10 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_nand3_hs2_x2 | clean | PASS | matches GDS | PASS (41 samples) | PASS (41 samples) | differs from 3 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_nand3_hs3_x1 | clean | PASS | matches GDS | PASS (41 samples) | PASS (41 samples) | differs from 10 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_nand3_hs3_x2 | clean | PASS | matches GDS | PASS (41 samples) | PASS (41 samples) | differs from 10 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_nand3_ls2_x1 | clean | PASS | matches GDS | PASS (41 samples) | PASS (41 samples) | differs from 3 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_nand3_ls2_x2 | clean | PASS | matches GDS | PASS (41 samples) | PASS (41 samples) | differs from 1 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_nand3_ls3_x1 | clean | PASS | matches GDS | PASS (41 samples) | PASS (41 samples) | differs from 3 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_nand3_ls3_x2 | clean | PASS | matches GDS | PASS (41 samples) | PASS (41 samples) | differs from 1 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_nand3_s1_x1 | clean | PASS | matches GDS | PASS (73 samples) | PASS (73 samples) | differs from 3 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_nand3_s1_x2 | clean | PASS | matches GDS | PASS (73 samples) | PASS (73 samples) | differs from 1 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_nand4_hs2_x1 | clean | PASS | matches GDS | PASS (76 samples) | PASS (76 samples) | differs from 7 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_nand4_hs2_x2 | clean | PASS | matches GDS | PASS (76 samples) | PASS (76 samples) | differs from 1 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_nand4_hs3_x1 | clean | PASS | matches GDS | PASS (76 samples) | PASS (76 samples) | differs from 7 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_nand4_hs3_x2 | clean | PASS | matches GDS | PASS (76 samples) | PASS (76 samples) | differs from 1 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_nand4_ls2_x1 | clean | PASS | matches GDS | PASS (76 samples) | PASS (76 samples) | differs from 1 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_nand4_ls2_x2 | clean | PASS | matches GDS | PASS (76 samples) | PASS (76 samples) | no kit cell of its size | equal (typ, slow, Verilog) |
| rsm_nand4_ls3_x1 | clean | PASS | matches GDS | PASS (76 samples) | PASS (76 samples) | differs from 1 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_nand4_ls3_x2 | clean | PASS | matches GDS | PASS (76 samples) | PASS (76 samples) | no kit cell of its size | equal (typ, slow, Verilog) |
| rsm_nand4_s1_x1 | clean | PASS | matches GDS | PASS (140 samples) | PASS (140 samples) | differs from 1 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_nand4_s1_x2 | clean | PASS | matches GDS | PASS (140 samples) | PASS (140 samples) | no kit cell of its size | equal (typ, slow, Verilog) |
| rsm_nor2_hs2_x1 | clean | PASS | matches GDS | PASS (22 samples) | PASS (22 samples) | differs from 10 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_nor2_hs2_x2 | clean | PASS | matches GDS | PASS (22 samples) | PASS (22 samples) | differs from 7 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_nor2_hs2c_x1 | clean | PASS | matches GDS | PASS (33 samples) | PASS (33 samples) | differs from 2 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_nor2_hs2c_x2 | clean | PASS | matches GDS | PASS (33 samples) | PASS (33 samples) | differs from 1 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_nor2_hs3_x1 | clean | PASS | matches GDS | PASS (22 samples) | PASS (22 samples) | differs from 10 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_nor2_hs3_x2 | clean | PASS | matches GDS | PASS (22 samples) | PASS (22 samples) | differs from 7 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_nor2_hs3c_x1 | clean | PASS | matches GDS | PASS (33 samples) | PASS (33 samples) | differs from 2 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_nor2_hs3c_x2 | clean | PASS | matches GDS | PASS (33 samples) | PASS (33 samples) | differs from 1 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_nor2_ls2_x1 | clean | PASS | matches GDS | PASS (22 samples) | PASS (22 samples) | differs from 8 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_nor2_ls2_x2 | clean | PASS | matches GDS | PASS (22 samples) | PASS (22 samples) | differs from 8 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_nor2_ls2c_x1 | clean | PASS | matches GDS | PASS (33 samples) | PASS (33 samples) | differs from 3 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_nor2_ls2c_x2 | clean | PASS | matches GDS | PASS (33 samples) | PASS (33 samples) | differs from 1 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_nor2_ls3_x1 | clean | PASS | matches GDS | PASS (22 samples) | PASS (22 samples) | differs from 8 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_nor2_ls3_x2 | clean | PASS | matches GDS | PASS (22 samples) | PASS (22 samples) | differs from 8 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_nor2_ls3c_x1 | clean | PASS | matches GDS | PASS (33 samples) | PASS (33 samples) | differs from 3 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_nor2_ls3c_x2 | clean | PASS | matches GDS | PASS (33 samples) | PASS (33 samples) | differs from 1 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_nor2_s1_x1 | clean | PASS | matches GDS | PASS (38 samples) | PASS (38 samples) | differs from 8 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_nor2_s1_x2 | clean | PASS | matches GDS | PASS (38 samples) | PASS (38 samples) | differs from 7 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_nor3_hs2_x1 | clean | PASS | matches GDS | PASS (41 samples) | PASS (41 samples) | differs from 3 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_nor3_hs2_x2 | clean | PASS | matches GDS | PASS (41 samples) | PASS (41 samples) | differs from 1 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_nor3_hs3_x1 | clean | PASS | matches GDS | PASS (41 samples) | PASS (41 samples) | differs from 3 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_nor3_hs3_x2 | clean | PASS | matches GDS | PASS (41 samples) | PASS (41 samples) | differs from 1 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_nor3_ls2_x1 | clean | PASS | matches GDS | PASS (41 samples) | PASS (41 samples) | differs from 10 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_nor3_ls2_x2 | clean | PASS | matches GDS | PASS (41 samples) | PASS (41 samples) | differs from 3 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_nor3_ls3_x1 | clean | PASS | matches GDS | PASS (41 samples) | PASS (41 samples) | differs from 10 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_nor3_ls3_x2 | clean | PASS | matches GDS | PASS (41 samples) | PASS (41 samples) | differs from 10 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_nor3_s1_x1 | clean | PASS | matches GDS | PASS (73 samples) | PASS (73 samples) | differs from 3 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_nor3_s1_x2 | clean | PASS | matches GDS | PASS (73 samples) | PASS (73 samples) | differs from 1 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_nor6_ls2_x1 | clean | PASS | matches GDS | PASS (274 samples) | PASS (274 samples) | no kit cell of its size | equal (typ, slow, Verilog) |
| rsm_nor6_ls2_x2 | clean | PASS | matches GDS | PASS (274 samples) | PASS (274 samples) | no kit cell of its size | equal (typ, slow, Verilog) |
| rsm_nor6_ls3_x1 | clean | PASS | matches GDS | PASS (274 samples) | PASS (274 samples) | no kit cell of its size | equal (typ, slow, Verilog) |
| rsm_nor6_ls3_x2 | clean | PASS | matches GDS | PASS (274 samples) | PASS (274 samples) | no kit cell of its size | equal (typ, slow, Verilog) |
| rsm_oai21_hs2_x1 | clean | PASS | matches GDS | PASS (41 samples) | PASS (41 samples) | differs from 10 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_oai21_hs2_x2 | clean | PASS | matches GDS | PASS (41 samples) | PASS (41 samples) | differs from 3 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_oai21_hs3_x1 | clean | PASS | matches GDS | PASS (41 samples) | PASS (41 samples) | differs from 8 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_oai21_hs3_x2 | clean | PASS | matches GDS | PASS (41 samples) | PASS (41 samples) | differs from 3 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_oai21_ls2_x1 | clean | PASS | matches GDS | PASS (41 samples) | PASS (41 samples) | differs from 10 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_oai21_ls2_x2 | clean | PASS | matches GDS | PASS (41 samples) | PASS (41 samples) | differs from 5 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_oai21_ls3_x1 | clean | PASS | matches GDS | PASS (41 samples) | PASS (41 samples) | differs from 8 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_oai21_ls3_x2 | clean | PASS | matches GDS | PASS (41 samples) | PASS (41 samples) | differs from 5 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_oai21_s1_x1 | clean | PASS | matches GDS | PASS (73 samples) | PASS (73 samples) | differs from 10 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_oai21_s1_x2 | clean | PASS | matches GDS | PASS (73 samples) | PASS (73 samples) | differs from 3 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_oai22_hs2_x1 | clean | PASS | matches GDS | PASS (76 samples) | PASS (76 samples) | differs from 7 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_oai22_hs2_x2 | clean | PASS | matches GDS | PASS (76 samples) | PASS (76 samples) | differs from 1 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_oai22_hs3_x1 | clean | PASS | matches GDS | PASS (76 samples) | PASS (76 samples) | differs from 7 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_oai22_hs3_x2 | clean | PASS | matches GDS | PASS (76 samples) | PASS (76 samples) | differs from 1 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_oai22_ls2_x1 | clean | PASS | matches GDS | PASS (76 samples) | PASS (76 samples) | differs from 7 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_oai22_ls2_x2 | clean | PASS | matches GDS | PASS (76 samples) | PASS (76 samples) | differs from 1 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_oai22_ls3_x1 | clean | PASS | matches GDS | PASS (76 samples) | PASS (76 samples) | differs from 7 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_oai22_ls3_x2 | clean | PASS | matches GDS | PASS (76 samples) | PASS (76 samples) | differs from 1 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_oai22_s1_x1 | clean | PASS | matches GDS | PASS (140 samples) | PASS (140 samples) | differs from 7 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_oai22_s1_x2 | clean | PASS | matches GDS | PASS (140 samples) | PASS (140 samples) | differs from 1 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_pg2_hs2_x1 | clean | PASS | matches GDS | PASS (158 samples) | PASS (158 samples) | differs from 3 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_pg2_hs2_x2 | clean | PASS | matches GDS | PASS (158 samples) | PASS (158 samples) | differs from 1 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_pg2_hs3_x1 | clean | PASS | matches GDS | PASS (158 samples) | PASS (158 samples) | differs from 3 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_pg2_hs3_x2 | clean | PASS | matches GDS | PASS (158 samples) | PASS (158 samples) | differs from 1 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_pg2_ls2_x1 | clean | PASS | matches GDS | PASS (158 samples) | PASS (158 samples) | differs from 5 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_pg2_ls2_x2 | clean | PASS | matches GDS | PASS (158 samples) | PASS (158 samples) | differs from 1 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_pg2_ls3_x1 | clean | PASS | matches GDS | PASS (158 samples) | PASS (158 samples) | differs from 3 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_pg2_ls3_x2 | clean | PASS | matches GDS | PASS (158 samples) | PASS (158 samples) | differs from 1 kit cell(s) | equal (typ, slow, Verilog) |

Totals (passing / cells): drc 128/128, lvs 128/128, lef 128/128, typ 128/128, slow 128/128, xor 128/128, lib 128/128

## Faults (tests/faults/faults.toml)

Each fault planted on a copy of every cell it applies to; the checks named for it run once over
all the copies (tests/test_faults.py). Per cell, the checks that caught each fault (`-`: the fault
does not apply; `ESCAPED`: a named check passed the damaged copy, a row of reports/unmet.md).

```
cell               metal1-spacing-cut  gate-contact-removed  inputs-swapped  gate-cut      lef-pin-moved  liberty-delay-halved  cdl-width-step  cdl-length-step  subckt-ports-swapped
checks: DRC = kit DRC M1.b, LVS = kit LVS, fn = function after extraction (typ), LEF = LEF against GDS
rsm_nand2_s1_x1    DRC                 LVS                   -               LVS+fn        LEF            fn                    LVS             LVS              LVS                 
rsm_nand2_s1_x2    DRC                 LVS                   -               LVS+fn        LEF            fn                    LVS             LVS              LVS                 
rsm_nand2_ls2_x1   DRC                 LVS                   -               LVS+fn        LEF            fn                    LVS             LVS              LVS                 
rsm_nand2_ls2_x2   DRC                 LVS                   -               LVS+fn        LEF            fn                    LVS             LVS              LVS                 
rsm_nand2_ls3_x1   DRC                 LVS                   -               LVS+fn        LEF            fn                    LVS             LVS              LVS                 
rsm_nand2_ls3_x2   DRC                 LVS                   -               LVS+fn        LEF            fn                    LVS             LVS              LVS                 
rsm_nand2_hs2_x1   DRC                 LVS                   -               LVS+fn        LEF            fn                    LVS             LVS              LVS                 
rsm_nand2_hs2_x2   DRC                 LVS                   -               LVS+fn        LEF            fn                    LVS             LVS              LVS                 
rsm_nand2_hs3_x1   DRC                 LVS                   -               LVS+fn        LEF            fn                    LVS             LVS              LVS                 
rsm_nand2_hs3_x2   DRC                 LVS                   -               LVS+fn        LEF            fn                    LVS             LVS              LVS                 
rsm_nor2_s1_x1     DRC                 LVS                   -               LVS+fn        LEF            fn                    LVS             LVS              LVS                 
rsm_nor2_s1_x2     DRC                 LVS                   -               LVS+fn        LEF            fn                    LVS             LVS              LVS                 
rsm_nor2_ls2_x1    DRC                 LVS                   -               LVS+fn        LEF            fn                    LVS             LVS              LVS                 
rsm_nor2_ls2_x2    DRC                 LVS                   -               LVS+fn        LEF            fn                    LVS             LVS              LVS                 
rsm_nor2_ls3_x1    DRC                 LVS                   -               LVS+fn        LEF            fn                    LVS             LVS              LVS                 
rsm_nor2_ls3_x2    DRC                 LVS                   -               LVS+fn        LEF            fn                    LVS             LVS              LVS                 
rsm_nor2_hs2_x1    DRC                 LVS                   -               LVS+fn        LEF            fn                    LVS             LVS              LVS                 
rsm_nor2_hs2_x2    DRC                 LVS                   -               LVS+fn        LEF            fn                    LVS             LVS              LVS                 
rsm_nor2_hs3_x1    DRC                 LVS                   -               LVS+fn        LEF            fn                    LVS             LVS              LVS                 
rsm_nor2_hs3_x2    DRC                 LVS                   -               LVS+fn        LEF            fn                    LVS             LVS              LVS                 
rsm_nand3_s1_x1    DRC                 LVS                   -               LVS+fn        LEF            fn                    LVS             LVS              LVS                 
rsm_nand3_s1_x2    DRC                 LVS                   -               LVS+fn        LEF            fn                    LVS             LVS              LVS                 
rsm_nand3_ls2_x1   DRC                 LVS                   -               LVS+fn        LEF            fn                    LVS             LVS              LVS                 
rsm_nand3_ls2_x2   DRC                 LVS                   -               LVS+fn        LEF            fn                    LVS             LVS              LVS                 
rsm_nand3_ls3_x1   DRC                 LVS                   -               LVS+fn        LEF            fn                    LVS             LVS              LVS                 
rsm_nand3_ls3_x2   DRC                 LVS                   -               LVS+fn        LEF            fn                    LVS             LVS              LVS                 
rsm_nand3_hs2_x1   DRC                 LVS                   -               LVS+fn        LEF            fn                    LVS             LVS              LVS                 
rsm_nand3_hs2_x2   DRC                 LVS                   -               LVS+fn        LEF            fn                    LVS             LVS              LVS                 
rsm_nand3_hs3_x1   DRC                 LVS                   -               LVS+fn        LEF            fn                    LVS             LVS              LVS                 
rsm_nand3_hs3_x2   DRC                 LVS                   -               LVS+fn        LEF            fn                    LVS             LVS              LVS                 
rsm_nand4_s1_x1    DRC                 LVS                   -               LVS+fn        LEF            fn                    LVS             LVS              LVS                 
rsm_nand4_s1_x2    DRC                 LVS                   -               ESCAPED fn    LEF            fn                    LVS             LVS              LVS                 
rsm_nand4_ls2_x1   DRC                 LVS                   -               LVS+fn        LEF            fn                    LVS             LVS              LVS                 
rsm_nand4_ls2_x2   DRC                 LVS                   -               ESCAPED fn    LEF            fn                    LVS             LVS              LVS                 
rsm_nand4_ls3_x1   DRC                 LVS                   -               LVS+fn        LEF            fn                    LVS             LVS              LVS                 
rsm_nand4_ls3_x2   DRC                 LVS                   -               ESCAPED fn    LEF            fn                    LVS             LVS              LVS                 
rsm_nand4_hs2_x1   DRC                 LVS                   -               LVS+fn        LEF            fn                    LVS             LVS              LVS                 
rsm_nand4_hs2_x2   DRC                 LVS                   -               LVS+fn        LEF            fn                    LVS             LVS              LVS                 
rsm_nand4_hs3_x1   DRC                 LVS                   -               LVS+fn        LEF            fn                    LVS             LVS              LVS                 
rsm_nand4_hs3_x2   DRC                 LVS                   -               LVS+fn        LEF            fn                    LVS             LVS              LVS                 
rsm_nor3_s1_x1     DRC                 LVS                   -               LVS+fn        LEF            fn                    LVS             LVS              LVS                 
rsm_nor3_s1_x2     DRC                 LVS                   -               LVS+fn        LEF            fn                    LVS             LVS              LVS                 
rsm_nor3_ls2_x1    DRC                 LVS                   -               LVS+fn        LEF            fn                    LVS             LVS              LVS                 
rsm_nor3_ls2_x2    DRC                 LVS                   -               LVS+fn        LEF            fn                    LVS             LVS              LVS                 
rsm_nor3_ls3_x1    DRC                 LVS                   -               LVS+fn        LEF            fn                    LVS             LVS              LVS                 
rsm_nor3_ls3_x2    DRC                 LVS                   -               LVS+fn        LEF            fn                    LVS             LVS              LVS                 
rsm_nor3_hs2_x1    DRC                 LVS                   -               LVS+fn        LEF            fn                    LVS             LVS              LVS                 
rsm_nor3_hs2_x2    DRC                 LVS                   -               LVS+fn        LEF            fn                    LVS             LVS              LVS                 
rsm_nor3_hs3_x1    DRC                 LVS                   -               LVS+fn        LEF            fn                    LVS             LVS              LVS                 
rsm_nor3_hs3_x2    DRC                 LVS                   -               LVS+fn        LEF            fn                    LVS             LVS              LVS                 
rsm_aoi21_s1_x1    DRC                 LVS                   LVS             LVS+fn        LEF            fn                    LVS             LVS              LVS                 
rsm_aoi21_s1_x2    DRC                 LVS                   LVS             LVS+fn        LEF            fn                    LVS             LVS              LVS                 
rsm_aoi21_ls2_x1   DRC                 LVS                   LVS             LVS+fn        LEF            fn                    LVS             LVS              LVS                 
rsm_aoi21_ls2_x2   DRC                 LVS                   LVS             LVS+fn        LEF            fn                    LVS             LVS              LVS                 
rsm_aoi21_ls3_x1   DRC                 LVS                   LVS             LVS+fn        LEF            fn                    LVS             LVS              LVS                 
rsm_aoi21_ls3_x2   DRC                 LVS                   LVS             LVS+fn        LEF            fn                    LVS             LVS              LVS                 
rsm_aoi21_hs2_x1   DRC                 LVS                   LVS             LVS+fn        LEF            fn                    LVS             LVS              LVS                 
rsm_aoi21_hs2_x2   DRC                 LVS                   LVS             LVS+fn        LEF            fn                    LVS             LVS              LVS                 
rsm_aoi21_hs3_x1   DRC                 LVS                   LVS             LVS+fn        LEF            fn                    LVS             LVS              LVS                 
rsm_aoi21_hs3_x2   DRC                 LVS                   LVS             LVS+fn        LEF            fn                    LVS             LVS              LVS                 
rsm_oai21_s1_x1    DRC                 LVS                   LVS             LVS+fn        LEF            fn                    LVS             LVS              LVS                 
rsm_oai21_s1_x2    DRC                 LVS                   LVS             LVS+fn        LEF            fn                    LVS             LVS              LVS                 
rsm_oai21_ls2_x1   DRC                 LVS                   LVS             LVS+fn        LEF            fn                    LVS             LVS              LVS                 
rsm_oai21_ls2_x2   DRC                 LVS                   LVS             LVS+fn        LEF            fn                    LVS             LVS              LVS                 
rsm_oai21_ls3_x1   DRC                 LVS                   LVS             LVS+fn        LEF            fn                    LVS             LVS              LVS                 
rsm_oai21_ls3_x2   DRC                 LVS                   LVS             LVS+fn        LEF            fn                    LVS             LVS              LVS                 
rsm_oai21_hs2_x1   DRC                 LVS                   LVS             LVS+fn        LEF            fn                    LVS             LVS              LVS                 
rsm_oai21_hs2_x2   DRC                 LVS                   LVS             LVS+fn        LEF            fn                    LVS             LVS              LVS                 
rsm_oai21_hs3_x1   DRC                 LVS                   LVS             LVS+fn        LEF            fn                    LVS             LVS              LVS                 
rsm_oai21_hs3_x2   DRC                 LVS                   LVS             LVS+fn        LEF            fn                    LVS             LVS              LVS                 
rsm_aoi22_s1_x1    DRC                 LVS                   LVS             LVS+fn        LEF            fn                    LVS             LVS              LVS                 
rsm_aoi22_s1_x2    DRC                 LVS                   LVS             LVS+fn        LEF            fn                    LVS             LVS              LVS                 
rsm_aoi22_ls2_x1   DRC                 LVS                   LVS             LVS+fn        LEF            fn                    LVS             LVS              LVS                 
rsm_aoi22_ls2_x2   DRC                 LVS                   LVS             LVS+fn        LEF            fn                    LVS             LVS              LVS                 
rsm_aoi22_ls3_x1   DRC                 LVS                   LVS             LVS+fn        LEF            fn                    LVS             LVS              LVS                 
rsm_aoi22_ls3_x2   DRC                 LVS                   LVS             LVS+fn        LEF            fn                    LVS             LVS              LVS                 
rsm_aoi22_hs2_x1   DRC                 LVS                   LVS             LVS+fn        LEF            fn                    LVS             LVS              LVS                 
rsm_aoi22_hs2_x2   DRC                 LVS                   LVS             LVS+fn        LEF            fn                    LVS             LVS              LVS                 
rsm_aoi22_hs3_x1   DRC                 LVS                   LVS             LVS+fn        LEF            fn                    LVS             LVS              LVS                 
rsm_aoi22_hs3_x2   DRC                 LVS                   LVS             LVS+fn        LEF            fn                    LVS             LVS              LVS                 
rsm_oai22_s1_x1    DRC                 LVS                   LVS             LVS+fn        LEF            fn                    LVS             LVS              LVS                 
rsm_oai22_s1_x2    DRC                 LVS                   LVS             LVS+fn        LEF            fn                    LVS             LVS              LVS                 
rsm_oai22_ls2_x1   DRC                 LVS                   LVS             LVS+fn        LEF            fn                    LVS             LVS              LVS                 
rsm_oai22_ls2_x2   DRC                 LVS                   LVS             LVS+fn        LEF            fn                    LVS             LVS              LVS                 
rsm_oai22_ls3_x1   DRC                 LVS                   LVS             LVS+fn        LEF            fn                    LVS             LVS              LVS                 
rsm_oai22_ls3_x2   DRC                 LVS                   LVS             LVS+fn        LEF            fn                    LVS             LVS              LVS                 
rsm_oai22_hs2_x1   DRC                 LVS                   LVS             LVS+fn        LEF            fn                    LVS             LVS              LVS                 
rsm_oai22_hs2_x2   DRC                 LVS                   LVS             LVS+fn        LEF            fn                    LVS             LVS              LVS                 
rsm_oai22_hs3_x1   DRC                 LVS                   LVS             LVS+fn        LEF            fn                    LVS             LVS              LVS                 
rsm_oai22_hs3_x2   DRC                 LVS                   LVS             LVS+fn        LEF            fn                    LVS             LVS              LVS                 
rsm_inv_s1_x1      DRC                 LVS                   -               LVS+fn        LEF            fn                    LVS             LVS              LVS                 
rsm_inv_s1_x2      DRC                 LVS                   -               LVS+fn        LEF            fn                    LVS             LVS              LVS                 
rsm_inv_ls2_x1     DRC                 LVS                   -               LVS+fn        LEF            fn                    LVS             LVS              LVS                 
rsm_inv_ls2_x2     DRC                 LVS                   -               LVS+fn        LEF            fn                    LVS             LVS              LVS                 
rsm_inv_ls3_x1     DRC                 LVS                   -               LVS+fn        LEF            fn                    LVS             LVS              LVS                 
rsm_inv_ls3_x2     DRC                 LVS                   -               LVS+fn        LEF            fn                    LVS             LVS              LVS                 
rsm_inv_hs2_x1     DRC                 LVS                   -               LVS+fn        LEF            fn                    LVS             LVS              LVS                 
rsm_inv_hs2_x2     DRC                 LVS                   -               LVS+fn        LEF            fn                    LVS             LVS              LVS                 
rsm_inv_hs3_x1     DRC                 LVS                   -               LVS+fn        LEF            fn                    LVS             LVS              LVS                 
rsm_inv_hs3_x2     DRC                 LVS                   -               LVS+fn        LEF            fn                    LVS             LVS              LVS                 
rsm_nand2_ls2c_x1  DRC                 LVS                   LVS             LVS+fn        LEF            fn                    LVS             LVS              LVS                 
rsm_nand2_ls2c_x2  DRC                 LVS                   LVS             LVS+fn        LEF            fn                    LVS             LVS              LVS                 
rsm_nand2_ls3c_x1  DRC                 LVS                   LVS             LVS+fn        LEF            fn                    LVS             LVS              LVS                 
rsm_nand2_ls3c_x2  DRC                 LVS                   LVS             LVS+fn        LEF            fn                    LVS             LVS              LVS                 
rsm_nand2_hs2c_x1  DRC                 LVS                   LVS             LVS+fn        LEF            fn                    LVS             LVS              LVS                 
rsm_nand2_hs2c_x2  DRC                 LVS                   LVS             LVS+fn        LEF            fn                    LVS             LVS              LVS                 
rsm_nand2_hs3c_x1  DRC                 LVS                   LVS             LVS+fn        LEF            fn                    LVS             LVS              LVS                 
rsm_nand2_hs3c_x2  DRC                 LVS                   LVS             LVS+fn        LEF            fn                    LVS             LVS              LVS                 
rsm_nor2_ls2c_x1   DRC                 LVS                   LVS             LVS+fn        LEF            fn                    LVS             LVS              LVS                 
rsm_nor2_ls2c_x2   DRC                 LVS                   LVS             LVS+fn        LEF            fn                    LVS             LVS              LVS                 
rsm_nor2_ls3c_x1   DRC                 LVS                   LVS             LVS+fn        LEF            fn                    LVS             LVS              LVS                 
rsm_nor2_ls3c_x2   DRC                 LVS                   LVS             LVS+fn        LEF            fn                    LVS             LVS              LVS                 
rsm_nor2_hs2c_x1   DRC                 LVS                   LVS             LVS+fn        LEF            fn                    LVS             LVS              LVS                 
rsm_nor2_hs2c_x2   DRC                 LVS                   LVS             LVS+fn        LEF            fn                    LVS             LVS              LVS                 
rsm_nor2_hs3c_x1   DRC                 LVS                   LVS             LVS+fn        LEF            fn                    LVS             LVS              LVS                 
rsm_nor2_hs3c_x2   DRC                 LVS                   LVS             LVS+fn        LEF            fn                    LVS             LVS              LVS                 
rsm_pg2_ls2_x1     DRC                 LVS                   LVS             LVS+fn        LEF            fn                    LVS             LVS              LVS                 
rsm_pg2_ls2_x2     DRC                 LVS                   LVS             LVS+fn        LEF            fn                    LVS             LVS              LVS                 
rsm_pg2_ls3_x1     DRC                 LVS                   LVS             LVS+fn        LEF            fn                    LVS             LVS              LVS                 
rsm_pg2_ls3_x2     DRC                 LVS                   LVS             LVS+fn        LEF            fn                    LVS             LVS              LVS                 
rsm_pg2_hs2_x1     DRC                 LVS                   LVS             LVS+fn        LEF            fn                    LVS             LVS              LVS                 
rsm_pg2_hs2_x2     DRC                 LVS                   LVS             LVS+fn        LEF            fn                    LVS             LVS              LVS                 
rsm_pg2_hs3_x1     DRC                 LVS                   LVS             LVS+fn        LEF            fn                    LVS             LVS              LVS                 
rsm_pg2_hs3_x2     DRC                 LVS                   LVS             LVS+fn        LEF            fn                    LVS             LVS              LVS                 
rsm_nor6_ls2_x1    DRC                 LVS                   -               LVS+fn        LEF            fn                    LVS             LVS              LVS                 
rsm_nor6_ls2_x2    DRC                 LVS                   -               LVS+fn        LEF            fn                    LVS             LVS              LVS                 
rsm_nor6_ls3_x1    DRC                 LVS                   -               LVS+fn        LEF            fn                    LVS             LVS              LVS                 
rsm_nor6_ls3_x2    DRC                 LVS                   -               LVS+fn        LEF            fn                    LVS             LVS              LVS                 
rsm_pg4_ls2_x1     DRC                 LVS                   LVS             LVS+fn        LEF            fn                    LVS             LVS              LVS                 
rsm_pg4_ls3_x1     DRC                 LVS                   LVS             LVS+fn        LEF            fn                    LVS             LVS              LVS                 
rsm_pg4_hs2_x1     DRC                 LVS                   LVS             LVS+fn        LEF            fn                    LVS             LVS              LVS                 
rsm_pg4_hs3_x1     DRC                 LVS                   LVS             LVS+fn        LEF            fn                    LVS             LVS              LVS                 
```

## Stage times (this run)

| stage | seconds |
|---|---|
| build every cell, kit DRC (alone + arrays), kit LVS | 81.2 |
| faults: plant every fault on every cell | 2.0 |
| faults: kit DRC over one layout of every copy | 17.4 |
| faults: kit LVS, every copy in one run | 40.2 |
| faults: kit LVS, port-order harness (undamaged, labels swapped) | 33.0 |
| faults: kit LVS, damaged CDL against the extracted layout | 8.2 |
| faults: extraction + function check, gate-cut (typ) | 92.1 |
| faults: extraction + function check, liberty-delay-halved (typ) | 95.8 |
| faults: LEF against GDS | 0.8 |
| extraction (kpex) + function at typ and slow | 21.3 |
| LEF against GDS | 0.3 |
| characterisation of every cell, typ + slow, fresh; Liberty and Verilog compared | 181.5 |
| XOR against the kit's cells | 0.3 |
