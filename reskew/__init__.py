"""reskew-mill: monotonic static CMOS standard cells for IHP SG13G2.

The package folders follow the flow: rules -> netlist -> placement -> drawing ->
views -> verification -> flows.  Each stage takes and returns plain data.
"""

__version__ = "0.1.0"


class ReskewError(Exception):
    """A user-facing error: printed as one line by the CLI, exit status 2."""
