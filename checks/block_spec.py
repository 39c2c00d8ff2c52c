"""A routed block's timing specification (block/<design>/spec.yaml) against everything that
states the same figures elsewhere:

- the block's SDC (the flow's SDC_FILE): create_clock -name/-period on one port, set_input_delay
  / set_output_delay -clock on every input but the clock / every output, set_input_transition,
  set_driving_cell, set_load on every output, set_timing_derate, set_max_transition /
  set_max_capacitance / set_max_fanout on the design, current_design. Any other line, or one of
  these in a form this module does not read (per-port values, -min/-max, -rise/-fall, -clock/-data
  derates, Tcl variables), is an error: an SDC that cannot be read is never half compared;
- the derates and limits the platform and the flow set: set_timing_derate / set_max_* lines of
  the platform's Tcl (platform/drvhv/*.tcl: ORFS sources derate.tcl after the SDC), the block's
  own Tcl (block/<design>/*.tcl), OpenROAD-flow-scripts' scripts ($FLOW_HOME/scripts) and the
  sign-off's STA script (checks/block.py, where any such command is an error: it is written by
  Python and not read here);
- the Liberty headers of every corner file: default_max_transition / default_max_capacitance /
  default_max_fanout (the library-wide limits), time_unit and capacitive_load_unit (the SDC's
  numbers are in the Liberty's units), the library and operating-conditions names (the corner
  each file is); a library-wide derate there (ocv_derate, k-factors) is an error;
- the flow's corner-RC pairs: the corner the flow places and routes at (the Liberty of LIB_FILES,
  platform/drvhv/config.mk with the block's ADDITIONAL_LIBS) takes the OpenRCX rules the flow
  extracts 6_final.spef with (RCX_RULES); every corner's rules are the kit's rules of that
  flavour for the RC corner its process takes (PAIRING: tt <-> nom, ss <-> max, ff <-> min) and
  it is signed off for the checks its process is for (CHECKS: setup at tt and ss, hold at tt
  and ff);
  a block with level shifters (an lv Liberty in the flow's LIB_FILES) lists one lv Liberty of
  each corner, a block without lists none; the spec holds a corner of each process.

A derate or limit set in several places must be the spec's value in every one of them (one set
tighter than the spec is a mismatch too: the spec states the one figure the block is held to);
every corner's Liberty states the library-wide limits (a Liberty without one has none at that
corner); a figure set nowhere is the tool's default (derate 1.0, no limit, an ideal 0 ns input
edge, no load). Numbers are compared exactly, as read (10 and 10.0 are equal, 10.001 is not).

The spec (block/<design>/spec.yaml; times in the Liberty's time unit, capacitance in its
capacitance unit):
    clock: {name, port, period}
    input_delay, output_delay, input_transition, load: numbers
    driving_cell: null or {lib_cell, pin}
    derates: {early: {cell_delay, net_delay, cell_check}, late: {...}}
    limits: {max_transition, max_capacitance, max_fanout}: a number or null (none set)
    units: {time: 1ns, capacitance: 1pf}          (as the Liberty writes them)
    corners: {<corner, e.g. ss_100C_3v30>: {liberty: [files, relative to the repository or
              absolute], rcx_rules: kit file ($PDK_ROOT expanded), checks: [setup|hold, ...]}}

For the block sign-off: corners(design) -> [Corner(corner, liberty, rcx_rules, checks)], in the
spec's order: corner the Liberty corner name (tt_025C_3v30), liberty a tuple of absolute Paths
(the corner's file and, where the block uses level shifters, their file at that corner: read
them all), rcx_rules the absolute Path of the kit's OpenRCX rules file to extract that corner's
SPEF with (Corner.rc is its RC corner: nom / max / min), checks a tuple of "setup" / "hold".
problems(design) -> [(field, text)] is the comparison; an empty list is a match.

Usage: python -m checks.block_spec DESIGN [--spec FILE] [--sdc FILE] [--platform DIR]
       exit 0: the spec matches; 1: mismatches, one line per field; 2: a file cannot be read.
"""
import argparse
import math
import os
import re
import sys
from collections import namedtuple
from pathlib import Path

import yaml

from driverows import ROOT, DriverowsError, command
from driverows.rules import load_yaml_unique

BLOCK_DIR = ROOT / "block"
PLATFORM_DIR = ROOT / "platform" / "drvhv"
SIGNOFF_SCRIPT = ROOT / "checks" / "block.py"
# the RC corner each process corner is extracted with, and what is timed there: setup where cells
# and wires are slowest (ss, max RC), hold where they are fastest (ff, min RC), both at tt with nom
PAIRING = {"tt": "nom", "ss": "max", "ff": "min"}
CHECKS = {"tt": ("setup", "hold"), "ss": ("setup",), "ff": ("hold",)}
DERATE_KINDS = ("cell_delay", "net_delay", "cell_check")
LIMITS = ("max_transition", "max_capacitance", "max_fanout")
CORNER_NAME = re.compile(r"(tt|ss|ff)_n?\d+C_\dv\d\d")
RULES_NAME = re.compile(r"rules\.openrcx\.(\w+)\.(nom|max|min)\.(\w+)")
TCL_SETTERS = re.compile(r"\b(set_timing_derate|set_max_transition|set_max_capacitance|set_max_fanout)\s+[-\d.{$\[]")


class Corner(namedtuple("Corner", "corner liberty rcx_rules checks")):
    @property
    def rc(self):
        return RULES_NAME.fullmatch(self.rcx_rules.name).group(2)


# ---- the spec --------------------------------------------------------------------------------

def spec_path(design):
    return BLOCK_DIR / design / "spec.yaml"


def _number(v, where, none=False):
    if v is None and none:
        return None
    if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
        raise DriverowsError(f"{where} is {v!r}, not a number")
    return float(v)


def _keys(d, keys, where):
    if not isinstance(d, dict) or set(d) != set(keys):
        got = sorted(d) if isinstance(d, dict) else type(d).__name__
        raise DriverowsError(f"{where}: want the keys {list(keys)}, got {got}")
    return d


def _text(v, where):
    if not isinstance(v, str) or not v.strip():
        raise DriverowsError(f"{where} is {v!r}, not a name")
    return v


def load_spec(path):
    """The spec as a checked dict (numbers as floats), or a DriverowsError naming the file and
    the key: a missing file, YAML that does not parse, a key missing or unknown, a value of the
    wrong kind."""
    path = Path(path)
    if not path.is_file():
        raise DriverowsError(f"{path}: no timing spec")
    try:
        raw = load_yaml_unique(path.read_text())
    except yaml.YAMLError as exc:
        raise DriverowsError(f"{path}: not YAML ({str(exc).splitlines()[0]})") from None
    w = str(path)
    _keys(raw, ("clock", "input_delay", "output_delay", "input_transition", "driving_cell", "load", "derates",
                "limits", "units", "corners"), w)
    clock = _keys(raw["clock"], ("name", "port", "period"), f"{w} clock")
    spec = {"clock": {"name": _text(clock["name"], f"{w} clock.name"), "port": _text(clock["port"], f"{w} clock.port"),
                      "period": _number(clock["period"], f"{w} clock.period")}}
    for k in ("input_delay", "output_delay", "input_transition", "load"):
        spec[k] = _number(raw[k], f"{w} {k}")
    dc = raw["driving_cell"]
    if dc is not None:
        _keys(dc, ("lib_cell", "pin"), f"{w} driving_cell")
        dc = {k: _text(dc[k], f"{w} driving_cell.{k}") for k in ("lib_cell", "pin")}
    spec["driving_cell"] = dc
    _keys(raw["derates"], ("early", "late"), f"{w} derates")
    spec["derates"] = {el: {k: _number(_keys(raw["derates"][el], DERATE_KINDS, f"{w} derates.{el}")[k],
                                       f"{w} derates.{el}.{k}") for k in DERATE_KINDS} for el in ("early", "late")}
    _keys(raw["limits"], LIMITS, f"{w} limits")
    spec["limits"] = {k: _number(raw["limits"][k], f"{w} limits.{k}", none=True) for k in LIMITS}
    _keys(raw["units"], ("time", "capacitance"), f"{w} units")
    spec["units"] = {k: _text(raw["units"][k], f"{w} units.{k}") for k in ("time", "capacitance")}
    if not isinstance(raw["corners"], dict) or not raw["corners"]:
        raise DriverowsError(f"{w} corners: want a mapping of corner names, got {raw['corners']!r}")
    spec["corners"] = {}
    for name, c in raw["corners"].items():
        cw = f"{w} corners.{name}"
        if not isinstance(name, str) or not CORNER_NAME.fullmatch(name):
            raise DriverowsError(f"{cw}: not a corner name (tt|ss|ff_<temp>C_<v>v<vv>)")
        _keys(c, ("liberty", "rcx_rules", "checks"), cw)
        if not isinstance(c["liberty"], list) or not c["liberty"]:
            raise DriverowsError(f"{cw}.liberty: want a list of Liberty files, got {c['liberty']!r}")
        if not isinstance(c["checks"], list) or not c["checks"] or set(c["checks"]) - {"setup", "hold"}:
            raise DriverowsError(f"{cw}.checks: want a list of setup / hold, got {c['checks']!r}")
        spec["corners"][name] = {"liberty": [_file(_text(p, f"{cw}.liberty"), f"{cw}.liberty") for p in c["liberty"]],
                                 "rcx_rules": _file(_text(c["rcx_rules"], f"{cw}.rcx_rules"), f"{cw}.rcx_rules"),
                                 "checks": tuple(c["checks"])}
    return spec


def _file(text, where):
    """A spec's file name as an absolute Path: $PDK_ROOT expanded, relative names from the
    repository root. A file that is not there is an error (the comparison cannot read it)."""
    if "$PDK_ROOT" in text or "${PDK_ROOT}" in text:
        if not os.environ.get("PDK_ROOT"):
            raise DriverowsError(f"{where}: PDK_ROOT is not set ({text})")
        text = text.replace("${PDK_ROOT}", os.environ["PDK_ROOT"]).replace("$PDK_ROOT", os.environ["PDK_ROOT"])
    if "$" in text:
        raise DriverowsError(f"{where}: {text}: only $PDK_ROOT is expanded")
    p = Path(text)
    p = (p if p.is_absolute() else ROOT / p).resolve()
    if not p.is_file():
        raise DriverowsError(f"{where}: {p} not found")
    return p


def corners(design, spec=None):
    """The block's sign-off corners from its spec: [Corner(corner, liberty, rcx_rules, checks)]."""
    s = load_spec(spec or spec_path(design))
    out = []
    for name, c in s["corners"].items():
        if not RULES_NAME.fullmatch(c["rcx_rules"].name):
            raise DriverowsError(f"{spec or spec_path(design)} corners.{name}.rcx_rules: {c['rcx_rules'].name} "
                                 f"is not a rules.openrcx.<kit>.<nom|max|min>.<flavour> file")
        out.append(Corner(name, tuple(c["liberty"]), c["rcx_rules"], c["checks"]))
    return out


# ---- Tcl (SDC and the platform's scripts) -------------------------------------------------------

def _joined(text):
    """(first line number, command) of each line of a text, backslash continuations joined."""
    buf, first = "", 0
    for n, line in enumerate(text.splitlines(), 1):
        if not buf:
            first = n
        if line.rstrip().endswith("\\"):
            buf += line.rstrip()[:-1] + " "
            continue
        yield first, (buf + line).strip()
        buf = ""
    if buf:
        yield first, buf.strip()


def tcl_lines(text, where):
    """(line number, command, words) of each command of a Tcl text: comments and blank lines
    dropped, backslash continuations joined, words split at blanks outside [] {} and "". A line
    with an unbalanced bracket or brace, or two commands (;), is an error naming where."""
    return [(n, cmd, _words(cmd, f"{where}:{n}")) for n, cmd in _joined(text) if cmd and not cmd.startswith("#")]


def _words(cmd, where):
    words, cur, depth, quote = [], "", 0, False
    for ch in cmd:
        if ch == '"' and not depth:
            quote = not quote
        elif ch in "[{" and not quote:
            depth += 1
        elif ch in "]}" and not quote:
            depth -= 1
            if depth < 0:
                break
        elif ch == ";" and not depth and not quote:
            raise DriverowsError(f"{where}: cannot read {cmd!r} (two commands on a line)")
        if ch.isspace() and not depth and not quote:
            if cur:
                words.append(cur)
            cur = ""
        else:
            cur += ch
    if depth or quote:
        raise DriverowsError(f"{where}: cannot read {cmd!r} (unbalanced brackets or quotes)")
    return words + ([cur] if cur else [])


def _target(word, where, cmd):
    """What an SDC object word names: 'inputs', ('inputs_but', port), 'outputs', 'design',
    ('port', name); anything else is an error."""
    t = re.sub(r"\s+", " ", word.strip())
    t = re.sub(r"\{\s*([\w\[\]]+)\s*\}", r"\1", t)
    forms = [(r"\[all_inputs\]", lambda m: "inputs"), (r"\[all_outputs\]", lambda m: "outputs"),
             (r"\[current_design\]", lambda m: "design"), (r"\[get_ports (\w+)\]", lambda m: ("port", m.group(1))),
             (r"\[delete_from_list \[all_inputs\] \[get_ports (\w+)\]\]", lambda m: ("inputs_but", m.group(1)))]
    for pat, what in forms:
        m = re.fullmatch(pat, t)
        if m:
            return what(m)
    raise DriverowsError(f"{where}: cannot read {cmd!r} (object {word!r})")


def _inputs(target):
    """Whether an object is the block's inputs (all of them, or all but one port: the clock)."""
    return target == "inputs" or (isinstance(target, tuple) and target[0] == "inputs_but")


def _options(words, flags, values, where, cmd):
    """A command's words as ({flag: True or its value}, [the other words]); a flag not listed is
    an error."""
    opts, rest, i = {}, [], 0
    while i < len(words):
        w = words[i]
        if w in flags:
            opts[w] = True
        elif w in values:
            if i + 1 == len(words):
                raise DriverowsError(f"{where}: cannot read {cmd!r} ({w} without its value)")
            opts[w] = words[i + 1]
            i += 1
        elif re.fullmatch(r"-[A-Za-z_]\w*", w):
            raise DriverowsError(f"{where}: cannot read {cmd!r} (option {w})")
        else:
            rest.append(w)
        i += 1
    return opts, rest


def _value(word, where, cmd):
    try:
        v = float(word)
    except ValueError:
        raise DriverowsError(f"{where}: cannot read {cmd!r} ({word!r} is not a number)") from None
    if not math.isfinite(v):
        raise DriverowsError(f"{where}: cannot read {cmd!r} ({word!r} is not a number)")
    return v


def _derate(words, where, cmd):
    """{(early|late, kind): value} of a set_timing_derate line (no -early/-late: both; no kind:
    cell and net delays, as OpenSTA)."""
    opts, rest = _options(words[1:], ("-early", "-late", "-cell_delay", "-net_delay", "-cell_check"), (), where, cmd)
    if len(rest) != 1:
        raise DriverowsError(f"{where}: cannot read {cmd!r} (a derate on objects, or no value)")
    v = _value(rest[0], where, cmd)
    els = [e for e in ("early", "late") if f"-{e}" in opts] or ["early", "late"]
    kinds = [k for k in DERATE_KINDS if f"-{k}" in opts] or ["cell_delay", "net_delay"]
    return {(e, k): v for e in els for k in kinds}


def _limit(words, where, cmd):
    opts, rest = _options(words[1:], (), (), where, cmd)
    if len(rest) != 2 or _target(rest[1], where, cmd) != "design":
        raise DriverowsError(f"{where}: cannot read {cmd!r} (want '{words[0]} <value> [current_design]')")
    return {words[0][len("set_"):]: _value(rest[0], where, cmd)}


def parse_sdc(text, where="SDC"):
    """The figures of a block SDC: {'current_design', 'clock': {name, port, period} or None,
    'input_delay' / 'output_delay': {value, clock, ports} or None, 'input_transition',
    'driving_cell', 'load', 'derates': {(early|late, kind): value}, 'limits': {name: value}}.
    A later line setting the same figure replaces the earlier (as in the tools); a line this
    module does not read is a DriverowsError naming where and its line."""
    out = {"current_design": None, "clock": None, "input_delay": None, "output_delay": None, "input_transition": None,
           "driving_cell": None, "load": None, "derates": {}, "limits": {}}
    for n, cmd, words in tcl_lines(text, where):
        at, name = f"{where}:{n}", words[0]
        if name == "current_design" and len(words) == 2 and re.fullmatch(r"\w+", words[1]):
            out["current_design"] = words[1]
        elif name == "create_clock":
            opts, rest = _options(words[1:], (), ("-name", "-period"), at, cmd)
            if "-period" not in opts or len(rest) != 1 or out["clock"] is not None:
                raise DriverowsError(f"{at}: cannot read {cmd!r} (want one clock: create_clock -name N -period P "
                                     f"[get_ports p])")
            t = _target(rest[0], at, cmd)
            if not (isinstance(t, tuple) and t[0] == "port"):
                raise DriverowsError(f"{at}: cannot read {cmd!r} (a clock on {rest[0]}, not one port)")
            out["clock"] = {"name": opts.get("-name", t[1]), "port": t[1], "period": _value(opts["-period"], at, cmd)}
        elif name in ("set_input_delay", "set_output_delay"):
            opts, rest = _options(words[1:], (), ("-clock",), at, cmd)
            if "-clock" not in opts or len(rest) != 2:
                raise DriverowsError(f"{at}: cannot read {cmd!r} (want {name} <value> -clock <clock> <ports>)")
            t = _target(rest[1], at, cmd)
            if not (_inputs(t) if name == "set_input_delay" else t == "outputs"):
                raise DriverowsError(f"{at}: cannot read {cmd!r} (a delay on {rest[1]}: the spec states one for "
                                     f"every {'input' if name == 'set_input_delay' else 'output'})")
            out[name[4:]] = {"value": _value(rest[0], at, cmd), "clock": re.sub(r"^\[get_clocks (\w+)\]$", r"\1",
                                                                               opts["-clock"]), "ports": t}
        elif name == "set_input_transition":
            opts, rest = _options(words[1:], (), (), at, cmd)
            if len(rest) != 2 or not _inputs(_target(rest[1], at, cmd)):
                raise DriverowsError(f"{at}: cannot read {cmd!r} (want set_input_transition <value> <the inputs>)")
            out["input_transition"] = _value(rest[0], at, cmd)
        elif name == "set_driving_cell":
            opts, rest = _options(words[1:], (), ("-lib_cell", "-pin"), at, cmd)
            if "-lib_cell" not in opts or "-pin" not in opts or len(rest) != 1 or \
                    not _inputs(_target(rest[0], at, cmd)):
                raise DriverowsError(f"{at}: cannot read {cmd!r} (want set_driving_cell -lib_cell C -pin P "
                                     f"<the inputs>)")
            out["driving_cell"] = {"lib_cell": opts["-lib_cell"], "pin": opts["-pin"]}
        elif name == "set_load":
            opts, rest = _options(words[1:], (), (), at, cmd)
            if len(rest) != 2 or _target(rest[1], at, cmd) != "outputs":
                raise DriverowsError(f"{at}: cannot read {cmd!r} (want set_load <value> [all_outputs])")
            out["load"] = _value(rest[0], at, cmd)
        elif name == "set_timing_derate":
            out["derates"].update(_derate(words, at, cmd))
        elif name in ("set_max_transition", "set_max_capacitance", "set_max_fanout"):
            out["limits"].update(_limit(words, at, cmd))
        else:
            raise DriverowsError(f"{at}: cannot read {cmd!r} (a command the spec comparison does not read)")
    return out


def tcl_settings(path):
    """{'derates': {...}, 'limits': {...}} set by the set_timing_derate / set_max_* lines of a
    platform or flow Tcl file (its other commands are not the spec's: only lines naming one of
    these are read); a setting line this module cannot read is an error."""
    out = {"derates": {}, "limits": {}}
    for n, cmd in _joined(Path(path).read_text(errors="replace")):
        if cmd.startswith("#") or not TCL_SETTERS.search(cmd):
            continue
        at = f"{path}:{n}"
        words = _words(cmd, at)
        if words[0] == "set_timing_derate":
            out["derates"].update(_derate(words, at, cmd))
        elif words[0] in ("set_max_transition", "set_max_capacitance", "set_max_fanout"):
            out["limits"].update(_limit(words, at, cmd))
        else:
            raise DriverowsError(f"{at}: cannot read {cmd!r} (a derate or limit set inside another command)")
    return out


# ---- make variables (the flow's configuration) --------------------------------------------------

def make_vars(paths, given):
    """The raw variables of ORFS config files read in order (the block's config.mk, then the
    platform's): `=` / `:=` set, `?=` sets when unset, `+=` appends. `given`: the variables make
    gets on its command line (never replaced). A line that is no assignment is an error."""
    out = dict(given)
    for path in paths:
        text = re.sub(r"\\\n", " ", Path(path).read_text())
        for n, line in enumerate(text.splitlines(), 1):
            s = line.strip()
            if not s or s.startswith("#"):
                continue
            m = re.fullmatch(r"(?:export\s+)?(\w+)\s*(\?=|:=|\+=|=)\s*(.*)", s)
            if not m:
                raise DriverowsError(f"{path}: cannot read line {n!r}: {s[:80]!r} (not a variable assignment)")
            name, op, value = m.groups()
            if name in given or (op == "?=" and name in out):
                continue
            out[name] = f"{out[name]} {value}".strip() if op == "+=" and name in out else value.strip()
    return out


def expand(value, variables, where, depth=0):
    """$(NAME) references expanded from variables and then the environment (a name set in
    neither is empty, as in make), and $(subst FROM,TO,TEXT) (the platform names a corner's
    Liberty files after another corner's); any other make function is an error naming where."""
    if depth > 20:
        raise DriverowsError(f"{where}: variables refer to each other without end")

    def one(m):
        name = m.group(1)
        sub = re.fullmatch(r"subst ([^,]*),([^,]*),(.*)", name, re.S)
        if sub:
            return sub.group(3).replace(sub.group(1), sub.group(2))
        if not re.fullmatch(r"\w+", name):
            raise DriverowsError(f"{where}: cannot expand $({name})")
        if name in variables:
            return expand(variables[name], variables, where, depth + 1)
        return os.environ.get(name, "")
    while True:     # innermost references first: a function's arguments hold no parentheses then
        done = re.sub(r"\$\(([^()]*)\)", one, value)
        if done == value:
            return done
        value = done


def flow_config(design, platform=None):
    """What the flow runs the block with: {'sdc': Path, 'lib_files': [Paths], 'rcx_rules': Path},
    from block/<design>/config.mk and the platform's config.mk with the variables `make block`
    gives ORFS (DESIGN_CONFIG, PLATFORM_DIR, DRIVEROWS)."""
    platform = Path(platform or PLATFORM_DIR)
    cfg = BLOCK_DIR / design / "config.mk"
    for f in (cfg, platform / "config.mk"):
        if not f.is_file():
            raise DriverowsError(f"{f} not found")
    given = {"DESIGN_CONFIG": str(cfg), "PLATFORM_DIR": str(platform), "DRIVEROWS": str(ROOT)}
    v = make_vars([cfg, platform / "config.mk"], given)
    out = {}
    for key, name in (("sdc", "SDC_FILE"), ("lib_files", "LIB_FILES"), ("rcx_rules", "RCX_RULES")):
        if not v.get(name, "").strip():
            raise DriverowsError(f"{cfg} / {platform / 'config.mk'}: {name} is not set")
        files = [Path(p).resolve() for p in expand(v[name], v, name).split()]
        for f in files:
            if not f.is_file():
                raise DriverowsError(f"{name}: {f} not found")
        out[key] = files if key == "lib_files" else files[0]
    # the corners OpenROAD's steps time the block at (CORNERS), each with <CORNER>_LIB_FILES
    out["corner_libs"] = {}
    for c in expand(v.get("CORNERS", ""), v, "CORNERS").split():
        name = f"{c.upper()}_LIB_FILES"
        files = [Path(p).resolve() for p in expand(v.get(name, ""), v, name).split()]
        if not files:
            raise DriverowsError(f"CORNERS names {c}, but {name} is not set")
        for f in files:
            if not f.is_file():
                raise DriverowsError(f"{name}: {f} not found")
        out["corner_libs"][c] = files
    return out


# ---- Liberty headers ---------------------------------------------------------------------------

def liberty_header(path):
    """The library-wide attributes of a Liberty file (the lines before its first cell):
    {'library', 'operating_conditions', 'time_unit', 'capacitance_unit', 'max_transition',
    'max_capacitance', 'max_fanout' (None when the header sets none)}. A file without its library
    name or operating conditions, or a limit that is not a number, is an error."""
    path = Path(path)
    head = []
    with open(path, errors="replace") as fh:
        for line in fh:
            if re.match(r"\s*cell\s*\(", line):
                break
            head.append(line)
    text = "".join(head)
    lib = re.search(r"^\s*library\s*\(\s*\"?(\w+)\"?\s*\)", text, re.M)
    oc = re.search(r"^\s*default_operating_conditions\s*:\s*\"?(\w+)\"?\s*;", text, re.M)
    tu = re.search(r"^\s*time_unit\s*:\s*\"?([^\";]+)\"?\s*;", text, re.M)
    cu = re.search(r"^\s*capacitive_load_unit\s*\(\s*([\d.]+)\s*,\s*(\w+)\s*\)", text, re.M)
    if not (lib and oc and tu and cu):
        raise DriverowsError(f"{path}: a Liberty header without its library name, default_operating_conditions, "
                             f"time_unit or capacitive_load_unit")
    derate = re.search(r"\b(\w*ocv_derate\w*|k_(?:process|volt|temp)_\w+)\b", text)
    if derate:
        raise DriverowsError(f"{path}: {derate.group(1)} in the Liberty header, a derate the spec comparison "
                             f"does not read")
    out = {"library": lib.group(1), "operating_conditions": oc.group(1), "time_unit": tu.group(1).strip(),
           "capacitance_unit": f"{cu.group(1)}{cu.group(2)}"}
    for k in LIMITS:
        m = re.search(rf"^\s*default_{k}\s*:\s*([^;]+);", text, re.M)
        out[k] = _value(m.group(1).strip(), str(path), f"default_{k}") if m else None
    return out


def _unit(text):
    return re.sub(r"\s+", "", str(text)).lower()


# ---- the comparison ----------------------------------------------------------------------------

def _num(v):
    return "none" if v is None else f"{v:g}"


def compare(design, spec, sdc, sources, libs, flow):
    """The spec's mismatches, [(field, text)] one per field in the spec's order; empty when
    everything matches.
    spec: load_spec(); sdc: (where, parse_sdc()); sources: [(where, tcl_settings())] of the
    platform and flow; libs: {Path: liberty_header()} of every Liberty the spec and the flow name;
    flow: flow_config()."""
    out = []
    sw, s = sdc

    def bad(field, text):
        out.append((field, text))

    if s["current_design"] is not None and s["current_design"] != design:
        bad("current_design", f"{sw} sets current_design {s['current_design']}, not {design}")
    clk = s["clock"]
    for k in ("name", "port", "period"):
        have = None if clk is None else clk[k]
        if have != spec["clock"][k]:
            show = (lambda v: _num(v)) if k == "period" else str   # noqa: E731
            bad(f"clock.{k}", f"spec {show(spec['clock'][k])}, {sw} {show(have) if clk else 'creates no clock'}")
    for k in ("input_delay", "output_delay"):
        d = s[k]
        if d is None:
            bad(k, f"spec {_num(spec[k])} ns, {sw} sets none (unconstrained)")
            continue
        if d["value"] != spec[k]:
            bad(k, f"spec {_num(spec[k])}, {sw} {_num(d['value'])}")
        # against the SDC's own clock (its name and port are compared with the spec's above)
        if d["clock"] != (clk or {}).get("name"):
            bad(k, f"{sw} sets it against clock {d['clock']}, its clock is {(clk or {}).get('name')}")
        if isinstance(d["ports"], tuple) and d["ports"][1] != (clk or {}).get("port"):
            bad(k, f"{sw} sets it on every input but {d['ports'][1]}, its clock port is {(clk or {}).get('port')}")
    for k, default in (("input_transition", 0.0), ("load", 0.0)):
        have = default if s[k] is None else s[k]
        if have != spec[k]:
            bad(k, f"spec {_num(spec[k])}, {sw} {_num(have)}{' (none set)' if s[k] is None else ''}")
    if s["driving_cell"] != spec["driving_cell"]:
        bad("driving_cell", f"spec {spec['driving_cell']}, {sw} {s['driving_cell']}")
    setters = [(sw, s)] + list(sources)
    for el in ("early", "late"):
        for k in DERATE_KINDS:
            want = spec["derates"][el][k]
            set_by = [(w, src["derates"][(el, k)]) for w, src in setters if (el, k) in src["derates"]]
            off = [f"{w} {_num(v)}" for w, v in set_by if v != want]
            if off:
                bad(f"derates.{el}.{k}", f"spec {_num(want)}, set by " + ", ".join(off))
            if not set_by and want != 1.0:
                bad(f"derates.{el}.{k}", f"spec {_num(want)}, set nowhere (1)")
    spec_libs = [p for c in spec["corners"].values() for p in c["liberty"]]
    for k in LIMITS:
        want = spec["limits"][k]
        # every corner's Liberty states the library-wide limit (none is no limit at that corner);
        # the SDC, platform and flow where they set one
        set_by = [(w, src["limits"][k]) for w, src in setters if k in src["limits"]] + \
            [(str(p), libs[p][k]) for p in dict.fromkeys(spec_libs)]
        off = [f"{w} {_num(v)}" for w, v in set_by if v != want]
        if off:
            bad(f"limits.{k}", f"spec {_num(want)}, set by " + ", ".join(off))
    for k in ("time", "capacitance"):
        for p in dict.fromkeys(spec_libs):
            if _unit(libs[p][f"{k}_unit"]) != _unit(spec["units"][k]):
                bad(f"units.{k}", f"spec {spec['units'][k]}, {p} {libs[p][f'{k}_unit']}")
    out += corner_problems(spec["corners"], libs, flow)
    merged = {}      # one entry per field, its texts joined
    for field, text in out:
        merged.setdefault(field, []).append(text)
    return [(field, "; ".join(dict.fromkeys(texts))) for field, texts in merged.items()]


def corner_problems(spec_corners, libs, flow):
    """The corner list's mismatches against the pairing rules and the flow, [(field, text)]."""
    out = []
    names = [libs[p]["library"] for p in flow["lib_files"]]
    mains = [n for n in names if re.fullmatch(rf"drvhv__{CORNER_NAME.pattern}", n)]
    if len(mains) != 1:
        raise DriverowsError(f"LIB_FILES: {[p.name for p in flow['lib_files']]} hold {len(mains)} cell Liberty files "
                             f"(want one: the corner the flow places and routes at)")
    flow_corner = mains[0][len("drvhv__"):]
    flow_lv = [p for p in flow["lib_files"] if re.fullmatch(rf"drvhv__{flow_corner}_lv\w+", libs[p]["library"])]
    rules = RULES_NAME.fullmatch(flow["rcx_rules"].name)
    if not rules:
        raise DriverowsError(f"RCX_RULES: {flow['rcx_rules']} is not a rules.openrcx.<kit>.<nom|max|min>.<flavour> "
                             f"file")
    kit, flavour = rules.group(1), rules.group(3)
    have = {n[:2] for n in spec_corners}
    missing = [p for p in PAIRING if p not in have]
    if missing:
        out.append(("corners", f"no {' / '.join(missing)} corner (setup is signed off at ss with max RC, hold at ff "
                               f"with min RC)"))
    for proc in flow.get("corner_libs", {}):
        if not any(n[:2] == proc for n in spec_corners):
            out.append(("corners", f"no {proc} corner: the flow times its repairs there (CORNERS)"))
    if flow_corner not in spec_corners:
        out.append(("corners", f"no {flow_corner}: the corner the flow places and routes at (LIB_FILES)"))
    for name, c in spec_corners.items():
        proc, f = name[:2], f"corners.{name}"
        heads = {p: libs[p] for p in c["liberty"]}
        mains = [p for p, h in heads.items() if h["library"] == f"drvhv__{name}"]
        lvs = [p for p, h in heads.items() if re.fullmatch(rf"drvhv__{name}_lv\w+", h["library"])]
        for p, h in heads.items():
            if p not in mains and p not in lvs:
                out.append((f"{f}.liberty", f"{p} is the Liberty of {h['library']}, not of {name}"))
            elif h["operating_conditions"] != h["library"][len("drvhv__"):]:
                out.append((f"{f}.liberty", f"{p}: library {h['library']} with operating conditions "
                                            f"{h['operating_conditions']}"))
        if len(mains) != 1:
            out.append((f"{f}.liberty", f"{len(mains)} Liberty files of drvhv__{name} (want one)"))
        if flow_lv and len(lvs) != 1:
            out.append((f"{f}.liberty", f"{len(lvs)} level-shifter Liberty files of {name}: the block uses level "
                                        f"shifters (the flow's LIB_FILES hold {flow_lv[0].name}), want one"))
        if not flow_lv and lvs:
            out.append((f"{f}.liberty", f"{lvs[0].name}: the block uses no level shifters (none in the flow's "
                                        f"LIB_FILES)"))
        if name == flow_corner and sorted(c["liberty"]) != sorted(flow["lib_files"]):
            out.append((f"{f}.liberty", f"spec {[p.name for p in c['liberty']]}, the flow places and routes with "
                                        f"LIB_FILES {[p.name for p in flow['lib_files']]}"))
        timed = flow.get("corner_libs", {}).get(proc)
        if timed is not None and sorted(c["liberty"]) != sorted(timed):
            out.append((f"{f}.liberty", f"spec {[p.name for p in c['liberty']]}, the flow times its repairs at "
                                        f"{proc} with {proc.upper()}_LIB_FILES {[p.name for p in timed]}"))
        r = RULES_NAME.fullmatch(c["rcx_rules"].name)
        if not r:
            out.append((f"{f}.rcx_rules", f"{c['rcx_rules'].name} is not a kit OpenRCX rules file"))
        else:
            if r.group(2) != PAIRING[proc]:
                out.append((f"{f}.rcx_rules", f"{c['rcx_rules'].name}: {r.group(2)} RC, {proc} is signed off with "
                                              f"{PAIRING[proc]} RC"))
            if (r.group(1), r.group(3)) != (kit, flavour) or c["rcx_rules"].parent != flow["rcx_rules"].parent:
                out.append((f"{f}.rcx_rules", f"{c['rcx_rules']}: not the {kit} {flavour} set the flow extracts with "
                                              f"(RCX_RULES {flow['rcx_rules']})"))
        if name == flow_corner and c["rcx_rules"] != flow["rcx_rules"]:
            out.append((f"{f}.rcx_rules", f"spec {c['rcx_rules'].name}, the flow extracts 6_final.spef at {name} with "
                                          f"RCX_RULES {flow['rcx_rules'].name}"))
        if sorted(c["checks"]) != sorted(CHECKS[proc]):
            out.append((f"{f}.checks", f"spec {list(c['checks'])}, {proc} is signed off for {list(CHECKS[proc])}"))
    return out


def tcl_sources(design, platform=None, flow_home=None):
    """[(file, tcl_settings())] of the Tcl the flow sources besides the SDC: the platform's, the
    block's own, OpenROAD-flow-scripts' scripts; the sign-off's STA script (checks/block.py) may
    set no derate or limit (it is Python: this module does not read what it would write)."""
    home = flow_home or os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "scripts").is_dir():
        raise DriverowsError(f"FLOW_HOME ({home or 'not set'}): no OpenROAD-flow-scripts scripts/ folder to read "
                             f"the flow's derates and limits from")
    files = sorted(Path(platform or PLATFORM_DIR).glob("*.tcl")) + sorted((BLOCK_DIR / design).glob("*.tcl")) + \
        sorted((Path(home) / "scripts").rglob("*.tcl"))
    hit = TCL_SETTERS.search(SIGNOFF_SCRIPT.read_text())
    if hit:
        raise DriverowsError(f"{SIGNOFF_SCRIPT}: its STA script sets {hit.group(1)}, which the spec comparison "
                             f"cannot read: set it in the block's SDC")
    return [(str(f), tcl_settings(f)) for f in files]


def problems(design, spec=None, sdc=None, platform=None, flow_home=None):
    """The block's spec against its SDC, the platform's and flow's derates and limits, the Liberty
    headers and the flow's corner-RC pairs: [(field, text)], empty on a match. spec / sdc /
    platform: other files than the block's own (spec.yaml, the flow's SDC_FILE, platform/drvhv).
    Anything that cannot be read is a DriverowsError."""
    s = load_spec(spec or spec_path(design))
    flow = flow_config(design, platform)
    sdc_file = Path(sdc or flow["sdc"])
    if not sdc_file.is_file():
        raise DriverowsError(f"{sdc_file}: SDC not found")
    parsed = parse_sdc(sdc_file.read_text(), str(sdc_file))
    paths = [p for c in s["corners"].values() for p in c["liberty"]] + flow["lib_files"] + \
        [p for files in flow.get("corner_libs", {}).values() for p in files]
    libs = {p: liberty_header(p) for p in dict.fromkeys(paths)}
    return compare(design, s, (str(sdc_file), parsed), tcl_sources(design, platform, flow_home), libs, flow)


@command
def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("design")
    ap.add_argument("--spec", help="the spec (default block/<design>/spec.yaml)")
    ap.add_argument("--sdc", help="the SDC (default the flow's SDC_FILE of block/<design>/config.mk)")
    ap.add_argument("--platform", help="the platform folder (default platform/drvhv)")
    args = ap.parse_args(argv)
    if not (BLOCK_DIR / args.design / "config.mk").is_file():
        raise DriverowsError(f"{BLOCK_DIR / args.design}/config.mk: no such block")
    bad = problems(args.design, args.spec, args.sdc, args.platform)
    for field, text in bad:
        print(f"{args.design} {field}: {text}")
    if not bad:
        print(f"{args.design}: the timing spec matches its SDC, the platform's and flow's derates and limits, "
              f"the Liberty headers and the flow's corner-RC pairs")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
