"""Frequency-locked loop: trimmed offset over the named seeds, then lock on transistors."""

import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import edges  # noqa: E402
import mismatch  # noqa: E402
from model import band_choice  # noqa: E402
from spice_run import COST_LINES, Corner, SimulationError  # noqa: E402

FREF = 250e6
PERIOD = 1 / FREF
RATIO = 19
TARGET = FREF * RATIO
TRIM_BITS = 7
TRIM_MIDDLE = 64
TRIM_STEP = 0.0047
TRIM_TOLERANCE = 0.0024
TRIM_RUNS = 4
SERVO_RESISTANCE = 16.7e3
OFFSET_WINDOW = (32e-9, 56e-9)
OFFSET_STOP = 57e-9
OFFSET_STEP = 10e-12
SUPPLY_RAMP = 0.2e-9
RING_STEP = 5e-12
READ_STOP = 8e-9
RESET_START = 2.5e-9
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

# the converters' settled nodes, carried from the trim run into the lock run
SETTLED_NODES = ("xconvref.hold", "xconvfb.hold", "gref", "gfb")

DRIVER = """.subckt clock_driver vdd vss in out
N1 mid in vdd vdd pmos_lvt l=20n nfin=2
N2 mid in vss vss nmos_lvt l=20n nfin=2
N3 out mid vdd vdd pmos_lvt l=20n nfin=4
N4 out mid vss vss nmos_lvt l=20n nfin=4
.ends
"""


# arithmetic

def trim_code(offset, step=TRIM_STEP, middle=TRIM_MIDDLE, bits=TRIM_BITS):
    """Trim code that cancels a measured offset taken at the middle code.

    The offset is the fractional error at which the loop would lock (positive when the
    divided output would settle fast). A code above the middle adds capacitance to the
    reference converter, which raises the lock frequency, so the code moves against the
    offset. The trim scales the reference current by exp(step) a code.
    """
    if not isinstance(offset, (int, float)) or not math.isfinite(offset):
        raise ValueError(f"offset is not a finite number: {offset!r}")
    if offset <= -1:
        raise ValueError(f"offset {offset} leaves no frequency")
    if not step > 0:
        raise ValueError(f"trim step {step} is not positive")
    code = middle - round(math.log1p(offset) / step)
    return int(min(max(code, 0), 2 ** bits - 1))


def lock_offset(servo_current, reference_current):
    """Fractional lock error from the current that holds the comparator at balance."""
    if not math.isfinite(servo_current) or not math.isfinite(reference_current):
        raise ValueError("currents must be finite")
    if not reference_current > 0:
        raise ValueError(f"reference current {reference_current} is not positive")
    return servo_current / reference_current


def measured_step(offset_a, code_a, offset_b, code_b):
    """Trim step from the offsets measured at two codes, in the log form that trim_code uses."""
    for value in (offset_a, offset_b):
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= -1:
            raise ValueError(f"offset is not usable: {value!r}")
    if code_a == code_b:
        raise ValueError(f"both offsets were taken at code {code_a}")
    step = (math.log1p(offset_b) - math.log1p(offset_a)) / (code_b - code_a)
    if not step > 0:
        raise ValueError(f"the offset does not rise with the code: {step}")
    return step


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
    return (f"vrefsrc refsrc 0 pulse(0 {{vdd}} {delay:.3e} 20p 20p {PERIOD / 2 - 20e-12:.4e}"
            f" {PERIOD:.4e})\nrref refsrc refin 200\nxdriveref vdd 0 refin ref clock_driver")


def wires(nets):
    return "\n".join(f"Cwire_{net} {net} 0 {{1f*wire_scale}}" for net in nets)


def block_text(corner, names):
    return "\n".join((corner.root / name).read_text() for name in names)


def open_subcircuit(fll_text):
    """The fll block with both converter currents and the summing node brought out.

    Instance names stay those of the block, so every device draws the same mismatch
    as in the lock run.
    """
    header = re.search(r"^\.subckt\s+fll\s+(.*)$", fll_text, re.MULTILINE)
    if not header:
        raise SimulationError("blocks/fll.sp holds no .subckt fll")
    body = fll_text[header.end():]
    for instance, net in (("xconvref", "iref"), ("xconvfb", "ifb")):
        line = re.search(rf"^({instance}\s.*\s){net}(\s+g\w+\s.*)$", body, re.MULTILINE)
        if not line:
            raise SimulationError(f"blocks/fll.sp: the {instance} line has no {net}")
        body = body[:line.start()] + line.group(1) + net + "_conv" + line.group(2) + \
            body[line.end():]
    return f".subckt fll_open {header.group(1)} iref_conv iref ifb_conv ifb{body}"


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


def offset_deck(corner, seed, code):
    """Both converters on ref/2, the comparator held at balance by a resistor from its output.

    The resistor closes the integrator's loop, so the current through it is the current
    that the summing node lacks, and the comparator sits where it would settle in lock.
    """
    definitions = (corner.netlist.read_text() + "\n" + DRIVER
                   + open_subcircuit((corner.root / "blocks/fll.sp").read_text()))
    start, end = OFFSET_WINDOW
    top = f"""vdd vdd 0 pwl(0 0 {SUPPLY_RAMP:.3e} {{vdd}})
{reference_clock()}
{step_source("rst", [1, (RESET_START, 0)], corner.vdd)}
{step_source("en", [1], corner.vdd)}
{step_source("trim_en", [1], corner.vdd)}
{step_source("fb", [0], corner.vdd)}
{logic_sources(corner, "trim", code, TRIM_BITS)}
vbiassrc biassrc 0 {{0.2*vdd/0.7}}
rbias biassrc vbias 10k
vmidsrc midsrc 0 {{vdd/2}}
rmid midsrc vmid 1k
xfll vdd 0 ref fb en rst trim_en trim0 trim1 trim2 trim3 trim4 trim5 trim6 vbias vmid vctrl fll_sign iref_conv iref ifb_conv ifb fll_open
viref iref_conv iref 0
vifb ifb_conv ifb 0
rservo vctrl servo_probe {SERVO_RESISTANCE}
vservo servo_probe ifb 0
{wires(("ref", "vctrl", "fll_sign", "iref_conv", "ifb_conv", "ifb", "servo_probe"))}"""
    nodes = " ".join(f"v(xfll.{node})" for node in SETTLED_NODES)
    control = f""".ic v(xfll.xconvref.hold)={{0.2*vdd/0.7}} v(xfll.xconvfb.hold)={{0.2*vdd/0.7}}
.control
set num_threads=1
tran {OFFSET_STEP / 5:.3e} {OFFSET_STOP:.4e} 0 {OFFSET_STEP:.3e} uic
{COST_LINES}meas tran servo avg i(vservo) from={start:.4e} to={end:.4e}
meas tran current avg i(viref) from={start:.4e} to={end:.4e}
echo "servo_current = $&servo"
echo "reference_current = $&current"
"""
    for k, node in enumerate(SETTLED_NODES):
        control += (f"meas tran settled{k} avg v(xfll.{node}) from={start:.4e} to={end:.4e}\n"
                    f"echo \"settled{k} = $&settled{k}\"\n")
    control += ".endc"
    del nodes
    return deck_text(corner, f"fll offset, seed {seed}, code {code}", definitions, top, seed,
                     control)


def offset_run(corner, seed, code):
    expected = ["servo_current", "reference_current"] + [
        f"settled{k}" for k in range(len(SETTLED_NODES))]
    figures = corner.run(f"offset_s{seed}_c{code}", offset_deck(corner, seed, code), expected,
                         stops=[OFFSET_STOP])
    offset = lock_offset(figures["servo_current"], figures["reference_current"])
    settled = {node: figures[f"settled{k}"] for k, node in enumerate(SETTLED_NODES)}
    return offset, settled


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
{step_source("rst", [0, (CLOSE - 3 * PERIOD, 1), (CLOSE, 0)], corner.vdd)}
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
    initial = " ".join(f"v(xfll.{node})={value:.6f}" for node, value in settled.items())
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
    fll = ("xfll vddfll 0 ref fb en rst trim_en trim0 trim1 trim2 trim3 trim4 trim5 trim6"
           " vbias vmid vctrl fll_sign fll")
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


def next_code(points, step, bits=TRIM_BITS):
    """Next trim code to try from the (code, offset) runs made so far, and the step used.

    The step comes from the best run and the run nearest it in code, where the two agree
    in slope, else the given step stands. A code already tried moves one code on towards
    the sign of the best residue, past every code already tried, because the step at the
    bank's largest carry can be far from the others.
    """
    if not points:
        raise ValueError("no runs to start from")
    best_code, best_offset = min(points, key=lambda point: abs(point[1]))
    others = [point for point in points if point[0] != best_code]
    if others:
        code, offset = min(others, key=lambda point: abs(point[0] - best_code))
        try:
            step = measured_step(offset, code, best_offset, best_code)
        except ValueError:
            pass
    code = trim_code(best_offset, step, middle=best_code, bits=bits)
    tried = {point[0] for point in points}
    direction = -1 if best_offset > 0 else 1
    if code in tried:
        code = best_code + direction
        while code in tried:
            code += direction
    if not 0 <= code < 2 ** bits:
        raise ValueError(f"the trim search ran out of codes from {best_code}")
    return code, step


def trim_seed(corner, seed, step):
    """Offset at the middle code, then the codes that the search tries, best residue kept."""
    before, settled = offset_run(corner, seed, TRIM_MIDDLE)
    points = [(TRIM_MIDDLE, before)]
    settled_at = {TRIM_MIDDLE: settled}
    while len(points) < TRIM_RUNS and min(abs(offset) for _, offset in points) > TRIM_TOLERANCE:
        code, step = next_code(points, step)
        if code in settled_at:
            break
        offset, settled_at[code] = offset_run(corner, seed, code)
        points.append((code, offset))
    code, after = min(points, key=lambda point: abs(point[1]))
    return before, code, after, settled_at[code], step, len(points)


def main():
    corner = Corner()

    trims = corner.parallel([(f"seed{seed}", trim_seed, (seed, TRIM_STEP))
                             for seed in mismatch.SEEDS])
    before = [trim[0] for trim in trims]
    codes = [trim[1] for trim in trims]
    after = [trim[2] for trim in trims]
    for seed, (offset, code, residue, _, step, runs) in zip(mismatch.SEEDS, trims):
        print(f"seed {seed}: offset {offset * 100:+.3f} %, code {code}, "
              f"after trim {residue * 100:+.3f} %, step {step * 100:.3f} %, {runs} runs")

    worst_before, _ = worst(before)
    worst_after, index = worst(after)
    seed = mismatch.SEEDS[index]
    code = codes[index]
    settled = trims[index][3]
    for k, value in enumerate(codes):
        print(f"code_seed{mismatch.SEEDS[k]} = {value}")
        print(f"before_pct_seed{mismatch.SEEDS[k]} = {before[k] * 100:.4f}")
        print(f"after_pct_seed{mismatch.SEEDS[k]} = {after[k] * 100:.4f}")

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
    settle = max(runs["below"]["settle"], runs["above"]["settle"])
    power = max(runs["below"]["power"], runs["above"]["power"])
    print(f"offset_before_pct = {abs(worst_before) * 100:.4f}")
    print(f"offset_after_pct = {abs(worst_after) * 100:.4f}")
    print(f"worst_seed = {seed}")
    print(f"band = {band}")
    for side in sides:
        print(f"start_band_{side} = {runs[side]['band']}")
        print(f"start_vctrl_{side}_of_vdd = {runs[side]['level']}")
        print(f"error_{side}_pct = {runs[side]['error'] * 100:.4f}")
    print(f"error_pct = {abs(error) * 100:.4f}")
    print(f"settle_ns = {settle * 1e9:.1f}")
    print(f"power_uw = {power * 1e6:.1f}")
    for side in sides:
        print(f"start_error_{side}_pct = {runs[side]['start_error'] * 100:.4f}")
    print(corner.spent())
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, mismatch.MismatchError, edges.WaveformError, ValueError) as error:
        print(f"error: {error}")
        sys.exit(1)
