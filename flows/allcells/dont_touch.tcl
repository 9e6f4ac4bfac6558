# ORFS PRE_FLOORPLAN hook: every instance of our cells is dont_touch (kept in the database for the
# later stages), so repair_design / repair_timing may buffer around them but never resize or swap them.
set rsm_insts {}
foreach inst [[ord::get_db_block] getInsts] {
  if { [string match "rsm_*" [[$inst getMaster] getName]] } {
    lappend rsm_insts [$inst getName]
  }
}
puts "reskew: dont_touch on [llength $rsm_insts] instances of our cells"
set_dont_touch [get_cells $rsm_insts]
