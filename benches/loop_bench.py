"""Closed loop at one corner: ring fit, settling run and ten transistor cycles."""

import argparse
import contextlib
import dataclasses
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import edges  # noqa: E402
import loop_figures as figures  # noqa: E402
import pump_bench  # noqa: E402
from spice_run import COST_LINES, Corner, SimulationError  # noqa: E402
from model import band_choice, pll_model, pump_table  # noqa: E402

FREF = 250e6
PERIOD = 1 / FREF
SPEED_BIN = 6
RATIO = 13 + SPEED_BIN
TARGET = FREF * RATIO
WINDOW = (0.40, 0.50, 0.60)
RING_STEP = 1 / (50 * TARGET)
# at RING_STEP the ring's band bias nodes drift by about 3 uV/ns at ff from integration error
# alone, which speeds the ring up by 0.02 mV/ns of vctrl, so every block on transistors steps
# at 2.5 ps (0.4 uV/ns); the fit keeps RING_STEP and the fit's offset takes up the difference
LOOP_STEP = 2.5e-12
RING_STOP = 6.5e-9
RING_SETTLE = 1.5e-9
RING_CYCLES = 8
SETTLE_CYCLES = 230
SETTLE_STEP = 5e-12
HELD_CYCLES = 20
TRANSISTOR_CYCLES = 10
START_OFFSET_V = 0.025
START_PHASE_S = 150e-12
TEN_CYCLE_PHASE_S = 40e-12
START_TOLERANCE = 5e-12
SIGN_CYCLES = 3
RESTART_TIME = 5e-9
RESTART_CYCLES = RATIO + 4
FREE_RUN = (2e-9, 4.5e-9)
PULSE_LEAD = 20e-12
RAMP = 200e-12
DETECTOR_WAKE = 2e-9
EDGE = 20e-12
INTEGRATOR = "c1"
FILTER_C1 = pll_model.LoopParams.c1_nominal
FILTER_C2 = pll_model.LoopParams.c2_nominal
BUFFER_NETS = ("clk", "clkb", "outp", "outn", "vctrl")
RING_NETS = ("fb",) + BUFFER_NETS
LOOP_NETS = RING_NETS + ("ref", "up", "dn", "vbias", "vmid", "ibias", "vlo", "vhi", "fll_sign")
RING_KICK = "v(xvco.p1)={vdd} v(xvco.n1)=0 v(xvco.p2)=0 v(xvco.n2)={vdd}"
FLL_DIVIDERS = ("xfll.xdivref", "xfll.xdivfb")
SAMPLED = ("ref", "fb", "up", "dn")
# models that the agreement must reject, printed beside the figure
ALTERED = {"c1_doubled": {"c1_nominal": 2 * pll_model.LoopParams.c1_nominal},
           "r_high": {"r_nominal": 1.4 * pll_model.LoopParams.r_nominal}}

# block instances; a port change of a block is an edit of its line here
VCO = "xvco vdd 0 vctrl b0 b1 b2 b3 band_range0 band_range1 band_range2 band_fast outp outn vco"
BUFFER = "xbuf vdd 0 outp outn clk clkb cml2cmos"
DIVIDER = "xdiv vdd_div 0 clk n0 n1 n2 n3 n4 rst fb divider"
BIAS = "xbias vdd 0 en ibias vbias vmid vlo vhi bias"
DETECTOR = "xpfd vdd 0 ref fb pfd_rst up dn early late pfd"
PUMP = "xpump vdd 0 up dn icp0 icp1 icp2 icp3 icp4 icp5 en vbias vctrl pump"
FILTER = "xfilter vdd 0 vctrl c1 vmid hold fll_en filter"
FLL = ("xfll vdd 0 ref fb fll_en fll_rst fll_rst fll_strobe trim_en trim0 trim1 trim2 trim3 trim4 trim5"
       " trim6 trim7 vbias vmid vctrl fll_sign fll")
BLOCKS = ("bias", "vco", "cml2cmos", "divider", "pfd", "pump", "filter", "fll")

# levels of static inputs; only the nets that an instance above uses get a source
STATIC_LEVELS = {"en": 1, "hold": 0, "fll_en": 0, "fll_rst": 1, "fll_strobe": 0, "pfd_rst": 0,
                 "band_fast": 0, "trim_en": 0,
                 **{f"trim{k}": 0 for k in range(7)}, "trim7": 1}

DRIVER = (Path(__file__).resolve().parent / "driver.sp").read_text()

# device-points of each kind of run, over every worker
COSTS = {}


@contextlib.contextmanager
def counted(corner, name):
    before = corner.device_points
    try:
        yield
    finally:
        COSTS[name] = COSTS.get(name, 0) + corner.device_points - before


def wires(nets):
    return "\n".join(f"Cwire_{net} {net} 0 {{1f*wire_scale}}" for net in nets)


def bits(value, width):
    return [(value >> k) & 1 for k in range(width)]


def logic_sources(corner, name, value, width):
    """Static control bits, each through the output resistance of a logic gate."""
    lines = []
    for k, bit in enumerate(bits(value, width)):
        level = corner.vdd if bit else 0.0
        lines.append(f"V{name}{k}src {name}{k}_drive 0 {level}")
        lines.append(f"R{name}{k} {name}{k}_drive {name}{k} 1k")
    return "\n".join(lines)


def range_sources(corner, setting):
    """The band_range setting, each bit through a gate's output resistance, with its wire."""
    return pump_bench.static_bits(corner, "band_range", setting, pump_bench.RANGE_BITS)


def static_sources(corner, *instances):
    nets = {net for line in instances for net in line.split()[1:-1]}
    lines = []
    for name, value in STATIC_LEVELS.items():
        if name in nets:
            lines.append(f"V{name}src {name}_drive 0 {corner.vdd if value else 0.0}")
            lines.append(f"R{name} {name}_drive {name} 1k")
    return "\n".join(lines)


def divider_supply():
    # the divider's held dynamic nodes have no operating point of their own, so its supply
    # ramps from zero while the ring and the analog blocks start from theirs
    return f"vdddiv vdd_div 0 pwl(0 0 {RAMP} {{vdd}})"


def ring_deck(corner, setting, band, vctrl):
    """Ring and buffer on one band_range setting, at one band and control voltage."""
    # no divider: the buffer keeps its load off the ring, and it held 217 of the deck's 364
    # devices; the fit's offset against the loop's own ring takes up what is left
    return f"""ring on setting {setting}, band {band}, vctrl {vctrl:.4f} V
{corner.preamble()}{corner.include("blocks/vco.sp")}{corner.include("blocks/cml2cmos.sp")}
vdd vdd 0 {{vdd}}
vctrl vctrl 0 {vctrl}
{logic_sources(corner, "b", band, 4)}
{range_sources(corner, setting)}
{static_sources(corner, VCO)}
{VCO}
{BUFFER}
{wires(BUFFER_NETS)}
.ic {RING_KICK}
.tran {RING_STEP} {RING_STOP} 0 {RING_STEP}
.control
run
{COST_LINES}meas tran first when v(clk)={corner.vdd / 2} rise=1 td={RING_SETTLE}
meas tran last when v(clk)={corner.vdd / 2} rise={RING_CYCLES + 1} td={RING_SETTLE}
let frequency = {RING_CYCLES}/(last-first)
echo "frequency = $&frequency"
.endc
.end
"""


def ring_runner(corner):
    """Ring frequency on a band_range setting at a band and control voltage, each point run once."""
    found = {}

    def frequency(setting, band, vctrl):
        key = (setting, band, round(vctrl, 6))
        if key not in found:
            name = f"ring_s{setting}_b{band}_{int(round(vctrl * 1e4))}"
            figures_of_run = corner.run(name, ring_deck(corner, setting, band, vctrl),
                                        ["frequency"], stops=[RING_STOP])
            found[key] = figures_of_run["frequency"]
        return found[key]
    return frequency


def fit_ring(corner):
    """The setting and band that the sequencer keeps for N x fref, its fit, and the pump code."""
    ring = ring_runner(corner)
    lines = []
    with counted(corner, "ring"):
        try:
            setting = pump_bench.pick_setting(
                lambda trial, band, level: ring(trial, band, level * corner.vdd), lines)
        finally:
            for line in lines:
                print(line)

        def frequency(band, level):
            return ring(setting, band, level * corner.vdd)

        band = band_choice.choose(frequency, TARGET).band
        points = np.array(WINDOW) * corner.vdd
        frequencies = [ring(setting, band, v) for v in points]
    fit = figures.band_fit(points, frequencies, TARGET)
    fit["setting"] = setting
    fit["band"] = band
    fit["half"] = band_choice.window_half(fit["vlock"], corner.vdd)
    fit["code"] = pump_table.code(corner.name, SPEED_BIN, band, fit["half"])
    return fit


# later starts of a transistor deck where the one before finds no operating point; none adds
# a shunt (gmin falls below its default) or acts after the operating point
OPERATING_POINT_RETRIES = ((".nodeset v(up)=0 v(dn)=0", ".options noopiter"),
                           ("", ".options noopiter gmin=1e-13"))
NO_OPERATING_POINT = re.compile(r"operating point could not be simulated|Transient op failed")


def reset_stacks(netlist):
    """Nodes between the two p-devices of each reset stack of the divide-by-two cell: the source
    of every p-device that the cell's rst gates."""
    match = re.search(r"^\.subckt\s+div2\s+(.*?)$(.*?)^\.ends", netlist,
                      re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise SimulationError("no div2 cell in the netlist")
    ports = set(match.group(1).split())
    nodes = []
    for line in match.group(2).splitlines():
        words = line.split()
        if (len(words) > 5 and words[0][0] in "Nn" and words[5].lower().startswith("pmos")
                and words[2] == "rst" and words[3] not in ports):
            nodes.append(words[3])
    if not nodes:
        raise SimulationError("the div2 cell has no reset stack")
    return nodes


def fll_stacks(corner):
    """Start of the reset stacks in the FLL's divide-by-two cells.

    The FLL is held in reset, so both p-devices of each stack are off and the node between them
    has leakage alone, which at -40 C is too little for the operating point to solve. Each such
    node starts at the supply by .ic, where its leakage holds it; none of them is measured.
    """
    try:
        netlist = Path(corner.netlist).read_text()
    except OSError as error:
        raise SimulationError(f"cannot read the cell netlist: {error}") from None
    return " ".join(f"v({divider}.{node})={{vdd}}" for divider in FLL_DIVIDERS
                    for node in reset_stacks(netlist))


def sampler_inputs(netlist):
    """The lock sampler's input devices alone, as a cell named sampler_inputs with its ports."""
    match = re.search(r"^\.subckt\s+lock_sampler\s+(.*?)$(.*?)^\.ends", netlist,
                      re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise SimulationError("no lock_sampler cell in the netlist")
    devices = [line for line in match.group(2).splitlines()
               if line[:1] in "Nn" and len(line.split()) > 5 and line.split()[2] in SAMPLED]
    if {line.split()[2] for line in devices} != set(SAMPLED):
        raise SimulationError("the lock sampler does not take each of its inputs on a device gate")

    # the outputs, which nothing drives once the sampler is cut, are held at its ground
    ports = match.group(1).split()
    ground = ports[1]
    holds = [f"Rhold_{port} {port} {ground} 1k" for port in ports[2:] if port not in SAMPLED]
    return "\n".join([f".subckt sampler_inputs {' '.join(ports)}", *devices, *holds, ".ends"])


def settling_detector_block(corner):
    """The detector block with its lock sampler cut to the sampler's input devices.

    The sampler only watches the detector, and its 128 devices nearly double the settling run
    (5.2e7 device-points at ff, over the 5e7 that one run may spend); its input devices keep
    its load on ref, fb, up and dn.
    """
    try:
        block = (Path(corner.root) / "blocks" / "pfd.sp").read_text()
        netlist = Path(corner.netlist).read_text()
    except OSError as error:
        raise SimulationError(f"cannot read the detector block: {error}") from None
    cut, found = re.subn(r"\block_sampler\s*$", "sampler_inputs", block, flags=re.MULTILINE)
    if not found:
        return block
    return f"{sampler_inputs(netlist)}\n{cut}"


def detector_start(corner):
    """Supply line and start of the detector in a run of every block on transistors."""
    # the detector's keeper latches hold any state at DC, and at ff no start on them converges
    # with every block in the deck; its supply ramps up after the divider's, which wakes it idle
    # with no edge pending (the divider's held output no longer pulses at its own ramp)
    del corner
    return (f"vddpfd vdd_pfd 0 pwl(0 0 {DETECTOR_WAKE} 0 {DETECTOR_WAKE + RAMP} {{vdd}})", "")


def settling_detector(corner):
    # at ff no start of the detector converges here without a singular matrix on the way, so its
    # supply ramps from zero, which leaves it idle before the first reference edge
    if corner.name == "ff":
        ramp = f"vddpfd vdd_pfd 0 pwl(0 0 {RAMP} {{vdd}})"
        return f"{ramp}\n{DETECTOR.replace(' vdd ', ' vdd_pfd ', 1)}", ""
    return DETECTOR, ".ic v(up)=0 v(dn)=0"


def settling_deck(corner, fit, vstart, lag0, stop):
    return f"""settling run, behavioural ring and divider, band {fit['band']}
{corner.preamble()}{corner.include("benches/ring_divider_model.sp")}{settling_detector_block(corner)}
{corner.include("blocks/pump.sp")}{corner.include("blocks/filter.sp")}{corner.include("blocks/bias.sp")}
{DRIVER}
vdd vdd 0 {{vdd}}
vref refsrc 0 pulse(0 {{vdd}} {PERIOD / 4} 20p 20p {PERIOD / 2 - 20e-12} {PERIOD})
vdrive vdd_drive 0 {{vdd}}
xref vdd_drive 0 refsrc ref driver
xfb vdd_drive 0 fbsrc fb driver
Cref ref 0 {{1f*wire_scale}}
Cfb fb 0 {{1f*wire_scale}}
Cvctrl vctrl 0 {{1f*wire_scale}}
{logic_sources(corner, "b", fit['band'], 4)}
{logic_sources(corner, "icp", fit['code'], 6)}
{static_sources(corner, BIAS, DETECTOR, PUMP, FILTER)}
{BIAS}
{settling_detector(corner)[0]}
{PUMP}
{FILTER}
xring vdd 0 vctrl fbsrc ring_divider_model f0={fit['f0']} k1={fit['k1']} k2={fit['k2']} k3=0
+ vc={fit['centre']} ratio={RATIO} fref={FREF} tdelay={PERIOD / 4}
{settling_detector(corner)[1]}
.ic v({INTEGRATOR})={vstart} v(xring.lag)={lag0}
.tran 2p {stop} 0 {SETTLE_STEP}
.control
run
{COST_LINES}wrdata settle_wave.txt v(ref) v(fb) v(vctrl) v({INTEGRATOR})
echo "settled = 1"
.endc
.end
"""


def read_edges(corner, path, columns):
    time, values = edges.read_wrdata(path, columns)
    threshold = 0.5 * corner.vdd
    return time, values, [edges.rising_edges(time, values[k], threshold) for k in (0, 1)]


def settling_run(corner, fit):
    vstart = fit["vlock"] + START_OFFSET_V
    lag0 = -START_PHASE_S * FREF
    stop = SETTLE_CYCLES * PERIOD
    with counted(corner, "settle"):
        corner.run("settle", settling_deck(corner, fit, vstart, lag0, stop), ["settled"],
                   stops=[stop])
    time, (ref, fb, vctrl, integrator), (ref_edges, fb_edges) = read_edges(
        corner, corner.directory / "settle_wave.txt", 4)
    figures.expect_edges(ref_edges, SETTLE_CYCLES, "settling run reference")
    figures.expect_edges(fb_edges, SETTLE_CYCLES, "settling run feedback")
    errors = edges.phase_errors(ref_edges, fb_edges, PERIOD)
    start = figures.filter_start(time, vctrl, integrator, ref_edges, fb_edges, PULSE_LEAD)

    # the fitted ring starts fast and turns the error within two cycles, so the sign of the
    # correction is read over the first pump pulse alone
    window = (ref_edges[0] - PERIOD / 4, ref_edges[1] - PERIOD / 4)
    c1, c2 = FILTER_C1 * corner.cap_scale, FILTER_C2 * corner.cap_scale
    moved = figures.filter_charge(time, integrator, vctrl, c1, c2, *window)
    return {"errors": errors, "start": start, "moved": moved,
            "edge_vctrl": figures.edge_samples(time, vctrl, ref_edges, fb_edges, PULSE_LEAD)}


def transistor_deck(corner, fit, vstart, stop, ref_start, name, attempt=0):
    """Every block on transistors, started from a control voltage."""
    detector = DETECTOR.replace(" vdd ", " vdd_pfd ", 1)
    instances = (VCO, BUFFER, DIVIDER, BIAS, detector, PUMP, FILTER, FLL)
    supply, start = detector_start(corner)
    if attempt:
        start, options = OPERATING_POINT_RETRIES[attempt - 1]
        start += f"\n{options}"
    return f"""{name}, every block on transistors, band {fit['band']}
{corner.preamble()}{"".join(corner.include(f"blocks/{block}.sp") for block in BLOCKS)}
{DRIVER}
vdd vdd 0 {{vdd}}
{divider_supply()}
{supply}
vref refsrc 0 pulse(0 {{vdd}} {ref_start} {EDGE} {EDGE} {PERIOD / 2 - EDGE} {PERIOD})
vdrive vdd_drive 0 {{vdd}}
xref vdd_drive 0 refsrc ref driver
{wires(LOOP_NETS)}
{logic_sources(corner, "b", fit['band'], 4)}
{range_sources(corner, fit['setting'])}
{logic_sources(corner, "icp", fit['code'], 6)}
{logic_sources(corner, "n", RATIO, 5)}
{static_sources(corner, *instances)}
vrstsrc rst_drive 0 pwl(0 {{vdd}} {RESTART_TIME} {{vdd}} {RESTART_TIME + 20e-12} 0)
rrst rst_drive rst 1k
{chr(10).join(instances)}
{start}
.ic v({INTEGRATOR})={vstart} {RING_KICK} {fll_stacks(corner)}
.tran 1p {stop} 0 {LOOP_STEP}
.control
run
{COST_LINES}wrdata {name}_wave.txt v(ref) v(fb) v(clk) v({INTEGRATOR}) v(vctrl) i(vdd) i(vdddiv) i(vddpfd)
echo "done = 1"
.endc
.end
"""


def run_started(corner, fit, vstart, stop, ref_start, name):
    """Run a deck of every block on transistors, with the next start where the one before it
    finds no operating point."""
    for attempt in range(len(OPERATING_POINT_RETRIES) + 1):
        deck = transistor_deck(corner, fit, vstart, stop, ref_start, name, attempt)
        try:
            return corner.run(name, deck, ["done"], stops=[stop])
        except SimulationError:
            log = corner.directory / f"{name}.log"
            if not (log.is_file() and NO_OPERATING_POINT.search(log.read_text(errors="replace"))):
                raise
            print(f"{name}: no operating point on start {attempt}")
    raise SimulationError(f"{name}: no operating point on any start")


def run_transistors(corner, fit, vstart, stop, ref_start, name, cycles):
    """One run of every block on transistors; its edges, phase errors and waveforms."""
    run_started(corner, fit, vstart, stop, ref_start, name)
    time, values, (ref_edges, fb_edges) = read_edges(
        corner, corner.directory / f"{name}_wave.txt", 8)
    _, _, clk, integrator, vctrl, supply, divider_supply_current, detector_supply = values
    ref_edges = ref_edges[ref_edges > RESTART_TIME]
    fb_edges = fb_edges[fb_edges > RESTART_TIME]
    figures.expect_edges(ref_edges, cycles + 1, f"{name} reference")
    figures.expect_edges(fb_edges, cycles + 1, f"{name} feedback")
    return {"time": time, "integrator": integrator, "vctrl": vctrl,
            "supply": supply + divider_supply_current + detector_supply, "ref_edges": ref_edges,
            "fb_edges": fb_edges, "clk_edges": edges.rising_edges(time, clk, 0.5 * corner.vdd),
            "errors": edges.phase_errors(ref_edges, fb_edges, PERIOD)}


def first_feedback_edge(corner, fit):
    """The divider's first edge after the restart, and the reference driver's delay."""
    # the first edge comes a few output cycles after the release, or a whole divided period
    # after it where the release is timed to the count, so the run holds N + 4 output cycles
    # one reference edge after the first divided edge gives the reference driver's delay
    # without a pump pulse before that edge
    window = RESTART_CYCLES / TARGET
    probe = RESTART_TIME + (RESTART_CYCLES - 1.5) / TARGET
    with counted(corner, "restart"):
        run_started(corner, fit, fit["vlock"], RESTART_TIME + window, probe, "restart")
    time, values, (ref_edges, fb_edges) = read_edges(
        corner, corner.directory / "restart_wave.txt", 8)
    first = figures.first_divided_edge(fb_edges, RESTART_TIME, window, RATIO / TARGET)
    if first >= probe:
        raise figures.FigureError(f"restart: first divided edge at {first:.4e} s, after the "
                                  f"reference probe at {probe:.4e} s")
    reference = figures.expect_edges(ref_edges, 1, "restart reference")
    return first, float(reference[0] - probe)


def transistor_run(corner, fit, restart, phase, name):
    """Ten reference cycles with the feedback edge `phase` late at the start."""
    first_fb, delay = restart
    ref_start = first_fb - phase - delay
    stop = ref_start + TRANSISTOR_CYCLES * PERIOD + PERIOD / 8
    with counted(corner, name):
        run = run_transistors(corner, fit, fit["vlock"], stop, ref_start, name, TRANSISTOR_CYCLES)
    figures.aimed_start(run["errors"][0], phase, START_TOLERANCE)
    time, ref_edges = run["time"], run["ref_edges"]
    run["count_errors"] = edges.count_errors(run["clk_edges"], run["fb_edges"], RATIO)
    run["power"] = figures.power(time, run["supply"], corner.vdd, ref_edges[0], ref_edges[-1])

    # charge into the filter over the first cycles, before the proportional path has turned
    # the error; C1 and C2 together, since charge still moves between them after the start
    window = (ref_edges[0] - PERIOD / 4, ref_edges[SIGN_CYCLES] - PERIOD / 4)
    c1, c2 = FILTER_C1 * corner.cap_scale, FILTER_C2 * corner.cap_scale
    run["moved"] = figures.filter_charge(time, run["integrator"], run["vctrl"], c1, c2, *window)
    run["start"] = ring_start(fit, run)
    return run


def ring_start(fit, run):
    """vctrl and C1 before the first pump pulse, both moved by the fit's error at the speed of
    the transistor ring before the restart; vctrl before every cycle's pulse, moved alike."""
    run["fit_offset"] = figures.fit_offset(run["clk_edges"], run["time"], run["vctrl"], FREE_RUN,
                                           fit["vlock"], fit["kvco"], TARGET)
    vctrl, integrator = figures.filter_start(run["time"], run["vctrl"], run["integrator"],
                                             run["ref_edges"], run["fb_edges"], PULSE_LEAD)
    run["edge_vctrl"] = run["fit_offset"] + figures.edge_samples(
        run["time"], run["vctrl"], run["ref_edges"], run["fb_edges"], PULSE_LEAD)
    return vctrl + run["fit_offset"], integrator + run["fit_offset"]


def detector_delay(corner):
    """Delay from a reference edge to the detector's up output, in the pump gain run."""
    time, values = edges.read_wrdata(corner.directory / "pump_gain_wave.txt", 5)
    keep = np.concatenate(([True], np.diff(time) > 0))
    rises = edges.rising_edges(time[keep], values[1][keep], 0.5 * corner.vdd)
    # each edge source ramps over EDGE, so it crosses half the supply EDGE/2 after its start
    references = np.array(pump_bench.reference_edges(pump_bench.OFFSETS)) + pump_bench.EDGE / 2
    return figures.loop_delay(references, rises, pump_bench.SPACING / 2)


def model_response(corner, fit, pump, start, phase, cycles, **change):
    """The model's run from a run's own starting state, on the corner's measured gains."""
    params = pll_model.LoopParams(n=RATIO, icp=pump["gain"], kvco=fit["kvco"], f_ref=FREF,
                                  res_scale=corner.res_scale, cap_scale=corner.cap_scale,
                                  delay=pump["delay"])
    vctrl, integrator = start
    return pll_model.step_response(dataclasses.replace(params, **change),
                                   vctrl_step=vctrl - fit["vlock"],
                                   integrator_step=integrator - fit["vlock"], phase_error=phase,
                                   cycles=cycles, vctrl_lock=fit["vlock"])


def agreement(corner, fit, pump, run, **change):
    errors = run["errors"]
    response = model_response(corner, fit, pump, run["start"], errors[0], errors.size, **change)
    drift = figures.drift_per_volt(fit["kvco"], RATIO, FREF)
    return figures.state_agreement_pct(response.phase_error, errors, response.edge_vctrl,
                                       run["edge_vctrl"], drift)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--full", action="store_true",
                        help="settle the whole loop on transistors in place of the two runs")
    args = parser.parse_args(argv)
    try:
        corner = Corner()
        if args.full:
            full(corner)
        else:
            split(corner)
        print(corner.spent())
    except (SimulationError, edges.WaveformError, figures.FigureError, pump_bench.MeasurementError,
            ValueError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        return 1
    return 0


def fit_and_pump(corner):
    fit = fit_ring(corner)
    print(f"band = {fit['band']}")
    print(f"vlock_v = {fit['vlock']:.5f}")
    print(f"kvco_ghz_per_v = {fit['kvco'] / 1e9:.4f}")
    print(f"window_half = {fit['half']}")
    print(f"icp_code = {fit['code']}")

    # the loop gain is the pump's charge against phase near zero, not its DC current
    with counted(corner, "pump_gain"):
        gain = pump_bench.switching(corner, fit["code"], fit["vlock"], None, "pump_gain")["gain"]
    pump = {"gain": gain, "delay": detector_delay(corner)}
    print(f"detector_gain_ua = {gain * 1e6:.3f}")
    print(f"loop_delay_ps = {pump['delay'] * 1e12:.2f}")
    return fit, pump


def ten_cycles(corner, fit):
    """The restart run, then ten cycles started with the feedback edge early."""
    restart = first_feedback_edge(corner, fit)
    return transistor_run(corner, fit, restart, -TEN_CYCLE_PHASE_S, "early")


def split(corner):
    fit, pump = fit_and_pump(corner)

    # the settling run starts with the feedback late, beside ten transistor cycles started with
    # it early, so the two show a correction of each sign
    settle, early = corner.parallel([("settle", settling_run, (fit,)),
                                     ("ten_cycles", ten_cycles, (fit,))])
    figures.late_and_early(settle["errors"][0], early["errors"][0])
    print(f"count_errors = {early['count_errors']}")
    print(f"counted_cycles = {TRANSISTOR_CYCLES}")
    print(f"early_start_ps = {early['errors'][0] * 1e12:.2f}")
    print(f"settle_filter_charge_fc = {settle['moved'] * 1e15:.3f}")
    print(f"early_filter_charge_fc = {early['moved'] * 1e15:.3f}")
    wrong = sum(figures.wrong_sign(run["errors"][0], run["moved"]) for run in (settle, early))
    print(f"wrong_sign_runs = {wrong}")
    print(f"power_without_corrector_mw = {early['power'] * 1e3:.4f}")
    print(f"fit_offset_mv = {early['fit_offset'] * 1e3:.4f}")

    # settling run
    errors = settle["errors"]
    print(f"start_error_ps = {figures.start_error(errors) * 1e12:.2f}")
    print(f"wander_ps = {figures.wander(errors, HELD_CYCLES) * 1e12:.3f}")
    print(f"static_error_ps = {figures.static_error(errors, HELD_CYCLES) * 1e12:.3f}")

    # model against the settling run and the transistor run
    runs = {"settle": settle, "early": early}
    shares = {name: agreement(corner, fit, pump, run) for name, run in runs.items()}
    for name, share in shares.items():
        print(f"agreement_{name}_pct = {share:.2f}")
    print(f"agreement_pct = {max(shares.values()):.2f}")
    for label, change in ALTERED.items():
        worst = max(agreement(corner, fit, pump, run, **change) for run in runs.values())
        print(f"agreement_{label}_pct = {worst:.2f}")
    print_costs()


def print_costs():
    for name, points in COSTS.items():
        print(f"device_points_{name} = {points:.4e}")


def full(corner):
    fit, pump = fit_and_pump(corner)
    first_fb, delay = first_feedback_edge(corner, fit)
    ref_start = first_fb - START_PHASE_S - delay
    stop = ref_start + (SETTLE_CYCLES - 1) * PERIOD + PERIOD / 4
    vstart = fit["vlock"] + START_OFFSET_V
    with counted(corner, "full"):
        run = run_transistors(corner, fit, vstart, stop, ref_start, "full", SETTLE_CYCLES - 1)
    errors = run["errors"]
    held = run["fb_edges"][-(HELD_CYCLES + 1):]
    run["start"] = ring_start(fit, run)
    print(f"start_error_ps = {figures.start_error(errors) * 1e12:.2f}")
    print(f"wander_ps = {figures.wander(errors, HELD_CYCLES) * 1e12:.3f}")
    print(f"static_error_ps = {figures.static_error(errors, HELD_CYCLES) * 1e12:.3f}")
    print(f"count_errors = {edges.count_errors(run['clk_edges'], held, RATIO)}")
    print(f"agreement_pct = {agreement(corner, fit, pump, run):.2f}")
    for label, change in ALTERED.items():
        print(f"agreement_{label}_pct = {agreement(corner, fit, pump, run, **change):.2f}")
    print_costs()


if __name__ == "__main__":
    sys.exit(main())
