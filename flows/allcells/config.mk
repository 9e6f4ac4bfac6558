# The all-cells block: every reskew cell (one row or two), placed and routed by ORFS (platform ihp-sg13g2).
# Run by `make block` (reskew/flows/block.py), which passes RSM_BUILD (the generated Verilog, the merged
# GDS), RSM_LIB_DIR (our LEF and Liberty) and RSM_FLOW_DIR (this folder) on the make command line.
export DESIGN_NAME     = allcells
export DESIGN_NICKNAME = allcells
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(RSM_BUILD)/allcells.v
export SDC_FILE      = $(RSM_FLOW_DIR)/constraint.sdc

# Our cells: LEF, merged GDS, typ and slow Liberty (ADDITIONAL_LIBS is ignored on this platform).
export ADDITIONAL_LEFS      = $(RSM_LIB_DIR)/rsm.lef
export ADDITIONAL_GDS       = $(RSM_BUILD)/rsm_cells.gds
export ADDITIONAL_TYP_LIBS  = $(RSM_LIB_DIR)/rsm_typ_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS = $(RSM_LIB_DIR)/rsm_slow_1p08V_125C.lib
# Two-row cells name the LEF's rsm_DoubleSite (declared in rsm.lef): initialize_floorplan -additional_sites
# makes rows of it beside the CoreSite rows, each starting on an R0 (VSS below) row.  block.py checks after
# routing that every two-row instance stands on one (step "rows").
export ADDITIONAL_SITES     = rsm_DoubleSite

# The tools never pick our cells on their own (buffers, resizing): only the netlist's instances are ours,
# and those are dont_touch (PRE_FLOORPLAN hook) so no repair step swaps them for a kit cell.
export DONT_USE_CELLS += rsm_*
export PRE_FLOORPLAN_TCL = $(RSM_FLOW_DIR)/dont_touch.tcl

# A core narrower than ~55-60 um fails the power grid (PDN-0185); rings need ~18 um around the core.
# The core is sized to the cells, for about 61 % utilisation: 64.32 x 64.26 um (134 sites x 17 rows) in a
# 100.80 x 102.06 um die.  (At 60.00 x 60.48 um the library with the clocked feet, 68 % utilisation, routed in
# 943 s on 2 cores, one Metal1 spacing between two aoi22 outputs taking 14 router iterations; at
# 62.40 x 64.26 um in 201 s.  With the 10 inverters, 63 % in that core: route 266.1 s, the whole run
# 474.3 s on 2 cores (benches/block_time.py); at this size route 173.2 s, the run 397.5 s, 2 cores.)
export DIE_AREA  = 0 0 100.80 102.06
export CORE_AREA = 18.24 18.9 82.56 83.16

export PLACE_DENSITY = 0.60

# ORFS's only seed (the detailed router's, detail_route.tcl -or_seed): fixed, so that a run repeats.
# block.py stops at the first ORFS step if it is not set, and prints it in its log and report.
export OR_SEED = 42

# pdngen drops a via stack (with a Metal2 pad) at every stripe/rail crossing and does not look at standard
# cells; a two-row cell's output crosses its middle VDD rail on Metal2.  After the last placement change,
# the stacks that would meet a cell's Metal2 are taken out (the report counts them).
export PRE_DETAIL_ROUTE_TCL = $(RSM_FLOW_DIR)/pdn_clear.tcl
