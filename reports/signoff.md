# Sign-off

Written by `make test` (tests/signoff.py) on a full run. Per cell: the kit's DRC (`--no_density`, alone and
in the abutment arrays), the kit's KLayout LVS against our CDL, the post-extraction function check (klayout-pex
2.5D netlist in ngspice against the Verilog model in Icarus, every vector from reset, full swing) at typ
(mos_tt, 1.20 V, 25 °C) and slow (mos_ss, 1.08 V, 125 °C), and the XOR against every kit cell of its size.

| cell | DRC | LVS | LEF vs GDS | function typ | function slow | XOR vs kit |
|---|---|---|---|---|---|---|
| rsm_aoi21_hs2_x1 | clean | PASS | matches GDS | PASS (16 samples) | PASS (16 samples) | differs from 10 kit cell(s) |
| rsm_aoi21_hs2_x2 | clean | PASS | matches GDS | PASS (16 samples) | PASS (16 samples) | differs from 1 kit cell(s) |
| rsm_aoi21_hs3_x1 | clean | PASS | matches GDS | PASS (16 samples) | PASS (16 samples) | differs from 10 kit cell(s) |
| rsm_aoi21_hs3_x2 | clean | PASS | matches GDS | PASS (16 samples) | PASS (16 samples) | differs from 1 kit cell(s) |
| rsm_aoi21_ls2_x1 | clean | PASS | matches GDS | PASS (16 samples) | PASS (16 samples) | differs from 10 kit cell(s) |
| rsm_aoi21_ls2_x2 | clean | PASS | matches GDS | PASS (16 samples) | PASS (16 samples) | differs from 1 kit cell(s) |
| rsm_aoi21_ls3_x1 | clean | PASS | matches GDS | PASS (16 samples) | PASS (16 samples) | differs from 10 kit cell(s) |
| rsm_aoi21_ls3_x2 | clean | PASS | matches GDS | PASS (16 samples) | PASS (16 samples) | differs from 1 kit cell(s) |
| rsm_aoi21_s1_x1 | clean | PASS | matches GDS | PASS (32 samples) | PASS (32 samples) | differs from 10 kit cell(s) |
| rsm_aoi21_s1_x2 | clean | PASS | matches GDS | PASS (32 samples) | PASS (32 samples) | differs from 1 kit cell(s) |
| rsm_aoi22_hs2_x1 | clean | PASS | matches GDS | PASS (32 samples) | PASS (32 samples) | differs from 7 kit cell(s) |
| rsm_aoi22_hs2_x2 | clean | PASS | matches GDS | PASS (32 samples) | PASS (32 samples) | no kit cell of its size |
| rsm_aoi22_hs3_x1 | clean | PASS | matches GDS | PASS (32 samples) | PASS (32 samples) | differs from 7 kit cell(s) |
| rsm_aoi22_hs3_x2 | clean | PASS | matches GDS | PASS (32 samples) | PASS (32 samples) | no kit cell of its size |
| rsm_aoi22_ls2_x1 | clean | PASS | matches GDS | PASS (32 samples) | PASS (32 samples) | differs from 7 kit cell(s) |
| rsm_aoi22_ls2_x2 | clean | PASS | matches GDS | PASS (32 samples) | PASS (32 samples) | no kit cell of its size |
| rsm_aoi22_ls3_x1 | clean | PASS | matches GDS | PASS (32 samples) | PASS (32 samples) | differs from 7 kit cell(s) |
| rsm_aoi22_ls3_x2 | clean | PASS | matches GDS | PASS (32 samples) | PASS (32 samples) | no kit cell of its size |
| rsm_aoi22_s1_x1 | clean | PASS | matches GDS | PASS (64 samples) | PASS (64 samples) | differs from 7 kit cell(s) |
| rsm_aoi22_s1_x2 | clean | PASS | matches GDS | PASS (64 samples) | PASS (64 samples) | no kit cell of its size |
| rsm_nand2_hs2_x1 | clean | PASS | matches GDS | PASS (8 samples) | PASS (8 samples) | differs from 8 kit cell(s) |
| rsm_nand2_hs2_x2 | clean | PASS | matches GDS | PASS (8 samples) | PASS (8 samples) | differs from 8 kit cell(s) |
| rsm_nand2_hs2c_x1 | clean | PASS | matches GDS | PASS (8 samples) | PASS (8 samples) | differs from 7 kit cell(s) |
| rsm_nand2_hs2c_x2 | clean | PASS | matches GDS | PASS (8 samples) | PASS (8 samples) | differs from 3 kit cell(s) |
| rsm_nand2_hs3_x1 | clean | PASS | matches GDS | PASS (8 samples) | PASS (8 samples) | differs from 8 kit cell(s) |
| rsm_nand2_hs3_x2 | clean | PASS | matches GDS | PASS (8 samples) | PASS (8 samples) | differs from 8 kit cell(s) |
| rsm_nand2_hs3c_x1 | clean | PASS | matches GDS | PASS (8 samples) | PASS (8 samples) | differs from 7 kit cell(s) |
| rsm_nand2_hs3c_x2 | clean | PASS | matches GDS | PASS (8 samples) | PASS (8 samples) | differs from 3 kit cell(s) |
| rsm_nand2_ls2_x1 | clean | PASS | matches GDS | PASS (8 samples) | PASS (8 samples) | differs from 8 kit cell(s) |
| rsm_nand2_ls2_x2 | clean | PASS | matches GDS | PASS (8 samples) | PASS (8 samples) | differs from 13 kit cell(s) |
| rsm_nand2_ls2c_x1 | clean | PASS | matches GDS | PASS (8 samples) | PASS (8 samples) | differs from 7 kit cell(s) |
| rsm_nand2_ls2c_x2 | clean | PASS | matches GDS | PASS (8 samples) | PASS (8 samples) | no kit cell of its size |
| rsm_nand2_ls3_x1 | clean | PASS | matches GDS | PASS (8 samples) | PASS (8 samples) | differs from 8 kit cell(s) |
| rsm_nand2_ls3_x2 | clean | PASS | matches GDS | PASS (8 samples) | PASS (8 samples) | differs from 13 kit cell(s) |
| rsm_nand2_ls3c_x1 | clean | PASS | matches GDS | PASS (8 samples) | PASS (8 samples) | differs from 7 kit cell(s) |
| rsm_nand2_ls3c_x2 | clean | PASS | matches GDS | PASS (8 samples) | PASS (8 samples) | no kit cell of its size |
| rsm_nand2_s1_x1 | clean | PASS | matches GDS | PASS (16 samples) | PASS (16 samples) | differs from 8 kit cell(s) |
| rsm_nand2_s1_x2 | clean | PASS | matches GDS | PASS (16 samples) | PASS (16 samples) | differs from 13 kit cell(s) |
| rsm_nand3_hs2_x1 | clean | PASS | matches GDS | PASS (16 samples) | PASS (16 samples) | differs from 10 kit cell(s) |
| rsm_nand3_hs2_x2 | clean | PASS | matches GDS | PASS (16 samples) | PASS (16 samples) | differs from 1 kit cell(s) |
| rsm_nand3_hs3_x1 | clean | PASS | matches GDS | PASS (16 samples) | PASS (16 samples) | differs from 10 kit cell(s) |
| rsm_nand3_hs3_x2 | clean | PASS | matches GDS | PASS (16 samples) | PASS (16 samples) | differs from 10 kit cell(s) |
| rsm_nand3_ls2_x1 | clean | PASS | matches GDS | PASS (16 samples) | PASS (16 samples) | differs from 1 kit cell(s) |
| rsm_nand3_ls2_x2 | clean | PASS | matches GDS | PASS (16 samples) | PASS (16 samples) | differs from 1 kit cell(s) |
| rsm_nand3_ls3_x1 | clean | PASS | matches GDS | PASS (16 samples) | PASS (16 samples) | differs from 1 kit cell(s) |
| rsm_nand3_ls3_x2 | clean | PASS | matches GDS | PASS (16 samples) | PASS (16 samples) | differs from 1 kit cell(s) |
| rsm_nand3_s1_x1 | clean | PASS | matches GDS | PASS (32 samples) | PASS (32 samples) | differs from 1 kit cell(s) |
| rsm_nand3_s1_x2 | clean | PASS | matches GDS | PASS (32 samples) | PASS (32 samples) | differs from 1 kit cell(s) |
| rsm_nand4_hs2_x1 | clean | PASS | matches GDS | PASS (32 samples) | PASS (32 samples) | differs from 7 kit cell(s) |
| rsm_nand4_hs2_x2 | clean | PASS | matches GDS | PASS (32 samples) | PASS (32 samples) | no kit cell of its size |
| rsm_nand4_hs3_x1 | clean | PASS | matches GDS | PASS (32 samples) | PASS (32 samples) | differs from 7 kit cell(s) |
| rsm_nand4_hs3_x2 | clean | PASS | matches GDS | PASS (32 samples) | PASS (32 samples) | no kit cell of its size |
| rsm_nand4_ls2_x1 | clean | PASS | matches GDS | PASS (32 samples) | PASS (32 samples) | no kit cell of its size |
| rsm_nand4_ls2_x2 | clean | PASS | matches GDS | PASS (32 samples) | PASS (32 samples) | differs from 1 kit cell(s) |
| rsm_nand4_ls3_x1 | clean | PASS | matches GDS | PASS (32 samples) | PASS (32 samples) | no kit cell of its size |
| rsm_nand4_ls3_x2 | clean | PASS | matches GDS | PASS (32 samples) | PASS (32 samples) | differs from 1 kit cell(s) |
| rsm_nand4_s1_x1 | clean | PASS | matches GDS | PASS (64 samples) | PASS (64 samples) | no kit cell of its size |
| rsm_nand4_s1_x2 | clean | PASS | matches GDS | PASS (64 samples) | PASS (64 samples) | differs from 1 kit cell(s) |
| rsm_nor2_hs2_x1 | clean | PASS | matches GDS | PASS (8 samples) | PASS (8 samples) | differs from 8 kit cell(s) |
| rsm_nor2_hs2_x2 | clean | PASS | matches GDS | PASS (8 samples) | PASS (8 samples) | differs from 13 kit cell(s) |
| rsm_nor2_hs2c_x1 | clean | PASS | matches GDS | PASS (8 samples) | PASS (8 samples) | differs from 7 kit cell(s) |
| rsm_nor2_hs2c_x2 | clean | PASS | matches GDS | PASS (8 samples) | PASS (8 samples) | differs from 3 kit cell(s) |
| rsm_nor2_hs3_x1 | clean | PASS | matches GDS | PASS (8 samples) | PASS (8 samples) | differs from 8 kit cell(s) |
| rsm_nor2_hs3_x2 | clean | PASS | matches GDS | PASS (8 samples) | PASS (8 samples) | differs from 13 kit cell(s) |
| rsm_nor2_hs3c_x1 | clean | PASS | matches GDS | PASS (8 samples) | PASS (8 samples) | differs from 7 kit cell(s) |
| rsm_nor2_hs3c_x2 | clean | PASS | matches GDS | PASS (8 samples) | PASS (8 samples) | differs from 3 kit cell(s) |
| rsm_nor2_ls2_x1 | clean | PASS | matches GDS | PASS (8 samples) | PASS (8 samples) | differs from 8 kit cell(s) |
| rsm_nor2_ls2_x2 | clean | PASS | matches GDS | PASS (8 samples) | PASS (8 samples) | differs from 8 kit cell(s) |
| rsm_nor2_ls2c_x1 | clean | PASS | matches GDS | PASS (8 samples) | PASS (8 samples) | differs from 7 kit cell(s) |
| rsm_nor2_ls2c_x2 | clean | PASS | matches GDS | PASS (8 samples) | PASS (8 samples) | no kit cell of its size |
| rsm_nor2_ls3_x1 | clean | PASS | matches GDS | PASS (8 samples) | PASS (8 samples) | differs from 8 kit cell(s) |
| rsm_nor2_ls3_x2 | clean | PASS | matches GDS | PASS (8 samples) | PASS (8 samples) | differs from 8 kit cell(s) |
| rsm_nor2_ls3c_x1 | clean | PASS | matches GDS | PASS (8 samples) | PASS (8 samples) | differs from 7 kit cell(s) |
| rsm_nor2_ls3c_x2 | clean | PASS | matches GDS | PASS (8 samples) | PASS (8 samples) | no kit cell of its size |
| rsm_nor2_s1_x1 | clean | PASS | matches GDS | PASS (16 samples) | PASS (16 samples) | differs from 8 kit cell(s) |
| rsm_nor2_s1_x2 | clean | PASS | matches GDS | PASS (16 samples) | PASS (16 samples) | differs from 13 kit cell(s) |
| rsm_nor3_hs2_x1 | clean | PASS | matches GDS | PASS (16 samples) | PASS (16 samples) | differs from 1 kit cell(s) |
| rsm_nor3_hs2_x2 | clean | PASS | matches GDS | PASS (16 samples) | PASS (16 samples) | differs from 1 kit cell(s) |
| rsm_nor3_hs3_x1 | clean | PASS | matches GDS | PASS (16 samples) | PASS (16 samples) | differs from 1 kit cell(s) |
| rsm_nor3_hs3_x2 | clean | PASS | matches GDS | PASS (16 samples) | PASS (16 samples) | differs from 1 kit cell(s) |
| rsm_nor3_ls2_x1 | clean | PASS | matches GDS | PASS (16 samples) | PASS (16 samples) | differs from 10 kit cell(s) |
| rsm_nor3_ls2_x2 | clean | PASS | matches GDS | PASS (16 samples) | PASS (16 samples) | differs from 1 kit cell(s) |
| rsm_nor3_ls3_x1 | clean | PASS | matches GDS | PASS (16 samples) | PASS (16 samples) | differs from 10 kit cell(s) |
| rsm_nor3_ls3_x2 | clean | PASS | matches GDS | PASS (16 samples) | PASS (16 samples) | differs from 10 kit cell(s) |
| rsm_nor3_s1_x1 | clean | PASS | matches GDS | PASS (32 samples) | PASS (32 samples) | differs from 1 kit cell(s) |
| rsm_nor3_s1_x2 | clean | PASS | matches GDS | PASS (32 samples) | PASS (32 samples) | differs from 1 kit cell(s) |
| rsm_nor6_ls2_x1 | clean | PASS | matches GDS | PASS (128 samples) | PASS (128 samples) | no kit cell of its size |
| rsm_nor6_ls2_x2 | clean | PASS | matches GDS | PASS (128 samples) | PASS (128 samples) | no kit cell of its size |
| rsm_nor6_ls3_x1 | clean | PASS | matches GDS | PASS (128 samples) | PASS (128 samples) | no kit cell of its size |
| rsm_nor6_ls3_x2 | clean | PASS | matches GDS | PASS (128 samples) | PASS (128 samples) | no kit cell of its size |
| rsm_oai21_hs2_x1 | clean | PASS | matches GDS | PASS (16 samples) | PASS (16 samples) | differs from 10 kit cell(s) |
| rsm_oai21_hs2_x2 | clean | PASS | matches GDS | PASS (16 samples) | PASS (16 samples) | differs from 1 kit cell(s) |
| rsm_oai21_hs3_x1 | clean | PASS | matches GDS | PASS (16 samples) | PASS (16 samples) | differs from 10 kit cell(s) |
| rsm_oai21_hs3_x2 | clean | PASS | matches GDS | PASS (16 samples) | PASS (16 samples) | differs from 1 kit cell(s) |
| rsm_oai21_ls2_x1 | clean | PASS | matches GDS | PASS (16 samples) | PASS (16 samples) | differs from 10 kit cell(s) |
| rsm_oai21_ls2_x2 | clean | PASS | matches GDS | PASS (16 samples) | PASS (16 samples) | differs from 1 kit cell(s) |
| rsm_oai21_ls3_x1 | clean | PASS | matches GDS | PASS (16 samples) | PASS (16 samples) | differs from 10 kit cell(s) |
| rsm_oai21_ls3_x2 | clean | PASS | matches GDS | PASS (16 samples) | PASS (16 samples) | differs from 1 kit cell(s) |
| rsm_oai21_s1_x1 | clean | PASS | matches GDS | PASS (32 samples) | PASS (32 samples) | differs from 10 kit cell(s) |
| rsm_oai21_s1_x2 | clean | PASS | matches GDS | PASS (32 samples) | PASS (32 samples) | differs from 1 kit cell(s) |
| rsm_oai22_hs2_x1 | clean | PASS | matches GDS | PASS (32 samples) | PASS (32 samples) | differs from 7 kit cell(s) |
| rsm_oai22_hs2_x2 | clean | PASS | matches GDS | PASS (32 samples) | PASS (32 samples) | no kit cell of its size |
| rsm_oai22_hs3_x1 | clean | PASS | matches GDS | PASS (32 samples) | PASS (32 samples) | differs from 7 kit cell(s) |
| rsm_oai22_hs3_x2 | clean | PASS | matches GDS | PASS (32 samples) | PASS (32 samples) | no kit cell of its size |
| rsm_oai22_ls2_x1 | clean | PASS | matches GDS | PASS (32 samples) | PASS (32 samples) | differs from 7 kit cell(s) |
| rsm_oai22_ls2_x2 | clean | PASS | matches GDS | PASS (32 samples) | PASS (32 samples) | no kit cell of its size |
| rsm_oai22_ls3_x1 | clean | PASS | matches GDS | PASS (32 samples) | PASS (32 samples) | differs from 7 kit cell(s) |
| rsm_oai22_ls3_x2 | clean | PASS | matches GDS | PASS (32 samples) | PASS (32 samples) | no kit cell of its size |
| rsm_oai22_s1_x1 | clean | PASS | matches GDS | PASS (64 samples) | PASS (64 samples) | differs from 7 kit cell(s) |
| rsm_oai22_s1_x2 | clean | PASS | matches GDS | PASS (64 samples) | PASS (64 samples) | no kit cell of its size |
| rsm_pg2_hs2_x1 | clean | PASS | matches GDS | PASS (64 samples) | PASS (64 samples) | differs from 5 kit cell(s) |
| rsm_pg2_hs2_x2 | clean | PASS | matches GDS | PASS (64 samples) | PASS (64 samples) | differs from 1 kit cell(s) |
| rsm_pg2_hs3_x1 | clean | PASS | matches GDS | PASS (64 samples) | PASS (64 samples) | differs from 5 kit cell(s) |
| rsm_pg2_hs3_x2 | clean | PASS | matches GDS | PASS (64 samples) | PASS (64 samples) | differs from 1 kit cell(s) |
| rsm_pg2_ls2_x1 | clean | PASS | matches GDS | PASS (64 samples) | PASS (64 samples) | differs from 5 kit cell(s) |
| rsm_pg2_ls2_x2 | clean | PASS | matches GDS | PASS (64 samples) | PASS (64 samples) | differs from 1 kit cell(s) |
| rsm_pg2_ls3_x1 | clean | PASS | matches GDS | PASS (64 samples) | PASS (64 samples) | differs from 5 kit cell(s) |
| rsm_pg2_ls3_x2 | clean | PASS | matches GDS | PASS (64 samples) | PASS (64 samples) | differs from 1 kit cell(s) |

Totals (passing / cells): drc 118/118, lvs 118/118, lef 118/118, typ 118/118, slow 118/118, xor 118/118

## Damaged copies (seed 270874634634996, from the commit)

| damage | cell | check | caught |
|---|---|---|---|
| spacing cut below M1.b (Metal1 gap left 120 nm at (1580,3380;1790,3440)) | rsm_nor2_hs2_x1 | kit DRC M1.b | yes |
| only contact of a node removed (gate contact at 510,1555) | rsm_nand2_hs3_x2 | kit LVS | yes |
| two inputs swapped (A2 <-> B1) | rsm_oai22_ls2_x1 | kit LVS | yes |
| inner node cut (poly break) (gate at x=1530 cut at y=1485 (nmos below the pad)) | rsm_oai21_s1_x1 | kit LVS | yes |
| inner node cut (poly break) (gate at x=1530 cut at y=1485 (nmos below the pad)) | rsm_aoi21_s1_x1 | post-extraction function (typ) | yes |
| LEF pin moved off its Metal1 (pin B2 shifted one site) | rsm_oai22_ls3_x2 | LEF against GDS | yes |
| Liberty delay halved (cell_rise of arc A2->Y) | rsm_oai21_s1_x1 | re-simulation (typ) | yes |

## Stage times (this run)

| stage | seconds |
|---|---|
| build every cell, kit DRC (alone + arrays), kit LVS | 194.6 |
| extraction (kpex) + function at typ and slow | 139.4 |
| LEF against GDS | 0.5 |
| XOR against the kit's cells | 0.3 |
