# The all-cells block (issue 5)

Written by `make block` (`python -m reskew.flows.block --report reports/block.md`) from its own run; every number below comes from that run.

## Design

- Netlist: `allcells` generated from `cells.toml` + `cells_pg4.toml` by `reskew.flows.block.netlist`: 122 cells (8 of them two rows high, site `rsm_DoubleSite`), each instantiated once, in 14 stages (bal → bal → ls → hs → ls → hs → ls → hs → ls → hs → ls → hs → ls → hs); 16 data inputs, 14 outputs, clock port `clk` (clocked LS cells' CLK; the HS cells' CLKN through the kit's `sg13g2_inv_1`).
- Flow: OpenROAD-flow-scripts, platform ihp-sg13g2, `flows/allcells/config.mk` (die area 96.48 × 98.28 µm, core area 60.00 × 60.48 µm, place density 0.60), our LEF, merged GDS, typ and slow Liberty; kit fill/decap; NUM_CORES = 2, OR_SEED = 42.

- Instances of our cells after routing: 122 (122 distinct of 122 in the set)
- Kit cells (besides fill/decap): sg13g2_buf_1 × 1, sg13g2_buf_2 × 2, sg13g2_inv_1 × 1
- Fill/decap (kit): sg13g2_decap_4 × 34, sg13g2_decap_8 × 73, sg13g2_fill_1 × 34, sg13g2_fill_2 × 31
- Area of our cells: 2249.9 µm²; design area (OpenROAD `report_design_area`, without fill): 2281.0 µm², utilisation 63.0 % of the core

## Sign-off

- Detailed router: 0 violations (`5_route_drc.rpt`)
- Power-grid via stacks taken out before detailed routing because they met a cell's Metal2 or Metal3 (`flows/allcells/pdn_clear.tcl`; pdngen does not look at standard cells, a two-row cell's output crosses its middle VDD rail on Metal2, and a pg4 x2 links inputs on Metal3): 1 (VDD grid stack at 69640,37800 (dbu): its metal meets s12_ls_3 (n_s12_ls_3_Y, Metal2))
- Two-row instances on a VSS-below row (bottom on an R0 `CoreSite` row, read from `6_final.odb`): 8 of 8
- Kit DRC (`run_drc.py --no_density --topcell=allcells` on `6_final.gds`): 0 errors
- Kit LVS (`run_lvs.py --run_mode=deep` against `write_cdl -include_fillers` + our CDL + the kit's `libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl`): PASS

## Worst path, typ (`lib/rsm_typ_1p20V_25C.lib` + the kit's typ Liberty, the flow's SPEF)

From `din[4]` to `dout[10]`: arrival 5.318 ns, required 4.0 ns, slack -1.318 ns.

| pin | cell | arrival (ns) |
|---|---|---|
| s0_bal_2/A | rsm_nor2_s1_x1 | 0.041 |
| s0_bal_2/Y | rsm_nor2_s1_x1 | 0.255 |
| s1_bal_3/B1 | rsm_oai21_s1_x1 | 0.256 |
| s1_bal_3/Y | rsm_oai21_s1_x1 | 0.377 |
| s2_ls_6/A | rsm_nor2_ls3_x1 | 0.378 |
| s2_ls_6/Y | rsm_nor2_ls3_x1 | 0.639 |
| s3_hs_3/A | rsm_nand2_hs3_x2 | 0.639 |
| s3_hs_3/Y | rsm_nand2_hs3_x2 | 0.925 |
| s4_ls_1/A | rsm_nand3_ls3_x1 | 0.926 |
| s4_ls_1/Y | rsm_nand3_ls3_x1 | 1.493 |
| s5_hs_5/C | rsm_nand4_hs3_x1 | 1.494 |
| s5_hs_5/Y | rsm_nand4_hs3_x1 | 1.904 |
| s6_ls_4/B1 | rsm_aoi21_ls3_x1 | 1.905 |
| s6_ls_4/Y | rsm_aoi21_ls3_x1 | 2.292 |
| s7_hs_4/A2 | rsm_aoi21_hs3_x1 | 2.293 |
| s7_hs_4/Y | rsm_aoi21_hs3_x1 | 2.732 |
| s8_ls_7/A2 | rsm_oai22_ls3_x1 | 2.732 |
| s8_ls_7/Y | rsm_oai22_ls3_x1 | 3.187 |
| s9_hs_4/B1 | rsm_aoi22_hs3_x1 | 3.187 |
| s9_hs_4/Y | rsm_aoi22_hs3_x1 | 3.463 |
| s10_ls_2/A | rsm_nand2_ls3c_x1 | 3.464 |
| s10_ls_2/Y | rsm_nand2_ls3c_x1 | 3.749 |
| s11_hs_0/B1 | rsm_oai22_hs3_x1 | 3.75 |
| s11_hs_0/Y | rsm_oai22_hs3_x1 | 4.387 |
| s12_ls_6/C | rsm_nor6_ls3_x2 | 4.389 |
| s12_ls_6/Y | rsm_nor6_ls3_x2 | 4.935 |
| s13_hs_6/P2N | rsm_pg4_hs2_x1 | 4.937 |
| s13_hs_6/G | rsm_pg4_hs2_x1 | 5.318 |

## Worst path, slow (`lib/rsm_slow_1p08V_125C.lib` + the kit's slow Liberty, the flow's SPEF)

From `din[4]` to `dout[10]`: arrival 8.742 ns, required 4.0 ns, slack -4.742 ns.

| pin | cell | arrival (ns) |
|---|---|---|
| s0_bal_2/A | rsm_nor2_s1_x1 | 0.065 |
| s0_bal_2/Y | rsm_nor2_s1_x1 | 0.395 |
| s1_bal_3/B1 | rsm_oai21_s1_x1 | 0.396 |
| s1_bal_3/Y | rsm_oai21_s1_x1 | 0.591 |
| s2_ls_6/A | rsm_nor2_ls3_x1 | 0.591 |
| s2_ls_6/Y | rsm_nor2_ls3_x1 | 1.002 |
| s3_hs_3/A | rsm_nand2_hs3_x2 | 1.003 |
| s3_hs_3/Y | rsm_nand2_hs3_x2 | 1.468 |
| s4_ls_1/A | rsm_nand3_ls3_x1 | 1.469 |
| s4_ls_1/Y | rsm_nand3_ls3_x1 | 2.41 |
| s5_hs_5/C | rsm_nand4_hs3_x1 | 2.411 |
| s5_hs_5/Y | rsm_nand4_hs3_x1 | 3.097 |
| s6_ls_4/B1 | rsm_aoi21_ls3_x1 | 3.098 |
| s6_ls_4/Y | rsm_aoi21_ls3_x1 | 3.715 |
| s7_hs_4/A2 | rsm_aoi21_hs3_x1 | 3.716 |
| s7_hs_4/Y | rsm_aoi21_hs3_x1 | 4.443 |
| s8_ls_7/A2 | rsm_oai22_ls3_x1 | 4.443 |
| s8_ls_7/Y | rsm_oai22_ls3_x1 | 5.171 |
| s9_hs_4/B1 | rsm_aoi22_hs3_x1 | 5.172 |
| s9_hs_4/Y | rsm_aoi22_hs3_x1 | 5.647 |
| s10_ls_2/A | rsm_nand2_ls3c_x1 | 5.647 |
| s10_ls_2/Y | rsm_nand2_ls3c_x1 | 6.135 |
| s11_hs_0/B1 | rsm_oai22_hs3_x1 | 6.136 |
| s11_hs_0/Y | rsm_oai22_hs3_x1 | 7.208 |
| s12_ls_6/C | rsm_nor6_ls3_x2 | 7.211 |
| s12_ls_6/Y | rsm_nor6_ls3_x2 | 8.098 |
| s13_hs_6/P2N | rsm_pg4_hs2_x1 | 8.1 |
| s13_hs_6/G | rsm_pg4_hs2_x1 | 8.742 |

## Wall time per step

On 2 cores (CPU affinity of the run); the machine was shared: 1-minute load average 0.4 at the start, 5.4 at the end.

| step | s |
|---|---|
| cells | 6.5 |
| check | 0.2 |
| verilog | 0.0 |
| synth | 6.4 |
| floorplan | 9.5 |
| place | 11.6 |
| cts | 7.8 |
| route | 310.3 |
| finish | 17.4 |
| rows | 0.3 |
| sta | 1.1 |
| lvs | 20.8 |
| drc | 108.3 |
| total | 478.2 |
