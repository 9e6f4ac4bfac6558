# The all-cells block

Written by `make block` (`python -m reskew.flows.block --report reports/block.md`) from its own run; every number below comes from that run.

## Design

- Netlist: `allcells` generated from `cells.toml` + `cells_pg4.toml` by `reskew.flows.block.netlist`: 132 cells (8 of them two rows high, site `rsm_DoubleSite`), each instantiated once, in 14 stages (bal → bal → ls → hs → ls → hs → ls → hs → ls → hs → ls → hs → ls → hs); 16 data inputs, 15 outputs, clock port `clk` (clocked LS cells' CLK; the HS cells' CLKN through the kit's `sg13g2_inv_1`).
- Flow: OpenROAD-flow-scripts, platform ihp-sg13g2, `flows/allcells/config.mk` (die area 100.80 × 102.06 µm, core area 64.32 × 64.26 µm, place density 0.60), our LEF, merged GDS, typ and slow Liberty; kit fill/decap; NUM_CORES = 6, OR_SEED = 42.

- Instances of our cells after routing: 132 (132 distinct of 132 in the set)
- Kit cells (besides fill/decap): sg13g2_buf_1 × 1, sg13g2_buf_2 × 2, sg13g2_inv_1 × 1
- Fill/decap (kit): sg13g2_decap_4 × 28, sg13g2_decap_8 × 91, sg13g2_fill_1 × 49, sg13g2_fill_2 × 49
- Area of our cells: 2476.7 µm²; design area (OpenROAD `report_design_area`, without fill): 2508.0 µm², utilisation 61.0 % of the core

## Sign-off

- Detailed router: 0 violations (`5_route_drc.rpt`)
- Power-grid via stacks taken out before detailed routing because they met a cell's Metal2 or Metal3 (`flows/allcells/pdn_clear.tcl`; pdngen does not look at standard cells, a two-row cell's output crosses its middle VDD rail on Metal2, and a pg4 x2 links inputs on Metal3): 1 (VDD grid stack at 69640,52920 (dbu): its metal meets s12_ls_3 (n_s12_ls_3_Y, Metal2))
- Two-row instances on a VSS-below row (bottom on an R0 `CoreSite` row, read from `6_final.odb`): 8 of 8
- Kit DRC (`run_drc.py --no_density --topcell=allcells` on `6_final.gds`): 0 errors
- Kit LVS (`run_lvs.py --run_mode=deep` against `write_cdl -include_fillers` + our CDL + the kit's `libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl`): PASS

## Worst path, typ (`lib/rsm_typ_1p20V_25C.lib` + the kit's typ Liberty, the flow's SPEF)

From `din[9]` to `dout[11]`: arrival 5.187 ns, required 4.0 ns, slack -1.187 ns.

| pin | cell | arrival (ns) |
|---|---|---|
| s0_bal_4/B | rsm_nand3_s1_x1 | 0.04 |
| s0_bal_4/Y | rsm_nand3_s1_x1 | 0.235 |
| s1_bal_4/B1 | rsm_aoi22_s1_x1 | 0.235 |
| s1_bal_4/Y | rsm_aoi22_s1_x1 | 0.365 |
| s2_ls_2/A | rsm_nand2_ls3_x1 | 0.366 |
| s2_ls_2/Y | rsm_nand2_ls3_x1 | 0.584 |
| s3_hs_6/A | rsm_nor2_hs3_x1 | 0.585 |
| s3_hs_6/Y | rsm_nor2_hs3_x1 | 0.854 |
| s4_ls_4/B | rsm_nand4_ls3_x1 | 0.855 |
| s4_ls_4/Y | rsm_nand4_ls3_x1 | 1.356 |
| s5_hs_1/B | rsm_nand3_hs3_x1 | 1.357 |
| s5_hs_1/Y | rsm_nand3_hs3_x1 | 1.81 |
| s6_ls_6/A2 | rsm_oai21_ls3_x1 | 1.811 |
| s6_ls_6/Y | rsm_oai21_ls3_x1 | 2.245 |
| s7_hs_8/B1 | rsm_oai21_hs3_x1 | 2.246 |
| s7_hs_8/Y | rsm_oai21_hs3_x1 | 2.542 |
| s8_ls_4/A2 | rsm_oai22_ls3_x1 | 2.542 |
| s8_ls_4/Y | rsm_oai22_ls3_x1 | 3.108 |
| s9_hs_1/A2 | rsm_aoi22_hs2_x1 | 3.109 |
| s9_hs_1/Y | rsm_aoi22_hs2_x1 | 3.525 |
| s10_ls_8/P0 | rsm_pg2_ls2_x1 | 3.525 |
| s10_ls_8/PN | rsm_pg2_ls2_x1 | 3.683 |
| s11_hs_6/B | rsm_nand2_hs3c_x1 | 3.683 |
| s11_hs_6/Y | rsm_nand2_hs3c_x1 | 4.187 |
| s12_ls_5/A | rsm_nor6_ls3_x1 | 4.191 |
| s12_ls_5/Y | rsm_nor6_ls3_x1 | 4.813 |
| s13_hs_7/G3N | rsm_pg4_hs2_x1 | 4.814 |
| s13_hs_7/G | rsm_pg4_hs2_x1 | 5.187 |

Worst path through a clock pin CLK (`report_checks -through [get_pins */CLK]`): from `clk` through `s10_ls_2/CLK` (rsm_nand2_ls3c_x1) to `dout[11]`, arrival 1.879 ns, slack 2.121 ns.
Worst path through a clock pin CLKN (`report_checks -through [get_pins */CLKN]`): from `clk` through `s11_hs_6/CLKN` (rsm_nand2_hs3c_x1) to `dout[11]`, arrival 2.322 ns, slack 1.678 ns.

## Worst path, slow (`lib/rsm_slow_1p08V_125C.lib` + the kit's slow Liberty, the flow's SPEF)

From `din[9]` to `dout[11]`: arrival 8.481 ns, required 4.0 ns, slack -4.481 ns.

| pin | cell | arrival (ns) |
|---|---|---|
| s0_bal_4/B | rsm_nand3_s1_x1 | 0.063 |
| s0_bal_4/Y | rsm_nand3_s1_x1 | 0.362 |
| s1_bal_4/B1 | rsm_aoi22_s1_x1 | 0.363 |
| s1_bal_4/Y | rsm_aoi22_s1_x1 | 0.576 |
| s2_ls_2/A | rsm_nand2_ls3_x1 | 0.576 |
| s2_ls_2/Y | rsm_nand2_ls3_x1 | 0.939 |
| s3_hs_6/A | rsm_nor2_hs3_x1 | 0.939 |
| s3_hs_6/Y | rsm_nor2_hs3_x1 | 1.386 |
| s4_ls_4/B | rsm_nand4_ls3_x1 | 1.388 |
| s4_ls_4/Y | rsm_nand4_ls3_x1 | 2.218 |
| s5_hs_1/B | rsm_nand3_hs3_x1 | 2.219 |
| s5_hs_1/Y | rsm_nand3_hs3_x1 | 2.974 |
| s6_ls_6/A2 | rsm_oai21_ls3_x1 | 2.975 |
| s6_ls_6/Y | rsm_oai21_ls3_x1 | 3.67 |
| s7_hs_8/B1 | rsm_oai21_hs3_x1 | 3.671 |
| s7_hs_8/Y | rsm_oai21_hs3_x1 | 4.165 |
| s8_ls_4/A2 | rsm_oai22_ls3_x1 | 4.166 |
| s8_ls_4/Y | rsm_oai22_ls3_x1 | 5.054 |
| s9_hs_1/A2 | rsm_aoi22_hs2_x1 | 5.055 |
| s9_hs_1/Y | rsm_aoi22_hs2_x1 | 5.73 |
| s10_ls_8/P0 | rsm_pg2_ls2_x1 | 5.731 |
| s10_ls_8/PN | rsm_pg2_ls2_x1 | 5.995 |
| s11_hs_6/B | rsm_nand2_hs3c_x1 | 5.995 |
| s11_hs_6/Y | rsm_nand2_hs3c_x1 | 6.838 |
| s12_ls_5/A | rsm_nor6_ls3_x1 | 6.842 |
| s12_ls_5/Y | rsm_nor6_ls3_x1 | 7.838 |
| s13_hs_7/G3N | rsm_pg4_hs2_x1 | 7.839 |
| s13_hs_7/G | rsm_pg4_hs2_x1 | 8.48 |

Worst path through a clock pin CLK (`report_checks -through [get_pins */CLK]`): from `clk` through `s10_ls_2/CLK` (rsm_nand2_ls3c_x1) to `dout[11]`, arrival 3.062 ns, slack 0.938 ns.
Worst path through a clock pin CLKN (`report_checks -through [get_pins */CLKN]`): from `clk` through `s11_hs_6/CLKN` (rsm_nand2_hs3c_x1) to `dout[11]`, arrival 3.708 ns, slack 0.292 ns.

## Wall time per step

On 6 cores (CPU affinity of the run); the machine was shared: 1-minute load average 1.1 at the start, 3.9 at the end.

| step | s |
|---|---|
| cells | 3.0 |
| check | 0.2 |
| verilog | 0.0 |
| synth | 5.2 |
| floorplan | 8.8 |
| place | 11.1 |
| cts | 6.9 |
| route | 552.9 |
| finish | 13.7 |
| rows | 0.2 |
| sta | 1.0 |
| lvs | 16.2 |
| drc | 93.0 |
| total | 695.0 |
