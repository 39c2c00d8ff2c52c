"""DRC (three decks) on each cell between taps and on the abutment array; LVS and the
margin checker per cell."""
from driverows import registry


def test_every_cell_has_a_between_taps_layout_and_the_array_exists(drc_results):
    layouts = {r["layout"] for r in drc_results}
    for cell in registry.cell_names():
        assert f"{cell}__between_taps" in layouts
    from driverows import arrays
    assert any(lay.startswith(f"{arrays.ARRAY_NAME}_") for lay in layouts)


def test_drc_clean_in_all_three_decks(drc_results):
    bad = [f"{r['layout']}/{r['check']}: {r['count']} {r['detail']}" for r in drc_results
           if r["count"] and (r["layout"].startswith("drvhv") or r["layout"] == "batch")]
    assert not bad, "\n".join(bad)
    assert {r["check"] for r in drc_results} == {"magic", "mr", "lydrc"}


def test_drc_reports_every_layout_once_per_deck(drc_results):
    from checks import drc
    from driverows import ROOT
    from pathlib import Path
    names = sorted(Path(g).stem for g in drc.default_layouts())
    for check in drc.CHECKS:
        assert sorted(r["layout"] for r in drc_results if r["check"] == check and r["layout"] != "batch") == names
    report = (ROOT / "reports" / "drc.md").read_text()
    assert all(f"| {n} |" in report for n in names)
    assert "second" not in report


def test_lvs_report_lists_every_cell_and_primitive(lvs_results):
    from driverows import ROOT
    from driverows.primitives import family
    assert [r["cell"] for r in lvs_results] == registry.cell_names() + list(family())
    report = (ROOT / "reports" / "lvs.md").read_text()
    rows = [line.split("|")[1].strip() for line in report.splitlines() if line.startswith("| ")][1:]
    assert rows == [r["cell"] for r in lvs_results]
    assert "second" not in report


def test_lvs_clean(lvs_results):
    bad = [f"{r['cell']}: {r['result']} ({r['report']})" for r in lvs_results
           if not r["ok"] and r["cell"].startswith("drvhv")]
    assert not bad, "\n".join(bad)


def test_margin_checker_lists_nothing_for_any_cell(margin_results):
    """Every cell between taps: nothing below the relaxed value, no single-cut connection, no cut
    outside the layers it joins, no gate short of its poly contacts, nothing below the deck."""
    from checks import margin
    cells = {f"{c}__between_taps" for c in registry.cell_names()}
    got = {r["cell"]: margin.failing(r) for r in margin_results if r["cell"] in cells}
    assert set(got) == cells, sorted(cells - set(got))
    bad = {c: items[:3] for c, items in got.items() if items}
    assert not bad, bad


def test_abutment_array_holds_every_pair_and_mirror(row):
    """Every pair that can meet in a placed row (fits the tap interval) abuts in the array."""
    from driverows import arrays
    cells = registry.cell_names()
    widths = {c: registry.generate(c, row).params["width"] for c in cells}
    seq, skipped = arrays.abutment_sequence(row, cells, widths)
    pairs = set(zip(seq, seq[1:]))
    for unit in arrays.abutment_units(cells):
        if unit in skipped:
            assert sum(widths[c] for c, _ in unit) > arrays.max_run(row)
        else:
            assert unit in pairs, unit
    # every cell abuts itself mirrored at least across rows (rows 0/1 share VPWR, 1/2 VGND)
    assert {c for c, _ in seq} == set(cells) | {arrays.TAP}
    # the slices DRC runs side by side keep every neighbouring pair, each slice between taps;
    # the same slices less the last (whose pairs stand nowhere else) would be caught
    slices = arrays.abutment_slices(seq, widths)
    assert 1 < len(slices) <= arrays.ARRAY_PARTS
    assert all(sl[0][0] == arrays.TAP and sl[-1][0] == arrays.TAP for sl in slices)
    assert set(zip(seq, seq[1:])) == {p for sl in slices for p in zip(sl, sl[1:])}
    assert set(zip(seq, seq[1:])) != {p for sl in slices[:-1] for p in zip(sl, sl[1:])}


def test_extracted_function_matches_verilog_at_tt_and_ss(function_results):
    from checks import function
    assert {r["cell"] for r in function_results} == set(function.logic_cells())
    bad = [f"{r['cell']} {c}: {v['mismatches']}" for r in function_results
           for c, v in r["corners"].items() if not v["ok"]]
    assert not bad, "\n".join(bad)


def test_buf16_output_drain_cut_is_listed_while_lvs_passes(tmp_path):
    from checks import damage, lvs, margin
    from driverows.build import cell_gds
    out, where = damage.delete_one_drain_cut(cell_gds("drvhv_buf_16"), "drvhv_buf_16",
                                             tmp_path / "drvhv_buf_16.gds", net="X", layer="li1")
    res = margin.check_gds(out, "drvhv_buf_16")
    assert [b for b in res["b"] if b[0] == "diff/tap-li1"], res["b"]
    assert lvs.lvs_cell("drvhv_buf_16", gds=out, tag="damaged_buf_16")["ok"]


def test_function_check_can_fail(tmp_path):
    """A copy of buf_2 with its A and X labels swapped must fail the function check."""
    from checks import damage, function
    from driverows.build import cell_gds
    out = damage.swap_labels(cell_gds("drvhv_buf_2"), "drvhv_buf_2", tmp_path / "drvhv_buf_2.gds", "A", "X")
    res = function._check("drvhv_buf_2", None, ("tt",), None, "damaged_buf_2", 0.0, out)
    assert not res["ok"]


def test_write_cells_report(drc_results, lvs_results, margin_results, function_results, static_results, row):
    from checks.static import describe
    from driverows import ROOT
    by_layout = {}
    for r in drc_results:
        by_layout.setdefault(r["layout"], {})[r["check"]] = r["count"]
    lvs_by = {r["cell"]: r["result"] for r in lvs_results}
    mar_by = {r["cell"]: (len(r["a"]), len(r["b"])) for r in margin_results}
    fn_by = {r["cell"]: r for r in function_results}
    st_by = {r["cell"]: r for r in static_results}
    lines = ["# Cells", "", f"Library count: {len(registry.cell_names())} cells. DRC counts are for the cell "
             "between tap cells (magic / mr / lydrc); the abutment array is in reports/drc.md. "
             "Function = extracted netlist with caps in ngspice vs the Verilog model in iverilog, "
             "every input combination, swing >= 90 % / <= 10 % of VPWR; for ties the output level under "
             "load and for decaps the VPWR-VGND capacitance (checks.static). Written by `make test`.", "",
             "| cell | area (um2) | DRC magic / mr / lydrc | LVS | margin (a) / (b) | function tt | function ss |",
             "|---|---|---|---|---|---|---|"]
    for cell in registry.cell_names():
        dsn = registry.generate(cell, row)
        area = dsn.params["width"] * dsn.params["height"] / 1e6
        d = by_layout.get(f"{cell}__between_taps", {})
        a, b = mar_by.get(f"{cell}__between_taps", ("-", "-"))
        f = fn_by.get(cell)
        ft = ("pass" if f["corners"]["tt"]["ok"] else "FAIL") if f else "n/a"
        fs = ("pass" if f["corners"]["ss"]["ok"] else "FAIL") if f else "n/a"
        if cell in st_by:   # ties and decaps: the DC level / AC capacitance check instead
            ft, fs = (("pass " if c["ok"] else "FAIL ") + describe(c) for c in
                      (st_by[cell]["corners"]["tt"], st_by[cell]["corners"]["ss"]))
        lines.append(f"| {cell} | {area:.2f} | {d.get('magic')} / {d.get('mr')} / {d.get('lydrc')} | "
                     f"{lvs_by.get(cell)} | {a} / {b} | {ft} | {fs} |")
    from driverows import arrays
    parts = [v for k, v in by_layout.items() if k.startswith(f"{arrays.ARRAY_NAME}_")]
    arr = {c: sum(p.get(c, 0) for p in parts) for c in ("magic", "mr", "lydrc")}
    lines += ["", f"Abutment array ({len(parts)} slices, checked side by side): magic {arr['magic']} / "
              f"mr {arr['mr']} / lydrc {arr['lydrc']}."]
    from driverows.files import write_atomic
    write_atomic(ROOT / "reports" / "cells.md", "\n".join(lines) + "\n")
