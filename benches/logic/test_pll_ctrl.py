"""The control logic closed around the model's plant, one reference cycle at a time."""

import functools
import json
import math
import os
import re
import sys
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from model import band_choice  # noqa: E402
from model import plant as plant_model  # noqa: E402

PERIOD_NS = 4
BINS = 7
INVALID_BIN = 7
RELOCK_LIMIT_US = 2.0
HANDOVER_LIMIT = 0.005
RESET_CYCLES = 4
COLD_START_WAIT = 5000
RELOCK_WAIT = 2500
SETTLE_WAIT = 1000
LOSS_WAIT = 100
CAL_ERR_WAIT = 4000
QUIET_CYCLES = 500
BACKGROUND_CYCLES = 25000
RAMP_CYCLES = 50000
TRIM_WAIT = 6000
FREQUENCY_STEP = 0.02
STALE_DRIFT = -0.05
WINDOW_JUMP = 0.03
UNREACHABLE_MARGIN = 1.05
DCC_MIDDLE = 32
PUMP_CODES = ROOT / "rtl" / "pump_codes.svh"
PUMP_ENTRY = re.compile(r"8'b([01]{3})_([01]{4})_([01])\s*:\s*pump_code\s*=\s*6'd(\d+)\s*;")


# run settings from the runner
def plant_file(name):
    single = os.environ.get("LOGIC_PLANT")
    if single:
        return Path(single)
    return Path(os.environ.get("LOGIC_PLANTS", ROOT / "model" / "plant")) / f"{name}.toml"


def residues(default):
    listed = os.environ.get("LOGIC_RESIDUES")
    if not listed:
        return default
    return tuple(float(value) for value in listed.split(","))


def corners():
    if os.environ.get("LOGIC_PLANT"):
        return ("given",)
    return ("tt", "ss", "ff")


def records():
    folder = Path(os.environ.get("LOGIC_RECORDS", "records"))
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def bin_tour(start=0, bins=BINS):
    """Every ordered change between two bins once, each leaving the bin the last one entered."""
    left = {b: [c for c in range(bins) if c != b] for b in range(bins)}
    stack, tour = [start], []
    while stack:
        node = stack[-1]
        if left[node]:
            stack.append(left[node].pop(0))
        else:
            tour.append(stack.pop())
    tour.reverse()
    return list(zip(tour, tour[1:]))


def pump_table(path=PUMP_CODES):
    table = {}
    for bits, band, half, code in PUMP_ENTRY.findall(Path(path).read_text()):
        table[(int(bits, 2), int(band, 2), int(half))] = int(code)
    if len(table) != BINS * plant_model.BANDS * 2:
        raise plant_model.PlantError(f"{path} holds {len(table)} pump codes, not "
                                     f"{BINS * plant_model.BANDS * 2}")
    return table


def resolve(value):
    if not value.is_resolvable:
        return None
    return int(value)


class Bench:
    def __init__(self, dut, name):
        self.dut = dut
        self.name = name
        self.checks = 0
        self.misses = []
        self.figures = {}
        self.plant = None
        self.outputs = plant_model.Outputs()
        self.history = []
        self.unknown = set()
        self.clock = None

    # checks
    def check(self, condition, message):
        self.checks += 1
        if not condition:
            self.misses.append(message)
            self.dut._log.error("%s: %s", self.name, message)
        return bool(condition)

    def note(self, key, value):
        self.figures.setdefault(key, []).append(value)

    def harvest(self):
        for line in self.plant.fault_lines() if self.plant else []:
            self.checks += 1
            self.misses.append(f"plant ({self.plant.die.corner}): {line}")

    def write(self, error=None):
        if error is not None:
            self.misses.append(f"case stopped: {error}")
        self.harvest()
        for name in sorted(self.unknown):
            self.misses.append(f"output {name} unknown after reset")
        record = {"case": self.name, "checks": self.checks, "misses": self.misses,
                  "figures": self.figures}
        (records() / f"{self.name}.json").write_text(json.dumps(record, indent=1))

    # the loop around the logic
    async def start(self, die, speed_bin, residue=0.0):
        self.harvest()
        self.plant = plant_model.Plant(die, residue=residue)
        if self.clock is None:
            self.clock = Clock(self.dut.ref_clk, PERIOD_NS, unit="ns")
            self.clock.start()
            cocotb.start_soon(self._drive())
        self.dut.speed_bin.value = speed_bin
        await self.reset()

    async def reset(self, cycles=RESET_CYCLES):
        dut = self.dut
        dut.rst_n.value = 0
        for name, value in zip(plant_model.Inputs._fields, self._inputs(None)):
            getattr(dut, name).value = value
        for _ in range(cycles):
            await FallingEdge(dut.ref_clk)
        dut.rst_n.value = 1
        return self.plant.cycle

    def _inputs(self, inputs):
        if inputs is None:
            mid = plant_model.window_bits(plant_model.HOLD_LEVEL * self.plant.die.vdd,
                                          self.plant.die.vdd)
            return (0, mid, 0, 0, 0)
        return inputs

    async def _drive(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.ref_clk)
            await ReadOnly()
            values = []
            for name in plant_model.Outputs._fields:
                value = resolve(getattr(dut, name).value)
                if value is None:
                    if dut.rst_n.value.is_resolvable and int(dut.rst_n.value):
                        self.unknown.add(name)
                    value = 0
                values.append(value)
            self.outputs = plant_model.Outputs(*values)
            self.history.append(self.outputs)
            inputs = self.plant.step(self.outputs)
            await FallingEdge(dut.ref_clk)
            for name, value in zip(plant_model.Inputs._fields, inputs):
                getattr(dut, name).value = value

    async def cycles(self, count):
        for _ in range(count):
            await FallingEdge(self.dut.ref_clk)

    async def until(self, condition, limit):
        """Cycles waited until `condition(outputs)` holds, or None after `limit` cycles."""
        for waited in range(limit + 1):
            if condition(self.outputs):
                return waited
            await FallingEdge(self.dut.ref_clk)
        return None

    # a lock and its figures
    async def lock(self, speed_bin, start, limit, cal_err=0, searched=True):
        """Wait for lock in a bin after a hand-over since `start`, then for the phase to settle."""
        plant = self.plant

        def locked(outputs):
            handed = any(item.cycle >= start for item in plant.handovers)
            return handed and outputs.lock and outputs.n == 13 + speed_bin

        waited = await self.until(locked, limit)
        if not self.check(waited is not None,
                          f"no lock in bin {speed_bin} within {limit} cycles of cycle {start}"):
            return None
        settled = None
        for _ in range(SETTLE_WAIT):
            settled = plant.settled_after(start)
            held = None if settled is None else plant.cycle - start - settled
            if held is not None and held >= 2 * plant_model.SETTLED_CYCLES:
                break
            await FallingEdge(self.dut.ref_clk)
        self.check(settled is not None,
                   f"bin {speed_bin}: the phase error never stayed under 10 ps after lock")
        self.check_locked(speed_bin, cal_err)

        # a ring moved after its search is judged by the caller, from the searched band
        if searched:
            self.check_band(speed_bin)
        handover = [item for item in plant.handovers if item.cycle >= start][-1]
        return {"lock_cycles": plant.cycle - start, "settled_cycles": settled,
                "relock_us": None if settled is None else plant_model.cycles_to_us(
                    settled, plant.die.f_ref),
                "handover_cycles": handover.cycle - start,
                "handover_pct": 100 * handover.frequency_error,
                "c1_share": plant.c1 / plant.die.vdd,
                "band": self.outputs.band, "band_range": self.outputs.band_range,
                "trim": self.outputs.trim}

    def check_band(self, speed_bin):
        # the window check sees the FLL in its last cycles before the hand-over
        outputs, plant = self.outputs, self.plant
        bands = set()
        for relative in plant.handovers[-1].checked:
            bands |= plant.allowed_bands(outputs.band_range, speed_bin, outputs.trim, relative)
        return self.check(outputs.band in bands,
                          f"bin {speed_bin}: band {outputs.band}, the search and window check "
                          f"on this die give {sorted(bands)}")

    def check_locked(self, speed_bin, cal_err=0):
        outputs, plant = self.outputs, self.plant
        if cal_err is not None:
            self.check(outputs.cal_err == cal_err,
                       f"bin {speed_bin}: cal_err {outputs.cal_err} at lock, not {cal_err}")
        self.check(outputs.dcc_code == DCC_MIDDLE,
                   f"bin {speed_bin}: dcc_code {outputs.dcc_code}, not {DCC_MIDDLE}")
        self.check(outputs.cp_en and not outputs.hold and not outputs.fll_en
                   and not outputs.div_rst,
                   f"bin {speed_bin}: lock without the pump alone driving the loop")
        low, high = (level * plant.die.vdd for level in band_choice.TUNING_WINDOW)
        self.check(low <= plant.c1 <= high,
                   f"bin {speed_bin}: C1 at {plant.c1:.3f} V at lock on band {outputs.band}, "
                   f"outside the tuning window")
        try:
            table = pump_table()
        except (OSError, plant_model.PlantError) as error:
            self.check(False, f"no pump table to judge icp: {error}")
            return
        codes = {table[(speed_bin, outputs.band, half)] for half in (0, 1)}
        self.check(outputs.icp in codes, f"bin {speed_bin}, band {outputs.band}: icp "
                                         f"{outputs.icp} is not the table's {sorted(codes)}")

    async def change(self, speed_bin, limit=RELOCK_WAIT, judge=True, cal_err=0):
        start = self.plant.cycle
        previous = self.outputs.n - 13
        self.dut.speed_bin.value = speed_bin
        result = await self.lock(speed_bin, start, limit, cal_err)
        if result is None:
            return None
        result.update({"from": previous, "to": speed_bin, "residue": self.plant.residue})
        if judge and result["relock_us"] is not None:
            self.check(result["relock_us"] <= RELOCK_LIMIT_US,
                       f"bin {previous} to {speed_bin}: relock {result['relock_us']:.3f} us, "
                       f"over {RELOCK_LIMIT_US} us")
        return result

    async def cold_start(self, die, speed_bin, residue=0.0):
        await self.start(die, speed_bin, residue)
        start = self.plant.cycle
        result = await self.lock(speed_bin, start, COLD_START_WAIT)
        if result is not None:
            result["cold_start_us"] = plant_model.cycles_to_us(result["lock_cycles"],
                                                               die.f_ref)
            result["bin"] = speed_bin
        return result


def case(function):
    @functools.wraps(function)
    async def run(dut):
        bench = Bench(dut, function.__name__)
        error = None
        try:
            await function(bench)
        except Exception as caught:
            error = caught
        bench.write(error)
        assert not bench.misses, f"{len(bench.misses)} failed checks, first: {bench.misses[0]}"

    return cocotb.test()(run)


def load(name):
    return plant_model.load(plant_file(name))


def load_each(bench, names):
    """The plant files that load; a file that doesn't is a miss and its corner is left out."""
    for name in names:
        try:
            yield name, load(name)
        except plant_model.PlantError as error:
            bench.check(False, str(error))


# cases
@case
async def cold_start(bench):
    for corner, die in load_each(bench, corners()):
        for residue in residues((0.0,)):
            for speed_bin in range(BINS):
                result = await bench.cold_start(die, speed_bin, residue * die.residue)
                if result is None:
                    continue
                result["corner"] = corner
                bench.note("cold_start", result)
                plant, trim = bench.plant, bench.outputs.trim
                bench.check(trim == plant_model.expected_trim(die),
                            f"{corner} bin {speed_bin}: trim {bench.outputs.trim}, the search "
                            f"on this die ends on {plant_model.expected_trim(die)}")
                setting = plant.expected_setting(trim)
                bench.check(bench.outputs.band_range == setting,
                            f"{corner} bin {speed_bin}: band_range {bench.outputs.band_range}, "
                            f"the pick on this die gives {setting}")


@case
async def bin_changes(bench):
    die = load("tt")
    first = await bench.cold_start(die, 0)
    if first is None:
        return
    for _, speed_bin in bin_tour():
        result = await bench.change(speed_bin, judge=False)
        if result is None:
            await bench.cold_start(die, speed_bin)
            continue
        bench.note("changes", result)


@case
async def relock_time(bench):
    die = load("given" if os.environ.get("LOGIC_PLANT") else "tt")
    for residue in residues((1.0, -1.0)):
        first = await bench.cold_start(die, 0, residue * die.residue)
        if first is None:
            continue
        bench.note("cold_start", first)
        for _, speed_bin in bin_tour():
            result = await bench.change(speed_bin)
            if result is None:
                await bench.cold_start(die, speed_bin, residue * die.residue)
                continue
            bench.note("changes", result)


@case
async def unreachable_bin(bench):
    die = load("ff")
    if await bench.cold_start(die, 3) is None:
        return
    # band 0 on the lowest setting runs fast of bin 0 even at the window's low edge
    plant = bench.plant
    setting = min(die.settings)
    slowest = plant.ring.frequency(setting, 0, band_choice.WINDOW_CHECK[0] * die.vdd)
    scale = UNREACHABLE_MARGIN * 13 * die.f_ref / slowest
    plant.set_scale(scale)
    bench.note("band_current_scale", scale)
    first = len(bench.history)
    bench.dut.speed_bin.value = 0
    waited = await bench.until(lambda outputs: outputs.cal_err, CAL_ERR_WAIT)
    bench.check(waited is not None, f"bin 0 out of reach: no cal_err within {CAL_ERR_WAIT} cycles")
    locked = [outputs for outputs in bench.history[first:] if outputs.lock and outputs.n == 13]
    bench.check(not locked, "bin 0 out of reach, yet lock was declared")
    await bench.cycles(QUIET_CYCLES)

    # cal_err stays set in another bin until bin 0 itself locks
    plant.set_scale(1.0)
    if await bench.change(1, limit=COLD_START_WAIT, judge=False, cal_err=None) is None:
        return
    result = await bench.change(0, limit=COLD_START_WAIT, judge=False)
    bench.check(result is not None and bench.outputs.cal_err == 0,
                "bin 0 back in reach: cal_err not cleared by its lock")


@case
async def stale_band(bench):
    die = load("tt")
    if await bench.cold_start(die, 6) is None:
        return
    stored = bench.outputs.band
    if await bench.change(0, judge=False) is None:
        return
    plant = bench.plant
    plant.set_scale(1 + STALE_DRIFT)
    bench.check(stored not in plant.allowed_bands(bench.outputs.band_range, 6, bench.outputs.trim),
                f"a ring {STALE_DRIFT:+.0%} off leaves band {stored} right for bin 6, so the case "
                f"tests nothing")
    await bench.cycles(QUIET_CYCLES)
    result = await bench.change(6, limit=COLD_START_WAIT, judge=False)
    if result is None:
        return
    bench.note("bands", {"stored": stored, "locked": bench.outputs.band})


@case
async def frequency_step(bench):
    die = load("tt")
    if await bench.cold_start(die, 4) is None:
        return
    await bench.cycles(200)
    plant = bench.plant
    start = plant.cycle
    plant.step_frequency(FREQUENCY_STEP)
    lost = await bench.until(lambda outputs: not outputs.lock, LOSS_WAIT)
    bench.check(lost is not None, f"no loss of lock within {LOSS_WAIT} cycles of a 2% step")
    result = await bench.lock(4, start, RELOCK_WAIT)
    if result is not None:
        bench.note("relock", result)


@case
async def change_during_search(bench):
    die = load("tt")
    if await bench.cold_start(die, 0) is None:
        return
    bench.dut.speed_bin.value = 6
    read = await bench.until(lambda outputs: outputs.fll_strobe and outputs.hold, RELOCK_WAIT)
    if not bench.check(read is not None, "no search read after a change to bin 6"):
        return
    await bench.cycles(2)
    result = await bench.change(3, judge=False)
    if result is not None:
        bench.note("relock", result)


@case
async def change_during_pick(bench):
    for corner, die in load_each(bench, ("ss", "ff")):
        await bench.start(die, 0)

        def picking(outputs):
            return outputs.fll_strobe and outputs.n == 20 and outputs.band == 15

        read = await bench.until(picking, COLD_START_WAIT)
        if not bench.check(read is not None, f"{corner}: no pick read at cold start"):
            continue
        start = bench.plant.cycle
        bench.dut.speed_bin.value = 6
        result = await bench.lock(6, start, COLD_START_WAIT)
        if result is None:
            continue
        bench.note("relock", result | {"corner": corner})
        setting = bench.plant.expected_setting(bench.outputs.trim)
        bench.check(bench.outputs.band_range == setting,
                    f"{corner}: band_range {bench.outputs.band_range} after a change during the "
                    f"pick, the whole pick gives {setting}")


@case
async def reset_during_trim(bench):
    die = load("tt")
    await bench.start(die, 2)
    reads = 0
    while reads < 3:
        waited = await bench.until(lambda outputs: outputs.fll_strobe and outputs.trim_en,
                                   COLD_START_WAIT)
        if not bench.check(waited is not None, "no trim read at cold start"):
            return
        reads += 1
        await bench.cycles(1)
    start = await bench.reset()
    result = await bench.lock(2, start, COLD_START_WAIT)
    if result is None:
        return
    bench.check(bench.outputs.trim == plant_model.expected_trim(die),
                f"trim {bench.outputs.trim} after a reset in the trim, the search gives "
                f"{plant_model.expected_trim(die)}")


@case
async def invalid_bin(bench):
    die = load("tt")
    if await bench.cold_start(die, 2) is None:
        return
    before = bench.outputs
    start = len(bench.history)
    bench.dut.speed_bin.value = INVALID_BIN
    await bench.cycles(QUIET_CYCLES)
    bench.dut.speed_bin.value = 2
    await bench.cycles(QUIET_CYCLES)
    after = bench.history[start:]
    bench.check(all(outputs.lock for outputs in after), "lock fell after speed bin 7")
    bench.check(all(not outputs.hold and not outputs.div_rst for outputs in after),
                "speed bin 7 started a relock")
    bench.check(all((outputs.n, outputs.band) == (before.n, before.band) for outputs in after),
                "speed bin 7 moved the ratio or the band")
    await bench.change(5, judge=False)


@case
async def background_trim(bench):
    die = load("tt")
    if await bench.cold_start(die, 6) is None:
        return
    start = bench.plant.cycle
    first = len(bench.history)
    await bench.cycles(BACKGROUND_CYCLES)
    after = bench.history[first:]
    errors = bench.plant.errors[start:]
    worst = max(abs(value) if math.isfinite(value) else math.inf for value in errors)
    bench.note("worst_phase_ps", worst * 1e12)
    bench.check(all(outputs.lock for outputs in after), "lock fell while the trim ran in the "
                                                        "background")
    bench.check(not any(outputs.div_rst or outputs.fll_div_rst or outputs.fll_en
                        for outputs in after), "the background trim disturbed the locked loop")
    bench.check(worst < plant_model.SETTLED, f"phase error {worst * 1e12:.1f} ps while the trim "
                                             f"ran in the background")
    trims = sum(1 for kind, _, _ in bench.plant.reads if kind == "trim")
    bench.check(trims > 0, "no background trim read in 100 us of lock")


@case
async def cold_to_hot(bench):
    cold, hot = load("tt_cold"), load("tt_hot")
    first = await bench.cold_start(cold, 3)
    if first is None:
        return
    plant = bench.plant
    cold_trim = bench.outputs.trim
    start = len(bench.history)
    plant.move_temperature(cold, hot, RAMP_CYCLES)
    await bench.cycles(RAMP_CYCLES)

    def committed(outputs):
        return outputs.trim != cold_trim and not outputs.trim_en

    moved = await bench.until(committed, TRIM_WAIT)
    bench.check(moved is not None, f"the background trim left code {cold_trim} at 125 C")
    await bench.cycles(QUIET_CYCLES)
    bench.check(all(outputs.lock for outputs in bench.history[start:]),
                "lock fell while the die warmed")
    result = await bench.change(5)
    if result is None:
        return
    bench.note("relock", result)
    hot_trim = plant_model.expected_trim(hot)
    bench.note("trim", {"cold": cold_trim, "hot": result["trim"], "hot_search": hot_trim})
    bench.check(result["trim"] == hot_trim,
                f"trim {result['trim']} at 125 C, the search on the hot die gives {hot_trim}")
    bench.check(abs(result["handover_pct"]) <= 100 * HANDOVER_LIMIT,
                f"hand-over error {result['handover_pct']:.3f}% at 125 C, over 0.5%")


@case
async def change_during_trim(bench):
    die = load("tt")
    await bench.start(die, 1)
    start = bench.plant.cycle
    for _ in range(3):
        waited = await bench.until(lambda outputs: outputs.fll_strobe and outputs.trim_en,
                                   COLD_START_WAIT)
        if not bench.check(waited is not None, "no trim read at cold start"):
            return
        await bench.cycles(1)
    bench.dut.speed_bin.value = 4
    result = await bench.lock(4, start, COLD_START_WAIT)
    if result is None:
        return
    bench.note("relock", result)
    bench.check(bench.outputs.trim == plant_model.expected_trim(die),
                f"trim {bench.outputs.trim} after a bin change in the trim, the whole search "
                f"gives {plant_model.expected_trim(die)}")
    bench.check(bench.outputs.band_range == bench.plant.expected_setting(bench.outputs.trim),
                "band_range after a bin change in the trim is not the pick's")


@case
async def window_steps(bench):
    die = load("tt")
    if await bench.cold_start(die, 3) is None:
        return
    plant = bench.plant
    ring, vdd = plant.ring, die.vdd
    low, high = band_choice.WINDOW_CHECK
    for speed_bin, side in ((5, 1), (3, -1)):
        plant.set_scale(1.0)
        start = plant.cycle
        bench.dut.speed_bin.value = speed_bin
        closed = await bench.until(lambda outputs: outputs.fll_en and not outputs.hold,
                                   RELOCK_WAIT)
        if not bench.check(closed is not None, f"bin {speed_bin}: the FLL never closed"):
            continue
        searched = bench.outputs.band
        n = 13 + speed_bin

        # a move past the window's edge on the searched band, so the check must step
        edge = ring.frequency(bench.outputs.band_range, searched, (low if side > 0 else high) * vdd)
        scale = n * die.f_ref / edge * (1 + side * WINDOW_JUMP)
        plant.set_scale(scale)
        result = await bench.lock(speed_bin, start, COLD_START_WAIT, searched=False)
        if result is None:
            continue

        def actual(band, level):
            return ring.frequency(bench.outputs.band_range, band, level * vdd)

        choices = [band_choice.choose(actual, n * die.f_ref * (1 + relative), start=searched)
                   for relative in plant.handovers[-1].checked]
        rule = sorted({choice.band for choice in choices})
        bench.note("steps", {"bin": speed_bin, "scale": scale, "searched": searched,
                             "locked": bench.outputs.band, "rule": rule})
        bench.check(all(choice.steps for choice in choices),
                    f"bin {speed_bin}: a ring moved by {scale - 1:+.0%} asked for no window step, "
                    f"so the case tests nothing")
        bench.check(bench.outputs.band in rule,
                    f"bin {speed_bin}, ring moved by {scale - 1:+.0%} at the FLL's close: band "
                    f"{bench.outputs.band}, the window check from band {searched} gives {rule}")


@case
async def change_during_background(bench):
    die = load("tt")
    if await bench.cold_start(die, 2) is None:
        return
    committed = bench.outputs.trim
    for _ in range(2):
        read = await bench.until(lambda outputs: outputs.fll_strobe and outputs.trim_en,
                                 TRIM_WAIT)
        if not bench.check(read is not None, "no background trim read while locked"):
            return
        await bench.cycles(1)
    trial = bench.outputs.trim
    start = bench.plant.cycle
    bench.dut.speed_bin.value = 5
    await bench.until(lambda outputs: outputs.hold, RELOCK_WAIT)
    bench.check(bench.outputs.trim == committed and not bench.outputs.trim_en,
                f"a bin change in the background trim left code {bench.outputs.trim} on the "
                f"bank (trial {trial}), not the committed {committed}")
    result = await bench.lock(5, start, RELOCK_WAIT)
    if result is not None:
        bench.note("relock", result)
        bench.check(result["trim"] == committed,
                    f"trim {result['trim']} at lock after a discarded background search, "
                    f"not the committed {committed}")
