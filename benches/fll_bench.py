"""Frequency-locked loop: trimmed offset over the named seeds, then lock on transistors."""

import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import decks  # noqa: E402
import edges  # noqa: E402
import mismatch  # noqa: E402
from model import band_choice  # noqa: E402
from spice_run import COST_LINES, Corner, SimulationError  # noqa: E402

FREF = 250e6
PERIOD = 1 / FREF
RATIO = 19
TARGET = FREF * RATIO
TRIM_BITS = 8
TRIM_MIDDLE = 128
DECKS = Path(__file__).resolve().parent / "fll"
# maximum steps of each deck, tried in order: at 10 ps a trim run aborts at a reference edge
# (time step too small) about once in a microsecond, so a short run that does is run again
STEPS = {"trim": ("5p",), "latch": ("5p",), "search_read": ("10p", "5p")}
TOO_SMALL = re.compile(r"timestep too small", re.IGNORECASE)
LATCH_STEPS = 10
SEARCH_SETTLE = 4
SEARCH_CYCLES = 16
# a search read must clear twice the latch's offset, taken as 3 sigma over the seeds
LATCH_SIGMAS = 3
MARGIN_FACTOR = 2
RING_STEP = 5e-12
READ_STOP = 8e-9
CLOSE = 14.5e-9
SETTLE = 300e-9
ERROR_PERIODS = 8
SETTLE_PERIODS = 4
SETTLE_LIMIT = 0.005
WINDOW = (0.3, 0.7)
LAST_BAND = 15
INTEGRATOR = "xfilter.xfilter.integrator"
RING_KICK = "v(xvco.p1)={vdd} v(xvco.n1)=0 v(xvco.p2)=0 v(xvco.n2)={vdd}"
# ways into the lock decks' operating point, tried in order until one converges;
# at ff each of them failed on some band that another one solved
OPERATING_POINT_OPTIONS = ("", ".options noopiter", ".options noopiter gmin=1e-13")
NO_OPERATING_POINT = re.compile(r"operating point could not be simulated|Transient op failed")
BLOCKS = ("blocks/vco.sp", "blocks/cml2cmos.sp", "blocks/divider.sp", "blocks/fll.sp",
          "blocks/filter.sp", "blocks/bias.sp")

# band_fast low: the band filter keeps the charge of the operating point
VCO_PORTS = "vdd 0 vctrl b0 b1 b2 b3 band_fast outp outn"

# the converters' settled nodes, carried from the trim run into the lock run, and the
# trim deck's names for them
SETTLED_NODES = {"xconvref.hold": "hold_reference", "xconvfb.hold": "hold_feedback",
                 "gref": "gate_reference", "gfb": "gate_feedback"}

DRIVER = (Path(__file__).resolve().parent / "driver.sp").read_text()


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


def frequency_error(edge_times, reference_period, ratio=1, periods=ERROR_PERIODS):
    """Fractional error of the last `periods` periods against reference_period * ratio."""
    edge_times = np.asarray(edge_times, dtype=float)
    if edge_times.ndim != 1 or edge_times.size < periods + 1:
        raise ValueError(f"{edge_times.size} edges, {periods + 1} needed")
    if not np.all(np.isfinite(edge_times)) or np.any(np.diff(edge_times) <= 0):
        raise ValueError("edge times must be finite and rising")
    span = edge_times[-1] - edge_times[-1 - periods]
    return reference_period * ratio * periods / span - 1


def settling_time(edge_times, start, reference_period, periods=SETTLE_PERIODS,
                  limit=SETTLE_LIMIT):
    """Time after start at which the error over `periods` periods last leaves the limit."""
    edge_times = np.asarray(edge_times, dtype=float)
    if edge_times.size < periods + 1:
        raise ValueError(f"{edge_times.size} edges, {periods + 1} needed")
    settled = 0.0
    for k in range(edge_times.size - periods):
        span = edge_times[k + periods] - edge_times[k]
        if abs(reference_period * periods / span - 1) > limit:
            settled = edge_times[k + periods] - start
    return settled


def bits(value, width):
    return [(value >> k) & 1 for k in range(width)]


# decks

def logic_sources(corner, name, value, width):
    """Static control bits, each through the output resistance of a logic gate."""
    lines = []
    for k, bit in enumerate(bits(value, width)):
        lines.append(f"V{name}{k} {name}{k}_drive 0 {corner.vdd if bit else 0.0}")
        lines.append(f"R{name}{k} {name}{k}_drive {name}{k} 1k")
    return "\n".join(lines)


def step_source(name, levels, vdd):
    """A control line through 1 kOhm, with 50 ps edges at the given (time, level) steps."""
    if len(levels) == 1:
        return f"V{name} {name}_drive 0 {vdd if levels[0] else 0.0}\nR{name} {name}_drive {name} 1k"
    points = [f"0 {vdd if levels[0] else 0.0}"]
    level = levels[0]
    for time, new in levels[1:]:
        points.append(f"{time:.6e} {vdd if level else 0.0}")
        points.append(f"{time + 50e-12:.6e} {vdd if new else 0.0}")
        level = new
    return (f"V{name} {name}_drive 0 pwl({' '.join(points)})\n"
            f"R{name} {name}_drive {name} 1k")


def reference_clock(delay=1e-9):
    return (f"vrefsrc refin 0 pulse(0 {{vdd}} {delay:.3e} 100p 100p {PERIOD / 2 - 100e-12:.4e}"
            f" {PERIOD:.4e})\nxdriveref vdd 0 refin ref driver")


def wires(nets):
    return "\n".join(f"Cwire_{net} {net} 0 {{1f*wire_scale}}" for net in nets)


def block_text(corner, names):
    return "\n".join((corner.root / name).read_text() for name in names)


def deck_text(corner, title, definitions, top, seed, body_lines, nominal_top="", options=""):
    """A deck with the seed's mismatch on every device of `top`, none on `nominal_top`."""
    definitions, top = mismatch.apply(definitions, top, seed)
    top = nominal_top + "\n" + top
    return f"""{title}
.include {corner.header}
.options method=trap
{options}
{definitions}
{top}
{body_lines}
.end
"""


def ring_deck(corner, band, level=0.5):
    """Ring and buffer at one band with vctrl at a share of the supply."""
    definitions = (corner.netlist.read_text() + "\n"
                   + block_text(corner, ("blocks/vco.sp", "blocks/cml2cmos.sp")))
    top = f"""vdd vdd 0 {{vdd}}
vctrl vctrl 0 {{{level}*vdd}}
{logic_sources(corner, "b", band, 4)}
{step_source("band_fast", [0], corner.vdd)}
xvco {VCO_PORTS} vco
xbuffer vdd 0 outp outn clk clkb cml2cmos
{wires(("outp", "outn", "clk", "clkb"))}"""
    control = f""".ic {RING_KICK}
.control
set num_threads=1
tran {RING_STEP / 5:.3e} {READ_STOP:.4e} 0 {RING_STEP:.3e}
{COST_LINES}meas tran first when v(clk)={corner.vdd / 2} rise=5
meas tran last when v(clk)={corner.vdd / 2} rise=15
let frequency = 10/(last-first)
echo "frequency = $&frequency"
.endc"""
    return deck_text(corner, f"ring at band {band}, vctrl {level} VDD", definitions, "", 0,
                     control, nominal_top=top)


def ring_frequency(corner, band, level=0.5):
    name = f"ring_b{band}" if level == 0.5 else f"ring_b{band}_v{round(level * 100)}"
    figures = corner.run(name, ring_deck(corner, band, level), ["frequency"], stops=[READ_STOP])
    return figures["frequency"]


def sequencer_band(read, target=TARGET):
    """The band that the sequencer keeps, by its own rule, and the mid-supply reads around it.

    `read(band, level)` gives the ring's frequency at a share of VDD. Each point runs once.
    """
    points = {}

    def frequency(band, level):
        if (band, level) not in points:
            points[band, level] = read(band, level)
        return points[band, level]

    band = band_choice.choose(frequency, target).band
    for neighbour in (band - 1, band, band + 1):
        if 0 <= neighbour <= LAST_BAND:
            frequency(neighbour, band_choice.SEARCH_LEVEL)
    reads = {key[0]: value for key, value in points.items() if key[1] == band_choice.SEARCH_LEVEL}
    return band, reads


def lock_starts(band, reads, read_edge, target=TARGET):
    """Band, vctrl level and frequency of the run from below and of the run from above.

    Each run starts in the next band at mid-supply. Past band 0 or 15 it starts in the band
    itself with vctrl at the window's edge, the farthest the logic lets the ring go there.
    """
    starts = {}
    for side, neighbour, level in (("below", band - 1, WINDOW[0]), ("above", band + 1, WINDOW[1])):
        if 0 <= neighbour <= LAST_BAND:
            start = (neighbour, 0.5, reads[neighbour])
        else:
            start = (band, level, read_edge(band, level))
        frequency = start[2]
        if (frequency >= target) if side == "below" else (frequency <= target):
            raise SimulationError(f"no start {side} the target: band {start[0]} at "
                                  f"{start[1]} VDD runs at {frequency / 1e9:.4f} GHz")
        starts[side] = start
    return starts


def lock_deck(corner, seed, code, band, settled, options="", level=0.5):
    """The lock run's deck. The comparator's reset starts high, so that the sign latch's
    sampled node has a path at the operating point."""
    definitions = (corner.netlist.read_text() + "\n" + DRIVER + block_text(corner, BLOCKS))
    stop = CLOSE + SETTLE
    top = f"""vdd vdd 0 {{vdd}}
vdddiv vdddiv 0 pwl(0 0 0.2n {{vdd}})
vddfll vddfll 0 {{vdd}}
{reference_clock()}
{logic_sources(corner, "b", band, 4)}
{step_source("band_fast", [0], corner.vdd)}
{logic_sources(corner, "n", RATIO, 5)}
{logic_sources(corner, "trim", code, TRIM_BITS)}
{step_source("divrst", [1, (2e-9, 0), (CLOSE - 3 * PERIOD, 1), (CLOSE, 0)], corner.vdd)}
{step_source("rst", [1, (2e-9, 0), (CLOSE - 3 * PERIOD, 1), (CLOSE, 0)], corner.vdd)}
{step_source("en", [0, (CLOSE, 1)], corner.vdd)}
{step_source("hold", [1, (CLOSE, 0)] if level == 0.5 else [0], corner.vdd)}
{step_source("fll_en", [1], corner.vdd)}
{step_source("trim_en", [0], corner.vdd)}
{step_source("bias_en", [1], corner.vdd)}
xbias vdd 0 bias_en ibias vbias vmid vlo vhi bias
xvco {VCO_PORTS} vco
xbuffer vdd 0 outp outn clk clkb cml2cmos
xdivider vdddiv 0 clk n0 n1 n2 n3 n4 divrst fb divider
xfilter vdd 0 vctrl vmid hold fll_en filter
Ribias ibias 0 10k
{wires(("outp", "outn", "clk", "clkb", "fb", "ref", "vctrl", "vbias", "vmid", "ibias", "vlo", "vhi", "fll_sign"))}"""
    initial = " ".join(f"v(xfll.{node})={settled[node]:.6f}" for node in SETTLED_NODES)
    if level != 0.5:
        # the filter starts charged to the window's edge, with the hold switch open
        initial += f" v({INTEGRATOR})={level * corner.vdd:.6f}"
    control = f""".ic {RING_KICK} {initial}
.control
set num_threads=1
tran {RING_STEP / 5:.3e} {stop:.4e} 0 {RING_STEP:.3e}
{COST_LINES}wrdata lock_wave.txt v(fb) v(vctrl)
meas tran supply avg i(vddfll) from={CLOSE + 100e-9:.4e} to={stop:.4e}
let fll_power = -supply * {corner.vdd}
echo "fll_power = $&fll_power"
.endc"""
    fll = ("xfll vddfll 0 ref fb en rst divrst trim_en trim0 trim1 trim2 trim3 trim4 trim5 trim6"
           " trim7 vbias vmid vctrl fll_sign fll")
    return deck_text(corner, f"fll lock from band {band} at {level} VDD, seed {seed}, code {code}",
                     definitions, fll, seed, control, nominal_top=top, options=options), stop


def lock_run(corner, seed, code, band, settled, level=0.5):
    name = f"lock_b{band}"
    for options in OPERATING_POINT_OPTIONS:
        deck, stop = lock_deck(corner, seed, code, band, settled, options, level)
        try:
            figures = corner.run(name, deck, ["fll_power"], stops=[stop])
            break
        except SimulationError:
            if not NO_OPERATING_POINT.search(corner.directory.joinpath(f"{name}.log").read_text()):
                raise
            print(f"no operating point for band {band} with '{options}'")
    else:
        raise SimulationError(f"no operating point for the lock run from band {band}")
    wave = corner.directory / "lock_wave.txt"
    time, (fb, vctrl) = edges.read_wrdata(wave, 2)
    fb_edges = edges.rising_edges(time, fb, corner.vdd / 2)
    fb_edges = fb_edges[fb_edges > CLOSE]
    error = frequency_error(fb_edges, PERIOD)
    settle = settling_time(fb_edges, CLOSE, PERIOD)
    return {"error": error, "settle": settle, "vctrl": float(vctrl[-1]),
            "power": figures["fll_power"]}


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


def lock_figures(corner, seed, code, settled):
    """Band reads and the two lock runs from a band step below and above, with the worst
    seed's mismatch and code on the fll block."""
    band, reads = sequencer_band(lambda trial, level: ring_frequency(corner, trial, level))
    starts = lock_starts(band, reads, lambda trial, level: ring_frequency(corner, trial, level))
    for trial in sorted(reads):
        print(f"read: band {trial} at mid-supply runs at {reads[trial] / TARGET:.4f} of the target")
    print(f"sequencer band {band}")

    sides = ("below", "above")
    results = corner.parallel([
        (f"lock_{side}", lock_run, (seed, code, starts[side][0], settled, starts[side][1]))
        for side in sides])
    runs = dict(zip(sides, results))
    for side in sides:
        start, level, frequency = starts[side]
        runs[side].update(band=start, level=level, start_error=frequency / TARGET - 1)
        print(f"start band {start} at {level} VDD ({side}): final error "
              f"{runs[side]['error'] * 100:+.3f} %, settled to 0.5% after "
              f"{runs[side]['settle'] * 1e9:.0f} ns, vctrl {runs[side]['vctrl']:.4f} V")

    error, _ = worst([runs["below"]["error"], runs["above"]["error"]])
    figures = {"band": band,
               "error_pct": abs(error) * 100,
               "settle_ns": max(runs[side]["settle"] for side in sides) * 1e9,
               "power_uw": max(runs[side]["power"] for side in sides) * 1e6}
    for side in sides:
        figures[f"start_band_{side}"] = runs[side]["band"]
        figures[f"start_vctrl_{side}_of_vdd"] = runs[side]["level"]
        figures[f"error_{side}_pct"] = runs[side]["error"] * 100
        figures[f"start_error_{side}_pct"] = runs[side]["start_error"] * 100
    return figures


def main():
    corner = Corner()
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
    seed, code, settled = mismatch.SEEDS[index], trims[index]["code"], trims[index]["settled"]

    band, reads = sequencer_band(lambda trial, level: ring_frequency(corner, trial, level))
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
        # the read length is a figure of the plan, not a row, so the trim and lock figures
        # still print when no read of the deck's length clears the margin
        print(f"search read: {error}")
        search_cycles = None
    declared = decks.declared((DECKS / "trim.sp").read_text())
    trim_cycles = int(declared["settle"]) + int(declared["integrate"])

    print(f"offset_before_pct = {abs(worst_before) * 100:.4f}")
    print(f"offset_after_pct = {abs(worst_after) * 100:.4f}")
    print(f"worst_seed = {seed}")
    print(f"latch_sigma_mv = {sigma * 1e3:.3f}")
    print(f"latch_worst_mv = {latch_worst * 1e3:.3f}")
    print(f"band_step_pct = {step * 100:.3f}")
    print(f"trim_read_cycles = {trim_cycles}")
    if search_cycles is not None:
        print(f"search_read_cycles = {search_cycles}")

    for name, value in lock_figures(corner, seed, code, settled).items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    print(corner.spent())
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, mismatch.MismatchError, edges.WaveformError, decks.DeckError,
            ValueError) as error:
        print(f"error: {error}")
        sys.exit(1)
