# The all-cells block (issue 5)

Written by `make block` (`python -m reskew.flows.block --report reports/block.md`) from its own run; every number below comes from that run.

## Design

- Netlist: `allcells` generated from `cells.toml` by `reskew.flows.block.netlist`: 122 cells (8 of them two rows high, site `rsm_DoubleSite`), each instantiated once, in 14 stages (bal → bal → ls → hs → ls → hs → ls → hs → ls → hs → ls → hs → ls → hs); 16 data inputs, 14 outputs, clock port `clk` (clocked LS cells' CLK; the HS cells' CLKN through the kit's `sg13g2_inv_1`).
- Flow: OpenROAD-flow-scripts, platform ihp-sg13g2, `flows/allcells/config.mk` (die area 96.48 × 98.28 µm, core area 60.00 × 60.48 µm, place density 0.60), our LEF, merged GDS, typ and slow Liberty; kit fill/decap; NUM_CORES = 8.

- Instances of our cells after routing: 122 (122 distinct of 122 in the set)
- Kit cells (besides fill/decap): sg13g2_buf_1 × 1, sg13g2_buf_2 × 2, sg13g2_inv_1 × 1
- Fill/decap (kit): sg13g2_decap_4 × 21, sg13g2_decap_8 × 66, sg13g2_fill_1 × 37, sg13g2_fill_2 × 41
- Area of our cells: 2391.4 µm²; design area (OpenROAD `report_design_area`, without fill): 2422.0 µm², utilisation 67.0 % of the core

## Sign-off

- Detailed router: 0 violations (`5_route_drc.rpt`)
- Two-row instances on a VSS-below row (bottom on an R0 `CoreSite` row, read from `6_final.odb`): 8 of 8
- Kit DRC (`run_drc.py --no_density --topcell=allcells` on `6_final.gds`): 0 errors
- Kit LVS (`run_lvs.py --run_mode=deep` against `write_cdl -include_fillers` + our CDL + the kit's `libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl`): PASS

## Worst path, typ (`lib/rsm_typ_1p20V_25C.lib` + the kit's typ Liberty, the flow's SPEF)

From `din[4]` to `dout[10]`: arrival 4.81 ns, required 4.0 ns, slack -0.81 ns.

| pin | cell | arrival (ns) |
|---|---|---|
| s0_bal_2/A | rsm_nor2_s1_x1 | 0.043 |
| s0_bal_2/Y | rsm_nor2_s1_x1 | 0.265 |
| s1_bal_8/B1 | rsm_oai22_s1_x2 | 0.267 |
| s1_bal_8/Y | rsm_oai22_s1_x2 | 0.396 |
| s2_ls_4/A | rsm_nor2_ls2_x1 | 0.397 |
| s2_ls_4/Y | rsm_nor2_ls2_x1 | 0.542 |
| s3_hs_2/A | rsm_nand2_hs3_x1 | 0.542 |
| s3_hs_2/Y | rsm_nand2_hs3_x1 | 0.925 |
| s4_ls_3/C | rsm_nand4_ls2_x1 | 0.926 |
| s4_ls_3/Y | rsm_nand4_ls2_x1 | 1.289 |
| s5_hs_3/D | rsm_nand4_hs2_x1 | 1.291 |
| s5_hs_3/Y | rsm_nand4_hs2_x1 | 1.522 |
| s6_ls_4/A1 | rsm_aoi21_ls3_x1 | 1.523 |
| s6_ls_4/Y | rsm_aoi21_ls3_x1 | 2.006 |
| s7_hs_4/A2 | rsm_aoi21_hs3_x1 | 2.007 |
| s7_hs_4/Y | rsm_aoi21_hs3_x1 | 2.418 |
| s8_ls_3/A2 | rsm_aoi22_ls3_x1 | 2.419 |
| s8_ls_3/Y | rsm_aoi22_ls3_x1 | 2.859 |
| s9_hs_1/A1 | rsm_oai21_hs3_x2 | 2.86 |
| s9_hs_1/Y | rsm_oai21_hs3_x2 | 3.149 |
| s10_ls_0/B | rsm_nand2_ls2c_x1 | 3.15 |
| s10_ls_0/Y | rsm_nand2_ls2c_x1 | 3.356 |
| s11_hs_0/A1 | rsm_oai22_hs3_x1 | 3.356 |
| s11_hs_0/Y | rsm_oai22_hs3_x1 | 3.948 |
| s12_ls_6/C | rsm_nor6_ls3_x2 | 3.953 |
| s12_ls_6/Y | rsm_nor6_ls3_x2 | 4.463 |
| s13_hs_6/P2N | rsm_pg4_hs2_x1 | 4.464 |
| s13_hs_6/G | rsm_pg4_hs2_x1 | 4.81 |

## Worst path, slow (`lib/rsm_slow_1p08V_125C.lib` + the kit's slow Liberty, the flow's SPEF)

From `din[4]` to `dout[10]`: arrival 7.816 ns, required 4.0 ns, slack -3.816 ns.

| pin | cell | arrival (ns) |
|---|---|---|
| s0_bal_2/A | rsm_nor2_s1_x1 | 0.068 |
| s0_bal_2/Y | rsm_nor2_s1_x1 | 0.411 |
| s1_bal_8/B1 | rsm_oai22_s1_x2 | 0.413 |
| s1_bal_8/Y | rsm_oai22_s1_x2 | 0.621 |
| s2_ls_4/A | rsm_nor2_ls2_x1 | 0.621 |
| s2_ls_4/Y | rsm_nor2_ls2_x1 | 0.85 |
| s3_hs_2/A | rsm_nand2_hs3_x1 | 0.85 |
| s3_hs_2/Y | rsm_nand2_hs3_x1 | 1.483 |
| s4_ls_3/C | rsm_nand4_ls2_x1 | 1.484 |
| s4_ls_3/Y | rsm_nand4_ls2_x1 | 2.082 |
| s5_hs_3/D | rsm_nand4_hs2_x1 | 2.083 |
| s5_hs_3/Y | rsm_nand4_hs2_x1 | 2.454 |
| s6_ls_4/A1 | rsm_aoi21_ls3_x1 | 2.454 |
| s6_ls_4/Y | rsm_aoi21_ls3_x1 | 3.213 |
| s7_hs_4/A2 | rsm_aoi21_hs3_x1 | 3.214 |
| s7_hs_4/Y | rsm_aoi21_hs3_x1 | 3.889 |
| s8_ls_3/A2 | rsm_aoi22_ls3_x1 | 3.889 |
| s8_ls_3/Y | rsm_aoi22_ls3_x1 | 4.588 |
| s9_hs_1/A1 | rsm_oai21_hs3_x2 | 4.589 |
| s9_hs_1/Y | rsm_oai21_hs3_x2 | 5.077 |
| s10_ls_0/B | rsm_nand2_ls2c_x1 | 5.078 |
| s10_ls_0/Y | rsm_nand2_ls2c_x1 | 5.409 |
| s11_hs_0/A1 | rsm_oai22_hs3_x1 | 5.409 |
| s11_hs_0/Y | rsm_oai22_hs3_x1 | 6.396 |
| s12_ls_5/A | rsm_nor6_ls3_x1 | 6.401 |
| s12_ls_5/Y | rsm_nor6_ls3_x1 | 7.291 |
| s13_hs_6/G2N | rsm_pg4_hs2_x1 | 7.292 |
| s13_hs_6/G | rsm_pg4_hs2_x1 | 7.816 |

## Wall time per step

On 8 cores (CPU affinity of the run); the machine was shared: 1-minute load average 2.0 at the start, 1.3 at the end.

| step | s |
|---|---|
| cells | 1.3 |
| check | 0.1 |
| verilog | 0.0 |
| synth | 5.8 |
| floorplan | 10.5 |
| place | 13.2 |
| cts | 6.4 |
| route | 177.0 |
| finish | 17.1 |
| rows | 0.2 |
| sta | 0.7 |
| lvs | 19.2 |
| drc | 110.8 |
| total | 342.3 |
