"""Margin checker (KLayout's Python module, klayout.db): reads the rule table and a GDS and
lists
  (a) every width, spacing, enclosure or extension drawn below the relaxed value while at or
      above the deck minimum ("drawn at deck minimum rather than relaxed");
  (b) every diffusion/tap-li1 connection and every li1-met1 connection made by a single cut;
  (c) every cut not covered whole by the layers it joins: licon by li1 and by diff, tap or
      poly; mcon by li1 and met1; via by met1 and met2 (the kit's licon.4 text asks for it,
      its decks code only a licon on neither, and Magic drops such a contact);
  (d) every gate whose poly holds fewer poly contacts than the cells are drawn with: two
      stacked cuts on a poly that crosses both rows, one on a poly over one row;
  (e) every shape of (a)'s rules drawn below the deck minimum ("below deck"): none of these
      is left to the decks alone.
Exit status is 1 when any list is non-empty, 2 when it cannot run (a GDS, the rule table or
the report path it cannot use).

Usage: python -m checks.margin [--report reports/margin.md] [GDS[:TOPCELL] ...]
       (default: every library cell and every FET primitive of the family, each
       between tap cells)
"""
import argparse
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import klayout.db as db

from driverows import DriverowsError, jobs
from driverows.rules import RULES_FILE, load_deck_rows
from driverows.tech import load_layers

from . import gds_input
from .drc import writable_report

DBU_PER_UM = 1000  # gdstk writes 1 nm database units

# rule -> (check, a, b[, metrics]); layer expressions are names in layers() below.
#   width a | space a | sep a b | enc a b (a encloses b) | cut a b (a encloses each cut of b on
#   all four sides) | cutpair a b (on two opposite sides: "one of two adjacent/opposite sides")
#   gatew (gate width along the S/D edge)
RULE_CHECKS = {
    "difftap.2": ("gatew", "gate", "sd"),
    "difftap.3": ("space", "difftap", None),
    "hvdifftap.14": ("width", "diff", None),
    "hvdifftap.15a": ("space", "diff", None),
    "hvdifftap.15b": ("sep", "ndiff", "ptap"),
    "hvdifftap.17": ("enc", "nwell", "pdiff"),
    "hvdifftap.18": ("sep", "nwell", "ndiff"),
    "hvdifftap.19": ("enc", "nwell", "ntap"),
    "hvdifftap.20": ("sep", "nwell", "ptap"),
    "hvdifftap.22": ("enc", "hvi", "difftap"),
    "poly.2": ("space", "poly", None),
    "poly.4": ("sep", "poly_field", "diff", "projection"),
    "poly.7": ("enc", "diff", "gate", "projection"),
    "poly.8": ("enc", "poly", "gate", "projection"),
    "licon.2": ("space", "licon", None),
    "licon.5a": ("cut", "diff", "diff_licon"),
    "licon.5c": ("cutpair", "diff", "diff_licon"),
    "licon.7": ("cutpair", "tap", "tap_licon"),
    "licon.8": ("cut", "poly", "poly_licon"),
    "licon.8a": ("cutpair", "poly", "poly_licon"),
    "licon.11": ("sep", "diff_licon", "gate"),
    "licon.14": ("sep", "poly_licon", "difftap"),
    "licon.9": ("sep", "poly_licon", "psdm"),
    "licon.15": ("cut", "npc", "poly_licon"),
    "li.1": ("width", "li", None),
    "li.3": ("space", "li", None),
    "li.5": ("cutpair", "li", "licon"),
    "ct.2": ("space", "mcon", None),
    "ct.4": ("cut", "li", "mcon"),
    "m1.1": ("width", "met1", None),
    "m1.2": ("space", "met1", None),
    "m1.4": ("cut", "met1", "mcon"),
    "m1.5": ("cutpair", "met1", "mcon"),
    "nwell.1": ("width", "nwell", None),
    "hvi.1": ("width", "hvi", None),
    "hvntm.1": ("width", "hvntm", None),
    "hvntm.3": ("enc", "hvntm", "ndiff"),
    "hvntm.6a": ("sep", "hvntm", "ptap"),
    "nsd.1": ("width", "nsdm", None),
    "nsd.5a": ("enc", "nsdm", "ndifftap"),
    "psd.1": ("width", "psdm", None),
    "psd.5a": ("enc", "psdm", "pdifftap"),
    "npc.1": ("width", "npc", None),
    "npc.4": ("sep", "npc", "gate"),
}


def layers(layout, cell):
    lm = load_layers()

    def reg(name, merged=True):
        li = layout.find_layer(*lm[(name, "drawing")])
        r = db.Region() if li is None else db.Region(cell.begin_shapes_rec(li))
        return r.merged() if merged else r
    L = {n: reg(k) for n, k in (("diff", "diff"), ("tap", "tap"), ("poly", "poly"),
                                 ("li", "li1"), ("met1", "met1"), ("met2", "met2"), ("nwell", "nwell"),
                                 ("hvi", "hvi"), ("hvntm", "hvntm"), ("nsdm", "nsdm"), ("psdm", "psdm"),
                                 ("npc", "npc"))}
    # cuts stay unmerged: each cut is counted on its own
    L["licon"], L["mcon"], L["via"] = reg("licon1", merged=False), reg("mcon", merged=False), reg("via", merged=False)
    L["lower"] = (L["diff"] + L["tap"] + L["poly"]).merged()     # what a licon may land on
    L["gate"] = L["diff"] & L["poly"]
    L["sd"] = L["diff"] - L["poly"]
    L["poly_field"] = L["poly"] - L["diff"]
    L["difftap"] = (L["diff"] + L["tap"]).merged()
    L["ndiff"], L["pdiff"] = L["diff"] & L["nsdm"], L["diff"] & L["psdm"]
    L["ntap"], L["ptap"] = L["tap"] & L["nsdm"], L["tap"] & L["psdm"]
    L["ndifftap"], L["pdifftap"] = L["difftap"] & L["nsdm"], L["difftap"] & L["psdm"]
    L["diff_licon"] = L["licon"].inside(L["diff"])
    L["tap_licon"] = L["licon"].inside(L["tap"])
    L["poly_licon"] = L["licon"].inside(L["poly"])
    return L


def _um(v):
    return v / DBU_PER_UM


def _where(box):
    c = box.center()
    return f"({_um(c.x):.3f}, {_um(c.y):.3f})"


def _edge_pairs(kind, a, b, d, metrics):
    m = db.Metrics.Projection if metrics == "projection" else db.Metrics.Euclidian
    if kind == "width":
        return a.width_check(d, False, m)
    if kind == "space":
        return a.space_check(d, False, m)
    if kind == "sep":
        return a.separation_check(b, d, False, m)
    return a.enclosing_check(b, d, False, m)


def _side_ok(cut, outer, depth):
    """Which sides (l, r, b, t) of a cut box have `depth` of `outer` beyond them."""
    strips = (db.Box(cut.left - depth, cut.bottom, cut.left, cut.top),
              db.Box(cut.right, cut.bottom, cut.right + depth, cut.top),
              db.Box(cut.left, cut.bottom - depth, cut.right, cut.bottom),
              db.Box(cut.left, cut.top, cut.right, cut.top + depth))
    return [depth == 0 or (db.Region(s) - outer).is_empty() for s in strips]


def _cut_ok(kind, cut, outer, depth):
    l, r, b, t = _side_ok(cut, outer, depth)
    return (l and r and b and t) if kind == "cut" else ((l and r) or (b and t))


def needed_rows(rows, where=RULES_FILE):
    """The rule table must hold every rule RULE_CHECKS checks: a missing row is a check that
    cannot run, never one skipped."""
    missing = [r for r in RULE_CHECKS if r not in rows]
    if missing:
        raise DriverowsError(f"{where}: no row for {', '.join(missing)} (checked by checks/margin.py)")


def margin_list(L, rows):
    """List (a): [(rule, value um or None, deck, relaxed, where)], and the items drawn below
    the deck minimum, in the same form."""
    needed_rows(rows)
    found, below = [], []
    for rule, spec in RULE_CHECKS.items():
        kind, a, b = spec[:3]
        metrics = spec[3] if len(spec) > 3 else "euclidian"
        deck = round(rows[rule]["deck_min"] * DBU_PER_UM)
        relaxed = round(rows[rule]["relaxed"] * DBU_PER_UM)
        if relaxed <= deck:
            continue
        if kind in ("cut", "cutpair"):
            for poly in L[b].each():
                cut = poly.bbox()
                if not _cut_ok(kind, cut, L[a], relaxed):
                    (found if _cut_ok(kind, cut, L[a], deck) else below).append(
                        (rule, None, deck, relaxed, _where(cut)))
        elif kind == "gatew":
            sd_edges = L[b].edges()
            for gate in L[a].each():
                for e in db.Region(gate).edges().interacting(sd_edges).each():
                    if e.length() < relaxed:
                        (found if e.length() >= deck else below).append(
                            (rule, _um(e.length()), deck, relaxed, _where(e.bbox())))
        else:
            for ep in _edge_pairs(kind, L[a], L[b] if b else None, relaxed, metrics).each():
                dist = ep.distance()
                if dist == 0:
                    continue  # touching/abutting shapes are not a spacing
                (found if dist >= deck else below).append((rule, _um(dist), deck, relaxed, _where(ep.bbox())))
    return [[(r, v, _um(d), _um(x), w) for r, v, d, x, w in items] for items in (found, below)]


def single_cuts(L):
    """List (b): diffusion/tap-li1 and li1-met1 connections held by one cut."""
    out = []
    sdtap = list((L["sd"] + L["tap"]).merged().each())
    lis, m1s = list(L["li"].each()), list(L["met1"].each())

    def owner(polys, pt):
        for i, p in enumerate(polys):
            if p.bbox().contains(pt) and p.inside(pt):
                return i
        return None

    for label, cuts, lower, upper in (("diff/tap-li1", L["licon"].not_inside(L["poly"]), sdtap, lis),
                                      ("li1-met1", L["mcon"], lis, m1s)):
        groups = {}
        for c in cuts.each():
            pt = c.bbox().center()
            key = (owner(lower, pt), owner(upper, pt))
            if None not in key:
                groups.setdefault(key, []).append(c.bbox())
        for boxes in groups.values():
            if len(boxes) == 1:
                out.append((label, _where(boxes[0])))
    return out


# (kind, cut, layer): the layer must cover each cut whole. licon: the kit's licon.4 ("licon
# must overlap li and (poly or tap or diff)"), which sky130A.lydrc codes as a cut on neither
# and Magic and sky130A_mr.drc do not code (a cut without li1 passes all three); mcon: ct.4
# and m1.4; via: via.4a and the kit's m2.via.
COVER = (("licon_li1", "licon", "li"), ("licon_lower", "licon", "lower"),
         ("mcon_li1", "mcon", "li"), ("mcon_met1", "mcon", "met1"),
         ("via_met1", "via", "met1"), ("via_met2", "via", "met2"))


def uncovered_cuts(L):
    """List (c): [(kind, where)] of every cut that a layer of COVER does not cover whole (a
    cut that layer just covers, its edge on the cut's edge, passes)."""
    return [(kind, _where(p.bbox())) for kind, cut, layer in COVER
            for p in L[cut].not_inside(L[layer]).each()]


def gate_contacts(L):
    """List (d): [(gate contacts, where, cuts, drawn)] of every poly over diffusion holding
    fewer poly-licon cuts than the cells are drawn with: two stacked cuts on a poly crossing
    both rows (a full gate column), one on a poly over one row (a split or half column)."""
    out = []
    diffs = L["diff"]
    for p in L["poly"].interacting(diffs).each():
        gate = db.Region(p)
        drawn = 2 if diffs.interacting(gate).count() > 1 else 1
        cuts = L["poly_licon"].interacting(gate).count()
        if cuts < drawn:
            out.append(("gate contacts", _where(p.bbox()), cuts, drawn))
    return out


def failing(result):
    """Every listed item of one check_gds result: (a), (b), (c), (d) and below deck."""
    return result["a"] + result["b"] + result["cover"] + result["gates"] + result["below"]


def check_gds(gds, top=None):
    layout, cell = gds_input.read_gds(gds, top)   # missing, empty, corrupt or shapeless: error
    if layout.dbu * 1000 != 1:
        raise DriverowsError(f"{gds}: expected a 1 nm database unit")
    L = layers(layout, cell)
    a, below = margin_list(L, load_deck_rows())
    return {"cell": cell.name, "a": a, "b": single_cuts(L), "cover": uncovered_cuts(L),
            "gates": gate_contacts(L), "below": below, "below_deck": len(below)}


def _check(arg):
    gds, top = arg
    return check_gds(gds, top)


def default_targets():
    """Each cell and primitive in context, between tap cells: a row starts and ends with a
    tap, so wells and hvi continue past the cell's side edges as they will on silicon."""
    from driverows import registry
    from driverows.build import TEST_DIR
    from driverows.primitives import family, structure_gds
    return [(str(TEST_DIR / f"{c}__between_taps.gds"), f"{c}__between_taps") for c in registry.cell_names()] + \
        [(str(structure_gds(p)), f"{p}__between_taps") for p in family()]


def write_report(results, path):
    lines = ["# Margin report", "",
             "(a) = shapes drawn below the relaxed value while at or above the deck minimum; "
             "(b) = diff/tap-li1 or li1-met1 connections on a single cut; (c) = cuts not covered "
             "whole by the layers they join (licon: li1 and diff/tap/poly; mcon: li1 and met1; "
             "via: met1 and met2); (d) = gates with fewer poly contacts than drawn (two on a poly "
             "crossing both rows, one on a poly over one row); below deck = shapes of (a)'s rules "
             "below the deck minimum. All must be 0. Generated by `make margin` (checks/margin.py).", "",
             "| cell | (a) | (b) | (c) | (d) | below deck |", "|---|---|---|---|---|---|"]
    for r in results:
        lines.append(f"| {r['cell']} | {len(r['a'])} | {len(r['b'])} | {len(r['cover'])} | {len(r['gates'])} "
                     f"| {len(r['below'])} |")
    items = [(r["cell"], x) for r in results for x in failing(r)]
    if items:
        lines += ["", "## Items", ""] + [f"- {c}: {x}" for c, x in items]
    try:
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        Path(path).write_text("\n".join(lines) + "\n")
    except OSError as exc:
        raise DriverowsError(f"{path}: cannot write the report ({exc.strerror or exc})") from None


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("targets", nargs="*", help="GDS or GDS:TOPCELL")
    ap.add_argument("--report")
    args = ap.parse_args(argv)
    try:
        if args.report:
            writable_report(args.report)     # before any work: a report it cannot write is no pass
        needed_rows(load_deck_rows())
        targets = [tuple(t.split(":", 1)) if ":" in t else (t, None) for t in args.targets] or default_targets()
        for g, top in targets:
            gds_input.read_gds(g, top)       # one line naming the first bad input, before the pool
        with ProcessPoolExecutor(max_workers=jobs()) as pool:
            results = list(pool.map(_check, targets))
        if args.report:
            write_report(results, args.report)
    except DriverowsError as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 2
    for r in results:
        print(f"{r['cell']:28s} (a) {len(r['a']):3d}  (b) {len(r['b']):3d}  (c) {len(r['cover']):3d}  "
              f"(d) {len(r['gates']):3d}  below deck {len(r['below']):3d}")
        for x in failing(r):
            print(f"    {x}")
    return 1 if any(failing(r) for r in results) else 0


if __name__ == "__main__":
    sys.exit(main())
