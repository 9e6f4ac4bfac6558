// reskew-mill functional models; specify delays (ns) from the typ Liberty
// at input slew 0.0966 ns, load 0.0234 pF.  Written by reskew; do not edit.
`timescale 1ns/1ps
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
    (A -=> Y) = (0.3337, 0.1234);
    (B -=> Y) = (0.3309, 0.1234);
    (C -=> Y) = (0.3194, 0.1219);
    (D -=> Y) = (0.2983, 0.1183);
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
