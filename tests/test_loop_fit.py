import numpy as np
import pytest

from eldring import loop_fit

PS = 1e-12
STEP = 40 * PS


def synthetic(alpha, code_gain, offset, cycles=30, step_cycle=8, start=3 * PS, codes=None, seed=None):
    """Errors of e[n+1] = (1 - alpha) e[n] + b code[n] + c with the reference stepped by STEP."""
    if codes is None:
        codes = 120 + (np.arange(cycles) % 3 == 0).astype(float)
    errors = [start]
    for index in range(cycles - 1):
        value = (1 - alpha) * errors[-1] + code_gain * codes[index] + offset
        if index + 1 == step_cycle:
            value -= STEP
        errors.append(value)
    errors = np.array(errors)
    if seed is not None:
        errors = errors + np.random.default_rng(seed).normal(0, 0.2 * PS, errors.size)
    return errors, np.asarray(codes, dtype=float)


def test_known_alpha_code_gain_and_offset():
    errors, codes = synthetic(0.13, -0.9 * PS, 108 * PS)
    fit = loop_fit.fit_alpha(errors, codes, 8, STEP)
    assert fit.alpha == pytest.approx(0.13, abs=1e-9)
    assert fit.code_gain == pytest.approx(-0.9 * PS, rel=1e-6)
    assert fit.offset == pytest.approx(108 * PS, rel=1e-6)
    assert fit.cycles == 29


def test_other_alpha_not_confused_by_factor_two():
    errors, codes = synthetic(0.26, -0.9 * PS, 108 * PS)
    assert loop_fit.fit_alpha(errors, codes, 8, STEP).alpha == pytest.approx(0.26, abs=1e-9)
    errors, codes = synthetic(0.065, -0.9 * PS, 108 * PS)
    assert loop_fit.fit_alpha(errors, codes, 8, STEP).alpha == pytest.approx(0.065, abs=1e-9)


def test_noisy_sequence_stays_close():
    errors, codes = synthetic(0.13, -0.9 * PS, 108 * PS, seed=3)
    assert loop_fit.fit_alpha(errors, codes, 8, STEP).alpha == pytest.approx(0.13, abs=0.02)


def test_constant_code_gives_zero_code_gain():
    errors, codes = synthetic(0.1, -0.9 * PS, 0.5 * PS, codes=np.full(30, 120.0))
    fit = loop_fit.fit_alpha(errors, codes, 8, STEP)
    assert fit.alpha == pytest.approx(0.1, abs=1e-9)
    assert fit.code_gain == 0.0
    assert fit.offset == pytest.approx(-0.9 * PS * 120 + 0.5 * PS, rel=1e-6)


def test_step_sign_matters():
    errors, codes = synthetic(0.13, -0.9 * PS, 108 * PS)
    with pytest.raises(ValueError):
        loop_fit.fit_alpha(errors, codes, 8, -STEP)


def test_wrong_step_cycle_fails():
    errors, codes = synthetic(0.13, -0.9 * PS, 108 * PS)
    with pytest.raises(ValueError):
        loop_fit.fit_alpha(errors, codes, 12, STEP)


def test_too_few_cycles_fail():
    errors, codes = synthetic(0.13, -0.9 * PS, 108 * PS, cycles=8, step_cycle=3)
    with pytest.raises(ValueError):
        loop_fit.fit_alpha(errors, codes, 3, STEP)


def test_garbled_sequence_fails():
    random = np.random.default_rng(7)
    errors = random.normal(0, 30 * PS, 30)
    codes = random.integers(100, 140, 30).astype(float)
    with pytest.raises(ValueError):
        loop_fit.fit_alpha(errors, codes, 8, STEP)


@pytest.mark.parametrize("bad", [[np.nan] * 30, "thirty", [[1.0, 2.0]] * 30])
def test_malformed_input_fails(bad):
    _, codes = synthetic(0.13, -0.9 * PS, 108 * PS)
    with pytest.raises(ValueError):
        loop_fit.fit_alpha(bad, codes, 8, STEP)


def test_mismatched_lengths_fail():
    errors, codes = synthetic(0.13, -0.9 * PS, 108 * PS)
    with pytest.raises(ValueError):
        loop_fit.fit_alpha(errors, codes[:-1], 8, STEP)


# behavioural ring fit

def ring_points(scale=1.0):
    current = np.array([10, 80, 150, 220, 290]) * 1e-6
    tail = 0.44 + 250 * current + 1e3 * current ** 2
    frequency = scale * (4.0e9 + 4.2e12 * (current - 150e-6) - 2e15 * (current - 150e-6) ** 2)
    return current, tail, frequency


def test_ring_fit_recovers_its_points():
    from eldring import behavioural
    current, tail, frequency = ring_points()
    fit = behavioural.OscillatorFit(4, [16, 72, 128, 184, 240], tail, current, frequency)
    assert fit.residual() < 1.0
    np.testing.assert_allclose(fit.load_current(tail), current, atol=1e-9)
    assert fit.gain(150e-6) == pytest.approx(4.2e12, rel=1e-6)
    assert fit.current_for(4.0e9) == pytest.approx(150e-6, rel=1e-4)


def test_ring_fit_continues_along_its_tangent():
    from eldring import behavioural
    current, tail, frequency = ring_points()
    fit = behavioural.OscillatorFit(4, [16, 72, 128, 184, 240], tail, current, frequency)
    slope = fit.gain(current[-1])
    beyond = fit.frequency_extended([current[-1] + 20e-6])[0]
    assert beyond == pytest.approx(frequency[-1] + slope * 20e-6, rel=1e-9)


def test_ring_fit_refuses_a_target_outside_its_points():
    from eldring import behavioural
    current, tail, frequency = ring_points()
    fit = behavioural.OscillatorFit(4, [16, 72, 128, 184, 240], tail, current, frequency)
    with pytest.raises(ValueError):
        fit.current_for(frequency[-1] * 1.01)


@pytest.mark.parametrize("swap", ["tail", "current", "frequency"])
def test_ring_fit_needs_values_rising_with_code(swap):
    from eldring import behavioural
    values = dict(zip(("current", "tail", "frequency"), ring_points()))
    values[swap] = values[swap][[0, 2, 1, 3, 4]]
    with pytest.raises(ValueError):
        behavioural.OscillatorFit(4, [16, 72, 128, 184, 240], values["tail"], values["current"], values["frequency"])


def test_ring_fit_needs_four_points():
    from eldring import behavioural
    current, tail, frequency = ring_points()
    with pytest.raises(ValueError):
        behavioural.OscillatorFit(4, [16, 72, 128], tail[:3], current[:3], frequency[:3])


def test_collapse_time_is_read_from_the_error():
    from eldring import core, spice
    error = spice.SimulationError("ngspice failed: doAnalyses: TRAN:  Timestep too small; time = 3.0145e-09, "
                                  "timestep = 3.75e-24: cause unrecorded.")
    assert core.collapse_time(error) == pytest.approx(3.0145e-9)
    assert core.collapse_time(spice.SimulationError("ngspice failed (exit 1)")) is None


def test_fine_windows_cover_the_edges_and_the_collapse():
    from eldring import core
    reference = [3e-9, 7e-9, 11e-9]
    windows = core.fine_windows(reference, [3.0145e-9])
    assert all(start < stop for start, stop in windows)
    for edge in reference:
        assert any(start <= edge + 20 * PS <= stop for start, stop in windows)
    assert any(start <= 3.0145e-9 - 40 * PS and 3.0145e-9 + 90 * PS <= stop for start, stop in windows)


def test_fine_sources_hold_rising_breakpoints_step_apart():
    from eldring import core
    windows = core.fine_windows([3e-9, 7e-9], [3.0145e-9])
    lines = core._fine_sources(windows, 2.5 * PS)
    sources = [line for line in lines if line.startswith("vfine")]
    assert len(sources) == 2
    for line in sources:
        values = [float(value) for value in line[line.index("(") + 1:line.rindex(")")].split()]
        times = np.array(values[0::2])
        assert np.all(np.diff(times) > 0)
        assert np.allclose(np.diff(times[1:]), 2.5 * PS)


def test_code_between_edges_is_the_mean_of_the_two_codes():
    codes = 120 + (np.arange(30) % 3 == 0).astype(float)
    previous = 121.0
    effective = (np.concatenate(([previous], codes[:-1])) + codes) / 2
    errors, _ = synthetic(0.13, -6.5 * PS, 790 * PS, codes=effective)
    fit = loop_fit.fit_alpha(errors, codes, 8, STEP, previous=previous)
    assert fit.alpha == pytest.approx(0.13, abs=1e-9)
    assert fit.code_gain == pytest.approx(-6.5 * PS, rel=1e-6)
    assert fit.residual < 1e-3 * PS
    assert loop_fit.fit_alpha(errors, codes, 8, STEP, limit=10).residual > 0.5 * PS
