"""Views: CDL, GDS (and later LEF, Verilog, Liberty, datasheets)."""
