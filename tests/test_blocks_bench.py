import importlib.util
import itertools
import re
from pathlib import Path

import numpy as np
import pytest

from eldring import characterise, slots, spice

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("blocks_bench", ROOT / "benches" / "blocks.py")
blocks = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(blocks)


@pytest.fixture(autouse=True)
def own_slots(tmp_path, monkeypatch):
    monkeypatch.setattr(slots, "FOLDER", tmp_path / "slots")
    monkeypatch.setattr(slots, "COUNT", 4)
    monkeypatch.setattr(slots, "POLL", 0.01)
    yield


# band groups

def test_groups_alternate_code_order():
    assert blocks.group_segments((7, 6)) == [(7, 255), (7, 128), (7, 0), (6, 0), (6, 128), (6, 255)]
    assert sorted(band for group in blocks.GROUPS for band in group) == list(range(16))


def synthetic_frequency(band, code):
    return 1.7e9 * (1 + 0.1 * code / 255) / (0.35 + 0.65 * band / 15)


def test_band_runs_size_each_group_from_the_bands_before_it(tmp_path, monkeypatch):
    calls = []

    def fake_run(folder, segments, estimates, startup, temperature=None):
        calls.append((folder.name, [band for band, _ in segments], estimates, startup))
        for (band, code), (low, high) in zip(segments, estimates):
            assert low <= synthetic_frequency(band, code)
        results = [{"frequency": synthetic_frequency(band, code)} for band, code in segments]
        return results, 2e-9, 10.0 * len(segments)

    monkeypatch.setattr(blocks, "oscillator_run", fake_run)
    budget = blocks.Budget()
    measured, startups, allowance, side = blocks.band_runs(tmp_path, budget, [lambda: "resistor", lambda: "bbpd"])
    assert side == ["resistor", "bbpd"]
    assert [name for name, *_ in calls] == [f"bands{group[0]}" for group in blocks.GROUPS]
    assert calls[0][2] == [blocks.FIRST_GUESS] * 3 and calls[0][3] == blocks.FIRST_STARTUP
    assert calls[1][2][0] == (synthetic_frequency(15, 255), blocks.SINGLE_BAND_REACH * synthetic_frequency(15, 255))
    assert sorted(measured) == list(range(16))
    assert sorted(startups) == [group[0] for group in reversed(blocks.GROUPS)]
    assert allowance == pytest.approx(blocks.STARTUP_MARGIN * 2e-9 + 2 / synthetic_frequency(3, 255))
    assert budget.periods == pytest.approx(10.0 * 3 * 16)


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
