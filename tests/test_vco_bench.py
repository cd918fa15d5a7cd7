import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import vco_bench  # noqa: E402
from spice_run import SimulationError  # noqa: E402

VDD = 0.7


def linear_curves(gains, offsets):
    """Bands that rise linearly with vctrl: f = offset + gain * (v - 0.35)."""
    volts = np.array([0.3, 0.5, 0.7]) * VDD
    return np.array([[offset + gain * (v - 0.35) for v in volts] for gain, offset in zip(gains, offsets)])


def sixteen(offsets, gain=3e9):
    offsets = list(offsets) + [50e9 + k * 1e9 for k in range(16 - len(offsets))]
    return linear_curves([gain] * 16, offsets)


def test_lock_point_known_answer():
    curves = sixteen([4.5e9, 4.75e9, 5.0e9])
    code, volts, gain = vco_bench.lock_point(curves, VDD, 4.75e9)
    assert code == 1
    assert volts == pytest.approx(0.35, abs=1e-6)
    assert gain == pytest.approx(3e9, rel=1e-6)


@pytest.mark.parametrize("offsets, expected", [
    ([4.72e9, 4.80e9], 0),
    ([4.80e9, 4.72e9], 1),
])
def test_lock_point_keeps_the_band_nearest_mid_window_in_either_order(offsets, expected):
    code, volts, _ = vco_bench.lock_point(sixteen(offsets), VDD, 4.75e9)
    assert code == expected
    assert volts == pytest.approx(0.35 + 0.03e9 / 3e9, abs=1e-6)


def test_lock_point_gain_follows_the_curve():
    curves = sixteen([4.75e9], gain=6e9)
    assert vco_bench.lock_point(curves, VDD, 4.75e9)[2] == pytest.approx(6e9, rel=1e-6)


def test_lock_point_fails_out_of_reach():
    with pytest.raises(SimulationError):
        vco_bench.lock_point(sixteen([1e9, 2e9]), VDD, 4.75e9)


def divider_figures(periods, clock=1 / 5e9):
    figures = {}
    edge = 10e-9
    for k in range(1, 5):
        figures[f"fb{k}"] = edge
        if k < 4:
            figures[f"clock_start{k}"] = edge + 10e-12
            figures[f"clock_end{k}"] = edge + 10e-12 + 19 * clock
            edge += periods[k - 1] * clock
    return figures


def test_divider_counts_right():
    assert vco_bench.divider_errors(divider_figures([19, 19, 19])) == 0


@pytest.mark.parametrize("periods", [[19, 20, 19], [18, 19, 19], [19, 19, 9.5]])
def test_divider_miscount_found(periods):
    assert vco_bench.divider_errors(divider_figures(periods)) == 1


def test_rounded_stop_matches_the_deck():
    value = 1.5e-9 + 11.5 / 2.3e9
    assert f"{vco_bench.rounded(value):.4g}" == f"{value:.4g}"
    assert vco_bench.rounded(value) == float(f"{value:.4g}")
