"""Run ngspice decks from a command bench and read the figures they print."""

import concurrent.futures
import contextlib
import copy
import fcntl
import os
import re
import subprocess
import tempfile
import time
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
FAILURES = (
    re.compile(r"^\s*error\b", re.IGNORECASE),
    re.compile(r"simulation interrupted", re.IGNORECASE),
    re.compile(r"simulation\(s\) aborted", re.IGNORECASE),
    re.compile(r"timestep too small", re.IGNORECASE),
    re.compile(r"transient solution failed", re.IGNORECASE),
    re.compile(r"measure.*failed", re.IGNORECASE),
    re.compile(r"^\s*meas\w*\s+.*\bfailed\b", re.IGNORECASE),
    re.compile(r"no such vector", re.IGNORECASE),
    re.compile(r"could not find", re.IGNORECASE),
    re.compile(r"unknown subckt", re.IGNORECASE),
)
DEVICES = re.compile(r"^\s*bsimcmg\w*\s*:\s*(\d+)\s*$", re.IGNORECASE | re.MULTILINE)
TIMEPOINTS = re.compile(r"^\s*Transient timepoints\s*=\s*(\d+)\s*$", re.MULTILINE)
REACHED = re.compile(r"^\s*stop_reached\s*=\s*(\S+)\s*$", re.MULTILINE)

# control lines that every transient of a bench ends with: its device count, time points and end
COST_LINES = "inventory\nrusage tranpoints\nlet reached_time = time[length(time) - 1]\necho \"stop_reached = $&reached_time\"\n"


# every bench of a sign-off runs beside others, and signoff gives each one core; the runs that
# a bench starts side by side take a core each from one pool for the whole machine, so no more
# ngspice runs go at once than there are cores (more of them only share the caches and cost CPU)
CORES_FOLDER = "SPICE_CORES_FOLDER"
CORES_COUNT = "SPICE_CORES"
CORE_POLL = 0.05


class SimulationError(Exception):
    pass


class Cores:
    """A pool of one lock file a core, shared by every process that names the same folder.

    Runs wait in the order in which they asked: each takes the next ticket and holds a lock on
    a file named by it while it waits, and only the oldest live ticket may take a free core, so
    a bench of many short runs is not starved by benches whose runs are long. A ticket whose
    file is no longer locked was left by a process that ended, and is removed.
    """

    def __init__(self, environ=None):
        environ = os.environ if environ is None else environ
        self.folder = Path(environ.get(CORES_FOLDER)
                           or Path(tempfile.gettempdir()) / "ngspice-cores")
        try:
            self.count = int(environ.get(CORES_COUNT) or len(os.sched_getaffinity(0)))
        except ValueError:
            raise SimulationError(f"{CORES_COUNT} is not a whole number") from None
        if self.count < 1:
            raise SimulationError(f"{CORES_COUNT} must be at least 1")

    @contextlib.contextmanager
    def _queue(self):
        """The queue's own lock, held only while tickets are taken, read or removed."""
        with open(self.folder / "queue.lock", "a") as handle:
            fcntl.flock(handle, fcntl.LOCK_EX)
            try:
                yield
            finally:
                fcntl.flock(handle, fcntl.LOCK_UN)

    def _take_ticket(self):
        with self._queue():
            counter = self.folder / "next_ticket"
            text = counter.read_text().strip() if counter.exists() else ""
            number = int(text) if text else 0
            counter.write_text(f"{number + 1}\n")
            path = self.folder / f"ticket{number:012d}"
            handle = open(path, "w")
            fcntl.flock(handle, fcntl.LOCK_EX)
        return path, handle

    def _drop_ticket(self, path, handle):
        with self._queue():
            fcntl.flock(handle, fcntl.LOCK_UN)
            handle.close()
            path.unlink(missing_ok=True)

    def _first(self, path):
        """True when no live ticket is older than this one."""
        with self._queue():
            for other in sorted(self.folder.glob("ticket*")):
                if other.name >= path.name:
                    return True
                # tickets are made and removed only under the queue's lock, so this one is there
                with open(other) as handle:
                    try:
                        fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
                    except BlockingIOError:
                        return False
                    other.unlink(missing_ok=True)
                    fcntl.flock(handle, fcntl.LOCK_UN)
        return True

    def _free_core(self):
        for k in range(self.count):
            handle = open(self.folder / f"core{k}", "a")
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                handle.close()
                continue
            return k, handle
        return None

    @contextlib.contextmanager
    def core(self):
        """Hold one core of the pool, after every run that asked before this one has one."""
        self.folder.mkdir(parents=True, exist_ok=True)
        path, ticket = self._take_ticket()
        try:
            while True:
                found = self._first(path) and self._free_core()
                if found:
                    break
                time.sleep(CORE_POLL)
        finally:
            self._drop_ticket(path, ticket)
        number, handle = found
        try:
            yield number
        finally:
            fcntl.flock(handle, fcntl.LOCK_UN)
            handle.close()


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


PAUSE = re.compile(r"^\s*(?:tran )?simulation interrupted\s*$", re.IGNORECASE)


def check_log(text, pauses=0):
    """Fail on any error line; a deck that stops and resumes its transient must show exactly
    `pauses` interruptions, one for each `stop when`, and no other."""
    lines = text.splitlines()
    found = [line for line in lines if PAUSE.match(line)]
    if len(found) != pauses:
        raise SimulationError(f"{len(found)} pauses of the transient, {pauses} expected")
    for line in lines:
        if pauses and PAUSE.match(line):
            continue
        for pattern in FAILURES:
            if pattern.search(line):
                raise SimulationError(f"ngspice reported: {line.strip()}")


def device_points(text):
    """Sum over the transients of a log of BSIM-CMG devices times time points.

    Each transient must be followed by `inventory` and `rusage tranpoints` (COST_LINES), so
    every count of time points has a device count before it.
    """
    events = sorted([(m.start(), "devices", int(m.group(1))) for m in DEVICES.finditer(text)]
                    + [(m.start(), "points", int(m.group(1))) for m in TIMEPOINTS.finditer(text)])
    if not any(kind == "points" for _, kind, _ in events):
        raise SimulationError("no transient time points in the log")
    total = 0
    devices = None
    for _, kind, value in events:
        if kind == "devices":
            devices = value
        elif devices is None:
            raise SimulationError("time points with no device inventory before them")
        else:
            total += devices * value
            devices = None
    return total


def check_reached(text, stops):
    """Every transient reached its stop time: one stop_reached line for each, in order."""
    reached = [float(value) for value in REACHED.findall(text)]
    if len(reached) != len(stops):
        raise SimulationError(f"{len(reached)} transients ended, {len(stops)} expected")
    for got, stop in zip(reached, stops):
        if got < stop * (1 - 1e-6):
            raise SimulationError(f"a transient stopped at {got:.4e} s, short of {stop:.4e} s")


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
        self.device_points = 0
        self.cores = Cores(environ)

    def preamble(self):
        return f".include {self.header}\n.include {self.netlist}\n.options method=trap\n"

    def include(self, relative):
        return f".include {self.root / relative}\n"

    def run(self, name, deck, expected=(), *, stops, pauses=0):
        """Run one deck in the corner's folder and return its figures.

        `stops` lists the stop time of each transient in the deck, each followed by
        COST_LINES; a run that stops short, or whose cost can't be read, fails. `pauses` counts
        the stops of a transient that its control section resumes.
        """
        self.directory.mkdir(parents=True, exist_ok=True)
        pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
        (self.directory / ".spiceinit").write_text(
            "set num_threads=1\nset ng_nomodcheck\nset numdgt=10\n"
            f"osdi {pdk}/asap7/models/osdi/bsimcmg.osdi\n")
        path = self.directory / f"{name}.sp"
        path.write_text(deck)
        out = self.directory / f"{name}.stdout"
        err = self.directory / f"{name}.stderr"
        with self.cores.core(), open(out, "w") as stdout, open(err, "w") as stderr:
            process = subprocess.Popen(["ngspice", "-b", path.name], cwd=self.directory,
                                       stdin=subprocess.DEVNULL, stdout=stdout, stderr=stderr)
            # wait4 gives this run's own CPU, which holds while other workers run beside it
            _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        self.cpu_seconds += usage.ru_utime + usage.ru_stime
        log = out.read_text(errors="replace") + err.read_text(errors="replace")
        out.unlink()
        err.unlink()
        (self.directory / f"{name}.log").write_text(log)
        # a run that fails still spent its points, so they count wherever its log gives them
        spent, unread = 0, None
        if stops:
            try:
                spent = device_points(log)
            except SimulationError as error:
                unread = error
        self.device_points += spent
        if process.returncode != 0:
            raise SimulationError(f"{name}: ngspice exited with {process.returncode}")
        check_log(log, pauses)
        check_reached(log, stops)
        if unread:
            raise unread
        self.last_log = log
        return parse_figures(log, expected)

    def worker(self, folder):
        """The same corner in a folder of its own, with its own totals, for a parallel run."""
        other = copy.copy(self)
        other.directory = self.directory / folder
        other.cpu_seconds = 0.0
        other.device_points = 0
        return other

    def add(self, workers):
        for worker in workers:
            self.cpu_seconds += worker.cpu_seconds
            self.device_points += worker.device_points

    def parallel(self, jobs):
        """Run (folder, function, arguments) jobs side by side, each on a worker in its own
        folder, and return their results in order; the first error of a job is raised."""
        workers = [self.worker(folder) for folder, _, _ in jobs]
        with concurrent.futures.ThreadPoolExecutor(len(jobs)) as pool:
            futures = [pool.submit(function, worker, *arguments)
                       for worker, (_, function, arguments) in zip(workers, jobs)]
        self.add(workers)
        return [future.result() for future in futures]

    def spent(self):
        """Lines that every command bench prints last."""
        return (f"device_points = {self.device_points:.4e}\n"
                f"cpu_s = {self.cpu_seconds:.1f}")
