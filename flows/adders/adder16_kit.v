// The reference: the same function as adder16_ms, written as an addition and left to Yosys
// (flows/adders/kit_synth.tcl) to map onto the kit's sg13g2_stdcell.  No clock.
module adder16_kit (a, b, s, cout);
  input [15:0] a;
  input [15:0] b;
  output [15:0] s;
  output cout;
  assign {cout, s} = a + b;
endmodule
