# Double-height cells in a routed block (flows/dhdemo)

Run on 2026-12-16 by hand (not part of `make test`): `reskew lib --set cells_dh.toml`, then ORFS with
`flows/dhdemo/config.mk` (see its header; NUM_CORES=3, shared machine), then `flows/dhdemo/check.py`.

Design: the four NOR6 of `cells_dh.toml` (u1..u4, chained through n1/n2/n3) and a few kit gates Yosys maps from
`assign` statements, 60 x 60 µm core. `ADDITIONAL_SITES = rsm_DoubleSite`: floorplan made 16 rows of CoreSite
and 8 rows of rsm_DoubleSite.

| check | result |
|---|---|
| ORFS synth .. finish | completed (exit 0) |
| two-row instances on an R0 CoreSite row (VSS below, so VSS/VDD/VSS meet the rows' rails) | 4 of 4 (u1, u3 at y = 49.14 R0; u2, u4 at y = 41.58 MX; an MX two-row cell has the same rails: the cell is mirror-symmetric about its VDD rail) |
| kit DRC `run_drc.py --no_density --topcell=dhdemo` on 6_final.gds | 0 violations |
| kit LVS `run_lvs.py` on 6_final.gds against `write_cdl -include_fillers` + our CDL + the platform's kit CDL | netlists match |
| check.py wall time | 55 s |

Found on the way (applies to the all-cells block too): the PRE_FLOORPLAN hook that sets `dont_touch` on our
instances runs before the platform's global connections, and `global_connect` then skips dont_touch instances
(`[WARNING ODB-0383] u1 is marked do not touch and will be skipped in global connections`): their VDD/VSS pins
stay unconnected in the netlist (`write_cdl` writes `_unconnected_0`) and LVS fails ("Netlists don't match",
seen in the first run here). The hook in `flows/dhdemo/dont_touch.tcl` runs `add_global_connection` for VDD/VSS
and `global_connect` before `set_dont_touch`; with it, no ODB-0383 and LVS passes.
