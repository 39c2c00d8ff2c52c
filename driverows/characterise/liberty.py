"""Liberty writer: one file per corner, lib/drvhv__<corner>.lib, from characterisation
results (and `parse`, the reader the checks and the datasheets use). Numbers are written to 4 significant digits (the rounding the committed files are
compared at). Units: ns, pF, V, mA, nW; internal power tables hold energy in pJ."""
import math
import re
from pathlib import Path

from .. import LIB_DIR_NAME, ROOT, registry
from ..files import write_atomic
from ..row import RowTemplate
from .. import DriverowsError
from .combinational import round_down, state_arcs
from .runner import axes, corner as corner_of, drive, worst_table
from .sequential import CONSTRAINT_SLEWS, async_pin, check_patterns, clock_of, constrained_pins

LIB_NAME = "drvhv"
SIG = 4


def num(v):
    return f"{v:.{SIG}g}"


def lib_path(cname, lib_dir=None):
    return Path(lib_dir or ROOT / LIB_DIR_NAME) / f"{LIB_NAME}__{cname}.lib"


def _table(name, tpl, slews, loads, rows):
    idx1 = ", ".join(num(s) for s in slews)
    idx2 = ", ".join(num(c) for c in loads)
    vals = ", \\\n".join('          "' + ", ".join(num(v) for v in row) + '"' for row in rows)
    return (f"        {name} ({tpl}) {{\n          index_1 (\"{idx1}\");\n          index_2 (\"{idx2}\");\n"
            f"          values ( \\\n{vals});\n        }}\n")


def _when(state):
    return " & ".join(p if v else f"!{p}" for p, v in state.items())


def _pg_pins(lv=False):
    return ('    pg_pin (VPWR) { pg_type : primary_power; voltage_name : "VPWR"; }\n'
            + ('    pg_pin (LVPWR) { pg_type : primary_power; voltage_name : "LVPWR"; }\n' if lv else '')
            + '    pg_pin (VGND) { pg_type : primary_ground; voltage_name : "VGND"; }\n'
            '    pg_pin (VPB) { pg_type : nwell; physical_connection : device_layer; voltage_name : "VPB"; }\n'
            '    pg_pin (VNB) { pg_type : pwell; physical_connection : device_layer; voltage_name : "VNB"; }\n')


# a level shifter's supply ranges (V): the domain each pin belongs to, as its Liberty range
VOLTAGE_RANGE = {"LVPWR": (1.62, 1.98), "VPWR": (3.0, 5.5)}


def _grid(v, key, n_i, n_j, scale=1e9):
    return [[v[(i, j)][key] * scale for j in range(n_j)] for i in range(n_i)]


def _edge_timing(related, ttype, e, tpl, fall_only=False, sense=None, rise_only=False):
    """A timing group of an edge arc (rising_edge / clear / preset) from sequential.edge_arc tables."""
    v, slews, loads = e["values"], e["slews"], e["loads"]
    n_i, n_j = len(slews), len(loads)
    t = [f"      timing () {{\n        related_pin : \"{related}\";\n        timing_type : {ttype};"]
    if sense:
        t.append(f"        timing_sense : {sense};")
    if not fall_only:
        t.append(_table("cell_rise", tpl, slews, loads, _grid(v, "d_rise", n_i, n_j)))
        t.append(_table("rise_transition", tpl, slews, loads, _grid(v, "s_rise", n_i, n_j)))
    if not rise_only:
        t.append(_table("cell_fall", tpl, slews, loads, _grid(v, "d_fall", n_i, n_j)))
        t.append(_table("fall_transition", tpl, slews, loads, _grid(v, "s_fall", n_i, n_j)))
    t.append("      }")
    return t


def _constraint(related, ttype, rise, fall):
    t = [f"      timing () {{\n        related_pin : \"{related}\";\n        timing_type : {ttype};"]
    for name, tab in (("rise_constraint", rise), ("fall_constraint", fall)):
        if tab:
            t.append(_table(name, "drvhv_constraint_3x3", CONSTRAINT_SLEWS, CONSTRAINT_SLEWS, tab))
    t.append("      }")
    return t


def _test_cell(meta):
    """A scan flop's test_cell group: the flop without its mux (next_state the data pin) and
    the scan pins' signal_type, by which OpenROAD's scan_replace and DFT tools know it."""
    seq, scan = meta["sequential"], meta["sequential"]["scan"]
    roles = {scan["scan_in"]: "test_scan_in", scan["scan_enable"]: "test_scan_enable"}
    t = ["    test_cell () {",
         f'      ff (IQ, IQ_N) {{ clocked_on : "{seq["clocked_on"]}"; next_state : "{scan["data_in"]}"; '
         f'clear : "{seq["clear"]}"; }}']
    for pin in meta["inputs"]:
        role = f" signal_type : {roles[pin]};" if pin in roles else ""
        t.append(f"      pin ({pin}) {{ direction : input;{role} }}")
    for pin in meta["outputs"]:
        t.append(f'      pin ({pin}) {{ direction : output; function : "IQ"; signal_type : test_scan_out; }}')
    return t + ["    }"]


def _constraint_worst(related, ttype, res, rise_name, fall_name):
    """A constraint group from the worst data pattern of each entry (sequential.check_patterns);
    where a check has more than one pattern, a comment names the pattern of every entry."""
    w = res["checks"]["worst"]
    t = _constraint(related, ttype, w[rise_name][0] if rise_name else None, w[fall_name][0] if fall_name else None)
    patterns = check_patterns(res["meta"])
    for table, name in (("rise_constraint", rise_name), ("fall_constraint", fall_name)):
        if name and len(patterns[name]) > 1:
            labels = "; ".join(lab for row in w[name][1] for lab in row)
            t.insert(-1, f"        /* {table} worst data pattern per entry (row by row): {labels} */")
    return t


def _edge_energy(e, key, vdd):
    """Internal energy (pJ) of an edge arc's output rise ('q_rise') or fall ('q_fall'): supply
    energy in the edge's window, minus the C*V^2 handed to the load on a rise."""
    return [[-e["values"][(i, j)][key] * vdd * 1e12 - (e["loads"][j] * vdd * vdd if key == "q_rise" else 0)
             for j in range(len(e["loads"]))] for i in range(len(e["slews"]))]


def _edge_power(related, e, vdd, ptpl, kinds=("rise", "fall")):
    return ([f'      internal_power () {{\n        related_pin : "{related}";']
            + [_table(f"{k}_power", ptpl, e["slews"], e["loads"], _edge_energy(e, f"q_{k}", vdd)) for k in kinds]
            + ["      }"])


def _clock_power(meta, ce):
    """The clock pin's own energy (1-D over its transition): the opening edge (a flop's rise)
    while Q stays as it is, `when` the next state equals Q (an edge that changes Q is booked in
    the clock -> Q arc, whose window holds that edge); the closing edge, which never moves Q,
    always. The larger of the Q = 0 and Q = 1 benches at each transition."""
    seq = meta["sequential"]
    nxt = seq["next_state"] if seq["kind"] == "ff" else seq["data_in"]
    _, inverted = clock_of(meta)
    open_kind, close_kind = ("fall", "rise") if inverted else ("rise", "fall")
    when = f"(({nxt})&Q)|(!({nxt})&!Q)"
    tab = lambda kind, vals: (f"        {kind}_power (drvhv_power_7) {{\n          index_1 (\"{', '.join(num(x) for x in ce['slews'])}\");\n"  # noqa: E731
                              f"          values (\"{', '.join(num(x) for x in vals)}\");\n        }}")
    return ["      internal_power () {", f'        when : "{when}";', tab(open_kind, ce["open"]), "      }",
            "      internal_power () {", tab(close_kind, ce["close"]), "      }"]


def seq_cell_text(res, corner, out):
    """Flop (ff group, CLK -> Q rising_edge, RESET_B -> Q clear, setup/hold of D and
    recovery/removal of RESET_B against CLK rise, min pulse widths) or latch (latch group,
    D -> Q transparent, GATE -> Q rising_edge, setup/hold of D against GATE fall); every
    constraint from its worst data pattern; the clock pin's own energy; energy of every arc
    to Q (clock, clear, preset, a latch's D)."""
    meta, kind = res["meta"], res["sequential"]
    seq, p = meta["sequential"], res["checks"]["pulses"]
    tpl = f"drvhv_7x7_x{drive(res['cell'])}"
    ptpl = f"drvhv_power_7x7_x{drive(res['cell'])}"
    vdd = corner["vdd"]
    if kind == "ff":
        clear = "".join(f'{k} : "{seq[k]}"; ' for k in ("clear", "preset") if seq.get(k))
        out.append(f'    ff (IQ, IQ_N) {{ clocked_on : "{seq["clocked_on"]}"; next_state : "{seq["next_state"]}"; '
                   f'{clear}}}')
        clock, edge = "CLK", "rising"
        if seq.get("scan"):
            out += _test_cell(meta)
    else:
        out.append(f'    latch (IQ, IQ_N) {{ enable : "{seq["enable"]}"; data_in : "{seq["data_in"]}"; }}')
        clock, inverted = clock_of(meta)
        edge = "rising" if inverted else "falling"      # the closing edge
    constrained = constrained_pins(meta)
    ins = []      # the input pin groups: written after the outputs (the Verilog module's pin order)
    for pin in meta["inputs"]:
        b = [f"    pin ({pin}) {{", "      direction : input;", "      related_power_pin : VPWR;",
             "      related_ground_pin : VGND;", *cap_lines(*res["pincap_edges"][pin])]
        if pin == clock:
            b.append("      clock : true;")
            if f"{pin}_high" in p:
                b.append(f"      min_pulse_width_high : {num(p[f'{pin}_high'])};")
            if f"{pin}_low" in p:
                b.append(f"      min_pulse_width_low : {num(p[f'{pin}_low'])};")
            b += _clock_power(meta, res["clock_energy"])
        if pin in constrained:
            pre = constrained[pin]
            b += _constraint_worst(clock, f"setup_{edge}", res, f"{pre}setup_rise", f"{pre}setup_fall")
            b += _constraint_worst(clock, f"hold_{edge}", res, f"{pre}hold_rise", f"{pre}hold_fall")
        if kind == "ff" and pin == async_pin(meta)[0]:
            b.append(f"      min_pulse_width_low : {num(p[f'{pin}_low'])};")
            b += _constraint_worst(clock, "recovery_rising", res, "recovery_rise", None)
            b += _constraint_worst(clock, "removal_rising", res, "removal_rise", None)
        b.append("    }")
        ins += b
    q = ["    pin (Q) {", "      direction : output;", '      function : "IQ";', "      related_power_pin : VPWR;",
         "      related_ground_pin : VGND;"]
    first = next(iter(res["edges"].values()))
    slews, loads = first["slews"], first["loads"]
    moves = {"clear": ("s_fall",), "preset": ("s_rise",), "clear_qn": ("s_rise",)}   # one-way arcs
    trans = lambda n: [_grid(res["edges"][n]["values"], k, len(slews), len(loads))  # noqa: E731
                       for k in moves.get(n, ("s_rise", "s_fall"))]
    q_trans = [t for n in (("clk_q", "clear", "preset") if kind == "ff" else ("gate_q",)) if n in res["edges"]
               for t in trans(n)]
    if kind == "latch":
        a = res["arcs"][0]
        q_trans += [_grid(a["values"], k, len(slews), len(loads)) for k in ("s_in_rise", "s_in_fall")]
    q += [f"      max_capacitance : {num(table_limit(loads, q_trans, slews[-1], res['cell'] + ' Q'))};",
          f"      max_transition : {num(slews[-1])};"]
    if kind == "ff":
        q += _edge_timing("CLK", "rising_edge", res["edges"]["clk_q"], tpl)
        q += _edge_power("CLK", res["edges"]["clk_q"], vdd, ptpl)
        if "clear" in res["edges"]:
            q += _edge_timing("RESET_B", "clear", res["edges"]["clear"], tpl, fall_only=True, sense="positive_unate")
            q += _edge_power("RESET_B", res["edges"]["clear"], vdd, ptpl, ("fall",))
        if "preset" in res["edges"]:
            q += _edge_timing("SET_B", "preset", res["edges"]["preset"], tpl, rise_only=True, sense="negative_unate")
            q += _edge_power("SET_B", res["edges"]["preset"], vdd, ptpl, ("rise",))
    else:
        t = _arc_tables(res["arcs"][0], vdd, None)
        q += _comb_timing("D", "positive_unate", t, tpl, slews, loads) + _comb_power("D", t, ptpl, slews, loads)
        q += _edge_timing(clock, "falling_edge" if inverted else "rising_edge", res["edges"]["gate_q"], tpl)
        q += _edge_power(clock, res["edges"]["gate_q"], vdd, ptpl)
    out += q + ["    }"]
    if "clk_qn" in res["edges"]:     # the second output: the clock edge, and the reset raising it
        qn_trans = [t for n in ("clk_qn", "clear_qn") if n in res["edges"] for t in trans(n)]
        qn = ["    pin (Q_N) {", "      direction : output;", '      function : "IQ_N";', "      related_power_pin : VPWR;",
              "      related_ground_pin : VGND;",
              f"      max_capacitance : {num(table_limit(loads, qn_trans, slews[-1], res['cell'] + ' Q_N'))};",
              f"      max_transition : {num(slews[-1])};"]
        qn += _edge_timing("CLK", "rising_edge", res["edges"]["clk_qn"], tpl)
        if "clear_qn" in res["edges"]:
            qn += _edge_timing("RESET_B", "preset", res["edges"]["clear_qn"], tpl, rise_only=True,
                               sense="negative_unate")
            qn += _edge_power("RESET_B", res["edges"]["clear_qn"], vdd, ptpl, ("rise",))
        out += qn + ["    }"]
    out += ins
    out.append("  }")
    return "\n".join(out) + "\n"


def _domain_lines(supply, data_pin=False):
    """A level shifter's pin: its supply's voltage range (and the data-pin mark on its input)."""
    lo, hi = VOLTAGE_RANGE[supply]
    kind = "input" if data_pin else "output"
    return ("      level_shifter_data_pin : true;\n" if data_pin else "") + \
        f"      {kind}_voltage_range ({num(lo)}, {num(hi)});\n"


def _input_pin(pin, edges, supply="VPWR", shifter=False):
    """edges: (rise pF, fall pF)."""
    return (f"    pin ({pin}) {{\n      direction : input;\n      related_power_pin : {supply};\n"
            f"      related_ground_pin : VGND;\n" + (_domain_lines(supply, True) if shifter else "")
            + "\n".join(cap_lines(*edges)) + "\n    }")


def cell_text(res, corner, row):
    cell, meta = res["cell"], res["meta"]
    dsn = registry.generate(cell, row)
    area = dsn.params["width"] * dsn.params["height"] / 1e6   # equal to the LEF SIZE
    out = [f"  cell ({cell}) {{", f"    area : {area:.4f};"]
    if res.get("physical_only"):
        out.append("    dont_touch : true;\n    dont_use : true;")
        if meta["class"] == "WELLTAP":
            out.append("    is_tap_cell : true;")
        out.append('    pg_pin (VPWR) { pg_type : primary_power; voltage_name : "VPWR"; }')
        out.append('    pg_pin (VGND) { pg_type : primary_ground; voltage_name : "VGND"; }')
        out.append("  }")
        return "\n".join(out) + "\n"
    leak = res["leakage"]
    ls = meta.get("level_shifter")
    out.append(f"    cell_leakage_power : {num(sum(v for _, v in leak) / len(leak))};")
    for k, (state, v) in enumerate(leak if len(leak) > 1 else []):
        # a level shifter: each supply's share of each state, under its own pg pin
        for pg, share in (res["leak_supply"][k].items() if ls else (("VPWR", v),)):
            out.append(f'    leakage_power () {{ when : "{_when(state)}"; value : {num(share + 0.0)}; related_pg_pin : {pg}; }}')
    if ls:   # placed by name where a signal crosses domains, never chosen as a buffer by synthesis
        out.insert(2, f"    dont_use : true;\n    is_level_shifter : true;\n    level_shifter_type : {ls['type']};")
    out.append(_pg_pins(bool(ls)).rstrip("\n"))
    if meta.get("schmitt") or meta.get("three_state") or meta.get("clock_cell") or meta.get("delay_cell"):
        # instantiated by name: synthesis would take a Schmitt input for a buffer and a tri-state
        # driver, its enable left open, for an inverter or a buffer; a clock cell for a logic
        # inverter or buffer (CTS takes them from the platform's list); the delay cell for a buffer
        out.insert(2, "    dont_use : true;")
    if res.get("sequential"):
        return seq_cell_text(res, corner, out)
    if res.get("diode"):    # placed by repair_antennas (LEF CLASS CORE ANTENNACELL), never by synthesis
        out.insert(2, "    dont_use : true;")
        out.append(_input_pin(meta["diode"], res["pincap_edges"][meta["diode"]]) + "\n  }")
        return "\n".join(out) + "\n"
    if res.get("static"):
        if not meta["outputs"]:     # decaps: placed by the flow, never by synthesis or resizing
            out.insert(2, "    dont_use : true;")
        for o, fn in meta["outputs"].items():
            # a tie drives only gates: its limit is the load its output charges from the other
            # rail within the library's largest transition (a transient, combinational.tie_limit)
            slew = axes(1)[0][-1]
            cap = res["tie_limit"]["cap"]
            out.append(f'    pin ({o}) {{\n      direction : output;\n      function : "{fn}";\n'
                       f'      related_power_pin : VPWR;\n      related_ground_pin : VGND;\n'
                       f'      max_capacitance : {num(cap)};\n      max_transition : {num(slew)};\n    }}')
        out.append("  }")
        return "\n".join(out) + "\n"
    in_supply, out_supply = (ls["input"], ls["output"]) if ls else ("VPWR", "VPWR")
    ins = []      # the input pin groups: written after the outputs (the Verilog module's pin order)
    for pin in meta["inputs"]:
        text = _input_pin(pin, res["pincap_edges"][pin], in_supply, bool(ls))
        if res.get("schmitt") and pin == meta["schmitt"]["input"]:     # its thresholds (header group)
            text = text.replace("      direction : input;\n", f"      direction : input;\n      input_voltage : {cell}_{pin};\n")
        ins.append(text)
    vdd = corner["vdd"]
    for o, fn in meta["outputs"].items():
        my = [a for a in res["arcs"] if a["arc"][1] == o]
        slews, loads = my[0]["slews"], my[0]["loads"]
        _, v_out, lv = my[0].get("levels", (vdd, vdd, None))
        ts = meta.get("three_state")
        p = [f"    pin ({o}) {{", "      direction : output;", f'      function : "{fn}";',
             *([f'      three_state : "{"!" if ts["active"] else ""}{ts["enable"]}";'] if ts else []),
             f"      related_power_pin : {out_supply};", "      related_ground_pin : VGND;",
             *([_domain_lines(out_supply).rstrip("\n")] if ls else []),
             f"      max_capacitance : {num(loads[-1])};", f"      max_transition : {num(slews[-1])};"]
        tpl, ptpl = f"drvhv_7x7_x{drive(cell)}", f"drvhv_power_7x7_x{drive(cell)}"
        tables = {}
        for (pin, _), group in state_arcs([a["arc"] for a in my]).items():
            per = [(a, _arc_tables(a, vdd, lv)) for a in my if a["arc"][0] == pin]
            if len(per) == 1:
                (a, t), = per
                p += _comb_timing(pin, a["sense"], t, tpl, slews, loads) + _comb_power(pin, t, ptpl, slews, loads)
                tables[pin] = [t]
                continue
            # a non-unate pin: one group per sensitising state, and a default group with the
            # slowest state at each entry (what a reader that ignores `when` times with)
            worst = {k: worst_table([(_when(a["arc"][3]), t[k]) for a, t in per])[0] for k in DELAY_TABLES}
            p += _comb_timing(pin, "non_unate", worst, tpl, slews, loads)
            for a, t in per:
                p += _comb_timing(pin, a["sense"], t, tpl, slews, loads, a["arc"][3])
                p += _comb_power(pin, t, ptpl, slews, loads, a["arc"][3])
            tables[pin] = [worst] + [t for _, t in per]
        trans = [t[k] for ts_ in tables.values() for t in ts_ for k in ("rise_transition", "fall_transition")]
        if ts:
            e = res["enable"]
            trans += [[[x * 1e9 for x in row] for row in e["enable"][k]] for k in ("rise_tr", "fall_tr")]
        p[p.index(f"      max_capacitance : {num(loads[-1])};")] = \
            f"      max_capacitance : {num(table_limit(loads, trans, slews[-1], f'{cell} {o}'))};"
        if ts:
            p += _tristate_timing(res["enable"], ts, f"drvhv_7x7_x{drive(cell)}")
        p.append("    }")
        out += p
    out += ins
    out.append("  }")
    return "\n".join(out) + "\n"


DELAY_TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
CAP_AGREE = 0.02     # rise and fall capacitance within 2 % of their mean: one `capacitance`


def _arc_tables(a, vdd, lv):
    """A combinational arc's tables in Liberty units (ns, pJ), keyed by the output edge: cell_rise
    and rise_transition follow the input edge that gives an output rise (the arc's sense in its
    state); rise_power is internal energy: supply energy (both supplies of a level shifter)
    minus the C*V^2 the output's supply hands to the load (switching power is the tool's
    C*V^2/2 per toggle)."""
    v, slews, loads = a["values"], a["slews"], a["loads"]
    _, v_out, _ = a.get("levels", (vdd, vdd, None))
    rise_key, fall_key = ("in_rise", "in_fall") if a["out_edge_after_rise"] == "rise" else ("in_fall", "in_rise")
    grid = lambda key: [[v[(i, j)][key] * 1e9 for j in range(len(loads))] for i in range(len(slews))]  # noqa: E731
    e = lambda key: [[-(v[(i, j)][f"q_{key}"] * vdd + (v[(i, j)][f"q2_{key}"] * lv if lv else 0)) * 1e12  # noqa: E731
                      for j in range(len(loads))] for i in range(len(slews))]
    return {"cell_rise": grid(f"d_{rise_key}"), "rise_transition": grid(f"s_{rise_key}"),
            "cell_fall": grid(f"d_{fall_key}"), "fall_transition": grid(f"s_{fall_key}"),
            "rise_power": [[x - loads[j] * v_out * v_out for j, x in enumerate(row)] for row in e(rise_key)],
            "fall_power": e(fall_key)}


def _sdf_cond(state):
    return " && ".join(f"{p} == 1'b{v}" for p, v in state.items())


def _state_lines(state):
    return [f'        when : "{_when(state)}";', f'        sdf_cond : "{_sdf_cond(state)}";'] if state else []


def _comb_timing(pin, sense, t, tpl, slews, loads, state=None):
    return [f"      timing () {{\n        related_pin : \"{pin}\";", *_state_lines(state),
            f"        timing_sense : {sense};", *(_table(k, tpl, slews, loads, t[k]) for k in DELAY_TABLES), "      }"]


def _comb_power(pin, t, ptpl, slews, loads, state=None):
    return [f"      internal_power () {{\n        related_pin : \"{pin}\";", *_state_lines(state)[:1],
            _table("rise_power", ptpl, slews, loads, t["rise_power"]),
            _table("fall_power", ptpl, slews, loads, t["fall_power"]), "      }"]


def table_limit(loads, tables, limit, what):
    """The max_capacitance an output pin can state (pF): the load at which the first of its
    transition tables' rows reaches `limit` (the file's max_transition), linear between the two
    loads either side, rounded down to 4 digits; the largest load where none reaches it. Every
    table entry at or below it is then within the limit. A row over the limit at the smallest
    load is a DriverowsError."""
    cap = loads[-1]
    for t in tables:
        for row in t:
            if not all(math.isfinite(x) for x in row):      # a NaN is never "over": it would pass unseen
                raise DriverowsError(f"{what}: a transition table row holds a value that is not a number: {row}")
            j = next((k for k, x in enumerate(row) if x > limit), None)
            if j is None:
                continue
            if j == 0:
                raise DriverowsError(f"{what}: transition {row[0]:.3g} ns over max_transition {limit} ns at the "
                                     f"smallest load {loads[0]} pF")
            cap = min(cap, loads[j - 1] + (limit - row[j - 1]) * (loads[j] - loads[j - 1]) / (row[j] - row[j - 1]))
    return cap if cap == loads[-1] else round_down(cap)


def cap_lines(rise, fall, indent="      "):
    """An input pin's capacitance lines (pF): `capacitance` (the mean) alone where the rising and
    the falling ramp's agree within CAP_AGREE of it, else `capacitance` (the larger) with
    rise_capacitance and fall_capacitance."""
    if not (math.isfinite(rise) and math.isfinite(fall)):
        raise DriverowsError(f"input capacitance rise {rise} / fall {fall} pF is not a number")
    mean = (rise + fall) / 2
    if abs(rise - fall) <= CAP_AGREE * mean:
        return [f"{indent}capacitance : {num(mean)};"]
    return [f"{indent}capacitance : {num(max(rise, fall))};", f"{indent}rise_capacitance : {num(rise)};",
            f"{indent}fall_capacitance : {num(fall)};"]


def _tristate_timing(e, ts, tpl):
    """The enable's three_state_enable (Z -> 1 / Z -> 0, with the output's transitions) and
    three_state_disable (0 -> Z / 1 -> Z) timing groups."""
    sense = "positive_unate" if ts["active"] else "negative_unate"
    grid = lambda rows: [[v * 1e9 for v in row] for row in rows]   # noqa: E731
    t = [f"      timing () {{\n        related_pin : \"{ts['enable']}\";\n        timing_sense : {sense};\n"
         f"        timing_type : three_state_enable;"]
    for name, key in (("cell_rise", "rise"), ("rise_transition", "rise_tr"), ("cell_fall", "fall"),
                      ("fall_transition", "fall_tr")):
        t.append(_table(name, tpl, e["slews"], e["loads"], grid(e["enable"][key])))
    t += ["      }", f"      timing () {{\n        related_pin : \"{ts['enable']}\";\n        timing_sense : "
          f"{'negative_unate' if ts['active'] else 'positive_unate'};\n        timing_type : three_state_disable;"]
    for name, key in (("cell_rise", "rise"), ("cell_fall", "fall")):
        t.append(_table(name, tpl, e["slews"], e["loads"], grid(e["disable"][key])))
    # a released output has no transition of its own (the bus's other driver or keeper sets it)
    t += [f"        {name} (scalar) {{ values (\"0\"); }}" for name in ("rise_transition", "fall_transition")]
    t.append("      }")
    return t


# process derating index of each model corner (1 typical; above 1 slow, below 1 fast)
PROCESS = {"tt": 1.0, "ss": 1.5, "ff": 0.5}


def header(cname, corner, drives):
    nom = {"tt": "typical", "ss": "slow", "ff": "fast"}[corner["model"]]
    proc = num(PROCESS[corner["model"]])
    t = [f"library ({LIB_NAME}__{cname}) {{",
         "  /* DRVHV_SKY130A: sky130 g5v0d10v5 cells, characterised by driverows (ngspice 45 on",
         f"     Magic-extracted netlists with parasitic caps), {corner['model']} models, {corner['temp']} C,"
         f" {corner['vdd']} V. */",
         "  technology (cmos);", "  delay_model : table_lookup;", '  time_unit : "1ns";', '  voltage_unit : "1V";',
         '  current_unit : "1mA";', '  pulling_resistance_unit : "1kohm";', '  leakage_power_unit : "1nW";',
         "  capacitive_load_unit (1, pf);",
         "  input_threshold_pct_rise : 50;", "  input_threshold_pct_fall : 50;",
         "  output_threshold_pct_rise : 50;", "  output_threshold_pct_fall : 50;",
         "  slew_lower_threshold_pct_rise : 20;", "  slew_upper_threshold_pct_rise : 80;",
         "  slew_lower_threshold_pct_fall : 20;", "  slew_upper_threshold_pct_fall : 80;",
         "  slew_derate_from_library : 1.0;",
         f"  nom_process : {proc};", f"  nom_temperature : {corner['temp']};", f"  nom_voltage : {corner['vdd']};",
         f'  voltage_map (VPWR, {corner["vdd"]});',
         *([f'  voltage_map (LVPWR, {corner["lvpwr"]});'] if "lvpwr" in corner else []), '  voltage_map (VGND, 0);',
         f'  voltage_map (VPB, {corner["vdd"]});', '  voltage_map (VNB, 0);',
         f"  operating_conditions ({cname}) {{ process : {proc}; temperature : {corner['temp']}; "
         f"voltage : {corner['vdd']}; tree_type : balanced_tree; }}",
         f"  default_operating_conditions : {cname};",
         "  default_cell_leakage_power : 0;", "  default_fanout_load : 1;", "  default_inout_pin_cap : 0;",
         "  default_input_pin_cap : 0;", "  default_output_pin_cap : 0;", "  default_leakage_power_density : 0;",
         f"  default_max_transition : {num(axes(1)[0][-1])};"]
    t.append(f"  lu_table_template (drvhv_constraint_3x3) {{\n    variable_1 : related_pin_transition;\n"
             f"    variable_2 : constrained_pin_transition;\n"
             f"    index_1 (\"{', '.join(num(s) for s in CONSTRAINT_SLEWS)}\");\n"
             f"    index_2 (\"{', '.join(num(s) for s in CONSTRAINT_SLEWS)}\");\n  }}")
    t.append(f"  power_lut_template (drvhv_power_7) {{\n    variable_1 : input_transition_time;\n"
             f"    index_1 (\"{', '.join(num(s) for s in axes(1)[0])}\");\n  }}")
    for d in sorted(drives):
        slews, loads = axes(d)
        for kind, name in (("delay", f"drvhv_7x7_x{d}"), ("power", f"drvhv_power_7x7_x{d}")):
            # the Liberty variable names differ: power tables index input_transition_time (OpenSTA
            # crashed in report_power on input_net_transition there)
            block, var = (("lu_table_template", "input_net_transition") if kind == "delay"
                          else ("power_lut_template", "input_transition_time"))
            t.append(f"  {block} ({name}) {{\n    variable_1 : {var};\n"
                     f"    variable_2 : total_output_net_capacitance;\n"
                     f"    index_1 (\"{', '.join(num(s) for s in slews)}\");\n"
                     f"    index_2 (\"{', '.join(num(c) for c in loads)}\");\n  }}")
    return "\n".join(t) + "\n"


def liberty_text(cname, results):
    corner = corner_of(cname)
    row = RowTemplate()
    drives = {drive(r["cell"]) for r in results if not (r.get("physical_only") or r.get("static"))} or {1}
    # a Schmitt input's thresholds at this corner: vil = VT-, vih = VT+ (OpenSTA and Yosys read them)
    groups = "".join(f"  input_voltage ({r['cell']}_{r['meta']['schmitt']['input']}) {{\n"
                     f"    vil : {num(r['schmitt']['vt_minus'])};\n    vih : {num(r['schmitt']['vt_plus'])};\n"
                     f"    vimin : 0;\n    vimax : {num(corner['vdd'])};\n  }}\n"
                     for r in sorted(results, key=lambda r: r["cell"]) if r.get("schmitt"))
    return header(cname, corner, drives) + groups + "".join(cell_text(r, corner, row) for r in
                                                   sorted(results, key=lambda r: r["cell"])) + "}\n"


def same_at(a, b, digits=3):
    """Two Liberty texts equal, numbers compared at `digits` significant digits (how the
    committed files are checked against a fresh run)."""
    tok = lambda t: re.findall(r"[-+]?\d*\.?\d+(?:[eE][-+]?\d+)?|[^\s\d.+-]+|[.+-]", t)
    ta, tb = tok(a), tok(b)
    if len(ta) != len(tb):
        return False
    for x, y in zip(ta, tb):
        try:
            fx, fy = float(x), float(y)
        except ValueError:
            if x != y:
                return False
            continue
        if f"{fx:.{digits}g}" != f"{fy:.{digits}g}":
            return False
    return True


def write_liberty(cname, results, lib_dir=None):
    text = liberty_text(cname, results)
    return write_atomic(lib_path(cname, lib_dir), text)


def parse(path):
    """{cell: {'area', 'pins': {out: {related: {table: rows}}} (default groups), 'when': {(out,
    related, when): {table: rows, 'sense'}} (a non-unate arc's states), 'senses': {(out, related):
    timing_sense}, 'constraints': {(pin, related, timing_type): {table: rows}}, 'patterns': {(pin,
    related, timing_type, rise|fall_constraint): [worst data pattern per entry, row by row]},
    'min_pulse_width': {(pin, high|low): ns}, 'pincap': {pin: pF}, 'pincap_edges': {pin: (rise,
    fall) pF}, 'max_capacitance' / 'max_transition': {pin: pF / ns}, 'axes': {(out, related) or (pin, related,
    timing_type) or (out, related, when): {table: (index_1, index_2)}}, 'power': {(out, related,
    rise|fall_power): {'slews', 'loads', 'values'}}, 'power_when': {(out, related, when,
    rise|fall_power): ...}, 'pin_power': {pin: {rise|fall_power: {'when', 'index_1', 'values'}}},
    'leakage' (every leakage_power value, nW), 'leakage_states' ({when: nW}: each input state's
    total over its supplies; {'': cell_leakage} for a one-state cell), 'cell_leakage'}} of a
    Liberty file."""
    text = Path(path).read_text()
    cells = {}
    for m in re.finditer(r"\n  cell \((\w+)\) \{(.*?)\n  \}", text, re.S):
        name, body = m.group(1), m.group(2)
        cell = {"area": float(re.search(r"area : ([0-9.]+);", body).group(1)), "pins": {}}
        for pm in re.finditer(r"\n    pin \((\w+)\) \{(.*?)\n    \}", body, re.S):
            pin, pbody = pm.group(1), pm.group(2)
            cap = re.search(r"\n      capacitance : ([-0-9.eE+]+);", pbody)
            if cap:
                cell.setdefault("pincap", {})[pin] = float(cap.group(1))
                edge = [re.search(rf"\n      {k}_capacitance : ([-0-9.eE+]+);", pbody) for k in ("rise", "fall")]
                cell.setdefault("pincap_edges", {})[pin] = tuple(float(e.group(1)) if e else float(cap.group(1))
                                                                 for e in edge)
            for tm in re.finditer(r"timing \(\) \{\s*related_pin : \"(\w+)\";(.*?)\n      \}", pbody, re.S):
                tables, table_axes = {}, {}
                for t in re.finditer(r"(cell_rise|cell_fall|rise_transition|fall_transition|rise_constraint|"
                                     r"fall_constraint) \(\w+\) \{\s*index_1 \(\"([^\"]*)\"\);\s*"
                                     r"index_2 \(\"([^\"]*)\"\);\s*values \((.*?)\);", tm.group(2), re.S):
                    rows = re.findall(r'"([^"]*)"', t.group(4))
                    tables[t.group(1)] = [[float(x) for x in r.split(",")] for r in rows]
                    table_axes[t.group(1)] = ([float(x) for x in t.group(2).split(",")],
                                              [float(x) for x in t.group(3).split(",")])
                ttype = re.search(r"timing_type : (\w+);", tm.group(2))
                when = re.search(r'\n        when : "([^"]*)";', tm.group(2))
                sense = re.search(r"timing_sense : (\w+);", tm.group(2))
                if when:     # one sensitising state of a non-unate arc
                    key = (pin, tm.group(1), when.group(1))
                    cell.setdefault("when", {})[key] = {**tables, "sense": sense.group(1) if sense else None}
                    cell.setdefault("axes", {})[key] = table_axes
                    continue
                if sense:
                    cell.setdefault("senses", {})[(pin, tm.group(1))] = sense.group(1)
                if ttype and ttype.group(1).startswith("three_state"):     # a tri-state enable's arcs
                    key = (pin, tm.group(1), ttype.group(1))
                    cell.setdefault("three_state", {})[key] = tables
                    cell.setdefault("axes", {})[key] = table_axes
                    continue
                if ttype and ttype.group(1) not in ("rising_edge", "falling_edge", "clear", "preset"):
                    key = (pin, tm.group(1), ttype.group(1))
                    cell.setdefault("constraints", {})[key] = tables
                    for pm_ in re.finditer(r"/\* (rise|fall)_constraint worst data pattern per entry \(row by row\): "
                                           r"(.*?) \*/", tm.group(2)):
                        cell.setdefault("patterns", {})[(*key, f"{pm_.group(1)}_constraint")] = \
                            pm_.group(2).split("; ")
                else:
                    key = (pin, tm.group(1))
                    cell["pins"].setdefault(pin, {})[tm.group(1)] = tables
                cell.setdefault("axes", {})[key] = table_axes
            for ip in re.finditer(r"internal_power \(\) \{\s*related_pin : \"(\w+)\";(.*?)\n      \}", pbody, re.S):
                when = re.search(r'\n        when : "([^"]*)";', ip.group(2))
                for t in re.finditer(r'(rise_power|fall_power) \(\w+\) \{\s*index_1 \("([^"]*)"\);\s*'
                                     r'index_2 \("([^"]*)"\);\s*values \((.*?)\);', ip.group(2), re.S):
                    rows = re.findall(r'"([^"]*)"', t.group(4))
                    table = {"slews": [float(x) for x in t.group(2).split(",")],
                             "loads": [float(x) for x in t.group(3).split(",")],
                             "values": [[float(x) for x in r.split(",")] for r in rows]}
                    if when:
                        cell.setdefault("power_when", {})[(pin, ip.group(1), when.group(1), t.group(1))] = table
                    else:
                        cell.setdefault("power", {})[(pin, ip.group(1), t.group(1))] = table
            # an input pin's own energy (1-D over its transition), a `when` where the group has one
            for ip in re.finditer(r'internal_power \(\) \{\n(?:        when : "([^"]*)";\n)?        '
                                  r'(rise_power|fall_power) \(\w+\) \{\s*index_1 \("([^"]*)"\);\s*'
                                  r'values \("([^"]*)"\);', pbody):
                cell.setdefault("pin_power", {}).setdefault(pin, {})[ip.group(2)] = {
                    "when": ip.group(1), "index_1": [float(x) for x in ip.group(3).split(",")],
                    "values": [float(x) for x in ip.group(4).split(",")]}
            for lim in ("max_capacitance", "max_transition"):
                mc = re.search(rf"\n      {lim} : ([-0-9.eE+]+);", pbody)
                if mc:
                    cell.setdefault(lim, {})[pin] = float(mc.group(1))
            for mw in re.finditer(r"min_pulse_width_(high|low) : ([0-9.eE+-]+);", pbody):
                cell.setdefault("min_pulse_width", {})[(pin, mw.group(1))] = float(mw.group(2))
        shares = re.findall(r'leakage_power \(\) \{ when : "([^"]*)"; value : ([-0-9.eE+]+);', body)
        cell["leakage"] = [float(v) for _, v in shares]
        lk = re.search(r"cell_leakage_power : ([-0-9.eE+]+);", body)
        if lk:
            cell["cell_leakage"] = float(lk.group(1))
        # each input state's total (a level shifter writes one share per supply); a cell with one
        # state (no inputs) has only its cell_leakage_power
        states = {}
        for when, v in shares:
            states[when] = states.get(when, 0.0) + float(v)
        if not states and lk:
            states[""] = float(lk.group(1))
        cell["leakage_states"] = states
        cells[name] = cell
    return cells
