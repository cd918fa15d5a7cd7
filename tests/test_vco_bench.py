import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import vco_bench  # noqa: E402
from spice_run import SimulationError  # noqa: E402

VDD = 0.7


LEVELS = np.array(list(vco_bench.POINTS.values()))


def linear_curves(gains, offsets):
    """Bands that rise linearly with vctrl: f = offset + gain * (v - 0.35), at every tuning point."""
    volts = LEVELS * VDD
    return np.array([[offset + gain * (v - 0.35) for v in volts] for gain, offset in zip(gains, offsets)])


def ladder(first=3.0e9, step=0.1e9, gain=2e9):
    """Sixteen bands, each `step` above the one below at mid-supply."""
    return linear_curves([gain] * 16, [first + k * step for k in range(16)])


def test_bin_choice_takes_the_sequencers_band_and_lock_point():
    found = vco_bench.bin_choice(ladder(), VDD, 19, 3.55e9)
    assert found["band"] == 5
    assert found["vctrl"] == pytest.approx(0.35 + 0.05e9 / 2e9, abs=1e-6)
    assert found["gain"] == pytest.approx(2e9, rel=1e-6)
    assert sorted(found["gains"]) == [5, 6]
    assert found["gains"][6] == pytest.approx([2e9] * 3, rel=1e-6)


def test_bin_choice_keeps_the_searched_band_when_another_is_nearer_mid_supply():
    # band 6 would lock at 0.345 V, nearer mid-supply than band 5 at 0.385 V
    found = vco_bench.bin_choice(ladder(step=0.08e9), VDD, 16, 3.47e9)
    assert found["choice"].search_band == 5
    assert found["band"] == 5
    assert found["vctrl"] == pytest.approx(0.385, abs=1e-6)


def test_bin_choice_moves_up_when_the_lock_lies_above_the_check():
    curves = ladder(step=0.2e9, gain=1e9)
    found = vco_bench.bin_choice(curves, VDD, 16, 3.59e9)
    assert found["choice"].search_band == 2
    assert found["band"] == 3


def test_bin_choice_calibration_error_fails_the_bench():
    with pytest.raises(SimulationError, match="calibration error"):
        vco_bench.bin_choice(ladder(), VDD, 19, 8e9)
    with pytest.raises(SimulationError, match="calibration error"):
        vco_bench.bin_choice(ladder(), VDD, 13, 2e9)


def test_tuning_table_refuses_a_level_it_did_not_run():
    with pytest.raises(SimulationError):
        vco_bench.tuning_table(ladder())(3, 0.45)


def test_gains_at_checks_on_a_parabola():
    volts = np.array(vco_bench.check_levels()) * VDD
    frequencies = 4e9 + 2e9 * (volts - 0.35) + 5e9 * (volts - 0.35) ** 2
    gains = vco_bench.gains_at_checks(frequencies, VDD)
    assert gains == pytest.approx([2e9 + 10e9 * (v - 0.35) for v in volts], rel=1e-6)
    assert gains[0] < gains[1] < gains[2]


@pytest.mark.parametrize("values", [[4.8e9, 4.6e9], [4.6e9, 4.8e9]])
def test_least_takes_the_lowest_in_either_order(values):
    assert vco_bench.least(4.9e9, values) == 4.6e9


@pytest.mark.parametrize("values", [[3.1e9, 3.3e9], [3.3e9, 3.1e9]])
def test_greatest_takes_the_highest_in_either_order(values):
    assert vco_bench.greatest(3.0e9, values) == 3.3e9


def test_least_and_greatest_keep_the_nominal_when_it_is_worst():
    assert vco_bench.least(4.5e9, [4.8e9, 4.9e9]) == 4.5e9
    assert vco_bench.greatest(3.4e9, [3.1e9, 3.2e9]) == 3.4e9


def test_relative_sigma_known_answer():
    assert vco_bench.relative_sigma(100.0, [103.0, 96.0]) == pytest.approx(np.sqrt((0.03 ** 2 + 0.04 ** 2) / 2))


def test_relative_sigma_needs_values_and_a_nominal():
    with pytest.raises(SimulationError):
        vco_bench.relative_sigma(100.0, [])
    with pytest.raises(SimulationError):
        vco_bench.relative_sigma(0.0, [1.0])


def wave(frequency, stop, step=1e-12, drift=0.0):
    time = np.arange(0, stop, step)
    phase = frequency * time * (1 + drift * time / stop)
    return time, 0.35 - 0.3 * np.cos(2 * np.pi * phase)


def test_rising_edges_of_a_sine():
    time, values = wave(5e9, 2e-9)
    edges = vco_bench.rising_edges(time, values, 0.35)
    assert len(edges) == 10
    assert edges[0] == pytest.approx(50e-12, abs=0.1e-12)
    assert np.diff(edges) == pytest.approx([200e-12] * 9, abs=0.1e-12)


def test_rising_edges_not_falling():
    time, values = wave(5e9, 2e-9)
    rising = vco_bench.rising_edges(time, values, 0.35)
    falling = vco_bench.rising_edges(time, -values, -0.35)
    assert rising[0] == pytest.approx(50e-12, abs=0.1e-12)
    assert falling[0] == pytest.approx(150e-12, abs=0.1e-12)


def test_steady_frequency_known_answer():
    time, values = wave(4e9, 6e-9)
    edges = vco_bench.rising_edges(time, values, 0.35)
    assert vco_bench.steady_frequency(edges, 1.5e-9) == pytest.approx(4e9, rel=1e-4)


def test_steady_frequency_of_a_stopped_ring_is_none():
    edges = [1.6e-9 + k * 0.25e-9 for k in range(8)] + [1.0e-9]
    assert vco_bench.steady_frequency(edges, 1.5e-9) is None


def test_steady_frequency_of_a_drifting_ring_is_none():
    edges = [1.6e-9 + k * 0.25e-9 * (1 + 0.004 * k) for k in range(9)]
    assert vco_bench.steady_frequency(edges, 1.5e-9) is None


def test_rising_edges_refuses_a_garbled_wave():
    with pytest.raises(SimulationError):
        vco_bench.rising_edges([0.0], [0.0], 0.35)
    with pytest.raises(SimulationError):
        vco_bench.rising_edges([0.0, 2.0, 1.0], [0.0, 1.0, 0.0], 0.35)


def test_read_wave_fails_on_a_missing_or_garbled_file(tmp_path):
    with pytest.raises(SimulationError):
        vco_bench.read_wave(tmp_path / "absent.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 0.1\n1e-12 not\n")
    with pytest.raises(SimulationError):
        vco_bench.read_wave(garbled)
    good = tmp_path / "good.txt"
    good.write_text("0 0.1\n1e-12 0.2\n")
    time, values = vco_bench.read_wave(good)
    assert list(values) == [0.1, 0.2]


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


def test_steady_frequency_takes_nine_edges_after_the_start():
    edges = [0.5e-9] + [1.6e-9 + k * 0.25e-9 for k in range(9)]
    assert vco_bench.steady_frequency(edges, 1.5e-9) == pytest.approx(4e9, rel=1e-9)
    assert vco_bench.steady_frequency(edges[:-1], 1.5e-9) is None


class FakeCorner:
    def __init__(self, tmp_path):
        self.root = Path(__file__).resolve().parents[1]
        self.vdd = 0.7
        self.header = tmp_path / "header.sp"
        self.netlist = tmp_path / "cells.sp"
        self.netlist.write_text(
            ".subckt ring_stage vdd vss vbp vbn vtp vtn inp inn outp outn\n"
            "N1 top vbp vdd vdd pmos_lvt l=40n nfin=112\n"
            "N11 top vtp vdd vdd pmos_lvt l=40n nfin=24\n"
            "N2 bottom vbn vss vss nmos_lvt l=40n nfin=112\n"
            "N12 bottom vtn vss vss nmos_lvt l=40n nfin=24\n"
            ".ends\n")


def test_band_current_is_the_mean_of_headers_and_footers(tmp_path):
    deck = vco_bench.band_current_deck(FakeCorner(tmp_path), 15, 0.55, 0.15)
    line = [text for text in deck.splitlines() if text.startswith("let band_current")][0]
    headers = [f"i(vsense_N1_{stage})" for stage in range(1, 5)]
    footers = [f"-i(vsense_N2_{stage})" for stage in range(1, 5)]
    assert line == "let band_current = (" + " + ".join(headers + footers) + ")/2"
    assert "vsense_N11" not in deck and "vsense_N12" not in deck
    assert "vsense_N1_1 N1_1_drain 0 0.55" in deck
    assert "vsense_N2_4 N2_4_drain 0 0.15" in deck
