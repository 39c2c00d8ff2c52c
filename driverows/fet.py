"""FET primitives: sky130_fd_pr__nfet_g5v0d10v5 / pfet_g5v0d10v5 with shared-S/D fingers,
named in the reference tutorial's contact-count style, as laygo2 templates.

    NCH_2C1F0  nfet, 2 licon cuts per S/D stripe, L = 1.0 x hvpoly.13 (0.5 um)
    PCH_4C2F0  pfet, 4 cuts per stripe, L = 2.0 x 0.5 um = 1.0 um
    ..._NF3    the same with 3 fingers

Width from the contacts (relaxed rules, nm):
    W = max(k*licon.1 + (k-1)*licon.2 + 2*licon.5c, difftap.2)
    (k >= 2: cuts stacked along W; k = 1: the stripe's two cuts sit side by side along L)
so every S/D stripe has two cuts or more. Drains are strapped on met1 (two mcon per stripe),
sources on an li1 bar on the rail side, gates on a poly bar with two poly contacts on the
middle side. Bulk is the well/substrate, tied by drvhv_tap (nfet: VGND, pfet: VPWR).
"""
import math
import re
from dataclasses import dataclass

import numpy as np
from laygo2.object.database import Design
from laygo2.object.physical import Pin, Rect, VirtualInstance
from laygo2.object.template import UserDefinedTemplate

from . import LIBRARY, DriverowsError
from .rules import GRID_NM

NAME_RE = re.compile(r"^(NCH|PCH)_(\d+)C(\d+)F(\d)(?:_NF(\d+))?$")
DEVICES = {"NCH": "sky130_fd_pr__nfet_g5v0d10v5", "PCH": "sky130_fd_pr__pfet_g5v0d10v5"}


@dataclass(frozen=True)
class FetName:
    kind: str        # NCH | PCH
    contacts: int    # licon cuts per S/D stripe along W
    lmult: str       # e.g. "1F0"
    fingers: int

    @property
    def base(self):
        return f"{self.kind}_{self.contacts}C{self.lmult}"

    @property
    def cell(self):
        return f"{self.base}_NF{self.fingers}"

    @property
    def device(self):
        return DEVICES[self.kind]


def parse_name(name, fingers=None):
    m = NAME_RE.match(name)
    if not m:
        raise DriverowsError(f"'{name}' is not a FET primitive name (NCH_2C1F0, PCH_4C2F0_NF3, ...)")
    kind, k, a, d, nf = m.groups()
    nf = int(nf) if nf else (fingers or 1)
    if int(k) < 1 or nf < 1:
        raise DriverowsError(f"'{name}': contacts and fingers must be >= 1")
    return FetName(kind, int(k), f"{a}F{d}", nf)


class FetGeometry:
    """All coordinates of one primitive in its block frame (x from 0, y absolute in the row)."""

    def __init__(self, row, fet):
        r = row.rules
        self.row, self.fet, self.r = row, fet, r
        a, d = fet.lmult.split("F")
        self.L = self._grid(r["hvpoly.13"] * (int(a) * 10 + int(d)) / 10, f"{fet.base}: gate length")
        if self.L < r["hvpoly.13"]:
            raise DriverowsError(f"{fet.base}: gate length below hvpoly.13")
        k, cut = fet.contacts, r["licon.1"]
        self.cols = 2 if k == 1 else 1          # a 1C stripe holds its two cuts side by side
        self.rows = k
        self.sd_w = self.cols * cut + (self.cols - 1) * r["licon.2"]
        self.W = max(k * cut + (k - 1) * r["licon.2"] + 2 * r["licon.5c"], r["difftap.2"])
        self.pitch = self.L + 2 * r["licon.11"] + self.sd_w
        self.end_ext = max(r["poly.7"], r["licon.11"] + self.sd_w + r["licon.5a"])
        nf = fet.fingers
        self.diff_w = 2 * self.end_ext + nf * self.L + (nf - 1) * (self.pitch - self.L)
        # drains take two mcon: stacked along the stripe when it is long enough, else side by side
        li_len = k * cut + (k - 1) * r["licon.2"] + 2 * r["li.5"]
        two_mcon = 2 * r["ct.1"] + r["ct.2"] + 2 * r["ct.4"]
        self.mcon_stacked = li_len >= two_mcon
        self.li_w = max(r["li.1"], self.sd_w, r["ct.1"] + 2 * r["ct.4"] if self.mcon_stacked else two_mcon)
        if self.pitch - self.li_w < r["li.3"]:
            raise DriverowsError(f"{fet.base}: S/D li1 stripes closer than li.3")
        lo, hi = row.nfet_y if fet.kind == "NCH" else row.pfet_y
        if self.W > hi - lo:
            raise DriverowsError(f"{fet.base}: W {self.W} nm does not fit the {fet.kind} band ({hi - lo} nm)")
        # NCH sits at the bottom of its band (gate side up), PCH at the bottom of its band
        # (gate side down, toward the middle of the row)
        self.y0, self.y1 = lo, lo + self.W
        # the cut column is centred on the stripe (W may exceed the cuts' need: difftap.2)
        col_h = k * cut + (k - 1) * r["licon.2"]
        self.cut_y0 = self.y0 + (self.W - col_h) // 2 // GRID_NM * GRID_NM
        self.cut_y1 = self.cut_y0 + col_h

    @staticmethod
    def _grid(v, what):
        if abs(v / GRID_NM - round(v / GRID_NM)) > 1e-9:
            raise DriverowsError(f"{what} {v} nm is off the grid")
        return int(round(v))

    def yspan(self, side, d0, d1):
        """y interval from distance d0 to d1 beyond the diff on side 'in' (toward the row
        middle, where the gate bar is) or 'out' (toward the device's own rail)."""
        up = (side == "in") == (self.fet.kind == "NCH")
        if up:
            return (self.y1 + d0, self.y1 + d1)
        return (self.y0 - d1, self.y0 - d0)

    def gate_x(self, g):
        x = self.end_ext + g * self.pitch
        return (x, x + self.L)

    def stripe_x(self, i):
        """x span of the cut column of S/D stripe i (0..nf)."""
        x = self.end_ext - self.r["licon.11"] - self.sd_w + i * self.pitch
        return (x, x + self.sd_w)


def draw(geom, elements, x0=0):
    """Append the primitive's rects to `elements` (name -> Rect) at x offset x0; return pins."""
    g, r, fet = geom, geom.r, geom.fet
    cut = r["licon.1"]

    def rect(name, layer, x_a, y_a, x_b, y_b):
        elements[name] = Rect(xy=np.array([[x0 + x_a, y_a], [x0 + x_b, y_b]]), layer=[layer, "drawing"])

    rect("diff", "diff", 0, g.y0, g.diff_w, g.y1)
    # S/D stripes: cuts, li1
    li_lo, li_hi = g.cut_y0 - r["li.5"], g.cut_y1 + r["li.5"]
    li_in, li_out = (li_hi, li_lo) if fet.kind == "NCH" else (li_lo, li_hi)
    over = max(0, li_hi - g.y1)   # how far the stripe li reaches past the diff edge
    bar = g.yspan("out", over + r["li.3"], over + r["li.3"] + r["li.1"])
    drains, sources = [], []
    for i in range(fet.fingers + 1):
        sx0, sx1 = g.stripe_x(i)
        for row_i in range(g.rows):
            cy = g.cut_y0 + row_i * (cut + r["licon.2"])
            for col in range(g.cols):
                cx = sx0 + col * (cut + r["licon.2"])
                rect(f"licon_sd{i}_{row_i}_{col}", "licon1", cx, cy, cx + cut, cy + cut)
        xc = (sx0 + sx1) // 2
        lx0, lx1 = xc - g.li_w // 2, xc + g.li_w - g.li_w // 2
        ylo, yhi = sorted((li_in, li_out))
        if i % 2 == 0:   # source: run on to the li1 bar on the rail side
            ylo, yhi = min(ylo, bar[0]), max(yhi, bar[1])
            sources.append((lx0, lx1))
        else:
            drains.append((lx0, lx1, xc))
        rect(f"li_sd{i}", "li1", lx0, ylo, lx1, yhi)
    rect("li_source_bar", "li1", sources[0][0], bar[0], sources[-1][1], bar[1])
    # drains: two mcon per stripe, met1 strap over all of them
    ct, ym = r["ct.1"], (g.y0 + g.y1) // 2
    ys_m, xs_m = [], []
    for j, (lx0, lx1, xc) in enumerate(drains):
        if g.mcon_stacked:
            spots = [(xc - ct // 2, ym - r["ct.2"] // 2 - ct), (xc - ct // 2, ym + r["ct.2"] - r["ct.2"] // 2)]
        else:
            spots = [(xc - r["ct.2"] // 2 - ct, ym - ct // 2), (xc + r["ct.2"] - r["ct.2"] // 2, ym - ct // 2)]
        for k, (mx, my) in enumerate(spots):
            rect(f"mcon_d{j}_{k}", "mcon", mx, my, mx + ct, my + ct)
            xs_m += [mx, mx + ct]
            ys_m += [my, my + ct]
    m1 = (min(xs_m) - r["m1.5"], min(ys_m) - r["m1.5"], max(xs_m) + r["m1.5"], max(ys_m) + r["m1.5"])
    rect("met1_drain", "met1", *m1)
    # gates and the poly bar with two poly contacts, npc over them
    gap, bar_h = max(r["poly.8"], r["poly.4"]), cut + 2 * r["licon.8a"]
    pbar = g.yspan("in", gap, gap + bar_h)
    gx0, gx1 = g.gate_x(0)[0], g.gate_x(fet.fingers - 1)[1]
    need = 2 * cut + r["licon.2"] + 2 * r["licon.8a"]
    if gx1 - gx0 < need:
        grow = -(-(need - (gx1 - gx0)) // (2 * GRID_NM)) * GRID_NM
        gx0, gx1 = gx0 - grow, gx1 + grow
    for gi in range(fet.fingers):
        a, b = g.gate_x(gi)
        y_end = g.yspan("out", 0, r["poly.8"])
        rect(f"poly_g{gi}", "poly", a, min(y_end[0], pbar[0]), b, max(y_end[1], pbar[1]))
    rect("poly_bar", "poly", gx0, pbar[0], gx1, pbar[1])
    pc_y = pbar[0] + r["licon.8a"]
    xm = (gx0 + gx1) // 2
    pcs = [xm - r["licon.2"] // 2 - cut, xm + r["licon.2"] - r["licon.2"] // 2]
    for k, px in enumerate(pcs):
        rect(f"licon_g{k}", "licon1", px, pc_y, px + cut, pc_y + cut)
    li_g_h = max(r["li.1"], cut)
    li_g_y = pc_y + cut // 2 - li_g_h // 2
    rect("li_gate", "li1", pcs[0] - r["li.5"], li_g_y, pcs[1] + cut + r["li.5"], li_g_y + li_g_h)
    enc = r["licon.15"]
    rect("npc", "npc", pcs[0] - enc, pc_y - enc, pcs[1] + cut + enc, pc_y + cut + enc)

    def pin(net, layer, xa, ya, xb, yb):
        return Pin(xy=np.array([[x0 + xa, ya], [x0 + xb, yb]]), layer=[layer, "pin"], netname=net, name=net)

    return {"D": pin("D", "met1", *m1),
            "G": pin("G", "li1", pcs[0] - r["li.5"], li_g_y, pcs[1] + cut + r["li.5"], li_g_y + li_g_h),
            "S": pin("S", "li1", sources[0][0], bar[0], sources[-1][1], bar[1])}


def fet_template(row, base):
    """A laygo2 UserDefinedTemplate for one primitive family member; params {'nf': n}."""
    def _geom(params):
        return FetGeometry(row, parse_name(base, (params or {}).get("nf", 1)))

    def bbox_func(params):
        g = _geom(params)
        return np.array([[0, g.y0], [g.diff_w, g.y1]])

    def pins_func(params):
        return draw(_geom(params), {})

    def generate_func(name=None, shape=None, pitch=None, transform="R0", params=None):
        g = _geom(params)
        elements = {}
        pins = draw(g, elements)
        return VirtualInstance(name=name, libname=LIBRARY, cellname=g.fet.cell, xy=np.array([0, 0]),
                               native_elements=elements, shape=None, pitch=pitch,
                               unit_size=[g.diff_w, row.height], pins=pins, transform=transform,
                               params=params)

    return UserDefinedTemplate(bbox_func=bbox_func, pins_func=pins_func, generate_func=generate_func, name=base)


def primitive_cell(row, name):
    """A row cell holding one primitive, centred, with pins D, G, S and the rails."""
    fet = parse_name(name)
    geom = FetGeometry(row, fet)
    sites = math.ceil((geom.diff_w + 2 * row.diff_keepout) / row.site_w)
    implants = ("nsdm", None) if fet.kind == "NCH" else (None, "psdm")
    dsn = row.new_cell(fet.cell, sites, implants=implants)
    x0 = (sites * row.site_w - geom.diff_w) // 2 // GRID_NM * GRID_NM
    elements = {}
    pins = draw(geom, elements, x0)
    for key, rect in elements.items():
        rect.name = key
        dsn.append(rect)
    for p in pins.values():
        dsn.append(p)
    dsn.params.update({"fet": fet, "W": geom.W, "L": geom.L})
    return dsn


def reference_netlist(name):
    """SPICE of the primitive test structure from its name alone (never from the layout)."""
    from .row import RowTemplate
    fet = parse_name(name)
    geom = FetGeometry(RowTemplate(), fet)
    bulk = "VGND" if fet.kind == "NCH" else "VPWR"
    lines = [f"* {fet.cell}: {fet.fingers} x {fet.device} W={geom.W / 1000:g} L={geom.L / 1000:g}",
             f".subckt {fet.cell} D G S VPWR VGND"]
    for i in range(fet.fingers):
        d, s = ("D", "S") if i % 2 == 0 else ("S", "D")
        lines.append(f"XM{i} {d} G {s} {bulk} {fet.device} L={geom.L / 1000:g} W={geom.W / 1000:g}")
    lines += [".ends", ""]
    return "\n".join(lines)
