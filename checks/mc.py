"""Monte Carlo check (`make mc`, MC_RUNS=N, default 30): every logic cell (combinational, flop,
latch, level shifter) at 3.3 V and 5 V (driverows.characterise.montecarlo: process and mismatch, one ngspice process per cell
and supply, the seed in the deck), its switching threshold and main-arc delay per run; mean,
sigma and mean +- 3 sigma against the cell's spec YAML rows mc_vth_<supply> and
mc_delay_<supply>_ns (min / max): a figure whose mean +- 3 sigma leaves its row fails (it is not
clipped). Writes reports/mc.md and a small SVG histogram per cell and supply (reports/mc/).

Usage: python -m checks.mc [--runs 30] [--report reports/mc.md] [cell ...]
"""
import argparse
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import yaml

from driverows import DESIGN_DIR, ROOT, DriverowsError, command, finite, jobs, registry
from driverows.characterise import montecarlo
from driverows.characterise.liberty import lib_path, parse
from driverows.files import write_atomic

from . import spec_rows as rows

FIGURES = {"vth": ("switching threshold", "V"), "delay": ("main-arc delay", "ns")}


def spec_rows(cell):
    spec = yaml.safe_load((DESIGN_DIR / f"{cell}.yaml").read_text()).get("spec") or {}
    return {k: v for k, v in spec.items() if k.startswith("mc_")}


def judge(cell, supply, samples, spec):
    """[(figure, mean, sigma, lo3, hi3, min, max, ok)] of one cell at one supply: ok when the
    row's min <= mean - 3 sigma and mean + 3 sigma <= its max. A missing row or bound, fewer
    than two samples, or a sample that is not a finite number raises."""
    if len(samples) < 2:
        raise DriverowsError(f"{cell} {supply}: {len(samples)} sample(s); a sigma needs two")
    out = []
    for fig in FIGURES:
        key = f"mc_{fig}_{supply}" + ("_ns" if fig == "delay" else "")
        row = rows.row(spec, key, cell)
        values = [finite(x.get(fig), f"{cell} {supply} {fig} sample") for x in samples]
        m, s, lo3, hi3 = montecarlo.stats(values)
        lo, hi = rows.bound(row, "min", f"{cell} {key}"), rows.bound(row, "max", f"{cell} {key}")
        out.append((fig, m, s, lo3, hi3, lo, hi, lo <= lo3 and hi3 <= hi))
    return out


def histogram_svg(values, title, unit, bins=12):
    w, h, m = 220, 120, 18
    lo, hi = min(values), max(values)
    span = (hi - lo) or 1e-12
    counts = [0] * bins
    for v in values:
        counts[min(bins - 1, int((v - lo) / span * bins))] += 1
    top = max(counts)
    bw = (w - 2 * m) / bins
    bars = "".join(f'<rect x="{m + k * bw:.1f}" y="{h - m - c / top * (h - 2 * m - 12):.1f}" width="{bw - 1:.1f}" '
                   f'height="{c / top * (h - 2 * m - 12):.1f}" fill="#3050c0"/>' for k, c in enumerate(counts))
    return (f'<svg xmlns="http://www.w3.org/2000/svg" width="{w}" height="{h}" font-family="sans-serif" font-size="9">'
            f'<text x="{w / 2}" y="10" text-anchor="middle">{title}</text>{bars}'
            f'<text x="{m}" y="{h - 4}">{lo:.4g}</text><text x="{w - m}" y="{h - 4}" text-anchor="end">{hi:.4g} {unit}</text>'
            "</svg>\n")


def run(cells, runs):
    # input capacitance from the tt Liberty (the level shifters': their tt pair's file)
    tt = {**parse(lib_path("tt_025C_3v30")), **parse(lib_path("tt_025C_3v30_lv1v80"))}
    tasks = [(c, s) for c in cells for s in montecarlo.SUPPLIES]

    def one(task):
        cell, supply = task
        pin = montecarlo.main_pin(registry.load(cell).CELL)
        return task, montecarlo.run_cell(cell, supply, runs, tt[cell]["pincap"][pin])
    with ThreadPoolExecutor(max_workers=jobs()) as pool:
        return dict(pool.map(one, tasks))


def write_report(results, runs, path, seconds=None):
    lines = ["# Monte Carlo", "", f"`make mc` (checks/mc.py): {runs} runs per cell and supply, process and mismatch "
             f"(the kit's `.lib mc` with MC_MM_SWITCH = 1), seed {montecarlo.SEED}, on the extracted netlists. "
             f"Threshold: the main arc's input ramped over {montecarlo.RAMP_US:g} us (a flop's or latch's clock "
             "pin with D = 1: the clock level at which Q moves; a level shifter's A on its own domain's scale, "
             f"LVPWR {montecarlo.LVPWR_V} V); delay: the worse edge of that arc (a flop: CLK -> Q capturing 1 and 0) at "
             f"{montecarlo.MC_SLEW_NS} ns input transition into {montecarlo.MC_LOAD_X:g} x its input capacitance "
             "(tt Liberty). A row passes when mean - 3 sigma and mean + 3 sigma lie inside the spec YAML's min / max.", "",
             "| cell | supply | figure | mean | sigma | mean - 3 sigma | mean + 3 sigma | spec min | spec max | ok | histogram |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    hist_dir = Path(path).parent / "mc"
    bad = []
    for (cell, supply), samples in sorted(results.items()):
        for fig, m, s, lo3, hi3, lo, hi, ok in judge(cell, supply, samples, spec_rows(cell)):
            name, unit = FIGURES[fig]
            svg = hist_dir / f"{cell}_{supply}_{fig}.svg"
            write_atomic(svg, histogram_svg([x[fig] for x in samples], f"{cell} {supply} {name}", unit))
            lines.append(f"| {cell} | {supply} | {name} ({unit}) | {m:.4g} | {s:.3g} | {lo3:.4g} | {hi3:.4g} | {lo:g} | "
                         f"{hi:g} | {'yes' if ok else 'NO'} | [svg](mc/{svg.name}) |")
            if not ok:
                bad.append(f"{cell} {supply} {name}: mean +- 3 sigma [{lo3:.4g}, {hi3:.4g}] outside [{lo:g}, {hi:g}]")
    write_atomic(path, "\n".join(lines) + "\n")
    # the summary the library page reads (driverows.libpage): mean and sigma per cell and supply
    summary = {}
    for (cell, supply), samples in sorted(results.items()):
        summary.setdefault(cell, {})[supply] = {
            fig: [round(v, 6) for v in montecarlo.stats([x[fig] for x in samples])[:2]] for fig in FIGURES}
    write_atomic(Path(path).with_suffix(".yaml"), yaml.safe_dump(summary, sort_keys=True))
    return bad


@command
def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("cells", nargs="*")
    ap.add_argument("--runs", type=int, default=30)
    ap.add_argument("--report", default=str(ROOT / "reports" / "mc.md"))
    args = ap.parse_args(argv)
    if args.runs < 2:
        raise DriverowsError("--runs must be at least 2 (a sigma needs two samples)")
    cells = args.cells or montecarlo.mc_cells()
    t0 = time.monotonic()
    results = run(cells, args.runs)
    bad = write_report(results, args.runs, args.report)
    print(f"{len(results)} cell x supply sets of {args.runs} runs in {time.monotonic() - t0:.1f} s -> {args.report}")
    for b in bad:
        print(b)
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
