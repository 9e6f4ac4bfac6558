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
| rsm_pg4_hs2_x1 | ours | 58.061 | rise | 241.2 | 254.9 | 338.7 | 359.3 | 13.851 | 231.3 | 89.07 |
| ↳ (no kit cell of this function) | | | | | | | | | | |
| rsm_pg4_hs3_x1 | ours | 58.061 | rise | 237.8 | 250.7 | 430.9 | 466.4 | 13.425 | 228.7 | 88.69 |
| ↳ (no kit cell of this function) | | | | | | | | | | |
| rsm_pg4_ls2_x1 | ours | 58.061 | fall | 188.7 | 176.2 | 465.0 | 527.3 | 11.610 | 120.3 | 58.55 |
| ↳ (no kit cell of this function) | | | | | | | | | | |
| rsm_pg4_ls3_x1 | ours | 58.061 | fall | 181.6 | 167.4 | 620.7 | 733.8 | 10.959 | 100.8 | 57.89 |
| ↳ (no kit cell of this function) | | | | | | | | | | |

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

Whole library (114 cells) at typ_1p20V_25C,slow_1p08V_125C, no cached results: extraction (unless the
note says it was cached) + operating points + transient benches, **2780 s on 2 processes** (2 cores, x86_64; taskset -c 0,1 (2 cores), fingers merged; the other 6 cores ran two helper sessions' jobs (load average 1.2 at the start, 6.1 at the end): extraction 12:12, operating points 0:46, transients 33:20; extraction included).

All fresh runs recorded (build/char/timing_*.json; CPU = user + system of the whole command, where measured with /usr/bin/time):

| cells | corners | processes | cores visible | wall s | CPU s | date | note |
|---|---|---|---|---|---|---|---|
| 114 | typ_1p20V_25C,slow_1p08V_125C | 2 | 2 | 2780 | 5442 | 2026-12-16 09:24 | taskset -c 0,1 (2 cores), fingers merged; the other 6 cores ran two helper sessions' jobs (load average 1.2 at the start, 6.1 at the end): extraction 12:12, operating points 0:46, transients 33:20; extraction included |
| 118 | typ_1p20V_25C,slow_1p08V_125C | 2 | 2 | 2557 | 4881 | 2026-12-16 11:10 | taskset -c 0,1 (2 cores), fingers merged, byte-code compiled; extraction cached, not included; the other 6 cores ran this session's own reskew lib/verify (load average 4.0 at the start, 2.0 at the end, 8-12 during) |
| 114 | typ_1p20V_25C,slow_1p08V_125C | 4 | 4 | 1895 | 5740 | 2026-12-16 06:49 | load average 17.0 at the start, 5.5 at the end (8-core machine shared with other sessions); extraction cached, not included (114 netlists reused: see the extraction-only row); taskset -c 4-7 --jobs 4, not 2 cores, to finish before the session's deadline; before the folded fingers were merged (netlist of every finger) |
| 114 | typ_1p20V_25C,slow_1p08V_125C | 8 | 8 | 1170 | 6318 | 2026-12-16 07:19 | load average 7.7 at the start, 7.1 at the end (8-core machine shared with other sessions); extraction of 13 cells included; before the folded fingers were merged (netlist of every finger) |
| 114 | typ_1p20V_25C,slow_1p08V_125C | 8 | 8 | 2998 | 18602 | 2026-12-16 04:52 | before: commit 0d1c776 (fixed step ceiling over whole multi-copy decks), from its report; load average 10-30 |
| 114 | (extraction only) | 2 | 2 | 1376 | 1219 | 2026-12-16 05:51 | kpex --2.5D of all 114 cells, taskset -c 0,1, /usr/bin/time: user 1155 s + system 64 s; load average 9-31; the same extractions the run above reused; before the folded fingers were merged (netlist of every finger) |

Target: the whole library at both corners in under 20 minutes on 2 cores: **NOT met** on this run (2780 s wall on 2 cores, 5442 CPU-s; taskset -c 0,1 (2 cores), fingers merged; the other 6 cores ran two helper sessions' jobs (load average 1.2 at the start, 6.1 at the end): extraction 12:12, operating points 0:46, transients 33:20; extraction included).
