#!/usr/bin/env python3
"""Draw the phase error and vctrl of a loop run from the waveforms the loop bench wrote."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import edges  # noqa: E402
from loop_bench import FREF, RESTART_TIME  # noqa: E402


def read_run(path, columns, vctrl_column, after=0.0):
    time, values = edges.read_wrdata(path, columns)
    threshold = 0.5 * max(values[0].max(), values[1].max())
    ref_edges = edges.rising_edges(time, values[0], threshold)
    fb_edges = edges.rising_edges(time, values[1], threshold)
    ref_edges = ref_edges[ref_edges > after]
    fb_edges = fb_edges[fb_edges > after]
    errors = edges.phase_errors(ref_edges, fb_edges, 1 / FREF)
    return ref_edges, errors, time, values[vctrl_column]


def plot(run, output, title, label):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    ref_edges, errors, time, vctrl = run
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True, dpi=90)
    top.plot(ref_edges * 1e6, errors * 1e12, ".", markersize=2)
    top.axhline(10, color="grey", linewidth=0.5)
    top.axhline(-10, color="grey", linewidth=0.5)
    top.set_ylabel("phase error (ps)")
    top.set_title(title, fontsize=9)
    bottom.plot(time * 1e6, vctrl, linewidth=0.5)
    bottom.set_ylabel(f"{label} (V)")
    bottom.set_xlabel("time (us)")
    figure.tight_layout()
    figure.savefig(output)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waves", type=Path, help="settle_wave.txt or full_wave.txt of a loop run")
    parser.add_argument("output", type=Path)
    parser.add_argument("--title", default="")
    parser.add_argument("--full", action="store_true", help="a whole-loop run, which writes C1")
    args = parser.parse_args(argv)
    try:
        if args.full:
            run = read_run(args.waves, 8, 3, after=RESTART_TIME)
        else:
            run = read_run(args.waves, 3, 2)
    except edges.WaveformError as error:
        print(f"plot_lock: {error}", file=sys.stderr)
        return 1
    plot(run, args.output, args.title, "C1" if args.full else "vctrl")
    return 0


if __name__ == "__main__":
    sys.exit(main())
