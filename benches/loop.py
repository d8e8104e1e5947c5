#!/usr/bin/env python3
"""eldring loop at one corner: the settling run and the transistor run, preset from this corner's own runs.

    python3 benches/loop.py [--corner ss] [--folder DIR]        two-run scheme, as signoff runs it
    python3 benches/loop.py --whole [--plot PNG]                 whole transistor loop of 55 cycles
"""

import argparse
import math
import resource
import sys
import time
from dataclasses import replace
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from eldring import behavioural, characterise, core, cosim, loop_fit, measure, model, slots, spice  # noqa: E402

TARGET_RATIO = 16
STEP = 40e-12
WINDOW = 20
PUMP = 4
TRACKING_GEAR = 1
PRESET_OFFSET = -1.0
BALANCE_LIMIT = 4
DRIFT_LIMIT = 2e-12
STATIC_LIMIT = 15e-12
# the solver stays at the maximum step for 98% of a loop run at tt and ss, so this sets the CPU time
MAX_STEP = 3e-12

# oscillator runs
SEARCH_BANDS = behavioural.SEARCH_BANDS
SEARCH_CODE = 128
SEARCH_STOP = 5e-9
FIT_CODES = (16, 72, 128, 184, 240)
FIT_START = 2.4e-9
FIT_LENGTH = 1.8e-9
FIT_SETTLE = 0.6e-9
MEASURE_FROM = 3.5e-9
# the bias settles over the first 6 ns from power-up, and at ss the ring runs about 1 LSB fast before it
BALANCE_FROM = 6.5e-9
BALANCE_STOP = 8.5e-9
BALANCE_SETTLE = 0.6e-9
BALANCE_DWELL = 2.5e-9
DAC_REACH = 12

# settling run
SETTLING_FIRST_EDGE = 3e-9
SETTLING_FREE = 2.5e-9
SETTLING_LATE_START = 12e-12
SETTLING_BEFORE = 20
SETTLING_AFTER = 40
# The step's early decisions take the code about 0.13 LSB low in the 2^-7 gear, and as many late ones win it
# back, so the first balanced window can come about 50 cycles after the step. The run may go on for 80
# cycles after the step.
SETTLING_MOST = 80
SETTLING_DECISIONS = 18
SETTLING_COMPARED = 40
FINE_GEAR = 2
# the stop waits past the code sample that loop_figures takes a quarter period after the falling edge
SETTLE_DELAY = 1.5e-9

# transistor run
ALIGN_AFTER = 3e-9
# a little over one divided period, because the ff run at 2 ps collapsed at 1.1 periods
ALIGN_PERIODS = 1.05
# The transistor run starts at the settling run's static error, while its own detectors with the transistor
# divider decide a few ps later. Over 8 cycles, about 1/alpha, its mean still leans on that preset, so it
# counts as in lock only while the mean plus the drift over alpha stays within the static limit.
BEFORE = 8
AFTER = 16
PRESTEP_FROM = 0
WHOLE_BEFORE = 20
WHOLE_AFTER = 35
WHOLE_PRESTEP_FROM = 12
TRANSISTOR_GEAR = 1

# correction over the first cycles after the step, against the model's from the same state
# A proportional gain of half or twice the model's alpha gives 0.51 to 0.53 or 1.78 to 1.90 of the model's
# correction over 2 cycles for any alpha from 0.10 to 0.20, so the row's bounds of 0.75 and 1.4 fail both.
# Over 4 cycles the integral path's share, which does not scale with the pump, narrows that gap.
CORRECTION_CYCLES = 2

# reference source to ref_clk before the settling run has measured it
BUFFER_DELAY = 22e-12

# Both long ff loop runs stopped on a time-step collapse at 3 ps on their first reference edge, and the repeats
# held finer over -10 to +40 ps stopped again 46 ps after a later rising edge and 7 ps after a falling
# one, so at ff both edges of every cycle are held finer from the first attempt.
HELD_FINER = {"ff": ((-10e-12, 60e-12), (-10e-12, 20e-12))}


def progress(message):
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"[loop {spice.corner_name()} cpu {used.ru_utime + used.ru_stime:.0f} s] {message}", file=sys.stderr,
          flush=True)


def level():
    return spice.parameter("vdd") / 2


def edges(waves, name, direction="rising"):
    return measure.crossings(waves["time"], waves[f"v({name})"], level(), direction)


def sampled_bits(waves, names, at):
    return [(np.interp(at, waves["time"], waves[f"v({name})"]) > level()).astype(int) for name in names]


# oscillator runs

def search_frequency(folder, band):
    return behavioural.search_frequency(folder, band, SEARCH_CODE, SEARCH_STOP, MEASURE_FROM, MAX_STEP)


def tuning_run(folder, band, target):
    """Ring at one band, stepped through FIT_CODES with the tail current read, fitted for the settling run."""
    netlist, subckt = behavioural.sensed_core(folder)
    ends = [FIT_START + FIT_LENGTH * (index + 1) for index in range(len(FIT_CODES))]
    setup = core.Setup(band=band, code=FIT_CODES[0], stop=ends[-1], max_step=MAX_STEP, netlist=netlist,
                       subckt=subckt, code_steps=list(zip(ends[:-1], FIT_CODES[1:])), extra=[behavioural.SENSE],
                       currents=[behavioural.SENSE_CURRENT], probes=["phase0", "xcore.tail"])
    waves, _, _ = core.simulate(setup, folder, "tuning")
    time_axis = waves["time"]
    points = []
    for end in ends:
        start = end - FIT_LENGTH + FIT_SETTLE
        points.append((behavioural.window_mean(time_axis, waves["v(xcore.tail)"], start, end),
                       behavioural.window_mean(time_axis, waves[behavioural.SENSE_CURRENT.lower()], start, end),
                       behavioural.window_frequency(time_axis, waves["v(phase0)"], start, end)))
    tail, current, frequency = (np.array(values) for values in zip(*points))
    return behavioural.OscillatorFit(band, np.array(FIT_CODES), tail, current, frequency, fstart=target,
                                     free=SETTLING_FREE)


def choose_band(folder, target, low, high):
    """Band whose fitted tuning range holds target, from 1/f linear in the band code, given the frequencies
    of the SEARCH_BANDS."""
    band, _ = behavioural.band_guess(target, low, high)
    progress(f"search: band {SEARCH_BANDS[0]} {low / 1e9:.3f} GHz, band {SEARCH_BANDS[1]} {high / 1e9:.3f} GHz, "
             f"trying band {band}")
    tried = {}
    while band not in tried:
        fit = tuning_run(folder / f"tuning_band{band}", band, target)
        tried[band] = fit
        progress(f"band {band}: {fit.frequency[0] / 1e9:.4f} to {fit.frequency[-1] / 1e9:.4f} GHz")
        if fit.frequency[0] <= target <= fit.frequency[-1]:
            return band, fit
        band += 1 if target < fit.frequency[0] else -1
        if not 0 <= band <= 15:
            break
    raise RuntimeError(f"no band reaches {target / 1e9:.3f} GHz between codes {FIT_CODES[0]} and {FIT_CODES[-1]}")


def spread(codes, values):
    """Values at every code from those at some codes: linear between them and along the end slopes beyond."""
    codes = np.asarray(codes, dtype=float)
    values = np.asarray(values, dtype=float)
    every = np.arange(256, dtype=float)
    result = np.interp(every, codes, values)
    low, high = every < codes[0], every > codes[-1]
    result[low] = values[0] + (every[low] - codes[0]) * (values[1] - values[0]) / (codes[1] - codes[0])
    result[high] = values[-1] + (every[high] - codes[-1]) * (values[-1] - values[-2]) / (codes[-1] - codes[-2])
    return result


def near_codes(fit, target):
    """Codes within DAC_REACH of the lock code estimated linearly between the fit's codes."""
    estimate = float(np.interp(fit.current_for(target), fit.current, fit.codes))
    return list(range(max(int(estimate) - DAC_REACH, 0), min(int(estimate) + DAC_REACH, 255) + 1))


def settling_balance(folder, fit, target, feeds):
    """Balance code of the settling run, from the currents that its ring sees at the codes near the estimate."""
    codes = near_codes(fit, target)
    currents = behavioural.ring_currents(folder, fit, codes, feeds)
    if np.any(np.diff(currents) <= 0):
        raise RuntimeError("the ring current does not rise with code in the preset run")
    wanted = fit.current_for(target)
    if not currents[0] <= wanted <= currents[-1]:
        raise RuntimeError(f"the target's {wanted * 1e6:.1f} uA lies outside codes {codes[0]} to {codes[-1]}")
    return float(np.interp(wanted, currents, codes)), np.array(codes), currents


def model_table(fit, codes, currents):
    """Band row of the model's table: the fitted ring at the preset run's currents near the lock code, and the
    measured frequencies at the fit's codes farther out."""
    known = {int(code): float(value) for code, value in zip(fit.codes, fit.frequency)
             if not codes[0] <= code <= codes[-1]}
    known.update({int(code): float(fit.frequency_extended(current)) for code, current in zip(codes, currents)})
    keys = sorted(known)
    return spread(keys, [known[key] for key in keys])


def dac_currents(folder, tail, line, codes, fit):
    """DAC output current at every code, measured at the codes near the lock code and the fit's codes."""
    measured = sorted(set(int(code) for code in codes) | set(int(code) for code in fit.codes))
    values = characterise.dac_table(folder, tail, line, codes=measured)
    if np.any(np.diff(values) <= 0):
        raise RuntimeError("the DAC current does not rise with code")
    return spread(measured, values)


def balance_code(folder, band, offset, guess, target, step=MAX_STEP):
    """Fractional code on target with vctl held at its settled offset from vmid, from neighbouring codes.

    The codes of a pair are measured in one run, stepped after the bias has settled, since the bias takes
    most of a balance run and the DAC settles within BALANCE_SETTLE of a code step. The runs use the
    maximum step of the loop run that they preset, because the ring's frequency moves with the step.
    """
    measured = {}

    def measure_codes(codes):
        ends = [BALANCE_STOP + index * BALANCE_DWELL for index in range(len(codes))]
        starts = [BALANCE_FROM] + [end + BALANCE_SETTLE for end in ends[:-1]]
        setup = core.Setup(band=band, code=codes[0], stop=ends[-1], max_step=step, vctl_offset=offset,
                           code_steps=list(zip(ends[:-1], codes[1:])), probes=["phase0"])
        waves, _, _ = core.simulate(setup, folder / "_".join(f"code{code}" for code in codes), "balance")
        for code, start, end in zip(codes, starts, ends):
            measured[code] = behavioural.window_frequency(waves["time"], waves["v(phase0)"], start, end)
            progress(f"balance run, code {code}: {measured[code] / 1e9:.5f} GHz")

    low = int(min(max(math.floor(guess), 0), 254))
    for _ in range(3):
        missing = [code for code in (low, low + 1) if code not in measured]
        if missing:
            measure_codes(missing)
        below, above = measured[low], measured[low + 1]
        if above <= below:
            raise RuntimeError(f"codes {low} and {low + 1} give {below:g} and {above:g} Hz, no rise with code")
        code = low + (target - below) / (above - below)
        if low - 0.5 <= code <= low + 1.5 or not 0 < low < 254:
            return code, above - below, len(measured)
        low += 1 if code > low + 1 else -1
    raise RuntimeError(f"the balance code moved past code {low} with vctl {offset * 1e3:.3f} mV from vmid")


# closed-loop runs

def cycle_marks(reference, every=4):
    return [(at, f"cycle {index} of {len(reference)} reached") for index, at in enumerate(reference)
            if index and index % every == 0]


def reference_delay(waves, reference):
    """Mean delay from the reference source's edges to ref_clk."""
    found = edges(waves, "ref_clk")
    pairs = [found[(found > at) & (found < at + 0.25 / spice.parameter("fref"))] for at in reference]
    if any(one.size != 1 for one in pairs):
        raise RuntimeError("a reference edge has no single ref_clk edge after it")
    return float(np.mean([one[0] - at for one, at in zip(pairs, reference)]))


def loop_figures(waves, reference, step_cycle):
    """Per-cycle errors, decisions and codes of a closed-loop run."""
    reference_edges = edges(waves, "ref_clk")
    errors = measure.phase_errors(reference_edges, edges(waves, "div16"))
    if errors.size != len(reference):
        raise RuntimeError(f"{errors.size} cycles paired of {len(reference)}")
    falling = edges(waves, "ref_clk", "falling")
    falling = falling[falling > reference_edges[0]][:errors.size]
    # A decision near the BBPD's decision point resolves as late as the falling edge, so the decision is read
    # there, where the accumulator's bridge reads it, and not before.
    decisions = sampled_bits(waves, ["late"], falling)[0]
    code_probes = [f"xcore.code{bit}" for bit in range(8)]
    bits = sampled_bits(waves, code_probes, falling + 0.25 / spice.parameter("fref"))
    codes = sum(bit << index for index, bit in enumerate(bits))
    return {"reference": reference_edges, "errors": errors, "decisions": decisions, "codes": codes,
            "step_cycle": step_cycle}


def check_decisions(run, preset, gear, first_gear=None, first_decisions=0):
    """Stop if the decisions read from the waves do not give the codes that the accumulator gave."""
    _, codes = model.replay(preset, run["decisions"], gear, first_gear, first_decisions)
    wrong = np.flatnonzero(np.asarray(codes) != run["codes"])
    if wrong.size:
        raise RuntimeError(f"the decisions read at the falling edges do not give the accumulator's code at cycle "
                           f"{wrong[0]}")


def held_windows(reference):
    """Windows around both edges of every reference cycle, held finer from a deck's first attempt."""
    spans = HELD_FINER.get(spice.corners()[spice.corner_name()]["process"])
    if not spans:
        return []
    half = 0.5 / spice.parameter("fref")
    (rise_start, rise_stop), (fall_start, fall_stop) = spans
    return [(at + rise_start, at + rise_stop) for at in reference] + \
        [(at + half + fall_start, at + half + fall_stop) for at in reference]


def settling_run(folder, fit, band, preset, target):
    """Behavioural ring and divider, every other block in transistors, accumulator through d_cosim.

    The run ends at the first falling edge from cycle SETTLING_BEFORE + SETTLING_AFTER on at which the
    last WINDOW decisions balance within BALANCE_LIMIT, or after SETTLING_MOST cycles past the step.
    """
    period = 1 / spice.parameter("fref")
    netlist, subckt = behavioural.behavioural_core(folder, fit)
    # the 2^-4 gear makes the integral correction from one LSB low, and the 2^-7 gear then settles, because
    # at this alpha the 2^-4 gear rings for longer than the run
    settle = cosim.Settle(SETTLING_BEFORE + SETTLING_AFTER, WINDOW, BALANCE_LIMIT, SETTLE_DELAY)
    lines = cosim.accumulator(folder / "accumulator", preset, FINE_GEAR, adc_delay=5e-12, first_gear=TRACKING_GEAR,
                              first_decisions=SETTLING_DECISIONS, settle=settle)
    count = SETTLING_BEFORE + SETTLING_MOST
    reference = core.clock_edges(SETTLING_FIRST_EDGE, period, count, SETTLING_BEFORE, STEP)

    # The divider's first edge is put a little after ref_clk, so that every decision of the acquisition is
    # late. The buffer's delay reaches 27 ps at ss with the junction areas, and each early decision there
    # costs 1/8 LSB.
    meet = SETTLING_FIRST_EDGE + BUFFER_DELAY + SETTLING_LATE_START
    phase = -math.fmod(target * meet, TARGET_RATIO)
    probes = ["ref_clk", "div16", "late", "xcore.vctl", "xcore.vmid", "xcore.tail"] + \
        [f"xcore.code{bit}" for bit in range(8)]
    setup = core.Setup(band=band, code=preset, accumulator=lines, stop=reference[-1] + 0.75 * period,
                       reference=reference, cp_on_at=reference[0] + period / 2, probes=probes,
                       max_step=MAX_STEP, netlist=netlist, subckt=subckt, marks=cycle_marks(reference),
                       initial={"xcore.xoscillator.excess": f"{phase:.9g}"}, fine_windows=held_windows(reference),
                       stop_when=f"v({cosim.settled_node()}) > {level():.6g}")
    waves, _, _ = core.simulate(setup, folder, "settling")
    reference = [at for at in reference if at + period / 2 < waves["time"][-1]]
    if len(reference) < settle.minimum:
        raise RuntimeError(f"the settling run ended after {len(reference)} cycles, before its first window")
    run = loop_figures(waves, reference, SETTLING_BEFORE)
    check_decisions(run, preset, FINE_GEAR, TRACKING_GEAR, SETTLING_DECISIONS)
    last = run["reference"][-WINDOW - 1:]
    run["vctl"] = behavioural.window_mean(waves["time"], waves["v(xcore.vctl)"], last[0], last[-1])
    run["offset"] = behavioural.window_mean(waves["time"], waves["v(xcore.vctl)"] - waves["v(xcore.vmid)"], last[0],
                                            last[-1])
    run["tail"] = behavioural.window_mean(waves["time"], waves["v(xcore.tail)"], last[0], last[-1])
    run["delay"] = reference_delay(waves, reference)
    return run


def align_edge(folder, band, preset, lines, step, period):
    """First divider edge after ALIGN_AFTER, from the loop deck without its reference."""
    align = core.Setup(band=band, code=preset, accumulator=lines, stop=ALIGN_AFTER + ALIGN_PERIODS * period,
                       max_step=step, probes=["div16"])
    try:
        waves, _, _ = core.simulate(align, folder, "align", retry=False)
    except spice.SimulationError as error:
        # At 2 ps ngspice can stop on the run's very last time point, after the window that the
        # alignment reads, and the waves written up to there are kept.
        stopped = core.collapse_time(error)
        if stopped is None or stopped < align.stop * (1 - 1e-6):
            raise
        waves = spice.read_table(folder / "waves.txt")
        if waves["time"][-1] < align.stop * (1 - 1e-3):
            raise
    divider_edges = edges(waves, "div16")
    return float(divider_edges[divider_edges > ALIGN_AFTER][0])


def transistor_run(folder, band, balance, before, after, shift, gear, first_gear=None, first_decisions=0,
                   preset_offset=0.0):
    """Whole transistor core with the accumulator, its first reference edge on the divider's.

    balance(step) gives the balance code measured at the run's maximum step, and the run is preset
    preset_offset from it.
    """
    period = 1 / spice.parameter("fref")
    accumulators = {}

    def preset_at(step):
        preset = balance(step) + preset_offset
        if preset not in accumulators:
            name = "accumulator" if not accumulators else f"accumulator{len(accumulators)}"
            accumulators[preset] = cosim.accumulator(folder / name, preset, gear, adc_delay=5e-12,
                                                     first_gear=first_gear, first_decisions=first_decisions)
        return preset, accumulators[preset]

    # The alignment run is the same deck without the reference, as far as the divider edge that it meets.
    # A finer step after a time-step collapse changes the divider's phase at that edge, so the alignment
    # is run again at every step that the loop run takes, as is the balance that presets it. The first repeat
    # keeps the step and is held finer only around the reference edges and the collapse, so it keeps both.
    count = before + after
    probes = ["ref_clk", "div16", "late", "phase0", "xcore.vctl"] + [f"xcore.code{bit}" for bit in range(8)]
    steps = [MAX_STEP * factor for factor in (1.0, 1.0, *core.RETRY_STEPS, 0.5)]
    aligned, unaligned, collapses = {}, set(), []
    for index, step in enumerate(steps):
        suffix = f"_retry{index}" if index else ""
        if step in unaligned:
            continue
        try:
            preset, lines = preset_at(step)
            if step not in aligned:
                aligned[step] = align_edge(folder / f"align{suffix}", band, preset, lines, step, period)
                progress(f"alignment run at {step * 1e12:g} ps: divider edge at {aligned[step] * 1e9:.4f} ns")
            reference = core.clock_edges(aligned[step] - shift, period, count, before, STEP)
            setup = core.Setup(band=band, code=preset, accumulator=lines, stop=reference[-1] + 0.75 * period,
                               reference=reference, cp_on_at=reference[0] + period / 2, probes=probes,
                               max_step=step, marks=cycle_marks(reference),
                               fine_windows=held_windows(reference) +
                               (core.fine_windows(reference, collapses) if collapses else []))
            waves, _, _ = core.simulate(setup, folder / f"loop{suffix}", "loop", retry=False)
            break
        except spice.SimulationError as error:
            reached = core.collapse_time(error)
            if reached is None or index == len(steps) - 1:
                raise
            collapses.append(reached)
            if step not in aligned:
                unaligned.add(step)
            following = next(one for one in steps[index + 1:] if one not in unaligned)
            print(f"note: the transistor run at {step * 1e12:g} ps stopped on a time-step collapse at "
                  f"{reached * 1e9:.4f} ns, run again at {following * 1e12:g} ps, held finer around the "
                  "reference edges and the collapse",
                  file=sys.stderr)
    run = loop_figures(waves, reference, before)
    check_decisions(run, preset, gear, first_gear, first_decisions)
    run["preset"], run["step"] = preset, step

    # ring periods in each divided cycle
    rings = edges(waves, "phase0")
    divided = edges(waves, "div16")
    divided = divided[divided >= run["reference"][0] - 0.5 * period]
    run["counts"] = np.array([np.count_nonzero((rings >= start) & (rings < stop))
                              for start, stop in zip(divided[:-1], divided[1:])])

    # supply power from the first locked cycle to the end
    start, stop = run["reference"][PRESTEP_FROM], run["reference"][-1]
    run["power"] = -behavioural.window_mean(waves["time"], waves["i(vsupply)"], start, stop) * spice.parameter("vdd")
    run["waves"] = waves
    return run


def prestep(run, start):
    """Imbalance and phase drift per cycle over the cycles from start to the step."""
    step_cycle = run["step_cycle"]
    errors = run["errors"][start:step_cycle]
    decisions = run["decisions"][start:step_cycle]
    if errors.size < 4:
        raise RuntimeError(f"{errors.size} cycles before the step, four needed")
    drift = np.polyfit(np.arange(errors.size), errors, 1)[0]
    return abs(measure.balance(decisions, decisions.size)), abs(drift), errors


# model

def model_parameters(row, band, dac, gm, pump_current, resistor, offset):
    table = np.full((model.BANDS, model.CODES), np.nan)
    table[band] = row
    return model.Parameters(corner=spice.corner_name(), table=table, dac_current=dac, vtoi_gm=gm,
                            pump_current=pump_current, resistor=resistor, bbpd_offset=offset, noise=0.0,
                            drift_per_kelvin=0.0, temperature=spice.parameter("temp"),
                            fref=spice.parameter("fref"),
                            generated_by="benches/loop.py, one band measured, drift not measured")


def model_comparison(parameters, band, run, preset, gear, cycles, first_gear=None, first_decisions=0):
    """Model's step response from a run's own state at the edge before its step, and its largest difference
    from the run over cycles, in percent of the step.

    The accumulator is replayed from the preset through the run's decisions, so both loops start the same
    distance from lock.
    """
    step_cycle = run["step_cycle"]
    state, replayed = model.replay(preset, run["decisions"][:step_cycle - 1], gear, first_gear, first_decisions)
    if replayed != [int(value) for value in run["codes"][:step_cycle - 1]]:
        raise RuntimeError("the accumulator replayed from the run's decisions does not give the run's codes")
    response = model.step_response(parameters, band, None, None, PUMP, spice.parameter("fref"), cycles + 1, 1,
                                   STEP, gear, start_error=run["errors"][step_cycle - 1], accumulator=state)
    difference = measure.response_difference(run["errors"][step_cycle:], response.errors[1:], cycles, STEP)
    return response, difference


def write_errors(path, errors, codes, model_errors):
    np.savetxt(path, np.column_stack([np.arange(errors.size), errors * 1e12, codes, model_errors * 1e12]),
               delimiter=",", header="cycle,phase_error_ps,code,model_error_ps", comments="",
               fmt=["%d", "%.4f", "%d", "%.4f"])


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner")
    parser.add_argument("--folder")
    parser.add_argument("--whole", action="store_true", help="whole transistor loop of 55 cycles")
    parser.add_argument("--plot")
    args = parser.parse_args(argv)
    run_folder = spice.bench_folder("loop", args.corner, args.folder)
    corner = spice.corner_name()
    slots.hold_process()
    started = time.time()
    fref = spice.parameter("fref")
    target = TARGET_RATIO * fref

    # band search beside the blocks that need no tail voltage
    oscillator, blocks = run_folder / "oscillator", run_folder / "characterise"
    low, high, resistor, offset = slots.together([
        lambda: search_frequency(oscillator / f"search_band{SEARCH_BANDS[0]}", SEARCH_BANDS[0]),
        lambda: search_frequency(oscillator / f"search_band{SEARCH_BANDS[1]}", SEARCH_BANDS[1]),
        lambda: characterise.resistor(blocks),
        lambda: characterise.bbpd_offset(blocks)])

    # band and behavioural ring from the transistor ring at this corner
    band, fit = choose_band(oscillator, target, low, high)
    print(f"band = {band}")
    print(f"fit_residual_mhz = {fit.residual() / 1e6:.4f}")

    # block figures at the tail's operating voltage
    tail = float(np.polyval(np.polyfit(fit.frequency, fit.tail, 2), target))
    bias = characterise.bias_point(blocks, tail)
    near = near_codes(fit, target)
    (estimate, near, currents), dac, (gm, _), (up, down) = slots.together([
        lambda: settling_balance(blocks, fit, target, (bias["bias_current_dac"], bias["bias_current_vtoi"])),
        lambda: dac_currents(blocks, tail, bias["line_dac"], near, fit),
        lambda: characterise.vtoi_gain(blocks, tail),
        lambda: characterise.pump_currents(blocks, bias["bias_current_cp"], offsets=(0.0,))])
    pump_current = (up[0] + down[0]) / 2
    progress(f"blocks: tail {tail:.4f} V, gm {gm * 1e6:.1f} uA/V, pump {pump_current[PUMP] * 1e6:.2f} uA, "
             f"R {resistor:.0f} ohm, bbpd offset {offset * 1e12:.2f} ps")

    # settling run from one LSB low
    preset = estimate + PRESET_OFFSET
    settling = settling_run(run_folder / "settling", fit, band, preset, target)
    errors = settling["errors"]
    settled_code = float(np.mean(settling["codes"][-WINDOW:]))
    progress(f"settling run: {errors.size} cycles, vctl {settling['vctl']:.4f} V, "
             f"{settling['offset'] * 1e3:.3f} mV from vmid, code {settled_code:.3f}, "
             f"imbalance {measure.balance(settling['decisions'], WINDOW)}")

    # transistor balance code with vctl held against vmid as the settling run held it, because vmid itself
    # moves over the first tens of ns and the loop sets only their difference
    balances = {}

    def balance(step):
        if step not in balances:
            folder = run_folder / "balance" / ("" if step == MAX_STEP else f"step{step * 1e12:g}ps")
            balances[step] = balance_code(folder, band, settling["offset"], settled_code, target, step)
        return balances[step][0]

    # the reference meets the divider where the settled loop holds it, once the settling run has settled
    settled = abs(measure.balance(settling["decisions"], WINDOW)) <= BALANCE_LIMIT
    shift = settling["delay"] + (measure.static_error(errors, WINDOW) if settled else 0.0)

    if args.whole:
        gear = FINE_GEAR
        run = transistor_run(run_folder / "whole", band, balance, WHOLE_BEFORE, WHOLE_AFTER, shift, gear,
                             TRACKING_GEAR, SETTLING_DECISIONS, PRESET_OFFSET)
        prestep_from = WHOLE_PRESTEP_FROM
    else:
        gear = TRANSISTOR_GEAR
        run = transistor_run(run_folder / "transistor", band, balance, BEFORE, AFTER, shift, gear)
        prestep_from = PRESTEP_FROM
    code, hertz_per_lsb, balance_runs = balances[run["step"]]
    step_cycle = run["step_cycle"]
    prestep_imbalance, drift, locked_errors = prestep(run, prestep_from)

    # alpha from the run's own cycles, and the model's from this bench's block figures
    parameters = model_parameters(model_table(fit, near, currents), band, dac, gm, pump_current, resistor, offset)
    alpha_model = model.alpha(parameters, band, code, PUMP)

    # A drift d a cycle under a proportional gain alpha still has d / alpha of error to take up, so the run
    # counts as in lock only while that error fits within the static limit's margin.
    static = measure.static_error(run["errors"], WINDOW) if args.whole else float(np.mean(locked_errors))
    held = drift / alpha_model
    drift_bound = alpha_model * max(STATIC_LIMIT - abs(static), 0.0)
    in_lock = prestep_imbalance <= BALANCE_LIMIT and drift <= DRIFT_LIMIT and drift <= drift_bound
    start = code + PRESET_OFFSET if args.whole else code
    previous = run["codes"][prestep_from - 1] if prestep_from else model.Accumulator(start).code
    try:
        fitted = loop_fit.fit_alpha(run["errors"][prestep_from:], run["codes"][prestep_from:],
                                    step_cycle - prestep_from, STEP, previous=previous)
    except ValueError as error:
        fitted = None
        print(f"the alpha fit failed: {error}", file=sys.stderr)

    # model step from the run's own state, its table scaled to run at the target at the balance code
    first_gear, first_decisions = (TRACKING_GEAR, SETTLING_DECISIONS) if args.whole else (None, 0)
    response, model_error = model_comparison(model.anchored(parameters, band, code, target), band, run, start, gear,
                                             run["errors"].size - step_cycle, first_gear, first_decisions)
    correction = run["errors"][step_cycle + CORRECTION_CYCLES] - run["errors"][step_cycle]
    model_correction = response.errors[1 + CORRECTION_CYCLES] - response.errors[1]

    # model step against the settling run's own step
    # Its ring is the model's table, so the model is anchored at the code where that run settled and decides
    # at its static error, both from its last window.
    settling_model_error = None
    if settled and not args.whole:
        decided = replace(model.anchored(parameters, band, settled_code, target),
                          bbpd_offset=measure.static_error(errors, WINDOW))
        settling_response, settling_model_error = model_comparison(decided, band, settling, preset, FINE_GEAR,
                                                                   SETTLING_COMPARED, TRACKING_GEAR,
                                                                   SETTLING_DECISIONS)

    # figures, each named with its run
    if args.whole:
        print("scheme: whole transistor loop, preset from a settling run with behavioural ring and divider")
        print(f"whole transistor run: {run['errors'].size} cycles from one LSB low, 2^-4 gear for "
              f"{SETTLING_DECISIONS} decisions then 2^-7, step at cycle {step_cycle}")
        final = run
        integral = float(np.mean(run["codes"][-WINDOW:])) - (code + PRESET_OFFSET)
    else:
        print("scheme: two runs, a settling run with behavioural ring and divider, then a transistor run preset "
              "from it")
        print(f"settling run: {errors.size} cycles from one LSB low, 2^-4 gear for {SETTLING_DECISIONS} decisions "
              f"then 2^-7, step at cycle {SETTLING_BEFORE}, ended at the first balanced window from cycle "
              f"{SETTLING_BEFORE + SETTLING_AFTER} (at most {SETTLING_BEFORE + SETTLING_MOST}); gives lock_error_ps, "
              "bbpd_imbalance and integral_correction_lsb")
        final = settling
        integral = settled_code - preset
    imbalance = abs(measure.balance(final["decisions"], WINDOW))
    print(f"bbpd_imbalance = {imbalance}")
    if imbalance <= BALANCE_LIMIT:
        print(f"lock_error_ps = {measure.peak_error(final['errors'], WINDOW) * 1e12:.3f}")
        print(f"integral_correction_lsb = {integral:.3f}")
    else:
        kind = "whole transistor run" if args.whole else "settling run"
        withheld = "lock error or integral correction" if args.whole else \
            "lock error, integral correction, settled code, vctl or static error"
        print(f"the {kind} did not settle (imbalance {imbalance} over its last {WINDOW} cycles), so it gives no "
              f"{withheld}", file=sys.stderr)
    print(f"settling_cycles = {errors.size}")
    print(f"settling_preset_code = {preset:.3f}")
    if settled:
        print(f"settling_code = {settled_code:.3f}")
        print(f"settling_vctl_v = {settling['vctl']:.5f}")
        print(f"settling_vctl_from_vmid_mv = {settling['offset'] * 1e3:.4f}")
        print(f"settling_static_error_ps = {measure.static_error(errors, WINDOW) * 1e12:.3f}")
    elif args.whole:
        print("the settling run did not settle, so it gives no settled code, vctl or static error", file=sys.stderr)
    print(f"reference_delay_ps = {settling['delay'] * 1e12:.3f}")

    print(f"transistor run: {run['errors'].size} cycles from code {code:.3f} ({balance_runs} codes in the balance "
          f"runs, vctl held {settling['offset'] * 1e3:.3f} mV from vmid), step at cycle {step_cycle}; gives every "
          "figure below")
    print(f"cycles = {run['errors'].size}")
    print(f"balance_code = {code:.3f}")
    print(f"dac_mhz_per_lsb = {hertz_per_lsb / 1e6:.4f}")
    low = int(code)
    print(f"model_mhz_per_lsb = {(parameters.table[band][low + 1] - parameters.table[band][low]) / 1e6:.4f}")
    print(f"prestep_imbalance = {prestep_imbalance}")
    print(f"prestep_drift_ps_per_cycle = {drift * 1e12:.3f}")
    print(f"prestep_drift_bound_ps_per_cycle = {drift_bound * 1e12:.3f}")
    print(f"static_error_bound_ps = {(abs(static) + held) * 1e12:.3f}")
    print(f"prestep_error_ps = {np.max(np.abs(locked_errors)) * 1e12:.3f}")
    print(f"ring_periods_per_cycle_min = {run['counts'].min()}")
    print(f"ring_periods_per_cycle_max = {run['counts'].max()}")
    print(f"alpha_model = {alpha_model:.4f}")
    if in_lock:
        print(f"step_correction_ps = {correction * 1e12:.3f}")
        print(f"step_correction_ratio = {correction / model_correction:.4f}")
        print(f"static_phase_error_ps = {abs(static) * 1e12:.3f}")
        print(f"power_mw = {run['power'] * 1e3:.4f}")
        if fitted is not None:
            print(f"alpha_fit = {fitted.alpha:.4f}")
            print(f"alpha_ratio = {fitted.alpha / alpha_model:.4f}")
            print(f"alpha_fit_residual_ps = {fitted.residual * 1e12:.3f}")
        print(f"model_error_transistor_pct = {model_error:.2f}")
        if settling_model_error is not None:
            print(f"model_error_settling_pct = {settling_model_error:.2f}")
            print(f"model_error_pct = {max(model_error, settling_model_error):.2f}")
        elif not args.whole:
            print(f"the settling run did not settle, so the model is not compared over its {SETTLING_COMPARED} "
                  "cycles after the step and model_error_pct is not given", file=sys.stderr)
        else:
            print(f"model_error_pct = {model_error:.2f}")
    else:
        print(f"the transistor run was not in lock at its step (imbalance {prestep_imbalance}, drift "
              f"{drift * 1e12:.2f} ps a cycle against {DRIFT_LIMIT * 1e12:g} and a bound of "
              f"{drift_bound * 1e12:.2f}), so it gives no step response, static error or power", file=sys.stderr)

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {used.ru_utime + used.ru_stime:.1f}")
    print(f"wall_s = {time.time() - started:.1f}")

    model_errors = np.full(run["errors"].size, np.nan)
    model_errors[step_cycle - 1:] = response.errors
    write_errors(run_folder / "phase_errors.csv", run["errors"], run["codes"], model_errors)
    if settling_model_error is not None:
        compared = np.full(errors.size, np.nan)
        settling_step = settling["step_cycle"]
        compared[settling_step - 1:settling_step + SETTLING_COMPARED] = settling_response.errors
        write_errors(run_folder / "settling_errors.csv", errors, settling["codes"], compared)
    if args.plot:
        plot(args.plot, run["errors"], run["codes"], model_errors, step_cycle, corner, args.whole)
    return 0


def plot(path, errors, codes, model_errors, step_cycle, corner, whole):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    cycles = np.arange(errors.size)
    top.plot(cycles, errors * 1e12, marker=".", label="transistors")
    top.plot(cycles, model_errors * 1e12, linestyle="--", label="model")
    top.axvline(step_cycle, color="grey", linestyle=":")
    top.set_ylabel("phase error (ps)")
    top.legend()
    kind = "whole transistor loop" if whole else "transistor run"
    top.set_title(f"{kind} at {corner}, 40 ps reference step (schematic)")
    bottom.step(cycles, codes, where="post")
    bottom.set_ylabel("dac code")
    bottom.set_xlabel("reference cycle")
    figure.tight_layout()
    figure.savefig(path, dpi=90)


if __name__ == "__main__":
    sys.exit(main())
