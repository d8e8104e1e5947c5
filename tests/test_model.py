import json
import math
import re
from dataclasses import replace
from pathlib import Path

import control
import numpy as np
import pytest
from scipy import signal

from eldring import cosim, model, trim_fit

PS = 1e-12
BETA = 0.55
FIXED_TAIL = 505e-6
DAC_FULL_SCALE = 275e-6


def example(**changes):
    """Hand-made parameter set: a power-law ring (beta 0.55) on a fixed tail plus a linear dac."""
    codes = np.arange(256)
    dac = DAC_FULL_SCALE * codes / 255
    centres = 4e9 * 1.08 ** (8 - np.arange(16))
    table = centres[:, None] * ((FIXED_TAIL + dac) / (FIXED_TAIL + dac[128])) ** BETA
    values = dict(corner="tt", table=table, dac_current=dac, vtoi_gm=1.9e-3,
                  pump_current=20e-6 * 1.12 ** (np.arange(8) - 4), resistor=4000.0, bbpd_offset=0.0,
                  noise=1e-12, drift_per_kelvin=0.0, temperature=27.0,
                  generated_by="hand-made example in tests/test_model.py, not a measurement")
    values.update(changes)
    return model.Parameters(**values)


def tail(code):
    return FIXED_TAIL + DAC_FULL_SCALE * code / 255


# parameters

def test_json_round_trip_keeps_every_field(tmp_path):
    parameters = example(bbpd_offset=1.5 * PS, drift_per_kelvin=-2e-4)
    path = tmp_path / "parameters.json"
    parameters.to_json(path)
    again = model.Parameters.from_json(path)
    assert again.generated_by == parameters.generated_by
    assert again.corner == "tt" and again.ratio == 16 and again.fref == 250e6
    np.testing.assert_array_equal(again.table, parameters.table)
    np.testing.assert_array_equal(again.dac_current, parameters.dac_current)
    np.testing.assert_array_equal(again.pump_current, parameters.pump_current)
    for name in ("vtoi_gm", "resistor", "bbpd_offset", "noise", "drift_per_kelvin", "temperature"):
        assert getattr(again, name) == getattr(parameters, name)


@pytest.mark.parametrize("change", [
    dict(table=np.ones((15, 256)) * 4e9),
    dict(table=np.ones(256) * 4e9),
    dict(dac_current=np.linspace(0, 1e-4, 255)),
    dict(pump_current=np.ones(7) * 2e-5),
])
def test_wrong_shapes_raise(change):
    with pytest.raises(ValueError):
        example(**change)


def test_garbled_values_raise():
    table = example().table.copy()
    table[3, 40] = np.nan
    with pytest.raises(ValueError):
        example(table=table)
    dac = example().dac_current.copy()
    dac[40] = dac[39]
    with pytest.raises(ValueError):
        example(dac_current=dac)
    pump = example().pump_current.copy()
    pump[2] = -pump[2]
    with pytest.raises(ValueError):
        example(pump_current=pump)
    falling = example().table.copy()
    falling[5, 100] = falling[5, 99] * 0.9
    with pytest.raises(ValueError):
        example(table=falling)
    for change in (dict(vtoi_gm=0.0), dict(resistor=-4e3), dict(noise=-1e-12), dict(noise=math.nan),
                   dict(bbpd_offset=math.inf), dict(ratio=12)):
        with pytest.raises(ValueError):
            example(**change)


def test_garbled_json_raises(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text("{\"corner\": \"tt\", \"table\": ")
    with pytest.raises(ValueError):
        model.Parameters.from_json(path)
    example().to_json(path)
    record = json.loads(path.read_text())
    del record["resistor"]
    path.write_text(json.dumps(record))
    with pytest.raises(ValueError):
        model.Parameters.from_json(path)
    record["resistor"] = 4e3
    record["extra"] = 1
    path.write_text(json.dumps(record))
    with pytest.raises(ValueError):
        model.Parameters.from_json(path)


def test_unmeasured_bands(tmp_path):
    table = np.full((16, 256), np.nan)
    table[8] = example().table[8]
    parameters = example(table=table)
    assert parameters.bands == [8]
    assert model.alpha(parameters, 8, 128, 4) == model.alpha(example(), 8, 128, 4)
    for call in (lambda: model.alpha(parameters, 3, 128, 4), lambda: model.frequency_at(parameters, 7, 10),
                 lambda: model.lock_code(parameters, 9, 4e9), lambda: model.search_picks(parameters, 250e6),
                 lambda: model.Plant(parameters).step(3, 128, 4)):
        with pytest.raises(ValueError):
            call()
    response = model.step_response(parameters, 8, 128.0, 0.0, 4, table[8, 128] / 16, 20, 5, 40 * PS, 3)
    assert response.errors[5] == pytest.approx(-40 * PS, abs=1 * PS)

    path = tmp_path / "one_band.json"
    parameters.to_json(path)
    assert "NaN" not in path.read_text()
    again = model.Parameters.from_json(path)
    assert again.bands == [8] and np.isnan(again.table[0, 0])
    with pytest.raises(ValueError):
        example(table=np.full((16, 256), np.nan))


def test_missing_json_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        model.Parameters.from_json(tmp_path / "absent.json")


# proportional path

def test_alpha_of_power_law_ring():
    # dF/dI_tail = beta F / I_tail, so alpha = beta gm I_cp R / I_tail
    parameters = example()
    for code, pump in ((128, 4), (40, 0), (200, 7)):
        expected = BETA * 1.9e-3 * parameters.pump_current[pump] * 4000.0 / tail(code)
        assert model.alpha(parameters, 8, code, pump) == pytest.approx(expected, rel=2e-3, abs=0)

    # one lsb moves the next edge by T dF/F = T beta dI / I_tail
    point = model.operating_point(parameters, 8, 100.0, 4, fref=250e6)
    expected = BETA * DAC_FULL_SCALE / 255 / tail(100) / 250e6
    assert point.seconds_per_lsb == pytest.approx(expected, rel=2e-3, abs=0)


def proportional_plant(error, code=128, band=8, pump=4, **changes):
    parameters = example(noise=0.0, **changes)
    frequency = parameters.table[band, code]
    plant = model.Plant(parameters, fref=frequency / 16, start_phase=-error * frequency)
    return parameters, plant


@pytest.mark.parametrize("start", [30 * PS, -30 * PS])
def test_proportional_loop_decays_geometrically(start):
    parameters, plant = proportional_plant(start)
    gain = model.alpha(parameters, 8, 128, 4)
    cycles = [plant.step(8, 128, 4) for _ in range(30)]
    errors = [cycle.error for cycle in cycles]
    expected = start * (1 - gain) ** np.arange(30)
    np.testing.assert_allclose(errors, expected, rtol=1e-6, atol=1e-18)

    # a late divider edge comes at the error itself, since the kick follows the pump pulse
    if start > 0:
        np.testing.assert_allclose([cycle.div16_edges[0] for cycle in cycles], errors, rtol=1e-6)


def test_bbpd_sign_and_offset():
    _, plant = proportional_plant(5 * PS)
    assert plant.step(8, 128, 4, cp_on=False).late is True
    _, plant = proportional_plant(-5 * PS)
    assert plant.step(8, 128, 4, cp_on=False).late is False
    _, plant = proportional_plant(5 * PS, bbpd_offset=6 * PS)
    assert plant.step(8, 128, 4, cp_on=False).late is False
    _, plant = proportional_plant(5 * PS, bbpd_offset=4 * PS)
    assert plant.step(8, 128, 4, cp_on=False).late is True


def test_constant_frequency_error_is_held_by_alpha():
    # e[n+1] = (1 - alpha) e[n] - dF T / F settles at -dF T / (F alpha)
    parameters, plant = proportional_plant(0.0, code=128)
    gain = model.alpha(parameters, 8, 130, 4)
    frequency = parameters.table[8, 128]
    offset = parameters.table[8, 130] - frequency
    errors = [plant.step(8, 130, 4).error for _ in range(400)]
    expected = -offset * 16 / parameters.table[8, 130] / frequency / gain
    assert errors[-1] == pytest.approx(expected, rel=1e-3, abs=0)
    assert errors[-1] < 0


@pytest.mark.parametrize("lag, late", [(0.4, False), (0.6, True), (-0.4, True), (-0.6, False)])
def test_bbpd_turns_past_half_a_period_of_held_step(lag, late):
    # a fast ring is held with the divided edge lag periods early, and past a half the bbpd sees the next edge
    parameters = example(noise=0.0)
    gain = model.alpha(parameters, 8, 128, 4)
    fref = parameters.table[8, 128] / (16 * (1 + lag * gain))
    assert model.proportional_lag(parameters, 8, 128, 4, fref) == pytest.approx(-lag, rel=1e-9)
    plant = model.Plant(parameters, fref=fref)
    cycles = [plant.step(8, 128, 4) for _ in range(300)]
    assert cycles[-1].error * parameters.table[8, 128] / 16 == pytest.approx(-lag, rel=1e-3)
    assert all(cycle.late is late for cycle in cycles[-50:])


def test_trim_start_holds_every_set_within_half_a_period():
    worst = 0.0
    for corner in ("tt", "ss", "ff"):
        parameters = model.Parameters.from_json(Path(__file__).parent / "cases" / f"model_{corner}.json")
        for fref in model.reference_sweep():
            for band in model.search_picks(parameters, fref):
                for low, high in model.trim_readings(parameters, band, fref):
                    if model.calibration_fails(low, high):
                        continue
                    start = model.start_code(low, high - low)
                    pump = model.pump_code_for(high - low, start=start)
                    lag = model.proportional_lag(parameters, band, start, pump, fref)
                    worst = max(worst, abs(lag))
    assert 0.0 < worst < 0.5


def test_dividers_count_edges():
    parameters = example(noise=0.0)
    frequency = parameters.table[8, 128]
    plant = model.Plant(parameters, fref=frequency / 16 * 1.25, start_phase=0.0)
    div8 = div16 = 0
    for _ in range(128):
        cycle = plant.step(8, 128, 4, cp_on=False)
        div8 += len(cycle.div8_edges)
        div16 += len(cycle.div16_edges)
        assert all(0 <= time < 1 / plant.fref for time in cycle.div8_edges)
    assert div8 == math.floor(128 * 2 / 1.25) + 1
    assert div16 == math.floor(128 / 1.25) + 1
    assert model.window_count(frequency, frequency / 16 * 1.25, 128) == math.floor(128 * 2 / 1.25)


def test_no_reference_and_power_down():
    parameters = example(noise=0.0)
    plant = model.Plant(parameters, seed=5)
    cycle = plant.step(8, 128, 4, reference=False)
    assert cycle.late is None and cycle.error is None and len(cycle.div16_edges) == 1
    cycle = plant.step(8, 128, 4, running=False)
    assert cycle.div8_edges == [] and cycle.div16_edges == [] and cycle.error is None
    phases = []
    for seed in (5, 5, 6):
        plant = model.Plant(parameters, seed=seed)
        plant.step(8, 128, 4, running=False)
        phases.append(plant.step(8, 128, 4).error)
    assert phases[0] == phases[1] != phases[2]


# closed loop

@pytest.mark.parametrize("gain", [0.05, 0.13, 0.2])
def test_proportional_bandwidth_closed_form(gain):
    fref = 250e6
    bandwidth = model.bandwidth(model.jitter_transfer(gain, 0.0, 1 / fref))
    assert bandwidth == pytest.approx(gain / math.sqrt(1 - gain) * fref / (2 * math.pi), rel=0.02, abs=0)
    exact = math.acos(1 - gain ** 2 / (2 * (1 - gain))) * fref / (2 * math.pi)
    assert bandwidth == pytest.approx(exact, rel=1e-6, abs=0)
    assert model.peaking(model.jitter_transfer(gain, 0.0, 1 / fref)) == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("gain, integral", [(0.02, 4e-4), (0.014, 1e-4), (0.03, 1e-3)])
def test_integral_path_damping(gain, integral):
    # continuous-time loop (Kp s + Ki) / s^2 with Kp = alpha / T and Ki = integral / T^2
    period = 4e-9
    natural, damping, _ = control.damp(model.jitter_transfer(gain, integral, period), doprint=False)
    expected = gain / (2 * math.sqrt(integral))
    assert damping[0] == pytest.approx(expected, rel=0.03, abs=0)
    assert natural[0] == pytest.approx(math.sqrt(integral) / period, rel=0.03, abs=0)


def test_jitter_transfer_passes_dc():
    system = model.jitter_transfer(0.13, 1e-3, 4e-9)
    assert abs(system(1.0)) == pytest.approx(1.0, rel=1e-12, abs=0)


def test_h2_matches_impulse_response():
    denominator = model.characteristic(0.13, 2e-3)
    for numerator in ([1.0, -1.0], [0.5, 0.5], [0.3, 0.2, -0.1]):
        padded = np.concatenate([np.zeros(3 - len(numerator)), numerator])
        impulse = np.zeros(40000)
        impulse[0] = 1
        response = signal.lfilter(padded, denominator, impulse)
        assert model.h2_squared(numerator, denominator) == pytest.approx(np.sum(response ** 2), rel=1e-6, abs=0)


def test_truncation_tone_and_its_variance():
    np.testing.assert_allclose(model.truncation_tone(2048), [-0.5, 0.5])
    np.testing.assert_allclose(model.truncation_tone(1024), [-0.25, -0.25, -0.25, 0.75])
    assert not np.any(model.truncation_tone(0))

    # a quarter: compare with the code sequence filtered in time
    parameters = example()
    point = model.operating_point(parameters, 8, 128.25, 4)
    denominator = model.characteristic(point.alpha, 1e-3)
    tone = np.tile(model.truncation_tone(1024), 4000)
    seconds = point.period * point.carry_hz / point.frequency
    numerator = np.array([0.0, 1.0, 0.0, -1.0]) / 2
    errors = signal.lfilter(numerator, np.concatenate([denominator, [0.0]]), tone * seconds)
    assert model.truncation_variance(point, denominator) == pytest.approx(np.mean(errors[8000:] ** 2), rel=1e-3, abs=0)


def test_sigma_of_noise_alone():
    # the proportional loop holds a random walk w at w / sqrt(2 alpha - alpha^2), and the tracking
    # gear's integral path barely moves it
    parameters = example(noise=3 * PS)
    point = model.operating_point(parameters, 8, 128.0, 4)
    loop = model.analyse(point)
    expected = 3 * PS / math.sqrt(2 * point.alpha - point.alpha ** 2)
    assert loop.sigma == pytest.approx(expected, rel=0.02, abs=0)
    step = model.GEAR_STEPS[model.tracking_gear(4)]
    integral = point.seconds_per_lsb * step / 4096 * math.sqrt(2 / math.pi) / loop.sigma
    assert point.integral == pytest.approx(integral, abs=0)


@pytest.mark.parametrize("noise, code, gear, tolerance", [
    (1.0, 128.3, 3, 0.1),       # oscillator noise
    (0.3, 128.25, 3, 0.15),     # truncation tone
    (0.2, 128.5, 1, 0.15),      # decisions' own residual
])
def test_sigma_agrees_with_plant_run(noise, code, gear, tolerance):
    parameters = example(noise=noise * PS)
    fref = model.frequency_at(parameters, 8, code) / 16
    loop = model.closed_loop(parameters, 8, code, 4, fref, gear=gear)
    plant = model.Plant(parameters, fref=fref, seed=3)
    accumulator = model.Accumulator(code)
    errors = [plant.step(8, accumulator.code, 4, after=lambda late: accumulator.update(late, gear)).error
              for _ in range(40000)]
    assert np.std(errors[5000:]) == pytest.approx(loop.sigma, rel=tolerance, abs=0)


def test_closed_loop_needs_noise():
    with pytest.raises(ValueError):
        model.closed_loop(example(noise=0.0), 8, 128.3, 4)


def test_closed_loop_bandwidth_near_proportional():
    parameters = example(noise=1.2 * PS)
    loop = model.closed_loop(parameters, 8, 128.3, 4, fref=model.frequency_at(parameters, 8, 128.3) / 16)
    gain = model.alpha(parameters, 8, 128.3, 4)
    proportional = gain / math.sqrt(1 - gain) * parameters.table[8, 128] / 16 / (2 * math.pi)
    assert proportional < loop.bandwidth < 1.2 * proportional
    assert 0 < loop.peaking < 1.5


# accumulator

@pytest.mark.parametrize("gear", [0, 1, 2, 3])
def test_accumulator_matches_cosim_reference(gear):
    generator = np.random.default_rng(11 + gear)
    decisions = [bool(late) for late in generator.integers(0, 2, 600)]
    start, residue = 127.37, 0.61
    accumulator = model.Accumulator(start, residue)
    codes = [accumulator.code] + [accumulator.update(late, gear) for late in decisions]
    assert codes == cosim.reference(start, gear, decisions, residue)


def test_accumulator_saturates_and_holds():
    accumulator = model.Accumulator(255.9)
    assert [accumulator.update(True, 0) for _ in range(4)] == [255] * 4
    assert accumulator.value == cosim.FULL_SCALE
    accumulator = model.Accumulator(0.2)
    assert [accumulator.update(False, 0) for _ in range(4)] == [0] * 4
    assert accumulator.value == 0

    # hold freezes the value while the truncation keeps running
    accumulator = model.Accumulator(100.5)
    assert accumulator.code == 100
    assert [accumulator.update(True, 0, hold=True) for _ in range(4)] == [101, 100, 101, 100]
    assert accumulator.value == 100 * 4096 + 2048
    with pytest.raises(ValueError):
        accumulator.update(True, len(model.GEAR_STEPS))


def test_accumulator_raises_on_late():
    accumulator = model.Accumulator(128.0)
    accumulator.update(True, 0)
    assert accumulator.fractional_code == 128.5
    accumulator.update(False, 1)
    assert accumulator.fractional_code == 128.4375


def test_replay_takes_the_first_gear_then_its_own():
    generator = np.random.default_rng(5)
    decisions = [bool(late) for late in generator.integers(0, 2, 40)]
    accumulator, codes = model.replay(127.37, decisions, 2, first_gear=0, first_decisions=6, residue=0.61)
    reference = model.Accumulator(127.37, 0.61)
    expected = [reference.update(late, 0 if index < 6 else 2) for index, late in enumerate(decisions)]
    assert codes == expected
    assert (accumulator.value, accumulator.residue) == (reference.value, reference.residue)
    _, single = model.replay(127.37, decisions, 1, residue=0.61)
    assert single == cosim.reference(127.37, 1, decisions, 0.61)[1:]


# trim and start code

@pytest.fixture
def flat_slope(monkeypatch):
    """A slope table of ratio one at every start code, so that the trim's bounds can be worked by hand."""
    monkeypatch.setattr(model, "SLOPE_RATIO", (model.SLOPE_SCALE,) * 32)


def test_pump_code_for_hand_worked_centre_56(flat_slope, monkeypatch):
    # bounds round(128 * 56 * 1.12^(k + 1/2)) for k = 3 to -3 are 10658, 9516, 8496, 7586, 6773, 6047, 5399,
    # 83.27, 74.34, 66.38, 59.27, 52.91, 47.24 and 42.18 counts at a ratio of one
    assert [model.pump_bound(56, power) for power in range(3, -4, -1)] == [10658, 9516, 8496, 7586, 6773, 6047, 5399]
    expected = {42: 7, 43: 6, 47: 6, 48: 5, 52: 5, 53: 4, 59: 4, 60: 3, 66: 3, 67: 2, 74: 2, 75: 1, 83: 1, 84: 0}
    for difference, pump in expected.items():
        assert model.pump_code_for(difference, 56, start=100) == pump, difference
    # limits round(128 * 56 * 1.12^-7) and round(128 * 56 * 1.12^7), 25.33 and 123.80 counts
    assert model.trim_limits(56) == (3242, 15846)
    assert model.trim_in_range(26, 56, start=100) and model.trim_in_range(123, 56, start=100)
    assert not model.trim_in_range(25, 56, start=100) and not model.trim_in_range(124, 56, start=100)

    # a ratio of one half doubles every bound in counts
    monkeypatch.setattr(model, "SLOPE_RATIO", (64,) * 32)
    assert [model.pump_code_for(difference, 56, start=100) for difference in (84, 85, 166, 167)] == [7, 6, 1, 0]
    with pytest.raises(TypeError):
        model.pump_code_for(60, 56)


def test_pump_code_takes_the_start_codes_entry(monkeypatch):
    table = [model.SLOPE_SCALE] * 32
    table[25] = 96
    monkeypatch.setattr(model, "SLOPE_RATIO", tuple(table))
    assert model.slope_ratio(199) == 128 and model.slope_ratio(200) == 96 and model.slope_ratio(207) == 96
    assert model.scaled_difference(60, 200) == 5760
    assert model.pump_code_for(60, 56, start=199) == 3
    assert model.pump_code_for(60, 56, start=200) == 6
    with pytest.raises(ValueError):
        model.slope_ratio(256)


def test_pump_code_is_the_nearest_step(flat_slope):
    # within the pump's range the code chosen leaves the scaled difference times the step nearest the centre
    for difference in range(40, 90):
        pump = model.pump_code_for(difference, 56, start=128)
        error = abs(math.log(difference * 1.12 ** (pump - 4) / 56))
        assert error <= 0.5 * math.log(1.12) + 1e-3, difference
        for other in range(8):
            assert error <= abs(math.log(difference * 1.12 ** (other - 4) / 56)) + 1e-3, (difference, other)


def test_scaled_centre_rounds_half_up():
    # 14 / 1.12 = 12.5 exactly, which must round to 13
    assert model.scaled_centre(14, -1) == 13
    assert model.round_ratio(25, 2) == 13 and model.round_ratio(-25, 2) == -12
    with pytest.raises(ValueError):
        model.pump_code_for(50.5, 56, start=128)


def test_trim_tables_are_the_same_in_the_logic_and_the_model():
    root = Path(__file__).resolve().parent.parent
    verilog = (root / "rtl" / "trim_tables.sv").read_text()
    python = (root / "eldring" / "trim_tables.py").read_text()
    for text in (verilog, python):
        assert text.splitlines()[0].endswith("python3 -m eldring.trim_fit; edit the generator, not this file")
    offsets = {int(index): int(sign + value) for index, sign, value
               in re.findall(r"5'd(\d+): offset = (-?)6'sd(\d+);", verilog)}
    ratios = {int(index): int(value) for index, value in re.findall(r"5'd(\d+): ratio = 8'd(\d+);", verilog)}
    assert sorted(offsets) == sorted(ratios) == list(range(32))
    assert tuple(offsets[index] for index in range(32)) == model.START_OFFSET
    assert tuple(ratios[index] for index in range(32)) == model.SLOPE_RATIO
    assert all(0 < value < 1 << model.SLOPE_BITS for value in model.SLOPE_RATIO)
    assert all(-32 <= value < 32 for value in model.START_OFFSET)
    for path in trim_fit.CENTRE_DEFAULTS:
        assert [int(value) for _, value in trim_fit.CENTRE_PARAMETER.findall(path.read_text())] == [model.TRIM_CENTRE]


def test_trim_fit_rewrites_each_centre_default_once(tmp_path):
    first, second = tmp_path / "first.sv", tmp_path / "second.sv"
    first.write_text("module a #(\n    parameter int TRIM_CENTRE = 78\n) ();\nendmodule\n")
    second.write_text("module b #(parameter int TRIM_CENTRE = 9, parameter int TRIM_CENTRE = 9) ();\nendmodule\n")
    trim_fit.write_centre_defaults(83, [first])
    assert "parameter int TRIM_CENTRE = 83\n" in first.read_text()
    with pytest.raises(ValueError):
        trim_fit.write_centre_defaults(83, [second])


def test_trim_fit_of_a_straight_chord():
    # a ring whose frequency is linear in the dac current has its local slope equal to the chord, and
    # a square law through its counts lands below the lock code in mid span
    codes = np.arange(256)
    table = 4e9 * 1.08 ** (8 - np.arange(16))[:, None] * (1 + 0.3 * (codes - 128) / 256)
    parameters = example(table=table)
    np.testing.assert_allclose(trim_fit.chord_ratio(parameters), 1.0, rtol=1e-9)
    offsets, ratios = trim_fit.fit(parameters)
    assert ratios == [model.SLOPE_SCALE] * 32
    assert offsets[16] > 0
    errors, _ = trim_fit.residuals(parameters, offsets, ratios)
    assert np.all(np.abs(errors) < 3) and np.sqrt(np.mean(errors ** 2)) < 1


def test_trim_fit_follows_a_bent_curve():
    parameters = example()
    offsets, ratios = trim_fit.fit(parameters)
    assert ratios[2] > ratios[16] > ratios[28]
    found = trim_fit.samples(parameters)
    before = np.array([sample.interpolated - sample.code for sample in found])
    errors, spread = trim_fit.residuals(parameters, offsets, ratios)
    assert spread.size > 1000 and np.all(np.abs(spread - 1) < 0.05)
    assert np.sqrt(np.mean(errors ** 2)) < 0.7 * np.sqrt(np.mean(before ** 2))


def test_trim_fit_writes_both_files(tmp_path):
    parameters = example()
    source = tmp_path / "example.json"
    parameters.to_json(source)
    default = tmp_path / "trim.sv"
    default.write_text("module trim #(parameter int TRIM_CENTRE = 78) ();\nendmodule\n")
    tables = model.START_OFFSET, model.SLOPE_RATIO
    try:
        assert trim_fit.main([str(source), "--verilog", str(tmp_path / "tables.sv"), "--python",
                              str(tmp_path / "tables.py"), "--centre", "56", "--defaults", str(default)]) == 0
    finally:
        model.START_OFFSET, model.SLOPE_RATIO = tables
    offsets, ratios = trim_fit.fit(parameters)
    namespace = {}
    exec((tmp_path / "tables.py").read_text(), namespace)
    assert namespace["OFFSET"] == tuple(offsets) and namespace["RATIO"] == tuple(ratios)
    assert namespace["CENTRE"] == 56 and "TRIM_CENTRE = 56)" in default.read_text()
    verilog = (tmp_path / "tables.sv").read_text()
    assert verilog.startswith(f"// generated by python3 -m eldring.trim_fit {source}")
    assert f"5'd31: ratio = 8'd{ratios[31]};" in verilog


def test_start_code_takes_the_offset_of_its_group(monkeypatch):
    offsets = [0] * 32
    offsets[13] = -20
    offsets[0] = -5
    offsets[31] = 7
    monkeypatch.setattr(model, "START_OFFSET", tuple(offsets))
    # 224 * (65536 - 52900) / (282^2 - 230^2) = 106.31, so 122 before the offset of group 15
    assert model.interpolated_start_code(230, 52) == 122
    assert model.start_code(230, 52) == 122
    assert model.interpolated_start_code(240, 32) == 125 and model.start_code(240, 32) == 125
    # 16 + 2309664 / 26000 = 104.83
    assert model.interpolated_start_code(235, 50) == 105 and model.start_code(235, 50) == 85
    assert model.start_code(300, 20) == 0 and model.start_code(100, 20) == 255
    assert model.offset_code(250, 7) == 255 and model.offset_code(3, -5) == 0


def test_start_code_hand_worked():
    # 224 * (65536 - 52900) / (282^2 - 230^2) = 2830464 / 26624 = 106.31
    assert model.interpolated_start_code(230, 52) == 122
    assert model.interpolated_start_code(255, 64) == 19
    assert model.interpolated_start_code(257, 64) == 13
    assert model.interpolated_start_code(100, 20) == 255
    assert model.interpolated_start_code(300, 20) == 0
    with pytest.raises(ValueError):
        model.start_code(230, 0)


def test_start_code_rounds_half_up():
    # 1777664 / 16384 = 108.5 and -696192 / 37632 = -18.5
    assert model.interpolated_start_code(240, 32) == 125
    assert model.unclamped_start_code(262, 64) == -2


def test_start_code_follows_the_square_of_the_count():
    # counts whose square is linear in code: 200^2 at code 16 and 300^2 at code 240
    # put 256^2 at 16 + 224 * 25536 / 50000 = 130.4, where a line through the counts gives 141
    assert model.interpolated_start_code(200, 100) == 130


def test_calibration_failure_hand_worked(flat_slope, monkeypatch):
    # with a ratio of one the scaled range at centre 56 is 26 to 123 counts
    assert not model.calibration_fails(230, 282, 56)
    assert not model.calibration_fails(230, 230 + 123, 56)
    assert model.calibration_fails(230, 230 + 124, 56)
    assert not model.calibration_fails(230, 230 + 26, 56)
    assert model.calibration_fails(230, 230 + 25, 56)
    assert model.calibration_fails(230, 230, 56) and model.calibration_fails(300, 290, 56)

    # in the trim's range, but a start code of 16 - 214 lies off the dac
    assert model.unclamped_start_code(300, 40) == -198
    assert model.calibration_fails(300, 340, 56)

    # the dac's ends: -346080 / 19944 = -17.35, -346080 / 21128 = -16.38,
    # 7422464 / 31104 = 238.63, 8728608 / 36432 = 239.58
    assert model.calibration_fails(259, 295, 56)
    assert not model.calibration_fails(259, 297, 56)
    assert not model.calibration_fails(180, 252, 56)
    assert model.calibration_fails(163, 251, 56)

    # a ratio of one half at the start code takes the floor to 51 counts
    monkeypatch.setattr(model, "SLOPE_RATIO", (64,) * 32)
    assert not model.calibration_fails(230, 230 + 51, 56)
    assert model.calibration_fails(230, 230 + 50, 56)


def test_trim_accepts_the_slow_crossings_difference():
    # ss at 100 C and 0.665 V with the passives at 0.8 gave a difference of 52 counts, which pump 7
    # holds wherever the start code is not in the dac's top fifth
    assert all(model.trim_in_range(52, start=start) for start in range(0, 200))
    assert all(model.trim_in_range(difference, start=128) for difference in range(40, 160))
    assert trim_fit.accepts_slow_difference(model.TRIM_CENTRE)


def test_trim_counts_truncate():
    parameters = example()
    low, high = model.trim_counts(parameters, 8, 250e6)
    assert low == math.floor(parameters.table[8, 16] * 16 / 250e6)
    assert high == math.floor(parameters.table[8, 240] * 16 / 250e6)
    assert model.window_count(3.99999e9, 250e6, 128) == 255


# worst case and runs

def mid_code_counts(band, upper, lower):
    """Example set whose bands read, over the search window at mid code and 250 MHz, upper at band and
    lower at the next, the rest spaced by 1.1 either way."""
    counts = [upper * 1.1 ** (band - index) if index <= band else lower / 1.1 ** (index - band - 1)
              for index in range(16)]
    table = example().table
    return example(table=table / table[:, 128:129] * np.array(counts)[:, None] * 250e6 / 4)


def test_band_choice_follows_the_logic():
    # binary search from band 8 for the slowest band still at 64, then the nearer of it and the next
    counts = [90, 84, 67, 61, 55, 50, 45, 40, 36, 32, 28, 25, 22, 19, 16, 13]
    order = []

    def read(band):
        order.append(band)
        return counts[band]

    assert model.band_choice(read) == 2
    assert order == [8, 4, 2, 3]
    counts[2] = 68
    assert model.band_choice(lambda band: counts[band]) == 3

    # nothing reaches 64: band 0 is read once more, and the reread decides
    order.clear()
    readings = iter([60, 60, 60, 61, 68])
    assert model.band_choice(lambda band: order.append(band) or next(readings)) == 1
    assert order == [8, 4, 2, 1, 0]
    assert model.band_choice(lambda band: [63, 60][min(band, 1)]) == 0
    with pytest.raises(ValueError):
        model.band_choice(lambda band: 64.5)


def test_search_picks_take_the_tie_of_truncated_counts():
    # ss at 250 MHz: 67.96 and 61.58 read 67 and 61, 3 either side of 64, and the tie keeps band 2
    parameters = mid_code_counts(2, 67.96, 61.58)
    np.testing.assert_allclose(model.search_counts(parameters, 250e6)[2:4], [67.96, 61.58])
    assert model.search_band(parameters, 250e6) == 2
    assert model.search_picks(parameters, 250e6) == [2, 3]

    # 65.1 and 60.2 read 65 or 66 and 60 or 61, so band 7 is always nearer
    assert model.search_picks(mid_code_counts(7, 65.1, 60.2), 250e6) == [7]
    parameters = mid_code_counts(7, 65.1, 62.2)
    assert model.search_picks(parameters, 250e6) == [7, 8]
    assert model.search_band(parameters, 250e6) == 7


def test_search_picks_cover_every_reading():
    parameters = example()
    for fref in np.linspace(225e6, 275e6, 41):
        counts = model.search_counts(parameters, fref)
        picks = model.search_picks(parameters, fref)
        assert model.search_band(parameters, fref) in picks
        for ceiling in range(16):
            readings = np.floor(counts) + (np.arange(16) == ceiling)
            assert model.band_choice(lambda band: int(readings[band])) in picks


def test_trim_readings_are_off_by_one_either_way():
    parameters = example()
    low, high = model.trim_counts(parameters, 8, 250e6)
    readings = model.trim_readings(parameters, 8, 250e6)
    assert sorted(readings) == [(low, high), (low, high + 1), (low + 1, high), (low + 1, high + 1)]
    assert {b - a for a, b in readings} == {high - low - 1, high - low, high - low + 1}


def test_reference_sweep():
    references = model.reference_sweep()
    assert references[0] == 225e6 and references[-1] == 275e6
    assert len(references) == 101 and np.allclose(np.diff(references), 0.5e6)
    assert max(np.diff(model.reference_sweep(225e6, 275e6, 0.3e6))) <= 0.3e6
    with pytest.raises(ValueError):
        model.reference_sweep(275e6, 225e6)


def test_worst_case_bandwidth_picks_the_extremes():
    parameters = example(noise=1.2 * PS)
    references = model.reference_sweep(245e6, 255e6, 2.5e6)
    result = model.worst_case_bandwidth(parameters, 56, references=references)
    locked = [case for case in result.cases if case.locks]
    assert result.low == min(case.bandwidth for case in locked)
    assert result.high == max(case.bandwidth for case in locked)
    assert result.peaking == max(case.peaking for case in locked) == result.peaking_case.peaking
    assert result.low_case.bandwidth == result.low and result.high_case.bandwidth == result.high
    assert result.low < result.high and not result.failed
    assert {case.fref for case in result.cases} == set(references)
    for fref in references:
        for band in model.search_picks(parameters, fref):
            readings = sorted((case.count_low, case.count_high, case.noise_scale) for case in result.cases
                              if case.fref == fref and case.band == band)
            expected = sorted((low, high, scale) for low, high in model.trim_readings(parameters, band, fref)
                              for scale in model.NOISE_SCALES)
            assert readings == expected

    # the quieter run has the higher bang-bang gain, so the highest bandwidth and peaking come from it
    assert result.high_case.noise_scale == 0.5 and result.peaking_case.noise_scale == 0.5
    whole = model.worst_case_bandwidth(parameters, 56, references=references, noise_scales=(1.0,))
    assert whole.high < result.high and whole.peaking < result.peaking and whole.low == result.low

    # a higher trim centre raises the pump code and so the bandwidth
    higher = model.worst_case_bandwidth(parameters, 70, references=references)
    assert higher.low > result.low


@pytest.mark.parametrize("pump", [0, 4, 7])
def test_bandwidth_and_peaking_fall_with_the_noise(pump):
    # the bang-bang gain goes as 1 / sigma, so the ends of the noise range bound everything between
    parameters = example(noise=1.2 * PS)
    loops = [model.closed_loop(parameters, 8, 128.3, pump, noise=scale * 1.2 * PS) for scale in np.linspace(0.5, 1, 6)]
    assert np.all(np.diff([loop.bandwidth for loop in loops]) < 0)
    assert np.all(np.diff([loop.peaking for loop in loops]) < 0)


def test_worst_case_takes_each_case_at_its_own_pump():
    parameters = example(noise=1.2 * PS)
    result = model.worst_case_bandwidth(parameters, 56, references=[250e6], noise_scales=(1.0,))
    for case in result.cases:
        start = model.start_code(case.count_low, case.count_high - case.count_low)
        assert case.start == start
        assert case.pump == model.pump_code_for(case.count_high - case.count_low, 56, start=start)
        assert case.alpha == pytest.approx(model.alpha(parameters, case.band, case.code, case.pump), rel=1e-12)


def test_worst_case_keeps_cases_that_never_lock():
    # a span five times the example's puts every trim out of range
    parameters = example()
    table = parameters.table[:, 128:129] + 5 * (parameters.table - parameters.table[:, 128:129])
    parameters = example(table=table)
    with pytest.raises(ValueError):
        model.worst_case_bandwidth(parameters, 56, references=[250e6])
    table = example().table.copy()
    table[8] = table[8, 128] + 5 * (table[8] - table[8, 128])
    parameters = example(table=table)
    result = model.worst_case_bandwidth(parameters, 56, references=[240e6, 250e6])
    assert result.failed and all(case.band == 8 and not case.calibrates for case in result.failed)
    assert all(case.band != 8 for case in result.cases if case.locks)


@pytest.mark.parametrize("steep", [7, 8])
def test_worst_case_follows_the_band_in_either_order(steep, flat_slope):
    # bands 7 and 8 are both within reach of the search at 250 MHz; the steep one trims to pump 0
    # and keeps a high alpha, though its quarter tracking step takes some of its bandwidth, and the
    # other trims to mid code
    table = example().table.copy()
    codes = np.arange(256)
    for band, count in ((7, 65.1), (8, 63.4)):
        span = 0.45 if band == steep else 0.25
        table[band] = count * 250e6 / 4 * (1 + span * (codes - 128) / 256)
    parameters = example(table=table)
    result = model.worst_case_bandwidth(parameters, 56, references=(250e6,))
    other = 15 - steep
    assert result.high_case.band == steep and result.high_case.pump == 0
    assert result.low_case.band == other and result.low_case.pump in (3, 4, 5)
    assert result.high > 1.1 * result.low


def test_step_response_of_proportional_loop():
    parameters = example()
    frequency = parameters.table[8, 128]
    gain = model.alpha(parameters, 8, 128, 4)
    response = model.step_response(parameters, 8, 128.0, 0.0, 4, frequency / 16, 40, 10, 40 * PS, 3,
                                   codes=[128] * 40)
    np.testing.assert_allclose(response.errors[:10], 0.0, atol=1e-18)
    np.testing.assert_allclose(response.errors[10:], -40 * PS * (1 - gain) ** np.arange(30), rtol=1e-6)


def test_step_response_integral_path_recovers():
    # a step that delays the reference makes the divider early, so the code must fall
    parameters = example()
    frequency = model.frequency_at(parameters, 8, 128.4)
    response = model.step_response(parameters, 8, 128.4, 0.0, 4, frequency / 16, 200, 10, 40 * PS, 1)
    assert response.errors[10] == pytest.approx(-40 * PS, abs=3 * PS)
    assert response.codes[11:30].min() < 128
    assert abs(np.mean(response.errors[-50:])) < 5 * PS


def test_step_response_continues_from_a_replayed_accumulator():
    parameters = example()
    fref = model.frequency_at(parameters, 8, 128.4) / 16
    whole = model.step_response(parameters, 8, 128.4, 0.0, 4, fref, 40, 10, 40 * PS, 1)
    state, codes = model.replay(128.4, whole.late[:6], 1)
    assert codes == list(whole.codes[1:7])
    value = state.value
    tail = model.step_response(parameters, 8, None, None, 4, fref, 34, 4, 40 * PS, 1, start_error=whole.errors[6],
                               accumulator=state)
    np.testing.assert_allclose(tail.errors, whole.errors[6:], rtol=0, atol=1e-16)
    np.testing.assert_array_equal(tail.codes, whole.codes[6:])
    assert state.value == value


def test_anchored_table_locks_at_the_code_given():
    parameters = example()
    target = model.frequency_at(parameters, 8, 128.0) * 1.001
    anchored = model.anchored(parameters, 8, 131.3, target)
    assert model.lock_code(anchored, 8, target) == pytest.approx(131.3, abs=1e-9)
    assert model.alpha(anchored, 8, 131.3, 4) == pytest.approx(model.alpha(parameters, 8, 131.3, 4), rel=1e-12)
    np.testing.assert_array_equal(parameters.table, example().table)


def test_temperature_ramp_both_ways():
    parameters = example(drift_per_kelvin=5e-4)
    rising = model.temperature_ramp(parameters, cycles=200000, start=0.0, end=100.0, trim_centre=56)
    falling = model.temperature_ramp(parameters, cycles=200000, start=100.0, end=0.0, trim_centre=56)
    assert rising.held and falling.held
    assert rising.lowest_code < rising.start_code - 40
    assert falling.highest_code > falling.start_code + 40

    # too fast a ramp outruns the tracking step and runs the code off
    fast = model.temperature_ramp(parameters, cycles=10000, start=0.0, end=100.0, trim_centre=56)
    assert not fast.held


def test_temperature_ramp_drops_lock_on_a_run():
    # near the tracking slew the code keeps up, but the decisions run one-sided past the detector's limit
    parameters = example(drift_per_kelvin=5e-4)
    ramp = model.temperature_ramp(parameters, cycles=120000, start=0.0, end=100.0, trim_centre=56)
    assert not ramp.held
    assert ramp.longest_run == model.RUN_LIMIT and ramp.slips == 0
    assert 0 < ramp.lowest_code and ramp.highest_code < 255 and ramp.worst_error < 0.05 / parameters.fref


def test_lock_watch_counts_edges_between_falling_edges():
    period = 4e-9

    def cycle(late, *edges):
        return model.Cycle(0.0, late, [], list(edges), 4e9)

    watch = model.LockWatch()
    for late in (True, False, True):
        watch.add(cycle(late, 0.1e-9), period)
    assert not watch.dropped

    # an edge moving from just before to just after the falling edge is one window without an edge
    watch.add(cycle(False, 2.1e-9), period)
    watch.add(cycle(True, 2.2e-9), period)
    assert watch.slips == 1 and watch.dropped

    watch = model.LockWatch()
    for _ in range(model.RUN_LIMIT - 1):
        watch.add(cycle(True, 1.9e-9), period)
    assert not watch.dropped
    watch.add(cycle(True, 1.9e-9), period)
    assert watch.longest == model.RUN_LIMIT and watch.slips == 0 and watch.dropped


# jitter

def test_integrated_jitter_over_every_frequency_is_sigma():
    parameters = example(noise=1.2 * PS)
    fref = model.frequency_at(parameters, 8, 128.0) / 16
    jitter = model.integrated_jitter(parameters, 8, 128.0, 4, fref, fraction=0, low=1.0, high=fref / 2)
    assert jitter.rms == pytest.approx(jitter.sigma, rel=0.01, abs=0)
    narrow = model.integrated_jitter(parameters, 8, 128.0, 4, fref, fraction=0, low=10e6, high=fref / 2)
    assert narrow.rms < 0.9 * jitter.rms


def test_integrated_jitter_counts_tone_lines_in_band():
    # a fraction of 1365 / 4096 puts the main truncation line near fref / 3, 83 MHz
    parameters = example(noise=0.05 * PS)
    fref = model.frequency_at(parameters, 8, 128.5) / 16
    inside = model.integrated_jitter(parameters, 8, 128.5, 4, fref, fraction=1365, high=100e6)
    outside = model.integrated_jitter(parameters, 8, 128.5, 4, fref, fraction=1365, high=70e6)
    assert inside.rms > 3 * outside.rms
    assert inside.rms == pytest.approx(inside.sigma, rel=0.01, abs=0)
    with pytest.raises(ValueError):
        model.integrated_jitter(parameters, 8, 128.5, 4, fref, fraction=0, high=fref)


def test_worst_fraction_is_worst():
    parameters = example()
    point = model.operating_point(parameters, 8, 128.0, 4)
    model.analyse(point)
    denominator = model.characteristic(point.alpha, point.integral)
    worst = model.worst_fraction(point, denominator)
    peak = model.truncation_variance(replace(point, fraction=worst), denominator)
    for fraction in (1, 100, 1365, 2048, 4000, 4095):
        assert model.truncation_variance(replace(point, fraction=fraction), denominator) <= peak
