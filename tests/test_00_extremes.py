"""Every worst, least or greatest value that a check judges, a report or datasheet quotes or the
Liberty holds (docs/gates.yaml `extremes:`) is computed here on unequal inputs given in both
orders, each in a fresh interpreter; and each has a planted fault (tests/faults/minmax_<name>.patch,
a deliberate test bug exchanging min and max in that one place) that must make the same case
fail with an AssertionError in a patched copy of the tree. A case that passes on the patched
copy, or fails there for any other reason (an import error, a crash), fails its test."""
import os
import subprocess
import sys

import pytest

from conftest import ROOT
from test_06b_faults import run_in_copy, tree_copy

# A 7 x 7 Liberty table filled with one value (the views read POINT, the checks interpolate).
PRELUDE = "T = lambda v: [[v] * 7 for _ in range(7)]\n"

# A GDS of tap rows for the tap check's cases: a synthetic drvhv_tap (no build needed).
TAPS = '''
import klayout.db as db
from checks import taps
from driverows.tech import load_layers
LM = load_layers()

def block(path, rows, ndiff=()):
    """A GDS (top cell 'top') of rows of a synthetic drvhv_tap (a p-tap at y 0.5-1.0 um, an
    n-tap in an nwell at y 3.0-3.5 um): rows {row: [x of each tap]}; ndiff [(row, x0, x1)]."""
    ly = db.Layout()
    ly.dbu = 0.001
    put = lambda cell, name, *b: cell.shapes(ly.layer(*LM[(name, "drawing")])).insert(db.DBox(*b))
    tap = ly.create_cell(taps.TAP_CELL)
    put(tap, "tap", 0.0, 0.5, 0.5, 1.0)
    put(tap, "psdm", -0.1, 0.4, 0.6, 1.1)
    put(tap, "nwell", -0.2, 2.5, 0.7, 4.0)
    put(tap, "tap", 0.0, 3.0, 0.5, 3.5)
    put(tap, "nsdm", -0.1, 2.9, 0.6, 3.6)
    top = ly.create_cell("top")
    for row, xs in rows.items():
        for x in xs:
            top.insert(db.DCellInstArray(tap.cell_index(), db.DTrans(x, row * 5.0)))
    for row, x0, x1 in ndiff:
        put(top, "diff", x0, row * 5.0 + 0.5, x1, row * 5.0 + 1.0)
        put(top, "nsdm", x0 - 0.1, row * 5.0 + 0.4, x1 + 0.1, row * 5.0 + 1.1)
    ly.write(str(path))
    return path
'''

CASES = {
    # the slowest state of a non-unate arc and the data pattern a constraint needs most: the
    # Liberty's default groups and constraint entries (worst_table builds on it)
    "runner_worst_row": ("minmax_runner_worst_row.patch", """
from driverows.characterise.runner import worst_row, worst_table
a, b = ("when_A", [1.0, 3.0]), ("when_B", [2.0, 0.5])
for rows in ([a, b], [b, a]):
    assert worst_row(rows) == ([2.0, 3.0], ["when_B", "when_A"]), worst_row(rows)
ta, tb = ("p0", [[1.0, 4.0]]), ("p1", [[2.0, 3.0]])
for tabs in ([ta, tb], [tb, ta]):
    assert worst_table(tabs) == ([[2.0, 4.0]], [["p1", "p0"]]), worst_table(tabs)
"""),
    # max_capacitance: the least load at which any transition row reaches max_transition
    "liberty_table_limit": ("minmax_liberty_table_limit.patch", """
from driverows.characterise.liberty import table_limit
loads = [0.01, 0.02, 0.04]
early, late = [[0.5, 1.5, 3.0]], [[0.2, 0.6, 1.4]]      # reach 1.0 ns at 0.015 and at 0.03 pF
for tabs in ([early, late], [late, early]):
    cap = table_limit(loads, tabs, 1.0, "case")
    assert abs(cap - 0.015) < 1e-9, cap
two_rows = [[0.2, 0.6, 1.4], [0.5, 1.5, 3.0]]
for rows in (two_rows, two_rows[::-1]):
    assert abs(table_limit(loads, [rows], 1.0, "case") - 0.015) < 1e-9
"""),
    # a pin whose rise and fall capacitance differ states the larger as its capacitance
    "liberty_cap_lines": ("minmax_liberty_cap_lines.patch", """
from driverows.characterise.liberty import CAP_AGREE, cap_lines
small, large = 0.002, 0.002 * (1 + 4 * CAP_AGREE)
for r, f in ((small, large), (large, small)):
    got = float(cap_lines(r, f)[0].split(":")[1].strip(" ;"))
    assert abs(got - large) < 1e-9, (r, f, got)
"""),
    # a Monte Carlo run's main-arc delay: the slower output edge
    "montecarlo_worse_edge": ("minmax_montecarlo_worse_edge.patch", """
from driverows.characterise.montecarlo import worse_edge
for r, f in (("1e-10", "3e-10"), ("3e-10", "1e-10")):
    assert abs(worse_edge({"d_rise": r, "d_fall": f}) - 0.3) < 1e-12
"""),
    # the worst rise and worst fall over a cell's arcs (the inverter ratio, the datasheets)
    "views_worst": ("minmax_views_worst.patch", PRELUDE + """
from driverows.views import worst
a = {"cell_rise": T(0.1), "cell_fall": T(0.3)}
b = {"cell_rise": T(0.2), "cell_fall": T(0.25)}
for arcs in ({"A": a, "B": b}, {"B": b, "A": a}):
    assert worst("c", {"c": {"pins": {"Y": arcs}}}) == (0.2, 0.3)
"""),
    # the slowest edge of a cell (datasheet supply columns, library page, delay cell's spec rows)
    "views_worst_edge": ("minmax_views_worst_edge.patch", PRELUDE + """
from driverows.views import worst_edge
a = {"cell_rise": T(0.1), "cell_fall": T(0.35)}
b = {"cell_rise": T(0.2), "cell_fall": T(0.25)}
for arcs in ({"A": a, "B": b}, {"B": b, "A": a}):
    assert worst_edge("c", {"c": {"pins": {"Y": arcs}}}) == 0.35
clear = {"cell_fall": T(0.4)}          # an arc with one edge only
for arcs in ({"A": a, "R": clear}, {"R": clear, "A": a}):
    assert worst_edge("c", {"c": {"pins": {"Y": arcs}}}) == 0.4
"""),
    # the leakiest input state (datasheet leakage column; the 1 nA bound and the spec rows)
    "views_worst_leakage": ("minmax_views_worst_leakage.patch", """
from driverows.views import worst_leakage
for states in ([0.5, 5.0, 1.0], [5.0, 1.0, 0.5]):
    assert worst_leakage({"leakage": states}) == 5.0
"""),
    # a flop's stated figures (judged against the sequential limits): clock to Q, the worst
    # constraint of each kind, the widest minimum pulse
    "views_seq_figures_clk_to_q": ("minmax_views_seq_figures_clk_to_q.patch", PRELUDE + """
from driverows.views import seq_figures
for r, f in ((0.7, 0.9), (0.9, 0.7)):
    lib = {"drvhv_dfxtp_1": {"pins": {"Q": {"CLK": {"cell_rise": T(r), "cell_fall": T(f)}}},
                             "constraints": {("D", "CLK", "setup_rising"): {"rise_constraint": [[0.3]]}},
                             "min_pulse_width": {("CLK", "high"): 0.4}}}
    assert seq_figures("drvhv_dfxtp_1", lib)["clk_to_q"] == 0.9
"""),
    "views_seq_figures_constraint": ("minmax_views_seq_figures_constraint.patch", PRELUDE + """
from driverows.views import seq_figures
for a, b in ((0.3, 0.5), (0.5, 0.3)):
    for order in (1, -1):
        cons = list({("D", "CLK", "setup_rising"): {"rise_constraint": [[a]], "fall_constraint": [[b]]},
                     ("D", "CLK", "hold_rising"): {"rise_constraint": [[-0.1]], "fall_constraint": [[0.05]]}}.items())
        lib = {"drvhv_dfxtp_1": {"pins": {"Q": {"CLK": {"cell_rise": T(0.7), "cell_fall": T(0.9)}}},
                                 "constraints": dict(cons[::order]), "min_pulse_width": {("CLK", "high"): 0.4}}}
        fig = seq_figures("drvhv_dfxtp_1", lib)
        assert (fig["setup"], fig["hold"]) == (0.5, 0.05), fig
"""),
    "views_seq_figures_pulse_width": ("minmax_views_seq_figures_pulse_width.patch", PRELUDE + """
from driverows.views import seq_figures
for mpw in ({("CLK", "high"): 0.4, ("CLK", "low"): 0.6}, {("CLK", "low"): 0.6, ("CLK", "high"): 0.4}):
    lib = {"drvhv_dfxtp_1": {"pins": {"Q": {"CLK": {"cell_rise": T(0.7), "cell_fall": T(0.9)}}},
                             "constraints": {("D", "CLK", "setup_rising"): {"rise_constraint": [[0.3]]}},
                             "min_pulse_width": mpw}}
    assert seq_figures("drvhv_dfxtp_1", lib)["min_pulse_width"] == 0.6
"""),
    # the $setup / $hold of one pin in the Verilog specify block: its worst table
    "views_pin_constraint": ("minmax_views_pin_constraint.patch", """
from driverows.views import pin_constraint
for a, b in ((0.2, 0.45), (0.45, 0.2)):
    cell = {"constraints": {("D", "CLK", "setup_rising"): {"rise_constraint": [[a]], "fall_constraint": [[b]]},
                            ("SCE", "CLK", "setup_rising"): {"rise_constraint": [[0.9]]}}}
    assert pin_constraint(cell, "D", "setup") == 0.45
"""),
    # the stress a device saw: the largest of the values a bench printed, over two records
    "stress_parse": ("minmax_stress_parse.patch", """
from driverows import stress
stress.devices = lambda netlist, cell: [("m1", "sky130_fd_pr__nfet_g5v0d10v5", None)]
for first, second in (("1.0", "4.0"), ("4.0", "1.0")):
    text = "".join(f"st_m1_{p} = {v}\\n" for v in (first, second) for p, _, _ in stress.PAIRS)
    row = stress.parse(text, None, "c")["m1"]
    assert all(row[p] == 4.0 for p, _, _ in stress.PAIRS), row
"""),
    "stress_merge": ("minmax_stress_merge.patch", """
from driverows import stress
lo = {"m1": {"model": "x", **{p: 1.0 for p, _, _ in stress.PAIRS}}}
hi = {"m1": {"model": "x", **{p: 5.0 for p, _, _ in stress.PAIRS}}}
for a, b in ((lo, hi), (hi, lo)):
    assert all(stress.merge(a, b)["m1"][p] == 5.0 for p, _, _ in stress.PAIRS)
"""),
    # the oxide report's largest stress per device model: over the three pairs, over devices
    "oxide_worst_pair": ("minmax_oxide_worst_pair.patch", """
from checks.oxide import worst
M = "sky130_fd_pr__nfet_g5v0d10v5"
for row in ({"gs": 1.0, "gd": 4.0, "ds": 2.0}, {"gs": 4.0, "gd": 2.0, "ds": 1.0}):
    assert worst({"m1": {"model": M, **row}}) == {M: (4.0, 5.5)}
"""),
    "oxide_worst_device": ("minmax_oxide_worst_device.patch", """
from checks.oxide import worst
M = "sky130_fd_pr__nfet_g5v0d10v5"
a = {"model": M, "gs": 3.0, "gd": 3.0, "ds": 3.0}
b = {"model": M, "gs": 5.0, "gd": 5.0, "ds": 5.0}
for devs in ({"m1": a, "m2": b}, {"m1": b, "m2": a}):
    assert worst(devs) == {M: (5.0, 5.5)}, worst(devs)
"""),
    # the Verilog specify block's delay of an asynchronous pin: the slower edge its arc has
    "views_slower_edge": ("minmax_views_slower_edge.patch", """
from driverows.views import slower_edge
for edges in ((0.3, 0.5), (0.5, 0.3), (None, 0.5), (0.5, None)):
    assert slower_edge(edges) == 0.5, edges
"""),
    # the level shifters' datasheet edge ratio: slower over faster, whichever edge is slower
    "views_edge_ratio": ("minmax_views_edge_ratio.patch", """
from driverows.views import edge_ratio
for r, f in ((0.2, 0.3), (0.3, 0.2)):
    assert abs(edge_ratio(r, f) - 1.5) < 1e-12, (r, f)
"""),
    # the most simulators the pool ran at once (test_07 holds it within jobs()): two tasks that
    # each wait for the other must both be running
    "runner_pool_most_active": ("minmax_runner_pool_most_active.patch", """
import threading
from driverows.characterise.runner import SimPool
pool = SimPool(2)
gate = threading.Barrier(2, timeout=60)
futs = [pool.submit(0, gate.wait) for _ in range(2)]
[f.result() for f in futs]
assert pool.most_active == 2, pool.most_active
"""),
    # the function check's lowest 1 and highest 0 (reports/cells.md), and the largest current of a
    # disabled three-state output
    "function_rail_extremes_high": ("minmax_function_rail_extremes_high.patch", """
from checks.function import rail_extremes
for levels in ([(1, 3.1), (1, 3.25), (0, 0.1)], [(0, 0.1), (1, 3.25), (1, 3.1)]):
    assert rail_extremes(levels, 3.3)[0] == 3.1, rail_extremes(levels, 3.3)
"""),
    "function_rail_extremes_low": ("minmax_function_rail_extremes_low.patch", """
from checks.function import rail_extremes
for levels in ([(0, 0.02), (0, 0.2), (1, 3.2)], [(1, 3.2), (0, 0.2), (0, 0.02)]):
    assert rail_extremes(levels, 3.3)[1] == 0.2, rail_extremes(levels, 3.3)
"""),
    "function_largest_current": ("minmax_function_largest_current.patch", """
from checks.function import largest_current
for a, b in ((1e-12, -4e-10), (-4e-10, 1e-12)):
    assert largest_current({"i_0": a, "i_1": b}, 2) == 4e-10
"""),
    # the block's worst setup slack (OpenSTA's worst_slack over every path, which checks.block
    # reads): a block of a long and a short register-to-register path, in both orders, has the
    # long path's slack; its min/max patch reads the worst hold slack instead
    "block_sta_worst_slack": ("minmax_block_sta_worst_slack.patch", """
import tempfile
from pathlib import Path
from checks import block
root = Path(tempfile.mkdtemp())


def slack(lengths, tag):
    # worst setup slack of register-to-register paths, one per entry of `lengths` (inverters
    # between the two flops), in that order
    d = root / tag
    d.mkdir()
    wires, body = [], []
    for p, n in enumerate(lengths):
        wires += [f"a{p}_{i}" for i in range(n + 1)] + [f"q{p}"]
        body.append(f"  drvhv_dfxtp_1 s{p} (.CLK(clk), .D(d{p}), .Q(a{p}_0));")
        body += [f"  drvhv_inv_1 i{p}_{i} (.A(a{p}_{i}), .Y(a{p}_{i + 1}));" for i in range(n)]
        body.append(f"  drvhv_dfxtp_1 e{p} (.CLK(clk), .D(a{p}_{n}), .Q(q{p}));")
    ins = ["clk"] + [f"d{p}" for p in range(len(lengths))]
    (d / "6_final.v").write_text(f"module t ({', '.join(ins)});\\n" + "".join(f"  input {i};\\n" for i in ins)
                                 + "".join(f"  wire {w};\\n" for w in wires) + "\\n".join(body) + "\\nendmodule\\n")
    (d / "6_final.sdc").write_text("create_clock -name clk -period 2 [get_ports clk]\\n")
    block.results = lambda design: d
    return block.sta("t", "tt_025C_3v30", d)["slack"]


long, short = slack([12], "long"), slack([1], "short")
assert long < short, (long, short)
for order in ([1, 12], [12, 1]):
    got = slack(order, "_".join(map(str, order)))
    assert got == long, (order, got, long, short)
""", ["lib"]),
    # the block's worst hold slack (OpenSTA's worst_slack -min over every path): a block of a
    # short and a long register-to-register path, in both orders, has the short path's
    "block_sta_worst_hold_slack": ("minmax_block_sta_worst_hold_slack.patch", """
import tempfile
from pathlib import Path
from checks import block
root = Path(tempfile.mkdtemp())
SPEF = ('*SPEF "IEEE 1481-1998"\\n*DESIGN "t"\\n*DATE "x"\\n*VENDOR "x"\\n*PROGRAM "x"\\n*VERSION "x"\\n'
        '*DESIGN_FLOW "x"\\n*DIVIDER /\\n*DELIMITER :\\n*BUS_DELIMITER [ ]\\n*T_UNIT 1 NS\\n*C_UNIT 1 PF\\n'
        '*R_UNIT 1 OHM\\n*L_UNIT 1 HENRY\\n\\n*PORTS\\nclk I\\n\\n*D_NET clk 0.001\\n*CONN\\n*P clk I\\n*END\\n')


def hold(lengths, tag):
    # worst hold slack of register-to-register paths, one per entry of `lengths` (inverter pairs
    # between the two flops), in that order
    d = root / tag
    d.mkdir()
    wires, body = [], []
    for p, n in enumerate(lengths):
        wires += [f"a{p}_{i}" for i in range(2 * n + 1)] + [f"q{p}"]
        body.append(f"  drvhv_dfxtp_1 s{p} (.CLK(clk), .D(d{p}), .Q(a{p}_0));")
        body += [f"  drvhv_inv_1 i{p}_{i} (.A(a{p}_{i}), .Y(a{p}_{i + 1}));" for i in range(2 * n)]
        body.append(f"  drvhv_dfxtp_1 e{p} (.CLK(clk), .D(a{p}_{2 * n}), .Q(q{p}));")
    ins = ["clk"] + [f"d{p}" for p in range(len(lengths))]
    (d / "6_final.v").write_text(f"module t ({', '.join(ins)});\\n" + "".join(f"  input {i};\\n" for i in ins)
                                 + "".join(f"  wire {w};\\n" for w in wires) + "\\n".join(body) + "\\nendmodule\\n")
    (d / "6_final.sdc").write_text("create_clock -name clk -period 20 [get_ports clk]\\n")
    (d / "t.spef").write_text(SPEF)
    block.results = lambda design: d
    return block.sta_hold("t", "tt_025C_3v30", d, d / "t.spef")["slack"]


long, short = hold([6], "long"), hold([0], "short")
assert short < long, (long, short)
for order in ([0, 6], [6, 0]):
    got = hold(order, "_".join(map(str, order)))
    assert got == short, (order, got, long, short)
""", ["lib"]),
    # the reltol report: the largest relative difference over the table and where it is
    "reltol_worst": ("minmax_reltol_worst.patch", """
from checks.reltol import worst_differences
keys = ("d_in_rise", "d_in_fall", "s_in_rise", "s_in_fall")
tight = {(0, 0): {k: 1.0 for k in keys}, (1, 1): {k: 1.0 for k in keys}}
for near, far in (((0, 0), (1, 1)), ((1, 1), (0, 0))):
    base = {near: {k: 1.001 for k in keys}, far: {k: 1.01 for k in keys}}
    got = worst_differences(base, tight)
    assert all(abs(got[k][0] - 0.01) < 1e-9 and got[k][1] == far for k in keys), got
"""),
    # ---- checks/libcheck.py ----
    # a rechecked constraint's allowance: TOLERANCE of itself or one search step, the larger
    "libcheck_allowance": ("minmax_libcheck_allowance.patch", """
from checks import libcheck
from driverows.characterise import sequential
step = sequential.step_ns()
big, small = 20 * step / libcheck.TOLERANCE, 0.2 * step / libcheck.TOLERANCE
assert abs(libcheck.allowance("setup_rising rise_constraint", big) - 20 * step) < 1e-12
assert libcheck.allowance("hold_rising fall_constraint", small) == step
"""),
    # the recheck's simulated setup / hold: the worst of D's data patterns
    "libcheck_worst_pattern": ("minmax_libcheck_worst_pattern.patch", """
from checks.libcheck import worst_pattern
tab = lambda v: [[v] * 3 for _ in range(3)]
variants = [("setup_rise", "SCD=0"), ("setup_rise@SCD1", "SCD=1")]
for a, b in ((0.2, 0.35), (0.35, 0.2)):
    found = {"constraints": {"setup_rise": tab(a), "setup_rise@SCD1": tab(b)}}
    for vs in (variants, variants[::-1]):
        assert worst_pattern(found, vs, 1, 1, "case") == 0.35
"""),
    # the main arc's delay at the Monte Carlo point (mc_delay rows): the worse output edge
    "libcheck_main_arc_delay": ("minmax_libcheck_main_arc_delay.patch", """
from checks.libcheck import main_arc_delay
ax = ([0.01, 5.0], [0.0001, 1.0])
for r, f in ((0.3, 0.5), (0.5, 0.3)):
    lib = {"drvhv_inv_1": {"pins": {"Y": {"A": {"cell_rise": [[r, r], [r, r]], "cell_fall": [[f, f], [f, f]]}}},
                           "axes": {("Y", "A"): {"cell_rise": ax, "cell_fall": ax}}}}
    assert abs(main_arc_delay(lib, "drvhv_inv_1", 0.002) - 0.5) < 1e-12
"""),
    # the leakage judged against a supply's leakage row: the leakiest input state
    "libcheck_supply_rows_leakage": ("minmax_libcheck_supply_rows_leakage.patch", """
from checks.libcheck import supply_rows
ax = ([0.01, 5.0], [0.0001, 1.0])
spec = {"drvhv_inv_1": {"leakage_3v3_na": {"max": 1.0}, "mc_delay_3v3_ns": {"min": 0.0, "max": 10.0}}}
for states in ({"A": 0.33, "!A": 6.6}, {"!A": 6.6, "A": 0.33}):      # nW: 0.1 nA and 2 nA at 3.3 V
    lib = {"drvhv_inv_1": {"leakage_states": states, "pins": {"Y": {"A": {"cell_rise": [[0.3] * 2] * 2}}},
                           "axes": {("Y", "A"): {"cell_rise": ax}}}}
    got = supply_rows(lib, "3v3", 3.3, {"drvhv_inv_1": 0.002}, spec)
    assert len(got) == 1 and "leaks 2 nA" in got[0], got
"""),
    # ---- checks/liberty_rules.py ----
    # a non-unate arc's default group must hold the slowest state at every entry
    "liberty_rules_nonunate": ("minmax_liberty_rules_nonunate.patch", """
from driverows import registry
from checks.liberty_rules import DELAY_TABLES, _when, nonunate, states_of
name = "drvhv_xor2_1"
arcs = states_of(registry.load(name).CELL)
tab = lambda v: [[v] * 7 for _ in range(7)]
for slow in (0, 1):          # which state is the slower one
    c = {"pins": {}, "senses": {}, "when": {}, "power_when": {}}
    for (o, pin), states in arcs.items():
        c["pins"].setdefault(o, {})[pin] = {t: tab(0.5) for t in DELAY_TABLES}
        c["senses"][(o, pin)] = "non_unate"
        for k, (st, sense) in enumerate(states):
            c["when"][(o, pin, _when(st))] = {"sense": sense, **{t: tab(0.5 if k == slow else 0.2) for t in DELAY_TABLES}}
            c["power_when"].update({(o, pin, _when(st), p): None for p in ("rise_power", "fall_power")})
    assert nonunate({name: c}) == [], nonunate({name: c})
"""),
    # every constraint entry must equal the worst of its data patterns ...
    "liberty_rules_constraint_patterns": ("minmax_liberty_rules_constraint_patterns.patch", """
from driverows import registry
from driverows.characterise.sequential import check_patterns, liberty_keys
from checks.liberty_rules import constraint_patterns
name = "drvhv_sdfrtp_1"
meta = registry.load(name).CELL
tab = lambda v: [[v] * 3 for _ in range(3)]
for flip in (False, True):
    found, cons = {}, {}
    for base, variants in check_patterns(meta).items():
        vals = [0.1 + 0.2 * k for k in range(len(variants))]
        for (v, _), x in zip(variants, vals[::-1] if flip else vals):
            found[v] = tab(x)
        pin, rel, ttype, table = liberty_keys(meta)[base]
        cons.setdefault((pin, rel, ttype), {})[table] = tab(max(vals))
    res = {name: {"sequential": True, "meta": meta, "checks": {"constraints": found}}}
    assert constraint_patterns({name: {"constraints": cons}}, res) == []
"""),
    # ... and a problem names the data pattern that needs the most
    "liberty_rules_constraint_patterns_named": ("minmax_liberty_rules_constraint_patterns_named.patch", """
from driverows import registry
from driverows.characterise.sequential import check_patterns, liberty_keys
from checks.liberty_rules import constraint_patterns
name = "drvhv_sdfrtp_1"
meta = registry.load(name).CELL
(v0, l0), (v1, l1) = check_patterns(meta)["setup_rise"]
pin, rel, ttype, table = liberty_keys(meta)["setup_rise"]
for a, b, worst in ((0.2, 0.4, l1), (0.4, 0.2, l0)):
    found = {v0: [[a] * 3] * 3, v1: [[b] * 3] * 3}
    got = constraint_patterns({name: {"constraints": {(pin, rel, ttype): {table: [[0.1] * 3] * 3}}}},
                              {name: {"sequential": True, "meta": meta, "checks": {"constraints": found}}})
    got = [g for g in got if g.startswith(f"{name} {pin} {ttype} {table}[")]    # the others are missing
    assert len(got) == 9 and all(f"the worst data pattern ({worst}) needs 0.4 ns" in g for g in got), got
"""),
    # ---- checks/libaudit ----
    # a non-unate pin's default group against the slowest of its states
    "libaudit_comb_slowest": ("minmax_libaudit_comb_slowest.patch", """
from checks.libaudit.comb import slowest
for res in ([{"cell_rise": 0.2}, {"cell_rise": 0.5}], [{"cell_rise": 0.5}, {"cell_rise": 0.2}]):
    assert slowest(res, "cell_rise") == 0.5
"""),
    # a pin's `capacitance` beside rise/fall_capacitance: judged against the larger edge's C
    "libaudit_comb_cap_items": ("minmax_libaudit_comb_cap_items.patch", """
from types import SimpleNamespace as NS
import numpy as np
from checks.libaudit.comb import CAP_T, cap_items
attrs = {"rise_capacitance": "0.002", "fall_capacitance": "0.003", "capacitance": "0.003"}
cg = NS(group=lambda kind, name: NS(attr=attrs.get))
t = np.linspace(0.0, CAP_T[2], 12001)
for q_r, q_f in ((1.0, 3.0), (3.0, 1.0)):          # mA: the rise's and the fall's current
    i = np.where((t > 1e-9) & (t < 3e-9), -q_r * 1e-3, 0.0) + np.where((t > 7.5e-9) & (t < 9.5e-9), q_f * 1e-3, 0.0)
    got = {it.entry: it.sim for it in cap_items("c", cg, {"time": t, "i(vc_c0)": i}, [("A", "VPWR")], {"VPWR": 3.3})}
    assert got["rise_capacitance"] != got["fall_capacitance"], got
    assert got["capacitance"] == max(got["rise_capacitance"], got["fall_capacitance"]), got
"""),
    # the report's row of an entry type: its largest deviation as a share of its tolerance
    "libaudit_report_section": ("minmax_libaudit_report_section.patch", """
from pathlib import Path
from checks.libaudit.judge import Item, load_spec, share
from checks.libaudit.report import section
spec = load_spec()
near = Item("c", "cell_rise", "near", 1.0, 1.001, "delay", "ns")
far = Item("c", "cell_rise", "far", 1.0, 1.02, "delay", "ns")
for items in ([near, far], [far, near]):
    r = {"items": items, "pass": [True, True], "file": Path("x.lib"), "cells": ["c"], "decks": 1, "seconds": 1.0,
         "absent": [], "corner": {"models": "tt", "temp": 25.0, "supplies": {"VPWR": 3.3}}}
    row = next(x for x in section(r, spec, "cmd").splitlines() if x.startswith("| cell_rise |"))
    assert f"| {share(far, spec['tolerances']):.2f} | c far |" in row, row
"""),
    # a held output: every point of a held-high level at least (1 - KEEP) of its supply ...
    "libaudit_seq_kept_high": ("minmax_libaudit_seq_kept_high.patch", """
import numpy as np
from checks.libaudit.seq import KEEP, kept
v = 3.3
for y in ([v, 0.5 * v], [0.5 * v, v]):
    assert not kept(np.array(y), v, 1), y
assert kept(np.array([v, (1 - KEEP) * v]), v, 1)
"""),
    # ... and of a held-low level at most KEEP of it
    "libaudit_seq_kept_low": ("minmax_libaudit_seq_kept_low.patch", """
import numpy as np
from checks.libaudit.seq import KEEP, kept
v = 3.3
for y in ([0.0, 0.5 * v], [0.5 * v, 0.0]):
    assert not kept(np.array(y), v, 0), y
assert kept(np.array([0.0, KEEP * v]), v, 0)
"""),
    # a search's result: its smallest passing point ...
    "libaudit_seq_search_passing": ("minmax_libaudit_seq_search_passing.patch", """
from checks.libaudit.libread import Fail
from checks.libaudit.seq import search_result
def result(points):
    try:
        return search_result([(k, x, ok) for k, (x, ok) in enumerate(points)], -1e-9, "case", 3e-9)
    except Fail as e:
        raise AssertionError(str(e))
for rest in ([(1.0e-9, 1), (1.5e-9, 1), (0.995e-9, 0)], [(1.5e-9, 1), (1.0e-9, 1), (0.995e-9, 0)]):
    assert abs(result([(3e-9, 1)] + rest) - 1.0) < 1e-9
"""),
    # ... its bracket, from the greatest failing point ...
    "libaudit_seq_search_bracket": ("minmax_libaudit_seq_search_bracket.patch", """
from checks.libaudit.libread import Fail
from checks.libaudit.seq import search_result
def result(points):
    try:
        return search_result([(k, x, ok) for k, (x, ok) in enumerate(points)], -1e-9, "case", 3e-9)
    except Fail as e:
        raise AssertionError(str(e))
for rest in ([(0.5e-9, 0), (0.995e-9, 0), (1.0e-9, 1)], [(0.995e-9, 0), (0.5e-9, 0), (1.0e-9, 1)]):
    assert abs(result([(3e-9, 1)] + rest) - 1.0) < 1e-9
"""),
    # ... and its monotonic test, from the greatest failing point too
    "libaudit_seq_search_monotonic": ("minmax_libaudit_seq_search_monotonic.patch", """
from checks.libaudit.libread import Fail
from checks.libaudit.seq import search_result
for rest in ([(0.5e-9, 0), (1.2e-9, 0), (1.0e-9, 1), (0.995e-9, 0)],
             [(1.2e-9, 0), (0.5e-9, 0), (1.0e-9, 1), (0.995e-9, 0)]):
    try:
        search_result([(k, x, ok) for k, (x, ok) in enumerate([(3e-9, 1)] + rest)], -1e-9, "case", 3e-9)
    except Fail as e:
        assert "not monotonic (fails at 1.2 ns" in str(e), e
    else:
        raise AssertionError("a search failing above its passing point was taken")
"""),
    # a flop's max_transition item: its largest output transition at max_capacitance ...
    "libaudit_seq_arc_items_limit": ("minmax_libaudit_seq_arc_items_limit.patch", """
from types import SimpleNamespace as NS
from checks.libaudit import seq
c, t = NS(cell="c", clock="CLK", on=1), NS(x=[0.1, 1.5], y=[0.002, 0.16])
res = {"a": {"rise_transition": 0.5, "fall_transition": 1.0}, "b": {"rise_transition": 1.2, "fall_transition": 0.7}}
for cps in ([NS(key="a", pin="CLK"), NS(key="b", pin="CLK")], [NS(key="b", pin="CLK"), NS(key="a", pin="CLK")]):
    (it,) = seq.arc_items(c, {"arcs": [], "limits": [("Q", 0.1, 1.2, t, cps)], "clock": []}, res, [(0, 0)])
    assert it.entry == "max_transition" and it.sim == 1.2, it
"""),
    # ... at the table's largest load no less than the largest input transition ...
    "libaudit_seq_arc_items_largest_load": ("minmax_libaudit_seq_arc_items_largest_load.patch", """
from types import SimpleNamespace as NS
from checks.libaudit import seq
c, t = NS(cell="c", clock="CLK", on=1), NS(x=[0.1, 1.5], y=[0.002, 0.16])
for tr, want in ((1.2, 1.5), (2.0, 2.0)):      # the output's transition below and above the input's
    res = {"a": {"rise_transition": tr, "fall_transition": tr}}
    (it,) = seq.arc_items(c, {"arcs": [], "limits": [("Q", 0.16, 1.5, t, [NS(key="a", pin="CLK")])], "clock": []},
                          res, [(0, 0)])
    assert it.sim == want, (tr, it)
"""),
    # ... and a clock pin's own energy: the larger of IQ = 0 and IQ = 1
    "libaudit_seq_arc_items_clock_energy": ("minmax_libaudit_seq_arc_items_clock_energy.patch", """
from types import SimpleNamespace as NS
import numpy as np
from checks.libaudit import seq
c, t = NS(cell="c", clock="CLK", on=1), NS(x=[0.1], v=np.array([0.04]))
g = NS(attr=lambda k: None)
res = {"q0": {"open": 0.03}, "q1": {"open": 0.05}}
for cps in ([NS(key="q0"), NS(key="q1")], [NS(key="q1"), NS(key="q0")]):
    (it,) = seq.arc_items(c, {"arcs": [], "limits": [], "clock": [(g, "rise_power", t, "open", [(0, cps)])]},
                          res, [(0, 0)])
    assert it.sim == 0.05, it
"""),
    # an output's max_transition item (combinational and three-state): the largest transition ...
    "libaudit_special_limit_items": ("minmax_libaudit_special_limit_items.patch", """
from types import SimpleNamespace as NS
from checks.libaudit.special import limit_items
res = {"a": {"rise": 0.5, "fall": 1.0}, "b": {"rise": 1.2, "fall": 0.7}}
for cps in ([NS(key="a", pin="A"), NS(key="b", pin="B")], [NS(key="b", pin="B"), NS(key="a", pin="A")]):
    (it,) = limit_items("c", {"Y": (0.1, 1.2, 0.1, 1.5, 0.16, cps)}, res)
    assert it.entry == "max_transition" and it.sim == 1.2, it
"""),
    # ... at the table's largest load no less than the largest input transition
    "libaudit_special_limit_items_largest_load": ("minmax_libaudit_special_limit_items_largest_load.patch", """
from types import SimpleNamespace as NS
from checks.libaudit.special import limit_items
for tr, want in ((1.2, 1.5), (2.0, 2.0)):
    (it,) = limit_items("c", {"Y": (0.16, 1.5, 0.1, 1.5, 0.16, [NS(key="a", pin="A")])}, {"a": {"rise": tr, "fall": tr}})
    assert it.sim == want, (tr, it)
"""),
    # the timing group whose own tables reach the largest transition at max_capacitance (simulated
    # beside the first): over the groups ...
    "libaudit_special_slowest_group": ("minmax_libaudit_special_slowest_group.patch", """
from types import SimpleNamespace as NS
from checks.libaudit.special import slowest_group
tab = lambda lo, hi: NS(x=[0.1, 1.5], at=lambda x, y: lo if x == 0.1 else hi)
slow, fast = ("slow", None, [tab(0.4, 1.4), tab(0.3, 1.3)]), ("fast", None, [tab(0.2, 0.9), tab(0.25, 1.0)])
for cands in ([slow, fast], [fast, slow]):
    assert slowest_group(cands, 0.1)[0] == "slow"
"""),
    # ... each group by its largest entry (over its tables and both input transitions)
    "libaudit_special_slowest_group_reach": ("minmax_libaudit_special_slowest_group_reach.patch", """
from types import SimpleNamespace as NS
from checks.libaudit.special import slowest_group
tab = lambda lo, hi: NS(x=[0.1, 1.5], at=lambda x, y: lo if x == 0.1 else hi)
for a, b in ((tab(0.1, 2.0), tab(0.1, 0.3)), (tab(0.1, 0.3), tab(0.1, 2.0))):
    wide, even = ("wide", None, [a, b]), ("even", None, [tab(0.5, 1.0), tab(0.6, 1.1)])
    for cands in ([wide, even], [even, wide]):
        assert slowest_group(cands, 0.1)[0] == "wide"
"""),
    # ---- checks/taps.py ----
    # a point's distance to its NEAREST tap
    "taps_nearest": ("minmax_taps_nearest.patch", """
import numpy as np
from checks.taps import _nearest
pts = np.array([[0.0, 0.5], [5.0, 0.5]])
near, far = [1.0, 0.0, 2.0, 1.0], [3.0, 0.0, 4.0, 1.0]
for t in ([near, far], [far, near]):
    assert _nearest(pts, np.array(t)).tolist() == [1.0, 1.0], _nearest(pts, np.array(t))
"""),
    # a diffusion's distance from its row's taps: its farthest point
    "taps_worst_point": ("minmax_taps_worst_point.patch", TAPS + """
import tempfile, pathlib
d = pathlib.Path(tempfile.mkdtemp())
for n, strip in enumerate(((0, 2.0, 10.0), (0, -9.5, -1.5))):     # right of the tap, left of it
    res = taps.tap_distances(block(d / f"{n}.gds", {0: [0.0]}, [strip]), "top")
    assert abs(res["worst"]["ndiff"] - 9.5) < 1e-6, res["worst"]      # to the p-tap's near edge
"""),
    # the block's worst distance of a kind: its farthest diffusion
    "taps_worst_diffusion": ("minmax_taps_worst_diffusion.patch", TAPS + """
import tempfile, pathlib
d = pathlib.Path(tempfile.mkdtemp())
for n, strips in enumerate(([(0, 1.0, 3.5), (0, -8.5, -1.0)], [(0, -3.0, -1.0), (0, 1.0, 9.0)])):
    res = taps.tap_distances(block(d / f"{n}.gds", {0: [0.0]}, strips), "top")
    assert res["diffusions"]["ndiff"] == 2 and abs(res["worst"]["ndiff"] - 8.5) < 1e-6, res["worst"]
"""),
    # the longest run between two taps of a row: in the tap check's result ...
    "taps_longest_run_result": ("minmax_taps_longest_run_result.patch", TAPS + """
import tempfile, pathlib
d = pathlib.Path(tempfile.mkdtemp())
for n, xs in enumerate(([0.0, 5.5, 15.0], [0.0, 9.5, 15.0])):      # runs of 4.6 and 8.6 um, both orders
    res = taps.tap_distances(block(d / f"{n}.gds", {0: xs}, [(0, 1.0, 2.0)]), "top")
    assert abs(res["longest_run"] - 8.6) < 1e-6, res["runs"]
"""),
    # ... and longest_run() itself
    "taps_longest_run": ("minmax_taps_longest_run.patch", TAPS + """
import tempfile, pathlib
d = pathlib.Path(tempfile.mkdtemp())
for n, xs in enumerate(([0.0, 5.5, 15.0], [0.0, 9.5, 15.0])):
    ly = db.Layout()
    ly.read(str(block(d / f"{n}.gds", {0: xs, 1: [0.0, 3.0]})))
    assert abs(taps.longest_run(ly.cell("top"), ly.dbu) - 8.6) < 1e-6
"""),
    # ---- checks/kit_compare.py ----
    "kit_compare_cap": ("minmax_kit_compare_cap.patch", """
from checks.kit_compare import _figures
T = lambda v: {"index_1": [0.01, 1.0], "index_2": [0.001, 0.1], "values": [[v, v], [v, v]]}
arc = [("A", {"cell_rise": T(0.2), "cell_fall": T(0.3)})]
energy = [[{"rise_power": T(0.01), "fall_power": T(0.01)}]]
for pins in ({"A": 0.002, "B": 0.005}, {"B": 0.005, "A": 0.002}):
    assert _figures("c", 10.0, 1.0, pins, arc, energy)["cap"] == 0.005
"""),
    # the worst delay over every arc and edge at each comparison point
    "kit_compare_delay": ("minmax_kit_compare_delay.patch", """
from checks.kit_compare import _figures
T = lambda v: {"index_1": [0.01, 1.0], "index_2": [0.001, 0.1], "values": [[v, v], [v, v]]}
a, b = ("A", {"cell_rise": T(0.1), "cell_fall": T(0.4)}), ("B", {"cell_rise": T(0.3), "cell_fall": T(0.2)})
energy = [[{"rise_power": T(0.01), "fall_power": T(0.01)}]]
for arcs in ([a, b], [b, a]):
    f = _figures("c", 10.0, 1.0, {"A": 0.002}, arcs, energy)
    assert abs(f["delay10"] - 0.4) < 1e-12 and abs(f["delay50"] - 0.4) < 1e-12, f
"""),
    # a flop's clock -> Q: the worse edge of the clock's arc
    "kit_compare_clkq": ("minmax_kit_compare_clkq.patch", """
from checks.kit_compare import _figures
T = lambda v: {"index_1": [0.01, 1.0], "index_2": [0.001, 0.1], "values": [[v, v], [v, v]]}
energy = [[{"rise_power": T(0.01), "fall_power": T(0.01)}]]
for r, f in ((0.5, 0.7), (0.7, 0.5)):
    arcs = [("CLK", {"cell_rise": T(r), "cell_fall": T(f)}), ("RESET_B", {"cell_rise": None, "cell_fall": T(0.9)})]
    got = _figures("c", 10.0, 1.0, {"CLK": 0.002, "D": 0.002}, arcs, energy, clock="CLK", clock_idle=0.1)
    assert abs(got["clkq10"] - 0.7) < 1e-12 and abs(got["clkq50"] - 0.7) < 1e-12, got
"""),
    # a flop's setup and hold: the worse of each one's rise and fall constraint
    "kit_compare_constraint": ("minmax_kit_compare_constraint.patch", """
from checks.kit_compare import _figures
T = lambda v: {"index_1": [0.01, 1.0], "index_2": [0.01, 1.0], "values": [[v, v], [v, v]]}
arcs = [("CLK", {"cell_rise": T(0.5), "cell_fall": T(0.7)})]
energy = [[{"rise_power": T(0.01), "fall_power": T(0.01)}]]
for (s1, s2), (h1, h2) in (((0.2, 0.3), (-0.1, 0.05)), ((0.3, 0.2), (0.05, -0.1))):
    cons = {"setup_rising": {"rise_constraint": T(s1), "fall_constraint": T(s2)},
            "hold_rising": {"rise_constraint": T(h1), "fall_constraint": T(h2)}}
    got = _figures("c", 10.0, 1.0, {"CLK": 0.002}, arcs, energy, clock="CLK", constraints=cons, clock_idle=0.1)
    assert abs(got["setup"] - 0.3) < 1e-12 and abs(got["hold"] - 0.05) < 1e-12, got
"""),
    # the report's largest cell area ratio ours / hvl
    "kit_compare_area_ratio": ("minmax_kit_compare_area_ratio.patch", """
from checks.kit_compare import largest_area_ratio
a, b = ("inv_1", "drvhv_inv_1", {"area": 20.0}, {"area": 10.0}), ("buf_2", "drvhv_buf_2", {"area": 15.0}, {"area": 10.0})
for rows in ([a, b], [b, a]):
    assert largest_area_ratio(rows)[0] == "inv_1"
"""),
    # ---- checks/xor_kit.py ----
    # a layer's XOR against a kit cell: the least over the kit cell's orientations
    "xor_kit_compare": ("minmax_xor_kit_compare.patch", """
import klayout.db as db
from checks.xor_kit import LAYERS, compare
regions = lambda box: {n: db.Region(db.Box(*box)) if n == LAYERS[0] else db.Region() for n in LAYERS}
ours, same, other = regions((0, 0, 1000, 1000)), regions((0, 0, 1000, 1000)), regions((0, 0, 3000, 1000))
for kit in ({"R0": same, "MX": other}, {"MX": other, "R0": same}):
    best, copies = compare(ours, kit)
    assert best == {LAYERS[0]: 0.0}, best
"""),
    # ---- driverows/views.py ----
    # a constraint as the Verilog specify block writes it: a negative one is no check (0)
    "views_specify_value": ("minmax_views_specify_value.patch", """
from driverows.views import specify_value
assert specify_value(-0.12) == 0.0 and specify_value(0.3) == 0.3
"""),
}


def _run(code, cwd):
    env = dict(os.environ, PYTHONPATH=str(cwd))
    return subprocess.run([sys.executable, "-c", code], cwd=cwd, env=env, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL)


@pytest.mark.parametrize("name", sorted(CASES))
def test_extreme_on_unequal_inputs_in_both_orders(name):
    """The case's unequal inputs, each order: the function returns the extreme it names."""
    res = _run(CASES[name][1], ROOT)
    assert res.returncode == 0, res.stdout + res.stderr[-3000:]


@pytest.mark.parametrize("name", sorted(CASES))
def test_min_max_exchange_is_caught(name, tmp_path):
    """Damage: tests/faults/minmax_<name>.patch exchanges min and max in that one computation of
    a copy of the tree; the same case, run on the copy, must fail on its assertion."""
    patch = CASES[name][0]
    assert patch == f"minmax_{name}.patch"
    extra = CASES[name][2] if len(CASES[name]) > 2 else []      # a folder the case reads (a Liberty)
    copy = tree_copy(tmp_path / "tree", ["driverows", "checks", "tech", "design", "char", *extra], patch)
    res = run_in_copy(copy, CASES[name][1])
    assert res.returncode != 0 and "AssertionError" in res.stderr, \
        f"{patch}: the case did not catch the exchange:\n{res.stdout}{res.stderr[-3000:]}"
