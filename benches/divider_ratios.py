"""Output periods of every ratio after a restart on the running divider, from
benches/divider/ratios.sp."""

import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import edges  # noqa: E402
from spice_run import REACHED, SimulationError, device_points  # noqa: E402

RATIOS = tuple(range(8, 32))
COLUMNS = ("clk", "fb", "rst")
PERIODS = 3
LATENCY_RATIO = 19
RUN = re.compile(r"^\s*ratio_run\s+(\S+)\s+(\S+)\s*$", re.MULTILINE)


class RatioError(ValueError):
    pass


def falling_edges(time, value, threshold):
    return edges.rising_edges(time, -np.asarray(value, dtype=float), -threshold)


def counts(time, waves, threshold, ratio):
    """Clock edges in each output period after the second release, and the clock edges from
    that release to the first feedback edge beyond the ratio."""
    clock = edges.rising_edges(time, waves["clk"], threshold)
    feedback = edges.rising_edges(time, waves["fb"], threshold)
    releases = falling_edges(time, waves["rst"], threshold)
    if releases.size != 2:
        raise RatioError(f"ratio {ratio}: rst falls {releases.size} times, twice expected")
    release = releases[-1]
    feedback = feedback[feedback > release]
    if feedback.size < PERIODS + 1:
        raise RatioError(f"ratio {ratio}: {feedback.size} feedback edges after the release, "
                         f"{PERIODS + 1} needed")
    if clock.size == 0 or clock[-1] < feedback[PERIODS]:
        raise RatioError(f"ratio {ratio}: the clock stops before the last feedback edge")

    # a feedback edge follows its clock edge by the feedback flop's delay, well within a cycle
    taken = np.searchsorted(clock, feedback[:PERIODS + 1])
    periods = [int(count) for count in np.diff(taken)]
    latency = int(taken[0] - np.searchsorted(clock, release)) - ratio
    return periods, latency


def runs(text):
    """Stop time of each ratio's transient; every ratio must have run once to its end."""
    found = {}
    for ratio, stop in RUN.findall(text):
        try:
            ratio, stop = int(ratio), float(stop)
        except ValueError:
            raise RatioError(f"ratio run not understood: {ratio} {stop}") from None
        if ratio in found:
            raise RatioError(f"ratio {ratio} runs twice")
        found[ratio] = stop
    missing = [ratio for ratio in RATIOS if ratio not in found]
    if missing:
        raise RatioError(f"no run at ratio {', '.join(str(ratio) for ratio in missing)}")
    reached = [float(value) for value in REACHED.findall(text)]
    if len(reached) != len(found):
        raise RatioError(f"{len(reached)} transients ended, {len(found)} started")
    for (ratio, stop), end in zip(found.items(), reached):
        if end < stop * (1 - 1e-6):
            raise RatioError(f"ratio {ratio} stopped at {end:.4e} s, short of {stop:.4e} s")
    return found


def read_waves(path, stop):
    time, values = edges.read_wrdata(path, len(COLUMNS))
    if time[-1] < stop * (1 - 1e-6):
        raise RatioError(f"{path.name} ends at {time[-1]:.4e} s, short of {stop:.4e} s")
    keep = np.concatenate(([True], np.diff(time) > 0))
    return time[keep], {name: value[keep] for name, value in zip(COLUMNS, values)}


def report(directory, vdd):
    text = (directory / "run.log").read_text()
    stops = runs(text)
    lines, errors, latencies = [], 0, {}
    for ratio in RATIOS:
        time, waves = read_waves(directory / f"ratios_{ratio}.txt", stops[ratio])
        periods, latency = counts(time, waves, vdd / 2, ratio)
        errors += sum(count != ratio for count in periods)
        latencies[ratio] = latency
        lines.append(f"ratio {ratio} periods {' '.join(str(count) for count in periods)} "
                     f"first edge {latency} beyond the ratio")
    lines += [f"divider_ratio_errors = {errors}",
              f"restart_extra_cycles = {latencies[LATENCY_RATIO]}",
              f"restart_extra_spread = {max(latencies.values()) - min(latencies.values())}",
              f"device_points = {device_points(text):.4e}"]
    return "\n".join(lines)


def main():
    try:
        directory = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        print(report(directory, vdd))
    except KeyError as error:
        print(f"divider ratios: not run by signoff ({error.args[0]} is unset)", file=sys.stderr)
        return 1
    except (OSError, ValueError, RatioError, edges.WaveformError, SimulationError) as error:
        print(f"divider ratios: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
