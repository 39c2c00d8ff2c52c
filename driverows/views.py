"""Views of the gate-column cells, written from the cell's generator file:
.sch/.sym (xschem) from its DEVICES list, the transistor-level description that LVS holds
the generated layout to; .v (Verilog model with specify delays from the tt Liberty), .md
(datasheet) and .yaml (spec) from CELL, the layout and the Liberty. DEVICES is written by hand from the logic function,
independently of the layout's gate order (SEGMENTS), so LVS checks one against the other.

    DEVICES = [("MN1", "n1", "A", "VGND", 1), ...]   # name, drain, gate, source, mult[, primitive]
    MN*: the cell's NCH primitive (bulk VNB), MP*: its PCH primitive (bulk VPB), unless the
    entry names a primitive of its own

Usage: python -m driverows.views cell ...   (writes design/<LIB>/<cell>.{sch,sym,v,md,yaml})
"""
import re
import sys

import yaml

from . import DESIGN_DIR, DriverowsError, command, registry
from .fet import FetGeometry, parse_name
from .files import write_atomic
from .row import RowTemplate

HEADER = "v {xschem version=3.4.5 file_version=1.2}\nG {}\n"


def extra_supplies(meta):
    """Supply pins besides VPWR/VGND/VPB/VNB (a level shifter's LVPWR), in CELL order."""
    return [p for p, use in meta["pins"].items() if use in ("POWER", "GROUND") and p not in ("VPWR", "VGND", "VPB", "VNB")]


def pin_order(meta):
    """The cell's one pin order, the Verilog module's: outputs, inputs (and a diode's pin), then
    VPWR, further supplies, VGND, VPB, VNB (those the cell has). The symbol (hence the .subckt
    xschem writes), the Liberty and LVS's port-order comparison all follow it."""
    pins = meta["pins"]
    signals = list(meta.get("outputs") or []) + list(meta.get("inputs") or [])
    signals += [p for p, use in pins.items() if use == "SIGNAL" and p not in signals]
    supplies = ["VPWR", *extra_supplies(meta), "VGND", "VPB", "VNB"]
    return signals + [p for p in supplies if p in pins]


def verilog_ports(cell, design_dir=None):
    """The port names of the committed Verilog module of `cell`, in its header's order (the
    power pins behind USE_POWER_PINS included)."""
    path = (design_dir or DESIGN_DIR) / f"{cell}.v"
    if not path.is_file():
        raise DriverowsError(f"{path}: missing (the cell's Verilog sets its pin order)")
    m = re.search(rf"\bmodule\s+{re.escape(cell)}\s*\((.*?)\);", path.read_text(), re.S)
    if not m:
        raise DriverowsError(f"{path}: no `module {cell} (...);` header")
    return re.findall(r"\b(?:input|output|inout)\s+(?:wire\s+)?(\w+)", m.group(1))


def symbol_pins(text):
    """The pin names of an xschem symbol in the order its pin boxes are listed: xschem writes a
    .subckt's ports, and an instance's positional nets, in this order."""
    return re.findall(r"^B 5 [^{]*\{name=(\w+)", text, re.M)


def _um(nm):
    return f"{nm / 1000:g}"


def sch_text(mod, row):
    meta = mod.CELL
    ins, outs = list(meta["inputs"]), list(meta["outputs"])
    w = {k: FetGeometry(row, parse_name(getattr(mod, k))) for k in ("NCH", "PCH")}
    lines = [HEADER + "K {}\nV {}\nS {}\nE {}",
             f"T {{{meta['name']} -- static CMOS, sky130_fd_pr g5v0d10v5, L={_um(w['NCH'].L)}; "
             f"bodies on VPB/VNB (tied by drvhv_tap)}} -200 -260 0 0 0.3 0.3 {{}}"]
    k = 0
    for i, p in enumerate(ins):
        k += 1
        lines.append(f"C {{ipin.sym}} -200 {i * 40} 0 0 {{name=p{k} lab={p}}}")
    for i, p in enumerate(outs):
        k += 1
        lines.append(f"C {{opin.sym}} {200 + 260 * len(mod.DEVICES)} {i * 40} 0 0 {{name=p{k} lab={p}}}")
    # the body/ground pins sit below the last input pin: two pins at one point are shorted
    # (xschem: "Instance pin shorted", exit 10), as S0/VNB and S1/VGND were in mux4_1
    low = max(160, 40 * len(ins))
    for p, y in (("VPWR", -200), ("VGND", low + 40), ("VPB", -160), ("VNB", low)) + \
            tuple((p, -240 - 40 * i) for i, p in enumerate(extra_supplies(meta))):
        k += 1
        lines.append(f"C {{iopin.sym}} -200 {y} 0 0 {{name=p{k} lab={p}}}")
    lab = 0
    for j, (name, d, g, s, mult, *prim) in enumerate(mod.DEVICES):
        nmos = name.startswith("MN")
        if not (nmos or name.startswith("MP")):
            raise DriverowsError(f"{meta['name']}: device {name} must start with MN or MP")
        geo = FetGeometry(row, parse_name(prim[0])) if prim else w["NCH" if nmos else "PCH"]
        kind = "nfet" if nmos else "pfet"
        x, y = 260 * j, 60 if nmos else -60
        body = "VNB" if nmos else "VPB"
        lines.append(f"C {{sky130_fd_pr/{kind}_g5v0d10v5.sym}} {x} {y} 0 0 {{name={name} L={_um(geo.L)} "
                     f"W={_um(geo.W)} nf=1 mult={mult} model={kind}_g5v0d10v5 spiceprefix=X}}")
        top, bot = (d, s) if nmos else (s, d)
        for px, py, net in ((x - 20, y, g), (x + 20, y - 30, top), (x + 20, y, body), (x + 20, y + 30, bot)):
            lab += 1
            lines.append(f"C {{lab_pin.sym}} {px} {py} 0 0 {{name=l{lab} lab={net}}}")
    return "\n".join(lines) + "\n"


def sym_text(meta):
    ins, outs = list(meta["inputs"]), list(meta["outputs"])
    n = max(len(ins), len(outs))
    h = 30 + 20 * (n - 1)
    lines = [HEADER + 'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}\nV {}\nS {}\nE {}',
             f"L 4 -40 {-h} 40 {-h} {{}}", f"L 4 -40 {h} 40 {h} {{}}",
             f"L 4 -40 {-h} -40 {h} {{}}", f"L 4 40 {-h} 40 {h} {{}}",
             f"L 4 -20 {-h - 20} -20 {-h} {{}}", f"L 4 20 {-h - 20} 20 {-h} {{}}",
             f"L 4 -20 {h} -20 {h + 20} {{}}", f"L 4 20 {h} 20 {h + 20} {{}}"]
    pins = []
    for side, names, dirn in ((-1, ins, "in"), (1, outs, "out")):
        for i, p in enumerate(names):
            y = -20 * (len(names) - 1) + 40 * i
            lines.append(f"L 4 {side * 60} {y} {side * 40} {y} {{}}")
            pins.append(f"B 5 {side * 60 - 2.5} {y - 2.5} {side * 60 + 2.5} {y + 2.5} {{name={p} dir={dirn}}}")
            lines.append(f"T {{{p}}} {side * 36 - (0 if side < 0 else 10)} {y - 6} 0 0 0.15 0.15 {{}}")
    for i, p in enumerate(extra_supplies(meta)):     # further supplies above the box, left of VPWR
        x = -40 - 20 * i
        lines.append(f"L 4 {x} {-h - 20} {x} {-h} {{}}")
        lines.append(f"T {{{p}}} {x - 4} {-h - 34} 0 0 0.1 0.1 {{}}")
        pins.append(f"B 5 {x - 2.5} {-h - 22.5} {x + 2.5} {-h - 17.5} {{name={p} dir=inout}}")
    for p, x, y in (("VPWR", -20, -h - 20), ("VPB", 20, -h - 20), ("VGND", -20, h + 20), ("VNB", 20, h + 20)):
        pins.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={p} dir=inout}}")
    order = pin_order(meta)
    lines += sorted(pins, key=lambda b: order.index(symbol_pins(b)[0]))    # the pin order, not the drawing's
    lines += [f"T {{@symname}} -38 {-h + 6} 0 0 0.15 0.15 {{}}", f"T {{@name}} 42 {-h - 10} 0 0 0.15 0.15 {{}}"]
    return "\n".join(lines) + "\n"


LIB_TT = "tt_025C_3v30"
POINT = (1, 3)     # Liberty table point quoted in .v/.md/.yaml: 0.1 ns input, 20 fF x drive


def liberty_cells(corners=None):
    """The cells of the tt Liberty files (the logic cells' and the level shifters'), merged."""
    from .characterise.liberty import lib_path, parse
    from .characterise.runner import CI_SHIFTER_CORNERS
    out = {}
    for cname in corners or (LIB_TT, CI_SHIFTER_CORNERS[0]):
        if lib_path(cname).exists():
            out.update(parse(lib_path(cname)))
    return out


_PARSED = {}


def _corner_cells(cname):
    """The cells of one corner's Liberty (parsed once per process), {} where the file is missing."""
    from .characterise.liberty import lib_path, parse
    if cname not in _PARSED:
        _PARSED[cname] = parse(lib_path(cname)) if lib_path(cname).exists() else {}
    return _PARSED[cname]


def supply_section(name, meta):
    """The datasheet's 3.3 V and 5 V columns side by side: worst delay at tt / ss / ff (the
    corner Liberty files; ff and 5 V from `make corners`), the worst state's leakage at tt, and the
    Monte Carlo spread (reports/mc.yaml)."""
    from . import ROOT
    lv = "_lv1v80" if meta.get("level_shifter") else ""
    corners = {"3v3": ("tt_025C_3v30", "ss_100C_3v30", "ff_n40C_3v30"),
               "5v0": ("tt_025C_5v00", "ss_100C_5v00", "ff_n40C_5v00")}
    lv_of = {"ss_100C_3v30": "_lv1v80", "ss_100C_5v00": "_lv1v62"} if lv else {}
    cols = {}
    for sup, names in corners.items():
        col = []
        for c in names:
            got = _corner_cells(c + lv_of.get(c, lv))
            w = worst_edge(name, got) if name in got else None
            col.append(f"{w:.3f}" if w is not None else "-")
        tt = _corner_cells(names[0] + lv).get(name)
        v = 3.3 if sup == "3v3" else 5.0
        col.append(f"{worst_leakage(tt) / v:.3g}" if tt and tt.get("leakage") else "-")
        cols[sup] = col
    mc_path = ROOT / "reports" / "mc.yaml"
    mc = (yaml.safe_load(mc_path.read_text()) or {}).get(name, {}) if mc_path.exists() else {}
    for fig, unit in (("vth", "V"), ("delay", "ns")):
        for sup in corners:
            m = mc.get(sup, {}).get(fig)
            cols[sup].append(f"{m[0]:.3f} ± {m[1]:.3f}" if m else "-")
    rows = ["worst delay, tt (ns)", "worst delay, ss (ns)", "worst delay, ff (ns)", "leakage, worst state, tt (nA)",
            "switching threshold, Monte Carlo mean ± σ (V)", "main-arc delay, Monte Carlo mean ± σ (ns)"]
    return ["", "## 3.3 V and 5 V", "",
            "Delays at 0.1 ns input transition and 20 fF × drive (a level shifter: its pair's files, LVPWR "
            "1.8 V, 1.62 V at ss); Monte Carlo: 30 runs, process and mismatch, at 0.2 ns into 4 × the input's "
            "capacitance (reports/mc.md).", "", "| figure | 3.3 V | 5 V |", "|---|---|---|"] + \
        [f"| {r} | {a} | {b} |" for r, a, b in zip(rows, cols["3v3"], cols["5v0"])]


# a Schmitt input's stated threshold windows (V, min and max over tt/ss/ff) per supply, and
# its least hysteresis (VT+ - VT-)
SCHMITT_LIMITS = {"vt_plus_3v3": (1.7, 2.5), "vt_minus_3v3": (0.9, 1.7),
                  "vt_plus_5v0": (2.5, 3.6), "vt_minus_5v0": (1.4, 2.6)}
SCHMITT_MIN_HYSTERESIS = {"3v3": 0.4, "5v0": 0.6}


def transfer_svg(curves, vdd, title):
    """A small SVG of X against A: curves {label: [(A, X)]}, one polyline each (the rising
    sweep solid, the falling one dashed), axes 0..vdd."""
    w, h, m = 320, 240, 36
    sx, sy = (w - 2 * m) / vdd, (h - 2 * m) / vdd
    px = lambda a: m + a * sx               # noqa: E731
    py = lambda x: h - m - x * sy           # noqa: E731
    out = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{w}" height="{h}" font-family="sans-serif" font-size="10">',
           f'<text x="{w / 2}" y="14" text-anchor="middle">{title}</text>',
           f'<rect x="{m}" y="{m}" width="{w - 2 * m}" height="{h - 2 * m}" fill="none" stroke="#888"/>',
           f'<text x="{w / 2}" y="{h - 6}" text-anchor="middle">A (V), 0 to {vdd:g}</text>',
           f'<text x="10" y="{h / 2}" transform="rotate(-90 10 {h / 2})" text-anchor="middle">X (V)</text>']
    for k, (label, pts) in enumerate(curves.items()):
        step = max(1, len(pts) // 150)
        d = " ".join(f"{px(a):.1f},{py(x):.1f}" for a, x in pts[::step])
        dash = ' stroke-dasharray="4,3"' if k % 2 else ""
        out.append(f'<polyline points="{d}" fill="none" stroke="#{"c03030" if k % 2 else "3050c0"}"{dash}/>')
        out.append(f'<text x="{w - m - 4}" y="{m + 14 + 12 * k}" text-anchor="end" fill="#{"c03030" if k % 2 else "3050c0"}">'
                   f'{label}</text>')
    return "\n".join(out + ["</svg>"]) + "\n"


def schmitt_section(mod):
    """A Schmitt input's thresholds at the CI corners (3.3 V) and its transfer curve (tt)."""
    from .characterise import runner, schmitt
    meta = mod.CELL
    name = meta["name"]
    net = runner.netlist(name)
    out = ["", "## Hysteresis (A, X unloaded, A ramped over 1 µs each way)", "",
           "| corner | VPWR (V) | VT+ (V) | VT− (V) | hysteresis (V) |", "|---|---|---|---|---|"]
    for cname in runner.CI_LOGIC_CORNERS:
        th = schmitt.thresholds(name, cname, net, meta)
        out.append(f"| {cname} | {runner.corner(cname)['vdd']:g} | {th['vt_plus']:.3f} | {th['vt_minus']:.3f} | "
                   f"{th['vt_plus'] - th['vt_minus']:.3f} |")
    out += ["", "ff and 5 V: `make corners` (checked against the windows in the spec YAML).", "",
            f"![transfer curve, tt 3.3 V]({name}.svg)", "",
            f"The Liberty marks A with `input_voltage : {name}_A` (a library `input_voltage` group: vil = VT−, "
            "vih = VT+ at the file's corner), which OpenSTA and Yosys read without a warning."]
    return out


def leakage_rows(cell, cname):
    """[(when, nW, related_pg_pin)] of one cell's leakage_power groups in a corner's Liberty."""
    from .characterise.liberty import lib_path
    text = lib_path(cname).read_text() if lib_path(cname).exists() else ""
    body = text.split(f"cell ({cell})")[1].split("\n  cell (")[0] if f"cell ({cell})" in text else ""
    return [(w, float(v), pg) for w, v, pg in re.findall(
        r'leakage_power \(\) \{ when : "([^"]*)"; value : ([-0-9.eE+]+); related_pg_pin : (\w+); \}', body)]


def tristate_section(mod, lib):
    """A tri-state cell's enable and disable delays and its leakage while disabled (tt Liberty)."""
    meta = mod.CELL
    name, ts = meta["name"], meta["three_state"]
    c = lib.get(name) or {}
    if not c.get("three_state"):
        return []
    en, o = ts["enable"], ts["output"]
    i, j = POINT
    on = c["three_state"][(o, en, "three_state_enable")]
    off = c["three_state"][(o, en, "three_state_disable")]
    level = "high" if ts["active"] else "low"
    out = ["", f"## Three-state output ({o} drives while {en} is {level})", "",
           "| arc (tt, 0.1 ns input, 20 fF × drive) | ns |", "|---|---|",
           f"| {en} → {o}, Z → 1 (three_state_enable) | {on['cell_rise'][i][j]:.3f} |",
           f"| {en} → {o}, Z → 0 (three_state_enable) | {on['cell_fall'][i][j]:.3f} |",
           f"| {en} → {o}, 0 → Z (three_state_disable: a 100 kΩ pull moves it 10 % of VPWR) | {off['cell_rise'][i][j]:.3f} |",
           f"| {en} → {o}, 1 → Z (three_state_disable) | {off['cell_fall'][i][j]:.3f} |"]
    off_level = "!" if ts["active"] else ""
    rows = [(w, v) for w, v, _ in leakage_rows(name, LIB_TT) if f"{off_level}{en}" in w.split(" & ")]
    if rows:
        out += ["", f"Leakage while disabled (tt Liberty, per data state): "
                + ", ".join(f"{w}: {v:.3g} nW" for w, v in rows) + ". The extracted function check holds the output "
                f"disabled while an external 1 kΩ driver pulls it low and high, at tt and ss: it follows within 10 % "
                f"of VPWR and the cell's VPWR current stays under 1 nA (`reports/cells.md`)."]
    return out


def schmitt_svg(mod):
    from .characterise import runner, schmitt
    meta = mod.CELL
    th = schmitt.thresholds(meta["name"], LIB_TT, runner.netlist(meta["name"]), meta)
    half = len(th["curve"]) // 2
    pts = [(a, x) for _, a, x in th["curve"]]
    vdd = runner.corner(LIB_TT)["vdd"]
    return transfer_svg({"A rising": pts[:half + 1], "A falling": pts[half:]}, vdd,
                        f"{meta['name']} X(A), tt 3.3 V: VT+ {th['vt_plus']:.2f} V, VT- {th['vt_minus']:.2f} V")


SHIFTER_POINTS = ((2, 2), (2, 4))   # (0.2 ns, 10 fF x drive) and (0.2 ns, 40 fF x drive) in the 7 x 7 tables
SHIFTER_EDGE_RATIO = 1.5            # slower edge over faster edge (the level shifters' spec)


def shifter_edges(cell, lib, point):
    """(rise, fall) of A -> X in ns at a table point of a Liberty (parsed)."""
    t = lib[cell]["pins"]["X"]["A"]
    i, j = point
    return t["cell_rise"][i][j], t["cell_fall"][i][j]


def _vexpr(fn):
    return fn.replace("!", "~").replace("&", " & ").replace("|", " | ")


def delays(cell, lib):
    """{(input, output): (rise, fall)} in ns at POINT from the tt Liberty."""
    out = {}
    i, j = POINT
    for o, rel in (lib.get(cell) or {}).get("pins", {}).items():
        for pin, t in rel.items():
            # a clear arc has only the output fall
            out[(pin, o)] = (t["cell_rise"][i][j] if "cell_rise" in t else None,
                             t["cell_fall"][i][j] if "cell_fall" in t else None)
    return out


def verilog_text(mod, lib_cell):
    meta = mod.CELL
    ins, outs = list(meta["inputs"]), list(meta["outputs"])
    doc = "; ".join(f"{o} = {f}" for o, f in meta["outputs"].items()) or "decoupling capacitor"
    ports = [f"    output wire {o}" for o in outs] + [f"    input  wire {i}" for i in ins]
    pw = ["    inout  wire VPWR"] + [f"    inout  wire {p}" for p in extra_supplies(meta)] + \
        ["    inout  wire VGND", "    inout  wire VPB", "    inout  wire VNB"]
    head = ",\n".join(ports)
    if ports:
        power = "`ifdef USE_POWER_PINS\n    ,\n" + ",\n".join(pw) + "\n`endif\n"
    else:
        power = "`ifdef USE_POWER_PINS\n" + ",\n".join(pw) + "\n`endif\n"
    body = []
    if meta.get("sequential"):
        body, note = _sequential_body(meta, lib_cell)
        first = " ".join(mod.__doc__.split(": ", 1)[1].split()).split(". ")[0]
        return (f"// {meta['name']} -- {first}. Functional model with power "
                f"pins behind USE_POWER_PINS.\n{note}`timescale 1ns / 1ps\n`default_nettype none\n`celldefine\n"
                f"module {meta['name']} (\n{head}\n{power});\n" + "\n".join(body)
                + "\nendmodule\n`endcelldefine\n`default_nettype wire\n")
    ts = meta.get("three_state")
    for o, fn in meta["outputs"].items():
        rhs = f"1'b{fn}" if fn in ("0", "1") else _vexpr(fn)
        if ts:      # the output floats ('z') while the enable is not at its active level
            rhs = f"{'' if ts['active'] else '~'}{ts['enable']} ? ({rhs}) : 1'bz"
        body.append(f"    assign {o} = {rhs};")
    d = delays(meta["name"], {meta["name"]: lib_cell} if lib_cell else {})
    if ts and lib_cell and lib_cell.get("three_state"):   # the enable's arc: three_state_enable
        t = lib_cell["three_state"][(ts["output"], ts["enable"], "three_state_enable")]
        d[(ts["enable"], ts["output"])] = (t["cell_rise"][POINT[0]][POINT[1]], t["cell_fall"][POINT[0]][POINT[1]])
    if d:
        body += ["", "    specify"] + [f"        ({i} => {o}) = ({r:.3f}, {f:.3f});" for (i, o), (r, f) in sorted(d.items())] \
            + ["    endspecify"]
    note = ("// Specify delays (ns, rise, fall): tt_025C_3v30 Liberty at 0.1 ns input transition and\n"
            "// 20 fF x drive; SDF annotation from the Liberty overrides them.\n") if d else ""
    return (f"// {meta['name']} -- {doc}. Functional model with power pins behind USE_POWER_PINS.\n{note}"
            "`timescale 1ns / 1ps\n`default_nettype none\n`celldefine\n"
            f"module {meta['name']} (\n{head}{chr(10) if ports else ''}{power});\n"
            + "\n".join(body) + ("\n" if body else "") + "endmodule\n`endcelldefine\n`default_nettype wire\n")


def _sequential_body(meta, lib_cell):
    """reg with the reset / enable behaviour; specify with the edge delays and the timing
    checks ($setup, $hold, $recovery, $removal, $width) from the tt Liberty."""
    from .characterise.sequential import async_pin, clock_of, constrained_pins
    name, kind = meta["name"], meta["sequential"]["kind"]
    lib = {name: lib_cell} if lib_cell else {}
    fig, d = seq_figures(name, lib), delays(name, lib)
    clock, inverted = clock_of(meta)
    apin = async_pin(meta)[0] if kind == "ff" else None
    reset = apin is not None
    if kind == "ff":
        nxt = _vexpr(meta["sequential"]["next_state"])
        body = ["    reg IQ;", f"    always @(posedge CLK or negedge {apin})",
                f"        if (!{apin}) IQ <= 1'b{int(apin == 'SET_B')};",
                f"        else IQ <= {nxt};", "    assign Q = IQ;"] if reset else \
            ["    reg IQ;", "    always @(posedge CLK)", f"        IQ <= {nxt};", "    assign Q = IQ;"]
        if "Q_N" in meta["outputs"]:
            body.append("    assign Q_N = ~IQ;")
    else:
        body = ["    reg IQ;", f"    always @(D or {clock})", f"        if ({'!' if inverted else ''}{clock}) IQ <= D;",
                "    assign Q = IQ;"]
    if not fig:
        return body, ""
    f = lambda v: f"{specify_value(v):.3f}"   # noqa: E731
    mpw = lib_cell.get("min_pulse_width", {})
    sp = ["", "    specify"]
    if kind == "ff":
        r, fl = d[("CLK", "Q")]
        sp += [f"        (posedge CLK => (Q +: D)) = ({r:.3f}, {fl:.3f});"]
        if reset:     # the asynchronous pin moves Q one way only: its delay for both edges of the path
            a = slower_edge(d[(apin, "Q")])
            sp += [f"        ({apin} => Q) = ({a:.3f}, {a:.3f});"]
        if ("CLK", "Q_N") in d:
            rn, fn = d[("CLK", "Q_N")]
            sp += [f"        (posedge CLK => (Q_N -: D)) = ({rn:.3f}, {fn:.3f});"]
            if reset:
                sp += [f"        (RESET_B => Q_N) = ({d[('RESET_B', 'Q_N')][0]:.3f}, {d[('RESET_B', 'Q_N')][0]:.3f});"]
        sp += [
               *[line for pin in constrained_pins(meta) for line in (
                   f"        $setup({pin}, posedge CLK, {f(pin_constraint(lib_cell, pin, 'setup'))});",
                   f"        $hold(posedge CLK, {pin}, {f(pin_constraint(lib_cell, pin, 'hold'))});")],
               *([f"        $recovery(posedge {apin}, posedge CLK, {f(fig['recovery'])});",
                  f"        $removal(posedge {apin}, posedge CLK, {f(fig['removal'])});"] if reset else []),
               f"        $width(posedge CLK, {f(mpw[('CLK', 'high')])});",
               f"        $width(negedge CLK, {f(mpw[('CLK', 'low')])});",
               *([f"        $width(negedge {apin}, {f(mpw[(apin, 'low')])});"] if reset else [])]
    else:
        r, fl = d[(clock, "Q")]
        dr, df = d[("D", "Q")]
        opening, closing = ("negedge", "posedge") if inverted else ("posedge", "negedge")
        sp += [f"        (D => Q) = ({dr:.3f}, {df:.3f});",
               f"        ({opening} {clock} => (Q +: D)) = ({r:.3f}, {fl:.3f});",
               f"        $setup(D, {closing} {clock}, {f(fig['setup'])});",
               f"        $hold({closing} {clock}, D, {f(fig['hold'])});",
               f"        $width({opening} {clock}, {f(mpw[(clock, 'low' if inverted else 'high')])});"]
    note = ("// Specify delays and timing checks (ns): tt_025C_3v30 Liberty, 0.1 ns edges, 20 fF; the\n"
            "// checks take each constraint's worst (rise/fall) value; SDF from the Liberty overrides them.\n")
    return body + sp + ["    endspecify"], note


def pin_constraint(lib_cell, pin, kind):
    """The worst (largest) value of one pin's setup or hold tables at the sharpest edges."""
    return max(tab[0][0] for (p, _, ttype), t in lib_cell["constraints"].items()
               if p == pin and ttype.startswith(kind) for tab in t.values())


def reference_inverter(cell):
    from .characterise.runner import drive
    return f"drvhv_inv_{drive(cell)}"


def worst(cell, lib):
    """(slowest rise, slowest fall) over the cell's arcs at POINT, ns; None when the Liberty has none."""
    d = delays(cell, lib)
    return (max(r for r, _ in d.values() if r is not None), max(f for _, f in d.values() if f is not None)) if d else None


def slower_edge(edges):
    """The slower of an arc's (rise, fall) delays (ns); an arc may lack one (a clear arc has only the fall)."""
    return max(v for v in edges if v is not None)


def specify_value(v):
    """A constraint or pulse width (ns) as the Verilog specify block writes it: a negative
    constraint is no check there, written as 0."""
    return max(v, 0.0)


def edge_ratio(rise, fall):
    """An arc's slower edge over its faster one (the level shifters' edge_ratio row)."""
    return max(rise, fall) / min(rise, fall)


def worst_edge(cell, lib):
    """The cell's slowest edge over all its arcs at POINT (ns); None when the Liberty has no arc of it."""
    vals = [x for pair in delays(cell, lib).values() for x in pair if x is not None]
    return max(vals) if vals else None


def worst_leakage(lib_cell):
    """The leakiest input state's leakage power of a parsed Liberty cell (nW)."""
    return max(lib_cell["leakage"])


# stated limits of the sequential cells at tt and ss, 0.1 ns edges (written to their spec)
SEQ_LIMITS_NS = {"clk_to_q": 2.5, "setup": 1.5, "hold": 1.0, "recovery": 1.5, "removal": 1.0,
                 "min_pulse_width": 1.5}


def seq_figures(cell, lib):
    """{'clk_to_q', 'setup', 'hold', 'recovery', 'removal', 'min_pulse_width'} in ns from a
    Liberty: worst over edges at POINT; constraints at the sharpest edges (table [0][0])."""
    c = lib.get(cell) or {}
    if not c.get("constraints"):
        return {}
    from .characterise.sequential import clock_of
    clock = clock_of(registry.load(cell).CELL)[0]
    fig = {"clk_to_q": max(v for v in delays(cell, lib)[(clock, "Q")] if v is not None)}
    for (pin, rel, ttype), t in c["constraints"].items():
        key = ttype.split("_")[0]
        fig[key] = max([fig.get(key, -1e9)] + [tab[0][0] for tab in t.values()])
    fig["min_pulse_width"] = max(c.get("min_pulse_width", {}).values())
    return fig


def pattern_section(meta, lib_cell):
    """Which data patterns each constraint was searched in, and the one its Liberty entry at the
    sharpest edges comes from (the worst; the Liberty names it per entry); and the clock pin's
    own energy (Q unchanged)."""
    from .characterise.sequential import check_patterns, clock_of, liberty_keys
    keys = liberty_keys(meta)
    out = ["", "Data patterns (each constraint entry is the largest over the patterns its pin can be reached "
           "in; the tt Liberty names the pattern of every entry where there is more than one):", "",
           "| check | Liberty table | patterns searched | worst at 0.1 ns / 0.1 ns |", "|---|---|---|---|"]
    for base, variants in check_patterns(meta).items():
        pin, _, ttype, table = keys[base]
        labels = [lab or "(no other data pin)" for _, lab in variants]
        worst = lib_cell.get("patterns", {}).get(keys[base], labels)[0]
        out.append(f"| {base} | {pin} {ttype} {table} | {', '.join(labels)} | {worst} |")
    clock = clock_of(meta)[0]
    pp = lib_cell.get("pin_power", {}).get(clock, {})
    if pp:
        at = pp["rise_power"]["index_1"].index(0.1)
        out += ["", f"{clock}'s own energy at 0.1 ns, Q unchanged (the larger of Q = 0 and Q = 1): rise "
                f"{pp['rise_power']['values'][at]:.3f} pJ, fall {pp['fall_power']['values'][at]:.3f} pJ; the edge that "
                f"opens the cell is booked only `when` the next state equals Q (an edge that moves Q is in "
                f"{clock} → Q's energy)."]
    return out


# what a tie must hold, and what a decap must give (stated here once, written to the spec)
TIE_LOAD_UA, TIE_LEVEL_FRAC = 10, 0.9
LEAK_MAX_NA = 1.0         # a logic cell's leakage in any input state at tt (3.3 V in CI, 5 V by make corners)
DECAP_MIN_FF_PER_COLUMN = 3.0   # one biased gate per column: about 0.7 um2 of ~12 nm oxide plus overlap


def spec_text(mod, lib):
    meta = mod.CELL
    name = meta["name"]
    old = {}
    path = DESIGN_DIR / f"{name}.yaml"
    if path.exists():
        old = (yaml.safe_load(path.read_text()) or {}).get("spec", {})
    fn = "; ".join(f"{o} = {f}" for o, f in meta["outputs"].items()) or "decoupling capacitor"
    lines = [f"# {name} spec: min / typ / max, read by characterisation and the cell tests.",
             f"name: {name}", f'function: "{fn}"']
    if meta.get("sequential"):
        fig = seq_figures(name, lib)
        lines += ["conditions: {corners: [tt, ss], vdd: 3.3, input_transition_ns: 0.1, load_ff_per_drive: 20}",
                  "spec:   # max: stated limit at tt and ss; typ: the tt Liberty"]
        for key, lim in SEQ_LIMITS_NS.items():
            typ = f"typ: {fig[key]:.3f}, " if key in fig else ""
            lines.append(f"  {key}_ns: {{{typ}max: {lim}}}")
        lines.append("  swing:    {high_min_frac: 0.9, low_max_frac: 0.1}   # of VPWR, at tt and ss")
    elif meta.get("schmitt"):
        from .characterise import runner, schmitt
        th = schmitt.thresholds(name, LIB_TT, runner.netlist(name), meta)
        lines += ["conditions: {corners: [tt, ss, ff], vdd: [3.3, 5.0], input_ramp_us: 1.0}   # ff and 5 V: make corners",
                  "spec:   # thresholds of A (V): typ is tt at 3.3 V; every corner and supply must fall inside"]
        for key, (lo, hi) in SCHMITT_LIMITS.items():
            typ = f"typ: {th[key.rsplit('_', 1)[0]]:.3f}, " if th and key.endswith("3v3") else ""
            lines.append(f"  {key}: {{min: {lo}, {typ}max: {hi}}}")
        lines.append(f"  hysteresis_min_v: {{3v3: {SCHMITT_MIN_HYSTERESIS['3v3']}, 5v0: {SCHMITT_MIN_HYSTERESIS['5v0']}}}")
        lines.append("  swing:    {high_min_frac: 0.9, low_max_frac: 0.1}   # of VPWR, at tt and ss")
    elif meta.get("level_shifter"):
        ls = meta["level_shifter"]
        lines += [f"level_shifter: {{type: {ls['type']}, input: {ls['input']}, output: {ls['output']}}}",
                  "conditions: {corners: [tt, ss], vdd: 3.3, lvpwr: 1.8, input_transition_ns: 0.2, load_ff_per_drive: 10}",
                  "spec:",
                  f"  edge_ratio: {{max: {SHIFTER_EDGE_RATIO}}}   # slower over faster A -> X edge, tt and ss, 10 and 40 fF x drive"]
        if name in lib:
            r, f = shifter_edges(name, lib, SHIFTER_POINTS[0])
            lines += [f"  tplh_ns:  {{min: {r * 0.5:.3f}, typ: {r:.3f}, max: {r * 1.5:.3f}}}   # tt, 10 fF x drive",
                      f"  tphl_ns:  {{min: {f * 0.5:.3f}, typ: {f:.3f}, max: {f * 1.5:.3f}}}"]
        if ls["input"] == "LVPWR":
            lines.append("  min_lvpwr_ss_v: {max: 1.5}   # lowest LVPWR that still switches at ss, 100 C, VPWR 3.3 V "
                         "(the 1.8 V core's ss supply is 1.62 V)")
        lines.append("  swing:    {high_min_frac: 0.9, low_max_frac: 0.1}   # of the output's supply, at tt and ss")
    elif meta["inputs"]:
        ref = reference_inverter(name)
        ratio = old.get("worst_delay_ratio", {}).get("max", 1.5)
        lines += ["conditions: {corner: tt, temp_c: 25, vdd: 3.3, input_transition_ns: 0.1, load_ff_per_drive: 20}",
                  f"reference_inverter: {ref}", "spec:",
                  f"  worst_delay_ratio: {{max: {ratio}}}   # worst edge over all arcs / {ref}'s worst edge"]
        w = worst(name, lib)
        if w:
            for key, v in (("tplh_ns", w[0]), ("tphl_ns", w[1])):
                lines.append(f"  {key}:  {{min: {v * 0.5:.3f}, typ: {v:.3f}, max: {v * 1.5:.3f}}}   # worst over arcs")
        if meta.get("delay_cell"):     # the delay it is placed for, at tt and at ss (100 C)
            from .characterise.liberty import lib_path, parse
            for corner in ("tt_025C_3v30", "ss_100C_3v30"):
                path = lib_path(corner)
                v = worst_edge(name, parse(path)) if path.exists() else None
                if v is not None:
                    lines.append(f"  delay_{corner.split('_')[0]}_ns: {{min: {v * 0.8:.3f}, typ: {v:.3f}, max: {v * 1.2:.3f}}}"
                                 f"   # A -> X, worse edge, {corner}, 0.1 ns, 20 fF")
        lines.append("  swing:    {high_min_frac: 0.9, low_max_frac: 0.1}   # of VPWR, at tt and ss")
    elif meta["outputs"]:
        lines += ["conditions: {corners: [tt, ss], vdd: 3.3}", "spec:",
                  f"  dc_level: {{load_ua: {TIE_LOAD_UA}, level_frac: {TIE_LEVEL_FRAC}}}"
                  "   # output within this fraction of its rail while sourcing/sinking load_ua"]
    else:
        cols = len([g for seg in mod.SEGMENTS for g in seg["gates"]])
        lines += ["conditions: {corners: [tt, ss], vdd: 3.3, frequency_mhz: 1}", "spec:",
                  f"  capacitance_ff: {{min: {DECAP_MIN_FF_PER_COLUMN * cols:g}}}   # VPWR to VGND, small signal at 3.3 V",
                  "  leakage_na: {max: 10}"]
    if meta["inputs"] and meta["outputs"]:      # a logic cell: its leakage per input state at each supply
        lines += [f"  leakage_{sup}_na: {{max: {LEAK_MAX_NA:g}}}   # every input state, tt, VPWR {v} V ({where})"
                  for sup, v, where in (("3v3", 3.3, "CI"), ("5v0", 5.0, "make corners"))]
    lines += mc_rows(old)
    return "\n".join(lines) + "\n"


def mc_rows(spec):
    """The Monte Carlo rows of a spec (mc_*: stated windows, written once, checked by `make mc`),
    carried over as they stand."""
    return [f"  {k}: {{" + ", ".join(f"{a}: {b}" for a, b in v.items()) + "}"
            for k, v in spec.items() if k.startswith("mc_")]


def datasheet_text(mod, dsn, row, lib):
    meta = mod.CELL
    name = meta["name"]
    doc = " ".join((mod.__doc__ or "").split(": ", 1)[-1].split())
    w, h = dsn.params["width"] / 1000, dsn.params["height"] / 1000
    prims = sorted({d[5] if len(d) > 5 else (mod.NCH if d[0].startswith("MN") else mod.PCH) for d in mod.DEVICES})
    sizes = ", ".join(f"{p} (W={FetGeometry(row, parse_name(p)).W / 1000:g})" for p in prims)
    out = [f"# {name}", "", doc, "", "| property | value |", "|---|---|"]
    fn = "; ".join(f"`{o} = {f}`" for o, f in meta["outputs"].items()) or "VPWR-VGND capacitance"
    out += [f"| function | {fn} |",
            f"| size | {w:.2f} µm × {h:.2f} µm ({dsn.params['sites']} sites of drvhv_site) |",
            f"| area | {w * h:.2f} µm² |",
            f"| gate columns | {dsn.params['gates']} (contacted pitch {dsn.params['pitch'] / 1000:g} µm; pins tabbed onto "
            f"0.48 µm li1 tracks) |",
            f"| devices | {sizes}, L={dsn.params['L'] / 1000:g} µm |", ""]
    out += ["## Pins", "", "| pin | direction | layer |", "|---|---|---|"]
    out += [f"| {p} | input | li1 gate pad, on a 0.48 µm li1 track |" for p in meta["inputs"]]
    out += [f"| {p} | output | li1, on a 0.48 µm li1 track |" for p in meta["outputs"]]
    out += [f"| {p} | power (the 1.8 V domain's supply) | li1, on a 0.48 µm li1 track |" for p in extra_supplies(meta)]
    out += ["| VPWR / VGND | power / ground | met1 rails |",
            "| VPB / VNB | nwell / substrate body | tied by drvhv_tap, no current in the cell |", "",
            "## Devices (the schematic's DEVICES list)", "", "| device | drain | gate | source | m | primitive |",
            "|---|---|---|---|---|---|"]
    out += [f"| {d[0]} | {d[1]} | {d[2]} | {d[3]} | {d[4]} | "
            f"{d[5] if len(d) > 5 else (mod.NCH if d[0].startswith('MN') else mod.PCH)} |" for d in mod.DEVICES]
    d = delays(name, lib)
    if meta.get("level_shifter"):
        out += shifter_section(mod, row)
    elif d:
        if meta.get("schmitt"):
            out += schmitt_section(mod)
        if meta.get("three_state"):
            out += tristate_section(mod, lib)
        ref = reference_inverter(name)
        rw = worst(ref, lib)
        out += ["", "## Timing (tt_025C_3v30 Liberty: 0.1 ns input transition, 20 fF × drive)", "",
                "| arc | cell_rise (ns) | cell_fall (ns) |", "|---|---|---|"]
        out += [f"| {i} → {o} | {'-' if r is None else f'{r:.3f}'} | {'-' if f is None else f'{f:.3f}'} |"
            for (i, o), (r, f) in sorted(d.items())]
        fig = seq_figures(name, lib)
        if fig:
            out += ["", "Constraints and pulse widths (tt, sharpest edges; 3 × 3 tables in the Liberty; stated "
                    f"limits at tt and ss in {name}.yaml):", "", "| figure | ns | limit |", "|---|---|---|"]
            out += [f"| {k} | {v:.3f} | {SEQ_LIMITS_NS[k]} |" for k, v in fig.items()]
            out += pattern_section(meta, lib[name])
        elif rw and not meta.get("schmitt"):
            cw = worst(name, lib)
            out += ["", f"Worst edge {max(cw):.3f} ns against {ref}'s {max(rw):.3f} ns: ratio "
                    f"{max(cw) / max(rw):.2f} (stated maximum in {name}.yaml)."]
    elif meta["outputs"]:
        out += ["", "## DC level", "", f"The output stays within {100 * (1 - TIE_LEVEL_FRAC):.0f} % of its rail while "
                f"carrying {TIE_LOAD_UA} µA at tt and ss (test_08_logic_cells)."]
    else:
        out += ["", "## Capacitance", "", "VPWR-VGND capacitance and leakage at tt and ss: reports/cells.md "
                "(test_08_logic_cells)."]
    if meta["inputs"] and meta["outputs"]:
        out += supply_section(name, meta)
    out += ["", "## Checks", "", f"DRC (three decks) between taps and in the abutment array, LVS against `{name}.sch`, "
            "margin checker, function / DC check at tt and ss: `reports/cells.md`."]
    return "\n".join(out) + "\n"


def shifter_section(mod, row):
    """A level shifter's figures: A -> X both edges at tt and ss (its Liberty files), the lowest
    LVPWR at which it switches, the static current of each supply in each input state."""
    from .characterise import runner, shifter
    from .characterise.liberty import lib_path
    meta = mod.CELL
    name, ls = meta["name"], meta["level_shifter"]
    lvname = {"LH": "up: A from the 1.8 V domain (LVPWR), X at VPWR",
              "HL": "down: A at VPWR levels, X in the 1.8 V domain (LVPWR)"}[ls["type"]]
    out = ["", f"## Level shifting ({lvname})", "",
           "A -> X, 50 % to 50 % of each side's own supply, 0.2 ns input transition (the Liberty files "
           "`lib/drvhv__<corner>_lv1v80.lib`):", "",
           "| corner | VPWR / LVPWR (V) | load | rise (ns) | fall (ns) | slower / faster |", "|---|---|---|---|---|---|"]
    drive = runner.drive(name)
    for cname in runner.CI_SHIFTER_CORNERS:
        c = runner.corner(cname)
        lib = liberty_cells((cname,))
        if name not in lib:
            continue
        for pt in SHIFTER_POINTS:
            r, f = shifter_edges(name, lib, pt)
            load = runner.axes(drive)[1][pt[1]] * 1000
            out.append(f"| {cname} | {c['vdd']:g} / {c['lvpwr']:g} | {load:g} fF | {r:.3f} | {f:.3f} | "
                       f"{edge_ratio(r, f):.2f} |")
    tt_lib = liberty_cells((runner.CI_SHIFTER_CORNERS[0],))
    if name in tt_lib:
        out += ["", f"A's capacitance at tt: {tt_lib[name]['pincap']['A'] * 1000:.1f} fF (the charge A's driver moves "
                "over a full swing at A's own supply, over that supply)."]
    ss = runner.CI_SHIFTER_CORNERS[1]
    lowest, _ = shifter.min_lvpwr(name, ss, runner.netlist(name))
    out += ["", f"Lowest LVPWR at which it still switches (A up and back, X past 90 % / 10 % of its supply, "
            f"10 fF) at {ss} with VPWR {runner.corner(ss)['vdd']:g} V: **{lowest:.2f} V** "
            f"(stepped down from {shifter.LVPWR_TOP_V} V in {shifter.LVPWR_STEP_V * 1000:g} mV)."]
    tt = runner.CI_SHIFTER_CORNERS[0]
    rows = leakage_rows(name, tt)
    if rows:
        volts = {"VPWR": runner.corner(tt)["vdd"], "LVPWR": runner.corner(tt)["lvpwr"]}
        out += ["", f"Static current in each input state ({tt}; the Liberty's leakage per supply over its voltage):",
                "", "| state | supply | current (pA) |", "|---|---|---|"]
        out += [f"| {w} | {pg} | {v / volts[pg] * 1000:.1f} |" for w, v, pg in rows]
    return out


def with_supply_section(text, name, meta):
    """A written datasheet with its '## 3.3 V and 5 V' section made anew, before '## Checks' (the
    inverters and buffers: their datasheets are written by hand, their figures are not)."""
    start = text.find("\n## 3.3 V and 5 V")
    end = text.find("\n## Checks")
    head = text[:start] if start >= 0 else text[:end]
    return head + "\n".join(supply_section(name, meta)) + "\n" + text[end:]


def write_views(cell, row=None):
    mod = registry.load(cell)
    if not hasattr(mod, "DEVICES") and mod.CELL.get("inputs") and mod.CELL.get("outputs"):
        path = DESIGN_DIR / f"{cell}.md"      # an inverter or buffer: only its figures' section
        write_atomic(path, with_supply_section(path.read_text(), cell, mod.CELL))
        return
    if not hasattr(mod, "DEVICES"):
        raise DriverowsError(f"{cell}: no DEVICES list to draw a schematic from")
    row = row or RowTemplate()
    write_atomic(DESIGN_DIR / f"{cell}.sch", sch_text(mod, row))
    write_atomic(DESIGN_DIR / f"{cell}.sym", sym_text(mod.CELL))
    lib = liberty_cells()
    write_atomic(DESIGN_DIR / f"{cell}.v", verilog_text(mod, lib.get(cell)))
    dsn = registry.generate(cell, row)
    write_atomic(DESIGN_DIR / f"{cell}.yaml", spec_text(mod, lib))
    write_atomic(DESIGN_DIR / f"{cell}.md", datasheet_text(mod, dsn, row, lib))
    if mod.CELL.get("schmitt"):
        write_atomic(DESIGN_DIR / f"{cell}.svg", schmitt_svg(mod))


@command
def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    for c in argv:
        write_views(c)
    return 0


if __name__ == "__main__":
    sys.exit(main())
