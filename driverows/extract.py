"""Magic extraction in a fresh process (a GDS write or a full DRC in the same process drops
the nfet_g5v0d10v5 from the .ext): the LVS netlist, and the simulation netlist with parasitic
caps and merged fingers that characterisation, the views and the function checks all run on."""
from pathlib import Path

from . import DriverowsError, tools
from .netlist import diode_units, merge_parallel
from .tech import pdk_root


def _run(cmd, cwd):
    return tools.run(cmd, cwd=cwd, merge=True, timeout=900)


def port_index_lines(ports):
    """Magic commands that number the cell's port labels 1..n in the order `ports` gives, so
    ext2spice writes its .subckt line in that order. `port NAME index N` needs a box in a
    batch Magic; a name with no port label is skipped (the port check then names it)."""
    if not ports:
        return ""
    return "box values 0 0 0 0\n" + "".join(f"catch {{port {p} index {i}}}\n" for i, p in enumerate(ports, 1))


def magic_extract(gds, cell, outdir, caps=False, ports=None):
    """Extract `cell` of `gds` (hierarchically; netgen flattens what does not match). ports: the
    order of the .subckt line (default: Magic's own)."""
    out_spice = outdir / f"{cell}.lay.spice"
    script = outdir / "extract.tcl"
    opts = ("ext2spice format ngspice\next2spice subcircuit top on\next2spice cthresh 0\n"
            "ext2spice rthresh 0\n") if caps else "ext2spice lvs\n"
    load = f"load {cell}\n" + port_index_lines(ports)
    out_spice.unlink(missing_ok=True)      # an earlier run's netlist is never read as this run's
    script.write_text(f"""gds read {Path(gds).resolve()}
{load}extract all
{opts}ext2spice -o {out_spice}
quit -noprompt
""")
    rc = pdk_root() / "libs.tech" / "magic" / "sky130A.magicrc"
    code, out = _run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(script)], outdir)
    log = outdir / f"{cell}.extract.log"
    log.write_text(out or "")
    if code != 0 or not out_spice.is_file() or not out_spice.stat().st_size:
        state = "no" if not out_spice.is_file() else ("an empty" if not out_spice.stat().st_size else "a")
        raise DriverowsError(f"magic extraction of {cell} failed (exit {code}, {state} netlist {out_spice.name}; "
                             f"log {log})")
    return out_spice


def sim_netlist(gds, cell, outdir):
    """Extraction with parasitic caps, parallel fingers merged, diodes in um: the netlist every simulation
    (characterisation, function and static checks) runs on, written to outdir/<cell>.sim.spice."""
    out = Path(outdir) / f"{cell}.sim.spice"
    out.write_text(diode_units(merge_parallel(magic_extract(gds, cell, outdir, caps=True).read_text())))
    return out
