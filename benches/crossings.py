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

# block, configuration, bench, and whether its runs hold resistors or capacitors that scale
BENCHES = (
    ("ring", CONFIG, "vco", True),
    ("ring power-up", CONFIG, "power_up", False),
    ("detector and pump", CONFIG, "pump", True),
    ("divider", CONFIG, "divider", False),
    ("hand-over", CONFIG, "handover", False),
    ("fll trim bank", CONFIG, "trim_bank", True),
    ("fll", "benches/design.toml", "fll_lock", True),
    ("lock sampler", CONFIG, "sampler", True),
    ("window monitor", CONFIG, "monitor", True),
)
PASSIVES = ("res_scale", "cap_scale")

ROW = re.compile(r"^row (\w+), ([^:]+): (.*)$")
FIGURES = re.compile(r"^\w+ \w+(?: [\w=.,-]+)*: \w+=")
ERROR_FIGURE = re.compile(r"\b(\w*error\w*_pct)=([-0-9.e+]+)")


class CrossingError(Exception):
    pass


def command(config, bench, corner, settings, out, passives=True):
    """The signoff sim call; a deck with no resistor or capacitor takes no passive setting,
    which signoff refuses for it."""
    words = ["signoff", "sim", config, bench, "--corner", corner, "--out", str(out)]
    for setting in settings:
        if passives or setting.split("=")[0] not in PASSIVES:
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


def run(crossing, corner, settings, block, config, bench, passives, folder):
    out = folder / crossing / bench
    log = folder / crossing / f"{bench}.log"
    out.parent.mkdir(parents=True, exist_ok=True)
    log.unlink(missing_ok=True)
    result = subprocess.run(command(config, bench, corner, settings, out, passives), cwd=ROOT,
                            capture_output=True, text=True)
    text = result.stdout + result.stderr
    if result.returncode != 0:
        text += f"\nexit status {result.returncode}\n"
    log.write_text(text)
    return crossing, block, bench, outcome(text, result.returncode)


def outcome(text, status=0):
    """The rows of one bench's log with signoff's own status for each. A bench of a configuration
    with no rows gives its error figures, and one that printed neither, or exited with an
    error and no rows, gives one failed row."""
    found = rows(text)
    if found:
        return found
    failed = status != 0 or re.search(r"^exit status [1-9]", text, re.MULTILINE)
    figures = [line.strip() for line in text.splitlines() if FIGURES.match(line.strip())]
    if failed or not figures:
        last = [line for line in text.splitlines() if line.strip()][-3:]
        return [("(bench)", "failed", " / ".join(last) or "no output")]
    chosen = [f"{name}={value}" for line in figures for name, value in ERROR_FIGURE.findall(line)]
    return [("(figures)", "ran, no row in its configuration", ", ".join(chosen) or "no error figure")]


def recorded(folder):
    """Every crossing and bench in order, with the rows of its last log, or not run."""
    results = []
    for crossing, _, _ in CROSSINGS:
        for block, _, bench, _ in BENCHES:
            log = folder / crossing / f"{bench}.log"
            found = outcome(log.read_text()) if log.exists() else [("(bench)", "not run", "")]
            results.append((crossing, block, bench, found))
    return results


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
    parser.add_argument("--bench", action="append", help="run only these benches (repeat); the table keeps the others' last logs")
    args = parser.parse_args(argv)
    known = [bench for _, _, bench, _ in BENCHES]
    chosen = args.bench or known
    unknown = sorted(set(chosen) - set(known))
    if unknown:
        print(f"crossings: no bench {', '.join(unknown)}", file=sys.stderr)
        return 2
    jobs = [(crossing, corner, settings, block, config, bench, passives, args.out)
            for crossing, corner, settings in CROSSINGS for block, config, bench, passives in BENCHES
            if bench in chosen]
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        list(pool.map(lambda job: run(*job), jobs))
    results = recorded(args.out)
    args.table.write_text(table(results))
    failed = [(crossing, bench, status) for crossing, _, bench, found in results
              for row, status, _ in found if row == "(bench)"]
    for crossing, bench, status in failed:
        print(f"crossings: {bench} {status} at {crossing}", file=sys.stderr)
    print(f"crossings: {len(jobs)} runs, {len(failed)} benches failed or not run, table in {args.table}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
