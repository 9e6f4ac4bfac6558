#!/usr/bin/env python3
"""Wall and CPU time of the independent Liberty check (reskew.verification.libcheck) on the four committed
Liberty files (lib/ and lib/pg4/, typ and slow), the aim: under 4 minutes on 2 cores.

Every cell of cells.toml and cells_pg4.toml is drawn and extracted first (kpex 2.5D, in a temporary folder,
not timed: in `make test` the function check's extraction is reused), then the four files are measured in
one pool of processes on the cores this process may use (run it under `taskset -c A,B` for the 2-core
figure) and judged.  Prints the figures and writes benches/libcheck_time.result.yaml.

    taskset -c 0,1 .venv/bin/python benches/libcheck_time.py [--no-write]
"""
import argparse
import datetime
import os
import sys
import tempfile
import time
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(ROOT))
RESULT = HERE / "libcheck_time.result.yaml"
TARGET_S = 4 * 60
FILES = ("lib/rsm_typ_1p20V_25C.lib", "lib/rsm_slow_1p08V_125C.lib",
         "lib/pg4/rsm_typ_1p20V_25C.lib", "lib/pg4/rsm_slow_1p08V_125C.lib")


def main() -> int:
    import yaml

    from reskew.library import load_set
    from reskew.synth import build_request
    from reskew.tools import usable_cpus
    from reskew.verification import libcheck as lc
    from reskew.verification.extract import extract_many
    from reskew.verification.function import function_cells

    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--no-write", action="store_true", help="print only; leave the result file as it is")
    ap.add_argument("--pex", type=Path, default=None,
                    help="take the netlists from PEX/<cell>/<cell>.pex.spice (an extraction of the same layouts) "
                         "instead of drawing and extracting every cell first")
    args = ap.parse_args()
    os.environ.setdefault("PDK_ROOT", "/opt/pdk")
    os.environ["PDK"] = "ihp-sg13g2"
    cores = len(usable_cpus())
    with tempfile.TemporaryDirectory(prefix="libcheck_time.") as tmp:
        os.environ.setdefault("RESKEW_CELLCACHE", str(Path(tmp) / "cellcache"))
        if args.pex:
            nets = {c: args.pex / c / f"{c}.pex.spice" for f in FILES
                    for c in lc.read_library((ROOT / f).read_text()).cells}
        else:
            built = [build_request(r) for r in load_set()] + \
                [build_request(r) for r in load_set(ROOT / "cells_pg4.toml")]
            cells = function_cells(built, Path(tmp))
            nets = dict(zip([c.name for c in cells],
                            extract_many([(c.name, c.gds, c.cdl, c.out) for c in cells], cores)))
        texts = {f: (ROOT / f).read_text() for f in FILES}
        load0 = os.getloadavg()[0]
        wall0, cpu0 = time.perf_counter(), lc._cpu_now()
        got = lc.measure_all(texts, nets, Path(tmp) / "runs", cores)
        results = {f: lc.compare(texts[f], got[f]) for f in FILES}
        wall = time.perf_counter() - wall0
        cpu = lc._cpu_now() - cpu0 + (sum(m["cpu_s"] for m in got.values()) if cores > 1 else 0.0)
    result = {"figure": "independent Liberty check of the four committed files (measure + compare), extraction "
                        "not included", "netlists": str(args.pex) if args.pex else "drawn and extracted here", "target_s": TARGET_S, "measured_s": round(wall, 1), "met": wall < TARGET_S,
              "cores": cores, "cpu_seconds": round(cpu, 1),
              "timing_groups": {f: sum(len(c.groups) for c in lc.read_library(texts[f]).cells.values()) for f in FILES},
              "failures": {f: len(r.failures) for f, r in results.items()},
              "load_average": [round(load0, 1), round(os.getloadavg()[0], 1)],
              "date": datetime.date.today().isoformat()}
    print(yaml.safe_dump(result, sort_keys=False).rstrip())
    if not args.no_write:
        RESULT.write_text(yaml.safe_dump(result, sort_keys=False))
        print(f"written {RESULT}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
