# Settings both adders share (included by ms.mk and kit.mk): platform, SDC, die and core, density,
# seed and the power-grid hook.  reskew/flows/adders.py passes RSM_BUILD (the run folder: the netlist,
# our merged GDS) and RSM_FLOW_DIR (this folder) on the make command line.
export PLATFORM = ihp-sg13g2
export SDC_FILE = $(RSM_FLOW_DIR)/constraint.sdc

# The gate-level netlist is ours (written by reskew.flows.adder_netlist, or by Yosys onto the kit in
# kit_synth.tcl): ORFS takes it as it is instead of synthesising.
export VERILOG_FILES       = $(RSM_BUILD)/$(DESIGN_NAME).v
export SYNTH_NETLIST_FILES = $(RSM_BUILD)/$(DESIGN_NAME).v

# The same die and core for both adders: a core narrower than ~55-60 um fails the power grid (PDN-0185);
# 60.00 x 60.48 um (125 sites x 16 rows) in a 96.48 x 98.28 um die, origin on the site and row grid.
export DIE_AREA  = 0 0 96.48 98.28
export CORE_AREA = 18.24 18.9 78.24 79.38
export PLACE_DENSITY = 0.60

# ORFS's only seed (the detailed router's): fixed, so that a run repeats.
export OR_SEED = 42

# pdngen's via stacks that would meet a placed cell's Metal2/Metal3 are taken out (flows/allcells/pdn_clear.tcl).
export PRE_DETAIL_ROUTE_TCL = $(RSM_FLOW_DIR)/../allcells/pdn_clear.tcl

# The adder's own cells only: no buffers on the ports (the SDC drives every input from sg13g2_buf_1 and
# loads every output), and fill without decap: the flow places fill after detailed routing, and a
# decap's inner Metal1 met a router's Via1 pad at 0.165 um (kit DRC M1.b; measured on adder16_kit);
# the fill cells hold rails only.
export DONT_BUFFER_PORTS = 1
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
