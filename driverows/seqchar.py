"""Characterisation of the sequential cells (CELL["sequential"]): ngspice 45 on the extracted
netlist, with the same bench / measure split and content-hash cache as driverows.char.

- edge arcs (CLK -> Q of the flop, RESET_B -> Q clear, GATE -> Q of the latch): every
  (edge transition x load) point of the 7 x 7 table in one process, char/seq.spi +
  char/seq_edge.meas; the latch's transparent D -> Q arc is a combinational arc (char.run_arc
  with GATE held high);
- constraints (setup/hold of D, recovery/removal of RESET_B, 3 x 3 tables over the clock's
  and the constrained pin's transition) and minimum pulse widths: bisection on the offset
  (or width), all points of a cell and corner in one process per round, each round cached;
  pass = the output ends at the right level and, where it must move, moves within 10 % of
  its delay at a safe offset (the usual push-out criterion); char/seq_check.meas. Each round
  tries 7 points inside every bracket, so 3 rounds resolve a 4 ns range to 8 ps.
"""
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import DriverowsError, jobs
from .char import CACHE, CHAR_DIR, SLEW_HI, SLEW_LO, TSTEP_NS, _common, _ngspice, axes, fill, simulate

T_EDGE, TSTOP = 10.0, 16.0           # ns: the edge under test, end of each constraint run
PUSH_OUT = 1.10                      # a constraint holds while clock-to-output stays within 10 %
ROUNDS, SPLIT = 3, 7                 # search rounds x points per round: range / 8^3 (8 ps for 4 ns)
CONSTRAINT_SLEWS = (0.1, 0.4, 1.6)   # ns, 20-80 %: index_1 (clock) and index_2 (data)
FAST = "0.1n"                        # every edge not under test


def _pwl(v0, events, vdd):
    """PWL text from (time expression in s, level 0/1, ramp expression in s) events; each
    ramp is centred on its time, so offsets and delays are 50 % to 50 %."""
    pts, prev = [f"0 {v0 * vdd}"], v0
    for t, lvl, ramp in events:
        pts += [f"'{t}-({ramp})/2' {prev * vdd}", f"'{t}+({ramp})/2' {lvl * vdd}"]
        prev = lvl
    return "PWL(" + " ".join(pts) + ")"


def _ns(v):
    return f"{v}n"


# ---- stimuli: {pin: (initial level, [(time, level, ramp), ...])} per bench ----
def flop_benches():
    clk, d, rb = "CLK", "D", "RESET_B"
    reset = (0, [(_ns(1), 1, FAST)])
    b = {}
    # CLK -> Q: capture 1 at 5 ns, capture 0 at 15 ns
    b["clk_q"] = {"edge": clk, "edge_kind": "rise", "td": (4.5, 14.5),
                  "src": {rb: reset, d: (1, [(_ns(8), 0, FAST)]),
                          clk: (0, [(_ns(5), 1, "slew/0.6"), (_ns(10), 0, FAST), (_ns(15), 1, "slew/0.6")])}}
    # RESET_B -> Q (clear): capture 1 at 4 ns, reset falls at 10 ns
    b["clear"] = {"edge": rb, "edge_kind": "fall", "td": (None, 9.5),
                  "src": {rb: (0, [(_ns(1), 1, FAST), (_ns(10), 0, "slew/0.6")]), d: (1, []),
                          clk: (0, [(_ns(4), 1, FAST)])}}
    pre = [(_ns(2), 1, FAST), (_ns(4), 0, FAST)]
    q1 = {rb: reset, clk: (0, pre)}   # preamble: Q = 1 from the edge at 2 ns
    edge = (_ns(T_EDGE), 1, "slew/0.6")
    checks = {
        # name: (stimulus with 'off', pass kind, expected end, search range ns, Liberty group)
        "setup_rise": ({rb: reset, d: (0, [(f"{T_EDGE}n-off", 1, "dslew/0.6")]), clk: (0, [edge])},
                       "capture", 1, (-1.0, 3.0)),
        "setup_fall": ({**q1, d: (1, [(f"{T_EDGE}n-off", 0, "dslew/0.6")]),
                        clk: (0, [*pre, edge])}, "capture", 0, (-1.0, 3.0)),
        "hold_rise": ({**q1, d: (1, [(_ns(5), 0, FAST), (f"{T_EDGE}n+off", 1, "dslew/0.6")]),
                       clk: (0, [*pre, edge])}, "capture", 0, (-2.0, 2.0)),
        "hold_fall": ({rb: reset, d: (0, [(_ns(5), 1, FAST), (f"{T_EDGE}n+off", 0, "dslew/0.6")]),
                       clk: (0, [edge])}, "capture", 1, (-2.0, 2.0)),
        "recovery_rise": ({rb: (0, [(f"{T_EDGE}n-off", 1, "dslew/0.6")]), d: (1, []), clk: (0, [edge])},
                          "capture", 1, (-1.0, 3.0)),
        "removal_rise": ({rb: (0, [(f"{T_EDGE}n+off", 1, "dslew/0.6")]), d: (1, []), clk: (0, [edge])},
                         "stay", 0, (-2.0, 2.0)),
    }
    pulses = {
        "CLK_high": ({rb: reset, d: (1, []), clk: (0, [(_ns(T_EDGE), 1, FAST), (f"{T_EDGE}n+w", 0, FAST)])},
                     "end", 1),
        "CLK_low": ({rb: reset, d: (0, [(_ns(5), 1, FAST)]),
                     clk: (1, [(_ns(T_EDGE), 0, FAST), (f"{T_EDGE}n+w", 1, FAST)])}, "end", 1),
        "RESET_B_low": ({rb: (0, [(_ns(1), 1, FAST), (_ns(T_EDGE), 0, FAST), (f"{T_EDGE}n+w", 1, FAST)]),
                         d: (1, []), clk: (0, [(_ns(3), 1, FAST)])}, "end", 0),
    }
    return b, checks, pulses


def latch_benches():
    g, d = "GATE", "D"
    b = {"gate_q": {"edge": g, "edge_kind": "rise", "td": (4.5, 14.5),
                    "src": {g: (1, [(_ns(2), 0, FAST), (_ns(5), 1, "slew/0.6"), (_ns(8), 0, FAST),
                                    (_ns(15), 1, "slew/0.6")]),
                            d: (0, [(_ns(3), 1, FAST), (_ns(10), 0, FAST)])}}}
    fall = (_ns(T_EDGE), 0, "slew/0.6")
    checks = {
        "setup_rise": ({g: (1, [fall]), d: (0, [(f"{T_EDGE}n-off", 1, "dslew/0.6")])}, "end", 1, (-1.0, 3.0)),
        "setup_fall": ({g: (1, [fall]), d: (1, [(f"{T_EDGE}n-off", 0, "dslew/0.6")])}, "end", 0, (-1.0, 3.0)),
        "hold_rise": ({g: (1, [fall]), d: (0, [(f"{T_EDGE}n+off", 1, "dslew/0.6")])}, "stay", 0, (-2.0, 2.0)),
        "hold_fall": ({g: (1, [fall]), d: (1, [(f"{T_EDGE}n+off", 0, "dslew/0.6")])}, "stay", 1, (-2.0, 2.0)),
    }
    pulses = {"GATE_high": ({g: (1, [(_ns(2), 0, FAST), (_ns(T_EDGE), 1, FAST), (f"{T_EDGE}n+w", 0, FAST)]),
                             d: (0, [(_ns(5), 1, FAST)])}, "end", 1)}
    return b, checks, pulses


def benches(meta):
    kind = meta["sequential"]["kind"]
    return {"ff": flop_benches, "latch": latch_benches}[kind]()


def _sources(src, vdd):
    return "\n".join(f"V_{p} {p} 0 {_pwl(v0, ev, vdd)}" for p, (v0, ev) in src.items())


def _deck(cell, cname, net, opts, src, what, points, out="Q"):
    base = _common(cell, cname, net, opts)
    return fill((CHAR_DIR / "seq.spi").read_text(), **base, what=what, sources=_sources(src, base["vdd"]),
                params="slew dslew load off w", points=points, out=out), base


def _point(alter, raw, pins, out="Q", tstop=TSTOP):
    return fill((CHAR_DIR / "seq_point.spi").read_text(), alter="\n".join(f"alterparam {k}={v}" for k, v in alter.items()),
                tstep=TSTEP_NS, tstop=tstop, raw=raw, vectors=" ".join(f"v({p})" for p in [*pins, out]))


def _measure(d, blocks, names):
    """Apply measure blocks (one per raw file) and return {index: {name: value}}."""
    lines = ["* measures", ".control"]
    for k, (raw, text) in enumerate(blocks):
        lines += [f"load {raw}", f"echo POINT {k}", text]
    lines += [".endc", ".end", ""]
    out, cur = {}, None
    for line in _ngspice("\n".join(lines), d, "measure.spi").splitlines():
        m = re.match(r"POINT (\d+)", line)
        if m:
            cur = int(m.group(1))
            out[cur] = {}
            continue
        m = re.match(rf"^({'|'.join(names)})\s*=\s*([-+0-9.eE]+)", line)
        if m and cur is not None:
            out[cur][m.group(1)] = float(m.group(2))
    return out


def edge_arc(cell, cname, bench, net, opts, drive=1, points=None):
    """7 x 7 tables of one edge arc: {'slews', 'loads', 'values': {(i, j): {d_rise, ...}}};
    `points` [(i, j)] simulates only those (a recheck)."""
    slews, loads = axes(drive)
    grid = points or [(i, j) for i in range(len(slews)) for j in range(len(loads))]
    pins = list(bench["src"])
    pts = "\n".join(_point({"slew": f"{slews[i]}n", "load": f"{round(loads[j] * 1000, 6)}f"}, f"p_{i}_{j}.raw",
                           pins, tstop=22) for i, j in grid)
    deck, base = _deck(cell, cname, net, opts, bench["src"], f"{bench['edge']} -> Q", pts)
    d, ran = simulate(deck, Path(net).read_text(), CACHE / "runs" / f"{cell}.{cname}.{bench['edge']}-Q", opts)
    vdd = base["vdd"]
    tpl = "\n".join(l for l in (CHAR_DIR / "seq_edge.meas").read_text().splitlines() if not l.startswith("*"))
    td_r, td_f = bench["td"]
    blocks = [(f"p_{i}_{j}.raw", fill(
        tpl, **{"in": bench["edge"].lower(), "out": "q"}, edge_in=bench["edge_kind"], v50=vdd / 2,
        v_lo=vdd * SLEW_LO, v_hi=vdd * SLEW_HI, td_rise=td_r if td_r is not None else td_f,
        td_fall=td_f, w_rise1=(td_r or td_f) + 4.5, w_fall1=td_f + 4.5)) for i, j in grid]
    got = _measure(d, blocks, ["d_rise", "d_fall", "s_rise", "s_fall", "q_rise", "q_fall"])
    values = {ij: got.get(k, {}) for k, ij in enumerate(grid)}
    need = ("d_fall", "s_fall") if td_r is None else ("d_rise", "d_fall", "s_rise", "s_fall")
    missing = [ij for ij, v in values.items() if any(n not in v for n in need)]
    if missing:
        raise DriverowsError(f"{cell} {cname} {bench['edge']} -> Q: measurements missing at {missing[:3]} (see {d})")
    return {"slews": slews, "loads": loads, "values": values, "ran": ran, "dir": str(d)}


def _passes(kind, expect, m, vdd, ref):
    lo, hi = 0.1 * vdd, 0.9 * vdd
    end_ok = m.get("q_end", vdd / 2) >= hi if expect else m.get("q_end", vdd / 2) <= lo
    if kind == "end":
        return end_ok
    if kind == "stay":      # the output must not move: no excursion past 10 %/90 %
        return (m.get("q_max", vdd) < lo) if expect == 0 else (m.get("q_min", 0) > hi)
    return end_ok and "d_q" in m and m["d_q"] <= PUSH_OUT * ref


def bisect(cell, cname, net, opts, meta):
    """{'constraints': {name: 3x3 table ns}, 'pulses': {name: ns}} by bisection rounds."""
    _, checks, pulses = benches(meta)
    base = _common(cell, cname, net, opts)
    vdd = base["vdd"]
    edge_pin = "CLK" if meta["sequential"]["kind"] == "ff" else "GATE"
    tasks = []   # (name, i, j, src, kind, expect, lo, hi, param)
    for name, (src, kind, expect, (lo, hi)) in checks.items():
        for i, cs in enumerate(CONSTRAINT_SLEWS):
            for j, ds in enumerate(CONSTRAINT_SLEWS):
                tasks.append({"name": name, "ij": (i, j), "src": src, "kind": kind, "expect": expect,
                              "lo": lo, "hi": hi, "param": "off", "alter": {"slew": f"{cs}n", "dslew": f"{ds}n"}})
    for name, (src, kind, expect) in pulses.items():
        tasks.append({"name": name, "ij": None, "src": src, "kind": kind, "expect": expect,
                      "lo": 0.12, "hi": 3.0, "param": "w", "alter": {}})
    # reference clock-to-output delay of each capture task, at its safe end (hi)
    refs = _round(cell, cname, net, opts, tasks, [t["hi"] for t in tasks], "ref", edge_pin, vdd)
    for t, m in zip(tasks, refs):
        t["ref"] = m.get("d_q")
        if not _passes(t["kind"], t["expect"], m, vdd, t["ref"] or 0):
            raise DriverowsError(f"{cell} {cname} {t['name']} {t['ij']}: fails even at the safe end ({m})")
    for r in range(ROUNDS):
        # SPLIT points inside each task's bracket: the first that passes becomes hi
        grid = [[t["lo"] + (t["hi"] - t["lo"]) * (k + 1) / (SPLIT + 1) for k in range(SPLIT)] for t in tasks]
        flat = [(ti, v) for ti, pts in enumerate(grid) for v in pts]
        got = _round(cell, cname, net, opts, [tasks[ti] for ti, _ in flat], [v for _, v in flat], f"r{r}",
                     edge_pin, vdd)
        for ti, t in enumerate(tasks):
            ok = [(v, _passes(t["kind"], t["expect"], m, vdd, t["ref"] or 0))
                  for (tj, v), m in zip(flat, got) if tj == ti]
            passing = [v for v, p in ok if p]
            if passing:
                first = min(passing)
                t["lo"] = max([t["lo"]] + [v for v, p in ok if v < first])
                t["hi"] = first
            else:
                t["lo"] = max(v for v, _ in ok)
    res = {"constraints": {}, "pulses": {}}
    for t in tasks:
        if t["ij"] is None:
            res["pulses"][t["name"]] = t["hi"]
        else:
            tab = res["constraints"].setdefault(t["name"], [[None] * 3 for _ in range(3)])
            tab[t["ij"][0]][t["ij"][1]] = t["hi"]
    return res


def _round(cell, cname, net, opts, tasks, values, tag, edge_pin, vdd):
    """One ngspice process per stimulus (group of tasks of one name) for this round;
    returns the measures per entry of `tasks` (which may repeat a task)."""
    tpl = "\n".join(l for l in (CHAR_DIR / "seq_check.meas").read_text().splitlines() if not l.startswith("*"))
    out = [None] * len(tasks)
    groups = {}
    for k, t in enumerate(tasks):
        groups.setdefault(t["name"], []).append(k)
    def run(item):
        name, idx = item
        src = tasks[idx[0]]["src"]
        pins = list(src)
        pts = "\n".join(_point({**tasks[k]["alter"], tasks[k]["param"]: f"{values[k]:.4f}n"}, f"c_{n}.raw", pins)
                        for n, k in enumerate(idx))
        deck, _ = _deck(cell, cname, net, opts, src, f"{name} round {tag}", pts)
        d, _ = simulate(deck, Path(net).read_text(), CACHE / "runs" / f"{cell}.{cname}.{name}.{tag}", opts)
        t0 = tasks[idx[0]]
        out_edge = "rise" if t0["expect"] else "fall"
        # the edge under test: the clock for constraints and pulse starts; its polarity
        # follows the cell (flop: CLK rise, latch: GATE fall); RESET_B low pulse: its fall
        e_pin, e_kind = _edge_of(name, edge_pin)
        blocks = [(f"c_{n}.raw", fill(tpl, **{"in": e_pin.lower(), "out": "q"}, v50=vdd / 2, edge_in=e_kind,
                                      out_edge=out_edge, td=T_EDGE - 0.5 if e_pin != "D" else 0,
                                      tstop=TSTOP - 0.05))
                  for n, _ in enumerate(idx)]
        return idx, _measure(d, blocks, ["q_end", "q_max", "q_min", "d_q"])

    with ThreadPoolExecutor(max_workers=jobs()) as pool:
        for idx, got in pool.map(run, groups.items()):
            for n, k in enumerate(idx):
                out[k] = got.get(n, {})
    return out


def _edge_of(name, edge_pin):
    if name.startswith("RESET_B"):
        return "RESET_B", "fall"
    if name.endswith("_low"):
        return edge_pin, "fall"
    if edge_pin == "GATE":
        return "GATE", "fall" if not name.startswith("GATE") else "rise"
    return edge_pin, "rise"


# static levels of the other inputs while one input's capacitance is measured
PINCAP_STATES = {"ff": {"CLK": {"D": 0, "RESET_B": 1}, "D": {"CLK": 0, "RESET_B": 1},
                        "RESET_B": {"CLK": 0, "D": 0}},
                 "latch": {"D": {"GATE": 0}, "GATE": {"D": 0}}}


def characterise(cell, cname, opts, meta, net):
    from .char import drive, run_arc, run_leakage, run_pincap
    kind = meta["sequential"]["kind"]
    edges, _, _ = benches(meta)
    res = {"cell": cell, "meta": meta, "sequential": kind,
           "edges": {name: edge_arc(cell, cname, b, net, opts, drive(cell)) for name, b in edges.items()},
           "checks": bisect(cell, cname, net, opts, meta), "arcs": []}
    if kind == "latch":   # transparent D -> Q: a combinational arc with GATE held high
        res["arcs"].append(run_arc(cell, cname, ("D", "Q", "positive_unate", {"GATE": 1}), net, opts))
    res["pincap"] = {p: run_pincap(cell, cname, p, st, net, opts) for p, st in PINCAP_STATES[kind].items()}
    res["leakage"] = run_leakage(cell, cname, list(meta["inputs"]), net, opts)
    return res
