"""Oscillator bench at one corner: tuning curves, band choice, divider at the ring's maximum, bias noise, band settling and mismatch."""

import math
import re
import sys
import threading
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import bias_noise  # noqa: E402
import decks  # noqa: E402
import edges  # noqa: E402
import mismatch  # noqa: E402
from model import band_choice  # noqa: E402
from spice_run import Corner, SimulationError  # noqa: E402

DECKS = Path(__file__).resolve().parent / "vco"
BANDS = 16
POINTS = {"lo": 0.3, "check_lo": 0.4, "mid": 0.5, "check_hi": 0.6, "hi": 0.7}
CHECK_POINTS = ("check_lo", "mid", "check_hi")
REFERENCE = 250e6
BINS = {speed_bin: (13 + speed_bin, (13 + speed_bin) * REFERENCE) for speed_bin in range(7)}
LOCK_BIN = 6
SETTLE = 1.5e-9
TUNING_SETTLE = 1e-9
SEED_SETTLE = 4e-9
STEPS_PER_CYCLE = 50
DRIFT_LIMIT = 0.005
INJECTION = 4e-6
BAND_STEP = 2
STEP_TIME = 2e-9
SETTLE_RUN = 44e-9
SETTLE_STEP = 4e-12
MAX_DRIVEN_STEP = 5e-12
FIRST_GUESS = (1.5e9, 5e9)
GUARD = 1.1
LOW_GUARD = 0.9
SETTINGS = band_choice.SETTINGS
HIGHEST = SETTINGS - 1
LAST_BAND = BANDS - 1
# the pick's first read may find the ring anywhere from 2 to 11 GHz
PICK_GUESS = (2.0e9, 11e9)
# frequency step from one setting to the next, for the guesses of a run's length and step only
SETTING_STEP = 1.2 ** 0.7
SETTING_GUARD = (0.75, 1.35)
# band 15 over band 0 at mid-supply lies between 2 and 3 on every setting and corner
BAND0_GUESS = (1 / 3.4, 1 / 1.9)
# the first feedback edge comes about one count after the restart, then four more are timed
DIVIDER_CYCLES = 92
TUNING_FIGURES = ("first", "sixth", "ninth", "duty_pct", "ring_current", "buffer_current")
DIVIDER_FIGURES = (["ring_first", "ring_sixth", "ring_low", "ring_high"]
                   + [f"fb{k}" for k in range(1, 5)]
                   + [f"clock_{edge}{k}" for k in range(1, 4) for edge in ("start", "end")])

# ring_stage devices by the bias net at their gate, as the noise and band current decks copy them
RING_BIAS = {"vbp": ("band_header", "pmos_lvt"), "vtp": ("tuning_header", "pmos_lvt"),
             "vbn": ("band_footer", "nmos_lvt"), "vtn": ("tuning_footer", "nmos_lvt")}
VCO_PORTS = "vdd vss vctrl band0 band1 band2 band3 band_range0 band_range1 band_range2 band_fast outp outn".split()


def rounded(value):
    """A time as the deck is given it, so the stop that is checked is the stop that ran."""
    return float(f"{value:.4g}")


def run(corner, name, deck, values, expected=(), *, stops, seed=None, models=""):
    """One deck of benches/vco at the corner, with its parameters set."""
    try:
        text = decks.render(DECKS / f"{deck}.sp", corner, values, seed, models)
    except decks.DeckError as error:
        raise SimulationError(f"{deck}.sp: {error}") from None
    return corner.run(name, text, expected, stops=stops)


def tuning_point(corner, code, name, low, high, *, setting):
    """Frequency of one band on one band_range setting at one control point, with its stop from
    `low` and step from `high`; a run whose frequency leaves fewer than 50 steps a cycle is made
    again."""
    fraction = POINTS[name]
    settle = TUNING_SETTLE
    for _ in range(3):
        stop = rounded(settle + 9.5 / low)
        step = rounded(min(MAX_DRIVEN_STEP, 1 / (STEPS_PER_CYCLE * high)))
        values = {"band": code, "band_range": setting, "fraction": fraction, "settle": settle,
                  "tstep": step, "tstop": stop}
        figures = run(corner, f"range{setting}_band{code}_{name}", "tuning", values, TUNING_FIGURES, stops=[stop])
        first, sixth, ninth = (figures[key] for key in ("first", "sixth", "ninth"))
        period = (sixth - first) / 5
        later = (ninth - sixth) / 3
        if period <= 0 or abs(later / period - 1) > DRIFT_LIMIT:
            # a ring at a few hundred microamperes may still be starting after 1 ns
            if settle < SEED_SETTLE:
                settle = SEED_SETTLE
                continue
            raise SimulationError(f"band {code} at {fraction} of vdd had not settled")
        if step * STEPS_PER_CYCLE <= period * (1 + 1e-9):
            return 1 / period, figures
        low, high = LOW_GUARD / period, GUARD / period
    raise SimulationError(f"band {code} at {fraction} of vdd: fewer than {STEPS_PER_CYCLE} steps a cycle")


class Ring:
    """Tuning points of the ring by setting, band and control point, each run once."""

    def __init__(self):
        self.points = {}
        self.lock = threading.Lock()

    def known(self, setting, code, name):
        with self.lock:
            return self.points.get((setting, code, name))

    def point(self, corner, setting, code, name, low, high):
        found = self.known(setting, code, name)
        if found is None:
            found = tuning_point(corner, code, name, low, high, setting=setting)
            with self.lock:
                self.points[(setting, code, name)] = found
        return found

    def band15_reads(self):
        with self.lock:
            return {setting: value[0] for (setting, code, name), value in self.points.items()
                    if code == LAST_BAND and name == "mid"}


def level_name(level):
    for name, known in POINTS.items():
        if abs(level - known) < 1e-9:
            return name
    raise SimulationError(f"no tuning point at {level} of vdd")


def pick_guess(ring, setting, code):
    """Bounds of a pick read's frequency from the reads already made, for its length and step."""
    reads = ring.band15_reads()
    if code == LAST_BAND:
        if not reads:
            return PICK_GUESS
        nearest = min(reads, key=lambda known: abs(known - setting))
        centre = reads[nearest] * SETTING_STEP ** (setting - nearest)
        return SETTING_GUARD[0] * centre, SETTING_GUARD[1] * centre
    if setting not in reads:
        raise SimulationError(f"band {code} read before band {LAST_BAND} on setting {setting}")
    return BAND0_GUESS[0] * reads[setting], BAND0_GUESS[1] * reads[setting]


def pick_setting(corner, ring):
    """The band_range setting by the sequencer's rule, on the ring's own tuning runs."""
    def frequency(setting, code, level):
        low, high = pick_guess(ring, setting, code)
        return ring.point(corner, setting, code, level_name(level), low, high)[0]
    try:
        return band_choice.pick_range(frequency)
    except band_choice.BandError as error:
        reads = ", ".join(f"setting {trial} {value / 1e9:.3f} GHz" for trial, value in sorted(ring.band15_reads().items()))
        raise SimulationError(f"calibration error in the band_range pick: {error} (band 15 at mid-supply: {reads})") from None


def tuning_curves(corner, ring, setting, names=tuple(POINTS), low=FIRST_GUESS[0], high=FIRST_GUESS[1],
                  band0_names=None):
    """Frequency of every band of one setting at the named control points, and the figures of
    each point's run.

    Each point's stop and step follow the band below at the same point, since a band lies
    within 10% of the one below. Band 0 has no band below, so its points, `band0_names` where
    given, follow each other upwards from a first guess.
    """
    curves = np.full((BANDS, len(POINTS)), np.nan)
    figures = {}
    for name in band0_names or names:
        frequency, found = ring.point(corner, setting, 0, name, low, high)
        curves[0, column(name)] = frequency
        figures[(0, name)] = found
        low, high = LOW_GUARD * frequency, GUARD * frequency
    for code in range(1, BANDS):
        below = curves[code - 1]
        jobs = [(f"range{setting}_band{code}_{name}", ring.point,
                 (setting, code, name, LOW_GUARD * below[column(name)], GUARD * below[column(name)]))
                for name in names]
        for name, (frequency, found) in zip(names, corner.parallel(jobs)):
            curves[code, column(name)] = frequency
            figures[(code, name)] = found
    return curves, figures


def window_overlap(curves):
    """Least overlap of adjacent bands over 0.30 to 0.70 VDD, as a share of the lower band's span,
    and the largest step between their window-bottom frequencies, as a share of that span."""
    lo, hi = curves[:, column("lo")], curves[:, column("hi")]
    spans = hi - lo
    if np.any(~np.isfinite(spans)) or np.any(spans <= 0):
        raise SimulationError("a band's span over the window is missing or not positive")
    overlap = min((hi[k] - lo[k + 1]) / spans[k] for k in range(BANDS - 1))
    step = max((lo[k + 1] - lo[k]) / spans[k] for k in range(BANDS - 1))
    return overlap, step


def setting_span(corner, ring, setting, picked_curves, picked):
    """Every band of another setting at the window's ends, band 0 at 0.40 VDD and band 15 at
    0.60 VDD, guessed from the picked setting's band 0."""
    centre = picked_curves[0, column("lo")] * SETTING_STEP ** (setting - picked)
    curves, _ = tuning_curves(corner, ring, setting, ("lo", "hi"), SETTING_GUARD[0] * centre,
                              SETTING_GUARD[1] * centre, band0_names=("lo", "check_lo", "hi"))
    band15 = curves[LAST_BAND]
    frequency, _ = ring.point(corner, setting, LAST_BAND, "check_hi", band15[column("lo")], band15[column("hi")])
    curves[LAST_BAND, column("check_hi")] = frequency
    return curves


def divider_errors(figures):
    errors = 0
    for k in range(1, 4):
        clock = (figures[f"clock_end{k}"] - figures[f"clock_start{k}"]) / 19
        count = (figures[f"fb{k + 1}"] - figures[f"fb{k}"]) / clock
        if abs(count - 19) > 0.25:
            errors += 1
    return errors


def divider_at_maximum(corner, f_band15):
    """Miscounts of the divider behind the ring at its maximum, band 15 of the highest setting
    with vctrl at VDD, and behind a buffer driven 10% above it."""
    period = 1 / (1.25 * f_band15)
    stop = rounded(2e-9 + DIVIDER_CYCLES / f_band15)
    step = rounded(min(2e-12, period / STEPS_PER_CYCLE))
    values = {"driven": 0, "band_range": HIGHEST, "tstep": step, "tstop": stop}
    figures = run(corner, "divider_ring", "divider", values, DIVIDER_FIGURES, stops=[stop])
    f_max = 5 / (figures["ring_sixth"] - figures["ring_first"])
    errors = divider_errors(figures)

    margin = 1.1 * f_max
    stop = rounded(1e-9 + DIVIDER_CYCLES / margin)
    step = rounded(min(2e-12, 1 / margin / STEPS_PER_CYCLE))
    values = {"driven": 1, "band_range": HIGHEST, "period": rounded(1 / margin), "tstep": step, "tstop": stop}
    figures = run(corner, "divider_margin", "divider", values, DIVIDER_FIGURES, stops=[stop])
    followed = 5 / (figures["ring_sixth"] - figures["ring_first"])
    if abs(followed / margin - 1) > DRIFT_LIMIT:
        raise SimulationError(f"the buffer dropped edges at {margin / 1e9:.2f} GHz")
    swing = 100 * (figures["ring_high"] - figures["ring_low"]) / corner.vdd
    return f_max, margin, errors + divider_errors(figures), swing


def nominal_guesses(ring):
    """The nominal die's frequency at a setting, band and point, or the mean of that band's
    window ends where the point itself was not run; for the seed runs' lengths and steps."""
    def frequency(setting, code, name):
        found = ring.known(setting, code, name)
        if found is not None:
            return found[0]
        ends = [ring.known(setting, code, end) for end in ("lo", "hi")]
        if None in ends:
            raise SimulationError(f"no nominal run near setting {setting}, band {code}, {name}")
        return (ends[0][0] + ends[1][0]) / 2
    return frequency


def check_levels():
    return [POINTS[name] for name in CHECK_POINTS]


def tuning_table(curves):
    """frequency(band, level) at the bench's own tuning points, as band_choice asks for it."""
    levels = list(POINTS.values())

    def frequency(band, level):
        for index, known in enumerate(levels):
            if abs(level - known) < 1e-9:
                return curves[band, index]
        raise SimulationError(f"no tuning point at {level} of vdd")
    return frequency


def check_columns(curves):
    indices = [list(POINTS).index(name) for name in CHECK_POINTS]
    return curves[:, indices]


def gains_at_checks(frequencies, vdd):
    """Ring gain at 0.40, 0.50 and 0.60 VDD from the parabola through the three points."""
    try:
        return band_choice.ring_gains(check_levels(), frequencies, vdd)
    except ValueError as error:
        raise SimulationError(f"ring gain at the check points: {error}") from None


def bin_choice(curves, vdd, ratio, target):
    """The sequencer's band for one bin, its lock voltage, and the gains of its candidates."""
    try:
        choice = band_choice.choose(tuning_table(curves), target)
    except band_choice.BandError as error:
        raise SimulationError(f"calibration error at {target / 1e9:.2f} GHz: {error}") from None
    if not choice.inside:
        raise SimulationError(f"band {choice.band} locks {target / 1e9:.2f} GHz outside 0.40 to 0.60 of vdd")
    checks = check_columns(curves)
    try:
        volts, gain = band_choice.lock_point(check_levels(), checks[choice.band], target, vdd)
    except ValueError as error:
        raise SimulationError(f"no lock point on band {choice.band}: {error}") from None
    gains = {band: gains_at_checks(checks[band], vdd) for band in choice.candidates}
    return {"choice": choice, "band": choice.band, "vctrl": volts, "gain": gain,
            "ratio": ratio, "target": target, "gains": gains}


def least(nominal, values):
    """The worst of a figure that must stay high, over the nominal run and the seeds."""
    return min([nominal] + list(values))


def greatest(nominal, values):
    """The worst of a figure that must stay low, over the nominal run and the seeds."""
    return max([nominal] + list(values))


def worst_bin(values):
    """The bin with the largest value, and that value; the lower bin where two are equal."""
    if not values:
        raise SimulationError("no bins to compare")
    speed_bin = max(sorted(values), key=lambda key: values[key])
    return speed_bin, values[speed_bin]


def relative_sigma(nominal, values):
    """Root mean square of each seed's relative departure from the nominal value."""
    if not values or not nominal:
        raise SimulationError("no nominal value or no seed results")
    return math.sqrt(sum((value / nominal - 1) ** 2 for value in values) / len(values))


def steady_frequency(edges, start):
    """Frequency over the five cycles after the first edge past `start`, or None where the ring
    has stopped (fewer than nine edges) or drifts by more than DRIFT_LIMIT over the next three."""
    edges = [edge for edge in edges if edge >= start]
    if len(edges) < 9:
        return None
    period = (edges[5] - edges[0]) / 5
    later = (edges[8] - edges[5]) / 3
    if abs(later / period - 1) > DRIFT_LIMIT:
        return None
    return 1 / period


def ring_edges(path, level):
    """Rising edges through `level` of the one waveform that a seed run writes."""
    try:
        time, (values,) = edges.read_wrdata(path, 1)
        return edges.rising_edges(time, values, level)
    except edges.WaveformError as error:
        raise SimulationError(f"waveform not read from {path}: {error}") from None


def seed_frequency(corner, seed, code, fraction, guess, setting):
    """One band at one control voltage with the seed's mismatch; None where the ring stops.

    The deck writes the ring's output instead of measuring it, so that a ring that stops
    gives a count of edges rather than a failed measurement.
    """
    step = rounded(min(MAX_DRIVEN_STEP, 1 / (STEPS_PER_CYCLE * 1.25 * guess)))
    # mismatch slows the start-up at band 0 by a few nanoseconds, so the seeds wait longer
    stop = rounded(SEED_SETTLE + 9.5 / (0.6 * guess))
    wave = corner.directory / "ring_wave.txt"
    wave.unlink(missing_ok=True)
    values = {"band": code, "band_range": setting, "fraction": fraction, "wave": 1, "tstep": step, "tstop": stop}
    run(corner, f"seed{seed}_range{setting}_band{code}_{int(round(100 * fraction))}", "tuning", values,
        stops=[stop], seed=seed)
    return steady_frequency(ring_edges(wave, corner.vdd / 2), SEED_SETTLE)


def seed_ends(corner, seed, nominal):
    """The die's own band_range pick, then band 0 at 0.40 VDD and band 15 at 0.60 VDD on its
    setting; `nominal` holds the nominal die's frequency by (setting, band, point), for guesses.
    A ring that stops gives None, and a read that finds none fails the pick."""
    reads = {}

    def frequency(setting, code, level):
        key = (setting, code, level_name(level))
        if key not in reads:
            reads[key] = seed_frequency(corner, seed, code, level, nominal(*key), setting)
        if reads[key] is None:
            raise SimulationError(f"seed {seed}: the ring gave no steady frequency on setting {setting}, band {code}")
        return reads[key]
    try:
        pick = band_choice.pick_range(frequency)
    except band_choice.BandError as error:
        raise SimulationError(f"seed {seed}: calibration error in the band_range pick: {error}") from None
    band15_mid = frequency(pick.setting, LAST_BAND, POINTS["mid"])
    low = seed_frequency(corner, seed, 0, POINTS["check_lo"], nominal(pick.setting, 0, "check_lo"), pick.setting)
    high = seed_frequency(corner, seed, LAST_BAND, POINTS["check_hi"],
                          nominal(pick.setting, LAST_BAND, "check_hi"), pick.setting)
    return pick.setting, band15_mid, low, high


def ring_bias_devices(corner):
    """Length and fins of the ring_stage header and footer on each bias net, as deck parameters."""
    text = corner.netlist.read_text()
    match = re.search(r"^\.subckt\s+ring_stage\s+(.*?)$(.*?)^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise SimulationError("no ring_stage in the cell netlist")
    sizes = {}
    for line in match.group(2).splitlines():
        words = line.split()
        if len(words) < 6 or not words[0].upper().startswith("N") or words[2] not in RING_BIAS:
            continue
        prefix, model = RING_BIAS[words[2]]
        if prefix + "_fins" in sizes:
            raise SimulationError(f"ring_stage has more than one device on {words[2]}")
        if words[5] != model:
            raise SimulationError(f"ring_stage's device on {words[2]} is {words[5]}, the decks copy {model}")
        size = dict(word.split("=", 1) for word in words[6:] if "=" in word)
        if "l" not in size or "nfin" not in size:
            raise SimulationError(f"ring_stage's device on {words[2]} has no l or nfin")
        sizes[prefix + "_length"] = size["l"]
        sizes[prefix + "_fins"] = size["nfin"]
    missing = [gate for gate, (prefix, _) in RING_BIAS.items() if prefix + "_fins" not in sizes]
    if missing:
        raise SimulationError(f"ring_stage has no device on {' '.join(missing)}")
    return sizes


def band_sizes(sizes):
    return {name: value for name, value in sizes.items() if name.startswith("band_")}


def vco_lines(text):
    """Element lines of the vco subcircuit, as the flat decks write them: the ring on vdd_ring,
    band_dac on vdd_dac, vss at 0 and the outputs at ring_p and ring_n."""
    match = re.search(r"^\.subckt\s+vco\s+(.*?)$(.*?)^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise SimulationError("blocks/vco.sp holds no vco subcircuit")
    if match.group(1).split() != VCO_PORTS:
        raise SimulationError(f"vco ports are {match.group(1).strip()}, not {' '.join(VCO_PORTS)}")
    lines = []
    for line in match.group(2).splitlines():
        words = line.split()
        if not words or line.startswith("*"):
            continue
        supply = "vdd_dac" if words[0].lower() == "xdac" else "vdd_ring"
        names = {"vdd": supply, "vss": "0", "outp": "ring_p", "outn": "ring_n"}
        lines.append(" ".join([words[0]] + [names.get(word, word) for word in words[1:]]))
    return lines


def check_flat_vco(vco_text, deck_text):
    """Every element of the vco block must stand in a flat deck, so that the deck follows it."""
    present = {" ".join(line.split()) for line in deck_text.splitlines()}
    missing = [line for line in vco_lines(vco_text) if line not in present]
    if missing:
        raise SimulationError(f"a flat deck differs from blocks/vco.sp at: {missing[0]}")


def band_current_sigma(corner, sizes, top, bottom, setting):
    """Relative sigma of the band current over the named seeds, at band 0 and band 15."""
    result = {}
    for code in (0, BANDS - 1):
        values = {"band": code, "band_range": setting, "top": top, "bottom": bottom, **band_sizes(sizes)}
        nominal = run(corner, f"current_band{code}", "band_current", values,
                      ["band_current"], stops=[])["band_current"]
        if nominal <= 0:
            raise SimulationError(f"band current at band {code} is {nominal:.3e} A")
        currents = [run(corner, f"current_band{code}_seed{seed}", "band_current", values,
                        ["band_current"], stops=[], seed=seed)["band_current"] for seed in mismatch.SEEDS]
        result[code] = (nominal, currents, relative_sigma(nominal, currents))
    return result


def sensitivity(corner, code, control, frequency, setting):
    """df/f against dI/I of the ring, from a current drawn from the tuning diode and one fed into
    it; the nominal frequency, current and node voltages are the means of the two runs."""
    step = rounded(1 / (STEPS_PER_CYCLE * GUARD * frequency))
    stop = rounded(SETTLE + 12 / (0.9 * frequency))
    runs = []
    for name, current in (("up", INJECTION), ("down", -INJECTION)):
        values = {"band": code, "band_range": setting, "control": f"{control:.6g}", "injected": current,
                  "settle": SETTLE, "tstep": step, "tstop": stop}
        runs.append(run(corner, f"sensitivity_{name}", "sensitivity", values,
                        ["frequency", "ring_current", "top", "bottom"], stops=[stop]))
    return sensitivity_figures(*runs)


def sensitivity_figures(up, down):
    """Ratio, nominal frequency and current, and mean top and bottom voltages of the two runs."""
    f_up, f_down = up["frequency"], down["frequency"]
    i_up, i_down = -up["ring_current"], -down["ring_current"]
    f_nominal, i_nominal = (f_up + f_down) / 2, (i_up + i_down) / 2
    if i_nominal <= 0 or i_up == i_down:
        raise SimulationError("ring current not measured in the sensitivity runs")
    ratio = ((f_up - f_down) / f_nominal) / ((i_up - i_down) / i_nominal)
    if not 0.1 < ratio < 2:
        raise SimulationError(f"ring sensitivity df/f over dI/I of {ratio:.3f} is not believable")
    return {"ratio": ratio, "frequency": f_nominal, "current": i_nominal,
            "top": (up["top"] + down["top"]) / 2, "bottom": (up["bottom"] + down["bottom"]) / 2}


def bias_jitter(corner, code, control, ring, sizes, carrier, setting):
    """RMS jitter of each bias path after the loop, from .noise into copies of the ring's
    headers and footers, noiseless (`quiet`) and at their own noise."""
    shares = {}
    for quiet in (True, False):
        tag = "paths" if quiet else "with_ring_devices"
        values = {"band": code, "band_range": setting, "control": f"{control:.6g}", "top": f"{ring['top']:.6g}",
                  "bottom": f"{ring['bottom']:.6g}", "quiet": int(quiet), **sizes}
        try:
            models = decks.quiet_models(corner.header) if quiet else ""
        except decks.DeckError as error:
            raise SimulationError(str(error)) from None
        for path in ("band", "tuning"):
            (corner.directory / f"{path}_noise.txt").unlink(missing_ok=True)
        figures = run(corner, f"noise_{tag}", "bias_noise", values,
                      ["sense_current", "filter_offset_n_mv", "filter_offset_p_mv"], stops=[], models=models)
        shares["offset_mv"] = max(abs(figures["filter_offset_n_mv"]), abs(figures["filter_offset_p_mv"]))
        sensed = figures["sense_current"]
        if not 0.5 < sensed / ring["current"] < 2:
            raise SimulationError(f"sensed bias current {sensed:.3e} A against a ring current of {ring['current']:.3e} A")
        for path in ("band", "tuning"):
            try:
                spectrum = bias_noise.read_spectrum(corner.directory / f"{path}_noise.txt")
                shares[(path, quiet)] = bias_noise.phase_jitter(*spectrum, sensed, ring["ratio"], carrier)
            except bias_noise.NoiseDataError as error:
                raise SimulationError(f"{path} path, {tag}: {error}") from None
    return shares


def bin_noise(corner, found, sizes, setting):
    """Sensitivity and bias jitter at one bin's band and lock voltage."""
    ring = sensitivity(corner, found["band"], found["vctrl"], found["target"], setting)
    shares = bias_jitter(corner, found["band"], found["vctrl"], ring, sizes, found["target"], setting)
    band, tuning = shares[("band", True)], shares[("tuning", True)]
    ring_devices = math.sqrt(max(0.0, shares[("band", False)] ** 2 + shares[("tuning", False)] ** 2
                                 - band ** 2 - tuning ** 2))
    return {"ring": ring, "band": band, "tuning": tuning, "total": math.hypot(band, tuning),
            "ring_devices": ring_devices, "offset_mv": shares["offset_mv"]}


def settling_run(corner, name, start, end, control, setting):
    """Last time outside a tenth of the step for vbn and vbp, after the band steps from start to end."""
    values = {"start": start, "finish": end, "band_range": setting, "control": f"{control:.6g}", "step_time": STEP_TIME,
              "tstep": SETTLE_STEP, "tstop": SETTLE_RUN}
    names = [f"{node}_{key}" for node in ("vbn", "vbp") for key in ("before", "final", "end", "last_outside")]
    figures = run(corner, f"settling_{name}", "settling", values, names, stops=[SETTLE_RUN])
    worst = 0.0
    for node in ("vbn", "vbp"):
        if abs(figures[f"{node}_final"] - figures[f"{node}_before"]) < 1e-4:
            raise SimulationError(f"{node} did not move with the band step {name}")
        # a node still outside at the end gives the run's length, a figure that fails its row
        last = figures[f"{node}_last_outside"]
        if last >= SETTLE_RUN - 2 * SETTLE_STEP:
            print(f"{node} had not settled {1e9 * (SETTLE_RUN - STEP_TIME):.0f} ns after the step {name}")
        worst = max(worst, last - STEP_TIME)
    return worst


def band_settling(corner, code, control, setting):
    """Worst time for vbn and vbp to come within a fifth of a band step after a two-band step."""
    low = max(0, code - BAND_STEP // 2)
    high = low + BAND_STEP
    if high >= BANDS:
        high, low = BANDS - 1, BANDS - 1 - BAND_STEP
    return max(settling_run(corner, "up", low, high, control, setting),
               settling_run(corner, "down", high, low, control, setting))


def column(name):
    return list(POINTS).index(name)


def check_decks(corner):
    vco_text = (corner.root / "blocks" / "vco.sp").read_text()
    for name in ("sensitivity", "settling"):
        check_flat_vco(vco_text, (DECKS / f"{name}.sp").read_text())


def main():
    corner = Corner()
    vdd = corner.vdd
    check_decks(corner)
    sizes = ring_bias_devices(corner)

    # the sequencer's pick, then every band of the picked setting at the five points
    ring = Ring()
    pick = pick_setting(corner, ring)
    setting = pick.setting
    curves, figures = tuning_curves(corner, ring, setting)
    if np.any(np.diff(curves, axis=1) <= 0):
        raise SimulationError(f"a band of setting {setting} does not rise with vctrl")
    mid = {code: figures[(code, "mid")] for code in range(BANDS)}

    # every other setting at the window's ends, side by side
    others = [other for other in range(SETTINGS) if other != setting]
    spans = corner.parallel([(f"range{other}", setting_span, (ring, other, curves, setting)) for other in others])
    every = dict(zip(others, spans))
    every[setting] = curves
    shares = {other: window_overlap(every[other]) for other in range(SETTINGS)}
    overlap = min(value for value, _ in shares.values())
    step_share = shares[setting][1]
    ratios = {other: every[other][LAST_BAND, column("check_hi")] / every[other][0, column("check_lo")]
              for other in range(SETTINGS)}
    f_low = every[0][0, column("lo")]
    f_high = every[HIGHEST][LAST_BAND, column("hi")]

    bins = {speed_bin: bin_choice(curves, vdd, ratio, target) for speed_bin, (ratio, target) in BINS.items()}
    code, control = bins[LOCK_BIN]["band"], bins[LOCK_BIN]["vctrl"]
    band15 = curves[LAST_BAND, column("check_hi")]
    band0 = curves[0, column("check_lo")]
    band15_mid = curves[LAST_BAND, column("mid")]
    guesses = nominal_guesses(ring)

    # the runs below share nothing, so they go side by side
    jobs = [("divider", divider_at_maximum, (every[HIGHEST][LAST_BAND, column("hi")],)),
            ("settling", band_settling, (code, control, setting))]
    jobs += [(f"bin{speed_bin}", bin_noise, (found, sizes, setting)) for speed_bin, found in bins.items()]
    jobs += [(f"seed{seed}", seed_ends, (seed, guesses)) for seed in mismatch.SEEDS]
    results = corner.parallel(jobs)
    f_max, margin, errors, swing = results[0]
    settling = results[1]
    noise = dict(zip(bins, results[2:2 + len(bins)]))
    seeds = dict(zip(mismatch.SEEDS, results[2 + len(bins):]))

    lock = noise[LOCK_BIN]["ring"]
    currents = band_current_sigma(corner, sizes, f"{lock['top']:.6g}", f"{lock['bottom']:.6g}", setting)

    print(f"band_range_setting = {setting}")
    for trial, value in pick.reads:
        print(f"range_read_setting{trial}_ghz = {value / 1e9:.4f}")
    print(f"range_pick_band15_mid_ghz = {band15_mid / 1e9:.4f}")
    print(f"range_pick_band0_mid_ghz = {pick.band0 / 1e9:.4f}")
    print(f"f_low_ghz = {f_low / 1e9:.4f}")
    print(f"f_high_ghz = {f_high / 1e9:.4f}")
    for other in range(SETTINGS):
        print(f"overlap_range{other}_pct = {100 * shares[other][0]:.2f}")
        print(f"band_ratio_range{other} = {ratios[other]:.4f}")
    print(f"overlap_pct = {100 * overlap:.2f}")
    print(f"band_ratio_min = {min(ratios.values()):.4f}")
    print(f"step_share_max = {step_share:.3f}")
    print(f"f_max_ghz = {f_max / 1e9:.4f}")
    print(f"div_test_ghz = {margin / 1e9:.4f}")
    print(f"buffer_margin_swing_pct = {swing:.1f}")
    print(f"divider_errors_at_max = {errors}")
    print(f"band15_hi_picked_ghz = {curves[LAST_BAND, column('hi')] / 1e9:.4f}")
    print(f"band0_lo_picked_ghz = {curves[0, column('lo')] / 1e9:.4f}")

    print(f"band15_check_hi_ghz = {band15 / 1e9:.4f}")
    print(f"band0_check_lo_ghz = {band0 / 1e9:.4f}")
    # a seed whose ring stops or drifts gives no frequency, and is counted instead
    stopped = 0
    for seed, (seed_setting, seed_mid, low, high) in seeds.items():
        print(f"band_range_seed{seed} = {seed_setting}")
        print(f"range_pick_band15_mid_seed{seed}_ghz = {seed_mid / 1e9:.4f}")
        for name, value in (("band0_check_lo", low), ("band15_check_hi", high)):
            if value is None:
                stopped += 1
                print(f"{name}_seed{seed} did not oscillate steadily")
            else:
                print(f"{name}_seed{seed}_ghz = {value / 1e9:.4f}")
    print(f"seed_rings_stopped = {stopped}")
    highs = [high for _, _, _, high in seeds.values() if high is not None]
    lows = [low for _, _, low, _ in seeds.values() if low is not None]
    picked_mids = [seed_mid for _, seed_mid, _, _ in seeds.values()]
    print(f"band15_check_hi_seeds_min_ghz = {least(band15, highs) / 1e9:.4f}")
    print(f"band0_check_lo_seeds_max_ghz = {greatest(band0, lows) / 1e9:.4f}")
    print(f"range_pick_band15_mid_max_ghz = {greatest(band15_mid, picked_mids) / 1e9:.4f}")
    for code_end, (nominal, values, sigma) in currents.items():
        print(f"band{code_end}_current_ua = {1e6 * nominal:.2f}")
        for seed, value in zip(mismatch.SEEDS, values):
            print(f"band{code_end}_current_seed{seed}_pct = {100 * (value / nominal - 1):.2f}")
        print(f"band{code_end}_current_sigma_pct = {100 * sigma:.2f}")
    print(f"band_current_sigma_pct = {100 * max(sigma for _, _, sigma in currents.values()):.2f}")

    for speed_bin, found in bins.items():
        ratio_n = found["ratio"]
        print(f"lock_band_bin{speed_bin} = {found['band']}")
        print(f"search_band_bin{speed_bin} = {found['choice'].search_band}")
        print(f"lock_vctrl_bin{speed_bin}_v = {found['vctrl']:.4f}")
        print(f"kvco_per_n_bin{speed_bin}_mhz_per_v = {found['gain'] / ratio_n / 1e6:.2f}")
        for candidate, gains in found["gains"].items():
            for name, gain in zip(CHECK_POINTS, gains):
                print(f"kvco_per_n_bin{speed_bin}_b{candidate}_{name}_mhz_per_v = {gain / ratio_n / 1e6:.2f}")
        found_noise = noise[speed_bin]
        print(f"ring_sensitivity_bin{speed_bin} = {found_noise['ring']['ratio']:.4f}")
        print(f"band_path_jitter_bin{speed_bin}_ps = {1e12 * found_noise['band']:.3f}")
        print(f"tuning_path_jitter_bin{speed_bin}_ps = {1e12 * found_noise['tuning']:.3f}")
        print(f"bias_jitter_bin{speed_bin}_ps = {1e12 * found_noise['total']:.3f}")
        print(f"ring_bias_devices_jitter_bin{speed_bin}_ps = {1e12 * found_noise['ring_devices']:.3f}")
    print(f"kvco_per_n_ratio = {bins[0]['gain'] / 13 / (bins[LOCK_BIN]['gain'] / 19):.3f}")
    volts = [found["vctrl"] for found in bins.values()]
    per_n = [found["gain"] / found["ratio"] / 1e6 for found in bins.values()]
    print(f"lock_vctrl_min_v = {min(volts):.4f}")
    print(f"lock_vctrl_max_v = {max(volts):.4f}")
    print(f"kvco_per_n_min_mhz_per_v = {min(per_n):.2f}")
    print(f"kvco_per_n_max_mhz_per_v = {max(per_n):.2f}")

    print(f"lock_band = {code}")
    print(f"lock_band_ghz = {curves[code, column('mid')] / 1e9:.4f}")
    print(f"lock_vctrl_v = {control:.4f}")
    print(f"kvco_at_lock_ghz_per_v = {bins[LOCK_BIN]['gain'] / 1e9:.4f}")
    print(f"buffer_duty_pct = {mid[code]['duty_pct']:.2f}")
    print(f"vco_power_mw = {-1e3 * mid[code]['ring_current'] * vdd:.4f}")
    print(f"buffer_power_mw = {-1e3 * mid[code]['buffer_current'] * vdd:.4f}")
    print(f"ring_sensitivity = {lock['ratio']:.4f}")
    print(f"ring_current_ma = {1e3 * lock['current']:.4f}")
    for key, name in (("band", "band_path"), ("tuning", "tuning_path"), ("total", "bias"),
                      ("ring_devices", "ring_bias_devices")):
        speed_bin, value = worst_bin({b: found_noise[key] for b, found_noise in noise.items()})
        print(f"{name}_jitter_ps = {1e12 * value:.3f}")
        print(f"{name}_jitter_worst_bin = {speed_bin}")
    print(f"band_settling_ns = {1e9 * settling:.2f}")
    print(f"filter_offset_mv = {worst_bin({b: found_noise['offset_mv'] for b, found_noise in noise.items()})[1]:.3f}")
    for other in range(SETTINGS):
        for k in range(BANDS):
            for index, name in enumerate(POINTS):
                value = every[other][k, index]
                if np.isfinite(value):
                    print(f"f_range{other}_b{k}_{name}_ghz = {value / 1e9:.4f}")
    for k in range(BANDS):
        print(f"kvco_b{k}_ghz_per_v = {(curves[k, column('hi')] - curves[k, column('lo')]) / (0.4 * vdd) / 1e9:.4f}")
    print(corner.spent())


if __name__ == "__main__":
    try:
        main()
    except SimulationError as error:
        print(f"vco bench: {error}", file=sys.stderr)
        sys.exit(1)
