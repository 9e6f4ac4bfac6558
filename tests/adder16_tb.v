// Clocked bench of a 16-bit adder (Icarus, -gspecify: the cells' specify delays).
//
// Macros (iverilog -D): DUT the module under test; VECTORS the vector file ("hhhh hhhh" per line, '#'
// starts a comment line); HALF the half period in ns; MS for an MS-CMOS adder with a clk port, whose
// nodes are listed in the include file ms_nodes.vh (N_MS, ms[k] = dut.<net>, MS_RESET, ms_name(k)).
//
// Each cycle of an MS adder:
//   precharge (clk low, every input 0): at its end every MS node must hold its reset value;
//   evaluate (clk high, operands applied): at its end {cout, s} must equal a + b, and no MS node may
//   have changed more than once during it (monotonic).
// Without MS the bench only applies each pair and checks the sum at the end of the half period.
// Every failure prints one line starting with "FAIL"; an MS bench prints the most changes any MS node
// made in one evaluate half; the last line is
//   "adder16_tb: <cycles> cycles, <errors> errors, <unparsed> unparsed lines"
`timescale 1ns/1ps
module adder16_tb;
  reg [15:0] a, b;
  reg clk;
  wire [15:0] s;
  wire cout;
  integer fd, r, k, errors, cycles, unparsed, most;
  reg [15:0] va, vb;
  reg [8*200-1:0] line;
`ifdef MS
  `DUT dut (.a(a), .b(b), .clk(clk), .s(s), .cout(cout));
  `include "ms_nodes.vh"
  reg [N_MS-1:0] prev;
  reg in_eval;
  integer count [0:N_MS-1];

  // every change of an MS node during the evaluate half is counted
  always @(ms) begin
    for (k = 0; k < N_MS; k = k + 1)
      if (ms[k] !== prev[k] && in_eval) count[k] = count[k] + 1;
    prev = ms;
  end
`else
  `DUT dut (.a(a), .b(b), .s(s), .cout(cout));
`endif

  task check_sum;
    if ({cout, s} !== va + vb) begin
      errors = errors + 1;
      $display("FAIL sum cycle %0d: %h + %h gave %h, expected %h", cycles, va, vb, {cout, s}, va + vb);
    end
  endtask

  initial begin
    errors = 0; cycles = 0; unparsed = 0; most = 0;
    clk = 0; a = 0; b = 0;
`ifdef MS
    in_eval = 0; prev = ms;
`endif
    fd = $fopen(`VECTORS, "r");
    if (fd == 0) begin
      $display("FAIL no vector file %s", `VECTORS);
      $finish;
    end
    #(`HALF);
    while (!$feof(fd)) begin
      line = 0;
      r = $fgets(line, fd);
      if (r > 0) begin
        r = $sscanf(line, "%h %h", va, vb);
        if (r == 2) begin
`ifdef MS
          // end of the precharge half: every MS node at its reset value
          for (k = 0; k < N_MS; k = k + 1)
            if (ms[k] !== MS_RESET[k]) begin
              errors = errors + 1;
              $display("FAIL reset cycle %0d: %0s is %b, its reset value is %b", cycles, ms_name(k), ms[k],
                       MS_RESET[k]);
            end
          for (k = 0; k < N_MS; k = k + 1) count[k] = 0;
          in_eval = 1;
          clk = 1; a = va; b = vb;
          #(`HALF);
          check_sum;
          for (k = 0; k < N_MS; k = k + 1)
            if (count[k] > most) most = count[k];
          for (k = 0; k < N_MS; k = k + 1)
            if (count[k] > 1) begin
              errors = errors + 1;
              $display("FAIL monotonic cycle %0d: %0s changed %0d times while evaluating %h + %h", cycles,
                       ms_name(k), count[k], va, vb);
            end
          in_eval = 0;
          clk = 0; a = 0; b = 0;
          #(`HALF);
`else
          a = va; b = vb;
          #(`HALF);
          check_sum;
          a = 0; b = 0;
          #(`HALF);
`endif
          cycles = cycles + 1;
        end else if (!is_comment(line)) begin
          unparsed = unparsed + 1;
          $display("FAIL unparsed vector line: %0s", line);
        end
      end
    end
    $fclose(fd);
`ifdef MS
    $display("adder16_tb: most changes of one MS node in an evaluate half: %0d", most);
`endif
    $display("adder16_tb: %0d cycles, %0d errors, %0d unparsed lines", cycles, errors, unparsed);
    $finish;
  end

  // a line whose first character that is not blank is '#', or a blank line
  function is_comment(input [8*200-1:0] text);
    integer i;
    reg seen;
    begin
      is_comment = 1;
      seen = 0;
      for (i = 199; i >= 0; i = i - 1)
        if (!seen && text[8*i +: 8] != 0 && text[8*i +: 8] != " " && text[8*i +: 8] != "\n"
            && text[8*i +: 8] != "\t") begin
          seen = 1;
          is_comment = (text[8*i +: 8] == "#");
        end
    end
  endfunction
endmodule
