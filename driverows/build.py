"""Build views from the generators: build/gds/<cell>.gds, design/.../<cell>.lef, and the
test layouts under build/test/. Usage: python -m driverows.build [cell ...] [--tests]"""
import argparse
import sys

from . import BUILD_DIR, DESIGN_DIR, DriverowsError
from . import arrays, registry
from .gds import write_gds
from .lef import write_lef
from .row import RowTemplate

GDS_DIR = BUILD_DIR / "gds"
TEST_DIR = BUILD_DIR / "test"
ARRAY_NAME = "drvhv__abutment_array"


def cell_gds(name):
    return GDS_DIR / f"{name}.gds"


def build_cell(name, row):
    dsn = registry.generate(name, row)
    gds = write_gds([dsn], cell_gds(name))
    write_lef(registry.load(name).CELL, gds, DESIGN_DIR / f"{name}.lef", row.site_name)
    return dsn


def build_tests(row, names, designs):
    """One GDS per test layout, each holding the leaf cells it places."""
    widths = {n: d.params["width"] for n, d in designs.items()}
    out = {}
    for name in names:
        top = arrays.between_taps(row, name, designs)
        leafs = [designs[n] for n in sorted({arrays.TAP, name})]
        out[top.cellname] = write_gds(leafs + [top], TEST_DIR / f"{top.cellname}.gds")
    top = arrays.abutment_array(row, names, widths)
    skipped = top.params["skipped"]
    (TEST_DIR / "abutment_skipped.txt").write_text(
        "# pairs wider than the tap interval (2 x latchup.2): they never abut in a placed row\n"
        + "".join(f"{a[0]}{' (MY)' if a[1] else ''} | {b[0]}{' (MY)' if b[1] else ''}\n" for a, b in skipped))
    out[top.cellname] = write_gds([designs[n] for n in names] + [top], TEST_DIR / f"{ARRAY_NAME}.gds")
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("cells", nargs="*", help="cell names (default: every registered cell)")
    ap.add_argument("--tests", action="store_true", help="also build the test layouts")
    args = ap.parse_args(argv)
    try:
        row = RowTemplate()
        names = args.cells or registry.cell_names()
        for n in names:
            registry.load(n)  # unknown names fail before anything is written
        # the test layouts place every cell between taps, so --tests needs the tap too
        wanted = sorted(set(names) | ({arrays.TAP} if args.tests else set()))
        designs = {n: build_cell(n, row) for n in wanted}
        if args.tests:
            build_tests(row, names, designs)
    except DriverowsError as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
