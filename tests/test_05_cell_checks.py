"""DRC (three decks) on each cell between taps and on the abutment array; LVS and the
margin checker per cell."""
from driverows import registry


def test_every_cell_has_a_between_taps_layout_and_the_array_exists(drc_results):
    layouts = {r["layout"] for r in drc_results}
    for cell in registry.cell_names():
        assert f"{cell}__between_taps" in layouts
    assert "drvhv__abutment_array" in layouts


def test_drc_clean_in_all_three_decks(drc_results):
    bad = [f"{r['layout']}/{r['check']}: {r['count']} {r['detail']}" for r in drc_results
           if r["count"] and r["layout"].startswith("drvhv")]
    assert not bad, "\n".join(bad)
    assert {r["check"] for r in drc_results} == {"magic", "mr", "lydrc"}


def test_lvs_clean(lvs_results):
    bad = [f"{r['cell']}: {r['result']} ({r['report']})" for r in lvs_results
           if not r["ok"] and r["cell"].startswith("drvhv")]
    assert not bad, "\n".join(bad)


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
