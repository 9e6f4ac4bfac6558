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
| rsm_pg4_hs2_x1 | ours | 61.690 | rise | 239.5 | 252.7 | 359.5 | 367.6 | 13.147 | 228.8 | 87.68 |
| ↳ (no kit cell of this function) | | | | | | | | | | |
| rsm_pg4_hs3_x1 | ours | 61.690 | rise | 236.2 | 248.9 | 465.5 | 505.3 | 12.574 | 225.4 | 87.51 |
| ↳ (no kit cell of this function) | | | | | | | | | | |
| rsm_pg4_ls2_x1 | ours | 61.690 | fall | 201.4 | 190.8 | 462.7 | 523.2 | 11.181 | 95.9 | 58.06 |
| ↳ (no kit cell of this function) | | | | | | | | | | |
| rsm_pg4_ls3_x1 | ours | 61.690 | fall | 187.1 | 178.4 | 634.1 | 725.3 | 10.527 | 72.0 | 57.19 |
| ↳ (no kit cell of this function) | | | | | | | | | | |

## Against the kit cells Yosys maps the same function to (typ, slew 0.0966 ns, load 0.0234 pF)

The kit has no one cell of these functions. Kit: the cell's logic (`function` of our Liberty) mapped by
Yosys (`synth; abc -liberty` with the kit's `sg13g2_stdcell_typ_1p20V_25C.lib`), timed by OpenSTA on the
same Liberty (inputs ramped with the common slew, each output loaded with the common load): the worst
arrival of the evaluate edge at any output. Ours: worst arc from our benches on the kpex netlist.

| cell | area um2 | eval | eval delay ps | kit cells (Yosys/abc) | kit area um2 | kit eval delay ps | area ratio | delay ratio |
|---|---|---|---|---|---|---|---|---|
| rsm_pg4_hs2_x1 | 61.690 | rise | 239.5 | sg13g2_nand2b_1 + sg13g2_nand3_1 + sg13g2_nor4_1 + sg13g2_o21ai_1 + sg13g2_or4_1 | 52.618 | 408.7 | 1.17 | 0.59 |
| rsm_pg4_hs3_x1 | 61.690 | rise | 236.2 | sg13g2_nand2b_1 + sg13g2_nand3_1 + sg13g2_nor4_1 + sg13g2_o21ai_1 + sg13g2_or4_1 | 52.618 | 408.7 | 1.17 | 0.58 |
| rsm_pg4_ls2_x1 | 61.690 | fall | 201.4 | sg13g2_a21o_1 + sg13g2_a221oi_1 + sg13g2_and3_1 + sg13g2_nand2_1 | 47.174 | 307.4 | 1.31 | 0.66 |
| rsm_pg4_ls3_x1 | 61.690 | fall | 187.1 | sg13g2_a21o_1 + sg13g2_a221oi_1 + sg13g2_and3_1 + sg13g2_nand2_1 | 47.174 | 307.4 | 1.31 | 0.61 |

## Logical effort of the S = 1 NAND2 and NOR2

Delay (mean of the rise and fall 50 % delays, input slew 0.0966 ns, typ) against electrical fanout
h = C_load / C_in for h = 1, 2, 3, 4, 5, 6, least-squares line per input; g = slope / slope
of the reference inverter. The library has no inverter of its own, so the reference is the kit's
`sg13g2_inv_1` (Wp/Wn = 1.12/0.74 = 1.51, our sizing ratio is 1.505), extracted and simulated the same way.

| cell | input | C_in fF | slope ps/h | parasitic ps | g measured | g textbook |
|---|---|---|---|---|---|---|
| sg13g2_inv_1 | A | 4.097 | 11.14 | 48.1 | 1.000 | 1 |

## Time

Whole library (4 cells) at typ_1p20V_25C,slow_1p08V_125C, no cached results: extraction (unless the
note says it was cached) + operating points + transient benches, **1213 s on 2 processes** (8 cores, x86_64; load average 2.8 at the start, 2.9 at the end (8-core machine shared with other sessions); extraction included; CPU not counted (the pools' forkserver workers were not seen until 3c31bcd)).

All fresh runs recorded (build/char/timing_*.json; CPU = user + system of the whole command, where measured with /usr/bin/time):

| cells | corners | processes | cores visible | wall s | CPU s | date | note |
|---|---|---|---|---|---|---|---|
| 4 | typ_1p20V_25C,slow_1p08V_125C | 2 | 8 | 1213 | – | 2026-12-17 04:21 | load average 2.8 at the start, 2.9 at the end (8-core machine shared with other sessions); extraction included; CPU not counted (the pools' forkserver workers were not seen until 3c31bcd) |

Target: the whole library at both corners in under 20 minutes on 2 cores: **met**: 1110 s on 2 cores, 2191 CPU-s, 2026-12-17 (`benches/char_time.py`, `benches/char_time.result.yaml`).
