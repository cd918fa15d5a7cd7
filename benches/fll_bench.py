"""Frequency-locked loop: trimmed offset over the named seeds, then the lock runs."""

import argparse
import concurrent.futures
import math
import re
import sys
from pathlib import Path


sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import decks  # noqa: E402
import edges  # noqa: E402
import fll_lock  # noqa: E402
import mismatch  # noqa: E402
from model import band_choice, fll_trim  # noqa: E402
from spice_run import Corner, SimulationError  # noqa: E402

FREF = 250e6
PERIOD = 1 / FREF
RATIO = 19
TARGET = FREF * RATIO
TRIM_BITS = 8
TRIM_MIDDLE = 128
DECKS = Path(__file__).resolve().parent / "fll"
# maximum steps of each deck, tried in order until one runs to its end; the offset deck's
# charge tolerance lets it step at 80 ps, while a trim run aborts at 80 ps on the steps of the
# trim levels between reads and at 10 ps about once a microsecond (FLL note, design failures)
STEPS = {"trim": ("5p", "4p", "3p"), "offset": ("80p", "5p", "4p", "3p"), "latch": ("5p",),
         "search_read": ("10p", "5p")}
TOO_SMALL = re.compile(r"timestep too small", re.IGNORECASE)
LATCH_STEPS = 10
SEARCH_SETTLE = 4
SEARCH_CYCLES = 16
# a search read must clear twice the latch's offset, taken as 3 sigma over the seeds
LATCH_SIGMAS = 3
MARGIN_FACTOR = 2
# the converters' settled nodes, carried from the trim run into the lock run, and the
# trim deck's names for them
SETTLED_NODES = {"xconvref.hold": "hold_reference", "xconvfb.hold": "hold_feedback",
                 "gref": "gate_reference", "gfb": "gate_feedback"}

# arithmetic

def lock_offset(servo_current, reference_current):
    """Fractional lock error from the current that holds the comparator at balance."""
    if not math.isfinite(servo_current) or not math.isfinite(reference_current):
        raise ValueError("currents must be finite")
    if not reference_current > 0:
        raise ValueError(f"reference current {reference_current} is not positive")
    return servo_current / reference_current


def worst(values):
    """The value of largest magnitude, with its sign, and its index."""
    values = list(values)
    if not values:
        raise ValueError("no values")
    for value in values:
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"not a finite number: {value!r}")
    index = max(range(len(values)), key=lambda k: abs(values[k]))
    return values[index], index


def search_codes(signs, bits=TRIM_BITS):
    """Codes that the sequencer's search reads, most significant bit first, and the code it
    ends on. Each read sets the next bit; a sign of 1 (less reference current wanted) clears it.
    """
    signs = list(signs)
    if len(signs) != bits:
        raise ValueError(f"{len(signs)} reads, {bits} expected")
    code, read = 0, []
    for bit, sign in zip(range(bits - 1, -1, -1), signs):
        if sign not in (0, 1):
            raise ValueError(f"a sign must be 0 or 1, not {sign!r}")
        code |= 1 << bit
        read.append(code)
        if sign:
            code &= ~(1 << bit)
    return read, code


def search_figures(figures, bits=TRIM_BITS):
    """Signs, latched outputs, codes read and final code of one trim deck, checked against the
    search that the logic runs on the same signs."""
    try:
        signs = [int(figures[f"sign_read{k}"]) for k in range(bits)]
        codes = [int(figures[f"code_read{k}"]) for k in range(bits)]
        outputs = [figures[f"out_read{k}"] for k in range(bits)]
        final = int(figures["final_code"])
    except KeyError as error:
        raise ValueError(f"the trim deck printed no {error.args[0]}") from None
    expected, code = search_codes(signs, bits)
    if codes != expected or final != code:
        raise ValueError(f"the deck read codes {codes} and ended on {final}, the search "
                         f"gives {expected} and {code}")
    return signs, codes, outputs, code


def latch_spread(offsets):
    """Root mean square of the latch's offsets over the seeds, taken as its sigma, and the worst."""
    offsets = list(offsets)
    if len(offsets) < 2:
        raise ValueError("the spread needs two seeds or more")
    for value in offsets:
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"not a finite offset: {value!r}")
    sigma = math.sqrt(sum(value * value for value in offsets) / len(offsets))
    return sigma, max(abs(value) for value in offsets)


def band_step(reads, band):
    """Smallest frequency step from a band to its neighbours at mid-supply, as a share of the band."""
    if band not in reads:
        raise ValueError(f"band {band} was not read")
    steps = [abs(reads[other] - reads[band]) / reads[band]
             for other in (band - 1, band + 1) if other in reads]
    if not steps:
        raise ValueError(f"no neighbour of band {band} was read")
    if not all(step > 0 for step in steps):
        raise ValueError(f"band {band} does not differ from its neighbour")
    return min(steps)


def shortest_read(runs, margin, settle):
    """Shortest read, in reference cycles with its settling, after which every run's output
    lies on its own side of the release level by at least `margin` and stays there.

    `runs` holds (side, differences) pairs: side +1 where the output must rise (fb slow) and
    -1 where it must fall, differences[k] the output less the release level k + 1 cycles
    after the release.
    """
    if not runs:
        raise ValueError("no read runs")
    if not margin > 0:
        raise ValueError(f"margin {margin} is not positive")
    length = {len(differences) for _, differences in runs}
    if len(length) != 1 or not length.pop():
        raise ValueError("every run must give the same number of cycles")
    cycles = len(runs[0][1])
    for side, differences in runs:
        if side not in (1, -1):
            raise ValueError(f"side {side} is not +1 or -1")
        for value in differences:
            if not math.isfinite(value):
                raise ValueError(f"not a finite output: {value!r}")
    for first in range(cycles):
        if all(side * value >= margin for side, differences in runs
               for value in differences[first:]):
            return settle + first + 1
    raise ValueError(f"no read of up to {settle + cycles} cycles clears {margin * 1e3:.1f} mV")


def bits(value, width):
    return [(value >> k) & 1 for k in range(width)]


# decks

def servo_lines(fll_text):
    """Element lines of the fll block as the trim deck's fll_servo must hold them, with the
    converter outputs renamed to the probes that measure their currents."""
    match = re.search(r"^\.subckt\s+fll\s+(.*?)$(.*?)^\.ends", fll_text,
                      re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise SimulationError("blocks/fll.sp holds no fll subcircuit")
    lines = []
    for line in match.group(2).splitlines():
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0].lower() == "xconvref":
            words = ["iref_conv" if word == "iref" else word for word in words]
        if words[0].lower() == "xconvfb":
            words = ["ifb_conv" if word == "ifb" else word for word in words]
        lines.append(" ".join(words))
    return match.group(1).split(), lines


def check_servo_deck(fll_text, deck_text):
    """The trim deck's copy of the fll block must follow blocks/fll.sp, port for port and
    element for element."""
    ports, lines = servo_lines(fll_text)
    match = re.search(r"^\.subckt\s+fll_servo\s+(.*?)$(.*?)^\.ends", deck_text,
                      re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise SimulationError("the trim deck holds no fll_servo subcircuit")
    if match.group(1).split() != ports:
        raise SimulationError(f"fll_servo ports differ from the fll block: {match.group(1).strip()}")
    present = {" ".join(line.split()) for line in match.group(2).splitlines()}
    missing = [line for line in lines if line not in present]
    if missing:
        raise SimulationError(f"the trim deck differs from blocks/fll.sp at: {missing[0]}")


def deck_run(corner, name, deck, values, expected, *, stop, pauses=0, seed=None):
    """One deck of benches/fll, at the coarser step first and at the finer one after an abort
    at a reference edge."""
    steps = STEPS[deck]
    for step in steps:
        try:
            text = decks.render(DECKS / f"{deck}.sp", corner, {**values, "tmax": step}, seed)
        except decks.DeckError as error:
            raise SimulationError(f"{deck}.sp: {error}") from None
        try:
            return corner.run(name, text, expected, stops=[stop], pauses=pauses)
        except SimulationError:
            log = corner.directory / f"{name}.log"
            if step == steps[-1] or not log.exists() or not TOO_SMALL.search(log.read_text()):
                raise
            print(f"{name}: time step too small at {step}, run again at the finer step")


def deck_stop(deck, values=None):
    """Stop time of a deck at the corner's defaults, as its .param lines give it."""
    declared = decks.declared((DECKS / f"{deck}.sp").read_text())
    declared.update({key: str(value) for key, value in (values or {}).items()})
    return DECK_STOPS[deck](declared)


def seconds(text):
    scale = {"p": 1e-12, "n": 1e-9, "u": 1e-6}
    text = text.strip()
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)


DECK_STOPS = {
    "offset": lambda p: seconds(p["edge0"]) + int(p["first_read"]) * seconds(p["period"]),
    "latch": lambda p: seconds(p["edge0"]) + int(p["steps"]) * seconds(p["period"]),
    "trim": lambda p: seconds(p["edge0"]) + (int(p["first_read"]) + TRIM_BITS * (
        int(p["settle"]) + int(p["integrate"]) + 1) + int(p["servo_cycles"])) * seconds(p["period"]),
    "search_read": lambda p: seconds(p["edge0"]) + (int(p["settle"]) + int(p["integrate"]))
    * seconds(p["period"]) + 1e-9,
}


def latch_offset(corner, seed):
    """Input-referred offset of the sign latch against the level it sampled, by its own search."""
    figures = deck_run(corner, f"latch_s{seed}", "latch", {}, ["latch_offset", "search_span"],
                       stop=deck_stop("latch"), pauses=LATCH_STEPS, seed=seed)
    offset = figures["latch_offset"]
    if abs(offset) > 0.95 * figures["search_span"]:
        raise SimulationError(f"seed {seed}: the latch's offset lies outside its search")
    return offset


def middle_offset(corner, seed):
    """Lock error of one seed at the middle code, from the servo's current."""
    figures = deck_run(corner, f"offset_s{seed}", "offset", {}, ["servo_before", "current_before"],
                       stop=deck_stop("offset"), seed=seed)
    return lock_offset(figures["servo_before"], figures["current_before"])


def trim_search(corner, seed):
    """The sequencer's search of one seed in one transient, with the offset at the middle code
    before it and the residue at its final code after it."""
    names = (["servo_before", "current_before", "servo_after", "current_after", "final_code"]
             + list(SETTLED_NODES.values()))
    figures = deck_run(corner, f"trim_s{seed}", "trim", {}, names, stop=deck_stop("trim"),
                       pauses=TRIM_BITS + 1, seed=seed)
    signs, codes, outputs, code = search_figures(figures)
    return {"before": lock_offset(figures["servo_before"], figures["current_before"]),
            "after": lock_offset(figures["servo_after"], figures["current_after"]),
            "code": code, "signs": signs, "codes": codes, "outputs": outputs,
            "settled": {node: figures[name] for node, name in SETTLED_NODES.items()}}


def search_read(corner, seed, code, settled, step):
    """Comparator output against its release level at each edge of a band search read."""
    values = {"step": f"{step:.6g}", "settle": SEARCH_SETTLE, "integrate": SEARCH_CYCLES,
              **{f"b{k}": bit for k, bit in enumerate(bits(code, TRIM_BITS))},
              **{name: f"{settled[node]:.6f}" for node, name in SETTLED_NODES.items()}}
    side = "slow" if step < 0 else "fast"
    names = [f"difference_cycle{k}" for k in range(1, SEARCH_CYCLES + 1)]
    figures = deck_run(corner, f"search_s{seed}_{side}", "search_read", values, names,
                       stop=deck_stop("search_read", values), seed=seed)
    return [figures[name] for name in names]


def search(corner):
    """The sequencer's trim of every named seed, the latch and the search read's length."""
    check_servo_deck((corner.root / "blocks/fll.sp").read_text(), (DECKS / "trim.sp").read_text())

    latch = corner.parallel([(f"latch{seed}", latch_offset, (seed,)) for seed in mismatch.SEEDS])
    sigma, latch_worst = latch_spread(latch)
    for seed, offset in zip(mismatch.SEEDS, latch):
        print(f"latch_offset_mv_seed{seed} = {offset * 1e3:.3f}")

    trims = corner.parallel([(f"seed{seed}", trim_search, (seed,)) for seed in mismatch.SEEDS])
    for seed, trim in zip(mismatch.SEEDS, trims):
        reads = " ".join(f"{code}:{sign}:{output * 1e3:+.1f}mV"
                         for code, sign, output in zip(trim["codes"], trim["signs"], trim["outputs"]))
        print(f"seed {seed}: reads {reads}")
        print(f"code_seed{seed} = {trim['code']}")
        print(f"before_pct_seed{seed} = {trim['before'] * 100:.4f}")
        print(f"after_pct_seed{seed} = {trim['after'] * 100:.4f}")
        if trim["code"] != TRIM_MIDDLE:
            step = (trim["before"] - trim["after"]) / (TRIM_MIDDLE - trim["code"])
            print(f"step_pct_seed{seed} = {step * 100:.4f}")
    worst_before, _ = worst([trim["before"] for trim in trims])
    worst_after, index = worst([trim["after"] for trim in trims])

    ring = corner.worker("ring_step")
    read = fll_lock.ring_reader(ring)
    band = band_choice.choose(read, TARGET).band
    reads = {trial: read(trial, band_choice.SEARCH_LEVEL)
             for trial in (band - 1, band, band + 1) if 0 <= trial < band_choice.BANDS}
    corner.add([ring])
    step = band_step(reads, band)
    margin = MARGIN_FACTOR * LATCH_SIGMAS * sigma
    jobs = [(f"search{seed}_{side}", search_read,
             (seed, trim["code"], trim["settled"], sign * step))
            for seed, trim in zip(mismatch.SEEDS, trims) for side, sign in (("slow", -1), ("fast", 1))]
    outputs = corner.parallel(jobs)
    # a slow fb asks for a rise, and the output then climbs above its release level
    runs = [(1 if job[2][3] < 0 else -1, output) for job, output in zip(jobs, outputs)]
    try:
        search_cycles = shortest_read(runs, margin, SEARCH_SETTLE)
    except ValueError as error:
        # the read length is a figure of the plan, not a row, so the trim figures still print
        # when no read of the deck's length clears the margin
        print(f"search read: {error}")
        search_cycles = None
    declared = decks.declared((DECKS / "trim.sp").read_text())
    trim_cycles = int(declared["settle"]) + int(declared["integrate"])

    seed = mismatch.SEEDS[index]
    print(f"offset_before_pct = {abs(worst_before) * 100:.4f}")
    print(f"offset_after_pct = {abs(worst_after) * 100:.4f}")
    print(f"worst_seed = {seed}")
    print(f"latch_sigma_mv = {sigma * 1e3:.3f}")
    print(f"latch_worst_mv = {latch_worst * 1e3:.3f}")
    print(f"band = {band}")
    print(f"band_step_pct = {step * 100:.3f}")
    print(f"trim_read_cycles = {trim_cycles}")
    if search_cycles is not None:
        print(f"search_read_cycles = {search_cycles}")
    entry = {"seed": seed, "code": trims[index]["code"],
             **{name: trims[index]["settled"][node] for node, name in SETTLED_NODES.items()},
             "offset_before_pct": abs(worst_before) * 100, "offset_after_pct": abs(worst_after) * 100,
             "latch_sigma_mv": sigma * 1e3, "trim_read_cycles": trim_cycles}
    if search_cycles is not None:
        entry["search_read_cycles"] = search_cycles
    return entry


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--search", action="store_true",
                        help="trim every named seed by the sequencer's search and write the table")
    parser.add_argument("--transistor", action="store_true",
                        help="lock runs from both sides with the ring and divider on transistors")
    parser.add_argument("--table", type=Path, default=fll_trim.TABLE)
    args = parser.parse_args(argv)
    corner = Corner()
    if args.search:
        fll_trim.write(corner.name, search(corner), args.table)
    else:
        # the search costs about 3e8 device-points a corner, so CI measures the offsets at the
        # middle code alone, and the lock runs take the worst seed and its code from the table
        # that make fll-trim writes, beside the offsets
        entry = fll_trim.lookup(corner.name, args.table)
        check_servo_deck((corner.root / "blocks/fll.sp").read_text(),
                         (DECKS / "offset.sp").read_text())
        settled = {node: entry[name] for node, name in SETTLED_NODES.items()}
        offsets, lock = corner.worker("offsets"), corner.worker("lock")
        with concurrent.futures.ThreadPoolExecutor(2) as pool:
            before = pool.submit(offsets.parallel, [(f"offset{seed}", middle_offset, (seed,))
                                                    for seed in mismatch.SEEDS])
            locked = pool.submit(fll_lock.lock_figures, lock, entry["seed"], entry["code"],
                                 settled, fll_lock.lock_kind(corner.name, args.transistor))
        corner.add([offsets, lock])
        before, _ = before.result(), locked.result()
        for seed, offset in zip(mismatch.SEEDS, before):
            print(f"before_pct_seed{seed} = {offset * 100:.4f}")
        print(f"offset_before_pct = {abs(worst(before)[0]) * 100:.4f}")
        print(f"offset_device_points = {offsets.device_points:.4e}")
    print(corner.spent())
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, mismatch.MismatchError, edges.WaveformError, decks.DeckError,
            fll_trim.TableError, ValueError) as error:
        print(f"error: {error}")
        sys.exit(1)
