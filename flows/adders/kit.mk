# The reference: the same adder mapped by Yosys onto the kit's sg13g2_stdcell (kit_synth.tcl).
export DESIGN_NAME     = adder16_kit
export DESIGN_NICKNAME = adder16_kit
include $(RSM_FLOW_DIR)/common.mk
