"""Checks that cannot run: each check, run as its own process on one small cell or a tiny layout,
with its tool taken away or replaced, or its input damaged in a copy, must stop with exit 2 and
ONE line on stderr naming the tool or file — never exit 1 ("violations found"), never 0, never a
traceback.

The tool is replaced by a stand-in put first on PATH (in tmp_path): one that exits 139 without
writing anything (`crashes`), one that exits 0 without writing anything (`silent`), or a wrapper
of the real tool whose output is cut short, has a section removed or a value garbled. `missing`
takes the tool off PATH (every other folder of PATH kept, so python and the other tools run).
Case ids read `<check>-<tool or input>-<how>`. The function, static and oxide checks take their
layout from a copy (--gds), so their work folder is the copy's own, never the built cell's."""
import os
import shutil
import subprocess
import sys
import textwrap

import pytest

from driverows import BUILD_DIR, DESIGN_DIR, ROOT

CELL = "drvhv_inv_1"           # one small logic cell
TIE = "drvhv_tiehi"            # one small cell of the static check
SHIFTER = "drvhv_lsup_1"       # the oxide check's cells are the level shifters
DESIGN = "counter8"

CRASHES = "#!/bin/sh\nexit 139\n"
SILENT = "#!/bin/sh\nexit 0\n"
# a value line of ngspice's output: `name = number` (v_y_0, st_x0_gs, v(hi), ci, ileak)
VALUE_LINE = r"^([A-Za-z_][A-Za-z0-9_()]*) += +[-+0-9.eE]+$"


def _wrapper(tool, shell_filter):
    """A stand-in that runs the real `tool` and passes its output through `shell_filter`
    (exit 0: a tool that ran, with a report that is wrong)."""
    real = shutil.which(tool)
    assert real, f"{tool} not on this machine's PATH"
    return f'#!/bin/sh\n"{real}" "$@" 2>&1 | {shell_filter}\nexit 0\n'


def _writes_output(tool):
    """A stand-in compiler that writes a placeholder to its -o file and exits 0 (so the tool after
    it, the one under test, gets to run)."""
    return textwrap.dedent(f"""\
        #!/bin/sh
        # stand-in {tool}: writes its -o file, prints nothing
        while [ $# -gt 0 ]; do if [ "$1" = -o ]; then echo stand-in > "$2"; fi; shift; done
        exit 0
        """)


def _path_without(tmp, tool):
    """PATH with every folder holding `tool` replaced by a folder of links to all its other
    entries: the tool is missing, everything else found as before."""
    out = []
    for k, d in enumerate(os.environ["PATH"].split(os.pathsep)):
        if not d or not os.path.exists(os.path.join(d, tool)):
            out.append(d)
            continue
        farm = tmp / f"path-without-{tool}-{k}"
        farm.mkdir()
        for name in os.listdir(d):
            if name != tool:
                (farm / name).symlink_to(os.path.join(d, name))
        out.append(str(farm))
    return os.pathsep.join(out)


def _env(tmp, stand_ins=None, missing=None):
    """The environment of one run: stand-ins {tool: script} first on PATH, or `missing` off it."""
    path = _path_without(tmp, missing) if missing else os.environ["PATH"]
    if stand_ins:
        d = tmp / "stand-ins"
        d.mkdir()
        for tool, script in stand_ins.items():
            (d / tool).write_text(script)
            (d / tool).chmod(0o755)
        path = f"{d}{os.pathsep}{path}"
    return dict(os.environ, PATH=path, PYTHONPATH=str(ROOT), DRIVEROWS_JOBS="1")


def _one_error(proc, *words):
    """Exit 2, one line on stderr starting 'error:', holding every one of `words`."""
    lines = proc.stderr.strip().splitlines()
    assert proc.returncode == 2, f"exit {proc.returncode}\nstdout:\n{proc.stdout[-2000:]}\nstderr:\n{proc.stderr}"
    assert "Traceback" not in proc.stderr, proc.stderr
    assert len(lines) == 1 and lines[0].startswith("error: "), f"stderr is not one error line:\n{proc.stderr}"
    for w in words:
        assert str(w) in lines[0], f"{w!r} not in: {lines[0]}"
    return lines[0]


def _run(args, env):
    return subprocess.run([sys.executable, *args], cwd=ROOT, env=env, capture_output=True, text=True, timeout=900)


def _copy(tmp, src, name=None):
    dst = tmp / (name or src.name)
    dst.write_bytes(src.read_bytes())
    return dst


@pytest.fixture
def layout_copy(tmp_path):
    """copy(cell): a copy of the cell's built layout in tmp_path, for --gds; the work folders the
    checks make for it (one per copy, under the checkout's scratch folder) go with the test."""
    from checks.drc import WORK
    from checks.function import given_tag
    made = []

    def copy(cell):
        gds = _copy(tmp_path, BUILD_DIR / "gds" / f"{cell}.gds")
        made.append((cell, gds))
        return gds
    yield copy
    for cell, gds in made:
        for kind in ("function", "static"):
            shutil.rmtree(WORK / kind / given_tag(cell, gds), ignore_errors=True)


# ---- the function check (extraction, iverilog + vvp, ngspice) ------------------------------
FUNCTION_TOOLS = {
    # case: (stand-ins, missing tool, words of the error line)
    # (the extraction's own wording is driverows/extract.py's: the tool and its exit are named)
    "magic-crashes": ({"magic": CRASHES}, None, ("magic", "139")),
    "magic-silent": ({"magic": SILENT}, None, ("magic", " 0")),
    "magic-missing": (None, "magic", ("magic: not found on PATH",)),
    "iverilog-crashes": ({"iverilog": CRASHES}, None, ("iverilog", "exited 139")),
    "iverilog-silent": ({"iverilog": SILENT}, None, ("iverilog", "wrote no", "tb.vvp")),
    "iverilog-missing": (None, "iverilog", ("iverilog: not found on PATH",)),
    "vvp-crashes": ({"vvp": CRASHES}, None, ("vvp", "exited 139")),
    "vvp-silent": ({"vvp": SILENT}, None, ("vvp", "exited 0 with no output")),
    "vvp-missing": (None, "vvp", ("vvp: not found on PATH",)),
    "vvp-truncated_output": ({"vvp": _wrapper("vvp", "head -n 1")}, None, ("vvp", "printed 1 of 3 vectors")),
    "vvp-garbled_vector": ({"vvp": _wrapper("vvp", "sed 's/^V .*/V 2/'")}, None, ("vvp", "unparsed vector")),
    "ngspice-crashes": ({"ngspice": CRASHES}, None, ("ngspice", "function_tt.spi", "exited 139")),
    "ngspice-silent": ({"ngspice": SILENT}, None, ("ngspice", "function_tt.spi", "exited 0 with no output")),
    "ngspice-missing": (None, "ngspice", ("ngspice: not found on PATH",)),
    "ngspice-truncated_output": ({"ngspice": _wrapper("ngspice", f"sed -E '/{VALUE_LINE}/,$d'")}, None,
                                 ("ngspice printed no v_y_0", "function_tt.log")),
    "ngspice-garbled_value": ({"ngspice": _wrapper("ngspice", f"sed -E 's/{VALUE_LINE}/\\1 = 3.3e+/'")}, None,
                              ("unparsed line", "function_tt.log", "= 3.3e+")),
    "ngspice-stress_section_missing": ({"ngspice": _wrapper("ngspice", "grep -v '^st_'")}, None,
                                       ("no stress value st_", "function_tt.log")),
}


@pytest.mark.parametrize("case", sorted(FUNCTION_TOOLS), ids=[f"function-{c}" for c in sorted(FUNCTION_TOOLS)])
def test_function_check_without_its_tool(case, tmp_path, layout_copy):
    """checks.function on a copy of inv_1's layout at tt, one of its tools crashing, silent,
    missing, or its output cut short / garbled / without its stress lines: exit 2, one line
    naming the tool (or the log of the output it could not read)."""
    stand_ins, missing, words = FUNCTION_TOOLS[case]
    gds = layout_copy(CELL)
    proc = _run(["-m", "checks.function", "--corners", "tt", CELL, "--gds", str(gds)],
                _env(tmp_path, stand_ins, missing))
    _one_error(proc, *words)


def test_function_check_runs_on_a_copy(tmp_path, layout_copy):
    """The clean path of the cases above: the same copy with every tool in place passes (exit 0)."""
    gds = layout_copy(CELL)
    proc = _run(["-m", "checks.function", "--corners", "tt", CELL, "--gds", str(gds)], _env(tmp_path))
    assert proc.returncode == 0 and " tt pass " in proc.stdout, proc.stdout + proc.stderr


@pytest.mark.parametrize("how", ["empty", "corrupt"], ids=["function-gds-empty", "function-gds-corrupt"])
def test_function_check_on_a_layout_it_cannot_read(how, tmp_path):
    """An empty GDS, and a GDS cut short after 600 bytes: the input guard's one line naming the
    file, before Magic starts (a stand-in magic that would crash is never reached)."""
    gds = tmp_path / f"{how}.gds"
    gds.write_bytes(b"" if how == "empty" else (BUILD_DIR / "gds" / f"{CELL}.gds").read_bytes()[:600])
    proc = _run(["-m", "checks.function", "--corners", "tt", CELL, "--gds", str(gds)],
                _env(tmp_path, {"magic": CRASHES}))
    _one_error(proc, gds, "empty file" if how == "empty" else "corrupt GDS")


def test_function_check_reads_no_earlier_run(tmp_path, layout_copy):
    """A clean run, then the same copy with Magic and iverilog silent: the outputs the first run
    left (the extraction, the compiled bench) are removed before the tools start, so the second
    run stops (exit 2) instead of passing on the first run's files."""
    gds = layout_copy(CELL)
    args = ["-m", "checks.function", "--corners", "tt", CELL, "--gds", str(gds)]
    first = _run(args, _env(tmp_path))
    assert first.returncode == 0, first.stdout + first.stderr
    (tmp_path / "again").mkdir()
    _one_error(_run(args, _env(tmp_path / "again", {"magic": SILENT})), "magic")
    (tmp_path / "iverilog").mkdir()
    _one_error(_run(args, _env(tmp_path / "iverilog", {"iverilog": SILENT})), "iverilog", "wrote no")


# ---- the static check (ties, decaps) ---------------------------------------------------------
STATIC_TOOLS = {
    "magic-crashes": ({"magic": CRASHES}, None, ("magic", "139")),
    "magic-silent": ({"magic": SILENT}, None, ("magic", " 0")),
    "magic-missing": (None, "magic", ("magic: not found on PATH",)),
    "ngspice-crashes": ({"ngspice": CRASHES}, None, ("ngspice", "dc_tt.spi", "exited 139")),
    "ngspice-silent": ({"ngspice": SILENT}, None, ("ngspice", "dc_tt.spi", "exited 0 with no output")),
    "ngspice-missing": (None, "ngspice", ("ngspice: not found on PATH",)),
    "ngspice-truncated_output": ({"ngspice": _wrapper("ngspice", f"sed -E '/{VALUE_LINE}/,$d'")}, None,
                                 ("ngspice printed no v(hi)", "dc_tt.log")),
    "ngspice-garbled_value": ({"ngspice": _wrapper("ngspice", f"sed -E 's/{VALUE_LINE}/\\1 = 3.3e+/'")}, None,
                              ("unparsed line", "dc_tt.log")),
}


@pytest.mark.parametrize("case", sorted(STATIC_TOOLS), ids=[f"static-{c}" for c in sorted(STATIC_TOOLS)])
def test_static_check_without_its_tool(case, tmp_path, layout_copy):
    """checks.static on a copy of tiehi's layout at tt, Magic or ngspice crashing, silent,
    missing, or ngspice's output cut short / garbled: exit 2, one line naming the tool or log."""
    stand_ins, missing, words = STATIC_TOOLS[case]
    gds = layout_copy(TIE)
    proc = _run(["-m", "checks.static", "--corners", "tt", TIE, "--gds", str(gds)], _env(tmp_path, stand_ins, missing))
    _one_error(proc, *words)


@pytest.mark.parametrize("how", ["empty", "corrupt"], ids=["static-gds-empty", "static-gds-corrupt"])
def test_static_check_on_a_layout_it_cannot_read(how, tmp_path):
    gds = tmp_path / f"{how}.gds"
    gds.write_bytes(b"" if how == "empty" else (BUILD_DIR / "gds" / f"{TIE}.gds").read_bytes()[:600])
    proc = _run(["-m", "checks.static", "--corners", "tt", TIE, "--gds", str(gds)], _env(tmp_path))
    _one_error(proc, gds, "empty file" if how == "empty" else "corrupt GDS")


# ---- the oxide check (the function check's stress record of a level shifter) ----------------
OXIDE_TOOLS = {
    "ngspice-crashes": ({"ngspice": CRASHES}, None, ("ngspice", "exited 139")),
    "ngspice-silent": ({"ngspice": SILENT}, None, ("ngspice", "exited 0 with no output")),
    "ngspice-missing": (None, "ngspice", ("ngspice: not found on PATH",)),
    "ngspice-stress_section_missing": ({"ngspice": _wrapper("ngspice", "grep -v '^st_'")}, None,
                                       ("no stress value st_", "function_tt.log")),
    "ngspice-garbled_stress": ({"ngspice": _wrapper("ngspice", "sed -E 's/^(st_[a-z0-9_]+) = .*/\\1 = 5.5V/'")},
                               None, ("unparsed line", "function_tt.log", "= 5.5V")),
}


@pytest.mark.parametrize("case", sorted(OXIDE_TOOLS), ids=[f"oxide-{c}" for c in sorted(OXIDE_TOOLS)])
def test_oxide_check_without_its_simulation(case, tmp_path, layout_copy):
    """checks.oxide on a copy of lsup_1's layout at tt, ngspice crashing, silent, missing, or its
    stress lines removed or garbled: exit 2 naming the tool or the log, never '0 values over
    their rating'."""
    stand_ins, missing, words = OXIDE_TOOLS[case]
    gds = layout_copy(SHIFTER)
    proc = _run(["-m", "checks.oxide", "--corners", "tt", SHIFTER, "--gds", str(gds)],
                _env(tmp_path, stand_ins, missing))
    _one_error(proc, *words)
    assert "values over their rating" not in proc.stdout


# ---- the LEF check ---------------------------------------------------------------------------
def _lef_damages():
    """{case: (damage of the LEF text, words of the error line)}: each a LEF the check cannot
    read whole."""
    def cut(text):
        return text[:text.index("  END VGND")]

    def swap(old, new):
        def f(text):
            assert text.count(old) >= 1, old
            return text.replace(old, new, 1)
        return f
    return {
        "empty": (lambda t: "", ("empty file",)),
        "cut_short": (cut, ("cut short", "inside a PIN VGND", "no END LIBRARY")),
        "end_library_missing": (swap("END LIBRARY", ""), ("cut short", "no END LIBRARY")),
        "size_missing": (lambda t: "\n".join(l for l in t.splitlines() if "SIZE" not in l) + "\n", ("has no SIZE",)),
        "garbled_number": (swap("RECT 0.000 -0.240", "RECT 0.000 -O.240"), ("line", "not a number", "-O.240")),
        "unknown_line": (swap("    PORT\n", "    PORTS\n"), ("line", "unparsed line", "PORTS")),
        "statement_unclosed": (swap("SITE drvhv_site ;", "SITE drvhv_site"), ("line", "unparsed line", "SITE")),
        "pin_without_rect": (swap("      LAYER pwell ;\n        RECT 0.000 0.000 1.920 3.200 ;\n", ""),
                             ("PIN VNB has no RECT",)),
        "another_macro": (lambda t: t.replace(CELL, "drvhv_inv_2"), ("MACRO drvhv_inv_2, not drvhv_inv_1",)),
    }


LEF_DAMAGES = _lef_damages()


@pytest.mark.parametrize("case", sorted(LEF_DAMAGES) + ["missing"],
                         ids=[f"lef_layout-lef-{c}" for c in sorted(LEF_DAMAGES) + ["missing"]])
def test_lef_check_on_a_lef_it_cannot_read(case, tmp_path):
    """checks.lef_layout inv_1 --lef on a damaged copy of its LEF: exit 2, one line naming the
    copy (and the line it could not read), never a verdict on what part of the LEF it read."""
    lef = tmp_path / f"{CELL}.lef"
    if case != "missing":
        damage, words = LEF_DAMAGES[case]
        text = (DESIGN_DIR / f"{CELL}.lef").read_text()
        lef.write_text(damage(text))
        assert lef.read_text() != text
    else:
        words = ("no such file",)
    proc = _run(["-m", "checks.lef_layout", CELL, "--lef", str(lef)], _env(tmp_path))
    _one_error(proc, lef, *words)


def test_lef_check_reads_the_committed_lef_given_as_a_copy(tmp_path):
    """The clean path: an unchanged copy given with --lef passes (exit 0)."""
    lef = _copy(tmp_path, DESIGN_DIR / f"{CELL}.lef")
    proc = _run(["-m", "checks.lef_layout", CELL, "--lef", str(lef)], _env(tmp_path))
    assert proc.returncode == 0 and f"{CELL}: ok" in proc.stdout, proc.stdout + proc.stderr


# ---- the tap and antenna checks (KLayout in-process: their input is the layout) -------------
def _metal_only(path):
    """A tiny GDS: one met1 box in a top cell 'top' (shapes, but no gate and no diffusion)."""
    import klayout.db as db
    from driverows.tech import load_layers
    ly = db.Layout()
    top = ly.create_cell("top")
    top.shapes(ly.layer(*load_layers()[("met1", "drawing")])).insert(db.DBox(0, 0, 2, 0.5))
    ly.write(str(path))
    return path


@pytest.mark.parametrize("check", ["taps", "antenna"], ids=["taps-top_cell-missing", "antenna-top_cell-missing"])
def test_block_layout_checks_on_a_missing_top_cell(check, tmp_path):
    """checks.taps / checks.antenna GDS TOPCELL naming a cell the layout does not hold: exit 2,
    one line naming the file and the cell."""
    gds = _metal_only(tmp_path / "tiny.gds")
    _one_error(_run(["-m", f"checks.{check}", str(gds), "counter8"], _env(tmp_path)), gds, "no cell counter8")


@pytest.mark.parametrize("check", ["taps", "antenna"], ids=["taps-arguments-none", "antenna-arguments-none"])
def test_block_layout_checks_without_a_layout(check, tmp_path):
    _one_error(_run(["-m", f"checks.{check}"], _env(tmp_path)), "usage", f"checks.{check} GDS")


def test_antenna_check_with_no_gate_to_measure(tmp_path):
    """A layout with shapes but not a single gate (poly over diff): nothing was measured, so it
    is no pass; exit 2 naming the file."""
    gds = _metal_only(tmp_path / "tiny.gds")
    _one_error(_run(["-m", "checks.antenna", str(gds)], _env(tmp_path)), gds, "no gate")


# ---- the block sign-off: the parts that run without a routed block ---------------------------
def test_block_signoff_without_the_flows_results(tmp_path):
    """checks.block --flow on an empty folder: exit 2 naming the missing 6_final.gds, no report."""
    report = tmp_path / "block.md"
    proc = _run(["-m", "checks.block", "--flow", str(tmp_path / "flow"), "--report", str(report)], _env(tmp_path))
    _one_error(proc, tmp_path / "flow", "6_final.gds missing")
    assert not report.exists()


def test_block_signoff_of_an_unknown_design(tmp_path):
    _one_error(_run(["-m", "checks.block", "--design", "nosuch", "--report", str(tmp_path / "r.md")], _env(tmp_path)),
               "block/nosuch", "no such design")


# one part of the sign-off in its own process, its DriverowsError mapped as every check's main does
PART = """
import sys
from pathlib import Path
from driverows import command
from checks import antenna, block
flow, work = Path(sys.argv[2]), Path(sys.argv[3])
block.FLOWS[{design!r}] = flow
work.mkdir(parents=True, exist_ok=True)
parts = {{"sta": lambda: block.sta({design!r}, "tt_025C_3v30", work),
         "gls": lambda: block.gls({design!r}, work),
         "power_netlist": lambda: block.power_netlist({design!r}, work),
         "antenna_repair": lambda: antenna.repair_with_diode(work)}}
sys.exit(command(lambda argv: print(parts[sys.argv[1]]()) or 0)(None))
""".format(design=DESIGN)


def _flow(tmp):
    """A stand-in flow folder: the routed block's result files by name (a small cell's layout as
    6_final.gds, a module stub as 6_final.v), enough for a part to start its tool."""
    base = tmp / "flow" / "results" / "drvhv" / DESIGN / "base"
    base.mkdir(parents=True)
    _copy(base, BUILD_DIR / "gds" / f"{CELL}.gds", "6_final.gds")
    (base / "6_final.v").write_text(f"module {DESIGN} (); endmodule\n")
    (base / "6_final.sdc").write_text("")
    (base / "6_final.odb").write_text("")
    return tmp / "flow"


BLOCK_PARTS = {
    "sta-crashes": ("sta", {"sta": CRASHES}, None, ("sta on sta_tt_025C_3v30.tcl exited 139",)),
    "sta-silent": ("sta", {"sta": SILENT}, None, ("sta on sta_tt_025C_3v30.tcl exited 0 with no output",)),
    "sta-missing": ("sta", None, "sta", ("sta: not found on PATH",)),
    "sta-slack_line_missing": ("sta", {"sta": "#!/bin/sh\necho 'PERIOD 20 SLACK INF'\n"}, None,
                               ("printed no 'PERIOD p SLACK s' line", "sta_tt_025C_3v30.log")),
    "sta-garbled_slack": ("sta", {"sta": "#!/bin/sh\necho 'PERIOD 20 SLACK 3.9e'\n"}, None,
                          ("unparsed line", "PERIOD 20 SLACK 3.9e")),
    "gls-iverilog_crashes": ("gls", {"iverilog": CRASHES}, None, ("iverilog on the routed counter8 exited 139",)),
    "gls-iverilog_silent": ("gls", {"iverilog": SILENT}, None, ("iverilog", "wrote no", "gls.vvp")),
    "gls-iverilog_missing": ("gls", None, "iverilog", ("iverilog: not found on PATH",)),
    "gls-vvp_crashes": ("gls", {"iverilog": _writes_output("iverilog"), "vvp": CRASHES}, None,
                        ("vvp on the routed counter8's testbench exited 139",)),
    "gls-vvp_silent": ("gls", {"iverilog": _writes_output("iverilog"), "vvp": SILENT}, None,
                       ("vvp on the routed counter8's testbench exited 0 with no output",)),
    "power_netlist-openroad_crashes": ("power_netlist", {"openroad": CRASHES}, None, ("openroad", "exited 139")),
    "power_netlist-openroad_silent": ("power_netlist", {"openroad": SILENT}, None,
                                      ("openroad", "wrote no", "counter8_pwr.v")),
    "power_netlist-openroad_missing": ("power_netlist", None, "openroad", ("openroad: not found on PATH",)),
}


@pytest.mark.parametrize("case", sorted(BLOCK_PARTS), ids=[f"block-{c}" for c in sorted(BLOCK_PARTS)])
def test_block_signoff_part_without_its_tool(case, tmp_path):
    """One part of checks.block (OpenSTA, the gate-level simulation, OpenROAD's powered netlist)
    on a stand-in flow folder, its tool crashing, silent, missing or printing a line it cannot
    read: exit 2, one line naming the tool or its log (the sign-off would stop there)."""
    part, stand_ins, missing, words = BLOCK_PARTS[case]
    proc = _run(["-c", PART, part, str(_flow(tmp_path)), str(tmp_path / "work")], _env(tmp_path, stand_ins, missing))
    _one_error(proc, *words)


ANTENNA_REPAIR = {
    "crashes": ({"openroad": CRASHES}, None, ("openroad on antenna_repair.tcl exited 139",)),
    "silent": ({"openroad": SILENT}, None, ("openroad on antenna_repair.tcl exited 0 with no output",)),
    "missing": (None, "openroad", ("openroad: not found on PATH",)),
    "result_line_missing": ({"openroad": "#!/bin/sh\necho 'global routing done'\n"}, None,
                            ("printed 0 'antenna: before N diodes D after M' lines", "antenna_repair.log")),
}


@pytest.mark.parametrize("case", sorted(ANTENNA_REPAIR), ids=[f"antenna-openroad-{c}" for c in sorted(ANTENNA_REPAIR)])
def test_antenna_repair_without_openroad(case, tmp_path):
    """checks.antenna's diode repair (OpenROAD repair_antennas) with openroad crashing, silent,
    missing or without its result line: exit 2, one line naming openroad."""
    stand_ins, missing, words = ANTENNA_REPAIR[case]
    proc = _run(["-c", PART, "antenna_repair", str(tmp_path / "flow"), str(tmp_path / "work")],
                _env(tmp_path, stand_ins, missing))
    _one_error(proc, *words)
