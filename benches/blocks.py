#!/usr/bin/env python3
"""Every eldring block at one corner: the oscillator over its bands and codes, and each block's own bench.

Prints the range rows' figures and the block figures that the loop model takes.
"""

import argparse
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from eldring import core, measure, sim, spice  # noqa: E402

BANDS = range(16)
CODES = (0, 128, 255)
CODE_START = 5.5e-9
CODE_LENGTH = 1.8e-9
SETTLE = 0.3e-9
PD_RELEASE = 0.2e-9
WORKERS = 4
TARGET_RATIO = 16

# block benches and the figures taken from each; a pattern's group is the value
BLOCK_BENCHES = {
    "pfd_reset": {"pfd_reset_ps": r"^pfd_reset_ps\s*=\s*(\S+)"},
    "charge_pump": {**{f"pump_current_ua_{code}": rf"^iup_code{code} = (\S+)" for code in range(8)},
                    **{f"pump_ratio_{code}": rf"^step_ratio_{code} = (\S+)" for code in range(1, 8)},
                    "pump_span_ratio": r"^span_ratio = (\S+)",
                    "pump_mismatch_pct": r"^mismatch_worst_pct = (\S+)"},
    "bbpd": {"bbpd_offset_ps": r"^bbpd_decision_point_ps = (\S+)"},
    "bias": {"bias_current_ua": r"^iout_ua_tTEMP = (\S+)"},
    "divider_range": {"divider_low_ghz": r"^divider_low_ghz = (\S+)",
                      "divider_high_ghz": r"^divider_high_ghz = (\S+)"},
    "dac": {"dac_min_step_lsb": r"^dac_min_step_lsb = (\S+)", "dac_lsb_ua": r"^dac_lsb_ua = (\S+)",
            "dac_full_scale_ua": r"^dac_full_scale_ua = (\S+)"},
}
SCALE = {"pump_current_ua": 1e6}
MAY_FAIL = {"divider_range": r"meas tran (first|second) .*failed|measure +(first|second) "}


def block_bench(name, folder):
    """Run one block's own bench deck at this corner and pick out its figures."""
    deck = (ROOT / "benches" / "cells" / f"{name}.sp").read_text()
    _, log = spice.run(sim.compose(deck), folder / name, name, may_fail=MAY_FAIL.get(name))
    figures = {}
    temperature = str(int(round(spice.parameter("temp"))))
    for figure, pattern in BLOCK_BENCHES[name].items():
        pattern = pattern.replace("TEMP", temperature)
        match = re.search(pattern, log, re.M)
        if not match:
            raise RuntimeError(f"the {name} bench printed no {figure} (pattern {pattern!r})")
        value = float(match.group(1))
        for prefix, factor in SCALE.items():
            if figure.startswith(prefix):
                value *= factor
        figures[figure] = value
    return figures


def band_run(band, folder):
    """One band at codes 0, 128 and 255 in turn: frequency, ring current and phase spacing at each."""
    ends = [CODE_START + CODE_LENGTH * index for index in range(len(CODES))]
    waves = core.run_oscillator(folder / f"band{band}", band, list(CODES), ends[-1], changes=ends[:-1],
                                pd_release=PD_RELEASE)
    time = waves["time"]
    level = spice.parameter("vdd") / 2
    results = {}
    for code, end in zip(CODES, ends):
        inside = (time >= end - CODE_LENGTH + SETTLE) & (time <= end)
        edges = [measure.crossings(time[inside], waves[f"v(phase{k})"][inside], level, "rising") for k in range(8)]
        if edges[0].size < 2:
            raise RuntimeError(f"band {band} code {code}: {edges[0].size} edges of phase0 in the window")
        period = float(np.mean(np.diff(edges[0])))
        _, worst = measure.spacing_errors(edges, period)
        current = float(np.mean(waves["i(vring_ground)"][inside]))
        results[code] = {"frequency": 1 / period, "current": current, "spacing": worst,
                         "tail": float(np.max(waves["v(xoscillator.tail)"][inside]))}

    # start-up from every node at 0 V, to eight phases in order within a tenth of their spacing
    early = time <= ends[0]
    period = 1 / results[CODES[0]]["frequency"]
    edges = [measure.crossings(time[early], waves[f"v(phase{k})"][early], level, "rising") for k in range(8)]
    results["startup"] = measure.start_time(edges, period, 0.1 * period / 8, cycles=2) - PD_RELEASE
    return band, results


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner")
    parser.add_argument("--folder")
    parser.add_argument("--plots")
    args = parser.parse_args(argv)
    folder = spice.bench_folder("blocks", args.corner, args.folder)
    corner = spice.corner_name()

    with ThreadPoolExecutor(WORKERS) as pool:
        bands = [pool.submit(band_run, band, folder / "oscillator") for band in BANDS]
        blocks = [pool.submit(block_bench, name, folder / "cells") for name in BLOCK_BENCHES]
        table = dict(job.result() for job in bands)
        figures = {}
        for job in blocks:
            figures.update(job.result())

    frequency = {(band, code): table[band][code]["frequency"] for band in BANDS for code in CODES}
    overlaps = [(frequency[(band + 1, 255)] - frequency[(band, 0)]) / frequency[(band, 0)] * 100
                for band in range(15)]
    spacing = max(table[band][code]["spacing"] for band in BANDS for code in CODES)
    target = TARGET_RATIO * spice.parameter("fref")
    nearest = min(BANDS, key=lambda band: abs(frequency[(band, 128)] - target))
    betas = [math.log(frequency[(band, 255)] / frequency[(band, 0)]) /
             math.log(table[band][255]["current"] / table[band][0]["current"]) for band in BANDS]

    print(f"osc_low_ghz = {frequency[(15, 0)] / 1e9:.4f}")
    print(f"osc_high_ghz = {frequency[(0, 255)] / 1e9:.4f}")
    print(f"band_overlap_pct = {min(overlaps):.3f}")
    print(f"band_spacing_error_ps = {spacing * 1e12:.4f}")
    print(f"startup_ns = {max(table[band]['startup'] for band in BANDS) * 1e9:.3f}")
    print(f"band8_code128_ghz = {frequency[(8, 128)] / 1e9:.4f}")
    print(f"beta_min = {min(betas):.4f}")
    print(f"beta_max = {max(betas):.4f}")
    print(f"beta_target_band = {betas[nearest]:.4f}")
    print(f"target_band = {nearest}")
    span = frequency[(nearest, 255)] - frequency[(nearest, 0)]
    print(f"dac_mhz_per_lsb = {span / 255 / 1e6:.4f}")
    print(f"dac_span_pct = {span / frequency[(nearest, 128)] * 100:.3f}")
    print(f"tail_max_v = {max(table[band][code]['tail'] for band in BANDS for code in CODES):.4f}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for band in BANDS:
        print("band {:2d}: ".format(band) + "  ".join(
            f"code {code} {frequency[(band, code)] / 1e9:.4f} GHz {table[band][code]['current'] * 1e6:.1f} uA"
            for code in CODES))

    if args.plots:
        plot_tuning(Path(args.plots) / f"tuning_{corner}.png", frequency, corner)
    return 0


def plot_tuning(path, frequency, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(6, 4))
    for band in BANDS:
        axes.plot(CODES, [frequency[(band, code)] / 1e9 for code in CODES], marker=".", label=f"{band}")
    axes.axhspan(3.6, 4.4, color="grey", alpha=0.15)
    axes.set_xlabel("dac code")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(f"tuning curves at {corner}, band 0 on top (schematic)")
    figure.tight_layout()
    figure.savefig(path, dpi=90)


if __name__ == "__main__":
    sys.exit(main())
