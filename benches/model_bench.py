"""The loop model at one corner from the blocks measured there, judged through the logic's pump
table, and the plant file that the logic's co-simulation runs against."""

import argparse
import itertools
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

# the loop model's small matrix exponentials run faster on one thread
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import decks  # noqa: E402
import edges  # noqa: E402
import pump_bench  # noqa: E402
import pump_code  # noqa: E402
import vco_bench  # noqa: E402
from spice_run import Corner, SimulationError  # noqa: E402
from model import band_choice, fll_trim, pll_model, pump_table  # noqa: E402

FREF = 250e6
SPEED_BINS = range(7)
LEVELS = (0.30, 0.40, 0.50, 0.60, 0.70)
GAIN_LEVELS = pump_table.GAIN_LEVELS
HALF_ENDS = pump_table.HALF_ENDS
DECKS = Path(__file__).resolve().parent / "model"
ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "pll.limits.toml"
LOGIC_BENCH = ROOT / "benches" / "logic_bench.py"
BUDGET = 5e7

# the fll's gain: the feedback converter at 2% either side of the reference, the trim bank's
# step over 16 codes, and the comparator's output for 2% and 25% of the converters' current,
# on vctrl and, for the reads, open
FB_SHARE = 0.02
TRIM_MIDDLE = 128
TRIM_SPAN = 16
SMALL_SHARE = 0.02
LARGE_SHARE = 0.25
RELEASE = 20e-9
INTEGRATOR_STOP = 100e-9
SLOPE_SKIP = 10e-9
SLOPE_SPAN = 10e-9
RAIL_SHARES = (0.15, 0.85)

# hand-over residue at the fll_handover bound, and a read's integration and latch margin as the
# logic runs them (twice three sigma of the latch)
RESIDUE = 0.005
SEARCH_INTEGRATE = 18
LATCH_MARGIN = 6

LOOP = {"r": pll_model.LoopParams.r_nominal, "c1": pll_model.LoopParams.c1_nominal,
        "c2": pll_model.LoopParams.c2_nominal}

# at 20 ps the converters' run stopped with too small a time step at the /2 stages' release, and
# at tt and -40 C its operating point needed more than the default Newton iterations
TRIES = (("10p", ""), ("10p", ".options itl1=2000"), ("10p", ".options noopiter itl1=2000"),
         ("5p", ".options itl1=2000"))
RETRY = re.compile(r"timestep too small|operating point could not be simulated", re.IGNORECASE)

# at ss and -40 C the switching deck, with the lock sampler in the detector's block, found no
# operating point from either of the pump bench's two starts
SWITCHING_STARTS = (".options noopiter", "", ".options itl1=2000", ".options noopiter itl1=2000")


class BenchError(ValueError):
    pass


# arithmetic

def settings_list(text):
    """Band_range settings from a comma-separated list, each 0 to 7."""
    if not text:
        return []
    try:
        values = sorted({int(part) for part in text.split(",")})
    except ValueError:
        raise BenchError(f"settings {text!r} are not whole numbers") from None
    if any(not 0 <= value < band_choice.SETTINGS for value in values):
        raise BenchError(f"a setting of {values} is outside 0 to {band_choice.SETTINGS - 1}")
    return values


def reachable_settings(band15, band0, margin):
    """Every setting that the logic's pick can end on when each band 15 read within `margin`
    of 20 x fref may go either way, as the plant's reads do."""
    found = set()
    for choices in itertools.product((False, True), repeat=band_choice.SETTINGS.bit_length() - 1):
        ambiguous = iter(choices)

        def read(setting, band, level):
            value = (band15 if band == band_choice.BANDS - 1 else band0)[setting]
            if band == band_choice.BANDS - 1 and abs(value / band_choice.PICK_FAST - 1) < margin:
                return band_choice.PICK_FAST * (1.001 if next(ambiguous) else 0.999)
            return value

        try:
            found.add(band_choice.pick_range(read).setting)
        except band_choice.RangeError:
            continue
    if not found:
        raise BenchError("no setting passes the pick's band 0 read")
    return sorted(found)


def converter_gain(currents):
    """Change of the feedback converter's current per unit of relative frequency error, from
    {share: current} at feedback frequencies either side of the reference."""
    shares = sorted(currents)
    if len(shares) < 2:
        raise BenchError("the converter's gain needs two frequencies")
    values = [currents[share] for share in shares]
    if not all(isinstance(v, float) and math.isfinite(v) for v in values + shares):
        raise BenchError("a converter current is not a finite number")
    gain = np.polyfit(np.array(shares) - 1, values, 1)[0]
    if gain <= 0:
        raise BenchError(f"the feedback converter's current falls as its clock runs faster ({gain:.3e} A)")
    return float(gain)


def ramp_slope(time, volts, start, vdd, skip=SLOPE_SKIP, span=SLOPE_SPAN, rails=RAIL_SHARES):
    """Slope of a ramp from `skip` after its start until it leaves the rails' shares of VDD
    or the wave ends, by a straight fit; at least `span` of it must lie inside."""
    time = np.asarray(time, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if time.ndim != 1 or time.shape != volts.shape or time.size < 3:
        raise BenchError("time and voltage must be equal series")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(volts)) or np.any(np.diff(time) < 0):
        raise BenchError("the wave holds a non-finite sample or runs backwards")
    low, high = rails[0] * vdd, rails[1] * vdd
    after = time >= start + skip
    outside = np.nonzero(after & ((volts < low) | (volts > high)))[0]
    end = time[outside[0]] if outside.size else time[-1]
    inside = after & (time <= end)
    if not np.any(inside) or end - (start + skip) < span:
        raise BenchError(f"the ramp stays inside {rails[0]} to {rails[1]} VDD for less than "
                         f"{span * 1e9:.0f} ns")
    return float(np.polyfit(time[inside], volts[inside], 1)[0])


def integrator_gain(slopes):
    """Volts a second of vctrl per ampere of input difference from {difference: slope}; a
    higher feedback current must pull vctrl down."""
    if not slopes:
        raise BenchError("no integrator runs")
    gains = []
    for difference, slope in slopes.items():
        if difference == 0 or not math.isfinite(slope):
            raise BenchError("an integrator run has no difference or no slope")
        if slope * difference >= 0:
            raise BenchError(f"vctrl moves with the feedback current ({difference:.3e} A, "
                             f"{slope:.3e} V/s), so the loop would run away")
        gains.append(-slope / difference)
    return float(np.mean(gains))


def loop_gain_range(frequency, vdd, choices):
    """Least and greatest Kvco/(N fref) in 1/V over every bin's bands at the gain levels."""
    values = []
    for speed_bin, choice in choices.items():
        ratio = 13 + speed_bin
        for band in pump_table.bands_of(choice):
            gains = band_choice.ring_gains(GAIN_LEVELS, [frequency(band, level) for level in GAIN_LEVELS],
                                           vdd)
            values += [gain / (ratio * FREF) for gain in gains]
    if not values:
        raise BenchError("no band to take the ring's gain from")
    return min(values), max(values)


def fll_figures(converter, integrator_small, integrator_slew, loop_gains):
    """The plant's rate and slew from the converters' gain (A per unit error), the integrator's
    gain (V/s per A), its slowest slew (V/s) and the least Kvco/(N fref) in 1/V."""
    for name, value in (("converter gain", converter), ("integrator gain", integrator_small),
                        ("slew", integrator_slew), ("ring gain", loop_gains)):
        if not (isinstance(value, float) and math.isfinite(value) and value > 0):
            raise BenchError(f"the {name} is not a positive number: {value!r}")
    return converter * integrator_small * loop_gains, integrator_slew * loop_gains


def trim_figures(entry, step, current_share):
    """The plant's signed offset at the middle code and the trim step.

    The offset is the worst untrimmed one over the named seeds, on the side of the die that the
    table keeps (a code below the middle means the die settles fast). The table gives it as the
    servo's current over the reference converter's, so it is turned into a frequency error by
    `current_share`, the converter's current over its change per unit of relative frequency.
    """
    for name, value in (("trim step", step), ("current share", current_share)):
        if not (isinstance(value, float) and math.isfinite(value) and value > 0):
            raise BenchError(f"the {name} is not a positive number: {value!r}")
    side = 1 if entry["code"] < TRIM_MIDDLE else -1
    return side * entry["offset_before_pct"] / 100 * current_share, step


def read_margin(latch_sigma, integrator_small, converter, cycles=SEARCH_INTEGRATE):
    """Least relative error that a read of `cycles` integration clears twice three sigma of the
    latch by."""
    change = integrator_small * converter * cycles / FREF
    if not (math.isfinite(change) and change > 0 and latch_sigma > 0):
        raise BenchError("the read's gain or the latch's spread is not positive")
    return LATCH_MARGIN * latch_sigma / change


def worst_cases(cases):
    """The least bandwidth, greatest bandwidth and least margin over {name: Spread}, each with
    the case that gives it."""
    if not cases:
        raise BenchError("no loop cases")
    low = min(cases, key=lambda name: cases[name].bandwidth_min)
    high = max(cases, key=lambda name: cases[name].bandwidth_max)
    margin = min(cases, key=lambda name: cases[name].phase_margin_min)
    return ((low, cases[low].bandwidth_min), (high, cases[high].bandwidth_max),
            (margin, cases[margin].phase_margin_min))


def plant_name(corner, temp, limits=LIMITS):
    """tt, ss, ff at the corner's own temperature, else the corner with _cold or _hot."""
    try:
        entries = tomllib.loads(Path(limits).read_text())["corner"]
        corners = {entry["name"]: entry["temp"] for entry in entries}
    except (OSError, KeyError, TypeError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"the corners' temperatures can't be read: {error}") from None
    if corner not in corners:
        raise BenchError(f"no corner {corner}")
    if abs(temp - corners[corner]) < 1e-9:
        return corner
    return f"{corner}_cold" if temp < corners[corner] else f"{corner}_hot"


def toml_list(values, digits=6):
    return "[" + ", ".join(f"{value:.{digits}e}" for value in values) + "]"


def plant_text(plant, command):
    """The plant file, in the shared format, with the fill's extra keys under [pump]."""
    lines = [f"# Generated by {command}; do not edit by hand.",
             f'corner = "{plant["corner"]}"',
             f"vdd = {plant['vdd']:.4f}",
             f"temp = {plant['temp']:g}",
             f"f_ref = {FREF:.6e}",
             f"res_scale = {plant['res_scale']:g}",
             f"cap_scale = {plant['cap_scale']:g}",
             "",
             "[ring]",
             "levels = [" + ", ".join(f"{level:.2f}" for level in LEVELS) + "]"]
    for setting in sorted(plant["settings"]):
        rows = plant["settings"][setting]
        lines += ["", f"[ring.setting.{setting}]", "frequency = ["]
        lines += [f"  {toml_list(row)}," for row in rows]
        lines.append("]")
    lines += ["", "[ring.pick]",
              f"band15_mid = {toml_list(plant['band15_mid'])}",
              f"band0_mid = {toml_list(plant['band0_mid'])}",
              "", "[pump]",
              f"gain = {toml_list(plant['gains'][0.50])}",
              "gain_levels = [" + ", ".join(f"{level:.2f}" for level in GAIN_LEVELS) + "]",
              "gain_at_levels = ["]
    lines += [f"  {toml_list(plant['gains'][level])}," for level in GAIN_LEVELS]
    lines += ["]", "", "[loop]",
              f"r = {LOOP['r']:.6e}", f"c1 = {LOOP['c1']:.6e}", f"c2 = {LOOP['c2']:.6e}",
              f"delay = {plant['delay']:.6e}",
              "", "[fll]"]
    lines += [f"{key} = {plant['fll'][key]:.6e}"
              for key in ("rate", "slew", "trim_step", "offset", "residue", "read_margin")]
    return "\n".join(lines) + "\n"


def cosim_figures(text):
    """relock_us, relock_case, cold_start_us and cosim_failures from the runner's output."""
    found = {}
    for line in text.splitlines():
        name, sign, value = line.partition("=")
        if sign and name.strip() in ("relock_us", "relock_case", "cold_start_us", "cosim_failures"):
            found[name.strip()] = value.strip()
    missing = [name for name in ("relock_us", "cold_start_us", "cosim_failures") if name not in found]
    if missing:
        raise BenchError(f"the co-simulation printed no {', '.join(missing)}")
    for name in ("relock_us", "cold_start_us", "cosim_failures"):
        try:
            if not math.isfinite(float(found[name])):
                raise ValueError
        except ValueError:
            raise BenchError(f"the co-simulation's {name} is not a number: {found[name]!r}") from None
    return found


# runs

def run_deck(corner, name, deck, values, expected, stops):
    """One deck of benches/model, with each maximum step and options of TRIES in turn while
    ngspice finds its time step too small or no operating point; the points of a failed try
    count in the bench's cost."""
    for k, (step, options) in enumerate(TRIES):
        try:
            text = decks.render(DECKS / f"{deck}.sp", corner, {**values, "tmax": step})
        except decks.DeckError as error:
            raise SimulationError(f"{deck}.sp: {error}") from None
        if options:
            title, rest = text.split("\n", 1)
            text = f"{title}\n{options}\n{rest}"
        try:
            return corner.run(name, text, expected, stops=stops)
        except SimulationError:
            log = corner.directory / f"{name}.log"
            again = log.is_file() and RETRY.search(log.read_text(errors="replace"))
            if k == len(TRIES) - 1 or not again:
                raise


def deck_stop(deck, values):
    declared = decks.declared((DECKS / f"{deck}.sp").read_text())
    declared.update({key: str(value) for key, value in values.items()})
    return DECK_STOPS[deck](declared)


def converters_stop(p):
    fref, share = float(p["fref"].replace("meg", "e6")), float(p["fb_share"])
    start = seconds(p["t_measure"])
    cycles = int(p["cycles"])
    return max(start + 2 * cycles / fref, start + 2 * cycles / (fref * share)) + 1e-9


def seconds(text):
    scale = {"p": 1e-12, "n": 1e-9, "u": 1e-6}
    text = str(text).strip()
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)


DECK_STOPS = {"converters": converters_stop,
              "integrator": lambda p: seconds(p["tstop"])}


def converter_run(corner, share, code):
    values = {"fb_share": f"{share:.6f}", "code": code}
    return run_deck(corner, f"converters_{code}_{round(share * 1e4)}", "converters", values,
                    ["reference_current", "feedback_current"], [deck_stop("converters", values)])


def integrator_run(corner, current, difference, closed=True):
    """Slope of vctrl with the loop closed, or of the comparator's output alone as in a read."""
    values = {"current": f"{current:.6e}", "difference": f"{difference:.6e}", "closed": int(closed),
              "release": f"{RELEASE:.3e}", "tstop": f"{INTEGRATOR_STOP:.3e}"}
    name = (f"integrator_{'closed' if closed else 'open'}_{'up' if difference < 0 else 'down'}_"
            f"{round(abs(difference) / current * 100)}")
    run_deck(corner, name, "integrator", values, [], [INTEGRATOR_STOP])
    time, (vctrl, out) = edges.read_wrdata(corner.directory / "integrator_wave.txt", 2)
    return ramp_slope(time, vctrl if closed else out, RELEASE, corner.vdd)


def measure_ring(corner, settings, margin, out):
    """Band 15 and band 0 at mid-supply on every setting, the pick, then every band at every
    level on the picked setting, on every other setting that a read within `margin` can pick,
    and on `settings`."""
    ring = vco_bench.Ring()
    start = corner.device_points
    top = vco_bench.LAST_BAND
    jobs = [(f"pick_s{setting}_b{top}", ring.point,
             (setting, top, "mid", *vco_bench.PICK_GUESS)) for setting in range(band_choice.SETTINGS)]
    corner.parallel(jobs)
    jobs = [(f"pick_s{setting}_b0", ring.point,
             (setting, 0, "mid", *vco_bench.pick_guess(ring, setting, 0)))
            for setting in range(band_choice.SETTINGS)]
    corner.parallel(jobs)
    band15 = [ring.known(setting, top, "mid")[0] for setting in range(band_choice.SETTINGS)]
    band0 = [ring.known(setting, 0, "mid")[0] for setting in range(band_choice.SETTINGS)]
    for setting in range(band_choice.SETTINGS):
        out.append(f"band_range{setting}_band15_50_ghz = {band15[setting] / 1e9:.4f}")
        out.append(f"band_range{setting}_band0_50_ghz = {band0[setting] / 1e9:.4f}")

    def read(setting, band, level):
        return (band15 if band == top else band0)[setting]

    setting = band_choice.pick_range(read).setting
    out.append(f"band_range_setting = {setting}")
    reachable = reachable_settings(band15, band0, margin)
    out.append(f"band_range_reachable = {' '.join(str(each) for each in reachable)}")
    wanted = sorted({setting, *reachable, *settings})
    jobs = [(f"setting{each}", vco_bench.tuning_curves, (ring, each)) for each in wanted]
    tables = {each: result[0] for each, result in zip(wanted, corner.parallel(jobs))}
    for each, table in tables.items():
        if table.shape != (band_choice.BANDS, len(LEVELS)) or not np.all(np.isfinite(table)):
            raise SimulationError(f"setting {each}: the ring's table is incomplete")
    out.append(f"ring_device_points = {corner.device_points - start:.4e}")
    return setting, tables, band15, band0


def measure_pump(corner, out):
    """Detector gain near zero phase at every code and gain level, and the detector's delay."""
    start = corner.device_points
    currents = pump_code.dc_currents(corner)
    vgain = pump_code.GAIN_LEVEL * corner.vdd
    jobs = [(f"switching{code}", switching_gain, (code, vgain, f"switching_c{code}"))
            for code in pump_bench.CODES]
    results = corner.parallel(jobs)
    ratios = []
    for code, gain in zip(pump_bench.CODES, results):
        ratios.append(gain / currents[pump_code.GAIN_LEVEL][code])
        out.append(f"gain_to_icp_code{code} = {ratios[-1]:.4f}")
    ratio = pump_code.gain_ratio(pump_bench.CODES, ratios)
    gains = {level: currents[level] * ratio for level in GAIN_LEVELS}
    for code in (0, 31, 63):
        out.append(f"detector_gain_code{code}_ua = {gains[0.50][code] * 1e6:.3f}")
    middle = pump_bench.CODES[len(pump_bench.CODES) // 2]
    delay = detector_delay(corner.directory / f"switching{middle}" / f"switching_c{middle}_wave.txt",
                           corner.vdd)
    out.append(f"detector_delay_ps = {delay * 1e12:.2f}")
    out.append(f"pump_device_points = {corner.device_points - start:.4e}")
    return gains, delay


def switching_gain(corner, code, vctrl, name):
    """The detector's gain near zero phase at one code, from the pump bench's switching deck,
    started in turn from each of SWITCHING_STARTS until its operating point is found."""
    deck, stop = pump_bench.switching_deck(corner, code, vctrl, None, name, pump_bench.OFFSETS)
    for k, options in enumerate(SWITCHING_STARTS):
        try:
            corner.run(name, deck.replace("{options}", options), stops=[stop])
            break
        except SimulationError:
            log = corner.directory / f"{name}.log"
            again = log.is_file() and RETRY.search(log.read_text(errors="replace"))
            if k == len(SWITCHING_STARTS) - 1 or not again:
                raise
    time, (current, *_) = edges.read_wrdata(corner.directory / f"{name}_wave.txt", 5)
    keep = np.concatenate(([True], np.diff(time) > 0))
    starts = [t - pump_bench.LEAD for t in pump_bench.reference_edges(pump_bench.OFFSETS)]
    charges = pump_bench.period_charges(time[keep], current[keep], starts, pump_bench.SPACING,
                                        pump_bench.PERIOD, pump_bench.IDLE)
    return pump_bench.static_phase(pump_bench.OFFSETS, charges)[1]


def detector_delay(path, vdd):
    """Reference edge to the rise of `up` in the switching run's cycles where the feedback edge
    is late, the mean over them."""
    time, (_, up, _, _, _) = edges.read_wrdata(path, 5)
    keep = np.concatenate(([True], np.diff(time) > 0))
    return up_delay(time[keep], up[keep], vdd, pump_bench.reference_edges(pump_bench.OFFSETS),
                    pump_bench.OFFSETS)


def up_delay(time, up, vdd, references, offsets):
    """Mean delay from each reference edge's middle to the first rise of `up` after it, over the
    cycles whose feedback edge comes at or after the reference."""
    rises = edges.rising_edges(time, up, vdd / 2)
    delays = []
    for reference, offset in zip(references, offsets):
        if offset < 0:
            continue
        middle = reference + pump_bench.EDGE / 2
        after = rises[rises > middle]
        if after.size == 0 or after[0] - middle > pump_bench.SPACING / 2:
            raise BenchError(f"no up pulse after the reference edge at {reference * 1e9:.3f} ns")
        delays.append(after[0] - middle)
    if not delays:
        raise BenchError("no cycle with a late feedback edge")
    return float(np.mean(delays))


def measure_fll(corner, out):
    """The converters' gain and current, the trim step, and the comparator's integrator."""
    start = corner.device_points
    shares = (1 - FB_SHARE, 1 + FB_SHARE)
    jobs = [(f"converters{k}", converter_run, (share, TRIM_MIDDLE)) for k, share in enumerate(shares)]
    jobs.append(("converters_trim", converter_run, (1.0, TRIM_MIDDLE + TRIM_SPAN)))
    results = corner.parallel(jobs)
    gain = converter_gain({share: result["feedback_current"] for share, result in zip(shares, results)})
    current = float(np.mean([result["reference_current"] for result in results[:2]]))
    balance = float(np.mean([result["reference_current"] - result["feedback_current"]
                             for result in results[:2]]))
    trimmed = results[2]["reference_current"] - results[2]["feedback_current"]
    step = (trimmed - balance) / (TRIM_SPAN * gain)
    out.append(f"converter_current_ua = {current * 1e6:.4f}")
    out.append(f"converter_gain_ua = {gain * 1e6:.4f}")
    out.append(f"untrimmed_offset_nominal_pct = {balance / gain * 100:.4f}")
    out.append(f"trim_step_pct = {step * 100:.5f}")
    if step <= 0:
        raise BenchError(f"a higher trim code lowers the reference side ({step:.3e} a code)")

    runs = [(share * current, True) for share in (SMALL_SHARE, -SMALL_SHARE, LARGE_SHARE, -LARGE_SHARE)]
    runs += [(share * current, False) for share in (SMALL_SHARE, -SMALL_SHARE)]
    jobs = [(f"integrator{k}", integrator_run, (current, difference, closed))
            for k, (difference, closed) in enumerate(runs)]
    slopes = dict(zip(runs, corner.parallel(jobs)))
    small = integrator_gain({d: s for (d, closed), s in slopes.items()
                             if closed and abs(d) < 0.1 * current})
    read = integrator_gain({d: s for (d, closed), s in slopes.items() if not closed})
    slew = min(abs(s) for (d, closed), s in slopes.items() if abs(d) > 0.1 * current)
    for (difference, closed), slope in slopes.items():
        out.append(f"integrator_{'closed' if closed else 'open'}_"
                   f"{'up' if difference < 0 else 'down'}_"
                   f"{round(abs(difference) / current * 100)}pct_v_per_us = {slope * 1e-6:.4f}")
    out.append(f"integrator_gain_v_per_us_per_ua = {small * 1e-12:.4f}")
    out.append(f"read_gain_v_per_us_per_ua = {read * 1e-12:.4f}")
    out.append(f"fll_device_points = {corner.device_points - start:.4e}")
    return {"gain": gain, "current": current, "step": step, "integrator": small, "slew": slew,
            "read": read}


def divider_delay(corner, out):
    start = corner.device_points
    deck = ROOT / "benches" / "divider" / "power.sp"
    declared = decks.declared(deck.read_text())
    fclk = 4.75e9
    stop = float(f"{8.75 / fclk + 64 / fclk:.10g}")
    try:
        text = decks.render(deck, corner, {})
    except decks.DeckError as error:
        raise SimulationError(f"power.sp: {error}") from None
    if declared.get("fclk") != "4.75g":
        raise SimulationError("the divider's power deck no longer runs at 4.75 GHz")
    figures = corner.run("divider_delay", text, ["fb_delay_ps", "power_errors"], stops=[stop])
    if figures["power_errors"] != 0:
        raise SimulationError("the divider's delay run failed")
    out.append(f"divider_delay_ps = {figures['fb_delay_ps']:.2f}")
    out.append(f"delay_device_points = {corner.device_points - start:.4e}")
    return figures["fb_delay_ps"] * 1e-12


def judge(corner, frequency, gains, delay, codes, out):
    """Bandwidth and margin of every bin, band it can end on, half and end, through the table."""
    cases = {}
    for speed_bin in SPEED_BINS:
        ratio = 13 + speed_bin
        choice = band_choice.choose(frequency, ratio * FREF)
        out.append(f"bin{speed_bin}_band = {choice.band}")
        for band in pump_table.bands_of(choice):
            kvco = pump_table.ring_gains(GAIN_LEVELS, [frequency(band, level) for level in GAIN_LEVELS],
                                         corner.vdd)
            for half, ends in HALF_ENDS.items():
                code = pump_table.lookup(codes, speed_bin, band, half)
                params = [pll_model.LoopParams(n=ratio, icp=float(gains[level][code]), kvco=kvco[level],
                                               f_ref=FREF, res_scale=corner.res_scale,
                                               cap_scale=corner.cap_scale, delay=delay)
                          for level in ends]
                spread = pll_model.spread(params)
                name = f"bin{speed_bin}_band{band}_half{half}"
                cases[name] = spread
                out.append(f"{name}_code = {code}")
                out.append(f"{name}_kvco_n_mhz_per_v = {kvco[ends[0]] / ratio / 1e6:.2f} to "
                           f"{kvco[ends[1]] / ratio / 1e6:.2f}")
                out.append(f"{name}_bw_mhz = {spread.bandwidth_min / 1e6:.3f} to "
                           f"{spread.bandwidth_max / 1e6:.3f}")
                out.append(f"{name}_pm = {spread.phase_margin_min:.2f}")
    (low_case, low), (high_case, high), (margin_case, margin) = worst_cases(cases)
    out.append(f"bw_min_mhz = {low / 1e6:.3f}")
    out.append(f"bw_min_case = {low_case}")
    out.append(f"bw_max_mhz = {high / 1e6:.3f}")
    out.append(f"bw_max_case = {high_case}")
    out.append(f"pm_deg = {margin:.2f}")
    out.append(f"pm_case = {margin_case}")


def cosimulate(path, out):
    """relock_us and cold_start_us from the logic's co-simulation with the plant; False where
    it could not run, which leaves both rows without a figure."""
    if not LOGIC_BENCH.is_file():
        out.append("relock and cold start could not run: there is no benches/logic_bench.py")
        return False
    result = subprocess.run([sys.executable, str(LOGIC_BENCH), "--plant", str(path), "--relock"],
                            cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        tail = (result.stdout + result.stderr).strip().splitlines()[-3:]
        out.append(f"relock and cold start could not run: the co-simulation exited with "
                   f"{result.returncode}: {' / '.join(tail)}")
        return False
    found = cosim_figures(result.stdout)
    for name in ("relock_us", "relock_case", "cold_start_us", "cosim_failures"):
        if name in found:
            out.append(f"{name} = {found[name]}")
    return True


def measure(corner, args, out):
    settings = settings_list(args.settings)
    gains, detector = measure_pump(corner, out)
    fll = measure_fll(corner, out)
    delay = divider_delay(corner, out) + detector
    out.append(f"loop_delay_ps = {delay * 1e12:.2f}")
    entry = fll_trim.lookup(corner.name)
    margin = read_margin(entry["latch_sigma_mv"] * 1e-3, fll["read"], fll["gain"])
    setting, tables, band15, band0 = measure_ring(corner, settings, margin, out)

    def frequency(band, level):
        column = [k for k, known in enumerate(LEVELS) if abs(known - level) < 1e-9]
        if not column:
            raise BenchError(f"no tuning level {level}")
        return float(tables[setting][band, column[0]])

    choices = {speed_bin: band_choice.choose(frequency, (13 + speed_bin) * FREF) for speed_bin in SPEED_BINS}
    low, high = loop_gain_range(frequency, corner.vdd, choices)
    out.append(f"kvco_n_fref_min_per_v = {low:.4f}")
    out.append(f"kvco_n_fref_max_per_v = {high:.4f}")
    rate, slew = fll_figures(fll["gain"], fll["integrator"], fll["slew"], low)
    offset, step = trim_figures(entry, fll["step"], fll["current"] / fll["gain"])
    out.append(f"fll_rate_per_us = {rate * 1e-6:.4f}")
    fastest, _ = fll_figures(fll["gain"], fll["integrator"], fll["slew"], high)
    out.append(f"fll_rate_max_per_us = {fastest * 1e-6:.4f}")
    out.append(f"fll_slew_per_us = {slew * 1e-6:.4f}")
    out.append(f"fll_offset_pct = {offset * 100:.4f}")
    out.append(f"read_margin_pct = {margin * 100:.4f}")

    plant = {"corner": corner.name, "vdd": corner.vdd, "temp": corner.temp,
             "res_scale": corner.res_scale, "cap_scale": corner.cap_scale, "settings": tables,
             "band15_mid": band15, "band0_mid": band0, "gains": gains, "delay": delay,
             "fll": {"rate": rate, "slew": slew, "trim_step": step, "offset": offset,
                     "residue": RESIDUE, "read_margin": margin}}
    if args.plant_folder:
        name = plant_name(corner.name, corner.temp)
        path = corner.root / args.plant_folder / f"{name}.toml"
        command = "make plant (benches/model_bench.py --plant-folder)"
    else:
        path = Path(args.plant) if args.plant else corner.directory / "plant.toml"
        command = "benches/model_bench.py --plant"
    if args.settings:
        command += f" with settings {args.settings}"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(plant_text(plant, command))
    out.append(f"plant file written, settings {', '.join(str(s) for s in sorted(tables))}")
    if args.plant or args.plant_folder:
        return True

    judge(corner, frequency, gains, delay, pump_table.read(args.table), out)
    return cosimulate(path, out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--plant", help="write the plant file here and stop after the measurement")
    parser.add_argument("--plant-folder", help="write the plant file into this folder of the "
                        "project, named by the corner and its temperature, and stop")
    parser.add_argument("--settings", default="", help="more band_range settings to measure fully")
    parser.add_argument("--table", type=Path, default=pump_table.TABLE)
    args = parser.parse_args(argv)
    out = []
    try:
        corner = Corner()
        complete = measure(corner, args, out)
    except (SimulationError, BenchError, pump_bench.MeasurementError, pump_table.TableError,
            fll_trim.TableError, band_choice.BandError, edges.WaveformError, decks.DeckError,
            ValueError, OSError) as error:
        print("\n".join(out))
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1
    print("\n".join(out))
    print(corner.spent())
    if corner.device_points > BUDGET:
        print(f"over the bench's share of {BUDGET:.0e} device-points")
    if not complete:
        print("model bench: relock and cold start not run", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
