# The all-cells block (issue 5)

Written by `make block` (`python -m reskew.flows.block --report reports/block.md`) from its own run; every number below comes from that run.

## Design

- Netlist: `allcells` generated from `cells.toml` + `cells_pg4.toml` by `reskew.flows.block.netlist`: 122 cells (8 of them two rows high, site `rsm_DoubleSite`), each instantiated once, in 14 stages (bal → bal → ls → hs → ls → hs → ls → hs → ls → hs → ls → hs → ls → hs); 16 data inputs, 14 outputs, clock port `clk` (clocked LS cells' CLK; the HS cells' CLKN through the kit's `sg13g2_inv_1`).
- Flow: OpenROAD-flow-scripts, platform ihp-sg13g2, `flows/allcells/config.mk` (die area 96.48 × 98.28 µm, core area 60.00 × 60.48 µm, place density 0.60), our LEF, merged GDS, typ and slow Liberty; kit fill/decap; NUM_CORES = 2.

- Instances of our cells after routing: 122 (122 distinct of 122 in the set)
- Kit cells (besides fill/decap): sg13g2_buf_1 × 1, sg13g2_buf_2 × 2, sg13g2_inv_1 × 1
- Fill/decap (kit): sg13g2_decap_4 × 24, sg13g2_decap_8 × 64, sg13g2_fill_1 × 37, sg13g2_fill_2 × 42
- Area of our cells: 2391.4 µm²; design area (OpenROAD `report_design_area`, without fill): 2422.0 µm², utilisation 67.0 % of the core

## Sign-off

- Detailed router: 0 violations (`5_route_drc.rpt`)
- Power-grid via stacks taken out before detailed routing because they met a cell's Metal2 or Metal3 (`flows/allcells/pdn_clear.tcl`; pdngen does not look at standard cells, a two-row cell's output crosses its middle VDD rail on Metal2, and a pg4 x2 links inputs on Metal3): 1 (VDD grid stack at 69640,37800 (dbu): its metal meets s12_ls_3 (n_s12_ls_3_Y, Metal2))
- Two-row instances on a VSS-below row (bottom on an R0 `CoreSite` row, read from `6_final.odb`): 8 of 8
- Kit DRC (`run_drc.py --no_density --topcell=allcells` on `6_final.gds`): 0 errors
- Kit LVS (`run_lvs.py --run_mode=deep` against `write_cdl -include_fillers` + our CDL + the kit's `libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl`): PASS

## Worst path, typ (`lib/rsm_typ_1p20V_25C.lib` + the kit's typ Liberty, the flow's SPEF)

From `din[4]` to `dout[10]`: arrival 4.799 ns, required 4.0 ns, slack -0.799 ns.

| pin | cell | arrival (ns) |
|---|---|---|
| s0_bal_2/A | rsm_nor2_s1_x1 | 0.042 |
| s0_bal_2/Y | rsm_nor2_s1_x1 | 0.265 |
| s1_bal_8/B1 | rsm_oai22_s1_x2 | 0.267 |
| s1_bal_8/Y | rsm_oai22_s1_x2 | 0.397 |
| s2_ls_4/A | rsm_nor2_ls2_x1 | 0.398 |
| s2_ls_4/Y | rsm_nor2_ls2_x1 | 0.529 |
| s3_hs_2/A | rsm_nand2_hs3_x1 | 0.529 |
| s3_hs_2/Y | rsm_nand2_hs3_x1 | 0.897 |
| s4_ls_3/C | rsm_nand4_ls2_x1 | 0.898 |
| s4_ls_3/Y | rsm_nand4_ls2_x1 | 1.262 |
| s5_hs_3/D | rsm_nand4_hs2_x1 | 1.263 |
| s5_hs_3/Y | rsm_nand4_hs2_x1 | 1.481 |
| s6_ls_4/A1 | rsm_aoi21_ls3_x1 | 1.482 |
| s6_ls_4/Y | rsm_aoi21_ls3_x1 | 1.969 |
| s7_hs_4/A2 | rsm_aoi21_hs3_x1 | 1.969 |
| s7_hs_4/Y | rsm_aoi21_hs3_x1 | 2.381 |
| s8_ls_7/A2 | rsm_oai22_ls3_x1 | 2.381 |
| s8_ls_7/Y | rsm_oai22_ls3_x1 | 2.806 |
| s9_hs_2/A2 | rsm_aoi22_hs2_x1 | 2.806 |
| s9_hs_2/Y | rsm_aoi22_hs2_x1 | 3.143 |
| s10_ls_8/G0 | rsm_pg2_ls2_x1 | 3.144 |
| s10_ls_8/GN | rsm_pg2_ls2_x1 | 3.369 |
| s11_hs_2/A | rsm_nand2_hs2c_x1 | 3.37 |
| s11_hs_2/Y | rsm_nand2_hs2c_x1 | 3.931 |
| s12_ls_6/E | rsm_nor6_ls3_x2 | 3.937 |
| s12_ls_6/Y | rsm_nor6_ls3_x2 | 4.445 |
| s13_hs_6/P2N | rsm_pg4_hs2_x1 | 4.446 |
| s13_hs_6/G | rsm_pg4_hs2_x1 | 4.799 |

## Worst path, slow (`lib/rsm_slow_1p08V_125C.lib` + the kit's slow Liberty, the flow's SPEF)

From `din[4]` to `dout[10]`: arrival 7.782 ns, required 4.0 ns, slack -3.782 ns.

| pin | cell | arrival (ns) |
|---|---|---|
| s0_bal_2/A | rsm_nor2_s1_x1 | 0.066 |
| s0_bal_2/Y | rsm_nor2_s1_x1 | 0.41 |
| s1_bal_0/C | rsm_nor3_s1_x2 | 0.412 |
| s1_bal_0/Y | rsm_nor3_s1_x2 | 0.634 |
| s2_ls_4/B | rsm_nor2_ls2_x1 | 0.635 |
| s2_ls_4/Y | rsm_nor2_ls2_x1 | 0.833 |
| s3_hs_2/A | rsm_nand2_hs3_x1 | 0.833 |
| s3_hs_2/Y | rsm_nand2_hs3_x1 | 1.442 |
| s4_ls_3/C | rsm_nand4_ls2_x1 | 1.444 |
| s4_ls_3/Y | rsm_nand4_ls2_x1 | 2.046 |
| s5_hs_3/D | rsm_nand4_hs2_x1 | 2.047 |
| s5_hs_3/Y | rsm_nand4_hs2_x1 | 2.397 |
| s6_ls_4/A1 | rsm_aoi21_ls3_x1 | 2.398 |
| s6_ls_4/Y | rsm_aoi21_ls3_x1 | 3.162 |
| s7_hs_4/A2 | rsm_aoi21_hs3_x1 | 3.163 |
| s7_hs_4/Y | rsm_aoi21_hs3_x1 | 3.839 |
| s8_ls_7/A2 | rsm_oai22_ls3_x1 | 3.84 |
| s8_ls_7/Y | rsm_oai22_ls3_x1 | 4.516 |
| s9_hs_2/A2 | rsm_aoi22_hs2_x1 | 4.517 |
| s9_hs_2/Y | rsm_aoi22_hs2_x1 | 5.066 |
| s10_ls_1/A | rsm_nand2_ls2c_x2 | 5.067 |
| s10_ls_1/Y | rsm_nand2_ls2c_x2 | 5.416 |
| s11_hs_0/A2 | rsm_oai22_hs3_x1 | 5.417 |
| s11_hs_0/Y | rsm_oai22_hs3_x1 | 6.347 |
| s12_ls_6/C | rsm_nor6_ls3_x2 | 6.35 |
| s12_ls_6/Y | rsm_nor6_ls3_x2 | 7.196 |
| s13_hs_6/P2N | rsm_pg4_hs2_x1 | 7.197 |
| s13_hs_6/G | rsm_pg4_hs2_x1 | 7.782 |

## Wall time per step

On 2 cores (CPU affinity of the run); the machine was shared: 1-minute load average 11.7 at the start, 11.0 at the end.

| step | s |
|---|---|
| cells | 2.7 |
| check | 0.1 |
| verilog | 0.0 |
| synth | 4.2 |
| floorplan | 7.0 |
| place | 8.5 |
| cts | 5.2 |
| route | 184.0 |
| finish | 12.8 |
| rows | 0.2 |
| sta | 0.8 |
| lvs | 19.0 |
| drc | 107.8 |
| total | 332.4 |
