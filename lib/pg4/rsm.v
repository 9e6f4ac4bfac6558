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
    (G3N -=> G) = (0.2391, 0.3301);
    (P3N -=> G) = (0.1727, 0.3058);
    (G2N -=> G) = (0.2359, 0.3261);
    (P2N -=> G) = (0.2093, 0.3595);
    (G1N -=> G) = (0.2236, 0.3147);
    (P1N -=> G) = (0.2428, 0.3369);
    (G0N -=> G) = (0.2155, 0.3023);
    (P3N -=> P) = (0.2398, 0.2015);
    (P2N -=> P) = (0.2340, 0.1922);
    (P1N -=> P) = (0.2186, 0.1794);
    (P0N -=> P) = (0.1919, 0.1632);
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
    (G3N -=> G) = (0.2283, 0.4392);
    (P3N -=> G) = (0.1725, 0.3435);
    (G2N -=> G) = (0.2265, 0.4351);
    (P2N -=> G) = (0.2083, 0.4209);
    (G1N -=> G) = (0.2164, 0.4231);
    (P1N -=> G) = (0.2398, 0.4655);
    (G0N -=> G) = (0.2118, 0.4137);
    (P3N -=> P) = (0.2398, 0.2015);
    (P2N -=> P) = (0.2340, 0.1922);
    (P1N -=> P) = (0.2186, 0.1795);
    (P0N -=> P) = (0.1919, 0.1632);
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
    (G3 -=> GN) = (0.2684, 0.2014);
    (P3 -=> GN) = (0.4603, 0.1816);
    (G2 -=> GN) = (0.3405, 0.1981);
    (P2 -=> GN) = (0.4627, 0.1783);
    (G1 -=> GN) = (0.3830, 0.1818);
    (P1 -=> GN) = (0.4326, 0.1713);
    (G0 -=> GN) = (0.3913, 0.1565);
    (P3 -=> PN) = (0.3116, 0.1645);
    (P2 -=> PN) = (0.2933, 0.1603);
    (P1 -=> PN) = (0.2727, 0.1522);
    (P0 -=> PN) = (0.2488, 0.1383);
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
    (G3 -=> GN) = (0.3217, 0.1871);
    (P3 -=> GN) = (0.4946, 0.1790);
    (G2 -=> GN) = (0.4519, 0.1854);
    (P2 -=> GN) = (0.6341, 0.1752);
    (G1 -=> GN) = (0.5243, 0.1727);
    (P1 -=> GN) = (0.6159, 0.1673);
    (G0 -=> GN) = (0.5540, 0.1524);
    (P3 -=> PN) = (0.3069, 0.1644);
    (P2 -=> PN) = (0.2889, 0.1602);
    (P1 -=> PN) = (0.2688, 0.1521);
    (P0 -=> PN) = (0.2452, 0.1381);
  endspecify
endmodule
