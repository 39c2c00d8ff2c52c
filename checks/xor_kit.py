"""XOR against the kit: proof that no cell of ours is a kit standard cell.

For each of our cells and every cell of the kit's standard-cell libraries present under
$PDK_ROOT (every GDS whose cells are named sky130_fd_sc_*), XOR diff, poly and met1 after
aligning origins (the lower-left corner of the three layers' union) in four orientations
(R0, MX, MY, R180: a cell placed in a flipped row or mirrored). A pair is a copy when the
XOR of any layer that holds shapes is empty; the check fails on any copy. Layers empty in
both cells (a filler's diff) prove nothing and are not compared.

Usage: python -m checks.xor_kit [--report reports/xor_kit.md] [GDS:TOPCELL ...]
"""
import argparse
import multiprocessing
import os
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import klayout.db as db

from driverows import DriverowsError, jobs
from driverows.tech import load_layers, pdk_root

LAYERS = ("diff", "poly", "met1")
KIT_PREFIX = "sky130_fd_sc_"
ORIENTATIONS = {"R0": db.Trans.R0, "MX": db.Trans.M0, "MY": db.Trans.M90, "R180": db.Trans.R180}


def kit_gds_files():
    """Every GDS under $PDK_ROOT holding the kit's standard cells (sky130_fd_sc_* in its path)."""
    pdk_root()   # one clear error when the kit is missing
    root = Path(os.environ["PDK_ROOT"])
    files = sorted(p for p in root.rglob("*.gds") if KIT_PREFIX in str(p.relative_to(root)))
    if not files:
        raise DriverowsError(f"no {KIT_PREFIX}* GDS under {root}: nothing to XOR against")
    return files


def cell_regions(layout, cell):
    """{layer: merged Region in nm} of the compared layers, flattened."""
    lm = load_layers()
    scale = db.ICplxTrans(layout.dbu * 1000)   # to 1 nm units whatever the file's dbu
    out = {}
    for name in LAYERS:
        li = layout.find_layer(*lm[(name, "drawing")])
        r = db.Region() if li is None else db.Region(cell.begin_shapes_rec(li))
        out[name] = r.transformed(scale).merged()
    return out


def _aligned(regions, orient):
    rs = {k: r.transformed(db.Trans(ORIENTATIONS[orient])) for k, r in regions.items()}
    box = db.Box()
    for r in rs.values():
        box += r.bbox()
    move = db.Trans(-box.left, -box.bottom) if not box.empty() else db.Trans()
    return {k: r.transformed(move) for k, r in rs.items()}


def load_cells(path, top=None, prefix=None):
    """[(name, regions)] of one GDS: the cell `top`, or every cell whose name starts with prefix."""
    if not Path(path).is_file():
        raise DriverowsError(f"{path}: no such GDS")
    ly = db.Layout()
    ly.read(str(path))
    out = []
    for c in ly.each_cell():
        if (top and c.name == top) or (prefix and c.name.startswith(prefix)):
            out.append((c.name, cell_regions(ly, c)))
    if top and not out:
        raise DriverowsError(f"{path}: no cell {top}")
    return out


def kit_cells():
    """Every kit standard cell once (a cell in two GDS files is kept from the first), as
    (file, {orientation: aligned regions}): aligned once here, not once per cell of ours."""
    seen = {}
    for f in kit_gds_files():
        for name, regs in load_cells(f, prefix=KIT_PREFIX):
            if name not in seen:
                seen[name] = (str(f), {o: _aligned(regs, o) for o in ORIENTATIONS})
    return seen


def compare(a, kit):
    """Smallest XOR area (um2) over orientations, per layer, and the copies found:
    [(orientation, layer)] where a layer holding shapes XORs to nothing. `a`: our cell
    aligned in R0; `kit`: {orientation: aligned regions}."""
    best, copies = {}, []
    for orient, b in kit.items():
        for name in LAYERS:
            if a[name].is_empty() and b[name].is_empty():
                continue
            x = a[name] ^ b[name]
            area = x.area() / 1e6
            best[name] = min(best.get(name, area), area)
            if x.is_empty():
                copies.append((orient, name))
    return best, copies


_KIT = {}   # set before the pool forks: klayout Regions do not pickle


def _check_one(args):
    name, path = args
    ((_, ours),) = load_cells(path, top=name)
    ours = _aligned(ours, "R0")
    copies, closest = [], (None, float("inf"))
    for kname, (_, kregs) in _KIT.items():
        best, found = compare(ours, kregs)
        copies += [(kname, o, l) for o, l in found]
        total = sum(best.values())
        if total < closest[1]:
            closest = (kname, total)
    return {"cell": name, "compared": len(_KIT), "copies": copies, "closest": closest}


def check_all(targets, kit=None):
    """targets: [(cell name, gds path)]. Kit cells are read once; forked workers inherit them."""
    _KIT.clear()
    _KIT.update(kit_cells() if kit is None else kit)
    ctx = multiprocessing.get_context("fork")
    with ProcessPoolExecutor(max_workers=jobs(), mp_context=ctx) as pool:
        return list(pool.map(_check_one, [(n, str(p)) for n, p in targets]))


def default_targets():
    from driverows import registry
    from driverows.build import cell_gds
    return [(c, cell_gds(c)) for c in registry.cell_names()]


def write_report(results, path, kit):
    """The report holds results only (no run time: it is committed, and `make test` must leave
    the tree clean); written atomically."""
    from driverows.files import write_atomic
    files = sorted({Path(f).name for f, _ in kit.values()})
    lines = ["# XOR against the kit", "",
             f"Each cell's diff, poly and met1 XORed against {len(kit)} kit standard cells "
             f"({', '.join(files)}) in R0/MX/MY/R180 after aligning "
             f"origins; a copy = an empty XOR on a layer that holds shapes. "
             "Written by `make xor` and `make test`.", "",
             "| cell | kit cells | copies | closest kit cell | its XOR area (um2, 3 layers) |", "|---|---|---|---|---|"]
    for r in results:
        lines.append(f"| {r['cell']} | {r['compared']} | {len(r['copies'])} | {r['closest'][0]} | "
                     f"{r['closest'][1]:.3f} |")
    write_atomic(path, "\n".join(lines) + "\n")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("targets", nargs="*", help="GDS:TOPCELL (default: every library cell)")
    ap.add_argument("--report", help="write a Markdown report here")
    args = ap.parse_args(argv)
    try:
        bad = [t for t in args.targets if t.count(":") != 1]
        if bad:
            raise DriverowsError(f"targets must be GDS:TOPCELL, got {bad}")
        targets = [(t.split(":")[1], Path(t.split(":")[0])) for t in args.targets] or default_targets()
        for name, path in targets:
            load_cells(path, top=name)   # a bad target fails before the kit is read
        t0 = time.monotonic()
        kit = kit_cells()
        results = check_all(targets, kit)
        secs = time.monotonic() - t0
    except DriverowsError as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 2
    for r in results:
        print(f"{r['cell']}: {len(r['copies'])} copies among {r['compared']} kit cells "
              f"(closest {r['closest'][0]}, {r['closest'][1]:.3f} um2)")
    if args.report:
        write_report(results, args.report, kit)
    print(f"{len(targets)} cells x {len(kit)} kit cells in {secs:.1f} s")
    return 1 if any(r["copies"] for r in results) else 0


if __name__ == "__main__":
    sys.exit(main())
