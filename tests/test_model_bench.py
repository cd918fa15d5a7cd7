import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
import model_bench  # noqa: E402
from model import band_choice, plant, pump_table  # noqa: E402
from model_bench import BenchError  # noqa: E402


# settings

def test_settings_list():
    assert model_bench.settings_list("") == []
    assert model_bench.settings_list("5,3,4,3") == [3, 4, 5]


@pytest.mark.parametrize("text", ["8", "-1", "a", "3,,4", "3.5"])
def test_garbled_settings_fail(text):
    with pytest.raises(BenchError):
        model_bench.settings_list(text)


# converters

def test_converter_gain_known_answer():
    # 10 uA at the reference, 6 uA more per unit of relative error
    currents = {0.98: 10e-6 - 0.02 * 6e-6, 1.02: 10e-6 + 0.02 * 6e-6}
    assert model_bench.converter_gain(currents) == pytest.approx(6e-6, rel=1e-9)


def test_converter_gain_of_a_falling_current_fails():
    with pytest.raises(BenchError):
        model_bench.converter_gain({0.98: 10.2e-6, 1.02: 9.8e-6})


@pytest.mark.parametrize("currents", [{1.02: 1e-5}, {0.98: float("nan"), 1.02: 1e-5}, {}])
def test_converter_gain_of_garbled_runs_fails(currents):
    with pytest.raises(BenchError):
        model_bench.converter_gain(currents)


# integrator

def ramp(slope, start=20e-9, stop=100e-9, level=0.35):
    time = np.linspace(0, stop, 2001)
    return time, level + slope * np.clip(time - start, 0, None)


def test_ramp_slope_known_answer():
    time, volts = ramp(-1.5e6)
    assert model_bench.ramp_slope(time, volts, 20e-9, 0.7) == pytest.approx(-1.5e6, rel=1e-6)


def test_ramp_slope_stops_at_the_rail():
    time, volts = ramp(4e6)
    volts = np.minimum(volts, 0.68)
    # 0.85 VDD is 0.595 V, reached 61 ns after the start
    assert model_bench.ramp_slope(time, volts, 20e-9, 0.7) == pytest.approx(4e6, rel=1e-3)


def test_ramp_too_short_inside_the_rails_fails():
    time, volts = ramp(2e7)
    with pytest.raises(BenchError):
        model_bench.ramp_slope(time, volts, 20e-9, 0.7)


def test_ramp_of_a_garbled_wave_fails():
    time, volts = ramp(1e6)
    volts[100] = float("nan")
    with pytest.raises(BenchError):
        model_bench.ramp_slope(time, volts, 20e-9, 0.7)


def test_integrator_gain_known_answer():
    # 150 fF: 1 uA moves the output by 6.67 V/us
    slopes = {0.2e-6: -0.2e-6 / 150e-15, -0.2e-6: 0.2e-6 / 150e-15}
    assert model_bench.integrator_gain(slopes) == pytest.approx(1 / 150e-15)


def test_integrator_gain_of_the_wrong_sign_fails():
    with pytest.raises(BenchError):
        model_bench.integrator_gain({0.2e-6: 1e6, -0.2e-6: -1e6})


def test_fll_figures_known_answer_and_factors():
    rate, slew = model_bench.fll_figures(6e-6, 1 / 150e-15, 3e6, 0.6)
    assert rate == pytest.approx(6e-6 / 150e-15 * 0.6)
    assert slew == pytest.approx(1.8e6)
    doubled, _ = model_bench.fll_figures(12e-6, 1 / 150e-15, 3e6, 0.6)
    assert doubled == pytest.approx(2 * rate)


@pytest.mark.parametrize("value", [0.0, -1.0, float("nan"), 1])
def test_fll_figures_of_garbled_input_fail(value):
    with pytest.raises(BenchError):
        model_bench.fll_figures(value, 1 / 150e-15, 3e6, 0.6)


def test_loop_gain_range_takes_least_and_greatest():
    def frequency(band, level):
        return 2.2e9 * 1.065 ** band * (1 + 0.7 * (level - 0.5))

    choices = {speed_bin: band_choice.choose(frequency, (13 + speed_bin) * 250e6)
               for speed_bin in range(7)}
    low, high = model_bench.loop_gain_range(frequency, 0.7, choices)
    expected = []
    for speed_bin, choice in choices.items():
        for band in pump_table.bands_of(choice):
            expected.append(2.2e9 * 1.065 ** band / (13 + speed_bin) / 250e6)
    assert low == pytest.approx(min(expected), rel=1e-9)
    assert high == pytest.approx(max(expected), rel=1e-9)


# trim and read

def test_trim_figures_sign_and_share():
    fast = {"code": 118, "offset_before_pct": 1.7}
    slow = {"code": 133, "offset_before_pct": 2.55}
    assert model_bench.trim_figures(fast, 0.0013, 1.0) == (pytest.approx(0.017), 0.0013)
    assert model_bench.trim_figures(slow, 0.0013, 1.0)[0] == pytest.approx(-0.0255)
    # a converter whose current moves by two thirds of the frequency's share
    assert model_bench.trim_figures(fast, 0.0013, 1.5)[0] == pytest.approx(0.0255)


@pytest.mark.parametrize("step, share", [(-0.001, 1.5), (0.001, 0.0), (0.001, float("nan"))])
def test_trim_figures_of_bad_input_fail(step, share):
    with pytest.raises(BenchError):
        model_bench.trim_figures({"code": 118, "offset_before_pct": 1.7}, step, share)


def test_read_margin_known_answer():
    # 6.67e12 V/s/A times 6 uA over 18 cycles of 4 ns moves the output 2.88 mV per 0.1%
    margin = model_bench.read_margin(7.5e-3, 1 / 150e-15, 6e-6)
    assert margin == pytest.approx(6 * 7.5e-3 / (6e-6 / 150e-15 * 18 * 4e-9))
    assert model_bench.read_margin(15e-3, 1 / 150e-15, 6e-6) == pytest.approx(2 * margin)


def test_worst_cases_in_both_orders():
    spread = pump_table.pll_model.Spread
    cases = {"a": spread(5.2e6, 7.0e6, 63.0), "b": spread(4.9e6, 6.5e6, 65.0),
             "c": spread(5.5e6, 8.1e6, 61.0)}
    expected = (("b", 4.9e6), ("c", 8.1e6), ("c", 61.0))
    assert model_bench.worst_cases(cases) == expected
    assert model_bench.worst_cases(dict(reversed(list(cases.items())))) == expected
    with pytest.raises(BenchError):
        model_bench.worst_cases({})


def test_up_delay_known_answer():
    references = [0.2e-9, 1.2e-9, 2.2e-9]
    offsets = [-15e-12, 0.0, 15e-12]
    time = np.linspace(0, 3e-9, 30001)
    up = np.zeros_like(time)
    for reference in references:
        middle = reference + 10e-12
        up[(time >= middle + 30e-12) & (time < middle + 80e-12)] = 0.7
    assert model_bench.up_delay(time, up, 0.7, references, offsets) == pytest.approx(30e-12, abs=0.2e-12)


def test_up_delay_without_a_pulse_fails():
    time = np.linspace(0, 3e-9, 3001)
    with pytest.raises(BenchError):
        model_bench.up_delay(time, np.zeros_like(time), 0.7, [0.2e-9, 1.2e-9], [0.0, 15e-12])


# plant file

def test_plant_name_by_temperature():
    assert model_bench.plant_name("tt", 25) == "tt"
    assert model_bench.plant_name("tt", -40) == "tt_cold"
    assert model_bench.plant_name("tt", 125) == "tt_hot"
    assert model_bench.plant_name("ss", -40) == "ss"
    with pytest.raises(BenchError):
        model_bench.plant_name("sf", 25)


def example_plant():
    def row(band):
        return [2.2e9 * 1.065 ** band * (1 + 0.7 * (level - 0.5)) for level in model_bench.LEVELS]

    gains = {level: np.array([pump_table.design_current(code) * 1.15 for code in range(64)])
             for level in model_bench.GAIN_LEVELS}
    return {"corner": "tt", "vdd": 0.7, "temp": 25.0, "res_scale": 1.0, "cap_scale": 1.0,
            "settings": {4: np.array([row(band) for band in range(16)])},
            "band15_mid": [4.2e9 * 1.2 ** (s - 3) for s in range(8)], "band0_mid": [1.9e9] * 8,
            "gains": gains, "delay": 45e-12,
            "fll": {"rate": 4e7, "slew": 2e6, "trim_step": 0.0013, "offset": 0.017,
                    "residue": 0.005, "read_margin": 0.009}}


def test_plant_text_reads_back_in_the_plant_and_the_fill():
    text = model_bench.plant_text(example_plant(), "benches/model_bench.py --plant")
    assert text.startswith("# Generated by benches/model_bench.py --plant")
    die = plant.parse(text)
    assert die.settings[4][10][3] == pytest.approx(2.2e9 * 1.065 ** 10 * 1.07, rel=1e-6)
    assert die.pump_gain[63] == pytest.approx(45e-6 * 1.15, rel=1e-6)
    assert (die.rate, die.offset, die.residue) == (pytest.approx(4e7), pytest.approx(0.017),
                                                   pytest.approx(0.005))
    measured = pump_table.plant_measurements(text)
    assert measured["setting"] == 4
    assert measured["params"]["delay"] == pytest.approx(45e-12)


# co-simulation

def test_cosim_figures_known_answer():
    found = model_bench.cosim_figures("cases = 3\nrelock_us = 1.62\nrelock_case = bin0_to_bin6\n"
                                      "cold_start_us = 3.41\ncosim_failures = 0\n")
    assert found["relock_us"] == "1.62" and found["cold_start_us"] == "3.41"


@pytest.mark.parametrize("text", ["relock_us = 1.62\ncosim_failures = 0\n",
                                  "relock_us = fast\ncold_start_us = 3.4\ncosim_failures = 0\n",
                                  "relock_us = nan\ncold_start_us = 3.4\ncosim_failures = 0\n"])
def test_cosim_figures_missing_or_garbled_fail(text):
    with pytest.raises(BenchError):
        model_bench.cosim_figures(text)


def test_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert model_bench.main([]) == 1
    assert "not run by signoff" in capsys.readouterr().err


# pick reads within the read margin

BAND15 = [3.54e9, 3.95e9, 4.43e9, 4.94e9, 5.61e9, 6.25e9, 6.95e9, 7.71e9]
BAND0 = [1.44e9, 1.61e9, 1.82e9, 2.04e9, 2.34e9, 2.64e9, 2.99e9, 3.38e9]


def test_reachable_settings_hold_the_pick_alone_outside_the_margin():
    # setting 3 reads 1.2% below 5 GHz
    assert model_bench.reachable_settings(BAND15, BAND0, 0.005) == [4]


def test_reachable_settings_take_both_sides_of_a_read_inside_the_margin():
    assert model_bench.reachable_settings(BAND15, BAND0, 0.015) == [3, 4]
    assert model_bench.reachable_settings(BAND15, BAND0, 0.13) == [2, 3, 4, 5]


def test_reachable_settings_skip_a_fast_band0():
    band0 = BAND0[:3] + [3.3e9] + BAND0[4:]
    assert model_bench.reachable_settings(BAND15, band0, 0.015) == [4]
