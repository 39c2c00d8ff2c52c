"""The audit's own ngspice benches: decks written here (never from char/), the kit's full model
library (combined/sky130.lib.spice, the corner's section: not the characterisation's reduced
model deck), one process per deck with one thread, raw waveforms read and measured with numpy.

A deck may hold many copies of a cell, each with its own sources and its own supply source (so
each copy's supply charge is its own); every copy is an independent circuit sharing only time."""
from __future__ import annotations

import hashlib
import os
import re
import shutil
import threading
import time
from pathlib import Path


from driverows import tools
from driverows.extract import sim_netlist

from .libread import Fail
from .waves import Waves, at, crossings, edge, integral, pwl, read_raw  # noqa: F401  (the benches' measures)

TROUBLE = re.compile(r"(?i)timestep too small|singular matrix|no such vector|could not find|error on line|"
                     r"unknown subckt|doAnalyses: iteration limit")


class Netlist:
    """An extracted cell: its .subckt file and port order (connections go by name)."""

    def __init__(self, cell: str, path: Path):
        text = path.read_text()
        m = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", text, flags=re.M | re.I)
        if not m:
            raise Fail(f"{path}: no .subckt {cell}")
        if not re.search(r"g5v0d10v5", text):
            raise Fail(f"{path}: no g5v0d10v5 device extracted")
        self.cell, self.path, self.ports, self.text = cell, path, m.group(1).split(), text


class Ctx:
    """One audit run: the file, its corner and thresholds, a run folder of its own, the
    netlists it extracted, and (optional) a memo of finished decks by content, which a test
    shares between an audit and the audits of damaged copies (the same deck text gives the same
    waves; a copy whose damage changes a deck simulates it afresh)."""

    def __init__(self, lib, corner, th, workdir: Path, memo: dict | None = None):
        self.lib, self.corner, self.th, self.workdir = lib, corner, th, Path(workdir).resolve()
        self.memo = memo if memo is not None else {}
        self._nets, self._lock = {}, threading.Lock()
        self._cell_locks = {}
        self.decks = 0          # decks simulated by this run (not from the memo)
        self.seconds = 0.0      # ngspice wall time of those decks
        self.full_models = False    # True: the kit's whole model library, not kit_models' cut
        self._models = None

    def models(self) -> str:
        """The deck line that loads the corner's models."""
        with self._lock:
            if self.full_models:
                return f".lib {Path(os.environ['PDK_ROOT']) / KIT_LIBRARY} {self.corner['models']}"
            if self._models is None:
                path = kit_models(self.corner["models"], self.workdir / "models" / f"{self.corner['models']}.spice")
                self._models = (path, path.read_text())
            return f".include {self._models[0]}"

    def netlist(self, cell: str) -> Netlist:
        """The cell's simulation netlist, extracted by this run from build/gds/<cell>.gds."""
        from driverows.build import cell_gds
        with self._lock:
            lock = self._cell_locks.setdefault(cell, threading.Lock())
        with lock:
            if cell not in self._nets:
                gds = cell_gds(cell)
                if not gds.is_file():
                    raise Fail(f"{gds} missing: run `make` first")
                # a memo shared between runs keeps the first run's extraction of the same GDS
                key = ("netlist", cell, str(gds), gds.stat().st_mtime_ns)
                got = self.memo.get(key)
                if got is None or not got.path.is_file():
                    d = self.workdir / "ext" / cell
                    if d.exists():
                        shutil.rmtree(d)
                    d.mkdir(parents=True)
                    got = self.memo[key] = Netlist(cell, sim_netlist(gds, cell, d))
                self._nets[cell] = got
            return self._nets[cell]


class Deck:
    """One transient (or operating point) in one ngspice process."""

    def __init__(self, name: str):
        self.name, self.lines, self.saves, self.nets = name, [], [], []

    def add(self, line: str):
        self.lines.append(line)

    def save(self, *vecs: str):
        self.saves += [v for v in vecs if v not in self.saves]

    def inst(self, net: Netlist, name: str, conn: dict[str, str]):
        missing = [p for p in net.ports if p not in conn]
        extra = [p for p in conn if p not in net.ports]
        if missing or extra:
            raise Fail(f"{net.cell}: ports not connected {missing}, unknown {extra}")
        if net not in self.nets:
            self.nets.append(net)
        self.add(f"X{name} " + " ".join(conn[p] for p in net.ports) + f" {net.cell}")


KIT_LIBRARY = Path("sky130A") / "libs.tech" / "combined" / "sky130.lib.spice"
DEVICES = re.compile(r"sky130_fd_pr__[np]fet_g5v0d10v5$")   # the only devices our cells' netlists hold


def kit_models(section: str, out: Path) -> Path:
    """The kit's model library section `section` with its .include tree expanded and cut to
    what a g5v0d10v5 netlist reads: every top-level .param card (with its '+' lines) and the
    .subckt blocks of the g5v0d10v5 FETs (which carry their own binned .model cards), and the
    .option cards (the kit's geometry is in um: `.option scale=1.0u`), verbatim.
    Loading it takes ngspice well under a second where the whole library takes 3-4 s; the
    tests hold one cell's audit through it equal to the audit through the whole library."""
    root = Path(os.environ["PDK_ROOT"]) / KIT_LIBRARY
    keep, state = [], {"sub": None, "param": False}

    def walk(path: Path, only=None):
        inside = only is None
        for line in path.read_text(errors="replace").splitlines():
            tok = line.split()
            head = tok[0].lower() if tok else ""
            if only is not None:
                if head == ".lib" and tok[1:2] == [only]:
                    inside = True
                    continue
                if inside and head == ".endl":
                    return
            if not inside:
                continue
            if head == ".include" and state["sub"] is None:
                walk((path.parent / tok[1].strip("\"'")).resolve())
                continue
            if head == ".subckt":
                state["sub"] = tok[1] if len(tok) > 1 else ""
            if state["sub"] is not None:
                if DEVICES.match(state["sub"]):
                    keep.append(line)
                if head == ".ends":
                    state["sub"] = None
                continue
            if head in (".param", ".option", ".options"):
                state["param"] = True
                keep.append(line)
            elif head.startswith("+") and state["param"]:
                keep.append(line)
            elif head and not head.startswith("*"):
                state["param"] = False
        if only is not None:
            raise Fail(f"{root}: no section .lib {only}")

    walk(root, section)
    found = {ln.split()[1] for ln in keep if ln.split()[:1] == [".subckt"]}
    if len(found) != 2:
        raise Fail(f"{root} section {section}: g5v0d10v5 subcircuits found {sorted(found)}")
    out.parent.mkdir(parents=True, exist_ok=True)
    tmp = out.with_suffix(".tmp")
    tmp.write_text(f"* {root} .lib {section}, cut to the g5v0d10v5 FETs by checks/libaudit/spice.py\n"
                   + "\n".join(keep) + "\n")
    tmp.replace(out)
    return out


def _deck_text(ctx: Ctx, deck: Deck, analyses: dict, folder: Path, control=None) -> str:
    c = ctx.corner
    out = [f"* libaudit {deck.name}: {c['name']}", ctx.models()]
    out += [f".include {n.path}" for n in deck.nets]
    out += [f".temp {c['temp']:g}", *deck.lines, ".control", "set num_threads=1", "set filetype=binary"]
    if deck.saves:
        out.append("save " + " ".join(deck.saves))
    out += list(control or [])
    for label, analysis in analyses.items():
        out += [analysis, f"write {folder / (label + '.raw')} " + " ".join(deck.saves)]
    return "\n".join(out + ["quit", ".endc", ".end", ""])


def run(ctx: Ctx, deck: Deck, analyses: dict[str, str], control=None) -> dict[str, "Waves"]:
    """Simulate (or take from the memo) each analysis ({label: 'op' | 'tran ...'}) of one deck in
    one process: {label: saved vectors by name (v(node), i(source), time)}, and under the key
    'log' ngspice's printed output. `control`: lines of ngspice control language run before the
    analyses (a search that prints its result: parse it from 'log'). A non-zero exit, a missing
    raw file, a log line of trouble or a saved vector missing is a Fail, never a result."""
    d = ctx.workdir / "sim" / deck.name
    text = _deck_text(ctx, deck, analyses, d, control)
    model_text = ctx._models[1] if ctx._models else "full"
    # the memo is keyed by content, not by where the run keeps its files
    key_text = text
    for n in deck.nets:
        key_text = key_text.replace(str(n.path), f"<netlist {n.cell}>")
    key = hashlib.sha256((key_text.replace(str(ctx.workdir), "<run>") + model_text
                          + "".join(n.text for n in deck.nets)).encode()).hexdigest()
    hit = ctx.memo.get(key)
    if hit is not None:
        return hit
    if d.exists():
        shutil.rmtree(d)
    d.mkdir(parents=True)
    shutil.copy(Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "ngspice" / "spinit", d / ".spiceinit")
    (d / "deck.cir").write_text(text)
    env = dict(os.environ, OMP_NUM_THREADS="1", OMP_WAIT_POLICY="PASSIVE")
    t0 = time.monotonic()
    code, out = tools.run(["ngspice", "-b", "deck.cir"], cwd=d, env=env, merge=True)
    ctx.seconds += time.monotonic() - t0
    (d / "ngspice.out").write_text(out)
    bad = TROUBLE.search(out)
    raws = {label: d / f"{label}.raw" for label in analyses}
    lost = [str(r.name) for r in raws.values() if not r.is_file()]
    if code != 0 or lost or bad:
        tail = "\n".join(out.splitlines()[-12:])
        raise Fail(f"ngspice {deck.name} ({ctx.corner['name']}): exit {code}"
                   f"{', no ' + ' '.join(lost) if lost else ''}{', ' + bad.group(0) if bad else ''} (see {d})\n{tail}")
    got = {"log": out}
    for label, raw in raws.items():
        w = read_raw(raw)
        missing = [s for s in deck.saves if s not in w]
        if missing:
            raise Fail(f"ngspice {deck.name}: vectors {missing[:4]} not in {raw}")
        got[label] = w
    ctx.memo[key] = got
    ctx.decks += 1
    return got


