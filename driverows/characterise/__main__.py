"""Characterise the library and write its Liberty, one file per corner.

Usage: python -m driverows.characterise [--corners tt_025C_3v30,ss_100C_3v30] [--no-run] [--no-sha]
                                        [--lib-dir DIR] [cell ...]

A Liberty file holds every cell of the library: naming cells characterises only those and
writes no Liberty unless --lib-dir points elsewhere than lib/.
"""
import argparse
import sys
import time

from .. import command, registry
from .batch import characterise_all
from .liberty import write_liberty
from .runner import CI_CORNERS, corner, spec


@command
def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("cells", nargs="*")
    ap.add_argument("--corners", default=",".join(CI_CORNERS))
    ap.add_argument("--no-run", action="store_true", help="redo measurements from kept results only")
    ap.add_argument("--no-sha", action="store_true", help="rerun simulations even when cached")
    ap.add_argument("--lib-dir", default=None, help="write the Liberty files here (default lib/)")
    args = ap.parse_args(argv)
    opts = {"no_run": args.no_run, "no_sha": args.no_sha}
    cnames = [c for c in args.corners.split(",") if c]
    for c in cnames:
        corner(c)
    cells = args.cells or registry.cell_names()
    for c in cells:
        registry.load(c)
        spec(c)
    t0 = time.monotonic()
    out, ran = characterise_all(cells, cnames, opts)
    for cname, results in out.items():
        if args.cells and not args.lib_dir:   # a partial library never replaces lib/
            print(f"{cname}: {len(results)} cells characterised (no Liberty written: not the whole library)")
        else:
            print(f"{cname}: {len(results)} cells -> {write_liberty(cname, results, args.lib_dir)}")
    print(f"{ran['simulated']} benches simulated, {ran['cached']} from cache, {time.monotonic() - t0:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
