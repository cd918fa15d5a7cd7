import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import edges  # noqa: E402


def square(time, period, delay, high=0.7):
    phase = np.mod(time - delay, period) / period
    return np.where(phase < 0.5, high, 0.0)


def ramp_clock(period, delay, cycles, points=40):
    time = np.linspace(0, period * cycles, points * cycles + 1)
    value = 0.35 + 0.35 * np.sin(2 * np.pi * (time - delay) / period)
    return time, value


def test_rising_edges_of_a_sine():
    time, value = ramp_clock(1e-9, 0.1e-9, 5, points=2000)
    found = edges.rising_edges(time, value, 0.35)
    assert found[:3] == pytest.approx([0.1e-9, 1.1e-9, 2.1e-9], abs=1e-13)


def test_falling_edges_are_not_rising():
    time, value = ramp_clock(1e-9, 0.1e-9, 5, points=2000)
    found = edges.rising_edges(time, 0.7 - value, 0.35)
    assert found[0] == pytest.approx(0.6e-9, abs=1e-13)


def test_late_feedback_is_positive():
    reference = np.arange(10) * 4e-9
    feedback = reference + 30e-12
    assert edges.phase_errors(reference, feedback, 4e-9) == pytest.approx(np.full(10, 30e-12))
    assert edges.phase_errors(feedback, reference, 4e-9) == pytest.approx(np.full(10, -30e-12))


def test_missing_feedback_edges_fail():
    reference = np.arange(4) * 4e-9
    with pytest.raises(edges.WaveformError, match="4 reference edges against 2"):
        edges.phase_errors(reference, reference[:2], 4e-9)


def test_feedback_at_twice_the_reference_rate_fails():
    reference = np.arange(400) * 4e-9
    feedback = np.arange(800) * 2e-9
    with pytest.raises(edges.WaveformError, match="400 reference edges against 800"):
        edges.phase_errors(reference, feedback, 4e-9)
    with pytest.raises(edges.WaveformError, match="800 reference edges against 400"):
        edges.phase_errors(feedback, reference, 4e-9)


def test_missing_and_extra_edge_fails():
    reference = np.arange(10) * 4e-9
    feedback = np.append(np.delete(reference, 3), 40e-9) + 10e-12
    with pytest.raises(edges.WaveformError, match="feedback edge 3"):
        edges.phase_errors(reference, feedback, 4e-9)


def test_slip_of_one_edge_at_the_start_fails():
    reference = np.arange(10) * 4e-9
    feedback = reference[1:] + 10e-12
    with pytest.raises(edges.WaveformError):
        edges.phase_errors(reference[:-1], feedback, 4e-9)


def test_pair_half_a_period_apart_fails():
    reference = np.arange(5) * 4e-9
    feedback = reference + np.array([0, 0, 2.5e-9, 0, 0])
    with pytest.raises(edges.WaveformError, match="half a period"):
        edges.phase_errors(reference, feedback, 4e-9)


def test_early_feedback_before_the_first_reference_pairs_with_it():
    reference = np.arange(11) * 4e-9 + 5e-9
    feedback = reference - 40e-12
    assert edges.phase_errors(reference, feedback, 4e-9) == pytest.approx(np.full(11, -40e-12))


@pytest.mark.parametrize("reference, feedback", [
    ([], [1e-9]),
    ([1e-9], []),
    ([0.0, float("nan")], [0.0, 4e-9]),
    ([4e-9, 0.0], [4e-9, 0.0]),
    ([[0.0, 4e-9]], [[0.0, 4e-9]]),
])
def test_garbled_edges_fail(reference, feedback):
    with pytest.raises(edges.WaveformError):
        edges.phase_errors(reference, feedback, 4e-9)


def test_period_must_be_positive():
    with pytest.raises(edges.WaveformError):
        edges.phase_errors([0.0], [0.0], 0.0)


def test_peak_to_peak_of_the_tail_in_either_order():
    rising = [100e-12, 50e-12, 7e-12, 3e-12, 5e-12]
    assert edges.peak_to_peak(rising, 3) == pytest.approx(4e-12)
    assert edges.peak_to_peak(list(reversed(rising)), 3) == pytest.approx(93e-12)


def test_peak_to_peak_needs_enough_cycles():
    with pytest.raises(edges.WaveformError):
        edges.peak_to_peak([1.0, 2.0], 20)


def test_count_errors():
    clock = np.arange(200) * 1e-10 + 0.3e-10
    divided = np.arange(0, 200, 19) * 1e-10 + 0.5e-10
    assert edges.count_errors(clock, divided, 19) == 0
    assert edges.count_errors(clock, divided, 18) == divided.size - 1
    uneven = np.sort(np.append(divided[:4], divided[2] + 3e-10))
    assert edges.count_errors(clock, uneven, 19) == 2


@pytest.mark.parametrize("time, value", [
    ([0.0], [0.0]),
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0]),
    ([0.0, 1.0, 2.0], [0.0, float("nan"), 1.0]),
])
def test_garbled_waveforms_fail(time, value):
    with pytest.raises(edges.WaveformError):
        edges.rising_edges(time, value, 0.35)


def test_wrdata_shape_is_checked(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text("0 0 0 0\n1e-9 1 1e-9 0\n")
    time, (a, b) = edges.read_wrdata(path, 2)
    assert a[1] == 1 and b[1] == 0
    with pytest.raises(edges.WaveformError):
        edges.read_wrdata(path, 3)
    with pytest.raises(edges.WaveformError):
        edges.read_wrdata(tmp_path / "absent.txt", 1)
