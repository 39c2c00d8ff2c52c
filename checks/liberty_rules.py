"""Rules every Liberty file of ours must obey in every input state (a number that holds in one
state only is a timing escape). Each function returns a list of problems, one line each; an
empty list is a pass. A file that parses to no cells, or a cell the registry does not know, is
a DriverowsError (a check that cannot run never passes).

- nonunate(): every non-unate arc (an input that moves an output both ways) has one timing group
  per sensitising state of the other inputs, with its `when`, `sdf_cond` and the state's own
  sense, an internal_power group per state, and a default group whose every delay and
  transition entry is the largest of the states' (a reader that ignores `when` times setup
  with the slowest state);
- cell_energy(): every flop and latch books its clock pin's own energy (rise and fall), and
  every arc into Q has internal power: the clock's, RESET_B's / SET_B's, a latch's D;
- limits(): per output pin, no transition entry at a load at or below max_capacitance is above
  the pin's max_transition, and max_capacitance lies inside the tables;
- pin_edges(): rise_capacitance and fall_capacitance equal a fresh run's per-edge values, and a
  pin carries them whenever the two differ by more than CAP_AGREE;
- constraint_patterns(): every constraint entry is the largest over the data patterns a fresh
  run searched.
"""
import itertools
import math
import sys
from pathlib import Path

from driverows import DriverowsError, command, registry
from driverows.characterise.combinational import evaluate
from driverows.characterise.liberty import CAP_AGREE, parse
from driverows.characterise.sequential import async_pin, check_patterns, clock_of, liberty_keys

DIGITS = 4          # the Liberty writes 4 significant digits: compare at them
DELAY_TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")


def load(path):
    """parse() of a Liberty file that holds at least one cell, every one in the registry."""
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise DriverowsError(f"Liberty file {path} is missing or empty")
    try:
        cells = parse(path)
    except (AttributeError, ValueError, IndexError) as exc:   # a group the reader could not take apart
        raise DriverowsError(f"Liberty file {path}: unparsed ({type(exc).__name__}: {exc})") from None
    if not cells:
        raise DriverowsError(f"Liberty file {path}: no cell parsed")
    known = set(registry.cell_names())
    unknown = sorted(set(cells) - known)
    if unknown:
        raise DriverowsError(f"Liberty file {path}: cells not in the registry: {', '.join(unknown)}")
    return cells


def _same(a, b):
    """a and b equal at DIGITS significant digits (the Liberty's rounding). A value that is not
    a finite number is a DriverowsError ('nan' would equal 'nan')."""
    if not all(isinstance(x, (int, float)) and math.isfinite(x) for x in (a, b)):
        raise DriverowsError(f"Liberty rule: cannot compare {a!r} with {b!r}")
    return f"{a:.{DIGITS}g}" == f"{b:.{DIGITS}g}"


def _when(state):
    return " & ".join(p if v else f"!{p}" for p, v in state.items())


def states_of(meta):
    """{(output, input): [(state, sense)]} of every non-unate arc, from the function alone
    (every assignment of the other inputs under which the input moves the output). Found here
    again rather than through combinational.arcs, so a fault in the arc finder cannot hide from
    the check of what it wrote."""
    out = {}
    ts = meta.get("three_state")
    for o, fn in meta["outputs"].items():
        for pin in meta["inputs"]:
            if ts and pin == ts["enable"]:
                continue
            others = [p for p in meta["inputs"] if p != pin]
            found = []
            for combo in itertools.product((0, 1), repeat=len(others)):
                st = dict(zip(others, combo))
                if ts and st[ts["enable"]] != ts["active"]:
                    continue
                lo, hi = evaluate(fn, {**st, pin: 0}), evaluate(fn, {**st, pin: 1})
                if lo != hi:
                    found.append((st, "positive_unate" if hi > lo else "negative_unate"))
            if len({s for _, s in found}) == 2:
                out[(o, pin)] = found
    return out


def nonunate(cells):
    problems = []
    for name, c in sorted(cells.items()):
        meta = registry.load(name).CELL
        if meta.get("sequential") or not meta.get("inputs"):
            continue
        for (o, pin), states in states_of(meta).items():
            what = f"{name} {pin}->{o}"
            default = c["pins"].get(o, {}).get(pin)
            if not default:
                problems.append(f"{what}: no default timing group")
                continue
            if c.get("senses", {}).get((o, pin)) != "non_unate":
                problems.append(f"{what}: default group's timing_sense is {c.get('senses', {}).get((o, pin))}, "
                                "not non_unate")
            groups = []
            for st, sense in states:
                g = c.get("when", {}).get((o, pin, _when(st)))
                if g is None:
                    problems.append(f"{what}: no timing group for state {_when(st)}")
                    continue
                if g.get("sense") != sense:
                    problems.append(f"{what} when {_when(st)}: timing_sense {g.get('sense')}, the function "
                                    f"gives {sense}")
                for kind in ("rise_power", "fall_power"):
                    if (o, pin, _when(st), kind) not in c.get("power_when", {}):
                        problems.append(f"{what} when {_when(st)}: no {kind}")
                groups.append(g)
            extra = [k[2] for k in c.get("when", {}) if k[:2] == (o, pin) and
                     k[2] not in {_when(st) for st, _ in states}]
            if extra:
                problems.append(f"{what}: timing groups for states that do not sensitise it: {extra}")
            if len(groups) != len(states):
                continue
            for t in DELAY_TABLES:
                rows = default.get(t)
                if rows is None:
                    problems.append(f"{what}: default group has no {t}")
                    continue
                for i, row in enumerate(rows):
                    for j, v in enumerate(row):
                        slowest = max(g[t][i][j] for g in groups)
                        if not _same(v, slowest):
                            problems.append(f"{what}: default {t}[{i}][{j}] = {v}, the slowest state has {slowest}")
    return problems


def cell_energy(cells):
    problems = []
    for name, c in sorted(cells.items()):
        meta = registry.load(name).CELL
        if not meta.get("sequential"):
            continue
        clock, inverted = clock_of(meta)
        pp = c.get("pin_power", {}).get(clock, {})
        for kind in ("rise_power", "fall_power"):
            if kind not in pp:
                problems.append(f"{name} {clock}: no {kind} of its own (clock-pin energy)")
        opening = "fall_power" if inverted else "rise_power"
        if opening in pp and not pp[opening]["when"]:
            problems.append(f"{name} {clock}: the opening edge's energy has no `when` (Q unchanged), so a "
                            "Q-changing edge would be counted twice")
        need = [(clock, ("rise_power", "fall_power"))]
        a_pin, kind = async_pin(meta)
        if a_pin:
            need.append((a_pin, ("fall_power",) if kind == "clear" else ("rise_power",)))
        if meta["sequential"]["kind"] == "latch":
            need.append(("D", ("rise_power", "fall_power")))
        for rel, kinds in need:
            for k in kinds:
                if ("Q", rel, k) not in c.get("power", {}):
                    problems.append(f"{name} {rel}->Q: no {k}")
    return problems


def limits(cells, default_max_transition):
    problems = []
    for name, c in sorted(cells.items()):
        ax = c.get("axes", {})
        for pin, cap in c.get("max_capacitance", {}).items():
            limit = c.get("max_transition", {}).get(pin, default_max_transition)
            groups = [((pin, rel), rel, g) for rel, g in c["pins"].get(pin, {}).items()]
            groups += [(k, f"{k[1]} when {k[2]}", g) for k, g in c.get("when", {}).items() if k[0] == pin]
            groups += [(k, f"{k[1]} {k[2]}", g) for k, g in c.get("three_state", {}).items() if k[0] == pin]
            for key, what, g in groups:
                for t in ("rise_transition", "fall_transition"):
                    if t not in g or t not in ax.get(key, {}):
                        continue
                    loads = ax[key][t][1]
                    if cap > loads[-1] * (1 + 1e-9):
                        problems.append(f"{name} {pin}: max_capacitance {cap} pF beyond the largest load of "
                                        f"{what} {t} ({loads[-1]} pF)")
                    for i, row in enumerate(g[t]):
                        for j, v in enumerate(row):
                            if loads[j] <= cap * (1 + 1e-9) and v > limit:
                                problems.append(f"{name} {pin} ({what}) {t}[{i}][{j}] = {v} ns > max_transition "
                                                f"{limit} ns at {loads[j]} pF <= max_capacitance {cap} pF")
    return problems


def pin_edges(cells, results):
    """results: characterisation results of the same corner ({cell: result with 'pincap_edges'})."""
    problems = []
    for name, c in sorted(cells.items()):
        res = results.get(name)
        if not res or "pincap_edges" not in res:
            continue
        for pin, (r, f) in res["pincap_edges"].items():
            got = c.get("pincap_edges", {}).get(pin)
            if got is None:
                problems.append(f"{name} {pin}: no capacitance in the Liberty")
                continue
            differ = abs(r - f) > CAP_AGREE * (r + f) / 2
            if differ and not (_same(got[0], r) and _same(got[1], f)):
                problems.append(f"{name} {pin}: rise/fall capacitance {got} pF, a fresh run gives "
                                f"({r:.4g}, {f:.4g})")
            if not differ and not _same(c["pincap"][pin], (r + f) / 2):
                problems.append(f"{name} {pin}: capacitance {c['pincap'][pin]} pF, a fresh run gives {(r + f) / 2:.4g}")
    return problems


def constraint_patterns(cells, results):
    """Every constraint entry equals the largest of its data patterns in `results` (a fresh run)."""
    problems = []
    for name, c in sorted(cells.items()):
        res = results.get(name)
        if not res or not res.get("sequential"):
            continue
        meta = res["meta"]
        found = res["checks"]["constraints"]
        lib_of = liberty_keys(meta)
        for base, variants in check_patterns(meta).items():
            pin, rel, ttype, table = lib_of[base]
            rows = c.get("constraints", {}).get((pin, rel, ttype), {}).get(table)
            if rows is None:
                problems.append(f"{name} {pin} {ttype} {table}: missing")
                continue
            for i, row in enumerate(rows):
                for j, v in enumerate(row):
                    vals = {label: found[variant][i][j] for variant, label in variants}
                    worst = max(vals.values())
                    if not _same(v, worst):
                        problems.append(f"{name} {pin} {ttype} {table}[{i}][{j}] = {v} ns, the worst data pattern "
                                        f"({max(vals, key=vals.get)}) needs {worst:.4g} ns (all: {vals})")
    return problems


@command
def main(argv=None):
    """python -m checks.liberty_rules LIB...: the Liberty-only rules (nonunate, cell_energy,
    limits) on each file; exit 1 on a problem, 2 when a file cannot be read."""
    import re
    files = list(argv if argv is not None else sys.argv[1:])
    if not files:
        raise DriverowsError("usage: python -m checks.liberty_rules LIB...")
    bad = 0
    for f in files:
        cells = load(f)
        m = re.search(r"default_max_transition : ([0-9.eE+-]+);", Path(f).read_text())
        if not m:
            raise DriverowsError(f"{f}: no default_max_transition")
        probs = nonunate(cells) + cell_energy(cells) + limits(cells, float(m.group(1)))
        for p in probs:
            print(f"{Path(f).name}: {p}")
        bad += len(probs)
        print(f"{Path(f).name}: {len(cells)} cells, {len(probs)} problems")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
