# reskew-mill

A Python layout synthesiser for **monotonic static CMOS** (MS-CMOS) standard cells in the IHP SG13G2 open PDK:
low-skewed (LS, fast fall) and high-skewed (HS, fast rise) gates at skew ratio S = 1, 2, 3 and drives x1/x2,
generated from a rule table read from the kit and a transistor-level description. No hand-drawn cells.
The proof: a 16-bit radix-2 MS-CMOS lookahead adder from these cells, placed and routed beside the same adder
mapped by Yosys onto the kit's cells (`make adders`, `reports/adders.md`; see "The 16-bit adders"), and both after
extraction in ngspice (`make adders-pex`: delay, energy per evaluate/reset window, standby leakage, noise).
**The radix-4 16-bit adder of the proof is not built**: no flow writes, routes or extracts it (a row of
`reports/unmet.md`, family "not built").

## Two commands (fresh machine)

```sh
make lib    # main job: makes the venv if missing, builds every cell of cells.toml, verifies them, writes reports/cells.md,
            # then every view (`reskew lib --views all`: LEF, extraction, Liberty typ/slow, Verilog, datasheets; cached)
make test   # makes the venv if missing and runs every test (pytest); TESTS=tests/test_rules.py runs a part
```

Both need the kit at `$PDK_ROOT` (default `/opt/pdk`, with `ihp-sg13g2` under it) and `$PYTHON_EXE`, the Python
the kit's `run_drc.py`/`run_lvs.py` run with (it has klayout, pandas, docopt). `make signoff` is `make test` on the
whole suite that also rewrites `reports/signoff.md` (nothing else rewrites it). pytest writes no `.pytest_cache`
and no byte-code into the checkout.

`.ci/run` installs the Debian packages the tests use (git, make, time, klayout), names in one line whatever else is
missing (ngspice, Icarus, Yosys, OpenROAD, OpenSTA, `$FLOW_HOME`, `$PYTHON_EXE` with klayout, the kit, Python 3.12)
and exits 2, runs `make test` with `PDK=ihp-sg13g2` and exits with pytest's status (also 5, no test ran), fails if
the run wrote anything into the checkout but `.venv/` and `build/` (`pytest.rc` and the package caches), and ends
by printing `reports/unmet.md`.

The venv is Python 3.12 (pyenv's 3.12 by `pyenv prefix 3.12`, else `python3.12` on PATH; no path under a home folder,
and uv's and pip's caches are in `build/`, so an empty `HOME` works), packages installed with `uv` from the fully pinned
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
reskew synth nor6 --skew ls --s 2 --height 2    # --height: the rows the cell spans (nor6, pg4: 2; the rest: 1)
reskew lib [--set cells.toml]                     # every cell of the set
reskew verify --report reports/cells.md           # kit DRC (alone + abutment arrays) and kit LVS of every cell
make block                                        # the all-cells block through ORFS, kit DRC/LVS, OpenSTA (reports/block.md)
make adders                                       # our 16-bit MS-CMOS adder beside Yosys onto the kit (reports/adders.md)
make adders-pex                                   # both adders extracted (kpex) and simulated: delay, energy, leakage, noise (reports/adders.md)
```

Every drawing command takes `--rules FILE` (default: the committed `rules/sg13g2.yaml`). Bad input (unknown
function, S outside 1..3, drive not 1 or 2, a `--height` other than the function's own rows (`--height 1` for nor6), a rules file that is missing, malformed or lacks a needed rule, a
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
`c` marks the clocked-precharge variant. The set is `cells.toml` (128 cells: 124 of one row, 4 two-row NOR6); the four radix-4 P/G blocks (two rows) are their own set, `cells_pg4.toml` (see Double-height cells). Pins follow the kit's names.

| function | inputs → outputs | logic | variants × drives |
|---|---|---|---|
| inv | A → Y | Y = !A | s1 ls2 ls3 hs2 hs3 × x1 x2 |
| nand2 | A B → Y | Y = !(A·B) | s1 ls2 ls3 hs2 hs3 × x1 x2 |
| nand3 | A B C → Y | Y = !(A·B·C) | s1 ls2 ls3 hs2 hs3 × x1 x2 |
| nand4 | A B C D → Y | Y = !(A·B·C·D) | s1 ls2 ls3 hs2 hs3 × x1 x2 |
| nor2 | A B → Y | Y = !(A+B) | s1 ls2 ls3 hs2 hs3 × x1 x2 |
| nor3 | A B C → Y | Y = !(A+B+C) | s1 ls2 ls3 hs2 hs3 × x1 x2 |
| aoi21 | A1 A2 B1 → Y | Y = !(A1·A2 + B1) | s1 ls2 ls3 hs2 hs3 × x1 x2 |
| oai21 | A1 A2 B1 → Y | Y = !((A1+A2)·B1) | s1 ls2 ls3 hs2 hs3 × x1 x2 |
| aoi22 | A1 A2 B1 B2 → Y | Y = !(A1·A2 + B1·B2) | s1 ls2 ls3 hs2 hs3 × x1 x2 |
| oai22 | A1 A2 B1 B2 → Y | Y = !((A1+A2)·(B1+B2)) | s1 ls2 ls3 hs2 hs3 × x1 x2 |
| nand2 clocked LS | A B CLK → Y | Y = CLK ? !(A·B) : 1; PMOS precharge stack pulls Y high while CLK = 0, NMOS foot on CLK under the pull-down | ls2c ls3c × x1 x2 |
| nor2 clocked LS | A B CLK → Y | Y = CLK ? !(A+B) : 1; PMOS precharge stack pulls Y high while CLK = 0, NMOS foot on CLK under the pull-down | ls2c ls3c × x1 x2 |
| nand2 clocked HS | A B CLKN → Y | Y = CLKN ? 0 : !(A·B); NMOS precharge stack pulls Y low while CLKN = 1, PMOS head on CLKN over the pull-up | hs2c hs3c × x1 x2 |
| nor2 clocked HS | A B CLKN → Y | Y = CLKN ? 0 : !(A+B); NMOS precharge stack pulls Y low while CLKN = 1, PMOS head on CLKN over the pull-up | hs2c hs3c × x1 x2 |
| pg2 LS (`rsm_pg2_ls<S>_x<d>`) | G1 P1 G0 P0 → GN PN | GN = !(G1 + P1·G0), PN = !(P1·P0) | ls2 ls3 × x1 x2 |
| pg2 HS (`rsm_pg2_hs<S>_x<d>`) | G1N P1N G0N P0N → G P | G = !(G1N·(P1N + G0N)), P = !(P1N + P0N) | hs2 hs3 × x1 x2 |
| nor6 LS, two rows (`rsm_nor6_ls<S>_x<d>`) | A B C D E F → Y | Y = !(A+B+C+D+E+F) | ls2 ls3 × x1 x2 |
| pg4 LS, two rows (`rsm_pg4_ls<S>_x1`) | G3 P3 G2 P2 G1 P1 G0 P0 → GN PN | GN = !(G3 + P3·G2 + P3·P2·G1 + P3·P2·P1·G0), PN = !(P3·P2·P1·P0) | ls2 ls3 × x1 | (own set `cells_pg4.toml`)|
| pg4 HS, two rows (`rsm_pg4_hs<S>_x1`) | G3N P3N G2N P2N G1N P1N G0N P0N → G P | the dual: G = !(G3N·(P3N + G2N·(P2N + G1N·(P1N + G0N)))), P = !(P3N+P2N+P1N+P0N) | hs2 hs3 × x1 | (own set `cells_pg4.toml`)|

Precharge devices are a stack of two, longer than the logic devices (`PRECHARGE_SIZE` in `reskew/netlist/sizing.py`;
the plan prints W and L): PMOS (LS) W = 1.20 µm, L = 0.17 µm; NMOS (HS) W = 0.80 µm, L = 0.26 µm per x1 device.
`benches/precharge.py` shows in ngspice (typ, 1.2 V, 0.0234 pF, 1 GHz clock) that the stack alone precharges Y
within the 500 ps reset half-period: worst 451 ps (LS x1) and 271 ps (HS x1); with the whole cell, worst 326 ps
(`benches/precharge.result.yaml`). A clocked device in series with the evaluation network (the dissertation's
clocked MS-CMOS gate, Fig. 5.4 b) makes the clock alone decide the reset: LS an NMOS foot on CLK between VSS and the
pull-down, HS a PMOS head on CLKN between VDD and the pull-up, at the logic length, in gate columns of its own.
Its width is a number of unit devices × drive chosen by `benches/foot.py` (extracted layouts, typ): the least that
keeps the evaluate delay at the common point within 1.15 × the unclocked cell of the same S and drive, 7 units for
the foot (2.80 µm at x1), 9 for the head (5.42 µm at x1; `benches/foot.result.yaml`). The HS x2 cells stay at
1.16–1.18 × with any head up to 11 units, and `rsm_nor2_hs2c_x1` is at 1.15001 since its evaluate (rise) edge is
taken from the settled state (2026-12-18) (rows of `reports/unmet.md`). Results per cell (width, area against the
nearest kit cell, transistor sizes, DRC, LVS, generation time, and every missed width target with what sets the
width): `reports/cells.md`.

**Inverters** (`rsm_inv_*`, for restoring polarity between monotonic stages) are drawn by the same generator from
the pull-down `A` (the pull-up is its dual), sized by the same rule: at x1 nmos 0.40 µm and pmos 0.605 µm at S = 1,
the reset device divided by S (LS2/LS3 pmos 0.305/0.205 µm, HS2/HS3 nmos 0.200/0.150 µm; those under the contact
floor are dog-bones). `rsm_inv_hs3_x1`'s nmos (0.135 µm by the rule) is held at the kit's minimum width 0.15 µm, so it
reaches S = 2.67, not 3 (a row of `reports/unmet.md`). One gate column: each of the 10 is 3 sites, 1.44 × 3.78 µm
= 5.443 µm², the size of `sg13g2_inv_1` (x2: 0.75 × `sg13g2_inv_2`); kit DRC clean alone and in every abutment
array, kit LVS match (`reports/cells.md`). Measured (`reports/characterisation.md`; typ, slew 0.0966 ns, load
0.0234 pF, extracted layouts), evaluation edge at x1: S1 153.7 ps (fall), LS2/LS3 151.5/150.7 ps (fall),
HS2/HS3 172.4/171.6 ps (rise), against 104.5 ps fall / 117.2 ps rise of `sg13g2_inv_1` extracted and simulated
by the same benches; at x2 97.9-111.4 ps against `sg13g2_inv_2`'s 77.5/83.5 ps. At that fixed load ours is
slower because its input is smaller (x1: 2.40 fF against 4.10 fF; the unit inverter has Wn = 0.40 µm, the kit's
inv_1 0.74 µm): the logical effort of `rsm_inv_s1_x1` against `sg13g2_inv_1` is g = 1.057 (same report). The
reset edges are slower, as skewing intends: x1 LS2/LS3 294.6/381.8 ps (rise), HS2/HS3 230.7/237.0 ps (fall).
Runs: `taskset -c 0-4 reskew lib --views all` and `reskew verify --report reports/cells.md` at eb88d62,
`reskew char --jobs 5 --report reports/characterisation.md` at 27f28a6.

## Double-height cells

Functions drawn on two rows (`DOUBLE_HEIGHT` in `reskew/netlist/topology.py`) are ordinary members of `cells.toml`
(the group `nor6` × `ls2 ls3` × `x1 x2`): `reskew lib`, `reskew verify`, `reskew char`, `make test` and `make block`
treat them like every other cell, with nothing per cell. A new two-row function joins by adding its group to
`cells.toml`. **The pg4 x1 cells are their own set, `cells_pg4.toml`** (views in `lib/pg4/`, report
`reports/characterisation_pg4.md`; `tests/test_double_height.py` gates their kit DRC alone and in the double-height
arrays, kit LVS and post-extraction function at typ and slow). They were in `cells.toml` for one CI run
(2026-12-16, clean clone, `taskset -c 0,1`: 45:54 wall), which failed twice because of them: with Cnt_f or Cnt_c
loosened below the kit's value (`tests/test_rule_sensitivity.py`) the drawer found no Metal2 level for the P2 link of
`rsm_pg4_ls2_x1`, so the library could not be drawn under the loosened table; and the all-cells block with them took
535 s against its 8-minute budget (447 s in a separate 2-core run). The first is fixed (branch pg4b, below: the four
x1 route under Cnt_f - 0.05, Cnt_c - 0.04 and Cnt_f + 0.05, and `tests/test_rule_sensitivity.py` with them added to
`cells.toml` passes: 3 passed in 656 s, against 285 s for the 118 cells, one process on 4 cores, no build
cache). They stay their own set because their views would make CI's whole-library characterisation (every cell
fresh at typ and slow, 842 s on 2 cores for the 118) much longer: the four pg4 x1 alone cost about 50 CPU-min with
the former step options. **The all-cells block places them beside the library** (`EXTRA_SETS` in
`reskew/flows/block.py`, `make block` and `tests/test_block.py`): then 122 cells on 2 cores in 301-332 s, router 0,
8/8 two-row instances on VSS-below rows, kit DRC 0, kit LVS PASS; 132 cells with the inverters (`reports/block.md`).
**pg4 x2 with Metal3 links (measured 2026-12-16, not landed).** A branch (merged as 4f59362 and reverted
in 137a858, so it is in the history) adds the kit's Via2/Metal3 rules to the rule table (`reskew rules
--from-kit`), draws the six input links of a pg4 x2 on Metal3 (Via1 on the pad, a Metal2 stub, Via2, a Metal3
line), tried only after every Metal2 stage fails (the 118 cells and the pg4 x1 hash identically), and teaches the
LEF writer and the LEF-against-GDS check Via2/Metal3. On that branch the four x2 measured kit-DRC clean alone and in the
double-height array, kit LVS match and function at typ and slow (256 vectors; not rerun on main), 15.36 × 7.56 µm
= 116.12 µm² each, evaluate-edge delay at typ LS2/LS3 148.8/142.7 ps, HS2/HS3 186.6/177.4 ps (its views and report
are commits 39abe95..de5938f, kept in the history by merge ee55287 with the tree unchanged). Not landed because drawing them takes too long
for CI: 21, 13, 41 and 39 min on one core each (ls2, ls3, hs2, hs3 x2, empty build cache; every earlier stage runs
and fails before the Metal3 fallback, and the fallback then draws all six candidates although the first one
routes in 16-126 s), about 114 core-minutes that `tests/test_double_height.py` would add to CI. Next: for a
two-row two-output even-fold cell try the Metal3 style first and stop at the first candidate that routes (no
existing cell is of that kind), then `git revert 137a858` and cherry-pick 39abe95 d8a5d47 de5938f.

| function | inputs → outputs | logic | variants × drives | state |
|---|---|---|---|---|
| nor6 (LS only) | A B C D E F → Y | Y = !(A+B+C+D+E+F) | ls2 ls3 × x1 x2 | in `cells.toml`, DRC/LVS/function clean, in the all-cells block |
| pg4 LS | G3 P3 G2 P2 G1 P1 G0 P0 → GN PN | GN = !(G3 + P3·G2 + P3·P2·G1 + P3·P2·P1·G0), PN = !(P3·P2·P1·P0) | ls2 ls3 × x1 (x2 not landed) | x1 in `cells_pg4.toml`, DRC/LVS/function clean; in the all-cells block (extra set) |
| pg4 HS | G3N P3N G2N P2N G1N P1N G0N P0N → G P | G = !(G3N·(P3N + G2N·(P2N + G1N·(P1N + G0N)))), P = !(P3N+P2N+P1N+P0N) | hs2 hs3 × x1 (x2 not landed) | x1 in `cells_pg4.toml`, DRC/LVS/function clean; in the all-cells block (extra set) |

- **Row template** `RowTemplate(2, ("VSS", "VDD", "VSS"))`: 7.56 µm, VSS on both outer rails, VDD on the middle one.
  The lower row is drawn as a single-height row (same frame, same fixed NWell edge, same ties) and mirrored about the
  VDD rail into the upper row, so the cell meets single-height rows on both sides (R0 below, MX above) and is itself
  symmetric about its middle. The two rows are **parallel copies of the whole gate at half of every width**
  (`sizing.split_rows`; sizing plans no device under the kit's minimum width a row, and a half under the contact floor
  is a dog-bone), each row with its own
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
- **Faults on two-row cells** (the fixed list, see "Sign-off checks"): the gate cut (`tests/faults/gds_gate_cut.py`)
  falls between a pad and the pad's own nmos, the nearest nmos gate along the unbroken poly line: below the pad in
  a single row and in the lower row of a two-row cell, above it in the upper (mirrored) row. A two-row cell's gate
  runs through both rows with a pad in each, so no gate contact is the only one of its node there; the contact
  fault removes the only contact of a source/drain diffusion instead. NOR6 is symmetric in its inputs and takes no
  input swap.
- **pg4 (x1 built; x2 not built, see below).** In the plain two-copies scheme each row must route GN, PN, the inner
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
  Result: `rsm_pg4_{ls2,ls3,hs2,hs3}_x1`, 17 sites (8.16 µm) x 7.56 µm = 61.69 µm² since each network folds by its own need (16 sites before:
  the devices then raised to the contact floor now keep their width as dog-bones, which cost a site), one diffusion
  break per row;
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
  HS2/HS3 x1 241.2/237.8 ps (rise) against 408.7 ps (`reports/characterisation_pg4.md`). The reset edges are slower
  (LS2 465 ps, LS3 621 ps, HS2 339 ps, HS3 431 ps), as skewing intends.
  **x2 is not built.** At x2 every half-width nmos device (1.6 µm) is folded x2, so a row holds 22 gate columns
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
  **x2, measured on pg4b (still not built).** With an even fold the two-row two-output cells now take "fingers"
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
  **x2, measured again (`benches/pg4x2_link_capacity.py`).** One row of the group-copies style
  (candidate 0, loosest access mode, shared top rail), every subset of the six links drawn: at most **two links
  fit a row** (ls2_x2 bias 0: any two, no three, 226 s; bias -1: one; hs2_x2 bias +1: two; ls3/hs3 the same), and
  no split of the six between the two rows routes. Also measured, no route: whole-gate copies with the path
  mirrored (P1N/P1 find no Metal2 level, 25-78 s); each input's GN and PN gates made neighbours (40,320 orders,
  best 4 breaks a copy: the row tracks do not route even with no link); GN as fingers and PN as copies (3,648
  combinations, 3 links: the best 20 do not route their tracks); GN cut into segments drawn copy-then-reversed
  (792 candidates, 3 s each: hs2 none routes its tracks, ls2 one, which then fits no link); input links on the
  Metal1 jumper channel (one link a channel, and it narrows the row's tracks: no gain, not kept). What is left:
  Metal3 for the links (the rule table has no Via2/Metal3 rules yet; LEF OBS and the LEF check would need them).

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
   LS divides the pull-up, HS the pull-down. A device is never planned under the kit's minimum width (Act_a =
   0.15 µm; on a two-row cell 0.15 µm a row); where that floor binds, the plan states the skew reached and the cell is
   a row of `reports/unmet.md`. A device under the contact floor (Cnt_a + 2·Cnt_c = 0.30 µm) keeps its planned width:
   its diffusion is widened to the floor only around each contact (a **dog-bone**), and the gate beside a bone moves
   Gat_d clear of it (Gat_d + Cnt_c − Cnt_f = 0.03 µm a side). x2 doubles every width.
3. **placement** (`reskew/placement`): gate columns pair each input's n and p device (a precharge device or a clocked
   foot stands alone and leaves a hole in the other diffusion; the foot takes its own fingers, so it does not fold
   its network). One order of columns that is an Euler trail in both diffusion graphs
   (searched over all orders, fewest breaks first; a break is stated in the plan), so each poly gate is one straight
   line over both diffusions and neighbours share diffusion. **Each network folds by its own need**: the n and p
   folds are the least that fit each network's widest finger into its row, so a network that fits is not folded
   because the other one is. Two styles: whole copies of the gate (alternately reversed so they share their end
   diffusion; nand3's folded nmos is `VSS A n1 B n2 C Y C n2 B n1 A VSS` on one strip), each network in as many
   copies as its own fold, so a column of a copy that one network does not reach has a hole in that row (its
   diffusion ends or breaks there, ungated, and the plan says so); or each device's fingers side by side, on orders
   searched for that. **Width is conserved**: a device's fingers sum to its planned width, each finger rounded up to
   the grid (`reskew synth ... --plan` prints planned and drawn total width per device); a device that folding would
   cut under the contact floor takes fewer fingers instead. Every cheapest Euler path in both styles is a candidate;
   the narrowest that routes is kept. The row template (`RowTemplate`: rows, rails) is a
   parameter; the NWell edge is fixed library-wide (as the kit's), so every cell abuts every other and the kit's.
4. **drawing** (`reskew/drawing`): geometry on the kit layers (Activ, GatPoly, Cont, Metal1, Via1, Metal2, pSD, NWell,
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
  Via1, Metal2 (klayout.db regions): each pin's PORT is all Metal1/Metal2 of its net, OBS all other Metal1/Metal2,
  ANTENNAGATEAREA = gate area (GatPoly over Activ) on an input's net, ANTENNADIFFAREA = diffusion area on an output's
  net. The file declares `SITE CoreSite` itself (OpenDB keeps sites per LEF library; without it every macro
  "references unknown site CoreSite"); read after the kit's LEF, OpenROAD only notes the duplicate site (INFO).
- **Extraction** (`reskew/verification/extract.py`): klayout-pex `--2.5D` for each cell under
  `build/pex/<cell>/`, names made ngspice-safe (`$`), skipped when GDS and CDL are unchanged. **In batches**
  (`extract_many`, up to 8 cells a batch, one batch per core at a time): kpex's own PEX-LVS deck
  (`klayout_pex/pdk/ihp-sg13g2/.../sg13g2.lvs`, with the script parameters kpex itself passes, read from kpex's
  `LVSRunner`) runs for every cell of the batch in ONE KLayout process (`deck_batch.rb`), and kpex then runs
  in-process on each database (`--lvsdb`). kpex run once per cell started KLayout twice and imported itself each
  time: ~6 s a cell on an idle core, of which the LVS subprocess was 4.4 s; batched, ~2.4 s a cell. The netlists are
  the same (`tests/test_extract_batch.py` compares one against a plain `kpex` run, and checks that a bad cell of a
  batch is named while the others come out). The fingers of a
  folded transistor (same gate, bulk, W, L and the same two nets) are merged into one instance with `m = n`, each
  net keeping its total junction area and perimeter: the same circuit for PSP (which scales currents, charges and
  junctions by m), and ngspice spends ~70 % of a bench evaluating PSP (`perf`). Over the library (128 cells,
  `build/pex/<cell>/<cell>.spice` against `<cell>.pex.spice` after `reskew lib --views all` at eb88d62) 1,220
  devices become 844 (`tests/test_extract_merge.py` pins the junction sums and that both forms simulate alike).
  **Canonical order** (`canonical_netlist`): KLayout's extraction does not number devices, orient source/drain or
  number unnamed nets the same way every run (found while making the extraction repeatable: with 8 cores visible, `rsm_oai22_hs2_x2`'s three
  pmos came out in another order than with 2; the port order varied before), and that order numbers ngspice's
  unknowns, so a Liberty value's last printed digit could follow it. The netlist is therefore rewritten in one
  order: internal nets named by colour refinement over the circuit (a symmetry, such as the two rows of a two-row
  cell, is split by taking the smallest text), each MOS with the lower-named of source/drain as drain (junctions
  with it), devices and capacitors sorted. `tests/test_extract_batch.py` feeds shuffled, re-oriented, renamed
  copies of two extracted cells and wants the same text; `tests/test_views_char.py` characterises two cells alone
  (one process, their own extraction) and wants the text of the whole-library run.
- **Benches** (`reskew/verification/simulate.py`): ngspice on the extracted netlist, ports by name, `PDK=ihp-sg13g2`,
  `OMP_NUM_THREADS=1` (runs go in parallel instead). Slews are the kit's 20-80 % index values (linear ramp of
  slew/0.6), delays 50-50 %. **One ngspice process per cell and corner** runs every arc at all 49 (slew, load)
  points, one transient at a time: every input has its own source and every output its own load, changed by
  `alter` between transients (the models load once per cell and corner; each point has its own window and steps).
  **Each point is two transients, one an input edge, each from the DC operating point of the state before its
  edge** (the related input held at its start level for ever, as an input of a block that has been steady):
  until 2026-12-18 one transient gave both edges, the input rising and, a window later, falling, so the reset
  edge started from a state that depended on that window: the inner nodes of a series stack settle by leakage
  while the input is held, and the NOR6 LS reset tables were up to 15 % faster than the edge after a long hold
  (rsm_nor6_ls2_x1 typ A->Y, 0.0186 ns / 1 fF: 0.176 ns in the table, 0.203 ns from the operating point), which
  made STA optimistic. Every operating point is reached by gmin stepping (`noopiter gminsteps=3`),
  not by Newton from the solution before, so that a state with two solutions of its leakage-set nodes gives the
  same one whatever ran before it.
  **Steps: ngspice's own truncation-error control, made strict, in two settings** (each transient sets its own
  with `option`): every table point with `STEP_OPTIONS` (`chgtol=1e-16 trtol=0.5 reltol=2e-4`), the common point
  (0.0966 ns, 23.4 fF: pin capacitances, the Verilog delays and the report come from it) with `STRICT_OPTIONS`
  (`chgtol=1e-18`, the rest the same). With the default charge floor (`chgtol` 1e-14 C) the error estimate of a
  node of a few fF always looked small and ngspice strode over the output edges (delays up to 20 % off, measured);
  with the floor well below an output node's charge the steps are fine where charges move and coarse where they
  do not. The floor of 1e-18 C (the library's setting until 2026-12-16) kept relative accuracy on the ever smaller
  charge of each exponential tail after an edge; 1e-16 C (0.1 fF at 1 V) trims those tails: 30 % fewer Newton
  iterations (246k against 346k over the accuracy cases below) for delays within 0.63 % of the reference. An
  input's charge is a small integral of a current that rings under the coarser floor (4 % off at the common
  point), so the common point keeps the strict floor (0.04 %). The ceiling away from the edges is window/30, and
  each input ramp carries 5 corners on its line (breakpoints).
  This replaced a two-pass scheme (a coarse pass locating each edge, then breakpoints of dummy sources over it,
  often a third pass). Other settings measured (Newton iterations over the 6 accuracy cases; worst delay /
  transition / energy): `chgtol=1e-17` 0.43/0.80/0.47 %; `chgtol=3e-16` 213.6k, 0.83/1.20/1.67 %; `chgtol=1e-16`
  with one corner per ramp 233.1k, 0.60/0.91/1.02 %; `trtol=1` or `reltol=3e-4` doubled the transition error for
  ~10 %; a charge floor proportional to the load ruined the input charge (84 %) and energy (2-4 %); `bypass` and
  `method=gear` saved nothing; changing options during a stopped transient (`stop when` … `option` … `resume`)
  has no effect (ngspice reads them when an analysis starts). Every transient must report at least as many time
  points as its input has corners, else the run fails (an `alter` that did not take).
  **Accuracy** (`benches/char_accuracy.py` → `benches/char_accuracy.result.md`): against a 0.49 ps step ceiling
  over the same windows (0.5 ps stops ngspice 45 with "Timestep too small" on one ramp corner), all 49 points of one
  arc of 6 cell-corners (x1 and x2, LS3/HS3 slow reset edges, a clocked cell, typ and slow), worst, with the
  two-transient benches and charge meters (`.venv/bin/python benches/char_accuracy.py --jobs 2` at 6bc3c84,
  2026-12-18): delay 0.63 %, transition 0.87 %, energy 0.16 % of one output cycle's energy (≤ 0.04 fJ), input
  charge at the common point 0.04 %; with one transient a point and `.meas integ`: 0.63 %, 0.79 %, 0.84 % (≤ 0.92
  fJ), 0.04 %; with the strict floor everywhere (the library before 2026-12-16): 0.40 %, 0.48 %, 0.08 %, 0.04 %. The windows matter
  on their own: with the windows of the previous benches (half of today's) delays moved by up to 1.1 % at 1 fF
  (the stack nodes of rsm_nor2_hs3_x2 not yet settled at the second edge), so they were doubled (the steps away from
  the edges are window/30 whatever the window, so this costs little). Energy (`internal_power`): charge drawn from VDD over
  the window, read from a **charge meter** (a current-controlled source charging a capacitor with the supply's
  current, integrated by the simulator with the circuit; until 2026-12-18 `.meas integ` of the sampled current,
  whose straight lines between coarse time points put rise energies up to 7 fJ off at heavy loads), less the static current of the state after the edge (from two operating points in the same ngspice run:
  the current at the window's end, used before, still held the tail of a slow edge: 5 fJ off on a 0.3 pF reset), less
  the load's C·V² on a rise. An output that has not settled (2 % of VDD) by the end of its transient reruns that
  point with a window twice as long (at most 3 times). Each ngspice runs on one thread (`set num_threads=1` before the
  kit's `.spiceinit`): its default 2 spinning threads made parallel runs about 10x slower on a busy machine.
- **Arcs** (`reskew/char.py`): every input to every output it can change, **in every side state that sensitises
  it**: the states of the output's other own inputs (the variables of its function, the clock's included), in
  binary order; an input that gates none of the output's devices (a pg block's other output's inputs) is held at
  0, since with ideal sources its value cannot move the arc (`tests/test_side_states.py` ties the own inputs to
  every cell's transistors). A side state decides which devices conduct and which inner nodes hang on the
  output, so one arc's delay differs from state to state: on aoi21_ls3_x2 B1 -> Y rise 0.2059 ns with A1 = A2 = 0
  and 0.2947 ns with A1 = 0, A2 = 1 (typ, 0.0966 ns, 23.4 fF). Until 2026-12-18 only the first sensitising state
  was characterised, and the unconditioned table of that state, often the fastest, was what STA took (up to 43 %
  optimistic); now an arc with several states has a timing group per state, each with its `when` and
  `sdf_cond`, and STA takes the slowest. The output functions are `CellSpec.logic`; a `.op` of every input vector on the
  extracted netlist gives leakage per state and the DC truth table, which must be full swing in every state and equal
  the logic (a layout computing another function, or an intermediate level, fails characterisation). A clocked
  cell's logic includes its clock (LS `!CLK | f`, HS `!CLKN & f`), so its CLK/CLKN → Y arc (combinational,
  negative_unate) has the data inputs at their evaluate values (one group per data state that lets the clock move
  Y, conditioned on that state where there are several), and its data arcs carry the clock's evaluate level
  as `when` (`CLK` / `!CLKN`, with `sdf_cond`).
- **Liberty** (`reskew/views/liberty.py`): the kit's units, thresholds and 7 × 7 index values; per arc and side
  state `cell_rise/fall`, `rise/fall_transition`, `internal_power` (energy from VDD per output edge less the load's
  C·V² on a rise, less the static current), `leakage_power` per state with `when`, input pin capacitance
  (rise/fall, charge the input edge draws at 0.0966 ns / 23.4 fF over VDD, in the pin's first arc and state, with
  `rise/fall_capacitance_range` over all its arcs and states, as the kit writes them), `function`, area. 5
  significant digits. **Each output's `max_capacitance`** is the greatest load at which none of its transition
  tables (every arc, state and edge, at every input slew up to `max_transition`, linear between table loads as
  STA interpolates) exceeds `max_transition` (2.5074 ns), rounded down to 0.1 fF (`liberty.max_load`): the kit
  sets it per pin so, while this library wrote 0.3 pF on every pin until 2026-12-18, where a weak LS3 x1 reset
  edge reached 6.7 ns at typ and 10.5 ns at slow. The view checks judge this value from both sides, each
  timing group's `sdf_cond` against its `when`, and each cell's area against its LEF SIZE (see "Sign-off checks").
  Corners: typ = mos_tt, VDD, 25 °C; slow = mos_ss, 0.9·VDD, 125 °C; named `rsm_<corner>_<V>V_<T>C` as the kit does.
  **Size**: `lib/rsm_typ_1p20V_25C.lib` and `lib/rsm_slow_1p08V_125C.lib` are 3.0 MB each since every side state has
  its own groups (634 timing groups a corner), over the 2 MiB under which this project has kept its committed files;
  they stay one file a corner, the form OpenSTA, ORFS and the outside cases read (`lib/pg4/`: 1.6 MB each).
  **Not mended**: the most compact form those cases' parsers still read (each table's rows on one line, no space
  after commas, 4 significant digits instead of 5) measures 2.25 MB on the typ file (a transform of the committed
  text, 2026-12-18), still over 2 MiB; smaller needs the indentation the cases' parsers match on, 3 significant
  digits, or fewer side states.
- **Verilog** (`reskew/views/verilog.py`): `assign` per output from `CellSpec.logic` (a clocked cell's with its
  clock: LS `Y = CLK ? ~(A & B) : 1'b1`, HS `Y = CLKN ? 1'b0 : ~(A & B)`), one `specify` path (rise, fall) per
  input and output, the clock's included, from the typ results at 0.0966 ns / 23.4 fF of the arc's **first side
  state** (the first timing group of that input in the typ Liberty). Where an arc has several states the path is
  not the slowest: gate-level simulation here checks function with typical delays (the adder bench); timing is
  signed off by STA on the Liberty, which holds every state. State-dependent paths (`if (...)`) are not written.
- **Datasheet** (`reskew/views/datasheet.py`): one PNG page per cell: layout picture, transistor table, truth table,
  area, pin capacitances, delay and transition against load at two slews, leakage per state, and a row against the
  nearest kit cell's Liberty.
- Results are cached as JSON per cell and corner in `build/char/<library>/`, written as each cell finishes (keyed by
  the extracted netlist, the corner, `simulate.py`, `char.CHAR_VERSION` and the points); `--fresh` ignores the
  cache; a cell whose bench fails is reported and the others are kept.
- **Measured with every side state** (`taskset -c 0,1 benches/char_time.py` at 7319f0c, 2026-12-18, beside
  other runs, load average 1.3-4.9): 128 cells, 634 arc states a corner, typ and slow, nothing cached, **2,459.5 s
  wall, 4,796 CPU-s on 2 cores: the 20-minute target is missed** (a row of `reports/unmet.md`). The first states
  alone (the library before 2026-12-18, 402 arcs) took 1,098.6 s; the added states sit in the larger cells
  (AOI22/OAI22: 12 arc states instead of 4). With two transients a point (each edge from its own operating point,
  2026-12-18) the regeneration of `lib/` (`taskset -c 4,5 reskew lib --views lib,v` in a clone at a399c5e, extraction
  cached, beside a 4-core pg4 run) took 2,167.6 s wall, 4,321.5 CPU-s; `benches/char_time.py` was not run again, so
  the unmet row keeps its 2,459.5 s. The figures below are of the library before that.
- **Measured** (`reports/characterisation.md`, regenerated by `reskew char --report ...`): the whole library
  (118 cells) at typ and slow, nothing cached (every netlist extracted again, `--fresh`), on **2 cores**
  (`taskset -c 0,1 reskew char --fresh --jobs 2`, 2026-12-16, this 8-core machine shared with other jobs, load
  average 3-9): **1,137 s wall (19.0 min), 2,238 CPU-s** with the final code, and 921 s / 1,818 CPU-s
  in an earlier run of the same step options (beside a 2-core CI run). **The 20-minute target is met**, with less
  margin than those numbers suggest on a busy machine. The former options (floor 1e-18 C at every point), run at the
  same time on two other cores: 1,425 s / 2,820 CPU-s; on an earlier machine, 1,780 s / 3,527 CPU-s
  (load average 9). With the 10 inverters (128 cells), `taskset -c 2,3 benches/char_time.py` (2026-12-17, at a85b871,
  beside other jobs on the other cores): **1,098.6 s wall, 2,168.8 CPU-s**, met; `taskset -c 0-4 reskew lib --views all`
  (fresh, extraction included) took 435 s on 5 processes, 2,069 CPU-s. Earlier runs: 2,780 s / 5,442 CPU-s (114
  cells, per-cell kpex, two-pass step control), about 6,960 CPU-s before the fingers were merged. What the time
  goes to: ~75 % of an ngspice run is the PSP model's
  evaluation and the libm calls it makes (`perf`: `eval_0` 52 %, `pow`/`log`/`exp` 16 %), at ~2.6 Newton
  iterations per time point; the step options set the number of time points.
  **What the change of options did to the library** (the committed tables before and after, every table point):
  delays and transitions of 20 ps or more moved by at most 0.9 % (delay / transition: typ 0.78 % / 0.86 %, slow
  0.89 % / 0.87 %), smaller ones by at most 0.22 ps; the common point (pin capacitances, `lib/rsm.v`, the report's comparison) did not move at all;
  internal energies: 161 of 73,696 table points moved by more than 1 fJ, the largest by 4.4 fJ
  (`rsm_pg2_hs2_x1` P rise at 0.3 pF, where the load's C·V² is 432 fJ): at heavy loads the internal energy is a
  small difference of large numbers, and that point's table value went from 10.2 to 5.8 fJ. Recompiling the kit's
  own `psp103.va` with this machine's OpenVAF gave identical results 7 % faster (measured by the session before;
  not used: the kit's compiled model is what the kit ships).
- **Clocked cells**: with the foot, every input state is full swing (`rsm_nand2_ls2c_x1` at A = B = 1, CLK = 0:
  0.180 V and 84 µA of contention before; now at VDD, 120 pW). The clock's arc is characterised like every other:
  CLK → Y (LS) rises from the falling clock (the precharge) and falls from the rising clock (evaluation through the
  foot), with the data inputs at their evaluate values; CLKN → Y (HS) the dual.
- Runs use every core the process may use (`sched_getaffinity`, so `taskset` is honoured) with a rich progress bar.

Gates in `make test` (`tests/test_views_char.py`):
the committed LEF equals the one regenerated from the layouts (whole library, cheap); OpenROAD reads the kit's tech
and cell LEF and ours with no warning; OpenSTA reads both Liberty files with no error or warning and sees every cell;
each committed Liberty lists exactly the cells of `cells.toml`; Icarus (with and without `-gspecify`) and Yosys read
`lib/rsm.v`, which has a path for every arc of the typ Liberty. **The committed Liberty files and `lib/rsm.v` are
compared with a fresh characterisation of every cell** (`--fresh`: nothing from `build/char`; every arc in every
side state at all 49 points, leakage per state, pin capacitances, typ and slow; every cell block and the header, all
but the date line; the whole Verilog file); `rsm_aoi22_ls2_x1` split over more sessions gives the same values. Each
cell's outcome is a column of `reports/signoff.md`; the run's time is a stage there. This replaced, on 2026-12-16, a
five-cell sample plus a one-point run of every cell, which were what fitted CI's 60 minutes while the library took
~30 min on 2 cores. That comparison only shows that the files are what this code writes today. **CI's 60 minutes on
2 cores are not met**: a clean-clone `CI=true HOME=<empty> bash .ci/run` at e63f873 on this 8-core machine (nothing
else running) took about 3,570 s wall, 3,197.6 s of it pytest (1184 passed); this fresh characterisation is
627 s of that on 8 cores and about 4,300 CPU-s, so on 2 cores the suite would take well over an hour (not run).
**Whether they tell the truth is judged by benches that share no code with the characteriser**
(`reskew/verification/libcheck.py`, `tests/test_liberty_independent.py`; see "Sign-off checks"). Until
2026-12-18 one arc a cell was re-simulated with the characteriser's own bench, which repeats whatever that bench
measures (a 10-90 % transition measure passed CI); that re-simulation is gone.
**The pg4 set's Liberty files (`lib/pg4/`) are not characterised afresh in CI**: their 356 arc states a corner took
12,913 CPU-s (3,268 s on 4 processes, 18d19e8), more than CI's whole 60 minutes on 2 cores. They are judged by the
independent check (every timing group, pin and leakage state), by the view checks, and by the function check's
replay of every arc at typ and slow; a stale entry that none of those points reaches would pass.

## Traps in the kit's tools (measured here)

- `run_lvs.py` exits 0 and its summary table says **Status PASS even when KLayout reports "Netlists don't match"**.
  We read KLayout's own comparison line (`tests/test_lvs_detects.py` pins this).
- In deep mode the kit's DRC reports markers in each cell's own coordinates; the test chip is flattened before DRC so a
  marker names its cell.
- `run_drc.py --drc_json` values are overridden by the kit's default JSON (the deck merges the default on top), so a
  loosened table is tested by drawing with it and checking with the kit's own values, as a user's layout would be.

## Sign-off checks (in `make test`)

- **Post-extraction function** (`reskew/verification/function.py`): each cell extracted with klayout-pex (2.5D), simulated
  in ngspice at typ (mos_tt, 1.20 V, 25 °C) and slow (mos_ss, 1.08 V, 125 °C) with every input vector twice: from
  the inputs' reset values (for clocked cells from the precharge phase, the data inputs settling while the clock
  still resets) and from the all-evaluated state (every input at its evaluate value, the clock in evaluate), so
  that each device of the reset network as well as of the evaluation network is, for some vector, the only path
  that moves the output (`tests/cases/vectors/`, written by `make_vectors.py`; a partial reset occurs in use, as
  inputs return at different times); outputs sampled at full swing (< 10 % / > 90 % VDD) must equal Icarus on the
  Verilog models. Then, in the same ngspice run, every arc of the cell's committed Liberty at that corner is
  replayed as it was characterised (side inputs held, input toggled, slew 0.0966 ns, load 0.108 pF: a point of the
  tables), and each output edge's 50 % delay must be within 1.10 x the Liberty's: a dead finger of a folded device,
  or a dead device in one row of a two-row cell, leaves the levels right and only the time wrong. Measured over
  the 132 cells (892 arc edges a corner; each arc is replayed in its first side state, the Liberty's first group
  of it: replaying all 87-89 states of a pg4 made its run 2,048 ns long, and from the first replayed phase on
  no sampled level followed the inputs, measured 2026-12-18; the other states are judged by the independent
  check): healthy 0.974–1.009 at typ, 0.978–1.010 at slow; with one nmos gate cut
  that the levels do not see, two fingers or two rows ≥ 1.22, three fingers (nand3 x2) 1.13, four fingers (nand4
  x2) 1.06, which no bound tells from a healthy cell (those three cells are rows of `reports/unmet.md`).
  The transient's step ceiling is 50 ps (every input corner is a breakpoint): against ngspice's default 10 ps it
  cut rsm_pg4_ls2_x1's typ run from 60.0 s to 17.6 s and moved no sampled level by more than 0.19 mV.
- **Every view rebuilt and compared** (`tests/test_views_char.py`): every cell's GDS and CDL are rebuilt from source
  (the DRC/LVS stage), the LEF is regenerated whole, and every cell is characterised fresh (extraction, operating
  points, every arc at all 49 points, typ and slow): both Liberty files and `lib/rsm.v` must print exactly as
  committed (all but the date line). One column of `reports/signoff.md` per cell; its time is a stage there.
- **The views against each other** (`reskew/verification/viewcheck.py`, `tests/test_view_checks.py`; its own
  Liberty parser, function evaluator and Verilog reader, nothing of `reskew/views`, `char.py` or `resim.py`, so a
  writer's fault is not read back by the same code): (a) every output `function` of each of the four Liberty files,
  evaluated on every input vector, equals its `rsm.v` module in Icarus (one testbench per file walks every module
  through every vector with VDD 1, VSS 0; an X/Z level, a missing module, output or vector, or a function that does
  not parse fails); with the function check after extraction this ties layout, Verilog and Liberty together. (b)
  every specify path of `lib/rsm.v` and `lib/pg4/rsm.v` equals the typ Liberty's cell_rise / cell_fall of the first
  timing group of its arc at 0.0966 ns / 0.0234 pF within 6e-5 ns (the 4 printed decimals), with the sign of its
  timing_sense; every arc has exactly one path and every path an arc; each group's timing_sense is its function's
  unateness in the related pin in the group's `when` state, which must move the output, and every input the
  function depends on has a group. (c) within a Liberty file's own limits (input slew up to the related input's
  max_transition, load up to the output's max_capacitance, each else the library's default) no rise/fall
  transition exceeds the output's max_transition, the tables read as STA does: linearly interpolated at exactly
  max_capacitance and at exactly the slew bound; compared exactly (decimal values as written, no rounding). And
  from below: max_capacitance must be the greatest such load on the writer's 0.1 fF grid, so with the load bound
  one 0.1 fF step above it some transition must exceed max_transition, unless max_capacitance is already the
  tables' last load (0.3 pF here). Until 2026-12-18 nothing judged it from below. The tests rewrite copies
  as a writer bounding every output against the 1.263 ns slew row would (about half the load; 126 of 136 typ
  outputs change, all 136 slow, 8 of 8 in each pg4 file): each changed output fails, as does one output written
  one step lower; one written one step higher fails from above. The kit's
  own sg13g2_stdcell typ and slow files do not meet (c): 23 and 27 of their 81 timed outputs exceed 2.5074 ns at an
  input slew of 2.5074 ns and a load of max_capacitance (sg13g2_nor2_1 Y 2.696 ns at typ); the test pins that list.
  From below they raise nothing: each of their outputs that passes from above is at its tables' last load.
  (d) every timing group's `sdf_cond` in the four Liberty files (read by a parser of its own: `PIN == 1'b0/1'b1`
  terms joined by `&&`) names the same pins at the same levels as its `when` (a product of pins), and a group
  without `when` has none; an `sdf_cond` or `when` it cannot read fails. Until 2026-12-18 nothing checked it;
  a copy giving every group of a multi-state arc its first state's `sdf_cond` (232 groups a corner in
  `lib/`, 312 in `lib/pg4/`) now fails on each of those groups. (e)
  every cell's `area` in the four Liberty files equals the SIZE width x height of the MACRO of the same name in
  `lib/rsm.lef` or `lib/pg4/rsm.lef` (read by a LEF reader of its own; the LEF check ties SIZE to the drawn
  boundary) within half a unit of the 5th significant digit, the precision the writer prints; a cell missing in
  either file, or a LEF it cannot read, fails. Until 2026-12-18 nothing checked it; a copy with the four
  two-row NOR6 cells given one row's area now fails on those four. The kit's own files fail (e) on two of 84
  cells (sg13g2_a22oi_1 10.8486 µm² against its LEF's 2.88 x 3.78 = 10.8864 µm²; sg13g2_sdfrbpq_2 72.576 against
  17.28 x 3.78 = 65.3184 µm²) and pass (d); the tests pin both.
  Each check is shown to fail on damaged copies of the committed files and on small Liberty texts just past its
  limits. `tests/test_shared_cases.py` runs the known-answer cases of `../shared/cases` (beside the checkout) with
  a fixed list of commands; each must exit 0, and a missing case fails.
- **No cell equals a kit cell** (`reskew/verification/xor.py`): XOR of Activ, GatPoly, Metal1 against every kit cell of
  the same outline; a copied kit cell is shown to be caught.
- **LEF against GDS** (`reskew/verification/lefcheck.py`): the GDS rebuilt from source is read with KLayout, its nets
  extracted (`LayoutToNetlist`: diffusion, GatPoly, Cont, Metal1, Via1, Metal2, names from the Metal1 labels), and
  every macro of the committed `lib/rsm.lef` must match: each PIN's PORT equal to its net's metal per layer, OBS on
  the other metal only, SIZE equal to the prBoundary. Independent of the LEF writer, which works on the drawing's data.
- **Liberty against independent benches** (`reskew/verification/libcheck.py`, `tests/test_liberty_independent.py`):
  its own Liberty reader, ngspice decks with `.meas`, `.SUBCKT` port reader and log parsing, sharing no code with
  `char.py`, `simulate.py` or `resim.py`, on the session's kpex netlists. Every timing group of the four committed
  files (every arc and side state) at one table point (the file's k-th group at slew index k mod 7, load index
  (k div 7 + k) mod 7; each pin's first group also at the common point): delays and transitions within
  max(5 %, 2 ps), internal energy within 10 % + 0.15 fJ (every edge and load), timing_sense; every
  pin's rise/fall capacitance (5 %, their difference 1 % of the mean) and capacitance ranges; every leakage state
  and the cell's mean (5 %). Charges are read from meters (a source's current integrated into a capacitor by the
  simulator itself), not from `.meas integ` of the sampled current. The tests judge damaged copies of the
  committed text against the one measurement: each tolerance just inside and just past on each side, a factor of
  2 on each kind of entry, rise and fall swapped, timing_sense flipped, another side state's tables, transitions
  x1.35 (10-90 % instead of 20-80 %), a stale table x1.5, a garbled or missing text, a group missing from the
  measurement or the text, one cell failing among many. Measured agreement, the bench's accuracy against a 1.9 ps
  step (`benches/libcheck_accuracy.py`: delays 0.43 %, transitions 1.18 %, energy 0.081 fJ) and the cost (with two
  transients a point: lib/ on 2 cores 79.7 s wall / 154 CPU-s, lib/pg4/ on 4 cores 62.2 s / 242 CPU-s; with one,
  `benches/libcheck_time.py` 234.5 s / 438.6 CPU-s on 2 cores) are in the module's docstring; `make test TESTS=tests/test_liberty_independent.py`
  on 3 cores: 81 passed in 662 s, of which drawing and extracting every cell and the measurement (212.6 s) are the
  setup and the 80 judgements of damaged copies about 74 s (before the two-transient benches). Each edge of the
  check's bench starts, like the characteriser's, from the DC operating point of its own state (an input held for
  ever), so a table measured after a short hold is judged against the settled edge. **Found with it, and mended on
  2026-12-18**: (1) the committed internal energies at the fastest slew into heavy loads were off by up to 7.1 fJ
  (27 %, rsm_pg4_hs3_x1 slow, 0.0186 ns / 0.3 pF), because the characteriser took the supply's charge by `.meas
  integ` of the sampled current; the check then carried a term of 2 % of C·VDD² to let them pass; (2) the reset
  edge of a NOR6 depended on how long its input had been held (rsm_nor6_ls2_x2 slow 0.235 to 0.261 ns for 3.4 to
  103 ns), and the tables held for the characteriser's window only, so STA was optimistic after a long hold.
  Both benches now start every edge from its own operating point and read charges from meters; the library was
  characterised again (`lib/` and `lib/pg4/`, commands and CPU time in the commit messages) and the C·VDD² term is
  gone. Measured on the four new files (every group at its check point, 2,816 points an entry kind): 0 failures;
  delays within 1.01 %, transitions 1.05 %, rise energies within 0.52 fJ (2.1 %), fall energies within 0.22 fJ
  (the nearest entry at 0.78 of its tolerance), leakage 2.6 %. **What the energy check still does not tell**: its
  absolute part (0.15 fJ; the four files need 0.115 fJ, where the two benches' windows differ on an edge whose inner
  nodes still settle by leakage) hides a factor of 2 on an entry of at most 0.167 fJ (401 of the 5,632 checked
  entries) and a factor of 1/2 on one of at most 0.375 fJ (802). The outside cases `c-liberty-settled-reset` (26
  reset arcs, typ and slow) and `c-liberty-energy` (14 entries, all four files) pass on the new files; the
  latter's pg4 rise energies at 0.3 pF are of edges after an 8 or 20 ns hold: from the settled state the
  independent bench gives 35.6-35.8 fJ for rsm_pg4_hs3_x1 P3N->G typ in its first state (table 35.74 fJ), and the
  one-transient bench of before, with the same meters, reproduces the case's 32.49 / 32.99 fJ for those holds.
- **Kit LVS, port order included** (`reskew/verification/lvs.py`): KLayout matches the pins of the top circuit by
  name and those of a subcircuit by what they connect to, so the kit's `run_lvs.py` on a cell alone passes a CDL
  whose `.SUBCKT` line lists two ports swapped (measured: `tests/test_lvs_detects.py`), while every consumer that
  connects the cell by position connects the wrong pins. Each cell is therefore compared inside a harness: a top
  cell `<cell>__ports` holding the cell with a top-level label on each port, against a schematic that instantiates
  the cell by position in its declared port order (the Verilog module's, `lib/rsm.v`; the CDL writer's is the
  same). The LVS compares every device (type, W and L at the deck's tolerance, KLayout's default 1e-6 relative:
  1 nm, the least step the CDL writes, fails; 5e-7 relative passes), every net, and which position of the
  `.SUBCKT` line each port takes. The kit's deck (`sg13g2.lvs`, deep mode, `run_lvs.py`'s default switches) runs
  for many cells in one KLayout process (`deck_batch.rb`, shared with the extraction; 1.15 s a cell against 3.2 s for `run_lvs.py`); a
  damaged CDL is compared against the layout netlist the deck extracted from the undamaged layout (the deck's
  `layout_netlist` mode, 0.18 s a cell; the same verdicts as with extraction, `tests/test_lvs_detects.py`). The
  routed blocks go through `run_lvs.py` whole (their top circuit's pins are matched by name).
- **The fixed list of faults** (`tests/faults/faults.toml`, `tests/test_faults.py`): fourteen faults, each a patch in
  `tests/faults/` (a KLayout script on a copy of the GDS, or a text edit of a copy of the CDL, LEF, typ Liberty or
  Verilog)
  whose first lines say it is a deliberate test bug and what it breaks, planted at a fixed place on every cell of
  both sets it applies to (132 cells; the input swap on the 46 cells whose function or clock makes two inputs
  differ): a Metal1 gap one grid step below M1.b → kit DRC M1.b; the only contact of a node removed, two inputs'
  labels swapped, an nmos gate cut off its pad → kit LVS; the gate cut → the post-extraction function check (typ);
  a LEF pin's rectangles one site off → LEF against GDS; one delay table halved, and every transition table of the
  cell x1.35 (what a 10-90 % measure writes) → the independent Liberty check (typ), judged against its one
  measurement of the committed file; AND and OR exchanged in the first output's function (an inverter's negated)
  → the Liberty function against the Verilog model; every specify delay of the cell x1.3 → the Verilog paths
  against the typ Liberty; every output's max_capacitance one 0.1 fF step low → the limits check from below; the
  cell's area halved (a two-row cell given one row's height) → the area against the LEF; one device's W +1 nm, another's L +1 nm, the first two ports of the `.SUBCKT` line
  swapped → kit LVS. (Until 2026-12-18 the halved delay was judged by the function check re-run on every undamaged
  cell against the damaged Liberty; the independent check now compares every table entry kind, and the re-run is
  gone.) Each check runs once over all the copies and its verdict is read
  per cell: one kit DRC run (`--run_mode=flat`: the same rules; deep mode took 148 s on these 264 small cells,
  flat 16 s) over one layout holding every damaged and every undamaged copy; one deck run over every damaged and
  undamaged layout, each under its own circuit name, the verdict per circuit read from the LVS database
  (`lvs.run_lvs_together`), and the port-order harness for the faults only names show (swapped labels, swapped
  `.SUBCKT` ports) and for the CDL faults (against the extracted layout netlist); one extraction batch for the
  function check of the damaged layouts; one damaged copy of the LEF, of the Liberty and of the Verilog. The undamaged copies
  must pass each check. The run prints the fault table (fault x cell -> the checks that caught it); each (fault,
  cell, check) that is not caught is a row of `reports/unmet.md`; the three CDL faults may not escape on any cell.
  No fault code is in `reskew/`: the product has no switch, parameter or variable that plants one.
- The test run ends with the fault table, the time each sign-off stage took, and the list of unmet figures
  (`reports/unmet.md`).
- `make signoff` (pytest `--signoff-report reports/signoff.md --signoff-run "<commit>, <date>"`, the commit from
  `git describe --dirty`) writes `reports/signoff.md` (per cell DRC / LVS /
  LEF vs GDS / function typ / slow / XOR / Liberty and Verilog against a fresh characterisation, the fault table, stage
  times); `make test` writes nothing into the checkout (its drawings, extractions and runs are in pytest's own
  temporary folders, the cell cache through `RESKEW_CELLCACHE`).
- **Time on 2 cores** (clean clone with `../shared` beside it, `HOME` an empty folder, `CI=true taskset -c 0,1 bash
  .ci/run`, 2026-12-18, alone on the machine): **826 passed, 0 failed, 47:47 in pytest, 48:30 wall** at 9048b43;
  at c3413ab (the same tests after a clean-up of the change) 826 passed, 45:41 in pytest, 46:20 wall, its first 12
  minutes beside a 6-core test run.
  The fault gate (`tests/test_faults.py`) is 849 s of it: kit DRC 18 s, kit LVS 37 s in one run + 169 s in the
  port-order harness + 34 s for the CDL faults, the function check of the gate-cut copies 311 s (their
  extraction included) and of the undamaged cells against the damaged Liberty 277 s (the undamaged cells'
  extraction included, which the sign-off's function check then reuses). Before the fixed list of faults:
  806 passed, 32:27 in pytest, 33:06 wall at cc6f448 (alone). Earlier runs beside other work on the other 6
  cores: 805 passed, 43:51 in pytest at 7a953cc; 674 passed, 45:54 at a85b871; 574 passed, 51:50 at c6012bb;
  547 passed, 45:02 at 3c31bcd; 510 passed, 41:08 at 428e711.

## Tests (`make test`)

Gates: every cell clean in the kit's DRC alone and in every abutment array, and LVS PASS; tightening Cnt_f widens
every cell's diffusion and stays DRC-clean; loosening Cnt_f (every cell without a dog-bone) or Cnt_c (every cell)
below the kit's value makes each fail the kit's DRC on that rule; Gat_d, which holds a gate clear of a dog-bone:
tightened, every dog-bone cell widens and stays clean, loosened by one grid step, every one fails Gat.d; every
device's total width in the CDL is its planned width (each finger rounded up to the grid: at most one grid step
more per finger after the first; `tests/test_devices.py`, with a plan one grid step off on each side), and no two
cells have the same transistor list (type, gate, W, L, terminals); each bad-input case (one line, exit 2, nothing
written); LVS detects a wrong netlist; S = 1 x1 NAND2/NOR2 no wider than the kit's x1 cell (1.92 µm). Nothing is skipped: a missing tool, variable or view is a
failure that names it. No test asserts a time: `reskew synth` (< 1 s), the 20 NAND2/NOR2 (< 10 s), the all-cells
block (< 8 min on 2 cores) and the whole-library characterisation (< 20 min on 2 cores) are measured by
`benches/{synth_time,generation_time,block_time,char_time}.py` into `benches/*.result.yaml`; a process timeout is
only a guard that reports "hung".

**Unmet figures** (`reports/unmet.md`): every target not met today, with its measured value, where it is measured
and its issue. `tests/test_unmet.py` measures each family (widths from the run's sign-off, the block's slack from
the run's block, times from the bench results, which must be measured on the cores the target names, the pg4 x2
set, the clocked cells' clock arcs in the typ Liberty, each clocked cell's evaluate delay within 1.15 × its unclocked
sibling's; the skew each cell's drawing reaches, input
capacitance falling strictly from S = 1 to S = 2 to S = 3 in the committed typ Liberty, S = 2/3 x1 cells no wider
than their S = 1 sibling, and every cell within (gate columns x fold + 1) contacted pitches plus one site; the 16-bit
adders' two targets, our evaluate path and our cell area against the kit adder's, from the run's own adders; the
proof's adders that no flow builds, "not built", from the radix the adder netlist writes) and fails
on a figure met but listed or missed but not listed.

## The all-cells block (`make block`, also in `make test`)

`reskew/flows/block.py` generates `allcells` from `cells.toml` and the extra sets (`EXTRA_SETS`: `cells_pg4.toml`,
views in `lib/pg4/`; `--no-extra-sets` leaves them out) (every cell once, one row or two, LS/HS stages
alternating, clocked cells on `clk` / `clkn` through kit buffers and the kit's inverter, no net above the kit's
max fanout), checks that each set's LEF (`lib/rsm.lef`, `lib/pg4/rsm.lef`) matches the layouts and that each
set's Liberty files hold its cells, joins them into one LEF and one Liberty per corner under `build/block/views/`
(the library's file with the other sets' macros and cell groups added; `combined_lef`, `combined_liberty`), runs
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
change) removes each grid stack whose Metal2 or Metal3 (vias and the stack's pads) comes within that layer's
spacing of a placed instance's Metal2 or Metal3 (pins and OBS from the LEF; Metal3 since the pg4 x2 link inputs on
it); the rail keeps its other stacks and the ring at both ends. `reports/block.md` lists every stack
removed. **A user placing our two-row cells under another grid needs the same step** (or a grid without stacks
on the middle rails); the cell-side cure, joining the rows' outputs under the rail instead of over it (as the
inputs' poly already is), is not built.
Last run (`reports/block.md`): `taskset -c 0-5 make block` at e885d4b (the Liberty characterised with every edge
from its own operating point), 2026-12-18, beside other runs: router 0, kit DRC 0, kit LVS PASS, one power-grid stack
taken out, worst slack
−1.187 ns typ, −4.481 ns slow, 695.0 s. Before it (at 18d19e8, the Liberty of every side state and per-output
max_capacitance, cores 0-3): two power-grid stacks taken out, −1.095 ns typ, −4.364 ns slow, 369.8 s. The run before
(`taskset -c 0-4 make block` on 5 cores, 2026-12-17, with the config of 5cd59d2,
beside other flow runs on the other cores; the library with the 10 inverters): 132 cells (128 of
`cells.toml` and the 4 pg4 x1 of `cells_pg4.toml`; 8 two-row), 2476.7 µm² of our cells (2422.2 before the
inverters, 2249.9 before the clocked feet), in a core grown with them to 64.32 × 64.26 µm (134 sites × 17 rows,
61.0 % utilisation; in the former 62.40 × 64.26 µm, 63 %, the run was clean but the detailed router took 266.1 s
and the whole run 474.3 s on 2 cores (`benches/block_time.py` on cores 0,1), against 173.2 s and 397.5 s in
the grown core (`python -m reskew.flows.block --make DIE_AREA=... --make CORE_AREA=...` on cores 2,3 at the same
time); at 60.00 × 60.48 µm and 68 %, before the inverters, the detailed router took 943 s on 2 cores over one
Metal1 spacing between two aoi22 outputs), router 0 violations, one power-grid stack taken out, 8 of 8 two-row
instances on VSS-below rows, kit DRC 0, kit LVS PASS, 240.4 s; `benches/block_time.py` on cores 0,1 (result
committed in a85b871): 374.4 s. The generated netlist has 14 stages, and the worst path does not fit the SDC's 4 ns virtual clock (slack −1.086 ns typ, −4.337 ns slow, the
same on 2 and 5 cores; −1.386/−4.817 before the inverters, which change the generated netlist and its stages;
−0.799/−3.782 before the per-network folds and dog-bones: the stronger skew makes the reset edges, which STA times too, slower; the block's
gates do not include timing). OpenSTA also reports the worst path through a clocked cell's clock pin
(`report_checks -through [get_pins */CLK]`, and `*/CLKN`): from `clk` through `rsm_nand2_ls3c_x1`'s CLK, slack
2.107 ns typ, and through `rsm_nand2_hs2c_x1`'s CLKN, 1.651 ns typ.
Cells are drawn so that every input pad has a Metal2 escape (`reskew/drawing/access.py`), and the LEF carries
the cells' Via1 cuts: both were needed for a clean route and a clean kit DRC of the routed block.

## The 16-bit adders (`make adders`, also in `make test`)

The proof of the library: a 16-bit radix-2 MS-CMOS lookahead adder built from our cells, placed and routed beside
the same adder mapped by Yosys onto the kit's `sg13g2_stdcell`. `make adders` (`python -m reskew.flows.adders
--report reports/adders.md`) runs both through the block flow of `reskew/flows/block.py`, side by side in
`build/adders/{ms,kit}/`, and writes `reports/adders.md` (cells by type, transistors, area, tree levels, router
violations, kit DRC, kit LVS, STA at typ and slow) with a PNG of each routed adder in its run folder.

**Not built: the 16-bit radix-4 lookahead adder** (the proof names both radices). The pg4 blocks it
would use exist at x1 only (`cells_pg4.toml`; x2 is not built, see Double-height cells), and no netlist
writer, flow or extraction run exists for it: `reskew.flows.adder_netlist` writes the radix-2 tree alone
(`RADIX = 2`). It is a row of `reports/unmet.md` (family "not built", measured by `tests/unmet.py` from
that constant), so the list does not read as complete while it is missing.

- **Our adder** (`adder16_ms`, ports `a[15:0] b[15:0] clk`, `s[15:0] cout`) is written by
  `reskew/flows/adder_netlist.py` from `cells.toml` cells; the flow settings are in `flows/adders/`. Bit level:
  generate `GN = NAND2(a, b)` and propagate `PN = NOR2(a, b)` (P as OR), LS. Tree: **Brent–Kung**, 7 levels
  strictly alternating HS/LS (an LS gate driven only by HS gates or primary inputs, an HS gate only by LS gates):
  its up-sweep is the dissertation's 15-block radix-2 lookahead tree (section 4.3.3, Figs 4.19–4.24), its
  down-sweep gives every bit its carry; black nodes are `pg2`, grey nodes AOI21 (LS levels) and OAI21 (HS
  levels), all at S = 2, x2 where a gate drives 4 or more inputs. A signal that skips a level goes through one of
  our skewed inverters (5 of them, one of which drives `cout`). Why Brent–Kung and not Sklansky: 26 blocks and 5
  inverters against 32 and 19 from the same generator, 1137.6 against 1342.7 µm² (LEF areas), and the kit adder's
  area is a target; the price is 7 levels against 4, paid on both the evaluate and the reset path.
- **The sum** `s_i = (a_i ^ b_i) ^ c_i` is not monotonic: it is formed after the tree by the kit's
  `sg13g2_xor2_1` (`a ^ b`, and the sum where the carry is true) and `sg13g2_xnor2_1` (where the carry comes
  active-low from an LS level), the only kit cells in our adder.
- **Reset**: with `clk` low every input is 0, so every LS output is 1 and every HS output 0. The clocked-precharge
  cells can only stand at the bit level (the tree's only NAND2/NOR2); they go to the 8 bit-level cells that start
  the longest reset chains (most MS gates to an output, then most loads along the chain: `u_gn_0_0` … `u_gn_4_4`,
  `u_pn_1_1` … `u_pn_3_3`), as many as the port `clk` drives without a buffer.
- **The reference** (`adder16_kit`): `assign {cout, s} = a + b;` (`flows/adders/adder16_kit.v`), Yosys `synth
  -flatten` and `abc -D` at the SDC's period onto the kit's `libs.ref` typ Liberty (`flows/adders/kit_synth.tcl`),
  no clock.
- **Both** take the same SDC (`flows/adders/constraint.sdc`), die, core, density and `OR_SEED`
  (`flows/adders/common.mk`); ORFS takes each netlist as it is (`SYNTH_NETLIST_FILES`), buffers no port, and fills
  with `sg13g2_fill_1/2` only (the flow places fill after detailed routing, and a decap's inner Metal1 met a
  router's Via1 pad 0.165 µm away: kit DRC M1.b, measured on the kit adder). Sign-off: the kit's DRC
  `--no_density` and LVS on `6_final.gds`; OpenSTA with the flow's SPEF, the kit's `libs.ref` Liberty for every kit
  cell and `lib/` for ours. For ours the evaluate path (every input rising, `report_checks -rise_from`) and the
  reset path (every input falling) are reported apart; for the kit adder its worst path.
- **Targets** (rows of `reports/unmet.md` while missed, `tests/unmet.py`): our evaluate path ≤ 0.75 × the kit
  adder's worst path at typ; our cell area ≤ 1.5 × the kit adder's.

**The clocked bench** (`tests/test_adders.py`, `tests/adder16_tb.v`, `tests/adder_bench.py`): Icarus with
`-gspecify`, our models (`lib/rsm.v`) and the kit's (the XOR2/XNOR2 modules read from the kit's Verilog at run
time). Each cycle: precharge (`clk` low, inputs 0), at its end every MS node at its reset value; evaluate (`clk`
high, operands applied), at its end `{cout, s} == a + b`, and no MS node changed more than once. Vectors:
`tests/cases/adder16_vectors.txt`, written by `tests/cases/make_adder16_vectors.py` (seed 20261217, printed in
the file): 148 corner vectors (every single-bit carry chain, all ones + 1, alternating patterns, max + max) and
2,000 random pairs. Before the simulation the netlist's text is checked against the MS rules
(`adder_netlist.alternation_problems`). The fixed list of planted faults, each a patch applied to a copy of the
generated netlist (`tests/cases/adder_faults/`), must fail: one LS cell replaced by its HS twin (the structural
check), two tree wires swapped (the sums), one reset value wrong (the reset check), one node that changes twice
while evaluating (the monotonic check). The kit adder the flow placed is run through the same bench (sums only).

Last run (`reports/adders.md`: `taskset -c 0-3 make adders` at fae45b7, 2026-12-17, each adder on 2 cores; the
same figures came from a run on 1 core each): both adders router-clean, kit DRC 0, kit LVS PASS. Ours: 62 of our
cells and 31 kit XOR2/XNOR2, 668 transistors, 1137.6 µm²; the kit's: 79 cells, 530 transistors, 814.7 µm²
(area 1.396 ×, target ≤ 1.5: met). At typ our evaluate path is 1.339 ns (from `clk` through the clocked bit-level
cell `u_gn_0_0` and six tree levels to `s[15]`), the kit adder's worst path 2.069 ns (`b[0]` → `s[15]`): 0.647 ×,
target ≤ 0.75, met. Our reset path is 2.075 ns at typ (3.325 ns slow): the weak edges of the same chain, as long as
the kit adder's worst path. Of our evaluate path, 0.29 ns is the port `clk` reaching the eight clocked cells' CLK
pins from the SDC's `sg13g2_buf_1`.
With the Liberty of every side state (cd36b6c), `make adders` at 8d996ef (2026-12-18, `taskset -c 6,7`, each
adder on 1 core, beside other runs) gave: both router-clean, kit DRC 0, kit LVS PASS, our evaluate path 1.328 ns
against the kit adder's 2.069 ns (0.642 ×), reset path 2.060 ns typ (3.304 ns slow), area unchanged; the path
runs through single-state arcs (the A2 inputs of AOI21/OAI21, the clocked cell's CLK), whose tables did not
change; each stage's delay moved by 1-2 ps with the new run's loads (its own placement and routing). `reports/adders.md` stays the run at fae45b7, since
its extraction part was measured on that run's routed adders.

### After extraction (`make adders-pex`, not in `make test`)

`make adders-pex` (`python -m reskew.flows.adders_pex --report`; tens of minutes) takes both routed adders of
`make adders` (run first when their GDS is missing), flattens each `6_final.gds` with the cells' own labels
removed (../shared/KIT-NOTES.md: kpex on the hierarchical GDS keys a cell's inner nets by their local names),
extracts both with kpex 2.5D (capacitance only) and simulates them in ngspice (`reskew/flows/adder_spice.py`), one
thread per run, the runs in parallel: the same drivers and loads for both (ideal sources with 100 ps edges on
every input, 5 fF on every output). Delay over the 32 single carry chains and the dissertation's worst-case
vectors (section 5.3.2); energy per evaluate and reset window over 40 random pairs (seed 20261217), the kit adder
in a row and with a return to 0+0, the input sources' charge beside; standby leakage at the DC operating point in
evaluate-true and in reset, also with the precharge devices at logic length; the noise k-sweep of NAND2/NOR2 (LS,
HS, S = 1 and the kit's, `reskew/flows/noise.py`). Every figure is checked by a second bench that shares no code
with the first (`reskew/verification/adder_recheck.py`, `noise_recheck.py`: ngspice's own `.meas`, bisection on
k); the run writes the extraction part of `reports/adders.md` and `reports/adders_pex.json`, and
`tests/test_adders_pex.py` (in `make test`) checks that the committed report is the one its figures write, that
every figure agrees with its check (3 % delay, 5 % energy, charge and leakage) and that `reports/unmet.md` holds
each missed target.

Last run (`taskset -c 0-7 make adders-pex` at fe18438, 2026-12-17, on the routed adders of the run above; 2170 s):
our evaluate wave 0.997 ns (FFFF+0001), the kit adder's worst 2.173 ns (FFFF+0001): 0.459 ×,
target ≤ 0.70, met; our reset wave 0.715 ns, inside the 2 ns precharge half of the flow's
4 ns clock. Energy per operation 1089 fJ (evaluate 378 + reset 711) against the kit adder's
510 fJ in a row (993 fJ with a return to 0+0): 2.137 ×, target ≤ 0.60, **missed** (a row of
`reports/unmet.md`): each operation of ours is an evaluate and a reset window, and the reset window costs the
more; the input sources deliver 409 fC per operation to ours (`clk` included) against 149 fC to the kit
adder. Standby leakage in evaluate-true 8.89 nW against the kit adder's 9.40 nW (mean over the same 13 states): 0.946 ×, target ≤ 0.40, **missed**; with the precharge devices at logic
length 8.91 nW. Noise: every gate's output crosses VDD/2 only at k between 0.90 and 0.97 with the
victim input held by `sg13g2_inv_1` (table in the report).
