"""One Liberty file audited: its corner and thresholds from its own header, each listed cell it
holds re-simulated by kind (the kind read from the file: a flop or latch group, a three-state
output, an input_voltage, no inputs), every item judged against tolerances.yaml."""
from __future__ import annotations

import concurrent.futures as cf
import time
from pathlib import Path

from . import comb
from .judge import Item, load_spec, verdicts
from .libread import Fail, Lib, corner_of, thresholds
from .spice import Ctx


def kind_of(cg) -> str:
    if cg.group("ff") is not None or cg.group("latch") is not None:
        return "sequential"
    ins, outs = comb.pins(cg)
    if not ins:
        return "tie"
    return "combinational"


def cell_items(ctx: Ctx, cell: str, spec: dict) -> list[Item]:
    from . import seq, special      # the sequential and special benches (their own modules)
    cg = ctx.lib.cell(cell)
    points = [tuple(p) for p in spec["points"]]
    kind = kind_of(cg)
    if kind == "sequential":
        return seq.items(ctx, cell, cg, points, [tuple(p) for p in spec["constraint_points"]])
    if kind == "tie":
        return special.tie_items(ctx, cell, cg)
    return comb.items(ctx, cell, cg, points) + special.items(ctx, cell, cg, points)


def audit(lib_path, cells=None, workdir=None, memo=None, spec=None, threads=2, log=None) -> dict:
    """{'file', 'corner', 'cells': [audited], 'absent': [listed cells the file does not hold],
    'items': [Item], 'pass': [bool per item], 'decks', 'seconds'}. Raises Fail on input it
    cannot read or a bench that cannot run."""
    t0 = time.monotonic()
    spec = spec or load_spec()
    path = Path(lib_path)
    if not path.is_file() or path.stat().st_size == 0:
        raise Fail(f"{path}: missing or empty Liberty file")
    lib = Lib(path)
    corner = corner_of(lib)
    listed = cells or spec["cells"]
    held = [c for c in listed if c in lib.cells]
    if cells and len(held) != len(cells):
        raise Fail(f"{path.name}: no cell {sorted(set(cells) - set(held))}")
    if not held:
        raise Fail(f"{path.name}: none of the audit's cells is in the file")
    workdir = Path(workdir or Path("build") / "libaudit" / path.stem)
    ctx = Ctx(lib, corner, thresholds(lib), workdir, memo)
    with cf.ThreadPoolExecutor(max(1, threads)) as ex:
        futs = {c: ex.submit(cell_items, ctx, c, spec) for c in held}
        items = []
        for c in held:
            got = futs[c].result()
            if not got:
                raise Fail(f"{path.name}: {c}: nothing compared")
            items += got
            if log:
                log(f"{path.name} {c}: {len(got)} entries")
    tol = spec["tolerances"]
    return {"file": path, "corner": corner, "cells": held, "absent": [c for c in listed if c not in held],
            "items": items, "pass": verdicts(items, tol), "decks": ctx.decks,
            "seconds": time.monotonic() - t0}
