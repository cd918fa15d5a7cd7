import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import divider_handover  # noqa: E402
from divider_handover import HandoverError  # noqa: E402

VDD = 0.7
STEP = 1e-12
STOP = 10e-9
EDGE = 20e-12


def wave(pulses, time):
    """A 0 to VDD wave with a pulse from start to end for each pair, edges of 20 ps
    centred on the given times."""
    value = np.zeros_like(time)
    for start, end in pulses:
        rise = np.clip((time - start) / EDGE + 0.5, 0, 1)
        fall = np.clip((time - end) / EDGE + 0.5, 0, 1)
        value += VDD * (rise - fall)
    return value


def hand_over(up=((9.03e-9, 9.51e-9),), fb=9.45e-9, rst=((1.07e-9, 5.07e-9),)):
    time = np.arange(0, STOP, STEP)
    clock = [(k * 0.3e-9, k * 0.3e-9 + 0.15e-9) for k in range(34)]
    return time, {
        "ref": wave([(1e-9, 3e-9), (5e-9, 7e-9), (9e-9, 9.9e-9)], time),
        "rst": wave(rst, time),
        "fb": wave([(fb, 9.99e-9)], time),
        "clk": wave(clock, time),
        "up": wave([(1.03e-9, 1.12e-9)] + list(up), time),
        "up_uncleared": wave([(1.03e-9, 9.51e-9)], time),
    }


def test_known_hand_over():
    time, waves = hand_over()
    found = divider_handover.figures(time, waves, VDD / 2)
    assert found["pulse"] == pytest.approx(0.48e-9, abs=1e-12)
    assert found["first_edge"] == pytest.approx(0.45e-9, abs=1e-12)
    assert found["start"] == pytest.approx(30e-12, abs=1e-12)
    assert found["tail"] == pytest.approx(60e-12, abs=1e-12)
    assert found["uncleared"] == pytest.approx(8.48e-9, abs=1e-12)
    assert found["after_clock"] == pytest.approx(5.07e-9 - 4.95e-9, abs=1e-12)


def test_pulse_twice_as_long_is_read_so():
    time, waves = hand_over(up=((9.03e-9, 9.96e-9),), fb=9.90e-9)
    found = divider_handover.figures(time, waves, VDD / 2)
    assert found["pulse"] == pytest.approx(0.93e-9, abs=1e-12)
    assert found["first_edge"] == pytest.approx(0.90e-9, abs=1e-12)


def test_up_left_set_through_the_release_gives_the_long_pulse():
    time, waves = hand_over(up=((5.03e-9, 9.51e-9),))
    found = divider_handover.figures(time, waves, VDD / 2)
    assert found["pulse"] == pytest.approx(4.48e-9, abs=1e-12)


def test_up_ending_before_the_feedback_edge_fails():
    time, waves = hand_over(up=((9.03e-9, 9.3e-9),))
    with pytest.raises(HandoverError, match="before the first feedback edge"):
        divider_handover.figures(time, waves, VDD / 2)


def test_missing_release_fails():
    time, waves = hand_over(rst=((1.07e-9, 9.95e-9),))
    waves["rst"] = np.where(time > 1.07e-9, VDD, 0.0)
    with pytest.raises(HandoverError, match="falls 0 times"):
        divider_handover.figures(time, waves, VDD / 2)


def test_release_off_the_reference_edge_fails():
    time, waves = hand_over(rst=((1.07e-9, 6.5e-9),))
    with pytest.raises(HandoverError, match="not released by the reference edge"):
        divider_handover.figures(time, waves, VDD / 2)


def test_no_feedback_edge_fails():
    time, waves = hand_over()
    waves["fb"] = np.zeros_like(time)
    with pytest.raises(HandoverError, match="no feedback edge"):
        divider_handover.figures(time, waves, VDD / 2)


def test_up_that_never_ends_fails():
    time, waves = hand_over()
    waves["up_uncleared"] = np.where(time > 1.03e-9, VDD, 0.0)
    with pytest.raises(HandoverError, match="uncleared"):
        divider_handover.figures(time, waves, VDD / 2)


def test_missing_or_garbled_waveform_fails(tmp_path):
    time, waves = hand_over()
    del waves["up"]
    with pytest.raises(HandoverError, match="are not"):
        divider_handover.figures(time, waves, VDD / 2)
    time, waves = hand_over()
    waves["fb"][5000] = np.nan
    with pytest.raises(divider_handover.edges.WaveformError):
        divider_handover.figures(time, waves, VDD / 2)
    path = tmp_path / "handover_wave.txt"
    path.write_text("0 0 0 0\n1e-12 0 1e-12 0\n")
    with pytest.raises(divider_handover.edges.WaveformError):
        divider_handover.read_waves(path)


def test_report_reads_the_run(tmp_path):
    time, waves = hand_over()
    columns = []
    for name in divider_handover.COLUMNS:
        columns += [time, waves[name]]
    np.savetxt(tmp_path / "handover_wave.txt", np.column_stack(columns))
    log = "bsimcmg_va: 400\nTransient timepoints = 3000\nstop_reached = 1.0E-08\n"
    (tmp_path / "run.log").write_text(log)
    text = divider_handover.report(tmp_path, VDD)
    assert "up_pulse_ns = 0.4800" in text
    assert "uncleared_up_pulse_ns = 8.4800" in text
    assert "device_points = 1.2000e+06" in text
    (tmp_path / "run.log").write_text("bsimcmg_va: 400\nTransient timepoints = 3000\n")
    with pytest.raises(HandoverError, match="did not report its end"):
        divider_handover.report(tmp_path, VDD)


def test_outside_signoff_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert divider_handover.main() == 1
    assert "not run by signoff" in capsys.readouterr().err
