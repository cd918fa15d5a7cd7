import math
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest
from scipy.linalg import expm

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import pll_model as pll  # noqa: E402

PLAN = pll.LoopParams(n=19, icp=20e-6, kvco=19 * 143e6)
TYPE_TWO = replace(PLAN, c2_nominal=0.0, sampling=False)


def type_two_crossover(params):
    k = params.icp * params.kvco / params.n
    a, b = k * params.r, k / params.c1
    return math.sqrt((a * a + math.sqrt(a ** 4 + 4 * b * b)) / 2)


# frequency domain

def test_type_two_crossover_and_margin():
    wc = type_two_crossover(TYPE_TWO)
    found = pll.margins(TYPE_TWO)
    margin = math.degrees(math.atan(wc * TYPE_TWO.r * TYPE_TWO.c1))
    assert found.crossover == pytest.approx(wc / (2 * math.pi), rel=1e-9)
    assert found.phase_margin == pytest.approx(margin, abs=1e-6)


def test_type_two_bandwidth():
    k = TYPE_TWO.icp * TYPE_TWO.kvco / TYPE_TWO.n
    wn = math.sqrt(k / TYPE_TWO.c1)
    zeta = k * TYPE_TWO.r / (2 * wn)
    w3 = wn * math.sqrt(1 + 2 * zeta ** 2 + math.sqrt((1 + 2 * zeta ** 2) ** 2 + 1))
    assert pll.closed_loop_bandwidth(TYPE_TWO) == pytest.approx(w3 / (2 * math.pi), rel=1e-9)


def test_sampling_and_loop_delay_cost_phase():
    plain = pll.margins(TYPE_TWO)
    delayed = pll.margins(replace(TYPE_TWO, sampling=True, delay=100e-12))
    lag = 360 * plain.crossover * (TYPE_TWO.period / 2 + 100e-12)
    assert delayed.crossover == pytest.approx(plain.crossover, rel=1e-9)
    assert delayed.phase_margin == pytest.approx(plain.phase_margin - lag, abs=1e-6)


def test_open_loop_matches_the_filter_by_hand():
    f = 3.1e6
    w = 2 * math.pi * f
    p = replace(PLAN, res_scale=1.2, cap_scale=0.9, delay=80e-12)
    impedance = 1 / (1j * w * p.c2 + 1 / (p.r + 1 / (1j * w * p.c1)))
    expected = (p.icp * impedance * p.kvco / (p.n * 1j * w)
                * np.exp(-1j * w * (p.period / 2 + p.delay)))
    assert pll.open_loop(p, [f])[0] == pytest.approx(expected, rel=1e-12)
    assert p.r == pytest.approx(10.8e3) and p.c1 == pytest.approx(19.8e-12)


def test_doubling_pump_current_doubles_a_proportional_crossover():
    # zero and pole far from the crossover, so |G| is icp * kvco * r / (n * w)
    p = replace(PLAN, c1_nominal=1e-6, c2_nominal=1e-18, sampling=False)
    single = pll.margins(p).crossover
    double = pll.margins(replace(p, icp=2 * p.icp)).crossover
    assert single == pytest.approx(p.icp * p.kvco * p.r / (2 * math.pi * p.n), rel=1e-3)
    assert double / single == pytest.approx(2, rel=1e-3)


@pytest.mark.parametrize("delay", [0.0, 300e-12])
def test_sampled_loop_closed_form(delay):
    # the kick through r steps theta and the charge on c1 ramps it from the delay on
    p = replace(TYPE_TWO, delay=delay)
    f = np.array([0.5e6, 4e6, 40e6])
    z = np.exp(2j * np.pi * f * p.period)
    ramp = (p.period * z / (z - 1) ** 2 - delay / (z - 1)) / p.c1
    expected = p.icp * p.phase_gain * (p.r / (z - 1) + ramp)
    assert pll.sampled_open_loop(p, f) == pytest.approx(expected, rel=1e-9)


def test_sampled_loop_follows_the_continuous_one_when_c2_smooths_the_kick():
    continuous = pll.margins(replace(PLAN, sampling=False))
    sampled = pll.margins(PLAN, pll.sampled_open_loop)
    assert sampled.crossover == pytest.approx(continuous.crossover, rel=0.01)
    assert sampled.phase_margin == pytest.approx(continuous.phase_margin, abs=0.5)


def test_spread_picks_worst_in_either_order():
    slow = replace(PLAN, kvco=0.85 * PLAN.kvco)
    fast = replace(PLAN, kvco=1.15 * PLAN.kvco, res_scale=0.8, cap_scale=0.9)
    forward = pll.spread([slow, fast])
    backward = pll.spread([fast, slow])
    assert forward == backward
    assert forward.bandwidth_min == pytest.approx(
        pll.closed_loop_bandwidth(slow, pll.sampled_open_loop), rel=1e-9)
    assert forward.bandwidth_max == pytest.approx(pll.closed_loop_bandwidth(fast), rel=1e-9)
    assert forward.phase_margin_min == pytest.approx(
        min(pll.margins(slow).phase_margin, pll.margins(fast).phase_margin), abs=1e-9)


# time domain

def test_pulse_charge_settles_on_both_capacitors():
    loop = pll.Loop(PLAN)
    width = 150e-12
    x = loop.advance(np.zeros(3), PLAN.icp, width)
    x = loop.advance(x, 0.0, 200 * PLAN.r * PLAN.c2)
    total = PLAN.icp * width / (PLAN.c1 + PLAN.c2)
    assert x[0] == pytest.approx(total, rel=1e-9)
    assert x[1] == pytest.approx(total, rel=1e-9)


def test_zero_start_stays_at_zero():
    response = pll.step_response(PLAN, 0.0, 0.0, cycles=50)
    assert np.all(response.phase_error == 0)
    assert np.all(response.vctrl == 0)


def test_fast_ring_pulls_the_feedback_edge_early():
    step = pll.frequency_to_vctrl(PLAN, 0.005)
    response = pll.step_response(PLAN, step, 0.0, cycles=3)
    lead = PLAN.phase_gain * step
    assert step == pytest.approx(0.005 * 250e6 / 143e6, rel=1e-12)
    assert response.phase_error[0] == 0
    assert response.phase_error[1] == pytest.approx(-PLAN.period * lead / (1 + lead), rel=1e-9)


@pytest.mark.parametrize("sign", [1, -1])
def test_late_feedback_pumps_up(sign):
    response = pll.step_response(PLAN, 0.0, sign * 200e-12, cycles=2, points_per_cycle=4)
    assert response.phase_error[0] == pytest.approx(sign * 200e-12, abs=1e-18)
    first = response.vctrl[np.searchsorted(response.time, 1e-9)]
    assert sign * first > 0
    assert abs(response.phase_error[1]) < 200e-12


def test_time_domain_matches_the_linear_sampled_loop():
    p = replace(PLAN, delay=100e-12)
    cycles = 200
    step = pll.frequency_to_vctrl(p, 1e-4)
    response = pll.step_response(p, step, 0.0, cycles=cycles)

    a, b, _, _ = pll.state_space(p)
    cycle = expm(a * p.period)
    rest = expm(a * (p.period - p.delay)) @ b
    x = np.array([step, step, 0.0])
    linear = []
    for _ in range(cycles):
        linear.append(-x[-1])
        x = cycle @ x + p.icp * linear[-1] * rest
    linear = np.array(linear)
    assert np.max(np.abs(response.phase_error - linear)) < 2e-3 * np.max(np.abs(linear))


def test_frequency_step_returns_to_lock():
    step = pll.frequency_to_vctrl(PLAN, 0.005)
    response = pll.step_response(PLAN, step, 0.0, cycles=400, vctrl_lock=0.35)
    assert response.vctrl[0] == pytest.approx(0.35 + step)
    assert response.vctrl[-1] == pytest.approx(0.35, abs=1e-3 * step)
    assert abs(response.phase_error[-1]) < 1e-12
    assert response.time[-1] == pytest.approx(400 * PLAN.period)


def test_step_response_is_odd():
    step = pll.frequency_to_vctrl(PLAN, 0.005)
    up = pll.step_response(PLAN, step, 0.0, cycles=150)
    down = pll.step_response(PLAN, -step, 0.0, cycles=150)
    peak = np.max(np.abs(up.phase_error))
    assert peak > 100e-12
    assert down.phase_error == pytest.approx(-up.phase_error, abs=0.02 * peak)


def integrator_lead(offset):
    # C2 charges from zero towards the charge-weighted mean through R over the first cycle
    c1, c2, r, period = PLAN.c1, PLAN.c2, PLAN.r, PLAN.period
    mean = offset * c1 / (c1 + c2)
    tau = r * c1 * c2 / (c1 + c2)
    theta = PLAN.phase_gain * mean * (period - tau * (1 - math.exp(-period / tau)))
    vctrl = mean * (1 - math.exp(-period / tau))
    return -theta / (1 + PLAN.phase_gain * vctrl)


def test_integrator_above_vctrl_speeds_the_ring_up():
    offset = 1e-3
    response = pll.step_response(PLAN, 0.0, 0.0, cycles=2, integrator_step=offset)
    assert response.phase_error[0] == 0
    assert response.phase_error[1] == pytest.approx(integrator_lead(offset), rel=1e-6)
    assert response.vctrl[0] == 0


@pytest.mark.parametrize("scale", [2, -1])
def test_integrator_start_scales_and_signs_the_response(scale):
    offset = 1e-3
    single = pll.step_response(PLAN, 0.0, 0.0, cycles=2, integrator_step=offset)
    scaled = pll.step_response(PLAN, 0.0, 0.0, cycles=2, integrator_step=scale * offset)
    assert scaled.phase_error[1] == pytest.approx(scale * single.phase_error[1], rel=1e-6)


def test_vctrl_before_each_pulse_follows_the_filter():
    # a ring of almost no gain holds the error, so the first pulse's charge Q spreads from C2
    # to C1 through R; it is taken as a kick at the pulse's middle
    p = replace(PLAN, kvco=1.0)
    width = 200e-12
    response = pll.step_response(p, 0.0, width, cycles=3, vctrl_lock=0.35)
    charge = p.icp * width
    spread = charge / (p.c1 + p.c2)
    tau = p.r * p.c1 * p.c2 / (p.c1 + p.c2)
    left = (charge / p.c2 - spread) * math.exp(-(p.period - width / 2) / tau)
    assert response.edge_vctrl.size == 3
    assert response.edge_vctrl[0] == pytest.approx(0.35)
    assert response.edge_vctrl[1] - 0.35 == pytest.approx(spread + left, rel=1e-3)
    down = pll.step_response(p, 0.0, -width, cycles=3, vctrl_lock=0.35)
    assert down.edge_vctrl[1] - 0.35 == pytest.approx(-(spread + left), rel=1e-3)


def test_vctrl_before_each_pulse_starts_from_the_step():
    response = pll.step_response(PLAN, 0.01, -40e-12, cycles=4, integrator_step=0.02)
    assert response.edge_vctrl[0] == pytest.approx(0.01)
    assert response.edge_vctrl.size == 4


def test_integrator_start_defaults_to_vctrl():
    step = pll.frequency_to_vctrl(PLAN, 0.001)
    plain = pll.step_response(PLAN, step, 40e-12, cycles=20)
    both = pll.step_response(PLAN, step, 40e-12, cycles=20, integrator_step=step)
    assert np.array_equal(plain.phase_error, both.phase_error)


def test_integrator_start_apart_without_c2_or_garbled_fails():
    with pytest.raises(ValueError, match="without C2"):
        pll.step_response(TYPE_TWO, 0.0, 0.0, cycles=2, integrator_step=1e-3)
    with pytest.raises(ValueError):
        pll.step_response(PLAN, 0.0, 0.0, cycles=2, integrator_step=float("nan"))
    with pytest.raises(ValueError):
        pll.step_response(PLAN, 0.0, 0.0, cycles=2, integrator_step="high")


def test_overrange_phase_error_fails():
    with pytest.raises(ValueError):
        pll.step_response(PLAN, 0.0, 1.5 * PLAN.period)
    with pytest.raises(ValueError):
        pll.step_response(PLAN, 0.5, 0.0, cycles=200)


# settling

def test_settle_time_counts_from_the_last_excursion():
    series = np.array([80, -40, 5, -12, 3, -2] + [1] * 20) * 1e-12
    assert pll.settle_time(series, 10e-12, 4e-9) == pytest.approx(4 * 4e-9)
    late = np.array([5, 80] + [1] * 24) * 1e-12
    assert pll.settle_time(late, 10e-12, 4e-9) == pytest.approx(2 * 4e-9)
    assert pll.settle_time(np.zeros(30)) == 0


def test_settle_time_fails_when_not_held():
    with pytest.raises(ValueError):
        pll.settle_time(np.array([50e-12] * 30 + [1e-12] * 5))
    with pytest.raises(ValueError):
        pll.settle_time(np.array([]))
    with pytest.raises(ValueError):
        pll.settle_time(np.array([1e-12, np.nan] + [0.0] * 30))


def test_plan_loop_settles_within_its_budget():
    settle = pll.pll_settle_time(PLAN, 0.005)
    assert 0.3e-6 < settle < 0.75e-6


# agreement

def test_agreement_of_equal_runs_is_zero():
    t = np.linspace(0, 1e-6, 101)
    v = 0.35 + 0.02 * np.exp(-t / 2e-7)
    assert pll.agreement_pct(t, v, t, v, 0.02) == 0


def test_agreement_finds_a_spike_between_model_samples():
    t_model, v_model = np.array([0.0, 1e-6]), np.array([0.4, 0.4])
    t_tran = np.linspace(0, 1e-6, 1001)
    v_tran = np.full_like(t_tran, 0.4)
    v_tran[500] += 0.006
    assert pll.agreement_pct(t_model, v_model, t_tran, v_tran, 0.02) == pytest.approx(30)
    assert pll.agreement_pct(t_tran, v_tran, t_model, v_model, -0.02) == pytest.approx(30)


def test_agreement_worst_in_either_order():
    t = np.linspace(0, 1e-6, 11)
    model = np.zeros(11)
    early, late = np.zeros(11), np.zeros(11)
    early[1], early[9] = 0.004, 0.001
    late[1], late[9] = 0.001, 0.004
    assert pll.agreement_pct(t, model, t, early, 0.02) == pytest.approx(20)
    assert pll.agreement_pct(t, model, t, late, 0.02) == pytest.approx(20)
    assert pll.agreement_pct(t, -late, t, model, 0.02) == pytest.approx(20)


def test_agreement_uses_only_the_common_time():
    t_model = np.linspace(0, 2e-6, 21)
    v_model = np.where(t_model > 1.5e-6, 1.0, 0.0)
    t_tran = np.linspace(0, 1e-6, 11)
    assert pll.agreement_pct(t_model, v_model, t_tran, np.zeros(11), 0.02) == 0


@pytest.mark.parametrize("change", ["length", "nan", "backwards", "apart", "step", "short"])
def test_agreement_rejects_garbled_input(change):
    t = np.linspace(0, 1e-6, 11)
    v = np.zeros(11)
    args = [t, v, t.copy(), v.copy(), 0.02]
    if change == "length":
        args[3] = v[:-1]
    elif change == "nan":
        args[1] = v.copy()
        args[1][4] = np.nan
    elif change == "backwards":
        args[2] = t[::-1]
    elif change == "apart":
        args[2] = t + 2e-6
    elif change == "step":
        args[4] = 0.0
    else:
        args[0], args[1] = t[:1], v[:1]
    with pytest.raises(ValueError):
        pll.agreement_pct(*args)


# frequency-locked loop and relock

def test_fll_exponential_and_slew_limits():
    exponential = pll.FllParams(gain=1e7, slew=1e9)
    assert pll.fll_settle_time(exponential, 0.08) == pytest.approx(math.log(16) / 1e7, rel=1e-12)
    slewing = pll.FllParams(gain=1e12, slew=2e5)
    assert pll.fll_settle_time(slewing, 0.08) == pytest.approx(0.075 / 2e5, rel=1e-6)
    assert pll.fll_settle_time(exponential, 0.004) == 0


@pytest.mark.parametrize("start", [0.08, -0.08, 0.01, -0.01])
def test_fll_settle_time_lands_on_the_target(start):
    fll = pll.FllParams(gain=1.5e7, slew=2e5, offset=0.002)
    t = pll.fll_settle_time(fll, start)
    edge = math.copysign(0.005, start)
    assert pll.fll_error(fll, start, t) == pytest.approx(edge, rel=1e-9)
    assert abs(pll.fll_error(fll, start, 0.99 * t)) > 0.005
    assert pll.fll_error(fll, start, 1.0) == pytest.approx(0.002, rel=1e-9)


def test_fll_garbled_input_fails():
    with pytest.raises(ValueError):
        pll.FllParams(gain=-1e7, slew=2e5)
    with pytest.raises(ValueError):
        pll.FllParams(gain=1e7, slew=math.nan)
    with pytest.raises(ValueError):
        pll.fll_settle_time(pll.FllParams(gain=1e7, slew=2e5, offset=0.006), 0.05)


def test_relock_sums_its_steps():
    fll = pll.FllParams(gain=1.5e7, slew=2e5)
    budget = pll.relock_time(PLAN, fll, 0.08, band_step_error=0.064, cycles=400)
    assert budget.hold == pytest.approx(50e-9)
    assert budget.search == pytest.approx(2 * 32 * 4e-9)
    assert budget.handover == pytest.approx(20e-9)
    assert budget.fll == pytest.approx(pll.fll_settle_time(fll, 0.08))
    assert budget.window == pytest.approx(8 * 4e-9 + pll.fll_settle_time(fll, 0.064))
    assert budget.pll == pytest.approx(pll.pll_settle_time(PLAN, 0.005, cycles=400))
    assert budget.total == pytest.approx(budget.hold + budget.search + budget.fll + budget.window
                                         + budget.handover + budget.pll)
    cold = pll.cold_start_time(PLAN, fll, 0.08, bias=0.2e-6, cycles=400)
    assert cold.trim == pytest.approx(6 * 32 * 4e-9) and cold.search == pytest.approx(4 * 32 * 4e-9)
    assert cold.total == pytest.approx(budget.total - budget.window + cold.window + 0.2e-6
                                       + cold.trim + 2 * 32 * 4e-9)


# garbled parameters

@pytest.mark.parametrize("change", [
    {"c1_nominal": -22e-12}, {"c2_nominal": -0.9e-12}, {"r_nominal": math.nan},
    {"icp": 0.0}, {"kvco": math.inf}, {"n": 0}, {"n": 13.5}, {"delay": 5e-9},
    {"cap_scale": -1.0}, {"sampling": "yes"},
])
def test_garbled_parameters_fail(change):
    with pytest.raises(ValueError):
        replace(PLAN, **change)


@pytest.mark.parametrize("f", [[0.0], [-1e6], [math.nan], []])
def test_garbled_frequencies_fail(f):
    with pytest.raises(ValueError):
        pll.open_loop(PLAN, f)
