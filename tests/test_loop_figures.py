import dataclasses
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
import loop_figures as figures  # noqa: E402
from model import pll_model  # noqa: E402

TARGET = 4.75e9
POINTS = np.array([0.28, 0.35, 0.42])


@pytest.mark.parametrize("frequencies", [[5.0e9, 4.8e9, 4.5e9], [4.5e9, float("nan"), 5e9], [4.5e9]])
def test_band_fit_needs_rising_frequencies(frequencies):
    with pytest.raises(figures.FigureError):
        figures.band_fit(POINTS, frequencies, TARGET)


def quadratic(f0, k1, k2, centre=0.35):
    return [f0 + k1 * (v - centre) + k2 * (v - centre) ** 2 for v in POINTS]


def test_band_fit_of_a_quadratic():
    fit = figures.band_fit(POINTS, quadratic(4.70e9, 3e9, 2e9), TARGET)
    offset = fit["vlock"] - 0.35
    assert 4.70e9 + 3e9 * offset + 2e9 * offset ** 2 == pytest.approx(TARGET, rel=1e-12)
    assert fit["kvco"] == pytest.approx(3e9 + 4e9 * offset, rel=1e-9)
    assert (fit["f0"], fit["k1"], fit["k2"]) == pytest.approx((4.70e9, 3e9, 2e9), rel=1e-9)


def test_band_fit_gain_doubles_with_the_ring():
    single = figures.band_fit(POINTS, quadratic(4.75e9, 3e9, 0), TARGET)
    double = figures.band_fit(POINTS, quadratic(4.75e9, 6e9, 0), TARGET)
    assert single["vlock"] == pytest.approx(0.35)
    assert double["kvco"] == pytest.approx(2 * single["kvco"])


@pytest.mark.parametrize("points, frequencies", [
    (POINTS, quadratic(4.9e9, 1e9, 0)),
    (POINTS, quadratic(4.5e9, 1e9, 0)),
    (POINTS, quadratic(4.75e9, -3e9, 0)),
    (POINTS[::-1], quadratic(4.75e9, 3e9, 0)),
    (POINTS[:2], quadratic(4.75e9, 3e9, 0)[:2]),
    (np.append(POINTS, 0.5), quadratic(4.75e9, 3e9, 0) + [5.2e9]),
    (POINTS, [4.6e9, float("nan"), 4.9e9]),
])
def test_band_fit_rejects_bad_points(points, frequencies):
    with pytest.raises(figures.FigureError):
        figures.band_fit(points, frequencies, TARGET)


# edges and phase

def test_expect_edges():
    edges = np.arange(400) * 4e-9
    assert figures.expect_edges(edges, 400, "reference") is not None
    for wrong in (edges[:-1], np.arange(800) * 2e-9, edges.reshape(20, 20)):
        with pytest.raises(figures.FigureError, match="400 expected"):
            figures.expect_edges(wrong, 400, "reference")


CYCLE = 1 / TARGET
RELEASE = 15e-9
WINDOW = 23 * CYCLE
DIVIDED = 19 * CYCLE


def test_first_divided_edge_a_few_cycles_after_the_release():
    edges = RELEASE + np.array([-3.0, 2.6, 21.6]) * CYCLE
    assert figures.first_divided_edge(edges, RELEASE, WINDOW, DIVIDED) == \
        pytest.approx(RELEASE + 2.6 * CYCLE)


def test_first_divided_edge_a_divided_period_after_the_release():
    edges = RELEASE + np.array([-3.0, 19.8]) * CYCLE
    assert figures.first_divided_edge(edges, RELEASE, WINDOW, DIVIDED) == \
        pytest.approx(RELEASE + 19.8 * CYCLE)
    assert figures.first_divided_edge(edges[1:], RELEASE, WINDOW, DIVIDED) == \
        pytest.approx(RELEASE + 19.8 * CYCLE)


@pytest.mark.parametrize("cycles", [
    [-3.0], [], [23.5], [2.6, 12.1, 21.6], [2.6, 11.6], [0.5, 1.5, 2.5],
    [2.6, float("nan")], [21.6, 2.6]])
def test_first_divided_edge_of_a_wrong_count_fails(cycles):
    edges = RELEASE + np.array(cycles) * CYCLE
    with pytest.raises(figures.FigureError):
        figures.first_divided_edge(edges, RELEASE, WINDOW, DIVIDED)


def test_aimed_start():
    assert figures.aimed_start(39.9e-12, 40e-12, 5e-12) == pytest.approx(39.9e-12)
    assert figures.aimed_start(-40.1e-12, -40e-12, 5e-12) == pytest.approx(-40.1e-12)
    for error, aim in ((-40e-12, 40e-12), (40e-12, -40e-12), (80e-12, 40e-12), (0.0, 40e-12),
                       (float("nan"), 40e-12)):
        with pytest.raises(figures.FigureError):
            figures.aimed_start(error, aim, 5e-12)


def test_edge_frequency():
    edges = np.arange(77) / 4.75e9 + 10e-9
    assert figures.edge_frequency(edges) == pytest.approx(4.75e9)
    assert figures.edge_frequency(edges[::2]) == pytest.approx(4.75e9 / 2)


@pytest.mark.parametrize("edges", [[1e-9], [], [2e-9, 1e-9, 3e-9], [1e-9, float("nan")]])
def test_edge_frequency_of_garbled_edges_fails(edges):
    with pytest.raises(figures.FigureError):
        figures.edge_frequency(edges)


def test_wander_and_static_error_of_the_tail():
    settling = [150e-12, 60e-12, 8e-12, 3e-12, 5e-12]
    assert figures.wander(settling, 3) == pytest.approx(5e-12)
    assert figures.wander(settling[::-1], 3) == pytest.approx(142e-12)
    assert figures.static_error(settling, 2) == pytest.approx(4e-12)
    assert figures.static_error(settling[::-1], 2) == pytest.approx(105e-12)


@pytest.mark.parametrize("errors", [[], [1e-12], [1e-12, float("nan"), 2e-12]])
def test_wander_of_a_short_or_garbled_run_fails(errors):
    with pytest.raises(figures.FigureError):
        figures.wander(errors, 2)
    with pytest.raises(figures.FigureError):
        figures.static_error(errors, 2)


def test_start_error():
    assert figures.start_error([-120e-12, 3e-12]) == pytest.approx(120e-12)
    with pytest.raises(figures.FigureError):
        figures.start_error([])


# correction sign

def test_late_and_early_runs():
    assert figures.late_and_early(40e-12, -40e-12) == (40e-12, -40e-12)
    for late, early in ((-40e-12, 40e-12), (40e-12, 30e-12), (-30e-12, -40e-12), (0.0, -4e-11)):
        with pytest.raises(figures.FigureError, match="swapped"):
            figures.late_and_early(late, early)


def test_wrong_sign():
    assert figures.wrong_sign(40e-12, 5e-5) == 0
    assert figures.wrong_sign(-40e-12, -5e-5) == 0
    assert figures.wrong_sign(40e-12, -5e-5) == 1
    assert figures.wrong_sign(-40e-12, 5e-5) == 1
    assert figures.wrong_sign(40e-12, 0.0) == 1
    with pytest.raises(figures.FigureError):
        figures.wrong_sign(0.0, 5e-5)
    with pytest.raises(figures.FigureError):
        figures.wrong_sign(40e-12, float("nan"))


def test_filter_charge_counts_both_capacitors():
    time = np.linspace(0, 20e-9, 201)
    integrator = 0.35 + 1e-4 * time / 20e-9
    vctrl = 0.35 - 2e-3 * time / 20e-9
    charge = figures.filter_charge(time, integrator, vctrl, 22e-12, 0.9e-12, 0.0, 20e-9)
    assert charge == pytest.approx(22e-12 * 1e-4 - 0.9e-12 * 2e-3)
    double = figures.filter_charge(time, integrator, vctrl, 44e-12, 1.8e-12, 0.0, 20e-9)
    assert double == pytest.approx(2 * charge)
    swapped = figures.filter_charge(time, vctrl, integrator, 22e-12, 0.9e-12, 0.0, 20e-9)
    assert np.sign(swapped) != np.sign(charge)


def test_charge_moving_from_c2_to_c1_is_no_charge():
    time = np.linspace(0, 20e-9, 201)
    integrator = 0.35 + 0.9e-12 * 1e-3 / 22e-12 * time / 20e-9
    vctrl = 0.35 - 1e-3 * time / 20e-9
    assert figures.filter_charge(time, integrator, vctrl, 22e-12, 0.9e-12, 0.0, 20e-9) == \
        pytest.approx(0.0, abs=1e-20)


@pytest.mark.parametrize("start, end, c1", [(0.0, 30e-9, 22e-12), (10e-9, 5e-9, 22e-12),
                                            (0.0, 10e-9, 0.0), (0.0, 10e-9, float("nan"))])
def test_filter_charge_of_a_bad_window_fails(start, end, c1):
    time = np.linspace(0, 20e-9, 21)
    with pytest.raises(figures.FigureError):
        figures.filter_charge(time, np.full(21, 0.35), np.full(21, 0.35), c1, 0.9e-12, start, end)
    with pytest.raises(figures.FigureError):
        figures.filter_charge(time[:-1], np.full(21, 0.35), np.full(21, 0.35), 22e-12, 0.9e-12,
                              0.0, 10e-9)


# starting state of the model

def ramps():
    time = np.linspace(0, 20e-9, 201)
    return time, 0.35 + 1e-3 * time / 20e-9, 0.36 - 2e-3 * time / 20e-9


def test_filter_start_reads_both_nodes_before_the_first_edge():
    time, vctrl, integrator = ramps()
    assert figures.filter_start(time, vctrl, integrator, [10.02e-9], [12e-9], 20e-12) == \
        pytest.approx((0.3505, 0.359))
    assert figures.filter_start(time, vctrl, integrator, [12e-9], [10.02e-9], 20e-12) == \
        pytest.approx((0.3505, 0.359))
    assert figures.filter_start(time, vctrl, integrator, [10.02e-9], [12e-9], 5.02e-9) == \
        pytest.approx((0.35025, 0.3595))
    assert figures.filter_start(time, integrator, vctrl, [10.02e-9], [12e-9], 20e-12) == \
        pytest.approx((0.359, 0.3505))


@pytest.mark.parametrize("reference, feedback, lead, cut", [
    ([10e-9], [12e-9], 11e-9, 0), ([], [12e-9], 20e-12, 0), ([10e-9], [float("nan")], 20e-12, 0),
    ([10e-9], [12e-9], "late", 0), ([10e-9], [12e-9], 20e-12, 1)])
def test_filter_start_of_a_garbled_run_fails(reference, feedback, lead, cut):
    time, vctrl, integrator = ramps()
    with pytest.raises(figures.FigureError):
        figures.filter_start(time, vctrl[cut:], integrator, reference, feedback, lead)


def free_clock(frequency, start=2e-9, end=16e-9):
    return np.arange(start, end, 1 / frequency)


def test_fit_offset_of_a_fast_ring():
    time, vctrl, _ = ramps()
    clock = free_clock(4.75e9 * 1.001)
    offset = figures.fit_offset(clock, time, vctrl, (6e-9, 14e-9), 0.35, 3e9, 4.75e9)
    inside = clock[(clock > 6e-9) & (clock < 14e-9)]
    held = 0.35 + 1e-3 * (inside[0] + inside[-1]) / 2 / 20e-9
    assert offset == pytest.approx(0.35 + 4.75e6 / 3e9 - held, rel=1e-6)
    assert offset == pytest.approx(1.08e-3, abs=0.02e-3)


def test_fit_offset_doubles_and_turns_with_the_speed_error():
    time = np.linspace(0, 20e-9, 201)
    vctrl = np.full(201, 0.35)
    window = (6e-9, 14e-9)
    fast = figures.fit_offset(free_clock(4.75e9 + 3e6), time, vctrl, window, 0.35, 3e9, 4.75e9)
    faster = figures.fit_offset(free_clock(4.75e9 + 6e6), time, vctrl, window, 0.35, 3e9, 4.75e9)
    slow = figures.fit_offset(free_clock(4.75e9 - 3e6), time, vctrl, window, 0.35, 3e9, 4.75e9)
    assert fast == pytest.approx(1e-3, rel=1e-6)
    assert faster == pytest.approx(2 * fast, rel=1e-6)
    assert slow == pytest.approx(-fast, rel=1e-6)
    steep = figures.fit_offset(free_clock(4.75e9 + 3e6), time, vctrl, window, 0.35, 6e9, 4.75e9)
    assert steep == pytest.approx(fast / 2, rel=1e-6)


@pytest.mark.parametrize("clock, window, kvco", [
    (free_clock(4.75e9, 15e-9, 16e-9), (6e-9, 14e-9), 3e9),
    ([], (6e-9, 14e-9), 3e9),
    (free_clock(4.75e9)[::-1], (6e-9, 14e-9), 3e9),
    (free_clock(4.75e9), (6e-9,), 3e9),
    (free_clock(4.75e9), None, 3e9),
    (free_clock(4.75e9), (6e-9, 14e-9), -3e9),
    (free_clock(4.75e9, 2e-9, 30e-9), (6e-9, 30e-9), 3e9),
])
def test_fit_offset_of_garbled_input_fails(clock, window, kvco):
    time, vctrl, _ = ramps()
    with pytest.raises(figures.FigureError):
        figures.fit_offset(clock, time, vctrl, window, 0.35, kvco, 4.75e9)


# power

def test_power_of_a_known_current():
    time = np.linspace(0, 40e-9, 401)
    current = np.where(time < 20.05e-9, -1e-3, -2e-3)
    assert figures.power(time, current, 0.7, 0.0, 20e-9) == pytest.approx(0.7e-3, rel=1e-3)
    assert figures.power(time, current, 0.7, 10e-9, 30e-9) == pytest.approx(1.05e-3, rel=1e-2)
    assert figures.power(time, 2 * current, 0.7, 0.0, 20e-9) == pytest.approx(1.4e-3, rel=1e-3)
    assert figures.power(time, -current, 0.7, 0.0, 20e-9) == pytest.approx(-0.7e-3, rel=1e-3)


def test_window_mean():
    time = np.linspace(0, 20e-9, 201)
    ramp = 0.38 + 1e-3 * time / 20e-9
    assert figures.window_mean(time, ramp, 0.0, 20e-9) == pytest.approx(0.3805)
    assert figures.window_mean(time, ramp, 10e-9, 20e-9) == pytest.approx(0.38075)
    assert figures.window_mean(time, 2 * ramp, 10e-9, 20e-9) == pytest.approx(0.7615)


@pytest.mark.parametrize("time, current, start, end", [
    ([0.0, 1e-9, 2e-9], [-1e-3, -1e-3], 0.0, 1e-9),
    ([0.0, 1e-9, 2e-9], [-1e-3, float("nan"), -1e-3], 0.0, 1e-9),
    ([0.0, 2e-9, 1e-9], [-1e-3, -1e-3, -1e-3], 0.0, 1e-9),
    ([0.0, 1e-9, 2e-9], [-1e-3, -1e-3, -1e-3], 0.0, 3e-9),
    ([0.0, 1e-9, 2e-9], [-1e-3, -1e-3, -1e-3], 1e-9, 1e-9),
    ([0.0], [-1e-3], 0.0, 1e-9),
])
def test_power_of_a_garbled_run_fails(time, current, start, end):
    with pytest.raises(figures.FigureError):
        figures.power(time, current, 0.7, start, end)


# model against transistors

def test_agreement_is_a_share_of_the_run_peak():
    measured = np.array([40e-12, 30e-12, 20e-12, 10e-12])
    model = measured + np.array([0, 2e-12, -1e-12, 0])
    assert figures.agreement_pct(model, measured) == pytest.approx(5.0)
    assert figures.agreement_pct(measured, model) == pytest.approx(2e-12 / 40e-12 * 100)
    assert figures.agreement_pct(measured, measured) == 0


def test_agreement_picks_the_worst_cycle_in_either_order():
    measured = np.zeros(5) + np.array([100e-12, 0, 0, 0, 0])
    early = measured + np.array([0, 8e-12, 1e-12, 0, 0])
    late = measured + np.array([0, 0, 1e-12, 0, 8e-12])
    assert figures.agreement_pct(early, measured) == pytest.approx(8.0)
    assert figures.agreement_pct(late, measured) == pytest.approx(8.0)


@pytest.mark.parametrize("model, measured", [
    ([1e-12, 2e-12], [1e-12, 2e-12, 3e-12]),
    ([0.0, 0.0], [0.0, 0.0]),
    ([1e-12, float("nan")], [1e-12, 2e-12]),
    ([1e-12], [1e-12]),
])
def test_agreement_of_garbled_series_fails(model, measured):
    with pytest.raises(figures.FigureError):
        figures.agreement_pct(model, measured)


def test_state_agreement_takes_the_worse_of_phase_and_vctrl():
    measured = np.array([40e-12, 30e-12, 20e-12, 10e-12])
    vctrl = np.full(4, 0.35)
    drift = 1e-9
    phase_off = measured + np.array([0, 2e-12, 0, 0])
    vctrl_off = vctrl + np.array([0, 0, 4e-3, 0])
    assert figures.state_agreement_pct(phase_off, measured, vctrl, vctrl, drift) == \
        pytest.approx(5.0)
    assert figures.state_agreement_pct(measured, measured, vctrl_off, vctrl, drift) == \
        pytest.approx(10.0)
    assert figures.state_agreement_pct(measured, measured, vctrl, vctrl_off, drift) == \
        pytest.approx(10.0)
    assert figures.state_agreement_pct(phase_off, measured, vctrl_off, vctrl, 2 * drift) == \
        pytest.approx(20.0)
    assert figures.state_agreement_pct(measured, measured, vctrl, vctrl, drift) == 0


@pytest.mark.parametrize("model_vctrl, measured_vctrl, drift", [
    ([0.35] * 3, [0.35] * 4, 1e-9),
    ([0.35] * 4, [0.35, 0.35, float("nan"), 0.35], 1e-9),
    ([0.35] * 4, [0.35] * 4, -1e-9),
    ([0.35] * 4, [0.35] * 4, "fast"),
])
def test_state_agreement_of_garbled_input_fails(model_vctrl, measured_vctrl, drift):
    measured = [40e-12, 30e-12, 20e-12, 10e-12]
    with pytest.raises(figures.FigureError):
        figures.state_agreement_pct(measured, measured, model_vctrl, measured_vctrl, drift)


def test_drift_per_volt():
    # 1 mV on 3.384 GHz/V at N = 19 moves the feedback edge by 2.85 ps a reference cycle
    assert figures.drift_per_volt(3.384e9, 19, 250e6) * 1e-3 == pytest.approx(2.85e-12, rel=1e-3)
    assert figures.drift_per_volt(6.768e9, 19, 250e6) == \
        pytest.approx(2 * figures.drift_per_volt(3.384e9, 19, 250e6))
    for kvco in (0.0, -3e9, float("nan")):
        with pytest.raises(figures.FigureError):
            figures.drift_per_volt(kvco, 19, 250e6)


def test_edge_samples_before_the_first_edge_of_each_cycle():
    time, vctrl, _ = ramps()
    reference = np.array([4.02e-9, 8.02e-9, 12.02e-9])
    feedback = reference + np.array([-1.0e-9, 0.5e-9, 0.0])
    samples = figures.edge_samples(time, vctrl, reference, feedback, 20e-12)
    assert samples == pytest.approx(0.35 + 1e-3 * np.array([3e-9, 8e-9, 12e-9]) / 20e-9)
    swapped = figures.edge_samples(time, vctrl, feedback, reference, 20e-12)
    assert swapped == pytest.approx(samples)


@pytest.mark.parametrize("reference, feedback, lead", [
    ([4e-9, 8e-9], [4e-9], 20e-12),
    ([4e-9, 25e-9], [4e-9, 30e-9], 20e-12),
    ([10e-12, 8e-9], [10e-12, 8e-9], 20e-12),
    ([4e-9, float("nan")], [4e-9, 8e-9], 20e-12),
    ([4e-9], [4e-9], None),
])
def test_edge_samples_of_a_garbled_run_fail(reference, feedback, lead):
    time, vctrl, _ = ramps()
    with pytest.raises(figures.FigureError):
        figures.edge_samples(time, vctrl, reference, feedback, lead)


def test_loop_delay_from_reference_to_up():
    references = np.array([0.21e-9, 1.21e-9, 2.21e-9])
    rises = references + np.array([22e-12, 24e-12, 20e-12])
    assert figures.loop_delay(references, rises, 0.5e-9) == pytest.approx(22e-12)
    assert figures.loop_delay(references, references + 44e-12, 0.5e-9) == pytest.approx(44e-12)
    early = np.sort(np.concatenate((rises, references - 15e-12)))
    assert figures.loop_delay(references, early, 0.5e-9) == pytest.approx(22e-12)


@pytest.mark.parametrize("rises", [[0.23e-9, 1.23e-9], [0.23e-9, 1.23e-9, 2.9e-9], [],
                                   [0.23e-9, float("nan"), 2.23e-9]])
def test_loop_delay_without_a_rise_fails(rises):
    with pytest.raises(figures.FigureError):
        figures.loop_delay([0.21e-9, 1.21e-9, 2.21e-9], rises, 0.5e-9)


# the models that the figure must reject, against a run of known answer: the nominal model at
# each corner's measured gains from the settling run's start, and from the ten-cycle run's start
CORNERS = {
    "tt": pll_model.LoopParams(n=19, icp=18.8e-6, kvco=3.38e9, delay=22.7e-12),
    "ss": pll_model.LoopParams(n=19, icp=15.4e-6, kvco=3.45e9, res_scale=1.2, cap_scale=1.1,
                               delay=26.7e-12),
    "ff": pll_model.LoopParams(n=19, icp=27.4e-6, kvco=2.47e9, res_scale=0.8, cap_scale=0.9,
                               delay=19.9e-12),
}
SETTLING_START = {"vctrl_step": 0.025, "phase_error": 150e-12, "cycles": 230}
TEN_CYCLE_START = {"vctrl_step": 0.0, "phase_error": -40e-12, "cycles": 11}
WRONG = {"C1 doubled": {"c1_nominal": 44e-12}, "R 40% high": {"r_nominal": 12.6e3}}


def share(params, known, start):
    run = pll_model.step_response(known, **start)
    model = pll_model.step_response(params, **start)
    drift = figures.drift_per_volt(known.kvco, known.n, known.f_ref)
    return figures.state_agreement_pct(model.phase_error, run.phase_error, model.edge_vctrl,
                                       run.edge_vctrl, drift)


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("wrong", WRONG)
def test_a_wrong_model_fails_against_the_settling_run(corner, wrong):
    known = CORNERS[corner]
    assert share(dataclasses.replace(known, **WRONG[wrong]), known, SETTLING_START) > 20


@pytest.mark.parametrize("corner", CORNERS)
def test_ten_cycles_alone_do_not_reject_c1_doubled(corner):
    # the C1 path moves about 20 fC in ten cycles, so the settling run must be in the figure
    known = CORNERS[corner]
    assert share(dataclasses.replace(known, **WRONG["C1 doubled"]), known, TEN_CYCLE_START) < 5


@pytest.mark.parametrize("corner", CORNERS)
def test_the_right_model_meets_the_agreement_limit(corner):
    known = CORNERS[corner]
    assert share(known, known, SETTLING_START) == 0
    near = dataclasses.replace(known, icp=1.05 * known.icp, delay=0.0)
    assert share(near, known, SETTLING_START) < 20
    assert share(near, known, TEN_CYCLE_START) < 20
