# The 16-bit adders: ours (radix-2 MS-CMOS) and Yosys onto the kit

Written by `make adders` (`python -m reskew.flows.adders --report reports/adders.md`); run: `make adders` at commit fae45b7, 2026-12-17. Every number below comes from that run.

## The designs

- `adder16_ms`: written by `reskew.flows.adder_netlist` (Brent-Kung radix-2 prefix tree; why, in that module's docstring and the README). Bit level: generate `GN = NAND2(a, b)` and propagate `PN = NOR2(a, b)` (P as OR), LS; 7 lookahead levels, HS and LS alternating: 11 black blocks (pg2) and 15 grey (AOI21 at LS levels, OAI21 at HS levels), 5 skewed inverters restoring polarity where a signal skips a level (one of them drives cout); every gate at S = 2, x2 where it drives 4 or more inputs; a net over 8 loads gets a second copy of its gate. Sum: the kit's `sg13g2_xor2_1` (a ^ b, and the sum where the carry is true) and `sg13g2_xnor2_1` (where the carry comes active-low from an LS level): the only kit cells, not monotonic, after the tree.
- Clocked-precharge cells (LS, CLK on the port `clk`): u_gn_0_0, u_gn_1_1, u_gn_2_2, u_gn_3_3, u_gn_4_4, u_pn_1_1, u_pn_2_2, u_pn_3_3: the bit-level cells that start the longest reset chains (most MS gates to an output, then most loads along the chain: the low bits, whose G runs through G[7:0] into the upper byte); as many as `clk` drives without a buffer (8).
- `adder16_kit`: `assign {cout, s} = a + b;` (`flows/adders/adder16_kit.v`), Yosys `synth -flatten` and `abc -D` (the SDC's period) onto the kit's `libs.ref` typ Liberty (`flows/adders/kit_synth.tcl`); no clock.
- Both: OpenROAD-flow-scripts, the same SDC (`flows/adders/constraint.sdc`: 4 ns virtual clock, inputs driven by `sg13g2_buf_1`, 5 fF on each output), die, core, density and OR_SEED (`flows/adders/common.mk`); the netlist taken as it is (`SYNTH_NETLIST_FILES`). STA: OpenSTA with the flow's SPEF, the kit's `libs.ref` Liberty for every kit cell and `lib/` for ours.

## Side by side

| | adder16_ms (ours) | adder16_kit (Yosys → kit) |
|---|---|---|
| cells by type | ours (62): rsm_aoi21_ls2_x1 × 4, rsm_aoi21_ls2_x2 × 1, rsm_inv_hs2_x1 × 2, rsm_inv_ls2_x1 × 3, rsm_nand2_ls2_x1 × 11, rsm_nand2_ls2c_x1 × 5, rsm_nor2_ls2_x1 × 12, rsm_nor2_ls2c_x1 × 3, rsm_oai21_hs2_x1 × 9, rsm_oai21_hs2_x2 × 1, rsm_pg2_hs2_x1 × 8, rsm_pg2_ls2_x1 × 3<br>kit (31): sg13g2_xnor2_1 × 5, sg13g2_xor2_1 × 26 | ours (0): none<br>kit (79): sg13g2_a21o_1 × 1, sg13g2_a21oi_1 × 6, sg13g2_a221oi_1 × 1, sg13g2_and2_1 × 8, sg13g2_and3_1 × 1, sg13g2_nand2_1 × 15, sg13g2_nand2b_1 × 3, sg13g2_nand3_1 × 5, sg13g2_nor2_1 × 6, sg13g2_o21ai_1 × 4, sg13g2_or2_1 × 6, sg13g2_or3_1 × 1, sg13g2_xnor2_1 × 12, sg13g2_xor2_1 × 10 |
| transistors (CDL devices × m; a folded device's fingers once) | 668 | 530 |
| cell area, fill and decap apart (µm²) | 1137.63 | 814.67 |
| tree levels | 7 lookahead levels after the bit level (8 MS levels with the restoring inverter of cout) | none (Yosys/ABC logic) |
| detailed-router violations | 0 | 0 |
| kit DRC (`run_drc.py --no_density` on `6_final.gds`) | 0 errors | 0 errors |
| kit LVS (`run_lvs.py` on `6_final.gds`) | PASS | PASS |
| STA typ: worst path | 2.075 ns (clk → s[15], 18 pins) | 2.069 ns (b[0] → s[15], 32 pins) |
| STA typ: evaluate path (inputs rising) | 1.339 ns (clk → s[15], 18 pins) | — |
| STA typ: reset path (inputs falling) | 2.075 ns (clk → s[15], 18 pins) | — |
| STA slow: worst path | 3.325 ns (clk → s[15], 18 pins) | 3.237 ns (b[0] → s[15], 32 pins) |
| STA slow: evaluate path (inputs rising) | 2.091 ns (clk → s[15], 18 pins) | — |
| STA slow: reset path (inputs falling) | 3.325 ns (clk → s[15], 18 pins) | — |

## Targets

| target | measured | met |
|---|---|---|
| our evaluate path ≤ 0.75 × the kit adder's worst path, typ | 1.339 / 2.069 ns = 0.647 | yes |
| our cell area ≤ 1.5 × the kit adder's | 1137.63 / 814.67 µm² = 1.396 | yes |

### adder16_ms, evaluate path, typ

| pin | cell | arrival (ns) |
|---|---|---|
| u_gn_0_0/CLK | rsm_nand2_ls2c_x1 | 0.292 |
| u_gn_0_0/Y | rsm_nand2_ls2c_x1 | 0.424 |
| u_g_1_0/A2 | rsm_oai21_hs2_x1 | 0.425 |
| u_g_1_0/Y | rsm_oai21_hs2_x1 | 0.576 |
| u_gn_3_0/A2 | rsm_aoi21_ls2_x2 | 0.577 |
| u_gn_3_0/Y | rsm_aoi21_ls2_x2 | 0.693 |
| u_g_7_0/A2 | rsm_oai21_hs2_x2 | 0.693 |
| u_g_7_0/Y | rsm_oai21_hs2_x2 | 0.796 |
| u_gn_7_0/A | rsm_inv_ls2_x1 | 0.798 |
| u_gn_7_0/Y | rsm_inv_ls2_x1 | 0.873 |
| u_g_11_0/A2 | rsm_oai21_hs2_x1 | 0.873 |
| u_g_11_0/Y | rsm_oai21_hs2_x1 | 0.998 |
| u_gn_13_0/A2 | rsm_aoi21_ls2_x1 | 0.999 |
| u_gn_13_0/Y | rsm_aoi21_ls2_x1 | 1.107 |
| u_g_14_0/A2 | rsm_oai21_hs2_x1 | 1.107 |
| u_g_14_0/Y | rsm_oai21_hs2_x1 | 1.197 |
| u_s_15/B | sg13g2_xor2_1 | 1.198 |
| u_s_15/X | sg13g2_xor2_1 | 1.338 |

### adder16_ms, reset path, typ

| pin | cell | arrival (ns) |
|---|---|---|
| u_gn_0_0/CLK | rsm_nand2_ls2c_x1 | 0.232 |
| u_gn_0_0/Y | rsm_nand2_ls2c_x1 | 0.54 |
| u_g_1_0/A2 | rsm_oai21_hs2_x1 | 0.541 |
| u_g_1_0/Y | rsm_oai21_hs2_x1 | 0.789 |
| u_gn_3_0/A2 | rsm_aoi21_ls2_x2 | 0.79 |
| u_gn_3_0/Y | rsm_aoi21_ls2_x2 | 1.021 |
| u_g_7_0/A2 | rsm_oai21_hs2_x2 | 1.021 |
| u_g_7_0/Y | rsm_oai21_hs2_x2 | 1.198 |
| u_gn_7_0/A | rsm_inv_ls2_x1 | 1.199 |
| u_gn_7_0/Y | rsm_inv_ls2_x1 | 1.344 |
| u_g_11_0/A2 | rsm_oai21_hs2_x1 | 1.345 |
| u_g_11_0/Y | rsm_oai21_hs2_x1 | 1.545 |
| u_gn_13_0/A2 | rsm_aoi21_ls2_x1 | 1.546 |
| u_gn_13_0/Y | rsm_aoi21_ls2_x1 | 1.778 |
| u_g_14_0/A2 | rsm_oai21_hs2_x1 | 1.779 |
| u_g_14_0/Y | rsm_oai21_hs2_x1 | 1.94 |
| u_s_15/B | sg13g2_xor2_1 | 1.94 |
| u_s_15/X | sg13g2_xor2_1 | 2.074 |

### adder16_kit, worst path, typ

| pin | cell | arrival (ns) |
|---|---|---|
| _084_/B | sg13g2_nand2_1 | 0.041 |
| _084_/Y | sg13g2_nand2_1 | 0.137 |
| _087_/A1 | sg13g2_o21ai_1 | 0.138 |
| _087_/Y | sg13g2_o21ai_1 | 0.296 |
| _090_/A1 | sg13g2_a21oi_1 | 0.296 |
| _090_/Y | sg13g2_a21oi_1 | 0.429 |
| _093_/A1 | sg13g2_o21ai_1 | 0.429 |
| _093_/Y | sg13g2_o21ai_1 | 0.601 |
| _096_/A1 | sg13g2_a21oi_1 | 0.602 |
| _096_/Y | sg13g2_a21oi_1 | 0.738 |
| _099_/A1 | sg13g2_o21ai_1 | 0.738 |
| _099_/Y | sg13g2_o21ai_1 | 0.943 |
| _103_/B1 | sg13g2_a221oi_1 | 0.944 |
| _103_/Y | sg13g2_a221oi_1 | 1.08 |
| _104_/C | sg13g2_or3_1 | 1.08 |
| _104_/X | sg13g2_or3_1 | 1.253 |
| _106_/C | sg13g2_nand3_1 | 1.254 |
| _106_/Y | sg13g2_nand3_1 | 1.322 |
| _108_/C | sg13g2_nand3_1 | 1.323 |
| _108_/Y | sg13g2_nand3_1 | 1.432 |
| _110_/C | sg13g2_nand3_1 | 1.432 |
| _110_/Y | sg13g2_nand3_1 | 1.515 |
| _111_/C | sg13g2_nand3_1 | 1.516 |
| _111_/Y | sg13g2_nand3_1 | 1.649 |
| _113_/C | sg13g2_nand3_1 | 1.65 |
| _113_/Y | sg13g2_nand3_1 | 1.74 |
| _114_/C | sg13g2_and3_1 | 1.74 |
| _114_/X | sg13g2_and3_1 | 1.882 |
| _115_/B1 | sg13g2_a21oi_1 | 1.883 |
| _115_/Y | sg13g2_a21oi_1 | 1.94 |
| _118_/A | sg13g2_xnor2_1 | 1.941 |
| _118_/Y | sg13g2_xnor2_1 | 2.069 |

### adder16_ms, evaluate path, slow

| pin | cell | arrival (ns) |
|---|---|---|
| u_gn_0_0/CLK | rsm_nand2_ls2c_x1 | 0.432 |
| u_gn_0_0/Y | rsm_nand2_ls2c_x1 | 0.659 |
| u_g_1_0/A2 | rsm_oai21_hs2_x1 | 0.66 |
| u_g_1_0/Y | rsm_oai21_hs2_x1 | 0.893 |
| u_gn_3_0/A2 | rsm_aoi21_ls2_x2 | 0.894 |
| u_gn_3_0/Y | rsm_aoi21_ls2_x2 | 1.075 |
| u_g_7_0/A2 | rsm_oai21_hs2_x2 | 1.076 |
| u_g_7_0/Y | rsm_oai21_hs2_x2 | 1.236 |
| u_gn_7_0/A | rsm_inv_ls2_x1 | 1.237 |
| u_gn_7_0/Y | rsm_inv_ls2_x1 | 1.36 |
| u_g_11_0/A2 | rsm_oai21_hs2_x1 | 1.36 |
| u_g_11_0/Y | rsm_oai21_hs2_x1 | 1.553 |
| u_gn_13_0/A2 | rsm_aoi21_ls2_x1 | 1.554 |
| u_gn_13_0/Y | rsm_aoi21_ls2_x1 | 1.725 |
| u_g_14_0/A2 | rsm_oai21_hs2_x1 | 1.725 |
| u_g_14_0/Y | rsm_oai21_hs2_x1 | 1.866 |
| u_s_15/B | sg13g2_xor2_1 | 1.867 |
| u_s_15/X | sg13g2_xor2_1 | 2.091 |

### adder16_ms, reset path, slow

| pin | cell | arrival (ns) |
|---|---|---|
| u_gn_0_0/CLK | rsm_nand2_ls2c_x1 | 0.366 |
| u_gn_0_0/Y | rsm_nand2_ls2c_x1 | 0.838 |
| u_g_1_0/A2 | rsm_oai21_hs2_x1 | 0.838 |
| u_g_1_0/Y | rsm_oai21_hs2_x1 | 1.248 |
| u_gn_3_0/A2 | rsm_aoi21_ls2_x2 | 1.248 |
| u_gn_3_0/Y | rsm_aoi21_ls2_x2 | 1.617 |
| u_g_7_0/A2 | rsm_oai21_hs2_x2 | 1.618 |
| u_g_7_0/Y | rsm_oai21_hs2_x2 | 1.902 |
| u_gn_7_0/A | rsm_inv_ls2_x1 | 1.903 |
| u_gn_7_0/Y | rsm_inv_ls2_x1 | 2.138 |
| u_g_11_0/A2 | rsm_oai21_hs2_x1 | 2.138 |
| u_g_11_0/Y | rsm_oai21_hs2_x1 | 2.468 |
| u_gn_13_0/A2 | rsm_aoi21_ls2_x1 | 2.469 |
| u_gn_13_0/Y | rsm_aoi21_ls2_x1 | 2.84 |
| u_g_14_0/A2 | rsm_oai21_hs2_x1 | 2.84 |
| u_g_14_0/Y | rsm_oai21_hs2_x1 | 3.107 |
| u_s_15/B | sg13g2_xor2_1 | 3.107 |
| u_s_15/X | sg13g2_xor2_1 | 3.325 |

### adder16_kit, worst path, slow

| pin | cell | arrival (ns) |
|---|---|---|
| _084_/B | sg13g2_nand2_1 | 0.062 |
| _084_/Y | sg13g2_nand2_1 | 0.216 |
| _087_/A1 | sg13g2_o21ai_1 | 0.217 |
| _087_/Y | sg13g2_o21ai_1 | 0.456 |
| _090_/A1 | sg13g2_a21oi_1 | 0.457 |
| _090_/Y | sg13g2_a21oi_1 | 0.663 |
| _093_/A1 | sg13g2_o21ai_1 | 0.663 |
| _093_/Y | sg13g2_o21ai_1 | 0.923 |
| _096_/A1 | sg13g2_a21oi_1 | 0.924 |
| _096_/Y | sg13g2_a21oi_1 | 1.135 |
| _099_/A1 | sg13g2_o21ai_1 | 1.136 |
| _099_/Y | sg13g2_o21ai_1 | 1.443 |
| _103_/B1 | sg13g2_a221oi_1 | 1.444 |
| _103_/Y | sg13g2_a221oi_1 | 1.659 |
| _104_/C | sg13g2_or3_1 | 1.659 |
| _104_/X | sg13g2_or3_1 | 1.932 |
| _106_/C | sg13g2_nand3_1 | 1.933 |
| _106_/Y | sg13g2_nand3_1 | 2.042 |
| _108_/C | sg13g2_nand3_1 | 2.042 |
| _108_/Y | sg13g2_nand3_1 | 2.218 |
| _110_/C | sg13g2_nand3_1 | 2.218 |
| _110_/Y | sg13g2_nand3_1 | 2.349 |
| _111_/C | sg13g2_nand3_1 | 2.349 |
| _111_/Y | sg13g2_nand3_1 | 2.563 |
| _113_/C | sg13g2_nand3_1 | 2.564 |
| _113_/Y | sg13g2_nand3_1 | 2.708 |
| _114_/C | sg13g2_and3_1 | 2.708 |
| _114_/X | sg13g2_and3_1 | 2.939 |
| _115_/B1 | sg13g2_a21oi_1 | 2.939 |
| _115_/Y | sg13g2_a21oi_1 | 3.031 |
| _118_/A | sg13g2_xnor2_1 | 3.031 |
| _118_/Y | sg13g2_xnor2_1 | 3.237 |

## Pictures

Each run draws its routed adder as a PNG in its run folder (`build/adders/ms/adder16_ms.png`, `build/adders/kit/adder16_kit.png` for `make adders`; never committed).

## Wall time per step

- adder16_ms on 2 cores: cells 3 s, check 0 s, verilog 0 s, synth 7 s, floorplan 15 s, place 27 s, cts 33 s, route 68 s, finish 69 s, rows 0 s, sta 1 s, lvs 7 s, drc 48 s, total 270 s
- adder16_kit on 2 cores: cells 0 s, check 0 s, verilog 0 s, synth 7 s, floorplan 15 s, place 26 s, cts 33 s, route 59 s, finish 60 s, rows 0 s, sta 0 s, lvs 6 s, drc 42 s, total 242 s
