"""Technology data outside the core (as laygo2 does): GDS layer map and the row file."""
import os
from pathlib import Path

import yaml

from . import ROOT, DriverowsError

LAYERS_FILE = ROOT / "tech" / "layers.yaml"
ROW_FILE = ROOT / "tech" / "row.yaml"


def load_layers(path=LAYERS_FILE):
    """{(name, purpose): (layer, datatype)} in the kit's layer names."""
    data = yaml.safe_load(Path(path).read_text())
    return {(name, purpose): tuple(ld) for name, purposes in data.items()
            for purpose, ld in purposes.items()}


def load_row(path=ROW_FILE):
    try:
        return yaml.safe_load(Path(path).read_text())
    except FileNotFoundError:
        raise DriverowsError(f"row template {path} not found") from None


def pdk_root():
    """$PDK_ROOT/$PDK, or one clear error naming what is missing."""
    root = os.environ.get("PDK_ROOT")
    pdk = os.environ.get("PDK", "sky130A")
    if not root:
        raise DriverowsError("PDK_ROOT is not set: point it at the folder holding sky130A")
    path = Path(root) / pdk
    if not (path / "libs.tech").is_dir():
        raise DriverowsError(f"PDK_ROOT: {path}/libs.tech not found")
    return path
