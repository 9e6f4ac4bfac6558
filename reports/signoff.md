# Sign-off

Written by `make signoff` (pytest `--signoff-report`, tests/signoff.py) on a full run. Per cell: the
kit's DRC (`--no_density`, alone and in the abutment arrays), the kit's KLayout LVS against our CDL, the
post-extraction function check (klayout-pex 2.5D netlist in ngspice against the Verilog model in Icarus,
every vector from reset, full swing) at typ (mos_tt, 1.20 V, 25 °C) and slow (mos_ss, 1.08 V, 125 °C), and
the XOR against every kit cell of its size.

Liberty/Verilog: the cell characterised fresh (extraction, every arc at all 49 points, typ and slow) prints
exactly as the committed `lib/*.lib` and `lib/rsm.v`.

| cell | DRC | LVS | LEF vs GDS | function typ | function slow | XOR vs kit | Liberty/Verilog vs fresh |
|---|---|---|---|---|---|---|---|
| rsm_aoi21_hs2_x1 | clean | PASS | matches GDS | PASS (16 samples) | PASS (16 samples) | differs from 8 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_aoi21_hs2_x2 | clean | PASS | matches GDS | PASS (16 samples) | PASS (16 samples) | differs from 5 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_aoi21_hs3_x1 | clean | PASS | matches GDS | PASS (16 samples) | PASS (16 samples) | differs from 8 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_aoi21_hs3_x2 | clean | PASS | matches GDS | PASS (16 samples) | PASS (16 samples) | differs from 5 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_aoi21_ls2_x1 | clean | PASS | matches GDS | PASS (16 samples) | PASS (16 samples) | differs from 10 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_aoi21_ls2_x2 | clean | PASS | matches GDS | PASS (16 samples) | PASS (16 samples) | differs from 3 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_aoi21_ls3_x1 | clean | PASS | matches GDS | PASS (16 samples) | PASS (16 samples) | differs from 10 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_aoi21_ls3_x2 | clean | PASS | matches GDS | PASS (16 samples) | PASS (16 samples) | differs from 3 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_aoi21_s1_x1 | clean | PASS | matches GDS | PASS (32 samples) | PASS (32 samples) | differs from 10 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_aoi21_s1_x2 | clean | PASS | matches GDS | PASS (32 samples) | PASS (32 samples) | differs from 3 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_aoi22_hs2_x1 | clean | PASS | matches GDS | PASS (32 samples) | PASS (32 samples) | differs from 7 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_aoi22_hs2_x2 | clean | PASS | matches GDS | PASS (32 samples) | PASS (32 samples) | differs from 1 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_aoi22_hs3_x1 | clean | PASS | matches GDS | PASS (32 samples) | PASS (32 samples) | differs from 7 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_aoi22_hs3_x2 | clean | PASS | matches GDS | PASS (32 samples) | PASS (32 samples) | differs from 1 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_aoi22_ls2_x1 | clean | PASS | matches GDS | PASS (32 samples) | PASS (32 samples) | differs from 7 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_aoi22_ls2_x2 | clean | PASS | matches GDS | PASS (32 samples) | PASS (32 samples) | differs from 1 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_aoi22_ls3_x1 | clean | PASS | matches GDS | PASS (32 samples) | PASS (32 samples) | differs from 7 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_aoi22_ls3_x2 | clean | PASS | matches GDS | PASS (32 samples) | PASS (32 samples) | differs from 1 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_aoi22_s1_x1 | clean | PASS | matches GDS | PASS (64 samples) | PASS (64 samples) | differs from 7 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_aoi22_s1_x2 | clean | PASS | matches GDS | PASS (64 samples) | PASS (64 samples) | differs from 1 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_inv_hs2_x1 | clean | PASS | matches GDS | PASS (4 samples) | PASS (4 samples) | differs from 2 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_inv_hs2_x2 | clean | PASS | matches GDS | PASS (4 samples) | PASS (4 samples) | differs from 2 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_inv_hs3_x1 | clean | PASS | matches GDS | PASS (4 samples) | PASS (4 samples) | differs from 2 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_inv_hs3_x2 | clean | PASS | matches GDS | PASS (4 samples) | PASS (4 samples) | differs from 2 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_inv_ls2_x1 | clean | PASS | matches GDS | PASS (4 samples) | PASS (4 samples) | differs from 2 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_inv_ls2_x2 | clean | PASS | matches GDS | PASS (4 samples) | PASS (4 samples) | differs from 2 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_inv_ls3_x1 | clean | PASS | matches GDS | PASS (4 samples) | PASS (4 samples) | differs from 2 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_inv_ls3_x2 | clean | PASS | matches GDS | PASS (4 samples) | PASS (4 samples) | differs from 2 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_inv_s1_x1 | clean | PASS | matches GDS | PASS (8 samples) | PASS (8 samples) | differs from 2 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_inv_s1_x2 | clean | PASS | matches GDS | PASS (8 samples) | PASS (8 samples) | differs from 2 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_nand2_hs2_x1 | clean | PASS | matches GDS | PASS (8 samples) | PASS (8 samples) | differs from 8 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_nand2_hs2_x2 | clean | PASS | matches GDS | PASS (8 samples) | PASS (8 samples) | differs from 8 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_nand2_hs2c_x1 | clean | PASS | matches GDS | PASS (12 samples) | PASS (12 samples) | differs from 1 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_nand2_hs2c_x2 | clean | PASS | matches GDS | PASS (12 samples) | PASS (12 samples) | differs from 1 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_nand2_hs3_x1 | clean | PASS | matches GDS | PASS (8 samples) | PASS (8 samples) | differs from 10 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_nand2_hs3_x2 | clean | PASS | matches GDS | PASS (8 samples) | PASS (8 samples) | differs from 8 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_nand2_hs3c_x1 | clean | PASS | matches GDS | PASS (12 samples) | PASS (12 samples) | differs from 2 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_nand2_hs3c_x2 | clean | PASS | matches GDS | PASS (12 samples) | PASS (12 samples) | differs from 2 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_nand2_ls2_x1 | clean | PASS | matches GDS | PASS (8 samples) | PASS (8 samples) | differs from 8 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_nand2_ls2_x2 | clean | PASS | matches GDS | PASS (8 samples) | PASS (8 samples) | differs from 7 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_nand2_ls2c_x1 | clean | PASS | matches GDS | PASS (12 samples) | PASS (12 samples) | differs from 3 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_nand2_ls2c_x2 | clean | PASS | matches GDS | PASS (12 samples) | PASS (12 samples) | differs from 1 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_nand2_ls3_x1 | clean | PASS | matches GDS | PASS (8 samples) | PASS (8 samples) | differs from 10 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_nand2_ls3_x2 | clean | PASS | matches GDS | PASS (8 samples) | PASS (8 samples) | differs from 7 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_nand2_ls3c_x1 | clean | PASS | matches GDS | PASS (12 samples) | PASS (12 samples) | differs from 3 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_nand2_ls3c_x2 | clean | PASS | matches GDS | PASS (12 samples) | PASS (12 samples) | differs from 1 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_nand2_s1_x1 | clean | PASS | matches GDS | PASS (16 samples) | PASS (16 samples) | differs from 8 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_nand2_s1_x2 | clean | PASS | matches GDS | PASS (16 samples) | PASS (16 samples) | differs from 7 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_nand3_hs2_x1 | clean | PASS | matches GDS | PASS (16 samples) | PASS (16 samples) | differs from 10 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_nand3_hs2_x2 | clean | PASS | matches GDS | PASS (16 samples) | PASS (16 samples) | differs from 3 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_nand3_hs3_x1 | clean | PASS | matches GDS | PASS (16 samples) | PASS (16 samples) | differs from 10 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_nand3_hs3_x2 | clean | PASS | matches GDS | PASS (16 samples) | PASS (16 samples) | differs from 10 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_nand3_ls2_x1 | clean | PASS | matches GDS | PASS (16 samples) | PASS (16 samples) | differs from 3 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_nand3_ls2_x2 | clean | PASS | matches GDS | PASS (16 samples) | PASS (16 samples) | differs from 1 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_nand3_ls3_x1 | clean | PASS | matches GDS | PASS (16 samples) | PASS (16 samples) | differs from 3 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_nand3_ls3_x2 | clean | PASS | matches GDS | PASS (16 samples) | PASS (16 samples) | differs from 1 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_nand3_s1_x1 | clean | PASS | matches GDS | PASS (32 samples) | PASS (32 samples) | differs from 3 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_nand3_s1_x2 | clean | PASS | matches GDS | PASS (32 samples) | PASS (32 samples) | differs from 1 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_nand4_hs2_x1 | clean | PASS | matches GDS | PASS (32 samples) | PASS (32 samples) | differs from 7 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_nand4_hs2_x2 | clean | PASS | matches GDS | PASS (32 samples) | PASS (32 samples) | differs from 1 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_nand4_hs3_x1 | clean | PASS | matches GDS | PASS (32 samples) | PASS (32 samples) | differs from 7 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_nand4_hs3_x2 | clean | PASS | matches GDS | PASS (32 samples) | PASS (32 samples) | differs from 1 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_nand4_ls2_x1 | clean | PASS | matches GDS | PASS (32 samples) | PASS (32 samples) | differs from 1 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_nand4_ls2_x2 | clean | PASS | matches GDS | PASS (32 samples) | PASS (32 samples) | no kit cell of its size | equal (typ, slow, Verilog) |
| rsm_nand4_ls3_x1 | clean | PASS | matches GDS | PASS (32 samples) | PASS (32 samples) | differs from 1 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_nand4_ls3_x2 | clean | PASS | matches GDS | PASS (32 samples) | PASS (32 samples) | no kit cell of its size | equal (typ, slow, Verilog) |
| rsm_nand4_s1_x1 | clean | PASS | matches GDS | PASS (64 samples) | PASS (64 samples) | differs from 1 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_nand4_s1_x2 | clean | PASS | matches GDS | PASS (64 samples) | PASS (64 samples) | no kit cell of its size | equal (typ, slow, Verilog) |
| rsm_nor2_hs2_x1 | clean | PASS | matches GDS | PASS (8 samples) | PASS (8 samples) | differs from 10 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_nor2_hs2_x2 | clean | PASS | matches GDS | PASS (8 samples) | PASS (8 samples) | differs from 7 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_nor2_hs2c_x1 | clean | PASS | matches GDS | PASS (12 samples) | PASS (12 samples) | differs from 2 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_nor2_hs2c_x2 | clean | PASS | matches GDS | PASS (12 samples) | PASS (12 samples) | differs from 1 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_nor2_hs3_x1 | clean | PASS | matches GDS | PASS (8 samples) | PASS (8 samples) | differs from 10 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_nor2_hs3_x2 | clean | PASS | matches GDS | PASS (8 samples) | PASS (8 samples) | differs from 7 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_nor2_hs3c_x1 | clean | PASS | matches GDS | PASS (12 samples) | PASS (12 samples) | differs from 2 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_nor2_hs3c_x2 | clean | PASS | matches GDS | PASS (12 samples) | PASS (12 samples) | differs from 1 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_nor2_ls2_x1 | clean | PASS | matches GDS | PASS (8 samples) | PASS (8 samples) | differs from 8 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_nor2_ls2_x2 | clean | PASS | matches GDS | PASS (8 samples) | PASS (8 samples) | differs from 8 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_nor2_ls2c_x1 | clean | PASS | matches GDS | PASS (12 samples) | PASS (12 samples) | differs from 3 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_nor2_ls2c_x2 | clean | PASS | matches GDS | PASS (12 samples) | PASS (12 samples) | differs from 1 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_nor2_ls3_x1 | clean | PASS | matches GDS | PASS (8 samples) | PASS (8 samples) | differs from 8 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_nor2_ls3_x2 | clean | PASS | matches GDS | PASS (8 samples) | PASS (8 samples) | differs from 8 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_nor2_ls3c_x1 | clean | PASS | matches GDS | PASS (12 samples) | PASS (12 samples) | differs from 3 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_nor2_ls3c_x2 | clean | PASS | matches GDS | PASS (12 samples) | PASS (12 samples) | differs from 1 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_nor2_s1_x1 | clean | PASS | matches GDS | PASS (16 samples) | PASS (16 samples) | differs from 8 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_nor2_s1_x2 | clean | PASS | matches GDS | PASS (16 samples) | PASS (16 samples) | differs from 7 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_nor3_hs2_x1 | clean | PASS | matches GDS | PASS (16 samples) | PASS (16 samples) | differs from 3 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_nor3_hs2_x2 | clean | PASS | matches GDS | PASS (16 samples) | PASS (16 samples) | differs from 1 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_nor3_hs3_x1 | clean | PASS | matches GDS | PASS (16 samples) | PASS (16 samples) | differs from 3 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_nor3_hs3_x2 | clean | PASS | matches GDS | PASS (16 samples) | PASS (16 samples) | differs from 1 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_nor3_ls2_x1 | clean | PASS | matches GDS | PASS (16 samples) | PASS (16 samples) | differs from 10 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_nor3_ls2_x2 | clean | PASS | matches GDS | PASS (16 samples) | PASS (16 samples) | differs from 3 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_nor3_ls3_x1 | clean | PASS | matches GDS | PASS (16 samples) | PASS (16 samples) | differs from 10 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_nor3_ls3_x2 | clean | PASS | matches GDS | PASS (16 samples) | PASS (16 samples) | differs from 10 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_nor3_s1_x1 | clean | PASS | matches GDS | PASS (32 samples) | PASS (32 samples) | differs from 3 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_nor3_s1_x2 | clean | PASS | matches GDS | PASS (32 samples) | PASS (32 samples) | differs from 1 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_nor6_ls2_x1 | clean | PASS | matches GDS | PASS (128 samples) | PASS (128 samples) | no kit cell of its size | equal (typ, slow, Verilog) |
| rsm_nor6_ls2_x2 | clean | PASS | matches GDS | PASS (128 samples) | PASS (128 samples) | no kit cell of its size | equal (typ, slow, Verilog) |
| rsm_nor6_ls3_x1 | clean | PASS | matches GDS | PASS (128 samples) | PASS (128 samples) | no kit cell of its size | equal (typ, slow, Verilog) |
| rsm_nor6_ls3_x2 | clean | PASS | matches GDS | PASS (128 samples) | PASS (128 samples) | no kit cell of its size | equal (typ, slow, Verilog) |
| rsm_oai21_hs2_x1 | clean | PASS | matches GDS | PASS (16 samples) | PASS (16 samples) | differs from 10 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_oai21_hs2_x2 | clean | PASS | matches GDS | PASS (16 samples) | PASS (16 samples) | differs from 3 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_oai21_hs3_x1 | clean | PASS | matches GDS | PASS (16 samples) | PASS (16 samples) | differs from 8 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_oai21_hs3_x2 | clean | PASS | matches GDS | PASS (16 samples) | PASS (16 samples) | differs from 3 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_oai21_ls2_x1 | clean | PASS | matches GDS | PASS (16 samples) | PASS (16 samples) | differs from 10 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_oai21_ls2_x2 | clean | PASS | matches GDS | PASS (16 samples) | PASS (16 samples) | differs from 5 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_oai21_ls3_x1 | clean | PASS | matches GDS | PASS (16 samples) | PASS (16 samples) | differs from 8 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_oai21_ls3_x2 | clean | PASS | matches GDS | PASS (16 samples) | PASS (16 samples) | differs from 5 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_oai21_s1_x1 | clean | PASS | matches GDS | PASS (32 samples) | PASS (32 samples) | differs from 10 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_oai21_s1_x2 | clean | PASS | matches GDS | PASS (32 samples) | PASS (32 samples) | differs from 3 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_oai22_hs2_x1 | clean | PASS | matches GDS | PASS (32 samples) | PASS (32 samples) | differs from 7 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_oai22_hs2_x2 | clean | PASS | matches GDS | PASS (32 samples) | PASS (32 samples) | differs from 1 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_oai22_hs3_x1 | clean | PASS | matches GDS | PASS (32 samples) | PASS (32 samples) | differs from 7 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_oai22_hs3_x2 | clean | PASS | matches GDS | PASS (32 samples) | PASS (32 samples) | differs from 1 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_oai22_ls2_x1 | clean | PASS | matches GDS | PASS (32 samples) | PASS (32 samples) | differs from 7 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_oai22_ls2_x2 | clean | PASS | matches GDS | PASS (32 samples) | PASS (32 samples) | differs from 1 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_oai22_ls3_x1 | clean | PASS | matches GDS | PASS (32 samples) | PASS (32 samples) | differs from 7 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_oai22_ls3_x2 | clean | PASS | matches GDS | PASS (32 samples) | PASS (32 samples) | differs from 1 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_oai22_s1_x1 | clean | PASS | matches GDS | PASS (64 samples) | PASS (64 samples) | differs from 7 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_oai22_s1_x2 | clean | PASS | matches GDS | PASS (64 samples) | PASS (64 samples) | differs from 1 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_pg2_hs2_x1 | clean | PASS | matches GDS | PASS (64 samples) | PASS (64 samples) | differs from 3 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_pg2_hs2_x2 | clean | PASS | matches GDS | PASS (64 samples) | PASS (64 samples) | differs from 1 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_pg2_hs3_x1 | clean | PASS | matches GDS | PASS (64 samples) | PASS (64 samples) | differs from 3 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_pg2_hs3_x2 | clean | PASS | matches GDS | PASS (64 samples) | PASS (64 samples) | differs from 1 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_pg2_ls2_x1 | clean | PASS | matches GDS | PASS (64 samples) | PASS (64 samples) | differs from 5 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_pg2_ls2_x2 | clean | PASS | matches GDS | PASS (64 samples) | PASS (64 samples) | differs from 1 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_pg2_ls3_x1 | clean | PASS | matches GDS | PASS (64 samples) | PASS (64 samples) | differs from 3 kit cell(s) | equal (typ, slow, Verilog) |
| rsm_pg2_ls3_x2 | clean | PASS | matches GDS | PASS (64 samples) | PASS (64 samples) | differs from 1 kit cell(s) | equal (typ, slow, Verilog) |

Totals (passing / cells): drc 128/128, lvs 128/128, lef 128/128, typ 128/128, slow 128/128, xor 128/128, lib 128/128

## Damaged copies (commit seed 221292831090605; each test's own seed from it and its name)

| test | seed | damage | cell | check | caught |
|---|---|---|---|---|---|
| test_spacing_cut_fails_kit_drc | 14646733754377111734 | spacing cut below M1.b (Metal1 gap left 120 nm at (2700,3380;2910,3440)) | rsm_aoi21_hs2_x2 | kit DRC M1.b | yes |
| test_removed_contact_fails_lvs | 9009315908115568529 | only contact of a node removed (gate contact at 510,1685) | rsm_inv_s1_x2 | kit LVS | yes |
| test_swapped_inputs_fail_lvs | 9323856677492984993 | two inputs swapped (A1 <-> B1) | rsm_aoi21_ls3_x1 | kit LVS | yes |
| test_cut_gate_fails_lvs | 14496539685511084521 | inner node cut (poly break) (gate at x=510 cut at y=1635 (nmos below the pad)) | rsm_nor3_ls2_x2 | kit LVS | yes |
| test_cut_gate_fails_the_post_extraction_function_check | 6984687755726417330 | inner node cut (poly break) (gate at x=1020 cut at y=1785 (nmos below the pad)) | rsm_oai21_ls2_x1 | post-extraction function (typ) | yes |
| test_moved_lef_pin_fails_the_lef_against_gds_check | 18254448048859997357 | LEF pin moved off its Metal1 (pin CLK shifted one site) | rsm_nor2_ls3c_x2 | LEF against GDS | yes |
| test_halved_liberty_delay_fails_the_resimulation_check | 8960636954708059725 | Liberty delay halved (cell_rise of arc B->Y) | rsm_nor3_hs3_x1 | re-simulation (typ) | yes |

## Stage times (this run)

| stage | seconds |
|---|---|
| build every cell, kit DRC (alone + arrays), kit LVS | 181.9 |
| extraction (kpex) + function at typ and slow | 120.8 |
| LEF against GDS | 0.4 |
| characterisation of every cell, typ + slow, fresh; Liberty and Verilog compared | 321.3 |
| XOR against the kit's cells | 0.5 |
