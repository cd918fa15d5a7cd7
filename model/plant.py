"""The analog side of the PLL as the control logic sees it, one reference cycle at a time."""

import math
import tomllib
from dataclasses import dataclass, field, fields
from pathlib import Path
from typing import NamedTuple

import numpy as np

from model import band_choice, pll_model

BANDS = 16
SETTINGS = 8
CODES = 64
TRIM_MIDDLE = 128
HOLD_LEVEL = 0.50
WINDOW_LEVELS = (0.40, 0.50, 0.60)
FLAG_THRESHOLD = 50e-12
SETTLED = 10e-12
SETTLED_CYCLES = 20
RESTART_PHASE = 0.5e-9
PICK_RATIOS = {0: band_choice.CHECK_RATIO, BANDS - 1: band_choice.PICK_RATIO}
APPARENT = 0.01
# the window check samples C1 through the synchroniser on two edges before the hand-over
CHECK_CYCLES = 8


class PlantError(ValueError):
    """The plant was asked for something its file does not describe, or its file is unusable."""


@dataclass(frozen=True)
class Die:
    corner: str
    vdd: float
    temp: float
    f_ref: float
    res_scale: float
    cap_scale: float
    levels: tuple
    settings: dict
    band15_mid: tuple
    band0_mid: tuple
    pump_gain: tuple
    r: float
    c1: float
    c2: float
    delay: float
    rate: float
    slew: float
    trim_step: float
    offset: float
    residue: float
    read_margin: float

    @property
    def period(self):
        return 1 / self.f_ref

    def lock_error(self, trim):
        return self.offset + self.trim_step * (trim - TRIM_MIDDLE)


def _table(data, key, kind=dict):
    value = data.get(key)
    if not isinstance(value, kind):
        raise PlantError(f"[{key}] is missing or is not a table")
    return value


def _number(table, key, where, positive=False, not_negative=False):
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise PlantError(f"{where}{key} is missing or is not a finite number")
    if positive and value <= 0:
        raise PlantError(f"{where}{key} must be positive, got {value}")
    if not_negative and value < 0:
        raise PlantError(f"{where}{key} must not be negative, got {value}")
    return float(value)


def _numbers(table, key, where, count):
    value = table.get(key)
    if not isinstance(value, list) or len(value) != count:
        raise PlantError(f"{where}{key} must be a list of {count} numbers")
    array = np.asarray(value, dtype=object)
    if any(isinstance(item, bool) or not isinstance(item, (int, float)) for item in array.flat):
        raise PlantError(f"{where}{key} holds something that is not a number")
    array = array.astype(float)
    if not np.all(np.isfinite(array)) or np.any(array <= 0):
        raise PlantError(f"{where}{key} must hold finite positive numbers")
    return tuple(array)


def parse(text, name="plant file"):
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise PlantError(f"{name}: {error}") from None
    try:
        return _die(data)
    except PlantError as error:
        raise PlantError(f"{name}: {error}") from None


def load(path):
    path = Path(path)
    if not path.is_file():
        raise PlantError(f"no plant file {path}")
    return parse(path.read_text(), str(path))


def _die(data):
    corner = data.get("corner")
    if not isinstance(corner, str) or not corner:
        raise PlantError("corner is missing")
    top = {key: _number(data, key, "", positive=True)
           for key in ("vdd", "f_ref", "res_scale", "cap_scale")}
    temp = _number(data, "temp", "")

    # ring
    ring = _table(data, "ring")
    levels = ring.get("levels")
    if not isinstance(levels, list) or len(levels) < 2:
        raise PlantError("ring.levels must list at least two tuning points")
    levels = _numbers(ring, "levels", "ring.", len(levels))
    if any(b <= a for a, b in zip(levels, levels[1:])) or levels[-1] > 1:
        raise PlantError("ring.levels must rise and stay within VDD")
    settings = {}
    for key, entry in _table(ring, "setting").items():
        if not key.isdigit() or not 0 <= int(key) < SETTINGS:
            raise PlantError(f"ring.setting.{key} is not a band_range setting")
        if not isinstance(entry, dict):
            raise PlantError(f"ring.setting.{key} is not a table")
        rows = entry.get("frequency")
        if not isinstance(rows, list) or len(rows) != BANDS:
            raise PlantError(f"ring.setting.{key}.frequency must have {BANDS} rows")
        table = np.array([_numbers({"row": row}, "row", f"ring.setting.{key}.frequency ",
                                   len(levels)) for row in rows])
        if np.any(np.diff(table, axis=1) <= 0):
            raise PlantError(f"ring.setting.{key}: a band's frequency does not rise with vctrl")
        settings[int(key)] = table
    if not settings:
        raise PlantError("ring.setting holds no measured setting")
    pick = _table(ring, "pick")
    band15_mid = _numbers(pick, "band15_mid", "ring.pick.", SETTINGS)
    band0_mid = _numbers(pick, "band0_mid", "ring.pick.", SETTINGS)

    pump_gain = _numbers(_table(data, "pump"), "gain", "pump.", CODES)

    loop = _table(data, "loop")
    filter_values = {key: _number(loop, key, "loop.", positive=True) for key in ("r", "c1", "c2")}
    delay = _number(loop, "delay", "loop.", not_negative=True)
    if delay >= 1 / top["f_ref"]:
        raise PlantError("loop.delay is not shorter than the reference period")

    fll = _table(data, "fll")
    fll_values = {key: _number(fll, key, "fll.", positive=True)
                  for key in ("rate", "slew", "trim_step")}
    fll_values["offset"] = _number(fll, "offset", "fll.")
    for key in ("residue", "read_margin"):
        fll_values[key] = _number(fll, key, "fll.", not_negative=True)

    return Die(corner=corner, temp=temp, levels=levels, settings=settings,
               band15_mid=band15_mid, band0_mid=band0_mid, pump_gain=pump_gain, delay=delay,
               **top, **filter_values, **fll_values)


def blend(cold, hot, share):
    """A die part way between two files of the same die, every figure linear in `share`."""
    if not 0 <= share <= 1:
        raise PlantError(f"blend share {share} is outside 0 to 1")
    common = set(cold.settings) & set(hot.settings)
    if cold.levels != hot.levels or not common:
        raise PlantError("the two plant files share no measured setting at the same levels")
    if cold.vdd != hot.vdd or cold.f_ref != hot.f_ref:
        raise PlantError("the two plant files differ in supply or reference")
    values = {}
    for item in fields(Die):
        a, b = getattr(cold, item.name), getattr(hot, item.name)
        if item.name in ("corner", "levels", "vdd", "f_ref"):
            values[item.name] = a
        elif item.name == "settings":
            values[item.name] = {key: (1 - share) * a[key] + share * b[key] for key in common}
        elif isinstance(a, tuple):
            values[item.name] = tuple((1 - share) * np.asarray(a) + share * np.asarray(b))
        else:
            values[item.name] = (1 - share) * a + share * b
    return Die(**values)


class Ring:
    """The ring's frequency from the die's table, scaled by a factor that the bench moves."""

    def __init__(self, die, scale=1.0):
        self.die = die
        self.scale = scale

    def _row(self, setting, band):
        if not 0 <= band < BANDS:
            raise PlantError(f"band {band} is not a band")
        if setting not in self.die.settings:
            raise PlantError(f"band_range setting {setting} was not measured")
        return self.die.settings[setting][band]

    def _volts(self):
        return np.asarray(self.die.levels) * self.die.vdd

    def _segment(self, vctrl):
        volts = self._volts()
        return int(np.clip(np.searchsorted(volts, vctrl, side="right") - 1, 0, len(volts) - 2))

    def frequency(self, setting, band, vctrl):
        if not 0 <= vctrl <= self.die.vdd or not math.isfinite(vctrl):
            raise PlantError(f"vctrl {vctrl} V is outside 0 to {self.die.vdd} V")
        row, volts = self._row(setting, band), self._volts()

        # linear between levels, the end segments carried on to the rails
        k = self._segment(vctrl)
        slope = (row[k + 1] - row[k]) / (volts[k + 1] - volts[k])
        value = self.scale * (row[k] + slope * (vctrl - volts[k]))
        if value <= 0:
            raise PlantError(f"setting {setting}, band {band}: no frequency at {vctrl:.3f} V")
        return float(value)

    def gain(self, setting, band, vctrl):
        row, volts = self._row(setting, band), self._volts()
        k = self._segment(vctrl)
        return float(self.scale * (row[k + 1] - row[k]) / (volts[k + 1] - volts[k]))

    def vctrl(self, setting, band, frequency):
        """The control voltage for a frequency, and whether the band can't reach it."""
        row, volts = self.scale * self._row(setting, band), self._volts()
        if row[0] <= frequency <= row[-1]:
            return float(np.interp(frequency, row, volts)), False

        # beyond the measured levels, along the end segment to the rail
        k = 0 if frequency < row[0] else len(row) - 2
        slope = (row[k + 1] - row[k]) / (volts[k + 1] - volts[k])
        vctrl = volts[k] + (frequency - row[k]) / slope
        if vctrl < 0:
            return 0.0, True
        if vctrl > self.die.vdd:
            return self.die.vdd, True
        return float(vctrl), False

    def pick_frequency(self, setting, band):
        """Band 0 or 15 at mid-supply: the table where measured, else the pick's own reads."""
        if setting in self.die.settings:
            return self.frequency(setting, band, HOLD_LEVEL * self.die.vdd)
        if not 0 <= setting < SETTINGS:
            raise PlantError(f"band_range setting {setting} is not a setting")
        if band not in PICK_RATIOS:
            raise PlantError(f"band_range setting {setting} was not measured at band {band}")
        table = self.die.band15_mid if band == BANDS - 1 else self.die.band0_mid
        return self.scale * table[setting]


@dataclass(frozen=True)
class Timing:
    search_settle: int = 10
    search_integrate: int = 18
    trim_settle: int = 8
    trim_integrate: int = 24
    band_fast: int = 7
    band_slow: int = 100


class Outputs(NamedTuple):
    band: int = 0
    band_range: int = 0
    hold: int = 1
    fll_en: int = 0
    fll_rst: int = 1
    trim_en: int = 0
    cp_en: int = 0
    div_rst: int = 1
    fll_div_rst: int = 0
    fll_strobe: int = 0
    band_fast: int = 0
    trim: int = TRIM_MIDDLE
    icp: int = 0
    n: int = 13
    dcc_code: int = 32
    lock: int = 0
    cal_err: int = 0


class Inputs(NamedTuple):
    fll_sign: int
    win: int
    early: int
    late: int
    duty_sign: int


@dataclass
class Read:
    start: int
    trim_en: int
    conditions: tuple
    settled: int
    fast: int


@dataclass
class Handover:
    cycle: int
    frequency_error: float
    lock_error: float
    band: int
    band_range: int
    n: int
    checked: tuple = ()


class PhaseLoop:
    """The sampled loop of pll_model.step_response, advanced one reference cycle a call."""

    def __init__(self, params, vctrl_step, phase_error):
        self.params = params
        self.loop = pll_model.Loop(params)
        period, delay, icp = params.period, params.delay, params.icp
        if abs(phase_error) >= period - delay:
            raise PlantError("starting phase error beyond the PFD's range")
        x = np.zeros(len(self.loop.b))
        x[:-1] = vctrl_step
        x[-1] = -phase_error
        if phase_error > 0:
            early = self.loop.advance(x, 0.0, min(delay, phase_error))
            early = self.loop.advance(early, icp, max(0.0, phase_error - delay))
            x[-1] -= early[-1] + phase_error
        self.x = x
        self.t = min(0.0, phase_error)
        self.k = 0

    def retune(self, params, shift):
        """A new gain or lock point; the filter keeps its voltages, now `shift` off the lock."""
        self.params = params
        self.loop = pll_model.Loop(params)
        self.x = self.x.copy()
        self.x[:-1] += shift

    def _run(self, stop, current):
        if stop > self.t:
            self.x = self.loop.advance(self.x, current, stop - self.t)
            self.t = stop

    def cycle(self):
        loop, period, delay, icp = self.loop, self.params.period, self.params.delay, self.params.icp
        edge = self.k * period
        feedback = loop.feedback_edge(self.t, self.x, 0.0, edge)
        if feedback < self.t - 1e-15:
            raise PlantError(f"cycle {self.k}: feedback edge inside the previous pump pulse")
        if feedback > edge + delay:
            self._run(edge + delay, 0.0)
            feedback = loop.feedback_edge(self.t, self.x, icp, edge)
        if feedback >= edge + period:
            raise PlantError(f"cycle {self.k}: phase error beyond one reference period")
        error = feedback - edge
        current = icp if feedback > edge else -icp
        self._run(min(edge, feedback) + delay, 0.0)
        self._run(max(edge, feedback) + delay, current)
        self.k += 1
        return error

    @property
    def c1(self):
        return float(self.x[0])


def expected_trim(die, bits=8):
    """The code that the sequencer's binary search ends on, where a read of 1 clears its bit."""
    code = 0
    for bit in reversed([1 << k for k in range(bits)]):
        if not trim_sign(die.lock_error(code | bit)):
            code |= bit
    return code


def window_bits(c1, vdd):
    low, middle, high = (level * vdd for level in WINDOW_LEVELS)
    return int(c1 < low) | int(c1 > middle) << 1 | int(c1 > high) << 2


def trim_sign(lock_error):
    return int(lock_error > 0)


def search_sign(relative_error, lock_error, margin):
    """1 when the ring must speed up; inside the margin the read goes the way that hurts."""
    right = int(relative_error < lock_error)
    return 1 - right if abs(relative_error - lock_error) < margin else right


def fll_move(error, target, rate, slew, period):
    """One reference cycle of the FLL's first-order settling under its slew limit."""
    distance = target - error
    knee = slew / rate
    slewing = max(0.0, (abs(distance) - knee) / slew)
    if slewing >= period:
        return error + math.copysign(slew * period, distance)
    distance = math.copysign(min(abs(distance), knee), distance)
    return target - distance * math.exp(-rate * (period - slewing))


@dataclass
class Plant:
    die: Die
    residue: float = 0.0
    timing: Timing = field(default_factory=Timing)

    def __post_init__(self):
        self.ring = Ring(self.die)
        self.cycle = 0
        self.vctrl = self.c1 = HOLD_LEVEL * self.die.vdd
        self.fll_sign = 0
        self.duty_sign = 0
        self.last = None
        self.read = None
        self.loop = None
        self.lock_point = None
        self.handovers = []
        self.errors = []
        self.faults = []
        self.repeats = {}
        self.fll_errors = []
        self.reads = []
        self.changed = -10**9
        self.trim_changed = -10**9
        self.restarted = -10**9
        self.strobed = -10**9
        self.fast = 0
        self.ramp = None

    # bench controls
    def step_frequency(self, share):
        self.ring.scale *= 1 + share

    def set_scale(self, scale):
        self.ring.scale = scale

    def move_temperature(self, cold, hot, cycles):
        """Ramp the die from `cold` to `hot` over `cycles` reference cycles."""
        if cycles < 1:
            raise PlantError("a temperature ramp needs at least one cycle")
        blend(cold, hot, 0.0)
        self.ramp = (cold, hot, self.cycle, cycles)

    def fault(self, message):
        """Each kind of fault once, at its first cycle, with a count of its repeats."""
        if message not in self.repeats:
            self.repeats[message] = 0
            self.faults.append((self.cycle, message))
        self.repeats[message] += 1

    def fault_lines(self):
        lines = []
        for cycle, message in self.faults:
            more = self.repeats[message] - 1
            lines.append(f"cycle {cycle}: {message}" + (f" ({more} more)" if more else ""))
        return lines

    # one reference cycle
    def step(self, outputs):
        outputs = Outputs(*(int(value) for value in outputs))
        self._temperature()
        self._track(outputs)
        try:
            error = self._analog(outputs)
            self._reads(outputs)
        except PlantError as error_message:
            self.fault(str(error_message))
            self.loop = None
            error = math.nan
        self.errors.append(error)
        self.last = outputs
        self.cycle += 1
        early = int(math.isfinite(error) and error < -FLAG_THRESHOLD)
        late = int(math.isfinite(error) and error > FLAG_THRESHOLD)
        return Inputs(self.fll_sign, window_bits(self.c1, self.die.vdd), early, late,
                      self.duty_sign)

    def _temperature(self):
        if self.ramp is None:
            return
        cold, hot, start, cycles = self.ramp
        share = min(1.0, (self.cycle - start) / cycles)
        self.die = blend(cold, hot, share)
        self.ring.die = self.die
        if share >= 1:
            self.ramp = None

    def _track(self, outputs):
        last = self.last
        if last is None or (outputs.band, outputs.band_range) != (last.band, last.band_range):
            self.changed = self.cycle
            self.fast = 0
        self.fast += outputs.band_fast
        if last is None or (outputs.trim, outputs.trim_en) != (last.trim, last.trim_en):
            self.trim_changed = self.cycle
        if outputs.fll_div_rst:
            self.restarted = self.cycle
        if not 13 <= outputs.n <= 20:
            self.fault(f"division ratio {outputs.n} outside 13 to 20")

    # vctrl, C1 and the PLL
    def _analog(self, outputs):
        mid = HOLD_LEVEL * self.die.vdd
        pll = (outputs.cp_en and not outputs.div_rst and not outputs.hold
               and not outputs.fll_en)
        if not pll and self.loop is not None:
            self.vctrl = self.lock_point + self.loop.loop.vctrl(self.loop.x, 0.0)
            self.c1 = self.lock_point + self.loop.c1
            self.loop = None
        if outputs.hold:
            self.vctrl = self.c1 = mid
            return math.nan
        if outputs.fll_en:
            if outputs.fll_rst:
                self.vctrl = self.c1 = mid
            else:
                self._fll(outputs)
            return math.nan
        if not pll:
            return math.nan
        if self.loop is None:
            self._handover(outputs)
            return math.nan
        self._retune(outputs)
        error = self.loop.cycle()
        self.c1 = self.lock_point + self.loop.c1
        self.vctrl = self.lock_point + self.loop.loop.vctrl(self.loop.x, 0.0)
        return error

    def _relative(self, outputs, vctrl):
        frequency = self.ring.frequency(outputs.band_range, outputs.band, vctrl)
        return frequency / (outputs.n * self.die.f_ref) - 1

    def _fll(self, outputs):
        die = self.die
        error = self._relative(outputs, self.vctrl)
        target = die.lock_error(outputs.trim) + self.residue
        moved = fll_move(error, target, die.rate, die.slew, die.period)
        self.vctrl, _ = self.ring.vctrl(outputs.band_range, outputs.band,
                                        (1 + moved) * outputs.n * die.f_ref)
        self.c1 = self.vctrl
        self.fll_errors = (self.fll_errors + [self._relative(outputs, self.vctrl)])[-CHECK_CYCLES:]

    def _params(self, outputs, kvco):
        die = self.die
        if not 0 <= outputs.icp < CODES:
            raise PlantError(f"pump code {outputs.icp} is not a code")
        return pll_model.LoopParams(n=outputs.n, icp=die.pump_gain[outputs.icp], kvco=kvco,
                                    f_ref=die.f_ref, r_nominal=die.r, c1_nominal=die.c1,
                                    c2_nominal=die.c2, res_scale=die.res_scale,
                                    cap_scale=die.cap_scale, delay=die.delay)

    def _linear(self, outputs):
        target = outputs.n * self.die.f_ref
        point, out = self.ring.vctrl(outputs.band_range, outputs.band, target)
        if out:
            raise PlantError(f"band {outputs.band} on setting {outputs.band_range} can't reach "
                             f"{target / 1e9:.4f} GHz")
        kvco = self.ring.gain(outputs.band_range, outputs.band, point)
        return point, self._params(outputs, kvco)

    def _handover(self, outputs):
        error = self._relative(outputs, self.vctrl)
        checked = (min(self.fll_errors), max(self.fll_errors)) if self.fll_errors else (error,)
        self.handovers.append(Handover(self.cycle, error, self.die.lock_error(outputs.trim),
                                       outputs.band, outputs.band_range, outputs.n, checked))
        self.fll_errors = []
        point, params = self._linear(outputs)
        self.lock_point = point
        self.loop = PhaseLoop(params, pll_model.frequency_to_vctrl(params, error),
                              RESTART_PHASE)

    def _retune(self, outputs):
        point, params = self._linear(outputs)
        if params != self.loop.params or point != self.lock_point:
            self.loop.retune(params, self.lock_point - point)
            self.lock_point = point

    # the FLL's sign reads
    def _reads(self, outputs):
        last = self.last
        conditions = (outputs.band, outputs.band_range, outputs.n, outputs.trim, outputs.trim_en)
        released = (last is not None and last.fll_rst and not outputs.fll_rst
                    and not outputs.fll_en)
        if released:
            settled = self.cycle - (self.trim_changed if outputs.trim_en else self.changed)
            self.read = Read(self.cycle, outputs.trim_en, conditions, settled, self.fast)
            if not outputs.trim_en and self.restarted < max(self.changed, self.strobed):
                self.fault("a search read without a restart of the FLL's divide-by-two stages")
        elif self.read is not None:
            if outputs.fll_rst and not outputs.fll_strobe:
                self.read = None
            elif conditions != self.read.conditions:
                self.fault(f"a read's band, range, ratio, trim or trim_en moved from "
                           f"{self.read.conditions} to {conditions} during its integration")
                self.read = None
            elif outputs.trim_en and (outputs.div_rst > last.div_rst
                                      or outputs.fll_div_rst > last.fll_div_rst):
                self.fault("a trim read restarted the divider")
        if not outputs.fll_strobe:
            return
        if self.read is None:
            self.fault("fll_strobe with no read in progress")
            return
        self._latch(outputs, self.read)
        self.read = None
        self.strobed = self.cycle

    def _latch(self, outputs, read):
        die, timing = self.die, self.timing
        integration = self.cycle - read.start
        lock_error = die.lock_error(outputs.trim)
        if read.trim_en:
            if read.settled < timing.trim_settle or integration < timing.trim_integrate:
                self.fault(f"trim read of {read.settled} + {integration} cycles, short of "
                           f"{timing.trim_settle} + {timing.trim_integrate}")
            self.fll_sign = trim_sign(lock_error)
            self.reads.append(("trim", outputs.trim, self.fll_sign))
            return
        if read.settled < timing.search_settle or integration < timing.search_integrate:
            self.fault(f"search read of {read.settled} + {integration} cycles, short of "
                       f"{timing.search_settle} + {timing.search_integrate}")
        if read.fast < timing.band_fast and read.settled < timing.band_slow:
            self.fault(f"search read {read.settled} cycles after a band change with band_fast "
                       f"high for {read.fast}")
        mid = HOLD_LEVEL * die.vdd
        if PICK_RATIOS.get(outputs.band) == outputs.n:
            frequency = self.ring.pick_frequency(outputs.band_range, outputs.band)
        else:
            frequency = self.ring.frequency(outputs.band_range, outputs.band, mid)
        relative = frequency / (outputs.n * die.f_ref) - 1
        self.fll_sign = search_sign(relative, lock_error, die.read_margin)
        self.reads.append(("search", (outputs.band_range, outputs.band, outputs.n), self.fll_sign))

    # what the sequencer's rules give on this die
    def apparent(self, frequency, n, trim):
        """A frequency on the side of n x f_ref that a search read reports, margin included."""
        die = self.die
        relative = frequency / (n * die.f_ref) - 1
        slow = search_sign(relative, die.lock_error(trim), die.read_margin)
        return n * die.f_ref * (1 - APPARENT if slow else 1 + APPARENT)

    def expected_setting(self, trim):
        def read(setting, band, level):
            n = PICK_RATIOS[band]
            return self.apparent(self.ring.pick_frequency(setting, band), n, trim)

        return band_choice.pick_range(read).setting

    def allowed_bands(self, setting, speed_bin, trim, relative=None):
        """Bands that the search and window check may end on: the rule's, and its neighbour where a
        read inside the margin turns the search. The check sees the FLL at `relative`, its settled
        error unless given."""
        die, ring = self.die, self.ring
        n = 13 + speed_bin
        if relative is None:
            relative = die.lock_error(trim) + self.residue

        def actual(band, level):
            return ring.frequency(setting, band, level * die.vdd)

        def doubtful(band):
            read = actual(band, HOLD_LEVEL) / (n * die.f_ref) - 1
            return abs(read - die.lock_error(trim)) < die.read_margin

        # the decision sits at the lock error
        found = band_choice.search(lambda band, level: actual(band, level)
                                   / (1 + die.lock_error(trim)), n * die.f_ref)
        starts = {found}
        if doubtful(found) and found > 0:
            starts.add(found - 1)
        if found + 1 < BANDS and doubtful(found + 1):
            starts.add(found + 1)
        target = n * die.f_ref * (1 + relative)
        return {band_choice.choose(actual, target, start=start).band for start in starts}

    # relock time
    def settled_after(self, start, threshold=SETTLED, hold=SETTLED_CYCLES):
        """Cycles from `start` until the phase error stays under the threshold, or None."""
        errors = np.asarray(self.errors[start:], dtype=float)
        outside = np.nonzero(~(np.abs(errors) < threshold))[0]
        first = outside[-1] + 1 if outside.size else 0
        if errors.size - first < hold:
            return None
        return int(first)


def cycles_to_us(cycles, f_ref=250e6):
    return cycles / f_ref * 1e6
