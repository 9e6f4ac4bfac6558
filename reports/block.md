# The all-cells block (issue 5)

Written by `make block` (`python -m reskew.flows.block --report reports/block.md`) from its own run; every number below comes from that run.

## Design

- Netlist: `allcells` generated from `cells.toml` + `cells_pg4.toml` by `reskew.flows.block.netlist`: 122 cells (8 of them two rows high, site `rsm_DoubleSite`), each instantiated once, in 14 stages (bal → bal → ls → hs → ls → hs → ls → hs → ls → hs → ls → hs → ls → hs); 16 data inputs, 14 outputs, clock port `clk` (clocked LS cells' CLK; the HS cells' CLKN through the kit's `sg13g2_inv_1`).
- Flow: OpenROAD-flow-scripts, platform ihp-sg13g2, `flows/allcells/config.mk` (die area 96.48 × 98.28 µm, core area 60.00 × 60.48 µm, place density 0.60), our LEF, merged GDS, typ and slow Liberty; kit fill/decap; NUM_CORES = 8, OR_SEED = 42.

- Instances of our cells after routing: 122 (122 distinct of 122 in the set)
- Kit cells (besides fill/decap): sg13g2_buf_2 × 3, sg13g2_inv_1 × 1
- Fill/decap (kit): sg13g2_decap_4 × 23, sg13g2_decap_8 × 63, sg13g2_fill_1 × 52, sg13g2_fill_2 × 31
- Area of our cells: 2422.2 µm²; design area (OpenROAD `report_design_area`, without fill): 2455.0 µm², utilisation 68.0 % of the core

## Sign-off

- Detailed router: 0 violations (`5_route_drc.rpt`)
- Power-grid via stacks taken out before detailed routing because they met a cell's Metal2 or Metal3 (`flows/allcells/pdn_clear.tcl`; pdngen does not look at standard cells, a two-row cell's output crosses its middle VDD rail on Metal2, and a pg4 x2 links inputs on Metal3): 0
- Two-row instances on a VSS-below row (bottom on an R0 `CoreSite` row, read from `6_final.odb`): 8 of 8
- Kit DRC (`run_drc.py --no_density --topcell=allcells` on `6_final.gds`): 0 errors
- Kit LVS (`run_lvs.py --run_mode=deep` against `write_cdl -include_fillers` + our CDL + the kit's `libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl`): PASS

## Worst path, typ (`lib/rsm_typ_1p20V_25C.lib` + the kit's typ Liberty, the flow's SPEF)

From `din[5]` to `dout[12]`: arrival 5.319 ns, required 4.0 ns, slack -1.319 ns.

| pin | cell | arrival (ns) |
|---|---|---|
| s0_bal_2/B | rsm_nor2_s1_x1 | 0.044 |
| s0_bal_2/Y | rsm_nor2_s1_x1 | 0.26 |
| s1_bal_3/B1 | rsm_oai21_s1_x1 | 0.261 |
| s1_bal_3/Y | rsm_oai21_s1_x1 | 0.381 |
| s2_ls_6/A | rsm_nor2_ls3_x1 | 0.381 |
| s2_ls_6/Y | rsm_nor2_ls3_x1 | 0.638 |
| s3_hs_3/A | rsm_nand2_hs3_x2 | 0.639 |
| s3_hs_3/Y | rsm_nand2_hs3_x2 | 0.931 |
| s4_ls_1/A | rsm_nand3_ls3_x1 | 0.933 |
| s4_ls_1/Y | rsm_nand3_ls3_x1 | 1.487 |
| s5_hs_3/B | rsm_nand4_hs2_x1 | 1.488 |
| s5_hs_3/Y | rsm_nand4_hs2_x1 | 1.796 |
| s6_ls_4/A1 | rsm_aoi21_ls3_x1 | 1.797 |
| s6_ls_4/Y | rsm_aoi21_ls3_x1 | 2.3 |
| s7_hs_1/B | rsm_nor3_hs3_x2 | 2.301 |
| s7_hs_1/Y | rsm_nor3_hs3_x2 | 2.823 |
| s8_ls_0/A2 | rsm_oai21_ls3_x2 | 2.824 |
| s8_ls_0/Y | rsm_oai21_ls3_x2 | 3.217 |
| s9_hs_0/A1 | rsm_oai21_hs3_x1 | 3.219 |
| s9_hs_0/Y | rsm_oai21_hs3_x1 | 3.508 |
| s10_ls_4/A | rsm_nor2_ls2c_x1 | 3.508 |
| s10_ls_4/Y | rsm_nor2_ls2c_x1 | 3.756 |
| s11_hs_5/A | rsm_nand2_hs3c_x2 | 3.757 |
| s11_hs_5/Y | rsm_nand2_hs3c_x2 | 4.174 |
| s12_ls_1/P1 | rsm_pg2_ls3_x1 | 4.181 |
| s12_ls_1/PN | rsm_pg2_ls3_x1 | 4.858 |
| s13_hs_7/P2N | rsm_pg4_hs3_x1 | 4.861 |
| s13_hs_7/G | rsm_pg4_hs3_x1 | 5.319 |

Worst path through a clock pin CLK (`report_checks -through [get_pins */CLK]`): from `clk` through `s10_ls_4/CLK` (rsm_nor2_ls2c_x1) to `dout[12]`, arrival 1.98 ns, slack 2.02 ns.
Worst path through a clock pin CLKN (`report_checks -through [get_pins */CLKN]`): from `clk` through `s11_hs_5/CLKN` (rsm_nand2_hs3c_x2) to `dout[12]`, arrival 2.382 ns, slack 1.618 ns.

## Worst path, slow (`lib/rsm_slow_1p08V_125C.lib` + the kit's slow Liberty, the flow's SPEF)

From `din[4]` to `dout[6]`: arrival 8.707 ns, required 4.0 ns, slack -4.707 ns.

| pin | cell | arrival (ns) |
|---|---|---|
| s0_bal_2/A | rsm_nor2_s1_x1 | 0.064 |
| s0_bal_2/Y | rsm_nor2_s1_x1 | 0.401 |
| s1_bal_3/B1 | rsm_oai21_s1_x1 | 0.402 |
| s1_bal_3/Y | rsm_oai21_s1_x1 | 0.595 |
| s2_ls_6/A | rsm_nor2_ls3_x1 | 0.595 |
| s2_ls_6/Y | rsm_nor2_ls3_x1 | 1.0 |
| s3_hs_3/A | rsm_nand2_hs3_x2 | 1.001 |
| s3_hs_3/Y | rsm_nand2_hs3_x2 | 1.477 |
| s4_ls_1/A | rsm_nand3_ls3_x1 | 1.479 |
| s4_ls_1/Y | rsm_nand3_ls3_x1 | 2.398 |
| s5_hs_3/B | rsm_nand4_hs2_x1 | 2.399 |
| s5_hs_3/Y | rsm_nand4_hs2_x1 | 2.916 |
| s6_ls_4/A1 | rsm_aoi21_ls3_x1 | 2.916 |
| s6_ls_4/Y | rsm_aoi21_ls3_x1 | 3.709 |
| s7_hs_4/A2 | rsm_aoi21_hs3_x1 | 3.71 |
| s7_hs_4/Y | rsm_aoi21_hs3_x1 | 4.446 |
| s8_ls_7/A2 | rsm_oai22_ls3_x1 | 4.447 |
| s8_ls_7/Y | rsm_oai22_ls3_x1 | 5.142 |
| s9_hs_4/B1 | rsm_aoi22_hs3_x1 | 5.143 |
| s9_hs_4/Y | rsm_aoi22_hs3_x1 | 5.601 |
| s10_ls_2/A | rsm_nand2_ls3c_x1 | 5.602 |
| s10_ls_2/Y | rsm_nand2_ls3c_x1 | 6.1 |
| s11_hs_0/B1 | rsm_oai22_hs3_x1 | 6.101 |
| s11_hs_0/Y | rsm_oai22_hs3_x1 | 7.168 |
| s12_ls_8/G1 | rsm_pg4_ls3_x1 | 7.172 |
| s12_ls_8/GN | rsm_pg4_ls3_x1 | 8.06 |
| s13_hs_4/G1N | rsm_pg2_hs3_x1 | 8.061 |
| s13_hs_4/G | rsm_pg2_hs3_x1 | 8.498 |
| place1/A | sg13g2_buf_2 | 8.498 |
| place1/X | sg13g2_buf_2 | 8.706 |

Worst path through a clock pin CLK (`report_checks -through [get_pins */CLK]`): from `clk` through `s10_ls_4/CLK` (rsm_nor2_ls2c_x1) to `dout[12]`, arrival 3.266 ns, slack 0.734 ns.
Worst path through a clock pin CLKN (`report_checks -through [get_pins */CLKN]`): from `clk` through `s11_hs_5/CLKN` (rsm_nand2_hs3c_x2) to `dout[12]`, arrival 3.872 ns, slack 0.128 ns.

## Wall time per step

On 8 cores (CPU affinity of the run); the machine was shared: 1-minute load average 1.4 at the start, 1.5 at the end.

| step | s |
|---|---|
| cells | 19.3 |
| check | 0.2 |
| verilog | 0.0 |
| synth | 7.0 |
| floorplan | 10.9 |
| place | 13.7 |
| cts | 7.1 |
| route | 386.9 |
| finish | 17.0 |
| rows | 0.2 |
| sta | 0.7 |
| lvs | 19.9 |
| drc | 124.5 |
| total | 586.7 |
