"""Liberty checks: the committed files against a fresh run.

- recheck(): one arc per cell (the clock/gate -> Q edge of a sequential cell, and its setup
  and hold of D) re-simulated (fresh, never from the cache) at a mid-table point must land
  within TOLERANCE of the Liberty's value;
- sta_check(): OpenSTA reads the Liberty without a warning and reports a path through
  every logic cell; yosys_check(): read_liberty, abc -liberty and dfflibmap -liberty accept it.
"""
import math
import os
import re
import tempfile
from pathlib import Path

from driverows import DriverowsError, finite, registry, tools
from driverows.characterise import sequential
from driverows.characterise.combinational import arcs, run_arc
from driverows.characterise.runner import axes, drive, netlist

TOLERANCE = 0.10
MID = (3, 3)              # index into the 7 x 7 table: 0.4 ns input transition, 20 fF x drive
MID_CONSTRAINT = (1, 1)   # index into the 3 x 3 constraint table: 0.4 ns clock and data


def recheck(cname, cell, lib_cells):
    """Fresh simulation (never from the cache) of one arc per cell at a mid-table point, and
    for a sequential cell also the setup and hold of D at MID_CONSTRAINT: {what: (table value,
    simulated, allowed difference)}, all in ns. A delay is allowed TOLERANCE of itself; a
    constraint TOLERANCE of itself or one step of the bisection that found it, whichever is
    larger (the search cannot place a constraint closer than its step)."""
    meta = registry.load(cell).CELL
    if meta.get("sequential"):
        return {**_recheck_edge(cname, cell, meta, lib_cells), **_recheck_constraints(cname, cell, meta, lib_cells)}
    arc = arcs(meta)[0]
    pin, out, sense, st = arc
    slews, loads = axes(drive(cell))
    i, j = MID
    res = run_arc(cell, cname, arc, netlist(cell), {"no_sha": True}, points=[(i, j, slews[i], loads[j])])
    v = res["values"][(i, j)]
    er = res["out_edge_after_rise"]
    sim = {"cell_rise": v["d_in_rise" if er == "rise" else "d_in_fall"] * 1e9,
           "cell_fall": v["d_in_fall" if er == "rise" else "d_in_rise"] * 1e9}
    # a non-unate pin's first arc is one of its states: its `when` group, not the default (the slowest)
    when = " & ".join(p if v else f"!{p}" for p, v in st.items())
    tables = lib_cells[cell].get("when", {}).get((out, pin, when)) or lib_cells[cell]["pins"][out][pin]
    return {k: (tables[k][i][j], s, allowance(k, s)) for k, s in sim.items()}


DELAY_ENTRIES = ("cell_rise", "cell_fall")


def allowance(what, sim):
    """The difference (ns) a rechecked entry may have from its fresh simulation `sim` (ns): a
    delay (cell_rise, cell_fall) TOLERANCE of the simulated value; a constraint (an entry
    `<timing_type> rise_constraint` / `fall_constraint`) TOLERANCE of it or one step of the
    bisection that found it, whichever is larger (the search cannot place a constraint closer
    than its step). Any other entry is a DriverowsError."""
    sim = finite(sim, f"recheck {what}: simulated value")
    if what in DELAY_ENTRIES:
        return TOLERANCE * abs(sim)
    if str(what).endswith(("rise_constraint", "fall_constraint")):
        return max(TOLERANCE * abs(sim), sequential.step_ns())
    raise DriverowsError(f"recheck: no allowance for the entry '{what}'")


def recheck_ok(table, sim, allowed):
    """The recheck's verdict: the Liberty's value within `allowed` of the fresh simulation (all
    ns). A missing or non-finite value, or a negative allowance, is a DriverowsError."""
    table, sim, allowed = (finite(x, f"recheck: {n}") for x, n in
                           ((table, "table value"), (sim, "simulated value"), (allowed, "allowance")))
    if allowed < 0:
        raise DriverowsError(f"recheck: negative allowance {allowed}")
    return abs(table - sim) <= allowed


def recheck_problems(got):
    """recheck()'s {entry: (table, simulated, allowed)} -> one line per entry outside its
    allowance (empty: every entry within it). No entry at all is a DriverowsError."""
    if not got:
        raise DriverowsError("recheck: no entry to judge")
    return [f"{what}: table {table} ns vs simulated {sim:.4g} ns (allowed {allowed:.3g} ns)"
            for what, (table, sim, allowed) in got.items() if not recheck_ok(table, sim, allowed)]


def _recheck_edge(cname, cell, meta, lib_cells):
    """Sequential cells: the clock (or gate) -> Q edge at MID, fresh."""
    name = "clk_q" if meta["sequential"]["kind"] == "ff" else "gate_q"
    pin = sequential.clock_of(meta)[0]
    bench = sequential.benches(meta)[0][name]
    res = sequential.edge_arc(cell, cname, bench, netlist(cell), {"no_sha": True}, drive(cell), points=[MID])
    v = res["values"][MID]
    tables = lib_cells[cell]["pins"]["Q"][pin]
    sim = {"cell_rise": v["d_rise"] * 1e9, "cell_fall": v["d_fall"] * 1e9}
    return {k: (tables[k][MID[0]][MID[1]], s, allowance(k, s)) for k, s in sim.items()}


def _recheck_constraints(cname, cell, meta, lib_cells):
    """Setup and hold of D (data rising) at MID_CONSTRAINT, searched afresh."""
    clock, inverted = sequential.clock_of(meta)
    edge = "rising" if meta["sequential"]["kind"] == "ff" or inverted else "falling"
    i, j = MID_CONSTRAINT
    patterns = sequential.check_patterns(meta)    # every data pattern of D's checks: the Liberty holds the worst
    found = sequential.bisect(cell, cname, netlist(cell), {"no_sha": True}, meta,
                              only={v: [MID_CONSTRAINT] for k in ("setup_rise", "hold_rise") for v, _ in patterns[k]})
    out = {}
    for kind in ("setup", "hold"):
        sim = worst_pattern(found, patterns[f"{kind}_rise"], i, j, f"{cname} {cell} {kind}")
        table = lib_cells[cell]["constraints"][("D", clock, f"{kind}_{edge}")]["rise_constraint"][i][j]
        what = f"{kind}_{edge} rise_constraint"
        out[what] = (table, sim, allowance(what, sim))
    return out


def worst_pattern(found, variants, i, j, what):
    """The value (ns) a constraint entry must hold at table index (i, j): the largest over its
    data patterns (`variants` [(variant, label)] of sequential.check_patterns; `found`
    sequential.bisect()'s result). No pattern, or a value that is not a finite number, is a
    DriverowsError."""
    if not variants:
        raise DriverowsError(f"{what}: no data pattern to take the worst of")
    return max(finite(found["constraints"][v][i][j], f"{what} pattern {v}") for v, _ in variants)


def _run(cmd, env=None):
    return tools.run(cmd, env=env)


def _yosys_env():
    """Yosys's abc hangs where TERM is unset or dumb and TMPDIR is long: both set, PATH as given."""
    return dict(os.environ, TMPDIR="/tmp", TERM="xterm")


def test_netlist(cells):
    """A Verilog netlist with one instance of each logic cell between its own ports."""
    ports, body = [], []
    for k, cell in enumerate(cells):
        meta = registry.load(cell).CELL
        conns = []
        for p in meta["inputs"]:
            ports.append(f"input i{k}_{p}")
            conns.append(f".{p}(i{k}_{p})")
        for o in meta["outputs"]:
            ports.append(f"output o{k}_{o}")
            conns.append(f".{o}(o{k}_{o})")
        body.append(f"  {cell} u{k} ({', '.join(conns)});")
    return "module libcheck_top (" + ", ".join(ports) + ");\n" + "\n".join(body) + "\nendmodule\n"


def lib_logic_cells(lib):
    """The logic cells (those with inputs) a Liberty file holds: a corner's file holds either
    the level shifters or every other cell."""
    held = set(re.findall(r"\n  cell \((\w+)\)", Path(lib).read_text()))
    return [c for c in registry.cell_names() if c in held and registry.load(c).CELL.get("inputs")]


def sta_check(lib):
    cells = lib_logic_cells(lib)
    with tempfile.TemporaryDirectory() as d:
        v = Path(d) / "top.v"
        v.write_text(test_netlist(cells))
        tcl = [f"read_liberty {lib}", f"read_verilog {v}", "link_design libcheck_top",
               "set_input_delay 0 [all_inputs]", "set_output_delay 0 [all_outputs]",
               "set_load 0.01 [all_outputs]", "set_input_transition 0.2 [all_inputs]"]
        for k, c in enumerate(cells):
            pin = registry.load(c).CELL["inputs"][0]
            tcl.append(f'puts "PATH {c}"; report_checks -unconstrained -through [get_pins u{k}/{pin}] -format full')
        tcl.append("exit")
        (Path(d) / "s.tcl").write_text("\n".join(tcl) + "\n")
        code, out = _run(["sta", "-no_init", "-no_splash", "-exit", str(Path(d) / "s.tcl")])
    warnings = [l for l in out.splitlines() if re.search(r"\b(Warning|Error)\b", l)]
    paths = {c: (f"u{k}/" in out.split(f"PATH {c}")[1].split("PATH")[0]) if f"PATH {c}" in out else False
             for k, c in enumerate(cells)}
    return {"code": code, "warnings": warnings, "paths": paths, "log": out}


def sta_two_flops(lib, period=10.0):
    """OpenSTA on two drvhv_dfrtp_1 with an inverter between them: the setup and hold
    checks of the second flop, from the Liberty's constraint tables."""
    v = ("module two_flops (input clk, input rst_n, input d, output q);\n  wire q1, n1;\n"
         "  drvhv_dfrtp_1 f1 (.CLK(clk), .D(d), .RESET_B(rst_n), .Q(q1));\n"
         "  drvhv_inv_1 i1 (.A(q1), .Y(n1));\n"
         "  drvhv_dfrtp_1 f2 (.CLK(clk), .D(n1), .RESET_B(rst_n), .Q(q));\nendmodule\n")
    with tempfile.TemporaryDirectory() as d:
        (Path(d) / "t.v").write_text(v)
        tcl = [f"read_liberty {lib}", f"read_verilog {Path(d) / 't.v'}", "link_design two_flops",
               f"create_clock -name clk -period {period} [get_ports clk]",
               "set_input_transition 0.1 [all_inputs]", "set_input_delay 0 -clock clk [get_ports {d rst_n}]",
               "set_output_delay 0 -clock clk [get_ports q]", "set_load 0.01 [all_outputs]",
               'puts "SETUP"; report_checks -path_delay max -to [get_pins f2/D] -format full',
               'puts "HOLD"; report_checks -path_delay min -to [get_pins f2/D] -format full', "exit"]
        (Path(d) / "s.tcl").write_text("\n".join(tcl) + "\n")
        code, out = _run(["sta", "-no_init", "-no_splash", "-exit", str(Path(d) / "s.tcl")])
    setup, hold = out.split("SETUP")[-1].split("HOLD")[0], out.split("HOLD")[-1]
    slack = lambda t: [float(x) for x in re.findall(r"(-?[0-9.]+)\s+slack", t)]  # noqa: E731
    return {"code": code, "log": out, "setup_time": "library setup time" in setup,
            "hold_time": "library hold time" in hold, "setup_slack": slack(setup), "hold_slack": slack(hold)}


def yosys_check(lib):
    cells = lib_logic_cells(lib)
    with tempfile.TemporaryDirectory() as d:
        rtl = Path(d) / "rtl.v"
        # combinational only until the library has flip-flops (the sequential issue adds a flop here)
        rtl.write_text("module t(input a, input b, input c, input s, input clk, input rst_n, output y, output z,\n"
                       "         output w, output v, output u, output reg r);\n"
                       "  assign y = ~a; assign z = b; assign w = ~(a & b);\n"
                       "  assign v = s ? b : a; assign u = ~((a | b) & c);\n"
                       "  always @(posedge clk or negedge rst_n) if (!rst_n) r <= 1'b0; else r <= a ^ r;\n"
                       "endmodule\n")
        env = _yosys_env()
        code_ff, out_ff = _run(["yosys", "-q", "-p", f"read_liberty -lib {lib}; read_verilog {rtl}; "
                                f"synth -top t; dfflibmap -liberty {lib}"], env=env)
        script = (f"read_liberty -lib {lib}; read_verilog {rtl}; synth -top t; "
                  f"dfflibmap -liberty {lib}; abc -liberty {lib}; opt_clean; stat -liberty {lib}")
        code, out = _run(["yosys", "-p", script], env=env)
        code2, out2 = _run(["yosys", "-p", f"read_liberty -lib {lib}"], env=_yosys_env())
    return {"code": code, "log": out, "read_code": code2, "read_log": out2, "cells": cells,
            "dfflibmap_code": code_ff, "dfflibmap_log": out_ff, "gate_classes": len({
                registry.load(c).CELL["function"] for c in cells})}


# process index a corner's operating_conditions must carry (typical 1, slow above, fast below)
PROCESS_SIDE = {"tt": lambda p: p == 1, "ss": lambda p: p > 1, "ff": lambda p: p < 1}


def policy(text, corner_model):
    """Library rules a flow relies on, as a list of problems (empty when met): every tie output
    has max_capacitance and max_transition; every cell that is not logic (tap, fill, decap,
    diode) and every level shifter, Schmitt input, tri-state driver, clock-tree cell and delay
    cell is dont_use; the operating conditions' process index is on the corner's side of typical."""
    problems = []
    for m in re.finditer(r"\n  cell \((\w+)\) \{(.*?)\n  \}", text, re.S):
        cell, body = m.groups()
        meta = registry.load(cell).CELL
        for kind in ("level_shifter", "schmitt", "three_state", "clock_cell", "delay_cell"):
            if meta.get(kind) and "dont_use : true;" not in body:
                problems.append(f"{cell}: {kind.replace('_', ' ')} cell not dont_use (synthesis would use it as a "
                                "buffer or an inverter)")
        if not meta.get("inputs"):
            if meta.get("outputs"):
                for attr in ("max_capacitance", "max_transition"):
                    if attr not in body:
                        problems.append(f"{cell}: tie output without {attr}")
            elif "dont_use : true;" not in body:
                problems.append(f"{cell}: physical-only cell not dont_use")
    proc = re.search(r"operating_conditions \(\S+\) \{ process : ([0-9.eE+-]+);", text)
    if not proc or not PROCESS_SIDE[corner_model](float(proc.group(1))):
        problems.append(f"operating_conditions process {proc.group(1) if proc else 'missing'} is not a "
                        f"{corner_model} value")
    return problems


LEAK_LIMIT_A = 1e-9     # per input state at tt, as CI holds the 3.3 V files (test_07)


def leak_problems(cells_got, vdd):
    """{cell: [(state, nW)]} at supply `vdd` (V) -> one line per state that draws more than
    LEAK_LIMIT_A (nW / V = nA; a state of a level shifter is the sum of its supplies' shares).
    A cell with no state, a value that is not a finite number, or vdd <= 0 is a DriverowsError."""
    vdd = finite(vdd, "leakage: supply")
    if vdd <= 0:
        raise DriverowsError(f"leakage: supply {vdd} V")
    problems = []
    for cell, states in sorted(cells_got.items()):
        states = list(states)
        if not states:
            raise DriverowsError(f"{cell}: no leakage state to judge")
        for state, nw in states:
            amps = finite(nw, f"{cell} leakage in state {state}") * 1e-9 / vdd
            if amps > LEAK_LIMIT_A:
                problems.append(f"{cell}: leaks {amps * 1e9:.4g} nA in state {state or '(the only one)'} "
                                f"(> {LEAK_LIMIT_A * 1e9:g} nA)")
    return problems


def main_arc_delay(lib_cells, cell, cin_pf):
    """The main arc's worse output edge (ns) in a Liberty at the Monte Carlo point (MC_SLEW_NS
    input transition, MC_LOAD_X x the main input's tt capacitance cin_pf): the figure the spec's
    mc_delay rows bound, read off a corner's tables."""
    from checks.kit_compare import bilinear
    from driverows.characterise import montecarlo
    meta = registry.load(cell).CELL
    pin = montecarlo.main_pin(meta)
    out = "Q" if meta.get("sequential") else arcs(meta)[0][1]
    tabs, ax = lib_cells[cell]["pins"][out][pin], lib_cells[cell]["axes"][(out, pin)]
    x, y = montecarlo.MC_SLEW_NS, montecarlo.MC_LOAD_X * cin_pf
    return max(bilinear(*ax[k], tabs[k], x, y) for k in ("cell_rise", "cell_fall") if k in tabs)


def supply_rows(lib_cells, supply, vdd, cin, spec=None):
    """Problems of the logic cells in one tt Liberty against their spec rows for that supply
    ('3v3' or '5v0'): leakage_<supply>_na (every input state) and mc_delay_<supply>_ns (the main
    arc at the Monte Carlo point). cin: {cell: main input's tt 3.3 V capacitance, pF}; spec:
    {cell: rows} to use instead of the YAML (a damaged copy)."""
    import yaml
    from driverows import DESIGN_DIR
    from driverows.characterise import montecarlo
    problems = []
    for cell, got in sorted(lib_cells.items()):
        meta = registry.load(cell).CELL
        if not (meta.get("inputs") and meta.get("outputs")):
            continue
        rows = (spec or {}).get(cell) or yaml.safe_load((DESIGN_DIR / f"{cell}.yaml").read_text())["spec"]
        leak, dly = rows.get(f"leakage_{supply}_na"), rows.get(f"mc_delay_{supply}_ns")
        if leak is None or dly is None:
            problems.append(f"{cell}: spec YAML lacks leakage_{supply}_na or mc_delay_{supply}_ns")
            continue
        worst = max(got["leakage_states"].values()) / vdd      # nW / V = nA, every input state
        d = main_arc_delay(lib_cells, cell, cin[cell])
        if not (math.isfinite(worst) and math.isfinite(d)):
            problems.append(f"{cell}: leakage {worst} nA or main arc {d} ns is not a number")
            continue
        if worst > leak["max"]:
            problems.append(f"{cell}: leaks {worst:.3g} nA in a state at {vdd} V (spec max {leak['max']:g})")
        if not dly["min"] <= d <= dly["max"]:
            problems.append(f"{cell}: main arc {d:.3f} ns at ({montecarlo.MC_SLEW_NS} ns, {montecarlo.MC_LOAD_X:g} x cin) "
                            f"at {vdd} V outside [{dly['min']:g}, {dly['max']:g}]")
    return problems


def tt_input_caps():
    """{cell: main input's capacitance (pF)} from the tt 3.3 V files, as the Monte Carlo uses."""
    from driverows.characterise import montecarlo
    from driverows.characterise.liberty import lib_path, parse
    caps = {}
    for cname in ("tt_025C_3v30", "tt_025C_3v30_lv1v80"):
        for cell, got in parse(lib_path(cname)).items():
            meta = registry.load(cell).CELL
            if meta.get("inputs") and meta.get("outputs"):
                caps[cell] = got["pincap"][montecarlo.main_pin(meta)]
    return caps


def check_files(cnames, lib_dir=None):
    """The checks CI runs on the 3.3 V files, for other corners' files (`make corners`): OpenSTA
    reads each without a warning and times every logic cell, Yosys reads it, the library
    policy holds, and (tt) no input state leaks more than LEAK_LIMIT_A; a tt 5 V file's logic cells
    meet their 5 V spec rows (supply_rows). [problems]"""
    from driverows.characterise.liberty import lib_path, parse
    from driverows.characterise.runner import corner
    problems = []
    for cname in cnames:
        path, c = lib_path(cname, lib_dir), corner(cname)
        if not path.exists():
            problems.append(f"{path.name} missing")
            continue
        res = sta_check(path)
        problems += [f"{path.name}: OpenSTA {w}" for w in res["warnings"]]
        problems += [f"{path.name}: OpenSTA timed no path through {cell}" for cell, ok in res["paths"].items() if not ok]
        y = yosys_check(path)
        if y["read_code"]:
            problems.append(f"{path.name}: Yosys read_liberty failed")
        text = path.read_text()
        problems += [f"{path.name}: {p}" for p in policy(text, c["model"])]
        if c["model"] == "tt":
            got = parse(path)
            leaks = {cell: list(g["leakage_states"].items()) for cell, g in got.items()
                     if g.get("leakage_states")}      # physical-only cells have none
            problems += [f"{path.name}: {p}" for p in leak_problems(leaks, c["vdd"])]
            if c["vdd"] == 5.0:      # the 5 V spec rows of every logic cell in the file
                problems += [f"{path.name}: {p}" for p in supply_rows(got, "5v0", c["vdd"], tt_input_caps())]
    return problems


def main(argv=None):
    import argparse
    import sys
    ap = argparse.ArgumentParser(description="Liberty checks of other corners' files (make corners)")
    ap.add_argument("--corners", required=True)
    args = ap.parse_args(argv)
    problems = check_files(args.corners.split(","))
    for p in problems:
        print(p)
    print(f"{len(problems)} problems in {args.corners}")
    return 1 if problems else 0


if __name__ == "__main__":
    raise SystemExit(main())
