"""Sequential cells (flop and latch): edge arcs, constraints and pulse widths, leakage per
state.

- edge arcs (CLK -> Q rising_edge, RESET_B -> Q clear, GATE -> Q) as 7 x 7 tables, one
  process per input-transition row, char/seq.spi + char/seq_edge.meas; each output edge has its own
  energy window, PERIOD_NS long, that opens before the slowest input ramp starts and must
  close after Q has settled (checked at every point); the latch's transparent D -> Q arc is a
  combinational arc (combinational.run_arc with GATE held high);
- constraints (setup/hold of D, recovery/removal of RESET_B, 3 x 3 tables over the clock's
  and the constrained pin's transition) and minimum pulse widths: bisection on the offset
  (or width), ROUNDS halvings of the search range (4 ns / 2^9 = 7.8 ps), each task's whole
  search (the safe end and every round) one ngspice process in the deck's control language
  (char/seq_search.spi, each cached), its time step capped at SEARCH_TMAX_NS; pass = the
  output ends at the right level and, where it must move, moves within 10 % of its delay at
  the safe end of the range (the usual push-out criterion); char/seq_check.meas;
- input capacitance and leakage in the static deck, the leakage after a transient that
  writes each state (a bare operating point leaves the closed latch at its metastable
  midpoint, 161 uA).
"""
import math
from pathlib import Path

from .. import DriverowsError
from .combinational import run_arc, run_static, tail_meas, window_settled
from .combinational import TAIL_NS
from .runner import (CACHE, SETTLE, SLEW_HI, SLEW_LO, TSTEP_NS, axes, common, drive, fill, measure, simulate_many,
                     simulate_table, template, worst_row, worst_table)

T_EDGE, TSTOP = 10.0, 16.0           # ns: the edge under test, end of each constraint run
PUSH_OUT = 1.10                      # a constraint holds while clock-to-output stays within 10 %
ROUNDS = 9                           # bisection rounds: range / 2^9 (7.8 ps for 4 ns)
CONSTRAINT_SLEWS = (0.1, 0.4, 1.6)   # ns, 20-80 %: index_1 (clock) and index_2 (data)
FAST = "0.1n"                        # every edge not under test
PERIOD_NS = 20.0                     # edge benches: time from one measured edge to the next
E1, E2 = 10.0, 50.0                  # ... the two measured edges (Q rises after E1, falls after E2)
WIN_LEAD = 3.0                       # a window opens this long before its edge (> 3.2 ns / 0.6 / 2)
PRIORITY = 0                         # the pool runs these first (the longest benches)
SEARCH_TMAX_NS = 0.04                # largest time step of a search run: the largest of 20/30/40/50 ps that
#                                    moved no entry of the 8 flops/latches at tt and ss more than one step
#                                    (50 ps moved one 2 steps); arc decks keep ngspice's 20 ps (REPORT_26.md)
Q_LO_FRAC, Q_HI_FRAC = 0.1, 0.9     # of VPWR: the levels a 0 and a 1 of Q are judged against


def q_levels(vdd):
    """(lo, hi) volts: where Q counts as 0 and as 1 on a supply of vdd (a missing or non-finite
    supply is an error)."""
    if not isinstance(vdd, (int, float)) or not math.isfinite(vdd) or vdd <= 0:
        raise DriverowsError(f"supply {vdd!r} is not a positive number of volts")
    return Q_LO_FRAC * vdd, Q_HI_FRAC * vdd


def _pwl(v0, events, vdd):
    """PWL text from (time expression, level 0/1, ramp expression) events; each ramp is
    centred on its time, so offsets and delays are 50 % to 50 %."""
    pts, prev = [f"0 {v0 * vdd}"], v0
    for t, lvl, ramp in events:
        pts += [f"'{t}-({ramp})/2' {prev * vdd}", f"'{t}+({ramp})/2' {lvl * vdd}"]
        prev = lvl
    return "PWL(" + " ".join(pts) + ")"


def _ns(v):
    return f"{v}n"


# ---- stimuli: {pin: (initial level, [(time, level, ramp), ...])} per bench ----
def flop_benches(scan=None):
    """scan: the scan flop's {'scan_in', 'scan_enable'} pins; the data benches then hold the
    mux on D (scan_enable low, scan_in at the value D does not end on, so a wrong select
    shows), and the scan pins get setup/hold checks of their own (pin-prefixed names)."""
    clk, d, rb = "CLK", "D", "RESET_B"
    reset = (0, [(_ns(1), 1, FAST)])
    b = {}
    # CLK -> Q: capture 1 at E1; clock falls and D falls between the windows; capture 0 at E2
    b["clk_q"] = {"edge": clk, "edge_kind": "rise", "td": (E1 - WIN_LEAD, E2 - WIN_LEAD), "tstop": E2 + PERIOD_NS,
                  "src": {rb: reset, d: (1, [(_ns(E1 + PERIOD_NS + 4), 0, FAST)]),
                          clk: (0, [(_ns(E1), 1, "slew/0.6"), (_ns(E1 + PERIOD_NS), 0, FAST),
                                    (_ns(E2), 1, "slew/0.6")])}}
    # RESET_B -> Q (clear): capture 1 at 4 ns, reset falls at E1
    b["clear"] = {"edge": rb, "edge_kind": "fall", "td": (None, E1 - WIN_LEAD), "tstop": E1 + PERIOD_NS,
                  "src": {rb: (0, [(_ns(1), 1, FAST), (_ns(E1), 0, "slew/0.6")]), d: (1, []),
                          clk: (0, [(_ns(4), 1, FAST)])}}
    pre = [(_ns(2), 1, FAST), (_ns(4), 0, FAST)]
    q1 = {rb: reset, clk: (0, pre)}   # preamble: Q = 1 from the edge at 2 ns
    edge = (_ns(T_EDGE), 1, "slew/0.6")
    checks = {
        # name: (stimulus with 'off', pass kind, expected end, search range ns)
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
    if scan:
        return _scan_benches(b, checks, pulses, scan["scan_in"], scan["scan_enable"])
    return b, checks, pulses


def _scan_benches(b, checks, pulses, si, se):
    """The flop's benches with the scan pins added: D's benches select D (se low, si static);
    si's checks are D's with si moving and se high (D at the value si does not end on); se's
    checks move se between D = 0 and si = 1, so a capture of 1 means se was seen high.
    Every data pattern that can reach a check is a variant of its own, `<check>@<pattern>`
    (check_patterns): D's and si's checks with the other data pin at either level; se's with
    D and si exchanged (the mux's edge the other way, so the flop captures the other value);
    recovery and removal with every (D, si, se) that selects a 1 for the flop to capture."""
    d = "D"
    for bench in b.values():
        bench["src"] = {**bench["src"], si: (0, []), se: (0, [])}
    out = {}
    for name, (src, kind, expect, rng) in checks.items():
        if not name.startswith(("setup", "hold")):
            out[name] = ({**src, si: (0, []), se: (0, [])}, kind, expect, rng)
            for tag, lv in (("SCD1", {si: (1, [])}), ("SCE1D0", {se: (1, []), si: (1, []), d: (0, [])}),
                            ("SCE1D1", {se: (1, []), si: (1, [])})):
                out[f"{name}@{tag}"] = ({**src, si: (0, []), se: (0, []), **lv}, kind, expect, rng)
            continue
        out[name] = ({**src, si: (1 - expect, []), se: (0, [])}, kind, expect, rng)
        out[f"{name}@{si}{expect}"] = ({**src, si: (expect, []), se: (0, [])}, kind, expect, rng)
        moving = {k: v for k, v in src.items() if k != d}
        out[f"{si}_{name}"] = ({**moving, si: src[d], se: (1, []), d: (1 - expect, [])}, kind, expect, rng)
        out[f"{si}_{name}@D{expect}"] = ({**moving, si: src[d], se: (1, []), d: (expect, [])}, kind, expect, rng)
        # se rises -> capture si (1), se falls -> capture D (0): the same edge pattern as D's
        out[f"{se}_{name}"] = ({**moving, se: src[d], d: (0, []), si: (1, [])}, kind, expect, rng)
        # D and si exchanged: the mux moves the other way, the flop must capture 1 - expect, so Q
        # starts at expect: a capture pulse at 2-4 ns (se low there: it takes D = 1) when that is 1,
        # the reset's 0 alone when it is 0
        clk0, events = src["CLK"]
        pre = [e for e in events if e[2] == FAST]
        edge = [e for e in events if e[2] != FAST]
        clk = (clk0, (pre or [(_ns(2), 1, FAST), (_ns(4), 0, FAST)]) + edge if expect == 1 else edge)
        out[f"{se}_{name}@D1{si}0"] = ({**moving, "CLK": clk, se: src[d], d: (1, []), si: (0, [])}, kind,
                                        1 - expect, rng)
    pulses = {n: ({**src, si: (0, []), se: (0, [])}, kind, expect) for n, (src, kind, expect) in pulses.items()}
    return b, out, pulses


def liberty_keys(meta):
    """{check: (pin, related pin, timing_type, rise|fall_constraint)}: where each constraint
    check's table sits in the Liberty."""
    clock, inverted = clock_of(meta)
    edge = "rising" if meta["sequential"]["kind"] == "ff" or inverted else "falling"
    out = {}
    for pin, pre in constrained_pins(meta).items():
        for kind in ("setup", "hold"):
            for d in ("rise", "fall"):
                out[f"{pre}{kind}_{d}"] = (pin, clock, f"{kind}_{edge}", f"{d}_constraint")
    a_pin, _ = async_pin(meta)
    if a_pin:
        out.update({f"{k}_rise": (a_pin, clock, f"{k}_rising", "rise_constraint") for k in ("recovery", "removal")})
    return out


def check_patterns(meta):
    """{check: [(variant, pattern)]}: every data pattern a constraint is searched in (variant
    names `<check>` and `<check>@...`), the pattern named by the static levels of the cell's
    data pins (D, scan in, scan enable) in that variant's bench ('' where none is static)."""
    _, checks, _ = benches(meta)
    data = list(constrained_pins(meta))
    out = {}
    for name, (src, *_rest) in checks.items():
        label = " ".join(f"{p}={src[p][0]}" for p in data if p in src and not src[p][1])
        out.setdefault(name.split("@")[0], []).append((name, label))
    return out


def latch_benches():
    g, d = "GATE", "D"
    # GATE -> Q: closed at 2 ns, D rises at 4 ns, GATE opens at E1 (Q rises); closed again and
    # D falls between the windows; GATE opens at E2 (Q falls)
    b = {"gate_q": {"edge": g, "edge_kind": "rise", "td": (E1 - WIN_LEAD, E2 - WIN_LEAD), "tstop": E2 + PERIOD_NS,
                    "src": {g: (1, [(_ns(2), 0, FAST), (_ns(E1), 1, "slew/0.6"), (_ns(E1 + PERIOD_NS), 0, FAST),
                                    (_ns(E2), 1, "slew/0.6")]),
                            d: (0, [(_ns(4), 1, FAST), (_ns(E1 + PERIOD_NS + 4), 0, FAST)])}}}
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


def clock_of(meta):
    """(pin, inverted) of a sequential cell's clock: a flop's clocked_on pin, a latch's enable
    pin (inverted: transparent while it is low, as drvhv_dlxtn_1's GATE_N)."""
    seq = meta["sequential"]
    if seq["kind"] == "ff":
        return seq["clocked_on"], False
    return seq.get("enable_pin", seq["enable"].lstrip("!")), seq["enable"].startswith("!")


def _flip(wave):
    v0, events = wave
    return 1 - v0, [(t, 1 - lvl, ramp) for t, lvl, ramp in events]


def _inverted_latch(b, checks, pulses, pin):
    """A latch transparent while `pin` is low: the GATE benches with that pin's levels turned
    over (opening edge a fall, closing edge a rise)."""
    ren = lambda src: {(pin if k == "GATE" else k): (_flip(v) if k == "GATE" else v) for k, v in src.items()}  # noqa: E731
    b = {n: dict(x, edge=pin, edge_kind={"rise": "fall", "fall": "rise"}[x["edge_kind"]], src=ren(x["src"]))
         for n, x in b.items()}
    checks = {n: (ren(src), *rest) for n, (src, *rest) in checks.items()}
    pulses = {f"{pin}_low" if n == "GATE_high" else n: (ren(src), *rest) for n, (src, *rest) in pulses.items()}
    return b, checks, pulses


def _without_reset(b, checks, pulses):
    """A flop without reset: the RESET_B benches and checks dropped, and every other bench
    starts with a clock pulse at 0.3-0.8 ns that captures D = 0 (D held low until 0.9 ns, a
    setup time's margin before the benches' first edge at 2 ns), so Q starts at 0 as the reset
    left it."""
    def init(src):
        src = {k: v for k, v in src.items() if k != "RESET_B"}
        clk0, ev = src["CLK"]
        pulse = [("0.3n", 1, FAST), ("0.8n", 0, FAST)] if clk0 == 0 else [("0.3n", 0, FAST), ("0.8n", 1, FAST)]
        d0, dev = src["D"]
        src["CLK"] = (clk0, pulse + ev)
        src["D"] = (0, ([("0.9n", 1, FAST)] if d0 else []) + dev)
        return src
    b = {n: dict(x, src=init(x["src"])) for n, x in b.items() if n != "clear"}
    checks = {n: (init(src), *rest) for n, (src, *rest) in checks.items() if not n.startswith(("recovery", "removal"))}
    pulses = {n: (init(src), *rest) for n, (src, *rest) in pulses.items() if not n.startswith("RESET_B")}
    return b, checks, pulses


def _with_set(b, checks, pulses, pin="SET_B"):
    """A flop with an active-low set instead of the reset: the reset-free benches (SET_B held
    high), and the set's own: SET_B -> Q (Q rises; a capture of 0 first), recovery (SET_B
    released before the edge: the edge captures D = 0) and removal (released after it: Q stays 1),
    and the shortest SET_B pulse that sets Q."""
    b, checks, pulses = _without_reset(b, checks, pulses)
    hold = lambda src: {**src, pin: (1, [])}   # noqa: E731
    b = {n: dict(x, src=hold(x["src"])) for n, x in b.items()}
    checks = {n: (hold(src), *rest) for n, (src, *rest) in checks.items()}
    pulses = {n: (hold(src), *rest) for n, (src, *rest) in pulses.items()}
    clk, d = "CLK", "D"
    b["preset"] = {"edge": pin, "edge_kind": "fall", "td": (E1 - WIN_LEAD, None), "tstop": E1 + PERIOD_NS,
                   "src": {pin: (1, [(_ns(E1), 0, "slew/0.6")]), d: (0, []), clk: (0, [(_ns(4), 1, FAST)])}}
    edge = (_ns(T_EDGE), 1, "slew/0.6")
    checks["recovery_rise"] = ({pin: (0, [(f"{T_EDGE}n-off", 1, "dslew/0.6")]), d: (0, []), clk: (0, [edge])},
                               "capture", 0, (-1.0, 3.0))
    checks["removal_rise"] = ({pin: (0, [(f"{T_EDGE}n+off", 1, "dslew/0.6")]), d: (0, []), clk: (0, [edge])},
                              "stay", 1, (-2.0, 2.0))
    pulses[f"{pin}_low"] = ({pin: (1, [(_ns(T_EDGE), 0, FAST), (f"{T_EDGE}n+w", 1, FAST)]), d: (0, []),
                             clk: (0, [(_ns(3), 1, FAST)])}, "end", 1)
    return b, checks, pulses


def async_pin(meta):
    """(pin, 'clear' | 'preset') of a flop's asynchronous input, or (None, None)."""
    seq = meta["sequential"]
    for kind in ("clear", "preset"):
        if seq.get(kind):
            return seq[kind].lstrip("!"), kind
    return None, None


def benches(meta):
    seq = meta["sequential"]
    if seq["kind"] == "ff":
        out = flop_benches(seq.get("scan"))
        out = out if seq.get("clear") else _with_set(*out) if seq.get("preset") else _without_reset(*out)
        if "Q_N" in meta["outputs"]:     # the second output: the same benches, edges the other way
            b = out[0]
            b["clk_qn"] = dict(b["clk_q"], out="Q_N", td=(E2 - WIN_LEAD, E1 - WIN_LEAD))
            if "clear" in b:
                b["clear_qn"] = dict(b["clear"], out="Q_N", td=(E1 - WIN_LEAD, None))
        return out
    pin, inverted = clock_of(meta)
    return _inverted_latch(*latch_benches(), pin) if inverted else latch_benches()


def constrained_pins(meta):
    """{pin: check-name prefix} of every pin with setup/hold tables: D ('') and, on a scan
    flop, its scan pins ('SCD_', 'SCE_')."""
    scan = meta["sequential"].get("scan") or {}
    return {"D": "", **{scan[k]: f"{scan[k]}_" for k in ("scan_in", "scan_enable") if k in scan}}


# ---- leakage: a transient writes each input state (and the stored bit with it) ----
LEAK_SETTLE_NS = (9.0, 1.0e7)        # the state is written by 9 ns, the current averaged near 10 ms


def leakage_stimuli(kind, inputs, vdd, scan=None, clock=None):
    """{'states': [{pin: PWL}], 'q': [Q written], 'output', 'settle': (t_set, t_stop)}, states in the order of
    itertools.product over `inputs`. Flop: reset released at 1 ns, D captured at 3 ns, then
    CLK and RESET_B go to their final levels; latch: transparent until 3 ns (Q = D), then
    GATE goes to its final level; a scan flop captures its mux (scan_in where scan_enable is
    high)."""
    import itertools
    states, q = [], []
    for st in itertools.product((0, 1), repeat=len(inputs)):
        s = dict(zip(inputs, st))
        if kind == "ff":
            src = {"D": (s["D"], []),
                   "CLK": (0, [(_ns(3), 1, FAST), (_ns(5), 0, FAST)] + ([(_ns(7), 1, FAST)] if s["CLK"] else []))}
            for pin in ("RESET_B", "SET_B"):     # asserted until 1 ns, then at its final level
                if pin in s:
                    src[pin] = (0, [(_ns(1), 1, FAST)] + ([(_ns(8), 0, FAST)] if not s[pin] else []))
        else:     # the enable open (transparent) until 3 ns, then at its final level
            pin, inv = clock or ("GATE", False)
            src = {pin: (1 - inv, [] if s[pin] != inv else [(_ns(3), inv, FAST)]), "D": (s["D"], [])}
        data = s["D"]
        if scan:
            src.update({scan["scan_in"]: (s[scan["scan_in"]], []), scan["scan_enable"]: (s[scan["scan_enable"]], [])})
            data = s[scan["scan_in"]] if s[scan["scan_enable"]] else s["D"]
        states.append({p: _pwl(v0, ev, vdd) for p, (v0, ev) in src.items()})
        q.append(0 if kind == "ff" and not s.get("RESET_B", 1) else 1 if kind == "ff" and not s.get("SET_B", 1)
                 else data)
    return {"states": states, "q": q, "output": "Q", "settle": LEAK_SETTLE_NS}


# ---- decks ----
def _sources(src, vdd):
    return "\n".join(f"V_{p} {p} 0 {_pwl(v0, ev, vdd)}" for p, (v0, ev) in src.items())


def _deck(cell, cname, net, opts, src, what, points, out="Q"):
    base = common(cell, cname, net, opts)
    return fill(template("seq.spi"), **base, what=what, sources=_sources(src, base["vdd"]),
                params="slew dslew load off w", points=points, out=out), base


def _point(alter, raw, pins, out="Q", tstop=TSTOP):
    return fill(template("seq_point.spi"), alter="\n".join(f"alterparam {k}={v}" for k, v in alter.items()),
                tstep=TSTEP_NS, tstop=tstop, raw=raw, vectors=" ".join(f"v({p})" for p in [*pins, out]))


def edge_arc(cell, cname, bench, net, opts, drive=1, points=None):
    """7 x 7 tables of one edge arc: {'slews', 'loads', 'values': {(i, j): {d_rise, ...}}};
    `points` [(i, j)] simulates only those (a recheck)."""
    slews, loads = axes(drive)
    grid = points or [(i, j) for i in range(len(slews)) for j in range(len(loads))]
    pins = list(bench["src"])
    tstop = bench["tstop"]
    out = bench.get("out", "Q")       # Q, or a flop's second output Q_N

    def deck_for(pts):
        text = "\n".join(_point({"slew": f"{slews[i]}n", "load": f"{round(loads[j] * 1000, 6)}f"},
                                f"p_{i}_{j}.raw", pins, out=out, tstop=tstop) for i, j in pts)
        return _deck(cell, cname, net, opts, bench["src"], f"{bench['edge']} -> {out}", text, out=out)[0]
    runs = simulate_table(grid, deck_for, Path(net).read_text(),
                          CACHE / "runs" / f"{cell}.{cname}.{bench['edge']}-{out}", opts, PRIORITY)
    vdd = common(cell, cname, net, opts)["vdd"]
    td_r, td_f = bench["td"]
    fall_only, rise_only = td_r is None, td_f is None      # a clear arc moves Q down only, Q_N up only
    td_r = td_r if td_r is not None else td_f
    td_f = td_f if td_f is not None else td_r
    win_r, win_f = td_r + PERIOD_NS, td_f + PERIOD_NS
    values = {}
    for pts, d, _ in runs:
        blocks = [(f"p_{i}_{j}.raw", fill(
            template("seq_edge.meas"), **{"in": bench["edge"].lower(), "out": out.lower()}, edge_in=bench["edge_kind"],
            v50=vdd / 2, v_lo=vdd * SLEW_LO, v_hi=vdd * SLEW_HI, v_settle_r=vdd * (1 - SETTLE),
            v_settle_f=vdd * SETTLE, td_rise=td_r, td_fall=td_f, w_rise1=win_r, w_fall1=win_f)
            + tail_meas("q_rise", "i(VPWR)", win_r) + tail_meas("q_fall", "i(VPWR)", win_f)) for i, j in pts]
        got = measure(d, blocks, ["d_rise", "d_fall", "s_rise", "s_fall", "q_rise", "q_fall", "e_rise", "e_fall",
                                  "q_rise_tail", "q_fall_tail"])
        values.update({ij: got.get(k, {}) for k, ij in enumerate(pts)})
    d = runs[0][1].parent
    need = ("d_fall", "s_fall") if fall_only else ("d_rise", "s_rise") if rise_only else \
        ("d_rise", "d_fall", "s_rise", "s_fall")
    missing = [ij for ij, v in values.items() if any(n not in v for n in need)]
    if missing:
        raise DriverowsError(f"{cell} {cname} {bench['edge']} -> {out}: measurements missing at {missing[:3]} (see {d})")
    late = late_points(values, win_r, win_f, rise_only, fall_only)
    if late:
        raise DriverowsError(f"{cell} {cname} {bench['edge']} -> {out}: {out} has not settled inside its energy "
                             f"window at {late[:3]} (see {d})")
    moving = [(ij, k) for ij, v in values.items() for k in ("q_rise", "q_fall")
              if not (k == "q_rise" and fall_only or k == "q_fall" and rise_only)
              and not window_settled(v.get(k, 0.0), v.get(f"{k}_tail"))]
    if moving:
        raise DriverowsError(f"{cell} {cname} {bench['edge']} -> {out}: supply current still flowing at the end of "
                             f"an energy window at {moving[:3]} (see {d})")
    return {"slews": slews, "loads": loads, "values": values, "ran": any(r for _, _, r in runs)}


def late_points(values, win_r, win_f, rise_only=False, fall_only=False):
    """[(i, j)] of the points whose output settled (e_rise / e_fall, s) at or after the end of its
    energy window (win_r / win_f, ns), or never (no settling time): their energy is cut short.
    A clear arc moves Q one way only (fall_only, rise_only): the other edge is not judged."""
    inf = float("inf")   # a settling time ngspice could not find: the output never came within 1 % of its rail
    return [ij for ij, v in values.items()
            if (not rise_only and v.get("e_fall", inf) * 1e9 >= win_f)
            or (not fall_only and v.get("e_rise", inf) * 1e9 >= win_r)]


# ---- clock-pin energy with Q unchanged ----
def clock_benches(meta):
    """{'q0', 'q1'}: benches that write Q = D (0, then 1) and then move the clock (or a latch's
    enable) through one opening and one closing edge at the table's transition, D held, so Q
    never moves: the energy each clock edge costs an idle cell. Flop: reset (or set) released at
    1 ns, a capture pulse at 2-4 ns; latch: transparent until 2 ns."""
    seq = meta["sequential"]
    pin, inverted = clock_of(meta)
    out = {}
    for q in (0, 1):
        open_, close = (1, 0)
        edges = [(_ns(E1), open_, "slew/0.6"), (_ns(E1 + PERIOD_NS), close, "slew/0.6")]
        if seq["kind"] == "ff":
            src = {"D": (q, []), pin: (0, [(_ns(2), 1, FAST), (_ns(4), 0, FAST)] + edges)}
            for p in ("RESET_B", "SET_B"):
                if p in meta["inputs"]:
                    src[p] = (0, [(_ns(1), 1, FAST)])
            scan = seq.get("scan")
            if scan:      # the mux on D, the scan input at D's level
                src.update({scan["scan_in"]: (q, []), scan["scan_enable"]: (0, [])})
        else:
            src = {"D": (q, []), pin: (1, [(_ns(2), 0, FAST)] + edges)}
            if inverted:
                src[pin] = _flip(src[pin])
        out[f"q{q}"] = {"edge": pin, "q": q, "src": src, "tstop": E1 + 2 * PERIOD_NS}
    return out


def clock_energy(cell, cname, net, opts, meta):
    """{'slews', 'open', 'close'}: the energy (pJ) of the clock pin's opening and closing edge
    with Q unchanged, per input transition, the larger of the Q = 0 and Q = 1 benches at each
    (worst_row); 'states' keeps both."""
    slews, loads = axes(drive(cell))
    vdd = common(cell, cname, net, opts)["vdd"]
    states = {}
    for name, bench in clock_benches(meta).items():
        pins = list(bench["src"])
        text = "\n".join(_point({"slew": f"{s_}n", "load": f"{round(loads[0] * 1000, 6)}f"}, f"p_{i}.raw", pins,
                                tstop=bench["tstop"]) for i, s_ in enumerate(slews))
        deck = _deck(cell, cname, net, opts, bench["src"], f"{bench['edge']} energy, Q = {bench['q']}", text)[0]
        (d, _), = simulate_many([(deck, Path(net).read_text(), CACHE / "runs" / f"{cell}.{cname}.clock_{name}")],
                                opts, PRIORITY)
        w0, w1 = E1 - WIN_LEAD, E1 + PERIOD_NS - WIN_LEAD
        blocks = [(f"p_{i}.raw", fill(template("seq_clock.meas"), out="q", w_open0=w0, w_open1=w1, w_close0=w1,
                                      w_close1=w1 + PERIOD_NS, t_open_tail=w1 - TAIL_NS,
                                      t_close_tail=w1 + PERIOD_NS - TAIL_NS)) for i in range(len(slews))]
        got = measure(d, blocks, ["q_open", "q_close", "q_open_tail", "q_close_tail", "q_max", "q_min"])
        rows = {"open": [], "close": []}
        for i in range(len(slews)):
            v = got.get(i, {})
            if any(k not in v for k in ("q_open", "q_close", "q_max", "q_min")):
                raise DriverowsError(f"{cell} {cname} clock energy ({name}): measurements missing at slew {i} (see {d})")
            if not clock_q_held(bench["q"], v["q_min"], v["q_max"], vdd):
                raise DriverowsError(f"{cell} {cname} clock energy ({name}): Q moved (min {v['q_min']:.3g}, "
                                     f"max {v['q_max']:.3g} V) at slew {i} (see {d})")
            for k in ("q_open", "q_close"):
                if not window_settled(v[k], v.get(f"{k}_tail")):
                    raise DriverowsError(f"{cell} {cname} clock energy ({name}): supply current still flowing at "
                                         f"the end of the {k[2:]} window at slew {i} (see {d})")
            rows["open"].append(-v["q_open"] * vdd * 1e12)
            rows["close"].append(-v["q_close"] * vdd * 1e12)
        states[name] = rows
    worst = {k: worst_row([(n, r[k]) for n, r in states.items()])[0] for k in ("open", "close")}
    return {"slews": slews, **worst, "states": states}


def clock_q_held(q, q_min, q_max, vdd):
    """True when Q, written to `q`, stayed there through the clock edges: a 1 never below
    Q_HI_FRAC of vdd (q_min), a 0 never above Q_LO_FRAC (q_max)."""
    if q not in (0, 1) or not all(isinstance(x, (int, float)) and math.isfinite(x) for x in (q_min, q_max)):
        raise DriverowsError(f"clock energy: Q {q!r} with min {q_min!r} / max {q_max!r} cannot be judged")
    lo, hi = q_levels(vdd)
    return q_min >= hi if q else q_max <= lo


# ---- constraints and pulse widths by bisection ----
def _passes(kind, expect, m, vdd, ref):
    """The pass criteria of a search point on its measures `m` (a missing one absent); the
    search deck runs them as pass_expr, test_09b holds the two equal."""
    lo, hi = q_levels(vdd)
    end_ok = m.get("q_end", vdd / 2) >= hi if expect else m.get("q_end", vdd / 2) <= lo
    if kind == "end":
        return end_ok
    if kind == "stay":      # the output must not move: no excursion past 10 %/90 %
        return (m.get("q_max", vdd) < lo) if expect == 0 else (m.get("q_min", 0) > hi)
    return end_ok and "d_q" in m and m["d_q"] <= PUSH_OUT * ref


def search_tasks(meta, only=None):
    """Every constraint table entry and pulse width as a search task; `only` {name: [(i, j)]}
    keeps a few (a recheck)."""
    _, checks, pulses = benches(meta)
    tasks = []
    for name, (src, kind, expect, (lo, hi)) in checks.items():
        for i, cs in enumerate(CONSTRAINT_SLEWS):
            for j, ds in enumerate(CONSTRAINT_SLEWS):
                if only is None or (i, j) in only.get(name, ()):
                    tasks.append({"name": name, "ij": (i, j), "src": src, "kind": kind, "expect": expect,
                                  "lo": lo, "hi": hi, "param": "off",
                                  "alter": {"slew": f"{cs}n", "dslew": f"{ds}n"}})
    for name, (src, kind, expect) in pulses.items():
        if only is None or name in only:
            tasks.append({"name": name, "ij": None, "src": src, "kind": kind, "expect": expect,
                          "lo": 0.12, "hi": 3.0, "param": "w", "alter": {}})
    return tasks


def step_ns(task_range=4.0):
    """The search's resolution for a range: what a recheck can hold a table value to."""
    return task_range / 2 ** ROUNDS


def bisect(cell, cname, net, opts, meta, only=None):
    """{'constraints': {name: 3x3 table ns}, 'pulses': {name: ns}}: each value is the
    smallest offset (width) found to pass, to step_ns() of its range. Each task's search (the
    safe end, then ROUNDS rounds) is one ngspice process, char/seq_search.spi; all tasks go to
    the pool at once and each is cached as one bench."""
    tasks = search_tasks(meta, only)
    vdd = common(cell, cname, net, opts)["vdd"]
    edge_pin = clock_of(meta)
    net_text = Path(net).read_text()
    items = []
    for t in tasks:
        ij = "" if t["ij"] is None else f".{t['ij'][0]}{t['ij'][1]}"
        items.append((search_deck(cell, cname, net, opts, t, edge_pin, vdd), net_text,
                      CACHE / "runs" / f"{cell}.{cname}.{t['name']}{ij}.search"))
    runs = simulate_many(items, opts, PRIORITY)
    res = {"constraints": {}, "pulses": {}}
    for t, (d, _) in zip(tasks, runs):
        value = search_result(t, (d / "bench.log").read_text(), f"{cell} {cname} {t['name']} {t['ij']}", d)
        if t["ij"] is None:
            res["pulses"][t["name"]] = value
        else:
            tab = res["constraints"].setdefault(t["name"], [[None] * 3 for _ in range(3)])
            tab[t["ij"][0]][t["ij"][1]] = value
    return res


NO_DQ = 1.0      # s: d_q before its measure; a failed measure leaves it, and no run is that long


def pass_expr(kind, expect, vdd):
    """_passes as a control-language expression over the measures (each first set to the value
    _passes assumes when it is missing: q_end vdd/2, q_max vdd, q_min 0, d_q NO_DQ) and s_ref."""
    lo, hi = q_levels(vdd)
    end_ok = f"(q_end ge {hi!r})" if expect else f"(q_end le {lo!r})"
    if kind == "end":
        return end_ok
    if kind == "stay":
        return f"(q_max lt {lo!r})" if expect == 0 else f"(q_min gt {hi!r})"
    return f"{end_ok} and (d_q lt {NO_DQ / 2!r}) and (d_q le {PUSH_OUT!r} * s_ref)"


def search_deck(cell, cname, net, opts, t, edge_pin, vdd):
    """The one-process search of task `t` (search_tasks)."""
    base = common(cell, cname, net, opts)
    # the edge under test: the clock for constraints and pulse starts; its polarity follows
    # the cell (flop: CLK rise, latch: GATE fall); RESET_B low pulse: its fall
    e_pin, e_kind = _edge_of(t["name"], edge_pin)
    meas = fill(template("seq_check.meas"), **{"in": e_pin.lower(), "out": "q"}, v50=vdd / 2, edge_in=e_kind,
                out_edge="rise" if t["expect"] else "fall", td=T_EDGE - 0.5, tstop=TSTOP - 0.05)
    return fill(template("seq_search.spi"), **base, what=f"{t['name']} {t['ij']} search",
                sources=_sources(t["src"], base["vdd"]), out="Q",
                alter="\n".join(f"alterparam {k}={v}" for k, v in t["alter"].items()),
                param=t["param"], lo=t["lo"], hi=t["hi"], rounds=ROUNDS,
                tstep=TSTEP_NS, tstop=TSTOP, tmax=SEARCH_TMAX_NS, v_half=vdd / 2, no_dq=NO_DQ,
                meas="\n".join("  " + l for l in meas.splitlines()), verdict=pass_expr(t["kind"], t["expect"], vdd))


PRINTED_REL, PRINTED_ABS = 1e-5, 1e-9     # ngspice prints the search's points to 6 digits


def printed_agrees(printed, ns):
    """True when a value the deck printed (to 6 digits) is the replay's `ns`: within PRINTED_REL
    of it plus PRINTED_ABS."""
    return abs(printed - ns) <= PRINTED_REL * abs(ns) + PRINTED_ABS


def search_result(t, log, what, d):
    """The value a search found, from its log: the smallest passing offset (width) in ns. The
    bisection is replayed from the printed verdicts (exact in ns) and must agree with the
    points the deck ran and the lo/hi it printed; a search that printed no result, or fails at
    its safe end, is a DriverowsError."""
    rows = {"ROUND": [], "RESULT": []}
    for line in log.splitlines():
        tok = line.split()
        if tok and tok[0] in rows:
            try:
                rows[tok[0]].append([float(x) for x in tok[1:]])
            except ValueError:
                raise DriverowsError(f"{what}: unparsed line {line!r} (see {d}/bench.log)") from None
    rounds = rows["ROUND"]
    if not rounds or len(rounds[0]) != 7 or rounds[0][0] != -1:
        raise DriverowsError(f"{what}: ngspice printed no result for the safe end (see {d}/bench.log)")
    _, _, ok, q_end, q_max, q_min, d_q = rounds[0]
    if ok != 1:
        raise DriverowsError(f"{what}: fails even at the safe end ({t['param']} = {t['hi']} ns: q_end {q_end}, "
                             f"q_max {q_max}, q_min {q_min}, d_q {d_q}; see {d}/bench.log)")
    if [r[0] for r in rounds] != list(range(-1, ROUNDS)) or any(len(r) != 7 for r in rounds) \
            or len(rows["RESULT"]) != 1 or len(rows["RESULT"][0]) != 3:
        raise DriverowsError(f"{what}: ngspice printed no result ({len(rounds) - 1} of {ROUNDS} rounds, "
                             f"{len(rows['RESULT'])} RESULT lines; see {d}/bench.log)")
    lo, hi = t["lo"], t["hi"]
    for r, point, ok, *_ in rounds[1:]:
        mid = (lo + hi) / 2
        if not printed_agrees(point, mid) or ok not in (0, 1):
            raise DriverowsError(f"{what}: round {int(r)} ran {point} ns with verdict {ok}, the replay "
                                 f"expects {mid} ns (see {d}/bench.log)")
        lo, hi = (lo, mid) if ok else (mid, hi)
    p_lo, p_hi, _ = rows["RESULT"][0]
    if not (printed_agrees(p_lo, lo) and printed_agrees(p_hi, hi)):
        raise DriverowsError(f"{what}: the deck ended at [{p_lo}, {p_hi}] ns, its verdicts at [{lo}, {hi}] ns "
                             f"(see {d}/bench.log)")
    return hi


def _edge_of(name, clock):
    """(pin, rise|fall) of the edge a check or pulse is measured from; clock: clock_of(meta)."""
    edge_pin, inverted = clock
    for pin in ("RESET_B", "SET_B"):
        if name.startswith(pin):
            return pin, "fall"
    flip = {"rise": "fall", "fall": "rise"}
    if edge_pin != "CLK":     # a latch: constraints at the closing edge, a pulse from the opening one
        kind = "rise" if name.startswith(edge_pin) else "fall"
        return edge_pin, flip[kind] if inverted else kind
    if name.endswith("_low"):
        return edge_pin, "fall"
    return edge_pin, "rise"


# static levels of the other inputs while one input's capacitance is measured
PINCAP_STATES = {"ff": {"CLK": {"D": 0, "RESET_B": 1}, "D": {"CLK": 0, "RESET_B": 1},
                        "RESET_B": {"CLK": 0, "D": 0}},
                 "latch": {"D": {"GATE": 0}, "GATE": {"D": 0}}}


def pincap_states(meta):
    """PINCAP_STATES of the cell's kind; a scan flop's pins each with the mux selecting the
    path through that pin (D with scan_enable low, scan_in with it high) and the rest low."""
    seq = meta["sequential"]
    inputs = set(meta["inputs"])
    if seq["kind"] == "latch":       # the other pin at the level that keeps the latch closed
        pin, inv = clock_of(meta)
        return {"D": {pin: int(inv)}, pin: {"D": 0}}
    states = {p: {k: v for k, v in st.items() if k in inputs} for p, st in PINCAP_STATES["ff"].items() if p in inputs}
    if "SET_B" in inputs:      # held inactive while the others are measured
        states = {p: {**st, "SET_B": 1} for p, st in states.items()}
        states["SET_B"] = {"CLK": 0, "D": 0}
    scan = seq.get("scan")
    if not scan:
        return states
    si, se = scan["scan_in"], scan["scan_enable"]
    out = {p: {**st, si: 0, se: 0} for p, st in states.items()}
    out[si] = {"CLK": 0, "D": 0, "RESET_B": 1, se: 1}
    out[se] = {"CLK": 0, "D": 0, "RESET_B": 1, si: 0}
    return out


def characterise(cell, cname, opts, meta, net):
    """Every table of a flop or latch. The edge tables, the searches, the latch's D -> Q arc
    and the static decks do not depend on one another: they are waited for side by side, so
    the pool always holds this cell's work."""
    from concurrent.futures import ThreadPoolExecutor
    kind = meta["sequential"]["kind"]
    edges, _, _ = benches(meta)
    vdd = common(cell, cname, net, opts)["vdd"]
    with ThreadPoolExecutor(max_workers=len(edges) + 4) as waiters:
        edge_f = {name: waiters.submit(edge_arc, cell, cname, b, net, opts, drive(cell)) for name, b in edges.items()}
        checks_f = waiters.submit(bisect, cell, cname, net, opts, meta)
        pin, inv = clock_of(meta)
        arc_f = (waiters.submit(run_arc, cell, cname, ("D", "Q", "positive_unate", {pin: 1 - inv}), net, opts,
                                priority=PRIORITY) if kind == "latch" else None)
        cap_edges = {}
        static_f = waiters.submit(run_static, cell, cname, net, opts, pincap_states(meta), list(meta["inputs"]),
                                  leakage_stimuli(kind, list(meta["inputs"]), vdd, meta["sequential"].get("scan"),
                                                  clock_of(meta)),
                                  priority=PRIORITY, cap_edges=cap_edges)
        clock_f = waiters.submit(clock_energy, cell, cname, net, opts, meta)
        res = {"cell": cell, "meta": meta, "sequential": kind,
               "edges": {name: f.result() for name, f in edge_f.items()}, "checks": checks_f.result(),
               # the latch's transparent D -> Q: a combinational arc with GATE held high
               "arcs": [arc_f.result()] if arc_f else []}
        res["pincap"], res["leakage"] = static_f.result()
        res["pincap_edges"] = cap_edges
        res["clock_energy"] = clock_f.result()
    c = res["checks"]["constraints"]
    res["checks"]["worst"] = {base: worst_table([(label, c[name]) for name, label in variants])
                              for base, variants in check_patterns(meta).items()}
    return res
