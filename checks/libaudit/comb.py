"""Combinational entries re-simulated: every timing group's cell_rise / cell_fall / transitions
and timing_sense, every internal_power group's rise/fall energy, input pin capacitance (rise,
fall), leakage per `when` state (per supply) and the cell's mean, and each output's function by
a truth-table simulation. The states come from the file: a `when` where the group has one;
otherwise the first state of the other inputs (pins in the file's order, 0 before 1) that lets
the related pin move the output; a default group of a non-unate pin (no `when`) is compared with
the slowest of all its states, entry by entry."""
from __future__ import annotations

import itertools

from . import spice
from .judge import Item
from .libread import Fail, Table, when_eval, ramp_of

T1 = 1.0e-9           # s: the related input's first edge (its ramp centred here, plus half a ramp)
SETTLED = 0.01        # an output has settled within 1 % of its swing
TAIL = 1.0e-9         # an energy window's last ns ...
TAIL_SHARE = 0.005    # ... may carry at most this share of the window's charge, or TAIL_FLOOR
TAIL_FLOOR = 2e-16    # C: ngspice's integral of a settled supply wanders by up to ~0.1 fC per ns
FUNC_LO, FUNC_HI = 0.1, 0.9     # logic levels of a truth-table point (share of the output's supply)


# ---- the cell as the file describes it ----
def pins(cg):
    """(inputs [(name, supply)], outputs [(name, function, three_state, supply)]) in file order."""
    ins, outs = [], []
    for p in cg.groups("pin"):
        d = p.attr("direction")
        sup = p.attr("related_power_pin") or "VPWR"
        if d == "input":
            ins.append((p.args[0], sup))
        elif d == "output":
            outs.append((p.args[0], p.attr("function"), p.attr("three_state"), sup))
    return ins, outs


def logic(expr, state):
    v = when_eval(expr, state)
    if v is None:
        raise Fail(f"expression {expr!r} names a pin outside {sorted(state)}")
    return int(v)


def states_of(names):
    return [dict(zip(names, c)) for c in itertools.product((0, 1), repeat=len(names))]


def sensitising(fn, released, pin, inputs):
    """[(state of the other inputs, +1 | -1)]: every state in which `pin` moves the output (and
    a tri-state output stays driven: `released(state)` true where it is Z), with the output's
    direction when `pin` rises."""
    others = [p for p in inputs if p != pin]
    out = []
    for st in states_of(others):
        if released and (released({**st, pin: 0}) or released({**st, pin: 1})):
            continue
        lo, hi = logic(fn, {**st, pin: 0}), logic(fn, {**st, pin: 1})
        if lo != hi:
            out.append((st, 1 if hi > lo else -1))
    return out


def level(x):
    """A truth-table point's logic level from the output's share of its supply: "1" at or above
    FUNC_HI, "0" at or below FUNC_LO, "X" between (and for a share that is not a number)."""
    return "1" if x >= FUNC_HI else "0" if x <= FUNC_LO else "X"


def when_state(when, pin, inputs, fn, released):
    """The first sensitising state of `pin` that satisfies a group's `when`."""
    for st, _ in sensitising(fn, released, pin, inputs):
        if logic(when, {**st, pin: 0}) and logic(when, {**st, pin: 1}):
            return st
    raise Fail(f"`when` {when!r}: no state of the other inputs both satisfies it and lets {pin} move the output")


def tables(group, names):
    return {n: Table(group.group(n)) for n in names if group.group(n) is not None}


def released_of(ctx, cell, cg, net):
    """{three-state output: released(state)}, from the cell's own operating points (special.z_table),
    never from the file's `three_state` string (which special.py checks against them)."""
    ins, outs = pins(cg)
    if not any(ts for _, _, ts, _ in outs):
        return {}
    from .special import z_table          # special.py builds on this module
    combos, zt = z_table(ctx, cell, cg, net)
    index = {tuple(sorted(st.items())): k for k, st in enumerate(combos)}
    return {o: (lambda st, o=o: zt[o][index[tuple(sorted(st.items()))]] == "Z") for o in zt}


def state_text(st):
    return " ".join(f"{p}={v}" for p, v in st.items()) or "-"


def power_pins(cg):
    """The cell's primary_power pg pins (each gets a source of its own per copy, so its charge is
    measured alone); the nwell pin is tied to VPWR and the pwell and ground pins to 0, so a
    body terminal's current counts in VPWR's, as a block's straps connect them."""
    got = [g.args[0] for g in cg.groups("pg_pin") if g.attr("pg_type") == "primary_power"]
    if not got:
        raise Fail(f"{cg.args[0]}: no primary_power pg_pin")
    return got


def power(deck, tag, cg, vs):
    """Supply sources of one copy: ({pin: node}, [source names])."""
    conn = {"VGND": "0", "VNB": "0"}
    srcs = []
    for s in power_pins(cg):
        deck.add(f"V{s}_{tag} {s.lower()}_{tag} 0 {vs[s]:g}")
        conn[s] = f"{s.lower()}_{tag}"
        srcs.append(f"v{s.lower()}_{tag}")
    conn["VPB"] = conn["VPWR"]
    return conn, srcs


# ---- transient copies: one per (output, related pin, state, slew, load) ----
class Unsettled(Fail):
    """An output or a supply still moving at the end of its window: the bench runs again with
    windows twice as long (at most RETRIES times), never judged as it is."""


RETRIES = 3
ENERGY_HALF = 20e-9     # s: an energy window runs from one input edge to the next, at least this long (the
#                         library's: internal nodes of an unloaded second output settle over ~15 ns)
ENERGY_STEP = 20e-12    # s: the energy transient's step


def settled(v_end, rail, v_out):
    """True when an output ends within SETTLED of its supply `v_out` of the rail it went to (V);
    a level that is not a number has not settled."""
    return abs(v_end - rail) <= SETTLED * v_out


def quiet(q, q_edge):
    """True when the charge of a window's last (or first) TAIL, `q_edge`, is at most TAIL_SHARE
    of the window's charge `q`, or TAIL_FLOOR (C); a charge that is not a number is not quiet."""
    return abs(q_edge) <= TAIL_SHARE * abs(q) + TAIL_FLOOR


def one_transient(ramp):
    """True when the delays' print step for this input ramp (s) is already ENERGY_STEP, so one
    transient serves the delays and the energies."""
    return step(ramp) >= ENERGY_STEP


def window(ramp, load, load_max):
    """The first try's time (s) from one input edge to the next for the delays: the ramp twice,
    2 ns, and 12 ns at the table's largest load (the series pull-ups' slowest settling, scaled)."""
    return 2e-9 + 2 * ramp + 12e-9 * load / load_max


def step(ramp):
    """ngspice's print step (its largest step) for a copy with this input ramp (s): a twentieth
    of the ramp, 2 to 20 ps (a 40 ps output edge needs points every few ps)."""
    return min(ENERGY_STEP, max(2e-12, ramp / 20))


class Arcs:
    """The arc copies of one cell, one deck per table point (slew, load): the copies of a point
    share its window length and time step. Each deck runs the delays' transient (fine step,
    short windows) and, where that differs, the energies' (ENERGY_STEP, ENERGY_HALF windows),
    the second edge's time a parameter (`half`) changed between the two."""

    def __init__(self, ctx, cell, cg):
        self.ctx, self.cell, self.cg = ctx, cell, cg
        self.ins, self.outs = pins(cg)
        self.supply = dict(self.ins)
        self.out_sup = {o: s for o, _, _, s in self.outs}
        self.reqs = {}      # (out, pin, state tuple, slew, load) -> copy index
        self.load_max = {}  # (slew, load) -> the table's largest load
        self.results = {}
        self.srcs = {}

    def want(self, out, pin, st, slew, load, load_max):
        key = (out, pin, tuple(sorted(st.items())), float(slew), float(load))
        self.load_max[key[3:]] = max(self.load_max.get(key[3:], 0.0), float(load_max))
        return self.reqs.setdefault(key, len(self.reqs))

    def points(self):
        return sorted({k[3:] for k in self.reqs})

    def run(self, net):
        """Simulate every point's deck; a window something has not settled in runs again twice
        as long (at most RETRIES times)."""
        for n, (slew, load) in enumerate(self.points()):
            ramp = ramp_of(slew, self.ctx.th) * 1e-9
            half_t = window(ramp, load, self.load_max[(slew, load)])
            half_e = max(ENERGY_HALF, half_t)
            for attempt in range(RETRIES + 1):
                one = one_transient(ramp)
                if one:
                    half_t = half_e = max(half_t, half_e)
                deck = spice.Deck(f"{self.cell}.arcs_{n}" + (f".r{attempt}" if attempt else ""))
                deck.add(f".param half={half_t:.6g}")
                keys = self.add(deck, net, slew, load)
                runs = {"fine": f"tran {step(ramp):g} {T1 + 2 * half_t + 1e-9:g}"}
                if not one:
                    runs["energy"] = f"alterparam half={half_e:.6g}\nreset\ntran {ENERGY_STEP:g} {T1 + 2 * half_e + 1e-9:g}"
                w = spice.run(self.ctx, deck, runs)
                try:
                    got = {key: self._timing(w["fine"], key, k, half_t) for key, k in keys}
                except Unsettled:
                    if attempt == RETRIES:
                        raise
                    half_t *= 2
                    continue
                try:
                    for key, k in keys:
                        got[key].update(self._energy(w["fine" if one else "energy"], key, k, half_e,
                                                     got[key]["dirs"]))
                except Unsettled:
                    if attempt == RETRIES:
                        raise
                    half_e *= 2
                    continue
                self.results.update(got)
                break

    def add(self, deck, net, slew, load):
        vs = self.ctx.corner["supplies"]
        keys = [(key, k) for key, k in self.reqs.items() if key[3:] == (slew, load)]
        for (out, pin, st, _, _), k in keys:
            ramp = ramp_of(slew, self.ctx.th) * 1e-9
            t_r, v = T1 + ramp / 2, vs[self.supply[pin]]
            # the input rises (centred) at t_r and falls at t_r + half
            deck.add(f"VIN_t{k} a_t{k} 0 PWL(0 0 {t_r - ramp / 2:.9g} 0 {t_r + ramp / 2:.9g} {v:g} "
                     f"'{t_r - ramp / 2:.9g}+half' {v:g} '{t_r + ramp / 2:.9g}+half' 0)")
            conn, self.srcs[k] = power(deck, f"t{k}", self.cg, vs)
            for p, lvl in st:
                deck.add(f"VS_t{k}_{p} s_t{k}_{p} 0 {vs[self.supply[p]] * lvl:g}")
                conn[p] = f"s_t{k}_{p}"
            conn[pin] = f"a_t{k}"
            for o, *_ in self.outs:       # the timed output loaded, any other unloaded
                conn[o] = f"y_t{k}" if o == out else f"n_t{k}_{o}"
            deck.inst(net, f"T{k}", {p: n for p, n in conn.items() if p in net.ports})
            deck.add(f"CL_t{k} y_t{k} 0 {load * 1e-12:.6g}")
            deck.save(f"v(a_t{k})", f"v(y_t{k})", *(f"i({x})" for x in self.srcs[k]))
        return keys

    def _windows(self, key, half):
        ramp = ramp_of(key[3], self.ctx.th) * 1e-9
        lead = ramp / 2 + 0.1e-9
        t_r = T1 + ramp / 2
        return [(t_r - lead, t_r + half - lead), (t_r + half - lead, t_r + 2 * half - lead)]

    def _what(self, key):
        out, pin, st, slew, load = key
        return f"{self.cell} {pin}->{out} {state_text(dict(st))} @{slew:g} ns/{load:g} pF"

    def _timing(self, w, key, k, half):
        out, pin = key[:2]
        vs, th = self.ctx.corner["supplies"], self.ctx.th
        t, a, y = w["time"], w[f"v(a_t{k})"], w[f"v(y_t{k})"]
        v_in, v_out = vs[self.supply[pin]], vs[self.out_sup[out]]
        edges = []
        for w0, w1 in self._windows(key, half):
            e = spice.edge(t, a, y, v_in, v_out, w0, w1, th)
            if e is None:
                raise Unsettled(f"{self._what(key)}: the output did not switch in ({w0 * 1e9:.2f}, {w1 * 1e9:.2f}) ns")
            if not settled(spice.at(t, y, w1), v_out if e["dir"] > 0 else 0.0, v_out):
                raise Unsettled(f"{self._what(key)}: the output has not settled by {w1 * 1e9:.1f} ns")
            edges.append(e)
        if edges[0]["dir"] == edges[1]["dir"]:
            raise Fail(f"{self._what(key)}: the output moved the same way on both input edges")
        r, f = (0, 1) if edges[0]["dir"] > 0 else (1, 0)
        return {"sense": "positive_unate" if edges[0]["dir"] > 0 else "negative_unate",
                "dirs": [e["dir"] for e in edges],
                "cell_rise": edges[r]["delay"] * 1e9, "cell_fall": edges[f]["delay"] * 1e9,
                "rise_transition": edges[r]["trans"] * 1e9, "fall_transition": edges[f]["trans"] * 1e9}

    def _energy(self, w, key, k, half, dirs):
        """Internal energy of each output edge (pJ): every supply's energy over the edge's window,
        less the load's C V^2 on a rise (it comes from the output's supply: switching energy)."""
        out, _, _, _, load = key
        vs = self.ctx.corner["supplies"]
        t, y = w["time"], w[f"v(y_t{k})"]
        v_out = vs[self.out_sup[out]]
        energy = []
        for (w0, w1), d in zip(self._windows(key, half), dirs):
            if not settled(spice.at(t, y, w1), v_out if d > 0 else 0.0, v_out):
                raise Unsettled(f"{self._what(key)}: the output has not settled by {w1 * 1e9:.1f} ns")
            e_sup = 0.0
            for src in self.srcs[k]:
                i = w[f"i({src})"]
                q, q_tail = spice.integral(t, i, w0, w1), spice.integral(t, i, w1 - TAIL, w1)
                if not quiet(q, q_tail):
                    raise Unsettled(f"{self._what(key)}: {src} current still flowing at {w1 * 1e9:.1f} ns")
                e_sup -= q * vs[src[1:].rsplit("_", 1)[0].upper()] * 1e12   # a source delivering: i < 0
            energy.append(e_sup - (load * v_out * v_out if d > 0 else 0.0))
        r, f = (0, 1) if dirs[0] > 0 else (1, 0)
        return {"rise_power": energy[r], "fall_power": energy[f]}


DELAY = {"cell_rise": "delay", "cell_fall": "delay", "rise_transition": "transition", "fall_transition": "transition"}
POWER = ("rise_power", "fall_power")


def items(ctx, cell, cg, points):
    """Every combinational entry of one cell: one deck per table point (its arc copies), and one
    for the leakage copies (operating point) and the input-capacitance copies (a transient)."""
    net = ctx.netlist(cell)
    released = released_of(ctx, cell, cg, net)
    arcs, plan = arc_plan(ctx, cell, cg, points, released)
    arcs.run(net)
    deck = spice.Deck(f"{cell}.static")
    static = add_static(ctx, deck, net, cg)
    caps = add_caps(ctx, deck, net, cg, released=released)
    w = spice.run(ctx, deck, {"op": "op", "tran": f"tran {CAP_STEP:g} {CAP_T[2]:g}"})
    return arc_items(ctx, cell, arcs, plan, points) + static_items(cell, cg, w["op"], *static, released) + \
        cap_items(cell, cg, w["tran"], *caps)


def arc_plan(ctx, cell, cg, points, released=None):
    """The copies every timing and internal_power group needs (three-state enable/disable
    groups are special.py's), each at `points` of its own tables."""
    arcs = Arcs(ctx, cell, cg)
    inputs = [p for p, _ in arcs.ins]
    plan = []       # (out, group kind, group, pin, [states], when, {name: Table}, sensitising states)
    for o, fn, ts, _ in arcs.outs:
        pg = cg.group("pin", o)
        if fn is None:
            continue
        for kind, names in (("timing", DELAY), ("internal_power", POWER)):
            for g in pg.groups(kind):
                if kind == "timing" and g.attr("timing_type") not in (None, "combinational"):
                    continue
                pin = g.attr("related_pin")
                if pin not in inputs:
                    raise Fail(f"{cell} {o}: {kind} group related to {pin!r}, not an input of the cell")
                when = g.attr("when")
                rel = (released or {}).get(o)
                sens = sensitising(fn, rel, pin, inputs)
                if not sens:
                    raise Fail(f"{cell} {o}: {kind} group related to {pin}, which never moves the output")
                if when:
                    sts = [when_state(when, pin, inputs, fn, rel)]
                elif len({d for _, d in sens}) == 2:
                    sts = [s for s, _ in sens]          # a non-unate pin's default: the slowest state
                else:
                    sts = [sens[0][0]]
                tabs = tables(g, names)
                if not tabs:
                    raise Fail(f"{cell} {o}: {kind} group related to {pin} has no tables")
                plan.append((o, kind, g, pin, sts, when, tabs, sens))
                for t in tabs.values():
                    for i, j in points:
                        for st in sts:
                            arcs.want(o, pin, st, t.x[i], t.y[j], t.y[-1])
    return arcs, plan


def slowest(results, name):
    """The slowest of a pin's states for one entry: the greatest value, whatever their order."""
    return max(r[name] for r in results)


def arc_items(ctx, cell, arcs, plan, points):
    items = []
    for o, kind, g, pin, sts, when, tabs, sens in plan:
        label = f"{pin}->{o}" + (f' when "{when}"' if when else "")
        for name, t in tabs.items():
            for i, j in points:
                got = [arcs.results[(o, pin, tuple(sorted(st.items())), float(t.x[i]), float(t.y[j]))]
                       for st in sts]
                # the default group of a non-unate pin holds the slowest state at every entry
                # (the greatest delay, transition and energy)
                sim = slowest(got, name)
                kind_ = DELAY.get(name, "energy")
                items.append(Item(cell, name, f"{label} [{i}][{j}]", float(t.v[i, j]), sim, kind_,
                                  "pJ" if kind_ == "energy" else "ns"))
        if kind == "timing":
            if when:
                t = next(iter(tabs.values()))
                i, j = points[0]
                sense = arcs.results[(o, pin, tuple(sorted(sts[0].items())), float(t.x[i]), float(t.y[j]))]["sense"]
            else:       # over every state the pin moves the output in (the truth table)
                dirs = {d for _, d in sens}
                sense = "non_unate" if len(dirs) == 2 else ("positive_unate" if dirs == {1} else "negative_unate")
            items.append(Item(cell, "timing_sense", label, g.attr("timing_sense"), sense, "equal"))
    return items


# ---- operating point: truth table and leakage per state; input capacitance ----
def add_static(ctx, deck, net, cg):
    """One copy per input state (nodes l<k>...), outputs unloaded: (states, sources per copy)."""
    ins, outs = pins(cg)
    vs = ctx.corner["supplies"]
    combos = states_of([p for p, _ in ins])
    srcs = []
    for k, st in enumerate(combos):
        conn, src = power(deck, f"l{k}", cg, vs)
        srcs.append(src)
        for p, sup in ins:
            deck.add(f"VS_l{k}_{p} s_l{k}_{p} 0 {vs[sup] * st[p]:g}")
            conn[p] = f"s_l{k}_{p}"
        for o, *_ in outs:
            conn[o] = f"y_l{k}_{o}"
        deck.inst(net, f"L{k}", {p: n for p, n in conn.items() if p in net.ports})
        deck.save(*(f"v(y_l{k}_{o})" for o, *_ in outs), *(f"i({x})" for x in src))
    return combos, srcs, vs


def static_items(cell, cg, w, combos, srcs, vs, released=None):
    """Leakage of every input state (each supply's own), against each `when` group and the
    cell's mean; each output's level in every state against its function (a tri-state output's
    Z states are special.py's)."""
    ins, outs = pins(cg)
    names = [p for p, _ in ins]
    sup_of = lambda src: src[1:].rsplit("_", 1)[0].upper()   # noqa: E731  vvpwr_l3 -> VPWR
    leak = [{sup_of(x): -float(w[f"i({x})"][0]) * vs[sup_of(x)] * 1e9 for x in src} for src in srcs]
    items = []
    for g in cg.groups("leakage_power"):
        when, pg = g.attr("when"), g.attr("related_pg_pin")
        match = [k for k, st in enumerate(combos) if not when or logic(when, st)]
        if not match:
            raise Fail(f"{cell}: leakage_power `when` {when!r} matches no input state")
        if pg and pg not in leak[0]:
            raise Fail(f"{cell}: leakage_power related_pg_pin {pg} is not a primary_power pin of the cell")
        sim = sum(sum(leak[k].values()) if not pg else leak[k][pg] for k in match) / len(match)
        items.append(Item(cell, "leakage_power", f'when "{when}"' + (f" {pg}" if pg else ""),
                          float(g.attr("value")), sim, "leakage", "nW"))
    if cg.attr("cell_leakage_power") is not None:
        mean = sum(sum(x.values()) for x in leak) / len(leak)
        items.append(Item(cell, "cell_leakage_power", "mean over input states", float(cg.attr("cell_leakage_power")),
                          mean, "leakage", "nW"))
    for o, fn, ts, sup in outs:
        if fn is None:
            continue
        want, got = [], []
        for k, st in enumerate(combos):
            if (released or {}).get(o) and released[o](st):
                continue
            v = float(w[f"v(y_l{k}_{o})"][0]) / vs[sup]
            want.append(str(logic(fn, st)))
            got.append(level(v))
        items.append(Item(cell, "function", f"{o} over {'/'.join(names) or 'no inputs'}",
                          f'"{fn}": {"".join(want)}', f'"{fn}": {"".join(got)}', "equal"))
    return items


CAP_RAMP = 2.0e-9              # s, full swing (the charge of a level shifter's pass gate depends on it)
CAP_STEP = 10e-12              # s
CAP_T = (2e-9, 7e-9, 12e-9)    # s: the rise's and the fall's centre, the end of the fall's window


def cap_state(pin, ins, outs, released=None):
    """The other inputs' levels while `pin`'s capacitance is measured: the first state in which
    it moves an output (the Miller charge of a switching output is part of what a driver sees),
    for an enable the first in which it switches the output to or from Z, else all low."""
    names = [p for p, _ in ins]
    for o, fn, ts, _ in outs:
        if fn is None:
            continue
        rel = (released or {}).get(o)
        if rel:
            for st in states_of([p for p in names if p != pin]):
                if rel({**st, pin: 0}) != rel({**st, pin: 1}):
                    return st
        sens = sensitising(fn, rel, pin, names)
        if sens:
            return sens[0][0]
    return {p: 0 for p in names if p != pin}


def add_caps(ctx, deck, net, cg, state_of=None, released=None):
    """One copy per input pin (nodes c<k>...), its pin ramped up at CAP_T[0] and down at
    CAP_T[1], outputs unloaded; `state_of(pin)` may give the other inputs' levels (a sequential
    cell's), else cap_state."""
    ins, outs = pins(cg)
    vs = ctx.corner["supplies"]
    for k, (pin, sup) in enumerate(ins):
        st = state_of(pin) if state_of else cap_state(pin, ins, outs, released)
        conn, _ = power(deck, f"c{k}", cg, vs)
        for p, psup in ins:
            if p != pin:
                deck.add(f"VS_c{k}_{p} s_c{k}_{p} 0 {vs[psup] * st[p]:g}")
                conn[p] = f"s_c{k}_{p}"
        deck.add(f"VC_c{k} i_c{k} 0 " + spice.pwl(0.0, [(CAP_T[0], vs[sup], CAP_RAMP), (CAP_T[1], 0.0, CAP_RAMP)]))
        conn[pin] = f"i_c{k}"
        for o, *_ in outs:
            conn[o] = f"y_c{k}_{o}"
        deck.inst(net, f"C{k}", {p: n for p, n in conn.items() if p in net.ports})
        deck.save(f"i(vc_c{k})")
    return ins, vs


def cap_items(cell, cg, w, ins, vs):
    """C = Q / V of each ramp; compared with rise_capacitance / fall_capacitance where the file
    gives them and `capacitance` (there the larger of the two; alone, each of the two)."""
    t = w["time"]
    items = []
    mid = (CAP_T[0] + CAP_T[1]) / 2
    for k, (pin, sup) in enumerate(ins):
        i = w[f"i(vc_c{k})"]
        c_r = abs(spice.integral(t, i, CAP_T[0] - CAP_RAMP, mid)) / vs[sup] * 1e12
        c_f = abs(spice.integral(t, i, mid, CAP_T[2])) / vs[sup] * 1e12
        pg = cg.group("pin", pin)
        rc, fc, c = pg.attr("rise_capacitance"), pg.attr("fall_capacitance"), pg.attr("capacitance")
        if rc is not None or fc is not None:
            if rc is None or fc is None:
                raise Fail(f"{cell} {pin}: rise_capacitance without fall_capacitance, or the other way")
            items += [Item(cell, "rise_capacitance", pin, float(rc), c_r, "capacitance", "pF"),
                      Item(cell, "fall_capacitance", pin, float(fc), c_f, "capacitance", "pF")]
            if c is not None:
                items.append(Item(cell, "capacitance", f"{pin} (the larger edge)", float(c), max(c_r, c_f),
                                  "capacitance", "pF"))
        elif c is not None:
            items += [Item(cell, "capacitance", f"{pin} rising", float(c), c_r, "capacitance", "pF"),
                      Item(cell, "capacitance", f"{pin} falling", float(c), c_f, "capacitance", "pF")]
        else:
            raise Fail(f"{cell} {pin}: no capacitance")
    return items
