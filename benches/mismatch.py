#!/usr/bin/env python3
"""Seeded threshold mismatch on every device of the core, and each sample's loop after trim, at one corner."""

import argparse
import dataclasses
import math
import sys
import threading
from functools import partial
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import numpy as np  # noqa: E402
from scipy.interpolate import PchipInterpolator  # noqa: E402

import blocks  # noqa: E402
from eldring import characterise, core, measure, mismatch, slots, spice  # noqa: E402

SEEDS = tuple(range(1, 21))
PROBE_CODES = (128, 0, 255)
ENDS = (0, 255)
PROBE_WINDOW = (0.85, 1.2)
RELEASE_WINDOW = (0.9, 1.15)
# a sample's start-up allowance is one and a half times the nominal start-up of its band group, since the
# offsets slow some parts' start; a late start doubles it again. The bias now approaches its operating point
# from below, so the nominal start-up at ss is 4.01 ns on band 3, and the 20 parts started in 2.49 to 4.29 ns
# and seed 17 in 7.14 ns, inside 1.5 times with the settling that follows; twice took 3099 periods (run
# MISMATCHFIX-ss)
STARTUP_FACTOR = 1.5
# pooled DAC runs are tilted by this share of an LSB a code, so the model's table still rises with code
POOL_TILT = 1e-4


def progress(message, budget):
    line = f"[mismatch {budget.used():6.0f} cpu s, {budget.periods:6.0f} periods] {message}\n"
    with budget.lock:
        sys.stderr.write(line)
        sys.stderr.flush()


class SampleError(RuntimeError):
    pass


class Part:
    """One seed's offsets, written into every deck of the sample and kept for its table."""

    def __init__(self, seed, sigma):
        self.seed = seed
        self.sigma = sigma
        self.offsets = {}
        self.lock = threading.Lock()

    def prepare(self, text):
        text = text.replace(f".include {core.OSCILLATOR}", core.OSCILLATOR.read_text())
        if ".include " + str(ROOT / "netlists") in text:
            raise SampleError("a deck of the sample still includes one of the project's netlists")
        present = {match.group(1).lower() for match in mismatch.SUBCKT.finditer(text)}
        text, offsets = mismatch.apply(text, self.seed, self.sigma, cells=[cell for cell in core.CELLS
                                                                           if cell in present])
        with self.lock:
            for path, device, value in offsets:
                key = (path.split(".")[-1], device)
                if self.offsets.setdefault(key, value) != value:
                    raise SampleError(f"{key[0]} {key[1]} carries two offsets in one sample")
        return text

    def table(self):
        with self.lock:
            return mismatch.table([(instance, device, value) for (instance, device), value in self.offsets.items()])


@dataclasses.dataclass
class Readings:
    results: list
    startup: float | None
    periods: float
    rough: dict
    short: dict
    late: bool


def segment_readings(folder, segments, estimates, allowance, prepare):
    """One sample's run from power-down through segments of (band, code), with frequency, spacing and duty
    of each segment's last periods and the start-up of the first."""
    settles = blocks.segment_settles(segments, allowance)
    lengths = [settle + blocks.SEGMENT_PERIODS / low for settle, (low, _) in zip(settles, estimates)]
    ends = list(np.cumsum(lengths))
    step = min(blocks.STEP_LIMIT, 1 / (blocks.STEPS_PER_CYCLE * max(high for _, high in estimates)))
    waves, lost = core.run_oscillator(folder, [band for band, _ in segments], [code for _, code in segments],
                                      ends[-1], changes=ends[:-1], max_step=step, pd_release=blocks.PD_RELEASE,
                                      prepare=prepare)
    time = waves["time"]
    level = spice.parameter("vdd") / 2
    begins = [0.0] + ends[:-1]
    insides = [(time >= begin) & (time <= end) for begin, end in zip(begins, ends)]
    first_phase = [blocks.rising_edges(time[inside], waves["v(phase0)"][inside], level) for inside in insides]
    rough = {segment: 1 / float(last[-1] - last[-2]) for segment, last in zip(segments, first_phase) if last.size >= 2}

    results, short = [], {}
    for index, (band, code) in enumerate(segments):
        inside = insides[index]
        if first_phase[index].size < blocks.MEASURE_PERIODS + 1:
            short[index] = f"band {band} code {code}: {first_phase[index].size} edges of phase0"
            results.append(None)
            continue
        window = first_phase[index][-(blocks.MEASURE_PERIODS + 1):]
        period = float(np.mean(np.diff(window)))
        if index and window[0] < begins[index] + settles[index]:
            short[index] = f"band {band} code {code}: no settled period in the segment"
            results.append(None)
            continue

        # spacing and duty over the measured periods alone
        edges = [first_phase[index]] + [measure.crossings(time[inside], waves[f"v(phase{k})"][inside], level, "rising")
                                        for k in range(1, 8)]
        _, spacing = measure.spacing_errors([group[group >= window[0] - period / 2] for group in edges], period)
        kept = inside & (time >= window[0] - period / 2)
        duty = measure.worst_duty_error([measure.duty_cycles(time[kept], waves[f"v(phase{k})"][kept], level)
                                         for k in range(8)])
        results.append({"frequency": 1 / period, "spacing": spacing, "duty": duty,
                        "tail": blocks.window_mean(time, waves["v(xoscillator.tail)"], window[0], window[-1])})

    frequencies = [result["frequency"] if result else max(high, rough.get(segment, 0.0))
                   for result, segment, (_, high) in zip(results, segments, estimates)]
    periods = sum((end - begin) * frequency for begin, end, frequency in zip(begins, ends, frequencies))
    periods += lost * frequencies[0]

    # eight phases in order within a tenth of their spacing of the settled pattern, from every node at 0 V
    started, late = None, False
    if results[0]:
        first = time <= ends[0]
        period = 1 / results[0]["frequency"]
        edges = [measure.crossings(time[first], waves[f"v(phase{k})"][first], level, "rising") for k in range(8)]
        try:
            started = start_time(edges, period, edges[0][-(blocks.MEASURE_PERIODS + 1)])
            if started > edges[0][-(blocks.MEASURE_PERIODS + 1)]:
                short[0] = f"band {segments[0][0]}: the phases settle after the measured periods"
        except ValueError as error:
            short[0] = f"band {segments[0][0]}: {error}"
        if 0 in short:
            results[0], started, late = None, None, True
    startup = None if started is None else started - blocks.PD_RELEASE
    return Readings(results, startup, periods, rough, dict(sorted(short.items())), late)


def start_time(edges, period, settled):
    """measure.start_time on the edges with each phase's own offset over the periods from settled taken off.

    A mismatched ring holds spacing errors of its own, which can exceed the tenth of a spacing that
    start_time allows around the ideal spacing, so the ring would never count as started. The spacing
    row judges those errors.
    """
    errors, _ = measure.spacing_errors([group[group >= settled - period / 2] for group in edges], period)
    offsets = np.concatenate(([0.0], np.cumsum(errors.mean(axis=0))[:-1]))
    return measure.start_time([group - offset for group, offset in zip(edges, offsets)], period,
                              0.1 * period / 8, cycles=blocks.MEASURE_PERIODS)


def oscillator_run(folder, segments, estimates, allowance, part, budget):
    """Readings of a run with every segment read, running it again with windows from its own periods.

    A late start doubles the start-up allowance. A third run with a segment too short fails the sample.
    """
    estimates = list(estimates)
    for attempt in range(3):
        run = segment_readings(folder if not attempt else folder.with_name(f"{folder.name}_again{attempt}"),
                               segments, estimates, allowance, part.prepare)
        budget.add(f"seed{part.seed}_{folder.name}_{attempt}", run.periods)
        if not run.short:
            return run
        reason = next(iter(run.short.values()))
        if attempt == 2:
            raise SampleError(f"seed {part.seed}, {folder.name}: {reason}")
        progress(f"seed {part.seed} {folder.name}: {len(run.short)} of {len(segments)} segments too short "
                 f"({reason}); run again", budget)
        estimates = [(0.85 * run.rough[segment], 1.15 * run.rough[segment]) if segment in run.rough
                     else (low / 2, high) for segment, (low, high) in zip(segments, estimates)]
        if run.late or segments[0] not in run.rough:
            allowance *= 2


def band_row(points, dac):
    """Frequency at every code of one band from its measured codes, joined along the DAC's own current as
    the blocks bench joins them."""
    share = (dac - dac[0]) / (dac[-1] - dac[0])
    codes = sorted(points)
    curve = PchipInterpolator(share[codes], [math.log(points[code]) for code in codes])
    return np.exp(curve(share))


def sample_table(nominal, rows, dac):
    """(16, 256) table of a sample: its measured rows, and for every other band the nominal frequencies at
    the nominal run's codes, each scaled by the nearest measured band's ratio to its own nominal frequency
    at that code, joined along the sample's DAC current."""
    table = np.array(nominal, dtype=float)
    for band in range(table.shape[0]):
        if band in rows:
            table[band] = rows[band]
        else:
            nearest = min(rows, key=lambda measured: (abs(measured - band), measured))
            table[band] = band_row({code: nominal[band, code] * rows[nearest][code] / nominal[nearest, code]
                                    for code in blocks.CODES}, dac)
    return table


def nearest_setting(table, target, mid_code=128):
    """Band whose mid-code frequency is nearest target, and the code of that band nearest target."""
    table = np.asarray(table)
    band = int(np.argmin(np.abs(table[:, mid_code] - target)))
    return band, int(np.argmin(np.abs(table[band] - target)))


def lsb(dac):
    return (dac[-1] - dac[0]) / (len(dac) - 1)


def dac_steps(dac, unit):
    """Every step between adjacent codes, in units of the nominal LSB."""
    return np.diff(np.asarray(dac, dtype=float)) / unit


def pooled(dac, unit):
    """The DAC table with each run that steps backwards pooled to its mean, then tilted by POOL_TILT of an
    LSB a code so that it rises with code; unchanged when it already does. Returns it and the pooled codes."""
    dac = np.asarray(dac, dtype=float)
    if np.all(np.diff(dac) > 0):
        return dac, 0
    runs = []
    for value in dac:
        runs.append([value, 1])
        while len(runs) > 1 and runs[-2][0] >= runs[-1][0]:
            value, count = runs.pop()
            mean, before = runs[-1]
            runs[-1] = [(mean * before + value * count) / (before + count), before + count]
    result = np.concatenate([np.full(count, mean) for mean, count in runs])
    return result + POOL_TILT * unit * np.arange(dac.size), int(sum(count for _, count in runs if count > 1))


def sample_parameters(nominal, table, dac, gm, up, down, seed):
    """The nominal parameter set with the sample's ring table, DAC table, transconductor gain and pump."""
    return dataclasses.replace(
        nominal, table=table, dac_current=dac, vtoi_gm=gm, pump_current=0.5 * (np.asarray(up) + np.asarray(down)),
        generated_by=f"{nominal.generated_by}; seed {seed}: ring rows, dac, vtoi gain and pump of the sample")


WORST = {"spacing_error_ps": max, "duty_error_pct": max, "startup_ns": max, "dac_min_step_lsb": min,
         "dac_max_step_lsb": max, "bandwidth_low_mhz": min, "bandwidth_high_mhz": max}


def worst(samples):
    """Worst figure over the samples and the seed that gives it, by the sense of each row."""
    figures, seeds = {}, {}
    for name, pick in WORST.items():
        values = [(sample[name], sample["seed"]) for sample in samples if sample.get(name) is not None]
        if len(values) < len(samples) or not values:
            continue
        value, seed = pick(values, key=lambda item: item[0])
        figures[name], seeds[name] = value, seed
    return figures, seeds


@dataclasses.dataclass
class Nominal:
    band: int
    code: int
    table: np.ndarray
    dac: np.ndarray
    allowance: float
    parameters: object
    figures: dict


def group_of(band):
    return next(group for group in blocks.GROUPS if band in group)


def nominal_run(folder, budget):
    """The bench's own nominal characterisation at the corner, as the blocks bench makes it."""
    from eldring import model

    fixed = folder / "blocks"
    side = [partial(characterise.resistor, fixed), partial(characterise.bbpd_offset, fixed)]
    measured, startups, _, (resistor, offset) = blocks.band_runs(folder / "oscillator", budget, side)
    fref = spice.parameter("fref")
    target = blocks.TARGET_RATIO * fref
    band = min(range(16), key=lambda one: abs(measured[one][128]["frequency"] - target))
    tail_voltage = measured[band][128]["tail"]

    point = characterise.bias_point(fixed, tail_voltage)
    dac, (gm, rest), (up, down) = slots.together([
        partial(characterise.dac_table, fixed, tail_voltage, point["line_dac"]),
        partial(characterise.vtoi_gain, fixed, tail_voltage),
        partial(characterise.pump_currents, fixed, point["bias_current_cp"], offsets=(0.0,))])
    blocks.check_ends(dac, rest, point)
    table = blocks.band_table(measured, dac)
    corner = spice.corner_name()

    # no drift run here, and the bandwidth rows take the temperature of the corner
    parameters = model.Parameters(
        corner=corner, table=table, dac_current=dac, vtoi_gm=gm, pump_current=0.5 * (up[0] + down[0]),
        resistor=resistor, bbpd_offset=offset, noise=0.0, drift_per_kelvin=0.0,
        temperature=spice.parameter("temp"), fref=fref, ratio=blocks.TARGET_RATIO,
        generated_by=f"python3 benches/mismatch.py at corner {corner}, schematic, nominal devices; noise is the "
                     "jitter budget's oscillator share; drift not measured, set to 0")
    lock = measure.lock_code(table[band], target)
    parameters = dataclasses.replace(
        parameters, noise=model.budget_noise(model.alpha(parameters, band, lock, blocks.PUMP_MID)))
    parameters.to_json(folder / "parameters.json")
    steps = dac_steps(dac, lsb(dac))
    low, high, _, failure = bandwidths(parameters)
    code = int(np.argmin(np.abs(table[band] - target)))
    figures = {"nominal_band": band, "nominal_code": code, "nominal_tail_v": tail_voltage,
               "nominal_spacing_error_ps": max(measured[band][one]["spacing"] for one in blocks.CODES) * 1e12,
               "nominal_dac_lsb_ua": lsb(dac) * 1e6, "nominal_dac_min_step_lsb": float(np.min(steps)),
               "nominal_dac_max_step_lsb": float(np.max(steps)), "nominal_vtoi_gm_us": gm * 1e6,
               "nominal_pump_current_ua": parameters.pump_current[blocks.PUMP_MID] * 1e6}
    if failure is None:
        figures.update({"nominal_bandwidth_low_mhz": low / 1e6, "nominal_bandwidth_high_mhz": high / 1e6})
    else:
        progress(f"nominal model: {failure}", budget)
    allowance = STARTUP_FACTOR * startups[group_of(band)[0]] + 2 / measured[band][255]["frequency"]
    progress(f"nominal: band {band} code {code}, tail {tail_voltage:.4f} V, lsb {lsb(dac) * 1e6:.3f} uA", budget)
    return Nominal(band, code, table, dac, allowance, parameters, figures)


def bandwidths(parameters):
    """Lowest and highest model bandwidth over the reference sweep with the RTL's band choice, the cases that
    never lock, and the reason when there are any (the bandwidths are then those of the cases that lock)."""
    from eldring import model

    first, last = (spice.parameter(name) for name in (blocks.REFERENCES[0], blocks.REFERENCES[-1]))
    try:
        result = model.worst_case_bandwidth(parameters, references=model.reference_sweep(first, last))
    except ValueError as error:
        return None, None, None, str(error)
    if not result.failed:
        return result.low, result.high, 0, None
    shown = result.failed[0]
    cause = "the trim fails" if not shown.calibrates else "the target is out of the band's reach"
    return result.low, result.high, len(result.failed), (
        f"{len(result.failed)} of {len(result.cases)} cases never lock, first at {shown.fref / 1e6:g} MHz band "
        f"{shown.band} counts {shown.count_low} {shown.count_high}, where {cause}")


def run_sample(seed, nominal, folder, budget, sigma):
    """Every measurement of one sample, its model bandwidth after trim, and its offsets table."""
    where = folder / f"seed{seed:02d}"
    part = Part(seed, sigma)
    target = blocks.TARGET_RATIO * spice.parameter("fref")

    # probe on the nominal band, for the sample's own row and tail voltage
    probe = [(nominal.band, code) for code in PROBE_CODES]
    estimates = [(PROBE_WINDOW[0] * nominal.table[band, code], PROBE_WINDOW[1] * nominal.table[band, code])
                 for band, code in probe]
    first = oscillator_run(where / "probe", probe, estimates, nominal.allowance, part, budget)
    tail_voltage = first.results[0]["tail"]

    # tail feeds at dc
    fixed = where / "blocks"
    point = characterise.bias_point(fixed, tail_voltage, prepare=part.prepare)
    dac, (gm, rest), (up, down) = slots.together([
        partial(characterise.dac_table, fixed, tail_voltage, point["line_dac"], prepare=part.prepare),
        partial(characterise.vtoi_gain, fixed, tail_voltage, prepare=part.prepare),
        partial(characterise.pump_currents, fixed, point["bias_current_cp"], offsets=(0.0,), prepare=part.prepare)])
    blocks.check_ends(dac, rest, point)
    unit = lsb(nominal.dac)
    steps = dac_steps(dac, unit)
    model_dac, pooled_codes = pooled(dac, unit)

    # release at the band and code nearest the target
    points = {nominal.band: {code: result["frequency"] for code, result in zip(PROBE_CODES, first.results)}}
    table = sample_table(nominal.table, {nominal.band: band_row(points[nominal.band], model_dac)}, model_dac)
    band, code = nearest_setting(table, target)
    release = [(band, code)] + ([] if band == nominal.band else [(band, end) for end in ENDS])
    estimates = [(RELEASE_WINDOW[0] * table[one, at], RELEASE_WINDOW[1] * table[one, at]) for one, at in release]
    second = oscillator_run(where / "release", release, estimates, nominal.allowance, part, budget)
    for (one, at), result in zip(release, second.results):
        points.setdefault(one, {})[at] = result["frequency"]
    rows = {one: band_row(measured, model_dac) for one, measured in points.items() if len(measured) >= 3}
    table = sample_table(nominal.table, rows, model_dac)

    # spacing and duty at the release code and at both ends of its band
    readings = second.results + ([] if band != nominal.band else first.results[1:])
    parameters = sample_parameters(nominal.parameters, table, model_dac, gm, up[0], down[0], seed)
    low, high, never, failure = bandwidths(parameters)
    (where / "offsets.txt").write_text(part.table())
    parameters.to_json(where / "parameters.json")
    sample = {"seed": seed, "band": band, "code": code, "frequency_ghz": second.results[0]["frequency"] / 1e9,
              "startup_ns": second.startup * 1e9,
              "spacing_error_ps": max(result["spacing"] for result in readings) * 1e12,
              "duty_error_pct": max(result["duty"] for result in readings),
              "dac_min_step_lsb": float(np.min(steps)), "dac_max_step_lsb": float(np.max(steps)),
              "dac_pooled_codes": pooled_codes, "pump_up_ua": up[0][blocks.PUMP_MID] * 1e6,
              "pump_down_ua": down[0][blocks.PUMP_MID] * 1e6, "vtoi_gm_us": gm * 1e6, "tail_v": tail_voltage,
              "bandwidth_low_mhz": None if failure else low / 1e6,
              "bandwidth_high_mhz": None if failure else high / 1e6,
              "locked_low_mhz": None if low is None else low / 1e6,
              "locked_high_mhz": None if high is None else high / 1e6,
              "cases_never_lock": never, "model_failure": failure,
              "devices": len(part.offsets)}
    progress(f"seed {seed}: band {band} code {code} {sample['frequency_ghz']:.4f} GHz, spacing "
             f"{sample['spacing_error_ps']:.2f} ps, duty {sample['duty_error_pct']:.2f} %, dac steps "
             f"{sample['dac_min_step_lsb']:.2f} to {sample['dac_max_step_lsb']:.2f} LSB"
             + (f", bandwidth {low / 1e6:.2f} to {high / 1e6:.2f} MHz" if failure is None else f", model: {failure}"),
             budget)
    return sample


def bias_run(seed, tail_voltage, folder, budget, sigma):
    """One seed's bias released from power-down into its loads with the tail held at tail_voltage, its offsets
    written by the seed's own Part as in every other deck of the sample."""
    try:
        release = characterise.bias_release(folder / f"seed{seed:02d}", tail_voltage,
                                            prepare=Part(seed, sigma).prepare)
    except (SampleError, spice.SimulationError, ValueError) as error:
        progress(f"seed {seed} bias release failed: {error}", budget)
        return {"error": str(error)}
    figures = {"cycling": release.cycling, "swings_mv": [swing * 1e3 for swing in release.swings],
               "drift_mv": release.drift * 1e3, "settle_ns": release.settle * 1e9,
               "overshoot_mv": release.overshoot * 1e3,
               "outputs_ua": {name: abs(current) * 1e6 for name, current in release.currents.items()}}
    progress(f"seed {seed} bias: {bias_text(figures)}", budget)
    return figures


def bias_text(bias):
    if "error" in bias:
        return f"bias release failed, {bias['error']}"
    windows = ", ".join(f"{start * 1e9:g} to {stop * 1e9:g} ns" for start, stop in characterise.LATE_WINDOWS)
    return (("limit cycle" if bias["cycling"] else "no limit cycle") + ", pgate swing "
            + " ".join(f"{swing:.5f}" for swing in bias["swings_mv"]) + f" mV over {windows}, drift "
            f"{bias['drift_mv']:+.5f} mV between them, settled {bias['settle_ns']:.2f} ns, overshoot "
            f"{bias['overshoot_mv']:.1f} mV, outputs " + " ".join(f"{name} {value:.2f}" for name, value in
                                                                 bias["outputs_ua"].items()) + " uA")


def bias_figures(biases):
    """Parts whose bias holds a limit cycle, the largest late swing and the lowest tail output, each with
    its seed; none when a part's release did not finish."""
    if not biases or any("error" in bias for bias in biases.values()):
        return {}, {}
    swing = max(biases, key=lambda seed: biases[seed]["swings_mv"][-1])
    low = min(biases, key=lambda seed: biases[seed]["outputs_ua"]["tail"])
    figures = {"bias_cycling_parts": sum(1 for bias in biases.values() if bias["cycling"]),
               "bias_late_swing_mv": biases[swing]["swings_mv"][-1],
               "bias_tail_output_low_ua": biases[low]["outputs_ua"]["tail"]}
    return figures, {"bias_late_swing_mv": swing, "bias_tail_output_low_ua": low}


def sample_line(sample):
    if "error" in sample:
        return f"seed {sample['seed']:2d}: failed, {sample['error']}"
    bandwidth = f"{sample['locked_low_mhz']:5.2f} {sample['locked_high_mhz']:5.2f} MHz" \
        if sample["locked_low_mhz"] is not None else "no case locks"
    if sample["model_failure"]:
        bandwidth += f" where it locks, {sample['cases_never_lock']} cases never lock"
    return (f"seed {sample['seed']:2d}: band {sample['band']:2d} code {sample['code']:3d} "
            f"{sample['frequency_ghz']:.4f} GHz  start {sample['startup_ns']:.3f} ns  spacing "
            f"{sample['spacing_error_ps']:.3f} ps  duty {sample['duty_error_pct']:.3f} %  dac "
            f"{sample['dac_min_step_lsb']:6.3f} {sample['dac_max_step_lsb']:6.3f} LSB ({sample['dac_pooled_codes']} "
            f"pooled)  pump {sample['pump_up_ua']:.3f} {sample['pump_down_ua']:.3f} uA  gm "
            f"{sample['vtoi_gm_us']:.1f} uS  {bandwidth}  {sample['devices']} devices")


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner")
    parser.add_argument("--folder")
    parser.add_argument("--seeds", type=int, default=len(SEEDS), help="the first seeds alone, while designing")
    args = parser.parse_args(argv)
    if not 1 <= args.seeds <= len(SEEDS):
        parser.error(f"--seeds takes 1 to {len(SEEDS)}")
    folder = spice.bench_folder("mismatch", args.corner, args.folder)
    slots.hold_process()
    budget = blocks.Budget()
    sigma = spice.parameter("vt_sigma")

    nominal = nominal_run(folder / "nominal", budget)
    biases = {}

    def one(seed):
        biases[seed] = bias_run(seed, nominal.figures["nominal_tail_v"], folder / "bias", budget, sigma)
        try:
            return run_sample(seed, nominal, folder, budget, sigma)
        except (SampleError, spice.SimulationError, ValueError, RuntimeError) as error:
            progress(f"seed {seed} failed: {error}", budget)
            return {"seed": seed, "error": str(error)}

    samples = slots.map(one, SEEDS[:args.seeds])
    finished = [sample for sample in samples if "error" not in sample]
    figures, seeds = worst(finished)
    more, more_seeds = bias_figures(biases)
    figures.update(more)
    seeds.update(more_seeds)

    figures.update(nominal.figures)
    figures["vt_sigma_mv"] = sigma * 1e3
    figures["offset_devices"] = max((sample["devices"] for sample in finished), default=0)
    figures["model_samples_never_lock"] = sum(1 for sample in finished if sample["model_failure"])
    figures["samples"] = len(finished)
    figures["oscillator_periods"] = budget.periods
    figures["cpu_s"] = budget.used()
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for name, seed in seeds.items():
        if name in figures:
            print(f"worst {name}: seed {seed}")
    print("sample table: the ring rows measured in a sample, and every other band's nominal frequencies at codes "
          + ", ".join(str(code) for code in sorted(blocks.CODES)) + " times the nearest measured band's ratio to its "
          "nominal frequency at the same code, joined along the sample's dac current")
    for sample in samples:
        print(sample_line(sample))
    print("bias released from power-down with the tail held at the nominal tail voltage, each part's swing of pgate "
          "about a quadratic fit in each late window; a limit cycle keeps over "
          f"{characterise.CYCLE_FLOOR * 1e3:g} mV and more than {characterise.CYCLE_DECAY:g} of the earlier swing")
    for seed in SEEDS[:args.seeds]:
        print(f"seed {seed:2d} bias: {bias_text(biases[seed])}")

    # a sample's loop that never locks leaves the bandwidth rows out, as in the blocks bench
    for sample in (one for one in finished if one["model_failure"]):
        print(f"bandwidth rows left out: seed {sample['seed']}: {sample['model_failure']}", file=sys.stderr)
    if len(finished) < len(samples):
        print(f"{len(samples) - len(finished)} of {len(samples)} samples failed", file=sys.stderr)
        return 1
    if not more:
        print("a part's bias release did not finish", file=sys.stderr)
        return 1
    if len({sample["devices"] for sample in finished}) > 1:
        print("the samples offset different numbers of devices", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
