"""Run ngspice decks from a command bench and read the figures they print."""

import os
import re
import subprocess
import time
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
FAILURES = (
    re.compile(r"^\s*error\b", re.IGNORECASE),
    re.compile(r"simulation interrupted", re.IGNORECASE),
    re.compile(r"timestep too small", re.IGNORECASE),
    re.compile(r"transient solution failed", re.IGNORECASE),
    re.compile(r"measure.*failed", re.IGNORECASE),
    re.compile(r"^\s*meas\w*\s+.*\bfailed\b", re.IGNORECASE),
    re.compile(r"no such vector", re.IGNORECASE),
    re.compile(r"could not find", re.IGNORECASE),
    re.compile(r"unknown subckt", re.IGNORECASE),
)


class SimulationError(Exception):
    pass


def parse_figures(text, expected=()):
    """Return the name = number lines of a log; every expected name must be there."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError:
            continue
    missing = [name for name in expected if name not in figures]
    if missing:
        raise SimulationError(f"figures missing from the log: {', '.join(missing)}")
    for name in expected:
        if figures[name] != figures[name]:
            raise SimulationError(f"figure {name} is not a number")
    return figures


def transient_cost(text):
    """Time points and CPU seconds of the transient, from ngspice's rusage lines."""
    points = re.search(r"^Transient timepoints\s*=\s*(\d+)", text, re.MULTILINE)
    seconds = re.search(r"^Transient analysis time\s*=\s*(\S+)", text, re.MULTILINE)
    if not points or not seconds:
        raise SimulationError("no transient statistics in the log")
    return int(points.group(1)), float(seconds.group(1))


def check_log(text):
    for line in text.splitlines():
        for pattern in FAILURES:
            if pattern.search(line):
                raise SimulationError(f"ngspice reported: {line.strip()}")


class Corner:
    """The corner that signoff hands to a command bench."""

    def __init__(self, environ=None):
        environ = os.environ if environ is None else environ
        try:
            self.name = environ["SIGNOFF_CORNER"]
            self.directory = Path(environ["SIGNOFF_DIR"])
            self.header = Path(environ["SIGNOFF_HEADER"])
            self.netlist = Path(environ["SIGNOFF_NETLIST"])
            self.vdd = float(environ["SIGNOFF_VDD"])
            self.temp = float(environ["SIGNOFF_TEMP"])
            self.res_scale = float(environ["SIGNOFF_RES_SCALE"])
            self.cap_scale = float(environ["SIGNOFF_CAP_SCALE"])
            self.wire_scale = float(environ["SIGNOFF_WIRE_SCALE"])
        except KeyError as error:
            raise SimulationError(f"not run by signoff: {error.args[0]} is unset") from None
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SimulationError(f"missing {path}")
        self.root = Path(environ.get("SIGNOFF_ROOT", Path.cwd()))
        self.cpu_seconds = 0.0

    def preamble(self):
        # 10 nS on every node: the divider's dynamic nodes have no operating point at ss and ff
        # without it, and it costs the ring 0.2% and vctrl 3.5 nA
        return (f".include {self.header}\n.include {self.netlist}\n"
                f".options method=trap rshunt=1e8\n")

    def include(self, relative):
        return f".include {self.root / relative}\n"

    def run(self, name, deck, expected=()):
        """Run one deck in the corner's folder and return its figures."""
        self.directory.mkdir(parents=True, exist_ok=True)
        pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
        (self.directory / ".spiceinit").write_text(
            "set num_threads=1\nset ng_nomodcheck\nset numdgt=10\n"
            f"osdi {pdk}/asap7/models/osdi/bsimcmg.osdi\n")
        path = self.directory / f"{name}.sp"
        path.write_text(deck)
        start = time.process_time()
        child_start = os.times()
        result = subprocess.run(["ngspice", "-b", path.name], cwd=self.directory,
                                capture_output=True, text=True)
        child_end = os.times()
        self.cpu_seconds += (child_end.children_user - child_start.children_user
                             + child_end.children_system - child_start.children_system
                             + time.process_time() - start)
        log = result.stdout + result.stderr
        (self.directory / f"{name}.log").write_text(log)
        if result.returncode != 0:
            raise SimulationError(f"{name}: ngspice exited with {result.returncode}")
        check_log(log)
        self.last_log = log
        return parse_figures(log, expected)
