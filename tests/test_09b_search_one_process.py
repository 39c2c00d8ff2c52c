"""Constraint and pulse-width searches, one ngspice process each: the safe
end and every bisection round of a task run in char/seq_search.spi's control-language loop.

- a sample of drvhv_dfrtp_1's entries (setup, hold, recovery, removal, two pulse widths), searched
  afresh at tt and ss, lands within one search step of the committed Liberty, one ngspice
  process per task (tools.ngspice calls counted);
- the deck's verdict (sequential.pass_expr) equals sequential._passes just inside and just
  past every limit, and for every missing measure, evaluated by ngspice itself;
- a search that cannot finish fails: no RESULT line, no safe-end line, a garbled or truncated
  log, a log whose lo/hi or points disagree with its verdicts, a task failing at its safe end;
- the step cap is the search decks' own: the arc decks keep ngspice's default."""
import math
import re
import threading
from pathlib import Path

import pytest

from driverows import DriverowsError, registry, tools
from driverows.characterise import runner, sequential
from driverows.characterise.liberty import lib_path, parse

CELL = "drvhv_dfrtp_1"
CORNERS = ("tt_025C_3v30", "ss_100C_3v30")
SAMPLE = {"setup_rise": [(1, 1)], "setup_fall": [(0, 2)], "hold_rise": [(2, 0)], "hold_fall": [(1, 1)],
          "recovery_rise": [(0, 0)], "removal_rise": [(2, 2)], "CLK_high": 1, "RESET_B_low": 1}
# task name -> where the Liberty keeps it: (pin, related, timing_type), table | (pin, high|low)
WHERE = {"setup_rise": (("D", "CLK", "setup_rising"), "rise_constraint"),
         "setup_fall": (("D", "CLK", "setup_rising"), "fall_constraint"),
         "hold_rise": (("D", "CLK", "hold_rising"), "rise_constraint"),
         "hold_fall": (("D", "CLK", "hold_rising"), "fall_constraint"),
         "recovery_rise": (("RESET_B", "CLK", "recovery_rising"), "rise_constraint"),
         "removal_rise": (("RESET_B", "CLK", "removal_rising"), "rise_constraint"),
         "CLK_high": ("CLK", "high"), "RESET_B_low": ("RESET_B", "low")}
FRESH = {"no_sha": True}      # never from the cache


def _meta():
    return registry.load(CELL).CELL


def _table_value(lib_cell, name, ij):
    if ij is None:
        return lib_cell["min_pulse_width"][WHERE[name]]
    key, table = WHERE[name]
    return lib_cell["constraints"][key][table][ij[0]][ij[1]]


def _within_one_step(found, table, task_range):
    """One search step of the task's range, plus the Liberty's rounding to 4 significant digits."""
    return abs(found - table) <= sequential.step_ns(task_range) + 5e-4 * abs(table) + 1e-12


def _counting(monkeypatch):
    """tools.ngspice counted (decks by first line), still the real simulator."""
    real, lock, calls = tools.ngspice, threading.Lock(), []

    def counted(deck, cwd, *a, **kw):
        with lock:
            calls.append((cwd / deck).read_text().splitlines()[0])
        return real(deck, cwd, *a, **kw)
    monkeypatch.setattr(tools, "ngspice", counted)
    return calls


@pytest.mark.parametrize("corner", CORNERS)
def test_sample_is_the_committed_liberty_one_process_per_task(corner, monkeypatch):
    meta = _meta()
    tasks = sequential.search_tasks(meta, SAMPLE)
    assert sorted({t["name"] for t in tasks}) == sorted(SAMPLE) and len(tasks) == len(SAMPLE)
    net = runner.netlist(CELL)
    calls = _counting(monkeypatch)
    found = sequential.bisect(CELL, corner, net, FRESH, meta, only=SAMPLE)
    # one process per task, each its search deck: no per-round process, no measure process
    assert len(calls) == len(tasks), calls
    assert sorted(calls) == sorted(f"* Sequential bench: {CELL}, {t['name']} {t['ij']} search, corner {corner}."
                                   for t in tasks), calls
    lib = parse(lib_path(corner))[CELL]
    bad = []
    for t in tasks:
        value = found["pulses"][t["name"]] if t["ij"] is None else \
            found["constraints"][t["name"]][t["ij"][0]][t["ij"][1]]
        table = _table_value(lib, t["name"], t["ij"])
        if not _within_one_step(value, table, t["hi"] - t["lo"]):
            bad.append((t["name"], t["ij"], value, table, sequential.step_ns(t["hi"] - t["lo"])))
    assert not bad, f"{corner}: (task, entry, searched, Liberty, step) beyond one step: {bad}"


def test_one_step_gate_has_two_sides():
    """The comparison above: 1 % past one step fails on either side, 1 % inside passes."""
    step = sequential.step_ns(4.0)
    for table in (0.5, -0.25):
        assert _within_one_step(table + 0.99 * step, table, 4.0)
        assert _within_one_step(table - 0.99 * step, table, 4.0)
        assert not _within_one_step(table + 1.01 * step + 5e-4 * abs(table), table, 4.0)
        assert not _within_one_step(table - 1.01 * step - 5e-4 * abs(table), table, 4.0)


# ---- the verdict in the control language against _passes ----
VDD = 3.3
LO, HI = 0.1 * VDD, 0.9 * VDD
REF = 7.0e-10
EPS = 1e-6        # V; 1e-15 s for d_q


def _cases():
    """(kind, expect, measures, at the safe end) just inside / just past each limit, and each
    measure missing."""
    out = []
    for expect in (0, 1):
        edge = HI if expect else LO
        inside, past = (edge + EPS, edge - EPS) if expect else (edge - EPS, edge + EPS)
        for kind in ("end", "capture"):
            for q in (inside, past, edge):
                out.append((kind, expect, {"q_end": q, "q_max": VDD, "q_min": 0.0, "d_q": REF}))
            out.append((kind, expect, {"q_max": VDD, "q_min": 0.0, "d_q": REF}))      # q_end missing
    for q in (LO - EPS, LO + EPS, LO):
        out.append(("stay", 0, {"q_end": 0.0, "q_max": q, "q_min": 0.0}))
    out.append(("stay", 0, {"q_end": 0.0, "q_min": 0.0}))                             # q_max missing
    for q in (HI + EPS, HI - EPS, HI):
        out.append(("stay", 1, {"q_end": VDD, "q_max": VDD, "q_min": q}))
    out.append(("stay", 1, {"q_end": VDD, "q_max": VDD}))                             # q_min missing
    for expect, q_end in ((1, VDD), (0, 0.0)):
        for d_q in (sequential.PUSH_OUT * REF - 1e-15, sequential.PUSH_OUT * REF + 1e-15, -1e-10):
            out.append(("capture", expect, {"q_end": q_end, "q_max": VDD, "q_min": 0.0, "d_q": d_q}))
        out.append(("capture", expect, {"q_end": q_end, "q_max": VDD, "q_min": 0.0}))  # d_q missing
    return [(*c, False) for c in out] + [
        # the safe end, judged against its own delay (s_ref = d_q): a missing d_q must not pass
        ("capture", 1, {"q_end": VDD, "q_max": VDD, "q_min": 0.0, "d_q": REF}, True),
        ("capture", 1, {"q_end": VDD, "q_max": VDD, "q_min": 0.0}, True),
        ("capture", 0, {"q_end": 0.0, "q_max": VDD, "q_min": 0.0}, True),
        ("capture", 0, {"q_end": 0.0, "q_max": VDD, "q_min": 0.0, "d_q": -1e-10}, True)]


def test_deck_verdict_is_passes_on_both_sides_of_every_limit(tmp_path):
    cases = _cases()
    sentinel = {"q_end": VDD / 2, "q_max": VDD, "q_min": 0.0, "d_q": sequential.NO_DQ}
    lines = ["* verdicts", "V1 a 0 1", "R1 a 0 1k", ".control", "set noaskquit", "set num_threads=1"]
    for k, (kind, expect, m, safe_end) in enumerate(cases):
        lines += [f"let {n} = {m.get(n, sentinel[n])!r}" for n in sentinel]
        lines += [f"let s_ref = {'d_q' if safe_end else repr(REF)}"]
        lines += [f"let s_ok = {sequential.pass_expr(kind, expect, VDD)}", f"echo CASE {k} $&s_ok"]
    lines += [".endc", ".end", ""]
    (tmp_path / "verdicts.spi").write_text("\n".join(lines))
    _, log = tools.ngspice("verdicts.spi", tmp_path)
    got = {int(k): int(v) for k, v in re.findall(r"^CASE (\d+) (\S+)$", log, re.M)}
    assert sorted(got) == list(range(len(cases))), log[-2000:]
    # bisect's safe end took its reference from its own measure (none: 0)
    want = {k: int(sequential._passes(kind, expect, m, VDD, (m.get("d_q") or 0) if safe_end else REF))
            for k, (kind, expect, m, safe_end) in enumerate(cases)}
    assert got == want, [(cases[k], got[k], want[k]) for k in want if got[k] != want[k]]
    assert 0 < sum(want.values()) < len(want)      # both verdicts occur


# ---- a search that cannot finish fails ----
def _one_task(name="setup_rise", ij=(1, 1)):
    return sequential.search_tasks(_meta(), {name: [ij]})[0]


@pytest.fixture(scope="module")
def real_log():
    """(task, the bench.log of one real search at tt), from the cache when it is there."""
    meta, t = _meta(), _one_task()
    net = runner.netlist(CELL)
    deck = sequential.search_deck(CELL, CORNERS[0], net, {}, t, sequential.clock_of(meta), VDD)
    root = runner.CACHE / "runs" / f"{CELL}.{CORNERS[0]}.setup_rise.11.search"     # bisect's own bench
    (d, _), = runner.simulate_many([(deck, Path(net).read_text(), root)], {})
    return t, (d / "bench.log").read_text()


def test_real_log_parses_and_replays(real_log):
    t, log = real_log
    value = sequential.search_result(t, log, "real", "here")
    assert t["lo"] < value <= t["hi"] and math.isclose((value - t["lo"]) / sequential.step_ns(4.0) % 1, 0, abs_tol=1e-9)


def _edit_result(log, f):
    return re.sub(r"^RESULT (\S+) (\S+) (\S+)$", lambda m: f(*m.groups()), log, flags=re.M)


@pytest.mark.parametrize("damage, message", [
    ("empty log", "no result for the safe end"),
    ("RESULT line dropped", "printed no result"),
    ("safe-end line dropped", "no result for the safe end"),
    ("log cut after round 3", "printed no result"),
    ("a ROUND line garbled", "unparsed line"),
    ("RESULT hi one step off", "verdicts"),
    ("a round's verdict flipped", "verdicts"),
    ("a round's point moved one step", "the replay expects"),
])
def test_damaged_log_fails(real_log, damage, message):
    t, log = real_log
    step = sequential.step_ns(t["hi"] - t["lo"])
    lines = log.splitlines()
    rounds = [k for k, l in enumerate(lines) if l.startswith("ROUND ")]
    if damage == "empty log":
        log = ""
    elif damage == "RESULT line dropped":
        log = "\n".join(l for l in lines if not l.startswith("RESULT "))
    elif damage == "safe-end line dropped":
        log = "\n".join(l for l in lines if not l.startswith("ROUND -1 "))
    elif damage == "log cut after round 3":
        log = "\n".join(lines[:rounds[5]])
    elif damage == "a ROUND line garbled":
        lines[rounds[3]] = lines[rounds[3]].replace("ROUND 2 ", "ROUND 2 x")
        log = "\n".join(lines)
    elif damage == "RESULT hi one step off":
        log = _edit_result(log, lambda lo, hi, ref: f"RESULT {lo} {float(hi) + step:g} {ref}")
    elif damage == "a round's verdict flipped":     # the last round: the points before it still agree
        tok = lines[rounds[-1]].split()
        tok[3] = str(1 - int(tok[3]))
        lines[rounds[-1]] = " ".join(tok)
        log = "\n".join(lines)
    else:
        tok = lines[rounds[4]].split()
        tok[2] = f"{float(tok[2]) + step:g}"
        lines[rounds[4]] = " ".join(tok)
        log = "\n".join(lines)
    with pytest.raises(DriverowsError, match=message):
        sequential.search_result(t, log, f"{CELL} damaged", "here")


def test_deck_without_its_result_line_fails_through_ngspice(monkeypatch):
    """The real path (deck -> ngspice -> log -> value) with a copy of the template whose RESULT
    echo is gone: the search runs, prints its rounds, and is refused."""
    real = runner.template

    def template(name):
        text = real(name)
        if name == "seq_search.spi":
            assert "  echo RESULT " in text
            text = text.replace("  echo RESULT ", "  echo NOTHING ")
        return text
    monkeypatch.setattr(sequential, "template", template)
    calls = _counting(monkeypatch)
    with pytest.raises(DriverowsError, match="printed no result"):
        sequential.bisect(CELL, CORNERS[0], runner.netlist(CELL), FRESH, _meta(), only={"hold_fall": [(1, 1)]})
    assert len(calls) == 1


def test_task_failing_at_its_safe_end_fails(monkeypatch):
    """setup_rise with its safe end moved to -1 ns (D rises 1 ns after the clock: 1 is never
    captured): the deck stops after the safe end, the search is refused."""
    real = sequential.search_tasks

    def tasks(meta, only=None):
        out = real(meta, only)
        for t in out:
            t["lo"], t["hi"] = -2.0, -1.0
        return out
    monkeypatch.setattr(sequential, "search_tasks", tasks)
    calls = _counting(monkeypatch)
    with pytest.raises(DriverowsError, match="fails even at the safe end"):
        sequential.bisect(CELL, CORNERS[0], runner.netlist(CELL), FRESH, _meta(), only={"setup_rise": [(1, 1)]})
    assert len(calls) == 1


def test_step_cap_is_the_search_decks_own():
    """The search decks run `tran tstep tstop 0 SEARCH_TMAX_NS`; the edge (arc) decks keep
    `tran tstep tstop`, ngspice's default cap."""
    meta, t = _meta(), _one_task()
    net = runner.netlist(CELL)
    deck = sequential.search_deck(CELL, CORNERS[0], net, {}, t, sequential.clock_of(meta), VDD)
    assert re.findall(r"^\s*tran .*$", deck, re.M) == \
        [f"  tran {runner.TSTEP_NS}n {sequential.TSTOP}n 0 {sequential.SEARCH_TMAX_NS}n"]
    edge = sequential._point({"slew": "0.1n"}, "p.raw", ["CLK"], tstop=70.0)
    assert re.findall(r"^\s*tran .*$", edge, re.M) == [f"tran {runner.TSTEP_NS}n 70.0n"]
