import sys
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
