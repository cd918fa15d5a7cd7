"""Jitter of the ring's bias noise after the loop, from a .noise spectrum."""

import math

import numpy as np

BAND = (10e3, 100e6)
CLOSED_LOOP_BANDWIDTH = 6e6
LOOP_ZERO = 0.8e6
LOOP_POLE = 20e6
GRID_POINTS = 4000


class NoiseDataError(ValueError):
    pass


def open_loop(frequency, gain, zero=LOOP_ZERO, pole=LOOP_POLE):
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    return gain * (1 + s / (2 * math.pi * zero)) / (s * s * (1 + s / (2 * math.pi * pole)))


def loop_gain_for(bandwidth=CLOSED_LOOP_BANDWIDTH, zero=LOOP_ZERO, pole=LOOP_POLE):
    """Gain of the type-II loop whose closed-loop response is 3 dB down at `bandwidth`."""

    def closed(gain):
        g = open_loop(bandwidth, gain, zero, pole)
        return abs(g / (1 + g))

    low, high = 1e6, 1e20
    for _ in range(200):
        middle = math.sqrt(low * high)
        if closed(middle) < 1 / math.sqrt(2):
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def type2_highpass(bandwidth=CLOSED_LOOP_BANDWIDTH, zero=LOOP_ZERO, pole=LOOP_POLE):
    """|1/(1 + G)|^2 of the loop, the shaping of noise that enters at the ring."""
    gain = loop_gain_for(bandwidth, zero, pole)

    def shaping(frequency):
        g = open_loop(frequency, gain, zero, pole)
        return np.abs(1 / (1 + g)) ** 2

    return shaping


def check_spectrum(frequency, density):
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or len(frequency) < 2:
        raise NoiseDataError("noise data must be two columns of equal length")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise NoiseDataError("noise data holds a value that is not a number")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise NoiseDataError("noise frequencies must rise from above zero")
    if np.any(density <= 0):
        raise NoiseDataError("noise density must be above zero")
    return frequency, density


def phase_jitter(frequency, current_density, current, sensitivity, carrier,
                 band=BAND, shaping=None):
    """RMS jitter in seconds over `band`.

    `current_density` is a one-sided current noise in A/sqrt(Hz), `current` the ring's
    current and `sensitivity` the ring's df/f for a unit dI/I.
    """
    frequency, density = check_spectrum(frequency, current_density)
    if current <= 0 or carrier <= 0 or sensitivity <= 0:
        raise NoiseDataError("current, carrier and sensitivity must be above zero")
    low, high = band
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise NoiseDataError(
            f"noise data span {frequency[0]:.3g} to {frequency[-1]:.3g} Hz, short of the band")
    shaping = type2_highpass() if shaping is None else shaping

    # spectrum interpolated on a log grid, in log-log
    grid = np.geomspace(low, high, GRID_POINTS)
    relative = np.exp(np.interp(np.log(grid), np.log(frequency), 2 * np.log(density / current)))
    frequency_noise = (sensitivity * carrier) ** 2 * relative
    phase = frequency_noise / grid ** 2 * shaping(grid)
    variance = np.trapezoid(phase, grid)
    return math.sqrt(variance) / (2 * math.pi * carrier)


def read_spectrum(path):
    """Frequency and density columns that ngspice's wrdata writes."""
    try:
        lines = open(path).read().split("\n")
    except OSError as error:
        raise NoiseDataError(f"no noise data: {error}") from None
    rows = []
    for line in lines:
        words = line.split()
        if not words:
            continue
        if len(words) != 2:
            raise NoiseDataError(f"noise data line not understood: {line.strip()}")
        try:
            rows.append((float(words[0]), float(words[1])))
        except ValueError:
            raise NoiseDataError(f"noise data line not understood: {line.strip()}") from None
    if len(rows) < 2:
        raise NoiseDataError(f"{path} holds no noise spectrum")
    frequency, density = zip(*rows)
    return check_spectrum(frequency, density)
