"""drvhv_tap: well tap. n-tap to VPWR in the nwell, p-tap to VGND, two licon cuts each,
strapped on li1 to the rails through the rail mcon lattice. Place one at least every
latchup.2 (relaxed) along each row."""
CELL = {"name": "drvhv_tap", "class": "WELLTAP", "pins": {"VPWR": "POWER", "VGND": "GROUND"}}


def generate(row):
    dsn = row.new_cell("drvhv_tap", row.tap_sites)
    row.tap_implants(dsn)
    xc = dsn.params["width"] // 2
    for net in ("VGND", "VPWR"):
        row.rail_contacts(dsn, net)
        row.supply_tap(dsn, net, xc)
    return dsn
