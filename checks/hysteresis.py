"""Schmitt-trigger check: each Schmitt input's VT+ and VT- (driverows.characterise.schmitt, a
slow transient both ways on the extracted netlist) inside the windows of its spec YAML
(vt_plus_3v3, vt_minus_3v3, vt_plus_5v0, vt_minus_5v0: min / max) and its hysteresis at least
the spec's hysteresis_min_v, at each corner asked for. Lists every figure outside; the list must
be empty. CI runs tt and ss at 3.3 V (test_08); `make corners` runs ff, and tt/ss/ff at 5 V.

Usage: python -m checks.hysteresis [--corners tt_025C_3v30,ss_100C_3v30] [cell ...]
"""
import argparse
import sys

import yaml

from driverows import DESIGN_DIR, DriverowsError, command, finite, registry
from driverows.characterise import runner, schmitt

from . import spec_rows


def schmitt_cells():
    return [c for c in registry.cell_names() if registry.load(c).CELL.get("schmitt")]


SUPPLIES = {3.3: "3v3", 5.0: "5v0"}   # VPWR (V) -> the spec rows' suffix


def supply_of(cname):
    """'3v3' or '5v0': the spec rows a corner's VPWR is judged against."""
    vdd = runner.corner(cname)["vdd"]
    if vdd not in SUPPLIES:
        raise DriverowsError(f"{cname}: no threshold window for VPWR {vdd} V (3.3 or 5.0)")
    return SUPPLIES[vdd]


def judge(cell, cname, th, spec, supply):
    """Problems of one cell's thresholds th ({'vt_plus', 'vt_minus'}, V) at one corner against
    its spec rows at supply ('3v3' or '5v0'): VT+ and VT- inside vt_plus_<supply> and
    vt_minus_<supply> (min / max), VT+ - VT- at least hysteresis_min_v[supply]. A missing row or
    threshold raises."""
    if supply not in SUPPLIES.values():
        raise DriverowsError(f"{cell} {cname}: no threshold window for supply {supply!r}")
    problems = []
    for key in ("vt_plus", "vt_minus"):
        r, what = spec_rows.row(spec, f"{key}_{supply}", cell), f"{cell} {key}_{supply}"
        lo, hi = spec_rows.bound(r, "min", what), spec_rows.bound(r, "max", what)
        v = finite(th.get(key), f"{cell} {cname} {key}")
        if not lo <= v <= hi:
            problems.append(f"{cell} {cname}: {key} {v:.3f} V outside [{lo:g}, {hi:g}]")
    hyst = th["vt_plus"] - th["vt_minus"]     # both finite: checked above
    hmin = spec_rows.bound(spec_rows.row(spec, "hysteresis_min_v", cell), supply, f"{cell} hysteresis_min_v")
    if hyst < hmin:
        problems.append(f"{cell} {cname}: hysteresis {hyst:.3f} V below {hmin:g}")
    return problems


def judge_corners(cell, thresholds, spec):
    """Problems over corners: thresholds {corner name: th}, each judged at its VPWR's rows."""
    if not thresholds:
        raise DriverowsError(f"{cell}: no corner's thresholds to judge")
    problems = []
    for cname, th in thresholds.items():
        problems += judge(cell, cname, th, spec, supply_of(cname))
    return problems


def check(cell, cname, spec=None):
    """(thresholds, problems) of one cell at one corner against its spec (a dict, default the
    cell's YAML)."""
    meta = registry.load(cell).CELL
    spec = spec or yaml.safe_load((DESIGN_DIR / f"{cell}.yaml").read_text())["spec"]
    supply = supply_of(cname)
    th = schmitt.thresholds(cell, cname, runner.netlist(cell), meta)
    return th, judge(cell, cname, th, spec, supply)


@command
def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("cells", nargs="*")
    ap.add_argument("--corners", default=",".join(runner.CI_LOGIC_CORNERS))
    args = ap.parse_args(argv)
    bad = []
    for cell in args.cells or schmitt_cells():
        spec = yaml.safe_load((DESIGN_DIR / f"{cell}.yaml").read_text())["spec"]
        ths = {cname: check(cell, cname, spec)[0] for cname in args.corners.split(",")}
        for cname, th in ths.items():
            print(f"{cell:18s} {cname}: VT+ {th['vt_plus']:.3f} V  VT- {th['vt_minus']:.3f} V  "
                  f"hysteresis {th['vt_plus'] - th['vt_minus']:.3f} V")
        bad += judge_corners(cell, ths, spec)
    for p in bad:
        print(p)
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
