"""Independent Liberty audit of one or more files.

    python -m checks.libaudit LIB [LIB ...] [--cells C1,C2] [--report reports/liberty_audit.md]
                              [--threads N] [--workdir build/libaudit]

Each file's listed cells (checks/libaudit/tolerances.yaml) are re-simulated by the audit's own
benches and every entry judged against the tolerances there. --report rewrites the report's
section of each file audited (other files' sections stay). Exit 0: every entry within
tolerance, or past it and listed on reports/unmet.yaml; 1: an entry past tolerance that is not
listed, or a listed one now within (its row is out of date); 2: a file, cell, tool or bench the
audit cannot read or run."""
import argparse
import os
import sys
from pathlib import Path

from driverows import DriverowsError, jobs

from .audit import audit
from .judge import load_spec
from .libread import Fail
from .report import listed_misses, outcome, write_report


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m checks.libaudit", description=__doc__.split("\n\n")[0])
    ap.add_argument("libs", nargs="+")
    ap.add_argument("--cells", default="", help="comma list (default: the cells tolerances.yaml lists)")
    ap.add_argument("--report", default="")
    ap.add_argument("--threads", type=int, default=0, help="cells side by side (default: the job count)")
    ap.add_argument("--workdir", default="build/libaudit")
    a = ap.parse_args(argv)
    try:
        if not os.environ.get("PDK_ROOT") or not (Path(os.environ["PDK_ROOT"]) / "sky130A").is_dir():
            raise Fail("PDK_ROOT is not set to the folder holding sky130A")
        spec = load_spec()
        cells = [c for c in a.cells.split(",") if c] or None
        listed = listed_misses()
        results, bad = [], 0
        for lib in a.libs:
            r = audit(lib, cells, Path(a.workdir) / Path(lib).stem, spec=spec, threads=a.threads or jobs(),
                      log=lambda m: print(m, flush=True))
            results.append(r)
            new, stale, held = outcome(r, listed)
            for line in new:
                print(f"FAIL {line}")
            for line in stale:
                print(f"FAIL listed on reports/unmet.yaml but within tolerance now (remove its row): {line}")
            for line in held:
                print(f"listed miss (reports/unmet.yaml): {line}")
            bad += len(new) + len(stale)
            print(f"{Path(lib).name}: {len(r['items'])} entries of {len(r['cells'])} cells, "
                  f"{sum(not p for p in r['pass'])} past tolerance ({len(held)} listed), "
                  f"{r['decks']} decks, {r['seconds']:.0f} s")
        if a.report:
            write_report(results, Path(a.report), spec, " ".join(["python -m checks.libaudit", *(argv or sys.argv[1:])]))
    except (Fail, DriverowsError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
