# The all-cells block (issue 5)

Written by `make block` (`python -m reskew.flows.block --report reports/block.md`) from its own run; every number below comes from that run.

## Design

- Netlist: `allcells` generated from `cells.toml` by `reskew.flows.block.netlist`: 118 cells (4 of them two rows high, site `rsm_DoubleSite`), each instantiated once, in 14 stages (bal → bal → ls → hs → ls → hs → ls → hs → ls → hs → ls → hs → ls → hs); 16 data inputs, 12 outputs, clock port `clk` (clocked LS cells' CLK; the HS cells' CLKN through the kit's `sg13g2_inv_1`).
- Flow: OpenROAD-flow-scripts, platform ihp-sg13g2, `flows/allcells/config.mk` (die area 96.48 × 98.28 µm, core area 60.00 × 60.48 µm, place density 0.60), our LEF, merged GDS, typ and slow Liberty; kit fill/decap; NUM_CORES = 2.

- Instances of our cells after routing: 118 (118 distinct of 118 in the set)
- Kit cells (besides fill/decap): sg13g2_buf_2 × 2, sg13g2_inv_1 × 1
- Fill/decap (kit): sg13g2_decap_4 × 31, sg13g2_decap_8 × 80, sg13g2_fill_1 × 49, sg13g2_fill_2 × 32
- Area of our cells: 2159.1 µm²; design area (OpenROAD `report_design_area`, without fill): 2183.0 µm², utilisation 60.0 % of the core

## Sign-off

- Detailed router: 0 violations (`5_route_drc.rpt`)
- Power-grid via stacks taken out before detailed routing because they met a cell's Metal2 (`flows/allcells/pdn_clear.tcl`; pdngen does not look at standard cells, and a two-row cell's output crosses its middle VDD rail on Metal2): 1 (VDD grid stack at 69640,30240 (dbu): its Metal2 meets s12_ls_4 (n_s12_ls_4_Y))
- Two-row instances on a VSS-below row (bottom on an R0 `CoreSite` row, read from `6_final.odb`): 4 of 4
- Kit DRC (`run_drc.py --no_density --topcell=allcells` on `6_final.gds`): 0 errors
- Kit LVS (`run_lvs.py --run_mode=deep` against `write_cdl -include_fillers` + our CDL + the kit's `libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl`): PASS

## Worst path, typ (`lib/rsm_typ_1p20V_25C.lib` + the kit's typ Liberty, the flow's SPEF)

From `din[4]` to `dout[10]`: arrival 4.817 ns, required 4.0 ns, slack -0.817 ns.

| pin | cell | arrival (ns) |
|---|---|---|
| s0_bal_2/A | rsm_nor2_s1_x1 | 0.041 |
| s0_bal_2/Y | rsm_nor2_s1_x1 | 0.26 |
| s1_bal_0/C | rsm_nor3_s1_x2 | 0.261 |
| s1_bal_0/Y | rsm_nor3_s1_x2 | 0.391 |
| s2_ls_4/B | rsm_nor2_ls2_x1 | 0.392 |
| s2_ls_4/Y | rsm_nor2_ls2_x1 | 0.526 |
| s3_hs_2/A | rsm_nand2_hs3_x1 | 0.527 |
| s3_hs_2/Y | rsm_nand2_hs3_x1 | 0.865 |
| s4_ls_7/B | rsm_nor3_ls2_x1 | 0.866 |
| s4_ls_7/Y | rsm_nor3_ls2_x1 | 1.212 |
| s5_hs_2/B | rsm_nand3_hs3_x1 | 1.214 |
| s5_hs_2/Y | rsm_nand3_hs3_x1 | 1.6 |
| s6_ls_0/C | rsm_nor3_ls3_x1 | 1.602 |
| s6_ls_0/Y | rsm_nor3_ls3_x1 | 2.068 |
| s7_hs_6/A1 | rsm_aoi21_hs3_x1 | 2.069 |
| s7_hs_6/Y | rsm_aoi21_hs3_x1 | 2.472 |
| s8_ls_7/B2 | rsm_oai22_ls3_x1 | 2.473 |
| s8_ls_7/Y | rsm_oai22_ls3_x1 | 2.944 |
| s9_hs_5/A1 | rsm_aoi22_hs2_x2 | 2.945 |
| s9_hs_5/Y | rsm_aoi22_hs2_x2 | 3.219 |
| s10_ls_6/B | rsm_nor2_ls3c_x1 | 3.219 |
| s10_ls_6/Y | rsm_nor2_ls3c_x1 | 3.668 |
| s11_hs_7/A | rsm_nand2_hs3c_x2 | 3.669 |
| s11_hs_7/Y | rsm_nand2_hs3c_x2 | 4.121 |
| s12_ls_6/D | rsm_nor6_ls3_x1 | 4.122 |
| s12_ls_6/Y | rsm_nor6_ls3_x1 | 4.574 |
| s13_hs_7/G0N | rsm_pg2_hs3_x2 | 4.575 |
| s13_hs_7/G | rsm_pg2_hs3_x2 | 4.817 |

## Worst path, slow (`lib/rsm_slow_1p08V_125C.lib` + the kit's slow Liberty, the flow's SPEF)

From `din[4]` to `dout[10]`: arrival 7.796 ns, required 4.0 ns, slack -3.796 ns.

| pin | cell | arrival (ns) |
|---|---|---|
| s0_bal_2/A | rsm_nor2_s1_x1 | 0.065 |
| s0_bal_2/Y | rsm_nor2_s1_x1 | 0.402 |
| s1_bal_0/C | rsm_nor3_s1_x2 | 0.403 |
| s1_bal_0/Y | rsm_nor3_s1_x2 | 0.619 |
| s2_ls_4/B | rsm_nor2_ls2_x1 | 0.62 |
| s2_ls_4/Y | rsm_nor2_ls2_x1 | 0.829 |
| s3_hs_2/A | rsm_nand2_hs3_x1 | 0.829 |
| s3_hs_2/Y | rsm_nand2_hs3_x1 | 1.39 |
| s4_ls_7/B | rsm_nor3_ls2_x1 | 1.391 |
| s4_ls_7/Y | rsm_nor3_ls2_x1 | 1.947 |
| s5_hs_2/B | rsm_nand3_hs3_x1 | 1.948 |
| s5_hs_2/Y | rsm_nand3_hs3_x1 | 2.583 |
| s6_ls_0/C | rsm_nor3_ls3_x1 | 2.584 |
| s6_ls_0/Y | rsm_nor3_ls3_x1 | 3.316 |
| s7_hs_6/A1 | rsm_aoi21_hs3_x1 | 3.317 |
| s7_hs_6/Y | rsm_aoi21_hs3_x1 | 3.99 |
| s8_ls_7/B2 | rsm_oai22_ls3_x1 | 3.991 |
| s8_ls_7/Y | rsm_oai22_ls3_x1 | 4.738 |
| s9_hs_5/A1 | rsm_aoi22_hs2_x2 | 4.739 |
| s9_hs_5/Y | rsm_aoi22_hs2_x2 | 5.201 |
| s10_ls_6/B | rsm_nor2_ls3c_x1 | 5.201 |
| s10_ls_6/Y | rsm_nor2_ls3c_x1 | 5.905 |
| s11_hs_7/A | rsm_nand2_hs3c_x2 | 5.906 |
| s11_hs_7/Y | rsm_nand2_hs3c_x2 | 6.66 |
| s12_ls_6/D | rsm_nor6_ls3_x1 | 6.662 |
| s12_ls_6/Y | rsm_nor6_ls3_x1 | 7.384 |
| s13_hs_7/G0N | rsm_pg2_hs3_x2 | 7.385 |
| s13_hs_7/G | rsm_pg2_hs3_x2 | 7.795 |

## Wall time per step

On 2 cores (CPU affinity of the run); the machine was shared: 1-minute load average 11.3 at the start, 13.8 at the end.

| step | s |
|---|---|
| cells | 4.5 |
| check | 0.1 |
| verilog | 0.0 |
| synth | 6.5 |
| floorplan | 10.0 |
| place | 12.1 |
| cts | 7.5 |
| route | 215.1 |
| finish | 15.2 |
| rows | 0.2 |
| sta | 0.8 |
| lvs | 20.2 |
| drc | 124.0 |
| total | 395.2 |
