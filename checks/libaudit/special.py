"""Special entries re-simulated, by the library's own definitions:

  - a three-state output: its `three_state` string (each input state at an operating point, the
    output through 1 MOhm to half its supply: Z where it stays there, driven where it sits at a
    rail), and the enable's three_state_enable / three_state_disable groups at the audit's
    points (a 100 kOhm pull to the opposite rail sets the released output; enable delay: the
    enable's 50 % to the output's 50 %, with the output's transition; disable delay: the
    enable's 50 % to the output having left the level it held just before that edge by 10 % of
    its supply; the disable group's scalar transitions are not simulated) and their timing_sense;
  - every output's max_capacitance / max_transition (the library's rule: max_transition is the
    table's largest input transition, max_capacitance the load at which the first transition row
    reaches it, or the table's largest load where none does): the output's largest transition at
    max_capacitance (the first timing group and the group the file's own tables say is slowest
    there, each at the table's smallest and largest input transition) equals max_transition; at
    the table's largest load it is at most that; a max_capacitance past that load is wrong;
  - a Schmitt input's vil / vih (the header's input_voltage group): the input level at which the
    output crosses half its supply on a slow ramp up and back down;
  - a tie cell (no inputs): its level and leakage at the operating point, and its
    max_capacitance (the load its output charges from the opposite rail with a transition of
    max_transition).

Each bench is the audit's own: copies of the cell, each with its own sources and supply source,
one deck per time step they need; a tri-state cell's enable polarity and data states come from
its own operating points (one more deck), so a deck depends on the file only through its table
indices and max_capacitance, never on the strings it checks."""
from __future__ import annotations

from . import comb, spice
from .judge import Item
from .libread import Fail, Table, ramp_of

R_PULL = 100e3          # ohm: the pull that sets a released output (the library's)
DISABLE_FRACTION = 0.1  # the disable delay ends when the output has left its level by this share of its supply
R_MID = 1e6             # ohm: the Z check's load to half the supply (far above a driver's, far below an off one's)
Z_BAND = 0.1            # a released output within this share of its supply of the midpoint reads Z
TAIL = 1.0e-9           # s: an enabled output moves at most SETTLE_SLOPE of its supply over its window's last ns
SETTLE_SLOPE = 0.0025
SWEEP_T0, SWEEP_RAMP = 10e-9, 1.0e-6    # s: the Schmitt ramp's start and each way's length (a DC-like sweep)
SWEEP_STEP = 1.0e-9
TIE_T = 100e-9          # s: a tie's transient, first try (twice as long on each retry)
MOVED = 0.5             # a tie copy whose output moves by this share of its supply was let go from the
#                         rail opposite its level


def _released(ts):
    """A `three_state` string as comb.sensitising's released(state) (None without one)."""
    return (lambda st: bool(comb.logic(ts, st))) if ts else None


def _tri_groups(pg):
    return [g for g in pg.groups("timing") if (g.attr("timing_type") or "").startswith("three_state")]


def _levels(v, v_out):
    """An operating point's output level (V) through R_MID to half its supply `v_out`: comb's
    logic levels, "Z" within Z_BAND of the midpoint, "X" elsewhere (and for a level that is not
    a number)."""
    x = v / v_out
    lv = comb.level(x)
    return lv if lv != "X" else "Z" if abs(x - 0.5) <= Z_BAND else "X"


def pulled(v0, v_pull, v_out):
    """True when a released output (V) sits within Z_BAND of its supply of its pull's rail."""
    return abs(v0 - v_pull) <= Z_BAND * v_out


def still(v_end, v_before, v_out):
    """True when an enabled output (V) moved at most SETTLE_SLOPE of its supply over its window's
    last TAIL."""
    return abs(v_end - v_before) <= SETTLE_SLOPE * v_out


def stayed(v_end, v0, v_out):
    """True when a tie copy's output (V) ended less than MOVED of its supply from where it started
    (a level that is not a number has moved: the copy is then measured, and fails there)."""
    return abs(v_end - v0) < MOVED * v_out


def one_moved(cell, o, copies, res):
    """The one of a tie output's copies (one started at each rail) that left its rail; none or
    both is a Fail."""
    moved = [c for c in copies if res[c.key]["moved"]]
    if len(moved) != 1:
        raise Fail(f"{cell} {o}: {len(moved)} of its copies started at a rail left it (one must)")
    return moved[0]


def beside_load(mc, y1):
    """Where a max_capacitance lies against its tables' largest load `y1` (pF): "below",
    "at" (within a relative 1e-9: the same figure written twice) or "past"."""
    if mc < y1 * (1 - 1e-9):
        return "below"
    return "at" if mc <= y1 * (1 + 1e-9) else "past"


# ---- transient copies ----
class Copy:
    """One copy of the cell in a bench deck: .key (its identity), .step (the time step it needs),
    .end(scale) (its last instant), .add(deck, tag, scale), .measure(waves, tag, scale) -> dict.
    `scale` stretches its windows (2 ** retry)."""
    analysis = "tran"

    def __init__(self, b):
        self.b = b


class Arc(Copy):
    """A combinational arc as comb.py times it: the related input up at T1, down half a window
    later, the other inputs held, the output loaded."""

    def __init__(self, b, out, pin, st, slew, load, load_max):
        super().__init__(b)
        self.out, self.pin, self.st, self.load, self.load_max = out, pin, st, float(load), float(load_max)
        self.slew = float(slew)
        self.key = ("arc", out, pin, tuple(sorted(st.items())), self.slew, self.load)
        self.ramp = ramp_of(slew, b.ctx.th) * 1e-9
        # it measures an output transition near max_transition (ns): the coarse step resolves it
        self.step = comb.ENERGY_STEP

    def half(self, scale):
        return comb.window(self.ramp, self.load, self.load_max) * scale

    def end(self, scale):
        return comb.T1 + self.ramp / 2 + 2 * self.half(scale)

    def add(self, deck, tag, scale):
        b, vs = self.b, self.b.vs
        t_r = comb.T1 + self.ramp / 2
        deck.add(f"VIN_{tag} a_{tag} 0 " + spice.pwl(0.0, [(t_r, vs[b.supply[self.pin]], self.ramp),
                                                        (t_r + self.half(scale), 0.0, self.ramp)]))
        b.place(deck, tag, self.st, {self.pin: f"a_{tag}"}, self.out)
        deck.add(f"CL_{tag} y_{tag} 0 {self.load * 1e-12:.6g}")
        deck.save(f"v(a_{tag})", f"v(y_{tag})")

    def measure(self, w, tag, scale):
        b, th = self.b, self.b.ctx.th
        t, a, y = w["time"], w[f"v(a_{tag})"], w[f"v(y_{tag})"]
        v_in, v_out = b.vs[b.supply[self.pin]], b.vs[b.out_sup[self.out]]
        half, t_r, lead = self.half(scale), comb.T1 + self.ramp / 2, self.ramp / 2 + 0.1e-9
        what = f"{b.cell} {self.pin}->{self.out} {comb.state_text(self.st)} @{self.slew:g} ns/{self.load:g} pF"
        got = {}
        for w0, w1 in ((t_r - lead, t_r + half - lead), (t_r + half - lead, t_r + 2 * half - lead)):
            e = spice.edge(t, a, y, v_in, v_out, w0, w1, th)
            if e is None:
                raise comb.Unsettled(f"{what}: the output did not switch in its window")
            if not comb.settled(spice.at(t, y, w1), v_out if e["dir"] > 0 else 0.0, v_out):
                raise comb.Unsettled(f"{what}: the output has not settled by {w1 * 1e9:.1f} ns")
            got["rise" if e["dir"] > 0 else "fall"] = e["trans"] * 1e9
        if len(got) != 2:
            raise Fail(f"{what}: the output moved the same way on both input edges")
        return got


class Tri(Copy):
    """A tri-state copy: the data inputs set so the enabled output drives `level`, the enable at
    its off level `off` (0/1) at the operating point, on at T1, off again half a window later;
    a pull resistor to the opposite rail holds the released output."""

    def __init__(self, b, out, en, st, level, off, slew, load, load_max):
        super().__init__(b)
        self.out, self.en, self.st, self.level, self.off = out, en, st, level, off
        self.slew, self.load, self.load_max = float(slew), float(load), float(load_max)
        self.key = ("tri", out, en, tuple(sorted(st.items())), level, off, self.slew, self.load)
        self.ramp = ramp_of(slew, b.ctx.th) * 1e-9
        self.step = comb.step(self.ramp)

    def half(self, scale):
        # the enabled output settles against the pull; the released one must move 10 % of the
        # supply through R_PULL and the load (a tenth of its RC) after the driver lets go
        return max(comb.window(self.ramp, self.load, self.load_max), 2e-9 + 2 * self.ramp
                   + 0.3 * R_PULL * self.load * 1e-12) * scale

    def end(self, scale):
        return comb.T1 + self.ramp / 2 + 2 * self.half(scale)

    def add(self, deck, tag, scale):
        b, vs = self.b, self.b.vs
        v_en, v_out = vs[b.supply[self.en]], vs[b.out_sup[self.out]]
        v_off, v_on = v_en * self.off, v_en * (1 - self.off)
        t_on = comb.T1 + self.ramp / 2
        deck.add(f"VEN_{tag} e_{tag} 0 " + spice.pwl(v_off, [(t_on, v_on, self.ramp),
                                                           (t_on + self.half(scale), v_off, self.ramp)]))
        b.place(deck, tag, self.st, {self.en: f"e_{tag}"}, self.out)
        deck.add(f"RPULL_{tag} y_{tag} p_{tag} {R_PULL:g}")
        deck.add(f"VPULL_{tag} p_{tag} 0 {v_out * (1 - self.level):g}")
        deck.add(f"CL_{tag} y_{tag} 0 {self.load * 1e-12:.6g}")
        deck.save(f"v(e_{tag})", f"v(y_{tag})")

    def measure(self, w, tag, scale):
        b, th = self.b, self.b.ctx.th
        t, e, y = w["time"], w[f"v(e_{tag})"], w[f"v(y_{tag})"]
        v_en, v_out = b.vs[b.supply[self.en]], b.vs[b.out_sup[self.out]]
        what = (f"{b.cell} {self.en}->{self.out} driving {self.level} ({comb.state_text(self.st)}) "
                f"@{self.slew:g} ns/{self.load:g} pF")
        if not pulled(y[0], v_out * (1 - self.level), v_out):
            raise Fail(f"{what}: the output is not released at the operating point ({y[0]:.3f} V)")
        half, t_on = self.half(scale), comb.T1 + self.ramp / 2
        lead = self.ramp / 2 + 0.1e-9
        w0, w1 = t_on - lead, t_on + half - lead
        ed = spice.edge(t, e, y, v_en, v_out, w0, w1, th)
        if ed is None:
            raise comb.Unsettled(f"{what}: the output was not driven within its window")
        if ed["dir"] != (1 if self.level else -1):
            raise Fail(f"{what}: the enabled output went the wrong way")
        if not still(spice.at(t, y, w1), spice.at(t, y, w1 - TAIL), v_out):
            raise comb.Unsettled(f"{what}: the enabled output still moving at {w1 * 1e9:.1f} ns")
        t_off = t_on + half - self.ramp / 2          # the disable ramp's start
        held = spice.at(t, y, t_off)
        target = held + (-1 if self.level else 1) * DISABLE_FRACTION * v_out
        t_end = t_on + 2 * half
        ti = spice.crossings(t, e, th["in"] * v_en, 1 if self.off else -1, t_off - 0.1e-9, t_end)
        to = spice.crossings(t, y, target, -1 if self.level else 1, t_off - 0.1e-9, t_end)
        if not ti:
            raise Fail(f"{what}: the enable's disable edge not found")
        if not to:
            raise comb.Unsettled(f"{what}: the released output did not leave {held:.3f} V by 10 % of the supply")
        return {"d_en": ed["delay"] * 1e9, "tr_en": ed["trans"] * 1e9, "d_dis": (to[0] - ti[0]) * 1e9}


class Sweep(Copy):
    """A Schmitt input ramped from 0 to its supply and back over SWEEP_RAMP each way (slow enough
    to be a DC sweep that keeps the trigger's branch), the other inputs held, outputs unloaded."""
    analysis = "sweep"

    def __init__(self, b, pin, out, st):
        super().__init__(b)
        self.pin, self.out, self.st = pin, out, st
        self.key = ("sweep", pin, out, tuple(sorted(st.items())))
        self.step = SWEEP_STEP

    def end(self, scale):
        return SWEEP_T0 + 2 * SWEEP_RAMP + 10e-9

    def add(self, deck, tag, scale):
        b, vs = self.b, self.b.vs
        v = vs[b.supply[self.pin]]
        deck.add(f"VSW_{tag} a_{tag} 0 PWL(0 0 {SWEEP_T0:.9g} 0 {SWEEP_T0 + SWEEP_RAMP:.9g} {v:g} "
                 f"{SWEEP_T0 + 2 * SWEEP_RAMP:.9g} 0)")
        conn, _ = comb.power(deck, tag, b.cg, vs)
        for p, lvl in self.st.items():
            deck.add(f"VS_{tag}_{p} s_{tag}_{p} 0 {vs[b.supply[p]] * lvl:g}")
            conn[p] = f"s_{tag}_{p}"
        conn[self.pin] = f"a_{tag}"
        b.outputs(conn, tag, self.out)
        deck.inst(b.net, tag, {p: n for p, n in conn.items() if p in b.net.ports})
        deck.save(f"v(a_{tag})", f"v(y_{tag})")

    def measure(self, w, tag, scale):
        b = self.b
        t, a, y = w["time"], w[f"v(a_{tag})"], w[f"v(y_{tag})"]
        half = b.vs[b.out_sup[self.out]] / 2
        got = {}
        for name, w0, w1 in (("up", SWEEP_T0, SWEEP_T0 + SWEEP_RAMP), ("down", SWEEP_T0 + SWEEP_RAMP,
                                                                         SWEEP_T0 + 2 * SWEEP_RAMP)):
            xs = sorted(spice.crossings(t, y, half, 1, w0, w1) + spice.crossings(t, y, half, -1, w0, w1))
            if not xs:
                raise Fail(f"{b.cell} {self.pin}: {self.out} never crossed half its supply on the ramp {name}")
            if len(xs) > 1:
                raise Fail(f"{b.cell} {self.pin}: {self.out} crossed half its supply {len(xs)} times on the "
                           f"ramp {name} (no clean switch)")
            got[name] = spice.at(t, a, xs[0])
        return got


class TieRelease(Copy):
    """A tie's output held at `start` (0/1 of its supply) by .ic at the operating point, then let
    go with its load: the copy started at the opposite rail charges it."""

    def __init__(self, b, out, start, load):
        super().__init__(b)
        self.out, self.start, self.load = out, start, float(load)
        self.key = ("tie", out, start, self.load)
        self.step = 20e-12

    def end(self, scale):
        return TIE_T * scale

    def add(self, deck, tag, scale):
        b, vs = self.b, self.b.vs
        conn, _ = comb.power(deck, tag, b.cg, vs)
        b.outputs(conn, tag, self.out)
        deck.inst(b.net, tag, {p: n for p, n in conn.items() if p in b.net.ports})
        deck.add(f"CL_{tag} y_{tag} 0 {self.load * 1e-12:.6g}")
        deck.add(f".ic v(y_{tag})={vs[b.out_sup[self.out]] * self.start:g}")
        deck.save(f"v(y_{tag})")

    def measure(self, w, tag, scale):
        b, th = self.b, self.b.ctx.th
        t, y = w["time"], w[f"v(y_{tag})"]
        v_out = b.vs[b.out_sup[self.out]]
        d = 1 if self.start == 0 else -1
        t_end = self.end(scale)
        if stayed(spice.at(t, y, t_end), y[0], v_out):
            return {"moved": False}
        lo = spice.crossings(t, y, th["slew_lo"] * v_out, d, 0.0, t_end)
        hi = spice.crossings(t, y, th["slew_hi"] * v_out, d, 0.0, t_end)
        if not (lo and hi) or not comb.settled(spice.at(t, y, t_end), v_out * (1 - self.start), v_out):
            raise comb.Unsettled(f"{b.cell} {self.out}: not settled from the opposite rail by {t_end * 1e9:.0f} ns")
        return {"moved": True, "trans": (hi[-1] - lo[-1]) * d / th["derate"] * 1e9}


class Bench:
    """The special copies of one cell, one deck (one ngspice process) per time step they need
    (a fast input's copies at a fine step, the rest at a coarse one: ngspice takes the finest
    step of a deck for all of its copies); the operating-point copies and a Schmitt sweep (a
    second, slow transient of the same process) ride in the first. A deck whose copy is still
    moving at the end of its window runs again with every window twice as long (at most
    comb.RETRIES times)."""

    def __init__(self, ctx, cell, cg):
        self.ctx, self.cell, self.cg = ctx, cell, cg
        self.net = ctx.netlist(cell)
        self.ins, self.outs = comb.pins(cg)
        self.supply = dict(self.ins)
        self.out_sup = {o: s for o, _, _, s in self.outs}
        self.vs = ctx.corner["supplies"]
        self.copies = {}

    def place(self, deck, tag, st, driven, out):
        """One copy: its own supply sources, the inputs of `st` held at their levels, the
        `driven` {pin: node} inputs on their sources' nodes, output `out` on y_<tag>."""
        conn, _ = comb.power(deck, tag, self.cg, self.vs)
        for p, lvl in st.items():
            deck.add(f"VS_{tag}_{p} s_{tag}_{p} 0 {self.vs[self.supply[p]] * lvl:g}")
            conn[p] = f"s_{tag}_{p}"
        conn.update(driven)
        self.outputs(conn, tag, out)
        deck.inst(self.net, tag, {p: n for p, n in conn.items() if p in self.net.ports})

    def outputs(self, conn, tag, out):
        for o, *_ in self.outs:         # the copy's output y_<tag>, any other left open
            conn[o] = f"y_{tag}" if o == out else f"n_{tag}_{o}"

    def want(self, copy):
        return self.copies.setdefault(copy.key, copy)

    def run(self, name, statics=None):
        """{key: measures}; `statics(deck)` adds operating-point copies and returns a function
        of the op waves, whose result is returned under the key 'static'."""
        tran = [c for c in self.copies.values() if c.analysis == "tran"]
        steps = sorted({c.step for c in tran})
        groups = [[c for c in tran if c.step == s] for s in steps] or [[]]
        groups[0] += [c for c in self.copies.values() if c.analysis != "tran"]
        out = {}
        for n, copies in enumerate(groups):
            out.update(self._run(f"{name}_{n}", copies, statics if n == 0 else None))
        return out

    def _run(self, name, copies, statics):
        for attempt in range(comb.RETRIES + 1):
            scale = 2 ** attempt
            deck = spice.Deck(f"{self.cell}.{name}" + (f".x{scale}" if attempt else ""))
            tags = {}
            for k, c in enumerate(copies):
                tags[c.key] = f"q{k}"
                c.add(deck, tags[c.key], scale)
            done = statics(deck) if statics else None
            analyses = {"op": "op"} if done else {}
            tran = [c for c in copies if c.analysis == "tran"]
            if tran:
                tstop = max(c.end(scale) for c in tran) + 1e-9
                analyses["tran"] = f"tran {min(c.step for c in tran):g} {tstop:g}"
            sweep = [c for c in copies if c.analysis == "sweep"]
            if sweep:
                analyses["sweep"] = f"tran {SWEEP_STEP:g} {max(c.end(scale) for c in sweep):g}"
            if not analyses:
                return {}
            w = spice.run(self.ctx, deck, analyses)
            try:
                got = {c.key: c.measure(w[c.analysis], tags[c.key], scale) for c in copies}
                break
            except comb.Unsettled:
                if attempt == comb.RETRIES:
                    raise
        if done:
            got["static"] = done(w["op"])
        return got


# ---- three-state: the Z states at an operating point ----
def z_table(ctx, cell, cg, net):
    """{output: [level text per input state (0, 1, Z, X)]} and the states, of every three-state
    output, from one operating point: a copy per input state, the output through R_MID to half
    its supply (a driven output sits at a rail, a released one at the midpoint)."""
    ins, outs = comb.pins(cg)
    tri = [(o, sup) for o, fn, ts, sup in outs if ts]
    vs = ctx.corner["supplies"]
    combos = comb.states_of([p for p, _ in ins])
    deck = spice.Deck(f"{cell}.zstates")
    for k, st in enumerate(combos):
        for o, sup in tri:
            tag = f"z{k}_{o}"
            conn, _ = comb.power(deck, tag, cg, vs)
            for p, psup in ins:
                deck.add(f"VS_{tag}_{p} s_{tag}_{p} 0 {vs[psup] * st[p]:g}")
                conn[p] = f"s_{tag}_{p}"
            for o2, *_ in outs:
                conn[o2] = f"y_{tag}" if o2 == o else f"n_{tag}_{o2}"
            deck.inst(net, tag, {p: n for p, n in conn.items() if p in net.ports})
            deck.add(f"RMID_{tag} y_{tag} m_{tag} {R_MID:g}")
            deck.add(f"VMID_{tag} m_{tag} 0 {vs[sup] / 2:g}")
            deck.save(f"v(y_{tag})")
    w = spice.run(ctx, deck, {"op": "op"})["op"]
    return combos, {o: [_levels(float(w[f"v(y_z{k}_{o})"][0]), vs[sup]) for k in range(len(combos))]
                    for o, sup in tri}


def tri_plan(b, cell, cg, combos, zt):
    """Per three-state output with enable groups: (enable pin, {level: the first state of the
    other inputs in which the enabled output drives it}, the enable's off level), all read from
    the operating points (so a wrong `three_state` or `function` string cannot skew the bench)."""
    plans = {}
    inputs = [p for p, _ in b.ins]
    for o, fn, ts, _ in b.outs:
        pg = cg.group("pin", o)
        groups = _tri_groups(pg)
        if not ts or not groups or fn is None:
            continue
        ens = {g.attr("related_pin") for g in groups}
        if len(ens) != 1 or next(iter(ens)) not in inputs:
            raise Fail(f"{cell} {o}: three-state groups related to {sorted(ens)}, not one input of the cell")
        en = ens.pop()
        data = [p for p in inputs if p != en]
        states = {}
        offs = set()
        for level in (1, 0):
            for st in comb.states_of(data):
                lv = {e: zt[o][combos.index({**st, en: e})] for e in (0, 1)}
                off = [e for e in (0, 1) if lv[e] == "Z"]
                if len(off) == 1 and lv[1 - off[0]] == str(level):
                    states[level] = st
                    offs.add(off[0])
                    break
            else:
                raise Fail(f"{cell} {o}: no state of {'/'.join(data) or 'the data inputs'} in which {en} switches "
                           f"the output between Z and {level} (operating points {zt[o]})")
        if len(offs) != 1:
            raise Fail(f"{cell} {o}: {en} releases the output at both its levels")
        plans[o] = (en, states, offs.pop())
    return plans


def tri_items(b, cell, cg, points, plans, res):
    items = []
    for o, (en, states, off) in plans.items():
        pg = cg.group("pin", o)
        for g in _tri_groups(pg):
            ttype = g.attr("timing_type")
            label = f"{en}->{o} {ttype}"
            enable = ttype == "three_state_enable"
            if ttype not in ("three_state_enable", "three_state_disable"):
                raise Fail(f"{cell} {o}: timing_type {ttype} not audited")
            # rise: the output's Z -> 1 on enable, 0 -> Z on disable
            names = (("cell_rise", 1, "d_en", "delay"), ("cell_fall", 0, "d_en", "delay"),
                     ("rise_transition", 1, "tr_en", "transition"), ("fall_transition", 0, "tr_en", "transition")) \
                if enable else (("cell_rise", 0, "d_dis", "delay"), ("cell_fall", 1, "d_dis", "delay"))
            for name, level, key, kind in names:
                tg = g.group(name)
                if tg is None:
                    raise Fail(f"{cell} {o}: {ttype} group without {name}")
                t = Table(tg)
                if t.y is None:
                    raise Fail(f"{cell} {o}: {ttype} {name} is not a table")
                for i, j in points:
                    r = res[("tri", o, en, tuple(sorted(states[level].items())), level, off,
                             float(t.x[i]), float(t.y[j]))]
                    items.append(Item(cell, name, f"{label} [{i}][{j}]", float(t.v[i, j]), r[key], kind, "ns"))
            # the group's edge of the enable: enable groups the edge that drives, disable the one that releases
            rising = (off == 0) == enable
            items.append(Item(cell, "timing_sense", label, g.attr("timing_sense"),
                              "positive_unate" if rising else "negative_unate", "equal"))
    return items


def want_tri(b, cg, points, plans):
    for o, (en, states, off) in plans.items():
        for g in _tri_groups(cg.group("pin", o)):
            for tg in (g.group(n) for n in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")):
                if tg is None or not tg.attr("index_1"):
                    continue        # the disable group's scalar transitions
                t = Table(tg)
                for i, j in points:
                    for level in (1, 0):
                        b.want(Tri(b, o, en, states[level], level, off, t.x[i], t.y[j], t.y[-1]))


# ---- max_capacitance / max_transition ----
def slowest_group(cands, mc):
    """Of the candidates [(group, timing type, [transition Table])], the one whose tables reach
    the largest output transition at load `mc` (pF), each table read at its smallest and largest
    input transition (the first of equal ones)."""
    return max(cands, key=lambda c: max(t.at(t.x[i], mc) for t in c[2] for i in (0, -1)))


def limit_plan(b, cell, cg, plans, driven=None):
    """Per output with both limits: (max_capacitance, max_transition, the table's smallest and
    largest input transition and largest load, [copies]). `driven` {three-state output:
    f(input state) -> bool, from its operating points}."""
    inputs = [p for p, _ in b.ins]
    driven = driven or {}
    got = {}
    for o, fn, ts, _ in b.outs:
        pg = cg.group("pin", o)
        mc, mt = pg.attr("max_capacitance"), pg.attr("max_transition")
        if mc is None or mt is None or fn is None:
            continue
        mc = float(mc)
        cands = []
        for g in pg.groups("timing"):
            ttype = g.attr("timing_type")
            if ttype not in (None, "combinational", "three_state_enable"):
                continue
            tabs = [Table(g.group(n)) for n in ("rise_transition", "fall_transition")
                    if g.group(n) is not None and g.group(n).attr("index_1")]
            if tabs:
                cands.append((g, ttype, tabs))
        if not cands:
            continue
        # the first group, and the one whose tables reach the largest transition at max_capacitance
        top = slowest_group(cands, mc)
        chosen = [cands[0]] + ([top] if top is not cands[0] else [])
        t0 = cands[0][2][0]
        copies = []
        for g, ttype, tabs in chosen:
            t = tabs[0]
            for slew in (t.x[0], t.x[-1]):
                if ttype == "three_state_enable":
                    if o not in plans:
                        raise Fail(f"{cell} {o}: three_state_enable group on an output without three_state")
                    en, states, off = plans[o]
                    copies += [b.want(Tri(b, o, en, states[lv], lv, off, slew, mc, t.y[-1])) for lv in (1, 0)]
                    continue
                pin = g.attr("related_pin")
                if pin not in inputs:
                    raise Fail(f"{cell} {o}: timing group related to {pin!r}, not an input of the cell")
                # a three-state output's driven states from its operating points, not its string
                sens = [(st, d) for st, d in comb.sensitising(fn, None if o in driven else _released(ts), pin, inputs)
                        if o not in driven or (driven[o]({**st, pin: 0}) and driven[o]({**st, pin: 1}))]
                if not sens:
                    raise Fail(f"{cell} {o}: timing group related to {pin}, which never moves the output")
                when = g.attr("when")
                if when:
                    sts = [st for st, _ in sens
                           if comb.logic(when, {**st, pin: 0}) and comb.logic(when, {**st, pin: 1})][:1]
                    if not sts:
                        raise Fail(f"{cell} {o}: `when` {when!r}: no state both satisfies it and lets {pin} "
                                   f"move the output")
                else:       # one state: at max_capacitance the load, not the state, sets the transition
                    sts = [sens[0][0]]
                copies += [b.want(Arc(b, o, pin, st, slew, mc, t.y[-1])) for st in sts]
        got[o] = (mc, float(mt), t0.x[0], t0.x[-1], t0.y[-1], copies)
    return got


def limit_items(cell, lims, res):
    items = []
    for o, (mc, mt, x0, x1, y1, copies) in lims.items():
        tr = []
        for c in copies:
            r = res[c.key]
            tr += [r["tr_en"]] if isinstance(c, Tri) else [r["rise"], r["fall"]]
        meas = max(tr)
        arcs = sorted({f"{c.en}->{o} enable" if isinstance(c, Tri) else f"{c.pin}->{o}" for c in copies})
        at = (f"{o}: largest output transition at max_capacitance {mc:g} pF ({', '.join(arcs)}; "
              f"input {x0:g} and {x1:g} ns)")
        place = beside_load(mc, y1)
        if place == "below":
            items.append(Item(cell, "max_transition", at, mt, meas, "limit", "ns", extra={"measured": meas}))
            continue
        # max_capacitance at the table's largest load: no table transition reaches max_transition,
        # which is then the table's largest input transition; the output stays at or below it
        rel = "=" if place == "at" else "past"
        items.append(Item(cell, "max_transition", f"{at} {rel} the table's largest load: {meas:.4g} ns, at most "
                          f"the largest input transition {x1:g} ns", mt, max(meas, x1), "limit", "ns",
                          extra={"measured": meas}))
        if place == "past":
            items.append(Item(cell, "max_capacitance", f"{o}: above its tables' largest load {y1:g} pF "
                              f"(the library's limit is never past it; {meas:.4g} ns there)", mc, y1, "equal", "pF"))
    return items


# ---- Schmitt inputs ----
def schmitt_plan(b, cell, cg, lib):
    """[(pin, group name, vil, vih, output, Sweep copy)] of every input naming an input_voltage
    group."""
    got = []
    inputs = [p for p, _ in b.ins]
    for pin in inputs:
        name = cg.group("pin", pin).attr("input_voltage")
        if not name:
            continue
        g = lib.root.group("input_voltage", name)
        if g is None or g.attr("vil") is None or g.attr("vih") is None:
            raise Fail(f"{cell} {pin}: input_voltage {name} is not a header group with vil and vih")
        # the output it drives: the first whose function the pin moves, the other inputs in their
        # first state that lets it
        for o, fn, ts, _ in b.outs:
            if fn is None:
                continue
            sens = comb.sensitising(fn, _released(ts), pin, inputs)
            if sens:
                got.append((pin, name, float(g.attr("vil")), float(g.attr("vih")), o,
                            b.want(Sweep(b, pin, o, sens[0][0]))))
                break
        else:
            raise Fail(f"{cell} {pin}: a Schmitt input that moves no output")
    return got


def schmitt_items(cell, plan, res):
    items = []
    for pin, name, vil, vih, o, c in plan:
        r = res[c.key]
        where = f"{pin} ({name}): {o} crosses half its supply as {pin} ramps"
        items += [Item(cell, "vih", f"{where} up", vih, r["up"], "voltage", "V"),
                  Item(cell, "vil", f"{where} down", vil, r["down"], "voltage", "V")]
    return items


# ---- entry points ----
def items(ctx, cell, cg, points):
    """The special entries of a combinational cell (called for every one with inputs): its
    three-state outputs, its outputs' limits, its Schmitt inputs."""
    b = Bench(ctx, cell, cg)
    out = []
    plans, driven = {}, {}
    if any(ts for _, _, ts, _ in b.outs):
        combos, zt = z_table(ctx, cell, cg, b.net)
        names = [p for p, _ in b.ins]
        for o, fn, ts, _ in b.outs:
            if not ts:
                continue
            want = "".join("Z" if comb.logic(ts, st) else "D" for st in combos)
            got = "".join(x if x in "ZX" else "D" for x in zt[o])
            out.append(Item(cell, "three_state", f"{o} over {'/'.join(names)} (Z released, D driven)",
                            f'"{ts}": {want}', f'"{ts}": {got}', "equal"))
        plans = tri_plan(b, cell, cg, combos, zt)
        want_tri(b, cg, points, plans)
        driven = {o: (lambda st, o=o: zt[o][combos.index(st)] != "Z") for o in zt}
    lims = limit_plan(b, cell, cg, plans, driven)
    sch = schmitt_plan(b, cell, cg, ctx.lib)
    if not b.copies:
        return out
    res = b.run("special")
    return (out + tri_items(b, cell, cg, points, plans, res) + limit_items(cell, lims, res)
            + schmitt_items(cell, sch, res))


def tie_items(ctx, cell, cg):
    """A cell without inputs: each output's level and the cell's leakage at the operating point
    (comb.py's static copy), and each output's max_capacitance: two copies at that load, one
    started at each rail (.ic); the one that moves is charged from the opposite rail, and its
    transition must be max_transition (combinational.tie_limit's definition)."""
    b = Bench(ctx, cell, cg)
    lims = {}
    for o, fn, ts, _ in b.outs:
        pg = cg.group("pin", o)
        mc, mt = pg.attr("max_capacitance"), pg.attr("max_transition")
        if mc is not None and mt is not None:
            lims[o] = (float(mc), float(mt), [b.want(TieRelease(b, o, s, float(mc))) for s in (0, 1)])

    def statics(deck):
        static = comb.add_static(ctx, deck, b.net, cg)
        return lambda w: comb.static_items(cell, cg, w, *static)
    res = b.run("tie", statics)
    items = res["static"]
    for o, (mc, mt, copies) in lims.items():
        c = one_moved(cell, o, copies, res)
        items.append(Item(cell, "max_transition", f"{o}: transition from {'0' if c.start == 0 else 'the supply'} "
                          f"at max_capacitance {mc:g} pF", mt, res[c.key]["trans"], "limit", "ns"))
    return items
