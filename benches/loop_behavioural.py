#!/usr/bin/env python3
"""The loop on behavioural blocks (benches/loop_behavioural.sp) with the accumulator's RTL.

    python3 benches/loop_behavioural.py [--hz-per-lsb 3.9e6] [--kt 6.5e9] [--offset -1]

The oscillator sits on target at code 128; the accumulator starts offset LSB away in the 2^-4 gear.
"""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from eldring import cosim, measure, spice  # noqa: E402

WINDOW = 20


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--hz-per-lsb", type=float, default=3.9e6)
    parser.add_argument("--kt", type=float, default=6.5e9)
    parser.add_argument("--icp", type=float, default=18.5e-6)
    parser.add_argument("--offset", type=float, default=-1.0)
    parser.add_argument("--gear", type=int, default=1)
    parser.add_argument("--first-gear", type=int, default=0)
    parser.add_argument("--first-decisions", type=int, default=8)
    parser.add_argument("--step-cycle", type=int, default=12)
    parser.add_argument("--cycles", type=int, default=60)
    parser.add_argument("--folder", default=str(ROOT / "build" / "loop_behavioural"))
    args = parser.parse_args(argv)

    folder = Path(args.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    center = 128
    lines = cosim.accumulator(folder, center + args.offset, args.gear, adc_delay=5e-12,
                              first_gear=args.first_gear, first_decisions=args.first_decisions)
    (folder / "accumulator.cir").write_text("\n".join(lines) + "\n")

    deck = (ROOT / "benches" / "loop_behavioural.sp").read_text()
    fcenter = 16 * spice.parameter("fref")
    deck = re.sub(r"^\.param fcenter=.*$", f".param fcenter={fcenter:g} code_center={center} "
                  f"hz_per_lsb={args.hz_per_lsb:g} kt={args.kt:g} icp={args.icp:g} "
                  "rloop={4e3*rscale} cshunt={37e-15*cscale}", deck, count=1, flags=re.M)
    deck = re.sub(r"^\.param delay_ref=.*$", f".param delay_ref=1n step=40e-12 step_cycle={args.step_cycle} "
                  f"cycles={args.cycles}", deck, count=1, flags=re.M)
    title, _, body = deck.partition("\n")
    spice.run("\n".join([title, spice.header(), body]), folder, "loop_behavioural")

    waves = spice.read_table(folder / "waves.txt")
    level = spice.parameter("vdd") / 2
    reference = measure.crossings(waves["time"], waves["v(ref_clk)"], level)
    errors = measure.phase_errors(reference, measure.crossings(waves["time"], waves["v(div16)"], level))
    falling = measure.crossings(waves["time"], waves["v(ref_clk)"], level, "falling")
    import numpy as np
    decisions = (np.interp(falling - 20e-12, waves["time"], waves["v(late)"]) > level).astype(int)
    codes = np.interp(falling + 1e-9, waves["time"], waves["v(code)"])
    print(f"cycles = {errors.size}")
    print(f"lock_error_ps = {measure.peak_error(errors, WINDOW) * 1e12:.3f}")
    print(f"static_phase_error_ps = {abs(measure.static_error(errors, WINDOW)) * 1e12:.3f}")
    print(f"bbpd_balance = {measure.balance(decisions, WINDOW)}")
    print(f"code_start = {codes[0]:.0f}")
    print(f"code_mean_window = {codes[-WINDOW:].mean():.3f}")
    print("phase_errors_ps = " + " ".join(f"{value * 1e12:.1f}" for value in errors))
    return 0


if __name__ == "__main__":
    sys.exit(main())
