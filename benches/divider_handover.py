"""First up pulse of the detector after the hand-over's release, from benches/divider/handover.sp."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import edges  # noqa: E402
from spice_run import REACHED, SimulationError, device_points  # noqa: E402

FREF = 250e6
WAVE = "handover_wave.txt"
COLUMNS = ("ref", "rst", "fb", "clk", "up", "up_uncleared")


class HandoverError(ValueError):
    pass


def falling_edges(time, value, threshold):
    return edges.rising_edges(time, -np.asarray(value, dtype=float), -threshold)


def pulse_ending_after(time, value, threshold, after, name):
    """Start and end of the first pulse of `value` that ends after a time."""
    ends = falling_edges(time, value, threshold)
    ends = ends[ends > after]
    if ends.size == 0:
        raise HandoverError(f"{name} has no pulse that ends after {after:.4e} s")
    starts = edges.rising_edges(time, value, threshold)
    starts = starts[starts < ends[0]]
    if starts.size == 0:
        raise HandoverError(f"{name} is high from the start of the run")
    return float(starts[-1]), float(ends[0])


def figures(time, waves, threshold, reference_period=1 / FREF):
    """Pulses, first feedback edge and ring phase of one hand-over, in seconds."""
    if set(waves) != set(COLUMNS):
        raise HandoverError(f"waveforms {sorted(waves)} are not {sorted(COLUMNS)}")
    asserts = edges.rising_edges(time, waves["rst"], threshold)
    releases = falling_edges(time, waves["rst"], threshold)
    if releases.size != 1:
        raise HandoverError(f"div_rst falls {releases.size} times, once expected")
    release = releases[0]
    if asserts[asserts < release].size == 0:
        raise HandoverError("div_rst is released without being asserted")

    references = edges.rising_edges(time, waves["ref"], threshold)
    before = references[references < release]
    after = references[references > release]
    if before.size == 0 or after.size == 0:
        raise HandoverError("no reference edge on both sides of the release")
    release_edge, next_edge = before[-1], after[0]
    if abs(next_edge - release_edge - reference_period) > 0.01 * reference_period:
        raise HandoverError(f"reference edges {next_edge - release_edge:.4e} s apart around "
                            "the release, one period expected")
    if release - release_edge > 0.25 * reference_period:
        raise HandoverError("div_rst is not released by the reference edge before it")

    feedback = edges.rising_edges(time, waves["fb"], threshold)
    feedback = feedback[feedback > release]
    if feedback.size == 0:
        raise HandoverError("no feedback edge after the release")
    first = feedback[0]
    if abs(first - next_edge) >= reference_period / 2:
        raise HandoverError(f"first feedback edge {first - next_edge:.4e} s from the reference "
                            "edge one count after the release")

    start, end = pulse_ending_after(time, waves["up"], threshold, release, "up")
    if end < first:
        raise HandoverError("the first up pulse ends before the first feedback edge")
    open_start, open_end = pulse_ending_after(time, waves["up_uncleared"], threshold, release,
                                              "up of the uncleared detector")

    clock_falls = falling_edges(time, waves["clk"], threshold)
    clock_falls = clock_falls[clock_falls < release]
    if clock_falls.size == 0:
        raise HandoverError("no ring clock falling edge before the release")

    return {"pulse": end - start, "first_edge": first - next_edge, "start": start - next_edge,
            "tail": end - first, "uncleared": open_end - open_start,
            "after_clock": release - clock_falls[-1]}


def read_waves(path):
    time, values = edges.read_wrdata(path, len(COLUMNS))
    keep = np.concatenate(([True], np.diff(time) > 0))
    return time[keep], {name: value[keep] for name, value in zip(COLUMNS, values)}


def report(directory, vdd):
    text = (directory / "run.log").read_text()
    if not REACHED.search(text):
        raise HandoverError("the run did not report its end")
    time, waves = read_waves(directory / WAVE)
    found = figures(time, waves, vdd / 2)
    return "\n".join([
        f"up_pulse_ns = {found['pulse'] * 1e9:.4f}",
        f"first_edge_ns = {found['first_edge'] * 1e9:.4f}",
        f"up_start_ps = {found['start'] * 1e12:.2f}",
        f"up_tail_ps = {found['tail'] * 1e12:.2f}",
        f"uncleared_up_pulse_ns = {found['uncleared'] * 1e9:.4f}",
        f"after_clock_ps = {found['after_clock'] * 1e12:.2f}",
        f"device_points = {device_points(text):.4e}",
    ])


def main():
    try:
        directory = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        print(report(directory, vdd))
    except KeyError as error:
        print(f"divider hand-over: not run by signoff ({error.args[0]} is unset)", file=sys.stderr)
        return 1
    except (OSError, ValueError, HandoverError, edges.WaveformError, SimulationError) as error:
        print(f"divider hand-over: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
