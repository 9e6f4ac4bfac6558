* A folded inverter as kpex writes one: three nmos and three pmos fingers
* between the same nets, alternating source and drain, outer fingers with
* the larger (unshared) diffusion; plus a device kept as is (source = drain)
.SUBCKT folded_inv Y A VDD VSS
X_1 Y A VSS VSS sg13_lv_nmos w=5e-07 l=1.3e-07 as=1.7e-13 ad=9.5e-14
+ ps=1.68e-06 pd=8.8e-07
X_2 VSS A Y VSS sg13_lv_nmos w=5e-07 l=1.3e-07 as=9.5e-14 ad=9.5e-14
+ ps=8.8e-07 pd=8.8e-07
X_3 Y A VSS VSS sg13_lv_nmos w=5e-07 l=1.3e-07 as=9.5e-14 ad=1.7e-13
+ ps=8.8e-07 pd=1.68e-06
X_4 Y A VDD VDD sg13_lv_pmos w=8e-07 l=1.3e-07 as=2.72e-13 ad=1.52e-13
+ ps=2.28e-06 pd=1.18e-06
X_5 VDD A Y VDD sg13_lv_pmos w=8e-07 l=1.3e-07 as=1.52e-13 ad=1.52e-13
+ ps=1.18e-06 pd=1.18e-06
X_6 Y A VDD VDD sg13_lv_pmos w=8e-07 l=1.3e-07 as=1.52e-13 ad=2.72e-13
+ ps=1.18e-06 pd=2.28e-06
X_7 VSS VSS VSS VSS sg13_lv_nmos w=3e-07 l=1.3e-07 as=5.7e-14 ad=5.7e-14
+ ps=6.8e-07 pd=6.8e-07
Cext_1 Y VSS 0.5f
Cext_2 A Y 0.1f
.ENDS folded_inv
