"""Characterisation: our own ngspice 45 runs on extracted netlists (with parasitic caps).

Testbench (char/*.spi), measure file (char/*.meas) and the cell's spec YAML stay apart, as in
the reference tutorial's cicsim flow. A simulation is skipped when the SHA-256 of all it reads
(netlist, bench text with its axes/corner/supply, model file, ngspice version) is unchanged;
raw files are kept in the cache so --no-run redoes only the measurements; --no-sha forces a
rerun. Results live outside git ($DRIVEROWS_CACHE, default ~/.cache/driverows).

Usage: python -m driverows.char [--corners tt_025C_3v30,ss_100C_3v30] [--no-run] [--no-sha]
                                [--reltol R] [cell ...]
"""
import argparse
import hashlib
import itertools
import json
import os
import re
import shutil
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import yaml

from . import DESIGN_DIR, ROOT, DriverowsError, jobs, registry
from .extract import sim_netlist
from .netlist import subckt_ports
from .tech import pdk_root

CHAR_DIR = ROOT / "char"
LIB_DIR = ROOT / "lib"
CACHE = Path(os.environ.get("DRIVEROWS_CACHE", Path.home() / ".cache" / "driverows")) / "char"
CI_CORNERS = ("tt_025C_3v30", "ss_100C_3v30")
T_RISE_NS, HOLD_NS, TSTEP_NS = 1.0, 12.0, 0.02
SLEW_LO, SLEW_HI = 0.2, 0.8          # output transition thresholds (fractions of VPWR)


def _yaml(path, what):
    try:
        return yaml.safe_load(Path(path).read_text())
    except FileNotFoundError:
        raise DriverowsError(f"{what} {path} not found") from None


def corners():
    return _yaml(CHAR_DIR / "corners.yaml", "corner table")


def corner(name):
    table = corners()
    if name not in table:
        raise DriverowsError(f"unknown corner '{name}' (known: {', '.join(table)})")
    return table[name]


def axes(drive):
    a = _yaml(CHAR_DIR / "axes.yaml", "axes table")
    return list(a["input_transition_ns"]), [round(c * drive, 6) for c in a["load_pf_per_drive"]]


def fill(template, **kw):
    text = template
    for k, v in kw.items():
        text = text.replace(f"@{k}@", str(v))
    left = re.findall(r"@(\w+)@", text)
    if left:
        raise DriverowsError(f"template placeholders not filled: {sorted(set(left))}")
    return text


def spec(cell, path=None):
    """The cell's spec YAML, checked: present, and min <= typ <= max for every entry."""
    path = Path(path) if path else DESIGN_DIR / f"{cell}.yaml"
    if not path.is_file():
        raise DriverowsError(f"cell '{cell}' has no spec YAML ({path.name})")
    data = yaml.safe_load(path.read_text()) or {}
    for key, rng in (data.get("spec") or {}).items():
        if isinstance(rng, dict) and "min" in rng and "max" in rng:
            lo, hi, typ = rng["min"], rng["max"], rng.get("typ", rng["min"])
            if not lo <= typ <= hi:
                raise DriverowsError(f"{path.name}: spec '{key}' has min {lo} / typ {typ} / max {hi} out of order")
    return data


def drive(cell):
    tail = cell.rsplit("_", 1)[-1]
    return int(tail) if tail.isdigit() else 1


# ---- logic functions (Liberty syntax: ! & | ^ and parentheses) ----
def evaluate(function, values):
    expr = function.replace("!", " not ").replace("&", " and ").replace("|", " or ").replace("^", " != ")
    return int(bool(eval(expr, {"__builtins__": {}}, {k: bool(v) for k, v in values.items()})))


def arcs(meta):
    """[(input, output, sense, {other input: level})] with a sensitising assignment each.
    An input that can move the output both ways (mux2's S) is non_unate: it is measured
    with the first assignment that makes it positive, and its tables say so."""
    out = []
    if meta.get("sequential"):   # their arcs are edges and constraints: driverows.seqchar
        return out
    inputs = list(meta["inputs"])
    for o, fn in meta["outputs"].items():
        for pin in inputs:
            others = [p for p in inputs if p != pin]
            found = {}
            for combo in itertools.product((0, 1), repeat=len(others)):
                st = dict(zip(others, combo))
                lo, hi = evaluate(fn, {**st, pin: 0}), evaluate(fn, {**st, pin: 1})
                if lo != hi:
                    found.setdefault("positive_unate" if hi > lo else "negative_unate", st)
            if not found:
                continue
            if len(found) == 2:
                out.append((pin, o, "non_unate", found["positive_unate"]))
            else:
                (sense, st), = found.items()
                out.append((pin, o, sense, st))
    return out


# ---- netlists, hashing, running ----
def netlist(cell):
    """Magic extraction with parasitic caps (fresh Magic process), parallel fingers merged
    (driverows.netlist.merge_parallel), kept per cell."""
    from .build import cell_gds
    d = CACHE / "netlists" / cell
    d.mkdir(parents=True, exist_ok=True)
    gds = cell_gds(cell)
    if not gds.exists():
        raise DriverowsError(f"{gds} missing: run `make` first")
    # corners of one cell run side by side in threads: extract once per layout, never twice
    # into the same folder at the same time (a half-written netlist changes the content hash)
    with _NETLIST_LOCKS.setdefault(cell, threading.Lock()):
        key = (str(gds), gds.stat().st_mtime_ns)
        if _NETLISTS.get(cell, (None,))[0] != key or not _NETLISTS[cell][1].exists():
            _NETLISTS[cell] = (key, sim_netlist(gds, cell, d))
        return _NETLISTS[cell][1]


_NETLIST_LOCKS, _NETLISTS = {}, {}


_IDENTITY = []


def model_identity():
    if not _IDENTITY:
        lib = pdk_root() / "libs.tech" / "combined" / "sky130.lib.spice"
        ver = subprocess.run(["ngspice", "-v"], capture_output=True, text=True).stdout.strip()
        _IDENTITY.append(f"{lib}\n{hashlib.sha256(lib.read_bytes()).hexdigest()}\n{ver}")
    return _IDENTITY[0]


def _ngspice(deck_text, workdir, name):
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / name).write_text(deck_text)
    spinit = pdk_root() / "libs.tech" / "ngspice" / "spinit"
    if spinit.exists() and not (workdir / ".spiceinit").exists():
        shutil.copy(spinit, workdir / ".spiceinit")
    res = subprocess.run(["ngspice", "-b", name], cwd=workdir, capture_output=True, text=True, timeout=3600)
    return res.stdout + res.stderr


def _hash(*parts):
    h = hashlib.sha256()
    for p in parts:
        h.update(str(p).encode())
        h.update(b"\0")
    return h.hexdigest()[:20]


RUNS = {"simulated": 0, "cached": 0}   # per process, for the CI time table


def simulate(deck, net_text, workdir_root, opts):
    """Run `deck` unless its hash is cached (or --no-sha); with --no-run, require the cache."""
    key = _hash(deck, net_text, model_identity())
    d = workdir_root / key
    done = d / "done"
    if opts.get("no_run"):
        if not done.exists():
            raise DriverowsError(f"--no-run: no kept results for {workdir_root.name} ({key}); run without --no-run")
        return d, False
    if done.exists() and not opts.get("no_sha"):
        RUNS["cached"] += 1
        return d, False
    RUNS["simulated"] += 1
    if d.exists():
        shutil.rmtree(d)
    log = _ngspice(deck, d, "bench.spi")
    (d / "bench.log").write_text(log)
    done.write_text(time.strftime("%F %T"))
    return d, True


def _common(cell, cname, net, opts):
    c = corner(cname)
    lib = pdk_root() / "libs.tech" / "combined" / "sky130.lib.spice"
    reltol = opts.get("reltol")
    return {"cell": cell, "corner": cname, "corner_model": c["model"], "lib": lib, "netlist": net,
            "temp": c["temp"], "vdd": c["vdd"], "options": f"reltol={reltol}" if reltol else "",
            "ports": " ".join({"VPB": "VPWR", "VNB": "VGND"}.get(p, p) for p in subckt_ports(net, cell))}


def _static(vdd, levels, prefix="VS"):
    return "\n".join(f"{prefix}_{p} {p} 0 {vdd * v}" for p, v in levels.items())


def run_arc(cell, cname, arc, net, opts, points=None):
    """Simulate (or reuse) and measure one arc on its table grid; returns the tables."""
    pin, out, sense, st = arc
    base = _common(cell, cname, net, opts)
    vdd = base["vdd"]
    slews, loads = axes(drive(cell))
    grid = points or [(i, j, s, c) for i, s in enumerate(slews) for j, c in enumerate(loads)]
    t_fall = T_RISE_NS + HOLD_NS
    tstop = T_RISE_NS + 2 * HOLD_NS
    point_tpl = (CHAR_DIR / "comb_arc_point.spi").read_text()
    pts = "\n".join(fill(point_tpl, slew=s, load=round(c * 1000, 6), tstep=TSTEP_NS, tstop=tstop,
                         raw=f"p_{i}_{j}.raw", **{"in": pin, "out": out}) for i, j, s, c in grid)
    deck = fill((CHAR_DIR / "comb_arc.spi").read_text(), **base, points=pts, **{"in": pin, "out": out},
                t_rise=f"{T_RISE_NS}n", t_fall=f"{t_fall}n", v_in0=0, v_in1=vdd,
                static_inputs=_static(vdd, st))
    tag = f"{cell}.{cname}.{pin}-{out}" + (".reltol" + str(opts["reltol"]) if opts.get("reltol") else "")
    d, ran = simulate(deck, Path(net).read_text(), CACHE / "runs" / tag, opts)
    # measurements, re-done from the kept raw files every time
    er, ef = ("fall", "rise") if sense == "negative_unate" else ("rise", "fall")
    frac = {"rise": (SLEW_LO, SLEW_HI), "fall": (SLEW_HI, SLEW_LO)}
    meas_tpl = (CHAR_DIR / "comb_arc.meas").read_text()
    meas_tpl = "\n".join(l for l in meas_tpl.splitlines() if not l.startswith("*"))
    lines = ["* measures", ".control"]
    for i, j, s, c in grid:
        lines += [f"load p_{i}_{j}.raw", f"echo POINT {i} {j}",
                  fill(meas_tpl, **{"in": pin.lower(), "out": out.lower()}, v50=vdd / 2, edge_r=er, edge_f=ef,
                       v_from_r=vdd * frac[er][0], v_to_r=vdd * frac[er][1],
                       v_from_f=vdd * frac[ef][0], v_to_f=vdd * frac[ef][1],
                       t_rise_win=T_RISE_NS - 0.1, t_fall_win=t_fall - 0.1, tstop=tstop)]
    lines += [".endc", ".end", ""]
    text = _ngspice("\n".join(lines), d, "measure.spi")
    vals, cur = {}, None
    for line in text.splitlines():
        m = re.match(r"POINT (\d+) (\d+)", line)
        if m:
            cur = (int(m.group(1)), int(m.group(2)))
            continue
        m = re.match(r"^(d_in_rise|d_in_fall|s_in_rise|s_in_fall|q_in_rise|q_in_fall)\s*=\s*([-+0-9.eE]+)", line)
        if m and cur:
            vals.setdefault(cur, {})[m.group(1)] = float(m.group(2))
    missing = [(i, j) for i, j, _, _ in grid if len(vals.get((i, j), {})) < 6]
    if missing:
        raise DriverowsError(f"{tag}: measurements missing at {missing[:3]} (see {d}/measure.spi)\n{text[-800:]}")
    return {"arc": arc, "sense": sense, "slews": slews, "loads": loads, "values": vals,
            "out_edge_after_rise": er, "ran": ran, "dir": str(d)}


def run_pincap(cell, cname, pin, st, net, opts):
    base = _common(cell, cname, net, opts)
    deck = fill((CHAR_DIR / "pincap.spi").read_text(), **base, **{"in": pin},
                static_inputs=_static(base["vdd"], st))
    d, _ = simulate(deck, Path(net).read_text(), CACHE / "runs" / f"{cell}.{cname}.cap_{pin}", opts)
    text = (d / "bench.log").read_text()
    q = [abs(float(v)) for v in re.findall(r"^q_(?:rise|fall)\s*=\s*([-+0-9.eE]+)", text, re.M)]
    if len(q) != 2:
        raise DriverowsError(f"{cell} {cname}: pin capacitance of {pin} not measured (see {d})")
    return sum(q) / 2 / base["vdd"] * 1e12   # pF


def run_leakage(cell, cname, inputs, net, opts):
    base = _common(cell, cname, net, opts)
    vdd = base["vdd"]
    state_tpl = (CHAR_DIR / "leakage_state.spi").read_text()
    states, blocks = list(itertools.product((0, 1), repeat=len(inputs))), []
    for k, st in enumerate(states):
        alter = "\n".join(f"alter VL_{p} dc={vdd * v}" for p, v in zip(inputs, st))
        blocks.append(fill(state_tpl, alter=alter, tag=f"leak_{k}"))
    deck = fill((CHAR_DIR / "leakage.spi").read_text(), **base,
                inputs_dc="\n".join(f"VL_{p} {p} 0 0" for p in inputs), states="\n".join(blocks))
    d, _ = simulate(deck, Path(net).read_text(), CACHE / "runs" / f"{cell}.{cname}.leakage", opts)
    text = (d / "bench.log").read_text()
    found = dict(re.findall(r"^leak_(\d+)\s*=\s*([-+0-9.eE]+)", text, re.M))
    if len(found) != len(states):
        raise DriverowsError(f"{cell} {cname}: leakage not measured for every state (see {d})")
    return [(dict(zip(inputs, st)), float(found[str(k)]) * vdd * 1e9) for k, st in enumerate(states)]  # nW


def characterise(cell, cname, opts):
    meta = registry.load(cell).CELL
    spec(cell)
    if not hasattr(registry.load(cell), "DEVICES") and not meta.get("inputs"):
        return {"cell": cell, "meta": meta, "physical_only": True}
    net = netlist(cell)
    if meta.get("sequential"):
        from .seqchar import characterise as characterise_sequential
        return characterise_sequential(cell, cname, opts, meta, net)
    if not meta.get("inputs"):   # ties and decaps: leakage and pins, no timing
        return {"cell": cell, "meta": meta, "static": True, "leakage": run_leakage(cell, cname, [], net, opts)}
    arc_list = arcs(meta)
    res = {"cell": cell, "meta": meta, "arcs": [], "pincap": {}, "leakage": None}
    for arc in arc_list:
        res["arcs"].append(run_arc(cell, cname, arc, net, opts))
    for pin, _, _, st in arc_list:
        if pin not in res["pincap"]:
            res["pincap"][pin] = run_pincap(cell, cname, pin, st, net, opts)
    res["leakage"] = run_leakage(cell, cname, list(meta["inputs"]), net, opts)
    return res


def characterise_all(cells, cnames, opts):
    """({corner: [result per cell, in the order of cells]}, {'simulated': n, 'cached': n}):
    one pool over every (corner, cell), the sequential cells first, since their constraint
    searches run round after round and would otherwise be the tail of the run."""
    seq_first = sorted(cells, key=lambda c: not registry.load(c).CELL.get("sequential"))
    tasks = [(cname, c) for c in seq_first for cname in cnames]
    before = dict(RUNS)
    with ThreadPoolExecutor(max_workers=jobs()) as pool:
        res = dict(zip(tasks, pool.map(lambda t: characterise(t[1], t[0], opts), tasks)))
    return ({cname: [res[(cname, c)] for c in cells] for cname in cnames},
            {k: RUNS[k] - before[k] for k in RUNS})


def main(argv=None):
    from .liberty import write_liberty
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("cells", nargs="*")
    ap.add_argument("--corners", default=",".join(CI_CORNERS))
    ap.add_argument("--no-run", action="store_true", help="redo measurements from kept results only")
    ap.add_argument("--no-sha", action="store_true", help="rerun simulations even when cached")
    args = ap.parse_args(argv)
    opts = {"no_run": args.no_run, "no_sha": args.no_sha}
    try:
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
            print(f"{cname}: {len(results)} cells -> {write_liberty(cname, results)}")
        print(f"{ran['simulated']} benches simulated, {ran['cached']} from cache, {time.monotonic() - t0:.1f} s")
    except DriverowsError as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
