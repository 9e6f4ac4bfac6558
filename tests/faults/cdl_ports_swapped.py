# Deliberate test bug: swaps the first two ports of a cell's `.SUBCKT` line and leaves
# the body as it is.
# It breaks every consumer that connects the cell by position (a SPICE deck, a tool's
# netlist); the kit's LVS, with the cell instantiated by position in its declared port
# order, must fail.

import re


def plant(text: str, cell: str) -> tuple[str, str]:
    lines = text.splitlines()
    for i, line in enumerate(lines):
        m = re.match(rf"(?i)(\.SUBCKT\s+{re.escape(cell)})\s+(.*)$", line)
        if m:
            ports = m.group(2).split()
            ports[0], ports[1] = ports[1], ports[0]
            lines[i] = f"{m.group(1)} {' '.join(ports)}"
            return "\n".join(lines) + "\n", f".SUBCKT ports {ports[1]} <-> {ports[0]}"
    raise ValueError(f"no .SUBCKT {cell}")
