// reskew-mill functional models; specify delays (ns) from the typ Liberty
// at input slew 0.0966 ns, load 0.0234 pF.  Written by reskew; do not edit.
`timescale 1ns/1ps
// rsm_aoi21_hs2_x1: aoi21, skew hs S=2, x1
module rsm_aoi21_hs2_x1 (Y, A1, A2, B1, VDD, VSS);
  output Y;
  input A1;
  input A2;
  input B1;
  inout VDD, VSS;
  assign Y = ~((A1&A2)|B1);
  specify
    (A1 -=> Y) = (0.1970, 0.2832);
    (A2 -=> Y) = (0.1933, 0.2790);
    (B1 -=> Y) = (0.1447, 0.2422);
  endspecify
endmodule

// rsm_aoi21_hs2_x2: aoi21, skew hs S=2, x2
module rsm_aoi21_hs2_x2 (Y, A1, A2, B1, VDD, VSS);
  output Y;
  input A1;
  input A2;
  input B1;
  inout VDD, VSS;
  assign Y = ~((A1&A2)|B1);
  specify
    (A1 -=> Y) = (0.1328, 0.1795);
    (A2 -=> Y) = (0.1281, 0.1742);
    (B1 -=> Y) = (0.0976, 0.1703);
  endspecify
endmodule

// rsm_aoi21_hs3_x1: aoi21, skew hs S=3, x1
module rsm_aoi21_hs3_x1 (Y, A1, A2, B1, VDD, VSS);
  output Y;
  input A1;
  input A2;
  input B1;
  inout VDD, VSS;
  assign Y = ~((A1&A2)|B1);
  specify
    (A1 -=> Y) = (0.1942, 0.3849);
    (A2 -=> Y) = (0.1918, 0.3804);
    (B1 -=> Y) = (0.1438, 0.2488);
  endspecify
endmodule

// rsm_aoi21_hs3_x2: aoi21, skew hs S=3, x2
module rsm_aoi21_hs3_x2 (Y, A1, A2, B1, VDD, VSS);
  output Y;
  input A1;
  input A2;
  input B1;
  inout VDD, VSS;
  assign Y = ~((A1&A2)|B1);
  specify
    (A1 -=> Y) = (0.1295, 0.2532);
    (A2 -=> Y) = (0.1264, 0.2470);
    (B1 -=> Y) = (0.0968, 0.2213);
  endspecify
endmodule

// rsm_aoi21_ls2_x1: aoi21, skew ls S=2, x1
module rsm_aoi21_ls2_x1 (Y, A1, A2, B1, VDD, VSS);
  output Y;
  input A1;
  input A2;
  input B1;
  inout VDD, VSS;
  assign Y = ~((A1&A2)|B1);
  specify
    (A1 -=> Y) = (0.3497, 0.1490);
    (A2 -=> Y) = (0.3335, 0.1459);
    (B1 -=> Y) = (0.2447, 0.1566);
  endspecify
endmodule

// rsm_aoi21_ls2_x2: aoi21, skew ls S=2, x2
module rsm_aoi21_ls2_x2 (Y, A1, A2, B1, VDD, VSS);
  output Y;
  input A1;
  input A2;
  input B1;
  inout VDD, VSS;
  assign Y = ~((A1&A2)|B1);
  specify
    (A1 -=> Y) = (0.2310, 0.1058);
    (A2 -=> Y) = (0.2119, 0.1017);
    (B1 -=> Y) = (0.1538, 0.1067);
  endspecify
endmodule

// rsm_aoi21_ls3_x1: aoi21, skew ls S=3, x1
module rsm_aoi21_ls3_x1 (Y, A1, A2, B1, VDD, VSS);
  output Y;
  input A1;
  input A2;
  input B1;
  inout VDD, VSS;
  assign Y = ~((A1&A2)|B1);
  specify
    (A1 -=> Y) = (0.4913, 0.1459);
    (A2 -=> Y) = (0.4669, 0.1429);
    (B1 -=> Y) = (0.3400, 0.1550);
  endspecify
endmodule

// rsm_aoi21_ls3_x2: aoi21, skew ls S=3, x2
module rsm_aoi21_ls3_x2 (Y, A1, A2, B1, VDD, VSS);
  output Y;
  input A1;
  input A2;
  input B1;
  inout VDD, VSS;
  assign Y = ~((A1&A2)|B1);
  specify
    (A1 -=> Y) = (0.3148, 0.1026);
    (A2 -=> Y) = (0.2856, 0.0985);
    (B1 -=> Y) = (0.2060, 0.1052);
  endspecify
endmodule

// rsm_aoi21_s1_x1: aoi21, skew balanced S=1, x1
module rsm_aoi21_s1_x1 (Y, A1, A2, B1, VDD, VSS);
  output Y;
  input A1;
  input A2;
  input B1;
  inout VDD, VSS;
  assign Y = ~((A1&A2)|B1);
  specify
    (A1 -=> Y) = (0.2056, 0.1585);
    (A2 -=> Y) = (0.1976, 0.1553);
    (B1 -=> Y) = (0.1472, 0.1614);
  endspecify
endmodule

// rsm_aoi21_s1_x2: aoi21, skew balanced S=1, x2
module rsm_aoi21_s1_x2 (Y, A1, A2, B1, VDD, VSS);
  output Y;
  input A1;
  input A2;
  input B1;
  inout VDD, VSS;
  assign Y = ~((A1&A2)|B1);
  specify
    (A1 -=> Y) = (0.1419, 0.1137);
    (A2 -=> Y) = (0.1327, 0.1093);
    (B1 -=> Y) = (0.1001, 0.1104);
  endspecify
endmodule

// rsm_aoi22_hs2_x1: aoi22, skew hs S=2, x1
module rsm_aoi22_hs2_x1 (Y, A1, A2, B1, B2, VDD, VSS);
  output Y;
  input A1;
  input A2;
  input B1;
  input B2;
  inout VDD, VSS;
  assign Y = ~((A1&A2)|(B1&B2));
  specify
    (A1 -=> Y) = (0.1725, 0.3039);
    (A2 -=> Y) = (0.1697, 0.2997);
    (B1 -=> Y) = (0.1520, 0.2672);
    (B2 -=> Y) = (0.1492, 0.2626);
  endspecify
endmodule

// rsm_aoi22_hs2_x2: aoi22, skew hs S=2, x2
module rsm_aoi22_hs2_x2 (Y, A1, A2, B1, B2, VDD, VSS);
  output Y;
  input A1;
  input A2;
  input B1;
  input B2;
  inout VDD, VSS;
  assign Y = ~((A1&A2)|(B1&B2));
  specify
    (A1 -=> Y) = (0.1241, 0.2013);
    (A2 -=> Y) = (0.1205, 0.1961);
    (B1 -=> Y) = (0.1062, 0.1671);
    (B2 -=> Y) = (0.1031, 0.1623);
  endspecify
endmodule

// rsm_aoi22_hs3_x1: aoi22, skew hs S=3, x1
module rsm_aoi22_hs3_x1 (Y, A1, A2, B1, B2, VDD, VSS);
  output Y;
  input A1;
  input A2;
  input B1;
  input B2;
  inout VDD, VSS;
  assign Y = ~((A1&A2)|(B1&B2));
  specify
    (A1 -=> Y) = (0.1704, 0.4147);
    (A2 -=> Y) = (0.1685, 0.4102);
    (B1 -=> Y) = (0.1497, 0.3600);
    (B2 -=> Y) = (0.1477, 0.3548);
  endspecify
endmodule

// rsm_aoi22_hs3_x2: aoi22, skew hs S=3, x2
module rsm_aoi22_hs3_x2 (Y, A1, A2, B1, B2, VDD, VSS);
  output Y;
  input A1;
  input A2;
  input B1;
  input B2;
  inout VDD, VSS;
  assign Y = ~((A1&A2)|(B1&B2));
  specify
    (A1 -=> Y) = (0.1210, 0.2857);
    (A2 -=> Y) = (0.1187, 0.2795);
    (B1 -=> Y) = (0.1035, 0.2313);
    (B2 -=> Y) = (0.1015, 0.2256);
  endspecify
endmodule

// rsm_aoi22_ls2_x1: aoi22, skew ls S=2, x1
module rsm_aoi22_ls2_x1 (Y, A1, A2, B1, B2, VDD, VSS);
  output Y;
  input A1;
  input A2;
  input B1;
  input B2;
  inout VDD, VSS;
  assign Y = ~((A1&A2)|(B1&B2));
  specify
    (A1 -=> Y) = (0.2942, 0.1554);
    (A2 -=> Y) = (0.2817, 0.1523);
    (B1 -=> Y) = (0.2671, 0.1473);
    (B2 -=> Y) = (0.2550, 0.1439);
  endspecify
endmodule

// rsm_aoi22_ls2_x2: aoi22, skew ls S=2, x2
module rsm_aoi22_ls2_x2 (Y, A1, A2, B1, B2, VDD, VSS);
  output Y;
  input A1;
  input A2;
  input B1;
  input B2;
  inout VDD, VSS;
  assign Y = ~((A1&A2)|(B1&B2));
  specify
    (A1 -=> Y) = (0.2043, 0.1133);
    (A2 -=> Y) = (0.1897, 0.1090);
    (B1 -=> Y) = (0.1786, 0.1043);
    (B2 -=> Y) = (0.1659, 0.1004);
  endspecify
endmodule

// rsm_aoi22_ls3_x1: aoi22, skew ls S=3, x1
module rsm_aoi22_ls3_x1 (Y, A1, A2, B1, B2, VDD, VSS);
  output Y;
  input A1;
  input A2;
  input B1;
  input B2;
  inout VDD, VSS;
  assign Y = ~((A1&A2)|(B1&B2));
  specify
    (A1 -=> Y) = (0.4057, 0.1508);
    (A2 -=> Y) = (0.3869, 0.1478);
    (B1 -=> Y) = (0.3725, 0.1454);
    (B2 -=> Y) = (0.3546, 0.1421);
  endspecify
endmodule

// rsm_aoi22_ls3_x2: aoi22, skew ls S=3, x2
module rsm_aoi22_ls3_x2 (Y, A1, A2, B1, B2, VDD, VSS);
  output Y;
  input A1;
  input A2;
  input B1;
  input B2;
  inout VDD, VSS;
  assign Y = ~((A1&A2)|(B1&B2));
  specify
    (A1 -=> Y) = (0.2712, 0.1082);
    (A2 -=> Y) = (0.2491, 0.1041);
    (B1 -=> Y) = (0.2414, 0.1021);
    (B2 -=> Y) = (0.2220, 0.0984);
  endspecify
endmodule

// rsm_aoi22_s1_x1: aoi22, skew balanced S=1, x1
module rsm_aoi22_s1_x1 (Y, A1, A2, B1, B2, VDD, VSS);
  output Y;
  input A1;
  input A2;
  input B1;
  input B2;
  inout VDD, VSS;
  assign Y = ~((A1&A2)|(B1&B2));
  specify
    (A1 -=> Y) = (0.1808, 0.1696);
    (A2 -=> Y) = (0.1747, 0.1664);
    (B1 -=> Y) = (0.1596, 0.1530);
    (B2 -=> Y) = (0.1537, 0.1496);
  endspecify
endmodule

// rsm_aoi22_s1_x2: aoi22, skew balanced S=1, x2
module rsm_aoi22_s1_x2 (Y, A1, A2, B1, B2, VDD, VSS);
  output Y;
  input A1;
  input A2;
  input B1;
  input B2;
  inout VDD, VSS;
  assign Y = ~((A1&A2)|(B1&B2));
  specify
    (A1 -=> Y) = (0.1319, 0.1252);
    (A2 -=> Y) = (0.1250, 0.1208);
    (B1 -=> Y) = (0.1131, 0.1089);
    (B2 -=> Y) = (0.1070, 0.1048);
  endspecify
endmodule

// rsm_inv_hs2_x1: inv, skew hs S=2, x1
module rsm_inv_hs2_x1 (Y, A, VDD, VSS);
  output Y;
  input A;
  inout VDD, VSS;
  assign Y = ~A;
  specify
    (A -=> Y) = (0.1724, 0.2307);
  endspecify
endmodule

// rsm_inv_hs2_x2: inv, skew hs S=2, x2
module rsm_inv_hs2_x2 (Y, A, VDD, VSS);
  output Y;
  input A;
  inout VDD, VSS;
  assign Y = ~A;
  specify
    (A -=> Y) = (0.1114, 0.1579);
  endspecify
endmodule

// rsm_inv_hs3_x1: inv, skew hs S=3, x1
module rsm_inv_hs3_x1 (Y, A, VDD, VSS);
  output Y;
  input A;
  inout VDD, VSS;
  assign Y = ~A;
  specify
    (A -=> Y) = (0.1716, 0.2370);
  endspecify
endmodule

// rsm_inv_hs3_x2: inv, skew hs S=3, x2
module rsm_inv_hs3_x2 (Y, A, VDD, VSS);
  output Y;
  input A;
  inout VDD, VSS;
  assign Y = ~A;
  specify
    (A -=> Y) = (0.1109, 0.2051);
  endspecify
endmodule

// rsm_inv_ls2_x1: inv, skew ls S=2, x1
module rsm_inv_ls2_x1 (Y, A, VDD, VSS);
  output Y;
  input A;
  inout VDD, VSS;
  assign Y = ~A;
  specify
    (A -=> Y) = (0.2946, 0.1515);
  endspecify
endmodule

// rsm_inv_ls2_x2: inv, skew ls S=2, x2
module rsm_inv_ls2_x2 (Y, A, VDD, VSS);
  output Y;
  input A;
  inout VDD, VSS;
  assign Y = ~A;
  specify
    (A -=> Y) = (0.1779, 0.0987);
  endspecify
endmodule

// rsm_inv_ls3_x1: inv, skew ls S=3, x1
module rsm_inv_ls3_x1 (Y, A, VDD, VSS);
  output Y;
  input A;
  inout VDD, VSS;
  assign Y = ~A;
  specify
    (A -=> Y) = (0.3818, 0.1507);
  endspecify
endmodule

// rsm_inv_ls3_x2: inv, skew ls S=3, x2
module rsm_inv_ls3_x2 (Y, A, VDD, VSS);
  output Y;
  input A;
  inout VDD, VSS;
  assign Y = ~A;
  specify
    (A -=> Y) = (0.2414, 0.0979);
  endspecify
endmodule

// rsm_inv_s1_x1: inv, skew balanced S=1, x1
module rsm_inv_s1_x1 (Y, A, VDD, VSS);
  output Y;
  input A;
  inout VDD, VSS;
  assign Y = ~A;
  specify
    (A -=> Y) = (0.1740, 0.1537);
  endspecify
endmodule

// rsm_inv_s1_x2: inv, skew balanced S=1, x2
module rsm_inv_s1_x2 (Y, A, VDD, VSS);
  output Y;
  input A;
  inout VDD, VSS;
  assign Y = ~A;
  specify
    (A -=> Y) = (0.1133, 0.1007);
  endspecify
endmodule

// rsm_nand2_hs2_x1: nand2, skew hs S=2, x1
module rsm_nand2_hs2_x1 (Y, A, B, VDD, VSS);
  output Y;
  input A;
  input B;
  inout VDD, VSS;
  assign Y = ~(A&B);
  specify
    (A -=> Y) = (0.1811, 0.2528);
    (B -=> Y) = (0.1777, 0.2489);
  endspecify
endmodule

// rsm_nand2_hs2_x2: nand2, skew hs S=2, x2
module rsm_nand2_hs2_x2 (Y, A, B, VDD, VSS);
  output Y;
  input A;
  input B;
  inout VDD, VSS;
  assign Y = ~(A&B);
  specify
    (A -=> Y) = (0.1202, 0.1509);
    (B -=> Y) = (0.1165, 0.1477);
  endspecify
endmodule

// rsm_nand2_hs2c_x1: nand2, skew hs S=2, x1
module rsm_nand2_hs2c_x1 (Y, A, B, CLKN, VDD, VSS);
  output Y;
  input A;
  input B;
  input CLKN;
  inout VDD, VSS;
  assign Y = CLKN ? 1'b0 : ~(A&B);
  specify
    (A -=> Y) = (0.2059, 0.2659);
    (B -=> Y) = (0.2021, 0.2616);
    (CLKN -=> Y) = (0.1308, 0.2049);
  endspecify
endmodule

// rsm_nand2_hs2c_x2: nand2, skew hs S=2, x2
module rsm_nand2_hs2c_x2 (Y, A, B, CLKN, VDD, VSS);
  output Y;
  input A;
  input B;
  input CLKN;
  inout VDD, VSS;
  assign Y = CLKN ? 1'b0 : ~(A&B);
  specify
    (A -=> Y) = (0.1397, 0.1739);
    (B -=> Y) = (0.1348, 0.1676);
    (CLKN -=> Y) = (0.0929, 0.1508);
  endspecify
endmodule

// rsm_nand2_hs3_x1: nand2, skew hs S=3, x1
module rsm_nand2_hs3_x1 (Y, A, B, VDD, VSS);
  output Y;
  input A;
  input B;
  inout VDD, VSS;
  assign Y = ~(A&B);
  specify
    (A -=> Y) = (0.1786, 0.3405);
    (B -=> Y) = (0.1767, 0.3365);
  endspecify
endmodule

// rsm_nand2_hs3_x2: nand2, skew hs S=3, x2
module rsm_nand2_hs3_x2 (Y, A, B, VDD, VSS);
  output Y;
  input A;
  input B;
  inout VDD, VSS;
  assign Y = ~(A&B);
  specify
    (A -=> Y) = (0.1175, 0.2084);
    (B -=> Y) = (0.1153, 0.2046);
  endspecify
endmodule

// rsm_nand2_hs3c_x1: nand2, skew hs S=3, x1
module rsm_nand2_hs3c_x1 (Y, A, B, CLKN, VDD, VSS);
  output Y;
  input A;
  input B;
  input CLKN;
  inout VDD, VSS;
  assign Y = CLKN ? 1'b0 : ~(A&B);
  specify
    (A -=> Y) = (0.2033, 0.3598);
    (B -=> Y) = (0.2007, 0.3551);
    (CLKN -=> Y) = (0.1306, 0.2047);
  endspecify
endmodule

// rsm_nand2_hs3c_x2: nand2, skew hs S=3, x2
module rsm_nand2_hs3c_x2 (Y, A, B, CLKN, VDD, VSS);
  output Y;
  input A;
  input B;
  input CLKN;
  inout VDD, VSS;
  assign Y = CLKN ? 1'b0 : ~(A&B);
  specify
    (A -=> Y) = (0.1365, 0.2308);
    (B -=> Y) = (0.1338, 0.2268);
    (CLKN -=> Y) = (0.0927, 0.1502);
  endspecify
endmodule

// rsm_nand2_ls2_x1: nand2, skew ls S=2, x1
module rsm_nand2_ls2_x1 (Y, A, B, VDD, VSS);
  output Y;
  input A;
  input B;
  inout VDD, VSS;
  assign Y = ~(A&B);
  specify
    (A -=> Y) = (0.3224, 0.1418);
    (B -=> Y) = (0.3078, 0.1389);
  endspecify
endmodule

// rsm_nand2_ls2_x2: nand2, skew ls S=2, x2
module rsm_nand2_ls2_x2 (Y, A, B, VDD, VSS);
  output Y;
  input A;
  input B;
  inout VDD, VSS;
  assign Y = ~(A&B);
  specify
    (A -=> Y) = (0.2072, 0.0977);
    (B -=> Y) = (0.1896, 0.0939);
  endspecify
endmodule

// rsm_nand2_ls2c_x1: nand2, skew ls S=2, x1
module rsm_nand2_ls2c_x1 (Y, A, B, CLK, VDD, VSS);
  output Y;
  input A;
  input B;
  input CLK;
  inout VDD, VSS;
  assign Y = CLK ? ~(A&B) : 1'b1;
  specify
    (A -=> Y) = (0.3380, 0.1612);
    (B -=> Y) = (0.3226, 0.1567);
    (CLK -=> Y) = (0.3118, 0.1645);
  endspecify
endmodule

// rsm_nand2_ls2c_x2: nand2, skew ls S=2, x2
module rsm_nand2_ls2c_x2 (Y, A, B, CLK, VDD, VSS);
  output Y;
  input A;
  input B;
  input CLK;
  inout VDD, VSS;
  assign Y = CLK ? ~(A&B) : 1'b1;
  specify
    (A -=> Y) = (0.2195, 0.1119);
    (B -=> Y) = (0.1994, 0.1047);
    (CLK -=> Y) = (0.2205, 0.1140);
  endspecify
endmodule

// rsm_nand2_ls3_x1: nand2, skew ls S=3, x1
module rsm_nand2_ls3_x1 (Y, A, B, VDD, VSS);
  output Y;
  input A;
  input B;
  inout VDD, VSS;
  assign Y = ~(A&B);
  specify
    (A -=> Y) = (0.4203, 0.1413);
    (B -=> Y) = (0.3995, 0.1383);
  endspecify
endmodule

// rsm_nand2_ls3_x2: nand2, skew ls S=3, x2
module rsm_nand2_ls3_x2 (Y, A, B, VDD, VSS);
  output Y;
  input A;
  input B;
  inout VDD, VSS;
  assign Y = ~(A&B);
  specify
    (A -=> Y) = (0.2844, 0.0967);
    (B -=> Y) = (0.2579, 0.0929);
  endspecify
endmodule

// rsm_nand2_ls3c_x1: nand2, skew ls S=3, x1
module rsm_nand2_ls3c_x1 (Y, A, B, CLK, VDD, VSS);
  output Y;
  input A;
  input B;
  input CLK;
  inout VDD, VSS;
  assign Y = CLK ? ~(A&B) : 1'b1;
  specify
    (A -=> Y) = (0.4413, 0.1606);
    (B -=> Y) = (0.4197, 0.1559);
    (CLK -=> Y) = (0.3118, 0.1644);
  endspecify
endmodule

// rsm_nand2_ls3c_x2: nand2, skew ls S=3, x2
module rsm_nand2_ls3c_x2 (Y, A, B, CLK, VDD, VSS);
  output Y;
  input A;
  input B;
  input CLK;
  inout VDD, VSS;
  assign Y = CLK ? ~(A&B) : 1'b1;
  specify
    (A -=> Y) = (0.3081, 0.1108);
    (B -=> Y) = (0.2766, 0.1037);
    (CLK -=> Y) = (0.2194, 0.1133);
  endspecify
endmodule

// rsm_nand2_s1_x1: nand2, skew balanced S=1, x1
module rsm_nand2_s1_x1 (Y, A, B, VDD, VSS);
  output Y;
  input A;
  input B;
  inout VDD, VSS;
  assign Y = ~(A&B);
  specify
    (A -=> Y) = (0.1893, 0.1450);
    (B -=> Y) = (0.1820, 0.1420);
  endspecify
endmodule

// rsm_nand2_s1_x2: nand2, skew balanced S=1, x2
module rsm_nand2_s1_x2 (Y, A, B, VDD, VSS);
  output Y;
  input A;
  input B;
  inout VDD, VSS;
  assign Y = ~(A&B);
  specify
    (A -=> Y) = (0.1291, 0.1008);
    (B -=> Y) = (0.1206, 0.0968);
  endspecify
endmodule

// rsm_nand3_hs2_x1: nand3, skew hs S=2, x1
module rsm_nand3_hs2_x1 (Y, A, B, C, VDD, VSS);
  output Y;
  input A;
  input B;
  input C;
  inout VDD, VSS;
  assign Y = ~(A&B&C);
  specify
    (A -=> Y) = (0.1923, 0.2527);
    (B -=> Y) = (0.1874, 0.2492);
    (C -=> Y) = (0.1821, 0.2404);
  endspecify
endmodule

// rsm_nand3_hs2_x2: nand3, skew hs S=2, x2
module rsm_nand3_hs2_x2 (Y, A, B, C, VDD, VSS);
  output Y;
  input A;
  input B;
  input C;
  inout VDD, VSS;
  assign Y = ~(A&B&C);
  specify
    (A -=> Y) = (0.1342, 0.1679);
    (B -=> Y) = (0.1290, 0.1630);
    (C -=> Y) = (0.1223, 0.1518);
  endspecify
endmodule

// rsm_nand3_hs3_x1: nand3, skew hs S=3, x1
module rsm_nand3_hs3_x1 (Y, A, B, C, VDD, VSS);
  output Y;
  input A;
  input B;
  input C;
  inout VDD, VSS;
  assign Y = ~(A&B&C);
  specify
    (A -=> Y) = (0.1862, 0.3592);
    (B -=> Y) = (0.1830, 0.3554);
    (C -=> Y) = (0.1797, 0.3462);
  endspecify
endmodule

// rsm_nand3_hs3_x2: nand3, skew hs S=3, x2
module rsm_nand3_hs3_x2 (Y, A, B, C, VDD, VSS);
  output Y;
  input A;
  input B;
  input C;
  inout VDD, VSS;
  assign Y = ~(A&B&C);
  specify
    (A -=> Y) = (0.1251, 0.2087);
    (B -=> Y) = (0.1221, 0.2055);
    (C -=> Y) = (0.1183, 0.1968);
  endspecify
endmodule

// rsm_nand3_ls2_x1: nand3, skew ls S=2, x1
module rsm_nand3_ls2_x1 (Y, A, B, C, VDD, VSS);
  output Y;
  input A;
  input B;
  input C;
  inout VDD, VSS;
  assign Y = ~(A&B&C);
  specify
    (A -=> Y) = (0.3745, 0.1554);
    (B -=> Y) = (0.3493, 0.1505);
    (C -=> Y) = (0.3224, 0.1399);
  endspecify
endmodule

// rsm_nand3_ls2_x2: nand3, skew ls S=2, x2
module rsm_nand3_ls2_x2 (Y, A, B, C, VDD, VSS);
  output Y;
  input A;
  input B;
  input C;
  inout VDD, VSS;
  assign Y = ~(A&B&C);
  specify
    (A -=> Y) = (0.2521, 0.1054);
    (B -=> Y) = (0.2287, 0.1017);
    (C -=> Y) = (0.2021, 0.0929);
  endspecify
endmodule

// rsm_nand3_ls3_x1: nand3, skew ls S=3, x1
module rsm_nand3_ls3_x1 (Y, A, B, C, VDD, VSS);
  output Y;
  input A;
  input B;
  input C;
  inout VDD, VSS;
  assign Y = ~(A&B&C);
  specify
    (A -=> Y) = (0.4917, 0.1548);
    (B -=> Y) = (0.4561, 0.1497);
    (C -=> Y) = (0.4183, 0.1390);
  endspecify
endmodule

// rsm_nand3_ls3_x2: nand3, skew ls S=3, x2
module rsm_nand3_ls3_x2 (Y, A, B, C, VDD, VSS);
  output Y;
  input A;
  input B;
  input C;
  inout VDD, VSS;
  assign Y = ~(A&B&C);
  specify
    (A -=> Y) = (0.3516, 0.1041);
    (B -=> Y) = (0.3153, 0.1003);
    (C -=> Y) = (0.2752, 0.0916);
  endspecify
endmodule

// rsm_nand3_s1_x1: nand3, skew balanced S=1, x1
module rsm_nand3_s1_x1 (Y, A, B, C, VDD, VSS);
  output Y;
  input A;
  input B;
  input C;
  inout VDD, VSS;
  assign Y = ~(A&B&C);
  specify
    (A -=> Y) = (0.2159, 0.1596);
    (B -=> Y) = (0.2041, 0.1547);
    (C -=> Y) = (0.1906, 0.1438);
  endspecify
endmodule

// rsm_nand3_s1_x2: nand3, skew balanced S=1, x2
module rsm_nand3_s1_x2 (Y, A, B, C, VDD, VSS);
  output Y;
  input A;
  input B;
  input C;
  inout VDD, VSS;
  assign Y = ~(A&B&C);
  specify
    (A -=> Y) = (0.1519, 0.1095);
    (B -=> Y) = (0.1413, 0.1058);
    (C -=> Y) = (0.1283, 0.0967);
  endspecify
endmodule

// rsm_nand4_hs2_x1: nand4, skew hs S=2, x1
module rsm_nand4_hs2_x1 (Y, A, B, C, D, VDD, VSS);
  output Y;
  input A;
  input B;
  input C;
  input D;
  inout VDD, VSS;
  assign Y = ~(A&B&C&D);
  specify
    (A -=> Y) = (0.2084, 0.2608);
    (B -=> Y) = (0.2025, 0.2566);
    (C -=> Y) = (0.1955, 0.2484);
    (D -=> Y) = (0.1875, 0.2352);
  endspecify
endmodule

// rsm_nand4_hs2_x2: nand4, skew hs S=2, x2
module rsm_nand4_hs2_x2 (Y, A, B, C, D, VDD, VSS);
  output Y;
  input A;
  input B;
  input C;
  input D;
  inout VDD, VSS;
  assign Y = ~(A&B&C&D);
  specify
    (A -=> Y) = (0.1495, 0.1793);
    (B -=> Y) = (0.1439, 0.1746);
    (C -=> Y) = (0.1368, 0.1656);
    (D -=> Y) = (0.1277, 0.1497);
  endspecify
endmodule

// rsm_nand4_hs3_x1: nand4, skew hs S=3, x1
module rsm_nand4_hs3_x1 (Y, A, B, C, D, VDD, VSS);
  output Y;
  input A;
  input B;
  input C;
  input D;
  inout VDD, VSS;
  assign Y = ~(A&B&C&D);
  specify
    (A -=> Y) = (0.1979, 0.3708);
    (B -=> Y) = (0.1942, 0.3663);
    (C -=> Y) = (0.1897, 0.3575);
    (D -=> Y) = (0.1846, 0.3435);
  endspecify
endmodule

// rsm_nand4_hs3_x2: nand4, skew hs S=3, x2
module rsm_nand4_hs3_x2 (Y, A, B, C, D, VDD, VSS);
  output Y;
  input A;
  input B;
  input C;
  input D;
  inout VDD, VSS;
  assign Y = ~(A&B&C&D);
  specify
    (A -=> Y) = (0.1391, 0.2429);
    (B -=> Y) = (0.1356, 0.2378);
    (C -=> Y) = (0.1311, 0.2279);
    (D -=> Y) = (0.1250, 0.2104);
  endspecify
endmodule

// rsm_nand4_ls2_x1: nand4, skew ls S=2, x1
module rsm_nand4_ls2_x1 (Y, A, B, C, D, VDD, VSS);
  output Y;
  input A;
  input B;
  input C;
  input D;
  inout VDD, VSS;
  assign Y = ~(A&B&C&D);
  specify
    (A -=> Y) = (0.4355, 0.1645);
    (B -=> Y) = (0.4046, 0.1594);
    (C -=> Y) = (0.3730, 0.1509);
    (D -=> Y) = (0.3348, 0.1352);
  endspecify
endmodule

// rsm_nand4_ls2_x2: nand4, skew ls S=2, x2
module rsm_nand4_ls2_x2 (Y, A, B, C, D, VDD, VSS);
  output Y;
  input A;
  input B;
  input C;
  input D;
  inout VDD, VSS;
  assign Y = ~(A&B&C&D);
  specify
    (A -=> Y) = (0.3155, 0.1204);
    (B -=> Y) = (0.2859, 0.1156);
    (C -=> Y) = (0.2537, 0.1070);
    (D -=> Y) = (0.2145, 0.0919);
  endspecify
endmodule

// rsm_nand4_ls3_x1: nand4, skew ls S=3, x1
module rsm_nand4_ls3_x1 (Y, A, B, C, D, VDD, VSS);
  output Y;
  input A;
  input B;
  input C;
  input D;
  inout VDD, VSS;
  assign Y = ~(A&B&C&D);
  specify
    (A -=> Y) = (0.5766, 0.1639);
    (B -=> Y) = (0.5325, 0.1587);
    (C -=> Y) = (0.4881, 0.1500);
    (D -=> Y) = (0.4350, 0.1342);
  endspecify
endmodule

// rsm_nand4_ls3_x2: nand4, skew ls S=3, x2
module rsm_nand4_ls3_x2 (Y, A, B, C, D, VDD, VSS);
  output Y;
  input A;
  input B;
  input C;
  input D;
  inout VDD, VSS;
  assign Y = ~(A&B&C&D);
  specify
    (A -=> Y) = (0.4482, 0.1186);
    (B -=> Y) = (0.4012, 0.1139);
    (C -=> Y) = (0.3512, 0.1053);
    (D -=> Y) = (0.2919, 0.0905);
  endspecify
endmodule

// rsm_nand4_s1_x1: nand4, skew balanced S=1, x1
module rsm_nand4_s1_x1 (Y, A, B, C, D, VDD, VSS);
  output Y;
  input A;
  input B;
  input C;
  input D;
  inout VDD, VSS;
  assign Y = ~(A&B&C&D);
  specify
    (A -=> Y) = (0.2464, 0.1695);
    (B -=> Y) = (0.2324, 0.1643);
    (C -=> Y) = (0.2173, 0.1558);
    (D -=> Y) = (0.1982, 0.1399);
  endspecify
endmodule

// rsm_nand4_s1_x2: nand4, skew balanced S=1, x2
module rsm_nand4_s1_x2 (Y, A, B, C, D, VDD, VSS);
  output Y;
  input A;
  input B;
  input C;
  input D;
  inout VDD, VSS;
  assign Y = ~(A&B&C&D);
  specify
    (A -=> Y) = (0.1826, 0.1252);
    (B -=> Y) = (0.1701, 0.1208);
    (C -=> Y) = (0.1547, 0.1117);
    (D -=> Y) = (0.1361, 0.0967);
  endspecify
endmodule

// rsm_nor2_hs2_x1: nor2, skew hs S=2, x1
module rsm_nor2_hs2_x1 (Y, A, B, VDD, VSS);
  output Y;
  input A;
  input B;
  inout VDD, VSS;
  assign Y = ~(A|B);
  specify
    (A -=> Y) = (0.1856, 0.2565);
    (B -=> Y) = (0.1804, 0.2432);
  endspecify
endmodule

// rsm_nor2_hs2_x2: nor2, skew hs S=2, x2
module rsm_nor2_hs2_x2 (Y, A, B, VDD, VSS);
  output Y;
  input A;
  input B;
  inout VDD, VSS;
  assign Y = ~(A|B);
  specify
    (A -=> Y) = (0.1215, 0.1870);
    (B -=> Y) = (0.1149, 0.1697);
  endspecify
endmodule

// rsm_nor2_hs2c_x1: nor2, skew hs S=2, x1
module rsm_nor2_hs2c_x1 (Y, A, B, CLKN, VDD, VSS);
  output Y;
  input A;
  input B;
  input CLKN;
  inout VDD, VSS;
  assign Y = CLKN ? 1'b0 : ~(A|B);
  specify
    (A -=> Y) = (0.2134, 0.2695);
    (B -=> Y) = (0.2056, 0.2557);
    (CLKN -=> Y) = (0.2243, 0.2114);
  endspecify
endmodule

// rsm_nor2_hs2c_x2: nor2, skew hs S=2, x2
module rsm_nor2_hs2c_x2 (Y, A, B, CLKN, VDD, VSS);
  output Y;
  input A;
  input B;
  input CLKN;
  inout VDD, VSS;
  assign Y = CLKN ? 1'b0 : ~(A|B);
  specify
    (A -=> Y) = (0.1429, 0.2032);
    (B -=> Y) = (0.1326, 0.1842);
    (CLKN -=> Y) = (0.1493, 0.1540);
  endspecify
endmodule

// rsm_nor2_hs3_x1: nor2, skew hs S=3, x1
module rsm_nor2_hs3_x1 (Y, A, B, VDD, VSS);
  output Y;
  input A;
  input B;
  inout VDD, VSS;
  assign Y = ~(A|B);
  specify
    (A -=> Y) = (0.1849, 0.2644);
    (B -=> Y) = (0.1797, 0.2503);
  endspecify
endmodule

// rsm_nor2_hs3_x2: nor2, skew hs S=3, x2
module rsm_nor2_hs3_x2 (Y, A, B, VDD, VSS);
  output Y;
  input A;
  input B;
  inout VDD, VSS;
  assign Y = ~(A|B);
  specify
    (A -=> Y) = (0.1208, 0.2472);
    (B -=> Y) = (0.1142, 0.2216);
  endspecify
endmodule

// rsm_nor2_hs3c_x1: nor2, skew hs S=3, x1
module rsm_nor2_hs3c_x1 (Y, A, B, CLKN, VDD, VSS);
  output Y;
  input A;
  input B;
  input CLKN;
  inout VDD, VSS;
  assign Y = CLKN ? 1'b0 : ~(A|B);
  specify
    (A -=> Y) = (0.2126, 0.2782);
    (B -=> Y) = (0.2047, 0.2634);
    (CLKN -=> Y) = (0.2239, 0.2111);
  endspecify
endmodule

// rsm_nor2_hs3c_x2: nor2, skew hs S=3, x2
module rsm_nor2_hs3c_x2 (Y, A, B, CLKN, VDD, VSS);
  output Y;
  input A;
  input B;
  input CLKN;
  inout VDD, VSS;
  assign Y = CLKN ? 1'b0 : ~(A|B);
  specify
    (A -=> Y) = (0.1420, 0.2704);
    (B -=> Y) = (0.1317, 0.2418);
    (CLKN -=> Y) = (0.1488, 0.1537);
  endspecify
endmodule

// rsm_nor2_ls2_x1: nor2, skew ls S=2, x1
module rsm_nor2_ls2_x1 (Y, A, B, VDD, VSS);
  output Y;
  input A;
  input B;
  inout VDD, VSS;
  assign Y = ~(A|B);
  specify
    (A -=> Y) = (0.3198, 0.1597);
    (B -=> Y) = (0.3148, 0.1565);
  endspecify
endmodule

// rsm_nor2_ls2_x2: nor2, skew ls S=2, x2
module rsm_nor2_ls2_x2 (Y, A, B, VDD, VSS);
  output Y;
  input A;
  input B;
  inout VDD, VSS;
  assign Y = ~(A|B);
  specify
    (A -=> Y) = (0.1945, 0.1063);
    (B -=> Y) = (0.1892, 0.1031);
  endspecify
endmodule

// rsm_nor2_ls2c_x1: nor2, skew ls S=2, x1
module rsm_nor2_ls2c_x1 (Y, A, B, CLK, VDD, VSS);
  output Y;
  input A;
  input B;
  input CLK;
  inout VDD, VSS;
  assign Y = CLK ? ~(A|B) : 1'b1;
  specify
    (A -=> Y) = (0.3348, 0.1777);
    (B -=> Y) = (0.3293, 0.1738);
    (CLK -=> Y) = (0.2950, 0.1679);
  endspecify
endmodule

// rsm_nor2_ls2c_x2: nor2, skew ls S=2, x2
module rsm_nor2_ls2c_x2 (Y, A, B, CLK, VDD, VSS);
  output Y;
  input A;
  input B;
  input CLK;
  inout VDD, VSS;
  assign Y = CLK ? ~(A|B) : 1'b1;
  specify
    (A -=> Y) = (0.2119, 0.1203);
    (B -=> Y) = (0.2041, 0.1161);
    (CLK -=> Y) = (0.2057, 0.1097);
  endspecify
endmodule

// rsm_nor2_ls3_x1: nor2, skew ls S=3, x1
module rsm_nor2_ls3_x1 (Y, A, B, VDD, VSS);
  output Y;
  input A;
  input B;
  inout VDD, VSS;
  assign Y = ~(A|B);
  specify
    (A -=> Y) = (0.4484, 0.1567);
    (B -=> Y) = (0.4433, 0.1547);
  endspecify
endmodule

// rsm_nor2_ls3_x2: nor2, skew ls S=3, x2
module rsm_nor2_ls3_x2 (Y, A, B, VDD, VSS);
  output Y;
  input A;
  input B;
  inout VDD, VSS;
  assign Y = ~(A|B);
  specify
    (A -=> Y) = (0.2637, 0.1036);
    (B -=> Y) = (0.2585, 0.1016);
  endspecify
endmodule

// rsm_nor2_ls3c_x1: nor2, skew ls S=3, x1
module rsm_nor2_ls3c_x1 (Y, A, B, CLK, VDD, VSS);
  output Y;
  input A;
  input B;
  input CLK;
  inout VDD, VSS;
  assign Y = CLK ? ~(A|B) : 1'b1;
  specify
    (A -=> Y) = (0.4705, 0.1744);
    (B -=> Y) = (0.4647, 0.1719);
    (CLK -=> Y) = (0.2939, 0.1672);
  endspecify
endmodule

// rsm_nor2_ls3c_x2: nor2, skew ls S=3, x2
module rsm_nor2_ls3c_x2 (Y, A, B, CLK, VDD, VSS);
  output Y;
  input A;
  input B;
  input CLK;
  inout VDD, VSS;
  assign Y = CLK ? ~(A|B) : 1'b1;
  specify
    (A -=> Y) = (0.2890, 0.1173);
    (B -=> Y) = (0.2795, 0.1144);
    (CLK -=> Y) = (0.2045, 0.1089);
  endspecify
endmodule

// rsm_nor2_s1_x1: nor2, skew balanced S=1, x1
module rsm_nor2_s1_x1 (Y, A, B, VDD, VSS);
  output Y;
  input A;
  input B;
  inout VDD, VSS;
  assign Y = ~(A|B);
  specify
    (A -=> Y) = (0.1881, 0.1684);
    (B -=> Y) = (0.1830, 0.1614);
  endspecify
endmodule

// rsm_nor2_s1_x2: nor2, skew balanced S=1, x2
module rsm_nor2_s1_x2 (Y, A, B, VDD, VSS);
  output Y;
  input A;
  input B;
  inout VDD, VSS;
  assign Y = ~(A|B);
  specify
    (A -=> Y) = (0.1249, 0.1150);
    (B -=> Y) = (0.1179, 0.1073);
  endspecify
endmodule

// rsm_nor3_hs2_x1: nor3, skew hs S=2, x1
module rsm_nor3_hs2_x1 (Y, A, B, C, VDD, VSS);
  output Y;
  input A;
  input B;
  input C;
  inout VDD, VSS;
  assign Y = ~(A|B|C);
  specify
    (A -=> Y) = (0.2090, 0.3019);
    (B -=> Y) = (0.2015, 0.2807);
    (C -=> Y) = (0.1830, 0.2557);
  endspecify
endmodule

// rsm_nor3_hs2_x2: nor3, skew hs S=2, x2
module rsm_nor3_hs2_x2 (Y, A, B, C, VDD, VSS);
  output Y;
  input A;
  input B;
  input C;
  inout VDD, VSS;
  assign Y = ~(A|B|C);
  specify
    (A -=> Y) = (0.1403, 0.2307);
    (B -=> Y) = (0.1343, 0.2093);
    (C -=> Y) = (0.1180, 0.1824);
  endspecify
endmodule

// rsm_nor3_hs3_x1: nor3, skew hs S=3, x1
module rsm_nor3_hs3_x1 (Y, A, B, C, VDD, VSS);
  output Y;
  input A;
  input B;
  input C;
  inout VDD, VSS;
  assign Y = ~(A|B|C);
  specify
    (A -=> Y) = (0.2081, 0.3123);
    (B -=> Y) = (0.2006, 0.2899);
    (C -=> Y) = (0.1820, 0.2637);
  endspecify
endmodule

// rsm_nor3_hs3_x2: nor3, skew hs S=3, x2
module rsm_nor3_hs3_x2 (Y, A, B, C, VDD, VSS);
  output Y;
  input A;
  input B;
  input C;
  inout VDD, VSS;
  assign Y = ~(A|B|C);
  specify
    (A -=> Y) = (0.1393, 0.3118);
    (B -=> Y) = (0.1333, 0.2787);
    (C -=> Y) = (0.1170, 0.2388);
  endspecify
endmodule

// rsm_nor3_ls2_x1: nor3, skew ls S=2, x1
module rsm_nor3_ls2_x1 (Y, A, B, C, VDD, VSS);
  output Y;
  input A;
  input B;
  input C;
  inout VDD, VSS;
  assign Y = ~(A|B|C);
  specify
    (A -=> Y) = (0.3445, 0.1704);
    (B -=> Y) = (0.3391, 0.1661);
    (C -=> Y) = (0.3238, 0.1605);
  endspecify
endmodule

// rsm_nor3_ls2_x2: nor3, skew ls S=2, x2
module rsm_nor3_ls2_x2 (Y, A, B, C, VDD, VSS);
  output Y;
  input A;
  input B;
  input C;
  inout VDD, VSS;
  assign Y = ~(A|B|C);
  specify
    (A -=> Y) = (0.2213, 0.1177);
    (B -=> Y) = (0.2139, 0.1139);
    (C -=> Y) = (0.1949, 0.1079);
  endspecify
endmodule

// rsm_nor3_ls3_x1: nor3, skew ls S=3, x1
module rsm_nor3_ls3_x1 (Y, A, B, C, VDD, VSS);
  output Y;
  input A;
  input B;
  input C;
  inout VDD, VSS;
  assign Y = ~(A|B|C);
  specify
    (A -=> Y) = (0.4783, 0.1642);
    (B -=> Y) = (0.4728, 0.1614);
    (C -=> Y) = (0.4576, 0.1578);
  endspecify
endmodule

// rsm_nor3_ls3_x2: nor3, skew ls S=3, x2
module rsm_nor3_ls3_x2 (Y, A, B, C, VDD, VSS);
  output Y;
  input A;
  input B;
  input C;
  inout VDD, VSS;
  assign Y = ~(A|B|C);
  specify
    (A -=> Y) = (0.2891, 0.1101);
    (B -=> Y) = (0.2837, 0.1079);
    (C -=> Y) = (0.2676, 0.1045);
  endspecify
endmodule

// rsm_nor3_s1_x1: nor3, skew balanced S=1, x1
module rsm_nor3_s1_x1 (Y, A, B, C, VDD, VSS);
  output Y;
  input A;
  input B;
  input C;
  inout VDD, VSS;
  assign Y = ~(A|B|C);
  specify
    (A -=> Y) = (0.2123, 0.1933);
    (B -=> Y) = (0.2050, 0.1828);
    (C -=> Y) = (0.1865, 0.1692);
  endspecify
endmodule

// rsm_nor3_s1_x2: nor3, skew balanced S=1, x2
module rsm_nor3_s1_x2 (Y, A, B, C, VDD, VSS);
  output Y;
  input A;
  input B;
  input C;
  inout VDD, VSS;
  assign Y = ~(A|B|C);
  specify
    (A -=> Y) = (0.1449, 0.1347);
    (B -=> Y) = (0.1389, 0.1264);
    (C -=> Y) = (0.1221, 0.1143);
  endspecify
endmodule

// rsm_nor6_ls2_x1: nor6, skew ls S=2, x1
module rsm_nor6_ls2_x1 (Y, A, B, C, D, E, F, VDD, VSS);
  output Y;
  input A;
  input B;
  input C;
  input D;
  input E;
  input F;
  inout VDD, VSS;
  assign Y = ~(A|B|C|D|E|F);
  specify
    (A -=> Y) = (0.4747, 0.1981);
    (B -=> Y) = (0.4689, 0.1954);
    (C -=> Y) = (0.4537, 0.1906);
    (D -=> Y) = (0.4291, 0.1835);
    (E -=> Y) = (0.3950, 0.1741);
    (F -=> Y) = (0.3486, 0.1627);
  endspecify
endmodule

// rsm_nor6_ls2_x2: nor6, skew ls S=2, x2
module rsm_nor6_ls2_x2 (Y, A, B, C, D, E, F, VDD, VSS);
  output Y;
  input A;
  input B;
  input C;
  input D;
  input E;
  input F;
  inout VDD, VSS;
  assign Y = ~(A|B|C|D|E|F);
  specify
    (A -=> Y) = (0.3432, 0.1659);
    (B -=> Y) = (0.3364, 0.1640);
    (C -=> Y) = (0.3215, 0.1599);
    (D -=> Y) = (0.2933, 0.1520);
    (E -=> Y) = (0.2591, 0.1421);
    (F -=> Y) = (0.2059, 0.1275);
  endspecify
endmodule

// rsm_nor6_ls3_x1: nor6, skew ls S=3, x1
module rsm_nor6_ls3_x1 (Y, A, B, C, D, E, F, VDD, VSS);
  output Y;
  input A;
  input B;
  input C;
  input D;
  input E;
  input F;
  inout VDD, VSS;
  assign Y = ~(A|B|C|D|E|F);
  specify
    (A -=> Y) = (0.6252, 0.1801);
    (B -=> Y) = (0.6192, 0.1787);
    (C -=> Y) = (0.6039, 0.1759);
    (D -=> Y) = (0.5796, 0.1714);
    (E -=> Y) = (0.5457, 0.1653);
    (F -=> Y) = (0.5000, 0.1579);
  endspecify
endmodule

// rsm_nor6_ls3_x2: nor6, skew ls S=3, x2
module rsm_nor6_ls3_x2 (Y, A, B, C, D, E, F, VDD, VSS);
  output Y;
  input A;
  input B;
  input C;
  input D;
  input E;
  input F;
  inout VDD, VSS;
  assign Y = ~(A|B|C|D|E|F);
  specify
    (A -=> Y) = (0.4130, 0.1414);
    (B -=> Y) = (0.4075, 0.1409);
    (C -=> Y) = (0.3928, 0.1387);
    (D -=> Y) = (0.3690, 0.1346);
    (E -=> Y) = (0.3357, 0.1284);
    (F -=> Y) = (0.2895, 0.1201);
  endspecify
endmodule

// rsm_oai21_hs2_x1: oai21, skew hs S=2, x1
module rsm_oai21_hs2_x1 (Y, A1, A2, B1, VDD, VSS);
  output Y;
  input A1;
  input A2;
  input B1;
  inout VDD, VSS;
  assign Y = ~((A1|A2)&B1);
  specify
    (A1 -=> Y) = (0.1940, 0.2801);
    (A2 -=> Y) = (0.1889, 0.2656);
    (B1 -=> Y) = (0.1785, 0.2496);
  endspecify
endmodule

// rsm_oai21_hs2_x2: oai21, skew hs S=2, x2
module rsm_oai21_hs2_x2 (Y, A1, A2, B1, VDD, VSS);
  output Y;
  input A1;
  input A2;
  input B1;
  inout VDD, VSS;
  assign Y = ~((A1|A2)&B1);
  specify
    (A1 -=> Y) = (0.1324, 0.1805);
    (A2 -=> Y) = (0.1254, 0.1649);
    (B1 -=> Y) = (0.1182, 0.1501);
  endspecify
endmodule

// rsm_oai21_hs3_x1: oai21, skew hs S=3, x1
module rsm_oai21_hs3_x1 (Y, A1, A2, B1, VDD, VSS);
  output Y;
  input A1;
  input A2;
  input B1;
  inout VDD, VSS;
  assign Y = ~((A1|A2)&B1);
  specify
    (A1 -=> Y) = (0.1913, 0.3798);
    (A2 -=> Y) = (0.1859, 0.3580);
    (B1 -=> Y) = (0.1775, 0.3375);
  endspecify
endmodule

// rsm_oai21_hs3_x2: oai21, skew hs S=3, x2
module rsm_oai21_hs3_x2 (Y, A1, A2, B1, VDD, VSS);
  output Y;
  input A1;
  input A2;
  input B1;
  inout VDD, VSS;
  assign Y = ~((A1|A2)&B1);
  specify
    (A1 -=> Y) = (0.1286, 0.2526);
    (A2 -=> Y) = (0.1217, 0.2273);
    (B1 -=> Y) = (0.1168, 0.2083);
  endspecify
endmodule

// rsm_oai21_ls2_x1: oai21, skew ls S=2, x1
module rsm_oai21_ls2_x1 (Y, A1, A2, B1, VDD, VSS);
  output Y;
  input A1;
  input A2;
  input B1;
  inout VDD, VSS;
  assign Y = ~((A1|A2)&B1);
  specify
    (A1 -=> Y) = (0.3519, 0.1506);
    (A2 -=> Y) = (0.3463, 0.1476);
    (B1 -=> Y) = (0.3081, 0.1386);
  endspecify
endmodule

// rsm_oai21_ls2_x2: oai21, skew ls S=2, x2
module rsm_oai21_ls2_x2 (Y, A1, A2, B1, VDD, VSS);
  output Y;
  input A1;
  input A2;
  input B1;
  inout VDD, VSS;
  assign Y = ~((A1|A2)&B1);
  specify
    (A1 -=> Y) = (0.2307, 0.1068);
    (A2 -=> Y) = (0.2220, 0.1032);
    (B1 -=> Y) = (0.1924, 0.0946);
  endspecify
endmodule

// rsm_oai21_ls3_x1: oai21, skew ls S=3, x1
module rsm_oai21_ls3_x1 (Y, A1, A2, B1, VDD, VSS);
  output Y;
  input A1;
  input A2;
  input B1;
  inout VDD, VSS;
  assign Y = ~((A1|A2)&B1);
  specify
    (A1 -=> Y) = (0.4978, 0.1483);
    (A2 -=> Y) = (0.4920, 0.1463);
    (B1 -=> Y) = (0.3991, 0.1376);
  endspecify
endmodule

// rsm_oai21_ls3_x2: oai21, skew ls S=3, x2
module rsm_oai21_ls3_x2 (Y, A1, A2, B1, VDD, VSS);
  output Y;
  input A1;
  input A2;
  input B1;
  inout VDD, VSS;
  assign Y = ~((A1|A2)&B1);
  specify
    (A1 -=> Y) = (0.3155, 0.1036);
    (A2 -=> Y) = (0.3062, 0.1012);
    (B1 -=> Y) = (0.2601, 0.0932);
  endspecify
endmodule

// rsm_oai21_s1_x1: oai21, skew balanced S=1, x1
module rsm_oai21_s1_x1 (Y, A1, A2, B1, VDD, VSS);
  output Y;
  input A1;
  input A2;
  input B1;
  inout VDD, VSS;
  assign Y = ~((A1|A2)&B1);
  specify
    (A1 -=> Y) = (0.2048, 0.1591);
    (A2 -=> Y) = (0.1994, 0.1527);
    (B1 -=> Y) = (0.1827, 0.1421);
  endspecify
endmodule

// rsm_oai21_s1_x2: oai21, skew balanced S=1, x2
module rsm_oai21_s1_x2 (Y, A1, A2, B1, VDD, VSS);
  output Y;
  input A1;
  input A2;
  input B1;
  inout VDD, VSS;
  assign Y = ~((A1|A2)&B1);
  specify
    (A1 -=> Y) = (0.1415, 0.1147);
    (A2 -=> Y) = (0.1342, 0.1075);
    (B1 -=> Y) = (0.1216, 0.0975);
  endspecify
endmodule

// rsm_oai22_hs2_x1: oai22, skew hs S=2, x1
module rsm_oai22_hs2_x1 (Y, A1, A2, B1, B2, VDD, VSS);
  output Y;
  input A1;
  input A2;
  input B1;
  input B2;
  inout VDD, VSS;
  assign Y = ~((A1|A2)&(B1|B2));
  specify
    (A1 -=> Y) = (0.1999, 0.2896);
    (A2 -=> Y) = (0.1948, 0.2753);
    (B1 -=> Y) = (0.1926, 0.2770);
    (B2 -=> Y) = (0.1872, 0.2623);
  endspecify
endmodule

// rsm_oai22_hs2_x2: oai22, skew hs S=2, x2
module rsm_oai22_hs2_x2 (Y, A1, A2, B1, B2, VDD, VSS);
  output Y;
  input A1;
  input A2;
  input B1;
  input B2;
  inout VDD, VSS;
  assign Y = ~((A1|A2)&(B1|B2));
  specify
    (A1 -=> Y) = (0.1393, 0.1910);
    (A2 -=> Y) = (0.1322, 0.1753);
    (B1 -=> Y) = (0.1306, 0.1776);
    (B2 -=> Y) = (0.1240, 0.1630);
  endspecify
endmodule

// rsm_oai22_hs3_x1: oai22, skew hs S=3, x1
module rsm_oai22_hs3_x1 (Y, A1, A2, B1, B2, VDD, VSS);
  output Y;
  input A1;
  input A2;
  input B1;
  input B2;
  inout VDD, VSS;
  assign Y = ~((A1|A2)&(B1|B2));
  specify
    (A1 -=> Y) = (0.1965, 0.3919);
    (A2 -=> Y) = (0.1913, 0.3703);
    (B1 -=> Y) = (0.1912, 0.3775);
    (B2 -=> Y) = (0.1857, 0.3555);
  endspecify
endmodule

// rsm_oai22_hs3_x2: oai22, skew hs S=3, x2
module rsm_oai22_hs3_x2 (Y, A1, A2, B1, B2, VDD, VSS);
  output Y;
  input A1;
  input A2;
  input B1;
  input B2;
  inout VDD, VSS;
  assign Y = ~((A1|A2)&(B1|B2));
  specify
    (A1 -=> Y) = (0.1343, 0.2662);
    (A2 -=> Y) = (0.1274, 0.2408);
    (B1 -=> Y) = (0.1281, 0.2505);
    (B2 -=> Y) = (0.1218, 0.2270);
  endspecify
endmodule

// rsm_oai22_ls2_x1: oai22, skew ls S=2, x1
module rsm_oai22_ls2_x1 (Y, A1, A2, B1, B2, VDD, VSS);
  output Y;
  input A1;
  input A2;
  input B1;
  input B2;
  inout VDD, VSS;
  assign Y = ~((A1|A2)&(B1|B2));
  specify
    (A1 -=> Y) = (0.3679, 0.1566);
    (A2 -=> Y) = (0.3624, 0.1536);
    (B1 -=> Y) = (0.3372, 0.1466);
    (B2 -=> Y) = (0.3311, 0.1434);
  endspecify
endmodule

// rsm_oai22_ls2_x2: oai22, skew ls S=2, x2
module rsm_oai22_ls2_x2 (Y, A1, A2, B1, B2, VDD, VSS);
  output Y;
  input A1;
  input A2;
  input B1;
  input B2;
  inout VDD, VSS;
  assign Y = ~((A1|A2)&(B1|B2));
  specify
    (A1 -=> Y) = (0.2480, 0.1131);
    (A2 -=> Y) = (0.2393, 0.1095);
    (B1 -=> Y) = (0.2166, 0.1034);
    (B2 -=> Y) = (0.2086, 0.1000);
  endspecify
endmodule

// rsm_oai22_ls3_x1: oai22, skew ls S=3, x1
module rsm_oai22_ls3_x1 (Y, A1, A2, B1, B2, VDD, VSS);
  output Y;
  input A1;
  input A2;
  input B1;
  input B2;
  inout VDD, VSS;
  assign Y = ~((A1|A2)&(B1|B2));
  specify
    (A1 -=> Y) = (0.5182, 0.1534);
    (A2 -=> Y) = (0.5125, 0.1514);
    (B1 -=> Y) = (0.4718, 0.1434);
    (B2 -=> Y) = (0.4651, 0.1412);
  endspecify
endmodule

// rsm_oai22_ls3_x2: oai22, skew ls S=3, x2
module rsm_oai22_ls3_x2 (Y, A1, A2, B1, B2, VDD, VSS);
  output Y;
  input A1;
  input A2;
  input B1;
  input B2;
  inout VDD, VSS;
  assign Y = ~((A1|A2)&(B1|B2));
  specify
    (A1 -=> Y) = (0.3405, 0.1096);
    (A2 -=> Y) = (0.3313, 0.1073);
    (B1 -=> Y) = (0.2926, 0.0999);
    (B2 -=> Y) = (0.2845, 0.0978);
  endspecify
endmodule

// rsm_oai22_s1_x1: oai22, skew balanced S=1, x1
module rsm_oai22_s1_x1 (Y, A1, A2, B1, B2, VDD, VSS);
  output Y;
  input A1;
  input A2;
  input B1;
  input B2;
  inout VDD, VSS;
  assign Y = ~((A1|A2)&(B1|B2));
  specify
    (A1 -=> Y) = (0.2137, 0.1660);
    (A2 -=> Y) = (0.2084, 0.1595);
    (B1 -=> Y) = (0.1987, 0.1557);
    (B2 -=> Y) = (0.1932, 0.1491);
  endspecify
endmodule

// rsm_oai22_s1_x2: oai22, skew balanced S=1, x2
module rsm_oai22_s1_x2 (Y, A1, A2, B1, B2, VDD, VSS);
  output Y;
  input A1;
  input A2;
  input B1;
  input B2;
  inout VDD, VSS;
  assign Y = ~((A1|A2)&(B1|B2));
  specify
    (A1 -=> Y) = (0.1512, 0.1220);
    (A2 -=> Y) = (0.1438, 0.1147);
    (B1 -=> Y) = (0.1359, 0.1116);
    (B2 -=> Y) = (0.1290, 0.1048);
  endspecify
endmodule

// rsm_pg2_hs2_x1: pg2, skew hs S=2, x1
module rsm_pg2_hs2_x1 (G, P, G1N, P1N, G0N, P0N, VDD, VSS);
  output G;
  output P;
  input G1N;
  input P1N;
  input G0N;
  input P0N;
  inout VDD, VSS;
  assign G = ~(G1N&(P1N|G0N));
  assign P = ~(P1N|P0N);
  specify
    (G1N -=> G) = (0.1862, 0.2618);
    (P1N -=> G) = (0.1897, 0.2732);
    (G0N -=> G) = (0.1849, 0.2591);
    (P1N -=> P) = (0.1857, 0.2567);
    (P0N -=> P) = (0.1805, 0.2432);
  endspecify
endmodule

// rsm_pg2_hs2_x2: pg2, skew hs S=2, x2
module rsm_pg2_hs2_x2 (G, P, G1N, P1N, G0N, P0N, VDD, VSS);
  output G;
  output P;
  input G1N;
  input P1N;
  input G0N;
  input P0N;
  inout VDD, VSS;
  assign G = ~(G1N&(P1N|G0N));
  assign P = ~(P1N|P0N);
  specify
    (G1N -=> G) = (0.1275, 0.1636);
    (P1N -=> G) = (0.1297, 0.1764);
    (G0N -=> G) = (0.1227, 0.1607);
    (P1N -=> P) = (0.1227, 0.1893);
    (P0N -=> P) = (0.1160, 0.1718);
  endspecify
endmodule

// rsm_pg2_hs3_x1: pg2, skew hs S=3, x1
module rsm_pg2_hs3_x1 (G, P, G1N, P1N, G0N, P0N, VDD, VSS);
  output G;
  output P;
  input G1N;
  input P1N;
  input G0N;
  input P0N;
  inout VDD, VSS;
  assign G = ~(G1N&(P1N|G0N));
  assign P = ~(P1N|P0N);
  specify
    (G1N -=> G) = (0.1831, 0.3520);
    (P1N -=> G) = (0.1883, 0.3717);
    (G0N -=> G) = (0.1832, 0.3505);
    (P1N -=> P) = (0.1849, 0.2647);
    (P0N -=> P) = (0.1797, 0.2504);
  endspecify
endmodule

// rsm_pg2_hs3_x2: pg2, skew hs S=3, x2
module rsm_pg2_hs3_x2 (G, P, G1N, P1N, G0N, P0N, VDD, VSS);
  output G;
  output P;
  input G1N;
  input P1N;
  input G0N;
  input P0N;
  inout VDD, VSS;
  assign G = ~(G1N&(P1N|G0N));
  assign P = ~(P1N|P0N);
  specify
    (G1N -=> G) = (0.1278, 0.2348);
    (P1N -=> G) = (0.1230, 0.2383);
    (G0N -=> G) = (0.1240, 0.2315);
    (P1N -=> P) = (0.1254, 0.2581);
    (P0N -=> P) = (0.1182, 0.2313);
  endspecify
endmodule

// rsm_pg2_ls2_x1: pg2, skew ls S=2, x1
module rsm_pg2_ls2_x1 (GN, PN, G1, P1, G0, P0, VDD, VSS);
  output GN;
  output PN;
  input G1;
  input P1;
  input G0;
  input P0;
  inout VDD, VSS;
  assign GN = ~(G1|(P1&G0));
  assign PN = ~(P1&P0);
  specify
    (G1 -=> GN) = (0.2707, 0.1665);
    (P1 -=> GN) = (0.3420, 0.1460);
    (G0 -=> GN) = (0.3258, 0.1430);
    (P1 -=> PN) = (0.3225, 0.1418);
    (P0 -=> PN) = (0.3073, 0.1389);
  endspecify
endmodule

// rsm_pg2_ls2_x2: pg2, skew ls S=2, x2
module rsm_pg2_ls2_x2 (GN, PN, G1, P1, G0, P0, VDD, VSS);
  output GN;
  output PN;
  input G1;
  input P1;
  input G0;
  input P0;
  inout VDD, VSS;
  assign GN = ~(G1|(P1&G0));
  assign PN = ~(P1&P0);
  specify
    (G1 -=> GN) = (0.1790, 0.1181);
    (P1 -=> GN) = (0.2243, 0.1041);
    (G0 -=> GN) = (0.2049, 0.0998);
    (P1 -=> PN) = (0.2093, 0.0985);
    (P0 -=> PN) = (0.1914, 0.0944);
  endspecify
endmodule

// rsm_pg2_ls3_x1: pg2, skew ls S=3, x1
module rsm_pg2_ls3_x1 (GN, PN, G1, P1, G0, P0, VDD, VSS);
  output GN;
  output PN;
  input G1;
  input P1;
  input G0;
  input P0;
  inout VDD, VSS;
  assign GN = ~(G1|(P1&G0));
  assign PN = ~(P1&P0);
  specify
    (G1 -=> GN) = (0.3717, 0.1618);
    (P1 -=> GN) = (0.4819, 0.1439);
    (G0 -=> GN) = (0.4574, 0.1408);
    (P1 -=> PN) = (0.4205, 0.1413);
    (P0 -=> PN) = (0.3994, 0.1382);
  endspecify
endmodule

// rsm_pg2_ls3_x2: pg2, skew ls S=3, x2
module rsm_pg2_ls3_x2 (GN, PN, G1, P1, G0, P0, VDD, VSS);
  output GN;
  output PN;
  input G1;
  input P1;
  input G0;
  input P0;
  inout VDD, VSS;
  assign GN = ~(G1|(P1&G0));
  assign PN = ~(P1&P0);
  specify
    (G1 -=> GN) = (0.2454, 0.1164);
    (P1 -=> GN) = (0.3184, 0.1037);
    (G0 -=> GN) = (0.2891, 0.0997);
    (P1 -=> PN) = (0.3015, 0.1009);
    (P0 -=> PN) = (0.2705, 0.0959);
  endspecify
endmodule
