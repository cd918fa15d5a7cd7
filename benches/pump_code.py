"""The pump code that centres each speed bin, band and half of the window at one corner alone,
printed beside the loop model's figures for comparison with the logic's one table."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import edges  # noqa: E402
import pump_bench  # noqa: E402
from spice_run import Corner, SimulationError  # noqa: E402
from model import band_choice, pll_model, pump_table  # noqa: E402

FREF = 250e6
SPEED_BINS = range(7)
LEVELS = (0.40, 0.50, 0.60)
HALVES = {0: (0.40, 0.50), 1: (0.50, 0.60)}
BANDWIDTH_LIMITS = (5e6, 8e6)
GAIN_LEVEL = 0.50


def ratio_of(speed_bin):
    return 13 + speed_bin


ring_gains = pump_table.ring_gains
bands_of = pump_table.bands_of


def gain_ratio(codes, ratios):
    """Detector gain over DC current at every code, linear between the measured codes."""
    codes = np.asarray(codes, dtype=float)
    ratios = np.asarray(ratios, dtype=float)
    if codes.ndim != 1 or codes.shape != ratios.shape or codes.size < 2:
        raise ValueError("gain ratios need two or more measured codes")
    if np.any(np.diff(codes) <= 0) or codes[0] != 0 or codes[-1] != pump_table.CODES - 1:
        raise ValueError("measured codes must rise from the first code to the last")
    if not np.all(np.isfinite(ratios)) or np.any(ratios <= 0):
        raise ValueError("a gain ratio is not a positive number")
    return np.interp(np.arange(pump_table.CODES), codes, ratios)


def case_spread(ratio, ends, res_scale, cap_scale):
    """Bandwidth range and least margin over both ends of a half, each (gain, kvco)."""
    params = [pll_model.LoopParams(n=ratio, icp=gain, kvco=kvco, f_ref=FREF,
                                   res_scale=res_scale, cap_scale=cap_scale)
              for gain, kvco in ends]
    return pll_model.spread(params)


def centre_case(ratio, kvco, gains, res_scale, cap_scale, limits=BANDWIDTH_LIMITS):
    """Code that centres one case's bandwidth range in the limits on a log scale.

    `kvco` maps each end of the half to the ring gain, `gains` maps it to the detector gain
    at every code.
    """
    found = {}

    def spread(code):
        if code not in found:
            ends = [(gains[level][code], kvco[level]) for level in kvco]
            found[code] = case_spread(ratio, ends, res_scale, cap_scale)
        return found[code]

    def error(code):
        result = spread(code)
        return pump_table.log_centre_error(result.bandwidth_min, result.bandwidth_max, limits)

    code = pump_table.centring_code(error)
    return code, spread(code)


def dc_deck(corner, level_values):
    """Up and down currents into a held vctrl at every code, one operating point each."""
    top = f"""vdd vdd 0 {{vdd}}
venable enable 0 {{vdd}}
vup up 0 {{vdd}}
vdn dn 0 0
vhold vctrl 0 {level_values[0]}
{pump_bench.code_sources(corner, 0)}
xbias vdd 0 enable ibias vbias vmid vlo vhi bias
Nibias_load ibias ibias 0 0 nmos_lvt l=40n nfin=2
xpump vdd 0 up dn {pump_bench.PUMP_CODE_PORTS} enable vbias vctrl pump
"""
    text, top = pump_bench.with_seed(corner, top, None)
    low, high = level_values[0], level_values[-1]
    step = level_values[1] - level_values[0]
    blocks = []
    for code in range(pump_table.CODES):
        alters = "\n".join(f"alter vicp{k}src dc = {corner.vdd if bit else 0.0}"
                           for k, bit in enumerate(pump_bench.bits(code, pump_bench.CODE_BITS)))
        ups = "\n".join(f'let up_{code}_{k} = i(vhold)[{k}]\necho "up_{code}_{k} = $&up_{code}_{k}"'
                         for k in range(len(level_values)))
        downs = "\n".join(f'let down_{code}_{k} = -i(vhold)[{k}]\n'
                           f'echo "down_{code}_{k} = $&down_{code}_{k}"'
                           for k in range(len(level_values)))
        blocks.append(f"""{alters}
alter vup dc = {corner.vdd}
alter vdn dc = 0
dc vhold {low} {high + step / 2} {step}
{ups}
alter vup dc = 0
alter vdn dc = {corner.vdd}
dc vhold {low} {high + step / 2} {step}
{downs}
destroy all""")
    newline = "\n"
    return f"""pump currents at every code
{corner.preamble().replace(f".include {corner.netlist}", "")}{text}
{top}
.options noopiter
.control
{newline.join(blocks)}
.endc
.end
"""


def dc_currents(corner):
    """Mean of up and down current at every code and tuning point: {level: array by code}."""
    values = [level * corner.vdd for level in LEVELS]
    figures = corner.run("dc_codes", dc_deck(corner, values), stops=[])
    currents = {}
    for k, level in enumerate(LEVELS):
        try:
            up = np.array([figures[f"up_{code}_{k}"] for code in range(pump_table.CODES)])
            down = np.array([figures[f"down_{code}_{k}"] for code in range(pump_table.CODES)])
        except KeyError as error:
            raise SimulationError(f"dc_codes: no {error.args[0]} in the log") from None
        if not (np.all(np.isfinite(up)) and np.all(np.isfinite(down))) or np.any(up <= 0) \
                or np.any(down <= 0):
            raise SimulationError(f"dc_codes: a pump current at {level} VDD is not positive")
        currents[level] = (up + down) / 2
    return currents


def measure(corner, out):
    cache = {}

    def ring(setting, band, level):
        return pump_bench.ring_frequency(corner, setting, band, level * corner.vdd, cache)

    setting = pump_bench.pick_setting(ring, out)

    def frequency(band, level):
        return ring(setting, band, level)

    # detector gain over DC current at the pump bench's codes, scaled over every code
    currents = dc_currents(corner)
    vgain = GAIN_LEVEL * corner.vdd
    ratios = []
    for code in pump_bench.CODES:
        gain = pump_bench.switching(corner, code, vgain, None, f"switching_c{code}")["gain"]
        ratios.append(gain / currents[GAIN_LEVEL][code])
        out.append(f"gain_to_icp_code{code} = {ratios[-1]:.4f}")
    ratio = gain_ratio(pump_bench.CODES, ratios)
    gains = {level: currents[level] * ratio for level in LEVELS}
    for code in (0, 31, 63):
        out.append(f"icp_code{code}_ua = {currents[GAIN_LEVEL][code] * 1e6:.3f}")
    steps = np.diff(currents[GAIN_LEVEL])
    out.append(f"icp_step_min_ua = {steps.min() * 1e6:.4f}")
    out.append(f"icp_step_max_ua = {steps.max() * 1e6:.4f}")

    codes, cases = {}, []
    for speed_bin in SPEED_BINS:
        ratio_n = ratio_of(speed_bin)
        choice = band_choice.choose(frequency, ratio_n * FREF)
        out.append(f"bin{speed_bin}_band = {choice.band}")
        for band in bands_of(choice):
            kvco = ring_gains(LEVELS, [frequency(band, level) for level in LEVELS], corner.vdd)
            for half, ends in HALVES.items():
                code, spread = centre_case(ratio_n, {level: kvco[level] for level in ends},
                                           gains, corner.res_scale, corner.cap_scale)
                codes[(speed_bin, band, half)] = code
                cases.append((speed_bin, band, half, code, spread))
                name = f"bin{speed_bin}_band{band}_half{half}"
                out.append(f"{name}_code = {code}")
                out.append(f"{name}_kvco_n_low_mhz_per_v = {kvco[ends[0]] / ratio_n / 1e6:.2f}")
                out.append(f"{name}_kvco_n_high_mhz_per_v = {kvco[ends[1]] / ratio_n / 1e6:.2f}")
                out.append(f"{name}_bw_low_mhz = {spread.bandwidth_min / 1e6:.3f}")
                out.append(f"{name}_bw_high_mhz = {spread.bandwidth_max / 1e6:.3f}")
                out.append(f"{name}_pm_deg = {spread.phase_margin_min:.2f}")
    low = min(case[4].bandwidth_min for case in cases)
    high = max(case[4].bandwidth_max for case in cases)
    margin = min(case[4].phase_margin_min for case in cases)
    out.append(f"bw_min_mhz = {low / 1e6:.3f}")
    out.append(f"bw_max_mhz = {high / 1e6:.3f}")
    out.append(f"pm_deg = {margin:.2f}")
    out.append(f"codes_at_limit = {sum(case[3] in (0, pump_table.CODES - 1) for case in cases)}")
    return codes


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args(argv)
    out = []
    try:
        corner = Corner()
        measure(corner, out)
    except (SimulationError, pump_bench.MeasurementError, edges.WaveformError, ValueError,
            OSError) as error:
        print("\n".join(out))
        print(f"pump code bench failed: {error}", file=sys.stderr)
        return 1
    print("\n".join(out))
    print(corner.spent())
    return 0


if __name__ == "__main__":
    sys.exit(main())
