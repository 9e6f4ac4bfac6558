# Deliberate test bug: lengthens one device of a cell's CDL by 1 nm, the least step the
# CDL can write, past the kit LVS deck's tolerance on MOS L (KLayout's default, 1e-6
# relative).
# It breaks the CDL's agreement with the drawn device; the kit's LVS must fail.
"""Which device: the second device card of the cell's .SUBCKT (another device than
the width step's)."""

from cdl_width_step import step_card


def plant(text: str, cell: str) -> tuple[str, str]:
    return step_card(text, cell, 1, "l")
