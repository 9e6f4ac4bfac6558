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

## After extraction

Written by `make adders-pex` (`python -m reskew.flows.adders_pex --report`); run: `make adders-pex` at commit fe18438, 2026-12-17. Every number in this part comes from that run; its figures are also in `reports/adders_pex.json`.

### How

- Both routed adders of the part above (`6_final.gds`) flattened with the cells' own labels removed, then extracted with kpex 2.5D (capacitance only, no wire resistance; the same command for both):
  `adder16_ms`: 690 transistors (a folded device's fingers apart), 9809 capacitors, 701 nets that only capacitors touch (lone poly of fill cells) tied to VSS by 1e+12 Ω; kpex's own LVS: match.
  `adder16_kit`: 530 transistors (a folded device's fingers apart), 8214 capacitors, 791 nets that only capacitors touch (lone poly of fill cells) tied to VSS by 1e+12 Ω; kpex's own LVS: match.
- ngspice 45, typ (`mos_tt`, 25 °C, VDD 1.2 V), one thread per run, time step at most 5 ps. The same drivers and loads for both adders: every input (a, b, and clk of ours) an ideal voltage source with a linear 100 ps (0–100 %) edge; 5 fF on every output (the flow's `set_load`).
- The clock stated for ours: the flow's period, 4 ns, 50 % duty: evaluate half 2 ns (clk high, the operands rise with it), precharge half 2 ns (clk low, every operand back to 0). The kit's adder gets one operation per period.
- Delay: from 50 % of the input edge to the last 50 % crossing of any output in the window (10–90 % time of that output's edge beside); each delay wave has a window of 4 ns so that every wave ends settled. Cases: a carry made at each bit and propagated to cout (FFFF + 1<<i, both operand orders) and the dissertation's worst-case vectors for the bit-level gates (Use of Monotonic Static Logic in Scaled, Leaky CMOS Technologies, section 5.3.2: 11 for the NAND, 10 for the NOR, on every bit). Ours: the evaluate wave from the reset state and the reset wave after it; the kit's: from 0+0 to the vector, and back.
- Energy: VDD × the charge from the VDD source over each window; 40 random operand pairs (Python `random.Random(20261217)`), ours one evaluate and one reset window per pair, the kit's adder the pairs in a row and each followed by a return to 0+0; beside it the charge the input sources deliver while driving up (what drivers on the same supply would draw).
- Standby leakage: the DC operating point (`.op`) with every input held at the state's level, VDD × the VDD source's current, the outputs checked against the state's sum; logic only (neither adder has decap cells). Ours held in evaluate-true (clk high, the operands applied) and in reset (clk low, operands 0); the same operand pairs for the kit's adder. Not a transient window: after a wave the current through the stacks' inner nodes drifts for microseconds (see `reskew/flows/adder_spice.py`), so no window we simulate is the stable state; the operating point is.
- Every figure in brackets is the independent check's: `reskew.verification.adder_recheck`, its own decks, ngspice's `.meas` for delay and energy and its own operating points for leakage, no code shared with the bench (`reskew.flows.adder_spice`); agreement required within 3 % (delay) and 5 % (energy, charge, leakage).

The independent check agrees with every figure within its tolerance.

### Targets

| target | measured | met |
|---|---|---|
| evaluate delay of ours ≤ 0.7 × the kit adder's worst case | 0.997 / 2.173 ns = 0.459 | yes |
| energy per operation of ours (evaluate + reset) ≤ 0.6 × the kit adder's random-pair figure | 1089.0 / 509.7 fJ = 2.137 | no |
| evaluate-true standby leakage of ours ≤ 0.4 × the kit adder's (logic only) | 8.89 / 9.40 nW = 0.946 | no |
| the reset wave fits the precharge half-cycle (2 ns) | 0.715 ns | yes |

### Delay (ns), worst over the cases

| | worst (check) | case | last output | its 10–90 % edge |
|---|---|---|---|---|
| ours, evaluate wave | 0.997 (0.997) | FFFF+0001 | s_15 | 0.112 |
| ours, reset wave | 0.715 (0.715) | FFFF+FFFF (NAND 11) | s_12 | 0.070 |
| the kit's, 0+0 → vector | 2.173 (2.173) | FFFF+0001 | s_15 | 0.083 |
| the kit's, vector → 0+0 | 0.365 (0.365) | FFFF+0800 | s_15 | — |

Every case (delay ns to the last output; energy fJ of the window):

| case | ours evaluate | ours reset | ours E eval + reset | kit 0+0 → vector | kit vector → 0+0 | kit E both |
|---|---|---|---|---|---|---|
| FFFF+0001 | 0.997 | 0.688 | 733 + 1139 | 2.173 | 0.365 | 1616 |
| 0001+FFFF | 0.992 | 0.683 | 746 + 1115 | 2.154 | 0.359 | 1586 |
| FFFF+0002 | 0.938 | 0.688 | 716 + 1117 | 2.017 | 0.365 | 1589 |
| 0002+FFFF | 0.932 | 0.683 | 733 + 1097 | 2.006 | 0.359 | 1560 |
| FFFF+0004 | 0.871 | 0.687 | 688 + 1080 | 1.915 | 0.365 | 1578 |
| 0004+FFFF | 0.872 | 0.682 | 705 + 1059 | 1.909 | 0.359 | 1551 |
| FFFF+0008 | 0.856 | 0.687 | 680 + 1066 | 1.700 | 0.365 | 1520 |
| 0008+FFFF | 0.853 | 0.682 | 697 + 1044 | 1.689 | 0.359 | 1491 |
| FFFF+0010 | 0.830 | 0.687 | 649 + 1029 | 1.603 | 0.365 | 1514 |
| 0010+FFFF | 0.825 | 0.682 | 663 + 1009 | 1.592 | 0.359 | 1484 |
| FFFF+0020 | 0.802 | 0.686 | 634 + 1012 | 1.369 | 0.365 | 1455 |
| 0020+FFFF | 0.794 | 0.681 | 645 + 992 | 1.354 | 0.359 | 1429 |
| FFFF+0040 | 0.791 | 0.685 | 619 + 988 | 1.259 | 0.365 | 1451 |
| 0040+FFFF | 0.788 | 0.681 | 637 + 969 | 1.252 | 0.359 | 1423 |
| FFFF+0080 | 0.773 | 0.684 | 623 + 972 | 1.197 | 0.365 | 1404 |
| 0080+FFFF | 0.772 | 0.680 | 644 + 952 | 1.196 | 0.359 | 1382 |
| FFFF+0100 | 0.670 | 0.649 | 584 + 921 | 0.984 | 0.365 | 1316 |
| 0100+FFFF | 0.667 | 0.646 | 599 + 903 | 0.979 | 0.359 | 1286 |
| FFFF+0200 | 0.660 | 0.641 | 573 + 907 | 0.981 | 0.365 | 1335 |
| 0200+FFFF | 0.657 | 0.639 | 590 + 887 | 0.980 | 0.359 | 1306 |
| FFFF+0400 | 0.655 | 0.638 | 561 + 875 | 0.758 | 0.365 | 1187 |
| 0400+FFFF | 0.651 | 0.636 | 572 + 857 | 0.750 | 0.359 | 1159 |
| FFFF+0800 | 0.633 | 0.626 | 556 + 861 | 0.746 | 0.365 | 1210 |
| 0800+FFFF | 0.631 | 0.625 | 575 + 841 | 0.745 | 0.359 | 1183 |
| FFFF+1000 | 0.428 | 0.574 | 509 + 813 | 0.511 | 0.359 | 1109 |
| 1000+FFFF | 0.426 | 0.570 | 529 + 798 | 0.515 | 0.351 | 1084 |
| FFFF+2000 | 0.404 | 0.566 | 504 + 797 | 0.499 | 0.359 | 1147 |
| 2000+FFFF | 0.400 | 0.563 | 522 + 783 | 0.497 | 0.353 | 1121 |
| FFFF+4000 | 0.414 | 0.577 | 495 + 771 | 0.333 | 0.359 | 1022 |
| 4000+FFFF | 0.411 | 0.575 | 514 + 757 | 0.337 | 0.352 | 992 |
| FFFF+8000 | 0.392 | 0.564 | 508 + 755 | 0.336 | 0.358 | 1040 |
| 8000+FFFF | 0.390 | 0.562 | 519 + 739 | 0.337 | 0.352 | 1017 |
| FFFF+FFFF (NAND 11) | 0.420 | 0.715 | 564 + 1121 | 0.373 | 0.359 | 1544 |
| FFFF+0000 (NOR 10) | 0.294 | 0.267 | 500 + 731 | 0.334 | 0.359 | 1055 |
| 0000+FFFF (NOR 01) | 0.294 | 0.262 | 516 + 713 | 0.337 | 0.352 | 1021 |

The check's own delay and energy of each wave of this table agree with these within 3 % and 5 % (`adder_recheck.compare_cases`; its values are in `reports/adders_pex.json`, `check_cases`).

### Energy per operation (fJ; 40 random pairs, mean)

| | from VDD (check) | input sources' charge, fC (check) |
|---|---|---|
| ours, evaluate window | 378.4 (378.4) | |
| ours, reset window | 710.7 (710.5) | |
| ours, evaluate + reset | 1089.0 (1088.9) | 408.7 (407.4) |
| the kit's, pairs in a row | 509.7 (509.7) | 149.3 (148.3) |
| the kit's, each pair then 0+0 | 993.5 (993.4) | 279.6 (278.0) |

The worst-case vectors (one operation each, from the delay runs):

| vector | ours evaluate + reset (fJ) | ours input charge (fC) | kit vector + return (fJ) | kit input charge (fC) |
|---|---|---|---|---|
| FFFF+FFFF (NAND 11) | 564 + 1121 | 640 | 1544 | 497 |
| FFFF+0000 (NOR 10) | 500 + 731 | 453 | 1055 | 311 |
| 0000+FFFF (NOR 01) | 516 + 713 | 428 | 1021 | 318 |

### Standby leakage (nW)

| | mean over the states (check) | greatest | in reset (check) |
|---|---|---|---|
| ours, long-L stacked precharge (as drawn) | 8.89 (8.89) | 10.23 | 9.38 (9.38) |
| ours, precharge devices at logic length | 8.91 (8.91) | 10.25 | 9.31 (9.31) |
| the kit's adder | 9.40 (9.40) | 10.16 | = 0+0 below |

The logic-length variant is the same extracted netlist with the 16 long-L pmos (the stacked precharge pairs of the clocked cells) at L = 0.13 µm.

| state | ours (long L) | ours (logic L) | kit |
|---|---|---|---|
| 0000+0000 | 8.98 | 8.98 | 10.16 |
| FFFF+FFFF (NAND 11) | 7.17 | 7.22 | 8.22 |
| FFFF+0000 (NOR 10) | 9.64 | 9.66 | 9.30 |
| 0000+FFFF (NOR 01) | 10.23 | 10.25 | 9.87 |
| FFFF+0001 | 9.11 | 9.14 | 9.27 |
| 154A+9062 | 8.92 | 8.94 | 9.51 |
| 546C+64A9 | 8.71 | 8.73 | 9.39 |
| EC55+0DAE | 8.91 | 8.93 | 9.42 |
| 49B3+6066 | 8.79 | 8.81 | 9.35 |
| 2D02+BF5D | 8.82 | 8.84 | 9.50 |
| 0846+E72D | 9.50 | 9.52 | 9.74 |
| 5287+0A04 | 8.87 | 8.89 | 9.58 |
| EBEF+CDF6 | 7.96 | 7.99 | 8.85 |

### Noise: the k-sweep

| function | role | cell | chosen | leakage nW | / kit _1 | Cpara fF | k rise | k fall |
|---|---|---|---|---:|---:|---:|---:|---:|
| NAND2 | LS | `rsm_nand2_ls2_x1` |  | 0.02379 | 0.41 | 2.612 |  |  |
| NAND2 | LS | `rsm_nand2_ls2_x2` | yes | 0.04986 | 0.85 | 5.027 | 0.907 | 0.946 |
| NAND2 | HS | `rsm_nand2_hs2_x1` |  | 0.03178 | 0.54 | 2.326 |  |  |
| NAND2 | HS | `rsm_nand2_hs2_x2` | yes | 0.06304 | 1.08 | 4.251 | 0.940 | 0.921 |
| NAND2 | S=1 | `rsm_nand2_s1_x1` |  | 0.03843 | 0.66 | 3.154 |  |  |
| NAND2 | S=1 | `rsm_nand2_s1_x2` | yes | 0.07447 | 1.27 | 6.122 | 0.899 | 0.909 |
| NAND2 | kit | `sg13g2_nand2_1` | yes | 0.05858 | 1.00 | 2.886 | 0.958 | 0.940 |
| NAND2 | kit | `sg13g2_nand2_2` |  | 0.1165 | 1.99 | 5.592 |  |  |
| NOR2 | LS | `rsm_nor2_ls2_x1` |  | 0.0297 | 0.55 | 2.303 |  |  |
| NOR2 | LS | `rsm_nor2_ls2_x2` | yes | 0.05799 | 1.07 | 4.199 | 0.934 | 0.931 |
| NOR2 | HS | `rsm_nor2_hs2_x1` | yes | 0.04921 | 0.91 | 2.873 | 0.974 | 0.944 |
| NOR2 | HS | `rsm_nor2_hs2_x2` |  | 0.09889 | 1.83 | 5.594 |  |  |
| NOR2 | S=1 | `rsm_nor2_s1_x1` | yes | 0.05166 | 0.96 | 3.324 | 0.962 | 0.939 |
| NOR2 | S=1 | `rsm_nor2_s1_x2` |  | 0.1052 | 1.95 | 6.464 |  |  |
| NOR2 | kit | `sg13g2_nor2_1` | yes | 0.05396 | 1.00 | 3.041 | 0.949 | 0.948 |
| NOR2 | kit | `sg13g2_nor2_2` |  | 0.1079 | 2.00 | 5.803 |  |  |

Output extreme (V) at k, rise (quiet high, pulled down) / fall (quiet low, pushed up):

| cell | k = 0.2 | k = 0.4 | k = 0.6 | k = 0.8 |
|---|---:|---:|---:|---:|
| `rsm_nand2_ls2_x2` | 1.199 / 0.002 | 1.197 / 0.004 | 1.195 / 0.007 | 1.191 / 0.016 |
| `rsm_nand2_hs2_x2` | 1.198 / 0.002 | 1.196 / 0.004 | 1.193 / 0.008 | 1.188 / 0.028 |
| `rsm_nand2_s1_x2` | 1.198 / 0.002 | 1.195 / 0.005 | 1.191 / 0.009 | 1.187 / 0.052 |
| `sg13g2_nand2_1` | 1.198 / 0.003 | 1.196 / 0.006 | 1.192 / 0.012 | 1.183 / 0.020 |
| `rsm_nor2_ls2_x2` | 1.199 / 0.001 | 1.197 / 0.003 | 1.193 / 0.006 | 1.185 / 0.007 |
| `rsm_nor2_hs2_x1` | 1.199 / 0.001 | 1.198 / 0.001 | 1.196 / 0.002 | 1.192 / 0.003 |
| `rsm_nor2_s1_x1` | 1.199 / 0.001 | 1.198 / 0.002 | 1.195 / 0.004 | 1.190 / 0.005 |
| `sg13g2_nor2_1` | 1.199 / 0.001 | 1.197 / 0.003 | 1.194 / 0.005 | 1.188 / 0.008 |


The independent noise check (`reskew.verification.noise_recheck`: bisection on k with ngspice's `.meas`, leakage from a held transient) agrees with every k and leakage above.

