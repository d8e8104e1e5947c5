import importlib.util
import itertools
import re
from pathlib import Path

import numpy as np
import pytest

from eldring import characterise, spice

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("blocks_bench", ROOT / "benches" / "blocks.py")
blocks = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(blocks)


@pytest.fixture(autouse=True)
def own_slots(private_slots):
    private_slots(4)


# band groups

def test_groups_step_the_code_twice():
    assert blocks.group_segments((7, 6, 5)) == [(7, 255), (6, 255), (5, 255), (5, 128), (6, 128), (7, 128),
                                               (7, 0), (6, 0), (5, 0)]
    assert blocks.group_segments((15,)) == [(15, 255), (15, 128), (15, 0)]
    assert sorted(band for group in blocks.GROUPS for band in group) == list(range(16))
    assert [group[0] for group in blocks.GROUPS] == [15, 14, 11, 7, 3]


def test_settling_follows_the_change():
    segments = blocks.group_segments((7, 6))
    settles = blocks.segment_settles(segments, 3e-9)
    assert settles[0] == pytest.approx(blocks.PD_RELEASE + 3e-9 + blocks.STARTUP_SETTLE)
    assert settles[1:] == [blocks.SETTLE, blocks.STEP_SETTLE, blocks.SETTLE, blocks.STEP_SETTLE_CODE0, blocks.SETTLE]
    assert blocks.STEP_SETTLE_CODE0 >= blocks.STEP_SETTLE > blocks.SETTLE


def synthetic_frequency(band, code):
    return 1.7e9 * (1 + 0.1 * code / 255) / (0.35 + 0.65 * band / 15)


def fake_bands(monkeypatch, frequency=synthetic_frequency):
    calls = {}

    def fake_run(folder, segments, estimates, startup, temperature=None):
        calls[folder.name] = (segments, estimates, startup)
        for (band, code), (low, high) in zip(segments, estimates):
            assert low <= frequency(band, code) <= high
        results = [{"frequency": frequency(band, code)} for band, code in segments]
        return blocks.Readings(results, 2e-9 + 1e-11 * segments[0][0], 10.0 * len(segments), {}, {}, False)

    monkeypatch.setattr(blocks, "segment_readings", fake_run)
    monkeypatch.setattr(blocks, "pilot_run", lambda folder, budget: budget.add("pilot", 30.0) or frequency(0, 255))
    return calls


def test_band_runs_size_every_group_from_band_15_and_the_pilot(tmp_path, monkeypatch):
    calls = fake_bands(monkeypatch)
    budget = blocks.Budget()
    measured, startups, allowance, side = blocks.band_runs(tmp_path, budget, [lambda: "resistor", lambda: "bbpd"])
    assert side == ["resistor", "bbpd"]
    assert sorted(calls) == sorted(f"bands{group[0]}" for group in blocks.GROUPS)
    assert calls["bands15"][1] == [blocks.FIRST_GUESS] * 3 and calls["bands15"][2] == blocks.FIRST_STARTUP
    first = 2e-9 + 1.5e-10
    for group in blocks.GROUPS[1:]:
        segments, estimates, startup = calls[f"bands{group[0]}"]
        assert segments == blocks.group_segments(group)
        assert startup == pytest.approx(blocks.STARTUP_MARGIN * first + 2 / synthetic_frequency(15, 255))
    assert sorted(measured) == list(range(16))
    assert all(measured[band][code]["frequency"] == synthetic_frequency(band, code)
               for band in range(16) for code in blocks.CODES)
    assert list(startups) == [group[0] for group in blocks.GROUPS]
    assert allowance == pytest.approx(blocks.STARTUP_MARGIN * (2e-9 + 1.5e-10) + 2 / synthetic_frequency(3, 255))
    assert budget.periods == pytest.approx(10.0 * 3 * 16 + 30.0)


def test_group_windows_do_not_depend_on_other_groups(tmp_path, monkeypatch):
    # bands 3 to 8 run 5% faster in the second set, which only their own groups may see
    def faster(band, code):
        return synthetic_frequency(band, code) * (1.05 if 3 <= band <= 8 else 1.0)

    plans = []
    for frequency in (synthetic_frequency, faster):
        calls = fake_bands(monkeypatch, frequency)
        blocks.band_runs(tmp_path, blocks.Budget())
        plans.append(calls)
    assert plans[0] == plans[1]


def test_pilot_estimate_holds_both_ends():
    slowest = {code: synthetic_frequency(15, code) for code in blocks.CODES}
    pilot = synthetic_frequency(0, 255)
    for band in range(16):
        for code in blocks.CODES:
            low, high = blocks.pilot_estimate(slowest, pilot, band, code)
            assert low == pytest.approx(0.9 * synthetic_frequency(band, code))
            assert high == pytest.approx(1.15 * synthetic_frequency(band, code))


# segments too short to read

def scrambled_frequency(band, code):
    """Bands 7 and 5 run as slowly as bands 14 and 12, as with two band bits exchanged."""
    return synthetic_frequency({7: 14, 5: 12}.get(band, band), code)


def fake_ring(monkeypatch, frequency, start=1.0e-9, step=1e-12):
    """Eight phases of a ring that starts at time start and runs each segment at frequency(band, code)."""
    runs = []

    def run_oscillator(folder, bands, codes, stop, changes=(), max_step=3e-12, pd_release=0.2e-9, temperature=None):
        runs.append({"folder": folder.name, "segments": list(zip(bands, codes)), "changes": list(changes),
                     "stop": stop, "step": max_step})
        time = np.arange(0.0, stop + step / 2, step)
        rates = np.array([frequency(band, code) for band, code in zip(bands, codes)])
        rate = rates[np.searchsorted(np.asarray(changes), time, side="right")]
        cycles = np.cumsum(np.where(time > start, rate, 0.0)) * step
        waves = {"time": time, "i(vring_ground)": np.full(time.size, -1e-4),
                 "v(xoscillator.tail)": np.full(time.size, 0.4)}
        for k in range(8):
            waves[f"v(phase{k})"] = np.where(time > start, 0.35 - 0.35 * np.cos(2 * np.pi * (cycles - k / 8)), 0.0)
        return waves, 0.0

    monkeypatch.setattr(blocks.core, "run_oscillator", run_oscillator)
    monkeypatch.setattr(blocks.spice, "parameter", lambda name: 0.7)
    return runs


def planned(group, frequency=synthetic_frequency):
    slowest = {code: frequency(15, code) for code in blocks.CODES}
    estimates = [blocks.pilot_estimate(slowest, frequency(0, 255), band, code)
                 for band, code in blocks.group_segments(group)]
    return estimates, slowest


def test_short_segments_are_left_out_and_the_rest_read(tmp_path, monkeypatch):
    fake_ring(monkeypatch, scrambled_frequency)
    segments = blocks.group_segments((7, 6))
    estimates, _ = planned((7, 6))
    run = blocks.segment_readings(tmp_path, segments, estimates, 1.5e-9)
    assert sorted(run.short) == [3, 4]
    assert all("band 7" in reason for reason in run.short.values())
    for index, (segment, result) in enumerate(zip(segments, run.results)):
        if index in run.short:
            assert result is None
            assert run.rough[segment] == pytest.approx(scrambled_frequency(*segment), rel=0.2)
        else:
            assert result["frequency"] == pytest.approx(scrambled_frequency(*segment), rel=1e-4)
    assert run.startup is not None and not run.late
    with pytest.raises(blocks.ShortWindow):
        blocks.oscillator_run(tmp_path, segments, estimates, 1.5e-9)


def test_segments_that_fit_read_as_before(tmp_path, monkeypatch):
    fake_ring(monkeypatch, synthetic_frequency)
    segments = blocks.group_segments((7, 6))
    estimates, _ = planned((7, 6))
    run = blocks.segment_readings(tmp_path, segments, estimates, 1.5e-9)
    assert run.short == {} and None not in run.results
    results, startup, periods = blocks.oscillator_run(tmp_path, segments, estimates, 1.5e-9)
    assert [result["frequency"] for result in results] == [result["frequency"] for result in run.results]
    assert (startup, periods) == (run.startup, run.periods)
    assert startup == pytest.approx(1.0e-9 - blocks.PD_RELEASE, abs=0.3e-9)


def test_only_the_short_segments_run_again(tmp_path, monkeypatch):
    group = (7, 6, 5, 4)
    estimates, slowest = planned(group)
    plans = []
    for frequency in (synthetic_frequency, scrambled_frequency):
        runs = fake_ring(monkeypatch, frequency)
        budget = blocks.Budget()
        results, startup = blocks.group_run(tmp_path, budget, group, estimates, 1.5e-9, slowest)
        segments = blocks.group_segments(group)
        assert [result["frequency"] for result in results] == pytest.approx(
            [frequency(band, code) for band, code in segments], rel=1e-4)
        assert startup == pytest.approx(1.0e-9 - blocks.PD_RELEASE, abs=0.3e-9)
        plans.append(runs)

    # the first run keeps its plan, and the rerun holds only band 7 and band 5 segments, in group order
    assert len(plans[0]) == 1 and len(plans[1]) == 2
    assert plans[1][0] == plans[0][0]
    again = plans[1][1]
    assert again["folder"] == "bands7_again1"
    assert again["segments"] and all(band in (7, 5) for band, _ in again["segments"])
    assert again["segments"] == [segment for segment in segments if segment in again["segments"]]
    assert again["stop"] < plans[0][0]["stop"]


def test_late_start_doubles_the_allowance(tmp_path, monkeypatch):
    fake_ring(monkeypatch, synthetic_frequency, start=5e-9)
    segments = blocks.group_segments((7, 6))
    estimates, slowest = planned((7, 6))
    run = blocks.segment_readings(tmp_path, segments, estimates, 1.5e-9)
    assert 0 in run.short and run.results[0] is None and run.startup is None

    calls = []
    real = blocks.segment_readings

    def counted(folder, segments, estimates, startup, temperature=None):
        calls.append((segments, startup))
        return real(folder, segments, estimates, startup, temperature)

    monkeypatch.setattr(blocks, "segment_readings", counted)
    results, startup = blocks.group_run(tmp_path, blocks.Budget(), (7, 6), estimates, 1.5e-9, slowest)
    assert calls[0] == (segments, 1.5e-9)
    assert calls[1][0][0] == segments[0] and calls[1][1] > 1.5e-9
    assert startup == pytest.approx(5e-9 - blocks.PD_RELEASE, abs=0.3e-9)
    assert None not in results


# period budget

def test_budget_total_does_not_depend_on_order():
    runs = [("bands15", 31.1), ("drift_100C", 29.7), ("bands14", 50.3), ("bands14", 12.9), ("drift_0C", 20.2)]
    totals = set()
    for order in itertools.permutations(runs):
        budget = blocks.Budget()
        for name, periods in order:
            budget.add(name, periods)
        totals.add(budget.periods)
    assert len(totals) == 1
    assert totals.pop() == pytest.approx(sum(periods for _, periods in runs))


# dac table split over decks

def test_dac_table_keeps_code_order_over_parts(tmp_path, monkeypatch):
    decks = []

    def fake_run(deck, folder, name="run", may_fail=None):
        codes = []
        for block in re.findall(r"((?:alter vcode\d dc = \S+\n){8})op", deck):
            bits = re.findall(r"alter vcode(\d) dc = (\S+)", block)
            codes.append(sum(1 << int(bit) for bit, level in bits if level != "0"))
        decks.append((Path(folder), codes, deck))
        log = "".join(f"dac_current_{index} = {-2.8e-6 * code:.6e}\n" for index, code in enumerate(codes))
        return {}, log

    monkeypatch.setattr(spice, "run", fake_run)
    monkeypatch.setattr(spice, "header", lambda: "* tt\n")
    monkeypatch.setattr(spice, "netlist", lambda cells=None, deck="": "")
    monkeypatch.setattr(spice, "parameter", lambda name: 0.7)
    table = characterise.dac_table(tmp_path, 0.5, 0.3)
    assert np.allclose(table, -2.8e-6 * np.arange(256))
    assert len(decks) == 256 // characterise.DAC_PART
    assert len({folder for folder, _, _ in decks}) == len(decks)
    assert all(".option gminsteps=0 noopiter" in deck for _, _, deck in decks)

    decks.clear()
    ends = characterise.dac_table(tmp_path, 0.5, 0.3, codes=(0, 255))
    assert np.allclose(ends, [0.0, -2.8e-6 * 255])
    assert [folder for folder, _, _ in decks] == [tmp_path / "dac_table"]


def test_dac_part_that_fails_is_taken_again_with_the_fallbacks(tmp_path, monkeypatch):
    names = []

    def fake_run(deck, folder, name="run", may_fail=None):
        names.append(name)
        if name == "dac_table":
            raise spice.SimulationError("ngspice failed on dac_table.sp (exit 0): doAnalyses: source stepping failed")
        assert "noopiter" not in deck
        return {}, "dac_current_0 = -3.7e-05\ndac_current_1 = 6.8e-04\n"

    monkeypatch.setattr(spice, "run", fake_run)
    monkeypatch.setattr(spice, "header", lambda: "* tt\n")
    monkeypatch.setattr(spice, "netlist", lambda cells=None, deck="": "")
    monkeypatch.setattr(spice, "parameter", lambda name: 0.7)
    ends = characterise.dac_table(tmp_path, 0.5, 0.3, codes=(0, 255))
    assert np.allclose(ends, [-3.7e-05, 6.8e-04])
    assert names == ["dac_table", "dac_table_stepped"]


# model rows

def model_case(fref, alpha, start, code, calibrates=True):
    from eldring import model
    return model.Case(fref, 7, code, 200, 300, calibrates, start, 4, 1.0, alpha, 5e6, 0.5, 2e-12)


def test_lock_time_runs_take_every_reference_and_the_worst_trims_at_every_phase():
    from eldring import model
    cases = [model_case(225e6, 0.11, 130, 120.0), model_case(230e6, 0.09, 140, 125.0),
             model_case(240e6, 0.15, 120, 110.0), model_case(250e6, 0.12, 160, 120.0),
             model_case(255e6, 0.12, 200, 195.0), model_case(260e6, 0.12, 60, 58.0),
             model_case(262e6, 0.05, 60, None, calibrates=False), model_case(275e6, 0.12, 128, 127.0)]
    worst = model.WorstCase(5e6, 6e6, 0.5, cases[0], cases[0], cases[0], cases)
    runs = blocks.lock_time_runs(worst)
    phases = blocks.START_PHASES
    assert runs[:8] == [(case.fref, phases[index % 4]) for index, case in enumerate(cases)]
    for fref in (230e6, 240e6, 250e6, 255e6, 260e6):
        assert sorted(phase for other, phase in runs if other == fref) == sorted(phases)
    assert [phase for other, phase in runs if other in (225e6, 262e6, 275e6)] == [phases[0], phases[2], phases[3]]
    assert len(runs) == len(set(runs)) == 8 + 5 * 3
