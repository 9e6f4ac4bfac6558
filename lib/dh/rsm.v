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
    (A -=> Y) = (0.4542, 0.1594);
    (B -=> Y) = (0.4522, 0.1583);
    (C -=> Y) = (0.4425, 0.1557);
    (D -=> Y) = (0.4248, 0.1512);
    (E -=> Y) = (0.3984, 0.1448);
    (F -=> Y) = (0.3588, 0.1366);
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
    (A -=> Y) = (0.3319, 0.1234);
    (B -=> Y) = (0.3294, 0.1234);
    (C -=> Y) = (0.3183, 0.1219);
    (D -=> Y) = (0.2975, 0.1183);
    (E -=> Y) = (0.2674, 0.1122);
    (F -=> Y) = (0.2210, 0.1031);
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
    (A -=> Y) = (0.6090, 0.1472);
    (B -=> Y) = (0.6070, 0.1467);
    (C -=> Y) = (0.5974, 0.1452);
    (D -=> Y) = (0.5798, 0.1425);
    (E -=> Y) = (0.5537, 0.1384);
    (F -=> Y) = (0.5148, 0.1331);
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
    (A -=> Y) = (0.3859, 0.1414);
    (B -=> Y) = (0.3841, 0.1409);
    (C -=> Y) = (0.3743, 0.1387);
    (D -=> Y) = (0.3564, 0.1346);
    (E -=> Y) = (0.3299, 0.1284);
    (F -=> Y) = (0.2893, 0.1200);
  endspecify
endmodule
