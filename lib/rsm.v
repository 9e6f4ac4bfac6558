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
    (A2 -=> Y) = (0.1905, 0.2785);
    (B1 -=> Y) = (0.1452, 0.1947);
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
    (A2 -=> Y) = (0.1277, 0.1845);
    (B1 -=> Y) = (0.0983, 0.1281);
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
    (A1 -=> Y) = (0.1921, 0.3562);
    (A2 -=> Y) = (0.1894, 0.3517);
    (B1 -=> Y) = (0.1449, 0.1943);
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
    (A2 -=> Y) = (0.1267, 0.2286);
    (B1 -=> Y) = (0.0980, 0.1277);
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
    (A1 -=> Y) = (0.3472, 0.1490);
    (A2 -=> Y) = (0.3309, 0.1459);
    (B1 -=> Y) = (0.2446, 0.1566);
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
    (A2 -=> Y) = (0.2061, 0.1014);
    (B1 -=> Y) = (0.1528, 0.1067);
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
    (A1 -=> Y) = (0.4884, 0.1459);
    (A2 -=> Y) = (0.4640, 0.1429);
    (B1 -=> Y) = (0.3398, 0.1550);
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
    (A2 -=> Y) = (0.2797, 0.0986);
    (B1 -=> Y) = (0.2046, 0.1054);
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
    (A1 -=> Y) = (0.2033, 0.1585);
    (A2 -=> Y) = (0.1952, 0.1553);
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
    (A1 -=> Y) = (0.1410, 0.1146);
    (A2 -=> Y) = (0.1319, 0.1103);
    (B1 -=> Y) = (0.1003, 0.1107);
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
    (A2 -=> Y) = (0.1667, 0.2997);
    (B1 -=> Y) = (0.1520, 0.2671);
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
    (A1 -=> Y) = (0.1231, 0.2151);
    (A2 -=> Y) = (0.1198, 0.2090);
    (B1 -=> Y) = (0.1069, 0.1766);
    (B2 -=> Y) = (0.1041, 0.1709);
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
    (A1 -=> Y) = (0.1676, 0.3833);
    (A2 -=> Y) = (0.1654, 0.3788);
    (B1 -=> Y) = (0.1502, 0.3344);
    (B2 -=> Y) = (0.1481, 0.3292);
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
    (A1 -=> Y) = (0.1211, 0.2666);
    (A2 -=> Y) = (0.1186, 0.2599);
    (B1 -=> Y) = (0.1051, 0.2152);
    (B2 -=> Y) = (0.1031, 0.2092);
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
    (B1 -=> Y) = (0.2671, 0.1473);
    (B2 -=> Y) = (0.2550, 0.1440);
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
    (B2 -=> Y) = (0.1655, 0.1008);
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
    (A1 -=> Y) = (0.2662, 0.1087);
    (A2 -=> Y) = (0.2449, 0.1047);
    (B1 -=> Y) = (0.2407, 0.1027);
    (B2 -=> Y) = (0.2218, 0.0990);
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
    (A2 -=> Y) = (0.1717, 0.1664);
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
  assign Y = ~(A&B);
  specify
    (A -=> Y) = (0.1854, 0.2592);
    (B -=> Y) = (0.1818, 0.2548);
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
    (A -=> Y) = (0.1270, 0.1688);
    (B -=> Y) = (0.1229, 0.1628);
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
    (A -=> Y) = (0.1790, 0.3162);
    (B -=> Y) = (0.1768, 0.3121);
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
    (A -=> Y) = (0.1175, 0.2083);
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
  assign Y = ~(A&B);
  specify
    (A -=> Y) = (0.1834, 0.3248);
    (B -=> Y) = (0.1810, 0.3201);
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
    (A -=> Y) = (0.1251, 0.2058);
    (B -=> Y) = (0.1220, 0.1993);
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
    (A -=> Y) = (0.3224, 0.1419);
    (B -=> Y) = (0.3080, 0.1389);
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
    (B -=> Y) = (0.1877, 0.0940);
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
    (A -=> Y) = (0.3309, 0.1455);
    (B -=> Y) = (0.3158, 0.1424);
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
    (A -=> Y) = (0.2160, 0.1025);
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
    (A -=> Y) = (0.3266, 0.1418);
    (B -=> Y) = (0.3114, 0.1389);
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
    (A -=> Y) = (0.2071, 0.0978);
    (B -=> Y) = (0.1899, 0.0939);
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
    (A -=> Y) = (0.3353, 0.1454);
    (B -=> Y) = (0.3199, 0.1424);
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
    (B -=> Y) = (0.2006, 0.0983);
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
    (B -=> Y) = (0.1821, 0.1420);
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
    (A -=> Y) = (0.1286, 0.1008);
    (B -=> Y) = (0.1203, 0.0967);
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
    (B -=> Y) = (0.1874, 0.2491);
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
    (A -=> Y) = (0.1330, 0.1667);
    (B -=> Y) = (0.1278, 0.1617);
    (C -=> Y) = (0.1213, 0.1507);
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
    (B -=> Y) = (0.1830, 0.3555);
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
    (A -=> Y) = (0.1252, 0.2087);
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
    (A -=> Y) = (0.2150, 0.1593);
    (B -=> Y) = (0.2033, 0.1543);
    (C -=> Y) = (0.1900, 0.1435);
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
    (B -=> Y) = (0.1688, 0.1031);
    (C -=> Y) = (0.1517, 0.0941);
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
    (A -=> Y) = (0.2150, 0.1593);
    (B -=> Y) = (0.2033, 0.1543);
    (C -=> Y) = (0.1900, 0.1435);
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
    (B -=> Y) = (0.1688, 0.1031);
    (C -=> Y) = (0.1517, 0.0941);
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
    (A -=> Y) = (0.2126, 0.1594);
    (B -=> Y) = (0.2010, 0.1544);
    (C -=> Y) = (0.1880, 0.1436);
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
    (A -=> Y) = (0.1495, 0.1085);
    (B -=> Y) = (0.1392, 0.1047);
    (C -=> Y) = (0.1265, 0.0957);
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
    (D -=> Y) = (0.1876, 0.2352);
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
    (C -=> Y) = (0.1359, 0.1649);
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
    (A -=> Y) = (0.1385, 0.2433);
    (B -=> Y) = (0.1350, 0.2377);
    (C -=> Y) = (0.1305, 0.2273);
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
    (A -=> Y) = (0.2470, 0.1706);
    (B -=> Y) = (0.2332, 0.1655);
    (C -=> Y) = (0.2171, 0.1558);
    (D -=> Y) = (0.1983, 0.1400);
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
    (A -=> Y) = (0.2470, 0.1706);
    (B -=> Y) = (0.2332, 0.1655);
    (C -=> Y) = (0.2171, 0.1558);
    (D -=> Y) = (0.1983, 0.1400);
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
    (D -=> Y) = (0.1961, 0.1401);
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
    (B -=> Y) = (0.1671, 0.1208);
    (C -=> Y) = (0.1524, 0.1117);
    (D -=> Y) = (0.1341, 0.0963);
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
    (A -=> Y) = (0.1851, 0.2053);
    (B -=> Y) = (0.1815, 0.1957);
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
    (B -=> Y) = (0.1167, 0.1285);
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
    (A -=> Y) = (0.1894, 0.2094);
    (B -=> Y) = (0.1857, 0.1997);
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
    (A -=> Y) = (0.1276, 0.1451);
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
    (A -=> Y) = (0.1851, 0.2053);
    (B -=> Y) = (0.1815, 0.1957);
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
    (B -=> Y) = (0.1167, 0.1285);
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
    (A -=> Y) = (0.1894, 0.2094);
    (B -=> Y) = (0.1857, 0.1997);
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
    (A -=> Y) = (0.1276, 0.1451);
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
    (A -=> Y) = (0.3185, 0.1597);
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
    (A -=> Y) = (0.1931, 0.1063);
    (B -=> Y) = (0.1891, 0.1031);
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
    (A -=> Y) = (0.3282, 0.1639);
    (B -=> Y) = (0.3241, 0.1606);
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
    (A -=> Y) = (0.2075, 0.1158);
    (B -=> Y) = (0.2017, 0.1120);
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
    (A -=> Y) = (0.4470, 0.1567);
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
    (A -=> Y) = (0.2625, 0.1036);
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
  assign Y = ~(A|B);
  specify
    (A -=> Y) = (0.4611, 0.1609);
    (B -=> Y) = (0.4568, 0.1588);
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
    (A -=> Y) = (0.2826, 0.1129);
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
    (A -=> Y) = (0.1868, 0.1684);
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
    (B -=> Y) = (0.2062, 0.1368);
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
    (A -=> Y) = (0.1401, 0.1263);
    (B -=> Y) = (0.1366, 0.1189);
    (C -=> Y) = (0.1223, 0.1081);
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
    (B -=> Y) = (0.2062, 0.1368);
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
    (A -=> Y) = (0.1401, 0.1263);
    (B -=> Y) = (0.1366, 0.1189);
    (C -=> Y) = (0.1223, 0.1081);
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
    (A -=> Y) = (0.3398, 0.1704);
    (B -=> Y) = (0.3368, 0.1661);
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
    (A -=> Y) = (0.2148, 0.1206);
    (B -=> Y) = (0.2101, 0.1165);
    (C -=> Y) = (0.1941, 0.1102);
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
    (A -=> Y) = (0.4734, 0.1642);
    (B -=> Y) = (0.4704, 0.1614);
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
    (A -=> Y) = (0.2844, 0.1101);
    (B -=> Y) = (0.2814, 0.1079);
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
    (A -=> Y) = (0.2109, 0.1429);
    (B -=> Y) = (0.2062, 0.1368);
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
    (A -=> Y) = (0.1401, 0.1263);
    (B -=> Y) = (0.1366, 0.1189);
    (C -=> Y) = (0.1223, 0.1081);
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
    (A -=> Y) = (0.4557, 0.1594);
    (B -=> Y) = (0.4535, 0.1584);
    (C -=> Y) = (0.4436, 0.1557);
    (D -=> Y) = (0.4255, 0.1512);
    (E -=> Y) = (0.3989, 0.1448);
    (F -=> Y) = (0.3589, 0.1366);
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
    (A -=> Y) = (0.3337, 0.1234);
    (B -=> Y) = (0.3309, 0.1234);
    (C -=> Y) = (0.3194, 0.1219);
    (D -=> Y) = (0.2983, 0.1183);
    (E -=> Y) = (0.2678, 0.1122);
    (F -=> Y) = (0.2212, 0.1031);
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
    (A -=> Y) = (0.6106, 0.1472);
    (B -=> Y) = (0.6085, 0.1468);
    (C -=> Y) = (0.5985, 0.1453);
    (D -=> Y) = (0.5805, 0.1425);
    (E -=> Y) = (0.5543, 0.1384);
    (F -=> Y) = (0.5150, 0.1331);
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
    (A -=> Y) = (0.3875, 0.1414);
    (B -=> Y) = (0.3853, 0.1409);
    (C -=> Y) = (0.3753, 0.1387);
    (D -=> Y) = (0.3571, 0.1346);
    (E -=> Y) = (0.3303, 0.1284);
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
    (A1 -=> Y) = (0.1926, 0.2801);
    (A2 -=> Y) = (0.1889, 0.2656);
    (B1 -=> Y) = (0.1786, 0.2496);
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
    (A1 -=> Y) = (0.1307, 0.1892);
    (A2 -=> Y) = (0.1256, 0.1728);
    (B1 -=> Y) = (0.1186, 0.1565);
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
    (A1 -=> Y) = (0.1899, 0.3513);
    (A2 -=> Y) = (0.1863, 0.3320);
    (B1 -=> Y) = (0.1774, 0.3131);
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
    (A1 -=> Y) = (0.1282, 0.2322);
    (A2 -=> Y) = (0.1232, 0.2101);
    (B1 -=> Y) = (0.1177, 0.1910);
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
    (A1 -=> Y) = (0.2271, 0.1071);
    (A2 -=> Y) = (0.2209, 0.1038);
    (B1 -=> Y) = (0.1892, 0.0943);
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
    (A1 -=> Y) = (0.4954, 0.1480);
    (A2 -=> Y) = (0.4910, 0.1461);
    (B1 -=> Y) = (0.3108, 0.1381);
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
    (A1 -=> Y) = (0.3132, 0.1047);
    (A2 -=> Y) = (0.3061, 0.1025);
    (B1 -=> Y) = (0.1901, 0.0938);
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
    (A1 -=> Y) = (0.1410, 0.1158);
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
    (A2 -=> Y) = (0.1948, 0.2753);
    (B1 -=> Y) = (0.1912, 0.2770);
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
    (A1 -=> Y) = (0.1385, 0.2016);
    (A2 -=> Y) = (0.1335, 0.1853);
    (B1 -=> Y) = (0.1302, 0.1871);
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
    (A1 -=> Y) = (0.1951, 0.3623);
    (A2 -=> Y) = (0.1916, 0.3432);
    (B1 -=> Y) = (0.1896, 0.3488);
    (B2 -=> Y) = (0.1858, 0.3293);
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
    (B1 -=> Y) = (0.1287, 0.2309);
    (B2 -=> Y) = (0.1240, 0.2102);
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
    (A1 -=> Y) = (0.3665, 0.1566);
    (A2 -=> Y) = (0.3624, 0.1536);
    (B1 -=> Y) = (0.3357, 0.1466);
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
    (A1 -=> Y) = (0.2468, 0.1143);
    (A2 -=> Y) = (0.2409, 0.1111);
    (B1 -=> Y) = (0.2138, 0.1035);
    (B2 -=> Y) = (0.2082, 0.1005);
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
    (A1 -=> Y) = (0.5168, 0.1534);
    (A2 -=> Y) = (0.5125, 0.1514);
    (B1 -=> Y) = (0.4703, 0.1434);
    (B2 -=> Y) = (0.4653, 0.1412);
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
    (B1 -=> Y) = (0.2899, 0.1005);
    (B2 -=> Y) = (0.2835, 0.0985);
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
    (A2 -=> Y) = (0.2084, 0.1596);
    (B1 -=> Y) = (0.1975, 0.1557);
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
    (A1 -=> Y) = (0.1524, 0.1242);
    (A2 -=> Y) = (0.1470, 0.1172);
    (B1 -=> Y) = (0.1363, 0.1130);
    (B2 -=> Y) = (0.1313, 0.1064);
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
    (P1N -=> G) = (0.1883, 0.2732);
    (G0N -=> G) = (0.1849, 0.2591);
    (P1N -=> P) = (0.1851, 0.2055);
    (P0N -=> P) = (0.1816, 0.1958);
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
    (G1N -=> G) = (0.1272, 0.1707);
    (P1N -=> G) = (0.1279, 0.1835);
    (G0N -=> G) = (0.1226, 0.1669);
    (P1N -=> P) = (0.1226, 0.1405);
    (P0N -=> P) = (0.1174, 0.1293);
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
    (G1N -=> G) = (0.1834, 0.3264);
    (P1N -=> G) = (0.1868, 0.3437);
    (G0N -=> G) = (0.1835, 0.3250);
    (P1N -=> P) = (0.1851, 0.2055);
    (P0N -=> P) = (0.1815, 0.1958);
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
    (G1N -=> G) = (0.1244, 0.2064);
    (P1N -=> G) = (0.1264, 0.2261);
    (G0N -=> G) = (0.1212, 0.2037);
    (P1N -=> P) = (0.1226, 0.1405);
    (P0N -=> P) = (0.1174, 0.1293);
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
    (G1 -=> GN) = (0.2683, 0.1665);
    (P1 -=> GN) = (0.3420, 0.1461);
    (G0 -=> GN) = (0.3257, 0.1430);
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
    (P1 -=> GN) = (0.2210, 0.1038);
    (G0 -=> GN) = (0.2020, 0.0995);
    (P1 -=> PN) = (0.2061, 0.0983);
    (P0 -=> PN) = (0.1887, 0.0943);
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
    (G1 -=> GN) = (0.3690, 0.1618);
    (P1 -=> GN) = (0.4819, 0.1439);
    (G0 -=> GN) = (0.4574, 0.1408);
    (P1 -=> PN) = (0.3267, 0.1418);
    (P0 -=> PN) = (0.3117, 0.1389);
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
    (G0 -=> GN) = (0.2747, 0.0976);
    (P1 -=> PN) = (0.2085, 0.0983);
    (P0 -=> PN) = (0.1908, 0.0943);
  endspecify
endmodule
