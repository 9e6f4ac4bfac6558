"""Sign-off of the routed dhdemo block (after the ORFS run in config.mk):
every two-row instance starts on an R0 CoreSite row (VSS below: the rails
meet), the kit's DRC (--no_density) and the kit's LVS on 6_final.gds.

    .venv/bin/python flows/dhdemo/check.py [WORK_HOME]      (default build/dhdemo)
"""

import subprocess
import sys
from pathlib import Path

from reskew.verification.drc import run_drc
from reskew.verification.lvs import run_lvs

ROOT = Path(__file__).resolve().parents[2]
KIT_CDL = Path("/opt/orfs/flow/platforms/ihp-sg13g2/cdl/sg13g2_stdcell.cdl")


def main(work: Path) -> int:
    res = work / "results" / "ihp-sg13g2" / "dhdemo" / "base"
    out = work / "signoff"
    out.mkdir(parents=True, exist_ok=True)
    ours = out / "ours.cdl"
    ours.write_text("".join(p.read_text() for p in sorted((ROOT / "build" / "cdl").glob("rsm_nor6_*.cdl"))))
    tcl = out / "check.tcl"
    tcl.write_text(f"""read_db {res / '6_final.odb'}
set block [ord::get_db_block]
foreach inst [$block getInsts] {{
  if {{[[$inst getMaster] getHeight] == 7560}} {{ puts "TALL [$inst getName] [lindex [$inst getLocation] 1] [$inst getOrient]" }}
}}
foreach row [$block getRows] {{ puts "ROW [[$row getSite] getName] [lindex [$row getOrigin] 1] [$row getOrient]" }}
write_cdl -include_fillers -masters {{{KIT_CDL} {ours}}} {out / 'dhdemo_flow.cdl'}
exit
""")
    log = subprocess.run(["openroad", "-no_splash", "-exit", str(tcl)], capture_output=True, text=True).stdout
    vss_below = {int(y) for s, y, o in (l.split()[1:] for l in log.splitlines() if l.startswith("ROW "))
                 if s == "CoreSite" and o == "R0"}
    tall = [l.split()[1:] for l in log.splitlines() if l.startswith("TALL ")]
    bad = [t for t in tall if int(t[1]) not in vss_below]
    print(f"two-row instances: {len(tall)}, on a VSS-below row: {len(tall) - len(bad)}"
          + (f"; MISALIGNED: {bad}" if bad else ""))
    markers = run_drc(res / "6_final.gds", out / "drc", topcell="dhdemo")
    print(f"kit DRC (--no_density): {len(markers)} violations")
    full = out / "dhdemo_lvs.cdl"
    full.write_text((out / "dhdemo_flow.cdl").read_text() + "\n" + ours.read_text() + "\n" + KIT_CDL.read_text())
    lvs = run_lvs(res / "6_final.gds", full, out / "lvs")
    print(f"kit LVS: {'PASS' if lvs.passed else 'FAIL'} ({lvs.detail})")
    return 0 if tall and not bad and not markers and lvs.passed else 1


if __name__ == "__main__":
    sys.exit(main(Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "dhdemo"))
