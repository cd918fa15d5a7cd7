import math
from dataclasses import dataclass
from typing import NamedTuple

import numpy as np
from scipy.linalg import expm
from scipy.optimize import brentq


def _finite(name, value):
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{name} must be finite, got {value}")
    return value


def _positive(name, value):
    value = _finite(name, value)
    if value <= 0:
        raise ValueError(f"{name} must be positive, got {value}")
    return value


def _not_negative(name, value):
    value = _finite(name, value)
    if value < 0:
        raise ValueError(f"{name} must not be negative, got {value}")
    return value


def _count(name, value, least=1):
    if isinstance(value, bool) or int(value) != value or value < least:
        raise ValueError(f"{name} must be a whole number of at least {least}, got {value}")
    return int(value)


@dataclass(frozen=True)
class LoopParams:
    n: int
    icp: float
    kvco: float
    f_ref: float = 250e6
    r_nominal: float = 9e3
    c1_nominal: float = 22e-12
    c2_nominal: float = 0.9e-12
    res_scale: float = 1.0
    cap_scale: float = 1.0
    delay: float = 0.0
    sampling: bool = True

    def __post_init__(self):
        _count("n", self.n)
        for name in ("icp", "kvco", "f_ref", "r_nominal", "c1_nominal", "res_scale", "cap_scale"):
            _positive(name, getattr(self, name))
        _not_negative("c2_nominal", self.c2_nominal)
        _not_negative("delay", self.delay)
        if self.delay >= self.period:
            raise ValueError(f"loop delay {self.delay} s is not shorter than the reference period")
        if not isinstance(self.sampling, bool):
            raise ValueError("sampling must be True or False")

    @property
    def period(self):
        return 1 / self.f_ref

    @property
    def r(self):
        return self.r_nominal * self.res_scale

    @property
    def c1(self):
        return self.c1_nominal * self.cap_scale

    @property
    def c2(self):
        return self.c2_nominal * self.cap_scale

    @property
    def phase_gain(self):
        return self.kvco / (self.n * self.f_ref)


def frequency_to_vctrl(params, frequency_error):
    return _finite("frequency_error", frequency_error) * params.n * params.f_ref / params.kvco


def _frequencies(f):
    f = np.asarray(f, dtype=float)
    if f.size == 0 or not np.all(np.isfinite(f)) or np.any(f <= 0):
        raise ValueError("frequencies must be finite and positive")
    return f


def filter_impedance(params, s):
    r, c1, c2 = params.r, params.c1, params.c2
    return (1 + s * r * c1) / (s * (c1 + c2) + s * s * r * c1 * c2)


def open_loop(params, f):
    s = 2j * np.pi * _frequencies(f)
    gain = params.icp * filter_impedance(params, s) * params.kvco / (params.n * s)
    lag = params.delay + (params.period / 2 if params.sampling else 0.0)
    return gain * np.exp(-s * lag)


def state_space(params):
    # states are the filter voltages and the divided output's time lead theta,
    # with the pump current as input and vctrl = row @ x + feed * current
    r, c1, c2, g = params.r, params.c1, params.c2, params.phase_gain
    if c2 > 0:
        a = np.array([[-1 / (r * c1), 1 / (r * c1), 0],
                      [1 / (r * c2), -1 / (r * c2), 0],
                      [0, g, 0]])
        b = np.array([0, 1 / c2, 0])
        row, feed = np.array([0.0, 1.0, 0.0]), 0.0
    else:
        a = np.array([[0.0, 0.0], [g, 0.0]])
        b = np.array([1 / c1, g * r])
        row, feed = np.array([1.0, 0.0]), r
    return a, b, row, feed


def sampled_open_loop(params, f):
    # charge icp * e lands delay after each sample and theta is read at the next one
    f = _frequencies(f)
    a, b, _, _ = state_space(params)
    period = params.period
    cycle = expm(a * period)
    rest = expm(a * (period - params.delay)) @ b
    identity = np.eye(len(b))
    gain = []
    for z in np.exp(2j * np.pi * f * period):
        gain.append(params.icp * np.linalg.solve(z * identity - cycle, rest)[-1])
    return np.array(gain)


def closed_loop(params, f, transfer=open_loop):
    gain = transfer(params, f)
    return gain / (1 + gain)


def _grid(params):
    return np.geomspace(params.f_ref * 1e-7, params.f_ref / 2, 1401)


class Margins(NamedTuple):
    crossover: float
    phase_margin: float


def margins(params, transfer=open_loop):
    # bracket on the grid
    grid = _grid(params)
    below = np.nonzero(np.abs(transfer(params, grid)) < 1)[0]
    if below.size == 0 or below[0] == 0:
        raise ValueError("no gain crossover below half the reference frequency")
    low, high = grid[below[0] - 1], grid[below[0]]

    def log_gain(log_f):
        return math.log(abs(transfer(params, [math.exp(log_f)])[0]))

    crossover = math.exp(brentq(log_gain, math.log(low), math.log(high), xtol=1e-12))
    phase = np.angle(-transfer(params, [crossover])[0], deg=True)
    return Margins(crossover, float(phase))


def closed_loop_bandwidth(params, transfer=open_loop):
    # highest -3 dB crossing
    grid = _grid(params)
    level = 1 / math.sqrt(2)
    above = np.nonzero(np.abs(closed_loop(params, grid, transfer)) >= level)[0]
    if above.size == 0:
        raise ValueError("closed-loop gain is below -3 dB everywhere")
    if above[-1] == grid.size - 1:
        raise ValueError("closed-loop bandwidth reaches half the reference frequency")
    low, high = grid[above[-1]], grid[above[-1] + 1]

    def excess(log_f):
        return abs(closed_loop(params, [math.exp(log_f)], transfer)[0]) - level

    return math.exp(brentq(excess, math.log(low), math.log(high), xtol=1e-12))


class Spread(NamedTuple):
    bandwidth_min: float
    bandwidth_max: float
    phase_margin_min: float


def spread(cases, transfers=(open_loop, sampled_open_loop)):
    # the half-period lag of the continuous model widens the bandwidth while the
    # exact sampled loop keeps more margin, so each case is judged on both
    bandwidths, phase_margins = [], []
    for params in cases:
        for transfer in transfers:
            bandwidths.append(closed_loop_bandwidth(params, transfer))
            phase_margins.append(margins(params, transfer).phase_margin)
    if not bandwidths:
        raise ValueError("no loop cases to spread over")
    return Spread(min(bandwidths), max(bandwidths), min(phase_margins))


class Loop:
    def __init__(self, params):
        self.params = params
        self.a, self.b, self.row, self.feed = state_space(params)
        size = len(self.b)
        self.augmented = np.zeros((size + 1, size + 1))
        self.augmented[:size, :size] = self.a
        self.augmented[:size, size] = self.b

    def step(self, duration):
        exact = expm(self.augmented * duration)
        return exact[:-1, :-1], exact[:-1, -1]

    def advance(self, x, current, duration):
        transition, forcing = self.step(duration)
        return transition @ x + forcing * current

    def vctrl(self, x, current):
        return float(self.row @ x + self.feed * current)

    def feedback_edge(self, start, x, current, edge):
        # newton on t + theta(t) = edge
        t = edge - x[-1]
        for _ in range(50):
            state = self.advance(x, current, t - start)
            residual = t + state[-1] - edge
            if abs(residual) < 1e-18:
                return t
            t -= residual / (1 + self.params.phase_gain * self.vctrl(state, current))
        raise ValueError(f"feedback edge near {edge} s not found")


@dataclass(frozen=True)
class StepResponse:
    cycle_time: np.ndarray
    phase_error: np.ndarray
    time: np.ndarray
    vctrl: np.ndarray
    edge_vctrl: np.ndarray = None


def step_response(params, vctrl_step=0.0, phase_error=0.0, cycles=500, points_per_cycle=16,
                  vctrl_lock=0.0, integrator_step=None):
    vctrl_step = _finite("vctrl_step", vctrl_step)
    phase_error = _finite("phase_error", phase_error)
    vctrl_lock = _finite("vctrl_lock", vctrl_lock)
    if integrator_step is None:
        integrator_step = vctrl_step
    integrator_step = _finite("integrator_step", integrator_step)
    if params.c2 == 0 and integrator_step != vctrl_step:
        raise ValueError("without C2 the integrator is vctrl and can't start apart from it")
    cycles = _count("cycles", cycles)
    points_per_cycle = _count("points_per_cycle", points_per_cycle)
    period, delay, icp = params.period, params.delay, params.icp
    if abs(phase_error) >= period - delay:
        raise ValueError("starting phase error beyond the PFD's range")
    loop = Loop(params)

    # initial state
    x = np.zeros(len(loop.b))
    x[:-1] = vctrl_step
    x[0] = integrator_step
    x[-1] = -phase_error
    if phase_error > 0:
        # the ring runs on, and the first up pulse can start, before that edge
        early = loop.advance(x, 0.0, min(delay, phase_error))
        early = loop.advance(early, icp, max(0.0, phase_error - delay))
        x[-1] -= early[-1] + phase_error
    t = min(0.0, phase_error)
    times, volts = [t], [loop.vctrl(x, 0.0)]

    def run(x, t, stop, current):
        duration = stop - t
        if duration <= 0:
            return x, t
        if loop.feed and current:
            times.append(t)
            volts.append(loop.vctrl(x, current))
        points = max(1, math.ceil(points_per_cycle * duration / period)) if current == 0 else 1
        transition, forcing = loop.step(duration / points)
        for moment in np.linspace(t, stop, points + 1)[1:]:
            x = transition @ x + forcing * current
            times.append(moment)
            volts.append(loop.vctrl(x, current))
        if loop.feed and current:
            times.append(stop)
            volts.append(loop.vctrl(x, 0.0))
        return x, stop

    errors = np.empty(cycles)
    sampled = np.empty(cycles)
    for k in range(cycles):
        edge = k * period

        # feedback edge
        feedback = loop.feedback_edge(t, x, 0.0, edge)
        if feedback < t - 1e-15:
            raise ValueError(f"cycle {k}: feedback edge inside the previous pump pulse")

        # vctrl at the cycle's first edge, before its pump pulse
        x, t = run(x, t, min(edge, feedback), 0.0)
        sampled[k] = loop.vctrl(x, 0.0)

        if feedback > edge + delay:
            x, t = run(x, t, edge + delay, 0.0)
            feedback = loop.feedback_edge(t, x, icp, edge)
        if feedback >= edge + period:
            raise ValueError(f"cycle {k}: phase error beyond one reference period")

        # pump pulse
        errors[k] = feedback - edge
        current = icp if feedback > edge else -icp
        x, t = run(x, t, min(edge, feedback) + delay, 0.0)
        x, t = run(x, t, max(edge, feedback) + delay, current)

    # rest of the last cycle
    x, t = run(x, t, cycles * period, 0.0)
    return StepResponse(np.arange(cycles) * period, errors, np.array(times),
                        np.array(volts) + vctrl_lock, sampled + vctrl_lock)


def settle_time(phase_error, threshold=10e-12, period=1 / 250e6, hold=20):
    phase_error = np.asarray(phase_error, dtype=float)
    threshold = _positive("threshold", threshold)
    period = _positive("period", period)
    hold = _count("hold", hold)
    if phase_error.ndim != 1 or phase_error.size == 0:
        raise ValueError("phase error must be a non-empty series")
    if not np.all(np.isfinite(phase_error)):
        raise ValueError("phase error series holds a non-finite sample")
    outside = np.nonzero(np.abs(phase_error) >= threshold)[0]
    first = outside[-1] + 1 if outside.size else 0
    if phase_error.size - first < hold:
        raise ValueError(f"phase error does not stay under {threshold} s for {hold} cycles")
    return first * period


def _series(name, values):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2:
        raise ValueError(f"{name} must be a series of at least two samples")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name} holds a non-finite sample")
    return values


def agreement_pct(t_model, v_model, t_tran, v_tran, step):
    t_model, v_model = _series("t_model", t_model), _series("v_model", v_model)
    t_tran, v_tran = _series("t_tran", t_tran), _series("v_tran", v_tran)
    step = _finite("step", step)
    if step == 0:
        raise ValueError("step must not be zero")
    if t_model.size != v_model.size or t_tran.size != v_tran.size:
        raise ValueError("time and voltage series differ in length")
    if np.any(np.diff(t_model) < 0) or np.any(np.diff(t_tran) < 0):
        raise ValueError("time runs backwards")
    start, stop = max(t_model[0], t_tran[0]), min(t_model[-1], t_tran[-1])
    if stop <= start:
        raise ValueError("model and transistor runs do not overlap in time")

    # common time grid
    grid = np.union1d(t_model, t_tran)
    grid = np.union1d(grid[(grid >= start) & (grid <= stop)], [start, stop])
    difference = np.interp(grid, t_model, v_model) - np.interp(grid, t_tran, v_tran)
    return float(100 * np.max(np.abs(difference)) / abs(step))


@dataclass(frozen=True)
class FllParams:
    gain: float
    slew: float
    offset: float = 0.0

    def __post_init__(self):
        _positive("gain", self.gain)
        _positive("slew", self.slew)
        _finite("offset", self.offset)


def fll_error(fll, start_error, t):
    start_error = _finite("start_error", start_error)
    t = np.asarray(t, dtype=float)
    if not np.all(np.isfinite(t)) or np.any(t < 0):
        raise ValueError("times must be finite and not negative")
    distance = start_error - fll.offset
    knee = fll.slew / fll.gain
    slewing = max(0.0, (abs(distance) - knee) / fll.slew)
    linear = abs(distance) - fll.slew * t
    settling = min(abs(distance), knee) * np.exp(-fll.gain * np.maximum(t - slewing, 0.0))
    return fll.offset + math.copysign(1.0, distance) * np.where(t < slewing, linear, settling)


def fll_settle_time(fll, start_error, target=0.005):
    start_error = _finite("start_error", start_error)
    target = _positive("target", target)
    if abs(start_error) <= target:
        return 0.0
    if abs(fll.offset) >= target:
        raise ValueError(f"FLL offset {fll.offset} is not inside the target {target}")
    distance = abs(start_error - fll.offset)
    remaining = abs(math.copysign(target, start_error) - fll.offset)
    knee = fll.slew / fll.gain
    time = 0.0
    if distance > knee:
        slewed = max(knee, remaining)
        time += (distance - slewed) / fll.slew
        distance = slewed
    if distance > remaining:
        time += math.log(distance / remaining) / fll.gain
    return time


def pll_settle_time(params, frequency_error, phase_error=0.0, threshold=10e-12, cycles=1000):
    worst = 0.0
    for frequency_sign in (1, -1):
        step = frequency_to_vctrl(params, frequency_sign * frequency_error)
        for phase_sign in (1, -1) if phase_error else (1,):
            response = step_response(params, step, phase_sign * phase_error, cycles)
            worst = max(worst, settle_time(response.phase_error, threshold, params.period))
    return worst


@dataclass(frozen=True)
class RelockBudget:
    hold: float
    search: float
    fll: float
    window: float
    handover: float
    pll: float
    bias: float = 0.0
    trim: float = 0.0

    @property
    def total(self):
        return (self.bias + self.trim + self.hold + self.search + self.fll + self.window
                + self.handover + self.pll)


def relock_time(params, fll, search_error, band_step_error=0.0, hold=50e-9, reads=2,
                read_cycles=32, window_cycles=4, handover_cycles=5, residue=0.005,
                phase_error=0.0, threshold=10e-12, bias=0.0, trim_reads=0, cycles=1000):
    period = params.period
    window = _count("window_cycles", window_cycles) * period
    if _finite("band_step_error", band_step_error):
        window += fll_settle_time(fll, band_step_error, residue) + window_cycles * period
    read = _count("read_cycles", read_cycles) * period
    return RelockBudget(
        hold=_not_negative("hold", hold),
        search=_count("reads", reads, 0) * read,
        fll=fll_settle_time(fll, search_error, residue),
        window=window,
        handover=_count("handover_cycles", handover_cycles, 0) * period,
        pll=pll_settle_time(params, residue, phase_error, threshold, cycles),
        bias=_not_negative("bias", bias),
        trim=_count("trim_reads", trim_reads, 0) * read,
    )


def cold_start_time(params, fll, search_error, bias, trim_reads=6, reads=4, **options):
    return relock_time(params, fll, search_error, bias=bias, trim_reads=trim_reads, reads=reads,
                       **options)
