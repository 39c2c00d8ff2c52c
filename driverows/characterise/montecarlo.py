"""Monte Carlo of every logic cell: the kit's `.lib mc` section (process variation) with its
mismatch switch on (MC_MM_SWITCH = 1: process and mismatch), cut to our devices like every
other deck, on the same extracted netlists. One ngspice process per cell and supply runs every
sample: `setseed SEED`, then per run `mc_source` (the deck re-read with new random values), one
transient: the main arc at (0.2 ns input transition, a load of 4 x the input pin's capacitance
from the tt Liberty; the worse of the two edges), then the arc's input ramped up over RAMP_US
(the switching threshold: the input where the output crosses half its supply; a ramp, not a
DC sweep, so a Schmitt input gives its VT+ rather than a branch jump).

- combinational cells: the first arc (DECK);
- level shifters: the same arc with A and X at their own domains (LVPWR = LVPWR_V), the
  threshold on A's scale, the output's half-supply crossing the event;
- flops and latches (SEQ_DECK): the clock (GATE) -> Q edge capturing a 1, then a 0, and the
  clock pin ramped with D = 1: the threshold is the clock level at which Q moves (the clock
  inverter's trip point), the delay the worse of the two capture edges.

The seed and the run count are part of the deck, so the content-hash cache makes a repeated run
with nothing changed simulate nothing and the same seed give the same samples."""
import re
import statistics
from pathlib import Path

from .. import DriverowsError, registry
from .combinational import _static as static_levels
from .combinational import arcs
from .runner import CACHE, dut_ports, fill, netlist, simulate
from . import models

SEED = 20261216
MC_SLEW_NS, MC_LOAD_X = 0.2, 4.0      # the arc's point: input transition, load / input capacitance
RAMP_US = 1.0                          # the threshold ramp
SUPPLIES = {"3v3": 3.3, "5v0": 5.0}
LVPWR_V = 1.8                          # the level shifters' low domain in every run

DECK = """* Monte Carlo of @cell@ at @vdd@ V: @runs@ runs, seed @seed@, arc @in@ -> @out@
@models@
.param MC_MM_SWITCH=1
.include @netlist@
.temp 25
.param tramp='@slew@n/0.6'
VPWR VPWR 0 @vdd@
VGND VGND 0 0@lvpwr@
VIN @in@ 0 PWL(0 0 1n 0 '1n+tramp' @vin@ 11n @vin@ '11n+tramp' 0 21n 0 '21n+@ramp@u' @vin@)
@static_inputs@
CL @out@ 0 @load@f
XDUT @ports@ @cell@
.control
set noaskquit
set num_threads=1
setseed @seed@
let run = 0
while run < @runs@
  echo MCRUN $&run
  mc_source
  tran 0.01n @tstop@n 0 0.5n
  meas tran d_rise trig v(@in@) val=@half_in@ rise=1 targ v(@out@) val=@half@ cross=1
  meas tran d_fall trig v(@in@) val=@half_in@ fall=1 targ v(@out@) val=@half@ cross=2
  meas tran vth find v(@in@) when v(@out@)=@half@ cross=3
  let run = run + 1
end
.endc
.end
"""

# flops and latches: D is 1 from 3 to 12 ns and from 22 ns; the clock (initially @clk0@: a latch
# starts transparent with D = 0, a flop starts in reset, a flop without one with @clk_init@: a
# clock pulse that captures D = 0, the measurements then counting edges from @td@) captures 1 at
# 5 ns and 0 at 15 ns with sharp edges, then ramps from 25 ns with D = 1: Q crosses half the
# supply at the trip point
SEQ_DECK = """* Monte Carlo of @cell@ at @vdd@ V: @runs@ runs, seed @seed@, @clk@ -> Q
@models@
.param MC_MM_SWITCH=1
.include @netlist@
.temp 25
.param tramp='@slew@n/0.6'
VPWR VPWR 0 @vdd@
VGND VGND 0 0
VCLK @clk@ 0 PWL(0 @clk0v@ @clk_init@2n @clk0v@ 2.1n 0 5n 0 '5n+tramp' @vdd@ 10n @vdd@ 10.1n 0 15n 0 '15n+tramp' @vdd@ 20n @vdd@ 20.1n 0 25n 0 '25n+@ramp@u' @vdd@)
VD D 0 PWL(0 0 3n 0 3.1n @vdd@ 12n @vdd@ 12.1n 0 22n 0 22.1n @vdd@)
@static_inputs@
CL Q 0 @load@f
XDUT @ports@ @cell@
.control
set noaskquit
set num_threads=1
setseed @seed@
let run = 0
while run < @runs@
  echo MCRUN $&run
  mc_source
  tran 0.01n @tstop@n 0 0.5n
  meas tran d_rise trig v(@clk@) val=@half@ @td@rise=1 targ v(q) val=@half@ cross=1@td_q@
  meas tran d_fall trig v(@clk@) val=@half@ @td@rise=2 targ v(q) val=@half@ cross=2@td_q@
  meas tran vth find v(@clk@) when v(q)=@half@ cross=3@td_q@
  let run = run + 1
end
.endc
.end
"""


def mc_cells():
    """Every logic cell: an input and an output (ties and decaps have no input, tap and fill
    neither)."""
    return [c for c in registry.cell_names()
            if registry.load(c).CELL.get("inputs") and registry.load(c).CELL.get("outputs")]


def main_pin(meta):
    """The input whose capacitance sets the load and whose level the threshold is read on:
    the first arc's input, or a flop's clock / a latch's gate."""
    if meta.get("sequential"):
        from .sequential import clock_of
        return clock_of(meta)[0]
    return arcs(meta)[0][0]


def input_level(meta, vdd):
    """The main input's high level: LVPWR_V for an up-shifter's A, else VPWR."""
    ls = meta.get("level_shifter")
    return LVPWR_V if ls and ls["input"] == "LVPWR" else vdd


def _deck(cell, meta, vdd, runs, seed, load_ff, net):
    ports = dut_ports(net, cell)
    common = dict(cell=cell, vdd=vdd, runs=runs, seed=seed, models=models.deck_line("mc", CACHE), netlist=net,
                  slew=MC_SLEW_NS, ports=ports, load=round(load_ff, 4), ramp=RAMP_US)
    seq = meta.get("sequential")
    if seq:
        clk = main_pin(meta)
        # every other input at its inactive level: reset released at 1 ns (the flop starts
        # cleared), a scan flop's mux on D
        others = {p: 1 for p in meta["inputs"] if p not in (clk, "D")}
        lines = [f"VS_{p} {p} 0 PWL(0 0 1n 0 1.1n {vdd})" if p == "RESET_B" else f"VS_{p} {p} 0 {vdd * v}"
                 for p, v in others.items() if p != (seq.get("scan") or {}).get("scan_enable")]
        if seq.get("scan"):
            lines.append(f"VS_{seq['scan']['scan_enable']} {seq['scan']['scan_enable']} 0 0")
        from .sequential import clock_of
        inverted = clock_of(meta)[1]
        # a flop without reset: a clock pulse at 0.5-1.5 ns captures D = 0 first, and the
        # measurements count edges from 3 ns on
        init = seq["kind"] == "ff" and not seq.get("clear")
        deck = fill(SEQ_DECK, **common, clk=clk, clk0v=vdd if seq["kind"] == "latch" else 0,
                    clk_init=f"0.5n 0 0.6n {vdd} 1.5n {vdd} 1.6n 0 " if init else "",
                    td="td=3n " if init else "", td_q=" td=3n" if init else "",
                    static_inputs="\n".join(lines), half=vdd / 2, tstop=25 + 1000 * RAMP_US)
        if inverted:      # a latch open while its enable is low: the enable's levels turned over
            deck = _inverted_clock(deck, clk, vdd)
        return deck
    pin, out, _, st = arcs(meta)[0]
    ls = meta.get("level_shifter")
    vin = input_level(meta, vdd)
    vout = LVPWR_V if ls and ls["output"] == "LVPWR" else vdd
    return fill(DECK, **common, static_inputs=static_levels(vdd, st), out=out, vin=vin, half_in=vin / 2,
                half=vout / 2, lvpwr=f"\nVLVPWR LVPWR 0 {LVPWR_V}" if ls else "", tstop=21 + 1000 * RAMP_US,
                **{"in": pin})


def _inverted_clock(deck, clk, vdd):
    """The sequential deck with the enable's PWL levels turned over (v -> vdd - v) and its
    measurements triggered on its falls: the latch opens on a fall, and the threshold ramp
    runs down."""
    line = next(ln for ln in deck.splitlines() if ln.startswith(f"VCLK {clk} "))
    body = line[line.index("PWL(") + 4:-1].split()
    flipped = [v if k % 2 == 0 else f"{vdd - float(v):g}" for k, v in enumerate(body)]
    deck = deck.replace(line, f"VCLK {clk} 0 PWL({' '.join(flipped)})")
    return deck.replace(f"trig v({clk}) val={vdd / 2} rise=", f"trig v({clk}) val={vdd / 2} fall=")


def run_cell(cell, supply, runs, pincap_pf, seed=SEED, opts=None):
    """[{'vth', 'delay'}] (V, ns) per run of one cell at one supply ('3v3' or '5v0')."""
    meta = registry.load(cell).CELL
    vdd = SUPPLIES[supply]
    net = netlist(cell)
    deck = _deck(cell, meta, vdd, runs, seed, MC_LOAD_X * pincap_pf * 1000, net)
    d, _ = simulate(deck, Path(net).read_text(), CACHE / "runs" / f"{cell}.mc.{supply}.{runs}.{seed}", opts or {})
    text = (d / "bench.log").read_text()
    samples = []
    for block in re.split(r"^MCRUN ", text, flags=re.M)[1:]:
        vals = dict(re.findall(r"^(vth|d_rise|d_fall)\s*=\s*([-+0-9.eE]+)", block, re.M))
        if len(vals) != 3:
            raise DriverowsError(f"{cell} Monte Carlo at {vdd} V: a run lacks a measurement (see {d}/bench.log)")
        samples.append({"vth": float(vals["vth"]), "delay": worse_edge(vals)})
    if len(samples) != runs:
        raise DriverowsError(f"{cell} Monte Carlo at {vdd} V: {len(samples)} of {runs} runs (see {d}/bench.log)")
    return samples


def worse_edge(vals):
    """A run's main-arc delay (ns): the slower of its two output edges (measured in s)."""
    return max(float(vals["d_rise"]), float(vals["d_fall"])) * 1e9


def stats(values):
    """(mean, sigma, mean - 3 sigma, mean + 3 sigma)"""
    m, s = statistics.mean(values), statistics.stdev(values)
    return m, s, m - 3 * s, m + 3 * s
