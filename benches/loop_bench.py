"""Closed loop at one corner: ring fit, settling run and ten transistor cycles."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import edges  # noqa: E402
from spice_run import Corner, SimulationError  # noqa: E402

FREF = 250e6
RATIO = 19
TARGET = FREF * RATIO
WINDOW = (0.40, 0.60)
FIT_POINTS = (0.30, 0.40, 0.50, 0.60, 0.70)
SETTLE_CYCLES = 600
HELD_CYCLES = 20
TRANSISTOR_CYCLES = 10
START_OFFSET_V = 0.025
START_PHASE_S = 150e-12
TEN_CYCLE_PHASE_S = 40e-12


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
.ic v(xvco.kick)=0
.tran 1p 3n
.control
run
meas tran first when v(clk)={corner.vdd / 2} rise=6
meas tran last when v(clk)={corner.vdd / 2} rise=16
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
vdd vdd 0 {{vdd}}
vref refsrc 0 pulse(0 {{vdd}} {period / 4} 20p 20p {period / 2 - 20e-12} {period})
rref refsrc ref 200
{logic_sources(corner, "b", fit['band'], 4)}
{control_sources(corner, hold=0, fll_en=0, en=1)}
xbias vdd 0 en ibias vbias vmid vlo vhi bias
xpfd vdd 0 ref fb up dn pfd
xpump vdd 0 up dn b0 b1 b2 b3 en vbias vctrl pump
xfilter vdd 0 vctrl vmid hold fll_en filter
xring vdd 0 vctrl fb ring_divider_model f0={fit['f0']} k1={fit['k1']} k2={fit['k2']} k3={fit['k3']}
+ vc={fit['centre']} ratio={RATIO} fref={FREF} lag0={lag0} tdelay={period / 4}
.ic v(vctrl)={vstart} {filter_ic(vstart)}
.tran 2p {stop} uic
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
    return f"v(xfilter.c1)={vstart}"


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


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args(argv)
    try:
        corner = Corner()
        band, fit = search_band(corner)
        print(f"band = {band}")
        print(f"vlock_v = {fit['vlock']:.5f}")
        print(f"kvco_ghz_per_v = {fit['kvco'] / 1e9:.4f}")
        settle = settling_run(corner, fit)
        errors = settle["errors"]
        print(f"start_error_ps = {abs(errors[0]) * 1e12:.2f}")
        print(f"wander_ps = {edges.peak_to_peak(errors, HELD_CYCLES) * 1e12:.3f}")
        print(f"static_error_ps = {np.mean(errors[-HELD_CYCLES:]) * 1e12:.3f}")
        print(f"settle_cpu_s = {corner.cpu_seconds:.1f}")
    except (SimulationError, edges.WaveformError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
