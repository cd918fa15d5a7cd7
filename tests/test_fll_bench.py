import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import fll_bench  # noqa: E402
from spice_run import SimulationError  # noqa: E402

STEP = fll_bench.TRIM_STEP


def test_trim_code_middle_for_no_offset():
    assert fll_bench.trim_code(0.0) == 64


def test_trim_code_known_steps():
    assert fll_bench.trim_code(math.exp(10 * STEP) - 1) == 54
    assert fll_bench.trim_code(math.exp(-10 * STEP) - 1) == 74


def test_trim_code_twice_the_offset_twice_the_steps():
    one = 64 - fll_bench.trim_code(math.exp(8 * STEP) - 1)
    two = 64 - fll_bench.trim_code(math.exp(16 * STEP) - 1)
    assert (one, two) == (8, 16)


def test_trim_code_sign():
    assert fll_bench.trim_code(0.03) < 64 < fll_bench.trim_code(-0.03)


def test_trim_code_clamps_to_the_range():
    assert fll_bench.trim_code(0.9) == 0
    assert fll_bench.trim_code(-0.5) == 127


@pytest.mark.parametrize("bad", [float("nan"), float("inf"), None, "0.01", -1.0, -2.0])
def test_trim_code_rejects_garbled_offsets(bad):
    with pytest.raises(ValueError):
        fll_bench.trim_code(bad)


def test_lock_offset_known_answer():
    assert fll_bench.lock_offset(0.1e-6, 10e-6) == pytest.approx(0.01)
    assert fll_bench.lock_offset(-0.2e-6, 10e-6) == pytest.approx(-0.02)


@pytest.mark.parametrize("servo,reference", [(1e-7, 0.0), (1e-7, -1e-5), (float("nan"), 1e-5),
                                             (1e-7, float("inf"))])
def test_lock_offset_rejects_bad_currents(servo, reference):
    with pytest.raises(ValueError):
        fll_bench.lock_offset(servo, reference)


def test_worst_keeps_sign_and_index_in_both_orders():
    assert fll_bench.worst([0.01, -0.03, 0.02]) == (-0.03, 1)
    assert fll_bench.worst([-0.03, 0.01]) == (-0.03, 0)
    assert fll_bench.worst([0.01, -0.03]) == (-0.03, 1)
    assert fll_bench.worst([0.004, 0.002]) == (0.004, 0)
    assert fll_bench.worst([0.002, 0.004]) == (0.004, 1)


@pytest.mark.parametrize("bad", [[], [0.01, float("nan")], [0.01, None], ["0.01"]])
def test_worst_rejects_missing_or_garbled_values(bad):
    with pytest.raises(ValueError):
        fll_bench.worst(bad)


def divided_edges(period, count=20, start=10e-9):
    return start + period * np.arange(count)


def test_frequency_error_known_answer():
    assert fll_bench.frequency_error(divided_edges(4e-9 / 1.01), 4e-9) == pytest.approx(0.01)
    assert fll_bench.frequency_error(divided_edges(4e-9 / 0.98), 4e-9) == pytest.approx(-0.02)


def test_frequency_error_uses_the_ratio():
    edges = divided_edges(19 * 4e-9 / 1.005)
    assert fll_bench.frequency_error(edges, 4e-9, ratio=19) == pytest.approx(0.005)


def test_frequency_error_takes_the_last_periods():
    early = divided_edges(4.4e-9, count=10)
    late = early[-1] + 4e-9 * np.arange(1, 10)
    assert fll_bench.frequency_error(np.concatenate([early, late]), 4e-9) == pytest.approx(0.0)


@pytest.mark.parametrize("bad", [np.arange(5) * 4e-9, np.array([0, 4e-9, 3e-9] + [1e-8] * 7),
                                 np.array([np.nan] * 10)])
def test_frequency_error_rejects_short_or_garbled_edges(bad):
    with pytest.raises(ValueError):
        fll_bench.frequency_error(bad, 4e-9)


def test_settling_time_known_answer():
    slow = 10e-9 + 4.1e-9 * np.arange(11)
    settled = slow[-1] + 4e-9 * np.arange(1, 30)
    edges = np.concatenate([slow, settled])
    # the window from edge 9 holds one slow period, 0.6% off, and ends at edge 13
    assert fll_bench.settling_time(edges, 10e-9, 4e-9) == pytest.approx(edges[13] - 10e-9)


def test_settling_time_zero_when_always_settled():
    assert fll_bench.settling_time(divided_edges(4e-9), 0.0, 4e-9) == 0.0


def test_open_subcircuit_brings_out_both_converters():
    text = fll_bench.open_subcircuit((ROOT / "blocks" / "fll.sp").read_text())
    header = text.splitlines()[0].split()
    assert header[1] == "fll_open"
    assert header[-4:] == ["iref_conv", "iref", "ifb_conv", "ifb"]
    assert any(line.startswith("xconvref") and " iref_conv " in line for line in text.splitlines())
    assert any(line.startswith("xconvfb") and " ifb_conv " in line for line in text.splitlines())
    assert any(line.startswith("xcmp") and " iref ifb " in line for line in text.splitlines())


def test_open_subcircuit_fails_on_a_changed_block():
    with pytest.raises(SimulationError):
        fll_bench.open_subcircuit(".subckt fll vdd vss\nxcmp vdd vss a b fll_comparator\n.ends\n")
    with pytest.raises(SimulationError):
        fll_bench.open_subcircuit(".subckt filter vdd vss\n.ends\n")


def test_measured_step_known_answer_in_both_orders():
    a, b = math.exp(-4 * STEP) - 1, math.exp(6 * STEP) - 1
    assert fll_bench.measured_step(a, 60, b, 70) == pytest.approx(STEP)
    assert fll_bench.measured_step(b, 70, a, 60) == pytest.approx(STEP)


def test_measured_step_twice_the_slope():
    b = math.exp(20 * STEP) - 1
    assert fll_bench.measured_step(0.0, 64, b, 74) == pytest.approx(2 * STEP)


@pytest.mark.parametrize("args", [(0.01, 64, 0.02, 64), (0.02, 64, 0.01, 70),
                                  (float("nan"), 64, 0.01, 70), (None, 64, 0.01, 70),
                                  (-1.0, 64, 0.01, 70)])
def test_measured_step_rejects_bad_pairs(args):
    with pytest.raises(ValueError):
        fll_bench.measured_step(*args)


def linear_offset(code, zero=60.0, step=STEP):
    return math.exp(step * (code - zero)) - 1


def test_next_code_lands_on_the_zero_of_a_linear_trim():
    points = [(64, linear_offset(64)), (61, linear_offset(61))]
    code, step = fll_bench.next_code(points, 2 * STEP)
    assert code == 60
    assert step == pytest.approx(STEP)


def test_next_code_from_one_run_uses_the_given_step():
    assert fll_bench.next_code([(64, linear_offset(64))], STEP) == (60, STEP)
    assert fll_bench.next_code([(64, linear_offset(64, zero=70))], STEP) == (70, STEP)


def test_next_code_moves_one_code_when_the_estimate_was_tried():
    points = [(64, linear_offset(64)), (60, 0.001)]
    assert fll_bench.next_code(points, 50 * STEP)[0] == 59
    points = [(64, linear_offset(64)), (60, -0.001)]
    assert fll_bench.next_code(points, 50 * STEP)[0] == 61


def test_next_code_keeps_the_step_when_the_slope_is_reversed():
    points = [(64, 0.01), (62, 0.02)]
    code, step = fll_bench.next_code(points, STEP)
    # the estimate of 62 was tried, so the search moves one code from the best run
    assert (code, step) == (63, STEP)


def test_next_code_needs_a_run():
    with pytest.raises(ValueError):
        fll_bench.next_code([], STEP)


def test_next_code_steps_past_codes_already_tried():
    # a reversed step at the largest carry: 63 read worse than 64
    points = [(64, 0.0058), (63, 0.0060)]
    assert fll_bench.next_code(points, STEP)[0] == 62


def test_next_code_fails_when_no_code_is_left():
    with pytest.raises(ValueError):
        fll_bench.next_code([(0, 0.01), (1, 0.02)], STEP)


def ring(start, ratio=1.07, span=0.4):
    """Bands that each run a fixed share faster than the one below; a band spans `span` of its
    mid-supply frequency over the whole supply."""
    reads = []

    def read(band, level):
        reads.append((band, level))
        return start * ratio ** band * (1 + span * (level - 0.5))
    return read, reads


def test_sequencer_band_known_answer():
    read, order = ring(2.0e9)
    band, reads = fll_bench.sequencer_band(read, target=2.0e9 * 1.07 ** 9.3)
    assert band == 9
    assert order[:6] == [(8, 0.5), (12, 0.5), (10, 0.5), (9, 0.5), (9, 0.4), (9, 0.6)]
    assert set(reads) == {8, 9, 10, 12}
    assert reads[9] == pytest.approx(2.0e9 * 1.07 ** 9)


def test_sequencer_band_steps_up_past_the_window_check():
    read, _ = ring(2.0e9)
    band, reads = fll_bench.sequencer_band(read, target=2.0e9 * 1.07 ** 9.7)
    assert band == 10
    assert {9, 10, 11} <= set(reads)


def test_sequencer_band_at_the_top_of_the_range():
    read, _ = ring(2.0e9)
    band, reads = fll_bench.sequencer_band(read, target=2.0e9 * 1.07 ** 15.5)
    assert band == 15
    assert 14 in reads and 16 not in reads


def test_sequencer_band_at_the_bottom_of_the_range():
    read, _ = ring(2.0e9)
    band, reads = fll_bench.sequencer_band(read, target=2.0e9 * 1.07 ** -0.4)
    assert band == 0
    assert 1 in reads and -1 not in reads


def test_sequencer_band_beyond_the_range_fails():
    read, _ = ring(2.0e9)
    with pytest.raises(ValueError, match="band 16"):
        fll_bench.sequencer_band(read, target=2.0e9 * 1.07 ** 15.7)


def test_lock_starts_from_the_neighbours():
    reads = {9: 0.95, 10: 1.01, 11: 1.08}
    starts = fll_bench.lock_starts(10, reads, lambda band, level: pytest.fail("no edge read"),
                                   target=1.0)
    assert starts == {"below": (9, 0.5, 0.95), "above": (11, 0.5, 1.08)}


def test_lock_starts_at_the_window_edges_past_the_range():
    edges = {(15, 0.7): 1.04, (0, 0.3): 0.97}
    top = fll_bench.lock_starts(15, {14: 0.93, 15: 0.97}, lambda *key: edges[key], target=1.0)
    assert top == {"below": (14, 0.5, 0.93), "above": (15, 0.7, 1.04)}
    bottom = fll_bench.lock_starts(0, {0: 1.02, 1: 1.09}, lambda *key: edges[key], target=1.0)
    assert bottom == {"below": (0, 0.3, 0.97), "above": (1, 0.5, 1.09)}


@pytest.mark.parametrize("band, reads, edge", [
    (15, {14: 0.93, 15: 0.97}, 0.99),
    (10, {9: 1.01, 10: 1.02, 11: 1.08}, None),
    (10, {9: 0.95, 10: 0.98, 11: 0.99}, None),
])
def test_lock_starts_fail_on_the_wrong_side(band, reads, edge):
    with pytest.raises(fll_bench.SimulationError, match="no start"):
        fll_bench.lock_starts(band, reads, lambda *key: edge, target=1.0)
