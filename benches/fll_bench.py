"""Frequency-locked loop: the sequencer's trim of the named seeds, a band search read on the
ring, and the lock runs."""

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
# maximum step and added options of each deck, tried in order until one runs to its end; at
# 80 ps ngspice stops about one trim run in five with too small a time step, at a point that
# moves with any change of the run, so the trapezoidal rule damped a little comes next, and
# then 10 ps, since a whole trim run at 5 ps takes 6.1e7 device-points; the search read's
# operating point takes the lock runs' ways into it
STEPS = {"trim": (("80p", ""), ("80p", ".options xmu=0.4"), ("10p", "")),
         "latch": (("5p", ""),),
         "search_read": tuple(("5p", options) for options in fll_lock.OPERATING_POINT_OPTIONS)}
TOO_SMALL = re.compile(r"timestep too small", re.IGNORECASE)
LATCH_STEPS = 10
# a search read: band_fast for FAST_CYCLES from the band change, integration of up to
# SEARCH_CYCLES, then the strobe's cycle and two of the logic's synchroniser; the logic takes
# one length at every corner, the longest that any corner needs, so the reads run to 32
FAST_CYCLES = 7
SEARCH_CYCLES = 32
STROBE_CYCLES = 3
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


def deck_run(corner, name, deck, values, expected, *, stop, pauses=0, seed=None, render=None):
    """One deck of benches/fll, tried in the order of STEPS until ngspice does not find its time
    step too small."""
    render = render or decks.render
    tries = STEPS[deck]
    for step, options in tries:
        try:
            text = render(DECKS / f"{deck}.sp", corner, {**values, "tmax": step}, seed)
        except decks.DeckError as error:
            raise SimulationError(f"{deck}.sp: {error}") from None
        if options:
            title, rest = text.split("\n", 1)
            text = f"{title}\n{options}\n{rest}"
        try:
            return corner.run(name, text, expected, stops=[stop], pauses=pauses)
        except SimulationError:
            log = corner.directory / f"{name}.log"
            text = log.read_text(errors="replace") if log.exists() else ""
            if (step, options) == tries[-1] or not TOO_SMALL.search(text):
                raise
            failure = ("no operating point" if fll_lock.NO_OPERATING_POINT.search(text)
                       else "time step too small")
            print(f"{name}: {failure} at {step} {options}".rstrip() + ", run again")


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
    "latch": lambda p: seconds(p["edge0"]) + int(p["steps"]) * seconds(p["period"]),
    "trim": lambda p: seconds(p["edge0"]) + (int(p["first_read"]) + TRIM_BITS * (
        int(p["settle"]) + int(p["integrate"]) + 3) + int(p["servo_cycles"])) * seconds(p["period"]),
    "search_read": lambda p: seconds(p["edge0"]) + (int(p["change"]) + int(p["fast_cycles"])
                                                    + int(p["integrate"])) * seconds(p["period"])
    + seconds(p["lag"]) + 1e-9,
}


def latch_offset(corner, seed):
    """Input-referred offset of the strobed sign latch against a level sampled afresh for each
    decision, by its own search."""
    figures = deck_run(corner, f"latch_s{seed}", "latch", {}, ["latch_offset", "search_span"],
                       stop=deck_stop("latch"), pauses=2 * LATCH_STEPS, seed=seed)
    offset = figures["latch_offset"]
    if abs(offset) > 0.95 * figures["search_span"]:
        raise SimulationError(f"seed {seed}: the latch's offset lies outside its search")
    return offset


def trim_search(corner, seed):
    """The sequencer's search of one seed in one transient, with the offset at the middle code
    before it and the residue at its final code after it."""
    names = (["servo_before", "current_before", "servo_after", "current_after", "final_code"]
             + list(SETTLED_NODES.values()))
    figures = deck_run(corner, f"trim_s{seed}", "trim", {}, names, stop=deck_stop("trim"),
                       pauses=TRIM_BITS, seed=seed)
    signs, codes, outputs, code = search_figures(figures)
    return {"seed": seed,
            "before": lock_offset(figures["servo_before"], figures["current_before"]),
            "after": lock_offset(figures["servo_after"], figures["current_after"]),
            "code": code, "signs": signs, "codes": codes, "outputs": outputs,
            "settled": {node: figures[name] for node, name in SETTLED_NODES.items()}}


def read_bands(band, bands=band_choice.BANDS):
    """Middle band of the reads and the two band changes: to a band below it from the band
    above (the ring slow), and to the band above from the band below (the ring fast)."""
    if not 0 <= band < bands or bands < 3:
        raise ValueError(f"band {band} outside 0 to {bands - 1}")
    middle = min(max(band, 1), bands - 2)
    return middle, {"slow": (middle + 1, middle - 1), "fast": (middle - 1, middle + 1)}


def read_period(frequency, ratio=RATIO):
    """Reference period that puts the ring's frequency on the target of ratio, in whole
    picoseconds so that the deck's stop time prints exactly."""
    if not math.isfinite(frequency) or not frequency > 0:
        raise ValueError(f"frequency {frequency!r} is not positive")
    return round(ratio / frequency * 1e12) * 1e-12


def search_read(corner, seed, setting, code, settled, bands, period):
    """Comparator output against its release level at each edge of a band search read on the
    ring, the divided ring's error over the read and the strobed sign."""
    band_from, band_to = bands
    values = {"band_from": band_from, "band_to": band_to, "band_range": setting, "ratio": RATIO,
              "code": code, "period": f"{round(period * 1e12)}p", "integrate": SEARCH_CYCLES}
    nodes = {fll_lock.SETTLED_PARAMETERS[node]: f"{settled[node]:.6f}" for node in SETTLED_NODES}
    name = f"read_s{seed}_b{band_to}"
    names = [f"difference_cycle{k}" for k in range(1, SEARCH_CYCLES + 1)]
    stop = deck_stop("search_read", values)
    # at ff the operating point fails for some seeds whatever the converter nodes, and the fll
    # block's supply then ramps from zero, as in the trim runs
    try:
        figures = deck_run(corner, name, "search_read", {**values, **nodes},
                           names + ["fb_error", "strobed_sign"], stop=stop, seed=seed,
                           render=fll_lock.seeded_deck)
    except SimulationError:
        log = corner.directory / f"{name}.log"
        if not (log.is_file() and fll_lock.NO_OPERATING_POINT.search(log.read_text(errors="replace"))):
            raise
        print(f"{name}: no operating point, run again with the fll block's supply ramped")
        try:
            figures = deck_run(corner, name, "search_read", {**values, **nodes, "fll_ramp": 1},
                               names + ["fb_error", "strobed_sign"], stop=stop, seed=seed,
                               render=fll_lock.seeded_deck)
        except SimulationError as error:
            if not fll_lock.NO_OPERATING_POINT.search(log.read_text(errors="replace")):
                raise
            raise NoOperatingPoint(f"{name}: no operating point") from error
    return {"differences": [figures[name] for name in names], "error": figures["fb_error"],
            "sign": int(figures["strobed_sign"])}


def cycle_signs(differences):
    """The sign that a strobe at each cycle of the integration would latch, + where the output
    stands above its release level (the frequency must rise), as one string."""
    for value in differences:
        if not math.isfinite(value):
            raise ValueError(f"not a finite output: {value!r}")
    if not differences:
        raise ValueError("no cycles")
    return "".join("+" if value > 0 else "-" for value in differences)


def read_cycles(integration):
    """The whole read, from the band change to the synchronised sign, in reference cycles."""
    return FAST_CYCLES + integration + STROBE_CYCLES


class NoOperatingPoint(SimulationError):
    pass


def ring_reads(corner, dies, sigma, missing_allowed=False):
    """Search reads on the ring one band step below and above the target for each die, a die
    being (seed, code, settled nodes), and the shortest integration that clears twice the
    latch's offset on every run. With missing_allowed, a run that finds no operating point is
    listed and left out, and no integration is returned if any was left out."""
    ring = corner.worker("ring_step")
    setting, band, read = fll_lock.ring_choice(fll_lock.ring_reader(ring))
    middle, changes = read_bands(band)
    levels = {trial: read(trial, band_choice.SEARCH_LEVEL) for trial in (middle - 1, middle, middle + 1)}
    corner.add([ring])
    period = read_period(levels[middle])
    jobs = [(f"read{seed}_{side}", search_read, (seed, setting, code, settled, changes[side], period))
            for seed, code, settled in dies for side in ("slow", "fast")]

    def attempt(worker, *arguments):
        try:
            return search_read(worker, *arguments)
        except NoOperatingPoint as error:
            if not missing_allowed:
                raise
            return error

    results = corner.parallel([(folder, attempt, arguments) for folder, _, arguments in jobs])
    margin = MARGIN_FACTOR * LATCH_SIGMAS * sigma
    runs, wrong, left_out = [], 0, []
    for job, result in zip(jobs, results):
        seed, side = job[2][0], "slow" if job[2][4] == changes["slow"] else "fast"
        if isinstance(result, NoOperatingPoint):
            left_out.append(f"seed{seed}_{side}")
            continue
        # a slow ring asks for a rise, and the output then climbs above its release level
        run = (1 if side == "slow" else -1, result["differences"])
        runs.append(run)
        wrong += result["sign"] != (1 if side == "slow" else 0)
        print(f"read_error_pct_seed{seed}_{side} = {result['error'] * 100:.3f}")
        print(f"read_strobed_sign_seed{seed}_{side} = {result['sign']}")
        print(f"read signs, seed {seed} {side}, cycle 1 on: {cycle_signs(result['differences'])}")
        try:
            print(f"read_clears_seed{seed}_{side} = {shortest_read([run], margin, 0)}")
        except ValueError:
            print(f"read_clears_seed{seed}_{side} = none within {SEARCH_CYCLES}")
    print(f"read_band_range = {setting}")
    print(f"read_band = {middle}")
    print(f"read_reference_mhz = {1e-6 / period:.3f}")
    print(f"read_margin_mv = {margin * 1e3:.2f}")
    print(f"read_wrong_signs = {wrong}")
    print(f"read_without_operating_point = {len(left_out)}")
    if left_out:
        print(f"search read: no operating point for {' '.join(left_out)}, so no read length")
        return None
    try:
        integration = shortest_read(runs, margin, 0)
    except ValueError as error:
        print(f"search read: {error}")
        return None
    print(f"search_integration_cycles = {integration}")
    print(f"search_read_cycles = {read_cycles(integration)}")
    return integration


def trims_and_latch(corner):
    """The sequencer's trim of every named seed and the strobed latch's offsets, printed."""
    latch = corner.parallel([(f"latch{seed}", latch_offset, (seed,)) for seed in mismatch.SEEDS])
    sigma, latch_worst = latch_spread(latch)
    for seed, offset in zip(mismatch.SEEDS, latch):
        print(f"latch_offset_mv_seed{seed} = {offset * 1e3:.3f}")
    print(f"latch_sigma_mv = {sigma * 1e3:.3f}")
    print(f"latch_worst_mv = {latch_worst * 1e3:.3f}")
    return sigma


def trim_figures(trims):
    """Per-seed lines and the worst offsets before and after the search, printed."""
    for trim in trims:
        seed = trim["seed"]
        reads = " ".join(f"{code}:{sign}:{output * 1e3:+.1f}mV"
                         for code, sign, output in zip(trim["codes"], trim["signs"], trim["outputs"]))
        print(f"seed {seed}: reads {reads}")
        print(f"code_seed{seed} = {trim['code']}")
        print(f"before_pct_seed{seed} = {trim['before'] * 100:.4f}")
        print(f"after_pct_seed{seed} = {trim['after'] * 100:.4f}")
    worst_before, _ = worst([trim["before"] for trim in trims])
    worst_after, index = worst([trim["after"] for trim in trims])
    print(f"offset_before_pct = {abs(worst_before) * 100:.4f}")
    print(f"offset_after_pct = {abs(worst_after) * 100:.4f}")
    print(f"worst_seed = {trims[index]['seed']}")
    return trims[index], abs(worst_before), abs(worst_after)


def search(corner):
    """make fll-trim: the trim of every named seed, and the search read on the ring for each."""
    check_servo_deck((corner.root / "blocks/fll.sp").read_text(), (DECKS / "trim.sp").read_text())
    sigma = trims_and_latch(corner)
    trims = corner.parallel([(f"seed{seed}", trim_search, (seed,)) for seed in mismatch.SEEDS])
    chosen, before, after = trim_figures(trims)
    integration = ring_reads(corner, [(trim["seed"], trim["code"], trim["settled"]) for trim in trims],
                             sigma, missing_allowed=True)
    declared = decks.declared((DECKS / "trim.sp").read_text())
    entry = {"seed": chosen["seed"], "code": chosen["code"],
             **{name: chosen["settled"][node] for node, name in SETTLED_NODES.items()},
             "offset_before_pct": before * 100, "offset_after_pct": after * 100,
             "latch_sigma_mv": sigma * 1e3,
             "trim_read_cycles": int(declared["settle"]) + int(declared["integrate"])}
    if integration is not None:
        entry["search_integration_cycles"] = integration
        entry["search_read_cycles"] = read_cycles(integration)
    return entry


def check_table(entry, chosen, corner_name):
    """The lock runs take the table's die, which must be the one this run's search found."""
    if (entry["seed"], entry["code"]) != (chosen["seed"], chosen["code"]):
        raise SimulationError(
            f"model/fll_trim.toml gives seed {entry['seed']} on code {entry['code']} at "
            f"{corner_name}, and this run's search gives seed {chosen['seed']} on code "
            f"{chosen['code']}; run make fll-trim")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--search", action="store_true",
                        help="the search read on the ring for every named seed, and the table")
    parser.add_argument("--transistor", action="store_true",
                        help="lock runs from both sides with the ring and divider on transistors")
    parser.add_argument("--table", type=Path, default=fll_trim.TABLE)
    args = parser.parse_args(argv)
    corner = Corner()
    if args.search:
        fll_trim.write(corner.name, search(corner), args.table)
        print(corner.spent())
        return 0

    # the lock runs and the worst seed's read on the ring take the die of make fll-trim's
    # table, so they run beside the search, which must then find the same die
    entry = fll_trim.lookup(corner.name, args.table)
    check_servo_deck((corner.root / "blocks/fll.sp").read_text(), (DECKS / "trim.sp").read_text())
    settled = {node: entry[name] for node, name in SETTLED_NODES.items()}
    parts = {name: corner.worker(name) for name in ("latch", "trim", "read", "lock")}
    with concurrent.futures.ThreadPoolExecutor(len(parts)) as pool:
        latch = pool.submit(trims_and_latch, parts["latch"])
        trims = pool.submit(parts["trim"].parallel, [(f"seed{seed}", trim_search, (seed,))
                                                     for seed in mismatch.SEEDS])
        locked = pool.submit(fll_lock.lock_figures, parts["lock"], entry["seed"], entry["code"],
                             settled, fll_lock.lock_kind(corner.name, args.transistor))
        sigma = latch.result()
        # a read with no operating point on any start is printed and leaves no read length,
        # which the lock and trim figures do not need
        reads = pool.submit(ring_reads, parts["read"], [(entry["seed"], entry["code"], settled)],
                            sigma, missing_allowed=True)
        chosen, _, _ = trim_figures(trims.result())
        reads.result()
        locked.result()
    corner.add(parts.values())
    check_table(entry, chosen, corner.name)
    for name, part in parts.items():
        print(f"{name}_part_device_points = {part.device_points:.4e}")
    print(corner.spent())
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, mismatch.MismatchError, edges.WaveformError, decks.DeckError,
            fll_trim.TableError, ValueError) as error:
        print(f"error: {error}")
        sys.exit(1)
