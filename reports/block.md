# The all-cells block (issue 5)

Written by `make block` (`python -m reskew.flows.block --report reports/block.md`) from its own run; every number below comes from that run.

## Design

- Netlist: `allcells` generated from `cells.toml` + `cells_pg4.toml` by `reskew.flows.block.netlist`: 122 cells (8 of them two rows high, site `rsm_DoubleSite`), each instantiated once, in 14 stages (bal → bal → ls → hs → ls → hs → ls → hs → ls → hs → ls → hs → ls → hs); 16 data inputs, 14 outputs, clock port `clk` (clocked LS cells' CLK; the HS cells' CLKN through the kit's `sg13g2_inv_1`).
- Flow: OpenROAD-flow-scripts, platform ihp-sg13g2, `flows/allcells/config.mk` (die area 98.88 × 102.06 µm, core area 62.40 × 64.26 µm, place density 0.60), our LEF, merged GDS, typ and slow Liberty; kit fill/decap; NUM_CORES = 4, OR_SEED = 42.

- Instances of our cells after routing: 122 (122 distinct of 122 in the set)
- Kit cells (besides fill/decap): sg13g2_buf_1 × 1, sg13g2_buf_2 × 2, sg13g2_inv_1 × 1
- Fill/decap (kit): sg13g2_decap_4 × 32, sg13g2_decap_8 × 87, sg13g2_fill_1 × 51, sg13g2_fill_2 × 35
- Area of our cells: 2422.2 µm²; design area (OpenROAD `report_design_area`, without fill): 2453.0 µm², utilisation 61.0 % of the core

## Sign-off

- Detailed router: 0 violations (`5_route_drc.rpt`)
- Power-grid via stacks taken out before detailed routing because they met a cell's Metal2 or Metal3 (`flows/allcells/pdn_clear.tcl`; pdngen does not look at standard cells, a two-row cell's output crosses its middle VDD rail on Metal2, and a pg4 x2 links inputs on Metal3): 0
- Two-row instances on a VSS-below row (bottom on an R0 `CoreSite` row, read from `6_final.odb`): 8 of 8
- Kit DRC (`run_drc.py --no_density --topcell=allcells` on `6_final.gds`): 0 errors
- Kit LVS (`run_lvs.py --run_mode=deep` against `write_cdl -include_fillers` + our CDL + the kit's `libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl`): PASS

## Worst path, typ (`lib/rsm_typ_1p20V_25C.lib` + the kit's typ Liberty, the flow's SPEF)

From `din[4]` to `dout[12]`: arrival 5.386 ns, required 4.0 ns, slack -1.386 ns.

| pin | cell | arrival (ns) |
|---|---|---|
| s0_bal_2/A | rsm_nor2_s1_x1 | 0.041 |
| s0_bal_2/Y | rsm_nor2_s1_x1 | 0.255 |
| s1_bal_3/B1 | rsm_oai21_s1_x1 | 0.256 |
| s1_bal_3/Y | rsm_oai21_s1_x1 | 0.379 |
| s2_ls_6/A | rsm_nor2_ls3_x1 | 0.38 |
| s2_ls_6/Y | rsm_nor2_ls3_x1 | 0.623 |
| s3_hs_3/A | rsm_nand2_hs3_x2 | 0.623 |
| s3_hs_3/Y | rsm_nand2_hs3_x2 | 0.909 |
| s4_ls_1/A | rsm_nand3_ls3_x1 | 0.911 |
| s4_ls_1/Y | rsm_nand3_ls3_x1 | 1.477 |
| s5_hs_3/B | rsm_nand4_hs2_x1 | 1.478 |
| s5_hs_3/Y | rsm_nand4_hs2_x1 | 1.812 |
| s6_ls_4/A1 | rsm_aoi21_ls3_x1 | 1.813 |
| s6_ls_4/Y | rsm_aoi21_ls3_x1 | 2.3 |
| s7_hs_1/B | rsm_nor3_hs3_x2 | 2.301 |
| s7_hs_1/Y | rsm_nor3_hs3_x2 | 2.817 |
| s8_ls_0/A2 | rsm_oai21_ls3_x2 | 2.819 |
| s8_ls_0/Y | rsm_oai21_ls3_x2 | 3.234 |
| s9_hs_0/A1 | rsm_oai21_hs3_x1 | 3.235 |
| s9_hs_0/Y | rsm_oai21_hs3_x1 | 3.546 |
| s10_ls_4/A | rsm_nor2_ls2c_x1 | 3.546 |
| s10_ls_4/Y | rsm_nor2_ls2c_x1 | 3.794 |
| s11_hs_5/A | rsm_nand2_hs3c_x2 | 3.795 |
| s11_hs_5/Y | rsm_nand2_hs3c_x2 | 4.232 |
| s12_ls_1/P1 | rsm_pg2_ls3_x1 | 4.235 |
| s12_ls_1/PN | rsm_pg2_ls3_x1 | 4.926 |
| s13_hs_7/P2N | rsm_pg4_hs3_x1 | 4.928 |
| s13_hs_7/G | rsm_pg4_hs3_x1 | 5.386 |

Worst path through a clock pin CLK (`report_checks -through [get_pins */CLK]`): from `clk` through `s10_ls_4/CLK` (rsm_nor2_ls2c_x1) to `dout[12]`, arrival 2.003 ns, slack 1.997 ns.
Worst path through a clock pin CLKN (`report_checks -through [get_pins */CLKN]`): from `clk` through `s11_hs_5/CLKN` (rsm_nand2_hs3c_x2) to `dout[12]`, arrival 2.399 ns, slack 1.601 ns.

## Worst path, slow (`lib/rsm_slow_1p08V_125C.lib` + the kit's slow Liberty, the flow's SPEF)

From `din[4]` to `dout[12]`: arrival 8.817 ns, required 4.0 ns, slack -4.817 ns.

| pin | cell | arrival (ns) |
|---|---|---|
| s0_bal_2/A | rsm_nor2_s1_x1 | 0.064 |
| s0_bal_2/Y | rsm_nor2_s1_x1 | 0.394 |
| s1_bal_3/B1 | rsm_oai21_s1_x1 | 0.396 |
| s1_bal_3/Y | rsm_oai21_s1_x1 | 0.593 |
| s2_ls_6/A | rsm_nor2_ls3_x1 | 0.594 |
| s2_ls_6/Y | rsm_nor2_ls3_x1 | 0.976 |
| s3_hs_3/A | rsm_nand2_hs3_x2 | 0.976 |
| s3_hs_3/Y | rsm_nand2_hs3_x2 | 1.442 |
| s4_ls_1/A | rsm_nand3_ls3_x1 | 1.444 |
| s4_ls_1/Y | rsm_nand3_ls3_x1 | 2.384 |
| s5_hs_3/B | rsm_nand4_hs2_x1 | 2.385 |
| s5_hs_3/Y | rsm_nand4_hs2_x1 | 2.944 |
| s6_ls_4/A1 | rsm_aoi21_ls3_x1 | 2.945 |
| s6_ls_4/Y | rsm_aoi21_ls3_x1 | 3.717 |
| s7_hs_1/B | rsm_nor3_hs3_x2 | 3.718 |
| s7_hs_1/Y | rsm_nor3_hs3_x2 | 4.559 |
| s8_ls_0/A2 | rsm_oai21_ls3_x2 | 4.561 |
| s8_ls_0/Y | rsm_oai21_ls3_x2 | 5.221 |
| s9_hs_0/A1 | rsm_oai21_hs3_x1 | 5.222 |
| s9_hs_0/Y | rsm_oai21_hs3_x1 | 5.743 |
| s10_ls_4/A | rsm_nor2_ls2c_x1 | 5.743 |
| s10_ls_4/Y | rsm_nor2_ls2c_x1 | 6.143 |
| s11_hs_5/A | rsm_nand2_hs3c_x2 | 6.144 |
| s11_hs_5/Y | rsm_nand2_hs3c_x2 | 6.857 |
| s12_ls_1/P1 | rsm_pg2_ls3_x1 | 6.859 |
| s12_ls_1/PN | rsm_pg2_ls3_x1 | 8.008 |
| s13_hs_7/P2N | rsm_pg4_hs3_x1 | 8.01 |
| s13_hs_7/G | rsm_pg4_hs3_x1 | 8.817 |

Worst path through a clock pin CLK (`report_checks -through [get_pins */CLK]`): from `clk` through `s10_ls_4/CLK` (rsm_nor2_ls2c_x1) to `dout[12]`, arrival 3.308 ns, slack 0.692 ns.
Worst path through a clock pin CLKN (`report_checks -through [get_pins */CLKN]`): from `clk` through `s11_hs_5/CLKN` (rsm_nand2_hs3c_x2) to `dout[12]`, arrival 3.902 ns, slack 0.098 ns.

## Wall time per step

On 4 cores (CPU affinity of the run); the machine was shared: 1-minute load average 0.2 at the start, 2.7 at the end.

| step | s |
|---|---|
| cells | 2.8 |
| check | 0.1 |
| verilog | 0.0 |
| synth | 6.9 |
| floorplan | 10.8 |
| place | 14.5 |
| cts | 8.4 |
| route | 119.9 |
| finish | 19.5 |
| rows | 0.3 |
| sta | 0.8 |
| lvs | 21.7 |
| drc | 137.8 |
| total | 320.9 |
