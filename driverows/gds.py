"""Exporter: laygo2 Design objects to GDS with gdstk (laygo2's own gds exporter does not
apply instance transforms, so the objects stay laygo2's and only the writer is ours)."""
from pathlib import Path

import gdstk
import numpy as np

from .files import write_atomic
from .tech import load_layers

# laygo2 transform -> (rotation, x_reflection) for gdstk references
TRANSFORMS = {"R0": (0.0, False), "MX": (0.0, True), "MY": (np.pi, True), "R180": (np.pi, False)}
PIN_LABEL_PURPOSE = "label"


def _on_grid(dsn, obj):
    from . import DriverowsError
    from .rules import GRID_NM
    if np.any(np.asarray(obj.xy) % GRID_NM):
        raise DriverowsError(f"{dsn.cellname}: {obj.layer[0]} shape {np.asarray(obj.xy).tolist()} is off the grid")


def _cell_from_design(dsn, layers, cells):
    cell = gdstk.Cell(dsn.cellname)
    for obj in list(dsn.rects.values()) + list(dsn.pins.values()):
        _on_grid(dsn, obj)
    for rect in dsn.rects.values():
        layer, dt = layers[tuple(rect.layer)]
        (x0, y0), (x1, y1) = np.sort(np.asarray(rect.xy), axis=0) / 1000.0
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=dt))
    for pin in dsn.pins.values():
        name, purpose = pin.layer
        layer, dt = layers[(name, purpose)]
        (x0, y0), (x1, y1) = np.sort(np.asarray(pin.xy), axis=0) / 1000.0
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=dt))
        llayer, ldt = layers[(name, PIN_LABEL_PURPOSE)]
        cell.add(gdstk.Label(pin.netname, ((x0 + x1) / 2, (y0 + y1) / 2), layer=llayer, texttype=ldt))
    for inst in dsn.instances.values():
        rot, refl = TRANSFORMS[inst.transform]
        cell.add(gdstk.Reference(cells[inst.cellname], tuple(np.asarray(inst.xy) / 1000.0),
                                 rotation=rot, x_reflection=refl))
    return cell


def write_gds(designs, path):
    """Write designs (leaf cells first) to one GDS; atomic, so no half-written file."""
    layers = load_layers()
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    cells = {}
    for dsn in designs:
        cells[dsn.cellname] = _cell_from_design(dsn, layers, cells)
        lib.add(cells[dsn.cellname])
    return write_atomic(path, None, writer=lib.write_gds)
