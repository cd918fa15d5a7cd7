"""Window monitor on C1's node: each comparator's trip point and the charge that its decisions put
on c1, from benches/monitor/trip.sp."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import decks  # noqa: E402
import edges  # noqa: E402
from spice_run import Corner, SimulationError  # noqa: E402

DECKS = Path(__file__).resolve().parent / "monitor"
WAVE = "trip_wave.txt"
COLUMNS = ("ref", "current", "c1", "win0", "win1", "win2")
FREF = 250e6
LEAD = 2e-9
SPAN = 32e-3
READS = 6
C1 = 22e-12

# comparator, its share of VDD, its level and output; win0 is high below its level
COMPARATORS = (("low", 0.4, "vlo"), ("mid", 0.5, "vmid"), ("high", 0.6, "vhi"))
HIGH_BELOW = (True, False, False)

# a decision's charge is taken from before the rising edge of ref to just before the search
# moves c1 again, 0.6 of a period after it
WINDOW = (-0.2, 0.58)


class MonitorError(ValueError):
    pass


# arithmetic

def search_trip(bits, centre, span, high_below):
    """The trip point that a binary search leaves after the given output bits.

    Each read sits at the middle of the interval; a comparator whose output is high below its
    level (win0) reads c1 above the level when its bit is low.
    """
    if not bits:
        raise MonitorError("no reads")
    low, high = centre - span, centre + span
    for bit in bits:
        if bit not in (0, 1):
            raise MonitorError(f"read {bit} is not a bit")
        middle = (low + high) / 2
        above = (not bit) if high_below else bool(bit)
        if above:
            high = middle
        else:
            low = middle
    return (low + high) / 2


def bracketed(trip, centre, span, reads):
    """A search that ran into either end of its span found no trip point inside it."""
    return abs(trip - centre) < span - span / 2 ** reads


def decision_charges(time, current, rises, period, window=WINDOW):
    """Peak and net charge of the current over each decision's window, in coulombs.

    The window runs from window[0] to window[1] periods about each rising edge of the clock.
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.ndim != 1 or time.shape != current.shape or time.size < 2:
        raise MonitorError("time and current must be equal one-dimensional arrays")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(current)):
        raise MonitorError("the waveform holds a non-finite sample")
    if np.any(np.diff(time) <= 0):
        raise MonitorError("time does not rise")
    peaks, nets = [], []
    for rise in rises:
        start, stop = rise + window[0] * period, rise + window[1] * period
        if start < time[0] or stop > time[-1]:
            raise MonitorError(f"decision at {rise:.4e} s lies outside the run")
        inside = (time > start) & (time < stop)
        t = np.concatenate(([start], time[inside], [stop]))
        i = np.interp(t, time, current)
        charge = np.concatenate(([0.0], np.cumsum((i[1:] + i[:-1]) / 2 * np.diff(t))))
        peaks.append(float(np.max(np.abs(charge))))
        nets.append(float(charge[-1]))
    return np.array(peaks), np.array(nets)


def worst(values):
    """Name and value of the largest magnitude in {name: value}."""
    if not values:
        raise MonitorError("no values to compare")
    for name, value in values.items():
        if not np.isfinite(value):
            raise MonitorError(f"{name} is not a number")
    name = max(values, key=lambda key: abs(values[key]))
    return name, values[name]


def read_bits(figures, reads=READS):
    """The search's bits, comparator by comparator, from the deck's read lines."""
    bits = []
    for index in range(len(COMPARATORS)):
        row = []
        for k in range(reads):
            name = f"read{index * reads + k}"
            if name not in figures:
                raise MonitorError(f"no {name} in the log")
            row.append(int(figures[name]))
        bits.append(row)
    return bits


def trip_points(figures, vdd, span=SPAN, reads=READS):
    """Trip point, its level and share of VDD of each comparator, checked against its reads."""
    bits = read_bits(figures, reads)
    found = {}
    for index, ((name, share, level), high_below) in enumerate(zip(COMPARATORS, HIGH_BELOW)):
        for key in (f"trip{index}", f"{level}{index}"):
            if key not in figures:
                raise MonitorError(f"no {key} in the log")
        centre = share * vdd
        trip = search_trip(bits[index], centre, span, high_below)
        if abs(trip - figures[f"trip{index}"]) > 1e-6:
            raise MonitorError(f"{name}: the deck's trip point {figures[f'trip{index}']:.6f} V "
                               f"disagrees with its reads ({trip:.6f} V)")
        if not bracketed(trip, centre, span, reads):
            raise MonitorError(f"{name}: the trip point lies at the end of the search's span")
        found[name] = {"trip": trip, "share": centre, "level": figures[f"{level}{index}"]}
    return found


# runs

def read_waves(path):
    time, values = edges.read_wrdata(path, len(COLUMNS))
    keep = np.concatenate(([True], np.diff(time) > 0))
    return time[keep], {name: value[keep] for name, value in zip(COLUMNS, values)}


def measure(corner, out):
    stop = float(f"{LEAD + (3 * READS - 0.4) / FREF:.6g}")
    values = {"fref": FREF, "lead": LEAD, "span": SPAN, "reads": READS}
    try:
        text = decks.render(DECKS / "trip.sp", corner, values)
    except decks.DeckError as error:
        raise SimulationError(f"trip.sp: {error}") from None
    figures = corner.run("trip", text, ["supply"], stops=[stop], pauses=3 * READS)
    if abs(figures["supply"] - corner.vdd) > 1e-9:
        raise MonitorError(f"the deck ran at {figures['supply']} V, not {corner.vdd} V")
    found = trip_points(figures, corner.vdd)

    errors, offsets = {}, {}
    for name, _, level in COMPARATORS:
        point = found[name]
        errors[name] = (point["trip"] - point["share"]) * 1e3
        offsets[name] = (point["trip"] - point["level"]) * 1e3
        out.append(f"trip_{name}_v = {point['trip']:.5f}")
        out.append(f"threshold_error_{name}_mv = {errors[name]:.2f}")
        out.append(f"level_error_{name}_mv = {(point['level'] - point['share']) * 1e3:.2f}")
        out.append(f"comparator_offset_{name}_mv = {offsets[name]:.2f}")
    name, value = worst(errors)
    out.append(f"threshold_error_max_mv = {abs(value):.2f}")
    out.append(f"threshold_error_worst = {[n for n, _, _ in COMPARATORS].index(name)}")
    out.append(f"comparator_offset_max_mv = {abs(worst(offsets)[1]):.2f}")

    time, waves = read_waves(corner.directory / WAVE)
    rises = edges.rising_edges(time, waves["ref"], corner.vdd / 2)
    rises = rises[rises > LEAD - 0.25 / FREF]
    if rises.size != 3 * READS:
        raise MonitorError(f"{rises.size} rising edges of ref, {3 * READS} expected")
    peaks, nets = decision_charges(time, waves["current"], rises, 1 / FREF)
    peak = float(np.max(peaks))
    out.append(f"kickback_fc = {peak * 1e15:.4f}")
    out.append(f"kickback_net_fc = {float(nets[np.argmax(np.abs(nets))]) * 1e15:.4f}")
    out.append(f"kickback_uv = {peak / (C1 * corner.cap_scale) * 1e6:.3f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args(argv)
    lines = []
    try:
        corner = Corner()
        measure(corner, lines)
    except (SimulationError, MonitorError, decks.DeckError, edges.WaveformError, OSError) as error:
        print("\n".join(lines))
        print(f"monitor bench failed: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    print(corner.spent())
    return 0


if __name__ == "__main__":
    sys.exit(main())
