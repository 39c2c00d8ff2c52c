"""Level shifters' own figure: the lowest LVPWR at which a shifter still switches, at a corner.
One ngspice process steps LVPWR down from 1.98 V in LVPWR_STEP_V (alterparam, as the arc
benches do) through a transient that moves A up and back (A at LVPWR for an up-shifter, at VPWR
for a down-shifter); a step passes when X reaches 90 % of its supply after the rise and 10 %
after the fall. The answer is the lowest LVPWR above which every step passes. Cached by content
hash like every bench."""
import re
from pathlib import Path

from .. import DriverowsError, registry
from .runner import CACHE, common, fill, simulate

LVPWR_TOP_V, LVPWR_BOTTOM_V, LVPWR_STEP_V = 1.98, 0.6, 0.02
HOLD_NS, LOAD_FF = 20.0, 10.0

DECK = """* lowest LVPWR at which @cell@ switches, corner @corner@ (VPWR @vdd@ V)
@models@
.include @netlist@
.temp @temp@
.param lv=1.8
VPWR VPWR 0 @vdd@
VGND VGND 0 0
VLVPWR LVPWR 0 'lv'
VA A 0 PWL(0 0 1n 0 1.1n '@a_high@' @t_fall@n '@a_high@' @t_fall2@n 0)
CL X 0 @load@f
XDUT @ports@ @cell@
.control
set noaskquit
set num_threads=1
foreach v @steps@
  alterparam lv=$v
  reset
  tran 0.02n @tstop@n
  meas tran x_hi find v(x) at=@t_hi@n
  meas tran x_lo find v(x) at=@t_lo@n
  echo STEP $v
  print x_hi x_lo
end
.endc
.end
"""


def min_lvpwr(cell, cname, net, opts=None):
    """(lowest passing LVPWR in V, {LVPWR: (x high, x low)}) of a level shifter at a corner
    (its VPWR, models and temperature; LVPWR is what is stepped)."""
    meta = registry.load(cell).CELL
    ls = meta.get("level_shifter")
    if not ls:
        raise DriverowsError(f"{cell} is not a level shifter")
    base = common(cell, cname, net, opts or {})
    n = int(round((LVPWR_TOP_V - LVPWR_BOTTOM_V) / LVPWR_STEP_V))
    steps = [round(LVPWR_TOP_V - k * LVPWR_STEP_V, 3) for k in range(n + 1)]
    deck = fill(DECK, **base, a_high="lv" if ls["input"] == "LVPWR" else base["vdd"], load=LOAD_FF,
                t_fall=1 + HOLD_NS, t_fall2=1.1 + HOLD_NS, tstop=2 * HOLD_NS + 1, t_hi=HOLD_NS, t_lo=2 * HOLD_NS,
                steps=" ".join(f"{s:g}" for s in steps))
    d, _ = simulate(deck, Path(net).read_text(), CACHE / "runs" / f"{cell}.{cname}.min_lvpwr", opts or {})
    text = (d / "bench.log").read_text()
    got = {}
    for m in re.finditer(r"STEP ([0-9.]+)\s+x_hi\s*=\s*([-+0-9.eE]+)\s+x_lo\s*=\s*([-+0-9.eE]+)", text):
        got[float(m.group(1))] = (float(m.group(2)), float(m.group(3)))
    if len(got) != len(steps):
        raise DriverowsError(f"{cell} {cname}: {len(got)} of {len(steps)} LVPWR steps simulated (see {d}/bench.log)")
    lowest = None
    for v in steps:      # from the top: the first failing step ends the passing range
        hi, lo = got[v]
        top = base["vdd"] if ls["output"] == "VPWR" else v
        if hi < 0.9 * top or lo > 0.1 * top:
            break
        lowest = v
    if lowest is None:
        raise DriverowsError(f"{cell} {cname}: does not switch even at LVPWR {LVPWR_TOP_V} V")
    return lowest, got
