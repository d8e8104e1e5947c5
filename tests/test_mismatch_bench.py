import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

from eldring import model

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
SPEC = importlib.util.spec_from_file_location("mismatch_bench", ROOT / "benches" / "mismatch.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)


def synthetic_table():
    codes = np.arange(256)
    return np.array([3.33e9 * (1 + 0.4 * codes / 255) * 1.1 ** (5 - band) for band in range(16)])


# band and code nearest the target

def test_nearest_setting_takes_the_band_by_mid_code_and_the_nearest_code():
    table = synthetic_table()
    band, code = bench.nearest_setting(table, 3.9e9)
    assert band == 5
    assert code == round((3.9e9 / 3.33e9 - 1) * 255 / 0.4) == 109
    assert bench.nearest_setting(table, 3.9e9 * 2)[0] == 0
    assert bench.nearest_setting(table, 3.9e9 / 2)[0] == 13


def test_nearest_code_is_nearest_in_frequency_not_the_first_above():
    table = np.tile(np.linspace(3.0e9, 5.55e9, 256), (16, 1)) * 1.3 ** -np.arange(16.0)[:, None]
    band, code = bench.nearest_setting(table, 4.0e9 + 0.4e7)
    assert band == 0
    assert code == 100
    assert bench.nearest_setting(table, 4.0e9 + 0.6e7)[1] == 101


# worst sample

def test_worst_takes_each_row_by_its_sense_with_the_seed():
    samples = [
        {"seed": 1, "spacing_error_ps": 2.1, "duty_error_pct": 1.9, "startup_ns": 0.6, "dac_min_step_lsb": 0.4,
         "dac_max_step_lsb": 1.2, "bandwidth_low_mhz": 4.6, "bandwidth_high_mhz": 6.0},
        {"seed": 2, "spacing_error_ps": 3.4, "duty_error_pct": 1.1, "startup_ns": 0.9, "dac_min_step_lsb": -1.5,
         "dac_max_step_lsb": 3.1, "bandwidth_low_mhz": 3.8, "bandwidth_high_mhz": 7.0},
        {"seed": 3, "spacing_error_ps": 0.8, "duty_error_pct": 2.6, "startup_ns": 0.5, "dac_min_step_lsb": 0.2,
         "dac_max_step_lsb": 1.0, "bandwidth_low_mhz": 5.0, "bandwidth_high_mhz": 8.3},
    ]
    figures, seeds = bench.worst(samples)
    assert figures == {"spacing_error_ps": 3.4, "duty_error_pct": 2.6, "startup_ns": 0.9, "dac_min_step_lsb": -1.5,
                       "dac_max_step_lsb": 3.1, "bandwidth_low_mhz": 3.8, "bandwidth_high_mhz": 8.3}
    assert seeds == {"spacing_error_ps": 2, "duty_error_pct": 3, "startup_ns": 2, "dac_min_step_lsb": 2,
                     "dac_max_step_lsb": 2, "bandwidth_low_mhz": 2, "bandwidth_high_mhz": 3}


def test_a_sample_without_a_figure_leaves_that_figure_out():
    samples = [{"seed": 1, "spacing_error_ps": 1.0, "bandwidth_low_mhz": 4.5},
               {"seed": 2, "spacing_error_ps": 2.0, "bandwidth_low_mhz": None}]
    figures, _ = bench.worst(samples)
    assert figures == {"spacing_error_ps": 2.0}


# dac steps in nominal lsb

def test_dac_steps_are_in_the_nominal_lsb():
    nominal = -40e-6 + 2.5e-6 * np.arange(256)
    assert bench.lsb(nominal) == pytest.approx(2.5e-6)
    sample = nominal * 1.1
    sample[64:] -= 2.5e-6 * 1.8
    steps = bench.dac_steps(sample, bench.lsb(nominal))
    assert steps.size == 255
    assert steps[62] == pytest.approx(1.1)
    assert steps[63] == pytest.approx(1.1 - 1.8)
    assert float(np.min(steps)) == pytest.approx(-0.7)
    assert float(np.max(steps)) == pytest.approx(1.1)


def test_a_backward_step_is_pooled_for_the_model_alone():
    unit = 2.5e-6
    rising = unit * np.arange(256.0)
    same, count = bench.pooled(rising, unit)
    assert count == 0 and np.array_equal(same, rising)

    backward = rising.copy()
    backward[100:] -= 3 * unit
    result, count = bench.pooled(backward, unit)
    assert np.all(np.diff(result) > 0)
    assert count > 2
    assert result.sum() == pytest.approx(backward.sum() + bench.POOL_TILT * unit * 255 * 128, rel=1e-12)
    assert np.allclose(result[:90], backward[:90] + bench.POOL_TILT * unit * np.arange(90))


# sample table and parameter set

def test_band_row_follows_the_dac_share():
    dac = 1e-6 * np.arange(256.0) ** 1.5
    share = dac / dac[-1]
    points = {code: 3e9 * np.exp(0.3 * share[code]) for code in (0, 128, 255)}
    row = bench.band_row(points, dac)
    assert row == pytest.approx(3e9 * np.exp(0.3 * share), rel=1e-9)


def test_bands_not_measured_take_the_nearest_measured_ratio():
    nominal = synthetic_table()
    dac = 2.5e-6 * np.arange(256.0)
    rows = {2: nominal[2] * 1.1, 9: nominal[9] * 0.8}
    table = bench.sample_table(nominal, rows, dac)
    assert table[2] == pytest.approx(nominal[2] * 1.1)
    for band, ratio in ((0, 1.1), (5, 1.1), (6, 0.8), (15, 0.8)):
        assert table[band] == pytest.approx(bench.band_row({code: ratio * nominal[band, code] for code in (0, 128, 255)},
                                                           dac))
        assert table[band] == pytest.approx(ratio * nominal[band], rel=0.01)


def test_a_scaled_band_follows_the_sample_dac_and_keeps_rising():
    nominal = synthetic_table()
    dac = 2.5e-6 * np.arange(256.0)
    dac[100:] += 2.5e-6 * 3
    dac[101:] -= 2.5e-6 * 0.95
    points = {code: 1.05 * nominal[2, code] for code in (0, 128, 255)}
    table = bench.sample_table(nominal, {2: bench.band_row(points, dac)}, dac)
    assert np.all(np.diff(table, axis=1) > 0)
    assert table[7, 100] / table[7, 99] == pytest.approx(table[2, 100] / table[2, 99], rel=1e-3)


def nominal_parameters():
    return model.Parameters(
        corner="ss", table=synthetic_table(), dac_current=-40e-6 + 2.5e-6 * np.arange(256), vtoi_gm=1.5e-3,
        pump_current=17e-6 * 1.12 ** (np.arange(8) - 4), resistor=7.2e3, bbpd_offset=2e-12, noise=1e-12,
        drift_per_kelvin=0.0, temperature=100.0, generated_by="nominal")


def test_the_sample_set_takes_its_measurements_and_keeps_the_rest():
    nominal = nominal_parameters()
    table = synthetic_table() * 1.05
    dac = nominal.dac_current * 0.9
    up = 18e-6 * 1.12 ** (np.arange(8) - 4)
    down = 16e-6 * 1.12 ** (np.arange(8) - 4)
    sample = bench.sample_parameters(nominal, table, dac, 1.2e-3, up, down, seed=7)
    assert sample.table == pytest.approx(table)
    assert sample.dac_current == pytest.approx(dac)
    assert sample.vtoi_gm == 1.2e-3
    assert sample.pump_current[4] == pytest.approx(17e-6)
    assert sample.pump_current == pytest.approx(17e-6 * 1.12 ** (np.arange(8) - 4))
    assert (sample.resistor, sample.bbpd_offset, sample.noise, sample.corner) == (7.2e3, 2e-12, 1e-12, "ss")
    assert "seed 7" in sample.generated_by
    assert nominal.vtoi_gm == 1.5e-3
    ratio = model.alpha(sample, 5, 128, 4) / model.alpha(nominal, 5, 128, 4)
    assert ratio == pytest.approx(1.2 / 1.5 / 0.9, rel=1e-6)


# offsets of one part across decks

CELLS = """.subckt ring a b vdd vss
Nleft a b vss vss nmos_slvt l=40n nfin=4
Nright b a vss vss nmos_slvt l=40n nfin=4
.ends
.subckt oscillator a b vdd vss
xring a b vdd vss ring
Nstand b b vdd vdd pmos_lvt l=40n nfin=4
.ends
"""


def test_a_part_offsets_each_device_once_whatever_the_deck():
    part = bench.Part(seed=4, sigma=0.012)
    alone = part.prepare("ring deck\n" + CELLS + "xring n1 n2 vdd 0 ring\n.end\n")
    wrapped = part.prepare("wrapped deck\n" + CELLS + "xoscillator n1 n2 vdd 0 oscillator\n.end\n")
    assert alone.count("delvtrand=") == 2 and wrapped.count("delvtrand=") == 2
    assert sorted(part.offsets) == [("xring", "Nleft"), ("xring", "Nright")]
    assert part.table().splitlines()[0].startswith("xring Nleft ")


def test_one_instance_name_on_two_cells_is_refused():
    part = bench.Part(seed=4, sigma=0.012)
    part.prepare("ring deck\n" + CELLS + "xring n1 n2 vdd 0 ring\n.end\n")
    with pytest.raises(bench.SampleError):
        part.prepare("dac deck\n" + CELLS.replace("ring", "dac") + "xring n1 n2 vdd 0 dac\n.end\n")


# readings of a sample's run

def fake_ring(monkeypatch, duty=0.52, late_phase=4, delay=2e-12, frequency=3.5e9, start=0.6e-9, step=0.5e-12):
    """Eight phases of piecewise-linear edges, phase late_phase delayed by delay, each high for duty."""
    def run_oscillator(folder, bands, codes, stop, changes=(), max_step=3e-12, pd_release=0.2e-9,
                       temperature=None, prepare=None):
        time = np.arange(0.0, stop + step / 2, step)
        cycles = np.where(time > start, (time - start) * frequency, 0.0)
        waves = {"time": time, "i(vring_ground)": np.full(time.size, -5e-4),
                 "v(xoscillator.tail)": np.full(time.size, 0.45)}
        for k in range(8):
            shift = k / 8 + (delay * frequency if k == late_phase else 0.0)
            x = np.mod(cycles - shift, 1.0)
            ramp = np.where(x < duty, np.minimum(x, duty - x), -np.minimum(x - duty, 1 - x))
            waves[f"v(phase{k})"] = np.where(time > start + 1.0 / frequency, np.clip(35 * ramp + 0.35, 0, 0.7), 0.0)
        return waves, 0.0

    monkeypatch.setattr(bench.core, "run_oscillator", run_oscillator)
    monkeypatch.setattr(bench.spice, "parameter", lambda name: 0.7)


def test_readings_give_spacing_duty_and_start(tmp_path, monkeypatch):
    fake_ring(monkeypatch)
    segments = [(2, 150), (2, 0)]
    run = bench.segment_readings(tmp_path, segments, [(3.3e9, 3.8e9)] * 2, 1.0e-9, None)
    assert run.short == {}
    for result in run.results:
        assert result["frequency"] == pytest.approx(3.5e9, rel=1e-6)
        assert result["duty"] == pytest.approx(2.0, abs=0.02)
        assert result["spacing"] == pytest.approx(2e-12, abs=0.05e-12)
        assert result["tail"] == pytest.approx(0.45)
    assert 0 < run.startup < 1.0e-9
    settles = bench.blocks.segment_settles(segments, 1.0e-9)
    stop = sum(settle + bench.blocks.SEGMENT_PERIODS / 3.3e9 for settle in settles)
    assert run.periods == pytest.approx(stop * 3.5e9, rel=1e-6)


def test_a_ring_with_its_own_spacing_error_still_starts(tmp_path, monkeypatch):
    fake_ring(monkeypatch, delay=4.5e-12)
    run = bench.segment_readings(tmp_path, [(2, 150)], [(3.3e9, 3.8e9)], 1.0e-9, None)
    assert run.short == {}
    assert run.results[0]["spacing"] == pytest.approx(4.5e-12, abs=0.05e-12)
    assert 0.6e-9 - bench.blocks.PD_RELEASE < run.startup < 0.6e-9 + 3 / 3.5e9 - bench.blocks.PD_RELEASE


def test_a_late_start_runs_again_with_twice_the_allowance(tmp_path, monkeypatch):
    fake_ring(monkeypatch, start=3.0e-9)
    run = bench.segment_readings(tmp_path, [(2, 150)], [(3.3e9, 3.8e9)], 1.0e-9, None)
    assert 0 in run.short and run.results[0] is None and run.startup is None

    calls = []
    real = bench.segment_readings

    def counted(folder, segments, estimates, allowance, prepare):
        calls.append((folder.name, allowance))
        return real(folder, segments, estimates, allowance, prepare)

    monkeypatch.setattr(bench, "segment_readings", counted)
    part = bench.Part(seed=1, sigma=0.012)
    again = bench.oscillator_run(tmp_path / "release", [(2, 150)], [(3.3e9, 3.8e9)], 1.0e-9, part, bench.blocks.Budget())
    assert calls == [("release", 1.0e-9), ("release_again1", 2.0e-9)]
    assert again.startup == pytest.approx(3.0e-9 + 1 / 3.5e9 - bench.blocks.PD_RELEASE, abs=0.05e-9)


def test_duty_below_half_reads_as_the_same_error(tmp_path, monkeypatch):
    fake_ring(monkeypatch, duty=0.47, delay=-1e-12)
    run = bench.segment_readings(tmp_path, [(2, 150)], [(3.3e9, 3.8e9)], 1.0e-9, None)
    assert run.results[0]["duty"] == pytest.approx(3.0, abs=0.02)
    assert run.results[0]["spacing"] == pytest.approx(1e-12, abs=0.05e-12)


# the bias's release over the seeds

def bias(cycling, late, tail):
    return {"cycling": cycling, "swings_mv": [late, late], "drift_mv": 0.0, "settle_ns": 5.0, "overshoot_mv": 100.0,
            "outputs_ua": {"tail": tail, "dac": tail, "vtoi": tail, "cp": tail}}


def test_bias_figures_count_the_cycling_parts_with_their_seeds():
    figures, seeds = bench.bias_figures({1: bias(False, 0.0, 20.0), 17: bias(True, 23.5, 16.6), 3: bias(False, 0.0, 9.1)})
    assert figures == {"bias_cycling_parts": 1, "bias_late_swing_mv": 23.5, "bias_tail_output_low_ua": 9.1}
    assert seeds == {"bias_late_swing_mv": 17, "bias_tail_output_low_ua": 3}
    assert "limit cycle" in bench.bias_text(bias(True, 23.5, 16.6))
    assert "no limit cycle" in bench.bias_text(bias(False, 0.0, 20.0))


def test_a_bias_release_that_did_not_finish_leaves_every_bias_figure_out():
    figures, seeds = bench.bias_figures({1: bias(False, 0.0, 20.0), 2: {"error": "timestep too small"}})
    assert figures == {} and seeds == {}
    assert bench.bias_figures({}) == ({}, {})
