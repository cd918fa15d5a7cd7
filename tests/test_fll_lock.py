import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import fll_lock  # noqa: E402
from model import band_choice  # noqa: E402
from spice_run import SimulationError  # noqa: E402

PERIOD = fll_lock.PERIOD


def alternating_edges(error, count=40, swing=0.004, start=0.0):
    """Feedback edges at a mean error, with periods alternately long and short by `swing`."""
    mean = PERIOD / (1 + error)
    periods = [mean * (1 + swing if k % 2 else 1 - swing) for k in range(count)]
    return start + np.concatenate([[0.0], np.cumsum(periods)])


# pair errors and the mean

def test_pair_errors_cancel_the_alternation():
    _, errors = fll_lock.pair_errors(alternating_edges(0.003), PERIOD)
    assert errors == pytest.approx(np.full(errors.size, 0.003), abs=2e-5)


def test_pair_errors_sign():
    _, fast = fll_lock.pair_errors(alternating_edges(0.01), PERIOD)
    _, slow = fll_lock.pair_errors(alternating_edges(-0.01), PERIOD)
    assert fast.min() > 0 > slow.max()


def test_mean_error_known_answer_and_sign():
    assert fll_lock.mean_error(alternating_edges(0.004), PERIOD) == pytest.approx(0.004, abs=1e-6)
    assert fll_lock.mean_error(alternating_edges(-0.008), PERIOD) == pytest.approx(-0.008,
                                                                                abs=1e-6)


def test_mean_error_of_odd_periods_would_show_the_alternation():
    # over an odd count of periods the swing does not cancel, which the pairs avoid
    edge_times = alternating_edges(0.0, swing=0.004)
    odd = 9 * PERIOD / (edge_times[-1] - edge_times[-10]) - 1
    assert abs(odd) > 3e-4
    assert abs(fll_lock.mean_error(edge_times, PERIOD)) < 1e-6


def test_mean_error_takes_the_last_periods():
    early = alternating_edges(0.05, count=20)
    late = alternating_edges(0.002, count=20, start=early[-1] + PERIOD)
    assert fll_lock.mean_error(np.concatenate([early, late]), PERIOD) == pytest.approx(0.002,
                                                                                      abs=1e-6)


@pytest.mark.parametrize("edge_times", [[], [1e-9, 2e-9], np.arange(5) * PERIOD,
                                        [0, 4e-9, 3e-9] + list(np.arange(3, 20) * PERIOD),
                                        [float("nan")] + list(np.arange(1, 20) * PERIOD)])
def test_mean_error_rejects_short_or_garbled_edges(edge_times):
    with pytest.raises(fll_lock.FigureError):
        fll_lock.mean_error(edge_times, PERIOD)


@pytest.mark.parametrize("period", [0.0, -PERIOD, float("nan"), None])
def test_mean_error_rejects_a_bad_period(period):
    with pytest.raises(fll_lock.FigureError):
        fll_lock.mean_error(alternating_edges(0.0), period)


# settling

def approach(errors, start=10e-9):
    """Edges whose pair errors follow `errors`, one a period."""
    periods = [PERIOD / (1 + error) for error in errors]
    return start + np.concatenate([[0.0], np.cumsum(periods)])


def test_settling_time_known_answer():
    errors = [0.05] * 10 + [0.002] * 30
    edge_times = approach(errors)
    settled = fll_lock.settling_time(edge_times, 10e-9, PERIOD, 0.002)
    # the last pair that holds a period of 5% ends at edge 11
    assert settled == pytest.approx(edge_times[11] - 10e-9, rel=1e-9)


def test_settling_time_zero_when_the_run_starts_settled():
    edge_times = approach([0.002] * 30)
    assert fll_lock.settling_time(edge_times, 10e-9, PERIOD, 0.002) == 0.0


def test_settling_time_counts_from_the_residue_not_from_zero():
    edge_times = approach([0.004] * 30)
    assert fll_lock.settling_time(edge_times, 10e-9, PERIOD, 0.004) == 0.0
    with pytest.raises(fll_lock.FigureError):
        fll_lock.settling_time(edge_times, 10e-9, PERIOD, 0.0)


def test_settling_time_ignores_edges_before_the_start():
    edge_times = approach([0.08] * 10 + [0.001] * 30, start=0.0)
    assert fll_lock.settling_time(edge_times, edge_times[10] - 1e-12, PERIOD, 0.001) == 0.0
    earlier = fll_lock.settling_time(edge_times, edge_times[9] - 1e-12, PERIOD, 0.001)
    assert earlier == pytest.approx(edge_times[11] - edge_times[9] + 1e-12, rel=1e-6)


def test_settling_time_fails_while_the_error_still_moves():
    edge_times = approach(list(np.linspace(0.03, 0.0, 40)))
    with pytest.raises(fll_lock.FigureError):
        fll_lock.settling_time(edge_times, 10e-9, PERIOD, 0.0)


@pytest.mark.parametrize("residue,tolerance", [(float("nan"), 1e-3), (0.0, 0.0),
                                               (0.0, -1e-3), ("0", 1e-3)])
def test_settling_time_rejects_bad_limits(residue, tolerance):
    with pytest.raises(fll_lock.FigureError):
        fll_lock.settling_time(approach([0.0] * 30), 10e-9, PERIOD, residue, tolerance)


# ripple

def triangle(peak_to_peak, period=8e-9, stop=80e-9, offset=0.35, step=10e-12):
    time = np.arange(0, stop + step / 2, step)
    phase = (time / period) % 1
    return time, offset + peak_to_peak * (np.abs(2 * phase - 1) - 0.5)


def test_ripple_of_a_triangle():
    time, values = triangle(0.028)
    assert fll_lock.ripple(time, values, 40e-9) == pytest.approx(0.028, rel=1e-3)
    time, values = triangle(0.0035)
    assert fll_lock.ripple(time, values, 40e-9) == pytest.approx(0.0035, rel=1e-3)


def test_ripple_leaves_out_what_comes_before_the_start():
    time, values = triangle(0.01)
    values = values + np.where(time < 30e-9, 0.2, 0.0)
    assert fll_lock.ripple(time, values, 32e-9) == pytest.approx(0.01, rel=1e-3)


def test_ripple_takes_the_largest_span():
    time, values = triangle(0.01)
    values = values * np.where(time > 64e-9, 3.0, 1.0) - np.where(time > 64e-9, 0.7, 0.0)
    assert fll_lock.ripple(time, values, 40e-9) == pytest.approx(0.03, rel=1e-2)


@pytest.mark.parametrize("case", ["short", "nan", "unequal", "empty"])
def test_ripple_rejects_garbled_waves(case):
    time, values = triangle(0.01)
    if case == "short":
        start = 75e-9
    else:
        start = 40e-9
    if case == "nan":
        values[100] = float("nan")
    if case == "unequal":
        values = values[:-1]
    if case == "empty":
        time, values = np.array([]), np.array([])
    with pytest.raises(fll_lock.FigureError):
        fll_lock.ripple(time, values, start)


# ring fit and the ripple's share of f

LEVELS = [0.3, 0.4, 0.5, 0.6, 0.7]


def test_fit_curve_recovers_a_cubic():
    vdd = 0.7
    volts = np.array(LEVELS) * vdd
    dv = volts - 0.35
    frequencies = 4.7e9 + 3.6e9 * dv + 2.0e9 * dv ** 2 - 5e9 * dv ** 3
    fit = fll_lock.fit_curve(LEVELS, frequencies, vdd)
    assert fit["vc"] == pytest.approx(0.35)
    assert (fit["f0"], fit["k1"], fit["k2"], fit["k3"]) == pytest.approx(
        (4.7e9, 3.6e9, 2.0e9, -5e9), rel=1e-6)
    assert fll_lock.curve_gain(fit, 0.35) == pytest.approx(3.6e9)
    assert fll_lock.curve_gain(fit, 0.45) == pytest.approx(3.6e9 + 0.4e9 - 0.15e9)


@pytest.mark.parametrize("frequencies", [[4.0e9, 4.2e9, 4.4e9], [4.0e9, 4.2e9, 4.1e9, 4.5e9, 4.6e9],
                                         [4.0e9, float("nan"), 4.4e9, 4.5e9, 4.6e9]])
def test_fit_curve_rejects_garbled_points(frequencies):
    levels = LEVELS[:len(frequencies)]
    with pytest.raises(fll_lock.FigureError):
        fll_lock.fit_curve(levels, frequencies, 0.7)


def test_ripple_share_known_answer():
    # 10 mV peak-to-peak at 3.8 GHz/V on 4.75 GHz is +-0.4%
    assert fll_lock.ripple_share(0.010, 3.8e9, 4.75e9) == pytest.approx(0.004)
    assert fll_lock.ripple_share(0.020, 3.8e9, 4.75e9) == pytest.approx(0.008)


@pytest.mark.parametrize("ripple,gain", [(-1e-3, 3e9), (float("nan"), 3e9), (1e-3, 0.0),
                                         (1e-3, -3e9), (None, 3e9)])
def test_ripple_share_rejects_bad_input(ripple, gain):
    with pytest.raises(fll_lock.FigureError):
        fll_lock.ripple_share(ripple, gain, 4.75e9)


# worst run and starts

def test_worst_run_in_both_orders():
    runs = {"below": {"mean_error": -0.004}, "above": {"mean_error": 0.002}}
    assert fll_lock.worst_run(runs, "mean_error") == "below"
    runs = {"above": {"mean_error": 0.002}, "below": {"mean_error": -0.004}}
    assert fll_lock.worst_run(runs, "mean_error") == "below"
    runs = {"below": {"mean_error": 0.001}, "above": {"mean_error": -0.003}}
    assert fll_lock.worst_run(runs, "mean_error") == "above"


@pytest.mark.parametrize("runs", [{}, {"below": {"mean_error": float("nan")}},
                                  {"below": {}}, {"below": {"mean_error": "0.1"}}])
def test_worst_run_rejects_garbled_runs(runs):
    with pytest.raises(fll_lock.FigureError):
        fll_lock.worst_run(runs, "mean_error")


def test_slowest_side_in_both_orders():
    runs = {"fitted_below": {"settle": 120e-9}, "fitted_above": {"settle": 80e-9}}
    assert fll_lock.worst_run(runs, "settle") == "fitted_below"
    runs = {"fitted_below": {"settle": 80e-9}, "fitted_above": {"settle": 120e-9}}
    assert fll_lock.worst_run(runs, "settle") == "fitted_above"


def test_lock_kind_by_corner():
    assert fll_lock.lock_kind("tt", False) == "slowest"
    assert fll_lock.lock_kind("ss", False) == "none"
    assert fll_lock.lock_kind("ff", False) == "none"
    assert fll_lock.lock_kind("ss", True) == "both"
    assert fll_lock.lock_kind("tt", True) == "both"


def test_lock_figures_rejects_an_unknown_kind():
    with pytest.raises(SimulationError):
        fll_lock.lock_figures(None, None, 128, {}, "transistors")


def ladder(band, level):
    """A ring whose bands step by 6% at mid-supply, with 10% across the window."""
    return 4.0e9 * 1.06 ** (band - 8) * (1 + 0.25 * (level - 0.5))


def ranged(setting, band, level):
    """The ladder on band_range settings 20% apart: band 15 at mid-supply reads 4.51 GHz on
    setting 2 and 5.41 GHz on setting 3."""
    return 0.9 * ladder(band, level) * 1.2 ** (setting - 3)


def test_ring_choice_picks_the_setting_before_the_band():
    target = 0.9 * ladder(10, 0.5) * 1.02
    setting, band, read = fll_lock.ring_choice(ranged, target)
    assert setting == 3
    assert band == 10
    assert read(10, 0.5) == pytest.approx(ranged(3, 10, 0.5))


def test_ring_choice_follows_a_slower_ring():
    def slow(setting, band, level):
        return ranged(setting, band, level) / 1.2 ** 2
    setting, band, _ = fll_lock.ring_choice(slow, 0.9 * ladder(10, 0.5) * 1.02)
    assert (setting, band) == (5, 10)


def test_ring_choice_fails_where_band_0_is_too_fast():
    def fast_bottom(setting, band, level):
        return 3.4e9 if band == 0 else ranged(setting, band, level)
    with pytest.raises(band_choice.RangeError):
        fll_lock.ring_choice(fast_bottom, 4.75e9)


def test_lock_starts_neighbours_at_mid_supply():
    starts = fll_lock.lock_starts(10, ladder, target=ladder(10, 0.5) * 1.02)
    assert starts["below"][:2] == (9, 0.5)
    assert starts["above"][:2] == (11, 0.5)
    assert starts["below"][2] < ladder(10, 0.5) * 1.02 < starts["above"][2]


def test_lock_starts_past_the_last_band_at_the_window_edge():
    target = ladder(15, 0.5) * 1.02
    starts = fll_lock.lock_starts(15, ladder, target=target)
    assert starts["above"][:2] == (15, 0.7)
    assert starts["below"][:2] == (14, 0.5)
    starts = fll_lock.lock_starts(0, ladder, target=ladder(0, 0.5) * 0.99)
    assert starts["below"][:2] == (0, 0.3)


def test_lock_starts_fail_with_no_start_above():
    with pytest.raises(SimulationError):
        fll_lock.lock_starts(15, ladder, target=ladder(15, 0.7) * 1.01)


# the lock deck

CELLS = ("f2i", "fll_comparator", "fll_trim", "div2", "nonoverlap", "sign_latch", "ring_stage",
         "band_dac", "cml2cmos", "div23", "div23_clear", "div_ctrl", "loop_filter", "bias_gen")
FIT = {"vc": 0.35, "f0": 4.7e9, "k1": 3.6e9, "k2": 1e9, "k3": -5e9}
SETTLED = {"xconvref.hold": 0.2, "xconvfb.hold": 0.201, "gref": 0.36, "gfb": 0.361}


class FakeCorner:
    def __init__(self, tmp_path):
        self.root = ROOT
        self.header = tmp_path / "header.spice"
        self.header.write_text(".param vdd=0.7\n")
        self.netlist = tmp_path / "cells.spice"
        self.netlist.write_text("".join(f".subckt {name} a b\nN1 a b b b nmos_lvt l=20n nfin=4\n.ends\n"
                                        for name in CELLS))


@pytest.mark.parametrize("transistor", [True, False])
def test_lock_deck_takes_every_value_of_a_run(tmp_path, transistor):
    values = fll_lock.lock_values((9, 0.5, 4.6e9), 4, 66, SETTLED, FIT, transistor, 150e-9)
    deck = fll_lock.lock_deck(FakeCorner(tmp_path), values, 41)
    assert ".param band=9" in deck and ".param code=66" in deck
    assert ".param band_range=4" in deck
    assert f".param ring_model={0 if transistor else 1}" in deck
    assert "held_fb=0.201 " in deck


def test_lock_deck_holds_the_filter_only_from_mid_supply():
    assert fll_lock.lock_values((9, 0.5, 4.6e9), 4, 64, {}, FIT, True, 150e-9)["held"] == 1
    assert fll_lock.lock_values((15, 0.7, 4.9e9), 4, 64, {}, FIT, True, 150e-9)["held"] == 0


def test_lock_deck_mismatch_on_the_fll_alone(tmp_path):
    deck = fll_lock.lock_deck(FakeCorner(tmp_path), fll_lock.lock_values(
        (9, 0.5, 4.6e9), 4, 64, {}, FIT, True, 150e-9), 41)
    lines = deck.splitlines()
    fll = [line for line in lines if line.startswith("xfll ")]
    assert len(fll) == 1 and fll[0].split()[-1].startswith("fll__mm")
    for name in ("xvco", "xbuffer", "xdivider", "xfilter", "xbias"):
        line = next(line for line in lines if line.startswith(name + " "))
        assert "__mm" not in line
    offset = [line for line in lines if "delvtrand" in line]
    assert offset and all(line.startswith("N") for line in offset)


def test_lock_deck_no_shunt_and_filter_started_on_one_side(tmp_path):
    deck = fll_lock.lock_deck(FakeCorner(tmp_path), fll_lock.lock_values(
        (15, 0.7, 4.9e9), 4, 64, {}, FIT, True, 150e-9), None).lower()
    assert "rshunt" not in deck and "gmin" not in deck
    initial = " ".join(line for line in fll_lock.LOCK_DECK.read_text().lower().splitlines()
                       if line.startswith((".ic", "+ v(")))
    assert "v(c1)" in initial
    assert "v(vctrl)" not in initial


def test_lock_deck_rejects_an_unknown_settled_node():
    with pytest.raises(SimulationError):
        fll_lock.lock_values((9, 0.5, 4.6e9), 4, 64, {"xconvref.gate": 0.3}, FIT, True, 150e-9)


@pytest.mark.parametrize("deck", ["lock.sp", "search_read.sp"])
def test_decks_place_the_ring_on_its_ports(deck):
    block = (ROOT / "blocks" / "vco.sp").read_text().split("\n", 1)[0].split()[2:]
    text = (ROOT / "benches" / "fll" / deck).read_text()
    ring = [line.split() for line in text.splitlines() if line.startswith("xvco ")]
    assert len(ring) == 1 and ring[0][-1] == "vco"
    assert ring[0][1:-1][3:11] == block[3:11]
    assert len(ring[0][1:-1]) == len(block)
    for bit in range(3):
        assert f"Rband_range{bit} band_range{bit}_level band_range{bit} 1k" in text
        assert f"Cwire_band_range{bit} band_range{bit} 0" in text
    assert ".param band_range=4" in text
