"""Unknown outputs of the control logic after reset, from an Icarus run of benches/logic/reset_tb.sv."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "logic" / "reset_tb.sv"
DESIGN = ROOT / "rtl" / "pll_ctrl.sv"
OUTPUTS = ("band", "band_range", "hold", "fll_en", "fll_rst", "trim_en", "cp_en", "div_rst",
           "fll_div_rst", "fll_strobe", "band_fast", "trim", "icp", "n", "dcc_code", "lock",
           "cal_err")
# one check a cycle, besides those around each reset
LEAST_CHECKS = 3000

COUNT = re.compile(r"^unknown_outputs = (\S+)$", re.MULTILINE)
CHECKS = re.compile(r"^checks = (\S+)$", re.MULTILINE)
LOCK = re.compile(r"^lock_seen = (\S+)$", re.MULTILINE)
PORT = re.compile(r"^unknown output: (\S+)$", re.MULTILINE)


class ResetLogError(ValueError):
    pass


def single_integer(pattern, text, name):
    found = pattern.findall(text)
    if len(found) != 1:
        raise ResetLogError(f"the log has {len(found)} {name} lines, not one")
    try:
        value = int(found[0])
    except ValueError:
        raise ResetLogError(f"{name} is not an integer: {found[0]}") from None
    if value < 0:
        raise ResetLogError(f"{name} is negative: {value}")
    return value


def parse(text):
    """Count of unknown outputs, their names, the checks made and whether lock was reached."""
    if not text or not text.strip():
        raise ResetLogError("the simulation printed nothing")
    count = single_integer(COUNT, text, "unknown_outputs")
    checks = single_integer(CHECKS, text, "checks")
    lock_seen = single_integer(LOCK, text, "lock_seen")
    ports = PORT.findall(text)
    strange = [port for port in ports if port not in OUTPUTS]
    if strange:
        raise ResetLogError(f"not an output of pll_ctrl: {', '.join(strange)}")
    if len(set(ports)) != len(ports):
        raise ResetLogError("a port is named twice")
    if len(ports) != count:
        raise ResetLogError(f"unknown_outputs = {count} but {len(ports)} ports are named")
    if checks < LEAST_CHECKS:
        raise ResetLogError(f"only {checks} checks were made, {LEAST_CHECKS} or more expected")
    if lock_seen not in (0, 1):
        raise ResetLogError(f"lock_seen is not 0 or 1: {lock_seen}")
    return {"unknown_outputs": count, "ports": ports, "checks": checks, "lock_seen": lock_seen}


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise RuntimeError(f"{name} is not installed")
    return path


def simulate(folder, includes=()):
    """Compile and run the bench; the text that vvp printed."""
    iverilog, vvp = tool("iverilog"), tool("vvp")
    image = Path(folder) / "reset_tb.vvp"
    command = [iverilog, "-g2012", "-I", str(ROOT / "rtl")]
    for include in includes:
        command += ["-I", str(include)]
    command += ["-s", "reset_tb", "-o", str(image), str(BENCH), str(DESIGN)]
    compiled = subprocess.run(command, capture_output=True, text=True)
    if compiled.returncode != 0:
        raise RuntimeError(f"iverilog failed:\n{compiled.stdout}{compiled.stderr}")
    run = subprocess.run([vvp, "-n", str(image)], capture_output=True, text=True)
    if run.returncode != 0:
        raise RuntimeError(f"vvp exited with {run.returncode}:\n{run.stdout}{run.stderr}")
    return run.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--include", action="append", default=[], type=Path,
                        help="another include folder, searched after rtl/")
    args = parser.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR")
    with tempfile.TemporaryDirectory(dir=folder) as work:
        text = simulate(work, args.include)
    found = parse(text)
    for port in found["ports"]:
        print(f"unknown output: {port}")
    print(f"checks = {found['checks']}")
    print(f"lock_seen = {found['lock_seen']}")
    print(f"unknown_outputs = {found['unknown_outputs']}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ResetLogError) as error:
        print(f"error: {error}")
        sys.exit(1)
