"""The audit's own Liberty reader: a generic group parser (groups, simple and complex
attributes), tables with bilinear interpolation, `when` expressions, and the header's
thresholds. Shares no code with driverows.characterise (whose writer made the files) and
imports nothing from driverows, so bench/state_figures.py can use it too."""
from __future__ import annotations

import datetime
import hashlib
import re
from pathlib import Path

import numpy as np


class Fail(RuntimeError):
    """Input the audit cannot read or a bench it cannot run: one message, exit 2."""


def parse_corner(name: str) -> dict:
    m = re.fullmatch(r"(tt|ss|ff)_(n?)(\d+)C_(\d)v(\d\d)(?:_lv(\d)v(\d\d))?", name)
    if not m:
        raise Fail(f"cannot read corner name {name!r}")
    temp = int(m.group(3)) * (-1 if m.group(2) else 1)
    vdd = int(m.group(4)) + int(m.group(5)) / 100.0
    lv = None
    if m.group(6):
        lv = int(m.group(6)) + int(m.group(7)) / 100.0
    return {"name": name, "models": m.group(1), "temp": temp, "vdd": vdd, "lv": lv}




class Group:
    def __init__(self, kind: str, args: list[str]):
        self.kind = kind
        self.args = args
        self.attrs: dict[str, list] = {}
        self.children: list[Group] = []

    def attr(self, name, default=None):
        v = self.attrs.get(name)
        return v[-1] if v else default

    def groups(self, kind, arg=None):
        return [g for g in self.children if g.kind == kind and (arg is None or (g.args and g.args[0] == arg))]

    def group(self, kind, arg=None):
        gs = self.groups(kind, arg)
        return gs[0] if gs else None


_TOKEN = re.compile(r'"(?:[^"\\]|\\.)*"|[{}();:,]|[^\s{}();:,"]+')


def _unq(t: str) -> str:
    return t[1:-1] if len(t) >= 2 and t[0] == '"' and t[-1] == '"' else t


def parse_liberty(path: Path) -> Group:
    text = path.read_text()
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"\\[ \t]*\r?\n", " ", text)
    toks = _TOKEN.findall(text)
    root = Group("<root>", [])
    stack = [root]
    i, n = 0, len(toks)
    while i < n:
        t = toks[i]
        if t == "}":
            stack.pop()
            if not stack:
                raise Fail(f"{path}: unbalanced '}}' at token {i}")
            i += 1
            continue
        if t == ";":
            i += 1
            continue
        if i + 1 >= n:
            break
        nxt = toks[i + 1]
        if nxt == ":":
            j = i + 2
            vals = []
            while j < n and toks[j] not in (";", "}"):
                vals.append(_unq(toks[j]))
                j += 1
            stack[-1].attrs.setdefault(t, []).append(" ".join(vals))
            i = j + 1 if j < n and toks[j] == ";" else j
        elif nxt == "(":
            j = i + 2
            args = []
            while j < n and toks[j] != ")":
                if toks[j] != ",":
                    args.append(_unq(toks[j]))
                j += 1
            j += 1  # past ')'
            if j < n and toks[j] == "{":
                g = Group(t, args)
                stack[-1].children.append(g)
                stack.append(g)
                j += 1
            else:
                stack[-1].attrs.setdefault(t, []).append(args)
                if j < n and toks[j] == ";":
                    j += 1
            i = j
        else:
            raise Fail(f"{path}: cannot parse near token {i}: {' '.join(toks[i:i + 8])}")
    if len(stack) != 1:
        raise Fail(f"{path}: {len(stack) - 1} group(s) not closed (truncated file?)")
    libs = root.groups("library")
    if len(libs) != 1:
        raise Fail(f"{path}: expected one library group, found {len(libs)}")
    return libs[0]


def _floats(s: str) -> list[float]:
    return [float(x) for x in s.replace(",", " ").split()]


class Table:
    def __init__(self, g: Group):
        self.group = g
        i1 = g.attr("index_1")
        i2 = g.attr("index_2")
        vals = g.attr("values")
        if i1 is None or vals is None:
            raise Fail(f"table {g.kind} without index_1 or values")
        self.x = _floats(i1[0])
        self.y = _floats(i2[0]) if i2 is not None else None
        rows = [_floats(r) for r in vals]
        if self.y is None:
            flat = [v for r in rows for v in r]
            if len(flat) != len(self.x):
                raise Fail(f"1-D table {g.kind}: {len(flat)} values for {len(self.x)} indices")
            self.v = np.array(flat)
        else:
            self.v = np.array(rows)
            if self.v.shape != (len(self.x), len(self.y)):
                raise Fail(f"table {g.kind}: shape {self.v.shape} vs indices {len(self.x)}x{len(self.y)}")

    @staticmethod
    def _seg(ax, q):
        # segment for linear interpolation / extrapolation
        k = int(np.searchsorted(ax, q)) - 1
        k = max(0, min(k, len(ax) - 2))
        f = (q - ax[k]) / (ax[k + 1] - ax[k])
        return k, f

    def at(self, a: float, b: float | None = None) -> float:
        if self.y is None:
            if len(self.x) == 1:
                return float(self.v[0])
            k, f = self._seg(self.x, a)
            return float(self.v[k] * (1 - f) + self.v[k + 1] * f)
        i, fi = self._seg(self.x, a)
        j, fj = self._seg(self.y, b)
        v = self.v
        return float(v[i, j] * (1 - fi) * (1 - fj) + v[i + 1, j] * fi * (1 - fj)
                     + v[i, j + 1] * (1 - fi) * fj + v[i + 1, j + 1] * fi * fj)


class Lib:
    def __init__(self, path: Path):
        self.path = path
        self.root = parse_liberty(path)
        self.sha = hashlib.sha256(path.read_bytes()).hexdigest()[:12]
        self.mtime = datetime.datetime.fromtimestamp(path.stat().st_mtime).strftime("%Y-%m-%d %H:%M:%S")
        self.cells = {g.args[0]: g for g in self.root.groups("cell")}

    def hdr(self, name: str) -> float:
        v = self.root.attr(name)
        if v is None:
            raise Fail(f"{self.path.name}: no {name} in the library header")
        return float(v)

    def cell(self, name: str) -> Group:
        if name not in self.cells:
            raise Fail(f"{self.path.name}: no cell {name}")
        return self.cells[name]

    def pin(self, cell: str, pin: str) -> Group:
        c = self.cell(cell)
        p = c.group("pin", pin)
        if p is None:
            raise Fail(f"{self.path.name}: cell {cell} has no pin {pin}")
        return p


# `when` expressions: ! & | ^ ( ) * + ' 0 1, identifiers
def when_eval(expr: str, values: dict[str, int]) -> bool | None:
    toks = re.findall(r"[A-Za-z_][A-Za-z0-9_\[\]]*|[!&|^()*+'01~]", expr)
    pos = [0]

    def peek():
        return toks[pos[0]] if pos[0] < len(toks) else None

    def take():
        t = toks[pos[0]]
        pos[0] += 1
        return t

    def p_or():
        v = p_xor()
        while peek() in ("|", "+"):
            take()
            w = p_xor()
            v = None if v is None or w is None else (v or w)
        return v

    def p_xor():
        v = p_and()
        while peek() == "^":
            take()
            w = p_and()
            v = None if v is None or w is None else (v != w)
        return v

    def p_and():
        v = p_un()
        while peek() in ("&", "*") or (peek() not in (None, "|", "+", "^", ")", "'")):
            if peek() in ("&", "*"):
                take()
            w = p_un()
            v = None if v is None or w is None else (v and w)
        return v

    def p_un():
        t = peek()
        if t in ("!", "~"):
            take()
            v = p_un()
            return None if v is None else (not v)
        if t == "(":
            take()
            v = p_or()
            if take() != ")":
                raise Fail(f"when {expr!r}: missing ')'")
        elif t in ("0", "1"):
            take()
            v = t == "1"
        elif t is None:
            raise Fail(f"when {expr!r}: ends early")
        else:
            take()
            v = bool(values[t]) if t in values else None
        while peek() == "'":
            take()
            v = None if v is None else (not v)
        return v

    v = p_or()
    if pos[0] != len(toks):
        raise Fail(f"when {expr!r}: cannot read past token {pos[0]}")
    return v


def pick_when(groups: list[Group], state: dict[str, int]):
    """Split groups into (matching `when` groups for this state, default groups without `when`)."""
    match, default = [], []
    for g in groups:
        w = g.attr("when")
        if w is None:
            default.append(g)
        elif when_eval(w, state) is True:
            match.append(g)
    return match, default



def thresholds(lib: Lib) -> dict:
    """The delay and slew thresholds of the file's header (fractions) and its slew derate;
    rise and fall thresholds must agree (the benches use one of each)."""
    th = {"in": lib.hdr("input_threshold_pct_rise") / 100, "out": lib.hdr("output_threshold_pct_rise") / 100,
          "slew_lo": lib.hdr("slew_lower_threshold_pct_rise") / 100,
          "slew_hi": lib.hdr("slew_upper_threshold_pct_rise") / 100}
    for a, b in (("input_threshold_pct_fall", "in"), ("output_threshold_pct_fall", "out"),
                 ("slew_lower_threshold_pct_fall", "slew_lo"), ("slew_upper_threshold_pct_fall", "slew_hi")):
        if abs(lib.hdr(a) / 100 - th[b]) > 1e-9:
            raise Fail(f"{lib.path.name}: {a} differs from its rise counterpart; the audit assumes equal")
    if not 0 <= th["slew_lo"] < th["slew_hi"] <= 1:
        raise Fail(f"{lib.path.name}: slew thresholds {th['slew_lo']}-{th['slew_hi']} out of order")
    derate = lib.root.attr("slew_derate_from_library")
    th["derate"] = float(derate) if derate is not None else 1.0
    return th


def ramp_of(trans: float, th: dict) -> float:
    """The full 0-100 % linear ramp of a Liberty transition (the library's slew derate applied)."""
    return trans * th["derate"] / (th["slew_hi"] - th["slew_lo"])


def corner_of(lib: Lib) -> dict:
    """The corner a file states: the model section from its operating_conditions name (the one
    thing the file names rather than gives as a number: tt, ss, ff), the temperature and every
    supply from nom_temperature and voltage_map; the name's own figures must agree with them."""
    oc = lib.root.groups("operating_conditions")
    if len(oc) != 1 or not oc[0].args:
        raise Fail(f"{lib.path.name}: expected one operating_conditions group, found {len(oc)}")
    c = parse_corner(oc[0].args[0])
    supplies = {}
    for args in lib.root.attrs.get("voltage_map", []):
        if not isinstance(args, list) or len(args) != 2:
            raise Fail(f"{lib.path.name}: voltage_map {args!r} is not (name, volts)")
        supplies[args[0]] = float(args[1])
    temp = lib.hdr("nom_temperature")
    if "VPWR" not in supplies or abs(supplies["VPWR"] - c["vdd"]) > 1e-9 or abs(temp - c["temp"]) > 1e-9 \
            or (c["lv"] is not None and abs(supplies.get("LVPWR", -1) - c["lv"]) > 1e-9):
        raise Fail(f"{lib.path.name}: operating_conditions {c['name']} disagrees with voltage_map {supplies} / "
                   f"nom_temperature {temp}")
    return {**c, "temp": temp, "supplies": supplies}
