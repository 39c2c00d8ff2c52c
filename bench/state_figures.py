#!/usr/bin/env python3
"""Independent re-measurement of state-dependent and edge-case Liberty figures.

Writes reports/liberty_states.md. Imports nothing from driverows: it extracts each cell
with Magic itself (fresh process per cell), writes its own ngspice decks, makes its own
measurements from the raw waveforms (numpy), and reads the Liberty with the independent
audit's reader (checks/libaudit/libread.py and waves.py, which import nothing from driverows
either) and bilinear interpolation.

    .venv/bin/python bench/state_figures.py [--corner tt_025C_3v30] [--ss-corner ss_100C_3v30]

Figures (see the report for the full wording):
  1. non-unate arcs per sensitising state (mux2_1 S, xor2_1 A, mux4_1 S0, fa_1 A->SUM)
  2. drvhv_sdfrtp_1 SCE setup (rise and fall), found by parallel bisection to <= 10 ps
  3. internal energy: dfrtp_1 CLK edges with Q unchanged, RESET_B clear, dfstp_1 SET_B preset,
     dlxtp_1 D->Q
  4. drvhv_lsup_1 A rise/fall capacitance (split-supply file), inv_1 A and dfrtp_1 CLK controls
  5. drvhv_tiehi / drvhv_tielo output transition at max_capacitance, and the C giving 3.2 ns
  6. nor2_1 / nor3_1 rise_transition at 3.2 ns input and max_capacitance (ss corner)

Work files go to build/statefig/ (ignored by git). At most two ngspice processes run at once;
every deck sets num_threads=1 first in its .control block.
"""
from __future__ import annotations

import argparse
import concurrent.futures as cf
import datetime
import hashlib
import os
import re
import shutil
import subprocess
import sys
import threading
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from checks.libaudit.libread import (Fail, Group, Lib, Table, parse_corner, parse_liberty,  # noqa: E402,F401
                                     pick_when, ramp_of, thresholds, when_eval)
from checks.libaudit.waves import at as value_at, crossings, integral, pwl, read_raw  # noqa: E402,F401
from checks.libaudit.waves import edge as _edge  # noqa: E402


def edge(t, vin, vout, vdd, t0, t1, th):
    """The output edge the input edge in [t0, t1] causes (both at vdd): checks.libaudit.waves.edge."""
    return _edge(t, vin, vout, vdd, vdd, t0, t1, th)


WORK = ROOT / "build" / "statefig"
NGSPICE_SLOTS = threading.Semaphore(2)
LOG_LOCK = threading.Lock()


def log(msg: str) -> None:
    with LOG_LOCK:
        print(f"[{time.strftime('%H:%M:%S')}] {msg}", flush=True)


# --------------------------------------------------------------------------------------
# extraction (own): Magic, fresh process per cell
# --------------------------------------------------------------------------------------

class Netlist:
    def __init__(self, cell: str, path: Path, ports: list[str], ndev: int):
        self.cell, self.path, self.ports, self.ndev = cell, path, ports, ndev


def extract(cell: str, pdk: Path) -> Netlist:
    d = WORK / "ext"
    d.mkdir(parents=True, exist_ok=True)
    gds = ROOT / "build" / "gds" / f"{cell}.gds"
    if not gds.is_file():
        raise Fail(f"{gds} missing (run make first)")
    out = d / f"{cell}.spice"
    for f in (out, d / f"{cell}.ext"):
        if f.exists():
            f.unlink()
    tcl = d / f"{cell}.tcl"
    tcl.write_text(
        f"gds read {gds}\nload {cell}\nextract all\next2spice format ngspice\n"
        f"ext2spice subcircuit top on\next2spice cthresh 0\next2spice rthresh 0\n"
        f"ext2spice -o {out}\nquit -noprompt\n")
    rc = pdk / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    with open(d / f"{cell}.magic.log", "w") as lf:
        p = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(tcl)],
                           cwd=d, stdin=subprocess.DEVNULL, stdout=lf, stderr=subprocess.STDOUT,
                           timeout=300)
    if p.returncode != 0 or not out.is_file():
        raise Fail(f"magic extraction of {cell}: exit {p.returncode}, netlist {'present' if out.is_file() else 'missing'}")
    text = out.read_text()
    m = re.search(r"^\.subckt\s+(\S+)\s+(.*)$", text, flags=re.M)
    if not m or m.group(1) != cell:
        raise Fail(f"{out}: no .subckt {cell}")
    devs = re.findall(r"^X\S*\s.*?(sky130_fd_pr__[np]fet_g5v0d10v5)\s.*\bw=([\d.]+)\s+l=([\d.]+)", text, flags=re.M)
    if not devs:
        raise Fail(f"{out}: no g5v0d10v5 devices extracted")
    for _, w, l in devs:
        if not (0.2 < float(w) < 100 and 0.45 < float(l) < 20):
            raise Fail(f"{out}: device w={w} l={l} not in um as expected")
    return Netlist(cell, out, m.group(2).split(), len(devs))


# --------------------------------------------------------------------------------------
# ngspice (own decks) and raw reader
# --------------------------------------------------------------------------------------

class Sim:
    """One deck, one ngspice process, one transient."""

    def __init__(self, name: str, corner: dict, pdk: Path):
        self.name = name
        self.corner = corner
        self.pdk = pdk
        self.includes: list[Path] = []
        self.lines: list[str] = []
        self.saves: list[str] = []
        self.ics: list[str] = []

    def include(self, nl: Netlist):
        if nl.path not in self.includes:
            self.includes.append(nl.path)

    def add(self, line: str):
        self.lines.append(line)

    def save(self, *vecs: str):
        self.saves.extend(vecs)

    def inst(self, nl: Netlist, name: str, conn: dict[str, str]):
        missing = [p for p in nl.ports if p not in conn]
        extra = [p for p in conn if p not in nl.ports]
        if missing or extra:
            raise Fail(f"{nl.cell}: ports not connected {missing}, unknown {extra}")
        self.include(nl)
        self.add(f"X{name} " + " ".join(conn[p] for p in nl.ports) + f" {nl.cell}")

    def run(self, tstop: float, tmax: float, tstep: float = 1e-12) -> dict[str, np.ndarray]:
        d = WORK / "sim" / self.name
        if d.exists():
            shutil.rmtree(d)
        d.mkdir(parents=True)
        shutil.copy(self.pdk / "sky130A" / "libs.tech" / "ngspice" / "spinit", d / ".spiceinit")
        raw = d / "out.raw"
        lib = self.pdk / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
        deck = [f"* {self.name} ({self.corner['name']}), bench/state_figures.py",
                f".lib {lib} {self.corner['models']}"]
        deck += [f".include {p}" for p in self.includes]
        deck += [f".temp {self.corner['temp']}", ".option temp=%g" % self.corner['temp']]
        deck += self.lines
        deck += self.ics
        deck += [".control", "set num_threads=1", "set filetype=binary",
                 "save " + " ".join(self.saves),
                 f"tran {tstep:g} {tstop:g} 0 {tmax:g}",
                 f"write {raw}", "quit", ".endc", ".end", ""]
        (d / "deck.cir").write_text("\n".join(deck))
        env = dict(os.environ, OMP_NUM_THREADS="1", OMP_WAIT_POLICY="PASSIVE")
        dt = 0.0
        for attempt in range(3):
            if raw.exists():
                raw.unlink()
            with NGSPICE_SLOTS:
                t0 = time.time()
                with open(d / "ngspice.log", "w") as lf:
                    p = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=d, stdin=subprocess.DEVNULL,
                                       stdout=lf, stderr=subprocess.STDOUT, env=env, timeout=3600)
                dt += time.time() - t0
            if p.returncode >= 0:
                break
            # killed by a signal from outside (a shared machine): run the same deck again
            log(f"sim {self.name}: ngspice ended by signal {-p.returncode}, running it again")
        logtxt = (d / "ngspice.log").read_text(errors="replace")
        if p.returncode != 0 or not raw.is_file():
            tail = "\n".join(logtxt.splitlines()[-15:])
            raise Fail(f"ngspice {self.name}: exit {p.returncode}, raw {'present' if raw.is_file() else 'missing'}\n{tail}")
        if re.search(r"(?i)timestep too small|singular matrix|no such vector|could not find", logtxt):
            raise Fail(f"ngspice {self.name}: trouble in log {d / 'ngspice.log'}")
        w = read_raw(raw)
        if abs(w["time"][-1] - tstop) > 1e-3 * tstop:
            raise Fail(f"ngspice {self.name}: transient ended at {w['time'][-1]:g} of {tstop:g}")
        for s in self.saves:
            if s.lower() not in w:
                raise Fail(f"ngspice {self.name}: vector {s} not in raw")
        log(f"sim {self.name}: {dt:.1f} s, {len(w['time'])} points")
        return w


# --------------------------------------------------------------------------------------
# report rows
# --------------------------------------------------------------------------------------

class Row:
    def __init__(self, figure, state, mine, lib, unit="", note=""):
        self.figure, self.state, self.mine, self.lib, self.unit, self.note = figure, state, mine, lib, unit, note

    def cells(self):
        def f(v):
            if v is None:
                return "—"
            if isinstance(v, str):
                return v
            return f"{v:.4g}"
        ratio = "—"
        if isinstance(self.mine, (int, float)) and isinstance(self.lib, (int, float)) and self.lib != 0:
            ratio = f"{self.mine / self.lib:.3f}"
        unit = f" {self.unit}" if self.unit else ""
        mine = f(self.mine) + (unit if isinstance(self.mine, (int, float)) else "")
        lib = f(self.lib) + (unit if isinstance(self.lib, (int, float)) else "")
        return [self.figure, self.state, mine, lib, ratio] + ([self.note] if self.note is not None else [])


def table(rows: list[Row]) -> str:
    out = ["| figure | state / pattern | independent | Liberty | ratio | note |",
           "|---|---|---|---|---|---|"]
    for r in rows:
        c = r.cells()
        out.append("| " + " | ".join(x.replace("|", "\\|") for x in c) + " |")
    return "\n".join(out)


# --------------------------------------------------------------------------------------
# shared helpers for the benches
# --------------------------------------------------------------------------------------

def fmt_state(state: dict[str, int]) -> str:
    return " ".join(f"{k}={v}" for k, v in state.items())


# --------------------------------------------------------------------------------------
# Figure 1: non-unate arcs per state
# --------------------------------------------------------------------------------------

ARCS = [
    ("drvhv_mux2_1", "S", "X", [{"A0": 0, "A1": 1}, {"A0": 1, "A1": 0}]),
    ("drvhv_xor2_1", "A", "Y", [{"B": 0}, {"B": 1}]),
    ("drvhv_mux4_1", "S0", "X", [
        {"S1": 0, "A0": 0, "A1": 1, "A2": 0, "A3": 0},
        {"S1": 0, "A0": 1, "A1": 0, "A2": 0, "A3": 0},
        {"S1": 1, "A0": 0, "A1": 0, "A2": 0, "A3": 1},
        {"S1": 1, "A0": 0, "A1": 0, "A2": 1, "A3": 0}]),
    ("drvhv_fa_1", "A", "SUM", [{"B": 0, "CIN": 0}, {"B": 0, "CIN": 1}, {"B": 1, "CIN": 0}, {"B": 1, "CIN": 1}]),
]
POINTS1 = [(0.2, 0.010), (0.8, 0.040)]


def _fig1_deck(ctx, name, arcs) -> dict:
    corner, th, nls = ctx["corner"], ctx["th"], ctx["nl"]
    vdd = corner["vdd"]
    sim = Sim(name, corner, ctx["pdk"])
    sim.add(f"VPWR vpwr 0 {vdd}")
    sim.add(f"VHI hi 0 {vdd}")
    T1, P = 1.0e-9, 6.0e-9
    jobs = []
    k = 0
    for cell, rp, op, states in arcs:
        nl = nls[cell]
        for si, st in enumerate(states):
            for tr, cl in POINTS1:
                k += 1
                r = ramp_of(tr, th) * 1e-9
                a, y = f"in{k}", f"out{k}"
                sim.add(f"VIN{k} {a} 0 " + pwl(0.0, [(T1, vdd, r), (T1 + P, 0.0, r)]))
                conn = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0", rp: a}
                for pin, v in st.items():
                    conn[pin] = "hi" if v else "0"
                for pn in nl.ports:
                    if pn not in conn and pn != op:
                        conn[pn] = f"n{k}_{pn}"  # other outputs float (unloaded)
                conn[op] = y
                sim.inst(nl, f"C{k}", conn)
                sim.add(f"CL{k} {y} 0 {cl * 1e-12:g}")
                sim.save(f"v({a})", f"v({y})")
                jobs.append((cell, rp, op, si, st, tr, cl, a, y))
    w = sim.run(tstop=T1 + 2 * P, tmax=2e-12)
    t = w["time"]
    meas = {}
    for cell, rp, op, si, st, tr, cl, a, y in jobs:
        e1 = edge(t, w[f"v({a})"], w[f"v({y})"], vdd, T1 - 0.5e-9, T1 + P - 0.5e-9, th)
        e2 = edge(t, w[f"v({a})"], w[f"v({y})"], vdd, T1 + P - 0.5e-9, T1 + 2 * P, th)
        if e1 is None or e2 is None or e1["dir"] == e2["dir"]:
            raise Fail(f"{cell} {rp}->{op} state {st}: output did not follow the input ({e1}, {e2})")
        sense = "positive_unate" if e1["dir"] > 0 else "negative_unate"
        rise, fall = (e1, e2) if e1["dir"] > 0 else (e2, e1)
        meas[(cell, si, tr, cl)] = {"sense": sense, "cell_rise": rise["delay"] * 1e9, "cell_fall": fall["delay"] * 1e9,
                                    "rise_transition": rise["trans"] * 1e9, "fall_transition": fall["trans"] * 1e9}
    return meas


def fig1(ctx) -> tuple[list[Row], list[str]]:
    lib = ctx["lib"]
    with cf.ThreadPoolExecutor(2) as ex:
        fa = ex.submit(_fig1_deck, ctx, "fig1_nonunate_fa", [x for x in ARCS if x[0] == "drvhv_fa_1"])
        rest = ex.submit(_fig1_deck, ctx, "fig1_nonunate_mux_xor", [x for x in ARCS if x[0] != "drvhv_fa_1"])
        meas = {**fa.result(), **rest.result()}
    rows = []
    notes = ["Each state: the related input rises at 1 ns and falls at 7 ns (ideal linear ramps), the other inputs "
             "from an ideal VPWR/0 source, the timed output loaded, any other output (fa_1 COUT) unloaded; "
             "'meas positive/negative' is the sense measured in that state (output edge for the input's rise)."]
    figs = ["cell_rise", "cell_fall", "rise_transition", "fall_transition"]
    for cell, rp, op, states in ARCS:
        pin = lib.pin(cell, op)
        tgs = [g for g in pin.groups("timing") if g.attr("related_pin") == rp]
        if not tgs:
            raise Fail(f"{lib.path.name}: {cell} {op} has no timing group for {rp}")
        whens = [g for g in tgs if g.attr("when") is not None]
        defaults = [g for g in tgs if g.attr("when") is None]
        if len(defaults) > 1:
            raise Fail(f"{lib.path.name}: {cell} {rp}->{op}: {len(defaults)} timing groups without `when`")
        default = defaults[0] if defaults else None
        if whens:
            notes.append(f"{cell} {rp}->{op}: {len(whens)} `when` group(s) in the Liberty"
                         + ("" if default else "; no default group")
                         + (f"; this bench measures {len(states)} of those states, so the default group (worst "
                            f"over all {len(whens)}) may lie above the max over these {len(states)}"
                            if len(whens) > len(states) else ""))
        else:
            notes.append(f"{cell} {rp}->{op}: NO `when` groups in the Liberty (one group, timing_sense "
                         f"{default.attr('timing_sense')}); every state is compared with that one group")
        for tr, cl in POINTS1:
            pt = f"@{tr:g} ns/{cl * 1000:g} fF"
            for si, st in enumerate(states):
                m = meas[(cell, si, tr, cl)]
                if whens:
                    match, _ = pick_when(whens, st)
                    if len(match) > 1:
                        raise Fail(f"{cell} {rp}->{op}: {len(match)} `when` groups match {st}")
                    g = match[0] if match else None
                    gdesc = (f"when \"{g.attr('when')}\", lib {g.attr('timing_sense')}" if g else "no matching `when`")
                else:
                    g = default
                    gdesc = f"single group, lib {g.attr('timing_sense')}"
                for fg in figs:
                    lv = None
                    if g is not None and g.group(fg) is not None:
                        lv = Table(g.group(fg)).at(tr, cl)
                    sense_ok = "" if g is None or not whens or g.attr("timing_sense") == m["sense"] else " SENSE DIFFERS"
                    rows.append(Row(f"{cell} {rp}→{op} {fg} {pt}", fmt_state(st), m[fg], lv, "ns",
                                    f"meas {m['sense'].split('_')[0]}; {gdesc}{sense_ok}"))
            if whens and default is not None:
                for fg in figs:
                    vals = [meas[(cell, si, tr, cl)][fg] for si in range(len(states))]
                    lv = Table(default.group(fg)).at(tr, cl) if default.group(fg) is not None else None
                    rows.append(Row(f"{cell} {rp}→{op} {fg} {pt}", "default group vs max over states", max(vals), lv,
                                    "ns", f"default timing_sense {default.attr('timing_sense')}"))
            elif not whens:
                for fg in figs:
                    vals = [meas[(cell, si, tr, cl)][fg] for si in range(len(states))]
                    lv = Table(default.group(fg)).at(tr, cl) if default.group(fg) is not None else None
                    rows.append(Row(f"{cell} {rp}→{op} {fg} {pt}", "single group vs max over states", max(vals), lv,
                                    "ns", ""))
    return rows, notes


# --------------------------------------------------------------------------------------
# Figure 2: sdfrtp_1 SCE setup, parallel bisection
# --------------------------------------------------------------------------------------

SCE_TESTS = [("rise", {"D": 0, "SCD": 1}), ("rise", {"D": 1, "SCD": 0}),
             ("fall", {"D": 0, "SCD": 1}), ("fall", {"D": 1, "SCD": 0})]


def fig2(ctx) -> tuple[list[Row], list[str]]:
    corner, lib, th, nl = ctx["corner"], ctx["lib"], ctx["th"], ctx["nl"]["drvhv_sdfrtp_1"]
    vdd = corner["vdd"]
    TCLK, TSCE = 0.1, 0.1
    rc, rs = ramp_of(TCLK, th) * 1e-9, ramp_of(TSCE, th) * 1e-9
    T_A, T_F, T2, TEND = 1.0e-9, 3.0e-9, 10.0e-9, 14.0e-9
    REF = 3.0e-9
    CL = 10e-15

    def run_round(tag, rnd, offsets_per_test):
        sim = Sim(f"fig2_sce_{tag}_round{rnd}", corner, ctx["pdk"])
        sim.add(f"VPWR vpwr 0 {vdd}")
        sim.add(f"VHI hi 0 {vdd}")
        sim.add("VCLK clk 0 " + pwl(0.0, [(T_A, vdd, rc), (T_F, 0.0, rc), (T2, vdd, rc)]))
        sim.save("v(clk)")
        jobs = []
        k = 0
        for ti, offs in offsets_per_test.items():
            direction, pat = SCE_TESTS[ti]
            s0 = 0.0 if direction == "rise" else vdd
            for off in offs:
                k += 1
                sce, q = f"sce{k}", f"q{k}"
                sim.add(f"VSCE{k} {sce} 0 " + pwl(s0, [(T2 - off, vdd - s0, rs)]))
                conn = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0", "CLK": "clk", "SCE": sce,
                        "RESET_B": "hi", "D": "hi" if pat["D"] else "0", "SCD": "hi" if pat["SCD"] else "0", "Q": q}
                sim.inst(nl, f"F{k}", conn)
                sim.add(f"CQ{k} {q} 0 {CL:g}")
                sim.save(f"v({q})")
                jobs.append((ti, off, q))
        w = sim.run(tstop=TEND, tmax=5e-12)
        t = w["time"]
        res = {}
        tclk = crossings(t, w["v(clk)"], th["in"] * vdd, +1, T2 - 1e-9, T2 + 1e-9)[0]
        for ti, off, q in jobs:
            direction, pat = SCE_TESTS[ti]
            old = pat["D"] if direction == "rise" else pat["SCD"]
            new = pat["SCD"] if direction == "rise" else pat["D"]
            vq = w[f"v({q})"]
            before = value_at(t, vq, T2 - 1e-9 - max(off, 0))
            if abs(before - old * vdd) > 0.1 * vdd:
                raise Fail(f"sdfrtp_1 SCE {direction} {pat}: Q={before:.2f} V before the test edge, expected {old}")
            end = value_at(t, vq, TEND)
            ok_end = abs(end - new * vdd) < 0.1 * vdd
            cr = crossings(t, vq, th["out"] * vdd, 1 if new else -1, T2 - 2e-9, TEND)
            d = (cr[-1] - tclk) if (ok_end and cr) else None
            res[(ti, off)] = (ok_end, d)
        return res

    def chain(tag, tests):
        return _sce_search(run_round, tag, tests, REF)

    with cf.ThreadPoolExecutor(2) as ex:
        parts = [ex.submit(chain, "rise", [0, 1]), ex.submit(chain, "fall", [2, 3])]
        brackets, ref, notes = {}, {}, []
        for f in parts:
            b_, r_, n_ = f.result()
            brackets.update(b_)
            ref.update(r_)
            notes += n_
    notes.insert(0, f"Q load {CL * 1e15:g} fF; CLK rises at 1 ns (loads Q with the old selection), falls at 3 ns, "
                    f"rises again at {T2 * 1e9:g} ns; SCE's 50 % point at {T2 * 1e9:g} ns - offset. Pass: Q ends at "
                    "the new selection and CLK→Q (50 % to the last 50 % crossing) within 10 % of CLK→Q at a 3 ns "
                    "offset. Search: 17 offsets -1..3 ns, then two rounds of 9 inside the bracket "
                    "(final step 2.5 ps); the value given is the smallest passing offset.")
    return _fig2_rows(ctx, brackets, ref, notes, TCLK, TSCE)


def _sce_search(run_round, tag, tests, REF):
    # round 1: 17 offsets from -1 to 3 ns (3 ns is the reference); rounds 2 and 3: 9 offsets inside the bracket
    grid1 = [(-1.0 + 0.25 * i) * 1e-9 for i in range(16)] + [REF]
    r1 = run_round(tag, 1, {ti: grid1 for ti in tests})
    ref = {}
    for ti in tests:
        ok, d = r1[(ti, REF)]
        if not ok or d is None:
            raise Fail(f"sdfrtp_1 SCE test {SCE_TESTS[ti]}: fails at the 3 ns reference offset")
        ref[ti] = d

    def passes(ti, res, off):
        ok, d = res[(ti, off)]
        return ok and d is not None and abs(d - ref[ti]) <= 0.1 * ref[ti]

    brackets, notes = {}, []
    for ti in tests:
        p = [passes(ti, r1, o) for o in grid1]
        if p[0]:
            raise Fail(f"sdfrtp_1 SCE test {SCE_TESTS[ti]}: passes already at -1 ns")
        # smallest offset from which every larger offset passes
        j = len(p) - 1
        while j > 0 and p[j - 1]:
            j -= 1
        if any(p[:j]):
            notes.append(f"SCE {SCE_TESTS[ti]}: non-monotone pass/fail in round 1 ({p})")
        brackets[ti] = (grid1[j - 1], grid1[j])
    for rnd in (2, 3):
        grids = {}
        for ti, (lo, hi) in brackets.items():
            step = (hi - lo) / 10
            grids[ti] = [lo + step * i for i in range(1, 10)]
        r = run_round(tag, rnd, grids)
        for ti, (lo, hi) in brackets.items():
            g = grids[ti]
            p = [passes(ti, r, o) for o in g]
            newlo, newhi = lo, hi
            for o, ok in zip(g, p):
                if ok:
                    newhi = o
                    break
                newlo = o
            if any(not x for x in p[p.index(True):]) if True in p else False:
                notes.append(f"SCE {SCE_TESTS[ti]}: non-monotone pass/fail in round {rnd}")
            brackets[ti] = (newlo, newhi)
    return brackets, ref, notes


def _fig2_rows(ctx, brackets, ref, notes, TCLK, TSCE):
    lib = ctx["lib"]
    rows = []
    sce = lib.pin("drvhv_sdfrtp_1", "SCE")
    groups = [g for g in sce.groups("timing") if g.attr("related_pin") == "CLK" and g.attr("timing_type") == "setup_rising"]
    if not groups:
        raise Fail(f"{lib.path.name}: drvhv_sdfrtp_1 SCE has no setup_rising group")
    for ti, (direction, pat) in enumerate(SCE_TESTS):
        lo, hi = brackets[ti]
        st = {"D": pat["D"], "SCD": pat["SCD"], "RESET_B": 1}
        match, default = pick_when(groups, st)
        g = match[0] if match else (default[0] if default else None)
        tbl = f"{direction}_constraint"
        lv = Table(g.group(tbl)).at(TCLK, TSCE) if g is not None and g.group(tbl) is not None else None
        gdesc = (f"when \"{g.attr('when')}\"" if g is not None and g.attr("when") else "group without `when`")
        rows.append(Row(f"sdfrtp_1 SCE setup, SCE {direction} ({tbl} [0][0])",
                        f"D={pat['D']} SCD={pat['SCD']} (Q {pat['D' if direction == 'rise' else 'SCD']}→"
                        f"{pat['SCD' if direction == 'rise' else 'D']})",
                        hi * 1e9, lv, "ns",
                        f"bracket ({lo * 1e9:.4f}, {hi * 1e9:.4f}] ns; CLK→Q at 3 ns offset {ref[ti] * 1e9:.4f} ns; {gdesc}"))
    return rows, notes


# --------------------------------------------------------------------------------------
# Figure 3: energies
# --------------------------------------------------------------------------------------

def fig3(ctx) -> tuple[list[Row], list[str]]:
    corner, lib, th, nls = ctx["corner"], ctx["lib"], ctx["th"], ctx["nl"]
    vdd = corner["vdd"]
    TR, CL = 0.2, 0.010
    r = ramp_of(TR, th) * 1e-9
    sim = Sim("fig3_energy", corner, ctx["pdk"])
    sim.add(f"VHI hi 0 {vdd}")
    inst = {}

    def supply(k):
        sim.add(f"VP{k} vp{k} 0 {vdd}")
        sim.save(f"i(vp{k})")
        return f"vp{k}"

    # dfrtp_1 CLK edges with Q unchanged: CLK rise at 1 ns loads Q=D, fall 4, rise 8 (measured), fall 12 (measured)
    nl = nls["drvhv_dfrtp_1"]
    for dv in (0, 1):
        k = f"clk{dv}"
        vp = supply(k)
        sim.add(f"VC{k} c{k} 0 " + pwl(0.0, [(1e-9, vdd, r), (4e-9, 0.0, r), (8e-9, vdd, r), (12e-9, 0.0, r)]))
        sim.inst(nl, k, {"VPWR": vp, "VPB": vp, "VGND": "0", "VNB": "0", "CLK": f"c{k}", "D": "hi" if dv else "0",
                         "RESET_B": "hi", "Q": f"q{k}"})
        sim.add(f"CQ{k} q{k} 0 {CL * 1e-12:g}")
        sim.save(f"v(q{k})", f"v(c{k})")
    # dfrtp_1 clear: D=1, CLK rises at 1 ns (Q=1) and falls at 3 ns (CLK=0) or stays high (CLK=1);
    # RESET_B falls at 6 ns. dfstp_1 preset the same with D=0 and SET_B.
    for cv in (0, 1):
        clk_edges = [(1e-9, vdd, r)] + ([] if cv else [(3e-9, 0.0, r)])
        k = f"clr{cv}"
        vp = supply(k)
        sim.add(f"VC{k} c{k} 0 " + pwl(0.0, clk_edges))
        sim.add(f"VR{k} r{k} 0 " + pwl(vdd, [(6e-9, 0.0, r)]))
        sim.inst(nl, k, {"VPWR": vp, "VPB": vp, "VGND": "0", "VNB": "0", "CLK": f"c{k}", "D": "hi",
                         "RESET_B": f"r{k}", "Q": f"q{k}"})
        sim.add(f"CQ{k} q{k} 0 {CL * 1e-12:g}")
        sim.save(f"v(q{k})", f"v(r{k})")
        k = f"pre{cv}"
        vp = supply(k)
        sim.add(f"VC{k} c{k} 0 " + pwl(0.0, clk_edges))
        sim.add(f"VS{k} s{k} 0 " + pwl(vdd, [(6e-9, 0.0, r)]))
        sim.inst(nls["drvhv_dfstp_1"], k, {"VPWR": vp, "VPB": vp, "VGND": "0", "VNB": "0", "CLK": f"c{k}",
                                           "D": "0", "SET_B": f"s{k}", "Q": f"q{k}"})
        sim.add(f"CQ{k} q{k} 0 {CL * 1e-12:g}")
        sim.save(f"v(q{k})", f"v(s{k})")
    # dlxtp_1: GATE high, D rises at 4 ns and falls at 10 ns
    k = "lat"
    vp = supply(k)
    sim.add(f"VD{k} d{k} 0 " + pwl(0.0, [(4e-9, vdd, r), (10e-9, 0.0, r)]))
    sim.inst(nls["drvhv_dlxtp_1"], k, {"VPWR": vp, "VPB": vp, "VGND": "0", "VNB": "0", "D": f"d{k}", "GATE": "hi",
                                       "Q": f"q{k}"})
    sim.add(f"CQ{k} q{k} 0 {CL * 1e-12:g}")
    sim.save(f"v(q{k})", f"v(d{k})")
    TEND = 16e-9
    w = sim.run(tstop=TEND, tmax=2e-12)
    t = w["time"]
    pre = 0.05e-9 + r / 2

    def energy(k, t50, t_end):
        return -vdd * integral(t, w[f"i(vp{k})"], t50 - pre, t_end) * 1e12  # pJ

    def q_at(k, tq):
        return value_at(t, w[f"v(q{k})"], tq)

    rows = []
    ecl = CL * 1e-12 * vdd ** 2 * 1e12  # pJ handed to the load on an output rise
    # CLK pin power groups
    clkpin = lib.pin("drvhv_dfrtp_1", "CLK")
    ipg = clkpin.groups("internal_power")
    for dv in (0, 1):
        k = f"clk{dv}"
        for a, b in ((3.9e-9, 7.9e-9), (11.9e-9, 15.9e-9), (15.9e-9, TEND)):
            if abs(q_at(k, a) - dv * vdd) > 0.05 * vdd or abs(q_at(k, b) - dv * vdd) > 0.05 * vdd:
                raise Fail(f"dfrtp_1 D={dv}: Q is not {dv} around the measured CLK edges")
        st = {"D": dv, "Q": dv, "IQ": dv, "RESET_B": 1}
        for kind, t50, tend in (("rise_power", 8e-9, 12e-9 - pre - 0.05e-9), ("fall_power", 12e-9, TEND)):
            e = energy(k, t50, tend)
            cands = [g for g in ipg if g.group(kind) is not None]
            match, default = pick_when(cands, st)
            g = match[0] if match else (default[0] if default else None)
            if g is not None:
                lv = Table(g.group(kind)).at(TR)
                note = f"when \"{g.attr('when')}\"" if g.attr("when") else "group without `when`"
            elif cands:
                lv = "no group for this state"
                note = "pin (CLK) " + kind + " groups: " + ", ".join(f"when \"{c.attr('when')}\"" for c in cands)
            else:
                lv = "not in the Liberty"
                note = "pin (CLK) holds no internal_power " + kind
            if len(match) > 1:
                note += f" ({len(match)} groups match; first used)"
            edge_name = "rising" if kind == "rise_power" else "falling"
            rows.append(Row(f"dfrtp_1 CLK {edge_name}-edge energy, Q unchanged (pin CLK {kind} @0.2 ns)",
                            f"D=Q={dv}, RESET_B=1", e, lv, "pJ", note))
    # RESET_B clear, SET_B preset, latch D->Q
    qpin = lib.pin("drvhv_dfrtp_1", "Q")
    for cv in (0, 1):
        k = f"clr{cv}"
        if abs(q_at(k, 5.9e-9) - vdd) > 0.05 * vdd or abs(q_at(k, TEND)) > 0.05 * vdd:
            raise Fail(f"dfrtp_1 clear (CLK={cv}): Q did not go 1 -> 0")
        e = energy(k, 6e-9, TEND)
        rows.append(_q_power_row(lib, "drvhv_dfrtp_1", "RESET_B", "fall_power", e, TR, CL,
                                 "dfrtp_1 RESET_B→Q clear energy (Q 1→0)", f"Q was 1, CLK={cv}, D=1",
                                 {"CLK": cv, "D": 1, "Q": 1, "IQ": 1}))
    for cv in (0, 1):
        k = f"pre{cv}"
        if abs(q_at(k, 5.9e-9)) > 0.05 * vdd or abs(q_at(k, TEND) - vdd) > 0.05 * vdd:
            raise Fail(f"dfstp_1 preset (CLK={cv}): Q did not go 0 -> 1")
        e = energy(k, 6e-9, TEND) - ecl
        rows.append(_q_power_row(lib, "drvhv_dfstp_1", "SET_B", "rise_power", e, TR, CL,
                                 "dfstp_1 SET_B→Q preset energy (Q 0→1)", f"Q was 0, CLK={cv}, D=0",
                                 {"CLK": cv, "D": 0, "Q": 0, "IQ": 0}))
    if abs(q_at("lat", 3.9e-9)) > 0.05 * vdd or abs(q_at("lat", 9.9e-9) - vdd) > 0.05 * vdd or abs(q_at("lat", TEND)) > 0.05 * vdd:
        raise Fail("dlxtp_1: Q did not follow D")
    e = energy("lat", 4e-9, 10e-9 - pre - 0.05e-9) - ecl
    rows.append(_q_power_row(lib, "drvhv_dlxtp_1", "D", "rise_power", e, TR, CL,
                             "dlxtp_1 D→Q energy, D rises", "GATE=1", {"GATE": 1}))
    e = energy("lat", 10e-9, TEND)
    rows.append(_q_power_row(lib, "drvhv_dlxtp_1", "D", "fall_power", e, TR, CL,
                             "dlxtp_1 D→Q energy, D falls", "GATE=1", {"GATE": 1}))
    notes = [f"Energy = -VPWR x integral of i(VPWR) from {pre * 1e9:.3f} ns before the input's 50 % point to the "
             f"next edge (>= 3.8 ns later); VPB on the same source; minus C_load*VPWR^2 = {ecl:.4f} pJ for an output "
             "rise. Inputs held constant come from a separate source, so their gate charge is not counted."]
    return rows, notes


def _q_power_row(lib, cell, rel, kind, e, tr, cl, fig, state_txt, state):
    pin = lib.pin(cell, "Q")
    cands = [g for g in pin.groups("internal_power") if g.attr("related_pin") == rel and g.group(kind) is not None]
    match, default = pick_when(cands, state)
    g = match[0] if match else (default[0] if default else None)
    if g is None and cands:
        return Row(f"{fig} (pin Q, related_pin {rel}, {kind} @{tr:g} ns/{cl * 1000:g} fF)", state_txt, e,
                   "no group for this state", "pJ",
                   "groups: " + ", ".join(f"when \"{c.attr('when')}\"" for c in cands))
    if g is None:
        return Row(f"{fig} (pin Q, related_pin {rel}, {kind} @{tr:g} ns/{cl * 1000:g} fF)", state_txt, e,
                   "not in the Liberty", "pJ", f"pin (Q) holds no internal_power for {rel} with {kind}")
    lv = Table(g.group(kind)).at(tr, cl)
    note = f"when \"{g.attr('when')}\"" if g.attr("when") else "group without `when`"
    return Row(f"{fig} (pin Q, related_pin {rel}, {kind} @{tr:g} ns/{cl * 1000:g} fF)", state_txt, e, lv, "pJ", note)


# --------------------------------------------------------------------------------------
# Figure 4: input capacitance from the charge a ramp draws
# --------------------------------------------------------------------------------------

def fig4(ctx) -> tuple[list[Row], list[str]]:
    corner, nls, th = ctx["corner"], ctx["nl"], ctx["th"]
    lvc = ctx["lv_corner"]
    vdd, vlv = corner["vdd"], lvc["lv"]
    if abs(lvc["vdd"] - vdd) > 1e-9 or lvc["models"] != corner["models"] or lvc["temp"] != corner["temp"]:
        raise Fail("the split-supply corner differs from the main corner in models/temp/VPWR")
    sim = Sim("fig4_pincap", corner, ctx["pdk"])
    sim.add(f"VPWR vpwr 0 {vdd}")
    sim.add(f"VLV lvpwr 0 {vlv}")
    sim.add(f"VHI hi 0 {vdd}")
    CLX = 10e-15
    T_R, T_F = 2e-9, 10e-9
    jobs = []
    for ramp in (2e-9, 0.5e-9):
        tag = f"{int(round(ramp * 1e12))}"
        for cell, pin, swing in (("drvhv_lsup_1", "A", vlv), ("drvhv_inv_1", "A", vdd), ("drvhv_dfrtp_1", "CLK", vdd)):
            k = f"{cell[6:]}_{tag}"
            nl = nls[cell]
            sim.add(f"VA{k} a{k} 0 " + pwl(0.0, [(T_R, swing, ramp), (T_F, 0.0, ramp)]))
            conn = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0", pin: f"a{k}"}
            if cell == "drvhv_lsup_1":
                conn.update({"LVPWR": "lvpwr", "X": f"o{k}"})
                sim.add(f"CO{k} o{k} 0 {CLX:g}")
            elif cell == "drvhv_inv_1":
                conn.update({"Y": f"o{k}"})
                sim.add(f"CO{k} o{k} 0 {CLX:g}")
            else:
                conn.update({"D": "0", "RESET_B": "hi", "Q": f"o{k}"})
                sim.add(f"CO{k} o{k} 0 {CLX:g}")
            sim.inst(nl, k, conn)
            sim.save(f"i(va{k})", f"v(o{k})")
            jobs.append((cell, pin, swing, ramp, k))
    TEND = 16e-9
    w = sim.run(tstop=TEND, tmax=2e-12)
    t = w["time"]
    rows = []
    libs = {"drvhv_lsup_1": ctx["lv_lib"], "drvhv_inv_1": ctx["lib"], "drvhv_dfrtp_1": ctx["lib"]}
    for cell, pin, swing, ramp, k in jobs:
        i = w[f"i(va{k})"]
        # charge handed to the pin = -integral of the source's branch current
        q_r = -integral(t, i, T_R - ramp / 2, T_R + ramp / 2)
        q_f = -integral(t, i, T_F - ramp / 2, T_F + ramp / 2)
        q_r2 = -integral(t, i, T_R - ramp / 2, T_R + ramp / 2 + 2e-9)
        q_f2 = -integral(t, i, T_F - ramp / 2, T_F + ramp / 2 + 2e-9)
        c_r, c_f = q_r / swing * 1e12, -q_f / swing * 1e12  # pF
        c_r2, c_f2 = q_r2 / swing * 1e12, -q_f2 / swing * 1e12
        lib = libs[cell]
        p = lib.pin(cell, pin)
        cap = p.attr("capacitance")
        rc = p.attr("rise_capacitance")
        fc = p.attr("fall_capacitance")
        lr = float(rc) if rc is not None else (float(cap) if cap is not None else None)
        lf = float(fc) if fc is not None else (float(cap) if cap is not None else None)
        src_r = "rise_capacitance" if rc is not None else "capacitance"
        src_f = "fall_capacitance" if fc is not None else "capacitance"
        role = "" if cell == "drvhv_lsup_1" else " (control)"
        fname = f"{lib.path.name}"
        rows.append(Row(f"{cell[6:]} {pin} rise cap{role}", f"{ramp * 1e9:g} ns full ramp 0→{swing:g} V, during ramp",
                        c_r, lr, "pF", f"{src_r} in {fname}"))
        rows.append(Row(f"{cell[6:]} {pin} fall cap{role}", f"{ramp * 1e9:g} ns full ramp {swing:g}→0 V, during ramp",
                        c_f, lf, "pF", f"{src_f} in {fname}"))
        rows.append(Row(f"{cell[6:]} {pin} rise cap{role}", f"{ramp * 1e9:g} ns ramp + 2 ns after it",
                        c_r2, lr, "pF", "charge until the cell settled"))
        rows.append(Row(f"{cell[6:]} {pin} fall cap{role}", f"{ramp * 1e9:g} ns ramp + 2 ns after it",
                        c_f2, lf, "pF", "charge until the cell settled"))
    notes = [f"Output loads {CLX * 1e15:g} fF; lsup_1 at VPWR {vdd:g} V, LVPWR {vlv:g} V, A 0..{vlv:g} V "
             f"(Liberty {ctx['lv_lib'].path.name}); controls at 0..{vdd:g} V against {ctx['lib'].path.name}; "
             "dfrtp_1 with D=0, RESET_B=1. Capacitance = charge from the pin's source / swing."]
    return rows, notes


# --------------------------------------------------------------------------------------
# Figure 5: tie cells
# --------------------------------------------------------------------------------------

def fig5(ctx) -> tuple[list[Row], list[str]]:
    corner, lib, th, nls = ctx["corner"], ctx["lib"], ctx["th"], ctx["nl"]
    vdd = corner["vdd"]
    maxtr = float(lib.root.attr("default_max_transition"))
    ties = [("drvhv_tiehi", "HI", +1), ("drvhv_tielo", "LO", -1)]
    maxcap = {c: float(lib.pin(c, p).attr("max_capacitance")) for c, p, _ in ties}
    methods = ["ic", "switch"]
    TSW = 1e-9

    def run(tag, caps, tstop, tmax):
        """caps: {(cell, method): [C in pF]} -> {(cell, method, C): 20-80 % transition in ns}"""
        sim = Sim(f"fig5_tie_{tag}", corner, ctx["pdk"])
        sim.add(f"VPWR vpwr 0 {vdd}")
        sim.add(f"VSW sw 0 PWL(0 0 {TSW:g} 0 {TSW + 1e-12:g} 1)")
        sim.add(".model tieswitch sw vt=0.5 vh=0 ron=0.01 roff=1e15")
        jobs = []
        k = 0
        for cell, pin, d in ties:
            v0 = 0.0 if d > 0 else vdd
            for method in methods:
                for c in caps[(cell, method)]:
                    k += 1
                    o = f"o{k}"
                    sim.inst(nls[cell], f"T{k}", {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0", pin: o})
                    if method == "ic":
                        # the output node itself starts at the opposite rail (the cell's nodes at their DC point)
                        sim.add(f"CT{k} {o} 0 {c * 1e-12:g}")
                        sim.ics.append(f".ic v({o})={v0:g}")
                        m = o
                    else:
                        # a capacitor held at the opposite rail is switched onto the settled output at 1 ns
                        m = f"c{k}"
                        sim.add(f"S{k} {o} {m} sw 0 tieswitch")
                        sim.add(f"CT{k} {m} 0 {c * 1e-12:g}")
                        sim.ics.append(f".ic v({m})={v0:g}")
                    sim.save(f"v({m})")
                    jobs.append((cell, method, c, m, d))
        w = sim.run(tstop=tstop, tmax=tmax)
        t = w["time"]
        res = {}
        lo, hi = th["slew_lo"] * vdd, th["slew_hi"] * vdd
        for cell, method, c, m, d in jobs:
            v = w[f"v({m})"]
            if d > 0:
                a, b = crossings(t, v, lo, +1, 0, tstop), crossings(t, v, hi, +1, 0, tstop)
            else:
                a, b = crossings(t, v, hi, -1, 0, tstop), crossings(t, v, lo, -1, 0, tstop)
            final = value_at(t, v, tstop)
            ok = abs(final - (vdd if d > 0 else 0.0)) < 0.05 * vdd
            res[(cell, method, c)] = (b[-1] - a[-1]) * 1e9 if (a and b and ok) else None
        return res

    mult = [1 / 16, 1 / 8, 1 / 4, 1 / 2, 1, 2, 4, 8, 16]
    caps1 = {(c, m): [x * maxcap[c] for x in mult] for c in maxcap for m in methods}
    r1 = run("coarse", caps1, 2e-6, 50e-12)
    est = {}
    for key, cs in caps1.items():
        est[key] = _cap_for([(c, r1[key + (c,)]) for c in cs], maxtr)
    caps2 = {}
    for key in caps1:
        cs = [maxcap[key[0]]]
        if est[key] is not None:
            cs += [est[key] * f for f in (0.97, 0.99, 1.0, 1.01, 1.03)]
        caps2[key] = cs
    longest = max(r1[key + (c,)] or 0 for key, cs in caps2.items() for c in [maxcap[key[0]]])
    longest = max(longest, maxtr)
    r2 = run("fine", caps2, TSW + max(40e-9, min(2e-6, 8 * longest * 1e-9)), 2e-12 if longest < 20 else 10e-12)
    rows = []
    label = {"ic": ".ic: output starts at the opposite rail",
             "switch": "capacitor at the opposite rail switched onto the settled output"}
    for cell, pin, d in ties:
        edge_name = "rise" if d > 0 else "fall"
        for method in methods:
            key = (cell, method)
            tr = r2[key + (maxcap[cell],)]
            rows.append(Row(f"{cell[6:]} {pin} {edge_name} transition at max_capacitance ({maxcap[cell]:g} pF)",
                            label[method], tr if tr is not None else "did not settle", maxtr, "ns",
                            "Liberty column: the library's max_transition"))
            c32 = _cap_for([(c, r2[key + (c,)]) for c in caps2[key]], maxtr) if est[key] is not None else None
            if c32 is None:
                c32 = est[key]
            rows.append(Row(f"{cell[6:]} {pin} C at which the {edge_name} transition = {maxtr:g} ns", label[method],
                            c32 if c32 is not None else "not bracketed (1/16..16 x max_capacitance)",
                            maxcap[cell], "pF", "Liberty column: max_capacitance"))
    notes = ["20-80 % of VPWR on the capacitor, last crossings. Two set-ups, since the tie's gate node (held only by "
             "a diode-connected device) is coupled through the output device's Cgd: with `.ic` the output starts at "
             "the opposite rail with the gate node at its DC point for it and the gate node is coupled away from the "
             "rail as the output moves; with the switch, the output's step at 1 ns kicks the gate node the other "
             "way (stronger drive). C at 3.2 ns by linear interpolation between simulated caps (coarse sweep "
             "1/16..16 x max_capacitance, then a fine run at +-3 % around the estimate)."]
    return rows, notes


def _cap_for(pts, target):
    pts = sorted((c, v) for c, v in pts if v is not None)
    for (c0, v0), (c1, v1) in zip(pts, pts[1:]):
        if (v0 - target) * (v1 - target) <= 0 and v1 != v0:
            return c0 + (c1 - c0) * (target - v0) / (v1 - v0)
    return None


# --------------------------------------------------------------------------------------
# Figure 6: rise_transition at max_capacitance (ss)
# --------------------------------------------------------------------------------------

def fig6(ctx) -> tuple[list[Row], list[str]]:
    corner, lib, th, nls = ctx["ss_corner"], ctx["ss_lib"], ctx["ss_th"], ctx["nl"]
    vdd = corner["vdd"]
    TR = 3.2
    r = ramp_of(TR, th) * 1e-9
    maxtr = float(lib.root.attr("default_max_transition"))
    sim = Sim("fig6_maxcap_ss", corner, ctx["pdk"])
    sim.add(f"VPWR vpwr 0 {vdd}")
    T1, P = 2e-9, 20e-9
    jobs = []
    k = 0
    for cell, inputs in (("drvhv_nor2_1", ["A", "B"]), ("drvhv_nor3_1", ["A", "B", "C"])):
        nl = nls[cell]
        outs = [p.args[0] for p in lib.cell(cell).groups("pin") if p.attr("direction") == "output"]
        for op in outs:
            mc = float(lib.pin(cell, op).attr("max_capacitance"))
            for rp in inputs:
                k += 1
                a, y = f"a{k}", f"y{k}"
                # NOR: others low; the input falls (Y rises) then rises (Y falls)
                sim.add(f"VA{k} {a} 0 " + pwl(vdd, [(T1 + r / 2, 0.0, r), (T1 + P, vdd, r)]))
                conn = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0", rp: a, op: y}
                for q in inputs:
                    if q != rp:
                        conn[q] = "0"
                sim.inst(nl, f"N{k}", conn)
                sim.add(f"CL{k} {y} 0 {mc * 1e-12:g}")
                sim.save(f"v({a})", f"v({y})")
                jobs.append((cell, op, rp, mc, a, y))
    TEND = T1 + 2 * P
    w = sim.run(tstop=TEND, tmax=5e-12)
    t = w["time"]
    rows = []
    for cell, op, rp, mc, a, y in jobs:
        e_r = edge(t, w[f"v({a})"], w[f"v({y})"], vdd, T1 - 0.5e-9, T1 + P - r, th)
        e_f = edge(t, w[f"v({a})"], w[f"v({y})"], vdd, T1 + P - r, TEND, th)
        if e_r is None or e_r["dir"] < 0 or e_f is None or e_f["dir"] > 0:
            raise Fail(f"{cell} {rp}->{op}: output did not switch as a NOR")
        allg = [g for g in lib.pin(cell, op).groups("timing") if g.attr("related_pin") == rp]
        g = [g for g in allg if g.attr("when") is None] or allg
        lr = Table(g[0].group("rise_transition")).at(TR, mc) if g and g[0].group("rise_transition") else None
        lf = Table(g[0].group("fall_transition")).at(TR, mc) if g and g[0].group("fall_transition") else None
        verdict = "<= max_transition" if e_r["trans"] * 1e9 <= maxtr else f"EXCEEDS max_transition {maxtr:g} ns"
        rows.append(Row(f"{cell[6:]} {rp}→{op} rise_transition @3.2 ns / max_capacitance {mc:g} pF", "others 0",
                        e_r["trans"] * 1e9, lr, "ns", verdict))
        rows.append(Row(f"{cell[6:]} {rp}→{op} fall_transition @3.2 ns / max_capacitance {mc:g} pF", "others 0",
                        e_f["trans"] * 1e9, lf, "ns", "(for reference)"))
    return rows, [f"Corner {corner['name']}: models {corner['models']}, {corner['temp']} C, VPWR {vdd:g} V; "
                  f"Liberty {lib.path.name}."]


# --------------------------------------------------------------------------------------
# main
# --------------------------------------------------------------------------------------

CELLS = ["drvhv_mux2_1", "drvhv_xor2_1", "drvhv_mux4_1", "drvhv_fa_1", "drvhv_sdfrtp_1", "drvhv_dfrtp_1",
         "drvhv_dfstp_1", "drvhv_dlxtp_1", "drvhv_lsup_1", "drvhv_inv_1", "drvhv_tiehi", "drvhv_tielo",
         "drvhv_nor3_1", "drvhv_nor2_1"]

TITLES = {
    1: "1. Non-unate arcs per sensitising state",
    2: "2. drvhv_sdfrtp_1 SCE setup (0.1 ns CLK and SCE transitions, RESET_B high)",
    3: "3. Internal energy (0.2 ns input transition, 10 fF on Q)",
    4: "4. Input pin capacitance from the charge a ramp draws",
    5: "5. Tie cells: output transition at max_capacitance",
    6: "6. Output rise_transition at max_capacitance, 3.2 ns input transition",
}
FUNCS = {1: fig1, 2: fig2, 3: fig3, 4: fig4, 5: fig5, 6: fig6}


def git_run_id() -> str:
    try:
        h = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                           check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True, text=True,
                               check=True).stdout.strip()
    except (subprocess.CalledProcessError, FileNotFoundError) as e:
        raise Fail(f"git: {e}")
    return h + (" + uncommitted changes" if dirty else "")


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--corner", default="tt_025C_3v30")
    ap.add_argument("--ss-corner", default="ss_100C_3v30", help="corner of figure 6")
    ap.add_argument("--figures", default="1,2,3,4,5,6", help="comma list (default all)")
    ap.add_argument("--out", default=str(ROOT / "reports" / "liberty_states.md"))
    ap.add_argument("--lib-dir", default=str(ROOT / "lib"), help="folder of the Liberty files (default lib/)")
    a = ap.parse_args(argv)
    t_start = time.time()
    pdk = os.environ.get("PDK_ROOT")
    if not pdk or not (Path(pdk) / "sky130A").is_dir():
        print("error: $PDK_ROOT with sky130A is required", file=sys.stderr)
        return 2
    pdk = Path(pdk)
    for tool in ("magic", "ngspice", "git"):
        if shutil.which(tool) is None:
            print(f"error: {tool} not found on PATH", file=sys.stderr)
            return 2
    figs = sorted({int(x) for x in a.figures.split(",") if x.strip()})
    try:
        run_id = git_run_id()
        corner = parse_corner(a.corner)
        ss_corner = parse_corner(a.ss_corner)
        lv_name = f"{a.corner}_lv1v80"
        lv_corner = parse_corner(lv_name)
        libdir = Path(a.lib_dir)
        lib = Lib(libdir / f"drvhv__{a.corner}.lib")
        lv_lib = Lib(libdir / f"drvhv__{lv_name}.lib")
        ss_lib = Lib(libdir / f"drvhv__{a.ss_corner}.lib")
        for L, c in ((lib, corner), (ss_lib, ss_corner), (lv_lib, lv_corner)):
            nv = L.hdr("nom_voltage")
            if abs(nv - c["vdd"]) > 1e-6:
                raise Fail(f"{L.path.name}: nom_voltage {nv} vs corner {c['vdd']}")
        WORK.mkdir(parents=True, exist_ok=True)
        log("extracting cells (Magic, one process per cell, two at a time)")
        with cf.ThreadPoolExecutor(2) as ex:
            nls = dict(zip(CELLS, ex.map(lambda c: extract(c, pdk), CELLS)))
        for c, nl in nls.items():
            log(f"  {c}: {nl.ndev} devices, ports {' '.join(nl.ports)}")
        ctx = {"corner": corner, "lib": lib, "th": thresholds(lib), "nl": nls, "pdk": pdk,
               "lv_corner": lv_corner, "lv_lib": lv_lib, "ss_corner": ss_corner, "ss_lib": ss_lib,
               "ss_th": thresholds(ss_lib)}
        results = {}
        with cf.ThreadPoolExecutor(len(figs)) as ex:
            futs = {f: ex.submit(FUNCS[f], ctx) for f in figs}
            for f in figs:
                results[f] = futs[f].result()
    except Fail as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    elapsed = time.time() - t_start
    cmd = ".venv/bin/python bench/state_figures.py" + "".join(f" {x}" for x in (argv if argv is not None else sys.argv[1:]))
    model = f"$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice, section {corner['models']}"
    out = [
        "# Liberty figures re-measured independently: states, constraints, energies, pin caps, ties, max_capacitance",
        "",
        f"- run: commit {run_id}; command `{cmd}`; date {datetime.datetime.now().strftime('%Y-%m-%d %H:%M')}",
        f"- corner {corner['name']} (models `{corner['models']}`, {corner['temp']} C, VPWR {corner['vdd']:g} V, "
        f"VPB = VPWR, VNB = VGND = 0) for figures 1-5; figure 4 at {lv_corner['name']} (LVPWR {lv_corner['lv']:g} V); "
        f"figure 6 at {ss_corner['name']} (models `{ss_corner['models']}`, {ss_corner['temp']} C).",
        f"- models: {model} (figure 6: section {ss_corner['models']}); ngspice "
        f"{_ngspice_version()}, one thread per process.",
        f"- Liberty files read: " + "; ".join(f"`{_rel(L.path)}` (sha256 {L.sha}…, modified {L.mtime})"
                                              for L in (lib, lv_lib, ss_lib)),
        "- Method: bench/state_figures.py imports nothing from driverows; it extracts each cell itself (Magic, "
        "fresh process, `ext2spice cthresh 0 rthresh 0`), writes its own decks (ideal linear input ramps, full "
        "ramp = transition/0.6), measures on the raw waveforms (50 % delays, 20-80 % transitions, thresholds read "
        "from the Liberty header, last crossing of each edge) and reads the Liberty with its own parser; Liberty "
        "values are bilinear interpolations at the same point. Ratio = independent / Liberty.",
        "",
    ]
    for f in figs:
        rows, notes = results[f]
        out.append(f"## {TITLES[f]}")
        out.append("")
        for n in notes:
            out.append(f"- {n}")
        if notes:
            out.append("")
        out.append(table(rows))
        out.append("")
    Path(a.out).parent.mkdir(parents=True, exist_ok=True)
    tmp = Path(a.out).with_suffix(".md.tmp")
    tmp.write_text("\n".join(out))
    tmp.replace(a.out)
    log(f"wrote {a.out} in {elapsed / 60:.1f} min")
    return 0


def _rel(p: Path) -> str:
    try:
        return str(p.resolve().relative_to(ROOT))
    except ValueError:
        return str(p)


def _ngspice_version() -> str:
    try:
        p = subprocess.run(["ngspice", "--version"], capture_output=True, text=True, timeout=60)
        m = re.search(r"ngspice-(\S+)", p.stdout)
        return m.group(1) if m else "?"
    except Exception:
        return "?"


if __name__ == "__main__":
    sys.exit(main())
