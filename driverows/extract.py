"""Magic extraction in a fresh process (a GDS write or a full DRC in the same process drops
the nfet_g5v0d10v5 from the .ext): the LVS netlist, and the simulation netlist with parasitic
caps and merged fingers that characterisation, the views and the function checks all run on."""
from pathlib import Path

from . import DriverowsError, tools
from .netlist import diode_units, merge_parallel
from .tech import pdk_root


def _run(cmd, cwd):
    return tools.run(cmd, cwd=cwd, merge=True, timeout=900)


def magic_extract(gds, cell, outdir, caps=False):
    """Extract `cell` of `gds` (hierarchically; netgen flattens what does not match)."""
    out_spice = outdir / f"{cell}.lay.spice"
    script = outdir / "extract.tcl"
    opts = ("ext2spice format ngspice\next2spice subcircuit top on\next2spice cthresh 0\n"
            "ext2spice rthresh 0\n") if caps else "ext2spice lvs\n"
    load = f"load {cell}\n"
    script.write_text(f"""gds read {Path(gds).resolve()}
{load}extract all
{opts}ext2spice -o {out_spice}
quit -noprompt
""")
    rc = pdk_root() / "libs.tech" / "magic" / "sky130A.magicrc"
    code, out = _run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(script)], outdir)
    if not out_spice.exists():
        raise DriverowsError(f"magic extraction of {cell} failed (exit {code}):\n{out[-1500:]}")
    return out_spice


def sim_netlist(gds, cell, outdir):
    """Extraction with parasitic caps, parallel fingers merged, diodes in um: the netlist every simulation
    (characterisation, function and static checks) runs on, written to outdir/<cell>.sim.spice."""
    out = Path(outdir) / f"{cell}.sim.spice"
    out.write_text(diode_units(merge_parallel(magic_extract(gds, cell, outdir, caps=True).read_text())))
    return out
