import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import plot_vco  # noqa: E402


def log(kept=4, settings=(3, 4), drop=None):
    lines = [f"band_range_setting = {kept}"]
    for setting in settings:
        for band in range(16):
            for point, level in plot_vco.POINTS.items():
                if (setting, band, point) != drop:
                    lines.append(f"f_range{setting}_b{band}_{point}_ghz = {setting + band * 0.1 + level:.4f}")
    return "\n".join(lines)


def test_curves_of_the_kept_setting():
    setting, curves = plot_vco.read_curves(log())
    assert setting == 4
    assert curves[15] == pytest.approx([4 + 1.5 + 0.3, 4 + 1.5 + 0.5, 4 + 1.5 + 0.7])
    assert len(curves) == 16


def test_a_missing_point_or_setting_fails():
    with pytest.raises(ValueError, match="f_range4_b7_mid"):
        plot_vco.read_curves(log(drop=(4, 7, "mid")))
    with pytest.raises(ValueError, match="0 kept settings"):
        plot_vco.read_curves(log().split("\n", 1)[1])
    with pytest.raises(ValueError, match="setting 5"):
        plot_vco.read_curves(log(kept=5))
