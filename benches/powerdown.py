#!/usr/bin/env python3
"""eldring core taken into power-down from a running ring, held there and released, at one corner.

    python3 benches/powerdown.py [--corner ff] [--folder DIR]
"""

import argparse
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from eldring import behavioural, core, measure, slots, spice  # noqa: E402

TARGET_RATIO = 16
CODE = 128
PUMP = 4
MAX_STEP = 3e-12
OUTPUTS = [f"phase{k}" for k in range(8)] + ["div8", "div16"]

# band search at code 128, as the loop bench's
SEARCH_BANDS = behavioural.SEARCH_BANDS
SEARCH_STOP = 5e-9
SEARCH_FROM = 3.5e-9

# the bias settles over the first 6 ns from power-up, so power-down is entered after that
RELEASE = 0.2e-9
ENTRY = 6.5e-9
RUNNING_WINDOW = 2e-9
HOLD = 16e-9
QUIET_AFTER = 4e-9
DRIFT_WINDOW = 1e-9
RESTART = 8e-9
RESTART_CYCLES = 2


def progress(message):
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"[powerdown {spice.corner_name()} cpu {used.ru_utime + used.ru_stime:.0f} s] {message}", file=sys.stderr,
          flush=True)


def held_run(folder, band):
    """Core released, taken into power-down at ENTRY, held for HOLD and released again, with the ring's tail
    current read through a 0 V source."""
    netlist, subckt = behavioural.sensed_core(folder)
    leave = ENTRY + HOLD
    setup = core.Setup(band=band, code=CODE, pump=PUMP, stop=leave + RESTART, max_step=MAX_STEP,
                       pd_release=RELEASE, pd_holds=[(ENTRY, leave)], netlist=netlist, subckt=subckt,
                       extra=[behavioural.SENSE], currents=[behavioural.SENSE_CURRENT],
                       probes=OUTPUTS + ["xcore.tail"])
    waves, _, _ = core.simulate(setup, folder, "held")
    return waves


def window_mean(waves, name, start, stop):
    return behavioural.window_mean(waves["time"], waves[name], start, stop)


def held_figures(waves, vdd):
    """Figures of the held window, from QUIET_AFTER into power-down to its release, and of the restart."""
    time = waves["time"]
    start, stop = ENTRY + QUIET_AFTER, ENTRY + HOLD
    first = (start, start + DRIFT_WINDOW)
    last = (stop - DRIFT_WINDOW, stop)
    figures = {}

    # running ring ahead of power-down, and its drift over the two halves of the window
    running = (ENTRY - RUNNING_WINDOW, ENTRY)
    middle = ENTRY - RUNNING_WINDOW / 2
    frequency = behavioural.window_frequency(time, waves["v(phase0)"], *running)
    halves = [behavioural.window_frequency(time, waves["v(phase0)"], running[0], middle),
              behavioural.window_frequency(time, waves["v(phase0)"], middle, running[1])]
    figures["running_ghz"] = frequency / 1e9
    figures["running_drift_pct"] = 100 * (halves[1] - halves[0]) / frequency
    figures["running_supply_ua"] = -window_mean(waves, "i(vsupply)", *running) * 1e6

    # edges and levels of every output while held
    distances = []
    for name in OUTPUTS:
        vector = waves[f"v({name})"]
        figures[f"{name}_edges"] = measure.rising_count(time, vector, vdd / 2, start, stop)
        figures[f"{name}_level_v"] = window_mean(waves, f"v({name})", *last)
        figures[f"{name}_level_drift_mv"] = (figures[f"{name}_level_v"] - window_mean(waves, f"v({name})", *first)) * 1e3
        distances.append(measure.rail_distance(time, vector, 0.0, vdd, start, stop))
    figures["edges"] = sum(figures[f"{name}_edges"] for name in OUTPUTS)
    figures["rail_distance_pct"] = 100 * max(distances) / vdd

    # tail and supply while held
    feed = waves[behavioural.SENSE_CURRENT.lower()]
    inside = (time >= start) & (time <= stop)
    figures["tail_mv"] = window_mean(waves, "v(xcore.tail)", *last) * 1e3
    figures["tail_drift_mv"] = figures["tail_mv"] - window_mean(waves, "v(xcore.tail)", *first) * 1e3
    figures["tail_feed_ua"] = float(np.max(np.abs(feed[inside]))) * 1e6
    figures["tail_feed_drift_ua"] = (window_mean(waves, behavioural.SENSE_CURRENT.lower(), *last)
                                     - window_mean(waves, behavioural.SENSE_CURRENT.lower(), *first)) * 1e6
    figures["supply_ua"] = -window_mean(waves, "i(vsupply)", *last) * 1e6
    figures["supply_drift_ua"] = figures["supply_ua"] + window_mean(waves, "i(vsupply)", *first) * 1e6

    # restart after the release: eight phases in order within a tenth of their spacing, as in the blocks bench
    period = 1 / frequency
    after = time >= stop
    edges = []
    for k in range(8):
        try:
            edges.append(measure.crossings(time[after], waves[f"v(phase{k})"][after], vdd / 2, "rising"))
        except ValueError:
            edges.append(np.empty(0))
    try:
        started = measure.start_time(edges, period, 0.1 * period / 8, cycles=RESTART_CYCLES)
        figures["restart_ns"] = (started - stop) * 1e9
    except ValueError as error:
        print(f"no restart within {RESTART * 1e9:g} ns of the release: {error}", file=sys.stderr)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner")
    parser.add_argument("--folder")
    args = parser.parse_args(argv)
    folder = spice.bench_folder("powerdown", args.corner, args.folder)
    slots.hold_process()
    vdd = spice.parameter("vdd")
    target = TARGET_RATIO * spice.parameter("fref")

    # band nearest the target at code 128, from 1/f linear in the band, then walked on the held runs' own
    # running frequency
    low, high = slots.together([
        lambda band=band: behavioural.search_frequency(folder / f"search_band{band}", band, CODE, SEARCH_STOP,
                                                       SEARCH_FROM, MAX_STEP)
        for band in SEARCH_BANDS])
    band, slope = behavioural.band_guess(target, low, high)
    progress(f"search: band {SEARCH_BANDS[0]} {low / 1e9:.3f} GHz, band {SEARCH_BANDS[1]} {high / 1e9:.3f} GHz, "
             f"band {band} for {target / 1e9:.3f} GHz")
    tried = {}
    while band not in tried:
        waves = held_run(folder / f"held_band{band}", band)
        figures = held_figures(waves, vdd)
        tried[band] = figures
        running = figures["running_ghz"] * 1e9
        progress(f"band {band}: {running / 1e9:.4f} GHz running, {figures['edges']} edges held")
        neighbour = band + (1 if running > target else -1)
        guess = 1 / (1 / running + slope * (neighbour - band))
        if 0 <= neighbour <= 15 and abs(guess - target) < abs(running - target):
            band = neighbour
    band = min(tried, key=lambda one: abs(tried[one]["running_ghz"] * 1e9 - target))
    figures = dict(tried[band], band=band, search_low_ghz=low / 1e9, search_high_ghz=high / 1e9)

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = used.ru_utime + used.ru_stime
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
