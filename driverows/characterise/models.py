"""The kit's model library cut to the devices our netlists use, at run time.

Loading all of combined/sky130.lib.spice costs ngspice 3.2-3.9 s per process, most of it
parsing the model cards of devices no cell of ours holds. `subset(section)` flattens one
`.lib` section of the kit file (its `.include` tree) and keeps every `.param` line but only
the `.subckt` blocks of DEVICES and no top-level `.model` card (the g5v0d10v5 subcircuits
carry their own binned models). The file is written under the characterisation cache,
outside the repository, rebuilt from $PDK_ROOT whenever the kit's files change, and its
content is part of every simulation's cache key (`identity`). A test holds its tables equal
to those of the full library."""
import hashlib
import threading
from pathlib import Path

from .. import DriverowsError, tools
from ..files import write_atomic
from ..tech import pdk_root

DEVICES = ("sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5",
           "sky130_fd_pr__diode_pw2nd_11v0")     # drvhv_diode_2 (its model card sits in its subcircuit)


def kit_library():
    return pdk_root() / "libs.tech" / "combined" / "sky130.lib.spice"


def _logical_lines(path):
    """Lines of a SPICE file with '+' continuations joined to their card."""
    out, card = [], None
    for line in Path(path).read_text(errors="replace").splitlines():
        if not line.lstrip().startswith("*"):
            line = line.split(";", 1)[0].split(" $ ", 1)[0]   # inline comments end at the line
        if line.startswith("+") and card is not None:
            out[card] += " " + line[1:]     # comment lines between continuations are skipped
        else:
            out.append(line)
            if line.strip() and not line.lstrip().startswith("*"):
                card = len(out) - 1
    return out


def _section(lib, name):
    lines, inside = [], False
    for line in _logical_lines(lib):
        tok = line.split()
        if tok[:2] == [".lib", name]:
            inside = True
        elif inside and tok[:1] == [".endl"]:
            return lines
        elif inside:
            lines.append(line)
    raise DriverowsError(f"{lib}: no section '.lib {name}'")


def _flatten(lines, base, files):
    """Resolve .include recursively (paths relative to the including file)."""
    out = []
    for line in lines:
        tok = line.split()
        if tok and tok[0].lower() == ".include":
            inc = (base / tok[1].strip("\"'")).resolve()
            if not inc.is_file():
                raise DriverowsError(f"model include {inc} not found")
            files.append(inc)
            out += _flatten(_logical_lines(inc), inc.parent, files)
        else:
            out.append(line)
    return out


def _cut(lines):
    keep, block, in_sub = [], None, False
    for line in lines:
        tok = line.split()
        if not tok or tok[0].startswith("*"):
            continue
        head = tok[0].lower()
        if head == ".subckt":
            in_sub, block = True, ([line] if tok[1] in DEVICES else None)
            continue
        if in_sub:
            if block is not None:
                block.append(line)
            if head == ".ends":
                if block is not None:
                    keep += block
                in_sub, block = False, None
            continue
        if head == ".param" or head == ".option" or head == ".options":
            keep.append(line)
        # top-level .model cards and device lines belong to devices we do not use
    missing = [d for d in DEVICES if not any(l.split()[:2] == [".subckt", d] for l in keep)]
    if missing:
        raise DriverowsError(f"kit model library: subcircuits {missing} not found")
    return keep


_LOCK, _MADE = threading.Lock(), {}


def subset(section, cache_dir):
    """Path of the cut model file for `.lib section` (tt, ss, ff, ...), made once per process."""
    with _LOCK:
        if section in _MADE:
            return _MADE[section]
        lib = kit_library()
        files = [lib]
        text = "\n".join(_cut(_flatten(_section(lib, section), lib.parent, files))) + "\n"
        src = hashlib.sha256(b"".join(f.read_bytes() for f in files)).hexdigest()[:16]
        head = (f"* sky130 {section} models cut to {', '.join(DEVICES)} by driverows.characterise.models\n"
                f"* from {lib} and {len(files) - 1} included files (sha256 {src}); not for other devices\n")
        path = Path(cache_dir) / "models" / f"sky130_g5v0d10v5__{section}.{src}.spice"
        if not path.exists() or path.read_text() != head + text:
            write_atomic(path, head + text)
        _MADE[section] = path
        return path


def deck_line(section, cache_dir, full=False):
    """The deck's model line: the cut file, or (full=True) the kit's whole library."""
    if full:
        return f".lib {kit_library()} {section}"
    return f".include {subset(section, cache_dir)}"


_IDENTITY = {}


def identity(section, cache_dir, full=False):
    """What a simulation's results depend on besides its deck: model text and ngspice version
    (hashed once per process and model file, not once per deck)."""
    key = (section, str(cache_dir), full)
    with _LOCK:
        known = _IDENTITY.get(key)
    if known is None:
        ver = tools.run(["ngspice", "-v"], timeout=60, merge=True)[1].strip()
        src = kit_library() if full else subset(section, cache_dir)
        known = f"{src}\n{hashlib.sha256(Path(src).read_bytes()).hexdigest()}\n{ver}"
        with _LOCK:
            _IDENTITY[key] = known
    return known
