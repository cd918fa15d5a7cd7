"""The sequencer's rules: the band_range pick at cold start, then the band search at mid-supply and
the window check."""

from dataclasses import dataclass, field

import numpy as np

BANDS = 16
SEARCH_LEVEL = 0.50
WINDOW_CHECK = (0.40, 0.60)
TUNING_WINDOW = (0.30, 0.70)

# band_range: eight settings of the whole ring current, about 20% apart
SETTINGS = 8
REFERENCE = 250e6
PICK_RATIO = 20
CHECK_RATIO = 13
PICK_FAST = PICK_RATIO * REFERENCE
CHECK_SLOW = CHECK_RATIO * REFERENCE


class BandError(ValueError):
    """The window check asks for a band beyond 0 or 15, which the logic flags as cal_err."""


class RangeError(BandError):
    """The band_range pick leaves band 0 too fast at mid-supply, which the logic flags as cal_err."""


@dataclass
class RangePick:
    setting: int
    reads: list
    band0: float

    @property
    def verified(self):
        """True when the picked setting's band 15 was itself read fast."""
        return any(trial == self.setting and frequency > PICK_FAST for trial, frequency in self.reads)


@dataclass
class Choice:
    search_band: int
    band: int
    steps: list = field(default_factory=list)
    inside: bool = True

    @property
    def candidates(self):
        """The search's band and the one above, where the window check can move it."""
        return sorted({self.search_band, min(self.search_band + 1, BANDS - 1)})


def _frequency(frequency, band, level):
    value = float(frequency(band, level))
    if not np.isfinite(value) or value <= 0:
        raise ValueError(f"band {band} at {level} VDD: frequency {value!r} is not a positive number")
    return value


def pick_range(frequency, settings=SETTINGS):
    """The lowest band_range setting whose band 15 at mid-supply reads faster than 20 x fref.

    `frequency(setting, band, level)` gives the ring's frequency at `level` times VDD. The search
    is binary, one read a bit, and where no read is fast it ends on the highest setting unread,
    as the logic does; the window check catches such a die later. Band 0 at mid-supply on the
    picked setting must then read slower than 13 x fref, else RangeError.
    """
    if settings < 2 or settings & (settings - 1):
        raise ValueError(f"{settings} settings is not a power of two")
    setting = 0
    reads = []
    for bit in reversed([1 << k for k in range(settings.bit_length() - 1)]):
        trial = setting + bit - 1
        read = float(frequency(trial, BANDS - 1, SEARCH_LEVEL))
        if not np.isfinite(read) or read <= 0:
            raise ValueError(f"setting {trial}, band {BANDS - 1}: frequency {read!r} is not a positive number")
        reads.append((trial, read))
        if read <= PICK_FAST:
            setting += bit
    band0 = float(frequency(setting, 0, SEARCH_LEVEL))
    if not np.isfinite(band0) or band0 <= 0:
        raise ValueError(f"setting {setting}, band 0: frequency {band0!r} is not a positive number")
    if band0 >= CHECK_SLOW:
        raise RangeError(f"band 0 reads {band0:.4e} Hz at mid-supply on setting {setting}, "
                         f"not below {CHECK_SLOW:.4e} Hz")
    return RangePick(setting, reads, band0)


def search(frequency, target, bands=BANDS):
    """Highest band whose mid-supply frequency is at or below the target; band 0 if none is.

    `frequency(band, level)` gives the ring's frequency at `level` times VDD.
    """
    band = 0
    for bit in reversed([1 << k for k in range(bands.bit_length() - 1)]):
        if _frequency(frequency, band | bit, SEARCH_LEVEL) <= target:
            band |= bit
    return band


def choose(frequency, target, bands=BANDS, start=None):
    """The band that the sequencer keeps for a target: the search, then the window check.

    `start`, where given, stands in for the search's result (a band stored from an earlier
    lock), which only a stale start can leave below 0.40 VDD.

    Below 0.40 VDD the band steps down, above 0.60 VDD up, and the check repeats in the same
    direction until the lock lies inside. It never steps back to the band it has just left, so
    a lock that leaves 0.40 to 0.60 VDD after a step stays where it is (`inside` false). A step
    beyond band 0 or the last band raises BandError.
    """
    if start is None:
        start = search(frequency, target, bands)
    elif not 0 <= start < bands:
        raise ValueError(f"start band {start} is not a band")
    band = start
    steps = []
    while True:
        if _frequency(frequency, band, WINDOW_CHECK[0]) > target:
            side = -1
        elif _frequency(frequency, band, WINDOW_CHECK[1]) < target:
            side = 1
        else:
            return Choice(start, band, steps, True)
        if steps and side != steps[-1]:
            return Choice(start, band, steps, False)
        if not 0 <= band + side < bands:
            raise BandError(f"the window check asks for band {band + side} for {target:.4e} Hz")
        band += side
        steps.append(side)


def quadratic(levels, frequencies, vdd):
    """Quadratic through three tuning points about the middle one, frequency = c + b dv + a dv^2.

    `levels` are shares of VDD. Returns the middle point's voltage and a, b, c.
    """
    levels = np.asarray(levels, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if levels.shape != (3,) or frequencies.shape != (3,):
        raise ValueError("three tuning points and three frequencies are needed")
    if not np.all(np.isfinite(levels)) or not np.all(np.isfinite(frequencies)) or not vdd > 0:
        raise ValueError("tuning point, frequency or supply is not finite")
    if np.any(np.diff(levels) <= 0) or np.any(np.diff(frequencies) <= 0):
        raise ValueError(f"frequency does not rise with vctrl: {frequencies}")
    volts = levels * vdd
    a, b, c = np.polyfit(volts - volts[1], frequencies, 2)
    return volts[1], a, b, c


def ring_gains(levels, frequencies, vdd):
    """Ring gain in Hz/V at each of three tuning points, from the quadratic through them."""
    centre, a, b, _ = quadratic(levels, frequencies, vdd)
    gains = [2 * a * (level * vdd - centre) + b for level in levels]
    if min(gains) <= 0:
        raise ValueError("ring gain is not positive at a tuning point")
    return gains


def lock_point(levels, frequencies, target, vdd):
    """Lock voltage and ring gain on one band, from a quadratic through three tuning points.

    `levels` are shares of VDD. The target must lie within the frequencies at the outer points.
    Returns (vctrl, gain in Hz/V).
    """
    levels = np.asarray(levels, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    centre, a, b, c = quadratic(levels, frequencies, vdd)
    if not frequencies[0] <= target <= frequencies[-1]:
        raise ValueError(f"{target:.4e} Hz lies outside {frequencies[0]:.4e} to {frequencies[-1]:.4e} Hz")

    low, high = levels[0] * vdd - centre, levels[-1] * vdd - centre
    roots = np.roots([a, b, c - target]) if a else np.array([(target - c) / b])
    found = [r.real for r in np.atleast_1d(roots)
             if abs(r.imag) < 1e-12 and low - 1e-12 <= r.real <= high + 1e-12]
    if len(found) != 1:
        raise ValueError("no single lock voltage between the tuning points")
    offset = found[0]
    gain = 2 * a * offset + b
    if gain <= 0:
        raise ValueError("ring gain is not positive at the lock voltage")
    return centre + offset, gain


def window_half(vctrl, vdd):
    """0 below mid-supply, 1 at or above it: the monitor's comparator at 0.50 VDD."""
    return int(vctrl >= SEARCH_LEVEL * vdd)
