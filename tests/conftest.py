"""Shared fixtures. Tests run in hierarchy order: rules -> row -> primitives -> cells -> checks -> damage.

The heavy stages (DRC, LVS, margin, function and static checks, characterisation, the two
routed blocks, the XOR against the kit) are functions registered in STAGES. When the collected
tests use any of them, all those stages start at once, side by side in threads, as soon as
collection ends; every tool process they start draws on one budget of cores
(driverows.tools.cores(): at most jobs() at a time, whatever runs). A fixture waits for its own
stage. The stage table (build/pytest-stages.tsv) gets each stage's own wall time, and every
second of pytest in a named row: collection, then each test module's time."""
import collections
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from driverows import BUILD_DIR, jobs  # noqa: E402

CASES = Path(__file__).parent / "cases"
_stages = []
_modules = collections.OrderedDict()      # test module -> seconds in it (setup, call, teardown)
_t_start = [time.monotonic()]


def record_stage(name, seconds, ok=True):
    _stages.append((name, seconds, 0 if ok else 1))


# ---- heavy stages, started side by side ----
STAGES = {}          # fixture name -> function returning the stage's results
_FUTURES, _FUT_LOCK = {}, __import__("threading").Lock()
_POOL = []


def stage(fixture):
    def deco(fn):
        STAGES[fixture] = fn
        return fn
    return deco


def _future(name):
    with _FUT_LOCK:
        if name not in _FUTURES:
            if not _POOL:
                _POOL.append(ThreadPoolExecutor(max_workers=len(STAGES), thread_name_prefix="stage"))
            _FUTURES[name] = _POOL[0].submit(STAGES[name])
        return _FUTURES[name]


def stage_result(name):
    """The stage's results, waiting for it (started now if collection did not start it)."""
    return _future(name).result()


def wait_for_stages():
    """Block until every started stage has finished (its error, if any, is its own fixture's to
    report). A test that changes process-wide state — the environment, a module's attribute —
    must not do it while a stage runs in another thread: PATH or PDK_ROOT taken away, or a
    module's function replaced, under a running characterisation would fail it or falsify it."""
    for fut in list(_FUTURES.values()):
        fut.exception()


@pytest.fixture(autouse=True)
def _no_stage_runs_under_monkeypatch(request):
    """Every test that uses `monkeypatch` waits for the stages first (autouse: set up before the
    fixtures the test asks for); a module fixture that patches calls wait_for_stages() itself."""
    if "monkeypatch" in request.fixturenames:
        wait_for_stages()


def pytest_collection_finish(session):
    if session.config.option.collectonly:     # a listing of the tests starts no stage
        return
    record_stage("collection", time.monotonic() - _t_start[0])
    used = {f for item in session.items for f in getattr(item, "fixturenames", ())}
    for name in STAGES:
        if name in used:
            _future(name)


def pytest_configure(config):
    """The listed misses of reports/unmet.yaml (tests/listed_misses.py)."""
    from driverows import unmet
    from listed_misses import ListedMisses
    config.pluginmanager.register(ListedMisses(unmet.UNMET_YAML), "listed_misses")


@pytest.hookimpl(hookwrapper=True)
def pytest_runtest_protocol(item, nextitem):
    t0 = time.monotonic()
    yield
    key = Path(str(item.fspath)).name
    _modules[key] = _modules.get(key, 0.0) + time.monotonic() - t0


def _all_cores():
    """Hold the whole budget (for a stage whose work runs in a process pool of its own)."""
    from driverows import tools
    budget = tools.cores()
    return budget, budget.take(budget.total)


@pytest.fixture(scope="session")
def row():
    from driverows.row import RowTemplate
    return RowTemplate()


@stage("drc_results")
def _drc():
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


@stage("lvs_results")
def _lvs():
    from checks import lvs
    from driverows import registry
    from driverows.primitives import family
    t0 = time.monotonic()
    results = lvs.run_all(registry.cell_names(), family())
    record_stage("lvs (cells + primitives)", time.monotonic() - t0, all(r["ok"] for r in results))
    lvs.write_report(results, ROOT / "reports" / "lvs.md")
    return results


@stage("margin_results")
def _margin():
    from concurrent.futures import ProcessPoolExecutor

    from checks import margin
    budget, held = _all_cores()        # its own process pool: the whole budget while it runs
    try:
        t0 = time.monotonic()
        with ProcessPoolExecutor(max_workers=jobs()) as pool:
            results = list(pool.map(margin._check, margin.default_targets()))
        record_stage("margin (cells + primitives)", time.monotonic() - t0,
                     not any(margin.failing(r) for r in results))
    finally:
        budget.give(held)
    margin.write_report(results, ROOT / "reports" / "margin.md")
    return results


@stage("function_results")
def _function():
    from checks import function
    t0 = time.monotonic()
    cells = function.logic_cells()
    with ThreadPoolExecutor(max_workers=jobs()) as pool:
        results = list(pool.map(lambda c: function.check_cell(c, ("tt", "ss")), cells))
    record_stage("function tt+ss (logic cells)", time.monotonic() - t0, all(r["ok"] for r in results))
    return results


@stage("static_results")
def _static():
    from checks import static
    t0 = time.monotonic()
    with ThreadPoolExecutor(max_workers=jobs()) as pool:
        results = list(pool.map(lambda c: static.check_cell(c, ("tt", "ss")), static.static_cells()))
    record_stage("tie/decap DC+AC tt+ss", time.monotonic() - t0, all(r["ok"] for r in results))
    return results


@stage("char_results")
def _char():
    """Characterisation of every cell at the CI corners (the cache skips unchanged runs)."""
    from driverows import registry
    from driverows.characterise.batch import characterise_all
    from driverows.characterise.runner import CI_CORNERS
    t0 = time.monotonic()
    out, ran = characterise_all(registry.cell_names(), CI_CORNERS, {})
    record_stage(f"characterise {'+'.join(CI_CORNERS)} ({ran['simulated']} benches simulated, "
                 f"{ran['cached']} from cache)", time.monotonic() - t0)
    return out


# the independent Liberty audit's files in CI (`make corners` audits the others)
AUDIT_FILES = ("tt_025C_3v30", "ss_100C_3v30", "tt_025C_3v30_lv1v80")


@stage("libaudit_results")
def _libaudit():
    """checks/libaudit on CI's three committed Liberty files, one after another (each audits its
    cells side by side): ({corner: result}, the memo of decks the tests' damaged copies share)."""
    from checks.libaudit.audit import audit
    memo, out = {}, {}
    t0 = time.monotonic()
    for c in AUDIT_FILES:
        out[c] = audit(ROOT / "lib" / f"drvhv__{c}.lib", workdir=BUILD_DIR / "libaudit" / c, memo=memo,
                       threads=jobs())
    record_stage(f"Liberty audit ({', '.join(AUDIT_FILES)}: {sum(r['decks'] for r in out.values())} decks)",
                 time.monotonic() - t0, all(all(r["pass"]) for r in out.values()))
    return out, memo


# A routed block's ORFS flow holds this many cores of the budget (NUM_CORES of the flow): its
# steps are mostly single-threaded, and the other stages keep the rest.
FLOW_CORES = 2
_PLATFORM_LEF_LOCK = __import__("threading").Lock()


def _block(design, label):
    """ORFS flow (`make block-flow`), then the sign-off (checks.block), the report written."""
    import os

    from checks import block
    from driverows import tools
    with _PLATFORM_LEF_LOCK:    # the merged cell LEF both flows read: made once, before either
        code, out = tools.run(["make", "--no-print-directory", "build/platform/drvhv_cells.lef"], cwd=ROOT)
        assert code == 0, out[-3000:]
    ncores = min(FLOW_CORES, jobs())
    t0 = time.monotonic()
    code, out = tools.run(["make", "--no-print-directory", "block-flow", f"BLOCK={design}"], cwd=ROOT,
                          env=dict(os.environ, NUM_CORES=str(ncores)), ncores=ncores)
    record_stage(f"{label} flow (ORFS synth..GDS)", time.monotonic() - t0, code == 0)
    assert code == 0, out[-5000:]
    t0 = time.monotonic()
    res = block.run(design)
    block.write_report(res, block.report_path(design))
    record_stage(f"{label} sign-off (DRC, taps, LVS, margin, GLS, STA)", time.monotonic() - t0)
    return res


@stage("block_results")
def _counter8():
    return _block("counter8", "block")


@stage("gcd")
def _gcd():
    return _block("gcd", "gcd")


@stage("xor_results")
def _xor():
    from checks import xor_kit
    budget, held = _all_cores()        # its own process pool: the whole budget while it runs
    try:
        t0 = time.monotonic()
        kit = xor_kit.kit_cells()
        results = xor_kit.check_all(xor_kit.default_targets(), kit)
        record_stage("XOR against the kit", time.monotonic() - t0, not any(r["copies"] for r in results))
    finally:
        budget.give(held)
    xor_kit.write_report(results, ROOT / "reports" / "xor_kit.md", kit)
    return results, kit


def _stage_fixture(name):
    @pytest.fixture(scope="session", name=name)
    def fixture():
        return stage_result(name)
    return fixture


for _name in STAGES:
    globals()[f"_fixture_{_name}"] = _stage_fixture(_name)


def pytest_sessionfinish(session, exitstatus):
    """Wait for stages still running (a test that failed early leaves them), then write the
    stage table: the stages, then each test module's own time."""
    for fut in list(_FUTURES.values()):
        try:
            fut.result()
        except BaseException:   # its own fixture reported it
            pass
    rows = list(_stages) + [(f"tests in {m}", secs, 0) for m, secs in _modules.items()]
    if rows:
        BUILD_DIR.mkdir(exist_ok=True)
        with open(BUILD_DIR / "pytest-stages.tsv", "w") as fh:
            for name, secs, rc in rows:
                fh.write(f"  {name}\t{secs:.1f}\t{rc}\n")
