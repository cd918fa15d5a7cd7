"""Frequency and swing of the ring after power-up, from benches/vco/power_up.sp."""

import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from edges import WaveformError, checked_waveform, read_wrdata  # noqa: E402
from spice_run import SimulationError, device_points  # noqa: E402

# a cycle counts once the difference has passed a tenth of the supply on each side
HYSTERESIS = 0.1
LOG_VALUE = r"^\s*{}\s*=\s*(\S+)\s*$"


def log_value(text, name):
    found = re.findall(LOG_VALUE.format(name), text, re.MULTILINE)
    if len(found) != 1:
        raise SimulationError(f"the log has no single {name} line")
    try:
        return float(found[0])
    except ValueError:
        raise SimulationError(f"{name} is not a number: {found[0]}") from None


def rising_crossings(time, difference, threshold):
    """Times at which the difference rises through zero after it was below -threshold."""
    time, difference = checked_waveform(time, difference)
    crossings = []
    armed = False
    for k in range(1, time.size):
        if difference[k] < -threshold:
            armed = True
        elif armed and difference[k - 1] < 0 <= difference[k]:
            t0, t1 = time[k - 1], time[k]
            v0, v1 = difference[k - 1], difference[k]
            crossings.append(t0 - v0 * (t1 - t0) / (v1 - v0))
            armed = False
    return np.array(crossings)


def figures(time, difference, vdd):
    """Frequency in GHz over the whole cycles of the window, and the differential peak-to-peak
    as a share of the supply. A ring that makes fewer than two cycles reads 0 GHz."""
    if not np.isfinite(vdd) or vdd <= 0:
        raise WaveformError(f"supply {vdd} is not positive")
    crossings = rising_crossings(time, difference, HYSTERESIS * vdd)
    if crossings.size < 3:
        frequency = 0.0
    else:
        frequency = (crossings.size - 1) / (crossings[-1] - crossings[0]) / 1e9
    difference = np.asarray(difference, dtype=float)
    return frequency, float(difference.max() - difference.min()) / vdd


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        text = (folder / "run.log").read_text()
        reached = log_value(text, "stop_reached")
        stop = log_value(text, "tstop_set")
        vdd = float(os.environ["SIGNOFF_VDD"])
        if reached < stop * (1 - 1e-9):
            raise SimulationError(f"the run stopped at {reached:.4e} s, short of {stop:.4e} s")
        time, (difference,) = read_wrdata(folder / "power_up_wave.txt", 1)
        if time[-1] < stop * (1 - 1e-9):
            raise WaveformError(f"the waveform ends at {time[-1]:.4e} s, short of {stop:.4e} s")
        frequency, swing = figures(time, difference, vdd)
        cost = device_points(text)
    except (KeyError, ValueError, OSError, SimulationError, WaveformError) as error:
        print(f"power-up: {error}", file=sys.stderr)
        return 1
    print(f"ring_frequency_ghz = {frequency:.4f}")
    print(f"ring_swing = {swing:.4f}")
    print(f"device_points = {cost:.4e}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
