# The all-cells block

Written by `make block` (`python -m reskew.flows.block --report reports/block.md`) from its own run; every number below comes from that run.

## Design

- Netlist: `allcells` generated from `cells.toml` + `cells_pg4.toml` by `reskew.flows.block.netlist`: 132 cells (8 of them two rows high, site `rsm_DoubleSite`), each instantiated once, in 14 stages (bal → bal → ls → hs → ls → hs → ls → hs → ls → hs → ls → hs → ls → hs); 16 data inputs, 15 outputs, clock port `clk` (clocked LS cells' CLK; the HS cells' CLKN through the kit's `sg13g2_inv_1`).
- Flow: OpenROAD-flow-scripts, platform ihp-sg13g2, `flows/allcells/config.mk` (die area 100.80 × 102.06 µm, core area 64.32 × 64.26 µm, place density 0.60), our LEF, merged GDS, typ and slow Liberty; kit fill/decap; NUM_CORES = 4, OR_SEED = 42.

- Instances of our cells after routing: 132 (132 distinct of 132 in the set)
- Kit cells (besides fill/decap): sg13g2_buf_1 × 1, sg13g2_buf_2 × 2, sg13g2_inv_1 × 1
- Fill/decap (kit): sg13g2_decap_4 × 31, sg13g2_decap_8 × 94, sg13g2_fill_1 × 40, sg13g2_fill_2 × 37
- Area of our cells: 2476.7 µm²; design area (OpenROAD `report_design_area`, without fill): 2508.0 µm², utilisation 61.0 % of the core

## Sign-off

- Detailed router: 0 violations (`5_route_drc.rpt`)
- Power-grid via stacks taken out before detailed routing because they met a cell's Metal2 or Metal3 (`flows/allcells/pdn_clear.tcl`; pdngen does not look at standard cells, a two-row cell's output crosses its middle VDD rail on Metal2, and a pg4 x2 links inputs on Metal3): 2 (VDD grid stack at 69640,45360 (dbu): its metal meets s12_ls_8 (n_s12_ls_8_PN, Metal2); VDD grid stack at 69640,37800 (dbu): its metal meets s12_ls_5 (n_s12_ls_5_Y, Metal2))
- Two-row instances on a VSS-below row (bottom on an R0 `CoreSite` row, read from `6_final.odb`): 8 of 8
- Kit DRC (`run_drc.py --no_density --topcell=allcells` on `6_final.gds`): 0 errors
- Kit LVS (`run_lvs.py --run_mode=deep` against `write_cdl -include_fillers` + our CDL + the kit's `libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl`): PASS

## Worst path, typ (`lib/rsm_typ_1p20V_25C.lib` + the kit's typ Liberty, the flow's SPEF)

From `din[9]` to `dout[11]`: arrival 5.095 ns, required 4.0 ns, slack -1.095 ns.

| pin | cell | arrival (ns) |
|---|---|---|
| s0_bal_4/B | rsm_nand3_s1_x1 | 0.039 |
| s0_bal_4/Y | rsm_nand3_s1_x1 | 0.234 |
| s1_bal_4/B1 | rsm_aoi22_s1_x1 | 0.236 |
| s1_bal_4/Y | rsm_aoi22_s1_x1 | 0.364 |
| s2_ls_2/A | rsm_nand2_ls3_x1 | 0.365 |
| s2_ls_2/Y | rsm_nand2_ls3_x1 | 0.576 |
| s3_hs_6/A | rsm_nor2_hs3_x1 | 0.576 |
| s3_hs_6/Y | rsm_nor2_hs3_x1 | 0.84 |
| s4_ls_4/B | rsm_nand4_ls3_x1 | 0.841 |
| s4_ls_4/Y | rsm_nand4_ls3_x1 | 1.335 |
| s5_hs_1/B | rsm_nand3_hs3_x1 | 1.336 |
| s5_hs_1/Y | rsm_nand3_hs3_x1 | 1.78 |
| s6_ls_6/A2 | rsm_oai21_ls3_x1 | 1.781 |
| s6_ls_6/Y | rsm_oai21_ls3_x1 | 2.215 |
| s7_hs_8/B1 | rsm_oai21_hs3_x1 | 2.215 |
| s7_hs_8/Y | rsm_oai21_hs3_x1 | 2.526 |
| s8_ls_4/A2 | rsm_oai22_ls3_x1 | 2.527 |
| s8_ls_4/Y | rsm_oai22_ls3_x1 | 3.097 |
| s9_hs_1/A2 | rsm_aoi22_hs2_x1 | 3.098 |
| s9_hs_1/Y | rsm_aoi22_hs2_x1 | 3.482 |
| s10_ls_8/P0 | rsm_pg2_ls2_x1 | 3.482 |
| s10_ls_8/PN | rsm_pg2_ls2_x1 | 3.642 |
| s11_hs_6/B | rsm_nand2_hs3c_x1 | 3.642 |
| s11_hs_6/Y | rsm_nand2_hs3c_x1 | 4.143 |
| s12_ls_5/A | rsm_nor6_ls3_x1 | 4.145 |
| s12_ls_5/Y | rsm_nor6_ls3_x1 | 4.721 |
| s13_hs_7/G3N | rsm_pg4_hs2_x1 | 4.721 |
| s13_hs_7/G | rsm_pg4_hs2_x1 | 5.095 |

Worst path through a clock pin CLK (`report_checks -through [get_pins */CLK]`): from `clk` through `s10_ls_2/CLK` (rsm_nand2_ls3c_x1) to `dout[11]`, arrival 1.834 ns, slack 2.166 ns.
Worst path through a clock pin CLKN (`report_checks -through [get_pins */CLKN]`): from `clk` through `s11_hs_4/CLKN` (rsm_nand2_hs2c_x1) to `dout[11]`, arrival 2.293 ns, slack 1.707 ns.

## Worst path, slow (`lib/rsm_slow_1p08V_125C.lib` + the kit's slow Liberty, the flow's SPEF)

From `din[9]` to `dout[11]`: arrival 8.364 ns, required 4.0 ns, slack -4.364 ns.

| pin | cell | arrival (ns) |
|---|---|---|
| s0_bal_4/B | rsm_nand3_s1_x1 | 0.062 |
| s0_bal_4/Y | rsm_nand3_s1_x1 | 0.362 |
| s1_bal_4/B1 | rsm_aoi22_s1_x1 | 0.364 |
| s1_bal_4/Y | rsm_aoi22_s1_x1 | 0.574 |
| s2_ls_2/A | rsm_nand2_ls3_x1 | 0.575 |
| s2_ls_2/Y | rsm_nand2_ls3_x1 | 0.923 |
| s3_hs_6/A | rsm_nor2_hs3_x1 | 0.923 |
| s3_hs_6/Y | rsm_nor2_hs3_x1 | 1.362 |
| s4_ls_4/B | rsm_nand4_ls3_x1 | 1.363 |
| s4_ls_4/Y | rsm_nand4_ls3_x1 | 2.181 |
| s5_hs_1/B | rsm_nand3_hs3_x1 | 2.181 |
| s5_hs_1/Y | rsm_nand3_hs3_x1 | 2.923 |
| s6_ls_6/A2 | rsm_oai21_ls3_x1 | 2.924 |
| s6_ls_6/Y | rsm_oai21_ls3_x1 | 3.619 |
| s7_hs_8/B1 | rsm_oai21_hs3_x1 | 3.619 |
| s7_hs_8/Y | rsm_oai21_hs3_x1 | 4.139 |
| s8_ls_4/A2 | rsm_oai22_ls3_x1 | 4.139 |
| s8_ls_4/Y | rsm_oai22_ls3_x1 | 5.036 |
| s9_hs_1/A2 | rsm_aoi22_hs2_x1 | 5.037 |
| s9_hs_1/Y | rsm_aoi22_hs2_x1 | 5.661 |
| s10_ls_0/B | rsm_nand2_ls2c_x1 | 5.661 |
| s10_ls_0/Y | rsm_nand2_ls2c_x1 | 6.022 |
| s11_hs_0/A | rsm_inv_hs2_x1 | 6.022 |
| s11_hs_0/Y | rsm_inv_hs2_x1 | 6.757 |
| s12_ls_8/P3 | rsm_pg4_ls3_x1 | 6.76 |
| s12_ls_8/GN | rsm_pg4_ls3_x1 | 7.757 |
| s13_hs_7/G1N | rsm_pg4_hs2_x1 | 7.757 |
| s13_hs_7/G | rsm_pg4_hs2_x1 | 8.364 |

Worst path through a clock pin CLK (`report_checks -through [get_pins */CLK]`): from `clk` through `s10_ls_2/CLK` (rsm_nand2_ls3c_x1) to `dout[11]`, arrival 2.994 ns, slack 1.006 ns.
Worst path through a clock pin CLKN (`report_checks -through [get_pins */CLKN]`): from `clk` through `s11_hs_4/CLKN` (rsm_nand2_hs2c_x1) to `dout[11]`, arrival 3.656 ns, slack 0.344 ns.

## Wall time per step

On 4 cores (CPU affinity of the run); the machine was shared: 1-minute load average 3.6 at the start, 2.2 at the end.

| step | s |
|---|---|
| cells | 3.1 |
| check | 0.3 |
| verilog | 0.0 |
| synth | 6.4 |
| floorplan | 12.0 |
| place | 16.7 |
| cts | 8.1 |
| route | 200.8 |
| finish | 15.7 |
| rows | 0.2 |
| sta | 0.9 |
| lvs | 18.1 |
| drc | 106.5 |
| total | 369.8 |
