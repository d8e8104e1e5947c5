"""Edge, phase, spacing and duty measurements on simulated waveforms.

Times are in seconds. Input that cannot be measured raises ValueError, and a
bench given a broken waveform must fail on it rather than report a figure.
"""

import math
import numbers

import numpy as np

DIRECTIONS = ("rising", "falling")


def _array(values, name):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not a numeric array") from error
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional")
    if array.size == 0:
        raise ValueError(f"{name} is empty")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds a value that is not finite")
    return array


def _number(value, name):
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, numbers.Real):
        raise ValueError(f"{name} must be a real number")
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{name} is not finite")
    return value


def _count(value, name):
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, numbers.Integral) or value < 1:
        raise ValueError(f"{name} must be a positive integer")
    return int(value)


def _waveform(time, value):
    time = _array(time, "time")
    value = _array(value, "value")
    if time.size != value.size:
        raise ValueError(f"time has {time.size} samples and value has {value.size}")
    if time.size < 2:
        raise ValueError("a waveform needs at least two samples")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must increase strictly")
    return time, value


def _edges(edges, name, minimum=1):
    edges = _array(edges, name)
    if edges.size < minimum:
        raise ValueError(f"{name} holds {edges.size} edges, {minimum} needed")
    if np.any(np.diff(edges) <= 0):
        raise ValueError(f"{name} must increase strictly")
    return edges


def _tail(sequence, last, name):
    sequence = _array(sequence, name)
    last = _count(last, "last")
    if sequence.size < last:
        raise ValueError(f"{name} holds {sequence.size} cycles, {last} needed")
    return sequence[-last:]


def _both_crossings(time, value, level):
    sign = np.sign(value - level)
    moving = np.flatnonzero(sign)
    states = sign[moving]
    change = np.flatnonzero(states[1:] != states[:-1])
    before = moving[change]
    after = moving[change + 1]

    # interpolate between the samples either side of the level
    below = value[before] - level
    above = value[after] - level
    instants = time[before] + (time[after] - time[before]) * below / (below - above)

    # samples lying exactly on the level count as one crossing at the middle of their run
    resting = after > before + 1
    instants[resting] = 0.5 * (time[before[resting] + 1] + time[after[resting] - 1])

    rising = states[change + 1] > 0
    return instants[rising], instants[~rising]


def crossings(time, value, level, direction="rising"):
    """Interpolated times at which value crosses level in the given direction."""
    time, value = _waveform(time, value)
    level = _number(level, "level")
    if direction not in DIRECTIONS:
        raise ValueError(f"direction must be one of {DIRECTIONS}")
    rising, falling = _both_crossings(time, value, level)
    found = rising if direction == "rising" else falling
    if found.size == 0:
        raise ValueError(f"no {direction} crossing of {level:g}")
    return found


def _window(time, start, stop):
    start, stop = _number(start, "start"), _number(stop, "stop")
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"window {start:g} to {stop:g} s is not inside the waveform's {time[0]:g} to {time[-1]:g} s")
    return (time >= start) & (time <= stop)


def rising_count(time, value, level, start, stop):
    """Rising crossings of level between start and stop, none allowed."""
    time, value = _waveform(time, value)
    level = _number(level, "level")
    inside = _window(time, start, stop)
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"fewer than two samples between {start:g} and {stop:g} s")
    rising, _ = _both_crossings(time[inside], value[inside], level)
    return int(rising.size)


def rail_distance(time, value, low, high, start, stop):
    """Largest distance of value from the nearer of the rails low and high between start and stop."""
    time, value = _waveform(time, value)
    low, high = _number(low, "low"), _number(high, "high")
    if high <= low:
        raise ValueError("the high rail must lie above the low rail")
    inside = _window(time, start, stop)
    points = value[inside]
    if points.size == 0:
        raise ValueError(f"no sample between {start:g} and {stop:g} s")
    return float(np.max(np.minimum(np.abs(points - low), np.abs(high - points))))


def frequency(time, value, level, skip=0.0):
    """Mean frequency and the periods between rising edges at or after time skip."""
    skip = _number(skip, "skip")
    edges = crossings(time, value, level, "rising")
    edges = edges[edges >= skip]
    if edges.size < 2:
        raise ValueError(f"{edges.size} rising edges after {skip:g} s, two needed")
    periods = np.diff(edges)
    return (edges.size - 1) / (edges[-1] - edges[0]), periods


def phase_errors(reference_edges, divider_edges):
    """Divider rising edge minus its reference rising edge, one entry per paired reference edge.

    A divider edge pairs with the reference edge whose window holds it. The
    window reaches halfway to the neighbouring reference edges, and the end
    windows reuse the one interval they have. Positive means the divider is late.
    """
    reference = _edges(reference_edges, "reference edges", minimum=2)
    divider = _edges(divider_edges, "divider edges")

    intervals = np.diff(reference)
    bounds = np.concatenate(([reference[0] - intervals[0] / 2],
                             (reference[:-1] + reference[1:]) / 2,
                             [reference[-1] + intervals[-1] / 2]))
    if np.any(np.isin(divider, bounds)):
        raise ValueError("a divider edge lies exactly halfway between reference edges")

    owner = np.searchsorted(bounds, divider) - 1
    inside = (owner >= 0) & (owner < reference.size)
    owner, divider = owner[inside], divider[inside]
    if owner.size == 0:
        raise ValueError("no divider edge lies within half a period of a reference edge")
    if np.any(np.diff(owner) == 0):
        crowded = reference[owner[1:][np.diff(owner) == 0][0]]
        raise ValueError(f"two divider edges pair with the reference edge at {crowded:.6g} s")
    return divider - reference[owner]


def peak_error(errors, last):
    """Largest magnitude over the last cycles of a phase-error sequence."""
    return float(np.max(np.abs(_tail(errors, last, "errors"))))


def static_error(errors, last):
    """Mean over the last cycles of a phase-error sequence."""
    return float(np.mean(_tail(errors, last, "errors")))


def response_difference(measured, expected, cycles, step):
    """Largest difference over the first cycles of two responses, in percent of step."""
    cycles = _count(cycles, "cycles")
    step = _number(step, "step")
    if step == 0:
        raise ValueError("step must not be zero")
    measured = _array(measured, "measured")
    expected = _array(expected, "expected")
    if min(measured.size, expected.size) < cycles:
        raise ValueError(f"both responses need {cycles} cycles, they hold "
                         f"{measured.size} and {expected.size}")
    difference = measured[:cycles] - expected[:cycles]
    return float(100 * np.max(np.abs(difference)) / abs(step))


def _edge_near(edges, targets, reach, name):
    low = np.searchsorted(edges, targets - reach, side="left")
    high = np.searchsorted(edges, targets + reach, side="right")
    if np.any(high - low > 1):
        raise ValueError(f"two {name} edges lie within half a period of one expected edge")

    found = np.where(high > low, edges[np.minimum(low, edges.size - 1)], np.nan)
    if np.any(np.abs(found - targets) == reach):
        raise ValueError(f"a {name} edge lies exactly half a period from where it is expected")
    return found


def spacing_errors(edges_by_phase, period=None):
    """Spacing errors between adjacent phases over every complete cycle, and the worst magnitude.

    Phase k must lead phase k+1 by period/n. Column k of the result is the
    spacing from phase k to phase k+1 minus period/n, and the last column closes
    on the next edge of phase 0. Each edge is looked up within half a period of
    where its order puts it, and a phase out of order shows as a large error.
    Without a period, the mean period of phase 0 is used.
    """
    try:
        groups = list(edges_by_phase)
    except TypeError as error:
        raise ValueError("edges_by_phase must be a sequence of edge arrays") from error
    if len(groups) < 2:
        raise ValueError("at least two phases are needed")
    phases = [_edges(group, f"phase {k}") for k, group in enumerate(groups)]
    first = phases[0]
    if first.size < 2:
        raise ValueError("phase 0 needs at least two edges")
    if period is None:
        period = (first[-1] - first[0]) / (first.size - 1)
    period = _number(period, "period")
    if period <= 0:
        raise ValueError("period must be positive")

    count = len(phases)
    step = period / count
    starts = first[:-1]
    found = [starts]
    for k in range(1, count):
        found.append(_edge_near(phases[k], starts + k * step, period / 2, f"phase {k}"))
    found.append(_edge_near(first, starts + period, period / 2, "phase 0"))
    table = np.column_stack(found)

    complete = np.all(np.isfinite(table), axis=1)
    if not np.any(complete):
        raise ValueError("no complete cycle holds an edge of every phase")
    errors = np.diff(table[complete], axis=1) - step
    return errors, float(np.max(np.abs(errors)))


def duty_cycles(time, value, level):
    """Duty cycle in percent of each complete cycle, from rising edge to rising edge."""
    time, value = _waveform(time, value)
    level = _number(level, "level")
    rising, falling = _both_crossings(time, value, level)
    if rising.size < 2:
        raise ValueError(f"{rising.size} rising edges, two needed for a complete cycle")

    # crossings alternate, which puts exactly one falling edge inside each cycle
    index = np.searchsorted(falling, rising[:-1])
    high = falling[index] - rising[:-1]
    return 100 * high / np.diff(rising)


def worst_duty_error(duty_by_phase):
    """Largest distance from 50 percent over every cycle of every phase, in percent."""
    try:
        groups = list(duty_by_phase)
    except TypeError as error:
        raise ValueError("duty_by_phase must be a sequence of duty-cycle arrays") from error
    if not groups:
        raise ValueError("no phase given")
    return max(float(np.max(np.abs(_array(group, f"phase {k}") - 50)))
               for k, group in enumerate(groups))


def balance(decisions, last):
    """Late decisions (1) minus early decisions (0) over the last decisions."""
    decisions = _array(decisions, "decisions")
    if not np.all((decisions == 0) | (decisions == 1)):
        raise ValueError("decisions must be 0 (early) or 1 (late)")
    recent = _tail(decisions, last, "decisions")
    return int(2 * np.count_nonzero(recent) - recent.size)


def start_time(edges_by_phase, period, tolerance, cycles=3):
    """First phase-0 edge from which every phase keeps its order and spacing for some cycles.

    Each of the next cycles must hold an edge of every phase, each adjacent spacing within
    tolerance of period/n, and a phase-0 period within tolerance of period. Returns that
    edge's time, or raises when the phases never settle.
    """
    tolerance = _number(tolerance, "tolerance")
    period = _number(period, "period")
    cycles = _count(cycles, "cycles")
    if period <= 0 or tolerance <= 0:
        raise ValueError("period and tolerance must be positive")
    try:
        groups = [_edges(group, f"phase {k}") for k, group in enumerate(edges_by_phase)]
    except TypeError as error:
        raise ValueError("edges_by_phase must be a sequence of edge arrays") from error
    if len(groups) < 2:
        raise ValueError("at least two phases are needed")

    first = groups[0]
    for index in range(first.size - cycles):
        start = first[index]
        window = [group[(group >= start - period / (2 * len(groups))) & (group <= start + cycles * period + period / 2)]
                  for group in groups]
        window[0] = first[index:index + cycles + 1]
        if np.any(np.abs(np.diff(window[0]) - period) > tolerance):
            continue
        try:
            errors, worst = spacing_errors(window, period)
        except ValueError:
            continue
        if errors.shape[0] >= cycles and worst <= tolerance:
            return float(start)
    raise ValueError("the phases never settle into order within the tolerance")


def _band_table(table):
    try:
        table = np.asarray(table, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError("the band table is not numeric") from error
    if table.ndim != 2 or table.shape[0] < 1 or table.shape[1] < 2:
        raise ValueError("the band table must hold one row of codes for each band")
    if not np.all(np.isfinite(table)) or np.any(table <= 0):
        raise ValueError("the band table holds a frequency that is not finite and positive")
    if np.any(np.diff(table, axis=1) <= 0):
        raise ValueError("frequency must rise with code in every band")
    return table


def lock_code(frequencies, target):
    """Fractional code at which one band's code-to-frequency row reaches target."""
    row = _band_table([frequencies])[0]
    target = _number(target, "target")
    if not row[0] <= target <= row[-1]:
        raise ValueError(f"{target:g} Hz lies outside the band, {row[0]:g} to {row[-1]:g} Hz")
    return float(np.interp(target, row, np.arange(row.size)))


def search_bands(table, target, count_error=1 / 64, mid_code=128):
    """Bands that the search can end on for target: the nearest at mid code, and any within count_error of it.

    count_error is one count as a fraction of the target, since the search counts 64 at the target.
    """
    table = _band_table(table)
    target = _number(target, "target")
    count_error = _number(count_error, "count_error")
    if target <= 0 or count_error < 0:
        raise ValueError("target must be positive and count_error not negative")
    distance = np.abs(table[:, mid_code] - target)

    # a target exactly one count from the farther band keeps it, whatever the rounding
    limit = distance.min() + count_error * target * (1 + 1e-9)
    return [int(band) for band in np.flatnonzero(distance <= limit)]


def reach(frequencies, target):
    """Smaller distance from target to either end of a band's DAC range, percent of target; negative outside."""
    row = _band_table([frequencies])[0]
    target = _number(target, "target")
    return float(100 * min(target - row[0], row[-1] - target) / target)


def reach_targets(table, low, high, points=81, count_error=1 / 64, mid_code=128):
    """Targets from low to high, with each midpoint between adjacent mid-code frequencies and the two
    targets on either side of it at which one count still sends the search to the farther band."""
    table = _band_table(table)
    low, high = _number(low, "low"), _number(high, "high")
    if not 0 < low < high:
        raise ValueError("low and high must be positive and in order")
    mids = np.sort(table[:, mid_code])
    pairs = mids[:-1] + mids[1:]
    special = np.concatenate([pairs / 2, pairs / (2 - count_error), pairs / (2 + count_error)])
    targets = np.concatenate([np.linspace(low, high, _count(points, "points")),
                              special[(special >= low) & (special <= high)]])
    return np.unique(targets)


def dac_reach(table, low, high, points=81, count_error=1 / 64, mid_code=128):
    """Worst reach over targets from low to high and every band the search can end on.

    Returns the reach in percent of target, with the target and band that give it.
    """
    worst = None
    for target in reach_targets(table, low, high, points, count_error, mid_code):
        for band in search_bands(table, target, count_error, mid_code):
            value = reach(np.asarray(table)[band], target)
            if worst is None or value < worst[0]:
                worst = (value, float(target), band)
    return worst
