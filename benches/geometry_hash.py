"""Hash every cell's layout (merged polygons per layer, labels) and CDL, to show
that a change of the generator leaves existing cells as they were.

  .venv/bin/python benches/geometry_hash.py before.json [cells.toml ...]
  (change the code)
  .venv/bin/python benches/geometry_hash.py after.json ...
  python3 -c "import json; a, b = (json.load(open(f)) for f in ('before.json', 'after.json')); \
print([k for k in a if a[k] != b.get(k)])"

The polygons are those the GDS writer puts into the layout (drawing/gds.py), so
equal hashes mean equal GDS content.
"""

import hashlib
import json
import sys
from concurrent.futures import ProcessPoolExecutor

from reskew.drawing.gds import add_to_layout, new_layout
from reskew.library import load_set
from reskew.synth import build_request


def cell_hashes(req) -> tuple[str, dict]:
    b = build_request(req)
    layout = new_layout()
    cell = add_to_layout(layout, b.geometry)
    out = {}
    for li in layout.layer_indexes():
        info = layout.get_info(li)
        items = sorted(str(s.text if s.is_text() else s.polygon) for s in cell.shapes(li).each())
        out[f"{info.layer}/{info.datatype}"] = hashlib.sha256("\n".join(items).encode()).hexdigest()[:16]
    out["cdl"] = hashlib.sha256(b.cdl.encode()).hexdigest()[:16]
    return b.name, out


def main():
    sets = sys.argv[2:] or ["cells.toml"]
    reqs = [r for s in sets for r in load_set(s)]
    with ProcessPoolExecutor(2) as ex:
        res = dict(ex.map(cell_hashes, reqs))
    with open(sys.argv[1], "w") as f:
        json.dump(res, f, indent=1, sort_keys=True)
    print(len(res), "cells hashed")


if __name__ == "__main__":
    main()
