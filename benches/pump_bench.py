"""Phase detector, charge pump, loop filter and bias on transistors, nominal and over mismatch seeds."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import edges  # noqa: E402
import mismatch  # noqa: E402
import spice_run  # noqa: E402
from spice_run import COST_LINES, Corner, SimulationError  # noqa: E402
from model import band_choice  # noqa: E402
from model.pll_model import LoopParams  # noqa: E402

FREF = 250e6
PERIOD = 1 / FREF
RATIO = 19
TARGET = RATIO * FREF
WINDOW = (0.40, 0.50, 0.60)
SWEEP = (0.30, 0.40, 0.50, 0.60, 0.70)

RING_STOP = 5e-9
RING_STEP = 2e-12
RING_FIRST_RISE = 4
RING_PERIODS = 6

CODES = (0, 31, 63)
CODE_BITS = 6

OFFSET = 15e-12
OFFSETS = (-OFFSET, 0.0, OFFSET)
SEED_OFFSETS = (-OFFSET, OFFSET)
EDGE = 20e-12

# each cycle keeps the pulse and its settling, and the idle current of its last part stands
# in for the rest of the 4 ns period (see the pump notes)
SPACING = 1e-9
LEAD = 0.2e-9
IDLE = 0.2e-9

# 2 ps steps stop at random source breakpoints with a time step too small, so the switching runs take 1 ps
MAX_STEP = 1e-12

# band_fast stays low, so the band filter holds the charge of the operating point
VCO_INSTANCE = ("xvco vdd 0 vctrl b0 b1 b2 b3 band_range0 band_range1 band_range2 band_fast"
                " outp outn vco")
RANGE_BITS = 3
RING_KICK = "v(xvco.p1)={vdd} v(xvco.n1)=0 v(xvco.p2)=0 v(xvco.n2)={vdd}"
BLOCKS = ("pfd", "pump", "filter", "bias")

# clocks and logic levels reach the blocks through the output resistance of a logic gate
SOURCE_RESISTANCE = "1k"


class MeasurementError(ValueError):
    pass


# arithmetic

def static_phase(offsets, charges):
    """Phase offset of zero net charge per cycle, and the charge per unit phase.

    A positive offset is a late feedback edge. Charges are into vctrl, in coulombs.
    """
    offsets = np.asarray(offsets, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if offsets.ndim != 1 or offsets.shape != charges.shape or offsets.size < 2:
        raise MeasurementError("offsets and charges must be equal lists of two or more")
    if not np.all(np.isfinite(offsets)) or not np.all(np.isfinite(charges)):
        raise MeasurementError("an offset or a charge is not finite")
    if np.unique(offsets).size < 2:
        raise MeasurementError("the offsets must differ")
    slope, intercept = np.polyfit(offsets, charges, 1)
    if slope <= 0:
        raise MeasurementError(f"charge falls as the feedback edge comes later ({slope:.3e} A)")
    return -intercept / slope, slope


def cycle_charges(time, current, starts, period):
    """Charge of each cycle, integrated over one period from each start."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    check_waveform(time, current)
    return np.array([integrate(time, current, start, start + period) for start in starts])


def idle_currents(time, current, starts, span, tail):
    """Mean current over the last `tail` of each cycle of length `span`."""
    if not 0 < tail < span:
        raise MeasurementError("the idle tail must lie inside the cycle")
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    check_waveform(time, current)
    return np.array([integrate(time, current, start + span - tail, start + span) / tail
                     for start in starts])


def period_charges(time, current, starts, span, period, tail):
    """Charge of each reference period from a shortened cycle.

    The cycle of length `span` holds the pulse and its settling, and the mean current over its
    last `tail` flows for the rest of the period.
    """
    if not span <= period:
        raise MeasurementError("a cycle can't be longer than the period")
    charges = cycle_charges(time, current, starts, span)
    return charges + idle_currents(time, current, starts, span, tail) * (period - span)


def cycle_harmonics(time, current, starts, period, span=None, idle=None):
    """Complex amplitude at 1/period of each cycle's current, as in i(t) = Re(a exp(j w t)).

    With `span` shorter than the period, each cycle's current less its idle current is
    integrated over the span, and the idle current holds for the rest of the period.
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    check_waveform(time, current)
    span = period if span is None else span
    idle = np.zeros(len(starts)) if idle is None else np.asarray(idle, dtype=float)
    if not 0 < span <= period or idle.shape != (len(starts),):
        raise MeasurementError("cycle span or idle currents do not fit the cycles")
    omega = 2 * math.pi / period
    harmonics = []
    for start, rest in zip(starts, idle):
        rotated = (current - rest) * np.exp(-1j * omega * (time - start))
        harmonics.append(2 / period * (integrate(time, rotated.real, start, start + span)
                                       + 1j * integrate(time, rotated.imag, start, start + span)))
    return np.array(harmonics)


def check_waveform(time, value):
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasurementError("time and value must be equal one-dimensional arrays")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(value)):
        raise MeasurementError("waveform holds a non-finite sample")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time does not rise")


def integrate(time, value, start, stop):
    """Trapezoid integral of a sampled waveform between two times inside it."""
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasurementError(f"window {start:.4e} to {stop:.4e} s is outside the waveform")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, value)], value[inside],
                        [np.interp(stop, time, value)]))
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2)


def at_offset(offsets, values, offset):
    """Linear fit of complex values against offset, read at one offset."""
    offsets = np.asarray(offsets, dtype=float)
    values = np.asarray(values, dtype=complex)
    if offsets.shape != values.shape or np.unique(offsets).size < 2:
        raise MeasurementError("need values at two or more offsets")
    real = np.polyval(np.polyfit(offsets, values.real, 1), offset)
    imag = np.polyval(np.polyfit(offsets, values.imag, 1), offset)
    return complex(real, imag)


def filter_impedance(frequency, r, c1, c2):
    """Impedance of vctrl to ground: C2 beside R in series with C1."""
    if min(frequency, r, c1, c2) <= 0:
        raise MeasurementError("filter values and frequency must be positive")
    s = 2j * math.pi * frequency
    return 1 / (s * c2 + 1 / (r + 1 / (s * c1)))


def spur_dbc(kvco, ripple, fref):
    """Narrowband FM sideband of a ripple of amplitude `ripple` volts at fref, in dBc."""
    if not (kvco > 0 and ripple > 0 and fref > 0):
        raise MeasurementError("ring gain, ripple and reference must be positive")
    return 20 * math.log10(kvco * ripple / (2 * fref))


def worst_magnitude(values):
    """Name and value of the largest magnitude in {name: value}."""
    if not values:
        raise MeasurementError("no values to compare")
    for name, value in values.items():
        if not math.isfinite(value):
            raise MeasurementError(f"{name} is not finite")
    name = max(values, key=lambda key: abs(values[key]))
    return name, abs(values[name])


def worst_value(values):
    """Name and value of the greatest value in {name: value}."""
    if not values:
        raise MeasurementError("no values to compare")
    for name, value in values.items():
        if not math.isfinite(value):
            raise MeasurementError(f"{name} is not finite")
    name = max(values, key=lambda key: values[key])
    return name, values[name]


def spread_about(values, reference):
    """Root mean square of the values' distances from a reference (the seeds about the nominal run)."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2:
        raise MeasurementError("two or more values are needed for a spread")
    if not np.all(np.isfinite(values)) or not math.isfinite(reference):
        raise MeasurementError("a value for the spread is not finite")
    return float(np.sqrt(np.mean((values - reference) ** 2)))


def pulse_width(time, value, threshold, after):
    """Width of the first pulse above threshold that rises after a time."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    check_waveform(time, value)
    rises = edges.rising_edges(time, value, threshold)
    falls = edges.rising_edges(time, -value, -threshold)
    rises = rises[rises > after]
    if rises.size == 0:
        raise MeasurementError(f"no pulse after {after:.4e} s")
    falls = falls[falls > rises[0]]
    if falls.size == 0:
        raise MeasurementError(f"the pulse at {rises[0]:.4e} s does not end")
    return falls[0] - rises[0]


# decks

def bits(value, width=4):
    if not 0 <= value < 1 << width or int(value) != value:
        raise ValueError(f"{value} does not fit in {width} bits")
    return [(int(value) >> k) & 1 for k in range(width)]


def static_bits(corner, name, value, width):
    """Static logic bits, each through the output resistance of a logic gate."""
    lines = []
    for k, bit in enumerate(bits(value, width)):
        lines.append(f"v{name}{k}src {name}{k}_drive 0 {corner.vdd if bit else 0.0}")
        lines.append(f"r{name}{k} {name}{k}_drive {name}{k} {SOURCE_RESISTANCE}")
        lines.append(f"Cwire_{name}{k} {name}{k} 0 {{1f*wire_scale}}")
    return "\n".join(lines)


def band_sources(corner, setting, band):
    lines = [static_bits(corner, "b", band, 4), static_bits(corner, "band_range", setting, RANGE_BITS)]
    lines.append("vfastsrc band_fast_drive 0 0")
    lines.append(f"rfast band_fast_drive band_fast {SOURCE_RESISTANCE}")
    return "\n".join(lines)


def code_sources(corner, code):
    return static_bits(corner, "icp", code, CODE_BITS)


PUMP_CODE_PORTS = " ".join(f"icp{k}" for k in range(CODE_BITS))


def wires(nets):
    return "\n".join(f"Cwire_{net} {net} 0 {{1f*wire_scale}}" for net in nets)


def ring_deck(corner, setting, band, vctrl):
    """Ring and its buffer on one band_range setting, at one band and control voltage."""
    threshold = corner.vdd / 2
    return f"""ring on setting {setting}, band {band}, vctrl {vctrl:.4f} V
{corner.preamble()}{corner.include("blocks/vco.sp")}{corner.include("blocks/cml2cmos.sp")}
vdd vdd 0 {{vdd}}
vctrl vctrl 0 {vctrl}
{band_sources(corner, setting, band)}
{VCO_INSTANCE}
xbuf vdd 0 outp outn clk clkb cml2cmos
{wires(("outp", "outn", "clk", "clkb", "vctrl"))}
.ic {RING_KICK}
.tran {RING_STEP} {RING_STOP} 0 {RING_STEP}
.control
run
{COST_LINES}meas tran first when v(clk)={threshold} rise={RING_FIRST_RISE}
meas tran last when v(clk)={threshold} rise={RING_FIRST_RISE + RING_PERIODS}
let frequency = {RING_PERIODS}/(last-first)
echo "frequency = $&frequency"
.endc
.end
"""


def definitions(corner):
    """Every subcircuit that the pump decks use, as text for mismatch.apply."""
    text = corner.netlist.read_text()
    for block in BLOCKS:
        text += "\n" + (corner.root / "blocks" / f"{block}.sp").read_text()
    return text + "\n"


def with_seed(corner, top, seed):
    """Subcircuit text and element lines, with each device offset where a seed is given."""
    text = definitions(corner)
    if seed is None:
        return text, top
    return mismatch.apply(text, top, seed)


def edge_source(name, node, edges_at, vdd):
    """Clock of one rising edge per cycle at the given times, high for half a cycle."""
    points = ["0 0"]
    for t in edges_at:
        points += [f"{picoseconds(t)} 0", f"{picoseconds(t + EDGE)} {vdd}",
                   f"{picoseconds(t + SPACING / 2)} {vdd}", f"{picoseconds(t + SPACING / 2 + EDGE)} 0"]
    return f"{name} {node} 0 pwl({' '.join(points)})"


def picoseconds(t):
    return f"{round(t * 1e12)}p"


def reference_edges(offsets):
    return [LEAD + k * SPACING for k in range(len(offsets))]


def switching_top(corner, code, offsets):
    """Detector, pump, filter and bias with the reference and feedback through drivers."""
    references = reference_edges(offsets)
    feedbacks = [t + offset for t, offset in zip(references, offsets)]
    return f"""vbias_supply vdd_bias 0 {{vdd}}
vpfd_supply vdd_pfd 0 {{vdd}}
vpump_supply vdd_pump 0 {{vdd}}
vfilter_supply vdd_filter 0 {{vdd}}
venable enable_in 0 {{vdd}}
renable enable_in enable {SOURCE_RESISTANCE}
vlow low_in 0 0
rlow low_in low {SOURCE_RESISTANCE}
{code_sources(corner, code)}
xbias vdd_bias 0 enable ibias vbias vmid vlo vhi bias
Nibias_load ibias ibias 0 0 nmos_lvt l=40n nfin=2
{edge_source("vref_edge", "ref_in", references, corner.vdd)}
{edge_source("vfb_edge", "fb_in", feedbacks, corner.vdd)}
rref ref_in ref {SOURCE_RESISTANCE}
rfb fb_in fb {SOURCE_RESISTANCE}
xpfd vdd_pfd 0 ref fb low up dn early late pfd
xpump vdd_pump 0 up dn {PUMP_CODE_PORTS} enable vbias pump_out pump
vsense pump_out vctrl 0
xfilter vdd_filter 0 vctrl c1 vmid low low filter
{wires(("enable", "low", "ibias", "vbias", "vmid", "vlo", "vhi", "ref", "fb", "up", "dn", "vctrl"))}
"""


def switching_deck(corner, code, vlock, seed, name, offsets):
    top = switching_top(corner, code, offsets)
    text, top = with_seed(corner, top, seed)
    stop = reference_edges(offsets)[-1] - LEAD + SPACING + 10e-12
    deck = f"""{name}: detector, pump, filter and bias at code {code}, vctrl {vlock:.4f} V
{corner.preamble().replace(f".include {corner.netlist}", "")}{text}
{top}
{{options}}
* the detector's latches have a metastable operating point, so both outputs start low
.ic v(vctrl)={vlock} v(up)=0 v(dn)=0
.tran 1p {stop} 0 {MAX_STEP}
.control
run
{COST_LINES}wrdata {name}_wave.txt i(vsense) v(up) v(dn) i(vpump_supply) i(vpfd_supply)
.endc
.end
"""
    return deck, stop


def sweep_deck(corner, code, seed, name):
    """Up and down currents into a held vctrl across the window, by continuation."""
    top = f"""vdd vdd 0 {{vdd}}
venable enable 0 {{vdd}}
vup up 0 {{vdd}}
vdn dn 0 0
vhold vctrl 0 {SWEEP[0] * corner.vdd}
{code_sources(corner, code)}
xbias vdd 0 enable ibias vbias vmid vlo vhi bias
Nibias_load ibias ibias 0 0 nmos_lvt l=40n nfin=2
xpump vdd 0 up dn {PUMP_CODE_PORTS} enable vbias vctrl pump
"""
    text, top = with_seed(corner, top, seed)
    low, high = SWEEP[0] * corner.vdd, SWEEP[-1] * corner.vdd
    step = (SWEEP[1] - SWEEP[0]) * corner.vdd
    echoes = "\n".join(f'let up_{k} = up_current[{k}]\nlet down_{k} = -i(vhold)[{k}]\n'
                       f'echo "up_{k} = $&up_{k}"\necho "down_{k} = $&down_{k}"'
                       for k in range(len(SWEEP)))
    return f"""{name}: pump currents at code {code} over the window
{corner.preamble().replace(f".include {corner.netlist}", "")}{text}
{top}
{{options}}
.control
dc vhold {low} {high + step / 2} {step}
let up_current = i(vhold)
alter vup dc = 0
alter vdn dc = {corner.vdd}
dc vhold {low} {high + step / 2} {step}
let up_current = dc1.up_current
{echoes}
.endc
.end
"""


# runs

def ring_frequency(corner, setting, band, vctrl, cache):
    key = (setting, band, round(vctrl, 6))
    if key not in cache:
        name = f"ring_s{setting}_b{band}_{int(round(vctrl * 1e4))}"
        cache[key] = corner.run(name, ring_deck(corner, setting, band, vctrl), ["frequency"],
                                stops=[RING_STOP])["frequency"]
    return cache[key]


def pick_setting(frequency, out):
    """The band_range setting by the logic's rule, `frequency(setting, band, level)` in Hz.

    Every read of the pick goes to `out`, also where the pick fails.
    """
    reads = []

    def read(setting, band, level):
        value = frequency(setting, band, level)
        reads.append((setting, band, level, value))
        return value

    try:
        pick = band_choice.pick_range(read)
    finally:
        for setting, band, level, value in reads:
            out.append(f"band_range{setting}_band{band}_{int(round(level * 100))}_ghz = {value / 1e9:.4f}")
    out.append(f"band_range_setting = {pick.setting}")
    return pick.setting


def lock_band(corner, out):
    """band_range setting, band, lock voltage and ring gain for N x fref, by the sequencer's rules."""
    cache = {}

    def frequency(setting, band, level):
        return ring_frequency(corner, setting, band, level * corner.vdd, cache)

    setting = pick_setting(frequency, out)
    choice = band_choice.choose(lambda band, level: frequency(setting, band, level), TARGET)
    vlock, kvco = band_choice.lock_point(
        WINDOW, [frequency(setting, choice.band, level) for level in WINDOW], TARGET, corner.vdd)
    return choice.band, vlock, kvco


def currents(corner, code, seed, name):
    figures = run_with_fallback(corner, name, sweep_deck(corner, code, seed, name), [])
    try:
        up = np.array([figures[f"up_{k}"] for k in range(len(SWEEP))])
        down = np.array([figures[f"down_{k}"] for k in range(len(SWEEP))])
    except KeyError as error:
        raise SimulationError(f"{name}: no {error.args[0]} in the log") from None
    if not (np.all(np.isfinite(up)) and np.all(np.isfinite(down))):
        raise SimulationError(f"{name}: a pump current is not a number")
    if np.any(up + down <= 0):
        raise SimulationError(f"{name}: the pump gives no current somewhere in the window")
    return up, down


# gmin stepping first, then a plain Newton pass, then both with more iterations; at ss and
# -40 C some seeds find no operating point with the lock sampler in the detector's block until
# the iteration limit is raised
STARTS = (".options noopiter", "", ".options itl1=2000", ".options noopiter itl1=2000")


def run_with_fallback(corner, name, deck, stops):
    """Run a deck from each of STARTS in turn until one reaches its stop.

    A start can meet a singular matrix inside the detector's or the pump's devices with some
    seeds, which the log check rejects although the operating point converges. The time points
    of a failed run count in the bench's cost.
    """
    for k, options in enumerate(STARTS):
        try:
            return corner.run(name, deck.replace("{options}", options), stops=stops)
        except SimulationError:
            if k == len(STARTS) - 1:
                raise
            log = (corner.directory / f"{name}.log").read_text()
            if any(int(points) for points in spice_run.TIMEPOINTS.findall(log)):
                corner.device_points += spice_run.device_points(log)


def switching(corner, code, vlock, seed, name, offsets=OFFSETS):
    deck, stop = switching_deck(corner, code, vlock, seed, name, offsets)
    run_with_fallback(corner, name, deck, [stop])
    time, (current, up, down, pump_supply, pfd_supply) = edges.read_wrdata(
        corner.directory / f"{name}_wave.txt", 5)
    keep = np.concatenate(([True], np.diff(time) > 0))
    time, current, up, down = time[keep], current[keep], up[keep], down[keep]
    pump_supply, pfd_supply = pump_supply[keep], pfd_supply[keep]

    offsets = list(offsets)
    starts = [t - LEAD for t in reference_edges(offsets)]
    charges = period_charges(time, current, starts, SPACING, PERIOD, IDLE)
    phase, gain = static_phase(offsets, charges)
    idle = idle_currents(time, current, starts, SPACING, IDLE)
    harmonic = at_offset(offsets, cycle_harmonics(time, current, starts, PERIOD, SPACING, idle),
                         phase)

    def power(supply):
        return -np.mean(period_charges(time, supply, starts, SPACING, PERIOD, IDLE)) / PERIOD * corner.vdd

    result = {"phase": phase, "gain": gain, "harmonic": harmonic,
              "pump_power": power(pump_supply), "pfd_power": power(pfd_supply)}
    if 0.0 in offsets:
        middle = offsets.index(0.0)
        late = (charges[middle + 1] - charges[middle]) / (offsets[middle + 1] - offsets[middle])
        early = (charges[middle] - charges[middle - 1]) / (offsets[middle] - offsets[middle - 1])
        aligned = reference_edges(offsets)[middle]
        result["linearity"] = late / early
        result["reset"] = max(pulse_width(time, up, corner.vdd / 2, aligned - LEAD / 2),
                              pulse_width(time, down, corner.vdd / 2, aligned - LEAD / 2))
    return result


def tag_of(seed):
    return "nominal" if seed is None else f"seed{seed}"


def measure_case(corner, code, seed, vlock, kvco, impedance):
    """The sweep and the switching run at one code, nominal or with one seed; its figures and
    the lines it prints."""
    out = []
    tag = tag_of(seed)
    shares = np.array(SWEEP) * corner.vdd
    up, down = currents(corner, code, seed, f"sweep_c{code}_{tag}")
    up_lock, down_lock = np.interp(vlock, shares, up), np.interp(vlock, shares, down)
    offsets = OFFSETS if seed is None else SEED_OFFSETS
    result = switching(corner, code, vlock, seed, f"switching_c{code}_{tag}", offsets)
    case = {"mismatch": 200 * (up_lock - down_lock) / (up_lock + down_lock),
            "phase": result["phase"],
            "spur": spur_dbc(kvco, abs(result["harmonic"]) * impedance, FREF)}

    name = f"code{code}_{tag}"
    out.append(f"static_phase_{name}_ps = {case['phase'] * 1e12:.3f}")
    out.append(f"mismatch_{name}_pct = {case['mismatch']:.3f}")
    out.append(f"spur_{name}_dbc = {case['spur']:.2f}")
    out.append(f"detector_gain_{name}_ua = {result['gain'] * 1e6:.3f}")
    if seed is None:
        icp = (up_lock + down_lock) / 2
        case["reset"] = result["reset"]
        case["window"] = np.max(np.abs(200 * (up - down) / (up + down)))
        out.append(f"icp_code{code}_ua = {icp * 1e6:.3f}")
        out.append(f"detector_gain_code{code}_ua = {result['gain'] * 1e6:.3f}")
        out.append(f"gain_to_icp_code{code} = {result['gain'] / icp:.4f}")
        out.append(f"gain_late_to_early_code{code} = {result['linearity']:.4f}")
        for share, u, d in zip(SWEEP, up, down):
            out.append(f"icp_up_{int(round(share * 100))}_code{code}_ua = {u * 1e6:.3f}")
            out.append(f"icp_dn_{int(round(share * 100))}_code{code}_ua = {d * 1e6:.3f}")
        out.append(f"mismatch_window_code{code}_pct = {case['window']:.3f}")
        out.append(f"reset_pulse_code{code}_ps = {result['reset'] * 1e12:.2f}")
        out.append(f"pump_power_code{code}_uw = {result['pump_power'] * 1e6:.3f}")
        out.append(f"pfd_power_code{code}_uw = {result['pfd_power'] * 1e6:.3f}")
    return case, out


def code_rows(code, cases, out):
    """Rows of one code from its cases, {tag: figures}, with the nominal run among them."""
    if "nominal" not in cases:
        raise MeasurementError(f"code {code}: no nominal run")
    mismatches = {tag: case["mismatch"] for tag, case in cases.items()}
    sigma = spread_about([mismatches[tag] for tag in mismatches if tag != "nominal"],
                         mismatches["nominal"])
    out.append(f"mismatch_sigma_code{code}_pct = {sigma:.3f}")
    return {"window": cases["nominal"]["window"], "sigma": sigma,
            "phase": worst_magnitude({tag: case["phase"] for tag, case in cases.items()}),
            "spur": worst_value({tag: case["spur"] for tag, case in cases.items()}),
            "reset": cases["nominal"]["reset"]}


def measure(corner, out):
    band, vlock, kvco = lock_band(corner, out)
    out.append(f"lock_band = {band}")
    out.append(f"vlock_pct = {100 * vlock / corner.vdd:.2f}")
    out.append(f"kvco_ghz_per_v = {kvco / 1e9:.4f}")

    impedance = abs(filter_impedance(FREF, LoopParams.r_nominal * corner.res_scale,
                                     LoopParams.c1_nominal * corner.cap_scale,
                                     LoopParams.c2_nominal * corner.cap_scale))
    # every code and seed side by side, each in a folder of its own
    seeds = (None,) + tuple(mismatch.SEEDS)
    jobs = [(f"code{code}_{tag_of(seed)}", measure_case, (code, seed, vlock, kvco, impedance))
            for code in CODES for seed in seeds]
    results = iter(corner.parallel(jobs))
    rows = {}
    for code in CODES:
        cases = {}
        for seed in seeds:
            cases[tag_of(seed)], lines = next(results)
            out.extend(lines)
        rows[code] = code_rows(code, cases, out)

    # worst over the codes
    window = worst_value({f"{code}": rows[code]["window"] for code in CODES})
    sigma = worst_value({f"{code}": rows[code]["sigma"] for code in CODES})
    phase = worst_magnitude({f"{code}": rows[code]["phase"][1] for code in CODES})
    spur = worst_value({f"{code}": rows[code]["spur"][1] for code in CODES})
    seed = rows[int(phase[0])]["phase"][0]
    out.append(f"mismatch_window_pct = {window[1]:.3f}")
    out.append(f"mismatch_window_code = {window[0]}")
    out.append(f"mismatch_sigma_pct = {sigma[1]:.3f}")
    out.append(f"mismatch_sigma_code = {sigma[0]}")
    out.append(f"static_phase_ps = {phase[1] * 1e12:.3f}")
    out.append(f"static_phase_code = {phase[0]}")
    out.append(f"static_phase_worst_seed = {0 if seed == 'nominal' else seed[4:]}")
    out.append(f"spur_dbc = {spur[1]:.2f}")
    out.append(f"spur_code = {spur[0]}")
    resets = [rows[code]["reset"] for code in CODES]
    out.append(f"reset_pulse_ps = {max(resets) * 1e12:.2f}")
    out.append(f"reset_pulse_min_ps = {min(resets) * 1e12:.2f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args(argv)
    lines = []
    try:
        corner = Corner()
        measure(corner, lines)
    except (SimulationError, MeasurementError, mismatch.MismatchError, edges.WaveformError,
            ValueError, OSError) as error:
        print("\n".join(lines))
        print(f"pump bench failed: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    print(corner.spent())
    return 0


if __name__ == "__main__":
    sys.exit(main())
