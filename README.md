# reskew-mill

A Python layout synthesiser for **monotonic static CMOS** (MS-CMOS) standard cells in the IHP SG13G2 open PDK:
low-skewed (LS, fast fall) and high-skewed (HS, fast rise) gates at skew ratio S = 1, 2, 3 and drives x1/x2,
generated from a rule table read from the kit and a transistor-level description. No hand-drawn cells.

## Two commands (fresh machine)

```sh
make lib    # main job: makes the venv if missing, builds every cell of cells.toml, verifies them, writes reports/cells.md,
            # then every view (`reskew lib --views all`: LEF, extraction, Liberty typ/slow, Verilog, datasheets; cached)
make test   # makes the venv if missing and runs every test (pytest)
```

Both need the kit at `$PDK_ROOT` (default `/opt/pdk`, with `ihp-sg13g2` under it) and `$PYTHON_EXE`, the Python
the kit's `run_drc.py`/`run_lvs.py` run with (it has klayout, pandas, docopt). `.ci/run` calls `make test`.

The venv is Python 3.12 (pyenv's 3.12.1, `python3.12 -m venv`), packages installed with `uv` from the fully pinned
`requirements.lock` (made from `pyproject.toml` by `make lock`), then `ihp-gdsfactory==2.0.1` with `--no-deps`.
Substitution: **scikit-rf is pinned to 1.13.0**, not the newest 2.x: `sax` (required by `gplugins[sax]~=2.1.0`)
accepts only `scikit-rf>=1.8,<2`.

Generated files go under the git-ignored `build/` (`build/gds/<cell>.gds`, `build/cdl/<cell>.cdl`, DRC/LVS run
folders under `build/verify/`).

## Command line

```sh
reskew rules --from-kit > rules/sg13g2.yaml       # the rule table, read from the kit
reskew synth nand2 --skew ls --s 2 --drive 1      # writes build/gds/rsm_nand2_ls2_x1.gds and build/cdl/..., prints the paths
reskew synth nor2 --skew hs --s 3 --drive 2 --plan   # the sizing and placement plan; writes nothing
reskew lib [--set cells.toml]                     # every cell of the set
reskew verify --report reports/cells.md           # kit DRC (alone + abutment arrays) and kit LVS of every cell
```

Every drawing command takes `--rules FILE` (default: the committed `rules/sg13g2.yaml`). Bad input (unknown
function, S outside 1..3, drive not 1 or 2, a rules file that is missing, malformed or lacks a needed rule, a
missing `$PDK_ROOT`) gives one line on stderr naming the problem, exit status 2, and nothing written.

From Python:

```python
from reskew import synth
c = synth.cell("nand2", skew="ls", s=2, drive=1, height=1)   # a gdsfactory Component (activates ihp-gdsfactory's PDK)
b = synth.build("nand2", "ls", 2, 1)                         # plain data: sizing spec, placement, geometry, CDL text
```

`synth.build` keeps each drawn cell in `build/cellcache/`, keyed by the request, every rule value and the source of
the drawing stages (a changed rule or drawing module is a miss; `tests/test_build_cache.py`): a pg4 takes ~45 s to
draw and one test run builds the library several times.

## Cells

Names: `rsm_<function>_<ls|hs><S>[c]_x<drive>`; at S = 1 LS and HS are the same balanced cell, `rsm_<function>_s1_x<drive>`;
`c` marks the clocked-precharge variant. The set is `cells.toml` (118 cells: 114 of one row, 4 two-row NOR6); the four radix-4 P/G blocks (two rows) are their own set, `cells_pg4.toml` (see Double-height cells). Pins follow the kit's names.

| function | inputs → outputs | logic | variants × drives |
|---|---|---|---|
| nand2 | A B → Y | Y = !(A·B) | s1 ls2 ls3 hs2 hs3 × x1 x2 |
| nand3 | A B C → Y | Y = !(A·B·C) | s1 ls2 ls3 hs2 hs3 × x1 x2 |
| nand4 | A B C D → Y | Y = !(A·B·C·D) | s1 ls2 ls3 hs2 hs3 × x1 x2 |
| nor2 | A B → Y | Y = !(A+B) | s1 ls2 ls3 hs2 hs3 × x1 x2 |
| nor3 | A B C → Y | Y = !(A+B+C) | s1 ls2 ls3 hs2 hs3 × x1 x2 |
| aoi21 | A1 A2 B1 → Y | Y = !(A1·A2 + B1) | s1 ls2 ls3 hs2 hs3 × x1 x2 |
| oai21 | A1 A2 B1 → Y | Y = !((A1+A2)·B1) | s1 ls2 ls3 hs2 hs3 × x1 x2 |
| aoi22 | A1 A2 B1 B2 → Y | Y = !(A1·A2 + B1·B2) | s1 ls2 ls3 hs2 hs3 × x1 x2 |
| oai22 | A1 A2 B1 B2 → Y | Y = !((A1+A2)·(B1+B2)) | s1 ls2 ls3 hs2 hs3 × x1 x2 |
| nand2 clocked LS | A B CLK → Y | Y = !(A·B); PMOS precharge stack pulls Y high while CLK = 0 | ls2c ls3c × x1 x2 |
| nor2 clocked LS | A B CLK → Y | Y = !(A+B); PMOS precharge stack pulls Y high while CLK = 0 | ls2c ls3c × x1 x2 |
| nand2 clocked HS | A B CLKN → Y | Y = !(A·B); NMOS precharge stack pulls Y low while CLKN = 1 | hs2c hs3c × x1 x2 |
| nor2 clocked HS | A B CLKN → Y | Y = !(A+B); NMOS precharge stack pulls Y low while CLKN = 1 | hs2c hs3c × x1 x2 |
| pg2 LS (`rsm_pg2_ls<S>_x<d>`) | G1 P1 G0 P0 → GN PN | GN = !(G1 + P1·G0), PN = !(P1·P0) | ls2 ls3 × x1 x2 |
| pg2 HS (`rsm_pg2_hs<S>_x<d>`) | G1N P1N G0N P0N → G P | G = !(G1N·(P1N + G0N)), P = !(P1N + P0N) | hs2 hs3 × x1 x2 |
| nor6 LS, two rows (`rsm_nor6_ls<S>_x<d>`) | A B C D E F → Y | Y = !(A+B+C+D+E+F) | ls2 ls3 × x1 x2 |
| pg4 LS, two rows (`rsm_pg4_ls<S>_x<d>`) | G3 P3 G2 P2 G1 P1 G0 P0 → GN PN | GN = !(G3 + P3·G2 + P3·P2·G1 + P3·P2·P1·G0), PN = !(P3·P2·P1·P0) | ls2 ls3 × x1 x2 | (own set `cells_pg4.toml`)|
| pg4 HS, two rows (`rsm_pg4_hs<S>_x<d>`) | G3N P3N G2N P2N G1N P1N G0N P0N → G P | the dual: G = !(G3N·(P3N + G2N·(P2N + G1N·(P1N + G0N)))), P = !(P3N+P2N+P1N+P0N) | hs2 hs3 × x1 x2 | (own set `cells_pg4.toml`)|

Precharge devices are a stack of two, longer than the logic devices (`PRECHARGE_SIZE` in `reskew/netlist/sizing.py`;
the plan prints W and L): PMOS (LS) W = 1.20 µm, L = 0.17 µm; NMOS (HS) W = 0.80 µm, L = 0.26 µm per x1 device.
`benches/precharge.py` shows in ngspice (typ, 1.2 V, 0.0234 pF, 1 GHz clock) that the stack alone precharges Y
within the 500 ps reset half-period: worst 451 ps (LS x1) and 271 ps (HS x1); with the whole cell, worst 322 ps
(`benches/precharge.result.yaml`). Results per cell (width, area against the nearest kit cell,
transistor sizes, DRC, LVS, generation time, and every missed width target with what sets the width):
`reports/cells.md`.

## Double-height cells (issue 7)

Functions drawn on two rows (`DOUBLE_HEIGHT` in `reskew/netlist/topology.py`) are ordinary members of `cells.toml`
(the group `nor6` × `ls2 ls3` × `x1 x2`): `reskew lib`, `reskew verify`, `reskew char`, `make test` and `make block`
treat them like every other cell, with nothing per cell. A new two-row function joins by adding its group to
`cells.toml`. **The pg4 cells (x1 and x2) are their own set, `cells_pg4.toml`** (views in `lib/pg4/`, report
`reports/characterisation_pg4.md`; `tests/test_double_height.py` gates their kit DRC alone and in the double-height
arrays, kit LVS and post-extraction function at typ and slow). They were in `cells.toml` for one CI run
(2026-12-16, clean clone, `taskset -c 0,1`: 45:54 wall), which failed twice because of them: with Cnt_f or Cnt_c
loosened below the kit's value (`tests/test_rule_sensitivity.py`) the drawer found no Metal2 level for the P2 link of
`rsm_pg4_ls2_x1`, so the library could not be drawn under the loosened table; and the all-cells block with them took
535 s against its 8-minute budget (447 s in a separate 2-core run). The first is fixed (branch pg4b, below: the four
x1 route under Cnt_f - 0.05, Cnt_c - 0.04 and Cnt_f + 0.05, and `tests/test_rule_sensitivity.py` with them added to
`cells.toml` passes: 3 passed in 656 s, against 285 s for the 118 cells, one process on 4 cores, no build
cache); they stay their own set because the block's budget was not measured again with them, and because a pg4 x2
takes 13-41 min of one core to draw from an empty build cache (every Metal2 style is tried, and fails, before the
Metal3 links: below). **CI cost:** from a clean clone `tests/test_double_height.py` now draws the four x2 too
(about 114 min of one core, measured one build each, below), far over CI's 60-minute budget unless
`build/cellcache/` is kept between runs; not measured in a CI run.

| function | inputs → outputs | logic | variants × drives | state |
|---|---|---|---|---|
| nor6 (LS only) | A B C D E F → Y | Y = !(A+B+C+D+E+F) | ls2 ls3 × x1 x2 | in `cells.toml`, DRC/LVS/function clean, in the all-cells block |
| pg4 LS | G3 P3 G2 P2 G1 P1 G0 P0 → GN PN | GN = !(G3 + P3·G2 + P3·P2·G1 + P3·P2·P1·G0), PN = !(P3·P2·P1·P0) | ls2 ls3 × x1 x2 | in `cells_pg4.toml`, DRC/LVS/function clean (x2: input links on Metal3); not in the block (see above) |
| pg4 HS | G3N P3N G2N P2N G1N P1N G0N P0N → G P | G = !(G3N·(P3N + G2N·(P2N + G1N·(P1N + G0N)))), P = !(P3N+P2N+P1N+P0N) | hs2 hs3 × x1 x2 | in `cells_pg4.toml`, DRC/LVS/function clean (x2: input links on Metal3); not in the block |

- **Row template** `RowTemplate(2, ("VSS", "VDD", "VSS"))`: 7.56 µm, VSS on both outer rails, VDD on the middle one.
  The lower row is drawn as a single-height row (same frame, same fixed NWell edge, same ties) and mirrored about the
  VDD rail into the upper row, so the cell meets single-height rows on both sides (R0 below, MX above) and is itself
  symmetric about its middle. The two rows are **parallel copies of the whole gate at half of every width**
  (`sizing.split_rows`; a half under the contact floor is raised to it, and the plan says so), each row with its own
  inner nodes. **Each poly gate runs straight on through the middle rail**, so an input is one poly line over both
  rows (pads in both gaps); the n+ well tie under the middle rail is cut Gat_d clear of every gate (pieces below Act_d
  between two gates are left out; the first and last gate keep Act_d of tie to the cell edge; contacts at the site
  centres where they keep Cnt_c/Cnt_f, else one centred). **Each output rises on Metal2** over its crossing bar from the
  gate-contact row to the middle rail (the mirror continues it); the bar keeps Mn_b from any track of the last column.
  The two VSS rails are not joined by metal inside the cell (only through the substrate ties, and by the rows in a
  block): each carries its own `VSS` label (`CellGeometry.rail_labels`), and the LEF's VSS pin holds both rails.
  The LEF-against-GDS check (`reskew/verification/lefcheck.py`) takes every piece labelled with a pin's name as that
  pin; without the upper label it found that rail "neither pin nor OBS" in all four NOR6.
- **Site**: `lib/rsm.lef` declares `SITE rsm_DoubleSite` (0.48 × 7.56, CLASS CORE, SYMMETRY Y) next to `CoreSite`
  whenever the set holds a cell twice the row height (`reskew/views/lef.py`, `site_of`); two-row macros name it.
  OpenROAD reads the LEF after the kit's with no warning. With `initialize_floorplan -site CoreSite
  -additional_sites rsm_DoubleSite` it makes rows of both sites and puts a two-row cell only on a double row that
  starts on an R0 `CoreSite` row (VSS below). OpenROAD also uses MX double rows; since the cell is mirror-symmetric
  about its VDD rail, an MX instance has the same rails (VSS, VDD, VSS).
- **Verification**: `arrays.py` puts two-row cells alone and into one more array,
  `"abut: double-height beside and between rows"`: in both bands each cell between single-height cells (kit
  inv_1/nand2_1 and the first two of ours; the upper row flipped), all of them side by side, a second band stacked
  on the first (sharing its top VSS), a single row flipped about VSS below and a normal row above. Results per cell
  are in `reports/cells.md`, `reports/characterisation.md` and `reports/signoff.md` with every other cell.
- **Tests**: the library-wide gates cover them (`tests/test_library_signoff.py`: kit DRC alone and in every array
  including the double-height one, kit LVS; `tests/test_lef_against_gds.py`: LEF against each rebuilt GDS;
  `tests/test_function_signoff.py`: post-extraction function with
  `tests/cases/vectors/nor6_ls.txt`; `tests/test_views_char.py`: LEF = regenerated, Liberty and Verilog lists).
  `tests/test_double_height.py` reads the two-row cells from `cells.toml` and checks only what is theirs: 7.56 µm
  in the sign-off, rails VSS/VDD/VSS (one cell per function), NOR6 refused as HS and on one row, the LEF's two-row
  site named by exactly the two-row macros, and OpenROAD placing all of them (with kit inv_1/nand2_1) on VSS-below
  rows with `check_placement` clean (the same check as the block's step `rows`).
- **Damage test**: `damage.cut_gate` cuts a gate between its pad and the pad's own nmos, the nearest nmos gate along
  the unbroken poly line (`damage.nmos_gate_pads`): below the pad in a single row and in the lower row of a two-row
  cell, above it in the upper (mirrored) row; on the 114 single-height cells it picks exactly the pads the earlier
  "nmos below" rule picked. The post-extraction function variant of that damage picks only unfolded single-row cells
  (in a folded or two-row cell the cut copy's twin still does the work). The label swap picks only the functions in
  `ASYMMETRIC` (not NOR6, which is symmetric in its inputs).
- **pg4 (x1 on Metal2; x2 with its input links on Metal3, see below).** In the plain two-copies scheme each row must route GN, PN, the inner
  nodes of the factored network (LS nmos: n_1, n_2; LS pmos: p_1, p_2, p_3; HS the other way round) and three
  Metal2 links (P3, P2, P1 each drive a gate of the GN and of the PN network), and about two Metal2 tracks fit per
  diffusion row. Three additions make it route. The first two are tried **only where the drawing without them
  fails**, the third only for a two-output cell on two rows (pg4 alone), so every cell that routed before is drawn
  exactly as before (all 114 single-height cells and the 4 NOR6 built before and after, merged polygons per layer,
  labels and CDL hashed: identical):
  1. **Metal1 jumpers** (`geometry._route_with_jumpers`): inner nets of a diffusion row joined by a horizontal
     Metal1 line (M1_a wide) between the row's straps and the gate-contact row, M1_b from both; the jumpered net's
     straps rise (n) or drop (p) to it, every other net's Metal2 track keeps its straps M1_b clear of it. Nets whose
     spans share no column can share the jumper line; the most nets first.
  2. **Input links drawn once** (`geometry._stack_split_links`): every gate runs through both rows, so two gates of
     one input need joining only once in the cell. The links are shared out between the rows (each row otherwise
     as the mirror of the other: rails, ties, wells, devices and pads are mirror images; the Metal1/Metal2 routing of
     the two rows may differ).
  3. **Crowding-ranked orders** (`euler.crowding_orders`, only for a two-output cell on two rows): each output's
     network searched over every order (fewest breaks and one more), the second output's on the left; ranked by
     crowding (per diffusion row the most multi-contact net spans over one column, plus the Metal2 links), then
     breaks; the best 6 are drawn (folded: each output's network as its own copies side by side). The track router now walks the net orders depth first, dropping an order's
     prefix once a net finds no track (the same first order as the full walk over every permutation, found sooner).
  Result: `rsm_pg4_{ls2,ls3,hs2,hs3}_x1`, 16 sites (7.68 µm) x 7.56 µm = 58.06 µm², one diffusion break per row;
  LS: the pmos row's p_2, p_3 on jumpers, P1 linked in the lower row and P2, P3 in the upper; HS: n_2, n_3 on jumpers
  in the upper row, the links shared the same way (each cell's notes: `reskew verify --set cells_pg4.toml`). Kit DRC 0 alone and
  in the arrays, kit LVS match, post-extraction function with all 256 vectors at typ and slow. With every gate pad
  reserved for a router's Via1 landing both ways (the first access mode tried) none of the 6 candidates routes
  (measured on ls2/ls3 x1), so a looser mode is used and generating one takes 40-55 s (every candidate is first
  tried, and fails, in the stricter modes).
  Against the kit (Yosys `synth; abc -liberty` on the kit's typ Liberty; `charreport.mapped_kit_timing`): LS maps
  to a21o_1 + a221oi_1 + and3_1 + nand2_1 = 47.17 µm² (ours 1.23x), HS to nand2b_1 + nand3_1 + nor4_1 + o21ai_1 +
  or4_1 = 52.62 µm² (ours 1.10x). Evaluate-edge delay at typ, slew 0.0966 ns, load 0.0234 pF (worst arc, ours
  extracted; kit: OpenSTA on its Liberty, worst output): LS2/LS3 x1 188.7/181.6 ps (fall) against 307.4 ps,
  HS2/HS3 x1 241.2/237.7 ps (rise) against 408.7 ps (`reports/characterisation_pg4.md`). The reset edges are slower
  (LS2 465 ps, LS3 621 ps, HS2 339 ps, HS3 431 ps), as skewing intends.
  **x2 on Metal2 alone: not built** (history; x2 is built with Metal3 links, at the end of this list). At x2 every half-width nmos device (1.6 µm) is folded x2, so a row holds 22 gate columns
  and each of P3, P2, P1 drives four gates. With the whole-gate copies or the fingers style no x2 variant gave an
  answer within 15 min of search; with each output's network folded as its own copies ("group copies", the style
  for this case before pg4b) one drawing of `rsm_pg4_hs2_x2` took 379 s and failed with "no Metal2 level free for the link of
  input P3N (also with the input links shared out between the two rows)"; `rsm_pg4_ls2_x2` gave no answer for its
  first drawing in 10 min. Ways on, not tried: links for an input's four gates on Metal1 jumpers too (the same
  channel as the inner nets), or gates of one input made neighbours (Metal1 bridge, no link), e.g.
  the PN chain's P3 next to the GN network's P3, paid for with diffusion breaks.
  **Under other rule tables (branch pg4b).** Three more steps, each tried only where nothing before it routes
  (`synth._narrowest`), so the 118 cells of `cells.toml` and the four pg4 x1 at the kit's values hash identically
  (`benches/geometry_hash.py`, before and after):
  4. **Link room** (`draw(..., link_room)`): with Cnt_f 0.05 below the kit's value the contacted pitch (0.41 µm) is
     narrower than two link stubs side by side need (V1_a + 2·Mn_c1 + Mn_b = 0.50 µm), so no link level was free.
     Every gate beside a gate of another input, one of them linked, takes the stub pitch; the other gates keep the
     contacted pitch (so the cell still fails Cnt.f under that table, as the test wants). The plan says how many.
     16 sites, as at the kit's values.
  5. **A short nmos row lends its room to the pmos** (`row.lend_to_pmos`): with Cnt_c 0.04 below, the strap overhang
     grows, `gap_min` with it, and the pmos budget falls to 1.185 µm: the HS pg4's 1.205 µm pmos folds x2, and no
     folded drawing routes. Where the widest nmos finger leaves the gap free, the pmos may reach down to NW_c inside
     the fixed well edge (here 2.06 instead of 2.155 µm), and the cell stays one finger; tried before step 4.
     The LS pg4 need neither under Cnt_c - 0.04. With Cnt_f 0.05 above the kit's value all four route as before
     (18 sites). One drawing each, uncached, two at a time on 4 cores (ls2/ls3/hs2/hs3 x1): Cnt_f - 0.05
     16.7/25.5/15.8/13.7 s, Cnt_c - 0.04 17.2/22.7/38.5/63.6 s, Cnt_f + 0.05 27.4/25.4/17.0/8.9 s.
  6. **Independent track groups** (router): the nets of a row whose track options cannot come within Mn_b of each
     other are walked depth first group by group (same tracks: the hashes above); a crowded row now fails in about
     0.5 s instead of walking every order of 8 nets for minutes.
  **x2, measured on pg4b (not built on Metal2).** With an even fold the two-row two-output cells now take "fingers"
  placements (`euler.crowding_loop_orders`: each device as X g Y g X, orders searched for those loops, 5 breaks),
  which leave only the three P links, but the inner nodes then span strips: each diffusion row needs about three
  Metal2 levels plus the links. Of the best 300 such orders (by crowding) of `rsm_pg4_hs2_x2`, none routes its
  tracks even with no link drawn (bias 0, +1, -1); of `rsm_pg4_ls2_x2`'s best 14 none either (and its first
  candidates not at pad positions a quarter, half and three quarters of the way low either). A whole drawing now
  fails in 52 s (hs2_x2) / 181 s (ls2_x2).
  The group copies (the earlier style) route their tracks with no links drawn (ls2_x2: 6 of 6 candidates at bias 0
  or -1, 0.1 s), but need 6 links (P3, P2, P1 over both networks, G0, G1, G2 between the copies): with the links cut
  into pieces between consecutive gates (12 pieces) and shared out greedily between the rows, no candidate routed
  (bias -1: "no Metal2 level for P3" after 30 s; bias 0: over 120 s), so that code was not kept. Ways on, not
  tried: Metal3 for the joins between the copies; the pieces assigned by a search rather than greedily.
  **x2, measured again (this session, `benches/pg4x2_link_capacity.py`).** One row of the group-copies style
  (candidate 0, loosest access mode, shared top rail), every subset of the six links drawn: at most **two links
  fit a row** (ls2_x2 bias 0: any two, no three, 226 s; bias -1: one; hs2_x2 bias +1: two; ls3/hs3 the same), and
  no split of the six between the two rows routes. Also measured, no route: whole-gate copies with the path
  mirrored (P1N/P1 find no Metal2 level, 25-78 s); each input's GN and PN gates made neighbours (40,320 orders,
  best 4 breaks a copy: the row tracks do not route even with no link); GN as fingers and PN as copies (3,648
  combinations, 3 links: the best 20 do not route their tracks); GN cut into segments drawn copy-then-reversed
  (792 candidates, 3 s each: hs2 none routes its tracks, ls2 one, which then fits no link); input links on the
  Metal1 jumper channel (one link a channel, and it narrows the row's tracks: no gain, not kept).
  **x2 built: input links on Metal3 (branch pg4m3).** The rule table now holds the kit's Via2/Metal3 rules
  (`reskew rules --from-kit`: Vn_a, Vn_b, Vn_c, Vn_c1 from the kit's JSON, whose deck applies them to Via2..Via4;
  M3_c, M3_c1, M3_d, Metal3's enclosure, endcap and area of Via2, from the maximal deck's text; Metal3 width and
  space are the kit's Mn_a/Mn_b, which its deck checks on Metal2..Metal5), layers Via2 29/0 and Metal3 30/0.
  A link is a horizontal Metal3 line; at each of its gate pads a Via1 on the pad, a vertical Metal2 stub (Mn_a
  wide, stretched to Mn_d) up or down to the line and a Via2 there (`geometry._metal3_links`). Metal3 alone was
  tried first and does not route: the six links interleave along the row (P3 at 0.9/4.5/9.1/10.6 µm, P2 at
  1.4/4.0/7.5/12.1 µm, ...), so on one layer each link's stubs cross the others' lines (measured on ls2_x2: "no
  Metal3 level free for P3"). With Metal2 stubs the lines cross freely, and the row's Metal2 keeps only the stubs.
  **Tried only where nothing before routes** (the last stage of `synth._narrowest`, for a two-row two-output cell):
  each output's network folded as whole copies (`euler.group_copy_placements`, the 6 best orders of
  `crowding_orders`), the four access modes in turn, the links on Metal3, drawn in both rows or else shared out
  between them (`_stack_split_links`). `benches/geometry_hash.py` over `cells.toml` and `cells_pg4.toml` (x1) before
  and after: all 122 cells identical; `lib/rsm.lef` and `lib/pg4/rsm.lef` (x1) regenerate unchanged.
  Result, all four: 32 sites (15.36 µm) x 7.56 µm = 116.12 µm² (twice the x1), 5 diffusion breaks a row,
  P3, P2, P1 linked on Metal3 in the lower row and G0, G1, G2 in the upper (HS: the N inputs), the pmos (LS) / nmos (HS) row's inner nets on Metal1
  jumpers; 18 Via2 each. Kit DRC 0 alone and in the double-height array, kit LVS match, post-extraction function
  with all 256 vectors at typ and slow (`reskew verify --set cells_pg4.toml`, `tests/test_double_height.py`).
  Characterised with the x1 (`reskew lib --set cells_pg4.toml --views all --lib-dir lib/pg4`, then `reskew char
  --set cells_pg4.toml --lib-dir lib/pg4 --report reports/characterisation_pg4.md`; 8 cells, typ and slow, nothing
  cached: 2,240 s wall, 6,582 CPU-s on 4 cores, `taskset -c 4-7`). Evaluate edge at typ, slew 0.0966 ns, load
  0.0234 pF (worst arc): LS2/LS3 x2 148.8/142.7 ps (fall), HS2/HS3 x2 186.6/177.4 ps (rise), against x1's
  188.7/181.6 and 241.2/237.7 ps; reset edges LS2 350 ps, LS3 440 ps, HS2 259 ps, HS3 319 ps; input pins about
  twice the x1's (22.4-28.4 fF worst). Against the kit's Yosys mapping (307.4 / 408.7 ps): area 2.46x (LS) /
  2.21x (HS), delay 0.43-0.48x. The x1 rows of the report and Liberty moved in the 4th digit (e.g. HS3 x1
  237.8 -> 237.7 ps): their layouts are unchanged (hashes above); the committed pg4 views predated the
  characterisation's strict step control (ea36328), and were regenerated with it.
  Drawing time from an empty cache (`reskew synth pg4 ... --drive 2`, one core each, four at a time on 4 cores):
  ls2 21:24, ls3 13:03, hs2 40:55, hs3 38:49 (min:s wall, 1,270/781/2,414/2,281 CPU-s): every Metal2 stage fails
  first, then all 6 group-copies candidates are drawn with Metal3 links. **The Metal3 stage alone** (the same
  loop run on its own, four cells at a time on 4 cores, 2026-12-16): ls3_x2 797 s in all, about as much as its
  whole drawing, of which the first candidate routes at bias 0 in 16.4 s and the five others take the rest
  (115 s and 57 s routing, 230 s + 126 s + 206 s failing); ls2_x2's first candidate routes in 20.7 s, hs2/hs3_x2's
  at bias +1 after bias 0 fails (107 + 19 s, 93 + 19 s), their second candidate's bias 0 alone fails in 655/592 s
  (runs stopped there). So most of an x2's drawing is drawing candidates after one has routed; all four keep
  candidate 0 in the strictest access mode, bias 0 (LS) / +1 (HS) (checked: that drawing equals the built cell
  shape for shape). Not changed here.
  **Main reverted the merge of this branch (137a858) for this drawing time**; merging `pg4m3` again brings only the
  commits after 5d48228 (these views and notes) unless that revert is reverted first.
  The LEF carries the Metal3 and the Via2 cuts (PORT of the linked input, or OBS), and the LEF-against-GDS check
  extracts through Via2/Metal3 (`tests/test_double_height.py`: `lib/pg4/rsm.lef` describes each rebuilt GDS; a
  PORT without its Metal3 is caught). A router sees Metal3 in these cells' input pins: a block with them must
  route Metal3 around them (the LEF says where).

## How a cell is made (package `reskew`, one folder per stage)

1. **rules** (`reskew/rules`): `rules/sg13g2.yaml` holds the DRC values the kit's runner uses (the tech JSON
   merged with the default JSON the way `ihp-sg13g2.drc` merges them; `M2.c1`, absent from both, from the value the
   kit's maximal deck states) and the row conventions read from the kit's LEF/GDS (site 0.48 × 3.78 µm, rail 0.44 µm,
   grid, NWell edge). Drawing code asks for every dimension by name (`rules.Cnt_f`).
2. **netlist** (`reskew/netlist`): a function is its pull-down as a series(`*`)/parallel(`+`) expression; the pull-up
   is its dual. **Sizing by the equivalent-inverter method**: the unit inverter is Wn = 0.40 µm and
   Wp = ratio × Wn with **ratio = 1.505**, the Wp/Wn giving equal 50 % rise and fall delay of an `sg13_lv` inverter in
   an FO4 chain at 1.2 V, typ, 25 °C, measured with ngspice by `benches/inverter_ratio.py` (result and sweep in
   `benches/inverter_ratio.result.yaml`). Each device is upsized by its series-stack factor.
   **Skew is made by downsizing the reset network by S** (the evaluation network keeps the balanced size):
   LS divides the pull-up, HS the pull-down. A device is never drawn narrower than one contact needs
   (Cnt_a + 2·Cnt_c = 0.30 µm); where that floor binds, the plan and the report say so. x2 doubles every width.
3. **placement** (`reskew/placement`): gate columns pair each input's n and p device (a precharge device stands alone
   and leaves a hole in the other diffusion). One order of columns that is an Euler trail in both diffusion graphs
   (searched over all orders, fewest breaks first; a break is stated in the plan), so each poly gate is one straight
   line over both diffusions and neighbours share diffusion. A gate too wide for the row is folded, in one of two
   styles: the whole gate replicated (copies alternately reversed so they share their end diffusion) or each device's
   fingers side by side. Every cheapest Euler path in both styles is a candidate; the narrowest that routes is kept. The row template (`RowTemplate`: rows, rails) is a
   parameter; the NWell edge is fixed library-wide (as the kit's), so every cell abuts every other and the kit's.
4. **drawing** (`reskew/drawing`): geometry on the kit layers (Activ, GatPoly, Cont, Metal1, Via1, Metal2, pSD, NWell;
   Via2 and Metal3 only for the input links of pg4 x2,
   prBoundary 189/4, Metal1 pin 8/2 and text 8/25). Metal1 rails centred on y = 0 (VSS) and 3.78 (VDD), substrate and
   well ties under them with contacts at every site centre, as the kit's cells do. Gate contacts sit in the gap between
   the diffusions, each under a Metal1 pad big enough for a router's Via1; the output crosses from nmos to pmos on a
   Metal1 bar beyond the last column (a second output: beyond the first column); same-net columns within a row are joined
   by Metal2 tracks, and copies of an input on distant gates by Metal2 links (nested links on levels above and below
   the contact row, stubs clear of each other). A small Metal2 planner places each track at the free height nearest its
   rail, keeping Mn_b and V1_b to every other net, and backtracks over the order of nets.
5. **views** (`reskew/views`): CDL written from the (folded) transistor description with `sg13_lv_nmos`/`sg13_lv_pmos`
   and their w, l, ng; a PNG plot of a cell (`reskew.views.plot.plot_gds`).
6. **verification** (`reskew/verification`): the kit's `run_drc.py --no_density` on one flattened layout holding every
   cell alone and four abutment arrays (ours side by side; each of ours between the kit's `sg13g2_inv_1` and
   `sg13g2_nand2_1`, read from the kit's GDS at run time; rows mirrored about VSS and about VDD), violations attributed to
   their cell or array from the marker coordinates; the kit's `run_lvs.py --run_mode=deep` against our CDL, one process
   per cell in parallel.

## Views and characterisation (`reskew lib --views`, `reskew char`)

```sh
reskew lib --set cells.toml --views all          # gds,cdl,lef,pex,lib,v,datasheet for every cell of the set
reskew lib --views gds,lef                        # some of them (default: gds,cdl, as before)
reskew char --corner typ,slow --vdd 1.2 [--jobs N] [--fresh] [--report reports/characterisation.md]
```

Committed (small text, regenerated by the commands above): `lib/rsm.lef`, `lib/rsm_typ_1p20V_25C.lib`,
`lib/rsm_slow_1p08V_125C.lib`, `lib/rsm.v`, `reports/characterisation.md`. Never committed: GDS, extraction
output, simulator run folders, datasheets (`build/datasheets/<cell>.png`).

- **LEF** (`reskew/views/lef.py`): written from the layout. Nets are traced through diffusion, poly, Cont, Metal1,
  Via1, Metal2, Via2, Metal3 (klayout.db regions): each pin's PORT is all Metal1/Metal2/Metal3 of its net, OBS all
  other Metal1/Metal2/Metal3 (Via1 and Via2 cuts with the metal they are on),
  ANTENNAGATEAREA = gate area (GatPoly over Activ) on an input's net, ANTENNADIFFAREA = diffusion area on an output's
  net. The file declares `SITE CoreSite` itself (OpenDB keeps sites per LEF library; without it every macro
  "references unknown site CoreSite"); read after the kit's LEF, OpenROAD only notes the duplicate site (INFO).
- **Extraction** (`reskew/verification/extract.py`): klayout-pex `--2.5D` for each cell under
  `build/pex/<cell>/`, names made ngspice-safe (`$`), skipped when GDS and CDL are unchanged. **In batches**
  (`extract_many`, up to 8 cells a batch, one batch per core at a time): kpex's own PEX-LVS deck
  (`klayout_pex/pdk/ihp-sg13g2/.../sg13g2.lvs`, with the script parameters kpex itself passes, read from kpex's
  `LVSRunner`) runs for every cell of the batch in ONE KLayout process (`pex_lvs_batch.rb`), and kpex then runs
  in-process on each database (`--lvsdb`). kpex run once per cell started KLayout twice and imported itself each
  time: ~6 s a cell on an idle core, of which the LVS subprocess was 4.4 s; batched, ~2.4 s a cell. The netlists are
  the same (`tests/test_extract_batch.py` compares one against a plain `kpex` run, and checks that a bad cell of a
  batch is named while the others come out). The fingers of a
  folded transistor (same gate, bulk, W, L and the same two nets) are merged into one instance with `m = n`, each
  net keeping its total junction area and perimeter: the same circuit for PSP (which scales currents, charges and
  junctions by m), and ngspice spends ~70 % of a bench evaluating PSP (`perf`). Over the library 1,220 devices
  become 736 (`tests/test_extract_merge.py` pins the junction sums and that both forms simulate alike).
- **Benches** (`reskew/verification/simulate.py`): ngspice on the extracted netlist, ports by name, `PDK=ihp-sg13g2`,
  `OMP_NUM_THREADS=1` (runs go in parallel instead). Slews are the kit's 20-80 % index values (linear ramp of
  slew/0.6), delays 50-50 %. **One ngspice process per cell and corner** runs every arc at all 49 (slew, load)
  points, one transient at a time: every input has its own source and every output its own load, changed by
  `alter` between transients (the models load once per cell and corner; each point has its own window and steps).
  The related input rises then falls, so both output edges (evaluation and reset) come from one transient.
  **Steps: ngspice's own truncation-error control, made strict** (`STEP_OPTIONS`: `chgtol=1e-18 trtol=0.5
  reltol=2e-4`), one pass per point. With the default charge floor (`chgtol` 1e-14 C) the error estimate of a node
  of a few fF always looked small and ngspice strode over the output edges (delays up to 20 % off, measured); with
  the floor below any node's charge the steps are fine where charges move and coarse where they do not. The ceiling
  away from the edges is window/30, and each input ramp carries 5 corners on its line (breakpoints). This replaced a
  two-pass scheme (a coarse pass locating each edge, then breakpoints of dummy sources over it, often a third pass):
  over the accuracy cases below it is as close on every quantity and closer on delay, in about 0.7 × its time.
  Stronger settings were measured and not taken: `trtol=1` or `reltol=3e-4` saved ~10 % and doubled the
  transition error; `bypass` and `method=gear` saved nothing. Every transient must report at least as many time
  points as its input has corners, else the run fails (an `alter` that did not take).
  **Accuracy** (`benches/char_accuracy.py` → `benches/char_accuracy.result.md`): against a 0.5 ps step ceiling over
  the same windows, all 49 points of one arc of 6 cell-corners (x1 and x2, LS3/HS3 slow reset edges, a clocked
  cell, typ and slow), worst: delay 0.40 %, transition 0.48 %, energy 0.08 % of one output cycle's energy
  (≤ 0.02 fJ), input charge 0.65 % (pin capacitances use the 0.0966 ns / 23.4 fF point only); the former two-pass
  scheme, on the same netlists: 1.50 %, 0.46 %, 0.44 %, 2.23 %. The windows matter
  on their own: with the windows of the previous benches (half of today's) delays moved by up to 1.1 % at 1 fF
  (the stack nodes of rsm_nor2_hs3_x2 not yet settled at the second edge), so they were doubled (the steps away from
  the edges are window/30 whatever the window, so this costs little). Energy (`internal_power`): charge drawn from VDD over
  the window less the static current of the state after the edge (from two operating points in the same session:
  the current at the window's end, used before, still held the tail of a slow edge: 5 fJ off on a 0.3 pF reset), less
  the load's C·V² on a rise. An output that has not settled (2 % of VDD) before the next edge or the end reruns that
  point with a window twice as long (at most 3 times). Each ngspice runs on one thread (`set num_threads=1` before the
  kit's `.spiceinit`): its default 2 spinning threads made parallel runs about 10x slower on a busy machine.
- **Arcs** (`reskew/char.py`): every input to every output it can change, side inputs = the first vector (binary
  order) that sensitises it. The output functions are `CellSpec.logic`; a `.op` of every input vector on the
  extracted netlist gives leakage per state and the DC truth table, which must equal the logic (a layout computing
  another function fails characterisation). An input absent from the logic (CLK/CLKN) takes its truth table from the
  DC levels (and there must be a clock state where the DC table equals the logic); states drawing a contention current
  (> 1000 × the median leakage) sensitise no arc, which leaves clocked cells without CLK → Y arcs (see below).
- **Liberty** (`reskew/views/liberty.py`): the kit's units, thresholds and 7 × 7 index values; per arc
  `cell_rise/fall`, `rise/fall_transition`, `internal_power` (energy from VDD per output edge less the load's C·V²
  on a rise, less the static current), `leakage_power` per state with `when`, input pin capacitance
  (rise/fall, charge the input edge draws at 0.0966 ns / 23.4 fF over VDD), `function`, area. 5 significant digits.
  Corners: typ = mos_tt, VDD, 25 °C; slow = mos_ss, 0.9·VDD, 125 °C; named `rsm_<corner>_<V>V_<T>C` as the kit does.
- **Verilog** (`reskew/views/verilog.py`): `assign` per output from `CellSpec.logic`, `specify` path delays
  (rise, fall) from the typ results at 0.0966 ns / 23.4 fF.
- **Datasheet** (`reskew/views/datasheet.py`): one PNG page per cell: layout picture, transistor table, truth table,
  area, pin capacitances, delay and transition against load at two slews, leakage per state, and a row against the
  nearest kit cell's Liberty.
- Results are cached as JSON per cell and corner in `build/char/<library>/`, written as each cell finishes (keyed by
  the extracted netlist, the corner, `simulate.py`, `char.CHAR_VERSION` and the points); `--fresh` ignores the
  cache; a cell whose bench fails is reported and the others are kept.
- **Measured** (`reports/characterisation.md`, regenerated by `reskew char --report ...`): the whole library
  (118 cells) at typ and slow, nothing cached (`build/pex` removed, `--fresh`), on **2 cores**
  (`taskset -c 2,3 reskew char --fresh --jobs 2`; the other cores ran a 2-core CI run and a helper's jobs) took
  **1,780 s wall (29.7 min), 3,527 CPU-s**: extraction 4:23, operating points and transients 25:17. The run before
  (114 cells, per-cell kpex, two-pass step control) took 2,780 s / 5,442 CPU-s (extraction 12 min, transients
  33 min); before the fingers were merged about 6,960 CPU-s. **The 20-minute target is not met.** What is left is
  the transients: ~75 % of an ngspice run is the PSP model's evaluation and the libm calls it makes (`perf`:
  `eval_0` 53 %, `pow`/`log`/`exp` 19 %), and a transient needs its ~400 time points (~170 around each output
  edge) for the accuracy above; looser step settings that were measured saved ~10 % and doubled the transition
  error. Measured again (2026-12-16, this session) against the library's own settings, every arc of 8 cells (nand2_ls2_x1, nor2_hs3_x2, aoi21_ls3_x1, nand2_ls2c_x1, oai22_s1_x2, pg2_ls2_x1, nor3_hs2_x1 at typ and slow): `trtol=1 reltol=3e-4` takes 23-27 % off the transients' CPU (nor3_hs2_x1, oai22_s1_x2, both corners, same core) with delays within 0.9 % (0.4 ps where a delay is under 10 ps) and transitions within 1.3 %; `trtol=0.7` takes about 17 % off. Even the former leaves the whole library at about 24 min on 2 cores (extraction 4:23 + operating points 0:46 + transients 25:17 × 0.75), so the settings were not changed. Recompiling the kit's own `psp103.va` with this machine's OpenVAF gave identical results 7 % faster (not used: the kit's compiled model is what the kit ships). The new library agrees with the one before (two-pass steps) within 0.6 % on every transition table and
  within 1.9 % of every delay above 10 ps (typ); below that the differences are under 0.2 ps.
- **Clocked cells have no CLK/CLKN → Y arc, and none is added** (checked, measured on the extracted
  rsm_nand2_ls2c_x1, slew 0.0966 ns, load 0.0234 pF). The precharge stack is in parallel with the static pull-up,
  so the clock moves Y only when the evaluation network is on (A = B = 1): CLK falling then leaves Y at 0.180 V (typ;
  0.169 V slow), drawing 84 µA (typ; 50 µA slow) — contention, not an edge. With the data inputs at their reset
  values, as a monotonic pipeline precharges, Y is already high through the static network and CLK falling changes
  nothing (Y stays at VDD). What the clock does is speed the data inputs' own reset: A falling alone resets Y in
  331 ps (typ; 511 ps slow), A and CLK falling together in 178 ps (typ; 255 ps slow). That is a two-input event, and
  a Liberty arc has one related pin: stating it as CLK → Y would describe an edge the clock alone cannot make. So only
  the data arcs (clock in the evaluate state) are characterised, and the reset-edge tables of a clocked cell are
  those without the clock's help (pessimistic). Runs use every core the process may use (`sched_getaffinity`, so
  `taskset` is honoured) with a rich progress bar.

Gates in `make test` (`tests/test_views_char.py`), and what was chosen to stay inside CI's budget:
the committed LEF equals the one regenerated from the layouts (whole library, cheap); OpenROAD reads the kit's tech
and cell LEF and ours with no warning; OpenSTA reads both Liberty files with no error or warning and sees every cell;
each committed Liberty lists exactly the cells of `cells.toml`; Icarus (with and without `-gspecify`) and Yosys read
`lib/rsm.v`, which has a path for every arc of the typ Liberty. **The committed Liberty is compared with a fresh
characterisation of a sample** (a balanced x1 NAND2, an HS3 x2 cell, the cell with the most inputs, the first
clocked cell, the first multi-output cell; both corners; every line but the date; and the sample's modules of
`lib/rsm.v`): regenerating the whole library takes 30 min on 2 cores (measured, see above), half of CI's
60-minute budget. **Every cell at the common point** (slew 0.0966 ns, load 0.0234 pF; both corners): a fresh
one-point run (which gives that point bit for bit as the whole-grid run does, checked on rsm_aoi21_ls3_x1)
of every arc, with leakage per state and pin capacitances, rendered by the Liberty writer with the other 48
points of each table taken from the committed file, must print every cell block exactly as committed, and the
regenerated `lib/rsm.v` (its specify delays are that point) must equal the committed file; about 200 CPU-s with
the extractions cached; a delay moved by 0.03 % in one table of one cell is caught. **One arc of every cell** (rotating arc and table point) is
re-simulated fresh at typ and must agree with the committed table within 10 %.
Measured with `taskset -c 0,1` (shared machine): `tests/test_views_char.py` + `tests/test_char_units.py` take
225 s on 2 cores (333 CPU-s; was 315 s; load average 8-11) with the extractions already in `build/pex`; on a clean checkout the 114 extractions add
about 12 min on 2 cores (see above).

## Traps in the kit's tools (measured here)

- `run_lvs.py` exits 0 and its summary table says **Status PASS even when KLayout reports "Netlists don't match"**.
  We read KLayout's own comparison line (`tests/test_lvs_detects.py` pins this).
- In deep mode the kit's DRC reports markers in each cell's own coordinates; the test chip is flattened before DRC so a
  marker names its cell.
- `run_drc.py --drc_json` values are overridden by the kit's default JSON (the deck merges the default on top), so a
  loosened table is tested by drawing with it and checking with the kit's own values, as a user's layout would be.

## Sign-off checks (in `make test`)

- **Post-extraction function** (`reskew/verification/function.py`): each cell extracted with klayout-pex (2.5D), simulated
  in ngspice at typ (mos_tt, 1.20 V, 25 °C) and slow (mos_ss, 1.08 V, 125 °C) with every input vector, each from the
  inputs' reset values and, for clocked cells, from the precharge phase (`tests/cases/vectors/`, written by
  `make_vectors.py`); outputs sampled at full swing (< 10 % / > 90 % VDD) must equal Icarus on the Verilog models.
  The transient's step ceiling is 50 ps (every input corner is a breakpoint): against ngspice's default 10 ps it
  cut rsm_pg4_ls2_x1's typ run from 60.0 s to 17.6 s and moved no sampled level by more than 0.19 mV.
- **No cell equals a kit cell** (`reskew/verification/xor.py`): XOR of Activ, GatPoly, Metal1 against every kit cell of
  the same outline; a copied kit cell is shown to be caught.
- **LEF against GDS** (`reskew/verification/lefcheck.py`): the GDS rebuilt from source is read with KLayout, its nets
  extracted (`LayoutToNetlist`: diffusion, GatPoly, Cont, Metal1, Via1, Metal2, Via2, Metal3, names from the Metal1 labels), and
  every macro of the committed `lib/rsm.lef` must match: each PIN's PORT equal to its net's metal per layer, OBS on
  the other metal only, SIZE equal to the prBoundary. Independent of the LEF writer, which works on the drawing's data.
- **Re-simulation** (`reskew/verification/resim.py`): arcs read back from a Liberty file (related pin, output, the
  side inputs in the comment before each timing group), one table point simulated fresh, cell_rise/cell_fall within
  10 %. `make test` probes one arc of every cell; the damage test probes every arc of its cell.
- **Damaged copies** (`reskew/verification/damage.py`, cells chosen by a seed from the commit, printed): a Metal1 gap cut
  below M1.b → kit DRC M1.b; a gate's only contact removed, two inputs swapped, a gate cut → kit LVS fails; a gate cut
  → the function check fails; a LEF pin's PORT moved by one site → the LEF-against-GDS check fails; one delay table of
  one arc halved in a copy of the typ Liberty → the re-simulation check fails (and passes on the undamaged copy).
- The test run ends with the time each sign-off stage took (also in `reports/signoff.md`).
- A full run writes `reports/signoff.md` (per cell DRC / LVS / LEF vs GDS / function typ / slow / XOR, damages, stage times).

## Tests (`make test`)

Gates: every cell clean in the kit's DRC alone and in every abutment array, and LVS PASS; tightening Cnt_f widens
every cell's diffusion and stays DRC-clean; loosening Cnt_f or V1_b below the kit's value makes every cell fail the
kit's DRC on that rule; each bad-input case (one line, exit 2, nothing written); LVS detects a wrong netlist; S = 1 x1
cells no wider than the kit's x1 cell (1.92 µm); `reskew synth` under 1 s wall; all 20 cells generated under 10 s.

## The all-cells block (`make block`, also in `make test`)

`reskew/flows/block.py` generates `allcells` from `cells.toml` (every cell once, one row or two, LS/HS stages
alternating, clocked cells on `clk` / `clkn` through kit buffers and the kit's inverter, no net above the kit's
max fanout), checks that `lib/rsm.lef` matches the layouts and that both Liberty files hold every cell, runs
OpenROAD-flow-scripts (`flows/allcells/`, platform ihp-sg13g2, kit fill/decap), then the kit's DRC
(`--no_density`), the kit's LVS (flow CDL with fillers + our CDL + the kit's CDL) and OpenSTA at typ and slow
with the flow's SPEF, side by side.  It writes `reports/block.md`; a failing step stops the run with its name
and first error line, earlier results stay under `build/block/`.  `--signoff-only` reruns the last three
(and `rows`).

Two-row cells: `build_cells` keeps the cells of every height the flow has rows for (`SITES`: 3.78 µm on
`CoreSite`, 7.56 µm on `rsm_DoubleSite`); a cell of any other height stops the run at step `cells` instead of
being left out. `flows/allcells/config.mk` sets `ADDITIONAL_SITES = rsm_DoubleSite` (ORFS `floorplan.tcl` passes
it to `initialize_floorplan -additional_sites`; the platform's `tapcell.tcl` only runs `cut_rows`); the one
`lib/rsm.lef` (in `ADDITIONAL_LEFS`) declares the site, the merged GDS and the Liberty files hold the two-row cells
like the others. After routing, step `rows` reads `6_final.odb` and fails the run (so `make block` and
`tests/test_block.py`) unless every instance taller than a row starts on an R0 `CoreSite` row, VSS below:
`check_placement` would not report a two-row cell with its rails swapped. The `dont_touch` hook
(`flows/allcells/dont_touch.tcl`) runs `global_connect` first: global_connect skips dont_touch instances
(ODB-0383), which would leave their supplies unconnected and fail LVS.
**Power-grid stacks over a two-row cell's output.** The platform's grid (`pdn.tcl`) drops a via stack
(Via1 … TopVia1, with a Metal2 pad as wide as the 2.2 µm stripe) wherever a TopMetal1 stripe crosses a Metal1
rail, and pdngen does not look at standard cells for obstructions. A two-row cell takes each output across its
middle VDD rail on Metal2, so a stripe landing on that column shorts the output to VDD: measured on the main of
2026-12-16, whose placement put `rsm_nor6_ls2_x1` under the VDD stripe at x = 69.64 µm (kit LVS: "Netlists don't
match", the NOR6's Y joined to VDD; the runs before had simply not placed one there). The hook
`flows/allcells/pdn_clear.tcl` (`PRE_DETAIL_ROUTE_TCL`, after CTS and every repair, so after the last placement
change) removes each grid stack whose Metal2 comes within Metal2 spacing of a placed instance's Metal2 (pins and
OBS from the LEF); the rail keeps its other stacks and the ring at both ends. `reports/block.md` lists every stack
removed. **A user placing our two-row cells under another grid needs the same step** (or a grid without stacks
on the middle rails); the cell-side cure, joining the rows' outputs under the rail instead of over it (as the
inputs' poly already is), is not built.
Last run (`reports/block.md`, 2 cores by `taskset -c 2,3 make block`, load average 11-14): 118 cells (4 two-row
NOR6), 1 grid via stack taken out (over `rsm_nor6_ls2_x1`'s Y), router 0 violations, 4 of 4 two-row instances on
VSS-below rows, kit DRC 0, kit LVS PASS, 395 s. With the NOR6 stage the generated netlist has 14 stages instead
of 12, and the worst path no longer fits the SDC's 4 ns virtual clock (slack −0.817 ns typ, −3.796 ns slow; the
block's gates do not include timing).
Cells are drawn so that every input pad has a Metal2 escape (`reskew/drawing/access.py`), and the LEF carries
the cells' Via1 cuts: both were needed for a clean route and a clean kit DRC of the routed block.
