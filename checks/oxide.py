"""Oxide safety check: the largest |Vgs|, |Vgd| and |Vds| of every device in a simulation
(driverows.stress records them in the function check and in the level shifters'
characterisation) against the device's rating in the kit: 1.8 V devices (nfet_01v8 and its
kin) 1.98 V, thick-oxide g5v0d10v5 devices 5.5 V. Lists every device over its rating; the list
must be empty. A simulation that cannot run, or whose stress values are missing or not numbers,
is one error line naming the tool or file, and exit 2 (never a list with nothing in it).

Usage: python -m checks.oxide [--corners tt,ss] [--vdd 3.3] [--lvpwr 1.8] [--report reports/oxide.md] [cell ...]
       (default: the level shifters; their function check at each corner, then the check)
       python -m checks.oxide CELL --gds LAYOUT.gds   (the cell's layout from another file)
"""
import argparse
import sys
from pathlib import Path

from driverows import DriverowsError, command, finite, registry

# the kit's operating maximum of each device family (V between any two of gate, drain, source)
RATING = {"g5v0d10v5": 5.5, "01v8": 1.98}


def rating(model):
    for key, volts in RATING.items():
        if key in model:
            return volts
    raise DriverowsError(f"no voltage rating known for device model {model}")


def violations(stressed, where=""):
    """['<where> <device> (<model>) |V<pair>| = x V > rating'] for every value over its rating
    (a value equal to its rating is within it)."""
    out = []
    for dev, row in sorted(stressed.items()):
        limit = rating(row["model"])
        for pair in ("gs", "gd", "ds"):
            if finite(row[pair], f"{dev}: |V{pair}|") > limit:
                out.append(f"{where}{dev} ({row['model']}) |V{pair}| = {row[pair]:.3f} V > {limit} V")
    return out


def worst(stressed):
    """{model: (largest of any pair, rating)} over the devices of one record."""
    out = {}
    for row in stressed.values():
        v = max(row[p] for p in ("gs", "gd", "ds"))
        out[row["model"]] = (max(v, out.get(row["model"], (0, 0))[0]), rating(row["model"]))
    return out


def write_report(rows, path):
    """rows: [(cell, what, supplies, stressed)]"""
    lines = ["# Oxide safety", "", "The largest |Vgs|, |Vgd|, |Vds| of each device family in every simulation of the "
             "level shifters (extracted function check, characterisation), against the kit's rating "
             f"({', '.join(f'{k}: {v} V' for k, v in RATING.items())}). Written by `make oxide` and `make test`.", "",
             "| cell | simulation | VPWR / LVPWR (V) | device model | largest (V) | rating (V) | ok |", "|---|---|---|---|---|---|---|"]
    for cell, what, (vdd, lv), stressed in rows:
        for model, (v, lim) in sorted(worst(stressed).items()):
            lines.append(f"| {cell} | {what} | {vdd:g} / {lv:g} | {model} | {v:.3f} | {lim} | {'yes' if v <= lim else 'NO'} |")
    Path(path).write_text("\n".join(lines) + "\n")


def shifters():
    return [c for c in registry.cell_names() if registry.load(c).CELL.get("level_shifter")]


@command
def main(argv=None):
    from . import function
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("cells", nargs="*")
    ap.add_argument("--corners", default="tt,ss")
    ap.add_argument("--vdd", type=float, default=3.3)
    ap.add_argument("--lvpwr", type=float, default=1.8)
    ap.add_argument("--report", default=None)
    ap.add_argument("--gds", default=None, help="layout of the one CELL given (default: build/gds/CELL.gds)")
    args = ap.parse_args(argv)
    function.VDD, function.LVPWR = args.vdd, args.lvpwr
    cells = args.cells or shifters()
    if args.gds and len(args.cells) != 1:
        raise DriverowsError("--gds needs exactly one CELL")
    corners = tuple(args.corners.split(","))
    unknown = [c for c in corners if c not in function.CORNERS]
    if unknown:
        raise DriverowsError(f"unknown corner '{unknown[0]}' (known: {', '.join(function.CORNERS)})")
    gds = function.layouts(cells, args.gds)
    tag = function.given_tag(cells[0], args.gds) if args.gds else None
    rows, bad = [], []
    for cell in cells:
        res = function.check_cell(cell, corners, tag=tag, gds=gds[cell])
        for corner, c in res["corners"].items():
            if not c["stress"]:      # a record without devices would pass with nothing checked
                raise DriverowsError(f"{cell} {corner}: the simulation recorded no device's stress")
            rows.append((cell, f"function {corner}", c["supplies"], c["stress"]))
            bad += violations(c["stress"], f"{cell} {corner}: ")
    if args.report:
        write_report(rows, args.report)
    for line in bad:
        print(line)
    print(f"{len(rows)} simulations, {len(bad)} values over their rating")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
