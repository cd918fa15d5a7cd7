import cmath
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import pump_bench  # noqa: E402
from model import band_choice  # noqa: E402
from pump_bench import MeasurementError  # noqa: E402

PERIOD = 4e-9


def pulse_train(starts, widths, current, step=1e-12):
    """A current of `current` for `widths[k]` from 1 ns after each start."""
    time = np.arange(0, starts[-1] + PERIOD + 2 * step, step)
    value = np.zeros_like(time)
    for start, width in zip(starts, widths):
        value[(time >= start + 1e-9) & (time < start + 1e-9 + width)] = current
    return time, value


# static phase

def test_static_phase_known_answer():
    offsets = [-15e-12, 0.0, 15e-12]
    charges = [20e-6 * (offset + 4e-12) for offset in offsets]
    phase, gain = pump_bench.static_phase(offsets, charges)
    assert phase == pytest.approx(-4e-12, abs=1e-16)
    assert gain == pytest.approx(20e-6, rel=1e-9)


def test_static_phase_scales_with_the_charge_not_the_gain():
    offsets = [-15e-12, 0.0, 15e-12]
    single = pump_bench.static_phase(offsets, [20e-6 * o + 0.1e-15 for o in offsets])
    double = pump_bench.static_phase(offsets, [20e-6 * o + 0.2e-15 for o in offsets])
    assert double[0] == pytest.approx(2 * single[0], rel=1e-9)
    assert single[0] == pytest.approx(-5e-12, rel=1e-9)


def test_static_phase_sign_follows_the_charge():
    offsets = [-15e-12, 0.0, 15e-12]
    late = pump_bench.static_phase(offsets, [20e-6 * o - 0.1e-15 for o in offsets])[0]
    early = pump_bench.static_phase(offsets, [20e-6 * o + 0.1e-15 for o in offsets])[0]
    assert late > 0 > early


def test_static_phase_with_charge_falling_against_phase_fails():
    with pytest.raises(MeasurementError):
        pump_bench.static_phase([-15e-12, 0.0, 15e-12], [0.3e-15, 0.0, -0.3e-15])


@pytest.mark.parametrize("offsets, charges", [
    ([0.0, 0.0], [0.1e-15, 0.2e-15]),
    ([0.0], [0.1e-15]),
    ([-15e-12, 0.0, 15e-12], [0.1e-15, float("nan"), 0.3e-15]),
    ([-15e-12, 0.0, 15e-12], [0.1e-15, 0.2e-15]),
])
def test_static_phase_with_garbled_input_fails(offsets, charges):
    with pytest.raises(MeasurementError):
        pump_bench.static_phase(offsets, charges)


# charge and harmonic of each cycle

def test_cycle_charges_known_answer():
    starts = [0.0, PERIOD, 2 * PERIOD]
    time, current = pulse_train(starts, [30e-12, 45e-12, 60e-12], 20e-6)
    charges = pump_bench.cycle_charges(time, current, starts, PERIOD)
    assert charges == pytest.approx([0.6e-15, 0.9e-15, 1.2e-15], rel=0.05)


def test_cycle_charges_outside_the_waveform_fail():
    time, current = pulse_train([0.0], [30e-12], 20e-6)
    with pytest.raises(MeasurementError):
        pump_bench.cycle_charges(time, current, [1e-9], PERIOD)


def test_cycle_charges_with_time_running_backwards_fail():
    time, current = pulse_train([0.0], [30e-12], 20e-6)
    with pytest.raises(MeasurementError):
        pump_bench.cycle_charges(time[::-1], current, [0.0], PERIOD)


def test_harmonic_of_a_short_pulse():
    starts = [0.0]
    time, current = pulse_train(starts, [40e-12], 25e-6, step=0.1e-12)
    harmonic = pump_bench.cycle_harmonics(time, current, starts, PERIOD)[0]

    # a short charge q at t0 has a fundamental of 2 q / T, lagging by w t0
    charge = 25e-6 * 40e-12
    assert abs(harmonic) == pytest.approx(2 * charge / PERIOD, rel=0.01)
    lag = -cmath.phase(harmonic)
    assert lag == pytest.approx(2 * math.pi * (1e-9 + 20e-12) / PERIOD, abs=0.01)


def test_harmonic_at_offset_reads_the_fitted_line():
    values = [1 + 2j, 2 + 1j, 3 + 0j]
    assert pump_bench.at_offset([-1.0, 0.0, 1.0], values, 0.5) == pytest.approx(2.5 + 0.5j)
    with pytest.raises(MeasurementError):
        pump_bench.at_offset([0.0, 0.0], [1j, 2j], 0.0)


# ripple and spur

def test_filter_impedance_limits():
    assert abs(pump_bench.filter_impedance(250e6, 9e3, 1.0, 1e-18)) == pytest.approx(9e3, rel=1e-3)
    c2 = 1e-9
    expected = 1 / (2 * math.pi * 250e6 * c2)
    assert abs(pump_bench.filter_impedance(250e6, 9e3, 22e-12, c2)) == pytest.approx(expected, rel=1e-3)


def test_filter_impedance_with_a_missing_value_fails():
    with pytest.raises(MeasurementError):
        pump_bench.filter_impedance(250e6, 9e3, 0.0, 0.9e-12)


def test_spur_known_answer_and_factor_of_two():
    spur = pump_bench.spur_dbc(3e9, 1e-4, 250e6)
    assert spur == pytest.approx(20 * math.log10(3e9 * 1e-4 / 5e8), abs=1e-9)
    assert spur == pytest.approx(-64.437, abs=1e-3)
    assert pump_bench.spur_dbc(3e9, 2e-4, 250e6) - spur == pytest.approx(6.0206, abs=1e-3)


@pytest.mark.parametrize("kvco, ripple", [(0.0, 1e-4), (3e9, 0.0), (3e9, float("nan"))])
def test_spur_with_a_missing_figure_fails(kvco, ripple):
    with pytest.raises(MeasurementError):
        pump_bench.spur_dbc(kvco, ripple, 250e6)


# worst over the runs

def test_worst_magnitude_in_both_orders():
    assert pump_bench.worst_magnitude({"nominal": -5e-12, "seed11": 3e-12}) == ("nominal", 5e-12)
    assert pump_bench.worst_magnitude({"nominal": 3e-12, "seed11": -5e-12}) == ("seed11", 5e-12)


def test_worst_value_in_both_orders():
    assert pump_bench.worst_value({"nominal": -90.0, "seed11": -80.0}) == ("seed11", -80.0)
    assert pump_bench.worst_value({"nominal": -80.0, "seed11": -90.0}) == ("nominal", -80.0)


@pytest.mark.parametrize("pick", [pump_bench.worst_magnitude, pump_bench.worst_value])
def test_worst_of_nothing_or_nan_fails(pick):
    with pytest.raises(MeasurementError):
        pick({})
    with pytest.raises(MeasurementError):
        pick({"nominal": 1.0, "seed11": float("nan")})


# mismatch spread over the seeds

def test_spread_about_the_nominal_run():
    assert pump_bench.spread_about([3.0, -3.0, 3.0, -3.0], 0.0) == pytest.approx(3.0)
    assert pump_bench.spread_about([2.0, 2.0, 2.0], 0.0) == pytest.approx(2.0)
    assert pump_bench.spread_about([2.0, 2.0, 2.0], 2.0) == pytest.approx(0.0)


@pytest.mark.parametrize("values", [[1.0], [1.0, float("nan")]])
def test_spread_with_too_few_or_garbled_values_fails(values):
    with pytest.raises(MeasurementError):
        pump_bench.spread_about(values, 0.0)


# reset pulse

def test_pulse_width_known_answer():
    time = np.linspace(0, 1e-9, 1001)
    value = np.where((time > 0.3e-9) & (time < 0.345e-9), 0.7, 0.0)
    assert pump_bench.pulse_width(time, value, 0.35, 0.1e-9) == pytest.approx(45e-12, abs=2e-12)


def test_pulse_width_without_an_end_fails():
    time = np.linspace(0, 1e-9, 1001)
    value = np.where(time > 0.3e-9, 0.7, 0.0)
    with pytest.raises(MeasurementError):
        pump_bench.pulse_width(time, value, 0.35, 0.1e-9)
    with pytest.raises(MeasurementError):
        pump_bench.pulse_width(time, np.zeros_like(time), 0.35, 0.1e-9)


# decks

def test_edge_times_land_on_whole_picoseconds():
    line = pump_bench.edge_source("vfb", "fb_in", [1e-9 - 15e-12, 5e-9 + 15e-12], 0.7)
    assert "985p 0" in line and "5015p 0" in line and "5035p 0.7" in line


def test_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert pump_bench.main([]) == 1
    assert "not run by signoff" in capsys.readouterr().err


# shortened cycles

def test_period_charges_add_the_idle_current_for_the_rest_of_the_period():
    span, tail = 1e-9, 0.2e-9
    starts = [0.0, span]
    time = np.arange(0, 2 * span + 2e-12, 1e-12)
    leak = 2e-9
    current = np.full_like(time, leak)
    for start, width in zip(starts, (30e-12, 45e-12)):
        current[(time >= start + 0.2e-9) & (time < start + 0.2e-9 + width)] += 20e-6
    charges = pump_bench.period_charges(time, current, starts, span, PERIOD, tail)
    expected = [20e-6 * width + leak * PERIOD for width in (30e-12, 45e-12)]
    assert charges == pytest.approx(expected, rel=0.02)

    # the same waveform over whole periods gives the same charges
    assert pump_bench.period_charges(time, current, starts, span, span, tail) == pytest.approx(
        [20e-6 * width + leak * span for width in (30e-12, 45e-12)], rel=0.02)


def test_idle_current_of_each_cycle():
    time = np.linspace(0, 2e-9, 2001)
    current = np.where(time < 1e-9, 1e-9, -3e-9)
    assert pump_bench.idle_currents(time, current, [0.0, 1e-9], 1e-9, 0.2e-9) == pytest.approx(
        [1e-9, -3e-9], rel=0.02)


@pytest.mark.parametrize("span, tail", [(1e-9, 0.0), (1e-9, 1e-9), (5e-9, 0.2e-9)])
def test_bad_cycle_or_tail_fails(span, tail):
    time = np.linspace(0, 6e-9, 601)
    with pytest.raises(MeasurementError):
        pump_bench.period_charges(time, np.zeros_like(time), [0.0], span, PERIOD, tail)


def test_harmonic_of_a_shortened_cycle_matches_the_whole_period():
    starts = [0.0]
    time, current = pulse_train(starts, [40e-12], 25e-6, step=0.1e-12)
    whole = pump_bench.cycle_harmonics(time, current, starts, PERIOD)[0]
    short = pump_bench.cycle_harmonics(time, current + 1e-9, starts, PERIOD, 1.5e-9, [1e-9])[0]
    assert short == pytest.approx(whole, rel=1e-3)


def test_harmonic_with_idle_currents_that_do_not_fit_fails():
    time, current = pulse_train([0.0], [40e-12], 25e-6)
    with pytest.raises(MeasurementError):
        pump_bench.cycle_harmonics(time, current, [0.0], PERIOD, 1.5e-9, [1e-9, 2e-9])


# code bits

def test_code_bits_least_significant_first():
    assert pump_bench.bits(1, 6) == [1, 0, 0, 0, 0, 0]
    assert pump_bench.bits(32, 6) == [0, 0, 0, 0, 0, 1]
    assert pump_bench.bits(45, 6) == [1, 0, 1, 1, 0, 1]


@pytest.mark.parametrize("value", [-1, 64, 2.5])
def test_code_outside_the_bits_fails(value):
    with pytest.raises(ValueError):
        pump_bench.bits(value, 6)


def test_code_sources_drive_each_bit_through_a_gate_resistance():
    class Corner:
        vdd = 0.7

    text = pump_bench.code_sources(Corner(), 33)
    assert "vicp0src icp0_drive 0 0.7" in text and "vicp5src icp5_drive 0 0.7" in text
    assert "vicp1src icp1_drive 0 0.0" in text
    assert "ricp3 icp3_drive icp3 1k" in text
    assert pump_bench.PUMP_CODE_PORTS == "icp0 icp1 icp2 icp3 icp4 icp5"


def test_block_instances_match_their_ports():
    class Corner:
        vdd = 0.7

    ports = {}
    for block in pump_bench.BLOCKS:
        text = (Path(__file__).resolve().parents[1] / "blocks" / f"{block}.sp").read_text()
        words = text.split(".subckt", 1)[1].split("\n", 1)[0].split()
        ports[words[0]] = words[1:]
    top = pump_bench.switching_top(Corner(), 31, pump_bench.OFFSETS)
    instances = [line.split() for line in top.splitlines() if line.startswith("x")]
    assert {words[-1] for words in instances} == set(ports)
    for words in instances:
        assert len(words) - 2 == len(ports[words[-1]])
    detector = next(words for words in instances if words[-1] == "pfd")
    assert detector[ports["pfd"].index("rst") + 1] == "low"
    assert "rlow low_in low 1k" in top


# band_range pick

def ring_of(band15_at_zero, band0_at_zero, step=1.2):
    """A ring whose whole current, and so its frequency, grows by `step` a setting."""
    def frequency(setting, band, level):
        assert level == 0.50
        return (band15_at_zero if band == 15 else band0_at_zero) * step ** setting
    return frequency


def test_pick_setting_reads_and_prints_the_lowest_fast_setting():
    out = []
    assert pump_bench.pick_setting(ring_of(3.3e9, 1.3e9), out) == 3
    assert out[-1] == "band_range_setting = 3"
    assert "band_range3_band15_50_ghz = 5.7024" in out
    assert "band_range3_band0_50_ghz = 2.2464" in out
    assert len(out) == 5


@pytest.mark.parametrize("band15, setting", [(5.1e9, 0), (4.9e9, 1), (2.0e9, 6), (1.0e9, 7)])
def test_pick_setting_follows_the_ring(band15, setting):
    assert pump_bench.pick_setting(ring_of(band15, 0.5e9), []) == setting


def test_pick_setting_with_band0_too_fast_fails_with_its_reads():
    out = []
    with pytest.raises(band_choice.RangeError):
        pump_bench.pick_setting(ring_of(3.3e9, 2.0e9), out)
    assert "band_range3_band0_50_ghz = 3.4560" in out
    assert not any(line.startswith("band_range_setting") for line in out)


def test_pick_setting_with_a_dead_ring_fails():
    with pytest.raises(ValueError):
        pump_bench.pick_setting(lambda setting, band, level: float("nan"), [])


def test_ring_deck_takes_the_setting_through_the_gate_resistance():
    class Corner:
        vdd = 0.7

        def preamble(self):
            return ""

        def include(self, relative):
            return ""

    deck = pump_bench.ring_deck(Corner(), 6, 15, 0.35)
    assert "vband_range0src band_range0_drive 0 0.0" in deck
    assert "vband_range1src band_range1_drive 0 0.7" in deck
    assert "vband_range2src band_range2_drive 0 0.7" in deck
    assert "rband_range2 band_range2_drive band_range2 1k" in deck
    assert "Cwire_band_range1 band_range1 0 {1f*wire_scale}" in deck
    text = (Path(__file__).resolve().parents[1] / "blocks" / "vco.sp").read_text()
    ports = text.split(".subckt", 1)[1].split("\n", 1)[0].split()[1:]
    instance = pump_bench.VCO_INSTANCE.split()
    assert len(instance) - 2 == len(ports)
    assert instance[1 + ports.index("band_range2")] == "band_range2"
    assert instance[1 + ports.index("band_fast")] == "band_fast"


# rows of a code from its runs

def cases_of(phases, mismatches, spurs):
    cases = {tag: {"phase": phase, "mismatch": share, "spur": spur}
             for tag, phase, share, spur in zip(["nominal", "seed11", "seed23"], phases, mismatches, spurs)}
    cases["nominal"].update(window=0.4, reset=45e-12)
    return cases


def test_code_rows_take_the_worst_run_in_either_order():
    out = []
    row = pump_bench.code_rows(31, cases_of([-1e-12, 4e-12, -6e-12], [0.5, 2.5, -1.5], [-90, -80, -85]), out)
    assert row["phase"] == ("seed23", pytest.approx(6e-12))
    assert row["spur"] == ("seed11", -80)
    assert row["sigma"] == pytest.approx(2.0)
    assert row["window"] == 0.4 and row["reset"] == 45e-12
    assert out == ["mismatch_sigma_code31_pct = 2.000"]
    swapped = pump_bench.code_rows(31, cases_of([-1e-12, -6e-12, 4e-12], [0.5, -1.5, 2.5], [-90, -85, -80]), [])
    assert swapped["phase"] == ("seed11", pytest.approx(6e-12))
    assert swapped["spur"] == ("seed23", -80)


def test_code_rows_without_the_nominal_run_fail():
    cases = cases_of([1e-12, 2e-12, 3e-12], [0.1, 0.2, 0.3], [-90, -91, -92])
    del cases["nominal"]
    with pytest.raises(MeasurementError):
        pump_bench.code_rows(0, cases, [])
