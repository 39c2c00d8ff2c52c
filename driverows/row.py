"""The DRVHV row template (laygo2 objects, numbers from rules.yaml and row.yaml only).

Every cell starts from RowTemplate.new_cell(), which draws what makes cells abut:
met1 VPWR/VGND rails centred on the row edges, nwell and hvi bands that reach past the
VPWR edge (so a row and its mirrored neighbour merge them), and the p/n implant bands.
Heights are fixed here, so any two cells abut and any cell abuts itself mirrored.
All coordinates are integer nm (laygo2 physical units).
"""
import numpy as np
from laygo2.object.database import Design
from laygo2.object.grid import CircularMapping as CM
from laygo2.object.grid import CircularMappingArray as CMA
from laygo2.object.grid import OneDimGrid, PlacementGrid, RoutingGrid
from laygo2.object.physical import Pin, Rect
from laygo2.object.template import NativeInstanceTemplate

from . import LIBRARY, DriverowsError
from .rules import GRID_NM, load_rules, um_to_nm
from .tech import load_row


def snap_up(value_nm):
    return -(-int(value_nm) // GRID_NM) * GRID_NM


def half_up(value_nm):
    """Half a spacing, rounded up to the grid: each side of an abutment keeps this much."""
    return snap_up((value_nm + 1) // 2)


class RowTemplate:
    def __init__(self, rules=None, row=None):
        self.rules = rules if rules is not None else load_rules()
        row = row if row is not None else load_row()
        r = self.rules
        self.site_name = row["site"]["name"]
        self.site_w = um_to_nm(row["site"]["width"])
        self.height = um_to_nm(row["site"]["height"])
        self.m1_count = row["met1_tracks"]["count"]
        self.m1_pitch = um_to_nm(row["met1_tracks"]["pitch"])
        self.li1_pitch = um_to_nm(row["li1_tracks"]["pitch"])
        self.rail_w = um_to_nm(row["rail_width"])
        self.nwell_bottom = um_to_nm(row["nwell_bottom"])
        self.tap_sites = int(row["tap_sites"])
        if self.m1_count * self.m1_pitch != self.height:
            raise DriverowsError("row.yaml: met1 track count x pitch must equal the site height")
        if self.li1_pitch != self.site_w:
            raise DriverowsError("row.yaml: li1 pin tracks must sit one per site")
        # What each cell keeps clear of its own edges, so that two abutting cells
        # together hold the full relaxed spacing.
        self.diff_keepout = max(half_up(r["hvdifftap.15b"]), half_up(r["hvdifftap.15a"]),
                                half_up(r["difftap.3"]), r["hvdifftap.22"])
        self.li_keepout = half_up(r["li.3"])
        self.m1_keepout = half_up(r["m1.2"])
        # Implant bands stop short of the rail edges: the row above/below may hold another
        # cell whose band of the same implant sits offset in x (psd.2/nsd.2 across the edge).
        self.implant_keepout = max(half_up(r["nsd.2"]), half_up(r["psd.2"]))
        self.diff_keepout_y = max(self.diff_keepout,
                                  self.implant_keepout + max(r["nsd.5a"], r["psd.5a"]))
        # nwell (and hvi over it) reach past the VPWR edge far enough to enclose an n-tap
        # drawn at the diff keepout; the mirrored row above shares the same band.
        self.nwell_ext = snap_up(max(0, r["hvdifftap.19"] - self.diff_keepout_y,
                                     r["hvdifftap.17"] - self.diff_keepout_y))
        # Supply taps hold two licon cuts. The n-tap stacks them vertically (narrow, so the
        # nwell encloses it by hvdifftap.19 even at a row end); the p-tap lays them side by
        # side (short, so the hvntm band above it leaves room for the nfets).
        two_cuts = 2 * r["licon.1"] + r["licon.2"] + 2 * r["licon.7"]
        one_cut = r["licon.1"] + 2 * r["licon.7"]
        self.ntap_size = (one_cut, two_cuts)
        self.ptap_size = (two_cuts, one_cut)
        self._check_bands()
        self.placement_grid = self._placement_grid()
        self.routing_grid = self._routing_grid()

    # ---- band heights (y, nm); every cell uses the same ones ----
    @property
    def ptap_y(self):
        return (self.diff_keepout_y, self.diff_keepout_y + self.ptap_size[1])

    @property
    def ntap_y(self):
        return (self.height - self.diff_keepout_y - self.ntap_size[1], self.height - self.diff_keepout_y)

    @property
    def hvntm_y(self):
        """hvntm band (HV n+ tip implant) drawn full width in every cell, so it never
        leaves a narrow island or gap: above the p-tap by hvntm.6a, enclosing the nfet band."""
        r = self.rules
        return (self.ptap_y[1] + r["hvntm.6a"], self.nfet_y[1] + r["hvntm.3"])

    @property
    def nfet_y(self):
        """Where nfet diffusion may sit: inside hvntm, hvdifftap.18 below the nwell."""
        r = self.rules
        return (self.ptap_y[1] + r["hvntm.6a"] + r["hvntm.3"], self.nwell_bottom - r["hvdifftap.18"])

    @property
    def pfet_y(self):
        """Where pfet diffusion may sit: hvdifftap.17 inside the nwell, clear of the edge."""
        return (self.nwell_bottom + self.rules["hvdifftap.17"], self.height - self.diff_keepout_y)

    def _check_bands(self):
        r = self.rules
        tap_w = self.tap_sites * self.site_w
        if self.ntap_y[0] - r["hvdifftap.19"] < self.nwell_bottom:
            raise DriverowsError("row.yaml: nwell_bottom too high for the n-tap (hvdifftap.19)")
        if self.nfet_y[1] - self.nfet_y[0] < r["hvdifftap.14"]:
            raise DriverowsError("row.yaml: nwell_bottom leaves no room for nfets")
        if self.hvntm_y[1] - self.hvntm_y[0] < r["hvntm.1"]:
            raise DriverowsError("row.yaml: hvntm band narrower than hvntm.1")
        if tap_w < 2 * self.diff_keepout + self.ptap_size[0] or \
                (tap_w - self.ntap_size[0]) // 2 < r["hvdifftap.19"]:
            raise DriverowsError("row.yaml: tap_sites too small to hold the taps and enclose the n-tap at a row end")
        if tap_w + 2 * self.diff_keepout < r["hvdifftap.25"]:
            raise DriverowsError("row.yaml: tap cell narrower than hvdifftap.25 allows")

    # ---- laygo2 grids ----
    def _placement_grid(self):
        return PlacementGrid(
            name="placement_drvhv",
            vgrid=OneDimGrid(name="site_x", scope=[0, self.site_w], elements=[0]),
            hgrid=OneDimGrid(name="site_y", scope=[0, self.height], elements=[0]))

    def met1_track_y(self, k):
        return self.m1_pitch // 2 + k * self.m1_pitch

    def li1_track_x(self, k):
        return self.li1_pitch // 2 + k * self.li1_pitch

    def _routing_grid(self):
        """li1 vertical pin tracks on sites, met1 horizontal tracks at 0.37 um."""
        r = self.rules
        mcon = NativeInstanceTemplate(libname=LIBRARY, cellname="drvhv_via_mcon",
                                      bbox=[[-r["ct.1"] // 2] * 2, [r["ct.1"] // 2] * 2])
        n = self.m1_count
        return RoutingGrid(
            name="routing_li1_met1",
            vgrid=OneDimGrid(name="li1_x", scope=[0, self.li1_pitch], elements=[self.li1_pitch // 2]),
            hgrid=OneDimGrid(name="met1_y", scope=[0, self.height],
                             elements=[self.met1_track_y(k) for k in range(n)]),
            vwidth=CM([r["li.1"]]), hwidth=CM([r["m1.1"]] * n),
            vextension=CM([r["ct.1"] // 2 + r["ct.4"]]),
            hextension=CM([r["ct.1"] // 2 + r["m1.5"]] * n),
            vlayer=CM([["li1", "drawing"]], dtype=object),
            hlayer=CM([["met1", "drawing"]] * n, dtype=object),
            pin_vlayer=CM([["li1", "pin"]], dtype=object),
            pin_hlayer=CM([["met1", "pin"]] * n, dtype=object),
            viamap=CMA(elements=[[mcon] * n], dtype=object),
            xcolor=CM([None], dtype=object), ycolor=CM([None] * n, dtype=object),
            primary_grid="horizontal")

    # ---- cell construction ----
    def new_cell(self, name, sites, implants=None):
        """A laygo2 Design holding the row's common layers for a cell of `sites` sites.

        implants: None (fill) or (lower, upper) implant layer names, e.g. ("psdm", "nsdm");
        either may be None to leave that band without implant.
        """
        w, h = sites * self.site_w, self.height
        dsn = Design(name=name, libname=LIBRARY)
        dsn.params = {"sites": sites, "width": w, "height": h}
        self.rect(dsn, "prBoundary", 0, 0, w, h, name="boundary")
        self.rect(dsn, "nwell", 0, self.nwell_bottom, w, h + self.nwell_ext, name="nwell")
        self.rect(dsn, "hvi", 0, 0, w, h + self.nwell_ext, name="hvi")
        self.rect(dsn, "hvntm", 0, self.hvntm_y[0], w, self.hvntm_y[1], name="hvntm")
        if implants:
            lower, upper = implants
            k = self.implant_keepout
            if lower:
                self.rect(dsn, lower, 0, k, w, self.nwell_bottom, name="implant_lower")
            if upper:
                self.rect(dsn, upper, 0, self.nwell_bottom, w, h - k, name="implant_upper")
        half = self.rail_w // 2
        for net, y in (("VGND", 0), ("VPWR", h)):
            self.rect(dsn, "met1", 0, y - half, w, y + half, name=f"rail_{net}")
            dsn.append(Pin(xy=np.array([[0, y - half], [w, y + half]]), layer=["met1", "pin"],
                           name=net, netname=net))
        return dsn

    def rect(self, dsn, layer, x0, y0, x1, y1, name=None, purpose="drawing"):
        for v in (x0, y0, x1, y1):
            if int(v) % GRID_NM:
                raise DriverowsError(f"{dsn.cellname}: {layer} edge {v} nm is off the {GRID_NM} nm grid")
        rect = Rect(xy=np.array([[x0, y0], [x1, y1]]), layer=[layer, purpose], name=name)
        dsn.append(rect)
        return rect

    def rail_contacts(self, dsn, net):
        """li1 rail strip with mcon cuts on the site lattice, centred on the row edge.

        Cuts sit at site centres so that a mirrored neighbour row's cuts land on the same
        spots (they merge instead of crowding).
        """
        r = self.rules
        w = dsn.params["width"]
        y = 0 if net == "VGND" else self.height
        half = r["ct.1"] // 2 + r["ct.4"]
        self.rect(dsn, "li1", self.li_keepout, y - half, w - self.li_keepout, y + half,
                  name=f"li_rail_{net}")
        for k in range(dsn.params["sites"]):
            x = self.li1_track_x(k)
            if x - r["ct.1"] // 2 - r["ct.4"] >= self.li_keepout and \
                    x + r["ct.1"] // 2 + r["ct.4"] <= w - self.li_keepout:
                self.rect(dsn, "mcon", x - r["ct.1"] // 2, y - r["ct.1"] // 2,
                          x + r["ct.1"] // 2, y + r["ct.1"] // 2, name=f"mcon_{net}_{k}")

    def tap_implants(self, dsn):
        """Implant for the supply taps only, not full bands: a full psdm lower band would
        meet a neighbour's nsdm lower band corner to corner at the nwell edge (and the
        same for nsdm above), which breaks nsd.1/nsd.2 for whichever layer touches itself."""
        r, w = self.rules, dsn.params["width"]
        self.rect(dsn, "psdm", 0, self.implant_keepout, w, self.ptap_y[1] + r["psd.5a"], name="psdm_tap")
        self.rect(dsn, "nsdm", 0, self.ntap_y[0] - r["nsd.5a"], w, self.height - self.implant_keepout,
                  name="nsdm_tap")

    def supply_tap(self, dsn, net, xc):
        """A p-tap (VGND) or n-tap (VPWR) centred at xc with two licon cuts, strapped by
        li1 to the rail contacts."""
        r = self.rules
        w, h = self.ptap_size if net == "VGND" else self.ntap_size
        y0, y1 = self.ptap_y if net == "VGND" else self.ntap_y
        x0 = xc - w // 2
        self.rect(dsn, "tap", x0, y0, x0 + w, y1, name=f"tap_{net}")
        cut, enc, li = r["licon.1"], r["licon.7"], r["li.5"]
        if net == "VGND":   # cuts side by side
            cuts = [(x0 + enc, y0 + enc), (x0 + w - enc - cut, y0 + enc)]
        else:               # cuts stacked
            cuts = [(xc - cut // 2, y0 + enc), (xc - cut // 2, y1 - enc - cut)]
        for i, (cx, cy) in enumerate(cuts):
            self.rect(dsn, "licon1", cx, cy, cx + cut, cy + cut, name=f"licon_{net}_{i}")
        lx0, ly0 = min(c[0] for c in cuts) - li, min(c[1] for c in cuts) - li
        lx1, ly1 = max(c[0] for c in cuts) + cut + li, max(c[1] for c in cuts) + cut + li
        if net == "VGND":
            self.rect(dsn, "li1", lx0, 0, lx1, ly1, name=f"li_tap_{net}")
        else:
            self.rect(dsn, "li1", lx0, ly0, lx1, self.height, name=f"li_tap_{net}")
