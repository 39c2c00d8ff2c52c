"""Sign-off of a routed block (block/<name>/, run by `make block` on the drvhv platform):

- DRC: the three decks (checks.drc) on the merged GDS;
- LVS: netgen, Magic's extraction of the merged GDS against OpenROAD's netlist with power
  pins (write_verilog -include_pwr_gnd) over our cells' xschem netlists;
- latch-up taps (checks.taps): every diffusion within latchup.2 of a tap of its kind;
- antennas: OpenROAD's check_antennas after detailed routing (the flow's log), and our own
  step-by-step KLayout check (checks.antenna) on the merged GDS with the same ratios;
- margin checker on what the router drew (the top cell's own shapes: wires and vias); the
  cells inside are margin-checked one by one between taps (the flat whole block takes the
  checker, whose spacing checks are quadratic, well over ten minutes);
- gate-level simulation of the routed netlist with the cells' Verilog models in iverilog
  against the block's RTL testbench;
- OpenSTA with parasitics at the corners of the block's timing spec (block/<design>/spec.yaml,
  read by checks.block_spec): one SPEF per corner extracted from the routed database with
  OpenRCX and the kit's rules file of its RC corner; worst setup slack at ss with max RC and at
  tt with nom, worst hold slack at ff with min RC and at tt with nom, and fmax at the setup
  corners with parasitics and with ideal wires;
- decaps: the decap instances the platform's filler put in the routed rows;
- cell usage: every cell of the library in the routed block;
- scan chains: each chain traced through its scan flops' scan-in pins (scan_chains).
Writes reports/block.md, naming the commit the figures come from and each timing figure's
corner and RC. A part that cannot run (the flow's results missing, a tool missing,
exiting non-zero or printing nothing, an output it did not write, a figure that is not a number)
is one error line naming the file or tool, and exit 2, with no report written.

Usage: python -m checks.block [--design counter8] [--report reports/block.md] [--flow DIR]
       (`make block DESIGN=gcd`: ORFS's gcd, hierarchical, -> reports/block_gcd.md;
       --flow: the flow's folder, default build/block/<design>)
"""
import argparse
import math
import re
import sys
import time
from pathlib import Path

from driverows import BUILD_DIR, DESIGN_DIR, ROOT, DriverowsError, registry, tools
from driverows.characterise.liberty import lib_path
from driverows.tech import pdk_root

from . import antenna, block_spec, drc, lvs, margin, taps
from .drc import WORK

BLOCK_DIR = ROOT / "block"
FLOWS = {}      # design -> its flow folder where it is not build/block/<design> (--flow)


def flow_dir(design):
    return Path(FLOWS.get(design, BUILD_DIR / "block" / design))


def results(design):
    d = flow_dir(design) / "results" / "drvhv" / design / "base"
    if not (d / "6_final.gds").is_file():
        raise DriverowsError(f"{d}/6_final.gds missing: run `make block` first")
    return d


def _run(cmd, cwd, timeout=1800):
    return tools.run(cmd, cwd=cwd, timeout=timeout)


def openroad_antennas(design):
    """Net violations OpenROAD's check_antennas reported after detailed routing (the flow's
    5_2 route log), or None when the log holds no such line."""
    log = flow_dir(design) / "logs" / "drvhv" / design / "base" / "5_2_route.log"
    found = re.findall(r"ANT-0002\] Found (\d+) net violations", log.read_text()) if log.exists() else []
    return int(found[-1]) if found else None


def antenna_problems(result):
    """The block's antenna verdict: [text], empty when OpenROAD's check_antennas found 0 net
    violations and our step-by-step check (checks.antenna) listed none. OpenROAD's count missing
    (its log held no such line: the check did not run) or not a whole number is an error."""
    n = result["openroad"]
    if isinstance(n, bool) or not isinstance(n, int) or n < 0:
        raise DriverowsError(f"block antennas: OpenROAD's net violation count is {n!r} (check_antennas not run?)")
    out = [f"OpenROAD check_antennas: {n} net violations"] if n != 0 else []
    return out + [f"{layer} at ({x:.3f}, {y:.3f})" for layer, x, y in result["violations"]]


def power_netlist(design, work):
    out = work / f"{design}_pwr.v"
    (work / "wv.tcl").write_text(f"read_db {results(design) / '6_final.odb'}\n"
                                 f"write_verilog -include_pwr_gnd {out}\nexit\n")
    tools.clear(out)      # an earlier run's netlist is never read as this one's
    code, log = _run(["openroad", "-no_init", "-exit", str(work / "wv.tcl")], work)
    tools.expect("openroad", code, log, work / "wv.log", "wv.tcl (write_verilog)", outputs=[out], prints=False)
    return out


def routing_only(gds, design, out):
    """A copy of the block's top cell without its instances: the router's wires and vias."""
    import klayout.db as kdb
    src = kdb.Layout()
    src.read(str(gds))
    dst = kdb.Layout()
    dst.dbu = src.dbu
    top = dst.create_cell(design)
    for li in src.layer_indexes():
        info = src.get_info(li)
        top.shapes(dst.layer(info)).insert(src.top_cell().shapes(li))
    dst.write(str(out))
    return out


def usage(netlist):
    text = Path(netlist).read_text()
    return {c: len(re.findall(rf"^\s*{c}\s", text, re.M)) for c in registry.cell_names()}


def scan_chains(netlist):
    """The scan chains of a netlist: {'chains': [[instance, ...] from scan-in to scan-out],
    'problems': [...]}. Every instance of a scan flop (a cell whose CELL['sequential'] names
    'scan') is followed from its scan_in pin's net back to the flop driving it; a chain starts at
    a flop whose scan_in net no scan flop drives. Problems: a flop on no chain (a loop) and a
    flop whose scan_enable net differs from the others'."""
    text = Path(netlist).read_text()
    scan_cells = {c: registry.load(c).CELL["sequential"]["scan"] for c in registry.cell_names()
                  if (registry.load(c).CELL.get("sequential") or {}).get("scan")}
    flops = {}
    for m in re.finditer(rf"^\s*({'|'.join(scan_cells) or '$^'})\s+(\S+)\s*\((.*?)\);", text, re.M | re.S):
        pins = dict(re.findall(r"\.(\w+)\(\s*([^()]*?)\s*\)", m.group(3)))
        scan = scan_cells[m.group(1)]
        flops[m.group(2)] = {"si": pins.get(scan["scan_in"]), "se": pins.get(scan["scan_enable"]), "q": pins.get("Q")}
    by_q = {f["q"]: name for name, f in flops.items()}
    nxt = {by_q[f["si"]]: name for name, f in flops.items() if f["si"] in by_q}
    chains, seen = [], set()
    for name, f in sorted(flops.items()):
        if f["si"] in by_q:
            continue
        chain = [name]
        while chain[-1] in nxt and nxt[chain[-1]] not in chain:
            chain.append(nxt[chain[-1]])
        chains.append(chain)
        seen |= set(chain)
    problems = [f"{n}: on no chain (a scan loop)" for n in sorted(set(flops) - seen)]
    enables = {f["se"] for f in flops.values()}
    if len(enables) > 1:
        problems.append(f"scan flops on {len(enables)} scan-enable nets: {sorted(map(str, enables))}")
    return {"chains": chains, "problems": problems}


DECAP = re.compile(r"^drvhv_decap_\d+$")
FILLER_PREFIX = "FILLER_"     # the instance names the platform's filler gives (fill_rows.tcl)


def decap_counts(netlist):
    """{decap cell: [instances, of which the filler's]} of a netlist: the decaps in the routed
    rows, those the platform's filler placed (instance names FILLER_*) apart from those the RTL
    instantiates."""
    text = Path(netlist).read_text()
    out = {}
    for c in sorted(filter(DECAP.match, registry.cell_names())):
        names = re.findall(rf"^\s*{c}\s+(\S+)\s*\(", text, re.M)
        out[c] = [len(names), sum(n.lstrip("\\").startswith(FILLER_PREFIX) for n in names)]
    return out


def run_commit():
    """The commit the sign-off runs on (short hash), 'with uncommitted changes' when a tracked
    file outside reports/ differs from it (the reports are what the run writes)."""
    import subprocess
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                              check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".", ":!reports"],
                               cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
    except (subprocess.CalledProcessError, FileNotFoundError) as exc:
        raise DriverowsError(f"git in {ROOT}: the commit of the run cannot be named ({exc})") from None
    if not re.fullmatch(r"[0-9a-f]{7,40}", head):
        raise DriverowsError(f"git rev-parse in {ROOT} printed {head!r}, not a commit")
    return head + (" with uncommitted changes" if dirty else "")


def without_empty_cells(netlist, out):
    """The netlist without instances of cells that hold no devices (tap, fill): Magic's
    extraction has nothing of them, and netgen would count them as black boxes."""
    empty = {c for c in registry.cell_names() if not hasattr(registry.load(c), "DEVICES")
             and not registry.load(c).CELL.get("inputs") and not registry.load(c).CELL.get("diode")}
    text = Path(netlist).read_text()
    text = re.sub(rf"^\s*({'|'.join(sorted(empty))})\s+\S+\s*\(.*?\);\s*$", "", text, flags=re.M | re.S)
    Path(out).write_text(text)
    return out


def with_supply_ports(netlist, top, out):
    """A powered netlist netgen can compare with the flat extraction, flat or hierarchical.
    OpenROAD writes a hierarchical block's submodules with their cells' supply pins on local
    wires (`wire VDD;`), cut off from the top's supplies. Make every such wire that is a supply
    port of the top a port of its module too, and connect it at each instance, so the flat
    extraction and the hierarchical netlist join the same supply nets (netgen then flattens
    the submodules, which the layout does not have)."""
    # escaped identifiers (a submodule named \ALU_..[14:0].. with a port \CO[15]) become plain
    # ones: netgen reads \CO[15] as a bus bit and leaves the port unconnected
    text = re.sub(r"\\(\S+)(\s)", lambda m: "esc_" + re.sub(r"\W", "_", m.group(1)) + m.group(2),
                  Path(netlist).read_text())
    modules = {m.group(1): m for m in re.finditer(r"^module\s+(\S+)\s*\((.*?)\);(.*?)^endmodule", text,
                                                     re.M | re.S)}
    if top not in modules:
        raise DriverowsError(f"{netlist}: no module {top}")
    supplies = re.findall(r"^\s*inout\s+(\S+)\s*;", modules[top].group(3), re.M)
    fixed = {}
    for name, m in modules.items():
        if name == top:
            continue
        local = [n for n in supplies if re.search(rf"^\s*wire\s+{re.escape(n)}\s*;", m.group(3), re.M)]
        if local:
            fixed[name] = local
    for name, nets in fixed.items():
        m = modules[name]
        body = m.group(3)
        for n in nets:
            body = re.sub(rf"^(\s*)wire(\s+{re.escape(n)}\s*;)", r"\1inout\2", body, count=1, flags=re.M)
        header = f"module {name} ({m.group(2)},\n    " + ",\n    ".join(nets) + ");"
        text = text.replace(m.group(0), header + body + "endmodule", 1)
    for name, nets in fixed.items():     # every instance of a fixed module: connect its new ports
        conn = "".join(f".{n}({n}),\n    " for n in nets)
        text = re.sub(rf"^(\s*{re.escape(name)}\s+\S+\s*\()", lambda k: k.group(1) + conn, text, flags=re.M)
    Path(out).write_text(text)
    return out, sorted(fixed)


def block_lvs(design, work, netlist):
    """netgen LVS of the block, a hierarchical netlist's submodules given supply ports first."""
    netlist, hier = with_supply_ports(netlist, design, work / f"{design}_supplies.v")
    netlist = without_empty_cells(netlist, work / f"{design}_lvs.v")
    cells = work / "cells.spice"
    parts = []
    for c in registry.cell_names():
        d = work / "cells" / c
        d.mkdir(parents=True, exist_ok=True)
        parts.append(lvs.xschem_netlist(c, d).read_text())
    cells.write_text("\n".join(parts))
    tools.clear(work / f"{design}.lay.spice")     # Magic's netlist of an earlier run
    layout = lvs.magic_extract(results(design) / "6_final.gds", design, work)
    setup = pdk_root() / "libs.tech" / "netgen" / "sky130A_setup.tcl"
    report = work / "netgen.out"
    (work / "lvs.tcl").write_text(f"set c1 [readnet spice {layout}]\nset c2 [readnet spice {cells}]\n"
                                  f"readnet verilog {netlist} $c2\n"
                                  f'lvs "$c1 {design}" "$c2 {design}" {setup} {report}\nquit\n')
    tools.clear(report)
    code, log = _run(["netgen", "-batch", "source", str(work / "lvs.tcl")], work)
    tools.expect("netgen", code, log, work / "netgen.log", "lvs.tcl", outputs=[report], prints=False)
    text = report.read_text()
    ok = lvs.netgen_match(text, whole_netlist=True)
    return {"ok": ok, "report": str(report), "tail": text[-1500:], "submodules": hier}


def gls(design, work):
    tb = BLOCK_DIR / design / f"{design}_tb.v"
    models = [str(DESIGN_DIR / f"{c}.v") for c in registry.cell_names()]
    exe = work / "gls.vvp"
    tools.clear(exe)      # an earlier run's simulation is never run as this one's
    # USE_POWER_PINS: the routed netlist wires a level shifter's LVPWR (a routed net, not a
    # rail); the other supply pins are left unconnected, which the functional models ignore
    code, log = _run(["iverilog", "-o", str(exe), "-DGLS", "-DUSE_POWER_PINS", str(tb),
                      str(results(design) / "6_final.v"), *models], work)
    tools.expect("iverilog", code, log, work / "gls_iverilog.log", f"the routed {design}", outputs=[exe],
                 prints=False)
    code, out = _run(["vvp", "-n", str(exe)], work)
    # the testbenches end in $finish: vvp exits 0 whether the checks pass or fail, so a non-zero
    # exit, or nothing printed, is the simulator failing, not the block
    tools.expect("vvp", code, out, work / "gls.log", f"the routed {design}'s testbench")
    return {**gls_verdict(code, out, GLS_CHECKS.get(design, 1)), "log": out[-1500:]}


# CHECK lines a design's testbench prints when it runs to its end on the routed netlist (gcd: one per
# pair of its 24; counter8: its 32 RTL checks and 3 of the routed netlist's own)
GLS_CHECKS = {"gcd": 24, "counter8": 35}


def gls_verdict(code, out, least=1):
    """The gate-level simulation's verdict from vvp's exit code and output: {'ok', 'checks',
    'failed': ['<name> <n>' of each CHECK that failed]}. It passes when vvp exits 0, the testbench
    printed at least `least` `CHECK <name> <n> PASS|FAIL` lines, every one PASS, and it printed GLS PASS."""
    checks = re.findall(r"^CHECK (\w+) (\d+) (PASS|FAIL)", out, re.M)
    failed = [f"{name} {n}" for name, n, s in checks if s != "PASS"]
    return {"ok": code == 0 and bool(checks) and len(checks) >= least and not failed and "GLS PASS" in out,
            "checks": len(checks), "failed": failed}


def extract_spef(design, rules, work):
    """The routed block's parasitics at an RC corner: OpenRCX on the flow's final database with
    the kit's rules file of that corner (rules.openrcx.<kit>.<rc>.<flavour>), written as SPEF."""
    rules = Path(rules)
    if not rules.is_file():
        raise DriverowsError(f"{rules} missing: the kit's OpenRCX rules file")
    rc = rules.name.split(".")[-2]
    out = work / f"{design}_{rc}.spef"
    tcl = work / f"rcx_{rc}.tcl"
    tcl.write_text(f"read_db {results(design) / '6_final.odb'}\ndefine_process_corner -ext_model_index 0 X\n"
                   f"extract_parasitics -ext_model_file {rules}\nwrite_spef {out}\nexit\n")
    tools.clear(out)      # an earlier run's SPEF is never read as this one's
    code, log = _run(["openroad", "-no_init", "-exit", str(tcl)], work)
    tools.expect("openroad", code, log, tcl.with_suffix(".log"), f"{tcl.name} (OpenRCX, {rules.name})",
                 outputs=[out])
    return out


def _sta_reads(design, corner, spef):
    """OpenSTA's commands that load the routed block at a corner: the corner's Liberty (and the
    level shifters' at the same corner with LVPWR 1.8 V), the netlist, the SDC, the SPEF."""
    libs = [lib_path(corner)] + [lib_path(f"{corner}_lv1v80")] * lib_path(f"{corner}_lv1v80").exists()
    return ("".join(f"read_liberty {lib}\n" for lib in libs) + f"read_verilog {results(design) / '6_final.v'}\n"
            f"link_design {design}\nread_sdc {results(design) / '6_final.sdc'}\nread_spef {spef}\n")


def sta_hold(design, corner, work, spef):
    """Worst hold slack at a corner with the routed block's parasitics (OpenSTA's worst_slack
    -min, the least over every path), and the nets the SPEF left without parasitics."""
    tcl = work / f"sta_hold_{corner}.tcl"
    tcl.write_text(_sta_reads(design, corner, spef) + "set h [sta::worst_slack -min]\nputs \"HOLD $h\"\n" +
                   ANNOTATION_TCL + "report_checks -path_delay min -format full\nexit\n")
    code, out = _run(["sta", "-no_init", "-no_splash", "-exit", str(tcl)], work)
    log = tcl.with_suffix(".log")
    tools.expect("sta", code, out, log, tcl.name)
    lines = re.findall(r"^HOLD (.*)$", out, re.M)
    try:       # one line, a finite number (a garbled one is never half read)
        (slack,) = (float(v) for v in lines)
    except ValueError:
        slack = float("nan")
    if not math.isfinite(slack):
        raise DriverowsError(f"OpenSTA on {design} at {corner}: no hold slack read from {lines[:2]!r} (log {log})")
    return {"slack": slack, "unannotated": unannotated(out, log)}


# the drivers OpenSTA's report_parasitic_annotation lists as without parasitics, but for those
# whose output is connected to no net (the clock tree's dummy loads): nothing to annotate there
ANNOTATION_TCL = """sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set listed [sta::redirect_string_end]
set bare 0
foreach line [split $listed "\\n"] {
  if {[regexp {^ (\\S+)$} $line -> name]} {
    set pin [get_pins -quiet $name]
    if {[llength $pin] != 1} { incr bare; continue }
    set net [get_nets -quiet -of_objects $pin]
    if {$net ne "NULL" && [llength $net] > 0} { incr bare }
  }
}
if {[regexp {Found (\\d+) unannotated drivers} $listed]} { puts "UNANNOTATED $bare" }
"""


def unannotated(out, log):
    """Drivers on a net that OpenSTA found without parasitics (a SPEF whose net names the
    netlist does not hold leaves those wires ideal)."""
    lines = re.findall(r"^UNANNOTATED (\d+)$", out, re.M)
    if len(lines) != 1:
        raise DriverowsError(f"OpenSTA printed no parasitic annotation count (log {log})")
    return int(lines[0])


def sta(design, corner, work, spef=None):
    """Worst setup slack and fmax at a corner: cells from the corner's Liberty (and the level
    shifters' at the same corner with LVPWR 1.8 V), wires ideal, or (spef) the routed block's
    OpenRCX parasitics."""
    sdc = results(design) / "6_final.sdc"
    tcl = work / f"sta_{corner}{'_spef' if spef else ''}.tcl"
    libs = [lib_path(corner)] + [lib_path(f"{corner}_lv1v80")] * lib_path(f"{corner}_lv1v80").exists()
    tcl.write_text("".join(f"read_liberty {lib}\n" for lib in libs) + f"read_verilog {results(design) / '6_final.v'}\n"
                   f"link_design {design}\nread_sdc {sdc}\n" + (f"read_spef {spef}\n" if spef else "") +
                   "set p [get_property [lindex [all_clocks] 0] period]\nset s [sta::worst_slack -max]\n"
                   'puts "PERIOD $p SLACK $s"\nreport_checks -path_delay max -format full\nexit\n')
    code, out = _run(["sta", "-no_init", "-no_splash", "-exit", str(tcl)], work)
    m = re.search(r"PERIOD ([0-9.eE+-]+) SLACK ([0-9.eE+-]+)", out)
    log = tcl.with_suffix(".log")
    tools.expect("sta", code, out, log, tcl.name)
    if not m:
        raise DriverowsError(f"OpenSTA on {design} at {corner} printed no 'PERIOD p SLACK s' line (log {log})")
    line = out[m.start():].split("\n", 1)[0].strip()
    try:       # the whole line, every figure a finite number (a garbled one is never half read)
        period, slack = (float(v) for v in re.fullmatch(r"PERIOD (\S+) SLACK (\S+)", line).groups())
    except (AttributeError, ValueError):
        period = slack = float("nan")
    if not (math.isfinite(period) and math.isfinite(slack)) or period == slack:
        raise DriverowsError(f"OpenSTA on {design} at {corner}: unparsed line {line[:100]!r} (log {log})")
    return {"period": period, "slack": slack, "fmax_mhz": 1000.0 / (period - slack)}


def _figure(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value != value \
            or value in (float("inf"), float("-inf")):
        raise DriverowsError(f"block STA: {what} is {value!r}, not a number")
    return float(value)


def sta_problems(sta, sta_spef, hold):
    """The timing verdict of a routed block over its corners: [(corner, term, text)], empty when
    it passes. Terms: 'slack', the worst setup slack with the routed block's parasitics must be
    above 0 ns (exactly 0 fails: the block meets its clock with some margin, and OpenSTA's slack
    is a rounded figure, so a 0 may hide a small negative); 'fmax', fmax with parasitics must be
    below fmax with ideal wires (equal fails: parasitics that slow nothing were not read); 'hold',
    the worst hold slack with parasitics must be above 0 ns (exactly 0 fails, as for setup).
    sta and sta_spef are {corner: {'slack': ns, 'fmax_mhz': MHz}} over the same corners, hold
    {corner: {'slack': ns}}; no corner, a missing figure, or one that is not a finite number, is
    an error."""
    if not sta_spef or set(sta) != set(sta_spef):
        raise DriverowsError(f"block STA: corners {sorted(sta)} without parasitics, {sorted(sta_spef)} with")
    if not hold:
        raise DriverowsError("block STA: no corner with a hold slack")
    out = []
    for corner in sorted(sta_spef):
        slack = _figure(sta_spef[corner]["slack"], f"{corner} slack with parasitics")
        fmax = _figure(sta_spef[corner]["fmax_mhz"], f"{corner} fmax with parasitics")
        ideal = _figure(sta[corner]["fmax_mhz"], f"{corner} fmax with ideal wires")
        if not slack > 0:
            out.append((corner, "slack", f"{corner}: worst setup slack {slack:.3f} ns with parasitics"))
        if not fmax < ideal:
            out.append((corner, "fmax", f"{corner}: fmax {fmax:.3f} MHz with parasitics, not below "
                                        f"{ideal:.3f} MHz with ideal wires"))
    for corner in sorted(hold):
        slack = _figure(hold[corner]["slack"], f"{corner} hold slack with parasitics")
        if not slack > 0:
            out.append((corner, "hold", f"{corner}: worst hold slack {slack:.3f} ns with parasitics"))
    return out


def unused_cells(usage, cells=None):
    """The library cells a netlist's usage {cell: instances} holds no instance of (every cell of
    the registry, or `cells`). A cell missing from the usage, or a count that is not a whole number
    >= 0, is an error."""
    out = []
    for c in (registry.cell_names() if cells is None else cells):
        n = usage[c]
        if isinstance(n, bool) or not isinstance(n, int) or n < 0:
            raise DriverowsError(f"block usage: {c} count {n!r}")
        if n < 1:
            out.append(c)
    return out


def run(design):
    work = WORK / "block" / design
    work.mkdir(parents=True, exist_ok=True)
    t0, times = time.monotonic(), {}
    gds = results(design) / "6_final.gds"
    res = {"design": design}
    res["drc"] = drc.run_all([gds])
    times["drc"] = time.monotonic() - t0
    res["taps"] = taps.tap_distances(gds, design)
    res["antenna"] = antenna.check_antennas(gds, design)
    res["antenna"]["openroad"] = openroad_antennas(design)
    net = power_netlist(design, work)
    res["usage"] = usage(net)
    res["scan"] = scan_chains(net)
    res["lvpwr_pins"] = len(re.findall(r"\.LVPWR\(LVPWR\)", Path(net).read_text()))   # shifters on the 1.8 V supply
    t = time.monotonic()
    res["lvs"] = block_lvs(design, work, net)
    times["lvs"] = time.monotonic() - t
    t = time.monotonic()
    res["margin"] = margin.check_gds(routing_only(gds, design, work / f"{design}_routing.gds"), design)
    times["margin"] = time.monotonic() - t
    t = time.monotonic()
    res["gls"] = gls(design, work)
    times["gls"] = time.monotonic() - t
    # the corners, their RC and what is timed there: the block's timing spec
    corners = block_spec.corners(design)
    res["rc"] = {c.corner: [c.rc, c.rcx_rules.name] for c in corners}
    setup = [c.corner for c in corners if "setup" in c.checks]
    spefs = {c.corner: extract_spef(design, c.rcx_rules, work) for c in corners}
    res["sta"] = {c: sta(design, c, work) for c in setup}
    res["sta_spef"] = {c: sta(design, c, work, spefs[c]) for c in setup}
    # every corner's SPEF read once with a hold run: the hold figure, and the nets it left bare
    mins = {c: sta_hold(design, c, work, spef) for c, spef in spefs.items()}
    bare = {c: m["unannotated"] for c, m in mins.items() if m["unannotated"]}
    if bare:
        raise DriverowsError(f"block STA: drivers without parasitics in the extracted SPEF {bare} "
                             f"(its net names do not match the netlist's; log {work}/sta_hold_*.log)")
    res["hold"] = {c.corner: {"slack": mins[c.corner]["slack"]} for c in corners if "hold" in c.checks}
    res["decaps"] = decap_counts(net)
    res["commit"] = run_commit()
    res["times"] = times
    return res


def write_report(res, path):
    d = res["design"]
    rep = flow_dir(d) / "reports" / "drvhv" / d / "base"
    util = ""
    logs = flow_dir(d) / "logs" / "drvhv" / d / "base"
    for f in sorted(rep.glob("6_*.rpt")) + sorted(logs.glob("6_*.log")):
        m = re.search(r"[Dd]esign area ([0-9.]+) u?m\^?2 ([0-9.]+)% utilization", f.read_text())
        if m:
            util = f"cell area {m.group(1)} µm², {m.group(2)} % utilisation of the core"
    lines = [f"# Routed block: {d}", "", "Written by `make block` (checks/block.py) from the OpenROAD-flow-scripts "
             f"run on our platform `platform/drvhv` (build/block/{d}/, not committed).", "",
             f"Every figure below is from the run at commit {res['commit']} (a later run that gives the same "
             "figures leaves this file as it is). Timing: each row names its Liberty corner and the RC corner "
             "of the OpenRCX rules its SPEF was extracted with.", "",
             f"Area: {util or 'see build/block/reports'}.", "", "| check | result |", "|---|---|"]
    for r in res["drc"]:
        lines.append(f"| DRC {r['check']} | {r['count']} |")
    t = res["taps"]
    lines.append(f"| latch-up: diffusions farther than {t['limit']:g} µm from a tap of their kind (worst n-diff "
                 f"{t['worst']['ndiff']:.2f} µm, p-diff {t['worst']['pdiff']:.2f} µm; longest run between taps "
                 f"{t['longest_run']:.2f} µm) | {len(t['far'])} |")
    a = res["antenna"]
    lines.append(f"| antennas: OpenROAD check_antennas net violations / our KLayout check (every step li1..met5, "
                 f"{a['gates']} gates) | {a['openroad'] if a['openroad'] is not None else 'not run'} / "
                 f"{len(a['violations'])} |")
    sub = res["lvs"].get("submodules")
    lines += [f"| LVS (netgen, Magic extraction vs OpenROAD netlist with power"
              f"{f', hierarchical: {len(sub)} submodule(s) given supply ports' if sub else ', flat'}) | "
              f"{'match' if res['lvs']['ok'] else 'MISMATCH'} |",
              f"| margin checker (a) / (b) | {len(res['margin']['a'])} / {len(res['margin']['b'])} |",
              f"| gate-level simulation (iverilog, routed netlist) | {'pass' if res['gls']['ok'] else 'FAIL'} "
              f"({res['gls']['checks']} checks) |"]
    corner = lambda c: f"{c} Liberty, {res['rc'][c][0]} RC ({res['rc'][c][1]})"     # noqa: E731
    for c, s in res["sta"].items():
        p = res["sta_spef"][c]
        lines.append(f"| OpenSTA setup, {corner(c)}: period {s['period']:g} ns, worst setup slack {p['slack']:.3f} ns "
                     f"with parasitics, {s['slack']:.3f} ns with ideal wires | fmax {p['fmax_mhz']:.1f} MHz with "
                     f"parasitics, {s['fmax_mhz']:.1f} MHz without |")
    for c, h in res["hold"].items():
        lines.append(f"| OpenSTA hold, {corner(c)}: worst hold slack with parasitics | {h['slack']:.3f} ns |")
    dc = res["decaps"]
    lines.append(f"| decaps in the routed rows ({', '.join(f'{c} {n}' for c, (n, _) in dc.items())}; the platform's "
                 f"filler, largest first, put {sum(f for _, f in dc.values())} of them where they fit) | "
                 f"{sum(n for n, _ in dc.values())} |")
    if res.get("lvpwr_pins"):
        lines.append(f"| second supply LVPWR (1.8 V domain): a block port, wired by the router to the level shifters' "
                     f"LVPWR pins; in the LVS above | {res['lvpwr_pins']} pins |")
    sc = res.get("scan") or {"chains": [], "problems": []}
    if sc["chains"]:
        name = lambda n: re.sub(r"^\\|\$_\w+$|\s", "", n)   # noqa: E731  (the RTL's register bit)
        order = "; ".join(" -> ".join(map(name, c)) for c in sc["chains"])
        lines.append(f"| scan chains (OpenROAD DFT after global placement; order from scan-in to scan-out, as the "
                     f"placement left them: {order}) | {len(sc['chains'])} chain(s), "
                     f"{sum(map(len, sc['chains']))} flops, {len(sc['problems'])} problems |")
    every = d == "counter8"    # the block built to hold every cell; others show what synthesis chose
    lines += ["", "## Cell usage" + (" (every library cell at least once)" if every else ""), "",
              "| cell | instances |", "|---|---|"]
    lines += [f"| {c} | {n} |" for c, n in res["usage"].items() if n or every]
    if every:
        lines += gcd_comparison()
    # no check times here: the report is committed and `make test` must leave the tree clean
    # (times are in the stage table, build/stages.tsv); for the same reason a run whose figures
    # are those of the report already there keeps it, commit line and all
    text = "\n".join(lines) + "\n"
    if not same_figures(path, text):
        from driverows.files import write_atomic
        write_atomic(path, text)


COMMIT_LINE = re.compile(r"^Every figure below is from the run at commit ([^(]*?) \(", re.M)


def same_figures(path, text):
    """True when the report at `path` holds `text` but for the commit its figures are named from."""
    path = Path(path)
    old = path.read_text() if path.is_file() else ""
    strip = lambda t: COMMIT_LINE.sub("", t)     # noqa: E731
    return bool(COMMIT_LINE.search(old)) and strip(old) == strip(text)


def report_commit(path):
    """The commit a written block report names for its figures; a report without its commit line
    is a DriverowsError naming the file."""
    m = COMMIT_LINE.search(Path(path).read_text()) if Path(path).is_file() else None
    if not m:
        raise DriverowsError(f"{path}: unreadable block report (no 'from the run at commit' line)")
    return m.group(1)


# gcd before the third-release cells (dfxtp_1, fa_1/ha_1 with the platform's adder
# map, clkbuf for CTS, mux4_1 ...), at ab5dc88 (reports/block_gcd.md then), at the same 20 ns clock
GCD_BEFORE = {"commit": "ab5dc88", "area_um2": 15177.0, "logic_cells": 392}
PHYSICAL = re.compile(r"^drvhv_(tap|fill_\d+|decap_\d+)$")


def report_figures(path):
    """(cell area µm², logic cell count) of a written block report (tap, fill and decap excluded).
    A missing report, one without its area line, or a cell-usage table that is missing, empty or
    holds a row other than `| drvhv_<cell> | <count> |` is a DriverowsError naming the file."""
    path = Path(path)
    if not path.is_file():
        raise DriverowsError(f"block report {path} missing: `make block DESIGN=<design>` writes it")
    text = path.read_text()
    area = re.search(r"cell area ([0-9]+(?:\.[0-9]+)?) µm²", text)
    # the table runs to the next blank line: a garbled row is an error, not the end of the table
    table = re.search(r"^## Cell usage[^\n]*\n\n\| cell \| instances \|\n\|---\|---\|\n(.*?)(?:\n\n|\n?\Z)", text,
                      re.M | re.S)
    rows = table.group(1).splitlines() if table else []
    usage = [re.fullmatch(r"\| (drvhv_\w+) \| (\d+) \|", r) for r in rows]
    bad = [r for r, m in zip(rows, usage) if not m]
    if not area or not rows or bad:
        what = "no 'cell area N µm²' line" if not area else \
            f"a cell-usage row that is not '| cell | count |': {bad[0]!r}" if bad else "no cell-usage table"
        raise DriverowsError(f"{path}: unreadable block report ({what})")
    return float(area.group(1)), sum(int(m.group(2)) for m in usage if not PHYSICAL.match(m.group(1)))


def smaller_than_before(area, cells, before=None):
    """gcd against GCD_BEFORE at the same clock: [text], empty when both its logic cell count and
    its cell area are below the figures before the third-release cells (equal fails: no smaller).
    A figure that is not a number is an error."""
    b = before or GCD_BEFORE
    area, cells = _figure(area, "cell area"), _figure(cells, "logic cell count")
    out = []
    if not cells < b["logic_cells"]:
        out.append(f"{cells:g} logic cells, not fewer than {b['logic_cells']} at {b['commit']}")
    if not area < b["area_um2"]:
        out.append(f"cell area {area:g} um2, not below {b['area_um2']:g} um2 at {b['commit']}")
    return out


def gcd_comparison():
    """Lines of reports/block.md: gcd's cell count and area before the third-release cells and now.
    reports/block_gcd.md missing or unreadable is a DriverowsError (never a dropped section)."""
    path = report_path("gcd")
    area, cells = report_figures(path)
    commit = report_commit(path)
    b = GCD_BEFORE
    return ["", "## gcd before and after the third-release cells", "",
            f"ORFS's gcd on this platform at the same 20 ns clock (reports/block_gcd.md): the plain flop "
            f"drvhv_dfxtp_1 in place of dfrtp_1 with a tied reset, fa_1 / ha_1 through the platform's adder map, "
            f"clkbuf in the clock tree.", "",
            "| | logic cells (tap, fill, decap excluded) | cell area µm² |", "|---|---|---|",
            f"| before ({b['commit']}) | {b['logic_cells']} | {b['area_um2']:.0f} |",
            f"| now (commit {commit}) | {cells} | {area:.0f} ({(area / b['area_um2'] - 1) * 100:+.1f} %) |"]


def report_path(design):
    """reports/block.md for counter8 (the block every cell is in), reports/block_<design>.md else."""
    return ROOT / "reports" / ("block.md" if design == "counter8" else f"block_{design}.md")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--design", default="counter8")
    ap.add_argument("--report", default=None, help="default: reports/block.md (counter8), reports/block_<design>.md")
    ap.add_argument("--flow", default=None, help="the flow's folder (default: build/block/<design>)")
    args = ap.parse_args(argv)
    args.report = args.report or str(report_path(args.design))
    try:
        if not (BLOCK_DIR / args.design).is_dir():
            raise DriverowsError(f"{BLOCK_DIR / args.design}: no such design (known: "
                                 f"{', '.join(sorted(p.name for p in BLOCK_DIR.iterdir() if p.is_dir()))})")
        if args.flow:
            FLOWS[args.design] = Path(args.flow)
        res = run(args.design)
        write_report(res, args.report)      # reads reports/block_gcd.md: missing or garbled is an error
        bad = drc.failures(res["drc"]) or taps.problems(res["taps"]) or antenna_problems(res["antenna"]) or \
            not res["lvs"]["ok"] or margin.failing(res["margin"]) or not res["gls"]["ok"] or res["scan"]["problems"] or \
            sta_problems(res["sta"], res["sta_spef"], res["hold"]) or \
            (args.design == "counter8" and unused_cells(res["usage"]))
    except DriverowsError as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 2
    print(Path(args.report).read_text())
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
