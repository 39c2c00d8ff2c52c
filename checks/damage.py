"""Damaged copies of layouts and views, to prove each check can fail. Always written to a new
file; the source is never touched."""
import re
from pathlib import Path

import gdstk
import numpy as np

from driverows.files import write_atomic
from driverows.rules import load_deck_rows
from driverows.tech import load_layers


def _load(gds, cell):
    lib = gdstk.read_gds(str(gds))
    cells = {c.name: c for c in lib.cells}
    return lib, cells[cell]


def _pick(cell, layer_name):
    ld = load_layers()[(layer_name, "drawing")]
    return [p for p in cell.polygons if (p.layer, p.datatype) == ld]


def _save(lib, out):
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(str(out))
    return out


def cut_nwell_to_ptap_spacing(gds, cell, out, rule="hvdifftap.20", short_by=0.01):
    """Pull the nwell edge down until the p-tap sits `short_by` below the deck spacing."""
    deck = load_deck_rows()[rule]["deck_min"]
    lib, c = _load(gds, cell)
    ptap_top = min(p.bounding_box()[1][1] for p in _pick(c, "tap"))
    (nw,) = _pick(c, "nwell")
    (x0, _), (x1, y1) = nw.bounding_box()
    c.remove(nw)
    ld = load_layers()[("nwell", "drawing")]
    c.add(gdstk.rectangle((x0, round(ptap_top + deck - short_by, 3)), (x1, y1), layer=ld[0], datatype=ld[1]))
    return _save(lib, out)


def remove_hvi_under_ntap(gds, cell, out):
    """Cut the hvi away over the n-tap (the tap inside the nwell)."""
    lib, c = _load(gds, cell)
    ntap = max(_pick(c, "tap"), key=lambda p: p.bounding_box()[0][1])
    ld = load_layers()[("hvi", "drawing")]
    hvi = _pick(c, "hvi")
    for p in hvi:
        c.remove(p)
    c.add(*gdstk.boolean(hvi, [ntap], "not", layer=ld[0], datatype=ld[1]))
    return _save(lib, out)


def _pin_box(lib_cell, layer_name, net):
    """Bounding box of the `layer_name` pin shape under the label `net`."""
    lm = load_layers()
    for lab in lib_cell.labels:
        if lab.text == net and (lab.layer, lab.texttype) == lm[(layer_name, "label")]:
            for p in lib_cell.polygons:
                if (p.layer, p.datatype) == lm[(layer_name, "drawing")]:
                    (x0, y0), (x1, y1) = p.bounding_box()
                    if x0 <= lab.origin[0] <= x1 and y0 <= lab.origin[1] <= y1:
                        return p
    raise ValueError(f"no {layer_name} shape labelled {net}")


def delete_one_drain_cut(gds, cell, out, net="D", layer="met1"):
    """Delete one of the licon cuts of a drain stripe of `net`: the stripes under the met1
    strap(s) of that net (the pin itself when it is on met1, else the met1 shapes that meet
    the li1 pin through mcon)."""
    lib, c = _load(gds, cell)
    box = lambda p: p.bounding_box()
    centre = lambda p: tuple((np.asarray(box(p)[0]) + np.asarray(box(p)[1])) / 2)
    inside = lambda pt, b: b[0][0] <= pt[0] <= b[1][0] and b[0][1] <= pt[1] <= b[1][1]
    pin = box(_pin_box(c, layer, net))
    mcons = _pick(c, "mcon")
    if layer == "met1":
        straps = [pin]
    else:
        touch = [centre(m) for m in mcons if inside(centre(m), pin)]
        straps = [box(m1) for m1 in _pick(c, "met1") if any(inside(t, box(m1)) for t in touch)]
    drain_x = {round(centre(m)[0], 3) for m in mcons
               if any(inside(centre(m), s) for s in straps) and not inside(centre(m), pin)} \
        if layer != "met1" else {round(centre(m)[0], 3) for m in mcons if inside(centre(m), pin)}
    diff = [box(d) for d in _pick(c, "diff")]
    cuts = [p for p in _pick(c, "licon1") if any(inside(centre(p), d) for d in diff)
            and any(abs(centre(p)[0] - x) < 0.3 for x in drain_x)]
    if len(cuts) < 2:
        raise ValueError(f"{cell}: drain stripes of {net} hold fewer than two cuts")
    victim = min(cuts, key=lambda p: (centre(p)[0], centre(p)[1]))
    c.remove(victim)
    return _save(lib, out), centre(victim)


def pull_met1_to_deck(gds, cell, out, net="D", rule="m1.4"):
    """Pull the top edge of the met1 shape of `net` in until it encloses its top mcon by
    the deck minimum of `rule` exactly (legal for DRC, short of our relaxed value)."""
    deck = load_deck_rows()[rule]["deck_min"]
    lib, c = _load(gds, cell)
    strap = _pin_box(c, "met1", net)
    (x0, y0), (x1, y1) = strap.bounding_box()
    tops = [m.bounding_box()[1][1] for m in _pick(c, "mcon")
            if x0 <= m.bounding_box()[0][0] and m.bounding_box()[1][0] <= x1 and y0 <= m.bounding_box()[0][1] <= y1]
    ld = load_layers()[("met1", "drawing")]
    c.remove(strap)
    c.add(gdstk.rectangle((x0, y0), (x1, round(max(tops) + deck, 3)), layer=ld[0], datatype=ld[1]))
    return _save(lib, out)


def swap_labels(gds, cell, out, a, b):
    """Swap two pin labels (text only; the shapes stay)."""
    lib, c = _load(gds, cell)
    for lab in c.labels:
        if lab.text in (a, b):
            lab.text = b if lab.text == a else a
    return _save(lib, out)


def cut_lane(gds, cell, out, net):
    """Remove the met1 lane(s) that join the terminals of inner node `net` (the generator
    names them lane_<net>_*), leaving the node split into its separate stripes."""
    from driverows import registry
    from driverows.row import RowTemplate
    dsn = registry.generate(cell, RowTemplate())
    spots = [np.asarray(r.xy).mean(axis=0) / 1000 for name, r in dsn.items()
             if name.startswith(f"lane_{net}_")]
    if not spots:
        raise ValueError(f"{cell}: no met1 lane for net {net}")
    lib, c = _load(gds, cell)
    hit = [p for p in _pick(c, "met1") if any(p.contain(tuple(s)) for s in spots)]
    if not hit:
        raise ValueError(f"{cell}: lane of {net} not found in {gds}")
    c.remove(*hit)
    return _save(lib, out)


def delete_node_contacts(gds, cell, out, net):
    """Delete every licon1 cut and mcon on the S/D stripes of node `net` of a gate-column
    cell (positions from its generator), leaving its diffusion unconnected."""
    from driverows import registry
    from driverows.gates import GateCell
    from driverows.row import RowTemplate
    mod = registry.load(cell)
    g = GateCell(RowTemplate(), cell, mod.NCH, mod.PCH, mod.SEGMENTS)
    g.draw(list(mod.CELL["inputs"]) + list(mod.CELL["outputs"]))    # leaves g placed as drawn
    spans = []
    for (x, nn, pn), seg in zip(g.stripes, g.stripe_seg):
        for geo, name in zip(g.geo(seg), (nn, pn)):
            if name == net:
                spans.append((x / 1000, geo.y0 / 1000, geo.y1 / 1000))
    if not spans:
        raise ValueError(f"{cell}: no S/D stripe of {net}")
    lib, c = _load(gds, cell)
    victims = []
    for p in _pick(c, "licon1") + _pick(c, "mcon"):
        (x0, y0), (x1, y1) = p.bounding_box()
        xc, yc = (x0 + x1) / 2, (y0 + y1) / 2
        if any(abs(xc - x) < 0.05 and ya - 0.5 <= yc <= yb + 0.5 for x, ya, yb in spans):
            victims.append(p)
    c.remove(*victims)
    return _save(lib, out), len(victims)


def inner_straps(gds, cell):
    """The li1 straps of `cell` that only join diffusion cuts: merged li1 islands over licon
    cuts on diffusion that hold no mcon (the inner nodes of series stacks, which connect to
    nothing else). [(x0, y0, x1, y1) um], left to right."""
    import klayout.db as kdb
    lm = load_layers()
    ly = kdb.Layout()
    ly.read(str(gds))
    c = ly.cell(cell)
    if c is None:
        raise ValueError(f"{gds}: no cell {cell}")

    def reg(name):
        li = ly.find_layer(*lm[(name, "drawing")])
        return kdb.Region() if li is None else kdb.Region(c.begin_shapes_rec(li))
    sd_cuts = reg("licon1").inside(reg("diff"))
    islands = reg("li1").merged().interacting(sd_cuts).not_interacting(reg("mcon"))
    boxes = [p.bbox().to_dtype(ly.dbu) for p in islands.each()]
    return sorted(((b.left, b.bottom, b.right, b.top) for b in boxes), key=lambda b: (b[0], b[1]))


def delete_inner_strap(gds, cell, out, index=0):
    """Delete the li1 strap over the inner node of a series stack (the `index`th strap of
    inner_straps, left to right): its licon cuts stay, with no li1 over them. The diffusion
    of the stack is continuous under them, so the circuit is unchanged. Returns (out, the
    centres of the cuts left uncovered)."""
    straps = inner_straps(gds, cell)
    if len(straps) <= index:
        raise ValueError(f"{cell}: {len(straps)} inner-node straps, no strap {index}")
    x0, y0, x1, y1 = straps[index]
    inside = lambda p: x0 - 1e-6 <= p.bounding_box()[0][0] and p.bounding_box()[1][0] <= x1 + 1e-6 and \
        y0 - 1e-6 <= p.bounding_box()[0][1] and p.bounding_box()[1][1] <= y1 + 1e-6
    lib, c = _load(gds, cell)
    victims = [p for p in _pick(c, "li1") if inside(p)]
    if not victims:
        raise ValueError(f"{cell}: strap {straps[index]} not found in {gds}")
    c.remove(*victims)
    cuts = [tuple(round(float(v), 4) for v in (np.asarray(p.bounding_box()[0]) + np.asarray(p.bounding_box()[1])) / 2)
            for p in _pick(c, "licon1") if inside(p)]
    return _save(lib, out), cuts


def lengthen_gate(gds, cell, out, dl, side="right"):
    """A one-gate nfet (its diffusion the cell's lowest) drawn dl um longer on `side`, with the
    source/drain column on that side moved dl away: the gate's poly widened by dl from its lower
    end to as far past the diffusion's top as its end cap below (the pfet gate above as drawn),
    the licon cuts between the gate and that end of the diffusion shifted dl outward, and that
    end of the diffusion extended dl so the cuts keep their enclosure. The cuts keep their
    distance to the gate (licon.11) and stay under the li1 that covered them (the caller's
    margin check says whether it still does). L 0.50 -> 0.50 + dl, W as drawn. Returns out."""
    if side not in ("left", "right"):
        raise ValueError(f"side must be left or right, not {side!r}")
    sgn = 1 if side == "right" else -1
    lib, c = _load(gds, cell)
    box = lambda p: p.bounding_box()
    diff = min(_pick(c, "diff"), key=lambda p: box(p)[0][1])
    (dx0, dy0), (dx1, dy1) = box(diff)
    gates = [p for p in _pick(c, "poly") if box(p)[0][1] < dy0 and box(p)[1][1] > dy1
             and dx0 < box(p)[0][0] and box(p)[1][0] < dx1]
    if len(gates) != 1:
        raise ValueError(f"{cell}: {len(gates)} gates over the nfet diffusion, expected one")
    (gx0, py0), (gx1, _) = box(gates[0])
    edge, end = (gx1, dx1) if sgn > 0 else (gx0, dx0)
    lo, hi = sorted((edge, end))
    cuts = [p for p in _pick(c, "licon1") if lo <= box(p)[0][0] and box(p)[1][0] <= hi
            and dy0 <= box(p)[0][1] and box(p)[1][1] <= dy1]
    if not cuts:
        raise ValueError(f"{cell}: no licon cut between the gate and the diffusion's {side} end")
    r3 = lambda v: round(v, 3)
    top = r3(dy1 + (dy0 - py0))
    poly, dif = load_layers()[("poly", "drawing")], load_layers()[("diff", "drawing")]
    px0, px1 = sorted((edge, r3(edge + sgn * dl)))
    ex0, ex1 = sorted((end, r3(end + sgn * dl)))
    c.add(gdstk.rectangle((px0, py0), (px1, top), layer=poly[0], datatype=poly[1]))
    c.add(gdstk.rectangle((ex0, dy0), (ex1, dy1), layer=dif[0], datatype=dif[1]))
    for p in cuts:
        p.translate(sgn * dl, 0)       # the GDS write rounds to its 1 nm unit
    return _save(lib, out)


def add_box(gds, cell, out, layer, box):
    """Add one `layer` rectangle (x0, y0, x1, y1 um, in `cell`'s own coordinates) to `cell`."""
    lib, c = _load(gds, cell)
    ld = load_layers()[(layer, "drawing")]
    c.add(gdstk.rectangle(box[:2], box[2:], layer=ld[0], datatype=ld[1]))
    return _save(lib, out)


def move_lef_pin(lef, out, net, dx):
    """Copy of a cell LEF with every RECT of PIN `net` shifted `dx` um in x (off its shape)."""
    text = Path(lef).read_text()
    m = re.search(rf"^(\s*PIN {net}\n)(.*?)(^\s*END {net}$)", text, re.M | re.S)
    if not m:
        raise ValueError(f"{lef}: no PIN {net}")

    def shift(r):
        x0, y0, x1, y1 = (float(v) for v in r.groups())
        return f"RECT {x0 + dx:.3f} {y0:.3f} {x1 + dx:.3f} {y1:.3f} ;"
    body = re.sub(r"RECT ([-0-9.]+) ([-0-9.]+) ([-0-9.]+) ([-0-9.]+) ;", shift, m.group(2))
    return write_atomic(out, text[:m.start(2)] + body + text[m.end(2):])


def delete_lef_obs(lef, out):
    """Copy of a cell LEF with its OBS section (every LAYER and RECT in it) deleted."""
    text = Path(lef).read_text()
    new, n = re.subn(r"^\s*OBS\s*\n.*?^\s*END\s*\n", "", text, flags=re.M | re.S)
    if n != 1:
        raise ValueError(f"{lef}: expected one OBS section, found {n}")
    return write_atomic(out, new)


def edit_liberty_table(lib, out, cell, table, change, timing_type=None):
    """Copy of a Liberty file with change(value) applied to every value of `table` in `cell`'s
    first timing group (of `timing_type`, when given: e.g. setup_rising)."""
    text = Path(lib).read_text()
    c = re.search(rf"\n  cell \({cell}\) \{{.*?\n  \}}", text, re.S)
    if not c:
        raise ValueError(f"{lib}: no cell {cell}")
    at = 0
    if timing_type:
        anchor = re.search(rf"timing_type : {timing_type};", c.group(0))
        if not anchor:
            raise ValueError(f"{lib}: {cell} has no {timing_type} group")
        at = anchor.end()
    t = re.compile(rf"{table} \(\w+\) \{{.*?values \((.*?)\);", re.S).search(c.group(0), at)
    if not t:
        raise ValueError(f"{lib}: {cell} has no {table}")
    new = re.sub(r'"([^"]*)"', lambda r: '"' + ", ".join(f"{change(float(v)):.6g}" for v in r.group(1).split(","))
                 + '"', t.group(1))
    start = c.start() + t.start(1)
    return write_atomic(out, text[:start] + new + text[start + len(t.group(1)):])


def halve_liberty_delay(lib, out, cell, table="cell_rise"):
    """Copy of a Liberty file with every value of `table` in `cell`'s first timing group halved."""
    return edit_liberty_table(lib, out, cell, table, lambda v: v / 2)


def thin_oxide_device(netlist, out, net, kind="pfet"):
    """A simulation netlist with the thick-oxide `kind` device on `net` (drain or source) made a
    1.8 V device (sky130_fd_pr__<kind>_01v8, same W/L): a 1.8 V device moved to the VPWR side.
    Returns (out, devices changed)."""
    lines, n = [], 0
    for line in Path(netlist).read_text().splitlines():
        t = line.split()
        if len(t) > 5 and t[0][:1] in "Xx" and t[5] == f"sky130_fd_pr__{kind}_g5v0d10v5" and net in (t[1], t[3]):
            line = line.replace(t[5], f"sky130_fd_pr__{kind}_01v8")
            n += 1
        lines.append(line)
    write_atomic(out, "\n".join(lines) + "\n")
    return Path(out), n


def tie_gate(netlist, out, net, to):
    """A simulation netlist with every transistor gated by `net` gated by `to` instead (say an
    enable tied on). Returns (out, devices changed)."""
    lines, n = [], 0
    for line in Path(netlist).read_text().splitlines():
        t = line.split()
        if len(t) > 5 and t[0][:1] in "Xx" and "fet" in t[5] and t[2] == net:
            t[2] = to
            line = " ".join(t)
            n += 1
        lines.append(line)
    write_atomic(out, "\n".join(lines) + "\n")
    return Path(out), n
