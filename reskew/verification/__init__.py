"""Verification stage: the kit's own DRC and LVS, read from their reports."""
