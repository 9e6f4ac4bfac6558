
.SUBCKT rsm_oai22_hs2_x2 Y A1 A2 B1 B2 VDD VSS
X_1 n_2 B1 Y VSS sg13_lv_nmos w=4e-07 l=1.3e-07 m=2 as=1.36e-13 ad=7.6e-14 ps=1.48e-06 pd=7.8e-07
X_3 Y B2 n_2 VSS sg13_lv_nmos w=4e-07 l=1.3e-07 m=2 as=1.36e-13 ad=7.6e-14 ps=1.48e-06 pd=7.8e-07
X_5 n_2 A2 VSS VSS sg13_lv_nmos w=4e-07 l=1.3e-07 m=2 as=1.36e-13 ad=7.6e-14 ps=1.48e-06 pd=7.8e-07
X_7 VSS A1 n_2 VSS sg13_lv_nmos w=4e-07 l=1.3e-07 m=2 as=1.36e-13 ad=7.6e-14 ps=1.48e-06 pd=7.8e-07
X_9 VDD B1 n_10 VDD sg13_lv_pmos w=1.205e-06 l=1.3e-07 m=2 as=4.097e-13 ad=2.2895e-13 ps=3.09e-06 pd=1.585e-06
X_11 Y A2 n_9 VDD sg13_lv_pmos w=1.205e-06 l=1.3e-07 m=2 as=4.097e-13 ad=2.2895e-13 ps=3.09e-06 pd=1.585e-06
X_13 n_10 B2 Y VDD sg13_lv_pmos w=1.205e-06 l=1.3e-07 m=2 as=4.097e-13 ad=2.2895e-13 ps=3.09e-06 pd=1.585e-06
X_15 n_9 A1 VDD VDD sg13_lv_pmos w=1.205e-06 l=1.3e-07 m=2 as=4.097e-13 ad=2.2895e-13 ps=3.09e-06 pd=1.585e-06
Cext_1 n_10 n_2 0.030793f
Cext_2 n_10 n_9 0.00491529f
Cext_3 n_10 B1 0.0376799f
Cext_4 n_10 B2 0.0485729f
Cext_5 n_10 VDD 0.203721f
Cext_6 n_10 VSS 0.000409775f
Cext_7 n_10 VSS 0.0193781f
Cext_8 n_10 Y 0.546938f
Cext_9 n_2 n_9 0.0399416f
Cext_10 n_2 A1 0.0385248f
Cext_11 n_2 A2 0.04933f
Cext_12 n_2 B1 0.0382657f
Cext_13 n_2 B2 0.0377899f
Cext_14 n_2 VDD 0.0358867f
Cext_15 n_2 VSS 0.235689f
Cext_16 n_2 VSS 0.253534f
Cext_17 n_2 Y 0.364212f
Cext_18 n_9 A1 0.0489814f
Cext_19 n_9 A2 0.0374269f
Cext_20 n_9 B2 0.00239071f
Cext_21 n_9 VDD 0.286695f
Cext_22 n_9 VSS 0.00570644f
Cext_23 n_9 VSS 0.0475883f
Cext_24 n_9 Y 0.299541f
Cext_25 A1 A2 0.0287165f
Cext_26 A1 VDD 0.127612f
Cext_27 A1 VSS 0.0362893f
Cext_28 A1 VSS 0.198895f
Cext_29 A1 Y 0.000574579f
Cext_30 A2 B2 0.0287165f
Cext_31 A2 VDD 0.0999203f
Cext_32 A2 VSS 0.0316838f
Cext_33 A2 VSS 0.162862f
Cext_34 A2 Y 0.0498353f
Cext_35 B1 B2 0.0287165f
Cext_36 B1 VDD 0.143767f
Cext_37 B1 VSS 0.0177108f
Cext_38 B1 VSS 0.183709f
Cext_39 B1 Y 0.0532508f
Cext_40 B2 VDD 0.0959596f
Cext_41 B2 VSS 0.0198404f
Cext_42 B2 VSS 0.164162f
Cext_43 B2 Y 0.0578251f
Cext_44 VDD VSS 0.022434f
Cext_45 VDD VSS 0.33415f
Cext_46 VDD Y 0.310998f
Cext_48 VSS Y 0.134779f
Cext_49 VSS Y 0.366876f
.ENDS rsm_oai22_hs2_x2
