"""LVS: netgen on Magic's extraction (a fresh Magic process: a GDS write or full DRC in the
same process drops the nfet_g5v0d10v5 from the .ext) against xschem's batch netlist.

A cell without devices (tap, fill) leaves netgen nothing to compare ("has no elements");
for those the verdict is the port lists, which must be equal.

FET primitives (tech/primitives.yaml) are checked as their test structure (primitive
between taps) against a netlist built from the primitive's name alone (driverows.fet).

Usage: python -m checks.lvs [--report reports/lvs.md] [cell ...]
       (default: every library cell and every primitive)
       python -m checks.lvs CELL --gds LAYOUT.gds   (one cell's layout from another file)
"""
import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from driverows import DESIGN_DIR, DriverowsError, jobs, registry, tools
from driverows.tech import pdk_root

from driverows.netlist import subckt_ports

from driverows.extract import magic_extract

from . import gds_input
from .drc import WORK


def _run(cmd, cwd):
    return tools.run(cmd, cwd=cwd, merge=True, timeout=900)


def xschem_settings():
    """xschem keeps its settings in ~/.xschem and creates it on its first start: several
    netlists started at once under a HOME without it race to create it, and some exit with no
    netlist (51 LVS errors on a clean clone with an empty HOME). Made here, before any pool."""
    (Path.home() / ".xschem").mkdir(parents=True, exist_ok=True)


def xschem_netlist(cell, outdir):
    """xschem's batch LVS netlist of the cell's schematic. `undo_type memory`: with the default
    disk undo, runs started together exit 1 (some with the netlist cut off); any non-zero exit
    (10: an "Instance pin shorted" error in the schematic) is a failure, netlist or not."""
    sch = DESIGN_DIR / f"{cell}.sch"
    if not sch.is_file():
        raise DriverowsError(f"{cell}: schematic {sch.name} missing")
    xschem_settings()
    rc = pdk_root() / "libs.tech" / "xschem" / "xschemrc"
    net = outdir / f"{cell}.spice"
    net.unlink(missing_ok=True)
    code, out = _run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(rc), "-o", str(outdir),
                      "--tcl", f"set lvs_netlist 1; set undo_type memory; append XSCHEM_LIBRARY_PATH :{DESIGN_DIR}",
                      str(sch)], outdir)
    if code != 0 or not net.exists():
        raise DriverowsError(f"xschem netlist of {cell} failed (exit {code}):\n{out[-1500:]}")
    return net


def netgen_compare(layout, schem, cell, outdir):
    report = outdir / "netgen.out"
    setup = pdk_root() / "libs.tech" / "netgen" / "sky130A_setup.tcl"
    code, out = _run(["netgen", "-batch", "lvs", f"{layout} {cell}", f"{schem} {cell}",
                      str(setup), str(report)], outdir)
    return out + (report.read_text() if report.exists() else "")


MATCH = "Circuits match uniquely."
PROPERTY_ERRORS = "Property errors were found."
NO_MATCH = "Netlists do not match"


def netgen_match(text, whole_netlist=False):
    """netgen's verdict from its report: a match needs MATCH and no PROPERTY_ERRORS; with
    whole_netlist (a block: subcircuits may match while the top does not), no NO_MATCH either.
    No report text is an error, never a verdict."""
    if not isinstance(text, str) or not text.strip():
        raise DriverowsError("netgen left no report to read")
    ok = MATCH in text and PROPERTY_ERRORS not in text
    return ok and not (whole_netlist and NO_MATCH in text)


def compare(layout, schem, cell, schem_cell, outdir):
    """netgen verdict: (ok, text). Match needs 'Circuits match uniquely.' and no property errors."""
    report = outdir / "netgen.out"
    setup = pdk_root() / "libs.tech" / "netgen" / "sky130A_setup.tcl"
    _run(["netgen", "-batch", "lvs", f"{layout} {cell}", f"{schem} {schem_cell}", str(setup), str(report)], outdir)
    text = report.read_text() if report.exists() else ""
    return bool(text.strip()) and netgen_match(text), text


def lvs_structure(gds, top, reference_spice, ref_cell, tag):
    """LVS of a flattened test structure against a reference netlist written elsewhere."""
    gds_input.read_gds(gds, top)
    outdir = WORK / "lvs" / tag
    outdir.mkdir(parents=True, exist_ok=True)
    schem = outdir / f"{ref_cell}.ref.spice"
    schem.write_text(reference_spice)
    layout = magic_extract(gds, top, outdir)
    ok, _ = compare(layout, schem, top, ref_cell, outdir)
    return {"cell": tag, "result": "match" if ok else "MISMATCH (see netgen.out)", "ok": ok,
            "report": str(outdir / "netgen.out")}


def port_sets(layout_ports, schem_ports):
    """(ok, result) of a cell without devices (a tap, a fill): its layout's ports are exactly its
    schematic's, no more and no fewer."""
    lp, sp = set(layout_ports), set(schem_ports)
    if lp == sp:
        return True, "ports match (no devices)"
    return False, f"MISMATCH ports layout {sorted(lp)} vs schematic {sorted(sp)}"


def lvs_cell(cell, gds=None, tag=None):
    """{'cell', 'result': 'match'|'ports match (no devices)'|'MISMATCH ...', 'ok', 'report'}"""
    from driverows.build import cell_gds
    gds = gds or cell_gds(cell)
    gds_input.read_gds(gds, cell)       # missing, empty, corrupt or without shapes: one-line error
    outdir = WORK / "lvs" / (tag or cell)
    outdir.mkdir(parents=True, exist_ok=True)
    schem = xschem_netlist(cell, outdir)
    layout = magic_extract(gds, cell, outdir)
    text = netgen_compare(layout, schem, cell, outdir)
    if "has no elements" in text:
        ok, result = port_sets(subckt_ports(layout, cell), subckt_ports(schem, cell))
    else:
        ok = bool(text.strip()) and netgen_match(text)
        result = "match" if ok else "MISMATCH (see netgen.out)"
    return {"cell": cell, "result": result, "ok": ok, "report": str(outdir / "netgen.out")}


def lvs_primitive(name):
    """The primitive's test structure against the netlist made from its name alone."""
    from driverows import fet
    from driverows.primitives import structure_gds
    gds = structure_gds(name)
    if not gds.exists():
        raise DriverowsError(f"{gds} missing: run `make prims` first")
    return lvs_structure(gds, f"{name}__between_taps", fet.reference_netlist(name), name, name)


def run_all(cells, primitives):
    xschem_settings()
    with ThreadPoolExecutor(max_workers=jobs()) as pool:
        return list(pool.map(lvs_cell, cells)) + list(pool.map(lvs_primitive, primitives))


def write_report(results, path):
    """Every result (library cells, then primitives) as one row; no timings, so the committed
    report only changes when a verdict does."""
    lines = ["# LVS report", "", "netgen on the Magic extraction vs the xschem batch netlist "
             "(library cells) or the netlist made from the name (FET primitives, as test structures "
             "between taps). Generated by `make lvs` and by `make test`.", "",
             f"{sum(r['ok'] for r in results)}/{len(results)} match.", "",
             "| cell | result |", "|---|---|"]
    lines += [f"| {r['cell']} | {r['result']} |" for r in results]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("cells", nargs="*")
    ap.add_argument("--gds", default=None, help="layout of the one CELL given (default: build/gds/CELL.gds)")
    ap.add_argument("--report", default=None)
    args = ap.parse_args(argv)
    try:
        from driverows.primitives import family
        cells = args.cells or registry.cell_names()
        for c in cells:
            registry.load(c)
        if args.gds:
            if len(args.cells) != 1:
                raise DriverowsError("--gds needs exactly one CELL")
            results = [lvs_cell(cells[0], gds=args.gds, tag=f"{cells[0]}.given")]
        else:
            results = run_all(cells, [] if args.cells else family())
    except DriverowsError as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 2
    if args.report:
        write_report(results, args.report)
    for r in results:
        print(f"{r['cell']:24s} {r['result']}")
    return 0 if all(r["ok"] for r in results) else 1


if __name__ == "__main__":
    sys.exit(main())
