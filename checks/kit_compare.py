"""Our cells next to the kit's thick-oxide library (sky130_fd_sc_hvl), tt 3.3 V 25 C.

Reads our tt Liberty (lib/drvhv__tt_025C_3v30.lib, through driverows.characterise.liberty.parse)
and the hvl figures kept in tests/fixtures/hvl_figures.yaml (each with its repository, commit and
file), applies the same definitions to both, and writes reports/kit_compare.md:

- area: the Liberty `area` (ours: equal to the LEF SIZE; hvl: lib.json `area`, equal to its LEF).
- worst delay at (0.2 ns, 10 fF) and (0.2 ns, 50 fF): bilinear interpolation in each table
  (input transition x load), the largest of cell_rise and cell_fall over every timing arc to an
  output (flop and latch: CLK/GATE -> Q, D -> Q, RESET_B -> Q; no constraint arcs).
- internal energy per cycle: rise_power + fall_power at (0.2 ns, 10 fF) of one arc, the mean over
  the cell's internal_power arcs that carry both (an arc split by `when` into states, as a
  non-unate one: the mean over its states that carry both); flop and latch: the clock -> Q arc
  only. The sum of one output rise and one output fall is one full cycle; it does not depend on
  how a library splits the load's C*V^2 between the two (hvl books +C*V^2/2 on the rise and
  -C*V^2/2 on the fall, ours books it outside the internal energy).
- clock-pin energy per idle cycle (flop and latch): rise_power + fall_power of the clock pin's own
  internal_power (1-D over the pin's input transition; CLK, GATE or GATE_N) at 0.2 ns, linear
  between the two index points either side; ours: a group with `when` (the opening edge while Q
  stays) counts with its value as is. A Liberty (or fixture entry) without it is an error naming
  the cell, never a zero.
- input capacitance: the largest `capacitance` over the cell's input pins (pF).
- leakage: cell_leakage_power (ours nW; hvl uW, converted to nW).
- flop: CLK -> Q worst delay at both points; setup + hold of D = max(setup rise, setup fall) +
  max(hold rise, hold fall) at (0.4 ns CLK transition, 0.4 ns D transition), the middle point of
  our 3 x 3 constraint table (bilinear in hvl's 11 x 11); clock-pin capacitance (dfrtp CLK,
  dlxtp GATE).

How the clock's energy is booked, and why a flop's energy figure stays the clock -> Q arc: hvl's
clock-pin tables are `hidden_pwr_template11` tables, the energy of a clock edge that moves no
output, and the edge that moves Q is whole in the clock -> Q arc, clock edge included: at
(0.216 ns, 0 fF) dfrtp_1's CLK -> Q rise_power / fall_power are 0.1133 / 0.1205 pJ against CLK's
hidden rise_power 0.0950 pJ, i.e. the idle edge plus 0.018 / 0.026 pJ, about one latch flipping
(D's hidden power 0.0028 / 0.0248 pJ); dfxtp_1 the same (0.1006 / 0.1161 against 0.0834; D
0.0018 / 0.0261) (lib.json files of the fixture's sources). Were the arc only the Q change, that
change would cost more than the whole clock edge. Ours books the same way: the clock -> Q arc's
window holds the edge that moves Q, the clock pin holds the idle opening edge (`when` Q stays)
and the closing edge. Adding the idle cycle to the arc would count the opening edge twice on both
sides, so the energy figure is the clock -> Q arc alone on both sides and the clock-pin energy
per idle cycle is a figure of its own, beside it in the flop and latch tables. (hvl's pin tables
carry no `when`, so a power tool also adds the hidden rising edge on an edge that moves Q: a
property of that Liberty in a tool, not of the figures compared here.)

Geomeans are over the cells that have hvl figures in the fixture; the report lists any cell whose
figures are not in the fixture. Usage: python -m checks.kit_compare [--check]
"""
import argparse
import math
import sys
from pathlib import Path

import yaml

from driverows import ROOT
from driverows.characterise.liberty import lib_path, parse
from driverows.files import write_atomic

CORNER = "tt_025C_3v30"
FIXTURE = ROOT / "tests" / "fixtures" / "hvl_figures.yaml"
REPORT = ROOT / "reports" / "kit_compare.md"
SLEW = 0.2
LOADS = (0.010, 0.050)
E_LOAD = 0.010
CONSTRAINT_POINT = (0.4, 0.4)
# the 17 cells of the same function and drive in both libraries (hvl name: ours)
PAIRS = {
    "inv_1": "drvhv_inv_1", "inv_2": "drvhv_inv_2", "inv_4": "drvhv_inv_4", "inv_8": "drvhv_inv_8",
    "inv_16": "drvhv_inv_16", "buf_2": "drvhv_buf_2", "buf_4": "drvhv_buf_4", "buf_8": "drvhv_buf_8",
    "buf_16": "drvhv_buf_16", "nand2_1": "drvhv_nand2_1", "nor2_1": "drvhv_nor2_1",
    "nand3_1": "drvhv_nand3_1", "a21oi_1": "drvhv_aoi21_1", "o21ai_1": "drvhv_oai21_1",
    "mux2_1": "drvhv_mux2_1", "dfrtp_1": "drvhv_dfrtp_1", "dlxtp_1": "drvhv_dlxtp_1"}
# the second and third releases' cells with an hvl counterpart of the same function and drive,
# compared in a table and geomean of their own (the 17 above keep the comparison's targets)
LATER = {
    "and2_1": "drvhv_and2_1", "and3_1": "drvhv_and3_1", "or2_1": "drvhv_or2_1", "or3_1": "drvhv_or3_1",
    "nor3_1": "drvhv_nor3_1", "a21o_1": "drvhv_a21o_1", "o21a_1": "drvhv_o21a_1", "a22oi_1": "drvhv_a22oi_1",
    "o22ai_1": "drvhv_o22ai_1", "xor2_1": "drvhv_xor2_1", "xnor2_1": "drvhv_xnor2_1", "mux4_1": "drvhv_mux4_1",
    "dfxtp_1": "drvhv_dfxtp_1", "sdfrtp_1": "drvhv_sdfrtp_1", "dfstp_1": "drvhv_dfstp_1"}
# not compared: dfrbp_1, whose hvl clock energy is booked on Q and Q_N apart (Q's share negative),
# so a per-arc energy figure has nothing to stand beside ours (the whole cycle on Q)
CLOCK = {"drvhv_dfrtp_1": "CLK", "drvhv_dlxtp_1": "GATE", "drvhv_dfxtp_1": "CLK", "drvhv_sdfrtp_1": "CLK",
         "drvhv_dfstp_1": "CLK"}
TARGETS = [("area", 1.85), ("energy", 1.25), ("delay10", 1.0), ("delay50", 1.0)]
# targets of one flop's or latch's ratio ours / hvl: dfrtp CLK -> Q at 10 / 50 fF, dfrtp setup + hold,
# the clock-pin capacitance of dfrtp (CLK) and dlxtp (GATE)
FLOP_TARGETS = [("clkq10", 1.0), ("clkq50", 1.0), ("setup_hold", 1.2), ("clock_cap", 1.5)]
AREA_RATIO_MAX = 2.4      # no one cell's area ratio ours / hvl above this


def _bracket(axis, x):
    """Index i with axis[i] <= x <= axis[i+1] (the end pair when x lies outside: extrapolation)."""
    for i in range(len(axis) - 1):
        if axis[i] <= x <= axis[i + 1]:
            return i
    return 0 if x < axis[0] else len(axis) - 2


def bilinear(index_1, index_2, values, x, y):
    """Bilinear interpolation of a Liberty table (index_1 rows, index_2 columns) at (x, y)."""
    i, j = _bracket(index_1, x), _bracket(index_2, y)
    x0, x1, y0, y1 = index_1[i], index_1[i + 1], index_2[j], index_2[j + 1]
    tx, ty = (x - x0) / (x1 - x0), (y - y0) / (y1 - y0)
    v = values
    return ((1 - tx) * (1 - ty) * v[i][j] + tx * (1 - ty) * v[i + 1][j]
            + (1 - tx) * ty * v[i][j + 1] + tx * ty * v[i + 1][j + 1])


def _at(table, x, y):
    return bilinear(table["index_1"], table["index_2"], table["values"], x, y)


def linear(index_1, values, x):
    """Linear interpolation of a 1-D Liberty table at x (extrapolated from the end pair outside)."""
    i = _bracket(index_1, x)
    t = (x - index_1[i]) / (index_1[i + 1] - index_1[i])
    return (1 - t) * values[i] + t * values[i + 1]


def clock_idle_energy(tables, who):
    """rise_power + fall_power at SLEW of a clock pin's 1-D tables {rise_power, fall_power: {index_1,
    values}} (pJ); a missing table is an error naming `who`."""
    missing = [k for k in ("rise_power", "fall_power") if k not in (tables or {})]
    if missing:
        raise ValueError(f"{who}: no clock-pin internal_power {' / '.join(missing)}")
    return sum(linear(tables[k]["index_1"], tables[k]["values"], SLEW) for k in ("rise_power", "fall_power"))


def arc_energy(states):
    """One arc's energy: rise_power + fall_power at (SLEW, E_LOAD) of each state (a dict with both
    tables; one state for an arc not split by `when`), the mean over the states that carry both;
    None when none does (an arc booked on one edge only, as a clear or preset arc)."""
    both = [_at(st["rise_power"], SLEW, E_LOAD) + _at(st["fall_power"], SLEW, E_LOAD) for st in states
            if st.get("rise_power") and st.get("fall_power")]
    return sum(both) / len(both) if both else None


def _figures(who, area, leak_nw, pincap, delay_arcs, energy_arcs, clock=None, constraints=None, clock_idle=None):
    """Figures of one cell from generic tables: delay_arcs [(related, {cell_rise, cell_fall})],
    energy_arcs [[state {rise_power, fall_power}]] (one list of states per arc), constraints
    {timing_type: {rise/fall_constraint}}; every table is {index_1, index_2, values}; clock_idle
    the clock-pin energy per idle cycle (pJ)."""
    f = {"area": area, "leakage": leak_nw, "cap": max(pincap.values())}
    for name, load in zip(("delay10", "delay50"), LOADS):
        f[name] = max(_at(t, SLEW, load) for _, tabs in delay_arcs for t in
                      (tabs["cell_rise"], tabs["cell_fall"]) if t)
    energies = [e for e in (arc_energy(states) for states in energy_arcs) if e is not None]
    if not energies:
        raise ValueError(f"{who}: no internal_power arc with both rise_power and fall_power")
    f["energy"] = sum(energies) / len(energies)
    if clock:
        f["clock_cap"] = pincap[clock]
        f["clock_idle"] = clock_idle
        for name, load in zip(("clkq10", "clkq50"), LOADS):
            f[name] = max(_at(t, SLEW, load) for rel, tabs in delay_arcs if rel == clock
                          for t in (tabs["cell_rise"], tabs["cell_fall"]) if t)
    if constraints:
        x, y = CONSTRAINT_POINT
        worst = lambda tt: max(_at(t, x, y) for t in constraints[tt].values())
        f["setup"], f["hold"] = worst("setup_rising"), worst("hold_rising")
        f["setup_hold"] = f["setup"] + f["hold"]
    return f


def _ours_energy_arcs(c, cell, clock):
    """[[state tables]] per internal_power arc of our cell; a flop or latch: its clock -> Q arc only.
    An arc with `when` groups (a non-unate arc) is one arc of several states; an arc with both a
    plain group and `when` groups has no single definition and is an error."""
    t = lambda p: {"index_1": p["slews"], "index_2": p["loads"], "values": p["values"]}
    plain, states = {}, {}
    for (out, rel, kind), p in c.get("power", {}).items():
        plain.setdefault((out, rel), {})[kind] = t(p)
    for (out, rel, when, kind), p in c.get("power_when", {}).items():
        states.setdefault((out, rel), {}).setdefault(when, {})[kind] = t(p)
    both = sorted(set(plain) & set(states))
    if both:
        raise ValueError(f"{cell}: internal_power of {both} both with and without `when`")
    arcs = {k: [v] for k, v in plain.items()}
    arcs.update({k: list(v.values()) for k, v in states.items()})
    if clock:
        if ("Q", clock) not in arcs:
            raise ValueError(f"{cell}: no internal_power on Q related to {clock}")
        return [arcs[("Q", clock)]]
    return list(arcs.values())


def ours_figures(lib, cell):
    c = lib[cell]
    tab = lambda key, name, rows: ({"index_1": c["axes"][key][name][0], "index_2": c["axes"][key][name][1],
                                    "values": rows} if name in c["axes"][key] else None)
    delay_arcs = []
    for out, groups in c["pins"].items():
        for rel, tables in groups.items():
            delay_arcs.append((rel, {n: tab((out, rel), n, tables.get(n)) for n in ("cell_rise", "cell_fall")}))
    clock = CLOCK.get(cell)
    idle = (clock_idle_energy(c.get("pin_power", {}).get(clock), f"{cell} (our Liberty, pin {clock})")
            if clock else None)
    cons = None
    if clock == "CLK":
        cons = {tt: {n: {"index_1": c["axes"][key][n][0], "index_2": c["axes"][key][n][1], "values": rows}
                     for n, rows in tabs.items()}
                for key, tabs in c["constraints"].items() if key[0] == "D" for tt in [key[2]]}
    return _figures(cell, c["area"], c["cell_leakage"], c["pincap"], delay_arcs, _ours_energy_arcs(c, cell, clock),
                    clock, cons, idle)


def hvl_figures(entry, cell):
    delay_arcs = [(a["related_pin"], {n: a["tables"].get(n) for n in ("cell_rise", "cell_fall")})
                  for a in entry["arcs"]]
    clock = CLOCK.get(cell)
    if clock and entry.get("clock_pin") != clock:
        raise ValueError(f"hvl {cell}: clock pin {entry.get('clock_pin')!r}, expected {clock!r}")
    # one arc per (output, related pin); the states of an arc split by `when` that carry power tables
    energy = {}
    for a in entry["arcs"]:
        if (not clock or a["related_pin"] == clock) and ("rise_power" in a["tables"] or "fall_power" in a["tables"]):
            energy.setdefault((a.get("pin"), a["related_pin"]), []).append(a["tables"])
    idle = clock_idle_energy(entry.get("clock_pin_power"), f"hvl counterpart of {cell} (fixture, pin {clock})") \
        if clock else None
    cons = ({c["timing_type"]: c["tables"] for c in entry.get("constraints", []) if c.get("pin", "D") == "D"}
            if clock == "CLK" else None)
    return _figures(f"hvl counterpart of {cell}", entry["area"], entry["cell_leakage_power_uW"] * 1000.0,
                    entry["pin_capacitance"], delay_arcs, list(energy.values()), clock, cons, idle)


def _ratio(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"kit_compare: {what} is {value!r}, not a ratio")
    return float(value)


def target_met(figure, ratio):
    """Whether a ratio ours / hvl meets our comparison's target for `figure` (a geomean of TARGETS
    or a flop's or latch's figure of FLOP_TARGETS): at most the target. A figure without a target,
    or a ratio that is not a finite number, is an error."""
    targets = {**dict(TARGETS), **dict(FLOP_TARGETS)}
    if figure not in targets:
        raise ValueError(f"kit_compare: no target for {figure!r}")
    return _ratio(ratio, figure) <= targets[figure]


def cells_above(ratios, limit=None):
    """The cells of {cell: area ratio ours / hvl} above AREA_RATIO_MAX (or `limit`), in order; an
    empty mapping or a ratio that is not a finite number is an error."""
    limit = AREA_RATIO_MAX if limit is None else limit
    if not ratios:
        raise ValueError("kit_compare: no cell area ratio to judge")
    return [c for c, r in ratios.items() if _ratio(r, f"{c} area ratio") > limit]


def geomean(xs):
    return math.exp(sum(math.log(x) for x in xs) / len(xs)) if xs else float("nan")


def _rows(lib, fixture, pairs):
    rows, missing = [], []
    for hname, ours in pairs.items():
        entry = fixture["cells"].get(hname)
        if entry is None:
            missing.append(hname)
            continue
        if entry["ours"] != ours:
            raise ValueError(f"fixture maps hvl {hname} to {entry['ours']}, expected {ours}")
        rows.append((hname, ours, ours_figures(lib, ours), hvl_figures(entry, ours)))
    return rows, missing


def _geo(rows):
    return {k: geomean([o[k] / h[k] for _, _, o, h in rows]) for k in
            ("area", "delay10", "delay50", "energy", "cap", "leakage")}


def compare(lib, fixture):
    """{'rows': [(hvl name, ours, ours figures, hvl figures)], 'missing': [hvl names], 'geo': {figure: x},
    'later', 'later_missing', 'later_geo': the same for LATER}"""
    rows, missing = _rows(lib, fixture, PAIRS)
    later, later_missing = _rows(lib, fixture, LATER)
    return {"rows": rows, "missing": missing, "geo": _geo(rows), "later": later, "later_missing": later_missing,
            "later_geo": _geo(later)}


def _f(x, nd=3):
    return f"{x:.{nd}g}" if abs(x) >= 1e-3 or x == 0 else f"{x:.2e}"


def largest_area_ratio(rows):
    """The row [(hvl name, our cell, ours, hvl)] whose area ratio ours / hvl is the largest (the
    first of equal ones), which the report quotes; None for no row."""
    return max(rows, key=lambda r: r[2]["area"] / r[3]["area"]) if rows else None


def render(result, fixture):
    rows, geo = result["rows"], result["geo"]
    out = ["# Our cells next to sky130_fd_sc_hvl (tt, 3.3 V, 25 C)", "",
           "Generated by `make compare` (`python -m checks.kit_compare`) from `lib/drvhv__tt_025C_3v30.lib` and",
           "`tests/fixtures/hvl_figures.yaml` (hvl figures read from google/skywater-pdk-libs-sky130_fd_sc_hvl,",
           "per-cell `*__tt_025C_3v30.lib.json`, repository, commit and file of each cell in the fixture).", "",
           "Definitions (the same for both libraries): **area** in um2; **delay** = the worst of cell_rise and",
           "cell_fall over every timing arc to an output, bilinear in the table at 0.2 ns input transition and",
           "10 fF / 50 fF; **energy** = rise_power + fall_power (one output cycle, pJ) at (0.2 ns, 10 fF), the",
           "mean over the internal_power arcs that carry both (an arc split by `when`: the mean over its",
           "states; flop/latch: the clock -> Q arc); **cap** = the largest input-pin capacitance (fF);",
           "**leak** = cell_leakage_power (nW); **clock-pin energy per idle cycle** (flop/latch) = rise_power +",
           "fall_power of the clock pin's own internal_power at 0.2 ns clock transition (pJ; ours: the opening",
           "edge's group, `when` Q stays, as it is). Ratios are ours / hvl. Both libraries measure",
           "transitions 20-80 % and delays at 50 % (hvl additionally declares slew_derate_from_library 0.75,",
           "which does not change its table values).", "",
           "Both libraries book the clock the same way, so a flop's or latch's **energy** stays its clock -> Q",
           "arc: the arc holds the whole edge that moves Q, clock edge included, and the clock pin holds the",
           "edges that move no output. hvl's clock-pin tables are `hidden_pwr_template11` tables (energy of",
           "an edge that moves no output), and its CLK -> Q arc exceeds them by about one latch flipping: at",
           "(0.216 ns, 0 fF) dfrtp_1's CLK -> Q rise_power / fall_power are 0.1133 / 0.1205 pJ against CLK's",
           "0.0950 pJ rise_power, D's own 0.0028 / 0.0248 pJ (dfxtp_1: 0.1006 / 0.1161 against 0.0834; D",
           "0.0018 / 0.0261; the lib.json files under Sources). Ours: the arc's energy window holds the edge",
           "that moves Q; the clock pin's opening edge is booked `when` Q stays. Adding the idle cycle to the",
           "arc would count the opening edge twice on both sides; the clock-pin energy per idle cycle is its",
           "own figure in the flop and latch tables. (hvl's clock-pin tables carry no `when`: a power tool",
           "adds its rising edge also on an edge that moves Q.)", ""]
    out += ["Each value column reads ours / hvl; each ratio is ours / hvl; the cell column names our cell, then",
            "the hvl cell it is compared with.", "",
            "| cell (ours / hvl) | area um2 (ours / hvl) | ratio | delay@10fF ns (ours / hvl) | ratio | "
            "delay@50fF ns (ours / hvl) | ratio | energy pJ (ours / hvl) | ratio | cap fF (ours / hvl) | ratio | "
            "leak nW (ours / hvl) | ratio |",
            "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for hname, ours, o, h in rows:
        cells = [f"{ours.removeprefix('drvhv_')} / {hname}"]
        for k, scale in (("area", 1), ("delay10", 1), ("delay50", 1), ("energy", 1), ("cap", 1000), ("leakage", 1)):
            cells += [f"{_f(o[k] * scale)} / {_f(h[k] * scale)}", f"{o[k] / h[k]:.2f}"]
        out.append("| " + " | ".join(cells) + " |")
    n = len(rows)
    out += ["", f"## Geomeans (ours / hvl) over {n} of the {len(PAIRS)} cells", "",
            "| figure | geomean | target | met |", "|---|---|---|---|"]
    tgt = dict(TARGETS)
    for k, label in (("area", "area"), ("energy", "internal energy per cycle"), ("delay10", "worst delay @ 10 fF"),
                     ("delay50", "worst delay @ 50 fF"), ("cap", "input capacitance"), ("leakage", "leakage")):
        t = tgt.get(k)
        out.append(f"| {label} | {geo[k]:.3f} | {'<= ' + str(t) if t else '-'} | "
                   f"{('yes' if target_met(k, geo[k]) else 'no') if t else '-'} |")
    worst_area = largest_area_ratio(rows)
    if worst_area:
        r = worst_area[2]["area"] / worst_area[3]["area"]
        ratios = {hn: o["area"] / h["area"] for hn, _, o, h in rows}
        above = [f"{hn} {ratios[hn]:.2f}" for hn in cells_above(ratios)]
        out.append(f"| largest cell area ratio | {r:.2f} ({worst_area[0]}) | no cell above {AREA_RATIO_MAX} | "
                   f"{'yes' if not above else 'no: ' + ', '.join(above)} |")
    seq = {hn: (o, h) for hn, _, o, h in rows if "clock_cap" in o}
    out += ["", "## Flop and latch", "",
            "| figure | ours | hvl | ratio | target | met |", "|---|---|---|---|---|---|"]
    if "dfrtp_1" in seq:
        o, h = seq["dfrtp_1"]
        for k, label in (("clkq10", "dfrtp CLK -> Q @ (0.2 ns, 10 fF), ns"), ("clkq50", "dfrtp CLK -> Q @ (0.2 ns, 50 fF), ns")):
            out.append(f"| {label} | {_f(o[k])} | {_f(h[k])} | {o[k] / h[k]:.2f} | <= {dict(FLOP_TARGETS)[k]} | "
                       f"{'yes' if target_met(k, o[k] / h[k]) else 'no'} |")
        out.append(f"| dfrtp setup (D, worst edge) @ (0.4 ns, 0.4 ns), ns | {_f(o['setup'])} | {_f(h['setup'])} | - | - | - |")
        out.append(f"| dfrtp hold (D, worst edge) @ (0.4 ns, 0.4 ns), ns | {_f(o['hold'])} | {_f(h['hold'])} | - | - | - |")
        r = o["setup_hold"] / h["setup_hold"]
        out.append(f"| dfrtp setup + hold, ns | {_f(o['setup_hold'])} | {_f(h['setup_hold'])} | {r:.2f} | "
                   f"<= {dict(FLOP_TARGETS)['setup_hold']} | {'yes' if target_met('setup_hold', r) else 'no'} |")
        out.append(f"| dfrtp CLK energy per idle cycle (rise + fall @ 0.2 ns), pJ | {_f(o['clock_idle'])} | "
                   f"{_f(h['clock_idle'])} | {o['clock_idle'] / h['clock_idle']:.2f} | - | - |")
    if "dlxtp_1" in seq:
        o, h = seq["dlxtp_1"]
        for k, load in (("clkq10", "10"), ("clkq50", "50")):
            out.append(f"| dlxtp GATE -> Q @ (0.2 ns, {load} fF), ns | {_f(o[k])} | {_f(h[k])} | {o[k] / h[k]:.2f} | - | - |")
        out.append(f"| dlxtp GATE energy per idle cycle (rise + fall @ 0.2 ns), pJ | {_f(o['clock_idle'])} | "
                   f"{_f(h['clock_idle'])} | {o['clock_idle'] / h['clock_idle']:.2f} | - | - |")
    for hn, pin in (("dfrtp_1", "CLK"), ("dlxtp_1", "GATE")):
        if hn in seq:
            o, h = seq[hn]
            r = o["clock_cap"] / h["clock_cap"]
            out.append(f"| {hn.split('_')[0]} {pin} capacitance, fF | {_f(o['clock_cap'] * 1000)} | "
                       f"{_f(h['clock_cap'] * 1000)} | {r:.2f} | <= {dict(FLOP_TARGETS)['clock_cap']} | "
                       f"{'yes' if target_met('clock_cap', r) else 'no'} |")
    later = result.get("later") or []
    if later:
        out += ["", f"## Second and third release ({len(later)} of the {len(LATER)} cells with an hvl counterpart)", "",
                "The same figures for the cells of the second and third releases; their geomeans stand apart from the 17 above,",
                "which carry the comparison's targets.", "",
                "| cell (ours / hvl) | area um2 | ratio | delay@10fF ns | ratio | delay@50fF ns | ratio | energy pJ | ratio "
                "| cap fF | ratio | leak nW | ratio |", "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
        for hname, ours, o, h in later:
            cells = [f"{ours.removeprefix('drvhv_')} / {hname}"]
            for k, scale in (("area", 1), ("delay10", 1), ("delay50", 1), ("energy", 1), ("cap", 1000), ("leakage", 1)):
                cells += [f"{_f(o[k] * scale)} / {_f(h[k] * scale)}", f"{o[k] / h[k]:.2f}"]
            out.append("| " + " | ".join(cells) + " |")
        lg = result["later_geo"]
        out += ["", "| figure | geomean (ours / hvl) |", "|---|---|"]
        out += [f"| {label} | {lg[k]:.3f} |" for k, label in (
            ("area", "area"), ("energy", "internal energy per cycle"), ("delay10", "worst delay @ 10 fF"),
            ("delay50", "worst delay @ 50 fF"), ("cap", "input capacitance"), ("leakage", "leakage"))]
        flops = [(hn, o, h) for hn, _, o, h in later if "setup_hold" in o]
        if flops:
            out += ["", "| flop | CLK -> Q @ 10 fF ns (ours / hvl) | @ 50 fF | setup + hold (D) @ (0.4, 0.4) ns | "
                    "CLK cap fF | CLK energy per idle cycle pJ (ours / hvl) | ratio |", "|---|---|---|---|---|---|---|"]
            out += [f"| {hn} | {_f(o['clkq10'])} / {_f(h['clkq10'])} | {_f(o['clkq50'])} / {_f(h['clkq50'])} | "
                    f"{_f(o['setup_hold'])} / {_f(h['setup_hold'])} | {_f(o['clock_cap'] * 1000)} / "
                    f"{_f(h['clock_cap'] * 1000)} | {_f(o['clock_idle'])} / {_f(h['clock_idle'])} | "
                    f"{o['clock_idle'] / h['clock_idle']:.2f} |" for hn, o, h in flops]
    if result["missing"]:
        out += ["", "## Cells without hvl figures", "",
                "Their figures were not extracted into the fixture (each needs several read_file pages of its",
                "lib.json through the search tool); they are left out of the geomeans above: "
                + ", ".join(result["missing"]) + "."]
    out += ["", "## Sources", "", "| hvl cell | repository | commit | file |", "|---|---|---|---|"]
    for hname, _, _, _ in rows + later:
        s = fixture["cells"][hname]["source"]
        out.append(f"| {hname} | {s['repo']} | {s['commit'][:12]} | {s['file']} |")
    return "\n".join(out) + "\n"


def build(lib_file=None, fixture_file=None):
    lib = parse(lib_file or lib_path(CORNER))
    fixture = yaml.safe_load(Path(fixture_file or FIXTURE).read_text())
    result = compare(lib, fixture)
    return result, render(result, fixture)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--report", default=str(REPORT))
    ap.add_argument("--check", action="store_true", help="only compare with the committed report (exit 1 if stale)")
    a = ap.parse_args(argv)
    try:
        _, text = build()
    except ValueError as e:          # a figure missing on one side: no report, never a zero
        print(f"error: kit_compare: {e}", file=sys.stderr)
        return 2
    if a.check:
        same = Path(a.report).exists() and Path(a.report).read_text() == text
        print("kit_compare: report up to date" if same else "kit_compare: report is stale (run make compare)")
        return 0 if same else 1
    write_atomic(Path(a.report), text)
    print(f"kit_compare: wrote {a.report}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
