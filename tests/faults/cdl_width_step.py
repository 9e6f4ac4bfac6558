# Deliberate test bug: widens one device of a cell's CDL by 1 nm, the least step the
# CDL can write (three decimals of a micron), past the kit LVS deck's tolerance on MOS
# W (KLayout's default, 1e-6 relative).
# It breaks the CDL's agreement with the drawn device; the kit's LVS must fail.
"""Which device: the first device card of the cell's .SUBCKT."""

import re

STEP_UM = 0.001


def device_lines(text: str, cell: str) -> list[int]:
    lines = text.splitlines()
    start = next(i for i, line in enumerate(lines) if re.match(rf"(?i)\.SUBCKT\s+{re.escape(cell)}\s", line))
    end = next(i for i in range(start, len(lines)) if lines[i].upper().startswith(".ENDS"))
    return [i for i in range(start + 1, end) if lines[i][:1].upper() == "M"]


def step(line: str, key: str, step_um: float) -> str:
    new, n = re.subn(rf"\b{key}=([0-9.]+)u\b", lambda m: f"{key}={float(m.group(1)) + step_um:.3f}u", line)
    if n != 1:
        raise ValueError(f"no single {key}= in: {line}")
    return new


def step_card(text: str, cell: str, card: int, key: str) -> tuple[str, str]:
    """The CDL with device card number `card` of the cell's `key` (w or l) one step larger."""
    lines = text.splitlines()
    i = device_lines(text, cell)[card]
    old = lines[i]
    lines[i] = step(old, key, STEP_UM)
    return "\n".join(lines) + "\n", f"{old.split()[0]}: {key} +{STEP_UM * 1000:.0f} nm"


def plant(text: str, cell: str) -> tuple[str, str]:
    return step_card(text, cell, 0, "w")
