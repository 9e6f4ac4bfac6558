// reskew-mill functional models; specify delays (ns) from the typ Liberty
// at input slew 0.0966 ns, load 0.0234 pF.  Written by reskew; do not edit.
`timescale 1ns/1ps
// rsm_pg4_hs2_x1: pg4, skew hs S=2, x1
module rsm_pg4_hs2_x1 (G, P, G3N, P3N, G2N, P2N, G1N, P1N, G0N, P0N, VDD, VSS);
  output G;
  output P;
  input G3N;
  input P3N;
  input G2N;
  input P2N;
  input G1N;
  input P1N;
  input G0N;
  input P0N;
  inout VDD, VSS;
  assign G = ~(G3N&(P3N|(G2N&(P2N|(G1N&(P1N|G0N))))));
  assign P = ~(P3N|P2N|P1N|P0N);
  specify
    (G3N -=> G) = (0.2412, 0.3331);
    (P3N -=> G) = (0.1656, 0.2688);
    (G2N -=> G) = (0.2377, 0.3285);
    (P2N -=> G) = (0.2041, 0.3282);
    (G1N -=> G) = (0.2252, 0.3165);
    (P1N -=> G) = (0.2410, 0.3387);
    (G0N -=> G) = (0.2171, 0.3041);
    (P3N -=> P) = (0.2346, 0.1593);
    (P2N -=> P) = (0.2317, 0.1539);
    (P1N -=> P) = (0.2205, 0.1457);
    (P0N -=> P) = (0.1979, 0.1347);
  endspecify
endmodule

// rsm_pg4_hs2_x2: pg4, skew hs S=2, x2
module rsm_pg4_hs2_x2 (G, P, G3N, P3N, G2N, P2N, G1N, P1N, G0N, P0N, VDD, VSS);
  output G;
  output P;
  input G3N;
  input P3N;
  input G2N;
  input P2N;
  input G1N;
  input P1N;
  input G0N;
  input P0N;
  inout VDD, VSS;
  assign G = ~(G3N&(P3N|(G2N&(P2N|(G1N&(P1N|G0N))))));
  assign P = ~(P3N|P2N|P1N|P0N);
  specify
    (G3N -=> G) = (0.1866, 0.2522);
    (P3N -=> G) = (0.1331, 0.2182);
    (G2N -=> G) = (0.1813, 0.2470);
    (P2N -=> G) = (0.1601, 0.2593);
    (G1N -=> G) = (0.1688, 0.2358);
    (P1N -=> G) = (0.1803, 0.2536);
    (G0N -=> G) = (0.1577, 0.2207);
    (P3N -=> P) = (0.1674, 0.1224);
    (P2N -=> P) = (0.1642, 0.1181);
    (P1N -=> P) = (0.1529, 0.1106);
    (P0N -=> P) = (0.1296, 0.0995);
  endspecify
endmodule

// rsm_pg4_hs3_x1: pg4, skew hs S=3, x1
module rsm_pg4_hs3_x1 (G, P, G3N, P3N, G2N, P2N, G1N, P1N, G0N, P0N, VDD, VSS);
  output G;
  output P;
  input G3N;
  input P3N;
  input G2N;
  input P2N;
  input G1N;
  input P1N;
  input G0N;
  input P0N;
  inout VDD, VSS;
  assign G = ~(G3N&(P3N|(G2N&(P2N|(G1N&(P1N|G0N))))));
  assign P = ~(P3N|P2N|P1N|P0N);
  specify
    (G3N -=> G) = (0.2319, 0.4120);
    (P3N -=> G) = (0.1647, 0.2994);
    (G2N -=> G) = (0.2297, 0.4072);
    (P2N -=> G) = (0.2030, 0.3820);
    (G1N -=> G) = (0.2190, 0.3945);
    (P1N -=> G) = (0.2377, 0.4309);
    (G0N -=> G) = (0.2140, 0.3850);
    (P3N -=> P) = (0.2346, 0.1593);
    (P2N -=> P) = (0.2317, 0.1539);
    (P1N -=> P) = (0.2205, 0.1457);
    (P0N -=> P) = (0.1979, 0.1347);
  endspecify
endmodule

// rsm_pg4_hs3_x2: pg4, skew hs S=3, x2
module rsm_pg4_hs3_x2 (G, P, G3N, P3N, G2N, P2N, G1N, P1N, G0N, P0N, VDD, VSS);
  output G;
  output P;
  input G3N;
  input P3N;
  input G2N;
  input P2N;
  input G1N;
  input P1N;
  input G0N;
  input P0N;
  inout VDD, VSS;
  assign G = ~(G3N&(P3N|(G2N&(P2N|(G1N&(P1N|G0N))))));
  assign P = ~(P3N|P2N|P1N|P0N);
  specify
    (G3N -=> G) = (0.1774, 0.3053);
    (P3N -=> G) = (0.1323, 0.2418);
    (G2N -=> G) = (0.1735, 0.3002);
    (P2N -=> G) = (0.1591, 0.2999);
    (G1N -=> G) = (0.1630, 0.2886);
    (P1N -=> G) = (0.1773, 0.3194);
    (G0N -=> G) = (0.1550, 0.2756);
    (P3N -=> P) = (0.1674, 0.1224);
    (P2N -=> P) = (0.1643, 0.1181);
    (P1N -=> P) = (0.1529, 0.1106);
    (P0N -=> P) = (0.1296, 0.0995);
  endspecify
endmodule

// rsm_pg4_ls2_x1: pg4, skew ls S=2, x1
module rsm_pg4_ls2_x1 (GN, PN, G3, P3, G2, P2, G1, P1, G0, P0, VDD, VSS);
  output GN;
  output PN;
  input G3;
  input P3;
  input G2;
  input P2;
  input G1;
  input P1;
  input G0;
  input P0;
  inout VDD, VSS;
  assign GN = ~(G3|(P3&G2)|(P3&P2&G1)|(P3&P2&P1&G0));
  assign PN = ~(P3&P2&P1&P0);
  specify
    (G3 -=> GN) = (0.2449, 0.1642);
    (P3 -=> GN) = (0.3837, 0.1832);
    (G2 -=> GN) = (0.3302, 0.1887);
    (P2 -=> GN) = (0.4650, 0.1791);
    (G1 -=> GN) = (0.3781, 0.1826);
    (P1 -=> GN) = (0.4349, 0.1721);
    (G0 -=> GN) = (0.3938, 0.1573);
    (P3 -=> PN) = (0.2427, 0.1668);
    (P2 -=> PN) = (0.2302, 0.1627);
    (P1 -=> PN) = (0.2160, 0.1549);
    (P0 -=> PN) = (0.1991, 0.1413);
  endspecify
endmodule

// rsm_pg4_ls2_x2: pg4, skew ls S=2, x2
module rsm_pg4_ls2_x2 (GN, PN, G3, P3, G2, P2, G1, P1, G0, P0, VDD, VSS);
  output GN;
  output PN;
  input G3;
  input P3;
  input G2;
  input P2;
  input G1;
  input P1;
  input G0;
  input P0;
  inout VDD, VSS;
  assign GN = ~(G3|(P3&G2)|(P3&P2&G1)|(P3&P2&P1&G0));
  assign PN = ~(P3&P2&P1&P0);
  specify
    (G3 -=> GN) = (0.1871, 0.1330);
    (P3 -=> GN) = (0.2965, 0.1443);
    (G2 -=> GN) = (0.2447, 0.1488);
    (P2 -=> GN) = (0.3504, 0.1402);
    (G1 -=> GN) = (0.2749, 0.1420);
    (P1 -=> GN) = (0.3126, 0.1315);
    (G0 -=> GN) = (0.2748, 0.1181);
    (P3 -=> PN) = (0.1789, 0.1231);
    (P2 -=> PN) = (0.1670, 0.1189);
    (P1 -=> PN) = (0.1526, 0.1105);
    (P0 -=> PN) = (0.1354, 0.0968);
  endspecify
endmodule

// rsm_pg4_ls3_x1: pg4, skew ls S=3, x1
module rsm_pg4_ls3_x1 (GN, PN, G3, P3, G2, P2, G1, P1, G0, P0, VDD, VSS);
  output GN;
  output PN;
  input G3;
  input P3;
  input G2;
  input P2;
  input G1;
  input P1;
  input G0;
  input P0;
  inout VDD, VSS;
  assign GN = ~(G3|(P3&G2)|(P3&P2&G1)|(P3&P2&P1&G0));
  assign PN = ~(P3&P2&P1&P0);
  specify
    (G3 -=> GN) = (0.2982, 0.1549);
    (P3 -=> GN) = (0.4350, 0.1816);
    (G2 -=> GN) = (0.4279, 0.1782);
    (P2 -=> GN) = (0.5652, 0.1774);
    (G1 -=> GN) = (0.5208, 0.1739);
    (P1 -=> GN) = (0.6207, 0.1685);
    (G0 -=> GN) = (0.5589, 0.1537);
    (P3 -=> PN) = (0.2427, 0.1668);
    (P2 -=> PN) = (0.2303, 0.1627);
    (P1 -=> PN) = (0.2161, 0.1549);
    (P0 -=> PN) = (0.1990, 0.1413);
  endspecify
endmodule

// rsm_pg4_ls3_x2: pg4, skew ls S=3, x2
module rsm_pg4_ls3_x2 (GN, PN, G3, P3, G2, P2, G1, P1, G0, P0, VDD, VSS);
  output GN;
  output PN;
  input G3;
  input P3;
  input G2;
  input P2;
  input G1;
  input P1;
  input G0;
  input P0;
  inout VDD, VSS;
  assign GN = ~(G3|(P3&G2)|(P3&P2&G1)|(P3&P2&P1&G0));
  assign PN = ~(P3&P2&P1&P0);
  specify
    (G3 -=> GN) = (0.2212, 0.1237);
    (P3 -=> GN) = (0.3338, 0.1427);
    (G2 -=> GN) = (0.3082, 0.1386);
    (P2 -=> GN) = (0.4226, 0.1387);
    (G1 -=> GN) = (0.3691, 0.1337);
    (P1 -=> GN) = (0.4402, 0.1280);
    (G0 -=> GN) = (0.3838, 0.1148);
    (P3 -=> PN) = (0.1789, 0.1231);
    (P2 -=> PN) = (0.1671, 0.1189);
    (P1 -=> PN) = (0.1526, 0.1105);
    (P0 -=> PN) = (0.1354, 0.0968);
  endspecify
endmodule
