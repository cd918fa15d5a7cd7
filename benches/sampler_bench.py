"""Lock sampler behind the phase detector: its flags against the phase error, from benches/sampler."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import decks  # noqa: E402
import edges  # noqa: E402
from spice_run import Corner, SimulationError  # noqa: E402

DECKS = Path(__file__).resolve().parent / "sampler"
WAVE = "flags_wave.txt"
COLUMNS = ("ref", "fb", "up", "dn", "early", "late")
SLOTS = 16
SPACING = 1e-9
LEAD = 0.6e-9
PS = 1e-12

# every bound with a little beyond it, then a coarse ladder; positive offsets are late feedback
# edges
FIXED = (0, 20, -20, 50, -50, 60, -60)
COARSE = (28, -28, 36, -36, 44, -44)
CLEAN_BOUND = 20
FLAG_BOUND = 50
FINE_STEPS = 3
# a flagged cycle between the two sweeps of the fine ladder, so each error is met after a clean
# and after a flagged decision
TURN = 60

# the edges at the detector's inputs may differ from the sources' by the drivers' mismatch alone
OFFSET_TOLERANCE = 1.0
# a flag is read after its decision and before the next cycle's edges
READ_AT = 0.9


class SamplerError(ValueError):
    pass


# arithmetic

def logic_level(value, vdd, name):
    """1 or 0 for a level within a fifth of a rail, else an error."""
    if not np.isfinite(value):
        raise SamplerError(f"{name} is not a number")
    if value > 0.8 * vdd:
        return 1
    if value < 0.2 * vdd:
        return 0
    raise SamplerError(f"{name} sits at {value:.3f} V, between the logic levels")


def cycle_flags(time, waves, offsets, vdd, spacing=SPACING, lead=LEAD):
    """Measured offset in ps and the (early, late) flags of each cycle.

    Each cycle's reference edge is expected at lead + k spacing, its feedback edge `offsets[k]`
    ps after it; the edges are taken at the detector's inputs and the flags read late in the
    cycle.
    """
    time = np.asarray(time, dtype=float)
    if set(waves) != set(COLUMNS):
        raise SamplerError(f"waveforms {sorted(waves)} are not {sorted(COLUMNS)}")
    threshold = vdd / 2
    references = edges.rising_edges(time, waves["ref"], threshold)
    feedbacks = edges.rising_edges(time, waves["fb"], threshold)
    found = []
    for k, offset in enumerate(offsets):
        start = lead + k * spacing
        read = start + READ_AT * spacing
        if read > time[-1]:
            raise SamplerError(f"cycle {k} ends after the run")
        reference = references[(references > start - spacing / 4) & (references < start + spacing / 4)]
        feedback = feedbacks[(feedbacks > start - spacing / 4) & (feedbacks < start + spacing / 4)]
        if reference.size != 1 or feedback.size != 1:
            raise SamplerError(f"cycle {k}: {reference.size} reference and {feedback.size} "
                               "feedback edges, one of each expected")
        measured = (feedback[0] - reference[0]) / PS
        if abs(measured - offset) > OFFSET_TOLERANCE:
            raise SamplerError(f"cycle {k}: feedback {measured:.2f} ps from the reference, "
                               f"{offset} ps set")
        early = logic_level(np.interp(read, time, waves["early"]), vdd, f"early in cycle {k}")
        late = logic_level(np.interp(read, time, waves["late"]), vdd, f"late in cycle {k}")
        found.append((measured, early, late))
    return found


def tally(cycles):
    """Counts of missed, false and wrong flags over (offset ps, early, late) cycles."""
    missed = false = wrong = 0
    for offset, early, late in cycles:
        if (offset > 0 and early) or (offset < 0 and late) or (early and late):
            wrong += 1
        if abs(offset) <= CLEAN_BOUND and (early or late):
            false += 1
        if offset >= FLAG_BOUND and not late:
            missed += 1
        if offset <= -FLAG_BOUND and not early:
            missed += 1
    return {"missed": missed, "false": false, "wrong": wrong}


def bracket(cycles, side):
    """Largest clean and smallest flagged phase error of one side ("late" or "early"), in ps.

    Every flagged error on the side must lie above every clean one; either end may be None
    where the cycles hold no such error.
    """
    if side not in ("late", "early"):
        raise SamplerError(f"no side {side}")
    sign = 1 if side == "late" else -1
    clean, flagged = [], []
    for offset, early, late in cycles:
        size = sign * offset
        if size <= 0:
            continue
        (flagged if (late if side == "late" else early) else clean).append(size)
    if clean and flagged and min(flagged) <= max(clean):
        raise SamplerError(f"{side} flags are not monotonic: clean at {max(clean):.1f} ps, "
                           f"flagged at {min(flagged):.1f} ps")
    return (max(clean) if clean else None, min(flagged) if flagged else None)


def threshold(low, high):
    """Midpoint of a bracket, which must be closed."""
    if low is None or high is None:
        raise SamplerError(f"the threshold is not bracketed ({low}, {high})")
    return (low + high) / 2


def fine_offsets(low, high, steps=FINE_STEPS):
    """Whole picosecond errors strictly inside a bracket, evenly spread; none where it is 1 ps wide."""
    if low is None or high is None or high <= low:
        raise SamplerError(f"no bracket to refine ({low}, {high})")
    inside = np.linspace(low, high, steps + 2)[1:-1]
    return sorted({int(round(value)) for value in inside if low < round(value) < high})


def fine_sequence(late, early, turn=TURN):
    """Both sides' fine errors up from a clean cycle, then down again after a flagged one."""
    if not late or not early:
        raise SamplerError("no fine errors on one side")
    up = sorted(late)
    down = sorted(early)
    return ([0] + up + [turn] + up[::-1]
            + [-value for value in down] + [-turn] + [-value for value in down[::-1]])


def slots(offsets):
    """A deck's offset parameters for up to SLOTS cycles, the unused ones at zero."""
    if not 0 < len(offsets) <= SLOTS:
        raise SamplerError(f"{len(offsets)} cycles, 1 to {SLOTS} fit a run")
    values = {f"offset{k + 1}": f"{value}p" for k, value in enumerate(offsets)}
    values.update({f"offset{k + 1}": "0p" for k in range(len(offsets), SLOTS)})
    values["cycles"] = len(offsets)
    return values


# runs

def read_waves(path):
    time, values = edges.read_wrdata(path, len(COLUMNS))
    keep = np.concatenate(([True], np.diff(time) > 0))
    return time[keep], {name: value[keep] for name, value in zip(COLUMNS, values)}


def flags_run(corner, name, offsets):
    values = slots(offsets)
    stop = float(f"{LEAD + len(offsets) * SPACING:.6g}")
    try:
        text = decks.render(DECKS / "flags.sp", corner, values)
    except decks.DeckError as error:
        raise SimulationError(f"flags.sp: {error}") from None
    corner.run(name, text, stops=[stop])
    time, waves = read_waves(corner.directory / WAVE)
    return cycle_flags(time, waves, offsets, corner.vdd)


def input_run(corner):
    text = decks.render(DECKS / "input.sp", corner)
    figures = corner.run("input", text, ["input_up_ff", "input_dn_ff"], stops=[500e-12])
    return figures["input_up_ff"], figures["input_dn_ff"]


def count_lines(cycles):
    counts = tally(cycles)
    return [f"missed_flags_50ps = {counts['missed']}", f"false_flags_20ps = {counts['false']}",
            f"wrong_flags = {counts['wrong']}"]


def measure(corner, out):
    sweep = FIXED + COARSE
    first, input_loads = corner.parallel([("sweep", flags_run, ("sweep", sweep)),
                                          ("input", input_run, ())])
    fine = {}
    try:
        for side in ("late", "early"):
            low, high = (None if end is None else round(end) for end in bracket(first, side))
            fine[side] = fine_offsets(low, high)
    except SamplerError:
        # the counts of the first run still tell what failed
        out.extend(count_lines(first))
        raise
    sequence = fine_sequence(fine["late"], fine["early"])
    second = flags_run(corner, "fine", sequence)
    cycles = first + second

    # each cycle as early + 2 late: 0 clean, 1 early, 2 late
    for run, offsets, found in (("sweep", sweep, first), ("fine", sequence, second)):
        for k, (offset, (_, early, late)) in enumerate(zip(offsets, found)):
            sign = "m" if offset < 0 else "p"
            out.append(f"flags_{run}{k}_{sign}{abs(offset)}ps = {early + 2 * late}")
    out.extend(count_lines(cycles))
    found = {}
    for side in ("late", "early"):
        low, high = bracket(cycles, side)
        found[side] = threshold(low, high)
        out.append(f"threshold_{side}_ps = {found[side]:.1f}")
        out.append(f"threshold_{side}_step_ps = {high - low:.1f}")
    out.append(f"threshold_min_ps = {min(found.values()):.1f}")
    out.append(f"threshold_max_ps = {max(found.values()):.1f}")
    out.append(f"input_up_ff = {input_loads[0]:.4f}")
    out.append(f"input_dn_ff = {input_loads[1]:.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args(argv)
    lines = []
    try:
        corner = Corner()
        measure(corner, lines)
    except (SimulationError, SamplerError, decks.DeckError, edges.WaveformError, OSError) as error:
        print("\n".join(lines))
        print(f"sampler bench failed: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    print(corner.spent())
    return 0


if __name__ == "__main__":
    sys.exit(main())
