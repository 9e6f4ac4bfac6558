# Our radix-2 MS-CMOS adder (reskew.flows.adder_netlist): our cells (LEF, merged GDS, typ and slow
# Liberty from lib/, passed as RSM_LIB_DIR) and the kit's XOR2/XNOR2 for the sum.
export DESIGN_NAME     = adder16_ms
export DESIGN_NICKNAME = adder16_ms
include $(RSM_FLOW_DIR)/common.mk

export ADDITIONAL_LEFS      = $(RSM_LIB_DIR)/rsm.lef
export ADDITIONAL_GDS       = $(RSM_BUILD)/rsm_cells.gds
export ADDITIONAL_TYP_LIBS  = $(RSM_LIB_DIR)/rsm_typ_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS = $(RSM_LIB_DIR)/rsm_slow_1p08V_125C.lib

# The tools never pick our cells on their own, and never resize or swap the netlist's instances of them.
export DONT_USE_CELLS += rsm_*
export PRE_FLOORPLAN_TCL = $(RSM_FLOW_DIR)/../allcells/dont_touch.tcl
