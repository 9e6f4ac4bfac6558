# Connect the supplies of our instances before dont_touch: global_connect skips dont_touch instances (ODB-0383).
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set rsm_insts {}
foreach inst [[ord::get_db_block] getInsts] {
  if { [string match "rsm_*" [[$inst getMaster] getName]] } { lappend rsm_insts [$inst getName] }
}
puts "reskew: dont_touch on [llength $rsm_insts] instances of our cells"
set_dont_touch [get_cells $rsm_insts]
