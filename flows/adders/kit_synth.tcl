# Yosys (yosys -c): the reference adder mapped onto the kit's sg13g2_stdcell with the kit's own
# libs.ref Liberty (typ), delay target the SDC's clock period.  Run by reskew.flows.adders, which sets
#   RSM_RTL       the RTL (flows/adders/adder16_kit.v)
#   RSM_TOP       its module
#   RSM_KIT_LIB   libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
#   RSM_DELAY_PS  ABC's delay target (the clock period of flows/adders/constraint.sdc)
#   RSM_DONT_USE  the platform's DONT_USE_CELLS (cells the flow must not place)
#   RSM_NETLIST   the gate-level netlist written
yosys -import
# the kit's cells as black boxes with their pin directions (for check and stat)
read_liberty -lib $::env(RSM_KIT_LIB)
read_verilog $::env(RSM_RTL)
synth -top $::env(RSM_TOP) -flatten
set dont_use {}
foreach c $::env(RSM_DONT_USE) { lappend dont_use -dont_use $c }
abc -liberty $::env(RSM_KIT_LIB) -D $::env(RSM_DELAY_PS) {*}$dont_use
opt_clean -purge
hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
setundef -zero
check -assert
tee -o $::env(RSM_NETLIST).stat stat -liberty $::env(RSM_KIT_LIB)
write_verilog -noattr -noexpr -nohex -nodec $::env(RSM_NETLIST)
