"""Combinational cells: logic functions and their sensitised arcs, the 7 x 7 arc tables
(char/comb_arc.spi + comb_arc.meas, one ngspice process per input-transition row) and the
static decks of every cell (char/static_cap.spi: input capacitance, char/static.spi: leakage)."""
import itertools
from pathlib import Path

from .. import DriverowsError, stress
from .runner import (CACHE, SETTLE, SLEW_HI, SLEW_LO, TSTEP_NS, axes, common, domains, drive, fill, measure,
                     simulate_many, simulate_table, template)

T_RISE_NS, HOLD_NS = 1.0, 20.0       # input rises at T_RISE_NS, falls HOLD_NS later (a series pull-up at ss
#                                    with 3.2 ns edges and 160 fF needs ~15 ns to come within 1 % of its rail)
INF = float("inf")


# ---- logic functions (Liberty syntax: ! & | ^ and parentheses) ----
def evaluate(function, values):
    # ^ as Python's ^ on bools (binding tighter than and / or, as in Liberty): '!=' would chain
    # A^B^CIN into (A != B) and (B != CIN)
    expr = function.replace("!", " not ").replace("&", " and ").replace("|", " or ").replace("^", " ^ ")
    return int(bool(eval(expr, {"__builtins__": {}}, {k: bool(v) for k, v in values.items()})))


def arcs(meta):
    """[(input, output, sense, {other input: level})]. A unate arc comes once, with the first
    assignment of the other inputs that sensitises it. An input that can move the output both
    ways (mux2's S, xor2's A) is non-unate: it comes once per sensitising assignment, each with
    its own direction in that state, and its Liberty has one `when` group per state plus a
    default group holding the slowest state (timing_senses gives the pin's sense)."""
    out = []
    if meta.get("sequential"):   # their arcs are edges and constraints: .sequential
        return out
    inputs = list(meta["inputs"])
    ts = meta.get("three_state")    # a tri-state cell's data arcs run enabled; its enable's are its own
    for o, fn in meta["outputs"].items():
        for pin in inputs:
            if ts and pin == ts["enable"]:
                continue
            others = [p for p in inputs if p != pin]
            found = []
            for combo in itertools.product((0, 1), repeat=len(others)):
                st = dict(zip(others, combo))
                if ts and st[ts["enable"]] != ts["active"]:
                    continue
                lo, hi = evaluate(fn, {**st, pin: 0}), evaluate(fn, {**st, pin: 1})
                if lo != hi:
                    found.append(("positive_unate" if hi > lo else "negative_unate", st))
            if not found:
                continue
            if len({sense for sense, _ in found}) == 2:
                out += [(pin, o, sense, st) for sense, st in found]
            else:
                sense, st = found[0]
                out.append((pin, o, sense, st))
    return out


def timing_senses(arc_list):
    """{(input, output): 'positive_unate' | 'negative_unate' | 'non_unate'} of an arcs() list."""
    got = {}
    for pin, o, sense, _ in arc_list:
        got.setdefault((pin, o), set()).add(sense)
    return {k: v.pop() if len(v) == 1 else "non_unate" for k, v in got.items()}


def state_arcs(arc_list):
    """{(input, output): [arc, ...]} keeping arcs() order; more than one arc = a non-unate pin's states."""
    got = {}
    for arc in arc_list:
        got.setdefault(arc[:2], []).append(arc)
    return got


def state_tag(arc):
    """The part of a cache folder name that tells one state of a non-unate arc from another."""
    return "".join(f"{p}{v}" for p, v in sorted(arc[3].items()))


def _static(vdd, levels, prefix="VS", suffix=""):
    return "\n".join(f"{prefix}_{p}{suffix} {p}{suffix} 0 {vdd * v}" for p, v in levels.items())


def run_arc(cell, cname, arc, net, opts, points=None, priority=1, state=False):
    """Simulate (or reuse) and measure one arc on its table grid; returns the tables. `state`:
    one of several sensitising states of a non-unate pin (its cache folder names the state)."""
    pin, out, sense, st = arc
    base = common(cell, cname, net, opts)
    vdd = base["vdd"]
    v_in, v_out, lv = domains(cell, cname)     # a level shifter's input and output levels
    lv_source = f"\nVLVPWR LVPWR 0 {lv}" if lv else ""
    # a level shifter's raw file keeps both supplies' currents, and each point also prints the
    # terminal stress of every device (driverows.stress; the lines follow the point's write)
    currents = "i(VPWR) i(VLVPWR)\n" + "\n".join(stress.control_lines(net, cell, "xdut", base["ports"].split())) \
        if lv else "i(VPWR)"
    slews, loads = axes(drive(cell))
    grid = points or [(i, j, s, c) for i, s in enumerate(slews) for j, c in enumerate(loads)]
    hold = HOLD_NS
    t_fall = T_RISE_NS + hold
    tstop = T_RISE_NS + 2 * hold
    point_tpl = template("comb_arc_point.spi")

    def deck_for(pts):
        text = "\n".join(fill(point_tpl, slew=s, load=round(c * 1000, 6), tstep=TSTEP_NS, tstop=tstop,
                               raw=f"p_{i}_{j}.raw", currents=currents, **{"in": pin, "out": out})
                          for i, j, s, c in pts)
        return fill(template("comb_arc.spi"), **base, points=text, **{"in": pin, "out": out},
                    t_rise=f"{T_RISE_NS}n", t_fall=f"{t_fall}n", v_in0=0, v_in1=v_in,
                    static_inputs=_static(v_in, st) + lv_source)
    tag = f"{cell}.{cname}.{pin}-{out}" + (f".when_{state_tag(arc)}" if state else "") + (".reltol" + str(opts["reltol"]) if opts.get("reltol") else "")
    runs = simulate_table(grid, deck_for, Path(net).read_text(), CACHE / "runs" / tag, opts, priority)
    # measurements, re-done from the kept raw files every time
    er, ef = ("fall", "rise") if sense == "negative_unate" else ("rise", "fall")
    frac = {"rise": (SLEW_LO, SLEW_HI), "fall": (SLEW_HI, SLEW_LO)}
    settle = {"rise": 1 - SETTLE, "fall": SETTLE}
    win_r, win_f = T_RISE_NS - 0.1, t_fall - 0.1
    meas_tpl = template("comb_arc.meas")
    names = ["d_in_rise", "d_in_fall", "s_in_rise", "s_in_fall", "q_in_rise", "q_in_fall", "e_in_rise", "e_in_fall"]
    # the second supply's charge over the same windows (a level shifter's LVPWR)
    lv_meas = "" if not lv else (f"\nmeas tran q2_in_rise integ i(VLVPWR) from={win_r}n to={win_f}n\n"
                                 f"meas tran q2_in_fall integ i(VLVPWR) from={win_f}n to={tstop}n")
    names += ["q2_in_rise", "q2_in_fall"] if lv else []
    # the charge of each window's last TAIL_NS: the window may close only once every node has settled
    lv_meas += tail_meas("q_in_rise", "i(VPWR)", win_f) + tail_meas("q_in_fall", "i(VPWR)", tstop)
    names += ["q_in_rise_tail", "q_in_fall_tail"]
    vals = {}
    for pts, d, _ in runs:
        blocks = [(f"p_{i}_{j}.raw", fill(
            meas_tpl, **{"in": pin.lower(), "out": out.lower()}, v50_in=v_in / 2, v50_out=v_out / 2,
            edge_r=er, edge_f=ef, v_from_r=v_out * frac[er][0], v_to_r=v_out * frac[er][1],
            v_from_f=v_out * frac[ef][0], v_to_f=v_out * frac[ef][1], v_settle_r=v_out * settle[er],
            v_settle_f=v_out * settle[ef], t_rise_win=win_r, t_fall_win=win_f, tstop=tstop) + lv_meas)
            for i, j, _, _ in pts]
        got = measure(d, blocks, names)
        vals.update({(i, j): got.get(k, {}) for k, (i, j, _, _) in enumerate(pts)})
    stressed = None
    if lv:
        for _, d_run, _ in runs:
            got = stress.parse((d_run / "bench.log").read_text(), net, cell)
            stressed = got if stressed is None else stress.merge(stressed, got)
    d = runs[0][1].parent
    missing = [ij for ij, v in vals.items() if any(n not in v for n in names[:6])]
    if missing:
        raise DriverowsError(f"{tag}: measurements missing at {missing[:3]} (see {d}.row*/measure.spi): "
                             f"{sorted(set(names) - set(vals[missing[0]]))}")
    # every energy window must close after the output has settled
    # (a settling time ngspice could not find: the output never came within 1 % of its rail)
    late = late_windows(vals, (win_f, tstop))
    if late:
        raise DriverowsError(f"{tag}: the output has not settled inside its energy window at {late[:3]} "
                             f"(windows end {win_f} / {tstop} ns)")
    moving = [(ij, k) for ij, v in vals.items() for k in ("q_in_rise", "q_in_fall")
              if not window_settled(v[k], v.get(f"{k}_tail"))]
    if moving:
        raise DriverowsError(f"{tag}: supply current still flowing at the end of an energy window at {moving[:3]} "
                             f"(more than {TAIL_FRACTION:.1%} of the window's charge in its last {TAIL_NS} ns)")
    return {"arc": arc, "sense": sense, "slews": slews, "loads": loads, "values": vals, "levels": (v_in, v_out, lv),
            "stress": stressed,
            "out_edge_after_rise": er, "ran": any(r for _, _, r in runs), "windows_ns": (win_f, tstop)}


def late_windows(vals, ends):
    """[(point, settling time after the input rise, after the input fall, ns)] of the points of
    {point: measures} whose output settled (e_in_rise / e_in_fall, s) at or after the end of its
    energy window (ends: the input-rise and the input-fall window's end, ns). A settling time
    ngspice could not find (absent: the output never came within 1 % of its rail) or that is
    not a number is late."""
    out = []
    for ij, v in vals.items():
        r, f = v.get("e_in_rise", INF) * 1e9, v.get("e_in_fall", INF) * 1e9
        if not (r < ends[0] and f < ends[1]):      # written so that a NaN is late too
            out.append((ij, r, f))
    return out


TAIL_NS = 1.0           # an energy window's last stretch ...
TAIL_FRACTION = 0.005   # ... may carry at most this share of the window's charge
TAIL_FLOOR_C = 2e-16    # or this much (0.2 fC): ngspice's integral of i(VPWR) in a settled stretch wanders
#                         by up to +-0.08 fC per ns (fa_1 at tt 5 V, 160 fF: signs alternating from one ns
#                         to the next); a 10 fF node still moving 1 % of 3.3 V in the last ns carries 0.33 fC


def tail_meas(name, current, t_end):
    """The measure line of a window's last TAIL_NS charge (name_tail), ending at t_end ns."""
    return f"\nmeas tran {name}_tail integ {current} from={t_end - TAIL_NS}n to={t_end}n"


def window_settled(q_window, q_tail):
    """True when an energy window closed after its last node settled: the charge of its last
    TAIL_NS is within TAIL_FRACTION of the window's (or TAIL_FLOOR_C). A missing tail is False."""
    if q_tail is None:
        return False
    return abs(q_tail) <= TAIL_FRACTION * abs(q_window) + TAIL_FLOOR_C


TIE_LOAD_A = 10e-6    # the DC load a tie's drive is measured at (its spec holds the level at 10 uA)


def run_static(cell, cname, net, opts, pin_states, inputs, leak_stimuli=None, priority=1, tie=None, per_supply=None,
               cap_edges=None):
    """Input capacitance per pin and leakage per input state: ({pin: pF}, [(state, nW)]); the
    capacitance is the mean of the rising and the falling ramp's, `cap_edges` (a dict) gets
    {pin: (rise pF, fall pF)}.
    `pin_states` {pin: {other input: level}} holds the other inputs while one pin's capacitance
    is measured. `leak_stimuli` (sequential cells) gives for each state {pin: PWL text} that
    writes it ('states'), the output's name and expected level per state ('output', 'q') and
    'settle' (t_set, t_stop ns); without it the states are DC levels at the operating point.
    `tie` (output, level) adds a copy of a tie cell whose output carries TIE_LOAD_A at the
    operating point; its output resistance (ohm) is returned third.
    Two decks, so that no copy runs an analysis it does not need: the capacitance copies alone
    in the 10 ns transient (char/static_cap.spi), the leakage (and tie) copies alone at the
    operating point or, for a sequential cell, in the transient that writes each state
    (char/static.spi)."""
    base = common(cell, cname, net, opts)
    vdd, ports = base["vdd"], base["ports"].split()
    v_in, _, lv = domains(cell, cname)   # a level shifter: inputs at their domain, LVPWR per copy
    states = list(itertools.product((0, 1), repeat=len(inputs)))
    cap_inst, cap_meas, inst = [], [], []

    def dut(name, suffix, supply="VPWR"):
        nets = [supply if p == "VPWR" else p if p == "VGND" else f"{p}{suffix}" for p in ports]
        lv_source = [f"VLV{suffix} LVPWR{suffix} 0 {lv}"] if lv else []
        return "\n".join(lv_source + [f"{name} {' '.join(nets)} {cell}"])

    for pin, st in pin_states.items():
        sfx = f"_c{pin}"
        cap_inst += [f"VC_{pin} {pin}{sfx} 0 PWL(0 0 1n 0 3n {v_in} 6n {v_in} 8n 0)", _static(v_in, st, suffix=sfx),
                     dut(f"XC_{pin}", sfx)]
        cap_meas += [f"meas tran qr_{pin} integ i(VC_{pin}) from=0.9n to=5n",
                     f"meas tran qf_{pin} integ i(VC_{pin}) from=5n to=10n"]
    for k, st in enumerate(states):
        sfx = f"_l{k}"
        inst.append(f"VPWR_L{k} VPWR{sfx} 0 {vdd}")
        if leak_stimuli:
            inst += [f"VL_{p}{sfx} {p}{sfx} 0 {pwl}" for p, pwl in leak_stimuli["states"][k].items()]
        else:
            inst.append(_static(v_in, dict(zip(inputs, st)), prefix="VL", suffix=sfx))
        inst.append(dut(f"XL_{k}", sfx, supply=f"VPWR{sfx}"))
    if tie:
        out, level = tie
        inst += [dut("XD", "_d"), f"ID {out}_d 0 DC {TIE_LOAD_A}" if level else f"ID VPWR {out}_d DC {TIE_LOAD_A}"]
    if leak_stimuli:
        t_set, t_stop = leak_stimuli["settle"]
        out = leak_stimuli["output"]
        meas = [f"meas tran leak_{k} avg i(VPWR_L{k}) from={t_stop * 0.9}n to={t_stop}n" for k in range(len(states))]
        meas += [f"meas tran state_{k} find v({out}_l{k}) at={t_stop}n" for k in range(len(states))]
        leak_control = fill(template("static_leak_tran.spi"), t_set=t_set, t_stop=t_stop, t_max=t_stop / 10,
                            t_step=10, meas="\n".join(meas))
    else:
        leak_control = fill(template("static_leak_op.spi"), prints="\n".join(
            [f"let leak_{k} = i(VPWR_L{k})\nprint leak_{k}" for k in range(len(states))]
            + [f"let lvleak_{k} = i(VLV_l{k})\nprint lvleak_{k}" for k in range(len(states)) if lv]
            + ([f"let tie_v = v({tie[0]}_d)\nprint tie_v"] if tie else [])))
    net_text, root = Path(net).read_text(), CACHE / "runs" / f"{cell}.{cname}"
    items = [(fill(template("static.spi"), **base, instances="\n".join(i for i in inst if i),
                   leak_control=leak_control), net_text, f"{root}.static_leak")]
    if pin_states:
        items.append((fill(template("static_cap.spi"), **base, instances="\n".join(i for i in cap_inst if i),
                           cap_meas="\n".join(cap_meas), tstep=TSTEP_NS), net_text, f"{root}.static_cap"))
    runs = simulate_many(items, opts, priority)
    d = " and ".join(str(r) for r, _ in runs)      # where a missing value was looked for
    text = "\n".join((r / "bench.log").read_text() for r, _ in runs)
    val = lambda name: _value(text, name, cell, cname, d)  # noqa: E731
    edges = {pin: (abs(val(f"qr_{pin}")) / v_in * 1e12, abs(val(f"qf_{pin}")) / v_in * 1e12) for pin in pin_states}
    caps = {pin: (r + f) / 2 for pin, (r, f) in edges.items()}
    if cap_edges is not None:
        cap_edges.update(edges)
    # the supply source's current is negative when it delivers power; a level shifter's static
    # power is both supplies'
    leakage = [(dict(zip(inputs, st)), -val(f"leak_{k}") * vdd * 1e9 - (val(f"lvleak_{k}") * lv * 1e9 if lv else 0))
               for k, st in enumerate(states)]
    if per_supply is not None:   # {state index: {supply: nW}}: each supply's share (a level shifter's two)
        per_supply.update({k: {"VPWR": -val(f"leak_{k}") * vdd * 1e9,
                               **({"LVPWR": -val(f"lvleak_{k}") * lv * 1e9} if lv else {})}
                           for k in range(len(states))})
    if leak_stimuli:   # the leakage belongs to the state the stimulus meant to write
        wrong = [(k, leak_stimuli["q"][k], val(f"state_{k}")) for k in range(len(states))
                 if not state_written(val(f"state_{k}"), vdd, leak_stimuli["q"][k])]
        if wrong:
            raise DriverowsError(f"{cell} {cname}: leakage states not written (state, Q wanted, Q got): {wrong}")
    if tie:
        v = val("tie_v")
        return caps, leakage, ((vdd - v) if tie[1] else v) / TIE_LOAD_A
    return caps, leakage


STATE_MARGIN = 0.1    # a leakage state is written when Q sits within 10 % of VPWR of its rail


def state_written(v_q, vdd, q):
    """True when a sequential cell's output v_q (V) holds the bit q (0 / 1) a leakage stimulus
    meant to write: within STATE_MARGIN x vdd of its rail (a NaN is not written)."""
    return abs(v_q - vdd * q) <= STATE_MARGIN * vdd


def round_down(x, sig=4):
    """x > 0 rounded down to `sig` significant digits (a limit written never above what was found)."""
    import math
    e = math.floor(math.log10(x)) - sig + 1
    return math.floor(round(x / 10 ** e, 6)) * 10 ** e


TIE_LOAD_STEPS = (0.25, 0.5, 0.75, 1.0)   # loads run, times the R_out estimate of the limit


def tie_limit(cell, cname, net, opts, out, level, r_out, priority=1):
    """A tie output's max_capacitance (pF): the load its output charges from the opposite rail
    with a 20-80 % transition equal to the library's largest (axes), from transients at
    TIE_LOAD_STEPS times the estimate slew / (ln 4 R_out), interpolated between the two that
    bracket it; rounded down to 4 significant digits. ({'cap', 'loads', 'transitions'} in pF, ns.)"""
    import math
    base = common(cell, cname, net, opts)
    vdd = base["vdd"]
    limit = axes(1)[0][-1]
    est = limit * 1e-9 / (math.log(4) * r_out)
    loads = [est * k * 1e12 for k in TIE_LOAD_STEPS]
    edge = "rise" if level else "fall"
    lo, hi = (SLEW_LO, SLEW_HI) if level else (SLEW_HI, SLEW_LO)
    tstop = 20 * limit
    points = "\n".join(
        f"alterparam load={c * 1000:.6g}f\nreset\ntran {TSTEP_NS}n {tstop}n\n"
        f"meas tran tie_s{k} trig v({out}) val={vdd * lo} {edge}=1 targ v({out}) val={vdd * hi} {edge}=1"
        for k, c in enumerate(loads))
    deck = fill(template("tie_limit.spi"), **base, out=out, v_start=0 if level else vdd, points=points)
    (d, _), = simulate_many([(deck, Path(net).read_text(), CACHE / "runs" / f"{cell}.{cname}.tie_limit")], opts,
                            priority)
    text = (d / "bench.log").read_text()
    tr = [_value(text, f"tie_s{k}", cell, cname, d) * 1e9 for k in range(len(loads))]
    cap = tie_crossing(loads, tr, limit, f"{cell} {cname}: {out}'s", f" (see {d}/bench.log)")
    return {"cap": cap, "loads": loads, "transitions": tr}


def tie_crossing(loads, transitions, limit, what="tie", where=""):
    """The load (pF) at which a tie output's transition reaches `limit` (ns), linear between the
    first two runs that bracket it (the lower at or below the limit, the next above it),
    rounded down to 4 significant digits. No such pair is a DriverowsError."""
    tr = transitions
    for k in range(len(loads) - 1):
        if tr[k] <= limit < tr[k + 1]:
            c = loads[k] + (limit - tr[k]) * (loads[k + 1] - loads[k]) / (tr[k + 1] - tr[k])
            return round_down(c)
    raise DriverowsError(f"{what} transition {tr} ns over loads {loads} pF does not cross "
                         f"{limit} ns between two of them{where}")


def _value(text, name, cell, cname, d):
    import re
    m = re.search(rf"^{name}\s*=\s*([-+0-9.eE]+)", text, re.M | re.I)   # ngspice lowercases names
    if not m:
        raise DriverowsError(f"{cell} {cname}: {name} not measured (see bench.log in {d})")
    return float(m.group(1))
