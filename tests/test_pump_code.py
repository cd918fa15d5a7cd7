import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
import pump_code  # noqa: E402
from model import band_choice, pump_table  # noqa: E402

LEVELS = (0.40, 0.50, 0.60)
VDD = 0.7


# ring gain at each tuning point

def test_ring_gains_of_a_quadratic():
    def ring(v):
        return 4.7e9 + 3.2e9 * (v - 0.35) + 5e9 * (v - 0.35) ** 2

    gains = pump_code.ring_gains(LEVELS, [ring(level * VDD) for level in LEVELS], VDD)
    for level in LEVELS:
        assert gains[level] == pytest.approx(3.2e9 + 2 * 5e9 * (level * VDD - 0.35), rel=1e-9)


def test_ring_gains_scale_with_the_supply():
    frequencies = [4.5e9, 4.7e9, 4.9e9]
    assert pump_code.ring_gains(LEVELS, frequencies, 0.7)[0.5] == pytest.approx(0.2e9 / 0.07)
    assert pump_code.ring_gains(LEVELS, frequencies, 0.35)[0.5] == pytest.approx(0.4e9 / 0.07)


@pytest.mark.parametrize("frequencies", [
    [4.9e9, 4.7e9, 4.5e9],
    [4.5e9, float("nan"), 4.9e9],
    [4.5e9, 4.9e9],
    [4.5e9, 4.9e9, 4.91e9],
])
def test_garbled_ring_data_fails(frequencies):
    with pytest.raises(ValueError):
        pump_code.ring_gains(LEVELS, frequencies, VDD)


# detector gain over DC current between the measured codes

def test_gain_ratio_is_linear_between_measured_codes():
    ratio = pump_code.gain_ratio([0, 31, 63], [1.18, 1.16, 1.12])
    assert ratio.shape == (64,)
    assert ratio[0] == pytest.approx(1.18) and ratio[63] == pytest.approx(1.12)
    assert ratio[31] == pytest.approx(1.16)
    assert ratio[47] == pytest.approx(1.16 - 0.04 * 16 / 32)


@pytest.mark.parametrize("codes, ratios", [
    ([0, 63], [1.1]),
    ([0, 31], [1.1, 1.1]),
    ([31, 0, 63], [1.1, 1.1, 1.1]),
    ([0, 31, 63], [1.1, float("nan"), 1.1]),
    ([0, 31, 63], [1.1, 0.0, 1.1]),
])
def test_garbled_gain_ratios_fail(codes, ratios):
    with pytest.raises(ValueError):
        pump_code.gain_ratio(codes, ratios)


# code-centring search on the loop model

def test_centred_code_sits_between_its_neighbours():
    kvco = {0.40: 2.6e9, 0.50: 3.0e9}
    gains = {level: np.array([pump_table.design_current(code) * 1.15 for code in range(64)])
             for level in kvco}
    code, spread = pump_code.centre_case(19, kvco, gains, 1.0, 1.0)
    assert 0 < code < 63
    assert 5e6 < spread.bandwidth_min < spread.bandwidth_max < 8e6

    def error(value):
        ends = [(gains[level][value], kvco[level]) for level in kvco]
        result = pump_code.case_spread(19, ends, 1.0, 1.0)
        return abs(pump_table.log_centre_error(result.bandwidth_min, result.bandwidth_max,
                                               (5e6, 8e6)))

    assert error(code) <= error(code - 1) and error(code) <= error(code + 1)


def test_centred_code_follows_the_ring_gain():
    gains = {level: np.array([pump_table.design_current(code) for code in range(64)])
             for level in (0.50, 0.60)}
    low = pump_code.centre_case(16, {0.50: 2.4e9, 0.60: 2.6e9}, gains, 1.0, 1.0)[0]
    high = pump_code.centre_case(16, {0.50: 3.2e9, 0.60: 3.5e9}, gains, 1.0, 1.0)[0]
    assert low > high


def test_case_spread_takes_both_ends():
    one = pump_code.case_spread(19, [(20e-6, 3.0e9)], 1.0, 1.0)
    both = pump_code.case_spread(19, [(20e-6, 3.0e9), (20e-6, 3.6e9)], 1.0, 1.0)
    assert both.bandwidth_min == pytest.approx(one.bandwidth_min)
    assert both.bandwidth_max > one.bandwidth_max


def test_ratio_of_each_speed_bin():
    assert [pump_code.ratio_of(speed_bin) for speed_bin in pump_code.SPEED_BINS] == list(range(13, 20))


def test_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert pump_code.main([]) == 1
    assert "not run by signoff" in capsys.readouterr().err


def test_bands_of_a_bin_hold_every_band_it_can_end_on():
    assert pump_code.bands_of(band_choice.Choice(12, 12)) == [12, 13]
    assert pump_code.bands_of(band_choice.Choice(12, 14, [1, 1])) == [12, 13, 14]
    assert pump_code.bands_of(band_choice.Choice(15, 15)) == [15]
