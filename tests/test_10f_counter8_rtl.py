"""counter8's RTL under its own testbench, without the block flow: block/counter8/counter8_tb.v
with block/counter8/counter8.v and the cells' Verilog models in iverilog, as checks.block.gls()
runs the routed netlist (the same testbench, with -DGLS). The RTL compiles plain and with
-g2012, and every CHECK passes: the first clock edge after each asynchronous reset counts with
en = 1 (power-up with the clock stopped, and resets in either clock phase) and does not with
en = 0. Copies of the RTL with the qualifier the block had before (a flop that resets to 0 ANDed
in), or with the flop without reset unmasked, fail the first-edge checks. Yosys maps the RTL
onto our Liberty with every library cell in it but those the flow places itself (fillers, tap,
the scan flop), a copy without one kept cell is caught, and the gate netlist it writes passes the
same testbench."""
import os
import re

import pytest

from checks import block
from driverows import DESIGN_DIR, ROOT, registry, tools
from driverows.characterise.liberty import lib_path

HERE = ROOT / "block" / "counter8"
RTL, TB = HERE / "counter8.v", HERE / "counter8_tb.v"
# CHECK lines the testbench prints on the RTL: steps 0-8 and the 23 reset / first-edge checks;
# the routed netlist adds three (scan_load 9, scan_shift 10, step 11)
RTL_CHECKS = 32
GLS_ONLY_CHECKS = 3
# the last gate of the qualifier as committed: the flop without reset through its mux (u21m)
QUALIFIER_END = ".A(ok0), .B(u21m), .C(u24), .X(ok)"


def _simulate(rtl, work, gen=()):
    """(vvp's exit code, its output) of the testbench on `rtl`; the compile must succeed."""
    work.mkdir(parents=True, exist_ok=True)
    exe = work / "rtl.vvp"
    tools.clear(exe)
    models = [str(DESIGN_DIR / f"{c}.v") for c in registry.cell_names()]
    code, log = tools.run(["iverilog", *gen, "-o", str(exe), str(TB), str(rtl), *models], cwd=work)
    assert code == 0 and exe.is_file() and exe.stat().st_size, \
        f"iverilog {' '.join(gen)} on {rtl}: {log[-2000:]}"
    return tools.run(["vvp", "-n", str(exe)], cwd=work)


def _damaged(tmp_path, old, new):
    text = RTL.read_text()
    assert text.count(old) == 1, f"{old!r} not once in {RTL}"
    out = tmp_path / "counter8.v"
    out.write_text(text.replace(old, new))
    return out


@pytest.mark.parametrize("gen", [[], ["-g2012"]], ids=["plain", "g2012"])
def test_rtl_compiles_and_passes_its_testbench(gen, tmp_path):
    """The committed RTL and testbench, plain Verilog and -g2012 (SystemVerilog keywords): the
    compile succeeds, vvp exits 0, and checks.block.gls_verdict passes with exactly RTL_CHECKS
    CHECK lines, every one PASS, and GLS PASS; the first-edge cases are among them."""
    code, out = _simulate(RTL, tmp_path, gen)
    verdict = block.gls_verdict(code, out, RTL_CHECKS)
    assert verdict["ok"] and verdict["checks"] == RTL_CHECKS, out[-3000:]
    names = re.findall(r"^CHECK (\w+) \d+ PASS", out, re.M)
    assert names.count("first_edge") == 7 and names.count("no_count") == 2, names


def test_routed_check_count_is_the_rtls_and_the_scan_checks():
    """The routed netlist's run prints the RTL's CHECK lines and those under -DGLS only (each
    check() call or literal CHECK line in the testbench's second `ifdef GLS block): where
    checks.block states counter8's count (GLS_CHECKS), it is that sum."""
    gls_part = TB.read_text().split("`ifdef GLS")[2].split("`endif")[0]
    assert len(re.findall(r'CHECK \w+ \d+ PASS"|\bcheck(?:_as)?\(', gls_part)) == GLS_ONLY_CHECKS, gls_part
    assert block.GLS_CHECKS.get("counter8", RTL_CHECKS + GLS_ONLY_CHECKS) == RTL_CHECKS + GLS_ONLY_CHECKS


@pytest.mark.parametrize("new, failing", [
    (QUALIFIER_END.replace("u21m", "f"), None),
    (QUALIFIER_END.replace("u21m", "u21"), ["first_edge 12"]),
], ids=["reset_flop_anded_in", "flop_without_reset_unmasked"])
def test_first_edge_check_catches_a_qualifier_that_is_0_after_reset(new, failing, tmp_path):
    """Damage to a copy of the RTL (the committed file is not touched):
    - reset_flop_anded_in: the qualifier's last AND takes f, the drvhv_dfrtp_1 that resets to 0
      and captures 1 on the first edge (the block's qualifier before it counted from the first
      edge): every first_edge check FAILs, the in-reset and en = 0 checks still PASS, no GLS PASS;
    - flop_without_reset_unmasked: it takes the drvhv_dfxtp_1's Q without the mux that shows a
      tie until the first edge after reset: the power-up first edge (the flop has never been
      clocked, its Q is x) FAILs, no GLS PASS."""
    code, out = _simulate(_damaged(tmp_path, QUALIFIER_END, new), tmp_path / "sim")
    verdict = block.gls_verdict(code, out, RTL_CHECKS)
    assert code == 0 and not verdict["ok"] and "GLS PASS" not in out, out[-3000:]
    first = [f"first_edge {n}" for n in re.findall(r"^CHECK first_edge (\d+)", out, re.M)]
    assert len(first) == 7, out[-3000:]
    if failing is None:
        assert set(first) <= set(verdict["failed"]), verdict["failed"]
        held = [f for f in verdict["failed"] if f.split()[0] in ("in_reset", "no_count")]
        assert not held, verdict["failed"]
    else:
        assert set(failing) <= set(verdict["failed"]), verdict["failed"]


def _platform_list(name):
    """The cells a variable of platform/drvhv/config.mk names (`export NAME = a b \\ c`)."""
    text = (ROOT / "platform" / "drvhv" / "config.mk").read_text().replace("\\\n", " ")
    m = re.search(rf"^export {name}\s*\??=(.*)$", text, re.M)
    assert m, f"platform/drvhv/config.mk sets no {name}"
    return m.group(1).split()


def _yosys(rtl, work):
    """The gate netlist Yosys writes for `rtl` (synth, dfflibmap and abc onto the tt Liberty)."""
    work.mkdir(parents=True, exist_ok=True)
    net = work / "counter8_syn.v"
    tools.clear(net)
    libs = [lib_path("tt_025C_3v30"), lib_path("tt_025C_3v30_lv1v80")]
    script = "".join(f"read_liberty -lib {lib}; " for lib in libs) + \
        f"read_verilog {rtl}; synth -top counter8 -flatten; dfflibmap -liberty {libs[0]}; " \
        f"abc -liberty {libs[0]}; opt_clean; write_verilog -noattr {net}"
    code, log = tools.run(["yosys", "-q", "-p", script], cwd=work, env=dict(os.environ, TMPDIR="/tmp"))
    assert code == 0 and net.is_file(), log[-2000:]
    return net


def _cells_the_rtl_must_hold():
    """Every library cell but those the flow places itself: the fillers and the tap, and the
    scan flop (scan insertion swaps the counter's flops for it)."""
    placed = set(_platform_list("FILL_CELLS")) | set(_platform_list("TAP_CELL_NAME")) | \
        {c for c in registry.cell_names() if (registry.load(c).CELL.get("sequential") or {}).get("scan")}
    return [c for c in registry.cell_names() if c not in placed]


def test_rtl_synthesises_to_every_library_cell(tmp_path):
    """Yosys (synth, dfflibmap and abc onto the tt Liberty) keeps every instantiated cell of the
    RTL: with the cells synthesis picks for the counter, every library cell the flow does not
    place itself has an instance (checks.block.usage / unused_cells, as on the routed block)."""
    missing = block.unused_cells(block.usage(_yosys(RTL, tmp_path)), _cells_the_rtl_must_hold())
    assert not missing, missing


def test_gate_netlist_passes_the_testbench(tmp_path):
    """The RTL mapped onto our cells by Yosys (zero-delay gate level, the counter's flops on
    drvhv_dfrtp_4 and its logic on the gates ABC picks) under the same testbench: every CHECK
    passes, the power-up first edge included (gate models propagate an x where the RTL's `if`
    would read it as 0)."""
    code, out = _simulate(_yosys(RTL, tmp_path), tmp_path / "sim")
    verdict = block.gls_verdict(code, out, RTL_CHECKS)
    assert verdict["ok"] and verdict["checks"] == RTL_CHECKS, out[-3000:]


def test_usage_check_catches_a_kept_cell_removed(tmp_path):
    """Damage: a copy of the RTL without its one drvhv_dlygate4 instance (keep_e18; its net
    left undriven): the same check names drvhv_dlygate4, and only it."""
    line = next(ln for ln in RTL.read_text().splitlines(keepends=True) if "drvhv_dlygate4" in ln)
    copy = _damaged(tmp_path, line, "")
    missing = block.unused_cells(block.usage(_yosys(copy, tmp_path / "syn")), _cells_the_rtl_must_hold())
    assert missing == ["drvhv_dlygate4"], missing
