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
