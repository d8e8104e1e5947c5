"""Fit of the gain trim's two tables from one parameter set and of its centre from every set, written as
SystemVerilog and as Python.

Every band is swept over targets that put its lock code anywhere on the DAC, and the trim's own
counts at each target give the code interpolated in the square of the count. The offset table holds,
for each group of eight interpolated codes, the mean distance from there to the lock code. The slope
table holds, for each group of eight corrected start codes, the ring's local tuning gain at the lock
code over the chord between the trim codes 16 and 240. The centre is the one that leaves the
bandwidth of the model's sweep furthest inside its limits at every set, with the tables just fitted.
"""

import argparse
import math
import re
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

from eldring import model

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "tests" / "cases" / "model_tt.json"
CENTRE_SETS = [ROOT / "tests" / "cases" / f"model_{corner}.json" for corner in ("tt", "ss", "ff")]
VERILOG = ROOT / "rtl" / "trim_tables.sv"
PYTHON = ROOT / "eldring" / "trim_tables.py"
CENTRE_DEFAULTS = [ROOT / "rtl" / "gain_trim.sv", ROOT / "rtl" / "eldring_logic.sv"]
CENTRE_PARAMETER = re.compile(r"(parameter int TRIM_CENTRE = )(\d+)")
BANDWIDTH_LIMITS = (4e6, 8e6)
PEAKING_LIMIT = 1.0
CENTRE_SPAN = 10
# ss at 100 C and 0.665 V with the passives at 0.8 gave a difference of 52 counts, which the trim must
# accept at every start code below 200, and at mid code it must accept a 4:1 spread of differences
SLOW_DIFFERENCE = 52
SLOW_STARTS = range(0, 200)
MID_DIFFERENCES = range(40, 160)
ENTRIES = model.CODES >> model.TABLE_INDEX_SHIFT
INDEX_BITS = ENTRIES.bit_length() - 1
POINTS_PER_CODE = 4


def chord_ratio(parameters):
    """(16, 256) local tuning gain over the chord between the trim codes, per band and code."""
    current = parameters.dac_current
    chord = ((parameters.table[:, model.TRIM_HIGH_CODE] - parameters.table[:, model.TRIM_LOW_CODE])
             / (current[model.TRIM_HIGH_CODE] - current[model.TRIM_LOW_CODE]))
    return model.tuning_gain(parameters) / chord[:, None]


class Sample(NamedTuple):
    interpolated: int
    code: float
    ratio: float


def samples(parameters, bands=None):
    """Interpolated code, lock code and slope ratio at the lock code, for every lock code the trim accepts."""
    ratio = chord_ratio(parameters)
    codes = np.linspace(0, model.CODES - 1, (model.CODES - 1) * POINTS_PER_CODE + 1)
    found = []
    for band in parameters.bands if bands is None else bands:
        for code in codes:
            target = model.frequency_at(parameters, band, code)
            low, high = model.trim_counts(parameters, band, target / parameters.ratio)
            if high <= low or not 0 <= model.unclamped_start_code(low, high - low) <= model.CODES - 1:
                continue
            found.append(Sample(model.interpolated_start_code(low, high - low), float(code),
                                float(np.interp(code, np.arange(model.CODES), ratio[band]))))
    return found


def _grouped(values_by_index, reduce):
    filled = [index for index, values in enumerate(values_by_index) if values]
    if not filled:
        raise ValueError("no lock code of any band is accepted by the trim")

    # groups that no code reaches take their nearest neighbour's value
    result = []
    for index in range(ENTRIES):
        nearest = min(filled, key=lambda other: (abs(other - index), other))
        result.append(reduce(values_by_index[nearest]))
    return result


def fit_offsets(found):
    """Offset entries in codes, the rounded mean distance from the interpolated code to the lock code."""
    groups = [[] for _ in range(ENTRIES)]
    for sample in found:
        groups[sample.interpolated >> model.TABLE_INDEX_SHIFT].append(sample.code - sample.interpolated)
    limit = 1 << (model.OFFSET_BITS - 1)
    return _grouped(groups, lambda values: min(max(round(sum(values) / len(values)), -limit), limit - 1))


def corrected(sample, offsets):
    return model.offset_code(sample.interpolated, offsets[sample.interpolated >> model.TABLE_INDEX_SHIFT])


def fit_ratios(found, offsets):
    """Slope entries in units of 1/SLOPE_SCALE, the geometric mean of each group's ratios."""
    groups = [[] for _ in range(ENTRIES)]
    for sample in found:
        groups[corrected(sample, offsets) >> model.TABLE_INDEX_SHIFT].append(math.log(sample.ratio))
    top = (1 << model.SLOPE_BITS) - 1
    return _grouped(groups, lambda values: min(max(round(math.exp(sum(values) / len(values)) * model.SLOPE_SCALE),
                                                   1), top))


def fit(parameters):
    found = samples(parameters)
    offsets = fit_offsets(found)
    return offsets, fit_ratios(found, offsets)


class CentreFit(NamedTuple):
    centre: int
    margin: float
    peaking: float
    figures: list


def centre_margin(sets, centre, caches):
    """Worst bandwidth margin over the sets (the lowest of low over 4 MHz and 8 MHz over high), the
    highest peaking, and each set's (low, high, peaking); a margin of 0 when a case fails."""
    figures = []
    for parameters, loops in zip(sets, caches):
        worst = model.worst_case_bandwidth(parameters, centre, loops=loops)
        if worst.failed:
            return 0.0, math.inf, figures
        figures.append((worst.low, worst.high, worst.peaking))
    margin = min(min(low / BANDWIDTH_LIMITS[0], BANDWIDTH_LIMITS[1] / high) for low, high, _ in figures)
    return margin, max(peaking for _, _, peaking in figures), figures


def accepts_slow_difference(centre):
    return (all(model.trim_in_range(SLOW_DIFFERENCE, centre, start=start) for start in SLOW_STARTS)
            and all(model.trim_in_range(difference, centre, start=model.SEARCH_CODE) for difference in MID_DIFFERENCES))


def fit_centre(sets, start=None, span=CENTRE_SPAN):
    """Centre within span of start with the largest bandwidth margin, among those that accept the slow
    difference and, when any does, meet the peaking limit at every set. The tables in use are the model's."""
    start = model.TRIM_CENTRE if start is None else start
    caches = [{} for _ in sets]
    tried = []
    for centre in range(start - span, start + span + 1):
        if not accepts_slow_difference(centre):
            continue
        margin, peaking, figures = centre_margin(sets, centre, caches)
        tried.append(CentreFit(centre, margin, peaking, figures))
    if not tried:
        raise ValueError(f"no centre within {span} of {start} accepts the slow and mid-code differences")
    meeting = [fit for fit in tried if fit.peaking <= PEAKING_LIMIT and fit.margin > 0] or tried
    return max(meeting, key=lambda fit: (round(fit.margin, 4), -abs(fit.centre - start)))


def write_centre_defaults(centre, paths=CENTRE_DEFAULTS):
    for path in paths:
        text = path.read_text()
        updated, count = CENTRE_PARAMETER.subn(lambda found: found.group(1) + str(centre), text)
        if count != 1:
            raise ValueError(f"{path} holds {count} TRIM_CENTRE defaults, not one")
        path.write_text(updated)


def residuals(parameters, offsets, ratios, bands=None):
    """Start code less lock code, and lock-code ratio over the table's entry, for every accepted sample."""
    found = samples(parameters, bands)
    starts = np.array([corrected(sample, offsets) for sample in found])
    errors = starts - np.array([sample.code for sample in found])
    spread = np.array([sample.ratio * model.SLOPE_SCALE / ratios[start >> model.TABLE_INDEX_SHIFT]
                       for sample, start in zip(found, starts)])
    return errors, spread


def verilog(offsets, ratios, command):
    lines = [f"// generated by {command}; edit the generator, not this file",
             "`timescale 1ps/1ps",
             ""]
    for name, output, width, values, signed in (("start_offset", "offset", model.OFFSET_BITS, offsets, True),
                                                ("slope_ratio", "ratio", model.SLOPE_BITS, ratios, False)):
        kind = "logic signed" if signed else "logic"
        lines += [f"module {name} (",
                  f"    input  logic [{INDEX_BITS - 1}:0] index,",
                  f"    output {kind} [{width - 1}:0] {output}",
                  ");",
                  "",
                  "    always_comb",
                  "        case (index)"]
        for index, value in enumerate(values):
            literal = f"-{width}'sd{-value}" if value < 0 else f"{width}'{'s' if signed else ''}d{value}"
            lines.append(f"            {INDEX_BITS}'d{index}: {output} = {literal};")
        lines += [f"            default: {output} = '0;",
                  "        endcase",
                  "",
                  "endmodule",
                  ""]
    return "\n".join(lines)


def python(centre, offsets, ratios, command):
    def rows(values):
        return ",\n    ".join(", ".join(str(value) for value in values[start:start + 8])
                                for start in range(0, len(values), 8))

    return (f"# generated by {command}; edit the generator, not this file\n"
            f"CENTRE = {centre}\n"
            f"OFFSET = (\n    {rows(offsets)},\n)\n"
            f"RATIO = (\n    {rows(ratios)},\n)\n")


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("parameters", nargs="?", default=str(SOURCE.relative_to(ROOT)))
    parser.add_argument("--centre-sets", nargs="*", default=[str(path.relative_to(ROOT)) for path in CENTRE_SETS],
                        help="parameter sets whose sweep sets the centre")
    parser.add_argument("--centre", type=int, help="keep this centre instead of fitting one")
    parser.add_argument("--verilog", default=str(VERILOG.relative_to(ROOT)))
    parser.add_argument("--python", default=str(PYTHON.relative_to(ROOT)))
    parser.add_argument("--defaults", nargs="*", default=[str(path.relative_to(ROOT)) for path in CENTRE_DEFAULTS],
                        help="SystemVerilog files whose TRIM_CENTRE default takes the centre")
    args = parser.parse_args(argv)
    parameters = model.Parameters.from_json(ROOT / args.parameters)
    offsets, ratios = fit(parameters)
    errors, spread = residuals(parameters, offsets, ratios)
    print(f"{len(spread)} samples from {args.parameters}: start code less lock code {errors.min():.1f} to "
          f"{errors.max():.1f}, ratio to the table {spread.min():.3f} to {spread.max():.3f}, "
          f"rms {100 * np.sqrt(np.mean((spread - 1) ** 2)):.2f}%")

    # the sweep reads the tables through the model, so the new ones stand in before the centre is fitted
    model.START_OFFSET, model.SLOPE_RATIO = tuple(offsets), tuple(ratios)
    if args.centre is None:
        sets = [model.Parameters.from_json(ROOT / path) for path in args.centre_sets]
        chosen = fit_centre(sets)
        if chosen.margin <= 0:
            raise SystemExit(f"no centre within {CENTRE_SPAN} of {model.TRIM_CENTRE} calibrates every case")
        centre = chosen.centre
        for path, (low, high, peaking) in zip(args.centre_sets, chosen.figures):
            print(f"centre {centre} on {path}: bandwidth {low / 1e6:.2f} to {high / 1e6:.2f} MHz, "
                  f"peaking {peaking:.2f} dB")
    else:
        centre = args.centre

    command = " ".join(["python3 -m eldring.trim_fit", *(sys.argv[1:] if argv is None else argv)])
    (ROOT / args.verilog).write_text(verilog(offsets, ratios, command))
    (ROOT / args.python).write_text(python(centre, offsets, ratios, command))
    write_centre_defaults(centre, [ROOT / path for path in args.defaults])
    print(f"trim centre {centre} written to {args.python} and the TRIM_CENTRE defaults of "
          + ", ".join(args.defaults))
    return 0


if __name__ == "__main__":
    sys.exit(main())
