"""Shared fixtures. Tests run in hierarchy order: rules -> row -> primitives -> cells -> checks -> damage."""
import sys
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from driverows import BUILD_DIR, jobs  # noqa: E402

CASES = Path(__file__).parent / "cases"
_stages = []


def record_stage(name, seconds, ok=True):
    _stages.append((name, seconds, 0 if ok else 1))


@pytest.fixture(scope="session")
def row():
    from driverows.row import RowTemplate
    return RowTemplate()


@pytest.fixture(scope="session")
def drc_results():
    """Every deck on every test layout, once per session: the between-taps layouts as one
    batch GDS, the abutment array alone, the runs in parallel."""
    from checks import drc
    layouts = drc.default_layouts()
    assert layouts, "no test layouts: `make` builds them"
    t0 = time.monotonic()
    results = drc.run_all(layouts)
    record_stage("drc (3 decks, all layouts)", time.monotonic() - t0, not any(r["count"] for r in results))
    drc.write_report(results, ROOT / "reports" / "drc.md")
    return results


@pytest.fixture(scope="session")
def lvs_results():
    from checks import lvs
    from driverows import registry
    from driverows.primitives import family
    t0 = time.monotonic()
    results = lvs.run_all(registry.cell_names(), family())
    record_stage("lvs (cells + primitives)", time.monotonic() - t0, all(r["ok"] for r in results))
    lvs.write_report(results, ROOT / "reports" / "lvs.md")
    return results


@pytest.fixture(scope="session")
def margin_results():
    from concurrent.futures import ProcessPoolExecutor

    from checks import margin
    t0 = time.monotonic()
    with ProcessPoolExecutor(max_workers=jobs()) as pool:
        results = list(pool.map(margin._check, margin.default_targets()))
    record_stage("margin (cells + primitives)", time.monotonic() - t0,
                 not any(r["a"] or r["b"] for r in results))
    margin.write_report(results, ROOT / "reports" / "margin.md")
    return results


def pytest_sessionfinish(session, exitstatus):
    if _stages:
        BUILD_DIR.mkdir(exist_ok=True)
        with open(BUILD_DIR / "pytest-stages.tsv", "w") as fh:
            for name, secs, rc in _stages:
                fh.write(f"  {name}\t{secs:.1f}\t{rc}\n")


@pytest.fixture(scope="session")
def function_results():
    from concurrent.futures import ThreadPoolExecutor

    from checks import function
    t0 = time.monotonic()
    cells = function.logic_cells()
    with ThreadPoolExecutor(max_workers=jobs()) as pool:
        results = list(pool.map(lambda c: function.check_cell(c, ("tt", "ss")), cells))
    record_stage("function tt+ss (logic cells)", time.monotonic() - t0, all(r["ok"] for r in results))
    return results


@pytest.fixture(scope="session")
def static_results():
    from concurrent.futures import ThreadPoolExecutor

    from checks import static
    t0 = time.monotonic()
    with ThreadPoolExecutor(max_workers=jobs()) as pool:
        results = list(pool.map(lambda c: static.check_cell(c, ("tt", "ss")), static.static_cells()))
    record_stage("tie/decap DC+AC tt+ss", time.monotonic() - t0, all(r["ok"] for r in results))
    return results


@pytest.fixture(scope="session")
def char_results():
    """Characterisation of every cell at the CI corners (the cache skips unchanged runs)."""
    from driverows import registry
    from driverows.characterise.batch import characterise_all
    from driverows.characterise.runner import CI_CORNERS
    t0 = time.monotonic()
    out, ran = characterise_all(registry.cell_names(), CI_CORNERS, {})
    record_stage(f"characterise {'+'.join(CI_CORNERS)} ({ran['simulated']} benches simulated, "
                 f"{ran['cached']} from cache)", time.monotonic() - t0)
    return out
