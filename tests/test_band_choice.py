import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import band_choice  # noqa: E402
from model.band_choice import BandError, choose, lock_point, search, window_half  # noqa: E402


def table(step=0.1e9, slope=0.5e9):
    """A band's frequency rises by `step` a band and by `slope` over the whole supply."""
    def frequency(band, level):
        return 3.0e9 + step * band + slope * (level - 0.5)
    return frequency


def test_target_on_a_band_edge_keeps_that_band():
    choice = choose(table(), 3.5e9)
    assert (choice.search_band, choice.band, choice.steps, choice.inside) == (5, 5, [], True)


def test_target_just_below_a_band_is_moved_up_by_the_window_check():
    choice = choose(table(), 3.5e9 - 1)
    assert (choice.search_band, choice.band, choice.steps) == (4, 5, [1])
    assert choice.candidates == [4, 5]


def test_lock_inside_the_check_keeps_the_searched_band():
    choice = choose(table(), 3.54e9)
    assert (choice.search_band, choice.band, choice.steps) == (5, 5, [])


def test_lock_above_the_window_steps_up_once():
    choice = choose(table(), 3.57e9)
    assert (choice.search_band, choice.band, choice.steps, choice.inside) == (5, 6, [1], True)


def test_stale_start_below_the_window_steps_down():
    choice = choose(table(), 3.52e9, start=6)
    assert (choice.search_band, choice.band, choice.steps, choice.inside) == (6, 5, [-1], True)
    choice = choose(table(), 3.42e9, start=7)
    assert (choice.band, choice.steps) == (4, [-1, -1, -1])
    with pytest.raises(ValueError):
        choose(table(), 3.42e9, start=16)


def test_never_steps_back_to_the_band_it_left():
    choice = choose(table(slope=0.25e9), 3.54e9)
    assert (choice.search_band, choice.band, choice.steps, choice.inside) == (5, 6, [1], False)


def test_beyond_band_15_is_a_calibration_error():
    assert search(table(), 4.6e9) == 15
    with pytest.raises(BandError, match="band 16"):
        choose(table(), 4.6e9)


def test_below_band_0_is_a_calibration_error():
    assert search(table(), 2.9e9) == 0
    with pytest.raises(BandError, match="band -1"):
        choose(table(), 2.9e9)


def test_band_0_holds_a_target_on_its_lower_check():
    choice = choose(table(), 2.95e9)
    assert (choice.band, choice.inside) == (0, True)
    assert choice.candidates == [0, 1]


def test_band_15_has_no_band_above():
    choice = choose(table(), 4.52e9)
    assert choice.band == 15
    assert choice.candidates == [15]


def test_search_reads_the_middle_point_msb_first():
    reads = []

    def frequency(band, level):
        reads.append((band, level))
        return table()(band, level)
    search(frequency, 3.5e9)
    assert reads == [(8, 0.5), (4, 0.5), (6, 0.5), (5, 0.5)]


def test_garbled_frequency_fails():
    with pytest.raises(ValueError):
        choose(lambda band, level: math.nan, 3.5e9)
    with pytest.raises(ValueError):
        choose(lambda band, level: -1.0, 3.5e9)


def test_lock_point_on_a_line():
    vdd = 0.7
    levels = (0.4, 0.5, 0.6)
    frequencies = [3.5e9 + 2.5e9 * (level * vdd - 0.35) for level in levels]
    vctrl, gain = lock_point(levels, frequencies, 3.55e9, vdd)
    assert vctrl == pytest.approx(0.37, abs=1e-9)
    assert gain == pytest.approx(2.5e9, rel=1e-9)


def test_lock_point_gain_on_a_parabola():
    vdd = 0.7
    levels = (0.4, 0.5, 0.6)

    def frequency(volts):
        return 3e9 + 1e9 * (volts - 0.35) + 4e9 * (volts - 0.35) ** 2
    vctrl, gain = lock_point(levels, [frequency(level * vdd) for level in levels], frequency(0.40), vdd)
    assert vctrl == pytest.approx(0.40, abs=1e-9)
    assert gain == pytest.approx(1.4e9, rel=1e-9)


def test_lock_point_refuses_bad_input():
    with pytest.raises(ValueError):
        lock_point((0.4, 0.5, 0.6), (3.6e9, 3.5e9, 3.7e9), 3.55e9, 0.7)
    with pytest.raises(ValueError):
        lock_point((0.4, 0.5, 0.6), (3.4e9, 3.5e9, 3.6e9), 3.65e9, 0.7)
    with pytest.raises(ValueError):
        lock_point((0.4, 0.5), (3.4e9, 3.5e9), 3.45e9, 0.7)
    with pytest.raises(ValueError):
        lock_point((0.4, 0.5, 0.6), (3.4e9, math.nan, 3.6e9), 3.45e9, 0.7)


def test_window_half():
    assert window_half(0.349, 0.7) == 0
    assert window_half(0.35, 0.7) == 1
    assert band_choice.WINDOW_CHECK == (0.40, 0.60)


def test_ring_gains_on_a_parabola_and_a_falling_curve():
    vdd = 0.7
    levels = (0.4, 0.5, 0.6)

    def frequency(volts):
        return 3e9 + 1e9 * (volts - 0.35) + 4e9 * (volts - 0.35) ** 2
    gains = band_choice.ring_gains(levels, [frequency(level * vdd) for level in levels], vdd)
    assert gains == pytest.approx([1e9 - 8e9 * 0.07, 1e9, 1e9 + 8e9 * 0.07], rel=1e-9)
    with pytest.raises(ValueError):
        band_choice.ring_gains(levels, [3.2e9, 3.1e9, 3.3e9], vdd)


def ring(scale=1.0, band0_share=0.45, step=1.2):
    """Band 15 at mid-supply runs at 4 GHz times `scale` on setting 0 and rises 20% a setting."""
    def frequency(setting, band, level):
        top = 4.0e9 * scale * step ** setting * (1 + 0.2 * (level - 0.5))
        return top if band == 15 else band0_share * top
    return frequency


def test_pick_is_the_lowest_setting_that_reads_fast():
    pick = band_choice.pick_range(ring())
    assert pick.setting == 2
    assert [trial for trial, _ in pick.reads] == [3, 1, 2]
    assert pick.verified
    assert math.isclose(pick.band0, 0.45 * 4.0e9 * 1.44)


def test_pick_moves_with_the_ring():
    assert band_choice.pick_range(ring(scale=1.3)).setting == 0
    assert band_choice.pick_range(ring(scale=0.5)).setting == 6


def test_a_read_of_exactly_twenty_times_the_reference_is_slow():
    def frequency(setting, band, level):
        top = 5.0e9 if setting <= 4 else 5.2e9
        return top if band == 15 else 0.45 * top
    assert band_choice.pick_range(frequency).setting == 5


def test_no_fast_read_ends_on_the_highest_setting_unverified():
    pick = band_choice.pick_range(ring(scale=0.2))
    assert pick.setting == 7
    assert not pick.verified


def test_band_0_too_fast_is_a_calibration_error():
    with pytest.raises(band_choice.RangeError, match="setting 2"):
        band_choice.pick_range(ring(band0_share=0.6))
    assert issubclass(band_choice.RangeError, BandError)


def test_a_missing_read_fails_the_pick():
    def frequency(setting, band, level):
        return float("nan")
    with pytest.raises(ValueError):
        band_choice.pick_range(frequency)
    with pytest.raises(ValueError):
        band_choice.pick_range(ring(), settings=6)
