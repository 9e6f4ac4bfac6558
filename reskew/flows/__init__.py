"""Flows that use the library in a real design (OpenROAD-flow-scripts)."""
