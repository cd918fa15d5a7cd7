import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import bias_noise  # noqa: E402

CARRIER = 4.75e9
CURRENT = 1e-3
RELATIVE = 1e-16
SENSITIVITY = 0.7
FREQUENCY = np.geomspace(1e3, 1e9, 61)
WHITE = np.full_like(FREQUENCY, math.sqrt(RELATIVE) * CURRENT)


def first_order(corner):
    return lambda f: f ** 2 / (f ** 2 + corner ** 2)


def closed_form(corner, low=1e4, high=1e8, sensitivity=SENSITIVITY):
    level = (sensitivity * CARRIER) ** 2 * RELATIVE
    variance = level / corner * (math.atan(high / corner) - math.atan(low / corner))
    return math.sqrt(variance) / (2 * math.pi * CARRIER)


def test_white_noise_through_first_order_highpass():
    jitter = bias_noise.phase_jitter(FREQUENCY, WHITE, CURRENT, SENSITIVITY, CARRIER,
                                     shaping=first_order(5e6))
    assert jitter == pytest.approx(closed_form(5e6), rel=2e-3)


def test_unshaped_white_noise():
    jitter = bias_noise.phase_jitter(FREQUENCY, WHITE, CURRENT, SENSITIVITY, CARRIER,
                                     shaping=lambda f: np.ones_like(f))
    level = (SENSITIVITY * CARRIER) ** 2 * RELATIVE
    expected = math.sqrt(level * (1 / 1e4 - 1 / 1e8)) / (2 * math.pi * CARRIER)
    assert jitter == pytest.approx(expected, rel=2e-3)


def test_twice_the_sensitivity_doubles_the_jitter():
    once = bias_noise.phase_jitter(FREQUENCY, WHITE, CURRENT, SENSITIVITY, CARRIER)
    twice = bias_noise.phase_jitter(FREQUENCY, WHITE, CURRENT, 2 * SENSITIVITY, CARRIER)
    assert twice / once == pytest.approx(2, rel=1e-6)


def test_twice_the_current_halves_the_jitter():
    once = bias_noise.phase_jitter(FREQUENCY, WHITE, CURRENT, SENSITIVITY, CARRIER)
    twice = bias_noise.phase_jitter(FREQUENCY, WHITE, 2 * CURRENT, SENSITIVITY, CARRIER)
    assert once / twice == pytest.approx(2, rel=1e-6)


def test_loop_is_three_db_down_at_its_bandwidth():
    gain = bias_noise.loop_gain_for()
    g = bias_noise.open_loop(6e6, gain)
    assert abs(g / (1 + g)) == pytest.approx(1 / math.sqrt(2), rel=1e-6)
    shaping = bias_noise.type2_highpass()
    assert shaping(np.array([1e4]))[0] < 1e-4
    assert shaping(np.array([1e9]))[0] == pytest.approx(1, rel=0.02)


def test_loop_leaves_less_than_a_first_order_highpass_below_its_bandwidth():
    shaped = bias_noise.phase_jitter(FREQUENCY, WHITE, CURRENT, SENSITIVITY, CARRIER)
    assert closed_form(6e6) * 0.5 < shaped < closed_form(6e6) * 2.5


def test_flicker_adds_below_the_loop():
    flicker = WHITE * np.sqrt(1 + 1e7 / FREQUENCY)
    white = bias_noise.phase_jitter(FREQUENCY, WHITE, CURRENT, SENSITIVITY, CARRIER)
    both = bias_noise.phase_jitter(FREQUENCY, flicker, CURRENT, SENSITIVITY, CARRIER)
    assert both > white


@pytest.mark.parametrize("frequency, density", [
    (FREQUENCY[::-1], WHITE),
    (FREQUENCY, np.where(FREQUENCY > 1e6, np.nan, WHITE)),
    (FREQUENCY, -WHITE),
    (FREQUENCY[:-1], WHITE),
    (np.geomspace(1e5, 1e9, 41), np.full(41, 1e-11)),
    (np.geomspace(1e3, 1e7, 41), np.full(41, 1e-11)),
    (FREQUENCY[:1], WHITE[:1]),
])
def test_garbled_noise_data_fails(frequency, density):
    with pytest.raises(bias_noise.NoiseDataError):
        bias_noise.phase_jitter(frequency, density, CURRENT, SENSITIVITY, CARRIER)


def test_read_spectrum(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text("".join(f" {f:.6e}  {d:.6e}\n" for f, d in zip(FREQUENCY, WHITE)))
    frequency, density = bias_noise.read_spectrum(path)
    assert np.allclose(frequency, FREQUENCY) and np.allclose(density, WHITE)


@pytest.mark.parametrize("text", ["", "1e3 2e-11\n1e4 abc\n", "1e3\n1e4\n"])
def test_unreadable_spectrum_fails(tmp_path, text):
    path = tmp_path / "noise.txt"
    path.write_text(text)
    with pytest.raises(bias_noise.NoiseDataError):
        bias_noise.read_spectrum(path)


def test_missing_spectrum_fails(tmp_path):
    with pytest.raises(bias_noise.NoiseDataError):
        bias_noise.read_spectrum(tmp_path / "absent.txt")
