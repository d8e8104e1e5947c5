#!/usr/bin/env python3
"""Every eldring block at one corner, and the loop model fitted to them and run."""

import argparse
import dataclasses
import json
import math
import re
import resource
import sys
import threading
from functools import partial
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402
from scipy.interpolate import PchipInterpolator  # noqa: E402

from eldring import characterise, core, measure, sim, slots, spice  # noqa: E402

GROUPS = ((15,), (14, 13, 12), (11, 10, 9, 8), (7, 6, 5, 4), (3, 2, 1, 0))
CODES = (255, 128, 0)
TARGET_RATIO = 16
RANGE = (3.6e9, 4.4e9)
REFERENCES = ("fref_low", "fref", "fref_high")
START_PHASES = (0.0, 4.0, 8.0, 12.0)
PUMP_MID = 4
TRACKING_CORNER = "tt"
DRIFT_TEMPERATURES = (0.0, 100.0)

# oscillator runs, sized in periods of the frequency expected
STEPS_PER_CYCLE = 50
# coarser steps collapse at the parasitic nodes of the kit inverters that drive the band bits
STEP_LIMIT = 3e-12
PD_RELEASE = 0.2e-9
FIRST_STARTUP = 3.5e-9
STARTUP_MARGIN = 1.25
MEASURE_PERIODS = 2
SEGMENT_PERIODS = 3.1
FIRST_GUESS = (1.2e9, 4.0e9)
PILOT = (0, 255)

# settling ahead of a segment's measured periods: a band change at a fixed code settles within
# SETTLE, while the ring takes nanoseconds to settle after a code step or after start-up, and
# longest after a step down to code 0, where its current is lowest
SETTLE = 0.4e-9
STEP_SETTLE = 2.5e-9
STEP_SETTLE_CODE0 = 3.5e-9
STARTUP_SETTLE = 1.0e-9

BLOCK_BENCHES = {"pfd_reset": {"pfd_reset_ps": r"^pfd_reset_ps\s*=\s*(\S+)"}}


class Budget:
    """Simulated oscillator periods and CPU time of this bench."""

    def __init__(self):
        self.runs = {}
        self.lock = threading.Lock()
        self.start = self.cpu()

    def add(self, run, periods):
        with self.lock:
            self.runs[run] = self.runs.get(run, 0.0) + periods

    @property
    def periods(self):
        # summed in a fixed order, so the total does not depend on which run finished first
        with self.lock:
            return sum(self.runs[run] for run in sorted(self.runs))

    @staticmethod
    def cpu():
        own = resource.getrusage(resource.RUSAGE_SELF)
        children = resource.getrusage(resource.RUSAGE_CHILDREN)
        return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime

    def used(self):
        return self.cpu() - self.start


def progress(message, budget):
    line = f"[blocks {budget.used():6.0f} cpu s, {budget.periods:5.0f} periods] {message}\n"
    with budget.lock:
        sys.stderr.write(line)
        sys.stderr.flush()


def block_bench(name, folder):
    """One block's own bench deck at this corner, and the figures picked from its log."""
    deck = (ROOT / "benches" / "cells" / f"{name}.sp").read_text()
    _, log = spice.run(sim.compose(deck), folder / name, name)
    figures = {}
    for figure, pattern in BLOCK_BENCHES[name].items():
        match = re.search(pattern, log, re.M)
        if not match:
            raise RuntimeError(f"the {name} bench printed no {figure}")
        figures[figure] = float(match.group(1))
    return figures


def window_mean(time, value, first, last):
    """Mean of value from edge first to edge last, trapezoidal over the solver's points."""
    inside = (time > first) & (time < last)
    grid = np.concatenate(([first], time[inside], [last]))
    return float(np.trapezoid(np.interp(grid, time, value), grid) / (last - first))


def rising_edges(time, value, level):
    """Rising crossings of level, and none in a segment too short to hold one."""
    sign = np.sign(value - level)
    sign = sign[sign != 0]
    if not np.any((sign[:-1] < 0) & (sign[1:] > 0)):
        return np.empty(0)
    return measure.crossings(time, value, level, "rising")


class ShortWindow(RuntimeError):
    def __init__(self, message, rough=None):
        super().__init__(message)
        self.rough = rough or {}


@dataclasses.dataclass
class Readings:
    """Figures of each segment of one oscillator run, None for a segment too short to read."""

    results: list
    startup: float
    periods: float
    rough: dict
    short: dict
    late: bool


def segment_readings(folder, segments, estimates, startup, temperature=None):
    """One run from power-down through segments of (band, code), and the figures of each segment.

    estimates holds the (low, high) frequency expected in each segment: the low one sizes the
    segment, the high one the time step. A segment too short to read is left out with its reason,
    and the others keep their figures, since each is read only from its own settled periods.
    """
    settles = segment_settles(segments, startup)
    lengths = [settle + SEGMENT_PERIODS / low for settle, (low, _) in zip(settles, estimates)]
    ends = list(np.cumsum(lengths))
    step = min(STEP_LIMIT, 1 / (STEPS_PER_CYCLE * max(high for _, high in estimates)))
    bands = [band for band, _ in segments]
    waves, lost = core.run_oscillator(folder, bands, [code for _, code in segments], ends[-1], changes=ends[:-1],
                                      max_step=step, pd_release=PD_RELEASE, temperature=temperature)
    time = waves["time"]
    level = spice.parameter("vdd") / 2

    insides = [(time >= begin) & (time <= end) for begin, end in zip([0.0] + ends[:-1], ends)]
    first_phase = [rising_edges(time[inside], waves["v(phase0)"][inside], level) for inside in insides]

    # rough frequency of every segment from its last two edges, to size a rerun's windows
    rough = {segment: 1 / float(last[-1] - last[-2]) for segment, last in zip(segments, first_phase) if last.size >= 2}

    results, short = [], {}
    for index, ((band, code), end) in enumerate(zip(segments, ends)):
        begin = ends[index - 1] if index else 0.0
        inside = insides[index]
        if first_phase[index].size < MEASURE_PERIODS + 1:
            short[index] = f"band {band} code {code}: {first_phase[index].size} edges of phase0"
            results.append(None)
            continue

        # the last periods of the segment, clear of the change by the settling time
        window = first_phase[index][-(MEASURE_PERIODS + 1):]
        period = float(np.mean(np.diff(window)))
        if index and window[0] < begin + settles[index]:
            short[index] = f"band {band} code {code}: no settled period in the segment"
            results.append(None)
            continue
        edges = [first_phase[index]] + [measure.crossings(time[inside], waves[f"v(phase{k})"][inside], level, "rising")
                                        for k in range(1, 8)]
        tail = [group[group >= window[0] - period / 2] for group in edges]
        _, spacing = measure.spacing_errors(tail, period)
        results.append({"frequency": 1 / period, "spacing": spacing,
                        "current": window_mean(time, waves["i(vring_ground)"], window[0], window[-1]),
                        "tail": window_mean(time, waves["v(xoscillator.tail)"], window[0], window[-1]),
                        "tail_max": float(np.max(waves["v(xoscillator.tail)"][inside]))})

    # a short segment is counted at its highest frequency, so its periods are not undercounted
    frequencies = [result["frequency"] if result else max(high, rough.get(segment, 0.0))
                   for result, segment, (_, high) in zip(results, segments, estimates)]
    periods = sum((end - (ends[index - 1] if index else 0.0)) * frequency
                  for index, (frequency, end) in enumerate(zip(frequencies, ends)))
    periods += lost * frequencies[0]

    # start-up from every node at 0 V: eight phases in order within a tenth of their spacing
    started, late = None, False
    if results[0]:
        first = time <= ends[0]
        period = 1 / results[0]["frequency"]
        edges = [measure.crossings(time[first], waves[f"v(phase{k})"][first], level, "rising") for k in range(8)]
        try:
            started = measure.start_time(edges, period, 0.1 * period / 8, cycles=MEASURE_PERIODS)
            if started > edges[0][-(MEASURE_PERIODS + 1)]:
                short[0] = f"band {segments[0][0]}: the phases settle after the measured periods"
        except ValueError as error:
            short[0] = f"band {segments[0][0]}: {error}"
        if 0 in short:
            results[0], started, late = None, None, True
    startup = None if started is None else started - PD_RELEASE
    return Readings(results, startup, periods, rough, dict(sorted(short.items())), late)


def oscillator_run(folder, segments, estimates, startup, temperature=None):
    """Results by segment, start-up time and periods of one run, or ShortWindow for a segment too short to read."""
    readings = segment_readings(folder, segments, estimates, startup, temperature)
    if readings.short:
        raise ShortWindow(next(iter(readings.short.values())), readings.rough)
    return readings.results, readings.startup, readings.periods


def segment_settles(segments, startup):
    """Settling time ahead of each segment's measured periods, the first one's from power-down."""
    settles = [PD_RELEASE + startup + STARTUP_SETTLE]
    settles += [SETTLE if code == previous else STEP_SETTLE if code else STEP_SETTLE_CODE0
                for (_, previous), (_, code) in zip(segments, segments[1:])]
    return settles


def pilot_estimate(slowest, pilot, band, code):
    """Expected (low, high) frequency of band at code from band 15 and the pilot run of band 0 at code 255.

    The period is taken as linear in the band number, as it is in the bank capacitance while the bank
    bits keep their drawn weights, with band 0's share of band 15's period at code 255 kept at every code.
    """
    share = slowest[PILOT[1]] / pilot
    period = (share + (1 - share) * band / 15) / slowest[code]
    return 0.9 / period, 1.15 / period


def pilot_run(folder, budget):
    """Rough frequency of band 0 at code 255, the fastest setting, from its last periods after start-up."""
    stop = PD_RELEASE + FIRST_STARTUP
    waves, lost = core.run_oscillator(folder / "pilot", [PILOT[0]], [PILOT[1]], stop, max_step=STEP_LIMIT,
                                      pd_release=PD_RELEASE)
    edges = measure.crossings(waves["time"], waves["v(phase0)"], spice.parameter("vdd") / 2, "rising")
    if edges.size < MEASURE_PERIODS + 1:
        raise RuntimeError(f"band {PILOT[0]} at code {PILOT[1]} gave {edges.size} edges of phase0 in "
                           f"{stop * 1e9:.3g} ns")
    frequency = 1 / float(np.mean(np.diff(edges[-(MEASURE_PERIODS + 1):])))
    budget.add("pilot", (stop + lost) * frequency)
    progress(f"pilot band {PILOT[0]} code {PILOT[1]}: {frequency / 1e9:.3f} GHz", budget)
    return frequency


def group_segments(group):
    """Every band of the group at one code, then back through them at the next, so the code steps only twice."""
    return [(band, code) for index, code in enumerate(CODES) for band in group[::1 - 2 * (index % 2)]]


def group_run(folder, budget, group, estimates, allowance, slowest=None):
    """One group of bands from power-down, then again for the segments that were too short to read.

    Only those segments run again, in a run of their own from power-down, so a band that runs slower than
    planned costs its own segments and not its whole group. Returns the results by segment and the group's
    start-up time.
    """
    segments = group_segments(group)
    estimates = list(estimates)
    name = f"bands{group[0]}"
    results, startup = [None] * len(segments), None
    pending = list(range(len(segments)))
    for attempt in range(3):
        run = segment_readings(folder / (f"{name}_again{attempt}" if attempt else name),
                               [segments[index] for index in pending], [estimates[index] for index in pending],
                               allowance)
        budget.add(name, run.periods)
        for index, result in zip(pending, run.results):
            results[index] = result
        if pending[0] == 0 and run.results[0]:
            startup = run.startup
        missing = [index for index in pending if results[index] is None]
        if not missing:
            break
        reason = next(iter(run.short.values()))
        if attempt == 2:
            raise ShortWindow(f"bands {group[0]} to {group[-1]}: {reason}", run.rough)

        # a short segment is sized from its own last periods, and one that gave no two edges for band 15,
        # since with every bank capacitor on no band runs slower at the same code
        if slowest:
            progress(f"bands {group[0]} to {group[-1]}: {len(missing)} of {len(pending)} segments too short "
                     f"({reason}); run them again with windows from their own periods", budget)
            for index in missing:
                segment, (low, high) = segments[index], estimates[index]
                estimates[index] = ((0.85 * run.rough[segment], 1.15 * run.rough[segment]) if segment in run.rough
                                    else (min(low, slowest[segment[1]]), high))
        else:
            progress(f"bands {group[0]} to {group[-1]}: {len(missing)} of {len(pending)} segments too short "
                     f"({reason}); run them again with twice the windows", budget)
            for index in missing:
                estimates[index] = (estimates[index][0] / 2, estimates[index][1])

        # a late start, or a first segment without two edges, may come from the start-up allowance
        first = segments[pending[0]]
        if run.late or (pending[0] in missing and first not in run.rough):
            allowance *= 2
        pending = missing

    measured = {}
    for (band, code), result in zip(segments, results):
        measured.setdefault(band, {})[code] = result
    for band in group:
        progress(f"band {band}: " + ", ".join(f"code {code} {measured[band][code]['frequency'] / 1e9:.4f} GHz"
                                              for code in CODES)
                 + (f", start-up {startup * 1e9:.2f} ns" if band == group[0] else ""), budget)
    return results, startup


def band_runs(folder, budget, side=()):
    """Every band at codes 255, 128 and 0, and the results of the side jobs.

    Band 15 and a pilot run of band 0 go first, beside the side jobs. Every other group is sized from those
    two alone, so the four remaining groups run side by side.
    """
    first, pilot, *side_results = slots.together([
        lambda: group_run(folder, budget, GROUPS[0], [FIRST_GUESS] * len(group_segments(GROUPS[0])),
                          FIRST_STARTUP),
        lambda: pilot_run(folder, budget)] + list(side))
    measured, startups = {}, {}
    for (band, code), result in zip(group_segments(GROUPS[0]), first[0]):
        measured.setdefault(band, {})[code] = result
    startups[GROUPS[0][0]] = first[1]
    slowest = {code: measured[15][code]["frequency"] for code in CODES}
    allowance = STARTUP_MARGIN * first[1] + 2 / first[0][0]["frequency"]

    plans = [(group, [pilot_estimate(slowest, pilot, band, code) for band, code in group_segments(group)])
             for group in GROUPS[1:]]
    runs = slots.map(lambda plan: group_run(folder, budget, plan[0], plan[1], allowance, slowest), plans)
    for (group, _), (results, startup) in zip(plans, runs):
        for (band, code), result in zip(group_segments(group), results):
            measured.setdefault(band, {})[code] = result
        startups[group[0]] = startup
    last = runs[-1][0][0]["frequency"]
    return measured, startups, STARTUP_MARGIN * max(startups.values()) + 2 / last, side_results


def band_table(measured, dac):
    """(16, 256) frequency table: each band's three measured codes joined along the DAC's own current.

    Frequency is interpolated monotonically in the DAC's share of its full scale, so the DAC's step
    pattern carries into the table.
    """
    share = (dac - dac[0]) / (dac[-1] - dac[0])
    table = np.zeros((16, 256))
    points = sorted(CODES)
    for band in range(16):
        curve = PchipInterpolator(share[points], [math.log(measured[band][code]["frequency"]) for code in points])
        table[band] = np.exp(curve(share))
    return table


def check_ends(dac, rest, point):
    """The held reference line must give the DAC's currents at codes 0 and 255 that the bias itself gives."""
    for index, code in ((0, 0), (-1, 255)):
        error = dac[index] + rest - point[f"tail_current_{code}"]
        if abs(error) > 0.5 * (dac[-1] - dac[0]) / 255:
            raise RuntimeError(f"the DAC table's code {code} is {error * 1e6:.3f} uA off the bias's own operating point")


def tracking_ratio(gm, pump, resistor, dac):
    unit = (dac[-1] - dac[0]) / 255
    return gm * pump * resistor / unit


def drift_run(folder, budget, band, code, frequency, allowance, temperature):
    estimates = [(frequency * 0.85, frequency * 1.2)]
    name = f"drift_{temperature:g}C"
    results, _, periods = oscillator_run(folder / name, [(band, code)], estimates, STARTUP_MARGIN * allowance,
                                         temperature=temperature)
    budget.add(name, periods)
    progress(f"drift run at {temperature:g} C: band {band} code {code} {results[0]['frequency'] / 1e9:.4f} GHz",
             budget)
    return results[0]["frequency"]


def drift(frequencies):
    cold, hot = frequencies
    span = DRIFT_TEMPERATURES[1] - DRIFT_TEMPERATURES[0]
    return 100 * abs(hot - cold) / min(hot, cold), (hot - cold) / (0.5 * (hot + cold)) / span


def typical_ratio(folder, budget, tail_voltage):
    """gm*I_cp*R over the DAC unit from the typical corner's own decks at this corner's tail voltage."""
    header = characterise.corner_header(TRACKING_CORNER)
    point = characterise.bias_point(folder, tail_voltage, header=header)
    dac = characterise.dac_table(folder, tail_voltage, point["line_dac"], header=header, codes=(0, 255))
    gm, rest = characterise.vtoi_gain(folder, tail_voltage, header=header)
    check_ends(dac, rest, point)
    up, down = characterise.pump_currents(folder, point["bias_current_cp"], header=header, offsets=(0.0,))
    resistor = characterise.resistor(folder, header=header)
    progress("typical-corner decks for tracking", budget)
    return tracking_ratio(gm, 0.5 * (up[0][PUMP_MID] + down[0][PUMP_MID]), resistor, dac)


def lock_time_runs(worst):
    """(fref, start phase) of the lock-time runs: every reference of the sweep at one start phase, taken
    in turn, and the references of the sweep's worst trims at every start phase.

    The worst trims are the lowest and highest alpha, the start code farthest from the lock code, and
    the highest and lowest start codes (a start code in the DAC's top eighth lengthens the schedule).
    Which gear ends on reversals and which runs its 64 decisions depends on the noise and the phase
    more than on the trim, so the sweep itself is run as well.
    """
    references = sorted({case.fref for case in worst.cases})
    runs = [(fref, START_PHASES[index % len(START_PHASES)]) for index, fref in enumerate(references)]
    locked = [case for case in worst.cases if case.locks]
    picks = [min(locked, key=lambda case: case.alpha), max(locked, key=lambda case: case.alpha),
             max(locked, key=lambda case: abs(case.start - case.code)),
             max(locked, key=lambda case: case.start), min(locked, key=lambda case: case.start)]
    for fref in sorted({case.fref for case in picks}):
        runs += [(fref, phase) for phase in START_PHASES if (fref, phase) not in runs]
    return runs


def model_rows(parameters, folder, budget, every_phase=False):
    """Lock time, worst-case bandwidth, peaking, sigma and the temperature ramps from the fitted model.

    Returns the figures and, when some case never locks, a message saying where; the rows of the
    figures that such a case would set are then left out. every_phase runs the lock time at every
    reference of the sweep and every start phase, about four times the CPU time.
    """
    try:
        from eldring import logic_sim, model
    except ImportError as error:
        raise RuntimeError(f"the loop model cannot run: {error}") from error

    figures = {}
    failures = []
    first, last = (spice.parameter(name) for name in (REFERENCES[0], REFERENCES[-1]))
    worst = model.worst_case_bandwidth(parameters, references=model.reference_sweep(first, last))
    locked = [case for case in worst.cases if case.locks]
    out_of_reach = [case for case in worst.cases if case.code is None]
    cal_fail = [case for case in worst.cases if not case.calibrates]
    figures["model_cases"] = len(worst.cases)
    figures["model_cases_out_of_reach"] = len(out_of_reach)
    figures["model_cases_cal_fail"] = len(cal_fail)
    figures["model_references"] = len({case.fref for case in worst.cases})
    figures["model_sigma_ps"] = worst.low_case.sigma * 1e12
    figures["model_sigma_min_ps"] = min(case.sigma for case in locked) * 1e12
    figures["model_alpha_min"] = min(case.alpha for case in locked)
    figures["model_alpha_max"] = max(case.alpha for case in locked)
    for name, case in (("low", worst.low_case), ("high", worst.high_case), ("peaking", worst.peaking_case)):
        progress(f"model {name} case: {case.fref / 1e6:g} MHz band {case.band} lock code {case.code:.1f} counts "
                 f"{case.count_low} {case.count_high} start {case.start} pump {case.pump} noise x{case.noise_scale:g} "
                 f"alpha {case.alpha:.4f} {case.bandwidth / 1e6:.3f} MHz {case.peaking:.3f} dB", budget)
    if worst.failed:
        shown = worst.failed[0]
        failures.append(f"{len(worst.failed)} of {len(worst.cases)} sweep cases never lock, first at "
                        f"{shown.fref / 1e6:g} MHz band {shown.band} counts {shown.count_low} {shown.count_high}")
    else:
        figures["model_bandwidth_min_mhz"] = worst.low / 1e6
        figures["model_bandwidth_max_mhz"] = worst.high / 1e6
        figures["model_peaking_db"] = worst.peaking
    progress(f"model bandwidth {worst.low / 1e6:.2f} to {worst.high / 1e6:.2f} MHz, peaking {worst.peaking:.2f} dB "
             f"over {len(worst.cases)} cases", budget)

    held = 1
    for start, end in (DRIFT_TEMPERATURES, DRIFT_TEMPERATURES[::-1]):
        ramp = model.temperature_ramp(parameters, start=start, end=end)
        held &= int(ramp.held)
        progress(f"model ramp {start:g} to {end:g} C: held {ramp.held}, codes {ramp.lowest_code} to "
                 f"{ramp.highest_code}", budget)
    figures["model_drift_lock_held"] = held

    if every_phase:
        runs = [(fref, phase) for fref in sorted({case.fref for case in worst.cases}) for phase in START_PHASES]
    else:
        runs = lock_time_runs(worst)
        trims = sorted({fref for fref, _ in runs[figures["model_references"]:]})
        progress("model lock time at every reference, and at every phase at "
                 + ", ".join(f"{fref / 1e6:g}" for fref in trims) + " MHz", budget)
    times = logic_sim.lock_runs(parameters, runs, folder / "lock_times", seed=1)
    figures["model_lock_time_cases"] = len(times)
    missing = [(fref, phase) for fref, phase, seconds in times if seconds is None]
    if missing:
        failures.append("lock never rose in the model at " +
                        ", ".join(f"{fref / 1e6:g} MHz phase {phase:g}" for fref, phase in missing))
    else:
        slowest = max(times, key=lambda time: time[2])
        figures["model_lock_time_us"] = slowest[2] * 1e6
        progress(f"model lock time {slowest[2] * 1e6:.3f} us at {slowest[0] / 1e6:g} MHz phase {slowest[1]:g}, "
                 f"worst of {len(times)} cases", budget)
    return figures, "; ".join(failures) or None


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner")
    parser.add_argument("--folder")
    parser.add_argument("--plots")
    parser.add_argument("--parameters-out")
    parser.add_argument("--model", help="run only the model rows, on a parameter set that a run wrote")
    parser.add_argument("--every-phase", action="store_true",
                        help="lock time at every reference of the sweep and every start phase")
    args = parser.parse_args(argv)
    folder = spice.bench_folder("blocks", args.corner, args.folder)
    corner = spice.corner_name()
    slots.hold_process()
    budget = Budget()
    figures = {}
    if args.model:
        return model_alone(args.model, folder, budget, args.every_phase)

    # oscillator over its bands, with the blocks that need no tail voltage
    blocks = folder / "blocks"

    def announced(message, function, *args):
        def job():
            result = function(*args)
            progress(message, budget)
            return result
        return job

    side = [announced("resistor", characterise.resistor, blocks), announced("bbpd", characterise.bbpd_offset, blocks)]
    side += [announced(f"{name} bench", block_bench, name, blocks) for name in BLOCK_BENCHES]
    measured, startups, allowance, (resistor, offset, *benches) = band_runs(folder / "oscillator", budget, side)
    for result in benches:
        figures.update(result)
    fref = spice.parameter("fref")
    target = TARGET_RATIO * fref
    mid = {band: measured[band][128]["frequency"] for band in range(16)}
    nearest = min(range(16), key=lambda band: abs(mid[band] - target))
    tail_voltage = measured[nearest][128]["tail"]

    # tail feeds
    point = characterise.bias_point(blocks, tail_voltage)
    dac, (gm, rest), (up, down), release = slots.together([
        announced("dac table", characterise.dac_table, blocks, tail_voltage, point["line_dac"]),
        announced("transconductor", characterise.vtoi_gain, blocks, tail_voltage),
        announced("pump", characterise.pump_currents, blocks, point["bias_current_cp"]),
        announced("bias release", characterise.bias_release, blocks, tail_voltage)])
    check_ends(dac, rest, point)

    # model parameters from this run alone
    table = band_table(measured, dac)
    pump = 0.5 * (up[1] + down[1])
    reach, reach_target, reach_band = measure.dac_reach(table, *RANGE)
    lock = measure.lock_code(table[nearest], target)
    lock_frequency = float(np.interp(round(lock), np.arange(256), table[nearest]))

    # drift, and tracking against the typical corner's own decks, which take this corner's tail voltage
    # because no oscillator runs at tt here
    ratio = tracking_ratio(gm, pump[PUMP_MID], resistor, dac)
    jobs = [partial(drift_run, folder / "drift", budget, nearest, int(round(lock)), lock_frequency, allowance,
                    temperature) for temperature in DRIFT_TEMPERATURES]
    if corner != TRACKING_CORNER:
        jobs.append(partial(typical_ratio, folder / "typical", budget, tail_voltage))
    results = slots.together(jobs)
    drift_pct, drift_per_kelvin = drift(results[:2])
    ratio_tt = results[2] if corner != TRACKING_CORNER else ratio

    frequency = {(band, code): measured[band][code]["frequency"] for band in range(16) for code in CODES}
    # shared range of each band and the next, negative where they leave a gap
    overlaps = [(min(frequency[(band, 255)], frequency[(band + 1, 255)]) -
                 max(frequency[(band, 0)], frequency[(band + 1, 0)])) / frequency[(band, 0)] * 100 for band in range(15)]
    betas = [math.log(frequency[(band, 255)] / frequency[(band, 0)]) /
             math.log(measured[band][255]["current"] / measured[band][0]["current"]) for band in range(16)]
    steps = np.diff(dac) / ((dac[-1] - dac[0]) / 255)
    span = table[nearest, 255] - table[nearest, 0]
    spread = np.abs(up - down) / (0.5 * (up + down)) * 100

    figures.update({
        "osc_low_ghz": frequency[(15, 0)] / 1e9,
        "osc_high_ghz": frequency[(0, 255)] / 1e9,
        "band_overlap_pct": min(overlaps),
        "band_spacing_error_ps": max(measured[band][code]["spacing"] for band in range(16) for code in CODES) * 1e12,
        "startup_ns": max(startups.values()) * 1e9,
        "band8_code128_ghz": frequency[(8, 128)] / 1e9,
        "beta_min": min(betas),
        "beta_max": max(betas),
        "beta_target_band": betas[nearest],
        "target_band": nearest,
        "lock_code": lock,
        "dac_mhz_per_lsb": span / 255 / 1e6,
        "dac_span_pct": span / table[nearest, 128] * 100,
        "tail_v": tail_voltage,
        "tail_max_v": max(measured[band][code]["tail_max"] for band in range(16) for code in CODES),
        "drift_pct": drift_pct,
        "dac_reach_pct": reach,
        "dac_reach_target_ghz": reach_target / 1e9,
        "dac_reach_band": reach_band,
        "reach_margin_pct": reach - max(drift_pct, 3.0),
        "dac_max_step_lsb": float(np.max(steps)),
        "dac_min_step_lsb": float(np.min(steps)),
        "dac_lsb_ua": (dac[-1] - dac[0]) / 255 * 1e6,
        "dac_full_scale_ua": (dac[-1] - dac[0]) * 1e6,
        "dac_zero_code_ua": dac[0] * 1e6,
        "vtoi_gm_us": gm * 1e6,
        "vtoi_rest_ua": rest * 1e6,
        "resistor_kohm": resistor / 1e3,
        "bias_current_ua": point["bias_current_dac"] * 1e6,
        "bias_overshoot_mv": release.overshoot * 1e3,
        "bias_settle_ns": release.settle * 1e9,
        "bias_ripple_mv": release.ripple * 1e3,
        "bias_late_swing_mv": release.swings[-1] * 1e3,
        "bias_late_drift_mv": release.drift * 1e3,
        "bbpd_offset_ps": offset * 1e12,
        "pump_mismatch_pct": float(np.max(spread)),
        "tracking_ratio": ratio,
        "tracking_ratio_tt": ratio_tt,
    })
    for code in range(8):
        figures[f"pump_current_ua_{code}"] = pump[code] * 1e6
    for code in range(1, 8):
        figures[f"pump_ratio_{code}"] = pump[code] / pump[code - 1]
    figures["pump_span_ratio"] = pump[7] / pump[0]
    figures["tracking_vs_tt_pct"] = 100 * (ratio / ratio_tt - 1)

    record = {"generated_by": "benches/blocks.py, a record of its own run that nothing reads back",
              "corner": corner, "bands": {band: {code: measured[band][code] for code in CODES} for band in range(16)},
              "startups": startups, "dac": dac.tolist(), "table": table.tolist(), "pump_up": up.tolist(),
              "pump_down": down.tolist(), "drift_per_kelvin": drift_per_kelvin, "figures": figures}
    (folder / "characterisation.json").write_text(json.dumps(record, indent=1) + "\n")

    try:
        from eldring import model
    except ImportError as error:
        raise RuntimeError(f"the loop model cannot run: {error}") from error
    command = " ".join(["python3", "benches/blocks.py"] + list(sys.argv[1:] if argv is None else argv))
    parameters = model.Parameters(
        corner=corner, table=table, dac_current=dac, vtoi_gm=gm, pump_current=pump, resistor=resistor,
        bbpd_offset=offset, noise=0.0, drift_per_kelvin=drift_per_kelvin, temperature=spice.parameter("temp"),
        fref=fref, ratio=TARGET_RATIO,
        generated_by=f"{command} at corner {corner}, schematic; noise is the jitter budget's oscillator share")
    alpha_mid = model.alpha(parameters, nearest, lock, PUMP_MID)
    parameters = dataclasses.replace(parameters, noise=model.budget_noise(alpha_mid))
    figures["alpha_mid"] = alpha_mid
    figures["model_noise_budget_ps"] = parameters.noise * 1e12
    low, high = model.trim_counts(parameters, nearest, fref)
    figures["trim_count_difference"] = high - low
    if args.parameters_out:
        parameters.to_json(args.parameters_out)
    rows, failure = model_rows(parameters, folder / "model", budget, args.every_phase)
    figures.update(rows)

    figures["oscillator_periods"] = budget.periods
    figures["cpu_s"] = budget.used()
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for band in range(16):
        print("band {:2d}: ".format(band) + "  ".join(
            f"code {code} {frequency[(band, code)] / 1e9:.4f} GHz {measured[band][code]['current'] * 1e6:.1f} uA"
            for code in sorted(CODES)))
    if args.plots:
        plot_tuning(Path(args.plots) / f"tuning_{corner}.png", table, corner)
    # a loop that never locks is a result, not a failed simulation, so the rows it would set are left
    # out and fail on their own
    if failure:
        print(f"model rows left out: {failure}", file=sys.stderr)
    return 0


def model_alone(path, folder, budget, every_phase=False):
    """Model rows of a saved parameter set, with no circuit run; the figures are those of the set's run."""
    from eldring import model

    parameters = model.Parameters.from_json(path)
    if parameters.corner != spice.corner_name():
        raise RuntimeError(f"{path} was measured at corner {parameters.corner}, not {spice.corner_name()}")
    figures, failure = model_rows(parameters, folder / "model", budget, every_phase)
    figures["cpu_s"] = budget.used()
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if failure:
        print(f"model rows left out: {failure}", file=sys.stderr)
    return 0


def plot_tuning(path, table, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(6, 4))
    for band in range(16):
        axes.plot(np.arange(256), table[band] / 1e9, label=f"{band}")
    axes.axhspan(RANGE[0] / 1e9, RANGE[1] / 1e9, color="grey", alpha=0.15)
    axes.set_xlabel("dac code")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(f"tuning curves at {corner}, band 0 on top (schematic)")
    figure.tight_layout()
    figure.savefig(path, dpi=90)


if __name__ == "__main__":
    sys.exit(main())
