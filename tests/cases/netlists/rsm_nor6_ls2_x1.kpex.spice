
.SUBCKT rsm_nor6_ls2_x1 Y A B C D E F VDD VSS
X_1 VSS A Y VSS sg13_lv_nmos w=3e-07 l=1.3e-07 m=2 as=1.02e-13 ad=5.7e-14 ps=1.28e-06 pd=6.8e-07
X_2 Y B VSS VSS sg13_lv_nmos w=3e-07 l=1.3e-07 m=2 as=5.7e-14 ad=5.7e-14 ps=6.8e-07 pd=6.8e-07
X_3 VSS C Y VSS sg13_lv_nmos w=3e-07 l=1.3e-07 m=2 as=5.7e-14 ad=5.7e-14 ps=6.8e-07 pd=6.8e-07
X_4 Y D VSS VSS sg13_lv_nmos w=3e-07 l=1.3e-07 m=2 as=5.7e-14 ad=5.7e-14 ps=6.8e-07 pd=6.8e-07
X_5 VSS E Y VSS sg13_lv_nmos w=3e-07 l=1.3e-07 m=2 as=5.7e-14 ad=5.7e-14 ps=6.8e-07 pd=6.8e-07
X_6 Y F VSS VSS sg13_lv_nmos w=3e-07 l=1.3e-07 m=2 as=5.7e-14 ad=1.02e-13 ps=6.8e-07 pd=1.28e-06
X_13 n_13 A VDD VDD sg13_lv_pmos w=9.05e-07 l=1.3e-07 as=3.077e-13 ad=1.7195e-13 ps=2.49e-06 pd=1.285e-06
X_14 n_14 B n_13 VDD sg13_lv_pmos w=9.05e-07 l=1.3e-07 as=1.7195e-13 ad=1.7195e-13 ps=1.285e-06 pd=1.285e-06
X_15 n_12 C n_14 VDD sg13_lv_pmos w=9.05e-07 l=1.3e-07 as=1.7195e-13 ad=1.7195e-13 ps=1.285e-06 pd=1.285e-06
X_16 n_11 D n_12 VDD sg13_lv_pmos w=9.05e-07 l=1.3e-07 as=1.7195e-13 ad=1.7195e-13 ps=1.285e-06 pd=1.285e-06
X_17 n_10 E n_11 VDD sg13_lv_pmos w=9.05e-07 l=1.3e-07 as=1.7195e-13 ad=1.7195e-13 ps=1.285e-06 pd=1.285e-06
X_18 Y F n_10 VDD sg13_lv_pmos w=9.05e-07 l=1.3e-07 as=1.7195e-13 ad=3.077e-13 ps=1.285e-06 pd=2.49e-06
X_19 n_15 A VDD VDD sg13_lv_pmos w=9.05e-07 l=1.3e-07 as=3.077e-13 ad=1.7195e-13 ps=2.49e-06 pd=1.285e-06
X_20 n_19 B n_15 VDD sg13_lv_pmos w=9.05e-07 l=1.3e-07 as=1.7195e-13 ad=1.7195e-13 ps=1.285e-06 pd=1.285e-06
X_21 n_18 C n_19 VDD sg13_lv_pmos w=9.05e-07 l=1.3e-07 as=1.7195e-13 ad=1.7195e-13 ps=1.285e-06 pd=1.285e-06
X_22 n_17 D n_18 VDD sg13_lv_pmos w=9.05e-07 l=1.3e-07 as=1.7195e-13 ad=1.7195e-13 ps=1.285e-06 pd=1.285e-06
X_23 n_16 E n_17 VDD sg13_lv_pmos w=9.05e-07 l=1.3e-07 as=1.7195e-13 ad=1.7195e-13 ps=1.285e-06 pd=1.285e-06
X_24 Y F n_16 VDD sg13_lv_pmos w=9.05e-07 l=1.3e-07 as=1.7195e-13 ad=3.077e-13 ps=1.285e-06 pd=2.49e-06
Cext_1 n_10 E 0.00102321f
Cext_2 n_10 F 0.00102321f
Cext_3 n_10 VDD 0.00838273f
Cext_4 n_10 VSS 0.00101246f
Cext_5 n_10 Y 0.0166238f
Cext_6 n_11 D 0.00102321f
Cext_7 n_11 E 0.00102321f
Cext_8 n_11 VDD 0.00894745f
Cext_9 n_11 Y 0.0131332f
Cext_10 n_12 C 0.00102321f
Cext_11 n_12 D 0.00102321f
Cext_12 n_12 VDD 0.0100003f
Cext_13 n_12 VSS 0.00101246f
Cext_14 n_12 Y 0.00911382f
Cext_15 n_13 A 0.00102321f
Cext_16 n_13 B 0.00102321f
Cext_17 n_13 VDD 0.0155731f
Cext_18 n_13 VSS 0.00101246f
Cext_19 n_13 Y 0.00632139f
Cext_20 n_14 B 0.00102321f
Cext_21 n_14 C 0.00102321f
Cext_22 n_14 VDD 0.0120793f
Cext_23 n_14 Y 0.0084655f
Cext_24 n_15 A 0.00102321f
Cext_25 n_15 B 0.00102321f
Cext_26 n_15 VDD 0.0155731f
Cext_27 n_15 VSS 0.00101246f
Cext_28 n_15 Y 0.00632139f
Cext_29 n_16 E 0.00102321f
Cext_30 n_16 F 0.00102321f
Cext_31 n_16 VDD 0.00838273f
Cext_32 n_16 VSS 0.00101246f
Cext_33 n_16 Y 0.0166238f
Cext_34 n_17 D 0.00102321f
Cext_35 n_17 E 0.00102321f
Cext_36 n_17 VDD 0.00894745f
Cext_37 n_17 Y 0.0131332f
Cext_38 n_18 C 0.00102321f
Cext_39 n_18 D 0.00102321f
Cext_40 n_18 VDD 0.0100003f
Cext_41 n_18 VSS 0.00101246f
Cext_42 n_18 Y 0.00911382f
Cext_43 n_19 B 0.00102321f
Cext_44 n_19 C 0.00102321f
Cext_45 n_19 VDD 0.0120793f
Cext_46 n_19 Y 0.0084655f
Cext_47 A B 0.178751f
Cext_48 A VDD 0.18897f
Cext_49 A VSS 0.0294753f
Cext_50 A VSS 0.263673f
Cext_51 A Y 0.0287313f
Cext_52 B C 0.178751f
Cext_53 B VDD 0.151979f
Cext_54 B VSS 0.0301281f
Cext_55 B VSS 0.1369f
Cext_56 B Y 0.029874f
Cext_57 C D 0.178751f
Cext_58 C VDD 0.148243f
Cext_59 C VSS 0.0301281f
Cext_60 C VSS 0.1369f
Cext_61 C Y 0.0320088f
Cext_62 D E 0.178751f
Cext_63 D VDD 0.14694f
Cext_64 D VSS 0.0301281f
Cext_65 D VSS 0.1369f
Cext_66 D Y 0.0353455f
Cext_67 E F 0.178751f
Cext_68 E VDD 0.145974f
Cext_69 E VSS 0.0301281f
Cext_70 E VSS 0.1369f
Cext_71 E Y 0.0421774f
Cext_72 F VDD 0.17874f
Cext_73 F VSS 0.0294753f
Cext_74 F VSS 0.229015f
Cext_75 F Y 0.102572f
Cext_76 VDD VSS 0.0406026f
Cext_77 VDD VSS 0.12153f
Cext_78 VDD Y 0.447317f
Cext_80 VSS Y 0.673816f
Cext_81 VSS Y 0.798086f
.ENDS rsm_nor6_ls2_x1
