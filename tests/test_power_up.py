import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import power_up  # noqa: E402
from edges import WaveformError  # noqa: E402
from spice_run import SimulationError  # noqa: E402

VDD = 0.7
STEP = 5e-12
START = 130e-9
STOP = 150e-9


def window(frequency, amplitude, offset=0.0):
    time = np.arange(START, STOP + STEP / 2, STEP)
    return time, offset + amplitude * np.sin(2 * np.pi * frequency * (time - START) + 0.3)


def log(reached=STOP, stop=STOP):
    return (f"bsimcmg: 10\nTransient timepoints = 100\n"
            f"stop_reached = {reached}\ntstop_set = {stop}\n")


def test_known_ring():
    time, difference = window(1.25e9, 0.4)
    frequency, swing = power_up.figures(time, difference, VDD)
    assert frequency == pytest.approx(1.25, rel=2e-3)
    assert swing == pytest.approx(0.8 / VDD, rel=1e-3)


def test_faster_ring_reads_faster():
    slow = power_up.figures(*window(0.9e9, 0.4), VDD)[0]
    fast = power_up.figures(*window(1.8e9, 0.4), VDD)[0]
    assert fast == pytest.approx(2 * slow, rel=5e-3)


def test_latched_ring_reads_zero():
    time = np.arange(START, STOP, STEP)
    frequency, swing = power_up.figures(time, np.full(time.size, 3e-8), VDD)
    assert frequency == 0.0
    assert swing == 0.0


def test_ripple_below_hysteresis_is_no_cycle():
    time, difference = window(2e9, 0.05)
    assert power_up.figures(time, difference, VDD)[0] == 0.0


def test_rising_crossing_not_falling():
    time = np.arange(0, 1e-9, 1e-12)
    difference = np.where(time < 0.5e-9, -0.3, 0.3)
    crossings = power_up.rising_crossings(time, difference, 0.07)
    assert crossings.size == 1
    assert crossings[0] == pytest.approx(0.4995e-9, abs=1e-12)
    assert power_up.rising_crossings(time, -difference, 0.07).size == 0


def test_garbled_waveform_fails():
    time, difference = window(1e9, 0.4)
    difference[10] = np.nan
    with pytest.raises(WaveformError):
        power_up.figures(time, difference, VDD)
    with pytest.raises(WaveformError):
        power_up.figures(time[::-1], difference[::-1], VDD)
    with pytest.raises(WaveformError):
        power_up.figures(time, difference, 0.0)


def run_main(tmp_path, monkeypatch, text, wave=True, supply=str(VDD)):
    (tmp_path / "run.log").write_text(text)
    if wave:
        time, difference = window(1.25e9, 0.4)
        np.savetxt(tmp_path / "power_up_wave.txt", np.column_stack([time, difference]))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", supply)
    return power_up.main()


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    assert run_main(tmp_path, monkeypatch, log()) == 0
    out = capsys.readouterr().out
    assert "ring_frequency_ghz = 1.25" in out
    assert "device_points = 1.0000e+03" in out


def test_short_run_fails(tmp_path, monkeypatch):
    assert run_main(tmp_path, monkeypatch, log(reached=140e-9)) == 1


def test_missing_wave_fails(tmp_path, monkeypatch):
    assert run_main(tmp_path, monkeypatch, log(), wave=False) == 1


def test_missing_log_line_fails(tmp_path, monkeypatch):
    assert run_main(tmp_path, monkeypatch, log().replace("tstop_set", "tstop")) == 1


def test_garbled_supply_fails(tmp_path, monkeypatch):
    assert run_main(tmp_path, monkeypatch, log(), supply="high") == 1


def test_log_value_rejects_text():
    with pytest.raises(SimulationError):
        power_up.log_value("supply = high\n", "supply")
