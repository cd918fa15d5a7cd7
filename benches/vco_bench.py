"""Oscillator bench at one corner: tuning curves, band choice, divider at the ring's maximum, bias noise, band settling and mismatch."""

import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import bias_noise  # noqa: E402
import mismatch  # noqa: E402
from model import band_choice  # noqa: E402
from spice_run import COST_LINES, Corner, SimulationError  # noqa: E402

BANDS = 16
POINTS = {"lo": 0.3, "check_lo": 0.4, "mid": 0.5, "check_hi": 0.6, "hi": 0.7}
CHECK_POINTS = ("check_lo", "mid", "check_hi")
TARGET = 4.75e9
REFERENCE = 250e6
BINS = {speed_bin: (13 + speed_bin, (13 + speed_bin) * REFERENCE) for speed_bin in range(7)}
SETTLE = 1.5e-9
TUNING_SETTLE = 1e-9
SEED_SETTLE = 4e-9
STEPS_PER_CYCLE = 50
DRIFT_LIMIT = 0.005
INJECTION = 4e-6
BAND_STEP = 2
STEP_TIME = 2e-9
FAST_PULSE = 28e-9
SETTLE_RUN = 44e-9
SETTLE_STEP = 4e-12
NOISE_POINTS = "dec 20 1k 1g"
MAX_DRIVEN_STEP = 5e-12
RING_KICK = ".ic v({p}p1)={{vdd}} v({p}n1)=0 v({p}p2)=0 v({p}n2)={{vdd}}"
RING_HEADERS = ("N1", "N11")
RING_FOOTERS = ("N2", "N12")
STAGES = 4

DRIVER = (Path(__file__).resolve().parent / "driver.sp").read_text()

# stands in for the first divider cell; its outputs need a capacitance, else ff at -40 C stops
LOAD = """.subckt load vdd vss in
N1 out1 in vdd vdd pmos_lvt l=20n nfin=4
N2 out1 in vss vss nmos_lvt l=20n nfin=4
N3 out2 in vdd vdd pmos_lvt l=20n nfin=4
N4 out2 in vss vss nmos_lvt l=20n nfin=4
C1 out1 0 0.5f
C2 out2 0 0.5f
.ends
"""


def rounded(value):
    """A time as the deck prints it, so the stop that is checked is the stop that ran."""
    return float(f"{value:.4g}")


def bits(code):
    return [(code >> k) & 1 for k in range(4)]


def wires(nets):
    return "\n".join(f"Cwire_{net} {net} 0 {{1f*wire_scale}}" for net in nets) + "\n"


def band_sources(corner, code, fast=0):
    """Static band code and band_fast, each through a driver."""
    lines = []
    for k, bit in enumerate(bits(code) + [fast]):
        net = f"band{k}" if k < 4 else "band_fast"
        lines.append(f"v{net}_level {net}_level 0 {bit * corner.vdd}")
        lines.append(f"x{net} vdd_drive 0 {net}_level {net} driver")
    return "\n".join(lines) + "\n" + wires(["band0", "band1", "band2", "band3", "band_fast"])


def vco_body(corner):
    """The vco block's element lines, flattened so that its bias nodes are reachable."""
    text = (corner.root / "blocks" / "vco.sp").read_text()
    match = re.search(r"^\.subckt\s+vco\s+(.*?)$(.*?)^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise SimulationError("blocks/vco.sp holds no vco subcircuit")
    ports = match.group(1).split()
    expected = "vdd vss vctrl band0 band1 band2 band3 band_fast outp outn".split()
    if ports != expected:
        raise SimulationError(f"vco ports are {' '.join(ports)}, not {' '.join(expected)}")
    lines = []
    for line in match.group(2).splitlines():
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0].lower() == "xdac":
            words = [words[0], "vdd_dac"] + words[2:]
        else:
            words = [words[0]] + [{"vdd": "vdd_ring", "outp": "ring_p", "outn": "ring_n"}.get(w, w) for w in words[1:]]
        words = [words[0]] + ["0" if w == "vss" else w for w in words[1:]]
        lines.append(" ".join(words))
    return "\n".join(lines) + "\n"


def header(corner, title):
    return (f"{title}\n" + corner.preamble() + corner.include("blocks/vco.sp")
            + corner.include("blocks/cml2cmos.sp") + corner.include("blocks/divider.sp")
            + DRIVER + LOAD + f".csparam supply={corner.vdd}\n")


def definitions(corner):
    """Every subcircuit that the tuning decks use, as text for mismatch.apply."""
    text = corner.netlist.read_text()
    for block in ("vco", "cml2cmos"):
        text += "\n" + (corner.root / "blocks" / f"{block}.sp").read_text()
    return text + "\n" + DRIVER + LOAD


def frequency_deck(corner, code, runs, seed=None, wave=None):
    """One band at several control voltages; runs are (fraction, stop, step).

    With `wave`, each run writes the ring's output to that file instead of measuring it, so
    that a ring that stops gives a count of edges rather than a failed measurement.
    """
    elements = f"""vring_supply vdd_ring 0 {corner.vdd}
vbuffer_supply vdd_buffer 0 {corner.vdd}
vload_supply vdd_load 0 {corner.vdd}
vdrive_supply vdd_drive 0 {corner.vdd}
vcontrol control_level 0 {{fraction*{corner.vdd}}}
Rcontrol control_level vctrl 10k
""" + band_sources(corner, code) + """xvco vdd_ring 0 vctrl band0 band1 band2 band3 band_fast ring_p ring_n vco
xbuffer vdd_buffer 0 ring_p ring_n clk_p clk_n cml2cmos
xload_p vdd_load 0 clk_p load
xload_n vdd_load 0 clk_n load
""" + wires(["vctrl", "ring_p", "ring_n", "clk_p", "clk_n"])
    title = f"vco bench: band {code}" + ("" if seed is None else f", seed {seed}")
    if seed is None:
        deck = header(corner, title) + elements
    else:
        text, elements = mismatch.apply(definitions(corner), elements, seed)
        deck = (f"{title}\n.include {corner.header}\n.options method=trap\n" + text
                + f".csparam supply={corner.vdd}\n" + elements + "\n")
    deck += f".param fraction={runs[0][0]}\n" + RING_KICK.format(p="xvco.") + "\n"
    deck += ".save v(ring_p) v(clk_p) i(vring_supply) i(vbuffer_supply)\n.control\n"
    half = corner.vdd / 2
    for index, (fraction, stop, step) in enumerate(runs):
        if index:
            deck += f"alterparam fraction = {fraction}\nreset\n"
        deck += f"tran {step:.4g} {stop:.4g} 0 {step:.4g}\n" + COST_LINES
        if wave:
            deck += f"wrdata {wave} v(ring_p)\ndestroy all\n"
            continue
        deck += f"""meas tran first when v(ring_p)={half} rise=1 td={TUNING_SETTLE}
meas tran sixth when v(ring_p)={half} rise=6 td={TUNING_SETTLE}
meas tran ninth when v(ring_p)={half} rise=9 td={TUNING_SETTLE}
meas tran out_rise when v(clk_p)={half} rise=1 td=$&first
meas tran out_fall when v(clk_p)={half} fall=1 td=$&out_rise
meas tran out_next when v(clk_p)={half} rise=1 td=$&out_fall
meas tran ring_current avg i(vring_supply) from=$&first to=$&sixth
meas tran buffer_current avg i(vbuffer_supply) from=$&first to=$&sixth
echo "run{index}_first = $&first"
echo "run{index}_sixth = $&sixth"
echo "run{index}_ninth = $&ninth"
echo "run{index}_duty = $&out_rise $&out_fall $&out_next"
let duty = 100*(out_fall - out_rise)/(out_next - out_rise)
echo "run{index}_duty_pct = $&duty"
echo "run{index}_ring_current = $&ring_current"
echo "run{index}_buffer_current = $&buffer_current"
destroy all
"""
    return deck + ".endc\n.end\n"


def tuning_curves(corner):
    """Frequency of every band at each control point, and supply currents at mid."""
    curves = np.zeros((BANDS, len(POINTS)))
    mid = {}
    low_guess, high_guess = np.full(len(POINTS), 1.5e9), np.full(len(POINTS), 5e9)
    for code in range(BANDS):
        # each point's stop and step follow the band below at the same point
        runs = [(fraction, rounded(TUNING_SETTLE + 9.5 / low), rounded(min(MAX_DRIVEN_STEP, 1 / (STEPS_PER_CYCLE * high))))
                for fraction, low, high in zip(POINTS.values(), low_guess, high_guess)]
        figures = corner.run(f"band{code}", frequency_deck(corner, code, runs),
                             [f"run{i}_{name}" for i in range(len(runs))
                              for name in ("first", "sixth", "ninth", "duty_pct", "ring_current", "buffer_current")],
                             stops=[stop for _, stop, _ in runs])
        for index, name in enumerate(POINTS):
            first, sixth, ninth = (figures[f"run{index}_{key}"] for key in ("first", "sixth", "ninth"))
            period = (sixth - first) / 5
            later = (ninth - sixth) / 3
            if period <= 0 or abs(later / period - 1) > DRIFT_LIMIT:
                raise SimulationError(f"band {code} at {POINTS[name]} of vdd had not settled")
            curves[code, index] = 1 / period
            if name == "mid":
                mid[code] = {key: figures[f"run{index}_{key}"]
                             for key in ("duty_pct", "ring_current", "buffer_current")}
        # a band lies within 10% of the one below, so a step of 1/(55 f) keeps 50 steps a cycle
        low_guess = 0.9 * curves[code]
        high_guess = 1.1 * curves[code]
    return curves, mid


def divider_deck(corner, ring_run, period, stop):
    """Divider at ratio 19 behind the ring's buffer (band 15, vctrl at vdd) or behind a driven buffer."""
    deck = header(corner, "vco bench: divider at the ring's maximum")
    deck += f"""vring_supply vdd_ring 0 {corner.vdd}
vbuffer_supply vdd_buffer 0 {corner.vdd}
vload_supply vdd_load 0 {corner.vdd}
vdrive_supply vdd_drive 0 {corner.vdd}
* its held dynamic nodes have no operating point at ff, so the divider ramps up from zero
vdivider_supply vdd_divider 0 pwl(0 0 200p {corner.vdd})
vrestart restart_source 0 pwl(0 0 200p {corner.vdd} {{release}} {corner.vdd} {{release + 20p}} 0)
Rrestart restart_source restart 1k
Rratio_high vdd_divider ratio_high 1k
Rratio_low ratio_low 0 1k
Cfb fb 0 2f
"""
    if ring_run:
        deck += f""".param release=2n
vcontrol vctrl 0 {corner.vdd}
""" + band_sources(corner, BANDS - 1) + """xvco vdd_ring 0 vctrl band0 band1 band2 band3 band_fast ring_p ring_n vco
xbuffer vdd_buffer 0 ring_p ring_n clk_p clk_n cml2cmos
""" + RING_KICK.format(p="xvco.") + "\n"
    else:
        deck += f""".param release=1n
vdrive_p source_p 0 pulse(0 {corner.vdd} 0 {0.3 * period:.4g} {0.3 * period:.4g} {0.2 * period:.4g} {period:.4g})
vdrive_n source_n 0 pulse({corner.vdd} 0 0 {0.3 * period:.4g} {0.3 * period:.4g} {0.2 * period:.4g} {period:.4g})
Rdrive_p source_p ring_p 1k
Rdrive_n source_n ring_n 1k
xbuffer vdd_buffer 0 ring_p ring_n clk_p clk_n cml2cmos
"""
    deck += """xload_p vdd_load 0 clk_p load
xload_n vdd_load 0 clk_n load
xdivider vdd_divider 0 clk_p ratio_high ratio_high ratio_low ratio_low ratio_high restart fb divider
""" + wires((["vctrl"] if ring_run else []) + ["ring_p", "ring_n", "clk_p", "clk_n", "restart"]) + "\n"
    half = corner.vdd / 2
    step = rounded(min(2e-12, period / STEPS_PER_CYCLE))
    deck += f""".save v(ring_p) v(clk_p) v(fb) v(restart)
.control
tran {step:.4g} {stop:.4g} 0 {step:.4g}
{COST_LINES}meas tran ring_first when v(ring_p)={half} rise=2 td=1n
meas tran ring_sixth when v(ring_p)={half} rise=7 td=1n
meas tran ring_low min v(ring_p) from=1n to=3n
meas tran ring_high max v(ring_p) from=1n to=3n
meas tran restart_fall when v(restart)={half} fall=1
echo "ring_first = $&ring_first"
echo "ring_sixth = $&ring_sixth"
echo "ring_low = $&ring_low"
echo "ring_high = $&ring_high"
"""
    for k in range(1, 5):
        deck += f"meas tran fb{k} when v(fb)={half} rise={k} td=$&restart_fall\necho \"fb{k} = $&fb{k}\"\n"
    for k in range(1, 4):
        deck += (f"meas tran clock_start{k} when v(clk_p)={half} rise=1 td=$&fb{k}\n"
                 f"meas tran clock_end{k} when v(clk_p)={half} rise=20 td=$&fb{k}\n"
                 f"echo \"clock_start{k} = $&clock_start{k}\"\necho \"clock_end{k} = $&clock_end{k}\"\n")
    return deck + ".endc\n.end\n"


def divider_errors(figures):
    errors = 0
    for k in range(1, 4):
        clock = (figures[f"clock_end{k}"] - figures[f"clock_start{k}"]) / 19
        count = (figures[f"fb{k + 1}"] - figures[f"fb{k}"]) / clock
        if abs(count - 19) > 0.25:
            errors += 1
    return errors


DIVIDER_FIGURES = (["ring_first", "ring_sixth", "ring_low", "ring_high"]
                   + [f"fb{k}" for k in range(1, 5)]
                   + [f"clock_{edge}{k}" for k in range(1, 4) for edge in ("start", "end")])


def divider_at_maximum(corner, f_band15):
    """Miscounts of the divider behind the ring at its maximum and 10% above it."""
    stop = rounded(2e-9 + 70 / f_band15)
    figures = corner.run("divider_ring", divider_deck(corner, True, 1 / (1.25 * f_band15), stop),
                         DIVIDER_FIGURES, stops=[stop])
    f_max = 5 / (figures["ring_sixth"] - figures["ring_first"])
    errors = divider_errors(figures)

    margin = 1.1 * f_max
    stop = rounded(1e-9 + 70 / margin)
    figures = corner.run("divider_margin", divider_deck(corner, False, 1 / margin, stop),
                         DIVIDER_FIGURES, stops=[stop])
    followed = 5 / (figures["ring_sixth"] - figures["ring_first"])
    if abs(followed / margin - 1) > DRIFT_LIMIT:
        raise SimulationError(f"the buffer dropped edges at {margin / 1e9:.2f} GHz")
    swing = 100 * (figures["ring_high"] - figures["ring_low"]) / corner.vdd
    return f_max, margin, errors + divider_errors(figures), swing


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
            "ratio": ratio, "gains": gains}


def least(nominal, values):
    """The worst of a figure that must stay high, over the nominal run and the seeds."""
    return min([nominal] + list(values))


def greatest(nominal, values):
    """The worst of a figure that must stay low, over the nominal run and the seeds."""
    return max([nominal] + list(values))


def relative_sigma(nominal, values):
    """Root mean square of each seed's relative departure from the nominal value."""
    if not values or not nominal:
        raise SimulationError("no nominal value or no seed results")
    return math.sqrt(sum((value / nominal - 1) ** 2 for value in values) / len(values))


def rising_edges(time, values, level):
    """Times at which a waveform rises through a level, by linear interpolation."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float) - level
    if time.size < 2 or time.shape != values.shape or np.any(np.diff(time) < 0):
        raise SimulationError("waveform is too short or its time does not rise")
    index = np.nonzero((values[:-1] < 0) & (values[1:] >= 0))[0]
    share = -values[index] / (values[index + 1] - values[index])
    return time[index] + share * (time[index + 1] - time[index])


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


def read_wave(path):
    try:
        rows = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise SimulationError(f"waveform not read from {path}: {error}") from None
    if rows.shape[0] < 2 or rows.shape[1] != 2:
        raise SimulationError(f"{path} holds no waveform")
    return rows[:, 0], rows[:, 1]


def seed_frequency(corner, seed, code, fraction, guess):
    """One band at one control voltage with the seed's mismatch; None where the ring stops."""
    step = rounded(min(MAX_DRIVEN_STEP, 1 / (STEPS_PER_CYCLE * 1.25 * guess)))
    # mismatch slows the start-up at band 0 by a few nanoseconds, so the seeds wait longer
    stop = rounded(SEED_SETTLE + 9.5 / (0.6 * guess))
    wave = f"seed{seed}_band{code}_ring.txt"
    corner.run(f"seed{seed}_band{code}", frequency_deck(corner, code, [(fraction, stop, step)], seed, wave),
               stops=[stop])
    time, values = read_wave(corner.directory / wave)
    return steady_frequency(rising_edges(time, values, corner.vdd / 2), SEED_SETTLE)


def seed_ends(corner, seed, low_guess, high_guess):
    low = seed_frequency(corner, seed, 0, POINTS["check_lo"], low_guess)
    high = seed_frequency(corner, seed, BANDS - 1, POINTS["check_hi"], high_guess)
    return low, high


def seed_range(corner, curves):
    """Band 0 at 0.40 VDD and band 15 at 0.60 VDD on each named seed."""
    low_guess = curves[0, list(POINTS).index("check_lo")]
    high_guess = curves[BANDS - 1, list(POINTS).index("check_hi")]
    jobs = [(f"seed{seed}", seed_ends, (seed, low_guess, high_guess)) for seed in mismatch.SEEDS]
    return dict(zip(mismatch.SEEDS, corner.parallel(jobs)))


def band_current_deck(corner, code, top, bottom, seed=None):
    """Operating point of band_dac into copies of the ring's band headers and footers."""
    elements = f"vdac_supply vdd_dac 0 {corner.vdd}\nvdrive_supply vdd_drive 0 {corner.vdd}\n"
    elements += f"vcontrol vctrl 0 {0.5 * corner.vdd}\n" + band_sources(corner, code)
    elements += [line for line in vco_body(corner).splitlines() if line.split()[0].lower() == "xdac"][0] + "\n"
    devices = ring_bias_devices(corner)
    for name in RING_HEADERS + RING_FOOTERS:
        words = devices[name]
        if words[2] not in ("vbp", "vbn"):
            continue
        header_device = name in RING_HEADERS
        rail = "vdd_dac" if header_device else "0"
        size = " ".join(w for w in words[6:] if w.split("=")[0].lower() in ("l", "nfin"))
        for stage in range(1, STAGES + 1):
            drain = f"{name}_{stage}_drain"
            elements += f"N{name}_{stage} {drain} {words[2]} {rail} {rail} {words[5]} {size}\n"
            level = top if header_device else bottom
            elements += f"vsense_{name}_{stage} {drain} 0 {level:.6g}\n"
    text = corner.netlist.read_text() + "\n" + (corner.root / "blocks" / "vco.sp").read_text() + "\n" + DRIVER
    if seed is not None:
        text, elements = mismatch.apply(text, elements, seed)
    sources = [line.split()[0] for line in elements.splitlines() if line.startswith("vsense_")]
    # the headers' sense sources carry current into the drain, the footers' out of it
    total = " + ".join(f"{'-' if source.startswith(tuple(f'vsense_{h}_' for h in RING_FOOTERS)) else ''}"
                       f"i({source})" for source in sources)
    return (f"vco bench: band current\n.include {corner.header}\n{text}\n{elements}\n.control\nop\n"
            f"let band_current = ({total})/2\necho \"band_current = $&band_current\"\n.endc\n.end\n")


def band_current_sigma(corner, top, bottom):
    """Relative sigma of the band current over the named seeds, at band 0 and band 15."""
    result = {}
    for code in (0, BANDS - 1):
        nominal = corner.run(f"current_band{code}", band_current_deck(corner, code, top, bottom),
                             ["band_current"], stops=[])["band_current"]
        if nominal <= 0:
            raise SimulationError(f"band current at band {code} is {nominal:.3e} A")
        values = [corner.run(f"current_band{code}_seed{seed}",
                             band_current_deck(corner, code, top, bottom, seed),
                             ["band_current"], stops=[])["band_current"] for seed in mismatch.SEEDS]
        result[code] = (nominal, values, relative_sigma(nominal, values))
    return result


def flat_deck(corner, title, code, control, body=""):
    """The vco block flattened, with the ring and the band DAC on their own supplies."""
    deck = header(corner, title)
    deck += f"""vring_supply vdd_ring 0 {corner.vdd}
vdac_supply vdd_dac 0 {corner.vdd}
vdrive_supply vdd_drive 0 {corner.vdd}
vcontrol vctrl 0 {control:.6g}
""" + vco_body(corner) + wires(["vctrl", "ring_p", "ring_n"]) + RING_KICK.format(p="") + "\n" + body
    return deck


def sensitivity(corner, code, control, frequency):
    """df/f against dI/I of the ring, from a current drawn from the tuning diode and then fed into it."""
    step = rounded(1 / (STEPS_PER_CYCLE * 1.1 * frequency))
    stop = rounded(SETTLE + 12 / (0.9 * frequency))
    half = corner.vdd / 2
    body = band_sources(corner, code) + f".param injected={INJECTION}\nIinject vtp 0 {{injected}}\n"
    body += ".save v(ring_p) i(vring_supply) v(xstage1.top) v(xstage1.bottom)\n.control\n"
    for index, current in enumerate((INJECTION, -INJECTION, 0.0)):
        if index:
            body += f"alterparam injected = {current}\nreset\n"
        body += f"tran {step:.4g} {stop:.4g} 0 {step:.4g}\n" + COST_LINES
        body += f"""meas tran first when v(ring_p)={half} rise=1 td={SETTLE}
meas tran eleventh when v(ring_p)={half} rise=11 td={SETTLE}
meas tran ring_current avg i(vring_supply) from=$&first to=$&eleventh
meas tran top avg v(xstage1.top) from=$&first to=$&eleventh
meas tran bottom avg v(xstage1.bottom) from=$&first to=$&eleventh
let frequency = 10/(eleventh - first)
echo "run{index}_frequency = $&frequency"
echo "run{index}_current = $&ring_current"
echo "run{index}_top = $&top"
echo "run{index}_bottom = $&bottom"
destroy all
"""
    deck = flat_deck(corner, "vco bench: ring sensitivity to its bias current", code, control, body + ".endc\n.end\n")
    names = [f"run{i}_{key}" for i in range(3) for key in ("frequency", "current", "top", "bottom")]
    figures = corner.run("sensitivity", deck, names, stops=[stop] * 3)
    f_up, f_down, f_nominal = (figures[f"run{i}_frequency"] for i in range(3))
    i_up, i_down, i_nominal = (-figures[f"run{i}_current"] for i in range(3))
    if i_nominal <= 0 or i_up == i_down:
        raise SimulationError("ring current not measured in the sensitivity runs")
    ratio = ((f_up - f_down) / f_nominal) / ((i_up - i_down) / i_nominal)
    if not 0.1 < ratio < 2:
        raise SimulationError(f"ring sensitivity df/f over dI/I of {ratio:.3f} is not believable")
    return ratio, f_nominal, i_nominal, figures["run2_top"], figures["run2_bottom"]


def model_file(corner):
    for line in corner.header.read_text().splitlines():
        match = re.search(r"(\S+\.pm)\b", line)
        if match and line.lower().lstrip().startswith((".include", ".lib")):
            path = Path(match.group(1).strip("'\""))
            if path.is_file():
                return path
    raise SimulationError(f"no model file named in {corner.header}")


def quiet_models(corner):
    """Copies of the lvt cards with their thermal and flicker noise set to zero."""
    lines = model_file(corner).read_text().splitlines()
    out = []
    for name in ("nmos_lvt", "pmos_lvt"):
        starts = [i for i, line in enumerate(lines) if line.lower().split()[:2] == [".model", name]]
        if not starts:
            raise SimulationError(f"model {name} not found")
        card = [re.sub(name, f"{name}_quiet", lines[starts[0]], count=1, flags=re.IGNORECASE)]
        for line in lines[starts[0] + 1:]:
            if line.lower().startswith(".model") or line.startswith("** "):
                break
            if line.startswith("+"):
                card.append(line)
        card.append("+ntnoi = 0 noia = 0 noib = 0 noic = 0")
        out += card
    return "\n".join(out) + "\n"


def ring_bias_devices(corner):
    """Header and footer lines of ring_stage from the cell netlist."""
    text = corner.netlist.read_text()
    match = re.search(r"^\.subckt\s+ring_stage\s+(.*?)$(.*?)^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise SimulationError("no ring_stage in the cell netlist")
    devices = {}
    for line in match.group(2).splitlines():
        words = line.split()
        if words and words[0] in RING_HEADERS + RING_FOOTERS:
            devices[words[0]] = words
    missing = [name for name in RING_HEADERS + RING_FOOTERS if name not in devices]
    if missing:
        raise SimulationError(f"ring_stage lacks {' '.join(missing)}")
    return devices


def noise_deck(corner, code, control, top, bottom, quiet, tag):
    """Bias paths into noiseless copies of the ring's headers and footers, their drains held at the ring's mean."""
    deck = f"vco bench: bias noise\n{corner.preamble()}{quiet_models(corner)}"
    deck += f"""vdac_supply vdd_dac 0 {corner.vdd}
vdrive_supply vdd_drive 0 {corner.vdd}
vcontrol vctrl 0 dc {control:.6g} ac 1
""" + DRIVER + band_sources(corner, code)
    dac = [line for line in vco_body(corner).splitlines() if line.split()[0].lower() == "xdac"]
    deck += dac[0] + "\n" + wires(["vbp", "vbn", "vtp", "vtn"])
    senses = {"band": [], "tuning": []}
    for name, words in ring_bias_devices(corner).items():
        header_device = name in RING_HEADERS
        gate = words[2]
        model = words[5] + ("_quiet" if quiet else "")
        size = " ".join(w for w in words[6:] if w.split("=")[0].lower() in ("l", "nfin"))
        rail = "vdd_dac" if header_device else "0"
        drain_level = top if header_device else bottom
        for stage in range(1, STAGES + 1):
            deck += f"N{name}_{stage} {name}_{stage}_drain {gate} {rail} {rail} {model} {size}\n"
            deck += f"vsense_{name}_{stage} {name}_{stage}_drain 0 {drain_level:.6g}\n"
            path = "band" if gate in ("vbp", "vbn") else "tuning"
            senses[path].append((f"vsense_{name}_{stage}", 0.5 if header_device else -0.5))
    for path, terms in senses.items():
        controls = " ".join(source for source, _ in terms)
        gains = " ".join(str(g) for _, g in terms)
        deck += f"H{path} {path}_sense 0 poly({len(terms)}) {controls} 0 {gains}\n"
    every = senses["band"] + senses["tuning"]
    deck += "Htotal total_sense 0 poly({}) {} 0 {}\n".format(
        len(every), " ".join(s for s, _ in every), " ".join(str(g) for _, g in every))
    deck += ".control\nop\nprint v(total_sense)\n"
    # each noise run adds a density plot and an integrated one, so the densities are noise1 and noise3
    for index, path in enumerate(("band", "tuning")):
        deck += (f"noise v({path}_sense) vcontrol {NOISE_POINTS}\nsetplot noise{2 * index + 1}\n"
                 f"wrdata {path}_{tag}_noise.txt onoise_spectrum\nsetplot const\n")
    deck += ("op\nlet total = v(total_sense)\necho \"sense_current = $&total\"\n"
             "let offset_n = 1e3*(v(vbn) - v(xdac.diode_n))\nlet offset_p = 1e3*(v(vbp) - v(xdac.diode_p))\n"
             "echo \"filter_offset_n_mv = $&offset_n\"\necho \"filter_offset_p_mv = $&offset_p\"\n.endc\n.end\n")
    return deck


def bias_jitter(corner, code, control, ratio, frequency, current, top, bottom):
    """RMS jitter of each bias path after the loop, from .noise into noiseless ring devices."""
    shares = {}
    for quiet in (True, False):
        tag = "paths" if quiet else "with_ring_devices"
        figures = corner.run(f"noise_{tag}", noise_deck(corner, code, control, top, bottom, quiet, tag),
                             ["sense_current", "filter_offset_n_mv", "filter_offset_p_mv"], stops=[])
        shares["offset_mv"] = max(abs(figures["filter_offset_n_mv"]), abs(figures["filter_offset_p_mv"]))
        sensed = figures["sense_current"]
        if not 0.5 < sensed / current < 2:
            raise SimulationError(f"sensed bias current {sensed:.3e} A against a ring current of {current:.3e} A")
        for path in ("band", "tuning"):
            spectrum = bias_noise.read_spectrum(corner.directory / f"{path}_{tag}_noise.txt")
            shares[(path, quiet)] = bias_noise.phase_jitter(*spectrum, sensed, ratio, TARGET)
    return shares


def settling_deck(corner, start, end, control, frequency):
    body = f"vband_fast_level band_fast_level 0 pwl(0 0 {STEP_TIME} 0 {STEP_TIME + 20e-12} {corner.vdd} " \
           f"{STEP_TIME + FAST_PULSE} {corner.vdd} {STEP_TIME + FAST_PULSE + 20e-12} 0)\n"
    body += "xband_fast vdd_drive 0 band_fast_level band_fast driver\n"
    for k, (before, after) in enumerate(zip(bits(start), bits(end))):
        a, b = before * corner.vdd, after * corner.vdd
        body += f"vband{k}_level band{k}_level 0 pwl(0 {a} {STEP_TIME} {a} {STEP_TIME + 20e-12} {b})\n"
        body += f"xband{k} vdd_drive 0 band{k}_level band{k} driver\n"
    body += wires(["band0", "band1", "band2", "band3", "band_fast"])
    body += ".save v(vbn) v(vbp) v(xdac.diode_n) v(xdac.diode_p) v(ring_p)\n.control\n"
    body += f"tran {SETTLE_STEP} {SETTLE_RUN} 0 {SETTLE_STEP}\n" + COST_LINES
    for node, diode in (("vbn", "xdac.diode_n"), ("vbp", "xdac.diode_p")):
        body += f"""meas tran {node}_before find v({node}) at={STEP_TIME - 0.1e-9}
meas tran {node}_final find v({diode}) at={SETTLE_RUN}
meas tran {node}_end find v({node}) at={SETTLE_RUN}
let {node}_tolerance = 0.1*abs({node}_final - {node}_before)
let {node}_outside = abs(v({node}) - {node}_final) gt {node}_tolerance
let {node}_last = vecmax(time*{node}_outside)
echo "{node}_before = $&{node}_before"
echo "{node}_final = $&{node}_final"
echo "{node}_end = $&{node}_end"
echo "{node}_last_outside = $&{node}_last"
"""
    deck = flat_deck(corner, f"vco bench: band {start} to {end}", start, control, body + ".endc\n.end\n")
    return deck


def band_settling(corner, code, control, frequency):
    """Worst time for vbn and vbp to come within a fifth of a band step after a two-band step."""
    low = max(0, code - BAND_STEP // 2)
    high = low + BAND_STEP
    if high >= BANDS:
        high, low = BANDS - 1, BANDS - 1 - BAND_STEP
    worst = 0.0
    for name, start, end in (("up", low, high), ("down", high, low)):
        names = [f"{node}_{key}" for node in ("vbn", "vbp") for key in ("before", "final", "end", "last_outside")]
        figures = corner.run(f"settling_{name}", settling_deck(corner, start, end, control, frequency),
                             names, stops=[SETTLE_RUN])
        for node in ("vbn", "vbp"):
            if abs(figures[f"{node}_final"] - figures[f"{node}_before"]) < 1e-4:
                raise SimulationError(f"{node} did not move with the band step {name}")
            # a node still outside at the end gives the run's length, a figure that fails its row
            last = figures[f"{node}_last_outside"]
            if last >= SETTLE_RUN - 2 * SETTLE_STEP:
                print(f"{node} had not settled {1e9 * (SETTLE_RUN - STEP_TIME):.0f} ns after the step {name}")
            worst = max(worst, last - STEP_TIME)
    return worst


def column(name):
    return list(POINTS).index(name)


def main():
    corner = Corner()
    vdd = corner.vdd
    curves, mid = tuning_curves(corner)
    lo, hi = curves[:, column("lo")], curves[:, column("hi")]
    if np.any(np.diff(curves, axis=1) <= 0):
        raise SimulationError("a band does not rise with vctrl")
    spans = hi - lo
    overlap = 100 * min((hi[k] - lo[k + 1]) / spans[k] for k in range(BANDS - 1))
    step_share = max((lo[k + 1] - lo[k]) / spans[k] for k in range(BANDS - 1))

    f_max, margin, errors, swing = divider_at_maximum(corner, hi[BANDS - 1])

    bins = {speed_bin: bin_choice(curves, vdd, ratio, target) for speed_bin, (ratio, target) in BINS.items()}
    code, control = bins[6]["band"], bins[6]["vctrl"]

    ratio, frequency, current, top, bottom = sensitivity(corner, code, control, TARGET)
    shares = bias_jitter(corner, code, control, ratio, frequency, current, top, bottom)
    settling = band_settling(corner, code, control, frequency)
    seeds = seed_range(corner, curves)
    currents = band_current_sigma(corner, top, bottom)

    band = shares[("band", True)]
    tuning = shares[("tuning", True)]
    print(f"f_low_ghz = {lo[0] / 1e9:.4f}")
    print(f"f_high_ghz = {hi[BANDS - 1] / 1e9:.4f}")
    print(f"overlap_pct = {overlap:.2f}")
    print(f"step_share_max = {step_share:.3f}")
    print(f"f_max_ghz = {f_max / 1e9:.4f}")
    print(f"div_test_ghz = {margin / 1e9:.4f}")
    print(f"buffer_margin_swing_pct = {swing:.1f}")
    print(f"divider_errors_at_max = {errors}")

    band15 = curves[BANDS - 1, column("check_hi")]
    band0 = curves[0, column("check_lo")]
    print(f"band15_check_hi_ghz = {band15 / 1e9:.4f}")
    print(f"band0_check_lo_ghz = {band0 / 1e9:.4f}")
    # a seed whose ring stops or drifts gives no frequency, and is counted instead
    stopped = 0
    for seed, ends in seeds.items():
        for name, value in zip(("band0_check_lo", "band15_check_hi"), ends):
            if value is None:
                stopped += 1
                print(f"{name}_seed{seed} did not oscillate steadily")
            else:
                print(f"{name}_seed{seed}_ghz = {value / 1e9:.4f}")
    print(f"seed_rings_stopped = {stopped}")
    highs = [high for _, high in seeds.values() if high is not None]
    lows = [low for low, _ in seeds.values() if low is not None]
    print(f"band15_check_hi_seeds_min_ghz = {least(band15, highs) / 1e9:.4f}")
    print(f"band0_check_lo_seeds_max_ghz = {greatest(band0, lows) / 1e9:.4f}")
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
    print(f"kvco_per_n_ratio = {bins[0]['gain'] / 13 / (bins[6]['gain'] / 19):.3f}")
    volts = [found["vctrl"] for found in bins.values()]
    per_n = [found["gain"] / found["ratio"] / 1e6 for found in bins.values()]
    print(f"lock_vctrl_min_v = {min(volts):.4f}")
    print(f"lock_vctrl_max_v = {max(volts):.4f}")
    print(f"kvco_per_n_min_mhz_per_v = {min(per_n):.2f}")
    print(f"kvco_per_n_max_mhz_per_v = {max(per_n):.2f}")

    print(f"lock_band = {code}")
    print(f"lock_band_ghz = {curves[code, column('mid')] / 1e9:.4f}")
    print(f"lock_vctrl_v = {control:.4f}")
    print(f"kvco_at_lock_ghz_per_v = {bins[6]['gain'] / 1e9:.4f}")
    print(f"buffer_duty_pct = {mid[code]['duty_pct']:.2f}")
    print(f"vco_power_mw = {-1e3 * mid[code]['ring_current'] * vdd:.4f}")
    print(f"buffer_power_mw = {-1e3 * mid[code]['buffer_current'] * vdd:.4f}")
    print(f"ring_sensitivity = {ratio:.4f}")
    print(f"ring_current_ma = {1e3 * current:.4f}")
    print(f"band_path_jitter_ps = {1e12 * band:.3f}")
    print(f"tuning_path_jitter_ps = {1e12 * tuning:.3f}")
    print(f"bias_jitter_ps = {1e12 * math.hypot(band, tuning):.3f}")
    ring_devices = math.sqrt(max(0.0, shares[("band", False)] ** 2 + shares[("tuning", False)] ** 2
                                 - band ** 2 - tuning ** 2))
    print(f"ring_bias_devices_jitter_ps = {1e12 * ring_devices:.3f}")
    print(f"band_settling_ns = {1e9 * settling:.2f}")
    print(f"filter_offset_mv = {shares['offset_mv']:.3f}")
    for k in range(BANDS):
        print(f"kvco_b{k}_ghz_per_v = {spans[k] / (0.4 * vdd) / 1e9:.4f}")
        for index, name in enumerate(POINTS):
            print(f"f_b{k}_{name}_ghz = {curves[k, index] / 1e9:.4f}")
    print(corner.spent())


if __name__ == "__main__":
    try:
        main()
    except SimulationError as error:
        print(f"vco bench: {error}", file=sys.stderr)
        sys.exit(1)
