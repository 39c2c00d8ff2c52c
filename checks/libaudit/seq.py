"""Sequential entries (a flop's or a latch's) re-simulated by the library's stated definitions,
everything derived from the file's own ff / latch group (clocked_on or enable, next_state or
data_in, clear, preset), its pins, timing types and `when`s, never from the cell's name:

  - edge arcs to each output (the clock's active edge, a latch's opening edge, clear, preset, a
    latch's transparent data -> Q arc): cell_rise / cell_fall, the transitions, timing_sense
    where stated, and their internal_power (supply energy in each output edge's window, less
    C V^2 of the load on a rise), at the audit's points of each table;
  - setup / hold of every constrained pin, recovery / removal of the asynchronous pin, at the
    constraint points: each the worst (greatest) over every data pattern that can reach the
    check (the other data pins in every state where next_state follows the pin; for recovery
    and removal every pattern whose next state the asynchronous pin does not force); a flop's
    check passes when Q ends at the captured level and clock-to-Q stays within 10 % of its value
    at the safe end of the range, a removal when Q never leaves its level by 10 % of the supply,
    a latch's setup when Q ends at the new level and its hold when Q never moves; minimum pulse
    widths: the shortest pulse after which Q ends at its new level. A search in ngspice's
    control language, one process per table entry with its patterns side by side;
  - the clock pin's own energy (opening edge while Q keeps its level, closing edge, the larger
    of Q = 0 and Q = 1) and its `when`;
  - input capacitance (comb's benches, the other inputs at the levels `cap_levels` gives);
  - leakage per `when` after a transient that writes the state, and the cell's mean;
  - the ff / latch strings by a truth-table simulation of Q;
  - max_transition at max_capacitance (special.py's convention).
"""
from __future__ import annotations

import re

import numpy as np

from . import comb, special, spice
from .judge import Item
from .libread import Fail, Table, ramp_of, when_eval

FAST = 0.1e-9           # s: the full ramp of every edge not under test
CAP1_AT, CAP1_END = 0.4e-9, 0.9e-9   # s: the first capture pulse (a flop) or the latch closing
T_DATA = 1.2e-9         # s: the data moves to the pattern of the edge under test (the capture is
#                         over: the slave closed at CAP1_END)
SETUP_ROOM = 2.5e-9     # s: from there to the start of the first measured edge's ramp
GAP = 4.0e-9            # s: between two windows (the clock goes back, the data moves, all settles:
#                         a scan flop's mux and master draw current for ~2.5 ns after the data moves)
SEQ_WINDOW = 2.0e-9     # s: added to comb's window: a flop's inner nodes (both latches) settle ~1.5 ns
#                         after its output
LIMIT_STEP = 20e-12     # s: the print step of a deck holding only max_capacitance copies (a slow edge)
#                         or only the clock's own energy copies (an integral, no edge timed)
SEARCH_ROOM = 5.0e-9    # s: a search's data still from this long before its edge under test (a scan
#                         flop's hold at ss moves by 5 ps with 3.5 ns, by 40 ps with 2.5 ns)
SEARCH_T0 = T_DATA + FAST / 2 + SEARCH_ROOM  # s: the earliest edge under test of a search (its 50 %
#                         point); later where the stimulus needs room before it, on a SEARCH_DT grid
SEARCH_DT = 0.25e-9
SEARCH_LAST = 20e-9     # s: the latest edge under test a search's stimulus may need
SEARCH_SETTLE = 3.0e-9  # s: Q's time to settle after the search's last edge ...
CAPTURE_SETTLE = 2.5e-9  # s: ... or, for a capture, after the clock's 50 % point (1.1 times its delay
#                         and Q's own edge fit well inside)
SEARCH_LOAD = 0.01      # pF on Q during a search (clock-to-Q's push-out is the flop's, not the load's)
RES = 5e-12             # s: a search stops when its bracket is this narrow
HINT = 20e-12           # s: the file's value +- this is tried first (a bracket of 8 RES: three halvings)
MAX_ROUNDS = 16         # the safe end, the hint's two sides, a 4 ns range halved to RES, and spare
SEARCH_TSTEP, SEARCH_TMAX = 5e-12, 20e-12    # s: at 20 ps every entry of a flop within 2.5 ps of a
#                         5 ps step's; 40 ps moved some by 5 ps
PUSH_OUT = 1.10
KEEP = 0.1              # an output that has not moved stays within this share of its supply of its rail
#                         (a search's Q ending at its level or never leaving it; Q during the clock's energy)
RANGES = {"setup": (-1.0e-9, 3.0e-9), "recovery": (-1.0e-9, 3.0e-9), "hold": (-2.0e-9, 2.0e-9),
          "removal": (-2.0e-9, 2.0e-9), "pulse": (0.12e-9, 3.12e-9)}
LEAK_T = 10e-3          # s: a leakage copy's run; the current averaged over its last tenth
LEAK_GROUP = 8          # copies per leakage deck (a deck of 42 costs twice as much per copy: all
#                         must converge together)
FUNC_EDGE = 4.0e-9      # s: the truth table's edge (the data settled since T_DATA)
FUNC_READ = 7.0e-9      # s: Q read for the truth table


# ---- the cell as its ff / latch group says ----
def _names(expr):
    return re.findall(r"[A-Za-z_][A-Za-z0-9_\[\]]*", expr or "")


class Cell:
    """The clock (or enable) pin and the level it is active (transparent) at, the data pins
    (those next_state / data_in names), the asynchronous pins (pin: kind, active level, state it
    forces), the outputs with a function, all from the ff / latch group and the pins."""

    def __init__(self, ctx, cell, cg):
        self.ctx, self.cell, self.cg = ctx, cell, cg
        self.ins, self.outs = comb.pins(cg)
        self.inputs = [p for p, _ in self.ins]
        self.supply = dict(self.ins)
        self.vs = ctx.corner["supplies"]
        ff, latch = cg.group("ff"), cg.group("latch")
        g = ff if ff is not None else latch
        self.kind = "ff" if ff is not None else "latch"
        if len(g.args) < 1:
            raise Fail(f"{cell}: {self.kind} group without a state name")
        self.iq = g.args[0]
        self.iqn = g.args[1] if len(g.args) > 1 else None
        clk_expr = g.attr("clocked_on") if ff is not None else g.attr("enable")
        self.next = g.attr("next_state") if ff is not None else g.attr("data_in")
        if not clk_expr or not self.next:
            raise Fail(f"{cell}: {self.kind} group without its clock (enable) or next state (data_in)")
        self.clock, self.on = self._one_pin(clk_expr, "clock")
        self.off = 1 - self.on
        self.asyncs = {}          # pin -> (clear | preset, active level, forced state)
        for k, forced in (("clear", 0), ("preset", 1)):
            e = g.attr(k)
            if e:
                pin, a = self._one_pin(e, k)
                self.asyncs[pin] = (k, a, forced)
        self.data = [p for p in self.inputs if p in _names(self.next)]
        if not self.data:
            raise Fail(f"{cell}: next state {self.next!r} names no input")
        extra = [p for p in self.inputs if p not in self.data and p != self.clock and p not in self.asyncs]
        if extra:
            raise Fail(f"{cell}: inputs {extra} are neither clock, data nor asynchronous in the {self.kind} group")
        self.q = [(o, fn, sup) for o, fn, ts, sup in self.outs if fn]
        if not self.q:
            raise Fail(f"{cell}: no output with a function")

    def _one_pin(self, expr, what):
        names = [n for n in _names(expr) if n in self.inputs]
        if len(set(names)) != 1:
            raise Fail(f"{self.cell}: {what} {expr!r} must name exactly one input")
        pin = names[0]
        lv = [comb.logic(expr, {pin: v}) for v in (0, 1)]
        if lv[0] == lv[1]:
            raise Fail(f"{self.cell}: {what} {expr!r} does not depend on {pin}")
        return pin, lv.index(1)

    # logic of the file's strings
    def nxt(self, pat):
        return comb.logic(self.next, pat)

    def out_level(self, o, state):
        fn = dict((a, b) for a, b, _ in self.q)[o]
        vals = {self.iq: state}
        if self.iqn:
            vals[self.iqn] = 1 - state
        return comb.logic(fn, vals)

    def pair(self):
        """(pattern with next state 0, with 1) differing in one pin: the first data pin (file
        order) in the first state of the others in which next_state follows it."""
        for pin in self.data:
            sens = self.sens(pin)
            if sens:
                st, d = sens[0]
                return {**st, pin: int(d < 0)}, {**st, pin: int(d > 0)}
        raise Fail(f"{self.cell}: next state {self.next!r} follows no data pin")

    def patterns(self, value=None):
        """Every data pattern (file order, 0 before 1), those with next state `value` if given."""
        return [p for p in comb.states_of(self.data) if value is None or self.nxt(p) == value]

    def sens(self, pin):
        """States of the other data pins in which next_state follows `pin`, with its direction."""
        return comb.sensitising(self.next, None, pin, self.data)

    def idle(self):
        """Every asynchronous pin at its inactive level."""
        return {p: 1 - a for p, (_, a, _) in self.asyncs.items()}

    def volts(self, pin, level):
        return self.vs[self.supply[pin]] * level

    @property
    def main(self):
        return self.q[0][0]


# ---- stimuli: {pin: [initial level, [(t50, sign, level, ramp)]]}; t50 + sign * the copy's parameter ----
class Stim:
    def __init__(self, levels):
        self.w = {p: [lv, []] for p, lv in levels.items()}
        self.cur = dict(levels)

    def set(self, t50, levels, ramp=FAST, sign=0):
        for p, lv in levels.items():
            if self.cur[p] != lv:
                self.w[p][1].append((t50, sign, lv, ramp))
                self.cur[p] = lv
        return self

    def last(self, x=0.0):
        """The time the last ramp ends (with the parameter at x)."""
        return max([t + s * x + r / 2 for _, ev in self.w.values() for t, s, _, r in ev] + [0.0])


def ordered(events, rng=None):
    """True when a source's points rise in time at both ends of the parameter's range (the
    gaps are linear in it, so then everywhere between)."""
    for x in (rng or (0.0,)):
        pts = [0.0]
        for t, s, _, r in events:
            pts += [t + s * x - r / 2, t + s * x + r / 2]
        if any(b <= a for a, b in zip(pts, pts[1:])):
            return False
    return True


def pwl_text(c, pin, v0, events, pname=None, rng=None):
    """A source's PWL (or DC) text."""
    if not events:
        return f"{c.volts(pin, v0):g}"
    if not ordered(events, rng):
        raise Fail(f"{c.cell} {pin}: stimulus edges overlap within the range {rng}")
    out, lv = [f"0 {c.volts(pin, v0):g}"], v0
    for t, s, new, r in events:
        for dt, level in ((-r / 2, lv), (r / 2, new)):
            if s:
                out.append(f"'{t + dt:.9e}{'+' if s > 0 else '-'}{pname}' {c.volts(pin, level):g}")
            else:
                out.append(f"{t + dt:.9e} {c.volts(pin, level):g}")
        lv = new
    return "PWL(" + " ".join(out) + ")"


def add_copy(c, deck, net, tag, stim, loads=None, pname=None, rng=None):
    """One copy: its supply source(s), its input sources, its outputs (loaded as `loads` says,
    pF); nodes <pin>_<tag>. Returns the copy's supply sources."""
    conn, srcs = comb.power(deck, tag, c.cg, c.vs)
    for p in c.inputs:
        v0, ev = stim.w[p]
        deck.add(f"V{tag}_{p} {p.lower()}_{tag} 0 {pwl_text(c, p, v0, ev, pname, rng)}")
        conn[p] = f"{p.lower()}_{tag}"
    for o, *_ in c.outs:
        conn[o] = f"{o.lower()}_{tag}"
        if loads and loads.get(o):
            deck.add(f"CL{tag}_{o} {o.lower()}_{tag} 0 {loads[o] * 1e-12:.6g}")
    deck.inst(net, tag, {p: n for p, n in conn.items() if p in net.ports})
    return srcs


def prologue(c, state, clock_after=None, pat=None):
    """A stimulus writing IQ = `state`: a flop captures `pat` (by default the pair's pattern of
    that next state; clock pulse at CAP1_AT..CAP1_END; the clock then stays at `clock_after`,
    by default the level before the active edge), a latch is open from 0 with it and closes at
    CAP1_END; asynchronous pins inactive."""
    pat = pat or c.pair()[state]
    if c.nxt(pat) != state:
        raise Fail(f"{c.cell}: pattern {comb.state_text(pat)} does not give next state {state}")
    if c.kind == "ff":
        s = Stim({**pat, **c.idle(), c.clock: c.off})
        s.set(CAP1_AT, {c.clock: c.on})
        if (c.off if clock_after is None else clock_after) == c.off:
            s.set(CAP1_END, {c.clock: c.off})
    else:
        s = Stim({**pat, **c.idle(), c.clock: c.on})
        s.set(CAP1_END, {c.clock: c.off})
    return s


# ---- windows measured on the waves ----
def kept(y, v_out, lvl):
    """True when an output at level `lvl` (0/1) stayed within KEEP of its supply `v_out` of that
    rail at every point of `y` (V); a point that is not a number has not."""
    if lvl:
        return bool(np.min(y) >= (1 - KEEP) * v_out)
    return bool(np.max(y) <= KEEP * v_out)


def supply_energy(w, srcs, c, w0, w1, what):
    """Energy (pJ) the copy's supplies deliver in [w0, w1]; a supply still moving at the end of the
    window, or in the last ns before it opens, is Unsettled."""
    t = w["time"]
    e = 0.0
    for src in srcs:
        i = w[f"i({src})"]
        q, q_tail = spice.integral(t, i, w0, w1), spice.integral(t, i, w1 - comb.TAIL, w1)
        q_head = spice.integral(t, i, w0 - comb.TAIL, w0)
        if not comb.quiet(q, q_tail):
            raise comb.Unsettled(f"{what}: {src} current still flowing at the end of its window")
        if not comb.quiet(q, q_head):
            raise comb.Unsettled(f"{what}: {src} current still flowing as its window opens")
        e -= q * c.vs[src[1:].rsplit("_", 1)[0].upper()] * 1e12
    return e


def out_edge(w, c, tag, pin, o, w0, w1, load, what):
    """The output edge the input edge in [w0, w1] causes (spice.edge), settled by w1."""
    t = w["time"]
    v_out = c.vs[dict((a, s) for a, _, s in c.q)[o]]
    e = spice.edge(t, w[f"v({pin.lower()}_{tag})"], w[f"v({o.lower()}_{tag})"], c.vs[c.supply[pin]], v_out,
                   w0, w1, c.ctx.th)
    if e is None:
        raise comb.Unsettled(f"{what}: {o} did not switch in its window ({w0 * 1e9:.2f}-{w1 * 1e9:.2f} ns)")
    end = spice.at(t, w[f"v({o.lower()}_{tag})"], w1)
    if not comb.settled(end, v_out if e["dir"] > 0 else 0.0, v_out):
        raise comb.Unsettled(f"{what}: {o} has not settled by the end of its window ({w1 * 1e9:.1f} ns)")
    return e, v_out


# ---- arc copies: one per (kind, output, pin, slew, load); a deck per (slew, load) ----
class ArcCopy:
    """kind: 'clock' (the active / opening edge: the output one way, then the other), 'async'
    (a clear or preset asserted, the clock at its level after a capture), 'data' (a latch open,
    the data pin up then down), 'energy' (the clock's opening and closing edge, IQ = state,
    data pattern `pat`: the output must not move)."""

    def __init__(self, c, kind, o, pin, slew, load, load_max, pat=None, state=None):
        self.c, self.kind, self.o, self.pin = c, kind, o, pin
        self.slew, self.load, self.load_max = float(slew), float(load), float(load_max)
        self.pat, self.state = pat, state
        self.key = (kind, o, pin, self.slew, self.load, tuple(sorted((pat or {}).items())), state)
        self.ramp = ramp_of(self.slew, c.ctx.th) * 1e-9

    def half(self, scale):
        return (comb.window(self.ramp, self.load, self.load_max) + SEQ_WINDOW) * scale

    def plan(self, scale):
        """(stimulus, [(pin, w0, w1)]) of the copy. The first window opens once the output
        has settled from the prologue's write (as long after it as a window is long at that load)."""
        c, r, h = self.c, self.ramp, self.half(scale)
        lead = r / 2 + 0.1e-9
        room = CAP1_AT + comb.window(0.0, self.load, self.load_max) * scale
        e0 = max(T_DATA + FAST / 2 + SETUP_ROOM, room) + r / 2
        if self.kind == "clock":
            p0, p1 = c.pair()
            s = prologue(c, 0)
            s.set(T_DATA, p1)
            e1 = e0
            s.set(e1, {c.clock: c.on}, r)
            w1 = e1 - lead + h
            s.set(w1 + 0.2e-9, {c.clock: c.off})
            s.set(w1 + 0.5e-9, p0)
            e2 = w1 + GAP * scale + lead
            s.set(e2, {c.clock: c.on}, r)
            return s, [(c.clock, e1 - lead, w1), (c.clock, e2 - lead, e2 - lead + h)]
        if self.kind == "async":
            _, a, forced = c.asyncs[self.pin]
            s = prologue(c, 1 - forced, clock_after=c.on) if c.kind == "ff" else prologue(c, 1 - forced)
            e1 = e0
            s.set(e1, {self.pin: a}, r)
            return s, [(self.pin, e1 - lead, e1 - lead + h)]
        if self.kind == "data":
            s = Stim({**self.pat, self.pin: 0, **c.idle(), c.clock: c.on})
            e1 = room + r / 2
            s.set(e1, {self.pin: 1}, r)
            s.set(e1 + h, {self.pin: 0}, r)
            return s, [(self.pin, e1 - lead, e1 - lead + h), (self.pin, e1 + h - lead, e1 + 2 * h - lead)]
        # energy: IQ = state, data at `pat` (its next state is `state`), both clock edges
        s = prologue(c, self.state)
        s.set(T_DATA, self.pat)
        e1 = e0
        s.set(e1, {c.clock: c.on}, r)
        w1 = e1 - lead + h
        e2 = w1 + lead
        s.set(e2, {c.clock: c.off}, r)
        return s, [(c.clock, e1 - lead, w1), (c.clock, e2 - lead, e2 - lead + h)]

    def end(self, scale):
        return self.plan(scale)[1][-1][2] + 0.5e-9

    def add(self, deck, net, tag, scale):
        s, _ = self.plan(scale)
        self.srcs = add_copy(self.c, deck, net, tag, s, {self.o: self.load})
        deck.save(f"v({self.pin.lower()}_{tag})", *(f"v({o.lower()}_{tag})" for o, *_ in self.c.outs),
                  *(f"i({x})" for x in self.srcs))

    def measure(self, w, tag, scale):
        c = self.c
        _, wins = self.plan(scale)
        what = f"{c.cell} {self.kind} {self.pin}->{self.o} @{self.slew:g} ns/{self.load:g} pF"
        if self.kind == "energy":
            t, y = w["time"], w[f"v({self.o.lower()}_{tag})"]
            v_out = c.vs[dict((a, s) for a, _, s in c.q)[self.o]]
            m = (t >= wins[0][1]) & (t <= wins[-1][2])
            lvl = c.out_level(self.o, self.state)
            if not kept(y[m], v_out, lvl):
                raise Fail(f"{what}: {self.o} moved while the clock's own energy was measured "
                           f"(IQ = {self.state}, {comb.state_text(self.pat)})")
            return {"open": supply_energy(w, self.srcs, c, *wins[0][1:], what),
                    "close": supply_energy(w, self.srcs, c, *wins[1][1:], what)}
        res = {}
        for pin, w0, w1 in wins:
            e, v_out = out_edge(w, c, tag, pin, self.o, w0, w1, self.load, what)
            d = "rise" if e["dir"] > 0 else "fall"
            if f"cell_{d}" in res:
                raise Fail(f"{what}: {self.o} moved the same way in both windows")
            energy = supply_energy(w, self.srcs, c, w0, w1, what) - (self.load * v_out ** 2 if e["dir"] > 0 else 0.0)
            din = 1 if spice.at(w["time"], w[f"v({pin.lower()}_{tag})"], w1) > \
                spice.at(w["time"], w[f"v({pin.lower()}_{tag})"], w0) else -1
            res.update({f"cell_{d}": e["delay"] * 1e9, f"{d}_transition": e["trans"] * 1e9, f"{d}_power": energy,
                        "sense": "positive_unate" if din == e["dir"] else "negative_unate"})
        return res


def run_copies(c, net, name, groups, step_of):
    """Simulate copies grouped {label: [copy]} one deck per label, retrying a deck (windows
    twice as long) while a copy is Unsettled: {copy.key: result}."""
    out = {}
    for n, (label, copies) in enumerate(sorted(groups.items())):
        scale = 1.0
        for attempt in range(comb.RETRIES + 1):
            deck = spice.Deck(f"{c.cell}.{name}_{n}" + (f".x{2 ** attempt}" if attempt else ""))
            tags = []
            for k, cp in enumerate(copies):
                tag = f"a{k}"
                cp.add(deck, net, tag, scale)
                tags.append(tag)
            tstop = max(cp.end(scale) for cp in copies)
            w = spice.run(c.ctx, deck, {"tran": f"tran {step_of(label):g} {tstop:g}"})
            try:
                got = {cp.key: cp.measure(w["tran"], tag, scale) for cp, tag in zip(copies, tags)}
                out.update(got)
                break
            except comb.Unsettled:
                if attempt == comb.RETRIES:
                    raise
                scale *= 2
    return out


# ---- searches: one table entry's every data pattern side by side in one ngspice process ----
class Search:
    """One constraint entry (or pulse width) searched on one parameter (s) shared by a copy per
    data pattern: the entry passes at a parameter when every copy passes there (each by its
    kind: 'capture': Q ends at its expected level and its delay from the edge under test stays
    within PUSH_OUT of its own delay at the safe end; 'end': Q ends at its expected level;
    'stay': Q never leaves its level by 10 % of the supply). The smallest passing parameter,
    for checks each monotonic in it, is the greatest of the patterns' own: the worst pattern's.
    `builds` [T -> (Stim, kind, expected IQ)], the edge under test at T: the earliest T that
    leaves every stimulus in order over the whole range is taken (a short run: its quiet
    stretches cost as much as its edges)."""

    def __init__(self, key, label, builds, edge, rng, guess, patterns=None):
        self.key, self.label, self.edge, self.rng, self.guess = key, label, edge, rng, guess
        self.patterns = patterns or [{}] * len(builds)
        T = SEARCH_T0
        while True:
            got = [b(T) for b in builds]
            if all(ordered(ev, rng) for stim, _, _ in got for _, ev in stim.w.values()):
                break
            T += SEARCH_DT
            if T > SEARCH_LAST:
                raise Fail(f"{label}: no room for the stimulus")
        self.T, self.copies = T, got
        kinds = {k for _, k, _ in got}
        if len(kinds) != 1:
            raise Fail(f"{label}: patterns of different kinds")
        self.kind = kinds.pop()
        if self.kind == "capture":     # Q settles after the edge under test: later data edges do not move it
            self.tstop = T + CAPTURE_SETTLE
        else:
            self.tstop = max(stim.last(x) for stim, _, _ in got for x in rng) + SEARCH_SETTLE


def flop_check(c, T, check, pin, direction, pat, ck_ramp, d_ramp):
    """The stimulus of one flop check (setup / hold of a data pin, recovery / removal of an
    asynchronous pin) in data pattern `pat`, the clock's edge at T: (Stim, kind, expected IQ)."""
    if check in ("setup", "hold"):
        new = 1 if direction == "rise" else 0
        old = 1 - new
        if check == "setup":            # Q holds next(old); pin moves at T - x; the edge captures next(new)
            s = prologue(c, c.nxt({**pat, pin: old}), pat={**pat, pin: old})
            s.set(T, {pin: new}, d_ramp, sign=-1)
            want = c.nxt({**pat, pin: new})
        else:                           # Q holds next(new); pin at old before the edge, new at T + x
            s = prologue(c, c.nxt({**pat, pin: new}), pat={**pat, pin: new})
            s.set(T_DATA, {pin: old})
            s.set(T, {pin: new}, d_ramp, sign=+1)
            want = c.nxt({**pat, pin: old})
        s.set(T, {c.clock: c.on}, ck_ramp)
        return s, "capture", want
    _, a, forced = c.asyncs[pin]
    s = Stim({**pat, **c.idle(), pin: a, c.clock: c.off})
    s.set(T, {pin: 1 - a}, d_ramp, sign=-1 if check == "recovery" else +1)
    s.set(T, {c.clock: c.on}, ck_ramp)
    if check == "recovery":
        return s, "capture", c.nxt(pat)
    return s, "stay", forced


def latch_check(c, T, check, pin, direction, pat, ck_ramp, d_ramp):
    """A latch's setup (Q must end at the new level) or hold (Q must never move) at its closing
    edge at T."""
    new = 1 if direction == "rise" else 0
    old = 1 - new
    s = Stim({**pat, pin: old, **c.idle(), c.clock: c.on})
    s.set(T, {pin: new}, d_ramp, sign=-1 if check == "setup" else +1)
    s.set(T, {c.clock: c.off}, ck_ramp)
    if check == "setup":
        return s, "end", c.nxt({**pat, pin: new})
    return s, "stay", c.nxt({**pat, pin: old})


def pulse_check(c, T, pin, level):
    """The shortest pulse of `pin` at `level` (FAST edges, 50 % to 50 %) starting at T: (Stim,
    expected IQ)."""
    if pin in c.asyncs:
        _, a, forced = c.asyncs[pin]
        if level != a:
            raise Fail(f"{c.cell} {pin}: a pulse width at its inactive level")
        s = prologue(c, 1 - forced, clock_after=c.on) if c.kind == "ff" else prologue(c, 1 - forced)
        s.set(T, {pin: a})
        s.set(T, {pin: 1 - a}, FAST, sign=+1)
        return s, "end", forced
    if c.kind == "latch":
        if level != c.on:
            raise Fail(f"{c.cell} {pin}: a pulse width at the closed level of a latch's enable")
        s = prologue(c, 0)
    else:       # the pulse's first edge is the active one (level on), or the pulse ends with it
        s = prologue(c, 0, clock_after=c.off if level == c.on else c.on)
    s.set(T_DATA, c.pair()[1])
    s.set(T, {pin: level})
    s.set(T, {pin: 1 - level}, FAST, sign=+1)
    return s, "end", 1


def run_searches(c, net, s, name):
    """run_search, again with smaller steps where ngspice stops on a timestep too small."""
    for n, tmax in enumerate((SEARCH_TMAX, SEARCH_TMAX * 0.7, SEARCH_TMAX * 0.45)):
        try:
            return run_search(c, net, s, name + (f".t{n}" if n else ""), tmax)
        except Fail as e:
            if "timestep too small" not in str(e).lower() or n == 2:
                raise


def run_search(c, net, s, name, tmax):
    """The search of one entry in one process, rounds of alterparam, reset and transient: the
    safe end (the range's top, which must pass: each capture copy's reference delay), then the
    file's value + and - HINT (only where to look first: every bound is a verdict of the
    audit's own), then halving until the bracket is at most RES wide, the hint's side or the
    rest of the range; every point on one grid of RES, so the result does not depend on the hint. Returns the smallest passing parameter (ns); a search that fails at its
    safe end, or whose failing bound is still the range's bottom, is a Fail."""
    deck = spice.Deck(f"{c.cell}.{name}")
    vdd = c.vs[dict((a, sup) for a, _, sup in c.q)[c.main]]
    th_in, th_out = c.ctx.th["in"], c.ctx.th["out"]
    lo_r, hi_r = s.rng
    # every point tried lies on one grid of RES from the range's bottom, so the result (the
    # smallest passing grid point) does not depend on the hint
    grid = lambda x: lo_r + round((x - lo_r) / RES) * RES   # noqa: E731
    x1 = grid(min(max(s.guess + HINT, lo_r + RES), hi_r - RES))
    x2 = grid(min(max(s.guess - HINT, lo_r + RES), x1 - RES))
    td, tstop = s.T - 0.5e-9, s.tstop
    deck.add(f".param px={hi_r:.9e}")
    n = len(s.copies)
    for k, (stim, kind, want) in enumerate(s.copies):
        tag = f"s{k}"
        add_copy(c, deck, net, tag, stim, {c.main: SEARCH_LOAD}, "px", s.rng)
        deck.save(f"v({c.main.lower()}_{tag})", f"v({s.edge[0].lower()}_{tag})")
    ctl = [f"let lo = {lo_r:.9e}", f"let hi = {hi_r:.9e}", f"let x = {hi_r:.9e}", "let sr = 0", "let go = 1"]
    ctl += [f"let rf{k} = 1" for k in range(n)]
    ctl += ["while go gt 0", "alterparam px=$&x", "reset", f"tran {SEARCH_TSTEP:g} {tstop:.9e} 0 {tmax:g}"]
    oks = []
    for k, (stim, kind, want) in enumerate(s.copies):
        q, e_pin = f"v({c.main.lower()}_s{k})", f"v({s.edge[0].lower()}_s{k})"
        lvl = c.out_level(c.main, want)
        ctl += search_unset(k, vdd) + [
                f"meas tran qe{k} find {q} at={tstop - 0.05e-9:.9e}",
                f"meas tran qx{k} max {q} from={td:.9e} to={tstop:.9e}",
                f"meas tran qn{k} min {q} from={td:.9e} to={tstop:.9e}"]
        if kind == "capture":
            v_in = c.vs[c.supply[s.edge[0]]]
            ctl += [f"meas tran dq{k} trig {e_pin} val={th_in * v_in!r} td={td:.9e} {s.edge[1]}=1 "
                    f"targ {q} val={th_out * vdd!r} td={td:.9e} {'rise' if lvl else 'fall'}=1",
                    "if sr eq 0", f"let rf{k} = dq{k}", "end"]
        ctl += [f"let ok{k} = {search_ok(k, kind, lvl, vdd)}",
                f"echo SC {k} $&sr $&x $&ok{k} $&qe{k} $&qx{k} $&qn{k} $&dq{k}"]
        oks.append(f"ok{k}")
    ctl += [f"let okall = {search_all(oks)}", "echo SR $&sr $&x $&okall", "setplot const"]
    ctl += ["if sr eq 0"] + [f"let rf{k} = tran1.rf{k}" for k, (_, kind, _) in enumerate(s.copies)
                             if kind == "capture"] + ["end"]
    ctl += ["if tran1.okall gt 0", "let hi = x", "else", "let lo = x", "end",
            "if sr eq 0", "if tran1.okall eq 0", "let go = 0", "end", "end",
            "let sr = sr + 1",
            # the next point: the hint's upper side, then its lower side while the upper passed
            f"let x = lo + floor((hi - lo) / {2 * RES:.9e} + 1e-6) * {RES:.9e}", "if sr eq 1", f"let x = {x1:.9e}", "end",
            f"if (sr eq 2) and (hi eq {x1:.9e})", f"let x = {x2:.9e}", "end",
            f"if ((hi - lo) le {RES * 1.001:.9e}) or (sr ge {MAX_ROUNDS})", "let go = 0", "end",
            "destroy all", "end", "echo SEARCH END"]
    log = spice.run(c.ctx, deck, {}, control=ctl)["log"]
    what = f"{s.label} (see {c.ctx.workdir / 'sim' / deck.name})"
    if "SEARCH END" not in log:
        raise Fail(f"{what}: the search did not finish")
    rounds, safe = [], []
    for line in log.splitlines():
        tok = line.split()
        if tok[:1] == ["SR"] and len(tok) == 4:
            rounds.append((int(float(tok[1])), float(tok[2]), float(tok[3])))
        elif tok[:1] == ["SC"] and len(tok) == 9 and float(tok[2]) == 0:
            safe.append([float(x) for x in tok[1:]])     # copy, round, point, ok, q_end, max, min, delay
    bad = [f"{comb.state_text(s.patterns[int(r[0])])}: q_end {r[4]:.3g} V, max {r[5]:.3g} V, min {r[6]:.3g} V, "
           f"delay {r[7]:.3g} s" for r in safe if r[3] != 1]
    return search_result(rounds, lo_r, what, hi_r, "; ".join(bad))


def search_unset(k, vdd):
    """ngspice lines giving copy k's measures the values they keep where a measure finds nothing:
    Q's end at half the supply (neither level), its max at the supply and min at 0 (it moved),
    the delay 1 s (no delay): each fails its verdict."""
    return [f"let qe{k} = {vdd / 2!r}", f"let qx{k} = {vdd!r}", f"let qn{k} = 0", f"let dq{k} = 1"]


def search_ok(k, kind, lvl, vdd):
    """ngspice's expression of copy k's verdict at one point of a search (1 passes), Q expected
    at level `lvl`: 'end' Q's end (qe) within KEEP of the supply of that rail; 'capture' that, a
    delay measured (dq < 0.5 s) and at most PUSH_OUT times the safe end's (rf); 'stay' Q never
    further than KEEP of the supply from its rail (its max qx, or min qn)."""
    lo, hi = KEEP * vdd, (1 - KEEP) * vdd
    end_ok = f"(qe{k} ge {hi!r})" if lvl else f"(qe{k} le {lo!r})"
    if kind == "capture":
        return f"{end_ok} and (dq{k} lt 0.5) and (dq{k} le {PUSH_OUT!r} * rf{k})"
    if kind == "end":
        return end_ok
    if kind == "stay":
        return f"(qx{k} lt {lo!r})" if lvl == 0 else f"(qn{k} gt {hi!r})"
    raise Fail(f"search verdict of an unknown kind {kind!r}")


def search_all(oks):
    """ngspice's expression of a search point's verdict: every copy's (the names `oks`) passes."""
    return " and ".join(f"({o} gt 0)" for o in oks)


def search_result(rounds, lo_r, what, hi_r=None, safe_text=""):
    """A search's result from its rounds [(round, point (s), 1 where every copy passed)], the
    first at the safe end (the range's top `hi_r`): the smallest passing point (ns). A Fail when
    the rounds are out of order, the safe end fails (`safe_text` says how), a failing point lies
    at or above the smallest passing one (not monotonic), no point fails (it passes down to the
    bottom of its range `lo_r`: it cannot decide), or the last bracket is wider than RES (its
    0.1 % slack is the grid's arithmetic)."""
    if not rounds or [r for r, _, _ in rounds] != list(range(len(rounds))):
        raise Fail(f"{what}: rounds printed out of order")
    if rounds[0][2] != 1:
        top = rounds[0][1] if hi_r is None else hi_r
        raise Fail(f"{what}: fails at the safe end {top * 1e9:g} ns ({safe_text})")
    passing = [x for _, x, ok in rounds if ok == 1]
    failing = [x for _, x, ok in rounds if ok != 1]
    hi_x, lo_x = min(passing), max(failing, default=lo_r)
    if failing and max(failing) >= hi_x:
        raise Fail(f"{what}: not monotonic (fails at {max(failing) * 1e9:.4g} ns, passes at {hi_x * 1e9:.4g} ns)")
    if not failing:
        raise Fail(f"{what}: passes down to {hi_x * 1e9:.4g} ns, the bottom of its range: it cannot decide")
    if hi_x - lo_x > RES * 1.001:
        raise Fail(f"{what}: stopped with the bracket [{lo_x * 1e9:.4g}, {hi_x * 1e9:.4g}] ns")
    return hi_x * 1e9


def edge_word(level_after):
    return "rising" if level_after else "falling"


def arc_groups(c):
    """[(output, group, kind, related pin)] of every timing group to an output: 'clock' (an
    edge type related to the clock), 'async' (clear / preset), 'data' (a latch's transparent
    arc); any other is a Fail."""
    got = []
    for o, fn, _ in c.q:
        pg = c.cg.group("pin", o)
        for g in pg.groups("timing"):
            tt, pin = g.attr("timing_type"), g.attr("related_pin")
            if g.attr("when"):
                raise Fail(f"{c.cell} {o}: a timing group with `when`, which the audit does not simulate")
            if pin == c.clock and tt in ("rising_edge", "falling_edge"):
                got.append((o, g, "clock", pin))
            elif tt in ("clear", "preset") and pin in c.asyncs:
                got.append((o, g, "async", pin))
            elif tt in (None, "combinational") and c.kind == "latch" and pin in c.data:
                got.append((o, g, "data", pin))
            else:
                raise Fail(f"{c.cell} {o}: timing group {tt} related to {pin!r} not understood")
    return got


ARC_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def arc_plan(c, points):
    """Arc copies of every timing and internal_power group to an output at `points`, the
    max_capacitance copies, and the clock's own energy copies: ({(slew, load, energy copies):
    [copy]}, plan, the decks compared at a table point)."""
    copies, plan = {}, {"arcs": [], "limits": [], "clock": []}
    fine = set()        # decks holding a copy compared at a table point: comb's step for their ramp

    def want(cp, limit=False):
        key = (cp.slew, cp.load, cp.kind == "energy")
        lst = copies.setdefault(key, [])
        if not limit and cp.kind != "energy":
            fine.add(key)
        for x in lst:
            if x.key == cp.key:
                return x
        lst.append(cp)
        return cp

    def arc_copy(kind, o, pin, slew, load, load_max, limit=False):
        pat = None
        if kind == "data":
            sens = c.sens(pin)
            if not sens:
                raise Fail(f"{c.cell}: data_in does not follow {pin}")
            pat = sens[0][0]
        return want(ArcCopy(c, kind, o, pin, slew, load, load_max, pat=pat), limit)

    groups = arc_groups(c)
    for o, g, kind, pin in groups:
        tabs = comb.tables(g, ARC_TABLES)
        pows = [pg for pg in c.cg.group("pin", o).groups("internal_power") if pg.attr("related_pin") == pin]
        for pg in pows:
            tabs.update({n: Table(pg.group(n)) for n in comb.POWER if pg.group(n) is not None})
        if not tabs:
            raise Fail(f"{c.cell} {o}: timing group related to {pin} without tables")
        entries = []
        for name, t in tabs.items():
            for i, j in points:
                entries.append((name, t, i, j, arc_copy(kind, o, pin, t.x[i], t.y[j], t.y[-1])))
        plan["arcs"].append((o, g, kind, pin, entries))
    # max_transition at max_capacitance: every arc's smallest and largest input transition
    for o, fn, _ in c.q:
        pg = c.cg.group("pin", o)
        mc, mt = pg.attr("max_capacitance"), pg.attr("max_transition")
        if mc is None or mt is None:
            continue
        cps, x0 = [], None
        for o2, g, kind, pin in groups:
            if o2 != o:
                continue
            t = next(iter(comb.tables(g, ARC_TABLES).values()))
            x0 = t if x0 is None else x0
            cps += [arc_copy(kind, o, pin, x, float(mc), t.y[-1], limit=True) for x in (t.x[0], t.x[-1])]
        if cps:
            plan["limits"].append((o, float(mc), float(mt), x0, cps))
    # the clock pin's own energy, IQ = 0 and 1, the data at the pair's pattern with next state =
    # IQ (the other patterns of a scan flop move it by less than 0.5 %)
    clk = c.cg.group("pin", c.clock)
    loads = [y for _, _, _, _, es in plan["arcs"] for _, t, *_ in es for y in t.y]
    load0, load1 = (min(loads), max(loads)) if loads else (0.002, 0.16)
    for g in clk.groups("internal_power"):
        for name in comb.POWER:
            if g.group(name) is None:
                continue
            t = Table(g.group(name))
            edge = "open" if (name == "rise_power") == (c.on == 1) else "close"
            idx = sorted({0, (len(t.x) - 1) // 2, len(t.x) - 1})
            entries = []
            for i in idx:
                cps = [want(ArcCopy(c, "energy", c.main, c.clock, t.x[i], load0, load1, pat=c.pair()[q], state=q))
                       for q in (0, 1)]
                entries.append((i, cps))
            plan["clock"].append((g, name, t, edge, entries))
    return copies, plan, fine


def arc_items(c, plan, res, points):
    items = []
    for o, g, kind, pin, entries in plan["arcs"]:
        tt = g.attr("timing_type")
        label = f"{pin}->{o}" + (f" {tt}" if tt else "")
        for name, t, i, j, cp in entries:
            r = res[cp.key]
            if name not in r:
                raise Fail(f"{c.cell} {label}: {name} given, but the output never moves that way on this arc")
            kind_ = comb.DELAY.get(name, "energy")
            items.append(Item(c.cell, name, f"{label} [{i}][{j}]", float(t.v[i, j]), r[name], kind_,
                              "pJ" if kind_ == "energy" else "ns"))
        if kind == "clock":
            want = f"{edge_word(c.on)}_edge"
            items.append(Item(c.cell, "timing_type", f"{pin}->{o}", tt, want, "equal"))
        if g.attr("timing_sense") is not None:
            cp = entries[0][4]
            items.append(Item(c.cell, "timing_sense", label, g.attr("timing_sense"), res[cp.key]["sense"], "equal"))
    for o, mc, mt, t, cps in plan["limits"]:
        meas = max(v for cp in cps for k, v in res[cp.key].items() if k.endswith("_transition"))
        arcs = sorted({f"{cp.pin}->{o}" for cp in cps})
        at = (f"{o}: largest output transition at max_capacitance {mc:g} pF ({', '.join(arcs)}; input "
              f"{t.x[0]:g} and {t.x[-1]:g} ns)")
        place = special.beside_load(mc, t.y[-1])
        if place == "below":
            items.append(Item(c.cell, "max_transition", at, mt, meas, "limit", "ns", extra={"measured": meas}))
        else:   # at the table's largest load: the output must stay within the largest input transition
            items.append(Item(c.cell, "max_transition", f"{at} = the table's largest load: at most the largest "
                              f"input transition {t.x[-1]:g} ns", mt, max(meas, t.x[-1]), "limit", "ns",
                              extra={"measured": meas}))
            if place == "past":
                # the library's max_capacitance is never past its tables: an entry that is fails
                items.append(Item(c.cell, "max_capacitance", f"{o}: above its tables' largest load {t.y[-1]:g} pF",
                                  mc, t.y[-1], "equal", "pF"))
    for g, name, t, edge, entries in plan["clock"]:
        for i, cps in entries:
            sim = max(res[cp.key][edge] for cp in cps)
            items.append(Item(c.cell, name, f"{c.clock} {'opening' if edge == 'open' else 'closing'} edge, "
                              f"Q unchanged (the larger of IQ = 0 and 1) [{i}]",
                              float(t.v[i]), sim, "energy", "pJ"))
        if g.attr("when"):
            items.append(when_item(c, g.attr("when")))
    return items


def when_item(c, when):
    """The clock energy's `when`: true exactly where the next state equals Q (its truth table
    over the data pins and Q)."""
    names = c.data + [c.main]
    lib, sim = [], []
    for st in comb.states_of(names):
        v = when_eval(when, st)
        if v is None:
            raise Fail(f"{c.cell} {c.clock}: internal_power `when` {when!r} names a pin outside {names}")
        lib.append(str(int(v)))
        q = st[c.main]
        sim.append(str(int(c.out_level(c.main, c.nxt(st)) == q)))
    return Item(c.cell, "when", f"{c.clock} internal_power over {'/'.join(names)}", f'"{when}": {"".join(lib)}',
                f'"{when}": {"".join(sim)}', "equal")


# ---- constraint and pulse plans ----
CHECKS = ("setup", "hold", "recovery", "removal")


def check_plan(c, cpoints):
    """[(pin, group, check, table name, [(i, j, [Search])])] for every constraint table, and the
    pulse widths [(pin, attr, value, Search)]."""
    groups, pulses, searches = [], [], []
    close = c.off if c.kind == "latch" else c.on      # the edge a check is against
    for p in c.inputs:
        pg = c.cg.group("pin", p)
        for g in pg.groups("timing"):
            tt = g.attr("timing_type") or ""
            check = tt.split("_")[0]
            if check not in CHECKS:
                continue
            if g.attr("related_pin") != c.clock:
                raise Fail(f"{c.cell} {p}: {tt} related to {g.attr('related_pin')!r}, not the clock {c.clock}")
            if check in ("recovery", "removal") and p not in c.asyncs or check in ("setup", "hold") and p not in c.data:
                raise Fail(f"{c.cell} {p}: {tt} on a pin the {c.kind} group does not make {check}-checked")
            for name in ("rise_constraint", "fall_constraint"):
                if g.group(name) is None:
                    continue
                t = Table(g.group(name))
                direction = name.split("_")[0]
                if check in ("setup", "hold"):
                    pats = [st for st, _ in c.sens(p)]
                else:
                    _, a, forced = c.asyncs[p]
                    if direction != ("rise" if a == 0 else "fall"):
                        raise Fail(f"{c.cell} {p}: {tt} {name} is not the release of the asynchronous pin")
                    pats = c.patterns(1 - forced)
                if not pats:
                    raise Fail(f"{c.cell} {p}: no data pattern reaches its {check} check")
                entries = []
                for i, j in cpoints:
                    ck, dr = ramp_of(t.x[i], c.ctx.th) * 1e-9, ramp_of(t.y[j], c.ctx.th) * 1e-9
                    fn = latch_check if c.kind == "latch" else flop_check
                    builds = [lambda T, fn=fn, check=check, p=p, d=direction, pat=pat, ck=ck, dr=dr:
                              fn(c, T, check, p, d, pat, ck, dr) for pat in pats]
                    label = f"{c.cell} {p} {tt} {name} [{i}][{j}]"
                    srch = Search((p, tt, name, i, j), label, builds, (c.clock, "rise" if close else "fall"),
                                  RANGES[check], float(t.v[i, j]) * 1e-9, pats)
                    searches.append(srch)
                    entries.append((i, j, pats, srch))
                groups.append((p, g, check, name, t, edge_word(close), entries))
        for level, attr in ((1, "min_pulse_width_high"), (0, "min_pulse_width_low")):
            v = pg.attr(attr)
            if v is None:
                continue
            if p != c.clock and p not in c.asyncs:
                raise Fail(f"{c.cell} {p}: {attr} on a pin that is neither the clock nor asynchronous")
            s = Search((p, attr), f"{c.cell} {p} {attr}", [lambda T, p=p, level=level: pulse_check(c, T, p, level)],
                       (p, "rise" if level else "fall"), RANGES["pulse"], float(v) * 1e-9)
            searches.append(s)
            pulses.append((p, attr, float(v), s))
    return groups, pulses, searches


def check_items(c, groups, pulses, res):
    items = []
    for p, g, check, name, t, word, entries in groups:
        tt = g.attr("timing_type")
        want = f"{check}_{word}"
        items.append(Item(c.cell, "timing_type", f"{p} {check} vs {c.clock}", tt, want, "equal"))
        for i, j, pats, srch in entries:
            text = f" (worst of {', '.join(comb.state_text(pat) for pat in pats)})" if any(pats) else ""
            items.append(Item(c.cell, name, f"{p} {tt} [{i}][{j}]{text}", float(t.v[i, j]),
                              res[srch.key], "constraint", "ns"))
    for p, attr, v, s in pulses:
        items.append(Item(c.cell, attr, p, v, res[s.key], "constraint", "ns"))
    return items


# ---- static deck: truth table and capacitance; leakage deck ----
def func_copies(c):
    """[(label, Stim, expected IQ, row)]: a flop's next state for every data pattern (IQ first
    written the other way, then one active edge), each asynchronous pin at both levels (IQ
    first written to the level it forces' opposite), a latch's every enable level and data
    pattern (IQ first written the other way)."""
    out = []
    if c.kind == "ff":
        for pat in c.patterns():
            want = c.nxt(pat)
            s = prologue(c, 1 - want)
            s.set(T_DATA, pat)
            s.set(FUNC_EDGE, {c.clock: c.on})
            s.set(FUNC_EDGE + 0.8e-9, {c.clock: c.off})
            out.append(("next_state", s, want, pat))
    else:
        for en in (c.off, c.on):
            for pat in c.patterns():
                want = c.nxt(pat) if en == c.on else 1 - c.nxt(pat)
                s = prologue(c, 1 - c.nxt(pat))
                s.set(T_DATA, pat)
                s.set(FUNC_EDGE, {c.clock: en})
                out.append(("data_in", s, want, {c.clock: en, **pat}))
    for a, (k, act, forced) in c.asyncs.items():
        for lv in (0, 1):
            s = prologue(c, 1 - forced)
            s.set(FUNC_EDGE, {a: lv})
            out.append((k, s, forced if lv == act else 1 - forced, {a: lv}))
    return out


def func_items(c, waves, rows):
    items = []
    for o, fn, sup in c.q:
        v_out = c.vs[sup]
        for entry in sorted({r[0] for r in rows}):
            mine = [(k, r) for k, r in enumerate(rows) if r[0] == entry]
            lib = "".join(str(c.out_level(o, r[2])) for _, r in mine)
            sim = ""
            for k, _ in mine:
                w = waves[("f", k)]
                v = spice.at(w["time"], w[f"v({o.lower()}_f{k})"], FUNC_READ) / v_out
                sim += comb.level(v)
            if entry == "next_state":
                expr, over = c.next, "/".join(c.data)
                how = f"one {edge_word(c.on)} edge of {c.clock}, IQ written the other way first"
            elif entry == "data_in":
                expr, over = f"{c.cg.group('latch').attr('enable')} ? {c.next}", "/".join([c.clock] + c.data)
                how = "the enable at each level, IQ written the other way first (a closed latch holds it)"
            else:
                a = list(mine[0][1][3])[0]
                expr, over = c.cg.group(c.kind).attr(entry), a
                how = f"IQ written to the opposite of what it forces first, {c.clock} idle"
            items.append(Item(c.cell, entry, f"{o} (\"{fn}\") over {over}: {how}", f'"{expr}": {lib}',
                              f'"{expr}": {sim}', "equal"))
    return items


def cap_levels(c, pin):
    """The other inputs' levels while `pin`'s capacitance is measured (the library's states):
    the clock at its level before the active edge (a flop's master open, a latch closed),
    asynchronous pins inactive, the data pins low, except the selects (data pins next_state is
    non-unate in: a scan flop's enable) where a data pin is measured: they route that pin to the
    next state (the scan input with its enable high). A select's own measure keeps the others
    low, so the mux output stays still (with it switching, a scan enable draws 20 % more).
    The clock's: data low, so the stored 0 and D agree and Q never moves."""
    st = {p: 0 for p in c.data}
    st.update(c.idle())
    st[c.clock] = c.off
    selects = [p for p in c.data if len({d for _, d in c.sens(p)}) == 2]
    if pin in c.data and pin not in selects:
        for sel in comb.states_of(selects):
            if c.nxt({**st, **sel, pin: 0}) != c.nxt({**st, **sel, pin: 1}):
                st.update(sel)
                break
    return {p: v for p, v in st.items() if p != pin}


def leak_states(c):
    """[(input state, Stim, IQ it leaves)] for every input state: the flop captures the final
    data, then the clock and the asynchronous pins go to their final levels; a latch is open
    with the final data, then its enable goes to its final level."""
    out = []
    for st in comb.states_of(c.inputs):
        pat = {p: st[p] for p in c.data}
        if c.kind == "ff":
            s = Stim({**pat, **c.idle(), c.clock: c.off})
            s.set(CAP1_AT, {c.clock: c.on}).set(CAP1_END, {c.clock: c.off})
            s.set(1.5e-9, {c.clock: st[c.clock]})
        else:
            s = Stim({**pat, **c.idle(), c.clock: c.on})
            s.set(1.5e-9, {c.clock: st[c.clock]})
        s.set(2.0e-9, {p: st[p] for p in c.asyncs})
        q = c.nxt(pat)
        for p, (_, a, forced) in c.asyncs.items():
            if st[p] == a:
                q = forced
        out.append((st, s, q))
    return out


def leak_items(c, waves, states, srcs):
    leak = []
    for k, (st, _, q) in enumerate(states):
        w = waves[("l", k)]
        t = w["time"]
        o = c.main
        v = spice.at(t, w[f"v({o.lower()}_l{k})"], LEAK_T) / c.vs[dict((a, s) for a, _, s in c.q)[o]]
        want = c.out_level(o, q)
        if comb.level(v) != str(int(want)):
            raise Fail(f"{c.cell} leakage {comb.state_text(st)}: {o} at {v:.2f} of its supply, the state written "
                       f"was IQ = {q}")
        per = {}
        for x in srcs[("l", k)]:
            sup = x[1:].rsplit("_", 1)[0].upper()
            i = spice.integral(t, w[f"i({x})"], 0.9 * LEAK_T, LEAK_T) / (0.1 * LEAK_T)
            per[sup] = -i * c.vs[sup] * 1e9
        leak.append(per)
    items = []
    for g in c.cg.groups("leakage_power"):
        when, pg = g.attr("when"), g.attr("related_pg_pin")
        match = [k for k, (st, _, _) in enumerate(states) if not when or comb.logic(when, st)]
        if not match:
            raise Fail(f"{c.cell}: leakage_power `when` {when!r} matches no input state")
        if pg and pg not in leak[0]:
            raise Fail(f"{c.cell}: leakage_power related_pg_pin {pg} is not a primary_power pin of the cell")
        sim = sum(sum(leak[k].values()) if not pg else leak[k][pg] for k in match) / len(match)
        items.append(Item(c.cell, "leakage_power", f'when "{when}"' + (f" {pg}" if pg else ""), float(g.attr("value")),
                          sim, "leakage", "nW"))
    if c.cg.attr("cell_leakage_power") is not None:
        mean = sum(sum(x.values()) for x in leak) / len(leak)
        items.append(Item(c.cell, "cell_leakage_power", "mean over input states (state written by a transient)",
                          float(c.cg.attr("cell_leakage_power")), mean, "leakage", "nW"))
    return items


def static_items(c, net):
    """Input capacitance (comb's copies and transient); leakage and the truth table in one long
    transient (its steps are short only where something moves)."""
    deck = spice.Deck(f"{c.cell}.static")
    caps = comb.add_caps(c.ctx, deck, net, c.cg, state_of=lambda p: cap_levels(c, p))
    w = spice.run(c.ctx, deck, {"tran": f"tran {comb.CAP_STEP:g} {comb.CAP_T[2]:g}"})["tran"]
    items = comb.cap_items(c.cell, c.cg, w, *caps)
    states, rows = leak_states(c), func_copies(c)
    jobs = [("l", k, x) for k, x in enumerate(states)] + [("f", k, x) for k, x in enumerate(rows)]
    waves, srcs = {}, {}
    for n in range(0, len(jobs), LEAK_GROUP):
        deck = spice.Deck(f"{c.cell}.leak_{n // LEAK_GROUP}")
        # trapezoidal integration rings (the supply current alternating in sign, microamps) once
        # the steps grow to milliseconds; Gear's damps it
        deck.add(".options method=gear")
        for kind, k, x in jobs[n:n + LEAK_GROUP]:
            srcs[(kind, k)] = add_copy(c, deck, net, f"{kind}{k}", x[1])
            deck.save(*(f"v({o.lower()}_{kind}{k})" for o, *_ in c.q), *(f"i({v})" for v in srcs[(kind, k)]))
        w = spice.run(c.ctx, deck, {"tran": f"tran 1e-10 {LEAK_T:g} 0 {LEAK_T / 10:g}"})["tran"]
        waves.update({(kind, k): w for kind, k, _ in jobs[n:n + LEAK_GROUP]})
    return func_items(c, waves, rows) + items + leak_items(c, waves, states, srcs)


def items(ctx, cell, cg, points, cpoints):
    """Every sequential entry of one cell (see the module's text)."""
    c = Cell(ctx, cell, cg)
    net = ctx.netlist(cell)
    copies, plan, fine = arc_plan(c, points)
    res = run_copies(c, net, "arcs", copies,
                     lambda key: comb.step(ramp_of(key[0], ctx.th) * 1e-9) if key in fine else LIMIT_STEP)
    groups, pulses, searches = check_plan(c, cpoints)
    found = {s.key: run_searches(c, net, s, f"search_{k}") for k, s in enumerate(searches)}
    return arc_items(c, plan, res, points) + check_items(c, groups, pulses, found) + static_items(c, net)
