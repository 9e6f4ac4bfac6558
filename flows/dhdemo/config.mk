# A small block of the four double-height NOR6 with kit logic, placed and routed by ORFS (platform ihp-sg13g2),
# to show what the flow needs for two-row cells.  Run (from the repository root, after
# `reskew lib --set cells_dh.toml` has written build/gds):
#   make -f $FLOW_HOME/Makefile DESIGN_CONFIG=$PWD/flows/dhdemo/config.mk WORK_HOME=$PWD/build/dhdemo \
#        RSM_ROOT=$PWD finish
export DESIGN_NAME     = dhdemo
export DESIGN_NICKNAME = dhdemo
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(RSM_ROOT)/flows/dhdemo/dhdemo.v
export SDC_FILE      = $(RSM_ROOT)/flows/dhdemo/constraint.sdc

export ADDITIONAL_LEFS      = $(RSM_ROOT)/lib/dh/rsm.lef
export ADDITIONAL_GDS       = $(wildcard $(RSM_ROOT)/build/gds/rsm_nor6_*.gds)
export ADDITIONAL_TYP_LIBS  = $(RSM_ROOT)/lib/dh/rsm_typ_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS = $(RSM_ROOT)/lib/dh/rsm_slow_1p08V_125C.lib
# The two-row site: initialize_floorplan -additional_sites makes rows of it beside the CoreSite rows.
export ADDITIONAL_SITES     = rsm_DoubleSite

export DONT_USE_CELLS += rsm_*
export PRE_FLOORPLAN_TCL = $(RSM_ROOT)/flows/dhdemo/dont_touch.tcl

export DIE_AREA  = 0 0 96.48 98.28
export CORE_AREA = 18.24 18.9 78.24 79.38
export PLACE_DENSITY = 0.40
