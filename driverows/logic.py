"""Static CMOS cell bodies built from the FET primitives on the row template.

An inverter block is an NCH and a PCH primitive with the same finger count and the same
finger positions (same pitch), so gates line up: input on an li1 column on the track
nearest the gates (joining the two gate pads), output on an li1 column on the first free
track right of the diffusion (met1 drain straps run to it, two mcon at each end), sources
filled on li1 to the rail contacts.
"""
import numpy as np
from laygo2.object.physical import Pin, Rect

from . import DriverowsError
from .fet import FetGeometry, draw, parse_name
from .rules import GRID_NM


def _snap(v):
    return int(v) // GRID_NM * GRID_NM


def _add(dsn, name, layer, x0, y0, x1, y1):
    if any(int(v) % GRID_NM for v in (x0, y0, x1, y1)):
        raise DriverowsError(f"{dsn.cellname}: {name} off the {GRID_NM} nm grid")
    dsn.append(Rect(xy=np.array([[x0, y0], [x1, y1]]), layer=[layer, "drawing"], name=name))


def _xy(rect):
    (x0, y0), (x1, y1) = np.asarray(rect.xy)
    return int(x0), int(y0), int(x1), int(y1)


def track_at_or_after(row, x):
    """First li1 track x whose column (li.1 wide) starts at or after x."""
    half = row.rules["li.1"] // 2
    k = max(0, -(-(x + half - row.site_w // 2) // row.site_w))
    return row.li1_track_x(k)


def inverter_block(row, dsn, x0, nch, pch, nf, prefix):
    """Draw one inverter stage at x offset x0 (diffusion starts there). Returns the input
    and output column positions and the block's right edge (last li1 edge)."""
    r = row.rules
    gn = FetGeometry(row, parse_name(f"{nch}_NF{nf}"))
    gp = FetGeometry(row, parse_name(f"{pch}_NF{nf}"))
    if (gn.pitch, gn.end_ext, gn.L) != (gp.pitch, gp.end_ext, gp.L):
        raise DriverowsError(f"{nch}/{pch}: fingers do not line up (pitch, end, L differ)")
    if not (gn.mcon_stacked and gp.mcon_stacked):
        raise DriverowsError(f"{nch}/{pch}: the output column needs stacked drain mcon")
    els = {}
    for tag, g in (("n", gn), ("p", gp)):
        part = {}
        draw(g, part, x0)
        for k, rect in part.items():
            els[f"{tag}_{k}"] = rect
    # sources: fill li1 from the source bar to the rail contacts (one polygon, no notch)
    for tag, y_rail in (("n", 0), ("p", row.height)):
        bx0, by0, bx1, by1 = _xy(els[f"{tag}_li_source_bar"])
        els[f"{tag}_li_source_fill"] = Rect(xy=np.array([[bx0, min(by0, y_rail)], [bx1, max(by1, y_rail)]]),
                                            layer=["li1", "drawing"])
        for i in range(0, nf + 1, 2):
            sx0, sy0, sx1, sy1 = _xy(els[f"{tag}_li_sd{i}"])
            els[f"{tag}_li_sd{i}"] = Rect(xy=np.array([[sx0, min(sy0, y_rail)], [sx1, max(sy1, y_rail)]]),
                                          layer=["li1", "drawing"])
    # input column on the track nearest the gate centre, joining both gate pads
    gx0, gx1 = x0 + gn.gate_x(0)[0], x0 + gn.gate_x(nf - 1)[1]
    k = round(((gx0 + gx1) // 2 - row.site_w // 2) / row.site_w)
    a_x = row.li1_track_x(k)
    half = r["li.1"] // 2
    pads = [_xy(els["n_li_gate"]), _xy(els["p_li_gate"])]
    for tag, (px0, py0, px1, py1) in zip("np", pads):
        els[f"{tag}_li_gate"] = Rect(xy=np.array([[min(px0, a_x - half), py0], [max(px1, a_x + half), py1]]),
                                     layer=["li1", "drawing"])
    a_col = (a_x - half, min(p[1] for p in pads), a_x + half, max(p[3] for p in pads))
    # output column: first track clear of the last S/D stripe by li.3
    last = _xy(els[f"n_li_sd{nf}"])[2]
    y_x = track_at_or_after(row, last + r["li.3"])
    yw = max(r["li.1"], r["ct.1"] + 2 * r["ct.4"])
    ys = []
    for tag in "np":
        m0 = _xy(els[f"{tag}_mcon_d0_0"])
        m1 = _xy(els[f"{tag}_mcon_d0_1"])
        for j, (_, my0, _, my1) in enumerate((m0, m1)):
            els[f"{tag}_mcon_y{j}"] = Rect(xy=np.array([[y_x - r["ct.1"] // 2, my0], [y_x + r["ct.1"] // 2, my1]]),
                                           layer=["mcon", "drawing"])
            ys += [my0, my1]
        sx0, sy0, sx1, sy1 = _xy(els[f"{tag}_met1_drain"])
        els[f"{tag}_met1_drain"] = Rect(xy=np.array([[sx0, sy0], [y_x + r["ct.1"] // 2 + r["m1.5"], sy1]]),
                                        layer=["met1", "drawing"])
    y_col = (y_x - yw // 2, min(ys) - r["ct.4"], y_x - yw // 2 + yw, max(ys) + r["ct.4"])
    for k, rect in els.items():
        rect.name = f"{prefix}{k}"
        dsn.append(rect)
    _add(dsn, f"{prefix}li_in", "li1", *a_col)
    _add(dsn, f"{prefix}li_out", "li1", *y_col)
    m1_right = max(_xy(els[f"{t}_met1_drain"])[2] for t in "np")
    return {"in": a_col, "out": y_col, "right": y_col[2], "m1_right": m1_right, "diff_w": gn.diff_w,
            "W_n": gn.W, "W_p": gp.W, "L": gn.L}


def add_pin(dsn, net, layer, box):
    dsn.append(Pin(xy=np.array([[box[0], box[1]], [box[2], box[3]]]), layer=[layer, "pin"], netname=net, name=net))


def body_pins(row, dsn):
    """VPB on the nwell, VNB on the substrate (pwell pin), as the field names them: the
    bodies are tied by drvhv_tap, so these pins carry no current in the cell."""
    w = dsn.params["width"]
    add_pin(dsn, "VPB", "nwell", (0, row.nwell_bottom, w, row.height + row.nwell_ext))
    add_pin(dsn, "VNB", "pwell", (0, 0, w, row.nwell_bottom))


def stages_width(row, block):
    """Cell sites from the last stage's li1 and met1 edges, each keeping half its spacing
    clear of the cell's right edge."""
    right = max(block["right"] + row.li_keepout, block["m1_right"] + row.m1_keepout)
    return -(-right // row.site_w)


def inverter_chain_cell(row, name, stages, out_net):
    """Cells made of inverter stages in a chain: stages = [(nch, pch, nf), ...]. The first
    stage's input is pin A, the last stage's output is `out_net`; stages are linked by an
    li1 strap across the row middle."""
    r = row.rules
    # place stages left to right: each stage's first S/D li1 stripe clears the previous
    # stage's output column by li.3 (probe-drawn into a scratch cell to learn the edges)
    scratch = row.new_cell(name, 1)
    x0, blocks = row.diff_keepout, []
    for i, (nch, pch, nf) in enumerate(stages):
        if blocks:
            g = FetGeometry(row, parse_name(f"{nch}_NF{nf}"))
            c0 = (g.stripe_x(0)[0] + g.stripe_x(0)[1]) // 2
            x0 = -(-(blocks[-1][1]["right"] + r["li.3"] - (c0 - g.li_w // 2)) // GRID_NM) * GRID_NM
        blocks.append((x0, inverter_block(row, scratch, x0, nch, pch, nf, f"s{i}_")))
    sites = stages_width(row, blocks[-1][1])
    dsn = row.new_cell(name, sites, implants=("nsdm", "psdm"))
    row.rail_contacts(dsn, "VGND")
    row.rail_contacts(dsn, "VPWR")
    drawn = [inverter_block(row, dsn, bx0, *stage, f"s{i}_") for i, ((bx0, _), stage) in enumerate(zip(blocks, stages))]
    for i in range(len(drawn) - 1):
        out_col, in_col = drawn[i]["out"], drawn[i + 1]["in"]
        ymid = _snap((in_col[1] + in_col[3]) // 2)
        half = r["li.1"] // 2
        _add(dsn, f"link{i}", "li1", out_col[0], ymid - half, in_col[2], ymid + half)
    add_pin(dsn, "A", "li1", drawn[0]["in"])
    add_pin(dsn, out_net, "li1", drawn[-1]["out"])
    body_pins(row, dsn)
    dsn.params["stages"] = drawn
    return dsn
