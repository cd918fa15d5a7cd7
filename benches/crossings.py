"""Run each block's shortest bench once at the crossings of the specification's ranges and write
what signoff printed for every row into one table."""

import argparse
import concurrent.futures
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/pll.toml"

# name, corner, settings that move away from that corner
CROSSINGS = (
    ("ss_hot", "ss", ("temp=125",)),
    ("ff_cold", "ff", ("temp=-40",)),
    ("ff_hot_low_supply", "ff", ("vdd=0.665",)),
    ("ss_devices_low_passives", "ss", ("vdd=0.7", "temp=25", "res_scale=0.8", "cap_scale=0.9")),
    ("ff_devices_high_passives", "ff", ("vdd=0.7", "temp=25", "res_scale=1.2", "cap_scale=1.1")),
)

# block, configuration and bench
BENCHES = (
    ("ring", CONFIG, "vco"),
    ("detector and pump", CONFIG, "pump"),
    ("divider", CONFIG, "divider"),
    ("hand-over", CONFIG, "handover"),
    ("fll trim bank", CONFIG, "trim_bank"),
    ("fll", "benches/design.toml", "fll_lock"),
)

ROW = re.compile(r"^row (\w+), ([^:]+): (.*)$")


class CrossingError(Exception):
    pass


def command(config, bench, corner, settings, out):
    words = ["signoff", "sim", config, bench, "--corner", corner, "--out", str(out)]
    for setting in settings:
        words += ["--at", setting]
    return words


def rows(text):
    """(row, status, detail) for every row line that signoff printed."""
    found = []
    for line in text.splitlines():
        match = ROW.match(line.strip())
        if match:
            found.append(match.groups())
    return found


def run(crossing, corner, settings, block, config, bench, folder):
    out = folder / crossing / bench
    log = folder / crossing / f"{bench}.log"
    out.parent.mkdir(parents=True, exist_ok=True)
    result = subprocess.run(command(config, bench, corner, settings, out), cwd=ROOT,
                            capture_output=True, text=True)
    text = result.stdout + result.stderr
    log.write_text(text)
    found = rows(text)
    if result.returncode != 0 or not found:
        last = [line for line in text.splitlines() if line.strip()][-3:]
        return crossing, block, bench, [("(bench)", "failed", " / ".join(last) or "no output")]
    return crossing, block, bench, found


def table(results):
    lines = ["This file is written by `make crossings` (`benches/crossings.py`) from what `signoff sim`",
             "printed for each row of each bench at each crossing. Figures come from the schematic.",
             "",
             "| Crossing | Block | Bench | Row | Status | Figure |",
             "|---|---|---|---|---|---|"]
    for crossing, block, bench, found in results:
        for row, status, detail in found:
            lines.append(f"| {crossing} | {block} | `{bench}` | {row} | {status} | {detail} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "crossings")
    parser.add_argument("--table", type=Path, default=ROOT / "doc" / "notes" / "crossings_runs.md")
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args(argv)
    jobs = [(crossing, corner, settings, block, config, bench, args.out)
            for crossing, corner, settings in CROSSINGS for block, config, bench in BENCHES]
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(lambda job: run(*job), jobs))
    args.table.write_text(table(results))
    failed = [(crossing, bench) for crossing, _, bench, found in results
              for row, status, _ in found if row == "(bench)"]
    for crossing, bench in failed:
        print(f"crossings: {bench} failed at {crossing}", file=sys.stderr)
    print(f"crossings: {len(jobs)} runs, {len(failed)} failed, table in {args.table}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
