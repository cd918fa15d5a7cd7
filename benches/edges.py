"""Edge times, phase error and cycle counts from simulated waveforms."""

import numpy as np


class WaveformError(ValueError):
    pass


def read_wrdata(path, columns):
    """Read an ngspice wrdata file of `columns` vectors (time, value pairs)."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise WaveformError(f"cannot read {path}: {error}") from None
    if data.shape[1] != 2 * columns or data.shape[0] < 2:
        raise WaveformError(f"{path}: expected {columns} vectors, got shape {data.shape}")
    time = data[:, 0]
    values = [data[:, 2 * k + 1] for k in range(columns)]
    return time, values


def checked_waveform(time, value):
    """Time and value as float arrays of one equal length, finite, with time never falling."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.ndim != 1 or time.size < 2:
        raise WaveformError("time and value must be equal one-dimensional arrays")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(value)):
        raise WaveformError("waveform holds a non-finite sample")
    if np.any(np.diff(time) < 0):
        raise WaveformError("time runs backwards")
    return time, value


def rising_edges(time, value, threshold):
    """Times at which value rises through threshold, interpolated linearly."""
    time, value = checked_waveform(time, value)
    below = value[:-1] < threshold
    above = value[1:] >= threshold
    index = np.nonzero(below & above)[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def _edge_times(name, values):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise WaveformError(f"no {name} edges")
    if not np.all(np.isfinite(values)):
        raise WaveformError(f"{name} edges hold a non-finite time")
    if np.any(np.diff(values) <= 0):
        raise WaveformError(f"{name} edges are not in order")
    return values


def phase_errors(reference, feedback, period):
    """Each feedback edge minus its own reference edge, paired one to one in order.

    Positive means the feedback edge is late. Unequal counts, or a pair half a period or
    more apart, mean a missing, extra or slipped edge, and fail.
    """
    reference = _edge_times("reference", reference)
    feedback = _edge_times("feedback", feedback)
    if not np.isfinite(period) or period <= 0:
        raise WaveformError(f"period {period} is not positive")
    if reference.size != feedback.size:
        raise WaveformError(f"{reference.size} reference edges against "
                            f"{feedback.size} feedback edges")
    errors = feedback - reference
    apart = np.nonzero(np.abs(errors) >= period / 2)[0]
    if apart.size:
        k = apart[0]
        raise WaveformError(f"feedback edge {k} lies {errors[k]:.4e} s from its reference edge, "
                            "half a period or more")
    return errors


def peak_to_peak(values, last):
    values = np.asarray(values, dtype=float)
    if values.size < last:
        raise WaveformError(f"{values.size} values, {last} needed")
    tail = values[-last:]
    return float(tail.max() - tail.min())


def count_errors(clock_edges, divided_edges, ratio):
    """Divided periods whose count of clock edges differs from ratio."""
    clock_edges = np.asarray(clock_edges, dtype=float)
    divided_edges = np.asarray(divided_edges, dtype=float)
    if divided_edges.size < 2:
        raise WaveformError("fewer than two divided edges")
    errors = 0
    for start, end in zip(divided_edges[:-1], divided_edges[1:]):
        count = np.count_nonzero((clock_edges > start) & (clock_edges <= end))
        if count != ratio:
            errors += 1
    return errors
