"""Characterisation benchmark: the whole library, per corner, cold (an empty cache, so the
extractions and every simulation run), pinned to N CPUs (taskset; the runner's pool takes
the CPUs it may use), for each N given. Each run writes its Liberty to a temporary folder,
which must equal the committed file (3 significant digits). Writes the "Whole library"
section of reports/char_bench.md and keeps any other section (the peer characteriser's).

Usage: python bench/char_bench.py [--corners tt_025C_3v30,ss_100C_3v30] [--cpus 2,8]
"""
import argparse
import os
import re
import subprocess
import sys
import tempfile
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from driverows import ROOT  # noqa: E402
from driverows.characterise.liberty import lib_path, same_at  # noqa: E402
from driverows.characterise.runner import CI_CORNERS  # noqa: E402
from driverows.files import write_atomic  # noqa: E402

REPORT = ROOT / "reports" / "char_bench.md"
SECTION = "## Whole library, cold"


def cold_run(cname, cpus):
    """(wall seconds, simulated benches, equal to the committed Liberty) of one cold run."""
    with tempfile.TemporaryDirectory(prefix="char_bench.") as tmp:
        env = {**os.environ, "DRIVEROWS_CACHE": str(Path(tmp) / "cache"), "PYTHONPATH": str(ROOT)}
        env.pop("DRIVEROWS_JOBS", None)
        cmd = ["taskset", "-c", f"0-{cpus - 1}", sys.executable, "-m", "driverows.characterise",
               "--corners", cname, "--lib-dir", tmp]
        t0 = time.monotonic()
        proc = subprocess.run(cmd, env=env, capture_output=True, text=True, cwd=ROOT)
        wall = time.monotonic() - t0
        if proc.returncode:
            raise SystemExit(f"characterisation failed ({cname}, {cpus} CPUs):\n{proc.stderr[-2000:]}")
        sims = int(re.search(r"(\d+) benches simulated", proc.stdout).group(1))
        same = same_at(lib_path(cname).read_text(), lib_path(cname, tmp).read_text(), 3)
    return wall, sims, same


def _commit():
    """HEAD's short hash, marked when the work tree differs from it (the run measured that)."""
    git = ["git", "-C", str(ROOT)]
    head = subprocess.run([*git, "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run([*git, "status", "--porcelain", "--untracked-files=no"], capture_output=True,
                           text=True).stdout.strip()
    return (head or "no git") + (" with local changes" if dirty else "")


def replace_section(text, title, body):
    """The report with section `title` (up to the next '## ') replaced by body, or appended."""
    parts = re.split(r"(?m)^(?=## )", text)
    out = [p for p in parts if not p.startswith(title)]
    head, rest = out[0], out[1:]
    return head.rstrip() + "\n\n" + body.rstrip() + "\n\n" + "".join(rest).rstrip() + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--corners", default=",".join(CI_CORNERS))
    ap.add_argument("--cpus", default="2,8", help="CPU counts to pin each run to")
    args = ap.parse_args(argv)
    have = len(os.sched_getaffinity(0))
    rows = []
    for cpus in [int(c) for c in args.cpus.split(",")]:
        if cpus > have:
            raise SystemExit(f"--cpus {cpus}: this process may use only {have} CPUs")
        for cname in args.corners.split(","):
            wall, sims, same = cold_run(cname, cpus)
            rows.append(f"| {cname} | {cpus} | {wall:.0f} s ({wall / 60:.1f} min) | {sims} | "
                        f"{'yes' if same else 'NO'} |")
            print(rows[-1], flush=True)
    body = "\n".join([
        SECTION, "",
        "`python bench/char_bench.py` (`make char-bench`): `python -m driverows.characterise` for one corner "
        "with an empty cache (Magic extraction of every cell and every simulation), pinned with taskset to "
        "the first N CPUs; the runner's pool then holds N simulators. Each Liberty written must equal the "
        f"committed one at 3 significant digits. Measured on {time.strftime('%Y-%m-%d')} at {_commit()}. "
        "Each ngspice process runs one thread (`set num_threads=1` in every deck) and reads the run-time cut "
        "of the kit's model library to the g5v0d10v5 subcircuits (driverows.characterise.models). "
        "Targets (our CI-time specification): "
        "tt cold <= 2 min on 8 CPUs and <= 6 min on 2. Before the run-time model subset, the one pool and the "
        "bisection, tt + ss cold took 32 m 16 s on 2 cores (302 benches, each loading the whole model library).",
        "",
        "| corner | CPUs | wall | benches simulated | equal to lib/ |", "|---|---|---|---|---|", *rows])
    text = REPORT.read_text() if REPORT.exists() else "# Characterisation benchmark\n"
    if not text.startswith("# Characterisation benchmark"):
        text = "# Characterisation benchmark\n\n" + text
    write_atomic(REPORT, replace_section(text, SECTION, body))
    return 0


if __name__ == "__main__":
    sys.exit(main())
