"""Placement stage: gate order along Euler paths, folding, row template."""
