"""docs/library.md: the one page a designer reads before choosing the library, written from the
Liberty files (every corner under lib/), the cells' spec YAML and the Monte Carlo summary
(reports/mc.yaml, written by `make mc`): per cell its function, size, drive, worst delay at
tt/ss/ff x 3.3/5 V, Monte Carlo spread and leakage. `make library-page`.

Usage: python -m driverows.libpage [--out docs/library.md]
"""
import argparse
import sys

import yaml

from . import ROOT, command, registry
from .characterise.liberty import lib_path, parse
from .characterise.runner import corners, drive
from .files import write_atomic
from .views import worst_edge

PAGE = ROOT / "docs" / "library.md"
ORDER = ("tt", "ss", "ff")


def corner_table():
    """{(model, vdd): Liberty name} of the corners whose file exists (shifters: their pair)."""
    out = {}
    for name, c in corners().items():
        if lib_path(name).exists():
            out.setdefault((c["model"], c["vdd"], c.get("lvpwr")), name)
    return out


def page():
    table = corner_table()
    libs = {name: parse(lib_path(name)) for name in set(table.values())}
    mc_file = ROOT / "reports" / "mc.yaml"
    mc = yaml.safe_load(mc_file.read_text()) if mc_file.exists() else {}
    supplies = (3.3, 5.0)
    head = [f"{m} {v:g} V" for v in supplies for m in ORDER]
    lines = ["# DRVHV_SKY130A: the library on one page", "",
             "Written by `make library-page` (driverows/libpage.py) from the Liberty files in `lib/`, the cells' spec "
             "YAML and `reports/mc.yaml` (`make mc`). Delay: the worst edge over the cell's arcs at 0.1 ns input "
             "transition and 20 fF × drive (flops and latches: clock to Q), ns; a dash where that corner's file does "
             "not hold the cell yet (`make corners` writes ff and 5 V). Level shifters: with LVPWR 1.8 V. Monte Carlo: "
             "σ of the main-arc delay (% of its mean) and of the switching threshold (mV), 30 runs, process and "
             "mismatch. Leakage: the cell's mean over its input states at tt, 3.3 V, nW.", "",
             "| cell | function | area µm² (sites) | drive | " + " | ".join(head) +
             " | MC σ delay 3.3 / 5 V | MC σ Vth 3.3 / 5 V | leakage |",
             "|---|---|---|---|" + "---|" * len(head) + "---|---|---|"]
    for cell in registry.cell_names():
        meta = registry.load(cell).CELL
        lv = 1.8 if meta.get("level_shifter") else None
        tt = libs.get(table.get(("tt", 3.3, lv)), {}).get(cell)
        if tt is None:
            continue
        fn = ("; ".join(f"{o} = {f}" for o, f in (meta.get("outputs") or {}).items())
              or meta.get("class", "").lower()).replace("|", "\\|")   # a table cell
        sites = round(tt["area"] / (0.48 * 5.92))
        cols = []
        for v in supplies:
            for m in ORDER:
                lib = libs.get(table.get((m, v, lv)), {})
                w = worst_edge(cell, {cell: lib[cell]} if cell in lib else {})
                cols.append(f"{w:.3f}" if w is not None else "-")
        stats = mc.get(cell, {})
        sd = " / ".join(f"{100 * stats[s]['delay'][1] / stats[s]['delay'][0]:.1f} %" if s in stats else "-"
                        for s in ("3v3", "5v0"))
        sv = " / ".join(f"{1000 * stats[s]['vth'][1]:.1f}" if s in stats else "-" for s in ("3v3", "5v0"))
        leak = tt.get("cell_leakage")
        lines.append(f"| {cell} | {fn} | {tt['area']:.1f} ({sites}) | {drive(cell) if meta.get('inputs') else '-'} | "
                     + " | ".join(cols) + f" | {sd} | {sv} | {'-' if leak is None else f'{leak:.3g}'} |")
    return "\n".join(lines) + "\n"


@command
def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--out", default=str(PAGE))
    args = ap.parse_args(argv)
    write_atomic(args.out, page())
    print(f"-> {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
