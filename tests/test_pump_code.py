import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import pump_code  # noqa: E402

MIDDLES = [3.0e9 * 1.07 ** band for band in range(16)]


# band search

@pytest.mark.parametrize("target, band", [
    (MIDDLES[6] + 1e6, 6),
    (MIDDLES[6], 6),
    (MIDDLES[6] - 1e6, 5),
    (MIDDLES[15] + 1e9, 15),
    (MIDDLES[0] - 1e6, 0),
])
def test_search_keeps_the_highest_band_not_above_the_target(target, band):
    assert pump_code.search_band(lambda code: MIDDLES[code], target) == band


# lock point

def test_quadratic_gives_the_local_gain():
    points = [0.28, 0.35, 0.42]

    def ring(v):
        return 4.7e9 + 3.2e9 * (v - 0.35) + 5e9 * (v - 0.35) ** 2

    target = ring(0.38)
    vlock, slope = pump_code.lock_point(points, [ring(v) for v in points], target)
    assert vlock == pytest.approx(0.38, abs=1e-9)
    assert slope == pytest.approx(3.2e9 + 2 * 5e9 * 0.03, rel=1e-9)


def test_straight_line_lock():
    points = [0.28, 0.35, 0.42]
    frequencies = [4.5e9, 4.7e9, 4.9e9]
    vlock, slope = pump_code.lock_point(points, frequencies, 4.6e9)
    assert vlock == pytest.approx(0.315, abs=1e-9)
    assert slope == pytest.approx(0.2e9 / 0.07, rel=1e-9)


@pytest.mark.parametrize("target", [4.49e9, 4.91e9])
def test_target_outside_the_window_has_no_lock(target):
    assert pump_code.lock_point([0.28, 0.35, 0.42], [4.5e9, 4.7e9, 4.9e9], target) is None


@pytest.mark.parametrize("frequencies", [
    [4.9e9, 4.7e9, 4.5e9],
    [4.5e9, 4.5e9, 4.9e9],
    [4.5e9, float("nan"), 4.9e9],
    [4.5e9, 4.9e9],
])
def test_garbled_ring_data_fails(frequencies):
    with pytest.raises(ValueError):
        pump_code.lock_point([0.28, 0.35, 0.42], frequencies, 4.6e9)


# centred current

def test_centred_current_puts_the_window_centre_between_the_models():
    icp = pump_code.centred_current(19, 3.66e9, 1.0, 1.0)
    spread = pump_code.loop_spread(19, icp, 3.66e9, 1.0, 1.0)
    assert math.sqrt(spread.bandwidth_min * spread.bandwidth_max) == pytest.approx(
        math.sqrt(40e12), rel=1e-4)
    assert 14e-6 < icp < 18e-6


def test_centred_current_follows_the_gain_and_the_resistor():
    base = pump_code.centred_current(19, 3.66e9, 1.0, 1.0)
    assert pump_code.centred_current(19, 2 * 3.66e9, 1.0, 1.0) == pytest.approx(base / 2, rel=0.05)
    assert pump_code.centred_current(13, 3.66e9, 1.0, 1.0) == pytest.approx(
        base * 13 / 19, rel=0.05)
    assert pump_code.centred_current(19, 3.66e9, 1.2, 1.0) == pytest.approx(base / 1.2, rel=0.05)


# worst case

def case(ratio, band, low, high, margin):
    return {"ratio": ratio, "band": band, "bandwidth_min": low, "bandwidth_max": high,
            "phase_margin": margin}


def test_worst_picks_each_figure_in_both_orders():
    first = case(13, 4, 5.2e6, 6.0e6, 66.0)
    second = case(19, 10, 5.9e6, 7.1e6, 62.0)
    for cases in ([first, second], [second, first]):
        low, high, margin = pump_code.worst(cases)
        assert low is first and high is second and margin is second


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError):
        pump_code.worst([])


def test_worst_with_a_missing_figure_fails():
    with pytest.raises(ValueError):
        pump_code.worst([case(13, 4, float("nan"), 6.0e6, 66.0)])
    with pytest.raises(KeyError):
        pump_code.worst([{"ratio": 13, "band": 4, "bandwidth_min": 5e6}])


def test_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert pump_code.main([]) == 1
    assert "not run by signoff" in capsys.readouterr().err
