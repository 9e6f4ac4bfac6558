# The all-cells block (issue 5) — status: NOT signed off yet

`make block` (`python -m reskew.flows.block --report reports/block.md`) rewrites this file from its own run.
This version was written by hand from development runs on 2026-12-16, because the run cannot finish yet:

1. **Blocker (cell layouts): the detailed router finds no access point on 35 input pins of 34 cells.**
2. `lib/rsm_typ_1p20V_25C.lib` / `lib/rsm_slow_1p08V_125C.lib` did not exist yet, and the committed `lib/rsm.lef`
   (8538ac0) is older than the layouts (ceab50f changed the precharge devices): the flow's `check` step stops on both.

The development runs therefore used a stand-in Liberty (same cells and pins, made-up delays; under `build/`, not
committed) and a LEF regenerated from the current layouts with `reskew.char.write_lef` (under `build/`). No DRC,
LVS or timing numbers exist yet: every step after routing is untested on the real block.

## Design

- `allcells`, generated from `cells.toml` by `reskew.flows.block.netlist`: 114 single-height cells, each once,
  in 12 stages (bal → bal → ls → hs → ls → hs → ls → hs → ls → hs → ls → hs); 16 inputs `din`, 13 outputs `dout`
  (every output nothing else reads), port `clk` to the clocked LS cells' CLK, and `clkn` from the kit's
  `sg13g2_inv_1` to the clocked HS cells' CLKN. Every skewed cell's data inputs come from the other skew's stage.
- ORFS, platform ihp-sg13g2, `flows/allcells/config.mk`: die 96.48 × 98.28 µm, core 60 × 60.48 µm
  (a 95 × 95 die fails: `[ERROR PDN-0351] PDN rings do not fit inside the die area ... 0.84 um in Y`),
  our cells `dont_touch` and `DONT_USE`, kit fill/decap.
- Area of our cells: 1836.2 µm² (51 % of the core before buffers).

## Router: no access point (run with all 114 cells, 2 cores)

`[ERROR DRT-0073] No access point for <inst>/<pin> (<cell>)`, first one `s0_bal_3/B (rsm_nor2_s1_x2)`; all 35:

- `rsm_aoi21_hs2_x2` pin B1
- `rsm_aoi21_hs3_x2` pin B1
- `rsm_aoi21_ls2_x2` pin B1
- `rsm_aoi21_ls3_x2` pin B1
- `rsm_aoi21_s1_x2` pin B1
- `rsm_nand2_hs3c_x2` pin CLKN
- `rsm_nand2_ls3c_x2` pin CLK
- `rsm_nand3_hs2_x2` pin C
- `rsm_nand3_ls2_x1` pin C
- `rsm_nand3_ls3_x1` pin C
- `rsm_nand3_s1_x1` pin C
- `rsm_nand4_hs2_x2` pin D
- `rsm_nand4_hs3_x2` pin D
- `rsm_nand4_ls2_x1` pin D
- `rsm_nand4_ls3_x1` pin D
- `rsm_nand4_s1_x1` pin D
- `rsm_nor2_hs2_x2` pin B
- `rsm_nor2_hs2c_x2` pin CLKN
- `rsm_nor2_hs3_x2` pin B
- `rsm_nor2_hs3c_x2` pin CLKN
- `rsm_nor2_ls2c_x2` pin CLK
- `rsm_nor2_s1_x2` pin B
- `rsm_nor3_hs2_x1` pin C
- `rsm_nor3_hs3_x1` pin C
- `rsm_nor3_ls2_x2` pin C
- `rsm_nor3_s1_x1` pin C
- `rsm_oai21_ls2_x2` pin B1
- `rsm_oai21_ls3_x2` pin B1
- `rsm_oai21_s1_x2` pin A2
- `rsm_oai22_ls2_x2` pin B1
- `rsm_pg2_hs2_x1` pin G1N
- `rsm_pg2_hs3_x1` pin G1N
- `rsm_pg2_ls2_x1` pin G1
- `rsm_pg2_ls3_x1` pin G1

Pin access depends on the neighbourhood: with those 34 cells left out (`--exclude`, diagnosis only),
`rsm_nand2_ls2c_x2`/CLK failed the same way in the new placement.

What one of them looks like (`rsm_nor2_s1_x2`, from its LEF): B's Metal1 pad is x 0.875–1.675, y 1.330–1.645.
A's Metal2 link runs over it at y 1.795–1.995 (x 0.365–2.185), and Y's Metal2 bar runs under it at
y 0.585–0.785 (x 0.11–2.805). A Via1 on B (tech LEF: Metal1 ±0.145 × ±0.105, Metal2 ±0.145 × ±0.10) fits only
for y 1.435–1.485, and from there a vertical Metal2 wire (the preferred direction) cannot leave without crossing
one of the two bars. The clocked cells' CLK/CLKN pads are likewise between Y's two Metal2 bars.
This is in the cell drawing (reskew/drawing), so the LEF was left as written.

## Wall time per step (2 cores, `--cores 2`, all 114 cells, stand-in Liberty)

| step | s |
|---|---|
| check | 2.0 |
| cells | 15.3 |
| verilog | 0.0 |
| synth | 8.2 |
| floorplan | 13.7 |
| place | 15.4 |
| cts | 8.7 |
| route | 42.2 (stopped at pin access) |
| total | 106 |

## Sign-off

- Detailed router: did not run (pin access)
- Kit DRC: not run
- Kit LVS: not run
- OpenSTA typ / slow: not run

With the 35 cells left out (79 cells, 3 cores, diagnosis only) pin access passed and detailed routing ran, but it
was still at 5 violations in the 6th ("stubborn tiles") iteration after more than 8 minutes, when this report was
written; the violations were not yet reported by the router.
