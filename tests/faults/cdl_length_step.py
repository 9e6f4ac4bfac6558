# Deliberate test bug: lengthens one device of a cell's CDL by 1 nm, the least step the
# CDL can write, past the kit LVS deck's tolerance on MOS L (KLayout's default, 1e-6
# relative).
# It breaks the CDL's agreement with the drawn device; the kit's LVS must fail.
"""Which device: the second device card of the cell's .SUBCKT (another device than
the width step's)."""

from cdl_width_step import STEP_UM, device_lines, step


def plant(text: str, cell: str) -> tuple[str, str]:
    lines = text.splitlines()
    i = device_lines(text, cell)[1]
    old = lines[i]
    lines[i] = step(old, "l", STEP_UM)
    return "\n".join(lines) + "\n", f"{old.split()[0]}: l +{STEP_UM * 1000:.0f} nm"
