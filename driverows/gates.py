"""Multi-input static CMOS cells on gate columns (NAND, NOR, AOI, OAI, MUX).

Geometry: gate columns on every second li1 track (pitch 2 sites), so both the gates and
the S/D stripes between them sit on li1 tracks. Each gate has its own poly contact: two
licon cuts stacked along the gate in the gap between the nfet and pfet diffusion, under
npc. Every S/D stripe is contacted (k cuts), including the inner nodes of series stacks,
so every node sits on two cuts or more. A diffusion segment is a run of gates sharing
stripes; segments are separated by one empty gate track (a diffusion break).

Routing: each signal net that joins more than one terminal (stripes, gate pads) gets one
horizontal met1 lane in one of the row's lane slots; each terminal is a vertical li1
segment on its track, stretched to the lane and joined to it by two stacked mcon. The
router tries lane slots until no two li1 segments of different nets meet on a track and
no two lanes of different nets crowd one slot. Supply stripes run on li1 to the rails.

A cell is described by SEGMENTS = [{"gates": [...], "n": [...], "p": [...]}, ...]
(len(n) == len(p) == len(gates) + 1), its NCH/PCH primitive names, and PINS (inputs on
gate pads, outputs on stripes).
"""
import itertools

from . import DriverowsError
from .fet import FetGeometry, parse_name
from .logic import add_pin, body_pins
from .row import snap_up

RAILS = {"n": "VGND", "p": "VPWR"}


class GateCell:
    def __init__(self, row, name, nch, pch, segments, columns=()):
        self.row, self.name, self.r = row, name, row.rules
        r = self.r
        self.gn = FetGeometry(row, parse_name(nch))
        self.gp = FetGeometry(row, parse_name(pch))
        if self.gn.L != self.gp.L:
            raise DriverowsError(f"{name}: {nch} and {pch} differ in gate length")
        self.L = self.gn.L
        self.pitch = 2 * row.site_w
        self.sd_half = r["licon.1"] // 2
        self.li_w = max(r["li.1"], r["ct.1"] + 2 * r["ct.4"], r["licon.1"])
        if (self.pitch - self.L) // 2 - self.sd_half < r["licon.11"]:
            raise DriverowsError(f"{name}: gate pitch too small for licon.11")
        if self.pitch // 2 - self.li_w < r["li.3"]:
            raise DriverowsError(f"{name}: li1 on adjacent tracks closer than li.3")
        for seg in segments:
            if not (len(seg["n"]) == len(seg["p"]) == len(seg["gates"]) + 1):
                raise DriverowsError(f"{name}: a segment needs one more stripe than gates per row")
        self.segments, self.column_nets = merge_segments(segments), list(columns)
        self._place()

    # ---- placement: x of every gate and stripe, on li1 tracks ----
    def _place(self):
        r, row = self.r, self.row
        end = self.sd_half + r["licon.5a"]            # stripe centre to diffusion end
        k = 0
        while row.li1_track_x(k) - end < row.diff_keepout:
            k += 1
        self.gates, self.stripes, self.diffs = [], [], []   # gates: (x, net); stripes: (x, nnet, pnet)
        x = row.li1_track_x(k)
        for i, seg in enumerate(self.segments):
            if i:
                x += self.pitch      # break: one empty gate track between segments
                if self.pitch - 2 * end < max(r["hvdifftap.15a"], r["difftap.3"]):
                    raise DriverowsError(f"{self.name}: diffusion break narrower than hvdifftap.15a")
            x_first = x
            for j, g in enumerate(seg["gates"]):
                self.stripes.append((x, seg["n"][j], seg["p"][j]))
                self.gates.append((x + self.pitch // 2, g))
                x += self.pitch
            self.stripes.append((x, seg["n"][-1], seg["p"][-1]))
            self.diffs.append((x_first - end, x + end))
        # columns: li1 on the tracks right of the last stripe, one per listed net
        self.columns = [(x + (i + 1) * row.site_w, n) for i, n in enumerate(self.column_nets)]
        last = self.columns[-1][0] if self.columns else x
        right = max(last + end + row.diff_keepout, last + self.li_w // 2 + row.li_keepout,
                    last + r["ct.1"] // 2 + r["m1.5"] + row.m1_keepout)
        self.sites = -(-right // row.site_w)

    # ---- vertical extents ----
    def _gate_pad(self):
        """y of the two stacked poly contacts, centred in the nfet-pfet gap."""
        r, gn, gp = self.r, self.gn, self.gp
        cut, sp = r["licon.1"], r["licon.2"]
        mid = (gn.y1 + gp.y0) // 2 // 5 * 5
        y0 = mid - sp // 2 - cut
        y0 -= y0 % 5
        ys = (y0, y0 + cut + sp)
        clear = max(r["licon.14"], r["licon.15"] + r["npc.4"])
        if ys[0] - gn.y1 < clear or gp.y0 - (ys[1] + cut) < clear:
            raise DriverowsError(f"{self.name}: nfet-pfet gap too small for the stacked gate contacts "
                                 f"(licon.14 / licon.15 + npc.4)")
        return ys

    def lane_slots(self):
        """(y0, y1) of each met1 lane slot between the rails: two stacked mcon with met1
        enclosure, spread evenly."""
        r, row = self.r, self.row
        h = 2 * r["ct.1"] + r["ct.2"] + 2 * r["m1.5"]
        lo = row.rail_w // 2 + r["m1.2"]
        hi = row.height - row.rail_w // 2 - r["m1.2"]
        n = (hi - lo + r["m1.2"]) // (h + r["m1.2"])
        step = (hi - lo - h) // (n - 1) // 5 * 5
        return [(lo + i * step, lo + i * step + h) for i in range(n)]

    def _mcons(self, slot):
        r = self.r
        y0 = slot[0] + r["m1.5"]
        return (y0, y0 + r["ct.1"]), (y0 + r["ct.1"] + r["ct.2"], y0 + 2 * r["ct.1"] + r["ct.2"])

    def terminals(self):
        """[(net, x, (y0, y1), kind)] of every li1 segment before lanes stretch it."""
        r = self.r
        out = []
        for tag, g in (("n", self.gn), ("p", self.gp)):
            base = (g.cut_y0 - r["li.5"], g.cut_y1 + r["li.5"])
            for x, nn, pn in self.stripes:
                net = nn if tag == "n" else pn
                if net == RAILS[tag]:
                    base_r = (0, base[1]) if tag == "n" else (base[0], self.row.height)
                    out.append((net, x, base_r, "rail"))
                else:
                    out.append((net, x, base, f"{tag}stripe"))
        for x, net in self.columns:
            out.append((net, x, (self.gn.y0, self.gp.y1), "col"))
        c0, c1 = self._gate_pad()
        for x, net in self.gates:
            out.append((net, x, (c0 - r["li.5"], c1 + r["licon.1"] + r["li.5"]), "gate"))
        return out

    # ---- routing ----
    def route(self, pins):
        """Choose lanes: per net either one lane over all its terminals, or (nets with a
        column) one lane for its nfet stripes and one for the rest, both meeting the column.
        Depth-first over nets, cheapest (least li1 stretch) options first."""
        r = self.r
        terms = self.terminals()
        nets = {}
        for t in terms:
            if t[3] != "rail":
                nets.setdefault(t[0], []).append(t)
        for n in list(pins) + [t[0] for t in terms if t[3] == "gate"]:
            if n not in nets and n not in RAILS.values():
                raise DriverowsError(f"{self.name}: net '{n}' has no stripe or gate")
        routed = sorted((n for n, ts in nets.items() if len(ts) > 1), key=lambda n: -len(nets[n]))
        slots = self.lane_slots()
        reach = r["m1.5"] - r["ct.4"]      # li1 past the mcon pair, inside the lane

        def stretch(t, slot):
            n, x, (a, b), k = t
            return (n, x, (min(a, slot[0] + reach), max(b, slot[1] - reach)), k)

        def options(n):
            ts = nets[n]
            opts = [[(s, ts)] for s in range(len(slots))]
            cols = [t for t in ts if t[3] == "col"]
            if cols:
                g1 = [t for t in ts if t[3] == "nstripe"] + cols
                g2 = [t for t in ts if t[3] not in ("nstripe", "col")] + cols
                if len(g1) > 1 and len(g2) > 1:
                    opts += [[(s1, g1), (s2, g2)] for s1 in range(len(slots)) for s2 in range(len(slots))
                             if s1 < s2]

            def cost(opt):
                c = 0
                for s, group in opt:
                    for t in group:
                        a, b = stretch(t, slots[s])[2]
                        c += (b - a) - (t[2][1] - t[2][0])
                return c + 100 * len(opt)
            return sorted(opts, key=cost)

        def apply(choice):
            segs = {}
            for t in terms:
                segs[(t[0], t[1], t[3], t[2])] = t
            lanes = []
            for n, opt in choice.items():
                for s, group in opt:
                    for t in group:
                        key = (t[0], t[1], t[3], t[2])
                        cur = segs[key]
                        a, b = stretch(t, slots[s])[2]
                        segs[key] = (cur[0], cur[1], (min(cur[2][0], a), max(cur[2][1], b)), cur[3])
                    xs = [t[1] for t in group]
                    lanes.append((n, s, min(xs), max(xs), sorted({t[1] for t in group})))
            return list(segs.values()), lanes

        def ok(segs, lanes):
            by_x = {}
            for n, x, (a, b), _ in segs:
                by_x.setdefault(x, []).append((a, b, n))
            for spans in by_x.values():
                spans.sort()
                for i, (a0, b0, n0) in enumerate(spans):
                    for a1, b1, n1 in spans[i + 1:]:
                        if n0 != n1 and a1 - b0 < r["li.3"]:
                            return False
            by_slot = {}
            for n, s, x0, x1, _ in lanes:
                by_slot.setdefault(s, []).append((x0, x1, n))
            for spans in by_slot.values():
                spans.sort()
                for i, (a0, b0, n0) in enumerate(spans):
                    for a1, b1, n1 in spans[i + 1:]:
                        if n0 != n1 and a1 - b0 < 2 * self.row.site_w:
                            return False
            return True

        ct, hw = r["ct.1"] // 2, self.li_w // 2
        land = (ct + r["m1.5"], ct + r["m1.4"])    # half sizes of a met1 via landing on a pin

        def pin_access(segs, lanes):
            """{pin: li1 span} giving every pin one met1 track where a router's mcon + met1
            landing fits inside the pin's li1 and clear of every lane (lanes are OBS to the
            router), or None. A gate-pad pin may grow along its gate (nothing else is on
            that track) to reach a free track."""
            metal = [(x0 - ct - r["m1.5"], slots[sl][0], x1 + ct + r["m1.5"], slots[sl][1])
                     for _, sl, x0, x1, _ in lanes]
            spans = {}
            for net in pins:
                n, x, (a, b), kind = max((t for t in segs if t[0] == net), key=lambda t: (t[2][1] - t[2][0], -t[1]))
                lo, hi = (self.gn.y0, self.gp.y1) if kind == "gate" else (a, b)
                best = None
                for k in range(self.row.m1_count):
                    y = self.row.met1_track_y(k)
                    y0, y1 = y - ct - r["ct.4"], y + ct + r["ct.4"]
                    if y0 < lo or y1 > hi:
                        continue
                    lx0, ly0, lx1, ly1 = x - land[0], y - land[1], x + land[0], y + land[1]
                    if all(lx0 - mx1 >= r["m1.2"] or mx0 - lx1 >= r["m1.2"] or ly0 - my1 >= r["m1.2"]
                           or my0 - ly1 >= r["m1.2"] for mx0, my0, mx1, my1 in metal):
                        span = (min(a, y0), max(b, y1))
                        if best is None or span[1] - span[0] < best[1] - best[0]:
                            best = span
                if best is None:
                    return None
                spans[net] = (x, best)
            return spans

        opts = {n: options(n) for n in routed}
        choice = {}
        deepest = [0]

        def search(i):
            deepest[0] = max(deepest[0], i)
            if i == len(routed):
                return pin_access(*apply(choice)) is not None
            n = routed[i]
            for opt in opts[n]:
                choice[n] = opt
                if ok(*apply(choice)) and search(i + 1):
                    return True
                del choice[n]
            return False

        if not search(0):
            stuck = routed[deepest[0]] if deepest[0] < len(routed) else "pin access"
            raise DriverowsError(f"{self.name}: no lane assignment routes every net and leaves every pin an "
                                 f"access track (routed {routed[:deepest[0]]}, stuck at '{stuck}'); reorder the gates "
                                 f"or give it a column")
        segs, lanes = apply(choice)
        return segs, [(n, slots[s], xs) for n, s, _, _, xs in lanes], pin_access(segs, lanes)

    # ---- drawing ----
    def draw(self, pins):
        row, r = self.row, self.r
        dsn = row.new_cell(self.name, self.sites, implants=("nsdm", "psdm"))
        row.rail_contacts(dsn, "VGND")
        row.rail_contacts(dsn, "VPWR")
        cut = r["licon.1"]
        for i, (x0, x1) in enumerate(self.diffs):
            for tag, g in (("n", self.gn), ("p", self.gp)):
                row.rect(dsn, "diff", x0, g.y0, x1, g.y1, name=f"diff_{tag}{i}")
                for j, (x, nn, pn) in enumerate(self.stripes):
                    if not x0 < x < x1:
                        continue
                    for k in range(g.rows):
                        cy = g.cut_y0 + k * (cut + r["licon.2"])
                        row.rect(dsn, "licon1", x - cut // 2, cy, x + cut // 2, cy + cut,
                                 name=f"licon_{tag}{j}_{k}")
        c0, c1 = self._gate_pad()
        half_l = self.L // 2
        for i, (x, net) in enumerate(self.gates):
            row.rect(dsn, "poly", x - half_l, self.gn.y0 - r["poly.8"], x + half_l, self.gp.y1 + r["poly.8"],
                     name=f"poly_g{i}")
            for k, cy in enumerate((c0, c1)):
                row.rect(dsn, "licon1", x - cut // 2, cy, x + cut // 2, cy + cut, name=f"licon_g{i}_{k}")
        xs = [x for x, _ in self.gates]
        enc = r["licon.15"]
        row.rect(dsn, "npc", xs[0] - cut // 2 - enc, c0 - enc, xs[-1] + cut // 2 + enc, c1 + cut + enc, name="npc")
        segs, lanes, pin_spans = self.route(pins)
        hw = self.li_w // 2
        for i, (net, x, (a, b), kind) in enumerate(segs):
            row.rect(dsn, "li1", x - hw, a, x + hw, b, name=f"li_{net}_{i}")
        ct = r["ct.1"]
        for net, slot, xs in lanes:
            row.rect(dsn, "met1", xs[0] - ct // 2 - r["m1.5"], slot[0], xs[-1] + ct // 2 + r["m1.5"], slot[1],
                     name=f"lane_{net}_{slot[0]}")
            for x in xs:
                for k, (m0, m1) in enumerate(self._mcons(slot)):
                    row.rect(dsn, "mcon", x - ct // 2, m0, x + ct // 2, m1, name=f"mcon_{net}_{slot[0]}_{x}_{k}")
        for net, (x, (a, b)) in pin_spans.items():
            # the pin: the net's tallest li1 segment (a gate pad for inputs, a stripe or column
            # for outputs), grown along its gate where it needed a free access track
            row.rect(dsn, "li1", x - hw, a, x + hw, b, name=f"li_pin_{net}")
            add_pin(dsn, net, "li1", (x - hw, a, x + hw, b))
        body_pins(row, dsn)
        dsn.params.update({"W_n": self.gn.W, "W_p": self.gp.W, "L": self.L, "gates": len(self.gates)})
        return dsn


def merge_segments(segments):
    """Join neighbouring segments that meet on the same supply stripes (VGND below, VPWR
    above): they share that stripe instead of a diffusion break."""
    out = []
    for seg in segments:
        if out and out[-1]["n"][-1] == seg["n"][0] == "VGND" and out[-1]["p"][-1] == seg["p"][0] == "VPWR":
            prev = out.pop()
            seg = {"gates": prev["gates"] + seg["gates"], "n": prev["n"] + seg["n"][1:],
                   "p": prev["p"] + seg["p"][1:]}
        out.append(dict(seg))
    return out


def nand(inputs, out, tag, output_right=True):
    """A NAND segment: the nfet stack with inputs[0] next to VGND, pfets in parallel; the
    output stripe at the right (or left) end in both rows, supplies at the other end."""
    k = len(inputs)
    inner = [f"{tag}_s{i}" for i in range(1, k)]
    n = ["VGND", *inner, out]
    p = ["VPWR" if i % 2 == 0 else out for i in range(k + 1)]
    if k % 2 == 0:     # an even stack ends on VPWR in the pfet row: start on the output
        p = [out if i % 2 == 0 else "VPWR" for i in range(k + 1)]
    seg = {"gates": list(inputs), "n": n, "p": p}
    return seg if output_right else {"gates": seg["gates"][::-1], "n": seg["n"][::-1], "p": seg["p"][::-1]}


def inverter(inp, out, output_right=True):
    seg = {"gates": [inp], "n": ["VGND", out], "p": ["VPWR", out]}
    return seg if output_right else {"gates": [inp], "n": [out, "VGND"], "p": [out, "VPWR"]}


def gate_cell(row, name, nch, pch, segments, pins, columns=()):
    return GateCell(row, name, nch, pch, segments, columns).draw(pins)
