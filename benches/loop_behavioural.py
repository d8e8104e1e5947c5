#!/usr/bin/env python3
"""Settling run of the loop bench alone: behavioural ring and divider, every other block in transistors.

    python3 benches/loop_behavioural.py [--corner ss] [--folder DIR]

The ring is fitted to this corner's own oscillator runs and the accumulator starts one LSB below the
fitted balance. benches/loop.py runs the same steps before its transistor run.
"""

import argparse
import resource
import sys
from pathlib import Path

import numpy as np

import loop
from eldring import characterise, measure, spice


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner")
    parser.add_argument("--folder")
    args = parser.parse_args(argv)
    folder = spice.bench_folder("loop_behavioural", args.corner, args.folder)
    target = loop.TARGET_RATIO * spice.parameter("fref")

    band, fit = loop.choose_band(folder / "oscillator", target)
    tail = float(np.polyval(np.polyfit(fit.frequency, fit.tail, 2), target))
    bias = characterise.bias_point(folder / "characterise", tail)
    estimate, _, _ = loop.settling_balance(folder / "characterise", fit, target,
                                           (bias["bias_current_dac"], bias["bias_current_vtoi"]))
    preset = estimate + loop.PRESET_OFFSET
    run = loop.settling_run(folder / "settling", fit, band, preset, target)

    errors = run["errors"]
    print(f"band = {band}")
    print(f"fit_residual_mhz = {fit.residual() / 1e6:.4f}")
    print(f"cycles = {errors.size}")
    print(f"lock_error_ps = {measure.peak_error(errors, loop.WINDOW) * 1e12:.3f}")
    print(f"static_phase_error_ps = {abs(measure.static_error(errors, loop.WINDOW)) * 1e12:.3f}")
    print(f"bbpd_imbalance = {abs(measure.balance(run['decisions'], loop.WINDOW))}")
    print(f"preset_code = {preset:.3f}")
    print(f"integral_correction_lsb = {np.mean(run['codes'][-loop.WINDOW:]) - preset:.3f}")
    print(f"settled_vctl_v = {run['vctl']:.5f}")
    print("phase_errors_ps: " + " ".join(f"{value * 1e12:.1f}" for value in errors))
    print("codes: " + " ".join(str(code) for code in run["codes"]))
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {used.ru_utime + used.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
