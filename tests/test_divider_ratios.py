import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import divider_ratios  # noqa: E402
import edges  # noqa: E402
from divider_ratios import RatioError  # noqa: E402

VDD = 0.7
PERIOD = 1 / 4.75e9
STEP = 5e-12
EDGE = 20e-12
DELAY = 20e-12


def wave(pulses, time):
    """A 0 to VDD wave with a pulse from start to end for each pair, edges of 20 ps."""
    value = np.zeros_like(time)
    for start, end in pulses:
        rise = np.clip((time - start) / EDGE + 0.5, 0, 1)
        fall = np.clip((time - end) / EDGE + 0.5, 0, 1)
        value += VDD * (rise - fall)
    return value


def divider_run(ratio, periods=(None, None, None), extra=1, release_cycle=30.75, cycles=None):
    """Clock edges at whole periods, rst released at 8.25 and at release_cycle clk periods, and
    feedback edges DELAY after clock edges, the first ratio + extra edges after the release."""
    cycles = cycles or int(release_cycle) + 5 * ratio + 10
    time = np.arange(0, cycles * PERIOD, STEP)
    clock = [(k * PERIOD, (k + 0.5) * PERIOD) for k in range(cycles)]
    first = int(np.ceil(release_cycle)) + ratio + extra - 1
    starts = [first]
    for count in periods:
        starts.append(starts[-1] + (ratio if count is None else count))
    feedback = [(k * PERIOD + DELAY, (k + 2) * PERIOD + DELAY) for k in starts
                if (k + 2) * PERIOD < time[-1]]
    reset = [(0, 8.25 * PERIOD), ((release_cycle - 6) * PERIOD, release_cycle * PERIOD)]
    return time, {"clk": wave(clock, time), "fb": wave(feedback, time), "rst": wave(reset, time)}


def test_right_count_and_one_edge_of_latency():
    time, waves = divider_run(19)
    assert divider_ratios.counts(time, waves, VDD / 2, 19) == ([19, 19, 19], 1)


def test_alternating_miscount_is_read_period_by_period():
    time, waves = divider_run(8, periods=(7, 8, 7))
    assert divider_ratios.counts(time, waves, VDD / 2, 8) == ([7, 8, 7], 1)


def test_half_rate_output_reads_twice_the_ratio():
    time, waves = divider_run(10, periods=(20, 20, 20), cycles=120)
    assert divider_ratios.counts(time, waves, VDD / 2, 10)[0] == [20, 20, 20]


def test_latency_counts_from_the_second_release():
    time, waves = divider_run(13, extra=3)
    assert divider_ratios.counts(time, waves, VDD / 2, 13) == ([13, 13, 13], 3)


def test_feedback_high_for_two_cycles_moves_only_its_falling_edges():
    time, waves = divider_run(12, periods=(12, 9, 12))
    inverted = dict(waves, fb=VDD - waves["fb"])
    assert divider_ratios.counts(time, waves, VDD / 2, 12) == ([12, 9, 12], 1)
    assert divider_ratios.counts(time, inverted, VDD / 2, 12) == ([12, 9, 12], 3)


def test_release_is_the_falling_rst_edge():
    time, waves = divider_run(16)
    inverted = dict(waves, rst=VDD - waves["rst"])
    assert divider_ratios.counts(time, waves, VDD / 2, 16)[1] == 1
    with pytest.raises(RatioError):
        divider_ratios.counts(time, inverted, VDD / 2, 16)


def test_too_few_feedback_edges_fail():
    time, waves = divider_run(31, cycles=30 + 31 * 3)
    with pytest.raises(RatioError):
        divider_ratios.counts(time, waves, VDD / 2, 31)


def test_a_single_release_fails():
    time, waves = divider_run(8)
    held = dict(waves, rst=wave([(0, 8.25 * PERIOD)], time))
    with pytest.raises(RatioError):
        divider_ratios.counts(time, held, VDD / 2, 8)


def write_run(directory, ratios, stop_scale=1.0, garble=None):
    lines = []
    for ratio in ratios:
        time, waves = divider_run(ratio, periods=(7, 8, 7) if ratio == 8 else (None,) * 3)
        stop = time[-1]
        data = np.column_stack([time, waves["clk"], time, waves["fb"], time, waves["rst"]])
        np.savetxt(directory / f"ratios_{ratio}.txt", data)
        lines += [f"ratio_run {ratio} {stop:.6e}", "bsimcmg: 150", "Transient timepoints = 1000",
                  f"stop_reached = {stop * stop_scale:.6e}"]
    if garble is not None:
        (directory / f"ratios_{garble}.txt").write_text("time clk\n1 2 3\n")
    (directory / "run.log").write_text("\n".join(lines) + "\n")


def test_report_counts_every_miscounted_period(tmp_path):
    write_run(tmp_path, divider_ratios.RATIOS)
    text = divider_ratios.report(tmp_path, VDD)
    assert "divider_ratio_errors = 2" in text
    assert "restart_extra_cycles = 1" in text
    assert "restart_extra_spread = 0" in text
    assert f"device_points = {150 * 1000 * 24:.4e}" in text


def test_missing_ratio_fails(tmp_path):
    write_run(tmp_path, divider_ratios.RATIOS[:-1])
    with pytest.raises(RatioError):
        divider_ratios.report(tmp_path, VDD)


def test_short_run_fails(tmp_path):
    write_run(tmp_path, divider_ratios.RATIOS, stop_scale=0.9)
    with pytest.raises(RatioError):
        divider_ratios.report(tmp_path, VDD)


def test_garbled_waveform_fails(tmp_path):
    write_run(tmp_path, divider_ratios.RATIOS, garble=17)
    with pytest.raises(edges.WaveformError):
        divider_ratios.report(tmp_path, VDD)


def test_missing_waveform_fails(tmp_path):
    write_run(tmp_path, divider_ratios.RATIOS)
    (tmp_path / "ratios_23.txt").unlink()
    with pytest.raises(edges.WaveformError):
        divider_ratios.report(tmp_path, VDD)
