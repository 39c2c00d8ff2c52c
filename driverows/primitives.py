"""The FET primitive family (tech/primitives.yaml): build each member's GDS and its test
structure (the primitive between tap cells) under build/prim/.

Usage: python -m driverows.primitives [NAME ...]
"""
import itertools
import sys

import yaml

from . import BUILD_DIR, ROOT, arrays, command, registry
from .fet import parse_name, primitive_cell
from .gds import write_gds
from .row import RowTemplate

FAMILY_FILE = ROOT / "tech" / "primitives.yaml"
PRIM_DIR = BUILD_DIR / "prim"


def family():
    data = yaml.safe_load(FAMILY_FILE.read_text())
    names = []
    for kind, k, lm, nf in itertools.product(data["kinds"], data["contacts"], data["lengths"], data["fingers"]):
        names.append(parse_name(f"{kind}_{k}C{lm}_NF{nf}").cell)
    return names


def prim_gds(name):
    return PRIM_DIR / f"{name}.gds"


def structure_gds(name):
    return PRIM_DIR / f"{name}__between_taps.gds"


def build(names, row=None):
    row = row or RowTemplate()
    tap = registry.generate(arrays.TAP, row)
    for name in names:
        dsn = primitive_cell(row, name)
        write_gds([dsn], prim_gds(dsn.cellname))
        top = arrays.between_taps(row, dsn.cellname, {arrays.TAP: tap, dsn.cellname: dsn})
        write_gds([tap, dsn, top], structure_gds(dsn.cellname))


@command
def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    names = [parse_name(n).cell for n in argv] or family()
    build(names)
    return 0


if __name__ == "__main__":
    sys.exit(main())
