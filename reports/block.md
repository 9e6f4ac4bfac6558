# The all-cells block (issue 5)

Written by `make block` (`python -m reskew.flows.block --report reports/block.md`) from its own run; every number below comes from that run.

## Design

- Netlist: `allcells` generated from `cells.toml` by `reskew.flows.block.netlist`: 118 cells (4 of them two rows high, site `rsm_DoubleSite`), each instantiated once, in 14 stages (bal → bal → ls → hs → ls → hs → ls → hs → ls → hs → ls → hs → ls → hs); 16 data inputs, 12 outputs, clock port `clk` (clocked LS cells' CLK; the HS cells' CLKN through the kit's `sg13g2_inv_1`).
- Flow: OpenROAD-flow-scripts, platform ihp-sg13g2, `flows/allcells/config.mk` (die area 96.48 × 98.28 µm, core area 60.00 × 60.48 µm, place density 0.60), our LEF, merged GDS, typ and slow Liberty; kit fill/decap; NUM_CORES = 6.

- Instances of our cells after routing: 118 (118 distinct of 118 in the set)
- Kit cells (besides fill/decap): sg13g2_buf_2 × 2, sg13g2_inv_1 × 1
- Fill/decap (kit): sg13g2_decap_4 × 32, sg13g2_decap_8 × 75, sg13g2_fill_1 × 48, sg13g2_fill_2 × 48
- Area of our cells: 2159.1 µm²; design area (OpenROAD `report_design_area`, without fill): 2183.0 µm², utilisation 60.0 % of the core

## Sign-off

- Detailed router: 0 violations (`5_route_drc.rpt`)
- Two-row instances on a VSS-below row (bottom on an R0 `CoreSite` row, read from `6_final.odb`): 4 of 4
- Kit DRC (`run_drc.py --no_density --topcell=allcells` on `6_final.gds`): 0 errors
- Kit LVS (`run_lvs.py --run_mode=deep` against `write_cdl -include_fillers` + our CDL + the kit's `libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl`): PASS

## Worst path, typ (`lib/rsm_typ_1p20V_25C.lib` + the kit's typ Liberty, the flow's SPEF)

From `din[4]` to `dout[10]`: arrival 4.725 ns, required 4.0 ns, slack -0.725 ns.

| pin | cell | arrival (ns) |
|---|---|---|
| s0_bal_2/A | rsm_nor2_s1_x1 | 0.042 |
| s0_bal_2/Y | rsm_nor2_s1_x1 | 0.259 |
| s1_bal_3/B1 | rsm_oai21_s1_x1 | 0.26 |
| s1_bal_3/Y | rsm_oai21_s1_x1 | 0.381 |
| s2_ls_6/A | rsm_nor2_ls3_x1 | 0.382 |
| s2_ls_6/Y | rsm_nor2_ls3_x1 | 0.66 |
| s3_hs_3/A | rsm_nand2_hs3_x2 | 0.661 |
| s3_hs_3/Y | rsm_nand2_hs3_x2 | 0.924 |
| s4_ls_7/C | rsm_nor3_ls2_x1 | 0.925 |
| s4_ls_7/Y | rsm_nor3_ls2_x1 | 1.197 |
| s5_hs_2/B | rsm_nand3_hs3_x1 | 1.198 |
| s5_hs_2/Y | rsm_nand3_hs3_x1 | 1.553 |
| s6_ls_0/C | rsm_nor3_ls3_x1 | 1.554 |
| s6_ls_0/Y | rsm_nor3_ls3_x1 | 2.008 |
| s7_hs_6/A1 | rsm_aoi21_hs3_x1 | 2.008 |
| s7_hs_6/Y | rsm_aoi21_hs3_x1 | 2.405 |
| s8_ls_7/B2 | rsm_oai22_ls3_x1 | 2.406 |
| s8_ls_7/Y | rsm_oai22_ls3_x1 | 2.878 |
| s9_hs_5/A1 | rsm_aoi22_hs2_x2 | 2.879 |
| s9_hs_5/Y | rsm_aoi22_hs2_x2 | 3.148 |
| s10_ls_6/B | rsm_nor2_ls3c_x1 | 3.148 |
| s10_ls_6/Y | rsm_nor2_ls3c_x1 | 3.59 |
| s11_hs_7/A | rsm_nand2_hs3c_x2 | 3.591 |
| s11_hs_7/Y | rsm_nand2_hs3c_x2 | 4.038 |
| s12_ls_6/D | rsm_nor6_ls3_x1 | 4.041 |
| s12_ls_6/Y | rsm_nor6_ls3_x1 | 4.491 |
| s13_hs_7/G0N | rsm_pg2_hs3_x2 | 4.491 |
| s13_hs_7/G | rsm_pg2_hs3_x2 | 4.724 |

## Worst path, slow (`lib/rsm_slow_1p08V_125C.lib` + the kit's slow Liberty, the flow's SPEF)

From `din[4]` to `dout[10]`: arrival 7.624 ns, required 4.0 ns, slack -3.624 ns.

| pin | cell | arrival (ns) |
|---|---|---|
| s0_bal_2/A | rsm_nor2_s1_x1 | 0.066 |
| s0_bal_2/Y | rsm_nor2_s1_x1 | 0.401 |
| s1_bal_3/B1 | rsm_oai21_s1_x1 | 0.402 |
| s1_bal_3/Y | rsm_oai21_s1_x1 | 0.596 |
| s2_ls_6/A | rsm_nor2_ls3_x1 | 0.597 |
| s2_ls_6/Y | rsm_nor2_ls3_x1 | 1.033 |
| s3_hs_3/A | rsm_nand2_hs3_x2 | 1.033 |
| s3_hs_3/Y | rsm_nand2_hs3_x2 | 1.46 |
| s4_ls_7/C | rsm_nor3_ls2_x1 | 1.461 |
| s4_ls_7/Y | rsm_nor3_ls2_x1 | 1.884 |
| s5_hs_2/B | rsm_nand3_hs3_x1 | 1.885 |
| s5_hs_2/Y | rsm_nand3_hs3_x1 | 2.468 |
| s6_ls_0/C | rsm_nor3_ls3_x1 | 2.469 |
| s6_ls_0/Y | rsm_nor3_ls3_x1 | 3.179 |
| s7_hs_6/A1 | rsm_aoi21_hs3_x1 | 3.18 |
| s7_hs_6/Y | rsm_aoi21_hs3_x1 | 3.841 |
| s8_ls_7/B2 | rsm_oai22_ls3_x1 | 3.842 |
| s8_ls_7/Y | rsm_oai22_ls3_x1 | 4.59 |
| s9_hs_2/A2 | rsm_oai21_hs3_x1 | 4.591 |
| s9_hs_2/Y | rsm_oai21_hs3_x1 | 5.14 |
| s10_ls_5/A | rsm_nor2_ls2c_x2 | 5.141 |
| s10_ls_5/Y | rsm_nor2_ls2c_x2 | 5.508 |
| s11_hs_6/B | rsm_nand2_hs3c_x1 | 5.51 |
| s11_hs_6/Y | rsm_nand2_hs3c_x1 | 6.398 |
| s12_ls_6/C | rsm_nor6_ls3_x1 | 6.4 |
| s12_ls_6/Y | rsm_nor6_ls3_x1 | 7.226 |
| s13_hs_7/G0N | rsm_pg2_hs3_x2 | 7.226 |
| s13_hs_7/G | rsm_pg2_hs3_x2 | 7.623 |

## Wall time per step

On 6 cores (CPU affinity of the run); the machine was shared: 1-minute load average 18.6 at the start, 12.3 at the end.

| step | s |
|---|---|
| cells | 19.9 |
| check | 0.1 |
| verilog | 0.0 |
| synth | 5.9 |
| floorplan | 9.3 |
| place | 36.9 |
| cts | 8.0 |
| route | 170.5 |
| finish | 17.7 |
| rows | 0.1 |
| sta | 0.6 |
| lvs | 19.1 |
| drc | 160.8 |
| total | 429.2 |
