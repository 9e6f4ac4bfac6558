# ORFS PRE_FLOORPLAN hook: every instance of our cells is dont_touch (kept in the database for the
# later stages), so repair_design / repair_timing may buffer around them but never resize or swap them.
# The supply pins are connected first: the platform's global_connect (pdn.tcl) leaves dont_touch
# instances alone, and write_cdl would then give our cells' VDD/VSS as unconnected nets (LVS mismatch).
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

set rsm_insts {}
foreach inst [[ord::get_db_block] getInsts] {
  if { [string match "rsm_*" [[$inst getMaster] getName]] } {
    lappend rsm_insts [$inst getName]
  }
}
puts "reskew: dont_touch on [llength $rsm_insts] instances of our cells"
set_dont_touch [get_cells $rsm_insts]
