import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import sampler_bench  # noqa: E402
from sampler_bench import SamplerError  # noqa: E402

VDD = 0.7
STEP = 1e-12
EDGE = 20e-12
PS = 1e-12
SPACING = sampler_bench.SPACING
LEAD = sampler_bench.LEAD


def wave(pulses, time):
    value = np.zeros_like(time)
    for start, end in pulses:
        rise = np.clip((time - start) / EDGE + 0.5, 0, 1)
        fall = np.clip((time - end) / EDGE + 0.5, 0, 1)
        value += VDD * (rise - fall)
    return value


def run(offsets, flags, threshold=35):
    """Clocks with the given feedback offsets (ps) and flags held from 0.1 ns into each cycle,
    as the sampler would set them; flags None takes them from the threshold."""
    time = np.arange(0, LEAD + len(offsets) * SPACING, STEP)
    starts = [LEAD + k * SPACING for k in range(len(offsets))]
    if flags is None:
        flags = [(int(o <= -threshold), int(o >= threshold)) for o in offsets]
    held = lambda bits: [(s + 0.1e-9, s + SPACING + 0.1e-9) for s, bit in zip(starts, bits) if bit]
    return time, {
        "ref": wave([(s, s + SPACING / 2) for s in starts], time),
        "fb": wave([(s + o * PS, s + o * PS + SPACING / 2) for s, o in zip(starts, offsets)], time),
        "up": np.zeros_like(time),
        "dn": np.zeros_like(time),
        "early": wave(held([e for e, _ in flags]), time),
        "late": wave(held([l for _, l in flags]), time),
    }


def test_known_flags_are_read_with_their_offsets():
    offsets = (0, 20, -20, 50, -50)
    time, waves = run(offsets, None)
    found = sampler_bench.cycle_flags(time, waves, offsets, VDD)
    assert [round(o, 1) for o, _, _ in found] == [0, 20, -20, 50, -50]
    assert [(e, l) for _, e, l in found] == [(0, 0), (0, 0), (0, 0), (0, 1), (1, 0)]
    assert sampler_bench.tally(found) == {"missed": 0, "false": 0, "wrong": 0}


def test_swapped_flags_are_wrong_and_missed():
    offsets = (50, -50)
    time, waves = run(offsets, [(1, 0), (0, 1)])
    found = sampler_bench.cycle_flags(time, waves, offsets, VDD)
    assert sampler_bench.tally(found) == {"missed": 2, "false": 0, "wrong": 2}


def test_a_flag_at_20_ps_is_false():
    counts = sampler_bench.tally([(20.0, 0, 1), (-20.0, 1, 0), (-15.0, 0, 0), (55.0, 0, 1)])
    assert counts == {"missed": 0, "false": 2, "wrong": 0}


def test_missed_flag_beyond_50_ps_either_side():
    counts = sampler_bench.tally([(60.0, 0, 0), (-55.0, 0, 0), (49.0, 0, 0)])
    assert counts["missed"] == 2


def test_feedback_off_its_set_offset_fails():
    time, waves = run((20,), None)
    with pytest.raises(SamplerError):
        sampler_bench.cycle_flags(time, waves, (-20,), VDD)


def test_flag_between_levels_fails():
    time, waves = run((50,), None)
    waves["late"] = waves["late"] / 2
    with pytest.raises(SamplerError):
        sampler_bench.cycle_flags(time, waves, (50,), VDD)


def test_missing_wave_fails():
    time, waves = run((50,), None)
    del waves["early"]
    with pytest.raises(SamplerError):
        sampler_bench.cycle_flags(time, waves, (50,), VDD)


def test_run_shorter_than_its_cycles_fails():
    time, waves = run((0, 20), None)
    with pytest.raises(SamplerError):
        sampler_bench.cycle_flags(time, waves, (0, 20, 50), VDD)


def test_bracket_and_threshold_of_each_side():
    cycles = [(26.0, 0, 0), (32.0, 0, 0), (38.0, 0, 1), (-26.0, 0, 0), (-44.0, 1, 0), (-32.0, 1, 0)]
    assert sampler_bench.bracket(cycles, "late") == (32.0, 38.0)
    assert sampler_bench.bracket(cycles, "early") == (26.0, 32.0)
    assert sampler_bench.threshold(32.0, 38.0) == 35.0
    assert sampler_bench.threshold(26.0, 32.0) == 29.0


def test_flags_out_of_order_fail():
    with pytest.raises(SamplerError):
        sampler_bench.bracket([(30.0, 0, 1), (40.0, 0, 0)], "late")


def test_open_bracket_fails():
    low, high = sampler_bench.bracket([(30.0, 0, 0), (40.0, 0, 0)], "late")
    assert high is None
    with pytest.raises(SamplerError):
        sampler_bench.threshold(low, high)


def test_fine_offsets_lie_inside_the_bracket():
    assert sampler_bench.fine_offsets(32, 38) == [34, 35, 36]
    assert sampler_bench.fine_offsets(32, 33) == []
    with pytest.raises(SamplerError):
        sampler_bench.fine_offsets(38, 32)


def test_slots_fill_the_deck():
    values = sampler_bench.slots((20, -20))
    assert values["offset1"] == "20p" and values["offset2"] == "-20p"
    assert values["offset16"] == "0p" and values["cycles"] == 2
    with pytest.raises(SamplerError):
        sampler_bench.slots(tuple(range(17)))


def test_fine_sequence_meets_each_error_from_both_sides():
    sequence = sampler_bench.fine_sequence([34, 30, 32], [31, 33, 35])
    assert sequence == [0, 30, 32, 34, 60, 34, 32, 30, -31, -33, -35, -60, -35, -33, -31]
    assert len(sequence) <= sampler_bench.SLOTS
    with pytest.raises(SamplerError):
        sampler_bench.fine_sequence([], [31])


def test_a_flag_that_follows_the_last_decision_is_caught():
    # 32 ps clean on the way up, flagged on the way down after the turn
    cycles = [(0.0, 0, 0), (30.0, 0, 0), (32.0, 0, 0), (34.0, 0, 1), (60.0, 0, 1), (34.0, 0, 1),
              (32.0, 0, 1), (30.0, 0, 0)]
    with pytest.raises(SamplerError):
        sampler_bench.bracket(cycles, "late")
