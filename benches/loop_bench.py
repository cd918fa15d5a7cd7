"""Closed loop at one corner: ring fit, settling run and ten transistor cycles."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import edges  # noqa: E402
from spice_run import Corner, SimulationError, transient_cost  # noqa: E402
from model import pll_model  # noqa: E402

FREF = 250e6
RATIO = 19
TARGET = FREF * RATIO
WINDOW = (0.40, 0.60)
FIT_POINTS = (0.30, 0.40, 0.50, 0.60, 0.70)
SETTLE_CYCLES = 400
HELD_CYCLES = 20
MAX_STEP = 5e-12
TRANSISTOR_CYCLES = 10
START_OFFSET_V = 0.025
START_PHASE_S = 150e-12
TEN_CYCLE_PHASE_S = 40e-12
TRANSISTOR_STEP = 5e-12
SIGN_CYCLES = 3
INTEGRATOR = "xfilter.xfilter.integrator"
RING_NETS = ("fb", "clk", "clkb", "outp", "outn", "vctrl")
LOOP_NETS = RING_NETS + ("ref", "up", "dn", "vbias", "vmid", "ibias", "vlo", "vhi", "fll_sign")


def wires(nets):
    return "\n".join(f"Cwire_{net} {net} 0 {{1f*wire_scale}}" for net in nets)
RESTART_TIME = 5e-9
RING_KICK = "v(xvco.p1)={vdd} v(xvco.n1)=0 v(xvco.p2)=0 v(xvco.n2)={vdd}"
BLOCKS = ("bias", "vco", "cml2cmos", "divider", "pfd", "pump", "filter", "fll")


def bits(value, width):
    return [(value >> k) & 1 for k in range(width)]


DRIVER = """.subckt driver vdd vss in out
R1 in gate 1k
C1 gate 0 1f
N1 inverted gate vdd vdd pmos_lvt l=20n nfin=2
N2 inverted gate vss vss nmos_lvt l=20n nfin=2
N3 out inverted vdd vdd pmos_lvt l=20n nfin=4
N4 out inverted vss vss nmos_lvt l=20n nfin=4
.ends
"""


def logic_sources(corner, name, value, width):
    """Static control bits, each through the output resistance of a logic gate."""
    lines = []
    for k, bit in enumerate(bits(value, width)):
        level = corner.vdd if bit else 0.0
        lines.append(f"V{name}{k}src {name}{k}_drive 0 {level}")
        lines.append(f"R{name}{k} {name}{k}_drive {name}{k} 1k")
    return "\n".join(lines)


def ring_deck(corner, band, vctrl):
    """Ring, buffer and divider input at one band and control voltage."""
    return f"""ring at band {band}, vctrl {vctrl:.4f} V
{corner.preamble()}{corner.include("blocks/vco.sp")}{corner.include("blocks/cml2cmos.sp")}{corner.include("blocks/divider.sp")}
vdd vdd 0 {{vdd}}
vctrl vctrl 0 {vctrl}
{logic_sources(corner, "b", band, 4)}
{logic_sources(corner, "n", RATIO, 5)}
vrst rst 0 0
xvco vdd 0 vctrl b0 b1 b2 b3 outp outn vco
xbuf vdd 0 outp outn clk clkb cml2cmos
xdiv vdd 0 clk n0 n1 n2 n3 n4 rst fb divider
{wires(RING_NETS)}
.ic {RING_KICK}
.tran 2p 10n 0 2p
.control
run
meas tran first when v(clk)={corner.vdd / 2} rise=1 td=5n
meas tran last when v(clk)={corner.vdd / 2} rise=11 td=5n
let frequency = 10/(last-first)
echo "frequency = $&frequency"
.endc
.end
"""


def ring_frequency(corner, band, vctrl):
    name = f"ring_b{band}_{int(round(vctrl * 1e4))}"
    return corner.run(name, ring_deck(corner, band, vctrl), ["frequency"])["frequency"]


def search_band(corner):
    """Binary band search at mid-supply, then the window check."""
    middle = 0.5 * corner.vdd
    band = 0
    for bit in (8, 4, 2, 1):
        if ring_frequency(corner, band | bit, middle) <= TARGET:
            band |= bit
    if ring_frequency(corner, band, middle) < TARGET and band < 15:
        band += 1
    for _ in range(3):
        fit = fit_band(corner, band)
        share = fit["vlock"] / corner.vdd
        if share < WINDOW[0] and band > 0:
            band -= 1
        elif share > WINDOW[1] and band < 15:
            band += 1
        else:
            return band, fit
    raise SimulationError(f"window check did not settle near band {band}")


def fit_band(corner, band):
    """Cubic fit of the ring's frequency over the control window."""
    points = np.array(FIT_POINTS) * corner.vdd
    frequency = np.array([ring_frequency(corner, band, v) for v in points])
    if np.any(np.diff(frequency) <= 0):
        raise SimulationError(f"band {band}: frequency not rising with vctrl: {frequency}")
    if not frequency[0] <= TARGET <= frequency[-1]:
        raise SimulationError(f"band {band}: {TARGET / 1e9:.3f} GHz outside "
                              f"{frequency[0] / 1e9:.3f} to {frequency[-1] / 1e9:.3f} GHz")
    centre = 0.5 * corner.vdd
    k3, k2, k1, f0 = np.polyfit(points - centre, frequency, 3)
    roots = np.roots([k3, k2, k1, f0 - TARGET])
    real = [r.real + centre for r in roots if abs(r.imag) < 1e-9
            and points[0] <= r.real + centre <= points[-1]]
    if len(real) != 1:
        raise SimulationError(f"band {band}: no single lock voltage in the window")
    vlock = real[0]
    slope = k1 + 2 * k2 * (vlock - centre) + 3 * k3 * (vlock - centre) ** 2
    return {"band": band, "f0": f0, "k1": k1, "k2": k2, "k3": k3, "centre": centre,
            "vlock": vlock, "kvco": slope, "points": points, "frequency": frequency}


def settling_deck(corner, fit, vstart, lag0):
    period = 1 / FREF
    stop = SETTLE_CYCLES * period
    return f"""settling run, behavioural ring and divider, band {fit['band']}
{corner.preamble()}{corner.include("benches/ring_divider_model.sp")}{corner.include("blocks/pfd.sp")}{corner.include("blocks/pump.sp")}{corner.include("blocks/filter.sp")}{corner.include("blocks/bias.sp")}
{DRIVER}
vdd vdd 0 {{vdd}}
vref refsrc 0 pulse(0 {{vdd}} {period / 4} 20p 20p {period / 2 - 20e-12} {period})
vdrive vdd_drive 0 {{vdd}}
xref vdd_drive 0 refsrc ref driver
xfb vdd_drive 0 fbsrc fb driver
Cref ref 0 {{1f*wire_scale}}
Cfb fb 0 {{1f*wire_scale}}
Cvctrl vctrl 0 {{1f*wire_scale}}
{logic_sources(corner, "b", fit['band'], 4)}
{control_sources(corner, hold=0, fll_en=0, en=1)}
xbias vdd 0 en ibias vbias vmid vlo vhi bias
xpfd vdd 0 ref fb up dn pfd
xpump vdd 0 up dn b0 b1 b2 b3 en vbias vctrl pump
xfilter vdd 0 vctrl vmid hold fll_en filter
xring vdd 0 vctrl fbsrc ring_divider_model f0={fit['f0']} k1={fit['k1']} k2={fit['k2']} k3={fit['k3']}
+ vc={fit['centre']} ratio={RATIO} fref={FREF} tdelay={period / 4}
.ic v(vctrl)={vstart} {filter_ic(vstart)} v(xring.lag)={lag0} v(up)=0 v(dn)=0
.tran 2p {stop} 0 {MAX_STEP}
.control
run
wrdata settle_wave.txt v(ref) v(fb) v(vctrl)
echo "settled = 1"
.endc
.end
"""


def control_sources(corner, **levels):
    lines = []
    for name, value in levels.items():
        level = corner.vdd if value else 0.0
        lines.append(f"V{name}src {name}_drive 0 {level}")
        lines.append(f"R{name} {name}_drive {name} 1k")
    return "\n".join(lines)


def filter_ic(vstart):
    return f"v({INTEGRATOR})={vstart}"


def settling_run(corner, fit):
    vstart = fit["vlock"] + START_OFFSET_V
    lag0 = -START_PHASE_S * FREF
    corner.run("settle", settling_deck(corner, fit, vstart, lag0), ["settled"])
    time, (ref, fb, vctrl) = edges.read_wrdata(corner.directory / "settle_wave.txt", 3)
    threshold = 0.5 * corner.vdd
    ref_edges = edges.rising_edges(time, ref, threshold)
    fb_edges = edges.rising_edges(time, fb, threshold)
    errors = edges.phase_errors(ref_edges, fb_edges, 1 / FREF)
    return {"time": time, "vctrl": vctrl, "errors": errors, "ref_edges": ref_edges,
            "vstart": vstart}


def pump_deck(corner, band, vctrl):
    """Pump current into a held control voltage, up then down."""
    return f"""pump current at band {band}, vctrl {vctrl:.4f} V
{corner.preamble()}{corner.include("blocks/pump.sp")}{corner.include("blocks/bias.sp")}
vdd vdd 0 {{vdd}}
vhold vctrl 0 {vctrl}
{logic_sources(corner, "b", band, 4)}
{control_sources(corner, en=1)}
vupsrc up_drive 0 pwl(0 {{vdd}} 200n {{vdd}} 200.05n 0)
rup up_drive up 1k
vdnsrc dn_drive 0 pwl(0 0 200n 0 200.05n {{vdd}})
rdn dn_drive dn 1k
xbias vdd 0 en ibias vbias vmid vlo vhi bias
xpump vdd 0 up dn b0 b1 b2 b3 en vbias vctrl pump
.tran 100p 400n 0 1n
.control
run
meas tran source avg i(vhold) from=150n to=200n
meas tran sink avg i(vhold) from=350n to=400n
let icp = (source - sink)/2
echo "icp = $&icp"
.endc
.end
"""


def pump_current(corner, band, vctrl):
    return corner.run(f"pump_b{band}", pump_deck(corner, band, vctrl), ["icp"])["icp"]


def transistor_deck(corner, fit, vstart, stop, ref_start, name):
    """Every block on transistors, started from a control voltage."""
    period = 1 / FREF
    return f"""{name}, every block on transistors, band {fit['band']}
{corner.preamble()}{"".join(corner.include(f"blocks/{block}.sp") for block in BLOCKS)}
{DRIVER}
vdd vdd 0 {{vdd}}
vref refsrc 0 pulse(0 {{vdd}} {ref_start} 20p 20p {period / 2 - 20e-12} {period})
vdrive vdd_drive 0 {{vdd}}
xref vdd_drive 0 refsrc ref driver
{wires(LOOP_NETS)}
{logic_sources(corner, "b", fit['band'], 4)}
{logic_sources(corner, "n", RATIO, 5)}
{control_sources(corner, hold=0, fll_en=0, en=1, fll_rst=1)}
vrstsrc rst_drive 0 pwl(0 {{vdd}} {RESTART_TIME} {{vdd}} {RESTART_TIME + 20e-12} 0)
rrst rst_drive rst 1k
xbias vdd 0 en ibias vbias vmid vlo vhi bias
xvco vdd 0 vctrl b0 b1 b2 b3 outp outn vco
xbuf vdd 0 outp outn clk clkb cml2cmos
xdiv vdd 0 clk n0 n1 n2 n3 n4 rst fb divider
xpfd vdd 0 ref fb up dn pfd
xpump vdd 0 up dn b0 b1 b2 b3 en vbias vctrl pump
xfilter vdd 0 vctrl vmid hold fll_en filter
xfll vdd 0 ref fb fll_en fll_rst vbias vmid vctrl fll_sign fll
.ic v(vctrl)={vstart} {filter_ic(vstart)} v(up)=0 v(dn)=0 {RING_KICK}
.tran 1p {stop} 0 {TRANSISTOR_STEP}
.control
run
wrdata {name}_wave.txt v(ref) v(fb) v(clk) v({INTEGRATOR}) i(vdd)
rusage tranpoints trantime
echo "done = 1"
.endc
.end
"""


def first_feedback_edge(corner, fit):
    """Time of the divider's first edge after the restart, reference held off."""
    stop = RESTART_TIME + 8 / TARGET + 0.3e-9
    deck = transistor_deck(corner, fit, fit["vlock"], stop, 1.0, "restart")
    corner.run("restart", deck, ["done"])
    time, (ref, fb, clk, vctrl, supply) = edges.read_wrdata(
        corner.directory / "restart_wave.txt", 5)
    found = edges.rising_edges(time, fb, 0.5 * corner.vdd)
    found = found[found > RESTART_TIME]
    if found.size == 0:
        raise SimulationError("no feedback edge after the restart")
    return float(found[0])


def read_transistor_run(corner, name):
    """Edges, phase errors and cost of a run of every block on transistors."""
    points, seconds = transient_cost(corner.last_log)
    time, (ref, fb, clk, integrator, supply) = edges.read_wrdata(
        corner.directory / f"{name}_wave.txt", 5)
    threshold = 0.5 * corner.vdd
    ref_edges = edges.rising_edges(time, ref, threshold)
    fb_edges = edges.rising_edges(time, fb, threshold)
    fb_edges = fb_edges[fb_edges > RESTART_TIME]
    return {"time": time, "integrator": integrator, "supply": supply, "ref_edges": ref_edges,
            "fb_edges": fb_edges, "clk_edges": edges.rising_edges(time, clk, threshold),
            "errors": edges.phase_errors(ref_edges, fb_edges, 1 / FREF),
            "points": points, "seconds": seconds}


def transistor_run(corner, fit, first_fb, phase, name):
    """Ten reference cycles with the feedback edge `phase` late at the start."""
    period = 1 / FREF
    ref_start = first_fb - phase
    stop = ref_start + TRANSISTOR_CYCLES * period + period / 4
    corner.run(name, transistor_deck(corner, fit, fit["vlock"], stop, ref_start, name), ["done"])
    run = read_transistor_run(corner, name)
    time, integrator, supply = run["time"], run["integrator"], run["supply"]
    ref_edges, fb_edges, errors = run["ref_edges"], run["fb_edges"], run["errors"]
    count = edges.count_errors(run["clk_edges"], fb_edges, RATIO)
    start, end = ref_edges[0], ref_edges[-1]
    window = (time >= start) & (time <= end)
    power = -np.trapezoid(supply[window], time[window]) / (end - start) * corner.vdd

    # charge on C1 over the first cycles, before the proportional path has turned the error
    moved = (np.interp(ref_edges[SIGN_CYCLES], time, integrator)
             - np.interp(ref_edges[0] - period / 4, time, integrator))
    return {"errors": errors, "count_errors": count, "power": power, "moved": moved,
            "cycles": len(fb_edges) - 1, "points": run["points"], "seconds": run["seconds"]}


def full_run(corner, fit, first_fb):
    """The whole loop on transistors from the settling run's starting point."""
    period = 1 / FREF
    ref_start = first_fb - START_PHASE_S
    stop = ref_start + SETTLE_CYCLES * period + period / 4
    vstart = fit["vlock"] + START_OFFSET_V
    corner.run("full", transistor_deck(corner, fit, vstart, stop, ref_start, "full"), ["done"])
    run = read_transistor_run(corner, "full")
    held = run["fb_edges"][-(HELD_CYCLES + 1):]
    run["count_errors"] = edges.count_errors(run["clk_edges"], held, RATIO)
    return run


def model_agreement(corner, fit, icp, settle):
    """Worst gap between model and transistors in vctrl, once a cycle, as a share of the step."""
    params = pll_model.LoopParams(n=RATIO, icp=icp, kvco=fit["kvco"], f_ref=FREF,
                                  res_scale=corner.res_scale, cap_scale=corner.cap_scale)
    step = settle["vstart"] - fit["vlock"]
    response = pll_model.step_response(params, vctrl_step=step,
                                       phase_error=settle["errors"][0],
                                       cycles=SETTLE_CYCLES - 2, points_per_cycle=8,
                                       vctrl_lock=fit["vlock"])
    period = 1 / FREF
    samples = np.arange(SETTLE_CYCLES - 2) * period + period / 2
    model = np.interp(samples, response.time, response.vctrl)
    measured = np.interp(samples + settle["ref_edges"][0], settle["time"], settle["vctrl"])
    return pll_model.agreement_pct(samples, model, samples, measured, step)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--full", action="store_true",
                        help="settle the whole loop on transistors in place of the two runs")
    args = parser.parse_args(argv)
    try:
        corner = Corner()
        if args.full:
            return full(corner)

        # ring fit and pump current at the lock band
        band, fit = search_band(corner)
        print(f"band = {band}")
        print(f"vlock_v = {fit['vlock']:.5f}")
        print(f"kvco_ghz_per_v = {fit['kvco'] / 1e9:.4f}")
        icp = pump_current(corner, band, fit["vlock"])
        print(f"icp_ua = {icp * 1e6:.3f}")
        print(f"fit_cpu_s = {corner.cpu_seconds:.1f}")

        # settling run
        before = corner.cpu_seconds
        settle = settling_run(corner, fit)
        errors = settle["errors"]
        print(f"start_error_ps = {abs(errors[0]) * 1e12:.2f}")
        print(f"wander_ps = {edges.peak_to_peak(errors, HELD_CYCLES) * 1e12:.3f}")
        print(f"static_error_ps = {np.mean(errors[-HELD_CYCLES:]) * 1e12:.3f}")
        print(f"settle_cpu_s = {corner.cpu_seconds - before:.1f}")
        print(f"agreement_pct = {model_agreement(corner, fit, icp, settle):.2f}")

        # ten cycles on transistors, feedback late then early
        before = corner.cpu_seconds
        first_fb = first_feedback_edge(corner, fit)
        late = transistor_run(corner, fit, first_fb, TEN_CYCLE_PHASE_S, "late")
        early = transistor_run(corner, fit, first_fb, -TEN_CYCLE_PHASE_S, "early")
        print(f"count_errors = {late['count_errors'] + early['count_errors']}")
        print(f"counted_cycles = {late['cycles'] + early['cycles']}")
        print(f"late_start_ps = {late['errors'][0] * 1e12:.2f}")
        print(f"early_start_ps = {early['errors'][0] * 1e12:.2f}")
        print(f"late_c1_move_mv = {late['moved'] * 1e3:.4f}")
        print(f"early_c1_move_mv = {early['moved'] * 1e3:.4f}")
        points = late["points"] + early["points"]
        print(f"cpu_per_point_us = {(late['seconds'] + early['seconds']) / points * 1e6:.1f}")
        wrong = int(late["moved"] <= 0) + int(early["moved"] >= 0)
        print(f"wrong_sign_runs = {wrong}")
        print(f"power_without_corrector_mw = {late['power'] * 1e3:.4f}")
        print(f"transistor_cpu_s = {corner.cpu_seconds - before:.1f}")
    except (SimulationError, edges.WaveformError, ValueError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        return 1
    return 0


def full(corner):
    band, fit = search_band(corner)
    print(f"band = {band}")
    print(f"vlock_v = {fit['vlock']:.5f}")
    first_fb = first_feedback_edge(corner, fit)
    run = full_run(corner, fit, first_fb)
    errors = run["errors"]
    print(f"start_error_ps = {abs(errors[0]) * 1e12:.2f}")
    print(f"wander_ps = {edges.peak_to_peak(errors, HELD_CYCLES) * 1e12:.3f}")
    print(f"static_error_ps = {np.mean(errors[-HELD_CYCLES:]) * 1e12:.3f}")
    print(f"count_errors = {run['count_errors']}")
    print(f"full_points = {run['points']}")
    print(f"cpu_per_point_us = {run['seconds'] / run['points'] * 1e6:.1f}")
    print(f"full_cpu_s = {corner.cpu_seconds:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
