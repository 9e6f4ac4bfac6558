# The all-cells block (issue 5)

Written by `make block` (`python -m reskew.flows.block --report reports/block.md`) from its own run; every number below comes from that run.

## Design

- Netlist: `allcells` generated from `cells.toml` by `reskew.flows.block.netlist`: 114 single-height cells, each instantiated once, in 12 stages (bal → bal → ls → hs → ls → hs → ls → hs → ls → hs → ls → hs); 16 data inputs, 13 outputs, clock port `clk` (clocked LS cells' CLK; the HS cells' CLKN through the kit's `sg13g2_inv_1`).
- Flow: OpenROAD-flow-scripts, platform ihp-sg13g2, `flows/allcells/config.mk` (die area 96.48 × 98.28 µm, core area 60.00 × 60.48 µm, place density 0.60), our LEF, merged GDS, typ and slow Liberty; kit fill/decap; NUM_CORES = 2.

- Instances of our cells after routing: 114 (114 distinct of 114 in the set)
- Kit cells (besides fill/decap): sg13g2_buf_2 × 2, sg13g2_inv_1 × 1
- Fill/decap (kit): sg13g2_decap_4 × 30, sg13g2_decap_8 × 93, sg13g2_fill_1 × 46, sg13g2_fill_2 × 38
- Area of our cells: 1985.0 µm²; design area (OpenROAD `report_design_area`, without fill): 2009.0 µm², utilisation 55.0 % of the core

## Sign-off

- Detailed router: 0 violations (`5_route_drc.rpt`)
- Kit DRC (`run_drc.py --no_density --topcell=allcells` on `6_final.gds`): 0 errors
- Kit LVS (`run_lvs.py --run_mode=deep` against `write_cdl -include_fillers` + our CDL + the kit's `libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl`): PASS

## Worst path, typ (`lib/rsm_typ_1p20V_25C.lib` + the kit's typ Liberty, the flow's SPEF)

From `din[8]` to `dout[11]`: arrival 3.959 ns, required 4.0 ns, slack 0.041 ns.

| pin | cell | arrival (ns) |
|---|---|---|
| s0_bal_4/A | rsm_nand3_s1_x1 | 0.032 |
| s0_bal_4/Y | rsm_nand3_s1_x1 | 0.225 |
| s1_bal_1/A2 | rsm_aoi21_s1_x1 | 0.226 |
| s1_bal_1/Y | rsm_aoi21_s1_x1 | 0.4 |
| s2_ls_0/B | rsm_nand2_ls2_x1 | 0.402 |
| s2_ls_0/Y | rsm_nand2_ls2_x1 | 0.653 |
| s3_hs_0/A | rsm_nand2_hs2_x1 | 0.654 |
| s3_hs_0/Y | rsm_nand2_hs2_x1 | 1.009 |
| s4_ls_0/A | rsm_nand3_ls3_x1 | 1.01 |
| s4_ls_0/Y | rsm_nand3_ls3_x1 | 1.315 |
| s5_hs_0/A | rsm_nand3_hs3_x1 | 1.316 |
| s5_hs_0/Y | rsm_nand3_hs3_x1 | 1.677 |
| s6_ls_0/A1 | rsm_aoi21_ls2_x1 | 1.678 |
| s6_ls_0/Y | rsm_aoi21_ls2_x1 | 2.082 |
| s7_hs_6/B1 | rsm_oai21_hs3_x1 | 2.083 |
| s7_hs_6/Y | rsm_oai21_hs3_x1 | 2.429 |
| s8_ls_4/A1 | rsm_oai22_ls3_x1 | 2.429 |
| s8_ls_4/Y | rsm_oai22_ls3_x1 | 2.977 |
| s9_hs_1/A1 | rsm_aoi22_hs3_x2 | 2.979 |
| s9_hs_1/Y | rsm_aoi22_hs3_x2 | 3.369 |
| s10_ls_7/P1 | rsm_pg2_ls3_x1 | 3.37 |
| s10_ls_7/GN | rsm_pg2_ls3_x1 | 3.738 |
| s11_hs_8/G1N | rsm_pg2_hs3_x2 | 3.739 |
| s11_hs_8/G | rsm_pg2_hs3_x2 | 3.958 |

## Worst path, slow (`lib/rsm_slow_1p08V_125C.lib` + the kit's slow Liberty, the flow's SPEF)

From `din[8]` to `dout[11]`: arrival 6.409 ns, required 4.0 ns, slack -2.409 ns.

| pin | cell | arrival (ns) |
|---|---|---|
| s0_bal_4/A | rsm_nand3_s1_x1 | 0.051 |
| s0_bal_4/Y | rsm_nand3_s1_x1 | 0.354 |
| s1_bal_1/A2 | rsm_aoi21_s1_x1 | 0.355 |
| s1_bal_1/Y | rsm_aoi21_s1_x1 | 0.634 |
| s2_ls_0/B | rsm_nand2_ls2_x1 | 0.635 |
| s2_ls_0/Y | rsm_nand2_ls2_x1 | 1.033 |
| s3_hs_0/A | rsm_nand2_hs2_x1 | 1.034 |
| s3_hs_0/Y | rsm_nand2_hs2_x1 | 1.614 |
| s4_ls_0/A | rsm_nand3_ls3_x1 | 1.616 |
| s4_ls_0/Y | rsm_nand3_ls3_x1 | 2.11 |
| s5_hs_0/A | rsm_nand3_hs3_x1 | 2.111 |
| s5_hs_0/Y | rsm_nand3_hs3_x1 | 2.707 |
| s6_ls_0/A1 | rsm_aoi21_ls2_x1 | 2.709 |
| s6_ls_0/Y | rsm_aoi21_ls2_x1 | 3.353 |
| s7_hs_6/B1 | rsm_oai21_hs3_x1 | 3.355 |
| s7_hs_6/Y | rsm_oai21_hs3_x1 | 3.921 |
| s8_ls_4/A1 | rsm_oai22_ls3_x1 | 3.921 |
| s8_ls_4/Y | rsm_oai22_ls3_x1 | 4.792 |
| s9_hs_1/A1 | rsm_aoi22_hs3_x2 | 4.794 |
| s9_hs_1/Y | rsm_aoi22_hs3_x2 | 5.447 |
| s10_ls_7/P1 | rsm_pg2_ls3_x1 | 5.448 |
| s10_ls_7/GN | rsm_pg2_ls3_x1 | 6.032 |
| s11_hs_8/G1N | rsm_pg2_hs3_x2 | 6.033 |
| s11_hs_8/G | rsm_pg2_hs3_x2 | 6.409 |

## Stale Liberty

13 cell(s) have a Liberty area that is not their layout's: their timing above comes from a characterisation of an older drawing (rerun `reskew lib --views lib`):

| cell | Liberty area (µm²) | layout area (µm²) |
|---|---|---|
| rsm_nand2_s1_x2 | 12.701 | 14.5152 |
| rsm_nand2_ls2_x2 | 12.701 | 14.5152 |
| rsm_nand2_ls3_x2 | 12.701 | 14.5152 |
| rsm_nor2_s1_x2 | 12.701 | 14.5152 |
| rsm_nor2_hs2_x2 | 12.701 | 14.5152 |
| rsm_nor2_hs3_x2 | 12.701 | 14.5152 |
| rsm_nand3_hs2_x2 | 16.33 | 19.9584 |
| rsm_nand2_ls2c_x2 | 19.958 | 25.4016 |
| rsm_nand2_ls3c_x2 | 19.958 | 25.4016 |
| rsm_nand2_hs2c_x2 | 21.773 | 27.216 |
| rsm_nand2_hs3c_x2 | 21.773 | 27.216 |
| rsm_pg2_hs2_x1 | 14.515 | 16.3296 |
| rsm_pg2_hs3_x1 | 14.515 | 16.3296 |

## Wall time per step

On 2 cores (CPU affinity of the run); the machine was shared: 1-minute load average 10.8 at the start, 7.2 at the end.

| step | s |
|---|---|
| cells | 128.1 |
| check | 0.3 |
| verilog | 0.0 |
| synth | 14.2 |
| floorplan | 19.2 |
| place | 24.5 |
| cts | 14.6 |
| route | 279.7 |
| finish | 25.9 |
| sta | 2.1 |
| lvs | 43.1 |
| drc | 138.7 |
| total | 645.2 |
