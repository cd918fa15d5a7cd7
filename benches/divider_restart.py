"""First feedback edge after a restart, from the restarts of benches/divider/restart.sp.

Each restart prints its ratio, the ring period, the time from a ring clock falling edge to the
restart's falling edge at the divider (u) and the first feedback edge against the reference
edge after the release edge (offset). On either side of the restart sampler's aperture the
offset falls one for one with u, so offset + u is one number a side for each ratio, a ring
period apart. The aperture is bracketed by the restarts of both ratios together, and the
least and greatest offsets are taken at the edges of that bracket, which bounds them.
"""

import os
import re
import sys
from collections import defaultdict
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from spice_run import SimulationError, device_points  # noqa: E402

SAMPLE = re.compile(r"^\s*restart_sample\b(.*)$", re.MULTILINE)
FAILURES = re.compile(r"^\s*restart_failures\s*=\s*(\S+)\s*$", re.MULTILINE)
BINS = {13: 0, 19: 6}
# offset + u on one side of the aperture agrees between restarts to well within this
AGREEMENT = 2e-12


class RestartError(ValueError):
    pass


def samples(text):
    """(ratio, period, u, offset) of every restart in a log; the deck must report no failure."""
    failures = FAILURES.findall(text)
    if len(failures) != 1:
        raise RestartError("the log has no single restart_failures line")
    try:
        count = float(failures[0])
    except ValueError:
        raise RestartError(f"restart_failures is not a number: {failures[0]}") from None
    if count != 0:
        raise RestartError(f"{count:g} restarts gave no reference, restart or feedback edge")
    found = []
    for line in SAMPLE.findall(text):
        words = line.split()
        try:
            ratio, period, after, offset = (float(word) for word in words)
        except ValueError:
            raise RestartError(f"restart sample not understood: {line.strip()}") from None
        if ratio not in BINS or not 0 < period < 1e-9 or not 0 <= after < period:
            raise RestartError(f"restart sample out of range: {line.strip()}")
        found.append((int(ratio), period, after, offset))
    missing = set(BINS) - {ratio for ratio, _, _, _ in found}
    if missing:
        raise RestartError(f"no restart at ratio {', '.join(str(ratio) for ratio in sorted(missing))}")
    return found


def late(period, after, offset):
    """True when the restart was taken one ring period after the falling edge before it."""
    return offset + after > 1.5 * period


def side_value(values, name):
    if max(values) - min(values) > AGREEMENT:
        raise RestartError(f"offset + u of the {name} restarts spreads over "
                           f"{(max(values) - min(values)) * 1e12:.1f} ps")
    return sum(values) / len(values)


def figures(found):
    """Least and greatest first-edge offsets in seconds, overall and for each ratio."""
    early_side, late_side = [], []
    sums = defaultdict(lambda: ([], []))
    periods = {}
    for ratio, period, after, offset in found:
        if periods.setdefault(ratio, period) != period:
            raise RestartError(f"ratio {ratio} restarts report two ring periods")
        is_late = late(period, after, offset)
        (late_side if is_late else early_side).append(after)
        sums[ratio][is_late].append(offset + after)
    if not early_side or not late_side:
        raise RestartError("the restarts do not fall on both sides of the sampler's aperture")
    low, high = max(early_side), min(late_side)
    if low >= high:
        raise RestartError("restarts on the two sides of the aperture overlap")

    result = {"bracket": high - low}
    for ratio, (early, later) in sums.items():
        period = periods[ratio]
        if early and later:
            c_early, c_late = side_value(early, "early"), side_value(later, "late")
            if abs(c_late - c_early - period) > AGREEMENT:
                raise RestartError(f"ratio {ratio}: the two sides are not one ring period apart")
        elif early:
            c_early = side_value(early, "early")
            c_late = c_early + period
        else:
            c_late = side_value(later, "late")
            c_early = c_late - period
        result[ratio] = (c_early - high, c_late - low)
    result["min"] = min(result[ratio][0] for ratio in periods)
    result["max"] = max(result[ratio][1] for ratio in periods)
    return result


def report(text):
    found = figures(samples(text))
    lines = [f"restart_phase_min_ns = {found['min'] * 1e9:.4f}",
             f"restart_phase_max_ns = {found['max'] * 1e9:.4f}"]
    for ratio, speed_bin in BINS.items():
        least, greatest = found[ratio]
        lines.append(f"restart_phase_min_bin{speed_bin}_ns = {least * 1e9:.4f}")
        lines.append(f"restart_phase_max_bin{speed_bin}_ns = {greatest * 1e9:.4f}")
    lines.append(f"restart_aperture_bracket_ps = {found['bracket'] * 1e12:.2f}")
    lines.append(f"device_points = {device_points(text):.4e}")
    return "\n".join(lines)


def main():
    try:
        log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
        print(report(log.read_text()))
    except KeyError:
        print("divider restart: not run by signoff", file=sys.stderr)
        return 1
    except (OSError, RestartError, SimulationError) as error:
        print(f"divider restart: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
