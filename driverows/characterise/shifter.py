"""Level shifters' own figure: the lowest LVPWR at which a shifter still switches, at a corner.
One ngspice process steps LVPWR down from 1.98 V in LVPWR_STEP_V (alterparam, as the arc
benches do) through a transient that moves A up and back (A at LVPWR for an up-shifter, at VPWR
for a down-shifter); a step passes when X reaches 90 % of its supply after the rise and 10 %
after the fall. The answer is the lowest LVPWR above which every step passes. Cached by content
hash like every bench."""
import math
import re
from pathlib import Path

from .. import DriverowsError, registry
from .runner import CACHE, common, fill, simulate

LVPWR_TOP_V, LVPWR_BOTTOM_V, LVPWR_STEP_V = 1.98, 0.6, 0.02
X_HI_FRAC, X_LO_FRAC = 0.9, 0.1      # of X's supply: reached after A's rise / after its fall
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
    lowest = lowest_passing(steps, got, base["vdd"] if ls["output"] == "VPWR" else None)
    if lowest is None:
        raise DriverowsError(f"{cell} {cname}: does not switch even at LVPWR {LVPWR_TOP_V} V")
    return lowest, got


def switches(x_hi, x_lo, top):
    """True when X reached X_HI_FRAC of its supply `top` (V) after A's rise (x_hi) and X_LO_FRAC
    after its fall (x_lo); a value that is not a finite number is an error."""
    vals = (x_hi, x_lo, top)
    if not all(isinstance(x, (int, float)) and math.isfinite(x) for x in vals) or top <= 0:
        raise DriverowsError(f"X {x_hi!r} / {x_lo!r} on a supply of {top!r} V cannot be judged")
    return x_hi >= X_HI_FRAC * top and x_lo <= X_LO_FRAC * top


def lowest_passing(steps, got, vdd=None):
    """The lowest LVPWR step (steps from the top down) above which every step switches, or None
    when the top one does not; got {LVPWR: (x high, x low)}. X's supply is vdd (an up-shifter:
    VPWR), or each step's LVPWR itself when vdd is None (a down-shifter)."""
    lowest = None
    for v in steps:      # from the top: the first failing step ends the passing range
        hi, lo = got[v]
        if not switches(hi, lo, v if vdd is None else vdd):
            break
        lowest = v
    return lowest
