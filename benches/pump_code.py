"""Detector gain and loop bandwidth at every band that a speed bin can lock in, at one corner."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import edges  # noqa: E402
import pump_bench  # noqa: E402
from pump_bench import lock_point, search_band  # noqa: E402,F401
from spice_run import Corner, SimulationError  # noqa: E402
from model import pll_model  # noqa: E402

FREF = 250e6
RATIOS = range(13, 20)
BANDS = 16
WINDOW = (0.40, 0.50, 0.60)
BANDWIDTH_LIMITS = (5e6, 8e6)


def loop_spread(ratio, icp, kvco, res_scale, cap_scale):
    params = pll_model.LoopParams(n=ratio, icp=icp, kvco=kvco, f_ref=FREF,
                                  res_scale=res_scale, cap_scale=cap_scale)
    return pll_model.spread([params])


def centred_current(ratio, kvco, res_scale, cap_scale, limits=BANDWIDTH_LIMITS):
    """Pump current whose bandwidths in both models sit centred, on a log scale, in the limits."""
    centre = math.log(limits[0] * limits[1])

    def excess(log_icp):
        spread = loop_spread(ratio, math.exp(log_icp), kvco, res_scale, cap_scale)
        return math.log(spread.bandwidth_min * spread.bandwidth_max) - centre

    # the bandwidth is close to proportional to the current, so a first guess brackets it
    guess = math.log(1e-5) - excess(math.log(1e-5)) / 2
    return math.exp(brentq(excess, guess - 0.7, guess + 0.7, xtol=1e-6))


def worst(cases):
    """Least and greatest bandwidth and least phase margin over (band, ratio) cases."""
    if not cases:
        raise ValueError("no loop cases")
    for case in cases:
        for key in ("bandwidth_min", "bandwidth_max", "phase_margin"):
            if not math.isfinite(case[key]):
                raise ValueError(f"case {case.get('band')}/{case.get('ratio')}: {key} is not finite")
    return (min(cases, key=lambda case: case["bandwidth_min"]),
            max(cases, key=lambda case: case["bandwidth_max"]),
            min(cases, key=lambda case: case["phase_margin"]))


def detector_gain(corner, band, vlock):
    """Charge per cycle against phase near zero phase, and the DC pump current, at a band and vctrl."""
    name = f"b{band}_{int(round(vlock * 1e4))}"
    up, down = pump_bench.currents(corner, band, None, f"sweep_{name}")
    shares = [share * corner.vdd for share in pump_bench.SWEEP]
    icp = (np.interp(vlock, shares, up) + np.interp(vlock, shares, down)) / 2
    gain = pump_bench.switching(corner, band, vlock, None, f"switching_{name}")["gain"]
    return gain, icp


def measure(corner):
    cache = {}

    def frequency(band, share):
        return pump_bench.ring_frequency(corner, band, share * corner.vdd, cache)

    cases = []
    for ratio in RATIOS:
        target = ratio * FREF
        chosen = search_band(lambda band: frequency(band, WINDOW[1]), target)

        # the band search's result, and the band above where the window check may step
        for band in sorted({chosen, min(chosen + 1, BANDS - 1)}):
            points = [share * corner.vdd for share in WINDOW]
            found = lock_point(points, [frequency(band, share) for share in WINDOW], target)
            if found is None:
                continue
            vlock, kvco = found
            gain, icp = detector_gain(corner, band, vlock)
            spread = loop_spread(ratio, gain, kvco, corner.res_scale, corner.cap_scale)
            cases.append({
                "ratio": ratio, "band": band, "vlock": vlock, "kvco": kvco, "icp": icp, "gain": gain,
                "target": centred_current(ratio, kvco, corner.res_scale, corner.cap_scale),
                "bandwidth_min": spread.bandwidth_min, "bandwidth_max": spread.bandwidth_max,
                "phase_margin": spread.phase_margin_min,
            })
        if not any(case["ratio"] == ratio for case in cases):
            raise SimulationError(f"N = {ratio}: no band locks inside the window")
    return cases


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args(argv)
    try:
        corner = Corner()
        cases = measure(corner)
        for case in cases:
            name = f"n{case['ratio']}_band{case['band']}"
            print(f"{name}_vlock_pct = {100 * case['vlock'] / corner.vdd:.2f}")
            print(f"{name}_kvco_ghz_per_v = {case['kvco'] / 1e9:.4f}")
            print(f"{name}_icp_ua = {case['icp'] * 1e6:.3f}")
            print(f"{name}_gain_ua = {case['gain'] * 1e6:.3f}")
            print(f"{name}_target_ua = {case['target'] * 1e6:.3f}")
            print(f"{name}_bw_low_mhz = {case['bandwidth_min'] / 1e6:.3f}")
            print(f"{name}_bw_high_mhz = {case['bandwidth_max'] / 1e6:.3f}")
            print(f"{name}_pm_deg = {case['phase_margin']:.2f}")
        low, high, margin = worst(cases)
        error = max(abs(case["gain"] / case["target"] - 1) for case in cases)
        print(f"bw_min_mhz = {low['bandwidth_min'] / 1e6:.3f}")
        print(f"bw_min_case = {low['ratio'] * 100 + low['band']}")
        print(f"bw_max_mhz = {high['bandwidth_max'] / 1e6:.3f}")
        print(f"bw_max_case = {high['ratio'] * 100 + high['band']}")
        print(f"pm_deg = {margin['phase_margin']:.2f}")
        print(f"pm_case = {margin['ratio'] * 100 + margin['band']}")
        print(f"gain_error_max_pct = {100 * error:.2f}")
        print(corner.spent())
    except (SimulationError, pump_bench.MeasurementError, edges.WaveformError, ValueError,
            OSError) as error:
        print(f"pump code bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
