#!/usr/bin/env python3
"""Whole eldring loop on transistors, started in lock, with a 40 ps reference step.

Runs at the corner that signoff (or --corner) names and prints the loop's figures.
"""

import argparse
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from eldring import core, cosim, measure, spice  # noqa: E402

TARGET_RATIO = 16
STEP = 40e-12
CYCLES_BEFORE_STEP = 12
CYCLES_AFTER_STEP = 46
WINDOW = 20
GEAR = 1
ACQUIRE_GEAR = 0
ACQUIRE_DECISIONS = 8
PRESET_OFFSET = -1.0
BALANCE_LIMIT = 4
CHARACTERISE_STOP = 5.5e-9
MEASURE_FROM = 3.5e-9
ALIGN_AFTER = 5e-9
WORKERS = 3
# reference source to ref_clk, assumed for the first edge; the loop removes what is left
BUFFER_DELAY = 15e-12
REFINE = 1


def oscillator_frequency(folder, band, code):
    """Free-running frequency at a band and a static code, proportional path off, no reference."""
    setup = core.Setup(band=band, code=code, stop=CHARACTERISE_STOP, probes=["phase0"])
    waves, _, _ = core.simulate(setup, folder, "oscillator")
    level = spice.parameter("vdd") / 2
    frequency, _ = measure.frequency(waves["time"], waves["v(phase0)"], level, skip=MEASURE_FROM)
    return frequency


def sweep(run_folder, points):
    """Frequencies at (band, code) points, a few runs side by side."""
    def one(point):
        band, code = point
        return oscillator_frequency(run_folder / f"band{band}_code{code}", band, code)
    with ThreadPoolExecutor(WORKERS) as pool:
        return list(pool.map(one, points))


def choose_preset(run_folder, target):
    """Band and fractional code that put the free-running ring on target."""
    low, high = sweep(run_folder, [(0, 128), (15, 128)])

    # frequency goes as 1/(fixed + bank) capacitance, so 1/f is linear in the band code
    slope = (1 / high - 1 / low) / 15
    band = int(min(max(round((1 / target - 1 / low) / slope), 0), 15))

    tried = {}
    for _ in range(4):
        codes = (0, 128, 255)
        frequencies = sweep(run_folder, [(band, code) for code in codes])
        tried[band] = frequencies
        if frequencies[0] <= target <= frequencies[-1]:
            break
        band += 1 if target < frequencies[0] else -1
        if band < 0 or band > 15 or band in tried:
            raise RuntimeError(f"no band reaches {target / 1e9:.3f} GHz: {tried}")
    else:
        raise RuntimeError(f"no band reaches {target / 1e9:.3f} GHz: {tried}")

    # the tuning curve bends, so the first estimate is refined between two codes close to it
    estimate = float(np.interp(target, frequencies, codes))
    near = [int(min(max(round(estimate) + shift, 0), 255)) for shift in (-REFINE, REFINE)]
    close = sweep(run_folder, [(band, code) for code in near])
    if not close[0] < close[1]:
        raise RuntimeError(f"band {band}: codes {near} give {close}, no rise with code")
    code = near[0] + (target - close[0]) * (near[1] - near[0]) / (close[1] - close[0])
    return band, code, (close[1] - close[0]) / (near[1] - near[0])


def edges(waves, name, direction="rising"):
    return measure.crossings(waves["time"], waves[f"v({name})"], spice.parameter("vdd") / 2, direction)


def sampled_bits(waves, names, at):
    level = spice.parameter("vdd") / 2
    return [(np.interp(at, waves["time"], waves[f"v({name})"]) > level).astype(int) for name in names]


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner")
    parser.add_argument("--folder")
    parser.add_argument("--plot")
    parser.add_argument("--after", type=int, default=CYCLES_AFTER_STEP, help="cycles after the step")
    args = parser.parse_args(argv)
    run_folder = spice.bench_folder("loop", args.corner, args.folder)
    corner = spice.corner_name()
    started = time.time()

    fref = spice.parameter("fref")
    period = 1 / fref
    target = TARGET_RATIO * fref

    # characterisation
    band, balanced_code, hertz_per_lsb = choose_preset(run_folder / "characterise", target)
    preset = balanced_code + PRESET_OFFSET
    print(f"band = {band}")
    print(f"balanced_code = {balanced_code:.3f}")
    print(f"preset_code = {preset:.3f}")
    print(f"dac_mhz_per_lsb = {hertz_per_lsb / 1e6:.4f}")

    # alignment run, proportional path off and no reference
    accumulator_folder = run_folder / "accumulator"
    # a bridge delay of 5 ps keeps the solver clear of the reference edge at a 5 ps time step
    # the characterised balance can be a few LSB from the closed loop's own, so the first decisions
    # take the 2^-1 gear before the run settles into the 2^-4 gear
    lines = cosim.accumulator(accumulator_folder, preset, GEAR, adc_delay=5e-12,
                              first_gear=ACQUIRE_GEAR, first_decisions=ACQUIRE_DECISIONS)
    code_probes = [f"xcore.code{bit}" for bit in range(8)]
    probes = ["ref_clk", "div16", "late", "xcore.vctl"] + code_probes
    align = core.Setup(band=band, code=preset, accumulator=lines, stop=ALIGN_AFTER + 1.5 * period,
                       probes=["div16"])
    waves, _, _ = core.simulate(align, run_folder / "align", "align")
    divider_edges = edges(waves, "div16")
    first = divider_edges[divider_edges > ALIGN_AFTER][0]

    # locked run with the reference step
    count = CYCLES_BEFORE_STEP + args.after
    reference = core.clock_edges(first - BUFFER_DELAY, period, count, CYCLES_BEFORE_STEP, STEP)
    stop = reference[-1] + 0.75 * period
    loop = core.Setup(band=band, code=preset, accumulator=lines, stop=stop, reference=reference,
                      cp_on_at=first + period / 2, probes=probes)
    waves, _, log = core.simulate(loop, run_folder / "loop", "loop")

    # phase error at the detector inputs
    reference_edges = edges(waves, "ref_clk")
    errors = measure.phase_errors(reference_edges, edges(waves, "div16"))
    if args.after < CYCLES_AFTER_STEP:
        print(f"note: a shortened run of {args.after} cycles after the step, not a sign-off figure")
    if errors.size < count - 1:
        raise RuntimeError(f"only {errors.size} cycles paired of {count}")
    lock_error = measure.peak_error(errors, WINDOW)
    static_error = measure.static_error(errors, WINDOW)

    # bang-bang decisions and code, read at the falling reference edges
    falling = edges(waves, "ref_clk", "falling")
    decisions = sampled_bits(waves, ["late"], falling - 20e-12)[0]
    balance = measure.balance(decisions, WINDOW)
    bits = sampled_bits(waves, code_probes, falling + 0.25 * period)
    codes = sum(bit << index for index, bit in enumerate(bits))

    # supply power over the window
    window = (waves["time"] >= reference_edges[-WINDOW]) & (waves["time"] <= reference_edges[-1])
    supply = -np.trapezoid(waves["i(vsupply)"][window], waves["time"][window]) / \
        (waves["time"][window][-1] - waves["time"][window][0])
    power = supply * spice.parameter("vdd")

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    np.savetxt(run_folder / "phase_errors.csv", np.column_stack([np.arange(errors.size), errors * 1e12]),
               delimiter=",", header="cycle,phase_error_ps", comments="", fmt=["%d", "%.4f"])

    print(f"cycles = {errors.size}")
    print(f"step_cycle = {CYCLES_BEFORE_STEP}")
    print(f"code_start = {codes[0]}")
    print(f"code_mean_window = {codes[-WINDOW:].mean():.3f}")
    print(f"integral_correction_lsb = {codes[-WINDOW:].mean() - preset:.3f}")
    print(f"lock_error_ps = {lock_error * 1e12:.3f}")
    print(f"static_phase_error_ps = {abs(static_error) * 1e12:.3f}")
    print(f"bbpd_balance = {balance}")
    if abs(balance) > BALANCE_LIMIT:
        print(f"note: the bang-bang decisions over the last {WINDOW} cycles are {balance} out of balance, "
              "so the run has not settled and its figures do not count")
    print(f"power_mw = {power * 1e3:.4f}")
    print(f"cpu_s = {children.ru_utime + children.ru_stime:.1f}")
    print(f"wall_s = {time.time() - started:.1f}")

    if args.plot:
        plot(args.plot, errors, codes, corner)
    return 0


def plot(path, errors, codes, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    top.plot(np.arange(errors.size), errors * 1e12, marker=".")
    top.axvline(CYCLES_BEFORE_STEP, color="grey", linestyle=":")
    top.set_ylabel("phase error (ps)")
    top.set_title(f"transistor loop at {corner}, 40 ps reference step (schematic)")
    bottom.step(np.arange(codes.size), codes, where="post")
    bottom.set_ylabel("dac code")
    bottom.set_xlabel("reference cycle")
    figure.tight_layout()
    figure.savefig(path, dpi=90)


if __name__ == "__main__":
    sys.exit(main())
