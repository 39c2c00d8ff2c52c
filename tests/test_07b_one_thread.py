"""One ngspice thread per run: one real deck of each kind the project writes,
made by the project's own deck builders, sets `set num_threads=1` at the top of every .control
block, and `tools.ngspice` refuses the same deck without that line before ngspice starts.

The decks are caught, not simulated: `tools.ngspice` is replaced by a recorder that keeps the
deck's text and answers with an empty log, so each builder writes its deck, finds no values in
the log and stops with its own DriverowsError. The characterisation cache points at a fresh
folder and every run is `no_sha`, so no deck comes from an earlier run."""
import re
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from driverows import NGSPICE_ONE_THREAD, DriverowsError, registry, tools
from driverows.characterise import runner

REAL_NGSPICE = tools.ngspice
TT, TT_LV = "tt_025C_3v30", "tt_025C_3v30_lv1v80"
INV, FLOP, TRI, SCHMITT, SHIFTER, TIE, DECAP = ("drvhv_inv_1", "drvhv_dfrtp_1", "drvhv_einvp_1", "drvhv_schmitt_1",
                                                "drvhv_lsup_1", "drvhv_tiehi", "drvhv_decap_4")
OPTS = {"no_sha": True}

# kind -> what its own deck holds (the recorder also catches the measure decks a bench runs after
# it; those are held to the gate too, but the kind needs its own bench among them)
KINDS = {
    "combinational arc table": lambda t: t.startswith(f"* Combinational arc bench: {INV},"),
    "sequential clock->Q edge": lambda t: t.startswith(f"* Sequential bench: {FLOP}, CLK -> Q,"),
    "sequential constraint search": lambda t: t.startswith(f"* Sequential bench: {FLOP}, setup_rise (1, 1)"),
    "static bench (combinational, op leakage)": lambda t: t.startswith(f"* Input capacitance and leakage of {INV},"),
    "static bench (sequential, transient leakage)":
        lambda t: t.startswith(f"* Input capacitance and leakage of {FLOP},") and "leak_0 avg" in t,
    "tri-state enable bench": lambda t: t.startswith(f"* Tri-state bench: {TRI},"),
    "measure deck": lambda t: t.startswith("* measures") and "meas tran x_probe" in t,
    "schmitt thresholds": lambda t: t.startswith(f"* Schmitt thresholds of {SCHMITT},"),
    "level-shifter arc with stress lines":
        lambda t: t.startswith(f"* Combinational arc bench: {SHIFTER},") and "let st_" in t,
    "level-shifter min LVPWR": lambda t: t.startswith(f"* lowest LVPWR at which {SHIFTER} switches"),
    "monte carlo combinational": lambda t: t.startswith(f"* Monte Carlo of {INV} at 3.3 V") and "mc_source" in t,
    "monte carlo sequential (SEQ_DECK)":
        lambda t: t.startswith(f"* Monte Carlo of {FLOP} at 3.3 V") and "CLK -> Q" in t.splitlines()[0],
    "function check with stress lines": lambda t: t.startswith(f"* function check {INV} tt") and "let st_" in t,
    "disabled tri-state (hiz)": lambda t: t.startswith(f"* disabled tri-state check {TRI} tt"),
    "static check DC (tie)": lambda t: t.startswith(f"* static check {TIE} tt") and "\nop\n" in t,
    "static check AC (decap)": lambda t: t.startswith(f"* static check {DECAP} tt") and "\nac lin " in t,
    "liberty recheck (combinational)": lambda t: t.startswith(f"* Combinational arc bench: {INV},"),
    "liberty recheck (sequential)": lambda t: t.startswith(f"* Sequential bench: {FLOP}, CLK -> Q,"),
}


def _builders(nets, tmp):
    """kind -> a call of the project's own code that writes and runs that deck."""
    from checks import function, libcheck, static
    from driverows.characterise import combinational, montecarlo, schmitt, sequential, shifter, tristate
    from driverows.netlist import subckt_ports
    meta = lambda c: registry.load(c).CELL   # noqa: E731
    flop = meta(FLOP)
    slews, loads = runner.axes(runner.drive(SHIFTER))

    def function_check():
        m = meta(INV)
        ports = subckt_ports(nets[INV], INV)
        (tmp / "function").mkdir()
        return function.run_corner(INV, nets[INV], ports, list(m["inputs"]), list(m["outputs"]),
                                   function.vectors(list(m["inputs"]), INV), "tt", tmp / "function")

    def hiz():
        (tmp / "hiz").mkdir()
        return function.hiz_check(TRI, meta(TRI), nets[TRI], subckt_ports(nets[TRI], TRI), "tt", tmp / "hiz")

    return {
        "combinational arc table":
            lambda: combinational.run_arc(INV, TT, combinational.arcs(meta(INV))[0], nets[INV], OPTS),
        "sequential clock->Q edge":
            lambda: sequential.edge_arc(FLOP, TT, sequential.benches(flop)[0]["clk_q"], nets[FLOP], OPTS,
                                        runner.drive(FLOP), points=[(3, 3)]),
        "sequential constraint search":
            lambda: sequential.bisect(FLOP, TT, nets[FLOP], OPTS, flop, only={"setup_rise": [(1, 1)]}),
        "static bench (combinational, op leakage)":
            lambda: combinational.run_static(INV, TT, nets[INV], OPTS, {"A": {}}, ["A"]),
        "static bench (sequential, transient leakage)":
            lambda: combinational.run_static(
                FLOP, TT, nets[FLOP], OPTS, sequential.pincap_states(flop), list(flop["inputs"]),
                sequential.leakage_stimuli("ff", list(flop["inputs"]), 3.3, None, sequential.clock_of(flop))),
        "tri-state enable bench": lambda: tristate.enable_arcs(TRI, TT, nets[TRI], OPTS),
        "measure deck": lambda: runner.measure(tmp / "measure", [("p_0_0.raw", "meas tran x_probe find v(a) at=1n")],
                                               ["x_probe"]),
        "schmitt thresholds": lambda: schmitt.thresholds(SCHMITT, TT, nets[SCHMITT], meta(SCHMITT), OPTS),
        "level-shifter arc with stress lines":
            lambda: combinational.run_arc(SHIFTER, TT_LV, combinational.arcs(meta(SHIFTER))[0], nets[SHIFTER], OPTS,
                                          points=[(3, 3, slews[3], loads[3])]),
        "level-shifter min LVPWR": lambda: shifter.min_lvpwr(SHIFTER, TT_LV, nets[SHIFTER], OPTS),
        "monte carlo combinational": lambda: montecarlo.run_cell(INV, "3v3", 2, 0.002, opts=OPTS),
        "monte carlo sequential (SEQ_DECK)": lambda: montecarlo.run_cell(FLOP, "3v3", 2, 0.002, opts=OPTS),
        "function check with stress lines": function_check,
        "disabled tri-state (hiz)": hiz,
        "static check DC (tie)": lambda: static.check_cell(TIE, ("tt",)),
        "static check AC (decap)": lambda: static.check_cell(DECAP, ("tt",)),
        "liberty recheck (combinational)": lambda: libcheck.recheck(TT, INV, {}),
        "liberty recheck (sequential)": lambda: libcheck.recheck(TT, FLOP, {}),
    }


@pytest.fixture(scope="module")
def decks(tmp_path_factory):
    """({kind: [(deck path, text)]}, {kind: what the builder raised}). The patches are undone
    before the tests run, so they see the real tools.ngspice."""
    from checks import static

    from conftest import wait_for_stages
    wait_for_stages()      # the patches below are process-wide: no stage may run under them
    tmp = tmp_path_factory.mktemp("one_thread")
    cache = tmp / "cache" / "char"
    lock, current, record, errors = threading.Lock(), [None], {}, {}

    def recorder(deck, cwd, timeout=tools.HANG_GUARD_S):
        text = (Path(cwd) / deck).read_text()
        with lock:
            record.setdefault(current[0], []).append((str(Path(cwd) / deck), text))
        return 0, ""

    with pytest.MonkeyPatch.context() as mp:
        # every module that took the cache folder by name, and the per-process memos that
        # hold paths inside the real cache
        for mod in list(sys.modules.values()):
            if getattr(mod, "__name__", "").startswith(("driverows.", "checks.")) \
                    and getattr(mod, "CACHE", None) == runner.CACHE:
                mp.setattr(mod, "CACHE", cache)
        from driverows.characterise import models
        mp.setattr(runner, "_NETLISTS", {})
        mp.setattr(models, "_MADE", {})
        mp.setattr(models, "_IDENTITY", {})
        cells = (INV, FLOP, TRI, SCHMITT, SHIFTER, TIE, DECAP)
        with ThreadPoolExecutor(max_workers=len(cells)) as ex:   # the pool runs jobs() of them at once
            nets = dict(zip(cells, ex.map(runner.netlist, cells)))
        assert all(Path(n).is_relative_to(cache) for n in nets.values()), nets
        # the static check extracts into its own work folder: give it the netlists made above
        mp.setattr(static, "WORK", tmp / "work")
        mp.setattr(static, "sim_netlist", lambda gds, cell, outdir: nets[cell])
        mp.setattr(tools, "ngspice", recorder)
        for kind, build in _builders(nets, tmp).items():
            current[0] = kind
            try:
                build()
                errors[kind] = "the builder returned although ngspice printed nothing"
            except Exception as exc:   # the builder's own stop on an empty log; kept for the message
                errors[kind] = f"{type(exc).__name__}: {str(exc)[:300]}"
    assert tools.ngspice is REAL_NGSPICE
    return record, errors


def _control_blocks(text):
    """The .control blocks of a deck, read line by line (not with the gate's own pattern)."""
    blocks, cur = [], None
    for line in text.splitlines():
        s = line.strip()
        if s.lower() == ".control":
            assert cur is None, "a .control block opens inside another"
            cur = []
        elif s.lower() == ".endc":
            assert cur is not None, ".endc without .control"
            blocks.append(cur)
            cur = None
        elif cur is not None:
            cur.append(s)
    assert cur is None, "a .control block is never closed"
    return blocks


def _sets_one_thread_first(block):
    """The thread line within the block's first 3 lines, with only `set` options before it."""
    for k, line in enumerate(block):
        if line == NGSPICE_ONE_THREAD:
            return k < 3
        if not re.match(r"set\s+\w+", line):
            return False
    return False


def _without_thread_line(text):
    return "\n".join(l for l in text.splitlines() if l.strip() != NGSPICE_ONE_THREAD) + "\n"


def _refused_without_running(tmp_path, monkeypatch, text, name="deck.spi"):
    """tools.ngspice on `text`: (raised DriverowsError or None, ngspice command lines started).
    tools.run is a stub, so a deck the gate lets through starts nothing real either."""
    started = []
    monkeypatch.setattr(tools, "run", lambda cmd, **kw: started.append(list(cmd)) or (0, ""))
    (tmp_path / name).write_text(text)
    try:
        tools.ngspice(name, tmp_path)
    except DriverowsError as exc:
        return exc, started
    return None, started


@pytest.mark.parametrize("kind", list(KINDS))
def test_each_kind_of_deck_runs_one_thread(decks, kind, tmp_path, monkeypatch):
    record, errors = decks
    got = record.get(kind, [])
    assert got, f"{kind}: no deck reached ngspice ({errors.get(kind)})"
    assert any(KINDS[kind](text) for _, text in got), \
        f"{kind}: its own deck is not among {[t.splitlines()[0] for _, t in got]} ({errors.get(kind)})"
    for path, text in got:
        blocks = _control_blocks(text)
        assert blocks, f"{path}: no .control block"
        bad = [b[:4] for b in blocks if not _sets_one_thread_first(b)]
        assert not bad, f"{path}: .control blocks not starting with '{NGSPICE_ONE_THREAD}': {bad}"
        assert tools.one_thread(text), path
        stripped = _without_thread_line(text)
        assert len(_control_blocks(stripped)) == len(blocks)     # only the thread line went
        assert not tools.one_thread(stripped), f"{path}: the gate passes the deck without its thread line"
    # through the real entry point: the deck as written runs, the stripped copy never starts ngspice
    assert tools.ngspice is REAL_NGSPICE
    path, text = next((p, t) for p, t in got if KINDS[kind](t))
    exc, started = _refused_without_running(tmp_path, monkeypatch, text)
    assert exc is None and started == [["ngspice", "-b", "deck.spi"]], (exc, started)
    exc, started = _refused_without_running(tmp_path, monkeypatch, _without_thread_line(text))
    assert exc is not None and NGSPICE_ONE_THREAD in str(exc), path
    assert started == [], f"{path}: ngspice started on a deck without its thread line"


def _deck(*controls):
    """A small deck with the given .control bodies (lists of lines), one block each."""
    lines = ["* gate test", "V1 a 0 1", "R1 a 0 1k"]
    for body in controls:
        lines += [".control", *body, ".endc"]
    return "\n".join(lines + [".end", ""])


GOOD = ["set noaskquit", NGSPICE_ONE_THREAD, "op", "print v(a)"]
LACKING = ["set noaskquit", "op", "print v(a)"]


@pytest.mark.parametrize("name, text, ok", [
    ("two blocks, both set it", _deck(GOOD, GOOD), True),
    ("two blocks, only the second lacks it", _deck(GOOD, LACKING), False),
    ("two blocks, only the first lacks it", _deck(LACKING, GOOD), False),
    ("no .control block", _deck(), False),
    ("thread line third (the limit)", _deck(["set noaskquit", "set filetype=binary", NGSPICE_ONE_THREAD, "op"]), True),
    ("thread line fourth (just past it)",
     _deck(["set noaskquit", "set filetype=binary", "op", NGSPICE_ONE_THREAD]), False),
    ("two threads asked for", _deck([NGSPICE_ONE_THREAD.replace("=1", "=2"), "op"]), False),
    ("thread line as a comment", _deck(["* " + NGSPICE_ONE_THREAD, "op"]), False),
])
def test_gate_on_made_up_decks(name, text, ok, tmp_path, monkeypatch):
    assert tools.one_thread(text) is ok, name
    exc, started = _refused_without_running(tmp_path, monkeypatch, text)
    if ok:
        assert exc is None and len(started) == 1, (name, exc)
    else:
        assert exc is not None and started == [], (name, started)


def test_second_block_lacking_the_line_in_a_real_deck(decks, tmp_path, monkeypatch):
    """A real bench with a second .control block (no thread line) appended before .end: refused."""
    record, _ = decks
    text = next(t for _, t in record.get("schmitt thresholds", []) if KINDS["schmitt thresholds"](t))
    assert tools.one_thread(text)
    damaged = re.sub(r"^\.end\s*$", ".control\nset noaskquit\nop\n.endc\n.end", text, count=1, flags=re.M)
    assert len(_control_blocks(damaged)) == 2
    assert not tools.one_thread(damaged)
    exc, started = _refused_without_running(tmp_path, monkeypatch, damaged)
    assert exc is not None and started == []
