"""Lock runs of the frequency-locked loop from a band step below and above the target."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import decks  # noqa: E402
import edges  # noqa: E402
import mismatch  # noqa: E402
import vco_bench  # noqa: E402
from model import band_choice  # noqa: E402
from spice_run import Corner, SimulationError  # noqa: E402

FREF = 250e6
PERIOD = 1 / FREF
RATIO = 19
TARGET = FREF * RATIO
LAST_BAND = band_choice.BANDS - 1
LOCK_DECK = Path(__file__).resolve().parent / "fll" / "lock.sp"
FLL_INSTANCE = "xfll"

# the converters' settled nodes, carried from the trim run into the lock run
SETTLED_NODES = ("xconvref.hold", "xconvfb.hold", "gref", "gfb")
SETTLED_PARAMETERS = dict(zip(SETTLED_NODES, ("held_ref", "held_fb", "gate_ref", "gate_fb")))

# tuning points of the ring for the fit, as shares of vdd, named as the vco bench names them
FIT_POINTS = {0.3: "lo", 0.4: "check_lo", 0.5: "mid", 0.6: "check_hi", 0.7: "hi"}
RING_GUESS = (0.7 * TARGET, 1.15 * TARGET)
# the pick reads band 0 below 13 x fref, and band 15 on settings far from the target, so band 0
# starts from a wide guess and a read that the near guess leaves short of its edges is made
# again from it
WIDE_GUESS = (1.5e9, 1.15 * TARGET)

SIDES = ("below", "above")
TRANSISTOR_RUNS = ("none", "slowest", "both")

CLOSE = 13.05e-9
LOCK_TIME = {"tt": 350e-9, "ss": 400e-9, "ff": 300e-9}
TRANSISTOR_STEP = 5e-12
# the fitted ring has no edges faster than the bench driver's, so its runs step at 10 ps with
# the charge tolerance of the trim runs (FLL note, lock runs)
MODEL_STEP = 10e-12
MODEL_OPTIONS = ".options chgtol=1e-16"

# ways into the lock deck's operating point, tried in order until one converges; at ff each of
# them failed on some start that another one solved, and none adds a shunt; at ss at -40 C the
# Newton steps need more than the default 100 iterations
OPERATING_POINT_OPTIONS = (".options itl1=2000", ".options noopiter itl1=2000",
                           ".options noopiter gmin=1e-13 itl1=2000")
TOO_SMALL = re.compile(r"timestep too small", re.IGNORECASE)
NO_OPERATING_POINT = re.compile(r"operating point could not be simulated|Transient op failed|"
                                r"Transient solution failed")

# the /2 stages make the feedback periods alternate, so every error spans whole pairs of them
MEAN_PAIRS = 5
SETTLE_TOLERANCE = 0.001
RIPPLE_SPAN = 2 * PERIOD


class FigureError(ValueError):
    pass


def _edges(edge_times, least):
    edge_times = np.asarray(edge_times, dtype=float)
    if edge_times.ndim != 1 or edge_times.size < least:
        raise FigureError(f"{edge_times.size} edges, {least} needed")
    if not np.all(np.isfinite(edge_times)) or np.any(np.diff(edge_times) <= 0):
        raise FigureError("edge times must be finite and rising")
    return edge_times


def _positive(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
            or not value > 0:
        raise FigureError(f"{name} is not a positive number: {value!r}")
    return float(value)


# arithmetic

def pair_errors(edge_times, period):
    """Frequency error over each two consecutive feedback periods, and the edge ending it."""
    edge_times = _edges(edge_times, 3)
    period = _positive("period", period)
    spans = edge_times[2:] - edge_times[:-2]
    return edge_times[2:], 2 * period / spans - 1


def mean_error(edge_times, period, pairs=MEAN_PAIRS):
    """Mean frequency error over the last `pairs` pairs of feedback periods."""
    count = 2 * pairs
    edge_times = _edges(edge_times, count + 1)
    period = _positive("period", period)
    return count * period / (edge_times[-1] - edge_times[-1 - count]) - 1


def settling_time(edge_times, start, period, residue, tolerance=SETTLE_TOLERANCE,
                  pairs=MEAN_PAIRS):
    """Time after start from which every pair error stays within tolerance of the residue.

    The last excursion must end before the periods that the residue is taken over, since a
    run that is still moving there has no residue to settle to.
    """
    edge_times = _edges(edge_times, 2 * pairs + 1)
    tolerance = _positive("tolerance", tolerance)
    if not isinstance(residue, (int, float)) or not math.isfinite(residue):
        raise FigureError(f"residue is not finite: {residue!r}")
    ends, errors = pair_errors(edge_times[edge_times > start], period)
    outside = np.nonzero(np.abs(errors - residue) > tolerance)[0]
    if not outside.size:
        return 0.0
    settled = ends[outside[-1]]
    if settled > edge_times[-1 - 2 * pairs]:
        raise FigureError(f"the error still leaves the residue at {settled * 1e9:.1f} ns")
    return float(settled - start)


def ripple(time, values, start, span=RIPPLE_SPAN):
    """Largest peak-to-peak over whole spans from start to the end of the wave."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.ndim != 1 or time.size < 2:
        raise FigureError("time and values must be equal one-dimensional arrays")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(values)):
        raise FigureError("the wave holds a non-finite sample")
    span = _positive("span", span)
    count = int((time[-1] - start) / span * (1 + 1e-9))
    if count < 1:
        raise FigureError("no whole span after the start")
    widest = 0.0
    for k in range(count):
        inside = (time >= start + k * span) & (time <= start + (k + 1) * span)
        if np.count_nonzero(inside) < 2:
            raise FigureError(f"span {k} holds fewer than two samples")
        widest = max(widest, float(values[inside].max() - values[inside].min()))
    return widest


def fit_curve(levels, frequencies, vdd):
    """Cubic through the tuning points about the middle one, in the model's coefficients."""
    levels = np.asarray(levels, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if levels.ndim != 1 or levels.shape != frequencies.shape or levels.size < 4:
        raise FigureError("four or more tuning points are needed")
    if not np.all(np.isfinite(levels)) or not np.all(np.isfinite(frequencies)):
        raise FigureError("a tuning point is not finite")
    vdd = _positive("vdd", vdd)
    if np.any(np.diff(levels) <= 0) or np.any(np.diff(frequencies) <= 0):
        raise FigureError(f"frequency does not rise with vctrl: {frequencies}")
    centre = float(levels[levels.size // 2] * vdd)
    k3, k2, k1, f0 = np.polyfit(levels * vdd - centre, frequencies, 3)
    return {"vc": centre, "f0": float(f0), "k1": float(k1), "k2": float(k2), "k3": float(k3)}


def curve_gain(fit, vctrl):
    """The fitted ring's gain in Hz/V at a control voltage."""
    offset = vctrl - fit["vc"]
    return fit["k1"] + 2 * fit["k2"] * offset + 3 * fit["k3"] * offset ** 2


def ripple_share(peak_to_peak, gain, frequency):
    """Half a peak-to-peak ripple as a share of the frequency, through the ring's gain."""
    if isinstance(peak_to_peak, bool) or not isinstance(peak_to_peak, (int, float)) \
            or not math.isfinite(peak_to_peak) or peak_to_peak < 0:
        raise FigureError(f"ripple is not usable: {peak_to_peak!r}")
    return 0.5 * peak_to_peak * _positive("gain", gain) / _positive("frequency", frequency)


def worst_run(runs, key):
    """Name of the run with the largest magnitude of `key`, the first of equals."""
    if not runs:
        raise FigureError("no runs")
    for name, run in runs.items():
        if not isinstance(run.get(key), (int, float)) or not math.isfinite(run[key]):
            raise FigureError(f"{key} of the run {name} is not a finite number")
    return max(runs, key=lambda name: abs(runs[name][key]))


def lock_starts(band, read, target=TARGET):
    """Band, vctrl level and frequency of the run from below and of the run from above.

    Each run starts in the next band at mid-supply. Past band 0 or 15 it starts in the band
    itself with vctrl at the window's edge, the farthest the logic lets the ring go there.
    """
    starts = {}
    low, high = band_choice.TUNING_WINDOW
    for side, neighbour, edge in (("below", band - 1, low), ("above", band + 1, high)):
        if 0 <= neighbour <= LAST_BAND:
            start = (neighbour, band_choice.SEARCH_LEVEL)
        else:
            start = (band, edge)
        frequency = read(*start)
        if (frequency >= target) if side == "below" else (frequency <= target):
            raise SimulationError(f"no start {side} the target: band {start[0]} at "
                                  f"{start[1]} VDD runs at {frequency / 1e9:.4f} GHz")
        starts[side] = (*start, frequency)
    return starts


# decks

def lock_deck(corner, values, seed):
    """The lock deck at the corner, with the seed's mismatch on the fll block alone."""
    return seeded_deck(LOCK_DECK, corner, values, seed)


def seeded_deck(path, corner, values, seed):
    """A deck at the corner with the seed's mismatch on the fll block alone, since the ring's
    own matching is the vco bench's."""
    try:
        if seed is None:
            return decks.render(path, corner, values)
        title, netlist, control = decks.split(Path(path).read_text())
        netlist = decks.set_parameters(netlist, values)
        definitions, top = decks.subcircuits_apart(decks.expanded(netlist, corner.root))
    except decks.DeckError as error:
        raise SimulationError(f"{Path(path).name}: {error}") from None
    top_lines = top.splitlines()
    found = [k for k, line in enumerate(top_lines) if line.split()[:1] == [FLL_INSTANCE]]
    if len(found) != 1:
        raise SimulationError(f"{Path(path).name} holds {len(found)} {FLL_INSTANCE} lines, one expected")
    definitions = corner.netlist.read_text() + "\n" + definitions
    try:
        definitions, top_lines[found[0]] = mismatch.apply(definitions, top_lines[found[0]], seed)
    except mismatch.MismatchError as error:
        raise SimulationError(f"seed {seed}: {error}") from None
    control = [line.replace(decks.ROOT_MARK, str(corner.root)) for line in control]
    return "\n".join([title, f".include {corner.header}", definitions] + top_lines + control
                     + [".end"]) + "\n"


def ring_reader(corner):
    """Frequency of the nominal ring at a band_range setting, a band and a share of vdd, each
    point run once."""
    found = {}

    def frequency(setting, band, level):
        key = (setting, band, level)
        if key not in found:
            if level not in FIT_POINTS:
                raise SimulationError(f"no tuning point at {level} VDD")
            guess = WIDE_GUESS if band == 0 else RING_GUESS
            try:
                found[key], _ = vco_bench.tuning_point(corner, band, FIT_POINTS[level], *guess,
                                                       setting=setting)
            except SimulationError as error:
                print(f"setting {setting}, band {band} at {level} VDD: {error}; read again from "
                      f"{WIDE_GUESS[0] / 1e9:.1f} GHz")
                found[key], _ = vco_bench.tuning_point(corner, band, FIT_POINTS[level], *WIDE_GUESS,
                                                       setting=setting)
        return found[key]
    return frequency


def ring_choice(read, target=TARGET):
    """The band_range setting by the logic's pick on the ring's own reads, the band for the
    target on that setting, and the reader of that setting's bands."""
    setting = band_choice.pick_range(read).setting

    def at_setting(band, level):
        return read(setting, band, level)
    return setting, band_choice.choose(at_setting, target).band, at_setting


def ring_fit(corner, read, band):
    levels = sorted(FIT_POINTS)
    return fit_curve(levels, [read(band, level) for level in levels], corner.vdd)


def lock_values(start, setting, code, settled, fit, transistor, lock_time, step=None):
    """Parameters of the lock deck for one start."""
    band, level, _ = start
    values = {"band": band, "band_range": setting, "ratio": RATIO, "code": code,
              "held": int(level == band_choice.SEARCH_LEVEL), "level": level, "close": CLOSE,
              "tstop": CLOSE + lock_time,
              "tmax": step or (TRANSISTOR_STEP if transistor else MODEL_STEP),
              "ring_model": 0 if transistor else 1}
    if not transistor:
        values.update({key: fit[key] for key in ("f0", "k1", "k2", "k3", "vc")})
    for node, value in settled.items():
        if node not in SETTLED_PARAMETERS:
            raise SimulationError(f"no settled node {node} in the lock deck")
        values[SETTLED_PARAMETERS[node]] = value
    return values


def lock_run(corner, seed, setting, code, settled, start, fit, transistor):
    """One lock run from a start band, and its figures over the run's last pairs of periods.
    A fitted run that ngspice stops with too small a time step is made again at 5 ps."""
    if transistor:
        return _lock_run(corner, seed, setting, code, settled, start, fit, True, TRANSISTOR_STEP, "")
    try:
        return _lock_run(corner, seed, setting, code, settled, start, fit, False, MODEL_STEP,
                         MODEL_OPTIONS)
    except SimulationError:
        log = corner.directory / "lock.log"
        text = log.read_text(errors="replace") if log.is_file() else ""
        if not TOO_SMALL.search(text) or NO_OPERATING_POINT.search(text):
            raise
        print(f"lock run from band {start[0]}: time step too small at {MODEL_STEP * 1e12:.0f} ps, "
              f"run again at {TRANSISTOR_STEP * 1e12:.0f} ps")
        return _lock_run(corner, seed, setting, code, settled, start, fit, False, TRANSISTOR_STEP, "")


def _lock_run(corner, seed, setting, code, settled, start, fit, transistor, step, extra):
    band = start[0]
    stop = CLOSE + LOCK_TIME[corner.name]
    # at ff the operating point fails from some of the trim's converter nodes, so the last
    # tries start those nodes at the deck's own values, which the loop leaves within its
    # first cycles
    tries = [(options, settled, "the trim's") for options in OPERATING_POINT_OPTIONS]
    if settled:
        tries += [(options, {}, "the deck's") for options in OPERATING_POINT_OPTIONS]
    for options, nodes, source in tries:
        deck = lock_deck(corner, lock_values(start, setting, code, nodes, fit, transistor,
                                             LOCK_TIME[corner.name], step), seed)
        title, rest = deck.split("\n", 1)
        try:
            added = f"{options}\n{extra}" if extra else options
            figures = corner.run("lock", f"{title}\n{added}\n{rest}", ["fll_power"], stops=[stop])
            break
        except SimulationError:
            log = corner.directory / "lock.log"
            if not (log.is_file() and NO_OPERATING_POINT.search(log.read_text(errors="replace"))):
                raise
            print(f"no operating point from band {band} with '{options}' and {source} converter nodes")
    else:
        raise SimulationError(f"no operating point for the lock run from band {band}")
    print(f"lock run from band {band}: {source} converter nodes, '{options}'")

    time, (fb, vctrl, integrator) = edges.read_wrdata(corner.directory / "lock_wave.txt", 3)
    fb_edges = edges.rising_edges(time, fb, corner.vdd / 2)
    fb_edges = fb_edges[fb_edges > CLOSE]
    expected = LOCK_TIME[corner.name] / PERIOD
    if not 0.8 * expected <= fb_edges.size <= 1.2 * expected:
        raise SimulationError(f"lock run from band {band}: {fb_edges.size} feedback edges after "
                              f"the close, about {expected:.0f} expected")
    residue = mean_error(fb_edges, PERIOD)
    held = fb_edges[-1 - 2 * MEAN_PAIRS]
    lock_voltage = float(np.mean(integrator[time >= held]))
    c1_ripple = ripple(time, integrator, held)
    share = ripple_share(c1_ripple, curve_gain(fit, lock_voltage), TARGET)
    return {"band": band, "level": start[1], "mean_error": residue,
            "settle": settling_time(fb_edges, CLOSE, PERIOD, residue),
            "vctrl_ripple": ripple(time, vctrl, held), "c1_ripple": c1_ripple,
            "c1_share": share, "handover": abs(residue) + share, "vlock": lock_voltage,
            "power": figures["fll_power"]}


def lock_figures(corner, seed, code, settled, transistor="slowest"):
    """Band reads, the lock runs and their figures, printed and returned.

    `seed` is the worst seed after trim (None for the nominal die) and `code` its trim code,
    `settled` the converters' nodes from its trim run by SETTLED_NODES. `transistor` picks the
    runs: "none" runs both sides on the fitted ring, "slowest" adds the side that settles last
    there on transistors, and "both" runs both sides on transistors alone.
    """
    if transistor not in TRANSISTOR_RUNS:
        raise SimulationError(f"no lock runs named {transistor!r}")
    points, seconds = corner.device_points, corner.cpu_seconds
    ring = corner.worker("ring")
    setting, band, read = ring_choice(ring_reader(ring))
    starts = lock_starts(band, read)
    fits = {side: ring_fit(ring, read, starts[side][0]) for side in SIDES}
    corner.add([ring])

    def side_runs(kind, sides):
        results = corner.parallel([
            (f"lock_{kind}_{side}", lock_run,
             (seed, setting, code, settled, starts[side], fits[side], kind == "transistor"))
            for side in sides])
        return {f"{kind}_{side}": {**result, "side": side} for side, result in zip(sides, results)}

    runs = side_runs("transistor" if transistor == "both" else "fitted", SIDES)
    fitted_points = corner.device_points - points
    if transistor == "slowest":
        slowest = runs[worst_run(runs, "settle")]["side"]
        runs.update(side_runs("transistor", (slowest,)))
    for run in runs.values():
        run["start_error"] = starts[run["side"]][2] / TARGET - 1

    worse = worst_run(runs, "mean_error")
    print(f"lock_seed = {seed if seed is not None else 0}")
    print(f"lock_code = {code}")
    print(f"band_range = {setting}")
    print(f"band = {band}")
    for name, run in runs.items():
        print(f"start_band_{name} = {run['band']}")
        print(f"start_vctrl_{name}_of_vdd = {run['level']}")
        print(f"start_error_{name}_pct = {run['start_error'] * 100:.4f}")
        print(f"mean_error_{name}_pct = {run['mean_error'] * 100:.4f}")
        print(f"settle_{name}_ns = {run['settle'] * 1e9:.1f}")
        print(f"vctrl_ripple_{name}_mv = {run['vctrl_ripple'] * 1e3:.2f}")
        print(f"c1_ripple_{name}_mv = {run['c1_ripple'] * 1e3:.3f}")
        print(f"c1_ripple_{name}_pct = {run['c1_share'] * 100:.4f}")
        print(f"handover_error_{name}_pct = {run['handover'] * 100:.4f}")
        print(f"vlock_{name}_v = {run['vlock']:.4f}")
    print(f"worse run: {worse}")
    figures = {
        "mean_error_pct": runs[worse]["mean_error"] * 100,
        "error_pct": abs(runs[worse]["mean_error"]) * 100,
        "settle_ns": max(run["settle"] for run in runs.values()) * 1e9,
        "vctrl_ripple_mv": max(run["vctrl_ripple"] for run in runs.values()) * 1e3,
        "c1_ripple_mv": max(run["c1_ripple"] for run in runs.values()) * 1e3,
        "c1_ripple_pct": max(run["c1_share"] for run in runs.values()) * 100,
        "handover_error_pct": max(run["handover"] for run in runs.values()) * 100,
        "power_uw": max(run["power"] for run in runs.values()) * 1e6,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    print(f"lock_device_points = {fitted_points:.4e}")
    if transistor == "slowest":
        print(f"transistor_device_points = {corner.device_points - points - fitted_points:.4e}")
    print(f"lock_cpu_s = {corner.cpu_seconds - seconds:.1f}")
    return {"band_range": setting, "band": band, "runs": runs, **figures}


def lock_kind(corner_name, transistor):
    """Lock runs of a corner: both sides on transistors when asked, else both on the fitted
    ring, with the slower side on transistors too at tt."""
    if transistor:
        return "both"
    return "slowest" if corner_name == "tt" else "none"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    seed = os.environ.get("FLL_SEED")
    parser.add_argument("--seed", type=int, default=int(seed) if seed else None,
                        help="mismatch seed of the fll block (FLL_SEED), nominal if left out")
    parser.add_argument("--code", type=int, default=int(os.environ.get("FLL_CODE", 128)),
                        help="trim code (FLL_CODE)")
    parser.add_argument("--transistor", action="store_true",
                        default=bool(os.environ.get("FLL_TRANSISTOR")),
                        help="both sides with the ring and divider on transistors (FLL_TRANSISTOR)")
    args = parser.parse_args(argv)
    try:
        corner = Corner()
        lock_figures(corner, args.seed, args.code, {}, lock_kind(corner.name, args.transistor))
        print(corner.spent())
    except (SimulationError, edges.WaveformError, FigureError, ValueError) as error:
        print(f"fll lock runs failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
