import concurrent.futures
import os
import sys
import threading
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import spice_run  # noqa: E402


def test_figures_are_read():
    log = "Circuit: x\nf_low_ghz = 3.1\nvalue   =  2.5e-12\nnot a figure\nx = abc\n"
    figures = spice_run.parse_figures(log, ["f_low_ghz", "value"])
    assert figures["f_low_ghz"] == 3.1
    assert figures["value"] == 2.5e-12
    assert "x" not in figures


def test_missing_figure_fails():
    with pytest.raises(spice_run.SimulationError, match="f_high_ghz"):
        spice_run.parse_figures("f_low_ghz = 3.1\n", ["f_low_ghz", "f_high_ghz"])


def test_nan_figure_fails():
    with pytest.raises(spice_run.SimulationError, match="not a number"):
        spice_run.parse_figures("f = nan\n", ["f"])


@pytest.mark.parametrize("line", [
    " meas tran tx when v(a)=0.5 rise=10 failed!",
    "Error: &z: no such variable.",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-9",
    "Simulation interrupted due to error!",
])
def test_failures_in_the_log_fail(line):
    with pytest.raises(spice_run.SimulationError):
        spice_run.check_log("Circuit: x\n" + line + "\n")


def test_warnings_pass():
    spice_run.check_log("Warning: Model issue on line 35 :\nunrecognized parameter (version) - ignored\n")


def test_corner_needs_signoff(tmp_path):
    with pytest.raises(spice_run.SimulationError, match="SIGNOFF_"):
        spice_run.Corner({"SIGNOFF_CORNER": "tt"})


def test_corner_needs_its_files(tmp_path):
    environ = {"SIGNOFF_CORNER": "tt", "SIGNOFF_DIR": str(tmp_path),
               "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
               "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
               "SIGNOFF_VDD": "0.7", "SIGNOFF_TEMP": "25", "SIGNOFF_RES_SCALE": "1",
               "SIGNOFF_CAP_SCALE": "1", "SIGNOFF_WIRE_SCALE": "1"}
    with pytest.raises(spice_run.SimulationError, match="missing"):
        spice_run.Corner(environ)


LOG = """Circuit Inventory
Vsource: 3
bsimcmg_va: 120
Transient timepoints = 1000
stop_reached = 1.000000e-08
Circuit Inventory
bsimcmg_va: 300
Transient timepoints = 50
stop_reached = 2e-09
"""


def test_device_points_sum_over_transients():
    assert spice_run.device_points(LOG) == 120 * 1000 + 300 * 50


def test_device_points_need_an_inventory():
    with pytest.raises(spice_run.SimulationError, match="inventory"):
        spice_run.device_points("Transient timepoints = 1000\n")
    with pytest.raises(spice_run.SimulationError):
        spice_run.device_points("bsimcmg_va: 120\n")


def test_stop_times_reached():
    spice_run.check_reached(LOG, [10e-9, 2e-9])


@pytest.mark.parametrize("stops", [[10e-9], [10e-9, 2e-9, 1e-9], [10e-9, 4e-9], [2e-9, 10e-9]])
def test_short_or_missing_transient_fails(stops):
    with pytest.raises(spice_run.SimulationError):
        spice_run.check_reached(LOG, stops)


def test_aborted_run_fails():
    with pytest.raises(spice_run.SimulationError, match="aborted"):
        spice_run.check_log("Circuit: x\ntran simulation(s) aborted\n")


# stand-in for ngspice: burns the CPU named in its deck, then prints a one-transient log
FAKE_NGSPICE = """#!/usr/bin/env python3
import os, sys, time
trace = os.environ.get("FAKE_TRACE")
if trace:
    with open(trace, "a") as handle:
        handle.write(f"start {time.time()}\\n")
seconds = float(open(sys.argv[-1]).read().split()[0])
end = time.process_time() + seconds
while time.process_time() < end:
    pass
if trace:
    with open(trace, "a") as handle:
        handle.write(f"end {time.time()}\\n")
print("bsimcmg_va: 100")
print("Transient timepoints = 20")
print("stop_reached = 1e-09")
print("figure = 4.5")
sys.stderr.write("Note: stand-in\\n")
"""


def fake_corner(tmp_path, monkeypatch, cores="4"):
    tools = tmp_path / "tools"
    tools.mkdir(exist_ok=True)
    ngspice = tools / "ngspice"
    ngspice.write_text(FAKE_NGSPICE)
    ngspice.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:{os.environ['PATH']}")
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* empty\n")
    environ = {"SIGNOFF_CORNER": "tt", "SIGNOFF_DIR": str(tmp_path / "run"),
               "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
               "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
               "SIGNOFF_VDD": "0.7", "SIGNOFF_TEMP": "25", "SIGNOFF_RES_SCALE": "1",
               "SIGNOFF_CAP_SCALE": "1", "SIGNOFF_WIRE_SCALE": "1",
               "SPICE_CORES_FOLDER": str(tmp_path / "cores"), "SPICE_CORES": cores}
    return spice_run.Corner(environ)


def test_run_counts_its_own_cpu_and_points(tmp_path, monkeypatch):
    corner = fake_corner(tmp_path, monkeypatch)
    figures = corner.run("a", "0.4\n", ["figure"], stops=[1e-9])
    assert figures["figure"] == 4.5
    assert 0.35 < corner.cpu_seconds < 0.7
    assert corner.device_points == 2000
    assert "Note: stand-in" in (corner.directory / "a.log").read_text()


def test_parallel_workers_count_each_run_once(tmp_path, monkeypatch):
    corner = fake_corner(tmp_path, monkeypatch)
    workers = [corner.worker(f"w{k}") for k in range(2)]
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        list(pool.map(lambda pair: pair[0].run("a", pair[1], stops=[1e-9]),
                      zip(workers, ("0.2\n", "0.6\n"))))
    assert 0.15 < workers[0].cpu_seconds < 0.35
    assert 0.55 < workers[1].cpu_seconds < 0.9
    assert (corner.directory / "w0" / "a.log").is_file()
    assert corner.cpu_seconds == 0
    corner.add(workers)
    assert 0.75 < corner.cpu_seconds < 1.2
    assert corner.device_points == 4000


def test_run_fails_on_a_crash(tmp_path, monkeypatch):
    corner = fake_corner(tmp_path, monkeypatch)
    with pytest.raises(spice_run.SimulationError, match="exited"):
        corner.run("a", "garbled\n", stops=[1e-9])


def most_at_once(trace):
    """The largest number of stand-in runs that were running at the same moment."""
    events = sorted((float(time), 1 if kind == "start" else -1)
                    for kind, time in (line.split() for line in trace.read_text().splitlines()))
    running = most = 0
    for _, change in events:
        running += change
        most = max(most, running)
    return most


@pytest.mark.parametrize("cores, expected", [("1", 1), ("2", 2), ("4", 4)])
def test_parallel_runs_take_at_most_the_pool_s_cores(tmp_path, monkeypatch, cores, expected):
    trace = tmp_path / "trace.txt"
    monkeypatch.setenv("FAKE_TRACE", str(trace))
    corner = fake_corner(tmp_path, monkeypatch, cores)
    results = corner.parallel([(f"w{k}", lambda worker, name: worker.run(name, "0.25\n",
                                                                            stops=[1e-9]), ("a",))
                               for k in range(4)])
    assert len(results) == 4
    assert most_at_once(trace) == expected
    assert corner.device_points == 4 * 2000


def test_two_pools_on_one_folder_share_its_cores(tmp_path, monkeypatch):
    trace = tmp_path / "trace.txt"
    monkeypatch.setenv("FAKE_TRACE", str(trace))
    first = fake_corner(tmp_path, monkeypatch, "2")
    second = fake_corner(tmp_path, monkeypatch, "2")
    second.directory = tmp_path / "other"
    jobs = [(f"w{k}", lambda worker: worker.run("a", "0.25\n", stops=[1e-9]), ())
            for k in range(2)]
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        list(pool.map(lambda corner: corner.parallel(jobs), (first, second)))
    assert most_at_once(trace) == 2


def test_parallel_results_keep_the_jobs_order(tmp_path, monkeypatch):
    corner = fake_corner(tmp_path, monkeypatch)
    results = corner.parallel([("slow", lambda worker, value: worker.run("a", value, stops=[1e-9])
                                and value, ("0.4\n",)),
                               ("fast", lambda worker, value: worker.run("a", value, stops=[1e-9])
                                and value, ("0.05\n",))])
    assert results == ["0.4\n", "0.05\n"]
    assert (corner.directory / "slow" / "a.log").is_file()
    assert (corner.directory / "fast" / "a.log").is_file()


def test_a_failed_job_fails_the_parallel_run_and_frees_its_core(tmp_path, monkeypatch):
    corner = fake_corner(tmp_path, monkeypatch, "1")
    with pytest.raises(spice_run.SimulationError, match="exited"):
        corner.parallel([("bad", lambda worker: worker.run("a", "garbled\n", stops=[1e-9]), ()),
                         ("good", lambda worker: worker.run("a", "0.05\n", stops=[1e-9]), ())])
    assert corner.run("b", "0.05\n", ["figure"], stops=[1e-9])["figure"] == 4.5


@pytest.mark.parametrize("count", ["two", "0", "-1"])
def test_a_garbled_core_count_fails(tmp_path, monkeypatch, count):
    with pytest.raises(spice_run.SimulationError, match="SPICE_CORES"):
        fake_corner(tmp_path, monkeypatch, count)


def test_the_pool_defaults_to_this_process_s_cores():
    cores = spice_run.Cores({})
    assert cores.count == len(os.sched_getaffinity(0))


def test_runs_take_the_cores_in_the_order_they_asked(tmp_path):
    cores = spice_run.Cores({"SPICE_CORES_FOLDER": str(tmp_path), "SPICE_CORES": "1"})
    order = []
    threads = []
    with cores.core():
        for k in range(6):
            def wait(k=k):
                with cores.core():
                    order.append(k)
            thread = threading.Thread(target=wait)
            thread.start()
            threads.append(thread)
            # the next waiter asks only once this one holds its ticket
            while len(list(tmp_path.glob("ticket*"))) < k + 1:
                pass
    for thread in threads:
        thread.join(timeout=30)
        assert not thread.is_alive()
    assert order == list(range(6))


def test_a_live_older_ticket_holds_the_queue_and_a_dead_one_does_not(tmp_path):
    cores = spice_run.Cores({"SPICE_CORES_FOLDER": str(tmp_path), "SPICE_CORES": "2"})
    tmp_path.mkdir(exist_ok=True)
    # a ticket that a process left when it ended: no lock on its file
    (tmp_path / f"ticket{0:012d}").write_text("")
    (tmp_path / "next_ticket").write_text("1\n")
    older = cores._take_ticket()
    got = []

    def wait():
        with cores.core() as number:
            got.append(number)
    thread = threading.Thread(target=wait)
    thread.start()
    thread.join(timeout=0.5)
    assert got == []
    cores._drop_ticket(*older)
    thread.join(timeout=30)
    assert not thread.is_alive()
    assert got == [0]
    assert list(tmp_path.glob("ticket*")) == []
