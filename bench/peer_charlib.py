"""Run CharLib's own command line (`charlib run CONFIG_DIR`) in the peer venv, with two shims
around PySpice's ngspice-shared simulator, nothing else changed. Run with build/peer-venv/bin/python.

1. Measures. CharLib 1.0.0 reads each trial's `.meas` results as vectors of the returned
   analysis (`result['prop_in_out']`); the PySpice fork its README installs from git provides
   them, the PyPI PySpice 1.5 does not (ngspice computes them, but they only appear in its
   stdout: every trial then ends in `IndexError: prop_in_out`). The shim copies the
   "name = value" lines that ngspice prints under "Measurements for ..." into the result.
2. One fresh libngspice state per simulation. In one libngspice instance every further
   ngSpice_Circ (circuit load) of a deck that reads the combined sky130 models takes longer
   than the one before (here 10, 33, 56, 89 s, with or without `remcirc`; a known growth of
   ngspice-shared across loads), which makes CharLib's 99 loads take hours. Each simulation
   runs in a forked child of the process that has not loaded any circuit; the child sends
   back the measures and the vectors (as plain arrays, re-wrapped with their units here).
"""
import os
import pickle
import re
import sys

import numpy as np
from PySpice.Spice.NgSpice import Simulation
from PySpice.Probe.WaveForm import WaveForm
from PySpice.Unit import u_A, u_Hz, u_s, u_V

_orig_run = Simulation.NgSpiceSharedCircuitSimulator._run
_MEAS = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)(?:\s|$)")


def _measures(stdout):
    out, inside = {}, False
    for line in stdout.splitlines():
        if line.strip().startswith("Measurements for"):
            inside = True
            continue
        m = _MEAS.match(line) if inside else None
        if m:
            out[m.group(1).lower()] = float(m.group(2))
    return out


class Result:
    """What CharLib reads from an analysis: vectors as attributes or items, measures as items."""

    def __init__(self, vectors, measures):
        self._items = {**vectors, **measures}

    def __getitem__(self, name):
        try:
            return self._items[name]
        except KeyError:
            try:
                return self._items[name.lower()]
            except KeyError:
                raise IndexError(name) from None

    def __getattr__(self, name):
        if name.startswith("_"):
            raise AttributeError(name)
        try:
            return self[name]
        except IndexError:
            raise AttributeError(name) from None


def _child(self, analysis_method, args, kwargs):
    analysis = _orig_run(self, analysis_method, *args, **kwargs)
    vec = {}
    for unit, group in (("V", analysis.nodes), ("A", analysis.branches)):
        for k, v in group.items():
            vec[k] = (unit, np.array(v.as_ndarray()))
    for k, unit in (("frequency", "Hz"), ("time", "s")):
        try:
            vec[k] = (unit, np.array(getattr(analysis, k).as_ndarray()))
        except AttributeError:
            pass
    return vec, _measures(self._ngspice_shared.stdout)


def _run_forked(self, analysis_method, *args, **kwargs):
    r, w = os.pipe()
    pid = os.fork()
    if pid == 0:   # child: run, send, leave without Python's exit handlers
        os.close(r)
        try:
            payload = ("ok", _child(self, analysis_method, args, kwargs))
        except BaseException as exc:   # noqa: BLE001 - handed to the parent as is
            payload = ("error", f"{type(exc).__name__}: {exc}")
        with os.fdopen(w, "wb") as f:
            pickle.dump(payload, f)
        os._exit(0)
    os.close(w)
    with os.fdopen(r, "rb") as f:
        data = f.read()
    os.waitpid(pid, 0)
    status, payload = pickle.loads(data)
    if status != "ok":
        raise NameError(f"simulation failed in the child: {payload}")
    vectors, measures = payload
    units = {"V": u_V, "A": u_A, "Hz": u_Hz, "s": u_s}
    wrapped = {k: WaveForm.from_unit_values(k, units[u](a)) for k, (u, a) in vectors.items()}
    return Result(wrapped, measures)


Simulation.NgSpiceSharedCircuitSimulator._run = _run_forked

if __name__ == "__main__":
    from charlib.characterizer.run import main
    sys.argv = ["charlib"] + sys.argv[1:]
    sys.exit(main())
