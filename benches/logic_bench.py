"""The control logic in Icarus, closed around the model's plant through cocotb."""

import argparse
import json
import math
import os
import subprocess
import sys
import tempfile
from pathlib import Path
from xml.etree import ElementTree

ROOT = Path(__file__).resolve().parents[1]
TESTS = ROOT / "benches" / "logic"
MODULE = "test_pll_ctrl"
TOPLEVEL = "pll_ctrl"
SOURCES = [ROOT / "rtl" / "pll_ctrl.sv"]
INCLUDES = [ROOT / "rtl"]
PLANTS = ROOT / "model" / "plant"
RELOCK_CASES = ("cold_start", "relock_time")
SEED = 1


class BenchError(RuntimeError):
    """The bench could not run, so it has no result."""


def output_folder(given=None, environ=None, name="logic"):
    environ = os.environ if environ is None else environ
    if environ.get("SIGNOFF_DIR") and given is None:
        return Path(environ["SIGNOFF_DIR"]).resolve() / name
    if given is None:
        return Path(tempfile.mkdtemp(prefix=f"{name}_"))
    folder = Path(given).resolve()
    if (folder == ROOT or ROOT in folder.parents) and ROOT / "build" not in folder.parents:
        raise BenchError(f"{folder} lies inside the repository's sources")
    return folder


# results
def case_results(path):
    """Each case's name and whether it passed, from cocotb's results file."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no results file {path}")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise BenchError(f"{path}: {error}") from None
    results = {}
    for testcase in root.iter("testcase"):
        name = testcase.get("name")
        if not name:
            raise BenchError(f"{path}: a test case without a name")
        failed = any(testcase.find(tag) is not None for tag in ("failure", "error"))
        results[name] = results.get(name, True) and not failed
    if not results:
        raise BenchError(f"{path}: no test case ran")
    return results


def read_records(folder, names):
    records = {}
    for name in names:
        path = Path(folder) / f"{name}.json"
        if not path.is_file():
            continue
        try:
            record = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise BenchError(f"{path}: {error}") from None
        if not isinstance(record, dict) or not isinstance(record.get("misses"), list):
            raise BenchError(f"{path}: no list of misses")
        records[name] = record
    return records


def summary(results, records):
    """Failed checks over every case, and one line for each case."""
    failures, lines = 0, []
    for name, passed in results.items():
        record = records.get(name)
        misses = list(record["misses"]) if record else ["the case left no record"]
        if not passed and not misses:
            misses = ["the simulator marked the case failed"]
        failures += len(misses)
        checks = record["checks"] if record else 0
        lines.append(f"case_{name}_failures = {len(misses)}")
        if misses:
            lines.append(f"{name}: missed, {len(misses)} of {max(checks, len(misses))} checks "
                         f"failed")
            lines.extend(f"{name}: miss: {miss}" for miss in misses)
        else:
            lines.append(f"{name}: met, {checks} checks")
    return failures, lines


def relock_figures(records):
    """Worst relock over the bin changes, its change, the worst cold start and unsettled changes."""
    worst, which, unsettled = -math.inf, None, 0
    for record in records.values():
        for change in record.get("figures", {}).get("changes", []):
            value = change.get("relock_us")
            if value is None:
                unsettled += 1
                continue
            if value > worst:
                worst = value
                which = (f"bin {change['from']} to bin {change['to']}, residue "
                         f"{100 * change['residue']:+.3f}%")
    cold = [start["cold_start_us"] for record in records.values()
            for start in record.get("figures", {}).get("cold_start", [])
            if start.get("cold_start_us") is not None]
    if which is None:
        raise BenchError("no bin change settled, so there is no relock time")
    if not cold:
        raise BenchError("no cold start locked, so there is no cold-start time")
    return worst, which, max(cold), unsettled


# the simulator
def simulate(folder, plant=None, plants=None, cases=None, residues=None):
    try:
        from cocotb_tools.check_results import get_results
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        raise BenchError(f"cocotb is not installed: {error}") from None
    build = folder / "build"
    records = folder / "records"
    records.mkdir(parents=True, exist_ok=True)
    for old in records.glob("*.json"):
        old.unlink()
    results = folder / "results.xml"
    if results.exists():
        results.unlink()
    # the runner hands its own sys.path to the simulator's Python
    for path in (str(ROOT), str(TESTS)):
        if path not in sys.path:
            sys.path.insert(0, path)
    environment = {
        "OPENBLAS_NUM_THREADS": "1",
        "LOGIC_RECORDS": str(records),
    }
    if plant is not None:
        environment["LOGIC_PLANT"] = str(Path(plant).resolve())
    if plants is not None:
        environment["LOGIC_PLANTS"] = str(Path(plants).resolve())
    if residues is not None:
        environment["LOGIC_RESIDUES"] = ",".join(str(value) for value in residues)
    try:
        runner = get_runner("icarus")
        runner.build(sources=SOURCES, includes=INCLUDES, hdl_toplevel=TOPLEVEL,
                     build_dir=build, timescale=("1ns", "1ps"), always=True,
                     log_file=folder / "build.log")
    except (SystemExit, RuntimeError, subprocess.CalledProcessError, OSError) as error:
        raise BenchError(f"the logic could not be compiled: {error} (see {folder / 'build.log'})") \
            from None
    try:
        path = runner.test(test_module=MODULE, hdl_toplevel=TOPLEVEL, build_dir=build,
                           test_dir=folder, results_xml=str(results), extra_env=environment,
                           testcase=list(cases) if cases else None, seed=SEED,
                           log_file=folder / "test.log")
    except (SystemExit, RuntimeError, subprocess.CalledProcessError, OSError) as error:
        raise BenchError(f"the simulation stopped: {error} (see {folder / 'test.log'})") from None
    try:
        tests, failed = get_results(Path(path))
    except RuntimeError as error:
        raise BenchError(str(error)) from None
    outcome = case_results(path)
    if len(outcome) != tests or sum(not passed for passed in outcome.values()) != failed:
        raise BenchError(f"{path} counts {tests} cases and {failed} failed, its cases read "
                         f"otherwise")
    return outcome, read_records(records, outcome)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--plant", type=Path, help="one plant file for every case")
    parser.add_argument("--plants", type=Path, default=PLANTS,
                        help="folder of the corners' plant files")
    parser.add_argument("--relock", action="store_true",
                        help="cold start and the 42 bin changes at either sign of the residue")
    parser.add_argument("--out", type=Path, help="run folder, outside the repository")
    parser.add_argument("--case", action="append", help="run this case alone (repeatable)")
    args = parser.parse_args(argv)
    if args.relock and args.plant is None:
        parser.error("--relock needs --plant")
    folder = output_folder(args.out, name="logic_relock" if args.relock else "logic")
    if args.relock:
        results, records = simulate(folder, plant=args.plant, cases=RELOCK_CASES,
                                    residues=(1.0, -1.0))
        failures, lines = summary(results, records)
        print(f"cosim_failures = {failures}")
        for line in lines:
            print(line)
        worst, which, cold, unsettled = relock_figures(records)
        print(f"relock_us = {worst:.4f}")
        print(f"relock_case = {which}")
        print(f"cold_start_us = {cold:.4f}")
        print(f"relock_unsettled = {unsettled}")
        return 0
    results, records = simulate(folder, plant=args.plant, plants=args.plants, cases=args.case)
    failures, lines = summary(results, records)
    print(f"cases = {len(results)}")
    print(f"failures = {failures}")
    for line in lines:
        print(line)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"error: {error}")
        sys.exit(1)
