# The all-cells block (issue 5)

Written by `make block` (`python -m reskew.flows.block --report reports/block.md`) from its own run; every number below comes from that run.

## Design

- Netlist: `allcells` generated from `cells.toml` by `reskew.flows.block.netlist`: 114 single-height cells, each instantiated once, in 12 stages (bal → bal → ls → hs → ls → hs → ls → hs → ls → hs → ls → hs); 16 data inputs, 13 outputs, clock port `clk` (clocked LS cells' CLK; the HS cells' CLKN through the kit's `sg13g2_inv_1`).
- Flow: OpenROAD-flow-scripts, platform ihp-sg13g2, `flows/allcells/config.mk` (die area 96.48 × 98.28 µm, core area 60.00 × 60.48 µm, place density 0.60), our LEF, merged GDS, typ and slow Liberty; kit fill/decap; NUM_CORES = 8.

- Instances of our cells after routing: 114 (114 distinct of 114 in the set)
- Kit cells (besides fill/decap): sg13g2_buf_2 × 2, sg13g2_inv_1 × 1
- Fill/decap (kit): sg13g2_decap_4 × 30, sg13g2_decap_8 × 93, sg13g2_fill_1 × 46, sg13g2_fill_2 × 38
- Area of our cells: 1985.0 µm²; design area (OpenROAD `report_design_area`, without fill): 2009.0 µm², utilisation 55.0 % of the core

## Sign-off

- Detailed router: 0 violations (`5_route_drc.rpt`)
- Kit DRC (`run_drc.py --no_density --topcell=allcells` on `6_final.gds`): 0 errors
- Kit LVS (`run_lvs.py --run_mode=deep` against `write_cdl -include_fillers` + our CDL + the kit's `libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl`): PASS

## Worst path, typ (`lib/rsm_typ_1p20V_25C.lib` + the kit's typ Liberty, the flow's SPEF)

From `din[8]` to `dout[11]`: arrival 3.911 ns, required 4.0 ns, slack 0.089 ns.

| pin | cell | arrival (ns) |
|---|---|---|
| s0_bal_4/A | rsm_nand3_s1_x1 | 0.032 |
| s0_bal_4/Y | rsm_nand3_s1_x1 | 0.225 |
| s1_bal_1/A2 | rsm_aoi21_s1_x1 | 0.226 |
| s1_bal_1/Y | rsm_aoi21_s1_x1 | 0.4 |
| s2_ls_0/B | rsm_nand2_ls2_x1 | 0.402 |
| s2_ls_0/Y | rsm_nand2_ls2_x1 | 0.642 |
| s3_hs_0/A | rsm_nand2_hs2_x1 | 0.642 |
| s3_hs_0/Y | rsm_nand2_hs2_x1 | 0.991 |
| s4_ls_0/A | rsm_nand3_ls3_x1 | 0.993 |
| s4_ls_0/Y | rsm_nand3_ls3_x1 | 1.298 |
| s5_hs_0/A | rsm_nand3_hs3_x1 | 1.299 |
| s5_hs_0/Y | rsm_nand3_hs3_x1 | 1.659 |
| s6_ls_0/A1 | rsm_aoi21_ls2_x1 | 1.66 |
| s6_ls_0/Y | rsm_aoi21_ls2_x1 | 2.064 |
| s7_hs_6/B1 | rsm_oai21_hs3_x1 | 2.066 |
| s7_hs_6/Y | rsm_oai21_hs3_x1 | 2.395 |
| s8_ls_4/A1 | rsm_oai22_ls3_x1 | 2.395 |
| s8_ls_4/Y | rsm_oai22_ls3_x1 | 2.938 |
| s9_hs_1/A1 | rsm_aoi22_hs3_x2 | 2.94 |
| s9_hs_1/Y | rsm_aoi22_hs3_x2 | 3.323 |
| s10_ls_7/P1 | rsm_pg2_ls3_x1 | 3.324 |
| s10_ls_7/GN | rsm_pg2_ls3_x1 | 3.691 |
| s11_hs_8/G1N | rsm_pg2_hs3_x2 | 3.692 |
| s11_hs_8/G | rsm_pg2_hs3_x2 | 3.911 |

## Worst path, slow (`lib/rsm_slow_1p08V_125C.lib` + the kit's slow Liberty, the flow's SPEF)

From `din[8]` to `dout[11]`: arrival 6.316 ns, required 4.0 ns, slack -2.316 ns.

| pin | cell | arrival (ns) |
|---|---|---|
| s0_bal_4/A | rsm_nand3_s1_x1 | 0.051 |
| s0_bal_4/Y | rsm_nand3_s1_x1 | 0.354 |
| s1_bal_1/A2 | rsm_aoi21_s1_x1 | 0.355 |
| s1_bal_1/Y | rsm_aoi21_s1_x1 | 0.633 |
| s2_ls_0/B | rsm_nand2_ls2_x1 | 0.635 |
| s2_ls_0/Y | rsm_nand2_ls2_x1 | 1.013 |
| s3_hs_0/A | rsm_nand2_hs2_x1 | 1.014 |
| s3_hs_0/Y | rsm_nand2_hs2_x1 | 1.583 |
| s4_ls_0/A | rsm_nand3_ls3_x1 | 1.584 |
| s4_ls_0/Y | rsm_nand3_ls3_x1 | 2.076 |
| s5_hs_0/A | rsm_nand3_hs3_x1 | 2.077 |
| s5_hs_0/Y | rsm_nand3_hs3_x1 | 2.672 |
| s6_ls_0/A1 | rsm_aoi21_ls2_x1 | 2.673 |
| s6_ls_0/Y | rsm_aoi21_ls2_x1 | 3.316 |
| s7_hs_6/B1 | rsm_oai21_hs3_x1 | 3.318 |
| s7_hs_6/Y | rsm_oai21_hs3_x1 | 3.855 |
| s8_ls_4/A1 | rsm_oai22_ls3_x1 | 3.855 |
| s8_ls_4/Y | rsm_oai22_ls3_x1 | 4.714 |
| s9_hs_1/A1 | rsm_aoi22_hs3_x2 | 4.716 |
| s9_hs_1/Y | rsm_aoi22_hs3_x2 | 5.358 |
| s10_ls_7/P1 | rsm_pg2_ls3_x1 | 5.359 |
| s10_ls_7/GN | rsm_pg2_ls3_x1 | 5.939 |
| s11_hs_8/G1N | rsm_pg2_hs3_x2 | 5.939 |
| s11_hs_8/G | rsm_pg2_hs3_x2 | 6.315 |

## Wall time per step

On 8 cores (CPU affinity of the run); the machine was shared: 1-minute load average 4.2 at the start, 2.0 at the end.

| step | s |
|---|---|
| cells | 10.1 |
| check | 0.1 |
| verilog | 0.0 |
| synth | 5.1 |
| floorplan | 8.9 |
| place | 12.0 |
| cts | 7.7 |
| route | 113.4 |
| finish | 14.7 |
| sta | 0.7 |
| lvs | 16.4 |
| drc | 123.8 |
| total | 295.8 |
