"""Netlist stage: logic functions as transistor networks, and their sizing."""
