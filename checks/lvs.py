"""LVS: netgen on Magic's extraction (a fresh Magic process: a GDS write or full DRC in the
same process drops the nfet_g5v0d10v5 from the .ext) against xschem's batch netlist.

Pin order. A cell has one pin order, its Verilog module's (design/<cell>.v: outputs, inputs,
then VPWR, further supplies, VGND, VPB, VNB). The symbol sets the .subckt line xschem writes;
Magic numbers the layout's port labels in that order before ext2spice. netgen pairs pins by
name, so a .subckt with two ports swapped still matches there; this check compares the
.subckt line of the schematic netlist and of the extracted layout with the Verilog order and
fails on a difference, naming the cell and both orders (a tool that writes positional instance
lines, a CDL netlist of a block, would otherwise mis-connect the cell unseen).

W, L and fingers. netgen compares every finger, not the sum of parallel fingers: it runs with a
run-time copy of the kit's sky130A_setup.tcl (written in the scratch folder, outside the
repository) that disables parallel combination of the g5v0d10v5 FETs, and on a copy of the
schematic netlist with each `m=N` instance written as N instances (Magic already extracts each
finger as a device of its own). The kit's tolerance then holds each finger: {w 0.01} {l 0.01},
1 % on W and on L. With the kit's setup as it stands netgen adds parallel fingers' W and compares
the sums, so one finger of sixteen made 14 % wider passes. The alternative, a comparison of our
own after netgen's match, would need netgen's device pairing, which its report does not give for
matching circuits (a per-model list of widths loses which device a finger belongs to); netgen
pairs the fingers itself (symmetric ones by property value first) and judges them with the kit's
own tolerance, so one number, the kit's, holds W and L on both sides.

A cell without devices (tap, fill) leaves netgen nothing to compare ("has no elements");
for those the verdict is the port lists, which must be equal.

netgen must run: a netgen that exits non-zero, or leaves no report or one without its final
result, is an error (exit 2), never a mismatch.

FET primitives (tech/primitives.yaml) are checked as their test structure (primitive
between taps) against a netlist built from the primitive's name alone (driverows.fet).

Usage: python -m checks.lvs [--report reports/lvs.md] [cell ...]
       (default: every library cell and every primitive)
       python -m checks.lvs CELL --gds LAYOUT.gds   (one cell's layout from another file)
       python -m checks.lvs CELL --schematic NETLIST --extracted NETLIST
                            (one cell's schematic or extracted netlist from another file)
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


def kit_setup():
    """The kit's netgen setup (sky130A_setup.tcl)."""
    setup = pdk_root() / "libs.tech" / "netgen" / "sky130A_setup.tcl"
    if not setup.is_file():
        raise DriverowsError(f"{setup}: the kit's netgen setup is missing")
    return setup


# the FETs whose fingers netgen compares one by one (the library's only transistors)
FINGER_DEVICES = ("sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5")


def finger_setup(outdir):
    """A run-time copy of the kit's setup, in outdir (outside the repository), that keeps the
    kit's every setting and then disables parallel combination of FINGER_DEVICES in both
    circuits: each finger is a device that netgen matches and holds to the kit's tolerance."""
    lines = ["", "# driverows: every g5v0d10v5 finger compared on its own (no parallel combination)",
             f"foreach dev {{{' '.join(FINGER_DEVICES)}}} {{",
             '    if {[lsearch $cells1 $dev] >= 0} { property "-circuit1 $dev" parallel disable }',
             '    if {[lsearch $cells2 $dev] >= 0} { property "-circuit2 $dev" parallel disable }', "}", ""]
    out = Path(outdir) / "setup.fingers.tcl"
    out.write_text(kit_setup().read_text() + "\n".join(lines))
    return out


MULT = re.compile(r"\s+(?:m|mult)\s*=\s*(\d+)\b", re.I)


def per_finger(text):
    """SPICE text with every instance that carries `m=N` (or `mult=N`) written as N instances of
    one finger each (named <name>_1 .. <name>_N), so netgen sees the fingers Magic extracts."""
    out = []
    for line in re.sub(r"\n\+", " ", text).splitlines():
        m = MULT.search(line)
        if not (line[:1] in "Xx" and m):
            out.append(line)
            continue
        one = MULT.sub("", line)
        name, rest = one.split(None, 1)
        out += [f"{name}_{k} {rest}" for k in range(1, int(m.group(1)) + 1)]
    return "\n".join(out) + "\n"


NETGEN_FINAL = "Final result"


def run_netgen(layout, schem, cell, schem_cell, outdir, setup):
    """netgen's report text of one comparison. A netgen that exits non-zero, leaves no report,
    an empty one or one without its final result is an error naming the tool and the report."""
    report = Path(outdir) / "netgen.out"
    log = Path(outdir) / "netgen.log"
    for f in (report, log):      # an earlier run's report is never read as this run's
        f.unlink(missing_ok=True)
    code, out = _run(["netgen", "-batch", "lvs", f"{layout} {cell}", f"{schem} {schem_cell}",
                      str(setup), str(report)], outdir)
    log.write_text(out or "")
    if code != 0:
        raise DriverowsError(f"netgen on {cell} exited {code} (no verdict; log {log})")
    text = report.read_text() if report.is_file() else ""
    if not text.strip():
        raise DriverowsError(f"netgen on {cell} exited 0 but left {'an empty' if report.is_file() else 'no'} "
                             f"report {report} (log {log})")
    if NETGEN_FINAL not in text:
        raise DriverowsError(f"{report}: netgen's report has no '{NETGEN_FINAL}' line (cut short; log {log})")
    return text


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


def finger_verdict(text):
    """(ok, result) of a cell's per-finger comparison (finger_setup, per_finger): every finger's
    W and L within the kit's tolerance and the circuits matched (netgen_match); a property error
    names the report's first device line that differs."""
    if netgen_match(text):
        return True, "match"
    if PROPERTY_ERRORS in text:
        first = next((ln.strip() for ln in text.splitlines() if re.search(r"\b[wl] circuit1:", ln)), "")
        return False, f"MISMATCH device properties (W or L past the kit's 1 %){': ' + first if first else ''}"
    return False, "MISMATCH (see netgen.out)"


def compare(layout, schem, cell, schem_cell, outdir):
    """netgen verdict: (ok, text). Match needs 'Circuits match uniquely.' and no property errors."""
    text = run_netgen(layout, schem, cell, schem_cell, outdir, finger_setup(outdir))
    return netgen_match(text), text


def lvs_structure(gds, top, reference_spice, ref_cell, tag):
    """LVS of a flattened test structure against a reference netlist written elsewhere."""
    gds_input.read_gds(gds, top)
    outdir = WORK / "lvs" / tag
    outdir.mkdir(parents=True, exist_ok=True)
    schem = outdir / f"{ref_cell}.ref.spice"
    schem.write_text(per_finger(reference_spice))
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


def pin_order_problems(cell, order, schem_ports, layout_ports):
    """[problem] of the two .subckt lines against the cell's pin order (its Verilog module's):
    each must list exactly those pins in that order. Empty when both do."""
    bad = []
    for what, ports in (("schematic", schem_ports), ("extracted layout", layout_ports)):
        if list(ports) != list(order):
            bad.append(f"{cell}: {what} .subckt pin order {' '.join(ports)} differs from the Verilog "
                       f"order {' '.join(order)}")
    return bad


def lvs_cell(cell, gds=None, tag=None, schematic=None, extracted=None):
    """{'cell', 'result': 'match'|'ports match (no devices)'|'MISMATCH ...', 'ok', 'report'}.
    gds: the layout (default build/gds/CELL.gds); schematic / extracted: a netlist of the cell
    read instead of xschem's or Magic's (a damaged copy)."""
    from driverows.build import cell_gds
    from driverows.views import verilog_ports
    order = verilog_ports(cell)
    outdir = WORK / "lvs" / (tag or cell)
    outdir.mkdir(parents=True, exist_ok=True)
    schem = Path(schematic) if schematic else xschem_netlist(cell, outdir)
    if extracted:
        layout = Path(extracted)
    else:
        gds = gds or cell_gds(cell)
        gds_input.read_gds(gds, cell)       # missing, empty, corrupt or without shapes: one-line error
        layout = magic_extract(gds, cell, outdir, ports=order)
    for p in (schem, layout):
        if not p.is_file():
            raise DriverowsError(f"{p}: no such netlist")
    fingers = outdir / f"{cell}.fingers.spice"
    fingers.write_text(per_finger(schem.read_text()))
    laid = outdir / f"{cell}.lay.fingers.spice"
    laid.write_text(per_finger(layout.read_text()))
    text = run_netgen(laid, fingers, cell, cell, outdir, finger_setup(outdir))
    schem_ports, layout_ports = subckt_ports(schem, cell), subckt_ports(layout, cell)
    if "has no elements" in text:
        ok, result = port_sets(layout_ports, schem_ports)
    else:
        ok, result = finger_verdict(text)
    order_bad = pin_order_problems(cell, order, schem_ports, layout_ports)
    if ok and order_bad:
        ok, result = False, "MISMATCH pin order: " + "; ".join(order_bad)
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
             "between taps), every finger compared on its own; each cell's .subckt pin order against "
             "its Verilog module's. Generated by `make lvs` and by `make test`.", "",
             f"{sum(r['ok'] for r in results)}/{len(results)} match.", "",
             "| cell | result |", "|---|---|"]
    lines += [f"| {r['cell']} | {r['result']} |" for r in results]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("cells", nargs="*")
    ap.add_argument("--gds", default=None, help="layout of the one CELL given (default: build/gds/CELL.gds)")
    ap.add_argument("--schematic", default=None, help="schematic netlist of the one CELL given (default: xschem's)")
    ap.add_argument("--extracted", default=None, help="extracted netlist of the one CELL given (default: Magic's)")
    ap.add_argument("--report", default=None)
    args = ap.parse_args(argv)
    try:
        from driverows.primitives import family
        cells = args.cells or registry.cell_names()
        for c in cells:
            registry.load(c)
        given = {k: v for k, v in (("gds", args.gds), ("schematic", args.schematic),
                                   ("extracted", args.extracted)) if v}
        if given:
            if len(args.cells) != 1:
                raise DriverowsError(f"--{' --'.join(given)} needs exactly one CELL")
            results = [lvs_cell(cells[0], tag=f"{cells[0]}.given", **given)]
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
