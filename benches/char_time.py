#!/usr/bin/env python3
"""Wall time of a whole-library characterisation (the target: under 20 minutes on 2 cores).

Every cell of cells.toml is drawn, extracted (kpex 2.5D) and characterised at typ and slow with nothing
taken from a cache, in a temporary folder, on the cores this process may use (run it under
`taskset -c 0,1` for the 2-core figure).  Prints the figure and writes benches/char_time.result.yaml;
a missed target is a row of reports/unmet.md (tests/test_unmet.py reads this file).

    taskset -c 0,1 .venv/bin/python benches/char_time.py [--no-write]
"""
import argparse
import datetime
import os
import sys
import tempfile
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))
RESULT = HERE / "char_time.result.yaml"
TARGET_S = 20 * 60


def main() -> int:
    import yaml

    from reskew import char as ch
    from reskew.verification import simulate as sim

    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--no-write", action="store_true", help="print only; leave the result file as it is")
    args = ap.parse_args()
    os.environ.setdefault("PDK_ROOT", "/opt/pdk")
    os.environ["PDK"] = "ihp-sg13g2"
    cores = sim.cpu_count()
    load0 = os.getloadavg()[0]
    with tempfile.TemporaryDirectory(prefix="char_time.") as tmp:
        os.environ["RESKEW_CELLCACHE"] = str(Path(tmp) / "cellcache")   # drawing included, nothing cached
        cells = ch.built_cells(out=Path(tmp))
        res = ch.characterise(cells, [sim.corner("typ"), sim.corner("slow")], Path(tmp), fresh=True,
                              workers=cores)
    result = {"figure": "whole library (cells.toml) extracted and characterised at typ and slow, nothing cached",
              "target_s": TARGET_S, "measured_s": round(res["_seconds"], 1), "met": res["_seconds"] < TARGET_S,
              "cores": cores, "cells": len(cells), "cpu_seconds": round(res["_cpu_seconds"], 1),
              "load_average": [round(load0, 1), round(os.getloadavg()[0], 1)],
              "date": datetime.date.today().isoformat()}
    print(yaml.safe_dump(result, sort_keys=False).rstrip())
    if not args.no_write:
        RESULT.write_text(yaml.safe_dump(result, sort_keys=False))
        print(f"written {RESULT}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
