"""Weights of the FLL trim bank's bits from small-signal runs of the cell alone."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from spice_run import Corner, SimulationError  # noqa: E402

BITS = 8
HELD = 0.2
FREQUENCY = 10e6
PORTS = ("vdd 0 trim_en ref_half fb_half fb_select ref_cap fb_cap "
         + " ".join(f"trim{k}" for k in range(BITS)))


def weights(split):
    """Each bit's weight in units of bit 0, from the bank's split at code 0 and each bit alone.

    `split[code]` is the reference side's capacitance less the feedback side's. Moving a bit
    from one side to the other changes the split by twice its capacitance.
    """
    codes = [0] + [1 << k for k in range(BITS)]
    missing = [code for code in codes if code not in split]
    if missing:
        raise ValueError(f"no split read at codes {missing}")
    capacitance = [(split[1 << k] - split[0]) / 2 for k in range(BITS)]
    if not all(value > 0 for value in capacitance):
        raise ValueError(f"a bit adds no capacitance: {capacitance}")
    return [value / capacitance[0] for value in capacitance]


def carry_steps(weight):
    """Step at each carry, from code 2^k - 1 to 2^k, in units of bit 0 (ideally 1)."""
    if len(weight) < 2:
        raise ValueError("a bank needs two bits")
    return [weight[k] - sum(weight[:k]) for k in range(1, len(weight))]


def deck(corner, code, side):
    sources = "\n".join(f"vtrim{k} trim{k} 0 {corner.vdd if (code >> k) & 1 else 0.0}"
                        for k in range(BITS))
    excitation = {"ref": ("1", "0"), "fb": ("0", "1")}[side]
    return f"""fll trim bank at code {code}, {side} side
{corner.preamble()}
vdd vdd 0 {corner.vdd}
vtrim_en trim_en 0 0
vref_half ref_half 0 0
vfb_half fb_half 0 0
vref ref_cap 0 dc {HELD} ac {excitation[0]}
vfb fb_cap 0 dc {HELD} ac {excitation[1]}
{sources}
xtrim {PORTS} fll_trim
.control
set num_threads=1
ac lin 1 {FREQUENCY:.3e} {FREQUENCY:.3e}
let capacitance = -imag(i(v{side}))/(2*pi*{FREQUENCY:.3e})
echo "capacitance = $&capacitance"
.endc
.end
"""


def main():
    corner = Corner()
    split = {}
    for code in [0] + [1 << k for k in range(BITS)]:
        sides = {side: corner.run(f"code{code}_{side}", deck(corner, code, side),
                                  ["capacitance"], stops=[])["capacitance"]
                 for side in ("ref", "fb")}
        split[code] = sides["ref"] - sides["fb"]
    weight = weights(split)
    steps = carry_steps(weight)
    print(f"bit0_ff = {(split[1] - split[0]) / 2 * 1e15:.4f}")
    for k, value in enumerate(weight):
        print(f"weight_bit{k} = {value:.4f}")
    for k, step in enumerate(steps, start=1):
        print(f"carry_step_bit{k} = {step:.4f}")
    print(f"carry_step_min = {min(steps):.4f}")
    print(f"carry_step_max = {max(steps):.4f}")
    print(corner.spent())
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, ValueError) as error:
        print(f"error: {error}")
        sys.exit(1)
