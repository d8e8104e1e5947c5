"""Self-checking cases of the logic around the loop model, run by benches/logic.py in one simulator."""

import json
import math
import os
import traceback
from pathlib import Path

import cocotb
import numpy as np

from eldring import model
from eldring.logic_sim import JOB_VARIABLE, Loop

LOCK_LIMIT = 5e-6
SETTLED = 25e-12
SETTLED_CYCLES = 64
HOLD_CYCLES = 256
WINDOW = 64
RUN_LIMIT = 512
SLIP_LATENCY = 8
SEARCH, TRIM, SETTLE, ACQUIRE, TRACK, FAILED = 2, 3, 4, 5, 6, 8
CONTROL, BAND, PUMP, CODE, COUNT_LOW, COUNT_HIGH, STATUS, UNUSED = range(8)
RUN, HOLD, POWER_DOWN = 0, 1, 2
FORCE_BAND, FORCE_PUMP = 4, 8

CASES = {}


def case(name):
    def register(function):
        CASES[name] = function
        return function
    return register


class Check:
    """Failures and figures of one case."""

    def __init__(self):
        self.failures = []
        self.figures = {}

    def __call__(self, condition, message):
        if not condition:
            self.failures.append(message)
        return bool(condition)


def state(dut):
    return int(dut.state.value)


def tracking_periods(dut):
    """Periods that the tracking gear of the pump in use takes to move the code by one LSB."""
    return (1 << model.FRACTION_BITS) // model.GEAR_STEPS[model.tracking_gear(int(dut.pump.value))]


def integral(dut):
    return int(dut.integral.value)


def parameters_for(job, corner):
    return model.Parameters.from_json(job["parameters"][corner])


def nearest_band(parameters, fref):
    """Band whose count over 32 reference cycles at mid code is nearest 64, and the next nearest."""
    counts = [model.window_count(parameters.table[band, model.SEARCH_CODE] * parameters.drift(parameters.temperature),
                                 fref, model.SEARCH_CYCLES) for band in range(model.BANDS)]
    order = sorted(range(model.BANDS), key=lambda band: abs(counts[band] - 64))
    return order[0], order[1]


def trim_accepts(parameters, band, code):
    """Whether the model's trim accepts every count pair it can read with the lock code of band at code."""
    fref = parameters.table[band, code] / parameters.ratio
    return all(not model.calibration_fails(low, high) for low, high in model.trim_readings(parameters, band, fref))


def trim_rejects(parameters, band, code):
    """Whether the model's trim fails every count pair it can read with the lock code of band at code."""
    fref = parameters.table[band, code] / parameters.ratio
    return all(model.calibration_fails(low, high) for low, high in model.trim_readings(parameters, band, fref))


def trim_reach(parameters, band, top, margin=2):
    """Lock code nearest the top or bottom of the dac that the trim accepts in band, moved in by margin."""
    codes = range(model.CODES - 1, -1, -1) if top else range(model.CODES)
    for code in codes:
        if trim_accepts(parameters, band, code):
            return code - margin if top else code + margin
    raise ValueError(f"the trim accepts no lock code of band {band}")


async def acquire(loop, check, limit=LOCK_LIMIT, label="lock"):
    """Run from the last release until lock rises; check the time and that the error had settled."""
    cycles = await loop.until_lock(round(limit * loop.fref) + 1)
    if not check(cycles is not None, f"{label}: no lock within {limit * 1e6:g} us of release"):
        return None
    seconds = loop.since_release()
    check.figures[f"{label}_us"] = round(seconds * 1e6, 3)
    before = [error for _, error in loop.history[-SETTLED_CYCLES - 1:-1] if error is not None]
    worst = max(abs(error) for error in before) if before else None
    check(worst is not None and worst <= SETTLED,
          f"{label}: lock rose with a phase error of {worst} s in the {SETTLED_CYCLES} periods before it")
    return seconds


async def stays_locked(loop, check, cycles=HOLD_CYCLES, label="lock"):
    dropped = 0
    worst = 0.0
    for _ in range(cycles):
        outputs = await loop.cycle()
        dropped += not outputs.lock
        if loop.step.error is not None:
            worst = max(worst, abs(loop.step.error))
    check(dropped == 0, f"{label}: lock fell in {dropped} of {cycles} periods")
    check(worst <= SETTLED, f"{label}: phase error reached {worst * 1e12:.1f} ps while locked")


def check_trim(dut, check, centre):
    """The pump and start code that the RTL chose, against the integer rules of the model."""
    low = int(dut.trim.count_low.value)
    high = int(dut.trim.count_high.value)
    difference = high - low
    check.figures.update(count_low=low, count_high=high)
    if not check(difference > 0, f"trim counts {low} and {high} do not rise with code"):
        return
    pump = int(dut.trim_pump.value)
    start = int(dut.trim_start_code.value)
    rule_start = model.start_code(low, difference)
    rule_pump = model.pump_code_for(difference, centre, start=rule_start)
    check(pump == rule_pump, f"trim chose pump {pump}, the rule gives {rule_pump} for {difference} at code {rule_start}")
    check(start == rule_start, f"trim chose start code {start}, the rule gives {rule_start}")


async def locked_loop(dut, check, job, corner="tt", fref=250e6, phase=0.0, seed=1, parameters=None):
    parameters = parameters or parameters_for(job, corner)
    loop = Loop(dut, parameters, fref, seed=seed, start_phase=phase)
    await loop.start()
    seconds = await acquire(loop, check)
    return loop, seconds


# lock over corners and the reference range

def lock_case(corner, fref):
    async def run(dut, check, job):
        parameters = parameters_for(job, corner)
        loop, seconds = await locked_loop(dut, check, job, corner, fref, parameters=parameters)
        if seconds is None:
            return
        check(not int(dut.cal_fail.value), "cal_fail is set in lock")
        check_trim(dut, check, job["centre"])
        band = int(dut.band.value)
        check.figures["band"] = band
        for name, code in (("count_low", model.TRIM_LOW_CODE), ("count_high", model.TRIM_HIGH_CODE)):
            frequency = parameters.table[band, code] * parameters.drift(parameters.temperature)
            expected = model.window_count(frequency, fref, model.TRIM_CYCLES)
            check(abs(check.figures[name] - expected) <= 1,
                  f"{name} is {check.figures[name]}, the model's window holds {expected} div8 edges")
        check(band in nearest_band(parameters, fref),
              f"search chose band {band}, the nearest counts are in bands {nearest_band(parameters, fref)}")
        await stays_locked(loop, check)
    return run


for _corner in ("tt", "ss", "ff"):
    for _fref in (225e6, 250e6, 275e6):
        case(f"lock_{_corner}_{round(_fref / 1e6)}")(lock_case(_corner, _fref))


def band_edge(parameters):
    """Two references either side of the point where the search turns from one band to the next.

    The point is first put where the mid-code counts of two neighbouring bands are equally far from
    64, then widened in steps of 0.1% until the model's counts choose a different band on each side.
    """
    middle = parameters.table[:, model.SEARCH_CODE] * parameters.drift(parameters.temperature)
    for band in range(model.BANDS - 1):
        edge = (middle[band] + middle[band + 1]) / (2 * parameters.ratio)
        if 240e6 <= edge <= 260e6:
            break
    else:
        raise ValueError("no band edge near 250 MHz")
    for step in range(1, 40):
        above, below = edge * (1 + 0.001 * step), edge * (1 - 0.001 * step)
        if nearest_band(parameters, above)[0] != nearest_band(parameters, below)[0]:
            return band, {+1: above, -1: below}
    raise ValueError(f"the search never turns between bands {band} and {band + 1}")


def edge_case(sign):
    async def run(dut, check, job):
        parameters = parameters_for(job, "tt")
        band, references = band_edge(parameters)
        fref = references[sign]
        check.figures["fref_mhz"] = round(fref / 1e6, 3)
        loop, seconds = await locked_loop(dut, check, job, fref=fref, parameters=parameters)
        if seconds is None:
            return
        chosen = int(dut.band.value)
        check.figures["band"] = chosen
        check(chosen in (band, band + 1), f"search chose band {chosen} at the edge of bands {band} and {band + 1}")
        await stays_locked(loop, check)
    return run


case("band_edge_above")(edge_case(+1))
case("band_edge_below")(edge_case(-1))


@case("start_far_from_mid")
async def start_far_from_mid(dut, check, job):
    """Bands 15.8% apart around the target, so the nearest leaves the lock code 7.6% from mid code."""
    parameters = parameters_for(job, "tt")
    fref = 250e6
    target = fref * parameters.ratio
    shape = parameters.table[8] / parameters.table[8, model.SEARCH_CODE]
    middle = np.array([target * 1.076 * 1.158 ** (4 - band) if band <= 4 else target / 1.076 / 1.158 ** (band - 5)
                       for band in range(model.BANDS)])
    parameters.table = np.outer(middle, shape)
    loop, seconds = await locked_loop(dut, check, job, fref=fref, parameters=parameters)
    if seconds is None:
        return
    code = integral(dut) / 4096
    check.figures["code"] = round(code, 2)

    # the 7.6% offset in codes depends on the curve, so it is read from the band the search chose
    band = int(dut.band.value)
    expected = model.lock_code(parameters, band, target)
    check(band in (4, 5), f"search chose band {band}, not one of the two 7.6% from the target")
    if check(expected is not None, f"band {band} cannot reach the target"):
        check.figures["expected_code"] = round(expected, 2)
        check(abs(code - expected) <= 2,
              f"locked at code {code:.1f}, while 7.6% from mid code is code {expected:.1f} in band {band}")
    await stays_locked(loop, check)


# calibration failure and a loop that cannot pull in

async def never_locks(loop, check, cycles, label):
    rose = 0
    for _ in range(cycles):
        outputs = await loop.cycle()
        rose += outputs.lock
    check(rose == 0, f"{label}: lock was high in {rose} of {cycles} periods")


@case("calibration_failure")
async def calibration_failure(dut, check, job):
    """Every band too slow for the target."""
    parameters = parameters_for(job, "tt")
    parameters.table = parameters.table * 0.45
    loop = Loop(dut, parameters, 250e6)
    await loop.start()
    await never_locks(loop, check, 2500, "no band reaches the target")
    check(int(dut.cal_fail.value) == 1, "cal_fail is not set")
    check(state(dut) == FAILED, f"sequencer in state {state(dut)}, not failed")
    status = await loop.read_register(STATUS)
    check(status & 0x80, f"status reads {status:#04x} without cal_fail")


@case("trim_out_of_range")
async def trim_out_of_range(dut, check, job):
    """Twice the DAC span, beyond the pump's reach."""
    parameters = parameters_for(job, "tt")
    middle = parameters.table[:, model.SEARCH_CODE:model.SEARCH_CODE + 1]
    parameters.table = middle + 2 * (parameters.table - middle)
    loop = Loop(dut, parameters, 250e6)
    await loop.start()
    await never_locks(loop, check, 1500, "trim out of range")
    check(int(dut.cal_fail.value) == 1, "cal_fail is not set")
    check.figures["count_difference"] = int(dut.trim.count_high.value) - int(dut.trim.count_low.value)


@case("slipping_loop")
async def slipping_loop(dut, check, job):
    """The reference moves by 1.35 times the proportional hold-in range once the trim is done."""
    parameters = parameters_for(job, "tt")
    loop = Loop(dut, parameters, 250e6)
    await loop.start()
    while state(dut) != SETTLE and loop.cycles < 1000:
        await loop.cycle()
    if not check(state(dut) == SETTLE, "the trim did not finish"):
        return
    gain = model.alpha(parameters, int(dut.band.value), int(dut.trim_start_code.value), int(dut.pump.value))
    loop.set_reference(250e6 * (1 + 1.35 * gain))
    check.figures["step_pct"] = round(135 * gain, 2)
    slips = 0
    states = set()
    for _ in range(2500):
        outputs = await loop.cycle()
        check(not outputs.lock, "lock rose in a slipping loop")
        slips += bool(int(dut.lock_detect.slip.value))
        states.add(state(dut))
        if outputs.lock:
            break
    check.figures["slips"] = slips
    check(slips > 0, "the loop never slipped, so the case does not test the detector")
    check(states <= {ACQUIRE, TRACK, SETTLE}, f"the sequencer left acquisition (states {sorted(states)})")


# loss of reference, power-down and hold

@case("reference_stop")
async def reference_stop(dut, check, job):
    loop, seconds = await locked_loop(dut, check, job)
    if seconds is None:
        return
    loop.reference = False
    high = []
    for index in range(round(1e-6 * loop.fref)):
        outputs = await loop.cycle()
        if outputs.lock:
            high.append(index)
    check(not high or max(high) < 8, f"lock still high {max(high, default=0)} periods into the outage")
    check.figures["lock_high_periods"] = len(high)
    loop.reference = True
    loop.released = loop.now
    seconds = await acquire(loop, check, label="relock")
    if seconds is not None:
        await stays_locked(loop, check, label="relock")


@case("divider_stop")
async def divider_stop(dut, check, job):
    """The ring and divider stop with the reference running."""
    loop, seconds = await locked_loop(dut, check, job)
    if seconds is None:
        return
    loop.oscillator = False
    high = 0
    for index in range(100):
        outputs = await loop.cycle()
        if outputs.lock and index >= 8:
            high += 1
    check(high == 0, f"lock stayed high {high} periods after the divider stopped")
    loop.oscillator = True
    loop.released = loop.now
    seconds = await acquire(loop, check, label="relock")
    if seconds is not None:
        await stays_locked(loop, check, label="relock")


@case("power_down")
async def power_down(dut, check, job):
    loop, seconds = await locked_loop(dut, check, job)
    if seconds is None:
        return
    await loop.write(CONTROL, POWER_DOWN)
    await loop.cycle()
    outputs = loop.read()
    check(outputs.pd == 1 and outputs.lock == 0 and outputs.cp_on == 0,
          f"power-down gives pd {outputs.pd}, lock {outputs.lock}, cp_on {outputs.cp_on}")
    for _ in range(100):
        outputs = await loop.cycle()
        check(outputs.lock == 0 and outputs.pd == 1, "lock rose or pd fell in power-down")
        if outputs.lock or not outputs.pd:
            break
    await loop.write(CONTROL, RUN)
    loop.released = loop.now - loop.period_ps
    check(loop.read().pd == 0, "pd still set after the return to run")
    seconds = await acquire(loop, check, label="relock")
    if seconds is not None:
        await stays_locked(loop, check, label="relock")


@case("hold")
async def hold(dut, check, job):
    """Hold keeps the integral code through a 5 K step that slows the ring, and run lets it follow again."""
    loop, seconds = await locked_loop(dut, check, job)
    if seconds is None:
        return
    await loop.write(CONTROL, HOLD)
    frozen = integral(dut)
    code = await loop.read_register(CODE)
    loop.temperature = loop.plant.temperature - 5 * np.sign(loop.parameters.drift_per_kelvin)
    moved = 0
    for _ in range(600):
        await loop.cycle()
        moved = max(moved, abs(integral(dut) - frozen))
    check(moved == 0, f"integral code moved by {moved} counts in hold")
    check(await loop.read_register(CODE) == code, "code register changed in hold")
    await loop.write(CONTROL, RUN)
    # long enough for the tracking gear to move the code by 1.5 LSB
    await loop.run(round(1.5 * tracking_periods(dut)))
    check.figures["moved_after_hold_lsb"] = round((integral(dut) - frozen) / 4096, 3)
    check(integral(dut) - frozen >= 1024, "the integral code did not follow the step after hold")


# loss of lock

def longest_run(decisions):
    longest = current = 0
    previous = None
    for decision in decisions:
        current = current + 1 if decision == previous else 1
        previous = decision
        longest = max(longest, current)
    return longest


class FallingWindows:
    """Divided edges between falling reference edges, as the lock detector counts them."""

    def __init__(self):
        self.carried = None

    def add(self, loop):
        half = loop.period_ps * 0.5e-12
        early = sum(moment < half for moment in loop.step.div16_edges)
        count = None if self.carried is None else self.carried + early
        self.carried = len(loop.step.div16_edges) - early
        return count


async def relocks(loop, check, fell_at, limit=LOCK_LIMIT, label="relock"):
    """Lock rises again only after a whole window low, and then holds; fell_at is when lock was first read low."""
    loop.released = fell_at
    seconds = await acquire(loop, check, limit=limit, label=label)
    if seconds is None:
        return
    check(seconds * loop.fref >= WINDOW, f"{label}: lock rose {seconds * loop.fref:.0f} periods after it fell, "
                                         f"inside one window")
    await stays_locked(loop, check, label=label)


def slip_case(fast, whole):
    """After lock the reference runs fast for 14 periods, and the divided edge falls past its window.

    At 13.5% the lag comes within a few percent of a whole period, so whether the pfd pairs the edges
    again or drops one depends on the noise, while the count between falling reference edges misses
    an edge either way. At 15% the pfd drops at least one edge for good.
    """
    async def run(dut, check, job):
        loop, seconds = await locked_loop(dut, check, job)
        if seconds is None:
            return
        fref = loop.fref
        loop.set_reference(fref * (1 + fast))
        check.figures["fast_pct"] = round(100 * fast, 1)
        windows = FallingWindows()
        offset = 0
        lag = 0.0
        unmatched = fell = None
        for index in range(4 * WINDOW):
            if index == 14:
                loop.set_reference(fref)
            outputs = await loop.cycle()
            offset += len(loop.step.div16_edges) - 1
            lag = max(lag, loop.step.error)
            count = windows.add(loop)
            if unmatched is None and count is not None and count != 1:
                unmatched = index
            if fell is None and not outputs.lock:
                fell = index
                fell_at = loop.sampled
            if fell is not None and index > 14:
                break
        check.figures["first_unmatched_period"] = unmatched
        check.figures["fell_period"] = fell
        if not check(unmatched is not None, "every period held one divided edge, so the case does not test the detector"):
            return
        if not check(fell is not None, f"lock stayed high {4 * WINDOW} periods after the reference step"):
            return
        check(fell - unmatched <= SLIP_LATENCY,
              f"lock fell {fell - unmatched} periods after the first unmatched divided edge")

        # divided edges net of reference edges, a window on
        for _ in range(WINDOW):
            await loop.cycle()
            offset += len(loop.step.div16_edges) - 1
            lag = max(lag, loop.step.error)
        check.figures["worst_lag_ns"] = round(lag * 1e9, 3)
        check.figures["pfd_edge_offset"] = offset
        if whole:
            check(offset != 0, "the pfd paired every edge again, so the case does not test a whole-cycle slip")
        await relocks(loop, check, fell_at)
    return run


case("slip_after_lock")(slip_case(0.135, whole=False))
case("slip_whole_cycle")(slip_case(0.15, whole=True))


@case("hold_temperature_step")
async def hold_temperature_step(dut, check, job):
    """In hold a 20 K step that slows the ring leaves a standing phase error and one-sided decisions."""
    loop, seconds = await locked_loop(dut, check, job)
    if seconds is None:
        return
    await loop.write(CONTROL, HOLD)
    start = loop.plant.temperature
    loop.temperature = start - 20 * np.sign(loop.parameters.drift_per_kelvin)
    band = int(dut.band.value)
    code = integral(dut) / 4096
    decisions = []
    errors = []
    fell = rose = None
    for index in range(2 * RUN_LIMIT):
        outputs = await loop.cycle()
        decisions.append(bool(loop.step.late))
        errors.append(loop.step.error)
        if fell is None and not outputs.lock:
            fell = index
            fell_at = loop.sampled
        if fell is not None and rose is None and outputs.lock:
            rose = index
    check.figures["late_pct"] = round(100 * np.mean(decisions[-WINDOW:]), 1)
    check.figures["error_ps"] = round(1e12 * float(np.mean(errors[-WINDOW:])), 1)
    check.figures["fell_period"] = fell
    check(all(decisions[-WINDOW:]) or not any(decisions[-WINDOW:]),
          "decisions in hold are not one-sided, so the case does not test the detector")
    if not check(fell is not None, f"lock stayed high {2 * RUN_LIMIT} periods into the step in hold"):
        return
    check(fell <= RUN_LIMIT + SLIP_LATENCY + 16, f"lock fell {fell} periods after the step in hold")
    check(rose is None, f"lock rose again {rose} periods after the step, still in hold")

    # back in run, the tracking gear takes the code to the new balance at its own step a period
    await loop.write(CONTROL, RUN)
    expected = model.lock_code(loop.parameters, band, loop.fref * loop.parameters.ratio, loop.temperature)
    if not check(expected is not None, "the step takes the code out of the band's reach"):
        return
    slew = abs(expected - code) * tracking_periods(dut) / loop.fref
    check.figures["code_step_lsb"] = round(expected - code, 2)
    await relocks(loop, check, fell_at, limit=2 * slew + LOCK_LIMIT)


@case("locked_ss_noise")
async def locked_ss_noise(dut, check, job):
    """Lock holds for 20 000 periods at ss with the model's oscillator noise."""
    loop, seconds = await locked_loop(dut, check, job, "ss", 250e6)
    if seconds is None:
        return
    check(loop.parameters.noise > 0, "the model has no oscillator noise")
    cycles = 20000
    dropped = 0
    worst = 0.0
    unmatched = 0
    windows = FallingWindows()
    decisions = []
    for _ in range(cycles):
        outputs = await loop.cycle()
        dropped += not outputs.lock
        unmatched += windows.add(loop) not in (None, 1)
        decisions.append(bool(loop.step.late))
        worst = max(worst, abs(loop.step.error))
    late = np.array(decisions[:cycles - cycles % WINDOW]).reshape(-1, WINDOW).sum(axis=1)
    check.figures["cycles"] = cycles
    check.figures["longest_run"] = longest_run(decisions)
    check.figures["windows_outside_16_48_pct"] = round(100 * float(np.mean((late < 16) | (late > 48))), 1)
    check.figures["worst_error_ps"] = round(worst * 1e12, 1)
    check(unmatched == 0, f"the model's divider missed or doubled an edge in {unmatched} periods")
    check(dropped == 0, f"lock fell in {dropped} of {cycles} periods")
    check(worst <= SETTLED, f"phase error reached {worst * 1e12:.1f} ps while locked")


async def trimmed_forced(dut, check, parameters, forced, code, pump=None):
    """Loop forced to band with the reference at that band's frequency at code, run until the trim is done."""
    fref = parameters.table[forced, code] / parameters.ratio
    loop = Loop(dut, parameters, fref)
    await loop.start()
    await loop.run(2)
    await loop.write(BAND, forced)
    control = FORCE_BAND
    if pump is not None:
        await loop.write(PUMP, pump)
        control |= FORCE_PUMP
    await loop.write(CONTROL, control)
    while state(dut) != SETTLE and loop.cycles < 2000:
        await loop.cycle()
    if not check(state(dut) == SETTLE, "the trim did not finish"):
        return None
    check.figures["start_code"] = int(dut.trim_start_code.value)
    return loop


async def fails_below_band(dut, check, loop, forced):
    """Reference 2% below the forced band's code 0; acquisition must run the code to 0 and fail."""
    parameters = loop.parameters
    target = parameters.table[forced, 0] / parameters.ratio * 0.98
    lag = model.proportional_lag(parameters, forced, check.figures["start_code"], int(dut.pump.value), target)
    check.figures["proportional_lag"] = round(lag, 3)
    if not check(abs(lag) < 0.5, f"the step is held at {lag:.2f} of a period, where the bbpd takes the next edge"):
        return
    loop.set_reference(target)
    previous = state(dut)
    failed_from = None
    rose = 0
    moved = 0
    for _ in range(2000):
        outputs = await loop.cycle()
        rose += outputs.lock
        moved += outputs.band != forced
        if state(dut) == FAILED and failed_from is None:
            failed_from = previous
            check.figures["end_code"] = integral(dut) >> model.FRACTION_BITS
        previous = state(dut)
    check.figures["last_code"] = integral(dut) >> model.FRACTION_BITS
    check(moved == 0, f"the band left the forced band {forced} in {moved} periods")
    check(rose == 0, f"lock was high in {rose} periods")
    if not check(failed_from is not None, f"sequencer in state {state(dut)}, not failed"):
        return
    check(failed_from == ACQUIRE, f"the sequencer failed from state {failed_from}, not from acquisition")
    check(check.figures["end_code"] == 0, f"failed at code {check.figures['end_code']}")
    check(int(dut.cal_fail.value) == 1, "cal_fail is not set")
    status = await loop.read_register(STATUS)
    check(status & 0x80, f"status reads {status:#04x} without cal_fail")


@case("acquisition_code_end")
async def acquisition_code_end(dut, check, job):
    """Forced to a band that locks near code 16; once the trim is done the reference falls below code 0.

    Only the fastest bands have a trim that accepts a lock code this low, so the band is the nearest
    one faster than the search's pick whose trim does, on the first parameter set that has one.
    """
    usable = []
    for corner in ("tt", "ss", "ff"):
        parameters = parameters_for(job, corner)
        band, _ = nearest_band(parameters, 250e6)
        usable = [other for other in range(band - 1, -1, -1) if trim_accepts(parameters, other, model.TRIM_LOW_CODE)]
        if usable:
            break
    if not check(usable, "no set has a band faster than the search's pick whose trim accepts a lock code of 16"):
        return
    forced = usable[0]
    check.figures["corner"] = corner
    check.figures["band"] = forced
    loop = await trimmed_forced(dut, check, parameters, forced, model.TRIM_LOW_CODE)
    if loop is None:
        return
    start = check.figures["start_code"]
    check(start <= 32, f"start code {start} leaves code 0 beyond the first gear's reach")
    await fails_below_band(dut, check, loop, forced)


@case("acquisition_below_band")
async def acquisition_below_band(dut, check, job):
    """Band 0 at tt forced near the lowest lock code its trim accepts; after the trim the reference falls below code 0.

    With the trim's pump code 0 the proportional path would hold that step at 0.55 to 0.7 of a divider
    period, where the bbpd takes the next edge and the loop false-locks, so the pump is forced to code 7,
    which brings it to about a third.
    """
    parameters = parameters_for(job, "tt")
    forced, pump = 0, model.PUMP_CODES - 1
    code = trim_reach(parameters, forced, top=False)
    check.figures.update(band=forced, forced_code=code, pump=pump)
    loop = await trimmed_forced(dut, check, parameters, forced, code, pump)
    if loop is None:
        return
    await fails_below_band(dut, check, loop, forced)


# band hop, forced bands the trim fails, reset, forcing and the register port

def band_hop_case(top, ramp=True):
    """Forced to a band at the lock code nearest one end that its trim accepts; released, then moved past its reach.

    Warming that slows the ring runs the code to the top, and cooling runs it to the bottom. A ramp at
    half the tracking gear's slew keeps the loop in lock until the code reaches its end, where lock
    falls. A step leaves the decisions one-sided, so lock falls on the run first and the search runs
    when the code arrives. Either way the search then picks a band for the new temperature.
    """
    async def run(dut, check, job):
        parameters = parameters_for(job, "tt")
        band, _ = nearest_band(parameters, 250e6)
        forced = band + 1 if top else band - 1
        code = trim_reach(parameters, forced, top)
        fref = parameters.table[forced, code] / parameters.ratio
        check.figures.update(fref_mhz=round(fref / 1e6, 3), forced_code=code)
        loop = Loop(dut, parameters, fref)
        await loop.start()
        await loop.run(2)
        await loop.write(BAND, forced)
        await loop.write(CONTROL, FORCE_BAND)
        seconds = await acquire(loop, check, label="forced lock")
        if seconds is None:
            return
        await loop.write(CONTROL, RUN)

        # temperature that brings the end code to the locked frequency
        end = 255 if top else 0
        drift = parameters.drift_per_kelvin
        reach = (parameters.table[forced, code] / parameters.table[forced, end] - 1) / drift
        start = loop.plant.temperature
        slew = tracking_periods(dut)
        if ramp:
            steps = np.abs(np.diff(parameters.table[forced, min(code, end):max(code, end) + 1]))
            per_period = 0.5 * steps.min() / slew / (parameters.table[forced, code] * abs(drift))
            periods = math.ceil(1.5 * abs(reach) / per_period)
            check.figures["ramp_mk_per_period"] = round(1e3 * per_period, 4)
        else:
            periods = math.ceil(1.5 * abs(end - code) * slew) + 2 * RUN_LIMIT
            loop.temperature = start + max(40.0, 1.5 * abs(reach)) * np.sign(reach)
            check.figures["step_k"] = round(loop.temperature - start, 1)
        fell = searched = hopped = None
        previous = integral(dut)
        jump = 0
        reached = False
        for index in range(periods):
            if ramp and fell is None:
                loop.temperature = start + np.sign(reach) * per_period * index
            value = integral(dut)
            reached = reached or (searched is None and value >> model.FRACTION_BITS == end)
            outputs = await loop.cycle()
            if fell is None and not outputs.lock:
                fell = index
                check.figures["fell_period"] = index
                check.figures["end_code"] = previous >> model.FRACTION_BITS
            if fell is None:
                jump = max(jump, abs(value - previous))
                previous = value
            if fell is not None and searched is None and state(dut) == SEARCH:
                searched = index
            if searched is not None and state(dut) == TRIM:
                hopped = index
                break
        check(jump <= 2048, f"the integral code jumped by {jump / 4096:.2f} LSB in one cycle in lock")
        if not check(fell is not None, f"lock never fell in {periods} periods as the code ran to its end"):
            return
        if ramp:
            check(check.figures["end_code"] == end, f"lock fell at code {check.figures['end_code']}")
        else:
            check(fell <= RUN_LIMIT + SLIP_LATENCY + 16, f"lock fell {fell} periods after the step")
            check.figures["search_period"] = searched
        if not check(hopped is not None, f"no new search ended after lock fell (state {state(dut)})"):
            return
        check(reached, f"the search ran before the code reached {end}")
        check(not int(dut.cal_fail.value), "cal_fail set by the band hop")
        chosen = int(dut.band.value)
        picks = model.search_picks(parameters, fref, loop.plant.temperature)
        check.figures["hop_band"] = chosen
        check(chosen != forced and chosen in picks,
              f"the search after the hop chose band {chosen}, the model's search picks {picks} and the band was {forced}")
        loop.released = loop.now
        seconds = await acquire(loop, check, label="lock after hop")
        if seconds is not None:
            check(int(dut.band.value) == chosen, f"relocked on band {int(dut.band.value)}, not {chosen}")
            await stays_locked(loop, check, label="lock after hop")
    return run


case("band_hop_top")(band_hop_case(True))
case("band_hop_bottom")(band_hop_case(False))
case("band_hop_after_run")(band_hop_case(True, ramp=False))


def forced_out_of_trim(top):
    """Forced to a band whose lock code lies just past the trim's range near the top or bottom of the dac.

    No pump code holds the bandwidth there, so the trim fails such a band as it fails any other, cal_fail
    rises from the trim and lock never does. The code is the one nearest mid code whose every count
    reading the model's trim fails, on the first parameter set that has one (the top of the reworked
    dac is held by the trim at tt and ff).
    """
    async def run(dut, check, job):
        codes = range(model.SEARCH_CODE, model.CODES) if top else range(model.SEARCH_CODE, -1, -1)
        for corner in ("tt", "ss", "ff"):
            parameters = parameters_for(job, corner)
            band, _ = nearest_band(parameters, 250e6)
            forced = band + 1 if top else band - 1
            code = next((code for code in codes if trim_rejects(parameters, forced, code)), None)
            if code is not None:
                break
        if not check(code is not None, "on no parameter set does the model's trim fail a lock code on that side"):
            return
        check.figures["corner"] = corner
        check.figures["forced_code"] = code
        fref = parameters.table[forced, code] / parameters.ratio
        check.figures["fref_mhz"] = round(fref / 1e6, 3)
        loop = Loop(dut, parameters, fref)
        await loop.start()
        await loop.run(2)
        await loop.write(BAND, forced)
        await loop.write(CONTROL, FORCE_BAND)
        previous = state(dut)
        failed_from = None
        rose = 0
        for _ in range(round(LOCK_LIMIT * fref)):
            outputs = await loop.cycle()
            rose += outputs.lock
            if state(dut) == FAILED and failed_from is None:
                failed_from = previous
            previous = state(dut)
        check(rose == 0, f"lock was high in {rose} periods")
        low, high = int(dut.trim.count_low.value), int(dut.trim.count_high.value)
        check.figures.update(count_low=low, count_high=high)
        check(model.calibration_fails(low, high),
              f"the model's trim accepts counts {low} and {high}, so the case does not test the range")
        if not check(failed_from is not None, f"sequencer in state {state(dut)}, not failed"):
            return
        check(failed_from == TRIM, f"the sequencer failed from state {failed_from}, not from the trim")
        check(int(dut.cal_fail.value) == 1, "cal_fail is not set")
        status = await loop.read_register(STATUS)
        check(status & 0x80, f"status reads {status:#04x} without cal_fail")
    return run


case("forced_top_out_of_trim")(forced_out_of_trim(True))
case("forced_bottom_out_of_trim")(forced_out_of_trim(False))


@case("reset_during_search")
async def reset_during_search(dut, check, job):
    loop = Loop(dut, parameters_for(job, "tt"), 250e6)
    await loop.start()
    while state(dut) != SEARCH and loop.cycles < 200:
        await loop.cycle()
    await loop.run(60)
    check(state(dut) == SEARCH, "not in the search when reset is asserted")
    loop.inputs["reset_n"] = 0
    await loop.run(3)
    outputs = loop.read()
    check(outputs == (8, 128, 4, 0, 0, 0), f"outputs in reset are {outputs}")
    check(state(dut) == 0, f"sequencer in state {state(dut)} in reset")
    loop.inputs["reset_n"] = 1
    await loop.cycle()
    seconds = await acquire(loop, check)
    if seconds is not None:
        await stays_locked(loop, check)


@case("forced_band_and_pump")
async def forced_band_and_pump(dut, check, job):
    parameters = parameters_for(job, "tt")
    loop = Loop(dut, parameters, 250e6)
    band, _ = nearest_band(parameters, 250e6)
    await loop.start()
    await loop.run(2)
    await loop.write(BAND, band)
    await loop.write(PUMP, 2)
    await loop.write(CONTROL, FORCE_BAND | FORCE_PUMP)
    wrong = 0
    for _ in range(1400):
        outputs = await loop.cycle()
        wrong += outputs.band != band or outputs.pump != 2
        if outputs.lock:
            break
    check(wrong == 0, f"band or pump left the forced values in {wrong} periods")
    check(loop.read().lock == 1, "no lock with the forced band and pump")
    check(await loop.read_register(BAND) == band, "band read-back differs from the forced band")
    check(await loop.read_register(PUMP) == 2, "pump read-back differs from the forced pump")

    # out-of-range values are clamped
    await loop.write(BAND, 26)
    await loop.write(PUMP, 12)
    check(loop.read().band == 15 and await loop.read_register(BAND) == 15, "band 26 is not clamped to 15")
    check(loop.read().pump == 7 and await loop.read_register(PUMP) == 7, "pump 12 is not clamped to 7")
    await loop.write(CONTROL, 3)
    check(loop.read().pd == 1 and await loop.read_register(CONTROL) == POWER_DOWN, "mode 3 is not taken as power-down")
    await loop.write(CONTROL, RUN)


@case("unused_address")
async def unused_address(dut, check, job):
    loop, seconds = await locked_loop(dut, check, job)
    if seconds is None:
        return
    before = [await loop.read_register(address) for address in (CONTROL, BAND, PUMP)]
    outputs = loop.read()
    for address in (UNUSED, CODE, COUNT_LOW, COUNT_HIGH, STATUS):
        await loop.write(address, 0xA5)
        check(loop.read().lock == 1, f"lock fell after a write to address {address}")
    after = [await loop.read_register(address) for address in (CONTROL, BAND, PUMP)]
    check(before == after, f"registers read {before} before and {after} after the writes")
    check(loop.read()[:3:2] == outputs[:3:2], "band or pump changed after the writes")
    check(await loop.read_register(UNUSED) == 0, "the unused address does not read zero")
    await stays_locked(loop, check)


@case("temperature_ramp")
async def temperature_ramp(dut, check, job):
    """5 K up and back over 5 periods per tracking step, within the tracking gear's slew."""
    loop, seconds = await locked_loop(dut, check, job)
    if seconds is None:
        return
    start = loop.plant.temperature
    code = integral(dut)
    band = int(dut.band.value)
    lsb = model.hz_per_lsb(loop.parameters, band, code >> model.FRACTION_BITS)
    frequency = model.frequency_at(loop.parameters, band, code >> model.FRACTION_BITS)
    expected = abs(loop.parameters.drift(start + 5) - loop.parameters.drift(start)) * frequency / lsb
    dropped = 0
    worst = 0.0
    extreme = 0
    half = 5 * tracking_periods(dut) // 2
    for index in range(2 * half):
        loop.temperature = start + 5 * (1 - abs(index - half) / half)
        outputs = await loop.cycle()
        dropped += not outputs.lock
        worst = max(worst, abs(loop.step.error or 0.0))
        extreme = max(extreme, abs(integral(dut) - code))
    check(dropped == 0, f"lock fell in {dropped} periods of the ramp")
    check(worst <= SETTLED, f"phase error reached {worst * 1e12:.1f} ps in the ramp")
    check.figures["code_swing_lsb"] = round(extreme / 4096, 2)
    check.figures["drift_swing_lsb"] = round(expected, 2)
    check(extreme / 4096 >= 0.6 * expected, f"the integral code moved {extreme / 4096:.2f} LSB, "
          f"under 0.6 of the {expected:.2f} LSB that the drift asks for")


# runner

@cocotb.test()
async def bench_cases(dut):
    job = json.loads(Path(os.environ[JOB_VARIABLE]).read_text())
    records = []
    for name in job["cases"]:
        check = Check()
        try:
            await CASES[name](dut, check, job)
        except Exception:
            check.failures.append("crashed: " + traceback.format_exc(limit=3).strip().splitlines()[-1])
        records.append({"name": name, "failures": check.failures, "figures": check.figures})
        Path(job["results"]).write_text(json.dumps(records, indent=1) + "\n")
    failed = [record["name"] for record in records if record["failures"]]
    assert not failed, f"failed cases: {', '.join(failed)}"
