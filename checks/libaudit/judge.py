"""What the audit compares and how: one Item per Liberty entry re-simulated, the tolerances of
checks/libaudit/tolerances.yaml (stated once, read here), and the verdict of each item.

An item's `kind` names its tolerance:
  delay, transition, capacitance  relative: |lib - sim| <= rel * |sim|
  energy      |lib - sim| <= rel * |sim| + abs (pJ): an internal energy of a few fJ (the smallest
              loads and transitions) needs the floor
  leakage     |lib - sim| <= rel * |sim| + abs (nW)
  constraint  |lib - sim| <= abs (ns): the search's resolution (its step) sets it
  voltage     |lib - sim| <= abs (V): a Schmitt input's vil / vih
  limit       relative, on a limit's consequence (the output transition at max_capacitance
              against max_transition, a Schmitt threshold against vil/vih)
  equal       strings: a timing_sense, a function's truth table, a `when` state
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import yaml

from .libread import Fail

SPEC = Path(__file__).with_name("tolerances.yaml")
KINDS = ("delay", "transition", "energy", "capacitance", "leakage", "constraint", "voltage", "limit", "equal")


@dataclass
class Item:
    cell: str
    entry: str            # the Liberty entry type: cell_rise, rise_power, fall_capacitance, leakage_power, ...
    where: str            # pin, related pin, `when`, table point
    lib: object           # the file's value (float or text)
    sim: object           # the audit's own simulation (float or text)
    kind: str             # the tolerance it is judged by (KINDS)
    unit: str = ""
    extra: dict = field(default_factory=dict)

    @property
    def key(self):
        """The item's name on the unmet list: cell, entry and where."""
        return f"{self.cell} {self.entry} {self.where}"


def load_spec(path: Path = SPEC) -> dict:
    try:
        spec = yaml.safe_load(Path(path).read_text())
    except (OSError, yaml.YAMLError) as e:
        raise Fail(f"{path}: cannot read the audit's tolerances ({e})") from None
    tol = (spec or {}).get("tolerances")
    if not isinstance(tol, dict) or sorted(tol) != sorted(KINDS):
        raise Fail(f"{path}: 'tolerances' must give exactly {', '.join(KINDS)}")
    for k in ("cells", "points", "constraint_points"):
        if not spec.get(k):
            raise Fail(f"{path}: '{k}' missing or empty")
    return spec


def allowed(item: Item, tol: dict) -> float:
    """The largest |lib - sim| the item may show (in its unit); 0 for an 'equal' item."""
    t = tol[item.kind]
    if item.kind == "equal":
        return 0.0
    if item.kind in ("constraint", "voltage"):
        return float(t["abs"])
    return float(t.get("rel", 0)) * abs(item.sim) + float(t.get("abs", 0))


def deviation(item: Item) -> float:
    if item.kind == "equal":
        return 0.0 if str(item.lib) == str(item.sim) else float("inf")
    return abs(float(item.lib) - float(item.sim))


def verdict(item: Item, tol: dict) -> bool:
    """True when the file's value is within its tolerance of the simulation."""
    if item.kind == "equal":
        return str(item.lib) == str(item.sim)
    return deviation(item) <= allowed(item, tol)


def verdicts(items: list[Item], tol: dict) -> list[bool]:
    """The verdict of each item, in order (an audit's `pass` list)."""
    return [verdict(i, tol) for i in items]


def share(item: Item, tol: dict) -> float:
    """The deviation as a share of what is allowed (1 = at the limit); equal items 0 or inf."""
    if item.kind == "equal":
        return deviation(item)
    a = allowed(item, tol)
    return deviation(item) / a if a > 0 else (0.0 if deviation(item) == 0 else float("inf"))
