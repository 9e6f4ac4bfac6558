# Both adders (adder16_ms, adder16_kit) are combinational between their ports: a virtual clock times
# every path from an input (a, b; and clk, the evaluate and reset edge of our clocked bit-level cells)
# to an output (s, cout).  The same file for both.
set clk_period 4.0
create_clock -name vclk -period $clk_period

set_input_delay  0 -clock vclk [all_inputs]
set_output_delay 0 -clock vclk [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.005 [all_outputs]
