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
    (A1 -=> Y) = (0.1942, 0.2827);
    (A2 -=> Y) = (0.1904, 0.2785);
    (B1 -=> Y) = (0.1451, 0.1944);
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
    (A1 -=> Y) = (0.1321, 0.1905);
    (A2 -=> Y) = (0.1277, 0.1844);
    (B1 -=> Y) = (0.0983, 0.1280);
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
    (A1 -=> Y) = (0.1920, 0.3561);
    (A2 -=> Y) = (0.1892, 0.3517);
    (B1 -=> Y) = (0.1448, 0.1939);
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
    (A1 -=> Y) = (0.1300, 0.2353);
    (A2 -=> Y) = (0.1266, 0.2286);
    (B1 -=> Y) = (0.0980, 0.1276);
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
    (A1 -=> Y) = (0.3473, 0.1489);
    (A2 -=> Y) = (0.3307, 0.1459);
    (B1 -=> Y) = (0.2445, 0.1565);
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
    (A1 -=> Y) = (0.2249, 0.1055);
    (A2 -=> Y) = (0.2060, 0.1013);
    (B1 -=> Y) = (0.1528, 0.1068);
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
    (A1 -=> Y) = (0.4885, 0.1459);
    (A2 -=> Y) = (0.4637, 0.1428);
    (B1 -=> Y) = (0.3397, 0.1549);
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
    (A1 -=> Y) = (0.3078, 0.1026);
    (A2 -=> Y) = (0.2795, 0.0986);
    (B1 -=> Y) = (0.2043, 0.1054);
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
    (A1 -=> Y) = (0.2032, 0.1585);
    (A2 -=> Y) = (0.1951, 0.1553);
    (B1 -=> Y) = (0.1471, 0.1612);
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
    (A1 -=> Y) = (0.1410, 0.1146);
    (A2 -=> Y) = (0.1318, 0.1103);
    (B1 -=> Y) = (0.1002, 0.1106);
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
    (A1 -=> Y) = (0.1695, 0.3039);
    (A2 -=> Y) = (0.1666, 0.2996);
    (B1 -=> Y) = (0.1520, 0.2670);
    (B2 -=> Y) = (0.1491, 0.2624);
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
    (A1 -=> Y) = (0.1231, 0.2151);
    (A2 -=> Y) = (0.1198, 0.2090);
    (B1 -=> Y) = (0.1069, 0.1765);
    (B2 -=> Y) = (0.1042, 0.1709);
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
    (A1 -=> Y) = (0.1675, 0.3833);
    (A2 -=> Y) = (0.1654, 0.3788);
    (B1 -=> Y) = (0.1502, 0.3341);
    (B2 -=> Y) = (0.1480, 0.3292);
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
    (A1 -=> Y) = (0.1210, 0.2666);
    (A2 -=> Y) = (0.1186, 0.2599);
    (B1 -=> Y) = (0.1051, 0.2150);
    (B2 -=> Y) = (0.1031, 0.2089);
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
    (A1 -=> Y) = (0.2911, 0.1554);
    (A2 -=> Y) = (0.2786, 0.1523);
    (B1 -=> Y) = (0.2671, 0.1472);
    (B2 -=> Y) = (0.2549, 0.1439);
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
    (A1 -=> Y) = (0.1992, 0.1132);
    (A2 -=> Y) = (0.1850, 0.1091);
    (B1 -=> Y) = (0.1782, 0.1047);
    (B2 -=> Y) = (0.1656, 0.1008);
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
    (A1 -=> Y) = (0.4021, 0.1508);
    (A2 -=> Y) = (0.3833, 0.1478);
    (B1 -=> Y) = (0.3725, 0.1453);
    (B2 -=> Y) = (0.3541, 0.1420);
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
    (A1 -=> Y) = (0.2661, 0.1086);
    (A2 -=> Y) = (0.2449, 0.1047);
    (B1 -=> Y) = (0.2407, 0.1027);
    (B2 -=> Y) = (0.2215, 0.0990);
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
    (A1 -=> Y) = (0.1778, 0.1696);
    (A2 -=> Y) = (0.1717, 0.1663);
    (B1 -=> Y) = (0.1596, 0.1529);
    (B2 -=> Y) = (0.1536, 0.1496);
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
    (A1 -=> Y) = (0.1315, 0.1275);
    (A2 -=> Y) = (0.1247, 0.1232);
    (B1 -=> Y) = (0.1146, 0.1103);
    (B2 -=> Y) = (0.1085, 0.1063);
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
    (A -=> Y) = (0.1811, 0.2525);
    (B -=> Y) = (0.1776, 0.2487);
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
    (A -=> Y) = (0.1202, 0.1508);
    (B -=> Y) = (0.1165, 0.1476);
  endspecify
endmodule

// rsm_nand2_hs2c_x1: nand2, skew hs S=2, x1
module rsm_nand2_hs2c_x1 (Y, A, B, CLKN, VDD, VSS);
  output Y;
  input A;
  input B;
  input CLKN;
  inout VDD, VSS;
  assign Y = ~(A&B);
  specify
    (A -=> Y) = (0.1854, 0.2588);
    (B -=> Y) = (0.1817, 0.2547);
  endspecify
endmodule

// rsm_nand2_hs2c_x2: nand2, skew hs S=2, x2
module rsm_nand2_hs2c_x2 (Y, A, B, CLKN, VDD, VSS);
  output Y;
  input A;
  input B;
  input CLKN;
  inout VDD, VSS;
  assign Y = ~(A&B);
  specify
    (A -=> Y) = (0.1270, 0.1686);
    (B -=> Y) = (0.1229, 0.1626);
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
    (A -=> Y) = (0.1790, 0.3159);
    (B -=> Y) = (0.1765, 0.3119);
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
    (A -=> Y) = (0.1175, 0.2082);
    (B -=> Y) = (0.1152, 0.2045);
  endspecify
endmodule

// rsm_nand2_hs3c_x1: nand2, skew hs S=3, x1
module rsm_nand2_hs3c_x1 (Y, A, B, CLKN, VDD, VSS);
  output Y;
  input A;
  input B;
  input CLKN;
  inout VDD, VSS;
  assign Y = ~(A&B);
  specify
    (A -=> Y) = (0.1834, 0.3243);
    (B -=> Y) = (0.1807, 0.3199);
  endspecify
endmodule

// rsm_nand2_hs3c_x2: nand2, skew hs S=3, x2
module rsm_nand2_hs3c_x2 (Y, A, B, CLKN, VDD, VSS);
  output Y;
  input A;
  input B;
  input CLKN;
  inout VDD, VSS;
  assign Y = ~(A&B);
  specify
    (A -=> Y) = (0.1251, 0.2057);
    (B -=> Y) = (0.1220, 0.1991);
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
    (A -=> Y) = (0.3224, 0.1417);
    (B -=> Y) = (0.3073, 0.1389);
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
    (A -=> Y) = (0.2048, 0.0979);
    (B -=> Y) = (0.1874, 0.0940);
  endspecify
endmodule

// rsm_nand2_ls2c_x1: nand2, skew ls S=2, x1
module rsm_nand2_ls2c_x1 (Y, A, B, CLK, VDD, VSS);
  output Y;
  input A;
  input B;
  input CLK;
  inout VDD, VSS;
  assign Y = ~(A&B);
  specify
    (A -=> Y) = (0.3310, 0.1453);
    (B -=> Y) = (0.3156, 0.1423);
  endspecify
endmodule

// rsm_nand2_ls2c_x2: nand2, skew ls S=2, x2
module rsm_nand2_ls2c_x2 (Y, A, B, CLK, VDD, VSS);
  output Y;
  input A;
  input B;
  input CLK;
  inout VDD, VSS;
  assign Y = ~(A&B);
  specify
    (A -=> Y) = (0.2160, 0.1024);
    (B -=> Y) = (0.1982, 0.0983);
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
    (A -=> Y) = (0.3266, 0.1417);
    (B -=> Y) = (0.3112, 0.1388);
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
    (A -=> Y) = (0.2072, 0.0978);
    (B -=> Y) = (0.1895, 0.0939);
  endspecify
endmodule

// rsm_nand2_ls3c_x1: nand2, skew ls S=3, x1
module rsm_nand2_ls3c_x1 (Y, A, B, CLK, VDD, VSS);
  output Y;
  input A;
  input B;
  input CLK;
  inout VDD, VSS;
  assign Y = ~(A&B);
  specify
    (A -=> Y) = (0.3354, 0.1453);
    (B -=> Y) = (0.3197, 0.1423);
  endspecify
endmodule

// rsm_nand2_ls3c_x2: nand2, skew ls S=3, x2
module rsm_nand2_ls3c_x2 (Y, A, B, CLK, VDD, VSS);
  output Y;
  input A;
  input B;
  input CLK;
  inout VDD, VSS;
  assign Y = ~(A&B);
  specify
    (A -=> Y) = (0.2185, 0.1024);
    (B -=> Y) = (0.2004, 0.0983);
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
    (A -=> Y) = (0.1893, 0.1449);
    (B -=> Y) = (0.1817, 0.1418);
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
    (A -=> Y) = (0.1286, 0.1007);
    (B -=> Y) = (0.1202, 0.0966);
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
    (A -=> Y) = (0.1923, 0.2526);
    (B -=> Y) = (0.1874, 0.2491);
    (C -=> Y) = (0.1817, 0.2403);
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
    (A -=> Y) = (0.1330, 0.1667);
    (B -=> Y) = (0.1278, 0.1617);
    (C -=> Y) = (0.1213, 0.1506);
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
    (A -=> Y) = (0.1862, 0.3590);
    (B -=> Y) = (0.1830, 0.3552);
    (C -=> Y) = (0.1794, 0.3459);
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
    (A -=> Y) = (0.1251, 0.2086);
    (B -=> Y) = (0.1222, 0.2054);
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
    (A -=> Y) = (0.2150, 0.1592);
    (B -=> Y) = (0.2033, 0.1543);
    (C -=> Y) = (0.1899, 0.1435);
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
    (A -=> Y) = (0.1833, 0.1068);
    (B -=> Y) = (0.1688, 0.1030);
    (C -=> Y) = (0.1516, 0.0941);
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
    (A -=> Y) = (0.2150, 0.1592);
    (B -=> Y) = (0.2033, 0.1543);
    (C -=> Y) = (0.1899, 0.1435);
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
    (A -=> Y) = (0.1833, 0.1068);
    (B -=> Y) = (0.1688, 0.1030);
    (C -=> Y) = (0.1516, 0.0941);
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
    (A -=> Y) = (0.2126, 0.1593);
    (B -=> Y) = (0.2011, 0.1544);
    (C -=> Y) = (0.1878, 0.1436);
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
    (A -=> Y) = (0.1495, 0.1084);
    (B -=> Y) = (0.1392, 0.1047);
    (C -=> Y) = (0.1266, 0.0956);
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
    (A -=> Y) = (0.2084, 0.2607);
    (B -=> Y) = (0.2026, 0.2566);
    (C -=> Y) = (0.1955, 0.2484);
    (D -=> Y) = (0.1876, 0.2351);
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
    (A -=> Y) = (0.1489, 0.1796);
    (B -=> Y) = (0.1432, 0.1746);
    (C -=> Y) = (0.1359, 0.1648);
    (D -=> Y) = (0.1268, 0.1487);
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
    (A -=> Y) = (0.1980, 0.3706);
    (B -=> Y) = (0.1942, 0.3662);
    (C -=> Y) = (0.1897, 0.3574);
    (D -=> Y) = (0.1845, 0.3434);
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
    (A -=> Y) = (0.1385, 0.2432);
    (B -=> Y) = (0.1350, 0.2376);
    (C -=> Y) = (0.1305, 0.2272);
    (D -=> Y) = (0.1242, 0.2089);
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
    (A -=> Y) = (0.2470, 0.1705);
    (B -=> Y) = (0.2332, 0.1655);
    (C -=> Y) = (0.2171, 0.1558);
    (D -=> Y) = (0.1983, 0.1399);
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
    (A -=> Y) = (0.1813, 0.1254);
    (B -=> Y) = (0.1689, 0.1207);
    (C -=> Y) = (0.1539, 0.1115);
    (D -=> Y) = (0.1354, 0.0962);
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
    (A -=> Y) = (0.2470, 0.1705);
    (B -=> Y) = (0.2332, 0.1655);
    (C -=> Y) = (0.2171, 0.1558);
    (D -=> Y) = (0.1983, 0.1399);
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
    (A -=> Y) = (0.1813, 0.1254);
    (B -=> Y) = (0.1689, 0.1207);
    (C -=> Y) = (0.1539, 0.1115);
    (D -=> Y) = (0.1354, 0.0962);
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
    (A -=> Y) = (0.2440, 0.1707);
    (B -=> Y) = (0.2305, 0.1657);
    (C -=> Y) = (0.2147, 0.1559);
    (D -=> Y) = (0.1962, 0.1401);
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
    (A -=> Y) = (0.1793, 0.1256);
    (B -=> Y) = (0.1672, 0.1208);
    (C -=> Y) = (0.1524, 0.1116);
    (D -=> Y) = (0.1342, 0.0963);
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
    (A -=> Y) = (0.1849, 0.2053);
    (B -=> Y) = (0.1815, 0.1955);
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
    (A -=> Y) = (0.1217, 0.1394);
    (B -=> Y) = (0.1166, 0.1284);
  endspecify
endmodule

// rsm_nor2_hs2c_x1: nor2, skew hs S=2, x1
module rsm_nor2_hs2c_x1 (Y, A, B, CLKN, VDD, VSS);
  output Y;
  input A;
  input B;
  input CLKN;
  inout VDD, VSS;
  assign Y = ~(A|B);
  specify
    (A -=> Y) = (0.1893, 0.2094);
    (B -=> Y) = (0.1856, 0.1996);
  endspecify
endmodule

// rsm_nor2_hs2c_x2: nor2, skew hs S=2, x2
module rsm_nor2_hs2c_x2 (Y, A, B, CLKN, VDD, VSS);
  output Y;
  input A;
  input B;
  input CLKN;
  inout VDD, VSS;
  assign Y = ~(A|B);
  specify
    (A -=> Y) = (0.1275, 0.1451);
    (B -=> Y) = (0.1221, 0.1338);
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
    (A -=> Y) = (0.1849, 0.2053);
    (B -=> Y) = (0.1815, 0.1955);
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
    (A -=> Y) = (0.1217, 0.1394);
    (B -=> Y) = (0.1166, 0.1284);
  endspecify
endmodule

// rsm_nor2_hs3c_x1: nor2, skew hs S=3, x1
module rsm_nor2_hs3c_x1 (Y, A, B, CLKN, VDD, VSS);
  output Y;
  input A;
  input B;
  input CLKN;
  inout VDD, VSS;
  assign Y = ~(A|B);
  specify
    (A -=> Y) = (0.1893, 0.2094);
    (B -=> Y) = (0.1856, 0.1996);
  endspecify
endmodule

// rsm_nor2_hs3c_x2: nor2, skew hs S=3, x2
module rsm_nor2_hs3c_x2 (Y, A, B, CLKN, VDD, VSS);
  output Y;
  input A;
  input B;
  input CLKN;
  inout VDD, VSS;
  assign Y = ~(A|B);
  specify
    (A -=> Y) = (0.1275, 0.1451);
    (B -=> Y) = (0.1221, 0.1338);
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
    (A -=> Y) = (0.3182, 0.1597);
    (B -=> Y) = (0.3147, 0.1564);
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
    (A -=> Y) = (0.1931, 0.1063);
    (B -=> Y) = (0.1890, 0.1031);
  endspecify
endmodule

// rsm_nor2_ls2c_x1: nor2, skew ls S=2, x1
module rsm_nor2_ls2c_x1 (Y, A, B, CLK, VDD, VSS);
  output Y;
  input A;
  input B;
  input CLK;
  inout VDD, VSS;
  assign Y = ~(A|B);
  specify
    (A -=> Y) = (0.3281, 0.1639);
    (B -=> Y) = (0.3241, 0.1604);
  endspecify
endmodule

// rsm_nor2_ls2c_x2: nor2, skew ls S=2, x2
module rsm_nor2_ls2c_x2 (Y, A, B, CLK, VDD, VSS);
  output Y;
  input A;
  input B;
  input CLK;
  inout VDD, VSS;
  assign Y = ~(A|B);
  specify
    (A -=> Y) = (0.2073, 0.1158);
    (B -=> Y) = (0.2016, 0.1120);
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
    (A -=> Y) = (0.4465, 0.1567);
    (B -=> Y) = (0.4428, 0.1546);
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
    (A -=> Y) = (0.2623, 0.1036);
    (B -=> Y) = (0.2583, 0.1016);
  endspecify
endmodule

// rsm_nor2_ls3c_x1: nor2, skew ls S=3, x1
module rsm_nor2_ls3c_x1 (Y, A, B, CLK, VDD, VSS);
  output Y;
  input A;
  input B;
  input CLK;
  inout VDD, VSS;
  assign Y = ~(A|B);
  specify
    (A -=> Y) = (0.4607, 0.1609);
    (B -=> Y) = (0.4565, 0.1586);
  endspecify
endmodule

// rsm_nor2_ls3c_x2: nor2, skew ls S=3, x2
module rsm_nor2_ls3c_x2 (Y, A, B, CLK, VDD, VSS);
  output Y;
  input A;
  input B;
  input CLK;
  inout VDD, VSS;
  assign Y = ~(A|B);
  specify
    (A -=> Y) = (0.2824, 0.1129);
    (B -=> Y) = (0.2758, 0.1104);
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
    (A -=> Y) = (0.1866, 0.1684);
    (B -=> Y) = (0.1829, 0.1612);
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
    (A -=> Y) = (0.1232, 0.1180);
    (B -=> Y) = (0.1180, 0.1100);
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
    (A -=> Y) = (0.2109, 0.1429);
    (B -=> Y) = (0.2061, 0.1368);
    (C -=> Y) = (0.1904, 0.1283);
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
    (A -=> Y) = (0.1401, 0.1262);
    (B -=> Y) = (0.1366, 0.1189);
    (C -=> Y) = (0.1222, 0.1081);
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
    (A -=> Y) = (0.2109, 0.1429);
    (B -=> Y) = (0.2061, 0.1368);
    (C -=> Y) = (0.1904, 0.1283);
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
    (A -=> Y) = (0.1401, 0.1262);
    (B -=> Y) = (0.1366, 0.1189);
    (C -=> Y) = (0.1222, 0.1081);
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
    (A -=> Y) = (0.3396, 0.1704);
    (B -=> Y) = (0.3368, 0.1661);
    (C -=> Y) = (0.3236, 0.1604);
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
    (A -=> Y) = (0.2148, 0.1205);
    (B -=> Y) = (0.2100, 0.1164);
    (C -=> Y) = (0.1940, 0.1102);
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
    (A -=> Y) = (0.4732, 0.1642);
    (B -=> Y) = (0.4701, 0.1614);
    (C -=> Y) = (0.4573, 0.1578);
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
    (A -=> Y) = (0.2843, 0.1101);
    (B -=> Y) = (0.2812, 0.1080);
    (C -=> Y) = (0.2675, 0.1045);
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
    (A -=> Y) = (0.2109, 0.1429);
    (B -=> Y) = (0.2061, 0.1368);
    (C -=> Y) = (0.1904, 0.1283);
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
    (A -=> Y) = (0.1401, 0.1262);
    (B -=> Y) = (0.1366, 0.1189);
    (C -=> Y) = (0.1222, 0.1081);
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
    (A -=> Y) = (0.4556, 0.1594);
    (B -=> Y) = (0.4535, 0.1583);
    (C -=> Y) = (0.4435, 0.1557);
    (D -=> Y) = (0.4255, 0.1512);
    (E -=> Y) = (0.3988, 0.1448);
    (F -=> Y) = (0.3590, 0.1366);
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
    (A -=> Y) = (0.3338, 0.1234);
    (B -=> Y) = (0.3309, 0.1234);
    (C -=> Y) = (0.3195, 0.1219);
    (D -=> Y) = (0.2985, 0.1183);
    (E -=> Y) = (0.2678, 0.1122);
    (F -=> Y) = (0.2211, 0.1031);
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
    (A -=> Y) = (0.6105, 0.1472);
    (B -=> Y) = (0.6084, 0.1467);
    (C -=> Y) = (0.5984, 0.1452);
    (D -=> Y) = (0.5807, 0.1425);
    (E -=> Y) = (0.5544, 0.1384);
    (F -=> Y) = (0.5149, 0.1331);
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
    (A -=> Y) = (0.3874, 0.1414);
    (B -=> Y) = (0.3853, 0.1408);
    (C -=> Y) = (0.3754, 0.1387);
    (D -=> Y) = (0.3571, 0.1346);
    (E -=> Y) = (0.3304, 0.1284);
    (F -=> Y) = (0.2896, 0.1201);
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
    (A1 -=> Y) = (0.1926, 0.2801);
    (A2 -=> Y) = (0.1889, 0.2656);
    (B1 -=> Y) = (0.1785, 0.2495);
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
    (A1 -=> Y) = (0.1308, 0.1892);
    (A2 -=> Y) = (0.1255, 0.1727);
    (B1 -=> Y) = (0.1185, 0.1564);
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
    (A1 -=> Y) = (0.1900, 0.3513);
    (A2 -=> Y) = (0.1864, 0.3319);
    (B1 -=> Y) = (0.1773, 0.3130);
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
    (A1 -=> Y) = (0.1283, 0.2322);
    (A2 -=> Y) = (0.1232, 0.2102);
    (B1 -=> Y) = (0.1176, 0.1910);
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
    (A1 -=> Y) = (0.3505, 0.1506);
    (A2 -=> Y) = (0.3463, 0.1476);
    (B1 -=> Y) = (0.3076, 0.1386);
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
    (A1 -=> Y) = (0.2271, 0.1071);
    (A2 -=> Y) = (0.2209, 0.1038);
    (B1 -=> Y) = (0.1889, 0.0943);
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
    (A1 -=> Y) = (0.4955, 0.1480);
    (A2 -=> Y) = (0.4911, 0.1460);
    (B1 -=> Y) = (0.3102, 0.1381);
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
    (A1 -=> Y) = (0.3133, 0.1047);
    (A2 -=> Y) = (0.3061, 0.1025);
    (B1 -=> Y) = (0.1900, 0.0938);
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
    (A1 -=> Y) = (0.2034, 0.1591);
    (A2 -=> Y) = (0.1994, 0.1526);
    (B1 -=> Y) = (0.1826, 0.1421);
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
    (A1 -=> Y) = (0.1411, 0.1157);
    (A2 -=> Y) = (0.1355, 0.1086);
    (B1 -=> Y) = (0.1220, 0.0978);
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
    (A1 -=> Y) = (0.1985, 0.2896);
    (A2 -=> Y) = (0.1949, 0.2753);
    (B1 -=> Y) = (0.1911, 0.2769);
    (B2 -=> Y) = (0.1871, 0.2622);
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
    (A1 -=> Y) = (0.1385, 0.2015);
    (A2 -=> Y) = (0.1334, 0.1853);
    (B1 -=> Y) = (0.1301, 0.1871);
    (B2 -=> Y) = (0.1254, 0.1717);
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
    (A1 -=> Y) = (0.1952, 0.3623);
    (A2 -=> Y) = (0.1915, 0.3431);
    (B1 -=> Y) = (0.1895, 0.3488);
    (B2 -=> Y) = (0.1856, 0.3292);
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
    (A1 -=> Y) = (0.1352, 0.2467);
    (A2 -=> Y) = (0.1302, 0.2249);
    (B1 -=> Y) = (0.1286, 0.2309);
    (B2 -=> Y) = (0.1240, 0.2101);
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
    (A1 -=> Y) = (0.3666, 0.1566);
    (A2 -=> Y) = (0.3624, 0.1536);
    (B1 -=> Y) = (0.3356, 0.1465);
    (B2 -=> Y) = (0.3308, 0.1433);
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
    (A1 -=> Y) = (0.2468, 0.1143);
    (A2 -=> Y) = (0.2409, 0.1111);
    (B1 -=> Y) = (0.2136, 0.1035);
    (B2 -=> Y) = (0.2080, 0.1005);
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
    (A1 -=> Y) = (0.5169, 0.1534);
    (A2 -=> Y) = (0.5125, 0.1514);
    (B1 -=> Y) = (0.4699, 0.1434);
    (B2 -=> Y) = (0.4648, 0.1412);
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
    (A1 -=> Y) = (0.3404, 0.1113);
    (A2 -=> Y) = (0.3333, 0.1090);
    (B1 -=> Y) = (0.2898, 0.1004);
    (B2 -=> Y) = (0.2834, 0.0985);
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
    (A1 -=> Y) = (0.2123, 0.1660);
    (A2 -=> Y) = (0.2084, 0.1595);
    (B1 -=> Y) = (0.1973, 0.1557);
    (B2 -=> Y) = (0.1930, 0.1491);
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
    (A1 -=> Y) = (0.1524, 0.1242);
    (A2 -=> Y) = (0.1470, 0.1172);
    (B1 -=> Y) = (0.1363, 0.1130);
    (B2 -=> Y) = (0.1312, 0.1064);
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
    (G1N -=> G) = (0.1863, 0.2617);
    (P1N -=> G) = (0.1883, 0.2732);
    (G0N -=> G) = (0.1848, 0.2590);
    (P1N -=> P) = (0.1851, 0.2055);
    (P0N -=> P) = (0.1815, 0.1956);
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
    (G1N -=> G) = (0.1272, 0.1706);
    (P1N -=> G) = (0.1280, 0.1835);
    (G0N -=> G) = (0.1226, 0.1668);
    (P1N -=> P) = (0.1226, 0.1405);
    (P0N -=> P) = (0.1173, 0.1293);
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
    (G1N -=> G) = (0.1834, 0.3263);
    (P1N -=> G) = (0.1869, 0.3437);
    (G0N -=> G) = (0.1833, 0.3248);
    (P1N -=> P) = (0.1851, 0.2055);
    (P0N -=> P) = (0.1815, 0.1956);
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
    (G1N -=> G) = (0.1245, 0.2064);
    (P1N -=> G) = (0.1265, 0.2261);
    (G0N -=> G) = (0.1212, 0.2036);
    (P1N -=> P) = (0.1226, 0.1405);
    (P0N -=> P) = (0.1173, 0.1293);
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
    (G1 -=> GN) = (0.2682, 0.1665);
    (P1 -=> GN) = (0.3420, 0.1460);
    (G0 -=> GN) = (0.3255, 0.1429);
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
    (G1 -=> GN) = (0.1738, 0.1175);
    (P1 -=> GN) = (0.2211, 0.1038);
    (G0 -=> GN) = (0.2019, 0.0995);
    (P1 -=> PN) = (0.2061, 0.0983);
    (P0 -=> PN) = (0.1885, 0.0943);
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
    (G1 -=> GN) = (0.3688, 0.1618);
    (P1 -=> GN) = (0.4819, 0.1438);
    (G0 -=> GN) = (0.4570, 0.1408);
    (P1 -=> PN) = (0.3267, 0.1418);
    (P0 -=> PN) = (0.3112, 0.1388);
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
    (G1 -=> GN) = (0.2291, 0.1129);
    (P1 -=> GN) = (0.3034, 0.1017);
    (G0 -=> GN) = (0.2745, 0.0976);
    (P1 -=> PN) = (0.2085, 0.0983);
    (P0 -=> PN) = (0.1907, 0.0943);
  endspecify
endmodule
