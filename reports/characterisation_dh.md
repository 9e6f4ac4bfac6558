# Characterisation

Written by `reskew char --report` from the runs made by this code; re-run it to regenerate.

Method: each cell's GDS is extracted with klayout-pex (`kpex --2.5D`, transistors and parasitic
capacitances), and ngspice runs the benches of `reskew/verification/simulate.py` on that netlist,
ports connected by name: linear input ramps whose 20-80 % time is the table's slew, delay 50-50 %,
transition 20-80 % (the kit's Liberty conventions), both output edges of every arc in one run,
energy from each copy's own VDD source, input capacitance from the charge the input edge draws.
Side inputs: the first vector (binary order) that makes the output sensitive to the switching input.

## Against the nearest kit cell (typ: mos_tt, 1.20 V, 25 C; slew 0.0966 ns, load 0.0234 pF)

Per cell the worst (largest) value over its arcs. Evaluation edge: fall for LS and S = 1, rise for HS;
the reset edge is the other one. *kit (ours)* is the kit cell extracted and simulated with exactly the
same benches; *kit (lib)* is the value in the kit's own `sg13g2_stdcell_typ_1p20V_25C.lib` (its leakage
is `cell_leakage_power`, ours the mean over the input states). Energy: drawn from VDD over one rise
plus one fall of the output, load included.

| cell | source | area um2 | eval | d_eval ps | t_eval ps | d_reset ps | t_reset ps | Cin fF | leak pW | energy fJ |
|---|---|---|---|---|---|---|---|---|---|---|
| rsm_nor6_ls2_x1 | ours | 32.659 | fall | 159.4 | 147.1 | 455.6 | 480.3 | 5.545 | 62.0 | 61.01 |
| ↳ (no kit cell of this function) | | | | | | | | | | |
| rsm_nor6_ls2_x2 | ours | 76.205 | fall | 123.4 | 101.2 | 333.8 | 304.0 | 10.779 | 124.0 | 91.28 |
| ↳ (no kit cell of this function) | | | | | | | | | | |
| rsm_nor6_ls3_x1 | ours | 32.659 | fall | 147.2 | 133.8 | 610.5 | 680.8 | 4.454 | 41.9 | 54.65 |
| ↳ (no kit cell of this function) | | | | | | | | | | |
| rsm_nor6_ls3_x2 | ours | 32.659 | fall | 141.4 | 122.8 | 387.4 | 388.8 | 7.063 | 82.0 | 68.96 |
| ↳ (no kit cell of this function) | | | | | | | | | | |
| rsm_pg4_hs2_x1 | ours | 58.061 | rise | 241.2 | 254.9 | 338.7 | 359.3 | 13.851 | 231.3 | 89.07 |
| ↳ (no kit cell of this function) | | | | | | | | | | |
| rsm_pg4_hs3_x1 | ours | 58.061 | rise | 237.8 | 250.7 | 430.9 | 466.4 | 13.425 | 228.7 | 88.69 |
| ↳ (no kit cell of this function) | | | | | | | | | | |
| rsm_pg4_ls2_x1 | ours | 58.061 | fall | 188.7 | 176.2 | 465.0 | 527.3 | 11.610 | 120.3 | 58.55 |
| ↳ (no kit cell of this function) | | | | | | | | | | |
| rsm_pg4_ls3_x1 | ours | 58.061 | fall | 181.6 | 167.4 | 620.7 | 733.8 | 10.959 | 100.8 | 57.89 |
| ↳ (no kit cell of this function) | | | | | | | | | | |

## Against the kit cells that build the same function (typ, slew 0.0966 ns, load 0.0234 pF)

The kit has no one cell of these functions. Ours: worst arc from our benches on the kpex netlist.
Kit chain: from the kit's own typ Liberty (not simulated here): the first stage's worst arc into the
second stage's largest input capacitance, its output transition into the second stage, into the
common load; delays added. Evaluate edge: the LS NOR's output fall (one input rising).

| cell | area um2 | eval delay ps | kit chain | chain area um2 | chain eval delay ps (stage 1 + stage 2) | area ratio | delay ratio |
|---|---|---|---|---|---|---|---|
| rsm_nor6_ls2_x1 | 32.659 | 159.4 | sg13g2_nor3_1 x2 + sg13g2_and2_1 (the same function (NOR6); output falls) | 27.216 | 191.3 (63.6 + 127.7) | 1.20 | 0.83 |
| rsm_nor6_ls2_x1 | 32.659 | 159.4 | sg13g2_nor3_1 x2 + sg13g2_nand2_1 (the issue's alternative; it computes OR6, the complement; output rises) | 25.402 | 167.2 (64.9 + 102.3) | 1.29 | 0.95 |
| rsm_nor6_ls2_x2 | 76.205 | 123.4 | sg13g2_nor3_1 x2 + sg13g2_and2_1 (the same function (NOR6); output falls) | 27.216 | 191.3 (63.6 + 127.7) | 2.80 | 0.65 |
| rsm_nor6_ls2_x2 | 76.205 | 123.4 | sg13g2_nor3_1 x2 + sg13g2_nand2_1 (the issue's alternative; it computes OR6, the complement; output rises) | 25.402 | 167.2 (64.9 + 102.3) | 3.00 | 0.74 |
| rsm_nor6_ls3_x1 | 32.659 | 147.2 | sg13g2_nor3_1 x2 + sg13g2_and2_1 (the same function (NOR6); output falls) | 27.216 | 191.3 (63.6 + 127.7) | 1.20 | 0.77 |
| rsm_nor6_ls3_x1 | 32.659 | 147.2 | sg13g2_nor3_1 x2 + sg13g2_nand2_1 (the issue's alternative; it computes OR6, the complement; output rises) | 25.402 | 167.2 (64.9 + 102.3) | 1.29 | 0.88 |
| rsm_nor6_ls3_x2 | 32.659 | 141.4 | sg13g2_nor3_1 x2 + sg13g2_and2_1 (the same function (NOR6); output falls) | 27.216 | 191.3 (63.6 + 127.7) | 1.20 | 0.74 |
| rsm_nor6_ls3_x2 | 32.659 | 141.4 | sg13g2_nor3_1 x2 + sg13g2_nand2_1 (the issue's alternative; it computes OR6, the complement; output rises) | 25.402 | 167.2 (64.9 + 102.3) | 1.29 | 0.85 |

## Against the kit cells Yosys maps the same function to (typ, slew 0.0966 ns, load 0.0234 pF)

The kit has no one cell of these functions. Kit: the cell's logic (`function` of our Liberty) mapped by
Yosys (`synth; abc -liberty` with the kit's `sg13g2_stdcell_typ_1p20V_25C.lib`), timed by OpenSTA on the
same Liberty (inputs ramped with the common slew, each output loaded with the common load): the worst
arrival of the evaluate edge at any output. Ours: worst arc from our benches on the kpex netlist.

| cell | area um2 | eval | eval delay ps | kit cells (Yosys/abc) | kit area um2 | kit eval delay ps | area ratio | delay ratio |
|---|---|---|---|---|---|---|---|---|
| rsm_pg4_hs2_x1 | 58.061 | rise | 241.2 | sg13g2_nand2b_1 + sg13g2_nand3_1 + sg13g2_nor4_1 + sg13g2_o21ai_1 + sg13g2_or4_1 | 52.618 | 408.7 | 1.10 | 0.59 |
| rsm_pg4_hs3_x1 | 58.061 | rise | 237.8 | sg13g2_nand2b_1 + sg13g2_nand3_1 + sg13g2_nor4_1 + sg13g2_o21ai_1 + sg13g2_or4_1 | 52.618 | 408.7 | 1.10 | 0.58 |
| rsm_pg4_ls2_x1 | 58.061 | fall | 188.7 | sg13g2_a21o_1 + sg13g2_a221oi_1 + sg13g2_and3_1 + sg13g2_nand2_1 | 47.174 | 307.4 | 1.23 | 0.61 |
| rsm_pg4_ls3_x1 | 58.061 | fall | 181.6 | sg13g2_a21o_1 + sg13g2_a221oi_1 + sg13g2_and3_1 + sg13g2_nand2_1 | 47.174 | 307.4 | 1.23 | 0.59 |

## Logical effort of the S = 1 NAND2 and NOR2

Delay (mean of the rise and fall 50 % delays, input slew 0.0966 ns, typ) against electrical fanout
h = C_load / C_in for h = 1, 2, 3, 4, 5, 6, least-squares line per input; g = slope / slope
of the reference inverter. The library has no inverter of its own, so the reference is the kit's
`sg13g2_inv_1` (Wp/Wn = 1.12/0.74 = 1.51, our sizing ratio is 1.505), extracted and simulated the same way.

| cell | input | C_in fF | slope ps/h | parasitic ps | g measured | g textbook |
|---|---|---|---|---|---|---|
| sg13g2_inv_1 | A | 4.095 | 11.11 | 48.1 | 1.000 | 1 |

## Time

Whole library (8 cells) at typ_1p20V_25C,slow_1p08V_125C, no cached results: extraction (unless the
note says it was cached) + operating points + transient benches, **2120 s on 2 processes** (6 cores, x86_64; load average 9.6 at the start, 15.5 at the end (8-core machine shared with other sessions); extraction included).

All fresh runs recorded (build/char/timing_*.json; CPU = user + system of the whole command, where measured with /usr/bin/time):

| cells | corners | processes | cores visible | wall s | CPU s | date | note |
|---|---|---|---|---|---|---|---|
| 8 | typ_1p20V_25C,slow_1p08V_125C | 2 | 6 | 2120 | 3930 | 2026-12-16 10:09 | load average 9.6 at the start, 15.5 at the end (8-core machine shared with other sessions); extraction included |

Target: the whole library at both corners in under 20 minutes on 2 cores: **NOT met**. The whole-library run used 3930 CPU-seconds, so 2 cores need at least 1965 s (0.5 h) (an estimate: CPU time / 2, not a 2-core run of the whole library).
