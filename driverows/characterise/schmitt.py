"""A Schmitt trigger's thresholds and transfer curve at a corner: one slow transient (A ramps
from 0 to the supply in RAMP_US and back, X unloaded) gives VT+ (A where X crosses half the
supply going up) and VT- (going down), and the curve X(A) both ways. A ramp this slow is a DC
sweep that keeps the branch the trigger is on (ngspice's DC sweep may jump branches where the
trigger is bistable). Cached by content hash like every bench."""
import re
from pathlib import Path

from .. import DriverowsError
from .runner import CACHE, common, fill, simulate

RAMP_US = 1.0
DECK = """* Schmitt thresholds of @cell@, corner @corner@ (VPWR @vdd@ V)
@models@
.include @netlist@
.temp @temp@
VPWR VPWR 0 @vdd@
VGND VGND 0 0
VA @inp@ 0 PWL(0 0 @ramp@u @vdd@ '2*@ramp@'u 0)
XDUT @ports@ @cell@
.control
set noaskquit
set num_threads=1
tran 1n '2*@ramp@'u
meas tran vt_plus find v(@inp@) when v(@out@)=@half@ rise=1
meas tran vt_minus find v(@inp@) when v(@out@)=@half@ fall=1
linearize v(@inp@) v(@out@)
wrdata curve.txt v(@inp@) v(@out@)
.endc
.end
"""


def thresholds(cell, cname, net, meta, opts=None, vdd=None):
    """{'vt_plus', 'vt_minus', 'curve': [(t, A, X)]} in V; vdd overrides the corner's supply."""
    base = common(cell, cname, net, opts or {})
    if vdd is not None:
        base["vdd"] = vdd
    (out,) = meta["outputs"]
    deck = fill(DECK.replace("'2*@ramp@'u", f"{2 * RAMP_US}u"), **base, inp=meta["schmitt"]["input"], out=out,
                ramp=RAMP_US, half=base["vdd"] / 2)
    d, _ = simulate(deck, Path(net).read_text(), CACHE / "runs" / f"{cell}.{cname}.{base['vdd']}.schmitt",
                    opts or {})
    text = (d / "bench.log").read_text()
    got = dict(re.findall(r"^(vt_plus|vt_minus)\s*=\s*([-+0-9.eE]+)", text, re.M))
    if len(got) != 2:
        raise DriverowsError(f"{cell} {cname}: the output never crossed half the supply (see {d}/bench.log)")
    curve = [tuple(float(v) for v in line.split()[:4:1]) for line in (d / "curve.txt").read_text().splitlines()
             if line.strip() and not line.startswith(("#", "t"))]
    return {"vt_plus": float(got["vt_plus"]), "vt_minus": float(got["vt_minus"]),
            "curve": [(c[0], c[1], c[3]) for c in curve]}
