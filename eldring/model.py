"""Sampled z-domain model of the eldring loop, one step per reference cycle."""

import json
import math
from dataclasses import MISSING, dataclass, fields, replace
from pathlib import Path
from typing import NamedTuple

import numpy as np

from eldring import cosim
from eldring.trim_tables import CENTRE as TRIM_CENTRE, OFFSET as START_OFFSET, RATIO as SLOPE_RATIO

BANDS = 16
CODES = 256
PUMP_CODES = 8
RATIO = 16
FRACTION_BITS = cosim.FRACTION_BITS
FULL_SCALE = cosim.FULL_SCALE
GEAR_STEPS = (2048, 256, 32, 4, 2, 1)
ENTRY_TRACKING_GEAR = 3
ENTRY_TRACKING_CYCLES = 256
TRACKING_GEAR = 4
LOW_PUMP_TRACKING_GEAR = 5
TRIM_LOW_CODE = 16
TRIM_HIGH_CODE = 240
TRIM_CYCLES = 128
SEARCH_CYCLES = 32
SEARCH_CODE = 128
REFERENCES = (225e6, 250e6, 275e6)
REFERENCE_STEP = 0.5e6
NOISE_SCALES = (0.5, 1.0)
SLOPE_SPAN = 4
TABLE_INDEX_SHIFT = 3
SLOPE_SCALE = 128
SLOPE_BITS = 8
OFFSET_BITS = 6
TRIM_LIMITS = (-7, 7)
SEARCH_TARGET = 64
RUN_LIMIT = 512
# square root of 1.12 to eight digits, for pump bounds midway between steps
HALF_STEP = (10583005, 10000000)
BANG_BANG_GAIN = math.sqrt(2 / math.pi)

# oscillator-referred terms of the architecture's jitter budget at tt, ps rms over 10 kHz to 100 MHz
# (ring devices; tail source, dac and vtoi current noise; loop resistor)
JITTER_BUDGET = (1.5e-12, 1.5e-12, 1.2e-12)


@dataclass
class Parameters:
    corner: str
    table: np.ndarray
    dac_current: np.ndarray
    vtoi_gm: float
    pump_current: np.ndarray
    resistor: float
    bbpd_offset: float
    noise: float
    drift_per_kelvin: float
    temperature: float
    fref: float = 250e6
    ratio: int = RATIO
    generated_by: str = ""

    def __post_init__(self):
        self.table = np.array(self.table, dtype=float)
        self.dac_current = np.array(self.dac_current, dtype=float)
        self.pump_current = np.array(self.pump_current, dtype=float)
        for name in ("vtoi_gm", "resistor", "bbpd_offset", "noise", "drift_per_kelvin", "temperature", "fref"):
            setattr(self, name, float(getattr(self, name)))
        self.validate()

    def validate(self):
        if self.table.shape != (BANDS, CODES):
            raise ValueError(f"oscillator table has shape {self.table.shape}, not ({BANDS}, {CODES})")
        if self.dac_current.shape != (CODES,):
            raise ValueError(f"dac current has shape {self.dac_current.shape}, not ({CODES},)")
        if self.pump_current.shape != (PUMP_CODES,):
            raise ValueError(f"pump current has shape {self.pump_current.shape}, not ({PUMP_CODES},)")
        for name in ("dac_current", "pump_current"):
            if not np.all(np.isfinite(getattr(self, name))):
                raise ValueError(f"{name} holds a value that is not finite")

        # a band that a bench did not measure is a row of NaN, and using it raises
        measured = np.all(np.isfinite(self.table), axis=1)
        if not np.all(measured | np.all(np.isnan(self.table), axis=1)):
            raise ValueError("oscillator table holds a band that is only partly finite")
        if not np.any(measured):
            raise ValueError("oscillator table holds no measured band")
        self.bands = [int(band) for band in np.nonzero(measured)[0]]
        rows = self.table[self.bands]
        if np.any(rows <= 0):
            raise ValueError("oscillator table holds a frequency that is not positive")
        if np.any(np.diff(rows, axis=1) < 0):
            raise ValueError("oscillator table falls with code in some band")
        # the dac's own level shift is drawn from the tail, so code 0 can be below zero
        if np.any(np.diff(self.dac_current) <= 0):
            raise ValueError("dac current does not rise with code")
        if np.any(self.pump_current <= 0):
            raise ValueError("pump current is not positive")
        for name in ("vtoi_gm", "resistor", "fref"):
            value = getattr(self, name)
            if not (math.isfinite(value) and value > 0):
                raise ValueError(f"{name} is {value}, not a positive number")
        for name in ("bbpd_offset", "drift_per_kelvin", "temperature"):
            if not math.isfinite(getattr(self, name)):
                raise ValueError(f"{name} is not finite")
        if not (math.isfinite(self.noise) and self.noise >= 0):
            raise ValueError(f"noise is {self.noise}, not a non-negative number")
        if int(self.ratio) != self.ratio or self.ratio <= 0 or self.ratio % 8:
            raise ValueError(f"divide ratio {self.ratio} is not a positive multiple of 8")
        self.ratio = int(self.ratio)

    def check_band(self, band):
        if band not in self.bands:
            raise ValueError(f"band {band} was not measured or does not exist")
        return int(band)

    def to_json(self, path):
        record = {
            "generated_by": self.generated_by,
            "corner": self.corner,
            "table": [[None if math.isnan(value) else value for value in row] for row in self.table.tolist()],
            "dac_current": self.dac_current.tolist(),
            "vtoi_gm": self.vtoi_gm,
            "pump_current": self.pump_current.tolist(),
            "resistor": self.resistor,
            "bbpd_offset": self.bbpd_offset,
            "noise": self.noise,
            "drift_per_kelvin": self.drift_per_kelvin,
            "temperature": self.temperature,
            "fref": self.fref,
            "ratio": self.ratio,
        }
        Path(path).write_text(json.dumps(record, indent=1) + "\n")

    @classmethod
    def from_json(cls, path):
        try:
            record = json.loads(Path(path).read_text())
        except json.JSONDecodeError as error:
            raise ValueError(f"{path} is not JSON: {error}") from error
        if not isinstance(record, dict):
            raise ValueError(f"{path} does not hold one parameter set")
        unknown = set(record) - {item.name for item in fields(cls)}
        if unknown:
            raise ValueError(f"{path} has unknown fields {sorted(unknown)}")
        missing = {item.name for item in fields(cls) if item.default is MISSING} - set(record)
        if missing:
            raise ValueError(f"{path} lacks fields {sorted(missing)}")
        return cls(**record)

    def drift(self, temperature):
        return 1.0 + self.drift_per_kelvin * (temperature - self.temperature)


def budget_noise(alpha_value):
    """Per-cycle oscillator jitter that gives the budget's oscillator-referred rms phase error.

    A budget figure, not an estimate: the proportional loop holds a random walk of rms w per cycle
    at w / sqrt(2 alpha - alpha^2).
    """
    total = math.sqrt(sum(term ** 2 for term in JITTER_BUDGET))
    return total * math.sqrt(2 * alpha_value - alpha_value ** 2)


# local gains

def _slopes(values, span=SLOPE_SPAN):
    """Difference over +-span codes, shrunk at the ends, per code along the last axis."""
    codes = np.arange(CODES)
    upper = np.minimum(codes + span, CODES - 1)
    lower = np.maximum(codes - span, 0)
    return values[..., upper] - values[..., lower]


def tuning_gain(parameters):
    """(16, 256) dF/dI_tail in Hz/A, the table's local slope over the dac's, each over a few codes.

    Both slopes are taken over the same codes so that a unary carry, present in both, mostly cancels.
    """
    return _slopes(parameters.table) / _slopes(parameters.dac_current)


def hz_per_lsb(parameters, band, code):
    """Table slope over a few codes around code, Hz per LSB."""
    band = parameters.check_band(band)
    slope = _slopes(parameters.table[band]) / (_slopes(np.arange(CODES, dtype=float)))
    return float(np.interp(code, np.arange(CODES), slope))


def frequency_at(parameters, band, code):
    band = parameters.check_band(band)
    return float(np.interp(code, np.arange(CODES), parameters.table[band]))


def alpha(parameters, band, code, pump):
    """Proportional gain per reference cycle: the fraction of a phase error removed in one cycle."""
    band = parameters.check_band(band)
    if not 0 <= pump < PUMP_CODES:
        raise ValueError(f"pump code {pump} is out of range")
    gain = float(np.interp(code, np.arange(CODES), tuning_gain(parameters)[band]))
    current = float(parameters.pump_current[pump])
    return gain * parameters.vtoi_gm * current * parameters.resistor / frequency_at(parameters, band, code)


def proportional_lag(parameters, band, code, pump, fref):
    """Divided edge against the reference edge, in divider periods, where the proportional path alone holds code.

    The pfd pairs edges over a whole period but the bbpd takes the nearest divided edge, so past half
    a period the bbpd's decisions take the wrong sign and the integral path runs the code away. The
    loop then false-locks where the pump holds dn or up for the whole period.
    """
    step = frequency_at(parameters, band, code) / (fref * parameters.ratio) - 1
    return -step / alpha(parameters, band, code, pump)


def anchored(parameters, band, code, frequency):
    """Parameters with every band's frequencies scaled so that band runs at frequency at the fractional code."""
    return replace(parameters, table=parameters.table * (frequency / frequency_at(parameters, band, code)))


def lock_code(parameters, band, target, temperature=None):
    """Fractional code at which band runs at target, or None when target is outside its reach."""
    band = parameters.check_band(band)
    scale = 1.0 if temperature is None else parameters.drift(temperature)
    frequencies = parameters.table[band] * scale
    if not frequencies[0] <= target <= frequencies[-1]:
        return None
    return float(np.interp(target, frequencies, np.arange(CODES)))


# gain trim and start code

def round_ratio(numerator, denominator):
    """numerator / denominator rounded half up, in integers."""
    if denominator <= 0:
        raise ValueError("denominator must be positive")
    return (2 * numerator + denominator) // (2 * denominator)


def scaled_centre(centre, power):
    """round(centre * 1.12^power), half up, in integers."""
    if power >= 0:
        return round_ratio(centre * 112 ** power, 100 ** power)
    return round_ratio(centre * 100 ** -power, 112 ** -power)


def _check_counts(*values):
    for value in values:
        if int(value) != value:
            raise ValueError(f"count {value} is not an integer")


def slope_ratio(start):
    """Entry of the trim's slope table for a start code, in units of 1/SLOPE_SCALE."""
    if not 0 <= start < CODES or int(start) != start:
        raise ValueError(f"start code {start} is out of range")
    return SLOPE_RATIO[int(start) >> TABLE_INDEX_SHIFT]


def scaled_difference(count_difference, start):
    """Count difference scaled by the slope table at the start code, in units of 1/SLOPE_SCALE."""
    _check_counts(count_difference)
    return count_difference * slope_ratio(start)


def pump_bound(centre, power):
    """round(SLOPE_SCALE * centre * 1.12^(power + 1/2)), half up, in integers."""
    numerator, denominator = SLOPE_SCALE * centre * HALF_STEP[0], HALF_STEP[1]
    if power >= 0:
        return round_ratio(numerator * 112 ** power, denominator * 100 ** power)
    return round_ratio(numerator * 100 ** -power, denominator * 112 ** -power)


def _check_centre(centre):
    _check_counts(centre)
    if centre <= 0:
        raise ValueError(f"trim centre {centre} is not positive")


def pump_code_for(count_difference, centre=TRIM_CENTRE, *, start):
    """Pump code nearest the step that brings the scaled difference to the centre.

    Each pump step is 1.12, so code 4 serves scaled differences within a half step of the centre
    and each code above it one step less.
    """
    _check_centre(centre)
    scaled = scaled_difference(count_difference, start)
    return sum(1 for j in range(1, PUMP_CODES) if scaled <= pump_bound(centre, 4 - j))


def trim_limits(centre=TRIM_CENTRE):
    """Lowest and highest scaled difference that the trim accepts, in units of 1/SLOPE_SCALE."""
    _check_centre(centre)
    return tuple(scaled_centre(SLOPE_SCALE * centre, power) for power in TRIM_LIMITS)


def trim_in_range(count_difference, centre=TRIM_CENTRE, *, start):
    low, high = trim_limits(centre)
    return low <= scaled_difference(count_difference, start) <= high


def unclamped_start_code(count_low, count_difference):
    """Code where the count reaches the target, interpolated in the square of the count.

    The ring's frequency goes roughly as the square root of its tail current, so the square of the
    count lies nearer a straight line in code than the count itself does.
    """
    _check_counts(count_low, count_difference)
    if count_difference <= 0:
        raise ValueError(f"count difference {count_difference} is not positive")
    target = TRIM_CYCLES * RATIO // 8
    count_high = count_low + count_difference
    return TRIM_LOW_CODE + round_ratio((target ** 2 - count_low ** 2) * (TRIM_HIGH_CODE - TRIM_LOW_CODE),
                                       count_high ** 2 - count_low ** 2)


def interpolated_start_code(count_low, count_difference):
    return min(max(unclamped_start_code(count_low, count_difference), 0), CODES - 1)


def offset_code(code, offset):
    return min(max(code + offset, 0), CODES - 1)


def start_code(count_low, count_difference):
    """Interpolated code moved by the trim's offset table towards where the lock code lies.

    The tuning curve bends more than the square law assumes, so the interpolated code sits up to about
    30 codes from the lock code, mostly above it. The offset table removes the part that every band
    shares.
    """
    interpolated = interpolated_start_code(count_low, count_difference)
    return offset_code(interpolated, START_OFFSET[interpolated >> TABLE_INDEX_SHIFT])


def calibration_fails(count_low, count_high, centre=TRIM_CENTRE):
    """cal_fail of the gain trim: a start code beyond the dac, or a scaled difference outside the range."""
    _check_counts(count_low, count_high)
    difference = count_high - count_low
    if difference <= 0:
        return True
    if not 0 <= unclamped_start_code(count_low, difference) <= CODES - 1:
        return True
    return not trim_in_range(difference, centre, start=start_code(count_low, difference))


def window_count(frequency, fref, cycles, divide=8):
    """div8 edges in a window of reference cycles, truncated as a counter truncates."""
    return math.floor(frequency * cycles / (divide * fref))


# accumulator

class Accumulator:
    """Bit-true copy of rtl/accumulator.sv, one update per falling edge of ref_clk."""

    def __init__(self, code=128.0, residue=0.0):
        self.load(code, residue)

    def load(self, code, residue=0.0):
        self.value, self.residue = cosim.to_counts(code, residue)
        self.code = self._truncate(self.value)
        return self.code

    def load_counts(self, value, residue):
        if not (0 <= value <= FULL_SCALE and 0 <= residue < 1 << FRACTION_BITS):
            raise ValueError(f"accumulator state {value}, {residue} is out of range")
        self.value, self.residue = int(value), int(residue)
        self.code = self._truncate(self.value)
        return self.code

    def _truncate(self, value):
        total = value + self.residue
        self.residue = total & ((1 << FRACTION_BITS) - 1)
        return min(total >> FRACTION_BITS, CODES - 1)

    def update(self, late, gear, hold=False):
        check_gear(gear)
        if not hold:
            step = GEAR_STEPS[gear]
            self.value = min(self.value + step, FULL_SCALE) if late else max(self.value - step, 0)
        self.code = self._truncate(self.value)
        return self.code

    @property
    def fractional_code(self):
        return self.value / (1 << FRACTION_BITS)

    def copy(self):
        twin = Accumulator.__new__(Accumulator)
        twin.value, twin.residue, twin.code = self.value, self.residue, self.code
        return twin


def check_gear(gear):
    if gear not in range(len(GEAR_STEPS)):
        raise ValueError(f"gear {gear} is not 0 to {len(GEAR_STEPS) - 1}")


def tracking_gear(pump):
    """Gear that the sequencer tracks in after the trim chose pump, once ENTRY_TRACKING_CYCLES have
    passed in ENTRY_TRACKING_GEAR.

    The integral gain follows the dac's gain per LSB, which is highest where the trim chose pump code 0,
    so that code tracks in steps of 2^-12 LSB and every other in steps of 2^-11.
    """
    if not 0 <= pump < PUMP_CODES:
        raise ValueError(f"pump code {pump} is out of range")
    return LOW_PUMP_TRACKING_GEAR if pump == 0 else TRACKING_GEAR


def replay(preset, decisions, gear, first_gear=None, first_decisions=0, residue=0.0):
    """Accumulator after the decisions given from its preset, and the code after each decision.

    The first first_decisions decisions use first_gear when it is given, as the d_cosim wrapper does.
    """
    accumulator = Accumulator(preset, residue)
    codes = []
    for index, late in enumerate(decisions):
        taken = first_gear if first_gear is not None and index < first_decisions else gear
        codes.append(accumulator.update(bool(late), taken))
    return accumulator, codes


# plant

class Cycle(NamedTuple):
    error: float | None
    late: bool | None
    div8_edges: list
    div16_edges: list
    frequency: float


class Plant:
    """Oscillator, divider, proportional path and BBPD, advanced one reference period per step.

    The phase is kept in oscillator cycles counted by the divider, so div8 rises at every multiple of
    8 and div16 at every multiple of 16. start_phase is the divider's count at the first reference edge.
    The code passed to a step holds for the whole period from its reference edge unless after gives
    the code from the falling edge of ref_clk on, where the RTL changes it.
    """

    def __init__(self, parameters, fref=None, seed=0, start_phase=0.0, temperature=None):
        self.parameters = parameters
        self.fref = parameters.fref if fref is None else float(fref)
        self.period = 1.0 / self.fref
        self.ratio = parameters.ratio
        self.temperature = parameters.temperature if temperature is None else float(temperature)
        self.random = np.random.default_rng(seed)
        self.table = parameters.table
        self.bands = set(parameters.bands)
        self.kick_gain = tuning_gain(parameters) * parameters.vtoi_gm * parameters.resistor
        self.pump_current = parameters.pump_current.tolist()
        self.phase = float(start_phase)
        self.pair = None
        self._start_counters()
        self.previous_frequency = None
        self.running = True

    def _start_counters(self):
        # an edge exactly at the first reference edge is reported at time zero
        self.last8 = math.ceil(self.phase / 8) - 1

    def _frequency(self, band, code):
        return float(self.table[band, code]) * self.parameters.drift(self.temperature)

    def _rebase(self):
        shift = self.ratio * math.floor(self.phase / self.ratio)
        if shift:
            self.phase -= shift
            self.last8 -= shift // 8
            if self.pair is not None:
                self.pair -= shift

    def _pair_error(self, frequency, period):
        """Time from the reference edge to its paired divider edge, as a tristate PFD pairs them."""
        if self.pair is None:
            self.pair = self.ratio * round(self.phase / self.ratio)
        lag = self.pair - self.phase

        # divider edges that came a period or more ahead are absorbed while the pfd holds dn
        while lag < 0 and -self._lag_time(lag, frequency) >= period:
            self.pair += self.ratio
            lag += self.ratio
        return self._lag_time(lag, frequency)

    def _lag_time(self, lag, frequency):
        # an early edge came in the last period, at the last period's frequency
        if lag >= 0 or self.previous_frequency is None:
            return lag / frequency
        return lag / self.previous_frequency

    def step(self, band, code, pump, cp_on=True, reference=True, running=True, temperature=None,
             period=None, after=None):
        """One reference period from this reference edge to the next.

        period overrides the time to the next reference edge (a reference step). after, when given,
        is called with this edge's decision and returns the code from the falling edge of ref_clk on.
        """
        if temperature is not None:
            self.temperature = float(temperature)
        band, code, pump = int(band), int(code), int(pump)
        if not (band in self.bands and 0 <= code < CODES and 0 <= pump < PUMP_CODES):
            raise ValueError(f"band {band} is not measured, or code {code} or pump {pump} is out of range")
        period = self.period if period is None else float(period)

        # power-down stops the ring and the divider
        if not running:
            self.running = False
            self.pair = None
            self.previous_frequency = None
            return Cycle(None, True if reference else None, [], [], 0.0)
        if not self.running:
            self.running = True
            self.phase = float(self.random.uniform(0, self.ratio))
            self._start_counters()

        # pfd pulse and bbpd decision at this reference edge
        frequency = self._frequency(band, code)
        kick = 0.0
        kick_at = 0.0
        error = None
        late = None
        if reference:
            error = self._pair_error(frequency, period)
            nearest = self._lag_time(self.ratio * round(self.phase / self.ratio) - self.phase, frequency)
            late = bool(nearest - self.parameters.bbpd_offset > 0)
            if cp_on:
                pumped = min(max(error, -period), period)
                kick = float(self.kick_gain[band, code]) * self.parameters.drift(self.temperature) \
                    * self.pump_current[pump] * pumped
                kick_at = min(max(error, 0.0), period)
            if error < period:
                self.pair += self.ratio
        else:
            self.pair = None
        second = frequency
        if after is not None:
            code_after = int(after(late))
            if not 0 <= code_after < CODES:
                raise ValueError(f"code {code_after} is out of range")
            second = self._frequency(band, code_after)

        # phase along the period, the kick as a step at the end of the pump pulse
        div8, div16 = [], []
        start = self.phase
        phase = start
        time = 0.0
        now = frequency
        for moment, kind in sorted([(kick_at, 0), (period / 2, 1)]):
            moment = min(moment, period)
            if moment > time:
                self._edges(phase, phase + now * (moment - time), time, now, div8, div16)
                phase += now * (moment - time)
                time = moment
            if kind == 0:
                if kick > 0:
                    self._edges(phase, phase + kick, time, math.inf, div8, div16)
                phase += kick
            else:
                now = second
        self._edges(phase, phase + now * (period - time), time, now, div8, div16, closed=False)
        phase += now * (period - time)

        # oscillator's own jitter accumulates in its phase
        if self.parameters.noise:
            phase += float(self.random.normal(0.0, self.parameters.noise)) * now
        self.phase = phase
        self.previous_frequency = now
        self._rebase()
        return Cycle(error, late, div8, div16, (phase - start) / period)

    def _edges(self, begin, finish, time, frequency, div8, div16, closed=True):
        """Rising edges where the phase first passes a multiple of 8 or 16 between begin and finish.

        An edge exactly at the next reference edge belongs to the next period, so the last segment
        is open at its end.
        """
        while (self.last8 + 1) * 8 < finish or closed and (self.last8 + 1) * 8 == finish:
            self.last8 += 1
            crossing = self.last8 * 8
            div8.append(time + max(crossing - begin, 0.0) / frequency)
            if crossing % self.ratio == 0:
                div16.append(div8[-1])


# linearised sampled loop

class Loop(NamedTuple):
    bandwidth: float
    peaking: float
    sigma: float


@dataclass
class Operating:
    """Linearised loop at one band, code, pump and reference."""
    fref: float
    frequency: float
    alpha: float
    seconds_per_lsb: float
    step_lsb: float
    carry_hz: float
    fraction: int
    noise: float
    sigma: float = math.nan
    integral: float = math.nan

    @property
    def period(self):
        return 1.0 / self.fref


def characteristic(alpha_value, integral):
    """Denominator of every closed-loop transfer, (z-1)^2 + alpha (z-1) + integral (z+1)/2.

    The code moves at the falling edge of ref_clk, half a cycle after the decision, so the integral
    path acts on the next edge as a trapezoid.
    """
    return np.array([1.0, alpha_value + integral / 2 - 2.0, 1.0 - alpha_value + integral / 2])


def jitter_transfer(alpha_value, integral, period):
    """Reference to divider-edge transfer H(z) of the sampled loop (python-control, dt = period)."""
    import control

    numerator = [alpha_value + integral / 2, integral / 2 - alpha_value]
    return control.tf(numerator, characteristic(alpha_value, integral), period)


def stable(denominator):
    return bool(np.all(np.abs(np.roots(denominator)) < 1.0))


def h2_squared(numerator, denominator):
    """Sum of the squared impulse response of a stable numerator / denominator in z (monic, order 2)."""
    from scipy import linalg

    numerator = np.concatenate([np.zeros(3 - len(numerator)), np.asarray(numerator, dtype=float)])
    direct = numerator[0]
    rest = numerator[1:] - direct * denominator[1:]
    state = np.array([[-denominator[1], -denominator[2]], [1.0, 0.0]])
    gramian = linalg.solve_discrete_lyapunov(state, np.array([[1.0, 0.0], [0.0, 0.0]]))
    return float(rest @ gramian @ rest + direct ** 2)


def bandwidth(system):
    """Lowest frequency at which |H| falls to -3 dB, Hz."""
    from scipy import optimize

    period = system.dt
    nyquist = math.pi / period
    omega = np.logspace(math.log10(nyquist) - 6, math.log10(nyquist), 3000)
    magnitude = np.abs(system(np.exp(1j * omega * period)))
    below = np.nonzero(magnitude < 1 / math.sqrt(2))[0]
    if below.size == 0 or below[0] == 0:
        raise ValueError("the loop has no -3 dB point between dc and half the reference")
    index = below[0]
    crossing = optimize.brentq(lambda w: abs(system(np.exp(1j * w * period))) - 1 / math.sqrt(2),
                               omega[index - 1], omega[index], xtol=1e-9 * omega[index])
    return crossing / (2 * math.pi)


def peaking(system):
    """Largest gain of |H| above dc, dB."""
    from scipy import optimize

    period = system.dt
    nyquist = math.pi / period
    omega = np.logspace(math.log10(nyquist) - 6, math.log10(nyquist), 3000)
    magnitude = np.abs(system(np.exp(1j * omega * period)))
    index = int(np.argmax(magnitude))
    low, high = omega[max(index - 1, 0)], omega[min(index + 1, omega.size - 1)]
    best = optimize.minimize_scalar(lambda w: -abs(system(np.exp(1j * w * period))), bounds=(low, high),
                                    method="bounded", options={"xatol": 1e-9 * high})
    peak = max(magnitude[index], -best.fun)
    return max(20 * math.log10(peak), 0.0)


def truncation_tone(fraction):
    """One period of the first-order truncation's code error at a 12-bit fraction, LSB."""
    if not 0 <= fraction < 1 << FRACTION_BITS:
        raise ValueError(f"fraction {fraction} is not a 12-bit count")
    size = 1 << FRACTION_BITS
    length = size // math.gcd(fraction, size)
    count = np.arange(length, dtype=np.int64)
    carries = ((count + 1) * fraction >> FRACTION_BITS) - (count * fraction >> FRACTION_BITS)
    return carries - fraction / size


def truncation_lines(operating, denominator, tone=None):
    """Frequencies (Hz, up to fref) and powers (s^2) of the phase error's lines from the truncation tone."""
    tone = truncation_tone(operating.fraction) if tone is None else tone
    length = tone.size
    spectrum = np.fft.fft(tone)[1:] / length
    harmonics = np.arange(1, length)
    z = np.exp(2j * np.pi * harmonics / length)

    # each code holds from one falling edge of ref_clk to the next, so a period sees half of each of two
    seconds = operating.period * operating.carry_hz / operating.frequency
    response = (z - 1) * (1 + 1 / z) / 2 / np.polyval(denominator, z)
    return harmonics * operating.fref / length, np.abs(spectrum * response) ** 2 * seconds ** 2


def truncation_variance(operating, denominator, tone=None):
    """Phase error variance from the truncation tone at the carry's own step, s^2."""
    tone = truncation_tone(operating.fraction) if tone is None else tone
    if not np.any(tone):
        return 0.0
    return float(np.sum(truncation_lines(operating, denominator, tone)[1]))


def rms_error(operating, tolerance=1e-6, iterations=400):
    """rms phase error of the locked loop and the integral gain it sets, by fixed-point iteration.

    The bang-bang gain sqrt(2/pi)/sigma depends on sigma, which takes in the oscillator noise, the
    truncation tone and the decisions' own residual (variance 1 - 2/pi) through the integral path.
    """
    kick = operating.seconds_per_lsb * operating.step_lsb
    tone = truncation_tone(operating.fraction)
    sigma = max(operating.noise, kick, 1e-15)
    for _ in range(iterations):
        integral = kick * BANG_BANG_GAIN / sigma
        denominator = characteristic(operating.alpha, integral)
        if not stable(denominator):
            sigma *= 2
            continue
        variance = operating.noise ** 2 * h2_squared([1.0, -1.0], denominator)
        variance += truncation_variance(operating, denominator, tone)
        variance += (1 - 2 / math.pi) * kick ** 2 * h2_squared([0.5, 0.5], denominator)
        updated = math.sqrt(variance)
        if abs(updated - sigma) <= tolerance * sigma:
            return updated, kick * BANG_BANG_GAIN / updated
        sigma = math.sqrt(sigma * updated)
    raise RuntimeError(f"rms phase error did not converge in {iterations} iterations")


def operating_point(parameters, band, code, pump, fref=None, gear=None, noise=None, fraction=None):
    """Linearised loop at a fractional code, in the tracking gear that pump takes unless gear is given."""
    fref = parameters.fref if fref is None else float(fref)
    if not 0 <= code <= CODES - 1:
        raise ValueError(f"code {code} is out of range")
    gear = tracking_gear(pump) if gear is None else gear
    check_gear(gear)
    frequency = frequency_at(parameters, band, code)
    carry = min(int(code), CODES - 2)
    if fraction is None:
        fraction = round((code - int(code)) * (1 << FRACTION_BITS)) % (1 << FRACTION_BITS)
    return Operating(
        fref=fref,
        frequency=frequency,
        alpha=alpha(parameters, band, code, pump),
        seconds_per_lsb=hz_per_lsb(parameters, band, code) / (fref * frequency),
        step_lsb=GEAR_STEPS[gear] / (1 << FRACTION_BITS),
        carry_hz=float(parameters.table[band, carry + 1] - parameters.table[band, carry]),
        fraction=int(fraction),
        noise=parameters.noise if noise is None else float(noise),
    )


def analyse(operating):
    """Fill in sigma and the integral gain, and return the loop's bandwidth, peaking and sigma."""
    if not operating.noise > 0:
        raise ValueError("the bang-bang gain is set by the oscillator noise, and the noise given is 0")
    operating.sigma, operating.integral = rms_error(operating)
    system = jitter_transfer(operating.alpha, operating.integral, operating.period)
    return Loop(bandwidth(system), peaking(system), operating.sigma)


def closed_loop(parameters, band, code, pump, fref=None, gear=None, noise=None, fraction=None):
    """Bandwidth (Hz), peaking (dB) and rms phase error (s) of the locked loop at a fractional code."""
    return analyse(operating_point(parameters, band, code, pump, fref, gear, noise, fraction))


# band search as the logic runs it

def _search_steps():
    """rtl/band_search.sv as a generator: it yields each band it measures, is sent that band's count,
    and returns the band it chooses."""
    result, index, band = 0, 3, BANDS // 2
    kept = neighbour = None
    while True:
        count = yield band
        if count >= SEARCH_TARGET:
            result, kept = band, count
        elif index == 0:
            neighbour = count
        if index == 0:
            break
        index -= 1
        band = (band if count >= SEARCH_TARGET else result) | (1 << index)

    # nearer count of the result and the next slower band, a tie kept by the result
    if kept is None:
        kept = yield 0
    elif neighbour is None and result != BANDS - 1:
        neighbour = yield result + 1
    if neighbour is not None and abs(neighbour - SEARCH_TARGET) < abs(kept - SEARCH_TARGET):
        return result + 1
    return result


def band_choice(read):
    """Band that the search chooses, read(band) giving the count of each window in the order taken."""
    steps = _search_steps()
    band = next(steps)
    while True:
        count = read(band)
        _check_counts(count)
        try:
            band = steps.send(int(count))
        except StopIteration as finished:
            return finished.value


def search_counts(parameters, fref, temperature=None):
    """(16,) div8 counts at mid code over the search window, before the counter truncates them."""
    if len(parameters.bands) < BANDS:
        raise ValueError("the band search needs every band measured")
    scale = 1.0 if temperature is None else parameters.drift(temperature)
    return parameters.table[:, SEARCH_CODE] * scale * SEARCH_CYCLES / (8 * fref)


def search_band(parameters, fref, temperature=None):
    """Band that the search chooses when every window reads its truncated count."""
    counts = search_counts(parameters, fref, temperature)
    return band_choice(lambda band: math.floor(counts[band]))


def search_picks(parameters, fref, temperature=None):
    """Every band that the search can choose, each window reading floor or floor + 1 of its count.

    A window's count depends on where the divider stands when it opens, and each window of the
    search, a band measured twice included, reads on its own.
    """
    counts = search_counts(parameters, fref, temperature)
    picks = set()
    pending = [()]
    while pending:
        offsets = pending.pop()
        steps = _search_steps()
        band = next(steps)
        try:
            for offset in offsets:
                band = steps.send(math.floor(counts[band]) + offset)
        except StopIteration as finished:
            picks.add(finished.value)
            continue
        pending += [offsets + (0,), offsets + (1,)]
    return sorted(picks)


def trim_counts(parameters, band, fref, temperature=None):
    band = parameters.check_band(band)
    scale = 1.0 if temperature is None else parameters.drift(temperature)
    low = window_count(parameters.table[band, TRIM_LOW_CODE] * scale, fref, TRIM_CYCLES)
    high = window_count(parameters.table[band, TRIM_HIGH_CODE] * scale, fref, TRIM_CYCLES)
    return low, high


def trim_readings(parameters, band, fref, temperature=None):
    """Count pairs that the trim can read: each count its floor or one more, so the difference is off
    by up to one either way."""
    low, high = trim_counts(parameters, band, fref, temperature)
    return [(low + below, high + above) for below in (0, 1) for above in (0, 1)]


# worst case over the reference range

def reference_sweep(first=REFERENCES[0], last=REFERENCES[-1], step=REFERENCE_STEP):
    """References from first to last in equal steps of step or finer."""
    if not 0 < first <= last or not step > 0:
        raise ValueError(f"references {first:g} to {last:g} Hz in steps of {step:g} Hz are not a range")
    count = math.ceil(round((last - first) / step, 6)) + 1
    return [float(value) for value in np.linspace(first, last, count)]


@dataclass
class Case:
    fref: float
    band: int
    code: float | None
    count_low: int
    count_high: int
    calibrates: bool
    start: int | None = None
    pump: int | None = None
    noise_scale: float = math.nan
    alpha: float = math.nan
    bandwidth: float = math.nan
    peaking: float = math.nan
    sigma: float = math.nan

    @property
    def locks(self):
        return self.calibrates and self.code is not None


class WorstCase(NamedTuple):
    low: float
    high: float
    peaking: float
    low_case: Case
    high_case: Case
    peaking_case: Case
    cases: list

    @property
    def failed(self):
        """Cases with no lock: the trim fails them, or the band cannot reach the target."""
        return [case for case in self.cases if not case.locks]


def worst_case_bandwidth(parameters, trim_centre=TRIM_CENTRE, references=None, noise_scales=NOISE_SCALES,
                         gear=None, loops=None):
    """Lowest and highest bandwidth and highest peaking over the references (the whole range in steps
    of REFERENCE_STEP unless given), every band that the search can pick, the trim's count readings
    and the oscillator noise scaled by each of noise_scales.

    Each case tracks in the gear that its pump code takes unless gear is given. A case whose target lies
    outside its band's reach has no lock code, and a case that the trim fails has calibrates False. Both
    are kept in cases without a bandwidth, for the caller to report. loops, when given, keeps the loop
    figures of each reference, band, pump and noise scale between calls on the same parameters and gear.
    """
    references = reference_sweep() if references is None else [float(fref) for fref in references]
    loops = {} if loops is None else loops
    cases = []
    for fref in references:
        target = fref * parameters.ratio
        for band in search_picks(parameters, fref):
            code = lock_code(parameters, band, target)
            for low, high in trim_readings(parameters, band, fref):
                calibrates = not calibration_fails(low, high, trim_centre)
                if not calibrates or code is None:
                    cases.append(Case(fref, band, code, low, high, calibrates))
                    continue
                start = start_code(low, high - low)
                pump = pump_code_for(high - low, trim_centre, start=start)
                for scale in noise_scales:
                    key = (fref, band, pump, scale)
                    if key not in loops:
                        point = operating_point(parameters, band, code, pump, fref, gear,
                                                noise=parameters.noise * scale)
                        loops[key] = (point.alpha, *analyse(point))
                    cases.append(Case(fref, band, code, low, high, True, start, pump, scale, *loops[key]))
    locked = [case for case in cases if case.locks]
    if not locked:
        raise ValueError("no case in the reference range calibrates on a band that reaches its target")
    low_case = min(locked, key=lambda case: case.bandwidth)
    high_case = max(locked, key=lambda case: case.bandwidth)
    peaking_case = max(locked, key=lambda case: case.peaking)
    return WorstCase(low_case.bandwidth, high_case.bandwidth, peaking_case.peaking, low_case, high_case,
                     peaking_case, cases)


# loop runs on the plant

class StepResponse(NamedTuple):
    errors: np.ndarray
    codes: np.ndarray
    late: np.ndarray


def step_response(parameters, band, code_value, residue, pump, fref, cycles, step_cycle, step, gear, codes=None,
                  start_error=0.0, accumulator=None):
    """Per-cycle phase errors (s) with the reference delayed by step from edge step_cycle on, noise off.

    The accumulator starts at code_value with the truncation residue given (both in LSB), or from a copy
    of accumulator when one is given, and runs in the gear given, its code moving at the falling edge of
    ref_clk. With codes, codes[n] is the DAC code at reference edge n instead, and it moves to
    codes[n + 1] at the falling edge. The error at edge 0 is start_error.
    """
    quiet = replace(parameters, noise=0.0)
    fref = float(fref)
    if codes is not None:
        codes = [int(code) for code in codes]
        if len(codes) < cycles:
            raise ValueError(f"{len(codes)} codes given for {cycles} cycles")
    accumulator = Accumulator(code_value, residue) if accumulator is None else accumulator.copy()
    first = accumulator.code if codes is None else codes[0]
    frequency = quiet.table[quiet.check_band(band), first]
    plant = Plant(quiet, fref=fref, start_phase=-start_error * frequency)
    errors, used, decisions = [], [], []
    for index in range(cycles):
        period = 1.0 / fref + (step if index + 1 == step_cycle else 0.0)
        if codes is None:
            code = accumulator.code
            after = lambda late: accumulator.update(late, gear)
        else:
            code = codes[index]
            following = codes[min(index + 1, len(codes) - 1)]
            after = lambda late, following=following: following
        cycle = plant.step(band, code, pump, period=period, after=after)
        errors.append(cycle.error)
        used.append(code)
        decisions.append(cycle.late)
    return StepResponse(np.array(errors), np.array(used), np.array(decisions))


class LockWatch:
    """The lock detector's rules in tracking, fed one Plant cycle at a time.

    A slip is a period whose count of divided edges between falling reference edges is other than
    one, and a run is RUN_LIMIT decisions of one sign. Either clears lock in rtl/lock_detector.sv.
    """

    def __init__(self):
        self.carried = None
        self.last = None
        self.run = 0
        self.longest = 0
        self.slips = 0

    def add(self, cycle, period):
        early = sum(moment < period / 2 for moment in cycle.div16_edges)
        if self.carried is not None and self.carried + early != 1:
            self.slips += 1
        self.carried = len(cycle.div16_edges) - early
        self.run = self.run + 1 if cycle.late == self.last else 1
        self.last = cycle.late
        self.longest = max(self.longest, self.run)

    @property
    def dropped(self):
        return self.slips > 0 or self.longest >= RUN_LIMIT


class Ramp(NamedTuple):
    held: bool
    worst_error: float
    lowest_code: int
    highest_code: int
    band: int
    pump: int
    start_code: float
    longest_run: int = 0
    slips: int = 0


def temperature_ramp(parameters, fref=None, band=None, cycles=200000, start=0.0, end=100.0, seed=1,
                     limit=None, trim_centre=TRIM_CENTRE):
    """Lock at start, ramp the temperature to end and back over cycles each way, in the gears that
    tracking takes.

    Lock is held when the lock detector's rules never clear it (no slip and no run of RUN_LIMIT
    decisions of one sign), the code never reaches 0 or 255, where the sequencer leaves tracking, and
    the phase error stays within limit (a quarter of the reference period unless given). band defaults
    to the search's pick at start.
    """
    fref = parameters.fref if fref is None else float(fref)
    limit = 0.25 / fref if limit is None else float(limit)
    target = fref * parameters.ratio
    if band is None:
        band = search_band(parameters, fref, start)
    low, high = trim_counts(parameters, band, fref, start)
    code = lock_code(parameters, band, target, start)
    if code is None or calibration_fails(low, high, trim_centre):
        return Ramp(False, math.inf, 0, 0, band, None, math.nan if code is None else code)
    pump = pump_code_for(high - low, trim_centre, start=start_code(low, high - low))
    gear = tracking_gear(pump)

    plant = Plant(parameters, fref=fref, seed=seed, start_phase=-parameters.bbpd_offset * target,
                  temperature=start)
    accumulator = Accumulator(code)
    watch = LockWatch()
    temperatures = np.concatenate([np.linspace(start, end, cycles), np.linspace(end, start, cycles)])
    worst, lowest, highest = 0.0, accumulator.code, accumulator.code
    for index, temperature in enumerate(temperatures):
        taken = ENTRY_TRACKING_GEAR if index < ENTRY_TRACKING_CYCLES else gear
        cycle = plant.step(band, accumulator.code, pump, temperature=temperature,
                           after=lambda late: accumulator.update(late, taken))
        watch.add(cycle, plant.period)
        worst = max(worst, abs(cycle.error))
        lowest = min(lowest, accumulator.code)
        highest = max(highest, accumulator.code)
        if lowest == 0 or highest == CODES - 1 or worst > limit or watch.dropped:
            break
    held = lowest > 0 and highest < CODES - 1 and worst <= limit and not watch.dropped
    return Ramp(held, worst, lowest, highest, band, pump, code, watch.longest, watch.slips)


# jitter

class Jitter(NamedTuple):
    rms: float
    fraction: int
    sigma: float


def worst_fraction(operating, denominator):
    """12-bit fraction whose truncation tone gives the largest phase error at this loop."""
    variances = [truncation_variance(replace(operating, fraction=fraction), denominator)
                 for fraction in range(1, 1 << FRACTION_BITS)]
    return int(np.argmax(variances)) + 1


def integrated_jitter(parameters, band, code, pump, fref=None, gear=None, fraction=None, low=10e3,
                      high=100e6, points=4000):
    """rms jitter of the divider edge, hence of the clock, from low to high (Hz), an estimate.

    Sources are the oscillator noise of parameters (white per reference cycle, so whatever that figure
    is, a budget or an estimate, this result is the same kind), the truncation tone at the carry of code
    and the decisions' residual. Without fraction the worst 12-bit fraction at that carry is taken.
    """
    from scipy import integrate

    point = operating_point(parameters, band, code, pump, fref, gear, None, fraction)
    if fraction is None:
        analyse(point)
        point.fraction = worst_fraction(point, characteristic(point.alpha, point.integral))
    analyse(point)
    denominator = characteristic(point.alpha, point.integral)
    if not 0 < low < high <= point.fref / 2:
        raise ValueError(f"band {low:g} to {high:g} Hz is not within dc to half the reference")

    # white sources, one-sided density 2 T var |H|^2
    frequency = np.geomspace(low, high, points)
    z = np.exp(2j * np.pi * frequency * point.period)
    kick = point.seconds_per_lsb * point.step_lsb
    density = point.noise ** 2 * np.abs((z - 1) / np.polyval(denominator, z)) ** 2
    density += (1 - 2 / math.pi) * kick ** 2 * np.abs((z + 1) / 2 / np.polyval(denominator, z)) ** 2
    variance = float(integrate.trapezoid(2 * point.period * density, frequency))

    # truncation lines folded into dc to fref / 2
    lines, powers = truncation_lines(point, denominator)
    folded = np.minimum(lines, point.fref - lines)
    variance += float(np.sum(powers[(folded >= low) & (folded <= high)]))
    return Jitter(math.sqrt(variance), point.fraction, point.sigma)
