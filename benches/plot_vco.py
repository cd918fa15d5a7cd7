#!/usr/bin/env python3
"""Draw the oscillator's tuning curves from the lines that the vco bench prints."""

import argparse
import re
import sys
from pathlib import Path

BANDS = 16
POINTS = {"lo": 0.3, "mid": 0.5, "hi": 0.7}
FIGURE = re.compile(r"^f_range(\d+)_b(\d+)_(lo|mid|hi)_ghz\s*=\s*(\S+)\s*$")
SETTING = re.compile(r"^band_range_setting\s*=\s*(\d+)\s*$")


def read_curves(text):
    """The tuning curves of the band_range setting that the bench's pick kept."""
    settings = [int(match.group(1)) for match in map(SETTING.match, text.splitlines()) if match]
    if len(settings) != 1:
        raise ValueError(f"the log gives {len(settings)} kept settings, not one")
    curves = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match and int(match.group(1)) == settings[0]:
            band, point, value = int(match.group(2)), match.group(3), float(match.group(4))
            curves[(band, point)] = value
    missing = [(band, point) for band in range(BANDS) for point in POINTS
               if (band, point) not in curves]
    if missing:
        raise ValueError(f"the log lacks {len(missing)} tuning points of setting {settings[0]}, "
                         f"first f_range{settings[0]}_b{missing[0][0]}_{missing[0][1]}_ghz")
    return settings[0], [[curves[(band, point)] for point in POINTS] for band in range(BANDS)]


def plot(curves, output, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fractions = list(POINTS.values())
    figure, axes = plt.subplots(figsize=(5, 4), dpi=100)
    for band, frequencies in enumerate(curves):
        axes.plot(fractions, frequencies, marker="o", markersize=3, linewidth=1,
                  label=str(band) if band in (0, 15) else None)
    axes.axhspan(3.25, 4.75, color="0.9", zorder=0)
    axes.set_xlabel("vctrl / VDD")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(title)
    axes.legend(title="band", fontsize=8)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("log", type=Path, help="command.log of the vco bench")
    parser.add_argument("--out", type=Path, default=Path("doc/plots/vco_tuning_tt.png"))
    parser.add_argument("--title", default="ring tuning, typical corner")
    args = parser.parse_args(argv)
    try:
        setting, curves = read_curves(args.log.read_text())
    except (OSError, ValueError) as error:
        print(f"plot_vco: {error}", file=sys.stderr)
        return 1
    args.out.parent.mkdir(parents=True, exist_ok=True)
    plot(curves, args.out, f"{args.title}, band_range {setting}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
