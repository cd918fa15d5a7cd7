"""Arithmetic of the loop bench, kept apart from its decks."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import band_choice  # noqa: E402


class FigureError(ValueError):
    pass


def _series(name, values, least=1):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < least:
        raise FigureError(f"{name}: {least} or more values needed, got shape {values.shape}")
    if not np.all(np.isfinite(values)):
        raise FigureError(f"{name} holds a non-finite value")
    return values


def _number(name, value):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise FigureError(f"{name} is not a number: {value!r}") from None
    if not np.isfinite(value):
        raise FigureError(f"{name} is not finite")
    return value


# band and lock voltage

def band_fit(points, frequencies, target):
    """Quadratic through three window points; lock voltage and gain at the target.

    Returns f0, k1, k2 about the middle point (frequency = f0 + k1 dv + k2 dv^2),
    the lock voltage and the ring's gain there.
    """
    points = _series("points", points, 3)
    frequencies = _series("frequencies", frequencies, 3)
    target = _number("target", target)
    try:
        centre, k2, k1, f0 = band_choice.quadratic(points, frequencies, 1.0)
        vlock, kvco = band_choice.lock_point(points, frequencies, target, 1.0)
    except ValueError as error:
        raise FigureError(str(error)) from None
    return {"centre": centre, "f0": f0, "k1": k1, "k2": k2, "vlock": vlock, "kvco": kvco}


# edges and phase

def expect_edges(found, count, name):
    found = np.asarray(found, dtype=float)
    if found.ndim != 1 or found.size != count:
        raise FigureError(f"{name}: {found.size} edges, {count} expected")
    return found


def first_divided_edge(edges, release, window, spacing):
    """First feedback edge within `window` after the divider's release.

    A second edge in the window must lie one divided period (`spacing`) after the first, to
    within an eighth of it; any other count or spacing means a divider that counts wrong.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1:
        raise FigureError("feedback edges must be a series")
    if not np.all(np.isfinite(edges)):
        raise FigureError("feedback edges hold a non-finite time")
    if np.any(np.diff(edges) <= 0):
        raise FigureError("feedback edges are not in order")
    release, window, spacing = (_number(name, value) for name, value in
                                (("release", release), ("window", window), ("spacing", spacing)))
    if window <= 0 or spacing <= 0:
        raise FigureError("window and spacing must be positive")
    found = edges[(edges > release) & (edges <= release + window)]
    if found.size == 0:
        raise FigureError(f"no feedback edge within {window:.3e} s of the release")
    if np.any(np.abs(np.diff(found) - spacing) > spacing / 8):
        raise FigureError(f"{found.size} feedback edges after the release, apart by "
                          f"{np.diff(found)} s against one divided period of {spacing:.3e} s")
    return float(found[0])


def aimed_start(error, aim, tolerance):
    """A run's first phase error must lie within `tolerance` of the error it was started with."""
    error = _number("start error", error)
    aim = _number("aim", aim)
    if not abs(error - aim) <= _number("tolerance", tolerance):
        raise FigureError(f"run starts {error:.3e} s off against the {aim:.3e} s aimed at")
    return error


def edge_frequency(edges):
    """Mean frequency of a run of rising edges."""
    edges = _series("edges", edges, 2)
    if np.any(np.diff(edges) <= 0):
        raise FigureError("edges are not in order")
    return (edges.size - 1) / (edges[-1] - edges[0])


def wander(errors, last):
    """Peak-to-peak phase error over the last cycles."""
    errors = _series("phase errors", errors, 1)
    if errors.size < last:
        raise FigureError(f"{errors.size} phase errors, {last} needed")
    tail = errors[-last:]
    return float(tail.max() - tail.min())


def static_error(errors, last):
    errors = _series("phase errors", errors, 1)
    if errors.size < last:
        raise FigureError(f"{errors.size} phase errors, {last} needed")
    return float(np.mean(errors[-last:]))


def start_error(errors):
    return abs(float(_series("phase errors", errors, 1)[0]))


# correction sign

def late_and_early(late_start, early_start):
    """The late run must start with the feedback late, the early run with it early."""
    late_start = _number("late start", late_start)
    early_start = _number("early start", early_start)
    if not late_start > 0 > early_start:
        raise FigureError(f"late run starts at {late_start:.3e} s and early run at "
                          f"{early_start:.3e} s: late and early swapped or not apart")
    return late_start, early_start


def wrong_sign(start, moved):
    """A late feedback edge must raise the charge on C1, an early one lower it."""
    start = _number("start error", start)
    moved = _number("C1 move", moved)
    if start == 0:
        raise FigureError("a run that starts with no phase error has no sign to check")
    return int(np.sign(moved) != np.sign(start))


def filter_charge(time, integrator, vctrl, c1, c2, start, end):
    """Charge that entered the filter between start and end, from both capacitor voltages."""
    time = _series("time", time, 2)
    integrator = _series("C1 voltage", integrator, 2)
    vctrl = _series("vctrl", vctrl, 2)
    if not time.size == integrator.size == vctrl.size:
        raise FigureError("time and voltages differ in length")
    if not time[0] <= start < end <= time[-1]:
        raise FigureError(f"window {start:.3e} to {end:.3e} s outside the run")
    c1, c2 = _number("C1", c1), _number("C2", c2)
    if c1 <= 0 or c2 < 0:
        raise FigureError("filter capacitors must be positive")

    def moved(values):
        return float(np.interp(end, time, values) - np.interp(start, time, values))
    return c1 * moved(integrator) + c2 * moved(vctrl)


# starting state of the model

def filter_start(time, vctrl, integrator, reference, feedback, lead):
    """vctrl and C1 at `lead` before the first edge of either input, before any pump pulse."""
    time = _series("time", time, 2)
    vctrl = _series("vctrl", vctrl, 2)
    integrator = _series("C1 voltage", integrator, 2)
    if not time.size == vctrl.size == integrator.size:
        raise FigureError("time and voltages differ in length")
    if np.any(np.diff(time) < 0):
        raise FigureError("time runs backwards")
    first = min(_series("reference edges", reference)[0], _series("feedback edges", feedback)[0])
    instant = first - _number("lead", lead)
    if not time[0] <= instant <= time[-1]:
        raise FigureError(f"start {instant:.3e} s lies outside the run")
    return float(np.interp(instant, time, vctrl)), float(np.interp(instant, time, integrator))


def edge_samples(time, values, reference, feedback, lead):
    """A waveform at `lead` before the first edge of each cycle, before that cycle's pump pulse.

    The k-th reference edge is paired with the k-th feedback edge, as in the phase error.
    """
    time = _series("time", time, 2)
    values = _series("waveform", values, 2)
    if time.size != values.size:
        raise FigureError("time and waveform differ in length")
    if np.any(np.diff(time) < 0):
        raise FigureError("time runs backwards")
    reference = _series("reference edges", reference)
    feedback = _series("feedback edges", feedback)
    if reference.size != feedback.size:
        raise FigureError(f"{reference.size} reference edges against {feedback.size} feedback edges")
    instants = np.minimum(reference, feedback) - _number("lead", lead)
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise FigureError("a cycle's first edge lies outside the run")
    return np.interp(instants, time, values)


def loop_delay(references, rises, span):
    """Mean time from each reference edge to the next rise of the detector's up output.

    A reference edge with no rise within `span` after it fails.
    """
    references = _series("reference edges", references)
    rises = _series("up rises", rises)
    span = _number("span", span)
    delays = []
    for edge in references:
        later = rises[rises >= edge]
        if later.size == 0 or later[0] - edge > span:
            raise FigureError(f"no rise of up within {span:.3e} s of the reference edge at {edge:.4e} s")
        delays.append(later[0] - edge)
    return float(np.mean(delays))


def fit_offset(clock, time, vctrl, window, vlock, kvco, target):
    """Control voltage error of the fit over a free-running window.

    The voltage at which the fitted ring runs as fast as the clock did, less the mean vctrl there.
    """
    clock = _series("clock edges", clock)
    try:
        start, end = (_number("window", edge) for edge in window)
    except (TypeError, ValueError):
        raise FigureError(f"window is not a start and an end: {window!r}") from None
    free = clock[(clock > start) & (clock < end)]
    if free.size < 2:
        raise FigureError(f"{free.size} clock edges between {start:.3e} and {end:.3e} s")
    kvco = _number("ring gain", kvco)
    if kvco <= 0:
        raise FigureError("ring gain must be positive")
    equivalent = _number("vlock", vlock) + (edge_frequency(free) - _number("target", target)) / kvco
    return equivalent - window_mean(time, vctrl, free[0], free[-1])


# power

def window_mean(time, values, start, end):
    """Time average of a waveform between start and end."""
    time = _series("time", time, 2)
    values = _series("waveform", values, 2)
    if time.size != values.size:
        raise FigureError("time and waveform differ in length")
    if np.any(np.diff(time) < 0):
        raise FigureError("time runs backwards")
    if not time[0] <= start < end <= time[-1]:
        raise FigureError(f"window {start:.3e} to {end:.3e} s outside the run")
    inside = (time > start) & (time < end)
    grid = np.concatenate(([start], time[inside], [end]))
    samples = np.interp(grid, time, values)
    return float(np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(grid)) / (end - start))


def power(time, current, vdd, start, end):
    """Mean supply power between start and end, from the current into the supply source."""
    vdd = _number("vdd", vdd)
    return -window_mean(time, current, start, end) * vdd


# model against transistors

def agreement_pct(model_errors, measured_errors):
    """Worst gap in phase error between model and run, as a share of the run's peak error."""
    model_errors = _series("model phase errors", model_errors, 2)
    measured_errors = _series("measured phase errors", measured_errors, 2)
    if model_errors.size != measured_errors.size:
        raise FigureError(f"{model_errors.size} model cycles against "
                          f"{measured_errors.size} measured")
    peak = np.max(np.abs(measured_errors))
    if peak == 0:
        raise FigureError("the run has no phase error to compare")
    return float(100 * np.max(np.abs(model_errors - measured_errors)) / peak)


def drift_per_volt(kvco, ratio, fref):
    """Drift of the feedback edge over one reference cycle for each volt of vctrl off lock."""
    kvco, ratio, fref = (_number(name, value) for name, value in
                         (("ring gain", kvco), ("ratio", ratio), ("fref", fref)))
    if kvco <= 0 or ratio <= 0 or fref <= 0:
        raise FigureError("ring gain, ratio and reference frequency must be positive")
    return kvco / (ratio * fref ** 2)


def state_agreement_pct(model_errors, measured_errors, model_vctrl, measured_vctrl, drift):
    """Worst gap between model and run, as a share of the run's peak phase error.

    The gap is taken in phase error at every reference edge and in vctrl before every cycle's
    pump pulse; a vctrl gap counts as the drift that it gives the feedback edge over one cycle.
    """
    phase = agreement_pct(model_errors, measured_errors)
    model_vctrl = _series("model vctrl", model_vctrl, 2)
    measured_vctrl = _series("measured vctrl", measured_vctrl, 2)
    if not model_vctrl.size == measured_vctrl.size == np.size(measured_errors):
        raise FigureError(f"{model_vctrl.size} model and {measured_vctrl.size} measured vctrl "
                          f"samples against {np.size(measured_errors)} cycles")
    drift = _number("drift", drift)
    if drift <= 0:
        raise FigureError("drift per volt must be positive")
    peak = np.max(np.abs(measured_errors))
    vctrl = 100 * drift * np.max(np.abs(model_vctrl - measured_vctrl)) / peak
    return float(max(phase, vctrl))
