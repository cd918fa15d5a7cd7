import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import trim_bank  # noqa: E402


def split_of(capacitance, base=-100.0):
    """Splits of a bank whose bits have the given capacitances, all on the feedback side at 0."""
    split = {0: base}
    for k, value in enumerate(capacitance):
        split[1 << k] = base + 2 * value
    return split


def test_binary_bank_has_unit_carries():
    weight = trim_bank.weights(split_of([2.0 * 2 ** k for k in range(trim_bank.BITS)]))
    assert weight == pytest.approx([2 ** k for k in range(trim_bank.BITS)])
    assert trim_bank.carry_steps(weight) == pytest.approx([1.0] * (trim_bank.BITS - 1))


def test_light_top_bit_shows_at_its_carry_alone():
    capacitance = [2.0 * 2 ** k for k in range(trim_bank.BITS)]
    capacitance[-1] -= 1.6
    steps = trim_bank.carry_steps(trim_bank.weights(split_of(capacitance)))
    assert steps[:-1] == pytest.approx([1.0] * (trim_bank.BITS - 2))
    assert steps[-1] == pytest.approx(0.2)


def test_weights_are_in_units_of_bit_zero_whatever_its_size():
    small = trim_bank.weights(split_of([1.0 * 2 ** k for k in range(trim_bank.BITS)]))
    large = trim_bank.weights(split_of([2.0 * 2 ** k for k in range(trim_bank.BITS)]))
    assert small == pytest.approx(large)


def test_heavy_bit_gives_a_step_above_one():
    capacitance = [2.0 * 2 ** k for k in range(trim_bank.BITS)]
    capacitance[3] += 2.0
    steps = trim_bank.carry_steps(trim_bank.weights(split_of(capacitance)))
    assert steps[2] == pytest.approx(2.0)
    assert steps[3] == pytest.approx(0.0)


def test_missing_code_fails():
    split = split_of([2.0 * 2 ** k for k in range(trim_bank.BITS)])
    del split[16]
    with pytest.raises(ValueError, match="16"):
        trim_bank.weights(split)


def test_swapped_sides_fail():
    with pytest.raises(ValueError, match="no capacitance"):
        trim_bank.weights(split_of([-2.0 * 2 ** k for k in range(trim_bank.BITS)]))


def test_carry_steps_need_two_bits():
    with pytest.raises(ValueError):
        trim_bank.carry_steps([1.0])
