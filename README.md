# reskew-mill

A Python layout synthesiser for **monotonic static CMOS** (MS-CMOS) standard cells in the IHP SG13G2 open PDK:
low-skewed (LS, fast fall) and high-skewed (HS, fast rise) gates at skew ratio S = 1, 2, 3 and drives x1/x2,
generated from a rule table read from the kit and a transistor-level description. No hand-drawn cells.

## Two commands (fresh machine)

```sh
make lib    # main job: makes the venv if missing, builds every cell of cells.toml, verifies them, writes reports/cells.md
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

## Cells

Names: `rsm_<function>_<ls|hs><S>[c]_x<drive>`; at S = 1 LS and HS are the same balanced cell, `rsm_<function>_s1_x<drive>`;
`c` marks the clocked-precharge variant. The set is `cells.toml` (114 cells). Pins follow the kit's names.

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

Precharge devices are a stack of two with twice the logic gate length (0.26 µm), W = `PRECHARGE_WIDTH` per x1
(`reskew/netlist/sizing.py`; the plan prints W and L). Results per cell (width, area against the nearest kit cell,
transistor sizes, DRC, LVS, generation time, and every missed width target with what sets the width):
`reports/cells.md`.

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

## Traps in the kit's tools (measured here)

- `run_lvs.py` exits 0 and its summary table says **Status PASS even when KLayout reports "Netlists don't match"**.
  We read KLayout's own comparison line (`tests/test_lvs_detects.py` pins this).
- In deep mode the kit's DRC reports markers in each cell's own coordinates; the test chip is flattened before DRC so a
  marker names its cell.
- `run_drc.py --drc_json` values are overridden by the kit's default JSON (the deck merges the default on top), so a
  loosened table is tested by drawing with it and checking with the kit's own values, as a user's layout would be.

## Tests (`make test`)

Gates: every cell clean in the kit's DRC alone and in every abutment array, and LVS PASS; tightening Cnt_f widens
every cell's diffusion and stays DRC-clean; loosening Cnt_f or V1_b below the kit's value makes every cell fail the
kit's DRC on that rule; each bad-input case (one line, exit 2, nothing written); LVS detects a wrong netlist; S = 1 x1
cells no wider than the kit's x1 cell (1.92 µm); `reskew synth` under 1 s wall; all 20 cells generated under 10 s.
