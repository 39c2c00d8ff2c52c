"""The gate table, docs/gates.yaml, against the code and the tests.

- Every function in checks/ and driverows/characterise/ that compares a value with a limit-like
  name (limit, tolerance, rating, max, min, frac, ratio, spec ...) is a gate in the table, or is
  listed under `not_gates` with the reason it decides nothing; every function there that takes a
  min or max (and those of driverows/views.py, stress.py, libpage.py) is an `extremes` entry or
  listed under `not_extremes`.
- Every gate names the functions that hold it, its limit, the specification of ours that states
  it, its kinds and sides, and tests whose collected cases include, for each kind and side, one
  just past the limit (`<kind>-<side>-past`) and one just inside (`<kind>-<side>-inside`); a gate
  over several items (`over:`) also one where a single item fails among good ones
  (`<kind>-<side>-one_bad`).
- Every extremes entry has its case and its min/max patch in tests/test_00_extremes.py.
The scans are functions of a table and a tree, so the damage tests below run them on copies."""
import ast
import re
import subprocess
import sys
from pathlib import Path

import pytest
import yaml

from conftest import ROOT
from driverows.rules import DuplicateKeyError, load_yaml_unique

TABLE = ROOT / "docs" / "gates.yaml"
GATE_ROOTS = ("checks", "driverows/characterise")
EXTREME_ROOTS = GATE_ROOTS + ("driverows/views.py", "driverows/stress.py", "driverows/libpage.py")
# a comparison against one of these names is a limit (a parser's `hi > lo` over two inputs is not)
LIMIT_WORD = re.compile(r"(?i)limit|tol|rating|max|min|frac|swing|ratio|agree|allowed|spec|step|threshold|target"
                        r"|\bhi\b|\blo\b|_HI\b|_LO\b")
SIDES = {"low", "high", "exact"}
VERDICTS = ("past", "inside")


def load(path=TABLE):
    return load_yaml_unique(Path(path).read_text())


def _files(root, roots):
    for r in roots:
        p = Path(root) / r
        yield from (sorted(p.rglob("*.py")) if p.is_dir() else [p])


def _defs(node, prefix=""):
    """(qualified name, node) of the functions under node: a method is Class.method, a function
    inside a function its own name."""
    for child in ast.iter_child_nodes(node):
        if isinstance(child, ast.ClassDef):
            yield from _defs(child, f"{prefix}{child.name}.")
        elif isinstance(child, (ast.FunctionDef, ast.AsyncFunctionDef)):
            yield f"{prefix}{child.name}", child
            yield from _defs(child, "")
        else:
            yield from _defs(child, prefix)


def _functions(root, roots):
    """(path:function, function node, source) of every function (methods included) under roots."""
    for f in _files(root, roots):
        src = f.read_text()
        for name, node in _defs(ast.parse(src)):
            yield f"{f.relative_to(root).as_posix()}:{name}", node, src


def limit_comparisons(root=ROOT, roots=GATE_ROOTS):
    """{path:function} of the functions holding an ordering comparison against a limit-like name
    (the innermost function holds it)."""
    found = {}
    for name, fn, src in _functions(root, roots):
        inner = {id(n) for sub in ast.walk(fn) if sub is not fn and isinstance(sub, (ast.FunctionDef, ast.AsyncFunctionDef))
                 for n in ast.walk(sub)}
        for n in ast.walk(fn):
            if id(n) in inner or not isinstance(n, ast.Compare):
                continue
            if any(isinstance(o, (ast.Lt, ast.LtE, ast.Gt, ast.GtE)) for o in n.ops):
                seg = ast.get_source_segment(src, n)
                if LIMIT_WORD.search(seg):
                    found.setdefault(name, seg.replace("\n", " ")[:100])
    return found


def extreme_calls(root=ROOT, roots=EXTREME_ROOTS):
    """{path:function} of the functions calling min/max (builtin, numpy's .min/.max/argmin/argmax)."""
    found = {}
    for name, fn, src in _functions(root, roots):
        for n in ast.walk(fn):
            if isinstance(n, ast.Call) and (
                    (isinstance(n.func, ast.Name) and n.func.id in ("max", "min")) or
                    (isinstance(n.func, ast.Attribute) and n.func.attr in ("max", "min", "argmax", "argmin"))):
                found.setdefault(name, ast.get_source_segment(src, n).replace("\n", " ")[:100])
    return found


def defined(root=ROOT):
    return {name for name, _, _ in _functions(root, GATE_ROOTS + EXTREME_ROOTS)}


def table_problems(table, root=ROOT):
    """Everything wrong with the table against the tree at root, one line each."""
    bad = []
    gates, extremes = table.get("gates") or {}, table.get("extremes") or {}
    not_gates, not_extremes = table.get("not_gates") or {}, table.get("not_extremes") or {}
    have = defined(root)
    for gid, g in gates.items():
        for key in ("code", "limit", "spec", "kinds", "tests"):
            if not g.get(key):
                bad.append(f"gate {gid}: no {key}")
        for where in g.get("code") or []:
            if where not in have:
                bad.append(f"gate {gid}: {where} is no function of the tree")
        for kind, sides in (g.get("kinds") or {}).items():
            if "-" in kind or not sides or set(sides) - SIDES:
                bad.append(f"gate {gid}: kind '{kind}' sides {sides} (sides are {sorted(SIDES)}, no '-' in a kind)")
        for t in g.get("tests") or []:
            f, _, fn = t.partition("::")
            path = Path(root) / f
            if not path.is_file() or not re.search(rf"^def {re.escape(fn)}\(", path.read_text(), re.M):
                bad.append(f"gate {gid}: test {t} does not exist")
    held = {w for g in gates.values() for w in g.get("code") or []}
    for where, seg in limit_comparisons(root).items():
        if where not in held and where not in not_gates:
            bad.append(f"{where} compares with a limit ({seg}) and is in no gate of docs/gates.yaml nor in not_gates")
    for where, why in not_gates.items():
        if where not in have or not why:
            bad.append(f"not_gates {where}: no such function, or no reason given")
    took = {e.get("code") for e in extremes.values()}
    for where, seg in extreme_calls(root).items():
        if where not in took and where not in not_extremes:
            bad.append(f"{where} takes a min or max ({seg}) and is in no extremes entry nor in not_extremes")
    for where, why in not_extremes.items():
        if where not in have or not why:
            bad.append(f"not_extremes {where}: no such function, or no reason given")
    for name, e in extremes.items():
        for key in ("code", "takes", "what"):
            if not e.get(key):
                bad.append(f"extreme {name}: no {key}")
        if e.get("code") not in have:
            bad.append(f"extreme {name}: {e.get('code')} is no function of the tree")
        if not (Path(root) / "tests" / "faults" / f"minmax_{name}.patch").is_file():
            bad.append(f"extreme {name}: no tests/faults/minmax_{name}.patch")
    return bad


def case_problems(table, collected):
    """For every gate, kind and side: the cases its tests must hold, missing from `collected`
    ({test file::function: [parametrize ids]})."""
    bad = []
    for gid, g in (table.get("gates") or {}).items():
        ids = [i for t in g.get("tests") or [] for i in collected.get(t, [])]
        for kind, sides in (g.get("kinds") or {}).items():
            for side in sides:
                for verdict in VERDICTS + (("one_bad",) if g.get("over") else ()):
                    want = f"{kind}-{side}-{verdict}"
                    if not any(re.search(rf"(^|[-\[]){re.escape(want)}($|[-\]])", i) for i in ids):
                        bad.append(f"gate {gid}: no case {want} in {g.get('tests')}")
    return bad


def collect(tests, root=ROOT):
    """{file::function: [ids]} of the named tests, from pytest --collect-only (no stage starts)."""
    files = sorted({t.partition("::")[0] for t in tests})
    res = subprocess.run([sys.executable, "-m", "pytest", "--collect-only", "-q", "-p", "no:cacheprovider", *files],
                         cwd=root, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert res.returncode == 0, f"collection failed:\n{res.stdout[-3000:]}{res.stderr[-2000:]}"
    out = {}
    for line in res.stdout.splitlines():
        m = re.match(r"^(tests/[\w./]+)::(\w+)(?:\[(.*)\])?$", line.strip())
        if m:
            out.setdefault(f"{m.group(1)}::{m.group(2)}", []).append(m.group(3) or "")
    missing = [t for t in tests if t not in out]
    assert not missing, f"named tests collected no case: {missing}"
    return out


def test_the_table_covers_every_gate_and_extreme_in_the_code():
    bad = table_problems(load())
    assert not bad, "\n".join(bad)


def test_every_gate_has_its_cases_each_side_of_its_limit():
    table = load()
    tests = sorted({t for g in table["gates"].values() for t in g["tests"]})
    bad = case_problems(table, collect(tests))
    assert not bad, "\n".join(bad)


def test_every_extreme_has_its_case_and_patch():
    """Each extremes entry of the table is a case of tests/test_00_extremes.py with its patch,
    and each case there is in the table."""
    from test_00_extremes import CASES
    assert set(CASES) == set(load()["extremes"]), set(CASES) ^ set(load()["extremes"])


# ---- the scans can fail ----

def test_a_gate_left_out_of_the_table_is_named(tmp_path):
    """Damage: the table without the oxide rating gate; the scan names the function it left."""
    table = load()
    gid = next(k for k, g in table["gates"].items() if "checks/oxide.py:violations" in g["code"])
    del table["gates"][gid]
    bad = table_problems(table)
    assert any(b.startswith("checks/oxide.py:violations compares with a limit") for b in bad), bad


def test_an_unlisted_limit_in_a_copy_of_the_code_is_named(tmp_path):
    """Damage: a copy of checks/ and driverows/ with one new function comparing with a limit and
    taking a max; the scans name it, once each."""
    import shutil
    for part in ("checks", "driverows"):
        shutil.copytree(ROOT / part, tmp_path / part, ignore=shutil.ignore_patterns("__pycache__"))
    (tmp_path / "checks" / "planted.py").write_text(
        "LIMIT = 1.0\n\n\ndef judge(x):\n    return max(x) > LIMIT\n")
    bad = table_problems(load(), tmp_path)
    assert [b for b in bad if "planted.py" in b] == [
        "checks/planted.py:judge compares with a limit (max(x) > LIMIT) and is in no gate of docs/gates.yaml "
        "nor in not_gates",
        "checks/planted.py:judge takes a min or max (max(x)) and is in no extremes entry nor in not_extremes"], bad


def test_a_missing_case_is_named():
    """Damage: collected ids without one gate's `-high-past` case, and a gate whose `over:` items
    have no one_bad case; each is named."""
    table = {"gates": {"g": {"kinds": {"delay": ["high"]}, "tests": ["t::f"]},
                       "h": {"kinds": {"leak": ["high"]}, "tests": ["t::h"], "over": ["cells"]}}}
    collected = {"t::f": ["delay-high-inside"], "t::h": ["leak-high-past", "leak-high-inside"]}
    assert case_problems(table, collected) == [
        "gate g: no case delay-high-past in ['t::f']", "gate h: no case leak-high-one_bad in ['t::h']"]
    collected = {"t::f": ["delay-high-inside", "delay-high-past"],
                 "t::h": ["leak-high-past", "leak-high-inside", "leak-high-one_bad"]}
    assert case_problems(table, collected) == []


def test_a_table_that_does_not_parse_fails(tmp_path):
    bad = tmp_path / "gates.yaml"
    bad.write_text("gates: {recheck: [unclosed\n")
    with pytest.raises(yaml.YAMLError):
        load(bad)


def test_a_gate_given_twice_fails(tmp_path):
    """Damage: the table with one gate's entry repeated under the same id; loading it fails
    instead of keeping the second."""
    text = TABLE.read_text()
    block = text.split("\n  recheck:\n", 1)[1].split("\n  ", 1)[0]
    twice = tmp_path / "gates.yaml"
    twice.write_text(text.replace("\ngates:\n", "\ngates:\n  recheck:\n" + block + "\n", 1))
    with pytest.raises(DuplicateKeyError, match="'recheck' given twice"):
        load(twice)
