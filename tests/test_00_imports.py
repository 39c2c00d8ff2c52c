"""Imports run one way: the library never imports its checks, and inside the characterisation
package each module imports only those above it (models -> runner -> combinational ->
sequential -> batch -> liberty -> __main__)."""
import ast
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
ORDER = ["models", "runner", "combinational", "sequential", "batch", "liberty", "__main__"]


def imported(source, package):
    """Absolute module names a Python source imports (relative imports resolved in `package`)."""
    out = set()
    for node in ast.walk(ast.parse(source)):
        if isinstance(node, ast.Import):
            out |= {a.name for a in node.names}
        elif isinstance(node, ast.ImportFrom):
            if node.level:
                base = package.split(".")[:len(package.split(".")) - node.level + 1]
                mod = ".".join(base + ([node.module] if node.module else []))
                out |= {mod} | {f"{mod}.{a.name}" for a in node.names}
            else:
                out.add(node.module)
    return out


def library_imports_checks(source, package):
    return sorted(m for m in imported(source, package) if m == "checks" or m.startswith("checks."))


def backward_imports(name, source):
    """Modules of driverows.characterise that `name` imports from below itself."""
    mods = {m.split(".")[2] for m in imported(source, "driverows.characterise")
            if m.startswith("driverows.characterise.") and m.split(".")[2] in ORDER}
    return sorted(m for m in mods if ORDER.index(m) >= ORDER.index(name))


def test_the_library_never_imports_checks():
    bad = {}
    for path in (ROOT / "driverows").rglob("*.py"):
        pkg = ".".join(path.relative_to(ROOT).with_suffix("").parts[:-1])
        found = library_imports_checks(path.read_text(), pkg)
        if found:
            bad[str(path.relative_to(ROOT))] = found
    assert not bad, bad


def test_characterisation_imports_run_one_way():
    bad = {}
    for name in ORDER:
        src = (ROOT / "driverows" / "characterise" / f"{name}.py").read_text()
        back = [m for m in backward_imports(name, src) if m != name]
        if back:
            bad[name] = back
    assert not bad, bad


def test_the_import_checks_can_fail():
    """Planted sources: a library module importing checks, and runner importing liberty."""
    assert library_imports_checks("from checks.lvs import sim_netlist\n", "driverows") == ["checks.lvs"]
    assert library_imports_checks("from . import rules\n", "driverows") == []
    assert backward_imports("runner", "from .liberty import parse\n") == ["liberty"]
    assert backward_imports("liberty", "from .runner import axes\n") == []
