import numpy as np
import pytest

from eldring import measure

PS = 1e-12
PERIOD = 250 * PS


def square(duty, cycles=12, edge=20 * PS, delay=3.3 * PS, step=1 * PS):
    knee_time, knee_value = [0.0], [0.0]
    for k in range(cycles):
        start = delay + k * PERIOD
        fall = start + duty * PERIOD
        knee_time += [start, start + edge, fall, fall + edge]
        knee_value += [0.0, 0.7, 0.7, 0.0]
    time = np.arange(0, cycles * PERIOD + delay, step)
    return time, np.interp(time, knee_time, knee_value)


def eight_phases(offsets, cycles=20, start=100 * PS):
    return [start + np.arange(cycles) * PERIOD + k * PERIOD / 8 + offsets[k] for k in range(8)]


# crossings

def test_crossings_of_sine_off_middle():
    time = np.arange(0, 3e-9, 0.5 * PS)
    angle = 0.9
    value = 0.35 + 0.3 * np.sin(2 * np.pi * 4e9 * time + angle)
    rising = measure.crossings(time, value, 0.5, "rising")
    falling = measure.crossings(time, value, 0.5, "falling")

    # sin crosses 0.5 at pi/6 going up and 5 pi/6 going down
    first_rise = (np.pi / 6 - angle) / (2 * np.pi) * PERIOD + PERIOD
    first_fall = (5 * np.pi / 6 - angle) / (2 * np.pi) * PERIOD
    np.testing.assert_allclose(rising, first_rise + PERIOD * np.arange(rising.size), rtol=0, atol=5e-15)
    np.testing.assert_allclose(falling, first_fall + PERIOD * np.arange(falling.size), rtol=0, atol=5e-15)
    assert rising.size == 12 and falling.size == 12


def test_crossings_with_samples_on_level():
    time = np.arange(7.0)
    value = np.array([0.0, 0.35, 0.7, 0.7, 0.35, 0.35, 0.0])
    assert measure.crossings(time, value, 0.35, "rising").tolist() == [1.0]
    assert measure.crossings(time, value, 0.35, "falling").tolist() == [4.5]


def test_touching_the_level_is_no_crossing():
    with pytest.raises(ValueError):
        measure.crossings(np.arange(5.0), [0.0, 0.2, 0.35, 0.2, 0.0], 0.35)


# frequency

def test_frequency_after_skip():
    step = 0.5 * PS
    time = np.arange(0, 6e-9, step)
    rate = np.where(time < 2e-9, 2e9, 4e9)
    phase = 2 * np.pi * np.cumsum(rate) * step
    value = 0.35 + 0.3 * np.sin(phase)

    settled, periods = measure.frequency(time, value, 0.35, skip=2.2e-9)
    assert settled == pytest.approx(4e9, rel=1e-5)
    np.testing.assert_allclose(periods, PERIOD, rtol=1e-4)
    whole, _ = measure.frequency(time, value, 0.35)
    assert whole < 3.5e9


def test_frequency_needs_two_edges_after_skip():
    time, value = square(0.5, cycles=4)
    with pytest.raises(ValueError):
        measure.frequency(time, value, 0.35, skip=3.5 * PERIOD)


# phase errors

def test_phase_errors_follow_a_ramp():
    reference = 4e-9 * np.arange(20) + 1e-9
    ramp = (-60 + 7 * np.arange(20)) * PS
    np.testing.assert_allclose(measure.phase_errors(reference, reference + ramp), ramp, rtol=0, atol=1e-18)


def test_phase_errors_pair_by_nearest_edge():
    reference = 4e-9 * np.arange(12)
    divider = reference[3:9] + 2.1e-9
    errors = measure.phase_errors(reference, divider)
    np.testing.assert_allclose(errors, -1.9e-9, rtol=1e-9)
    assert errors.size == 6


def test_phase_errors_follow_a_reference_step():
    reference = 4e-9 * np.arange(10)
    reference[5:] += 40 * PS
    divider = 4e-9 * np.arange(10) + 5 * PS
    errors = measure.phase_errors(reference, divider)
    np.testing.assert_allclose(errors, [5 * PS] * 5 + [-35 * PS] * 5, rtol=0, atol=1e-18)


@pytest.mark.parametrize("divider", [
    [0.1e-9, 0.3e-9, 4.1e-9],
    [2e-9],
    [30e-9],
    [],
    [4e-9, 1e-9],
    [np.nan],
])
def test_phase_errors_reject(divider):
    with pytest.raises(ValueError):
        measure.phase_errors([0.0, 4e-9, 8e-9], divider)


@pytest.mark.parametrize("reference", [[], [1e-9], [4e-9, 0.0], [0.0, np.inf]])
def test_phase_errors_reject_reference(reference):
    with pytest.raises(ValueError):
        measure.phase_errors(reference, [1e-9])


# lock figures

@pytest.mark.parametrize("errors, last, peak", [
    ([30, -9, 2, 3, -1, 4], 5, 9),
    ([30, 4, -1, 3, 2, -9], 5, 9),
    ([30, -9, 2, 3, -1, 4], 4, 4),
    ([1, 2, -3], 3, 3),
])
def test_peak_error(errors, last, peak):
    assert measure.peak_error(np.array(errors) * PS, last) == pytest.approx(peak * PS)


def test_static_error_keeps_sign():
    assert measure.static_error(np.array([50, 2, 3, -1, 4]) * PS, 4) == pytest.approx(2 * PS)
    assert measure.static_error(np.array([-3, -5]) * PS, 2) == pytest.approx(-4 * PS)


@pytest.mark.parametrize("measured, expected", [
    ([0, 10, 30, 38.5, 40], [0, 13, 29, 39, 40]),
    ([0, 10, 30, 38.5, 40], [3, 10.5, 29, 39, 40]),
    ([0, 10, 30, 38.5, 43], [0, 10.5, 29, 39, 40]),
])
def test_response_difference(measured, expected):
    percent = measure.response_difference(np.array(measured) * PS, np.array(expected) * PS, 5, 40 * PS)
    assert percent == pytest.approx(7.5)


def test_response_difference_counts_only_given_cycles():
    assert measure.response_difference([0, 1, 9], [0, 1, 1], 2, -4) == 0
    assert measure.response_difference([0, 1, 9], [0, 1, 1], 3, -4) == pytest.approx(200)


@pytest.mark.parametrize("call", [
    lambda: measure.peak_error([1, 2], 3),
    lambda: measure.peak_error([], 1),
    lambda: measure.peak_error([1, np.nan], 1),
    lambda: measure.static_error([1, 2], 0),
    lambda: measure.static_error([1, 2], 1.5),
    lambda: measure.response_difference([1, 2], [1, 2, 3], 3, 1),
    lambda: measure.response_difference([1, 2], [1, 2], 2, 0),
    lambda: measure.response_difference([1, 2], [1, 2], 2, np.nan),
])
def test_lock_figures_reject(call):
    with pytest.raises(ValueError):
        call()


# phase spacing

def test_spacing_of_even_phases():
    errors, worst = measure.spacing_errors(eight_phases([0] * 8), PERIOD)
    assert errors.shape == (19, 8)
    assert worst < 1e-18


def test_spacing_of_one_late_phase():
    errors, worst = measure.spacing_errors(eight_phases([0, 0, 0, 1.5 * PS, 0, 0, 0, 0]), PERIOD)
    expected = np.array([0, 0, 1.5, -1.5, 0, 0, 0, 0]) * PS
    np.testing.assert_allclose(errors, np.tile(expected, (19, 1)), rtol=0, atol=1e-18)
    assert worst == pytest.approx(1.5 * PS)


@pytest.mark.parametrize("offsets, column", [
    ([0, 0.5, 1.0, 1.5, 2.0, 2.5, 3.0, 3.5], 7),
    ([0, 3.5, 3.0, 2.5, 2.0, 1.5, 1.0, 0.5], 0),
])
def test_spacing_worst_in_either_place(offsets, column):
    errors, worst = measure.spacing_errors(eight_phases(np.array(offsets) * PS))
    assert worst == pytest.approx(3.5 * PS)
    assert abs(errors[0, column]) == pytest.approx(3.5 * PS)


@pytest.mark.parametrize("first, second", [(1, 2), (3, 6), (7, 0)])
def test_spacing_catches_swapped_phases(first, second):
    phases = eight_phases([0] * 8)
    phases[first], phases[second] = phases[second], phases[first]
    _, worst = measure.spacing_errors(phases, PERIOD)
    assert worst >= PERIOD / 4 - 1e-18


def test_spacing_uses_the_period_given():
    errors, worst = measure.spacing_errors(eight_phases([0] * 8), 1.04 * PERIOD)
    np.testing.assert_allclose(errors, -1.25 * PS, rtol=1e-9)
    assert worst == pytest.approx(1.25 * PS)


@pytest.mark.parametrize("phases", [
    [],
    [np.arange(4.0)],
    eight_phases([0] * 8)[:7] + [[]],
    eight_phases([0] * 8)[:7] + [[np.nan]],
    eight_phases([0] * 8)[:7] + [np.arange(20.0)[::-1]],
    [[0.0]] + eight_phases([0] * 8)[1:],
    None,
])
def test_spacing_rejects(phases):
    with pytest.raises(ValueError):
        measure.spacing_errors(phases, PERIOD)


def test_spacing_rejects_two_edges_in_one_window():
    phases = eight_phases([0] * 8)
    phases[4] = np.sort(np.append(phases[4], phases[4][5] + 30 * PS))
    with pytest.raises(ValueError):
        measure.spacing_errors(phases, PERIOD)


# duty cycle

def test_duty_cycles_of_square():
    time, value = square(0.3)
    np.testing.assert_allclose(measure.duty_cycles(time, value, 0.35), 30, rtol=0, atol=1e-6)

    # a quarter-swing threshold meets the rising ramp early and the falling ramp late
    duty = measure.duty_cycles(time, value, 0.175)
    np.testing.assert_allclose(duty, 34, rtol=0, atol=1e-6)
    assert duty.size == 11


@pytest.mark.parametrize("phases, worst", [
    ([[45, 49], [52, 51]], 5),
    ([[52, 51], [49, 45]], 5),
    ([[50.5, 53.5], [48]], 3.5),
    ([[48], [53.5, 50.5]], 3.5),
])
def test_worst_duty_error(phases, worst):
    assert measure.worst_duty_error(phases) == pytest.approx(worst)


@pytest.mark.parametrize("phases", [[], [[]], [[50, np.nan]], None, [["x"]]])
def test_worst_duty_error_rejects(phases):
    with pytest.raises(ValueError):
        measure.worst_duty_error(phases)


def test_duty_needs_a_complete_cycle():
    time = np.arange(0, 300 * PS, PS)
    value = np.where((time > 50 * PS) & (time < 150 * PS), 0.7, 0.0)
    with pytest.raises(ValueError):
        measure.duty_cycles(time, value, 0.35)


# balance

def test_balance():
    decisions = [1, 1, 1, 0, 1, 0, 0, 1]
    assert measure.balance(decisions, 5) == -1
    assert measure.balance(decisions, 8) == 2
    assert measure.balance(np.array(decisions, dtype=bool), 3) == -1


@pytest.mark.parametrize("decisions, last", [
    ([1, 0, 2], 2),
    ([1, 0, 0.5], 3),
    ([1, 0], 3),
    ([1, 0], 0),
    ([], 1),
    ([1, np.nan], 1),
])
def test_balance_rejects(decisions, last):
    with pytest.raises(ValueError):
        measure.balance(decisions, last)


# garbled waveforms

GOOD_TIME = np.arange(0, 1e-9, PS)
GOOD_VALUE = 0.35 + 0.3 * np.sin(2 * np.pi * 4e9 * GOOD_TIME)


@pytest.mark.parametrize("time, value, level", [
    ([], [], 0.35),
    (GOOD_TIME, GOOD_VALUE[:-1], 0.35),
    (GOOD_TIME[::-1], GOOD_VALUE, 0.35),
    (np.concatenate(([0.0], GOOD_TIME[:-1])), GOOD_VALUE, 0.35),
    (GOOD_TIME, np.where(GOOD_TIME > 5e-10, np.nan, GOOD_VALUE), 0.35),
    (np.where(GOOD_TIME > 5e-10, np.inf, GOOD_TIME), GOOD_VALUE, 0.35),
    (GOOD_TIME, np.zeros_like(GOOD_TIME), 0.35),
    (GOOD_TIME, GOOD_VALUE, np.nan),
    (GOOD_TIME, GOOD_VALUE, "0.35"),
    (np.column_stack((GOOD_TIME, GOOD_TIME)), GOOD_VALUE, 0.35),
    (None, GOOD_VALUE, 0.35),
    (["a", "b"], [0.0, 1.0], 0.35),
    ([0.0], [0.0], 0.35),
])
@pytest.mark.parametrize("function", [
    lambda time, value, level: measure.crossings(time, value, level),
    lambda time, value, level: measure.crossings(time, value, level, "falling"),
    lambda time, value, level: measure.frequency(time, value, level),
    lambda time, value, level: measure.duty_cycles(time, value, level),
])
def test_garbled_waveform_rejected(function, time, value, level):
    with pytest.raises(ValueError):
        function(time, value, level)


def test_unknown_direction_rejected():
    with pytest.raises(ValueError):
        measure.crossings(GOOD_TIME, GOOD_VALUE, 0.35, "up")


def _phases(period, count, start, cycles, swap=None):
    order = list(range(count))
    if swap:
        order[swap[0]], order[swap[1]] = order[swap[1]], order[swap[0]]
    return [start + order[k] * period / count + period * np.arange(cycles) for k in range(count)]


def test_start_time_finds_the_first_ordered_cycle():
    period = 250e-12
    settled = _phases(period, 8, 2e-9, 20)

    # before 2 ns the phases run in the wrong order, at another period
    early = _phases(300e-12, 8, 0.2e-9, 5, swap=(1, 2))
    edges = [np.concatenate([a, b]) for a, b in zip(early, settled)]
    assert measure.start_time(edges, period, 5e-12) == pytest.approx(2e-9)


def test_start_time_rejects_a_swapped_pair_and_a_wrong_period():
    period = 250e-12
    with pytest.raises(ValueError):
        measure.start_time(_phases(period, 8, 1e-9, 20, swap=(3, 4)), period, 5e-12)
    with pytest.raises(ValueError):
        measure.start_time(_phases(period, 8, 1e-9, 20), 2 * period, 5e-12)


def test_start_time_rejects_garbled_input():
    with pytest.raises(ValueError):
        measure.start_time([[], []], 250e-12, 5e-12)
    with pytest.raises(ValueError):
        measure.start_time([[1e-9, float("nan")], [1.1e-9, 1.3e-9]], 250e-12, 5e-12)


# edges and rail levels in a window

def test_rising_count_of_square_in_window():
    time, value = square(0.5)
    # edges at 3.3 ps + k * 250 ps, so 1 ns to 2 ns holds the four at 1003.3, 1253.3, 1503.3 and 1753.3 ps
    assert measure.rising_count(time, value, 0.35, 1e-9, 2e-9) == 4
    assert measure.rising_count(time, value, 0.35, 1e-9, 1.2e-9) == 1


def test_rising_count_is_zero_on_a_flat_or_falling_signal():
    time = np.arange(0, 2e-9, PS)
    assert measure.rising_count(time, np.full_like(time, 0.2), 0.35, 0.5e-9, 1.5e-9) == 0
    falling = np.where(time < 1e-9, 0.7, 0.0)
    assert measure.rising_count(time, falling, 0.35, 0.5e-9, 1.5e-9) == 0
    assert measure.rising_count(time, falling[::-1], 0.35, 0.5e-9, 1.5e-9) == 1


def test_rising_count_counts_a_small_swing_only_across_the_level():
    time = np.arange(0, 4e-9, 0.5 * PS)
    ripple = 0.35 + 0.01 * np.sin(2 * np.pi * 2e9 * time)
    assert measure.rising_count(time, ripple, 0.35, 1.1e-9, 3.1e-9) == 4
    assert measure.rising_count(time, ripple - 0.1, 0.35, 1e-9, 3e-9) == 0


def test_rail_distance_takes_the_nearer_rail():
    time = np.arange(0, 2e-9, PS)
    assert measure.rail_distance(time, np.full_like(time, 0.03), 0.0, 0.7, 0.2e-9, 1.8e-9) == pytest.approx(0.03)
    assert measure.rail_distance(time, np.full_like(time, 0.66), 0.0, 0.7, 0.2e-9, 1.8e-9) == pytest.approx(0.04)
    assert measure.rail_distance(time, np.full_like(time, 0.2), 0.0, 0.7, 0.2e-9, 1.8e-9) == pytest.approx(0.2)


@pytest.mark.parametrize("first, second", [(0.01, 0.25), (0.25, 0.01)])
def test_rail_distance_is_the_worst_inside_the_window(first, second):
    time = np.arange(0, 2e-9, PS)
    value = np.where(time < 1e-9, first, second)
    assert measure.rail_distance(time, value, 0.0, 0.7, 0.2e-9, 1.8e-9) == pytest.approx(0.25)
    # a glitch outside the window does not count
    value[10] = 0.35
    assert measure.rail_distance(time, value, 0.0, 0.7, 0.2e-9, 1.8e-9) == pytest.approx(0.25)


@pytest.mark.parametrize("call", [
    lambda time, value: measure.rising_count(time, value, 0.35, 1e-9, 5e-9),
    lambda time, value: measure.rising_count(time, value, 0.35, 1.5e-9, 1e-9),
    lambda time, value: measure.rising_count(time, value[:-1], 0.35, 0.5e-9, 1e-9),
    lambda time, value: measure.rising_count(time, value, float("nan"), 0.5e-9, 1e-9),
    lambda time, value: measure.rail_distance(time, value, 0.7, 0.0, 0.5e-9, 1e-9),
    lambda time, value: measure.rail_distance(time, value, 0.0, 0.7, -1e-9, 1e-9),
    lambda time, value: measure.rail_distance(time, np.where(time > 1e-9, np.nan, value), 0.0, 0.7, 0.5e-9, 1e-9),
])
def test_window_measures_reject(call):
    time = np.arange(0, 2e-9, PS)
    with pytest.raises(ValueError):
        call(time, np.full_like(time, 0.1))
