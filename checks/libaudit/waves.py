"""Raw waveforms and the measures the audit takes on them (numpy only, nothing from driverows):
ngspice's binary raw files, PWL text, threshold crossings, integrals, and an edge's delay and
transition by the header's thresholds."""
from __future__ import annotations

import re
from pathlib import Path

import numpy as np

from .libread import Fail

SWING = 0.8     # an output edge moves at least this share of its supply across its window (rail to rail)

class Waves(dict):
    """Vectors by name, any case (ngspice writes them in lower case)."""

    def __getitem__(self, name):
        return dict.__getitem__(self, name.lower())

    def __contains__(self, name):
        return dict.__contains__(self, name.lower())


def read_raw(path: Path) -> dict[str, np.ndarray]:
    data = path.read_bytes()
    k = data.find(b"Binary:\n")
    if k < 0:
        raise Fail(f"{path}: not a binary raw file")
    head = data[:k].decode(errors="replace").splitlines()
    nvar = npts = None
    names, invars = [], False
    for ln in head:
        if ln.startswith("No. Variables:"):
            nvar = int(ln.split(":")[1])
        elif ln.startswith("No. Points:"):
            npts = int(ln.split(":")[1])
        elif ln.startswith("Flags:") and "complex" in ln:
            raise Fail(f"{path}: complex data")
        elif ln.startswith("Variables:"):
            invars = True
        elif invars and ln.strip():
            names.append(ln.split()[1].lower())
    if nvar is None or npts is None or len(names) != nvar:
        raise Fail(f"{path}: bad header")
    arr = np.frombuffer(data[k + 8:k + 8 + 8 * nvar * npts], dtype="<f8")
    if arr.size != nvar * npts:
        raise Fail(f"{path}: truncated ({arr.size} of {nvar * npts} values)")
    arr = arr.reshape(npts, nvar)
    out = Waves()
    for j, nm in enumerate(names):
        m = re.fullmatch(r"(.+)#branch", nm)
        if m:
            nm = f"i({m.group(1)})"
        elif not (nm.startswith(("v(", "i(")) or nm == "time"):
            nm = f"v({nm})"
        out[nm] = arr[:, j].copy()
    return out


def pwl(v0: float, edges: list[tuple[float, float, float]]) -> str:
    """PWL text (seconds, volts) from edges (t50, new level, full ramp): linear ramps centred on t50."""
    pts, v = [(0.0, v0)], v0
    for t50, vn, ramp in edges:
        a, b = t50 - ramp / 2, t50 + ramp / 2
        if a <= pts[-1][0]:
            raise Fail(f"pwl edges overlap at {t50:g}")
        pts += [(a, v), (b, vn)]
        v = vn
    return "PWL(" + " ".join(f"{t:.9g} {x:.6g}" for t, x in pts) + ")"


# ---- measures on the waves ----
def crossings(t, v, level, direction, t0, t1):
    """Times v crosses level in [t0, t1] going up (direction > 0) or down, linear between points."""
    idx = np.nonzero((t >= t0) & (t <= t1))[0]
    if idx.size < 2:
        return []
    tt, vv = t[idx[0]:idx[-1] + 1], v[idx[0]:idx[-1] + 1] - level
    k = np.nonzero((vv[:-1] < 0) & (vv[1:] >= 0))[0] if direction > 0 else \
        np.nonzero((vv[:-1] > 0) & (vv[1:] <= 0))[0]
    return [float(tt[j] + (tt[j + 1] - tt[j]) * (-vv[j]) / (vv[j + 1] - vv[j])) for j in k]


def at(t, v, tq):
    return float(np.interp(tq, t, v))


def integral(t, y, t0, t1):
    m = (t > t0) & (t < t1)
    tt = np.concatenate(([t0], t[m], [t1]))
    yy = np.concatenate(([np.interp(t0, t, y)], y[m], [np.interp(t1, t, y)]))
    return float(np.sum((yy[1:] + yy[:-1]) * np.diff(tt)) / 2)


def edge(t, vin, vout, v_in, v_out, t0, t1, th):
    """The output edge that the input edge in [t0, t1] causes: direction (+1 rise, -1 fall),
    delay (input crossing its threshold to the output's last crossing of its own) and
    transition (the last slew-threshold crossings), in seconds; None when the output did not
    switch rail to rail (by less than SWING of its supply)."""
    o0, o1 = at(t, vout, t0), at(t, vout, t1)
    if abs(o1 - o0) < SWING * v_out:
        return None
    d = 1 if o1 > o0 else -1
    din = 1 if at(t, vin, t1) > at(t, vin, t0) else -1
    ti = crossings(t, vin, th["in"] * v_in, din, t0, t1)
    to = crossings(t, vout, th["out"] * v_out, d, t0, t1)
    lo, hi = th["slew_lo"] * v_out, th["slew_hi"] * v_out
    t_lo = crossings(t, vout, lo, d, t0, t1)
    t_hi = crossings(t, vout, hi, d, t0, t1)
    if not (ti and to and t_lo and t_hi):
        raise Fail("edge: a threshold crossing is missing")
    tr = (t_hi[-1] - t_lo[-1]) * d / th["derate"]
    return {"dir": d, "delay": to[-1] - ti[0], "trans": tr, "t_out": to[-1], "t_in": ti[0]}
