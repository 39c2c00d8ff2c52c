"""The routed blocks' timing specs (block/<design>/spec.yaml) against their SDC, the platform's
and flow's derates and limits, the Liberty headers and the flow's corner-RC pairs
(checks.block_spec). No flow runs and no heavy stage starts: the comparison reads files only.

- each committed spec matches (exit 0), and its corners pair tt with nom RC, ss with max, ff with
  min, with setup signed off at tt and ss and hold at tt and ff;
- for each field, a copy of the spec changed in that field alone fails naming that field only
  (`<field>-exact-past`), and a copy that states the same value another way passes
  (`<field>-exact-inside`);
- likewise a copy of the SDC changed in one figure (period, IO delays, input transition, driving
  cell, load, each derate, each limit, the clock's name and port);
- a platform copy with a derate.tcl, one whose RCX_RULES is another flavour, a corner's Liberty
  copied with another default_max_transition: each fails naming its fields only;
- a garbled spec, an SDC line the module cannot read, a spec naming a file that is not there: exit
  2 with one line naming the file; a derate in a Liberty header or set inside another platform
  command: an error naming the file."""
import copy
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest
import yaml

from checks import block_spec as bs
from driverows import ROOT, DriverowsError

DESIGNS = ("counter8", "gcd")
CORNERS = {"tt": "tt_025C_3v30", "ss": "ss_100C_3v30", "ff": "ff_n40C_3v30"}
NEXT = {"tt": "ss", "ss": "ff", "ff": "tt"}       # the corner whose Liberty a planted mismatch takes


def _raw(design):
    return yaml.safe_load(bs.spec_path(design).read_text())


def _write(tmp_path, raw):
    p = tmp_path / "spec.yaml"
    p.write_text(yaml.safe_dump(raw, sort_keys=False))
    return p


def _fields(design, **kw):
    return [f for f, _ in bs.problems(design, **kw)]


@pytest.mark.parametrize("design", DESIGNS)
def test_committed_spec_matches_its_sdc_platform_and_flow(design, capsys):
    """The committed spec, the block's SDC, platform/drvhv, the Liberty files and the flow's
    corner-RC pairs agree: no mismatch, exit 0."""
    assert bs.problems(design) == []
    assert bs.main([design]) == 0, capsys.readouterr()


@pytest.mark.parametrize("design", DESIGNS)
def test_corners_pair_each_process_with_its_rc(design):
    """corners() (what the block sign-off reads): tt with the nom rules the flow extracts
    6_final.spef with (setup and hold), ss with max for setup, ff with min for hold; every Liberty of
    its corner, the kit's calibre-derived rules under $PDK_ROOT."""
    got = {c.corner: c for c in bs.corners(design)}
    assert list(got) == list(CORNERS.values())
    assert {n: (c.rc, c.checks) for n, c in got.items()} == {
        "tt_025C_3v30": ("nom", ("setup", "hold")), "ss_100C_3v30": ("max", ("setup",)),
        "ff_n40C_3v30": ("min", ("hold",))}
    flow = bs.flow_config(design)
    assert got["tt_025C_3v30"].rcx_rules == flow["rcx_rules"]
    assert sorted(got["tt_025C_3v30"].liberty) == sorted(flow["lib_files"])
    for c in got.values():
        assert c.rcx_rules.is_file() and c.rcx_rules.name.endswith(f".{c.rc}.calibre")
        assert Path(os.environ["PDK_ROOT"]).resolve() in c.rcx_rules.parents
        assert all(p.is_file() and p.name.startswith(f"drvhv__{c.corner}") for p in c.liberty)
        assert len(c.liberty) == (2 if design == "counter8" else 1)      # counter8 holds the level shifters


def test_pairing_and_checks_of_the_corners():
    """The pairing and the checks the sign-off holds: the slow corner with the most RC for setup,
    the fast corner with the least for hold, both at tt with nom RC."""
    assert bs.PAIRING == {"tt": "nom", "ss": "max", "ff": "min"}
    assert bs.CHECKS == {"tt": ("setup", "hold"), "ss": ("setup",), "ff": ("hold",)}


# ---- one planted mismatch per field of the spec ------------------------------------------------

def _set(keys, past, inside):
    """A field at keys: past(value) -> the changed value; inside(value) -> the same value stated
    another way."""
    def change(raw, verdict):
        d = raw
        for k in keys[:-1]:
            d = d[k]
        d[keys[-1]] = (past if verdict == "past" else inside)(d[keys[-1]])
    return change


def _same_number(v):
    return int(v) if v is not None and float(v).is_integer() else v


def _bump(v):
    return round(v + 0.001, 6)


def _lib(proc):
    """A corner's Liberty list: past, its own file swapped for the next corner's (which holds the
    same limits and units); inside, the same files named by absolute path."""
    def change(raw, verdict):
        libs = raw["corners"][CORNERS[proc]]["liberty"]
        if verdict == "past":
            libs[0] = f"lib/drvhv__{CORNERS[NEXT[proc]]}.lib"
        else:
            libs[:] = [str(ROOT / p) for p in libs]
    return change


def _rcx(proc):
    """A corner's rules: past, the kit's file of another RC corner (tt takes max, ss and ff nom);
    inside, the same file with $PDK_ROOT written out."""
    def change(raw, verdict):
        c = raw["corners"][CORNERS[proc]]
        if verdict == "past":
            c["rcx_rules"] = re.sub(r"\.(nom|max|min)\.", ".max." if proc == "tt" else ".nom.", c["rcx_rules"])
        else:
            c["rcx_rules"] = c["rcx_rules"].replace("$PDK_ROOT", os.environ["PDK_ROOT"])
    return change


def _checks(proc):
    def change(raw, verdict):
        c = raw["corners"][CORNERS[proc]]
        past = {"tt": ["setup"], "ss": ["hold"], "ff": ["setup"]}[proc]
        c["checks"] = past if verdict == "past" else list(c["checks"])
    return change


def _corner_list(raw, verdict):
    """past: the ff corner left out; inside: the corners in another order."""
    c = raw["corners"]
    raw["corners"] = {k: c[k] for k in list(c)[:-1]} if verdict == "past" else dict(reversed(list(c.items())))


SPEC_FIELDS = {     # kind -> (field the comparison names, change)
    "period": ("clock.period", _set(["clock", "period"], _bump, _same_number)),
    "clock_name": ("clock.name", _set(["clock", "name"], lambda v: v + "_x", str)),
    "clock_port": ("clock.port", _set(["clock", "port"], lambda v: v + "_x", str)),
    "input_delay": ("input_delay", _set(["input_delay"], _bump, _same_number)),
    "output_delay": ("output_delay", _set(["output_delay"], _bump, _same_number)),
    "input_transition": ("input_transition", _set(["input_transition"], _bump, _same_number)),
    "driving_cell": ("driving_cell", _set(["driving_cell"], lambda v: {"lib_cell": "drvhv_buf_2", "pin": "X"},
                                          lambda v: v)),
    "load": ("load", _set(["load"], _bump, _same_number)),
    **{f"derate_{el}_{k}": (f"derates.{el}.{k}", _set(["derates", el, k], _bump, _same_number))
       for el in ("early", "late") for k in bs.DERATE_KINDS},
    "max_transition": ("limits.max_transition", _set(["limits", "max_transition"], _bump, _same_number)),
    "max_capacitance": ("limits.max_capacitance", _set(["limits", "max_capacitance"], lambda v: 0.16, lambda v: v)),
    "max_fanout": ("limits.max_fanout", _set(["limits", "max_fanout"], lambda v: 16, lambda v: v)),
    "time_unit": ("units.time", _set(["units", "time"], lambda v: "1ps", lambda v: v.replace("1", "1 "))),
    "capacitance_unit": ("units.capacitance", _set(["units", "capacitance"], lambda v: "1ff", str.upper)),
    **{f"liberty_{p}": (f"corners.{CORNERS[p]}.liberty", _lib(p)) for p in CORNERS},
    **{f"rcx_{p}": (f"corners.{CORNERS[p]}.rcx_rules", _rcx(p)) for p in CORNERS},
    **{f"checks_{p}": (f"corners.{CORNERS[p]}.checks", _checks(p)) for p in CORNERS},
    "corner_list": ("corners", _corner_list),
}


@pytest.mark.parametrize("design,kind,verdict", [
    pytest.param(d, k, v, id=f"{d}-{k}-exact-{v}") for d in DESIGNS for k in SPEC_FIELDS for v in ("past", "inside")])
def test_spec_field_at_its_limit(design, kind, verdict, tmp_path):
    """A copy of the block's spec with one field changed (past: another value; inside: the same
    value stated another way) against the committed SDC, platform and flow: past fails naming
    that field only, inside passes."""
    field, change = SPEC_FIELDS[kind]
    raw = copy.deepcopy(_raw(design))
    change(raw, verdict)
    got = _fields(design, spec=_write(tmp_path, raw))
    assert got == ([field] if verdict == "past" else []), bs.problems(design, spec=tmp_path / "spec.yaml")


# ---- one planted mismatch per figure of the SDC ------------------------------------------------

def _sub(pattern, past, inside):
    """A change of one figure in the SDC's text: pattern's group 1 replaced."""
    def change(text, spec, verdict):
        new, n = re.subn(pattern, lambda m: m.group(0).replace(m.group(1), (past if verdict == "past" else inside)(
            m.group(1))), text)
        assert n, f"{pattern} not in the SDC"
        return new
    return change


def _add(past, inside=None):
    """A line appended to the SDC: past's; inside's (None: the SDC unchanged)."""
    def change(text, spec, verdict):
        line = past if verdict == "past" else inside
        return text + (line(spec) + "\n" if line else "")
    return change


def _rename_clock(text, spec, verdict):
    """The clock's name in create_clock and in every -clock (past); unchanged (inside)."""
    name = spec["clock"]["name"]
    return re.sub(rf"(-name|-clock) {name}\b", rf"\1 {name}_x", text) if verdict == "past" else text


def _move_clock(text, spec, verdict):
    """The clock's port, in create_clock and in the inputs the delay leaves out (past); written in
    braces (inside)."""
    port = spec["clock"]["port"]
    new = f"[get_ports {port}_x]" if verdict == "past" else f"[get_ports {{{port}}}]"
    return text.replace(f"[get_ports {port}]", new)


def _num_form(v):
    return f"{float(v):.6e}"


SDC_FIELDS = {
    "period": ("clock.period", _sub(r"-period (\S+)", lambda v: str(_bump(float(v))), _num_form)),
    "clock_name": ("clock.name", _rename_clock),
    "clock_port": ("clock.port", _move_clock),
    "input_delay": ("input_delay", _sub(r"set_input_delay (\S+)", lambda v: str(_bump(float(v))), _num_form)),
    "output_delay": ("output_delay", _sub(r"set_output_delay (\S+)", lambda v: str(_bump(float(v))), _num_form)),
    "input_transition": ("input_transition", _add(lambda s: "set_input_transition 0.001 [all_inputs]",
                                                  lambda s: "set_input_transition 0 [all_inputs]")),
    "driving_cell": ("driving_cell", _add(lambda s: "set_driving_cell -lib_cell drvhv_buf_2 -pin X [all_inputs]")),
    "load": ("load", _sub(r"set_load (\S+)", lambda v: str(_bump(float(v))), _num_form)),
    **{f"derate_{el}_{k}": (f"derates.{el}.{k}", _add(lambda s, el=el, k=k: f"set_timing_derate -{el} -{k} 1.001",
                                                      lambda s, el=el, k=k: f"set_timing_derate -{el} -{k} 1.0"))
       for el in ("early", "late") for k in bs.DERATE_KINDS},
    "max_transition": ("limits.max_transition", _add(
        lambda s: f"set_max_transition {_bump(s['limits']['max_transition'])} [current_design]",
        lambda s: f"set_max_transition {s['limits']['max_transition']} [current_design]")),
    "max_capacitance": ("limits.max_capacitance", _add(lambda s: "set_max_capacitance 0.16 [current_design]")),
    "max_fanout": ("limits.max_fanout", _add(lambda s: "set_max_fanout 16 [current_design]")),
}


@pytest.mark.parametrize("design,kind,verdict", [
    pytest.param(d, k, v, id=f"{d}-sdc-{k}-exact-{v}")
    for d in DESIGNS for k in SDC_FIELDS for v in ("past", "inside")])
def test_sdc_field_at_its_limit(design, kind, verdict, tmp_path):
    """A copy of the block's SDC with one figure changed (or a line added) against the committed
    spec: past fails naming that field only, inside (the same figure written another way, or a
    line that sets the spec's own value) passes."""
    field, change = SDC_FIELDS[kind]
    sdc = bs.flow_config(design)["sdc"]
    copy_ = tmp_path / sdc.name
    copy_.write_text(change(sdc.read_text(), bs.load_spec(bs.spec_path(design)), verdict))
    got = _fields(design, sdc=copy_)
    assert got == ([field] if verdict == "past" else []), bs.problems(design, sdc=copy_)


# ---- the platform's and the Liberty's share -----------------------------------------------------

@pytest.fixture
def platform_copy(tmp_path):
    dst = tmp_path / "drvhv"
    shutil.copytree(bs.PLATFORM_DIR, dst)
    return dst


@pytest.mark.parametrize("design", DESIGNS)
def test_a_platform_derate_is_compared(design, platform_copy):
    """A derate.tcl in a copy of the platform (ORFS sources it after the SDC) setting the late
    cell-check derate fails naming derates.late.cell_check only; one setting the spec's 1.0 passes."""
    (platform_copy / "derate.tcl").write_text("# OCV margin\nset_timing_derate -late -cell_check 1.05\n")
    assert _fields(design, platform=platform_copy) == ["derates.late.cell_check"]
    (platform_copy / "derate.tcl").write_text("set_timing_derate -late -cell_check 1.0\n")
    assert _fields(design, platform=platform_copy) == []


@pytest.mark.parametrize("design", DESIGNS)
def test_the_flows_rc_flavour_is_compared(design, platform_copy):
    """A copy of the platform whose RCX_RULES is the kit's magic-derived set: every corner's rules
    (the calibre-derived set in the spec) fail, and nothing else."""
    cfg = platform_copy / "config.mk"
    cfg.write_text(cfg.read_text().replace("sky130A.nom.calibre", "sky130A.nom.magic"))
    assert _fields(design, platform=platform_copy) == [f"corners.{c}.rcx_rules" for c in CORNERS.values()]


@pytest.mark.parametrize("design", DESIGNS)
def test_the_flows_fast_corner_liberty_is_compared(design, platform_copy):
    """A copy of the platform whose FF_LIB_FILES (the Liberty files the flow's repairs time the
    block with at ff) name the ss files instead: the spec's ff corner fails naming its Liberty
    only; a copy whose CORNERS adds ss, which the flow would then time with SS_LIB_FILES it does
    not set, cannot be read (exit 2)."""
    cfg = platform_copy / "config.mk"
    text = cfg.read_text()
    assert "$(subst tt_025C_3v30,ff_n40C_3v30,$(LIB_FILES))" in text
    cfg.write_text(text.replace("$(subst tt_025C_3v30,ff_n40C_3v30,$(LIB_FILES))",
                                "$(subst tt_025C_3v30,ss_100C_3v30,$(LIB_FILES))"))
    assert _fields(design, platform=platform_copy) == [f"corners.{CORNERS['ff']}.liberty"]
    cfg.write_text(text.replace("export CORNERS = tt ff", "export CORNERS = tt ff ss"))
    with pytest.raises(DriverowsError, match="SS_LIB_FILES is not set"):
        bs.problems(design, platform=platform_copy)


@pytest.mark.parametrize("design", DESIGNS)
def test_a_liberty_default_limit_is_compared(design, tmp_path):
    """A copy of the ss Liberty with default_max_transition 3.0 (the spec's ss corner pointed at
    it) fails naming limits.max_transition only; one without any default_max_transition too (no
    limit at that corner)."""
    src = ROOT / "lib" / f"drvhv__{CORNERS['ss']}.lib"
    for n, (old, new) in enumerate([("default_max_transition : 3.2;", "default_max_transition : 3.0;"),
                                    ("  default_max_transition : 3.2;\n", "")]):
        lib = tmp_path / f"{n}" / src.name
        lib.parent.mkdir()
        text = src.read_text()
        assert old in text
        lib.write_text(text.replace(old, new, 1))
        raw = _raw(design)
        raw["corners"][CORNERS["ss"]]["liberty"][0] = str(lib)
        assert _fields(design, spec=_write(tmp_path, raw)) == ["limits.max_transition"]


def test_a_liberty_derate_cannot_be_read(tmp_path):
    """A copy of the ss Liberty with a k-factor in its header (a derate of its own): an error
    naming the copy, never a derate left out."""
    src = ROOT / "lib" / f"drvhv__{CORNERS['ss']}.lib"
    lib = tmp_path / src.name
    lib.write_text(src.read_text().replace("  nom_process :", "  k_process_cell_rise : 1.1;\n  nom_process :", 1))
    raw = _raw("counter8")
    raw["corners"][CORNERS["ss"]]["liberty"][0] = str(lib)
    with pytest.raises(DriverowsError, match=rf"{re.escape(str(lib))}: k_process_cell_rise"):
        bs.problems("counter8", spec=_write(tmp_path, raw))


def test_a_block_with_level_shifters_lists_them_at_every_corner(tmp_path):
    """counter8 (level shifters, the flow's ADDITIONAL_LIBS): its ss corner without the lv
    Liberty fails naming that corner's Liberty only; gcd (none) with one added fails too."""
    raw = _raw("counter8")
    raw["corners"][CORNERS["ss"]]["liberty"] = raw["corners"][CORNERS["ss"]]["liberty"][:1]
    assert _fields("counter8", spec=_write(tmp_path, raw)) == [f"corners.{CORNERS['ss']}.liberty"]
    raw = _raw("gcd")
    raw["corners"][CORNERS["ff"]]["liberty"].append(f"lib/drvhv__{CORNERS['ff']}_lv1v80.lib")
    assert _fields("gcd", spec=_write(tmp_path, raw)) == [f"corners.{CORNERS['ff']}.liberty"]


# ---- what cannot be read: exit 2 ---------------------------------------------------------------

def _garble(text):
    return text.replace("corners:", "corners: [", 1)


SPEC_UNREADABLE = {
    "not_yaml": lambda t: _garble(t),
    "key_missing": lambda t: re.sub(r"(?m)^load:.*\n", "", t),
    "key_unknown": lambda t: t + "clock_uncertainty: 0.1\n",
    "key_twice": lambda t: t + "load: 0.05\n",
    "period_text": lambda t: re.sub(r"period: [\d.]+", "period: ten", t),
    "limit_text": lambda t: t.replace("max_fanout: null", "max_fanout: many"),
    "corner_name": lambda t: t.replace("ff_n40C_3v30:", "fast:"),
    "liberty_missing": lambda t: t.replace("lib/drvhv__ss_100C_3v30.lib", "lib/drvhv__ss_100C_3v30_gone.lib"),
    "rules_missing": lambda t: t.replace("sky130A.max.calibre", "sky130A.max.gone"),
    "checks_unknown": lambda t: t.replace("checks: [hold]", "checks: [hold, noise]"),
}


@pytest.mark.parametrize("case", SPEC_UNREADABLE)
def test_a_spec_that_cannot_be_read_exits_2(case, tmp_path, capsys):
    """A garbled copy of the spec (not YAML, a key missing, unknown or given twice, a figure that
    is not a number, a corner that is no corner name, a file that is not there, a check that is
    not setup or hold): exit 2, one error line naming the spec or the missing file."""
    spec = tmp_path / "spec.yaml"
    spec.write_text(SPEC_UNREADABLE[case](bs.spec_path("counter8").read_text()))
    assert spec.read_text() != bs.spec_path("counter8").read_text()
    assert bs.main(["counter8", "--spec", str(spec)]) == 2
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1 and err[0].startswith("error: ") and ("spec.yaml" in err[0] or "gone" in err[0]), err


SDC_UNREADABLE = {
    "unknown_command": "set_clock_uncertainty 0.1 [get_clocks clk]",
    "per_port_delay": "set_input_delay 0.5 -clock clk [get_ports en]",
    "min_max_delay": "set_output_delay -max 1.0 -clock clk [all_outputs]",
    "port_load": "set_load 0.01 [get_ports {count[0]}]",
    "rise_derate": "set_timing_derate -late -rise 1.05",
    "derate_on_cells": "set_timing_derate -late 1.05 [get_cells u1]",
    "tcl_variable": "set period 10.0",
    "port_limit": "set_max_transition 1.0 [all_outputs]",
    "not_a_number": "set_load x [all_outputs]",
    "unbalanced": "set_load 0.05 [all_outputs",
    "second_clock": "create_clock -name clk2 -period 5 [get_ports clk]",
}


@pytest.mark.parametrize("case", SDC_UNREADABLE)
def test_an_sdc_line_it_cannot_read_exits_2(case, tmp_path, capsys):
    """A copy of counter8.sdc with one line the comparison does not read appended: exit 2, one
    error line naming the SDC copy and its line."""
    sdc = tmp_path / "counter8.sdc"
    text = (ROOT / "block" / "counter8" / "counter8.sdc").read_text()
    sdc.write_text(text + SDC_UNREADABLE[case] + "\n")
    assert bs.main(["counter8", "--sdc", str(sdc)]) == 2
    err = capsys.readouterr().err.strip().splitlines()
    n = len(text.splitlines()) + 1
    assert len(err) == 1 and err[0].startswith(f"error: {sdc}:{n}: cannot read"), err


def test_a_platform_line_it_cannot_read_is_an_error(platform_copy):
    """A derate the platform sets inside another command (here a conditional) cannot be read:
    an error naming the file, never a derate left out."""
    (platform_copy / "derate.tcl").write_text("if {1} { set_timing_derate -late 1.05 }\n")
    with pytest.raises(DriverowsError, match=r"derate\.tcl:1: cannot read"):
        bs.problems("counter8", platform=platform_copy)


def test_exit_codes_from_the_command_line(tmp_path):
    """`python -m checks.block_spec`: 0 on the committed spec, 1 with one line per mismatched
    field, 2 with one error line when the spec cannot be read."""
    def run(*args):
        return subprocess.run([sys.executable, "-m", "checks.block_spec", *args], cwd=ROOT, capture_output=True,
                              text=True, stdin=subprocess.DEVNULL)
    r = run("gcd")
    assert r.returncode == 0, r.stderr
    raw = _raw("gcd")
    raw["clock"]["period"] = 10.0
    raw["load"] = 0.05
    r = run("gcd", "--spec", str(_write(tmp_path, raw)))
    fields = [line.split(":")[0] for line in r.stdout.splitlines()]
    assert r.returncode == 1 and fields == ["gcd clock.period", "gcd load"], r.stdout
    (tmp_path / "bad.yaml").write_text("clock: [\n")
    r = run("gcd", "--spec", str(tmp_path / "bad.yaml"))
    assert r.returncode == 2 and len(r.stderr.strip().splitlines()) == 1 and "bad.yaml" in r.stderr
    r = run("nosuchblock")
    assert r.returncode == 2 and "nosuchblock" in r.stderr
